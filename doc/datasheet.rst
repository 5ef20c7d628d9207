sculpin sustaining amplifier
============================

sculpin keeps a 603 MHz CMOS SAW resonator oscillating and squares the swing at its first gate into
a clock. It is a hard macro on IHP SG13G2, built from sg13_lv MOS only, for the on-chip reference
of a radio. The amplifier is a three-stage moderate-inversion Pierce, biased by a cascoded mirror
from a 50 uA reference, and a self-biased inverter chain makes CLK. One pin selects a full range,
which sustains a resonator of 8.95 kOhm motional resistance, or an economy range for resonators of
up to 3 kOhm at lower current. The macro has no trim, so every figure below is untrimmed.

Pins
----

======  =============  ===================  ==================================================
pin     direction      level                use
======  =============  ===================  ==================================================
VDD     supply         1.08 to 1.32 V       every block
VSS     supply         0 V                  every block, substrate ties
XI      analog         about 0.55 V         resonator port 1, amplifier input, squarer input
XO      analog         about 0.49 V         resonator port 2, amplifier output
XN      analog         as XI                feedthrough neutralizer's capacitor, tied to XI at the pad
IREF    current in     50 uA into the pin   reference, sunk to VSS by an NMOS diode
RANGE   digital in     CMOS                 high selects the full range, low the economy range
CLK     digital out    CMOS                 clock, 20 fF load
======  =============  ===================  ==================================================

Operating conditions
--------------------

=====================================  =====================  ===================================================================
quantity                               value                  note
=====================================  =====================  ===================================================================
supply                                 1.08 to 1.32 V
temperature                            -20 to 85 C
reference current                      50 uA                  on before the supply ramp starts, 10 MOhm source resistance in the testbenches
resonator series resonance             603.06 MHz             Lx 350 uH, Cx 199 aF
resonator feedthrough Cf               24.9 fF
resonator port capacitance             0.206 pF each port
motional resistance, full range        8.95 kOhm or less
motional resistance, economy range     3 kOhm or less
CLK load                               20 fF
=====================================  =====================  ===================================================================

Use
---

- Connect the resonator between XI and XO with nothing else on either pin. A resistor or a
  large capacitor at XO moves the loop out of its window, and every path from XO back to XI
  outside the resonator must be avoided.
- Tie XN to XI at the pad with a short wire that runs clear of XO. XN carries a current that
  cancels about half of the resonator's feedthrough Cf, which widens the window in which the
  resonator mode grows. Left open, XN cancels nothing, and the full range, centred in the wide
  window, then has its rising crossing above 0 dB (+6.4 dB at tt and +4.3 dB at ss_cold in single
  loop_full runs with XN open, netlists of commit dd6724a), so it does not start. A wire from XN
  that couples to XO adds to Cf instead.
- The macro needs the resonator to hold it. With the resonator removed and XN tied to XI, the
  loop through the neutralizer oscillates by itself far below 603 MHz (No resonator, below), and
  CLK toggles. A broken resonator connection therefore gives a clock at a wrong frequency, not a
  quiet CLK.
- Feed IREF from the chip's 50 uA reference. The stage currents are copies of it plus a share
  made inside the macro that rises with temperature, so a reference that itself rises with
  temperature raises the stage currents more than designed. The start-up figures hold with the
  reference on before the supply ramp starts. With a reference that ramps up together with the
  supply, the full range fails the 3 us start-up limit at fast transistors, 1.08 V and 85 C.
- Tie RANGE high for a resonator near 8.95 kOhm and low for one of 3 kOhm or less. RANGE may
  change while the macro runs. In the recorded `make range-switch` runs at tt and ss_hot the
  amplitude settled again within 0.26 to 0.49 us (design review notes). The economy range with an
  8.95 kOhm resonator is not supported.
- CLK starts once XI swings by a few millivolts: in the start_full records of the CI run on a
  clean clone of commit 30c1d88 its first edge came with 2.3 mV on XI at tt, 1.9 mV at ff_cold,
  8.9 mV at ss_hot and 23 mV at ss_cold. It did not toggle while XI was below 1 mV in any start-up
  record of the sign-off run. Count on it only after the start-up time below.

Electrical characteristics
--------------------------

Least and greatest are taken over the four sign-off corners: tt (1.2 V, 27 C), ss_cold (1.08 V,
-20 C, slow passives), ss_hot (1.08 V, 85 C, slow passives) and ff_cold (1.32 V, -20 C, fast
passives). They do not bound the operating conditions: at fast transistors and 85 C the full range
swings less on XI and draws more supply current than these columns give. Every figure comes from
the sign-off run named above the table, with the amplifier and the mirror extracted from their
layouts and the squarer as a schematic. A corner without a figure is named in the last column, and
the section on limits not met says why.

.. include:: datasheet_table.rst

Main curves
-----------

The curves are drawn by `make datasheet RUN="..."` from the same sign-off run, except the
amplitude against Rx, which comes from the model sweep (`make model-rx`, then `make amplitude-rx`).

Loop gain through resonance (Tian probe at XI, loop_full and loop_econ). The mode grows where the
phase falls through 0 degrees with the magnitude above 0 dB, and the rising crossing must stay
below 0 dB:

.. image:: loop_gain.png

XI envelope from the 100 ns supply ramp (start_full and start_econ):

.. image:: xi_envelopes.png

XI and CLK in steady oscillation, full range at tt:

.. image:: clk_steady.png

Steady XI amplitude of the model against the motional resistance, both ranges at the four corners.
This curve is from the build before the neutralizer (`make model-rx` of commit 4a81277) and was
not run again on the present model. The model is fitted at 8.95 kOhm (full) and 3 kOhm (economy),
so the other points are the model's answer. At tt the transistors agreed within 0.3 % at 12 kOhm
(full) and 5.4 % at 6 kOhm (economy) in that build, as the model note records:

.. image:: amplitude_rx.png

Layouts of the amplifier (left) and the mirror (right), as drawn by `make layout`:

.. image:: layout_amp.png
   :width: 48%
.. image:: layout_bias.png
   :width: 48%

No resonator
------------

With the resonator removed, XN tied to XI and 0.1 pF on each port, the loop through the
neutralizer oscillates by itself at every corner in both ranges (`make no-resonator` on the
netlists of commit dd6724a, 3 us records from the supply ramp, read again with the cycle count of
commit 2ff31c7):

=======  ==================  ==================  ============  ==============
corner   full range (MHz)    economy (MHz)       XI (mV)       CLK (MHz)
=======  ==================  ==================  ============  ==============
tt       48.6                47.5                21.6 / 20.6   194 / 190
ss_cold  7.5                 6.9                 23.9 / 22.8   31 / 33
ss_hot   23.9                20.5                22.1 / 22.8   97 / 82
ff_cold  85.2                80.6                17.3 / 16.4   342 / 322
=======  ==================  ==================  ============  ==============

XI and CLK are given as full range / economy. XI is far from a sine there, so CLK toggles several
times in each of its cycles. A missing or broken resonator therefore gives a clock at a wrong
frequency, not a quiet CLK.

Limits not met
--------------

The full range meets its 6 dB limit at every corner. It stays under the plan's 8 dB at ff_cold and
at the fast crossing corners, and its gap between the crossings is 12.8 dB at ff_hot_low against
the plan's 14 dB. The Verilog-A model reads the full range's amplitude 19% over the transistors at
ss_cold, over the 15% limit of model_amplitude. Frequency pushing is over its stretch limit of
300 ppm. The pending list of the project gives each of these with its best figure and the attempts
made.
