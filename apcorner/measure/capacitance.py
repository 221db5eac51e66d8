"""Pin capacitance: the charge that the source delivers over a window, over the swing.

Each window runs from the start of a rail-to-rail ramp until the next ramp starts, so
the charge that flows while the first stages switch is counted too. A window in which
any output or internal net still moves by more than SETTLED_SHARE of the supply is an
error, because its charge would read low. Every pin is probed in each side state of the
other inputs, and the largest rise and fall are written, so no state reads optimistic.
"""

from .. import decks, kit, spice
from ..errors import ApcornerError

SETTLED_SHARE = 0.01


def settle_drift(values, nodes, voltage, name):
    """Largest move of any node over the last strobe interval of each window, as a share of the supply."""
    spice.require(values, [f"{edge}_{when}_{number}" for number in range(len(nodes))
                           for edge in ("rise", "fall") for when in ("early", "end")], name)
    worst = {"node": None, "edge": None, "drift_v": 0.0}
    for number, node in enumerate(nodes):
        for edge in ("rise", "fall"):
            drift = abs(values[f"{edge}_end_{number}"] - values[f"{edge}_early_{number}"])
            if drift > worst["drift_v"] or worst["node"] is None:
                worst = {"node": node, "edge": edge, "drift_v": drift}
    if worst["drift_v"] > SETTLED_SHARE * voltage:
        raise ApcornerError(f"{name}: {worst['node']} still moves {worst['drift_v'] * 1e3:.3g} mV at the end of the "
                            f"{worst['edge']} window (limit {SETTLED_SHARE * voltage * 1e3:.3g} mV)")
    return worst


def charges(values, voltage, name):
    """Rise and fall capacitance in fF; the source's current is negative while it charges the pin.

    The charge of the last strobe interval of each window must be under SETTLED_SHARE of
    the window's charge, or the window was too short.
    """
    spice.require(values, ("charge_rise", "charge_fall", "tail_rise", "tail_fall"), name)
    rise = -values["charge_rise"] / voltage * 1e15
    fall = values["charge_fall"] / voltage * 1e15
    if rise <= 0 or fall <= 0:
        raise ApcornerError(f"{name}: capacitance is not positive (rise {rise:.4g} fF, fall {fall:.4g} fF)")
    for edge, total in (("rise", values["charge_rise"]), ("fall", values["charge_fall"])):
        tail = values[f"tail_{edge}"]
        if abs(tail) > SETTLED_SHARE * abs(total):
            raise ApcornerError(f"{name}: the {edge} window still draws {abs(tail / total) * 100:.3g}% of its charge "
                                f"at its end (limit {SETTLED_SHARE * 100:g}%)")
    return rise, fall


def measure(runner, cell, ports, kind, corner, header, netlist, model, load, env=None, progress=None):
    outputs = [pin.name for pin in kind.pins if pin.direction == "output"]
    nets = kit.internal_nets(netlist, cell)
    nodes = decks.settle_nodes(outputs, nets)
    batch = [
        decks.capacitance_deck(cell, ports, probe, outputs, nets, corner, header, netlist, model, load, env)
        for probe in kind.capacitance
    ]
    states = {}
    for probe, deck, outcome in zip(kind.capacitance, batch, runner.run_all(batch, progress)):
        rise, fall = charges(outcome.values, corner.voltage, deck.name)
        worst = settle_drift(outcome.values, nodes, corner.voltage, deck.name)
        states.setdefault(probe.pin, []).append({
            "state": probe.state, "rise": rise, "fall": fall, "settle_node": worst["node"],
            "settle_drift_mv": round(worst["drift_v"] * 1e3, 4)})
    return {pin: largest(found) for pin, found in states.items()}, len(batch)


def largest(states):
    """The largest rise and fall over the side states, with the state each came from."""
    if not states:
        raise ApcornerError("no side state was measured")
    rise = max(states, key=lambda state: state["rise"])
    fall = max(states, key=lambda state: state["fall"])
    return {"rise": rise["rise"], "fall": fall["fall"], "rise_state": rise["state"], "fall_state": fall["state"],
            "states": states}
