"""Two-axis tables and the bilinear lookup that STA applies to them."""

import bisect
import math

from .errors import ApcornerError


def _bracket(index, value):
    """Lower position of the interval that holds value; the end intervals extend outward."""
    if len(index) < 2:
        raise ApcornerError("an index needs at least two points")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise ApcornerError(f"index is not strictly increasing: {index}")
    position = bisect.bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


def linear(index, values, x):
    if len(values) != len(index):
        raise ApcornerError(f"{len(values)} values against an index of {len(index)} points")
    if any(not math.isfinite(v) for v in values):
        raise ApcornerError("value list holds a value that is not a number")
    i = _bracket(index, x)
    x0, x1 = index[i], index[i + 1]
    share = (x - x0) / (x1 - x0)
    return values[i] + share * (values[i + 1] - values[i])


def bilinear(index_1, index_2, values, x, y):
    """values[i][j] at index_1[i], index_2[j]; linear in each index, as OpenSTA reads NLDM."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ApcornerError("table shape does not match its indices")
    if any(not math.isfinite(v) for row in values for v in row):
        raise ApcornerError("table holds a value that is not a number")
    i = _bracket(index_1, x)
    j = _bracket(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    w = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return (
        (1 - u) * (1 - w) * values[i][j]
        + u * (1 - w) * values[i + 1][j]
        + (1 - u) * w * values[i][j + 1]
        + u * w * values[i + 1][j + 1]
    )


def geometric_midpoint(low, high):
    return math.sqrt(low * high)


def miss_limit(direct, pct, floor):
    """The larger of a share of the direct value and an absolute floor."""
    return max(abs(direct) * pct / 100.0, floor)
