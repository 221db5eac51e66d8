"""python -m apcorner.pulsestudy: how well the flop's pulse-width test is conditioned.

At every pulse-width point of DFFHQNx1 in the step study, the start of each window that follows
an output edge is moved SHIFT_PS earlier and later, and the point is searched again as
`apcorner sim` searches it; no limit may move by more than SHIFT_LIMIT_PS. At the D=0 high
pulse at 5 ps of every corner, the verdict is then swept at the fine step across the limit, and
every width from the first passing one on must pass.
"""

import argparse
import dataclasses
import datetime
import math
import sys
import time
from pathlib import Path

from . import decks, kit, spice, stepstudy
from .errors import ApcornerError
from .measure import constraint, passtest, search
from .measure.passtest import EDGES

CELL = stepstudy.CELL
SHIFT_PS = 1.0
SHIFT_LIMIT_PS = 0.05
WINDOWS = {"rise": ("held", "final"), "fall": ("final",)}
SWEEP_CORNERS = ("tt", "wcs", "wcs_cold", "bcf", "typ_hot", "kit_ss", "kit_ff")
SWEEP_HALF_PS = 0.5
SWEEP_STEP_PS = 0.05
FINE_STEP_PS = 0.125


class ShiftedEngine(constraint.Engine):
    """The flop's engine with the start of some pulse-probe windows moved, each deck named by its shifts."""

    shifts = {}

    def pulse_decks(self, item, case, x, y, step=None):
        if self.gate or self.latch:
            raise ApcornerError(f"{self.cell}: only a flop's pulse windows are shifted")
        arc, edge = item.arc, item.edge
        step = self.steps(arc.test, edge)[0] if step is None else step
        relaxed = {out_edge: self.relaxed_of(x, out_edge, step) for out_edge in EDGES}
        label = "/".join(f"{name}{shift:+g}" for name, shift in sorted(self.shifts.items())) or "unshifted"

        def make(width):
            deck = decks.pulse_deck(self.cell, self.ports, arc, edge, case, x, width, relaxed, self.corner,
                                    self.header, self.netlist, self.model, self.load, self.env, step,
                                    shifts=self.shifts)
            return dataclasses.replace(deck, name=f"{deck.name}/{label}")
        return make


class Bench(stepstudy.Bench):
    """The step study's bench of one corner, its engines with one set of window shifts."""

    engine_class = ShiftedEngine

    def __init__(self, runner, build, cell, corner_name, shifts=None):
        super().__init__(runner, build, cell, corner_name)
        self.shifts = dict(shifts or {})

    def engine(self, step, fine_step):
        engine = super().engine(step, fine_step)
        engine.shifts = self.shifts
        return engine


def product_search(bench, point):
    """The point searched as `apcorner sim` runs it, bisected to the step study's stop: stepstudy.product_value()
    centred on a first bisection at the class's step to COARSE_UNTIL_PS from the search's own first bracket."""
    engine = bench.engine(*stepstudy.product_steps(point))
    low, high = bench.first_bracket(point, engine)
    near = search.bisect(bench.passes(point, engine), low, high, floor=decks.WIDTH_FLOOR_PS,
                         stop=decks.COARSE_UNTIL_PS, inclusive=True).value
    return stepstudy.product_value(bench, point, near)


def shift_points():
    return [point for point in stepstudy.study_points() if point.test == "flop_pulse"]


def shift_sets(edge):
    """Every set of window shifts of a pulse edge, the unshifted one first."""
    found = [{}]
    for name in WINDOWS[edge]:
        for sign in (-1, 1):
            found.append({name: sign * SHIFT_PS})
    return found


def simulate_shifts(runner, build, points=None, threads=256):
    """{point: {shift label: value}} of every pulse point, the unshifted value under ''."""
    points = shift_points() if points is None else points
    benches = {}
    jobs, keys = [], []
    for point in points:
        for shifts in shift_sets(point.edge):
            label = label_of(shifts)
            if (point.corner, label) not in benches:
                benches[(point.corner, label)] = Bench(runner, build, point.cell, point.corner, shifts)
            jobs.append(lambda bench=benches[(point.corner, label)], point=point: product_search(bench, point))
            keys.append((point, label))
    found = {}
    for (point, label), value in zip(keys, constraint.run_jobs(jobs, threads)):
        found.setdefault(point, {})[label] = value
    return found


def label_of(shifts):
    return ", ".join(f"{name} {shift:+g} ps" for name, shift in sorted(shifts.items()))


def real(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ApcornerError(f"{what} is not a number: {value!r}")
    return float(value)


def compare_shifts(found, limit=SHIFT_LIMIT_PS):
    """Every shifted search against its unshifted one; the worst move and the verdict."""
    if not found:
        raise ApcornerError("the window shift study has no points")
    rows = []
    for point, values in found.items():
        expected = {label_of(shifts) for shifts in shift_sets(point.edge)}
        if set(values) != expected:
            missing = sorted(expected - set(values)) + sorted(set(values) - expected)
            raise ApcornerError(f"{point}: shifted searches missing or unknown: {missing}")
        base = real(values[""], f"{point}: the unshifted limit")
        for label in sorted(expected - {""}):
            shifted = real(values[label], f"{point}: the limit with {label}")
            # 1 fs rounding, so that a move of exactly the limit is not lost to binary rounding
            rows.append({"point": point, "shift": label, "base": base, "shifted": shifted,
                         "move": round(shifted - base, 6)})
    worst = max(rows, key=lambda row: abs(row["move"]))
    return {"rows": rows, "worst": worst, "limit": limit, "passed": abs(worst["move"]) <= limit}


def sweep_widths(limit, half=SWEEP_HALF_PS, step=SWEEP_STEP_PS):
    count = int(round(2 * half / step))
    return [round(limit - half + index * step, 6) for index in range(count + 1)]


def monotone(widths, verdicts):
    """The first passing width of a sweep and every width past it that fails; a sweep that never passes or
    never fails does not cross the limit and is an error."""
    if not widths or len(widths) != len(verdicts):
        raise ApcornerError(f"a sweep of {len(widths)} widths has {len(verdicts)} verdicts")
    if any(not isinstance(verdict, bool) for verdict in verdicts):
        raise ApcornerError(f"a sweep verdict is not a pass or a fail: {verdicts!r}")
    if list(widths) != sorted(widths) or len(set(widths)) != len(widths):
        raise ApcornerError("the sweep's widths do not rise")
    if all(verdicts) or not any(verdicts):
        raise ApcornerError(f"the sweep from {widths[0]:g} to {widths[-1]:g} ps does not cross the limit")
    first = verdicts.index(True)
    return {"first_pass": widths[first], "breaks": [width for width, passed in zip(widths[first:], verdicts[first:])
                                                    if not passed]}


def sweep_steps():
    """The largest steps a sweep runs at: the search's own and FINE_STEP_PS, the high pulse's fine step until
    the test read its windows as retention only."""
    step, fine = decks.pulse_steps("flop_pulse", "rise")
    return sorted({step, fine if fine is not None else step, FINE_STEP_PS}, reverse=True)


def simulate_sweeps(runner, build, corner_names=SWEEP_CORNERS, threads=256):
    """{(corner, step): (point, limit, widths, verdicts)} of the D=0 high pulse at 5 ps, swept across the searched
    limit at each of sweep_steps()."""
    def job(name):
        bench = Bench(runner, build, CELL, name)
        point = stepstudy.StudyPoint(CELL, name, "flop_pulse", "CLK", "rise", 5.0, None, 0)
        engine = bench.engine(*stepstudy.product_steps(point))
        limit = product_search(bench, point)
        widths = sweep_widths(limit)
        item = bench.table(point, engine)
        found = {}
        for step in sweep_steps():
            make = engine.pulse_decks(item, 0, point.slew, None, step)
            made = [make(width) for width in widths]
            verdicts = [passtest.judge(deck, outcome) for deck, outcome in zip(made, runner.run_all(made))]
            found[(name, step)] = (point, limit, widths, verdicts)
        return found

    merged = {}
    for found in constraint.run_jobs([lambda name=name: job(name) for name in corner_names], threads):
        merged.update(found)
    return merged


def describe(point):
    return f"{point.label('min_pulse_width')} at {point.slews}"


def report(shifts, sweeps, run_name, today, seconds, runs):
    lines = [
        "<!-- generated by `python -m apcorner.pulsestudy` from its own ngspice runs; do not edit -->",
        "# Conditioning of the flop's pulse-width test",
        "",
        f"Run: {run_name}, {today.isoformat()}, {runs} ngspice runs in {seconds:.0f} s. Each point of {CELL} was "
        f"searched as `apcorner sim` searches it (the steps of `apcorner.decks.PULSE_STEPS_PS`), bisected to "
        f"{stepstudy.STUDY_STOP_PS:g} ps, with the probes of `templates/decks/pulse.sp.j2`.",
        "",
        "## Window starts",
        "",
        f"At every pulse-width point of the step study, the start of each window that follows an output edge (the "
        f"held window after the high pulse's own edge, and the final window after the next active edge of either "
        f"pulse) was moved {SHIFT_PS:g} ps earlier and later. A move of the limit of at most {SHIFT_LIMIT_PS:g} ps "
        f"passes.",
        "",
        "| corner | table | slew | window shifted | unshifted (ps) | shifted (ps) | move (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in shifts["rows"]:
        point = row["point"]
        lines.append(f"| {point.corner} | {point.label('min_pulse_width')} | {point.slews} | {row['shift']} | "
                     f"{row['base']:.3f} | {row['shifted']:.3f} | {row['move']:+.3f} |")
    worst = shifts["worst"]
    verdict = "passes" if shifts["passed"] else "fails"
    lines += ["", f"The test {verdict}: the largest move is {worst['move']:+.3f} ps ({describe(worst['point'])} at "
                  f"{worst['point'].corner}, {worst['shift']}; limit {shifts['limit']:g} ps).", ""]

    lines += [
        "## Verdict across the limit",
        "",
        f"At the D=0 high pulse at 5 ps of every corner, the widths from {SWEEP_HALF_PS:g} ps under to "
        f"{SWEEP_HALF_PS:g} ps over the searched limit were probed in steps of {SWEEP_STEP_PS:g} ps, at the "
        f"search's own largest step and at {FINE_STEP_PS:g} ps. Every width from the first passing one on must pass.",
        "",
        "| corner | largest step (ps) | searched limit (ps) | first passing width (ps) | failing widths past it (ps) "
        "| verdict |",
        "|---|---|---|---|---|---|",
    ]
    for (name, step), (point, limit, widths, verdicts) in sweeps.items():
        found = monotone(widths, verdicts)
        breaks = ", ".join(f"{width:.2f}" for width in found["breaks"]) or "none"
        lines.append(f"| {name} | {step:g} | {limit:.3f} | {found['first_pass']:.2f} | {breaks} | "
                     f"{'monotone' if not found['breaks'] else 'not monotone'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apcorner.pulsestudy")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("-o", "--output", default="reports/pulse-conditioning.md")
    parser.add_argument("--build", default="build/pulsestudy", help="own build folder with run folders and cache")
    parser.add_argument("--run", default="python -m apcorner.pulsestudy", help="the run's name for the report")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        runner = spice.Runner(args.build, kit.osdi_path(), args.jobs, label="pulsestudy")
        shifts = compare_shifts(simulate_shifts(runner, args.build))
        sweeps = simulate_sweeps(runner, args.build)
        broken = [f"{name} at {step:g} ps" for (name, step), (_, _, widths, verdicts) in sweeps.items()
                  if monotone(widths, verdicts)["breaks"]]
        text = report(shifts, sweeps, args.run, datetime.date.today(), time.time() - started, runner.runs)
    except ApcornerError as error:
        print(f"pulsestudy: error: {error}", file=sys.stderr)
        return 2

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"pulsestudy: largest move {shifts['worst']['move']:+.3f} ps, sweeps not monotone at "
          f"{', '.join(broken) or 'no corner'} -> {output}")
    return 0 if shifts["passed"] and not broken else 1


if __name__ == "__main__":
    sys.exit(main())
