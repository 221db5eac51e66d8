"""The steady state that every deck starts from: requests, the storage-node check, the start cards and the runs."""

import re
import shutil

import pytest

from apcorner import cells, corners, decks, kit, spice, steady
from apcorner.errors import ApcornerError
from conftest import CELL

GATE = "ICGx1_ASAP7_75t_R"
LATCH = "DHLx2_ASAP7_75t_R"
VOLTAGE = 0.63


def request(cell=CELL, inputs=(("CLK", 0.0), ("D", 0.63)), bit=1, netlist="cell.sp"):
    return steady.Request(cell, tuple(kit.ports(cell)), -40.0, VOLTAGE, "7nm_SS.pm", str(netlist), inputs, bit)


def flop_values(bit, output=None):
    """Storage node levels of DFFHQNx1 that show bit, and QN."""
    values = {f"x1.{net}": (level if bit else 1 - level) * VOLTAGE for net, level in cells.storage_nodes(CELL)}
    values["QN"] = (1 - bit) * VOLTAGE if output is None else output
    return values


# stored bit and output
@pytest.mark.parametrize("cell, levels, bit", [
    (CELL, {"CLK": 0, "D": 1}, 1), (CELL, {"CLK": 1, "D": 0}, 0),
    (LATCH, {"CLK": 1, "D": 1}, 1), (LATCH, {"CLK": 0, "D": 0}, 0),
    (GATE, {"CLK": 0, "ENA": 0, "SE": 0}, 0), (GATE, {"CLK": 0, "ENA": 1, "SE": 0}, 1),
    (GATE, {"CLK": 1, "ENA": 0, "SE": 1}, 1)])
def test_stored_bit_follows_the_data_inputs(cell, levels, bit):
    assert cells.stored_bit(cell, levels) == bit


@pytest.mark.parametrize("levels, bit, output", [
    ({"CLK": 0, "ENA": 1, "SE": 0}, 1, ("GCLK", 0)), ({"CLK": 1, "ENA": 1, "SE": 0}, 1, ("GCLK", 1)),
    ({"CLK": 1, "ENA": 0, "SE": 0}, 0, ("GCLK", 0))])
def test_gated_clock_shows_the_bit_only_while_the_clock_is_high(levels, bit, output):
    assert cells.steady_output(GATE, levels, bit) == output


def test_flop_output_is_the_inverse_of_the_bit():
    assert cells.steady_output(CELL, {"CLK": 0, "D": 1}, 1) == ("QN", 0)
    assert cells.steady_output(CELL, {"CLK": 0, "D": 0}, 0) == ("QN", 1)


def test_stored_bit_without_its_input_fails():
    with pytest.raises(ApcornerError, match="no stored bit"):
        cells.stored_bit(GATE, {"CLK": 0, "ENA": 1})


def test_cell_without_storage_nodes_fails():
    with pytest.raises(ApcornerError, match="no storage nodes described"):
        cells.storage_nodes("nokit_cell")


# requests
def test_input_between_the_rails_has_no_steady_level():
    with pytest.raises(ApcornerError, match="not at a rail"):
        request(inputs=(("CLK", 0.0), ("D", 0.3))).levels()


def test_initial_inputs_read_direct_and_ramped_sources():
    text = ("vvdd VDD 0 0.63\nvclk CLK 0 PWL(0 0 100p 0 105p 0.63)\nvdata D 0 PWL(0 0.63 300p 0.63 350p 0)\n"
            "vtie_SE SE 0 0.0\n")
    assert steady.initial_inputs(CELL, text) == (("CLK", 0.0), ("D", 0.63))


def test_initial_inputs_without_a_source_fail():
    with pytest.raises(ApcornerError, match="drives no source at D"):
        steady.initial_inputs(CELL, "vvdd VDD 0 0.63\nvclk CLK 0 PWL(0 0 100p 0.63)\n")


def test_initial_inputs_with_a_garbled_level_fail():
    with pytest.raises(ApcornerError, match="not a number"):
        steady.initial_inputs(CELL, "vclk CLK 0 PWL(0 0 100p 0.63)\nvdata D 0 PWL(0 0.6.3 100p 0)\n")


def test_deck_asks_for_the_state_that_its_first_levels_hold(lib_header, netlist):
    corner = corners.get("wcs_cold", lib_header.nom_voltage)
    arc = cells.kind(CELL).delay_arcs[0]
    deck = decks.delay_deck(CELL, kit.ports(CELL), arc, corner, lib_header, 40.0, 5.76, netlist, kit.model_path("ss"))
    # the delay deck starts from a snapshot whose run began in the steady state of the history's first levels
    start = deck.start.request
    assert start.cell == CELL
    assert (start.temperature, start.voltage) == (-40.0, 0.63)
    assert dict(start.inputs) == {"CLK": 0.0, "D": 0.0}
    assert start.bit == cells.stored_bit(CELL, start.levels()) == 0
    assert deck.text.count(steady.START_MARK) == 1 and deck.text.count(steady.UIC_MARK) == 1


# the storage-node check
def test_expected_levels_flip_with_the_bit():
    one = dict(steady.expected(request(bit=1)))
    zero = dict(steady.expected(request(inputs=(("CLK", 0.0), ("D", 0.0)), bit=0)))
    assert one["x1.N_M5_g"] == 1 and zero["x1.N_M5_g"] == 0
    assert one["x1.N_M6_g"] == 0 and zero["x1.N_M6_g"] == 1
    assert one["QN"] == 0 and zero["QN"] == 1


def test_values_of_the_bit_pass():
    steady.check(request(), flop_values(1), steady.OPERATING_POINT)


def test_values_of_the_opposite_bit_fail():
    with pytest.raises(ApcornerError, match="does not hold the stored bit"):
        steady.check(request(), flop_values(0), steady.OPERATING_POINT)


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_storage_node_just_inside_and_just_past_ten_percent(share, passes):
    values = flop_values(1)
    values["x1.N_M5_g"] = VOLTAGE * (1 - share)
    if passes:
        steady.check(request(), values, steady.OPERATING_POINT)
    else:
        with pytest.raises(ApcornerError, match="x1.N_M5_g at"):
            steady.check(request(), values, steady.OPERATING_POINT)


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_output_just_inside_and_just_past_ten_percent(share, passes):
    values = flop_values(1, output=share * VOLTAGE)
    if passes:
        steady.check(request(), values, steady.OPERATING_POINT)
    else:
        with pytest.raises(ApcornerError, match="QN at"):
            steady.check(request(), values, steady.OPERATING_POINT)


def test_missing_storage_node_fails():
    values = flop_values(1)
    del values["x1.N_M9_g"]
    with pytest.raises(ApcornerError, match="no level at x1.N_M9_g"):
        steady.check(request(), values, steady.OPERATING_POINT)


# the start cards
def test_operating_point_holds_the_storage_nodes_and_guesses_the_rest():
    found = steady.State(steady.OPERATING_POINT, (("x1.a", 0.63), ("x1.b", 0.1), ("QN", 0.0)), (("x1.a", 0.63),))
    assert found.lines().splitlines() == [".ic v(x1.a)=0.63", ".nodeset v(x1.b)=0.1", ".nodeset v(QN)=0"]
    assert not found.uic


def test_initial_condition_sets_every_node():
    found = steady.State(steady.INITIAL_CONDITION, (("x1.a", 0.63), ("x1.b", 0.1)), ())
    assert found.lines().splitlines() == [".ic v(x1.a)=0.63", ".ic v(x1.b)=0.1"]
    assert found.uic


class Known:
    """A resolver stand-in that knows one state."""

    def __init__(self, found):
        self.found = found

    def state(self, _):
        return self.found


def marked_deck(text=f"x1 a b c\n{steady.START_MARK}\n.tran 1p 100p 0 2p{steady.UIC_MARK}\n.end\n"):
    return spice.Deck("cell/deck", text, [], ["x"], start=request())


@pytest.mark.parametrize("method, tran", [(steady.OPERATING_POINT, ".tran 1p 100p 0 2p"),
                                          (steady.INITIAL_CONDITION, ".tran 1p 100p 0 2p uic")])
def test_a_deck_is_written_for_an_operating_point_or_with_uic_never_both(method, tran):
    found = steady.State(method, (("x1.a", 0.63),), (("x1.a", 0.63),) if method == steady.OPERATING_POINT else ())
    resolver = steady.Resolver(runner=None)
    resolver.state = Known(found).state
    made = resolver.apply(marked_deck())
    assert made.start is None and made.facts["start"] == method
    assert tran in made.text.splitlines()
    assert "STEADY" not in made.text


def test_deck_without_its_marks_fails():
    resolver = steady.Resolver(runner=None)
    resolver.state = Known(steady.State(steady.OPERATING_POINT, (), ())).state
    with pytest.raises(ApcornerError, match="one start mark and one uic mark"):
        resolver.apply(marked_deck("x1 a b c\n.tran 1p 100p 0 2p uic\n.end\n"))


def test_runner_refuses_a_deck_without_its_start(tmp_path):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 1)
    with pytest.raises(ApcornerError, match="start was never put in"):
        runner.run_once(marked_deck())


def test_difference_of_two_summaries():
    before = {"states": 2, "decks": 3, "simulated": 1, "settles": 0, "seconds": 1.25,
              "methods": {steady.OPERATING_POINT: 2}}
    after = {"states": 4, "decks": 7, "simulated": 4, "settles": 1, "seconds": 5.5,
             "methods": {steady.OPERATING_POINT: 3, steady.SETTLED_POINT: 1}}
    assert steady.difference(after, before) == {
        "states": 2, "decks": 4, "simulated": 3, "settles": 1, "seconds": 4.2,
        "methods": {steady.OPERATING_POINT: 1, steady.SETTLED_POINT: 1}}


def test_plain_numbers_have_no_exponent():
    assert steady.plain(1e6) == "1000000"
    assert steady.plain(1000020.0) == "1000020"
    assert steady.plain(300.5) == "300.5"


# the snapshot after the state pulse
PULSE = ((0.0, 0.0), (30.0, 0.0), (35.0, VOLTAGE), (235.0, VOLTAGE), (240.0, 0.0))


def snapshot(pulse=PULSE, clock="CLK", wanted=None, quiet=30.0):
    return steady.Snapshot(wanted or request(), clock, pulse, (("QN", 0.72),), 0.5, 1.0, quiet)


class Recorder:
    """A runner stand-in that keeps the decks it is given and answers each FIND of a node with its level: at the
    pulse's end from values, after the wait from after (values where after is None)."""

    def __init__(self, values, after=None):
        self.values = values
        self.after = after
        self.decks = []

    def run(self, deck):
        self.decks.append(deck)
        found = {}
        for name, node in re.findall(r"^\.measure tran (\w+) FIND v\((\S+)\) AT=", deck.text, re.MULTILINE):
            levels = self.after if name.startswith("end") and self.after is not None else self.values
            if node in levels:
                found[name] = levels[node]
        return spice.Outcome(found, [], False)


def snapshot_resolver(values, after=None):
    recorder = Recorder(values, after)
    resolver = steady.Resolver(recorder)
    base = steady.State(steady.OPERATING_POINT, (("x1.a", 0.63),), (("x1.a", 0.63),))
    resolver.solve = lambda _: base
    resolver.nodes = lambda _: list(values)
    return resolver, recorder


def test_snapshot_runs_the_pulse_once_from_the_steady_state_and_holds_every_node():
    values = flop_values(1)
    resolver, recorder = snapshot_resolver(values)
    found = resolver.state(snapshot())
    assert resolver.state(snapshot()) is found
    assert len(recorder.decks) == 1
    text = recorder.decks[0].text
    # the steady state's own cards, the clock's pulse to one step past its end, and every node read at the end
    assert ".ic v(x1.a)=0.63" in text.splitlines()
    assert "vin_CLK CLK 0 PWL(0p 0 30p 0 35p 0.63 235p 0.63 240p 0 271p 0)" in text.splitlines()
    assert "vin_D D 0 0.63" in text.splitlines()
    assert "cload_0 QN 0 0.72f" in text.splitlines()
    assert ".tran 0.5p 271p 0 1p" in text.splitlines()
    assert all(f"FIND v({node}) AT=240p" in text for node in values)
    # the bit is checked 30 ps after the pulse, where the probe's first edge may come
    assert all(f"FIND v({node}) AT=270p" in text for node, _ in steady.expected(request()))
    assert found.method == steady.SNAPSHOT and not found.uic
    assert found.lines().splitlines() == [f".ic v({node})={volts:.7g}" for node, volts in values.items()]


def test_snapshot_that_loses_the_bit_fails():
    values = flop_values(1)
    values["QN"] = 0.5 * VOLTAGE
    resolver, _ = snapshot_resolver(values)
    with pytest.raises(ApcornerError, match="snapshot after the state pulse does not hold the stored bit"):
        resolver.state(snapshot())


def test_snapshot_checks_the_bit_after_the_wait_not_at_the_pulse_end():
    # QN still moving at the pulse's end passes when it shows the bit after the wait, and the other way round fails
    moving = dict(flop_values(1), QN=0.5 * VOLTAGE)
    resolver, _ = snapshot_resolver(moving, after=flop_values(1))
    assert dict(resolver.state(snapshot()).levels)["QN"] == 0.5 * VOLTAGE
    resolver, _ = snapshot_resolver(flop_values(1), after=moving)
    with pytest.raises(ApcornerError, match="does not hold the stored bit: QN at"):
        resolver.state(snapshot())


@pytest.mark.parametrize("quiet", [0.0, -1.0])
def test_snapshot_without_a_wait_fails(quiet):
    resolver, _ = snapshot_resolver(flop_values(1))
    with pytest.raises(ApcornerError, match="wait after the pulse must be positive"):
        resolver.state(snapshot(quiet=quiet))


def test_snapshot_with_a_missing_node_fails():
    values = flop_values(1)
    resolver, recorder = snapshot_resolver(values)
    recorder.values = {node: volts for node, volts in values.items() if node != "QN"}
    with pytest.raises(ApcornerError, match="the snapshot gives no level at QN, QN after the wait"):
        resolver.state(snapshot())


@pytest.mark.parametrize("pulse, message", [
    (((0.0, 0.63), (5.0, 0.0)), "start and end at the clock's first level"),
    (((0.0, 0.0), (5.0, 0.63)), "start and end at the clock's first level"),
    (((0.0, 0.0), (5.0, 0.63), (5.0, 0.0)), "times must start at 0 and rise"),
    (((1.0, 0.0), (5.0, 0.63), (9.0, 0.0)), "times must start at 0 and rise"),
])
def test_snapshot_with_a_garbled_pulse_fails(pulse, message):
    resolver, _ = snapshot_resolver(flop_values(1))
    with pytest.raises(ApcornerError, match=message):
        resolver.state(snapshot(pulse))


def test_snapshot_of_a_clock_that_is_not_an_input_fails():
    resolver, _ = snapshot_resolver(flop_values(1))
    with pytest.raises(ApcornerError, match="CLKX is not an input"):
        resolver.state(snapshot(clock="CLKX"))


# a snapshot in whose run another input changes: a delay deck's history before its edge a
DATA_CHANGE = (("D", ((0.0, 0.63), (100.0, 0.63), (105.0, 0.0))),)


def changed_snapshot(changes=DATA_CHANGE):
    pulse = PULSE + ((400.0, 0.0),)
    return steady.Snapshot(request(), "CLK", pulse, (("QN", 0.72),), 0.5, 1.0, 30.0, changes)


def test_snapshot_with_a_data_change_drives_it_and_checks_only_the_output():
    # the master latch follows D to 0 while CLK is low, so its nodes show the other bit; QN still shows bit 1
    values = flop_values(1)
    values["x1.N_M6_g"], values["x1.N_M5_g"] = VOLTAGE, 0.0
    resolver, recorder = snapshot_resolver(values)
    found = resolver.state(changed_snapshot())
    text = recorder.decks[0].text
    assert "vin_D D 0 PWL(0p 0.63 100p 0.63 105p 0 431p 0)" in text.splitlines()
    assert "vin_CLK CLK 0 PWL(0p 0 30p 0 35p 0.63 235p 0.63 240p 0 400p 0 431p 0)" in text.splitlines()
    assert re.findall(r"^\.measure tran end\d+ FIND v\((\S+)\) AT=430p$", text, re.MULTILINE) == ["QN"]
    assert all(f"FIND v({node}) AT=400p" in text for node in values)
    assert recorder.decks[0].name.endswith("/step1/D=0@105p")
    assert dict(found.levels)["x1.N_M5_g"] == 0.0


def test_snapshot_with_a_data_change_whose_output_loses_the_bit_fails():
    resolver, _ = snapshot_resolver(flop_values(1, output=VOLTAGE))
    with pytest.raises(ApcornerError, match="does not hold the stored bit: QN at"):
        resolver.state(changed_snapshot())


@pytest.mark.parametrize("changes, message", [
    ((("SE", ((0.0, 0.63), (5.0, 0.0))),), "SE is not an input of the cell other than the clock"),
    ((("CLK", ((0.0, 0.0), (5.0, 0.63))),), "CLK is not an input of the cell other than the clock"),
    ((("D", ((1.0, 0.63), (5.0, 0.0))),), "times of D must start at 0 and rise"),
    ((("D", ((0.0, 0.63), (5.0, 0.0), (5.0, 0.63))),), "times of D must start at 0 and rise"),
    ((("D", ()),), "times of D must start at 0 and rise"),
    ((("D", ((0.0, 0.0), (5.0, 0.63))),), "D must start at its first level 0.63 V"),
    ((("D", ((0.0, 0.63), (400.5, 0.0))),), "D must have changed by the snapshot at 400 ps"),
    (DATA_CHANGE + DATA_CHANGE, "an input changes twice"),
])
def test_snapshot_with_a_garbled_change_fails(changes, message):
    resolver, _ = snapshot_resolver(flop_values(1))
    with pytest.raises(ApcornerError, match=message):
        resolver.state(changed_snapshot(changes))


def test_request_for_a_deck_that_starts_after_a_change_takes_the_first_level(lib_header, netlist):
    corner = corners.get("wcs_cold", lib_header.nom_voltage)
    text = "vclk CLK 0 PWL(0 0 30p 0 80p 0.63)\nvdata D 0 PWL(0 0.63 600p 0.63 605p 0)\n"
    plain = steady.request_for(CELL, kit.ports(CELL), corner, netlist, "7nm_SS.pm", text)
    assert dict(plain.inputs) == {"CLK": 0.0, "D": 0.63} and plain.bit == 1
    before = steady.request_for(CELL, kit.ports(CELL), corner, netlist, "7nm_SS.pm", text, first={"D": 0.0})
    assert dict(before.inputs) == {"CLK": 0.0, "D": 0.0} and before.bit == 0
    with pytest.raises(ApcornerError, match="SE is not an input that the deck drives"):
        steady.request_for(CELL, kit.ports(CELL), corner, netlist, "7nm_SS.pm", text, first={"SE": 0.0})


# ngspice
@pytest.fixture
def resolved(tmp_path):
    """A runner and a request maker for DFFHQNx1 at wcs_cold."""
    netlist = tmp_path / f"{CELL}.sp"
    netlist.write_text(kit.extract(CELL))
    runner = spice.Runner(tmp_path / "build", kit.osdi_path(), 1)

    def make(inputs, bit):
        return steady.Request(CELL, tuple(kit.ports(CELL)), -40.0, VOLTAGE, str(kit.model_path("ss")), str(netlist),
                              inputs, bit)
    return runner, make


@pytest.mark.ngspice
def test_operating_point_steered_to_the_bit_holds_it(resolved):
    runner, make = resolved
    found = runner.steady.state(make((("CLK", 0.0), ("D", 0.63)), 1))
    assert found.method == steady.OPERATING_POINT
    levels = dict(found.levels)
    assert levels["x1.N_M5_g"] > 0.9 * VOLTAGE and levels["x1.N_M6_g"] < 0.1 * VOLTAGE


@pytest.mark.ngspice
def test_operating_point_steered_to_the_opposite_bit_fails_the_storage_node_check(resolved):
    # finding R18: CLK low opens the master to D=0, so the master held at 1 flips once it is freed
    runner, make = resolved
    with pytest.raises(ApcornerError, match="does not hold the stored bit"):
        runner.steady.state(make((("CLK", 0.0), ("D", 0.0)), 1))


def plain_operating_point_templates(folder):
    """A copy of the deck templates whose operating-point attempts hold no storage node and whose options are
    `klu rshunt=1e12` alone: the plain solve in which ngspice finds no operating point for ICGx1 at wcs_cold
    with every input low."""
    shutil.copytree(decks.TEMPLATES, folder)
    path = folder / "decks" / "steady.sp.j2"
    text = path.read_text()
    option = ".option klu rshunt=1e12 itl1=1000 abstol=1e-11"
    loop = "{% for node, level in hold %}"
    assert text.count(option) == 1 and text.count(loop) == 1
    path.write_text(text.replace(option, ".option klu rshunt=1e12")
                    .replace(loop, "{% for node, level in (hold if settle else []) %}"))
    return folder


@pytest.mark.ngspice
def test_clock_gate_all_low_at_wcs_cold_settles_once_then_reads_the_cache(tmp_path):
    # finding R22: "no operating point" and the settle are cached results like any deck
    netlist = tmp_path / f"{GATE}.sp"
    netlist.write_text(kit.extract(GATE))
    env = decks.environment(plain_operating_point_templates(tmp_path / "templates"))
    wanted = steady.Request(GATE, tuple(kit.ports(GATE)), -40.0, VOLTAGE, str(kit.model_path("ss")), str(netlist),
                            (("CLK", 0.0), ("ENA", 0.0), ("SE", 0.0)), 0)

    first = spice.Runner(tmp_path / "build", kit.osdi_path(), 1)
    first.steady = steady.Resolver(first, env=env)
    found = first.steady.state(wanted)
    summary = first.steady.summary()
    assert found.method in (steady.SETTLED_POINT, steady.INITIAL_CONDITION)
    assert summary["settles"] == 1 and summary["simulated"] == summary["decks"] >= 2
    levels = dict(found.levels)
    assert levels["x1.N_M6_g"] < 0.1 * VOLTAGE and levels["x1.N_M5_g"] > 0.9 * VOLTAGE

    second = spice.Runner(tmp_path / "build", kit.osdi_path(), 1)
    second.steady = steady.Resolver(second, env=env)
    again = second.steady.state(wanted)
    assert again == found
    assert second.runs == 0 and second.hits == summary["decks"]
    assert second.steady.summary()["settles"] == 1 and second.steady.summary()["simulated"] == 0


@pytest.mark.ngspice
def test_clock_gate_all_low_at_wcs_cold_solves_with_its_storage_nodes_held(tmp_path):
    netlist = tmp_path / f"{GATE}.sp"
    netlist.write_text(kit.extract(GATE))
    runner = spice.Runner(tmp_path / "build", kit.osdi_path(), 1)
    found = runner.steady.state(steady.Request(GATE, tuple(kit.ports(GATE)), -40.0, VOLTAGE,
                                               str(kit.model_path("ss")), str(netlist),
                                               (("CLK", 0.0), ("ENA", 0.0), ("SE", 0.0)), 0))
    assert found.method == steady.OPERATING_POINT
    assert runner.steady.summary()["settles"] == 0
