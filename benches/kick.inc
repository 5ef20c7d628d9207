* The bench resonator of resonator.sp with a sine burst in series with its motional arm. A record
* that starts from the DC operating point then reaches its steady amplitude without the start-up.
* The burst ends on a zero of the sine, so the arm sees no step, and kick=0 leaves the plain resonator.
.subckt saw_resonator_kick P1 P2 VSS rx=8.95k kick=0 kick_freq=602.5meg kick_cycles=90
BKICK P1 K v = time < {kick_cycles / kick_freq} ? {kick} * sin(2 * pi * {kick_freq} * time) : 0
* MOTIONAL ARM
RX  K  M1 {rx}
LX  M1 M2 350u
CX  M2 P2 199a
CF  P1 P2 24.9f
* PORT CAPACITANCE
CP1 P1 VSS 0.206p
CP2 P2 VSS 0.206p
.ends saw_resonator_kick
