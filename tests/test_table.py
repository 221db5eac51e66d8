import math

import pytest

from apcorner import table
from apcorner.errors import ApcornerError

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
# nine different values with a cross term, so no plane fits them
VALUES = [
    [1.0, 4.0, 9.0],
    [3.0, 7.0, 15.0],
    [8.0, 13.0, 30.0],
]


def corners_formula(low_low, high_low, low_high, high_high, u, w):
    return (1 - u) * (1 - w) * low_low + u * (1 - w) * high_low + (1 - u) * w * low_high + u * w * high_high


@pytest.mark.parametrize("x, y, expected", [
    # first interval of both axes: u = 0.5, w = 0.2
    (1.5, 12.0, corners_formula(1.0, 3.0, 4.0, 7.0, 0.5, 0.2)),
    # last interval of both axes: u = 0.5, w = 2/3
    (3.0, 40.0, corners_formula(7.0, 13.0, 15.0, 30.0, 0.5, 2 / 3)),
    # first interval of index_1, last of index_2: u = 0.25, w = 0.5
    (1.25, 35.0, corners_formula(4.0, 7.0, 9.0, 15.0, 0.25, 0.5)),
    (2.0, 20.0, 7.0),
    (4.0, 10.0, 8.0),
])
def test_bilinear(x, y, expected):
    assert table.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, expected", [
    (1.5, 5.0 + 0.5 * (9.0 - 5.0)),
    (3.0, 9.0 + 0.5 * (2.0 - 9.0)),
    (2.0, 9.0),
])
def test_linear(x, expected):
    assert table.linear(INDEX_1, [5.0, 9.0, 2.0], x) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index", [[1.0, 2.0, 2.0], [1.0, 4.0, 2.0]])
def test_non_increasing_index_fails(index):
    with pytest.raises(ApcornerError, match="not strictly increasing"):
        table.bilinear(index, INDEX_2, VALUES, 1.5, 12.0)
    with pytest.raises(ApcornerError, match="not strictly increasing"):
        table.bilinear(INDEX_1, index, VALUES, 1.5, 12.0)
    with pytest.raises(ApcornerError, match="not strictly increasing"):
        table.linear(index, [5.0, 9.0, 2.0], 1.5)


@pytest.mark.parametrize("values", [VALUES[:2], [row[:2] for row in VALUES], [VALUES[0], VALUES[1][:2], VALUES[2]]])
def test_bilinear_shape_mismatch_fails(values):
    with pytest.raises(ApcornerError, match="shape"):
        table.bilinear(INDEX_1, INDEX_2, values, 1.5, 12.0)


def test_bilinear_nan_fails():
    values = [row[:] for row in VALUES]
    values[2][2] = math.nan
    with pytest.raises(ApcornerError, match="not a number"):
        table.bilinear(INDEX_1, INDEX_2, values, 1.5, 12.0)


@pytest.mark.parametrize("values", [[5.0, 9.0], [5.0, 9.0, 2.0, 1.0]])
def test_linear_shape_mismatch_fails(values):
    with pytest.raises(ApcornerError, match="values against an index of 3 points"):
        table.linear(INDEX_1, values, 1.5)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_linear_nan_fails(bad):
    with pytest.raises(ApcornerError, match="not a number"):
        table.linear(INDEX_1, [5.0, bad, 2.0], 1.5)


@pytest.mark.parametrize("direct, limit", [(20.0, 1.0), (-20.0, 1.0), (100.0, 2.5), (-100.0, 2.5), (200.0, 5.0)])
def test_miss_limit(direct, limit):
    assert table.miss_limit(direct, 2.5, 1.0) == pytest.approx(limit, rel=1e-12)
