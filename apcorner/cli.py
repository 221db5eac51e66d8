"""Command line: apcorner sim, lib, merge, check, check-report and invert."""

import argparse
import datetime
import os
import sys
from pathlib import Path

from . import characterise, check, checkreport, invert, kit, liberty
from .errors import ApcornerError


def build_folder():
    return Path(os.environ.get("APCORNER_BUILD", "build"))


def command_sim(args):
    characterise.run(args.corner, args.cells, build_folder(), args.jobs)


def command_lib(args):
    build = build_folder()
    folder = build / "sim" / args.corner
    names = sorted(path.stem for path in folder.glob("*.json")) if folder.is_dir() else []
    if args.cells:
        names = kit.read_cells_file(args.cells)
    if not names:
        raise ApcornerError(f"no results for corner {args.corner} under {folder}")
    for cell in names:
        target = liberty.write_cell(cell, args.corner, build, args.output)
        print(f"{cell} {args.corner} -> {target}")


def command_merge(args):
    target = liberty.merge(args.corner, args.libs, args.output)
    print(f"{len(args.libs)} cells -> {target}")


def command_check(args):
    corner_name, results, run_figures = check.run(args.library, build_folder(), args.jobs, args.cells)
    target = check.write_results(corner_name, results, run_figures, args.output, args.library)
    check.plot(corner_name, results, target.parent / "check.png")
    for line in check.text_report(corner_name, results):
        print(line)
    print(f"check results -> {target}")
    missed = [entry for entry in results if entry["miss"]]
    if missed:
        for entry in missed:
            where = check.describe_point(entry["point"], entry["class"])
            print(f"apcorner: miss: {entry['cell']} {entry['table']} at {where}: "
                  f"table {entry['table_ps']:.3f} ps, direct run {entry['direct_ps']:.3f} ps, error "
                  f"{entry['error']:+.3f} ps against {entry['bound']:.3f} ps", file=sys.stderr)
        return 1
    return 0


def command_check_report(args):
    target = checkreport.write(args.results, args.corners, args.signoff, args.output, args.run, datetime.date.today(),
                               args.reference)
    print(f"check report -> {target}")


def command_invert(args):
    result = invert.run(args.cell, args.vdd_steps, args.loads, build_folder(), args.jobs)
    target = invert.write(result, args.output)
    image = invert.plot(result, Path(args.output) / f"{args.cell}.png")
    text = invert.report(result, args.run, datetime.date.today(), image.name)
    (Path(args.output) / f"{args.cell}.md").write_text(text)
    print(text, end="")
    print(f"study -> {target}")


def parser():
    top = argparse.ArgumentParser(prog="apcorner", description="ASAP7 sequential cells at new PVT corners")
    sub = top.add_subparsers(dest="command", required=True)

    sim = sub.add_parser("sim", help="run every deck of the listed cells at one corner")
    sim.add_argument("--corner", required=True)
    sim.add_argument("--cells", required=True, help="cells file, one name a line")
    sim.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the core count)")
    sim.set_defaults(handler=command_sim)

    lib = sub.add_parser("lib", help="write one Liberty a cell for one corner from the stored results")
    lib.add_argument("--corner", required=True)
    lib.add_argument("-o", "--output", required=True)
    lib.add_argument("--cells", default=None, help="only these cells (default: every stored result)")
    lib.set_defaults(handler=command_lib)

    merge = sub.add_parser("merge", help="merge the per-cell libraries of one corner under one header")
    merge.add_argument("--corner", required=True)
    merge.add_argument("-o", "--output", required=True)
    merge.add_argument("libs", nargs="+")
    merge.set_defaults(handler=command_merge)
    checking = sub.add_parser("check", help="the library's tables against direct ngspice runs at unseen points")
    checking.add_argument("library")
    checking.add_argument("--against", required=True, choices=["spice"])
    checking.add_argument("-o", "--output", default="build/check", help="folder for the results (default build/check)")
    checking.add_argument("--cells", default=None, help="cells file whose every cell the library must hold")
    checking.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the core count)")
    checking.set_defaults(handler=command_check)

    report = sub.add_parser("check-report", help="the markdown report of apcorner check with signoff's kit comparison")
    report.add_argument("results", help="folder that apcorner check wrote")
    report.add_argument("--corners", nargs="+", required=True)
    report.add_argument("--signoff", required=True, help="signoff's output folder of the run")
    report.add_argument("--reference", nargs="*", default=[],
                        help="corners at which signoff compared the library with the kit's tables")
    report.add_argument("--run", required=True, help="the run that made the results, named in the report")
    report.add_argument("-o", "--output", required=True)
    report.set_defaults(handler=command_check_report)
    inverting = sub.add_parser("invert", help="supply sweep at -40 C and 125 C, crossing supplies and the worst corner")
    inverting.add_argument("--cell", required=True)
    inverting.add_argument("--vdd-steps", type=int, default=7)
    inverting.add_argument("--loads", default="light,heavy")
    inverting.add_argument("--run", default="apcorner invert", help="the run named in the report")
    inverting.add_argument("-o", "--output", default="build/invert")
    inverting.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the core count)")
    inverting.set_defaults(handler=command_invert)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        status = args.handler(args)
    except ApcornerError as error:
        print(f"apcorner: error: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
