import json
import math
from bisect import bisect_right
from pathlib import Path

import pytest

from apcorner import spice
from apcorner.errors import ApcornerError
from apcorner.measure import passtest, search
from apcorner.measure.passtest import Verdict

RECORDED = Path(__file__).parent / "cases" / "recorded_probes.json"
STOP = search.STOP_PS


def probe_of(shape, limit):
    """A probe that passes from limit on, with margin shape(x - limit), which must be 0 at the limit."""
    def probe(x):
        margin = shape(x - limit)
        return Verdict(x >= limit, margin if (margin >= 0) == (x >= limit) else 0.0)
    return probe


def verdicts(probe):
    """The pass or fail of a margin probe, for bisect()."""
    return lambda x: probe(x).passed


def clipped(value):
    return min(max(value, -1.0), 1.0)


SHAPES = {
    "linear": lambda d: clipped(0.1 * d),
    "convex": lambda d: clipped(0.4 * (1 - math.exp(-max(d, -30.0) / 3))),
    # flat on the passing side down to about 1 ps from the limit, then steep, as flop hold
    "flat_then_steep": lambda d: clipped(0.4 * (1 - math.exp(-4 * d)) if d >= 0 else 0.8 * d),
    "step": lambda d: 0.5 if d >= 0 else -1.0,
}


def assert_found(result, limit):
    assert limit <= result.value < limit + STOP
    assert result.value - result.failing < STOP
    assert result.failing < limit


# shapes of margin

@pytest.mark.parametrize("shape", sorted(SHAPES))
@pytest.mark.parametrize("limit", [-13.37, 0.0, 7.77, 9.96])
def test_search_finds_the_limit(shape, limit):
    result = search.search(probe_of(SHAPES[shape], limit), 5.0, 15.0)
    assert_found(result, limit)
    assert result.probes <= search.bisect(verdicts(probe_of(SHAPES[shape], limit)), 5.0, 15.0).probes + 2


@pytest.mark.parametrize("shape", ["linear", "convex"])
def test_search_on_a_smooth_margin_takes_few_probes(shape):
    # the limit 0.3 ps off the middle of a 2 ps bracket: the secant closes the bracket in
    # three probes, where plain bisection takes four
    limit = 10.3
    result = search.search(probe_of(SHAPES[shape], limit), 9.0, 11.0)
    assert_found(result, limit)
    assert result.probes == 3
    assert search.bisect(verdicts(probe_of(SHAPES[shape], limit)), 9.0, 11.0).probes == 4


def test_search_with_the_slope_of_the_last_point():
    # the middle fails by 0.01 and the slope puts the limit 0.1 ps above it, so the second
    # probe goes 0.0625 ps past that and closes the bracket
    limit = 10.1
    result = search.search(probe_of(SHAPES["linear"], limit), 9.0, 11.0, slope=0.1)
    assert_found(result, limit)
    assert [x for x, _, _ in result.trail] == [10.0, pytest.approx(10.1625)]
    assert result.slope == pytest.approx(0.1)
    without = search.search(probe_of(SHAPES["linear"], limit), 9.0, 11.0)
    assert without.probes == 3


def test_a_step_margin_gets_halving_steps():
    # the failing end never has a margin, so every step halves, except that the passing end
    # is probed once two probes in a row have moved the failing end: 10 ps to 0.15625 ps
    result = search.search(probe_of(SHAPES["step"], 7.77), 0.0, 10.0)
    assert_found(result, 7.77)
    assert [x for x, _, _ in result.trail] == [5.0, 7.5, 10.0, 8.75, 8.125, 7.8125, 7.65625]
    assert math.isnan(result.slope)


def test_two_probes_that_do_not_halve_the_bracket_force_a_halving():
    # a margin that creeps under the limit and jumps to 1 past it keeps the secant near the
    # failing end, so the bracket shrinks by about an eighth a probe until a halving step
    limit = 3.0
    result = search.search(probe_of(lambda d: 1.0 if d >= 0 else clipped(0.01 * d), limit), 0.0, 8.0)
    assert_found(result, limit)
    low, high = 0.0, 8.0
    widths, forced = [high - low], 0
    for x, passed, _ in result.trail:
        if len(widths) >= 3 and widths[-1] > widths[-3] / 2:
            assert x == (low + high) / 2
            forced += 1
        if passed:
            high = x
        else:
            low = x
        widths.append(high - low)
    assert forced >= 1


def test_each_secant_point_stays_an_eighth_from_the_ends():
    # a margin that jumps to 1 just past the limit drives the secant into the passing end
    limit = 3.0
    result = search.search(probe_of(lambda d: 1.0 if d >= 0 else clipped(0.01 * d), limit), 0.0, 8.0)
    assert_found(result, limit)
    low, high = 0.0, 8.0
    for x, passed, _ in result.trail:
        if high - low >= STOP:
            assert low + (high - low) / 8 - 1e-12 <= x <= high - (high - low) / 8 + 1e-12
        if passed:
            high = x
        else:
            low = x


# brackets

@pytest.mark.parametrize("low, high, end, passed", [(-5.0, 1.0, 1.0, False), (20.0, 30.0, 20.0, True)])
def test_same_sign_at_both_ends_widens(low, high, end, passed):
    # a bracket wholly under the limit, whose passing end fails, and one wholly over it
    limit = 10.0
    result = search.search(probe_of(SHAPES["linear"], limit), low, high)
    assert_found(result, limit)
    assert result.widenings == 1
    assert (end, passed) in [(x, verdict) for x, verdict, _ in result.trail]


def test_a_bracket_of_0_26_goes_on_and_one_of_0_24_stops():
    limit = 10.1
    wider = search.search(probe_of(SHAPES["linear"], limit), 10.0, 10.26)
    assert [x for x, _, _ in wider.trail] == [pytest.approx(10.13), 10.0]
    assert (wider.value, wider.failing) == (pytest.approx(10.13), 10.0)

    narrower = search.search(probe_of(SHAPES["linear"], limit), 10.0, 10.24)
    assert [x for x, _, _ in narrower.trail] == [10.24, 10.0]
    assert (narrower.value, narrower.failing) == (10.24, 10.0)


@pytest.mark.parametrize("limit, widenings", [(400.0, 8), (-400.0, 8)])
def test_an_end_that_does_not_hold_is_widened_eight_times(limit, widenings):
    result = search.search(probe_of(SHAPES["linear"], limit), 0.0, 1.0)
    assert_found(result, limit)
    assert result.widenings == widenings
    with pytest.raises(ApcornerError, match="widened 8 times"):
        search.search(probe_of(SHAPES["linear"], 1.5 * limit), 0.0, 1.0)


def test_a_search_that_does_not_stop_fails():
    with pytest.raises(ApcornerError, match="did not stop after 3 probes"):
        search.search(probe_of(SHAPES["step"], 7.77), 0.0, 10.0, max_probes=3)
    assert search.search(probe_of(SHAPES["step"], 7.77), 0.0, 10.0, max_probes=7).probes == 7


@pytest.mark.parametrize("low, high", [(5, 5), (5, 4)])
def test_an_empty_bracket_fails(low, high):
    with pytest.raises(ApcornerError, match="empty"):
        search.search(probe_of(SHAPES["linear"], 0), low, high)


@pytest.mark.parametrize("low, high", [(-5.0, 10.0), (3.0, 10.0)])
def test_the_floor(low, high):
    result = search.search(probe_of(SHAPES["linear"], 0.0), low, high, floor=1.0)
    assert result.value == 1.0
    assert math.isnan(result.failing)
    assert min(x for x, _, _ in result.trail) == 1.0

    result = search.search(probe_of(SHAPES["linear"], 2.6), low, high, floor=1.0)
    assert_found(result, 2.6)
    assert min(x for x, _, _ in result.trail) >= 1.0


# refused margins

@pytest.mark.parametrize("passed, margin", [(True, -0.01), (False, 0.01)])
def test_a_margin_that_disagrees_with_its_verdict_fails(passed, margin):
    with pytest.raises(ApcornerError, match="with margin"):
        search.search(lambda x: Verdict(passed, margin), 0.0, 10.0)


def test_a_margin_of_zero_agrees_with_either_verdict():
    limit = 4.0
    result = search.search(lambda x: Verdict(x >= limit, 0.0), 0.0, 10.0)
    assert_found(result, limit)


@pytest.mark.parametrize("margin", [math.nan, math.inf, "0.1", None, True])
def test_a_garbled_margin_fails(margin):
    with pytest.raises(ApcornerError, match="margin that is not a number"):
        search.search(lambda x: Verdict(True, margin), 0.0, 10.0)


@pytest.mark.parametrize("found", [True, None, 0.1])
def test_a_missing_margin_fails(found):
    with pytest.raises(ApcornerError, match="gave no margin"):
        search.search(lambda x: found, 0.0, 10.0)


def test_a_missing_verdict_fails():
    with pytest.raises(ApcornerError, match="gave no verdict"):
        search.search(lambda x: Verdict(None, 0.1), 0.0, 10.0)


# recorded probe outcomes

def recorded():
    return json.loads(RECORDED.read_text())["points"]


def interpolated(point):
    """A probe that reads the recorded margins, linear between the recorded separations."""
    separations = [probe["separation"] for probe in point["probes"]]
    margins = [probe["margin"] for probe in point["probes"]]

    def margin_at(x):
        if x <= separations[0]:
            return margins[0]
        if x >= separations[-1]:
            return margins[-1]
        k = bisect_right(separations, x) - 1
        share = (x - separations[k]) / (separations[k + 1] - separations[k])
        return margins[k] + share * (margins[k + 1] - margins[k])

    return lambda x: Verdict(margin_at(x) > 0, margin_at(x))


def recorded_limit(point):
    """The separation where the recorded margins first cross zero, by the same straight line."""
    probes = point["probes"]
    for first, second in zip(probes, probes[1:]):
        if first["margin"] <= 0 < second["margin"]:
            share = -first["margin"] / (second["margin"] - first["margin"])
            return first["separation"] + share * (second["separation"] - first["separation"])
    raise AssertionError(f"{point['label']}: the recorded margins never cross zero")


def test_recorded_probes_are_consistent():
    points = recorded()
    assert len(points) >= 20
    labels = [point["label"] for point in points]
    assert any("ICGx1_ASAP7_75t_R/wcs_cold/ENA/hold_rising/fall_constraint" in label and label.endswith("/320")
               for label in labels)
    for point in points:
        probes = point["probes"]
        assert [probe["separation"] for probe in probes] == sorted(probe["separation"] for probe in probes)
        verdicts = [probe["passed"] for probe in probes]
        assert verdicts == sorted(verdicts), point["label"]
        for probe in probes:
            assert (probe["margin"] > 0) == probe["passed"] or probe["margin"] == 0, (point["label"], probe)


@pytest.mark.parametrize("offset", [-4.3, -1.1, -0.3, 0.0, 0.2, 0.7, 2.9])
def test_search_against_bisection_on_recorded_probes(offset):
    # a bracket of 1 ps each way around a guess offset from the recorded table value
    for point in recorded():
        probe = interpolated(point)
        limit = recorded_limit(point)
        guess = point["table_value"] + offset
        found = search.search(probe, guess - 1.0, guess + 1.0)
        reference = search.bisect(verdicts(probe), guess - 1.0, guess + 1.0)
        assert abs(found.value - reference.value) < STOP, point["label"]
        assert limit <= found.value < limit + STOP, point["label"]


def test_search_from_the_first_bracket_on_recorded_probes():
    total = {"search": 0, "bisect": 0}
    for point in recorded():
        probe = interpolated(point)
        guess = point["table_value"]
        low, high = guess - 30.0 + 0.37, guess + 30.0 + 0.37
        found = search.search(probe, low, high)
        reference = search.bisect(verdicts(probe), low, high)
        assert abs(found.value - reference.value) < STOP, point["label"]
        total["search"] += found.probes
        total["bisect"] += reference.probes
    assert total["search"] < total["bisect"]


def r15_point():
    return next(point for point in recorded() if "values" in point["probes"][0])


def test_recorded_r15_case_margins_from_their_measures():
    # ICGx1 ENA hold with the enable falling at wcs_cold and 320 ps CLK slew: the margin of
    # every recorded probe is rebuilt from its measures, and its sign is the recorded verdict
    point = r15_point()
    assert point["label"].startswith("ICGx1_ASAP7_75t_R/wcs_cold/ENA/hold_rising/fall_constraint")
    deck = spice.Deck(name=point["label"], text="", includes=[], measures=point["measures"],
                      may_fail=point["may_fail"], facts=point["facts"])
    least = set()
    for probe in point["probes"]:
        outcome = spice.Outcome(values=probe["values"], failed=[], cached=True)
        found = passtest.verdict(deck, outcome)
        assert found.passed == probe["passed"]
        assert found.margin == pytest.approx(probe["margin"], abs=1e-9)
        least.add(passtest.deciding(deck, outcome))
    # GCLK's rise decides at and near the limit; its level decides at some probes far on the
    # failing side, where GCLK never rose and sits under the low rail
    assert {"strobe", "high"} <= least


# staged search: coarse probe until the bracket is 1 ps wide, fine probe after
@pytest.mark.parametrize("fine_limit", [30.2, 30.93, 29.4, 31.8])
@pytest.mark.parametrize("shape", ["linear", "convex", "step"])
def test_staged_search_ends_on_the_fine_limit(shape, fine_limit):
    # the fine limit lies inside the coarse bracket or outside it on either side
    coarse_asked, fine_asked = [], []

    def asking(probe, asked):
        def run(x):
            asked.append(x)
            return probe(x)
        return run

    coarse = asking(probe_of(SHAPES[shape], 30.0), coarse_asked)
    fine = asking(probe_of(SHAPES[shape], fine_limit), fine_asked)
    result = search.staged(coarse, fine, 10.0, 60.0, 1.0, floor=1.0)
    assert_found(result, fine_limit)
    assert result.probes == len(coarse_asked) + len(fine_asked)
    assert fine_asked and coarse_asked
    # the coarse probes stop once their bracket is under 1 ps wide
    assert max(coarse_asked[-2:]) - min(coarse_asked[-2:]) < 10.0


def test_staged_search_at_the_floor_gives_the_floor():
    result = search.staged(probe_of(SHAPES["linear"], -5.0), probe_of(SHAPES["linear"], -3.0), 1.0, 20.0, 1.0,
                           floor=1.0)
    assert result.value == 1.0


def test_staged_search_with_a_fine_probe_that_never_passes_fails():
    never = lambda x: Verdict(False, -0.5)
    with pytest.raises(ApcornerError, match="widened"):
        search.staged(probe_of(SHAPES["linear"], 30.0), never, 10.0, 60.0, 1.0)


def recording(probe, asked):
    def run(x):
        asked.append(x)
        return probe(x)
    return run


@pytest.mark.parametrize("width, switched", [(1.0, True), (1.001, False)])
def test_staged_search_switches_at_a_bracket_one_ps_wide(width, switched):
    # a bracket 1 ps wide goes to the fine probe at once; one just over takes another coarse probe first
    coarse_asked, fine_asked = [], []
    coarse = recording(probe_of(SHAPES["linear"], 30.4), coarse_asked)
    fine = recording(probe_of(SHAPES["linear"], 30.4), fine_asked)
    result = search.staged(coarse, fine, 30.0, 30.0 + width, 1.0)
    assert_found(result, 30.4)
    inside = [x for x in coarse_asked if 30.0 < x < 30.0 + width]
    assert bool(inside) != switched
    assert fine_asked[:2] == ([30.0 + width, 30.0] if switched else fine_asked[:2])


@pytest.mark.parametrize("method", ["search", "bisect"])
def test_staged_bisection_switches_at_a_bracket_one_ps_wide(method):
    for width, switched in ((1.0, True), (1.001, False)):
        coarse_asked = []
        coarse = recording(probe_of(SHAPES["linear"], 30.4), coarse_asked)
        fine = probe_of(SHAPES["linear"], 30.4)
        if method == "search":
            search.staged(coarse, fine, 30.0, 30.0 + width, 1.0)
        else:
            search.staged_bisect(verdicts(coarse), verdicts(fine), 30.0, 30.0 + width, 1.0)
        assert bool([x for x in coarse_asked if 30.0 < x < 30.0 + width]) != switched


@pytest.mark.parametrize("shape", ["linear", "step"])
def test_staged_search_widens_where_the_coarse_passing_end_fails_at_the_fine_step(shape):
    # the coarse limit lies 0.6 ps under the fine one, so the coarse passing end sits in the band where the
    # coarse step passes and the fine step fails; the fine stage must judge it first, widen and end on fine verdicts
    fine_asked = []
    coarse = probe_of(SHAPES[shape], 30.0)
    fine = recording(probe_of(SHAPES[shape], 30.6), fine_asked)
    coarse_only = search.search(coarse, 10.0, 60.0, stop=1.0, inclusive=True)
    assert coarse_only.value < 30.6
    result = search.staged(coarse, fine, 10.0, 60.0, 1.0)
    assert fine_asked[0] == coarse_only.value
    assert result.widenings >= 1
    assert_found(result, 30.6)
    verdict_of = dict((x, passed) for x, passed, _ in result.trail[-len(fine_asked):])
    assert verdict_of[result.value] and not verdict_of[result.failing]


def test_staged_bisection_widens_where_the_coarse_passing_end_fails_at_the_fine_step():
    fine_asked = []
    coarse = verdicts(probe_of(SHAPES["linear"], 30.0))
    fine = recording(verdicts(probe_of(SHAPES["linear"], 30.6)), fine_asked)
    coarse_only = search.bisect(coarse, 10.0, 60.0, stop=1.0, inclusive=True)
    assert coarse_only.value < 30.6
    result = search.staged_bisect(coarse, fine, 10.0, 60.0, 1.0, stop=0.005)
    assert fine_asked[0] == coarse_only.value
    assert result.widenings >= 1
    assert 30.6 <= result.value < 30.605 and result.failing < 30.6


def test_staged_search_widens_down_where_the_coarse_failing_end_passes_at_the_fine_step():
    coarse = probe_of(SHAPES["linear"], 30.0)
    fine_asked = []
    fine = recording(probe_of(SHAPES["linear"], 29.3), fine_asked)
    coarse_only = search.search(coarse, 10.0, 60.0, stop=1.0, inclusive=True)
    result = search.staged(coarse, fine, 10.0, 60.0, 1.0)
    assert fine_asked[:2] == [coarse_only.value, coarse_only.failing]
    assert result.widenings >= 1
    assert_found(result, 29.3)
