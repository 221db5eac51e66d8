Clock gate in Liberty
=====================

ICGx1_ASAP7_75t_R is a latch followed by an AND gate. The latch is transparent while CLK is low and holds ENA or SE in its node IQ, and GCLK is CLK AND IQ, so GCLK can only pulse when the enable was set up before the rising edge of CLK. Liberty describes this with ``clock_gating_integrated_cell : latch_posedge_precontrol`` at cell level, a ``statetable`` for IQ, a ``state_function`` on GCLK and one clock-gate attribute on each pin. The cell description is ``CLOCK_GATE`` in ``apcorner/cells.py``, and ``apcorner lib`` writes it through the same cell template as the flop and the latch.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - Liberty attributes besides timing and capacitance
   * - CLK
     - input
     - ``clock : true``, ``clock_gate_clock_pin : true``
   * - ENA
     - input
     - ``clock_gate_enable_pin : true``
   * - SE
     - input
     - ``clock_gate_test_pin : true``
   * - GCLK
     - output
     - ``state_function : "CLK & IQ"``, ``clock_gate_out_pin : true``
   * - IQ
     - internal
     - ``internal_node : "IQ"``

The inputs carry their measured capacitance as on the other cells. IQ has no capacitance and no timing. GCLK has the CLK to GCLK delay arc (``combinational``, ``positive_unate``), ENA and SE each have ``setup_rising`` and ``hold_rising`` against CLK, and CLK has ``min_pulse_width``.

Statetable
----------

The statetable has the inputs CLK, ENA and SE and the one state IQ:

.. list-table::
   :header-rows: 1

   * - CLK ENA SE
     - IQ now
     - IQ next
   * - L L L
     - ``-``
     - L
   * - L L H
     - ``-``
     - H
   * - L H L
     - ``-``
     - H
   * - L H H
     - ``-``
     - H
   * - H - -
     - ``-``
     - N

Before it writes the cell, the writer checks every row. A row must have three colon fields, one input token for each input from L, H and ``-``, one current-state token for each state from L, H and ``-``, and one next-state token from L, H, N, ``-`` and X. Every vector of input and current-state levels must then meet exactly one row. A garbled row, a vector that no row covers or a vector that two rows cover raises ``ApcornerError`` with the cell name and the row number or the vector (for example ``no statetable row covers CLK=L ENA=H SE=L IQ=L``), and no library is written. Note that OpenSTA also warns about a bad token (a ``Q`` in an input field gave ``Warning 1304: ... table input value 'Q' not recognized.``), but Yosys ``read_liberty -lib`` printed nothing for the same row, and neither reader said anything about ``state_function : "CLK & XQ"``, a name that is not in the cell.

signoff's ``logic`` check simulates the cell through its input sequences and checks that GCLK settles as the written Liberty model says (its GCLK item reported 55 steps that agree at each corner). It passed for ICGx1 at tt and at wcs_cold in ``signoff run signoff/ci.toml`` on 2026-12-23 (six of six items with DFFHQNx1 and DHLx2), so no own statetable transient stands in for it. Its ``arcs`` check notes that no allowed input sequence shows the high pulse-width arc and does not simulate it (``doc/constraints.rst``, section Clock gate).

Forms tried
-----------

Liberty allows the internal state to be written in more than one way, so we wrote four forms and gave each to both readers. The library under test was written by ``liberty.write_cell`` from the fake clock-gate record of the test suite (``write_fake_icg_record`` in ``tests/conftest.py``), so its tables are test inputs and not characterised numbers. Form A is what the writer produces, and the others are text edits of it. Each form was read with:

* OpenSTA 3.1.0, ``sta -no_init -exit`` on a Tcl file with ``read_liberty`` of the library, once alone and once followed by ``report_lib_cell``.
* Yosys 0.69, ``yosys -p "read_liberty -lib LIB"``.
* Yosys 0.69, ``synth/clockgate.sh LIB``, which maps the register of ``tests/cases/clock_gated_bank.v`` with ``clockgate -liberty``.

.. list-table::
   :header-rows: 1

   * - form
     - written as
     - OpenSTA ``read_liberty``
     - Yosys ``read_liberty -lib``
     - Yosys ``clockgate -liberty``
   * - A
     - ``pin (IQ)`` with ``direction : internal``, ``internal_node : "IQ"`` and the related power and ground pins
     - no message, ``report_lib_cell`` lists ``IQ internal``
     - no message
     - ``Selected rising edge ICG \ICGx1_ASAP7_75t_R from Liberty file`` and ``Converted 1 FFs.``
   * - B
     - as A without the related power and ground pins on IQ
     - no message, ``report_lib_cell`` lists ``IQ internal``
     - no message
     - same as A
   * - C
     - statetable with no ``pin (IQ)``
     - no message, ``report_lib_cell`` lists ``IQ unknown``
     - no message
     - same as A
   * - D
     - as C with ``internal_node : "IQ"`` on GCLK
     - no message, ``report_lib_cell`` lists ``IQ unknown``
     - no message
     - same as A

All four forms pass the rule of no warning in either reader, and in all four Yosys picks the cell. In C and D OpenSTA makes up a port IQ of unknown direction from the statetable, and D also tells a reader that GCLK is the node IQ itself, which is wrong for a gate whose output is CLK AND IQ. The writer therefore uses form A, which declares IQ as an internal pin. Neither reader objected to the related power and ground pins on IQ, so the pin keeps them like every other pin of the cell.

Yosys ``read_liberty`` without ``-lib`` stops with ``ERROR: Missing function on output GCLK of cell ICGx1_ASAP7_75t_R.`` in all four forms, because an output with only a ``state_function`` gives Yosys no model of the cell. The kit's own sequential library stops on the same cell (``ERROR: Missing function on output IQ of cell ICGx1_ASAP7_75t_R.``). The ORFS synthesis script reads the libraries with ``-lib`` and a second time with ``-ignore_miss_func``, and that second read of every form printed the note ``Ignoring cell ICGx1_ASAP7_75t_R with missing function on output GCLK.`` and no warning.

Mapping check
-------------

``python -m apcorner.clockgate LIB`` runs ``synth/clockgate.sh`` on the library, which reads the design and the library, runs ``proc``, ``opt`` and ``clockgate -liberty``, and writes the mapped design as JSON. The design is a two-bit register that loads ``d`` on the rising edge of ``clk`` while ``en`` is high. The cell is taken as picked when the mapped design holds exactly one ICGx1_ASAP7_75t_R instance with ENA on ``en``, SE tied low and CLK on ``clk``, and both flops are plain ``$dff`` cells clocked by its GCLK with ``d`` straight on their D inputs.

.. list-table::
   :header-rows: 1

   * - exit status
     - meaning
   * - 0
     - the cell was picked as described above
   * - 1
     - Yosys ran cleanly but did not pick the cell (no instance, a wrong connection or a flop left with its enable)
   * - 2
     - the check could not run: the library is missing, ``yosys`` is not on PATH, Yosys failed or took longer than 120 s, printed a warning or an error, or left no JSON

A library without the clock-gate attributes gives exit status 1, because Yosys finds no clock gate and keeps the ``$dffe``. A library with two pins marked ``clock_gate_enable_pin`` gives exit status 2, because Yosys warns ``Malformed liberty file - multiple clock_gate_enable_pin in cell ICGx1_ASAP7_75t_R``. ``tests/test_clockgate.py`` runs both cases and the missing library, the missing tool and a crashing tool.
