import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, netlists, spice
from .logic import when_string

TMAX = 5e-12
LEAD = 100e-12          # time before the first edge
SETTLE = 0.5e-9         # settling time of a window, plus SETTLE_PER_LOAD times the load
SETTLE_PER_LOAD = 10e-9  # per unit of the table's last load index
SETTLED = 0.02          # output within 2% of its rail at the end of each window

QUANTITIES = ("d1", "t1", "e1", "v1", "d2", "t2", "e2", "v2", "v0")


@dataclass
class Thresholds:
    derate: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float

    @classmethod
    def of(cls, lib):
        values = kit.header(kit.library(lib))
        return cls(values["slew_derate_from_library"],
                   values["input_threshold_pct_rise"] / 100, values["input_threshold_pct_fall"] / 100,
                   values["output_threshold_pct_rise"] / 100, values["output_threshold_pct_fall"] / 100,
                   values["slew_lower_threshold_pct_rise"] / 100, values["slew_lower_threshold_pct_fall"] / 100,
                   values["slew_upper_threshold_pct_rise"] / 100, values["slew_upper_threshold_pct_fall"] / 100)

    def ramp(self, slew):
        """Full-swing time of a straight ramp whose lower-to-upper time is derate x slew."""
        return self.derate * slew / (self.upper_rise - self.lower_rise)


def edge_points(point):
    """A rising then a falling ramp, with a corner every step along each edge.

    Every corner of the source is a breakpoint, so no time step inside an edge exceeds the
    slew-tied step, while the settling tail runs at the 5 ps limit.
    """
    vdd, ramp = point["vdd"], point["ramp"]
    count = 1 if point["step"] >= TMAX else math.ceil(ramp / point["step"] - 1e-9)
    values = [0.0, 0.0]
    for start, low, high in ((point["rise_at"], 0.0, vdd), (point["fall_at"], vdd, 0.0)):
        for index in range(count + 1):
            values += [start + ramp * index / count, low + (high - low) * index / count]
    return " ".join(f"{value:.10g}" for value in values)


def windows(slew, load, last_load, thresholds):
    """Ramp and half period of one point: the ramp plus a settling time tied to the load."""
    ramp = thresholds.ramp(slew)
    return ramp, ramp + SETTLE + SETTLE_PER_LOAD * load / last_load


class DelayJob:
    """One arc of one cell at a set of corners, over a grid of slews (ns) and loads (pF).

    Each point is its own transient, with a window tied to its load: settling dominates the
    run time, so parallel copies of the cell would all step through the largest load's window.
    """

    def __init__(self, cell, arc, levels, slews, loads, folder):
        self.cell = cell
        self.arc = arc
        self.levels = levels
        self.slews = list(slews)
        self.loads = list(loads)
        self.folder = Path(folder)
        self.thresholds = Thresholds.of(cell.lib)
        self.last_load = arc.index_2[-1]

    # DECK

    def copy_lines(self):
        mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb",
                   self.arc.related: "in", self.arc.output: "y"}
        for pin in self.cell.inputs:
            mapping.setdefault(pin, f"s_{pin}")
        for pin in self.cell.outputs:
            mapping.setdefault(pin, f"o_{pin}")
        return ["vpw pw 0 {vdd}", "vpb pb 0 {vdd-vbp}", "vnb nb 0 {vbn}",
                f"x0 {cell_nodes(self.cell, mapping)} {self.cell.name}",
                "cl y 0 1e-15"]

    def point(self, slew, load, vdd):
        ramp, half = windows(slew * 1e-9, load, self.last_load, self.thresholds)
        return {"ramp": ramp, "rise_at": LEAD, "fall_at": LEAD + half, "stop": LEAD + 2 * half,
                "step": min(slew * 1e-9 / 20, TMAX), "vdd": vdd}

    def body(self):
        lines = []
        for level_index, level in enumerate(self.levels):
            vdd = level.vdd
            lines += level_header(level_index, level)
            for state_index, state in enumerate(self.arc.states):
                for pin, value in state.items():
                    lines.append(f"alter vs_{pin} dc = {vdd if value else 0}")
                lines += self.static_power(f"s{level_index}_{state_index}", vdd)
                for slew_index, slew in enumerate(self.slews):
                    for load_index, load in enumerate(self.loads):
                        point = self.point(slew, load, vdd)
                        lines.append(f"alter cl = {load * 1e-12:.6e}")
                        lines.append(f"alter @vin[pwl] = [ {edge_points(point)} ]")
                        lines.append(f"tran {point['step'] / 2:.4e} {point['stop']:.6e} 0 {TMAX:.4e}")
                        if state_index == 0 and slew_index == 0 and load_index == 0:
                            lines += echo_params(level_index)
                        lines += self.measures(f"m{level_index}_{state_index}_{slew_index}_{load_index}", point)
        return "\n".join(lines)

    def static_power(self, tag, vdd):
        """Power from all supplies at the operating point with the input low and with it high."""
        lines = []
        for name, value in (("low", 0), ("high", vdd)):
            lines += [f"alter @vin[pwl] = [ 0 {value} 1 {value} ]", "op",
                      f"let {tag}_{name} = -(v(pw)*i(vpw) + v(pb)*i(vpb) + v(nb)*i(vnb))",
                      f"echo \"@@ {tag}_{name} = $&{tag}_{name}\""]
        return lines

    def measures(self, tag, point):
        th = self.thresholds
        vdd = point["vdd"]
        lines = ["let power = -(v(pw)*i(vpw) + v(pb)*i(vpb) + v(nb)*i(vnb))"]
        spans = (("rise", point["rise_at"], point["fall_at"]), ("fall", point["fall_at"], point["stop"]))
        for edge_index, (input_edge, start, end) in enumerate(spans, 1):
            output_edge = self.arc.edges[input_edge]
            input_level = (th.input_rise if input_edge == "rise" else th.input_fall) * vdd
            output_level = (th.output_rise if output_edge == "rise" else th.output_fall) * vdd
            lower = (th.lower_rise if output_edge == "rise" else th.lower_fall) * vdd
            upper = (th.upper_rise if output_edge == "rise" else th.upper_fall) * vdd
            first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
            window = f"td={start:.6e}"
            lines += [
                f"meas tran {tag}_d{edge_index} trig v(in) val={input_level:.6g} {input_edge}=1 {window} "
                f"targ v(y) val={output_level:.6g} {output_edge}=1 {window}",
                f"meas tran {tag}_t{edge_index} trig v(y) val={first:.6g} {output_edge}=1 {window} "
                f"targ v(y) val={second:.6g} {output_edge}=1 {window}",
                f"meas tran {tag}_e{edge_index} integ power from={start:.6e} to={end * 0.9999:.6e}",
                f"meas tran {tag}_v{edge_index} find v(y) at={end * 0.9999:.6e}",
            ]
        lines.append(f"meas tran {tag}_v0 find v(y) at={point['rise_at'] * 0.99:.6e}")
        lines += [f"echo \"@@ {tag}_{name} = $&{tag}_{name}\"" for name in QUANTITIES]
        return lines

    def deck(self):
        sides = [f"vs_{pin} s_{pin} 0 0" for pin in self.cell.inputs if pin != self.arc.related]
        saves = ["v(in)", "v(y)", "v(pw)", "v(pb)", "v(nb)", "i(vpw)", "i(vpb)", "i(vnb)"]
        saves += [f"v(p{name})" for name in PARAM_NAMES]
        return spice.render("delay.sp", arc=self.arc.name, sides="\n".join(sides),
                            copies="\n".join(self.copy_lines()), saves=" ".join(saves), body=self.body(),
                            **deck_values(self.cell, self.levels))

    # RESULTS

    def expected(self):
        names = []
        for level_index in range(len(self.levels)):
            names += [f"L{level_index}_{name}" for name in PARAM_NAMES]
            for state_index in range(len(self.arc.states)):
                names += [f"s{level_index}_{state_index}_low", f"s{level_index}_{state_index}_high"]
                for slew_index in range(len(self.slews)):
                    for load_index in range(len(self.loads)):
                        tag = f"m{level_index}_{state_index}_{slew_index}_{load_index}"
                        names += [f"{tag}_{name}" for name in QUANTITIES]
        return names

    def run(self):
        text = spice.run(self.deck(), self.folder, "delay")
        return self.parse(text)

    def parse(self, text):
        values = spice.parse(text, self.expected(), prefix="@@ ")
        return self.tables(values)

    def tables(self, values):
        """Per level: the slowest side state of each edge at each point, with its slew and energy."""
        th = self.thresholds
        results = {}
        shape = (len(self.slews), len(self.loads))
        for level_index, level in enumerate(self.levels):
            check_level(values, level_index, level)
            vdd = level.vdd
            tables = {name: np.zeros(shape) for name in ("cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition", "rise_power", "fall_power")}
            states = {"rise": np.zeros(shape, dtype=int), "fall": np.zeros(shape, dtype=int)}
            for slew_index, slew_value in enumerate(self.slews):
                for load_index, load in enumerate(self.loads):
                    point = self.point(slew_value, load, vdd)
                    for edge_index, input_edge in ((1, "rise"), (2, "fall")):
                        output_edge = self.arc.edges[input_edge]
                        best = None
                        for state_index in range(len(self.arc.states)):
                            tag = f"m{level_index}_{state_index}_{slew_index}_{load_index}"
                            where = (f"{self.cell.name} {self.arc.name} level {level.name} state "
                                     f"{self.arc.states[state_index]} slew {slew_value} load {load}")
                            measured = {name: values[f"{tag}_{name}"] for name in QUANTITIES}
                            static = values[f"s{level_index}_{state_index}_{'high' if edge_index == 1 else 'low'}"]
                            delay, slew, energy = edge_figures(measured, edge_index, output_edge, load * 1e-12,
                                                               vdd, point, static, th, where)
                            if best is None or delay > best[0]:
                                best = (delay, slew, energy, state_index)
                        delay_name = "cell_rise" if output_edge == "rise" else "cell_fall"
                        slew_name = "rise_transition" if output_edge == "rise" else "fall_transition"
                        power_name = "rise_power" if output_edge == "rise" else "fall_power"
                        tables[delay_name][slew_index, load_index] = best[0] * 1e9
                        tables[slew_name][slew_index, load_index] = best[1] * 1e9
                        tables[power_name][slew_index, load_index] = best[2] * 1e12
                        states[output_edge][slew_index, load_index] = best[3]
            results[level.name] = {"tables": {name: table.tolist() for name, table in tables.items()},
                                   "slowest_state": {edge: table.tolist() for edge, table in states.items()}}
        return results


def edge_figures(measured, edge_index, output_edge, load, vdd, point, static, thresholds, where):
    """Delay (s), transition (s, divided by the derate) and internal energy (J) of one output edge.

    The energy is that of all supplies over the edge window, less the static power of the state
    the edge leaves the cell in over the window, less the charge that the supply put on the load,
    VDD x C x swing, on a rising output. The static power comes from an operating point: late in
    the window slow internal nodes still draw current, which belongs to the edge.
    """
    delay = measured[f"d{edge_index}"]
    slew = measured[f"t{edge_index}"]
    settled = measured[f"v{edge_index}"]
    start_level = measured["v0"] if edge_index == 1 else measured["v1"]
    rail = vdd if output_edge == "rise" else 0.0
    if abs(settled - rail) > SETTLED * vdd:
        raise spice.MeasureError(f"output not settled at the end of the {output_edge} window "
                                 f"({settled:.3f} V): {where}")
    if slew <= 0 or delay <= -point["ramp"]:
        raise spice.MeasureError(f"transition {slew:.3e} s or delay {delay:.3e} s out of range: {where}")
    if edge_index == 1:
        window = point["fall_at"] * 0.9999 - point["rise_at"]
    else:
        window = point["stop"] * 0.9999 - point["fall_at"]
    energy = measured[f"e{edge_index}"] - static * window
    if output_edge == "rise":
        energy -= vdd * load * (settled - start_level)
    return delay, slew / thresholds.derate, energy


def check_level(values, level_index, level):
    """The deck prints each level's parameters back; a level left with another's values is an error."""
    wanted = {"vdd": level.vdd, **level.params()}
    for name, value in wanted.items():
        printed = values[f"L{level_index}_{name}"]
        if abs(printed - value) > 1e-9:
            raise spice.MeasureError(f"level {level.name} ran with {name} = {printed}, not {value}")


PARAM_NAMES = ("vdd", "nbti", "pbti", "vbp", "vbn")


def level_header(level_index, level):
    # alterparam takes one assignment; the rest of a line is dropped without a word
    values = {"vdd": level.vdd, **level.params()}
    return ([f"* level {level.name}"] + [f"alterparam {name}={value}" for name, value in values.items()]
            + ["reset"])


def echo_params(level_index):
    lines = []
    for name in PARAM_NAMES:
        tag = f"L{level_index}_{name}"
        lines += [f"let {tag} = mean(v(p{name}))", f"echo \"@@ {tag} = $&{tag}\""]
    return lines


def deck_values(cell, levels):
    first = levels[0]
    netlist = netlists.netlist_path(cell.lib, cell.name)
    return dict(cell=cell.name, models=kit.MODELS, aged=netlists.AGED_MODELS, netlist=netlist,
                vdd=first.vdd, **first.params())


def cell_nodes(cell, mapping):
    nodes = []
    for port in cell.ports:
        if port not in mapping:
            raise ValueError(f"{cell.name}: port {port} has no connection")
        nodes.append(mapping[port])
    return " ".join(nodes)


class CapacitanceJob:
    """Charge into each input pin over one rising and one falling edge, divided by the swing."""

    def __init__(self, cell, levels, folder):
        self.cell = cell
        self.levels = levels
        self.folder = Path(folder)
        self.thresholds = Thresholds.of(cell.lib)
        self.conditions = {pin: self.condition(pin) for pin in cell.inputs}

    def condition(self, pin):
        """First arc from the pin: its first side state, its middle load and first slew."""
        for arc in self.cell.arcs:
            if arc.related == pin:
                middle = len(arc.index_2) // 2
                return {"state": arc.states[0], "load": arc.index_2[middle], "slew": arc.index_1[0],
                        "last_load": arc.index_2[-1], "output": arc.output}
        raise ValueError(f"{self.cell.name}: no arc from pin {pin} to set its capacitance condition")

    def deck(self):
        mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb"}
        sources = []
        for pin in self.cell.inputs:
            mapping[pin] = f"i_{pin}"
            sources.append(f"vi_{pin} i_{pin} 0 pulse(0 0 0 1e-12 1e-12 1 2)")
        loads = []
        for pin in self.cell.outputs:
            mapping[pin] = f"o_{pin}"
            loads.append(f"cl_{pin} o_{pin} 0 1e-15")
        saves = [f"v(i_{pin})" for pin in self.cell.inputs] + [f"i(vi_{pin})" for pin in self.cell.inputs]
        saves += [f"v(p{name})" for name in PARAM_NAMES]
        return spice.render("capacitance.sp", sources="\n".join(sources), nodes=cell_nodes(self.cell, mapping),
                            loads="\n".join(loads), saves=" ".join(saves), body=self.body(),
                            **deck_values(self.cell, self.levels))

    def timing(self, pin):
        condition = self.conditions[pin]
        ramp = self.thresholds.ramp(condition["slew"] * 1e-9)
        half = ramp + SETTLE + SETTLE_PER_LOAD * condition["load"] / condition["last_load"]
        return ramp, half

    def body(self):
        lines = []
        for level_index, level in enumerate(self.levels):
            lines += level_header(level_index, level)
            vdd = level.vdd
            for pin_index, pin in enumerate(self.cell.inputs):
                condition = self.conditions[pin]
                lines.append(f"alter cl_{condition['output']} = {condition['load'] * 1e-12:.6e}")
                for other in self.cell.inputs:
                    if other != pin:
                        level_value = vdd if condition["state"].get(other) else 0
                        lines.append(f"alter @vi_{other}[pulse] = [ {level_value} {level_value} 0 1e-12 1e-12 1 2 ]")
                ramp, half = self.timing(pin)
                stop = LEAD + 2 * half
                step = min(condition["slew"] * 1e-9 / 20, TMAX)
                lines.append(f"alter @vi_{pin}[pulse] = [ 0 {vdd} {LEAD:.6e} {ramp:.6e} {ramp:.6e} "
                             f"{half - ramp:.6e} {4 * stop:.6e} ]")
                lines.append(f"tran {step / 2:.4e} {stop:.6e} 0 {step:.4e}")
                if pin_index == 0:
                    lines += echo_params(level_index)
                tag = f"c{level_index}_{pin_index}"
                lines += [f"meas tran {tag}_qr integ i(vi_{pin}) from={LEAD:.6e} to={LEAD + half:.6e}",
                          f"meas tran {tag}_qf integ i(vi_{pin}) from={LEAD + half:.6e} to={stop * 0.9999:.6e}",
                          f"echo \"@@ {tag}_qr = $&{tag}_qr\"", f"echo \"@@ {tag}_qf = $&{tag}_qf\""]
        return "\n".join(lines)

    def expected(self):
        names = []
        for level_index in range(len(self.levels)):
            names += [f"L{level_index}_{name}" for name in PARAM_NAMES]
            for pin_index in range(len(self.cell.inputs)):
                names += [f"c{level_index}_{pin_index}_qr", f"c{level_index}_{pin_index}_qf"]
        return names

    def run(self):
        return self.parse(spice.run(self.deck(), self.folder, "capacitance"))

    def parse(self, text):
        values = spice.parse(text, self.expected(), prefix="@@ ")
        results = {}
        for level_index, level in enumerate(self.levels):
            check_level(values, level_index, level)
            pins = {}
            for pin_index, pin in enumerate(self.cell.inputs):
                rise = -values[f"c{level_index}_{pin_index}_qr"] / level.vdd
                fall = values[f"c{level_index}_{pin_index}_qf"] / level.vdd
                if rise <= 0 or fall <= 0:
                    raise spice.MeasureError(f"{self.cell.name} pin {pin} level {level.name}: "
                                             f"non-positive capacitance {rise:.3e} F, {fall:.3e} F")
                pins[pin] = {"rise_capacitance": rise * 1e12, "fall_capacitance": fall * 1e12}
            results[level.name] = pins
        return results


class LeakageJob:
    """Static power from all supplies at every input state."""

    def __init__(self, cell, levels, folder):
        self.cell = cell
        self.levels = levels
        self.folder = Path(folder)

    def deck(self):
        mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb"}
        sources = []
        for pin in self.cell.inputs:
            mapping[pin] = f"i_{pin}"
            sources.append(f"vi_{pin} i_{pin} 0 0")
        for pin in self.cell.outputs:
            mapping[pin] = f"o_{pin}"
        return spice.render("leakage.sp", sources="\n".join(sources), nodes=cell_nodes(self.cell, mapping),
                            body=self.body(), **deck_values(self.cell, self.levels))

    def body(self):
        lines = []
        for level_index, level in enumerate(self.levels):
            lines += level_header(level_index, level)
            for state_index, state in enumerate(self.cell.leakage_states):
                for pin, value in state.items():
                    lines.append(f"alter vi_{pin} dc = {level.vdd if value else 0}")
                lines.append("op")
                if state_index == 0:
                    lines += echo_params(level_index)
                tag = f"k{level_index}_{state_index}"
                lines += [f"let {tag} = -(v(pw)*i(vpw) + v(pb)*i(vpb) + v(nb)*i(vnb))",
                          f"echo \"@@ {tag} = $&{tag}\""]
        return "\n".join(lines)

    def expected(self):
        names = []
        for level_index in range(len(self.levels)):
            names += [f"L{level_index}_{name}" for name in PARAM_NAMES]
            names += [f"k{level_index}_{index}" for index in range(len(self.cell.leakage_states))]
        return names

    def run(self):
        return self.parse(spice.run(self.deck(), self.folder, "leakage"))

    def parse(self, text):
        values = spice.parse(text, self.expected(), prefix="@@ ")
        results = {}
        for level_index, level in enumerate(self.levels):
            check_level(values, level_index, level)
            states = []
            for state_index, state in enumerate(self.cell.leakage_states):
                power = values[f"k{level_index}_{state_index}"]
                if power <= 0:
                    raise spice.MeasureError(f"{self.cell.name} level {level.name} state {state}: "
                                             f"non-positive static power {power:.3e} W")
                states.append({"when": when_string(state), "value": power * 1e9})
            results[level.name] = {"leakage": states,
                                   "cell_leakage_power": sum(item["value"] for item in states) / len(states)}
        return results
