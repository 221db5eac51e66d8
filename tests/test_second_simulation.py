"""The second simulation: its comparison, library and record reading, bisection, pass tests and exit codes."""

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from apcorner import corners, kit, liberty, second, spice
from apcorner.errors import ApcornerError
from apcorner.second import FLOP, GATE, Point, agrees

ROOT = Path(__file__).resolve().parent.parent
# the committed samples of 8b2a69a at tt and wcs_cold, and the tables they lack
LIBRARIES = ROOT / "tests" / "cases" / "second"
LEFT_OUT_LIST = LIBRARIES / "left_out.toml"
SETUP_RISE = Point(FLOP, "D", "setup_rising", "rise", 40, 160)
SETUP_FALL = Point(FLOP, "D", "setup_rising", "fall", 5, 160)
GATE_SETUP = Point(GATE, "ENA", "setup_rising", "rise", 20, 320)
FLOP_PULSE = Point(FLOP, "CLK", "min_pulse_width", "rise", 5, case="D=0")
GATE_PULSE = Point(GATE, "CLK", "min_pulse_width", "rise", 5)
FLOP_HOLD = Point(FLOP, "D", "hold_rising", "fall", 5, 320)


# comparison
def test_over_by_the_table_bracket_and_the_deck_difference_passes():
    assert agrees(12.0 + 0.24 + 0.05, 12.0)


def test_half_a_picosecond_over_fails():
    assert not agrees(12.0 + 0.5, 12.0)


def test_under_by_more_than_the_limit_fails():
    assert not agrees(12.0 - 0.2, 12.0)


@pytest.mark.parametrize("second_ps", [-46.05, 1.35, 32.9, 143.95])
def test_both_limits_are_inclusive(second_ps):
    assert agrees(second_ps - 0.15, second_ps)
    assert agrees(second_ps + 0.35, second_ps)
    assert not agrees(second_ps - 0.16, second_ps)
    assert not agrees(second_ps + 0.36, second_ps)


@pytest.mark.parametrize("table, second_ps", [(None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.nan),
                                              ("1.0", 1.0), (1.0, math.inf)],
                         ids=["table_none", "second_none", "table_nan", "second_nan", "text", "infinite"])
def test_missing_value_fails(table, second_ps):
    with pytest.raises(ApcornerError, match="not a number"):
        agrees(table, second_ps)


# the written library
def build_from_copies(tmp_path, corner_name, cells=(FLOP, GATE)):
    build = tmp_path / "build"
    (build / corner_name).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        shutil.copy(LIBRARIES / corner_name / f"{cell}.lib", build / corner_name)
    return build


def test_written_value_is_read_at_the_grid_point(tmp_path):
    build = build_from_copies(tmp_path, "tt")
    # tests/cases/second/tt/DFFHQNx1_ASAP7_75t_R.lib, rise_constraint, row 40 ps, column 160 ps
    assert second.written_value(build, "tt", SETUP_RISE, {}) == pytest.approx(1.41018)
    # the fall table carries a refined 226.274 ps column, so lookup goes by index value
    assert second.written_value(build, "tt", SETUP_FALL, {}) == pytest.approx(-30.5831)
    assert second.written_value(build, "tt", FLOP_PULSE, {}) == pytest.approx(40.8568)
    assert second.written_value(build, "tt", GATE_PULSE, {}) == pytest.approx(15.2617)


@pytest.mark.parametrize("point", [Point(FLOP, "D", "setup_rising", "rise", 30, 160),
                                   Point(FLOP, "D", "setup_rising", "rise", 40, 150),
                                   Point(FLOP, "CLK", "min_pulse_width", "rise", 6, case="D=0")],
                         ids=["row", "column", "pulse"])
def test_written_value_off_the_grid_fails(tmp_path, point):
    build = build_from_copies(tmp_path, "tt")
    with pytest.raises(ApcornerError, match="is not a point of its index"):
        second.written_value(build, "tt", point, {})


def test_missing_library_fails(tmp_path):
    build = build_from_copies(tmp_path, "tt", cells=(GATE,))
    with pytest.raises(ApcornerError, match="no such library"):
        second.written_value(build, "tt", SETUP_RISE, {})


def test_library_of_another_corner_fails(tmp_path):
    build = build_from_copies(tmp_path, "tt")
    shutil.copytree(build / "tt", build / "wcs_cold")
    with pytest.raises(ApcornerError, match="is the tt library, not the wcs_cold one"):
        second.written_value(build, "wcs_cold", SETUP_RISE, {})


def test_missing_table_not_listed_fails(tmp_path):
    # the wcs_cold library has no D setup fall table, which only the test list names
    build = build_from_copies(tmp_path, "wcs_cold")
    with pytest.raises(ApcornerError, match="no such table, and left_out.toml does not list it"):
        second.written_value(build, "wcs_cold", SETUP_FALL, {})


def test_left_out_table_is_reported_as_left_out(tmp_path):
    build = build_from_copies(tmp_path, "wcs_cold")
    assert second.written_value(build, "wcs_cold", SETUP_FALL, liberty.read_left_out(LEFT_OUT_LIST)) is None


def test_listed_table_that_is_written_fails(tmp_path):
    build = build_from_copies(tmp_path, "tt")
    with pytest.raises(ApcornerError, match="left_out.toml lists the table, yet the library holds it"):
        second.written_value(build, "tt", SETUP_FALL, {SETUP_FALL.key("tt"): {}})


# the results record
def write_record(build, corner_name, cases, index=(5.0, 10.0, 20.0), tables=()):
    path = second.record_path(build, corner_name, FLOP)
    path.parent.mkdir(parents=True, exist_ok=True)
    values = [max(pair) for pair in zip(*cases.values())]
    path.write_text(json.dumps({"cell": FLOP, "constraints": {"tables": [
        {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "table": "rise_constraint",
         "index_1": list(index), "cases": cases, "values": values}, *tables]}}))
    return path


GRID = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


def constraint_table(point, leading=None, histories=True):
    """A stored setup or hold table of the point's kind, with toggled leading at the listed (slew, clock slew)
    pairs and still elsewhere; without histories where asked."""
    item = {"pin": point.pin, "related_pin": "CLK", "timing_type": point.timing_type, "table": point.table,
            "index_1": GRID, "index_2": GRID, "values": [[0.0] * len(GRID) for _ in GRID]}
    if histories:
        item["histories"] = {"names": ["still", "toggled"], "spread_ps": 2.0, "over": [],
                             "leading": [["toggled" if (x, y) in (leading or ()) else "still" for y in GRID]
                                         for x in GRID]}
    return item


def test_stored_cases_are_read_at_the_grid_point(tmp_path):
    write_record(tmp_path, "tt", {"D=0": [31.2, 32.0, 33.0], "D=1": [40.8, 41.0, 41.5]})
    assert second.stored_cases(tmp_path, "tt", FLOP_PULSE) == {"D=0": 31.2, "D=1": 40.8}


def test_missing_record_fails(tmp_path):
    with pytest.raises(ApcornerError, match="no such results record"):
        second.stored_cases(tmp_path, "tt", FLOP_PULSE)


def test_record_without_the_case_fails(tmp_path):
    write_record(tmp_path, "tt", {"D=1": [40.8, 41.0, 41.5]})
    with pytest.raises(ApcornerError, match="no stored D=0 case"):
        second.stored_cases(tmp_path, "tt", FLOP_PULSE)


def test_record_off_the_grid_fails(tmp_path):
    write_record(tmp_path, "tt", {"D=0": [31.2, 32.0], "D=1": [40.8, 41.0]}, index=(10.0, 20.0))
    with pytest.raises(ApcornerError, match="is not a point of its index_1"):
        second.stored_cases(tmp_path, "tt", FLOP_PULSE)


def test_left_out_bracket_is_centred_on_the_record_else_on_our_own_figure(tmp_path):
    write_record(tmp_path, "tt", {"D=0": [31.2, 32.0, 33.0], "D=1": [40.8, 41.0, 41.5]})
    assert second.left_out_centre(tmp_path, "tt", FLOP_PULSE) == 31.2
    assert second.left_out_centre(tmp_path, "tt", GATE_SETUP) == 101.5
    with pytest.raises(ApcornerError, match="neither a results record nor a figure of our own"):
        second.left_out_centre(tmp_path, "bcf", GATE_SETUP)


# the leading history
PULSE_CASES = {"D=0": [31.2, 32.0, 33.0], "D=1": [40.8, 41.0, 41.5]}


def test_leading_history_is_read_at_the_grid_point(tmp_path):
    write_record(tmp_path, "tt", PULSE_CASES, tables=[constraint_table(SETUP_RISE, leading=[(40.0, 160.0)])])
    assert second.leading_history(tmp_path, "tt", SETUP_RISE) == "toggled"
    assert second.leading_history(tmp_path, "tt", Point(FLOP, "D", "setup_rising", "rise", 160, 40)) == "still"


def test_still_leads_without_histories_or_without_a_record(tmp_path):
    write_record(tmp_path, "tt", PULSE_CASES, tables=[constraint_table(SETUP_RISE, histories=False)])
    assert second.leading_history(tmp_path, "tt", SETUP_RISE) == "still"
    assert second.leading_history(tmp_path, "tt", GATE_SETUP) == "still"


def named_at_the_point(name):
    def garble(item):
        item["histories"]["leading"][GRID.index(SETUP_RISE.slew)][GRID.index(SETUP_RISE.clock_slew)] = name
    return garble


@pytest.mark.parametrize("garble, message", [
    (lambda item: item.update(histories="still"), "not a mapping"),
    (lambda item: item["histories"].update(leading="still"), "not one name a grid point"),
    (lambda item: item["histories"]["leading"].pop(), "not one name a grid point"),
    (named_at_the_point("shaken"), "leading names 'shaken' at 40/160 ps"),
    (named_at_the_point(None), "names None at 40/160 ps"),
], ids=["histories", "leading", "row", "name", "none"])
def test_garbled_leading_history_fails(tmp_path, garble, message):
    item = constraint_table(SETUP_RISE)
    garble(item)
    write_record(tmp_path, "tt", PULSE_CASES, tables=[item])
    with pytest.raises(ApcornerError, match=message):
        second.leading_history(tmp_path, "tt", SETUP_RISE)


def test_left_out_table_takes_its_leading_history_from_its_record(tmp_path):
    build = build_from_copies(tmp_path, "wcs_cold", cells=(FLOP,))
    write_record(build, "wcs_cold", PULSE_CASES, tables=[
        constraint_table(SETUP_RISE), constraint_table(SETUP_FALL, leading=[(5.0, 160.0)]),
        constraint_table(FLOP_HOLD)])
    planned = second.plan(build, "wcs_cold", liberty.read_left_out(LEFT_OUT_LIST), cells=(FLOP,))
    leaders = {point: (written, leading) for point, written, _, _, leading in planned}
    assert leaders[SETUP_FALL] == (None, "toggled")
    assert {leading for point, (_, leading) in leaders.items() if point != SETUP_FALL} == {"still"}


# the pulse width's data cases
@pytest.mark.parametrize("zero, one", [(50.0, 40.0), (40.0, 50.0)])
def test_stored_case_and_the_written_value_where_it_is_that_case(zero, one):
    rows = second.pulse_rows(max(zero, one), {"D=0": zero, "D=1": one}, "D=0", 50.1)
    assert [row.table for row in rows] == ([50.0, 50.0] if zero > one else [40.0])
    assert rows[0].against == "stored D=0 case"
    assert [row.agrees for row in rows] == ([True, True] if zero > one else [False])


def test_written_value_compared_as_liberty_prints_it():
    rows = second.pulse_rows(40.8568, {"D=0": 40.856845490716395, "D=1": 31.22148125}, "D=0", 40.85)
    assert len(rows) == 2


@pytest.mark.parametrize("written, message", [(45.0, "none of the stored cases"),
                                              (40.0, "not the larger of the stored cases")])
def test_written_value_that_is_not_the_larger_case_fails(written, message):
    with pytest.raises(ApcornerError, match=message):
        second.pulse_rows(written, {"D=0": 40.0, "D=1": 50.0}, "D=0", 40.0)


# bisection
def test_bisection_stops_once_the_bracket_is_narrower_than_the_stop():
    edge = 7.123
    found = second.bisect(lambda x: x >= edge, *second.bracket(7.12))
    assert found.failing < edge <= found.value
    assert found.value - found.failing < second.STOP_PS <= 2 * (found.value - found.failing)
    # both ends, then five halvings of the 0.7 ps bracket
    assert (found.probes, found.widenings) == (7, 0)


def test_bracket_lies_on_the_lattice_around_the_table():
    assert second.bracket(101.30396) == (100.9, 101.6)
    assert second.bracket(-46.2715) == (-46.67, -45.97)


@pytest.mark.parametrize("edge, first", [(10.0, [8.7, 10.1]), (7.0, [8.7, 8.0, 6.6])], ids=["up", "down"])
def test_bisection_widens_past_an_end_that_does_not_behave(edge, first):
    asked = []

    def passes(x):
        asked.append(x)
        return x >= edge

    found = second.bisect(passes, 8.0, 8.7)
    assert found.failing < edge <= found.value
    assert found.value - found.failing < second.STOP_PS
    assert found.widenings == 1
    # up: the high end fails, so the bracket moves up by twice its span; down: the low end passes
    assert asked[:len(first)] == pytest.approx(first)


def test_bisection_fails_when_nothing_passes():
    with pytest.raises(ApcornerError, match="no passing value"):
        second.bisect(lambda x: False, -1.0, 1.0)


def test_bisection_fails_when_nothing_fails():
    with pytest.raises(ApcornerError, match="no failing value"):
        second.bisect(lambda x: True, -1.0, 1.0)


def test_pulse_width_never_goes_under_the_floor():
    asked = []

    def passes(x):
        asked.append(x)
        return True

    found = second.bisect(passes, 1.5, 2.2, floor=second.WIDTH_FLOOR_PS)
    assert found.value == second.WIDTH_FLOOR_PS and math.isnan(found.failing)
    assert min(asked) == second.WIDTH_FLOOR_PS


# both histories
def other_than(name):
    return next(item for item in second.HISTORIES if item != name)


def judged(edges, first):
    """both_histories over pass tests with the given edges, and every probe as (history, value) in order."""
    calls = []

    def test_of(name):
        def passes(x):
            calls.append((name, x))
            return x >= edges[name]
        return passes

    found, figures = second.both_histories({name: test_of(name) for name in second.HISTORIES}, first,
                                           *second.bracket(7.12))
    return found, figures, calls


@pytest.mark.parametrize("first", ["still", "toggled"])
def test_other_history_passing_at_the_passing_end_takes_one_probe(first):
    other = other_than(first)
    found, figures, calls = judged({first: 7.123, other: 6.9}, first)
    assert calls[0][0] == first
    assert [x for name, x in calls if name == other] == [found.value]
    assert found.failing < 7.123 <= found.value
    assert figures == {"first": first, "set_by": first, first: {"passing": found.value, "failing": found.failing},
                       other: {"probed_at": found.value, "passes": True}}


@pytest.mark.parametrize("first", ["still", "toggled"])
def test_other_history_failing_there_is_bisected_upward_and_sets_the_value(first):
    other = other_than(first)
    found, figures, calls = judged({first: 7.123, other: 8.5}, first)
    passing = figures[first]["passing"]
    assert figures[first]["failing"] < 7.123 <= passing
    # the leader's probes all come first, and the other is probed at the leader's passing end once
    names = [name for name, _ in calls]
    assert names == [first] * names.count(first) + [other] * names.count(other)
    others = [x for name, x in calls if name == other]
    assert others[0] == passing and others.count(passing) == 1 and min(others) == passing
    assert found.failing < 8.5 <= found.value and found.value - found.failing < second.STOP_PS
    assert found.value > passing
    assert figures["set_by"] == other
    assert figures[other] == {"probed_at": passing, "passes": False, "passing": found.value, "failing": found.failing}


def test_unknown_first_history_fails():
    with pytest.raises(ApcornerError, match="no history named 'shaken'"):
        second.both_histories({}, "shaken", 0.0, 1.0)


class FakeBench:
    """A bench whose pass test is a fixed edge, logging each probe as (history, settle, value)."""

    def __init__(self, edge, history, settle_ns, log):
        self.edge, self.history, self.settle_ns, self.log = edge, history, settle_ns, log
        self.probes = 0
        self.started_from = f"{settle_ns:g} ns settle"

    def passes(self, x):
        self.log.append((self.history, self.settle_ns, x))
        self.probes += 1
        return x >= self.edge


def fake_benches(monkeypatch, edges, log):
    def bench(runner, point, corner, folder, starts, settle_ns=None, history="still"):
        return FakeBench(edges[history], history, 50 if settle_ns is None else settle_ns, log)
    monkeypatch.setattr(second, "bench", bench)


CONTEXT = {"runner": None, "corner": None, "folder": None, "starts": None}


def test_simulate_bisects_the_leader_first_and_doubles_the_settle_of_both(monkeypatch):
    log = []
    fake_benches(monkeypatch, {"still": 7.123, "toggled": 7.5}, log)
    figures = second.simulate(SETUP_RISE, 7.12, CONTEXT, "toggled")
    assert log[0][0] == "toggled"
    assert figures["histories"]["first"] == figures["histories"]["set_by"] == "toggled"
    assert figures["histories"]["still"] == {"probed_at": figures["value"], "passes": True}
    assert figures["failing"] < 7.5 <= figures["value"]
    # both pass at the value with the settle doubled, and the history that set it fails at the failing end
    doubled = [(name, x) for name, settle, x in log if settle == 100]
    assert sorted(doubled) == sorted([("still", figures["value"]), ("toggled", figures["value"]),
                                      ("toggled", figures["failing"])])
    assert figures["doubled_settle"] == {"settle_ns": 100, "keeps_the_bracket": True, "probes": 3}
    assert figures["probes"] == len(log)


def test_simulate_runs_a_pulse_point_after_the_still_history_only(monkeypatch):
    log = []
    fake_benches(monkeypatch, {"still": 27.66}, log)
    figures = second.simulate(FLOP_PULSE, 27.66, CONTEXT)
    assert figures["histories"] is None
    assert {name for name, _, _ in log} == {"still"}


# pass tests and measures, with ngspice replaced by a stub
class StubRunner:
    def __init__(self, values):
        self.values = values
        self.decks = []

    def run(self, deck):
        self.decks.append(deck)
        values = self.values(deck) if callable(self.values) else self.values
        return spice.Outcome(dict(values), [], False)


def stub_bench(tmp_path, point, values, corner_name="tt"):
    corner = corners.get(corner_name, 0.7)
    return second.bench(StubRunner(values), point, corner, tmp_path, second.Starts(tmp_path), settle_ns=0)


OLD_QN_LOW = {"written": 0.0, "old_min": 0.0, "old_max": 0.01}


def test_relaxed_measure_missing_fails(tmp_path):
    bench = stub_bench(tmp_path, SETUP_RISE, {**{"written": 0.7, "old_min": 0.69, "old_max": 0.7}, "delay": 5e-11,
                                              "final": 0.0})
    with pytest.raises(ApcornerError, match="measure missing from the run: reach"):
        bench.measure_relaxed()


@pytest.mark.parametrize("garbled", [None, "0.35", math.nan])
def test_garbled_measure_fails(tmp_path, garbled):
    bench = stub_bench(tmp_path, SETUP_RISE, {"written": 0.7, "old_min": 0.69, "old_max": 0.7, "delay": 5e-11,
                                              "reach": garbled, "final": 0.0})
    with pytest.raises(ApcornerError, match="measure reach is not a number"):
        bench.measure_relaxed()


def test_output_that_lost_its_old_level_before_the_probe_fails(tmp_path):
    bench = stub_bench(tmp_path, SETUP_RISE, {"written": 0.7, "old_min": 0.3, "old_max": 0.7, "delay": 5e-11,
                                              "reach": 6e-11, "final": 0.0})
    with pytest.raises(ApcornerError, match="did not hold its old level"):
        bench.measure_relaxed()


@pytest.mark.parametrize("strobe, held_max, passed", [(0.349, 0.069, True), (0.351, 0.069, False),
                                                      (0.349, 0.071, False)],
                         ids=["passes", "late", "glitch"])
def test_setup_pass_test_at_its_limits(tmp_path, strobe, held_max, passed):
    # D rises, so QN falls from 0.7 V: past half at the strobe, then within 10% of the supply
    bench = stub_bench(tmp_path, SETUP_RISE, {"written": 0.7, "old_min": 0.69, "old_max": 0.7, "strobe": strobe,
                                              "held_min": 0.0, "held_max": held_max})
    bench.relaxed = {"delay": 50.0, "reach": 60.0}
    assert bench.probe(1.4) is passed


@pytest.mark.parametrize("lead, held_min, following, passed", [
    (0.351, 0.631, 0.349, True), (0.349, 0.631, 0.349, False), (0.351, 0.629, 0.349, False),
    (0.351, 0.631, 0.351, False)], ids=["passes", "lead_late", "not_held", "next_late"])
def test_flop_pulse_pass_test_at_its_limits(tmp_path, lead, held_min, following, passed):
    # D=0: QN rises on the pulse's own edge, holds, then falls on the next edge
    bench = stub_bench(tmp_path, FLOP_PULSE, {**OLD_QN_LOW, "lead": lead, "held_min": held_min, "held_max": 0.7,
                                              "next": following, "final_min": 0.0, "final_max": 0.0})
    bench.relaxed = {"lead": {"delay": 49.0, "reach": 58.0}, "next": {"delay": 48.0, "reach": 57.0}}
    assert bench.probe(31.0) is passed


@pytest.mark.parametrize("peak, width_ps, passed", [(0.631, 27.0, True), (0.63, 27.0, False),
                                                    (0.631, 26.999, False)],
                         ids=["passes", "short_of_full_swing", "narrow"])
def test_gate_pulse_pass_test_at_its_limits(tmp_path, peak, width_ps, passed):
    bench = stub_bench(tmp_path, GATE_PULSE, {**OLD_QN_LOW, "peak": peak, "width": width_ps * 1e-12})
    assert bench.probe(30.0) is passed


def test_full_gate_pulse_without_its_width_fails(tmp_path):
    bench = stub_bench(tmp_path, GATE_PULSE, {**OLD_QN_LOW, "peak": 0.7})
    with pytest.raises(ApcornerError, match="its width was not measured"):
        bench.probe(30.0)


def test_decks_are_written_apart_from_the_product_templates(tmp_path):
    bench = stub_bench(tmp_path, SETUP_RISE, {})
    text = second.ENVIRONMENT.get_template("probe.sp.j2").filename
    assert Path(text).parent == ROOT / "templates" / "second"
    assert bench.netlist.parent == tmp_path
    for path in (ROOT / "templates" / "second").iterdir():
        assert "decks/" not in path.read_text()


# exit codes, with the simulation replaced by a stub
def stub_build(tmp_path):
    build = build_from_copies(tmp_path, "tt")
    tables = [constraint_table(point, leading=[(40.0, 160.0)]) for point in (SETUP_RISE, SETUP_FALL, FLOP_HOLD)]
    write_record(build, "tt", {"D=0": [31.22148125, 31.46, 31.69], "D=1": [40.856845490716395, 41.09, 41.56]},
                 tables=tables)
    return build


def stub_simulation(offsets=None, leaders=None):
    def simulate(point, centre, context, leading):
        if leaders is not None:
            leaders[point] = leading
        value = round(centre, 3) + (offsets or {}).get(point, 0.0)
        histories = None if point.kind == "pulse" else {
            "first": leading, "set_by": leading, leading: {"passing": value, "failing": value - 0.02},
            next(name for name in second.HISTORIES if name != leading): {"probed_at": value, "passes": True}}
        return {"value": value, "failing": value - 0.02, "probes": 8, "widenings": 0, "start": "operating point",
                "doubled_settle": None, "histories": histories, "seconds": 1.0}
    return simulate


def test_every_point_agrees_exits_0(tmp_path, capsys):
    build = stub_build(tmp_path)
    leaders = {}
    code = second.main(["--corner", "tt", "--build", str(build), "-j", "1", "--left-out", str(LEFT_OUT_LIST)],
                       simulate_point=stub_simulation(leaders=leaders))
    assert code == 0
    printed = capsys.readouterr().out
    assert printed.count("agrees") == 8 and printed.count("table left out") == 2
    # the record leads with toggled at the flop's 40/160 ps setup point only, and the gate has no record
    assert [point for point, leading in leaders.items() if leading == "toggled"] == [SETUP_RISE]
    assert "(toggled sets it, still passes there)" in printed and "(still only)" in printed
    stored = json.loads((build / "second" / "tt" / "second.json").read_text())
    assert [point["verdict"] for point in stored["points"]].count("left out") == 2
    assert stored["points"][0]["histories"]["first"] == "toggled"
    assert stored["points"][-1]["histories"] is None
    text = (build / "second" / "tt" / "second.md").read_text()
    assert "generated by python -m apcorner.second" in text
    assert "| 0.25 | operating point | toggled sets it, still passes there | written table |" in text


def test_a_point_that_misses_exits_1(tmp_path, capsys):
    build = stub_build(tmp_path)
    code = second.main(["--corner", "tt", "--build", str(build), "-j", "1", "--left-out", str(LEFT_OUT_LIST)],
                       simulate_point=stub_simulation({SETUP_FALL: 0.2}))
    assert code == 1
    assert "misses" in capsys.readouterr().out


def test_a_missing_library_exits_2(tmp_path, capsys):
    build = stub_build(tmp_path)
    (build / "tt" / f"{GATE}.lib").unlink()
    code = second.main(["--corner", "tt", "--build", str(build), "-j", "1", "--left-out", str(LEFT_OUT_LIST)],
                       simulate_point=stub_simulation())
    assert code == 2
    assert "no such library" in capsys.readouterr().err


def test_a_simulation_that_cannot_run_exits_2(tmp_path, capsys):
    def broken(point, centre, context, leading):
        raise ApcornerError("ngspice exited with 1")

    code = second.main(["--corner", "tt", "--build", str(stub_build(tmp_path)), "-j", "1",
                         "--left-out", str(LEFT_OUT_LIST)], simulate_point=broken)
    assert code == 2
    assert "ngspice exited with 1" in capsys.readouterr().err


# ngspice: one probe pair on each new deck at tt, with small slews
@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("second")
    for cell in (FLOP, GATE):
        (path / f"{cell}.sp").write_text(kit.extract(cell))
    return path


@pytest.fixture(scope="module")
def runner(folder):
    return spice.Runner(folder / "build", kit.osdi_path(), workers=1)


def real_bench(runner, folder, point, corner_name="tt", settle_ns=None):
    return second.bench(runner, point, corner(corner_name), folder, second.Starts(folder), settle_ns)


def corner(name):
    return corners.get(name, 0.7)


@pytest.mark.ngspice
def test_clock_gate_all_low_at_wcs_cold_starts_from_its_operating_point(folder, runner):
    # this state found no operating point before itl1=1000 itl6=1000 and took a 50 us settle
    assert second.SETTLE_NS == {}
    bench = real_bench(runner, folder, GATE_SETUP, "wcs_cold", settle_ns=0)
    relaxed = bench.measure_relaxed()
    assert bench.started_from == "operating point"
    assert 0 < relaxed["delay"] < relaxed["reach"]


# each pair lies 1 ps either side of the committed tt sample (DFFHQNx1 D hold fall at 5/5 ps reads
# 11.6558 ps; the D=0 high pulse at 5 ps is stored at 27.659 ps; the ICGx1 high pulse reads 15.26 ps)
@pytest.mark.ngspice
@pytest.mark.parametrize("point, limit", [(Point(FLOP, "D", "hold_rising", "fall", 5, 5), 11.66),
                                          (FLOP_PULSE, 27.66), (GATE_PULSE, 15.26)],
                         ids=["flop_hold", "flop_pulse", "gate_pulse"])
def test_probe_pair(folder, runner, point, limit):
    bench = real_bench(runner, folder, point)
    assert bench.passes(limit + 1.0)
    assert not bench.passes(limit - 1.0)


# the failing half of the flop's hold pair above, after the toggled history: the write pulse still stores the
# old state, and the relaxed probe takes the new one
@pytest.mark.ngspice
def test_toggled_hold_fails_under_the_sample(folder, runner):
    point = Point(FLOP, "D", "hold_rising", "fall", 5, 5)
    bench = second.bench(runner, point, corner("tt"), folder, second.Starts(folder), history="toggled")
    assert not bench.passes(11.66 - 1.0)
    assert 0 < bench.relaxed["delay"] < bench.relaxed["reach"]


# the step of each probe class
def class_steps_of(report):
    """{class: step} from the reference step table of a time step report."""
    lines = report.splitlines()
    start = lines.index("## Reference step of each probe class")
    found = {}
    for line in lines[start:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 3 and cells[0] not in ("probe class", "---"):
            found[cells[0]] = float(cells[2])
    if not found:
        raise ApcornerError("no reference step table in the time step report")
    return found


def test_each_class_runs_at_the_step_study_reference_step():
    report = (Path(__file__).resolve().parent.parent / "reports" / "time-step.md").read_text()
    assert second.REFERENCE_STEPS_PS == class_steps_of(report)


def test_report_without_the_step_table_fails():
    with pytest.raises(ValueError):
        class_steps_of("# Time step study\n")
    with pytest.raises(ApcornerError, match="no reference step table"):
        class_steps_of("## Reference step of each probe class\n\n| probe class | points | reference step (ps) |\n")


def point_steps_of(report):
    """{(cell, corner, table, slews): reference step} from the constraint table of a time step report."""
    found = {}
    for line in report.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 9 and cells[0].endswith("_ASAP7_75t_R"):
            found[(cells[0], cells[1], cells[2], cells[3])] = min(float(step) for step in cells[4].split(","))
    if not found:
        raise ApcornerError("no constraint table in the time step report")
    return found


def study_key(point, corner_name):
    case = f" {point.case}" if point.case else ""
    return (point.cell, corner_name, f"{point.pin} {point.timing_type} {point.table}{case}", f"{point.at} ps")


def test_a_point_of_the_study_runs_at_its_own_reference_step_at_the_study_corners():
    report = (Path(__file__).resolve().parent.parent / "reports" / "time-step.md").read_text()
    steps = point_steps_of(report)
    for point in second.POINTS:
        for corner_name in ("tt", "wcs_cold", "bcf"):
            own = steps.get(study_key(point, corner_name))
            expected = second.REFERENCE_STEPS_PS[point.probe_class] if own is None else own
            assert point.step(corner_name) == expected, (point.name, corner_name)
        # a corner outside the study takes its class's step
        assert point.step("kit_ss") == second.REFERENCE_STEPS_PS[point.probe_class]
    # the flop's pulse and hold points are study points at all three corners
    assert all(study_key(second.POINTS[index], corner_name) in steps for index in (7, 8, 9)
               for corner_name in ("tt", "wcs_cold", "bcf"))


def test_report_without_the_constraint_table_fails():
    with pytest.raises(ApcornerError, match="no constraint table"):
        point_steps_of("# Time step study\n")


# the flop pulse deck's start and windows
def flop_pulse_deck(tmp_path, width=31.0):
    bench = stub_bench(tmp_path, FLOP_PULSE, {**OLD_QN_LOW, "lead": 0.7, "held_min": 0.7, "held_max": 0.7,
                                              "next": 0.0, "final_min": 0.0, "final_max": 0.0})
    bench.relaxed = {"lead": {"delay": 49.0, "reach": 58.0}, "next": {"delay": 48.0, "reach": 57.0}}
    assert bench.probe(width) is True
    return bench, bench.runner.decks[-1].text


def window_start(text, name):
    return float(re.search(rf"^\.measure tran {name} \w+ v\(QN\) FROM=(\S+)p", text, re.MULTILINE).group(1))


def test_flop_pulse_deck_holds_the_slave_at_the_written_bit(tmp_path):
    # D=0 case: D starts high, so the write pulse stores 1 and QN starts low
    _, text = flop_pulse_deck(tmp_path)
    assert re.findall(r"^\.ic v\((\S+)\)=(\S+)$", text, re.MULTILINE) == [("x1.N_M10_g", "0.7"), ("x1.N_M9_g", "0")]


def test_setup_deck_solves_its_own_operating_point(tmp_path):
    bench = stub_bench(tmp_path, SETUP_RISE, {"written": 0.7, "old_min": 0.69, "old_max": 0.7, "strobe": 0.0,
                                              "held_min": 0.0, "held_max": 0.0})
    bench.relaxed = {"delay": 50.0, "reach": 60.0}
    bench.probe(1.4)
    assert ".ic " not in bench.runner.decks[-1].text


@pytest.mark.parametrize("width", [3.0, 31.0], ids=["triangle", "trapezoid"])
def test_flop_pulse_windows_open_one_reach_after_the_strobe_and_after_the_edge(tmp_path, width):
    bench, text = flop_pulse_deck(tmp_path, width)
    lead_strobe = bench.lead_mid + 1.1 * 49.0
    pulse_end = second.pulse_shape(bench.lead_start, bench.clock_ramp, width, bench.supply)[-1][0]
    assert window_start(text, "held_min") == pytest.approx(max(lead_strobe + 58.0, pulse_end), abs=1e-4)
    _, _, next_start, next_mid = bench.layout(width)
    assert window_start(text, "final_min") == pytest.approx(max(next_mid + 1.1 * 48.0 + 57.0,
                                                                next_start + bench.clock_ramp), abs=1e-4)


def test_points_of_the_named_cells():
    assert [point.cell for point in second.points_of((FLOP,))] == [FLOP] * 7
    assert second.points_of() == list(second.POINTS)
    with pytest.raises(ApcornerError, match="not of nokit_cell"):
        second.points_of((FLOP, "nokit_cell"))
    with pytest.raises(ApcornerError, match="not of no cell"):
        second.points_of(())


# the toggled history
def toggled_bench(tmp_path, point, values=None, starts=None, settle_ns=0):
    return second.bench(StubRunner(values or {}), point, corners.get("tt", 0.7), tmp_path,
                        starts or second.Starts(tmp_path), settle_ns=settle_ns, history="toggled")


def rising_edges(clock):
    """Half-swing times of a clock's rising edges."""
    return [(start + end) / 2 for (start, low), (end, high) in zip(clock, clock[1:]) if low == 0 and high > low]


def data_moves(data):
    """(half-swing time, new level) of every move of a data PWL."""
    return [((start + end) / 2, new) for (start, old), (end, new) in zip(data, data[1:]) if new != old]


def shifted(points, shift):
    return [(time + shift, level) for time, level in points]


GATE_SETUP_LATE = Point(GATE, "ENA", "setup_rising", "rise", 160, 20)


@pytest.mark.parametrize("point, separation", [(SETUP_RISE, 1.4), (SETUP_FALL, -30.0), (GATE_SETUP, 100.0),
                                               (GATE_SETUP_LATE, 65.0), (FLOP_HOLD, 55.0), (FLOP_HOLD, None)],
                         ids=["flop_setup_rise", "flop_setup_fall", "gate_setup", "gate_setup_late", "flop_hold",
                              "flop_hold_relaxed"])
def test_toggled_history_comes_before_the_still_stimulus(tmp_path, point, separation):
    still, toggled = stub_bench(tmp_path, point, {}), toggled_bench(tmp_path, point)
    supply = toggled.supply
    first, other = toggled.data_first * supply, (1 - toggled.data_first) * supply
    shift = toggled.write - second.WRITE_PS
    stop = still.clock_mid + 500
    still_clock, still_data = still.stimulus(separation, stop)
    clock, data = toggled.stimulus(separation, stop + shift)
    for points in (clock, data):
        assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))
        second.pwl(points)

    # four cycles of 1 ns, each data move 250 ps before a rising edge, ending at the first level
    rises, moves = rising_edges(clock), data_moves(data)
    assert data[0] == (0, first) and clock[0] == (0, 0.0)
    assert [level for _, level in moves[:4]] == [other, first, other, first]
    assert [rise - time for (time, _), rise in zip(moves, rises[:4])] == [250] * 4
    assert [later - earlier for earlier, later in zip(rises, rises[1:4])] == [1000] * 3

    # the write pulse a cycle after the last history edge, then the still stimulus shifted by the history
    assert rises[4] == toggled.write + second.EDGE_PS / 2 == rises[3] + 1000
    assert shift == 4250
    assert clock[-(len(still_clock) - 1):] == shifted(still_clock[1:], shift)
    assert data[-(len(still_data) - 1):] == shifted(still_data[1:], shift)
    assert moves[4:] == shifted(data_moves(still_data), shift)
    assert toggled.clock_mid == still.clock_mid + shift
    if separation is None:
        before, after = still.times(None), toggled.times(None)
    else:
        before = still.times(separation, still.clock_mid + 55, still.clock_mid + 66)
        after = toggled.times(separation, toggled.clock_mid + 55, toggled.clock_mid + 66)
    assert after == {key: value + shift for key, value in before.items()}


def test_pulse_benches_have_the_still_history_only(tmp_path):
    for point in (FLOP_PULSE, GATE_PULSE):
        with pytest.raises(ApcornerError, match="the pulse deck has no 'toggled' history"):
            toggled_bench(tmp_path, point)


SETUP_RISE_PASSES = {"written": 0.7, "old_min": 0.69, "old_max": 0.7, "strobe": 0.0, "held_min": 0.0,
                     "held_max": 0.0}

# the still probe deck of SETUP_RISE at 1.4 ps at tt with a 50 ps relaxed delay and a 60 ps reach, which must
# stay byte for byte, so that the cache entries and figures of still decks stay valid
STILL_SETUP_DECK = """\
* second simulation of setup: DFFHQNx1_ASAP7_75t_R D rise against CLK rise, separation 1.4000 ps, slews 40 and 160 ps, corner tt
* more Newton iterations for the operating point and its source steps: without them ICGx1 with every
* input low at wcs_cold and bcf and DFFHQNx1 with D low at bcf find none
.option klu rshunt=1e12 itl1=1000 itl6=1000
* node currents converge to 10 pA, because at the default 1 pA the clock gate's idle
* state takes a dozen Newton iterations a step; no setup or delay moves by 0.01 ps
.option abstol=1e-11
.temp 25
.include 7nm_TT.pm
.include DFFHQNx1_ASAP7_75t_R.sp

* supplies
vvdd VDD 0 0.7
vvss VSS 0 0

* clock: the first rising edge writes the state, the later ones are probed
vclk CLK 0 PWL(0.0000p 0 50.0000p 0 60.0000p 0.7 260.0000p 0.7 270.0000p 0 1260.0000p 0 1460.0000p 0.7 1561.0000p 0.7)
vdata D 0 PWL(0.0000p 0 1333.6000p 0 1383.6000p 0.7 1561.0000p 0.7)

x1 VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
cload QN 0 0.72f

.tran 0.25p 1561.0000p 0 0.25p

* old state
.measure tran written FIND v(QN) AT=250.0000p
.measure tran old_min MIN v(QN) FROM=250.0000p TO=1259.0000p
.measure tran old_max MAX v(QN) FROM=250.0000p TO=1259.0000p

* pass test: the new level by the strobe, then held
.measure tran strobe FIND v(QN) AT=1415.0000p
.measure tran held_min MIN v(QN) FROM=1426.0000p TO=1560.0000p
.measure tran held_max MAX v(QN) FROM=1426.0000p TO=1560.0000p
.end
"""


def test_still_deck_is_unchanged(tmp_path):
    bench = stub_bench(tmp_path, SETUP_RISE, SETUP_RISE_PASSES)
    bench.relaxed = {"delay": 50.0, "reach": 60.0}
    bench.probe(1.4)
    deck = bench.runner.decks[-1]
    assert deck.name == f"second/{SETUP_RISE.name}/tt/1.4000"
    assert deck.text == STILL_SETUP_DECK


class FixedStarts:
    """Starts that give every bench the same settled nodes."""

    runs = 0

    def nodes(self, bench, settle_ns):
        return [("x1.N_M10_g", "0.7"), ("QN", "0.7")]


def test_toggled_deck_is_named_apart_and_can_start_from_a_settle(tmp_path):
    bench = toggled_bench(tmp_path, SETUP_RISE, SETUP_RISE_PASSES, FixedStarts(), settle_ns=50)
    bench.relaxed = {"delay": 50.0, "reach": 60.0}
    bench.passes(1.4)
    deck = bench.runner.decks[-1]
    assert deck.name == f"second/{SETUP_RISE.name}/tt/toggled/1.4000"
    assert deck.text.splitlines()[0].endswith("corner tt, after D toggled over 4 cycles, started from the settle")
    assert ".ic v(x1.N_M10_g)=0.7" in deck.text
    stop = float(re.search(r"^\.tran \S+ (\S+)p", deck.text, re.MULTILINE).group(1))
    clock, data = bench.stimulus(1.4, stop)
    assert f"vclk CLK 0 PWL({second.pwl(clock)})" in deck.text
    assert f"vdata D 0 PWL({second.pwl(data)})" in deck.text
