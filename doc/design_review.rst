Design review findings
======================

We keep here every finding on the plan of the converter, with the test or run that covers it. Findings R1 to R6 come from the design review of the first plan, where each was shown on worked cases at the worst corner. Findings S1 to S3 come from a second review of the plan, which was done by reading only. We judged each of them by reading the plan as it stands, and each holds for it. Findings F1 to F9 come from the review of the phase driver's plan and its benches before the cell was drawn. The reviewer drew a schematic of the cell from the plan, drove a schematic power stage with it, and showed each finding on runs at the worst corner. Findings C1 to C7 come from the review of the clock-current cut before it was drawn. The reviewer had the plan, the issue and the proposed change (EN gated in the delay, chains tapered by 16, both clamp pairs halved, drive lines and tracks of opposite edges apart), built the changed schematic with the project's generator, extracted its layout again, and showed each finding on runs at the worst corner.

A cover marked *open* does not exist yet. Each finding with an open cover has its own row ``review:table:NAME`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The averaged model had no output capacitor. The flying capacitor is tied to VOUT in both phases, so the measured ``R_SSL`` is lower than ``m / (fs * C)`` by ``Co / (Co + C)``, 30 to 40 % at 12.5 MHz with a small Co.
     - blocks the release
     - Co of at least 5 C under the MIM array, as an optimiser constraint. The tool applies and prints the factor. Only the front end and Metal1 under the array.
     - ``test_no_lower_metal_under_mim``, with the planted fault ``metal3_under_array`` caught by ``test_metal3_under_array_is_caught``. ``test_output_capacitor_by_simulation`` holds Co at 6.44 C at ss_hot for the test case's sizes. ``test_output_factor_against_exact`` holds the factor against the exact solver at Co of 1, 5 and 20 times C. The ``rout_low`` row holds the measured Rout of the extracted pair at 12.5 MHz against the tool at the three corners.
   * - R2
     - The boosted gates swing only k times the supply. Priced at full drive, SW_TOP and SW_BOT were 40 to 60 % stronger than real at ss_hot, which overstated Vout and broke the high-frequency Rout row.
     - breaks ``rout.err_high_pct`` at ss_hot
     - Device table on a grid of gate drive and source voltage, rounded toward higher resistance, off-grid requests an error. Coupling ratio in the optimiser with k of at least 0.9 at bcs.
     - ``test_between_grid_points_takes_higher_resistance`` and ``test_off_grid_fails`` on the device lookup. The sizing tool looks up the true swing, so between grid points the resistance takes its neighbour of lower drive and the charge its neighbour of higher drive, and it holds the swing of at least 0.9 at every corner of the device table. The gap bench's ``swing`` row (three corners) and ``swing_mismatch`` row (20 samples at tt) measure the swing on the extracted pair, and the three Rout rows hold the tool's prediction at the measured swing.
   * - R3
     - The clock-current budget did not close at ff_cold. Gate charge, chains tapered by 4, crowbar and the ring gave 58.8 uA at 50 MHz and 61 to 64 uA at the 55 MHz that a 10 % code step allowed.
     - breaks ``conv.iclk_ua`` at ff_cold
     - Current evaluated at ff_cold, 1.26 V and 51 MHz from characterised charge. Final stages tapered by 6 to 8. A six-bit code on an offset current, with a code step of at most 2 %.
     - ``test_clock_current_against_chain_transient`` holds the tool's current model within 15 % of ngspice driving the plain switch gates through tapered chains, and ``test_boosted_clock_current_against_chain_transient`` holds it within 4 % for SW_TOP driven through its coupling capacitor and clamp pair, once the gate charge measured in the same run replaces the table's. ``test_clock_current_against_hand_sum`` holds the whole figure at ff_cold within 1 % of a hand sum. Open: the ``conv.iclk_ua`` row and the osc bench's code-step figure.
   * - R4
     - The halved-capacitance fault could pass at 176 pF of flying capacitance, because the old objective spent spare area on capacitance and the square-root model hid the loss near the corner frequency.
     - blocks the release
     - Least area at stated margins, with the Vout margin from an exact solver. The tool reports the halved-capacitance Vout at ss_hot. A miss is listed, never hidden by shrinking the design.
     - ``dartpump size`` gives the least halved-capacitance output over the corners at 51 MHz and its catch margin, and ``test_halved_output_against_exact_solver`` holds it against a halved design built by hand, with a caught and a missed case. Open: the ``halved_flying_cap`` fault.
   * - R5
     - The osc bench swept every code at every corner and sample, which took about 67 minutes of wall time on two cores against the limit of 60.
     - blocks the release
     - Mismatch samples at the bottom and top codes only, binary search for the 50 MHz code, short frequency probes, the full sweep outside CI.
     - ``.ci/run`` prints its wall time, and ``doc/signoff_time.md`` holds the timed first whole run of release step 1. Open: the timed run at release step 5.
   * - R6
     - Enumerating whole labelled two-phase networks would take about ten days at three floating capacitors.
     - blocks the release if run in CI
     - Single-phase patterns reduced to constraint spaces, duplicates removed, pairs intersected. One and two capacitors in the tests, three and four as a recorded run.
     - ``test_one_capacitor_against_table`` and ``test_two_capacitors_against_table`` against the table as extracted into ``tests/fixtures``, and the recorded run for three and four capacitors in ``doc/ratios.md``.
   * - S1
     - With the clock stopped by EN under load at ff_cold, G_TOP floats near VOUT + 0.92 VDD while the load takes VOUT to zero, which leaves about 1.7 V across the 1.2 V gate oxide of SW_TOP. Stopped in the other phase, the clamp node of the pair is left high in the same way.
     - breaks the rule that no oxide sees more than the supply
     - EN goes to the phase driver, which holds both boosted gates at VOUT and SW_IN off while EN is low.
     - The enoff bench stops EN and the clock in each phase under a resistive load at the three corners, and its ``oxide`` row holds every gate oxide of the power stage and the boosted block at or below 1.32 V while VOUT runs down.
   * - S2
     - The osc bench prints zero when it finds no oscillation, and ``osc.fmin_mhz`` only asks for at most 50 MHz. A ring that stalls at its bottom codes passes that row, and so does a stalled mismatch sample.
     - a broken ring passes a row
     - The bench prints a frequency far above 50 MHz for ``osc.fmin_mhz`` when the bottom code shows no valid oscillation, and keeps zero for ``osc.fmax_mhz``.
     - Open: the osc bench with a stalled-ring case. The rule is in ``doc/later_cells.md``.
   * - S3
     - The gap bench holds only the phase driver, so the final stages drive almost no load. Edges are too fast, the gap reads high by about 50 ps at ss_hot, and the boosted swing reads near the full supply.
     - ``gap.gap_min_ps`` can pass wrongly
     - The gap bench holds the extracted power stage on all four gates at 1 mA load, for the corners and the mismatch samples.
     - The gap bench holds the extracted pair at 1 mA. Its rows are the specification's ``gap`` on the 20 tt samples, ``gap_corners`` at the three corners and ``gap_fast`` on 20 samples at ff_cold.
   * - F1
     - The gap row draws its mismatch samples at tt only. The fast corner has the least gap, and with the planned delay its own samples read 93.2 ps at worst, 9 of 20 below 100 ps, while the tt samples read at least 140.6 ps.
     - breaks ``gap.gap_min_ps`` while CI passes
     - The delay is sized on the drawn cell after extraction, two inverters of L 0.25 um on each side, which give 217 ps at ff_cold in the CI job of commit e7b30a4. Our own row draws 20 samples at ff_cold as well.
     - ``gap_fast`` (20 samples at ff_cold) and ``gap_corners`` (the three corners).
   * - F2
     - The chains and the switches' thresholds take 38 to 57 ps of the gap at ff_cold. Moving every threshold by 100 mV moves the gap by 19 ps, and a gap read at half supply is 40 to 50 ps too large.
     - a gap sized at the logic reads high
     - The gap is read at each switch's own threshold, 100 nA W/L at 50 mV at its own source and bulk, from the device table, the boosted switches at the average VOUT. The tool takes the gap of the drawn cell, measured so, from ``data/driver.json``.
     - ``test_gap_on_each_transition`` and ``test_gate_referred_to_instantaneous_vout`` on hand-built waveforms, and the gap rows.
   * - F3
     - The load behind a coupling capacitor is largest at the fast corner. With low MIM capacitance (ff_cold_bcs) and the plate and wiring on the gate, the swing fell to 0.888 to 0.892 against the rule of 0.9.
     - breaks the swing rule at a crossing
     - The Metal5 plate of each coupling capacitor is on the chain side. The tool reads the load at each boosted gate from the swing measured on the drawn pair at every corner of the device table, which raised the coupling ratio from 13 to 14. The drawn pair then gives 0.902 at ff_cold_bcs in the driver table committed at e7b30a4.
     - The ``swing`` and ``swing_mismatch`` rows at the specification's corners, and ``test_sizer_reproduces_each_measured_swing`` on the tool's use of the table. Open: the swing row at the ff_cold_bcs crossing, which runs with the crossings.
   * - F4
     - With EN low the rest state does not follow VOUT down, and when EN rises G_TOP is boosted from where it was left. SW_TOP and the top clamps saw 1.65 V for 19.5 ns at ff_cold.
     - breaks the 1.32 V oxide limit
     - Rest switches hold both boosted nodes of each pair at VOUT while EN is low, NMOS for the top pair and PMOS in the VOUT well for the bottom pair, and the complement chains are gated by EN. Every coupling capacitor then sits at its rest charge when EN rises.
     - The enoff bench starts EN and the clock again after VOUT is below 50 mV, in both stop phases, and its ``restart_block`` row holds the boosted block at or below 1.32 V over the next 150 ns.
   * - F5
     - Started from zero with EN high, the chain outputs kick G_BOT and G_BOTB about 1 V above the VOUT well, and on the first phase 2 edge the bottom clamp pair sees 1.56 V for 1.1 ns at ff_cold.
     - risk to the oxide limit at start-up
     - The conv bench starts with EN low, so that the rest state of F4 sets every coupling capacitor first.
     - Open: the oxide figure over the conv bench's start, with the top level.
   * - F6
     - Every start from VOUT at zero draws an inrush through the power stage. SW_GND pulls CB below ground under a full gate, and SW_BOT sees VOUT less the boosted swing on a bottom plate above VOUT. In the CI job of commit e7b30a4, after EN rises on the drawn pair the greatest oxide voltage is 1.52 V at ff_cold (SW_GND, gate to drain), 1.44 V at tt and 1.35 V at ss_hot (SW_BOT, gate to drain).
     - breaks the 1.32 V oxide limit at each start
     - Open: a soft start that limits the inrush is not designed.
     - The ``restart`` row prints the figure over the 150 ns after EN rises, and stands in ``signoff/pending`` with it.
   * - F7
     - A clamp pair whose complement swings less than about 0.5 of the supply can latch and leave its gate 0.2 to 0.5 V off VOUT, with SW_TOP half on. Neither swing row sees it, because the peak-to-peak swing stays above 0.9.
     - a latched clamp passes the swing rows
     - The gap bench starts each boosted node 300 mV off, G_TOP and its complement above VOUT and G_BOT and its complement below, and reads the off level against the instantaneous VOUT after two periods. It also reads the complement swing.
     - The ``off_level`` row (at most 50 mV) and the ``complement_swing`` row (at least 0.7) at the three corners. Open: the same start at the ss_cold crossing.
   * - F8
     - A gap measure that pairs each off edge with the next on edge of its partner reads 19.5 ns for an overlap, and one that takes the least over the pairs it found passes a gate with no edge.
     - the no-overlap fault passes ``gap.gap_min_ps``
     - Edges are paired by the clock edge that causes them, an overlap reads negative, and each gate must cross its threshold exactly once in each transition or the measure fails.
     - ``test_overlap_reads_negative`` and ``test_broken_transition_refused``, and the ``no_nonoverlap_delay`` fault.
   * - F9
     - In the reviewer's cell the EN gating of the phase logic alone brought the rest state, so a fault that removes only the gating of the clamps is not caught.
     - the EN fault can pass
     - The fault takes out every route by which EN reaches the boosted drive: the phase logic's NANDs, the gated complement chains and the rest switches.
     - The ``no_en_rest`` fault, which fails the ``oxide`` row.
   * - C1
     - With the four changes the extracted driver drew 58.08 uA at ff_cold and 51 MHz against the 53 uA left for it. On the schematic the taper saved 5.27 uA, the halved clamps 0.84 uA and the EN gating 0.33 uA.
     - breaks ``gap.driver_ua`` at ff_cold
     - Re-size the converter with the measured price, and drop the EN gating.
     - The ``driver_budget`` row at ff_cold (52.35 uA after the re-size to 137 pF) and the ``driver_model`` row at three corners. The rounds are in ``doc/sizing.md``.
   * - C2
     - With EN gating the delay's last NAND, D1 is left floating low when EN falls in phase 1 and EN's 5.1 fF of wire pushes it to about -0.23 V. The enoff bench read 1.492 V at ff_cold for the ``oxide`` row (1.410 V before) and 1.531 V for ``restart_block`` (1.467 V), and the ``oxide`` row failed at ss_hot too.
     - worsens ``enoff.oxide_v`` and ``enoff.restart_block_v``
     - Revert the EN gating to the clock inputs, or gate EN in the cross-coupled gates as a NAND3.
     - Reverted. The enoff bench now reads 1.390 V and 1.421 V at ff_cold and 1.264 and 1.278 V at ss_hot. Both rows stay pending for the EN coupling that is left.
   * - C3
     - With EN gating the delay's last NAND, EN rising 10 ps after a clock edge gave a 112 ps runt on D2 overlapping D1 falling, with both at or below 0.753 V at ff_cold, and a first phase as short as 17 ps. The chains filtered the runts, and no opposite pair of switches came within 282 mV of conducting.
     - thin margin
     - As for C2.
     - Reverted with C2. The base delay never let D1 and D2 both dip below 1.173 V in the reviewer's sweep.
   * - C4
     - With the NMOS clamp pair halved, G_TOP was still 10.5 mV off at ss_cold after a start 300 mV off (0.95 mV before) and 78.9 mV off after 400 mV, and the complement swing fell below 0.7 on 4 of 20 samples at ss_cold and on 2 of 20 at ss_hot (least 0.6956).
     - breaks ``gap.complement_min`` on samples
     - Keep the NMOS pair at 2.0 and 0.5 um and enlarge the top complement capacitor.
     - The NMOS pair is back at 2.0 and 0.5 um, and only the PMOS pair is halved. With the pair restored a run of 20 samples at ss_hot still read 0.693, so both complement capacitors are sized for 10 fF of wiring at their nodes (6.165 and 6.325 um). The new ``complement_swing_mismatch`` row holds 20 samples at ss_hot.
   * - C5
     - The spare tracks left CLK to CLKB at 2.48 fF, EN to D1 and D2 at 5.10 and 3.75 fF, and added CLK to D2 at 3.34 fF, because the couplings sat in wire pieces beside the gates. The gap bench read 1.400 V at ff_cold on the NMOS gated by CLKB.
     - breaks ``gap.oxide_v``
     - Find the wire pieces and route them apart or shield them.
     - The logic row is placed again so that CLKB runs straight into the gate beside it and a wider space keeps CLK's riser from D1 and D2. CLK to CLKB fell to 0.28 fF and CLK to D2 to 0.48 fF. The running oxide then moved to DL1_0 (1.338 V at ff_cold), which the slower rise of the cross-coupled NANDs brought to 1.310 V. The ``oxide_running`` rows hold it at three corners and on 20 samples at ff_cold (at most 1.319 V). Open: EN to D1 and D2 (3.8 and 3.2 fF, not yet located in the layout) remain, and the ``oxide`` and ``restart_block`` rows stand pending with their figures.
   * - C6
     - The gap on the schematic was 51.4 ps at ff_cold (100.5 ps before), because the slower G_IN edge of taper 16 turns SW_IN off late, and the extracted gap leans on the wire capacitance of the non-overlap loop.
     - thin margin
     - Run the 20 ff_cold samples again on the redrawn cell.
     - The ``gap_fast`` row on 20 samples at ff_cold, whose least is in ``doc/phase_driver.md``.
   * - C7
     - The nets of the delay NAND's stack fell into no class of the oxide scan and were reported as "other".
     - cosmetic
     - Add the pattern to the logic class.
     - The delay NAND is gone with C2, so its nets no longer exist.
