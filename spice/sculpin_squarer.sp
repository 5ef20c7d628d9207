.subckt sculpin_squarer XI CLK VDD VSS

* INPUT COUPLING
XCC   XI  G1  cap_cmim w=6u l=6u                          ; about 55 fF against 12 fF of G1, XI load near 10 fF

* CLASS A STAGE
* Every stage uses 1 um N and 1.9 um P fingers, so the trip points of all stages track the self-bias.
XN1   D1  G1  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 2 units, more adds Miller load on XI
XP1   D1  G1  VDD VDD sg13_lv_pmos w=3.8u l=0.13u ng=2    ; P to N of 1.9 centers the duty at ss_cold and 40 mV

* SELF-BIAS
* The pseudo-resistor is a complementary pair because a lone NMOS rectifies the swing on D1.
* Its conductance rises as D1 falls, and at 300 mV on XI the bias moves far enough to pull the duty below 35%.
XR1N  D1  VDD G1  VSS sg13_lv_nmos w=0.15u l=6u           ; 360 kOhm at typical, keeps the XI load low
XR1P  D1  VSS G1  VDD sg13_lv_pmos w=0.15u l=1.6u         ; length set so the pair rectifies neither way

* INVERTER CHAIN
XN2   D2  D1  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; 1 unit, light load on D1
XP2   D2  D1  VDD VDD sg13_lv_pmos w=1.9u l=0.13u ng=1
XN3   D3  D2  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; fan-out of 1 for gain at ss_cold
XP3   D3  D2  VDD VDD sg13_lv_pmos w=1.9u l=0.13u ng=1
XN4   CLK D3  VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3      ; 3 units drive 20 fF
XP4   CLK D3  VDD VDD sg13_lv_pmos w=5.7u l=0.13u ng=3

* ESTIMATED WIRE LOADS
CW1  G1  VSS 2f
CW2  D1  VSS 3f
CW3  D2  VSS 3f
CW4  D3  VSS 3f
CW5  CLK VSS 5f
.ends sculpin_squarer
