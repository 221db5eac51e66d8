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


# constraint study
FLOP_SETUP = stepstudy.StudyPoint(CELL, "tt", "flop_setup", "D", "rise", 5.0, 5.0)
FLOP_PULSE = stepstudy.StudyPoint(CELL, "wcs_cold", "flop_pulse", "CLK", "rise", 5.0, None, 0)
# No class runs a staged search now; the comparison of a staged search is tested on the flop's high
# pulse staged from 1 ps to this fine step
FINE = 0.125


@pytest.fixture(autouse=True)
def staged_high_pulse(monkeypatch):
    monkeypatch.setitem(decks.PULSE_STEPS_PS, ("flop_pulse", "rise"), (decks.PROBE_STEP_PS, FINE))


def figures(points=(FLOP_SETUP, FLOP_PULSE), product=None, fine=None):
    """Each point converged at 0.03125 ps on 20 ps, with the product's value 20 ps unless product gives another;
    fine gives another value at the fine step."""
    product = product or {}
    fine = fine or {}
    found = {}
    for point in points:
        steps = {1.0: 20.3, 0.5: 20.1, 0.25: 20.05, 0.125: 20.01, 0.0625: 20.005, 0.03125: 20.0}
        steps[FINE] = fine.get(point, steps[FINE])
        found[point] = {"steps": steps, "reference": 20.0, "converged": True, "product": product.get(point, 20.0),
                        "timing_type": "setup_rising" if point.test == "flop_setup" else "min_pulse_width"}
    return found


def test_study_points_cover_both_cells_three_corners_and_both_extras():
    points = stepstudy.study_points()
    # DFFHQNx1: setup and hold, two edges, four slew pairs, and two pulses at two slews in two cases;
    # ICGx1: four setup and hold arcs, and two pulses at two slews
    assert len(points) == 3 * (2 * 2 * 4 + 2 * 2 * 2) + 3 * (4 * 2 * 4 + 2 * 2) + 2
    assert {point.corner for point in points} == {"tt", "wcs_cold", "bcf"}
    assert points[-2:] == [stepstudy.StudyPoint(CELL, "wcs_cold", "flop_setup", "D", "fall", 5.0, 160.0),
                           stepstudy.StudyPoint("ICGx1_ASAP7_75t_R", "tt", "gate_setup", "ENA", "rise", 20.0, 320.0)]
    pulses = [point for point in points if point.cell == CELL and point.test == "flop_pulse"]
    assert {point.case for point in pulses} == {0, 1}
    assert all(point.related is None for point in pulses)
    assert {(point.slew, point.related) for point in points if point.test == "gate_hold"} == {
        (5.0, 5.0), (5.0, 320.0), (320.0, 5.0), (320.0, 320.0)}


@pytest.mark.parametrize("difference, passed", [(0.1001, False), (-0.1001, False), (0.0999, True), (-0.0999, True)])
def test_product_steps_turn_just_past_a_tenth_of_a_picosecond(difference, passed):
    result = stepstudy.compare_constraints(figures(product={FLOP_SETUP: 20.0 + difference}))
    assert result["passed"] is passed
    assert result["worst"]["point"] == FLOP_SETUP
    assert result["worst"]["difference"] == pytest.approx(difference)


@pytest.mark.parametrize("staged, passed", [(0.0201, False), (-0.0201, False), (0.0199, True), (-0.0199, True)])
def test_staged_search_turns_just_past_two_hundredths(staged, passed):
    # the product's value sits on the reference, the whole search at the fine step is moved away from it
    result = stepstudy.compare_constraints(figures(fine={FLOP_PULSE: 20.0 - staged}))
    assert result["passed"] is passed
    assert result["worst_staged"]["point"] == FLOP_PULSE
    assert result["worst_staged"]["staged"] == pytest.approx(staged)
    assert result["rows"][0]["staged"] is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_picked_in_either_order(order):
    points = (FLOP_SETUP, FLOP_PULSE)[::order]
    result = stepstudy.compare_constraints(figures(points, product={FLOP_SETUP: 20.04, FLOP_PULSE: 19.93}))
    assert result["worst"]["point"] == FLOP_PULSE
    assert result["worst"]["difference"] == pytest.approx(-0.07)
    result = stepstudy.compare_constraints(figures(points, product={FLOP_SETUP: 20.08, FLOP_PULSE: 19.93}))
    assert result["worst"]["point"] == FLOP_SETUP


def test_unconverged_point_fails_the_study_and_is_named():
    found = figures()
    found[FLOP_SETUP]["steps"][0.0625] = 20.021
    found[FLOP_SETUP]["converged"] = False
    result = stepstudy.compare_constraints(found)
    assert result["passed"] is False
    assert [row["point"] for row in result["unconverged"]] == [FLOP_SETUP]
    lines = stepstudy.constraint_section(result)
    assert any("not converged (20.000 at the finest step)" in line for line in lines)
    assert any("1 point did not converge down to" in line for line in lines)


@pytest.mark.parametrize("last, word", [(20.021, True), (20.02, False)])
def test_word_on_convergence_that_does_not_fit_the_steps_is_an_error(last, word):
    found = figures()
    found[FLOP_SETUP]["steps"][0.0625] = last
    found[FLOP_SETUP]["converged"] = word
    with pytest.raises(ApcornerError, match="does not fit its word on convergence"):
        stepstudy.compare_constraints(found)


def test_missing_word_on_convergence_is_an_error():
    found = figures()
    del found[FLOP_PULSE]["converged"]
    with pytest.raises(ApcornerError, match="no word on whether"):
        stepstudy.compare_constraints(found)


def test_reference_that_is_not_the_finest_value_is_an_error():
    found = figures()
    found[FLOP_SETUP]["reference"] = 20.03
    with pytest.raises(ApcornerError, match="finest of two or more steps"):
        stepstudy.compare_constraints(found)


@pytest.mark.parametrize("key, value", [("product", None), ("reference", float("nan")), ("product", "20.0")])
def test_missing_or_garbled_figure_is_an_error(key, value):
    found = figures()
    found[FLOP_PULSE][key] = value
    with pytest.raises(ApcornerError):
        stepstudy.compare_constraints(found)


def test_pulse_without_a_whole_search_at_the_fine_step_is_an_error():
    found = figures()
    del found[FLOP_PULSE]["steps"][FINE]
    with pytest.raises(ApcornerError, match="no whole search"):
        stepstudy.compare_constraints(found)


def test_empty_study_is_an_error():
    with pytest.raises(ApcornerError, match="no figures"):
        stepstudy.compare_constraints({})


@pytest.mark.parametrize("moved, verdict", [(0.0999, "pass"), (0.1001, "fail")])
def test_constraint_section_gives_its_verdict(moved, verdict):
    found = figures(product={FLOP_PULSE: 20.0 + moved}, fine={FLOP_PULSE: 20.0 + moved})
    lines = stepstudy.constraint_section(stepstudy.compare_constraints(found))
    verdict_line = next(line for line in lines if line.startswith("The probe steps "))
    assert verdict_line.startswith(f"The probe steps {verdict}. The largest difference from the reference is CLK "
                                f"min_pulse_width rise_constraint D=0 of {CELL} at wcs_cold, 5 ps, +{moved:.3f} ps")
    assert lines[-3:] == ["|---|---|---|", "| flop_setup | 1 | 0.03125 |", "| flop_pulse | 1 | 0.03125 |"]
    assert f"| {CELL} | tt | D setup_rising rise_constraint | 5/5 ps | 1, 0.5, 0.25, 0.125, 0.0625, 0.03125 | 20.000 | 20.000 | " \
           f"+0.000 | |" in lines


class FakeBench:
    """A bench whose point passes from a limit that depends on the step setting only."""

    def __init__(self, limits, first=(0.0, 40.0)):
        self.limits = limits
        self.first = first
        self.asked = []
        self.cell = CELL

    def engine(self, step, fine_step):
        return (step, fine_step)

    def passes(self, point, engine, fine=False):
        setting = (engine[1], engine[1]) if fine else engine
        self.asked.append(setting)
        return lambda separation: separation >= self.limits[setting]

    def first_bracket(self, point, engine):
        return self.first

    def arc(self, point):
        return cells.kind(CELL).constraints[0]


def test_convergence_halves_until_a_halving_moves_no_more_than_two_hundredths():
    limits = {(1.0, 1.0): 20.5, (0.5, 0.5): 20.2, (0.25, 0.25): 20.07, (0.125, 0.125): 20.04,
              (0.0625, 0.0625): 20.025}
    values, converged = stepstudy.converge(FakeBench(limits), FLOP_SETUP)
    assert converged is True
    assert sorted(values, reverse=True) == [1.0, 0.5, 0.25, 0.125, 0.0625]
    assert values[0.0625] == pytest.approx(20.025, abs=stepstudy.STUDY_STOP_PS)
    assert values[0.0625] >= 20.025


def test_convergence_runs_the_fine_step_even_when_the_first_halving_moves_nothing():
    limits = {(1.0, 1.0): 20.0, (0.5, 0.5): 20.0, (0.25, 0.25): 20.0}
    values, converged = stepstudy.converge(FakeBench(limits), FLOP_SETUP)
    assert converged is True
    assert sorted(values) == [0.25, 0.5, 1.0]


def test_convergence_that_never_settles_runs_every_step_and_says_so():
    # each halving moves the limit by 0.03 ps, as DFFHQNx1's D=1 high pulse at bcf and 320 ps did
    limits = {(step, step): 20.0 + 0.03 * number for number, step in enumerate(stepstudy.REFERENCE_STEPS)}
    values, converged = stepstudy.converge(FakeBench(limits), FLOP_SETUP)
    assert converged is False
    assert sorted(values, reverse=True) == list(stepstudy.REFERENCE_STEPS)


def test_product_value_of_a_pulse_finishes_at_the_fine_step():
    # the coarse probe passes from 30 ps and the fine one from 30.6 ps, outside the coarse bracket
    limits = {(decks.PROBE_STEP_PS, FINE): 30.0, (FINE, FINE): 30.6}
    bench = FakeBench(limits)
    value = stepstudy.product_value(bench, FLOP_PULSE, 30.2)
    assert 30.6 <= value <= 30.6 + stepstudy.STUDY_STOP_PS
    assert bench.asked == [(decks.PROBE_STEP_PS, FINE), (FINE, FINE)]


def test_product_value_of_a_setup_runs_at_the_probe_step_only():
    bench = FakeBench({(decks.PROBE_STEP_PS, None): -12.34})
    value = stepstudy.product_value(bench, FLOP_SETUP, -12.0)
    assert -12.34 <= value <= -12.34 + stepstudy.STUDY_STOP_PS
    assert bench.asked == [(decks.PROBE_STEP_PS, None)]


GATE_HIGH = stepstudy.StudyPoint("ICGx1_ASAP7_75t_R", "bcf", "gate_pulse", "CLK", "rise", 5.0, None)
FLOP_LOW = stepstudy.StudyPoint(CELL, "tt", "flop_pulse", "CLK", "fall", 320.0, None, 1)


def test_product_value_of_an_unstaged_pulse_runs_whole_at_its_class_step():
    bench = FakeBench({(0.5, None): 9.91})
    value = stepstudy.product_value(bench, GATE_HIGH, 9.9)
    assert 9.91 <= value <= 9.91 + stepstudy.STUDY_STOP_PS
    assert bench.asked == [(0.5, None)]


def test_points_run_down_to_a_quarter_picosecond_or_their_fine_step():
    assert stepstudy.last_needed(FLOP_SETUP) == stepstudy.RUN_DOWN_TO_PS == 0.25
    assert stepstudy.last_needed(GATE_HIGH) == 0.25
    assert stepstudy.last_needed(FLOP_LOW) == 0.25
    assert stepstudy.last_needed(FLOP_PULSE) == FINE == 0.125


def test_unstaged_pulse_has_no_staged_figure_and_needs_no_fine_step():
    found = figures(points=(FLOP_SETUP, FLOP_PULSE, FLOP_LOW))
    del found[FLOP_LOW]["steps"][FINE]
    del found[FLOP_LOW]["steps"][0.0625]
    del found[FLOP_LOW]["steps"][0.03125]
    found[FLOP_LOW]["reference"] = found[FLOP_LOW]["steps"][0.25]
    found[FLOP_LOW]["product"] = found[FLOP_LOW]["steps"][0.25]
    found[FLOP_LOW]["converged"] = False
    rows = {row["point"]: row for row in stepstudy.compare_constraints(found)["rows"]}
    assert rows[FLOP_LOW]["staged"] is None
    assert rows[FLOP_PULSE]["staged"] == pytest.approx(20.0 - 20.01)
