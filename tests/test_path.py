"""The timed path: OpenSTA's report, the comparison and its bounds, the decks, and one ngspice run."""

import json
import math
import shutil
import types
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from apcorner import check, corners, header, kit, liberty, path, spice, steady
from apcorner.characterise import prepare
from apcorner.errors import ApcornerError

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "samples"
FLOP = path.FLOP
GATE = path.GATE


def merged(tmp_path, corner_name="wcs_cold"):
    return liberty.merge(corner_name, sorted((SAMPLES / corner_name).glob("*.lib")),
                         tmp_path / f"asap7_{corner_name}.lib")


def sta_text(**changes):
    """OpenSTA's output as timed_path.tcl prints it, with some figures changed or dropped (value None)."""
    figures = {"clock_arrival": 24.4, "clock_slew": 10.2, "data_arrival_rise": 77.2, "data_slew_rise": 21.1,
               "slack_rise": 529.0, "data_arrival_fall": 75.6, "data_slew_fall": 23.6, "slack_fall": 520.0}
    lines = ["path: period 600"]
    for stage in path.STAGES:
        for name, value in figures.items():
            value = changes.get(name, value)
            if value is not None:
                lines.append(f"path: {stage} {name} {value}")
    lines.append("path: done")
    return "\n".join(lines) + "\n"


# comparison bounds

@pytest.mark.parametrize("spice_ps", [23.53, 70.31, 100.0])
def test_ratio_bound_is_inclusive_and_just_past_fails_on_either_side(spice_ps):
    assert path.within_ratio(spice_ps * 1.10, spice_ps)
    assert path.within_ratio(spice_ps * 0.90, spice_ps)
    assert not path.within_ratio(spice_ps * 1.10 + 0.002, spice_ps)
    assert not path.within_ratio(spice_ps * 0.90 - 0.002, spice_ps)


@pytest.mark.parametrize("spice_ps", [18.29, -46.05, 0.0])
def test_setup_bound_is_inclusive_and_just_past_fails_on_either_side(spice_ps):
    assert path.within_ps(spice_ps + 2.0, spice_ps)
    assert path.within_ps(spice_ps - 2.0, spice_ps)
    assert not path.within_ps(spice_ps + 2.002, spice_ps)
    assert not path.within_ps(spice_ps - 2.002, spice_ps)


@pytest.mark.parametrize("sta_ps, spice_ps", [(None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.inf),
                                              ("24.4", 23.5), (True, 23.5)],
                         ids=["sta_none", "spice_none", "sta_nan", "spice_infinite", "text", "bool"])
def test_garbled_figures_fail(sta_ps, spice_ps):
    with pytest.raises(ApcornerError, match="not a number"):
        path.within_ratio(sta_ps, spice_ps)
    with pytest.raises(ApcornerError, match="not a number"):
        path.within_ps(sta_ps, spice_ps)


def test_ratio_of_a_figure_that_is_not_positive_fails():
    with pytest.raises(ApcornerError, match="not positive"):
        path.within_ratio(1.0, 0.0)


@pytest.mark.parametrize("values, edge", [({"rise": 71.0, "fall": 57.1}, "rise"), ({"rise": 57.1, "fall": 71.0}, "fall"),
                                          ({"fall": 57.1}, "fall")])
def test_worst_interval_is_the_greatest_in_either_order(values, edge):
    assert path.worst(values) == (edge, max(values.values()))


def test_worst_of_no_edge_fails():
    with pytest.raises(ApcornerError, match="no data edge is timed"):
        path.worst({})


def spice_path(edge, least, data, clock=23.5):
    return path.SpicePath(edge, clock, data, 61.0, 9.0, 21.0, least, least - 0.2, 12, "operating point")


def sta_path(slack_fall=520.0):
    return path.StaPath(600.0, 24.4, 10.2, {"rise": 77.2, "fall": 75.6}, {"rise": 21.1, "fall": 23.6},
                        {"rise": 529.0, "fall": slack_fall})


def test_compare_takes_each_figure_and_edge():
    rows, untimed = path.compare(sta_path(), {"rise": spice_path("rise", 70.3, 75.5),
                                              "fall": spice_path("fall", 79.0, 71.0)})
    assert untimed == []
    figures = [(row.figure, row.edge) for row in rows]
    assert figures == [("clock arrival at capture CLK", "rise"), ("data arrival at capture D", "rise"),
                       ("least launch-to-capture interval", "rise"), ("setup inside the path", "rise"),
                       ("data arrival at capture D", "fall"), ("least launch-to-capture interval", "fall"),
                       ("setup inside the path", "fall"), ("least interval of the path", "fall / fall")]
    setup = rows[3]
    assert setup.sta == pytest.approx(71.0 - 77.2 + 24.4)
    assert setup.spice == pytest.approx(70.3 - 75.5 + 23.5)
    assert all(row.passed for row in rows[:4])
    # the fall interval of 80.0 ps against 79.0 ps passes, its setup 28.8 against 31.5 ps does not
    assert rows[5].passed and not rows[6].passed


def test_compare_finds_the_worst_edge_of_each_tool_in_either_order():
    rows, _ = path.compare(sta_path(slack_fall=530.0), {"rise": spice_path("rise", 60.0, 75.5),
                                                          "fall": spice_path("fall", 69.0, 73.5)})
    assert rows[-1].edge == "rise / fall"
    assert (rows[-1].sta, rows[-1].spice) == (pytest.approx(71.0), pytest.approx(69.0))


def test_compare_leaves_an_untimed_edge_to_its_arrival():
    rows, untimed = path.compare(sta_path(slack_fall=None), {"rise": spice_path("rise", 70.3, 75.5),
                                                               "fall": spice_path("fall", 57.1, 73.5)})
    assert untimed == ["fall"]
    assert [(row.figure, row.edge) for row in rows if row.edge == "fall"] == [("data arrival at capture D", "fall")]
    assert rows[-1].edge == "rise / rise"


def test_compare_with_neither_edge_timed_leaves_both_to_their_arrivals():
    sta = path.StaPath(600.0, 24.4, 10.2, {"rise": 77.2, "fall": 75.6}, {"rise": 21.1, "fall": 23.6},
                       {"rise": None, "fall": None})
    spice_paths = {"rise": spice_path("rise", 70.3, 75.5), "fall": spice_path("fall", 57.1, 73.5)}
    rows, untimed = path.compare(sta, spice_paths)
    assert untimed == ["rise", "fall"]
    assert [(row.figure, row.edge) for row in rows] == [
        ("clock arrival at capture CLK", "rise"), ("data arrival at capture D", "rise"),
        ("data arrival at capture D", "fall")]

    # each edge needs its listed table, and the report says that the path's least interval is not compared
    keys = {(FLOP, "wcs_cold", "D", "setup_rising", f"{edge}_constraint"): {} for edge in path.EDGES}
    reasons = path.untimed_reasons(untimed, {FLOP: []}, "wcs_cold", keys)
    with pytest.raises(ApcornerError, match="not in the list of left-out tables"):
        path.untimed_reasons(untimed, {FLOP: []}, "wcs_cold", dict(list(keys.items())[:1]))
    plan = types.SimpleNamespace(corner=corners.get("wcs_cold", 0.7), period=600.0, clock_slew=path.CLOCK_SLEW_PS)
    text = path.report(rows, reasons, sta, spice_paths, plan, "asap7_wcs_cold.lib", "a test", 24, 30.0)
    assert "OpenSTA times neither data edge, so the least interval of the path is not compared." in text
    assert text.count("least interval and setup are not compared") == 2


def test_compare_needs_both_edges_of_ngspice():
    with pytest.raises(ApcornerError, match="not of both"):
        path.compare(sta_path(), {"rise": spice_path("rise", 70.3, 75.5)})


# OpenSTA's report

def test_report_is_read():
    library, sdf = path.sta_paths(sta_text())
    assert library == sdf
    assert library.period == 600.0
    assert library.least_interval("rise") == pytest.approx(71.0)
    assert library.setup("fall") == pytest.approx(80.0 - 75.6 + 24.4)


def test_untimed_edge_is_read_as_none():
    library, _ = path.sta_paths(sta_text(slack_fall="none"))
    assert not library.timed("fall") and library.timed("rise")


@pytest.mark.parametrize("text, match", [
    (sta_text() + "Warning: timed_path.v line 3, module X not found.\n", "OpenSTA warned"),
])
def test_warning_is_a_miss(text, match):
    with pytest.raises(path.PathMiss, match=match):
        path.sta_paths(text)


@pytest.mark.parametrize("text, match", [
    ("", "stopped before its end"),
    (sta_text().replace("path: done\n", ""), "stopped before its end"),
    (sta_text(clock_arrival=None), "no library figure for clock_arrival"),
    (sta_text(slack_rise="5.2.1"), "not a number"),
    (sta_text(data_arrival_rise="none"), "not a number"),
    (sta_text(clock_slew="nan"), "not a number"),
    (sta_text().replace("path: period 600\n", ""), "no period"),
    ("Error: timed_path.tcl, 3 cannot open\n" + sta_text(), "cannot read"),
    (sta_text().replace("path: done", "path: library clock_arrival 24.4\npath: done"), "cannot read"),
    (sta_text().replace("path: done", "path: library hold_rise 3.0\npath: done"), "cannot read"),
], ids=["empty", "no_end", "missing_figure", "garbled_number", "none_arrival", "nan", "no_period", "error_line",
        "repeated", "unknown_figure"])
def test_garbled_or_missing_report_fails(text, match):
    with pytest.raises(ApcornerError, match=match) as caught:
        path.sta_paths(text)
    assert not isinstance(caught.value, path.PathMiss)


def test_sdf_read_back_must_time_the_path_alike():
    library, _ = path.sta_paths(sta_text())
    path.sdf_agrees(library, library)
    moved = path.StaPath(600.0, 24.4 + 0.011, 10.2, library.data_arrival, library.data_slew, library.slack)
    with pytest.raises(path.PathMiss, match="clock arrival 24.4000 against 24.4110"):
        path.sdf_agrees(library, moved)
    dropped = path.StaPath(600.0, 24.4, 10.2, library.data_arrival, library.data_slew, {"rise": 529.0, "fall": None})
    with pytest.raises(path.PathMiss, match="drops the setup check of data fall"):
        path.sdf_agrees(library, dropped)


# the library's side

def table(timing_type, values, index_1=(5.0, 10.0), name="rise_constraint", pin="CLK"):
    return check.Table(FLOP, pin, "CLK", timing_type, name, list(index_1), None, list(values))


def test_relaxed_period_gives_each_phase_one_and_a_half_widths():
    tables = {FLOP: [table("min_pulse_width", [58.8, 171.4]), table("min_pulse_width", [38.0, 153.3],
                                                                     name="fall_constraint")]}
    # 1.5 * 171.4 = 257.1 ps, so phases of 300 ps
    assert path.relaxed_period(tables) == 600


def write_record(build, corner_name, tables):
    target = build / "sim" / corner_name / f"{FLOP}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps({"constraints": {"tables": tables}}))


HIGH = {"pin": "CLK", "timing_type": "min_pulse_width", "table": "rise_constraint", "values": [58.8, 171.4]}
LEFT_HIGH = {(FLOP, "wcs_cold", "CLK", "min_pulse_width", "rise_constraint"): {}}


def test_a_left_out_pulse_width_table_sets_the_period_from_the_results_record(tmp_path):
    write_record(tmp_path, "wcs_cold", [HIGH])
    recorded = path.recorded_pulse_widths(tmp_path, "wcs_cold", LEFT_HIGH)
    assert recorded == [58.8, 171.4]
    tables = {FLOP: [table("min_pulse_width", [38.0, 153.3], name="fall_constraint")]}
    # the low pulse alone gives 1.5 * 153.3 = 230 ps, so phases of 250 ps; the recorded high pulse 300 ps
    assert path.relaxed_period(tables) == 500
    assert path.relaxed_period(tables, recorded) == 600


def test_no_left_out_pulse_width_table_reads_no_record(tmp_path):
    # no record is written: none is read
    assert path.recorded_pulse_widths(tmp_path, "wcs_cold", {}) == []
    assert path.recorded_pulse_widths(tmp_path, "tt", LEFT_HIGH) == []


@pytest.mark.parametrize("tables, message", [
    (None, "no results"),
    ([], "holds 0 CLK min_pulse_width rise_constraint tables"),
    ([HIGH, HIGH], "holds 2 CLK"),
    ([{**HIGH, "values": [58.8, "wide"]}], "not a width"),
    ([{**HIGH, "values": [58.8, float("nan")]}], "not a width"),
], ids=["no_record", "no_table", "two_tables", "garbled", "nan"])
def test_a_left_out_pulse_width_table_without_its_record_fails(tmp_path, tables, message):
    if tables is not None:
        write_record(tmp_path, "wcs_cold", tables)
    with pytest.raises(ApcornerError, match=message):
        path.recorded_pulse_widths(tmp_path, "wcs_cold", LEFT_HIGH)


def test_relaxed_period_without_pulse_widths_fails():
    with pytest.raises(ApcornerError, match="no min_pulse_width"):
        path.relaxed_period({FLOP: [table("setup_rising", [1.0, 2.0], pin="D")]})


def test_untimed_edge_needs_its_table_in_the_left_out_list():
    key = (FLOP, "wcs_cold", "D", "setup_rising", "fall_constraint")
    present = {FLOP: [table("setup_rising", [1.0, 2.0], pin="D", name="fall_constraint")]}
    reasons = path.untimed_reasons(["fall"], {FLOP: []}, "wcs_cold", {key: {}})
    assert "left out of the wcs_cold library" in reasons["fall"]
    with pytest.raises(ApcornerError, match="not in the list of left-out tables"):
        path.untimed_reasons(["fall"], {FLOP: []}, "wcs_cold", {})
    with pytest.raises(ApcornerError, match="table is there"):
        path.untimed_reasons(["fall"], present, "wcs_cold", {key: {}})


# the decks

@pytest.fixture(scope="module")
def plan(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    lib_header = header.read(kit.header_path("R"))
    corner = corners.get("wcs_cold", lib_header.nom_voltage)
    netlists = {cell: prepare(cell, build) for cell in (FLOP, GATE)}
    return path.Plan(corner, lib_header, 600.0, path.CLOCK_SLEW_PS, netlists, kit.model_path(corner.process))


def test_launch_clock_is_the_capture_clock_shifted_by_the_interval(plan):
    capture, launch, data, times = path.stimulus(plan, "rise", 70.0)
    ramp = 30.0 / 0.8
    # the capture clock crosses half swing at 350 and 950 ps: 100 ps plus the relaxed interval of 250 ps
    assert capture[1:3] == [(350 - ramp / 2, 0.0), (350 + ramp / 2, 0.63)]
    assert capture[-2:] == [(950 - ramp / 2, 0.0), (950 + ramp / 2, 0.63)]
    assert [moment for moment, _ in launch] == [0] + [moment - 70.0 for moment, _ in capture[1:]]
    assert [volts for _, volts in launch] == [volts for _, volts in capture]
    # the launch flop's data falls a quarter period after its first edge, so capture D rises
    assert data == [(0, 0.63), (430 - ramp / 2, 0.63), (430 + ramp / 2, 0.0)]
    assert times["before"] == pytest.approx(950 - ramp / 2 - 1)


def test_levels_follow_the_capture_edge():
    assert path.levels("rise") == {"launch_first": 1, "capture_out_start": 1, "capture_out_end": 0}
    assert path.levels("fall") == {"launch_first": 0, "capture_out_start": 0, "capture_out_end": 1}


def test_interval_outside_the_relaxed_span_fails(plan):
    for interval in (0.0, -1.0, plan.relaxed_interval + 0.5):
        with pytest.raises(ApcornerError, match="lies outside"):
            path.deck(plan, "rise", interval)


def test_steady_nodes_take_the_instance_and_net_names():
    nets = {"CLK": "gated", "D": "launched", "QN": "q"}
    assert path.rename("x1.N_M5_g", "xcapture", nets) == "xcapture.N_M5_g"
    assert path.rename("QN", "xcapture", nets) == "q"
    with pytest.raises(ApcornerError, match="neither internal nor a port"):
        path.rename("IQ", "xcapture", nets)


def state(method, levels, hold=()):
    return steady.State(method, tuple(levels), tuple(hold))


def test_start_holds_storage_nodes_and_starts_each_net_once():
    placed = [("xlaunch", FLOP, {"CLK": "lclk", "D": "d", "QN": "launched"}, {}),
              ("xcapture", FLOP, {"CLK": "gated", "D": "launched", "QN": "q"}, {})]
    states = {"xlaunch": state(steady.OPERATING_POINT, [("x1.N_M5_g", 0.63), ("x1.A", 0.1), ("QN", 0.0)],
                               [("x1.N_M5_g", 0.63)]),
              "xcapture": state(steady.OPERATING_POINT, [("x1.N_M5_g", 0.0), ("QN", 0.63)], [("x1.N_M5_g", 0.0)])}
    lines, uic = path.start_lines(states, placed)
    assert uic == ""
    assert lines.splitlines() == [".ic v(xlaunch.N_M5_g)=0.63", ".nodeset v(xlaunch.A)=0.1", ".nodeset v(launched)=0",
                                  ".ic v(xcapture.N_M5_g)=0", ".nodeset v(q)=0.63"]
    lines, uic = path.start_lines(states, placed, force_uic=True)
    assert uic == " uic"
    assert all(line.startswith(".ic ") for line in lines.splitlines())
    states["xcapture"] = state(steady.INITIAL_CONDITION, [("x1.N_M5_g", 0.0), ("QN", 0.63)])
    assert path.start_lines(states, placed)[1] == " uic"


def test_missing_or_garbled_measure_fails():
    with pytest.raises(ApcornerError, match="measure missing from the run: data_arrival"):
        path.figures({"clock_arrival": 2.35e-11}, ["clock_arrival", "data_arrival"], "deck")
    with pytest.raises(ApcornerError, match="not a number"):
        path.figures({"clock_arrival": math.nan}, ["clock_arrival"], "deck")
    assert path.figures({"clock_arrival": 2.35e-11, "final": 0.63}, ["clock_arrival", "final"], "deck") == {
        "clock_arrival": pytest.approx(23.5), "final": 0.63}


# the arrivals recomputed from the tables in the test

def interpolate(index_1, index_2, values, x, y):
    """Bilinear in each axis's cell that holds the point, extended straight past the ends, as STA reads a table."""
    def cell(index, value):
        lower = max(0, min(len(index) - 2, sum(1 for item in index if item <= value) - 1))
        return lower, (value - index[lower]) / (index[lower + 1] - index[lower])

    i, s = cell(index_1, x)
    j, t = cell(index_2, y)
    return ((1 - s) * (1 - t) * values[i][j] + s * (1 - t) * values[i + 1][j]
            + (1 - s) * t * values[i][j + 1] + s * t * values[i + 1][j + 1])


INDEX_1 = [5.0, 10.0, 20.0, 40.0]
INDEX_2 = [0.72, 1.44, 2.88]
VALUES = [[10.0, 12.0, 17.0], [11.0, 13.5, 19.0], [14.0, 16.5, 22.5], [20.0, 23.0, 30.0]]


@pytest.mark.parametrize("x, y, expected", [
    (5.0, 0.72, 10.0),
    (30.0, 1.08, (0.5 * 0.5 * 14.0 + 0.5 * 0.5 * 20.0 + 0.5 * 0.5 * 16.5 + 0.5 * 0.5 * 23.0)),
    (35.0, 2.52, (0.25 * 0.25 * 16.5 + 0.75 * 0.25 * 23.0 + 0.25 * 0.75 * 22.5 + 0.75 * 0.75 * 30.0)),
    (7.5, 0.36, (0.5 * 1.5 * 10.0 + 0.5 * 1.5 * 11.0 + 0.5 * -0.5 * 12.0 + 0.5 * -0.5 * 13.5)),
], ids=["grid", "off_grid", "last_interval", "under_the_first_load"])
def test_hand_interpolation(x, y, expected):
    assert interpolate(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)


def read_cells(library):
    parsed = parse_liberty(Path(library).read_text())
    return {str(cell.args[0]).strip('"'): cell for cell in parsed.get_groups("cell")}


def pin_group(cell, name):
    [found] = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == name]
    return found


def test_capture_clock_arrival_is_the_clock_gate_table_at_the_capture_pin(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    library = merged(tmp_path)
    found = read_cells(library)
    capacitance = float(pin_group(found[FLOP], "CLK")["rise_capacitance"])
    [timing] = [item for item in pin_group(found[GATE], "GCLK").get_groups("timing")
                if str(item["related_pin"]).strip('"') == "CLK"]
    [rise] = timing.get_groups("cell_rise")
    index_1 = [float(value) for value in rise.get_array("index_1")[0]]
    index_2 = [float(value) for value in rise.get_array("index_2")[0]]
    values = [[float(value) for value in row] for row in rise.get_array("values")]
    assert index_1[0] < path.CLOCK_SLEW_PS < index_1[-1] and path.CLOCK_SLEW_PS not in index_1
    by_hand = interpolate(index_1, index_2, values, path.CLOCK_SLEW_PS, capacitance)

    sta, _ = path.sta_paths(path.run_sta(library, 600, tmp_path / "sta"))
    assert abs(sta.clock_arrival - by_hand) <= 0.5
    assert not (tmp_path / "sta" / "timed_path.sdf").stat().st_size == 0


@pytest.mark.parametrize("edge", path.EDGES)
def test_data_arrival_is_the_launch_flop_table_at_the_capture_pin(tmp_path, edge):
    library = merged(tmp_path)
    found = read_cells(library)
    capacitance = float(pin_group(found[FLOP], "D")[f"{edge}_capacitance"])
    [timing] = [item for item in pin_group(found[FLOP], "QN").get_groups("timing")
                if str(item["related_pin"]).strip('"') == "CLK"]
    [group] = timing.get_groups(f"cell_{edge}")
    index_1 = [float(value) for value in group.get_array("index_1")[0]]
    index_2 = [float(value) for value in group.get_array("index_2")[0]]
    values = [[float(value) for value in row] for row in group.get_array("values")]
    by_hand = interpolate(index_1, index_2, values, path.CLOCK_SLEW_PS, capacitance)

    sta, _ = path.sta_paths(path.run_sta(library, 600, tmp_path / "sta"))
    assert abs(sta.data_arrival[edge] - by_hand) <= 0.5


@pytest.mark.parametrize("corner_name", ["tt", "wcs_cold"])
def test_sample_path_is_timed_with_no_warning_and_its_sdf_reads_back(tmp_path, corner_name):
    # a data edge is timed exactly where the sample holds the capture flop's setup table of that edge
    library = merged(tmp_path, corner_name)
    library_path, sdf = path.sta_paths(path.run_sta(library, 600, tmp_path / "sta"))
    path.sdf_agrees(library_path, sdf)
    left_out = liberty.read_left_out()
    for edge in path.EDGES:
        listed = (FLOP, corner_name, "D", "setup_rising", f"{edge}_constraint") in left_out
        assert library_path.timed(edge) is not listed, edge


def test_missing_library_fails(tmp_path):
    with pytest.raises(ApcornerError, match="path check input missing"):
        path.run_sta(tmp_path / "absent.lib", 600, tmp_path / "sta")


def test_sta_not_on_path_fails(tmp_path, monkeypatch):
    library = merged(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ApcornerError, match="not on PATH"):
        path.run_sta(library, 600, tmp_path / "sta")
    assert path.main([str(library), "-o", str(tmp_path / "out"), "--build", str(tmp_path / "build")]) == 2


def test_library_of_another_corner_fails(tmp_path):
    library = merged(tmp_path, "tt")
    assert path.main([str(library), "--corner", "wcs_cold", "-o", str(tmp_path / "out"),
                      "--build", str(tmp_path / "build")]) == 2


def test_unknown_corner_fails(tmp_path):
    library = merged(tmp_path)
    assert path.main([str(library), "--corner", "nokit", "-o", str(tmp_path / "out"),
                      "--build", str(tmp_path / "build")]) == 2


# one ngspice run of each kind

@pytest.mark.ngspice
def test_probe_passes_at_a_relaxed_interval_and_fails_short_of_the_launch_delay(plan, tmp_path):
    runner = spice.Runner(tmp_path / "build", kit.osdi_path(), workers=1)
    made = path.started(runner, plan, path.deck(plan, "rise", plan.relaxed_interval), "rise", force_uic=True)
    relaxed = path.figures(runner.run(made).values, made.measures, made.name)
    # launch clock to QN at wcs_cold is about 75 ps and the clock gate's delay about 24 ps
    assert 60 < relaxed["data_arrival"] < 90 and 15 < relaxed["clock_arrival"] < 35

    def probe(interval):
        probed = path.started(runner, plan, path.deck(plan, "rise", interval, relaxed), "rise", force_uic=True)
        from apcorner.measure import passtest
        return passtest.judge(probed, runner.run(probed))

    assert probe(150.0)
    assert not probe(40.0)
