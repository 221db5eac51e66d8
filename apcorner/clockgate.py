"""Whether Yosys clockgate maps an enabled register onto ICGx1_ASAP7_75t_R of a library.

synth/clockgate.sh reads tests/cases/clock_gated_bank.v and the library, runs proc, opt and
clockgate -liberty, and writes the design as JSON. The judge then wants exactly one ICGx1
instance with ENA on en, SE tied low and CLK on clk, and every flop clocked by its GCLK
with d straight on their D inputs, so no enable is left.
"""

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .errors import ApcornerError

SCRIPT = Path(__file__).resolve().parent.parent / "synth" / "clockgate.sh"
GATE = "ICGx1_ASAP7_75t_R"
MODULE = "clock_gated_bank"
TIMEOUT = 120
WARNING = re.compile(r"^\s*warning", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE)
FLOP = re.compile(r"^\$_?(a|al|s)?dff", re.IGNORECASE)


class ClockGateMiss(ApcornerError):
    """Yosys ran cleanly but did not map the register onto the clock gate."""


@dataclass(frozen=True)
class Mapping:
    library: str
    instance: str
    flops: tuple


def run_yosys(library, json_path):
    if shutil.which("yosys") is None:
        raise ApcornerError("yosys is not on PATH, so the clock-gate mapping cannot be checked")
    try:
        result = subprocess.run([str(SCRIPT), str(library), str(json_path)], capture_output=True, text=True,
                                timeout=TIMEOUT, check=False)
    except subprocess.TimeoutExpired as error:
        raise ApcornerError(f"yosys clockgate on {library} did not finish in {TIMEOUT} s") from error
    except OSError as error:
        raise ApcornerError(f"{SCRIPT.name} could not be started: {error}") from error
    log = result.stdout + result.stderr
    if result.returncode != 0 or ERROR.search(log):
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise ApcornerError(f"yosys clockgate on {library} failed with exit status {result.returncode}:\n{tail}")
    warnings = [line.strip() for line in log.splitlines() if WARNING.match(line)]
    if warnings:
        raise ApcornerError(f"yosys clockgate on {library} printed warnings:\n" + "\n".join(warnings))
    try:
        return json.loads(Path(json_path).read_text())
    except (OSError, ValueError) as error:
        raise ApcornerError(f"yosys clockgate on {library} left no readable design: {error}") from error


def port_bits(module, name):
    if name not in module["ports"]:
        raise ApcornerError(f"the mapped {MODULE} has no port {name}")
    return module["ports"][name]["bits"]


def judge(design, library):
    """The gate instance and gated flops, or a ClockGateMiss that says what was found instead."""
    if MODULE not in design.get("modules", {}):
        raise ApcornerError(f"yosys wrote no module {MODULE}")
    module = design["modules"][MODULE]
    clock, enable, data, outputs = (port_bits(module, name) for name in ("clk", "en", "d", "q"))

    gates = {name: cell for name, cell in module["cells"].items() if cell["type"] == GATE}
    if len(gates) != 1:
        found = sorted({cell["type"] for cell in module["cells"].values()})
        raise ClockGateMiss(f"{library}: {len(gates)} {GATE} instances after clockgate, not 1 "
                            f"(cell types found: {', '.join(found)})")
    [(instance, gate)] = gates.items()
    pins = gate["connections"]
    wanted = {"ENA": enable, "SE": ["0"], "CLK": clock}
    wrong = [f"{pin} on {pins.get(pin)}" for pin, bits in wanted.items() if pins.get(pin) != bits]
    if wrong or len(pins.get("GCLK", [])) != 1:
        raise ClockGateMiss(f"{library}: {GATE} is connected wrongly ({', '.join(wrong) or 'GCLK'}); "
                            f"wanted ENA on en, SE tied low and CLK on clk")
    gated = pins["GCLK"]

    # gated flops
    flops = [cell for cell in module["cells"].values() if FLOP.match(cell["type"])]
    loaded = {}
    for cell in flops:
        connections = cell["connections"]
        if cell["type"] != "$dff" or "EN" in connections or connections.get("CLK") != gated:
            raise ClockGateMiss(f"{library}: a {cell['type']} on CLK {connections.get('CLK')} is left beside "
                                f"the gated clock {gated}")
        loaded.update(zip(connections["Q"], connections["D"]))
    expected = dict(zip(outputs, data))
    if loaded != expected:
        raise ClockGateMiss(f"{library}: the gated flops load {loaded}, not d into q ({expected})")
    return Mapping(library=str(library), instance=instance, flops=tuple(f"q[{index}]" for index in range(len(outputs))))


def check(library):
    library = Path(library)
    if not library.is_file():
        raise ApcornerError(f"library missing: {library}")
    with tempfile.TemporaryDirectory(prefix="clockgate-") as folder:
        design = run_yosys(library, Path(folder) / "mapped.json")
    return judge(design, library)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apcorner.clockgate")
    parser.add_argument("library", help="a Liberty library that holds ICGx1_ASAP7_75t_R")
    args = parser.parse_args(argv)
    try:
        mapping = check(args.library)
    except ClockGateMiss as error:
        print(f"clockgate: miss: {error}", file=sys.stderr)
        return 1
    except ApcornerError as error:
        print(f"clockgate: error: {error}", file=sys.stderr)
        return 2
    print(f"clockgate: {GATE} picked in {mapping.library}: {mapping.instance} gates {', '.join(mapping.flops)} "
          f"with ENA on en, SE tied low and CLK on clk")
    return 0


if __name__ == "__main__":
    sys.exit(main())
