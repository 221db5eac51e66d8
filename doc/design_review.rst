Design review table
===================

One row for each finding of the design review of the architecture, for the cases of the second review of the plan, for the findings of its third, fourth and fifth rounds, for the input histories of the constraint probes (H1) and for the wait after the flop's state pulse (W1). A finding whose part is not built yet says so and has a row in ``signoff/pending``.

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
     - every deck has ``.option klu rshunt=1e12``. Every product deck starts from the cell's steady state, an operating point found by a deck of its own with the storage nodes held at the stored bit (``apcorner.steady``; "apcorner architecture", section Running ngspice), so the product's decks solve an operating point at every corner again, the supply fault's corner (SS, 0.77 V, -40 C) included
     - ``tests/test_decks.py::test_cold_slow_operating_point_needs_the_shunt`` runs ``tests/cases/operating_point.sp.j2``, a deck that solves a true operating point at wcs_cold (no ``uic``). With ``klu`` alone ngspice exits 1 after gmin and source stepping fail, and with ``klu rshunt=1e12`` it solves QN at a rail. signoff also runs whole at wcs_cold in CI
   * - R1
     - pass test with nothing to measure
     - high
     - every constraint arc of a cell description names its class, and ``apcorner.measure.passtest.judge`` applies that class's test: flop setup, flop hold, flop pulse width (high and low), and for the clock gate the enabling edge, the disabling edge, hold with the enable falling, hold with the enable rising and the high and low pulse widths. The enabling edge needs a GCLK pulse, the disabling edge needs GCLK low with its glitch under 10% of the supply, so "no edge" is never a pass by itself. The latch and removal classes come with their cells and stand in ``signoff/pending``
     - ``tests/test_constraint.py::test_judge_passes_and_fails`` and ``test_judge_refuses_an_unwritten_state`` for each flop class, and ``tests/test_gate.py::test_judge_passes_and_fails``, ``test_judge_refuses_a_missing_measure``, ``test_judge_refuses_a_garbled_measure`` and ``test_judge_refuses_an_unwritten_state`` for each clock-gate class; ``tests/test_constraint_decks.py::test_pass_test`` and ``tests/test_gate.py::test_pass_test`` run a passing probe, a failing probe and a broken deck of each class in ngspice; ``tests/test_constraint_decks.py::test_bisection_against_a_sweep`` (one flop setup and one hold value) and ``tests/test_gate.py::test_bisection_against_a_sweep`` (one ENA setup and one SE hold value) compare the bisection with a sweep of separations in 0.25 ps steps (the second simulation); signoff's ``arcs`` simulates the setup, hold and pulse-width tables in CI, except the clock gate's high pulse width, which it notes it cannot show (pending ``own:signoff:ICGx1_ASAP7_75t_R/pulse_high``)
   * - R2
     - failed measures and run errors
     - high
     - ``apcorner.spice.parse_output`` takes a non-zero exit, a failed transient, a stimulus warning or an unlisted failed measure as an error and caches nothing for it. A cache hit goes through the same measure rules. The pass tests read only strobes and MIN/MAX windows, and each probe deck lists the crossings that a failing probe loses. A figure read from a run whose measure is missing raises ``ApcornerError`` naming the deck and the measure. A probe whose transient stops with "timestep too small" runs again at 1 ps and then 0.5 ps, is listed under ``smaller_step_runs`` in the results, and is an error only when every run stops
     - ``tests/test_spice.py``, ``tests/test_delay.py::test_missing_measure``, ``tests/test_capacitance.py``, ``tests/test_constraint.py::test_judge_refuses_a_missing_measure``, ``tests/test_constraint_decks.py::test_pass_test`` (a failing probe comes back with its lost crossings, a garbled deck raises), ``test_cache_hit_keeps_the_missing_measure_rule``, ``test_pwl_times_out_of_order_raise``, ``test_stopped_probe_runs_again_at_a_smaller_step`` and ``test_stopped_probe_without_smaller_steps_fails`` (on ``tests/cases/pulse_timestep_stop.sp``, a probe that stopped CI)
   * - R3
     - narrow pulses at 320 ps slew
     - high
     - ``apcorner.decks.pulse_points`` draws a pulse narrower than its ramps as a triangle at the table's edge rate with strictly rising PWL points, and refuses a width under 1 ps; the pulse-width bisection's low end stays at or above 1 ps
     - ``tests/test_constraint_decks.py::test_narrow_pulse_is_a_triangle_at_the_edge_rate`` (points from a hand calculation at 320 ps slew), ``test_wide_pulse_is_a_trapezoid`` (5 ps slew), ``test_pulse_deck_width_at_half_swing``, ``test_drawn_narrow_pulse_simulates_to_its_width`` (a second simulation of the drawn source), ``test_pulse_width_floor``, ``tests/test_constraint.py::test_bisect_floor``; signoff's pulse-width items in CI
   * - R4
     - CI budget
     - high
     - a search on the probe's margin from brackets of twice the guess error seen so far in the row (1 to 5 ps each way; doc/constraints.rst, section Search), a 0.25 ps stop, probe windows sized to their own ramps and the relaxed reach, and an initial state from a pulse with 5 ps edges. ``python -m apcorner.budget`` writes the probes, simulated runs, workers and seconds of one run from its results records, with the probes a point of every constraint table, and ``.ci/run`` adds the whole run's time and, from the phase marks that it writes into ``build/ci-times.txt``, the minutes of each row of the CI budget table in "apcorner architecture", section CI
     - ``reports/ci-budget.md``, from ``bash .ci/run`` on a clean clone of commit 7affd7e bound to 2 cores on 2026-12-24: 46.8 minutes for ``make test``, ``make ci JOBS=2`` (DFFHQNx1, DHLx2 and ICGx1 at both corners, ``apcorner check``, the Yosys clock-gate mapping and register bank, the timed path in 27.2 s and ``apcorner invert``) and ``signoff run signoff/ci.toml``, and 7100 probes for the 1387 constraint points of both corners (5.12 a point with the refinement midpoints). The clean-clone run of 31493ef, before the bank and the timed path, had taken 40.1 minutes with the same probes, and the one of 228d142 (the same path but for its report's header) 43.4 minutes. The clean-clone run of bdc63dc, with bisection, had taken 45.8 minutes and 15410 probes for 1386 points (11.12 a point). The clean-clone run of 3899231 (2026-12-23, the same probes) took 47.7 minutes to its budget report while ``make release JOBS=6`` ran on the machine's other six cores; that budget is not committed. ``tests/test_budget.py`` tests the report
   * - R5
     - supply fault characterises the whole corner again
     - medium
     - ``make fault-supply`` characterises DFFHQNx1 alone from ``tests/cases/supply_fault_cells.txt``; ``apcorner lib`` refuses stale results
     - the ``supply_scaled_up`` fault in CI, caught by liberty conditions
   * - R6
     - constraint refinement
     - high
     - ``apcorner.measure.constraint.refine`` searches only the midpoints where a parabola through the neighbours predicts a miss over 0.5 ps, adds a midpoint to the index where the bilinear value misses it by more than 1 ps, and runs at most two passes. ``apcorner check`` then simulates every table at points that it never used and holds constraints to 2 ps
     - ``apcorner check`` on both sample libraries in ``make ci``, which fails when a point misses (``reports/check.md`` names the run and gives the worst point and a histogram of each arc class); ``tests/test_constraint.py::test_selected_midpoints_of_a_flat_table``, ``test_selected_midpoints_follow_the_curved_axis``, ``test_refine_leaves_a_straight_table``, ``test_refine_joins_rows_of_a_curved_table``, ``test_lookup_bilinear`` (off the grid in both axes and in the last interval, all corners distinct) and ``test_lookup_linear``; ``tests/test_check.py``
   * - R7
     - release time
     - medium
     - make targets per cell and corner, each ngspice run cached by its content, so an interrupted ``make release`` resumes where it stopped; ``python -m apcorner.budget`` writes the probes, simulated runs, seconds, workers and cores of the release run per corner
     - ``reports/release-budget.md``, from ``make release JOBS=5`` on a clean clone of aedbef5 resumed at 19ad7bb (2026-12-24), which read all 29514 probes of ``apcorner sim`` from the cache of the same clone's first run: ``make release JOBS=6`` bound to 6 cores, 28298 probes simulated in 2542 s of ``apcorner sim`` wall time for the three release cells at seven corners, stopped after 88 minutes when the second simulation missed, and resumed in 37 minutes with the trials, ``apcorner check``, the second simulation, the bank, the path and signoff. Before, ``make release JOBS=6`` on a clean clone of 3899231 (2026-12-23) took 29278 probes, 28153 simulated, in 1554.9 s. ``tests/test_budget.py`` tests the per-corner lines
   * - R8
     - preset and clear on DFFASRHQNx1
     - high
     - cell not described yet
     - pending ``own:cell:DFFASRHQNx1_ASAP7_75t_SL``
   * - R9
     - dfflibmap with QN-only flops
     - high
     - ``python -m apcorner.bank`` maps the eight-bit clock-gated register of ``tests/cases/clock_gated_bank.v`` with ``clockgate`` and ``dfflibmap`` on the written library and ``abc`` on the kit's INVBUF library of the same flavour and process, and passes only when the eight flops and the clock gate are cells of the written library, every other instance is an INVBUF cell, no ``$`` cell remains and OpenSTA links the netlist with no warning. ABC in Yosys 0.69 refuses INVBUF alone ("Library with only 2 cell classes cannot be used."), so abc also reads the kit's SIMPLE library, and the judge admits none of its cells (doc/clock_gate.rst, section Bank check)
     - ``tests/test_bank.py`` (both CI samples pass; a library without the clock-gate attributes, a library without a flop, a generic or foreign cell, a wrong flop count or clock, a Yosys or OpenSTA warning, an unparsed OpenSTA line, a missing tool, file or kit library and a crashing Yosys each fail), and the bank check on both CI libraries in ``make ci`` and on every corner's library in ``make release``
   * - R10
     - rise and fall swap within tolerance at light loads
     - medium
     - the patch swaps both delay and transition tables
     - the ``swap_rise_fall`` fault in CI, caught at both corners; the sampled points are in the section below
   * - R11
     - the path's SDC has no propagated clock, so OpenSTA takes the capture clock arrival through the ICG as 0
     - high
     - ``sta/timed_path.tcl`` sets ``set_propagated_clock [all_clocks]`` and a 30 ps input slew on ``clk``; ENA and SE are netlist constants (doc/timed_path.rst)
     - ``tests/test_path.py::test_capture_clock_arrival_is_the_clock_gate_table_at_the_capture_pin`` recomputes the capture clock arrival from the ICGx1 CLK to GCLK ``cell_rise`` table at the capture CLK pin's capacitance and the 30 ps slew, with the test's own interpolation (``test_hand_interpolation``), and holds OpenSTA's figure to it within 0.5 ps; the clock arrival row of ``python -m apcorner.path`` in ``make ci`` holds it to ngspice within 10%
   * - R12
     - a least period found with a 50% duty clock is set by min_pulse_width, which OpenSTA's least period does not look at
     - high
     - the clock runs at a relaxed period whose phases are each 1.5 times the flop's largest ``min_pulse_width``; the launch clock is a second source shifted ahead of the capture edge, and that interval is bisected to 0.25 ps with the flop's setup pass test on the capture flop; OpenSTA's figure is the period less the setup slack
     - the path run in ``make ci`` (``python -m apcorner.path build/asap7_wcs_cold.lib``; ``reports/path.md`` from ``bash .ci/run`` on a clean clone of 7affd7e, 2026-12-24: least interval 71.03 ps against 70.31 ps, +1.02%), ``tests/test_path.py::test_relaxed_period_gives_each_phase_one_and_a_half_widths``, ``test_launch_clock_is_the_capture_clock_shifted_by_the_interval`` and ``test_probe_passes_at_a_relaxed_interval_and_fails_short_of_the_launch_delay``
   * - R13
     - required time and slack hide a wrong setup, and the setup inside the path was never measured in ngspice
     - high
     - the 10% bound holds for both arrivals and the least interval, and the setup inside the path (interval less the launch delay plus the clock arrival) is held to 2 ps of the library's; required time and slack are not compared as ratios
     - the path run in ``make ci``, ``tests/test_path.py::test_compare_takes_each_figure_and_edge`` (a setup 2.7 ps off beside an interval within 10% fails), ``test_ratio_bound_is_inclusive_and_just_past_fails_on_either_side`` and ``test_setup_bound_is_inclusive_and_just_past_fails_on_either_side``
   * - R14
     - inversion crossing pairing
     - high
     - ``apcorner invert`` keeps each arc's edges apart (a cold rise is only compared with a hot rise), bisects each crossing on the supply until the bracket is under 5 mV and the delays agree within 2%, and fails after 8 runs
     - ``tests/test_invert.py``: the crossing finder, the confirmation limits and the label on stored values; an independent deck in ``tests/cases/`` that measures DHLx2 D to Q with edge-explicit measures at 0.45 V and both temperatures and must match the sweep within 1 ps (and must not match the swapped pairing); one crossing recomputed by a hand calculation; the ``invert_min_max`` fault in CI, caught by the project's label tests; ``reports/invert.md`` from the CI run
   * - S1
     - min_pulse_width ignores the output during the pulse; a clock gate's lost pulse passes
     - high
     - a high pulse's own leading edge must give an output delay within 10% of relaxed (the flop's pulse test in ``apcorner.measure.passtest.judge``); the clock gate's high pulse must give a GCLK pulse that peaks past 90% of the supply and is at least 90% as wide as the CLK pulse at half swing (``gate_pulse_passes``)
     - ``tests/test_constraint.py::test_strobe_at_the_threshold`` (the ``lead`` strobe) and ``tests/test_constraint_decks.py::test_pass_test`` (high pulse); ``tests/test_gate.py::test_full_swing_limit`` and ``test_width_limit`` (cases just past 90% of the supply and 90% width), ``test_full_pulse_without_its_width_is_an_error``, ``test_pass_test`` (high pulse in ngspice) and ``test_drawn_gclk_against_the_high_pulse`` (a second simulation with GCLK drawn by a source: 85% width and a pulse stopping at 0.6 V fail, 95% passes); ``test_drawn_high_pulse_width`` compares the drawn CLK pulse with a calculation from its points. signoff does not simulate the clock gate's high pulse width (pending ``own:signoff:ICGx1_ASAP7_75t_R/pulse_high``), and ``apcorner check`` bisects that table at unseen points in CI
   * - S2
     - clock gate hold cannot see a false pulse when the enable rises
     - high
     - the clock-gate hold is split by the enable's edge. With the enable rising, GCLK must stay within 10% of ground from the CLK edge to the relaxed fall reach after CLK falls, and the next rising edge must pulse GCLK at most 10% late (``gate_hold``, edge rise)
     - ``tests/test_gate.py::test_glitch_limit`` (a case just past 10% of the supply), ``test_pass_test`` (hold with the enable rising in ngspice) and ``test_drawn_gclk_against_the_enable_rising_hold`` (a second simulation: a false full GCLK pulse and a runt reaching 12% of the supply in the current cycle both fail)
   * - S3
     - scan-enable constraints cover one data case an edge
     - high
     - rule: measure D=0 SI=1 and D=1 SI=0 for each SE edge and keep the worse; not built
     - pending ``own:rule:scan_enable_both_cases``
   * - R15
     - clock-gate hold with the enable falling lets a late GCLK rise through a 90% width rule
     - high
     - the row is judged like a flop's hold (``gate_hold``, edge fall): GCLK past half swing at the strobe 10% past the relaxed rise delay, above 90% of the supply from 1.1 times the relaxed reach until CLK falls, below half swing at the strobe 10% past the relaxed fall delay, and within 10% of ground from the relaxed fall reach through the next cycle
     - ``tests/test_gate.py::test_drawn_gclk_against_the_enable_falling_hold`` (a second simulation with GCLK drawn by a source: a full pulse whose rise is 12% late fails, on time and 8% late pass, and a fall 12% late fails), ``test_strobe_at_the_threshold`` and ``test_high_limit`` (cases just past 10% late and 90% of the supply), and ``test_pass_test`` (hold with the enable falling in ngspice)
   * - R16
     - the clock gate leaves the tt library when CI runs long
     - high
     - the clock gate stays in both CI libraries, ``make ci`` runs ``python -m apcorner.clockgate`` on each of them, and the hold probes, with their three CLK edges, are budgeted in the run's own figures. The cut that "apcorner architecture", section CI, listed first (a probe's largest step following its slowest ramp, with a 2 ps floor) was taken back when the step study set each probe class's step against a converged reference (finding R27 below; doc/constraints.rst, section Time step)
     - the budget report of the clean-clone run of bdc63dc (45.8 minutes on 2 cores for the whole of ``bash .ci/run``, over the architecture's 45 minutes and under its 60). With every deck from the steady state, the longer state pulses and the second simulation, the clean-clone run of 77cf144 took 56.0 minutes on 2 cores, and with the margin search the clean-clone run of 31493ef took 40.1 minutes (``reports/ci-budget.md``). ICGx1 took 472.4 s at tt and 444.4 s at wcs_cold of ``apcorner sim`` with 2 workers, hold probes included (15.3 minutes, against 23 in the architecture's CI table). The cuts and what each saved, from the constraint-table seconds of the ``apcorner sim`` records with 2 workers: the probe step that follows the slowest ramp took ICGx1 at tt from 835.6 s (a run at 1 ps everywhere on 2 cores, 2026-12-22) to 391.4 s and DFFHQNx1 from 340.1 s and 460.7 s (the clean-clone run of 2026-12-22) to 220.4 s and 304.9 s at tt and wcs_cold; the 2 ps probe floor then took ICGx1 to 370.0 s and 341.1 s (from 391.4 s and 419.9 s) and DFFHQNx1 to 192.4 s and 232.5 s; the delay decks' load step took the delay arcs at tt of ICGx1 from 164.4 s to 115.5 s, of DHLx2 from 104.4 s to 58.6 s and of DFFHQNx1 from 74.6 s to 50.4 s, and ``apcorner check`` at tt from 395.6 s to 339.1 s. Probe windows were not cut, because they already end 50 ps after their last strobe. Tighter brackets around the straight-line extrapolation were not made for the tables, because at +-2.5 ps it would have widened 89 of 364 ICGx1 points and 64 of 182 DFFHQNx1 points of the tt tables against 11 and 14 at +-5 ps; the margin search now guesses each point from the row above and brackets it by twice the guess errors of its row (doc/constraints.rst, section Search); the bracket of ``apcorner check`` around the written value was +-2.5 ps, and is +-1.25 ps since 1138 of the 1145 constraint points of ``make ci JOBS=2`` on a clean clone of aedbef5 (2026-12-24) lay within 1.25 ps of the table; a point farther out widens its bracket, and the 2 ps bound is unchanged. In the clean-clone run of 7be07d1 (2026-12-25, on a slower day of the machine, see R23) ICGx1 took 380.6 s at tt and 446.8 s at wcs_cold of ``apcorner sim`` with 2 workers (13.8 minutes with its delay arcs). ``tests/test_clockgate.py`` runs the mapping check on the committed samples
   * - R17
     - signoff simulates with its own start and only the ``[spice]`` options, so a corner at which our steady-state decks solve can still leave signoff's runs without an operating point, and that would show only after the whole corner is built
     - medium
     - before the other cells of a corner are built, ``make release`` builds DFFHQNx1 there and runs ``signoff run --only logic,arcs`` on that cell alone, from a configuration that ``python -m apcorner.trial`` writes from ``signoff/apcorner.toml`` (its limits, the one corner and its ``[spice]`` options). A trial that fails does not stop the build, and a corner or cell at which signoff finds no operating point stands in ``signoff/pending`` as a row whose reason starts with ``tool:``. The release configuration sets ``itl1=1000 itl6=1000`` like the CI configuration, because signoff's runs of ICGx1 at wcs_cold need them
     - the trials of ``make release JOBS=6`` on a clean clone of 3899231 on 2026-12-23 (``build/trial/CORNER/verdict``, SIGNOFF PARTIAL with logic and arcs passed at each corner): signoff's ``logic`` and ``arcs`` passed on DFFHQNx1 at all seven corners, and then on all three cells at every corner in ``signoff run signoff/apcorner.toml``, so no ``tool:`` row was needed. ``tests/test_trial.py`` covers the trial configuration (one corner, one cell, the release's options; ``nokit_corner``, a cell outside the release and a missing or garbled release configuration fail; the written file passes ``signoff validate``)
   * - T1
     - DFFHQNx1 D setup at wcs_cold read up to 3.5 ps optimistic: every probe started 130 ps after a ramped power-up while nodes charged by leakage still moved, and ``apcorner check`` reused the same decks
     - high
     - every deck starts from the cell's steady state (``apcorner.steady``; doc/constraints.rst, section Start), and the flop's state pulse and a first clock pulse of every clock-gate deck have a 200 ps high phase, because a run showed that the figures follow the clock's last high phase. A second simulation with its own deck, start and bisection holds the setup tables at two grid points a table
     - ``python -m apcorner.second`` in ``make ci`` at tt and wcs_cold and in ``make release`` at all seven corners, against the library just built (finding R25 below): two grid points each of DFFHQNx1 D setup rise and fall and ICGx1 ENA setup rise, one DFFHQNx1 D hold point and the two high pulse widths. Its figures are in doc/constraints.rst, section Second simulation, and the earlier figures against the samples in the same section
   * - R18
     - an operating point can solve a latch loop to either bit, and a state pulse that writes the other bit leaves the nodes unsettled
     - high
     - the steady state is keyed by cell, conditions, input levels and stored bit; its deck holds the storage nodes at the bit with ``.ic`` without ``uic`` (``.nodeset`` alone was dropped under gmin stepping and solved DFFHQNx1 at wcs_cold to the other bit), frees them for 300 ps, and every storage node must then lie within 10% of its rail and the output must show the bit, or the run is an error
     - ``tests/test_steady.py::test_operating_point_steered_to_the_opposite_bit_fails_the_storage_node_check`` (DFFHQNx1 at wcs_cold, CLK low, D low, bit 1), ``test_operating_point_steered_to_the_bit_holds_it``, ``test_values_of_the_opposite_bit_fail``, and cases just inside and just past 10% of the supply on a storage node and on the output
   * - R19
     - a settle judged by its rate of change passes early or never, because the drift is close to logarithmic in time
     - high
     - the settle only serves where the operating point fails: its end guesses a second operating point, and ``.ic`` with ``uic`` is the last resort; the settle has its own largest step of 20 ps and at most 1 us. In the ``apcorner sim`` runs of the CI sample (``make ci JOBS=6`` on 2026-12-23) every state was solved by the first operating point, so no probe starts from a settle, and in ``make release JOBS=6`` on a clean clone of 3899231 (2026-12-23) all 84 states of the three cells at the seven corners were solved by the operating point, with 0 settles (``reports/release-budget.md``)
     - the second simulation's own settle: ``python -m apcorner.second`` probes both ends of a bracket whose probes start from a settle again after a settle twice as long, and a bracket that moves is a miss (its report says which kept). Its decks now find an operating point for every first state at the seven corners (``itl1=1000 itl6=1000``), so no point starts from a settle; before, ICGx1 with every input low at wcs_cold and bcf and DFFHQNx1 with D low at bcf settled for 50 us, and at bcf the flop's doubled settle moved its D setup rise brackets by 0.022 ps (doc/constraints.rst, section Second simulation). No test doubles the product's 1 us settle, because no state of the sample or of the release takes that path; the budget report counts settles, so one that appears shows there
   * - R20
     - a 0.25 ps bound on the second simulation equals the search's own stop, so a correct table fails once the decks differ by 0.05 ps
     - high
     - the table must lie between 0.15 ps under and 0.35 ps over the second simulation (``apcorner.second.agrees``)
     - ``tests/test_second_simulation.py::test_over_by_the_table_bracket_and_the_deck_difference_passes`` (0.24 ps plus 0.05 ps passes), ``test_half_a_picosecond_over_fails``, ``test_under_by_more_than_the_limit_fails``, ``test_both_limits_are_inclusive`` (cases at and just past both limits) and ``test_missing_value_fails``
   * - R21
     - a secant search on one margin fails where the pass test has several conditions: GCLK of the clock gate's hold with the enable falling can keep its width while it sags, and on the passing side of flop hold the margin stays flat until about 1 ps from the limit, so regula falsi creeps
     - high
     - each probe's margin is the least of every condition's margin scaled to its own limit (``apcorner.measure.passtest.margin``), so its sign is the verdict, and a probe whose margin disagrees with its verdict, or whose margin is missing or not a number, stops the search with an error. Each estimate is placed at least an eighth of the bracket from its ends, a failing end with no margin gets a halving step, and the bracket is halved whenever two probes have not halved it (doc/constraints.rst, section Search)
     - ``tests/test_search.py``: a linear, a convex, a flat-then-steep and a step margin (``test_search_finds_the_limit``, ``test_a_step_margin_gets_halving_steps``, ``test_two_probes_that_do_not_halve_the_bracket_force_a_halving``, ``test_each_secant_point_stays_an_eighth_from_the_ends``), a bracket with the same sign at both ends, brackets of 0.26 and 0.24 ps, an end widened 8 times and failing after that, a search that does not stop, margins that disagree with their verdicts, garbled and missing margins; ``test_search_against_bisection_on_recorded_probes`` on 23 sweeps recorded with ngspice (``tests/cases/recorded_probes.json``, written by ``tests/record_probes.py`` on 2026-12-23 around the tables of the margin search's ``make all JOBS=6`` run), among them ICGx1 ENA hold with the enable falling at wcs_cold and 320 ps CLK slew (finding R15's case), whose margins ``test_recorded_r15_case_margins_from_their_measures`` rebuilds from the recorded measures; ``tests/test_gate.py::test_a_sagging_pulse_of_full_width_fails_by_its_level``; the sign of the margin against the verdict in every judge case of ``tests/test_constraint.py`` and ``tests/test_gate.py``; ``tests/test_constraint_decks.py::test_search_against_bisection`` at two points in ngspice
   * - R22
     - an operating point that fails is a failed run, so a build either drops ICGx1 at wcs_cold or retries the solve in every probe
     - medium
     - the operating point is a deck of its own per cell, conditions, input levels and bit; "no operating point" is a cached result (``apcorner.spice.NO_POINT``), and a probe deck is written either for an operating point or with ``.ic`` and ``uic``, never both
     - ``tests/test_steady.py::test_clock_gate_all_low_at_wcs_cold_settles_once_then_reads_the_cache``: in a copy of the templates whose operating-point attempts hold no storage node and set only ``klu rshunt=1e12`` (the plain solve that finds no operating point), ICGx1 with every input low at wcs_cold takes the settle on the first run and reads every deck from the cache on the second; ``test_clock_gate_all_low_at_wcs_cold_solves_with_its_storage_nodes_held`` shows that the product's own attempt solves the same state; ``test_a_deck_is_written_for_an_operating_point_or_with_uic_never_both``
   * - R23
     - the planned CI column added 18% for the finer probe step with no run behind it, while a 1 ps floor alone had cost DFFHQNx1's wcs_cold constraint tables 1.52 times and pulse-width tables take 13 to 23 probes a point
     - high
     - the CI budget is measured on a clean clone at the converged step; the search's cost came first, never a smaller sample: only the flop's high pulse finished at a fine step (0.125 ps after a 1 ps search to a 1 ps bracket) until 136e7a9, when its retention windows (R30) let it run whole at 1 ps; the low pulses run at 1 ps and the clock gate's high pulse at 0.5 ps, each where the step study shows it within 0.1 ps of the reference; the second simulation runs its pulse points first and a study point at its own reference step; ``apcorner check`` starts its constraint searches 1.25 ps either side of the written value. A ``make ci JOBS=2`` on a clean clone of aedbef5 (2 of 8 cores, beside a release on the other six) took 53.5 minutes, with 29.7 minutes of ``apcorner sim``, 17.0 minutes of ``apcorner check`` and 4.9 minutes of the second simulation; its ``signoff run signoff/ci.toml`` took 6.7 minutes, 6.3 of them the three fault builds
     - ``reports/ci-budget.md`` of ``bash .ci/run`` on a clean clone of 7be07d1 held to 2 cores (2026-12-25), with nothing else running on the machine's other 6 cores, whose CI step table gives the minutes of each row of the architecture's CI budget table and whose ngspice profile gives each deck kind's runs and seconds, split into start-up, operating point and transient; that run took 60.8 minutes and ended in SIGNOFF PASS: install and unit tests 5.1, DFFHQNx1 at 2 corners 11.1, ICGx1 13.8, DHLx2 and the inversion sweep 2.8, ``apcorner check`` 14.0, the second simulation 6.2, the bank and the path 0.8, signoff 7.0 minutes, over the 60 minutes that CI may take (pending ``own:ci:budget_45_minutes``). The run of the same code on a clean clone of 9eb6812 an hour before took 67.1 minutes (4.4, 11.4, 15.4, 3.4, 15.1, 7.5, 1.1 and 8.9 minutes), with the same check results. The machine was slower that day: ``apcorner sim`` of DFFHQNx1 at tt on 2 cores took 427.0 s at 11a9f25 and 310.4 s at 9eb6812, run side by side, against 296.1 s in 11a9f25's own CI run. Before it, ``reports/ci-budget.md`` was that of ``bash .ci/run`` on a clean clone of 11a9f25 held to 2 cores (2026-12-24), whose CI step table gives the minutes of each row of the architecture's CI budget table; that run took 59.0 minutes and ended in SIGNOFF PASS: install and unit tests 5.0, DFFHQNx1 at 2 corners 11.0, ICGx1 14.3, DHLx2 and the inversion sweep 2.2, ``apcorner check`` 14.2, the second simulation 4.6, the bank and the path 0.7, signoff 7.0 minutes. It ran beside the end of a release on 5 other cores for its first 20 minutes. That leaves no time for the latch's constraints within 60 minutes, so the search's cost is the next work before the latch joins
   * - R24
     - six cells at seven corners take more than five hours on 2 cores, and a release on a clean clone starts with an empty cache, so it cannot resume
     - high
     - not built: release batches of named corners and a cache folder outside the clone (``APCORNER_CACHE``) come with DFFHQNx1_ASAP7_75t_L's release
     - pending ``own:release:resumable_batches``
   * - R25
     - the second simulation read ``samples/`` in pytest, before ``make ci`` builds anything, and signoff's ``rebuilt`` lets a build differ from the samples by 0.5 ps, so a build 0.9 ps under the second simulation at ICGx1 ENA setup would pass both
     - high
     - ``python -m apcorner.second`` runs in ``make ci`` at tt and wcs_cold and in ``make release`` at all seven corners against ``build/CORNER/*.lib``; a missing library, results record or table that ``left_out.toml`` does not name is an error (exit 2)
     - ``make ci`` in ``bash .ci/run`` on a clean clone of 7be07d1 held to 2 cores (2026-12-25) (``build/second/tt`` and ``build/second/wcs_cold``) and ``make release`` on a clean clone of aedbef5, resumed at 19ad7bb, at all seven corners (``build/release/second/CORNER``); ``tests/test_second_simulation.py::test_missing_library_fails``, ``test_library_of_another_corner_fails``, ``test_missing_table_not_listed_fails``, ``test_listed_table_that_is_written_fails``, ``test_left_out_table_is_reported_as_left_out`` and ``test_a_missing_library_exits_2``
   * - R26
     - the scan flop's SE tables write the larger of two data cases, so a second simulation of the smaller case lies 4 ps under a correct written value and would leave the table out
     - medium
     - not built: the scan flop has no description yet; the flop's pulse width, which also writes the larger of two data cases, is compared case by case in the second simulation (the D=0 value against the stored D=0 case)
     - pending ``own:cell:SDFHx2_ASAP7_75t_R`` and ``own:rule:scan_enable_both_cases``; for the flop's pulse width, ``tests/test_second_simulation.py`` ``test_stored_case_and_the_written_value_where_it_is_that_case`` and ``test_written_value_that_is_not_the_larger_case_fails``
   * - R27
     - the step allowance was shown only for setup and hold at two corners; pulse width, whose step errors were the largest (0.63 ps), had no second-simulation point, and the ICGx1 CLK high pulse was simulated by neither signoff nor a second deck
     - high
     - the step study takes a converged reference at every point (both CI cells at tt, wcs_cold and bcf, 5 and 320 ps on each pin, setup, hold and pulse width, the flop's pulses with D=0 and D=1, and the two points that had been left out), and the product's step rule lies within 0.1 ps of it at each; the second simulation gains the DFFHQNx1 CLK high pulse with D=0 at 5 ps and the ICGx1 CLK high pulse, runs each probe class at the study's reference step and stops at 0.03 ps
     - ``reports/time-step.md`` (``python -m apcorner.stepstudy -j 4`` at 2b331c0 on 2026-12-24: 182 points, all converged, every product value within 0.1 ps of its reference, worst -0.074 ps; the flop's staged high-pulse search within 0.02 ps of the whole search at 0.125 ps at every point, worst +0.013 ps, see R29); the second simulation's pulse points in ``make ci`` and ``make release``; the stored D=0 case of the DFFHQNx1 high pulse lay 0.354 to 1.058 ps over it at tt, wcs, wcs_cold and kit_ss until 136e7a9, because the second deck's write pulse flipped its slave, and with the retention windows of R30 and the slave held at the written bit it lies +0.005 to +0.073 ps over it at all seven corners (``reports/pulse-second.md``, runs of ``python -m apcorner.second`` at 136e7a9; doc/constraints.rst, section Second simulation); ``tests/test_second_simulation.py::test_each_class_runs_at_the_step_study_reference_step`` and ``test_a_point_of_the_study_runs_at_its_own_reference_step_at_the_study_corners``
   * - R28
     - a staged search whose coarse bracket ends with its passing end inside the band where the coarse step passes and the fine step fails reports the coarse end: every fine probe inside fails, and the value can be optimistic by the band's width (0.27 ps at DFFHQNx1 D setup fall, wcs_cold, 5/160 ps, at a 2 ps coarse step)
     - high
     - at the switch the fine probe judges both ends of the coarse bracket again, the passing end first, and the bracket widens where a verdict flips, so every reported value rests on fine-step verdicts (``apcorner.measure.search.staged`` and ``staged_bisect``; doc/constraints.rst, section Time step). It served the flop's high pulse in ``apcorner sim``, ``apcorner check`` and the step study's product column until 136e7a9; since the high pulse's windows judge retention only (R30), that class is searched whole at 1 ps and no class is staged, and the staged search stays in the code with its tests
     - ``tests/test_search.py``: ``test_staged_search_switches_at_a_bracket_one_ps_wide`` (a bracket 1 ps wide switches, 1.001 ps does not), ``test_staged_bisection_switches_at_a_bracket_one_ps_wide``, ``test_staged_search_widens_where_the_coarse_passing_end_fails_at_the_fine_step`` (a linear and a step margin), ``test_staged_bisection_widens_where_the_coarse_passing_end_fails_at_the_fine_step`` and ``test_staged_search_widens_down_where_the_coarse_failing_end_passes_at_the_fine_step``
   * - R29
     - the staged search's own 0.05 ps allowance came on top of 0.25 ps of bracket and 0.1 ps of step, so a correct setup table could lie 0.39 ps over the second simulation and be left out
     - high
     - the staged search has no allowance of its own: the step study's product column runs each staged class as ``apcorner sim`` does, within the same 0.1 ps of the reference, and the staged and the whole fine search, both bisected to the study's 0.005 ps stop, must agree within 0.02 ps. Setup and hold are not staged, because a staged search of them costs more than the whole one (doc/constraints.rst, section Time step)
     - ``reports/time-step.md`` (``python -m apcorner.stepstudy -j 4`` at 2b331c0 on 2026-12-24, from an empty cache, again at e402712 with the probes from the snapshot after the state pulse, which wrote the same report byte for byte, and at e5b7bd5 on 2026-12-25 with the delay decks from their snapshot and the probes' 5 ps lead, which wrote it again but for the date of its delay section: the staged high pulse within 0.02 ps of the whole search at 0.125 ps at all 24 of its points, worst +0.013 ps at D=1, bcf, 320 ps; every product value within 0.1 ps of its reference, worst -0.074 ps); ``reports/stage-cost.md`` (``python -m apcorner.stagecost -j 2``, the cost of a staged setup and hold search against the whole one at 1 ps); the point that missed before the re-probe, D=0 at wcs_cold and 5 ps, was a listed miss until the retention windows of R30, and its sweep ``tests/test_constraint_decks.py::test_high_pulse_verdict_is_monotone_in_width[wcs_cold_d0_5ps]`` passes since; the study at 136e7a9 ran the staged search once more before the class went whole (within 0.003 ps of the whole search at 0.125 ps at all 24 points)
   * - R30
     - the DFFHQNx1 CLK low pulse captures on its rising trailing edge, and its final window opens 10% past the relaxed time to 90% of the swing after that edge, so near the limit its verdict hangs on QN's slow approach to the rail
     - high
     - built for the flop's pulse widths at 136e7a9: each active edge is timed at half swing, and the held window after the high pulse and the final window after the next active edge of either pulse judge retention only, opening one relaxed reach after the edge's half-swing strobe and not before the clock edge has ended (``apcorner.decks.retention_from``); the second simulation reads the same windows. The flop's hold window and the windows of the clock gate and the latch still open 10% past the relaxed reach
     - ``reports/pulse-conditioning.md`` (``python -m apcorner.pulsestudy -j 4`` at 136e7a9, 2026-12-25: a 1 ps shift of each window's start either way moves no limit of the 24 pulse points of the step study by more than 0.027 ps, and the D=0 high pulse at 5 ps is monotone in the width across its limit at all seven corners at 1 and 0.125 ps); ``reports/time-step.md`` (the rerun at 136e7a9, every pulse point within 0.016 ps of its reference at 1 ps); ``tests/test_constraint_decks.py``: ``test_retention_window_opens_one_reach_after_the_strobe_and_after_the_clock_edge``, ``test_retention_window_at_its_first_and_last_instants``, ``test_retention_window_measure_missing_or_garbled_fails``, ``test_high_pulse_verdict_crosses_its_limit_once`` and ``test_pass_test``; ``tests/test_second_simulation.py::test_flop_pulse_windows_open_one_reach_after_the_strobe_and_after_the_edge``; ``tests/test_pulsestudy.py``
   * - R31
     - the release estimate is at the coarse step; at the converged step it is about 17.6 core-hours, so a batch of four hours leaves no room
     - medium
     - not built: release batches of named corners, each resuming from a cache outside the clone, come with DFFHQNx1_ASAP7_75t_L's release (finding R24); the release budget gives core-hours for the whole run only
     - pending ``own:release:resumable_batches``; the release budget's core-hours per batch are to be given by ``reports/release-budget.md`` once batches are built
   * - R32
     - the plan had ``make ci`` run the second simulation of every new constraint class at wcs_cold, but recovery, removal and SE belong to DFFASRHQNx1 and SDFHx2, which CI does not build
     - medium
     - not built: the latch's closing edge joins the second simulation in ``make ci`` with the latch's tables, and recovery, removal and SE join it in ``make release`` at wcs_cold with their cells; neither cell has a description yet
     - pending ``own:review:R32_second_simulation_of_new_classes``, ``own:arc:DHLx2_ASAP7_75t_R/setup_hold``, ``own:cell:SDFHx2_ASAP7_75t_R`` and ``own:cell:DFFASRHQNx1_ASAP7_75t_SL``
   * - H1
     - at -40 C a still input's limit lies up to 4.7 ps from a toggled one's (``apcorner sim`` at 8eac940)
     - high
     - values pass after both histories; the record keeps the spread, the table's pessimism for the history that needs less, which leaves no table out
     - ``tests/test_history.py``, the second simulation, ``apcorner check`` at wcs_cold
   * - W1
     - DFFHQNx1 D setup fall at wcs, 5/5 ps, read 4.6 ps over the second simulation (``tests/test_probe_wait.py``, 2026-12-26): its capturing CLK edge followed a 40 ps low phase
     - high
     - the flop's probes wait 500 ps after the state pulse
     - ``tests/test_probe_wait.py``, the second simulation's 5/5 ps point

R10 at the sampled points
-------------------------

The points below are the ``arcs`` items of ``build/signoff/ci/faults/swap_rise_fall/run/report.json`` from ``signoff run signoff/ci.toml`` on 2026-12-22 (work tree, after ``make ci JOBS=6``). A run of ``bash .ci/run`` on a clean clone the same day gave the same items and values. The written value is the table's own value at the point, and the swapped value is what the fault's library gives there. The allowed error is 5% of the ngspice value or 2 ps, whichever is larger.

.. list-table::
   :header-rows: 1

   * - corner
     - item
     - slew (ps), load (fF)
     - written (ps)
     - swapped (ps)
     - ngspice (ps)
     - fault run
   * - tt
     - delay fall
     - 40, 0.72
     - 58.42
     - 59.03
     - 58.36
     - pass
   * - tt
     - slew fall
     - 40, 0.72
     - 19.71
     - 18.47
     - 19.90
     - pass
   * - tt
     - delay fall, between points
     - 120, 1.08
     - 76.50
     - 76.50
     - 77.10
     - pass
   * - tt
     - slew fall, between points
     - 120, 1.08
     - 22.94
     - 22.03
     - 23.37
     - pass
   * - tt
     - delay rise
     - 80, 46.08
     - 259.32
     - 235.06
     - 259.42
     - fail (-9.4%)
   * - tt
     - slew rise
     - 80, 46.08
     - 413.04
     - 326.35
     - 414.66
     - fail (-21.3%)
   * - tt
     - delay rise, between points
     - 240, 4.32
     - 108.86
     - 109.74
     - 109.81
     - pass
   * - tt
     - slew rise, between points
     - 240, 4.32
     - 50.20
     - 45.90
     - 50.40
     - fail (-8.9%)
   * - wcs_cold
     - delay fall
     - 20, 5.76
     - 111.56
     - 112.94
     - 111.55
     - pass
   * - wcs_cold
     - slew fall
     - 20, 5.76
     - 73.43
     - 83.21
     - 73.76
     - fail (+12.8%)
   * - wcs_cold
     - delay fall, between points
     - 15, 34.56
     - 250.06
     - 276.71
     - 250.31
     - fail (+10.5%)
   * - wcs_cold
     - slew fall, between points
     - 15, 34.56
     - 330.35
     - 420.17
     - 330.86
     - fail (+26.9%)
   * - wcs_cold
     - delay rise
     - 20, 0.72
     - 75.85
     - 74.46
     - 75.86
     - pass
   * - wcs_cold
     - slew rise
     - 20, 0.72
     - 24.24
     - 26.44
     - 24.33
     - fail (+8.7%)
   * - wcs_cold
     - delay rise, between points
     - 15, 34.56
     - 276.71
     - 250.06
     - 277.44
     - fail (-9.8%)
   * - wcs_cold
     - slew rise, between points
     - 15, 34.56
     - 420.17
     - 330.35
     - 423.71
     - fail (+21.9%)

At wcs_cold the two delay items on grid points are within the tolerance under the swap: rise and fall differ by 1.39 ps there (111.56 against 112.94 ps, and 75.85 against 74.46 ps), under the 2 ps floor. The swap is caught at wcs_cold by both slews on grid points and by all four items between points, and at tt by the rise delay and slew at 80 ps and 46.08 fF and by the rise slew between points.

Pin capacitance
---------------

The capacitance deck integrates the source current from the start of each ramp until the next ramp starts, 1000 ps after the ramp ends. Every output and internal net of the cell (the terminals of its transistors) is strobed at the end of the window and 100 ps before it, and the charge drawn over those last 100 ps is measured too. A net that moves by more than 1% of the supply over that interval, or a tail charge over 1% of the window's charge, is an error. Each input is measured in every state of the other input, and the largest rise and fall are written.

The written values below come from ``make ci JOBS=6`` on 2026-12-22 in the work tree, and signoff's charge over swing from the ``arcs`` items of ``build/signoff/ci/report.json`` of the signoff run on the same build. The clean-clone run of ``bash .ci/run`` the same day gave the same values.

.. list-table::
   :header-rows: 1

   * - corner
     - pin
     - written before (fF)
     - written now (fF)
     - signoff's charge over swing (fF)
     - written against signoff
   * - tt
     - CLK
     - 0.400
     - 0.4699
     - 0.4688 to 0.4692
     - 0.15% over the top
   * - tt
     - D
     - 0.514
     - 0.5526
     - 0.4689 to 0.5127
     - 7.8% over the top
   * - wcs_cold
     - CLK
     - 0.341
     - 0.4358
     - 0.4332 to 0.4358
     - at the top
   * - wcs_cold
     - D
     - 0.448
     - 0.4877
     - 0.421 to 0.4544
     - 7.3% over the top

CLK agrees with signoff within 1% at both corners. D reads 7% to 8% above the top of signoff's range, which is over the 5% that was asked for. Our D value comes from the state with CLK low, and section D capacitance in each CLK state below compares each state with signoff. For comparison at tt only, the kit's TT library (read, not copied) gives D a capacitance of 0.5588 fF and CLK 0.4747 fF, within 1.2% of ours.

The window does not meet the literal rule that every net ends within 1% of its final level. The floating stack net ``x1.N_M4_d`` drifts by leakage for nanoseconds after CLK rises: in an 8 ns tail at wcs_cold it moves a further 40 mV (6% of the supply) after the window ends, while the charge over the longer window differs by under 1%. ``tests/test_capacitance.py::test_window_ends_within_one_percent_of_the_final_level`` is that case, a listed miss, and ``test_charge_of_the_window_against_a_long_tail`` checks the charge.

``tests/test_capacitance.py::test_capacitance_against_a_driver_delay`` compares the measured value with a second simulation at wcs_cold: a 50 kohm driver with a 5 ps ramp into the pin, against the same driver into plain capacitors of the written value, half of it and twice it. The pin's 50% delay only sees the charge drawn before the pin is half way, so the pin must read as 0.6 to 1.0 of the written value (a run of the same deck on 2026-12-22 gave 0.69 for CLK and 0.78 to 0.80 for D). This catches a factor of 2 either way, but not a 20% error or a swap of rise and fall, which differ by under 1% on this flop.

D capacitance in each CLK state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck measures D of DFFHQNx1 once with CLK tied low and once with CLK tied high, and the results record keeps both under ``capacitance``, ``D``, ``states``. The library gets the larger rise and the larger fall of the two states, and its ``capacitance`` is the larger of those two. A library must not be optimistic in either state, because a net that drives D sees the heavier load whenever the cell is in that state, so we write the worse one. For DFFHQNx1 that is CLK low at both corners, where the master latch is open and D drives its first stage through the open pass gate.

We read signoff's figures from its run in ``bash .ci/run`` on a clean clone of f2d0af7 (2026-12-24). Its report gives one range per corner for D and names no state (the items ``DFFHQNx1_ASAP7_75t_R/tt/capacitance/D`` and ``DFFHQNx1_ASAP7_75t_R/wcs_cold/capacitance/D`` under ``checks``, ``arcs``, ``items`` of ``build/signoff/ci/report.json``). We then read the scripts that signoff wrote for the cell (``build/signoff/ci/models/DFFHQNx1_ASAP7_75t_R/CORNER/``) to find where D switches on its own:

* In ``arcs1-0.sp`` the fourth and fifth transients let D fall and then rise with a 12.5 ps rail-to-rail ramp while CLK stays high. CLK has been high for 300 ps at tt (408 ps at wcs_cold) when D moves, and the saved window runs from 22.5 ps before the D ramp to 319 ps after its start at tt (28 ps before to 427 ps after at wcs_cold), with a largest step of 16.25 ps (21.7 ps at wcs_cold). Every other D edge in that script lies before its saved window or moves during a CLK ramp or within 10 ps of one.
* ``logic.sp`` is one transient of 7.2 ns at tt (9.26 ns at wcs_cold) in which D switches 11 times with 12.5 ps ramps, 6 times with CLK high and 5 times with CLK low. Its largest step is 50 ps (64 ps at wcs_cold).

Neither the report nor the scripts say which transients make the range, and the waveforms of ``arcs1-0.sp`` were not kept in the build folder. The lone D edges at a fine step are all taken with CLK high, so we read signoff's figure as a CLK-high figure and compare our CLK-high values with the bottom of its range. Because ``logic.sp`` switches D in both states, we also compare our CLK-low values with the top of the range. Note that the range is 9% wide at tt while our CLK-high rise and fall differ by 0.6%, which does not fit the CLK-high reading well.

Our figures come from the results records (``build/sim/CORNER/DFFHQNx1_ASAP7_75t_R.json``) of the same CI run. A run of ``apcorner.measure.capacitance.measure`` for D alone at 8b2a69a on 2026-12-24 (a script in a scratch folder, not committed) gave the same figures to every digit.

.. list-table::
   :header-rows: 1

   * - corner
     - CLK
     - rise (fF)
     - fall (fF)
     - signoff's charge over swing (fF)
     - rise against signoff
     - fall against signoff
   * - tt
     - low
     - 0.5500
     - 0.5526
     - 0.4689 to 0.5127
     - 7.3% over the top
     - 7.8% over the top
   * - tt
     - high
     - 0.4380
     - 0.4405
     - 0.4689 to 0.5127
     - 6.6% under the bottom
     - 6.1% under the bottom
   * - wcs_cold
     - low
     - 0.4860
     - 0.4877
     - 0.421 to 0.4544
     - 7.0% over the top
     - 7.3% over the top
   * - wcs_cold
     - high
     - 0.3836
     - 0.3862
     - 0.421 to 0.4544
     - 8.9% under the bottom
     - 8.3% under the bottom

The written D value is the CLK-low fall at both corners (0.5526 fF at tt and 0.4877 fF at wcs_cold). ``tests/test_capacitance.py::test_written_d_capacitance_is_the_heavier_state`` writes a library from the tt figures with the states in either order and either state the heavier, and D must carry the heavier state's rise and fall.

signoff's ramp and window do not explain the gap. With the deck's ramp set to signoff's 12.5 ps rail to rail (the product ramp is 25 ps, for a 20 ps slew) our eight figures move by 0.3% or less, and the charge drawn until 300 ps after the ramp ends lies under the full window's by 0.6% or less. Both come from scratch scripts run at 8b2a69a on 2026-12-24 (not committed), one with ``decks.CAP_SLEW_PS`` changed and one with extra ``INTEG`` measures in the rendered product deck.

In the same state D misses signoff's figure by more than 5% at both corners under either reading, under the bottom of the range with CLK high and over its top with CLK low. The row ``own:capacitance:DFFHQNx1_ASAP7_75t_R/D`` therefore stays in ``signoff/pending`` with these figures. We could not find out which transients signoff integrates or over what window, so the cause of the gap is still open.
