import math
import re
import threading

import pytest

from apcorner import cells, characterise, corners, decks, kit, spice
from apcorner.errors import ApcornerError
from apcorner.measure import constraint, passtest, search
from apcorner.measure.constraint import ConstraintTable
from apcorner.measure.passtest import Verdict
from apcorner.measure.search import Search
from conftest import CELL

VOLTAGE = 0.7
THRESHOLD = 0.35
SETUP, HOLD, PULSE = cells.kind(CELL).constraints
VARIABLES = ["constrained_pin_transition", "related_pin_transition"]
CLASSES = [("flop_setup", None), ("flop_hold", None), ("flop_pulse", "rise"), ("flop_pulse", "fall")]


# fake decks and outcomes

def rail(level):
    return level * VOLTAGE


def fake_deck(test, out_end, pulse=None, relaxed=False):
    facts = {"test": test, "out_start": 1 - out_end, "out_end": out_end, "voltage": VOLTAGE,
             "threshold": {"rise": THRESHOLD, "fall": THRESHOLD}}
    if test != "flop_pulse":
        facts["relaxed"] = relaxed
        measures = ["initial", "before", "strobe", "final", "window_min", "window_max", "delay", "reach"]
        may_fail = ["delay", "reach"]
    elif pulse == "rise":
        facts.update(pulse="rise", out_final=1 - out_end)
        measures = ["initial", "lead", "held_min", "held_max", "next", "final_min", "final_max",
                    "lead_delay", "next_delay"]
        may_fail = ["lead_delay", "next_delay"]
    else:
        facts.update(pulse="fall", out_final=out_end)
        measures = ["initial", "before", "next", "final_min", "final_max", "next_delay"]
        may_fail = ["next_delay"]
    return spice.Deck(name=f"{test}/{pulse}/out{out_end}", text="", includes=[], measures=measures,
                      may_fail=may_fail, facts=facts)


def passing_values(deck):
    """Every strobe at its rail, and the may-fail delays present."""
    facts = deck.facts
    start, end = rail(facts["out_start"]), rail(facts["out_end"])
    values = {"initial": start, "before": start}
    if facts["test"] != "flop_pulse":
        values.update(strobe=end, final=end, window_min=end, window_max=end, delay=40e-12, reach=60e-12)
    else:
        final = rail(facts["out_final"])
        values.update(lead=end, held_min=end, held_max=end, next=final, final_min=final, final_max=final,
                      lead_delay=40e-12, next_delay=45e-12)
    return {name: value for name, value in values.items() if name in deck.measures}


def failing_values(deck):
    """The output late or glitching; the failed delays are absent, as the deck allows."""
    facts = deck.facts
    start, end = rail(facts["out_start"]), rail(facts["out_end"])
    values = passing_values(deck)
    if facts["test"] == "flop_setup":
        values["strobe"] = start
    elif facts["test"] == "flop_hold":
        values["window_min"], values["window_max"] = min(start, end), max(start, end)
    elif facts["pulse"] == "rise":
        values["lead"] = values["held_min"] = values["held_max"] = start
    else:
        values["next"] = start
    return {name: value for name, value in values.items() if name not in deck.may_fail}


def judged(deck, values):
    """judge()'s verdict, after checking that margin() has the same sign (0 goes with either)."""
    outcome = spice.Outcome(values=values, failed=[], cached=False)
    passed = passtest.judge(deck, outcome)
    found = passtest.verdict(deck, outcome)
    assert found.passed is passed
    assert found.margin >= 0 if passed else found.margin <= 0, (passed, passtest.conditions(deck, outcome))
    return passed


# judge of each class

@pytest.mark.parametrize("out_end", [0, 1])
@pytest.mark.parametrize("test, pulse", CLASSES)
def test_judge_passes_and_fails(test, pulse, out_end):
    deck = fake_deck(test, out_end, pulse)
    assert judged(deck, passing_values(deck)) is True
    assert judged(deck, failing_values(deck)) is False


@pytest.mark.parametrize("out_end", [0, 1])
@pytest.mark.parametrize("test, pulse", CLASSES)
def test_judge_refuses_an_unwritten_state(test, pulse, out_end):
    deck = fake_deck(test, out_end, pulse)
    for name in ("initial", "before"):
        if name in deck.measures:
            values = {**passing_values(deck), name: THRESHOLD}
            with pytest.raises(ApcornerError, match=f"strobe {name}"):
                judged(deck, values)


@pytest.mark.parametrize("out_end", [0, 1])
@pytest.mark.parametrize("test, pulse", CLASSES)
def test_judge_refuses_a_missing_measure(test, pulse, out_end):
    deck = fake_deck(test, out_end, pulse)
    for name in deck.measures:
        if name not in deck.may_fail:
            values = passing_values(deck)
            del values[name]
            with pytest.raises(ApcornerError, match=f"missing from the run: {name}"):
                judged(deck, values)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "0.35"])
@pytest.mark.parametrize("test, pulse", CLASSES)
def test_judge_refuses_a_garbled_measure(test, pulse, garbled):
    deck = fake_deck(test, 0, pulse)
    for name in deck.measures:
        if name not in deck.may_fail:
            values = {**passing_values(deck), name: garbled}
            with pytest.raises(ApcornerError, match=f"not numbers: {name}"):
                judged(deck, values)


def test_judge_refuses_a_relaxed_probe_and_an_unknown_class():
    deck = fake_deck("flop_setup", 1, relaxed=True)
    with pytest.raises(ApcornerError, match="relaxed"):
        judged(deck, passing_values(deck))
    deck = fake_deck("flop_setup", 1)
    deck.facts["test"] = "unknown_setup"
    with pytest.raises(ApcornerError, match="no pass test"):
        judged(deck, passing_values(deck))


# judge just past each limit

def strobes():
    """Every strobe that must be past the output threshold, with the level its edge goes to."""
    for out_end in (0, 1):
        yield "flop_setup", None, out_end, "strobe", out_end
        yield "flop_hold", None, out_end, "strobe", out_end
        yield "flop_pulse", "rise", out_end, "lead", out_end
        yield "flop_pulse", "rise", out_end, "next", 1 - out_end
        yield "flop_pulse", "fall", out_end, "next", out_end


@pytest.mark.parametrize("test, pulse, out_end, name, level", list(strobes()))
def test_strobe_at_the_threshold(test, pulse, out_end, name, level):
    deck = fake_deck(test, out_end, pulse)
    late = THRESHOLD - 1e-6 if level == 1 else THRESHOLD + 1e-6
    assert judged(deck, {**passing_values(deck), name: THRESHOLD}) is True
    assert judged(deck, {**passing_values(deck), name: late}) is False


@pytest.mark.parametrize("out_end, name, value, passes", [
    (0, "window_max", 0.07 - 1e-6, True),
    (0, "window_max", 0.07, False),
    (1, "window_min", 0.63 + 1e-6, True),
    (1, "window_min", 0.63, False),
])
def test_hold_glitch_limit(out_end, name, value, passes):
    deck = fake_deck("flop_hold", out_end)
    assert judged(deck, {**passing_values(deck), name: value}) is passes


@pytest.mark.parametrize("out_end, value, passes", [
    (0, 0.07 - 1e-6, True),
    (0, 0.07 + 1e-6, False),
    (1, 0.63 + 1e-6, True),
    (1, 0.63 - 1e-6, False),
])
def test_setup_final_limit(out_end, value, passes):
    deck = fake_deck("flop_setup", out_end)
    assert judged(deck, {**passing_values(deck), "final": value}) is passes


@pytest.mark.parametrize("out_end", [0, 1])
def test_state_limit(out_end):
    deck = fake_deck("flop_setup", out_end)
    toward = 1 if out_end == 1 else -1
    near = rail(1 - out_end) + toward * (0.035 - 1e-6)
    assert judged(deck, {**passing_values(deck), "initial": near}) is True
    with pytest.raises(ApcornerError, match="strobe initial"):
        judged(deck, {**passing_values(deck), "initial": near + toward * 2e-6})


def test_strobe_time():
    assert decks.strobe_ps(100, 50) == 155


@pytest.mark.parametrize("arc", [SETUP, HOLD])
def test_rendered_strobe_follows_the_relaxed_delay(lib_header, netlist, arc):
    corner = corners.get("wcs_cold", lib_header.nom_voltage)
    deck = decks.constraint_deck(CELL, kit.ports(CELL), arc, "rise", 10.0, 20.0, 15.0, {"delay": 50.0, "reach": 80.0},
                                 corner, lib_header, netlist, kit.model_path("ss"), 1.0)
    strobe = re.search(r"^\.measure tran strobe FIND v\(QN\) AT=(\S+)p$", deck.text, re.MULTILINE)
    assert float(strobe.group(1)) == pytest.approx(deck.facts["clock_mid"] + 55, abs=1e-6)


# margins

@pytest.mark.parametrize("level, value, expected", [
    (1, 0.0, -1.0), (1, THRESHOLD, 0.0), (1, VOLTAGE, 1.0), (1, 0.525, 0.5), (1, 0.175, -0.5),
    (0, VOLTAGE, -1.0), (0, THRESHOLD, 0.0), (0, 0.0, 1.0), (0, 0.175, 0.5), (0, 0.525, -0.5),
])
def test_level_margin(level, value, expected):
    threshold = {"rise": THRESHOLD, "fall": THRESHOLD}
    assert passtest.level_margin(value, level, VOLTAGE, threshold) == pytest.approx(expected)


@pytest.mark.parametrize("level, value, expected", [
    (1, VOLTAGE, 1.0), (1, 0.665, 0.5), (1, 0.63, 0.0), (1, 0.315, -0.5), (1, 0.0, -1.0),
    (0, 0.0, 1.0), (0, 0.035, 0.5), (0, 0.07, 0.0), (0, 0.385, -0.5), (0, VOLTAGE, -1.0), (0, -0.035, 0.5),
])
def test_rail_margin(level, value, expected):
    # 10% of 0.7 V is 70 mV: 1 at the rail, 0 at the limit, -1 at the other rail
    assert passtest.rail_margin(value, level, VOLTAGE) == pytest.approx(expected)


@pytest.mark.parametrize("out_end", [0, 1])
@pytest.mark.parametrize("strobe_share, final_share, deciding", [(0.2, 0.5, "strobe"), (0.5, 0.2, "final")])
def test_margin_is_the_least_condition(out_end, strobe_share, final_share, deciding):
    deck = fake_deck("flop_setup", out_end)
    toward = 1 if out_end == 1 else -1
    strobe = THRESHOLD + toward * strobe_share * THRESHOLD
    final = rail(out_end) - toward * (1 - final_share) * 0.07
    outcome = spice.Outcome(values={**passing_values(deck), "strobe": strobe, "final": final}, failed=[], cached=False)
    assert passtest.margin(deck, outcome) == pytest.approx(min(strobe_share, final_share))
    assert passtest.deciding(deck, outcome) == deciding
    assert passtest.verdict(deck, outcome) == passtest.Verdict(True, pytest.approx(min(strobe_share, final_share)))


def test_margin_of_an_unknown_class_fails():
    deck = fake_deck("flop_setup", 1)
    deck.facts["test"] = "unknown_setup"
    with pytest.raises(ApcornerError, match="no margin"):
        passtest.margin(deck, spice.Outcome(values=passing_values(deck), failed=[], cached=False))


# bisection

def passes_from(limit):
    return lambda x: x >= limit


def linear_margin(limit, slope=0.1):
    """A probe that passes from limit on, with a margin of slope a ps held within -1 and 1."""
    return lambda x: Verdict(x >= limit, min(max(slope * (x - limit), -1.0), 1.0))


@pytest.mark.parametrize("limit", [-13.3, 0.0, 7.77])
def test_bisect_brackets_the_threshold(limit):
    result = search.bisect(passes_from(limit), -20, 20)
    assert limit <= result.value < limit + search.STOP_PS
    assert result.failing < limit
    assert result.widenings == 0


def test_bisect_splits_a_bracket_of_exactly_stop():
    result = search.bisect(passes_from(10.1), 10, 10.25)
    assert result.trail == [(10.125, True), (10, False)]
    assert (result.value, result.failing, result.probes) == (10.125, 10, 2)

    result = search.bisect(passes_from(10.1), 10, 10.2499)
    assert result.trail == [(10.2499, True), (10, False)]
    assert (result.value, result.failing, result.probes) == (10.2499, 10, 2)


def test_bisect_probes_an_untried_high_end():
    result = search.bisect(passes_from(0.99), 0, 1)
    assert result.trail[-1] == (1, True)
    assert (result.value, result.failing) == (1, 0.875)


def test_bisect_widens_upward():
    result = search.bisect(passes_from(400), 0, 1)
    assert result.widenings == 8
    assert 400 <= result.value < 400.25
    # the failing high ends double the span each time: 1, 3, 7 ... 255
    assert all((2 ** k - 1, False) in result.trail for k in range(1, 9))
    with pytest.raises(ApcornerError, match="widened 8 times"):
        search.bisect(passes_from(600), 0, 1)


def test_bisect_widens_downward():
    result = search.bisect(passes_from(-400), 0, 1)
    assert result.widenings == 8
    assert -400 <= result.value < -399.75
    # the passing low ends double the span each time: 0, -2, -6 ... -254
    assert all((2 - 2 ** k, True) in result.trail for k in range(1, 9))
    with pytest.raises(ApcornerError, match="widened 8 times"):
        search.bisect(passes_from(-600), 0, 1)


@pytest.mark.parametrize("low, high", [(-5, 10), (3, 10)])
def test_bisect_floor(low, high):
    result = search.bisect(passes_from(0), low, high, floor=1)
    assert result.value == 1
    assert math.isnan(result.failing)
    assert min(x for x, _ in result.trail) == 1

    result = search.bisect(passes_from(2.6), low, high, floor=1)
    assert 2.6 <= result.value < 2.85
    assert min(x for x, _ in result.trail) >= 1


@pytest.mark.parametrize("low, high", [(5, 5), (5, 4)])
def test_bisect_refuses_an_empty_bracket(low, high):
    with pytest.raises(ApcornerError, match="empty"):
        search.bisect(passes_from(0), low, high)


# extrapolation and curvature

def test_extrapolate():
    assert constraint.extrapolate([10], [3.0], 50) == 3.0
    # on the logarithm of a doubling index: the line through (20, 1) and (40, 2) at 80, then
    # the parabola through (10, 1), (20, 2) and (40, 5), whose steps 1 and 3 go on with 5
    assert constraint.extrapolate([20, 40], [1.0, 2.0], 80) == pytest.approx(3.0)
    assert constraint.extrapolate([10, 20, 40], [1.0, 2.0, 5.0], 80) == pytest.approx(10.0)
    assert constraint.extrapolate([5, 10, 20, 40], [7.0, 1.0, 2.0, 5.0], 80) == pytest.approx(10.0)


def test_quadratic():
    # 2x^2 - 3x + 1 through x = 1, 2, 4, read at 3
    points = [(1, 0.0), (2, 3.0), (4, 21.0)]
    assert constraint.quadratic(points, 3) == pytest.approx(10.0)


def test_predicted_miss_of_a_line():
    index = [1, 2, 4, 8]
    values = [3 * x + 1 for x in index]
    for k in range(3):
        miss, guess = constraint.predicted_miss(index, values, k)
        assert miss == pytest.approx(0, abs=1e-12)
        assert guess == pytest.approx(3 * math.sqrt(index[k] * index[k + 1]) + 1)


def test_predicted_miss_of_a_parabola():
    index = [1, 4, 16, 64]
    values = [x * x for x in index]
    # at the midpoint 8 of (4, 16) the line gives 96 and x^2 gives 64
    assert constraint.predicted_miss(index, values, 1) == pytest.approx((32, 64))
    # at the midpoint 2 of (1, 4) the line gives 6, with one parabola only
    assert constraint.predicted_miss(index, values, 0) == pytest.approx((2, 4))
    assert constraint.predicted_miss([1, 4], [1, 16], 0) == pytest.approx((0, 6))


INDEX_1 = [5, 10, 20, 40, 80]
INDEX_2 = [5, 10, 20]


def parabola_miss(a, b, scale):
    """Hand calculation of the gap of x^2 / scale below its chord at the geometric midpoint of (a, b)."""
    middle = math.sqrt(a * b)
    return middle * (math.sqrt(b) - math.sqrt(a)) ** 2 / scale


def test_selected_midpoints_of_a_flat_table():
    assert constraint.selected_midpoints(INDEX_1, INDEX_2, [[12.5] * 3 for _ in INDEX_1]) == []
    assert constraint.selected_midpoints(INDEX_1, None, [12.5] * len(INDEX_1)) == []


def test_selected_midpoints_follow_the_curved_axis():
    grid = [[x * x / 20 + 0.3 * y for y in INDEX_2] for x in INDEX_1]
    misses = [parabola_miss(a, b, 20) for a, b in zip(INDEX_1, INDEX_1[1:])]
    expected = [k for k, miss in enumerate(misses) if miss > constraint.REFINE_PREDICT_PS]
    assert expected == [1, 2, 3]

    chosen = constraint.selected_midpoints(INDEX_1, INDEX_2, grid)
    assert {entry["axis"] for entry in chosen} == {1}
    assert sorted((entry["line"], entry["interval"]) for entry in chosen) == [
        (j, k) for j in range(len(INDEX_2)) for k in expected]
    for entry in chosen:
        assert entry["predicted"] == pytest.approx(misses[entry["interval"]])

    # the same along the columns of a flipped table
    flipped = [list(column) for column in zip(*grid)]
    chosen = constraint.selected_midpoints(INDEX_2, INDEX_1, flipped)
    assert {entry["axis"] for entry in chosen} == {2}
    assert sorted((entry["line"], entry["interval"]) for entry in chosen) == [
        (i, k) for i in range(len(INDEX_2)) for k in expected]

    chosen = constraint.selected_midpoints(INDEX_1, None, [x * x / 20 for x in INDEX_1])
    assert [(entry["axis"], entry["line"], entry["interval"]) for entry in chosen] == [(1, 0, k) for k in expected]


# constraint tables

def filled(index_1, index_2, grids, arc=SETUP, edge="rise"):
    """A table whose case results are set from grids, one grid a case."""
    item = ConstraintTable(arc, edge, VARIABLES, index_1, index_2, tuple(grids), None, None)
    for case, grid in grids.items():
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2 if index_2 is not None else [None]):
                value = grid[i][j] if index_2 is not None else grid[i]
                item.results[(case, float(x), y if y is None else float(y))] = Search(value, value - 0.1, 9, 0)
    return item


CORNERS = [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [6.0, 9.0, 15.0]]


@pytest.mark.parametrize("x, y, expected", [
    # last interval of both axes: the mean of 7, 8, 9 and 15
    (30, 3, 9.75),
    # past the top of both axes, u = 2 and w = 1.5 in the cell of 7, 8, 9 and 15
    (60, 5, 0.5 * 7 - 1 * 9 - 1.5 * 8 + 3 * 15),
    # under the bottom of both axes, u = w = -0.5 in the cell of 1, 2, 3 and 7
    (5, 0.5, 2.25 * 1 - 0.75 * 3 - 0.75 * 2 + 0.25 * 7),
    # past the top of index_1 only, u = 2 and w = 0.5 in the cell of 3, 6, 7 and 9
    (60, 1.5, -0.5 * 3 + 1 * 6 - 0.5 * 7 + 1 * 9),
    # under the bottom of index_2 only, u = 0.5 and w = -1 in the cell of 1, 2, 3 and 7
    (15, 0, 1 * 1 + 1 * 3 - 0.5 * 2 - 0.5 * 7),
    # under index_1 and past index_2, u = -0.5 and w = 2 in the cell of 2, 4, 7 and 8
    (5, 6, -1.5 * 2 + 0.5 * 7 + 3 * 4 - 1 * 8),
])
def test_lookup_bilinear(x, y, expected):
    item = filled([10, 20, 40], [1, 2, 4], {None: CORNERS})
    assert item.lookup(x, y) == pytest.approx(expected)


@pytest.mark.parametrize("x, expected", [(30, 8.0), (60, 17.0), (5, 2.0), (15, 4.0)])
def test_lookup_linear(x, expected):
    item = filled([10, 20, 40], None, {0: [3.0, 5.0, 11.0]}, arc=PULSE)
    assert item.lookup(x, None) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [([3.0, 5.0, 11.0], [4.0, 2.0, 12.0]), ([4.0, 2.0, 12.0], [3.0, 5.0, 11.0])])
def test_two_cases_give_the_larger(first, second):
    item = filled([10, 20, 40], None, {0: first, 1: second}, arc=PULSE)
    assert item.grid() == [4.0, 5.0, 12.0]
    assert item.lookup(30, None) == pytest.approx(8.5)
    assert [item.value(x, None) for x in (10, 20, 40)] == [4.0, 5.0, 12.0]


# setup and hold window

def window_pair(setup_grid, hold_grid, swap=False):
    if swap:
        setup_grid, hold_grid = hold_grid, setup_grid
    return (filled([10, 20, 40], [5, 10, 20], {None: setup_grid}, SETUP),
            filled([10, 20, 40], [5, 10, 20], {None: hold_grid}, HOLD))


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("offset, fails", [(0.0, True), (-0.01, True), (0.01, False)])
def test_window_check_limit(offset, fails, swap):
    setup_grid = [[10 + 0.1 * x + 0.01 * y for y in (5, 10, 20)] for x in (10, 20, 40)]
    hold_grid = [[5 - value for value in row] for row in setup_grid]
    hold_grid[1][1] = -setup_grid[1][1] + offset
    checked, failed = constraint.window_check(*window_pair(setup_grid, hold_grid, swap))
    assert checked == 9
    if fails:
        assert [(miss["constrained_slew"], miss["related_slew"]) for miss in failed] == [(20, 10)]
        assert failed[0]["sum"] == pytest.approx(offset)
    else:
        assert failed == []


def test_window_check_reads_the_union_of_both_grids():
    setup = filled([10, 20, 40], [5, 10, 20], {None: [[10.0] * 3] * 3}, SETUP)
    hold_grid = [[-5.0] * 3 for _ in range(3)]
    hold_grid[1][1] = -10.01
    hold = filled([10, 20, 40], [5, 15, 20], {None: hold_grid}, HOLD)
    checked, failed = constraint.window_check(setup, hold)
    assert checked == 12
    assert [(miss["constrained_slew"], miss["related_slew"]) for miss in failed] == [(20, 15)]
    assert failed[0]["sum"] == pytest.approx(-0.01)


def test_window_check_refuses_mismatched_edges():
    setup = filled([10, 20], [5, 10], {None: [[1.0, 1.0], [1.0, 1.0]]}, SETUP, "rise")
    hold = filled([10, 20], [5, 10], {None: [[1.0, 1.0], [1.0, 1.0]]}, HOLD, "fall")
    with pytest.raises(ApcornerError, match="rise setup and a fall hold"):
        constraint.window_check(setup, hold)


def test_windows():
    grid = [[1.0, 1.0], [1.0, 1.0]]
    tables = [filled([10, 20], [5, 10], {None: grid}, arc, edge) for arc in (SETUP, HOLD) for edge in ("rise", "fall")]
    tables[1].results[(None, 20.0, 10.0)] = Search(-2.0, -2.1, 9, 0)
    pulse = filled([10, 20], None, {0: [1.0, 1.0], 1: [1.0, 1.0]}, PULSE)
    report = constraint.windows(tables + [pulse])
    assert report["checked"] == 8
    assert [(miss["pin"], miss["related_pin"], miss["edge"], miss["sum"]) for miss in report["failed"]] == [
        ("D", "CLK", "fall", -1.0)]

    with pytest.raises(ApcornerError, match="setup or hold table missing"):
        constraint.windows([tables[0], tables[1], tables[3]])


# row chains

def recording(monkeypatch):
    """Every bracket and slope that the tables hand to the search, by point."""
    brackets = {}
    original = constraint.search

    def spy(probe, low, high, **options):
        result = original(probe, low, high, **options)
        brackets[round(result.value, 6)] = (low, high, options.get("slope"))
        return result

    monkeypatch.setattr(constraint, "search", spy)
    return brackets


def test_a_row_brackets_by_twice_its_largest_error(monkeypatch):
    # limits 10, 13 and 20 ps along 5, 10 and 20 ps: the second point is guessed at the first
    # point's value with no error seen (1 ps each way) and misses by about 3; the third is guessed
    # on the line through (ln 5, 10) and (ln 10, 13), at about 16, with 5 ps each way (twice 3,
    # at most 5)
    limits = {5.0: 10.0, 10.0: 13.0, 20.0: 20.0}
    brackets = []
    original = constraint.search

    def spy(probe, low, high, **options):
        brackets.append((low, high))
        return original(probe, low, high, **options)

    monkeypatch.setattr(constraint, "search", spy)
    item = ConstraintTable(PULSE, "rise", VARIABLES, list(limits), None, (0,),
                           lambda item, case, x, y: linear_margin(limits[x]), lambda item, case, x, y: (1.0, 50.0))
    item.row_chain(0, None)
    first, second = item.case_value(0, 5.0, None), item.case_value(0, 10.0, None)
    assert brackets[0] == (1.0, 50.0)
    assert brackets[1] == (first - 1.0, first + 1.0)
    guess = second + (second - first)
    assert brackets[2] == pytest.approx((guess - 5.0, guess + 5.0))
    assert guess == pytest.approx(16.0, abs=search.STOP_PS)
    assert item.results[(0, 10.0, None)].widenings == 1
    assert item.results[(0, 20.0, None)].widenings == 0
    for x, limit in limits.items():
        assert 0 <= item.case_value(0, x, None) - limit < search.STOP_PS


def separable(x, y):
    return 10 + 3 * math.log(x) ** 2 / 4 - 2 * math.log(y)


@pytest.mark.parametrize("threads", [1, 8])
def test_rows_follow_the_row_above(threads):
    # with a limit of f(x) + g(y), the left neighbour plus the step of the row above is exact,
    # so every point under the first row and right of the first column takes a 1 ps bracket
    item = ConstraintTable(SETUP, "rise", VARIABLES, [5.0, 10.0, 20.0, 40.0, 80.0], [5.0, 10.0, 20.0, 40.0],
                           (None,), lambda item, case, x, y: linear_margin(separable(x, y)),
                           lambda item, case, x, y: (-40.0, 40.0))
    constraint.run_jobs([lambda case=case, x=x: item.row_chain(case, x) for case, x in item.rows()], threads)
    for (case, x, y), result in item.results.items():
        assert 0 <= result.value - separable(x, y) < search.STOP_PS
        if x != 5.0 and y != 5.0:
            assert result.widenings == 0
            assert result.probes <= 3
    interior = [result.probes for (_, x, y), result in item.results.items() if x != 5.0 and y != 5.0]
    first = item.results[(None, 5.0, 5.0)].probes
    assert sum(interior) / len(interior) < first / 2


def test_first_points_follow_the_column_and_the_case_before(monkeypatch):
    brackets = recording(monkeypatch)
    item = ConstraintTable(SETUP, "rise", VARIABLES, [5.0, 10.0, 20.0, 40.0], [5.0, 10.0], (None,),
                           lambda item, case, x, y: linear_margin(separable(x, y)),
                           lambda item, case, x, y: (-40.0, 40.0))
    for case, x in item.rows():
        item.row_chain(case, x)
    # the first point of the fourth row: the parabola in ln x through the rows above is exact,
    # and its slope is that of the point above
    value = item.case_value(None, 40.0, 5.0)
    low, high, slope = brackets[round(value, 6)]
    assert (low + high) / 2 == pytest.approx(separable(40.0, 5.0), abs=search.STOP_PS)
    # the second row's first point was guessed at the first row's value and missed by about
    # 2 ps, the largest miss down the column, so the bracket is twice that each way
    missed = item.case_value(None, 10.0, 5.0) - item.case_value(None, 5.0, 5.0)
    assert 1.5 < missed < 2.5
    assert high - low == pytest.approx(4 * missed)
    assert slope == pytest.approx(0.1)

    # a pulse table's second case starts at the first case's first value
    pulse = ConstraintTable(PULSE, "rise", VARIABLES, [5.0, 10.0], None, (0, 1),
                            lambda item, case, x, y: linear_margin(20.0 + x + 0.4 * case),
                            lambda item, case, x, y: (1.0, 60.0))
    for case, x in pulse.rows():
        pulse.row_chain(case, x)
    second = pulse.case_value(1, 5.0, None)
    low, high, _ = brackets[round(second, 6)]
    assert (low + high) / 2 == pulse.case_value(0, 5.0, None)
    assert high - low == 2 * constraint.MIN_HALF_PS


def test_a_row_that_fails_stops_the_rows_below():
    def factory(item, case, x, y):
        if x == 10.0:
            def broken(separation):
                raise ApcornerError("ngspice exited with 1")
            return broken
        return linear_margin(separable(x, y))

    item = ConstraintTable(SETUP, "rise", VARIABLES, [5.0, 10.0, 20.0, 40.0], [5.0, 10.0, 20.0], (None,), factory,
                           lambda item, case, x, y: (-40.0, 40.0))
    done = []
    worker = threading.Thread(target=lambda: done.append(pytest.raises(ApcornerError, constraint.run_jobs, [
        lambda case=case, x=x: item.row_chain(case, x) for case, x in item.rows()], 8)))
    worker.start()
    worker.join(timeout=30)
    assert not worker.is_alive()
    assert done and "ngspice exited with 1" in str(done[0].value)
    with pytest.raises(ApcornerError, match="row before stopped"):
        item.wait((None, 20.0, 5.0))


@pytest.mark.parametrize("near, far", [(0.1, 0.3), (0.3, 0.1)])
def test_slope_near_takes_the_nearest_point_on_log_axes(near, far):
    item = ConstraintTable(SETUP, "rise", VARIABLES, [5.0, 10.0, 80.0], [5.0, 10.0], (None,), None, None)
    # (10, 10) is ln 2 from (20, 10) and (80, 10) is ln 4; a point without a slope is passed over
    item.results[(None, 10.0, 10.0)] = Search(1.0, 0.9, 3, 0, slope=near)
    item.results[(None, 80.0, 10.0)] = Search(1.0, 0.9, 3, 0, slope=far)
    item.results[(None, 10.0, 5.0)] = Search(1.0, 0.9, 3, 0)
    assert item.slope_near(None, 20.0, 10.0) == near
    assert item.slope_near(None, 60.0, 10.0) == far
    assert item.slope_near(0, 20.0, 10.0) is None


# refinement

def probe_table(limit, index_1, index_2):
    """A table whose probe passes at separations of at least limit(x, y)."""
    def factory(item, case, x, y):
        return linear_margin(limit(x, y))

    item = ConstraintTable(SETUP, "rise", VARIABLES, index_1, index_2, (None,), factory,
                           lambda item, case, x, y: (-20.0, 20.0))
    for x in item.index_1:
        item.row_chain(None, x)
    return item


def check_grown_grid(item, limit):
    for x in item.index_1:
        for y in item.index_2:
            assert 0 <= item.value(x, y) - limit(x, y) < search.STOP_PS


def test_refine_leaves_a_straight_table():
    def limit(x, y):
        return 3 + 0.2 * x + 0.5 * y

    item = probe_table(limit, [1, 2, 4, 100], [5, 10, 20])
    constraint.refine([item], threads=4)
    assert (item.index_1, item.index_2) == ([1, 2, 4, 100], [5, 10, 20])
    assert len(item.refinement) == 1
    assert (item.refinement[0]["added_1"], item.refinement[0]["added_2"]) == ([], [])
    assert not any(note["joined"] for note in item.refinement[0]["midpoints"])
    check_grown_grid(item, limit)


def test_refine_joins_rows_of_a_curved_table():
    def limit(x, y):
        return x * x / 100 + 0.5 * y

    item = probe_table(limit, [1, 2, 4, 100], [5, 10, 20])
    constraint.refine([item], threads=4)

    # (4, 100) misses by 12.8 at 20, then (20, 100) by 13.7 at its midpoint; the cap stops a third pass
    assert parabola_miss(4, 100, 100) == pytest.approx(12.8)
    assert [record["pass"] for record in item.refinement] == [1, 2]
    assert [record["added_1"] for record in item.refinement] == [[20.0], [pytest.approx(math.sqrt(2000))]]
    assert [record["added_2"] for record in item.refinement] == [[], []]
    assert item.index_1 == pytest.approx([1, 2, 4, 20, math.sqrt(2000), 100])
    assert item.index_2 == [5, 10, 20]

    joined = [note for note in item.refinement[0]["midpoints"] if note["joined"]]
    assert sorted(note["line"] for note in joined) == [5, 10, 20]
    for note in joined:
        assert (note["axis"], note["at"]) == (1, 20.0)
        assert note["predicted"] == pytest.approx(12.8, abs=0.5)
        assert 0 <= note["direct"] - limit(20, note["line"]) < search.STOP_PS
        assert note["miss"] > constraint.REFINE_PS
    check_grown_grid(item, limit)


def test_run_output_lists_each_window_that_is_not_positive(capsys):
    failed = [{"pin": "D", "related_pin": "CLK", "edge": "fall", "constrained_slew": 20.0, "related_slew": 160.0,
               "setup": -12.5, "hold": 12.25, "sum": -0.25}]
    characterise.report_windows(CELL, "wcs_cold", {"checked": 113, "failed": failed})
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{CELL} wcs_cold: setup plus hold at 113 points, 1 not positive",
                     "  D fall at 20/160 ps: setup -12.5 + hold 12.25 = -0.25 ps"]
