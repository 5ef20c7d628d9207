.subckt saw_resonator P1 P2 VSS rx=8.95k
* MOTIONAL ARM
RX  P1 M1 {rx}
LX  M1 M2 350u
CX  M2 P2 199a
CF  P1 P2 24.9f
* PORT CAPACITANCE
CP1 P1 VSS 0.206p
CP2 P2 VSS 0.206p
.ends saw_resonator
