.subckt sculpin_amp XI XO XN VBP1 VBP2 VBP3 RANGE VDD VSS

* STAGE 1
* The lag pole at D1 sets A1 at 603 MHz as gm1 over the node admittance. RANGE takes MD1B and
* CL1B out together in economy, which raises A1 while the lag pole stays near 0.45 GHz.
* Every PMOS load finger is 4 um wide like the bias diodes, so their narrow-width effects cancel
* in the mirror ratio. Wide fingers also keep the extracted netlist short, since each drawn finger
* is a device in the simulation.
XM1   D1  XI  VSS VSS sg13_lv_nmos w=32u l=0.13u ng=4   ; gm near 6 mS, moderate inversion
XMD1A D1  D1  VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1  ; economy diode
XMD1B D1  D1  S1  VSS sg13_lv_nmos w=1.6u l=0.13u ng=1   ; added in the full range
XCL1A D1  VSS cap_cmim w=1.6u l=1.6u                     ; lag capacitor, economy part
XCL1B D1  S1  cap_cmim w=3.5u l=3.5u                     ; lag capacitor, full-range part, dominant pole
XRZ1  S1  S1B VSS rppd w=1u l=4u                         ; about 1 kOhm, zero near 2 GHz trims the lag
XSW1  S1B RANGE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  ; Ron about 100 Ohm
XP1   D1  VBP1 VDD VDD sg13_lv_pmos w=120u l=0.3u ng=30 ; 30 fingers of 4 um as the bias diodes, 0.63 mA
XR1   D1  VDD XI  VSS sg13_lv_nmos w=0.15u l=4u         ; pseudo-resistor, short so XI settles by 0.5 us at ss_cold
XCC1  D1  G2  cap_cmim w=20u l=20u                       ; coupling, 0.6 pF against the G2 Miller load

* Diode pairs across XR1 and XR2 charge XI and G2 quickly from a railed power-up and stay off in
* steady oscillation, where the drain-gate swing is below a threshold.
XSU1A D1  D1  XI  VSS sg13_lv_nmos w=0.3u l=0.5u        ; conducts while D1 is far above XI
XSU1B XI  XI  D1  VSS sg13_lv_nmos w=0.3u l=0.5u

* The diode pair needs a threshold plus body effect across it, so D1 stays railed until XI is
* within about 50 mV of its bias, and at ss_cold XR1 alone took 1.2 us for that. XSC1 conducts
* whenever D1 is a PMOS threshold above VBP1, which only a railed D1 reaches.
XSC1  XI  VBP1 D1  VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSC2  G2  VBP2 D2  VDD sg13_lv_pmos w=2u l=0.13u ng=1

* STAGE 2
* XRS2 makes most of the D2 load at 603 MHz. Silicided poly rises by 3100 ppm/K and is high at
* the slow corners, so A2 rises with temperature and at ss, where the transconductances fall.
* XMD2 alone sets the gain below the XRS2 corner near 12 MHz and holds the relaxation mode down.
XM2   D2  G2  VSS VSS sg13_lv_nmos w=34u l=0.13u ng=4   ; gm near 6.5 mS
XMD2  D2  D2  VSS VSS sg13_lv_nmos w=5.8u l=0.13u ng=1
XRS2  D2  DS2 VSS rsil w=0.5u l=240u                     ; about 3.4 kOhm at 27 C
XCS2  DS2 VSS cap_cmim w=50u l=50u                       ; AC return of XRS2, 3.8 pF
XP2   D2  VBP2 VDD VDD sg13_lv_pmos w=136u l=0.3u ng=34 ; 34 fingers of 4 um, 0.7 mA full, 0.47 mA economy
XR2   D2  VDD G2  VSS sg13_lv_nmos w=0.15u l=2.5u       ; pseudo-resistor, see below
XSU2A D2  D2  G2  VSS sg13_lv_nmos w=0.3u l=0.5u        ; same for G2
XSU2B G2  G2  D2  VSS sg13_lv_nmos w=0.3u l=0.5u
XCC2  D2  G3  cap_cmim w=20u l=20u                       ; coupling to stage 3

* XR2 is short so that G2 recovers by 0.9 us at ss_cold from the step that D1 couples into it as
* stage 1 settles. A short XR2 raises the G2 corner towards the relaxation mode, and the
* neutralizer, flat down to its own corner, halves the Cf feedback that closes that mode.

* STAGE 3
XM3   XO  G3  VSS VSS sg13_lv_nmos w=40u l=0.35u ng=5   ; gm near 6.8 mS, L for drain resistance
XP3   XO  VBP3 VDD VDD sg13_lv_pmos w=168u l=0.3u ng=42 ; 42 fingers of 4 um, 0.9 mA full, 0.41 mA economy
XR3   XO  VDD G3  VSS sg13_lv_nmos w=0.3u l=2.5u        ; pseudo-resistor, the high AC-coupling corner

* FEEDTHROUGH NEUTRALIZER
* An inverted copy of XO drives XCN into XN, which is tied to XI at the pad, so XCN cancels about
* half of the resonator's Cf. The diode load makes the gain near the width ratio of XMN to XMDN,
* held over corners, and the gain is flat from the XRN corner up, since more gain below 603 MHz
* than at it would over-cancel Cf there. XRG and the gate capacitance of XMDN make the load rise
* above 1 GHz, which offsets the DN pole and keeps the lag near 12 degrees. The load hangs on
* VBP1, whose legs RANGE never switches, so the neutralizer stays biased in both ranges.
XCCN  GN  XO  cap_cmim w=10u l=10u                       ; coupling, 0.15 pF against the gate of XMN
XMN   DN  GN  VSS VSS sg13_lv_nmos w=3.75u l=0.13u ng=5 ; 1.5 times XMDN, a gain near 1
XMDN  DN  DG  VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  ; wide diode, its conductance sets the DN pole
XRG   DN  DG  VSS rppd w=0.5u l=18u                      ; about 9 kOhm, the load's zero
XPN   DN  VBP1 VDD VDD sg13_lv_pmos w=20u l=0.3u ng=5   ; 5 fingers of the stage 1 load, 94 uA
XRN   DN  VDD GN  VSS sg13_lv_nmos w=0.15u l=8u         ; pseudo-resistor, coupling corner below 1 MHz
XCN   DN  XN  cap_cmim w=2.65u l=2.65u                   ; k Cf over the gain, bottom plate on XN

* BIAS DECOUPLING
XCD1  VBP1 VDD cap_cmim w=36u l=36u
XCD2  VBP2 VDD cap_cmim w=36u l=36u
XCD3  VBP3 VDD cap_cmim w=36u l=36u
.ends sculpin_amp
