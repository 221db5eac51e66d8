"""The wait between a probe's state pulse and its first edge: a setup table at sharp edges at a slow hot corner
against a flop whose capturing edge follows an ordinary low phase."""

import pytest

from apcorner import check, second
from test_history import FLOP, second_bench, written_value

# D setup_rising fall_constraint at wcs, both edges 5 ps: the grid point where the wait before the probe's
# first edge is shortest, at the corner where the flop recovers slowest from the state pulse
SHARP = second.Point(FLOP, "D", "setup_rising", "fall", 5.0, 5.0)


@pytest.mark.ngspice
def test_sharp_setup_after_an_ordinary_low_phase_against_the_written_table(tmp_path):
    # the second simulation's own deck, whose data edge comes at least 1 ns after the pulse that writes the state
    written = written_value(FLOP, "wcs", "D", "setup_rising", "fall_constraint", SHARP.slew, SHARP.clock_slew)
    bench = second_bench(tmp_path, SHARP, "wcs")
    low, high = second.bracket(written)
    direct = second.bisect(bench.passes, low, high).value
    judged = check.judge("setup", written, direct)
    assert not judged["miss"], f"table {written:.3f} ps against {direct:.3f} ps after an ordinary low phase"
