"""Pin capacitance: the charge that the source delivers over a rail-to-rail ramp, over the swing."""

from .. import decks
from ..errors import ApcornerError


def measure(runner, cell, ports, kind, corner, header, netlist, model, load, env=None):
    outputs = [pin.name for pin in kind.pins if pin.direction == "output"]
    batch = [
        decks.capacitance_deck(cell, ports, probe, outputs, corner, header, netlist, model, load, env)
        for probe in kind.capacitance
    ]
    result = {}
    for probe, deck, outcome in zip(kind.capacitance, batch, runner.run_all(batch)):
        # the source's current is negative while it charges the pin
        rise = -outcome.values["charge_rise"] / corner.voltage * 1e15
        fall = outcome.values["charge_fall"] / corner.voltage * 1e15
        if rise <= 0 or fall <= 0:
            raise ApcornerError(f"{deck.name}: capacitance is not positive (rise {rise:.4g} fF, fall {fall:.4g} fF)")
        result[probe.pin] = {"rise": rise, "fall": fall}
    return result, len(batch)
