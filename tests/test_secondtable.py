"""The second simulation's table of one point across corners."""

import json

import pytest

from apcorner import second, secondtable
from apcorner.errors import ApcornerError


def point_record(corner, difference=0.05, **changes):
    item = {"cell": second.FLOP, "pin": "CLK", "timing_type": "min_pulse_width", "table": "rise_constraint",
            "slew": 5, "clock_slew": None, "case": "D=0", "step_ps": 0.25, "written_ps": 40.9, "second_ps": 27.61,
            "comparisons": [{"against": "stored D=0 case", "table_ps": 27.61 + difference,
                             "difference_ps": difference, "agrees": -0.15 <= difference <= 0.35}],
            "verdict": "agrees" if -0.15 <= difference <= 0.35 else "misses"}
    item.update(changes)
    setup = dict(item, timing_type="setup_rising", table="rise_constraint", pin="D", case=None)
    return {"corner": corner, "run": f"a run at {corner}", "points": [setup, item]}


def write(folder, record):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "second.json").write_text(json.dumps(record))
    return folder


def test_rows_of_two_corners(tmp_path, capsys):
    folders = [write(tmp_path / "tt", point_record("tt")), write(tmp_path / "kit_ss", point_record("kit_ss", 0.36))]
    assert secondtable.main([str(folder) for folder in folders] + ["-o", str(tmp_path / "table.md")]) == 1
    text = (tmp_path / "table.md").read_text()
    assert "| tt | 0.25 | stored D=0 case | 27.660 | 27.610 | +0.050 | agrees | 40.900 | a run at tt |" in text
    assert "| kit_ss | 0.25 | stored D=0 case | 27.970 | 27.610 | +0.360 | misses | 40.900 | a run at kit_ss |" in text


def test_missing_record_fails(tmp_path):
    with pytest.raises(ApcornerError, match="no record of the second simulation"):
        secondtable.point_row(tmp_path)


def test_garbled_record_fails(tmp_path):
    tmp_path.joinpath("second.json").write_text("{")
    with pytest.raises(ApcornerError, match="not JSON"):
        secondtable.point_row(tmp_path)


@pytest.mark.parametrize("changes, message", [
    ({"case": "D=1"}, "0 records"),
    ({"second_ps": None}, "second simulation is not a number"),
    ({"comparisons": []}, "not compared"),
])
def test_record_without_the_point_fails(tmp_path, changes, message):
    write(tmp_path, point_record("tt", **changes))
    with pytest.raises(ApcornerError, match=message):
        secondtable.point_row(tmp_path)


def test_corner_given_twice_fails(tmp_path, capsys):
    folder = write(tmp_path / "tt", point_record("tt"))
    assert secondtable.main([str(folder), str(folder), "-o", str(tmp_path / "table.md")]) == 2
    assert "a corner given twice" in capsys.readouterr().err
