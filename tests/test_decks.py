import re
import subprocess
from pathlib import Path

import pytest

from apcorner import cells, corners, decks, kit, spice, steady, table
from apcorner.errors import ApcornerError
from conftest import CASES, CELL

SHUNT = ".option klu rshunt=1e12 itl1=1000 abstol=1e-11\n"


def wcs_cold(lib_header):
    return corners.get("wcs_cold", lib_header.nom_voltage)


def render_delay(lib_header, netlist, slew, load):
    arc = cells.kind(CELL).delay_arcs[0]
    return decks.delay_deck(CELL, kit.ports(CELL), arc, wcs_cold(lib_header), lib_header, slew, load, netlist,
                            kit.model_path("ss"))


def pwl_points(text, source):
    """Time and voltage pairs of one PWL source, times in ps."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    tokens = re.search(r"PWL\(([^)]*)\)", line).group(1).split()
    points = []
    for time, value in zip(tokens[::2], tokens[1::2]):
        points.append((float(time[:-1]) if time.endswith("p") else float(time) * 1e12, float(value)))
    return points


def dc_level(text, source):
    """The level of a source that holds one level from time 0 (the supplies start at their level)."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    found = re.fullmatch(r"\S+ \S+ 0 (\S+)", line)
    assert found, line
    return float(found.group(1))


def edge_durations(points):
    return [round(b[0] - a[0], 6) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def check_common(text, deck, netlist):
    lines = text.splitlines()
    assert lines[0].startswith("* apcorner")
    assert SHUNT in text
    assert float(re.search(r"^\.temp (\S+)$", text, re.MULTILINE).group(1)) == -40.0
    assert dc_level(text, "vvdd") == 0.63
    assert re.findall(r"^\.include (\S+)$", text, re.MULTILINE) == ["7nm_SS.pm", netlist.name]
    assert [Path(path).name for path in deck.includes] == [netlist.name, "7nm_SS.pm"]
    for source in re.findall(r"^(v\w+) \S+ 0 PWL", text, re.MULTILINE):
        times = [time for time, _ in pwl_points(text, source)]
        assert all(b > a for a, b in zip(times, times[1:])), source


def test_delay_deck(lib_header, netlist):
    deck = render_delay(lib_header, netlist, 40.0, 5.76)
    text = deck.text
    check_common(text, deck, netlist)

    # the start's snapshot runs the 5 ps preset pulse and D's change for edge a, and ends 30 ps before edge a
    start = deck.start
    assert isinstance(start, steady.Snapshot) and start.clock == "CLK"
    assert edge_durations(list(start.pulse)) == [5.0, 5.0]
    assert start.request.inputs == (("CLK", 0.0), ("D", 0.0)) and start.request.bit == 0
    ((pin, data_history),) = start.changes
    assert pin == "D" and [value for _, value in data_history] == [0.0, 0.0, 0.63]
    assert start.loads == (("QN", 5.76),) and start.quiet == decks.DELAY_LEAD_PS == 30
    full = decks.delay_times(50.0, 5.76)
    assert start.at == full["a"] - 30

    # the deck from there: edges of 40 ps / (0.9 - 0.1) rail to rail, at the times of the whole history less the
    # snapshot's time, with D at edge a's value from time 0
    clock = pwl_points(text, "vclk")
    assert edge_durations(clock) == [50.0, 50.0, 50.0]
    assert {value for _, value in clock} == {0.0, 0.63}
    rising = [time for (time, value), (_, after) in zip(clock, clock[1:]) if after > value]
    assert rising == pytest.approx([full["a"] - start.at, full["b"] - start.at])
    data = pwl_points(text, "vdata")
    wanted = [(0.0, 0.63), (full["data_b"] - start.at, 0.63), (full["data_b"] + 5 - start.at, 0.0)]
    assert [value for _, value in data] == [value for _, value in wanted]
    assert [time for time, _ in data] == pytest.approx([time for time, _ in wanted])
    assert re.search(rf"^\.tran 0\.5p {full['stop'] - start.at:g}p 0 1(\.0)?p STEADY_UIC$", text, re.MULTILINE)

    levels = {float(value) for value in re.findall(r"VAL=(\S+)", text)}
    assert levels == {0.315, 0.063, 0.567}
    assert re.search(r"^\.measure tran slew_fall .*VAL=0\.567 .*VAL=0\.063 ", text, re.MULTILINE)
    assert re.search(r"^\.measure tran slew_rise .*VAL=0\.063 .*VAL=0\.567 ", text, re.MULTILINE)
    assert re.search(r"^cload QN 0 5\.76f$", text, re.MULTILINE)


def test_capacitance_deck(lib_header, netlist):
    kind = cells.kind(CELL)
    probe = kind.capacitance[0]
    nets = kit.internal_nets(netlist, CELL)
    deck = decks.capacitance_deck(CELL, kit.ports(CELL), probe, ["QN"], nets, wcs_cold(lib_header), lib_header,
                                  netlist, kit.model_path("ss"), 0.72)
    text = deck.text
    check_common(text, deck, netlist)

    # the preset pulse, then the 20 ps table slew as a 25 ps ramp each way
    points = pwl_points(text, "vpin")
    assert edge_durations(points) == [5.0, 5.0, 25.0, 25.0]
    assert re.search(r"^vtie_D D 0 0(\.0)?$", text, re.MULTILINE)

    # each window runs from the start of its ramp to the start of the next, then 1000 ps past the last
    rise, fall = points[5][0], points[7][0]
    windows = {name: (float(start), float(end)) for name, start, end in re.findall(
        r"^\.measure tran (charge_\w+) INTEG i\(vpin\) FROM=(\S+)p TO=(\S+)p$", text, re.MULTILINE)}
    assert windows == {"charge_rise": (rise, fall), "charge_fall": (fall, fall + 1025.0)}
    assert fall - rise == 1025.0

    # four settling strobes for QN and for every internal net
    nodes = ["QN"] + [f"x1.{net}" for net in nets]
    assert len(nets) > 20 and "CLK" not in nets and "VDD" not in nets
    strobed = re.findall(r"^\.measure tran (rise|fall)_(early|end)_(\d+) FIND v\((\S+)\) AT=", text, re.MULTILINE)
    assert len(strobed) == 4 * len(nodes)
    assert {node for *_, node in strobed} == set(nodes)
    assert set(deck.measures) == {"charge_rise", "charge_fall", "tail_rise", "tail_fall"} | {
        f"{edge}_{when}_{number}" for edge, when, number, _ in strobed}


def operating_point_deck(lib_header, netlist, options):
    text = decks.environment(CASES).get_template("operating_point.sp.j2").render(
        cell=CELL, ports=kit.ports(CELL), corner=wcs_cold(lib_header), options=options,
        model="7nm_SS.pm", netlist=netlist.name)
    return spice.Deck(f"operating_point/{options}", text, [netlist, kit.model_path("ss")], ["qn"])


# finding R0: the signoff configurations rely on the shunt to start at wcs_cold
@pytest.mark.ngspice
def test_cold_slow_operating_point_needs_the_shunt(tmp_path, lib_header, netlist):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 1)
    solved = runner.run(operating_point_deck(lib_header, netlist, "klu rshunt=1e12"))
    level = solved.values["qn"]
    assert min(abs(level), abs(level - 0.63)) < 0.01 * 0.63

    # the same deck with KLU alone, run straight so that ngspice's own words can be read
    deck = operating_point_deck(lib_header, netlist, "klu")
    folder = tmp_path / "no_shunt"
    folder.mkdir()
    (folder / ".spiceinit").write_text(spice.spiceinit(kit.osdi_path()))
    for path in list(deck.includes) + [kit.osdi_path()]:
        (folder / Path(path).name).symlink_to(Path(path).resolve())
    (folder / "deck.sp").write_text(deck.text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=False)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "source stepping failed" in output
    with pytest.raises(ApcornerError, match="exited with 1"):
        runner.run(deck)


LATCH = "DHLx2_ASAP7_75t_R"


def test_latch_arc_through_the_open_latch(lib_header, tmp_path):
    netlist = tmp_path / f"{LATCH}.sp"
    netlist.write_text(kit.extract(LATCH))
    arc = next(arc for arc in cells.kind(LATCH).delay_arcs if arc.timing_type == "combinational")
    deck = decks.delay_deck(LATCH, kit.ports(LATCH), arc, wcs_cold(lib_header), lib_header, 40.0, 5.76, netlist,
                            kit.model_path("ss"))
    text = deck.text
    check_common(text, deck, netlist)
    assert "through the open latch" in text.splitlines()[0]
    assert deck.measures == list(decks.DELAY_MEASURES)

    # CLK is high from the start; D is high from the start, falls at edge a and rises at edge b
    assert dc_level(text, "vtie_CLK") == 0.63
    data = pwl_points(text, "vdata")
    assert [value for _, value in data] == [0.63, 0.63, 0.0, 0.0, 0.63, 0.63]
    assert edge_durations(data) == [50.0, 50.0]
    times = decks.combinational_times(50.0, 5.76)
    assert (data[1][0], data[3][0]) == (times["a"], times["b"])
    assert deck.start.inputs == (("CLK", 0.63), ("D", 0.63)) and deck.start.bit == 1

    # Q falls after D falls and rises after D rises, both at half swing
    assert re.search(r"^\.measure tran delay_fall TRIG v\(D\) VAL=0\.315 TD=\S+ FALL=1 TARG v\(Q\) VAL=0\.315 "
                      r"TD=\S+ FALL=1$", text, re.MULTILINE)
    assert re.search(r"^\.measure tran delay_rise TRIG v\(D\) VAL=0\.315 TD=\S+ RISE=1 TARG v\(Q\) VAL=0\.315 "
                      r"TD=\S+ RISE=1$", text, re.MULTILINE)


def test_inverting_arc_through_a_latch_has_no_deck(lib_header, netlist):
    arc = cells.DelayArc("D", "QN", "combinational", "negative_unate", "D", True, (("CLK", 1.0),))
    with pytest.raises(ApcornerError, match="inverting arc through an open latch"):
        decks.delay_deck(CELL, kit.ports(CELL), arc, wcs_cold(lib_header), lib_header, 40.0, 5.76, netlist,
                         kit.model_path("ss"))


def test_delay_step_follows_the_load():
    assert decks.delay_step(0.72) == decks.MAXSTEP_PS
    assert decks.delay_step(11.0) == decks.MAXSTEP_PS
    assert decks.delay_step(11.2) == pytest.approx(1.008)
    assert decks.delay_step(46.08) == pytest.approx(4.1472)


def test_arc_tables_run_at_the_delay_step(lib_header, netlist):
    from apcorner.measure import delay
    arc = cells.kind(CELL).delay_arcs[0]
    corner = corners.get("tt", lib_header.nom_voltage)
    tables = delay.ArcTables(None, CELL, kit.ports(CELL), arc, corner, lib_header, netlist, kit.model_path("tt"))
    for load, step in ((0.72, "1.0"), (46.08, "4.1472")):
        assert re.search(rf"^\.tran \S+ \S+ 0 {step}p STEADY_UIC$", tables.deck(40.0, load).text, re.MULTILINE)


# a delay deck that stops with "timestep too small" runs again at 1 ps, then 0.5 ps, like a probe
def render_latch_delay(lib_header, netlist, corner_name, slew, load):
    arc = next(arc for arc in cells.kind(LATCH).delay_arcs if arc.timing_type == "combinational")
    corner = corners.get(corner_name, lib_header.nom_voltage)
    return decks.delay_deck(LATCH, kit.ports(LATCH), arc, corner, lib_header, slew, load, netlist,
                            kit.model_path(corner.process), maxstep=decks.delay_step(load))


def test_delay_decks_carry_smaller_steps(lib_header, netlist, tmp_path):
    flop = render_delay(lib_header, netlist, 40.0, 5.76)
    assert flop.smaller_steps == (0.5, 0.25)
    latch_netlist = tmp_path / f"{LATCH}.sp"
    latch_netlist.write_text(kit.extract(LATCH))
    heavy = render_latch_delay(lib_header, latch_netlist, "bcf", 14.1421, 46.08)
    assert decks.delay_step(46.08) == pytest.approx(4.1472)
    assert heavy.smaller_steps == (1.0, 0.5)
    assert re.search(r"^\.tran \S+ \S+ 0 1p STEADY_UIC$", spice.with_step(heavy, 1.0).text, re.MULTILINE)


@pytest.mark.ngspice
def test_latch_delay_that_stops_at_bcf_runs_again_at_one_ps(lib_header, tmp_path):
    # seen in make release-libs JOBS=6 of 2026-12-23: D to Q at bcf, 14.14 ps slew and 46.08 fF, at 4.15 ps
    latch_netlist = tmp_path / f"{LATCH}.sp"
    latch_netlist.write_text(kit.extract(LATCH))
    deck = render_latch_delay(lib_header, latch_netlist, "bcf", table.geometric_midpoint(10.0, 20.0), 46.08)
    runner = spice.Runner(tmp_path / "build", kit.osdi_path(), 2)
    outcome = runner.run(deck)
    assert runner.smaller_step_runs == [f"{deck.name} at 1 ps"]
    assert outcome.values["delay_rise"] > 0 and outcome.values["delay_fall"] > 0
