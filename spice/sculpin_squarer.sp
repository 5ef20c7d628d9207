* LOCAL RAIL OF STAGES 1 TO 3
* The class-A stages draw a current that follows XI with a gain of several hundred while XI is still
* microvolts. On the shared VDD that ripple fed back into the amplifier and moved its loop gain by 0.6 dB.
.subckt sculpin_squarer_rail VDD VDDS VSS
XRS   VDD VDDS VSS rppd w=2u l=2.4u                       ; about 300 Ohm, 35 mV drop at typical
XCSA  VDDS VSS cap_cmim w=36u l=36u                       ; 4 pF with XCSB
XCSB  VDDS VSS cap_cmim w=36u l=36u
.ends sculpin_squarer_rail

.subckt sculpin_squarer_chain XI CLK VDDS VDD VSS

* LOCAL RAIL OF STAGE 4
* Stage 4 carries the largest ripple. On VDDS it closed a loop through stage 1, whose trip point moves
* with the rail while XI does not, and the chain ran at 94 to 496 MHz with XI at rest.
XR4S  VDD VDD4 VSS rppd w=1u l=3.4u                       ; about 900 Ohm, same drop as VDDS
XC4S  VDD4 VSS cap_cmim w=25.5u l=25.5u                   ; 1 pF

* INPUT COUPLING
XCC1  XI  G1  cap_cmim w=6u l=6u                          ; about 55 fF against 12 fF of G1, XI load near 10 fF

* SELF-BIASED STAGES
* Every stage is AC coupled and biased at its own trip point, so no DC offset reaches the next stage.
* Four are needed because a stage gives only about 2.2 at 603 MHz at ss_cold, where it sits near threshold.
* The DC gain of a plain inverter is about 6, so a DC-coupled stage at small swing raises offset faster than signal.
* Every stage uses 1 um N and 1.9 um P fingers, so the trip points of all stages track the self-bias.
XN1   D1  G1  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 2 units, more adds Miller load on XI
XP1   D1  G1  VDDS VDDS sg13_lv_pmos w=3.8u l=0.13u ng=2  ; P to N of 1.9 puts the trip near VDD/2
XR1N  D1  VDDS G1  VSS sg13_lv_nmos w=0.15u l=6u          ; 360 kOhm at typical, keeps the XI load low
XR1P  D1  VSS G1  VDDS sg13_lv_pmos w=0.15u l=1.6u        ; length set so the pair rectifies neither way

* The short pairs of stages 2 to 4 put the coupling corners near 150 MHz. Below that the chain has no
* use for gain, and with the long pairs of stage 1 the rail and VDD loops crossed 0 degrees there.
XCC2  D1  G2  cap_cmim w=6u l=6u                          ; 55 fF passes 0.8 into G2
XN2   D2  G2  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; 2 units, gain at 603 MHz saturates above this
XP2   D2  G2  VDDS VDDS sg13_lv_pmos w=3.8u l=0.13u ng=2
XR2N  D2  VDDS G2  VSS sg13_lv_nmos w=0.15u l=1.5u        ; stage 1 pair shortened by 4
XR2P  D2  VSS G2  VDDS sg13_lv_pmos w=0.15u l=0.4u

XCC3  D2  G3  cap_cmim w=6u l=6u
XN3   D3  G3  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XP3   D3  G3  VDDS VDDS sg13_lv_pmos w=3.8u l=0.13u ng=2
XR3N  D3  VDDS G3  VSS sg13_lv_nmos w=0.15u l=1.5u
XR3P  D3  VSS G3  VDDS sg13_lv_pmos w=0.15u l=0.4u

XCC4  D3  G4  cap_cmim w=6u l=6u
XN4   D4  G4  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; D4 swings near rail to rail at 20 mV on XI and ss_cold
XP4   D4  G4  VDD4 VDD4 sg13_lv_pmos w=3.8u l=0.13u ng=2
XR4N  D4  VDD4 G4  VSS sg13_lv_nmos w=0.15u l=1.5u
XR4P  D4  VSS G4  VDD4 sg13_lv_pmos w=0.15u l=0.4u

* POWER-UP HOLD
* The self-biased stages track the supply ramp unevenly, and CLK toggled up to ten times before they
* settled, near 160 ns at ss_cold. HOLDB keeps EN low until HOLD has charged, about 310 ns at typical.
XHR   HOLD VSS VDD VDD sg13_lv_pmos w=0.15u l=20u         ; a few MOhm, HOLD reaches VDD exactly
XHC   HOLD VSS cap_cmim w=8u l=8u                         ; about 100 fF
XHN   HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XHP   HOLDB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u

* AMPLITUDE DETECTOR
* The chain has a gain of 240 at 603 MHz at typical, so CLK ran with 0.2 mV on XI. GD is biased at the
* trip of a skewed replica, 51 to 128 mV under the trip of XDN1 and XDP1, and only peaks of D3 beyond
* that pull QUIET low. CLK stays quiet at 1.7 mV on XI at typical and at 17 mV at ss_cold.
XDC   D3  GD  cap_cmim w=6u l=6u
XDRN  REF VDDS GD  VSS sg13_lv_nmos w=0.15u l=1.5u
XDRP  REF VSS GD  VDDS sg13_lv_pmos w=0.15u l=0.4u
XRFN  REF REF VSS VSS sg13_lv_nmos w=0.6u l=0.13u         ; N to P of 4 against 0.53 in XDN1 and XDP1
XRFP  REF REF VDDS VDDS sg13_lv_pmos w=0.15u l=0.13u
XDN1  Y1  GD  VSS VSS sg13_lv_nmos w=1u l=0.13u
XDP1  Y1  GD  VDDS VDDS sg13_lv_pmos w=1.9u l=0.13u
XDN2  Y2  Y1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP2  Y2  Y1  VDD VDD sg13_lv_pmos w=1u l=0.13u
XQN   QUIET Y2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XQP   QUIET VSS VDD VDD sg13_lv_pmos w=0.15u l=12u        ; well under a microamp, so weak pulses win

* CLOCK ENABLE
XEP1  EP  QUIET VDD VDD sg13_lv_pmos w=1u l=0.13u
XEP2  EN  HOLDB EP  VDD sg13_lv_pmos w=1u l=0.13u
XEN1  EN  QUIET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XEN2  EN  HOLDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT DRIVER
XN5   D5  D4  N5  VSS sg13_lv_nmos w=2u l=0.13u ng=2      ; fan-out of 2
XNE   N5  EN  VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2      ; wide, so the stack pulls down nearly as one device
XP5   D5  D4  VDD VDD sg13_lv_pmos w=3.8u l=0.13u ng=2
XPE   D5  EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u         ; holds D5 high, XNE has cut the pull-down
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
CW11 N5  VSS 1f
CW12 EN  VSS 2f
CW13 GD  VSS 1f
CW14 Y1  VSS 1f
CW15 Y2  VSS 1f
CW16 QUIET VSS 2f
.ends sculpin_squarer_chain

* The rail filter and the chain are separate cells, so the rail bench can break the loop between them.
.subckt sculpin_squarer XI CLK VDDS VDD VSS
xrail  VDD VDDS VSS sculpin_squarer_rail
xchain XI CLK VDDS VDD VSS sculpin_squarer_chain
.ends sculpin_squarer
