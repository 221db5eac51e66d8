"""The pulse-width conditioning study: the window-shift comparison and the monotone sweep."""

import math

import pytest

from apcorner import pulsestudy, stepstudy
from apcorner.errors import ApcornerError

HIGH = stepstudy.StudyPoint(pulsestudy.CELL, "tt", "flop_pulse", "CLK", "rise", 5.0, None, 0)
LOW = stepstudy.StudyPoint(pulsestudy.CELL, "tt", "flop_pulse", "CLK", "fall", 5.0, None, 0)


def shifted(point, base, moves):
    """Values of every shift set of point, each label moved from base by its entry in moves (default 0)."""
    values = {}
    for shifts in pulsestudy.shift_sets(point.edge):
        label = pulsestudy.label_of(shifts)
        values[label] = base + moves.get(label, 0.0)
    return values


def test_shift_sets_of_each_pulse():
    assert [pulsestudy.label_of(shifts) for shifts in pulsestudy.shift_sets("rise")] == [
        "", "held -1 ps", "held +1 ps", "final -1 ps", "final +1 ps"]
    assert [pulsestudy.label_of(shifts) for shifts in pulsestudy.shift_sets("fall")] == [
        "", "final -1 ps", "final +1 ps"]


@pytest.mark.parametrize("move, passed", [(0.05, True), (-0.05, True), (0.0501, False), (-0.0501, False)])
def test_a_move_just_past_the_limit_fails(move, passed):
    found = pulsestudy.compare_shifts({HIGH: shifted(HIGH, 27.6, {"held +1 ps": move})})
    assert found["passed"] is passed
    assert found["worst"]["move"] == pytest.approx(move)


@pytest.mark.parametrize("order", [(HIGH, LOW), (LOW, HIGH)], ids=["high_first", "low_first"])
def test_the_worst_move_is_found_in_either_order(order):
    values = {HIGH: shifted(HIGH, 27.6, {"final -1 ps": 0.03}), LOW: shifted(LOW, 26.2, {"final +1 ps": -0.04})}
    found = pulsestudy.compare_shifts({point: values[point] for point in order})
    assert found["worst"]["point"] == LOW and found["worst"]["shift"] == "final +1 ps"
    assert found["worst"]["move"] == pytest.approx(-0.04)
    assert found["passed"]


def test_a_missing_shift_fails():
    values = shifted(HIGH, 27.6, {})
    del values["final +1 ps"]
    with pytest.raises(ApcornerError, match="missing or unknown"):
        pulsestudy.compare_shifts({HIGH: values})


def test_a_shift_a_low_pulse_lacks_fails():
    values = shifted(LOW, 26.2, {})
    values["held -1 ps"] = 26.2
    with pytest.raises(ApcornerError, match="missing or unknown"):
        pulsestudy.compare_shifts({LOW: values})


@pytest.mark.parametrize("garbled", [None, "27.6", math.nan, True])
def test_a_garbled_limit_fails(garbled):
    values = shifted(HIGH, 27.6, {})
    values["held -1 ps"] = garbled
    with pytest.raises(ApcornerError, match="not a number"):
        pulsestudy.compare_shifts({HIGH: values})


def test_no_points_fails():
    with pytest.raises(ApcornerError, match="no points"):
        pulsestudy.compare_shifts({})


def test_sweep_widths_straddle_the_limit():
    widths = pulsestudy.sweep_widths(27.61)
    assert len(widths) == 21
    assert widths[0] == pytest.approx(27.11) and widths[-1] == pytest.approx(28.11)
    assert widths[10] == pytest.approx(27.61)


def test_a_monotone_sweep():
    found = pulsestudy.monotone([1.0, 2.0, 3.0, 4.0], [False, False, True, True])
    assert found == {"first_pass": 3.0, "breaks": []}


def test_a_failing_width_past_the_first_pass_is_a_break():
    found = pulsestudy.monotone([1.0, 2.0, 3.0, 4.0, 5.0], [False, True, False, True, False])
    assert found == {"first_pass": 2.0, "breaks": [3.0, 5.0]}


@pytest.mark.parametrize("verdicts", [[True, True, True], [False, False, False]], ids=["all_pass", "all_fail"])
def test_a_sweep_that_does_not_cross_the_limit_fails(verdicts):
    with pytest.raises(ApcornerError, match="does not cross the limit"):
        pulsestudy.monotone([1.0, 2.0, 3.0], verdicts)


@pytest.mark.parametrize("widths, verdicts, message", [
    ([1.0, 2.0, 3.0], [False, True], "verdicts"),
    ([], [], "verdicts"),
    ([1.0, 2.0, 3.0], [False, None, True], "not a pass or a fail"),
    ([1.0, 3.0, 2.0], [False, True, True], "do not rise"),
    ([1.0, 2.0, 2.0], [False, True, True], "do not rise"),
], ids=["short", "empty", "garbled", "unsorted", "repeated"])
def test_a_missing_or_garbled_sweep_fails(widths, verdicts, message):
    with pytest.raises(ApcornerError, match=message):
        pulsestudy.monotone(widths, verdicts)
