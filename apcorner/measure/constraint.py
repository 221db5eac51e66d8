"""Setup, hold and pulse-width tables by a search on the separation.

Each probe is one transient, judged by the pass test of its arc's class from strobes
and MIN/MAX windows that cannot fail; a crossing that a failing probe loses is on its
deck's allowed list. Each probe also gives one margin, the least of its conditions'
margins, whose sign is the verdict, and the search places its probes by the secant of
those margins. A table row is one chain of searches: its first point is bracketed from
the relaxed clock-to-output delay or from the rows above, and every later point around
its left neighbour plus the step of the row above. The chains of every table run at
once, a row waiting for the points of the row above, and the runner's folders bound the
ngspice runs to the worker count. Refinement then searches only the midpoints where the
neighbours' curvature predicts a miss, and adds a midpoint to the index where the
bilinear value misses it by more than REFINE_PS.
"""

import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from .. import decks, table
from ..errors import ApcornerError
from .passtest import EDGES, gate_relaxed_figures, relaxed_figures, verdict
from .search import Search, search, staged

SETUP_TESTS = ("flop_setup", "gate_setup", "latch_setup")
HOLD_TESTS = ("flop_hold", "gate_hold", "latch_hold")
PULSE_TESTS = ("flop_pulse", "gate_pulse", "latch_pulse")
START_HALF_PS = 5.0
MIN_HALF_PS = 1.0
REFINE_PREDICT_PS = 0.5
REFINE_PS = 1.0
REFINE_PASSES = 2
PULSE_CASES = (0, 1)
# classes whose pulse-width tables are measured in both data cases
CASE_TESTS = ("flop_pulse", "latch_pulse")
# how far under the value a history's own limit is searched and recorded (measure_histories)
SPREAD_PS = 2.0
# a clock gate's setup and hold lie near three relaxed GCLK delays from the clock, so the
# first point of a row is bracketed that wide (at tt, 5 ps: setup 36 ps against a 13 ps delay)
GATE_BRACKET = 3.0
LIBERTY_TABLE = {"rise": "rise_constraint", "fall": "fall_constraint"}


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


def edges_of(arc):
    """The edges measured for an arc: both, but only the high pulse of a latch transparent while its clock is high."""
    return ("rise",) if arc.test == "latch_pulse" else EDGES


# row guesses

def extrapolate(index, values, x):
    """The guess for x from the measured neighbours, on the logarithm of the index.

    A parabola through the last three, a straight line through two, or the one value;
    the grids are geometric, and a table's values bend upward along them.
    """
    if len(values) == 1:
        return values[0]
    logs = [math.log(position) for position in index[-3:]]
    if len(values) == 2:
        (x0, x1), (v0, v1) = logs, values[-2:]
        return v1 + (v1 - v0) * (math.log(x) - x1) / (x1 - x0)
    return quadratic(list(zip(logs, values[-3:])), math.log(x))


# refinement

def quadratic(points, x):
    """The parabola through three (index, value) points, at x."""
    (x0, y0), (x1, y1), (x2, y2) = points
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def predicted_miss(index, values, k):
    """Largest gap at the interval's geometric midpoint between the straight line and a parabola through
    three neighbours on either side, with the parabola's value; (0, the line's value) with under three points."""
    middle = table.geometric_midpoint(index[k], index[k + 1])
    line = table.linear(index[k:k + 2], values[k:k + 2], middle)
    worst, guess = 0.0, line
    for first in (k - 1, k):
        if first >= 0 and first + 2 < len(index):
            curve = quadratic(list(zip(index[first:first + 3], values[first:first + 3])), middle)
            if abs(curve - line) > worst:
                worst, guess = abs(curve - line), curve
    return worst, guess


def selected_midpoints(index_1, index_2, values):
    """Every (axis, interval, line) whose predicted miss exceeds REFINE_PREDICT_PS, with the guess there."""
    chosen = []
    rows, columns = len(index_1), len(index_2) if index_2 else 1
    grid = values if index_2 else [[value] for value in values]
    for j in range(columns):
        column = [grid[i][j] for i in range(rows)]
        for k in range(rows - 1):
            miss, guess = predicted_miss(index_1, column, k)
            if miss > REFINE_PREDICT_PS:
                chosen.append({"axis": 1, "interval": k, "line": j, "predicted": miss, "guess": guess})
    if index_2:
        for i in range(rows):
            for k in range(columns - 1):
                miss, guess = predicted_miss(index_2, grid[i], k)
                if miss > REFINE_PREDICT_PS:
                    chosen.append({"axis": 2, "interval": k, "line": i, "predicted": miss, "guess": guess})
    return chosen


# tables

class ConstraintTable:
    """One Liberty constraint table: its index, its cases and the search result at every point.

    A pulse-width table has index_2 None and its two data cases; the written value at
    each point is the larger of its cases, so the library is optimistic for neither. A
    setup or hold table has the histories of its constrained input, and each point is the
    least separation that passes after all of them (measure_histories).
    """

    def __init__(self, arc, edge, variables, index_1, index_2, cases, probe_factory, first_bracket,
                 fine_factory=None, histories=(decks.STILL,), spread=True, follow_measured=True):
        self.arc = arc
        self.variables = list(variables)
        self.edge = edge
        self.index_1 = [float(x) for x in index_1]
        self.index_2 = [float(y) for y in index_2] if index_2 is not None else None
        self.cases = cases
        self.probe_factory = probe_factory
        self.fine_factory = fine_factory
        self.first_bracket = first_bracket
        self.histories = tuple(histories)
        if not self.histories or any(name not in decks.HISTORIES for name in self.histories):
            raise ApcornerError(f"{self.name}: histories must be some of {', '.join(decks.HISTORIES)}, "
                                f"not {self.histories}")
        if len(self.histories) > 1 and fine_factory is not None:
            raise ApcornerError(f"{self.name}: a staged search has one history")
        self.spread = spread
        # whether the search order follows points measured in this run, or only the seeded leaders; the unseen
        # points of apcorner check run at once, so following them would make the order hang on thread timing
        self.follow_measured = follow_measured
        self.seeded = {}
        self.history_results = {}
        self.results = {}
        self.done = {}
        self.failed = False
        self.lock = threading.Lock()
        self.probes = 0
        self.simulated = 0
        self.refinement = []
        self.started = time.time()

    @property
    def name(self):
        return f"{self.arc.timing_type} {self.arc.pin} {LIBERTY_TABLE[self.edge]}"

    def columns(self):
        return self.index_2 if self.index_2 is not None else [None]

    def count(self, cached):
        with self.lock:
            self.probes += 1
            self.simulated += 0 if cached else 1

    def measure_point(self, case, x, y, low, high, slope=None):
        figures = None
        if len(self.histories) > 1:
            result, figures = self.measure_histories(case, x, y, low, high, slope)
        else:
            probe = self.probe_factory(self, case, x, y)
            floor = decks.WIDTH_FLOOR_PS if self.index_2 is None else None
            if self.fine_factory is None:
                result = search(probe, low, high, floor=floor, slope=slope)
            else:
                result = staged(probe, self.fine_factory(self, case, x, y), low, high, decks.COARSE_UNTIL_PS,
                                floor=floor, slope=slope)
        with self.lock:
            self.results[(case, x, y)] = result
            if figures is not None:
                self.history_results[(case, x, y)] = figures
            self.event((case, x, y)).set()
        return result.value

    def seed_leaders(self, index_1, index_2, leading):
        """Take the leading history of each grid point of a measured table as the order of the nearest point's
        search; a grid that does not match its names is an error."""
        if (len(leading) != len(index_1) or any(not isinstance(row, list) or len(row) != len(index_2)
                                                for row in leading)):
            raise ApcornerError(f"{self.name}: the leading histories do not fill the "
                                f"{len(index_1)} by {len(index_2)} grid")
        with self.lock:
            for x, row in zip(index_1, leading):
                for y, name in zip(index_2, row):
                    if name not in self.histories:
                        raise ApcornerError(f"{self.name}: {name!r} at {x:g}/{y:g} ps is not a history of the table")
                    self.seeded[(self.cases[0], float(x), float(y))] = name

    def leading_first(self, case, x, y):
        """The histories, the one that set the value of the nearest seeded or measured point of the case first."""
        def distance(key):
            far = abs(math.log(key[1] / x))
            return far + (abs(math.log(key[2] / y)) if y is not None else 0.0)

        with self.lock:
            known = dict(self.seeded)
            if self.follow_measured:
                known.update({key: figures["history"] for key, figures in self.history_results.items()})
            found = [(distance(key), name) for key, name in known.items() if key[0] == case]
        if not found:
            return self.histories
        leader = min(found)[1]
        return (leader,) + tuple(name for name in self.histories if name != leader)

    def measure_histories(self, case, x, y, low, high, slope=None):
        """The least separation that passes after every history, and what each history's probes showed.

        The history that led at the nearest measured point is searched first. Every other
        one is probed at that value, and one that fails there is searched up from it and
        gives the value. With spread, each history is then probed SPREAD_PS under the value;
        one that passes there is searched for its own limit, and the point is over where that
        passing end lies more than SPREAD_PS under the value.
        Verdicts are taken as monotone in the separation, so a probe is skipped where a
        known verdict decides it.
        """
        order = self.leading_first(case, x, y)
        known = {name: {} for name in order}

        def probe_of(name):
            probe = self.probe_factory(self, case, x, y, name)

            def run(at):
                found = probe(at)
                known[name][at] = found.passed
                return found
            return run

        probes = {name: probe_of(name) for name in order}

        def passes(name, at):
            if any(passed and seen <= at for seen, passed in known[name].items()):
                return True
            if any(not passed and seen >= at for seen, passed in known[name].items()):
                return False
            probes[name](at)
            return known[name][at]

        leader = order[0]
        searches = {leader: search(probes[leader], low, high, slope=slope)}
        value = searches[leader].value
        for name in order[1:]:
            if not passes(name, value):
                start = searches[leader].slope if math.isfinite(searches[leader].slope) else slope
                searches[name] = search(probes[name], value, value + START_HALF_PS, slope=start)
                leader, value = name, searches[name].value
        over = False
        if self.spread:
            lower = value - SPREAD_PS
            for name in order:
                if passes(name, lower):
                    if name not in searches:
                        searches[name] = search(probes[name], lower - START_HALF_PS, lower, slope=slope)
                    over = over or searches[name].value < lower
        bounds = {}
        for name in order:
            failing = [seen for seen, passed in known[name].items() if not passed]
            passing = [seen for seen, passed in known[name].items() if passed]
            bounds[name] = [max(failing) if failing else None, min(passing) if passing else None]
        result = Search(value, searches[leader].failing, sum(len(found) for found in known.values()),
                        sum(found.widenings for found in searches.values()), [], searches[leader].slope)
        return result, {"history": leader, "bounds": {name: bounds[name] for name in self.histories}, "over": over}

    def event(self, key):
        """The event set when the point's result is in; call with the lock held."""
        if key not in self.done:
            self.done[key] = threading.Event()
            if self.failed:
                self.done[key].set()
        return self.done[key]

    def wait(self, key):
        """A point's result once another chain has measured it; an error if that chain failed."""
        with self.lock:
            ready = self.event(key)
        ready.wait()
        with self.lock:
            if key not in self.results:
                raise ApcornerError(f"{self.name}: the chain of the row before stopped with an error")
            return self.results[key]

    def rows(self):
        """The (case, row) of every chain; a one-axis table is one row of its index_1, marked None."""
        if self.index_2 is None:
            return [(case, None) for case in self.cases]
        return [(case, x) for case in self.cases for x in self.index_1]

    def points(self, case, x):
        """(key, position along the row) of every point of a row."""
        if self.index_2 is None:
            return [((case, value, None), value) for value in self.index_1]
        return [((case, x, y), y) for y in self.index_2]

    def rows_above(self, case, x):
        """The rows whose first points lead to this row's first point, with their positions down the column.

        A row of a two-axis table follows the rows of smaller index_1 of its case; the first
        row of a later case, and a later case of a one-axis table, follows the case before
        at the same place, with no position.
        """
        before = self.cases[:self.cases.index(case)]
        if self.index_2 is not None and x != self.index_1[0]:
            return [(above, (case, above)) for above in self.index_1 if above < x]
        return [(None, (before[-1], x))] if before else []

    def row_chain(self, case, x):
        try:
            self.measure_row(case, x)
        except BaseException:
            with self.lock:
                self.failed = True
                for ready in self.done.values():
                    ready.set()
            raise

    def measure_row(self, case, x):
        """Every point of one row in order.

        The first point of the first row is bracketed by first_bracket, the first point of
        a later row around the value extrapolated down the column from the rows above.
        Every later point is guessed from its left neighbour plus the step of the row
        above between the same two columns (along the row alone when there is no row
        above), and bracketed by twice the largest error of that guess so far in the row
        or column, at least MIN_HALF_PS and at most START_HALF_PS each way.
        """
        above = self.rows_above(case, x)
        points = self.points(case, x)
        previous = above[-1][1] if above else None
        done_index, done_values, misses, slope = [], [], [], None
        for number, (key, position) in enumerate(points):
            if key in self.results:
                result = self.results[key]
            elif number == 0 and not above:
                low, high = self.first_bracket(self, *key)
                self.measure_point(*key, low, high)
                result = self.results[key]
            else:
                if number == 0:
                    column = [self.wait(self.points(*row)[0][0]) for _, row in above]
                    values = [item.value for item in column]
                    slope = column[-1].slope
                    positions = [place for place, _ in above]
                    if positions[0] is None:
                        guess, spread = values[-1], []
                    else:
                        guess = extrapolate(positions, values, x)
                        spread = [abs(values[k] - extrapolate(positions[:k], values[:k], positions[k]))
                                  for k in range(1, len(values))]
                else:
                    if previous is None:
                        guess = extrapolate(done_index, done_values, position)
                    else:
                        above = self.points(*previous)
                        left = self.wait(above[number - 1][0]).value
                        right = self.wait(above[number][0])
                        guess = done_values[-1] + right.value - left
                        if not math.isfinite(slope or math.nan):
                            slope = right.slope
                    spread = misses
                half = min(max(2 * max(spread, default=0.0), MIN_HALF_PS), START_HALF_PS)
                self.measure_point(*key, guess - half, guess + half, slope)
                result = self.results[key]
                if number > 0:
                    misses.append(abs(result.value - guess))
            if math.isfinite(result.slope):
                slope = result.slope
            done_index.append(position)
            done_values.append(result.value)

    def slope_near(self, case, x, y):
        """The margin per ps of the nearest measured point of the case, on log axes; None if none has one."""
        def distance(key):
            far = abs(math.log(key[1] / x))
            return far + (abs(math.log(key[2] / y)) if y is not None else 0.0)

        with self.lock:
            found = [(distance(key), result.slope) for key, result in self.results.items()
                     if key[0] == case and math.isfinite(result.slope)]
        return min(found)[1] if found else None

    def case_value(self, case, x, y):
        return self.results[(case, x, y)].value

    def value(self, x, y):
        return max(self.case_value(case, x, y) for case in self.cases)

    def grid(self):
        if self.index_2 is None:
            return [self.value(x, None) for x in self.index_1]
        return [[self.value(x, y) for y in self.index_2] for x in self.index_1]

    def case_grid(self, case):
        if self.index_2 is None:
            return [self.case_value(case, x, None) for x in self.index_1]
        return [[self.case_value(case, x, y) for y in self.index_2] for x in self.index_1]

    def lookup(self, x, y):
        """The value STA reads at (x, y): bilinear on a two-axis table, linear on one."""
        if self.index_2 is None:
            return table.linear(self.index_1, self.grid(), x)
        return table.bilinear(self.index_1, self.index_2, self.grid(), x, y)

    def record(self):
        result = {
            "pin": self.arc.pin,
            "related_pin": self.arc.related,
            "timing_type": self.arc.timing_type,
            "test": self.arc.test,
            "table": LIBERTY_TABLE[self.edge],
            "edge": self.edge,
            "variables": self.variables,
            "index_1": self.index_1,
            "values": self.grid(),
            "probes": self.probes,
            "simulated": self.simulated,
            "points": len(self.index_1) * len(self.columns()),
            "seconds": round(time.time() - self.started, 1),
            "refinement": self.refinement,
        }
        if self.index_2 is not None:
            result["index_2"] = self.index_2
        if len(self.cases) > 1:
            result["cases"] = {f"{self.arc.data}={case}": self.case_grid(case) for case in self.cases}
        if len(self.histories) > 1:
            result["histories"] = self.history_record()
        return result

    def history_record(self):
        """Which history set each grid value, the failing and passing separation that each history's probes
        showed there, and every point where a history's passing end lies more than SPREAD_PS under the value."""
        def grid(read):
            return [[read(self.history_results[(case, x, y)]) for y in self.index_2] for x in self.index_1]

        case = self.cases[0]
        if len(self.cases) > 1 or self.index_2 is None:
            raise ApcornerError(f"{self.name}: histories are kept for a two-axis table of one case")
        over = [{"point": [x, y], "value": self.results[(case, x, y)].value, **self.history_results[(case, x, y)]}
                for x in self.index_1 for y in self.index_2 if self.history_results[(case, x, y)]["over"]]
        return {"names": list(self.histories), "spread_ps": SPREAD_PS,
                "leading": grid(lambda figures: figures["history"]),
                "bounds": {name: grid(lambda figures, name=name: figures["bounds"][name]) for name in self.histories},
                "over": over}


def run_jobs(jobs, workers):
    """Run independent callables at once; the first error is raised after all have stopped."""
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(job) for job in jobs]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def refine(tables, threads):
    """Up to REFINE_PASSES passes, all tables' searches at once in each pass.

    A midpoint is bracketed by twice its predicted miss each way (at least MIN_HALF_PS,
    at most START_HALF_PS), a point of a joined row or column by START_HALF_PS.

    A table whose index did not grow in a pass takes no part in the next one.
    """
    active = list(tables)
    for number in range(REFINE_PASSES):
        plans = []
        for item in active:
            chosen = selected_midpoints(item.index_1, item.index_2, item.grid())
            plans.append((item, chosen))
        jobs = []
        for item, chosen in plans:
            for entry in chosen:
                x, y = midpoint_position(item, entry)
                half = min(max(2 * entry["predicted"], MIN_HALF_PS), START_HALF_PS)
                for case in item.cases:
                    guess = entry["guess"]
                    jobs.append(lambda item=item, case=case, x=x, y=y, guess=guess, half=half: item.measure_point(
                        case, x, y, guess - half, guess + half, item.slope_near(case, x, y)))
        run_jobs(jobs, threads)

        grown = []
        fills = []
        for item, chosen in plans:
            added_1, added_2, notes = set(), set(), []
            for entry in chosen:
                x, y = midpoint_position(item, entry)
                direct = item.value(x, y)
                linear = item.lookup(x, y)
                miss = abs(direct - linear)
                joined = miss > REFINE_PS
                notes.append({"axis": entry["axis"], "at": x if entry["axis"] == 1 else y,
                              "line": y if entry["axis"] == 1 else x, "predicted": round(entry["predicted"], 4),
                              "direct": direct, "bilinear": linear, "miss": miss, "joined": joined})
                if joined:
                    (added_1 if entry["axis"] == 1 else added_2).add(x if entry["axis"] == 1 else y)
            item.refinement.append({"pass": number + 1, "midpoints": notes, "added_1": sorted(added_1),
                                    "added_2": sorted(added_2)})
            if added_1 or added_2:
                grown.append(item)
                old_1, old_2, old_grid = item.index_1, item.index_2, item.grid()
                item.index_1 = sorted(set(item.index_1) | added_1)
                if item.index_2 is not None:
                    item.index_2 = sorted(set(item.index_2) | added_2)
                for case in item.cases:
                    for x in item.index_1:
                        for y in item.columns():
                            if (case, x, y) not in item.results:
                                guess = guess_from(old_1, old_2, old_grid, x, y)
                                fills.append(lambda item=item, case=case, x=x, y=y, guess=guess: item.measure_point(
                                    case, x, y, guess - START_HALF_PS, guess + START_HALF_PS,
                                    item.slope_near(case, x, y)))
        run_jobs(fills, threads)
        active = grown
        if not active:
            break


def midpoint_position(item, entry):
    if entry["axis"] == 1:
        k = entry["interval"]
        x = table.geometric_midpoint(item.index_1[k], item.index_1[k + 1])
        y = item.index_2[entry["line"]] if item.index_2 is not None else None
        return x, y
    k = entry["interval"]
    return item.index_1[entry["line"]], table.geometric_midpoint(item.index_2[k], item.index_2[k + 1])


def guess_from(index_1, index_2, grid, x, y):
    if index_2 is None:
        return table.linear(index_1, grid, x)
    return table.bilinear(index_1, index_2, grid, x, y)


# setup and hold window

def window_check(setup, hold):
    """Setup plus hold at every point of the union of both grids, read as STA reads each table.

    Returns the number of points and every pair whose sum is not positive.
    """
    if setup.edge != hold.edge:
        raise ApcornerError(f"window pair of a {setup.edge} setup and a {hold.edge} hold")
    xs = sorted(set(setup.index_1) | set(hold.index_1))
    ys = sorted(set(setup.index_2) | set(hold.index_2))
    failed = []
    for x in xs:
        for y in ys:
            first, second = setup.lookup(x, y), hold.lookup(x, y)
            total = first + second
            if not total > 0:
                failed.append({"edge": setup.edge, "constrained_slew": x, "related_slew": y, "setup": first,
                               "hold": second, "sum": total})
    return len(xs) * len(ys), failed


def windows(tables):
    """The window check of every setup and hold pair of the same data edge and pins."""
    by_key = {}
    for item in tables:
        if item.arc.test in SETUP_TESTS + HOLD_TESTS:
            side = "setup" if item.arc.test in SETUP_TESTS else "hold"
            by_key.setdefault((item.arc.pin, item.arc.related, item.edge), {})[side] = item
    checked, failed = 0, []
    for key in sorted(by_key):
        pair = by_key[key]
        if set(pair) != {"setup", "hold"}:
            raise ApcornerError(f"{key[0]} against {key[1]}, {key[2]}: setup or hold table missing for the window")
        count, misses = window_check(pair["setup"], pair["hold"])
        checked += count
        failed += [{"pin": key[0], "related_pin": key[1], **miss} for miss in misses]
    return {"checked": checked, "failed": failed}


# the cell's constraint arcs at one corner

class Engine:
    def __init__(self, runner, cell, ports, kind, corner, header, netlist, model, load, env=None, progress=None,
                 maxstep=decks.PROBE_STEP_PS, steps=decks.probe_steps, histories=decks.HISTORIES):
        self.runner = runner
        # the histories of a setup or hold arc's constrained input
        self.history_names = tuple(histories)
        # the step of relaxed probes where none is named, and (step, fine step or None) of each class and edge
        self.maxstep = maxstep
        self.steps = steps
        self.cell = cell
        self.ports = ports
        self.kind = kind
        self.corner = corner
        self.header = header
        self.netlist = netlist
        self.model = model
        self.load = load
        self.env = env or decks.environment()
        self.progress = progress
        self.relaxed = {}
        self.relaxed_lock = threading.Lock()
        self.setup_arc = next((arc for arc in kind.constraints if arc.test in SETUP_TESTS), None)
        self.gate = any(arc.test.startswith("gate_") for arc in kind.constraints)
        self.latch = any(arc.test in decks.LATCH_TESTS for arc in kind.constraints)
        self.relaxed_slew = None
        self.relaxed_probes = 0
        self.relaxed_simulated = 0

    def run(self, deck):
        if self.progress is not None:
            self.progress.expect(1)
        outcome = self.runner.run(deck)
        if self.progress is not None:
            self.progress.step()
        return outcome

    def relaxed_deck(self, arc, edge, related_slew, slew, step):
        separation = decks.relaxed_separation(decks.ramp_ps(slew, self.header, edge),
                                              decks.ramp_ps(related_slew, self.header))
        return decks.constraint_deck(self.cell, self.ports, arc, edge, slew, related_slew, separation, None,
                                     self.corner, self.header, self.netlist, self.model, self.load, self.env, step)

    def measure_relaxed(self, setup, related_slews, slew, step=None):
        """Relaxed delay and reach of both output edges at every related slew, from setup decks with the data
        long before the clock and held long after it, at the probes' own step (the probe step unless given)."""
        step = self.maxstep if step is None else step
        if self.gate:
            batch = [decks.gate_relaxed_deck(self.cell, self.ports, setup, related_slew, self.corner, self.header,
                                             self.netlist, self.model, self.load, self.env, step)
                     for related_slew in related_slews]
            outcomes = run_jobs([lambda deck=deck: self.run(deck) for deck in batch], len(batch))
            for related_slew, deck, outcome in zip(related_slews, batch, outcomes):
                for edge, figures in gate_relaxed_figures(deck, outcome).items():
                    self.relaxed[(float(related_slew), edge, step)] = figures
                self.relaxed_probes += 1
                self.relaxed_simulated += 0 if outcome.cached else 1
            return
        keys, batch = [], []
        for related_slew in related_slews:
            for edge in EDGES:
                deck = self.relaxed_deck(setup, edge, related_slew, slew, step)
                keys.append((float(related_slew), decks.output_edge(deck.facts["out_end"]), step))
                batch.append(deck)
        outcomes = run_jobs([lambda deck=deck: self.run(deck) for deck in batch], len(batch))
        for key, deck, outcome in zip(keys, batch, outcomes):
            self.relaxed[key] = relaxed_figures(deck, outcome)
            self.relaxed_probes += 1
            self.relaxed_simulated += 0 if outcome.cached else 1

    def relaxed_of(self, related_slew, out_edge, step=None):
        """Relaxed figures at a related slew and step (the probe step unless given); a slew that refinement
        added, or the fine step, is measured on first use."""
        step = self.maxstep if step is None else step
        key = (float(related_slew), out_edge, step)
        with self.relaxed_lock:
            if key not in self.relaxed:
                self.measure_relaxed(self.setup_arc, [float(related_slew)], self.relaxed_slew, step)
            return self.relaxed[key]

    def latch_relaxed_decks(self, kind, slew, out_edge, step):
        arc = next(arc for arc in self.kind.constraints
                   if arc.test == ("latch_setup" if kind == "transparent" else "latch_pulse"))
        if kind == "transparent":
            edge = other_edge(out_edge) if arc.inverted else out_edge
            return decks.latch_deck(self.cell, self.ports, arc, edge, slew, slew, 0.0, None, self.corner, self.header,
                                    self.netlist, self.model, self.load, self.env, step)
        case = int((out_edge == "rise") ^ arc.inverted)
        return decks.latch_pulse_deck(self.cell, self.ports, arc, case, slew, None, None, self.corner, self.header,
                                      self.netlist, self.model, self.load, self.env, step)

    def measure_latch_relaxed(self, wanted):
        """Relaxed figures of a latch: (kind, slew, output edge, step) for each wanted key.

        kind transparent is the data-to-output edge with the clock high, at the data slew;
        kind clock is the clock-to-output edge that opens the latch, at the clock slew.
        """
        batch = [self.latch_relaxed_decks(kind, slew, out_edge, step) for kind, slew, out_edge, step in wanted]
        outcomes = run_jobs([lambda deck=deck: self.run(deck) for deck in batch], len(batch))
        for (kind, slew, out_edge, step), deck, outcome in zip(wanted, batch, outcomes):
            self.relaxed[(float(slew), out_edge, step, kind)] = relaxed_figures(deck, outcome)
            self.relaxed_probes += 1
            self.relaxed_simulated += 0 if outcome.cached else 1

    def latch_relaxed(self, kind, slew, out_edge, step=None):
        """A latch's relaxed figures of one kind, slew, output edge and step, measured on first use."""
        step = self.maxstep if step is None else step
        key = (float(slew), out_edge, step, kind)
        with self.relaxed_lock:
            if key not in self.relaxed:
                self.measure_latch_relaxed([(kind, float(slew), out_edge, step)])
            return self.relaxed[key]

    def constraint_decks(self, item, case, x, y, step=None, history=decks.STILL):
        """The deck at any separation of one setup or hold point, at the first step of its class and edge or at
        step, after the named history of the constrained input; a latch's probes run at the relaxed step and
        have the still history only."""
        arc, edge = item.arc, item.edge
        step = self.steps(arc.test, edge)[0] if step is None else step
        if self.latch:
            if history != decks.STILL:
                raise ApcornerError(f"{self.cell}: a latch's probes have no {history} history")
            relaxed = self.latch_relaxed("transparent", x, other_edge(edge) if arc.inverted else edge)
            return lambda separation: decks.latch_deck(
                self.cell, self.ports, arc, edge, x, y, separation, relaxed, self.corner, self.header, self.netlist,
                self.model, self.load, self.env, self.maxstep)
        if self.gate:
            relaxed = {out_edge: self.relaxed_of(y, out_edge, step) for out_edge in EDGES}
            return lambda separation: decks.gate_deck(
                self.cell, self.ports, arc, edge, x, y, separation, relaxed, self.corner, self.header, self.netlist,
                self.model, self.load, self.env, step, history)
        relaxed = self.relaxed_of(y, decks.output_edge(decks.levels(arc, edge)["out_end"]), step)
        return lambda separation: decks.constraint_deck(
            self.cell, self.ports, arc, edge, x, y, separation, relaxed, self.corner, self.header, self.netlist,
            self.model, self.load, self.env, step, history)

    def pulse_decks(self, item, case, x, y, step=None):
        """The deck at any width of one pulse-width point, at the first step of its class and edge or at step."""
        arc, edge = item.arc, item.edge
        step = self.steps(arc.test, edge)[0] if step is None else step
        if self.latch:
            out_edge = "rise" if bool(case) ^ arc.inverted else "fall"
            relaxed = self.latch_relaxed("clock", x, out_edge, step)
            return lambda width: decks.latch_pulse_deck(
                self.cell, self.ports, arc, case, x, width, relaxed, self.corner, self.header, self.netlist,
                self.model, self.load, self.env, step)
        relaxed = {out_edge: self.relaxed_of(x, out_edge, step) for out_edge in EDGES}
        if self.gate:
            return lambda width: decks.gate_pulse_deck(
                self.cell, self.ports, arc, edge, x, width, relaxed, self.corner, self.header, self.netlist,
                self.model, self.load, self.env, step)
        return lambda width: decks.pulse_deck(
            self.cell, self.ports, arc, edge, case, x, width, relaxed, self.corner, self.header, self.netlist,
            self.model, self.load, self.env, step)

    def probe(self, item, make):
        def run(separation):
            deck = make(separation)
            outcome = self.run(deck)
            item.count(outcome.cached)
            return verdict(deck, outcome)
        return run

    def constraint_probe(self, item, case, x, y, history=decks.STILL):
        return self.probe(item, self.constraint_decks(item, case, x, y, history=history))

    def pulse_probe(self, item, case, x, y, history=decks.STILL):
        if history != decks.STILL:
            raise ApcornerError(f"{self.cell}: pulse-width probes have no {history} history")
        return self.probe(item, self.pulse_decks(item, case, x, y))

    def fine_step(self, item):
        fine = self.steps(item.arc.test, item.edge)[1]
        if fine is None:
            raise ApcornerError(f"{self.cell}: {item.arc.test} {item.edge} probes have no fine step")
        return fine

    def fine_constraint_probe(self, item, case, x, y):
        return self.probe(item, self.constraint_decks(item, case, x, y, self.fine_step(item)))

    def fine_pulse_probe(self, item, case, x, y):
        return self.probe(item, self.pulse_decks(item, case, x, y, self.fine_step(item)))

    def fine_factory(self, arc, edge):
        """The fine probe of a class and edge that finishes at a fine step, else None."""
        if self.steps(arc.test, edge)[1] is None:
            return None
        if self.latch and arc.test not in PULSE_TESTS:
            raise ApcornerError(f"{self.cell}: a latch's {arc.test} probes have no staged search")
        return self.fine_pulse_probe if arc.test in PULSE_TESTS else self.fine_constraint_probe

    def arc_histories(self, arc):
        """The histories of a setup or hold arc's constrained input; a latch's probes have the still one only."""
        if arc.test not in SETUP_TESTS + HOLD_TESTS:
            raise ApcornerError(f"{self.cell}: {arc.test} is not a setup or hold class")
        return (decks.STILL,) if self.latch else self.history_names

    def constraint_bracket(self, item, case, x, y):
        if self.latch:
            out_edge = other_edge(item.edge) if item.arc.inverted else item.edge
            delay = self.latch_relaxed("transparent", x, out_edge)["delay"]
            return -delay, delay
        if self.gate:
            delay = self.relaxed_of(y, "rise")["delay"]
            return -GATE_BRACKET * delay, GATE_BRACKET * delay
        out_edge = decks.output_edge(decks.levels(item.arc, item.edge)["out_end"])
        delay = self.relaxed_of(y, out_edge)["delay"]
        return -delay, delay

    def pulse_bracket(self, item, case, x, y):
        if self.latch:
            delay = max(self.latch_relaxed("clock", x, out_edge)["delay"] for out_edge in EDGES)
            return decks.WIDTH_FLOOR_PS, 2 * delay
        delay = max(self.relaxed_of(x, out_edge)["delay"] for out_edge in EDGES)
        return decks.WIDTH_FLOOR_PS, 2 * delay

    def tables(self, constraint_template, pulse_template):
        index_1, index_2 = constraint_template.indices
        pulse_index = pulse_template.indices[0]
        variables, pulse_variables = constraint_template.variables, pulse_template.variables
        found = []
        for arc in self.kind.constraints:
            for edge in edges_of(arc):
                if arc.test in SETUP_TESTS + HOLD_TESTS:
                    found.append(ConstraintTable(arc, edge, variables, index_1, index_2, (None,), self.constraint_probe,
                                                 self.constraint_bracket, self.fine_factory(arc, edge),
                                                 self.arc_histories(arc)))
                elif arc.test in PULSE_TESTS:
                    cases = PULSE_CASES if arc.test in CASE_TESTS else (None,)
                    found.append(ConstraintTable(arc, edge, pulse_variables, pulse_index, None, cases,
                                                 self.pulse_probe, self.pulse_bracket, self.fine_factory(arc, edge)))
                else:
                    raise ApcornerError(f"{self.cell}: no probe for arc class {arc.test!r}")
        return found

    def relaxed_steps(self, constraint_template, pulse_template):
        """{step: related slews} of the relaxed figures that the searches read: every slew at the relaxed step
        (the brackets read it), and the slews of each class at its own first and fine steps."""
        related = sorted(set(constraint_template.indices[1]) | set(pulse_template.indices[0]))
        wanted = {self.maxstep: set(related)}
        for arc in self.kind.constraints:
            slews = pulse_template.indices[0] if arc.test in PULSE_TESTS else constraint_template.indices[1]
            for edge in edges_of(arc):
                for step in self.steps(arc.test, edge):
                    if step is not None:
                        wanted.setdefault(step, set()).update(slews)
        return {step: sorted(float(slew) for slew in slews) for step, slews in wanted.items()}

    def measure(self, constraint_template, pulse_template, refine_tables=True, threads=64):
        if self.setup_arc is None:
            raise ApcornerError(f"{self.cell}: the relaxed figures need a setup arc")
        self.relaxed_slew = constraint_template.indices[0][0]
        if self.latch:
            wanted = [("transparent", float(slew), edge, self.maxstep) for slew in constraint_template.indices[0]
                      for edge in EDGES]
            wanted += [("clock", float(slew), edge, self.steps("latch_pulse", "rise")[0])
                       for slew in pulse_template.indices[0] for edge in EDGES]
            self.measure_latch_relaxed(wanted)
        else:
            for step, slews in self.relaxed_steps(constraint_template, pulse_template).items():
                self.measure_relaxed(self.setup_arc, slews, self.relaxed_slew, step)
        found = self.tables(constraint_template, pulse_template)
        jobs = [lambda item=item, case=case, x=x: item.row_chain(case, x) for item in found for case, x in item.rows()]
        run_jobs(jobs, threads)
        if refine_tables:
            refine(found, threads)
        return found


def measure(runner, cell, ports, kind, corner, header, netlist, model, load, env=None, progress=None,
            refine_tables=True):
    """The constraint tables, the relaxed figures and the window check of one cell at one corner."""
    engine = Engine(runner, cell, ports, kind, corner, header, netlist, model, load, env, progress)
    found = engine.measure(header.templates["constraint_template_7x7"], header.templates["mpw_constraint_template_7x7"],
                           refine_tables)
    relaxed = [{"related_slew": key[0], "output_edge": key[1], "step_ps": key[2],
                **({"kind": key[3]} if len(key) > 3 else {}), **figures}
               for key, figures in sorted(engine.relaxed.items())]
    return {
        "tables": [item.record() for item in found],
        "relaxed": relaxed,
        "relaxed_probes": engine.relaxed_probes,
        "relaxed_simulated": engine.relaxed_simulated,
        "windows": windows(found),
        "probes": engine.relaxed_probes + sum(item.probes for item in found),
    }
