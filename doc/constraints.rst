Setup, hold and pulse width
==========================

``apcorner sim`` measures the constraint arcs of a cell after its delay tables and pin capacitance. For DFFHQNx1 these are ``setup_rising`` and ``hold_rising`` of D against the rising edge of CLK, with a ``rise_constraint`` and a ``fall_constraint`` table each, and ``min_pulse_width`` of CLK with a high-pulse table (``rise_constraint``) and a low-pulse table (``fall_constraint``). The tables, their rows and their refinement are in ``apcorner/measure/constraint.py``, the pass tests and margins of every arc class in ``apcorner/measure/passtest.py`` and the search in ``apcorner/measure/search.py``. The deck templates are ``templates/decks/constraint.sp.j2`` and ``templates/decks/pulse.sp.j2``.

Probes
------

A probe is one transient at one separation. The deck starts from the cell's steady state in its inputs' first levels and stored bit (section Start), and a clock pulse with 5 ps edges and a 200 ps high phase then writes the flop's first state, as the clock of a running design has done before any edge that a table describes. The flop's probe starts its first edge 500 ps after that pulse has ended, so the CLK edge that a setup probe times follows a low phase of at least 500 ps, and the clock gate's starts its stimulus 60 ps after its pulse (section Start). Every setup and hold probe of the flop and the clock gate runs after each of two histories of its constrained input, still and toggled over the clock cycles before that pulse, and the written value is the least separation that passes after both (section Start, Input history). The output is loaded with the delay grid's smallest load (0.72 fF). Every stimulus is a ramp whose 10% to 90% time is the table slew, so it runs from rail to rail in slew / 0.8. Separations are taken between the half-swing points of the two edges.

.. list-table::
   :header-rows: 1

   * - probe
     - stimulus
   * - setup
     - D moves to the new value ``separation`` before the clock and stays there
   * - hold
     - D is set to the old value by a sharp edge that ends 150 ps before both the clock and the moving edge start, then moves to the new value ``separation`` after the clock
   * - high pulse
     - D takes the new value, a CLK pulse of ``width`` captures it, D returns to the old value and a later rising edge captures that
   * - low pulse
     - CLK is high, D takes the new value, and a CLK low pulse of ``width`` ends in the rising edge that captures it
   * - relaxed
     - a setup probe with the data edge ending 150 ps before the clock edge starts

The relaxed probes give the clock-to-output delay (half swing to half swing) and the reach (half swing of the clock to 10% of the output's final rail) for both output edges at every related slew. A relaxed edge 150 ps away moves the relaxed delay by less than 0.02 ps against one 300 ps away, at tt and at wcs_cold (a run of the relaxed decks at 5 and 320 ps related slew with the relaxed gap set to 300, 150 and 100 ps, on 2026-12-22; its script is not kept in the repository). Each probe's stop time follows from its own ramps and the relaxed reach, so a probe at small slews is short. A relaxed probe stops 400 ps after the clock's ramp has ended (``apcorner.decks.RELAXED_WINDOW_PS``, 800 ps until 2026-12-24), and the clock gate's relaxed probe puts its falling CLK edge and its stop 400 ps after each ramp; the largest relaxed reach of the CI sample is 164.43 ps from the clock's half swing (DFFHQNx1 at wcs_cold, 320 ps related slew, in the results record of ``make ci JOBS=4`` at 2b331c0 on 2026-12-24). With the shorter window the libraries of that run at tt and wcs_cold are the committed samples byte for byte (1362 constraint grid points, ``python tests/compare_samples.py`` against the commit before), so the shorter window moved no written value.

A pulse narrower than its ramps allows is drawn as a triangle at the table's edge rate, with its peak short of the rail, so its width at half swing is still the width asked for. The PWL points always rise strictly, and a width under 1 ps is refused.

Pass tests
----------

The decision comes only from ``FIND ... AT=`` strobes and ``MIN``/``MAX`` windows, which cannot fail. The crossing measures (``delay``, ``reach``, ``lead_delay``, ``next_delay``) are kept for the report and are on each deck's allowed list, because a failing probe loses them. A strobe 10% past the relaxed delay that finds the output at or past its half-swing threshold means that the output delay is at most 10% over relaxed.

.. list-table::
   :header-rows: 1

   * - class
     - the probe passes when
   * - ``flop_setup``
     - the output is past half swing toward the new value at the strobe, and within 10% of its rail at the end
   * - ``flop_hold``
     - the output is past half swing toward the old value at the strobe, and stays within 10% of that rail from 1.1 times the relaxed reach to the end (the glitch bound)
   * - ``flop_pulse``, high
     - the leading edge's strobe finds the output past half swing toward the new value, and the output keeps that value (within 10% of its rail) until the next edge; the next edge's strobe finds it past half swing toward the old value, which it keeps to the end
   * - ``flop_pulse``, low
     - the trailing (active) edge's strobe finds the output past half swing toward the new value, which it keeps to the end

In a pulse-width probe every window that follows an output edge judges retention only (finding R30 of the design review's fifth round). It opens one relaxed reach after that edge's half-swing strobe, and not before the clock edge that precedes it has ended (the high pulse's falling edge for the held window, the rising edge for the final window), so an output that met its half-swing strobe has settled with room to spare (``apcorner.decks.retention_from``). Until 136e7a9 these windows opened 10% past the relaxed reach, the time to 90% of the swing. Near the limit the output then approached its rail so slowly that the verdict hung on its level at the window's first instant: at tt the D=0 high pulse at 5 ps failed on QN at 0.6298 V against 0.63 V, and that level rose by about 0.002 V per 0.1 ps of width. In effect the test timed the output at 90% of its swing. With the retention windows the high pulse's references at 5 ps fell by 2.3 to 8.6 ps (31.670 to 27.609 ps for D=0 at tt, 47.120 to 38.524 ps at wcs_cold, 21.774 to 19.500 ps at bcf), those at 320 ps by at most 0.721 ps (D=1 at tt), and the low pulse's references did not move (``reports/time-step.md`` at 386f630 and at 136e7a9). Near the new limit the flop is metastable after a narrow pulse: QN passes half swing in time and then either settles at the new value or falls back, and the retention window sees which.

``python -m apcorner.pulsestudy`` shows how well the test is conditioned (``reports/pulse-conditioning.md``). At each of the step study's 24 pulse-width points of DFFHQNx1 it moves the start of each window that follows an output edge 1 ps earlier and later and searches the point again as ``apcorner sim`` does, bisected to 0.005 ps, and no limit may move by more than 0.05 ps. In its run at 136e7a9 (2026-12-25, 2089 ngspice runs in 409 s with 4 workers on 4 of 8 cores, then written again from its cache with the commit's name) the largest move is +0.027 ps (the held window of the D=1 high pulse at wcs_cold, 5 ps, started 1 ps earlier), and the final windows move no limit. The same command sweeps the D=0 high pulse at 5 ps at all seven corners from 0.5 ps under to 0.5 ps over its searched limit in 0.05 ps steps, at 1 ps and at 0.125 ps, and the verdict is monotone in the width at every corner and both steps. The flop's other windows (the hold window and the setup probe's final strobe), and the windows of the clock gate and the latch, still open 10% past the relaxed reach; the conditioning study does not cover them.

The tests of the windows are in ``tests/test_constraint_decks.py``: ``test_retention_window_opens_one_reach_after_the_strobe_and_after_the_clock_edge`` (both pulses, both data cases, 5 and 320 ps, tt and wcs_cold), ``test_retention_window_at_its_first_and_last_instants`` (an excursion of 9.99% and 10.01% of the supply at each window's first and last instant passes and fails, and one just outside the window passes), ``test_retention_window_measure_missing_or_garbled_fails``, ``test_window_shift_moves_only_its_window`` and ``test_pass_test`` with ngspice at tt for the high pulse in both data cases and the low pulse.

A probe whose output is not at its first level before the probe's edges is an error, and so is a missing measure, a crossing lost where none is allowed, a non-zero exit, a failed transient or a stimulus warning. A failing probe is a result like a passing one, and both are cached.

Start
-----

Every deck of ``apcorner sim``, ``apcorner check`` and ``apcorner invert`` (delay, capacitance, constraint, pulse width and clock gate) starts from the cell's steady state in the deck's first input levels and stored bit ("apcorner architecture", section Running ngspice). No deck starts from a ramped power-up, because nodes that only leakage charges are still moving tens of nanoseconds later at -40 C (finding T1 of the design review's third round). The code is ``apcorner/steady.py`` with ``templates/decks/steady.sp.j2``. The steady state sits below the runner (``apcorner/spice.py``) and the deck writers (``apcorner/decks.py``) and imports neither, so the deck record and the Jinja environment that all three use are kept in ``apcorner/render.py``.

* A deck template writes the supplies at their level from time 0, a start mark and a ``uic`` mark. ``apcorner.steady.request_for`` reads each input's level at time 0 from the rendered sources and takes the stored bit from the cell description (a flop or latch holds D, the clock gate's latch the OR of ENA and SE). The runner puts the state in place of the marks before the deck's cache key is taken.
* The state is found once per cell, temperature, supply, input levels and bit, by a deck of its own, cached like any deck. Its first attempt solves the DC operating point with every storage node of the cell (``apcorner.cells.STORAGE_NODES``: master and slave of a flop, the loop of a latch) held at the bit's rail by ``.ic`` without ``uic``, then frees them for a 300 ps transient at a 2 ps step. After those 300 ps every storage node must lie within 10% of its rail and the output must show the bit, or the run is an error (finding R18).
* ``.ic`` without ``uic`` holds, where ``.nodeset`` only guesses. In a run of DFFHQNx1 at wcs_cold with CLK low and D high, ``.nodeset`` on the storage nodes was dropped when ngspice fell back to gmin stepping, and the slave solved to the other bit (QN at 0.63 V). ngspice keeps ``.ic`` values through gmin stepping and frees the nodes at the first time step, so a state that the inputs do not hold flips in the 300 ps that follow and fails the check. Where the holds were not enough at the default iteration limit (DFFHQNx1 at wcs_cold with bit 0), ``itl1=1000`` solved it. These were runs of the steady-state deck on 2026-12-23, whose script is not kept in the repository.
* A probe deck holds the same storage nodes with ``.ic`` and gives every other node of the cell its solved level with ``.nodeset``, so its own operating point converges in a few iterations to the same solution. It never has ``uic``.
* Where the first attempt finds no operating point, a settle transient from a ramped supply with the inputs held and the storage nodes set (at most 1 us, its own largest step of 20 ps, 10 and 5 ps where that stops) gives every node a level for a second attempt with ``.ic`` holds and ``.nodeset`` guesses. Only where that fails too do the probes start from the settle's levels with ``.ic`` and ``uic``. "No operating point" is a cached result, so a state is never solved twice (finding R22). In the ``apcorner sim`` runs of the CI sample (``make ci JOBS=6`` on 2026-12-23) every state was solved by the first attempt, including ICGx1 with every input low at wcs_cold, which a plain ``.op`` with ``klu rshunt=1e12`` cannot solve (``tests/test_second_simulation.py::test_clock_gate_has_no_operating_point_at_wcs_cold`` shows it in the second simulation's own deck); ``reports/ci-budget.md`` counts the states, their decks and settles. No test shows that doubling the 1 us settle moves a probe's figure by less than 0.05 ps, because no state of the sample takes that path.
* Every deck has ``abstol=1e-11``: from the operating point, the ICGx1 CLK capacitance deck at wcs_cold with every input low took over 200 s at the default 1 pA and 1.3 s at 10 pA, and the written capacitance moved from 1.94541 to 1.94546 fF (runs of that deck on 2026-12-23).

A clocked design has had a clock edge before any edge that a table describes, and a node that charges while CLK is high keeps its level for nanoseconds afterwards, so every probe of the flop and the clock gate follows a clock pulse with 5 ps edges and a 200 ps high phase. At tt and 80/20 ps, DFFHQNx1 D setup fall reads 12.557 ps after a 60 ps high phase and 12.727 ps after 200 ps, and ICGx1 ENA setup rise at 20/320 ps reads 100.657 ps with no pulse and 101.288 ps after a 200 ps one (each bisected to 0.02 ps with the product's decks, runs of 2026-12-23 whose script is not kept). The flop's state pulse starts 30 ps after the steady state and ends 500 ps (``apcorner.decks.QUIET_PS``) before the probe's first edge. The clock gate's pulse starts 10 ps after the steady state and ends 60 ps (``GATE_START_PS``) before a setup or hold stimulus and 210 ps before a relaxed or pulse-width one.

The wait after the pulse must leave the cell settled, so that the CLK edge that a setup probe times follows an ordinary low phase. At sharp slews near the limit a setup probe's capturing edge comes only a few picoseconds after its first edge, so its low phase is about the wait. A run of the product's decks on 2026-12-26 (a script that is not kept) bisected every setup, hold and pulse-width arc and edge of DFFHQNx1 and ICGx1 at 5/5 ps to 0.01 ps at the product's steps, at wcs, wcs_cold, tt and bcf, with the flop's wait and the clock gate's ``GATE_START_PS`` set to 30, 100, 250, 500, 1000 and 2000 ps. Against the 2 ns wait:

.. list-table::
   :header-rows: 1

   * - wait (ps)
     - DFFHQNx1 D ``setup_rising fall_constraint`` at wcs (ps)
     - the same at wcs_cold (ps)
     - largest move of any other figure of the flop (ps)
     - largest move of any figure of the clock gate (ps)
   * - 30
     - +4.297
     - +2.239
     - 0.405 (D setup rise, wcs_cold)
     - 0.166 (ENA setup fall, wcs)
   * - 100
     - +0.125
     - 0.000
     - 0.036 (CLK low pulse, D=0, wcs)
     - 0.065 (ENA hold rise, wcs)
   * - 500
     - +0.107
     - 0.000
     - 0.027 (CLK low pulse, D=0, wcs)
     - 0.058 (ENA hold rise, wcs)
   * - 1000
     - +0.071
     - 0.000
     - 0.018 (CLK low pulse, D=0, wcs)
     - 0.036 (ENA hold rise, wcs)

With the 2 ns wait D setup fall at wcs reads 6.116 ps. With a wait of 100 ps or more every figure of both cells lies within 0.125 ps of its figure with the 2 ns wait; what moves after that is a slow drift at 125 C that goes on past 1 ns. The flop waits 500 ps, as long as the low phase of the toggled history's cycles (section Input history). Against the run's figures with a wait of 100 to 2000 ps, every figure of the flop with the 500 ps wait is at most 0.018 ps under (optimistic) and at most 0.107 ps over, both at D setup fall at wcs. With a 30 ps wait the setup probe at sharp slews timed a CLK edge after a low phase of about 40 ps, from which the flop has not recovered at the slow hot corners. ``tests/test_probe_wait.py`` holds D setup fall at wcs, 5/5 ps, in ``samples/wcs`` to the 2 ps bound against the second simulation's own deck after the still history, whose data edge comes at least 1 ns after its write pulse, and the second simulation compares the same point after both histories at every corner (section Second simulation). The clock gate keeps its 60 ps wait; the run did not try 60 ps, and at 30 and 100 ps, either side of it, every figure of the gate lay within 0.166 ps of the 2 ns wait's.

The pulse runs once for all probes that share it (``apcorner.steady.Snapshot``, ``templates/decks/snapshot.sp.j2``). Every probe of the flop and the clock gate with the same steady state, load, largest step, wait and input history (below) starts from one snapshot: a deck that starts from the steady state, runs the history and the pulse and the wait after it with the probe's own sources, load, print step and largest step, and reads every node of the cell and every output at a last corner of the clock's source, where ngspice takes a time point because the source has a breakpoint there. That corner lies 5 ps (``apcorner.decks.PROBE_LEAD_PS``) before the probe's first event. The probe's time 0 is that corner: its operating point holds every node at its snapshot level with ``.ic``, so that only the devices' internal nodes are solved, and its transient starts from there with the clock low and its first event 5 ps later. The snapshot's run goes on to that first event's time and checks there that the storage nodes and the output show the stored bit. A delay deck of a clocked arc starts in the same way from a snapshot 30 ps before its edge a (``apcorner.decks.DELAY_LEAD_PS``), whose run holds the state pulse and the data's first change, so the decks of every slew at one load share it; there only the output is checked, because the open master then holds the new data. The latch's probes have no state pulse and start from the steady state itself. The probe from the snapshot and the same probe with its own pulse give the same figures: ``tests/test_constraint_decks.py::test_probe_from_the_snapshot_runs_as_the_probe_with_its_own_state_pulse`` runs a flop setup probe and a clock-gate hold probe both ways and asks for every delay within 0.001 ps and every level within 20 uV, where the flop's probe with no pulse at all moves its delay by 0.047 ps.

Input history
~~~~~~~~~~~~~

At -40 C the floating nets inside the cells' series stacks keep the level that the last change of an input left for far longer than a clock cycle. A setup or hold limit therefore depends on whether the constrained input switched in recent cycles, and every setup and hold probe of the flop and the clock gate runs after each of two histories of its constrained input (``apcorner.decks.HISTORIES``):

.. list-table::
   :header-rows: 1

   * - history
     - the constrained input before the state pulse
   * - still
     - holds its first level from the steady state on
   * - toggled
     - takes its other level and its first level in turn, one level a cycle, over four clock cycles of 1 ns with a 500 ps high phase and 5 ps edges, each move 250 ps before a rising edge, and ends at its first level; the state pulse is the rising edge of the next cycle (``apcorner.decks.toggled_history``)

Both histories run in the probe's snapshot, so a probe costs the same transient after either. After the toggled history the snapshot checks every storage node and the output at the probe's first edge, because the input is back at its first level. The relaxed delay and reach that the pass tests read come from relaxed probes after the still history.

The written value at each grid point is the least separation at which the probe passes after both histories, so the table is optimistic for neither (``apcorner.measure.constraint.ConstraintTable.measure_histories``). The history that set the value of the nearest point measured so far is searched first, and the other is probed at its passing end; where it fails there, it is searched upward from that end and gives the value. The other history is then probed 2 ps under the value. Where it passes there, its own limit is searched too, and the point is listed under ``histories.over`` in the results record. The value less that limit is the spread, which is how pessimistic the table is for the history that needs less. ``apcorner check`` and the second simulation hold a table to the specification's 2 ps against the least separation that passes after both histories, which is what the table writes, so a spread of any size keeps no table out of the library. The results record keeps, for every setup and hold table, the history that set each grid value and the failing and passing separations that each history's probes showed there. Verdicts are taken as monotone in the separation, so a probe whose verdict a known one decides is not run.

The samples under ``samples/`` come from ``apcorner sim`` of DFFHQNx1 at all seven corners at df9d1a6 (2026-12-26) and of ICGx1 at all seven corners at 8eac940 (2026-12-25, its probes taken from the cache of runs of the same decks earlier that day); ``apcorner sim`` of ICGx1 at tt at df9d1a6 simulated none of its 4067 probes and took each from that cache, so the clock gate's decks are the same. The wcs_cold libraries of both cells were written again by ``apcorner lib`` from ``apcorner sim`` of each cell at 2887d04 (2026-12-26, ``-j 3`` each, with no cache). Against the libraries before, they differ only by the six tables below, which are now written. The toggled history sets every value of the clock gate's hold tables with the enable falling, at every corner. Only at wcs_cold do the two histories lie more than 2 ps apart, in these tables (the results records of ``apcorner sim`` at 2887d04, which hold the same figures as those at df9d1a6 and 8eac940):

.. list-table::
   :header-rows: 1

   * - table at wcs_cold
     - grid points with a spread over 2 ps
     - history that sets the value there
     - widest spread (ps), at slews (ps)
   * - DFFHQNx1 D ``setup_rising rise_constraint``
     - 4 of 49
     - still
     - 2.885, 320/320
   * - DFFHQNx1 D ``setup_rising fall_constraint``
     - 13 of 64
     - still
     - 2.402, 320/20
   * - ICGx1 ENA ``setup_rising fall_constraint``
     - 16 of 56
     - still
     - 3.719, 10/320
   * - ICGx1 ENA ``hold_rising fall_constraint``
     - 18 of 56
     - toggled
     - 3.842, 320/320
   * - ICGx1 SE ``setup_rising fall_constraint``
     - 23 of 56
     - still
     - 4.656, 320/320
   * - ICGx1 SE ``hold_rising fall_constraint``
     - 33 of 56
     - toggled
     - 4.710, 320/320

At 320/320 ps, for example, the flop's D setup rise reads 24.844 ps in the same record, the still history's limit, and a design whose D toggled in the cycles before needs only 21.959 ps there. The search after both histories costs more probes than one after the still history alone: the setup and hold tables of DFFHQNx1 took 1481 probes at tt and 1881 at wcs_cold in the runs above, against 858 and 1031 in ``bash .ci/run`` of 90bfcdc, whose probes ran after the still history only, and those of ICGx1 3546 and 4127 against 2281 and 2121.

A toggled limit depends on how long before the probe the input last toggled, because the stack nets recover as time goes on. In the flop's setup probe the last toggle comes 1.25 ns before the state pulse starts, and the data edge 500 ps after the pulse has ended (section Start). At DFFHQNx1 D ``setup_rising rise_constraint``, wcs_cold, 320/320 ps, the results record at df9d1a6 holds 24.844 ps still and 21.959 ps toggled, and the second simulation, whose probes come at least 1 ns after its write pulse, gave 24.844 ps and 22.072 ps in runs of its decks on 2026-12-25 (a script that is not kept; ``templates/second`` has not changed since). ``tests/test_history.py::test_spread_against_the_second_simulation`` runs both deck families at that point and asks that each history's limits agree within the second simulation's bounds, and that the product's spread lie over 2 ps and within 0.5 ps of the second simulation's; it passed on 2026-12-26.

``apcorner check`` compares each unseen point with the least separation that passes after both histories. It searches first the history that led at the nearest grid point of the results record and probes the other at the passing end, and it does not probe 2 ps under the value, so the spread is known at the grid points and refinement midpoints of ``apcorner sim`` only. On the libraries of the samples, ``apcorner check --against spice -j 2`` at df9d1a6 (2026-12-26, every release corner's merged library, on 2 of 8 cores beside other runs) found no miss among 971 (wcs_cold) to 1213 (kit_ss) unseen points a corner. On the wcs_cold libraries written again at 2887d04, ``apcorner check --against spice -j 4`` of each cell's library on 2026-12-26, in the work tree of the commit that wrote them, found no miss among 363 points of DFFHQNx1 and 565 of ICGx1. The six tables that are now written took 277 of them, and the widest error among those was 0.821 ps under the direct value (DFFHQNx1 D setup rise at 226.3/7.07 ps). The second simulation carries both histories in decks of its own (section Second simulation).

The latch's setup and hold probes and every pulse-width probe have the still history only, and the step study (section Time step) runs the still history only. No history other than these two was run, so a single toggle, or toggles further back than four cycles, is not covered.

Second simulation
~~~~~~~~~~~~~~~~~

``python -m apcorner.second --corner CORNER`` holds the constraint tables of the library just built against a simulation of their own, because ``apcorner check`` reuses the tables' own decks and cannot see a fault of their start, stimulus or step. It reads ``build/CORNER/DFFHQNx1_ASAP7_75t_R.lib`` and ``build/CORNER/ICGx1_ASAP7_75t_R.lib``, which ``apcorner lib`` writes, and the flop's results record ``build/sim/CORNER/DFFHQNx1_ASAP7_75t_R.json`` for the stored data cases of its pulse width. It never reads ``samples/`` (finding R25 of the design review's fourth round). ``make ci`` runs it at tt and wcs_cold and ``make release`` at all seven corners, and either target fails when a point misses. The command measures these grid points at every corner:

.. list-table::
   :header-rows: 1

   * - cell
     - table
     - grid points (ps)
   * - DFFHQNx1
     - D ``setup_rising`` ``rise_constraint``
     - (D 40, CLK 160) and (160, 80)
   * - DFFHQNx1
     - D ``setup_rising`` ``fall_constraint``
     - (80, 20), (5, 160) and (5, 5)
   * - ICGx1
     - ENA ``setup_rising`` ``rise_constraint``
     - (ENA 20, CLK 320) and (160, 20)
   * - DFFHQNx1
     - D ``hold_rising`` ``fall_constraint``
     - (5, 320)
   * - DFFHQNx1
     - CLK ``min_pulse_width`` ``rise_constraint`` (high pulse), D=0 case
     - 5
   * - ICGx1
     - CLK ``min_pulse_width`` ``rise_constraint`` (high pulse, ENA high)
     - 5

Its decks are in ``templates/second/`` and share no template or stimulus with ``templates/decks``. Each deck solves its own operating point, writes the state with a CLK pulse of 10 ps edges and a 200 ps high phase, and puts every probed edge at least 1 ns after that pulse's rising edge. The flop's pulse deck holds the slave latch's two nodes at the bit that its write pulse stores while the operating point is solved (an ``.ic`` on ``apcorner.second.SLAVE_NODES``), because from its free operating point the slave holds the other bit and the write pulse flips it (below). That is the product's way of steering a start, on a list of its own; every other deck of the command starts from its free operating point. A setup probe moves the data edge toward the clock. A hold probe sets the data up 300 ps before CLK and moves it back later or earlier after CLK's half swing, so that a later move is a larger separation, as in the tables. The flop's pulse probe moves D to the case's value, sends a high pulse whose width is taken at half swing (a triangle at the table's edge rate where the pulse is narrower than its ramp), returns D and clocks the old value in with a later edge. The pass tests are those of the architecture's table ("apcorner architecture", section Measurement), judged from strobes at 10% past the deck's own relaxed delays and from MIN/MAX windows. For the clock gate's pulse, GCLK must pass 90% of the supply and be at least 90% as wide as the CLK pulse at half swing.

Every setup and hold point is judged after two histories of its data pin, in the command's own stimulus (``apcorner.second.toggled_history``). With the still history the pin holds its first level from the operating point. With the toggled history it takes its other level and its first level in turn over four 1 ns clock cycles with a 500 ps high phase, each move 250 ps before a rising edge, and the write pulse comes one cycle after the last history edge, with everything after it as in the still deck. The history that the results record names as leading at the point is bisected first, and the other is probed at that passing end and bisected upward only where it fails there, so the value compared with the table is the least separation that passes after both. The pulse-width points keep the still history. Each history measures its own relaxed delay.

Every deck sets ``itl1=1000 itl6=1000`` for its operating point, and with them the first state of every point finds one at all seven corners (a run of the first states of 2026-12-24). A state that ``apcorner.second.SETTLE_NS`` names would start its probes from the last point of a settle with the inputs held, and both ends of its bracket would be probed again after a settle twice as long, a bracket that moves being a miss. No state is named. ``tests/test_second_simulation.py::test_clock_gate_all_low_at_wcs_cold_starts_from_its_operating_point`` runs the state that a plain operating point cannot solve.

Each point runs at the step study's reference step (section Time step): its probe class's finest reference step (``apcorner.second.REFERENCE_STEPS_PS``, 0.25 ps for every class), or, where the point is a point of the study at the same corner and took its reference at another step, that step (``POINT_STEPS_PS``, empty). ``tests/test_second_simulation.py`` reads both from ``reports/time-step.md``. The pulse points start first, because they take the longest. The bisection stops when its bracket is narrower than 0.03 ps. A bracket starts 0.4 ps under and 0.3 ps over the table value on a 0.01 ps lattice, and an end that does not behave doubles the bracket outward, at most six times. The written value must lie between 0.15 ps under and 0.35 ps over the passing end (``apcorner.second.agrees``; finding R20). The flop's pulse width is compared case by case (finding R26): the D=0 value against the stored D=0 case, and the written value as well where it is the D=0 case. A table that ``left_out.toml`` leaves out of the library is reported and not compared, and its bracket is centred on the results record. The command exits with 0 when every point agrees, 1 when one misses and 2 when it cannot run (a missing library, record or table, a failed run or a garbled measure). It prints one line a point and writes ``second.md`` and ``second.json`` into ``build/second/CORNER`` (``build/release/second/CORNER`` in the release). ``python -m apcorner.budget`` gives its probes and seconds a row.

The flop's pulse deck holds its slave at the written bit because a recent flip of the slave narrows the high pulse. From the free operating point (CLK low, D high) the slave holds a 0, and the write pulse flips it about 1 ns before the probed edge. The node between the slave's series NMOS M8 and M9 then sits near 0 V and recharges only slowly. At DFFHQNx1 CLK high pulse, D=0, 5 ps, with the pulse windows of that time and a 0.0625 ps step, the second deck gave 31.275 ps at tt against the product's 31.655 ps, and 31.655 ps with ``.ic`` on the storage nodes at the stored bit (runs of 2026-12-25 in a work tree at 386f630 by scripts that are not kept). The product starts from a flop that has held its bit, so its pulse-width table is conservative for a flop whose bit flipped within nanoseconds before the pulse. A recent flip narrows the D=1 case too (36.313 against 36.416 ps at tt, runs of 2026-12-25 by a script that is not kept).

The table below gives each compared point's table value less the second simulation's, in ps, from ``python -m apcorner.second --corner CORNER -j 2`` at 3fc5188 on 2026-12-26 against the libraries that ``apcorner lib`` wrote from ``apcorner sim`` (the samples; section Input history), on 2 of 8 cores beside other runs. Every compared point agrees. "(toggled)" marks a point whose value the toggled history sets in the second simulation, and the still history sets the others. The wcs_cold column of the flop's setup points comes from a run of the same command on the same day against the wcs_cold libraries written again from ``apcorner sim`` at 2887d04 (section Input history), in the work tree of the commit that wrote them (10 points, 95 probes, 198 s, every point agreeing). The seven runs took 95 to 107 probes and 61 to 208 s a corner; a probe whose deck the runs of 2026-12-25 had simulated was taken from the cache.

.. list-table::
   :header-rows: 1

   * - point (ps)
     - tt
     - wcs
     - wcs_cold
     - bcf
     - typ_hot
     - kit_ss
     - kit_ff
   * - DFFHQNx1 D setup rise, 40/160
     - +0.049
     - +0.051
     - -0.011
     - +0.075
     - +0.049
     - +0.115
     - -0.015
   * - DFFHQNx1 D setup rise, 160/80
     - +0.098
     - +0.010
     - +0.026
     - +0.076
     - +0.049
     - +0.092
     - +0.077
   * - DFFHQNx1 D setup fall, 80/20
     - +0.159
     - +0.073 (toggled)
     - +0.076
     - +0.182
     - +0.201 (toggled)
     - +0.091 (toggled)
     - +0.090
   * - DFFHQNx1 D setup fall, 5/160
     - +0.009
     - +0.026 (toggled)
     - -0.035
     - +0.047
     - +0.051 (toggled)
     - +0.032 (toggled)
     - +0.052
   * - DFFHQNx1 D setup fall, 5/5
     - +0.142 (toggled)
     - +0.074 (toggled)
     - +0.095
     - +0.179
     - +0.095 (toggled)
     - +0.048 (toggled)
     - +0.179
   * - ICGx1 ENA setup rise, 20/320
     - +0.048
     - +0.003 (toggled)
     - +0.136
     - +0.033
     - +0.070 (toggled)
     - -0.056 (toggled)
     - -0.012
   * - ICGx1 ENA setup rise, 160/20
     - +0.135
     - +0.158 (toggled)
     - +0.135
     - +0.071
     - +0.028 (toggled)
     - +0.245 (toggled)
     - +0.179
   * - DFFHQNx1 D hold fall, 5/320
     - +0.095
     - +0.090
     - +0.093
     - +0.090
     - +0.053
     - +0.115
     - +0.137
   * - DFFHQNx1 CLK high pulse D=0, 5
     - +0.049
     - +0.009
     - +0.053
     - +0.048
     - +0.005
     - +0.073
     - +0.047
   * - ICGx1 CLK high pulse, 5
     - +0.028
     - +0.005
     - +0.089
     - +0.010
     - +0.055
     - +0.025
     - +0.052

Search
------

A constraint is the least separation at which the probe passes. Each probe gives its verdict from ``apcorner.measure.passtest.judge`` and one margin from ``margin``, the least of the margins of every condition of its pass test. Each condition's margin is scaled to its own limit, so that it is 0 at the limit and, for a level, 1 at the rail that the condition wants and -1 at the other rail:

.. list-table::
   :header-rows: 1

   * - condition
     - margin
   * - a strobe past the output threshold (the pushout of an output edge)
     - distance past the threshold, over the distance from the threshold to the rail on that side
   * - a MIN/MAX window held within 10% of a rail (glitch, final level, GCLK level, next cycle's pulse)
     - inside the limit, the room left over the 10% band; outside it, the excess over the rest of the supply
   * - GCLK peak over 90% of the supply
     - distance past 90%, over the distance to the rail on that side
   * - GCLK width of at least 90% of the pulse
     - width over 90% of the pulse, less 1

The sign of the margin is therefore the verdict: a passing probe has a margin of at least 0 and a failing one of at most 0, and the search stops with an error on a probe where the two disagree, or whose margin is missing or not a number. Taking the least condition matters for the clock gate's hold with the enable falling (finding R21): GCLK can keep its width while it sags, so a margin of width and pushout alone would call a failing probe a pass. A margin of -0.9 or less means the deciding level sits at the wrong rail (the output never switched, or a glitch went all the way), and such an end gives no slope.

The search (``apcorner.measure.search.search``) keeps a bracket whose low end is assumed to fail and whose high end is assumed to pass, and probes an end only when it needs it. The limit is estimated by the secant through the bracket's ends (Illinois regula falsi: an end kept for the second time in a row has its margin halved, and halved again each further time), by the line through one probed end and the nearest other probe, or by the slope that the caller passes in, the margin per picosecond across the last bracket of the row's previous point. The next probe goes at most a quarter of the stop (0.0625 ps) past the estimate, on the side where it closes the bracket if the estimate is right, else toward the farther end, and never nearer than an eighth of the bracket to either end. The bracket is halved where no estimate exists, where the failing end has no margin, and whenever two probes have not halved it, because on the passing side of flop hold the margin stays flat until about 1 ps from the limit. An unprobed end is probed as soon as the estimate lies beyond it, or when two probes in a row have moved the other end without an estimate. The search stops when the bracket is narrower than 0.25 ps, and the passing end is the value. An end that does not behave as assumed doubles the bracket's span outward, at most 8 times, and a search that has not stopped after 64 probes is an error. The low end of a pulse width never goes under 1 ps, and a probe that passes at 1 ps gives 1 ps. ``apcorner.measure.search.bisect`` is the plain bisection that the search replaced; the time step study and the tests still use it.

Each table row (one constrained-pin slew) is one chain of searches over the related-pin slews, and a pulse-width table has one chain for each data case. The rows run at once, and each point waits for the point above it, so the chains move down the table as a wavefront:

* The first point of the first row is bracketed from minus to plus the relaxed delay (for a pulse width, from 1 ps to twice the relaxed delay; for the clock gate, three relaxed GCLK delays each way).
* The first point of a later row is guessed by extrapolating down the first column from the rows above, and the second data case of a pulse width starts at the first case's first value.
* A later point of the first row is guessed by extrapolating along the row. Both extrapolations use the logarithm of the index, through the last three points as a parabola, two as a line or one as its value, because the grids are geometric and the tables bend upward along them.
* Every other point is guessed as its left neighbour plus the step of the row above between the same two columns.

Each guess is bracketed by twice the largest error of the same guess seen so far in its row (or in the first column), at least 1 ps and at most 5 ps each way. Measured on the results records of the run of ``make ci JOBS=6`` before this search (2026-12-23, by a script that is not kept in the repository), the step of the row above missed by 0.16 ps at the median and 1.56 ps at most, where the straight line along the row had missed by 1.41 ps and 7.19 ps.

In the run of ``make ci JOBS=6`` on 2026-12-23 with this search, and again in ``bash .ci/run`` on clean clones of 31493ef and 7affd7e bound to 2 cores (40.1 minutes for the whole run of the first, 46.8 minutes for the second with the register bank and the timed path, whose budget ``reports/ci-budget.md`` held until the clean-clone run of 11a9f25 replaced it), the constraint tables of the CI sample took 7100 probes for 1387 grid points at both corners, 5.12 a point with the refinement midpoints, where the last run of the bisection had taken 15410 probes for 1386 points (11.1 a point). ``apcorner check`` found no miss at either corner in both runs. ``reports/search-against-bisection.md`` (written by ``python tests/compare_samples.py 2ae8cbc``) compares the committed samples with those of the bisection at the 1265 grid points that both hold, and none differs by 0.25 ps or more (the largest by 0.237 ps). Before the ICGx1 ENA setup rise table at tt was left out (section Second simulation), the same comparison held 1321 points with the same result. An earlier run of the search on the same day, before the guesses were taken on the logarithm of the index and before an end was probed early, wrote two DFFHQNx1 high pulse widths at tt 0.52 and 0.53 ps over the bisection's. Sweeps of the width showed that the verdict is not monotone there: with D=0 at 20 ps slew, widths of 31.85 to 31.95 ps fail above passing widths, and with D=1 at 226.27 ps, 87.8224 ps fails between passing widths 0.01 ps either side. Either search can stop on either side of such a stretch, and both points stand as listed misses (``tests/test_constraint_decks.py::test_high_pulse_verdict_is_monotone_in_width``).

A pulse-width table is measured with D=0 and with D=1 as the captured value, and the larger of the two is written at each point, so the library is optimistic for neither. The Liberty group carries no ``when``.

All chains of a cell run at once, and the runner's run folders bound the ngspice runs to the worker count.

Refinement
----------

A constraint midpoint costs a whole search, so the measured neighbours choose the midpoints first. For each interval of each axis, on each grid line, a parabola through three neighbouring points on either side is compared with the straight line at the geometric midpoint. Only where the larger gap exceeds 0.5 ps is the midpoint searched, from twice that gap each way around the parabola's value (at least 1 ps and at most 5 ps). Where the table's bilinear value then misses the searched value by more than 1 ps, the midpoint joins the index, and the rest of its row or column is searched from plus and minus 5 ps around the bilinear value of the old grid. Each search of a refinement takes the slope of the nearest measured point. A table whose index did not grow stops, and no table runs more than two passes.

Setup and hold window
---------------------

For each data edge, setup plus hold must be positive at every point of the union of the two tables' grids, each table read as STA reads it. A pair that is not positive is printed by ``apcorner sim``, stored in the results, and ``apcorner lib`` then refuses to write the cell, naming the pair and its sum.

signoff does not simulate the window, so ``tests/test_constraint_decks.py::test_window_against_a_sweep_of_the_data_edge`` compares it once with a second simulation. At tt and 5 ps slews it bisects the setup and hold of a rising D, then moves the D edge across the clock in 0.25 ps steps and runs both probes at every position. The positions at which neither probe passes must form one stretch whose length matches setup plus hold within 0.5 ps, and no position may pass both.

Latch
-----

DHLx2 is transparent while CLK is high, so its setup and hold are taken against the falling (closing) edge of CLK (``setup_falling`` and ``hold_falling``), and its one pulse-width check is the CLK high pulse. The probes are drawn by ``apcorner.decks.latch_deck`` and ``latch_pulse_deck`` from ``templates/decks/latch.sp.j2``. A latch needs no state pulse: with CLK high the latch is open and Q shows D's first level, and with CLK low the steady state holds the bit of D's first level. Every probe's first edge comes 50 ps after the start.

.. list-table::
   :header-rows: 1

   * - class
     - stimulus
     - the probe passes when
   * - ``latch_setup``
     - CLK high, D moves to the new value ``separation`` before CLK's half swing, and returns with a 5 ps edge 150 ps after the later of the CLK ramp's end, the D ramp's end and the start of the held window
     - Q is past half swing toward the new value at D's half swing plus 1.1 times the transparent D to Q delay, and stays within 10% of that rail from 1.1 times the transparent reach to the end, through D's return
   * - ``latch_hold``
     - CLK high with D at the old value, D moves ``separation`` after CLK's half swing
     - Q stays within 10% of the old rail from before the first edge to the end, which is 50 ps past 1.1 times the transparent reach after the later of CLK's half swing and D's ramp end
   * - ``latch_pulse``, high
     - CLK low, D moves to the case's value with a 5 ps edge, then a CLK high pulse 150 ps later, and D returns 150 ps after the pulse
     - Q is past half swing toward the new value at the leading edge's half swing plus 1.1 times the relaxed CLK to Q delay, and stays within 10% of that rail from 1.1 times the relaxed reach to the end

The transparent delay and reach come from a deck with CLK high throughout and one D edge at the constrained slew, for each data edge. The relaxed CLK to Q delay and reach come from a deck with D already at the case's value and CLK rising at the pulse's slew and staying high. The search brackets a setup or hold point first at plus and minus the transparent delay and a pulse width from 1 ps to twice the larger relaxed CLK to Q delay, and the pulse width is measured with D=0 and with D=1, the larger being written. The window check takes setup_falling and hold_falling as it takes the flop's pair.

A search of each class at tt with the engine's probes (a script of 2026-12-24 that is not kept in the repository; 156 ngspice runs in 23.9 s on 3 cores) gave, at 5/5 ps, setup 4.877 ps with D rising and 19.810 ps with D falling, hold 1.084 and -10.866 ps, and a high pulse of 29.482 ps with D=0 and 21.131 ps with D=1; at 320/320 ps setup -4.831 and 40.760 ps and hold 15.694 and -23.998 ps. ``tests/test_latch.py`` runs each pass test in ngspice at tt and 5 ps on either side of these limits, and compares the search with a 0.25 ps sweep at setup and hold with D falling and at the D=0 pulse.

``python -m apcorner.latchmap`` maps the four transparent-high latches of ``tests/cases/latch_bank.v`` with Yosys ``dfflibmap -liberty`` onto each CI library (``synth/latch.sh``), wants four DHLx2 instances with CLK on the enable and each bit of d and q on its own latch and no generic latch or other cell, and links the netlist in OpenSTA (``sta/link_latch.tcl``) with no Warning or Error line. Yosys warns that it inferred the design's latch, which the design asks for, and that one warning is let through. ``make ci`` runs it on both CI libraries and ``make release`` on every corner's library; ``tests/test_latchmap.py`` runs it on the merged samples of both CI corners.

The latch's cell description does not list these arcs yet (``apcorner.cells.HIGH_LATCH_CONSTRAINTS`` holds them), so no build measures them and no library holds the tables. The reason is CI time, and ``signoff/pending`` names what is not run. The probes run at 1 ps, and the step study does not hold the latch's classes yet. A one-off run of 2026-12-24 (a script that is not kept) bisected six points a corner at tt, wcs_cold and bcf to 0.01 ps at largest steps of 1, 0.5, 0.25, 0.125 and 0.0625 ps. At 1 ps every point lay within 0.1 ps of its converged value but D setup_falling rise_constraint at 320/320 ps, 0.113 ps under at tt (-4.859 against -4.746 ps) and 0.132 ps under at wcs_cold (-5.424 against -5.292 ps). At 0.5 ps that point lay 0.023 and 0.089 ps under, and at 0.25 ps 0.033 and 0.016 ps under, so the latch's setup needs a finer step than 1 ps before its tables are built (``signoff/pending``).

Clock gate
----------

ICGx1 has ``setup_rising`` and ``hold_rising`` of ENA and of SE against the rising edge of CLK, each with the other enable held low, and ``min_pulse_width`` of CLK. Its probes are drawn by ``apcorner.decks.gate_deck`` and ``gate_pulse_deck`` from ``templates/decks/gate.sp.j2`` and ``gate_pulse.sp.j2``. CLK is low from the start, so the enable latch is transparent and takes the first levels of ENA and SE, and one CLK pulse with 5 ps edges and a 200 ps high phase clocks the gate and ends 60 ps before the stimulus starts (section Start). The relaxed probe has the enable set long before CLK and gives the relaxed delay and reach of both GCLK edges at each CLK slew. A setup probe has one rising CLK edge. A hold probe has three (the rise, a fall after the relaxed reach and a window, and the next rise after the enable's ramp has ended and the relaxed gap has passed), so it costs about twice a flop probe. The first point of each row is bracketed from minus to plus three relaxed GCLK delays, because the clock gate's setup and hold lie near that far from the clock.

.. list-table::
   :header-rows: 1

   * - class and edge
     - stimulus
     - the probe passes when
   * - ``gate_setup``, rise (enabling)
     - the enable rises ``separation`` before CLK
     - GCLK is past half swing at the strobe 10% past the relaxed rise delay, and stays within 10% of the supply from 1.1 times the relaxed reach to the end
   * - ``gate_setup``, fall (disabling)
     - the enable falls ``separation`` before CLK
     - GCLK stays within 10% of ground from the start of the CLK edge to the end
   * - ``gate_hold``, fall (enable falling)
     - the enable falls ``separation`` after CLK
     - GCLK rises at most 10% late, stays above 90% of the supply for the rest of the high phase, is below half swing at the strobe 10% past the relaxed fall delay after CLK falls, and stays within 10% of ground from the relaxed fall reach through the next cycle
   * - ``gate_hold``, rise (enable rising)
     - the enable rises ``separation`` after CLK
     - GCLK stays within 10% of ground from the start of the CLK edge to 1.1 times the relaxed fall reach after CLK falls, and the next rising edge gives a GCLK pulse at most 10% late that stays high to the end
   * - ``gate_pulse``, high
     - ENA high, one CLK high pulse of ``width``
     - GCLK peaks past 90% of the supply, is back within 10% of ground after the relaxed fall reach, and its width at half swing is at least 90% of ``width``
   * - ``gate_pulse``, low
     - ENA low; CLK rises, ENA rises while CLK is high and the latch is closed, then a CLK low pulse of ``width``
     - GCLK stays low until the low pulse (otherwise the latch did not hold and the probe is an error), and the rising edge that ends the pulse gives a GCLK pulse at most 10% late that stays high to the end

The hold rows of an enable follow "Design review of the architecture", section Second round: a hold with the enable rising can no longer pass on a false GCLK pulse in the current cycle (case S2), and a hold with the enable falling is judged like a flop's hold, so a GCLK pulse that rises late or dips in the high phase fails (finding R15). The high pulse width asks for a full-swing GCLK pulse, so a CLK pulse that never reaches GCLK fails at any width. ``signoff`` notes that no allowed input sequence shows the high pulse-width arc and does not simulate it, so ``apcorner check`` and the unit tests stand in for it, and ``signoff/pending`` holds the row ``own:signoff:ICGx1_ASAP7_75t_R/pulse_high``.

The CLK to GCLK delay is measured in three side states (ENA and SE at 1 and 0, 0 and 1, 1 and 1). Each state's tables are refined on their own, every state is then run on the union of the grids, and at each point the table keeps the state with the largest delay, with that state's transition. ``apcorner sim`` prints how many points of ``cell_rise`` and ``cell_fall`` each state gave, and the results record keeps the state of every point.

The times of the clock-gate probes are written on a 1 fs grid. With nine significant digits, the hold probe at tt, 320 ps slews and a separation of -38.4338884 ps had breakpoints at 98.4338884 and 1098.43389 ps, and ngspice stopped with "timestep too small" on a node of the CLK network. Half of 40 separations within 4e-7 ps of that value failed in the same way, and none on the 1 fs grid (a sweep of that deck on 2026-12-22, whose script is not kept in the repository).

Time step
---------

A constraint probe needs a finer step than a delay deck. Its pass test reads the output at a strobe 10% past the relaxed delay, and near the limit the delay grows slowly with the separation or the width, so a small error in the output's crossing time is multiplied in the constraint ("apcorner architecture", section Running ngspice). The probes' largest steps are therefore chosen against a converged reference (findings R23 and R27 of the design review's fourth round):

.. list-table::
   :header-rows: 1

   * - probe class
     - largest step
   * - setup and hold of the flop and of the clock gate
     - 1 ps (``apcorner.decks.PROBE_STEP_PS``)
   * - the flop's high pulse width
     - 1 ps (``apcorner.decks.PULSE_STEPS_PS``)
   * - the flop's low pulse width
     - 1 ps
   * - the clock gate's high pulse width
     - 0.5 ps
   * - the clock gate's low pulse width
     - 1 ps

Each relaxed probe runs at the step of the probes that read its delay, and the results record keeps the step of each relaxed figure; ``apcorner sim`` measures the relaxed figures of every step that a class uses before its searches start (``apcorner.measure.constraint.Engine.relaxed_steps``). The steps of every class and edge are in ``apcorner.decks.SETUP_HOLD_STEPS_PS`` and ``PULSE_STEPS_PS``, read through ``apcorner.decks.probe_steps``.

No class finishes at a fine step now. The flop's high pulse did, from 1 ps to 0.125 ps, until its windows judged retention only (section Pass tests); with them all 24 of its points converged at 0.25 ps and lie within 0.016 ps of their references at 1 ps (below), so it is searched whole at 1 ps like the other pulse classes. The staged search stays in the code for a class that needs it, with its tests. The search that finishes at a fine step (``apcorner.measure.search.staged``) runs at the first step until its bracket is at most 1 ps wide. At that switch the fine probe judges both ends of the bracket again, the passing end first, and an end that it judges otherwise widens the bracket, so the value and its failing end always rest on fine-step verdicts (finding R28 of the design review's fifth round). Before, the fine part probed the ends only where it needed them, so a coarse passing end inside a band where the coarse step passes and the fine step fails could be reported as it was. ``apcorner check`` searches each point in the same way. The tests are in ``tests/test_search.py``: ``test_staged_search_switches_at_a_bracket_one_ps_wide`` (1 ps switches, 1.001 ps does not), ``test_staged_bisection_switches_at_a_bracket_one_ps_wide``, ``test_staged_search_widens_where_the_coarse_passing_end_fails_at_the_fine_step`` (a linear and a step margin), ``test_staged_bisection_widens_where_the_coarse_passing_end_fails_at_the_fine_step`` and ``test_staged_search_widens_down_where_the_coarse_failing_end_passes_at_the_fine_step``.

Setup and hold are searched whole at 1 ps, not staged. A staged setup and hold search costs more than the whole one, because each point's search already needs only a few probes once its bracket is near, and the switch adds two probes at the fine step to every point. ``python -m apcorner.stagecost`` measures it (``reports/stage-cost.md``): in its run with ``-j 2`` on 2026-12-24 with the probes that start from the snapshot after the state pulse (section Start), on 2 of 8 cores beside other runs, every setup and hold table of DFFHQNx1 at wcs_cold, each setting from an empty cache, took 647 ngspice runs and 118 ngspice seconds searched whole at 1 ps, 1199 runs and 197 s staged from 2 ps (67% more seconds) and 1220 runs and 164 s staged from 4 ps (39% more). The run before the snapshot, at 8e7308b the same day, gave 168, 271 and 281 s (61% and 67% more). The staged tables lay within 0.203 ps of the whole search's, inside the 0.25 ps stop; that comparison is of two searches each stopped at 0.25 ps, not of values bisected to the step study's stop. So the setup and hold classes keep 1 ps throughout: a staged search of them would cost more than the whole one.

``python -m apcorner.stepstudy`` sets these steps against a reference (``reports/time-step.md``). The steps were first chosen from its run of 2026-12-24 with ``-j 6`` and its cache from a run with ``-j 5`` the same day (7829 ngspice runs in 1519 s for the first); the report in the repository is the later run of the same day named below, whose references and unstaged values are those of the first. Its points are every constraint arc and edge of DFFHQNx1 and ICGx1 at tt, wcs_cold and bcf, with each pin at 5 and 320 ps (constrained and related slew), the flop's pulse widths with D=0 and D=1, and the two points whose tables had been left out of their libraries (DFFHQNx1 D ``setup_rising fall_constraint`` at wcs_cold, 5/160 ps, and ICGx1 ENA ``setup_rising rise_constraint`` at tt, 20/320 ps), 182 points in all. Each point is bisected to 0.005 ps with every probe, the relaxed ones too, at 1 ps, then at 0.5 ps and so on down to 0.015625 ps, until one halving moves the value by no more than 0.02 ps and 0.25 ps has run (a class that finishes at a fine step runs down to that step). The value at the last step is the point's reference. All 182 points converged. Five needed 0.0625 ps or less, all of them high pulses of DFFHQNx1: with D=0 at 5 ps at tt (0.03125 ps) and at wcs_cold (0.0625 ps), with D=1 at 320 ps at tt and wcs_cold (0.0625 ps), and with D=1 at 320 ps at bcf, which converged only at 0.015625 ps (70.450 ps). The points were then bisected as ``apcorner sim`` runs them. Every one lies within 0.1 ps of its reference, the largest difference being ICGx1 ENA ``hold_rising fall_constraint`` at bcf, 320/5 ps (-0.074 ps).

The study also asks that the flop's staged high-pulse search, bisected to the study's stop as ``apcorner sim`` runs it (``apcorner.measure.search.staged_bisect``), land within 0.02 ps of a whole search at its fine step of 0.125 ps, with no allowance of its own (finding R29 of the design review's fifth round). In the study's run of 2026-12-24 (``python -m apcorner.stepstudy -j 4`` at 2b331c0 from an empty cache, 7664 ngspice runs simulated and 238 taken from its own cache, in 2637 s on 4 of 8 cores beside ``make ci JOBS=4``) it does at all 24 points of the flop's high pulse, the largest difference being D=1 at bcf and 320 ps (+0.013 ps). Every product value lies within 0.1 ps of its reference, the largest difference again ICGx1 ENA ``hold_rising fall_constraint`` at bcf, 320/5 ps (-0.074 ps). A rerun of the study with every probe of the flop and the clock gate started from the snapshot after the state pulse (section Start; ``python -m apcorner.stepstudy -j 4`` at e402712 on 2026-12-24 from an empty cache, 7727 ngspice runs simulated and 238 taken from its own cache, in 1450 s on 4 of 8 cores beside other runs) wrote the same report byte for byte. A third run, with every delay deck of a clocked arc from its snapshot 30 ps before edge a and every probe of the flop and the clock gate from its snapshot 5 ps before its first event (section Start; ``python -m apcorner.stepstudy -j 4`` at e5b7bd5 on 2026-12-25 from an empty cache, 7775 ngspice runs simulated and 238 taken from its own cache, in 1749 s on 4 of 8 cores, beside ``make all JOBS=4`` on the other 4 for its first 20 minutes), wrote the same report but for the date of its delay section: every delay change, reference, product value and staged-against-whole difference is the same to the report's digits. Every reference and every setup, hold and unstaged pulse product value of the run at 2b331c0 is the value of the study before it (the run of 2026-12-24 with an 800 ps relaxed window and no re-probe at the switch) to the report's 0.001 ps; only the staged points moved, by 0.052 ps at most. Before the re-probe the staged search missed the old 0.05 ps limit at one point, DFFHQNx1 CLK ``min_pulse_width rise_constraint`` with D=0 at wcs_cold and 5 ps, where it gave 47.054 ps and the whole search 47.109 ps (-0.055 ps). A sweep of that point at 0.125 ps in 0.01 ps steps passes at 47.06 ps, fails at 47.05 ps and from 47.07 to 47.10 ps, and passes from 47.11 ps on, so the coarse stage had left a passing end on a lone passing width that the fine stage never judged again. With the re-probe the same point gives 47.106 ps (-0.003 ps from the whole search, -0.015 ps from the reference of 47.120 ps at 0.0625 ps). The sweep stayed as ``tests/test_constraint_decks.py::test_high_pulse_verdict_is_monotone_in_width[wcs_cold_d0_5ps]``, a listed miss, because the verdict there was not monotone in the width, until the windows judged retention only (section Pass tests): since 136e7a9 the limit there lies at 38.53 ps, every width of the sweep passes, and ``test_high_pulse_verdict_crosses_its_limit_once`` sweeps across the new limit at tt and wcs_cold. A whole search at 0.125 ps for every probe of the flop's high pulse was not taken, because a probe of that table at 0.125 ps takes about 6.6 times as long as one at 1 ps (1.79 s against 0.27 s for the D=0 high pulse at tt, 5 ps and 31.71 ps, one run each on one core on 2026-12-24, by a script that is not kept), and CI must end within 60 minutes on 2 cores (``reports/ci-budget.md``).

With the retention windows (section Pass tests) the study was run again from its cache: ``python -m apcorner.stepstudy -j 4`` on the work tree of 136e7a9 on 2026-12-25 (997 ngspice runs simulated and 6908 taken from its cache, 297 s on 4 of 8 cores) with the flop's high pulse still staged from 1 ps to 0.125 ps, and again with it whole at 1 ps (80 simulated, 22 s), which wrote ``reports/time-step.md``. The setup, hold and clock-gate rows and the flop's low-pulse rows did not change. Every high-pulse point converged at 0.25 ps; the staged search lay within 0.003 ps of the whole search at 0.125 ps at every point (worst -0.003 ps, D=1 at wcs_cold and 320 ps, and D=1 and D=0 at bcf), and the whole search at 1 ps lies within 0.016 ps of the reference at every point (D=0 at bcf and 5 ps, +0.016 ps). The largest difference of any point from its reference stays ICGx1 ENA ``hold_rising fall_constraint`` at bcf, 320/5 ps (-0.074 ps). The high-pulse row of the table below gives the largest difference from the reference at 0.125 ps at each step, from the staged run's values, read by a script on the study's cache that is not kept.

With the flop's probes waiting 500 ps after the state pulse (section Start), ``python -m apcorner.stepstudy -j 4`` at df9d1a6 on 2026-12-26 (7519 ngspice runs simulated and 209 taken from its own cache, in 1141 s on 4 of 8 cores beside other runs) wrote ``reports/time-step.md`` again. 13 of its 182 constraint rows changed, all of them DFFHQNx1's; the largest moves of a reference are D ``setup_rising fall_constraint`` at wcs_cold, 5/5 ps (5.484 to 3.203 ps), and D ``setup_rising rise_constraint`` there (15.126 to 15.523 ps), and the delay section changed only in its date. All 182 points converged at 0.25 ps, every product value lies within 0.1 ps of its reference, and the largest difference from the reference of each class in that report is the same as before, so the steps stand. The table below is from the runs named above; its 0.5 and 0.25 ps columns were not read again from the run of df9d1a6.

The steps of the pulse classes other than the flop's high pulse were chosen from the same study: at 1 ps the flop's low pulse lies within 0.012 ps of its reference at every point, and the clock gate's low pulse within 0.066 ps; the clock gate's high pulse lies 0.105 ps from its reference at 1 ps (tt, 5 ps) and within 0.012 ps at 0.5 ps. Setup and hold lie within 0.074 ps at 1 ps. The largest step moves each class as follows, the largest difference from the reference at any point of the class (the same run):

.. list-table::
   :header-rows: 1

   * - class
     - 1 ps
     - 0.5 ps
     - 0.25 ps
     - 0.125 ps
   * - flop setup
     - -0.051
     - -0.020
     - 0.000
     -
   * - flop hold
     - -0.062
     - -0.016
     - 0.000
     -
   * - flop high pulse (windows of 10% past the relaxed reach, run at 2b331c0)
     - -0.699
     - -0.359
     - -0.105
     - -0.074
   * - flop high pulse (retention windows, run at 136e7a9)
     - +0.016
     - -0.008
     - -0.008
     - 0.000
   * - flop low pulse
     - -0.012
     - +0.008
     - +0.004
     - 0.000
   * - clock-gate setup
     - -0.062
     - -0.016
     - 0.000
     -
   * - clock-gate hold
     - -0.074
     - -0.020
     - 0.000
     -
   * - clock-gate high pulse
     - -0.105
     - -0.012
     - -0.012
     - 0.000
   * - clock-gate low pulse
     - -0.066
     - -0.020
     - -0.012
     - 0.000

These figures were read from the study's values at each step, written out by a script run on the study's cache that is not kept in the repository; ``reports/time-step.md`` gives each point's steps, reference and product value.

The second simulation (section Second simulation) runs each probe class at the finest step at which a point of that class took its reference, which the study's last table gives, and where a point of its own is a point of the study at the same corner, at that point's reference step.

The delay and slew decks of ``apcorner sim`` and ``apcorner check`` take a hundredth of the output edge that their load allows as the largest step (9 ps/fF times the load, at least 1 ps, ``apcorner.decks.delay_step``), so a deck at 46.08 fF runs at 4.15 ps and every load up to 11 fF at 1 ps. Against 1 ps, this moved no figure of 24 decks (DFFHQNx1, DHLx2 and ICGx1 at tt and wcs_cold, 5 and 320 ps slews, 23.04 and 46.08 fF) by more than 0.535 ps (ICGx1 CLK to GCLK cell_fall at wcs_cold, 5 ps and 46.08 fF, 233.2 ps), in a run on 2026-12-23 whose script is not kept in the repository. That is over the 0.1 ps that the study allows and under the 5% or 2 ps that ``apcorner check`` allows a delay; the delay decks have no converged reference yet, and the finding stands in ``signoff/pending`` as ``own:study:delay_step_rule``. The study's delay part names the steps it ran, because it sets them itself.

A probe whose transient stops with "timestep too small" runs again at the next two smaller steps of 1, 0.5, 0.25 ps and so on under its own (``apcorner.decks.smaller_steps``, ``apcorner.spice.Runner.run``), and only when every run stops is it an error. The outcome then comes from the smaller step, and ``apcorner sim`` prints the probe and keeps it in the results under ``smaller_step_runs``. This was added after a run of the supply fault's build (SS, 0.77 V, -40 C) stopped on a DFFHQNx1 low pulse-width probe at 320 ps slew at 4 ps, under an earlier rule in which a probe's step followed its slowest ramp. Two other probes stopped where a ramp starts when their times had nine significant digits, and both run on the 1 fs grid that every probe now uses. One of them is kept as ``tests/cases/pulse_timestep_stop.sp``, and ``tests/test_constraint_decks.py`` shows that it stops at its own step and runs again at a smaller one. Delay and slew decks follow the same rule, because the DHLx2 D to Q deck at bcf, 14.14 ps slew and 46.08 fF stopped at its load's step of 4.15 ps in the first release build (``make release-libs JOBS=6`` on 2026-12-23) and ran at 1 ps. ``tests/test_decks.py::test_latch_delay_that_stops_at_bcf_runs_again_at_one_ps`` runs that deck.

The kit's tables
----------------

signoff's ``reference`` check compares every written library at tt, kit_ss and kit_ff with the kit's shipped tables at the same conditions. It gates the median error of delay and slew (25% on plain netlists), and it gives the median error of the constraint tables without judging it. We do not judge that figure either. The kit's libraries do not say which pass test made their setup, hold and pulse-width tables, while ours are the least separation that passes the tests of section Pass tests, so the two differ by definition as well as by model. In signoff's run in ``make release JOBS=6`` on a clean clone of 3899231 (2026-12-23) the constraint entries lie 17.4%, 12.6% and 18.0% from the kit's at the median at tt, kit_ss and kit_ff, against 3.3%, 5.1% and 2.1% for delay and slew. Of the constraint entries more than 50% under the kit's, 138 of 166 at tt, 117 of 133 at kit_ss and 131 of 162 at kit_ff are hold entries. The rest are setup entries within a few picoseconds of zero, where a small difference is a large ratio, and pulse widths at the largest slews (DFFHQNx1 at tt at the three largest slews: 161, 227 and 321 ps in the kit's tables, 66 to 103 ps in ours). The figures of each corner are in ``reports/release/check.md``, which names its run.
