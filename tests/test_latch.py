"""DHLx2 latch: setup and hold on the closing edge and the clock's high pulse, their decks and pass tests."""

import math
import re

import pytest

from apcorner import cells, corners, decks, kit, liberty, spice
from apcorner.errors import ApcornerError
from apcorner.measure import constraint, passtest, search
from apcorner.measure.search import Search
from test_constraint_decks import crossings, half_width, measure_line, pwl_points, tran_stop

LATCH = "DHLx2_ASAP7_75t_R"
SETUP, HOLD, PULSE = cells.HIGH_LATCH_CONSTRAINTS
VOLTAGE = 0.7
THRESHOLD = 0.35
LOAD = 0.72
RELAXED = {"delay": 30.0, "reach": 36.0}


# fake decks and outcomes

def rail(level):
    return level * VOLTAGE


def fake_deck(test, out_start):
    """A latch probe's facts and measures: setup and pulse go to the other level, hold keeps the first."""
    out_end = out_start if test == "latch_hold" else 1 - out_start
    facts = {"test": test, "out_start": out_start, "out_end": out_end, "voltage": VOLTAGE,
             "threshold": {"rise": THRESHOLD, "fall": THRESHOLD}}
    measures = {"latch_setup": ["initial", "strobe", "held_min", "held_max", "delay"],
                "latch_hold": ["initial", "window_min", "window_max"],
                "latch_pulse": ["initial", "before", "strobe", "held_min", "held_max", "delay"]}[test]
    may_fail = [] if test == "latch_hold" else ["delay"]
    return spice.Deck(name=f"{test}/out{out_start}", text="", includes=[], measures=measures, may_fail=may_fail,
                      facts=facts)


def passing_values(deck):
    start, end = rail(deck.facts["out_start"]), rail(deck.facts["out_end"])
    values = {"initial": start, "before": start, "strobe": end, "held_min": end, "held_max": end,
              "window_min": end, "window_max": end, "delay": 30e-12}
    return {name: value for name, value in values.items() if name in deck.measures}


def judged(deck, values):
    """judge()'s verdict, after checking that the margin has the same sign (0 goes with either)."""
    outcome = spice.Outcome(values=values, failed=[], cached=False)
    passed = passtest.judge(deck, outcome)
    found = passtest.verdict(deck, outcome)
    assert found.passed is passed
    assert found.margin >= 0 if passed else found.margin <= 0, passtest.conditions(deck, outcome)
    return passed


TESTS = ["latch_setup", "latch_hold", "latch_pulse"]


# pass tests on synthetic measures

@pytest.mark.parametrize("out_start", [0, 1])
@pytest.mark.parametrize("test", TESTS)
def test_judge_passes_and_fails(test, out_start):
    deck = fake_deck(test, out_start)
    assert judged(deck, passing_values(deck)) is True
    start = rail(out_start)
    if test == "latch_hold":
        failing = {"window_min": 0.0, "window_max": VOLTAGE}
    else:
        failing = {"strobe": start, "held_min": start, "held_max": start}
    values = {name: value for name, value in {**passing_values(deck), **failing}.items() if name != "delay"}
    assert judged(deck, values) is False


@pytest.mark.parametrize("out_start", [0, 1])
@pytest.mark.parametrize("test", ["latch_setup", "latch_pulse"])
def test_strobe_at_the_threshold(test, out_start):
    # the strobe sits at the relaxed delay plus 10%, so a level just short of the threshold there is a 10% pushout
    deck = fake_deck(test, out_start)
    level = deck.facts["out_end"]
    late = THRESHOLD - 1e-6 if level == 1 else THRESHOLD + 1e-6
    assert judged(deck, {**passing_values(deck), "strobe": THRESHOLD}) is True
    assert judged(deck, {**passing_values(deck), "strobe": late}) is False


@pytest.mark.parametrize("test, out_start, name, value, passes", [
    ("latch_hold", 0, "window_max", 0.07 - 1e-6, True),
    ("latch_hold", 0, "window_max", 0.07, False),
    ("latch_hold", 1, "window_min", 0.63 + 1e-6, True),
    ("latch_hold", 1, "window_min", 0.63, False),
    ("latch_setup", 1, "held_max", 0.07 - 1e-6, True),
    ("latch_setup", 1, "held_max", 0.07, False),
    ("latch_setup", 0, "held_min", 0.63 + 1e-6, True),
    ("latch_setup", 0, "held_min", 0.63, False),
    ("latch_pulse", 1, "held_max", 0.07 - 1e-6, True),
    ("latch_pulse", 1, "held_max", 0.07, False),
    ("latch_pulse", 0, "held_min", 0.63 + 1e-6, True),
    ("latch_pulse", 0, "held_min", 0.63, False),
])
def test_glitch_limit(test, out_start, name, value, passes):
    deck = fake_deck(test, out_start)
    assert judged(deck, {**passing_values(deck), name: value}) is passes


@pytest.mark.parametrize("out_start", [0, 1])
@pytest.mark.parametrize("test", TESTS)
def test_judge_refuses_missing_garbled_and_unwritten(test, out_start):
    deck = fake_deck(test, out_start)
    for name in deck.measures:
        if name in deck.may_fail:
            continue
        values = passing_values(deck)
        del values[name]
        with pytest.raises(ApcornerError, match=f"missing from the run: {name}"):
            judged(deck, values)
        for garbled in (math.nan, "0.35"):
            with pytest.raises(ApcornerError, match=f"not numbers: {name}"):
                judged(deck, {**passing_values(deck), name: garbled})
    for name in ("initial", "before"):
        if name in deck.measures:
            with pytest.raises(ApcornerError, match=f"strobe {name}"):
                judged(deck, {**passing_values(deck), name: THRESHOLD})


# decks

def render(lib_header, netlist, corner_name, arc, edge, slew, related_slew, value, relaxed, case=None):
    corner = corners.get(corner_name, lib_header.nom_voltage)
    if arc.test == "latch_pulse":
        return decks.latch_pulse_deck(LATCH, kit.ports(LATCH), arc, case, slew, value, relaxed, corner, lib_header,
                                      netlist, kit.model_path(corner.process), LOAD)
    return decks.latch_deck(LATCH, kit.ports(LATCH), arc, edge, slew, related_slew, value, relaxed, corner,
                            lib_header, netlist, kit.model_path(corner.process), LOAD)


@pytest.fixture
def latch_netlist(tmp_path):
    path = tmp_path / f"{LATCH}.sp"
    path.write_text(kit.extract(LATCH))
    return path


def strobe_time(text, name):
    return float(re.fullmatch(r"FIND v\(Q\) AT=(\S+)p", measure_line(text, name)).group(1))


def window_of(text, name):
    found = re.fullmatch(r"(MIN|MAX) v\(Q\) FROM=(\S+)p TO=(\S+)p", measure_line(text, name))
    return float(found.group(2)), float(found.group(3))


@pytest.mark.parametrize("edge, separation", [("rise", 12.5), ("fall", -7.5)])
def test_setup_deck(lib_header, latch_netlist, edge, separation):
    # unequal slews, so that a swap of the two ramps shows
    deck = render(lib_header, latch_netlist, "wcs_cold", SETUP, edge, 10.0, 40.0, separation, RELAXED)
    text = deck.text
    half = 0.63 / 2
    clock, data = pwl_points(text, "vclk"), pwl_points(text, "vdata")
    assert clock[0][1] == 0.63 and data[0][1] == (0.0 if edge == "rise" else 0.63)
    (clock_mid, clock_dir), = crossings(clock, half)
    (data_mid, data_dir), (back_mid, back_dir) = crossings(data, half)
    assert clock_dir == "fall" and data_dir == edge and back_dir != edge
    assert clock_mid - data_mid == pytest.approx(separation, abs=2e-3)
    assert strobe_time(text, "strobe") == pytest.approx(data_mid + 1.1 * RELAXED["delay"], abs=2e-3)
    held_from, held_to = window_of(text, "held_min")
    assert held_from == pytest.approx(data_mid + 1.1 * RELAXED["reach"], abs=2e-3)
    # the window runs past the data's return to its old level
    assert held_from < back_mid < held_to == tran_stop(text) - 1
    assert deck.facts["out_end"] == (1 if edge == "rise" else 0) and deck.may_fail == ["delay"]


@pytest.mark.parametrize("edge, separation", [("rise", -4.0), ("fall", 11.7)])
def test_hold_deck(lib_header, latch_netlist, edge, separation):
    deck = render(lib_header, latch_netlist, "tt", HOLD, edge, 10.0, 40.0, separation, RELAXED)
    text = deck.text
    clock, data = pwl_points(text, "vclk"), pwl_points(text, "vdata")
    (clock_mid, clock_dir), = crossings(clock, 0.35)
    (data_mid, data_dir), = crossings(data, 0.35)
    assert clock_dir == "fall" and data_dir == edge
    assert data_mid - clock_mid == pytest.approx(separation, abs=2e-3)
    start, end = window_of(text, "window_max")
    first_edge = min(clock[1][0], data[1][0])
    assert start == pytest.approx(first_edge - 1, abs=2e-3)
    assert end > max(clock_mid, data_mid) + 1.1 * RELAXED["reach"]
    assert deck.facts["out_start"] == deck.facts["out_end"] == (0 if edge == "rise" else 1)


@pytest.mark.parametrize("slew, width", [(5.0, 40.0), (320.0, 60.0)])
@pytest.mark.parametrize("case", [0, 1])
def test_pulse_deck(lib_header, latch_netlist, case, slew, width):
    deck = render(lib_header, latch_netlist, "tt", PULSE, "rise", slew, None, width, RELAXED, case)
    text = deck.text
    clock, data = pwl_points(text, "vclk"), pwl_points(text, "vdata")
    assert clock[0][1] == 0.0 and data[0][1] == (1 - case) * 0.7
    assert half_width(clock, 0.35, True) == pytest.approx(width, abs=2e-3)
    (lead_mid, _), (trail_mid, _) = crossings(clock, 0.35)
    (data_mid, data_dir), (back_mid, _) = crossings(data, 0.35)
    assert data_dir == ("rise" if case else "fall")
    # the data is new before the latch opens and old again only after it has closed
    assert strobe_time(text, "before") < lead_mid and data_mid < strobe_time(text, "before")
    assert back_mid > trail_mid
    assert strobe_time(text, "strobe") == pytest.approx(lead_mid + 1.1 * RELAXED["delay"], abs=2e-3)
    held_from, held_to = window_of(text, "held_max")
    assert held_from < back_mid < held_to


def test_latch_decks_refuse_other_classes(lib_header, latch_netlist):
    with pytest.raises(ApcornerError, match="not a latch constraint test"):
        render(lib_header, latch_netlist, "tt", cells.RISING_FLOP_QN.constraints[0], "rise", 5.0, 5.0, 1.0, RELAXED)
    corner = corners.get("tt", lib_header.nom_voltage)
    with pytest.raises(ApcornerError, match="not a latch pulse-width test"):
        decks.latch_pulse_deck(LATCH, kit.ports(LATCH), SETUP, 1, 5.0, 40.0, RELAXED, corner, lib_header,
                               latch_netlist, kit.model_path(corner.process), LOAD)


# ngspice at tt, 5 ps slews

@pytest.fixture(scope="module")
def latch_engine(tmp_path_factory, lib_header):
    folder = tmp_path_factory.mktemp("latch")
    netlist = folder / f"{LATCH}.sp"
    netlist.write_text(kit.extract(LATCH))
    corner = corners.get("tt", lib_header.nom_voltage)
    kind = cells.CellKind(**{**cells.kind(LATCH).__dict__, "constraints": cells.HIGH_LATCH_CONSTRAINTS})
    runner = spice.Runner(folder, kit.osdi_path(), 2)
    return constraint.Engine(runner, LATCH, kit.ports(LATCH), kind, corner, lib_header, netlist,
                             kit.model_path(corner.process), LOAD)


def table_of(engine, lib_header, arc, edge):
    found = engine.tables(lib_header.templates["constraint_template_7x7"],
                          lib_header.templates["mpw_constraint_template_7x7"])
    return next(item for item in found if item.arc == arc and item.edge == edge)


def test_relaxed_figures(latch_engine):
    # Q follows D through the open latch faster than the opening clock edge passes D to Q
    for edge in ("rise", "fall"):
        transparent = latch_engine.latch_relaxed("transparent", 5.0, edge)
        clock = latch_engine.latch_relaxed("clock", 5.0, edge)
        assert 10 < transparent["delay"] < transparent["reach"] < 80
        assert transparent["delay"] < clock["delay"] < clock["reach"] < 100


def test_the_latch_has_no_low_pulse_table(latch_engine, lib_header):
    found = latch_engine.tables(lib_header.templates["constraint_template_7x7"],
                                lib_header.templates["mpw_constraint_template_7x7"])
    assert [(item.arc.test, item.edge, item.cases) for item in found] == [
        ("latch_setup", "rise", (None,)), ("latch_setup", "fall", (None,)),
        ("latch_hold", "rise", (None,)), ("latch_hold", "fall", (None,)),
        ("latch_pulse", "rise", (0, 1))]


# limits at tt, 5/5 ps (a search of 2026-12-24): setup 4.9 ps (D rise) and 19.8 ps (D fall), hold 1.1 ps
# (D rise) and -10.9 ps (D fall), high pulse 29.5 ps (D=0) and 21.1 ps (D=1); every probe below is at least
# 10 ps from its limit
@pytest.mark.ngspice
@pytest.mark.parametrize("arc, edge, case, passing, failing", [
    (SETUP, "rise", None, 20.0, -10.0),
    (SETUP, "fall", None, 35.0, 5.0),
    (HOLD, "rise", None, 15.0, -10.0),
    (HOLD, "fall", None, 5.0, -25.0),
    (PULSE, "rise", 0, 45.0, 15.0),
    (PULSE, "rise", 1, 35.0, 8.0),
], ids=["setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_d0", "pulse_d1"])
def test_pass_test(latch_engine, lib_header, arc, edge, case, passing, failing):
    item = table_of(latch_engine, lib_header, arc, edge)
    probe = (latch_engine.pulse_probe(item, case, 5.0, None) if arc.test == "latch_pulse"
             else latch_engine.constraint_probe(item, case, 5.0, 5.0))
    good, bad = probe(passing), probe(failing)
    assert good.passed is True and good.margin > 0
    assert bad.passed is False and bad.margin < 0


@pytest.mark.ngspice
@pytest.mark.parametrize("arc, edge, case, guess", [
    (SETUP, "fall", None, 19.8),
    (HOLD, "fall", None, -10.9),
    (PULSE, "rise", 0, 29.5),
], ids=["setup_fall", "hold_fall", "pulse_d0"])
def test_search_against_a_sweep(latch_engine, lib_header, arc, edge, case, guess):
    item = table_of(latch_engine, lib_header, arc, edge)
    pulse = arc.test == "latch_pulse"
    probe = latch_engine.pulse_probe(item, case, 5.0, None) if pulse else latch_engine.constraint_probe(
        item, case, 5.0, 5.0)
    low, high = (latch_engine.pulse_bracket if pulse else latch_engine.constraint_bracket)(
        item, case, 5.0, None if pulse else 5.0)
    found = search.search(probe, low, high, floor=decks.WIDTH_FLOOR_PS if pulse else None)
    assert abs(found.value - guess) < 0.5
    assert found.value - found.failing < search.STOP_PS

    # 0.25 ps steps from 1.5 ps below the value to 1 ps above it
    separations = [found.value + 0.25 * step for step in range(-6, 5)]
    passed = [probe(separation).passed for separation in separations]
    first = passed.index(True)
    assert separations[first] == found.value, list(zip(separations, passed))
    assert all(passed[first:]), list(zip(separations, passed))


# setup and hold window of the pair

def filled_table(arc, edge, grid):
    item = constraint.ConstraintTable(arc, edge, ["constrained_pin_transition", "related_pin_transition"],
                                      [10, 20], [5, 10], (None,), None, None)
    for i, x in enumerate(item.index_1):
        for j, y in enumerate(item.index_2):
            item.results[(None, x, y)] = Search(grid[i][j], grid[i][j] - 0.1, 5, 0)
    return item


@pytest.mark.parametrize("hold_value, fails", [(-4.99, False), (-5.0, True), (-5.01, True)])
def test_window_of_the_closing_edge(hold_value, fails):
    setup = filled_table(SETUP, "fall", [[5.0, 6.0], [7.0, 8.0]])
    hold = filled_table(HOLD, "fall", [[hold_value, -1.0], [-1.0, -1.0]])
    others = [filled_table(SETUP, "rise", [[1.0, 1.0], [1.0, 1.0]]), filled_table(HOLD, "rise", [[1.0, 1.0], [1.0, 1.0]])]
    report = constraint.windows(others + [setup, hold])
    assert report["checked"] == 8
    assert [(miss["edge"], miss["constrained_slew"], miss["related_slew"]) for miss in report["failed"]] == (
        [("fall", 10, 5)] if fails else [])


# Liberty groups of the latch's tables

def stored_tables(drop=None, add=None):
    items = [filled_table(arc, edge, [[1.0, 2.0], [3.0, 4.0]]) for arc in (SETUP, HOLD) for edge in ("rise", "fall")]
    pulse = constraint.ConstraintTable(PULSE, "rise", ["related_pin_transition"], [10, 20], None, (0, 1), None, None)
    for case, values in ((0, [20.0, 30.0]), (1, [25.0, 28.0])):
        for x, value in zip(pulse.index_1, values):
            pulse.results[(case, x, None)] = Search(value, value - 0.1, 5, 0)
    items.append(pulse)
    records = [item.record() for item in items]
    if add:
        records.append({**records[-1], "table": add})
    return {"cell": LATCH, "constraints": {"tables": [item for item in records if item["table"] != drop or
                                                      item["timing_type"] != "min_pulse_width"],
                                           "windows": constraint.windows(items[:4])}}


def latch_kind():
    return cells.CellKind(**{**cells.kind(LATCH).__dict__, "constraints": cells.HIGH_LATCH_CONSTRAINTS})


def test_liberty_groups_of_the_latch(lib_header):
    groups = liberty.constraint_groups(stored_tables(), latch_kind(), lib_header, {})
    assert [(group["timing_type"], [table["name"] for table in group["tables"]]) for group in groups["D"]] == [
        ("setup_falling", ["rise_constraint", "fall_constraint"]), ("hold_falling", ["rise_constraint", "fall_constraint"])]
    pulse, = groups["CLK"]
    assert pulse["timing_type"] == "min_pulse_width" and [table["name"] for table in pulse["tables"]] == ["rise_constraint"]
    # the larger data case at each point
    assert pulse["tables"][0]["rows"] == liberty.rows_of([25.0, 30.0], True)


def test_liberty_groups_refuse_a_missing_or_extra_pulse_table(lib_header):
    with pytest.raises(ApcornerError, match="no stored tables for CLK CLK min_pulse_width"):
        liberty.constraint_groups(stored_tables(drop="rise_constraint"), latch_kind(), lib_header, {})
    with pytest.raises(ApcornerError, match="fall_constraint that its arc does not measure"):
        liberty.constraint_groups(stored_tables(add="fall_constraint"), latch_kind(), lib_header, {})
