import pytest

from apcorner import cells, corners, kit, spice
from apcorner.errors import ApcornerError
from apcorner.measure import delay
from conftest import CELL

VOLTAGE = 0.63
GOOD = {
    "delay_fall": 41e-12,
    "slew_fall": 23e-12,
    "delay_rise": 47e-12,
    "slew_rise": 29e-12,
    "before_a": 0.629,
    "after_a": 0.001,
    "before_b": 0.002,
    "after_b": 0.628,
}


def arc_tables(lib_header):
    corner = corners.get("wcs_cold", lib_header.nom_voltage)
    arc = cells.kind(CELL).delay_arcs[0]
    return delay.ArcTables(None, CELL, kit.ports(CELL), arc, corner, lib_header, "netlist.sp", "7nm_SS.pm")


def outcome(**changes):
    return spice.Outcome({**GOOD, **changes}, [], False)


# refinement worst pick
@pytest.mark.parametrize("others", [[1.44, 2.88], [2.88, 1.44]])
def test_worst_miss_picks_the_larger_load(lib_header, others):
    tables = arc_tables(lib_header)
    for load in others:
        tables.points[(7.0, load)] = {name: 30.0 for name in delay.TABLES}
    misses = {1.44: 0.4, 2.88: 0.7}
    worst = tables.worst_miss(7.0, others, lambda load, name: 30.0 + (misses[load] if name == "cell_fall" else 0.0))
    assert (worst["other"], worst["table"]) == (2.88, "cell_fall")
    assert worst["miss"] == pytest.approx(0.7)
    assert not worst["over"]


@pytest.mark.parametrize("larger, smaller", [("cell_rise", "fall_transition"), ("fall_transition", "cell_rise")])
def test_worst_miss_picks_the_larger_table(lib_header, larger, smaller):
    tables = arc_tables(lib_header)
    tables.points[(5.0, 7.0)] = {name: 30.0 for name in delay.TABLES}
    misses = {larger: 0.9, smaller: 0.3}
    worst = tables.worst_miss(7.0, [5.0], lambda slew, name: 30.0 - misses.get(name, 0.0), slew_axis=False)
    assert worst["table"] == larger
    assert worst["miss"] == pytest.approx(0.9)


def test_worst_miss_weighs_each_miss_against_its_own_limit(lib_header):
    # a miss of 2 ps at 100 ps (limit 2.5) is further inside its limit than 0.9 ps at 20 ps (limit 1)
    for order in ([1.44, 2.88], [2.88, 1.44]):
        tables = arc_tables(lib_header)
        tables.points[(7.0, 1.44)] = {name: 100.0 for name in delay.TABLES}
        tables.points[(7.0, 2.88)] = {name: 20.0 for name in delay.TABLES}
        misses = {1.44: 2.0, 2.88: 0.9}
        worst = tables.worst_miss(7.0, order, lambda load, name: tables.points[(7.0, load)][name] + misses[load])
        assert worst["other"] == 2.88


@pytest.mark.parametrize("direct, miss, over", [
    (20.0, 1.01, True),
    (20.0, 0.99, False),
    (100.0, 2.51, True),
    (100.0, 2.49, False),
])
def test_refinement_limit(lib_header, direct, miss, over):
    tables = arc_tables(lib_header)
    tables.points[(7.0, 1.44)] = {name: direct for name in delay.TABLES}
    worst = tables.worst_miss(7.0, [1.44], lambda load, name: direct + (miss if name == "cell_rise" else 0.0))
    assert worst["limit"] == pytest.approx(max(direct * 0.025, 1.0))
    assert worst["over"] is over


# transient point checks
def test_good_point(lib_header):
    values = delay.point_values(outcome(), VOLTAGE, lib_header, "good")
    assert values == pytest.approx({"cell_fall": 41.0, "fall_transition": 23.0, "cell_rise": 47.0,
                                    "rise_transition": 29.0})


@pytest.mark.parametrize("measure, value, text", [
    ("before_a", 0.5, "not high before edge a"),
    ("after_a", 0.1, "not settled low after edge a"),
    ("before_b", 0.1, "not low before edge b"),
    ("after_b", 0.5, "not settled high after edge b"),
])
def test_failed_strobe(lib_header, measure, value, text):
    with pytest.raises(ApcornerError, match=text):
        delay.point_values(outcome(**{measure: value}), VOLTAGE, lib_header, "strobe")


@pytest.mark.parametrize("measure, value", [("slew_fall", 0.0), ("slew_rise", -2e-12)])
def test_non_positive_transition(lib_header, measure, value):
    with pytest.raises(ApcornerError, match="not positive"):
        delay.point_values(outcome(**{measure: value}), VOLTAGE, lib_header, "slew")


@pytest.mark.parametrize("measure", ["before_a", "after_b", "delay_rise", "slew_fall"])
def test_missing_measure(lib_header, measure):
    values = dict(GOOD)
    del values[measure]
    with pytest.raises(ApcornerError, match=f"^deck7: measure missing from the run: {measure}$"):
        delay.point_values(spice.Outcome(values, [], False), VOLTAGE, lib_header, "deck7")
