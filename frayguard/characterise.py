import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import kit, netlists, spice
from .cells import allowed_states
from .logic import Expression, when_string

TMAX = 5e-12            # longest time step until the output has settled
TICK = 9e-12            # gap between the breakpoints of the step source
LEAD = 100e-12          # time at rest before the input edge
SETTLE = 1.0e-9         # settling span after the ramp, plus SETTLE_PER_LOAD times the load
SETTLE_PER_LOAD = 10e-9  # per unit of the table's last load index
TAIL = 50e-9            # free-step run after the settling span, for the energy window
HELD_TAIL = 1e-6        # the same for an edge that leaves the output held, whose small peak closes later
SETTLED = 0.02          # output within 2% of its rail at the end of the run
CLOSE_FRACTION = 1e-3   # the energy window closes below this share of the edge's peak excess power
MAX_POINTS = 20000      # time points a transient may take

DISABLE_FRACTION = 0.1  # a disabled driver's current has fallen to this share of its value before the edge
MIN_DRIVE = 1e-6        # A, least driver current into VDD/2 before a disable edge; an off driver leaks nA
OFF_SHARE = 0.01        # the devices of the other polarity carry less than this share of it

EDGES = ("rise", "fall")
QUANTITIES = ("d", "t", "x", "e", "tc", "open", "pk", "v", "v0", "vc", "n")
DISABLE_QUANTITIES = ("d", "tc", "i0", "o0", "k", "n")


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


def edge_points(point, edge):
    """One input edge from rest, with a corner every slew/20 where that is under the 5 ps step."""
    vdd, ramp = point["vdd"], point["ramp"]
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    count = 1 if point["step"] >= TMAX else math.ceil(ramp / point["step"] - 1e-9)
    values = [0.0, low]
    for index in range(count + 1):
        values += [LEAD + ramp * index / count, low + (high - low) * index / count]
    return " ".join(f"{value:.10g}" for value in values)


def step_source(point):
    """Breakpoints every TICK from the edge to the end of the settling span.

    ngspice cuts its step at every breakpoint and lets it grow again between them. With
    breakpoints 9 ps apart no step of our runs exceeded 4.8 ps; at 12.5 ps some reached 6.6 ps.
    Past the last breakpoint the step grows freely.
    """
    period = 4 * TICK
    count = math.ceil((point["settled_at"] - LEAD) / period)
    return f"[ 0 1e-3 {LEAD:.6e} {TICK:.4e} {TICK:.4e} {TICK:.4e} {period:.4e} {count} ]"


def settling_span(ramp, load, last_load):
    return ramp + SETTLE + SETTLE_PER_LOAD * load / last_load


class DelayJob:
    """One arc of one cell at a set of corners, over a grid of slews (ns) and loads (pF).

    Every table point and input edge is its own transient from the DC operating point of its
    side state and input level, so no node carries the history of an earlier edge.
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
        self._drivers = None

    # DECK

    def copy_lines(self):
        mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb",
                   self.arc.related: "in", self.arc.output: "y"}
        for pin in self.cell.inputs:
            mapping.setdefault(pin, f"s_{pin}")
        for pin in self.cell.outputs:
            mapping.setdefault(pin, f"o_{pin}")
        lines = ["vpw pw 0 {vdd}", "vpb pb 0 {vdd-vbp}", "vnb nb 0 {vbn}",
                 f"x0 {cell_nodes(self.cell, mapping)} {self.cell.name}",
                 "cl y 0 1e-15"]
        if self.arc.kind == "disable":
            lines.append("vhalf y 0 {vdd/2}")
        if self.arc.kind == "enable":
            # the floating output is held at the other rail until the edge starts
            lines += ["vhold hold 0 0", "vhctl hctl 0 pwl(0 1 1 1)", "shold y hold hctl 0 swhold",
                      ".model swhold sw vt=0.5 vh=0 ron=1 roff=1e12"]
        return lines

    def drivers(self):
        if self._drivers is None:
            self._drivers = driver_devices(self.cell, self.arc.output)
        return self._drivers

    def quantities(self):
        return DISABLE_QUANTITIES if self.arc.kind == "disable" else QUANTITIES

    def point(self, slew, load, vdd):
        ramp = self.thresholds.ramp(slew * 1e-9)
        if self.arc.kind == "disable":
            # the output is held, so neither the load nor an energy window lengthens the run
            settled_at = LEAD + ramp + SETTLE
            return {"ramp": ramp, "settled_at": settled_at, "stop": settled_at,
                    "step": min(slew * 1e-9 / 20, TMAX), "vdd": vdd}
        settled_at = LEAD + settling_span(ramp, load, self.last_load)
        return {"ramp": ramp, "settled_at": settled_at, "stop": settled_at + TAIL,
                "step": min(slew * 1e-9 / 20, TMAX), "vdd": vdd}

    def body(self):
        lines = []
        kind = self.arc.kind
        for level_index, level in enumerate(self.levels):
            vdd = level.vdd
            lines += level_header(level_index, level, self.saves())
            for state_index, state in enumerate(self.arc.states):
                edges = self.arc.edges[state_index]
                for pin, value in state.items():
                    lines.append(f"alter vs_{pin} dc = {vdd if value else 0}")
                static = f"s{level_index}_{state_index}"
                output_rises = set(edges.values()) == {"rise"}
                if kind == "enable":
                    lines.append(f"alter vhold dc = {0 if output_rises else vdd}")
                    lines.append("alter @vhctl[pwl] = [ 0 0 1 0 ]")
                if kind != "disable":
                    lines += self.static_power(static, vdd)
                if kind == "enable":
                    lines.append(f"alter @vhctl[pwl] = [ 0 1 {LEAD:.6e} 1 {LEAD + 1e-12:.6e} 0 ]")
                if state_index == 0:
                    # the parameters are read back from the vectors of an analysis
                    lines += (["op"] if kind == "disable" else []) + echo_params(level_index)
                for slew_index, slew in enumerate(self.slews):
                    for load_index, load in enumerate(self.loads):
                        point = self.point(slew, load, vdd)
                        lines.append(f"alter cl = {load * 1e-12:.6e}")
                        lines.append(f"alter @vstep[pulse] = {step_source(point)}")
                        for edge in EDGES:
                            if edge not in edges:
                                continue
                            tag = f"m{level_index}_{state_index}_{slew_index}_{load_index}_{edge[0]}"
                            after = f"{static}_{'high' if edge == 'rise' else 'low'}"
                            lines.append(f"alter @vin[pwl] = [ {edge_points(point, edge)} ]")
                            lines.append(f"tran {point['step'] / 2:.4e} {point['stop']:.6e} 0 {point['stop']:.6e}")
                            if kind == "disable":
                                lines += self.disable_measures(tag, point, edge, edges[edge])
                            else:
                                lines += self.measures(tag, point, edge, edges[edge], after)
        return "\n".join(lines)

    def static_power(self, tag, vdd):
        return static_power(tag, vdd)

    def measures(self, tag, point, input_edge, output_edge, static):
        th = self.thresholds
        vdd = point["vdd"]
        input_level = (th.input_rise if input_edge == "rise" else th.input_fall) * vdd
        output_level = (th.output_rise if output_edge == "rise" else th.output_fall) * vdd
        lower = (th.lower_rise if output_edge == "rise" else th.lower_fall) * vdd
        upper = (th.upper_rise if output_edge == "rise" else th.upper_fall) * vdd
        first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
        lines = [
            f"meas tran {tag}_d trig v(in) val={input_level:.6g} {input_edge}=1 "
            f"targ v(y) val={output_level:.6g} {output_edge}=1",
            f"meas tran {tag}_t trig v(y) val={first:.6g} {output_edge}=1 targ v(y) val={second:.6g} {output_edge}=1",
            f"meas tran {tag}_x when v(y)={second:.6g} {output_edge}=1",
            f"let {tag}_v = v(y)[length(time) - 1]",
        ] + energy_window(tag, f"${static}", LEAD)
        lines += [f"echo \"@@ {tag}_{name} = $&{tag}_{name}\"" for name in QUANTITIES]
        # ngspice keeps every plot, and a deck of a thousand transients slows down as they pile up
        lines.append("destroy all")
        return lines

    def disable_measures(self, tag, point, input_edge, output_edge):
        """The driver's conduction current, that of the devices of the driven level's polarity and of
        the others, then disable_crossing on them."""
        drives = {kind: " + ".join(f"abs({vector})" for vector, polarity in self.drivers() if polarity == kind)
                  for kind in ("p", "n")}
        driving = "p" if output_edge == "fall" else "n"
        other = "n" if driving == "p" else "p"
        return [f"let drive = {drives[driving]}", f"let opposite = {drives[other]}"] + \
            disable_crossing(tag, self.thresholds, point, input_edge)

    def saves(self):
        if self.arc.kind == "disable":
            return ["v(in)"] + [vector for vector, _polarity in self.drivers()] + PARAM_VECTORS
        return SUPPLY_VECTORS + PARAM_VECTORS

    def deck(self):
        sides = [f"vs_{pin} s_{pin} 0 0" for pin in self.cell.inputs if pin != self.arc.related]
        return spice.render("delay.sp", arc=self.arc.name, sides="\n".join(sides),
                            copies="\n".join(self.copy_lines()), body=self.body(), **deck_values(self.cell, self.levels))

    # RESULTS

    def expected(self):
        names = []
        for level_index in range(len(self.levels)):
            names += [f"L{level_index}_{name}" for name in PARAM_NAMES]
            for state_index in range(len(self.arc.states)):
                if self.arc.kind != "disable":
                    names += [f"s{level_index}_{state_index}_low", f"s{level_index}_{state_index}_high"]
                for slew_index in range(len(self.slews)):
                    for load_index in range(len(self.loads)):
                        for edge in EDGES:
                            if edge not in self.arc.edges[state_index]:
                                continue
                            tag = f"m{level_index}_{state_index}_{slew_index}_{load_index}_{edge[0]}"
                            names += [f"{tag}_{name}" for name in self.quantities()]
        return names

    def transients(self):
        return len(self.levels) * len(self.slews) * len(self.loads) * sum(len(edges) for edges in self.arc.edges)

    def run(self):
        text = spice.run(self.deck(), self.folder, "delay")
        return self.parse(text)

    def parse(self, text):
        values = spice.parse(text, self.expected(), prefix="@@ ")
        return self.tables(values)

    def tables(self, values):
        """Per level, each table at each point holds its largest value over the side states.

        A transition is the largest of the states, not the one of the state with the longest delay,
        because two states whose delays cross give a table that jumps where they do (hd mux2_1 A0:
        0.2899 against 0.2897 ns, with transitions of 0.069 and 0.078 ns).
        """
        th = self.thresholds
        arc = self.arc
        results = {}
        shape = (len(self.slews), len(self.loads))
        for level_index, level in enumerate(self.levels):
            check_level(values, level_index, level)
            vdd = level.vdd
            tables = {name: np.zeros(shape) for name in arc.tables + arc.power_tables}
            states = {edge: np.zeros(shape, dtype=int) for edge in arc.output_edges}
            for slew_index, slew_value in enumerate(self.slews):
                for load_index, load in enumerate(self.loads):
                    point = self.point(slew_value, load, vdd)
                    found = {}
                    for state_index, input_edge, output_edge in arc.cases():
                        tag = f"m{level_index}_{state_index}_{slew_index}_{load_index}_{input_edge[0]}"
                        where = (f"{self.cell.name} {arc.name} level {level.name} state "
                                 f"{arc.states[state_index]} slew {slew_value} load {load} input {input_edge}")
                        measured = {name: values[f"{tag}_{name}"] for name in self.quantities()}
                        if arc.kind == "disable":
                            figures = (disable_delay(measured, output_edge, vdd, point, where), None, None)
                        else:
                            static = values[f"s{level_index}_{state_index}_{'high' if input_edge == 'rise' else 'low'}"]
                            figures = edge_figures(measured, output_edge, load * 1e-12, vdd, point, static, th, where)
                        found.setdefault(output_edge, []).append((state_index, figures))
                    for output_edge, cases in found.items():
                        # the first of equal delays stands
                        state_index, figures = max(cases, key=lambda case: case[1][0])
                        tables[f"cell_{output_edge}"][slew_index, load_index] = figures[0] * 1e9
                        if f"{output_edge}_transition" in tables:
                            tables[f"{output_edge}_transition"][slew_index, load_index] = max(
                                case[1][1] for case in cases) * 1e9
                        if f"{output_edge}_power" in tables:
                            tables[f"{output_edge}_power"][slew_index, load_index] = max(
                                case[1][2] for case in cases) * 1e12
                        states[output_edge][slew_index, load_index] = state_index
            results[level.name] = {"tables": {name: table.tolist() for name, table in tables.items()},
                                   "slowest_state": {edge: table.tolist() for edge, table in states.items()}}
        return results


class HeldEnergyJob:
    """Internal energy of each edge of one input pin in the states in which neither edge moves the
    output, over the pin's slews at one load; each table holds its largest value over the states.

    A three-state output that is off in a state is held at each rail in turn by a 1 Ohm switch, as
    another driver on its net would hold it, since left floating it drifts with the leakage of the
    new input level (hd ebufn_2 Z from 0.48 to 0.63 V over a rising A). The holding source's current
    is not counted.
    """

    stored = False          # a flop reads its stored output back at each operating point

    def __init__(self, cell, pin, output, states, levels, slews, load, folder):
        self.cell = cell
        self.pin = pin
        self.output = output
        self.states = states
        self.levels = levels
        self.slews = list(slews)
        self.load = load
        self.folder = Path(folder)
        self.thresholds = Thresholds.of(cell.lib)
        if not states:
            raise ValueError(f"{cell.name} pin {pin}: no state holds {output}")
        self.cases = []
        for state in states:
            share = self.held_level(state)
            if share is None:
                self.cases += [(state, 0, True), (state, 1, True)]
            else:
                self.cases.append((state, share, False))

    def point(self, slew, vdd):
        """The internal nodes of a held edge drift back through leakage against a peak of a few uW, so
        the window can stay open for tens of ns (hd nand3_4 A rising at 1.5 ns with B high and C low,
        fresh: closed at 77.3 ns with 1.520 fJ, still open at 53.6 ns)."""
        ramp = self.thresholds.ramp(slew * 1e-9)
        settled_at = LEAD + settling_span(ramp, 0.0, 1.0)
        return {"ramp": ramp, "settled_at": settled_at, "stop": settled_at + HELD_TAIL,
                "step": min(slew * 1e-9 / 20, TMAX), "vdd": vdd}

    def held_level(self, state):
        """Level of the output (0 or 1) in a state, or None where it is off."""
        floating = self.cell.three_state.get(self.output)
        if floating and Expression(floating)({**state, self.pin: 0}):
            return None
        return 1 if Expression(self.cell.outputs[self.output])({**state, self.pin: 0}) else 0

    def extra_lines(self):
        return []

    def label(self):
        return f"{self.pin} with {self.output} held"

    def deck(self):
        mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb", self.pin: "in", self.output: "y"}
        for pin in self.cell.inputs:
            mapping.setdefault(pin, f"s_{pin}")
        for pin in self.cell.outputs:
            mapping.setdefault(pin, f"o_{pin}")
        sides = [f"vs_{pin} s_{pin} 0 0" for pin in self.cell.inputs if pin != self.pin]
        copies = ["vpw pw 0 {vdd}", "vpb pb 0 {vdd-vbp}", "vnb nb 0 {vbn}",
                  f"x0 {cell_nodes(self.cell, mapping)} {self.cell.name}",
                  f"cl y 0 {self.load * 1e-12:.6e}"] + self.extra_lines()
        if any(hold for _state, _share, hold in self.cases):
            copies += ["vhold hold 0 0", "vhctl hctl 0 0", "shold y hold hctl 0 swhold",
                       ".model swhold sw vt=0.5 vh=0 ron=1 roff=1e12"]
        return spice.render("delay.sp", arc=self.label(), sides="\n".join(sides), copies="\n".join(copies),
                            body=self.body(), **deck_values(self.cell, self.levels))

    def body(self):
        lines = []
        holding = any(hold for _state, _share, hold in self.cases)
        saves = SUPPLY_VECTORS + PARAM_VECTORS
        for level_index, level in enumerate(self.levels):
            vdd = level.vdd
            lines += level_header(level_index, level, saves)
            for case_index, (state, share, hold) in enumerate(self.cases):
                if case_index and self.stored:
                    # the next operating point would start from this state's, not from the nodeset
                    lines += ["reset", f"save {' '.join(saves)}"]
                for pin, value in state.items():
                    lines.append(f"alter vs_{pin} dc = {vdd if value else 0}")
                if holding:
                    lines += [f"alter vhold dc = {share * vdd}", f"alter vhctl dc = {1 if hold else 0}"]
                static = f"s{level_index}_{case_index}"
                lines += static_power(static, vdd, read_back=self.stored)
                if case_index == 0:
                    lines += echo_params(level_index)
                for slew_index, slew in enumerate(self.slews):
                    point = self.point(slew, vdd)
                    lines.append(f"alter @vstep[pulse] = {step_source(point)}")
                    for edge in EDGES:
                        tag = f"m{level_index}_{case_index}_{slew_index}_{edge[0]}"
                        after = f"{static}_{'high' if edge == 'rise' else 'low'}"
                        lines.append(f"alter @vin[pwl] = [ {edge_points(point, edge)} ]")
                        lines.append(f"tran {point['step'] / 2:.4e} {point['stop']:.6e} 0 {point['stop']:.6e}")
                        lines += energy_window(tag, f"${after}", LEAD)
                        lines.append(f"let {tag}_v = v(y)[length(time) - 1]")
                        lines += [f"echo \"@@ {tag}_{name} = $&{tag}_{name}\"" for name in ENERGY_QUANTITIES]
                        lines.append("destroy all")
        return "\n".join(lines)

    def expected(self):
        names = []
        suffixes = ("", "_q") if self.stored else ("",)
        for level_index in range(len(self.levels)):
            names += [f"L{level_index}_{name}" for name in PARAM_NAMES]
            for case_index in range(len(self.cases)):
                names += [f"s{level_index}_{case_index}_{name}{suffix}" for name in ("low", "high")
                          for suffix in suffixes]
                for slew_index in range(len(self.slews)):
                    for edge in EDGES:
                        tag = f"m{level_index}_{case_index}_{slew_index}_{edge[0]}"
                        names += [f"{tag}_{name}" for name in ENERGY_QUANTITIES]
        return names

    def transients(self):
        return len(self.levels) * len(self.cases) * len(self.slews) * len(EDGES)

    def run(self):
        return self.parse(spice.run(self.deck(), self.folder, "energy"))

    def check(self, values):
        pass

    def parse(self, text):
        values = spice.parse(text, self.expected(), prefix="@@ ")
        self.check(values)
        results = {}
        for level_index, level in enumerate(self.levels):
            check_level(values, level_index, level)
            tables = {"rise_power": [-math.inf] * len(self.slews), "fall_power": [-math.inf] * len(self.slews)}
            for case_index, (state, share, hold) in enumerate(self.cases):
                for slew_index, slew in enumerate(self.slews):
                    for edge in EDGES:
                        tag = f"m{level_index}_{case_index}_{slew_index}_{edge[0]}"
                        measured = {name: values[f"{tag}_{name}"] for name in ENERGY_QUANTITIES}
                        where = (f"{self.cell.name} pin {self.pin} {edge} level {level.name} state {state}"
                                 f"{f' {self.output} held at {share}' if hold else ''} slew {slew}")
                        static = values[f"s{level_index}_{case_index}_{'high' if edge == 'rise' else 'low'}"]
                        energy = held_energy(measured, share * level.vdd, level.vdd, static, where)
                        name = f"{edge}_power"
                        tables[name][slew_index] = max(tables[name][slew_index], energy * 1e12)
            results[level.name] = tables
        return results


ENERGY_QUANTITIES = ("e", "tc", "open", "pk", "v", "v0", "n")


def held_energy(measured, rail, vdd, static, where):
    """Energy (J) of an input edge that must leave the output at its rail."""
    check_time_points(measured, where)
    for name in ("v0", "v"):
        if abs(measured[name] - rail) > SETTLED * vdd:
            raise spice.MeasureError(f"output at {measured[name]:.3f} V, not held at {rail:.3f} V: {where}")
    if measured["open"] or measured["pk"] <= 0:
        raise spice.MeasureError(f"energy window still open at the end of the transient: {where}")
    return measured["e"] - static * (measured["tc"] - LEAD)


def output_held_states(cell, pin, output):
    """States of the other inputs in which neither edge of the pin moves the output: the function
    is the same at both levels of the pin, or a three-state output floats at both."""
    function = Expression(cell.outputs[output])
    floating = Expression(cell.three_state[output]) if output in cell.three_state else None
    found = []
    for state in allowed_states([other for other in cell.inputs if other != pin], None):
        low, high = {**state, pin: 0}, {**state, pin: 1}
        if floating and (floating(low) or floating(high)):
            if floating(low) and floating(high):
                found.append(state)
            continue
        if function(low) == function(high):
            found.append(state)
    return found


def static_power(tag, vdd, read_back=False):
    """Power from all supplies at the operating point with the input low and with it high; a flop's
    job reads its stored output back at each."""
    lines = []
    for name, value in (("low", 0), ("high", vdd)):
        lines += [f"alter @vin[pwl] = [ 0 {value} 1 {value} ]", "op",
                  f"let {tag}_{name} = -(v(pw)*i(vpw) + v(pb)*i(vpb) + v(nb)*i(vnb))",
                  f"set {tag}_{name} = \"$&{tag}_{name}\"",
                  f"echo \"@@ {tag}_{name} = $&{tag}_{name}\""]
        if read_back:
            lines += [f"let {tag}_{name}_q = v(y)", f"echo \"@@ {tag}_{name}_q = $&{tag}_{name}_q\""]
    return lines


def state_jobs(cell, arc, levels, slews, loads, folder, job=None):
    """One job a side state, so that the states of an arc run side by side; slowest() joins them."""
    job = job or DelayJob
    folder = Path(folder)
    if len(arc.states) == 1:
        return [job(cell, arc, levels, slews, loads, folder)]
    return [job(cell, replace(arc, states=[state], edges=[arc.edges[index]]), levels, slews, loads,
                folder.with_name(f"{folder.name}_s{index}"))
            for index, state in enumerate(arc.states)]


def slowest(results):
    """Tables of state_jobs joined in order, each table at each point its largest value over the states.

    The slowest state of a point is the one with the longest delay; a later state takes its place
    only when its delay is strictly greater, as within one job. An output edge that only a later
    state measures is taken from it whole.
    """
    if not results:
        raise ValueError("no state results to join")
    if len(results) == 1:
        return results[0]
    joined = {}
    for level in results[0]:
        tables, states = {}, {}
        for index, result in enumerate(results):
            other = {name: np.array(table, dtype=float) for name, table in result[level]["tables"].items()}
            for edge in ("rise", "fall"):
                names = [name for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power") if name in other]
                if f"cell_{edge}" not in other:
                    continue
                if f"cell_{edge}" not in tables:
                    tables.update({name: other[name] for name in names})
                    states[edge] = np.full(other[f"cell_{edge}"].shape, index, dtype=int)
                    continue
                states[edge] = np.where(other[f"cell_{edge}"] > tables[f"cell_{edge}"], index, states[edge])
                for name in names:
                    tables[name] = np.maximum(tables[name], other[name])
        joined[level] = {"tables": {name: table.tolist() for name, table in tables.items()},
                         "slowest_state": {edge: table.tolist() for edge, table in states.items()}}
    return joined


def energy_window(tag, static, start):
    """ngspice lines that close the energy window of the transient just run and integrate over it.

    The excess power is the power from all supplies, averaged over each time step and taken at the
    step's end, less the static power of the state the edge leaves behind. The window closes where
    the excess last falls through CLOSE_FRACTION of its peak after the start, interpolated between
    the two steps around that crossing. A window still open at the last step is flagged in
    {tag}_open.

    The trapezoidal method leaves supply currents ringing from one time point to the next once the
    step has grown (hd mux2_1 at nbti30: 0.23% of the peak, alternating in sign, for 50 ns), and the
    mean over each step takes that out.
    """
    return [
        f"let {tag}_n = length(time)",
        "let power = -(v(pw)*i(vpw) + v(pb)*i(vpb) + v(nb)*i(vnb))",
        "let steps = length(time) - 1",
        "let stepped = (power[1,steps] + power[0,steps-1]) / 2",
        "let ends = time[1,steps]",
        f"let excess = abs(stepped - ({static})) * (ends ge {start:.6e})",
        f"let {tag}_pk = vecmax(excess)",
        f"let limit = {tag}_pk * {CLOSE_FRACTION:g}",
        "let position = vector(steps)",
        "let k_above = vecmax((excess gt limit) * position)",
        f"let {tag}_open = k_above ge steps - 1",
        f"let k_below = k_above + 1 - {tag}_open",
        f"let {tag}_tc = ends[k_above] + (excess[k_above] - limit) / (excess[k_above] - excess[k_below] + 1e-30)"
        " * (ends[k_below] - ends[k_above])",
        f"meas tran {tag}_e integ power from={start:.6e} to=$&{tag}_tc",
        f"meas tran {tag}_vc find v(y) at=$&{tag}_tc",
        f"let {tag}_v0 = v(y)[0]",
    ]


def check_time_points(measured, where):
    if measured["n"] > MAX_POINTS:
        raise spice.MeasureError(f"transient took {measured['n']:.0f} time points, more than {MAX_POINTS}: {where}")


def edge_figures(measured, output_edge, load, vdd, point, static, thresholds, where):
    """Delay (s), transition (s, divided by the derate) and internal energy (J) of one output edge.

    The energy is that of all supplies over the window, less the static power of the state the
    edge leaves the cell in over the window, less the charge that the supply put on the load,
    VDD x C x swing, on a rising output.
    """
    delay, slew = measured["d"], measured["t"]
    settled = measured["v"]
    rail = vdd if output_edge == "rise" else 0.0
    check_time_points(measured, where)
    # the crossings measured must lie where the step is held short
    if measured["x"] > point["settled_at"]:
        raise spice.MeasureError(f"output {output_edge} passes its last slew threshold at {measured['x']:.4e} s, "
                                 f"after the settling span ends at {point['settled_at']:.4e} s: {where}")
    if abs(settled - rail) > SETTLED * vdd:
        raise spice.MeasureError(f"output not settled at the end of the run ({settled:.3f} V): {where}")
    if abs(measured["v0"] - (vdd - rail)) > SETTLED * vdd:
        raise spice.MeasureError(f"output at {measured['v0']:.3f} V at the start, not at the other rail: {where}")
    if slew <= 0 or delay <= -point["ramp"]:
        raise spice.MeasureError(f"transition {slew:.3e} s or delay {delay:.3e} s out of range: {where}")
    if measured["open"] or measured["pk"] <= 0:
        raise spice.MeasureError(f"energy window still open at the end of the transient: {where}")
    window = measured["tc"] - LEAD
    energy = measured["e"] - static * window
    if output_edge == "rise":
        energy -= vdd * load * (measured["vc"] - measured["v0"])
    return delay, slew / thresholds.derate, energy


def disable_delay(measured, output_edge, vdd, point, where):
    """Delay (s) of a disable edge, to the driver's conduction current falling through DISABLE_FRACTION.

    Before the edge the devices of the driven level's polarity must conduct (PMOS when Z is driven
    high, a 1 to Z edge and cell_fall) and the others must be off.
    """
    check_time_points(measured, where)
    drive, opposite = measured["i0"], measured["o0"]
    driving = "PMOS" if output_edge == "fall" else "NMOS"
    if drive < MIN_DRIVE or opposite > OFF_SHARE * drive:
        raise spice.MeasureError(f"{driving} current {drive:.3e} A and the other devices' {opposite:.3e} A before "
                                 f"the edge, not a driver on and driving {'high' if driving == 'PMOS' else 'low'}: "
                                 f"{where}")
    crossings = round(measured["k"])
    if abs(measured["k"] - crossings) > 1e-3:
        raise spice.MeasureError(f"crossing count {measured['k']} is not a whole number: {where}")
    if crossings == 0:
        raise spice.MeasureError(f"driver current never falls to {100 * DISABLE_FRACTION:g}% of its value "
                                 f"before the edge: {where}")
    if crossings > 1:
        raise spice.MeasureError(f"driver current crosses {100 * DISABLE_FRACTION:g}% of its value {crossings} "
                                 f"times: {where}")
    if measured["tc"] < LEAD:
        raise spice.MeasureError(f"driver current falls to {100 * DISABLE_FRACTION:g}% at {measured['tc']:.4e} s, "
                                 f"before the edge starts: {where}")
    return measured["d"]


def check_level(values, level_index, level):
    """The deck prints each level's parameters back; a level left with another's values is an error."""
    spice.check_level(values, level, f"L{level_index}_{{name}}")


PARAM_NAMES = ("vdd", "nbti", "pbti", "vbp", "vbn")
PARAM_VECTORS = [f"v(p{name})" for name in PARAM_NAMES]
SUPPLY_VECTORS = ["v(in)", "v(y)", "v(pw)", "v(pb)", "v(nb)", "i(vpw)", "i(vpb)", "i(vnb)"]


def level_header(level_index, level, saves=None):
    """Every parameter of a level, then reset. alterparam takes one assignment and drops the rest of a
    line without a word, and reset drops the save list, so the vectors to keep are named again."""
    values = {"vdd": level.vdd, **level.params()}
    lines = ([f"* level {level.name}"] + [f"alterparam {name}={value}" for name, value in values.items()]
             + ["reset"])
    return lines + ([f"save {' '.join(saves)}"] if saves else [])


def echo_params(level_index):
    lines = []
    for name in PARAM_NAMES:
        tag = f"L{level_index}_{name}"
        lines += [f"let {tag} = mean(v(p{name}))", f"echo \"@@ {tag} = $&{tag}\""]
    return lines


def deck_values(cell, levels):
    first = levels[0]
    netlist = netlists.netlist_path(cell.lib, cell.name)
    return dict(cell=cell.name, models=cell_models(), aged=netlists.AGED_MODELS, netlist=netlist,
                vdd=first.vdd, **first.params())


# MODEL LIBRARY OF THE CELL DECKS

CELL_MODELS = kit.BUILD / "models" / "cell_models.spice"
SECTION = "tt"


def fet_file_is_subcircuits(text, path):
    """The kit's FET models file must hold subcircuits alone, so that leaving it out of a deck drops no
    parameter, option or model that the aged devices might read."""
    depth = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            raise ValueError(f"{path} line {number}: {keyword} outside a subcircuit")
    if depth:
        raise ValueError(f"{path}: a subcircuit without its .ends")


def cell_models_text(library=None, fets=None):
    """The kit's tt section with absolute include paths and without the FET models file."""
    library = Path(library or kit.MODELS)
    fets = Path(fets or kit.MODEL_FETS).resolve()
    fet_file_is_subcircuits(kit.read_text(fets), fets)
    lines, inside, dropped = [], False, 0
    for line in kit.read_text(library).splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == SECTION:
            inside = True
            continue
        if keyword == ".endl" and inside:
            break
        if not inside:
            continue
        if keyword in (".include", ".inc"):
            path = (library.parent / words[1].strip('"')).resolve()
            if path == fets:
                dropped += 1
                continue
            line = f'.include "{path}"'
        lines.append(line)
    else:
        raise ValueError(f"{library}: no section {SECTION} ending in .endl")
    if dropped != 1:
        raise ValueError(f"{library}: section {SECTION} includes {fets} {dropped} times, not once")
    return "\n".join([f"* Written by the characteriser from section {SECTION} of {library}, without {fets.name}.",
                      f".lib {SECTION}"] + lines + [f".endl {SECTION}", ""])


_cell_models = {}


def cell_models():
    """The model library of every cell deck: the kit's own tt section less its FET models file.

    Every FET of a cell netlist is an aged copy that carries the kit's model cards, so no cell deck
    instances the file's subcircuits, yet reading them takes most of an ngspice start (hd dfrtp_1's
    leakage deck: 9.28 s with the kit's library, 1.35 s without the file). A deck that instances a kit
    FET stops on the missing subcircuit. The file is written through a rename, so a job in another
    process never reads half of it.
    """
    if CELL_MODELS not in _cell_models:
        _cell_models[CELL_MODELS] = cell_models_text()
    text = _cell_models[CELL_MODELS]
    if not CELL_MODELS.exists() or CELL_MODELS.read_text() != text:
        CELL_MODELS.parent.mkdir(parents=True, exist_ok=True)
        partial = CELL_MODELS.with_name(f"{CELL_MODELS.name}.{os.getpid()}")
        partial.write_text(text)
        os.replace(partial, CELL_MODELS)
    return CELL_MODELS


def driver_devices(cell, output):
    """The conduction current vector and polarity of every device with its drain or source on the output.

    ngspice gives BSIM4's id as the channel current alone, its size the same whichever terminal is
    on the output. The terminal current of the same devices also carries the charge currents of their
    own capacitances, which step where the TE_B ramp ends: at hdll nbti25, 0.1095 ns, it crossed 10% of
    its value three times within 8 ps, and its crossing fell by 10.5 ps between 0.106 and 0.110 ns.
    """
    inner = aged_elements()
    found = []
    for line in netlists.netlist_path(cell.lib, cell.name).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or output not in (words[1], words[3]):
            continue
        model = words[5]
        if model not in inner:
            raise ValueError(f"{cell.name}: device {words[0]} names {model}, which is not an aged device")
        polarity = "p" if "pfet" in model else "n"
        found.append((f"@m.x0.{words[0].lower()}.{inner[model]}[id]", polarity))
    if {polarity for _vector, polarity in found} != {"p", "n"}:
        raise ValueError(f"{cell.name}: {output} is not driven by devices of both polarities")
    return found


_elements = {}


def aged_elements():
    """Subcircuit name of each aged device -> the name of the one MOSFET inside it, as ngspice knows it."""
    path = netlists.AGED_MODELS
    if path not in _elements:
        found, current = {}, None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "Mm":
                if current in found:
                    raise ValueError(f"{path}: {current} holds more than one device")
                found[current] = words[0].lower()
        _elements[path] = found
    return _elements[path]


def disable_crossing(tag, thresholds, point, input_edge):
    """From the input's threshold to the vector drive falling through DISABLE_FRACTION of its value at
    the operating point. {tag}_k counts the crossings of that level and {tag}_tc is the last falling one,
    interpolated between steps; disable_delay accepts exactly one. {tag}_o0 is the vector opposite at
    the operating point, the current of the devices that must be off before the edge."""
    vdd = point["vdd"]
    input_level = (thresholds.input_rise if input_edge == "rise" else thresholds.input_fall) * vdd
    lines = [f"meas tran {tag}_t50 when v(in)={input_level:.6g} {input_edge}=1",
             f"let {tag}_n = length(time)",
             f"let {tag}_i0 = drive[0]",
             f"let {tag}_o0 = opposite[0]",
             f"let share = drive / {tag}_i0",
             "let steps = length(time) - 1",
             f"let above = share gt {DISABLE_FRACTION:g}",
             "let flips = above[0,steps-1] - above[1,steps]",
             f"let {tag}_k = mean(abs(flips)) * steps",
             "let position = vector(steps)",
             "let k_fall = vecmax((flips gt 0) * position)",
             f"let {tag}_tc = time[k_fall] + (share[k_fall] - {DISABLE_FRACTION:g}) / "
             "(share[k_fall] - share[k_fall + 1] + 1e-30) * (time[k_fall + 1] - time[k_fall])",
             f"let {tag}_d = {tag}_tc - {tag}_t50"]
    lines += [f"echo \"@@ {tag}_{name} = $&{tag}_{name}\"" for name in DISABLE_QUANTITIES]
    lines.append("destroy all")
    return lines


def cell_nodes(cell, mapping):
    nodes = []
    for port in cell.ports:
        if port not in mapping:
            raise ValueError(f"{cell.name}: port {port} has no connection")
        nodes.append(mapping[port])
    return " ".join(nodes)


def charge_edges(tag, source, vdd, ramp, stop, step, echo):
    """A rising and a falling ramp of one pin's source, each from the operating point of its starting
    level, and the charge through the source over each; echo goes after the first transient."""
    lines = []
    for edge, (start, end) in (("r", (0, vdd)), ("f", (vdd, 0))):
        lines.append(f"alter @{source}[pulse] = [ {start} {end} {LEAD:.6e} {ramp:.6e} {ramp:.6e} "
                     f"{4 * stop:.6e} {8 * stop:.6e} ]")
        lines.append(f"tran {step / 2:.4e} {stop:.6e} 0 {step:.4e}")
        if edge == "r":
            lines += echo
        lines += [f"meas tran {tag}_q{edge} integ i({source}) from={LEAD:.6e} to={stop * 0.9999:.6e}",
                  f"echo \"@@ {tag}_q{edge} = $&{tag}_q{edge}\""]
    return lines


def charge_names(levels, prefix, count):
    names = []
    for level_index in range(len(levels)):
        names += [f"L{level_index}_{name}" for name in PARAM_NAMES]
        for case_index in range(count):
            names += [f"{prefix}{level_index}_{case_index}_qr", f"{prefix}{level_index}_{case_index}_qf"]
    return names


def capacitances(values, levels, prefix, cases, cell_name):
    """Rise and fall capacitance (pF) of each pin at each level, the charge of each edge over VDD.

    cases holds (pin, state) in the order of the deck, and each pin takes the largest rise and the
    largest fall over its states, which may come from different states.
    """
    results = {}
    for level_index, level in enumerate(levels):
        check_level(values, level_index, level)
        found = {}
        for case_index, (pin, state) in enumerate(cases):
            rise = -values[f"{prefix}{level_index}_{case_index}_qr"] / level.vdd
            fall = values[f"{prefix}{level_index}_{case_index}_qf"] / level.vdd
            if rise <= 0 or fall <= 0:
                raise spice.MeasureError(f"{cell_name} pin {pin} state {state} level {level.name}: "
                                         f"non-positive capacitance {rise:.3e} F, {fall:.3e} F")
            entry = found.setdefault(pin, {"rise_capacitance": rise * 1e12, "fall_capacitance": fall * 1e12})
            entry["rise_capacitance"] = max(entry["rise_capacitance"], rise * 1e12)
            entry["fall_capacitance"] = max(entry["fall_capacitance"], fall * 1e12)
        results[level.name] = found
    return results


def largest_capacitances(results):
    """Capacitances of several jobs joined, each pin, level and edge its largest; a pin may be
    measured by some of the jobs only."""
    if not results:
        raise ValueError("no capacitance results to join")
    joined = {}
    for result in results:
        for level, pins in result.items():
            into = joined.setdefault(level, {})
            for pin, values in pins.items():
                if pin not in into:
                    into[pin] = dict(values)
                    continue
                for name, value in values.items():
                    into[pin][name] = max(into[pin][name], value)
    return joined


class CapacitanceJob:
    """Charge into each input pin over one rising and one falling edge, divided by the swing, in every
    state of the other inputs, since a pin's capacitance has no when."""

    def __init__(self, cell, levels, folder):
        self.cell = cell
        self.levels = levels
        self.folder = Path(folder)
        self.thresholds = Thresholds.of(cell.lib)
        self.conditions = {pin: self.condition(pin) for pin in cell.inputs}
        self.cases = [(pin, state) for pin in cell.inputs for state in self.states(pin)]
        if not self.cases:
            raise ValueError(f"{cell.name}: no state to measure a pin capacitance in")

    def condition(self, pin):
        """First arc from the pin: its middle load and first slew."""
        for arc in self.cell.arcs:
            if arc.related == pin:
                middle = len(arc.index_2) // 2
                return {"load": arc.index_2[middle], "slew": arc.index_1[0], "last_load": arc.index_2[-1],
                        "output": arc.output}
        raise ValueError(f"{self.cell.name}: no arc from pin {pin} to set its capacitance condition")

    def states(self, pin):
        return list(allowed_states([other for other in self.cell.inputs if other != pin], None))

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
        return spice.render("capacitance.sp", sources="\n".join(sources), nodes=cell_nodes(self.cell, mapping),
                            loads="\n".join(loads), body=self.body(), **deck_values(self.cell, self.levels))

    def saves(self):
        return [f"v(i_{pin})" for pin in self.cell.inputs] + [f"i(vi_{pin})" for pin in self.cell.inputs] + \
            PARAM_VECTORS

    def timing(self, pin):
        """Ramp and the length of each edge's transient: the ramp and the settling span of the pin's load."""
        condition = self.conditions[pin]
        ramp = self.thresholds.ramp(condition["slew"] * 1e-9)
        return ramp, LEAD + settling_span(ramp, condition["load"], condition["last_load"])

    def body(self):
        lines = []
        for level_index, level in enumerate(self.levels):
            lines += level_header(level_index, level, self.saves())
            vdd = level.vdd
            for case_index, (pin, state) in enumerate(self.cases):
                condition = self.conditions[pin]
                lines.append(f"alter cl_{condition['output']} = {condition['load'] * 1e-12:.6e}")
                for other in self.cell.inputs:
                    if other != pin:
                        level_value = vdd if state.get(other) else 0
                        lines.append(f"alter @vi_{other}[pulse] = [ {level_value} {level_value} 0 1e-12 1e-12 1 2 ]")
                ramp, stop = self.timing(pin)
                step = min(condition["slew"] * 1e-9 / 20, TMAX)
                lines += charge_edges(f"c{level_index}_{case_index}", f"vi_{pin}", vdd, ramp, stop, step,
                                      echo_params(level_index) if case_index == 0 else [])
        return "\n".join(lines)

    def expected(self):
        return charge_names(self.levels, "c", len(self.cases))

    def transients(self):
        return len(self.levels) * len(self.cases) * 2

    def run(self):
        return self.parse(spice.run(self.deck(), self.folder, "capacitance"))

    def parse(self, text):
        values = spice.parse(text, self.expected(), prefix="@@ ")
        return capacitances(values, self.levels, "c", self.cases, self.cell.name)


class OffCapacitanceJob:
    """Charge into each three-state output over one rising and one falling edge, the driver off.

    The output is driven by a ramp of the cell's least slew in every input state in which it
    floats, and takes the largest rise and fall over them.
    """

    def __init__(self, cell, levels, folder):
        self.cell = cell
        self.levels = levels
        self.folder = Path(folder)
        self.thresholds = Thresholds.of(cell.lib)
        self.pins = list(cell.three_state)
        if not self.pins:
            raise ValueError(f"{cell.name} has no three-state output")
        self.cases = [(pin, state) for pin in self.pins for state in self.off_states(pin)]
        self.slew = min(arc.index_1[0] for arc in cell.arcs)

    def off_states(self, pin):
        floating = Expression(self.cell.three_state[pin])
        states = [state for state in allowed_states(self.cell.inputs, None) if floating(state)]
        if not states:
            raise ValueError(f"{self.cell.name}: output {pin} never floats")
        return states

    def deck(self):
        mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb"}
        sources = []
        for pin in self.cell.inputs:
            mapping[pin] = f"i_{pin}"
            sources.append(f"vi_{pin} i_{pin} 0 0")
        for pin in self.cell.outputs:
            mapping[pin] = f"o_{pin}"
            if pin in self.pins:
                sources.append(f"vo_{pin} o_{pin} 0 pulse(0 0 0 1e-12 1e-12 1 2)")
        return spice.render("capacitance.sp", sources="\n".join(sources), nodes=cell_nodes(self.cell, mapping),
                            loads="", body=self.body(), **deck_values(self.cell, self.levels))

    def saves(self):
        return [f"v(o_{pin})" for pin in self.pins] + [f"i(vo_{pin})" for pin in self.pins] + PARAM_VECTORS

    def timing(self):
        ramp = self.thresholds.ramp(self.slew * 1e-9)
        return ramp, LEAD + ramp + SETTLE

    def body(self):
        lines = []
        ramp, stop = self.timing()
        step = min(self.slew * 1e-9 / 20, TMAX)
        for level_index, level in enumerate(self.levels):
            lines += level_header(level_index, level, self.saves())
            vdd = level.vdd
            for case_index, (pin, state) in enumerate(self.cases):
                for other, value in state.items():
                    lines.append(f"alter vi_{other} dc = {vdd if value else 0}")
                lines += charge_edges(f"z{level_index}_{case_index}", f"vo_{pin}", vdd, ramp, stop, step,
                                      echo_params(level_index) if case_index == 0 else [])
        return "\n".join(lines)

    def expected(self):
        return charge_names(self.levels, "z", len(self.cases))

    def transients(self):
        return len(self.levels) * len(self.cases) * 2

    def run(self):
        return self.parse(spice.run(self.deck(), self.folder, "capacitance"))

    def parse(self, text):
        values = spice.parse(text, self.expected(), prefix="@@ ")
        return capacitances(values, self.levels, "z", self.cases, self.cell.name)


class LeakageJob:
    """Static power from all supplies at every input state.

    For a flop, one job takes the states of one stored bit, set by a nodeset on the latch nodes,
    and reads the stored output back at each operating point.
    """

    def __init__(self, cell, levels, folder, bit=None):
        self.cell = cell
        self.levels = levels
        self.folder = Path(folder)
        self.bit = bit
        self.states = cell.leakage_states
        if bit is not None:
            self.states = [state for state in cell.leakage_states if state[cell.stored] == bit]

    def deck(self):
        mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb"}
        sources = []
        for pin in self.cell.inputs:
            mapping[pin] = f"i_{pin}"
            sources.append(f"vi_{pin} i_{pin} 0 0")
        for pin in self.cell.outputs:
            mapping[pin] = f"o_{pin}"
        if self.bit is not None:
            from .flop import initial_lines
            sources.append(initial_lines(self.cell, self.bit, self.bit, True)[1])
        return spice.render("leakage.sp", sources="\n".join(sources), nodes=cell_nodes(self.cell, mapping),
                            body=self.body(), **deck_values(self.cell, self.levels))

    def body(self):
        lines = []
        for level_index, level in enumerate(self.levels):
            lines += level_header(level_index, level)
            for state_index, state in enumerate(self.states):
                if self.bit is not None and state_index:
                    # an operating point starts from the last one, where the nodeset no longer
                    # holds a latch that the new inputs leave free (clock high, data changed)
                    lines.append("reset")
                for pin, value in state.items():
                    if pin in self.cell.inputs:
                        lines.append(f"alter vi_{pin} dc = {level.vdd if value else 0}")
                lines.append("op")
                if state_index == 0:
                    lines += echo_params(level_index)
                tag = f"k{level_index}_{state_index}"
                lines += [f"let {tag} = -(v(pw)*i(vpw) + v(pb)*i(vpb) + v(nb)*i(vnb))",
                          f"echo \"@@ {tag} = $&{tag}\""]
                if self.bit is not None:
                    lines += [f"let {tag}_q = v(o_{self.cell.stored})", f"echo \"@@ {tag}_q = $&{tag}_q\""]
        return "\n".join(lines)

    def expected(self):
        names = []
        for level_index in range(len(self.levels)):
            names += [f"L{level_index}_{name}" for name in PARAM_NAMES]
            names += [f"k{level_index}_{index}" for index in range(len(self.states))]
            if self.bit is not None:
                names += [f"k{level_index}_{index}_q" for index in range(len(self.states))]
        return names

    def transients(self):
        return 0

    def run(self):
        return self.parse(spice.run(self.deck(), self.folder, "leakage"))

    def parse(self, text):
        values = spice.parse(text, self.expected(), prefix="@@ ")
        results = {}
        for level_index, level in enumerate(self.levels):
            check_level(values, level_index, level)
            states = []
            for state_index, state in enumerate(self.states):
                power = values[f"k{level_index}_{state_index}"]
                if power <= 0:
                    raise spice.MeasureError(f"{self.cell.name} level {level.name} state {state}: "
                                             f"non-positive static power {power:.3e} W")
                if self.bit is not None:
                    stored = values[f"k{level_index}_{state_index}_q"]
                    if abs(stored - self.bit * level.vdd) > SETTLED * level.vdd:
                        raise spice.MeasureError(f"{self.cell.name} level {level.name} state {state}: "
                                                 f"{self.cell.stored} at {stored:.3f} V, not the stored {self.bit}")
                states.append({"when": when_string(state), "value": power * 1e9})
            results[level.name] = {"leakage": states,
                                   "cell_leakage_power": sum(item["value"] for item in states) / len(states)}
        return results
