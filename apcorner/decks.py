"""Deck rendering from the Jinja2 templates under templates/decks."""

from pathlib import Path

from . import cells, steady
from .errors import ApcornerError
from .render import TEMPLATES, Deck, environment

# print step and largest step of every transient; see reports/time-step.md, made by python -m apcorner.stepstudy
TSTEP_PS = 0.5
MAXSTEP_PS = 1.0

# stimulus times (ps); the strobes in each deck catch a window that proves too short
INIT_PS = 100
INIT_HIGH_PS = 150
GAP_PS = 300
SETTLE_BASE_PS = 300
SETTLE_PS_PER_FF = 20
CAP_SLEW_PS = 20.0
CAP_TAIL_PS = 1000
CAP_SETTLE_CHECK_PS = 100

# a delay deck starts this long before its edge a, from the snapshot of the history before it
DELAY_LEAD_PS = 30

DELAY_MEASURES = ("delay_fall", "slew_fall", "delay_rise", "slew_rise", "before_a", "after_a", "before_b", "after_b")


def number(value):
    return float(f"{value:.9g}")


def ramp_ps(slew_ps, header, edge="rise"):
    """Rail-to-rail time of a ramp whose lower-to-upper threshold time is the table slew."""
    low = header.fraction(f"slew_lower_threshold_pct_{edge}")
    high = header.fraction(f"slew_upper_threshold_pct_{edge}")
    return number(slew_ps * header.slew_derate / (high - low))


def thresholds(header, voltage):
    return {
        "in_rise": number(header.fraction("input_threshold_pct_rise") * voltage),
        "in_fall": number(header.fraction("input_threshold_pct_fall") * voltage),
        "out_rise": number(header.fraction("output_threshold_pct_rise") * voltage),
        "out_fall": number(header.fraction("output_threshold_pct_fall") * voltage),
        "lower_rise": number(header.fraction("slew_lower_threshold_pct_rise") * voltage),
        "upper_rise": number(header.fraction("slew_upper_threshold_pct_rise") * voltage),
        "lower_fall": number(header.fraction("slew_lower_threshold_pct_fall") * voltage),
        "upper_fall": number(header.fraction("slew_upper_threshold_pct_fall") * voltage),
    }


def settle_ps(load):
    return number(SETTLE_BASE_PS + SETTLE_PS_PER_FF * load)


def delay_times(ramp, load):
    settle = settle_ps(load)
    init_end = INIT_PS + 5 + INIT_HIGH_PS
    data_a = init_end + 5 + 70
    # the output charges from zero after power-up, so edge a also waits for it to settle
    a = number(max(data_a + GAP_PS, init_end + 5 + settle))
    a_fall = number(a + ramp + settle)
    data_b = number(a_fall + ramp + 50)
    b = number(data_b + GAP_PS)
    stop = number(b + ramp + settle)
    return {
        "init": INIT_PS,
        "init_end": init_end,
        "data_a": data_a,
        "a": a,
        "a_fall": a_fall,
        "data_b": data_b,
        "b": b,
        "stop": stop,
    }


def combinational_times(ramp, load):
    """Edge a after the output has settled from the start, edge b after edge a has settled."""
    settle = settle_ps(load)
    a = number(INIT_PS + settle)
    b = number(a + ramp + settle)
    return {"a": a, "b": b, "stop": number(b + ramp + settle)}


def combinational_deck(cell, ports, arc, corner, header, slew, load, netlist, model, env=None, maxstep=MAXSTEP_PS):
    """Both output edges of an arc through an open latch: the related pin falls at edge a and rises at edge b."""
    env = env or environment()
    if arc.inverted:
        raise ApcornerError(f"{cell}: an inverting arc through an open latch has no deck")
    ramp = ramp_ps(slew, header)
    t = combinational_times(ramp, load)
    t["low_end"] = INIT_PS
    text = env.get_template("decks/combinational.sp.j2").render(
        cell=cell, ports=ports, related=arc.related, output=arc.output, corner=corner,
        ties=[(pin, number(level * corner.voltage)) for pin, level in arc.ties], start_low=arc.start_low,
        slew=number(slew), load=number(load), ramp=ramp, t=t,
        vth=thresholds(header, corner.voltage), model=Path(model).name, netlist=Path(netlist).name,
        **steady.MARKS, tstep=TSTEP_PS, maxstep=maxstep,
    )
    state = f"/{cells.state_name(arc.ties)}" if arc.start_low else ""
    name = f"{cell}/{corner.name}/delay/{arc.related}-{arc.output}{state}/s{slew:g}/c{load:g}"
    return Deck(name=name, text=text, includes=[netlist, model], measures=list(DELAY_MEASURES),
                smaller_steps=smaller_steps(maxstep), start=steady.request_for(cell, ports, corner, netlist, model, text))


def delay_history(voltage, t, values, lead):
    """The state pulse and the data change before edge a of a delay deck, to lead ps before edge a.

    Every delay deck with the same steady state, load and largest step has this history,
    whatever its slew, so it runs once in a snapshot (apcorner.steady.Snapshot) and the
    deck's time 0 is its end.
    """
    at = number(t["a"] - lead)
    clock = ((0.0, 0.0), (float(t["init"]), 0.0), (float(t["init"] + 5), voltage), (float(t["init_end"]), voltage),
             (float(t["init_end"] + 5), 0.0), (float(at), 0.0))
    data = ((0.0, values["data_init"]), (float(t["data_a"]), values["data_init"]),
            (float(t["data_a"] + 5), values["data_a"]))
    return at, clock, data


def delay_deck(cell, ports, arc, corner, header, slew, load, netlist, model, env=None, maxstep=MAXSTEP_PS):
    """Both output edges of a clocked arc: edge a pulls the output low and edge b pulls it high.

    The deck starts from the snapshot of its history (delay_history), DELAY_LEAD_PS before
    edge a, so its times are those of delay_times less the snapshot's time.
    """
    if arc.timing_type == "combinational":
        return combinational_deck(cell, ports, arc, corner, header, slew, load, netlist, model, env, maxstep)
    env = env or environment()
    voltage = corner.voltage
    ramp = ramp_ps(slew, header)
    # edge a must pull the output low
    data_a = 1.0 if arc.inverted else 0.0
    values = {
        "data_init": number((1.0 - data_a) * voltage),
        "data_a": number(data_a * voltage),
    }
    full = delay_times(ramp, load)
    at, history, data_history = delay_history(voltage, full, values, DELAY_LEAD_PS)
    t = {key: number(full[key] - at) for key in ("a", "a_fall", "data_b", "b", "stop")}
    clock = [(0, 0.0), (t["a"], 0.0), (t["a"] + ramp, voltage), (t["a_fall"], voltage), (t["a_fall"] + ramp, 0.0),
             (t["b"], 0.0), (t["b"] + ramp, voltage), (t["stop"], voltage)]
    data = [(0, values["data_a"]), (t["data_b"], values["data_a"]), (t["data_b"] + 5, values["data_init"])]
    text = env.get_template("decks/delay.sp.j2").render(
        cell=cell,
        ports=ports,
        related=arc.related,
        output=arc.output,
        data=arc.data,
        ties=[(pin, number(level * voltage)) for pin, level in arc.ties],
        corner=corner,
        slew=number(slew),
        load=number(load),
        ramp=ramp,
        t=t,
        at=at,
        clock=pwl(clock),
        data_source=pwl(data),
        vth=thresholds(header, voltage),
        model=Path(model).name,
        netlist=Path(netlist).name,
        **steady.MARKS,
        tstep=TSTEP_PS,
        maxstep=maxstep,
    )
    measures = list(DELAY_MEASURES)
    name = f"{cell}/{corner.name}/delay/{arc.related}-{arc.output}/s{slew:g}/c{load:g}"
    request = steady.request_for(cell, ports, corner, netlist, model, text, first={arc.data: values["data_init"]})
    start = steady.Snapshot(request, arc.related, history, ((arc.output, float(load)),), float(TSTEP_PS),
                            float(maxstep), float(DELAY_LEAD_PS), ((arc.data, data_history),))
    return Deck(name=name, text=text, includes=[netlist, model], measures=measures,
                smaller_steps=smaller_steps(maxstep), start=start)


def settle_nodes(outputs, nets):
    """Output ports as seen from the deck, then the cell's internal nets under instance x1."""
    return list(outputs) + [f"x1.{net}" for net in nets]


def capacitance_deck(cell, ports, probe, outputs, nets, corner, header, netlist, model, load, env=None):
    """Charge over swing from the start of each ramp until the next ramp starts.

    Each window ends CAP_TAIL_PS after its ramp. Every output and internal net is strobed
    at the window's end and CAP_SETTLE_CHECK_PS before it, so that a window too short for
    the cell to settle shows as a moving node.
    """
    env = env or environment()
    ramp = ramp_ps(CAP_SLEW_PS, header)
    pre = INIT_PS
    pre_end = pre + 5 + INIT_HIGH_PS
    rise = pre_end + 5 + GAP_PS
    fall = number(rise + ramp + CAP_TAIL_PS)
    end = number(fall + ramp + CAP_TAIL_PS)
    stop = number(end + 5)
    nodes = settle_nodes(outputs, nets)
    text = env.get_template("decks/capacitance.sp.j2").render(
        cell=cell,
        ports=ports,
        pin=probe.pin,
        ties=[(pin, number(level * corner.voltage)) for pin, level in probe.ties],
        outputs=outputs,
        load=number(load),
        corner=corner,
        slew=CAP_SLEW_PS,
        ramp=ramp,
        t={"pre": pre, "pre_end": pre_end, "rise": rise, "fall": fall, "end": end, "stop": stop},
        nodes=nodes,
        check=CAP_SETTLE_CHECK_PS,
        model=Path(model).name,
        netlist=Path(netlist).name,
        **steady.MARKS,
        tstep=TSTEP_PS,
        maxstep=MAXSTEP_PS,
    )
    name = f"{cell}/{corner.name}/capacitance/{probe.pin}/{probe.state}"
    measures = ["charge_rise", "charge_fall", "tail_rise", "tail_fall"] + [
        f"{edge}_{when}_{number}" for number in range(len(nodes))
        for edge in ("rise", "fall") for when in ("early", "end")]
    return Deck(name=name, text=text, includes=[netlist, model], measures=measures,
                start=steady.request_for(cell, ports, corner, netlist, model, text))


# constraint and pulse probes (ps); a relaxed edge 150 ps away moves the relaxed delay
# by under 0.02 ps against one 300 ps away at tt and wcs_cold (doc/constraints.rst names the run)
PROBE_INIT_PS = 30
PROBE_INIT_HIGH_PS = 200
# The wait from the end of the flop's state pulse to its probe's first edge, so that a setup probe's capturing
# CLK edge follows a low phase of at least QUIET_PS, as long as the toggled history's. At 5/5 ps the flop's setup,
# hold and pulse-width limits with this wait lie within 0.11 ps of those with a 2 ns wait at wcs, wcs_cold, tt and
# bcf; with a 30 ps wait D setup fall lay 4.30 ps over at wcs (doc/constraints.rst, section Start, names the run).
QUIET_PS = 500
# a probe simulates only the last PROBE_LEAD_PS of its wait after the state pulse; the start's
# snapshot runs the rest of the wait with the pulse, once for every probe of its steady state
PROBE_LEAD_PS = 5
RELAXED_PS = 150
WINDOW_PS = 50
RELAXED_WINDOW_PS = 400
PULSE_DATA_SLEW_PS = 5.0
# Largest steps of the constraint probes, each within 0.1 ps of a converged reference at every
# point of reports/time-step.md (python -m apcorner.stepstudy). A search runs at the first step of
# its class and edge; where a fine step is given, it runs at the first step until its bracket is at
# most COARSE_UNTIL_PS wide, judges both ends again at the fine step and finishes there. Relaxed
# probes run at the step of the probes they serve.
PROBE_STEP_PS = 1.0
COARSE_UNTIL_PS = 1.0
SETUP_HOLD_STEPS_PS = {
    "flop_setup": (1.0, None),
    "flop_hold": (1.0, None),
    "gate_setup": (1.0, None),
    "gate_hold": (1.0, None),
    # not in the step study yet (signoff/pending)
    "latch_setup": (1.0, None),
    "latch_hold": (1.0, None),
}
PULSE_STEPS_PS = {
    ("flop_pulse", "rise"): (1.0, None),
    ("flop_pulse", "fall"): (1.0, None),
    ("gate_pulse", "rise"): (0.5, None),
    ("gate_pulse", "fall"): (1.0, None),
    # not in the step study yet (signoff/pending); the flop's low-pulse step stands in
    ("latch_pulse", "rise"): (1.0, None),
}
STEPS_PER_RAMP = 100
PUSHOUT = 0.10
WIDTH_FLOOR_PS = 1.0

# Histories of the constrained input before a setup or hold probe's state pulse. Still: the input
# has held its first level since the steady state. Toggled: it takes its other level and its
# first level in turn over HISTORY_CYCLES clock cycles, and the state pulse is the next cycle's
# edge. At -40 C the floating nets of the series stacks keep the level that the last input change
# left for far longer than a cycle, so the two give different limits (doc/constraints.rst, section
# Start), and every setup and hold value is written for the worse of the two.
STILL = "still"
TOGGLED = "toggled"
HISTORIES = (STILL, TOGGLED)
HISTORY_CYCLES = 4
HISTORY_PERIOD_PS = 1000
HISTORY_HIGH_PS = 500
# the input moves this long before each rising edge of the history, in the middle of the low phase
HISTORY_LEAD_PS = 250


# a delay deck's largest step follows the slowest output edge that its load allows, about
# 9 ps/fF at wcs_cold: 4 ps at 46 fF, where halving 4 ps moved no figure by 0.6 ps
OUTPUT_PS_PER_FF = 9.0


def delay_step(load):
    """The largest transient step of a delay and slew deck: a hundredth of the output edge its load gives."""
    return number(max(MAXSTEP_PS, OUTPUT_PS_PER_FF * load / STEPS_PER_RAMP))


def probe_step(step):
    """The largest transient step of a constraint or pulse probe, as written into its deck."""
    if not step > 0:
        raise ApcornerError(f"a probe's largest step must be positive, not {step!r}")
    return number(step)


def pulse_steps(test, edge):
    """(largest step, fine step or None) of a pulse-width search of an arc class and pulse edge."""
    try:
        return PULSE_STEPS_PS[(test, edge)]
    except KeyError:
        raise ApcornerError(f"no pulse-width step for arc class {test!r} and edge {edge!r}") from None


def probe_steps(test, edge):
    """(largest step, fine step or None) of the search of any constraint class and edge."""
    if test in SETUP_HOLD_STEPS_PS:
        if edge not in ("rise", "fall"):
            raise ApcornerError(f"no probe step for arc class {test!r} and edge {edge!r}")
        return SETUP_HOLD_STEPS_PS[test]
    return pulse_steps(test, edge)


def smaller_steps(step):
    """The largest steps, each under the last, at which a probe that stopped with "timestep too small" runs again."""
    below = [number(MAXSTEP_PS / 2 ** power) for power in range(8) if MAXSTEP_PS / 2 ** power < step]
    return tuple(below[:2])


def pwl(points, resolution=None):
    """A PWL argument list from (ps, volt) pairs, refused unless the times rise strictly after rounding.

    With a resolution the times are rounded to that many decimals of a picosecond.
    """
    rounded = [(number(time) if resolution is None else round(time, resolution), number(value))
               for time, value in points]
    for (first, _), (second, _) in zip(rounded, rounded[1:]):
        if not second > first:
            raise ApcornerError(f"PWL times do not rise strictly: {first} ps then {second} ps")
    if rounded[0][0] != 0:
        raise ApcornerError("a PWL source must start at time 0")
    return " ".join(f"{time:.9g}p {value:.9g}" if time else f"0 {value:.9g}" for time, value in rounded)


def pulse_points(start, ramp, width, voltage, high=True):
    """One clock pulse whose width at half swing is width, with edges of rail-to-rail time ramp.

    A pulse narrower than the ramp allows is a triangle at the same edge rate, with its
    peak short of the rail, so the half-swing width is still the one asked for.
    """
    if width < WIDTH_FLOOR_PS:
        raise ApcornerError(f"pulse width {width:g} ps is under the {WIDTH_FLOOR_PS:g} ps floor")
    base, top = (0.0, voltage) if high else (voltage, 0.0)
    if width > ramp:
        return [(start, base), (start + ramp, top), (start + width, top), (start + width + ramp, base)]
    peak = base + (top - base) * (ramp + width) / (2 * ramp)
    return [(start, base), (start + (ramp + width) / 2, peak), (start + ramp + width, base)]


def ramp_points(start, ramp, low_to_high, voltage):
    first, second = (0.0, voltage) if low_to_high else (voltage, 0.0)
    return [(start, first), (start + ramp, second)]


def init_pulse(voltage, at=PROBE_INIT_PS):
    """The clock pulse with 5 ps edges that writes the initial state from at, and the time it has ended."""
    end = at + 5 + PROBE_INIT_HIGH_PS + 5
    points = [(0, 0.0), (at, 0.0), (at + 5, voltage), (at + 5 + PROBE_INIT_HIGH_PS, voltage), (end, 0.0)]
    return points, end


def toggled_history(voltage, first, at):
    """The clock and the constrained input of the toggled history, and the time its state pulse has ended.

    From at, the input takes its other level and its first level in turn, one level a cycle,
    HISTORY_LEAD_PS before each of HISTORY_CYCLES rising clock edges HISTORY_PERIOD_PS apart,
    and the state pulse is the rising edge of the cycle after the last. Every edge is 5 ps.
    """
    if abs(first) > 1e-9 and abs(first - voltage) > 1e-9:
        raise ApcornerError(f"the toggled input starts at {first:g} V, not at a rail")
    if HISTORY_CYCLES % 2:
        raise ApcornerError("the toggled history must end at the input's first level")
    other = voltage - first
    clock, data = [(0, 0.0)], [(0, first)]
    for cycle in range(HISTORY_CYCLES):
        move = at + cycle * HISTORY_PERIOD_PS
        before, after = (first, other) if cycle % 2 == 0 else (other, first)
        data += [(move, before), (move + 5, after)]
        rise = move + HISTORY_LEAD_PS
        clock += [(rise, 0.0), (rise + 5, voltage), (rise + 5 + HISTORY_HIGH_PS, voltage),
                  (rise + 10 + HISTORY_HIGH_PS, 0.0)]
    pulse, end = init_pulse(voltage, rise + HISTORY_PERIOD_PS)
    return clock + pulse[1:], data, end


def pulse_start(cell, ports, arc, corner, netlist, model, text, load, maxstep, at=PROBE_INIT_PS, quiet=QUIET_PS,
                lead=PROBE_LEAD_PS, history=STILL):
    """The start of a probe whose time 0 is lead ps before its first edge: the snapshot of the cell there.

    quiet is the probe's whole wait between the state pulse's end and its first edge. The
    pulse and all of that wait but the last lead ps run once for every probe with the same
    steady state, load, largest step, wait and history (apcorner.steady.Snapshot), so that no
    probe simulates them again; the snapshot's run checks the stored bit lead ps after its
    end, where the probe's first edge comes. With the toggled history the constrained input
    (arc.pin) toggles over the cycles before the state pulse (toggled_history).
    """
    if not 0 < lead <= quiet:
        raise ApcornerError(f"a probe's lead of {lead!r} ps must be positive and within its wait of {quiet!r} ps")
    if history not in HISTORIES:
        raise ApcornerError(f"no input history named {history!r}")
    request = steady.request_for(cell, ports, corner, netlist, model, text)
    changes = ()
    if history == STILL:
        pulse, end = init_pulse(corner.voltage, at)
    else:
        pulse, data, end = toggled_history(corner.voltage, dict(request.inputs)[arc.pin], at)
        changes = ((arc.pin, tuple((float(time), float(volts)) for time, volts in data)),)
    if lead < quiet:
        pulse = pulse + [(end + quiet - lead, pulse[-1][1])]
    return steady.Snapshot(request, arc.related, tuple((float(time), float(volts)) for time, volts in pulse),
                           ((arc.output, float(load)),), float(TSTEP_PS), float(maxstep), float(lead), changes)


def relaxed_separation(slew_ramp, related_ramp):
    """A separation that leaves RELAXED_PS between the ends of the two ramps."""
    return number(RELAXED_PS + slew_ramp / 2 + related_ramp / 2)


def strobe_ps(edge_at, relaxed_ps):
    """Where an edge at most PUSHOUT later than relaxed has passed its threshold."""
    return number(edge_at + (1 + PUSHOUT) * relaxed_ps)


def levels(arc, edge):
    """Data before the constrained edge, the data value the clock must capture, and the output's start and end."""
    new = 1 if edge == "rise" else 0
    old = 1 - new
    if arc.test == "flop_setup":
        first, captured = old, new
    elif arc.test == "flop_hold":
        first, captured = new, old
    else:
        raise ApcornerError(f"{arc.test} is not a constraint test of a data pin")
    out = captured ^ 1 if arc.inverted else captured
    return {"data_first": first, "captured": captured, "out_start": 1 - out, "out_end": out}


def output_edge(level):
    return "rise" if level == 1 else "fall"


def constraint_deck(cell, ports, arc, edge, slew, related_slew, separation, relaxed, corner, header, netlist, model,
                    load, env=None, maxstep=PROBE_STEP_PS, history=STILL):
    """One setup or hold probe, or with relaxed None the probe that gives the relaxed clock-to-output figures.

    Setup: the data moves to the new value separation ps before the clock's half swing
    and stays there. Hold: the data is set up long before the clock and moves away
    separation ps after it. relaxed holds the relaxed delay and reach (clock to 10% of
    the final rail) of the output edge that the probe expects. history names the data's
    history before the state pulse (HISTORIES).
    """
    env = env or environment()
    voltage = corner.voltage
    vth = thresholds(header, voltage)
    data_ramp = ramp_ps(slew, header, edge)
    clock_ramp = ramp_ps(related_slew, header)
    maxstep = probe_step(maxstep)
    level = levels(arc, edge)
    # time 0 is where the snapshot that the deck starts from ends: PROBE_LEAD_PS before the first edge, which
    # comes QUIET_PS after the state pulse's end
    clock_points = [(0, 0.0)]
    start = PROBE_LEAD_PS

    data = [(0, level["data_first"] * voltage)]
    if arc.test == "flop_setup":
        clock_mid = max(start + data_ramp / 2 + separation, start + clock_ramp / 2)
        moved = clock_mid - separation - data_ramp / 2
        data += ramp_points(moved, data_ramp, edge == "rise", voltage)
        first_event = moved
    else:
        # the old value comes with a sharp edge that ends RELAXED_PS before both the clock
        # and the constrained edge start; at 320 ps slew the latter begins well before the clock
        sharp = ramp_ps(PULSE_DATA_SLEW_PS, header)
        clock_mid = start + sharp + RELAXED_PS - min(-clock_ramp / 2, separation - data_ramp / 2)
        moved = clock_mid + separation - data_ramp / 2
        first_event = min(clock_mid - clock_ramp / 2, moved) - RELAXED_PS - sharp
        data += ramp_points(first_event, sharp, edge != "rise", voltage)
        data += ramp_points(moved, data_ramp, edge == "rise", voltage)
    last_data_end = moved + data_ramp
    clock_start = clock_mid - clock_ramp / 2
    clock_points += ramp_points(clock_start, clock_ramp, True, voltage)
    first_event = min(first_event, clock_start)

    out_edge = output_edge(level["out_end"])
    facts = {"test": arc.test, "out_start": level["out_start"], "out_end": level["out_end"], "voltage": voltage,
             "threshold": {"rise": vth["out_rise"], "fall": vth["out_fall"]}, "relaxed": relaxed is None,
             "clock_mid": number(clock_mid), "separation": number(separation)}
    t = {"initial": number(first_event - 1), "before": number(clock_start - 1)}
    if relaxed is None:
        stop = number(clock_mid + clock_ramp / 2 + RELAXED_WINDOW_PS)
        may_fail = []
    else:
        t["strobe"] = strobe_ps(clock_mid, relaxed["delay"])
        t["window"] = strobe_ps(clock_mid, relaxed["reach"])
        latest = max(clock_mid, last_data_end)
        stop = number(max(strobe_ps(latest, relaxed["reach"]), clock_mid + clock_ramp / 2, last_data_end) + WINDOW_PS)
        may_fail = ["delay", "reach"]
    stop = fs(stop)
    clock_points.append((stop, voltage))
    data.append((stop, data[-1][1]))
    t["stop"] = stop
    t["clock_start"] = number(clock_start)

    reach_level = vth["upper_rise"] if out_edge == "rise" else vth["lower_fall"]
    text = env.get_template("decks/constraint.sp.j2").render(
        cell=cell, ports=ports, arc=arc, edge=edge, corner=corner, slew=number(slew),
        related_slew=number(related_slew), separation=number(separation), relaxed=relaxed,
        clock=pwl(clock_points, FS_DECIMALS), data=pwl(data, FS_DECIMALS),
        ties=[(pin, number(value * voltage)) for pin, value in arc.ties],
        load=number(load), t=t, vth=vth, out_edge=out_edge, reach_level=reach_level,
        model=Path(model).name, netlist=Path(netlist).name, **steady.MARKS, tstep=TSTEP_PS,
        maxstep=maxstep,
    )
    kind = "relaxed" if relaxed is None else f"{number(separation):g}"
    name = f"{cell}/{corner.name}/{arc.timing_type}/{arc.pin}-{arc.related}/{edge}/s{slew:g}/r{related_slew:g}/{kind}"
    if history != STILL:
        name += f"/{history}"
    if relaxed is None:
        measures = ["initial", "before", "final", "delay", "reach"]
    else:
        measures = ["initial", "before", "strobe", "final", "window_min", "window_max", "delay", "reach"]
    return Deck(name=name, text=text, includes=[netlist, model], measures=measures, may_fail=may_fail, facts=facts, smaller_steps=smaller_steps(maxstep),
                start=pulse_start(cell, ports, arc, corner, netlist, model, text, load, maxstep, history=history))


def retention_from(strobe, reach, edge_end):
    """Where a window that follows an output edge opens: one relaxed reach after the edge's half-swing strobe,
    and not before the clock edge has ended."""
    return number(max(strobe + reach, edge_end))


def pulse_deck(cell, ports, arc, edge, case, slew, width, relaxed, corner, header, netlist, model, load, env=None,
               maxstep=PROBE_STEP_PS, shifts=None):
    """One pulse-width probe of a rising-edge flop's clock.

    edge rise is a high pulse, whose leading edge captures the data; edge fall is a low
    pulse, whose trailing edge does. case is the data value that the active edge of the
    pulse must capture. relaxed maps each output edge to its relaxed delay and reach.
    Each active edge is timed at half swing; the windows after it test retention only.
    shifts moves the start of the named windows ("held", "final") by so many ps, for the
    conditioning study.
    """
    shifts = dict(shifts or {})
    unknown = sorted(set(shifts) - {"held", "final"})
    if unknown:
        raise ApcornerError(f"no pulse-probe window named {', '.join(unknown)}")
    env = env or environment()
    voltage = corner.voltage
    vth = thresholds(header, voltage)
    clock_ramp = ramp_ps(slew, header)
    data_ramp = ramp_ps(PULSE_DATA_SLEW_PS, header)
    maxstep = probe_step(maxstep)
    old, new = 1 - case, case
    out_new = new ^ 1 if arc.inverted else new
    out_old = 1 - out_new
    # time 0 is where the snapshot that the deck starts from ends: PROBE_LEAD_PS before the first edge, which
    # comes QUIET_PS after the state pulse's end
    clock = [(0, 0.0)]
    start = PROBE_LEAD_PS
    data = [(0, old * voltage)]
    t = {"initial": number(start - 1)}
    facts = {"test": arc.test, "pulse": edge, "out_start": out_old, "out_end": out_new, "voltage": voltage,
             "threshold": {"rise": vth["out_rise"], "fall": vth["out_fall"]}, "width": number(width)}

    if edge == "rise":
        data += ramp_points(start, data_ramp, new == 1, voltage)
        lead_start = start + data_ramp + RELAXED_PS
        lead_mid = lead_start + clock_ramp / 2
        shape = pulse_points(lead_start, clock_ramp, width, voltage, high=True)
        clock += shape
        back = shape[-1][0] + RELAXED_PS
        data += ramp_points(back, data_ramp, old == 1, voltage)
        next_start = back + data_ramp + RELAXED_PS
        next_mid = next_start + clock_ramp / 2
        clock += ramp_points(next_start, clock_ramp, True, voltage)
        new_edge, old_edge = output_edge(out_new), output_edge(out_old)
        lead = strobe_ps(lead_mid, relaxed[new_edge]["delay"])
        after = strobe_ps(next_mid, relaxed[old_edge]["delay"])
        t.update({"lead": lead,
                  "held_from": number(retention_from(lead, relaxed[new_edge]["reach"], shape[-1][0])
                                      + shifts.get("held", 0)),
                  "held_to": number(next_start - 1), "next": after,
                  "final_from": number(retention_from(after, relaxed[old_edge]["reach"], next_start + clock_ramp)
                                       + shifts.get("final", 0)),
                  "lead_start": number(lead_start), "next_start": number(next_start)})
        if t["held_from"] >= t["held_to"]:
            raise ApcornerError("the pulse probe's hold window is empty")
        stop = number(max(t["final_from"], next_start + clock_ramp) + WINDOW_PS)
        facts.update({"out_final": out_old})
        measures = ["initial", "lead", "held_min", "held_max", "next", "final_min", "final_max",
                    "lead_delay", "next_delay"]
        may_fail = ["lead_delay", "next_delay"]
    else:
        rise_start = start
        clock += ramp_points(rise_start, clock_ramp, True, voltage)
        change = rise_start + clock_ramp + RELAXED_PS
        data += ramp_points(change, data_ramp, new == 1, voltage)
        fall_start = change + data_ramp + RELAXED_PS
        shape = pulse_points(fall_start, clock_ramp, width, voltage, high=False)
        clock += shape
        next_mid = fall_start + clock_ramp / 2 + width
        new_edge = output_edge(out_new)
        if "held" in shifts:
            raise ApcornerError("a low pulse has no held window")
        after = strobe_ps(next_mid, relaxed[new_edge]["delay"])
        t.update({"before": number(fall_start - 1), "next": after,
                  "final_from": number(retention_from(after, relaxed[new_edge]["reach"], shape[-1][0])
                                       + shifts.get("final", 0)),
                  "lead_start": number(fall_start), "next_start": number(next_mid - clock_ramp / 2)})
        stop = number(max(t["final_from"], shape[-1][0]) + WINDOW_PS)
        facts.update({"out_final": out_new})
        measures = ["initial", "before", "next", "final_min", "final_max", "next_delay"]
        may_fail = ["next_delay"]
    stop = fs(stop)
    clock.append((stop, voltage))
    data.append((stop, data[-1][1]))
    t["stop"] = stop

    final_edge = output_edge(facts["out_final"])
    text = env.get_template("decks/pulse.sp.j2").render(
        cell=cell, ports=ports, arc=arc, edge=edge, case=case, corner=corner, slew=number(slew),
        width=number(width), clock=pwl(clock, FS_DECIMALS), data=pwl(data, FS_DECIMALS),
        ties=[(pin, number(value * voltage)) for pin, value in arc.ties],
        load=number(load), t=t, vth=vth, new_edge=output_edge(out_new), final_edge=final_edge,
        model=Path(model).name, netlist=Path(netlist).name, **steady.MARKS, tstep=TSTEP_PS,
        maxstep=maxstep,
    )
    name = f"{cell}/{corner.name}/min_pulse_width/{arc.related}/{edge}/{arc.data}={case}/s{slew:g}/w{number(width):g}"
    return Deck(name=name, text=text, includes=[netlist, model], measures=measures, may_fail=may_fail, facts=facts, smaller_steps=smaller_steps(maxstep),
                start=pulse_start(cell, ports, arc, corner, netlist, model, text, load, maxstep))


# clock-gate probes: CLK is low from the steady state, so the enable latch is transparent and
# takes the inputs' first levels, and one clock pulse like the flop's state pulse, GATE_HISTORY_PS
# after the steady state (or one cycle after the toggled history that starts there), clocks the
# gate before the stimulus, as a clocked design always has (doc/constraints.rst, section Start).
# The history, the pulse and all but the last PROBE_LEAD_PS of the wait after it run in the
# snapshot that the probe starts from: the stimulus of a setup or hold probe starts GATE_START_PS
# after the pulse's end, that of the relaxed and pulse-width probes GATE_RELAXED_START_PS after
# it, and the probe's time 0 is PROBE_LEAD_PS before it.
GATE_HISTORY_PS = 10
GATE_START_PS = 60
GATE_RELAXED_START_PS = GATE_START_PS + RELAXED_PS


def gate_history(voltage):
    """CLK from the probe's time 0, the end of its snapshot: low until the stimulus."""
    return [(0, 0.0)]


# probe stimulus times on a 1 fs grid: with nine significant digits, ngspice stopped with
# "timestep too small" where a ramp starts (ICGx1 hold at 1098.43389 ps, DFFHQNx1 pulse
# width at 1010.61854 ps), and the same decks run on the 1 fs grid
FS_DECIMALS = 3


def fs(value):
    return round(value, FS_DECIMALS)
FULL_SWING_SHARE = 0.90


def placed(setup, start, data_ramp, clock_ramp, separation):
    """The clock's half swing and the data ramp's start, with neither ramp starting before start.

    For setup the data's half swing leads the clock's by separation, for hold it trails it.
    """
    if setup:
        clock_mid = max(start + data_ramp / 2 + separation, start + clock_ramp / 2)
        return clock_mid, clock_mid - separation - data_ramp / 2
    clock_mid = start - min(-clock_ramp / 2, separation - data_ramp / 2)
    return clock_mid, clock_mid + separation - data_ramp / 2


def gate_levels(arc, edge):
    """First and last level of the constrained enable, and whether GCLK pulses on the measured edge and the next."""
    first = 0 if edge == "rise" else 1
    if arc.test == "gate_setup":
        return {"first": first, "pulse_now": edge == "rise", "pulse_next": None}
    if arc.test == "gate_hold":
        return {"first": first, "pulse_now": edge == "fall", "pulse_next": edge == "rise"}
    raise ApcornerError(f"{arc.test} is not a clock-gate constraint test")


def gate_relaxed_deck(cell, ports, arc, related_slew, corner, header, netlist, model, load, env=None,
                      maxstep=PROBE_STEP_PS):
    """GCLK's rise and fall delay and reach at one CLK slew, with the enable long set up and held."""
    env = env or environment()
    voltage = corner.voltage
    vth = thresholds(header, voltage)
    clock_ramp = ramp_ps(related_slew, header)
    maxstep = probe_step(maxstep)
    clock_start = PROBE_LEAD_PS
    fall_start = clock_start + clock_ramp + RELAXED_WINDOW_PS
    stop = number(fall_start + clock_ramp + RELAXED_WINDOW_PS)
    clock = gate_history(voltage) + ramp_points(clock_start, clock_ramp, True, voltage) + \
        ramp_points(fall_start, clock_ramp, False, voltage) + [(stop, 0.0)]
    t = {"initial": number(clock_start - 1), "high": number(fall_start - 1), "stop": stop,
         "clock_start": number(clock_start), "fall_start": number(fall_start)}
    facts = {"test": "gate_relaxed", "voltage": voltage, "relaxed": True, "out_start": 0}
    t["end"] = t["stop"] - 1
    t = {key: fs(value) for key, value in t.items()}
    text = env.get_template("decks/gate.sp.j2").render(
        cell=cell, ports=ports, arc=arc, probe="relaxed", edge="rise", corner=corner, slew=None,
        related_slew=number(related_slew), separation=None, clock=pwl(clock, FS_DECIMALS), data=pwl([(0, voltage), (stop, voltage)], FS_DECIMALS),
        ties=[(pin, number(value * voltage)) for pin, value in arc.ties], load=number(load), t=t, vth=vth,
        model=Path(model).name, netlist=Path(netlist).name, **steady.MARKS, tstep=TSTEP_PS, maxstep=maxstep)
    name = f"{cell}/{corner.name}/gate_relaxed/{arc.pin}-{arc.related}/r{related_slew:g}"
    measures = ["initial", "high", "final", "delay_rise", "reach_rise", "delay_fall", "reach_fall"]
    return Deck(name=name, text=text, includes=[netlist, model], measures=measures, facts=facts, smaller_steps=smaller_steps(maxstep),
                start=pulse_start(cell, ports, arc, corner, netlist, model, text, load, maxstep, GATE_HISTORY_PS,
                                  GATE_RELAXED_START_PS))


def gate_deck(cell, ports, arc, edge, slew, related_slew, separation, relaxed, corner, header, netlist, model, load,
              env=None, maxstep=PROBE_STEP_PS, history=STILL):
    """One setup or hold probe of a clock-gate enable against CLK rising.

    relaxed maps each GCLK edge to its relaxed delay and reach. A setup probe has one
    CLK edge. A hold probe has three (the rise, the fall and the next rise), because it
    judges the current cycle's GCLK and the next one. history names the enable's history
    before the clock pulse that precedes the stimulus (HISTORIES).
    """
    env = env or environment()
    voltage = corner.voltage
    vth = thresholds(header, voltage)
    data_ramp = ramp_ps(slew, header, edge)
    clock_ramp = ramp_ps(related_slew, header)
    maxstep = probe_step(maxstep)
    level = gate_levels(arc, edge)
    start = PROBE_LEAD_PS
    rise, fall = relaxed["rise"], relaxed["fall"]

    clock_mid, moved = placed(arc.test == "gate_setup", start, data_ramp, clock_ramp, separation)
    clock_start = clock_mid - clock_ramp / 2
    data_end = moved + data_ramp
    data = [(0, level["first"] * voltage)] + ramp_points(moved, data_ramp, edge == "rise", voltage)
    clock = gate_history(voltage) + ramp_points(clock_start, clock_ramp, True, voltage)
    t = {"initial": number(min(moved, clock_start) - 1), "clock_start": number(clock_start),
         "strobe": strobe_ps(clock_mid, rise["delay"]), "high_from": strobe_ps(clock_mid, rise["reach"])}

    if arc.test == "gate_setup":
        stop = number(max(t["high_from"], clock_start + clock_ramp, data_end) + WINDOW_PS)
        t.update({"high_to": number(stop - 1), "low_to": number(stop - 1)})
        measures = ["initial", "strobe", "high_min", "high_max", "low_min", "low_max", "delay_rise"]
        may_fail = ["delay_rise"]
    else:
        fall_start = max(t["high_from"], clock_start + clock_ramp) + WINDOW_PS
        fall_mid = fall_start + clock_ramp / 2
        low_to = strobe_ps(fall_mid, fall["reach"])
        next_start = max(low_to + WINDOW_PS, fall_start + clock_ramp + RELAXED_PS, data_end + RELAXED_PS)
        next_mid = next_start + clock_ramp / 2
        clock += ramp_points(fall_start, clock_ramp, False, voltage) + ramp_points(next_start, clock_ramp, True, voltage)
        next_from = strobe_ps(next_mid, rise["reach"])
        stop = number(max(next_from, next_start + clock_ramp) + WINDOW_PS)
        t.update({"high_to": number(fall_start), "fall": strobe_ps(fall_mid, fall["delay"]), "low_to": low_to,
                  "fall_start": number(fall_start), "next_start": number(next_start),
                  "next": strobe_ps(next_mid, rise["delay"]), "next_from": next_from, "next_to": number(stop - 1)})
        measures = ["initial", "strobe", "high_min", "high_max", "fall", "low_min", "low_max", "quiet_min",
                    "quiet_max", "next", "next_min", "next_max", "delay_rise", "delay_fall"]
        may_fail = ["delay_rise", "delay_fall"]
    t["stop"] = stop
    clock.append((stop, voltage))
    data.append((stop, data[-1][1]))

    facts = {"test": arc.test, "edge": edge, "voltage": voltage, "relaxed": False, "out_start": 0,
             "threshold": {"rise": vth["out_rise"], "fall": vth["out_fall"]}, **level,
             "clock_mid": number(clock_mid), "separation": number(separation)}
    t["end"] = t["stop"] - 1
    t = {key: fs(value) for key, value in t.items()}
    text = env.get_template("decks/gate.sp.j2").render(
        cell=cell, ports=ports, arc=arc, probe=arc.test, edge=edge, corner=corner, slew=number(slew),
        related_slew=number(related_slew), separation=number(separation), clock=pwl(clock, FS_DECIMALS), data=pwl(data, FS_DECIMALS),
        ties=[(pin, number(value * voltage)) for pin, value in arc.ties], load=number(load), t=t, vth=vth,
        model=Path(model).name, netlist=Path(netlist).name, **steady.MARKS, tstep=TSTEP_PS, maxstep=maxstep)
    name = (f"{cell}/{corner.name}/{arc.timing_type}/{arc.pin}-{arc.related}/{edge}/s{slew:g}/r{related_slew:g}/"
            f"{number(separation):g}")
    if history != STILL:
        name += f"/{history}"
    return Deck(name=name, text=text, includes=[netlist, model], measures=measures, may_fail=may_fail, facts=facts, smaller_steps=smaller_steps(maxstep),
                start=pulse_start(cell, ports, arc, corner, netlist, model, text, load, maxstep, GATE_HISTORY_PS,
                                  GATE_START_PS, history=history))


def gate_pulse_deck(cell, ports, arc, edge, slew, width, relaxed, corner, header, netlist, model, load, env=None,
                    maxstep=PROBE_STEP_PS):
    """One pulse-width probe of the clock gate's CLK.

    edge rise is a high pulse with the enable set, which must come out as a full-swing
    GCLK pulse of at least FULL_SWING_SHARE of its width. edge fall is a low pulse: the
    enable rises while CLK is high and the latch is closed, so only the low pulse lets
    the latch take it, and the next rising edge must pulse GCLK in time.
    """
    env = env or environment()
    voltage = corner.voltage
    vth = thresholds(header, voltage)
    clock_ramp = ramp_ps(slew, header)
    data_ramp = ramp_ps(PULSE_DATA_SLEW_PS, header)
    maxstep = probe_step(maxstep)
    rise, fall = relaxed["rise"], relaxed["fall"]
    start = PROBE_LEAD_PS
    clock = gate_history(voltage)
    t = {"initial": number(start - 1)}
    facts = {"test": arc.test, "pulse": edge, "voltage": voltage, "out_start": 0, "width": number(width),
             "threshold": {"rise": vth["out_rise"], "fall": vth["out_fall"]}}

    if edge == "rise":
        data = [(0, voltage)]
        shape = pulse_points(start, clock_ramp, width, voltage, high=True)
        clock += shape
        trail_mid = start + clock_ramp / 2 + width
        low_from = strobe_ps(trail_mid, fall["reach"])
        stop = number(max(low_from, shape[-1][0]) + WINDOW_PS)
        t.update({"lead_start": number(start), "low_from": low_from})
        measures = ["initial", "peak", "low_min", "low_max", "width"]
        may_fail = ["width"]
    else:
        data = [(0, 0.0)]
        clock += ramp_points(start, clock_ramp, True, voltage)
        change = start + clock_ramp + RELAXED_PS
        data += ramp_points(change, data_ramp, True, voltage)
        fall_start = change + data_ramp + RELAXED_PS
        shape = pulse_points(fall_start, clock_ramp, width, voltage, high=False)
        clock += shape
        next_mid = fall_start + clock_ramp / 2 + width
        next_from = strobe_ps(next_mid, rise["reach"])
        stop = number(max(next_from, shape[-1][0]) + WINDOW_PS)
        t.update({"before": number(fall_start - 1), "next": strobe_ps(next_mid, rise["delay"]), "next_from": next_from,
                  "next_start": number(next_mid - clock_ramp / 2), "quiet_from": number(start),
                  "quiet_to": number(fall_start - 1)})
        measures = ["initial", "before", "quiet_min", "quiet_max", "next", "next_min", "next_max", "next_delay"]
        may_fail = ["next_delay"]
    t["stop"] = stop
    clock.append((stop, clock[-1][1]))
    data.append((stop, data[-1][1]))

    t["end"] = t["stop"] - 1
    t = {key: fs(value) for key, value in t.items()}
    text = env.get_template("decks/gate_pulse.sp.j2").render(
        cell=cell, ports=ports, arc=arc, edge=edge, corner=corner, slew=number(slew), width=number(width),
        clock=pwl(clock, FS_DECIMALS), data=pwl(data, FS_DECIMALS), ties=[(pin, number(value * voltage)) for pin, value in arc.ties],
        load=number(load), t=t, vth=vth, model=Path(model).name, netlist=Path(netlist).name, **steady.MARKS,
        tstep=TSTEP_PS, maxstep=maxstep)
    name = f"{cell}/{corner.name}/min_pulse_width/{arc.related}/{edge}/s{slew:g}/w{number(width):g}"
    return Deck(name=name, text=text, includes=[netlist, model], measures=measures, may_fail=may_fail, facts=facts, smaller_steps=smaller_steps(maxstep),
                start=pulse_start(cell, ports, arc, corner, netlist, model, text, load, maxstep, GATE_HISTORY_PS,
                                  GATE_RELAXED_START_PS))


# latch probes: the first edge comes LATCH_START_PS after the steady state, which the inputs'
# first levels fix, because an open latch follows D and a closed one holds the bit it was set to
LATCH_START_PS = 50
LATCH_TESTS = ("latch_setup", "latch_hold", "latch_pulse")


def output_thresholds(header, voltage):
    vth = thresholds(header, voltage)
    return {"rise": vth["out_rise"], "fall": vth["out_fall"]}


def latch_render(cell, ports, arc, probe, title, clock_note, clock, data, t, facts, measures, may_fail, name,
                 corner, header, netlist, model, load, env, maxstep, trigger=None, trigger_edge=None):
    vth = thresholds(header, corner.voltage)
    out_edge = output_edge(facts["out_end"])
    t["end"] = t["stop"] - 1
    t = {key: fs(value) for key, value in t.items()}
    clock.append((t["stop"], clock[-1][1]))
    data.append((t["stop"], data[-1][1]))
    text = env.get_template("decks/latch.sp.j2").render(
        cell=cell, ports=ports, arc=arc, probe=probe, title=title, clock_note=clock_note, corner=corner,
        clock=pwl(clock, FS_DECIMALS), data=pwl(data, FS_DECIMALS), load=number(load), t=t, vth=vth,
        trigger=trigger, trigger_edge=trigger_edge, out_edge=out_edge,
        reach_level=vth["upper_rise"] if out_edge == "rise" else vth["lower_fall"],
        model=Path(model).name, netlist=Path(netlist).name, **steady.MARKS, tstep=TSTEP_PS, maxstep=maxstep)
    return Deck(name=name, text=text, includes=[netlist, model], measures=measures, may_fail=may_fail, facts=facts,
                smaller_steps=smaller_steps(maxstep), start=steady.request_for(cell, ports, corner, netlist, model, text))


def latch_deck(cell, ports, arc, edge, slew, related_slew, separation, relaxed, corner, header, netlist, model, load,
               env=None, maxstep=PROBE_STEP_PS):
    """One setup or hold probe of a latch's data against its closing (falling) clock edge, or with relaxed None
    the transparent probe that gives the relaxed data-to-output delay and reach of the data edge.

    Every probe starts with the clock high, so the latch is open and the output shows the old
    data. Setup: the data moves to the new value separation ps before the clock's half swing,
    and goes back to the old value after the clock has fallen; the output must take the new
    value within the relaxed delay plus 10% and keep it. Hold: the data moves separation ps
    after the clock's half swing, and the output must keep the old value.
    """
    if arc.test not in ("latch_setup", "latch_hold"):
        raise ApcornerError(f"{arc.test} is not a latch constraint test")
    env = env or environment()
    voltage = corner.voltage
    maxstep = probe_step(maxstep)
    data_ramp = ramp_ps(slew, header, edge)
    clock_ramp = ramp_ps(related_slew, header, "fall")
    sharp = ramp_ps(PULSE_DATA_SLEW_PS, header, "fall" if edge == "rise" else "rise")
    new = 1 if edge == "rise" else 0
    old = 1 - new
    out_old = old ^ 1 if arc.inverted else old
    out_new = 1 - out_old
    start = LATCH_START_PS
    data = [(0, old * voltage)]
    clock = [(0, voltage)]
    facts = {"test": arc.test, "edge": edge, "voltage": voltage, "out_start": out_old,
             "threshold": output_thresholds(header, voltage)}

    if relaxed is None:
        data += ramp_points(start, data_ramp, new == 1, voltage)
        t = {"initial": number(start - 1), "before": number(start - 1), "trigger_start": number(start),
             "stop": fs(start + data_ramp + RELAXED_WINDOW_PS)}
        facts.update({"out_end": out_new, "relaxed": True})
        title = (f"transparent probe: {cell} {arc.data} {edge} to {arc.output} with {arc.related} high, "
                 f"slew {number(slew)} ps")
        name = f"{cell}/{corner.name}/latch_transparent/{arc.data}-{arc.output}/{edge}/s{slew:g}"
        return latch_render(cell, ports, arc, "transparent", title, "high from the start, so the latch is open",
                            clock, data, t, facts, ["initial", "before", "final", "delay", "reach"], [], name,
                            corner, header, netlist, model, load, env, maxstep, arc.data, edge)

    clock_mid, moved = placed(arc.test == "latch_setup", start, data_ramp, clock_ramp, separation)
    clock_start = clock_mid - clock_ramp / 2
    data_mid = moved + data_ramp / 2
    data_end = moved + data_ramp
    clock += ramp_points(clock_start, clock_ramp, False, voltage)
    data += ramp_points(moved, data_ramp, new == 1, voltage)
    t = {"initial": number(min(moved, clock_start) - 1), "trigger_start": number(moved)}
    facts.update({"relaxed": False, "clock_mid": number(clock_mid), "separation": number(separation)})

    if arc.test == "latch_setup":
        strobe = strobe_ps(data_mid, relaxed["delay"])
        held_from = strobe_ps(data_mid, relaxed["reach"])
        back = max(clock_start + clock_ramp, data_end, held_from) + RELAXED_PS
        data += ramp_points(back, sharp, old == 1, voltage)
        t.update({"strobe": strobe, "held_from": held_from, "back": number(back),
                  "stop": number(back + sharp + RELAXED_PS)})
        facts["out_end"] = out_new
        measures, may_fail = ["initial", "strobe", "held_min", "held_max", "delay"], ["delay"]
    else:
        latest = max(clock_mid, data_end)
        t["stop"] = number(max(strobe_ps(latest, relaxed["reach"]), clock_start + clock_ramp, data_end) + WINDOW_PS)
        facts["out_end"] = out_old
        measures, may_fail = ["initial", "window_min", "window_max"], []

    title = (f"{arc.timing_type} probe: {cell} {arc.pin} {edge} against {arc.related} fall, separation "
             f"{number(separation)} ps, slews {number(slew)} and {number(related_slew)} ps")
    name = (f"{cell}/{corner.name}/{arc.timing_type}/{arc.pin}-{arc.related}/{edge}/s{slew:g}/r{related_slew:g}/"
            f"{number(separation):g}")
    return latch_render(cell, ports, arc, arc.test[len("latch_"):], title,
                        "high from the start, so the latch is open, then the closing edge", clock, data, t, facts,
                        measures, may_fail, name, corner, header, netlist, model, load, env, maxstep, arc.data, edge)


def latch_pulse_deck(cell, ports, arc, case, slew, width, relaxed, corner, header, netlist, model, load, env=None,
                     maxstep=PROBE_STEP_PS):
    """One high pulse-width probe of a latch's clock, or with relaxed None the probe that gives the relaxed
    clock-to-output delay and reach.

    The clock starts low, so the latch holds the old data, and the data moves to case while
    the latch is closed. The pulse must open the latch long enough for the output to take
    case within the relaxed delay plus 10%, and the output must keep it after the pulse,
    when the data goes back to the old value.
    """
    if arc.test != "latch_pulse":
        raise ApcornerError(f"{arc.test} is not a latch pulse-width test")
    env = env or environment()
    voltage = corner.voltage
    maxstep = probe_step(maxstep)
    clock_ramp = ramp_ps(slew, header)
    new, old = case, 1 - case
    sharp_new = ramp_ps(PULSE_DATA_SLEW_PS, header, "rise" if new == 1 else "fall")
    sharp_old = ramp_ps(PULSE_DATA_SLEW_PS, header, "rise" if old == 1 else "fall")
    out_new = new ^ 1 if arc.inverted else new
    start = LATCH_START_PS
    data = [(0, old * voltage)] + ramp_points(start, sharp_new, new == 1, voltage)
    clock = [(0, 0.0)]
    lead_start = start + sharp_new + RELAXED_PS
    lead_mid = lead_start + clock_ramp / 2
    facts = {"test": arc.test, "pulse": "rise", "case": case, "voltage": voltage, "out_start": 1 - out_new,
             "out_end": out_new, "threshold": output_thresholds(header, voltage)}
    t = {"initial": number(start - 1), "before": number(lead_start - 1), "trigger_start": number(lead_start)}

    if relaxed is None:
        clock += ramp_points(lead_start, clock_ramp, True, voltage)
        t["stop"] = fs(lead_start + clock_ramp + RELAXED_WINDOW_PS)
        facts["relaxed"] = True
        title = f"relaxed clock probe: {cell} {arc.related} rise to {arc.output} with {arc.data}={case}, slew {number(slew)} ps"
        name = f"{cell}/{corner.name}/latch_clock/{arc.related}-{arc.output}/{arc.data}={case}/s{slew:g}"
        return latch_render(cell, ports, arc, "clock", title, "low from the start, so the latch is closed, then it opens",
                            clock, data, t, facts, ["initial", "before", "final", "delay", "reach"], [], name,
                            corner, header, netlist, model, load, env, maxstep, arc.related, "rise")

    shape = pulse_points(lead_start, clock_ramp, width, voltage, high=True)
    clock += shape
    strobe = strobe_ps(lead_mid, relaxed["delay"])
    held_from = strobe_ps(lead_mid, relaxed["reach"])
    back = max(shape[-1][0], held_from) + RELAXED_PS
    data += ramp_points(back, sharp_old, old == 1, voltage)
    t.update({"strobe": strobe, "held_from": held_from, "back": number(back),
              "stop": number(back + sharp_old + RELAXED_PS)})
    facts.update({"relaxed": False, "width": number(width)})
    title = (f"min_pulse_width probe: {cell} {arc.related} high pulse of {number(width)} ps with {arc.data}={case}, "
             f"slew {number(slew)} ps")
    name = f"{cell}/{corner.name}/min_pulse_width/{arc.related}/rise/{arc.data}={case}/s{slew:g}/w{number(width):g}"
    return latch_render(cell, ports, arc, "pulse", title, "low from the start, so the latch is closed; a pulse "
                        "narrower than its ramps is a triangle", clock, data, t, facts,
                        ["initial", "before", "strobe", "held_min", "held_max", "delay"], ["delay"], name,
                        corner, header, netlist, model, load, env, maxstep, arc.related, "rise")
