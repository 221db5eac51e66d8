"""The Liberty writer and merge, read back with liberty-parser."""

import dataclasses

import numpy
import pytest
from liberty.parser import parse_liberty

from apcorner import cells, liberty, store
from apcorner.errors import ApcornerError
from conftest import CELL, write_fake_icg_record, write_fake_record

SECOND_CELL = "DFFHQNx3_ASAP7_75t_L"
GATE = "ICGx1_ASAP7_75t_R"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def text(value):
    return str(value).strip('"')


def render(tmp_path, corner_name, cell=CELL, change=None, left_out=""):
    """A fake record written as Liberty, with its own list of left-out tables (none unless given)."""
    build = tmp_path / "build"
    record = write_fake_record(build, cell, corner_name)
    if change:
        change(record)
        store.write(build, corner_name, cell, record)
    listed = tmp_path / "left_out.toml"
    listed.write_text(left_out)
    target = liberty.write_cell(cell, corner_name, build, tmp_path / "lib", listed)
    return record, target


def parsed_cell(library):
    cells = library.get_groups("cell")
    assert [text(cell.args[0]) for cell in cells] == [CELL]
    return cells[0]


def pin(cell, name):
    pins = cell.get_groups("pin", name)
    assert len(pins) == 1
    return pins[0]


def arc_table(cell, name):
    group = pin(cell, "QN").get_groups("timing")[0].get_groups(name)[0]
    return group, group.get_array("values")


@pytest.fixture
def tt(tmp_path):
    record, target = render(tmp_path, "tt")
    return record, parse_liberty(target.read_text())


# Library conditions

@pytest.mark.parametrize("corner_name, process, voltage, temperature, conditions_name", [
    ("tt", "TT", 0.7, 25.0, "PVT_0P70V_25C_TT"),
    ("wcs_cold", "SS", 0.63, -40.0, "PVT_0P63V_M40C_SS"),
    ("kit_ss", "SS", 0.63, 100.0, "PVT_0P63V_100C_SS"),
    ("kit_ff", "FF", 0.77, 0.0, "PVT_0P77V_0C_FF"),
])
def test_library_conditions(tmp_path, corner_name, process, voltage, temperature, conditions_name):
    _, target = render(tmp_path, corner_name)
    library = parse_liberty(target.read_text())
    operating = library.get_groups("operating_conditions")
    assert len(operating) == 1
    assert text(operating[0].args[0]).rsplit("_", 1)[1] == process

    assert library.args == [f"apcorner_{corner_name}_{CELL}"]
    assert library["nom_voltage"] == pytest.approx(voltage)
    assert library["nom_temperature"] == pytest.approx(temperature)

    operating = library.get_groups("operating_conditions")
    assert len(operating) == 1
    assert [text(arg) for arg in operating[0].args] == [conditions_name]
    assert operating[0]["voltage"] == pytest.approx(voltage)
    assert operating[0]["temperature"] == pytest.approx(temperature)
    assert text(library["default_operating_conditions"]) == conditions_name

    supplies = {text(name): level for name, level in library.get_attributes("voltage_map")}
    assert supplies == {"VDD": pytest.approx(voltage), "VSS": 0}


# Cell groups and pins

def test_power_and_ground_pins(tt):
    cell = parsed_cell(tt[1])
    kinds = {text(group.args[0]): text(group["pg_type"]) for group in cell.get_groups("pg_pin")}
    assert kinds == {"VDD": "primary_power", "VSS": "primary_ground"}
    for name in ("CLK", "D", "QN"):
        assert text(pin(cell, name)["related_power_pin"]) == "VDD"
        assert text(pin(cell, name)["related_ground_pin"]) == "VSS"


def test_flop_group_and_output_function(tt):
    cell = parsed_cell(tt[1])
    flops = cell.get_groups("ff")
    assert len(flops) == 1
    assert [text(arg) for arg in flops[0].args] == ["IQ", "IQN"]
    assert text(flops[0]["clocked_on"]) == "CLK"
    assert text(flops[0]["next_state"]) == "D"

    assert text(pin(cell, "QN")["function"]) == "IQN"
    assert text(pin(cell, "QN")["direction"]) == "output"
    assert text(pin(cell, "CLK")["clock"]) == "true"
    assert pin(cell, "D").get("clock") is None


def test_clock_to_output_arc(tt):
    cell = parsed_cell(tt[1])
    timings = pin(cell, "QN").get_groups("timing")
    assert len(timings) == 1
    assert text(timings[0]["timing_type"]) == "rising_edge"
    assert text(timings[0]["timing_sense"]) == "non_unate"
    assert text(timings[0]["related_pin"]) == "CLK"
    assert all(timings[0].get_groups(name) for name in TABLES)
    assert [text(group["timing_type"]) for group in pin(cell, "CLK").get_groups("timing")] == ["min_pulse_width"]
    assert [text(group["timing_type"]) for group in pin(cell, "D").get_groups("timing")] == ["setup_rising",
                                                                                          "hold_rising"]


def test_pin_capacitance_is_the_larger_edge(tmp_path):
    # D gets the larger fall so that a writer taking the rise value every time is caught
    def fall_larger(record):
        record["capacitance"]["D"] = {"rise": 0.48, "fall": 0.53}

    record, target = render(tmp_path, "tt", change=fall_larger)
    cell = parsed_cell(parse_liberty(target.read_text()))
    for name in ("CLK", "D"):
        measured = record["capacitance"][name]
        assert pin(cell, name)["capacitance"] == pytest.approx(max(measured["rise"], measured["fall"]))
        assert pin(cell, name)["rise_capacitance"] == pytest.approx(measured["rise"])
        assert pin(cell, name)["fall_capacitance"] == pytest.approx(measured["fall"])
    assert pin(cell, "D")["capacitance"] == pytest.approx(0.53)
    assert pin(cell, "QN").get("capacitance") is None


# Delay tables

@pytest.mark.parametrize("name", TABLES)
def test_table_matches_record(tt, name):
    record, library = tt
    arc = record["arcs"][0]
    group, values = arc_table(parsed_cell(library), name)

    assert [text(arg) for arg in group.args] == ["delay_template_7x7"]
    assert list(group.get_array("index_1")[0]) == pytest.approx(arc["index_1"])
    assert list(group.get_array("index_2")[0]) == pytest.approx(arc["index_2"])
    assert values.shape == (len(arc["index_1"]), len(arc["index_2"]))
    assert numpy.allclose(values, arc["tables"][name])


def test_table_point_keeps_rows_edges_and_orientation(tt):
    record, library = tt
    stored = record["arcs"][0]["tables"]
    cell = parsed_cell(library)
    _, fall = arc_table(cell, "cell_fall")
    _, rise = arc_table(cell, "cell_rise")

    # The point must be asymmetric, or a transposed table would still match
    assert stored["cell_fall"][2][5] != stored["cell_fall"][5][2]

    assert fall[2][5] == pytest.approx(stored["cell_fall"][2][5])
    assert fall[5][2] == pytest.approx(stored["cell_fall"][5][2])
    assert fall.T[2][5] != pytest.approx(stored["cell_fall"][2][5])
    assert rise[2][5] == pytest.approx(stored["cell_rise"][2][5])
    assert rise[2][5] != pytest.approx(fall[2][5])


# Constraint tables

def timing_group(cell, pin_name, timing_type):
    groups = [group for group in pin(cell, pin_name).get_groups("timing")
              if text(group["timing_type"]) == timing_type]
    assert len(groups) == 1
    return groups[0]


def stored_table(record, timing_type, name):
    found = [item for item in record["constraints"]["tables"]
             if item["timing_type"] == timing_type and item["table"] == name]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("name", ["rise_constraint", "fall_constraint"])
def test_setup_and_hold_tables_match_record(tt, timing_type, name):
    record, library = tt
    group = timing_group(parsed_cell(library), "D", timing_type)
    assert text(group["related_pin"]) == "CLK"
    assert group.get("timing_sense") is None
    table = group.get_groups(name)[0]
    stored = stored_table(record, timing_type, name)

    assert [text(arg) for arg in table.args] == ["constraint_template_7x7"]
    assert list(table.get_array("index_1")[0]) == pytest.approx(stored["index_1"])
    assert list(table.get_array("index_2")[0]) == pytest.approx(stored["index_2"])
    values = table.get_array("values")
    assert values.shape == (7, 7)
    assert numpy.allclose(values, stored["values"])

    # rows are the constrained pin's slew: an asymmetric point catches a transposed table
    assert stored["values"][1][4] != pytest.approx(stored["values"][4][1])
    assert values[1][4] == pytest.approx(stored["values"][1][4])


@pytest.mark.parametrize("name", ["rise_constraint", "fall_constraint"])
def test_pulse_width_tables_match_record(tt, name):
    record, library = tt
    group = timing_group(parsed_cell(library), "CLK", "min_pulse_width")
    assert text(group["related_pin"]) == "CLK"
    table = group.get_groups(name)[0]
    stored = stored_table(record, "min_pulse_width", name)

    assert [text(arg) for arg in table.args] == ["mpw_constraint_template_7x7"]
    assert table.get("index_2") is None
    assert list(table.get_array("values")[0]) == pytest.approx(stored["values"])


def test_refined_constraint_grids_get_their_own_templates(tmp_path):
    def refine(record):
        for item in record["constraints"]["tables"]:
            if item["timing_type"] == "setup_rising" and item["table"] == "fall_constraint":
                item["index_2"] = item["index_2"][:6] + [226.274] + item["index_2"][6:]
                item["values"] = [row[:6] + [row[5] + 0.5] + row[6:] for row in item["values"]]
            if item["timing_type"] == "min_pulse_width" and item["table"] == "rise_constraint":
                item["index_1"] = item["index_1"][:4] + [56.5685] + item["index_1"][4:]
                item["values"] = item["values"][:4] + [item["values"][3] + 0.1] + item["values"][4:]

    record, target = render(tmp_path, "tt", change=refine)
    library = parse_liberty(target.read_text())
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cell = parsed_cell(library)

    setup_fall = timing_group(cell, "D", "setup_rising").get_groups("fall_constraint")[0]
    setup_rise = timing_group(cell, "D", "setup_rising").get_groups("rise_constraint")[0]
    pulse_high = timing_group(cell, "CLK", "min_pulse_width").get_groups("rise_constraint")[0]
    two_axis, one_axis = text(setup_fall.args[0]), text(pulse_high.args[0])
    assert two_axis.startswith("constraint_template_7x8_")
    assert one_axis.startswith("mpw_constraint_template_8_")
    assert text(setup_rise.args[0]) == "constraint_template_7x7"
    assert list(templates[two_axis].get_array("index_2")[0]) == pytest.approx(
        stored_table(record, "setup_rising", "fall_constraint")["index_2"])
    assert text(templates[one_axis]["variable_1"]) == "constrained_pin_transition"
    assert templates[one_axis].get("variable_2") is None
    assert templates[one_axis].get("index_2") is None
    assert setup_fall.get_array("values").shape == (7, 8)


def test_window_not_positive_keeps_the_cell_out(tmp_path):
    def negative(record):
        record["constraints"]["windows"]["failed"] = [{
            "pin": "D", "related_pin": "CLK", "edge": "fall", "constrained_slew": 20.0, "related_slew": 160.0,
            "setup": -12.5, "hold": 12.25, "sum": -0.25}]

    with pytest.raises(ApcornerError, match=r"D fall at 20/160 ps: setup -12.5 \+ hold 12.25 = -0.25 ps"):
        render(tmp_path, "tt", change=negative)
    assert not (tmp_path / "lib" / "tt" / f"{CELL}.lib").exists()


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("constraints"), "no constraint tables"),
    (lambda record: record["constraints"].pop("windows"), "no setup and hold window check"),
    (lambda record: record["constraints"]["tables"].pop(0), "setup_rising of D lacks rise_constraint"),
    (lambda record: record["constraints"]["tables"].__setitem__(
        slice(0, 4), []), "no stored tables for D CLK hold_rising, D CLK setup_rising"),
])
def test_constraint_results_missing_a_part_fail(tmp_path, change, message):
    with pytest.raises(ApcornerError, match=message):
        render(tmp_path, "tt", change=change)


# Merge

def test_merge_of_one_cell(tmp_path):
    _, target = render(tmp_path, "tt")
    merged = liberty.merge("tt", [target], tmp_path / "merged" / "asap7_tt.lib")
    library = parse_liberty(merged.read_text())

    assert library.args == ["apcorner_asap7_tt"]
    parsed_cell(library)
    assert [text(group.args[0]) for group in library.get_groups("lu_table_template")] == [
        "constraint_template_7x7", "delay_template_7x7", "mpw_constraint_template_7x7"]
    assert library["nom_voltage"] == pytest.approx(0.7)
    assert [text(group.args[0]) for group in library.get_groups("operating_conditions")] == ["PVT_0P70V_25C_TT"]


def test_merge_of_two_cells_keeps_each_once(tmp_path):
    _, first = render(tmp_path, "tt")
    _, second = render(tmp_path, "tt", cell=SECOND_CELL)
    merged = liberty.merge("tt", [second, first], tmp_path / "merged" / "asap7_tt.lib")
    library = parse_liberty(merged.read_text())

    assert [text(cell.args[0]) for cell in library.get_groups("cell")] == [CELL, SECOND_CELL]
    assert len(library.get_groups("lu_table_template")) == 3


def test_merge_of_two_corners_fails(tmp_path):
    _, typical = render(tmp_path, "tt")
    _, cold = render(tmp_path, "wcs_cold")
    target = tmp_path / "merged" / "asap7_tt.lib"

    with pytest.raises(ApcornerError, match="written at wcs_cold, not at tt"):
        liberty.merge("tt", [typical, cold], target)
    assert not target.exists()


def test_merge_of_different_headers_fails(tmp_path):
    _, typical = render(tmp_path, "tt")
    other = typical.with_name("other.lib")
    text = typical.read_text()
    assert text.count("slew_derate_from_library : 1;") == 1
    other.write_text(text.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"))
    target = tmp_path / "merged" / "asap7_tt.lib"

    with pytest.raises(ApcornerError, match="different headers"):
        liberty.merge("tt", [typical, other], target)
    assert not target.exists()


def test_merge_refuses_libraries_of_another_corner(tmp_path):
    _, typical = render(tmp_path, "tt")
    target = tmp_path / "merged" / "asap7_wcs_cold.lib"

    with pytest.raises(ApcornerError, match="written at tt, not at wcs_cold"):
        liberty.merge("wcs_cold", [typical], target)
    assert not target.exists()


# Latch

def latch_record(record):
    first = record["arcs"][0]
    record["arcs"] = [
        {**first, "pin": "Q", "timing_type": "rising_edge", "timing_sense": "non_unate"},
        {**first, "related_pin": "D", "pin": "Q", "timing_type": "combinational", "timing_sense": "positive_unate",
         "tables": {name: [[value + 1000 for value in row] for row in rows] for name, rows in first["tables"].items()}},
    ]
    record["constraints"] = None


def test_latch_group_and_its_two_arcs(tmp_path):
    record, target = render(tmp_path, "tt", cell="DHLx2_ASAP7_75t_R", change=latch_record)
    library = parse_liberty(target.read_text())
    cell = library.get_groups("cell")[0]
    assert cell.get_groups("ff") == []
    latch = cell.get_groups("latch")[0]
    assert [text(arg) for arg in latch.args] == ["IQ", "IQN"]
    assert (text(latch["enable"]), text(latch["data_in"])) == ("CLK", "D")
    assert text(pin(cell, "Q")["function"]) == "IQ"

    timings = {text(group["related_pin"]): group for group in pin(cell, "Q").get_groups("timing")}
    assert sorted(timings) == ["CLK", "D"]
    assert (text(timings["D"]["timing_type"]), text(timings["D"]["timing_sense"])) == ("combinational",
                                                                                        "positive_unate")
    assert (text(timings["CLK"]["timing_type"]), text(timings["CLK"]["timing_sense"])) == ("rising_edge",
                                                                                           "non_unate")
    through = timings["D"].get_groups("cell_rise")[0].get_array("values")
    assert numpy.allclose(through, record["arcs"][1]["tables"]["cell_rise"])
    assert pin(cell, "D").get_groups("timing") == []
    assert pin(cell, "CLK").get_groups("timing") == []


# Clock gate

def render_gate(tmp_path, rows=None, monkeypatch=None):
    if rows is not None:
        table = {**cells.CLOCK_GATE.statetable, "rows": rows}
        monkeypatch.setitem(cells.KINDS, GATE, dataclasses.replace(cells.CLOCK_GATE, statetable=table))
    build = tmp_path / "build"
    record = write_fake_icg_record(build, "tt")
    return record, liberty.write_cell(GATE, "tt", build, tmp_path / "lib")


def table_rows(statetable):
    return [row.strip() for row in text(statetable["table"]).replace("\\\n", "").split(",")]


def test_clock_gate_statetable_and_attributes(tmp_path):
    record, target = render_gate(tmp_path)
    library = parse_liberty(target.read_text())
    [cell] = library.get_groups("cell")
    assert text(cell.args[0]) == GATE
    assert text(cell["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"
    assert cell.get_groups("ff") == [] and cell.get_groups("latch") == []

    [statetable] = cell.get_groups("statetable")
    assert [text(arg) for arg in statetable.args] == ["CLK ENA SE", "IQ"]
    assert table_rows(statetable) == ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H",
                                      "H - - : - : N"]

    internal = pin(cell, "IQ")
    assert (text(internal["direction"]), text(internal["internal_node"])) == ("internal", "IQ")
    assert internal.get("capacitance") is None
    assert internal.get_groups("timing") == []

    gated = pin(cell, "GCLK")
    assert text(gated["state_function"]) == "CLK & IQ"
    assert gated.get("function") is None
    roles = {"CLK": "clock_gate_clock_pin", "ENA": "clock_gate_enable_pin", "SE": "clock_gate_test_pin",
             "GCLK": "clock_gate_out_pin"}
    for name, role in roles.items():
        assert text(pin(cell, name)[role]) == "true"
        assert [other for other in roles.values() if other != role and pin(cell, name).get(other)] == []
    assert text(pin(cell, "CLK")["clock"]) == "true"
    assert pin(cell, "ENA").get("clock") is None

    for name in ("CLK", "ENA", "SE"):
        assert pin(cell, name)["capacitance"] == pytest.approx(max(record["capacitance"][name].values()))
    [arc] = gated.get_groups("timing")
    assert (text(arc["related_pin"]), text(arc["timing_type"]), text(arc["timing_sense"])) == (
        "CLK", "combinational", "positive_unate")
    for name in ("ENA", "SE"):
        assert [text(group["timing_type"]) for group in pin(cell, name).get_groups("timing")] == ["setup_rising",
                                                                                             "hold_rising"]
    assert [text(group["timing_type"]) for group in pin(cell, "CLK").get_groups("timing")] == ["min_pulse_width"]


ROWS = cells.CLOCK_GATE.statetable["rows"]


@pytest.mark.parametrize("rows, message", [
    (ROWS[:2] + (("L H Q", "-", "H"),) + ROWS[3:], r"row 3 \(L H Q : - : H\): input token Q of SE"),
    (ROWS[:2] + (("L H", "-", "H"),) + ROWS[3:], r"row 3 \(L H : - : H\) has 2 input tokens for 3 pins"),
    (ROWS[:4] + (("H - -", "-", "R"),), r"row 5 \(H - - : - : R\): next-state token R of IQ"),
    (ROWS[:4] + (("H - -", "N"),), r"row 5 \(H - - : N\) has 2 colon fields, not 3"),
], ids=["token", "count", "next-state", "colon-field"])
def test_garbled_statetable_row_fails(tmp_path, monkeypatch, rows, message):
    with pytest.raises(ApcornerError, match=rf"^{GATE}: statetable {message}"):
        render_gate(tmp_path, rows, monkeypatch)
    assert not (tmp_path / "lib" / "tt" / f"{GATE}.lib").exists()


def test_statetable_missing_a_vector_fails(tmp_path, monkeypatch):
    with pytest.raises(ApcornerError, match=rf"^{GATE}: no statetable row covers CLK=L ENA=H SE=L IQ=L$"):
        render_gate(tmp_path, ROWS[:2] + ROWS[3:], monkeypatch)
    assert not (tmp_path / "lib" / "tt" / f"{GATE}.lib").exists()


def test_statetable_covering_a_vector_twice_fails(tmp_path, monkeypatch):
    with pytest.raises(ApcornerError, match=rf"^{GATE}: statetable rows 2 and 6 both cover CLK=L ENA=L SE=H IQ=L$"):
        render_gate(tmp_path, ROWS + (("L - H", "-", "H"),), monkeypatch)
    assert not (tmp_path / "lib" / "tt" / f"{GATE}.lib").exists()
