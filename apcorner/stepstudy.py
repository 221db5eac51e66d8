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

# probe step rule: cell, arc class, constrained pin, edge, constrained and related slew (ps);
# a pulse-width point has no related slew
GATE_CELL = "ICGx1_ASAP7_75t_R"
RULE_POINTS = (
    (CELL, "flop_setup", "D", "fall", 320.0, 320.0),
    (CELL, "flop_hold", "D", "rise", 320.0, 5.0),
    (CELL, "flop_hold", "D", "fall", 5.0, 320.0),
    (CELL, "flop_pulse", "CLK", "fall", 320.0, None),
    (GATE_CELL, "gate_setup", "ENA", "rise", 320.0, 320.0),
    (GATE_CELL, "gate_hold", "ENA", "fall", 5.0, 320.0),
    (GATE_CELL, "gate_hold", "SE", "rise", 320.0, 5.0),
    (GATE_CELL, "gate_pulse", "CLK", "rise", 320.0, None),
    (GATE_CELL, "gate_pulse", "CLK", "fall", 320.0, None),
    (CELL, "flop_setup", "D", "rise", 5.0, 5.0),
    (CELL, "flop_pulse", "CLK", "rise", 5.0, None),
    (GATE_CELL, "gate_hold", "ENA", "rise", 5.0, 5.0),
    (GATE_CELL, "gate_pulse", "CLK", "fall", 5.0, None),
)
PULSE_TESTS = ("flop_pulse", "gate_pulse")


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


def point_bisections(engine, arc, edge, slew, related, variables):
    """(case, job) of every data case of one point, each job bisecting to CONSTRAINT_STOP_PS from the first-point
    bracket of `apcorner sim`; related is ignored for a pulse width."""
    pulse = arc.test in PULSE_TESTS
    cases = constraint.PULSE_CASES if arc.test == "flop_pulse" else (None,)
    item = constraint.ConstraintTable(
        arc, edge, variables, [slew], None if pulse else [related], cases,
        engine.pulse_probe if pulse else engine.constraint_probe,
        engine.pulse_bracket if pulse else engine.constraint_bracket)
    column = None if pulse else related

    def passes(case):
        probe = item.probe_factory(item, case, slew, column)
        return lambda separation: probe(separation).passed

    return [(case, lambda case=case: search.bisect(
        passes(case), *item.first_bracket(item, case, slew, column),
        floor=decks.WIDTH_FLOOR_PS if pulse else None, stop=CONSTRAINT_STOP_PS).value) for case in cases]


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
                for case, job in point_bisections(engine, arc, edge, slew, related, variables):
                    table = f"{arc.timing_type} {constraint.LIBERTY_TABLE[edge]}" + ("" if case is None else f" D={case}")
                    keys.append((step, (name, slew, related), table))
                    jobs.append(job)

    figures = {step: {} for step in CONSTRAINT_STEPS}
    for (step, point, table), value in zip(keys, constraint.run_jobs(jobs, threads)):
        figures[step].setdefault(point, {})[table] = value
    return figures


def probe_ramps(test, edge, slew, related, lib_header):
    """The ramps (ps) from which a probe of the point takes its largest step, as its deck picks them."""
    if test in PULSE_TESTS:
        return decks.ramp_ps(slew, lib_header), decks.ramp_ps(decks.PULSE_DATA_SLEW_PS, lib_header)
    return decks.ramp_ps(slew, lib_header, edge), decks.ramp_ps(related, lib_header)


def rule_half(runner, build, threads, floor):
    """Figures {(cell, corner, slew, related slew): {table: value}} of RULE_POINTS under the current probe step
    setting, and the probe step {(cell, test, pin, edge, slew, related slew): ps} of every point."""
    jobs, keys, steps = [], [], {}
    for cell in dict.fromkeys(point[0] for point in RULE_POINTS):
        lib_header = header.read(kit.header_path(kit.flavour(cell)))
        netlist = characterise.prepare(cell, build)
        ports = kit.ports(cell)
        kind = cells.kind(cell)
        env = decks.environment()
        load = characterise.constraint_load(lib_header.templates["delay_template_7x7"].indices[1])
        variables = lib_header.templates["constraint_template_7x7"].variables
        arcs = {(arc.test, arc.pin): arc for arc in kind.constraints}
        points = [point for point in RULE_POINTS if point[0] == cell]
        for point in points:
            _, test, _, edge, slew, related = point
            steps[point] = decks.probe_step(floor, *probe_ramps(test, edge, slew, related, lib_header))

        for name in CORNERS:
            corner = characterise.corner_for(name, lib_header)
            model = kit.model_path(corner.process)
            engine = constraint.Engine(runner, cell, ports, kind, corner, lib_header, netlist, model, load, env,
                                       maxstep=floor)
            engine.relaxed_slew = lib_header.templates["constraint_template_7x7"].indices[0][0]
            for _, test, pin, edge, slew, related in points:
                arc = arcs[(test, pin)]
                for case, job in point_bisections(engine, arc, edge, slew, related, variables):
                    table = (f"{pin} {arc.timing_type} {constraint.LIBERTY_TABLE[edge]}"
                             + ("" if case is None else f" {arc.data}={case}"))
                    keys.append(((cell, name, slew, related), table))
                    jobs.append(job)

    figures = {}
    for (point, table), value in zip(keys, constraint.run_jobs(jobs, threads)):
        figures.setdefault(point, {})[table] = value
    return figures, steps


def simulate_rule(runner, build, threads=64):
    """Figures {"rule" or "floor": {(cell, corner, slew, related slew): {table: value}}} of RULE_POINTS, bisected with
    the product's probe step rule and with every probe at the floor, and the probe steps of both halves."""
    rule, rule_steps = rule_half(runner, build, threads, decks.PROBE_STEP_PS)

    # every probe at the delay deck's 1 ps, the relaxed probes too; the setting must be restored even when a run fails
    kept = decks.STEPS_PER_RAMP
    decks.STEPS_PER_RAMP = math.inf
    try:
        floor, floor_steps = rule_half(runner, build, threads, decks.MAXSTEP_PS)
    finally:
        decks.STEPS_PER_RAMP = kept

    for point, step in rule_steps.items():
        if not step > floor_steps[point]:
            raise ApcornerError(f"{point[0]} {point[2]} {point[1]} {point[3]} at {slews(point[4], point[5])}: the "
                                f"rule's step of {step:g} ps is not above the {floor_steps[point]:g} ps floor, "
                                f"so the point does not test the rule")
    return {"rule": rule, "floor": floor}, {"rule": rule_steps, "floor": floor_steps}


def slews(slew, related):
    return f"{slew:g} ps" if related is None else f"{slew:g}/{related:g} ps"


def describe_rule(point):
    return f"{point[0]} {point[1]} {slews(point[2], point[3])}"


def compare_rule(figures, limit=LIMIT_PS):
    """Largest change of every cell and corner, and overall, between the probes with the rule and at the floor."""
    rule, floor = figures.get("rule"), figures.get("floor")
    if not rule or not floor:
        raise ApcornerError("the probe step rule needs figures both with the rule and at the floor")
    unmatched = [point for point in list(rule) + list(floor) if (point in rule) != (point in floor)]
    if unmatched:
        points = ", ".join(describe_rule(point) for point in unmatched)
        raise ApcornerError(f"points not run both with the rule and at the floor: {points}")

    worst = {}
    for point, values in rule.items():
        if set(values) != set(floor[point]):
            raise ApcornerError(f"{describe_rule(point)}: tables differ between the rule and the floor")
        for table, value in values.items():
            change = abs(value - floor[point][table])
            group = point[:2]
            if group not in worst or change > worst[group]["change"]:
                worst[group] = {"cell": point[0], "corner": point[1], "slew": point[2], "related": point[3],
                                "table": table, "change": change, "rule": value, "floor": floor[point][table]}
    rows = [worst[group] for group in sorted(worst)]
    overall = max(rows, key=lambda row: row["change"])
    return {"rows": rows, "worst": overall, "limit": limit, "passed": overall["change"] <= limit}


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


def rule_note():
    """The sentences on which slews and which constraint points ran at the probe step rule's step."""
    lib_header = header.read(kit.header_path(kit.flavour(CELL)))
    raised = [(slew, decks.probe_step(decks.MAXSTEP_PS, decks.ramp_ps(slew, lib_header)))
              for slew in lib_header.templates["constraint_template_7x7"].indices[0]]
    raised = [(slew, step) for slew, step in raised if step > decks.MAXSTEP_PS]
    if not raised:
        return []
    sentences = [f"Note that a probe's largest step now follows the probe step rule of the last section, so the "
                 f"probes at {spoken([slew for slew, _ in raised], 'ps')} slews ran at the rule's step of "
                 f"{spoken([step for _, step in raised], 'ps')}, not at the step the table names."]

    # points that left the named step, in their own probes or in their relaxed probes
    relaxed_slew = lib_header.templates["constraint_template_7x7"].indices[0][0]
    named = [decks.number(step) for step in CONSTRAINT_STEPS]

    def taken(run):
        if run == named:
            return "the named step"
        if len(set(run)) == 1:
            return f"{run[0]:g} ps at every step of the table"
        return f"{spoken(run, 'ps')} for the steps of {spoken(CONSTRAINT_STEPS, 'ps')}"

    moved, kept = {}, []
    for test, edge, slew, related in CONSTRAINT_POINTS:
        name = f"{test.replace('flop_', '')} {edge} at {slew:g}/{related:g} ps"
        ramps = probe_ramps(test, edge, slew, related, lib_header)
        relaxed_ramps = (decks.ramp_ps(relaxed_slew, lib_header),
                         decks.ramp_ps(slew if test in PULSE_TESTS else related, lib_header))
        run = [decks.probe_step(step, *ramps) for step in CONSTRAINT_STEPS]
        relaxed_run = [decks.probe_step(step, *relaxed_ramps) for step in CONSTRAINT_STEPS]
        if run == relaxed_run == named:
            kept.append(name)
        else:
            moved.setdefault((tuple(run), tuple(relaxed_run)), []).append(name)
    if not moved:
        sentences.append("None of the points above is affected.")
        return [" ".join(sentences), ""]

    told = []
    for (run, relaxed_run), names in moved.items():
        if run == relaxed_run:
            told.append(f"{listed(names)} ran at {taken(list(run))}, relaxed probes included")
        else:
            told.append(f"the probes of {listed(names)} ran at {taken(list(run))}, but their relaxed probes ran at "
                        f"{taken(list(relaxed_run))}")
    told[0] = f"Of the points above, {told[0]}"
    sentences += [f"{phrase[0].upper()}{phrase[1:]}." for phrase in told]
    if kept:
        sentences.append(f"Only {listed(kept)} {'compare' if len(kept) > 1 else 'compares'} the steps the table "
                         f"names in full.")
    else:
        sentences.append("No point compares the steps the table names in full.")
    return [" ".join(sentences), ""]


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
        *rule_note(),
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


def rule_section(result, steps):
    rule_steps = sorted(set(steps["rule"].values()))
    floor_steps = sorted(set(steps["floor"].values()))
    slowest = sorted({max(point[4], point[5] or 0.0) for point in RULE_POINTS})
    points = {}
    for cell, test, pin, edge, slew, related in RULE_POINTS:
        points.setdefault(cell, []).append(f"{pin} {test.split('_')[1]} {edge} at {slews(slew, related)}")
    cases = list(dict.fromkeys(point[0] for point in RULE_POINTS if point[1] == "flop_pulse"))
    lines = [
        "",
        "## The probe step rule",
        "",
        f"A constraint or pulse-width probe takes its slowest ramp divided by {decks.STEPS_PER_RAMP:g} as its largest "
        f"step, but never less than the {decks.PROBE_STEP_PS:g} ps probe floor, while the delay decks run at "
        f"{decks.MAXSTEP_PS:g} ps. To see what the rule and the floor change, the probes of "
        f"{listed(list(points))} were bisected to {CONSTRAINT_STOP_PS:g} ps at the same corners, at points with a "
        f"{spoken(slowest, 'ps')} slew on one pin or both, once with the rule and once with every probe at {decks.MAXSTEP_PS:g} ps. "
        f"The relaxed probes followed the same setting. With the rule the probes ran at {spoken(rule_steps, 'ps')}, "
        f"and without it at {spoken(floor_steps, 'ps')}."
        + "".join(f" The points of {cell} were {listed(names)} (constrained and related slew)."
                  for cell, names in points.items())
        + "".join(f" The pulse widths of {cell} were taken with D=0 and with D=1." for cell in cases),
        "",
        "| cell | corner | largest change (ps) | table and slews | with the rule (ps) | at 1 ps (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['change']:.3f} | {row['table']} at "
                     f"{slews(row['slew'], row['related'])} | {row['rule']:.3f} | {row['floor']:.3f} |")
    lines.append("")
    worst = result["worst"]
    where_worst = (f"{worst['table']} at {slews(worst['slew'], worst['related'])} of {worst['cell']} at "
                   f"{worst['corner']} moves by {worst['change']:.3f} ps")
    if result["passed"]:
        lines.append(f"The probe step rule and floor pass, because running every probe at {decks.MAXSTEP_PS:g} ps "
                     f"moves no constraint by more than "
                     f"{result['limit']:g} ps ({where_worst}).")
    else:
        lines.append(f"The probe step rule and floor fail, because running every probe at {decks.MAXSTEP_PS:g} ps "
                     f"moves a constraint by more than "
                     f"{result['limit']:g} ps ({where_worst}).")
    return lines


def report(result, version, today, constraints=None, rule=None, rule_steps=None):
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
    if rule is not None:
        lines += rule_section(rule, rule_steps)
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
        rule_figures, rule_steps = simulate_rule(runner, args.build)
        rule = compare_rule(rule_figures)
        text = report(result, spice.ngspice_release(), datetime.date.today(), constraints, rule, rule_steps)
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
    if not rule["passed"]:
        worst = rule["worst"]
        print(f"stepstudy: dropping the probe step rule moves {worst['table']} at "
              f"{slews(worst['slew'], worst['related'])} of {worst['cell']} at {worst['corner']} "
              f"by {worst['change']:.3f} ps", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
