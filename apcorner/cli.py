"""Command line: apcorner sim, lib and merge."""

import argparse
import os
import sys
from pathlib import Path

from . import characterise, kit, liberty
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


def parser():
    top = argparse.ArgumentParser(prog="apcorner", description="ASAP7 sequential cells at new PVT corners")
    sub = top.add_subparsers(dest="command", required=True)

    sim = sub.add_parser("sim", help="run every deck of the listed cells at one corner")
    sim.add_argument("--corner", required=True)
    sim.add_argument("--cells", required=True, help="cells file, one name a line")
    sim.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the core count)")
    sim.set_defaults(run=command_sim)

    lib = sub.add_parser("lib", help="write one Liberty a cell for one corner from the stored results")
    lib.add_argument("--corner", required=True)
    lib.add_argument("-o", "--output", required=True)
    lib.add_argument("--cells", default=None, help="only these cells (default: every stored result)")
    lib.set_defaults(run=command_lib)

    merge = sub.add_parser("merge", help="merge the per-cell libraries of one corner under one header")
    merge.add_argument("--corner", required=True)
    merge.add_argument("-o", "--output", required=True)
    merge.add_argument("libs", nargs="+")
    merge.set_defaults(run=command_merge)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except ApcornerError as error:
        print(f"apcorner: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
