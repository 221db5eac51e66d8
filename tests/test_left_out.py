"""Tables left out of the written library because their model misses a check, and their pending rows."""

import pytest
from liberty.parser import parse_liberty

from apcorner import liberty
from apcorner.errors import ApcornerError
from conftest import CELL
from listed_misses import pending_keys
from test_liberty import parsed_cell, render, text, timing_group

ROOT = liberty.LEFT_OUT.parent
ENTRY = """[[table]]
cell = "{cell}"
corner = "{corner}"
pin = "{pin}"
timing_type = "{timing_type}"
table = "{table}"
error_ps = -0.17
check = "the second simulation of setup"
"""


def entry(cell=CELL, corner="wcs_cold", pin="D", timing_type="setup_rising", table="fall_constraint"):
    return ENTRY.format(cell=cell, corner=corner, pin=pin, timing_type=timing_type, table=table)


def tables_of(target, pin, timing_type):
    group = timing_group(parsed_cell(parse_liberty(target.read_text())), pin, timing_type)
    return [table.group_name for table in group.groups if table.group_name in liberty.CONSTRAINT_ORDER]


def test_left_out_table_is_not_written_at_its_corner(tmp_path):
    _, target = render(tmp_path, "wcs_cold", left_out=entry())
    assert tables_of(target, "D", "setup_rising") == ["rise_constraint"]
    assert tables_of(target, "D", "hold_rising") == ["rise_constraint", "fall_constraint"]


def test_left_out_table_is_written_at_another_corner(tmp_path):
    _, target = render(tmp_path, "tt", left_out=entry())
    assert tables_of(target, "D", "setup_rising") == ["rise_constraint", "fall_constraint"]


def test_group_without_any_table_is_not_written(tmp_path):
    _, target = render(tmp_path, "wcs_cold", left_out=entry() + entry(table="rise_constraint"))
    cell = parsed_cell(parse_liberty(target.read_text()))
    types = [text(group["timing_type"]) for pin in cell.get_groups("pin") if text(pin.args[0]) == "D"
             for group in pin.get_groups("timing")]
    assert types == ["hold_rising"]


def test_entry_naming_a_table_the_cell_lacks_fails(tmp_path):
    with pytest.raises(ApcornerError, match="names tables it does not have: SE setup_rising fall_constraint"):
        render(tmp_path, "wcs_cold", left_out=entry(pin="SE"))


@pytest.mark.parametrize("text_, message", [
    (entry().replace('error_ps = -0.17\n', ''), "needs exactly the keys"),
    (entry().replace('error_ps = -0.17', 'error_ps = "small"'), "no measured error"),
    (entry(table="cell_rise"), "not a constraint table"),
    (entry() + entry(), "listed twice"),
    ("[[table]\ncell = 1\n", "not readable TOML"),
    ("[other]\nkey = 1\n", "unknown keys other"),
], ids=["no_error", "error_not_a_number", "delay_table", "twice", "garbled", "unknown_key"])
def test_garbled_list_fails(tmp_path, text_, message):
    path = tmp_path / "left_out.toml"
    path.write_text(text_)
    with pytest.raises(ApcornerError, match=message):
        liberty.read_left_out(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(ApcornerError, match="list of left-out tables missing"):
        liberty.read_left_out(tmp_path / "left_out.toml")


def test_every_left_out_table_has_its_pending_row_and_every_row_its_table():
    listed = {"own:table:" + "/".join(key) for key in liberty.read_left_out()}
    rows = {key for key in pending_keys(ROOT / "signoff" / "pending") if key.startswith("own:table:")}
    assert listed == rows


def test_committed_samples_lack_the_left_out_tables():
    # a loop, not a parameter list, so that an empty list runs and passes rather than skips
    for cell, corner, pin, timing_type, table in sorted(liberty.read_left_out()):
        library = parse_liberty((ROOT / "samples" / corner / f"{cell}.lib").read_text())
        found = [item for item in library.get_groups("cell") if text(item.args[0]) == cell]
        assert len(found) == 1
        groups = [group for item in found[0].get_groups("pin") if text(item.args[0]) == pin
                  for group in item.get_groups("timing") if text(group["timing_type"]) == timing_type]
        # a timing group whose every table is left out is not written at all
        assert all(not group.get_groups(table) for group in groups), (cell, corner, pin, table)
