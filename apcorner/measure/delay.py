"""Delay and slew tables of one edge-triggered arc, with grid refinement.

Every grid point is one transient that gives both output edges. Refinement then
simulates the geometric midpoint of every slew and load interval along the grid
lines; where the linear value between the neighbours misses the direct run by more
than 2.5% or 1 ps (whichever is larger), the midpoint joins the index as a whole
row or column. At most two passes run.
"""

from dataclasses import replace

from .. import cells, decks, spice, table
from ..errors import ApcornerError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REFINE_PCT = 2.5
REFINE_PS = 1.0
REFINE_PASSES = 2
SETTLED_SHARE = 0.05


def point_values(outcome, voltage, header, name):
    """The four table figures of one transient in ps, after the state and settling strobes."""
    values = outcome.values
    spice.require(values, decks.DELAY_MEASURES, name)
    low = SETTLED_SHARE * voltage
    high = (1 - SETTLED_SHARE) * voltage
    checks = (
        ("before_a", values["before_a"] > high, "output not high before edge a"),
        ("after_a", values["after_a"] < low, "output not settled low after edge a"),
        ("before_b", values["before_b"] < low, "output not low before edge b"),
        ("after_b", values["after_b"] > high, "output not settled high after edge b"),
    )
    for measure, good, text in checks:
        if not good:
            raise ApcornerError(f"{name}: {text} ({measure} = {values[measure]:.4g} V)")
    result = {
        "cell_fall": values["delay_fall"] * 1e12,
        "cell_rise": values["delay_rise"] * 1e12,
        "fall_transition": values["slew_fall"] * 1e12 / header.slew_derate,
        "rise_transition": values["slew_rise"] * 1e12 / header.slew_derate,
    }
    for key in ("fall_transition", "rise_transition"):
        if result[key] <= 0:
            raise ApcornerError(f"{name}: {key} is not positive ({result[key]:.4g} ps)")
    return result


class ArcTables:
    def __init__(self, runner, cell, ports, arc, corner, header, netlist, model, env=None, progress=None):
        self.runner = runner
        self.cell = cell
        self.ports = ports
        self.arc = arc
        self.corner = corner
        self.header = header
        self.netlist = netlist
        self.model = model
        self.env = env or decks.environment()
        self.progress = progress
        self.points = {}
        self.probes = 0

    def deck(self, slew, load):
        return decks.delay_deck(
            self.cell, self.ports, self.arc, self.corner, self.header, slew, load, self.netlist, self.model, self.env,
            maxstep=decks.delay_step(load),
        )

    def simulate(self, pairs):
        wanted = [pair for pair in dict.fromkeys(pairs) if pair not in self.points]
        batch = [self.deck(slew, load) for slew, load in wanted]
        outcomes = self.runner.run_all(batch, self.progress)
        self.probes += len(batch)
        for pair, deck, outcome in zip(wanted, batch, outcomes):
            self.points[pair] = point_values(outcome, self.corner.voltage, self.header, deck.name)

    def grid(self, slews, loads):
        return {name: [[self.points[(s, c)][name] for c in loads] for s in slews] for name in TABLES}

    def measure(self, slews, loads, refine=True):
        slews = [float(s) for s in slews]
        loads = [float(c) for c in loads]
        if self.progress is not None:
            midpoints = (len(slews) - 1) * len(loads) + len(slews) * (len(loads) - 1) if refine else 0
            self.progress.expect(len(slews) * len(loads) + midpoints)
        self.simulate([(s, c) for s in slews for c in loads])
        passes = []
        for number in range(REFINE_PASSES if refine else 0):
            slew_mid = [table.geometric_midpoint(a, b) for a, b in zip(slews, slews[1:])]
            load_mid = [table.geometric_midpoint(a, b) for a, b in zip(loads, loads[1:])]
            self.simulate([(s, c) for s in slew_mid for c in loads] + [(s, c) for s in slews for c in load_mid])
            add_slews, add_loads, misses = [], [], []
            for i, mid in enumerate(slew_mid):
                worst = self.worst_miss(mid, loads, lambda c, name: table.linear(
                    slews[i:i + 2], [self.points[(slews[i], c)][name], self.points[(slews[i + 1], c)][name]], mid))
                misses.append({"axis": "slew", "at": mid, **worst})
                if worst["over"]:
                    add_slews.append(mid)
            for j, mid in enumerate(load_mid):
                worst = self.worst_miss(mid, slews, lambda s, name: table.linear(
                    loads[j:j + 2], [self.points[(s, loads[j])][name], self.points[(s, loads[j + 1])][name]], mid),
                    slew_axis=False)
                misses.append({"axis": "load", "at": mid, **worst})
                if worst["over"]:
                    add_loads.append(mid)
            passes.append({"pass": number + 1, "added_slews": add_slews, "added_loads": add_loads, "midpoints": misses})
            if not add_slews and not add_loads:
                break
            slews = sorted(slews + add_slews)
            loads = sorted(loads + add_loads)
            self.simulate([(s, c) for s in slews for c in loads])
        return {"index_1": slews, "index_2": loads, "tables": self.grid(slews, loads), "refinement": passes}

    def worst_miss(self, mid, others, interpolate, slew_axis=True):
        worst = {"table": None, "other": None, "direct": 0.0, "linear": 0.0, "miss": 0.0, "limit": 0.0, "over": False}
        score = -1.0
        for other in others:
            pair = (mid, other) if slew_axis else (other, mid)
            for name in TABLES:
                direct = self.points[pair][name]
                guess = interpolate(other, name)
                miss = abs(guess - direct)
                limit = table.miss_limit(direct, REFINE_PCT, REFINE_PS)
                if miss / limit > score:
                    score = miss / limit
                    worst = {"table": name, "other": other, "direct": direct, "linear": guess,
                             "miss": miss, "limit": limit, "over": miss > limit}
        return worst


EDGE_TABLES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))


def slowest(states):
    """Per point and output edge, the state with the largest delay and its delay and transition.

    states maps a state name to its four tables on one grid. A tie keeps the first state
    in the given order.
    """
    if not states:
        raise ApcornerError("no side state was measured")
    names = list(states)
    shapes = {(len(grid["cell_rise"]), len(grid["cell_rise"][0])) for grid in states.values()}
    if len(shapes) != 1:
        raise ApcornerError(f"side states on different grids: {sorted(shapes)}")
    rows, columns = shapes.pop()
    tables = {name: [[None] * columns for _ in range(rows)] for name in TABLES}
    kept = {delay: [[None] * columns for _ in range(rows)] for delay, _ in EDGE_TABLES}
    for delay, transition in EDGE_TABLES:
        for i in range(rows):
            for j in range(columns):
                best = names[0]
                for name in names[1:]:
                    if states[name][delay][i][j] > states[best][delay][i][j]:
                        best = name
                tables[delay][i][j] = states[best][delay][i][j]
                tables[transition][i][j] = states[best][transition][i][j]
                kept[delay][i][j] = best
    return tables, kept


def measure_states(runner, cell, ports, arc, corner, header, netlist, model, slews, loads, env=None, progress=None,
                   refine=True):
    """The tables of an arc that switches in several side states, keeping the slowest state at each point.

    Each state is refined on its own; then every state is run on the union of the grids,
    so that the kept table has one index.
    """
    measured = {}
    for ties in arc.side_states():
        name = cells.state_name(ties)
        tables = ArcTables(runner, cell, ports, replace(arc, ties=ties), corner, header, netlist, model, env, progress)
        measured[name] = (tables, tables.measure(slews, loads, refine=refine))
    index_1 = sorted({s for _, result in measured.values() for s in result["index_1"]})
    index_2 = sorted({c for _, result in measured.values() for c in result["index_2"]})
    grids = {}
    for name, (tables, _) in measured.items():
        tables.simulate([(s, c) for s in index_1 for c in index_2])
        grids[name] = tables.grid(index_1, index_2)
    kept_tables, kept = slowest(grids)
    counts = {delay: {name: sum(row.count(name) for row in kept[delay]) for name in grids} for delay, _ in EDGE_TABLES}
    return {
        "index_1": index_1,
        "index_2": index_2,
        "tables": kept_tables,
        "refinement": {name: result["refinement"] for name, (_, result) in measured.items()},
        "states": {"kept": kept, "counts": counts, "tables": grids},
        "probes": sum(tables.probes for tables, _ in measured.values()),
    }
