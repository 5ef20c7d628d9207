Design failures
===============

Each entry is a failure met while the first transistor-level build was brought up at typical, with
its cause and the fix that went in. Figures are from single runs of the named bench at tt on the
schematic netlist unless another corner or run is given.

Relaxation mode near 11 MHz
---------------------------

An early amplifier had all three AC-coupling corners between 20 and 40 MHz. The start-up transient
oscillated at about 10.7 MHz with 0.53 V peak to peak at XO, and the stability sweep showed a
crossing at 11.6 MHz with +1.1 dB. The three leads added to 180 degrees while the mid-band loop
gain through Cf was still above unity.

Fix: the XI and G2 corners were moved down to about 4 and 3 MHz with long pseudo-resistors, and the
G3 corner was kept high with a short one. The low-frequency crossing moved to about 3.6 MHz, more
than 12 dB under unity.

No resonant crossing with a short stage 3
-----------------------------------------

With stage 3 at L = 0.18 um its drain resistance was about 2.4 kOhm and XO fell near 1.2 kOhm.
loop_full found no zero-phase crossing in the resonator band. This is the case of the design
review's finding on XO resistance. Stage 3 went to a longer channel (0.5 um at first, 0.35 um in
the final sizing, where a wider device keeps gm).

Tian probe without excitation
-----------------------------

The shared bench rig leaves both probe sources at zero so that the transient benches see a plain
short. The first loop measurement forgot to switch the voltage source on for its first run, and
loop_full read 16.8 dB with a 21 dB gap between the crossings. A linear two-pole amplifier in the
same rig, whose loop gain is known from the network equations, showed the error at once. The
measurement now sets the probe sources itself, and the linear check reproduces the network model to
0.01 dB (5.73 dB and -2.65 dB at 20 mS with poles at 1 GHz).

Stability sweep that never saw a crossing
-----------------------------------------

The first stability measurement joined its conditions with `<>` and a compound `if`, which the
ngspice control language evaluated as false without an error. margin_db then came only from the
sweep ends (69 dB). A dump of the phase showed the ring crossing near 0.9 GHz. The tests are now
nested single conditions.

Slow growth at the top of the window
------------------------------------

With the full range centred at 7.6 dB and -1.0 dB the resonator mode grew by only 1.2 to 2.5 per
us, and XI was still growing at 5 us, so start_full gave no figure. Growth is fastest in the middle
of the window and falls to zero where the rising crossing reaches 0 dB. It also falls with the
resistance at XO (see the loop note). The full range was centred lower, near 6.2 dB and -2.0 dB.

Ring mode when the range switch raised stage 2 gain
---------------------------------------------------

The first economy range switched out half of the stage 2 diode to raise A2. That moved the second
pole down to about 0.8 GHz, next to the lag pole, and the ring mode near 0.87 GHz was only 1.4 dB
under unity in economy at tt and 0.6 dB over it at ss_cold. The stage 2 diode is now fixed and
RANGE switches the stage 1 diode and part of the lag capacitor together. The poles stay split and
the margin is above 6.9 dB in both ranges at all four corners.

Squarer bias that moved with signal level
-----------------------------------------

A single NMOS pseudo-resistor around the first squarer inverter conducts more on one half cycle
than the other, so its bias point moved with amplitude. The duty cycle was 45% at 40 mV and 32% at
283 mV on XI. A complementary NMOS and PMOS pair cancels most of it, and the duty stays between
48 and 50.2% from 40 to 300 mV at all four corners (squarer_block bench).

Seed lost while the stage biases settle
---------------------------------------

The supply ramp leaves about 0.4 mV peak to peak at XI at 0.5 us, but the stage biases settle in
sequence through their pseudo-resistors (XI by about 0.5 us, then G2 by about 0.9 us). From a railed
start the long XR1 carries well under a microamp, so XI charges slowly. Until the biases settle the
loop is damped and the seed fell to about 2 uV, and the full range settled only near 4.1 us at tt.
Shorter pseudo-resistors (8 um and 3 um) settled twice as fast but loaded D1 and XI, narrowed the
crossing gap from 8.1 to 7.4 dB and slowed growth to 2.2 per us, which was worse overall.

Fix: a pair of small diode-connected NMOS devices sits across XR1 and across XR2. They conduct only
while the drain and gate of a stage are more than a threshold apart, which happens at power-up and
not in steady oscillation. The seed at 1 us rose to about 0.1 mV and the full range settled near
2.7 us at tt in a single run of the start_full deck with the first squarer.

Squarer that lost edges at small swing
--------------------------------------

In the whole macro XI swings only 28 to 37 mV peak. With one self-biased inverter followed by plain
inverters, the second inverter amplified the offset between the self-bias point and its own trip
point far more than the 603 MHz signal, because a stage near threshold at ss_cold gives about 6 at
DC and only 2.2 at 603 MHz. At ss_cold in the economy range CLK lost edges and start_econ gave no
figure. The squarer now has four AC-coupled self-biased stages, so no DC offset passes from one to
the next, and the duty cycle stays within 49.7 and 52.2% from 20 to 30 mV at all four corners
(squarer_block, single runs).

Squarer ripple on the supply
----------------------------

With the four-stage squarer the loop gain of the full range rose from 6.1 to 6.7 dB at tt, and the
spread of rise_db over 30 mismatch samples doubled, with four samples above 0 dB. With 0.01 Ohm in
place of the 1 Ohm supply resistance of the testbench both came back, so the path was the supply.
While XI is still microvolts the squarer is linear and its class-A current follows XI with a gain
of several hundred, and that ripple on VDD reached the amplifier. The class-A stages now run from a
local rail behind about 300 Ohm and 4 pF, and the spread is back to 0.3 dB (loop_full at tt with
mismatch, signoff sim).

Sign-off runs over their time-out
---------------------------------

The CI run of commit 398a19a on 2026-12-25 failed: every transient at tt (start_full, start_econ,
noise) had not finished after its 10 minute time-out, nor pushing after 15 minutes, so function_tt
had no figure. The benches then ran 6 us records with gear integration at reltol 1e-4, and pushing
ran two such records one after the other. On the machine of that day a 6 us record at tt took over
10 minutes even alone (an earlier CI run of the same netlists had finished in 1114 s). In the
first 1.5 us at tt gear needed 3.3 Newton iterations a point and rejected 8764 points, where
ss_cold needed 2.5 and rejected 28.

Fix: trapezoidal integration at ngspice's default reltol with a 25 ps step, 4.5 us records, and
pushing as one record with a step of the supply from 1.08 to 1.32 V at 3.5 us, measured 0.5 us
after the step, in place of two start-ups. A start-up record at tt then took 4.0 minutes and the
pushing record 4.2 minutes, two runs at a time (signoff sim). Gear had also been the less accurate
method: against a 12 ps trapezoidal run it read the start-up 6% slow and the frequency 1300 to
1600 ppm low, where trapezoidal at 25 ps reads them 1.5% and 570 ppm low. The full range at
ss_cold, which took 5.1 us to start in a 6 us record, gives no settled figure within 4.5 us; its
start-up was already over the 3 us limit and on the pending list.

Squarer that ran with XI at rest
--------------------------------

In the start_full and start_econ records of the first build CLK ran rail to rail from the supply
ramp until XI reached 10 to 20 mV, at about 94 MHz at ss_cold, 151 MHz at ss_hot, 288 MHz at tt and
496 MHz at ff_cold, and for the whole record at ff_cold in the full range. The squarer alone, with
XI held by 3 kOhm and 0.206 pF, ran at 292 MHz at tt. It still ran with its driver on an ideal
supply (292 MHz) and with XI tied to an ideal source (289 MHz), and it stopped once its local rail
was an ideal source. Broken between the rail filter and the chain, the rail loop crossed 0 degrees
at +13.6 dB and 217 MHz at tt, +12.0 dB at ss_hot, +10.2 dB at ff_cold and +4.3 dB at ss_cold. The
trip point of stage 1 follows the rail while XI does not, so rail ripple enters there, passes the
whole chain and returns as the supply current of stage 4. These were single runs of scratch copies
of the schematic in build/squarer.

Fix: stage 4 has its own rail behind about 900 Ohm and 1 pF, and the pseudo-resistor pairs of
stages 2 to 4 are four times shorter, which puts their coupling corners near 150 MHz. With the
driver held off at rest (below), the VDD loop through the 1 Ohm of the testbench stays under -45 dB
at every corner in scratch runs of the final schematic.

Two more faults showed once the chain was stable. While the self-biased stages settle from the
supply ramp, CLK toggled 6 to 10 times before 160 ns, with an ideal rail too. An RC hold now keeps
the driver off until it has charged, 218 ns at ff_cold to 515 ns at ss_hot in scratch runs. And with
a gain of 240 from XI to D4 at 603 MHz at tt, CLK started at 0.19 mV of XI envelope in a start_full
record at tt (clock_quiet_edges = 389). A detector now compares the peaks of D3 with the trip of a
skewed replica and enables the driver only above it. In scratch runs CLK stayed quiet with 1.7 mV on
XI at tt and with 17 mV at ss_cold, so the 20 mV floor at ss_cold has little margin. In the
start_econ records at tt and ff_cold CLK first crossed VDD/2 at 2.1 and 2.0 mV of XI envelope.

The figures of the final schematic, single runs of signoff sim at each corner:

======== ============= ============== ========== =========== ===========
corner   rail margin   rest edges     edges at   duty at     duty at
                                      1 mV       20 mV       300 mV
======== ============= ============== ========== =========== ===========
tt       13.6 dB       0              0          49.4%       49.3%
ss_cold  21.4 dB       0              0          50.2%       48.6%
ss_hot   14.3 dB       0              0          49.1%       49.0%
ff_cold  15.0 dB       0              0          49.3%       49.5%
======== ============= ============== ========== =========== ===========

The margin is from squarer_rail, the edges from squarer_rest (4 us at rest from the ramp, then 2 us
with 1 mV on XI) and the duty cycle from squarer_block with xi_amp set to 20 and 300 mV.

In the start-up records (signoff sim with the schematics) start_econ at tt and ff_cold gave
clock_quiet_edges = 0. start_full at tt and ff_cold did not start with the amplifier of the working
tree on that day, and CLK stayed quiet for the whole record. A start_full run at tt with the earlier
amplifier and the final squarer started at 2.31 us with clock_quiet_edges = 0, where the squarer
without the detector had given 389.

Full-range loop gain over the corners
-------------------------------------

The first build held the stage currents at the 50 uA reference, and its full range read 6.27,
6.99, 3.94 dB and no growth (rising crossing +2.1 dB) at tt, ss_cold, ss_hot and ff_cold. The gap
between the crossings is 8 to 8.8 dB, so G0 must stay within about 2 dB over the corners. The
corner analysis (`make loop-corners`, the loop analysis note) split the spread into temperature
(2.9 dB at tt), supply (0.9 dB), process and passives, and showed that a bench reference
proportional to absolute temperature would fit with a common shift of +1.2 to +1.6 dB, while the
same reference inversely proportional to the rppd sheet resistance would not. Every rppd-set share
is low at ss_cold (wcs) and high at ff_cold (bcs), two corners of the same temperature. Three
attempts were built, each measured with loop_full at the four corners (signoff sim):

- Attempt 1, schematic: a Widlar share fed by the reference and added at the mirror input, and
  the stage 3 pseudo-resistor lengthened from 0.8 to 2 um for the XO load. 6.13, 5.74, 3.42 dB
  and no growth at ff_cold (+1.25 dB). The Widlar current rose only 22% from -20 to 85 C, half the
  mirror input carried it, and its rppd spread fell on the wrong side.
- Attempt 2, schematic: a compensation share that takes (VDD - VGS) / R from the mirror input,
  with a MOS diode far above its zero-temperature-coefficient point. The stage currents then fall
  with supply and at fast process, and the supply part of the spread fell from 1.0 to 0.4 dB.
  6.10, 7.20, 4.58 and 7.14 dB (rising crossing -0.43 dB). Extracted, the same netlist read 4.95,
  6.14, 3.26 and 6.21 dB: the drawn wiring costs 1.1 to 1.3 dB.
- Attempt 3, extracted: a weak-inversion beta multiplier adds a share proportional to
  temperature, a stronger compensation share takes back its process and resistor spread, and the
  stage 2 load at 603 MHz is mostly silicided poly, whose +3100 ppm/K and high wcs value raise A2
  where the transconductances fall. The spread over the four corners fell to 0.6 to 1.1 dB. The
  silicided load adds about 10 degrees of lag at D2, which narrowed the gap to 7.8 to 8.8 dB and
  brought the ring mode down to 6.3 dB at ss_cold. Loop gain and growth rate then pull apart: at
  6.5 dB and -1.4 dB the full range at tt grew by only 4.3 times every 0.5 us and had not settled
  after 4.5 us. The final sizing sits lower, near 6.0 dB and -2.3 dB at tt, to start within the
  record, which leaves ss_hot and ff_cold under 6 dB (README results table).

loop_gain_full stays on the pending list with these figures.

Bias settling at ss_cold
------------------------

In a start_full record at ss_cold with the squarer removed (scratch copy, schematic), D1 stayed
railed near 1 V until 0.3 us and settled only at 1.2 us, the seed fell to 2.5 nV and the envelope
turned to growth at 2.0 us. The diode pair across XR1 needs a threshold plus body effect, about
0.6 V at ss_cold, so it stops when D1 is still 0.35 V above XI, and XR1 then carries only tens of
nA. A wider pair changed nothing. A PMOS from D1 to XI with its gate on VBP1 now conducts whenever
D1 is a threshold above VBP1, which only a railed D1 reaches, and one more does the same for G2.
In the same scratch run D1 settled by 0.7 us, the seed stayed above 38 nV and growth began at
1.0 us. With the final stage 2 pseudo-resistor (14 um, kept long for the relaxation margin) G2
still settles late at ss_cold, and the full range there turns to growth near 2.5 us.

Extracted transients over their time-out
----------------------------------------

The first start_full and start_econ runs of the extracted core did not finish within 10 minutes.
Magic extracts every finger as a device, so the core had 353 MOS devices against 78 in the
schematic, and a 0.3 us record took 46 s against 11 s with the same time steps. The PMOS loads now
use 4 um fingers like the bias diodes (narrower fingers against wider diodes had moved the mirror
ratio by 12%), which brought the count to 211, and the transient benches have a 25 minute limit.
The CI run of commit bb53c4f still took 1545 s, its transients 8.6 to 13.5 minutes each, eight at a
time. `make pex` now folds the fingers that are alike in nets, size and junctions into one device
with m, which the kit's model multiplies exactly: 63 MOS devices in the core instead of 194, and
half the run time for the same figures (sign-off configuration notes).

Economy current over its limit
------------------------------

With the compensated bias and the larger loads the economy range drew 2.26 mA at tt (op_idd
scratch bench, extracted), against the 2.0 mA limit, because RANGE halved only stage 3. One of
three legs to VBP2 is now a range leg too, so stage 2 runs at two thirds in economy. Halving it
instead brought the economy ring mode to 5.5 dB at ss_cold.

Economy ring mode at ss_cold
----------------------------

With the stage 2 range leg the economy ring mode near 820 MHz read 5.6 dB at ss_cold (stability,
extracted). The economy diode of stage 1 went from 0.6 to 0.9 um, which moves the lag pole up in
economy, and the margin rose to 6.3 dB.

PTAT share that started late at ss_cold
---------------------------------------

Its first start-up device, a long NMOS from VPB to VSS gated by the mirror's own gate line, was
barely on at ss_cold. In bias_block at ss_cold (extracted mirror, commit 847f053) the stage 1 load
carried 0.15 mA at 1.4 us against 0.56 mA at tt, and the economy leg current at 2.4 us was above
the full one, so the loop was still starting. The same device left an offset current in the loop
at the other corners. XSB is now gated by a node that a weak PMOS pulls up and a copy of the loop's
NMOS pulls down, so it works only until the loop current flows. The bias settles within 0.2 to
0.42 us at the four corners (bias_block, scratch copy of the final netlist).

Layout runs that broke each other
---------------------------------

Two `make layout` runs started together (sweep targets) failed with a missing
/tmp/via_stack_code_pre.py: the kit's PCell library writes preprocessed code under the temporary
directory by a fixed name and deletes it after use. Each KLayout run now gets its own TMPDIR, which
the planted faults need too, since sign-off may rebuild the layout of several copies at once.

Planted slips that the new amplifier tolerated
----------------------------------------------

The two circuit faults of the first build no longer failed loop_gain_mismatch on the present
netlist (single loop_full runs of scratch copies at ss_cold, 30 seeds). The stage 1 full-range diode
ten times too wide still read at least 3.69 dB, and the lag capacitor ten times too long 3.33 dB,
because the loop gain at resonance also depends on the phase, which the larger capacitance moves.
The stage 2 diode with its digits swapped (8.5 um for 5.8 um) lowers A2 now instead of raising it.
The slips were moved to the devices that now carry them: the stage 1 economy diode, which stays in
the full range, ten times too wide (-1.7 dB at ss_cold), and the stage 2 diode with a slipped
decimal point (rising crossing +0.36 dB, no gain_db). Both rebuild the layout, since the drawn
amplifier is simulated extracted.

Amplitude that rings at ss_cold
-------------------------------

Started from the operating point with a kick (kicktest scratch bench, extracted core, 2 us), the
full range at tt settled to 38 mV on XI within 0.3 us, but at ss_cold it rang about its steady
value with a period near 0.6 us and decayed by only about a third in each period. With a kick of
0.2 V the XI amplitude was 47 mV at 0.1 us, 20 mV at 0.4 us, 36 mV at 0.7 us, 26 mV at 1.1 us,
34 mV at 1.3 us and 27 mV at 1.7 us. The stage biases
follow the swing: a large swing lowers the mean drain voltage of a self-biased stage, its
pseudo-resistor carries that to the gate over a microsecond, and the gain falls late (G2 fell from
0.61 to 0.53 V after a larger kick). At ss_cold the pseudo-resistors are slowest, so this amplitude
loop is least damped, which is one reason why start_full does not settle within the record there.
No fix went in, since shorter pseudo-resistors load D1 and XI and narrow the window (see "Seed lost
while the stage biases settle"). The kicked records (phase noise, pushing, the model testbench) take a smaller kick and
average over one period of the ringing.

Model testbench with no figure at ss_cold
-----------------------------------------

The first model testbench ran the amplifier and the mirror alone for 1.5 us after the burst and
read the last 0.6 us in two halves. At ss_cold the full-range transistor record gave no figure:
its XI amplitude swung between 19 and 46 mV with a period near 0.7 us and did not decay (the
amplitude ringing above, undamped without the squarer's load). With the squarer loading XI in both
records and 2 us records the ringing decayed, but the last two 0.6 us windows still differed by
2.5 %, because the burst overshot the final amplitude by a third. The burst now ends at 0.7 of the
final amplitude and the transistor records run for 3 us (model testbench notes).


Model testbench over the CI budget
----------------------------------

With 3 us transistor records, four model records that carried the squarer's transistors and a
25 ps step, the model testbench took 10.8 to 11.7 minutes a corner (CI run of commit 9f13664).
It started after the start-up transients and ended the rows, and its planted fault ran it again at
the four corners on two cores, since sign-off shares the cores among a configuration's faults:
2466 s of wall time, against a budget of 15 minutes. Scratch runs at ss_cold then showed where the
time went and what the figure depends on.

- The step: a record at 50 or 100 ps read the same amplitude as at 25 ps to 0.7 % (trapezoidal
  integration keeps amplitude and warps frequency), in about 0.5 and 0.4 of the time.
- The record length: only the records at ss_cold still ring after 1 us (the full range by about
  8 % peak to peak at 3 us, economy less); at the other corners every record is flat by 0.4 us
  after the burst, so it can end at 0.9 us.
- The squarer: 39 PSP devices cost a third of a transistor record and most of a model record. A
  linear load of its input admittance changed the ringing at ss_cold (0.4 us period, not decaying,
  31.1 against 30.7 mV), so the compared records keep its transistors, and only the model's
  calibration records, whose model has no slow bias, take the admittance.
- The mirror: VBP held by ideal sources at the mirror's operating point read 32.7 against 30.7 mV
  at ss_cold, so the records keep the mirror's transistors too.
- Longer or smaller bursts: 45 to 107 mV bursts all left the same ringing at ss_cold, since it comes
  from the stage biases settling, and all read 30.72 to 30.75 mV at 3 us.

The records now run at 100 ps with the burst and the drive at the warped frequency, and end at the
first of 0.9, 1.5, 2.0, 2.5 and 3.0 us where they have settled; the model is calibrated against
the squarer's input admittance; the phase-noise record runs at 50 ps; and the second loop fault
moved to the drawn amplifier's configuration, so the model fault has four cores and runs its four
corners at once. Single runs with signoff sim took 1.5 to 2.8 CPU minutes a corner.

Crossing corners and the supply compensation
--------------------------------------------

`make crossings` found three misses at the crossing corners (design review notes): the full range
cannot grow at ff_hot_low (rising crossing +0.23 dB), economy reads 5.72 dB and the ring-mode
margin 5.54 dB at ss_cold_high, and the full range reads 5.17 to 5.51 dB at ss_cold_high,
ss_hot_bcs and ff_cold_wcs. The gain of the full range spans about 3 dB over the eight corners,
from 5.17 dB at ff_cold_wcs to above the top of the window at ff_hot_low, while the window between
6 dB and the rising crossing is 8.1 to 8.9 dB wide at seven corners and 6.55 dB at ss_hot_bcs
(5.51 dB against a rising crossing at -1.04 dB). Three attempts on the supply and process
compensation share, each on a scratch copy, drawn and extracted, with loop_full, loop_econ and
stability at the four sign-off and the four crossing corners (signoff sim, 2026-12-25):

- Attempt 1, XRV 30 um for 24 um (a weaker share): the full range read 6.53, 6.59, 5.91 and
  6.11 dB at tt, ss_cold, ss_hot and ff_cold, 6.29 dB at ss_cold_high, 6.21 dB at ff_cold_wcs and
  5.53 dB at ss_hot_bcs (rising crossing -0.59 dB); ff_hot_low rose to +0.89 dB. Economy read
  7.43 dB at ss_cold_high, the ring-mode margin 5.43 dB.
- Attempt 2, XRV 36 um: 6.82, 6.91, 6.05 and 6.57 dB at the four sign-off corners, which would
  meet loop_gain_full, and 6.94 and 6.85 dB at ss_cold_high and ff_cold_wcs; 5.52 dB at
  ss_hot_bcs (-0.24 dB), ff_hot_low +1.48 dB, rising crossing -0.88 dB at tt and -0.28 dB at
  ff_cold. Economy 8.50 dB at ss_cold_high, ring-mode margin 5.36 dB. Its start_full records
  (4.5 us) did not start: XI swung by 0.55 mV at the end at tt, and at ff_cold the envelope never
  grew.
- Attempt 3, XNV1 and XNV2 at 0.6 um for 1.2 um (the share's diode at twice the current density):
  6.87, 6.90, 6.12 and 6.60 dB at the sign-off corners, ss_hot_bcs without a figure (+0.11 dB),
  ff_hot_low +2.29 dB, rising crossing -0.77 dB at tt. Ring-mode margin 5.38 dB at ss_cold_high.

A weaker share raised the gain most at 1.32 V (by 1.0 to 1.7 dB at ss_cold_high and ff_cold_wcs)
and least at ss_hot_bcs (0.02 dB), and it raised the rising crossing at ff_hot_low by 0.7 to 2.1 dB.
The two hot corners at 1.08 V need opposite moves, more gain at ss_hot_bcs and less at ff_hot_low,
and both stayed out. Every attempt also brought the rising crossing at tt to -1.4 dB or higher,
where the full range did not settle within the 4.5 us start-up record ("Full-range loop gain over
the corners", attempt 3; attempt 2 here did not start at all), and lowered the ring-mode margin at
ss_cold_high. None went in. Holding
the crossings needs a wider window, which the preamplifier's lag sets, and less process spread at
hot and low supply, which the share does not give.

Seed levels under the records' rounding
---------------------------------------

The start-up records were written with 8 significant digits, so XI near 0.6 V moved in steps of
10 nV. Seed levels of a few nanovolts read from them ("Bias settling at ss_cold" above, and the
start-up at ss_cold in the loop analysis note) lay under that step, and the turn to growth, which
the measurement takes where the smoothed envelope leaves its 1 nV floor, read 1.82 us in the full
range at ss_cold. The records now carry 11 digits (commit 009f14e). In the CI run of commit
694ffa1 the full-range envelope at ss_cold falls to about 0.04 nV near 1.4 us and turns to growth
at 1.92 us; the other turns to growth moved by up to 0.02 us, and every other figure of the
start-up and pushing records agreed with the CI run of commit afb22e4 to the digits that the
README prints.

Window of the neutralizer build
-------------------------------

The neutralizer went in at commit 6caf0a6. Its first cut had a diode-loaded gain of about 1.5 and
a lag of 22 to 27 degrees drawn, and loop_full read only 2.2 to 3.0 dB at the four corners, with
gaps of 16.5 to 23.8 dB (signoff sim of the extracted core, 2026-12-25). The window had widened as
planned, but G0 sat at its lower edge. Three attempts followed, each drawn, extracted and run with
signoff sim at the four corners on 2026-12-25.

- Attempt 1 (commit c08ad63). A 26 kOhm rppd from DN to GN set the neutralizer's coupling corner
  near 80 MHz, whose lead took its lag to 15 to 19 degrees. The XO capacitor went (loop_full rose
  by 4.5 dB at tt), stage 3 was widened to 40 um and the stage 2 silicided load lengthened to
  190 um. loop_full read 7.1 to 7.9 dB at tt, ss_hot and ff_cold with rise_db -8.5 dB or less, and
  stability 8.2 to 8.8 dB.
  start_full at ss_cold started at 3.01 us and turned to growth at 1.40 us, because G2 was
  dragged down through XCC1 as D1 settled and recovered only through the long XR2. With XR2
  shortened to 4 um and XR1 to 10 um, stability fell to 3.6 to 5.5 dB at a relaxation mode near 5 MHz. The
  neutralizer's high-pass left the whole of Cf in that loop.
- Attempt 2 (commit 216c8eb). The neutralizer was made flat from a pseudo-resistor corner below
  1 MHz, so it also halves the feedthrough that closes the relaxation mode, with a wider diode (a
  gain near 1.05) and a 9 kOhm rppd in its gate for the lead. Its lag is 11 to 14 degrees and k is
  0.42 to 0.52. XR1 went to 4 um and XR2 to 2.5 um, and stability read 9.6 to 11.8 dB. loop_full
  read 8.30, 8.59, 8.29 and 7.07 dB at tt, ss_cold, ss_hot and ff_cold, and 7.14 to 7.98 dB at
  the crossing corners. start_full started at 1.29, 1.27 and 1.96 us at tt, ss_hot and ff_cold,
  and at 1.53 us at ss_cold, where it turned to growth at 0.54 us (a single ngspice run of the
  start_full deck at ss_cold with the extracted amplifier).
- Attempt 3 (commit dd6724a). The stage 2 silicided load went to 240 um to raise A2 where rsil is
  low (cold and bcs). loop_full read 8.58, 8.83, 8.49 and 7.49 dB, and 7.46 to 8.24 dB at the
  crossing corners, with the same gaps.

The full range meets its 6 dB limit with 1.5 dB to spare at every corner, but it stays under the
plan's 8 dB at ff_cold, ff_hot_low and ff_cold_wcs, and the gap at ff_hot_low is 12.8 dB against
14 dB (pending list). The plan's estimate of 19.4 dB assumed k = 0.5 and one lag at every corner.
At the fast corners the MIM capacitors are 10% low, so k is 0.42, the preamplifier lags least (64
to 74 degrees against 81 to 85 at the slow cold corners), and rsil is lowest at cold and bcs, so
Y21 is 56 to 58 mS against 65 to 68 mS. The same estimate with those figures gives 12.9 to 14.8 dB
there, as the testbenches read.

Neutralizer lag from the drawn DN node
--------------------------------------

The first cut of the neutralizer lagged 13 degrees at tt and 18 at ss_cold on the schematic, but
21.6 and 26.5 degrees drawn. The channel router gave DN about 7 to 12 fF to ground and 3 to 4 fF
to GN, which roughly doubled the node's capacitance. A wider diode with a larger XCN lowers the
part of the lag that the node's own capacitance sets, and the rppd in the diode's gate adds a zero
above 1 GHz. The lag is 8 to 14 degrees drawn.

Model amplitude of the neutralizer build
----------------------------------------

With the neutralizer and the re-centred loop, the model testbench read the full range 27 to 71%
over the transistors (tanh neutralizer path alone, single runs on the netlists of commit dd6724a,
2026-12-25). XO now swings from about 0.12 to 1.15 V at tt, some 15 times XI, so both stage 3
devices leave saturation at its peaks, and the neutralizer's gain rises by up to a quarter and
lags by 20 to 27 degrees more at large swing. Three attempts, each at the four corners:

- Attempt 1: two softplus knees at XO, fitted to a DC sweep of XO with G3 held. Left in the
  calibration records, they pulled isat up until the model met its target again (16.4 and 26.6% at
  tt and ss_hot), so the calibration now leaves them out: 16.4, 24.2, 26.6 and 13.8% at tt,
  ss_cold, ss_hot and ff_cold.
- Attempt 2: the neutralizer's rise (a cubic term before its tanh) and lag (a capacitance at N that
  grows with its swing), fitted to the complex ratio over the XO staircase: 6.8, 20.5, 11.6 and
  7.4%.
- Attempt 3: that fit weighted by the swing, since the loop runs near the top of the staircase:
  19.3% at ss_cold.

ss_cold stays over the 15% limit (pending list). The transistors' XO mean rises by about 0.1 V in
oscillation, which the model does not follow (model note).

CI over its budget with the neutralizer build
---------------------------------------------

The model testbench of the neutralizer build fits more (the XO sweep, the neutralizer's
large-signal fit, repeated calibration records) and took 3.4 to 4.3 CPU minutes a corner, and the
CI run of commit ad3d030 took 1199 s. Its three faults in the macro's configuration shared the
cores, so the model fault's four corners ran two at a time (515 s of faults). The model testbench
now fits and runs its two ranges side by side, and the stage 1 fault moved to the drawn
amplifier's configuration, whose loop row it fails the same way: 905 s in the CI run of commit
6756f38 (a one-minute scratch sweep ran beside it). Running the two staircases of a range and the
four compared records side by side as well made it 954 s (CI run of commit 9c8d7eb), since the
sign-off phase is bound by the cores and the extra processes slowed the start-up records, so that
went out again, and 4 us start-up records alone still read 956 s (commit 5464ce8). The start-up
records are now 3.5 us long, since every start-up of the build ends by 1.75 us, and the drive
staircase's steps 0.15 us, since the shorter pseudo-resistors settle faster (model note). The CI
runs of commits 9074ffe and 4ba7400 took 810 and 805 s.

Substrate tie out of reach in the mirror
----------------------------------------

The mirror's row with XNB1 and XNB2 has 20 um fingers, and the row placer tied it only in the rail
below, so the tops of their active areas lay 21 um from a tie, over the 20 um of LU.b. The kit's
deck in sign-off passed the layout, because it passes an N+ area whole once any part of it lies
within reach. The placer now draws a second tie over a row whose NMOS active reaches more than
15 um above its rail, joined to the ring on Metal1, and `make ties` measures every part of each
N+ area before extraction: 11.17 um at most in the mirror and 9.53 um in the amplifier (`make ties`
in the CI run of commit 30c1d88).
