"""python -m apcorner.second: the constraint tables of a fresh build against a second simulation.

At fixed grid points of DFFHQNx1 and ICGx1 setup, DFFHQNx1 hold and both cells' high pulse
width, each point is bisected with decks from templates/second, which share no template,
stimulus or start with templates/decks, at one largest step until the bracket is narrower
than STOP_PS. A setup or hold point is bisected after two histories of its data pin, still
and toggled, and its value is the least separation that passes after both. The written table,
and for the flop's pulse width the stored data case, must lie between UNDER_PS under and
OVER_PS over the second simulation's value.
"""

import argparse
import datetime
import functools
import json
import math
import os
import subprocess
import sys
import threading
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import check, corners, header, kit, liberty, spice, store
from .errors import ApcornerError

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "second"
FLOP = "DFFHQNx1_ASAP7_75t_R"
GATE = "ICGx1_ASAP7_75t_R"
CELLS = (FLOP, GATE)
LOAD_FF = 0.72

# The table reports the passing end of a bracket up to 0.25 ps wide, and the second simulation's
# own share (its stop and its step error) stays under 0.05 ps, which leaves 0.1 ps for the two decks.
UNDER_PS = 0.15
OVER_PS = 0.35

# the largest transient step of each probe class: the finest step at which a point of the class took
# its converged reference in the step study (reports/time-step.md, python -m apcorner.stepstudy)
REFERENCE_STEPS_PS = {"flop_setup": 0.25, "flop_hold": 0.25, "flop_pulse": 0.25, "gate_setup": 0.25,
                      "gate_hold": 0.25, "gate_pulse": 0.25}
STOP_PS = 0.03

# brackets start around the table on a 0.01 ps lattice, just wider than both bounds
LATTICE_PS = 0.01
BELOW_PS = 0.4
ABOVE_PS = 0.3
MAX_WIDENINGS = 6
WIDTH_FLOOR_PS = 1.0

# stimulus times (ps)
POWER_UP_PS = 20
WRITE_PS = 50
EDGE_PS = 10
WRITE_HIGH_PS = 200
HISTORY_PS = 1000
GAP_PS = 150
SET_UP_PS = 300
TAIL_PS = 100
HOLD_TAIL_PS = 300
RELAXED_TAIL_PS = 400
RELAXED_WIDTH_PS = 400
GATE_LOW_PS = 300

# histories of the data pin before the write pulse of a setup or hold deck
STILL = "still"
TOGGLED = "toggled"
HISTORIES = (STILL, TOGGLED)
# Toggled: from WRITE_PS the data pin takes its other level and its first level in turn, one level a
# cycle, TOGGLE_LEAD_PS before each rising CLK edge (mid low phase), and the write pulse is the rising
# edge of the cycle after the last. Everything after the write pulse keeps its still timing.
TOGGLE_CYCLES = 4
TOGGLE_PERIOD_PS = 1000
TOGGLE_HIGH_PS = 500
TOGGLE_LEAD_PS = 250

# the slave latch of DFFHQNx1 inside its kit subcircuit, each node with its level when the flop stores 1
SLAVE_NODES = (("N_M10_g", 1), ("N_M9_g", 0))

# pass tests
PUSHOUT = 0.10
SETTLED_SHARE = 0.10
FULL_SWING_SHARE = 0.90

# Starts that find no operating point in these decks; their probes start from the last point of a
# settle run, and every point that starts from a settle is probed again with it doubled. With
# itl1=1000 itl6=1000 in templates/second/probe.sp.j2, every first state of every point finds an
# operating point at the seven corners (a run of 2026-12-24), so none is listed. Before, ICGx1 with
# every input low at wcs_cold and bcf and DFFHQNx1 with D low at bcf settled for 50 us; at bcf, with
# settles of 50, 200 and 500 us each doubled, the flop's D setup rise point at 40/160 ps never kept
# its 0.022 ps bracket, its passing end moving between 0.978 and 1.022 ps (runs of 2026-12-24).
SETTLE_NS = {}
SETTLE_KEEP = 0.9999
SETTLE_STEPS = 1000

# where a table is left out of its library and the results record lacks it too, the bracket is
# centred on this simulation's own figure of 2026-12-23
LEFT_OUT_CENTRES = {(FLOP, "wcs_cold", "D", "setup_rising", "fall", 80, 20): 19.55,
                    (FLOP, "wcs_cold", "D", "setup_rising", "fall", 5, 160): -46.05,
                    (GATE, "tt", "ENA", "setup_rising", "rise", 20, 320): 101.5,
                    (GATE, "tt", "ENA", "setup_rising", "rise", 160, 20): 65.25}

ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                                 trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


# comparison

def number(value, name):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ApcornerError(f"{name} is not a number: {value!r}")
    return float(value)


def agrees(table_ps, second_ps):
    """True when the table lies between UNDER_PS under and OVER_PS over the second simulation, both ends included."""
    table_ps = number(table_ps, "table value")
    second_ps = number(second_ps, "second simulation value")
    # round to 1 fs, so that a difference of exactly 0.15 or 0.35 ps is not lost to binary rounding
    difference = round(table_ps - second_ps, 3)
    return -UNDER_PS <= difference <= OVER_PS


# points

@dataclass(frozen=True)
class Point:
    cell: str
    pin: str
    timing_type: str
    edge: str
    slew: float
    clock_slew: float = None
    case: str = None

    @property
    def kind(self):
        return {"setup_rising": "setup", "hold_rising": "hold", "min_pulse_width": "pulse"}[self.timing_type]

    @property
    def table(self):
        return f"{self.edge}_constraint"

    @property
    def probe_class(self):
        return f"{'flop' if self.cell == FLOP else 'gate'}_{self.kind}"

    def step(self, corner_name):
        """The point's own reference step where the step study has the same point at the corner, else the
        reference step of its class."""
        return POINT_STEPS_PS.get((self, corner_name), REFERENCE_STEPS_PS[self.probe_class])

    @property
    def at(self):
        return f"{self.slew:g}" if self.clock_slew is None else f"{self.slew:g}/{self.clock_slew:g}"

    @property
    def name(self):
        case = f" {self.case}" if self.case else ""
        return f"{self.cell} {self.pin} {self.timing_type} {self.table}{case} at {self.at} ps"

    def key(self, corner_name):
        """The table's key in the list of left-out tables."""
        return (self.cell, corner_name, self.pin, self.timing_type, self.table)


# the flop's high pulse with D=0, also a point of the step study
FLOP_PULSE = Point(FLOP, "CLK", "min_pulse_width", "rise", 5, case="D=0")

POINTS = (
    Point(FLOP, "D", "setup_rising", "rise", 40, 160),
    Point(FLOP, "D", "setup_rising", "rise", 160, 80),
    Point(FLOP, "D", "setup_rising", "fall", 80, 20),
    Point(FLOP, "D", "setup_rising", "fall", 5, 160),
    # both edges sharp, where the setup probe's wait before its first edge is shortest
    Point(FLOP, "D", "setup_rising", "fall", 5, 5),
    Point(GATE, "ENA", "setup_rising", "rise", 20, 320),
    Point(GATE, "ENA", "setup_rising", "rise", 160, 20),
    Point(FLOP, "D", "hold_rising", "fall", 5, 320),
    FLOP_PULSE,
    Point(GATE, "CLK", "min_pulse_width", "rise", 5),
)

# Of these points, the flop's setup at 5/5 ps, its hold and both pulses are points of the step
# study too. Where the study took such a point's reference at another step than its class's finest,
# at its own corners, the point runs at its own reference step (reports/time-step.md); today every
# such point took it at its class's step.
POINT_STEPS_PS = {}


# the written library and the results record

def grid_position(index, value, where, axis):
    found = [position for position, item in enumerate(index) if math.isclose(item, value, rel_tol=0, abs_tol=1e-9)]
    if not found:
        raise ApcornerError(f"{where}: {value:g} ps is not a point of its {axis} ({', '.join(f'{x:g}' for x in index)})")
    return found[0]


def grid_value(index_1, index_2, values, point, where):
    """The value at the point's grid position of a table, one axis for a pulse width and two otherwise."""
    row = grid_position(index_1, point.slew, where, "index_1")
    if point.clock_slew is None:
        if index_2 is not None:
            raise ApcornerError(f"{where}: a two-axis table where a pulse width has one")
        return number(values[row], f"{where} at {point.at} ps")
    if index_2 is None:
        raise ApcornerError(f"{where}: a one-axis table where a constraint has two")
    column = grid_position(index_2, point.clock_slew, where, "index_2")
    return number(values[row][column], f"{where} at {point.at} ps")


def library_path(build, corner_name, cell):
    return Path(build) / corner_name / f"{cell}.lib"


def record_path(build, corner_name, cell):
    return Path(build) / "sim" / corner_name / f"{cell}.json"


def written_value(build, corner_name, point, left_out):
    """The written table's value at the point, or None where left_out.toml leaves the table out."""
    path = library_path(build, corner_name, point.cell)
    if not path.is_file():
        raise ApcornerError(f"{path}: no such library (apcorner lib writes it)")
    library_corner, library = check.read_written(path)
    if library_corner != corner_name:
        raise ApcornerError(f"{path} is the {library_corner} library, not the {corner_name} one")
    where = f"{path}: {point.cell} {point.pin} {point.timing_type} {point.table}"
    cells = [cell for cell in library.get_groups("cell") if check.text(cell.args[0]) == point.cell]
    if len(cells) != 1:
        raise ApcornerError(f"{path}: {len(cells)} cells named {point.cell} where one is needed")
    found = []
    for pin in cells[0].get_groups("pin"):
        if check.text(pin.args[0]) != point.pin:
            continue
        for timing in pin.get_groups("timing"):
            if check.text(timing["timing_type"]) != point.timing_type:
                continue
            if check.text(timing["related_pin"]) != "CLK":
                continue
            found += [check.read_table(point.cell, point.pin, timing, group, where)
                      for group in timing.get_groups(point.table)]
    listed = point.key(corner_name) in left_out
    if not found:
        if listed:
            return None
        raise ApcornerError(f"{where}: no such table, and left_out.toml does not list it")
    if listed:
        raise ApcornerError(f"{where}: left_out.toml lists the table, yet the library holds it")
    if len(found) != 1:
        raise ApcornerError(f"{where}: {len(found)} tables where one is needed")
    table = found[0]
    return grid_value(table.index_1, table.index_2, table.values, point, where)


def stored_table(build, corner_name, point):
    """The results record's table of the point, or None where there is no record."""
    path = record_path(build, corner_name, point.cell)
    if not path.is_file():
        return None, path
    record = store.read_json(path)
    tables = (record.get("constraints") or {}).get("tables") or []
    found = [item for item in tables if item.get("pin") == point.pin and item.get("related_pin") == "CLK"
             and item.get("timing_type") == point.timing_type and item.get("table") == point.table]
    if len(found) != 1:
        raise ApcornerError(f"{path}: {len(found)} stored {point.pin} {point.timing_type} {point.table} tables "
                            f"where one is needed")
    return found[0], path


def stored_cases(build, corner_name, point):
    """Every data case's stored value at the point, as {case: value}; the record must be there."""
    item, path = stored_table(build, corner_name, point)
    if item is None:
        raise ApcornerError(f"{path}: no such results record (apcorner sim writes it)")
    where = f"{path}: {point.pin} {point.timing_type} {point.table}"
    cases = item.get("cases")
    if not isinstance(cases, dict) or point.case not in cases:
        raise ApcornerError(f"{where}: no stored {point.case} case")
    return {case: grid_value(item.get("index_1") or [], None, values, point, f"{where} {case}")
            for case, values in sorted(cases.items())}


def left_out_centre(build, corner_name, point):
    """Where the bracket of a left-out table is centred: the results record, else a figure of our own."""
    item, _ = stored_table(build, corner_name, point)
    if item is not None:
        where = f"{record_path(build, corner_name, point.cell)}: {point.pin} {point.timing_type} {point.table}"
        if point.case:
            return stored_cases(build, corner_name, point)[point.case]
        return grid_value(item.get("index_1") or [], item.get("index_2"), item.get("values") or [], point, where)
    key = (point.cell, corner_name, point.pin, point.timing_type, point.edge, point.slew, point.clock_slew)
    if key not in LEFT_OUT_CENTRES:
        raise ApcornerError(f"{point.name}: the table is left out at {corner_name}, and neither a results record "
                            f"nor a figure of our own gives its bracket a centre")
    return LEFT_OUT_CENTRES[key]


def leading_history(build, corner_name, point):
    """The history that the results record names as leading at the point, else still.

    A record without histories, or without the leading grid, gives still; a leading grid
    of the wrong shape or with another name is an error.
    """
    item, path = stored_table(build, corner_name, point)
    if item is None or item.get("histories") is None:
        return STILL
    where = f"{path}: {point.pin} {point.timing_type} {point.table} histories"
    histories = item["histories"]
    if not isinstance(histories, dict):
        raise ApcornerError(f"{where}: not a mapping")
    leading = histories.get("leading")
    if leading is None:
        return STILL
    index_1, index_2 = item.get("index_1") or [], item.get("index_2") or []
    row = grid_position(index_1, point.slew, where, "index_1")
    column = grid_position(index_2, point.clock_slew, where, "index_2")
    if (not isinstance(leading, list) or len(leading) != len(index_1)
            or not all(isinstance(names, list) and len(names) == len(index_2) for names in leading)):
        raise ApcornerError(f"{where}: leading is not one name a grid point")
    name = leading[row][column]
    if name not in HISTORIES:
        raise ApcornerError(f"{where}: leading names {name!r} at {point.at} ps, not one of {', '.join(HISTORIES)}")
    return name


@dataclass
class Row:
    """One comparison of the second simulation's value with a table value."""

    against: str
    table: float
    second: float

    @property
    def difference(self):
        return self.table - self.second

    @property
    def agrees(self):
        return agrees(self.table, self.second)


def pulse_rows(written, cases, case, second):
    """The stored case against the second simulation, and the written value too where it is that case's.

    The written value is the larger case, so it must equal one of them as Liberty prints it.
    """
    matching = [name for name, value in cases.items() if float(f"{value:.6g}") == written]
    if not matching:
        raise ApcornerError(f"the written value {written:g} ps is none of the stored cases "
                            f"({', '.join(f'{name} {value:g}' for name, value in cases.items())})")
    if written < max(float(f"{value:.6g}") for value in cases.values()):
        raise ApcornerError(f"the written value {written:g} ps is not the larger of the stored cases")
    rows = [Row(f"stored {case} case", cases[case], second)]
    if case in matching:
        rows.append(Row(f"written table ({case} is the larger case)", written, second))
    return rows


# bisection

@dataclass
class Found:
    value: float
    failing: float
    probes: int
    widenings: int


def bisect(passes, low, high, stop=STOP_PS, floor=None, known=None):
    """The passing and failing end of a bracket narrower than stop, where the larger value passes.

    An end that does not behave widens the bracket by doubling its span outward, at most
    MAX_WIDENINGS times. With a floor the low end never goes under it, and a probe that
    passes at the floor gives the floor with no failing end. known holds verdicts already
    seen, {value: passed}, which are not probed again.
    """
    outcomes = {round(x, 4): bool(passed) for x, passed in (known or {}).items()}
    widenings = 0

    def probe(x):
        x = round(x, 4)
        if x not in outcomes:
            outcomes[x] = bool(passes(x))
        return outcomes[x]

    if floor is not None:
        low = max(low, floor)
    for _ in range(MAX_WIDENINGS + 1):
        if probe(high):
            break
        low, high = high, high + 2 * (high - low)
        widenings += 1
    else:
        raise ApcornerError(f"no passing value up to {low:.4f} ps")
    for _ in range(MAX_WIDENINGS + 1):
        if not probe(low):
            break
        if floor is not None and low <= floor:
            return Found(round(floor, 4), math.nan, len(outcomes), widenings)
        low, high = low - 2 * (high - low), low
        if floor is not None:
            low = max(low, floor)
        widenings += 1
    else:
        raise ApcornerError(f"no failing value down to {high:.4f} ps")

    while high - low >= stop:
        middle = (low + high) / 2
        if probe(middle):
            high = middle
        else:
            low = middle
    return Found(round(high, 4), round(low, 4), len(outcomes), widenings)


def bracket(centre):
    """The first bracket around a table value, on the lattice."""
    centre = round(centre / LATTICE_PS) * LATTICE_PS
    return round(centre - BELOW_PS, 2), round(centre + ABOVE_PS, 2)


def both_histories(passes, first, low, high):
    """The least separation that passes after both histories, and what each history showed.

    passes holds a pass test for each history. The first history is bisected, and the other
    is probed at its passing end P. Where the other fails at P, it is bisected up from a
    bracket as wide as the first one with P as its failing end, and its passing end is the value.
    """
    if first not in HISTORIES:
        raise ApcornerError(f"no history named {first!r}")
    other = next(name for name in HISTORIES if name != first)
    led = bisect(passes[first], low, high)
    figures = {"first": first, "set_by": first, first: {"passing": led.value, "failing": led.failing},
               other: {"probed_at": led.value, "passes": bool(passes[other](led.value))}}
    if figures[other]["passes"]:
        return Found(led.value, led.failing, led.probes + 1, led.widenings), figures

    found = bisect(passes[other], led.value, led.value + BELOW_PS + ABOVE_PS, known={led.value: False})
    figures[other].update(passing=found.value, failing=found.failing)
    figures["set_by"] = other
    return Found(found.value, found.failing, led.probes + found.probes, led.widenings + found.widenings), figures


# decks

def ramp_ps(slew):
    """Rail-to-rail time of a ramp whose 10% to 90% time is slew."""
    return slew / 0.8


def pwl(points):
    for (first, _), (second, _) in zip(points, points[1:]):
        if not second > first:
            raise ApcornerError(f"PWL times do not rise: {first} ps then {second} ps")
    return " ".join(f"{time:.4f}p {level:.6g}" for time, level in points)


def pulse_shape(start, ramp, width, supply):
    """A high pulse whose width at half swing is width, with edges of rail-to-rail time ramp.

    A pulse narrower than its ramp is a triangle at the same edge rate whose peak falls short
    of the rail, so that its half-swing width is still width.
    """
    if width < WIDTH_FLOOR_PS:
        raise ApcornerError(f"pulse width {width:g} ps is under the {WIDTH_FLOOR_PS:g} ps floor")
    if width > ramp:
        return [(start, 0.0), (start + ramp, supply), (start + width, supply), (start + width + ramp, 0.0)]
    peak = supply * (ramp + width) / (2 * ramp)
    return [(start, 0.0), (start + (ramp + width) / 2, peak), (start + ramp + width, 0.0)]


def toggled_history(first, supply):
    """CLK and data points of the toggled history from time 0, and where the write pulse's rising edge starts."""
    if TOGGLE_CYCLES % 2:
        raise ApcornerError("the toggled history must end at the data's first level")
    first_level, other_level = first * supply, (1 - first) * supply
    clock, data = [(0, 0.0)], [(0, first_level)]
    for cycle in range(TOGGLE_CYCLES):
        move = WRITE_PS + cycle * TOGGLE_PERIOD_PS
        before, after = (first_level, other_level) if cycle % 2 == 0 else (other_level, first_level)
        data += [(move, before), (move + EDGE_PS, after)]
        rise = move + TOGGLE_LEAD_PS
        clock += [(rise, 0.0), (rise + EDGE_PS, supply), (rise + EDGE_PS + TOGGLE_HIGH_PS, supply),
                  (rise + 2 * EDGE_PS + TOGGLE_HIGH_PS, 0.0)]
    return clock, data, rise + TOGGLE_PERIOD_PS


@functools.lru_cache(maxsize=None)
def ports(cell):
    return tuple(kit.ports(cell))


def last_point(path):
    """Node voltages at the last point of an ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
    names_at = lines.index("Variables:") + 1
    names = [lines[names_at + position].split()[1] for position in range(count)]
    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    if not tokens or len(tokens) % (count + 1):
        raise ApcornerError(f"{path}: garbled values")
    values = [float(token) for token in tokens[-count:]]
    return dict(zip(names, values))


def read(values, names, deck_name):
    """The named measures as numbers; a missing or garbled one is an error."""
    spice.require(values, names, deck_name)
    return {name: number(values[name], f"{deck_name}: measure {name}") for name in names}


class Starts:
    """The settle runs of one command, each run once and shared by the points that need it."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.found = {}
        self.lock = threading.Lock()
        self.runs = 0

    def nodes(self, bench, settle_ns):
        key = (bench.point.cell, bench.corner.name, bench.state, settle_ns)
        with self.lock:
            if key not in self.found:
                self.found[key] = self.settle(bench, settle_ns)
                self.runs += 1
            return self.found[key]

    def settle(self, bench, settle_ns):
        """Every node of the cell at the end of a settle from a supply ramp with the inputs held.

        Both histories of a state share its settle, because the toggled one starts at the data's
        first level too.
        """
        folder = self.folder / f"settle_{bench.point.cell}_{bench.corner.name}_{bench.state}_{settle_ns:g}ns"
        folder.mkdir(parents=True, exist_ok=True)
        for path in (bench.netlist, bench.model, kit.osdi_path()):
            link = folder / Path(path).name
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(Path(path).resolve())
        (folder / ".spiceinit").write_text(spice.spiceinit(kit.osdi_path()))
        text = ENVIRONMENT.get_template("settle.sp.j2").render(
            **bench.fields(), state=bench.state, power_up=POWER_UP_PS,
            data=pwl([(0, 0.0), (POWER_UP_PS, bench.data_first * bench.supply)]),
            settle_ns=f"{settle_ns:g}", keep_from_ns=f"{settle_ns * SETTLE_KEEP:g}",
            settle_step_ns=f"{settle_ns / SETTLE_STEPS:g}")
        (folder / "settle.sp").write_text(text)
        raw = folder / "settle.raw"
        if raw.exists():
            raw.unlink()
        result = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=folder, capture_output=True, text=True,
                                check=False, env=dict(os.environ, OMP_NUM_THREADS="1"))
        deck = spice.Deck(f"second/{bench.point.name}/{bench.corner.name}/settle", text, [], [])
        if result.returncode != 0:
            raise ApcornerError(f"{deck.name}: ngspice exited with {result.returncode}")
        spice.parse_output(result.stdout + "\n" + result.stderr, deck)
        if not raw.is_file():
            raise ApcornerError(f"{deck.name}: no raw file written")
        voltages = last_point(raw)
        output = f"v({bench.output.lower()})"
        if output not in voltages or not (bench.near(voltages[output], 0) or bench.near(voltages[output], 1)):
            raise ApcornerError(f"{deck.name}: {bench.output} did not settle at a rail")
        nodes = [(name[2:-1], f"{value:.9g}") for name, value in voltages.items()
                 if name.startswith("v(x1.") and "#" not in name]
        return nodes + [(bench.output, f"{voltages[output]:.9g}")]


class Bench:
    """Decks and runs of one point at one corner and one history, with the start that its cell, corner and
    state need.

    After the history the write pulse's rising CLK edge writes the state, and the probe's edges
    come at least HISTORY_PS after it. A subclass draws the stimulus and judges its measures.
    """

    data_pin = None
    ties = ()
    histories = (STILL,)

    def __init__(self, runner, point, corner, folder, starts, settle_ns=None, history=STILL):
        if history not in self.histories:
            raise ApcornerError(f"{point.name}: the {point.kind} deck has no {history!r} history")
        self.history = history
        self.runner = runner
        self.point = point
        self.corner = corner
        self.supply = corner.voltage
        self.folder = Path(folder)
        self.starts = starts
        self.netlist = self.folder / f"{point.cell}.sp"
        self.model = kit.model_path(corner.process)
        self.state = f"{self.data_pin}={self.data_first}"
        known = SETTLE_NS.get((point.cell, corner.name, self.state), 0)
        self.settle_ns = known if settle_ns is None else settle_ns
        self.start = None
        self.relaxed = None
        self.probes = 0
        self.write = WRITE_PS if history == STILL else toggled_history(self.data_first, self.supply)[2]
        self.earliest = self.write + EDGE_PS + HISTORY_PS
        self.clock_ramp = ramp_ps(point.clock_slew if point.kind != "pulse" else point.slew)

    @property
    def started_from(self):
        return f"{self.settle_ns:g} ns settle" if self.settle_ns else "operating point"

    def fields(self):
        return dict(cell=self.point.cell, ports=ports(self.point.cell), corner=self.corner.name,
                    temperature=f"{self.corner.temperature:g}", supply=f"{self.supply:g}", model=self.model.name,
                    netlist=self.netlist.name, output=self.output, data_pin=self.data_pin, load=f"{LOAD_FF:g}",
                    ties=[(name, f"{level * self.supply:g}") for name, level in self.ties])

    def clock_history(self):
        """CLK low from the start, or through the toggled history's cycles, then the pulse that writes the state."""
        supply, write = self.supply, self.write
        start = [(0, 0.0)] if self.history == STILL else toggled_history(self.data_first, supply)[0]
        return start + [(write, 0.0), (write + EDGE_PS, supply), (write + EDGE_PS + WRITE_HIGH_PS, supply),
                        (write + 2 * EDGE_PS + WRITE_HIGH_PS, 0.0)]

    def data_history(self):
        """The data pin at its first level from the start, or the toggled history's levels."""
        if self.history == STILL:
            return [(0, self.data_first * self.supply)]
        return toggled_history(self.data_first, self.supply)[1]

    def render(self, stage, clock, data, t, **extra):
        return ENVIRONMENT.get_template("probe.sp.j2").render(
            **self.fields(), kind=self.point.kind, stage=stage, pin=self.point.pin, edge=self.point.edge,
            slew=f"{self.point.slew:g}", clock_slew=f"{self.point.clock_slew or 0:g}", case=self.point.case,
            gate=self.point.cell == GATE, clock=pwl(clock), data=pwl(data), start=self.start or [],
            guess=self.guess(),
            step=f"{self.point.step(self.corner.name):g}", half=f"{self.supply / 2:.6g}", history=self.history,
            cycles=TOGGLE_CYCLES,
            t={key: f"{value:.4f}" for key, value in t.items()}, **extra)

    def guess(self):
        """(node, level) pairs that steer the operating point to the written state, or none."""
        return []

    def begin(self):
        if self.settle_ns and self.start is None:
            self.start = self.starts.nodes(self, self.settle_ns)

    def run(self, name, text, measures, may_fail=()):
        """The measures of one deck; the output must hold its old level from the write to the probe."""
        history = "" if self.history == STILL else f"{self.history}/"
        deck = spice.Deck(f"second/{self.point.name}/{self.corner.name}/{history}{name}", text,
                          [self.netlist, self.model], list(measures), may_fail=list(may_fail))
        outcome = self.runner.run(deck)
        self.probes += 1
        values = dict(outcome.values)
        needed = [item for item in measures if item not in may_fail]
        found = read(values, needed, deck.name)
        for item in may_fail:
            if item in values:
                found[item] = number(values[item], f"{deck.name}: measure {item}")
        if not all(self.near(found[item], self.old_output) for item in ("written", "old_min", "old_max")):
            raise ApcornerError(f"{deck.name}: {self.output} did not hold its old level before the probe "
                                f"({found['old_min']:.4g} to {found['old_max']:.4g} V)")
        return found

    def near(self, value, level):
        return abs(value - level * self.supply) < SETTLED_SHARE * self.supply

    def level(self, share_of_swing, level_to):
        """The voltage share_of_swing of the way to the rail of level_to."""
        return (share_of_swing if level_to else 1 - share_of_swing) * self.supply

    def passes(self, x):
        self.begin()
        if self.relaxed is None:
            self.relaxed = self.measure_relaxed()
        return self.probe(x)


class EdgeBench(Bench):
    """Setup and hold: one CLK edge after the write, which takes the output from its old level to its new one."""

    histories = HISTORIES

    def __init__(self, runner, point, corner, folder, starts, settle_ns=None, history=STILL):
        self.data_pin = point.pin
        self.data_ramp = ramp_ps(point.slew)
        super().__init__(runner, point, corner, folder, starts, settle_ns, history)

    def measure_relaxed(self):
        """Delay from CLK's half swing to the output's half swing and to 90% of its swing, in ps."""
        t = self.times(None)
        clock, data = self.stimulus(None, t["stop"])
        values = self.run("relaxed", self.render("relaxed", clock, data, t, separation="",
                                                 output_edge=self.output_edge,
                                                 reach_level=f"{self.level(0.9, self.new_output):.6g}"),
                          ["written", "old_min", "old_max", "delay", "reach", "final"])
        if not self.near(values["final"], self.new_output):
            raise ApcornerError(f"{self.point.name}: the relaxed probe's {self.output} never settled")
        delay, reach = values["delay"] * 1e12, values["reach"] * 1e12
        if not 0 < delay < reach:
            raise ApcornerError(f"{self.point.name}: relaxed delay {delay:.4g} ps and reach {reach:.4g} ps are "
                                f"out of order")
        return {"delay": delay, "reach": reach}

    @property
    def output_edge(self):
        return "rise" if self.new_output else "fall"

    def probe(self, separation):
        """The pass test of the arc's class at one separation."""
        strobe = self.clock_mid + (1 + PUSHOUT) * self.relaxed["delay"]
        held_from = self.clock_mid + (1 + PUSHOUT) * self.relaxed["reach"]
        t = self.times(separation, strobe, held_from)
        clock, data = self.stimulus(separation, t["stop"])
        values = self.run(f"{separation:.4f}", self.render("probe", clock, data, {**t, "strobe": strobe,
                                                                                   "held_from": held_from},
                                                           separation=f"{separation:.4f}"),
                          ["written", "old_min", "old_max", "strobe", "held_min", "held_max"])
        half = self.supply / 2
        on_time = values["strobe"] >= half if self.new_output else values["strobe"] <= half
        if self.point.cell == GATE:
            held = values["held_min"] > FULL_SWING_SHARE * self.supply
        else:
            held = self.near(values["held_min"], self.new_output) and self.near(values["held_max"], self.new_output)
        return on_time and held


class SetupBench(EdgeBench):
    """Setup: the data moves to its new level separation ps before CLK's half swing and stays there."""

    def __init__(self, runner, point, corner, folder, starts, settle_ns=None, history=STILL):
        # QN is the inverse of D, and GCLK pulses once the enable is captured
        new = 1 if point.edge == "rise" else 0
        self.data_first = 1 - new
        if point.cell == FLOP:
            self.output, self.old_output, self.new_output = "QN", new, 1 - new
        else:
            self.output, self.old_output, self.new_output = "GCLK", 0, 1
            self.ties = (("SE", 0),)
        super().__init__(runner, point, corner, folder, starts, settle_ns, history)
        self.clock_mid = self.earliest + self.data_ramp + GAP_PS + self.clock_ramp / 2
        self.relaxed_separation = self.data_ramp / 2 + GAP_PS + self.clock_ramp / 2

    def moved(self, separation):
        moved = self.clock_mid - separation - self.data_ramp / 2
        if moved < self.earliest:
            raise ApcornerError(f"{self.point.name}: separation {separation} ps moves {self.point.pin} "
                                f"within {HISTORY_PS} ps of the writing edge")
        return moved

    def stimulus(self, separation, stop):
        separation = self.relaxed_separation if separation is None else separation
        supply = self.supply
        old, new = self.data_first * supply, (1 - self.data_first) * supply
        moved = self.moved(separation)
        clock_start = self.clock_mid - self.clock_ramp / 2
        clock = self.clock_history() + [(clock_start, 0.0), (clock_start + self.clock_ramp, supply), (stop, supply)]
        data = self.data_history() + [(moved, old), (moved + self.data_ramp, new),
                                      (max(stop, moved + self.data_ramp + 1), new)]
        return clock, data

    def times(self, separation, strobe=None, held_from=None):
        relaxed = separation is None
        moved = self.moved(self.relaxed_separation if relaxed else separation)
        clock_start = self.clock_mid - self.clock_ramp / 2
        if relaxed:
            end = self.clock_mid + self.clock_ramp / 2 + RELAXED_TAIL_PS
        else:
            end = max(strobe, held_from, self.clock_mid + self.clock_ramp / 2, moved + self.data_ramp) + TAIL_PS
        # the flop's output must take the old state; the gate's must stay low through the first pulse
        written = self.write + WRITE_HIGH_PS if self.point.cell == FLOP else self.write
        return {"written": written, "before": min(moved, clock_start) - 1, "probe_start": clock_start,
                "end": end, "stop": end + 1}


class HoldBench(EdgeBench):
    """Hold: the data is set up SET_UP_PS before CLK and moves away separation ps after CLK's half swing.

    The separation is the data's half swing less CLK's, so a later move is a larger value.
    """

    def __init__(self, runner, point, corner, folder, starts, settle_ns=None, history=STILL):
        if point.cell != FLOP:
            raise ApcornerError(f"{point.name}: the hold deck is written for {FLOP}")
        self.captured = 1 if point.edge == "fall" else 0
        self.data_first = 1 - self.captured
        self.output, self.old_output, self.new_output = "QN", self.captured, 1 - self.captured
        super().__init__(runner, point, corner, folder, starts, settle_ns, history)
        self.set_end = self.earliest + self.data_ramp
        self.clock_mid = self.set_end + SET_UP_PS + self.clock_ramp / 2

    def moved(self, separation):
        moved = self.clock_mid + separation - self.data_ramp / 2
        if moved <= self.set_end:
            raise ApcornerError(f"{self.point.name}: separation {separation} ps moves {self.point.pin} back before "
                                f"its set-up edge has ended")
        return moved

    def stimulus(self, separation, stop):
        supply = self.supply
        first, captured = self.data_first * supply, self.captured * supply
        clock_start = self.clock_mid - self.clock_ramp / 2
        clock = self.clock_history() + [(clock_start, 0.0), (clock_start + self.clock_ramp, supply), (stop, supply)]
        data = self.data_history() + [(self.earliest, first), (self.set_end, captured)]
        if separation is not None:
            moved = self.moved(separation)
            data += [(moved, captured), (moved + self.data_ramp, first)]
        data.append((max(stop, data[-1][0] + 1), data[-1][1]))
        return clock, data

    def times(self, separation, strobe=None, held_from=None):
        clock_start = self.clock_mid - self.clock_ramp / 2
        if separation is None:
            end = self.clock_mid + self.clock_ramp / 2 + RELAXED_TAIL_PS
        else:
            moved_end = self.moved(separation) + self.data_ramp
            end = max(strobe, held_from, self.clock_mid + self.clock_ramp / 2, moved_end) + HOLD_TAIL_PS
        return {"written": self.write + WRITE_HIGH_PS, "before": clock_start - 1, "probe_start": clock_start,
                "end": end, "stop": end + 1}


class PulseBench(Bench):
    """The flop's high pulse: its leading edge captures the case's data value, the next edge the old value."""

    data_pin = "D"

    def __init__(self, runner, point, corner, folder, starts, settle_ns=None, history=STILL):
        if point.cell != FLOP or point.edge != "rise" or point.case not in ("D=0", "D=1"):
            raise ApcornerError(f"{point.name}: the pulse deck is written for the high pulse of {FLOP} in a D case")
        self.captured = int(point.case[-1])
        self.data_first = 1 - self.captured
        self.output, self.old_output, self.lead_output = "QN", self.captured, 1 - self.captured
        super().__init__(runner, point, corner, folder, starts, settle_ns, history)
        self.lead_start = self.earliest + EDGE_PS + GAP_PS
        self.lead_mid = self.lead_start + self.clock_ramp / 2

    def layout(self, width):
        """Both stimuli and the start and half swing of the next edge for one pulse width."""
        supply = self.supply
        shape = pulse_shape(self.lead_start, self.clock_ramp, width, supply)
        back = shape[-1][0] + GAP_PS
        next_start = back + EDGE_PS + GAP_PS
        first, captured = self.data_first * supply, self.captured * supply
        clock = self.clock_history() + shape + [(next_start, 0.0), (next_start + self.clock_ramp, supply)]
        data = [(0, first), (self.earliest, first), (self.earliest + EDGE_PS, captured), (back, captured),
                (back + EDGE_PS, first)]
        return clock, data, next_start, next_start + self.clock_ramp / 2

    def guess(self):
        # From its own operating point the flop with D high stores a 0, which the write pulse of the D=0 case
        # flips; the stack node between M8 and M9 then remembers the flip for nanoseconds and narrows the limit,
        # so the slave's two nodes are steered to the bit that the flop has held all along.
        bit = self.data_first
        return [(f"x1.{node}", f"{(level if bit else 1 - level) * self.supply:g}") for node, level in SLAVE_NODES]

    @staticmethod
    def closed(points, stop):
        return points + [(max(stop, points[-1][0] + 1), points[-1][1])]

    def measure_relaxed(self):
        """Delays of the pulse's own edge and of the next edge at a wide pulse, to half swing and to 90%, in ps."""
        clock, data, next_start, _ = self.layout(RELAXED_WIDTH_PS)
        end = next_start + self.clock_ramp + RELAXED_TAIL_PS
        t = {"written": self.write + WRITE_HIGH_PS, "before": self.lead_start - 1, "lead_start": self.lead_start,
             "next_start": next_start, "end": end, "stop": end + 1}
        lead_edge = "rise" if self.lead_output else "fall"
        next_edge = "rise" if self.old_output else "fall"
        text = self.render("relaxed", self.closed(clock, t["stop"]), self.closed(data, t["stop"]), t,
                           width=f"{RELAXED_WIDTH_PS:g}", lead_edge=lead_edge, next_edge=next_edge,
                           lead_level=f"{self.level(0.9, self.lead_output):.6g}",
                           next_level=f"{self.level(0.9, self.old_output):.6g}")
        values = self.run("relaxed", text, ["written", "old_min", "old_max", "lead_delay", "lead_reach",
                                            "next_delay", "next_reach", "final"])
        if not self.near(values["final"], self.old_output):
            raise ApcornerError(f"{self.point.name}: the relaxed probe's {self.output} never settled")
        figures = {}
        for edge in ("lead", "next"):
            delay, reach = values[f"{edge}_delay"] * 1e12, values[f"{edge}_reach"] * 1e12
            if not 0 < delay < reach:
                raise ApcornerError(f"{self.point.name}: relaxed {edge} delay {delay:.4g} ps and reach "
                                    f"{reach:.4g} ps are out of order")
            figures[edge] = {"delay": delay, "reach": reach}
        return figures

    def probe(self, width):
        """The flop's pulse test: the pulse's own edge at half swing at most PUSHOUT late, the value kept until
        the next edge, and the next edge at half swing at most PUSHOUT late and kept.

        Each window opens one relaxed reach after its edge's strobe, and not before the clock edge has ended,
        so it judges retention and not the output's approach to its rail.
        """
        lead, after = self.relaxed["lead"], self.relaxed["next"]
        clock, data, next_start, next_mid = self.layout(width)
        lead_strobe = self.lead_mid + (1 + PUSHOUT) * lead["delay"]
        next_strobe = next_mid + (1 + PUSHOUT) * after["delay"]
        pulse_end = pulse_shape(self.lead_start, self.clock_ramp, width, self.supply)[-1][0]
        t = {"written": self.write + WRITE_HIGH_PS, "before": self.lead_start - 1, "lead": lead_strobe,
             "held_from": max(lead_strobe + lead["reach"], pulse_end), "held_to": next_start - 1,
             "next": next_strobe, "final_from": max(next_strobe + after["reach"], next_start + self.clock_ramp)}
        if t["held_from"] >= t["held_to"]:
            raise ApcornerError(f"{self.point.name}: the held window after a {width} ps pulse is empty")
        t["end"] = max(t["final_from"], next_start + self.clock_ramp) + TAIL_PS
        t["stop"] = t["end"] + 1
        text = self.render("probe", self.closed(clock, t["stop"]), self.closed(data, t["stop"]), t,
                           width=f"{width:.4f}")
        values = self.run(f"{width:.4f}", text, ["written", "old_min", "old_max", "lead", "held_min", "held_max",
                                                 "next", "final_min", "final_max"])
        half = self.supply / 2
        return (past_half(values["lead"], self.lead_output, half)
                and self.near(values["held_min"], self.lead_output) and self.near(values["held_max"], self.lead_output)
                and past_half(values["next"], self.old_output, half)
                and self.near(values["final_min"], self.old_output) and self.near(values["final_max"], self.old_output))


class GatePulseBench(Bench):
    """The clock gate's high pulse with ENA high: a full-swing GCLK pulse at least 90% as wide at half swing."""

    data_pin = "ENA"
    data_first = 1
    ties = (("SE", 0),)
    output = "GCLK"
    old_output = 0

    def __init__(self, runner, point, corner, folder, starts, settle_ns=None, history=STILL):
        if point.cell != GATE or point.edge != "rise":
            raise ApcornerError(f"{point.name}: the gate pulse deck is written for the high pulse of {GATE}")
        super().__init__(runner, point, corner, folder, starts, settle_ns, history)
        self.lead_start = self.earliest

    def measure_relaxed(self):
        return {}

    def probe(self, width):
        supply = self.supply
        shape = pulse_shape(self.lead_start, self.clock_ramp, width, supply)
        end = shape[-1][0] + GATE_LOW_PS
        t = {"written": self.write + 2 * EDGE_PS + WRITE_HIGH_PS + GATE_LOW_PS, "before": self.lead_start - 1,
             "lead_start": self.lead_start, "end": end, "stop": end + 1}
        clock = self.clock_history() + shape + [(t["stop"], 0.0)]
        data = [(0, supply), (t["stop"], supply)]
        text = self.render("probe", clock, data, t, width=f"{width:.4f}")
        values = self.run(f"{width:.4f}", text, ["written", "old_min", "old_max", "peak", "width"],
                          may_fail=("width",))
        if not values["peak"] > FULL_SWING_SHARE * supply:
            return False
        if "width" not in values:
            raise ApcornerError(f"{self.point.name}: GCLK swung to {values['peak']:.4g} V at a {width} ps pulse, "
                                f"but its width was not measured")
        return round(values["width"] * 1e12, 6) >= round(FULL_SWING_SHARE * width, 6)


def past_half(value, level, half):
    return value >= half if level else value <= half


def bench(runner, point, corner, folder, starts, settle_ns=None, history=STILL):
    if point.kind == "setup":
        kind = SetupBench
    elif point.kind == "hold":
        kind = HoldBench
    elif point.cell == GATE:
        kind = GatePulseBench
    else:
        kind = PulseBench
    return kind(runner, point, corner, folder, starts, settle_ns, history)


# one point

def simulate(point, centre, context, leading=STILL):
    """The second simulation's bisection of one point from a bracket around centre.

    A setup or hold point is bisected after both histories, leading first (both_histories),
    and a pulse-width point after the still history only.
    """
    started = time.monotonic()
    names = (STILL,) if point.kind == "pulse" else HISTORIES
    made = {name: bench(context["runner"], point, context["corner"], context["folder"], context["starts"],
                        history=name) for name in names}
    low, high = bracket(centre)
    if point.kind == "pulse":
        found, histories = bisect(made[STILL].passes, low, high, floor=WIDTH_FLOOR_PS), None
    else:
        found, histories = both_histories({name: item.passes for name, item in made.items()}, leading, low, high)
    figures = {"value": found.value, "failing": found.failing, "probes": sum(item.probes for item in made.values()),
               "widenings": found.widenings, "start": made[STILL].started_from, "doubled_settle": None,
               "histories": histories}
    if made[STILL].settle_ns:
        # the settle's drift is close to logarithmic in time, so the bracket must hold with it doubled
        doubled = {name: bench(context["runner"], point, context["corner"], context["folder"], context["starts"],
                               settle_ns=2 * item.settle_ns, history=name) for name, item in made.items()}
        setter = histories["set_by"] if histories else STILL
        kept = (all(item.passes(found.value) for item in doubled.values())
                and (math.isnan(found.failing) or not doubled[setter].passes(found.failing)))
        figures["doubled_settle"] = {"settle_ns": doubled[STILL].settle_ns, "keeps_the_bracket": kept,
                                     "probes": sum(item.probes for item in doubled.values())}
        figures["probes"] += figures["doubled_settle"]["probes"]
    figures["seconds"] = round(time.monotonic() - started, 1)
    return figures


@dataclass
class Result:
    point: Point
    written: float
    rows: list
    figures: dict
    centre: float

    @property
    def left_out(self):
        return not self.rows

    @property
    def verdict(self):
        if self.left_out:
            return "left out"
        settle = self.figures["doubled_settle"]
        if settle is not None and not settle["keeps_the_bracket"]:
            return "misses"
        return "agrees" if all(row.agrees for row in self.rows) else "misses"


def points_of(cells=CELLS):
    """The points of the named cells, in the order of POINTS."""
    unknown = sorted(set(cells) - set(CELLS))
    if unknown or not cells:
        raise ApcornerError(f"the second simulation has points of {', '.join(CELLS)} only, not of "
                            f"{', '.join(unknown) or 'no cell'}")
    return [point for point in POINTS if point.cell in cells]


def plan(build, corner_name, left_out, cells=CELLS):
    """Every point's table values, bracket centre and leading history, read before any run, so a missing input
    fails first."""
    planned = []
    for point in points_of(cells):
        written = written_value(build, corner_name, point, left_out)
        leading = STILL if point.kind == "pulse" else leading_history(build, corner_name, point)
        if written is None:
            planned.append((point, None, None, left_out_centre(build, corner_name, point), leading))
            continue
        cases = stored_cases(build, corner_name, point) if point.case else None
        planned.append((point, written, cases, cases[point.case] if cases else written, leading))
    return planned


def rows_of(point, written, cases, value):
    if written is None:
        return []
    if cases is None:
        return [Row("written table", written, value)]
    return pulse_rows(written, cases, point.case, value)


def run(corner_name, build, out, workers, simulate_point=None, left_out_path=liberty.LEFT_OUT, cells=CELLS):
    """Every point of one corner and the named cells; the results and the run's figures."""
    lib_header = header.read(kit.header_path(kit.flavour(FLOP)))
    corner = corners.get(corner_name, lib_header.nom_voltage)
    left_out = liberty.read_left_out(Path(left_out_path))
    planned = plan(build, corner.name, left_out, cells)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    folder = out / "work"
    folder.mkdir(exist_ok=True)
    for cell in CELLS:
        (folder / f"{cell}.sp").write_text(kit.extract(cell))
    runner = spice.Runner(build, kit.osdi_path(), workers=workers, label="second")
    context = {"runner": runner, "corner": corner, "folder": folder, "starts": Starts(folder)}
    simulate_point = simulate_point or simulate

    started = time.monotonic()

    def one(item):
        point, written, cases, centre, leading = item
        figures = simulate_point(point, centre, context, leading)
        return Result(point, written, rows_of(point, written, cases, figures["value"]), figures, centre)

    # the pulse points take the longest, so they start first; the results keep the order of POINTS
    order = sorted(range(len(planned)), key=lambda index: planned[index][0].kind != "pulse")
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        found = dict(zip(order, pool.map(one, [planned[index] for index in order])))
    results = [found[index] for index in range(len(planned))]
    seconds = time.monotonic() - started
    totals = {"probes": sum(result.figures["probes"] for result in results), "simulated": runner.runs,
              "settles": context["starts"].runs, "seconds": round(seconds, 1), "workers": workers,
              "cells": [cell for cell in CELLS if cell in cells]}
    return corner, results, totals


# report

def figure(value, digits=2):
    return "" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}f}"


def history_note(histories):
    """Which history set the value and what the other one showed, in a few words."""
    if histories is None:
        return "still only"
    first = histories["first"]
    other = next(name for name in HISTORIES if name != first)
    if histories["set_by"] == first:
        return f"{first} sets it, {other} passes there"
    return f"{other} sets it, failing at {first}'s passing end {histories[first]['passing']:.3f} ps"


def line(result):
    """One printed line a point."""
    figures = result.figures
    head = f"{result.point.name}: second {figures['value']:.3f} ps ({history_note(figures['histories'])})"
    if result.left_out:
        return f"{head}, table left out; {figures['probes']} probes, {figures['seconds']:.1f} s"
    compared = ", ".join(f"{row.against} {row.table:.3f} ps ({row.difference:+.3f})" for row in result.rows)
    return f"{head}, {compared}; {figures['probes']} probes, {figures['seconds']:.1f} s: {result.verdict}"


def steps_sentence():
    return ", ".join(f"{name} {step:g} ps" for name, step in REFERENCE_STEPS_PS.items())


def report(corner, results, totals, build, run_name, today):
    lines = [
        "<!-- generated by python -m apcorner.second from its own ngspice runs; do not edit -->",
        f"# Second simulation at {corner.name}",
        "",
        f"Run: {run_name}, {today.isoformat()}. The command read "
        + ", ".join(f"`{library_path(build, corner.name, cell)}`" for cell in totals.get("cells", CELLS))
        + " and, for the leading histories"
        + (" and the stored pulse-width cases" if FLOP in totals.get("cells", CELLS) else "")
        + f", the results records in `{record_path(build, corner.name, FLOP).parent}`"
        + (f". Only the points of {', '.join(totals['cells'])} were run"
           if list(totals.get("cells", CELLS)) != list(CELLS) else "")
        + f". Each point was bisected with the decks of `templates/second` "
        f"at its probe class's largest step ({steps_sentence()}), or at its own reference step where the step study "
        f"holds the same point at this corner (see the step column), until its bracket was narrower than "
        f"{STOP_PS:g} ps, in "
        f"{corner.process.upper()} at {corner.voltage:g} V and {corner.temperature:g} C with a {LOAD_FF:g} fF load. "
        f"A setup or hold point was judged after two histories of its data pin before the write pulse: still, held "
        f"at its first level from the operating point, and toggled, at its other and its first level in turn over "
        f"{TOGGLE_CYCLES} clock cycles of {TOGGLE_PERIOD_PS:g} ps. The history that the results record names as "
        f"leading at the point was bisected first and the other probed at its passing end, then bisected upward "
        f"where it failed there, so the value is the least separation that passes after both (history column). "
        f"The table must lie between {UNDER_PS:g} ps under and {OVER_PS:g} ps over that value.",
        "",
        f"The {len(results)} points took {totals['probes']} probes ({totals['simulated']} simulated, "
        f"{totals['probes'] - totals['simulated']} from the cache) and {totals['settles']} settle runs in "
        f"{totals['seconds']:.1f} s with {totals['workers']} workers.",
        "",
        "| point | step (ps) | start | history | compared with | table (ps) | second simulation (ps) | "
        "failing end (ps) | difference (ps) | probes | seconds | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        figures = result.figures
        common = (f"{result.point.step(corner.name):g} | {figures['start']} | {history_note(figures['histories'])}",
                  f"{figures['value']:.3f}",
                  figure(figures["failing"], 3))
        tail = f"{figures['probes']} | {figures['seconds']:.1f}"
        if result.left_out:
            lines.append(f"| {result.point.name} | {common[0]} | left out of the library | | {common[1]} | "
                         f"{common[2]} | | {tail} | left out |")
        for row in result.rows:
            lines.append(f"| {result.point.name} | {common[0]} | {row.against} | {row.table:.3f} | {common[1]} | "
                         f"{common[2]} | {row.difference:+.3f} | {tail} | "
                         f"{'agrees' if row.agrees else 'misses'} |")
    left = [result for result in results if result.left_out]
    if left:
        lines += ["", "A table that `left_out.toml` leaves out of the library is not compared. Its bracket was "
                      "centred on the results record's value where the record holds it: "
                      + ", ".join(f"{result.point.name} at {result.centre:.2f} ps" for result in left) + "."]
    for result in results:
        if result.point.case and len(result.rows) == 1:
            lines += ["", f"At {result.point.name} the written value ({result.written:.3f} ps) is another data "
                          f"case's, so only the stored {result.point.case} case is compared."]
    for result in results:
        settle = result.figures["doubled_settle"]
        if settle is None:
            continue
        kept = "keeps" if settle["keeps_the_bracket"] else "does not keep"
        lines += ["", f"{result.point.name} starts from the last point of a {result.figures['start']}. With it doubled to "
                      f"{settle['settle_ns']:g} ns, the probes at {result.figures['value']:.3f} and "
                      f"{figure(result.figures['failing'], 3)} ps show that it {kept} the bracket."]
    return "\n".join(lines) + "\n"


def record(corner, results, totals, build, run_name):
    return {
        "corner": corner.name, "run": run_name, "steps_ps": dict(REFERENCE_STEPS_PS), "stop_ps": STOP_PS,
        "under_ps": UNDER_PS, "over_ps": OVER_PS,
        **totals, "libraries": [str(library_path(build, corner.name, cell)) for cell in totals.get("cells", CELLS)],
        "points": [{
            "cell": result.point.cell, "pin": result.point.pin, "timing_type": result.point.timing_type,
            "table": result.point.table, "slew": result.point.slew, "clock_slew": result.point.clock_slew,
            "case": result.point.case, "step_ps": result.point.step(corner.name), "written_ps": result.written,
            "centre_ps": result.centre,
            "second_ps": result.figures["value"],
            "failing_ps": None if math.isnan(result.figures["failing"]) else result.figures["failing"],
            "comparisons": [{"against": row.against, "table_ps": row.table, "difference_ps": round(row.difference, 4),
                             "agrees": row.agrees} for row in result.rows],
            "verdict": result.verdict, "probes": result.figures["probes"], "widenings": result.figures["widenings"],
            "seconds": result.figures["seconds"], "start": result.figures["start"],
            "doubled_settle": result.figures["doubled_settle"], "histories": result.figures["histories"]}
            for result in results],
    }


def main(argv=None, simulate_point=None):
    parser = argparse.ArgumentParser(prog="python -m apcorner.second")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", default="build", help="the build folder with the libraries, records and cache")
    parser.add_argument("-o", "--out", default=None, help="the report's folder (default BUILD/second/CORNER)")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--run", default="python -m apcorner.second", help="the run's name for the report")
    parser.add_argument("--left-out", default=str(liberty.LEFT_OUT), help="the list of tables left out of the libraries")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="run the points of these cells only")
    args = parser.parse_args(argv)
    out = Path(args.out or Path(args.build) / "second" / args.corner)
    try:
        corner, results, totals = run(args.corner, args.build, out, args.jobs, simulate_point, args.left_out,
                                      args.cells)
        text = report(corner, results, totals, args.build, args.run, datetime.date.today())
    except ApcornerError as error:
        print(f"second: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("second: error: the run stopped on the exception above", file=sys.stderr)
        return 2
    (out / "second.md").write_text(text)
    (out / "second.json").write_text(json.dumps(record(corner, results, totals, args.build, args.run), indent=1)
                                     + "\n")
    for result in results:
        print(line(result))
    missed = [result for result in results if result.verdict == "misses"]
    print(f"second: {len(results)} points at {corner.name}, {len(missed)} missed, {totals['probes']} probes in "
          f"{totals['seconds']:.1f} s")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
