Design review table
===================

One row for each finding of the design review of the architecture, and for the cases of the second review of the plan. A finding whose part is not built yet says so and has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R0
     - DFFHQNx1 at SS, 0.63 V, -40 C finds no operating point
     - high
     - every deck has ``.option klu rshunt=1e12``, and the decks now also power up from zero with ``uic``, because the supply fault's corner (SS, 0.77 V, -40 C) found no operating point even with the shunt
     - signoff running whole at wcs_cold in CI; ``tests/test_decks.py`` (the no-shunt case is a listed miss since the power-up change)
   * - R1
     - pass test with nothing to measure
     - high
     - constraint engine not built
     - pending ``own:arc:DFFHQNx1_ASAP7_75t_R/setup_hold``
   * - R2
     - failed measures and run errors
     - high
     - ``apcorner.spice.parse_output`` takes a non-zero exit, a failed transient, a stimulus warning or an unlisted failed measure as an error and caches nothing for it
     - ``tests/test_spice.py``
   * - R3
     - narrow pulses at 320 ps slew
     - high
     - pulse-width probes not built
     - pending ``own:arc:DFFHQNx1_ASAP7_75t_R/min_pulse_width``
   * - R4
     - CI budget
     - high
     - probes are counted by ``python -m apcorner.budget``
     - ``reports/ci-budget.md``
   * - R5
     - supply fault characterises the whole corner again
     - medium
     - ``make fault-supply`` characterises DFFHQNx1 alone from ``tests/cases/supply_fault_cells.txt``; ``apcorner lib`` refuses stale results
     - the ``supply_scaled_up`` fault in CI, caught by liberty conditions
   * - R6
     - constraint refinement
     - high
     - delay refinement is built (2.5% or 1 ps); constraint refinement and ``apcorner check`` are not
     - pending ``own:check:unseen_points``
   * - R7
     - release time
     - medium
     - make targets per cell and corner, resumed from the cache
     - pending ``own:budget:release_run``
   * - R8
     - preset and clear on DFFASRHQNx1
     - high
     - cell not described yet
     - pending ``own:cell:DFFASRHQNx1_ASAP7_75t_SL``
   * - R9
     - dfflibmap with QN-only flops
     - high
     - mapping flow not built
     - pending ``own:flow:yosys_bank``
   * - R10
     - rise and fall swap within tolerance at light loads
     - medium
     - the patch swaps both delay and transition tables
     - the ``swap_rise_fall`` fault in CI, caught at tt (259.4 ps in ngspice against 235.1 ps in the table, run of 2026-12-22); a catch at wcs_cold was not read from report.json yet
   * - R11 to R13
     - timed path
     - high
     - not built
     - pending ``own:flow:sta_path``
   * - R14
     - inversion crossing pairing
     - high
     - not built
     - pending ``own:study:invert``
   * - S1
     - min_pulse_width ignores the output during the pulse; a clock gate's lost pulse passes
     - high
     - rule: a high pulse's own leading edge must give an output delay within 10% of relaxed; a clock gate needs a full-swing GCLK pulse of at least 90% of the CLK pulse; not built
     - pending ``own:rule:mpw_leading_edge``, ``own:rule:icg_gclk_pulse``
   * - S2
     - clock gate hold cannot see a false pulse when the enable rises
     - high
     - rule: split by edge; enable rising requires GCLK low through the high phase with a glitch under 10%; not built
     - pending ``own:rule:icg_hold_enable_rise``
   * - S3
     - scan-enable constraints cover one data case an edge
     - high
     - rule: measure D=0 SI=1 and D=1 SI=0 for each SE edge and keep the worse; not built
     - pending ``own:rule:scan_enable_both_cases``
