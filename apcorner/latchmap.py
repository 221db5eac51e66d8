"""Whether a bank of transparent-high latches maps onto the latch of our library in Yosys and links in OpenSTA.

synth/latch.sh maps the four latches of tests/cases/latch_bank.v with dfflibmap on our library
alone, and the judge wants four latches of our library, each with CLK on the enable, D on its own
bit of d and Q on the same bit of q, and no other cell. Yosys warns that it inferred a latch,
which is what the design asks for, so that one warning is let through; any other Warning line of
Yosys, or a Warning or Error line of the OpenSTA link, fails the check like a wrong mapping.
"""

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from . import bank
from .bank import Link, read_ours, summary
from .clockgate import port_bits
from .errors import ApcornerError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "latch.sh"
LINK = ROOT / "sta" / "link_latch.tcl"
MODULE = "latch_bank"
WIDTH = 4
TIMEOUT = 120
YOSYS_WARNING = re.compile(r"^warning", re.IGNORECASE)
YOSYS_ERROR = re.compile(r"^error", re.IGNORECASE | re.MULTILINE)
INFERRED = re.compile(r"^Warning: Latch inferred for signal `\\latch_bank\.\\q' ")
TALLY = re.compile(r"^Warnings: \d+ unique messages, \d+ total$")
MARKER = re.compile(r"^latches: linked (\d+) instances$")


class LatchMiss(ApcornerError):
    """The tools ran cleanly but the latches did not map onto our latch or did not link."""


def yosys_warnings(log):
    """Every Warning line of Yosys's log but the inferred latch of the design and the closing tally of warnings."""
    return [line.strip() for line in log.splitlines()
            if YOSYS_WARNING.match(line) and not INFERRED.match(line) and not TALLY.match(line.strip())]


def run_yosys(library, folder):
    if shutil.which("yosys") is None:
        raise ApcornerError("yosys is not on PATH, so the latches cannot be mapped")
    netlist, design = folder / "mapped.v", folder / "mapped.json"
    try:
        result = subprocess.run([str(SCRIPT), str(library), str(netlist), str(design)], capture_output=True,
                                text=True, timeout=TIMEOUT, check=False, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise ApcornerError(f"yosys on {library} did not finish in {TIMEOUT} s") from error
    except OSError as error:
        raise ApcornerError(f"{SCRIPT.name} could not be started: {error}") from error
    log = result.stdout + result.stderr
    if result.returncode != 0 or YOSYS_ERROR.search(log):
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise ApcornerError(f"yosys on {library} failed with exit status {result.returncode}:\n{tail}")
    warnings = yosys_warnings(log)
    if warnings:
        raise LatchMiss(f"yosys on {library} printed warnings:\n" + "\n".join(warnings))
    try:
        return json.loads(design.read_text())
    except (OSError, ValueError) as error:
        raise ApcornerError(f"yosys on {library} left no readable design: {error}") from error


def judge(design, ours, library):
    """The count of each latch cell type, or a LatchMiss that says what was found."""
    module = design.get("modules", {}).get(MODULE)
    if module is None:
        raise ApcornerError(f"yosys wrote no module {MODULE}")
    enable, data, outputs = (port_bits(module, name) for name in ("en", "d", "q"))
    if len(data) != WIDTH or len(outputs) != WIDTH:
        raise ApcornerError(f"the mapped {MODULE} has {len(data)} d and {len(outputs)} q bits, not {WIDTH}")
    instances = module.get("cells", {})
    found = Counter(cell["type"] for cell in instances.values())
    generic = sorted(name for name in found if name.startswith("$"))
    if generic:
        raise LatchMiss(f"{library}: generic cells are left after mapping ({', '.join(generic)})")
    foreign = Counter(cell["type"] for cell in instances.values() if ours.get(cell["type"]) != "latch")
    if foreign:
        raise LatchMiss(f"{library}: cells that are not a latch of our library: {summary(foreign)}")
    if len(instances) != WIDTH:
        raise LatchMiss(f"{library}: {len(instances)} latches of our library, not {WIDTH}")
    wiring = sorted((cell["connections"].get("D"), cell["connections"].get("Q"))
                    for cell in instances.values() if cell["connections"].get("CLK") == enable)
    wanted = sorted(([d], [q]) for d, q in zip(data, outputs))
    if wiring != wanted:
        raise LatchMiss(f"{library}: the latches do not each take CLK from en, D from one bit of d and drive the "
                        f"same bit of q")
    return found


LINK_LATCHES = Link(LINK, "the latches", "latch", MARKER, "latches: linked", LatchMiss)


def read_link(output, library):
    return bank.read_link(output, library, LINK_LATCHES)


def run_sta(library, netlist):
    return bank.run_link(LINK_LATCHES, {"LATCH_LIBRARY": str(library), "LATCH_NETLIST": str(netlist)}, library)


def check(library):
    library = Path(library)
    _, ours = read_ours(library)
    if "latch" not in ours.values():
        raise LatchMiss(f"{library} holds no latch (no cell with a latch group), so the latches cannot map onto it")
    with tempfile.TemporaryDirectory(prefix="latch") as folder:
        folder = Path(folder)
        design = run_yosys(library, folder)
        found = judge(design, ours, library)
        linked = run_sta(library, folder / "mapped.v")
    if linked != WIDTH:
        raise LatchMiss(f"OpenSTA linked {linked} instances of the latches, but the mapped netlist holds {WIDTH}")
    return found, linked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apcorner.latchmap")
    parser.add_argument("library", help="a library that apcorner wrote")
    args = parser.parse_args(argv)
    try:
        found, linked = check(args.library)
    except LatchMiss as error:
        print(f"latches: miss: {error}", file=sys.stderr)
        return 1
    except ApcornerError as error:
        print(f"latches: error: {error}", file=sys.stderr)
        return 2
    print(f"latches: {args.library}: {summary(found)}, no generic latch left, OpenSTA linked {linked} instances "
          f"with no warning")
    return 0


if __name__ == "__main__":
    sys.exit(main())
