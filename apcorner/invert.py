"""apcorner invert: where temperature inversion makes the cold corner the slow one.

Every delay arc of a cell is swept over the supply at -40 C and 125 C on the SS models,
at a light and a heavy load, and each output edge is compared only with the same edge
at the other temperature. Where the cold-minus-hot delay changes sign between two steps,
the crossing supply is interpolated and then bisected with direct runs until the bracket
is under BRACKET_V and the two delays agree within AGREE_SHARE. At the wcs supply each
arc, edge and load names its slower temperature, and the cell's label is the corner that
is slower on the most of them.
"""

import json
import math
import time
from pathlib import Path

from . import cells, characterise, corners, decks, header, kit, spice
from .errors import ApcornerError
from .measure import delay

LOW_V = 0.45
HIGH_V = 0.77
COLD_C = -40.0
HOT_C = 125.0
SLEW_PS = 40.0
BRACKET_V = 0.005
AGREE_SHARE = 0.02
MAX_STEPS = 8
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}
TEMPERATURES = {"wcs_cold": COLD_C, "wcs": HOT_C}


# supplies and loads

def supplies(steps, wcs_v):
    """steps equal steps from LOW_V to HIGH_V, both ends included, and the wcs supply."""
    if not isinstance(steps, int) or steps < 2:
        raise ApcornerError(f"--vdd-steps must be a whole number of at least 2, not {steps!r}")
    found = {round(LOW_V + (HIGH_V - LOW_V) * number / (steps - 1), 6) for number in range(steps)}
    return sorted(found | {round(wcs_v, 6)})


def loads(words, index):
    """The light load is the grid's smallest, the heavy one its largest."""
    known = {"light": float(index[0]), "heavy": float(index[-1])}
    names = [word.strip() for word in words.split(",") if word.strip()]
    unknown = [name for name in names if name not in known]
    if not names or unknown:
        raise ApcornerError(f"--loads takes light and heavy, comma separated, not {words!r}")
    return {name: known[name] for name in dict.fromkeys(names)}


# crossings

def crossings(points, cold, hot):
    """Every sign change of cold less hot along the supplies, each with its linear estimate.

    A difference of exactly zero at a step is a crossing at that step; the intervals on
    either side of it then hold no other crossing.
    """
    if not (len(points) == len(cold) == len(hot)) or len(points) < 2:
        raise ApcornerError("a sweep needs the same number of supplies, cold and hot delays, at least two")
    if any(not math.isfinite(value) for value in list(cold) + list(hot)):
        raise ApcornerError("a swept delay is not a number")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise ApcornerError(f"the supplies do not rise: {points}")
    differences = [c - h for c, h in zip(cold, hot)]
    found = []
    for number, difference in enumerate(differences):
        if difference == 0:
            found.append({"low": points[number], "high": points[number], "estimate": points[number], "exact": True})
    for number in range(len(points) - 1):
        first, second = differences[number], differences[number + 1]
        if first * second < 0:
            low, high = points[number], points[number + 1]
            estimate = low + (0 - first) * (high - low) / (second - first)
            found.append({"low": low, "high": high, "estimate": estimate, "exact": False,
                          "cold_low": cold[number], "hot_low": hot[number]})
    return sorted(found, key=lambda item: item["estimate"])


def agree(cold, hot):
    return abs(cold - hot) <= AGREE_SHARE * max(abs(cold), abs(hot))


def confirm(simulate, crossing, bracket=BRACKET_V, max_steps=MAX_STEPS):
    """Bisect the supply of one crossing with direct runs; simulate(v) gives (cold, hot).

    It stops once the bracket is under bracket and the two delays at its last run agree
    within AGREE_SHARE, and fails after max_steps runs.
    """
    if crossing["exact"]:
        return {"supply": crossing["estimate"], "steps": 0, "bracket": 0.0, "runs": []}
    low, high = crossing["low"], crossing["high"]
    sign_low = crossing["cold_low"] - crossing["hot_low"]
    runs = []
    for step in range(1, max_steps + 1):
        middle = (low + high) / 2
        cold, hot = simulate(middle)
        runs.append({"supply": middle, "cold": cold, "hot": hot})
        if (cold - hot) * sign_low > 0:
            low = middle
        else:
            high = middle
        if high - low < bracket and agree(cold, hot):
            return {"supply": middle, "steps": step, "bracket": high - low, "runs": runs}
    raise ApcornerError(f"the crossing between {crossing['low']:g} and {crossing['high']:g} V did not settle in "
                        f"{max_steps} runs: bracket {high - low:.4g} V, last delays {runs[-1]['cold']:.4g} and "
                        f"{runs[-1]['hot']:.4g} ps")


# the judged worst corner

def label(items):
    """The corner slower on the most items at the wcs supply, ties broken by the largest delay.

    items: dicts with arc, edge, load, cold and hot delays. Each gets its slower corner.
    """
    if not items:
        raise ApcornerError("no arcs to judge")
    counts = {"wcs": 0, "wcs_cold": 0}
    judged = []
    for item in items:
        if not all(math.isfinite(item[key]) for key in ("cold", "hot")):
            raise ApcornerError(f"{item['arc']} {item['edge']} {item['load']}: a delay is not a number")
        slower = "wcs_cold" if item["cold"] > item["hot"] else "wcs" if item["hot"] > item["cold"] else None
        if slower:
            counts[slower] += 1
        judged.append({**item, "slower": slower})
    if counts["wcs"] != counts["wcs_cold"]:
        return max(counts, key=counts.get), counts, judged
    top = max(max(item["cold"], item["hot"]) for item in judged)
    holders = {item["slower"] for item in judged if max(item["cold"], item["hot"]) == top}
    if len(holders) != 1 or None in holders:
        raise ApcornerError("the label ties on count and on the largest delay")
    return holders.pop(), counts, judged


# the sweep

class Study:
    def __init__(self, cell, build, workers=None):
        self.cell = cell
        self.build = Path(build)
        kit.extract(cell)
        self.kind = cells.kind(cell)
        self.header = header.read(kit.header_path(kit.flavour(cell)))
        self.wcs_v = corners.get("wcs", self.header.nom_voltage).voltage
        self.netlist = characterise.prepare(cell, self.build)
        self.model = kit.model_path("ss")
        self.ports = kit.ports(cell)
        self.env = decks.environment()
        self.runner = spice.Runner(self.build, kit.osdi_path(), workers, label="invert")

    def deck(self, arc, supply, temperature, load):
        corner = corners.Corner(f"ss_{supply:.4g}V_{temperature:g}C", "ss", supply, temperature)
        return corner, decks.delay_deck(self.cell, self.ports, arc, corner, self.header, SLEW_PS, load, self.netlist,
                                        self.model, self.env)

    def delays(self, jobs):
        """Cell rise and fall in ps of each (arc, supply, temperature, load)."""
        made = [self.deck(*job) for job in jobs]
        outcomes = self.runner.run_all([deck for _, deck in made])
        return [delay.point_values(outcome, corner.voltage, self.header, deck.name)
                for (corner, deck), outcome in zip(made, outcomes)]

    def sweep(self, points, load_map):
        jobs = [(arc, supply, temperature, load) for arc in self.kind.delay_arcs for load in load_map.values()
                for supply in points for temperature in (COLD_C, HOT_C)]
        found = dict(zip([(arc, supply, temperature, load) for arc, supply, temperature, load in jobs],
                         self.delays(jobs)))
        curves = []
        for arc in self.kind.delay_arcs:
            for load_name, load in load_map.items():
                for edge, table in EDGES.items():
                    cold = [found[(arc, supply, COLD_C, load)][table] for supply in points]
                    hot = [found[(arc, supply, HOT_C, load)][table] for supply in points]
                    curves.append({"arc": f"{arc.related} to {arc.output}", "timing_type": arc.timing_type,
                                   "edge": edge, "load": load_name, "load_ff": load, "supplies": points,
                                   "cold": cold, "hot": hot, "related": arc.related})
        return curves

    def confirm_curve(self, curve):
        arc = next(arc for arc in self.kind.delay_arcs if f"{arc.related} to {arc.output}" == curve["arc"])
        table = EDGES[curve["edge"]]

        def simulate(supply):
            cold, hot = self.delays([(arc, supply, COLD_C, curve["load_ff"]), (arc, supply, HOT_C, curve["load_ff"])])
            return cold[table], hot[table]

        found = []
        for crossing in crossings(curve["supplies"], curve["cold"], curve["hot"]):
            found.append({**crossing, **confirm(simulate, crossing)})
        return found


def run(cell, steps, load_words, build, workers=None):
    """The whole study of one cell: sweep, crossings, the label at the wcs supply.

    The cell, the steps and the loads are checked before any folder is made or any run starts.
    """
    started = time.time()
    kit.extract(cell)
    cells.kind(cell)
    lib_header = header.read(kit.header_path(kit.flavour(cell)))
    points = supplies(steps, corners.get("wcs", lib_header.nom_voltage).voltage)
    load_map = loads(load_words, lib_header.templates["delay_template_7x7"].indices[1])
    study = Study(cell, build, workers)
    curves = study.sweep(points, load_map)
    for curve in curves:
        curve["crossings"] = study.confirm_curve(curve)
    at_wcs = points.index(round(study.wcs_v, 6))
    items = [{"arc": curve["arc"], "edge": curve["edge"], "load": curve["load"], "cold": curve["cold"][at_wcs],
              "hot": curve["hot"][at_wcs]} for curve in curves]
    verdict, counts, judged = label(items)
    return {"cell": cell, "supplies": points, "wcs_v": study.wcs_v, "slew_ps": SLEW_PS, "loads": load_map,
            "temperatures": TEMPERATURES, "curves": curves, "judged": judged, "counts": counts, "label": verdict,
            "run": {"workers": study.runner.workers, "simulated": study.runner.runs, "cached": study.runner.hits,
                    "seconds": round(time.time() - started, 1)},
            "ngspice": spice.ngspice_release()}


def write(result, folder):
    target = Path(folder)
    target.mkdir(parents=True, exist_ok=True)
    path = target / f"{result['cell']}.json"
    path.write_text(json.dumps(result, indent=1))
    return path


def read(path):
    """A stored study, refused when it lacks a part that the report needs."""
    try:
        stored = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ApcornerError(f"{path}: not a readable study: {error}") from None
    for key in ("cell", "supplies", "curves", "judged", "label", "wcs_v"):
        if key not in stored:
            raise ApcornerError(f"{path}: the study lacks {key}")
    for number, curve in enumerate(stored["curves"]):
        for key in ("arc", "edge", "load", "supplies", "cold", "hot", "crossings"):
            if key not in curve:
                raise ApcornerError(f"{path}: curve {number} lacks {key}")
        values = list(curve["supplies"]) + list(curve["cold"]) + list(curve["hot"])
        if any(not isinstance(value, (int, float)) or isinstance(value, bool) for value in values):
            raise ApcornerError(f"{path}: curve {number} holds a supply or delay that is not a number")
        crossings(curve["supplies"], curve["cold"], curve["hot"])
    return stored


# report

def report(result, run_name, today, image):
    lines = [
        "<!-- generated by apcorner invert from its own ngspice runs; do not edit -->",
        f"# Temperature inversion of {result['cell']}",
        "",
        f"Run: {run_name}, {today.isoformat()}. Every delay arc was swept over the supplies "
        f"{', '.join(f'{value:.4g}' for value in result['supplies'])} V at {COLD_C:g} C and {HOT_C:g} C on the SS "
        f"models, with a {result['slew_ps']:g} ps input slew, at the loads "
        f"{', '.join(f'{name} ({value:g} fF)' for name, value in result['loads'].items())}. A crossing was bisected "
        f"on the supply until the bracket was under {BRACKET_V * 1000:g} mV and the two delays agreed within "
        f"{AGREE_SHARE * 100:g}%.",
        "",
        f"At the wcs supply ({result['wcs_v']:g} V) the cell is labelled **{result['label']}**: wcs_cold (-40 C) is "
        f"slower on {result['counts']['wcs_cold']} and wcs (125 C) on {result['counts']['wcs']} of "
        f"{len(result['judged'])} arcs, edges and loads.",
        "",
        "| arc | edge | load | crossing supply (V) | at wcs_cold (ps) | at wcs (ps) | slower |",
        "|---|---|---|---|---|---|---|",
    ]
    for curve, judged in zip(result["curves"], result["judged"]):
        found = curve["crossings"]
        where = ", ".join(f"{item['supply']:.4f} (estimate {item['estimate']:.4f})" for item in found) or \
            f"none in {LOW_V:g} to {HIGH_V:g} V"
        lines.append(f"| {curve['arc']} | {curve['edge']} | {curve['load']} | {where} | {judged['cold']:.2f} | "
                     f"{judged['hot']:.2f} | {judged['slower'] or 'equal'} |")
    lines += ["", f"![delay against supply]({image})", ""]
    return "\n".join(lines)


def plot(result, path):
    """Delay against supply for each arc and load, both temperatures and both edges."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = sorted({(curve["arc"], curve["load"]) for curve in result["curves"]})
    figure, axes = pyplot.subplots(1, len(panels), figsize=(3.4 * len(panels), 3.0), squeeze=False)
    for axis, (arc, load) in zip(axes[0], panels):
        for curve in result["curves"]:
            if (curve["arc"], curve["load"]) != (arc, load):
                continue
            style = "-" if curve["edge"] == "rise" else "--"
            axis.plot(curve["supplies"], curve["cold"], style, color="#4477aa", marker=".",
                      label=f"-40 C {curve['edge']}")
            axis.plot(curve["supplies"], curve["hot"], style, color="#cc3311", marker=".",
                      label=f"125 C {curve['edge']}")
        axis.axvline(result["wcs_v"], color="#999999", linewidth=0.8)
        axis.set_yscale("log")
        axis.set_title(f"{arc}, {load}", fontsize=9)
        axis.set_xlabel("supply (V)", fontsize=8)
        axis.set_ylabel("delay (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    figure.suptitle(f"{result['cell']}: delay against supply on the SS models", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    return path
