"""The sim command: every deck of the listed cells at one corner, into the results store."""

import time
from pathlib import Path

from . import cells, corners, decks, header, kit, spice, steady, store
from .progress import Progress
from .measure import capacitance, constraint, delay

def prepare(cell, build):
    """The rewritten netlist of one cell under build/netlists."""
    target = Path(build) / "netlists" / f"{cell}.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    text = f"* {cell}: extracted from the kit netlist by apcorner, transistors rewritten for OSDI\n" + kit.extract(cell)
    if not target.is_file() or target.read_text() != text:
        target.write_text(text)
    return target


def confirm(names):
    """Every name must be in the kit's netlist of its flavour before anything runs."""
    for name in names:
        kit.extract(name)
        cells.kind(name)


def constraint_load(loads):
    """Constraint and pulse-width probes load the output with the delay grid's smallest load."""
    return float(loads[0])


def corner_for(name, lib_header):
    return corners.get(name, lib_header.nom_voltage)


def simulate(cell, corner_name, build, runner, refine=True, progress=None):
    code = kit.flavour(cell)
    lib_header = header.read(kit.header_path(code))
    corner = corner_for(corner_name, lib_header)
    kind = cells.kind(cell)
    netlist = prepare(cell, build)
    model = kit.model_path(corner.process)
    ports = kit.ports(cell)
    env = decks.environment()
    started = time.time()
    runs_before = runner.runs
    smaller_before = len(runner.smaller_step_runs)
    steady_before = runner.steady.summary()

    template = lib_header.templates["delay_template_7x7"]
    slews, loads = template.indices
    arcs = []
    probes = 0
    progress = progress or Progress()
    for arc in kind.delay_arcs:
        progress.start(f"{cell} {corner.name} {arc.related} to {arc.output} delay and slew")
        arc_started = time.time()
        runs_before_arc = runner.runs
        if arc.states:
            result = delay.measure_states(runner, cell, ports, arc, corner, lib_header, netlist, model, slews, loads,
                                          env, progress, refine=refine)
            arc_probes = result.pop("probes")
        else:
            tables = delay.ArcTables(runner, cell, ports, arc, corner, lib_header, netlist, model, env, progress)
            result = tables.measure(slews, loads, refine=refine)
            arc_probes = tables.probes
        progress.finish()
        if arc.states:
            report_states(cell, corner.name, arc, result["states"]["counts"])
        probes += arc_probes
        arcs.append({
            "related_pin": arc.related,
            "pin": arc.output,
            "timing_type": arc.timing_type,
            "timing_sense": arc.timing_sense,
            "template": template.name,
            "variables": list(template.variables),
            "probes": arc_probes,
            "simulated": runner.runs - runs_before_arc,
            "seconds": round(time.time() - arc_started, 1),
            **result,
        })

    progress.start(f"{cell} {corner.name} pin capacitance")
    cap_started = time.time()
    runs_before_cap = runner.runs
    caps, cap_probes = capacitance.measure(runner, cell, ports, kind, corner, lib_header, netlist, model, loads[0], env,
                                           progress)
    progress.finish()
    probes += cap_probes
    cap_run = {"probes": cap_probes, "simulated": runner.runs - runs_before_cap,
               "seconds": round(time.time() - cap_started, 1)}

    constraints = None
    if kind.constraints:
        progress.start(f"{cell} {corner.name} setup, hold and pulse width")
        started_constraints = time.time()
        constraints = constraint.measure(runner, cell, ports, kind, corner, lib_header, netlist, model,
                                         constraint_load(loads), env, progress, refine_tables=refine)
        progress.finish()
        constraints["seconds"] = round(time.time() - started_constraints, 1)
        probes += constraints["probes"]

    record = {
        "cell": cell,
        "conditions": store.conditions(corner, cell, netlist, model, runner.osdi),
        "header": {
            "source": Path(lib_header.source).name,
            "thresholds": lib_header.thresholds,
            "slew_derate": lib_header.slew_derate,
            "units": lib_header.units,
            "capacitive_load_unit": list(lib_header.capacitive_load_unit),
            "nom_voltage": lib_header.nom_voltage,
        },
        "arcs": arcs,
        "capacitance": caps,
        "capacitance_run": cap_run,
        "constraints": constraints,
        "workers": runner.workers,
        "probes": probes,
        "simulated": runner.runs - runs_before,
        "smaller_step_runs": runner.smaller_step_runs[smaller_before:],
        # steady-state and snapshot decks (operating points, settles and state pulses), counted apart from the probes; their
        # time is inside the tables' seconds, because a table's first deck in a state waits for it
        "steady": steady.difference(runner.steady.summary(), steady_before),
        "seconds": round(time.time() - started, 1),
    }
    return store.write(build, corner.name, cell, record), record


def run(corner_name, cells_file, build, workers=None):
    names = kit.read_cells_file(cells_file)
    confirm(names)
    runner = spice.Runner(build, kit.osdi_path(), workers, label="sim")
    written = []
    for cell in names:
        target, record = simulate(cell, corner_name, build, runner)
        print(f"{cell} {corner_name}: {record['probes']} probes, {record['simulated']} simulated, "
              f"{record['seconds']} s -> {target}")
        found = record["steady"]
        print(f"{cell} {corner_name}: {found['states']} steady states ({found['methods']}) from {found['decks']} "
              f"decks, {found['simulated']} simulated, {found['settles']} settles, {found['seconds']} s")
        for name in record["smaller_step_runs"]:
            print(f"{cell} {corner_name}: stopped with \"timestep too small\" and ran again: {name}")
        if record["constraints"] is not None:
            report_windows(cell, corner_name, record["constraints"]["windows"])
        written.append(target)
    return written


def report_states(cell, corner_name, arc, counts):
    """The side state kept at the grid points of each output edge, in the run's output."""
    for table, found in counts.items():
        kept = ", ".join(f"{state} at {count}" for state, count in found.items() if count)
        print(f"{cell} {corner_name}: {arc.related} to {arc.output} {table} keeps the slowest side state: {kept}")


def report_windows(cell, corner_name, windows):
    """The setup and hold window check in the run's output; a pair that is not positive keeps the cell out."""
    failed = windows["failed"]
    print(f"{cell} {corner_name}: setup plus hold at {windows['checked']} points, {len(failed)} not positive")
    for item in failed:
        print(f"  {item['pin']} {item['edge']} at {item['constrained_slew']:g}/{item['related_slew']:g} ps: "
              f"setup {item['setup']:.4g} + hold {item['hold']:.4g} = {item['sum']:.4g} ps")
