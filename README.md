# sculpin

sculpin is a sustaining-amplifier hard macro for a radio's on-chip frequency reference. It keeps a
603 MHz CMOS SAW resonator oscillating and squares the swing into a clock. It is built from IHP
SG13G2 sg13_lv MOS for 1.08 to 1.32 V and -20 to 85 C. The amplifier is a three-stage
moderate-inversion Pierce: two diode-loaded stages form a preamplifier with a deliberate lag, and a
third drives the resonator. A feedthrough neutralizer, an inverted copy of XO driving a capacitor to
the pin XN, cancels about half of the resonator's Cf, which widens the window in which the mode
grows. A cascoded mirror biases the stages from a 50 uA reference plus a share
proportional to temperature, less a share that falls with supply, and a pin selects the full range
(resonator Rx 8.95 kOhm) or the economy range (Rx up to 3 kOhm, less current). A self-biased
squarer drives CLK into 20 fF once XI swings by a few millivolts. The amplifier and the mirror are
drawn from the kit's PCells by two short KLayout scripts and simulated extracted.

```
              IREF   RANGE                              resonator (testbench model)
                |      |                          +-----[ Rx  Lx  Cx || Cf ]-----+
          +-----v------v-----+  VBP1..3           |                              |
          |   sculpin_bias   |-------------+      XI                            XO
          +------------------+             |      |                              |
                                  +--------v------v------------------------------v---+
                                  | sculpin_amp: stage 1 -C- stage 2 -C- stage 3     |
                                  |   (lag pole at D1)     (fast D2)     (drives XO) |
                                  |   neutralizer: XO -> (-a) -> XCN -> pin XN       |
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
| XI | analog | about 0.55 V | resonator port 1, stage 1 gate, squarer input |
| XO | analog | about 0.49 V | resonator port 2, stage 3 drain |
| XN | analog | as XI | the neutralizer's capacitor, tied to XI at the pad |
| IREF | current in | 50 uA into the pin | reference, sunk by the bias block |
| RANGE | digital in | CMOS | 1 full range, 0 economy |
| CLK | digital out | CMOS | clock into 20 fF |

XN must be tied to XI at the pad, with a short wire that runs clear of XO. The testbenches tie it
to the resonator's port 1 on the resonator's side of the Tian probe, which is the same node in the
product, so that the probe breaks the feedthrough and the neutralizer's path together. Left open,
XN cancels nothing and the full range, centred in the wider window, has its rising crossing above
0 dB (+6.4 dB at tt in a single loop_full run with XN open, netlists of commit dd6724a), so it
does not start. With the resonator removed the macro oscillates by itself at 7 to 85 MHz
(`make no-resonator` on the same netlists), so a broken resonator connection gives a wrong clock,
not a quiet one.

## Results

Every figure below is from the sign-off run (`make test` in `.ci/run`) of the CI run on a clean
clone of commit 30c1d88 on 2026-12-26, with the amplifier and the mirror extracted from their drawn
layouts (capacitance only, alike fingers folded) and the squarer as a schematic, unless another run
is named. The start-up rows hold with the 50 uA reference on before the supply ramp, as in the
start-up testbenches. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V,
85 C) and ff_cold (1.32 V, -20 C). A dash means that the testbench printed no figure: for rise_db,
that the loop has no rising crossing in 595 to 612 MHz. The datasheet (`doc/datasheet.rst`) gives
the same run as a table with its curves.

Loop gain at the falling and rising zero-phase crossings (loop_full, loop_econ), schematic beside
extracted. The schematic rows are a `signoff sim --schematic` run of commit 4ba7400, whose
schematics are those of commit 30c1d88 and carry no wire loads:

| range, crossing | netlist | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| full, gain_db | schematic | 10.53 | 11.29 | 10.71 | 9.06 | at least 6 dB |
| full, gain_db | extracted | 8.58 | 8.83 | 8.49 | 7.49 | at least 6 dB |
| full, rise_db | schematic | -5.73 | -9.31 | -8.47 | -3.79 | below 0 dB to grow |
| full, rise_db | extracted | -9.23 | -13.16 | -12.23 | -7.39 | below 0 dB to grow |
| economy, gain_db | schematic | 16.16 | 15.74 | 16.16 | 15.28 | at least 6 dB |
| economy, gain_db | extracted | 12.34 | 11.39 | 12.08 | 11.67 | at least 6 dB |
| economy, rise_db | schematic | -33.90 | - | - | -25.01 | below 0 dB to grow |
| economy, rise_db | extracted | - | - | - | -35.28 | below 0 dB to grow |

The drawn wiring costs 1.6 to 2.5 dB in the full range and 3.6 to 4.4 dB in economy. The gap
between the crossings is 14.9 to 22.0 dB in the full range. Over 30 mismatch seeds at ss_cold the
full range's least loop gain is 8.27 dB (loop_gain_mismatch, at least 3 dB), 8.17 dB in the drawn
amplifier's configuration, and over 300 seeds
7.93 dB (`make mismatch-300`, design review).

The other figures, extracted core:

| figure | testbench | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| start-up, full range | start_full | 1.20 us | 1.51 us | 1.24 us | 1.77 us | at most 3 us |
| start-up, economy | start_econ | 0.80 us | 0.98 us | 0.97 us | 0.77 us | at most 3 us |
| turn to growth, full range | start_full | 0.25 us | 0.53 us | 0.29 us | 0.19 us | 0.7 us budget |
| turn to growth, economy | start_econ | 0.24 us | 0.40 us | 0.29 us | 0.17 us | 0.7 us budget |
| frequency, full range | start_full | 603.55 MHz | 603.01 MHz | 603.39 MHz | 603.73 MHz | 600 to 606 MHz |
| frequency, economy | start_econ | 602.41 MHz | 602.11 MHz | 602.41 MHz | 602.41 MHz | 600 to 606 MHz |
| XI amplitude (peak), full range | start_full | 34.6 mV | 29.7 mV | 30.1 mV | 29.3 mV | at least 20 mV to count |
| XI amplitude (peak), economy | start_econ | 56.7 mV | 43.2 mV | 65.8 mV | 47.1 mV | at least 20 mV to count |
| CLK duty cycle, full range | start_full | 49.83% | 49.61% | 48.06% | 48.51% | 45 to 55% |
| CLK duty cycle, economy | start_econ | 49.99% | 49.64% | 49.67% | 49.61% | 45 to 55% |
| CLK edges while XI is below 1 mV, full | start_full | 0 | 0 | 0 | 0 | 0 (own row) |
| CLK edges while XI is below 1 mV, economy | start_econ | 0 | 0 | 0 | 0 | 0 (own row) |
| supply current, full range | start_full | 2.53 mA |  |  |  | at most 3.2 mA at tt |
| supply current, economy | start_econ | 1.90 mA |  |  |  | at most 2.0 mA at tt |
| spurious-mode margin, full / economy | stability | 9.63 / 9.73 dB | 11.83 / 11.53 dB | 10.35 / 10.66 dB | 10.32 / 10.54 dB | at least 6 dB |
| model against transistors, full / economy | model | 4.5 / 7.2% | 19.1 / 10.3% | 8.6 / 11.6% | 4.3 / 2.2% | at most 15% |
| pushing, 1.08 to 1.32 V (stretch) | pushing | 385.0 ppm |  |  |  | at most 300 ppm |
| loaded Q, full range | noise | 121.0 | 114.6 | 121.6 | 116.6 | recorded |
| phase noise at 1 MHz, Leeson with the loaded Q (stretch) | noise | -135.1 dBc/Hz | -133.7 dBc/Hz | -133.4 dBc/Hz | -133.7 dBc/Hz | at most -110 dBc/Hz |

These columns do not bound the operating conditions: at fast transistors and 85 C the full range
swings less on XI and draws more supply current than they give.

The neutralizer at 603 MHz (preamp testbench, `make neutralizer-window` on the netlists of commit
dd6724a): k 0.42 to 0.53 and lag 8 to 14 degrees over the four and the crossing corners, and at
most 0.69 at any frequency up to 2 GHz with Cf 20% low. It draws 94 uA at tt.

The phase-noise figures are Leeson estimates from .noise with the loaded Q read from the phase
slope of the loop gain at its falling crossing (pn_resonator_q_dbc, with the resonator's own Q of
148, is printed beside them). Pushing and phase noise start from the operating point with a kicked
resonator, since start_full shows the start-up. The model rows come from the model testbench,
which fits the Verilog-A model from block runs of the extracted amplifier and mirror at each
corner and compares kicked records of both (the model note).

The feedthrough neutralizer doubled the window. The full range's loop gain rows hold at the four
and the crossing corners (`make crossings`), with the resonator's Cf and port capacitances 10% off
at the four corners (`make resonator-spread`, 6.77 dB or more) and over 300 mismatch seeds at
ss_cold (`make mismatch-300`). Start-up does not hold with that spread: at ff_cold with Cf 10% high
and the port capacitances 10% low the full range fails the 3 us start-up limit. The full range
stays under the plan's 8 dB at ff_cold and at the fast crossing corners, and the gap is 12.8 dB at
ff_hot_low. The model reads the full range 19.1% over the transistors at ss_cold, over the 15%
of model_amplitude (the model note). Both drawn blocks pass DRC with zero errors and LVS, and
every part of their N+ areas lies within 11.17 um of a substrate tie, against the 20 um of LU.b
(`make ties`). The planted faults are caught except the stage 3 load slip, which can catch nothing
while model_amplitude is open. The CI run took 934 s of wall time on 8 cores and 90 CPU-minutes,
over 15 minutes of wall time and within the plan's budget of 100 CPU-minutes: 535 s for the
macro's rows, 181 s for its planted faults and the rest for the Python packages, pytest, the
layouts, the LU.b measurement, their extraction and the two drawn-block configurations.

Rows that are missed are listed with their reasons in `signoff/pending`, which CI prints. The
datasheet is `doc/datasheet.rst`. The design notes are in `doc/`: the loop analysis
(`doc/loop.rst`), the behavioural model, its fit and its sweeps (`doc/model.rst`), the review table
with the recorded sweeps (`doc/design_review.rst`) and the failures met on the way
(`doc/failures.rst`).

## Running it

The project needs the `signoff` command, which is its sign-off: it runs the testbenches in `benches/`
at every corner, checks the drawn blocks (DRC, LVS, extraction) and holds each figure to the
specification. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list. It also needs ngspice 45, KLayout with the IHP SG13G2 PDK under
`PDK_ROOT`, Magic and netgen, OpenVAF for the Verilog-A model, GNU make and Python 3 with numpy,
scipy and pytest (matplotlib for the plot targets only).

Layout of the amplifier and the mirror into `build/gds/` (no GDS is committed), the LU.b
measurement of every part of their N+ areas (`make ties`, which fails on a part more than 20 um
from a substrate tie, since the kit's deck passes an area whole once any part of it is near one),
then their extracted netlists into `build/pex/`, with the MOS fingers that are alike folded into one device
each so that the transient testbenches run in about half the time:

    make pex

Typical start-up transient of the full range (prints start-up time, turn to growth, frequency,
amplitude, duty cycle, supply current and CLK edges while XI is at rest):

    make start

Tests (pytest on the measurement package, the finger folding, the model testbench's record
handling and the neutralizer fit of the loop estimate, then `signoff run` on every configuration
in `signoff/`):

    make test

`.ci/run` installs what CI needs, runs `make test`, prints the pending list and the wall time.
The recorded sweeps are make targets outside CI: `loop-corners`, `mismatch-300`, `duty-mismatch`,
`crossings`, `range-switch`, `econ-rx9k`, `blocks` and `kick` (the full range kicked at ss_cold,
with `kick-png` for its plot), whose results are in the review table, and
`model-rx` and `model-supply` on the model, whose results are in the model note. `no-resonator`
(the macro with the resonator removed and XN tied to XI) and `resonator-spread` (both loop
testbenches with the resonator's Cf and port capacitances 10% low and high) print a table of their
runs. `make neutralizer-window` prints the linear estimate of the loop with the neutralizer beside
the loop and stability testbenches. `make datasheet RUN="..."` writes the datasheet's table and
curves from a sign-off build.

## Layout

| path | contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `sculpin.sp` |
| layout/ | KLayout scripts that draw the amplifier and the mirror from the netlists, measure LU.b, and write the PNGs |
| benches/ | testbenches, the resonator model and its variant with a start burst, the Tian probe rig |
| model/ | Verilog-A model of the amplifier and the script that fits it and compares it with the transistors |
| sculpin/ | measurement package called by the start-up, pushing, RANGE-switch, no-resonator and kicked testbenches, and the table of a sweep's figures |
| tests/ | pytest cases, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the macro's configuration, one for each drawn block, the locked limits copies, the pending list |
| corners/ | the crossing corners, outside sign-off |
| doc/ | datasheet and its scripts and plots, loop analysis, model note, design review, failure notes |

| configuration | kind | what it holds |
|---|---|---|
| signoff/sculpin.toml | models | every row of the specification on the whole macro, amplifier and mirror extracted |
| signoff/sculpin_amp.toml | analog | the drawn amplifier alone: DRC, LVS, loop_gain_full, loop_gain_mismatch |
| signoff/sculpin_bias.toml | analog | the drawn mirror alone: DRC, LVS, loop_gain_econ |

Sign-off also plants six faults, each a patch applied to a copy of the project. In the macro's
configuration: the stage 2 diode with a slipped decimal point, which must fail stability, and the
stage 3 load drawn 268 um wide for 168 um, which must fail model_amplitude. With the neutralizer's
window the decimal slip no longer lifts the rising crossing over 0 dB, but it brings the
relaxation mode near 8 MHz to 2.2 to 4.8 dB of margin, so it was re-aimed at the stability row.
The stage 3 slip can catch nothing while model_amplitude is open at ss_cold, and it is on the
pending list. In the drawn amplifier's configuration: the neutralizer's capacitor with ten times
its area, which over-cancels Cf so that loop_full finds no falling crossing, and the stage 1
economy diode ten times too wide (too little loop gain), which must both fail loop_gain_mismatch,
and a Via2 left out under the amplifier's capacitor bottom plates, which must fail lvs. In the
mirror's configuration: the tie over the row of 20 um fingers left out, which `make ties` must
report. The model testbench fits and runs its two ranges side by side, so the model fault's four
corners fit in the cores that its configuration leaves it.

The macro has no logic, so there is no logic testbench, reset test or digital flow.
