"""Yosys clockgate on a library written from the fake clock-gate record, and on the committed samples."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from apcorner import clockgate, liberty
from apcorner.errors import ApcornerError
from conftest import write_fake_icg_record

GATE = "ICGx1_ASAP7_75t_R"
BITS = tuple(f"q[{index}]" for index in range(8))
GATE_ATTRIBUTES = re.compile(r"^\s*clock_gat(e_\w+_pin|ing_integrated_cell) : .*\n", re.MULTILINE)


@pytest.fixture
def library(tmp_path):
    build = tmp_path / "build"
    write_fake_icg_record(build, "tt")
    return liberty.write_cell(GATE, "tt", build, tmp_path / "lib")


def test_the_gate_is_picked(library):
    mapping = clockgate.check(library)
    assert mapping.flops == BITS
    assert clockgate.main([str(library)]) == 0


def test_library_without_gate_attributes_is_a_miss(library, tmp_path):
    text, removed = GATE_ATTRIBUTES.subn("", library.read_text())
    assert removed == 5
    plain = tmp_path / "plain.lib"
    plain.write_text(text)

    with pytest.raises(clockgate.ClockGateMiss, match=rf"0 {GATE} instances after clockgate"):
        clockgate.check(plain)
    assert clockgate.main([str(plain)]) == 1


def test_second_enable_pin_warning_fails(library, tmp_path):
    doubled = tmp_path / "doubled.lib"
    text = library.read_text()
    assert text.count("clock_gate_test_pin : true;") == 1
    doubled.write_text(text.replace("clock_gate_test_pin : true;", "clock_gate_enable_pin : true;"))

    with pytest.raises(ApcornerError, match="multiple clock_gate_enable_pin") as caught:
        clockgate.check(doubled)
    assert not isinstance(caught.value, clockgate.ClockGateMiss)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ApcornerError, match="library missing"):
        clockgate.check(tmp_path / "absent.lib")
    assert clockgate.main([str(tmp_path / "absent.lib")]) == 2


def test_yosys_not_on_path_fails(library, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ApcornerError, match="yosys is not on PATH"):
        clockgate.check(library)
    assert clockgate.main([str(library)]) == 2


def test_yosys_crash_fails(library, tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    crashing = tools / "yosys"
    crashing.write_text("#!/bin/sh\necho 'Segmentation fault' >&2\nexit 139\n")
    crashing.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ApcornerError, match="exit status 139"):
        clockgate.check(library)


# the committed samples, which CI (tt, wcs_cold) and the release (every corner) rebuild byte for byte
SAMPLES = Path(__file__).resolve().parent.parent / "samples"
CORNERS = ["tt", "wcs", "wcs_cold", "bcf", "typ_hot", "kit_ss", "kit_ff"]


@pytest.mark.parametrize("corner_name", CORNERS)
def test_committed_sample_is_picked(corner_name):
    mapping = clockgate.check(SAMPLES / corner_name / f"{GATE}.lib")
    assert mapping.flops == BITS


@pytest.mark.parametrize("corner_name", CORNERS)
def test_opensta_reads_the_committed_sample_without_a_warning(corner_name, tmp_path):
    sample = SAMPLES / corner_name / f"{GATE}.lib"
    assert sample.is_file(), sample
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {sample}\nreport_lib_cell {GATE}\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert f"Cell {GATE}" in output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
