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

Corners of the drawn core
-------------------------

This section describes the build before the feedthrough neutralizer (next section), whose window
was 8.1 to 8.8 dB. The first build held the stage currents at the fixed reference, and its full range moved by 6 dB
over the corners while the gap between the crossings is about 8.5 dB. `make loop-corners`
(`doc/loop_corners.py`) runs the preamp and loop testbenches at the sign-off corners, at corners
that move one parameter from tt, and at what-if corners where the bench reference is scaled with
absolute temperature, alone or also over the rppd sheet resistance. Its figures below are from a
run on the extracted core of the present build (`make loop-corners` on 2026-12-25, the netlists of
the CI run of commit ab8874b).

::

    full range, preamp testbench (A at 603 MHz, lags in degrees, poles in MHz, Y21 and gm3 in mS, XO as resistance and capacitance at 603 MHz)
    corner          a1_603  lag1_deg pole1_mhz    a2_603  lag2_deg pole2_mhz    gm3_ms    y21_ms   y21_deg  rxo_kohm    cxo_ff
    tt               4.189    50.343   475.200     2.726    25.636  1256.800     6.007    49.774   104.125     1.249   689.242
    ss_cold          4.069    53.269   407.789     2.745    27.738  1156.410     5.986    50.208    99.044     1.332   734.900
    ss_hot           4.225    48.567   511.253     2.885    26.284  1229.560     5.629    51.240   105.208     1.248   737.103
    ff_cold          3.987    52.730   431.446     2.434    25.034  1280.080     5.945    40.518   102.286     1.225   635.216
    tt_cold          3.971    53.320   414.366     2.574    26.580  1201.380     5.974    44.505   100.068     1.290   685.500
    tt_hot           4.325    47.123   549.039     2.815    24.588  1323.710     5.890    51.801   108.435     1.194   693.283
    tt_low           4.244    48.970   505.240     2.734    25.225  1292.880     6.198    52.146   106.005     1.183   696.030
    tt_high          4.101    51.523   450.366     2.699    26.079  1223.350     5.792    46.582   102.408     1.305   682.968
    ss_typical       4.256    51.693   445.377     2.794    26.430  1220.470     5.825    50.400   102.044     1.318   694.730
    ff_typical       4.246    49.019   505.016     2.721    24.714  1305.280     6.203    51.727   106.362     1.176   683.639
    tt_wcs           4.067    51.234   451.361     2.776    26.776  1187.110     5.868    49.473   101.899     1.309   724.083
    tt_bcs           4.334    49.084   506.232     2.665    24.362  1347.650     6.186    50.076   106.882     1.179   654.235

    loop_full at the sign-off corners
    corner                gain_db  rise_db    gap
    tt                       6.04    -2.27   8.31
    ss_cold                  6.05    -2.78   8.83
    ss_hot                   5.79    -2.51   8.30
    ff_cold                  5.01    -3.26   8.28
    a common G0 shift of +1.49 to +1.77 dB meets the targets at every corner

    loop_full, one parameter moved from tt
    corner                gain_db  rise_db    gap
    tt                       6.04    -2.27   8.31
    tt_cold                  5.43    -3.27   8.70
    tt_hot                   5.88    -1.75   7.62
    tt_low                   6.10    -1.81   7.92
    tt_high                  5.78    -2.79   8.57
    ss_typical               6.30    -2.26   8.57
    ff_typical               6.14    -1.73   7.87
    tt_wcs                   5.86    -2.82   8.68
    tt_bcs                   6.04    -1.55   7.59

    what-if: bench reference proportional to absolute temperature
    corner                gain_db  rise_db    gap
    tt_ptat                  6.04    -2.27   8.31
    ss_cold_ptat             4.59    -4.30   8.88
    ss_hot_ptat              6.33    -1.28   7.61
    ff_cold_ptat             3.41    -5.35   8.76
    no common G0 shift: every corner needs at least +3.09 dB and at most +0.78 dB

    what-if: the same, also inversely proportional to the rppd sheet resistance
    corner                gain_db  rise_db    gap
    tt_ptat_rppd             6.04    -2.27   8.31
    ss_cold_ptat_rppd        3.67    -5.11   8.78
    ss_hot_ptat_rppd         6.07    -1.96   8.02
    ff_cold_ptat_rppd        4.44    -4.07   8.51
    no common G0 shift: every corner needs at least +2.83 dB and at most +1.46 dB

The single-parameter rows show what each cause costs. With the fixed reference the temperature
part was 2.9 dB and the supply part 0.9 dB (first build). On the schematic of commit ec55bf0, which
had only the supply compensation, the same script found that a bench reference proportional to
absolute temperature would fit with a common shift of +1.2 to +1.6 dB, while the same reference
over the rppd sheet resistance would not (it needed at least +1.9 dB and at most +1.0 dB). A slope
set by one rppd is low at ss_cold (wcs) and high at ff_cold (bcs), two corners of the same
temperature. On the present circuit, which already carries a share proportional to temperature,
the what-if rows over-compensate and only show the direction. The present circuit attacks each
cause apart:

- A weak-inversion beta multiplier adds a share proportional to temperature at the mirror input,
  about 60% of the stage current at 27 C.
- A compensation share, (VDD - VGS) / R of a MOS diode far above its zero-temperature-coefficient
  point, is taken from the mirror input. It falls with supply and rises at fast process and at the
  low resistance of bcs, which offsets the resistor spread of the first share.
- Silicided poly makes most of the stage 2 load at 603 MHz. Its +3100 ppm/K and its high wcs value
  raise A2 where the transconductances fall.

The spread over the four sign-off corners is now about 1 dB, and a common shift of G0 by +1.5 to
+1.8 dB would meet the design targets (6.5 to 8 dB, rising crossing at -0.5 dB or less) at all
four. The price is the silicided load's extra lag at D2 (lag2 near 25 degrees against 16 in the
first build), which narrows the gap to 8.1 to 8.8 dB and lowers the ring-mode margin. Growth slows
towards the top of the window, and at 6.5 dB and -1.4 dB the full range did not settle within the
4.5 us record (failure notes), so it is centred near 6.0 dB and -2.3 dB at tt, and ss_hot and
ff_cold read under 6 dB.

Window with the feedthrough neutralizer
---------------------------------------

The drawn core of commit da1bb32 held G0 within about 1 dB over the corners, but its window
between the crossings was only 8.1 to 8.8 dB, and the one-frequency estimate gave at most 9.4 dB
for any lag, port capacitance or XO load. The window is widened by cancelling part of the
resonator's feedthrough. The neutralizer drives a capacitor XCN with an inverted copy of XO, and
the product ties its end, the pin XN, to XI at the pad. The fraction of Cf that it cancels is

    k = a XCN / Cf

where a is the neutralizer's gain. In every testbench XN is tied to the resonator's port 1, on the
resonator's side of the Tian probe, so the probe breaks the Cf path and the neutralizer's together
and its readings track G0.

`make neutralizer-window` runs the preamp, loop and stability testbenches at the four sign-off
corners and the four crossing corners and prints a linear estimate beside them
(`doc/neutralizer_window.py`). The amplifier is taken as the Y21 of the preamp testbench behind its
two poles, XI and XO as their 603 MHz admittances, and the neutralizer as its measured k and lag.
The estimate finds the range of G0 in which -Re Z at 603 MHz exceeds Rx, and the crossings of the
loop gain. The figures below are from a run on 2026-12-25 with the netlists of commit dd6724a
(`make neutralizer-window SWEEP=build/w2`):

::

    full range, Rx 8.95 kOhm
    corner         Y21 mS   lag     k  lagn   window, mS    dB  gain_db  rise_db   loop_full gain / rise  margin_db
    tt               65.3  74.3  0.47  11.2   24.7 to 192  17.8     8.45    -9.41           8.58 / -9.23       9.63
    ss_cold          67.6  81.4  0.53  12.4   24.9 to 314  22.0     8.71   -13.36          8.83 / -13.16      11.83
    ss_hot           65.3  74.7  0.53  10.0   24.9 to 272  20.7     8.38   -12.40          8.49 / -12.23      10.35
    ff_cold          56.1  74.0  0.42  13.1   24.1 to 133  14.8     7.35    -7.57           7.49 / -7.39      10.32
    ss_cold_high     59.7  84.5  0.52  14.2   23.5 to 315  22.5     8.14   -14.43          8.24 / -14.26      10.06
    ff_hot_low       67.9  63.5  0.42   8.2   29.0 to 128  12.9     7.38    -5.60           7.46 / -5.35       9.51
    ss_hot_bcs       66.2  68.8  0.42   9.3   26.2 to 136  14.3     8.04    -6.32           8.16 / -6.11       8.75
    ff_cold_wcs      57.9  78.9  0.53  13.7   23.9 to 311  22.3     7.73   -14.60          7.84 / -14.44      11.75

The estimate reads within 0.2 dB of loop_full at every corner. Economy reads 10.3 to 13.7 dB with
no rising crossing in the band at most corners. The window is 14.8 to 22.0 dB at the four
sign-off corners, but the crossing corner ff_hot_low keeps only 12.9 dB (pending list). There the
MIM capacitors are 10% low, so k falls to 0.42, and the preamplifier lags least (63.5 degrees
against 81 at ss_cold). Both lower the window's upper edge.

The choice of k and lag:

- k sits at 0.47 at tt. The MIM spread alone moves k by 10% either way against the bench's fixed
  Cf, which leaves little of the band of 0.4 to 0.55, and the preamp testbench reads 0.42 to 0.53
  over the eight corners. With Cf 20% low the largest k up to 2 GHz is 0.53 to 0.69 (limit 0.7).
- The neutralizer's gain is held near 1.05 by the width ratio of XMN to its diode. A lower gain
  with a larger XCN keeps the DN pole high, because the node's own capacitance counts less.
- Its lag at 603 MHz is 8 to 14 degrees. On the schematic the diode-loaded stage lagged 13 to 18
  degrees, and the drawn DN node (about 10 fF of wiring to ground and 3 fF to GN) took it to 22 to
  27 degrees. A rppd in the diode's gate (XRG) makes the load rise above 1 GHz, which offsets the
  DN pole.
- The gain is flat from the XRN corner, below 1 MHz, to the ring mode. A high-pass near 80 MHz
  gave the same lead (failure notes, "Window of the neutralizer build", attempt 1), but it left
  the whole of Cf in the low-frequency loop, and the relaxation mode then held the stage 2
  pseudo-resistor long.
- The preamplifier's lag stays where it was, 63 to 85 degrees over the eight corners (lag1 49
  degrees at tt against 50 before). Its first pole is set by the wiring, the PMOS load and the
  stage 2 gate at D1 more than by the lag capacitor, and a pole raised by a larger diode would have
  cost A1 as much as the window gains. The loop is re-centred by G0 instead. Removing the XO
  capacitor (0.34 pF) raised loop_full by 4.5 dB at tt, stage 3 is wider and the stage 2 silicided
  load longer.

The ring mode near 1.4 to 1.5 GHz now has 12.6 to 17.5 dB of margin in the estimate, and the
stability testbench's least margin, 8.8 to 11.8 dB, is the relaxation mode near 7 MHz (6.5 and
7.1 MHz in the two ranges at tt, where the ring mode reads 13.2 and 14.6 dB). The
resonator spread run (`make resonator-spread`) holds the full range at 6.3 dB or more with Cf and
both port capacitances 10% low or high (design review, row E1).

With the resonator removed the neutralizer closes a loop of its own, XI, the amplifier, XO,
the neutralizer and XN back to XI. The estimate puts it at +8.8 to +19.2 dB near 120 to 220 MHz,
so the macro alone oscillates. The no-resonator run (`make no-resonator`) records it, and the
datasheet states it.

Start-up at ss_cold
-------------------

The XI envelope of start_full at ss_cold, extracted core, from the sign-off run of the CI run of
commit 4ba7400 (`make plots`):

.. image:: xi_envelope_ss_cold.png

The ramp leaves a few millivolts of spikes on XI in its first 0.2 us, which decay to about 5 uV
near 0.5 us while the stage biases settle, and the envelope turns to growth at 0.53 us
(growth_us). XR1 now brings
XI and D1 to their bias by about 0.5 us, and G2, dragged down through XCC1 as D1 falls, recovers
through the shorter XR2 by about 0.9 us. The neutralizer's GN settles by about 0.6 us (these node
settling times are from a single ngspice run of the same deck with the bias nodes saved, on the
netlists of commit 216c8eb). The envelope then grows by about five times every 0.2 us and reaches
30 mV near 1.6 us with an overshoot of about 1%, and the start-up reads 1.53 us. CLK stays low until 1.48 us, when XI has passed the
squarer's detector threshold (23 mV at its first edge), and shows no edge before.


Amplitude after a kick
----------------------

The steady amplitude is set by the stages' compression. A large swing lowers the mean drain
voltage of a self-biased stage, its pseudo-resistor carries that to the next gate, and the gain
falls some time later, so the amplitude is held by a loop of its own. In the build before the
neutralizer this loop rang at ss_cold with a period near 0.6 us (design review, E4), and the
budget is now that the amplitude is within 10% of its final value 1 us after a kick at ss_cold.

The kick_full testbench starts the full range at its operating point and drives a sine burst of 90
cycles at 602.5 MHz in series with the motional arm (benches/kick.inc), which leaves XI above or
below its final amplitude without a start-up. `python3 -m sculpin.kick` reads the XI envelope at
the end of the burst (0.149 us), 1 us after it and over the last 0.5 us of the 2.5 us record, and
gives settle_us, the time after the burst from which the envelope stays within 10% of its final
value. The figures below are from `make kick` on the netlists of commit dd6724a on 2026-12-25,
extracted core:

=========  =================  ==================  ==========  ==========  =========
burst (V)  end of burst (mV)  1 us after it (mV)  final (mV)  settle_pct  settle_us
=========  =================  ==================  ==========  ==========  =========
0.6        73.47              29.71               29.70       +0.03       0.17
0.05       11.04              29.73               29.74       -0.01       0.21
=========  =================  ==================  ==========  ==========  =========

.. image:: kick_ss_cold.png

Kicked above, the envelope falls through its final value once and undershoots inside the band
near 0.47 us before it settles, and it is within 10% from 0.32 us on. Kicked below, it grows into the band by 0.37 us with a small
overshoot. The last two 0.5 us means of either record agree within 0.001%, so the amplitude loop
is well damped at ss_cold and the budget is met with no change to the circuit. The plot is made by
`make kick-png` from the same folder.
