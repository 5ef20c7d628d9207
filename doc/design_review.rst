Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of
cases came from another reading of the plan and the specification. The first transistor build was
then reviewed again (findings D1 to D10). Each finding below has its failing case, its severity,
what was done and the bench or run that covers it. Rows R1 to C4 describe the first build, on the
schematic with estimated wire loads (CI run of commit 72edb93), unless a later run is named. Rows
D1 to D10 describe the drawn build before the feedthrough neutralizer, whose amplifier and
mirror are drawn and simulated extracted. Their corner figures are from the sign-off run of the CI
run of commit ab8874b unless another run is named. Rows E1 to E6 and N1 to N5 come from the review
of that drawn core and of the revised plan, and describe the neutralizer build (netlists of commit
dd6724a, with the runs named in each row and in the section below). Rows F1 to F5 and S1 to S5 come
from the review of the neutralizer build and of its revision. Their fixes are not built, and the
pending list holds each one that a row, a fault or finding E5 carries.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The full range (M = 1.18) is beyond the Pierce limit. With poles at 4 GHz there is no
       zero-phase crossing and the part never starts.
     - blocker
     - The preamplifier lags by 70 degrees at 603 MHz, from a dominant pole at D1 (0.42 GHz, set
       by a MIM capacitor) and a second at D2 (1.9 GHz). The network model finds no growing mode
       for poles at 2 GHz or above.
     - loop_full and start_full at the four corners. The loop analysis note and its script.
   * - R2
     - Two crossings in the band. A bench that reads the wrong one passes a dead part or fails a
       good one, and the window is only about 8.4 dB wide.
     - major
     - loop_full and loop_econ print gain_db at the falling crossing and rise_db at the rising
       one. The full range is centred at 6.3 dB and -2.0 dB at tt. The corner spread (3.9 dB at
       ss_hot, rise_db +2.1 dB at ff_cold) exceeds the window, so the corner rows stay on the
       pending list until biasing that holds gm is reviewed.
     - loop_full and loop_econ at the four corners, recorded in the README results table.
   * - R3
     - A low resistance at XO removes the resonant crossing, and the relaxation mode needs one
       AC-coupling corner far above the other two.
     - blocker
     - No resistor is placed at XO. The XI and G2 corners are near 4 and 3 MHz and G3 is high.
       XO is 2.8 kOhm at low frequency but its real part is only 1.6 kOhm at 603 MHz, through the
       Cgd and pseudo-resistor feedback of stage 3. The loop model shows that this slows growth.
       It is still open.
     - stability (1 kHz to 20 GHz, both ranges, every corner): lowest margin 7.0 dB. start_full.
   * - R4
     - Start-up grows from microvolts and each stage biases up railed, so start-up can exceed
       3 us.
     - major
     - The pseudo-resistor chain took about 0.9 us to settle from a railed start, and the seed
       decayed to about 2 uV meanwhile (single runs of start_full at tt). Diode pairs across the
       stage 1 and stage 2 pseudo-resistors now charge the gates at power-up and stay off in
       oscillation. Economy starts within 2.34 us at every corner. The full range starts in
       2.68 us at tt and 1.92 us at ss_hot. At ss_cold its seed still decays to about 1 uV and
       grows only from about 2.5 us, so it has not started by the end of the 4.5 us record, and
       at ff_cold the loop is outside its window (R2). Those two stay on the pending list.
     - start_full and start_econ at the four corners, and their XI envelopes.
   * - R5
     - A start-up figure taken from a record that is truncated, still growing or dead.
     - major
     - The measurement package prints no figure unless the record reaches the stop time, the last
       two 0.5 us envelope means agree within 2% and the amplitude is at least 20 mV.
       Pushing measures each supply's part of its record the same way, in 0.2 us windows, and
       also needs the CLK frequency of the last two windows to agree within 10 ppm.
     - pytest cases for a truncated, a still-growing and a dead record, each of which must fail,
       and for a frequency still moving after the supply step.
   * - R6
     - The sign-off run does not fit in CI.
     - blocker
     - Pushing runs at tt only. Mismatch and the two loop faults aim at the AC loop testbench.
       Once the core was drawn, Magic's netlists made every finger a PSP device and the CI run of
       commit bb53c4f took 1545 s. Four changes since: `make pex` folds alike fingers into one
       device with m (194 MOS devices down to 63, a start_full record 2.2 times faster); pushing
       and phase noise start from the operating point with a kicked resonator (2 us instead of
       4.5 us); the model testbench compares short kicked records; and those records run at
       100 ps and end where they have settled, the model is calibrated against the squarer's input
       admittance, the phase-noise record runs at 50 ps, and the second loop fault is planted in
       the drawn amplifier's configuration, so that the model fault gets four cores (failure
       notes, "Model testbench over the CI budget"). Before the last change the CI run of commit
       9f13664 took 2466 s, the model testbench 10.8 to 11.7 minutes a corner.
     - The wall time printed by .ci/run, recorded in the README: 798 s in the CI run of commit
       afb22e4 (484 s for the macro's rows, the start-up transients 3.6 to 5.3 minutes each, the
       model testbench 1.9 to 3.5 CPU minutes; 167 s for the macro's planted faults), and 806 s
       in the CI run of commit 694ffa1.
   * - R7
     - Stage currents did not buy the planned poles once every node was counted with the next
       gate's Miller term.
     - major
     - Node capacitances were taken from the poles of the transistor amplifier, so every Miller
       term and bottom plate is counted (node table in the loop analysis note).
     - loop_full and loop_econ, and the node table.
   * - R8
     - Economy with the 8.95 kOhm resonator may run at some corners and not others.
     - minor
     - The economy range is specified for Rx up to 3 kOhm only. With 8.95 kOhm it gave no
       figure at any corner: XI reached only 18 mV at tt and 17.7 mV at ss_hot in the last 0.5 us,
       under the 20 mV floor, and it did not start at ss_cold or ff_cold within 6 us (6 us records
       with gear integration, before the transient benches were shortened to 4.5 us).
     - start_econ_rx9k at the four corners (`make econ-rx9k`, recorded here).
   * - C1
     - A mismatch sample with gain_db 9.5 and rise_db +0.5 cannot oscillate, yet passes the
       mismatch row because no row holds rise_db.
     - major
     - gain_db is printed only when a rising crossing exists and rise_db is below 0 dB, so such a
       sample gives no figure and fails loop_gain_full or loop_gain_mismatch.
     - loop_full at ff_cold shows it: rise_db is +2.1 dB and no gain_db is printed, and the
       start_full transient at ff_cold does not start. The case is kept as a planted fault. In
       the first build it was the stage 2 diode with its width's digits swapped (10.5 dB and
       +1.7 dB at ss_cold). With the present stage 2 load that slip no longer pushed the rising
       crossing over 0 dB, so the planted slip is now a decimal point (0.58 um for 5.8 um), whose
       rising crossing reads +0.36 dB at ss_cold (single loop_full run of a scratch copy). It
       failed loop_gain_mismatch of the sign-off configuration in the CI run of commit ab8874b.
       Since commit afb22e4 it is planted in the drawn amplifier's configuration, which repeats
       the mismatch row for it, so that the model fault gets four cores (row R6).
   * - C2
     - Current-source loads give stage gains of 10 or more, so A12 is far too high for the window
       and no load capacitor gives the gain and the lag together.
     - major
     - Stages 1 and 2 carry diode-connected NMOS loads beside the PMOS sources. A2 is 3.0 and A1
       is 7.8 (full) at low frequency. In stage 1 the drain conductances count as much as the
       diode, so A1 is less of a device ratio than the case assumed.
     - loop_full and loop_econ, and the node table in the loop analysis note.
   * - C3
     - The economy range changes only stage 3, so its loop gain is about 7 dB, not 14 dB.
     - major
     - RANGE also takes the larger stage 1 diode and part of the lag capacitor out, which raises
       A1 by 1.5 times while the lag pole stays near 0.45 GHz. Economy is 12.2 dB at tt and at
       least 9.3 dB at every corner. The budget line of 14 dB is not reached.
     - loop_econ at the four corners.
   * - C4
     - With both poles near 1 GHz no gain meets the loop-gain and spurious limits together.
     - major
     - The poles are split (0.42 and 1.9 GHz in the circuit). An early economy range that raised
       A2 brought the second pole down to 0.8 GHz, and the ring margin fell to -0.6 dB at
       ss_cold (stability on that earlier build). A2 is now fixed.
     - stability at the four corners (lowest margin 7.0 dB).

   * - D1
     - The squarer free-runs at 94 to 496 MHz with XI at rest and locks to XI only at 10 to 20 mV.
     - blocker
     - The loop was the local rail: stage 1's trip point follows the rail while XI does not, and
       the rail loop crossed 0 degrees at +4.3 to +13.6 dB. Stage 4 now has its own filtered rail,
       the coupling corners of stages 2 to 4 sit near 150 MHz, an RC hold keeps the driver off
       through power-up, and an amplitude detector enables the driver only once D3 swings past the
       trip of a skewed replica (failure notes). The detector leaves CLK quiet up to 17 mV on XI at
       ss_cold in scratch runs, so the 20 mV floor has little margin there.
     - clock_quiet_full and clock_quiet_econ, 0 edges at every corner. squarer_rest (4 us at rest,
       then 1 mV) and squarer_rail (margin 13.6 to 21.4 dB) at the four corners, `make blocks`.
   * - D2
     - The full-range loop gain falls 2.9 dB from -20 to 85 C at a fixed reference.
     - blocker
     - A weak-inversion beta multiplier adds a share proportional to temperature at the mirror
       input, and silicided poly makes most of the stage 2 load at 603 MHz, so A2 rises with
       temperature. Three attempts are recorded in the failure notes. The temperature part of the
       spread is now under 0.7 dB (loop analysis note), but loop_gain_full reads 5.7 dB at ss_hot
       and 5.3 dB at ff_cold, and stays on the pending list.
     - loop_full at the four corners, `make loop-corners`, `make crossings`.
   * - D3
     - A slope set by one rppd brings its 10% spread into G0, low at ss_cold and high at ff_cold.
     - blocker
     - The corner analysis confirms it: a reference proportional to temperature fits with a common
       shift of G0, the same over the rppd sheet resistance does not. The beta multiplier's rppd
       spread is offset by a compensation share that takes (VDD - VGS) / R from the mirror input,
       whose low resistance at bcs cuts the stage currents. The MIM spread moves G0 by 0.3 dB.
     - `make loop-corners` (what-if corners) and `make crossings` (passives against transistors).
   * - D4
     - The window closes at fast process through the load that stage 3's drain-gate feedback puts
       on XO, and a longer pseudo-resistor there loses the relaxation margin.
     - major
     - The stage 3 pseudo-resistor is 2.5 um (0.8 um in the first build) and the relaxation margin
       is held by the stage 2 corner. The gap at ff_cold is 8.1 dB extracted, against 7.0 dB on the
       first schematic. The relaxation and ring margins stay at 6 dB or more at every corner.
     - loop_full and stability at the four corners.
   * - D5
     - At ss_cold the stage biases settle late, the seed decays to nanovolts and growth begins only
       near 2.7 us.
     - major
     - A PMOS from D1 to XI and one from D2 to G2, gated by VBP1 and VBP2, conduct only while a
       drain is railed high. In a scratch run D1 then settled by 0.7 us instead of 1.2 us. G2 still
       settles late at ss_cold, where the full range turns to growth near 2 us (growth_us) and has
       not settled within the 4.5 us record. Economy starts in 2.35 us there.
     - growth_us beside startup_us in start_full and start_econ, the XI envelope of start_full at
       ss_cold in the loop analysis note.
   * - D6
     - A degenerated leg cannot carry the range switch, and a plain leg keeps the temperature fall.
     - major
     - The shares are added at the mirror input, so every cascoded leg, the range legs included,
       inherits them. The range legs of VBP2 and VBP3 are switched at their cascode gates.
     - loop_econ at the four corners, bias_block (`make blocks`).
   * - D7
     - The squarer's own loops cross no probe, and a short quiet-clock testbench misses them.
     - major
     - The filtered rail is a port of sculpin_squarer (VDDS), and squarer_rail breaks the loop
       there with an inductor and a capacitor. The start-up records count CLK edges over the whole
       4.5 us.
     - squarer_rail and squarer_rest at the four corners, clock_quiet_full and clock_quiet_econ.
   * - D8
     - RANGE has never been changed while running.
     - minor
     - None needed in the circuit. The range_switch testbench switches full to economy at 4 us and
       back at 6 us with the full-range resonator, results in the table below.
     - `make range-switch` at tt and ss_hot.
   * - D9
     - A configuration that lists one block stops with an unknown subcircuit.
     - minor
     - loop_full and loop_econ include every leaf schematic.
     - signoff/sculpin_amp.toml and signoff/sculpin_bias.toml in CI.
   * - D10
     - The own script for LU.b and the wide-metal spacing never clears.
     - minor
     - Adopted for LU.b (row U2), whose kit check passes an N+ area whole once any part of it is
       near a tie. Not adopted for the wide-metal spacing, which the kit's DRC deck in sign-off
       judges on the drawn blocks (0 errors). That item stays on the pending list with its reason.
     - `make ties` for LU.b, drc of both drawn-block configurations for the spacing, and the
       planted layout fault (a dropped Via2 under the capacitor bottom plates), which fails lvs.
   * - E1
     - The window, not the spread, failed the full range: gap 8.1 to 8.8 dB, 5.30 dB at ff_cold.
     - critical
     - A feedthrough neutralizer cancels about half of Cf (k 0.42 to 0.53), and the loop is
       re-centred by G0 (XO capacitor removed, stage 3 wider, stage 2 silicided load longer). Full
       range 7.46 to 8.83 dB and rise_db -5.35 dB or less at the four and the crossing corners,
       gap 14.9 to 22.0 dB at the four corners (`make neutralizer-window`, netlists of commit
       dd6724a). The plan's 8 dB and the 14 dB gap are
       missed at the fast corners, where the MIM capacitors are low (pending list).
     - loop_full and loop_econ at the four corners in CI, `make crossings`, `make
       resonator-spread` (6.77 dB or more in all 16 cases), `make neutralizer-window`.
   * - E2
     - The neutralizer closes a loop inside the macro that a probe at port 1 cannot break.
     - major
     - XN is a pin, tied to XI at the pad and to port 1 in every bench (N1). With the resonator
       removed the macro oscillates far below 603 MHz, which the datasheet states.
     - `make no-resonator` (recorded below), stability at the four corners.
   * - E3
     - The full range turned to growth at 1.92 us at ss_cold.
     - major
     - XR1 and XR2 are 4 and 2.5 um long (20 and 11 um before). The neutralizer, flat down to
       1 MHz, halves the feedthrough that closes the relaxation mode, which keeps 8.7 dB of margin
       or more at the eight corners. growth_us reads 0.53 us at ss_cold.
     - startup_full with growth_us at ss_cold in CI.
   * - E4
     - The full-range amplitude rang at ss_cold with a period near 0.6 us.
     - major
     - No change was needed after the re-centring: kicked above and below its final amplitude at
       ss_cold, the envelope is within 0.03% of final 1 us after the kick and within 10% from
       0.17 and 0.21 us after it (`make kick`, netlists of commit dd6724a).
     - `make kick` (kick_full at ss_cold, recorded, plotted in the loop note), startup_full and
       duty_full at ss_cold in CI.
   * - E5
     - The drawn core came from a netlist-driven placer and channel router.
     - major
     - Not yet. The neutralizer was added to the present script's rows only, in a fourth column
       beside stage 3 with XCN at the outer edge, and nothing was spent on layout/draw.py. The
       per-block scripts are the next step (pending list).
     - drc, lvs and the extracted rows of both drawn blocks in CI.
   * - E6
     - Economy read 7.53 to 8.56 dB drawn, under its 9 dB.
     - minor
     - The neutralizer's window covers economy too. loop_econ reads 10.3 to 13.7 dB at the four and
       the crossing corners.
     - loop_econ at the four corners in CI, `make crossings`.
   * - N1
     - With XN tied to XI inside the macro the probe readings lose their meaning.
     - critical
     - XN is a separate pin of sculpin_amp and of the macro. spice/sculpin.sp does not tie it, and
       every bench ties it to the resonator's port 1, on the resonator's side of the probe.
     - loop_full, loop_econ and stability in CI (benches/rig.inc), `make no-resonator`.
   * - N2
     - A self-biased inverter cannot hold k or its phase over the corners.
     - critical
     - A common-source NMOS with a diode load, biased by a leg of VBP1, which carries the share
       that rises with temperature. Its gain is 1.02 to 1.07, k is 0.42 to 0.53 and its lag 8 to
       14 degrees at 603 MHz over the eight corners. The gain is near the width ratio, not 2 to 3 as
       planned, because a gain near 1 keeps the drawn DN node fast (failure notes).
     - the preamp testbench at every corner (an_603, lagn_deg, k_603), `make neutralizer-window`.
   * - N3
     - k held at 603 MHz only over-cancels Cf below the neutralizer's pole.
     - major
     - The neutralizer is flat from below 1 MHz, so its largest k is at the bottom of the sweep,
       0.53 to 0.69 with Cf 20% low (limit 0.7).
     - the preamp testbench (k_max_cf_low), stability at the four corners, `make resonator-spread`.
   * - N4
     - The budgets contradicted each other and the economy limit.
     - major
     - The neutralizer draws 94 uA at tt and 109 uA at ss_hot (operating point of the schematic). Economy pays for it from the stage 3
       range leg, whose always-on unit is 10% under and switched unit 10% over, so economy draws
       less and the full range the same: 2.53 mA full and 1.90 mA economy at tt (CI run of commit
       4ba7400).
     - supply_full and supply_econ in CI.
   * - N5
     - With less lag the full range grows only once the neutralizer is biased, and a neutralizer
       off in economy leaves a switch to full with no window.
     - major
     - The neutralizer's load hangs on VBP1, which RANGE never switches, and GN settles by about
       0.6 us at ss_cold. The model has the neutralizer as its own tanh path, fitted from block runs.
     - startup_full with growth_us at ss_cold, `make range-switch`, model_amplitude in CI.
   * - F1
     - model_amplitude reads 19% at ss_cold, because XO's mean rises in oscillation and the
       model's bias does not follow it.
     - major
     - Not built. Stage 3 is to be modelled as the self-biased stage it is (S3, S4).
     - model_amplitude in CI, missed at ss_cold (pending list).
   * - F2
     - The stage 3 load slip catches nothing while model_amplitude fails without it.
     - major
     - Not built. A figure of the model alone, such as its own loop gain, is to be printed and held.
     - None yet. The fault is on the pending list.
   * - F3
     - The amplifier is still placed and routed by a program that reads the netlist, and its wire
       sets part of the lag.
     - major
     - Not built (finding E5).
     - None yet. The wire's cost is read from the schematic and extracted loop gain in the README.
   * - F4
     - The full range sits under the plan's 8 dB at the fast corners, and its gap is 12.8 dB at
       ff_hot_low.
     - minor
     - Not built. The gap is to come from lag after F3 (S1).
     - `make crossings` and `make neutralizer-window`, recorded. Both plan figures are on the
       pending list.
   * - F5
     - With the resonator removed the clock runs at a wrong frequency.
     - minor
     - None. The README and the datasheet state it.
     - `make no-resonator`, recorded.
   * - S1
     - The fast corners' gap came partly from the routed wire.
     - major
     - Not built. The schematic is to be re-centred with drawn capacitance at D1 and D2 before
       drawing.
     - None yet. It waits on F3 (pending list, with E5).
   * - S2
     - Layout scripts that read no netlist would disconnect every planted circuit fault.
     - major
     - Not built. Each circuit slip is to patch the subcircuit and the script's device table
       together. Today the layout is redrawn from the patched netlist.
     - None yet. It waits on F3 (pending list, with E5).
   * - S3
     - A linear pseudo-resistor in the model cannot move XO's mean.
     - major
     - Not built. The model's pseudo-resistor is to be a MOS expression fitted from a DC sweep.
     - None yet. It is part of the model_amplitude miss (pending list).
   * - S4
     - A sweep curve in place of the tanh would drop the tanh and stage 2's compression.
     - major
     - Not built. The tanh stays ahead of stage 3, and M3 gets the sweep's one-sided curve.
     - None yet. It is part of the model_amplitude miss (pending list).
   * - S5
     - A wiring budget judged against a wire-free schematic asks for almost no wire.
     - minor
     - Not built. The budget is 15 fF of wire at each of D1, D2 and XO.
     - None yet. It waits on F3 (pending list, with E5).
   * - U1
     - A reference ramping with VDD, or Cf high with ports low at ff_cold, slows full-range start-up
       past 3 us.
     - minor
     - The datasheet and README state both conditions.
     - No project run. The start-up testbenches turn the reference on first.
   * - U2
     - The mirror's 20 um fingers (XNB1, XNB2) reached 21 um from their row's only substrate tie,
       over LU.b's 20 um, at (23.63, 56) and (29.16, 56). The kit's deck in sign-off passed them.
     - major
     - The row placer draws a second tie over a row whose NMOS active reaches more than 15 um
       above its rail. Every part of each N+ area is now within 11.17 um of a tie (`make ties`
       in the CI run of commit 30c1d88).
     - `make ties`, run before extraction in CI, and the planted fault that leaves the tie out,
       which it must report.

Recorded runs of the neutralizer build
--------------------------------------

The sweeps outside CI are make targets. Each ran once on 2026-12-25 on the extracted core, on the
netlists of commit dd6724a.

- `make neutralizer-window`: the loop note's table. The estimate reads within 0.2 dB of loop_full
  at every corner. Full range 7.46 to 8.83 dB, economy 10.29 to 13.75 dB, stability 8.75 to
  11.83 dB over the four and the crossing corners.
- `make crossings`, each block's shortest testbench at the crossing corners:

  ============  =======  ================  ================  ===========  ============
  corner        process  full gain/rise    economy gain      stability    squarer duty
  ============  =======  ================  ================  ===========  ============
  ss_cold_high  ss, wcs  8.24 / -14.26 dB  10.29 dB          10.07 dB     49.7%
  ff_hot_low    ff, bcs  7.46 / -5.35 dB   13.75 / -22.61    9.44 dB      49.5%
  ss_hot_bcs    ss, bcs  8.16 / -6.11 dB   13.20 / -23.52    8.75 dB      49.1%
  ff_cold_wcs   ff, wcs  7.84 / -14.44 dB  11.03 dB          11.75 dB     49.7%
  ============  =======  ================  ================  ===========  ============

  Every row holds at every crossing corner, which none of the earlier builds did. bias_block
  settles in 0.24 to 0.43 us there. The plan's 8 dB and 14 dB gap are missed at ff_hot_low (gap
  12.8 dB) and the 8 dB at ff_cold_wcs (pending list).
- `make resonator-spread`, loop_full and loop_econ with Cf and both port capacitances 10% low
  and high: the full range reads 6.77 to 9.81 dB over the 16 cases (least at ff_cold with Cf and
  ports 10% high), rise_db -2.64 dB or less (ff_cold, Cf high and ports low), and economy 10.11
  to 13.42 dB.
- `make mismatch-300`, loop_full at ss_cold over 300 seeds: nominal 8.83 dB and -13.16 dB, least
  gain_db 7.93 dB (mean 8.83, sigma 0.35 dB), greatest rise_db -7.21 dB; two seeds print no
  rising crossing in the band.
- `make range-switch`, full range to economy at 4 us and back at 6 us with the 8.95 kOhm
  resonator: at tt XI went from 34.6 to 23.1 mV, settled in 0.26 us, and back to 34.6 mV in
  0.49 us; at ss_hot from 30.1 to 25.6 mV in 0.27 us and back in 0.48 us. Both ranges settle in
  both directions, which the build before the neutralizer did not at ss_hot.
- `make no-resonator`, the macro with the resonator removed, XN tied to XI and 0.1 pF on each
  port, 3 us from the supply ramp with a kick at 2 us: it oscillates at every corner in both
  ranges, at 48.6 and 47.5 MHz (full and economy) at tt, 7.5 and 6.9 MHz at ss_cold, 23.9 and
  20.5 MHz at ss_hot and 85.2 and 80.6 MHz at ff_cold, with 16 to 24 mV on XI. CLK toggles at
  31 to 342 MHz, up to five times the XI frequency, since XI is far from a sine. The records were
  read again with the cycle count of commit 2ff31c7, which first read the 7 MHz pulses at
  ss_cold as drift.
- `make kick`, kick_full at ss_cold: the amplitude after a kick above and below its final value
  (loop note, "Amplitude after a kick").

`make duty-mismatch`, `make econ-rx9k`, `make blocks`, `make loop-corners`, `make model-rx` and
`make model-supply` were not run again on the neutralizer build; their figures below and in the
model note are of the earlier build.

Recorded runs of the build before the neutralizer
-------------------------------------------------

The sweeps outside CI are make targets. Each ran once on 2026-12-25 on the extracted core. The
transient sweeps ran on the netlists of commit 847f053, before the start-up fix of the share
proportional to temperature (failure notes), and were not run again on the final netlists; the AC
sweeps were run again on the final netlists (netlists of commit ab8874b).

- `make mismatch-300`, loop_full at ss_cold, 300 seeds (netlists of commit ab8874b): nominal 6.09 dB and
  -2.74 dB, least gain_db 5.14 dB, greatest rise_db -1.66 dB (sigma 0.30 and 0.32 dB), so every seed
  grows and all stay above the 3 dB of loop_gain_mismatch, though not above 6 dB.
- `make duty-mismatch SEEDS=2` (847f053, ss_cold, nominal and 2 seeds): economy duty cycle 49.6 to
  50.3%, start-up 2.62 to 3.01 us (one seed over 3 us), supply current 1.43 to 1.49 mA. The full
  range did not settle within the record in any of the three runs (growth_us 1.88 to 2.41 us), so
  its duty cycle under mismatch has no figure.
- `make crossings` (netlists of commit ab8874b), each block's shortest testbench at the crossing corners:

  ============  =======  ===============  ===============  ==============  ===========
  corner        process  full gain/rise   economy          stability       stage 1 load
  ============  =======  ===============  ===============  ==============  ===========
  ss_cold_high  ss, wcs  5.22 / -3.67 dB  5.72 / -9.33 dB  5.54 dB         0.42 mA
  ff_hot_low    ff, bcs  none / +0.23 dB  10.52 / -9.85    8.60 dB         0.78 mA
  ss_hot_bcs    ss, bcs  5.51 / -1.04 dB  9.92 / -9.75     6.72 dB         0.74 mA
  ff_cold_wcs   ff, wcs  5.17 / -3.65 dB  6.45 / -10.27    7.51 dB         0.43 mA
  ============  =======  ===============  ===============  ==============  ===========

  ss_cold_high is 1.32 V and -20 C, ff_hot_low 1.08 V and 85 C, ss_hot_bcs 1.08 V and 85 C,
  ff_cold_wcs 1.32 V and -20 C. The blocks keep working at every crossing, but the rows are missed
  at three of them: the full range cannot grow at ff_hot_low (rising crossing above 0 dB), economy
  falls under 6 dB and the ring-mode margin under 6 dB at ss_cold_high, and the full range is
  under 6 dB at ss_cold_high, ss_hot_bcs and ff_cold_wcs. The compensation share that takes current
  at high supply and fast process acts with full strength at ss_cold_high, where the slow devices
  need the current. These cases are listed on the pending list, with three attempts on the
  compensation share that the failure notes record ("Crossing corners and the supply
  compensation"); none went in. squarer_block at the crossings
  (commit 847f053, same squarer netlist) toggled on every cycle with 30 mV on XI, duty cycle 49.1
  to 49.7%. bias_block settles within 0.24 to 0.43 us there (stage 1 load current in the table).

- `make range-switch` (847f053), full range to economy at 4 us and back at 6 us with the 8.95 kOhm
  resonator. At tt XI went from 37.9 mV to 20.8 mV, settling within 2% in 0.85 us, and back to
  37.9 mV in 0.34 us. At ss_hot the full range had not settled by 4 us (its envelope still grew by
  245% between the last two 0.2 us windows), economy kept growing (23.5 mV at 6 us), and after the
  return XI settled at 37.1 mV in 0.86 us. No spurious mode showed, unlike the first build.
- `make econ-rx9k` (847f053), economy with the full-range resonator (R8): it started at tt in
  1.53 us with 20.9 mV, just over the 20 mV floor, and had not settled within 4.5 us at ss_cold,
  ss_hot and ff_cold (growth_us 2.36, 1.25 and 0.42 us).
- `make blocks` (847f053): bias_block settles in 0.6 to 0.8 us at tt, ss_hot and ff_cold, but at
  ss_cold its stage currents were a quarter of tt, the late start that the failure notes describe
  (0.2 to 0.42 us at every corner after the fix, scratch copy). squarer_rest: no CLK edge at rest
  for 4 us nor with 1 mV on XI, at every corner. squarer_rail: rail-loop margin 13.6, 21.4, 14.3
  and 15.0 dB (tt, ss_cold, ss_hot, ff_cold). squarer_block: duty cycle 49.1 to 50.2% at 20 mV and
  48.6 to 49.5% at 300 mV on XI, XI load 8.8 to 11.8 fF, squarer current 0.07 to 0.33 mA.
- `make model-rx CORES=3` (commit 4a81277), the model fitted at each corner on the extracted core
  and run alone over Rx from 1 to 12 kOhm: both ranges hold every resonator from 2 to 12 kOhm at
  the four corners and start at 1 kOhm too, but the full range at tt does not start at 12 kOhm
  from a small kick, and its 1 kOhm amplitude has no figure within the 2 us record. At tt the
  transistors agree with the model within 0.3 % at 12 kOhm (full) and 5.4 % at 6 kOhm (economy);
  the 2 kOhm and 1 kOhm transistor records did not settle. Tables in the model note.
- `make model-supply CORES=4` (working copy between commits d153972 and ca6645f, 2 us transistor
  records), frequency against supply with a fit at each supply: the full range's transistors push
  by 487 to 922 ppm from 1.08 to 1.32 V and economy by 232 to 647 ppm at the four corners, and the
  model gives 63 to 77 % of each with the same sign. Tables in the model note.


Budget lines not kept
---------------------

The plan's budget table is a set of design targets, not limits. Where the neutralizer build departs
from it:

- The full range is 7.46 to 7.84 dB at ff_cold, ff_hot_low and ff_cold_wcs, under 8 dB, and the
  gap at ff_hot_low is 12.8 dB, under 14 dB (pending list).
- The neutralizer's gain is about 1.05, not 2 to 3, so that the drawn DN node stays fast (failure
  notes, "Neutralizer lag from the drawn DN node").
- The preamplifier's first pole stays near 0.4 to 0.5 GHz, not 0.8 to 1.5 GHz; the loop is
  re-centred by G0 (loop note, "Window with the feedthrough neutralizer").

Where the build before the neutralizer departed from it (CI run of commit ab8874b unless another
run is named):

- Stage currents are 0.63, 0.71 and 0.9 mA in the full range at 27 C (0.63, 0.47 and 0.45 mA in
  economy), not 0.4, 0.7 and 0.6 mA, to win back the 1.1 to 1.3 dB that the drawn wiring costs.
  The bias block draws about 0.3 mA with its two shares. Supply current at tt is 2.48 mA full and
  1.86 mA economy against limits of 3.2 and 2.0 mA.
- The full range sits at 6.07 dB and -2.21 dB at tt, low in its window, since at 6.5 dB and
  -1.4 dB it grew too slowly to settle within the record (failure notes). Its corner spread is
  about 1 dB, not 2, but the gap between the crossings is only 8.1 to 8.8 dB, so ss_hot and
  ff_cold read under 6 dB (pending list).
- Economy reads 7.1 to 8.5 dB, not 9 dB or more, since its stage 2 current is cut to meet 2.0 mA.
- The ring-mode margin at ss_cold is 6.41 dB, under the 7 dB line.
- The biases at ss_cold do not settle within 0.7 us (D5).
