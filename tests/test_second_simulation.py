"""Second simulation of the setup tables, with a deck, start and bisection of its own."""

import math
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import pytest
from liberty.parser import parse_liberty

from apcorner import kit, liberty, spice
from apcorner.errors import ApcornerError
from apcorner.second import agrees

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SAMPLES = ROOT / "samples"

FLOP = "DFFHQNx1_ASAP7_75t_R"
GATE = "ICGx1_ASAP7_75t_R"
CORNERS = {"tt": ("TT", 0.70, 25.0), "wcs_cold": ("SS", 0.63, -40.0)}
LOAD_FF = 0.72

# stimulus times in ps
POWER_UP_PS = 20
WRITE_PS = 50
EDGE_PS = 10
WRITE_HIGH_PS = 200
HISTORY_PS = 1000
GAP_PS = 150
TAIL_PS = 100
RELAXED_TAIL_PS = 400
STEP_PS = 0.25

# ICGx1 at wcs_cold finds no operating point with every input low, so its probes start
# from the last point of a settle run. Stack nodes in its gating logic charge only by
# leakage, with time constants near 10 us at -40 C. A settle of a few nanoseconds passes
# a doubling check yet leaves the setup about 0.6 ps short, so the settle is 50 us long.
SETTLE_NS = {(GATE, "wcs_cold"): 50000}
SETTLE_KEEP = 0.9999
SETTLE_STEPS = 1000

STOP_PS = 0.05
HALF_WIDTH_PS = 3.2
MAX_WIDENINGS = 6
PUSHOUT = 0.10
SETTLED_SHARE = 0.10
WORKERS = 2

# tables that missed this comparison and are left out of the written library
LEFT_OUT = liberty.read_left_out()

ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)), undefined=jinja2.StrictUndefined,
                                 trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


# comparison
def test_over_by_the_table_bracket_and_the_deck_difference_passes():
    assert agrees(12.0 + 0.24 + 0.05, 12.0)


def test_half_a_picosecond_over_fails():
    assert not agrees(12.0 + 0.5, 12.0)


def test_under_by_more_than_the_limit_fails():
    assert not agrees(12.0 - 0.2, 12.0)


@pytest.mark.parametrize("second", [-46.05, 1.35, 32.9, 143.95])
def test_both_limits_are_inclusive(second):
    assert agrees(second - 0.15, second)
    assert agrees(second + 0.35, second)
    assert not agrees(second - 0.16, second)
    assert not agrees(second + 0.36, second)


@pytest.mark.parametrize("table, second", [(None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.nan),
                                           ("1.0", 1.0), (1.0, math.inf)],
                         ids=["table_none", "second_none", "table_nan", "second_nan", "text", "infinite"])
def test_missing_value_fails(table, second):
    with pytest.raises(ApcornerError, match="not a number"):
        agrees(table, second)


# grid points
@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    edge: str
    slew: float
    clock_slew: float

    @property
    def pin(self):
        return "D" if self.cell == FLOP else "ENA"

    @property
    def name(self):
        return f"{self.cell}/{self.corner}/{self.pin}-{self.edge}/s{self.slew:g}/r{self.clock_slew:g}"

    @property
    def key(self):
        """The table's key in the list of left-out tables."""
        return (self.cell, self.corner, self.pin, "setup_rising", f"{self.edge}_constraint")


POINTS = [
    Point(FLOP, "tt", "rise", 40, 160),
    Point(FLOP, "tt", "rise", 160, 80),
    Point(FLOP, "tt", "fall", 80, 20),
    Point(FLOP, "tt", "fall", 5, 160),
    Point(FLOP, "wcs_cold", "rise", 40, 160),
    Point(FLOP, "wcs_cold", "rise", 160, 80),
    Point(FLOP, "wcs_cold", "fall", 80, 20),
    Point(FLOP, "wcs_cold", "fall", 5, 160),
    Point(GATE, "tt", "rise", 20, 320),
    Point(GATE, "tt", "rise", 160, 20),
    Point(GATE, "wcs_cold", "rise", 20, 320),
    Point(GATE, "wcs_cold", "rise", 160, 20),
]


def sample_path(point):
    path = SAMPLES / point.corner / f"{point.cell}.lib"
    if not path.is_file():
        raise ApcornerError(f"sample Liberty missing: {path}")
    return path


def sample_value(point):
    """The committed sample's setup_rising value at the point, which must lie on the table's own grid."""
    path = sample_path(point)
    library = parse_liberty(path.read_text())
    table = f"{point.edge}_constraint"
    for cell in library.get_groups("cell"):
        if cell.args[0].strip('"') != point.cell:
            continue
        for pin in cell.get_groups("pin"):
            if pin.args[0].strip('"') != point.pin:
                continue
            for timing in pin.get_groups("timing"):
                if str(timing["timing_type"]) != "setup_rising" or str(timing["related_pin"]).strip('"') != "CLK":
                    continue
                for group in timing.get_groups(table):
                    rows = [float(value) for value in group.get_array("index_1")[0]]
                    columns = [float(value) for value in group.get_array("index_2")[0]]
                    values = group.get_array("values")
                    return float(values[rows.index(point.slew)][columns.index(point.clock_slew)])
    raise ApcornerError(f"{path.name}: no {point.pin} setup_rising {table} against CLK")


def test_sample_values_are_read_at_the_grid_point():
    # samples/tt/DFFHQNx1_ASAP7_75t_R.lib, rise_constraint, row 40 ps, column 160 ps
    assert sample_value(Point(FLOP, "tt", "rise", 40, 160)) == pytest.approx(1.41018)
    # the tt fall table carries a refined 226.274 ps column, so lookup goes by index value
    assert sample_value(Point(FLOP, "tt", "fall", 5, 160)) == pytest.approx(-30.5831)


def test_sample_value_off_the_grid_fails():
    with pytest.raises(ValueError):
        sample_value(Point(FLOP, "tt", "rise", 30, 160))


# deck
def ramp_ps(slew):
    """Rail-to-rail time of a ramp whose 10% to 90% time is slew."""
    return slew / 0.8


def pwl(points):
    for (first, _), (second, _) in zip(points, points[1:]):
        if not second > first:
            raise ApcornerError(f"PWL times do not rise: {first} ps then {second} ps")
    return " ".join(f"{time:.4f}p {level:.6g}" for time, level in points)


def last_point(path):
    """Node voltages at the last point of an ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
    names_at = lines.index("Variables:") + 1
    names = [lines[names_at + number].split()[1] for number in range(count)]
    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    if not tokens or len(tokens) % (count + 1):
        raise ApcornerError(f"{path}: garbled values")
    values = [float(token) for token in tokens[-count:]]
    return dict(zip(names, values))


class Bench:
    """Decks and runs of one point, with the start that its cell and corner need."""

    def __init__(self, runner, point, folder, settle_ns=None):
        self.runner = runner
        self.point = point
        self.folder = Path(folder)
        self.process, self.supply, self.temperature = CORNERS[point.corner]
        self.settle_ns = SETTLE_NS.get((point.cell, point.corner), 0) if settle_ns is None else settle_ns
        self.netlist = self.folder / f"{point.cell}.sp"
        self.model = kit.model_path(self.process)
        self.start = None
        self.relaxed = None

        self.data_ramp = ramp_ps(point.slew)
        self.clock_ramp = ramp_ps(point.clock_slew)
        self.earliest = WRITE_PS + EDGE_PS + HISTORY_PS
        self.clock_mid = self.earliest + self.data_ramp + GAP_PS + self.clock_ramp / 2
        self.relaxed_separation = self.data_ramp / 2 + GAP_PS + self.clock_ramp / 2

        # QN is the inverse of D, and GCLK pulses once the enable is captured
        new = 1 if point.edge == "rise" else 0
        self.old_data = 1 - new
        if point.cell == FLOP:
            self.output, self.old_output, self.new_output = "QN", new, 1 - new
            self.ties = []
        else:
            self.output, self.old_output, self.new_output = "GCLK", 0, 1
            self.ties = [("SE", 0)]

    def render(self, stage, separation=None, t=None):
        supply = self.supply
        old, new = self.old_data * supply, (1 - self.old_data) * supply
        fields = dict(
            stage=stage, cell=self.point.cell, ports=kit.ports(self.point.cell), pin=self.point.pin,
            edge=self.point.edge, corner=self.point.corner, temperature=f"{self.temperature:g}",
            supply=f"{supply:g}", model=self.model.name, netlist=self.netlist.name, output=self.output,
            load=f"{LOAD_FF:g}", ties=[(name, f"{level * supply:g}") for name, level in self.ties])
        if stage == "settle":
            return ENVIRONMENT.get_template("second_setup.sp.j2").render(
                **fields, power_up=POWER_UP_PS, data=pwl([(0, 0.0), (POWER_UP_PS, old)]),
                settle_ns=f"{self.settle_ns:g}", keep_from_ns=f"{self.settle_ns * SETTLE_KEEP:g}",
                settle_step_ns=f"{self.settle_ns / SETTLE_STEPS:g}")

        moved = self.clock_mid - separation - self.data_ramp / 2
        if moved < self.earliest:
            raise ApcornerError(f"{self.point.name}: separation {separation} ps moves {self.point.pin} "
                                f"within {HISTORY_PS} ps of the writing edge")
        stop = t["stop"]
        clock_start = self.clock_mid - self.clock_ramp / 2
        clock = [(0, 0.0), (WRITE_PS, 0.0), (WRITE_PS + EDGE_PS, supply), (WRITE_PS + EDGE_PS + WRITE_HIGH_PS, supply),
                 (WRITE_PS + 2 * EDGE_PS + WRITE_HIGH_PS, 0.0), (clock_start, 0.0),
                 (clock_start + self.clock_ramp, supply), (stop, supply)]
        data = [(0, old), (moved, old), (moved + self.data_ramp, new), (max(stop, moved + self.data_ramp + 1), new)]
        return ENVIRONMENT.get_template("second_setup.sp.j2").render(
            **fields, separation=f"{separation:.4f}", slew=f"{self.point.slew:g}",
            clock_slew=f"{self.point.clock_slew:g}", clock=pwl(clock), data=pwl(data), start=self.start or [],
            step=STEP_PS, half=f"{supply / 2:.6g}", t={key: f"{value:.4f}" for key, value in t.items()},
            output_edge="rise" if self.new_output else "fall",
            reach_level=f"{(0.9 if self.new_output else 0.1) * supply:.6g}")

    def settle(self):
        """Every node of the cell at the end of a settle from a supply ramp with the inputs held."""
        folder = self.folder / f"settle_{self.point.cell}_{self.point.corner}_{self.settle_ns:g}ns"
        folder.mkdir(parents=True, exist_ok=True)
        for path in (self.netlist, self.model, kit.osdi_path()):
            link = folder / Path(path).name
            if not link.exists():
                link.symlink_to(Path(path).resolve())
        (folder / ".spiceinit").write_text(spice.spiceinit(kit.osdi_path()))
        text = self.render("settle")
        (folder / "settle.sp").write_text(text)
        raw = folder / "settle.raw"
        if raw.exists():
            raw.unlink()
        result = subprocess.run(["ngspice", "-b", "settle.sp"], cwd=folder, capture_output=True, text=True,
                                check=False, env=dict(os.environ, OMP_NUM_THREADS="1"))
        deck = spice.Deck(f"second/{self.point.name}/settle", text, [], [])
        if result.returncode != 0:
            raise ApcornerError(f"{deck.name}: ngspice exited with {result.returncode}")
        spice.parse_output(result.stdout + "\n" + result.stderr, deck)
        if not raw.is_file():
            raise ApcornerError(f"{deck.name}: no raw file written")
        voltages = last_point(raw)
        nodes = [(name[2:-1], f"{value:.9g}") for name, value in voltages.items()
                 if name.startswith("v(x1.") and "#" not in name]
        output = f"v({self.output.lower()})"
        if output not in voltages or not self.near(voltages[output], self.old_output):
            raise ApcornerError(f"{deck.name}: {self.output} did not settle at its old level")
        return nodes + [(self.output, f"{voltages[output]:.9g}")]

    def times(self, separation, end):
        moved = self.clock_mid - separation - self.data_ramp / 2
        before = min(moved, self.clock_mid - self.clock_ramp / 2) - 1
        # the flop's output must take the old state; the gate's must stay low through the first pulse
        written = WRITE_PS + WRITE_HIGH_PS if self.point.cell == FLOP else WRITE_PS
        return {"written": written, "before": before, "probe_start": self.clock_mid - self.clock_ramp / 2,
                "end": end, "stop": end + 1}

    def run(self, name, text, measures):
        deck = spice.Deck(f"second/{self.point.name}/{name}", text, [self.netlist, self.model], measures)
        values = self.runner.run(deck).values
        spice.require(values, measures, deck.name)
        level = self.old_output
        if not all(self.near(values[name], level) for name in ("written", "old_min", "old_max")):
            raise ApcornerError(f"{deck.name}: {self.output} did not hold its old level before the probe "
                                f"({values['old_min']:.4g} to {values['old_max']:.4g} V)")
        return values

    def near(self, value, level):
        return abs(value - level * self.supply) < SETTLED_SHARE * self.supply

    def measure_relaxed(self):
        """Delay from CLK's half swing to the output's half swing and to 90% of its swing, in ps."""
        if self.settle_ns and self.start is None:
            self.start = self.settle()
        separation = self.relaxed_separation
        t = self.times(separation, self.clock_mid + self.clock_ramp / 2 + RELAXED_TAIL_PS)
        values = self.run("relaxed", self.render("relaxed", separation, t),
                          ["written", "old_min", "old_max", "delay", "reach", "final"])
        if not self.near(values["final"], self.new_output):
            raise ApcornerError(f"{self.point.name}: the relaxed probe's {self.output} never settled")
        self.relaxed = {"delay": values["delay"] * 1e12, "reach": values["reach"] * 1e12}
        return self.relaxed

    def passes(self, separation):
        """The pass test of the arc's class at one separation (CLK half swing less the pin's half swing)."""
        if self.relaxed is None:
            self.measure_relaxed()
        moved_end = self.clock_mid - separation + self.data_ramp / 2
        strobe = self.clock_mid + (1 + PUSHOUT) * self.relaxed["delay"]
        held_from = self.clock_mid + (1 + PUSHOUT) * self.relaxed["reach"]
        end = max(strobe, held_from, self.clock_mid + self.clock_ramp / 2, moved_end) + TAIL_PS
        t = {**self.times(separation, end), "strobe": strobe, "held_from": held_from}
        values = self.run(f"{separation:.4f}", self.render("probe", separation, t),
                          ["written", "old_min", "old_max", "strobe", "held_min", "held_max"])

        half = self.supply / 2
        on_time = values["strobe"] >= half if self.new_output else values["strobe"] <= half
        if self.point.cell == FLOP:
            held = self.near(values["held_min"], self.new_output) and self.near(values["held_max"], self.new_output)
        else:
            held = values["held_min"] > (1 - SETTLED_SHARE) * self.supply
        return on_time and held


def bisect(passes, low, high):
    """The passing end and failing end of a bracket at most STOP_PS wide, and the probe count.

    The passing side is the larger separation. An end that does not behave widens the
    bracket by doubling, at most MAX_WIDENINGS times.
    """
    outcomes = {}

    def probe(separation):
        separation = round(separation, 4)
        if separation not in outcomes:
            outcomes[separation] = passes(separation)
        return outcomes[separation]

    for _ in range(MAX_WIDENINGS):
        if probe(high):
            break
        low, high = high, high + 2 * (high - low)
    else:
        raise ApcornerError(f"no passing separation up to {high:.4f} ps")
    for _ in range(MAX_WIDENINGS):
        if not probe(low):
            break
        low, high = low - 2 * (high - low), low
    else:
        raise ApcornerError(f"no failing separation down to {low:.4f} ps")

    while high - low > STOP_PS + 1e-9:
        middle = (low + high) / 2
        if probe(middle):
            high = middle
        else:
            low = middle
    return round(high, 4), round(low, 4), len(outcomes)


def test_bisection_finds_a_step_to_the_bracket_width():
    edge = 7.123
    high, low, count = bisect(lambda separation: separation >= edge, 5.0, 11.4)
    assert low < edge <= high
    assert high - low == pytest.approx(STOP_PS)
    assert count == 9


def test_bisection_widens_past_a_bracket_that_misses():
    edge = -46.07
    asked = []

    def passes(separation):
        asked.append(separation)
        return separation >= edge

    high, low, count = bisect(passes, -52.7, -46.3)
    assert low < edge <= high
    assert high - low == pytest.approx(STOP_PS)
    # the first two probes fail, so the bracket moves up once and is twice as wide
    assert asked[:3] == pytest.approx([-46.3, -33.5, -39.9])
    assert count == len(asked)


def test_bisection_fails_when_nothing_passes():
    with pytest.raises(ApcornerError, match="no passing separation"):
        bisect(lambda separation: False, -1.0, 1.0)


# ngspice
# where a table is left out of the library, the bracket is centred on this simulation's own
# figure of the run of 2026-12-23 instead
LEFT_OUT_CENTRES = {(FLOP, "wcs_cold", "fall", 80, 20): 19.55, (FLOP, "wcs_cold", "fall", 5, 160): -46.05,
                    (GATE, "tt", "rise", 20, 320): 101.5, (GATE, "tt", "rise", 160, 20): 65.25}


def centre(point):
    """The sample's value on the 0.05 ps lattice, where the bracket is centred; the result does not depend on it."""
    if point.key in LEFT_OUT:
        return LEFT_OUT_CENTRES[(point.cell, point.corner, point.edge, point.slew, point.clock_slew)]
    return round(sample_value(point) / STOP_PS) * STOP_PS


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("second")
    for cell in (FLOP, GATE):
        (path / f"{cell}.sp").write_text(kit.extract(cell))
    return path


@pytest.fixture(scope="module")
def runner(folder):
    return spice.Runner(folder / "build", kit.osdi_path(), workers=WORKERS)


@pytest.fixture(scope="module")
def second(folder, runner):
    """Every point's bisection, WORKERS at a time."""
    def measure(point):
        bench = Bench(runner, point, folder)
        started = time.monotonic()
        middle = centre(point)
        high, low, count = bisect(bench.passes, middle - HALF_WIDTH_PS, middle + HALF_WIDTH_PS)
        return point, {"setup": high, "failing": low, "probes": count, "seconds": time.monotonic() - started}

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(measure, POINTS))
    elapsed = time.monotonic() - started

    print(f"\nsecond simulation: {len(POINTS)} points in {elapsed:.1f} s on {WORKERS} threads")
    for point, result in results.items():
        written = "left out" if point.key in LEFT_OUT else f"{sample_value(point):8.2f}"
        print(f"{point.name:46s} second {result['setup']:8.2f}  sample {written:>8s}  "
              f"probes {result['probes']}  {result['seconds']:.1f} s")
    return results


@pytest.mark.ngspice
def test_clock_gate_has_no_operating_point_at_wcs_cold(folder, runner):
    # the reason for the settle start; once ngspice solves this state, the probes can start from it
    bench = Bench(runner, Point(GATE, "wcs_cold", "rise", 20, 320), folder, settle_ns=0)
    with pytest.raises(ApcornerError, match="initial timepoint"):
        bench.measure_relaxed()


@pytest.mark.ngspice
@pytest.mark.parametrize("point", POINTS, ids=[point.name for point in POINTS])
def test_table_agrees_with_the_second_simulation(second, point):
    result = second[point]
    assert result["setup"] - result["failing"] == pytest.approx(STOP_PS)
    if point.key in LEFT_OUT:
        # a table that missed stays out of the library until it agrees (tests/test_left_out.py
        # holds it to its pending row and to the committed sample)
        with pytest.raises(ApcornerError, match="no .* setup_rising"):
            sample_value(point)
        return
    table = sample_value(point)
    assert agrees(table, result["setup"]), (
        f"{point.name}: table {table:.4f} ps, second simulation {result['setup']:.2f} ps")


@pytest.mark.ngspice
def test_doubled_settle_keeps_the_bracket(second, folder, runner):
    point = Point(GATE, "wcs_cold", "rise", 20, 320)
    result = second[point]
    doubled = Bench(runner, point, folder, settle_ns=2 * SETTLE_NS[(point.cell, point.corner)])
    assert doubled.passes(result["setup"])
    assert not doubled.passes(result["failing"])
