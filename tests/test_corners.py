import tomllib
from pathlib import Path

import pytest

from apcorner import cli, corners
from apcorner.errors import ApcornerError

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name, process, voltage, temperature", [
    ("tt", "tt", 0.7, 25.0),
    ("wcs", "ss", 0.63, 125.0),
    ("wcs_cold", "ss", 0.63, -40.0),
    ("bcf", "ff", 0.77, -40.0),
    ("typ_hot", "tt", 0.7, 125.0),
    ("kit_ss", "ss", 0.63, 100.0),
    ("kit_ff", "ff", 0.77, 0.0),
])
def test_corner_table(name, process, voltage, temperature):
    corner = corners.get(name, 0.7)
    assert (corner.name, corner.process, corner.temperature) == (name, process, temperature)
    assert corner.voltage == pytest.approx(voltage, abs=1e-9)
    assert corner.model == f"7nm_{process.upper()}.pm"


def test_unknown_corner_fails_with_the_table_names():
    with pytest.raises(ApcornerError, match="unknown corner 'nokit_corner'; corners are tt, wcs, wcs_cold, bcf, "
                                            "typ_hot, kit_ss, kit_ff$"):
        corners.get("nokit_corner", 0.7)


def test_table_holds_the_release_limits_corners():
    locked = tomllib.loads((ROOT / "signoff" / "apcorner.limits.toml").read_text())["corner"]
    table = corners.table(0.7)
    assert list(table) == [entry["name"] for entry in locked]
    for entry in locked:
        corner = table[entry["name"]]
        assert (corner.process, corner.temperature) == (entry["process"], entry["temp"])
        assert corner.voltage == pytest.approx(entry["vdd"], abs=1e-9)


def test_sim_command_refuses_an_unknown_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("APCORNER_BUILD", str(tmp_path / "build"))
    cells_file = tmp_path / "cells.txt"
    cells_file.write_text("DFFHQNx1_ASAP7_75t_R\n")
    assert cli.main(["sim", "--corner", "nokit_corner", "--cells", str(cells_file), "-j", "1"]) == 2
    assert "unknown corner 'nokit_corner'; corners are tt, wcs, wcs_cold, bcf, typ_hot, kit_ss, kit_ff" in \
        capsys.readouterr().err
    assert not (tmp_path / "build" / "sim").exists()
