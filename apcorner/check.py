"""apcorner check: the tables of a written library against direct ngspice runs at unseen points.

Every table of every cell in the library gets the centres of the cells of its index grid
and a few points drawn with a fixed seed, two of them in the last interval of each axis.
Each point is simulated with the decks and pass tests of the characterisation and
compared with the value that STA reads there (bilinear, or linear on a one-axis table).
Delay and slew may miss by 5% or 2 ps, whichever is larger, and a constraint by 2 ps.
"""

import json
import math
import random
import re
import time
from dataclasses import dataclass, replace
from pathlib import Path

from liberty.parser import parse_liberty

from . import cells, characterise, corners, decks, header, kit, liberty, spice, store, table
from .errors import ApcornerError
from .measure import constraint, delay

DELAY_PCT = 5.0
DELAY_PS = 2.0
CONSTRAINT_PS = 2.0
# half the first bracket around the written value: in make ci JOBS=2 of aedbef5 (2026-12-24) 1138 of
# 1145 constraint points lay within 1.25 ps of the table; a bracket end that does not hold widens the
# bracket, so a point farther out costs probes, never accuracy, and the 2 ps bound stays
BRACKET_HALF_PS = 1.25
SEED = 20261222
DRAWN_POINTS = 4
CORNER_LINE = re.compile(r"^/\* \S+: .* corner (\S+) \*/$", re.MULTILINE)
DELAY_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
CONSTRAINT_CLASSES = {"setup_rising": "setup", "hold_rising": "hold", "min_pulse_width": "pulse width",
                      "recovery_rising": "recovery", "removal_rising": "removal"}
CLASSES = ("delay", "slew", "setup", "hold", "recovery", "removal", "pulse width")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


# error measure

def bound(kind, direct):
    """The allowed miss in ps of a figure whose direct run gave direct."""
    if kind in ("delay", "slew"):
        return table.miss_limit(direct, DELAY_PCT, DELAY_PS)
    if kind in CLASSES:
        return CONSTRAINT_PS
    raise ApcornerError(f"no bound for arc class {kind!r}")


def judge(kind, written, direct):
    """The table's error against the direct run, its bound, and whether it misses."""
    for name, value in (("table", written), ("direct run", direct)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ApcornerError(f"{kind}: the {name} value is not a number ({value!r})")
    error = written - direct
    limit = bound(kind, direct)
    return {"error": error, "bound": limit, "miss": abs(error) > limit}


def worst(points):
    """The point whose error is the largest share of its bound; the first of equals."""
    if not points:
        raise ApcornerError("no points to pick the worst of")
    return max(points, key=lambda point: abs(point["error"]) / point["bound"])


# the library

@dataclass
class Table:
    cell: str
    pin: str
    related: str
    timing_type: str
    name: str
    index_1: list
    index_2: list
    values: list

    @property
    def kind(self):
        if self.timing_type in CONSTRAINT_CLASSES:
            return CONSTRAINT_CLASSES[self.timing_type]
        return DELAY_TABLES[self.name]

    @property
    def label(self):
        return f"{self.related} to {self.pin} {self.timing_type} {self.name}"

    def lookup(self, x, y):
        if self.index_2 is None:
            return table.linear(self.index_1, self.values, x)
        return table.bilinear(self.index_1, self.index_2, self.values, x, y)


def text(value):
    return str(value).strip('"')


def numbers(group, attribute, where):
    try:
        array = group.get_array(attribute)
    except Exception as error:
        raise ApcornerError(f"{where}: {attribute} is not readable: {error}") from None
    rows = [[float(value) for value in row] for row in array]
    if any(not math.isfinite(value) for row in rows for value in row):
        raise ApcornerError(f"{where}: {attribute} holds a value that is not a number")
    return rows


def read_table(cell, pin, timing, group, where):
    if group.get("index_1") is None:
        raise ApcornerError(f"{where}: no index_1")
    index_1 = numbers(group, "index_1", where)[0]
    index_2 = numbers(group, "index_2", where)[0] if group.get("index_2") is not None else None
    if group.get("values") is None:
        raise ApcornerError(f"{where}: no values")
    rows = numbers(group, "values", where)
    if index_2 is None:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise ApcornerError(f"{where}: {len(rows)} rows of values against a one-axis index of {len(index_1)}")
        values = rows[0]
    else:
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise ApcornerError(f"{where}: values do not fill the {len(index_1)} by {len(index_2)} index")
        values = rows
    return Table(cell, pin, text(timing["related_pin"]), text(timing["timing_type"]), group.group_name,
                 index_1, index_2, values)


def read_written(source):
    """The corner named on the first line of a library that apcorner wrote, and the parsed library."""
    content = Path(source).read_text()
    found = CORNER_LINE.search(content.splitlines()[0] if content else "")
    if not found:
        raise ApcornerError(f"{source}: not a library written by apcorner (no corner on its first line)")
    try:
        return found.group(1), parse_liberty(content)
    except Exception as error:
        raise ApcornerError(f"{source}: liberty-parser cannot read it: {error}") from None


def read_library(path, left_out_path=liberty.LEFT_OUT):
    """Corner name and the tables of every cell, from a library that apcorner wrote.

    A constraint table may be absent only where the list of left-out tables names it.
    """
    source = Path(path)
    if not source.is_file():
        raise ApcornerError(f"{source}: no such library")
    corner_name, library = read_written(source)
    left_out = liberty.read_left_out(left_out_path)
    tables = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        tables[name] = []
        for pin in cell.get_groups("pin"):
            pin_name = text(pin.args[0])
            for timing in pin.get_groups("timing"):
                timing_type = text(timing["timing_type"])
                names = CONSTRAINT_TABLES if timing_type in CONSTRAINT_CLASSES else tuple(DELAY_TABLES)
                for table_name in names:
                    groups = timing.get_groups(table_name)
                    where = f"{source.name}: {name} {pin_name} {timing_type} {table_name}"
                    if not groups and (name, corner_name, pin_name, timing_type, table_name) in left_out:
                        continue
                    if len(groups) != 1:
                        raise ApcornerError(f"{where}: {len(groups)} tables where one is needed")
                    tables[name].append(read_table(name, pin_name, timing, groups[0], where))
    if not tables:
        raise ApcornerError(f"{source}: the library holds no cell")
    return corner_name, tables



# unseen points

def unseen_points(index_1, index_2, key):
    """Cell centres and DRAWN_POINTS drawn points of one table, none of them on the index.

    The draw is log-uniform inside the grid with a seed made from SEED and key; the
    first drawn point lies in the last interval of index_1 and the second in the last
    interval of index_2 (of index_1 again on a one-axis table).
    """
    def centres(index):
        return [table.geometric_midpoint(a, b) for a, b in zip(index, index[1:])]

    def draw(generator, index, last):
        low, high = (index[-2], index[-1]) if last else (index[0], index[-1])
        return math.exp(generator.uniform(math.log(low), math.log(high)))

    generator = random.Random(f"{SEED}/{key}")
    if index_2 is None:
        found = [(x, None) for x in centres(index_1)]
        found += [(draw(generator, index_1, number < 2), None) for number in range(DRAWN_POINTS)]
    else:
        found = [(x, y) for x in centres(index_1) for y in centres(index_2)]
        for number in range(DRAWN_POINTS):
            found.append((draw(generator, index_1, number == 0), draw(generator, index_2, number == 1)))
    for x, y in found:
        on_grid = any(math.isclose(x, value) for value in index_1) or (
            y is not None and any(math.isclose(y, value) for value in index_2))
        if on_grid:
            raise ApcornerError(f"unseen point ({x:g}, {y}) lies on the index of {key}")
    return found


# direct runs

class Checker:
    def __init__(self, corner_name, build, workers=None):
        self.corner_name = corner_name
        self.build = Path(build)
        self.runner = spice.Runner(self.build, kit.osdi_path(), workers, label="check")
        self.records = {}

    def cell_setup(self, cell):
        code = kit.flavour(cell)
        lib_header = header.read(kit.header_path(code))
        corner = characterise.corner_for(self.corner_name, lib_header)
        return lib_header, corner, characterise.prepare(cell, self.build), kit.model_path(corner.process)

    def delay_points(self, cell, tables):
        """Every unseen point of the delay and slew tables; one transient gives all four figures."""
        lib_header, corner, netlist, model = self.cell_setup(cell)
        kind = cells.kind(cell)
        ports = kit.ports(cell)
        env = decks.environment()
        results = []
        by_arc = {}
        for item in tables:
            if item.kind in ("delay", "slew"):
                by_arc.setdefault((item.related, item.pin, item.timing_type), []).append(item)
        for (related, pin, timing_type), items in sorted(by_arc.items()):
            arc = next((arc for arc in kind.delay_arcs if (arc.related, arc.output, arc.timing_type) ==
                        (related, pin, timing_type)), None)
            if arc is None:
                raise ApcornerError(f"{cell}: {related} to {pin} {timing_type} is not an arc of its cell description")
            wanted = []
            for item in items:
                for point in unseen_points(item.index_1, item.index_2, f"{cell}/{item.label}"):
                    wanted.append((item, point))
            pairs = sorted({point for _, point in wanted})
            states = {}
            for ties in arc.side_states():
                state_arc = replace(arc, ties=ties)
                made = [decks.delay_deck(cell, ports, state_arc, corner, lib_header, slew, load, netlist, model, env,
                                         maxstep=decks.delay_step(load)) for slew, load in pairs]
                states[cells.state_name(ties)] = {
                    pair: delay.point_values(outcome, corner.voltage, lib_header, deck.name)
                    for pair, deck, outcome in zip(pairs, made, self.runner.run_all(made))}
            figures = {}
            for pair in pairs:
                kept, _ = delay.slowest({name: {table: [[found[pair][table]]] for table in delay.TABLES}
                                         for name, found in states.items()})
                figures[pair] = {table: rows[0][0] for table, rows in kept.items()}
            for item, point in wanted:
                direct = figures[point][item.name]
                results.append(self.entry(item, point, item.lookup(*point), direct))
        return results

    def constraint_points(self, cell, tables, threads=64):
        """Every unseen point of the constraint tables, each searched from BRACKET_HALF_PS around the table's value."""
        lib_header, corner, netlist, model = self.cell_setup(cell)
        kind = cells.kind(cell)
        load = characterise.constraint_load(lib_header.templates["delay_template_7x7"].indices[1])
        engine = constraint.Engine(self.runner, cell, kit.ports(cell), kind, corner, lib_header, netlist, model,
                                   load)
        engine.relaxed_slew = lib_header.templates["constraint_template_7x7"].indices[0][0]
        jobs, keys = [], []
        for item in tables:
            if item.kind in ("delay", "slew"):
                continue
            arc = next((arc for arc in kind.constraints if (arc.pin, arc.related, arc.timing_type) ==
                        (item.pin, item.related, item.timing_type)), None)
            if arc is None:
                raise ApcornerError(f"{cell}: {item.label} is not an arc of its cell description")
            edge = "rise" if item.name == "rise_constraint" else "fall"
            pulse = arc.test in constraint.PULSE_TESTS
            cases = constraint.PULSE_CASES if arc.test in constraint.CASE_TESTS else (None,)
            holder = constraint.ConstraintTable(arc, edge, [], item.index_1, item.index_2, cases,
                                                engine.pulse_probe if pulse else engine.constraint_probe, None,
                                                engine.fine_factory(arc, edge),
                                                (decks.STILL,) if pulse else engine.arc_histories(arc), spread=False,
                                                follow_measured=False)
            if len(holder.histories) > 1:
                self.seed(holder, cell, item)
            for point in unseen_points(item.index_1, item.index_2, f"{cell}/{item.label}"):
                written = item.lookup(*point)
                keys.append((item, point, written))
                jobs.append(lambda holder=holder, point=point, written=written: max(
                    holder.measure_point(case, point[0], point[1], written - BRACKET_HALF_PS,
                                         written + BRACKET_HALF_PS) for case in holder.cases))
        directs = constraint.run_jobs(jobs, threads)
        return [self.entry(item, point, written, direct) for (item, point, written), direct in zip(keys, directs)]

    def record(self, cell):
        """The cell's results record at the corner, read once, or None where there is none."""
        if cell not in self.records:
            path = store.path(self.build, self.corner_name, cell)
            self.records[cell] = store.read_json(path) if path.is_file() else None
        return self.records[cell]

    def seed(self, holder, cell, item):
        """Search first, at each unseen point, the history that led at the nearest grid point of the results record,
        where the record holds the same grid; the direct value is the same in either order, only the probes differ."""
        record = self.record(cell)
        if record is None:
            return
        stored = [entry for entry in (record.get("constraints") or {}).get("tables") or []
                  if (entry.get("pin"), entry.get("timing_type"), entry.get("table")) ==
                  (item.pin, item.timing_type, item.name)]
        if len(stored) != 1 or not isinstance(stored[0].get("histories"), dict):
            return
        stored = stored[0]
        same = (len(stored.get("index_1") or []) == len(item.index_1)
                and len(stored.get("index_2") or []) == len(item.index_2)
                and all(math.isclose(a, b) for a, b in zip(stored["index_1"], item.index_1))
                and all(math.isclose(a, b) for a, b in zip(stored["index_2"], item.index_2)))
        if same and "leading" in stored["histories"]:
            holder.seed_leaders(item.index_1, item.index_2, stored["histories"]["leading"])

    def entry(self, item, point, written, direct):
        return {"corner": self.corner_name, "cell": item.cell, "class": item.kind, "table": item.label,
                "point": list(point), "table_ps": written, "direct_ps": direct, **judge(item.kind, written, direct)}


def run(library, build, workers=None, cells_file=None):
    """Every unseen point of every cell of library, as a list of result entries."""
    corner_name, tables = read_library(library)
    names = sorted(tables)
    if cells_file is not None:
        wanted = kit.read_cells_file(cells_file)
        absent = [cell for cell in wanted if cell not in tables]
        if absent:
            raise ApcornerError(f"{library}: the library lacks {', '.join(absent)}")
        names = wanted
    corners.get(corner_name, header.read(kit.header_path(kit.flavour(names[0]))).nom_voltage)
    checker = Checker(corner_name, build, workers)
    started = time.time()
    results = []
    for cell in names:
        if not tables[cell]:
            raise ApcornerError(f"{library}: {cell} has no timing table")
        results += checker.delay_points(cell, tables[cell])
        results += checker.constraint_points(cell, tables[cell])
    run_figures = {"workers": checker.runner.workers, "simulated": checker.runner.runs, "cached": checker.runner.hits,
                   "smaller_step_runs": checker.runner.smaller_step_runs, "seconds": round(time.time() - started, 1)}
    return corner_name, results, run_figures


# report

def summary(results):
    """Per arc class: points, misses and the worst point."""
    rows = []
    for kind in CLASSES:
        points = [entry for entry in results if entry["class"] == kind]
        if points:
            rows.append({"class": kind, "points": len(points), "misses": sum(entry["miss"] for entry in points),
                         "worst": worst(points)})
    return rows


def histogram(values, width, span):
    """Counts of values in bins of width from -span to span, with the outer bins open."""
    edges = [-span + width * number for number in range(int(round(2 * span / width)) + 1)]
    counts = [0] * (len(edges) + 1)
    for value in values:
        position = 0
        while position < len(edges) and value >= edges[position]:
            position += 1
        counts[position] += 1
    return edges, counts


def write_results(corner_name, results, run_figures, folder, library):
    target = Path(folder) / corner_name
    target.mkdir(parents=True, exist_ok=True)
    path = target / "check.json"
    path.write_text(json.dumps({"library": str(library), "corner": corner_name, "run": run_figures,
                                "results": results}, indent=1))
    return path


SHARE_WIDTH = 0.25


def text_report(corner_name, results):
    """The summary and a histogram of error over bound for each arc class, as printed lines."""
    lines = [f"check at {corner_name}: {len(results)} unseen points, "
             f"{sum(entry['miss'] for entry in results)} missing their bound"]
    for row in summary(results):
        point = row["worst"]
        lines.append(f"  {row['class']}: {row['points']} points, {row['misses']} misses, worst {point['error']:+.3f} ps "
                     f"(bound {point['bound']:.3f} ps) in {point['cell']} {point['table']} at "
                     f"{describe_point(point['point'], point['class'])}")
        edges, counts = histogram([entry["error"] / entry["bound"] for entry in results
                                   if entry["class"] == row["class"]], SHARE_WIDTH, 1.0)
        labels = [f"<{edges[0]:+.2f}"] + [f"{a:+.2f}..{b:+.2f}" for a, b in zip(edges, edges[1:])] + [
            f">={edges[-1]:+.2f}"]
        lines.append("    error over bound: " + ", ".join(f"{label} {count}" for label, count in zip(labels, counts)
                                                           if count))
    return lines


def describe_point(point, kind):
    """A point in the units of its table's indices."""
    x, y = point
    if kind in ("delay", "slew"):
        return f"slew {x:.4g} ps, load {y:.4g} fF"
    if y is None:
        return f"slew {x:.4g} ps"
    return f"slews {x:.4g} ps (constrained) and {y:.4g} ps (related)"


def plot(corner_name, results, path):
    """One histogram of signed error in ps for each arc class, with the bound marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows = summary(results)
    figure, axes = pyplot.subplots(1, len(rows), figsize=(3.2 * len(rows), 2.8), squeeze=False)
    for axis, row in zip(axes[0], rows):
        errors = [entry["error"] for entry in results if entry["class"] == row["class"]]
        axis.hist(errors, bins=20, color="#4477aa")
        limit = min(entry["bound"] for entry in results if entry["class"] == row["class"])
        for side in (-limit, limit):
            axis.axvline(side, color="#cc3311", linestyle="--", linewidth=1)
        axis.set_title(f"{row['class']} ({row['points']} points)", fontsize=9)
        axis.set_xlabel("table less direct run (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
    title = f"apcorner check at {corner_name}: errors at unseen points (dashed: the smallest bound of the class)"
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    return path
