Behavioural model of the amplifier
==================================

The Verilog-A model (`model/sculpin_amp.va`, module `sculpin_amp_model`) stands for the
sustaining amplifier between XI, XO and the neutralizer's pin XN, so that system simulations of
the oscillator can run without the transistors. It is continuous-time only and is compiled with OpenVAF. The mirror and
its reference are inside the model, and the squarer is not.

Equations
---------

The deviation v = V(XI) - vxi passes through two unit-gain poles at f1 and f2, built as internal
RC nodes. Stage 3 then sinks

    i(XO) = isat tanh(g0 v2 / isat)

into XO, where v2 is the output of the second pole, so a rising XI pulls XO down as in the
transistors. XI sees c1 and g1 to its bias vxi, with rbias in parallel to keep a DC path whatever
the sign of g1. XO sees c2 and g2 to its level vxo. The names follow the loop analysis note.

The feedthrough neutralizer is a path of its own. The XO deviation vo = V(XO) - vxo drives the
internal node N with

    i(N) = isatn tanh(a gnode vo (1 + bn vo^2) / isatn)

against gnode and a capacitor gnode / (2 pi fn) (1 + V(N)^2 / vq^2) that places a pole at fn at
small signal, so N follows -a vo there, and N drives XN through cn. A rising XO therefore pulls
current out of XN, against the current that the resonator's Cf carries into port 1. The
transistors' neutralizer first gains by up to a quarter as XO swings to 0.15 V and then
compresses, and it lags by 20 to 27 degrees more at 0.15 to 0.5 V. bn gives the rise, the tanh
the compression and the capacitance that grows with V(N) the lag. XN must be tied to port 1, as
in the benches and in every deck of the fit.

XO swings some 15 times XI, from about 0.12 to 1.15 V at tt, so both stage 3 devices leave
saturation at its peaks. Two softplus knees add that to the XO admittance,

    i(XO) += ghi wclip ln(1 + exp((vo - dhi) / wclip)) - glo wclip ln(1 + exp((-vo - dlo) / wclip))

with the stage 3 load's knee at dhi above vxo and that of M3 at dlo below it.

Every range-dependent parameter has a full-range and an economy value (suffix `_full` and `_econ`).
The model blends the two sets with 0.5 (1 + tanh((V(RANGE) - VDD/2) / vrange)), which is a
10 mV wide step that the solver sees as smooth.

==========  ======  =====================================================
parameter   unit    meaning
==========  ======  =====================================================
g0          S       transconductance below the poles, XI to XO sink current
isat        A       saturation current of the tanh
f1, f2      Hz      preamplifier poles
c1, g1      F, S    admittance at XI at 602.5 MHz, XO at AC ground
c2, g2      F, S    admittance at XO at 602.5 MHz, XI at AC ground
vxi, vxo    V       DC levels of XI and XO
rbias       Ohm     DC path at XI, 10 MOhm
vrange      V       width of the RANGE blend, 10 mV
a           1       neutralizer gain, XO to N
isatn       A       saturation current of the neutralizer's tanh into gnode
fn          Hz      neutralizer pole
cn          F       capacitor from N to XN
gnode       S       conductance of the pole nodes and of N, 1 mS
==========  ======  =====================================================

Fit
---

The command testbench `model` (`python3 model/fit.py`) fits both ranges at the corner that
sign-off gives it. The amplifier and the mirror are simulated extracted, and XI and XO are held at
their own bias through large capacitors, as in the preamp testbench.

* The operating point gives vxi and vxo. An AC sweep from 200 MHz to 2 GHz with XO at AC ground
  gives the sink current per volt at XI, and g0, f1 and f2 are fitted to it in relative error.
  The same sweep gives c1 and g1, and a second AC run with XI at AC ground gives c2 and g2.
* A DC sweep of the G3 gate with XO held at its level gives gm3 and the current at which M3 cuts
  off. That current is the first isat.
* A transient drives XI with a 602.5 MHz sine in steps from 10 to 100 mV, XO being held at AC
  ground by 20 pF so that its DC level can follow the stage 3 current. Each step lasts 0.15 us,
  long enough for the stage biases of the neutralizer build to follow a step (0.3 us steps moved
  the model's amplitude by 0.1 mV or less at ss_cold and tt, single runs on the netlists of
  commit 5464ce8). The fundamental of the sink current gives the large-signal transadmittance at each step.
* A model transient with the first isat settles where the describing function of the tanh has
  fallen to the compression that the linear loop needs. isat is then scaled so that the model
  reaches this compression at the XI amplitude where the driven transistors reach it. In this
  calibration record the squarer is a conductance and a capacitance on XI, its input admittance
  at 602.5 MHz from an AC run of the squarer at the corner (6.5 to 9.5 uS and 8 to 13 fF), which the
  linear loop sees as it sees the squarer's transistors.

The large-signal fit is made on the whole amplifier because stage 3 alone is not a tanh. Its
negative swing cuts off at the bias current while the positive swing keeps rising, and most of the
compression at the operating amplitude comes from stage 2 and from the shift of the G3 bias. At
tt and ss_hot the phase of the transadmittance stays within about 2 degrees of its small-signal
value from 10 to 100 mV, so a tanh behind linear poles describes it well. At ss_cold it lags by a
further 3 degrees at 55 mV in the full range and 6 degrees in economy, which the model does not
follow.

The drive holds XO at AC ground, so XO's own swing is fitted apart: a DC sweep of XO from 0 to
VDD with G3 held at its bias gives the sink current, and the knees are fitted to what it adds to
the straight line near vxo. The calibration records leave the knees out, since the drive staircase
that sets their target holds none of them, and the compared model records carry them.

Neutralizer path
----------------

Every deck of the fit ties XN to XI, which is port 1 there. In the small-signal runs XN returns to
XI through a 0 V source that reads the current out of XN, so that c1 and g1 are taken without it.

* With XI driven and XO at AC ground, the current into XN gives cn.
* With XO driven and XI at AC ground, the current out of XN per volt at XO at 602.5 MHz is
  -j omega a cn / (1 + j tan(lag)). Its size gives a cn, and fn is placed so that N, loaded by
  gnode and cn, lags by the same angle.
* A transient drives XO with a 602.5 MHz sine in steps from 50 to 500 mV, XI at AC ground, each
  held 30 ns. isatn, bn and vq are fitted in least squares to the complex ratio of the XN
  current's fundamental to its small-signal value, weighted by the swing, with the model's own
  equation for N integrated over a few cycles in the fit script.

Single runs of `signoff sim signoff/sculpin.toml model --corner CORNER --samples 0` on the netlists
of commit dd6724a (2026-12-25, drawn amplifier and mirror extracted with `make pex`) read, as
error_pct of the worse range, for the three recorded attempts (failure notes, "Model amplitude of
the neutralizer build"):

=====================================================  =====  =======  ======  =======
model                                                  tt     ss_cold  ss_hot  ff_cold
=====================================================  =====  =======  ======  =======
tanh neutralizer path alone                            33.5   28.7     71.3    27.1
with the XO knees                                      16.4   24.2     26.6    13.8
with the knees and the neutralizer's rise and lag      6.8    20.5     11.6    7.4
the same, its fit weighted by the swing                                19.3
=====================================================  =====  =======  ======  =======

The last row was run at ss_cold only; the CI run gives the other corners (README). The full range
reads too high in every row. At ss_cold it stays 19.3% over the transistors (35.29 against
29.59 mV), and model_amplitude is on the pending list there. The transistors' XO mean rises by
about 0.1 V in oscillation at tt (0.60 V against 0.49 V at rest, the transistor record run again
with XO saved), so its high peaks reach deeper into the load's knee, while the model's mean stayed
near 0.54 V (the second attempt's model record, run the same way). A bias that moves with the
swing, which no part of the model follows, is the likely cause; the path (the stage 3
pseudo-resistor carrying the swing's mean to G3 is one) was not traced.

Comparison with the transistors
-------------------------------

Each range is then run with the bench resonator twice, once with the model and once with the
extracted amplifier and mirror. In both records the squarer's transistors load XI and drive 20 fF,
as in the macro. Both records start from the DC operating point. The resonator of
`benches/kick.inc` drives a burst of 90 cycles (0.15 us) in series with the motional arm, sized
from the calibration record so that it ends at 0.7 of the final amplitude, since the swing keeps
rising for about 0.1 us after the burst. The steady amplitude is the mean XI envelope of the last
0.6 us. error_pct is the worse range's difference from the transistor amplitude, in percent of it.

A record halts at 0.9, 1.5, 2.0 and 2.5 us (ngspice in pipe mode, `stop` and `resume`) and ends at
the first of them where the two halves of its last 0.6 us agree within 2 % and its envelope varies
by less than 5 % over that span. Otherwise it runs to 3 us, where the 0.6 us before must agree with
the last 0.6 us within 2 %, or the testbench fails. At tt, ss_hot and ff_cold every record is flat
within 0.4 us of the burst and ends at 0.9 us (at ff_cold the full-range model record ran to
1.5 us). At ss_cold the amplitude rings about its mean with a period near 0.6 us, 8 % peak to
peak at 3 us in the full range (failure notes, "Amplitude that rings at ss_cold"), so the full-range
transistor record runs to 3 us and the economy one to 2 us, and the 0.6 us windows span about one
period of the ringing.

The records and the drive staircase take a 100 ps step, four times the start-up testbenches'.
Trapezoidal integration at a step h rings a resonance f at atan(pi f h) / (pi h), 595.6 MHz for
602.5 MHz at 100 ps, and gives the circuit's response at f there, so the step moves the frequency
and hardly the amplitude: single records at ss_cold (3 us on the transistors, 2 us on the model)
read 30.736, 30.733 and 30.744 mV on the transistors (full range) at 25, 50 and 100 ps, 28.80,
28.77 and 28.86 mV in economy, and 33.52, 33.46 and 33.30 mV on the model (full range). The burst and the drive run at the warped frequency,
so that the circuit sees 602.5 MHz, and the frequency that a record prints is mapped back. The
sweeps below read frequencies and keep 25 ps.

The squarer's transistors stay in the compared records, and so do the mirror's, because the full
range at ss_cold depends on both: with the squarer replaced by its input admittance the ringing
changed (0.4 us period, not decaying) and the amplitude read 31.1 against 30.7 mV, and with VBP
held at the mirror's operating point 32.7 mV (failure notes, "Model testbench over the CI budget").

Results
-------

The figures below are from the sign-off run of the CI run on a clean clone of commit 30c1d88, on
the extracted amplifier and mirror with the squarer as a schematic. Amplitudes are the
zero-to-peak XI envelope in mV, and the CPU time is that of the whole testbench at one corner,
whose two ranges run side by side.

==========  ==========  ================  ==========  ================  =========  =========
corner      full model  full transistors  econ model  econ transistors  error_pct  CPU (min)
==========  ==========  ================  ==========  ================  =========  =========
tt          35.74       34.20             52.58       56.65             7.18       3.8
ss_cold     35.23       29.59             38.49       42.93             19.06      2.9
ss_hot      32.78       30.19             57.67       65.22             11.59      3.2
ff_cold     27.60       28.85             46.04       47.09             4.34       4.1
==========  ==========  ================  ==========  ================  =========  =========

Every record ended at 0.9 or 1.5 us, except the full-range transistor record at ff_cold, which
ran to 2 us. The full range at ss_cold is the row's miss (pending list), and the causes are in the
neutralizer path section above.

Results of the build before the neutralizer
-------------------------------------------

The figures below are from the sign-off run of the CI run on a clean clone of commit afb22e4, on
the extracted amplifier and mirror with the squarer as a schematic. Amplitudes are the
zero-to-peak XI envelope in mV, and the CPU time is that of the whole testbench at one corner.

==========  ==========  ================  ==========  ================  =========  =========
corner      full model  full transistors  econ model  econ transistors  error_pct  CPU (min)
==========  ==========  ================  ==========  ================  =========  =========
tt          37.08       37.81             37.25       38.34             2.84       1.9
ss_cold     33.11       30.74             29.59       28.81             7.73       3.5
ss_hot      40.52       37.55             40.48       42.05             7.89       2.0
ff_cold     32.92       33.12             32.22       32.98             2.30       2.1
==========  ==========  ================  ==========  ================  =========  =========

Every record ended at 0.9 us except the transistor records at ss_cold (3 us in the full range,
2 us in economy) and the full-range model record at ff_cold (1.5 us). The squarer's input
admittance at 602.5 MHz read 6.5 to 9.5 uS and 8.1 to 13.2 fF over the corners. In the CI run of
commit ca6645f, with 25 ps records of 2 and 3 us and a calibration record that carried the
squarer's transistors, the same testbench read 1.82, 9.07, 11.54 and 0.86 % and took 12.1 to
12.8 CPU minutes a corner.

At tt, ff_cold and in economy the model stays within 4 % of the transistors. In the full range at
ss_cold and ss_hot it reads 8 % high. Both are corners at 1.08 V, where XO swings closest
to the supply and the stage 3 load leaves saturation on its high peaks, which the fit never sees
because it holds XO at AC ground. The planted fault of the model (the stage 3 load drawn 268 um
wide for 168 um) makes that clipping worse: in the planted-fault run of the same CI run the
testbench read 83.9 % at ss_hot and 18.6 % at ss_cold (9.2 % at tt, 0.7 % at ff_cold).

At tt the transistor XI sits about 5 mV below its bias while it oscillates, and its positive peak
is about 3 mV higher than its negative one, where the model stays centred. The model runs about
300 ppm low in frequency in the full range (the sweeps below give the figures).

Sweeps of the model
-------------------

The command testbench `model_sweep` (`python3 model/sweep.py`) fits the model at its corner with
the fit of `model/fit.py`, then runs the model alone against the bench resonator. At each Rx
it makes two records.

* A start-up record of 6 us from a kick that leaves XI near 0.5 mV. The start-up time runs from
  the last rise of the XI envelope through 1 mV to 90 % of its final value.
* A kicked record that starts near the final amplitude, with the kick scaled from the
  start-up record. It gives the steady amplitude and the frequency, with the settling rule of the
  fit.

The sweep's records, and the fit's records that it reruns for their frequencies, take a 25 ps
step. The results below were made before the fit's records gained their stops: every kicked
record of the sweep ran for 2 us, the fit's model records for 2 us and its transistor records for
3 us (the supply sweep: 2 us), all at 25 ps, and the last two 0.6 us windows had to agree within
2 %. The sweeps have not been run again since, except one `model_supply` run at tt and 1.2 V
after the change (signoff sim on 2026-12-25, 3.4 CPU minutes), which read 602.29 against 602.47 MHz
in the full range (-290 ppm) and 602.02 against 602.06 MHz in economy (-63 ppm), where the table
below has -297 and -58 ppm.

The sweep's model records leave out the squarer, because its transistors make a 2 us record take
about 70 s where the model alone takes 2 s. The fit's own records keep the squarer, and at the
specified Rx the model reads 0.7 to 1.9 mV (2 to 5 %) lower with it than without it at the
four corners. The frequency is taken from a line fitted to the rising mean crossings of XI over the last
0.6 us of a record.

The figures below are from `make model-rx CORES=3` (`signoff sim signoff/sculpin.toml
model_sweep --corner tt,ss_cold,ss_hot,ff_cold --at transistor_rx=1 --samples 0 -j 3`), with the
model fitted on the extracted amplifier and mirror of commit 4a81277. The run took 27 min on three
cores, 12 to 13 min of CPU at each corner and 27 min at tt with the transistor records.

Steady XI amplitude in mV, zero to peak, model without the squarer:

=======  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====
corner   range  1k    2k     3k    4k    6k    8k    8.95k 10k   12k
=======  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====
tt       full   none  104.4  80.8  67.5  52.4  43.1  39.6  36.1  29.5
tt       econ   none  49.2   38.9  33.0  26.2  21.9  20.4  18.8  16.3
ss_cold  full   none  82.6   65.2  55.4  44.1  37.3  34.8  32.4  28.4
ss_cold  econ   none  37.8   30.5  26.3  21.3  18.3  17.1  16.1  14.3
ss_hot   full   none  115.0  88.9  74.3  57.5  47.3  43.4  39.5  32.4
ss_hot   econ   none  54.2   43.0  36.5  29.0  24.4  22.7  21.0  18.2
ff_cold  full   none  96.2   74.3  61.9  47.6  38.6  35.2  31.7  24.9
ff_cold  econ   none  42.7   33.5  28.2  21.9  17.9  16.4  14.9  12.2
=======  =====  ====  =====  ====  ====  ====  ====  ====  ====  ====

Start-up time from 1 mV to 90 % of the final amplitude in us:

=======  =====  ====  ====  ====  ====  ====  ====  =====  ====  ====
corner   range  1k    2k    3k    4k    6k    8k    8.95k  10k   12k
=======  =====  ====  ====  ====  ====  ====  ====  =====  ====  ====
tt       full   1.22  0.70  0.54  0.48  0.48  0.60  0.73   1.04  none
tt       econ   1.07  0.58  0.42  0.35  0.29  0.28  0.29   0.29  0.34
ss_cold  full   1.13  0.62  0.46  0.40  0.36  0.38  0.41   0.47  0.73
ss_cold  econ   0.99  0.52  0.37  0.30  0.24  0.21  0.21   0.21  0.21
ss_hot   full   1.23  0.70  0.54  0.48  0.47  0.56  0.65   0.83  2.73
ss_hot   econ   1.08  0.58  0.42  0.35  0.29  0.28  0.28   0.29  0.32
ff_cold  full   1.20  0.70  0.54  0.48  0.46  0.55  0.64   0.82  2.66
ff_cold  econ   1.09  0.61  0.45  0.38  0.33  0.33  0.34   0.35  0.42
=======  =====  ====  ====  ====  ====  ====  ====  =====  ====  ====

In the model both ranges sustain every resonator from 2 to 12 kOhm at the four corners, so the
economy range would hold the 8.95 kOhm resonator too (16 to 23 mV). Note that the model is only
fitted at the specified Rx, so this is the model's answer and not the transistors'. The full range
at tt holds 12 kOhm once kicked but does not start, and its envelope falls from 0.27 to 0.03 mV
over the 6 us record. The likely cause is that the small-signal negative resistance is then below
12 kOhm while the compressed transconductance at 30 mV gives more, as in a Pierce whose gm lies
above the optimum.
At ss_hot and ff_cold the full range needs 2.7 us at 12 kOhm, so that point is near the edge there
too.

At 1 kOhm the kicked record has not settled after 2 us (the last two windows differ by 5 to 7 %),
because the loaded Q of the resonator is highest there. The start-up records settle, so the model
does oscillate at 1 kOhm, and a longer kicked record is needed for its amplitude.

`make amplitude-rx RUN="..."` draws `doc/amplitude_rx.png` from the same folder. An open marker
is a point that holds when kicked but does not start from 1 mV.

.. image:: amplitude_rx.png

Model against transistors
-------------------------

The fit's records give the frequency at the specified Rx, model and transistors both with the
squarer. Frequencies in MHz from `make model-rx CORES=3`:

=======  ==========  ================  =====  ==========  ================  =====
corner   full model  full transistors  ppm    econ model  econ transistors  ppm
=======  ==========  ================  =====  ==========  ================  =====
tt       602.2917    602.4705          -297   602.0239    602.0590          -58
ss_cold  601.8294    not settled       none   601.7299    601.8637          -222
ss_hot   602.2293    602.5442          -523   601.9638    602.0567          -154
ff_cold  602.4047    602.4849          -133   602.0728    602.0510          +36
=======  ==========  ================  =====  ==========  ================  =====

At tt the transistor records of `fit.transistor_record` were also run at Rx points away from the
specified ones, each from the kick that brought the model near its own amplitude there. Model and
transistors both carry the squarer. Amplitudes are in mV.

=====  =======  ===========  ===========  =========================
range  Rx       model        transistors  difference
=====  =======  ===========  ===========  =========================
full   2 kOhm   101.75       not settled  none (+2.2 % over 0.6 us)
full   12 kOhm  27.77        27.86        -0.3 %
econ   1 kOhm   not settled  not settled  none (+6.9 % and +7.6 %)
econ   6 kOhm   25.20        26.65        -5.4 %
=====  =======  ===========  ===========  =========================

The frequency offset at 12 kOhm full is -322 ppm (602.8229 against 603.0172 MHz) and at 6 kOhm
economy -89 ppm (601.6969 against 601.7504 MHz), close to the offsets at the specified Rx. The
low-Rx points need longer records, for the same reason as the model sweep at 1 kOhm.

Frequency against supply
------------------------

`make model-supply` runs the testbench `model_supply` (`python3 model/sweep.py
--frequency-only`) with `--at vdd=1.08,1.2,1.32`, so that every supply has its own fit, and
prints the change between the lowest and the highest supply. It ran at the four corners as `make
model-supply CORES=4` on a working copy between commits d153972 and ca6645f, whose transistor
records ran for 2 us instead of 3 us (47 min on four cores). Frequencies in MHz at the specified
Rx, model and extracted amplifier and mirror, both with the squarer:

=======  =====  ===========  ========  ========  ========  =============
corner   range  netlist      1.08 V    1.2 V     1.32 V    pushing (ppm)
=======  =====  ===========  ========  ========  ========  =============
tt       full   model        602.4183  602.2924  602.2014  -360
tt       full   transistors  602.6411  602.4705  602.3474  -487
tt       econ   model        602.0738  602.0238  601.9752  -164
tt       econ   transistors  602.1349  602.0590  601.9917  -238
ss_cold  full   model        601.8294  601.6434  601.4752  -589
ss_cold  full   transistors  602.0837  601.7725  601.5286  -922
ss_cold  econ   model        601.7298  601.6026  601.4676  -436
ss_cold  econ   transistors  601.8619  601.6573  601.4726  -647
ss_hot   full   model        602.2293  602.0952  602.0074  -368
ss_hot   full   transistors  602.5443  602.3101  602.1932  -583
ss_hot   econ   model        601.9638  601.9033  601.8594  -173
ss_hot   econ   transistors  602.0567  601.9806  601.9172  -232
ff_cold  full   model        602.6517  602.5253  602.4048  -410
ff_cold  full   transistors  602.8053  602.6470  602.4848  -532
ff_cold  econ   model        602.1736  602.1264  602.0726  -168
ff_cold  econ   transistors  602.1949  602.1256  602.0510  -239
=======  =====  ===========  ========  ========  ========  =============

The frequency falls as the supply rises at every corner, in both ranges. The model follows the
sign everywhere and gives 63 to 77 % of the size of the transistor pushing (ss_hot full 63 %,
ff_cold full 77 %). Its frequency lies between 523 ppm below and 36 ppm above the transistors'.
The offset is largest in the full range at 1.08 V (-523 ppm at ss_hot, -422 ppm at ss_cold,
-370 ppm at tt), since the model holds the phase of the amplifier at its small-signal value while
the transistors' phase moves with the swing. The full range pushes by 487 to 922 ppm between
1.08 and 1.32 V on the transistors, over the 300 ppm of the stretch row at every corner. These
records start from a kick with the fixed 602.5 MHz burst and read XI, so the transistor figure at
tt is close to but not the one of the pushing testbench (488.6 ppm, a supply step with CLK
measured).
