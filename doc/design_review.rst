Design review findings
======================

We keep here every finding on the plan of the converter, with the test or run that covers it. Findings R1 to R6 come from the design review of the first plan, where each was shown on worked cases at the worst corner. Findings S1 to S3 come from a second review of the plan, which was done by reading only. We judged each of them by reading the plan as it stands, and each holds for it. The cells they concern are not built yet, so none of them could be simulated.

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
     - ``test_no_lower_metal_under_mim``, with the planted fault ``metal3_under_array`` caught by ``test_metal3_under_array_is_caught``. ``test_output_capacitor_by_simulation`` holds Co at 6.44 C at ss_hot for the test case's sizes. ``test_output_factor_against_exact`` holds the factor against the exact solver at Co of 1, 5 and 20 times C. Open: the ``rout.err_low_pct`` row.
   * - R2
     - The boosted gates swing only k times the supply. Priced at full drive, SW_TOP and SW_BOT were 40 to 60 % stronger than real at ss_hot, which overstated Vout and broke the high-frequency Rout row.
     - breaks ``rout.err_high_pct`` at ss_hot
     - Device table on a grid of gate drive and source voltage, rounded toward higher resistance, off-grid requests an error. Coupling ratio in the optimiser with k of at least 0.9 at bcs.
     - ``test_between_grid_points_takes_higher_resistance`` and ``test_off_grid_fails`` on the device lookup. The sizing tool looks up the true swing, so between grid points the resistance takes its neighbour of lower drive and the charge its neighbour of higher drive, and it holds the swing of at least 0.9 at every corner of the device table. Open: the gap bench's swing figure and the Rout rows.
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
     - Open: a loaded EN-off run that checks every gate voltage. The rule is in ``doc/later_cells.md``.
   * - S2
     - The osc bench prints zero when it finds no oscillation, and ``osc.fmin_mhz`` only asks for at most 50 MHz. A ring that stalls at its bottom codes passes that row, and so does a stalled mismatch sample.
     - a broken ring passes a row
     - The bench prints a frequency far above 50 MHz for ``osc.fmin_mhz`` when the bottom code shows no valid oscillation, and keeps zero for ``osc.fmax_mhz``.
     - Open: the osc bench with a stalled-ring case. The rule is in ``doc/later_cells.md``.
   * - S3
     - The gap bench holds only the phase driver, so the final stages drive almost no load. Edges are too fast, the gap reads high by about 50 ps at ss_hot, and the boosted swing reads near the full supply.
     - ``gap.gap_min_ps`` can pass wrongly
     - The gap bench holds the extracted power stage on all four gates at 1 mA load, for the corners and the mismatch samples.
     - Open: the gap bench so built. The rule is in ``doc/later_cells.md``.
