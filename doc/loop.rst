Loop analysis
=============

The sustaining amplifier is a three-stage Pierce. Stages 1 and 2 form a preamplifier of voltage
gain A12 with a deliberate lag, and stage 3 drives XO with transconductance gm3, so the amplifier
acts as a transconductance G0 = A12 gm3 behind two poles. The resonator is the bench model (Rx,
Lx 350 uH, Cx 199 aF, Cf 24.9 fF, 0.206 pF on each port). Every number in the first four sections
comes from `python3 doc/loop_window.py` (`make window`), which writes the characteristic polynomial of
the linear network with 0.26 pF on each port and finds its roots and the zero-phase crossings of
the loop gain T seen by a Tian probe at XI.

Why the preamplifier must lag
-----------------------------

The figure of merit M = 1/(w Cf Rx) is 1.18 for the full range and 3.53 for the economy range.
Below M = 2 the motional branch in parallel with Cf is never inductive, and an amplifier without
excess phase can show at most 4.45 kOhm of negative resistance, half of the 8.95 kOhm it must
cancel. The script scans two equal poles:

=============  ===================  =========================
poles (GHz)    lag at 603 MHz       growing mode for G0 (mS)
=============  ===================  =========================
0.5            101 degrees          32.3 to 34.6
0.7            81 degrees           14.9 to 30.5
1.0            62 degrees           10.4 to 26.8
1.5            44 degrees           10.4 to 19.4
2.0 and above  34 degrees or less   none up to 100
=============  ===================  =========================

We therefore need 45 to 70 degrees of lag at 603 MHz. With it the full range has a window of
G0 from about 10 to 27 mS in which the resonator mode grows.

Where the crossings sit
-----------------------

Inside the window T crosses 0 degrees twice between 595 and 612 MHz. The mode grows only while the
crossing where the phase falls with frequency is above 0 dB and the one where it rises is below.
For two poles at 1 GHz:

=========  =========  ========  =========  ========  =============  ================
G0 (mS)    fall (dB)  at (MHz)  rise (dB)  at (MHz)  growth (1/us)  ring margin (dB)
=========  =========  ========  =========  ========  =============  ================
10         -0.29      602.30    -8.67      606.63    -0.88          12.21
14         2.63       602.30    -5.75      606.63    9.58           9.29
17         4.32       602.30    -4.06      606.63    12.64          7.60
20         5.73       602.30    -2.65      606.63    9.91           6.19
22         6.56       602.30    -1.82      606.63    6.81           5.36
25         7.67       602.30    -0.71      606.63    2.46           4.25
28         8.65       602.30    0.27       606.63    -0.85          3.27
=========  =========  ========  =========  ========  =============  ================

The phase of T does not depend on G0, so both crossings stay at the same frequencies and move
together in gain, 8.4 dB apart here. A loop gain of 6 dB at the falling crossing leaves little for
the corners. The envelope grows fastest in the middle of the window and not at all at its edges,
so a design centred near the top (rise close to 0 dB) starts slowly. gain_db and rise_db in the
loop benches are these two crossings, and gain_db is only printed when rise_db is below 0 dB.

Ring mode and split poles
-------------------------

Away from resonance Cf alone closes a loop, and near 1 GHz, where the preamplifier lag reaches
90 degrees beyond its inversions, it gives a ring mode. With both poles at 1 GHz and the falling
crossing at 7.2 dB the ring mode is only 4.7 dB under unity. Splitting the poles to 0.45 and 4 GHz
keeps the lag and the window and raises the margin to 9.8 dB:

===========  =======  =========  =============  ================
poles (GHz)  G0 (mS)  rise (dB)  growth (1/us)  ring margin (dB)
===========  =======  =========  =============  ================
1.0 / 1.0    23.7     -1.18      4.25           4.72
0.45 / 4.0   29.4     -1.18      4.15           9.78
===========  =======  =========  =============  ================

The circuit follows this. A dominant pole at D1 is set by the lag capacitor, and D2 is held fast by
a low, fixed stage 2 gain.

Load at XO and growth rate
--------------------------

With the falling crossing held at 6.3 dB and poles at 0.45 and 4 GHz (XI 0.28 pF), the growth rate
depends strongly on the resistance and capacitance at XO:

===========  ========  =========  =============
XO (kOhm)    XO (pF)   rise (dB)  growth (1/us)
===========  ========  =========  =============
1.5          0.45      0.85       -1.09
1.5          0.60      -0.77      1.26
1.5          0.80      -1.62      3.22
3.0          0.45      -1.58      3.33
3.0          0.60      -2.05      4.95
3.0          0.80      -2.33      6.29
6.0          0.45      -2.17      6.02
6.0          0.60      -2.37      7.15
6.0          0.80      -2.51      8.04
===========  ========  =========  =============

A low resistance at XO narrows the window and slows growth, which is why XO is kept high, and a
larger XO capacitance helps at any resistance.

The transistor amplifier
------------------------

The gains and poles below are from the preamp testbench at tt on the schematic (`make preamp`),
which drives XI through a large capacitor so that every stage keeps its own bias. The node
resistances are the sums of the small-signal conductances on each node, read from the operating
point of a single run of the same deck at tt. The capacitances follow from the pole and the resistance, so they include the next
gate with its Miller term, the coupling capacitor's bottom plate and the estimated wiring.

=================  ====================  ==============  ========  ================
node               resistance            capacitance     pole      lag at 603 MHz
=================  ====================  ==============  ========  ================
D1, full range     1.65 kOhm             about 230 fF    0.42 GHz  54 degrees
D1, economy        2.5 kOhm              about 140 fF    0.45 GHz  52 degrees
D2                 0.48 kOhm             about 170 fF    1.9 GHz   16 degrees
XO                 2.8 kOhm at DC        0.43 pF         n/a       n/a
=================  ====================  ==============  ========  ================

A1 is 7.8 at low frequency (4.0 at 603 MHz) in the full range and 11.7 (6.3) in economy, and A2 is
3.0 (2.6). Note that the stage 1 diodes carry only about 18 uA, so A1 is set as much by the drain
conductances of M1 and its load as by the diodes. The total excess lag is 70 degrees in the full
range and 68 in economy, at the top of the planned range. The real part of the XO admittance at
603 MHz is 0.64 mS (1.6 kOhm), because the gate of stage 3 follows XO through Cgd and the
pseudo-resistor. At low frequency XO is set by the drain conductances of stage 3.

The loop testbenches give, at tt on the schematic with wire loads (sign-off run of the CI run of
commit 72edb93 on 2026-12-25, `signoff run signoff/sculpin.toml`):

==========  =========  =========  ==========
range       gain_db    rise_db    freq_mhz
==========  =========  =========  ==========
full        6.27       -1.98      602.72
economy     12.16      -7.79      602.75
==========  =========  =========  ==========

The full range is centred lower than the plan's 7.2 dB. At 7.6 dB and -1.0 dB the transient grew
too slowly to settle within the testbench, and the gap between the crossings in the circuit is
8.3 dB, so about 6.3 dB and -2.0 dB is the compromise between the loop-gain row and start-up. The
corner results are in the README.
