Setup, hold and pulse width
==========================

``apcorner sim`` measures the constraint arcs of a cell after its delay tables and pin capacitance. For DFFHQNx1 these are ``setup_rising`` and ``hold_rising`` of D against the rising edge of CLK, with a ``rise_constraint`` and a ``fall_constraint`` table each, and ``min_pulse_width`` of CLK with a high-pulse table (``rise_constraint``) and a low-pulse table (``fall_constraint``). The code is ``apcorner/measure/constraint.py`` with the deck templates ``templates/decks/constraint.sp.j2`` and ``templates/decks/pulse.sp.j2``.

Probes
------

A probe is one transient at one separation. The deck powers up from zero with ``uic`` and a clock pulse with 5 ps edges then writes the flop's first state. The output is loaded with the delay grid's smallest load (0.72 fF). Every stimulus is a ramp whose 10% to 90% time is the table slew, so it runs from rail to rail in slew / 0.8. Separations are taken between the half-swing points of the two edges.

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

The relaxed probes give the clock-to-output delay (half swing to half swing) and the reach (half swing of the clock to 10% of the output's final rail) for both output edges at every related slew. A relaxed edge 150 ps away moves the relaxed delay by less than 0.02 ps against one 300 ps away, at tt and at wcs_cold (a run of the relaxed decks at 5 and 320 ps related slew with the relaxed gap set to 300, 150 and 100 ps, on 2026-12-22; its script is not kept in the repository). Each probe's stop time follows from its own ramps and the relaxed reach, so a probe at small slews is short.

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
     - the leading edge's strobe finds the new value, the output stays within 10% of it until the next edge, and the next edge's strobe and window find the old value
   * - ``flop_pulse``, low
     - the trailing (active) edge's strobe finds the new value, and the output stays within 10% of it to the end

A probe whose output is not at its first level before the probe's edges is an error, and so is a missing measure, a crossing lost where none is allowed, a non-zero exit, a failed transient or a stimulus warning. A failing probe is a result like a passing one, and both are cached.

Bisection
---------

Each table row (one constrained-pin slew) is one chain of bisections over the related-pin slews. The first point of a row starts from the bracket of minus to plus the relaxed delay (for a pulse width, from 1 ps to twice the relaxed delay). Every later point starts from plus and minus 5 ps around the value extrapolated along a straight line from the row's last two points (from the one point, for the second). The low end is assumed to fail and the high end to pass, and neither is probed until the final bracket touches it. Bisection stops when the bracket is narrower than 0.25 ps, and the passing end is the value. An end that does not behave as assumed doubles the bracket's span outward, at most 8 times, and then the measurement fails with an error. The low end of a pulse width never goes under 1 ps, and a probe that passes at 1 ps gives 1 ps.

A pulse-width table is measured with D=0 and with D=1 as the captured value, and the larger of the two is written at each point, so the library is optimistic for neither. The Liberty group carries no ``when``.

All chains of a cell run at once, and the runner's run folders bound the ngspice runs to the worker count.

Refinement
----------

A constraint midpoint costs a whole bisection, so the measured neighbours choose the midpoints first. For each interval of each axis, on each grid line, a parabola through three neighbouring points on either side is compared with the straight line at the geometric midpoint. Only where the larger gap exceeds 0.5 ps is the midpoint bisected, from plus and minus 5 ps around the parabola's value. Where the table's bilinear value then misses the bisected value by more than 1 ps, the midpoint joins the index, and the rest of its row or column is measured. A table whose index did not grow stops, and no table runs more than two passes.

Setup and hold window
---------------------

For each data edge, setup plus hold must be positive at every point of the union of the two tables' grids, each table read as STA reads it. A pair that is not positive is printed by ``apcorner sim``, stored in the results, and ``apcorner lib`` then refuses to write the cell, naming the pair and its sum.

signoff does not simulate the window, so ``tests/test_constraint_decks.py::test_window_against_a_sweep_of_the_data_edge`` compares it once with a second simulation. At tt and 5 ps slews it bisects the setup and hold of a rising D, then moves the D edge across the clock in 0.25 ps steps and runs both probes at every position. The positions at which neither probe passes must form one stretch whose length matches setup plus hold within 0.5 ps, and no position may pass both.

Clock gate
----------

ICGx1 has ``setup_rising`` and ``hold_rising`` of ENA and of SE against the rising edge of CLK, each with the other enable held low, and ``min_pulse_width`` of CLK. Its probes are drawn by ``apcorner.decks.gate_deck`` and ``gate_pulse_deck`` from ``templates/decks/gate.sp.j2`` and ``gate_pulse.sp.j2``. CLK is low from the start, so the enable latch is transparent and takes the first levels of ENA and SE without an initial pulse. The relaxed probe has the enable set long before CLK and gives the relaxed delay and reach of both GCLK edges at each CLK slew. A setup probe has one rising CLK edge. A hold probe has three (the rise, a fall after the relaxed reach and a window, and the next rise after the enable's ramp has ended and the relaxed gap has passed), so it costs about twice a flop probe. The first point of each row is bracketed from minus to plus three relaxed GCLK delays, because the clock gate's setup and hold lie near that far from the clock.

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

A probe's largest step is its slowest ramp divided by 100, but never less than the probe floor of 2 ps (``apcorner.decks.probe_step``), so a probe at small slews runs at 2 ps and one with a 320 ps slew (a 400 ps ramp) at 4 ps. The delay and capacitance decks keep their 1 ps. These are the first of the cuts that "apcorner architecture", section CI, lists for a CI run past 45 minutes. The floor of 2 ps rests on the study below, in which halving 2 ps moved no constraint by more than halving 1 ps did. The study's last part bisects points at 5 and 320 ps slews once with the probe steps and once with every probe at 1 ps (figures in ``reports/time-step.md``), against the study's limit of 0.1 ps, and the finding stands in ``signoff/pending`` as ``own:study:probe_step_rule``.

The delay and slew decks of ``apcorner sim`` and ``apcorner check`` take a hundredth of the output edge that their load allows as the largest step (9 ps/fF times the load, at least 1 ps, ``apcorner.decks.delay_step``), so a deck at 46.08 fF runs at 4.15 ps and every load up to 11 fF at 1 ps. Against 1 ps, this moved no figure of 24 decks (DFFHQNx1, DHLx2 and ICGx1 at tt and wcs_cold, 5 and 320 ps slews, 23.04 and 46.08 fF) by more than 0.535 ps (ICGx1 CLK to GCLK cell_fall at wcs_cold, 5 ps and 46.08 fF, 233.2 ps), in a run on 2026-12-23 whose script is not kept in the repository. The time step study's delay part still names the steps it ran, because it sets them itself.

A probe whose transient stops with "timestep too small" runs again at 1 ps and then at 0.5 ps (``apcorner.spice.Runner.run``), and only when every run stops is it an error. The outcome then comes from the smaller step, and ``apcorner sim`` prints the probe and keeps it in the results under ``smaller_step_runs``. This was added after a run of the supply fault's build (SS, 0.77 V, -40 C) stopped on a DFFHQNx1 low pulse-width probe at 320 ps slew at 4 ps, a probe that runs at 3, 2 and 1 ps. Two other probes stopped where a ramp starts when their times had nine significant digits, and both run on the 1 fs grid that every probe now uses. One of them is kept as ``tests/cases/pulse_timestep_stop.sp``, and ``tests/test_constraint_decks.py`` shows that it stops at its own step and runs again at 1 ps.

``python -m apcorner.stepstudy`` (run on 2026-12-22, ``reports/time-step.md``) bisects six setup, hold and pulse-width points to 0.02 ps at 0.5, 1 and 2 ps at tt and wcs_cold (with the rule, the points at 320 ps slews ran at 4 ps at every step, so only the two points at 5 ps slews compare the named steps in full). Halving the step moves every setup and hold point by less than 0.1 ps, but it moves the high pulse width with D=0 at wcs_cold and 5 ps slew by 0.321 ps, and that point still scatters by 0.14 ps between 0.25 and 0.125 ps steps (a run of the same bisection at 0.125, 0.25, 0.5 and 1 ps at that point only, on 2026-12-22, whose script is not kept in the repository). The written pulse width there is the D=1 case, which moves by 0.035 ps. The finding stands in ``signoff/pending`` as ``own:study:constraint_time_step``.
