import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells, corners, kit, netlists, spice

TABLES = kit.BUILD / "tables"
TMAX = 5e-12
LEAD = 100e-12          # time before the first edge
SETTLE = 0.5e-9         # settling time of a window, plus SETTLE_PER_LOAD times the load
SETTLE_PER_LOAD = 15e-9  # per unit of the table's last load index
SETTLED = 0.02          # output within 2% of its rail at the end of each window

QUANTITIES = ("d1", "t1", "e1", "v1", "d2", "t2", "e2", "v2", "p0", "p1", "p2")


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


def stop_windows(slew, loads, last_load, thresholds):
    ramp = thresholds.ramp(slew)
    settle = SETTLE + SETTLE_PER_LOAD * max(loads) / last_load
    half = ramp + settle
    return ramp, half


class DelayJob:
    """One arc of one cell at a set of corners, over a grid of slews (ns) and loads (pF)."""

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

    def copy_lines(self, index):
        mapping = {"VGND": "0", "VPWR": f"pw{index}", "VPB": f"pb{index}", "VNB": f"nb{index}",
                   self.arc.related: "in", self.arc.output: f"y{index}"}
        for pin in self.cell.inputs:
            mapping.setdefault(pin, f"s_{pin}")
        for pin in self.cell.outputs:
            mapping.setdefault(pin, f"o{index}_{pin}")
        nodes = []
        for port in self.cell.ports:
            if port not in mapping:
                raise ValueError(f"{self.cell.name}: port {port} has no connection in the delay deck")
            nodes.append(mapping[port])
        return [f"vpw{index} pw{index} 0 {{vdd}}",
                f"vpb{index} pb{index} 0 {{vdd-vbp}}",
                f"vnb{index} nb{index} 0 {{vbn}}",
                f"x{index} {' '.join(nodes)} {self.cell.name}",
                f"cl{index} y{index} 0 {self.loads[index] * 1e-12:.6e}"]

    def power_vector(self, index):
        return (f"let p{index} = -(v(pw{index})*i(vpw{index}) + v(pb{index})*i(vpb{index})"
                f" + v(nb{index})*i(vnb{index}))")

    def body(self):
        lines = []
        th = self.thresholds
        for level_index, level in enumerate(self.levels):
            vdd = level.vdd
            lines.append(f"* level {level.name}")
            lines.append("alterparam " + " ".join(f"{name}={value}" for name, value in level.params().items()))
            lines.append("reset")
            for state_index, state in enumerate(self.arc.states):
                for pin, value in state.items():
                    lines.append(f"alter vs_{pin} dc = {vdd if value else 0}")
                for slew_index, slew in enumerate(self.slews):
                    ramp, half = stop_windows(slew * 1e-9, self.loads, self.last_load, th)
                    rise_at = LEAD
                    fall_at = LEAD + half
                    stop = LEAD + 2 * half
                    step = min(slew * 1e-9 / 20, TMAX)
                    lines.append(f"alter @vin[pulse] = [ 0 {vdd} {rise_at:.6e} {ramp:.6e} {ramp:.6e} "
                                 f"{half - ramp:.6e} {4 * stop:.6e} ]")
                    lines.append(f"tran {step / 2:.4e} {stop:.6e} 0 {step:.4e}")
                    if state_index == 0 and slew_index == 0:
                        for name in ("vdd", "nbti", "pbti", "vbp", "vbn"):
                            tag = f"L{level_index}_{name}"
                            lines.append(f"meas tran {tag} find v(p{name}) at={LEAD / 2:.4e}")
                            lines.append(f"echo \"@@ {tag} = $&{tag}\"")
                    for load_index in range(len(self.loads)):
                        lines += self.measures(level_index, state_index, slew_index, load_index,
                                               vdd, rise_at, fall_at, stop)
        return "\n".join(lines)

    def measures(self, level_index, state_index, slew_index, load_index, vdd, rise_at, fall_at, stop):
        th = self.thresholds
        k = load_index
        tag = f"m{level_index}_{state_index}_{slew_index}_{k}"
        out = f"v(y{k})"
        lines = [self.power_vector(k)]
        for edge_index, (input_edge, start, end) in enumerate((("rise", rise_at, fall_at), ("fall", fall_at, stop)), 1):
            output_edge = self.arc.edges[input_edge]
            input_level = (th.input_rise if input_edge == "rise" else th.input_fall) * vdd
            output_level = (th.output_rise if output_edge == "rise" else th.output_fall) * vdd
            lower = (th.lower_rise if output_edge == "rise" else th.lower_fall) * vdd
            upper = (th.upper_rise if output_edge == "rise" else th.upper_fall) * vdd
            first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
            window = f"td={start:.6e}"
            lines += [
                f"meas tran {tag}_d{edge_index} trig v(in) val={input_level:.6g} {input_edge}=1 {window} "
                f"targ {out} val={output_level:.6g} {output_edge}=1 {window}",
                f"meas tran {tag}_t{edge_index} trig {out} val={first:.6g} {output_edge}=1 {window} "
                f"targ {out} val={second:.6g} {output_edge}=1 {window}",
                f"meas tran {tag}_e{edge_index} integ p{k} from={start:.6e} to={end * 0.9999:.6e}",
                f"meas tran {tag}_v{edge_index} find {out} at={end * 0.9999:.6e}",
            ]
        lines += [f"meas tran {tag}_p0 find p{k} at={rise_at * 0.99:.6e}",
                  f"meas tran {tag}_p1 find p{k} at={fall_at * 0.9999:.6e}",
                  f"meas tran {tag}_p2 find p{k} at={stop * 0.9999:.6e}"]
        lines += [f"echo \"@@ {tag}_{name} = $&{tag}_{name}\"" for name in QUANTITIES]
        return lines

    def deck(self):
        first = self.levels[0]
        sides = [f"vs_{pin} s_{pin} 0 0" for pin in self.cell.inputs if pin != self.arc.related]
        copies = []
        for index in range(len(self.loads)):
            copies += self.copy_lines(index)
        saves = ["v(in)"] + [f"v(p{name})" for name in ("vdd", "nbti", "pbti", "vbp", "vbn")]
        for index in range(len(self.loads)):
            saves += [f"v(y{index})", f"v(pw{index})", f"v(pb{index})", f"v(nb{index})",
                      f"i(vpw{index})", f"i(vpb{index})", f"i(vnb{index})"]
        params = first.params()
        return spice.render("delay.sp", cell=self.cell.name, arc=self.arc.name, models=kit.MODELS,
                            aged=netlists.AGED_MODELS, netlist=netlists.netlist_path(self.cell.lib, self.cell.name),
                            vdd=first.vdd, nbti=params["nbti"], pbti=params["pbti"], vbp=params["vbp"],
                            vbn=params["vbn"], sides="\n".join(sides), copies="\n".join(copies),
                            saves=" ".join(saves), body=self.body())

    # RESULTS

    def expected(self):
        names = []
        for level_index in range(len(self.levels)):
            names += [f"L{level_index}_{name}" for name in ("vdd", "nbti", "pbti", "vbp", "vbn")]
            for state_index in range(len(self.arc.states)):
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
            for slew_index in range(len(self.slews)):
                for load_index, load in enumerate(self.loads):
                    for edge_index, input_edge in ((1, "rise"), (2, "fall")):
                        output_edge = self.arc.edges[input_edge]
                        best = None
                        for state_index in range(len(self.arc.states)):
                            tag = f"m{level_index}_{state_index}_{slew_index}_{load_index}"
                            point = (f"{self.cell.name} {self.arc.name} level {level.name} state "
                                     f"{self.arc.states[state_index]} slew {self.slews[slew_index]} load {load}")
                            delay = values[f"{tag}_d{edge_index}"]
                            slew = values[f"{tag}_t{edge_index}"]
                            settled = values[f"{tag}_v{edge_index}"]
                            rail = vdd if output_edge == "rise" else 0.0
                            if abs(settled - rail) > SETTLED * vdd:
                                raise spice.MeasureError(f"output not settled at the end of the {output_edge} "
                                                         f"window ({settled:.3f} V): {point}")
                            if slew <= 0:
                                raise spice.MeasureError(f"non-positive transition {slew}: {point}")
                            window = (self.window_length(slew_index, edge_index))
                            static = values[f"{tag}_p{edge_index}"]
                            energy = values[f"{tag}_e{edge_index}"] - static * window
                            if output_edge == "rise":
                                energy -= load * 1e-12 * vdd ** 2
                            if best is None or delay > best[0]:
                                best = (delay, slew / th.derate, energy, state_index)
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

    def window_length(self, slew_index, edge_index):
        ramp, half = stop_windows(self.slews[slew_index] * 1e-9, self.loads, self.last_load, self.thresholds)
        return half * 0.9999 if edge_index == 1 else (LEAD + 2 * half) * 0.9999 - (LEAD + half)


def check_level(values, level_index, level):
    """The deck prints each level's parameters back; a level left with another's values is an error."""
    wanted = {"vdd": level.vdd, **level.params()}
    for name, value in wanted.items():
        printed = values[f"L{level_index}_{name}"]
        if abs(printed - value) > 1e-9:
            raise spice.MeasureError(f"level {level.name} ran with {name} = {printed}, not {value}")
