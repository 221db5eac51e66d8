"""Setup, hold and pulse-width tables by a search on the separation.

Each probe is one transient, judged by the pass test of its arc's class from strobes
and MIN/MAX windows that cannot fail; a crossing that a failing probe loses is on its
deck's allowed list. Each probe also gives one margin, the least of its conditions'
margins, whose sign is the verdict, and the search places its probes by the secant of
those margins. A table row is one chain of searches: its first point is bracketed from
the relaxed clock-to-output delay or from the rows above, and every later point around
its left neighbour plus the step of the row above. The chains of every table run at
once, a row waiting for the points of the row above, and the runner's folders bound the
ngspice runs to the worker count. Refinement then searches only the midpoints where the
neighbours' curvature predicts a miss, and adds a midpoint to the index where the
bilinear value misses it by more than REFINE_PS.
"""

import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from .. import decks, spice, table
from ..errors import ApcornerError

GLITCH_SHARE = 0.10
FULL_SWING_SHARE = decks.FULL_SWING_SHARE
SETUP_TESTS = ("flop_setup", "gate_setup")
HOLD_TESTS = ("flop_hold", "gate_hold")
STATE_SHARE = 0.05
STOP_PS = 0.25
START_HALF_PS = 5.0
MIN_HALF_PS = 1.0
MAX_WIDENINGS = 8
# a search stops with an error after this many probes; on a straight margin, 7 widenings of a
# 600 ps bracket took 38 (a run of search() alone on 2026-12-23)
MAX_PROBES = 64
# a failing end whose margin is at or under this sits at the wrong rail, so its margin says nothing
NO_MARGIN = -0.9
# a probe goes at most this share of the stop past the estimate of the limit
AIM_SHARE = 0.25
REFINE_PREDICT_PS = 0.5
REFINE_PS = 1.0
REFINE_PASSES = 2
PULSE_CASES = (0, 1)
# a clock gate's setup and hold lie near three relaxed GCLK delays from the clock, so the
# first point of a row is bracketed that wide (at tt, 5 ps: setup 36 ps against a 13 ps delay)
GATE_BRACKET = 3.0
EDGES = ("rise", "fall")
LIBERTY_TABLE = {"rise": "rise_constraint", "fall": "fall_constraint"}


# pass tests

def past_half(value, level, thresholds):
    """At or past the output threshold of the edge that goes to level."""
    return value >= thresholds["rise"] if level == 1 else value <= thresholds["fall"]


def within(value, level, voltage, share):
    """Strictly closer to the rail of level than share of the supply.

    Both sides are rounded to 1 pV first, so that a value exactly at the limit fails on
    either rail, whatever the binary rounding of the supply.
    """
    return round(abs(value - level * voltage), 12) < round(share * voltage, 12)


def held(low, high, level, voltage, share=GLITCH_SHARE):
    """A window's MIN and MAX both stay strictly within share of the rail of level."""
    return within(low, level, voltage, share) and within(high, level, voltage, share)


def check_state(deck, values, names):
    """The output must sit at its first level where the deck says; otherwise the deck is broken, not failing."""
    facts = deck.facts
    for name in names:
        if not within(values[name], facts["out_start"], facts["voltage"], STATE_SHARE):
            raise ApcornerError(f"{deck.name}: output not at its first level at strobe {name} "
                                f"({values[name]:.4g} V); the state was not written")


def judge(deck, outcome):
    """True when the probe passes the test of its arc's class, False when it fails.

    A missing measure, a crossing lost where none may be, or an output that never took
    its first level is an error, because then the deck is broken.
    """
    facts = deck.facts
    values = outcome.values
    required = [name for name in deck.measures if name not in deck.may_fail]
    spice.require(values, required, deck.name)
    garbled = [name for name in required if not isinstance(values[name], (int, float)) or not math.isfinite(values[name])]
    if garbled:
        raise ApcornerError(f"{deck.name}: measures that are not numbers: {', '.join(garbled)}")
    voltage = facts["voltage"]
    threshold = facts["threshold"]
    test = facts["test"]
    if test in ("flop_setup", "flop_hold"):
        check_state(deck, values, ("initial", "before"))
        if facts["relaxed"]:
            raise ApcornerError(f"{deck.name}: a relaxed probe is not judged")
        level = facts["out_end"]
        on_time = past_half(values["strobe"], level, threshold)
        if test == "flop_setup":
            return on_time and within(values["final"], level, voltage, GLITCH_SHARE)
        return on_time and held(values["window_min"], values["window_max"], level, voltage)
    if test == "flop_pulse":
        if facts["pulse"] == "rise":
            check_state(deck, values, ("initial",))
            lead = past_half(values["lead"], facts["out_end"], threshold)
            kept = held(values["held_min"], values["held_max"], facts["out_end"], voltage)
        else:
            check_state(deck, values, ("initial", "before"))
            lead = kept = True
        level = facts["out_final"]
        after = past_half(values["next"], level, threshold)
        return lead and kept and after and held(values["final_min"], values["final_max"], level, voltage)
    if test in ("gate_setup", "gate_hold", "gate_pulse"):
        return judge_gate(deck, values)
    raise ApcornerError(f"{deck.name}: no pass test for arc class {test!r}")


def judge_gate(deck, values):
    """The clock-gate pass tests: GCLK's pulse on the measured CLK edge, or its absence, and the next cycle's."""
    facts = deck.facts
    voltage, threshold, test = facts["voltage"], facts["threshold"], facts["test"]
    check_state(deck, values, ("initial",))
    high = held(values.get("high_min"), values.get("high_max"), 1, voltage) if "high_min" in values else None
    if test == "gate_setup":
        if facts["pulse_now"]:
            return past_half(values["strobe"], 1, threshold) and high
        return held(values["low_min"], values["low_max"], 0, voltage)
    if test == "gate_hold":
        if facts["pulse_now"]:
            return (past_half(values["strobe"], 1, threshold) and high and past_half(values["fall"], 0, threshold)
                    and held(values["quiet_min"], values["quiet_max"], 0, voltage))
        return (held(values["low_min"], values["low_max"], 0, voltage) and past_half(values["next"], 1, threshold)
                and held(values["next_min"], values["next_max"], 1, voltage))
    if facts["pulse"] == "rise":
        if not values["peak"] > FULL_SWING_SHARE * voltage:
            return False
        if not held(values["low_min"], values["low_max"], 0, voltage):
            return False
        width = values.get("width")
        if not isinstance(width, (int, float)) or not math.isfinite(width):
            raise ApcornerError(f"{deck.name}: GCLK swung to {values['peak']:.4g} V and returned, "
                                f"but its width was not measured")
        return round(width * 1e12, 6) >= round(FULL_SWING_SHARE * facts["width"], 6)
    check_state(deck, values, ("before",))
    if not held(values["quiet_min"], values["quiet_max"], 0, voltage, STATE_SHARE):
        raise ApcornerError(f"{deck.name}: GCLK moved while CLK was high and the enable rose "
                            f"({values['quiet_min']:.4g} to {values['quiet_max']:.4g} V); the latch did not hold")
    return past_half(values["next"], 1, threshold) and held(values["next_min"], values["next_max"], 1, voltage)


# margins

def level_margin(value, level, voltage, thresholds):
    """How far value is past the output threshold toward the rail of level.

    Each side is scaled to the distance from the threshold to its rail, so the margin is
    1 at the rail of level, 0 at the threshold and -1 at the other rail.
    """
    threshold = thresholds["rise"] if level == 1 else thresholds["fall"]
    toward = value - threshold if level == 1 else threshold - value
    room = voltage - threshold if level == 1 else threshold
    behind = threshold if level == 1 else voltage - threshold
    return toward / (room if toward >= 0 else behind)


def rail_margin(value, level, voltage, share=GLITCH_SHARE):
    """How far value stays inside share of the supply around the rail of level.

    1 at the rail, 0 at the limit, -1 at the other rail; rounded to 1 pV as within() is.
    """
    distance = round(abs(value - level * voltage), 12)
    limit = round(share * voltage, 12)
    if distance <= limit:
        return (limit - distance) / limit
    return -(distance - limit) / (voltage - limit)


def held_margin(low, high, level, voltage, share=GLITCH_SHARE):
    return min(rail_margin(low, level, voltage, share), rail_margin(high, level, voltage, share))


def conditions(deck, outcome):
    """The margin of every condition of the probe's pass test, by name, each scaled to its own limit."""
    facts = deck.facts
    values = outcome.values
    voltage, threshold, test = facts["voltage"], facts["threshold"], facts["test"]
    if test in ("flop_setup", "flop_hold"):
        level = facts["out_end"]
        found = {"strobe": level_margin(values["strobe"], level, voltage, threshold)}
        if test == "flop_setup":
            found["final"] = rail_margin(values["final"], level, voltage)
        else:
            found["window"] = held_margin(values["window_min"], values["window_max"], level, voltage)
        return found
    if test == "flop_pulse":
        level = facts["out_final"]
        found = {}
        if facts["pulse"] == "rise":
            found["lead"] = level_margin(values["lead"], facts["out_end"], voltage, threshold)
            found["held"] = held_margin(values["held_min"], values["held_max"], facts["out_end"], voltage)
        found["next"] = level_margin(values["next"], level, voltage, threshold)
        found["final"] = held_margin(values["final_min"], values["final_max"], level, voltage)
        return found
    if test == "gate_setup":
        if facts["pulse_now"]:
            return {"strobe": level_margin(values["strobe"], 1, voltage, threshold),
                    "high": held_margin(values["high_min"], values["high_max"], 1, voltage)}
        return {"low": held_margin(values["low_min"], values["low_max"], 0, voltage)}
    if test == "gate_hold":
        if facts["pulse_now"]:
            return {"strobe": level_margin(values["strobe"], 1, voltage, threshold),
                    "high": held_margin(values["high_min"], values["high_max"], 1, voltage),
                    "fall": level_margin(values["fall"], 0, voltage, threshold),
                    "quiet": held_margin(values["quiet_min"], values["quiet_max"], 0, voltage)}
        return {"low": held_margin(values["low_min"], values["low_max"], 0, voltage),
                "next": level_margin(values["next"], 1, voltage, threshold),
                "next_level": held_margin(values["next_min"], values["next_max"], 1, voltage)}
    if test == "gate_pulse":
        if facts["pulse"] == "rise":
            full = FULL_SWING_SHARE * voltage
            peak = values["peak"] - full
            found = {"peak": peak / (voltage - full if peak >= 0 else full),
                     "low": held_margin(values["low_min"], values["low_max"], 0, voltage)}
            # a GCLK pulse that never crossed its threshold has no width; its peak fails it
            width = values.get("width")
            if isinstance(width, (int, float)) and math.isfinite(width):
                least = round(FULL_SWING_SHARE * facts["width"], 6)
                found["width"] = (round(width * 1e12, 6) - least) / least
            return found
        return {"next": level_margin(values["next"], 1, voltage, threshold),
                "next_level": held_margin(values["next_min"], values["next_max"], 1, voltage)}
    raise ApcornerError(f"{deck.name}: no margin for arc class {test!r}")


def margin(deck, outcome):
    """The least margin of every condition of the probe's pass test.

    Its sign is the verdict of judge(): a passing probe has a margin of at least 0 and a
    failing one of at most 0. A margin near -1 means the deciding level sits at the
    wrong rail, so it says nothing of how far the separation is from the limit.
    """
    return min(conditions(deck, outcome).values())


def deciding(deck, outcome):
    """The name of the condition with the least margin."""
    found = conditions(deck, outcome)
    return min(found, key=found.get)


@dataclass
class Verdict:
    """A probe's pass or fail and its margin."""

    passed: bool
    margin: float


def verdict(deck, outcome):
    """judge() and margin() of one probe."""
    return Verdict(judge(deck, outcome), margin(deck, outcome))


def gate_relaxed_figures(deck, outcome):
    """GCLK's relaxed rise and fall delay and reach in ps; GCLK must go fully high and fully low again."""
    values = outcome.values
    spice.require(values, deck.measures, deck.name)
    voltage = deck.facts["voltage"]
    check_state(deck, values, ("initial",))
    if not within(values["high"], 1, voltage, STATE_SHARE) or not within(values["final"], 0, voltage, STATE_SHARE):
        raise ApcornerError(f"{deck.name}: GCLK did not settle high and then low "
                            f"({values['high']:.4g} V, {values['final']:.4g} V)")
    figures = {}
    for edge in EDGES:
        delay, reach = values[f"delay_{edge}"] * 1e12, values[f"reach_{edge}"] * 1e12
        if not 0 < delay < reach:
            raise ApcornerError(f"{deck.name}: relaxed {edge} delay {delay:.4g} ps and reach {reach:.4g} ps "
                                f"are out of order")
        figures[edge] = {"delay": delay, "reach": reach}
    return figures


def relaxed_figures(deck, outcome):
    """Delay and reach in ps of a relaxed probe, which must settle at its new level."""
    values = outcome.values
    spice.require(values, deck.measures, deck.name)
    check_state(deck, values, ("initial", "before"))
    facts = deck.facts
    if not within(values["final"], facts["out_end"], facts["voltage"], STATE_SHARE):
        raise ApcornerError(f"{deck.name}: the relaxed probe's output did not settle ({values['final']:.4g} V)")
    delay, reach = values["delay"] * 1e12, values["reach"] * 1e12
    if not 0 < delay < reach:
        raise ApcornerError(f"{deck.name}: relaxed delay {delay:.4g} ps and reach {reach:.4g} ps are out of order")
    return {"delay": delay, "reach": reach}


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

    def __init__(self, low, high, floor, stop, max_widenings):
        if not high > low:
            raise ApcornerError(f"bracket {low:g} to {high:g} ps is empty")
        if floor is not None:
            low = max(low, floor)
            high = max(high, low + stop)
        self.low, self.high, self.floor, self.stop, self.max_widenings = low, high, floor, stop, max_widenings
        self.span = high - low
        self.widenings = 0

    def narrow(self):
        return self.high - self.low < self.stop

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


def bisect(probe, low, high, floor=None, stop=STOP_PS, max_widenings=MAX_WIDENINGS):
    """The least passing separation, for a probe that fails below it and passes above it.

    low is assumed to fail and high to pass, and neither is probed until the final
    bracket, narrower than stop, touches it. An end that does not behave as assumed
    doubles the bracket's span outward, at most max_widenings times. With a floor the
    low end never goes under it, and a probe that passes at the floor gives the floor.
    """
    bracket = Bracket(low, high, floor, stop, max_widenings)
    known = {}
    trail = []
    while True:
        x = (bracket.low + bracket.high) / 2 if not bracket.narrow() else bracket.next_end(known)
        if x is None:
            return Search(bracket.high, bracket.low, len(known), bracket.widenings, trail)
        if x not in known:
            known[x] = bool(probe(x))
            trail.append((x, known[x]))
        if x == bracket.low and known[x] and bracket.at_floor():
            return Search(x, math.nan, len(known), bracket.widenings, trail)
        bracket.record(x, known[x], lambda: ", ".join(f"{x:.4g}:{int(p)}" for x, p in trail))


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
           max_probes=MAX_PROBES):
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
    """
    bracket = Bracket(low, high, floor, stop, max_widenings)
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
    while True:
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
            continue
        moved.append("high" if passed else "low")
        kept["low" if passed else "high"] += 1
        kept["high" if passed else "low"] = 0
        widths.append(bracket.high - bracket.low)

    low, high = bracket.low, bracket.high
    rise = (known[high][1] - known[low][1]) / (high - low)
    return Search(high, low, len(known), bracket.widenings, trail, rise if known[low][1] > NO_MARGIN else math.nan)


def extrapolate(index, values, x):
    """The guess for x from the measured neighbours, on the logarithm of the index.

    A parabola through the last three, a straight line through two, or the one value;
    the grids are geometric, and a table's values bend upward along them.
    """
    if len(values) == 1:
        return values[0]
    logs = [math.log(position) for position in index[-3:]]
    if len(values) == 2:
        (x0, x1), (v0, v1) = logs, values[-2:]
        return v1 + (v1 - v0) * (math.log(x) - x1) / (x1 - x0)
    return quadratic(list(zip(logs, values[-3:])), math.log(x))


# refinement

def quadratic(points, x):
    """The parabola through three (index, value) points, at x."""
    (x0, y0), (x1, y1), (x2, y2) = points
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def predicted_miss(index, values, k):
    """Largest gap at the interval's geometric midpoint between the straight line and a parabola through
    three neighbours on either side, with the parabola's value; (0, the line's value) with under three points."""
    middle = table.geometric_midpoint(index[k], index[k + 1])
    line = table.linear(index[k:k + 2], values[k:k + 2], middle)
    worst, guess = 0.0, line
    for first in (k - 1, k):
        if first >= 0 and first + 2 < len(index):
            curve = quadratic(list(zip(index[first:first + 3], values[first:first + 3])), middle)
            if abs(curve - line) > worst:
                worst, guess = abs(curve - line), curve
    return worst, guess


def selected_midpoints(index_1, index_2, values):
    """Every (axis, interval, line) whose predicted miss exceeds REFINE_PREDICT_PS, with the guess there."""
    chosen = []
    rows, columns = len(index_1), len(index_2) if index_2 else 1
    grid = values if index_2 else [[value] for value in values]
    for j in range(columns):
        column = [grid[i][j] for i in range(rows)]
        for k in range(rows - 1):
            miss, guess = predicted_miss(index_1, column, k)
            if miss > REFINE_PREDICT_PS:
                chosen.append({"axis": 1, "interval": k, "line": j, "predicted": miss, "guess": guess})
    if index_2:
        for i in range(rows):
            for k in range(columns - 1):
                miss, guess = predicted_miss(index_2, grid[i], k)
                if miss > REFINE_PREDICT_PS:
                    chosen.append({"axis": 2, "interval": k, "line": i, "predicted": miss, "guess": guess})
    return chosen


# tables

class ConstraintTable:
    """One Liberty constraint table: its index, its cases and the search result at every point.

    A pulse-width table has index_2 None and its two data cases; the written value at
    each point is the larger of its cases, so the library is optimistic for neither.
    """

    def __init__(self, arc, edge, variables, index_1, index_2, cases, probe_factory, first_bracket):
        self.arc = arc
        self.variables = list(variables)
        self.edge = edge
        self.index_1 = [float(x) for x in index_1]
        self.index_2 = [float(y) for y in index_2] if index_2 is not None else None
        self.cases = cases
        self.probe_factory = probe_factory
        self.first_bracket = first_bracket
        self.results = {}
        self.done = {}
        self.failed = False
        self.lock = threading.Lock()
        self.probes = 0
        self.simulated = 0
        self.refinement = []
        self.started = time.time()

    @property
    def name(self):
        return f"{self.arc.timing_type} {self.arc.pin} {LIBERTY_TABLE[self.edge]}"

    def columns(self):
        return self.index_2 if self.index_2 is not None else [None]

    def count(self, cached):
        with self.lock:
            self.probes += 1
            self.simulated += 0 if cached else 1

    def measure_point(self, case, x, y, low, high, slope=None):
        probe = self.probe_factory(self, case, x, y)
        floor = decks.WIDTH_FLOOR_PS if self.index_2 is None else None
        result = search(probe, low, high, floor=floor, slope=slope)
        with self.lock:
            self.results[(case, x, y)] = result
            self.event((case, x, y)).set()
        return result.value

    def event(self, key):
        """The event set when the point's result is in; call with the lock held."""
        if key not in self.done:
            self.done[key] = threading.Event()
            if self.failed:
                self.done[key].set()
        return self.done[key]

    def wait(self, key):
        """A point's result once another chain has measured it; an error if that chain failed."""
        with self.lock:
            ready = self.event(key)
        ready.wait()
        with self.lock:
            if key not in self.results:
                raise ApcornerError(f"{self.name}: the chain of the row before stopped with an error")
            return self.results[key]

    def rows(self):
        """The (case, row) of every chain; a one-axis table is one row of its index_1, marked None."""
        if self.index_2 is None:
            return [(case, None) for case in self.cases]
        return [(case, x) for case in self.cases for x in self.index_1]

    def points(self, case, x):
        """(key, position along the row) of every point of a row."""
        if self.index_2 is None:
            return [((case, value, None), value) for value in self.index_1]
        return [((case, x, y), y) for y in self.index_2]

    def rows_above(self, case, x):
        """The rows whose first points lead to this row's first point, with their positions down the column.

        A row of a two-axis table follows the rows of smaller index_1 of its case; the first
        row of a later case, and a later case of a one-axis table, follows the case before
        at the same place, with no position.
        """
        before = self.cases[:self.cases.index(case)]
        if self.index_2 is not None and x != self.index_1[0]:
            return [(above, (case, above)) for above in self.index_1 if above < x]
        return [(None, (before[-1], x))] if before else []

    def row_chain(self, case, x):
        try:
            self.measure_row(case, x)
        except BaseException:
            with self.lock:
                self.failed = True
                for ready in self.done.values():
                    ready.set()
            raise

    def measure_row(self, case, x):
        """Every point of one row in order.

        The first point of the first row is bracketed by first_bracket, the first point of
        a later row around the value extrapolated down the column from the rows above.
        Every later point is guessed from its left neighbour plus the step of the row
        above between the same two columns (along the row alone when there is no row
        above), and bracketed by twice the largest error of that guess so far in the row
        or column, at least MIN_HALF_PS and at most START_HALF_PS each way.
        """
        above = self.rows_above(case, x)
        points = self.points(case, x)
        previous = above[-1][1] if above else None
        done_index, done_values, misses, slope = [], [], [], None
        for number, (key, position) in enumerate(points):
            if key in self.results:
                result = self.results[key]
            elif number == 0 and not above:
                low, high = self.first_bracket(self, *key)
                self.measure_point(*key, low, high)
                result = self.results[key]
            else:
                if number == 0:
                    column = [self.wait(self.points(*row)[0][0]) for _, row in above]
                    values = [item.value for item in column]
                    slope = column[-1].slope
                    positions = [place for place, _ in above]
                    if positions[0] is None:
                        guess, spread = values[-1], []
                    else:
                        guess = extrapolate(positions, values, x)
                        spread = [abs(values[k] - extrapolate(positions[:k], values[:k], positions[k]))
                                  for k in range(1, len(values))]
                else:
                    if previous is None:
                        guess = extrapolate(done_index, done_values, position)
                    else:
                        above = self.points(*previous)
                        left = self.wait(above[number - 1][0]).value
                        right = self.wait(above[number][0])
                        guess = done_values[-1] + right.value - left
                        if not math.isfinite(slope or math.nan):
                            slope = right.slope
                    spread = misses
                half = min(max(2 * max(spread, default=0.0), MIN_HALF_PS), START_HALF_PS)
                self.measure_point(*key, guess - half, guess + half, slope)
                result = self.results[key]
                if number > 0:
                    misses.append(abs(result.value - guess))
            if math.isfinite(result.slope):
                slope = result.slope
            done_index.append(position)
            done_values.append(result.value)

    def slope_near(self, case, x, y):
        """The margin per ps of the nearest measured point of the case, on log axes; None if none has one."""
        def distance(key):
            far = abs(math.log(key[1] / x))
            return far + (abs(math.log(key[2] / y)) if y is not None else 0.0)

        with self.lock:
            found = [(distance(key), result.slope) for key, result in self.results.items()
                     if key[0] == case and math.isfinite(result.slope)]
        return min(found)[1] if found else None

    def case_value(self, case, x, y):
        return self.results[(case, x, y)].value

    def value(self, x, y):
        return max(self.case_value(case, x, y) for case in self.cases)

    def grid(self):
        if self.index_2 is None:
            return [self.value(x, None) for x in self.index_1]
        return [[self.value(x, y) for y in self.index_2] for x in self.index_1]

    def case_grid(self, case):
        if self.index_2 is None:
            return [self.case_value(case, x, None) for x in self.index_1]
        return [[self.case_value(case, x, y) for y in self.index_2] for x in self.index_1]

    def lookup(self, x, y):
        """The value STA reads at (x, y): bilinear on a two-axis table, linear on one."""
        if self.index_2 is None:
            return table.linear(self.index_1, self.grid(), x)
        return table.bilinear(self.index_1, self.index_2, self.grid(), x, y)

    def record(self):
        result = {
            "pin": self.arc.pin,
            "related_pin": self.arc.related,
            "timing_type": self.arc.timing_type,
            "test": self.arc.test,
            "table": LIBERTY_TABLE[self.edge],
            "edge": self.edge,
            "variables": self.variables,
            "index_1": self.index_1,
            "values": self.grid(),
            "probes": self.probes,
            "simulated": self.simulated,
            "points": len(self.index_1) * len(self.columns()),
            "seconds": round(time.time() - self.started, 1),
            "refinement": self.refinement,
        }
        if self.index_2 is not None:
            result["index_2"] = self.index_2
        if len(self.cases) > 1:
            result["cases"] = {f"{self.arc.data}={case}": self.case_grid(case) for case in self.cases}
        return result


def run_jobs(jobs, workers):
    """Run independent callables at once; the first error is raised after all have stopped."""
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(job) for job in jobs]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def refine(tables, threads):
    """Up to REFINE_PASSES passes, all tables' searches at once in each pass.

    A midpoint is bracketed by twice its predicted miss each way (at least MIN_HALF_PS,
    at most START_HALF_PS), a point of a joined row or column by START_HALF_PS.

    A table whose index did not grow in a pass takes no part in the next one.
    """
    active = list(tables)
    for number in range(REFINE_PASSES):
        plans = []
        for item in active:
            chosen = selected_midpoints(item.index_1, item.index_2, item.grid())
            plans.append((item, chosen))
        jobs = []
        for item, chosen in plans:
            for entry in chosen:
                x, y = midpoint_position(item, entry)
                half = min(max(2 * entry["predicted"], MIN_HALF_PS), START_HALF_PS)
                for case in item.cases:
                    guess = entry["guess"]
                    jobs.append(lambda item=item, case=case, x=x, y=y, guess=guess, half=half: item.measure_point(
                        case, x, y, guess - half, guess + half, item.slope_near(case, x, y)))
        run_jobs(jobs, threads)

        grown = []
        fills = []
        for item, chosen in plans:
            added_1, added_2, notes = set(), set(), []
            for entry in chosen:
                x, y = midpoint_position(item, entry)
                direct = item.value(x, y)
                linear = item.lookup(x, y)
                miss = abs(direct - linear)
                joined = miss > REFINE_PS
                notes.append({"axis": entry["axis"], "at": x if entry["axis"] == 1 else y,
                              "line": y if entry["axis"] == 1 else x, "predicted": round(entry["predicted"], 4),
                              "direct": direct, "bilinear": linear, "miss": miss, "joined": joined})
                if joined:
                    (added_1 if entry["axis"] == 1 else added_2).add(x if entry["axis"] == 1 else y)
            item.refinement.append({"pass": number + 1, "midpoints": notes, "added_1": sorted(added_1),
                                    "added_2": sorted(added_2)})
            if added_1 or added_2:
                grown.append(item)
                old_1, old_2, old_grid = item.index_1, item.index_2, item.grid()
                item.index_1 = sorted(set(item.index_1) | added_1)
                if item.index_2 is not None:
                    item.index_2 = sorted(set(item.index_2) | added_2)
                for case in item.cases:
                    for x in item.index_1:
                        for y in item.columns():
                            if (case, x, y) not in item.results:
                                guess = guess_from(old_1, old_2, old_grid, x, y)
                                fills.append(lambda item=item, case=case, x=x, y=y, guess=guess: item.measure_point(
                                    case, x, y, guess - START_HALF_PS, guess + START_HALF_PS,
                                    item.slope_near(case, x, y)))
        run_jobs(fills, threads)
        active = grown
        if not active:
            break


def midpoint_position(item, entry):
    if entry["axis"] == 1:
        k = entry["interval"]
        x = table.geometric_midpoint(item.index_1[k], item.index_1[k + 1])
        y = item.index_2[entry["line"]] if item.index_2 is not None else None
        return x, y
    k = entry["interval"]
    return item.index_1[entry["line"]], table.geometric_midpoint(item.index_2[k], item.index_2[k + 1])


def guess_from(index_1, index_2, grid, x, y):
    if index_2 is None:
        return table.linear(index_1, grid, x)
    return table.bilinear(index_1, index_2, grid, x, y)


# setup and hold window

def window_check(setup, hold):
    """Setup plus hold at every point of the union of both grids, read as STA reads each table.

    Returns the number of points and every pair whose sum is not positive.
    """
    if setup.edge != hold.edge:
        raise ApcornerError(f"window pair of a {setup.edge} setup and a {hold.edge} hold")
    xs = sorted(set(setup.index_1) | set(hold.index_1))
    ys = sorted(set(setup.index_2) | set(hold.index_2))
    failed = []
    for x in xs:
        for y in ys:
            first, second = setup.lookup(x, y), hold.lookup(x, y)
            total = first + second
            if not total > 0:
                failed.append({"edge": setup.edge, "constrained_slew": x, "related_slew": y, "setup": first,
                               "hold": second, "sum": total})
    return len(xs) * len(ys), failed


def windows(tables):
    """The window check of every setup and hold pair of the same data edge and pins."""
    by_key = {}
    for item in tables:
        if item.arc.test in SETUP_TESTS + HOLD_TESTS:
            side = "setup" if item.arc.test in SETUP_TESTS else "hold"
            by_key.setdefault((item.arc.pin, item.arc.related, item.edge), {})[side] = item
    checked, failed = 0, []
    for key in sorted(by_key):
        pair = by_key[key]
        if set(pair) != {"setup", "hold"}:
            raise ApcornerError(f"{key[0]} against {key[1]}, {key[2]}: setup or hold table missing for the window")
        count, misses = window_check(pair["setup"], pair["hold"])
        checked += count
        failed += [{"pin": key[0], "related_pin": key[1], **miss} for miss in misses]
    return {"checked": checked, "failed": failed}


# the cell's constraint arcs at one corner

class Engine:
    def __init__(self, runner, cell, ports, kind, corner, header, netlist, model, load, env=None, progress=None,
                 maxstep=decks.PROBE_STEP_PS):
        self.runner = runner
        self.maxstep = maxstep
        self.cell = cell
        self.ports = ports
        self.kind = kind
        self.corner = corner
        self.header = header
        self.netlist = netlist
        self.model = model
        self.load = load
        self.env = env or decks.environment()
        self.progress = progress
        self.relaxed = {}
        self.relaxed_lock = threading.Lock()
        self.setup_arc = next((arc for arc in kind.constraints if arc.test in SETUP_TESTS), None)
        self.gate = any(arc.test.startswith("gate_") for arc in kind.constraints)
        self.relaxed_slew = None
        self.relaxed_probes = 0
        self.relaxed_simulated = 0

    def run(self, deck):
        if self.progress is not None:
            self.progress.expect(1)
        outcome = self.runner.run(deck)
        if self.progress is not None:
            self.progress.step()
        return outcome

    def relaxed_deck(self, arc, edge, related_slew, slew):
        separation = decks.relaxed_separation(decks.ramp_ps(slew, self.header, edge),
                                              decks.ramp_ps(related_slew, self.header))
        return decks.constraint_deck(self.cell, self.ports, arc, edge, slew, related_slew, separation, None,
                                     self.corner, self.header, self.netlist, self.model, self.load, self.env,
                                     self.maxstep)

    def measure_relaxed(self, setup, related_slews, slew):
        """Relaxed delay and reach of both output edges at every related slew, from setup decks with the data
        long before the clock and held long after it."""
        if self.gate:
            batch = [decks.gate_relaxed_deck(self.cell, self.ports, setup, related_slew, self.corner, self.header,
                                             self.netlist, self.model, self.load, self.env, self.maxstep)
                     for related_slew in related_slews]
            outcomes = run_jobs([lambda deck=deck: self.run(deck) for deck in batch], len(batch))
            for related_slew, deck, outcome in zip(related_slews, batch, outcomes):
                for edge, figures in gate_relaxed_figures(deck, outcome).items():
                    self.relaxed[(float(related_slew), edge)] = figures
                self.relaxed_probes += 1
                self.relaxed_simulated += 0 if outcome.cached else 1
            return
        keys, batch = [], []
        for related_slew in related_slews:
            for edge in EDGES:
                deck = self.relaxed_deck(setup, edge, related_slew, slew)
                keys.append((float(related_slew), decks.output_edge(deck.facts["out_end"])))
                batch.append(deck)
        outcomes = run_jobs([lambda deck=deck: self.run(deck) for deck in batch], len(batch))
        for key, deck, outcome in zip(keys, batch, outcomes):
            self.relaxed[key] = relaxed_figures(deck, outcome)
            self.relaxed_probes += 1
            self.relaxed_simulated += 0 if outcome.cached else 1

    def relaxed_of(self, related_slew, out_edge):
        """Relaxed figures at a related slew; a slew that refinement added is measured on first use."""
        key = (float(related_slew), out_edge)
        with self.relaxed_lock:
            if key not in self.relaxed:
                self.measure_relaxed(self.setup_arc, [float(related_slew)], self.relaxed_slew)
            return self.relaxed[key]

    def constraint_decks(self, item, case, x, y):
        """The deck at any separation of one setup or hold point."""
        arc, edge = item.arc, item.edge
        if self.gate:
            relaxed = {out_edge: self.relaxed_of(y, out_edge) for out_edge in EDGES}
            return lambda separation: decks.gate_deck(
                self.cell, self.ports, arc, edge, x, y, separation, relaxed, self.corner, self.header, self.netlist,
                self.model, self.load, self.env, self.maxstep)
        relaxed = self.relaxed_of(y, decks.output_edge(decks.levels(arc, edge)["out_end"]))
        return lambda separation: decks.constraint_deck(
            self.cell, self.ports, arc, edge, x, y, separation, relaxed, self.corner, self.header, self.netlist,
            self.model, self.load, self.env, self.maxstep)

    def pulse_decks(self, item, case, x, y):
        """The deck at any width of one pulse-width point."""
        arc, edge = item.arc, item.edge
        relaxed = {out_edge: self.relaxed_of(x, out_edge) for out_edge in EDGES}
        if self.gate:
            return lambda width: decks.gate_pulse_deck(
                self.cell, self.ports, arc, edge, x, width, relaxed, self.corner, self.header, self.netlist,
                self.model, self.load, self.env, self.maxstep)
        return lambda width: decks.pulse_deck(
            self.cell, self.ports, arc, edge, case, x, width, relaxed, self.corner, self.header, self.netlist,
            self.model, self.load, self.env, self.maxstep)

    def probe(self, item, make):
        def run(separation):
            deck = make(separation)
            outcome = self.run(deck)
            item.count(outcome.cached)
            return verdict(deck, outcome)
        return run

    def constraint_probe(self, item, case, x, y):
        return self.probe(item, self.constraint_decks(item, case, x, y))

    def pulse_probe(self, item, case, x, y):
        return self.probe(item, self.pulse_decks(item, case, x, y))

    def constraint_bracket(self, item, case, x, y):
        if self.gate:
            delay = self.relaxed_of(y, "rise")["delay"]
            return -GATE_BRACKET * delay, GATE_BRACKET * delay
        out_edge = decks.output_edge(decks.levels(item.arc, item.edge)["out_end"])
        delay = self.relaxed_of(y, out_edge)["delay"]
        return -delay, delay

    def pulse_bracket(self, item, case, x, y):
        delay = max(self.relaxed_of(x, out_edge)["delay"] for out_edge in EDGES)
        return decks.WIDTH_FLOOR_PS, 2 * delay

    def tables(self, constraint_template, pulse_template):
        index_1, index_2 = constraint_template.indices
        pulse_index = pulse_template.indices[0]
        variables, pulse_variables = constraint_template.variables, pulse_template.variables
        found = []
        for arc in self.kind.constraints:
            for edge in EDGES:
                if arc.test in SETUP_TESTS + HOLD_TESTS:
                    found.append(ConstraintTable(arc, edge, variables, index_1, index_2, (None,), self.constraint_probe,
                                                 self.constraint_bracket))
                elif arc.test in ("flop_pulse", "gate_pulse"):
                    cases = PULSE_CASES if arc.test == "flop_pulse" else (None,)
                    found.append(ConstraintTable(arc, edge, pulse_variables, pulse_index, None, cases,
                                                 self.pulse_probe, self.pulse_bracket))
                else:
                    raise ApcornerError(f"{self.cell}: no probe for arc class {arc.test!r}")
        return found

    def measure(self, constraint_template, pulse_template, refine_tables=True, threads=64):
        if self.setup_arc is None:
            raise ApcornerError(f"{self.cell}: the relaxed figures need a setup arc")
        related = sorted(set(constraint_template.indices[1]) | set(pulse_template.indices[0]))
        self.relaxed_slew = constraint_template.indices[0][0]
        self.measure_relaxed(self.setup_arc, related, self.relaxed_slew)
        found = self.tables(constraint_template, pulse_template)
        jobs = [lambda item=item, case=case, x=x: item.row_chain(case, x) for item in found for case, x in item.rows()]
        run_jobs(jobs, threads)
        if refine_tables:
            refine(found, threads)
        return found


def measure(runner, cell, ports, kind, corner, header, netlist, model, load, env=None, progress=None,
            refine_tables=True):
    """The constraint tables, the relaxed figures and the window check of one cell at one corner."""
    engine = Engine(runner, cell, ports, kind, corner, header, netlist, model, load, env, progress)
    found = engine.measure(header.templates["constraint_template_7x7"], header.templates["mpw_constraint_template_7x7"],
                           refine_tables)
    relaxed = [{"related_slew": key[0], "output_edge": key[1], **figures}
               for key, figures in sorted(engine.relaxed.items())]
    return {
        "tables": [item.record() for item in found],
        "relaxed": relaxed,
        "relaxed_probes": engine.relaxed_probes,
        "relaxed_simulated": engine.relaxed_simulated,
        "windows": windows(found),
        "probes": engine.relaxed_probes + sum(item.probes for item in found),
    }
