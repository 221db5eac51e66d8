import pytest

from compare_samples import differences, largest_by_class

KEY_A = ("tt", "DFFHQNx1_ASAP7_75t_R", "CLK to D setup_rising rise_constraint", 5.0, 5.0)
KEY_B = ("tt", "DFFHQNx1_ASAP7_75t_R", "CLK to D setup_rising rise_constraint", 5.0, 10.0)


@pytest.mark.parametrize("step, flagged", [(0.2499, False), (0.25, True), (-0.2499, False), (-0.25, True)])
def test_a_difference_of_the_stop_is_flagged(step, flagged):
    rows, over = differences({KEY_A: 10.0 + step}, {KEY_A: 10.0})
    assert rows[0][0] == pytest.approx(step)
    assert bool(over) is flagged


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_the_largest_difference_comes_first_in_either_order(first, second):
    rows, over = differences({KEY_A: 1.0 + first, KEY_B: 2.0 + second}, {KEY_A: 1.0, KEY_B: 2.0})
    assert rows[0][1] == (KEY_A if abs(first) > abs(second) else KEY_B)
    assert [row[1] for row in over] == [rows[0][1]]


def test_points_of_one_side_only_are_not_compared():
    rows, _ = differences({KEY_A: 1.0, KEY_B: 9.0}, {KEY_A: 1.1})
    assert [row[1] for row in rows] == [KEY_A]
    with pytest.raises(ValueError, match="no constraint point"):
        differences({KEY_A: 1.0}, {KEY_B: 1.0})


KEY_HOLD = ("wcs_cold", "DFFHQNx1_ASAP7_75t_R", "CLK to D hold_rising fall_constraint", 5.0, 5.0)


@pytest.mark.parametrize("first, second", [(0.1, -0.2), (-0.2, 0.1)])
def test_largest_of_each_class_in_either_order(first, second):
    rows, _ = differences({KEY_A: 1.0 + first, KEY_B: 2.0 + second, KEY_HOLD: 3.05},
                          {KEY_A: 1.0, KEY_B: 2.0, KEY_HOLD: 3.0})
    found = largest_by_class(rows)
    assert found[("DFFHQNx1_ASAP7_75t_R", "setup_rising")][1] == (KEY_A if abs(first) > abs(second) else KEY_B)
    assert found[("DFFHQNx1_ASAP7_75t_R", "hold_rising")][0] == pytest.approx(0.05)


def test_label_without_a_timing_type_fails():
    key = ("tt", "X", "garbled", 5.0, None)
    rows, _ = differences({key: 1.0}, {key: 1.0})
    with pytest.raises(ValueError, match="no timing type"):
        largest_by_class(rows)
