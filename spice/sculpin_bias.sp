.subckt sculpin_bias IREF RANGE VBP1 VBP2 VBP3 VDD VSS

* REFERENCE AND CASCODE BIAS
* IREF drops 0.17 V across XRC before it enters the cascoded diode, so the IREF pin itself is the
* cascode gate line and every mirror unit sits near 0.22 V of drain with no extra current from VDD.
* The drop splits the room between the unit's knee and the reference cascode's knee, which keep
* about 25 mV each at ss_hot, the tighter end. Retune XRC together with any change of unit size.
XRC   IREF VGN VSS rppd w=1u l=13u                          ; 3.4 kOhm
XCR1  VGN  IREF NR  VSS sg13_lv_nmos w=10u l=0.5u ng=1      ; cascode unit, wide for a knee of 0.12 to 0.16 V
XCR2  VGN  IREF NR  VSS sg13_lv_nmos w=10u l=0.5u ng=1
XMR1  NR   VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1         ; mirror unit, 1 um for matching and drain resistance
XMR2  NR   VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1         ; four units carry the reference and both shares
XCR3  VGN  IREF NR  VSS sg13_lv_nmos w=10u l=0.5u ng=1
XCR4  VGN  IREF NR  VSS sg13_lv_nmos w=10u l=0.5u ng=1
XMR3  NR   VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XMR4  NR   VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1

* SHARE PROPORTIONAL TO TEMPERATURE
* A weak-inversion beta multiplier puts n UT ln 4 across XRB, and XPB3 adds 12 copies of its
* current at the mirror input. XCB2 holds the drain of XNB2 near that of XNB1, since drain-induced
* barrier lowering across 0.3 V would move the small difference voltage by some 10%. XSB pulls the
* loop out of its zero-current state until XSU1 sees the loop current. A start-up device gated by
* the mirror itself left the loop near zero current for over 2 us at ss_cold.
XPB1  VPB  VPB  VDD VDD sg13_lv_pmos w=6u l=2u ng=1
XPB2  VNB  VPB  VDD VDD sg13_lv_pmos w=6u l=2u ng=1
XNB1  VNB  VNB  VSS VSS sg13_lv_nmos w=20u l=1u ng=1
XCB2  VPB  IREF VCB VSS sg13_lv_nmos w=20u l=0.5u ng=2
XNB2  VCB  VNB  VRB VSS sg13_lv_nmos w=80u l=1u ng=4     ; four times XNB1
XRB   VRB  VSS  VSS rppd w=1u l=36u                         ; about 9.5 kOhm
XPB3  VGN  VPB  VDD VDD sg13_lv_pmos w=72u l=2u ng=12       ; 12 copies of XPB1
XSB   VPB  SU   VSS VSS sg13_lv_nmos w=1u l=1u ng=1          ; start-up, off once the loop runs
XSU1  SU   VNB  VSS VSS sg13_lv_nmos w=10u l=1u ng=1         ; half of XNB1, pulls SU down
XSU2  SU   VSS  VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1      ; well under a microamp, pulls SU up

* SUPPLY AND PROCESS COMPENSATION
* XNV1 runs far above its zero-temperature-coefficient current, so its VGS rises with temperature
* and falls at fast process. XNV2 takes (VDD - VGS) / XRV, about 40 uA at 27 C, from the mirror
* input. The stage currents then fall with supply, at fast process and at low resistance, and the
* low resistance of the bcs corner here offsets the high share of XRB.
XRV   VDD  VV   VSS rppd w=0.5u l=24u                         ; about 12.5 kOhm
XNV1  VV   VV   VSS VSS sg13_lv_nmos w=1.2u l=1u ng=1
XNV2  VGN  VV   VSS VSS sg13_lv_nmos w=1.2u l=1u ng=1

* LEGS TO VBP1
XC1A  VBP1 IREF N1A VSS sg13_lv_nmos w=10u l=0.5u ng=1      ; about 21 uA a leg
XM1A  N1A  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XC1B  VBP1 IREF N1B VSS sg13_lv_nmos w=10u l=0.5u ng=1
XM1B  N1B  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1

* LEGS TO VBP2
XC2A  VBP2 IREF N2A VSS sg13_lv_nmos w=10u l=0.5u ng=1
XM2A  N2A  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XC2B  VBP2 IREF N2B VSS sg13_lv_nmos w=10u l=0.5u ng=1
XM2B  N2B  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XC2C  VBP2 VCS  N2C VSS sg13_lv_nmos w=10u l=0.5u ng=1      ; range leg, cascode gate switched
XM2C  N2C  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1

* LEGS TO VBP3
XC3A  VBP3 IREF N3A VSS sg13_lv_nmos w=10u l=0.5u ng=1
XM3A  N3A  VGN  VSS VSS sg13_lv_nmos w=5.4u l=1u ng=1      ; economy leg, 10% under a unit
XC3B  VBP3 VCS  N3B VSS sg13_lv_nmos w=10u l=0.5u ng=1      ; range leg, cascode gate switched
XM3B  N3B  VGN  VSS VSS sg13_lv_nmos w=6.6u l=1u ng=1      ; 10% over, so the full range keeps two units

* RANGE SWITCH
* The pass device is a PMOS alone. It carries no DC current, so VCS still settles to the full
* cascode bias although its gate drive is only that bias (0.57 V at ff_cold).
XINP  RANGEB RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum inverter
XINN  RANGEB RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSWP  VCS  RANGEB IREF VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; recharges VCS within a few ns
XSWN  VCS  RANGEB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; holds the range leg off in economy

* PMOS DIODES
XP1A  VBP1 VBP1 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1         ; one finger of the loads, one leg
XP1B  VBP1 VBP1 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1
XP2A  VBP2 VBP2 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1
XP2B  VBP2 VBP2 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1
XP2C  VBP2 VBP2 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1
XP3A  VBP3 VBP3 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1
XP3B  VBP3 VBP3 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1

.ends sculpin_bias
