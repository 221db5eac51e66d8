"""Setup, hold and pulse-width probes: the drawn stimulus, the strobes and the pass tests under ngspice."""

import dataclasses
import re

import pytest

from apcorner import cells, corners, decks, kit, pulsestudy, spice, steady
from apcorner.errors import ApcornerError
from apcorner.measure import constraint, passtest, search
from conftest import CASES, CELL
from test_decks import SHUNT, dc_level, edge_durations, pwl_points

SETUP, HOLD, PULSE = (next(arc for arc in cells.kind(CELL).constraints if arc.test == test)
                      for test in ("flop_setup", "flop_hold", "flop_pulse"))
LOAD = 0.72
SLEW = 5.0

# made-up relaxed figures for the decks that are not simulated
RELAXED = {"delay": 48.0, "reach": 57.5}
RELAXED_BY_EDGE = {"rise": {"delay": 49.0, "reach": 58.5}, "fall": {"delay": 47.0, "reach": 56.5}}


def corner_of(lib_header, name):
    return corners.get(name, lib_header.nom_voltage)


def render_constraint(lib_header, netlist, corner_name, arc, edge, slew, related_slew, separation, relaxed):
    corner = corner_of(lib_header, corner_name)
    return decks.constraint_deck(CELL, kit.ports(CELL), arc, edge, slew, related_slew, separation, relaxed, corner,
                                 lib_header, netlist, kit.model_path(corner.process), LOAD)


def render_pulse(lib_header, netlist, corner_name, edge, case, slew, width, relaxed):
    corner = corner_of(lib_header, corner_name)
    return decks.pulse_deck(CELL, kit.ports(CELL), PULSE, edge, case, slew, width, relaxed, corner, lib_header,
                            netlist, kit.model_path(corner.process), LOAD)


def crossings(points, level):
    """Time and direction of every crossing of level along a PWL, linear between its points."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


def times_of(pairs):
    return [time for time, _ in pairs]


def directions_of(pairs):
    return [direction for _, direction in pairs]


def half_width(points, level, high):
    """Width at level of the one pulse in points."""
    (start, first), (end, second) = crossings(points, level)
    assert (first, second) == (("rise", "fall") if high else ("fall", "rise"))
    return end - start


def tran_stop(text):
    return float(re.search(r"^\.tran \S+ (\S+)p 0 \S+ STEADY_UIC$", text, re.MULTILINE).group(1))


def check_deck(deck, corner, netlist):
    """Title, shunt, corner and includes; every PWL rises strictly and holds its level to the stop."""
    text = deck.text
    assert text.splitlines()[0].startswith("* apcorner ")
    assert text.splitlines()[0].endswith(f", corner {corner.name}")
    assert SHUNT in text
    assert float(re.search(r"^\.temp (\S+)$", text, re.MULTILINE).group(1)) == corner.temperature
    assert dc_level(text, "vvdd") == corner.voltage
    assert re.findall(r"^\.include (\S+)$", text, re.MULTILINE) == [corner.model, netlist.name]

    stop = tran_stop(text)
    sources = re.findall(r"^(v\w+) \S+ 0 PWL", text, re.MULTILINE)
    assert sources == ["vclk", "vdata"]
    for source in sources:
        points = pwl_points(text, source)
        times = times_of(points)
        assert all(b > a for a, b in zip(times, times[1:])), source
        assert times[-1] == pytest.approx(stop, abs=1e-6), source
        assert points[-1][1] == points[-2][1], source
    return stop


def check_snapshot(deck, corner, load):
    """The deck's start: the steady state, then a CLK pulse with 5 ps edges and a 200 ps high phase and the wait of
    QUIET_PS after it but the last PROBE_LEAD_PS, which end at the snapshot, with the deck's own load, print step and
    largest step."""
    snap = deck.start
    assert isinstance(snap, steady.Snapshot)
    assert snap.request.voltage == corner.voltage and snap.request.temperature == corner.temperature
    assert dict(snap.request.inputs)["CLK"] == 0.0
    assert snap.clock == "CLK"
    assert (decks.QUIET_PS, decks.PROBE_LEAD_PS) == (500, 5)
    assert snap.pulse == ((0.0, 0.0), (30.0, 0.0), (35.0, corner.voltage), (235.0, corner.voltage), (240.0, 0.0),
                          (735.0, 0.0))
    assert snap.at == 735.0
    assert snap.loads == (("QN", load),)
    assert snap.maxstep == float(re.search(r"^\.tran \S+ \S+p 0 (\S+)p", deck.text, re.MULTILINE).group(1))
    assert snap.tstep == decks.TSTEP_PS
    assert snap.quiet == decks.PROBE_LEAD_PS


@pytest.mark.parametrize("lead, quiet, extra", [(30, 30, None), (29.5, 30, 240.5), (5, 30, 265.0)])
def test_snapshot_runs_the_wait_but_the_lead(lib_header, netlist, lead, quiet, extra):
    # a lead as long as the wait adds no corner; a shorter one adds the corner where the probe starts
    corner = corner_of(lib_header, "tt")
    deck = render_constraint(lib_header, netlist, "tt", SETUP, "rise", 10.0, 40.0, 12.5, RELAXED)
    snap = decks.pulse_start(CELL, kit.ports(CELL), SETUP, corner, netlist, kit.model_path("tt"), deck.text, LOAD, 1.0,
                             quiet=quiet, lead=lead)
    assert snap.pulse[:5] == ((0.0, 0.0), (30.0, 0.0), (35.0, corner.voltage), (235.0, corner.voltage), (240.0, 0.0))
    assert snap.pulse[5:] == (() if extra is None else ((extra, 0.0),))
    assert snap.quiet == lead and snap.at + snap.quiet == 240.0 + quiet


@pytest.mark.parametrize("lead, quiet", [(0, 30), (-1, 30), (30.5, 30)])
def test_snapshot_lead_outside_the_wait_fails(lib_header, netlist, lead, quiet):
    corner = corner_of(lib_header, "tt")
    deck = render_constraint(lib_header, netlist, "tt", SETUP, "rise", 10.0, 40.0, 12.5, RELAXED)
    with pytest.raises(ApcornerError, match="must be positive and within its wait"):
        decks.pulse_start(CELL, kit.ports(CELL), SETUP, corner, netlist, kit.model_path("tt"), deck.text, LOAD, 1.0,
                          quiet=quiet, lead=lead)


def measure_line(text, name):
    return re.search(rf"^\.measure tran {name} (.*)$", text, re.MULTILINE).group(1)


def at_time(text, name):
    return float(re.fullmatch(r"FIND v\(QN\) AT=(\S+)p", measure_line(text, name)).group(1))


def window(text, name):
    found = re.fullmatch(r"(MIN|MAX) v\(QN\) FROM=(\S+)p TO=(\S+)p", measure_line(text, name))
    return found.group(1), float(found.group(2)), float(found.group(3))


# setup and hold decks
@pytest.mark.parametrize("corner_name", ["tt", "wcs_cold"])
@pytest.mark.parametrize("arc, edge, separation, out_edge", [
    (SETUP, "rise", 12.5, "FALL"),
    (SETUP, "fall", -7.5, "RISE"),
    (HOLD, "rise", -4.0, "RISE"),
    (HOLD, "fall", 11.7, "FALL"),
], ids=["setup_rise", "setup_fall_negative", "hold_rise_negative", "hold_fall"])
def test_constraint_deck(lib_header, netlist, corner_name, arc, edge, separation, out_edge):
    # unequal slews, so that a swap of the two ramps shows
    slew, related_slew = 10.0, 40.0
    deck = render_constraint(lib_header, netlist, corner_name, arc, edge, slew, related_slew, separation, RELAXED)
    corner = corner_of(lib_header, corner_name)
    text = deck.text
    stop = check_deck(deck, corner, netlist)
    title = text.splitlines()[0]
    assert title.startswith(f"* apcorner {arc.timing_type} probe: {CELL} D {edge} against CLK rise, separation ")
    assert float(re.search(r"separation (\S+) ps", title).group(1)) == separation

    # the state pulse and the wait after it run in the snapshot that the deck starts from, and time 0 is its end
    check_snapshot(deck, corner, LOAD)
    # the measured clock edge of 40 ps / 0.8, the first event PROBE_LEAD_PS after time 0; data edges of 10 ps / 0.8
    clock = pwl_points(text, "vclk")
    data = pwl_points(text, "vdata")
    assert edge_durations(clock) == [50.0]
    assert edge_durations(data) == ([12.5] if arc.test == "flop_setup" else [6.25, 12.5])
    assert min(clock[1][0], data[1][0]) == pytest.approx(decks.PROBE_LEAD_PS, abs=1e-6)

    # half-swing crossings read back from the PWL points
    half = corner.voltage / 2
    clock_crossings = crossings(clock, half)
    assert directions_of(clock_crossings) == ["rise"]
    clock_mid = clock_crossings[-1][0]
    data_crossings = crossings(data, half)
    if arc.test == "flop_setup":
        assert directions_of(data_crossings) == [edge]
        assert clock_mid - data_crossings[0][0] == pytest.approx(separation, abs=1e-6)
    else:
        # a sharp set-up edge ends RELAXED_PS before the clock edge and the moving edge start
        other = "fall" if edge == "rise" else "rise"
        assert directions_of(data_crossings) == [other, edge]
        assert data_crossings[1][0] - clock_mid == pytest.approx(separation, abs=1e-6)
        assert min(clock[-3][0], data[-3][0]) - data[2][0] == pytest.approx(decks.RELAXED_PS, abs=1e-6)

    # strobe and window from the relaxed figures, counted from the clock's half swing
    assert at_time(text, "strobe") == pytest.approx(clock_mid + 1.1 * RELAXED["delay"], abs=1e-6)
    for name, kind in (("window_min", "MIN"), ("window_max", "MAX")):
        found, start, end = window(text, name)
        assert found == kind
        assert start == pytest.approx(clock_mid + 1.1 * RELAXED["reach"], abs=1e-6)
        assert end == pytest.approx(stop - 1, abs=1e-6)
    assert at_time(text, "final") == pytest.approx(stop - 1, abs=1e-6)

    # the stop comes after every edge and after the window opens
    last_edge = max(clock[-2][0], data[-2][0])
    assert stop > last_edge
    assert stop - 1 > at_time(text, "strobe")
    assert stop - 1 > window(text, "window_min")[1]

    # the output edge that the delay and the reach watch
    level = 0.9 * corner.voltage if out_edge == "RISE" else 0.1 * corner.voltage
    delay = measure_line(text, "delay")
    reach = measure_line(text, "reach")
    assert re.search(rf"TARG v\(QN\) VAL={half:g} TD=\S+ {out_edge}=1$", delay)
    assert re.search(rf"TARG v\(QN\) VAL={level:g} TD=\S+ {out_edge}=1$", reach)
    assert deck.measures == ["initial", "before", "strobe", "final", "window_min", "window_max", "delay", "reach"]
    assert sorted(re.findall(r"^\.measure tran (\w+) ", text, re.MULTILINE)) == sorted(deck.measures)
    assert deck.may_fail == ["delay", "reach"]


def test_relaxed_deck(lib_header, netlist):
    separation = decks.relaxed_separation(12.5, 50.0)
    deck = render_constraint(lib_header, netlist, "tt", SETUP, "rise", 10.0, 40.0, separation, None)
    text = deck.text
    stop = check_deck(deck, corner_of(lib_header, "tt"), netlist)
    assert ", relaxed, " in text.splitlines()[0]

    # the data edge ends RELAXED_PS before the clock edge starts, and the deck runs on past the clock edge
    clock = pwl_points(text, "vclk")
    data = pwl_points(text, "vdata")
    assert clock[-3][0] - data[-2][0] == pytest.approx(decks.RELAXED_PS, abs=1e-6)
    assert stop - clock[-2][0] == pytest.approx(decks.RELAXED_WINDOW_PS, abs=1e-6)
    assert deck.measures == ["initial", "before", "final", "delay", "reach"]
    assert deck.may_fail == []
    assert re.findall(r"^\.measure tran (\w+) ", text, re.MULTILINE) == deck.measures


@pytest.mark.parametrize("separation", [-60.0, 0.0, 30.0])
def test_hold_at_320_ps_slew_sets_up_before_the_moving_edge(lib_header, netlist, separation):
    # the moving edge (400 ps rail to rail) starts long before the clock, and the set-up edge must end before it
    deck = render_constraint(lib_header, netlist, "wcs_cold", HOLD, "fall", 320.0, 5.0, separation, RELAXED)
    corner = corner_of(lib_header, "wcs_cold")
    check_deck(deck, corner, netlist)
    clock = pwl_points(deck.text, "vclk")
    data = pwl_points(deck.text, "vdata")
    assert edge_durations(data) == [6.25, 400.0]
    assert data[3][0] - data[2][0] == pytest.approx(decks.RELAXED_PS, abs=1e-6)
    assert data[3][0] < clock[-3][0]
    half = corner.voltage / 2
    assert crossings(data, half)[1][0] - crossings(clock, half)[-1][0] == pytest.approx(separation, abs=1e-6)


def test_constraint_deck_refuses_the_pulse_arc(lib_header, netlist):
    with pytest.raises(ApcornerError, match="flop_pulse is not a constraint test of a data pin"):
        render_constraint(lib_header, netlist, "tt", PULSE, "rise", SLEW, SLEW, 10.0, RELAXED)


# pulse shapes: narrow pulses at 320 ps slew
def test_ramps_of_the_pulse_slews(lib_header):
    assert decks.ramp_ps(5.0, lib_header) == 6.25
    assert decks.ramp_ps(320.0, lib_header) == 400.0


def test_wide_pulse_is_a_trapezoid():
    assert decks.pulse_points(500.0, 6.25, 30.0, 0.7) == [(500.0, 0.0), (506.25, 0.7), (530.0, 0.7), (536.25, 0.0)]
    assert decks.pulse_points(500.0, 6.25, 30.0, 0.7, high=False) == [
        (500.0, 0.7), (506.25, 0.0), (530.0, 0.0), (536.25, 0.7)]


@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
def test_narrow_pulse_is_a_triangle_at_the_edge_rate(high):
    start, ramp, width, voltage = 500.0, 400.0, 30.0, 0.7
    points = decks.pulse_points(start, ramp, width, voltage, high=high)

    # hand calculation: 0.7 V / 400 ps up for (400 + 30) / 2 ps, then down at the same rate
    rate = voltage / ramp
    rise_time = (ramp + width) / 2
    swing = rate * rise_time
    assert swing == pytest.approx(0.7 * 430 / 800)
    base = 0.0 if high else voltage
    peak = swing if high else voltage - swing
    assert times_of(points) == pytest.approx([start, start + rise_time, start + ramp + width])
    assert [value for _, value in points] == pytest.approx([base, peak, base])
    assert half_width(points, voltage / 2, high) == pytest.approx(width, abs=1e-9)


@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
@pytest.mark.parametrize("ramp, width, count", [
    (6.25, 1.0, 3),
    (400.0, 1.0, 3),
    (400.0, 400.0, 3),
    (400.0, 400.5, 4),
    (6.25, 300.0, 4),
])
def test_half_swing_width_of_the_points(ramp, width, count, high):
    points = decks.pulse_points(500.0, ramp, width, 0.7, high=high)
    assert len(points) == count
    assert half_width(points, 0.35, high) == pytest.approx(width, abs=1e-9)

    # a pulse as wide as its ramp is the last triangle, and its peak is on the rail
    if width == ramp:
        assert points[1][1] == (0.7 if high else 0.0)


def test_pulse_width_floor():
    assert decks.pulse_points(500.0, 6.25, 1.0, 0.7)[-1][0] == 507.25
    with pytest.raises(ApcornerError, match="pulse width 0.99 ps is under the 1 ps floor"):
        decks.pulse_points(500.0, 6.25, 0.99, 0.7)


def test_pulse_deck_width_floor(lib_header, netlist):
    with pytest.raises(ApcornerError, match="under the 1 ps floor"):
        render_pulse(lib_header, netlist, "tt", "fall", 0, SLEW, 0.99, RELAXED_BY_EDGE)


@pytest.mark.parametrize("corner_name", ["tt", "wcs_cold"])
@pytest.mark.parametrize("slew", [5.0, 320.0])
@pytest.mark.parametrize("edge", ["rise", "fall"], ids=["high", "low"])
def test_pulse_deck_width_at_half_swing(lib_header, netlist, corner_name, slew, edge):
    width = 30.0
    deck = render_pulse(lib_header, netlist, corner_name, edge, 1, slew, width, RELAXED_BY_EDGE)
    corner = corner_of(lib_header, corner_name)
    check_deck(deck, corner, netlist)
    pulse = "high" if edge == "rise" else "low"
    assert deck.text.splitlines()[0].startswith(
        f"* apcorner min_pulse_width probe: {CELL} CLK {pulse} pulse of 30.0 ps with D=1, slew {slew} ps")

    # the state pulse in the snapshot, then a high pulse and the next rising edge, or a rising edge and a low pulse
    check_snapshot(deck, corner, LOAD)
    found = crossings(pwl_points(deck.text, "vclk"), corner.voltage / 2)
    assert directions_of(found) == ["rise", "fall", "rise"]
    first = 0 if edge == "rise" else 1
    assert found[first + 1][0] - found[first][0] == pytest.approx(width, abs=1e-6)
    assert sorted(re.findall(r"^\.measure tran (\w+) ", deck.text, re.MULTILINE)) == sorted(deck.measures)


# retention windows of the pulse probe, on synthetic measures
def clock_edges(text, voltage):
    """Start and end time of every ramp of the clock source, in ps."""
    points = pwl_points(text, "vclk")
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def synthetic(deck, spike_at=None, spike_share=0.0):
    """Measures of a probe whose output sits at the rail the pass test asks for at every strobe and window,
    except at the one instant spike_at, where it stands spike_share of the supply off that rail. A MIN/MAX
    window sees the spike only within its own span, both ends included."""
    facts, voltage = deck.facts, deck.facts["voltage"]
    levels = {"initial": facts["out_start"], "before": facts["out_start"], "lead": facts["out_end"],
              "held": facts["out_end"], "next": facts["out_final"], "final": facts["out_final"]}
    values = {}
    for name in deck.measures:
        if name.endswith("_delay"):
            values[name] = 20e-12
            continue
        level = levels[name.rsplit("_", 1)[0]]
        rail = level * voltage
        if name.endswith(("_min", "_max")):
            kind, start, end = window(deck.text, name)
            values[name] = rail
            if spike_at is not None and start <= spike_at <= end:
                off = rail - spike_share * voltage if level else rail + spike_share * voltage
                values[name] = min(rail, off) if kind == "MIN" else max(rail, off)
        else:
            values[name] = rail
    return spice.Outcome(values, [], False)


PULSE_WINDOWS = [("rise", 0, "held"), ("rise", 1, "held"), ("rise", 0, "final"), ("rise", 1, "final"),
                 ("fall", 0, "final"), ("fall", 1, "final")]


@pytest.mark.parametrize("corner_name", ["tt", "wcs_cold"])
@pytest.mark.parametrize("slew", [5.0, 320.0])
@pytest.mark.parametrize("edge, case, name", PULSE_WINDOWS)
def test_retention_window_opens_one_reach_after_the_strobe_and_after_the_clock_edge(lib_header, netlist, corner_name,
                                                                                    slew, edge, case, name):
    corner = corner_of(lib_header, corner_name)
    deck = render_pulse(lib_header, netlist, corner_name, edge, case, slew, 30.0, RELAXED_BY_EDGE)
    facts = deck.facts
    strobe = at_time(deck.text, "lead" if name == "held" else "next")
    level = facts["out_end"] if name == "held" else facts["out_final"]
    reach = RELAXED_BY_EDGE[decks.output_edge(level)]["reach"]
    edges = clock_edges(deck.text, corner.voltage)
    # the edge before the window: the high pulse's falling edge, or the rising edge after either pulse
    edge_end = edges[1][1] if name == "held" else edges[-1][1]
    _, start, _ = window(deck.text, f"{name}_min")
    assert start == pytest.approx(max(strobe + reach, edge_end), abs=2e-3)
    assert window(deck.text, f"{name}_max")[1] == start


@pytest.mark.parametrize("edge, case, name", PULSE_WINDOWS)
@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False)], ids=["inside", "outside"])
def test_retention_window_at_its_first_and_last_instants(lib_header, netlist, edge, case, name, where, share, passed):
    deck = render_pulse(lib_header, netlist, "tt", edge, case, SLEW, 30.0, RELAXED_BY_EDGE)
    _, start, end = window(deck.text, f"{name}_min")
    at = start if where == "first" else end
    assert passtest.judge(deck, synthetic(deck, at, share)) is passed
    assert (passtest.margin(deck, synthetic(deck, at, share)) >= 0) is passed
    # the same excursion just outside the window is not judged by it
    outside = at - 0.001 if where == "first" else at + 0.001
    if name == "held" and where == "last" or name == "final" and where == "first":
        other = "final" if name == "held" else "held"
        if f"{other}_min" in deck.measures:
            assert not window(deck.text, f"{other}_min")[1] <= outside <= window(deck.text, f"{other}_min")[2]
    assert passtest.judge(deck, synthetic(deck, outside, 0.1001)) is True


@pytest.mark.parametrize("edge", ["rise", "fall"], ids=["high", "low"])
def test_retention_window_measure_missing_or_garbled_fails(lib_header, netlist, edge):
    deck = render_pulse(lib_header, netlist, "tt", edge, 0, SLEW, 30.0, RELAXED_BY_EDGE)
    values = synthetic(deck).values
    assert passtest.judge(deck, synthetic(deck)) is True
    lacking = {key: value for key, value in values.items() if key != "final_max"}
    with pytest.raises(ApcornerError, match="final_max"):
        passtest.judge(deck, spice.Outcome(lacking, [], False))
    for garbled in (None, "0.7", float("nan")):
        with pytest.raises(ApcornerError, match="not numbers: final_min"):
            passtest.judge(deck, spice.Outcome({**values, "final_min": garbled}, [], False))


@pytest.mark.parametrize("edge, shifts, message", [
    ("rise", {"start": 1.0}, "no pulse-probe window named start"),
    ("fall", {"held": 1.0}, "a low pulse has no held window"),
])
def test_window_shift_of_an_unknown_window_fails(lib_header, netlist, edge, shifts, message):
    corner = corner_of(lib_header, "tt")
    with pytest.raises(ApcornerError, match=message):
        decks.pulse_deck(CELL, kit.ports(CELL), PULSE, edge, 0, SLEW, 30.0, RELAXED_BY_EDGE, corner, lib_header,
                         netlist, kit.model_path(corner.process), LOAD, shifts=shifts)


@pytest.mark.parametrize("edge, name", [("rise", "held"), ("rise", "final"), ("fall", "final")])
@pytest.mark.parametrize("shift", [-1.0, 1.0])
def test_window_shift_moves_only_its_window(lib_header, netlist, edge, name, shift):
    corner = corner_of(lib_header, "tt")
    made = [decks.pulse_deck(CELL, kit.ports(CELL), PULSE, edge, 0, SLEW, 30.0, RELAXED_BY_EDGE, corner, lib_header,
                             netlist, kit.model_path(corner.process), LOAD, shifts=shifts)
            for shifts in ({}, {name: shift})]
    for measure in made[0].measures:
        if measure.endswith(("_min", "_max")):
            moved = window(made[1].text, measure)[1] - window(made[0].text, measure)[1]
            assert moved == pytest.approx(shift if measure.startswith(name) else 0.0, abs=1e-6)


# PWL text
def test_pwl_text():
    assert decks.pwl([(0, 0.0), (10, 0.7), (20.5, 0.7)]) == "0 0 10p 0.7 20.5p 0.7"
    assert decks.pwl([(0, 0.0), (10, 0.7), (10.0000001, 0.0)]) == "0 0 10p 0.7 10.0000001p 0"


def test_pwl_text_on_the_femtosecond_grid():
    assert decks.pwl([(0, 0.0), (1010.618535, 0.0), (1016.868535, 0.63)], decks.FS_DECIMALS) == \
        "0 0 1010.619p 0 1016.869p 0.63"
    with pytest.raises(ApcornerError, match="do not rise strictly"):
        decks.pwl([(0, 0.0), (10.0001, 0.7), (10.0004, 0.0)], decks.FS_DECIMALS)


def fs_times(deck):
    """Every PWL time of the stimulus sources and the stop time of the transient, in ps."""
    times = [time for name in ("vclk", "vdata") for time in times_of(pwl_points(deck.text, name))]
    return times + [tran_stop(deck.text)]


@pytest.mark.parametrize("corner_name", ["tt", "wcs_cold"])
def test_probe_times_on_the_femtosecond_grid(lib_header, netlist, corner_name):
    made = [render_constraint(lib_header, netlist, corner_name, SETUP, "rise", 320.0, 5.0, 13.4567891, RELAXED),
            render_constraint(lib_header, netlist, corner_name, HOLD, "fall", 5.0, 320.0, -7.7777777, RELAXED),
            render_pulse(lib_header, netlist, corner_name, "rise", 0, 320.0, 174.368535, RELAXED_BY_EDGE),
            render_pulse(lib_header, netlist, corner_name, "fall", 1, 40.0, 33.3333333, RELAXED_BY_EDGE)]
    for deck in made:
        for time in fs_times(deck):
            assert time == pytest.approx(round(time, 3), abs=1e-9), (deck.name, time)


# the D=0 high pulse of DFFHQNx1 at wcs_cold, 320 ps slew, from the bisection that stopped CI
PULSE_STOPPED = {"width": 174.368535, "relaxed": {"rise": {"delay": 152.01, "reach": 164.833},
                                                  "fall": {"delay": 151.7123, "reach": 164.8275}}}


@pytest.mark.ngspice
def test_pulse_probe_on_the_femtosecond_grid_runs(tmp_path, lib_header, netlist):
    deck = render_pulse(lib_header, netlist, "wcs_cold", "rise", 0, 320.0, PULSE_STOPPED["width"],
                        PULSE_STOPPED["relaxed"])
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    outcome = runner.run(deck)
    assert isinstance(passtest.judge(deck, outcome), bool)

    # the deck as rendered with nine significant digits, which stopped CI
    stopped = spice.Deck("pulse_timestep_stop", (CASES / "pulse_timestep_stop.sp").read_text(), deck.includes,
                         deck.measures, deck.may_fail, deck.facts)
    # the product's deck had a longer state pulse since, and now starts 5 ps before its first edge from a snapshot
    # that ran the pulse and the rest of the wait, so its times lie 125 ps earlier
    assert "1010.61854p" in stopped.text and "885.619p" in deck.text
    with pytest.raises(ApcornerError, match="Timestep too small"):
        runner.run(stopped)


@pytest.mark.parametrize("points, message", [
    ([(0, 0.0), (10, 0.7), (10, 0.0)], "PWL times do not rise strictly: 10.0 ps then 10.0 ps"),
    ([(0, 0.0), (10, 0.7), (9.5, 0.0)], "PWL times do not rise strictly: 10.0 ps then 9.5 ps"),
    ([(0, 0.0), (10, 0.7), (10.00000001, 0.0)], "PWL times do not rise strictly: 10.0 ps then 10.0 ps"),
    ([(0.5, 0.0), (10, 0.7)], "a PWL source must start at time 0"),
], ids=["equal", "falling", "equal_after_rounding", "late_start"])
def test_pwl_refuses(points, message):
    with pytest.raises(ApcornerError, match=re.escape(message)):
        decks.pwl(points)


# ngspice: the drawn pulse simulated on its own
@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"], ids=["high", "low"])
def test_drawn_narrow_pulse_simulates_to_its_width(tmp_path, lib_header, netlist, edge):
    width = 30.0
    deck = render_pulse(lib_header, netlist, "tt", edge, 1, 320.0, width, RELAXED_BY_EDGE)
    clock = re.search(r"^vclk \S+ 0 PWL\((.*)\)$", deck.text, re.MULTILINE).group(1)

    # the triangle's peak is the one clock level short of both rails
    swing = 0.7 * (400 + width) / 800
    peaks = [value for _, value in pwl_points(deck.text, "vclk") if 0 < value < 0.7]
    assert peaks == [pytest.approx(swing if edge == "rise" else 0.7 - swing)]

    # the state pulse runs in the snapshot: rise 1 to fall 1 for a high pulse, fall 1 to rise 2 for a low one
    trig, targ = (("RISE", 1), ("FALL", 1)) if edge == "rise" else (("FALL", 1), ("RISE", 2))
    text = decks.environment(CASES).get_template("pulse_width.sp.j2").render(
        name=deck.name, clock=clock, stop=tran_stop(deck.text), half=0.35, trig=trig, targ=targ,
        tstep=decks.TSTEP_PS, maxstep=decks.MAXSTEP_PS)
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    values = runner.run(spice.Deck(f"{deck.name}/source", text, [], ["width"])).values
    assert values["width"] * 1e12 == pytest.approx(width, abs=0.01)


# ngspice: pass tests at tt, 5 ps slews
@pytest.fixture(scope="module")
def relaxed_tt(tmp_path_factory, lib_header):
    """Relaxed delay and reach of QN falling and rising, from the setup arc's two relaxed decks."""
    folder = tmp_path_factory.mktemp("relaxed")
    netlist = folder / f"{CELL}.sp"
    netlist.write_text(kit.extract(CELL))
    runner = spice.Runner(folder, kit.osdi_path(), 2)
    made = []
    for edge in ("rise", "fall"):
        separation = decks.relaxed_separation(decks.ramp_ps(SLEW, lib_header, edge), decks.ramp_ps(SLEW, lib_header))
        made.append(render_constraint(lib_header, netlist, "tt", SETUP, edge, SLEW, SLEW, separation, None))
    figures = {}
    for deck, outcome in zip(made, runner.run_all(made)):
        figures[decks.output_edge(deck.facts["out_end"])] = passtest.relaxed_figures(deck, outcome)
    assert sorted(figures) == ["fall", "rise"]
    return figures


def probe_deck(lib_header, netlist, relaxed, arc, edge, case, out_edge, value):
    if arc.test == "flop_pulse":
        return render_pulse(lib_header, netlist, "tt", edge, case, SLEW, value, relaxed)
    return render_constraint(lib_header, netlist, "tt", arc, edge, SLEW, SLEW, value, relaxed[out_edge])


def with_measures(deck, measures, text=None):
    """The same deck, its start included, with other measures or text."""
    return dataclasses.replace(deck, text=deck.text if text is None else text, measures=measures)


# limits at tt, 5/5 ps: setup 10 ps (D rise) and 2 ps (D fall), hold -4 ps (D rise) and 11.5 ps (D fall),
# high pulse 41 ps (D=1), low pulse 26 ps (D=0); every probe below is at least 14 ps from its limit
@pytest.mark.ngspice
@pytest.mark.parametrize("arc, edge, case, out_edge, passing, failing, lost", [
    (SETUP, "fall", None, "rise", 20.0, -15.0, ["delay", "reach"]),
    (HOLD, "rise", None, "rise", 10.0, -20.0, ["delay", "reach"]),
    (PULSE, "rise", 1, None, 80.0, 5.0, ["lead_delay", "next_delay"]),
    (PULSE, "rise", 0, None, 60.0, 5.0, ["lead_delay", "next_delay"]),
    (PULSE, "fall", 0, None, 60.0, 5.0, ["next_delay"]),
], ids=["setup_fall", "hold_rise", "pulse_high", "pulse_high_d0", "pulse_low"])
def test_pass_test(tmp_path, lib_header, netlist, relaxed_tt, arc, edge, case, out_edge, passing, failing, lost):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    good = probe_deck(lib_header, netlist, relaxed_tt, arc, edge, case, out_edge, passing)
    bad = probe_deck(lib_header, netlist, relaxed_tt, arc, edge, case, out_edge, failing)

    # a measure that the deck lacks, on a fresh run
    lacking = with_measures(good, good.measures + ["settled"])
    with pytest.raises(ApcornerError, match="measures missing from the output: settled"):
        runner.run(lacking)

    outcome = runner.run(good)
    assert not outcome.cached
    assert outcome.failed == []
    assert passtest.judge(good, outcome) is True
    with pytest.raises(ApcornerError, match="measure missing from the run: settled"):
        passtest.judge(lacking, outcome)

    # a failing probe is a result, with its lost crossings reported
    outcome = runner.run(bad)
    assert outcome.failed == lost
    assert not set(lost) & set(outcome.values)
    assert passtest.judge(bad, outcome) is False

    # the instance line without its subcircuit name
    garbled = re.sub(rf"^(x1 .*) {CELL}$", r"\1", good.text, flags=re.MULTILINE)
    assert garbled.count("\n") == good.text.count("\n") and garbled != good.text
    with pytest.raises(ApcornerError, match="ngspice exited with 1"):
        runner.run(with_measures(good, good.measures, garbled))


def with_own_state_pulse(deck):
    """The probe as it ran before the snapshot: its state pulse at the head of its own transient from the steady
    state, every later source point, measure time and the stop moved by the pulse's length."""
    snap = deck.start
    shift = snap.at

    def moved(match):
        return f"{match.group(1)}={float(match.group(2)) + shift:.3f}p"

    lines = []
    for line in deck.text.splitlines():
        if line.startswith("vclk ") or line.startswith("vdata "):
            source = line.split()[0]
            points = pwl_points(deck.text, source)
            head = list(snap.pulse) if source == "vclk" else [(0.0, points[0][1])]
            line = re.sub(r"PWL\(.*\)", lambda _: f"PWL({decks.pwl(head + [(t + shift, v) for t, v in points[1:]], 3)})",
                          line)
        elif line.startswith(".measure "):
            line = re.sub(r"\b(AT|FROM|TO|TD)=([0-9.]+)p", moved, line)
        elif line.startswith(".tran "):
            parts = line.split()
            parts[2] = f"{float(parts[2][:-1]) + shift:.3f}p"
            line = " ".join(parts)
        lines.append(line)
    return dataclasses.replace(deck, name=f"{deck.name}/own_pulse", text="\n".join(lines) + "\n", start=snap.request)


# a setup probe of the flop 1 ps over its limit at tt, 5/5 ps, and a hold probe of the clock gate, whose three
# CLK edges span the longest of the probes
@pytest.mark.ngspice
@pytest.mark.parametrize("cell", ["flop", "gate"])
def test_probe_from_the_snapshot_runs_as_the_probe_with_its_own_state_pulse(tmp_path, lib_header, netlist, relaxed_tt,
                                                                            cell):
    if cell == "flop":
        deck = probe_deck(lib_header, netlist, relaxed_tt, SETUP, "rise", None, "fall", 11.0)
        times = ("delay", "reach")
    else:
        gate_netlist = tmp_path / "ICGx1_ASAP7_75t_R.sp"
        gate_netlist.write_text(kit.extract("ICGx1_ASAP7_75t_R"))
        hold = cells.kind("ICGx1_ASAP7_75t_R").constraints[1]
        corner = corner_of(lib_header, "tt")
        relaxed = {"rise": {"delay": 14.5, "reach": 21.0}, "fall": {"delay": 13.5, "reach": 19.0}}
        deck = decks.gate_deck("ICGx1_ASAP7_75t_R", kit.ports("ICGx1_ASAP7_75t_R"), hold, "fall", SLEW, SLEW, 0.0,
                               relaxed, corner, lib_header, gate_netlist, kit.model_path(corner.process), LOAD)
        times = ("delay_rise", "delay_fall")
    own = with_own_state_pulse(deck)
    assert own.text.count("PWL(") == deck.text.count("PWL(") and own.text != deck.text
    runner = spice.Runner(tmp_path / "build", kit.osdi_path(), 2)
    snapshot, inline = runner.run_all([deck, own])
    assert sorted(snapshot.values) == sorted(inline.values) and snapshot.failed == inline.failed
    # the same probe without the state pulse moves the flop's delay by 0.047 ps and its level before the clock edge
    # by 0.43 mV (a run of 2026-12-24), so these bounds tell a snapshot from no pulse at all
    for name, value in snapshot.values.items():
        if name in times:
            assert value * 1e12 == pytest.approx(inline.values[name] * 1e12, abs=0.001), name
        else:
            assert value == pytest.approx(inline.values[name], abs=2e-5), name
    assert passtest.judge(deck, snapshot) == passtest.judge(own, inline)


@pytest.mark.ngspice
def test_cache_hit_keeps_the_missing_measure_rule(tmp_path, lib_header, netlist, relaxed_tt):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    deck = probe_deck(lib_header, netlist, relaxed_tt, SETUP, "fall", None, "rise", 20.0)
    runner.run(deck)
    with pytest.raises(ApcornerError, match="measures missing from the output: settled"):
        runner.run(with_measures(deck, deck.measures + ["settled"]))


# ngspice: bisection against a plain sweep
@pytest.mark.ngspice
@pytest.mark.parametrize("arc, edge, out_edge, guess", [
    (SETUP, "rise", "fall", 10.0),
    (HOLD, "fall", "fall", 11.7),
], ids=["setup_rise", "hold_fall"])
def test_bisection_against_a_sweep(tmp_path, lib_header, netlist, relaxed_tt, arc, edge, out_edge, guess):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)

    def deck_at(separation):
        return probe_deck(lib_header, netlist, relaxed_tt, arc, edge, None, out_edge, separation)

    def probe(separation):
        deck = deck_at(separation)
        return passtest.judge(deck, runner.run(deck))

    found = search.bisect(probe, guess - 5.0, guess + 5.0)
    assert found.widenings == 0
    assert found.value - found.failing < search.STOP_PS

    # 0.25 ps steps from 2 ps below the value to 1 ps above it
    separations = [found.value + 0.25 * step for step in range(-8, 5)]
    made = [deck_at(separation) for separation in separations]
    passed = [passtest.judge(deck, outcome) for deck, outcome in zip(made, runner.run_all(made))]
    assert True in passed, separations
    first = passed.index(True)
    assert separations[first] == found.value, list(zip(separations, passed))
    assert all(passed[first:]), list(zip(separations, passed))


# ngspice: the search against bisection at two points
@pytest.mark.ngspice
@pytest.mark.parametrize("arc, edge, case, out_edge, guess", [
    (SETUP, "rise", None, "fall", 10.0),
    (PULSE, "fall", 0, None, 26.0),
], ids=["setup_rise", "low_pulse"])
def test_search_against_bisection(tmp_path, lib_header, netlist, relaxed_tt, arc, edge, case, out_edge, guess):
    # both from a bracket 1.3 ps off the limit, each with its own probes
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)

    def probe(separation):
        deck = probe_deck(lib_header, netlist, relaxed_tt, arc, edge, case, out_edge, separation)
        return passtest.verdict(deck, runner.run(deck))

    low, high = guess - 3.7, guess + 6.3
    found = search.search(probe, low, high)
    reference = search.bisect(lambda separation: probe(separation).passed, low, high)
    assert abs(found.value - reference.value) < search.STOP_PS
    assert found.value - found.failing < search.STOP_PS


# ngspice: widths above a passing width of the high pulse that fail
FINE_STEP_PS = 0.125


def high_pulse_verdicts(tmp_path, lib_header, corner_name, case, slew, widths, step):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 4)
    corner = corners.get(corner_name, lib_header.nom_voltage)
    netlist = tmp_path / f"{CELL}.sp"
    netlist.write_text(kit.extract(CELL))
    engine = constraint.Engine(runner, CELL, kit.ports(CELL), cells.kind(CELL), corner, lib_header, netlist,
                               kit.model_path(corner.process), 0.72)
    engine.relaxed_slew = 5.0
    item = constraint.ConstraintTable(PULSE, "rise", [], [slew], None, (case,), None, None)
    make = engine.pulse_decks(item, case, slew, None, step)
    made = [make(width) for width in widths]
    return [passtest.judge(deck, outcome) for deck, outcome in zip(made, runner.run_all(made))]


# the sweeps that were listed misses while the held window opened 10% past the relaxed reach, run again at
# the step they were found at; both limits have moved below them since the windows judge retention only
@pytest.mark.ngspice
@pytest.mark.parametrize("corner_name, case, slew, widths", [
    pytest.param("tt", 0, 20.0, [31.5 + 0.05 * step for step in range(16)], id="d0_20ps"),
    pytest.param("tt", 1, 226.27416997969522, [87.7724 + 0.01 * step for step in range(11)], id="d1_226ps"),
    pytest.param("tt", 1, 226.27416997969522, [87.8 + 0.1 * step for step in range(12)], id="d1_226ps_limit"),
    pytest.param("wcs_cold", 0, 5.0, [47.0 + 0.01 * step for step in range(16)], id="wcs_cold_d0_5ps"),
])
def test_high_pulse_verdict_is_monotone_in_width(tmp_path, lib_header, corner_name, case, slew, widths):
    # DFFHQNx1: at the old 2 ps probe step 31.85 to 31.95 ps failed between passing widths at tt,
    # D=0 and 20 ps, and 87.8224 ps failed at D=1 and 226.27 ps
    passed = high_pulse_verdicts(tmp_path, lib_header, corner_name, case, slew, widths, FINE_STEP_PS)
    assert True in passed
    first = passed.index(True)
    assert all(passed[first:]), list(zip(widths, passed))


# sweeps across the limit of the D=0 high pulse at 5 ps at both CI corners (27.621 ps at tt and 38.529 ps at
# wcs_cold in reports/pulse-conditioning.md), at the step that the search runs at
@pytest.mark.ngspice
@pytest.mark.parametrize("corner_name, limit", [("tt", 27.621), ("wcs_cold", 38.529)])
def test_high_pulse_verdict_crosses_its_limit_once(tmp_path, lib_header, corner_name, limit):
    widths = pulsestudy.sweep_widths(limit)
    step = decks.pulse_steps(PULSE.test, "rise")[0]
    passed = high_pulse_verdicts(tmp_path, lib_header, corner_name, 0, 5.0, widths, step)
    found = pulsestudy.monotone(widths, passed)
    assert found["breaks"] == [], list(zip(widths, passed))
    assert abs(found["first_pass"] - limit) <= pulsestudy.SWEEP_STEP_PS


# ngspice: the stimulus warning rule
@pytest.mark.ngspice
def test_pwl_times_out_of_order_raise(tmp_path, lib_header, netlist):
    deck = render_constraint(lib_header, netlist, "tt", SETUP, "rise", SLEW, SLEW, 10.0, RELAXED)
    line = re.search(r"^vdata D 0 PWL\(.*\)$", deck.text, re.MULTILINE).group(0)
    tokens = line[len("vdata D 0 PWL("):-1].split()

    # the data edge's start and end times change places
    tokens[2], tokens[4] = tokens[4], tokens[2]
    text = deck.text.replace(line, f"vdata D 0 PWL({' '.join(tokens)})")
    times = times_of(pwl_points(text, "vdata"))
    assert times[2] < times[1]
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    with pytest.raises(ApcornerError, match="stimulus warning: .*vdata has non-increasing PWL time points"):
        runner.run(with_measures(deck, deck.measures, text))


# ngspice: the setup and hold window at one point, against a sweep of the rising data edge
@pytest.mark.ngspice
def test_window_against_a_sweep_of_the_data_edge(tmp_path, lib_header, netlist, relaxed_tt):
    # setup_rise + hold_rise is the stretch of data edge positions at which the flop neither
    # captures the new value in time nor keeps the old one cleanly; a sweep of the edge in 0.25 ps
    # steps counts that stretch directly from both probes at every position
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    setup_edge = decks.output_edge(decks.levels(SETUP, "rise")["out_end"])
    hold_edge = decks.output_edge(decks.levels(HOLD, "rise")["out_end"])

    def probe(arc, out_edge, separation):
        deck = probe_deck(lib_header, netlist, relaxed_tt, arc, "rise", None, out_edge, separation)
        return passtest.judge(deck, runner.run(deck))

    setup = search.bisect(lambda value: probe(SETUP, setup_edge, value), 5.0, 15.0)
    hold = search.bisect(lambda value: probe(HOLD, hold_edge, value), -9.0, 1.0)
    window = setup.value + hold.value

    # the data edge at position p ps before the clock is setup separation p and hold separation -p
    positions = [0.25 * step for step in range(round(-hold.value / 0.25) - 8, round(setup.value / 0.25) + 9)]
    setup_decks = [probe_deck(lib_header, netlist, relaxed_tt, SETUP, "rise", None, setup_edge, p) for p in positions]
    hold_decks = [probe_deck(lib_header, netlist, relaxed_tt, HOLD, "rise", None, hold_edge, -p) for p in positions]
    captured = [passtest.judge(deck, outcome) for deck, outcome in zip(setup_decks, runner.run_all(setup_decks))]
    kept = [passtest.judge(deck, outcome) for deck, outcome in zip(hold_decks, runner.run_all(hold_decks))]

    assert not any(first and second for first, second in zip(captured, kept))
    neither = [p for p, first, second in zip(positions, captured, kept) if not first and not second]
    assert neither, list(zip(positions, captured, kept))
    assert neither == [p for p in positions if neither[0] <= p <= neither[-1]]
    swept = neither[-1] - neither[0] + 0.25
    assert window > 0
    assert swept == pytest.approx(window, abs=0.5)


# ngspice: a probe that stops with "timestep too small" runs again at a smaller largest step
def stopped_case(deck):
    return spice.Deck("pulse_timestep_stop", (CASES / "pulse_timestep_stop.sp").read_text(), deck.includes,
                      deck.measures, deck.may_fail, deck.facts, decks.smaller_steps(4.0))


def test_smaller_steps_of_a_probe(lib_header, netlist):
    assert decks.smaller_steps(4.0) == (1.0, 0.5)
    assert decks.smaller_steps(1.0) == (0.5, 0.25)
    assert decks.smaller_steps(0.25) == (0.125, 0.0625)
    deck = render_pulse(lib_header, netlist, "wcs_cold", "rise", 0, 320.0, 174.368535, PULSE_STOPPED["relaxed"])
    assert deck.smaller_steps == (0.5, 0.25)
    smaller = spice.with_step(deck, 0.5)
    assert re.search(r"^\.tran 0\.5p \S+p 0 0\.5p STEADY_UIC$", smaller.text, re.MULTILINE)
    assert smaller.text.replace(" 0 0.5p STEADY_UIC", " 0 1.0p STEADY_UIC") == deck.text
    assert smaller.smaller_steps == ()
    with pytest.raises(ApcornerError, match="0 .tran lines"):
        spice.with_step(with_measures(deck, deck.measures, deck.text.replace(".tran", "* tran")), 1.0)


@pytest.mark.ngspice
def test_stopped_probe_runs_again_at_a_smaller_step(tmp_path, lib_header, netlist):
    deck = render_pulse(lib_header, netlist, "wcs_cold", "rise", 0, 320.0, PULSE_STOPPED["width"],
                        PULSE_STOPPED["relaxed"])
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    outcome = runner.run(stopped_case(deck))
    assert runner.smaller_step_runs == ["pulse_timestep_stop at 1 ps"]
    assert runner.runs == 1
    assert isinstance(passtest.judge(deck, outcome), bool)

    # the same run at 1 ps, straight away, is the outcome it gave
    direct = spice.Runner(tmp_path / "direct", kit.osdi_path(), 2).run(spice.with_step(stopped_case(deck), 1.0))
    assert direct.values == outcome.values


@pytest.mark.ngspice
def test_stopped_probe_without_smaller_steps_fails(tmp_path, lib_header, netlist):
    deck = render_pulse(lib_header, netlist, "wcs_cold", "rise", 0, 320.0, PULSE_STOPPED["width"],
                        PULSE_STOPPED["relaxed"])
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    stopped = stopped_case(deck)
    with pytest.raises(ApcornerError, match="Timestep too small"):
        runner.run(spice.Deck(stopped.name, stopped.text, stopped.includes, stopped.measures, stopped.may_fail,
                              stopped.facts))

    # every smaller step stops too: the text's own step is the only one, and the error names both runs
    only = spice.Deck(stopped.name, stopped.text, stopped.includes, stopped.measures, stopped.may_fail,
                      stopped.facts, (4.0,))
    with pytest.raises(ApcornerError, match="stopped at every largest step"):
        runner.run(only)
    assert runner.smaller_step_runs == []
