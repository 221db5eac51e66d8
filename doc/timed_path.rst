Timed path
==========

The timed path checks that a written library times a real reg-to-reg path the way the transistors run it. A launch DFFHQNx1_ASAP7_75t_R drives the D pin of a capture DFFHQNx1_ASAP7_75t_R from its QN, and the capture flop is clocked through ICGx1_ASAP7_75t_R with ENA tied high and SE tied low. OpenSTA times the path with the library, ngspice runs the same three cells from the kit's netlists, and ``python -m apcorner.path LIB --corner wcs_cold`` compares the two. ``make ci`` runs it on ``build/asap7_wcs_cold.lib`` and ``make release`` on the release's wcs_cold library. The code is ``apcorner/path.py``, with ``sta/timed_path.v``, ``sta/timed_path.tcl`` and ``templates/decks/path.sp.j2``.

OpenSTA
-------

``sta/timed_path.tcl`` reads the library and ``sta/timed_path.v``, creates one clock on the port ``clk`` with the relaxed period (section Clock), sets ``set_propagated_clock [all_clocks]`` and a 30 ps input slew on ``clk``. Without the propagated clock, OpenSTA takes the clock as ideal, and the clock gate's delay drops out of the capture clock. The 30 ps slew lies between two points of the slew index, so the clock gate's table is read between points. The constants on ENA and SE are netlist constants, so OpenSTA times no setup or hold on them.

For each edge of the capture flop's D pin, the script prints the data arrival, its slew and the setup slack of the worst path to it. It also prints the clock arrival and slew at the capture CLK pin. The least launch-to-capture interval is the period less the slack, and the setup inside the path is that interval less the data arrival plus the clock arrival. With no clock reconvergence and no uncertainty, the latter is the library's setup at the path's slews. The script then writes the path's SDF (``build/path/timed_path.sdf``, a build product), reads it back, and prints every figure again. A warning anywhere, or any figure of the SDF that differs by more than 0.01 ps, is a miss.

Every line that OpenSTA prints must be one of the script's own ``path:`` lines, and the last must be ``path: done``. Any other line, a figure that is missing, repeated or not a number, or a run that stops early means the report cannot be read, and the check stops with exit status 2. A data edge without a setup check prints ``slack_EDGE none``.

ngspice
-------

The deck holds the three cells at the corner's conditions with the kit's models, and the transient runs at the product's 1 ps largest step. The capture clock ``clk`` rises twice, one period apart, and the second rising edge is the measured one. The launch clock ``lclk`` is a second source with the same ramp, with every edge shifted ahead of the capture clock by the interval. The launch flop's data moves to its new value a quarter period after the first launch edge. Every edge has the 30 ps slew of OpenSTA's clock port (37.5 ps from rail to rail).

Each cell starts from its own steady state, the one that every other deck of the cell starts from (``apcorner.steady``), with the launch flop holding its first data, the capture flop holding the launch flop's QN, and the clock gate holding ENA. The first clock edges therefore change nothing, and at the second one the launch flop takes the new value. The storage nodes are held with ``.ic`` and the other nodes guessed with ``.nodeset``, as in every deck. At wcs_cold with ``rshunt=1e12``, ngspice 45 finds no operating point for the three cells together, although it finds one for each cell alone and for each pair of them (runs of 2026-12-24). The run that finds none is cached as such, and the decks of that data edge then start from every cell's solved levels with ``.ic`` and ``uic``, which is the product's own last resort (doc/constraints.rst, section Start). The report's JSON names the start of each edge.

A relaxed run per data edge places the launch edge 250 ps ahead of the capture edge (half the period less 50 ps). It measures the clock arrival (capture clock to GCLK at half swing), the data arrival (launch clock to the capture D pin), the capture flop's relaxed delay (GCLK to QN), and both slews at the capture flop. Data must reach the capture flop at least 150 ps before its clock, as in the relaxed probe of a setup table, or the run stops with an error.

The interval is then bisected between 0 and 250 ps to a bracket under 0.25 ps. Each probe is judged by the flop's setup pass test (``apcorner.measure.passtest.judge``) applied to the capture flop: QN must be past half swing at the strobe 10% past the relaxed delay after the relaxed clock arrival, and within 10% of its new rail at the end. QN must sit at its first level before any edge and just before the measured clock edge, or the deck is broken. A probe whose clock arrival moves by more than 0.5 ps from the relaxed run stops the check, because the strobe is placed by it. The least interval is the passing end of the bracket.

Clock
-----

The period is set from the library so that pulse width never limits the path. Each phase is 1.5 times the flop's largest ``min_pulse_width`` value, high or low, rounded up to 50 ps, and the period is twice that. Where ``left_out.toml`` leaves one of the flop's pulse-width tables out of the library, that table's values are read from the flop's results record (``build/sim/CORNER/DFFHQNx1_ASAP7_75t_R.json``, ``apcorner.path.recorded_pulse_widths``), so the period does not shrink below what the data edges need; a missing record, a missing table or a value that is not a number stops the check. At wcs_cold the sample's largest value is 171.4 ps (the high pulse at 320 ps), so each phase is 300 ps and the period 600 ps. A 50% duty clock at the least period would be set by the pulse width, which OpenSTA's least period does not look at.

Comparison
----------

.. list-table::
   :header-rows: 1

   * - figure
     - OpenSTA
     - ngspice
     - bound
   * - clock arrival at the capture CLK pin
     - ``arrival_max_rise`` of ``capture/CLK``
     - capture clock to GCLK, relaxed run
     - 10% of ngspice
   * - data arrival at the capture D pin, each edge
     - ``arrival_max_EDGE`` of ``capture/D``
     - launch clock to capture D, relaxed run
     - 10%
   * - least launch-to-capture interval, each timed edge
     - period less the setup slack
     - the bisected interval
     - 10%
   * - setup inside the path, each timed edge
     - interval less data arrival plus clock arrival
     - the same from ngspice's figures
     - 2 ps
   * - least interval of the path
     - the greater of the timed edges
     - the greater of the same edges
     - 10%

Required time and slack are not compared as ratios, because a slack is zero at the least interval. Every bound includes its end. A figure that is not a number, or an ngspice figure that is not positive, stops the check. The check exits with 0 when every row passes, 1 when a row misses or a tool warned, and 2 when it cannot run (a missing tool, library or input, a library of another corner, an unknown corner, an unread OpenSTA line, a missing or garbled ngspice measure, or a failed run). It writes ``path.md`` and ``path.json`` to its output folder.

A data edge that OpenSTA does not time is compared only by its data arrival, and only where the library's setup table for that edge is named in ``left_out.toml``. The report then gives ngspice's least interval and setup for that edge alone, and where OpenSTA times neither edge the least interval of the path is not compared either. ``left_out.toml`` names no table at present, so at wcs_cold OpenSTA times both data edges. ``tests/test_path.py::test_sample_path_is_timed_with_no_warning_and_its_sdf_reads_back`` asserts on the tt and wcs_cold samples that an edge is timed exactly where its setup table is in the library. An untimed edge whose table is present, or absent without a listed reason, stops the check.

Results
-------

``reports/path.md`` is the report of ``bash .ci/run`` on a clean clone of 50214d4 held to 2 cores (2026-12-26), in 24 ngspice runs and 27 s. Both data edges are timed. It gives a clock arrival of 24.43 ps against 23.53 ps in ngspice (+3.79%). For rising data the data arrival is 77.15 ps against 75.55 ps (+2.11%), the least interval 71.45 ps against 70.31 ps (+1.61%) and the setup inside the path 18.72 ps against 18.29 ps (+0.43 ps). For falling data they are 75.64 ps against 73.50 ps (+2.91%), 58.19 ps against 57.13 ps (+1.86%) and 6.98 ps against 7.15 ps (-0.17 ps). The least interval of the path is that of rising data. The period is 600 ps: the flop's largest pulse width in the library, 171.4 ps, is the high pulse at 320 ps. Both data edges started from the cells' levels with ``uic``.

Tests
-----

.. list-table::
   :header-rows: 1

   * - tests in ``tests/test_path.py``
     - what they show
   * - ``test_ratio_bound_is_inclusive_and_just_past_fails_on_either_side``, ``test_setup_bound_is_inclusive_and_just_past_fails_on_either_side``, ``test_garbled_figures_fail``, ``test_ratio_of_a_figure_that_is_not_positive_fails``
     - both bounds at their ends and 0.002 ps past them, over and under, and figures that are not numbers
   * - ``test_worst_interval_is_the_greatest_in_either_order``, ``test_worst_of_no_edge_fails``, ``test_compare_finds_the_worst_edge_of_each_tool_in_either_order``
     - the path's least interval with unequal edges in both orders
   * - ``test_compare_takes_each_figure_and_edge``, ``test_compare_leaves_an_untimed_edge_to_its_arrival``, ``test_compare_with_neither_edge_timed_leaves_both_to_their_arrivals``, ``test_compare_needs_both_edges_of_ngspice``, ``test_untimed_edge_needs_its_table_in_the_left_out_list``
     - the rows of the comparison, a setup miss beside an interval that passes, one untimed edge and two
   * - ``test_report_is_read``, ``test_untimed_edge_is_read_as_none``, ``test_warning_is_a_miss``, ``test_garbled_or_missing_report_fails``, ``test_sdf_read_back_must_time_the_path_alike``
     - OpenSTA's output: a warning is a miss, and an empty, cut, garbled or unknown report fails
   * - ``test_capture_clock_arrival_is_the_clock_gate_table_at_the_capture_pin``, ``test_data_arrival_is_the_launch_flop_table_at_the_capture_pin``, ``test_hand_interpolation``
     - the clock arrival recomputed in the test from the clock gate's CLK to GCLK ``cell_rise`` at the capture CLK pin's ``rise_capacitance`` (under the first load point, so the table is extended from its first interval) and the 30 ps slew, within 0.5 ps of OpenSTA's; the data arrival of each edge recomputed the same way from the flop's CLK to QN table at the capture D pin's capacitance of that edge; the test's own interpolation on a table whose corners all differ, on the grid, off it in both axes, in the last interval and under the first load
   * - ``test_relaxed_period_gives_each_phase_one_and_a_half_widths``, ``test_relaxed_period_without_pulse_widths_fails``, ``test_a_left_out_pulse_width_table_sets_the_period_from_the_results_record``, ``test_no_left_out_pulse_width_table_reads_no_record``, ``test_a_left_out_pulse_width_table_without_its_record_fails``
     - the relaxed period from the library's pulse widths, and from the results record where a pulse-width table is left out (a missing record or table, two tables, a garbled value and NaN fail)
   * - ``test_sample_path_is_timed_with_no_warning_and_its_sdf_reads_back``, ``test_missing_library_fails``, ``test_sta_not_on_path_fails``, ``test_library_of_another_corner_fails``, ``test_unknown_corner_fails``
     - OpenSTA on the merged tt and wcs_cold samples, each edge timed exactly where its setup table is in the sample, and inputs the check cannot use
   * - ``test_launch_clock_is_the_capture_clock_shifted_by_the_interval``, ``test_levels_follow_the_capture_edge``, ``test_interval_outside_the_relaxed_span_fails``, ``test_steady_nodes_take_the_instance_and_net_names``, ``test_start_holds_storage_nodes_and_starts_each_net_once``, ``test_missing_or_garbled_measure_fails``
     - the stimulus against a hand calculation of its PWL times, the start cards and the measures
   * - ``test_probe_passes_at_a_relaxed_interval_and_fails_short_of_the_launch_delay``
     - one relaxed run and two probes in ngspice at wcs_cold
