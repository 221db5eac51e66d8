"""apcorner check and its report."""

import datetime
import json
import math
import re
import shutil

import pytest

from apcorner import cells, characterise, check, checkreport, cli, decks, kit, spice
from apcorner.errors import ApcornerError
from apcorner.measure import delay
from conftest import CASES, CELL

SAMPLES = CASES.parent.parent / "samples"
INDEX_SLEW = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
INDEX_LOAD = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
CONSTRAINTS = ["setup", "hold", "recovery", "removal", "pulse width"]


def sample(tmp_path, corner_name="tt"):
    target = tmp_path / f"{CELL}.lib"
    shutil.copyfile(SAMPLES / corner_name / f"{CELL}.lib", target)
    return target


def no_spice(monkeypatch):
    def refuse(runner, deck):
        raise AssertionError(f"ngspice was asked to run {deck.name}")
    monkeypatch.setattr(spice.Runner, "run", refuse)


def hand_bilinear(x0, x1, y0, y1, v00, v10, v01, v11, x, y):
    u = (x - x0) / (x1 - x0)
    w = (y - y0) / (y1 - y0)
    return (1 - u) * (1 - w) * v00 + u * (1 - w) * v10 + (1 - u) * w * v01 + u * w * v11


# error bound

@pytest.mark.parametrize("kind", ["delay", "slew"])
@pytest.mark.parametrize("direct, limit", [(20.0, 2.0), (300.0, 15.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_delay_bound_is_five_percent_or_two_ps(kind, direct, limit, sign):
    assert check.bound(kind, direct) == limit
    inside = check.judge(kind, direct + sign * limit, direct)
    assert inside["error"] == pytest.approx(sign * limit)
    assert inside["bound"] == limit
    assert not inside["miss"]
    assert check.judge(kind, direct + sign * (limit + 1e-9), direct)["miss"]


@pytest.mark.parametrize("kind", CONSTRAINTS)
@pytest.mark.parametrize("direct", [20.0, 300.0, -300.0])
@pytest.mark.parametrize("sign", [1, -1])
def test_constraint_bound_is_two_ps(kind, direct, sign):
    assert check.bound(kind, direct) == 2.0
    assert not check.judge(kind, direct + sign * 2.0, direct)["miss"]
    assert check.judge(kind, direct + sign * (2.0 + 1e-9), direct)["miss"]


def test_unknown_class_fails():
    with pytest.raises(ApcornerError, match="no bound"):
        check.judge("skew", 21.0, 20.0)


@pytest.mark.parametrize("written, direct", [
    (math.nan, 20.0), (20.0, math.nan), (math.inf, 20.0), ("20.0", 20.0), (20.0, "20.0"), (None, 20.0),
])
def test_value_that_is_not_a_number_fails(written, direct):
    with pytest.raises(ApcornerError, match="not a number"):
        check.judge("delay", written, direct)


# worst point

def test_worst_is_the_same_in_both_orders():
    small = {"error": 0.5, "bound": 2.0}
    large = {"error": -1.5, "bound": 2.0}
    assert check.worst([small, large]) is large
    assert check.worst([large, small]) is large


def test_worst_weighs_each_error_against_its_bound():
    delay_point = {"class": "delay", "error": 3.0, "bound": 15.0}
    setup_point = {"class": "setup", "error": -1.9, "bound": 2.0}
    assert check.worst([delay_point, setup_point]) is setup_point
    assert check.worst([setup_point, delay_point]) is setup_point


def test_worst_of_nothing_fails():
    with pytest.raises(ApcornerError):
        check.worst([])


# table lookup

LOOKUP_1 = [10.0, 20.0, 40.0]
LOOKUP_2 = [1.0, 2.0, 4.0]
# no four neighbours lie on a plane
LOOKUP_VALUES = [[3.0, 5.0, 11.0], [7.0, 13.0, 17.0], [19.0, 23.0, 37.0]]


def lookup_table(index_2, values):
    return check.Table(CELL, "QN", "CLK", "rising_edge", "cell_rise", LOOKUP_1, index_2, values)


@pytest.mark.parametrize("x, y, i, j", [
    (5.0, 0.5, 0, 0),
    (60.0, 6.0, 1, 1),
    (5.0, 6.0, 0, 1),
    (60.0, 0.5, 1, 0),
    (15.0, 1.5, 0, 0),
    (30.0, 1.5, 1, 0),
    (15.0, 3.0, 0, 1),
    (30.0, 3.0, 1, 1),
])
def test_lookup_is_bilinear(x, y, i, j):
    v = LOOKUP_VALUES
    expected = hand_bilinear(LOOKUP_1[i], LOOKUP_1[i + 1], LOOKUP_2[j], LOOKUP_2[j + 1],
                             v[i][j], v[i + 1][j], v[i][j + 1], v[i + 1][j + 1], x, y)
    assert lookup_table(LOOKUP_2, LOOKUP_VALUES).lookup(x, y) == pytest.approx(expected)


@pytest.mark.parametrize("x, i", [(5.0, 0), (15.0, 0), (30.0, 1), (60.0, 1)])
def test_lookup_is_linear_on_one_axis(x, i):
    values = [3.0, 7.0, 19.0]
    share = (x - LOOKUP_1[i]) / (LOOKUP_1[i + 1] - LOOKUP_1[i])
    expected = values[i] + share * (values[i + 1] - values[i])
    assert lookup_table(None, values).lookup(x, None) == pytest.approx(expected)


# unseen points

def test_unseen_points_repeat_for_one_key_and_differ_for_another():
    first = check.unseen_points(INDEX_SLEW, INDEX_LOAD, f"{CELL}/a")
    again = check.unseen_points(INDEX_SLEW, INDEX_LOAD, f"{CELL}/a")
    other = check.unseen_points(INDEX_SLEW, INDEX_LOAD, f"{CELL}/b")
    drawn = check.DRAWN_POINTS
    assert first == again
    assert first[:-drawn] == other[:-drawn]
    assert all(a != b for a, b in zip(first[-drawn:], other[-drawn:]))


def test_unseen_points_of_a_two_axis_table():
    points = check.unseen_points(INDEX_SLEW, INDEX_LOAD, f"{CELL}/two axes")
    centres = [(math.sqrt(a * b), math.sqrt(c * d))
               for a, b in zip(INDEX_SLEW, INDEX_SLEW[1:]) for c, d in zip(INDEX_LOAD, INDEX_LOAD[1:])]
    assert len(points) == len(centres) + check.DRAWN_POINTS
    assert [value for point in points[:len(centres)] for value in point] == pytest.approx(
        [value for point in centres for value in point])
    for x, y in points:
        assert INDEX_SLEW[0] < x < INDEX_SLEW[-1] and INDEX_LOAD[0] < y < INDEX_LOAD[-1]
        assert not any(math.isclose(x, value) for value in INDEX_SLEW)
        assert not any(math.isclose(y, value) for value in INDEX_LOAD)
    drawn = points[len(centres):]
    assert INDEX_SLEW[-2] < drawn[0][0] < INDEX_SLEW[-1]
    assert INDEX_LOAD[-2] < drawn[1][1] < INDEX_LOAD[-1]


def test_unseen_points_of_a_one_axis_table():
    index = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 226.274, 320.0]
    points = check.unseen_points(index, None, f"{CELL}/one axis")
    centres = [math.sqrt(a * b) for a, b in zip(index, index[1:])]
    assert [x for x, _ in points[:len(centres)]] == pytest.approx(centres)
    assert all(y is None for _, y in points)
    assert not any(math.isclose(x, value) for x, _ in points for value in index)
    for x, _ in points[len(centres):len(centres) + 2]:
        assert index[-2] < x < index[-1]


# the library

def test_read_sample_library(tmp_path):
    corner_name, tables = check.read_library(sample(tmp_path))
    assert corner_name == "tt"
    assert list(tables) == [CELL]
    shapes = {(item.timing_type, item.name): (len(item.index_1), item.index_2 and len(item.index_2))
              for item in tables[CELL]}
    assert shapes == {
        ("rising_edge", "cell_rise"): (7, 7),
        ("rising_edge", "cell_fall"): (7, 7),
        ("rising_edge", "rise_transition"): (7, 7),
        ("rising_edge", "fall_transition"): (7, 7),
        ("min_pulse_width", "rise_constraint"): (8, None),
        ("min_pulse_width", "fall_constraint"): (8, None),
        ("setup_rising", "rise_constraint"): (7, 7),
        ("setup_rising", "fall_constraint"): (7, 8),
        ("hold_rising", "rise_constraint"): (7, 7),
        ("hold_rising", "fall_constraint"): (7, 8),
    }
    kinds = sorted(item.kind for item in tables[CELL])
    assert kinds == ["delay"] * 2 + ["hold"] * 2 + ["pulse width"] * 2 + ["setup"] * 2 + ["slew"] * 2
    cell_rise = next(item for item in tables[CELL] if item.name == "cell_rise")
    assert (cell_rise.related, cell_rise.pin) == ("CLK", "QN")
    assert cell_rise.values[0][0] == 48.8985 and cell_rise.values[6][6] == 288.938


def left_out_copy(tmp_path):
    """The wcs_cold library of 8b2a69a, which lacks D setup_rising fall_constraint, and the list that names it."""
    target = tmp_path / f"{CELL}.lib"
    shutil.copyfile(CASES / "second" / "wcs_cold" / f"{CELL}.lib", target)
    return target, CASES / "second" / "left_out.toml"


def test_read_cold_corner_with_a_left_out_table(tmp_path):
    library, listed = left_out_copy(tmp_path)
    corner_name, tables = check.read_library(library, listed)
    assert corner_name == "wcs_cold"
    setup = [item.name for item in tables[CELL] if item.timing_type == "setup_rising"]
    assert setup == ["rise_constraint"]


def test_table_missing_without_a_left_out_entry_fails(tmp_path):
    empty = tmp_path / "left_out.toml"
    empty.write_text("")
    with pytest.raises(ApcornerError, match="D setup_rising fall_constraint: 0 tables where one is needed"):
        check.read_library(left_out_copy(tmp_path)[0], empty)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ApcornerError, match="no such library"):
        check.read_library(tmp_path / f"{CELL}.lib")


def cut_group(text, opening):
    start = text.index(opening)
    end = text.index("        }\n", start) + len("        }\n")
    return text[:start] + text[end:]


# the last row of the first 7 by 7 delay table, which ends its values
LAST_DELAY_ROW = re.compile(r'(delay_template_7x7\) \{\n(?:.*\n){3}(?:\s+"[^"]*", \\\n){5}\s+"[^"]*"), \\\n\s+"[^"]*" \\\n')

# the first pulse-width row on a refined 8-point index, less its last value
ONE_AXIS_ROW = re.compile(r'(mpw_constraint_template_8_\w+\) \{\n\s+index_1 \("[^"]*"\);\n\s+values \( \\\n\s+"[^"]*), [^,"]+"')

BROKEN = {
    "first line": (lambda text: text.split("\n", 1)[1], "no corner on its first line"),
    "garbled value": (lambda text: text.replace("48.8985,", "48.89x5,", 1), "values is not readable"),
    "missing row": (lambda text: LAST_DELAY_ROW.sub(r"\1", text, count=1),
        "values do not fill the 7 by 7 index"),
    "short one-axis row": (lambda text: ONE_AXIS_ROW.sub(r'\1"', text, count=1), "one-axis index of 8"),
    "fall_constraint": (lambda text: cut_group(text, "        fall_constraint (constraint_template_7x8"),
                        "setup_rising fall_constraint: 0 tables"),
}


@pytest.mark.parametrize("fault", sorted(BROKEN))
def test_broken_library_fails(tmp_path, fault):
    path = sample(tmp_path)
    change, message = BROKEN[fault]
    text = path.read_text()
    path.write_text(change(text))
    assert path.read_text() != text
    with pytest.raises(ApcornerError, match=re.escape(message)):
        check.read_library(path)


def test_cell_the_library_lacks_fails_before_any_run(tmp_path, monkeypatch):
    no_spice(monkeypatch)
    build = tmp_path / "build"
    with pytest.raises(ApcornerError, match="the library lacks nokit_DFF$"):
        check.run(sample(tmp_path), build, cells_file=CASES / "check_absent_cells.txt")
    assert not build.exists()


# histogram

def test_histogram():
    edges, counts = check.histogram([-5.0, -1.0, -0.75, -0.1, 0.0, 0.2, 0.99, 1.0, 7.0], 0.5, 1.0)
    assert edges == pytest.approx([-1.0, -0.5, 0.0, 0.5, 1.0])
    # below -1, -1 to -0.5, -0.5 to 0, 0 to 0.5, 0.5 to 1, from 1 up
    assert counts == [1, 2, 1, 2, 1, 2]


def test_histogram_bins_of_the_report():
    edges, counts = check.histogram([], check.SHARE_WIDTH, 1.0)
    assert edges == pytest.approx([-1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0])
    assert counts == [0] * 10


# check report

def result(kind, table_name, written, direct, point):
    return {"corner": "tt", "cell": CELL, "class": kind, "table": table_name, "point": point, "table_ps": written,
            "direct_ps": direct, **check.judge(kind, written, direct)}


@pytest.fixture
def report_inputs(tmp_path):
    results = tmp_path / "check"
    (results / "tt").mkdir(parents=True)
    entries = [
        result("delay", "CLK to QN rising_edge cell_rise", 103.0, 100.0, [56.57, 8.146]),
        result("delay", "CLK to QN rising_edge cell_rise", 25.0, 20.0, [25.0, 1.5]),
        result("setup", "CLK to D setup_rising rise_constraint", 10.5, 10.0, [14.14, 7.071]),
    ]
    (results / "tt" / "check.json").write_text(json.dumps({"library": "tt.lib", "corner": "tt", "results": entries}))
    (results / "tt" / "check.png").write_bytes(b"\x89PNG\r\n\x1a\n stand-in")

    signoff = tmp_path / "signoff"
    (signoff / "models").mkdir(parents=True)
    report = {"checks": {
        "reference": {"figures": {"kit_median_error_tt_plain_pct": {"value": 1.234},
                                  "kit_median_error_tt_constraints_pct": {"value": -0.5}}},
        "arcs": {"items": [
            {"name": "CLK to QN cell_rise", "table_ps": 50.0, "ngspice_ps": [49.0]},
            {"name": "CLK to QN fall_transition", "table_ps": 20.0, "ngspice_ps": 20.5},
            {"name": "CLK capacitance"},
        ]},
    }}
    (signoff / "report.json").write_text(json.dumps(report))
    (signoff / "models" / "reference.tt.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
        f"{CELL},CLK-QN,rising_edge,cell_rise,0,105,100\n"
        f"{CELL},CLK-QN,rising_edge,cell_fall,1,98,100\n"
        f"{CELL},CLK-QN,rising_edge,cell_rise,2,101,100\n")
    return results, signoff, tmp_path / "report"


def write_report(report_inputs):
    results, signoff, output = report_inputs
    return checkreport.write(results, ["tt"], signoff, output, "pytest", datetime.date.today(), ["tt"])


def test_report(report_inputs):
    path = write_report(report_inputs)
    lines = path.read_text().splitlines()
    assert lines[0] == checkreport.HEADER
    assert "3 unseen points, 1 missing their bound." in lines
    worst_delay = check.describe_point([25.0, 1.5], "delay")
    worst_setup = check.describe_point([14.14, 7.071], "setup")
    assert f"| delay | 2 | 1 | +5.000 | 2.000 | {CELL} CLK to QN rising_edge cell_rise at {worst_delay} |" in lines
    setup_row = f"| setup | 1 | 0 | +0.500 | 2.000 | {CELL} CLK to D setup_rising rise_constraint at {worst_setup} |"
    assert setup_row in lines

    # shares 0.6 and 2.5, and 0.25 on an edge
    assert "| delay | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |" in lines
    assert "| setup | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |" in lines

    assert "![errors at tt](check-tt.png)" in lines
    assert (path.parent / "check-tt.png").read_bytes() == b"\x89PNG\r\n\x1a\n stand-in"

    assert "| tt | 1.23% | -0.50% |" in lines
    assert any("median error of constraints without judging it" in line for line in lines)
    assert "Its median error of delay and slew is 1.23%." in lines
    assert "Its median error of constraints is -0.50%." in lines
    assert any(line.startswith("| delay | 3 | +1.0% |") for line in lines)

    assert "| CLK to QN cell_rise | 50.00 | 49.00 | +2.04% |" in lines
    assert "| CLK to QN fall_transition | 20.00 | 20.50 | -2.44% |" in lines
    assert not any("CLK capacitance" in line for line in lines)


@pytest.mark.parametrize("name", ["check/tt/check.json", "check/tt/check.png", "signoff/report.json",
                                  "signoff/models/reference.tt.csv"])
def test_report_input_missing_fails(report_inputs, tmp_path, name):
    (tmp_path / name).unlink()
    with pytest.raises(ApcornerError):
        write_report(report_inputs)


def test_report_json_missing_without_tt_fails(report_inputs, tmp_path):
    results, signoff, output = report_inputs
    shutil.move(results / "tt", results / "wcs_cold")
    stored = json.loads((results / "wcs_cold" / "check.json").read_text())
    (results / "wcs_cold" / "check.json").write_text(json.dumps({**stored, "corner": "wcs_cold"}))
    (signoff / "report.json").unlink()
    with pytest.raises(ApcornerError):
        checkreport.write(results, ["wcs_cold"], signoff, output, "pytest", datetime.date.today())


def add_kit_ss(report_inputs, plain=21.5, constraints=-3.25):
    results, signoff, _ = report_inputs
    shutil.copytree(results / "tt", results / "kit_ss")
    stored = json.loads((results / "kit_ss" / "check.json").read_text())
    (results / "kit_ss" / "check.json").write_text(json.dumps({**stored, "corner": "kit_ss"}))
    report = json.loads((signoff / "report.json").read_text())
    report["checks"]["reference"]["figures"].update({"kit_median_error_kit_ss_plain_pct": {"value": plain},
                                                     "kit_median_error_kit_ss_constraints_pct": {"value": constraints}})
    (signoff / "report.json").write_text(json.dumps(report))
    shutil.copyfile(signoff / "models" / "reference.tt.csv", signoff / "models" / "reference.kit_ss.csv")


def test_report_gives_the_kit_medians_of_each_reference_corner(report_inputs):
    results, signoff, output = report_inputs
    add_kit_ss(report_inputs)
    path = checkreport.write(results, ["tt", "kit_ss"], signoff, output, "pytest", datetime.date.today(),
                             ["kit_ss", "tt"])
    lines = path.read_text().splitlines()
    medians = lines.index("| corner | delay and slew median error | constraints median error (not judged) |")
    assert lines[medians + 2:medians + 4] == ["| kit_ss | 21.50% | -3.25% |", "| tt | 1.23% | -0.50% |"]
    assert "## The kit's tables at kit_ss" in lines and "## The kit's tables at tt" in lines


def test_report_without_reference_corners_has_no_kit_section(report_inputs):
    results, signoff, output = report_inputs
    path = checkreport.write(results, ["tt"], signoff, output, "pytest", datetime.date.today())
    assert "kit's tables" not in path.read_text()


def test_report_refuses_a_reference_corner_that_was_not_checked(report_inputs):
    results, signoff, output = report_inputs
    with pytest.raises(ApcornerError, match="reference corners kit_ff are not among the checked corners"):
        checkreport.write(results, ["tt"], signoff, output, "pytest", datetime.date.today(), ["tt", "kit_ff"])


@pytest.mark.parametrize("plain, message", [(None, "no figure kit_median_error_kit_ss_plain_pct"),
                                            ("21,5", "figure kit_median_error_kit_ss_plain_pct holds no number")])
def test_report_refuses_a_missing_or_garbled_kit_median(report_inputs, plain, message):
    results, signoff, output = report_inputs
    add_kit_ss(report_inputs, plain=plain)
    if plain is None:
        report = json.loads((signoff / "report.json").read_text())
        del report["checks"]["reference"]["figures"]["kit_median_error_kit_ss_plain_pct"]
        (signoff / "report.json").write_text(json.dumps(report))
    with pytest.raises(ApcornerError, match=message):
        checkreport.write(results, ["tt", "kit_ss"], signoff, output, "pytest", datetime.date.today(),
                          ["tt", "kit_ss"])


def test_report_garbled_reference_number_fails(report_inputs, tmp_path):
    table = tmp_path / "signoff" / "models" / "reference.tt.csv"
    table.write_text(table.read_text().replace(",98,", ",9x8,"))
    with pytest.raises(ApcornerError, match="not a number"):
        write_report(report_inputs)


# command line

def test_check_command_missing_library(tmp_path, monkeypatch, capsys):
    no_spice(monkeypatch)
    monkeypatch.setenv("APCORNER_BUILD", str(tmp_path / "build"))
    status = cli.main(["check", str(tmp_path / f"{CELL}.lib"), "--against", "spice", "-o", str(tmp_path / "check")])
    assert status == 2
    assert "no such library" in capsys.readouterr().err
    assert not (tmp_path / "check").exists()


# one reported error against a hand calculation

def sample_table(text, name):
    found = re.search(name + r' \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);',
                      text, re.DOTALL)
    index_1 = [float(value) for value in found.group(1).split(",")]
    index_2 = [float(value) for value in found.group(2).split(",")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found.group(3))]
    return index_1, index_2, rows


@pytest.mark.ngspice
def test_reported_error_matches_a_hand_calculation(tmp_path, lib_header, netlist):
    library = sample(tmp_path)
    index_1, index_2, rows = sample_table(library.read_text(), "cell_rise")
    points = check.unseen_points(index_1, index_2, f"{CELL}/CLK to QN rising_edge cell_rise")
    slew, load = points[-check.DRAWN_POINTS]
    i = max(k for k in range(len(index_1) - 1) if index_1[k] < slew)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] < load)
    assert i == len(index_1) - 2
    hand = hand_bilinear(index_1[i], index_1[i + 1], index_2[j], index_2[j + 1],
                         rows[i][j], rows[i + 1][j], rows[i][j + 1], rows[i + 1][j + 1], slew, load)

    # direct run, as apcorner check makes it
    corner = characterise.corner_for("tt", lib_header)
    arc = next(arc for arc in cells.kind(CELL).delay_arcs if (arc.related, arc.output) == ("CLK", "QN"))
    deck = decks.delay_deck(CELL, kit.ports(CELL), arc, corner, lib_header, slew, load, netlist,
                            kit.model_path(corner.process))
    runner = spice.Runner(tmp_path / "build", kit.osdi_path(), 1)
    direct = delay.point_values(runner.run(deck), corner.voltage, lib_header, deck.name)

    _, tables = check.read_library(library)
    cell_rise = next(item for item in tables[CELL] if item.name == "cell_rise")
    reported = check.judge(cell_rise.kind, cell_rise.lookup(slew, load), direct["cell_rise"])
    expected = hand - direct["cell_rise"]
    assert reported["error"] == pytest.approx(expected, abs=0.01)
    assert abs(reported["error"] - (hand - direct["cell_fall"])) > 0.01
    assert abs(reported["error"] - 2 * expected) > 0.01
