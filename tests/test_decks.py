import re
import subprocess
from pathlib import Path

import pytest

from apcorner import cells, corners, decks, kit, spice
from apcorner.measure import delay
from conftest import CELL

SHUNT = ".option klu rshunt=1e12\n"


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


def edge_durations(points):
    return [round(b[0] - a[0], 6) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def check_common(text, deck, netlist):
    lines = text.splitlines()
    assert lines[0].startswith("* apcorner")
    assert SHUNT in text
    assert float(re.search(r"^\.temp (\S+)$", text, re.MULTILINE).group(1)) == -40.0
    assert pwl_points(text, "vvdd")[-1][1] == 0.63
    assert re.findall(r"^\.include (\S+)$", text, re.MULTILINE) == ["7nm_SS.pm", netlist.name]
    assert [Path(path).name for path in deck.includes] == [netlist.name, "7nm_SS.pm"]
    for source in re.findall(r"^(v\w+) \S+ 0 PWL", text, re.MULTILINE):
        times = [time for time, _ in pwl_points(text, source)]
        assert all(b > a for a, b in zip(times, times[1:])), source


def test_delay_deck(lib_header, netlist):
    deck = render_delay(lib_header, netlist, 40.0, 5.76)
    text = deck.text
    check_common(text, deck, netlist)

    # the 5 ps preset pulse, then edges of 40 ps / (0.9 - 0.1) rail to rail
    clock = pwl_points(text, "vclk")
    assert edge_durations(clock) == [5.0, 5.0, 50.0, 50.0, 50.0]
    assert {value for _, value in clock} == {0.0, 0.63}
    assert "vdata" in text

    levels = {float(value) for value in re.findall(r"VAL=(\S+)", text)}
    assert levels == {0.315, 0.063, 0.567}
    assert re.search(r"^\.measure tran slew_fall .*VAL=0\.567 .*VAL=0\.063 ", text, re.MULTILINE)
    assert re.search(r"^\.measure tran slew_rise .*VAL=0\.063 .*VAL=0\.567 ", text, re.MULTILINE)
    assert re.search(r"^cload QN 0 5\.76f$", text, re.MULTILINE)


def test_capacitance_deck(lib_header, netlist):
    kind = cells.kind(CELL)
    probe = kind.capacitance[0]
    deck = decks.capacitance_deck(CELL, kit.ports(CELL), probe, ["QN"], wcs_cold(lib_header), lib_header, netlist,
                                  kit.model_path("ss"), 0.72)
    text = deck.text
    check_common(text, deck, netlist)

    # the preset pulse, then the 20 ps table slew as a 25 ps ramp each way
    assert edge_durations(pwl_points(text, "vpin")) == [5.0, 5.0, 25.0, 25.0]
    assert re.search(r"^vtie_D D 0 0(\.0)?$", text, re.MULTILINE)
    assert deck.measures == ["charge_rise", "charge_fall"]


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss: the decks now power up from zero with uic, so this deck without the shunt no longer fails; the R0 case needs a deck that solves an operating point")
def test_cold_slow_operating_point_needs_the_shunt(tmp_path, lib_header, netlist):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 1)
    deck = render_delay(lib_header, netlist, 5.0, 0.72)
    outcome = runner.run(deck)
    values = delay.point_values(outcome, 0.63, lib_header, deck.name)
    assert values["cell_rise"] > 0 and values["cell_fall"] > 0

    # the same deck without the shunt, run straight in a folder of its own
    folder = tmp_path / "no_shunt"
    folder.mkdir()
    (folder / ".spiceinit").write_text((tmp_path / "run" / "worker0" / ".spiceinit").read_text())
    for path in list(deck.includes) + [kit.osdi_path()]:
        (folder / Path(path).name).symlink_to(Path(path).resolve())
    assert SHUNT in deck.text
    (folder / "deck.sp").write_text(deck.text.replace(SHUNT, ""))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=False)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "operating point could not be simulated" in output
