Behavioural model of the amplifier
==================================

The Verilog-A model (`model/sculpin_amp.va`, module `sculpin_amp_model`) stands for the
sustaining amplifier between XI and XO, so that system simulations of the oscillator can run
without the transistors. It is continuous-time only and is compiled with OpenVAF. The mirror and
its reference are inside the model, and the squarer is not.

Equations
---------

The deviation v = V(XI) - vxi passes through two unit-gain poles at f1 and f2, built as internal
RC nodes. Stage 3 then sinks

    i(XO) = isat tanh(g0 v2 / isat)

into XO, where v2 is the output of the second pole, so a rising XI pulls XO down as in the
transistors. XI sees c1 and g1 to its bias vxi, with rbias in parallel to keep a DC path whatever
the sign of g1. XO sees c2 and g2 to its level vxo. The names follow the loop analysis note.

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
gnode       S       conductance of the pole nodes, 1 mS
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
  ground by 20 pF so that its DC level can follow the stage 3 current. The fundamental of the sink
  current gives the large-signal transadmittance at each step.
* A model transient with the first isat settles where the describing function of the tanh has
  fallen to the compression that the linear loop needs. isat is then scaled so that the model
  reaches this compression at the XI amplitude where the driven transistors reach it.

The large-signal fit is made on the whole amplifier because stage 3 alone is not a tanh. Its
negative swing cuts off at the bias current while the positive swing keeps rising, and most of the
compression at the operating amplitude comes from stage 2 and from the shift of the G3 bias. At
tt and ss_hot the phase of the transadmittance stays within about 2 degrees of its small-signal
value from 10 to 100 mV, so a tanh behind linear poles describes it well. At ss_cold it lags by a
further 3 degrees at 55 mV in the full range and 6 degrees in economy, which the model does not
follow.

The drive holds XO at AC ground, but XO swings by about 0.34 V in steady oscillation at tt, nine
times XI. Whatever XO's own swing does to stage 3 (the knee of M3 at the low peaks, the load
transistor at the high peaks) is therefore outside the fit.

Comparison with the transistors
-------------------------------

Each range is then run twice for 1.5 us with the bench resonator, once with the model and once
with the extracted amplifier and mirror. Both records start from the DC operating point. The
resonator of `benches/kick.inc` drives a 602.5 MHz burst of 90 cycles (0.15 us) in series with the
motional arm, sized from a first model run so that the record starts near its final amplitude.
The steady amplitude is the mean XI envelope of the last 0.6 us, and it is only taken when the two
halves of that window agree within 2 %. error_pct is the worse range's difference from the
transistor amplitude, in percent of it.

Results
-------

The figures below are from `signoff sim signoff/sculpin.toml model --samples 0 -j 2` on the
extracted amplifier and mirror of this build, at tt alone and then at ss_cold, ss_hot and ff_cold in one run.
Amplitudes are the zero-to-peak XI envelope in mV.

==========  ==========  ================  ==========  ================  =========  =========
corner      full model  full transistors  econ model  econ transistors  error_pct  CPU (min)
==========  ==========  ================  ==========  ================  =========  =========
tt          39.18       39.50             38.70       39.55             2.15       10.1
ss_hot      43.55       38.87             43.29       43.65             12.05      10.3
ff_cold     34.96       34.95             33.59       33.73             0.41       9.4
ss_cold     34.6        no figure         not run     not run           none       n/a
==========  ==========  ================  ==========  ================  =========  =========

At tt both records reach about 44.6 mV at the end of the burst and settle within 0.4 us, the model
and the transistors alike. The transistor XI sits 5.4 mV below its bias while it oscillates, and
its positive peak is 3 mV higher than its negative one, where the model stays centred. The model
runs 300 ppm low in frequency in the full range (602.27 against 602.45 MHz).

At ss_hot the full-range transistor envelope wanders by about 1 mV with a period near 0.3 us, and
the model sits 12 % high. At ss_cold the full-range transistor envelope does not settle. After the
burst it swings between about 18 and 36 mV with a period near 0.6 us, which is the slow, lightly
damped recovery also seen in start_full at ss_cold, so the testbench stops with no figure there.
