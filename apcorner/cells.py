"""Cell kinds: pins, functions, Liberty groups and the arcs to measure."""

from dataclasses import dataclass

from .errors import ApcornerError


@dataclass(frozen=True)
class Pin:
    """A pin; clock_gate names its Liberty clock-gate role (clock_gate_enable_pin and so on)."""

    name: str
    direction: str
    clock: bool = False
    function: str = ""
    state_function: str = ""
    internal_node: str = ""
    clock_gate: str = ""


@dataclass(frozen=True)
class DelayArc:
    """A delay arc: the related pin's rising edge moves the output, or with timing_type
    combinational the related pin passes through a transparent latch (ties hold it open)."""

    related: str
    output: str
    timing_type: str
    timing_sense: str
    data: str
    inverted: bool
    ties: tuple = ()
    states: tuple = ()
    start_low: bool = False

    def side_states(self):
        """The ties of every side state to measure; a table keeps the slowest of them at each point."""
        return self.states or (self.ties,)


def state_name(ties):
    return ",".join(f"{pin}={level:g}" for pin, level in ties) or "none"


@dataclass(frozen=True)
class ConstraintArc:
    """A constraint of pin against an edge of the related pin, judged by the pass test of its class.

    The classes are flop_setup, flop_hold and flop_pulse, for the clock gate gate_setup,
    gate_hold and gate_pulse, all against the rising edge, and for a latch latch_setup and
    latch_hold against the falling (closing) edge and latch_pulse. output and data name the
    output that the test watches and the pin that sets the captured value.
    """

    pin: str
    related: str
    timing_type: str
    test: str
    output: str
    data: str
    inverted: bool
    ties: tuple = ()


@dataclass(frozen=True)
class CapacitanceProbe:
    """One pin switched with the other inputs tied; a pin has one probe for each side state."""

    pin: str
    ties: tuple

    @property
    def state(self):
        return ",".join(f"{pin}={level:g}" for pin, level in self.ties)


@dataclass(frozen=True)
class CellKind:
    name: str
    pins: tuple
    ff: dict
    delay_arcs: tuple
    capacitance: tuple
    constraints: tuple = ()
    latch: dict = None
    statetable: dict = None
    clock_gating: str = ""
    stored_bit: tuple = ()
    steady_output: tuple = ()

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(name)


# each of CLK and D switched with the other input at either level
CLOCK_AND_DATA_PROBES = (
    CapacitanceProbe("CLK", (("D", 0.0),)),
    CapacitanceProbe("CLK", (("D", 1.0),)),
    CapacitanceProbe("D", (("CLK", 0.0),)),
    CapacitanceProbe("D", (("CLK", 1.0),)),
)

RISING_FLOP_QN = CellKind(
    name="rising-edge flop, QN only",
    pins=(
        Pin("CLK", "input", clock=True),
        Pin("D", "input"),
        Pin("QN", "output", function="IQN"),
    ),
    ff={"outputs": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"},
    delay_arcs=(
        DelayArc(
            related="CLK",
            output="QN",
            timing_type="rising_edge",
            timing_sense="non_unate",
            data="D",
            inverted=True,
        ),
    ),
    capacitance=CLOCK_AND_DATA_PROBES,
    stored_bit=("D",),
    steady_output=("QN", True, ""),
    constraints=(
        ConstraintArc("D", "CLK", "setup_rising", "flop_setup", "QN", "D", True),
        ConstraintArc("D", "CLK", "hold_rising", "flop_hold", "QN", "D", True),
        ConstraintArc("CLK", "CLK", "min_pulse_width", "flop_pulse", "QN", "D", True),
    ),
)

# the latch's constraints on its closing edge and its clock's high pulse; the engine measures
# them, but HIGH_LATCH does not list them until the CI run has room for their probes (signoff/pending)
HIGH_LATCH_CONSTRAINTS = (
    ConstraintArc("D", "CLK", "setup_falling", "latch_setup", "Q", "D", False),
    ConstraintArc("D", "CLK", "hold_falling", "latch_hold", "Q", "D", False),
    ConstraintArc("CLK", "CLK", "min_pulse_width", "latch_pulse", "Q", "D", False),
)

HIGH_LATCH = CellKind(
    name="latch, transparent while CLK is high",
    pins=(
        Pin("CLK", "input", clock=True),
        Pin("D", "input"),
        Pin("Q", "output", function="IQ"),
    ),
    ff=None,
    latch={"outputs": ("IQ", "IQN"), "enable": "CLK", "data_in": "D"},
    delay_arcs=(
        DelayArc(
            related="CLK",
            output="Q",
            timing_type="rising_edge",
            timing_sense="non_unate",
            data="D",
            inverted=False,
        ),
        DelayArc(
            related="D",
            output="Q",
            timing_type="combinational",
            timing_sense="positive_unate",
            data="D",
            inverted=False,
            ties=(("CLK", 1.0),),
        ),
    ),
    capacitance=CLOCK_AND_DATA_PROBES,
    stored_bit=("D",),
    steady_output=("Q", False, ""),
)

# the enable latch is transparent while CLK is low; GCLK is CLK gated by its output
CLOCK_GATE = CellKind(
    name="integrated clock gate, latch before the AND",
    pins=(
        Pin("CLK", "input", clock=True, clock_gate="clock_gate_clock_pin"),
        Pin("ENA", "input", clock_gate="clock_gate_enable_pin"),
        Pin("SE", "input", clock_gate="clock_gate_test_pin"),
        Pin("GCLK", "output", state_function="CLK & IQ", clock_gate="clock_gate_out_pin"),
        Pin("IQ", "internal", internal_node="IQ"),
    ),
    ff=None,
    statetable={
        "inputs": ("CLK", "ENA", "SE"),
        "outputs": ("IQ",),
        "rows": (
            ("L L L", "-", "L"),
            ("L L H", "-", "H"),
            ("L H L", "-", "H"),
            ("L H H", "-", "H"),
            ("H - -", "-", "N"),
        ),
    },
    clock_gating="latch_posedge_precontrol",
    stored_bit=("ENA", "SE"),
    steady_output=("GCLK", False, "CLK"),
    delay_arcs=(
        DelayArc(
            related="CLK",
            output="GCLK",
            timing_type="combinational",
            timing_sense="positive_unate",
            data="ENA",
            inverted=False,
            states=((("ENA", 1.0), ("SE", 0.0)), (("ENA", 0.0), ("SE", 1.0)), (("ENA", 1.0), ("SE", 1.0))),
            start_low=True,
        ),
    ),
    capacitance=(
        CapacitanceProbe("CLK", (("ENA", 0.0), ("SE", 0.0))),
        CapacitanceProbe("CLK", (("ENA", 1.0), ("SE", 0.0))),
        CapacitanceProbe("ENA", (("CLK", 0.0), ("SE", 0.0))),
        CapacitanceProbe("ENA", (("CLK", 1.0), ("SE", 0.0))),
        CapacitanceProbe("SE", (("CLK", 0.0), ("ENA", 0.0))),
        CapacitanceProbe("SE", (("CLK", 1.0), ("ENA", 0.0))),
    ),
    constraints=(
        ConstraintArc("ENA", "CLK", "setup_rising", "gate_setup", "GCLK", "ENA", False, (("SE", 0.0),)),
        ConstraintArc("ENA", "CLK", "hold_rising", "gate_hold", "GCLK", "ENA", False, (("SE", 0.0),)),
        ConstraintArc("SE", "CLK", "setup_rising", "gate_setup", "GCLK", "SE", False, (("ENA", 0.0),)),
        ConstraintArc("SE", "CLK", "hold_rising", "gate_hold", "GCLK", "SE", False, (("ENA", 0.0),)),
        ConstraintArc("CLK", "CLK", "min_pulse_width", "gate_pulse", "GCLK", "ENA", False, (("SE", 0.0),)),
    ),
)

# storage nodes of each cell as named inside its kit subcircuit, each with the level it takes
# for a stored 1 (the master and slave latch nodes of a flop, the loop of a latch)
FLOP_NODES = (("N_M6_g", 0), ("N_M5_g", 1), ("N_M10_g", 1), ("N_M9_g", 0))
STORAGE_NODES = {
    "DFFHQNx1_ASAP7_75t_R": FLOP_NODES,
    "DFFHQNx3_ASAP7_75t_L": FLOP_NODES,
    "DHLx2_ASAP7_75t_R": (("N_M6_g", 0), ("N_M5_g", 1)),
    "ICGx1_ASAP7_75t_R": (("N_M6_g", 1), ("N_M5_g", 0)),
}

KINDS = {
    "DFFHQNx1_ASAP7_75t_R": RISING_FLOP_QN,
    "DFFHQNx3_ASAP7_75t_L": RISING_FLOP_QN,
    "DHLx2_ASAP7_75t_R": HIGH_LATCH,
    "ICGx1_ASAP7_75t_R": CLOCK_GATE,
}

FIRST_RELEASE = (
    "DFFHQNx1_ASAP7_75t_R",
    "DFFHQNx3_ASAP7_75t_L",
    "SDFHx2_ASAP7_75t_R",
    "DFFASRHQNx1_ASAP7_75t_SL",
    "DHLx2_ASAP7_75t_R",
    "ICGx1_ASAP7_75t_R",
)


def kind(cell):
    if cell not in KINDS:
        described = ", ".join(sorted(KINDS))
        raise ApcornerError(f"{cell} is in the kit but has no cell description yet; described cells: {described}")
    return KINDS[cell]


def storage_nodes(cell):
    if cell not in STORAGE_NODES:
        raise ApcornerError(f"{cell} has no storage nodes described, so no deck of it can start from its steady state")
    return STORAGE_NODES[cell]


def stored_bit(cell, levels):
    """The bit that a cell holds after its inputs have stayed at levels (pin to 0 or 1) since its last clock.

    A flop or latch holds its data input, and the clock gate's latch the OR of its enables,
    so the state that the initial pulse of a deck writes is the one the deck starts in.
    """
    pins = kind(cell).stored_bit
    missing = [pin for pin in pins if pin not in levels]
    if not pins or missing:
        raise ApcornerError(f"{cell}: no stored bit from the inputs {levels} (needs {', '.join(pins) or 'a rule'})")
    return int(any(levels[pin] for pin in pins))


def steady_output(cell, levels, bit):
    """The output pin and the level it shows in the steady state of bit with the inputs at levels."""
    pin, inverted, gate = kind(cell).steady_output
    level = bit ^ 1 if inverted else bit
    if gate:
        level &= levels[gate]
    return pin, level
