import itertools
from dataclasses import dataclass, field

from . import kit
from .logic import Expression

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Arc:
    output: str
    related: str
    timing_type: str
    timing_sense: str
    when: str | None
    states: list                 # side-input states, each {pin: 0 or 1}
    edges: dict                  # input edge -> output edge, "rise" or "fall"
    tables: tuple = TIMING_TABLES
    index_1: list = field(default_factory=list)
    index_2: list = field(default_factory=list)

    @property
    def name(self):
        text = f"{self.related}->{self.output} {self.timing_sense}"
        return text + (f" when {self.when}" if self.when else "")

    @property
    def key(self):
        return arc_key(self.related, self.output, self.timing_type, self.timing_sense, self.when)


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


def sensitised_states(function, related, others, sense, when):
    """Side states in which the related pin moves the output with the given sense."""
    states = []
    condition = Expression(when) if when else None
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if condition and not condition(state):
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


def load_cell(lib_name, short):
    lib = kit.library(lib_name)
    name = lib.cell(short)
    group = kit.shipped(lib).get_group("cell", name)
    if group is None:
        raise KeyError(f"{name} not in the shipped library")
    inputs, outputs, arcs = [], {}, []
    pins = group.get_groups("pin")
    for pin in pins:
        direction = kit.unquote(pin["direction"])
        if direction == "input":
            inputs.append(kit.unquote(pin.args[0]))
        elif direction == "output":
            outputs[kit.unquote(pin.args[0])] = kit.unquote(pin["function"])
    for pin in pins:
        output = kit.unquote(pin.args[0])
        if output not in outputs:
            continue
        function = Expression(outputs[output])
        for timing in pin.get_groups("timing"):
            timing_type = kit.unquote(timing["timing_type"])
            if timing_type != "combinational":
                raise NotImplementedError(f"{name}: timing type {timing_type} is not characterised yet")
            related = kit.unquote(timing["related_pin"])
            sense = kit.unquote(timing["timing_sense"])
            when = kit.unquote(timing.get("when"))
            others = [pin_name for pin_name in inputs if pin_name != related]
            states = sensitised_states(function, related, others, sense, when)
            if not states:
                raise ValueError(f"{name}: no side state sensitises {related}->{output} ({sense}, when {when})")
            edges = edges_for(function, related, states[0])
            if any(edges_for(function, related, state) != edges for state in states):
                raise ValueError(f"{name}: {related}->{output} has states of both senses")
            table = timing.get_groups("cell_rise")[0]
            index_1 = [float(value) for value in table.get_array("index_1")[0]]
            index_2 = [float(value) for value in table.get_array("index_2")[0]]
            arcs.append(Arc(output, related, timing_type, sense, when, states, edges,
                            index_1=index_1, index_2=index_2))
    leakage_states = [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]
    return Cell(lib_name, name, kit.cell_area(lib, name), inputs, outputs,
                kit.schematic_ports(lib, name), arcs, leakage_states)
