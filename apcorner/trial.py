"""The trial configuration: one cell's library at one corner of the release, for signoff's own runs.

signoff simulates with its own start and only the [spice] options, so a corner at which its runs find no
operating point should show before the corner's other cells are built. The trial names the release
configuration's limits, one of its corners, one cell and the same [spice] table, and nothing else.
"""

import argparse
import sys
from pathlib import Path

from . import store
from .errors import ApcornerError

HEADER = "# written by python -m apcorner.trial from {source}; do not edit"


def quoted(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def read_release(path):
    path = Path(path)
    release = store.read_toml(path, f"{path}: no such configuration")
    for key in ("include", "corner", "library", "spice"):
        if key not in release:
            raise ApcornerError(f"{path}: no {key}")
    names = [entry.get("name") for entry in release["corner"]]
    if not names or not all(isinstance(name, str) for name in names):
        raise ApcornerError(f"{path}: a corner has no name")
    if not isinstance(release["spice"].get("options"), str):
        raise ApcornerError(f"{path}: [spice] has no options")
    return release


def configuration(release, source, corner_name, cell, folder):
    names = [entry["name"] for entry in release["corner"]]
    if corner_name not in names:
        raise ApcornerError(f"corner {corner_name!r} is not in {source}; its corners are {', '.join(names)}")
    if cell not in release["library"].get("cells", []):
        raise ApcornerError(f"cell {cell} is not in the cells of {source}")
    library = Path(folder) / f"{cell}.lib"
    lines = [HEADER.format(source=source),
             f"include = {quoted(release['include'])}",
             f"name = {quoted('trial-' + corner_name)}",
             "",
             "[[corner]]",
             f"name = {quoted(corner_name)}",
             f"lib = [{quoted(library.as_posix())}]",
             "",
             "[library]",
             f"cells = [{quoted(cell)}]",
             "",
             "[spice]"]
    for key, value in release["spice"].items():
        if not isinstance(value, str):
            raise ApcornerError(f"{source}: [spice] {key} is not a string")
        lines.append(f"{key} = {quoted(value)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apcorner.trial")
    parser.add_argument("corner")
    parser.add_argument("cell")
    parser.add_argument("release", help="the release configuration, signoff/apcorner.toml")
    parser.add_argument("-o", "--output", required=True, help="the trial configuration, beside the cell's library")
    args = parser.parse_args(argv)
    target = Path(args.output)
    try:
        release = read_release(args.release)
        text = configuration(release, args.release, args.corner, args.cell, target.parent)
    except ApcornerError as error:
        print(f"trial: error: {error}", file=sys.stderr)
        return 2
    target.write_text(text)
    print(f"trial of {args.cell} at {args.corner} -> {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
