.subckt sculpin_amp XI XO VBP1 VBP2 VBP3 RANGE VDD VSS

* STAGE 1
* Gain is the width ratio of M1 to its diodes, so it tracks over process. RANGE takes MD1B and
* CL1B out together in economy, which raises A1 while the lag pole stays near 0.5 GHz.
XM1   D1  XI  VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8   ; gm near 5 mS, moderate inversion
XMD1A D1  D1  VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  ; economy diode
XMD1B D1  D1  S1  VSS sg13_lv_nmos w=1.6u l=0.13u ng=1  ; added in the full range, A1 near 3 at 603 MHz
XCL1A D1  VSS cap_cmim w=1.6u l=1.6u                     ; lag capacitor, economy part
XCL1B D1  S1  cap_cmim w=8u l=8u                         ; lag capacitor, full-range part, dominant pole
XSW1  S1  RANGE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  ; Ron about 100 Ohm, far below XCL1B at 603 MHz
XP1   D1  VBP1 VDD VDD sg13_lv_pmos w=96u l=0.3u ng=48  ; 24 load units, 0.4 mA at 27 C
XR1   D1  VDD XI  VSS sg13_lv_nmos w=0.15u l=20u        ; pseudo-resistor, XI corner near 4 MHz
XCC1  D1  G2  cap_cmim w=20u l=20u                       ; coupling, 0.6 pF against the G2 Miller load

* Diode pairs across XR1 and XR2 charge XI and G2 quickly from a railed power-up and stay off in
* steady oscillation, where the drain-gate swing is below a threshold. Without them the seed from
* the supply ramp decays for about 1 us while the biases settle.
XSU1A D1  D1  XI  VSS sg13_lv_nmos w=0.3u l=0.5u        ; conducts while D1 is far above XI
XSU1B XI  XI  D1  VSS sg13_lv_nmos w=0.3u l=0.5u

* STAGE 2
* A low fixed gain keeps the second pole near 1.5 GHz or above, so the ring mode stays 8 dB down.
XM2   D2  G2  VSS VSS sg13_lv_nmos w=34u l=0.13u ng=8   ; gm near 6.5 mS
XMD2  D2  D2  VSS VSS sg13_lv_nmos w=7.3u l=0.13u ng=1  ; A2 near 3
XP2   D2  VBP2 VDD VDD sg13_lv_pmos w=156u l=0.3u ng=78 ; 39 load units, 0.7 mA for a fast D2 node
XR2   D2  VDD G2  VSS sg13_lv_nmos w=0.15u l=6u         ; pseudo-resistor, G2 corner near 3 MHz
XSU2A D2  D2  G2  VSS sg13_lv_nmos w=0.3u l=0.5u        ; same for G2
XSU2B G2  G2  D2  VSS sg13_lv_nmos w=0.3u l=0.5u
XCC2  D2  G3  cap_cmim w=20u l=20u                       ; coupling to stage 3

* STAGE 3
XM3   XO  G3  VSS VSS sg13_lv_nmos w=30u l=0.35u ng=8   ; gm near 5 mS at 0.6 mA, L for drain resistance
XP3   XO  VBP3 VDD VDD sg13_lv_pmos w=136u l=0.3u ng=68 ; 34 load units, 0.6 mA full, 0.3 mA economy
XR3   XO  VDD G3  VSS sg13_lv_nmos w=0.3u l=2u          ; pseudo-resistor, the high AC-coupling corner
XCXO  XO  VSS cap_cmim w=15.5u l=15.5u                   ; 0.36 pF, widens the window and speeds growth

* BIAS DECOUPLING
XCD1  VBP1 VDD cap_cmim w=36u l=36u
XCD2  VBP2 VDD cap_cmim w=36u l=36u
XCD3  VBP3 VDD cap_cmim w=36u l=36u

* ESTIMATED WIRE LOADS
CW1  D1  VSS 8f
CW2  G2  VSS 4f
CW3  D2  VSS 8f
CW4  G3  VSS 4f
CW5  XI  VSS 10f
CW6  XO  VSS 10f
.ends sculpin_amp
