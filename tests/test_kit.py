import re

import pytest

from apcorner import cli, kit
from apcorner.errors import ApcornerError
from conftest import CELL


def kit_block(cell):
    """The cell's subcircuit lines as the kit file holds them, read without the product's reader."""
    lines = kit.netlist_path(kit.flavour(cell)).read_text().splitlines()
    start = lines.index(next(line for line in lines if re.match(rf"\.subckt {cell}\s", line)))
    end = next(number for number in range(start, len(lines)) if lines[number].lower().startswith(".ends"))
    return lines[start:end + 1]


def is_device(line):
    return line[:1] in ("M", "m")


# cell names
def test_unknown_cell_lists_nearest_kit_names():
    with pytest.raises(ApcornerError, match="nearest kit names: .*DFFHQNx1_ASAP7_75t_R"):
        kit.extract("DFFHQNx9_ASAP7_75t_R")


def test_async_flop_name_points_to_the_kit_stand_in():
    with pytest.raises(ApcornerError, match="nearest kit names: DFFASRHQNx1_ASAP7_75t_SL, "):
        kit.extract("ASYNC_DFFHx1_ASAP7_75t_SL")


def test_plain_flop_name_gets_string_matches_only():
    with pytest.raises(ApcornerError) as error:
        kit.extract("DFFHQNx9_ASAP7_75t_R")
    assert "DFFASRHQNx1" not in str(error.value)


def test_name_of_another_kit_fails():
    with pytest.raises(ApcornerError):
        kit.extract("DFFHQNx1_nokit_R")


# cells file
@pytest.mark.parametrize("line", ["DFFHQNx1_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R;"])
def test_garbled_cells_file_names_the_line(tmp_path, line):
    path = tmp_path / "cells.txt"
    path.write_text(f"# flops\n{CELL}\n{line}\n")
    with pytest.raises(ApcornerError, match=r"cells\.txt:3:"):
        kit.read_cells_file(path)


@pytest.mark.parametrize("text", ["", "# only a comment\n\n"])
def test_empty_cells_file_fails(tmp_path, text):
    path = tmp_path / "cells.txt"
    path.write_text(text)
    with pytest.raises(ApcornerError, match="no cell names"):
        kit.read_cells_file(path)


def test_missing_cells_file_fails(tmp_path):
    with pytest.raises(ApcornerError, match="missing"):
        kit.read_cells_file(tmp_path / "cells.txt")


def test_cells_file_reads_names_and_skips_comments(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text(f"# flops\n{CELL}  # the CI sample\n\nDFFHQNx3_ASAP7_75t_L\n")
    assert kit.read_cells_file(path) == [CELL, "DFFHQNx3_ASAP7_75t_L"]


# kit netlist
def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(ApcornerError, match="kit netlist missing"):
        kit.netlist_path("R", root=tmp_path)
    with pytest.raises(ApcornerError, match="kit netlist missing"):
        kit.extract(CELL, root=tmp_path)


def test_extract_rewrites_only_the_transistors():
    text = kit.extract(CELL)
    lines = text.splitlines()
    original = kit_block(CELL)
    start = lines.index(original[0])
    rewritten = lines[start:]

    # every transistor gets the prefix and loses W=, continuation lines included
    assert len(rewritten) == len(original)
    devices = 0
    in_device = False
    for before, after in zip(original, rewritten):
        if is_device(before):
            devices += 1
            in_device = True
            assert after.startswith("N" + before.split()[0] + " ")
        elif not before.startswith("+"):
            in_device = False
        if in_device:
            assert not re.search(r"\bW=", after, re.IGNORECASE)
            assert after == ("N" if is_device(before) else "") + re.sub(r"\s+W=\S+", "", before)
        else:
            assert after == before
    assert devices > 0
    assert any(line.startswith("+") and is_device(previous) for previous, line in zip(original, original[1:]))

    # all parasitic subcircuits, unchanged
    kit_text = kit.netlist_path("R").read_text()
    parasitic = sorted(set(re.findall(rf"^\.subckt (PM_{CELL}%\S+)", kit_text, re.MULTILINE)))
    assert parasitic
    assert sorted(re.findall(r"^\.subckt (PM_\S+)", text, re.MULTILINE)) == parasitic
    assert text.count(".ends") == len(parasitic) + 1
    for name in parasitic:
        block = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends.*?$", kit_text, re.MULTILINE | re.DOTALL).group(0)
        assert block in text


def test_ports_in_kit_order():
    assert kit.ports(CELL) == ["VSS", "VDD", "CLK", "D", "QN"]


def test_sim_refuses_the_first_release_name_of_the_async_flop(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("APCORNER_BUILD", str(tmp_path / "build"))
    cells_file = tmp_path / "cells.txt"
    cells_file.write_text("ASYNC_DFFHx1_ASAP7_75t_SL\n")
    assert cli.main(["sim", "--corner", "wcs_cold", "--cells", str(cells_file)]) == 2
    error = capsys.readouterr().err
    assert "ASYNC_DFFHx1_ASAP7_75t_SL is not in asap7sc7p5t_28_SL.sp" in error
    assert "nearest kit names: DFFASRHQNx1_ASAP7_75t_SL" in error
    assert not (tmp_path / "build" / "sim").exists()
