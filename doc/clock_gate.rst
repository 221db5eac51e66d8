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

``python -m apcorner.clockgate LIB`` runs ``synth/clockgate.sh`` on the library, which reads the design and the library, runs ``proc``, ``opt`` and ``clockgate -liberty``, and writes the mapped design as JSON. The design is an eight-bit register that loads ``d`` on the rising edge of ``clk`` while ``en`` is high. The cell is taken as picked when the mapped design holds exactly one ICGx1_ASAP7_75t_R instance with ENA on ``en``, SE tied low and CLK on ``clk``, and every flop is a plain ``$dff`` cell clocked by its GCLK with ``d`` straight on its D input.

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

Bank check
----------

``python -m apcorner.bank LIB --corner CORNER`` takes the same register through to cells and links it in OpenSTA. ``synth/bank.sh`` reads the design, our library and the kit's INVBUF library, and runs::

   proc; opt; clockgate -liberty LIB; techmap; opt; dfflibmap -liberty LIB;
   abc -liberty SIMPLE -liberty INVBUF; opt_clean

It writes the mapped netlist as Verilog for OpenSTA and as JSON for the judge. ``techmap`` must run before ``dfflibmap``, because ``dfflibmap`` stops on the wide ``$dff`` with ``Wide register cell type $dff is not supported``. The kit libraries are read as installed under ``$FLOW_HOME/platforms/asap7/lib/NLDM/`` in their ``.lib.gz`` form. Their flavour follows the flops of LIB (an ``_R`` flop takes RVT) and their process follows the corner table (``tt`` and ``typ_hot`` take TT, ``wcs``, ``wcs_cold`` and ``kit_ss`` take SS, ``bcf`` and ``kit_ff`` take FF). The first line of LIB must name the same corner.

ABC in Yosys 0.69 refuses INVBUF on its own with ``Library with only 2 cell classes cannot be used.``, because inverters and buffers are its only classes. We therefore give abc the SIMPLE library of the same flavour and process first and INVBUF second. SIMPLE only gives ABC its third class, and the judge admits no SIMPLE cell.

The judge passes the mapped design when all of these hold:

* No cell type starting with ``$`` is left.
* There is exactly one clock gate of LIB (a cell with ``clock_gating_integrated_cell``), with CLK on ``clk``, ENA on ``en``, SE tied low and a one-bit GCLK.
* There are exactly eight flops of LIB (cells with an ``ff`` group), all clocked by that GCLK, and each loads its own bit of ``d``.
* Every other instance is a cell of INVBUF, and each bit of ``q`` is driven through INVBUF cells by the flop that loads the same bit of ``d``.

``sta/link_bank.tcl`` then reads LIB, INVBUF and the Verilog netlist, runs ``link_design clock_gated_bank`` and prints ``bank: linked N instances``. It is run as ``sta -no_init -no_splash -exit``, and every non-empty line of its output must be understood. A ``Warning`` or ``Error`` line fails the check, the marker line is read, and any other line stops the check as unparsed. N must equal the number of instances in the JSON.

Yosys keeps a merged library cache for ABC in ``$TMPDIR/yosys-liberty-scl-cache-UID``. With a shared ``/tmp``, runs of 2026-12-24 that followed an earlier failed conversion ended with ``ERROR: ABC failed with status B``, while every run with its own fresh TMPDIR passed. Every Yosys run therefore gets a new folder from ``tempfile.mkdtemp(prefix="bank", dir="/tmp")``, which is removed afterwards. The path must stay short, because ABC hangs when TMPDIR is about 45 characters long and TERM is unset or ``dumb``.

A ``Warning:`` line of the Yosys log fails the check. The ``ABC: Warning`` lines that ABC echoes into the log do not count, because ABC prints two of them for this design (one for the multi-output cells of SIMPLE and one because the network is combinational).

.. list-table::
   :header-rows: 1

   * - exit status
     - meaning
   * - 0
     - the judge and the link passed, and one summary line names the library, the flops, the clock gate, the INVBUF cells and the instance count that OpenSTA linked
   * - 1
     - the tools ran but a condition failed: LIB holds no flop, the judge failed, Yosys printed a warning, OpenSTA printed a warning or an error, or OpenSTA linked a different number of instances
   * - 2
     - the check could not run: LIB or a kit file is missing or cannot be parsed, the corner is unknown or differs from the one LIB was written at, ``yosys`` or ``sta`` is not on PATH, either tool exited non-zero or took longer than 120 s, Yosys left no JSON, or OpenSTA printed an unparsed line or no marker line

A library without the clock-gate attributes gives exit status 1, because Yosys keeps the enable as a NAND2xp33 and OR2x2 feedback path from SIMPLE in front of every flop and no clock gate is placed. A library without a flop also gives exit status 1, and the check stops before Yosys runs. Yosys itself would stop in ``dfflibmap`` with ``ERROR: FF ... (type $_DFF_P_) cannot be legalized: D flip-flops are not supported``, so it never leaves a generic ``$_DFF_P_`` behind.

``tests/test_bank.py`` covers these cases:

.. list-table::
   :header-rows: 1

   * - tests
     - what they show
   * - ``test_ci_corner_passes``
     - the merged samples of tt and wcs_cold pass with eight flops, one clock gate and 17 linked instances
   * - ``test_library_without_gate_attributes_is_a_miss``, ``test_library_without_flop_is_a_miss``, ``test_yosys_stops_on_a_library_without_flop``
     - the two broken libraries above, and the Yosys error on the second
   * - ``test_garbled_library_fails``, ``test_missing_library_fails``, ``test_unknown_corner_fails``, ``test_library_of_another_corner_fails``
     - inputs the check cannot use give exit status 2
   * - ``test_kit_libraries_follow_the_corner``, ``test_kit_library_missing_fails``, ``test_invbuf_cells_are_read``, ``test_garbled_kit_library_fails``
     - the kit library of each of the seven corners, and a missing or garbled kit file
   * - ``test_yosys_not_on_path_fails``, ``test_sta_not_on_path_fails``, ``test_yosys_crash_fails``, ``test_sta_exit_status_fails``
     - missing and failing tools give exit status 2
   * - ``test_yosys_warning_is_a_miss``, ``test_abc_warning_alone_passes``, ``test_yosys_gets_its_own_short_tmpdir``
     - the Yosys log rule and the fresh, short TMPDIR that is removed afterwards
   * - ``test_link_count_unlike_the_netlist_is_a_miss``
     - a linked count other than the JSON's instance count is a miss
   * - the judge tests on synthetic designs
     - a passing design, a ``$_NOT_`` or ``$_DFF_P_`` left, a flop outside LIB, a NAND2 or a latch in place of an inverter, seven and nine flops, a flop on ``clk``, zero and two clock gates, each wrong clock-gate pin, crossed flops, a flop on a constant, an undriven ``q`` bit, and a design with no module or a narrower ``d``
   * - the OpenSTA output tests
     - a Warning and an Error line give exit status 1, an unknown line and a missing or doubled marker give exit status 2

On the merged samples of all seven corners the check passed with eight DFFHQNx1_ASAP7_75t_R flops, one ICGx1_ASAP7_75t_R and eight INVx1_ASAP7_75t_R, and OpenSTA linked 17 instances with no message.
