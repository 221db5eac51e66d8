"""Time step study: the CLK to QN delay deck and the constraint probes of `apcorner sim` at several largest steps.

A small slew and load grid of one flop is simulated at two corners for every largest
step, and a few setup, hold and pulse-width points are bisected finely at each step.
Each step is compared with the next smaller one. The chosen step (decks.MAXSTEP_PS)
passes when halving it moves no table figure and no constraint by more than 0.1 ps.
"""

import argparse
import dataclasses
import datetime
import sys
import time
from pathlib import Path

from . import cells, characterise, decks, header, kit, spice
from .errors import ApcornerError
from .measure import constraint, delay

CELL = "DFFHQNx1_ASAP7_75t_R"
RELATED = "CLK"
OUTPUT = "QN"
CORNERS = ("tt", "wcs_cold")
SLEWS = (5.0, 40.0, 320.0)
LOADS = (0.72, 5.76, 46.08)
STEPS = (0.25, 0.5, 1.0, 2.0, 5.0)
LIMIT_PS = 0.1

# constraint points: arc class, constrained edge, constrained and related slew (ps)
CONSTRAINT_POINTS = (
    ("flop_setup", "rise", 5.0, 5.0),
    ("flop_setup", "fall", 320.0, 320.0),
    ("flop_hold", "rise", 320.0, 5.0),
    ("flop_hold", "fall", 5.0, 320.0),
    ("flop_pulse", "rise", 5.0, 5.0),
    ("flop_pulse", "fall", 320.0, 320.0),
)
CONSTRAINT_STEPS = (0.5, 1.0, 2.0)
# finer than the product's 0.25 ps, so that a move of 0.1 ps shows
CONSTRAINT_STOP_PS = 0.02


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


def simulate_constraints(runner, build, threads=64):
    """Figures {step: {(corner, slew, related slew): {table: value}}} of the constraint points, each bisected to
    CONSTRAINT_STOP_PS from the first-point bracket of `apcorner sim`, with the relaxed probes at the same step."""
    lib_header = header.read(kit.header_path(kit.flavour(CELL)))
    netlist = characterise.prepare(CELL, build)
    ports = kit.ports(CELL)
    kind = cells.kind(CELL)
    env = decks.environment()
    load = characterise.constraint_load(lib_header.templates["delay_template_7x7"].indices[1])
    variables = lib_header.templates["constraint_template_7x7"].variables
    arcs = {arc.test: arc for arc in kind.constraints}

    jobs, keys = [], []
    for name in CORNERS:
        corner = characterise.corner_for(name, lib_header)
        model = kit.model_path(corner.process)
        for step in CONSTRAINT_STEPS:
            engine = constraint.Engine(runner, CELL, ports, kind, corner, lib_header, netlist, model, load, env,
                                       maxstep=step)
            engine.relaxed_slew = lib_header.templates["constraint_template_7x7"].indices[0][0]
            for test, edge, slew, related in CONSTRAINT_POINTS:
                arc = arcs[test]
                pulse = test == "flop_pulse"
                cases = constraint.PULSE_CASES if pulse else (None,)
                item = constraint.ConstraintTable(
                    arc, edge, variables, [slew], None if pulse else [related], cases,
                    engine.pulse_probe if pulse else engine.constraint_probe,
                    engine.pulse_bracket if pulse else engine.constraint_bracket)
                for case in cases:
                    column = None if pulse else related
                    table = f"{arc.timing_type} {constraint.LIBERTY_TABLE[edge]}" + ("" if case is None else f" D={case}")
                    keys.append((step, (name, slew, related), table))
                    jobs.append(lambda item=item, case=case, slew=slew, column=column, pulse=pulse: constraint.bisect(
                        item.probe_factory(item, case, slew, column), *item.first_bracket(item, case, slew, column),
                        floor=decks.WIDTH_FLOOR_PS if pulse else None, stop=CONSTRAINT_STOP_PS).value)

    figures = {step: {} for step in CONSTRAINT_STEPS}
    for (step, point, table), value in zip(keys, constraint.run_jobs(jobs, threads)):
        figures[step].setdefault(point, {})[table] = value
    return figures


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
    return f"{', '.join(words[:-1])} and {words[-1]} {unit}"


def where(row):
    return f"{row['table']} at {row['slew']:g} ps, {row['load']:g} fF"


def constraint_section(result):
    chosen = result["chosen"]
    points = ", ".join(f"{test.replace('flop_', '')} {edge} at {slew:g}/{related:g} ps"
                       for test, edge, slew, related in CONSTRAINT_POINTS)
    lines = [
        "",
        "## Constraint probes",
        "",
        f"The setup, hold and pulse-width probes of `apcorner sim` were bisected to {CONSTRAINT_STOP_PS:g} ps at the "
        f"same corners, with the relaxed probes at the same largest step, at these points (constrained and related "
        f"slew): {points}. The pulse widths were taken with D=0 and with D=1.",
        "",
        "| largest step (ps) | against (ps) | largest change (ps) | table and slews | corner |",
        "|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        lines.append(f"| {row['step']:g} | {row['against']:g} | {row['change']:.3f} | {row['table']} at "
                     f"{row['slew']:g}/{row['load']:g} ps | {row['corner']} |")
    lines.append("")
    verdict = "pass" if result["passed"] else "fail"
    moves = "moves no constraint" if result["passed"] else "moves a constraint"
    lines.append(f"At the chosen largest step of {chosen['step']:g} ps the constraint probes {verdict}, because halving "
                 f"it {moves} by more than {result['limit']:g} ps ({chosen['table']} at {chosen['slew']:g}/"
                 f"{chosen['load']:g} ps at {chosen['corner']} moves by {chosen['change']:.3f} ps).")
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
    args = parser.parse_args(argv)

    started = time.time()
    try:
        runner = spice.Runner(args.build, kit.osdi_path(), args.jobs)
        result = compare(simulate(runner, args.build))
        constraints = compare(simulate_constraints(runner, args.build))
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
        chosen = constraints["chosen"]
        print(f"stepstudy: halving maxstep {chosen['step']:g} ps moves {chosen['table']} at {chosen['slew']:g}/"
              f"{chosen['load']:g} ps at {chosen['corner']} by {chosen['change']:.3f} ps", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
