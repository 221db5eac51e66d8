"""The constrained input's history before a setup or hold probe: still, or toggled over earlier clock cycles."""

from pathlib import Path

import pytest

from apcorner import cells, characterise, check, decks, header, kit, second, spice, store
from apcorner.errors import ApcornerError
from apcorner.measure import constraint, search
from apcorner.measure.passtest import Verdict
from conftest import write_fake_record
from test_gate import corner_of, gate_netlist
from test_left_out import tables_of
from test_liberty import render

ROOT = Path(__file__).resolve().parent.parent
GATE = "ICGx1_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"
VOLTAGE = 0.63


# the toggled history's stimulus

@pytest.mark.parametrize("first", [0.0, VOLTAGE])
def test_toggled_history_alternates_and_ends_at_the_first_level(first):
    clock, data, end = decks.toggled_history(VOLTAGE, first, 30)
    other = VOLTAGE - first
    assert data[0] == (0, first) and data[-1][1] == first

    # one level a cycle, other first: the level after each move
    moves = data[1:]
    levels = [level for _, level in moves[1::2]]
    assert levels == [other, first, other, first]
    assert [time for time, _ in moves[::2]] == [30, 1030, 2030, 3030]

    # each move lies HISTORY_LEAD_PS before a rising edge with a 500 ps high phase, and the state pulse is the
    # rising edge of the next cycle with its 200 ps high phase
    rises = [time for (time, level), (_, after) in zip(clock, clock[1:]) if level == 0 and after == VOLTAGE]
    assert rises == [280, 1280, 2280, 3280, 4280]
    assert (785, VOLTAGE) in clock and (790, 0.0) in clock
    assert end == 4280 + 5 + decks.PROBE_INIT_HIGH_PS + 5
    assert clock[-1] == (end, 0.0)
    assert all(later[0] > earlier[0] for earlier, later in zip(clock, clock[1:]))
    assert all(later[0] > earlier[0] for earlier, later in zip(data, data[1:]))


def test_toggled_history_refuses_an_input_between_the_rails():
    with pytest.raises(ApcornerError, match="not at a rail"):
        decks.toggled_history(VOLTAGE, VOLTAGE / 2, 30)


# the search after every history, on probes that pass from a limit of their own

SETUP = cells.kind(FLOP).constraints[0]
VARIABLES = ["constrained_pin_transition", "related_pin_transition"]


def history_table(limits, spread=True, counts=None, index_1=(5.0,), index_2=(5.0,), follow_measured=True):
    """A setup table whose probes after each history pass from limits[history](x, y), with a margin of 0.1 a ps."""
    def factory(item, case, x, y, history):
        def probe(at):
            if counts is not None:
                counts.append((history, at))
            limit = limits[history](x, y)
            return Verdict(at >= limit, min(max(0.1 * (at - limit), -1.0), 1.0))
        return probe
    return constraint.ConstraintTable(SETUP, "rise", VARIABLES, list(index_1), list(index_2), (None,), factory,
                                      lambda item, case, x, y: (-40.0, 40.0), histories=decks.HISTORIES,
                                      spread=spread, follow_measured=follow_measured)


def flat(value):
    return lambda x, y: value


@pytest.mark.parametrize("still, toggled", [(10.0, 8.6), (8.6, 10.0)], ids=["still_worse", "toggled_worse"])
def test_value_is_the_larger_limit_in_either_order(still, toggled):
    item = history_table({decks.STILL: flat(still), decks.TOGGLED: flat(toggled)})
    value = item.measure_point(None, 5.0, 5.0, 0.0, 20.0)
    worse = max(still, toggled)
    assert worse <= value < worse + search.STOP_PS
    figures = item.history_results[(None, 5.0, 5.0)]
    assert figures["history"] == (decks.STILL if still > toggled else decks.TOGGLED)
    assert figures["over"] is False
    # the other history passes at the value and fails 2 ps under it
    other = decks.TOGGLED if still > toggled else decks.STILL
    failing, passing = figures["bounds"][other]
    assert passing <= value and failing >= value - constraint.SPREAD_PS


@pytest.mark.parametrize("gap, over", [(1.99, False), (2.0, False), (2.3, True)])
def test_spread_just_inside_at_and_past_two_ps(gap, over):
    # the toggled limit sits gap ps under the value that the still history sets; a history that passes 2 ps under
    # the value is searched, and the point is over only where its passing end lies more than 2 ps under
    item = history_table({decks.STILL: flat(10.0), decks.TOGGLED: flat(0.0)})
    value = item.measure_point(None, 5.0, 5.0, 0.0, 20.0)
    item = history_table({decks.STILL: flat(10.0), decks.TOGGLED: flat(value - gap)})
    assert item.measure_point(None, 5.0, 5.0, 0.0, 20.0) == value
    figures = item.history_results[(None, 5.0, 5.0)]
    assert figures["over"] is over
    failing, passing = figures["bounds"][decks.TOGGLED]
    if gap < 2.0:
        assert passing == value and failing == value - constraint.SPREAD_PS
    else:
        assert failing < value - gap <= passing < failing + search.STOP_PS + 1e-9
        assert (passing < value - constraint.SPREAD_PS) is over


@pytest.mark.parametrize("still, toggled", [(10.0, 7.0), (7.0, 10.0)], ids=["still_worse", "toggled_worse"])
def test_spread_over_in_either_order(still, toggled):
    item = history_table({decks.STILL: flat(still), decks.TOGGLED: flat(toggled)})
    item.measure_point(None, 5.0, 5.0, 0.0, 20.0)
    figures = item.history_results[(None, 5.0, 5.0)]
    assert figures["over"] is True
    for name, limit in ((decks.STILL, still), (decks.TOGGLED, toggled)):
        failing, passing = figures["bounds"][name]
        assert failing < limit <= passing < failing + search.STOP_PS + 1e-9


def test_without_spread_the_other_history_is_probed_once():
    counts = []
    item = history_table({decks.STILL: flat(10.0), decks.TOGGLED: flat(3.0)}, spread=False, counts=counts)
    item.measure_point(None, 5.0, 5.0, 0.0, 20.0)
    assert [at for history, at in counts if history == decks.TOGGLED] == [item.results[(None, 5.0, 5.0)].value]
    assert item.history_results[(None, 5.0, 5.0)]["over"] is False


def test_nearest_leader_is_searched_first():
    counts = []
    item = history_table({decks.STILL: flat(8.0), decks.TOGGLED: lambda x, y: 9.0 + x / 100}, counts=counts,
                         index_1=(5.0, 10.0))
    item.measure_point(None, 5.0, 5.0, 0.0, 20.0)
    assert counts[0][0] == decks.STILL
    assert item.history_results[(None, 5.0, 5.0)]["history"] == decks.TOGGLED
    counts.clear()
    item.measure_point(None, 10.0, 5.0, 8.0, 12.0)
    assert counts[0][0] == decks.TOGGLED
    # the still history is then probed at the value and 2 ps under it, nothing more
    assert [history for history, _ in counts].count(decks.STILL) == 2


def test_record_names_the_leader_bounds_and_points_over():
    item = history_table({decks.STILL: lambda x, y: 10.0 if x < 8 else 6.0, decks.TOGGLED: flat(7.5)},
                         index_1=(5.0, 10.0))
    for case, x in item.rows():
        item.row_chain(case, x)
    found = item.record()["histories"]
    assert found["names"] == list(decks.HISTORIES) and found["spread_ps"] == 2.0
    assert found["leading"] == [[decks.STILL], [decks.TOGGLED]]
    assert [entry["point"] for entry in found["over"]] == [[5.0, 5.0]]
    assert set(found["bounds"]) == set(decks.HISTORIES)


def test_unknown_history_or_a_staged_search_with_histories_fails():
    with pytest.raises(ApcornerError, match="histories must be some of"):
        constraint.ConstraintTable(SETUP, "rise", VARIABLES, [5.0], [5.0], (None,), None, None,
                                   histories=(decks.STILL, "nokit"))
    with pytest.raises(ApcornerError, match="a staged search has one history"):
        constraint.ConstraintTable(SETUP, "rise", VARIABLES, [5.0], [5.0], (None,), None, None, fine_factory=object(),
                                   histories=decks.HISTORIES)


RELAXED = {"rise": {"delay": 24.5, "reach": 31.0}, "fall": {"delay": 23.5, "reach": 29.0}}


@pytest.mark.parametrize("number", [1, 3], ids=["ena_hold", "se_hold"])
def test_gate_probe_toggles_only_its_snapshot(lib_header, gate_netlist, number):
    corner = corner_of(lib_header, "wcs_cold")
    arc = cells.kind(GATE).constraints[number]
    made = {history: decks.gate_deck(GATE, kit.ports(GATE), arc, "fall", 20, 40, -10.0, RELAXED, corner, lib_header,
                                     gate_netlist, kit.model_path(corner.process), 0.72, history=history)
            for history in decks.HISTORIES}
    still, toggled = made[decks.STILL].start, made[decks.TOGGLED].start

    # the probe itself is the same deck; only its start differs
    assert made[decks.STILL].text == made[decks.TOGGLED].text
    assert made[decks.TOGGLED].name == made[decks.STILL].name + "/toggled"
    assert still.changes == () and still.request == toggled.request
    (pin, points), = toggled.changes
    assert pin == arc.pin and points[0] == (0.0, VOLTAGE) and points[-1][1] == VOLTAGE
    assert toggled.at == pytest.approx(decks.toggled_history(VOLTAGE, VOLTAGE, 10)[2] + decks.GATE_START_PS
                                       - decks.PROBE_LEAD_PS)
    assert still.at == pytest.approx(10 + 210 + decks.GATE_START_PS - decks.PROBE_LEAD_PS)


def test_unknown_history_fails(lib_header, gate_netlist):
    corner = corner_of(lib_header, "wcs_cold")
    arc = cells.kind(GATE).constraints[1]
    with pytest.raises(ApcornerError, match="no input history named 'nokit'"):
        decks.gate_deck(GATE, kit.ports(GATE), arc, "fall", 20, 40, -10.0, RELAXED, corner, lib_header, gate_netlist,
                        kit.model_path(corner.process), 0.72, history="nokit")


# ngspice: the committed wcs_cold sample against a clock gate whose enable toggled in the cycles before

def written_value(cell, corner_name, pin, timing_type, table_name, x, y):
    """STA's value at (x, y) of a table of the committed sample; an error where the library lacks the table."""
    _, tables = check.read_library(ROOT / "samples" / corner_name / f"{cell}.lib")
    found = [item for item in tables[cell]
             if (item.pin, item.timing_type, item.name) == (pin, timing_type, table_name)]
    if len(found) != 1:
        raise ApcornerError(f"samples/{corner_name}/{cell}.lib holds no {pin} {timing_type} {table_name} table")
    return found[0].lookup(x, y)


def direct_value(build, cell, corner_name, pin, timing_type, edge, x, y, guess, history):
    """The least passing separation of one point, searched as apcorner check searches it, after the history."""
    lib_header = header.read(kit.header_path(kit.flavour(cell)))
    corner = corner_of(lib_header, corner_name)
    kind = cells.kind(cell)
    runner = spice.Runner(build, kit.osdi_path(), 2)
    engine = constraint.Engine(runner, cell, kit.ports(cell), kind, corner, lib_header,
                               characterise.prepare(cell, build), kit.model_path(corner.process), 0.72)
    engine.relaxed_slew = lib_header.templates["constraint_template_7x7"].indices[0][0]
    arc = next(arc for arc in kind.constraints if (arc.pin, arc.timing_type) == (pin, timing_type))
    holder = constraint.ConstraintTable(arc, edge, [], [x], [y], (None,), engine.constraint_probe, None)
    probe = engine.constraint_probe(holder, None, x, y, history)
    return search.search(probe, guess - check.BRACKET_HALF_PS, guess + check.BRACKET_HALF_PS).value


@pytest.mark.ngspice
def test_toggled_enable_hold_against_the_written_table(tmp_path):
    written = written_value(GATE, "wcs_cold", "SE", "hold_rising", "fall_constraint", 269.1, 226.3)
    direct = direct_value(tmp_path, GATE, "wcs_cold", "SE", "hold_rising", "fall", 269.1, 226.3, written,
                          decks.TOGGLED)
    judged = check.judge("hold", written, direct)
    assert not judged["miss"], f"table {written:.3f} ps against {direct:.3f} ps after the toggled enable"


# the committed wcs_cold samples and the setup and hold tables measured after both histories

WCS_COLD_TABLES = [(FLOP, "D", "setup_rising", "rise_constraint"), (FLOP, "D", "setup_rising", "fall_constraint"),
                   (GATE, "ENA", "setup_rising", "fall_constraint"), (GATE, "ENA", "hold_rising", "fall_constraint"),
                   (GATE, "SE", "setup_rising", "fall_constraint"), (GATE, "SE", "hold_rising", "fall_constraint")]


def test_wcs_cold_samples_hold_the_setup_and_hold_tables():
    missing = []
    for cell in (FLOP, GATE):
        _, tables = check.read_library(ROOT / "samples" / "wcs_cold" / f"{cell}.lib")
        held = {(item.pin, item.timing_type, item.name) for item in tables[cell]}
        missing += [" ".join(key) for key in WCS_COLD_TABLES if key[0] == cell and key[1:] not in held]
    assert not missing, f"samples/wcs_cold lacks {'; '.join(missing)}"


# apcorner lib and the histories of a stored table

def over_at(record, point):
    """The stored D setup fall table with one point where the toggled history passes 2.6 ps under the value."""
    item = next(item for item in record["constraints"]["tables"]
                if (item["timing_type"], item["table"]) == ("setup_rising", "fall_constraint"))
    item["histories"] = {**item["histories"], "over": [
        {"point": point, "value": 30.0, "history": "still", "over": True,
         "bounds": {"still": [29.8, 30.0], "toggled": [27.2, 27.4]}}]}


def test_table_with_a_point_over_the_spread_is_written(tmp_path):
    # the spread is the table's pessimism for the history that needs less, which no bound of ours limits
    _, target = render(tmp_path, "wcs_cold", change=lambda record: over_at(record, [5.0, 10.0]))
    assert tables_of(target, "D", "setup_rising") == ["rise_constraint", "fall_constraint"]


@pytest.mark.parametrize("garble", [
    lambda item: item.pop("histories"),
    lambda item: item.update(histories={"names": ["still", "toggled"]}),
    lambda item: item.update(histories=[]),
], ids=["absent", "no_over_list", "not_a_table"])
def test_setup_table_without_its_histories_is_refused(tmp_path, garble):
    def change(record):
        garble(record["constraints"]["tables"][0])
    with pytest.raises(ApcornerError, match="measured without the histories of its input"):
        render(tmp_path, "tt", change=change)


# apcorner check searches first the history that led at the nearest grid point

def test_seeded_leaders_order_the_search():
    counts = []
    item = history_table({decks.STILL: flat(8.0), decks.TOGGLED: flat(9.0)}, spread=False, counts=counts,
                         index_1=(5.0, 10.0), index_2=(5.0, 10.0))
    item.seed_leaders([5.0, 10.0], [5.0, 10.0], [[decks.STILL, decks.STILL], [decks.TOGGLED, decks.TOGGLED]])
    item.measure_point(None, 9.0, 6.0, 8.0, 10.0)
    assert counts[0][0] == decks.TOGGLED
    # the toggled history passes at its own value; the still one is probed there once
    assert [history for history, _ in counts].count(decks.STILL) == 1
    counts.clear()
    item.measure_point(None, 5.5, 6.0, 8.0, 10.0)
    assert counts[0][0] == decks.STILL


@pytest.mark.parametrize("leading, message", [
    ([[decks.STILL]], "do not fill the 2 by 1 grid"),
    ([[decks.STILL], "toggled"], "do not fill the 2 by 1 grid"),
    ([[decks.STILL], ["nokit"]], "'nokit' at 10/5 ps is not a history of the table"),
])
def test_seeded_leaders_refuse_a_garbled_grid(leading, message):
    item = history_table({decks.STILL: flat(8.0), decks.TOGGLED: flat(9.0)}, index_1=(5.0, 10.0))
    with pytest.raises(ApcornerError, match=message):
        item.seed_leaders([5.0, 10.0], [5.0], leading)


def test_check_seeds_leaders_from_a_record_of_the_same_grid(tmp_path):
    build = tmp_path / "build"
    record = write_fake_record(build, FLOP, "wcs_cold")
    stored = record["constraints"]["tables"][0]
    rows, columns = len(stored["index_1"]), len(stored["index_2"])
    stored["histories"] = {**stored["histories"], "leading": [[decks.TOGGLED] * columns for _ in range(rows)]}
    store.write(build, "wcs_cold", FLOP, record)
    checker = check.Checker("wcs_cold", build, 1)

    def holder():
        return history_table({decks.STILL: flat(8.0), decks.TOGGLED: flat(9.0)})

    item = check.Table(FLOP, "D", "CLK", stored["timing_type"], stored["table"], stored["index_1"], stored["index_2"],
                       stored["values"])
    seeded = holder()
    checker.seed(seeded, FLOP, item)
    assert seeded.leading_first(None, 7.0, 7.0)[0] == decks.TOGGLED

    # another grid, or no record, leaves the still history first
    other = check.Table(FLOP, "D", "CLK", stored["timing_type"], stored["table"], stored["index_1"][:-1],
                        stored["index_2"], stored["values"][:-1])
    for table, source in ((other, checker), (item, check.Checker("wcs_cold", tmp_path / "empty", 1))):
        plain = holder()
        source.seed(plain, FLOP, table)
        assert plain.leading_first(None, 7.0, 7.0)[0] == decks.STILL


# ngspice: the spread between the histories at one point, against the second simulation's own decks

def second_bench(tmp_path, point, corner_name, history=decks.STILL):
    """The second simulation's bench of one point at one corner after the history, with its netlist under tmp_path."""
    folder = tmp_path / "second"
    folder.mkdir(exist_ok=True)
    netlist = folder / f"{point.cell}.sp"
    if not netlist.is_file():
        netlist.write_text(kit.extract(point.cell))
    runner = spice.Runner(tmp_path / "build", kit.osdi_path(), 2)
    corner = corner_of(header.read(kit.header_path(kit.flavour(point.cell))), corner_name)
    return second.bench(runner, point, corner, folder, second.Starts(folder), history=history)


SPREAD_POINT = (320.0, 320.0)
# the still and toggled passing ends of DFFHQNx1 D setup_rising rise_constraint at wcs_cold, 320/320 ps, where the
# results record of apcorner sim at df9d1a6 puts the widest spread of that table
RECORDED = {decks.STILL: 24.844, decks.TOGGLED: 21.959}


@pytest.mark.ngspice
def test_spread_against_the_second_simulation(tmp_path):
    point = second.Point(FLOP, "D", "setup_rising", "rise", *SPREAD_POINT)
    product, other = {}, {}
    for history, recorded in RECORDED.items():
        product[history] = direct_value(tmp_path / "product", FLOP, "wcs_cold", "D", "setup_rising", "rise",
                                        *SPREAD_POINT, recorded, history)
        bench = second_bench(tmp_path, point, "wcs_cold", history)
        low, high = second.bracket(product[history])
        other[history] = second.bisect(bench.passes, low, high).value

    # each history's limit as the table's bound allows against the second simulation, and the spread's size and sense
    for history in RECORDED:
        assert second.agrees(product[history], other[history]), (history, product[history], other[history])
    spread = product[decks.STILL] - product[decks.TOGGLED]
    assert spread > constraint.SPREAD_PS
    assert spread == pytest.approx(other[decks.STILL] - other[decks.TOGGLED], abs=0.5)
    assert product[decks.STILL] == pytest.approx(RECORDED[decks.STILL], abs=0.25)
    assert product[decks.TOGGLED] == pytest.approx(RECORDED[decks.TOGGLED], abs=0.25)


def test_check_order_follows_the_seeded_leaders_only():
    # apcorner check measures its unseen points at once, so a point measured in the run must not set the order
    counts = []
    item = history_table({decks.STILL: flat(8.0), decks.TOGGLED: flat(9.0)}, spread=False, counts=counts,
                         index_1=(5.0, 10.0), index_2=(5.0, 10.0))
    item.follow_measured = False
    item.seed_leaders([5.0, 10.0], [5.0, 10.0], [[decks.STILL, decks.STILL], [decks.STILL, decks.STILL]])
    item.measure_point(None, 9.0, 9.0, 8.0, 10.0)
    assert item.history_results[(None, 9.0, 9.0)]["history"] == decks.TOGGLED
    assert item.leading_first(None, 9.1, 9.1)[0] == decks.STILL
    item.follow_measured = True
    assert item.leading_first(None, 9.1, 9.1)[0] == decks.TOGGLED

    # with no seed every point starts with the still history
    plain = history_table({decks.STILL: flat(8.0), decks.TOGGLED: flat(9.0)}, spread=False, follow_measured=False)
    plain.measure_point(None, 5.0, 5.0, 8.0, 10.0)
    assert plain.leading_first(None, 5.0, 5.0)[0] == decks.STILL
