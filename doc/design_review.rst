Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of
cases came from another reading of the plan and the specification. Each finding below has its
failing case, its severity, what was done and the bench or run that covers it. Status is at the
first transistor-level build of the whole macro, on the schematic netlist with estimated wire
loads. Corner figures are from the sign-off run of the CI run of commit 72edb93 (2026-12-25), and
gains, poles and node resistances from the preamp testbench at tt, unless another run is named.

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
     - Pushing runs at tt only, as one record with a supply step in place of two start-ups.
       Mismatch and the two planted faults aim at the AC loop testbench. The transient benches run
       4.5 us records with trapezoidal integration and a 25 ps step: a start-up record at tt took
       4.0 minutes and the pushing record 4.2 minutes, two runs at a time (signoff sim,
       2026-12-25). The CI run of commit 72edb93 took 656 s of wall time on 8 cores, every
       transient run between 3.7 and 5.7 minutes (run.log times of that run).
     - The wall time printed by .ci/run, recorded in the README.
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
       start_full transient at ff_cold does not start. The case is kept as a planted fault of the
       sign-off configuration: the stage 2 diode with its width's digits swapped reads 10.5 dB at
       the falling crossing and +1.7 dB at the rising one at ss_cold (a single loop_full run of
       the patched copy), and must fail loop_gain_mismatch, which it does in the CI run.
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

Budget lines not kept
---------------------

The plan's budget table is a set of design targets, not limits. Where the circuit departs from it:

- Stage 2 runs at 0.7 mA, not 0.5 mA, to keep the D2 node fast (sizing comment in the amplifier
  netlist; the second pole sits near 1.9 GHz in the loop analysis note's node table).
- The full range sits at 6.27 dB and -1.98 dB at tt, not 7.2 and -1.2 dB, since growth was too slow
  near the top of the window (failure notes). The economy range reads 12.2 dB, not 14 dB (C3).
- Supply current at tt is 2.08 mA in the full range and 1.76 mA in economy, against design targets
  of 2.0 and 1.6 mA and limits of 3.2 and 2.0 mA (start_full and start_econ, CI run of commit
  72edb93).
- The worst start-up is 2.34 us in economy (ss_cold), inside the 2.4 us line, but the full range
  does not start within the record at ss_cold or ff_cold (pending list).

Cases not yet covered
---------------------

- Duty cycle under mismatch was not simulated. The squarer is now AC coupled stage by stage, and a
  5 mV offset at its only DC-coupled stage moved the duty cycle by less than 0.6 points at 20 mV
  on XI (squarer_block, single runs with a deliberate offset in a scratch copy).
- The crossings of slow and cold, fast and hot at low supply, and passives against transistors have
  not been run for any block.
