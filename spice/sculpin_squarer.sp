.subckt sculpin_squarer XI CLK VDD VSS

* LOCAL SUPPLY
* The class-A stages run from a filtered rail. Their current follows the XI swing with a gain of
* several hundred while XI is still microvolts, and on the shared VDD that ripple fed back into the
* amplifier and moved its loop gain by 0.6 dB.
XRS   VDD VDDS VSS rppd w=2u l=2.4u                       ; about 300 Ohm, 45 mV drop at typical
XCSA  VDDS VSS cap_cmim w=36u l=36u                       ; 4 pF with XCSB, corner near 130 MHz
XCSB  VDDS VSS cap_cmim w=36u l=36u

* INPUT COUPLING
XCC1  XI  G1  cap_cmim w=6u l=6u                          ; about 55 fF against 12 fF of G1, XI load near 10 fF

* SELF-BIASED STAGES
* Every stage is AC coupled and biased at its own trip point, so no DC offset reaches the next stage.
* Four are needed because a stage gives only about 2.2 at 603 MHz at ss_cold, where it sits near threshold.
* The DC gain of a plain inverter is about 6, so a DC-coupled stage at small swing raises offset faster than signal.
* Every stage uses 1 um N and 1.9 um P fingers, so the trip points of all stages track the self-bias.
XN1   D1  G1  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 2 units, more adds Miller load on XI
XP1   D1  G1  VDDS VDDS sg13_lv_pmos w=3.8u l=0.13u ng=2    ; P to N of 1.9 puts the trip near VDD/2
XR1N  D1  VDDS G1  VSS sg13_lv_nmos w=0.15u l=6u           ; 360 kOhm at typical, keeps the XI load low
XR1P  D1  VSS G1  VDDS sg13_lv_pmos w=0.15u l=1.6u         ; length set so the pair rectifies neither way

XCC2  D1  G2  cap_cmim w=6u l=6u                          ; 55 fF passes 0.8 into G2
XN2   D2  G2  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 2 units, gain at 603 MHz saturates above this
XP2   D2  G2  VDDS VDDS sg13_lv_pmos w=3.8u l=0.13u ng=2
XR2N  D2  VDDS G2  VSS sg13_lv_nmos w=0.15u l=6u           ; same pair as stage 1, corner near 40 MHz
XR2P  D2  VSS G2  VDDS sg13_lv_pmos w=0.15u l=1.6u

XCC3  D2  G3  cap_cmim w=6u l=6u
XN3   D3  G3  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XP3   D3  G3  VDDS VDDS sg13_lv_pmos w=3.8u l=0.13u ng=2
XR3N  D3  VDDS G3  VSS sg13_lv_nmos w=0.15u l=6u
XR3P  D3  VSS G3  VDDS sg13_lv_pmos w=0.15u l=1.6u

XCC4  D3  G4  cap_cmim w=6u l=6u
XN4   D4  G4  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; D4 swings near rail to rail at 20 mV on XI and ss_cold
XP4   D4  G4  VDDS VDDS sg13_lv_pmos w=3.8u l=0.13u ng=2
XR4N  D4  VDDS G4  VSS sg13_lv_nmos w=0.15u l=6u
XR4P  D4  VSS G4  VDDS sg13_lv_pmos w=0.15u l=1.6u

* OUTPUT DRIVER
XN5   D5  D4  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; fan-out of 2
XP5   D5  D4  VDD VDD sg13_lv_pmos w=3.8u l=0.13u ng=2
XN6   CLK D5  VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4      ; 4 units drive 20 fF
XP6   CLK D5  VDD VDD sg13_lv_pmos w=7.6u l=0.13u ng=4

* ESTIMATED WIRE LOADS
CW1  G1  VSS 2f
CW2  D1  VSS 3f
CW3  G2  VSS 2f
CW4  D2  VSS 3f
CW5  G3  VSS 2f
CW6  D3  VSS 3f
CW7  G4  VSS 2f
CW8  D4  VSS 3f
CW9  D5  VSS 3f
CW10 CLK VSS 5f
.ends sculpin_squarer
