* Cf and both port capacitances scale with these, for the resonator-spread runs
.param cf_scale=1 port_scale=1

.subckt saw_resonator P1 P2 VSS rx=8.95k
* MOTIONAL ARM
RX  P1 M1 {rx}
LX  M1 M2 350u
CX  M2 P2 199a
CF  P1 P2 {24.9f*cf_scale}
* PORT CAPACITANCE
CP1 P1 VSS {0.206p*port_scale}
CP2 P2 VSS {0.206p*port_scale}
.ends saw_resonator
