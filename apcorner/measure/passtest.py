"""Pass tests and margins of every constraint arc class, and the relaxed figures.

A probe is judged by the pass test of its arc's class from strobes and MIN/MAX windows
that cannot fail; a crossing that a failing probe loses is on its deck's allowed list.
Every condition of a pass test also gives a margin scaled to its own limit, and the
least of them is the probe's margin, whose sign is the verdict.
"""

import math
from dataclasses import dataclass

from .. import decks, spice
from ..errors import ApcornerError

GLITCH_SHARE = 0.10
FULL_SWING_SHARE = decks.FULL_SWING_SHARE
STATE_SHARE = 0.05
EDGES = ("rise", "fall")


# levels and windows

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


def flop_strobe(deck, values):
    """Whether the output is past half swing at the strobe, after the state checks of a flop probe."""
    facts = deck.facts
    check_state(deck, values, ("initial", "before"))
    if facts["relaxed"]:
        raise ApcornerError(f"{deck.name}: a relaxed probe is not judged")
    return past_half(values["strobe"], facts["out_end"], facts["threshold"])


# flop setup

def flop_setup_passes(deck, values):
    facts = deck.facts
    on_time = flop_strobe(deck, values)
    return on_time and within(values["final"], facts["out_end"], facts["voltage"], GLITCH_SHARE)


def flop_setup_margins(deck, values):
    facts = deck.facts
    voltage, level = facts["voltage"], facts["out_end"]
    return {"strobe": level_margin(values["strobe"], level, voltage, facts["threshold"]),
            "final": rail_margin(values["final"], level, voltage)}


# flop hold

def flop_hold_passes(deck, values):
    facts = deck.facts
    on_time = flop_strobe(deck, values)
    return on_time and held(values["window_min"], values["window_max"], facts["out_end"], facts["voltage"])


def flop_hold_margins(deck, values):
    facts = deck.facts
    voltage, level = facts["voltage"], facts["out_end"]
    return {"strobe": level_margin(values["strobe"], level, voltage, facts["threshold"]),
            "window": held_margin(values["window_min"], values["window_max"], level, voltage)}


# flop pulse width

def flop_pulse_passes(deck, values):
    facts = deck.facts
    voltage, threshold = facts["voltage"], facts["threshold"]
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


def flop_pulse_margins(deck, values):
    facts = deck.facts
    voltage, threshold = facts["voltage"], facts["threshold"]
    level = facts["out_final"]
    found = {}
    if facts["pulse"] == "rise":
        found["lead"] = level_margin(values["lead"], facts["out_end"], voltage, threshold)
        found["held"] = held_margin(values["held_min"], values["held_max"], facts["out_end"], voltage)
    found["next"] = level_margin(values["next"], level, voltage, threshold)
    found["final"] = held_margin(values["final_min"], values["final_max"], level, voltage)
    return found


def gate_high(values, voltage):
    """Whether GCLK's high window stays at the rail, or None where the deck does not measure it."""
    return held(values.get("high_min"), values.get("high_max"), 1, voltage) if "high_min" in values else None


# clock-gate setup

def gate_setup_passes(deck, values):
    """A rising enable must pulse GCLK on the measured CLK edge, a falling one must keep GCLK low."""
    facts = deck.facts
    check_state(deck, values, ("initial",))
    high = gate_high(values, facts["voltage"])
    if facts["pulse_now"]:
        return past_half(values["strobe"], 1, facts["threshold"]) and high
    return held(values["low_min"], values["low_max"], 0, facts["voltage"])


def gate_setup_margins(deck, values):
    facts = deck.facts
    voltage, threshold = facts["voltage"], facts["threshold"]
    if facts["pulse_now"]:
        return {"strobe": level_margin(values["strobe"], 1, voltage, threshold),
                "high": held_margin(values["high_min"], values["high_max"], 1, voltage)}
    return {"low": held_margin(values["low_min"], values["low_max"], 0, voltage)}


# clock-gate hold

def gate_hold_passes(deck, values):
    """A falling enable must leave the measured edge's GCLK pulse whole and GCLK quiet after it; a rising one
    must keep GCLK low on the measured edge and pulse it on the next."""
    facts = deck.facts
    voltage, threshold = facts["voltage"], facts["threshold"]
    check_state(deck, values, ("initial",))
    high = gate_high(values, voltage)
    if facts["pulse_now"]:
        return (past_half(values["strobe"], 1, threshold) and high and past_half(values["fall"], 0, threshold)
                and held(values["quiet_min"], values["quiet_max"], 0, voltage))
    return (held(values["low_min"], values["low_max"], 0, voltage) and past_half(values["next"], 1, threshold)
            and held(values["next_min"], values["next_max"], 1, voltage))


def gate_hold_margins(deck, values):
    facts = deck.facts
    voltage, threshold = facts["voltage"], facts["threshold"]
    if facts["pulse_now"]:
        return {"strobe": level_margin(values["strobe"], 1, voltage, threshold),
                "high": held_margin(values["high_min"], values["high_max"], 1, voltage),
                "fall": level_margin(values["fall"], 0, voltage, threshold),
                "quiet": held_margin(values["quiet_min"], values["quiet_max"], 0, voltage)}
    return {"low": held_margin(values["low_min"], values["low_max"], 0, voltage),
            "next": level_margin(values["next"], 1, voltage, threshold),
            "next_level": held_margin(values["next_min"], values["next_max"], 1, voltage)}


# clock-gate pulse width

def gate_pulse_passes(deck, values):
    """A high pulse must come out as a full GCLK pulse; after a low pulse the next rising edge must pulse GCLK."""
    facts = deck.facts
    voltage, threshold = facts["voltage"], facts["threshold"]
    check_state(deck, values, ("initial",))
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


def gate_pulse_margins(deck, values):
    facts = deck.facts
    voltage, threshold = facts["voltage"], facts["threshold"]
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


# latch setup on the closing edge

def latch_captures(deck, values, states):
    """Q past half swing toward the new value at the strobe, and within 10% of that rail to the end."""
    facts = deck.facts
    check_state(deck, values, states)
    level = facts["out_end"]
    return (past_half(values["strobe"], level, facts["threshold"])
            and held(values["held_min"], values["held_max"], level, facts["voltage"]))


def latch_capture_margins(deck, values, strobe):
    facts = deck.facts
    voltage, level = facts["voltage"], facts["out_end"]
    return {strobe: level_margin(values["strobe"], level, voltage, facts["threshold"]),
            "held": held_margin(values["held_min"], values["held_max"], level, voltage)}


def latch_setup_passes(deck, values):
    """Q must pass half swing toward the new value in time and stay at it after CLK falls and D goes back."""
    return latch_captures(deck, values, ("initial",))


def latch_setup_margins(deck, values):
    return latch_capture_margins(deck, values, "strobe")


# latch hold on the closing edge

def latch_hold_passes(deck, values):
    """Q must keep the old value through the data edge after CLK falls."""
    facts = deck.facts
    check_state(deck, values, ("initial",))
    return held(values["window_min"], values["window_max"], facts["out_start"], facts["voltage"])


def latch_hold_margins(deck, values):
    facts = deck.facts
    return {"window": held_margin(values["window_min"], values["window_max"], facts["out_start"], facts["voltage"])}


# latch pulse width

def latch_pulse_passes(deck, values):
    """The CLK high pulse must pass D's new value to Q in time, and Q must keep it after the pulse."""
    return latch_captures(deck, values, ("initial", "before"))


def latch_pulse_margins(deck, values):
    return latch_capture_margins(deck, values, "lead")


# any class

CLASSES = {
    "flop_setup": (flop_setup_passes, flop_setup_margins),
    "flop_hold": (flop_hold_passes, flop_hold_margins),
    "flop_pulse": (flop_pulse_passes, flop_pulse_margins),
    "gate_setup": (gate_setup_passes, gate_setup_margins),
    "gate_hold": (gate_hold_passes, gate_hold_margins),
    "gate_pulse": (gate_pulse_passes, gate_pulse_margins),
    "latch_setup": (latch_setup_passes, latch_setup_margins),
    "latch_hold": (latch_hold_passes, latch_hold_margins),
    "latch_pulse": (latch_pulse_passes, latch_pulse_margins),
}


def judge(deck, outcome):
    """True when the probe passes the test of its arc's class, False when it fails.

    A missing measure, a crossing lost where none may be, or an output that never took
    its first level is an error, because then the deck is broken.
    """
    values = outcome.values
    required = [name for name in deck.measures if name not in deck.may_fail]
    spice.require(values, required, deck.name)
    garbled = [name for name in required if not isinstance(values[name], (int, float)) or not math.isfinite(values[name])]
    if garbled:
        raise ApcornerError(f"{deck.name}: measures that are not numbers: {', '.join(garbled)}")
    test = deck.facts["test"]
    if test not in CLASSES:
        raise ApcornerError(f"{deck.name}: no pass test for arc class {test!r}")
    return CLASSES[test][0](deck, values)


def conditions(deck, outcome):
    """The margin of every condition of the probe's pass test, by name, each scaled to its own limit."""
    test = deck.facts["test"]
    if test not in CLASSES:
        raise ApcornerError(f"{deck.name}: no margin for arc class {test!r}")
    return CLASSES[test][1](deck, outcome.values)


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


# relaxed figures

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
