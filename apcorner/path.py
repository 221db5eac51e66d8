"""The reg-to-reg path through the clock gate, timed by OpenSTA and run in ngspice at one corner.

OpenSTA reads a written library with sta/timed_path.v and sta/timed_path.tcl and gives,
for each data edge at the capture flop's D pin, the data arrival, the clock arrival at the
capture CLK pin through ICGx1 and the setup slack at a relaxed period. ngspice runs the
same three cells from the kit's netlists, each from its own steady state, with the capture
clock at that period and the launch clock a second source shifted ahead of the capture
edge. The interval is bisected with the flop's setup pass test applied to the capture flop.
"""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, check, corners, decks, header, kit, liberty, spice, steady, store
from .characterise import prepare
from .errors import ApcornerError
from .measure import passtest, search
from .second import number

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "sta" / "timed_path.v"
SCRIPT = ROOT / "sta" / "timed_path.tcl"
FLOP = "DFFHQNx1_ASAP7_75t_R"
GATE = "ICGx1_ASAP7_75t_R"
EDGES = ("rise", "fall")
STAGES = ("library", "sdf")

# clock
CLOCK_SLEW_PS = 30.0
PHASE_SHARE = 1.5
PHASE_STEP_PS = 50.0
TIMEOUT = 120

# stimulus times (ps): the relaxed interval leaves RELAXED_GAP_PS before the capture clock falls
START_PS = 100.0
RELAXED_GAP_PS = 50.0
WINDOW_PS = 100.0
RELAXED_WINDOW_PS = 400.0
TSTEP_PS = decks.TSTEP_PS
MAXSTEP_PS = decks.MAXSTEP_PS

# search and bounds
STOP_PS = 0.25
RATIO_BOUND = 0.10
SETUP_BOUND_PS = 2.0
SDF_BOUND_PS = 0.01
CLOCK_AGREE_PS = 0.5

FIGURE = re.compile(r"^path: (library|sdf) (\w+) (\S+)$")
PERIOD = re.compile(r"^path: period (\S+)$")
DONE = "path: done"
STA_FIGURES = ("clock_arrival", "clock_slew") + tuple(
    f"{name}_{edge}" for edge in EDGES for name in ("data_arrival", "data_slew", "slack"))


class PathMiss(ApcornerError):
    """The check ran, and a figure is outside its bound or a tool warned."""


# OpenSTA

@dataclass(frozen=True)
class StaPath:
    """OpenSTA's figures in ps; slack[edge] is None where the library has no setup check for that data edge."""

    period: float
    clock_arrival: float
    clock_slew: float
    data_arrival: dict
    data_slew: dict
    slack: dict

    def timed(self, edge):
        return self.slack[edge] is not None

    def least_interval(self, edge):
        return self.period - self.slack[edge]

    def setup(self, edge):
        return self.least_interval(edge) - self.data_arrival[edge] + self.clock_arrival


def parse_sta(text):
    """The figures of both stages (library, then the path's SDF read back) and the period, from OpenSTA's output.

    A warning is a miss. Any other line that is not one of the script's own, a figure
    that is missing, repeated or not a number, or a run that never reached its end, is
    an error, because then the output cannot be read.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    warnings = [line for line in lines if re.match(r"^warning", line, re.IGNORECASE)]
    if warnings:
        raise PathMiss("OpenSTA warned: " + " | ".join(warnings))
    if not lines or lines[-1] != DONE:
        raise ApcornerError("OpenSTA's run of the path stopped before its end")
    found = {stage: {} for stage in STAGES}
    period = None
    for line in lines[:-1]:
        figure = FIGURE.match(line)
        timed = PERIOD.match(line)
        if timed and period is None:
            period = read_value(timed.group(1), "period")
            continue
        if not figure or figure.group(2) not in STA_FIGURES or figure.group(2) in found[figure.group(1)]:
            raise ApcornerError(f"OpenSTA printed a line that the path check cannot read: {line!r}")
        stage, name, value = figure.groups()
        if value == "none" and name.startswith("slack_"):
            found[stage][name] = None
        else:
            found[stage][name] = read_value(value, f"{stage} {name}")
    if period is None:
        raise ApcornerError("OpenSTA gave no period, so its run did not reach the path")
    return found, period


def read_value(value, name):
    try:
        result = float(value)
    except ValueError:
        raise ApcornerError(f"OpenSTA gave {name} as {value!r}, not a number") from None
    if not math.isfinite(result):
        raise ApcornerError(f"OpenSTA gave {name} as {value!r}, not a number")
    return result


def sta_paths(text):
    """StaPath of the library and of the SDF read back, from OpenSTA's whole output."""
    found, period = parse_sta(text)
    paths = {}
    for stage in STAGES:
        missing = [name for name in STA_FIGURES if name not in found[stage]]
        if missing:
            raise ApcornerError(f"OpenSTA gave no {stage} figure for {', '.join(missing)}")
        figures = found[stage]
        paths[stage] = StaPath(period, figures["clock_arrival"], figures["clock_slew"],
                               {edge: figures[f"data_arrival_{edge}"] for edge in EDGES},
                               {edge: figures[f"data_slew_{edge}"] for edge in EDGES},
                               {edge: figures[f"slack_{edge}"] for edge in EDGES})
    return paths["library"], paths["sdf"]


def sdf_agrees(library, sdf):
    """The SDF read back must time the path as the library did, within SDF_BOUND_PS."""
    pairs = [("clock arrival", library.clock_arrival, sdf.clock_arrival)]
    for edge in EDGES:
        pairs.append((f"data arrival {edge}", library.data_arrival[edge], sdf.data_arrival[edge]))
        if library.timed(edge) != sdf.timed(edge):
            raise PathMiss(f"the SDF read back {'drops' if library.timed(edge) else 'adds'} the setup check "
                           f"of data {edge} at the capture flop")
        if library.timed(edge):
            pairs.append((f"slack {edge}", library.slack[edge], sdf.slack[edge]))
    wrong = [f"{name} {first:.4f} against {second:.4f} ps" for name, first, second in pairs
             if round(abs(first - second), 6) > SDF_BOUND_PS]
    if wrong:
        raise PathMiss("the SDF read back times the path otherwise: " + "; ".join(wrong))


def run_sta(library, period, folder, clock_slew=CLOCK_SLEW_PS):
    """OpenSTA's output for the path, from a driver script in folder that sets the script's variables."""
    if shutil.which("sta") is None:
        raise ApcornerError("sta (OpenSTA) is not on PATH, so the path cannot be timed")
    for path in (library, NETLIST, SCRIPT):
        if not Path(path).is_file():
            raise ApcornerError(f"path check input missing: {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    driver = folder / "timed_path.tcl"
    driver.write_text(f"set library {{{Path(library).resolve()}}}\nset netlist {{{NETLIST}}}\n"
                      f"set period {period:g}\nset clock_slew {clock_slew:g}\n"
                      f"set sdf {{{(folder / 'timed_path.sdf').resolve()}}}\nsource {{{SCRIPT}}}\n")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(driver)], capture_output=True,
                                text=True, timeout=TIMEOUT, check=False)
    except subprocess.TimeoutExpired as error:
        raise ApcornerError(f"OpenSTA did not finish the path in {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    (folder / "sta.log").write_text(output)
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise ApcornerError(f"OpenSTA exited with {result.returncode} on the path: {tail}")
    return output


# the relaxed period

def recorded_pulse_widths(build, corner_name, left_out):
    """The flop's min_pulse_width values from its results record, for each of its pulse-width tables that
    left_out.toml leaves out of the library at the corner; none where no such table is left out."""
    keys = sorted(key for key in left_out if key[0] == FLOP and key[1] == corner_name and key[3] == "min_pulse_width")
    if not keys:
        return []
    record = store.read(build, corner_name, FLOP)
    tables = (record.get("constraints") or {}).get("tables") or []
    values = []
    for _, _, pin, timing_type, name in keys:
        found = [item for item in tables if (item.get("pin"), item.get("timing_type"), item.get("table")) ==
                 (pin, timing_type, name)]
        if len(found) != 1 or not found[0].get("values"):
            raise ApcornerError(f"the results record of {FLOP} at {corner_name} holds {len(found)} {pin} {timing_type} "
                                f"{name} tables with values where one is needed")
        for value in found[0]["values"]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ApcornerError(f"the results record of {FLOP} at {corner_name}: {pin} {timing_type} {name} "
                                    f"holds {value!r}, not a width")
            values.append(float(value))
    return values


def relaxed_period(tables, recorded=()):
    """A period whose phases are both at least PHASE_SHARE times the flop's largest min_pulse_width, from the
    library and from the recorded values of a left-out pulse-width table."""
    widths = [value for item in tables.get(FLOP, []) if item.timing_type == "min_pulse_width"
              for value in (item.values if item.index_2 is None else [v for row in item.values for v in row])]
    widths += list(recorded)
    if not widths:
        raise ApcornerError(f"the library holds no min_pulse_width of {FLOP}, so no relaxed period can be set")
    phase = math.ceil(PHASE_SHARE * max(widths) / PHASE_STEP_PS) * PHASE_STEP_PS
    return 2 * phase


# ngspice

@dataclass(frozen=True)
class Plan:
    """The path's conditions, cells and clock, shared by every deck."""

    corner: object
    header: object
    period: float
    clock_slew: float
    netlists: dict
    model: Path

    @property
    def ramp(self):
        return decks.ramp_ps(self.clock_slew, self.header)

    @property
    def relaxed_interval(self):
        return self.period / 2 - RELAXED_GAP_PS

    @property
    def first_edge(self):
        """The capture clock's first rising edge at half swing; the launch clock's first edge comes interval ps earlier."""
        return START_PS + self.relaxed_interval

    @property
    def second_edge(self):
        return self.first_edge + self.period


def levels(edge):
    """The launch flop's first and new data, and the capture flop's output before and after the measured edge.

    The capture D pin is the launch flop's QN, so capture D rises when the launch flop goes from 1 to 0.
    """
    first = 1 if edge == "rise" else 0
    return {"launch_first": first, "capture_out_start": first, "capture_out_end": 1 - first}


def instances(plan, edge):
    """Each instance's name, cell, nets by port, and inputs at time 0 (pin, 0 or 1)."""
    level = levels(edge)
    launch_d = level["launch_first"]
    return [
        ("xlaunch", FLOP, {"CLK": "lclk", "D": "d", "QN": "launched"}, {"CLK": 0, "D": launch_d}),
        ("xgate", GATE, {"CLK": "clk", "ENA": "ena", "SE": "se", "GCLK": "gated"}, {"CLK": 0, "ENA": 1, "SE": 0}),
        ("xcapture", FLOP, {"CLK": "gated", "D": "launched", "QN": "q"}, {"CLK": 0, "D": 1 - launch_d}),
    ]


def request(plan, cell, inputs):
    """The steady state of one cell of the path, in the form every other deck asks for it."""
    ports = kit.ports(cell)
    pins = [pin.name for pin in cells.kind(cell).pins if pin.direction == "input"]
    volts = tuple((pin, plan.corner.voltage if inputs[pin] else 0.0) for pin in pins)
    bit = cells.stored_bit(cell, dict((pin, inputs[pin]) for pin in pins))
    return steady.Request(cell, tuple(ports), plan.corner.temperature, plan.corner.voltage, str(plan.model),
                          str(plan.netlists[cell]), volts, bit)


def rename(node, instance, nets):
    """A steady-state node of a lone cell (x1.NET or a port) as it is named in the path."""
    if node.startswith("x1."):
        return f"{instance}.{node[3:]}"
    if node in nets:
        return nets[node]
    raise ApcornerError(f"steady-state node {node} of {instance} is neither internal nor a port of the path")


def start_lines(states, placed, force_uic=False):
    """The start cards of the three cells: held storage nodes and guesses, or .ic on every node with uic.

    The operating point of the three cells together can fail where each cell's own
    solves (at wcs_cold with rshunt=1e12, ngspice 45 ends gmin and source stepping
    without one), and a cell whose steady state needed uic forces it too. The deck then
    starts from every cell's solved levels with .ic and uic.
    """
    uic = force_uic or any(state.uic for state in states.values())
    cards = []
    driven = set()
    for instance, cell, nets, _ in placed:
        state = states[instance]
        held = dict(state.hold)
        for node, volts in state.levels:
            name = rename(node, instance, nets)
            # a port net is started once, from the cell that drives it
            if not node.startswith("x1."):
                if name in driven:
                    continue
                driven.add(name)
            if uic:
                cards.append(f".ic v({name})={volts:.7g}")
            elif node in held:
                cards.append(f".ic v({name})={held[node]:.7g}")
            else:
                cards.append(f".nodeset v({name})={volts:.7g}")
    return "\n".join(cards), " uic" if uic else ""


def stimulus(plan, edge, interval):
    """The PWL points of both clocks and the launch data, and the times that the measures use."""
    voltage = plan.corner.voltage
    ramp = plan.ramp
    first, second = plan.first_edge, plan.second_edge
    half = plan.period / 2

    def clock(shift):
        points = [(0, 0.0)]
        for rise in (first - shift, second - shift):
            points += decks.ramp_points(rise - ramp / 2, ramp, True, voltage)
            if rise == first - shift:
                points += decks.ramp_points(rise + half - ramp / 2, ramp, False, voltage)
        return points

    level = levels(edge)
    moved = first - interval + plan.period / 4
    data = [(0, level["launch_first"] * voltage)]
    data += decks.ramp_points(moved - ramp / 2, ramp, level["launch_first"] == 0, voltage)
    times = {"initial": decks.number(first - interval - ramp / 2 - 1),
             "before": decks.number(second - ramp / 2 - 1),
             "launch": decks.number(second - interval - ramp / 2 - 1),
             "second": decks.number(second - ramp / 2 - 1)}
    return clock(0.0), clock(interval), data, times


def deck(plan, edge, interval, relaxed=None, env=None):
    """One run of the path: relaxed (relaxed None) or a probe at interval, judged against relaxed figures."""
    env = env or decks.environment()
    if not 0 < interval <= plan.relaxed_interval:
        raise ApcornerError(f"interval {interval:g} ps lies outside 0 to {plan.relaxed_interval:g} ps")
    voltage = plan.corner.voltage
    vth = decks.thresholds(plan.header, voltage)
    capture, launch, data, times = stimulus(plan, edge, interval)
    level = levels(edge)
    out_edge = decks.output_edge(level["capture_out_end"])
    if relaxed is None:
        stop = plan.second_edge + RELAXED_WINDOW_PS
    else:
        times["strobe"] = decks.strobe_ps(plan.second_edge + relaxed["clock_arrival"], relaxed["capture_delay"])
        stop = times["strobe"] + WINDOW_PS
    stop = decks.fs(stop)
    times["stop"] = stop
    for points in (capture, launch, data):
        points[:] = [(moment, volts) for moment, volts in points if moment < stop]
    placed = instances(plan, edge)
    text = env.get_template("decks/path.sp.j2").render(
        edge=edge, interval=decks.number(interval), relaxed=relaxed, clock_slew=decks.number(plan.clock_slew),
        period=decks.number(plan.period), corner=plan.corner, model=plan.model.name,
        netlists=sorted({plan.netlists[cell].name for _, cell, _, _ in placed}),
        clock=decks.pwl(capture, decks.FS_DECIMALS), launch_clock=decks.pwl(launch, decks.FS_DECIMALS),
        data=decks.pwl(data, decks.FS_DECIMALS),
        instances=[(instance, [nets.get(port, port) for port in kit.ports(cell)], cell)
                   for instance, cell, nets, _ in placed],
        start=steady.START_MARK, uic=steady.UIC_MARK, t=times, vth=vth, out_edge=out_edge,
        tstep=TSTEP_PS, maxstep=MAXSTEP_PS)
    facts = {"test": "flop_setup", "out_start": level["capture_out_start"], "out_end": level["capture_out_end"],
             "voltage": voltage, "threshold": {"rise": vth["out_rise"], "fall": vth["out_fall"]},
             "relaxed": relaxed is None, "interval": decks.number(interval)}
    if relaxed is None:
        measures = ["initial", "before", "final", "clock_arrival", "data_arrival", "capture_delay", "clock_slew",
                    "data_slew"]
        may_fail = []
        kind = "relaxed"
    else:
        measures = ["initial", "before", "strobe", "final", "clock_arrival", "data_arrival", "capture_delay"]
        may_fail = ["capture_delay"]
        kind = f"{decks.number(interval):g}"
    name = f"path/{plan.corner.name}/{edge}/c{plan.clock_slew:g}/p{plan.period:g}/{kind}"
    includes = [plan.netlists[FLOP], plan.netlists[GATE], plan.model]
    return spice.Deck(name=name, text=text, includes=includes, measures=measures, may_fail=may_fail, facts=facts,
                      smaller_steps=decks.smaller_steps(MAXSTEP_PS))


def started(runner, plan, made, edge, force_uic=False):
    """The deck with the three cells' steady states in place of its marks.

    Without force_uic the deck solves the operating point of the three cells, and one
    that finds none comes back with "no operating point" as its result.
    """
    placed = instances(plan, edge)
    states = {instance: runner.steady.state(request(plan, cell, inputs)) for instance, cell, _, inputs in placed}
    lines, uic = start_lines(states, placed, force_uic)
    if made.text.count(steady.START_MARK) != 1 or made.text.count(steady.UIC_MARK) != 1:
        raise ApcornerError(f"{made.name}: the deck needs one start mark and one uic mark")
    text = made.text.replace(steady.START_MARK, lines).replace(steady.UIC_MARK, uic)
    start = "levels with uic" if uic else "operating point"
    return spice.Deck(name=made.name, text=text, includes=made.includes, measures=made.measures,
                      may_fail=made.may_fail, facts=dict(made.facts, start=start), smaller_steps=made.smaller_steps,
                      op_may_fail=not uic)


TIMES = ("clock_arrival", "data_arrival", "capture_delay", "clock_slew", "data_slew")


def figures(values, names, deck_name):
    """The named measures as numbers, times in ps and levels in volts."""
    spice.require(values, names, deck_name)
    return {name: number(values[name], f"{deck_name}: {name}") * (1e12 if name in TIMES else 1.0) for name in names}


@dataclass
class SpicePath:
    """ngspice's figures of one data edge: relaxed arrivals and slews, and the least passing interval."""

    edge: str
    clock_arrival: float
    data_arrival: float
    capture_delay: float
    clock_slew: float
    data_slew: float
    least_interval: float
    failing_interval: float
    probes: int
    start: str
    trail: list = field(default_factory=list)

    @property
    def setup(self):
        return self.least_interval - self.data_arrival + self.clock_arrival


def simulate_edge(runner, plan, edge, env=None):
    """The relaxed run of one data edge, then the interval bisected to STOP_PS with the capture flop's setup test."""
    env = env or decks.environment()
    made = started(runner, plan, deck(plan, edge, plan.relaxed_interval, env=env), edge)
    outcome = runner.run(made)
    force_uic = outcome.failed == spice.NO_POINT
    if force_uic:
        made = started(runner, plan, deck(plan, edge, plan.relaxed_interval, env=env), edge, force_uic=True)
        outcome = runner.run(made)
    relaxed = figures(outcome.values, made.measures, made.name)
    passtest.check_state(made, relaxed, ("initial", "before"))
    level = made.facts["out_end"]
    if not passtest.within(relaxed["final"], level, plan.corner.voltage, passtest.GLITCH_SHARE):
        raise ApcornerError(f"{made.name}: the capture flop does not take the new value at the relaxed interval")
    lead = plan.relaxed_interval - relaxed["data_arrival"]
    if lead < decks.RELAXED_PS:
        raise ApcornerError(f"{made.name}: data reaches the capture flop only {lead:.1f} ps before its clock, "
                            f"under the {decks.RELAXED_PS:g} ps of a relaxed run")

    def probe(interval):
        probed = started(runner, plan, deck(plan, edge, interval, relaxed, env), edge, force_uic)
        result = runner.run(probed)
        values = figures(result.values, [name for name in probed.measures if name not in probed.may_fail],
                         probed.name)
        if abs(values["clock_arrival"] - relaxed["clock_arrival"]) > CLOCK_AGREE_PS:
            raise ApcornerError(f"{probed.name}: the clock arrival moved to {values['clock_arrival']:.3f} ps from "
                                f"{relaxed['clock_arrival']:.3f} ps of the relaxed run")
        return passtest.judge(probed, result)

    found = search.bisect(probe, 0.0, plan.relaxed_interval, stop=STOP_PS)
    if math.isnan(found.failing):
        raise ApcornerError(f"path {edge}: the bisection found no failing interval")
    return SpicePath(edge, relaxed["clock_arrival"], relaxed["data_arrival"], relaxed["capture_delay"],
                     relaxed["clock_slew"], relaxed["data_slew"], found.value, found.failing,
                     found.probes + 1 + force_uic, made.facts["start"], found.trail)


# comparison

@dataclass(frozen=True)
class Row:
    figure: str
    edge: str
    sta: float
    spice: float
    bound: str
    passed: bool

    @property
    def error(self):
        return self.sta - self.spice

    @property
    def ratio(self):
        return self.error / self.spice


def within_ratio(sta_ps, spice_ps, bound=RATIO_BOUND):
    """True when OpenSTA's figure lies within bound of ngspice's, as a share of ngspice's; both ends included."""
    sta_ps = number(sta_ps, "OpenSTA figure")
    spice_ps = number(spice_ps, "ngspice figure")
    if spice_ps <= 0:
        raise ApcornerError(f"ngspice figure {spice_ps:g} ps is not positive, so no ratio can be taken")
    # rounded to 1 fs, so that a figure exactly at the bound is not lost to binary rounding
    return round(abs(sta_ps - spice_ps), 3) <= round(bound * spice_ps, 3)


def within_ps(table_ps, spice_ps, bound=SETUP_BOUND_PS):
    """True when the table lies within bound ps of ngspice's value, both ends included."""
    table_ps = number(table_ps, "table value")
    spice_ps = number(spice_ps, "ngspice value")
    return round(abs(table_ps - spice_ps), 3) <= bound


def worst(values):
    """The greatest of the timed edges' least intervals, with its edge."""
    if not values:
        raise ApcornerError("no data edge is timed, so the path has no least interval")
    edge = max(values, key=lambda key: (values[key], key))
    return edge, number(values[edge], f"least interval of data {edge}")


def compare(sta, spice_paths):
    """One row for each figure and edge, and the edges that OpenSTA does not time."""
    if sorted(spice_paths) != sorted(EDGES):
        raise ApcornerError(f"ngspice figures of data edges {sorted(spice_paths)}, not of both")
    rows = []
    clock_spice = spice_paths[EDGES[0]].clock_arrival
    rows.append(Row("clock arrival at capture CLK", "rise", sta.clock_arrival, clock_spice, "10%",
                    within_ratio(sta.clock_arrival, clock_spice)))
    for edge in EDGES:
        found = spice_paths[edge]
        rows.append(Row("data arrival at capture D", edge, sta.data_arrival[edge], found.data_arrival, "10%",
                        within_ratio(sta.data_arrival[edge], found.data_arrival)))
        if not sta.timed(edge):
            continue
        rows.append(Row("least launch-to-capture interval", edge, sta.least_interval(edge), found.least_interval,
                        "10%", within_ratio(sta.least_interval(edge), found.least_interval)))
        rows.append(Row("setup inside the path", edge, sta.setup(edge), found.setup, "2 ps",
                        within_ps(sta.setup(edge), found.setup)))
    # with neither edge timed the path has no least interval in OpenSTA, and each untimed edge needs its reason
    timed = [edge for edge in EDGES if sta.timed(edge)]
    if timed:
        sta_edge, sta_least = worst({edge: sta.least_interval(edge) for edge in timed})
        spice_edge, spice_least = worst({edge: spice_paths[edge].least_interval for edge in timed})
        rows.append(Row("least interval of the path", f"{sta_edge} / {spice_edge}", sta_least, spice_least, "10%",
                        within_ratio(sta_least, spice_least)))
    untimed = [edge for edge in EDGES if not sta.timed(edge)]
    return rows, untimed


def untimed_reasons(untimed, tables, corner_name, left_out):
    """Why OpenSTA does not time a data edge: only a setup table left out of the library is a reason."""
    reasons = {}
    for edge in untimed:
        key = (FLOP, corner_name, "D", "setup_rising", f"{edge}_constraint")
        present = any(item.pin == "D" and item.timing_type == "setup_rising" and item.name == f"{edge}_constraint"
                      for item in tables.get(FLOP, []))
        if present or key not in left_out:
            raise ApcornerError(f"OpenSTA finds no setup check of data {edge} at the capture flop, and the library's "
                                f"table is {'there' if present else 'not in the list of left-out tables'}")
        reasons[edge] = f"{FLOP} D setup_rising {edge}_constraint is left out of the {corner_name} library"
    return reasons


# report

def report(rows, reasons, sta, spice_paths, plan, library, run, probes, seconds):
    lines = [
        "<!-- generated by python -m apcorner.path from its OpenSTA and ngspice runs; do not edit -->",
        "# Timed path",
        "",
        f"Launch DFFHQNx1_ASAP7_75t_R, ICGx1_ASAP7_75t_R with ENA high and SE low, and capture DFFHQNx1_ASAP7_75t_R "
        f"at {plan.corner.name} ({plan.corner.process.upper()}, {plan.corner.voltage:g} V, "
        f"{plan.corner.temperature:g} C). OpenSTA reads `{library}` with a {plan.period:g} ps clock of "
        f"{plan.clock_slew:g} ps slew, propagated through the clock gate. ngspice runs the three cells from the kit's "
        f"netlists with the launch clock shifted ahead of the capture edge and the interval bisected to "
        f"{STOP_PS:g} ps with the flop's setup pass test on the capture flop ({probes} runs, {seconds:.0f} s). "
        f"The decks start from the cells' steady states: "
        + ", ".join(f"{edge} data by {spice_paths[edge].start}" for edge in EDGES) + ".",
        "",
        f"Run: {run}.",
        "",
        "| figure | data edge | OpenSTA (ps) | ngspice (ps) | error | bound | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        error = f"{row.error:+.2f} ps" if row.bound.endswith("ps") else f"{100 * row.ratio:+.2f}%"
        lines.append(f"| {row.figure} | {row.edge} | {row.sta:.2f} | {row.spice:.2f} | {error} | {row.bound} | "
                     f"{'pass' if row.passed else 'miss'} |")
    lines += ["", "Slews at the capture flop, lower to upper threshold, are given for reference and are not judged:",
              "", "| pin | data edge | OpenSTA (ps) | ngspice (ps) |", "|---|---|---|---|",
              f"| CLK | rise | {sta.clock_slew:.2f} | {spice_paths[EDGES[0]].clock_slew:.2f} |"]
    for edge in EDGES:
        lines.append(f"| D | {edge} | {sta.data_slew[edge]:.2f} | {spice_paths[edge].data_slew:.2f} |")
    for edge, reason in reasons.items():
        found = spice_paths[edge]
        lines += ["", f"OpenSTA has no setup check of data {edge} at the capture flop, because {reason}, so its "
                      f"least interval and setup are not compared. ngspice gives a least interval of "
                      f"{found.least_interval:.2f} ps and a setup inside the path of {found.setup:.2f} ps there."]
    if sorted(reasons) == sorted(EDGES):
        lines += ["", "OpenSTA times neither data edge, so the least interval of the path is not compared."]
    return "\n".join(lines) + "\n"


def run(library, corner_name, out, build, workers, run_name):
    """Both tools on the path; the rows, the reasons for untimed edges and the report's text."""
    code = kit.flavour(FLOP)
    lib_header = header.read(kit.header_path(code))
    corner = corners.get(corner_name, lib_header.nom_voltage)
    library = Path(library)
    library_corner, tables = check.read_library(library)
    if library_corner != corner.name:
        raise ApcornerError(f"{library} is the {library_corner} library, not the {corner.name} one")
    for cell in (FLOP, GATE):
        if cell not in tables:
            raise ApcornerError(f"{library} holds no {cell}")
    left_out = liberty.read_left_out()
    period = relaxed_period(tables, recorded_pulse_widths(build, corner.name, left_out))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    sta, sdf = sta_paths(run_sta(library, period, out))
    sdf_agrees(sta, sdf)

    begun = time.monotonic()
    runner = spice.Runner(build, kit.osdi_path(), workers=max(1, workers), label="path")
    plan = Plan(corner, lib_header, float(period), CLOCK_SLEW_PS,
                {cell: prepare(cell, build) for cell in (FLOP, GATE)}, kit.model_path(corner.process))
    env = decks.environment()
    with ThreadPoolExecutor(max_workers=len(EDGES)) as pool:
        results = dict(zip(EDGES, pool.map(lambda edge: simulate_edge(runner, plan, edge, env), EDGES)))
    seconds = time.monotonic() - begun
    probes = sum(item.probes for item in results.values())

    rows, untimed = compare(sta, results)
    reasons = untimed_reasons(untimed, tables, corner.name, left_out)
    text = report(rows, reasons, sta, results, plan, library, run_name, probes, seconds)
    (out / "path.md").write_text(text)
    record = {
        "library": str(library), "corner": corner.name, "period_ps": period, "clock_slew_ps": CLOCK_SLEW_PS,
        "run": run_name, "probes": probes, "simulated": runner.runs, "seconds": round(seconds, 1),
        "rows": [{"figure": row.figure, "edge": row.edge, "sta_ps": row.sta, "spice_ps": row.spice,
                  "bound": row.bound, "passed": row.passed} for row in rows],
        "untimed": reasons,
        "spice": {edge: {"least_interval_ps": item.least_interval, "failing_interval_ps": item.failing_interval,
                         "setup_ps": item.setup, "probes": item.probes, "start": item.start, "trail": item.trail}
                  for edge, item in results.items()},
    }
    (out / "path.json").write_text(json.dumps(record, indent=1) + "\n")
    return rows, text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apcorner.path")
    parser.add_argument("library", help="a merged library written by apcorner")
    parser.add_argument("--corner", default="wcs_cold")
    parser.add_argument("-o", "--out", default="build/path")
    parser.add_argument("--build", default="build", help="the build folder with the ngspice cache")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--run", default="python -m apcorner.path", help="the run's name for the report")
    args = parser.parse_args(argv)
    try:
        rows, text = run(args.library, args.corner, args.out, args.build, args.jobs, args.run)
    except PathMiss as error:
        print(f"path: miss: {error}", file=sys.stderr)
        return 1
    except ApcornerError as error:
        print(f"path: error: {error}", file=sys.stderr)
        return 2
    print(text)
    missed = [row for row in rows if not row.passed]
    for row in missed:
        print(f"path: miss: {row.figure} ({row.edge}): OpenSTA {row.sta:.2f} ps against ngspice {row.spice:.2f} ps, "
              f"bound {row.bound}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
