"""The latch bank through Yosys and the OpenSTA link, on merged sample libraries and synthetic designs."""

import copy
from collections import Counter

import pytest

from apcorner import latchmap
from apcorner.errors import ApcornerError
from test_bank import LATCH, fake_tool, merged

OURS = {LATCH: "latch", "DFFHQNx1_ASAP7_75t_R": "flop"}


def design(wiring=None, types=None):
    """A mapped latch_bank: en is bit 2, d bits 3 to 6, q bits 7 to 10; wiring gives (D, Q) bits of each latch."""
    wiring = wiring or [(3 + index, 7 + index) for index in range(4)]
    types = types or [LATCH] * len(wiring)
    cells = {f"latch{index}": {"type": kind, "connections": {"CLK": [2], "D": [d], "Q": [q]}}
             for index, ((d, q), kind) in enumerate(zip(wiring, types))}
    ports = {"en": {"bits": [2]}, "d": {"bits": [3, 4, 5, 6]}, "q": {"bits": [7, 8, 9, 10]}}
    return {"modules": {"latch_bank": {"ports": ports, "cells": cells}}}


@pytest.mark.parametrize("corner_name", ["tt", "wcs_cold"])
def test_ci_corner_maps_onto_the_latch(tmp_path, corner_name):
    path = merged(tmp_path, corner_name)
    assert latchmap.check(path) == (Counter({LATCH: 4}), 4)
    assert latchmap.main([str(path)]) == 0


def test_judge_of_a_good_mapping():
    assert latchmap.judge(design(), OURS, "lib") == Counter({LATCH: 4})


@pytest.mark.parametrize("change, message", [
    (lambda made: made["modules"]["latch_bank"]["cells"]["latch0"].update(type="$_DLATCH_P_"), "generic cells"),
    (lambda made: made["modules"]["latch_bank"]["cells"]["latch1"].update(type="DFFHQNx1_ASAP7_75t_R"),
     "not a latch of our library: 1 DFFHQNx1"),
    (lambda made: made["modules"]["latch_bank"]["cells"].pop("latch3"), "3 latches of our library, not 4"),
    (lambda made: made["modules"]["latch_bank"]["cells"]["latch2"]["connections"].update(CLK=[3]), "CLK from en"),
    (lambda made: made["modules"]["latch_bank"]["cells"]["latch2"]["connections"].update(Q=[10]), "same bit of q"),
])
def test_judge_misses(change, message):
    made = copy.deepcopy(design())
    change(made)
    with pytest.raises(latchmap.LatchMiss, match=message):
        latchmap.judge(made, OURS, "lib")


def test_judge_refuses_a_garbled_design():
    with pytest.raises(ApcornerError, match="no module latch_bank"):
        latchmap.judge({"modules": {}}, OURS, "lib")
    made = design()
    made["modules"]["latch_bank"]["ports"]["d"]["bits"] = [3, 4]
    with pytest.raises(ApcornerError, match="2 d and 4 q bits"):
        latchmap.judge(made, OURS, "lib")


def test_only_the_inferred_latch_warning_passes():
    log = ("Warning: Latch inferred for signal `\\latch_bank.\\q' from process `\\latch_bank.$proc$x.v:2$1'\n"
           "Warnings: 1 unique messages, 1 total\n")
    assert latchmap.yosys_warnings(log) == []
    other = "Warning: Latch inferred for signal `\\latch_bank.\\other' from process\n"
    assert latchmap.yosys_warnings(log + other) == [other.strip()]


@pytest.mark.parametrize("output, error, message", [
    ("latches: linked 4 instances\n", None, None),
    ("Warning: cell DHLx2 not found\nlatches: linked 4 instances\n", latchmap.LatchMiss, "printed"),
    ("something else\nlatches: linked 4 instances\n", ApcornerError, "cannot parse"),
    ("", ApcornerError, "0 'latches: linked' lines"),
    ("latches: linked 4 instances\nlatches: linked 4 instances\n", ApcornerError, "2 'latches: linked' lines"),
])
def test_read_link(output, error, message):
    if error is None:
        assert latchmap.read_link(output, "lib") == 4
    else:
        with pytest.raises(error, match=message):
            latchmap.read_link(output, "lib")


def test_library_without_latch_is_a_miss(tmp_path):
    path = merged(tmp_path, "tt")
    text = path.read_text()
    start = text.index("cell (DHLx2_ASAP7_75t_R)") if "cell (DHLx2_ASAP7_75t_R)" in text else text.index(
        'cell ("DHLx2_ASAP7_75t_R")')
    depth, end = 0, None
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            end = position + 1
            break
    path.write_text(text[:start] + text[end:])
    assert latchmap.main([str(path)]) == 1


def test_missing_library_and_missing_tool_fail(tmp_path, monkeypatch):
    assert latchmap.main([str(tmp_path / "absent.lib")]) == 2
    path = merged(tmp_path, "tt")
    monkeypatch.setenv("PATH", str(fake_tool(tmp_path, "sta", "#!/bin/sh\nexit 0\n")))
    with pytest.raises(ApcornerError, match="yosys is not on PATH"):
        latchmap.check(path)
