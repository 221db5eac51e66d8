"""The bracket, the plain bisection and the margin search of one constraint point.

A search holds a bracket whose low end is assumed to fail and whose high end to pass,
and narrows it to under STOP_PS. The margin search places each probe by the secant
through the probes' margins, and bisect() is the plain bisection on verdicts alone.
"""

import math
from dataclasses import dataclass, field

from ..errors import ApcornerError
from .passtest import Verdict

STOP_PS = 0.25
MAX_WIDENINGS = 8
# a search stops with an error after this many probes; on a straight margin, 7 widenings of a
# 600 ps bracket took 38 (a run of search() alone on 2026-12-23)
MAX_PROBES = 64
# a failing end whose margin is at or under this sits at the wrong rail, so its margin says nothing
NO_MARGIN = -0.9
# a probe goes at most this share of the stop past the estimate of the limit
AIM_SHARE = 0.25


# bisection and search results

@dataclass
class Search:
    """A search's passing and failing end, its counts, its probes and the margin per ps across its last bracket."""

    value: float
    failing: float
    probes: int
    widenings: int
    trail: list = field(default_factory=list)
    slope: float = math.nan


class Bracket:
    """The bracket of a search: low is assumed to fail and high to pass.

    An end that does not behave as assumed doubles the span outward, at most
    max_widenings times. With a floor the low end never goes under it.
    """

    def __init__(self, low, high, floor, stop, max_widenings, inclusive=False):
        if not high > low:
            raise ApcornerError(f"bracket {low:g} to {high:g} ps is empty")
        if floor is not None:
            low = max(low, floor)
            high = max(high, low + stop)
        self.low, self.high, self.floor, self.stop, self.max_widenings = low, high, floor, stop, max_widenings
        self.inclusive = inclusive
        self.span = high - low
        self.widenings = 0

    def narrow(self):
        """Under stop wide, or at most stop wide for an inclusive bracket (the coarse stage of a staged search)."""
        width = self.high - self.low
        return width <= self.stop if self.inclusive else width < self.stop

    def at_floor(self):
        return self.floor is not None and self.low <= self.floor

    def next_end(self, known):
        """The end that a narrow bracket still has to probe, high first, or None."""
        if self.high not in known:
            return self.high
        if self.low not in known:
            return self.low
        return None

    def record(self, x, passed, probes):
        """Move an end to x, or widen where x is an end that does not hold; True when widened.

        probes is called for the error's list of probes only.
        """
        if (x == self.high and not passed) or (x == self.low and passed):
            where = "passing" if x == self.high else "failing"
            self.widenings += 1
            if self.widenings > self.max_widenings:
                raise ApcornerError(f"bracket widened {self.max_widenings} times and the {where} end still does "
                                    f"not hold; probes: {probes()}")
            self.span *= 2
            if where == "passing":
                self.low, self.high = self.high, self.high + self.span
            else:
                self.high = self.low
                self.low = self.low - self.span if self.floor is None else max(self.low - self.span, self.floor)
            return True
        if passed:
            self.high = x
        else:
            self.low = x
        return False


def bisect(probe, low, high, floor=None, stop=STOP_PS, max_widenings=MAX_WIDENINGS, ends_first=False,
           inclusive=False):
    """The least passing separation, for a probe that fails below it and passes above it.

    low is assumed to fail and high to pass, and neither is probed until the final
    bracket, narrower than stop, touches it. An end that does not behave as assumed
    doubles the bracket's span outward, at most max_widenings times. With a floor the
    low end never goes under it, and a probe that passes at the floor gives the floor.
    With ends_first both ends are probed before anything else, high first, and an
    inclusive search also stops at a bracket exactly stop wide.
    """
    bracket = Bracket(low, high, floor, stop, max_widenings, inclusive)
    known = {}
    trail = []
    pending = [bracket.high, bracket.low] if ends_first else []
    while True:
        if pending:
            x = pending.pop(0)
        else:
            x = (bracket.low + bracket.high) / 2 if not bracket.narrow() else bracket.next_end(known)
        if x is None:
            return Search(bracket.high, bracket.low, len(known), bracket.widenings, trail)
        if x not in known:
            known[x] = bool(probe(x))
            trail.append((x, known[x]))
        if x == bracket.low and known[x] and bracket.at_floor():
            return Search(x, math.nan, len(known), bracket.widenings, trail)
        if bracket.record(x, known[x], lambda: ", ".join(f"{x:.4g}:{int(p)}" for x, p in trail)):
            pending = []


# search on the margin

def checked(x, found):
    """The probe's margin, refused when it is missing, not a number or of the other sign than its verdict."""
    if not isinstance(found, Verdict):
        raise ApcornerError(f"probe at {x:.6g} ps gave no margin ({found!r})")
    if not isinstance(found.passed, bool):
        raise ApcornerError(f"probe at {x:.6g} ps gave no verdict ({found.passed!r})")
    value = found.margin
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ApcornerError(f"probe at {x:.6g} ps gave a margin that is not a number ({value!r})")
    if (found.passed and value < 0) or (not found.passed and value > 0):
        raise ApcornerError(f"probe at {x:.6g} ps {'passed' if found.passed else 'failed'} with margin {value:.4g}")
    return value


def search(probe, low, high, floor=None, slope=None, stop=STOP_PS, max_widenings=MAX_WIDENINGS,
           max_probes=MAX_PROBES, ends_first=False, inclusive=False):
    """The least passing separation, from the margins of a probe that fails below it and passes above it.

    low is assumed to fail and high to pass, and neither is probed unless the search
    needs it. The limit is estimated by the secant through the bracket's ends (Illinois
    regula falsi: an end kept twice has its margin halved), or through one probed end
    and the nearest other probe, or with slope, the margin per ps that the caller
    expects. The next probe goes just past the estimate, on the side that closes the
    bracket if the estimate is right, and never nearer than an eighth of the bracket to
    either end. The bracket is halved when no estimate is known, when the failing end
    has no margin, and when two probes have not halved it. An unprobed end is probed as
    soon as the estimate lies beyond it, or two probes in a row have moved the other end
    without an estimate; an end that does not hold widens the bracket as bisect() does.
    With ends_first both ends are probed before anything else, high first, and an
    inclusive search also stops at a bracket exactly stop wide.
    """
    bracket = Bracket(low, high, floor, stop, max_widenings, inclusive)
    known = {}
    trail = []

    def probes():
        return ", ".join(f"{x:.4g}:{m:+.3g}" for x, _, m in trail)

    def root_from(end):
        """Root of the line through a probed end and the nearest other probe with a margin, or with slope."""
        margin = known[end][1]
        rise = None
        others = [x for x in known if x != end and known[x][1] > NO_MARGIN]
        if others:
            near = min(others, key=lambda x: abs(x - end))
            line = (known[near][1] - margin) / (near - end)
            if line > 0:
                rise = line
        if rise is None and slope is not None and math.isfinite(slope) and slope > 0:
            rise = slope
        return None if rise is None else end - margin / rise

    def estimate(low, high, kept):
        at_low, at_high = known.get(low), known.get(high)
        if at_low is not None and at_low[1] <= NO_MARGIN:
            return None
        if at_low is not None and at_high is not None:
            margin_low = at_low[1] * 0.5 ** max(0, kept["low"] - 1)
            margin_high = at_high[1] * 0.5 ** max(0, kept["high"] - 1)
            if not margin_high > margin_low:
                return None
            return high - margin_high * (high - low) / (margin_high - margin_low)
        if at_high is not None:
            return root_from(high)
        if at_low is not None:
            return root_from(low)
        return None

    def aimed(low, high, root):
        """A point just past root: on the side where it closes the bracket, else toward the farther end."""
        aim = AIM_SHARE * stop
        choices = []
        if low < root and high - root < stop:
            choices.append(root - min(aim, (root - (high - stop)) / 2))
        if root < high and root - low < stop:
            choices.append(root + min(aim, (low + stop - root) / 2))
        if choices:
            return max(choices, key=lambda x: abs(x - root))
        return root - aim if root - low > high - root else root + aim

    def next_point(widths, moved, kept):
        low, high = bracket.low, bracket.high
        width = high - low
        middle = (low + high) / 2
        if len(widths) >= 3 and widths[-1] > widths[-3] / 2:
            return middle
        root = estimate(low, high, kept)
        if root is None:
            if moved[-2:] == ["low", "low"] and high not in known:
                return high
            if moved[-2:] == ["high", "high"] and low not in known:
                return low
            return middle
        if root >= high and high not in known:
            return high
        if root <= low and low not in known:
            return low
        return min(max(aimed(low, high, root), low + width / 8), high - width / 8)

    # probes moved the bracket's ends (widths after each, which end moved, how often each end was kept)
    widths, moved, kept = [bracket.high - bracket.low], [], {"low": 0, "high": 0}
    pending = [bracket.high, bracket.low] if ends_first else []
    while True:
        end = bool(pending)
        if end:
            x = pending.pop(0)
        else:
            x = next_point(widths, moved, kept) if not bracket.narrow() else bracket.next_end(known)
        if x is None:
            break
        if x not in known:
            if len(known) >= max_probes:
                raise ApcornerError(f"search did not stop after {max_probes} probes; probes: {probes()}")
            found = probe(x)
            value = checked(x, found)
            known[x] = (found.passed, value)
            trail.append((x, found.passed, value))
        passed = known[x][0]
        if x == bracket.low and passed and bracket.at_floor():
            return Search(x, math.nan, len(known), bracket.widenings, trail)
        if bracket.record(x, passed, probes):
            widths, moved, kept = [bracket.high - bracket.low], [], {"low": 0, "high": 0}
            pending = []
            continue
        if end:
            continue
        moved.append("high" if passed else "low")
        kept["low" if passed else "high"] += 1
        kept["high" if passed else "low"] = 0
        widths.append(bracket.high - bracket.low)

    low, high = bracket.low, bracket.high
    rise = (known[high][1] - known[low][1]) / (high - low)
    return Search(high, low, len(known), bracket.widenings, trail, rise if known[low][1] > NO_MARGIN else math.nan)


def switch_bracket(first, floor, until):
    """The bracket that the fine stage starts from: the coarse search's failing and passing ends, or where the
    coarse probe passed at the floor, the floor and until above it."""
    if math.isfinite(first.failing):
        return first.failing, first.value
    low = first.value if floor is None else floor
    return low, low + until


def staged(coarse, fine, low, high, until, floor=None, slope=None, stop=STOP_PS, max_widenings=MAX_WIDENINGS):
    """search() with the coarse probe until the bracket is at most until wide, then with the fine probe.

    At the switch the fine probe judges both ends of the coarse bracket again, passing end
    first, and an end that it judges otherwise widens the bracket, so the value and its
    failing end always rest on fine verdicts. The fine stage starts from the coarse
    search's slope where it has one.
    """
    first = search(coarse, low, high, floor=floor, slope=slope, stop=until, max_widenings=max_widenings,
                   inclusive=True)
    low, high = switch_bracket(first, floor, until)
    if math.isfinite(first.slope):
        slope = first.slope
    second = search(fine, low, high, floor=floor, slope=slope, stop=stop, max_widenings=max_widenings,
                    ends_first=True)
    return Search(second.value, second.failing, first.probes + second.probes, first.widenings + second.widenings,
                  first.trail + second.trail, second.slope)


def staged_bisect(coarse, fine, low, high, until, floor=None, stop=STOP_PS, max_widenings=MAX_WIDENINGS):
    """bisect() with the coarse probe until the bracket is at most until wide, then with the fine probe, which
    judges both ends of the coarse bracket again first, as staged() does."""
    first = bisect(coarse, low, high, floor=floor, stop=until, max_widenings=max_widenings, inclusive=True)
    low, high = switch_bracket(first, floor, until)
    second = bisect(fine, low, high, floor=floor, stop=stop, max_widenings=max_widenings, ends_first=True)
    return Search(second.value, second.failing, first.probes + second.probes, first.widenings + second.widenings,
                  first.trail + second.trail)
