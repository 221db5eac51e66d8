import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from apcorner import cells, corners, decks, kit, liberty, spice, store
from apcorner.errors import ApcornerError
from apcorner.measure import capacitance
from conftest import CASES, CELL, write_fake_record

VOLTAGE = 0.63
NODES = ["QN", "x1.N_M1_d", "x1.N_M2_d"]


def strobes(drifts):
    """Settling strobes with the given end-minus-early move (V) for each node and edge."""
    values = {}
    for number, node in enumerate(NODES):
        for edge in ("rise", "fall"):
            values[f"{edge}_early_{number}"] = 0.3
            values[f"{edge}_end_{number}"] = 0.3 + drifts.get((node, edge), 0.0)
    return values


def charge_values(**changes):
    values = {"charge_rise": -0.27e-15, "charge_fall": 0.26e-15, "tail_rise": -1e-19, "tail_fall": 1e-19}
    values.update(changes)
    return values


# settling of the window
@pytest.mark.parametrize("drifts, node, edge", [
    ({("x1.N_M1_d", "rise"): 0.004, ("x1.N_M2_d", "fall"): -0.005}, "x1.N_M2_d", "fall"),
    ({("x1.N_M1_d", "rise"): -0.005, ("x1.N_M2_d", "fall"): 0.004}, "x1.N_M1_d", "rise"),
])
def test_settle_drift_picks_the_larger_move(drifts, node, edge):
    worst = capacitance.settle_drift(strobes(drifts), NODES, VOLTAGE, "deck")
    assert (worst["node"], worst["edge"]) == (node, edge)
    assert worst["drift_v"] == pytest.approx(0.005)


@pytest.mark.parametrize("drift, fails", [(0.0063 * 1.01, True), (0.0063 * 0.99, False)])
def test_settle_drift_limit(drift, fails):
    values = strobes({("QN", "fall"): drift})
    if fails:
        with pytest.raises(ApcornerError, match="QN still moves 6.36 mV at the end of the fall window"):
            capacitance.settle_drift(values, NODES, VOLTAGE, "deck")
    else:
        assert capacitance.settle_drift(values, NODES, VOLTAGE, "deck")["node"] == "QN"


def test_settle_drift_missing_strobe_fails():
    values = strobes({})
    del values["fall_end_2"]
    with pytest.raises(ApcornerError, match="deck: measure missing from the run: fall_end_2"):
        capacitance.settle_drift(values, NODES, VOLTAGE, "deck")


def test_charges_in_femtofarads():
    rise, fall = capacitance.charges(charge_values(), VOLTAGE, "deck")
    assert rise == pytest.approx(0.27 / 0.63)
    assert fall == pytest.approx(0.26 / 0.63)


@pytest.mark.parametrize("edge, share, fails", [("rise", 1.01, True), ("rise", 0.99, False),
                                                ("fall", 1.01, True), ("fall", 0.99, False)])
def test_charge_tail_limit(edge, share, fails):
    total = charge_values()[f"charge_{edge}"]
    values = charge_values(**{f"tail_{edge}": total * share / 100})
    if fails:
        with pytest.raises(ApcornerError, match=f"the {edge} window still draws 1.01% of its charge"):
            capacitance.charges(values, VOLTAGE, "deck")
    else:
        capacitance.charges(values, VOLTAGE, "deck")


@pytest.mark.parametrize("first, second", [((0.5, 0.4), (0.3, 0.6)), ((0.3, 0.6), (0.5, 0.4))])
def test_largest_state_for_each_edge(first, second):
    states = [{"state": "CLK=0", "rise": first[0], "fall": first[1]},
              {"state": "CLK=1", "rise": second[0], "fall": second[1]}]
    found = capacitance.largest(states)
    assert (found["rise"], found["fall"]) == (0.5, 0.6)
    by_value = {state["rise"]: state["state"] for state in states}
    assert found["rise_state"] == by_value[0.5]
    assert found["fall_state"] == next(state["state"] for state in states if state["fall"] == 0.6)


def test_largest_of_no_state_fails():
    with pytest.raises(ApcornerError, match="no side state"):
        capacitance.largest([])


# D of DFFHQNx1 at tt in the CI run of f2d0af7: the open master latch (CLK low) reads higher
HEAVY = {"rise": 0.5500, "fall": 0.5526}
LIGHT = {"rise": 0.4380, "fall": 0.4405}


@pytest.mark.parametrize("heavy_state", ["CLK=0", "CLK=1"])
@pytest.mark.parametrize("heavy_first", [True, False])
def test_written_d_capacitance_is_the_heavier_state(tmp_path, heavy_state, heavy_first):
    light_state = "CLK=1" if heavy_state == "CLK=0" else "CLK=0"
    states = [{"state": heavy_state, **HEAVY}, {"state": light_state, **LIGHT}]
    if not heavy_first:
        states.reverse()

    build = tmp_path / "build"
    record = write_fake_record(build, CELL, "tt")
    record["capacitance"]["D"] = capacitance.largest(states)
    store.write(build, "tt", CELL, record)
    listed = tmp_path / "left_out.toml"
    listed.write_text("")
    target = liberty.write_cell(CELL, "tt", build, tmp_path / "lib", listed)

    assert (record["capacitance"]["D"]["rise_state"], record["capacitance"]["D"]["fall_state"]) == (heavy_state,) * 2
    pin = parse_liberty(target.read_text()).get_groups("cell")[0].get_groups("pin", "D")[0]
    assert pin["rise_capacitance"] == pytest.approx(HEAVY["rise"])
    assert pin["fall_capacitance"] == pytest.approx(HEAVY["fall"])
    assert pin["capacitance"] == pytest.approx(HEAVY["fall"])


@pytest.mark.parametrize("changes", [{"charge_rise": 0.27e-15}, {"charge_fall": -0.26e-15}])
def test_charge_of_the_wrong_sign_fails(changes):
    with pytest.raises(ApcornerError, match="not positive"):
        capacitance.charges(charge_values(**changes), VOLTAGE, "deck")


def test_missing_charge_fails():
    values = charge_values()
    del values["tail_fall"]
    with pytest.raises(ApcornerError, match="measure missing from the run: tail_fall"):
        capacitance.charges(values, VOLTAGE, "deck")


# second method: a fixed driver into the pin against the same driver into plain capacitors
RESISTANCE = 50e3
RAMP_PS = 5.0
TIMES = {"pre": 100, "pre_end": 255, "rise": 560, "fall": 1600, "stop": 2600}
# the second deck powers up from zero with uic, its own start, apart from the product's steady state
POWER_UP_PS = 10


@pytest.mark.ngspice
def test_capacitance_against_a_driver_delay(tmp_path, lib_header, netlist):
    """The reported capacitance, seen through the 50% delay of a 50 kohm driver.

    The pin's 50% delay only sees the charge drawn before the pin is half way, while the
    reported value counts everything until the cell has settled, so the pin must read as
    0.6 to 1.0 of the reported value. A factor of 2 either way falls outside. This cannot
    tell rise from fall: the two differ by under 1% on this flop, so a swap of them is
    below what it resolves, and so is an error of 20%.
    """
    corner = corners.get("wcs_cold", lib_header.nom_voltage)
    kind = cells.kind(CELL)
    model = kit.model_path(corner.process)
    runner = spice.Runner(tmp_path, kit.osdi_path(), 2)
    measured, _ = capacitance.measure(runner, CELL, kit.ports(CELL), kind, corner, lib_header, netlist, model, 0.72)

    env = decks.environment(CASES)
    written = [probe for probe in kind.capacitance if probe.state == measured[probe.pin]["rise_state"]]
    assert sorted(probe.pin for probe in written) == ["CLK", "D"]
    for probe in written:
        value = measured[probe.pin]
        largest = max(value["rise"], value["fall"])
        capacitors = [("rise", value["rise"]), ("fall", value["fall"]), ("half", largest / 2),
                      ("double", largest * 2)]
        text = env.get_template("cap_second_method.sp.j2").render(
            cell=CELL, ports=kit.ports(CELL), pin=probe.pin, resistance=RESISTANCE, corner=corner,
            model=Path(model).name, netlist=netlist.name, t=TIMES, ramp=RAMP_PS, load=0.72, outputs=["QN"],
            ties=[(pin, level * corner.voltage) for pin, level in probe.ties], capacitors=capacitors,
            power_up=POWER_UP_PS, tstep=decks.TSTEP_PS, half=corner.voltage / 2)
        measures = [f"{edge}_{node}" for node in ["pin"] + [name for name, _ in capacitors] for edge in ("rise", "fall")]
        delays = runner.run(spice.Deck(f"second_method/{probe.pin}", text, [netlist, model], measures)).values

        # the plain branch is an RC: its 50% delay is R C ln 2 within 3%
        assert delays["rise_rise"] == pytest.approx(RESISTANCE * value["rise"] * 1e-15 * math.log(2), rel=0.03)

        for edge in ("rise", "fall"):
            share = delays[f"{edge}_pin"] / delays[f"{edge}_{edge}"]
            assert 0.6 <= share <= 1.0, (probe.pin, edge, share)
            assert delays[f"{edge}_half"] < delays[f"{edge}_pin"] < delays[f"{edge}_double"]


# the window against a tail of 8 ns
LONG_TAIL_PS = 8000


@pytest.fixture(scope="module")
def long_window(tmp_path_factory, lib_header):
    """CLK (D low) at wcs_cold with an 8 ns tail, strobed at the end of the product's own window."""
    folder = tmp_path_factory.mktemp("long_window")
    netlist = folder / f"{CELL}.sp"
    netlist.write_text(kit.extract(CELL))
    corner = corners.get("wcs_cold", lib_header.nom_voltage)
    probe = next(probe for probe in cells.kind(CELL).capacitance if probe.pin == "CLK")
    nets = kit.internal_nets(netlist, CELL)
    nodes = decks.settle_nodes(["QN"], nets)
    short = decks.capacitance_deck(CELL, kit.ports(CELL), probe, ["QN"], nets, corner, lib_header, netlist,
                                   kit.model_path("ss"), 0.72)
    rise, fall = (float(value) for value in re.search(
        r"charge_rise INTEG i\(vpin\) FROM=(\S+)p TO=(\S+)p", short.text).groups())

    tail = decks.CAP_TAIL_PS
    decks.CAP_TAIL_PS = LONG_TAIL_PS
    try:
        deck = decks.capacitance_deck(CELL, kit.ports(CELL), probe, ["QN"], nets, corner, lib_header, netlist,
                                      kit.model_path("ss"), 0.72)
    finally:
        decks.CAP_TAIL_PS = tail
    strobes = [f".measure tran short_{number} FIND v({node}) AT={fall}p" for number, node in enumerate(nodes)]
    strobes.append(f".measure tran charge_short INTEG i(vpin) FROM={rise}p TO={fall}p")
    text = deck.text.replace("\n.end\n", "\n" + "\n".join(strobes) + "\n.end\n")
    measures = deck.measures + [f"short_{number}" for number in range(len(nodes))] + ["charge_short"]
    runner = spice.Runner(folder, kit.osdi_path(), 1)
    values = runner.run(spice.Deck(f"{deck.name}/long", text, deck.includes, measures, start=deck.start)).values
    return corner, nodes, values


@pytest.mark.ngspice
def test_charge_of_the_window_against_a_long_tail(long_window):
    _, _, values = long_window
    assert values["charge_short"] == pytest.approx(values["charge_rise"], rel=0.01)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: the floating stack net x1.N_M4_d still drifts by leakage after the "
                   "window ends (about 40 mV, 6% of the supply, over the next 7 ns at wcs_cold), so the window does "
                   "not end within 1% of every net's final level; the charge moves by under 1%")
def test_window_ends_within_one_percent_of_the_final_level(long_window):
    corner, nodes, values = long_window
    moved = {node: abs(values[f"rise_end_{number}"] - values[f"short_{number}"]) for number, node in enumerate(nodes)}
    worst = max(moved, key=moved.get)
    assert moved[worst] <= 0.01 * corner.voltage, (worst, moved[worst])
