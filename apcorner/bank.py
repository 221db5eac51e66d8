"""Whether the clock-gated register bank maps onto our own cells in Yosys and links in OpenSTA.

synth/bank.sh maps the eight-bit register of tests/cases/clock_gated_bank.v with clockgate and
dfflibmap on our library and with abc on the kit's INVBUF library of the same flavour and process,
and the judge wants eight flops and one clock gate of our library with nothing beside them but INVBUF
cells. ABC in Yosys 0.69 refuses INVBUF alone ("Library with only 2 cell classes cannot be used."), so
abc also gets the kit's SIMPLE library, and the judge lets no SIMPLE cell through. A Warning line of
Yosys's own log (not ABC's echoed "ABC: Warning" lines) or a Warning or Error line of the OpenSTA link
fails the check like a wrong mapping.
"""

import argparse
import gzip
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path


from . import corners, header, kit
from .check import read_written
from .clockgate import MODULE, port_bits
from .errors import ApcornerError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "bank.sh"
LINK = ROOT / "sta" / "link_bank.tcl"
WIDTH = 8
TIMEOUT = 120
STAMPS = {"SIMPLE": "211120", "INVBUF": "220122"}
KIT_CELL = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", re.MULTILINE)
YOSYS_WARNING = re.compile(r"^warning", re.IGNORECASE | re.MULTILINE)
YOSYS_ERROR = re.compile(r"^error", re.IGNORECASE | re.MULTILINE)
STA_MISS = re.compile(r"^(Warning|Error)\b")
MARKER = re.compile(r"^bank: linked (\d+) instances$")


class BankMiss(ApcornerError):
    """The tools ran cleanly but the bank did not map onto our cells or did not link."""


@dataclass(frozen=True)
class Mapping:
    flops: Counter
    gate: str
    others: Counter


@dataclass(frozen=True)
class Result:
    library: Path
    invbuf: Path
    mapping: Mapping
    linked: int


# libraries

def kit_library(kind, flavour_code, process, home=None):
    home = Path(home) if home else kit.flow_home()
    name = f"asap7sc7p5t_{kind}_{kit.FLAVOURS[flavour_code]}_{process.upper()}_nldm_{STAMPS[kind]}.lib.gz"
    path = home / "platforms" / "asap7" / "lib" / "NLDM" / name
    if not path.is_file():
        raise ApcornerError(f"kit library missing: {path}")
    return path


def cell_kind(cell):
    if cell.get("clock_gating_integrated_cell") is not None:
        return "clock gate"
    if cell.get_groups("ff"):
        return "flop"
    if cell.get_groups("latch"):
        return "latch"
    return "other"


def read_ours(path):
    """Corner name and the kind of every cell of a library that apcorner wrote."""
    path = Path(path)
    if not path.is_file():
        raise ApcornerError(f"library missing: {path}")
    corner_name, library = read_written(path)
    cells = {str(cell.args[0]): cell_kind(cell) for cell in library.get_groups("cell")}
    if not cells:
        raise ApcornerError(f"{path}: the library holds no cell")
    return corner_name, cells


def read_kit_cells(path):
    try:
        with gzip.open(path, "rt") as handle:
            names = set(KIT_CELL.findall(handle.read()))
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise ApcornerError(f"{path}: cannot be read: {error}") from None
    if not names:
        raise ApcornerError(f"{path}: holds no cell")
    return names


def kit_libraries(library, corner_name, cells):
    """SIMPLE and INVBUF of the flavour of our flops and the process of the corner."""
    flops = sorted(name for name, kind in cells.items() if kind == "flop")
    if not flops:
        raise BankMiss(f"{library} holds no flop (no cell with an ff group), so the register cannot map onto it")
    flavours = {kit.flavour(name) for name in flops}
    if len(flavours) != 1:
        raise ApcornerError(f"{library}: flops of more than one flavour ({', '.join(flops)})")
    [code] = flavours
    nom_voltage = header.read(kit.header_path(code)).nom_voltage
    process = corners.get(corner_name, nom_voltage).process
    return kit_library("SIMPLE", code, process), kit_library("INVBUF", code, process)


# yosys

def run_yosys(library, simple, invbuf, folder):
    """The mapped design as JSON, with its Verilog written beside it."""
    if shutil.which("yosys") is None:
        raise ApcornerError("yosys is not on PATH, so the bank cannot be mapped")
    netlist, design = folder / "mapped.v", folder / "mapped.json"

    # The cache folder must be fresh and short: a shared one crashed ABC after a failed run,
    # and ABC hangs when TMPDIR is long and TERM is unset or dumb.
    scratch = tempfile.mkdtemp(prefix="bank", dir="/tmp")
    try:
        result = subprocess.run([str(SCRIPT), str(library), str(simple), str(invbuf), str(netlist), str(design)],
                                capture_output=True, text=True, timeout=TIMEOUT, check=False,
                                env={**os.environ, "TMPDIR": scratch}, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise ApcornerError(f"yosys on {library} did not finish in {TIMEOUT} s") from error
    except OSError as error:
        raise ApcornerError(f"{SCRIPT.name} could not be started: {error}") from error
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    log = result.stdout + result.stderr
    if result.returncode != 0 or YOSYS_ERROR.search(log):
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise ApcornerError(f"yosys on {library} failed with exit status {result.returncode}:\n{tail}")
    warnings = [line.strip() for line in log.splitlines() if YOSYS_WARNING.match(line)]
    if warnings:
        raise BankMiss(f"yosys on {library} printed warnings:\n" + "\n".join(warnings))
    try:
        return json.loads(design.read_text())
    except (OSError, ValueError) as error:
        raise ApcornerError(f"yosys on {library} left no readable design: {error}") from error


# judge

def summary(counts):
    return ", ".join(f"{number} {name}" for name, number in sorted(counts.items())) or "none"


def judge(design, ours, invbuf, library):
    """Counts of the flops, the clock gate and the INVBUF cells, or a BankMiss that says what was found."""
    module = design.get("modules", {}).get(MODULE)
    if module is None:
        raise ApcornerError(f"yosys wrote no module {MODULE}")
    clock, enable, data, outputs = (port_bits(module, name) for name in ("clk", "en", "d", "q"))
    if len(data) != WIDTH or len(outputs) != WIDTH:
        raise ApcornerError(f"the mapped {MODULE} has {len(data)} d and {len(outputs)} q bits, not {WIDTH}")
    instances = module.get("cells", {})
    found = Counter(cell["type"] for cell in instances.values())

    generic = sorted(name for name in found if name.startswith("$"))
    if generic:
        raise BankMiss(f"{library}: generic cells are left after mapping ({', '.join(generic)})")

    # one clock gate of ours
    gates = {name: cell for name, cell in instances.items() if ours.get(cell["type"]) == "clock gate"}
    if len(gates) != 1:
        raise BankMiss(f"{library}: {len(gates)} clock-gate instances of our library, not 1 "
                       f"(cell types found: {summary(found)})")
    [gate] = gates.values()
    pins = gate["connections"]
    wanted = {"ENA": enable, "SE": ["0"], "CLK": clock}
    wrong = [f"{pin} on {pins.get(pin)}" for pin, bits in wanted.items() if pins.get(pin) != bits]
    if wrong or len(pins.get("GCLK", [])) != 1:
        raise BankMiss(f"{library}: {gate['type']} is connected wrongly ({', '.join(wrong) or 'GCLK'}); "
                       f"wanted ENA on en, SE tied low and CLK on clk")
    gated = pins["GCLK"]

    # nothing foreign
    foreign = Counter(cell["type"] for cell in instances.values()
                      if ours.get(cell["type"]) not in ("flop", "clock gate") and cell["type"] not in invbuf)
    if foreign:
        raise BankMiss(f"{library}: cells that are neither a flop or clock gate of our library nor an INVBUF "
                       f"cell: {summary(foreign)}")

    # gated flops
    flops = {name: cell for name, cell in instances.items() if ours.get(cell["type"]) == "flop"}
    if len(flops) != WIDTH:
        raise BankMiss(f"{library}: {len(flops)} flops of our library, not {WIDTH}")
    stray = sorted(f"{name} on CLK {cell['connections'].get('CLK')}" for name, cell in flops.items()
                   if cell["connections"].get("CLK") != gated)
    if stray:
        raise BankMiss(f"{library}: flops not clocked by the gated clock {gated}: {', '.join(stray)}")
    loads = [bit for cell in flops.values() for bit in cell["connections"].get("D", [])]
    if Counter(loads) != Counter(data):
        raise BankMiss(f"{library}: the flops load {loads}, not each bit of d {data} once")

    # each q bit from its own flop
    drivers = {}
    for name, cell in instances.items():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                drivers.update((bit, name) for bit in cell["connections"].get(pin, []))
    for index, (loaded, bit) in enumerate(zip(data, outputs)):
        passed = []
        while bit in drivers and drivers[bit] not in flops and drivers[bit] not in passed:
            name = drivers[bit]
            cell = instances[name]
            inputs = [pin for pin, direction in cell.get("port_directions", {}).items() if direction == "input"]
            if cell["type"] not in invbuf or len(inputs) != 1:
                break
            passed.append(name)
            bit = cell["connections"][inputs[0]][0]
        source = drivers.get(bit)
        if source not in flops or flops[source]["connections"].get("D") != [loaded]:
            reached = f"{instances[source]['type']} {source}" if source else "no cell"
            raise BankMiss(f"{library}: q[{index}] is not driven through INVBUF cells by the flop that loads "
                           f"d[{index}] (it reaches {reached})")

    return Mapping(flops=Counter(cell["type"] for cell in flops.values()), gate=gate["type"],
                   others=Counter(cell["type"] for cell in instances.values() if cell["type"] in invbuf))


# opensta

@dataclass(frozen=True)
class Link:
    """An OpenSTA link script, the design it links, the check's name, its marker line and its miss."""

    script: Path
    design: str
    check: str
    marker: re.Pattern
    label: str
    miss: type


BANK_LINK = Link(LINK, "the bank", "bank", MARKER, "bank: linked", BankMiss)


def read_link(output, library, link=BANK_LINK):
    """The instance count of the marker line; every other non-empty line is a warning, an error or unparsed."""
    linked, misses, unparsed = [], [], []
    for line in output.splitlines():
        text = line.strip()
        if not text:
            continue
        marker = link.marker.match(text)
        if marker:
            linked.append(int(marker.group(1)))
        elif STA_MISS.match(text):
            misses.append(text)
        else:
            unparsed.append(text)
    if unparsed:
        raise ApcornerError(f"OpenSTA printed lines the {link.check} check cannot parse:\n" + "\n".join(unparsed))
    if misses:
        raise link.miss(f"OpenSTA link of {link.design} on {library} printed:\n" + "\n".join(misses))
    if len(linked) != 1:
        raise ApcornerError(f"OpenSTA printed {len(linked)} '{link.label}' lines, not 1")
    return linked[0]


def run_link(link, variables, library):
    """The instance count that OpenSTA links with the link's script, its inputs given by environment variables."""
    if shutil.which("sta") is None:
        raise ApcornerError(f"sta is not on PATH, so {link.design} cannot be linked")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(link.script)], capture_output=True,
                                text=True, timeout=TIMEOUT, check=False, env={**os.environ, **variables},
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise ApcornerError(f"sta did not link {link.design} in {TIMEOUT} s") from error
    except OSError as error:
        raise ApcornerError(f"sta could not be started: {error}") from error
    linked = read_link(result.stdout + result.stderr, library, link)
    if result.returncode != 0:
        raise ApcornerError(f"sta ended with exit status {result.returncode} after linking {link.design}")
    return linked


def run_sta(library, invbuf, netlist):
    variables = {"BANK_LIBRARY": str(library), "BANK_INVBUF": str(invbuf), "BANK_NETLIST": str(netlist)}
    return run_link(BANK_LINK, variables, library)


# check

def check(library, corner_name):
    library = Path(library)
    written, ours = read_ours(library)
    simple, invbuf = kit_libraries(library, corner_name, ours)
    if written != corner_name:
        raise ApcornerError(f"{library} was written at {written}, not at {corner_name}")
    invbuf_cells = read_kit_cells(invbuf)

    with tempfile.TemporaryDirectory(prefix="bank") as folder:
        folder = Path(folder)
        design = run_yosys(library, simple, invbuf, folder)
        mapping = judge(design, ours, invbuf_cells, library)
        linked = run_sta(library, invbuf, folder / "mapped.v")

    instances = len(design["modules"][MODULE]["cells"])
    if linked != instances:
        raise BankMiss(f"OpenSTA linked {linked} instances of the bank, but the mapped netlist holds {instances}")
    return Result(library=library, invbuf=invbuf, mapping=mapping, linked=linked)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apcorner.bank")
    parser.add_argument("library", help="a merged library that apcorner wrote")
    parser.add_argument("--corner", required=True, help="the corner of the library, for the kit's process")
    args = parser.parse_args(argv)
    try:
        result = check(args.library, args.corner)
    except BankMiss as error:
        print(f"bank: miss: {error}", file=sys.stderr)
        return 1
    except ApcornerError as error:
        print(f"bank: error: {error}", file=sys.stderr)
        return 2
    mapping = result.mapping
    print(f"bank: {result.library}: {summary(mapping.flops)} flops clocked by {mapping.gate}, "
          f"{sum(mapping.others.values())} cells of {result.invbuf.name} ({summary(mapping.others)}), "
          f"OpenSTA linked {result.linked} instances with no warning")
    return 0


if __name__ == "__main__":
    sys.exit(main())
