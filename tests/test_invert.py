"""apcorner invert on stored values and under ngspice."""

import json
from pathlib import Path

import pytest

from apcorner import cli, decks, invert, kit, spice
from apcorner.errors import ApcornerError
from conftest import CASES

LATCH = "DHLx2_ASAP7_75t_R"
NAN = float("nan")


# crossings on stored values
def test_one_crossing_with_its_linear_estimate():
    points = [0.45, 0.5, 0.55, 0.6]
    cold = [90.0, 70.0, 55.0, 45.0]
    hot = [60.0, 55.0, 52.0, 50.0]
    found = invert.crossings(points, cold, hot)

    # hand calculation: cold less hot is +3 ps at 0.55 V and -5 ps at 0.60 V
    estimate = 0.55 + 0.05 * 3 / (3 + 5)
    assert estimate == pytest.approx(0.56875)
    assert len(found) == 1
    assert found[0]["estimate"] == pytest.approx(estimate, abs=1e-12)
    assert (found[0]["low"], found[0]["high"], found[0]["exact"]) == (0.55, 0.6, False)
    assert (found[0]["cold_low"], found[0]["hot_low"]) == (55.0, 52.0)


def test_no_crossing():
    assert invert.crossings([0.45, 0.5, 0.55], [90.0, 70.0, 55.0], [60.0, 55.0, 52.0]) == []


def test_two_crossings_in_supply_order():
    found = invert.crossings([0.45, 0.5, 0.55], [60.0, 50.0, 56.0], [55.0, 52.0, 54.0])

    # hand calculation: cold less hot is +5, -2 and +2 ps
    assert [(entry["low"], entry["high"]) for entry in found] == [(0.45, 0.5), (0.5, 0.55)]
    assert [entry["estimate"] for entry in found] == pytest.approx([0.45 + 0.05 * 5 / 7, 0.5 + 0.05 * 2 / 4],
                                                                   abs=1e-12)
    assert [entry["exact"] for entry in found] == [False, False]


def test_exact_zero_is_one_crossing_at_that_supply():
    found = invert.crossings([0.5, 0.55, 0.6], [58.0, 52.0, 47.0], [53.0, 52.0, 50.0])
    assert found == [{"low": 0.55, "high": 0.55, "estimate": 0.55, "exact": True}]


@pytest.mark.parametrize("points, cold, hot", [
    ([0.5, 0.55, 0.6], [58.0, 52.0], [53.0, 52.0, 50.0]),
    ([0.5, 0.55, 0.6], [58.0, 52.0, 47.0], [53.0, 52.0]),
    ([0.5, 0.55], [58.0, 52.0, 47.0], [53.0, 52.0, 50.0]),
    ([0.5], [58.0], [53.0]),
], ids=["cold_short", "hot_short", "supplies_short", "one_supply"])
def test_crossings_refuse_unequal_lengths(points, cold, hot):
    with pytest.raises(ApcornerError, match="same number"):
        invert.crossings(points, cold, hot)


@pytest.mark.parametrize("cold, hot", [
    ([58.0, NAN, 47.0], [53.0, 52.0, 50.0]),
    ([58.0, 52.0, 47.0], [53.0, 52.0, NAN]),
], ids=["cold", "hot"])
def test_crossings_refuse_a_nan(cold, hot):
    with pytest.raises(ApcornerError, match="not a number"):
        invert.crossings([0.5, 0.55, 0.6], cold, hot)


@pytest.mark.parametrize("points", [[0.5, 0.55, 0.55], [0.6, 0.55, 0.5]], ids=["repeated", "falling"])
def test_crossings_refuse_supplies_that_do_not_rise(points):
    with pytest.raises(ApcornerError, match="do not rise"):
        invert.crossings(points, [58.0, 52.0, 47.0], [53.0, 52.0, 50.0])


# agreement within 2%
@pytest.mark.parametrize("first, second", [(100.0, 102.03), (102.03, 100.0)])
def test_agree_just_under_two_percent(first, second):
    assert invert.agree(first, second)


@pytest.mark.parametrize("first, second", [(100.0, 102.05), (102.05, 100.0)])
def test_agree_just_over_two_percent(first, second):
    assert not invert.agree(first, second)


# confirmation by bisection
class Curves:
    """simulate(v) of two delay curves, counting the supplies it was asked for."""

    def __init__(self, cold, hot):
        self.cold = cold
        self.hot = hot
        self.asked = []

    def __call__(self, supply):
        self.asked.append(supply)
        return self.cold(supply), self.hot(supply)

    def crossing(self, low, high):
        found = invert.crossings([low, high], [self.cold(low), self.cold(high)], [self.hot(low), self.hot(high)])
        assert len(found) == 1
        return found[0]


def test_confirm_stops_when_bracket_and_delays_meet():
    curves = Curves(lambda v: 50 + 300 * (0.6 - v), lambda v: 50 + 100 * (0.6 - v))
    result = invert.confirm(curves, curves.crossing(0.55, 0.61))

    # the second run agrees within 2% (51.5 and 50.5 ps) but its bracket is 15 mV; the fourth is 3.75 mV
    assert curves.asked == pytest.approx([0.58, 0.595, 0.6025, 0.59875], abs=1e-12)
    assert result["steps"] == 4
    assert result["supply"] == pytest.approx(0.59875, abs=1e-12)
    assert result["bracket"] == pytest.approx(0.00375, abs=1e-12)
    assert invert.agree(*curves(result["supply"]))


@pytest.mark.parametrize("high, steps", [(0.6051, 2), (0.6049, 1)], ids=["just_over", "just_under"])
def test_confirm_bracket_limit(high, steps):
    # the delays agree at every supply, so only the bracket decides
    curves = Curves(lambda v: 100 + 10 * (0.6 - v), lambda v: 100.0)
    result = invert.confirm(curves, curves.crossing(0.595, high))
    assert result["steps"] == len(curves.asked) == steps
    assert result["bracket"] < invert.BRACKET_V


@pytest.mark.parametrize("slope, steps", [(2050, 2), (2030, 1)], ids=["just_over", "just_under"])
def test_confirm_agreement_limit_inside_a_small_bracket(slope, steps):
    # the first run at 0.602 V has a 2 mV bracket and delays of 102.05 or 102.03 against 100 ps
    curves = Curves(lambda v: 100 + slope * (0.603 - v), lambda v: 100.0)
    result = invert.confirm(curves, curves.crossing(0.600, 0.604))
    assert curves.asked[0] == pytest.approx(0.602, abs=1e-12)
    assert result["steps"] == len(curves.asked) == steps


def test_confirm_fails_after_eight_runs_when_the_delays_never_agree():
    # 10% apart at every supply; the crossing is the one a sweep would have reported
    curves = Curves(lambda v: 1.1 * (50 + 100 * (0.6 - v)), lambda v: 50 + 100 * (0.6 - v))
    crossing = {"low": 0.55, "high": 0.61, "estimate": 0.58, "exact": False,
                "cold_low": curves.cold(0.55), "hot_low": curves.hot(0.55)}
    with pytest.raises(ApcornerError, match="did not settle in 8 runs"):
        invert.confirm(curves, crossing)
    assert len(curves.asked) == 8


@pytest.mark.parametrize("first_agreeing, settles", [(8, True), (9, False)], ids=["eighth_run", "ninth_run"])
def test_confirm_run_limit(first_agreeing, settles):
    asked = []

    def simulate(supply):
        asked.append(supply)
        return (100.0, 100.5) if len(asked) >= first_agreeing else (100.0, 110.0)

    crossing = {"low": 0.55, "high": 0.61, "estimate": 0.58, "exact": False, "cold_low": 60.0, "hot_low": 55.0}
    if settles:
        assert invert.confirm(simulate, crossing)["steps"] == 8
    else:
        with pytest.raises(ApcornerError, match="did not settle in 8 runs"):
            invert.confirm(simulate, crossing)
    assert len(asked) == 8


def test_confirm_needs_no_run_for_an_exact_crossing():
    curves = Curves(lambda v: 60 - 100 * (v - 0.5), lambda v: 58 - 60 * (v - 0.5))
    crossing, = invert.crossings([0.5, 0.55, 0.6], [60.0, 55.0, 50.0], [58.0, 55.0, 52.0])
    assert crossing["exact"]
    assert invert.confirm(curves, crossing) == {"supply": 0.55, "steps": 0, "bracket": 0.0, "runs": []}
    assert curves.asked == []


# the label at the wcs supply
def item(arc, cold, hot, edge="rise", load="light"):
    return {"arc": arc, "edge": edge, "load": load, "cold": cold, "hot": hot}


def swapped(items):
    return [{**entry, "cold": entry["hot"], "hot": entry["cold"]} for entry in items]


@pytest.mark.parametrize("cold, hot, expected", [(42.4, 42.3, "wcs_cold"), (42.3, 42.4, "wcs")])
def test_label_of_one_item_in_both_orders(cold, hot, expected):
    verdict, counts, judged = invert.label([item("D to Q", cold, hot)])
    assert verdict == expected
    assert counts == {"wcs": 0, "wcs_cold": 0, expected: 1}
    assert judged[0]["slower"] == expected


def test_label_majority_wins():
    # cold is slower on two items, hot on one, and the hot one holds the largest delay
    items = [item("D to Q", 52.0, 50.0), item("D to Q", 61.0, 60.0, "fall"), item("CLK to Q", 70.0, 90.0)]
    verdict, counts, judged = invert.label(items)
    assert (verdict, counts) == ("wcs_cold", {"wcs": 1, "wcs_cold": 2})
    assert [entry["slower"] for entry in judged] == ["wcs_cold", "wcs_cold", "wcs"]

    verdict, counts, _ = invert.label(swapped(items))
    assert (verdict, counts) == ("wcs", {"wcs": 2, "wcs_cold": 1})


@pytest.mark.parametrize("reverse", [False, True], ids=["largest_first", "largest_last"])
def test_label_tie_broken_by_the_largest_delay(reverse):
    items = [item("CLK to Q", 80.0, 70.0), item("D to Q", 50.0, 60.0, "fall")]
    if reverse:
        items.reverse()
    verdict, counts, _ = invert.label(items)
    assert (verdict, counts) == ("wcs_cold", {"wcs": 1, "wcs_cold": 1})
    assert invert.label(swapped(items))[0] == "wcs"


def test_label_counts_equal_delays_for_neither_corner():
    verdict, counts, judged = invert.label([item("CLK to Q", 90.0, 90.0), item("D to Q", 50.0, 49.0)])
    assert (verdict, counts) == ("wcs_cold", {"wcs": 0, "wcs_cold": 1})
    assert judged[0]["slower"] is None


def test_label_refuses_equal_delays_everywhere():
    with pytest.raises(ApcornerError, match="ties on count and on the largest delay"):
        invert.label([item("CLK to Q", 90.0, 90.0), item("D to Q", 50.0, 50.0)])


@pytest.mark.parametrize("reverse", [False, True], ids=["cold_first", "hot_first"])
def test_label_refuses_a_tie_on_count_and_largest_delay(reverse):
    # two items share the largest delay with opposite slower corners, so neither order may decide
    items = [item("CLK to Q", 50.0, 40.0), item("D to Q", 40.0, 50.0)]
    if reverse:
        items.reverse()
    with pytest.raises(ApcornerError, match="ties on count and on the largest delay"):
        invert.label(items)


@pytest.mark.parametrize("cold, hot", [(NAN, 42.0), (42.0, NAN)], ids=["cold", "hot"])
def test_label_refuses_a_nan(cold, hot):
    with pytest.raises(ApcornerError, match="not a number"):
        invert.label([item("D to Q", 50.0, 49.0), item("D to Q", cold, hot, "fall")])


def test_label_refuses_no_items():
    with pytest.raises(ApcornerError, match="no arcs"):
        invert.label([])


# supplies and loads
@pytest.mark.parametrize("steps", [0, 1])
def test_supplies_refuse_too_few_steps(steps):
    with pytest.raises(ApcornerError, match="--vdd-steps"):
        invert.supplies(steps, 0.63)


def test_supplies_of_seven_steps():
    # hand calculation: 0.32 V over six intervals, and the wcs supply between the fourth and fifth step
    steps = [0.45 + 0.32 * number / 6 for number in range(7)]
    assert invert.supplies(7, 0.63) == pytest.approx(sorted(steps + [0.63]), abs=1e-6)
    assert len(invert.supplies(7, 0.63)) == 8


def test_supplies_of_two_steps_and_a_wcs_on_a_step():
    assert invert.supplies(2, 0.63) == [0.45, 0.63, 0.77]
    assert invert.supplies(7, 0.61) == pytest.approx([0.45 + 0.32 * number / 6 for number in range(7)], abs=1e-6)


def test_loads_light_and_heavy(lib_header):
    index = lib_header.templates["delay_template_7x7"].indices[1]
    assert invert.loads("light,heavy", index) == {"light": 0.72, "heavy": 46.08}
    assert invert.loads("heavy", index) == {"heavy": 46.08}


@pytest.mark.parametrize("words", ["light,medium", "", " , "])
def test_loads_refuse_unknown_or_empty(lib_header, words):
    with pytest.raises(ApcornerError, match="--loads"):
        invert.loads(words, lib_header.templates["delay_template_7x7"].indices[1])


# the command line refuses before any run
@pytest.fixture
def no_runs(monkeypatch, tmp_path):
    """The build folder under tmp_path, and a runner that fails the test if any deck reaches it."""
    build = tmp_path / "build"
    monkeypatch.setenv("APCORNER_BUILD", str(build))
    asked = []

    def refuse(self, deck):
        asked.append(deck.name)
        raise AssertionError(f"ngspice was asked to run {deck.name}")

    monkeypatch.setattr(spice.Runner, "run", refuse)
    return build, asked


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "nokit_DFF"], "not an ASAP7 7.5-track cell name"),
    (["--cell", "SDFHx2_ASAP7_75t_R"], "no cell description"),
    (["--cell", LATCH, "--loads", "light,medium"], "--loads"),
    (["--cell", LATCH, "--vdd-steps", "1"], "--vdd-steps"),
], ids=["unknown_cell", "undescribed_cell", "unknown_load", "one_step"])
def test_command_refuses_before_any_run(tmp_path, capsys, no_runs, arguments, message):
    build, asked = no_runs
    output = tmp_path / "invert"
    assert cli.main(["invert", *arguments, "-o", str(output)]) == 2
    assert message in capsys.readouterr().err
    assert not output.exists()
    assert not build.exists()
    assert asked == []


# stored studies
def stored_study():
    supplies = [0.45, 0.55, 0.63, 0.77]
    curve = {"arc": "D to Q", "timing_type": "combinational", "edge": "fall", "load": "light", "load_ff": 0.72,
             "supplies": supplies, "cold": [140.0, 60.0, 49.8, 38.0], "hot": [101.0, 58.0, 50.9, 40.0],
             "related": "D", "crossings": []}
    return {"cell": LATCH, "supplies": supplies, "wcs_v": 0.63, "curves": [curve],
            "judged": [{"arc": "D to Q", "edge": "fall", "load": "light", "cold": 49.8, "hot": 50.9,
                        "slower": "wcs"}],
            "counts": {"wcs": 1, "wcs_cold": 0}, "label": "wcs"}


def test_read_a_stored_study(tmp_path):
    path = invert.write(stored_study(), tmp_path)
    assert invert.read(path) == stored_study()


def garble_text(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


def garble_short(path):
    study = json.loads(path.read_text())
    del study["curves"][0]["cold"][1]
    path.write_text(json.dumps(study))


def garble_label(path):
    study = json.loads(path.read_text())
    del study["label"]
    path.write_text(json.dumps(study))


def garble_null(path):
    study = json.loads(path.read_text())
    study["curves"][0]["hot"][2] = None
    path.write_text(json.dumps(study))


def garble_hot(path):
    study = json.loads(path.read_text())
    del study["curves"][0]["hot"]
    path.write_text(json.dumps(study))


@pytest.mark.parametrize("garble, message", [
    (garble_text, "not a readable study"),
    (garble_short, "same number"),
    (garble_label, "lacks label"),
    (garble_null, "not a number"),
    (garble_hot, "lacks hot"),
], ids=["truncated", "delay_dropped", "no_label", "delay_null", "hot_delays_missing"])
def test_read_refuses_a_garbled_study(tmp_path, garble, message):
    path = invert.write(stored_study(), tmp_path)
    garble(path)
    with pytest.raises(ApcornerError, match=message):
        invert.read(path)


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(ApcornerError, match="not a readable study"):
        invert.read(tmp_path / f"{LATCH}.json")


# ngspice: the latch D to Q at one supply against a deck of our own
LIGHT_FF = 0.72
COLD_C = -40.0
HOT_C = 125.0

# hand calculation: 40 ps between the 10% and 90% thresholds is a 50 ps ramp rail to rail
RAMP_PS = 40.0 / (0.9 - 0.1)
SECOND_TIMES = {"fall": 800, "rise": 2800, "stop": 4800}
SECOND_MEASURES = ["d_rise_q_rise", "d_fall_q_fall", "q_before_rise", "q_before_fall", "q_end"]


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    return invert.Study(LATCH, tmp_path_factory.mktemp("invert"), 2)


def data_arc(study):
    return next(arc for arc in study.kind.delay_arcs if (arc.related, arc.output) == ("D", "Q"))


def second_method(study, supply, temperature):
    """D to Q rise and fall in ps with CLK tied high, from the deck in tests/cases."""
    text = decks.environment(CASES).get_template("latch_data_delay.sp.j2").render(
        cell=LATCH, ports=kit.ports(LATCH), supply=supply, temperature=temperature, load=LIGHT_FF,
        model=Path(study.model).name, netlist=Path(study.netlist).name, ramp=RAMP_PS,
        t=SECOND_TIMES, half=supply / 2, tstep=decks.TSTEP_PS, maxstep=decks.MAXSTEP_PS)
    assert text.splitlines()[0].startswith("* second method for latch delay: ")
    deck = spice.Deck(f"second_method/{LATCH}/{supply:g}V/{temperature:g}C", text, [study.netlist, study.model],
                      SECOND_MEASURES)
    values = study.runner.run(deck).values
    assert values["q_before_rise"] < 0.05 * supply
    assert values["q_before_fall"] > 0.95 * supply
    assert values["q_end"] > 0.95 * supply
    return {"rise": values["d_rise_q_rise"] * 1e12, "fall": values["d_fall_q_fall"] * 1e12}


@pytest.mark.ngspice
def test_second_method_matches_the_sweep(study):
    supply = 0.45
    temperatures = (COLD_C, HOT_C)
    jobs = [(data_arc(study), supply, temperature, LIGHT_FF) for temperature in temperatures]
    swept = {temperature: {"rise": values["cell_rise"], "fall": values["cell_fall"]}
             for temperature, values in zip(temperatures, study.delays(jobs))}
    own = {temperature: second_method(study, supply, temperature) for temperature in temperatures}

    for temperature in temperatures:
        assert abs(swept[temperature]["rise"] - swept[temperature]["fall"]) > 1.0
        for edge in ("rise", "fall"):
            assert own[temperature][edge] == pytest.approx(swept[temperature][edge], abs=1.0), (temperature, edge)

    # the swapped pairings are off by more than 1 ps, so an exchange of edges or temperatures would show
    other_edge = {"rise": "fall", "fall": "rise"}
    other_temperature = {COLD_C: HOT_C, HOT_C: COLD_C}
    for temperature in temperatures:
        for edge in ("rise", "fall"):
            assert abs(own[temperature][edge] - swept[temperature][other_edge[edge]]) > 1.0, (temperature, edge)
            assert abs(own[temperature][edge] - swept[other_temperature[temperature]][edge]) > 1.0, (temperature, edge)


# ngspice: one crossing against a hand calculation
@pytest.mark.ngspice
def test_crossing_of_the_data_fall_against_a_hand_calculation(study):
    # Since the decks start from the steady state, the light fall crosses near 0.6125 V (the inversion
    # study of make ci JOBS=6 on 2026-12-23), so we take the sweep's neighbouring steps 0.61 and 0.63 V.
    low, high = invert.supplies(7, 0.63)[3:5]
    assert (low, high) == pytest.approx((0.61, 0.63), abs=1e-4)
    jobs = [(data_arc(study), supply, temperature, LIGHT_FF) for supply in (low, high)
            for temperature in (COLD_C, HOT_C)]
    falls = [values["cell_fall"] for values in study.delays(jobs)]
    cold = [falls[0], falls[2]]
    hot = [falls[1], falls[3]]

    below = cold[0] - hot[0]
    above = cold[1] - hot[1]
    assert below > 0 > above
    estimate = low + (high - low) * below / (below - above)

    found = invert.crossings([low, high], cold, hot)
    assert len(found) == 1
    assert found[0]["estimate"] == pytest.approx(estimate, abs=1e-9)
    assert low < found[0]["estimate"] < high
