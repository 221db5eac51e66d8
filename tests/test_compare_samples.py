import pytest

from compare_samples import differences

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
