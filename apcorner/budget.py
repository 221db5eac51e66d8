"""Probe counts and times of the stored results, for the CI budget report."""

import argparse
import json
import sys
from pathlib import Path


def rows(build, corners):
    found = []
    for corner in corners:
        for path in sorted((Path(build) / "sim" / corner).glob("*.json")):
            record = json.loads(path.read_text())
            for arc in record["arcs"]:
                found.append((corner, record["cell"], f"{arc['related_pin']} to {arc['pin']} delay and slew",
                              arc["probes"], len(arc["index_1"]) * len(arc["index_2"])))
            found.append((corner, record["cell"], "pin capacitance", len(record["capacitance"]), len(record["capacitance"])))
            found.append((corner, record["cell"], "total (simulated here, s)", record["probes"],
                          f"{record['simulated']} simulated, {record['seconds']} s"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apcorner.budget")
    parser.add_argument("build")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    table = rows(args.build, args.corners)
    if not table:
        print(f"no results under {args.build}/sim for {' '.join(args.corners)}", file=sys.stderr)
        return 2
    lines = ["| corner | cell | table | probes | points or note |", "|---|---|---|---|---|"]
    lines += [f"| {' | '.join(str(item) for item in row)} |" for row in table]
    text = "\n".join(lines) + "\n"
    Path(args.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
