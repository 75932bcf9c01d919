import itertools
from dataclasses import dataclass, field

from . import kit
from .logic import Expression, when_string

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
OUTPUT_EDGES = ("rise", "fall")
THREE_STATE_TYPES = ("three_state_enable", "three_state_enable_rise", "three_state_enable_fall",
                     "three_state_disable", "three_state_disable_rise", "three_state_disable_fall")
SEQUENTIAL_TYPES = ("rising_edge", "clear")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def arc_tables(timing_type, timing_sense=None):
    """Timing and power tables that an arc of this type is written with, or None for a type we do not write.

    A rising_edge arc of one sense carries the output edge of that sense only (the kit's hdll flops
    split CLK to Q by D), and a clear arc the falling output.
    """
    if timing_type not in ("combinational",) + THREE_STATE_TYPES + SEQUENTIAL_TYPES:
        return None
    edges = OUTPUT_EDGES
    if timing_type.endswith(("_rise", "_fall")):
        edges = (timing_type.rsplit("_", 1)[1],)
    elif timing_type == "rising_edge":
        edges = {"positive_unate": ("rise",), "negative_unate": ("fall",)}.get(timing_sense, OUTPUT_EDGES)
    elif timing_type == "clear":
        edges = ("fall",)
    timing = [f"cell_{edge}" for edge in edges]
    power = ()
    if not timing_type.startswith("three_state_disable"):
        timing += [f"{edge}_transition" for edge in edges]
        power = tuple(name for name in POWER_TABLES if name.split("_")[0] in edges)
    return tuple(name for name in TIMING_TABLES if name in timing), power


@dataclass
class Arc:
    output: str
    related: str
    timing_type: str
    timing_sense: str
    when: str | None
    states: list                 # side-input states, each {pin: 0 or 1}
    edges: list                  # per state: input edge -> output edge, "rise" or "fall"
    index_1: list = field(default_factory=list)
    index_2: list = field(default_factory=list)
    power_when: str | None = None   # when of the internal_power group

    @property
    def kind(self):
        """delay, enable (Z held at the other rail until the edge) or disable (Z pulled away)."""
        if self.timing_type.startswith("three_state_enable"):
            return "enable"
        if self.timing_type.startswith("three_state_disable"):
            return "disable"
        return "delay"

    def cases(self):
        """(state index, input edge, output edge) of every edge the arc is measured on."""
        return [(index, edge, output) for index, edges in enumerate(self.edges) for edge, output in edges.items()]

    @property
    def output_edges(self):
        found = {output for _index, _edge, output in self.cases()}
        return tuple(edge for edge in OUTPUT_EDGES if edge in found)

    @property
    def tables(self):
        """Timing tables the arc is written with: no transition for a disable arc."""
        names = [f"cell_{edge}" for edge in self.output_edges]
        if self.kind != "disable":
            names += [f"{edge}_transition" for edge in self.output_edges]
        return tuple(name for name in TIMING_TABLES if name in names)

    @property
    def power_tables(self):
        if self.kind == "disable":
            return ()
        return tuple(f"{edge}_power" for edge in self.output_edges)

    @property
    def name(self):
        text = f"{self.related}->{self.output} {self.timing_sense}"
        return text + (f" when {self.when}" if self.when else "")

    @property
    def key(self):
        return arc_key(self.related, self.output, self.timing_type, self.timing_sense, self.when)


@dataclass
class Constraint:
    """A setup, hold, recovery, removal or pulse-width group of a flop's input pin, as the kit has it."""
    pin: str                     # the constrained pin, where the group sits
    related: str
    timing_type: str
    tables: tuple                # rise_constraint and fall_constraint, or one of them
    index_1: list                # related pin's transition
    index_2: list | None = None  # constrained pin's transition; None for a pulse width

    @property
    def name(self):
        return f"{self.pin} {self.timing_type} {self.related}"

    @property
    def key(self):
        return f"{self.related}_{self.pin}_{self.timing_type}"


@dataclass
class Flop:
    """The ff group of a cell: storage names, clock, data and clear, as Liberty writes them."""
    variables: tuple             # ("IQ", "IQ_N")
    clocked_on: str
    next_state: str
    clear: str | None = None

    @property
    def clock(self):
        return Expression(self.clocked_on).names().pop()

    @property
    def data(self):
        return Expression(self.next_state).names().pop()

    def cleared(self, state):
        return bool(self.clear) and Expression(self.clear)(state)

    @property
    def clear_pin(self):
        return Expression(self.clear).names().pop() if self.clear else None

    @property
    def clear_level(self):
        """The level of the clear pin that clears the flop."""
        pin = self.clear_pin
        return 0 if Expression(self.clear)({pin: 0}) else 1


def arc_key(related, output, timing_type, timing_sense, when):
    """File-safe name of an arc, as in liberty/grids/LIB.json."""
    parts = [related, output, timing_type, timing_sense]
    if when:
        parts.append(when.replace("&", ".").replace("!", "~").strip("()"))
    return "_".join(parts)


@dataclass
class Cell:
    lib: str
    name: str
    area: float
    inputs: list
    outputs: dict                # pin -> function text
    ports: list                  # schematic order
    arcs: list
    leakage_states: list
    three_state: dict = field(default_factory=dict)   # output pin -> condition under which it floats
    flop: Flop | None = None
    constraints: list = field(default_factory=list)
    stored: str | None = None    # the output that shows the stored bit


def allowed_states(others, when):
    """Every state of the other pins that a when allows, in counting order."""
    condition = Expression(when) if when else None
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if not condition or condition(state):
            yield state


def sensitised_states(function, related, others, sense, when, floating=None):
    """Side states in which the related pin moves the output with the given sense, the output driven."""
    states = []
    for state in allowed_states(others, when):
        if floating and (floating({**state, related: 0}) or floating({**state, related: 1})):
            continue
        low = function({**state, related: 0})
        high = function({**state, related: 1})
        if low == high:
            continue
        if sense == "positive_unate" and not high:
            continue
        if sense == "negative_unate" and high:
            continue
        states.append(state)
    return states


def edges_for(function, related, state):
    high = function({**state, related: 1})
    return {"rise": "rise" if high else "fall", "fall": "fall" if high else "rise"}


def three_state_arc(function, floating, related, others, timing_type, when):
    """Side states and edges of an enable or disable arc.

    An enable edge of the related pin turns the driver on, and the output leaves the other rail for
    the level of its function. A disable edge turns it off: the output leaves its driven level, a
    rise from 0 and a fall from 1. A _rise or _fall suffix keeps that output edge only.
    """
    enable = timing_type.startswith("three_state_enable")
    only = timing_type.rsplit("_", 1)[1] if timing_type.endswith(("_rise", "_fall")) else None
    states, edges = [], []
    for state in allowed_states(others, when):
        off = {level: floating({**state, related: level}) for level in (0, 1)}
        if off[0] == off[1]:
            continue
        driven_level = 0 if off[1] else 1
        edge = ("fall" if driven_level == 0 else "rise") if enable else ("rise" if driven_level == 0 else "fall")
        high = function({**state, related: driven_level})
        output = ("rise" if high else "fall") if enable else ("rise" if not high else "fall")
        if only and output != only:
            continue
        states.append(state)
        edges.append({edge: output})
    return states, edges


def flop_arc(flop, related, others, timing_type, sense, when):
    """Side states and edges of a rising_edge or clear arc.

    A clock edge moves the output to the data's level, from the other bit; a clear edge moves an
    output that holds 1 to 0, in every state of the other pins that its when allows.
    """
    states, edges = [], []
    for state in allowed_states(others, when):
        if timing_type == "rising_edge":
            if flop.cleared({**state, related: 1}):
                continue
            high = Expression(flop.next_state)(state)
            if (sense == "positive_unate" and not high) or (sense == "negative_unate" and high):
                continue
            states.append(state)
            edges.append({"rise": "rise" if high else "fall"})
        else:
            edge = "fall" if flop.clear_level == 0 else "rise"
            states.append(state)
            edges.append({edge: "fall"})
    return states, edges


def load_flop(group):
    found = group.get_groups("ff")
    if not found:
        return None
    if len(found) != 1:
        raise NotImplementedError("a cell with more than one ff group is not characterised")
    ff = found[0]
    unknown = {attribute.name for attribute in ff.attributes} - {"clocked_on", "next_state", "clear"}
    if unknown:
        raise NotImplementedError(f"ff attributes {', '.join(sorted(unknown))} are not characterised")
    flop = Flop(tuple(kit.unquote(name) for name in ff.args), kit.unquote(ff["clocked_on"]),
                kit.unquote(ff["next_state"]), kit.unquote(ff.get("clear")))
    if flop.clocked_on != flop.clock:
        raise NotImplementedError(f"clocked_on {flop.clocked_on}: only a rising clock pin is characterised")
    return flop


def load_constraint(pin, timing, timing_type):
    related = kit.unquote(timing["related_pin"])
    names = tuple(name for name in CONSTRAINT_TABLES if timing.get_groups(name))
    if not names:
        raise ValueError(f"{pin} {timing_type}: no constraint table")
    table = timing.get_groups(names[0])[0]
    index_1 = [float(value) for value in table.get_array("index_1")[0]]
    index_2 = None
    if timing_type != "min_pulse_width":
        index_2 = [float(value) for value in table.get_array("index_2")[0]]
    return Constraint(pin, related, timing_type, names, index_1, index_2)


def flop_leakage_states(inputs, flop, stored):
    """Every input state with either stored bit, except a set bit under clear."""
    states = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        for bit in (0, 1):
            if bit and flop.cleared(state):
                continue
            states.append({**state, stored: bit})
    return states


def power_when(arc, arcs):
    """The when of an arc's internal_power group: its own, or that of its side states where two
    arcs from one pin share a timing when (the non-unate arcs of a cell whose kit gives no when)."""
    shared = [other for other in arcs if other.related == arc.related and other.output == arc.output
              and other.when == arc.when and other.power_tables]
    if arc.when or len(shared) < 2:
        return arc.when
    terms = [when_string(state) for state in arc.states]
    return terms[0] if len(terms) == 1 else " | ".join(f"({term})" for term in terms)


def load_cell(lib_name, short):
    lib = kit.library(lib_name)
    name = lib.cell(short)
    group = kit.shipped(lib).get_group("cell", name)
    if group is None:
        raise KeyError(f"{name} not in the shipped library")
    inputs, outputs, arcs, three_state = [], {}, [], {}
    constraints = []
    flop = load_flop(group)
    pins = group.get_groups("pin")
    for pin in pins:
        direction = kit.unquote(pin["direction"])
        if direction == "input":
            inputs.append(kit.unquote(pin.args[0]))
        elif direction == "output":
            outputs[kit.unquote(pin.args[0])] = kit.unquote(pin["function"])
            if pin["three_state"] is not None:
                three_state[kit.unquote(pin.args[0])] = kit.unquote(pin["three_state"])
    for pin in pins:
        output = kit.unquote(pin.args[0])
        if output not in outputs:
            continue
        function = Expression(outputs[output])
        floating = Expression(three_state[output]) if output in three_state else None
        for timing in pin.get_groups("timing"):
            timing_type = kit.unquote(timing["timing_type"])
            related = kit.unquote(timing["related_pin"])
            sense = kit.unquote(timing["timing_sense"])
            if timing_type in SEQUENTIAL_TYPES and flop is None:
                raise ValueError(f"{name}: {timing_type} arc without an ff group")
            when = kit.unquote(timing.get("when"))
            others = [pin_name for pin_name in inputs if pin_name != related]
            if timing_type == "combinational":
                states = sensitised_states(function, related, others, sense, when, floating)
                edges = [edges_for(function, related, state) for state in states]
                if any(each != edges[0] for each in edges):
                    raise ValueError(f"{name}: {related}->{output} has states of both senses")
            elif timing_type in THREE_STATE_TYPES and floating is not None:
                states, edges = three_state_arc(function, floating, related, others, timing_type, when)
            elif timing_type in SEQUENTIAL_TYPES:
                states, edges = flop_arc(flop, related, others, timing_type, sense, when)
            else:
                raise NotImplementedError(f"{name}: timing type {timing_type} is not characterised yet")
            if not states:
                raise ValueError(f"{name}: no side state sensitises {related}->{output} "
                                 f"({timing_type}, {sense}, when {when})")
            table = next(group for group in timing.groups if group.group_name in TIMING_TABLES)
            index_1 = [float(value) for value in table.get_array("index_1")[0]]
            index_2 = [float(value) for value in table.get_array("index_2")[0]]
            arcs.append(Arc(output, related, timing_type, sense, when, states, edges,
                            index_1=index_1, index_2=index_2))
    for pin in pins:
        if kit.unquote(pin["direction"]) != "input":
            continue
        for timing in pin.get_groups("timing"):
            timing_type = kit.unquote(timing["timing_type"])
            if timing_type not in CONSTRAINT_TYPES:
                raise NotImplementedError(f"{name}: input timing type {timing_type} is not characterised")
            constraints.append(load_constraint(kit.unquote(pin.args[0]), timing, timing_type))
    for arc in arcs:
        arc.power_when = power_when(arc, arcs)
    stored = None
    if flop is None:
        leakage_states = [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]
    else:
        showing = [pin for pin, function in outputs.items() if function == flop.variables[0]]
        if len(showing) != 1:
            raise NotImplementedError(f"{name}: one output must show {flop.variables[0]}")
        stored = showing[0]
        leakage_states = flop_leakage_states(inputs, flop, stored)
    return Cell(lib_name, name, kit.cell_area(lib, name), inputs, outputs,
                kit.schematic_ports(lib, name), arcs, leakage_states, three_state, flop, constraints, stored)
