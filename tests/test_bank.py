"""The clock-gated bank through Yosys and the OpenSTA link, on merged sample libraries and synthetic designs."""

import copy
import gzip
import json
import os
import re
import shlex
import shutil
from collections import Counter
from pathlib import Path

import pytest

from apcorner import bank, liberty
from apcorner.errors import ApcornerError

SAMPLES = Path(__file__).resolve().parent.parent / "samples"
FLOP = "DFFHQNx1_ASAP7_75t_R"
LATCH = "DHLx2_ASAP7_75t_R"
GATE = "ICGx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
GATE_ATTRIBUTES = re.compile(r"^\s*clock_gat(e_\w+_pin|ing_integrated_cell) : .*\n", re.MULTILINE)
OURS = {FLOP: "flop", LATCH: "latch", GATE: "clock gate"}
INVBUF = {INVERTER, "BUFx2_ASAP7_75t_R"}


def merged(tmp_path, corner_name):
    return liberty.merge(corner_name, sorted((SAMPLES / corner_name).glob("*.lib")),
                         tmp_path / f"asap7_{corner_name}.lib")


@pytest.fixture
def library(tmp_path):
    return merged(tmp_path, "tt")


def fake_tool(tmp_path, name, text):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    tool = tools / name
    tool.write_text(text)
    tool.chmod(0o755)
    return tools


# merged samples

@pytest.mark.parametrize("corner_name", ["tt", "wcs_cold"])
def test_ci_corner_passes(tmp_path, corner_name):
    path = merged(tmp_path, corner_name)
    result = bank.check(path, corner_name)
    assert result.mapping.flops == Counter({FLOP: 8})
    assert result.mapping.gate == GATE
    assert set(result.mapping.others) <= bank.read_kit_cells(result.invbuf)
    assert result.linked == 8 + 1 + sum(result.mapping.others.values())
    assert bank.main([str(path), "--corner", corner_name]) == 0


def test_library_without_gate_attributes_is_a_miss(library, tmp_path):
    text, removed = GATE_ATTRIBUTES.subn("", library.read_text())
    assert removed == 5
    plain = tmp_path / "plain.lib"
    plain.write_text(text)

    with pytest.raises(bank.BankMiss, match=r"0 clock-gate instances of our library, not 1 .*NAND2"):
        bank.check(plain, "tt")
    assert bank.main([str(plain), "--corner", "tt"]) == 1


def without_flop(library, tmp_path):
    text = library.read_text()
    start, end = text.index(f"  cell ({FLOP})"), text.index(f"  cell ({LATCH})")
    path = tmp_path / "no_flop.lib"
    path.write_text(text[:start] + text[end:])
    return path


def test_library_without_flop_is_a_miss(library, tmp_path):
    path = without_flop(library, tmp_path)
    with pytest.raises(bank.BankMiss, match="holds no flop"):
        bank.check(path, "tt")
    assert bank.main([str(path), "--corner", "tt"]) == 1


def test_yosys_stops_on_a_library_without_flop(library, tmp_path):
    simple, invbuf = bank.kit_libraries(library, "tt", bank.read_ours(library)[1])
    with pytest.raises(ApcornerError, match=r"\$_DFF_P_\) cannot be legalized") as caught:
        bank.run_yosys(without_flop(library, tmp_path), simple, invbuf, tmp_path)
    assert not isinstance(caught.value, bank.BankMiss)


def test_library_kinds_are_read(library):
    assert bank.read_ours(library) == ("tt", OURS)


def test_garbled_library_fails(library, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library.read_text()[:5000])
    with pytest.raises(ApcornerError, match="liberty-parser cannot read it"):
        bank.read_ours(garbled)
    assert bank.main([str(garbled), "--corner", "tt"]) == 2


def test_missing_library_fails(tmp_path):
    assert bank.main([str(tmp_path / "absent.lib"), "--corner", "tt"]) == 2
    with pytest.raises(ApcornerError, match="library missing"):
        bank.check(tmp_path / "absent.lib", "tt")


def test_unknown_corner_fails(library):
    with pytest.raises(ApcornerError, match="unknown corner 'nokit'"):
        bank.check(library, "nokit")
    assert bank.main([str(library), "--corner", "nokit"]) == 2


def test_library_of_another_corner_fails(library):
    with pytest.raises(ApcornerError, match="written at tt, not at wcs_cold"):
        bank.check(library, "wcs_cold")
    assert bank.main([str(library), "--corner", "wcs_cold"]) == 2


# kit libraries

@pytest.mark.parametrize("corner_name, process", [("tt", "TT"), ("wcs", "SS"), ("wcs_cold", "SS"), ("bcf", "FF"),
                                                  ("typ_hot", "TT"), ("kit_ss", "SS"), ("kit_ff", "FF")])
def test_kit_libraries_follow_the_corner(library, corner_name, process):
    simple, invbuf = bank.kit_libraries(library, corner_name, OURS)
    assert simple.name == f"asap7sc7p5t_SIMPLE_RVT_{process}_nldm_211120.lib.gz"
    assert invbuf.name == f"asap7sc7p5t_INVBUF_RVT_{process}_nldm_220122.lib.gz"


def test_kit_library_missing_fails(tmp_path):
    with pytest.raises(ApcornerError, match="kit library missing: .*asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz"):
        bank.kit_library("INVBUF", "L", "ss", home=tmp_path)


def test_invbuf_cells_are_read(library):
    names = bank.read_kit_cells(bank.kit_libraries(library, "tt", OURS)[1])
    assert INVERTER in names and "BUFx2_ASAP7_75t_R" in names
    assert "NAND2xp33_ASAP7_75t_R" not in names


def test_garbled_kit_library_fails(tmp_path):
    plain = tmp_path / "plain.lib.gz"
    plain.write_text("library (x) { }\n")
    with pytest.raises(ApcornerError, match="cannot be read"):
        bank.read_kit_cells(plain)
    empty = tmp_path / "empty.lib.gz"
    with gzip.open(empty, "wt") as handle:
        handle.write("library (x) { }\n")
    with pytest.raises(ApcornerError, match="holds no cell"):
        bank.read_kit_cells(empty)


# tools

def test_yosys_not_on_path_fails(library, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ApcornerError, match="yosys is not on PATH"):
        bank.check(library, "tt")
    assert bank.main([str(library), "--corner", "tt"]) == 2


def test_sta_not_on_path_fails(library, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in ("yosys", "dirname"):
        (tools / name).symlink_to(shutil.which(name))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(ApcornerError, match="sta is not on PATH"):
        bank.check(library, "tt")
    assert bank.main([str(library), "--corner", "tt"]) == 2


def test_yosys_crash_fails(library, tmp_path, monkeypatch):
    tools = fake_tool(tmp_path, "yosys", "#!/bin/sh\necho 'Segmentation fault' >&2\nexit 139\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ApcornerError, match="exit status 139") as caught:
        bank.check(library, "tt")
    assert not isinstance(caught.value, bank.BankMiss)
    assert bank.main([str(library), "--corner", "tt"]) == 2


def fake_script(tmp_path, monkeypatch, log):
    """A synth script that prints the log and writes the synthetic design, so that only the log decides."""
    source = tmp_path / "design.json"
    source.write_text(json.dumps(design()))
    script = tmp_path / "bank.sh"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' {' '.join(shlex.quote(line) for line in log)}\ncp {source} \"$5\"\n")
    script.chmod(0o755)
    monkeypatch.setattr(bank, "SCRIPT", script)


def test_yosys_warning_is_a_miss(library, tmp_path, monkeypatch):
    fake_script(tmp_path, monkeypatch, ["ABC: Warning: The network is combinational.", "Warning: made up"])
    simple, invbuf = bank.kit_libraries(library, "tt", OURS)
    with pytest.raises(bank.BankMiss, match="printed warnings:\nWarning: made up$"):
        bank.run_yosys(library, simple, invbuf, tmp_path)


def test_abc_warning_alone_passes(library, tmp_path, monkeypatch):
    fake_script(tmp_path, monkeypatch, ["ABC: Warning: The network is combinational."])
    simple, invbuf = bank.kit_libraries(library, "tt", OURS)
    assert bank.run_yosys(library, simple, invbuf, tmp_path) == design()


def test_yosys_gets_its_own_short_tmpdir(library, tmp_path, monkeypatch):
    record = tmp_path / "tmpdir.txt"
    fake_script(tmp_path, monkeypatch, [])
    bank.SCRIPT.write_text(bank.SCRIPT.read_text() + f"echo \"$TMPDIR\" > {record}\n")
    simple, invbuf = bank.kit_libraries(library, "tt", OURS)
    bank.run_yosys(library, simple, invbuf, tmp_path)
    scratch = record.read_text().strip()
    assert re.fullmatch(r"/tmp/bank\w+", scratch) and len(scratch) < 30
    assert not Path(scratch).exists()


def test_link_count_unlike_the_netlist_is_a_miss(library, tmp_path, monkeypatch):
    tools = fake_tool(tmp_path, "sta", "#!/bin/sh\necho 'bank: linked 16 instances'\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(bank.BankMiss, match="OpenSTA linked 16 instances of the bank, but the mapped netlist holds 17"):
        bank.check(library, "tt")
    assert bank.main([str(library), "--corner", "tt"]) == 1


def test_sta_exit_status_fails(library, tmp_path, monkeypatch):
    tools = fake_tool(tmp_path, "sta", "#!/bin/sh\necho 'bank: linked 17 instances'\nexit 3\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ApcornerError, match="exit status 3") as caught:
        bank.check(library, "tt")
    assert not isinstance(caught.value, bank.BankMiss)


# judge on synthetic designs

def design():
    """A passing mapped bank: clk 2, en 3, d 4-11, q 12-19, the flop outputs 20-27 and the gated clock 28."""
    cells = {"gate": {"type": GATE, "port_directions": {"CLK": "input", "ENA": "input", "SE": "input",
                                                        "GCLK": "output"},
                      "connections": {"CLK": [2], "ENA": [3], "SE": ["0"], "GCLK": [28]}}}
    for index in range(8):
        cells[f"flop{index}"] = {"type": FLOP, "port_directions": {"CLK": "input", "D": "input", "QN": "output"},
                                 "connections": {"CLK": [28], "D": [4 + index], "QN": [20 + index]}}
        cells[f"inverter{index}"] = {"type": INVERTER, "port_directions": {"A": "input", "Y": "output"},
                                     "connections": {"A": [20 + index], "Y": [12 + index]}}
    ports = {"clk": {"direction": "input", "bits": [2]}, "en": {"direction": "input", "bits": [3]},
             "d": {"direction": "input", "bits": list(range(4, 12))},
             "q": {"direction": "output", "bits": list(range(12, 20))}}
    return {"modules": {"clock_gated_bank": {"ports": ports, "cells": cells}}}


def judged(changed):
    return bank.judge(changed, OURS, INVBUF, "bank.lib")


def test_synthetic_design_passes():
    mapping = judged(design())
    assert mapping == bank.Mapping(flops=Counter({FLOP: 8}), gate=GATE, others=Counter({INVERTER: 8}))


def test_buffer_between_inverter_and_q_passes():
    changed = design()
    cells = changed["modules"]["clock_gated_bank"]["cells"]
    cells["inverter0"]["connections"]["Y"] = [40]
    cells["buffer"] = {"type": "BUFx2_ASAP7_75t_R", "port_directions": {"A": "input", "Y": "output"},
                       "connections": {"A": [40], "Y": [12]}}
    assert judged(changed).others == Counter({INVERTER: 8, "BUFx2_ASAP7_75t_R": 1})


@pytest.mark.parametrize("generic", ["$_NOT_", "$_DFF_P_"])
def test_generic_cell_left_is_a_miss(generic):
    changed = design()
    changed["modules"]["clock_gated_bank"]["cells"]["inverter3"]["type"] = generic
    with pytest.raises(bank.BankMiss, match=rf"generic cells are left after mapping \({re.escape(generic)}\)"):
        judged(changed)


def test_flop_not_in_our_library_is_a_miss():
    changed = design()
    changed["modules"]["clock_gated_bank"]["cells"]["flop5"]["type"] = "DFFHQNx2_ASAP7_75t_R"
    with pytest.raises(bank.BankMiss, match="nor an INVBUF cell: 1 DFFHQNx2_ASAP7_75t_R$"):
        judged(changed)


@pytest.mark.parametrize("stranger", ["NAND2xp33_ASAP7_75t_R", LATCH])
def test_cell_outside_invbuf_is_a_miss(stranger):
    changed = design()
    changed["modules"]["clock_gated_bank"]["cells"]["inverter2"]["type"] = stranger
    with pytest.raises(bank.BankMiss, match=f"nor an INVBUF cell: 1 {stranger}$"):
        judged(changed)


def test_seven_flops_are_a_miss():
    changed = design()
    del changed["modules"]["clock_gated_bank"]["cells"]["flop7"]
    with pytest.raises(bank.BankMiss, match="7 flops of our library, not 8"):
        judged(changed)


def test_nine_flops_are_a_miss():
    changed = design()
    cells = changed["modules"]["clock_gated_bank"]["cells"]
    cells["flop8"] = copy.deepcopy(cells["flop0"])
    cells["flop8"]["connections"]["QN"] = [41]
    with pytest.raises(bank.BankMiss, match="9 flops of our library, not 8"):
        judged(changed)


def test_flop_on_the_plain_clock_is_a_miss():
    changed = design()
    changed["modules"]["clock_gated_bank"]["cells"]["flop4"]["connections"]["CLK"] = [2]
    with pytest.raises(bank.BankMiss, match=r"not clocked by the gated clock \[28\]: flop4 on CLK \[2\]$"):
        judged(changed)


@pytest.mark.parametrize("count", [0, 2])
def test_clock_gate_count_other_than_one_is_a_miss(count):
    changed = design()
    cells = changed["modules"]["clock_gated_bank"]["cells"]
    if count == 0:
        del cells["gate"]
    else:
        cells["second"] = copy.deepcopy(cells["gate"])
    with pytest.raises(bank.BankMiss, match=f"{count} clock-gate instances of our library, not 1"):
        judged(changed)


@pytest.mark.parametrize("pin, bits", [("ENA", [2]), ("SE", ["1"]), ("CLK", [3])])
def test_clock_gate_connected_wrongly_is_a_miss(pin, bits):
    changed = design()
    changed["modules"]["clock_gated_bank"]["cells"]["gate"]["connections"][pin] = bits
    with pytest.raises(bank.BankMiss, match=rf"connected wrongly \({pin} on "):
        judged(changed)


def test_crossed_flops_are_a_miss():
    changed = design()
    cells = changed["modules"]["clock_gated_bank"]["cells"]
    cells["flop0"]["connections"]["D"], cells["flop1"]["connections"]["D"] = [5], [4]
    with pytest.raises(bank.BankMiss, match=r"q\[0\] is not driven .* loads d\[0\] \(it reaches .* flop0\)"):
        judged(changed)


def test_flop_on_a_constant_is_a_miss():
    changed = design()
    changed["modules"]["clock_gated_bank"]["cells"]["flop6"]["connections"]["D"] = ["0"]
    with pytest.raises(bank.BankMiss, match="not each bit of d"):
        judged(changed)


def test_undriven_q_is_a_miss():
    changed = design()
    changed["modules"]["clock_gated_bank"]["cells"]["inverter7"]["connections"]["Y"] = [42]
    with pytest.raises(bank.BankMiss, match=r"q\[7\] is not driven .* \(it reaches no cell\)"):
        judged(changed)


def test_design_without_the_module_fails():
    with pytest.raises(ApcornerError, match="no module clock_gated_bank") as caught:
        judged({"modules": {}})
    assert not isinstance(caught.value, bank.BankMiss)


def test_design_of_another_width_fails():
    changed = design()
    changed["modules"]["clock_gated_bank"]["ports"]["d"]["bits"].pop()
    with pytest.raises(ApcornerError, match="7 d and 8 q bits, not 8"):
        judged(changed)


# opensta output

def test_link_marker_is_read():
    assert bank.read_link("\nbank: linked 17 instances\n\n", "bank.lib") == 17


@pytest.mark.parametrize("line", [
    "Warning 198: mapped.v line 21, module INVx9_ASAP7_75t_R not found. Creating black box for _09_.",
    "Error: 1398 clock_gated_bank is not a verilog module.",
])
def test_link_warning_or_error_is_a_miss(line):
    with pytest.raises(bank.BankMiss, match=re.escape(line)):
        bank.read_link(f"{line}\nbank: linked 17 instances\n", "bank.lib")


@pytest.mark.parametrize("output", [
    "Segmentation fault\nbank: linked 17 instances\n",
    "Warning 198: something\nunexpected words\nbank: linked 17 instances\n",
])
def test_unparsed_link_line_fails(output):
    with pytest.raises(ApcornerError, match="cannot parse") as caught:
        bank.read_link(output, "bank.lib")
    assert not isinstance(caught.value, bank.BankMiss)


@pytest.mark.parametrize("output", ["", "bank: linked 17 instances\nbank: linked 17 instances\n"])
def test_marker_missing_or_doubled_fails(output):
    with pytest.raises(ApcornerError, match="'bank: linked' lines, not 1") as caught:
        bank.read_link(output, "bank.lib")
    assert not isinstance(caught.value, bank.BankMiss)
