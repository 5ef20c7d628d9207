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
0 dB (+6.4 dB at tt in a single loop_full run with XN open), so it does not start. With the
resonator removed the macro oscillates by itself at 7 to 85 MHz (`make no-resonator`), so a broken
resonator connection gives a wrong clock, not a quiet one.

## Results

Every figure below is from the sign-off run (`make test` in `.ci/run`) of the CI run on a clean
clone of commit 694ffa1 on 2026-12-25, with the amplifier and the mirror extracted from their drawn
layouts (capacitance only, alike fingers folded) and the squarer as a schematic, unless another run
is named. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and
ff_cold (1.32 V, -20 C). A dash means that the testbench printed no figure, and the reason is on
the pending list. The datasheet (`doc/datasheet.rst`) gives the same run as a table with its curves.

Loop gain at the falling and rising zero-phase crossings (loop_full, loop_econ), schematic beside
extracted. The schematic rows are a `signoff sim --schematic` run of commit ab8874b, whose
netlists carry no wire loads since the blocks were drawn, and whose schematics are unchanged since:

| range, crossing | netlist | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| full, gain_db | schematic | - | - | - | - | at least 6 dB |
| full, gain_db | extracted | 6.07 | 6.09 | 5.71 | 5.30 | at least 6 dB |
| full, rise_db | schematic | 1.48 | 0.40 | 1.00 | 1.05 | below 0 dB to grow |
| full, rise_db | extracted | -2.21 | -2.74 | -2.65 | -2.83 | below 0 dB to grow |
| economy, gain_db | schematic | 12.61 | 12.03 | 12.45 | 11.74 | at least 6 dB |
| economy, gain_db | extracted | 8.56 | 7.53 | 8.34 | 7.70 | at least 6 dB |
| economy, rise_db | schematic | -7.70 | -7.43 | -7.79 | -8.58 | below 0 dB to grow |
| economy, rise_db | extracted | -9.76 | -9.15 | -9.77 | -10.74 | below 0 dB to grow |

Without wiring the full range has too much gain: its rising crossing is above 0 dB, so the
schematic prints no gain_db. The sizes are set for the drawn core, whose wiring costs 1.1 to 1.3 dB.
Over 30 mismatch seeds at ss_cold the full range's least loop gain is 5.21 dB (loop_gain_mismatch,
at least 3 dB), and 5.15 dB in the drawn amplifier's configuration.

The other figures, extracted core:

| figure | testbench | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| start-up, full range | start_full | 2.73 us | - | - | 2.29 us | at most 3 us |
| start-up, economy | start_econ | 1.12 us | 2.35 us | 1.90 us | 1.00 us | at most 3 us |
| turn to growth, full range | start_full | 0.44 us | 1.92 us | 1.08 us | 0.24 us | recorded |
| turn to growth, economy | start_econ | 0.18 us | 0.89 us | 0.29 us | 0.21 us | recorded |
| frequency, full range | start_full | 602.48 MHz | - | - | 602.49 MHz | 600 to 606 MHz |
| frequency, economy | start_econ | 602.06 MHz | 601.87 MHz | 602.06 MHz | 602.05 MHz | 600 to 606 MHz |
| XI amplitude (peak), full range | start_full | 38.0 mV | - | - | 33.4 mV | at least 20 mV to count |
| XI amplitude (peak), economy | start_econ | 38.6 mV | 28.8 mV | 42.4 mV | 33.3 mV | at least 20 mV to count |
| CLK duty cycle, full range | start_full | 49.46% | - | - | 49.34% | 45 to 55% |
| CLK duty cycle, economy | start_econ | 49.54% | 50.34% | 49.29% | 49.68% | 45 to 55% |
| CLK edges while XI is below 1 mV, full | start_full | 0 | 0 | 0 | 0 | 0 (own row) |
| CLK edges while XI is below 1 mV, economy | start_econ | 0 | 0 | 0 | 0 | 0 (own row) |
| supply current, full range | start_full | 2.48 mA |  |  |  | at most 3.2 mA at tt |
| supply current, economy | start_econ | 1.86 mA |  |  |  | at most 2.0 mA at tt |
| spurious-mode margin, full / economy | stability | 7.80 / 7.21 dB | 6.73 / 6.41 dB | 6.16 / 7.01 dB | 9.04 / 8.02 dB | at least 6 dB |
| model against transistors, worse range | model | 2.84% | 7.73% | 7.89% | 2.30% | at most 15% |
| pushing, 1.08 to 1.32 V (stretch) | pushing | 488.5 ppm |  |  |  | at most 300 ppm |
| loaded Q, full range | noise | 82.8 | 75.0 | 82.7 | 82.9 | recorded |
| phase noise at 1 MHz, Leeson with the loaded Q (stretch) | noise | -128.5 dBc/Hz | -125.7 dBc/Hz | -128.2 dBc/Hz | -127.6 dBc/Hz | at most -110 dBc/Hz |

The phase-noise figures are Leeson estimates from .noise with the loaded Q read from the phase
slope of the loop gain at its falling crossing. With the resonator's own Q of 148 they would read
4.4 to 5.2 dB lower (pn_resonator_q_dbc, printed beside them). Pushing and phase noise start from
the operating point with a kicked resonator, since start_full shows the start-up. The model rows
come from the model testbench, which fits the Verilog-A model from block runs of the extracted
amplifier and mirror at each corner and compares short kicked records of both (the model note).

The full range is held within about 1 dB over the corners, but its gap between the crossings is
8.1 to 8.8 dB and it must sit low in the window to grow fast enough, so it reads under 6 dB at
ss_hot and ff_cold. A weaker compensation share lifts it over 6 dB at all four corners, but then
it does not start within the 4.5 us record at tt and ff_cold (failure notes, "Crossing corners and
the supply compensation"). At ss_cold and ss_hot it has not settled within the 4.5 us start-up record, and
at ss_cold its amplitude rings with a period near 0.6 us after any disturbance. This stays the
open problem of the design (the loop analysis note and the failure notes). Both drawn blocks pass
DRC with zero errors and LVS. The planted faults are caught: the two circuit slips in the
preamplifier fail loop_gain_mismatch, the stage 3 load slip fails model_amplitude and the dropped
Via2 in the amplifier fails lvs. The CI run of commit 694ffa1 took 806 s of wall time on 8 cores
with the machine to itself, within the 15 minute budget: 466 s for the macro's rows, 189 s for its
planted faults and 151 s for the rest (the Python packages, pytest, the layouts and their
extraction, and the two drawn-block configurations). The model testbench took 1.5 to 2.8 CPU
minutes a corner, where it took 12 before (the failure notes, "Model testbench over the CI
budget").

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

Layout of the amplifier and the mirror into `build/gds/` (no GDS is committed), then their
extracted netlists into `build/pex/`, with the MOS fingers that are alike folded into one device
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
| layout/ | KLayout scripts that draw the amplifier and the mirror from the netlists, and the PNG script |
| benches/ | testbenches, the resonator model and its variant with a start burst, the Tian probe rig |
| model/ | Verilog-A model of the amplifier and the script that fits it and compares it with the transistors |
| sculpin/ | measurement package called by the start-up, pushing, RANGE-switch and no-resonator testbenches, and the table of a sweep's figures |
| tests/ | pytest cases, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the macro's configuration, one for each drawn block, the locked limits copies, the pending list |
| corners/ | the crossing corners, outside sign-off |
| doc/ | datasheet and its scripts and plots, loop analysis, model note, design review, failure notes |

| configuration | kind | what it holds |
|---|---|---|
| signoff/sculpin.toml | models | every row of the specification on the whole macro, amplifier and mirror extracted |
| signoff/sculpin_amp.toml | analog | the drawn amplifier alone: DRC, LVS, loop_gain_full, loop_gain_mismatch |
| signoff/sculpin_bias.toml | analog | the drawn mirror alone: DRC, LVS, loop_gain_econ |

Sign-off also plants five faults, each a patch applied to a copy of the project. In the macro's
configuration: the stage 2 diode with a slipped decimal point, which must fail stability, and the
stage 3 load drawn 268 um wide for 168 um, which must fail model_amplitude. With the neutralizer's
window the decimal slip no longer lifts the rising crossing over 0 dB, but it brings the
relaxation mode near 8 MHz to 2.2 to 4.8 dB of margin, so it was re-aimed at the stability row.
The stage 3 slip can catch nothing while model_amplitude is open at ss_cold, and it is on the
pending list. In the drawn amplifier's configuration: the neutralizer's capacitor with ten times
its area, which over-cancels Cf so that loop_full finds no falling crossing, and the stage 1
economy diode ten times too wide (too little loop gain), which must both fail loop_gain_mismatch,
and a Via2 left out under the amplifier's capacitor bottom plates, which must fail lvs. The model
testbench fits and runs its two ranges side by side, so the model fault's four corners fit in the
cores that its configuration leaves it.

The macro has no logic, so there is no logic testbench, reset test or digital flow.
