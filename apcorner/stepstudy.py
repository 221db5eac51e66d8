"""Time step study: the CLK to QN delay deck and the constraint probes of `apcorner sim` at several largest steps.

A small slew and load grid of one flop is simulated at two corners for every largest
step, and a few setup, hold and pulse-width points are bisected finely at each step.
Each step is compared with the next smaller one, and the chosen step (decks.MAXSTEP_PS)
passes when halving it moves no table figure and no constraint by more than 0.1 ps.
Slow-ramp points of the flop and the clock gate are then bisected with the probe step
rule and with every probe at the floor, and the rule passes under the same limit.
"""

import argparse
import dataclasses
import datetime
import math
import sys
import threading
import time
from pathlib import Path

from . import cells, characterise, decks, header, kit, spice
from .errors import ApcornerError
from .measure import constraint, delay, search

CELL = "DFFHQNx1_ASAP7_75t_R"
RELATED = "CLK"
OUTPUT = "QN"
CORNERS = ("tt", "wcs_cold")
SLEWS = (5.0, 40.0, 320.0)
LOADS = (0.72, 5.76, 46.08)
STEPS = (0.25, 0.5, 1.0, 2.0, 5.0)
LIMIT_PS = 0.1

# constraint probes: both CI cells at three corners, every constraint arc and edge, each pin at
# the least and greatest slew of the grid, and the two points whose tables were left out
STUDY_CELLS = (CELL, "ICGx1_ASAP7_75t_R")
STUDY_CORNERS = ("tt", "wcs_cold", "bcf")
STUDY_SLEWS = (5.0, 320.0)
EXTRA_POINTS = (
    (CELL, "wcs_cold", "flop_setup", "D", "fall", 5.0, 160.0),
    ("ICGx1_ASAP7_75t_R", "tt", "gate_setup", "ENA", "rise", 20.0, 320.0),
)
PULSE_TESTS = ("flop_pulse", "gate_pulse")

# a reference is the value at the step where one more halving moves it by no more than
# CONVERGED_PS; every bisection of the study stops at STUDY_STOP_PS
REFERENCE_STEPS = (1.0, 0.5, 0.25, 0.125, 0.0625, 0.03125, 0.015625)
CONVERGED_PS = 0.02
STUDY_STOP_PS = 0.005
RESTART_HALF_PS = 0.25
RUN_DOWN_TO_PS = 0.25
STAGED_LIMIT_PS = 0.02


@dataclasses.dataclass(frozen=True)
class StudyPoint:
    cell: str
    corner: str
    test: str
    pin: str
    edge: str
    slew: float
    related: float = None
    case: int = None

    @property
    def slews(self):
        return slews(self.slew, self.related)

    def label(self, timing_type):
        case = "" if self.case is None else f" D={self.case}"
        return f"{self.pin} {timing_type} {constraint.LIBERTY_TABLE[self.edge]}{case}"


def step_deck(tables, slew, load, step):
    """The deck of ArcTables.deck with another largest step, the step added to its name."""
    deck = decks.delay_deck(
        tables.cell, tables.ports, tables.arc, tables.corner, tables.header, slew, load, tables.netlist,
        tables.model, tables.env, maxstep=step,
    )
    return dataclasses.replace(deck, name=f"{deck.name}/maxstep{step:g}")


def simulate(runner, build):
    """Figures {step: {(corner, slew, load): {table: value}}} of every run."""
    lib_header = header.read(kit.header_path(kit.flavour(CELL)))
    netlist = characterise.prepare(CELL, build)
    ports = kit.ports(CELL)
    arc = next(arc for arc in cells.kind(CELL).delay_arcs if (arc.related, arc.output) == (RELATED, OUTPUT))
    env = decks.environment()

    # every deck of the study
    jobs = []
    for name in CORNERS:
        corner = characterise.corner_for(name, lib_header)
        model = kit.model_path(corner.process)
        tables = delay.ArcTables(runner, CELL, ports, arc, corner, lib_header, netlist, model, env)
        for step in STEPS:
            for slew in SLEWS:
                for load in LOADS:
                    jobs.append((step, (name, slew, load), corner, step_deck(tables, slew, load, step)))

    outcomes = runner.run_all([deck for _, _, _, deck in jobs])
    figures = {step: {} for step in STEPS}
    for (step, point, corner, deck), outcome in zip(jobs, outcomes):
        figures[step][point] = delay.point_values(outcome, corner.voltage, lib_header, deck.name)
    return figures


def study_points():
    """Every StudyPoint of the constraint study, the extra points last."""
    found = []
    for cell in STUDY_CELLS:
        kind = cells.kind(cell)
        for corner in STUDY_CORNERS:
            for arc in kind.constraints:
                cases = constraint.PULSE_CASES if arc.test == "flop_pulse" else (None,)
                for edge in constraint.EDGES:
                    if arc.test in PULSE_TESTS:
                        pairs = [(slew, None) for slew in STUDY_SLEWS]
                    else:
                        pairs = [(slew, related) for slew in STUDY_SLEWS for related in STUDY_SLEWS]
                    for slew, related in pairs:
                        for case in cases:
                            found.append(StudyPoint(cell, corner, arc.test, arc.pin, edge, slew, related, case))
    for cell, corner, test, pin, edge, slew, related in EXTRA_POINTS:
        found.append(StudyPoint(cell, corner, test, pin, edge, slew, related))
    return found


class Bench:
    """Engines of one cell and corner at every step setting, shared by the points' searches."""

    def __init__(self, runner, build, cell, corner_name):
        self.runner = runner
        self.cell = cell
        self.header = header.read(kit.header_path(kit.flavour(cell)))
        self.netlist = characterise.prepare(cell, build)
        self.kind = cells.kind(cell)
        self.corner = characterise.corner_for(corner_name, self.header)
        self.model = kit.model_path(self.corner.process)
        self.load = characterise.constraint_load(self.header.templates["delay_template_7x7"].indices[1])
        self.variables = self.header.templates["constraint_template_7x7"].variables
        self.env = decks.environment()
        self.engines = {}
        self.lock = threading.Lock()

    engine_class = constraint.Engine

    def engine(self, step, fine_step):
        with self.lock:
            if (step, fine_step) not in self.engines:
                engine = self.engine_class(self.runner, self.cell, kit.ports(self.cell), self.kind, self.corner,
                                           self.header, self.netlist, self.model, self.load, self.env,
                                           maxstep=step, steps=lambda test, edge: (step, fine_step))
                engine.relaxed_slew = self.header.templates["constraint_template_7x7"].indices[0][0]
                self.engines[(step, fine_step)] = engine
            return self.engines[(step, fine_step)]

    def arc(self, point):
        return next(arc for arc in self.kind.constraints if (arc.test, arc.pin) == (point.test, point.pin))

    def table(self, point, engine):
        pulse = point.test in PULSE_TESTS
        cases = (point.case,)
        return constraint.ConstraintTable(
            self.arc(point), point.edge, self.variables, [point.slew], None if pulse else [point.related], cases,
            engine.pulse_probe if pulse else engine.constraint_probe,
            engine.pulse_bracket if pulse else engine.constraint_bracket,
            engine.fine_factory(self.arc(point), point.edge))

    def passes(self, point, engine, fine=False):
        item = self.table(point, engine)
        factory = item.fine_factory if fine else item.probe_factory
        probe = factory(item, point.case, point.slew, point.related)
        return lambda separation: probe(separation).passed

    def first_bracket(self, point, engine):
        item = self.table(point, engine)
        return item.first_bracket(item, point.case, point.slew, point.related)


def floor_of(point):
    return decks.WIDTH_FLOOR_PS if point.test in PULSE_TESTS else None


def around(point, value, half=RESTART_HALF_PS):
    low = value - half
    floor = floor_of(point)
    return (low if floor is None else max(low, floor)), value + half


def product_steps(point):
    """(largest step, fine step or None) at which `apcorner sim` runs the point's probes."""
    return decks.probe_steps(point.test, point.edge)


def last_needed(point):
    """The step down to which a point runs even when it has converged: the fine step of a staged pulse-width
    search, which is set against the whole search at that step, and RUN_DOWN_TO_PS otherwise."""
    fine = product_steps(point)[1]
    return RUN_DOWN_TO_PS if fine is None else min(fine, RUN_DOWN_TO_PS)


def converge(bench, point):
    """{step: value} of the point with every probe, the relaxed ones too, at each step of REFERENCE_STEPS in turn,
    until one halving moves the value by no more than CONVERGED_PS and last_needed() has run, and whether it did.

    Each step after the first starts from RESTART_HALF_PS either side of the last value; an end that does not
    hold widens the bracket.
    """
    values = {}
    low = high = None
    for step in REFERENCE_STEPS:
        engine = bench.engine(step, step)
        if low is None:
            low, high = bench.first_bracket(point, engine)
        found = search.bisect(bench.passes(point, engine), low, high, floor=floor_of(point),
                              stop=STUDY_STOP_PS)
        values[step] = found.value
        move = abs(found.value - values[step * 2]) if step * 2 in values else RESTART_HALF_PS
        low, high = around(point, found.value)
        if len(values) > 1 and step <= last_needed(point) and move <= CONVERGED_PS:
            return values, True
    return values, False


def product_value(bench, point, near):
    """The point bisected to STUDY_STOP_PS as `apcorner sim` runs its probes (product_steps()): at its class's
    step, and where the class has a fine step, at the first step until the bracket is at most
    decks.COARSE_UNTIL_PS wide, then with both ends judged again at the fine step and on to the stop there; each
    relaxed probe at the step of the probes it serves. near centres the first bracket, which for a staged search is
    wider than the coarse stage's stop, so that it always takes coarse probes first."""
    step, fine = product_steps(point)
    engine = bench.engine(step, fine)
    floor = floor_of(point)
    if fine is None:
        low, high = around(point, near, 2 * RESTART_HALF_PS)
        return search.bisect(bench.passes(point, engine), low, high, floor=floor, stop=STUDY_STOP_PS).value
    low, high = around(point, near, 2 * RESTART_HALF_PS + decks.COARSE_UNTIL_PS)
    return search.staged_bisect(bench.passes(point, engine), bench.passes(point, engine, fine=True), low, high,
                                decks.COARSE_UNTIL_PS, floor=floor, stop=STUDY_STOP_PS).value


def simulate_constraints(runner, build, points=None, threads=256):
    """{point: {"steps": {step: value}, "reference": value, "product": value}} of every study point."""
    points = study_points() if points is None else points
    benches = {}
    for point in points:
        if (point.cell, point.corner) not in benches:
            benches[(point.cell, point.corner)] = Bench(runner, build, point.cell, point.corner)

    def job(point):
        bench = benches[(point.cell, point.corner)]
        values, converged = converge(bench, point)
        reference = values[min(values)]
        return {"steps": values, "reference": reference, "converged": converged,
                "product": product_value(bench, point, reference), "timing_type": bench.arc(point).timing_type}

    found = constraint.run_jobs([lambda point=point: job(point) for point in points], threads)
    return dict(zip(points, found))


def compare_constraints(figures, limit=LIMIT_PS, staged_limit=STAGED_LIMIT_PS):
    """Every point's difference of the product's steps against its reference, and of a staged pulse-width search
    against the whole search at its fine step; the worst of each and the verdict."""
    if not figures:
        raise ApcornerError("the constraint study has no figures")
    rows = []
    for point, found in figures.items():
        steps = found.get("steps") or {}
        for key in ("reference", "product"):
            value = found.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ApcornerError(f"{point}: {key} is not a number ({value!r})")
        if len(steps) < 2 or found["reference"] != steps[min(steps)]:
            raise ApcornerError(f"{point}: the reference is not the value at the finest of two or more steps")
        finest, before = sorted(steps)[:2]
        converged = found.get("converged")
        if not isinstance(converged, bool):
            raise ApcornerError(f"{point}: no word on whether the reference converged ({converged!r})")
        if converged != (abs(steps[finest] - steps[before]) <= CONVERGED_PS):
            raise ApcornerError(f"{point}: the last halving moved the value by {abs(steps[finest] - steps[before]):.3f}"
                                f" ps, which does not fit its word on convergence")
        staged = None
        fine = product_steps(point)[1]
        if fine is not None:
            if fine not in steps:
                raise ApcornerError(f"{point}: no whole search at {fine:g} ps to set the staged search against")
            staged = found["product"] - steps[fine]
        rows.append({"point": point, "table": point.label(found.get("timing_type", point.test)),
                     "steps": steps, "reference": found["reference"], "reference_step": finest,
                     "product": found["product"], "difference": found["product"] - found["reference"],
                     "staged": staged, "converged": converged})
    worst = max(rows, key=lambda row: abs(row["difference"]))
    pulses = [row for row in rows if row["staged"] is not None]
    worst_staged = max(pulses, key=lambda row: abs(row["staged"])) if pulses else None
    unconverged = [row for row in rows if not row["converged"]]
    passed = (abs(worst["difference"]) <= limit and not unconverged
              and (worst_staged is None or abs(worst_staged["staged"]) <= staged_limit))
    return {"rows": rows, "worst": worst, "worst_staged": worst_staged, "limit": limit,
            "staged_limit": staged_limit, "unconverged": unconverged, "passed": passed}


def slews(slew, related):
    return f"{slew:g} ps" if related is None else f"{slew:g}/{related:g} ps"


def describe(point):
    return f"{point[0]} {point[1]:g} ps {point[2]:g} fF"


def compare(figures, chosen=decks.MAXSTEP_PS, limit=LIMIT_PS):
    """Largest change of any figure of every step against the next smaller step, and the verdict."""
    steps = sorted(figures)
    rows = []
    for smaller, step in zip(steps, steps[1:]):
        here, there = figures[step], figures[smaller]
        if not here:
            raise ApcornerError(f"no figures at maxstep {step:g} ps")
        unmatched = sorted(set(here) ^ set(there))
        if unmatched:
            points = ", ".join(describe(point) for point in unmatched)
            raise ApcornerError(f"points not run at both maxstep {smaller:g} and {step:g} ps: {points}")

        worst = None
        for point, values in here.items():
            if set(values) != set(there[point]):
                raise ApcornerError(f"{describe(point)}: tables differ between maxstep {smaller:g} and {step:g} ps")
            for table, value in values.items():
                change = abs(value - there[point][table])
                if worst is None or change > worst["change"]:
                    worst = {"step": step, "against": smaller, "change": change, "table": table,
                             "corner": point[0], "slew": point[1], "load": point[2]}
        rows.append(worst)

    # the chosen step against exactly half of it
    halved = [row for row in rows if row["step"] == chosen and row["against"] == chosen / 2]
    if not halved:
        raise ApcornerError(f"the study has no run at maxstep {chosen:g} ps and at half of it")
    return {"rows": rows, "chosen": halved[0], "limit": limit, "passed": halved[0]["change"] <= limit}


def spoken(values, unit):
    words = [f"{value:g}" for value in values]
    if len(words) == 1:
        return f"{words[0]} {unit}"
    return f"{', '.join(words[:-1])} and {words[-1]} {unit}"


def listed(phrases):
    return phrases[0] if len(phrases) == 1 else f"{', '.join(phrases[:-1])} and {phrases[-1]}"


def where(row):
    return f"{row['table']} at {row['slew']:g} ps, {row['load']:g} fF"


def reference_text(row):
    if row["converged"]:
        return f"{row['reference']:.3f}"
    return f"not converged ({row['reference']:.3f} at the finest step)"


def class_steps(result):
    """{arc class: the finest reference step among its points}, the step the second simulation runs at."""
    steps = {}
    for row in result["rows"]:
        test = row["point"].test
        steps[test] = min(steps.get(test, math.inf), row["reference_step"])
    return steps


def pulse_rule():
    """The pulse-width step rule in words, from decks.PULSE_STEPS_PS."""
    names = {"flop_pulse": "the flop's", "gate_pulse": "the clock gate's"}
    phrases = []
    for (test, edge), (step, fine) in decks.PULSE_STEPS_PS.items():
        pulse = f"{names.get(test, test)} {'high' if edge == 'rise' else 'low'} pulse"
        if fine is None:
            phrases.append(f"{pulse} at {step:g} ps")
        else:
            phrases.append(f"{pulse} at {step:g} ps until the bracket is {decks.COARSE_UNTIL_PS:g} ps wide and at "
                           f"{fine:g} ps after")
    return listed(phrases)


def constraint_section(result):
    worst, staged = result["worst"], result["worst_staged"]
    corners = sorted({row["point"].corner for row in result["rows"]}, key=STUDY_CORNERS.index)
    lines = [
        "",
        "## Constraint probes",
        "",
        f"Each setup, hold and pulse-width point below was bisected to {STUDY_STOP_PS:g} ps with the probes of "
        f"`apcorner sim`, first with every probe (the relaxed ones too) at a largest step of "
        f"{REFERENCE_STEPS[0]:g} ps, then at half of it, and so on, until one halving moved the value by no more than "
        f"{CONVERGED_PS:g} ps and {RUN_DOWN_TO_PS:g} ps had run (for a staged pulse-width class, its fine step). "
        f"The value at the last step is the point's "
        f"reference. The points are every constraint arc and edge of {listed(list(STUDY_CELLS))} at "
        f"{listed(corners)}, with each pin at {spoken(STUDY_SLEWS, 'ps')} (constrained and related slew), the "
        f"pulse widths of {CELL} with D=0 and with D=1, and the two points whose tables were left out of their "
        f"libraries.",
        "",
        f"The same points were then bisected as `apcorner sim` runs its probes: setup and hold at "
        f"{decks.PROBE_STEP_PS:g} ps, each pulse width at the step of its class ({pulse_rule()}), and each relaxed probe at the step of the probes it "
        f"serves. That value must lie within {result['limit']:g} ps of the reference, and a staged pulse-width "
        f"search within {result['staged_limit']:g} ps of the whole search at its fine step.",
        "",
        "| cell | corner | table | slews (ps) | steps run (ps) | reference (ps) | as `apcorner sim` (ps) | difference (ps) "
        "| staged against the fine step (ps) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        point = row["point"]
        staged_text = "" if row["staged"] is None else f"{row['staged']:+.3f}"
        lines.append(f"| {point.cell} | {point.corner} | {row['table']} | {point.slews} | "
                     f"{', '.join(f'{step:g}' for step in sorted(row['steps'], reverse=True))} | {reference_text(row)} | "
                     f"{row['product']:.3f} | {row['difference']:+.3f} | {staged_text} |".replace(" |  |", " | |"))
    lines.append("")
    where_worst = (f"{worst['table']} of {worst['point'].cell} at {worst['point'].corner}, "
                   f"{worst['point'].slews}, {worst['difference']:+.3f} ps")
    verdict = "pass" if result["passed"] else "fail"
    sentence = (f"The probe steps {verdict}. The largest difference from the reference is {where_worst} "
                f"(limit {result['limit']:g} ps)")
    if result["unconverged"]:
        sentence += (f"; {len(result['unconverged'])} point{'s' if len(result['unconverged']) > 1 else ''} did not "
                     f"converge down to {REFERENCE_STEPS[-1]:g} ps ("
                     + "; ".join(f"{row['table']} of {row['point'].cell} at {row['point'].corner}, "
                                 f"{row['point'].slews}" for row in result["unconverged"]) + ")")
    if staged is not None:
        sentence += (f", and the largest of a staged search against the whole search at its fine step "
                     f"is {staged['table']} of {staged['point'].cell} at {staged['point'].corner}, "
                     f"{staged['point'].slews}, {staged['staged']:+.3f} ps (limit {result['staged_limit']:g} ps)")
    lines.append(sentence + ".")
    lines += ["", "## Reference step of each probe class", "",
              "The second simulation (`python -m apcorner.second`) runs each class at the finest step at which a "
              "point of that class took its reference.", "",
              "| probe class | points | reference step (ps) |", "|---|---|---|"]
    for test, step in class_steps(result).items():
        count = sum(1 for row in result["rows"] if row["point"].test == test)
        lines.append(f"| {test} | {count} | {step:g} |")
    return lines


def report(result, version, today, constraints=None):
    chosen = result["chosen"]
    lines = [
        "<!-- generated by `python -m apcorner.stepstudy`, must not be edited -->",
        "# Time step study",
        "",
        f"The CLK to QN delay deck of `apcorner sim` was run for {CELL} at the corners {' and '.join(CORNERS)}, "
        f"at the slews {spoken(SLEWS, 'ps')} and the loads {spoken(LOADS, 'fF')}, with the largest transient step "
        f"set to {spoken(STEPS, 'ps')} and the print step left at {decks.TSTEP_PS:g} ps "
        f"({version}, {today.isoformat()}).",
        "",
        "| largest step (ps) | against (ps) | largest change (ps) | table and point | corner |",
        "|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        lines.append(f"| {row['step']:g} | {row['against']:g} | {row['change']:.3f} | {where(row)} | {row['corner']} |")
    lines.append("")

    step = f"{chosen['step']:g} ps"
    worst = f"{where(chosen)} at {chosen['corner']} moves by {chosen['change']:.3f} ps"
    if result["passed"]:
        lines.append(f"The chosen largest step of {step} passes, because halving it moves no figure by more than "
                     f"{result['limit']:g} ps ({worst}).")
    else:
        lines.append(f"The chosen largest step of {step} fails, because halving it moves a figure by more than "
                     f"{result['limit']:g} ps ({worst}).")
    if constraints is not None:
        lines += constraint_section(constraints)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apcorner.stepstudy",
                                     description="delay and slew against the largest transient step")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the core count)")
    parser.add_argument("-o", "--output", default="reports/time-step.md")
    parser.add_argument("--build", default="build/stepstudy", help="own build folder with run folders and cache")
    parser.add_argument("--corners", nargs="+", choices=STUDY_CORNERS, default=list(STUDY_CORNERS),
                        help="constraint corners to run (a report of fewer than all is a trial)")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        runner = spice.Runner(args.build, kit.osdi_path(), args.jobs, label="stepstudy")
        result = compare(simulate(runner, args.build))
        points = [point for point in study_points() if point.corner in args.corners]
        constraints = compare_constraints(simulate_constraints(runner, args.build, points))
        text = report(result, spice.ngspice_release(), datetime.date.today(), constraints)
    except ApcornerError as error:
        print(f"stepstudy: error: {error}", file=sys.stderr)
        return 2

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"{runner.runs} simulated, {runner.hits} cached, {time.time() - started:.0f} s -> {output}")
    failed = False
    if not result["passed"]:
        chosen = result["chosen"]
        print(f"stepstudy: halving maxstep {chosen['step']:g} ps moves {where(chosen)} at {chosen['corner']} "
              f"by {chosen['change']:.3f} ps", file=sys.stderr)
        failed = True
    if not constraints["passed"]:
        verdict = next(line for line in constraint_section(constraints) if line.startswith("The probe steps "))
        print(f"stepstudy: {verdict}", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
