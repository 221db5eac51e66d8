"""The constrained input's history before a setup or hold probe: still, or toggled over earlier clock cycles."""

from pathlib import Path

import pytest

from apcorner import cells, characterise, check, decks, header, kit, spice
from apcorner.errors import ApcornerError
from apcorner.measure import constraint, search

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


@pytest.fixture
def gate_netlist(tmp_path):
    path = tmp_path / f"{GATE}.sp"
    path.write_text(kit.extract(GATE))
    return path


def corner_of(lib_header, name):
    return characterise.corner_for(name, lib_header)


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
@pytest.mark.xfail(strict=True, reason="listed miss: at wcs_cold the stack nets of ICGx1 keep the enable's last "
                   "changes for far longer than a cycle, and the two histories lie more than 2 ps apart")
def test_toggled_enable_hold_against_the_written_table(tmp_path):
    written = written_value(GATE, "wcs_cold", "SE", "hold_rising", "fall_constraint", 269.1, 226.3)
    direct = direct_value(tmp_path, GATE, "wcs_cold", "SE", "hold_rising", "fall", 269.1, 226.3, written,
                          decks.TOGGLED)
    judged = check.judge("hold", written, direct)
    assert not judged["miss"], f"table {written:.3f} ps against {direct:.3f} ps after the toggled enable"
