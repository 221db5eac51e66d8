"""The steady state that every deck starts from, found once per cell, conditions, input state and stored bit.

A latch loop has two stable solutions, so the DC operating point is steered to the stored
bit by holding the cell's storage nodes with .ic (no uic), which ngspice keeps through gmin
stepping where it drops a .nodeset guess. Where ngspice finds no operating point, a settle
transient from a ramped supply with the inputs held gives every node a level, and those
levels steer a second attempt. Only when that fails too do the decks start from the
settled levels with .ic and uic. Each of these runs is a cached deck, "no operating point"
included, and a state whose storage nodes or output do not show the bit is an error.
"""

import re
import threading
import time
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

from . import cells, kit
from .errors import ApcornerError
from .render import NO_POINT, Deck, environment

STORAGE_SHARE = 0.10
SETTLE_PS = 1e6
# the settle's largest step: at 50 ps ngspice stopped with "timestep too small" just after
# the supply ramp of DFFHQNx1 at wcs_cold, and 20 ps runs 1 us in about 17 s
OPEN_STEP_PS = 20
SETTLE_SMALLER_STEPS = (10.0, 5.0)
SETTLE_PRINT_PS = 1
POWER_UP_PS = 10
# an operating point is freed from its held storage nodes and watched this long, so that a
# state that the inputs do not hold flips before the check
RELEASE_PS = 300
RELEASE_STEP_PS = 2

OPERATING_POINT = "operating point"
SNAPSHOT = "snapshot after the state pulse"
SETTLED_POINT = "operating point after a settle"
INITIAL_CONDITION = "initial condition after a settle"

# what a deck template writes where the start goes; the runner puts the state in its place
START_MARK = "* steady start"
UIC_MARK = " STEADY_UIC"
MARKS = {"start": START_MARK, "uic": UIC_MARK}

SOURCE = re.compile(r"^v\w+\s+(\S+)\s+0\s+(?:PWL\(\s*0\s+(\S+)|([-+0-9.eE]+)\s*$)", re.IGNORECASE | re.MULTILINE)
SUPPLIES = {"VDD", "VSS"}


@dataclass(frozen=True)
class Request:
    """One steady state: the cell and its conditions, the inputs' levels in volts and the stored bit."""

    cell: str
    ports: tuple
    temperature: float
    voltage: float
    model: str
    netlist: str
    inputs: tuple
    bit: int

    def levels(self):
        """Each input as 0 or 1; an input between the rails has no steady level."""
        found = {}
        for pin, volts in self.inputs:
            if abs(volts) < 1e-9:
                found[pin] = 0
            elif abs(volts - self.voltage) < 1e-9:
                found[pin] = 1
            else:
                raise ApcornerError(f"{self.cell}: input {pin} starts at {volts:g} V, not at a rail")
        return found

    def describe(self):
        inputs = " ".join(f"{pin}={volts:g}" for pin, volts in self.inputs)
        return f"{self.cell} {self.temperature:g} C {self.voltage:g} V {inputs} bit {self.bit}"


@dataclass(frozen=True)
class State:
    """How a steady state was found, the level of every node at time 0, and the cards that give it to a deck.

    An operating point holds the storage nodes with .ic and no uic, which ngspice keeps
    through gmin stepping and frees at the first time step. A .nodeset guess alone is
    dropped once ngspice falls back to gmin stepping, and the loop then solves to either
    bit. A deck holds the same nodes at the same levels and guesses every other node at
    its solved level, so that its operating point converges in a few Newton iterations to
    the same solution without gmin stepping.
    """

    method: str
    levels: tuple
    hold: tuple

    @property
    def uic(self):
        return self.method == INITIAL_CONDITION

    def lines(self):
        if self.uic:
            return "\n".join(f".ic v({node})={volts:.7g}" for node, volts in self.levels)
        held = dict(self.hold)
        cards = [f".ic v({node})={volts:.7g}" for node, volts in self.hold]
        cards += [f".nodeset v({node})={volts:.7g}" for node, volts in self.levels if node not in held]
        return "\n".join(cards)


@dataclass(frozen=True)
class Snapshot:
    """The state of a probe's cell at the last corner of its clock's history, which every probe with the same start
    shares.

    A probe used to run its state pulse (a clock pulse with a 200 ps high phase after the
    steady state) and its wait after it at the head of its own transient. The snapshot runs
    the clock's history (the state pulse and, where the probe's wait is longer than its
    lead, a last corner at the same level that takes in the rest of the wait) once, from the
    same steady state, with the same sources, load, print step and largest step, and reads
    every node of the cell and every output at the history's last corner, where ngspice
    takes a time point because a source has a breakpoint there. The probe then starts from
    those levels: its operating point holds every node with .ic and solves only the
    devices' own internal nodes, and its transient starts where the history ended. The run
    goes on for quiet ps, the probe's lead before its first edge, and there the storage
    nodes and the output must show the stored bit again, because at the pulse's end the
    cell is still answering the clock's falling edge.

    changes gives other inputs a PWL of their own, as (pin, ((ps, volts), ...)) from their
    first level at time 0, each ending by the snapshot's time: a delay deck's data input
    moves to the value that its first measured edge captures before that edge, and a setup
    or hold probe's constrained input toggles over the cycles before the state pulse and
    returns to its first level. An open latch behind an input that ends at another level
    holds the new value, not the stored bit, so there only the output, which the stored
    bit alone sets while the clock is at its first level, is checked after the wait.
    """

    request: Request
    clock: str
    pulse: tuple
    loads: tuple
    tstep: float
    maxstep: float
    quiet: float
    changes: tuple = ()

    @property
    def at(self):
        return self.pulse[-1][0]

    def describe(self):
        return f"{self.request.describe()} after the state pulse on {self.clock} at {self.maxstep:g} ps"


def initial_inputs(cell, text):
    """Each input pin of the cell and the level its source gives at time 0 in a deck's text."""
    found = {}
    for match in SOURCE.finditer(text):
        pin = match.group(1)
        if pin.upper() in SUPPLIES:
            continue
        value = match.group(2) if match.group(2) is not None else match.group(3)
        try:
            found[pin] = float(value)
        except ValueError:
            raise ApcornerError(f"{cell}: the source of {pin} starts at {value!r}, not a number") from None
    pins = [pin.name for pin in cells.kind(cell).pins if pin.direction == "input"]
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise ApcornerError(f"{cell}: the deck drives no source at {', '.join(missing)}, so it has no steady state")
    return tuple((pin, found[pin]) for pin in pins)


def request_for(cell, ports, corner, netlist, model, text, first=None):
    """The steady state that a rendered deck starts from: its inputs at time 0 and the bit they hold.

    first maps an input to the level it had before the deck's time 0, where the deck starts
    from a snapshot in whose run that input changed.
    """
    inputs = initial_inputs(cell, text)
    if first:
        unknown = sorted(set(first) - {pin for pin, _ in inputs})
        if unknown:
            raise ApcornerError(f"{cell}: {', '.join(unknown)} is not an input that the deck drives")
        inputs = tuple((pin, float(first.get(pin, volts))) for pin, volts in inputs)
    partial = Request(cell, tuple(ports), corner.temperature, corner.voltage, str(model), str(netlist), inputs, 0)
    return Request(cell, tuple(ports), corner.temperature, corner.voltage, str(model), str(netlist), inputs,
                   cells.stored_bit(cell, partial.levels()))


def expected(request):
    """Node names in the deck and the level (0 or 1) that each storage node and the output must show."""
    levels = request.levels()
    wanted = [(f"x1.{net}", level if request.bit else 1 - level) for net, level in cells.storage_nodes(request.cell)]
    pin, level = cells.steady_output(request.cell, levels, request.bit)
    return wanted + [(pin, level)]


def check(request, values, method, wanted=None):
    """Every storage node within STORAGE_SHARE of the rail of its level, and the output showing the bit.

    wanted narrows the nodes to some of expected(request).
    """
    wrong = []
    for node, level in expected(request) if wanted is None else wanted:
        if node not in values:
            raise ApcornerError(f"{request.describe()}: {method} gives no level at {node}")
        if abs(values[node] - level * request.voltage) >= STORAGE_SHARE * request.voltage:
            wrong.append(f"{node} at {values[node]:.4g} V, not at {level * request.voltage:g} V")
    if wrong:
        raise ApcornerError(f"{request.describe()}: {method} does not hold the stored bit: {'; '.join(wrong)}")


def plain(value):
    """A number with no exponent: ngspice's .measure reads 1e+06p as out of range where it reads 1000000p."""
    return f"{value:.6f}".rstrip("0").rstrip(".")


class Resolver:
    """Finds each steady state once a process, through the runner's cache, and puts it into decks."""

    def __init__(self, runner, settle_ps=SETTLE_PS, env=None):
        self.runner = runner
        self.settle_ps = settle_ps
        self.env = env
        self.states = {}
        self.locks = {}
        self.lock = threading.Lock()
        self.methods = Counter()
        self.decks = 0
        self.simulated = 0
        self.settles = 0
        self.seconds = 0.0

    def environment(self):
        if self.env is None:
            self.env = environment()
        return self.env

    def state(self, request):
        with self.lock:
            if request in self.states:
                return self.states[request]
            key_lock = self.locks.setdefault(request, threading.Lock())
        with key_lock:
            with self.lock:
                if request in self.states:
                    return self.states[request]
            found = self.snapshot(request) if isinstance(request, Snapshot) else self.solve(request)
            with self.lock:
                self.states[request] = found
                self.methods[found.method] += 1
            return found

    def nodes(self, request):
        outputs = [port for port in request.ports
                   if port.upper() not in SUPPLIES and port not in dict(request.inputs)]
        return [f"x1.{node}" for node in kit.cell_nodes(request.netlist, request.cell)] + outputs

    def deck(self, request, attempt, hold, guess=()):
        nodes = self.nodes(request)
        settle = attempt == "settle"
        watched = [] if settle else [node for node, _ in expected(request)]
        # the measures read one largest step before the stop, because a FIND at the stop itself
        # can fall past the last time point
        at = self.settle_ps if settle else RELEASE_PS
        stop = at + (OPEN_STEP_PS if settle else RELEASE_STEP_PS)
        text = self.environment().get_template("decks/steady.sp.j2").render(
            cell=request.cell, ports=request.ports, inputs=[(pin, f"{volts:.9g}") for pin, volts in request.inputs],
            bit=request.bit, attempt=attempt, settle=settle, temperature=f"{request.temperature:g}",
            voltage=f"{request.voltage:.9g}", model=Path(request.model).name, netlist=Path(request.netlist).name,
            power_up=POWER_UP_PS, hold=[(node, f"{volts:.7g}") for node, volts in hold],
            guess=[(node, f"{volts:.7g}") for node, volts in guess], print_step=f"{SETTLE_PRINT_PS:g}",
            open_step=f"{OPEN_STEP_PS:g}", release_step=f"{RELEASE_STEP_PS:g}", stop=plain(stop),
            at=plain(at) if settle else "0", end=plain(at), nodes=nodes, watched=watched)
        state = ",".join(f"{pin}={volts:g}" for pin, volts in request.inputs)
        name = (f"{request.cell}/{request.temperature:g}C/{request.voltage:g}V/steady/{state}/bit{request.bit}/"
                f"{attempt}")
        measures = [f"v{index}" for index in range(len(nodes))]
        measures += [f"end{index}" for index in range(len(watched))]
        made = Deck(name=name, text=text, includes=[request.netlist, request.model], measures=measures,
                    op_may_fail=not settle, smaller_steps=SETTLE_SMALLER_STEPS if settle else ())
        return made, nodes, watched

    def simulate(self, request, attempt, hold, guess=()):
        """Node levels at time 0 and the watched nodes' levels at the end, or None with no operating point."""
        made, nodes, watched = self.deck(request, attempt, hold, guess)
        started = time.monotonic()
        outcome = self.runner.run(made)
        with self.lock:
            self.decks += 1
            self.simulated += not outcome.cached
            self.settles += attempt == "settle"
            self.seconds += time.monotonic() - started
        if outcome.failed == NO_POINT:
            return None, None
        levels = {node: outcome.values[f"v{index}"] for index, node in enumerate(nodes)}
        ends = {node: outcome.values[f"end{index}"] for index, node in enumerate(watched)}
        return levels, ends

    def solve(self, request):
        voltage = request.voltage
        hold = [(node, level * voltage) for node, level in expected(request)[:-1]]

        levels, ends = self.simulate(request, OPERATING_POINT, hold)
        if levels is not None:
            check(request, ends, OPERATING_POINT)
            return State(OPERATING_POINT, tuple(levels.items()), tuple(hold))

        settled, _ = self.simulate(request, "settle", hold)
        held = tuple((node, settled[node]) for node, _ in hold)
        guess = tuple((node, volts) for node, volts in settled.items() if node not in dict(hold))
        levels, ends = self.simulate(request, SETTLED_POINT, held, guess)
        if levels is not None:
            check(request, ends, SETTLED_POINT)
            return State(SETTLED_POINT, tuple(levels.items()), held)
        check(request, settled, INITIAL_CONDITION)
        return State(INITIAL_CONDITION, tuple(settled.items()), ())

    def snapshot_deck(self, snap):
        request = snap.request
        inputs = dict(request.inputs)
        if snap.clock not in inputs:
            raise ApcornerError(f"{snap.describe()}: {snap.clock} is not an input of the cell")
        first, last = snap.pulse[0], snap.pulse[-1]
        if first[0] != 0 or any(b[0] <= a[0] for a, b in zip(snap.pulse, snap.pulse[1:])):
            raise ApcornerError(f"{snap.describe()}: the pulse's times must start at 0 and rise, not {snap.pulse}")
        if abs(first[1] - inputs[snap.clock]) > 1e-9 or abs(last[1] - inputs[snap.clock]) > 1e-9:
            raise ApcornerError(f"{snap.describe()}: the pulse must start and end at the clock's first level")
        if not snap.quiet > 0:
            raise ApcornerError(f"{snap.describe()}: the wait after the pulse must be positive, not {snap.quiet!r}")
        changed = dict(snap.changes)
        if len(changed) != len(snap.changes):
            raise ApcornerError(f"{snap.describe()}: an input changes twice in {snap.changes}")
        for pin, points in snap.changes:
            if pin not in inputs or pin == snap.clock:
                raise ApcornerError(f"{snap.describe()}: {pin} is not an input of the cell other than the clock")
            if not points or points[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
                raise ApcornerError(f"{snap.describe()}: the times of {pin} must start at 0 and rise, not {points}")
            if abs(points[0][1] - inputs[pin]) > 1e-9:
                raise ApcornerError(f"{snap.describe()}: {pin} must start at its first level {inputs[pin]:g} V")
            if points[-1][0] > snap.at:
                raise ApcornerError(f"{snap.describe()}: {pin} must have changed by the snapshot at {snap.at:g} ps")
        base = self.state(request)
        nodes = self.nodes(request)
        watched = [node for node, _ in expected(request)]
        if any(abs(points[-1][1] - inputs[pin]) > 1e-9 for pin, points in snap.changes):
            watched = watched[-1:]
        # one step past the check, so that the reads lie inside the run
        stop = snap.at + snap.quiet + snap.maxstep

        def source(points):
            return "PWL(" + " ".join(f"{plain(time)}p {volts:.9g}" for time, volts in points + ((stop, points[-1][1]),)) + ")"
        sources = [(pin, source(snap.pulse) if pin == snap.clock else source(changed[pin]) if pin in changed
                    else f"{volts:.9g}") for pin, volts in request.inputs]
        text = self.environment().get_template("decks/snapshot.sp.j2").render(
            cell=request.cell, ports=request.ports, bit=request.bit, temperature=f"{request.temperature:g}",
            voltage=f"{request.voltage:.9g}", model=Path(request.model).name, netlist=Path(request.netlist).name,
            sources=sources, clock=snap.clock, loads=[(node, plain(load)) for node, load in snap.loads],
            start=base.lines(), uic=" uic" if base.uic else "", tstep=plain(snap.tstep), stop=plain(stop),
            maxstep=plain(snap.maxstep), at=plain(snap.at), nodes=nodes, method=base.method,
            watched=watched, end=plain(snap.at + snap.quiet), changes=[pin for pin, _ in snap.changes])
        state = ",".join(f"{pin}={volts:g}" for pin, volts in request.inputs)
        loads = ",".join(f"{node}={load:g}f" for node, load in snap.loads)
        moved = "".join(f"/{pin}={points[-1][1]:g}@{points[-1][0]:g}p" for pin, points in snap.changes)
        name = (f"{request.cell}/{request.temperature:g}C/{request.voltage:g}V/snapshot/{state}/bit{request.bit}/"
                f"{snap.clock}/{loads}/step{snap.maxstep:g}{moved}")
        measures = [f"v{index}" for index in range(len(nodes))] + [f"end{index}" for index in range(len(watched))]
        return Deck(name=name, text=text, includes=[request.netlist, request.model], measures=measures), nodes, watched

    def snapshot(self, snap):
        """Every node's level at the end of the clock's history; quiet ps later the storage nodes and the output must
        show the bit."""
        made, nodes, watched = self.snapshot_deck(snap)
        started = time.monotonic()
        outcome = self.runner.run(made)
        with self.lock:
            self.decks += 1
            self.simulated += not outcome.cached
            self.seconds += time.monotonic() - started
        missing = [node for index, node in enumerate(nodes) if f"v{index}" not in outcome.values]
        missing += [f"{node} after the wait" for index, node in enumerate(watched) if f"end{index}" not in outcome.values]
        if missing:
            raise ApcornerError(f"{snap.describe()}: the snapshot gives no level at {', '.join(missing)}")
        levels = {node: outcome.values[f"v{index}"] for index, node in enumerate(nodes)}
        wanted = [(node, level) for node, level in expected(snap.request) if node in watched]
        check(snap.request, {node: outcome.values[f"end{index}"] for index, node in enumerate(watched)}, SNAPSHOT,
              wanted)
        return State(SNAPSHOT, tuple(levels.items()), tuple(levels.items()))

    def apply(self, deck):
        """The deck with its start in place of the marks: .nodeset for an operating point, else .ic and uic."""
        if deck.text.count(START_MARK) != 1 or deck.text.count(UIC_MARK) != 1:
            raise ApcornerError(f"{deck.name}: the deck needs one start mark and one uic mark")
        found = self.state(deck.start)
        text = deck.text.replace(START_MARK, found.lines()).replace(UIC_MARK, " uic" if found.uic else "")
        return replace(deck, text=text, facts=dict(deck.facts, start=found.method), start=None)

    def summary(self):
        with self.lock:
            return {"states": sum(self.methods.values()), "methods": dict(self.methods), "decks": self.decks,
                    "simulated": self.simulated, "settles": self.settles, "seconds": round(self.seconds, 1)}


def difference(after, before):
    """What a resolver did between two summaries: states, decks, simulated decks, settles, seconds and methods."""
    found = {key: round(after[key] - before[key], 1) if key == "seconds" else after[key] - before[key]
             for key in ("states", "decks", "simulated", "settles", "seconds")}
    found["methods"] = {method: count - before["methods"].get(method, 0)
                        for method, count in after["methods"].items() if count - before["methods"].get(method, 0)}
    return found
