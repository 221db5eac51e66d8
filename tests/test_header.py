import re

import pytest

from apcorner import header, kit
from apcorner.errors import ApcornerError

GRID_SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
GRID_LOADS = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)


def trimmed_header(tmp_path, pattern, replacement=""):
    """The kit header up to its first cell, with the text that matches pattern replaced."""
    text = header.header_text(kit.header_path("R"))
    trimmed = re.sub(pattern, replacement, text, flags=re.MULTILINE | re.DOTALL)
    assert trimmed != text
    path = tmp_path / "header.lib"
    path.write_text(trimmed)
    return path


def test_kit_header_reads(lib_header):
    assert lib_header.thresholds == {
        **{f"input_threshold_pct_{edge}": 50.0 for edge in ("rise", "fall")},
        **{f"output_threshold_pct_{edge}": 50.0 for edge in ("rise", "fall")},
        **{f"slew_lower_threshold_pct_{edge}": 10.0 for edge in ("rise", "fall")},
        **{f"slew_upper_threshold_pct_{edge}": 90.0 for edge in ("rise", "fall")},
    }
    assert lib_header.slew_derate == 1.0
    assert lib_header.units == {
        "time_unit": "1ps",
        "voltage_unit": "1V",
        "current_unit": "1mA",
        "pulling_resistance_unit": "1kohm",
        "leakage_power_unit": "1pW",
    }
    assert lib_header.capacitive_load_unit == (1.0, "ff")
    assert lib_header.nom_voltage == 0.7

    delay = lib_header.templates["delay_template_7x7"]
    assert delay.variables == ("input_net_transition", "total_output_net_capacitance")
    assert delay.indices == (GRID_SLEWS, GRID_LOADS)
    assert lib_header.templates["constraint_template_7x7"].indices == (GRID_SLEWS, GRID_SLEWS)
    assert lib_header.templates["mpw_constraint_template_7x7"].indices == (GRID_SLEWS,)


def test_header_without_a_threshold_fails(tmp_path):
    path = trimmed_header(tmp_path, r"^\s*input_threshold_pct_rise\s*:.*?\n")
    with pytest.raises(ApcornerError, match="input_threshold_pct_rise"):
        header.read(path)


def test_header_without_the_delay_template_fails(tmp_path):
    path = trimmed_header(tmp_path, r"^\s*lu_table_template \(delay_template_7x7\) \{.*?\}\n")
    with pytest.raises(ApcornerError, match="delay_template_7x7"):
        header.read(path)


def test_garbled_header_fails(tmp_path):
    path = trimmed_header(tmp_path, r"capacitive_load_unit \(1,ff\);", "capacitive_load_unit (1,ff;")
    with pytest.raises(ApcornerError, match="does not parse"):
        header.read(path)


def test_missing_header_fails(tmp_path):
    with pytest.raises(ApcornerError):
        header.read(tmp_path / "missing.lib")
