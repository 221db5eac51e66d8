"""Deck rendering from the Jinja2 templates under templates/decks."""

from pathlib import Path

import jinja2

from .spice import Deck

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# print step and largest step of every transient; see reports/time-step.md, made by python -m apcorner.stepstudy
TSTEP_PS = 0.5
MAXSTEP_PS = 1.0

# stimulus times (ps); the strobes in each deck catch a window that proves too short
POWER_UP_PS = 10
INIT_PS = 100
INIT_HIGH_PS = 150
GAP_PS = 300
SETTLE_BASE_PS = 300
SETTLE_PS_PER_FF = 20
CAP_SLEW_PS = 20.0
CAP_TAIL_PS = 1000
CAP_SETTLE_CHECK_PS = 100

DELAY_MEASURES = ("delay_fall", "slew_fall", "delay_rise", "slew_rise", "before_a", "after_a", "before_b", "after_b")


def environment(root=TEMPLATES):
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(root)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    env.filters["num"] = lambda value: f"{value:.6g}"
    return env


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


def delay_deck(cell, ports, arc, corner, header, slew, load, netlist, model, env=None, maxstep=MAXSTEP_PS):
    env = env or environment()
    voltage = corner.voltage
    ramp = ramp_ps(slew, header)
    # edge a must pull the output low
    data_a = 1.0 if arc.inverted else 0.0
    values = {
        "data_init": number((1.0 - data_a) * voltage),
        "data_a": number(data_a * voltage),
    }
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
        t=delay_times(ramp, load),
        v=values,
        vth=thresholds(header, voltage),
        model=Path(model).name,
        netlist=Path(netlist).name,
        power_up=POWER_UP_PS,
        tstep=TSTEP_PS,
        maxstep=maxstep,
    )
    measures = list(DELAY_MEASURES)
    name = f"{cell}/{corner.name}/delay/{arc.related}-{arc.output}/s{slew:g}/c{load:g}"
    return Deck(name=name, text=text, includes=[netlist, model], measures=measures)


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
        power_up=POWER_UP_PS,
        tstep=TSTEP_PS,
        maxstep=MAXSTEP_PS,
    )
    name = f"{cell}/{corner.name}/capacitance/{probe.pin}/{probe.state}"
    measures = ["charge_rise", "charge_fall", "tail_rise", "tail_fall"] + [
        f"{edge}_{when}_{number}" for number in range(len(nodes))
        for edge in ("rise", "fall") for when in ("early", "end")]
    return Deck(name=name, text=text, includes=[netlist, model], measures=measures)
