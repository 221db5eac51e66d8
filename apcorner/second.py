"""Agreement of a written constraint with the second simulation's value at the same grid point."""

import math

from .errors import ApcornerError

# The table reports the passing end of a bracket up to 0.25 ps wide and the second
# simulation stops at 0.05 ps, which leaves 0.1 ps for the two decks.
UNDER_PS = 0.15
OVER_PS = 0.35


def number(value, name):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ApcornerError(f"{name} is not a number: {value!r}")
    return float(value)


def agrees(table_ps, second_ps):
    """True when the table lies between UNDER_PS under and OVER_PS over the second simulation, both ends included."""
    table_ps = number(table_ps, "table value")
    second_ps = number(second_ps, "second simulation value")
    # round to 1 fs, so that a difference of exactly 0.15 or 0.35 ps is not lost to binary rounding
    difference = round(table_ps - second_ps, 3)
    return -UNDER_PS <= difference <= OVER_PS
