"""Sweep the separation of a few constraint points with ngspice and record every probe's verdict and margin.

Run from the project folder after `make all` (it sweeps around the tables of build/sim):
python tests/record_probes.py tests/cases/recorded_probes.json. The point named by RAW_POINT
also keeps every probe's measures and its deck's facts.
"""

import argparse
import json
import sys
from pathlib import Path

from apcorner import characterise, cells, decks, header, kit, spice, store
from apcorner.measure import constraint, passtest

# ICGx1 ENA hold with the enable falling at wcs_cold and 320 ps CLK slew
RAW_POINT = ("ICGx1_ASAP7_75t_R", "wcs_cold", "ENA", "hold_rising", "fall_constraint", None, 5.0, 320.0)

# (cell, corner, pin, timing_type, table, case, constrained or pulse slew, related slew)
POINTS = [
    ("DFFHQNx1_ASAP7_75t_R", "tt", "D", "setup_rising", "rise_constraint", None, 5.0, 5.0),
    ("DFFHQNx1_ASAP7_75t_R", "tt", "D", "setup_rising", "fall_constraint", None, 320.0, 320.0),
    ("DFFHQNx1_ASAP7_75t_R", "tt", "D", "hold_rising", "rise_constraint", None, 5.0, 5.0),
    ("DFFHQNx1_ASAP7_75t_R", "tt", "D", "hold_rising", "fall_constraint", None, 320.0, 320.0),
    ("DFFHQNx1_ASAP7_75t_R", "wcs_cold", "D", "setup_rising", "rise_constraint", None, 320.0, 5.0),
    ("DFFHQNx1_ASAP7_75t_R", "wcs_cold", "D", "setup_rising", "fall_constraint", None, 5.0, 160.0),
    ("DFFHQNx1_ASAP7_75t_R", "wcs_cold", "D", "hold_rising", "rise_constraint", None, 80.0, 320.0),
    ("DFFHQNx1_ASAP7_75t_R", "wcs_cold", "D", "hold_rising", "fall_constraint", None, 5.0, 5.0),
    ("DFFHQNx1_ASAP7_75t_R", "tt", "CLK", "min_pulse_width", "rise_constraint", 0, 5.0, None),
    ("DFFHQNx1_ASAP7_75t_R", "tt", "CLK", "min_pulse_width", "fall_constraint", 1, 320.0, None),
    ("DFFHQNx1_ASAP7_75t_R", "wcs_cold", "CLK", "min_pulse_width", "rise_constraint", 1, 320.0, None),
    ("DFFHQNx1_ASAP7_75t_R", "wcs_cold", "CLK", "min_pulse_width", "fall_constraint", 0, 5.0, None),
    ("ICGx1_ASAP7_75t_R", "tt", "ENA", "setup_rising", "rise_constraint", None, 5.0, 5.0),
    ("ICGx1_ASAP7_75t_R", "tt", "ENA", "setup_rising", "fall_constraint", None, 320.0, 320.0),
    ("ICGx1_ASAP7_75t_R", "tt", "ENA", "hold_rising", "rise_constraint", None, 5.0, 320.0),
    ("ICGx1_ASAP7_75t_R", "tt", "ENA", "hold_rising", "fall_constraint", None, 320.0, 5.0),
    ("ICGx1_ASAP7_75t_R", "wcs_cold", "ENA", "setup_rising", "rise_constraint", None, 320.0, 5.0),
    ("ICGx1_ASAP7_75t_R", "wcs_cold", "ENA", "hold_rising", "rise_constraint", None, 5.0, 5.0),
    RAW_POINT,
    ("ICGx1_ASAP7_75t_R", "wcs_cold", "ENA", "hold_rising", "fall_constraint", None, 320.0, 320.0),
    ("ICGx1_ASAP7_75t_R", "wcs_cold", "SE", "setup_rising", "fall_constraint", None, 80.0, 80.0),
    ("ICGx1_ASAP7_75t_R", "tt", "CLK", "min_pulse_width", "rise_constraint", None, 5.0, None),
    ("ICGx1_ASAP7_75t_R", "wcs_cold", "CLK", "min_pulse_width", "fall_constraint", None, 320.0, None),
]

# offsets (ps) from the table's value: fine near the limit, coarse beyond it
FINE = [round(0.1 * k, 1) for k in range(-30, 31)]
COARSE = [sign * value for value in (4, 5, 6, 8, 10, 12, 16, 20, 25, 30) for sign in (-1, 1)]


def table_value(record, pin, timing_type, name, case, x, y):
    for found in record["constraints"]["tables"]:
        if (found["pin"], found["timing_type"], found["table"]) == (pin, timing_type, name):
            i = found["index_1"].index(x)
            if y is None:
                grid = found["values"]
                if "cases" in found:
                    grid = next(values for key, values in found["cases"].items() if key.endswith(f"={case}"))
                return grid[i]
            return found["values"][i][found["index_2"].index(y)]
    raise SystemExit(f"no table {pin} {timing_type} {name} in the record")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    runner = spice.Runner(args.build, kit.osdi_path(), args.jobs)
    points = []

    for point in POINTS:
        cell, corner_name, pin, timing_type, name, case, x, y = point
        record = store.read(args.build, corner_name, cell)
        centre = table_value(record, pin, timing_type, name, case, x, y)
        lib_header = header.read(kit.header_path(kit.flavour(cell)))
        corner = characterise.corner_for(corner_name, lib_header)
        kind = cells.kind(cell)
        netlist = characterise.prepare(cell, args.build)
        loads = lib_header.templates["delay_template_7x7"].indices[1]
        engine = constraint.Engine(runner, cell, kit.ports(cell), kind, corner, lib_header, netlist,
                                   kit.model_path(corner.process), characterise.constraint_load(loads))
        engine.relaxed_slew = lib_header.templates["constraint_template_7x7"].indices[0][0]
        arc = next(arc for arc in kind.constraints if (arc.pin, arc.timing_type) == (pin, timing_type))
        edge = "rise" if name == "rise_constraint" else "fall"
        item = constraint.ConstraintTable(arc, edge, [], [x], None if y is None else [y], (case,), None, None)
        pulse = y is None
        make = engine.pulse_decks(item, case, x, y) if pulse else engine.constraint_decks(item, case, x, y)
        separations = sorted({round(centre + offset, 4) for offset in FINE + COARSE})
        if pulse:
            separations = [separation for separation in separations if separation >= decks.WIDTH_FLOOR_PS]
        made = [make(separation) for separation in separations]
        raw = point == RAW_POINT
        probes = []
        for separation, deck, outcome in zip(separations, made, runner.run_all(made)):
            found = passtest.verdict(deck, outcome)
            probes.append({"separation": separation, "passed": found.passed, "margin": round(found.margin, 9),
                           **({"values": outcome.values} if raw else {})})
        label = f"{cell}/{corner_name}/{pin}/{timing_type}/{name}/{case}/{x:g}/{'-' if y is None else f'{y:g}'}"
        entry = {"label": label, "table_value": round(centre, 6), "probes": probes}
        if raw:
            facts = made[0].facts
            entry.update(measures=made[0].measures, may_fail=made[0].may_fail,
                         facts={key: value for key, value in facts.items() if key not in ("separation", "clock_mid")})
        points.append(entry)
        print(label, f"{centre:.4f}", sum(probe["passed"] for probe in probes), "of", len(probes), "pass",
              file=sys.stderr)

    Path(args.out).write_text(json.dumps({
        "generator": "python tests/record_probes.py; do not edit",
        "ngspice": spice.ngspice_release(),
        "points": points}, indent=None, separators=(",", ":")) + "\n")


if __name__ == "__main__":
    main()
