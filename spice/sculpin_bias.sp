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
XMR2  NR   VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1         ; two units carry the 50 uA reference

* SUPPLY AND PROCESS COMPENSATION
* XNV1 runs far above its zero-temperature-coefficient current, so its VGS (about 0.9 V) rises with
* temperature and falls at fast process. XNV2 takes (VDD - VGS) / XRV, about 10 uA, from the mirror
* input. The stage currents then fall with supply and at fast process and low resistance, and rise
* slightly with temperature. The load units in the amplifier make up for the smaller leg current.
XRV   VDD  VV   VSS rppd w=0.5u l=60u                         ; about 31 kOhm
XNV1  VV   VV   VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XNV2  VGN  VV   VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1

* LEGS TO VBP1
XC1A  VBP1 IREF N1A VSS sg13_lv_nmos w=10u l=0.5u ng=1      ; 25 uA a leg
XM1A  N1A  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XC1B  VBP1 IREF N1B VSS sg13_lv_nmos w=10u l=0.5u ng=1
XM1B  N1B  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1

* LEGS TO VBP2
XC2A  VBP2 IREF N2A VSS sg13_lv_nmos w=10u l=0.5u ng=1
XM2A  N2A  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XC2B  VBP2 IREF N2B VSS sg13_lv_nmos w=10u l=0.5u ng=1
XM2B  N2B  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1

* LEGS TO VBP3
XC3A  VBP3 IREF N3A VSS sg13_lv_nmos w=10u l=0.5u ng=1
XM3A  N3A  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1
XC3B  VBP3 VCS  N3B VSS sg13_lv_nmos w=10u l=0.5u ng=1      ; range leg, cascode gate switched
XM3B  N3B  VGN  VSS VSS sg13_lv_nmos w=6u l=1u ng=1

* RANGE SWITCH
* The pass device is a PMOS alone. It carries no DC current, so VCS still settles to the full
* cascode bias although its gate drive is only that bias (0.57 V at ff_cold).
XINP  RANGEB RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum inverter, RANGE is static
XINN  RANGEB RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSWP  VCS  RANGEB IREF VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; recharges VCS within a few ns
XSWN  VCS  RANGEB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; holds the range leg off in economy

* PMOS DIODES
XP1A  VBP1 VBP1 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=2         ; amplifier load unit, 25 uA
XP1B  VBP1 VBP1 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=2
XP2A  VBP2 VBP2 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=2
XP2B  VBP2 VBP2 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=2
XP3A  VBP3 VBP3 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=2
XP3B  VBP3 VBP3 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=2

* ESTIMATED WIRE LOADS
CW1   VBP1 VSS 5f                                             ; estimate, line to stage 1
CW2   VBP2 VSS 5f                                             ; estimate, line to stage 2
CW3   VBP3 VSS 5f                                             ; estimate, line to stage 3
CW4   IREF VSS 4f                                             ; estimate, cascode gate line
CW5   VCS  VSS 2f                                             ; estimate
.ends sculpin_bias
