"""Step study comparison on made-up figures, without ngspice."""

import pytest

from apcorner import cells, corners, decks, kit, stepstudy
from apcorner.errors import ApcornerError
from apcorner.measure import delay
from conftest import CELL

POINTS = (("tt", 5.0, 0.72), ("wcs_cold", 320.0, 46.08))
TABLES = ("cell_rise", "fall_transition")


def study(moves, points=POINTS, tables=TABLES):
    """Every figure 30 ps at 0.5 ps and at 1 ps, except the moves {(point, table): change} at 1 ps."""
    figures = {step: {point: {table: 30.0 for table in tables} for point in points} for step in (0.5, 1.0)}
    for (point, table), change in moves.items():
        figures[1.0][point][table] += change
    return figures


# worst change
@pytest.mark.parametrize("points, tables", [(POINTS, TABLES), (POINTS[::-1], TABLES[::-1])])
def test_worst_change_is_picked_in_either_order(points, tables):
    moves = {
        (POINTS[0], "cell_rise"): 0.02,
        (POINTS[0], "fall_transition"): -0.05,
        (POINTS[1], "cell_rise"): 0.03,
        (POINTS[1], "fall_transition"): -0.07,
    }
    result = stepstudy.compare(study(moves, points, tables), chosen=1.0)
    worst = result["chosen"]
    assert (worst["corner"], worst["slew"], worst["load"]) == POINTS[1]
    assert worst["table"] == "fall_transition"
    assert worst["change"] == pytest.approx(0.07)
    assert [row["step"] for row in result["rows"]] == [1.0]


# verdict at the limit
@pytest.mark.parametrize("change, passed", [(0.1001, False), (0.0999, True)])
def test_verdict_turns_at_a_tenth_of_a_picosecond(change, passed):
    result = stepstudy.compare(study({(POINTS[1], "cell_rise"): change}), chosen=1.0)
    assert result["passed"] is passed


# missing figure
@pytest.mark.parametrize("step", [0.5, 1.0])
def test_point_run_at_one_step_only_is_an_error(step):
    figures = study({})
    del figures[step][POINTS[0]]
    with pytest.raises(ApcornerError, match="not run at both"):
        stepstudy.compare(figures, chosen=1.0)


# deck
def test_chosen_step_gives_the_sim_deck(lib_header):
    corner = corners.get("tt", lib_header.nom_voltage)
    arc = cells.kind(CELL).delay_arcs[0]
    tables = delay.ArcTables(None, CELL, kit.ports(CELL), arc, corner, lib_header, "netlist.sp", "7nm_TT.pm")
    assert stepstudy.step_deck(tables, 40.0, 5.76, decks.MAXSTEP_PS).text == tables.deck(40.0, 5.76).text
    assert " 0.25p STEADY_UIC" in stepstudy.step_deck(tables, 40.0, 5.76, 0.25).text


# constraint section
@pytest.mark.parametrize("change, verdict", [(0.0999, "pass"), (0.1001, "fail")])
def test_constraint_section_gives_its_verdict(change, verdict):
    point = ("wcs_cold", 5.0, 5.0)
    table = "min_pulse_width rise_constraint D=0"
    figures = {step: {point: {table: 45.0, "setup_rising rise_constraint": 14.2}} for step in (0.5, 1.0)}
    figures[1.0][point][table] += change
    lines = stepstudy.constraint_section(stepstudy.compare(figures, chosen=1.0))
    assert lines[-1].startswith(f"At the chosen largest step of 1 ps the constraint probes {verdict}, ")
    assert f"({table} at 5/5 ps at wcs_cold moves by {change:.3f} ps)" in lines[-1]


def test_constraint_probes_take_the_step(lib_header):
    corner = corners.get("tt", lib_header.nom_voltage)
    setup = next(arc for arc in cells.kind(CELL).constraints if arc.test == "flop_setup")
    relaxed = {"delay": 48.0, "reach": 57.5}
    made = [decks.constraint_deck(CELL, kit.ports(CELL), setup, "rise", 5.0, 5.0, 10.0, relaxed, corner, lib_header,
                                  "netlist.sp", "7nm_TT.pm", 0.72, maxstep=step) for step in (decks.PROBE_STEP_PS, 0.5)]
    assert made[0].text == decks.constraint_deck(CELL, kit.ports(CELL), setup, "rise", 5.0, 5.0, 10.0, relaxed,
                                                 corner, lib_header, "netlist.sp", "7nm_TT.pm", 0.72).text
    assert " 0.5p STEADY_UIC" in made[1].text


# probe step rule
RULE_POINTS = (("DFFHQNx1_ASAP7_75t_R", "tt", 320.0, 5.0), ("ICGx1_ASAP7_75t_R", "wcs_cold", 320.0, None))
RULE_TABLES = ("D hold_rising rise_constraint", "CLK min_pulse_width rise_constraint")


def rule_study(moves, points=RULE_POINTS, tables=RULE_TABLES):
    """Every figure 20 ps with the rule and at the floor, except the moves {(point, table): change} at the floor."""
    figures = {half: {point: {table: 20.0 for table in tables} for point in points} for half in ("rule", "floor")}
    for (point, table), change in moves.items():
        figures["floor"][point][table] += change
    return figures


@pytest.mark.parametrize("points, tables", [(RULE_POINTS, RULE_TABLES), (RULE_POINTS[::-1], RULE_TABLES[::-1])])
def test_rule_worst_change_is_picked_in_either_order(points, tables):
    moves = {
        (RULE_POINTS[0], RULE_TABLES[0]): -0.04,
        (RULE_POINTS[0], RULE_TABLES[1]): 0.06,
        (RULE_POINTS[1], RULE_TABLES[0]): 0.05,
        (RULE_POINTS[1], RULE_TABLES[1]): -0.08,
    }
    result = stepstudy.compare_rule(rule_study(moves, points, tables))
    rows = {(row["cell"], row["corner"]): row for row in result["rows"]}
    assert set(rows) == {point[:2] for point in RULE_POINTS}
    assert rows[RULE_POINTS[0][:2]]["table"] == RULE_TABLES[1]
    assert rows[RULE_POINTS[0][:2]]["change"] == pytest.approx(0.06)
    worst = result["worst"]
    assert (worst["cell"], worst["corner"], worst["slew"], worst["related"]) == RULE_POINTS[1]
    assert worst["table"] == RULE_TABLES[1]
    assert worst["change"] == pytest.approx(0.08)
    assert (worst["rule"], worst["floor"]) == pytest.approx((20.0, 19.92))


@pytest.mark.parametrize("half", ["rule", "floor"])
def test_rule_point_missing_from_a_half_is_an_error(half):
    figures = rule_study({})
    del figures[half][RULE_POINTS[1]]
    with pytest.raises(ApcornerError, match="not run both"):
        stepstudy.compare_rule(figures)


@pytest.mark.parametrize("half", ["rule", "floor"])
def test_rule_table_missing_from_a_half_is_an_error(half):
    figures = rule_study({})
    del figures[half][RULE_POINTS[0]][RULE_TABLES[1]]
    with pytest.raises(ApcornerError, match="tables differ"):
        stepstudy.compare_rule(figures)


def test_rule_half_without_figures_is_an_error():
    figures = rule_study({})
    figures["floor"] = {}
    with pytest.raises(ApcornerError, match="both with the rule and at the floor"):
        stepstudy.compare_rule(figures)


@pytest.mark.parametrize("change, verdict", [(0.0999, "passes"), (0.1001, "fails")])
def test_rule_verdict_turns_just_past_a_tenth_of_a_picosecond(change, verdict):
    result = stepstudy.compare_rule(rule_study({(RULE_POINTS[1], RULE_TABLES[1]): change}))
    assert result["passed"] is (verdict == "passes")
    steps = {"rule": {"point": 4.0}, "floor": {"point": 1.0}}
    lines = stepstudy.rule_section(result, steps)
    plural = {"passes": "pass", "fails": "fail"}[verdict]
    assert lines[-1].startswith(f"The probe step rule and floor {plural}, because running every probe at 1 ps ")
    assert f"of ICGx1_ASAP7_75t_R at wcs_cold moves by {change:.3f} ps)" in lines[-1]
    assert "| ICGx1_ASAP7_75t_R | wcs_cold | " in "\n".join(lines)


def test_constraint_section_names_the_points_at_the_rule_step():
    note, blank = stepstudy.rule_note()
    assert blank == ""
    assert "the probes at 160 and 320 ps slews ran at the rule's step of 2 and 4 ps" in note
    assert ("setup fall at 320/320 ps, hold fall at 5/320 ps and pulse fall at 320/320 ps ran at 4 ps at every step "
            "of the table, relaxed probes included") in note
    assert "The probes of hold rise at 320/5 ps ran at 4 ps at every step of the table, but their relaxed" in note
    assert "Only setup rise at 5/5 ps and pulse rise at 5/5 ps compare" in note
