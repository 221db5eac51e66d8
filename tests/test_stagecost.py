"""The stage cost report on made-up figures, without ngspice."""

import datetime

import pytest

from apcorner import stagecost
from apcorner.errors import ApcornerError

WHOLE = (1.0, None)
STAGED = (2.0, 1.0)


def grid(moved=0.0, at=(0, 1)):
    values = [[10.0, 11.0], [12.0, 13.0]]
    values[at[0]][at[1]] += moved
    return {"setup_rising D rise_constraint": values, "hold_rising D fall_constraint": [[1.0, 2.0], [3.0, 4.0]]}


def setting(values, seconds, unaccounted=0):
    return {"values": values, "probes": 100, "runs": 90, "unaccounted": unaccounted, "seconds": seconds, "wall": 1.0}


@pytest.mark.parametrize("first, second", [((0.2, (0, 1)), (-0.3, (1, 0))), ((-0.3, (1, 0)), (0.2, (0, 1)))])
def test_largest_difference_in_either_order(first, second):
    other = grid(*first)
    name = "setup_rising D rise_constraint"
    other[name][second[1][0]][second[1][1]] += second[0]
    assert stagecost.largest_difference(grid(), other)[0] == pytest.approx(-0.3)


@pytest.mark.parametrize("other", [{"setup_rising D rise_constraint": [[10.0, 11.0], [12.0, 13.0]]},
                                   {**grid(), "hold_rising D fall_constraint": [[1.0], [3.0]]}])
def test_settings_with_other_tables_or_grids_fail(other):
    with pytest.raises(ApcornerError):
        stagecost.largest_difference(grid(), other)


def test_report_sets_each_staged_setting_against_the_whole_search():
    found = {WHOLE: setting(grid(), 200.0), STAGED: setting(grid(0.125), 276.0)}
    text = stagecost.report("C", "wcs_cold", found, 2, "python -m apcorner.stagecost", datetime.date(2026, 12, 24))
    assert "| whole at 1 ps | 100 | 90 | 200 | | |" in text
    assert "| staged, 2 ps then 1 ps | 100 | 90 | 276 | +38% seconds | +0.125 (setup_rising D rise_constraint, " \
           "row 1, column 2) |" in text


def test_report_without_the_whole_search_first_or_with_unaccounted_runs_fails():
    with pytest.raises(ApcornerError, match="whole search"):
        stagecost.report("C", "wcs_cold", {STAGED: setting(grid(), 1.0)}, 2, "run", datetime.date(2026, 12, 24))
    found = {WHOLE: setting(grid(), 200.0), STAGED: setting(grid(), 276.0, unaccounted=1)}
    with pytest.raises(ApcornerError, match="printed no accounting"):
        stagecost.report("C", "wcs_cold", found, 2, "run", datetime.date(2026, 12, 24))
