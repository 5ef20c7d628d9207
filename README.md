# sculpin

sculpin is a sustaining-amplifier hard macro for a radio's on-chip frequency reference. It keeps a
603 MHz CMOS SAW resonator oscillating and squares the swing into a clock. It is built from IHP
SG13G2 sg13_lv MOS for 1.08 to 1.32 V and -20 to 85 C. The amplifier is a three-stage
moderate-inversion Pierce: two diode-loaded stages form a preamplifier with a deliberate lag, and a
third drives the resonator. A cascoded mirror biases the stages from a 50 uA reference, and a pin
selects the full range (resonator Rx 8.95 kOhm) or the economy range (Rx up to 3 kOhm, less
current). A self-biased squarer drives CLK into 20 fF.

```
              IREF   RANGE                              resonator (testbench model)
                |      |                          +-----[ Rx  Lx  Cx || Cf ]-----+
          +-----v------v-----+  VBP1..3           |                              |
          |   sculpin_bias   |-------------+      XI                            XO
          +------------------+             |      |                              |
                                  +--------v------v------------------------------v---+
                                  | sculpin_amp: stage 1 -C- stage 2 -C- stage 3     |
                                  |   (lag pole at D1)     (fast D2)     (drives XO) |
                                  +--------------------------------------------------+
                                                  | XI
                                        +---------v---------+
                                        |  sculpin_squarer  |---> CLK (20 fF)
                                        +-------------------+
```

| pin | direction | level | use |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | every block |
| VSS | supply | 0 V | every block |
| XI | analog | about 0.54 V | resonator port 1, stage 1 gate, squarer input |
| XO | analog | about 0.51 V | resonator port 2, stage 3 drain |
| IREF | current in | 50 uA into the pin | reference, sunk by the bias block |
| RANGE | digital in | CMOS | 1 full range, 0 economy |
| CLK | digital out | CMOS | clock into 20 fF |

## Results

Every figure below is from the sign-off run (`signoff run signoff/sculpin.toml` in `.ci/run`) of
the CI run on a clean clone of commit 72edb93 on 2026-12-25, on the schematic netlist (transistors
with estimated wire loads, no layout yet), from the testbench in the second column at the corner
named in the column. The CI run of commit 24597c2 gave the same figures. The corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -20 C). A dash means the bench
printed no figure, and the reason is on the pending list.

| figure | testbench | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| full range, gain_db (falling crossing) | loop_full | 6.27 dB | 6.99 dB | 3.94 dB | - | at least 6 dB |
| full range, rise_db (rising crossing) | loop_full | -1.98 dB | -1.74 dB | -4.90 dB | +2.10 dB | below 0 dB to grow |
| economy, gain_db (Rx 3 kOhm) | loop_econ | 12.16 dB | 12.68 dB | 9.31 dB | 14.95 dB | at least 6 dB |
| economy, rise_db | loop_econ | -7.79 dB | -6.72 dB | -9.67 dB | -5.65 dB | below 0 dB to grow |
| least gain_db over 30 mismatch seeds | loop_full | | 6.23 dB | | | at least 3 dB |
| spurious-mode margin, full / economy | stability | 8.95 / 8.68 dB | 7.49 / 7.01 dB | 9.61 / 9.27 dB | 8.54 / 8.10 dB | at least 6 dB |
| start-up, full range | start_full | 2.68 us | - | 1.92 us | - | at most 3 us |
| start-up, economy | start_econ | 1.22 us | 2.34 us | 1.57 us | 1.72 us | at most 3 us |
| frequency, full range | start_full | 602.48 MHz | - | 601.86 MHz | - | 600 to 606 MHz |
| frequency, economy | start_econ | 602.44 MHz | 602.47 MHz | 602.26 MHz | 602.65 MHz | 600 to 606 MHz |
| XI amplitude (peak), full / economy | start_full, start_econ | 32.7 / 34.7 mV | - / 28.0 mV | 28.3 / 31.3 mV | - / 37.1 mV | at least 20 mV to count |
| CLK duty cycle, full range | start_full | 50.53% | - | 49.91% | - | 45 to 55% |
| CLK duty cycle, economy | start_econ | 50.43% | 52.11% | 50.00% | 49.98% | 45 to 55% |
| supply current, full range | start_full | 2.08 mA | | | | at most 3.2 mA at tt |
| supply current, economy | start_econ | 1.76 mA | | | | at most 2.0 mA at tt |
| pushing, 1.08 to 1.32 V (stretch) | pushing | 377 ppm | | | | at most 300 ppm |
| phase noise at 1 MHz, Leeson estimate (stretch) | noise | -130.8 dBc/Hz | - | -127.2 dBc/Hz | - | at most -110 dBc/Hz |

The full range is outside its growth window at ff_cold (rise_db above 0 dB), so the start-up, noise
and loop testbenches give no figure there, and at ss_hot its loop gain is under 6 dB although it
still starts. At ss_cold the full range has not started by the end of the 4.5 us record (XI is
10.6 mV): the seed left by the supply ramp decays to about 1 uV and grows only from about 2.5 us
(XI envelope of the start_full record at ss_cold). The corner spread of the full range is wider than its crossing
window, which is the open problem of this design (see the loop analysis note). The transient
frequencies read about 570 ppm low against a run at a finer time step (see the failure notes). The
whole CI run of 72edb93 took 656 s of wall time on 8 cores, and that of 24597c2 685 s.

Rows that are missed or not built are listed with their reasons in `signoff/pending`, which CI
prints. The design notes are in `doc/`: the loop analysis (`doc/loop.rst`), the review table
(`doc/design_review.rst`) and the failures met on the way (`doc/failures.rst`).

## Running it

The project needs the `signoff` command, which is its sign-off: it runs the testbenches in `benches/`
at every corner and holds each figure to the specification. Only a run that ends in SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failure is on the pending list. It also needs ngspice 45,
the IHP SG13G2 PDK under `PDK_ROOT`, GNU make and Python 3 with numpy, scipy and pytest.

Typical start-up transient of the full range (prints start-up time, frequency, amplitude, duty
cycle and supply current):

    make start

Tests (pytest on the measurement package, then the whole sign-off run):

    make test

`.ci/run` installs what CI needs, runs `make test`, prints the pending list and the wall time.

## Layout

| path | contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `sculpin.sp` |
| benches/ | testbenches, the resonator model, the Tian probe rig |
| sculpin/ | measurement package called by the start-up and pushing testbenches |
| tests/ | pytest cases, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | configuration, the project's copy of the locked limits, the pending list |
| doc/ | loop analysis and its script, design review, failure notes |

Sign-off also plants two circuit faults, each a patch applied to a copy of the project: the
stage 1 full-range diode ten times too wide (too little loop gain), and the stage 2 diode with its
width's digits swapped (too much gain: the rising crossing goes above 0 dB while the falling one
reads high). Both must fail loop_gain_mismatch.

The macro has no logic, so there is no logic testbench, reset test or digital flow.
