"""Clock-gate probes of ICGx1_ASAP7_75t_R and their pass tests."""

import math
import re

import pytest

from apcorner import cells, corners, decks, kit, spice, steady
from apcorner.errors import ApcornerError
from apcorner.measure import delay, passtest, search
from test_constraint import judged
from test_constraint_decks import check_deck, crossings, directions_of, tran_stop, with_measures
from test_decks import pwl_points

GATE = "ICGx1_ASAP7_75t_R"
ENA_SETUP, ENA_HOLD, SE_SETUP, SE_HOLD, PULSE = cells.kind(GATE).constraints
VOLTAGE = 0.7
THRESHOLD = 0.35
WIDTH = 30.0
LOAD = 0.72
SLEW = 5.0
CLASSES = [("gate_setup", "rise"), ("gate_setup", "fall"), ("gate_hold", "rise"), ("gate_hold", "fall"),
           ("gate_pulse", "rise"), ("gate_pulse", "fall")]
CLASS_IDS = ["setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_high", "pulse_low"]

# made-up relaxed figures for the decks that are not simulated
RELAXED = {"rise": {"delay": 14.5, "reach": 21.0}, "fall": {"delay": 13.5, "reach": 19.0}}


# fake decks and outcomes

def fake_deck(test, edge, voltage=VOLTAGE):
    """The facts and measure lists of a clock-gate probe, without its text."""
    threshold = {"rise": voltage / 2, "fall": voltage / 2}
    if test == "gate_pulse":
        facts = {"test": test, "pulse": edge, "voltage": voltage, "out_start": 0, "width": WIDTH,
                 "threshold": threshold}
        if edge == "rise":
            measures, may_fail = ["initial", "peak", "low_min", "low_max", "width"], ["width"]
        else:
            measures = ["initial", "before", "quiet_min", "quiet_max", "next", "next_min", "next_max", "next_delay"]
            may_fail = ["next_delay"]
    else:
        facts = {"test": test, "edge": edge, "voltage": voltage, "relaxed": False, "out_start": 0,
                 "threshold": threshold, "first": 0 if edge == "rise" else 1}
        measures = ["initial", "strobe", "high_min", "high_max"]
        if test == "gate_setup":
            facts.update(pulse_now=edge == "rise", pulse_next=None)
            measures += ["low_min", "low_max", "delay_rise"]
            may_fail = ["delay_rise"]
        else:
            facts.update(pulse_now=edge == "fall", pulse_next=edge == "rise")
            measures += ["fall", "low_min", "low_max", "quiet_min", "quiet_max", "next", "next_min", "next_max",
                         "delay_rise", "delay_fall"]
            may_fail = ["delay_rise", "delay_fall"]
    return spice.Deck(name=f"{test}/{edge}", text="", includes=[], measures=measures, may_fail=may_fail,
                      facts=facts)


def passing_values(deck):
    """GCLK as a passing probe leaves it; a delay that such a probe loses is absent."""
    facts = deck.facts
    high = facts["voltage"]
    test, edge = facts["test"], facts.get("edge", facts.get("pulse"))
    values = {"initial": 0.0}
    if test == "gate_setup" and edge == "rise":
        values.update(strobe=high, high_min=high, high_max=high, low_min=0.0, low_max=high, delay_rise=14e-12)
    elif test == "gate_setup":
        values.update(strobe=0.0, high_min=0.0, high_max=0.0, low_min=0.0, low_max=0.0)
    elif test == "gate_hold" and edge == "fall":
        values.update(strobe=high, high_min=high, high_max=high, fall=0.0, low_min=0.0, low_max=high,
                      quiet_min=0.0, quiet_max=0.0, next=0.0, next_min=0.0, next_max=0.0,
                      delay_rise=14e-12, delay_fall=13e-12)
    elif test == "gate_hold":
        values.update(strobe=0.0, high_min=0.0, high_max=0.0, fall=0.0, low_min=0.0, low_max=0.0,
                      quiet_min=0.0, quiet_max=high, next=high, next_min=high, next_max=high, delay_rise=244e-12)
    elif edge == "rise":
        values.update(peak=high, low_min=0.0, low_max=0.0, width=29.4e-12)
    else:
        values.update(before=0.0, quiet_min=0.0, quiet_max=0.0, next=high, next_min=high, next_max=high,
                      next_delay=13.4e-12)
    assert set(values) <= set(deck.measures)
    return values


def failing_values(deck):
    """GCLK as a failing probe leaves it, with the delays that such a probe loses taken out."""
    facts = deck.facts
    high = facts["voltage"]
    test, edge = facts["test"], facts.get("edge", facts.get("pulse"))
    values = passing_values(deck)
    if test == "gate_setup" and edge == "rise":
        # no pulse
        values.update(strobe=0.0, high_min=0.0, high_max=0.0, low_max=0.0)
        del values["delay_rise"]
    elif test == "gate_setup":
        # a pulse that should not be there
        values.update(strobe=high, high_min=high, high_max=high, low_max=high, delay_rise=14e-12)
    elif test == "gate_hold" and edge == "fall":
        # the current pulse lost
        values.update(strobe=0.0, high_min=0.0, high_max=0.0, low_max=0.0)
        del values["delay_rise"], values["delay_fall"]
    elif test == "gate_hold":
        # a pulse in the current high phase
        values.update(strobe=high, high_min=high, high_max=high, low_max=high, delay_fall=13e-12)
    elif edge == "rise":
        # a runt
        values["peak"] = 0.0173
        del values["width"]
    else:
        values.update(next=0.0, next_min=0.0, next_max=0.0)
        del values["next_delay"]
    return values


# judge of each class

@pytest.mark.parametrize("test, edge", CLASSES, ids=CLASS_IDS)
def test_judge_passes_and_fails(test, edge):
    deck = fake_deck(test, edge)
    assert judged(deck, passing_values(deck)) is True
    assert judged(deck, failing_values(deck)) is False


@pytest.mark.parametrize("test, edge", CLASSES, ids=CLASS_IDS)
def test_judge_refuses_a_missing_measure(test, edge):
    deck = fake_deck(test, edge)
    for name in deck.measures:
        if name not in deck.may_fail:
            values = passing_values(deck)
            del values[name]
            with pytest.raises(ApcornerError, match=f"missing from the run: {name}$"):
                judged(deck, values)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "0.35"])
@pytest.mark.parametrize("test, edge", CLASSES, ids=CLASS_IDS)
def test_judge_refuses_a_garbled_measure(test, edge, garbled):
    deck = fake_deck(test, edge)
    for name in deck.measures:
        if name not in deck.may_fail:
            values = {**passing_values(deck), name: garbled}
            with pytest.raises(ApcornerError, match=f"not numbers: {name}$"):
                judged(deck, values)


@pytest.mark.parametrize("test, edge", CLASSES, ids=CLASS_IDS)
def test_judge_refuses_an_unwritten_state(test, edge):
    deck = fake_deck(test, edge)
    for values in (passing_values(deck), failing_values(deck)):
        with pytest.raises(ApcornerError, match="strobe initial"):
            judged(deck, {**values, "initial": THRESHOLD})


@pytest.mark.parametrize("test, edge", CLASSES, ids=CLASS_IDS)
def test_state_limit(test, edge):
    # 5% of the supply from the low rail, on either side
    deck = fake_deck(test, edge)
    for sign in (1, -1):
        assert judged(deck, {**passing_values(deck), "initial": sign * (0.035 - 1e-6)}) is True
        with pytest.raises(ApcornerError, match="strobe initial"):
            judged(deck, {**passing_values(deck), "initial": sign * 0.035})


def test_low_pulse_refuses_gclk_high_before_the_pulse():
    deck = fake_deck("gate_pulse", "fall")
    with pytest.raises(ApcornerError, match="strobe before"):
        judged(deck, {**passing_values(deck), "before": VOLTAGE})


@pytest.mark.parametrize("test, edge", CLASSES, ids=CLASS_IDS)
def test_fake_decks_match_the_rendered_ones(lib_header, gate_netlist, test, edge):
    deck = fake_deck(test, edge)
    if test == "gate_pulse":
        rendered = render_pulse(lib_header, gate_netlist, "tt", edge, SLEW, WIDTH)
    else:
        arc = ENA_SETUP if test == "gate_setup" else ENA_HOLD
        rendered = render_gate(lib_header, gate_netlist, "tt", arc, edge, SLEW, SLEW, 10.0)
    assert (deck.measures, deck.may_fail) == (rendered.measures, rendered.may_fail)
    assert {name: rendered.facts[name] for name in deck.facts} == deck.facts


# judge just past each limit

STROBES = [
    ("gate_setup", "rise", "strobe", 1),
    ("gate_hold", "fall", "strobe", 1),
    ("gate_hold", "fall", "fall", 0),
    ("gate_hold", "rise", "next", 1),
    ("gate_pulse", "fall", "next", 1),
]


@pytest.mark.parametrize("test, edge, name, level", STROBES)
def test_strobe_at_the_threshold(test, edge, name, level):
    # the strobe is 10% past the relaxed delay, so GCLK at the threshold there is exactly 10% late
    deck = fake_deck(test, edge)
    late = THRESHOLD - 1e-6 if level == 1 else THRESHOLD + 1e-6
    assert judged(deck, {**passing_values(deck), name: THRESHOLD}) is True
    assert judged(deck, {**passing_values(deck), name: late}) is False


LOW_WINDOWS = [
    ("gate_setup", "fall", "low_min", "low_max"),
    ("gate_hold", "fall", "quiet_min", "quiet_max"),
    ("gate_hold", "rise", "low_min", "low_max"),
    ("gate_pulse", "rise", "low_min", "low_max"),
]


@pytest.mark.parametrize("test, edge, low, high", LOW_WINDOWS)
def test_glitch_limit(test, edge, low, high):
    deck = fake_deck(test, edge)
    assert judged(deck, {**passing_values(deck), high: 0.07 - 1e-6}) is True
    assert judged(deck, {**passing_values(deck), high: 0.07}) is False
    assert judged(deck, {**passing_values(deck), low: -0.07 + 1e-6}) is True
    assert judged(deck, {**passing_values(deck), low: -0.07}) is False


HIGH_WINDOWS = [
    ("gate_setup", "rise", "high_min", "high_max"),
    ("gate_hold", "fall", "high_min", "high_max"),
    ("gate_hold", "rise", "next_min", "next_max"),
    ("gate_pulse", "fall", "next_min", "next_max"),
]


@pytest.mark.parametrize("test, edge, low, high", HIGH_WINDOWS)
def test_high_limit(test, edge, low, high):
    deck = fake_deck(test, edge)
    assert judged(deck, {**passing_values(deck), low: 0.63 + 1e-6}) is True
    assert judged(deck, {**passing_values(deck), low: 0.63}) is False
    assert judged(deck, {**passing_values(deck), high: 0.77 - 1e-6}) is True
    assert judged(deck, {**passing_values(deck), high: 0.77}) is False


def test_a_sagging_pulse_of_full_width_fails_by_its_level():
    # GCLK rises in time, keeps its width and falls in time, but sags to 0.55 V in its high
    # phase: the rise, fall and quiet margins are positive, the level's is not, and it decides
    deck = fake_deck("gate_hold", "fall")
    outcome = spice.Outcome(values={**passing_values(deck), "high_min": 0.55}, failed=[], cached=False)
    found = passtest.conditions(deck, outcome)
    assert found["strobe"] > 0 and found["fall"] > 0 and found["quiet"] > 0
    assert found["high"] == pytest.approx(-(0.70 - 0.55 - 0.07) / (0.70 - 0.07))
    assert passtest.deciding(deck, outcome) == "high"
    assert passtest.verdict(deck, outcome) == passtest.Verdict(False, pytest.approx(found["high"]))


@pytest.mark.parametrize("peak, width, deciding", [(0.66, 24e-12, "width"), (0.632, 29.4e-12, "peak")])
def test_high_pulse_margin_takes_the_lesser_of_peak_and_width(peak, width, deciding):
    # against 27 ps and 0.63 V: width 24 ps is -0.111 and peak 0.66 V +0.429; then
    # width 29.4 ps is +0.089 and peak 0.632 V +0.029
    deck = fake_deck("gate_pulse", "rise")
    outcome = spice.Outcome(values={**passing_values(deck), "peak": peak, "width": width}, failed=[], cached=False)
    assert passtest.deciding(deck, outcome) == deciding


@pytest.mark.parametrize("corner_name", ["tt", "wcs", "bcf"])
def test_full_swing_limit(corner_name):
    # the limit as the judge computes it and as ngspice prints it, at every supply of the corner table
    voltage = corners.get(corner_name, VOLTAGE).voltage
    deck = fake_deck("gate_pulse", "rise", voltage)
    for limit in (0.9 * voltage, float(f"{0.9 * voltage:.6g}")):
        assert judged(deck, {**passing_values(deck), "peak": limit}) is False
        assert judged(deck, {**passing_values(deck), "peak": limit + 1e-6}) is True


@pytest.mark.parametrize("width", [WIDTH, 15.3, 41.7])
def test_width_limit(width):
    deck = fake_deck("gate_pulse", "rise")
    deck.facts["width"] = width
    limit = float(f"{0.9 * width:.6g}") * 1e-12
    assert judged(deck, {**passing_values(deck), "width": limit}) is True
    assert judged(deck, {**passing_values(deck), "width": limit - 1e-15}) is False


@pytest.mark.parametrize("lost", [None, math.nan, math.inf, "29e-12"], ids=["absent", "nan", "inf", "string"])
def test_full_pulse_without_its_width_is_an_error(lost):
    deck = fake_deck("gate_pulse", "rise")
    values = passing_values(deck)
    if lost is None:
        del values["width"]
    else:
        values["width"] = lost
    with pytest.raises(ApcornerError, match="width was not measured"):
        judged(deck, values)

    # a runt, or a full swing that did not come back low, is a failing probe whether or not the width is there
    assert judged(deck, {**values, "peak": 0.3}) is False
    assert judged(deck, {**values, "low_max": VOLTAGE}) is False


def test_low_pulse_quiet_window_moving_is_an_error():
    # GCLK must not move by 5% of the supply while the enable rises behind the closed latch
    deck = fake_deck("gate_pulse", "fall")
    assert judged(deck, {**passing_values(deck), "quiet_max": 0.035 - 1e-6}) is True
    assert judged(deck, {**passing_values(deck), "quiet_min": -0.035 + 1e-6}) is True
    for name, value in (("quiet_max", 0.035), ("quiet_min", -0.035), ("quiet_max", VOLTAGE)):
        with pytest.raises(ApcornerError, match="the latch did not hold"):
            judged(deck, {**passing_values(deck), name: value})
        with pytest.raises(ApcornerError, match="the latch did not hold"):
            judged(deck, {**failing_values(deck), name: value})


def test_gate_levels():
    assert decks.gate_levels(ENA_SETUP, "rise") == {"first": 0, "pulse_now": True, "pulse_next": None}
    assert decks.gate_levels(ENA_SETUP, "fall") == {"first": 1, "pulse_now": False, "pulse_next": None}
    assert decks.gate_levels(SE_HOLD, "rise") == {"first": 0, "pulse_now": False, "pulse_next": True}
    assert decks.gate_levels(SE_HOLD, "fall") == {"first": 1, "pulse_now": True, "pulse_next": False}
    with pytest.raises(ApcornerError, match="gate_pulse is not a clock-gate constraint test"):
        decks.gate_levels(PULSE, "rise")


# the slowest side state

def state_tables(delays, transitions):
    """Four 2 x 2 tables from a delay and a transition grid, the fall tables offset from the rise ones."""
    return {
        "cell_rise": delays,
        "rise_transition": transitions,
        "cell_fall": [[value + 100 for value in row] for row in delays],
        "fall_transition": [[value + 100 for value in row] for row in transitions],
    }


FIRST = state_tables([[10.0, 20.0], [30.0, 40.0]], [[1.0, 2.0], [3.0, 4.0]])
SECOND = state_tables([[11.0, 19.0], [29.0, 41.0]], [[5.0, 6.0], [7.0, 8.0]])


@pytest.mark.parametrize("order", [("ENA=1,SE=0", "ENA=0,SE=1"), ("ENA=0,SE=1", "ENA=1,SE=0")])
def test_slowest_keeps_the_larger_delay_with_its_transition(order):
    grids = {"ENA=1,SE=0": FIRST, "ENA=0,SE=1": SECOND}
    tables, kept = delay.slowest({name: grids[name] for name in order})

    expected = [["ENA=0,SE=1", "ENA=1,SE=0"], ["ENA=1,SE=0", "ENA=0,SE=1"]]
    assert kept == {"cell_rise": expected, "cell_fall": expected}
    assert tables["cell_rise"] == [[11.0, 20.0], [30.0, 41.0]]
    assert tables["rise_transition"] == [[5.0, 2.0], [3.0, 8.0]]
    assert tables["cell_fall"] == [[111.0, 120.0], [130.0, 141.0]]
    assert tables["fall_transition"] == [[105.0, 102.0], [103.0, 108.0]]


def test_slowest_picks_each_output_edge_on_its_own():
    # the second state is slower on the rising edge only
    second = dict(SECOND, cell_fall=[[0.0, 0.0], [0.0, 0.0]])
    tables, kept = delay.slowest({"ENA=1,SE=0": FIRST, "ENA=0,SE=1": second})
    assert kept["cell_fall"] == [["ENA=1,SE=0"] * 2] * 2
    assert tables["cell_fall"] == FIRST["cell_fall"]
    assert tables["fall_transition"] == FIRST["fall_transition"]
    assert tables["cell_rise"] == [[11.0, 20.0], [30.0, 41.0]]


def test_slowest_tie_keeps_the_first_state():
    other = dict(FIRST, rise_transition=[[9.0, 9.0], [9.0, 9.0]])
    tables, kept = delay.slowest({"ENA=1,SE=1": other, "ENA=1,SE=0": FIRST})
    assert kept["cell_rise"] == [["ENA=1,SE=1"] * 2] * 2
    assert tables["rise_transition"] == [[9.0, 9.0], [9.0, 9.0]]


@pytest.mark.parametrize("shape", [(3, 2), (2, 3), (1, 2)])
def test_slowest_refuses_states_on_different_grids(shape):
    rows, columns = shape
    grid = [[50.0] * columns for _ in range(rows)]
    other = state_tables(grid, grid)
    for states in ({"ENA=1,SE=0": FIRST, "ENA=0,SE=1": other}, {"ENA=0,SE=1": other, "ENA=1,SE=0": FIRST}):
        with pytest.raises(ApcornerError, match="side states on different grids"):
            delay.slowest(states)


def test_slowest_refuses_no_state():
    with pytest.raises(ApcornerError, match="no side state was measured"):
        delay.slowest({})


# decks, rendered without ngspice

@pytest.fixture
def gate_netlist(tmp_path):
    path = tmp_path / f"{GATE}.sp"
    path.write_text(kit.extract(GATE))
    return path


def corner_of(lib_header, name):
    return corners.get(name, lib_header.nom_voltage)


def render_gate(lib_header, netlist, corner_name, arc, edge, slew, related_slew, separation, relaxed=RELAXED):
    corner = corner_of(lib_header, corner_name)
    return decks.gate_deck(GATE, kit.ports(GATE), arc, edge, slew, related_slew, separation, relaxed, corner,
                           lib_header, netlist, kit.model_path(corner.process), LOAD)


def render_pulse(lib_header, netlist, corner_name, edge, slew, width, relaxed=RELAXED):
    corner = corner_of(lib_header, corner_name)
    return decks.gate_pulse_deck(GATE, kit.ports(GATE), PULSE, edge, slew, width, relaxed, corner, lib_header,
                                 netlist, kit.model_path(corner.process), LOAD)


def render_relaxed(lib_header, netlist, corner_name, related_slew):
    corner = corner_of(lib_header, corner_name)
    return decks.gate_relaxed_deck(GATE, kit.ports(GATE), ENA_SETUP, related_slew, corner, lib_header, netlist,
                                   kit.model_path(corner.process), LOAD)


def gate_clock(text, voltage):
    """CLK of a clock-gate deck after the pulse that clocks the gate first, as if CLK were low until the stimulus."""
    clock = pwl_points(text, "vclk")
    history = decks.gate_history(voltage)
    assert clock[:len(history)] == [(float(time), float(level)) for time, level in history]
    assert clock[len(history)][0] >= decks.PROBE_LEAD_PS
    return [(0.0, 0.0)] + clock[len(history):]


def test_every_gate_deck_clocks_the_gate_once_first(lib_header, netlist):
    # the pulse runs in the snapshot that each deck starts from: 5 ps edges and a 200 ps high phase from 10 ps after
    # the steady state; CLK stays low for 60 ps after it before the stimulus of a setup or hold probe, 210 ps before
    # that of a relaxed or pulse-width probe, and the snapshot runs that wait but its last 5 ps, so that the deck's
    # time 0, the snapshot's end, lies 5 ps before the stimulus
    assert decks.gate_history(0.7) == [(0, 0.0)]
    assert (decks.GATE_START_PS, decks.RELAXED_PS, decks.PROBE_LEAD_PS) == (60, 150, 5)
    waits = [210.0, 60.0, 60.0, 210.0, 210.0]
    made = [render_relaxed(lib_header, netlist, "tt", 40.0),
            render_gate(lib_header, netlist, "tt", ENA_SETUP, "rise", 10.0, 40.0, 12.5),
            render_gate(lib_header, netlist, "tt", ENA_HOLD, "fall", 10.0, 40.0, -4.0),
            render_pulse(lib_header, netlist, "tt", "rise", 40.0, 30.0),
            render_pulse(lib_header, netlist, "tt", "fall", 40.0, 30.0)]
    voltage = corner_of(lib_header, "tt").voltage
    for deck, wait in zip(made, waits):
        snap = deck.start
        assert isinstance(snap, steady.Snapshot), deck.name
        assert snap.clock == "CLK" and snap.loads == (("GCLK", LOAD),) and snap.quiet == decks.PROBE_LEAD_PS
        assert snap.pulse == ((0.0, 0.0), (10.0, 0.0), (15.0, voltage), (215.0, voltage), (220.0, 0.0),
                              (220.0 + wait - 5.0, 0.0)), deck.name
        clock = pwl_points(deck.text, "vclk")
        data = pwl_points(deck.text, "vdata")
        assert clock[0] == (0.0, 0.0)
        first = min(clock[1][0], data[1][0] if len(data) > 2 else math.inf)
        assert first >= decks.PROBE_LEAD_PS - 1e-6, deck.name
        if wait > 60.0:
            assert first == pytest.approx(decks.PROBE_LEAD_PS, abs=1e-6), deck.name


def on_femtosecond_grid(value):
    return abs(value * 1000 - round(value * 1000)) < 1e-6


def check_gate_deck(deck, corner, netlist, tie):
    """The common deck checks, every source starting at 0, and every time of the deck on the 1 fs grid."""
    stop = check_deck(deck, corner, netlist)
    text = deck.text
    for source in ("vclk", "vdata"):
        times = [time for time, _ in pwl_points(text, source)]
        assert times[0] == 0, source
        assert all(on_femtosecond_grid(time) for time in times), (source, times)
    measured = [float(value) for value in re.findall(r"\b(?:AT|FROM|TO|TD)=(\S+)p", text)]
    assert measured and all(on_femtosecond_grid(time) for time in measured), measured
    assert all(0 < time < stop for time in measured)
    assert on_femtosecond_grid(stop)
    assert re.search(rf"^vtie_{tie} {tie} 0 0\.0$", text, re.MULTILINE)
    assert re.search(rf"^x1 {' '.join(kit.ports(GATE))} {GATE}$", text, re.MULTILINE)
    assert re.search(rf"^cload GCLK 0 {LOAD}f$", text, re.MULTILINE)
    assert sorted(re.findall(r"^\.measure tran (\w+) ", text, re.MULTILINE)) == sorted(deck.measures)
    return stop


def measure_line(text, name):
    return re.search(rf"^\.measure tran {name} (.*)$", text, re.MULTILINE).group(1)


def at_time(text, name):
    return float(re.fullmatch(r"FIND v\(GCLK\) AT=(\S+)p", measure_line(text, name)).group(1))


def window(text, name):
    found = re.fullmatch(r"(MIN|MAX) v\(GCLK\) FROM=(\S+)p TO=(\S+)p", measure_line(text, name))
    return found.group(1), float(found.group(2)), float(found.group(3))


def max_step(text):
    return float(re.search(r"^\.tran \S+ \S+ 0 (\S+)p STEADY_UIC$", text, re.MULTILINE).group(1))


@pytest.mark.parametrize("corner_name", ["tt", "wcs_cold"])
@pytest.mark.parametrize("arc, edge, separation", [
    (ENA_SETUP, "rise", 36.2),
    (ENA_SETUP, "fall", -7.5),
    (SE_SETUP, "rise", 12.0),
    (ENA_HOLD, "rise", -29.0),
    (SE_HOLD, "fall", 6.4),
    (ENA_HOLD, "fall", -60.0),
    (SE_HOLD, "rise", -26.74609375),
], ids=["ena_setup_rise", "ena_setup_fall_negative", "se_setup_rise", "ena_hold_rise", "se_hold_fall",
        "ena_hold_fall_far", "se_hold_rise_bisection_step"])
def test_gate_deck(lib_header, gate_netlist, corner_name, arc, edge, separation):
    # unequal slews, so that a swap of the two ramps shows
    slew, related_slew = 10.0, 40.0
    deck = render_gate(lib_header, gate_netlist, corner_name, arc, edge, slew, related_slew, separation)
    corner = corner_of(lib_header, corner_name)
    text = deck.text
    tie = "SE" if arc.pin == "ENA" else "ENA"
    stop = check_gate_deck(deck, corner, gate_netlist, tie)
    title = text.splitlines()[0]
    assert title.startswith(f"* apcorner clock-gate {arc.timing_type} probe: {GATE} {arc.pin} {edge} against CLK "
                            f"rise, separation ")
    assert float(re.search(r"separation (\S+) ps", title).group(1)) == pytest.approx(separation, abs=1e-6)
    assert re.search(rf"^vdata {arc.pin} 0 PWL", text, re.MULTILINE)

    # CLK low from the start with edges of 40 ps / 0.8, one enable edge of 10 ps / 0.8
    clock = gate_clock(text, corner.voltage)
    data = pwl_points(text, "vdata")
    assert clock[0][1] == 0.0
    assert data[0][1] == (0.0 if edge == "rise" else corner.voltage)
    ramps = [round(b[0] - a[0], 6) for a, b in zip(clock, clock[1:]) if a[1] != b[1]]
    assert ramps == ([50.0] if arc.test == "gate_setup" else [50.0, 50.0, 50.0])
    assert [round(b[0] - a[0], 6) for a, b in zip(data, data[1:]) if a[1] != b[1]] == [12.5]

    half = corner.voltage / 2
    clock_crossings = crossings(clock, half)
    enable_crossings = crossings(data, half)
    assert directions_of(enable_crossings) == [edge]
    clock_mid, enable_mid = clock_crossings[0][0], enable_crossings[0][0]
    if arc.test == "gate_setup":
        assert directions_of(clock_crossings) == ["rise"]
        assert clock_mid - enable_mid == pytest.approx(separation, abs=1e-3)
    else:
        assert directions_of(clock_crossings) == ["rise", "fall", "rise"]
        assert enable_mid - clock_mid == pytest.approx(separation, abs=1e-3)
        # the enable has settled well before the next cycle
        assert clock[-3][0] - data[-2][0] >= decks.RELAXED_PS - 1e-3
    assert deck.facts["clock_mid"] == pytest.approx(clock_mid, abs=1e-3)

    # GCLK low before the first edge of either pin
    assert at_time(text, "initial") < min(clock[1][0], data[1][0])

    # strobes 10% past the relaxed delay and windows 10% past the relaxed reach, from CLK's half swing
    rise, fall = RELAXED["rise"], RELAXED["fall"]
    assert at_time(text, "strobe") == pytest.approx(clock_mid + 1.1 * rise["delay"], abs=1e-3)
    assert window(text, "high_min")[1] == pytest.approx(clock_mid + 1.1 * rise["reach"], abs=1e-3)
    assert window(text, "low_min")[1] == pytest.approx(clock[1][0], abs=1e-3)
    if arc.test == "gate_setup":
        assert window(text, "high_max")[2] == pytest.approx(stop - 1, abs=1e-3)
        assert window(text, "low_max")[2] == pytest.approx(stop - 1, abs=1e-3)
    else:
        fall_mid, next_mid = clock_crossings[1][0], clock_crossings[2][0]
        assert window(text, "high_max")[2] == pytest.approx(clock[3][0], abs=1e-3)
        assert at_time(text, "fall") == pytest.approx(fall_mid + 1.1 * fall["delay"], abs=1e-3)
        assert window(text, "low_max")[2] == pytest.approx(fall_mid + 1.1 * fall["reach"], abs=1e-3)
        assert window(text, "quiet_min")[1:] == pytest.approx((fall_mid + 1.1 * fall["reach"], stop - 1), abs=1e-3)
        assert at_time(text, "next") == pytest.approx(next_mid + 1.1 * rise["delay"], abs=1e-3)
        assert window(text, "next_max")[1:] == pytest.approx((next_mid + 1.1 * rise["reach"], stop - 1), abs=1e-3)
        assert window(text, "quiet_max")[1] < clock[-3][0] < at_time(text, "next")
    assert stop - 1 > max(at_time(text, "strobe"), window(text, "high_min")[1])
    assert max_step(text) == decks.PROBE_STEP_PS


@pytest.mark.parametrize("arc", [ENA_HOLD, SE_HOLD])
@pytest.mark.parametrize("separation", [-60.0, 0.0, 30.0])
def test_hold_deck_at_320_ps_slew(lib_header, gate_netlist, arc, separation):
    # the enable edge (400 ps rail to rail) may begin long before CLK
    deck = render_gate(lib_header, gate_netlist, "wcs_cold", arc, "fall", 320.0, 5.0, separation)
    corner = corner_of(lib_header, "wcs_cold")
    check_gate_deck(deck, corner, gate_netlist, "SE" if arc.pin == "ENA" else "ENA")
    clock = gate_clock(deck.text, corner.voltage)
    data = pwl_points(deck.text, "vdata")
    half = corner.voltage / 2
    assert directions_of(crossings(clock, half)) == ["rise", "fall", "rise"]
    assert crossings(data, half)[0][0] - crossings(clock, half)[0][0] == pytest.approx(separation, abs=1e-3)
    assert min(clock[1][0], data[1][0]) == decks.PROBE_LEAD_PS
    assert clock[-3][0] - data[-2][0] >= decks.RELAXED_PS - 1e-3
    assert max_step(deck.text) == decks.PROBE_STEP_PS


def test_relaxed_deck(lib_header, gate_netlist):
    deck = render_relaxed(lib_header, gate_netlist, "tt", 40.0)
    text = deck.text
    corner = corner_of(lib_header, "tt")
    stop = check_gate_deck(deck, corner, gate_netlist, "SE")
    assert text.splitlines()[0].startswith(
        f"* apcorner clock-gate relaxed probe: {GATE} CLK to GCLK with ENA set, clock slew 40.0 ps")

    # ENA high throughout; one CLK rise and one fall, each followed by the relaxed window
    assert {value for _, value in pwl_points(text, "vdata")} == {corner.voltage}
    clock = gate_clock(text, corner.voltage)
    assert directions_of(crossings(clock, corner.voltage / 2)) == ["rise", "fall"]
    assert clock[3][0] - clock[2][0] == pytest.approx(decks.RELAXED_WINDOW_PS, abs=1e-3)
    assert stop - clock[4][0] == pytest.approx(decks.RELAXED_WINDOW_PS, abs=1e-3)
    assert deck.measures == ["initial", "high", "final", "delay_rise", "reach_rise", "delay_fall", "reach_fall"]
    assert deck.may_fail == []
    assert re.search(r"TARG v\(GCLK\) VAL=0\.63 TD=\S+ RISE=1$", measure_line(text, "reach_rise"))
    assert re.search(r"TARG v\(GCLK\) VAL=0\.07 TD=\S+ FALL=1$", measure_line(text, "reach_fall"))


@pytest.mark.parametrize("corner_name", ["tt", "wcs_cold"])
@pytest.mark.parametrize("slew", [SLEW, 320.0])
@pytest.mark.parametrize("edge", ["rise", "fall"], ids=["high", "low"])
def test_pulse_deck(lib_header, gate_netlist, corner_name, slew, edge):
    deck = render_pulse(lib_header, gate_netlist, corner_name, edge, slew, WIDTH)
    corner = corner_of(lib_header, corner_name)
    text = deck.text
    check_gate_deck(deck, corner, gate_netlist, "SE")
    pulse = "high" if edge == "rise" else "low"
    assert text.splitlines()[0].startswith(
        f"* apcorner min_pulse_width probe: {GATE} CLK {pulse} pulse of 30.0 ps through the clock gate, slew {slew} ps")

    half = corner.voltage / 2
    clock = gate_clock(text, corner.voltage)
    found = crossings(clock, half)
    enable = crossings(pwl_points(text, "vdata"), half)
    if edge == "rise":
        # ENA set from the start, one high pulse
        assert directions_of(found) == ["rise", "fall"]
        assert enable == []
        assert pwl_points(text, "vdata")[0][1] == corner.voltage
        assert found[1][0] - found[0][0] == pytest.approx(WIDTH, abs=1e-3)
    else:
        # ENA rises while CLK is high, then the low pulse and the next rising edge
        assert directions_of(found) == ["rise", "fall", "rise"]
        assert directions_of(enable) == ["rise"]
        assert found[0][0] < enable[0][0] < found[1][0]
        assert found[2][0] - found[1][0] == pytest.approx(WIDTH, abs=1e-3)
        assert window(text, "quiet_max")[1:] == pytest.approx((clock[1][0], clock[3][0] - 1), abs=1e-3)
        assert at_time(text, "next") == pytest.approx(found[2][0] + 1.1 * RELAXED["rise"]["delay"], abs=1e-3)
        assert window(text, "next_min")[1] == pytest.approx(found[2][0] + 1.1 * RELAXED["rise"]["reach"], abs=1e-3)


def test_probe_step(lib_header, gate_netlist):
    # one step for every setup and hold probe, whatever its slews; each pulse-width class and edge its own
    assert decks.PROBE_STEP_PS == 1.0
    assert decks.pulse_steps("gate_pulse", "rise") == (0.5, None)
    assert decks.pulse_steps("gate_pulse", "fall") == (1.0, None)
    assert decks.pulse_steps("flop_pulse", "rise") == (1.0, None)
    assert decks.pulse_steps("flop_pulse", "fall") == (1.0, None)
    with pytest.raises(ApcornerError, match="no pulse-width step for arc class 'nokit_pulse'"):
        decks.pulse_steps("nokit_pulse", "rise")
    assert decks.probe_step(0.125) == 0.125
    for bad in (0.0, -1.0):
        with pytest.raises(ApcornerError, match="must be positive"):
            decks.probe_step(bad)
    assert max_step(render_gate(lib_header, gate_netlist, "tt", ENA_SETUP, "rise", SLEW, SLEW, 30.0).text) == 1.0
    assert max_step(render_gate(lib_header, gate_netlist, "tt", ENA_SETUP, "rise", 320.0, SLEW, 30.0).text) == 1.0
    assert max_step(render_gate(lib_header, gate_netlist, "tt", SE_HOLD, "rise", SLEW, 320.0, 0.0).text) == 1.0


def half_swing_width(points, half):
    """Width at half of the one high pulse in points, each crossing interpolated on its own segment."""
    rising = falling = None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < half <= v1:
            assert rising is None
            rising = t0 + (half - v0) / (v1 - v0) * (t1 - t0)
        elif v0 >= half > v1:
            assert falling is None
            falling = t0 + (v0 - half) / (v0 - v1) * (t1 - t0)
    return falling - rising


@pytest.mark.parametrize("slew, width, count, peak", [
    (SLEW, WIDTH, 4, 0.7),
    (320.0, 40.0, 3, 0.7 * (400 + 40) / 800),
], ids=["trapezoid", "triangle"])
def test_drawn_high_pulse_width(lib_header, gate_netlist, slew, width, count, peak):
    deck = render_pulse(lib_header, gate_netlist, "tt", "rise", slew, width)
    clock = gate_clock(deck.text, 0.7)

    # low from 0, the pulse, low to the stop
    assert clock[0] == (0, 0.0) and clock[-1][1] == 0.0 and clock[-2][1] == 0.0
    pulse = clock[1:-1]
    assert len(pulse) == count
    assert max(value for _, value in pulse) == pytest.approx(peak, abs=1e-9)
    assert half_swing_width(clock, 0.35) == pytest.approx(width, abs=1e-3)


def test_gate_deck_refuses_a_pulse_arc(lib_header, gate_netlist):
    with pytest.raises(ApcornerError, match="gate_pulse is not a clock-gate constraint test"):
        render_gate(lib_header, gate_netlist, "tt", PULSE, "rise", SLEW, SLEW, 10.0)


# ngspice: pass tests at tt, 5/5 ps

@pytest.fixture(scope="module")
def relaxed_gate(tmp_path_factory, lib_header):
    """GCLK's relaxed rise and fall figures at a 5 ps CLK slew."""
    folder = tmp_path_factory.mktemp("relaxed")
    netlist = folder / f"{GATE}.sp"
    netlist.write_text(kit.extract(GATE))
    runner = spice.Runner(folder, kit.osdi_path(), 2)
    deck = render_relaxed(lib_header, netlist, "tt", SLEW)
    figures = passtest.gate_relaxed_figures(deck, runner.run(deck))
    assert figures["rise"] == pytest.approx({"delay": 13.2, "reach": 19.3}, abs=0.2)
    assert figures["fall"] == pytest.approx({"delay": 12.7, "reach": 17.3}, abs=0.2)
    return figures


def probe_deck(lib_header, netlist, relaxed, arc, edge, value):
    if arc.test == "gate_pulse":
        return render_pulse(lib_header, netlist, "tt", edge, SLEW, value, relaxed)
    return render_gate(lib_header, netlist, "tt", arc, edge, SLEW, SLEW, value, relaxed)


# limits at tt, 5/5 ps: ENA setup 36.2 ps (rise) and 31.8 ps (fall), ENA hold -29.0 ps (rise) and -21.5 ps (fall),
# high pulse 15.3 ps, low pulse 27.9 ps; every probe below is at least 10 ps from its limit
@pytest.mark.ngspice
@pytest.mark.parametrize("arc, edge, passing, failing, good_lost, bad_lost", [
    (ENA_SETUP, "rise", 50.0, 20.0, [], ["delay_rise"]),
    (ENA_SETUP, "fall", 45.0, 15.0, ["delay_rise"], []),
    (ENA_HOLD, "rise", -15.0, -45.0, ["delay_fall"], []),
    (ENA_HOLD, "fall", -5.0, -40.0, [], ["delay_fall", "delay_rise"]),
    (PULSE, "rise", 30.0, 5.0, [], ["width"]),
    (PULSE, "fall", 45.0, 15.0, [], ["next_delay"]),
], ids=["setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_high", "pulse_low"])
def test_pass_test(tmp_path, lib_header, gate_netlist, relaxed_gate, arc, edge, passing, failing, good_lost,
                   bad_lost):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    good = probe_deck(lib_header, gate_netlist, relaxed_gate, arc, edge, passing)
    bad = probe_deck(lib_header, gate_netlist, relaxed_gate, arc, edge, failing)

    # a measure that the deck lacks, on a fresh run
    lacking = with_measures(good, good.measures + ["settled"])
    with pytest.raises(ApcornerError, match="measures missing from the output: settled"):
        runner.run(lacking)

    outcome, failed = runner.run_all([good, bad])
    assert not outcome.cached
    assert outcome.failed == good_lost
    assert passtest.judge(good, outcome) is True
    with pytest.raises(ApcornerError, match="measure missing from the run: settled"):
        passtest.judge(lacking, outcome)

    # a failing probe is a result, with its lost crossings reported
    assert failed.failed == bad_lost
    assert not set(bad_lost) & set(failed.values)
    assert passtest.judge(bad, failed) is False

    # the instance line without its subcircuit name
    garbled = re.sub(rf"^(x1 .*) {GATE}$", r"\1", good.text, flags=re.MULTILINE)
    assert garbled.count("\n") == good.text.count("\n") and garbled != good.text
    with pytest.raises(ApcornerError, match="ngspice exited with 1"):
        runner.run(with_measures(good, good.measures, garbled))


# ngspice: the pass tests against a GCLK drawn by a source in place of the cell

def edge_times(deck):
    """CLK's half-swing crossings as drawn in the deck."""
    return [time for time, _ in crossings(gate_clock(deck.text, VOLTAGE), VOLTAGE / 2)]


def ramp_of(relaxed, edge):
    """Rail-to-rail time of a straight GCLK edge that goes from half swing to the 10% band in reach - delay."""
    return (relaxed[edge]["reach"] - relaxed[edge]["delay"]) / 0.4


def pulse(rise_at, fall_at, rise_ramp, fall_ramp, top=VOLTAGE):
    """A GCLK pulse that crosses half swing at rise_at and fall_at, with edges at the slopes of full ramps."""
    part = top / VOLTAGE - 0.5
    return [(rise_at - rise_ramp / 2, 0.0), (rise_at + part * rise_ramp, top),
            (fall_at - part * fall_ramp, top), (fall_at + fall_ramp / 2, 0.0)]


def driven(deck, shape):
    """The deck with the cell's instance replaced by a PWL source that draws GCLK, its load kept."""
    stop = tran_stop(deck.text)
    points = [(0, 0.0)] + shape + [(stop, shape[-1][1])]
    source = f"vgclk GCLK 0 PWL({decks.pwl(points, decks.FS_DECIMALS)})"
    text, count = re.subn(r"^x1 .*$", source, deck.text, flags=re.MULTILINE)
    assert count == 1
    assert re.search(rf"^cload GCLK 0 {LOAD}f$", text, re.MULTILINE)
    # no cell, so no steady state of it: the sources' own operating point is the start
    text = text.replace(steady.START_MARK, "").replace(steady.UIC_MARK, "")
    return spice.Deck(f"{deck.name}/drawn", text, deck.includes, deck.measures, deck.may_fail, deck.facts)


def run_drawn(tmp_path, made):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    return [(passtest.judge(deck, outcome), outcome.values) for deck, outcome in zip(made, runner.run_all(made))]


@pytest.mark.ngspice
def test_drawn_gclk_against_the_enable_falling_hold(tmp_path, lib_header, gate_netlist, relaxed_gate):
    deck = probe_deck(lib_header, gate_netlist, relaxed_gate, ENA_HOLD, "fall", 0.0)
    rise_mid, fall_mid, _ = edge_times(deck)
    rise, fall = relaxed_gate["rise"], relaxed_gate["fall"]

    def shape(rise_share, fall_share):
        return pulse(rise_mid + rise_share * rise["delay"], fall_mid + fall_share * fall["delay"],
                     ramp_of(relaxed_gate, "rise"), ramp_of(relaxed_gate, "fall"))

    cases = [(1.0, 1.0, True), (1.08, 1.0, True), (1.12, 1.0, False), (1.0, 1.12, False)]
    results = run_drawn(tmp_path, [driven(deck, shape(rise_share, fall_share)) for rise_share, fall_share, _ in cases])
    assert [judged for judged, _ in results] == [expected for _, _, expected in cases]

    # each late edge fails at its strobe alone: GCLK is still full high and then full low in the windows
    late_rise, late_fall = results[2][1], results[3][1]
    assert late_rise["strobe"] < THRESHOLD and late_rise["high_min"] > 0.63
    assert late_fall["fall"] > THRESHOLD and late_fall["quiet_max"] < 0.07
    for _, values in results:
        assert values["next_max"] < 0.07


@pytest.mark.ngspice
def test_drawn_gclk_against_the_enable_rising_hold(tmp_path, lib_header, gate_netlist, relaxed_gate):
    deck = probe_deck(lib_header, gate_netlist, relaxed_gate, ENA_HOLD, "rise", 0.0)
    rise_mid, fall_mid, next_mid = edge_times(deck)
    rise, fall = relaxed_gate["rise"], relaxed_gate["fall"]
    rise_ramp, fall_ramp = ramp_of(relaxed_gate, "rise"), ramp_of(relaxed_gate, "fall")
    next_at = next_mid + rise["delay"]
    next_pulse = [(next_at - rise_ramp / 2, 0.0), (next_at + rise_ramp / 2, VOLTAGE)]

    # a runt of 12% of the supply at the edge rate, peaking where GCLK would cross half swing
    runt_at = rise_mid + rise["delay"]
    runt_half = 0.12 * rise_ramp
    runt = [(runt_at - runt_half, 0.0), (runt_at, 0.12 * VOLTAGE), (runt_at + runt_half, 0.0)]
    false_pulse = pulse(rise_mid + rise["delay"], fall_mid + fall["delay"], rise_ramp, fall_ramp)

    shapes = [next_pulse, false_pulse + next_pulse, runt + next_pulse]
    results = run_drawn(tmp_path, [driven(deck, shape) for shape in shapes])
    assert [judged for judged, _ in results] == [True, False, False]
    assert results[1][1]["low_max"] == pytest.approx(VOLTAGE, abs=1e-3)
    assert results[2][1]["low_max"] == pytest.approx(0.084, abs=1e-3)
    for _, values in results:
        assert values["next"] > THRESHOLD and values["next_min"] > 0.63


@pytest.mark.ngspice
def test_drawn_gclk_against_the_high_pulse(tmp_path, lib_header, gate_netlist, relaxed_gate):
    deck = probe_deck(lib_header, gate_netlist, relaxed_gate, PULSE, "rise", WIDTH)
    lead_mid, trail_mid = edge_times(deck)
    assert trail_mid - lead_mid == pytest.approx(WIDTH, abs=1e-3)
    rise_ramp, fall_ramp = ramp_of(relaxed_gate, "rise"), ramp_of(relaxed_gate, "fall")
    start = lead_mid + relaxed_gate["rise"]["delay"]

    # 85% and 95% of the CLK width, then a pulse as wide as CLK's that stops at 0.6 V
    cases = [(0.85, VOLTAGE, False), (0.95, VOLTAGE, True), (1.0, 0.6, False)]
    shapes = [pulse(start, start + share * WIDTH, rise_ramp, fall_ramp, top) for share, top, _ in cases]
    results = run_drawn(tmp_path, [driven(deck, shape) for shape in shapes])
    assert [judged for judged, _ in results] == [expected for _, _, expected in cases]
    for (share, top, _), (_, values) in zip(cases, results):
        assert values["width"] * 1e12 == pytest.approx(share * WIDTH, abs=0.01)
        assert values["peak"] == pytest.approx(top, abs=1e-3)
        assert values["low_max"] < 0.07


# ngspice: bisection against a plain sweep

@pytest.mark.ngspice
@pytest.mark.parametrize("arc, edge, guess", [
    # found by this bisection with the clock-gate decks of 2026-12-23, whose pulse clocks the gate
    # first (36.2 and -21.9 ps from a gate that had never been clocked)
    (ENA_SETUP, "rise", 37.1),
    (SE_HOLD, "fall", -23.5),
], ids=["ena_setup_rise", "se_hold_fall"])
def test_bisection_against_a_sweep(tmp_path, lib_header, gate_netlist, relaxed_gate, arc, edge, guess):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)

    def deck_at(separation):
        return probe_deck(lib_header, gate_netlist, relaxed_gate, arc, edge, separation)

    def probe(separation):
        deck = deck_at(separation)
        return passtest.judge(deck, runner.run(deck))

    found = search.bisect(probe, guess - 5.0, guess + 5.0)
    assert found.widenings == 0
    assert found.value - found.failing < search.STOP_PS
    assert found.value == pytest.approx(guess, abs=0.5)

    # 0.25 ps steps from 2 ps below the value to 1 ps above it
    separations = [found.value + 0.25 * step for step in range(-8, 5)]
    made = [deck_at(separation) for separation in separations]
    passed = [passtest.judge(deck, outcome) for deck, outcome in zip(made, runner.run_all(made))]
    assert True in passed, separations
    first = passed.index(True)
    assert separations[first] == found.value, list(zip(separations, passed))
    assert all(passed[first:]), list(zip(separations, passed))
