import math
from pathlib import Path

from . import netlists, spice
from .cells import allowed_states
from .characterise import (LEAD, PARAM_NAMES, SETTLED, TAIL, TMAX, CapacitanceJob, DelayJob, Thresholds, cell_nodes,
                           check_level, check_time_points, deck_values, echo_params, edge_points, energy_window,
                           level_header, settling_span, static_power, step_source)

SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}


def channel_devices(cell):
    path = netlists.netlist_path(cell.lib, cell.name)
    devices = []
    for line in path.read_text().splitlines():
        if line[:1] in ("X", "x"):
            fields = line.split()
            devices.append({"drain": fields[1], "gate": fields[2], "source": fields[3], "model": fields[5]})
    return devices


def storage_node(cell):
    """The slave latch node whose level the stored output follows.

    The output's inverter is driven by a node that a gate on the latch node and the clear pin
    pulls down (Q = !G1 and G1 = !(G2 & RESET_B)), so G2 carries Q's level.
    """
    devices = channel_devices(cell)
    outside = SUPPLIES | set(cell.inputs) | set(cell.outputs)

    def gates_driving(node):
        return {device["gate"] for device in devices if node in (device["drain"], device["source"])} - outside

    first = gates_driving(cell.stored)
    if len(first) != 1:
        raise ValueError(f"{cell.name}: {cell.stored} is not driven by one inverter ({sorted(first)})")
    second = gates_driving(first.pop())
    if len(second) != 1:
        raise ValueError(f"{cell.name}: the stage before {cell.stored} has gates {sorted(second)}, not one latch node")
    return second.pop()


def master_node(cell):
    """The master's output, joined to the slave latch node by a transfer gate (an NMOS and a PMOS)."""
    devices = channel_devices(cell)
    slave = storage_node(cell)
    kinds = {}
    for device in devices:
        if slave in (device["drain"], device["source"]):
            other = device["source"] if device["drain"] == slave else device["drain"]
            kinds.setdefault(other, set()).add("p" if "pfet" in device["model"] else "n")
    found = [node for node, seen in kinds.items() if seen == {"n", "p"} and node not in SUPPLIES]
    if len(found) != 1:
        raise ValueError(f"{cell.name}: {len(found)} transfer gates into the latch node {slave}")
    return found[0]


def initial_lines(cell, before, after, master):
    """The stored bit at the start of each transient (.ic) and in each operating point (.nodeset).

    With the clock low the master follows the data, and the slave latch node alone sets the bit.
    With the clock high the master holds the bit and drives the slave through its transfer gate,
    so both nodes are set (master is true), else the master may settle on the other level and
    overwrite the slave once the initial condition is released.
    """
    level = {0: "0", 1: "{vdd}"}
    nodes = [f"x0.{storage_node(cell)}", f"x0.{master_node(cell)}"]
    held = nodes if master else nodes[:1]
    return [".ic " + " ".join(f"v({node})={level[before]}" for node in held),
            ".nodeset " + " ".join(f"v({node})={level[after]}" for node in nodes)]


def stored_bits(arc):
    """Bit before and after the edges of a job's states, which must all agree."""
    outputs = {output for _index, _edge, output in arc.cases()}
    if len(outputs) != 1:
        raise ValueError(f"{arc.name}: the states of one job must move the output the same way")
    rises = outputs.pop() == "rise"
    return (0, 1) if rises else (1, 0)


def check_held(values, levels, count, bit, where):
    """The stored output read back at the low and high operating point of every level and state."""
    for level_index, level in enumerate(levels):
        for state_index in range(count):
            for name in ("low", "high"):
                stored = values[f"s{level_index}_{state_index}_{name}_q"]
                if abs(stored - bit * level.vdd) > SETTLED * level.vdd:
                    raise spice.MeasureError(f"{where} level {level.name} state {state_index}: the stored output "
                                             f"at {stored:.3f} V in the {name} operating point, not the bit {bit}")


class FlopDelayJob(DelayJob):
    """A clock or clear arc of a flop. The stored bit is set by an initial condition on the latch
    node for the transient and by a nodeset for the operating points, which hold the bit after
    the edge for the static power of the energy window."""

    def copy_lines(self):
        before, after = stored_bits(self.arc)
        if len(self.arc.states) != 1:
            raise ValueError(f"{self.arc.name}: a flop job takes one side state")
        clock = self.cell.flop.clock
        master = self.arc.related != clock and self.arc.states[0].get(clock) == 1
        return super().copy_lines() + initial_lines(self.cell, before, after, master)

    def static_power(self, tag, vdd):
        return static_power(tag, vdd, read_back=True)

    def expected(self):
        names = super().expected()
        return names + [f"{name}_q" for name in names if name.endswith(("_low", "_high"))]

    def parse(self, text):
        values = spice.parse(text, self.expected(), prefix="@@ ")
        check_held(values, self.levels, len(self.arc.states), stored_bits(self.arc)[1],
                   f"{self.cell.name} {self.arc.name}")
        return self.tables(values)


class PinEnergyJob:
    """Internal energy of each edge of one input pin with the stored bit unchanged, in every side state
    that holds that bit; each table holds its largest value over the states."""

    def __init__(self, cell, pin, states, bit, master, levels, slews, load, folder):
        self.cell = cell
        self.pin = pin
        self.states = states
        self.bit = bit
        self.master = master
        self.levels = levels
        self.slews = list(slews)
        self.load = load
        self.folder = Path(folder)
        self.thresholds = Thresholds.of(cell.lib)

    def point(self, slew, vdd):
        ramp = self.thresholds.ramp(slew * 1e-9)
        settled_at = LEAD + settling_span(ramp, 0.0, 1.0)
        return {"ramp": ramp, "settled_at": settled_at, "stop": settled_at + TAIL,
                "step": min(slew * 1e-9 / 20, TMAX), "vdd": vdd}

    def deck(self):
        mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb", self.pin: "in", self.cell.stored: "y"}
        for pin in self.cell.inputs:
            mapping.setdefault(pin, f"s_{pin}")
        sides = [f"vs_{pin} s_{pin} 0 0" for pin in self.cell.inputs if pin != self.pin]
        copies = ["vpw pw 0 {vdd}", "vpb pb 0 {vdd-vbp}", "vnb nb 0 {vbn}",
                  f"x0 {cell_nodes(self.cell, mapping)} {self.cell.name}",
                  f"cl y 0 {self.load * 1e-12:.6e}"] + initial_lines(self.cell, self.bit, self.bit, self.master)
        saves = ["v(in)", "v(y)", "v(pw)", "v(pb)", "v(nb)", "i(vpw)", "i(vpb)", "i(vnb)"]
        saves += [f"v(p{name})" for name in PARAM_NAMES]
        return spice.render("delay.sp", arc=f"{self.pin} with {self.cell.stored} held at {self.bit}",
                            sides="\n".join(sides), copies="\n".join(copies), saves=" ".join(saves),
                            body=self.body(), **deck_values(self.cell, self.levels))

    def body(self):
        lines = []
        for level_index, level in enumerate(self.levels):
            vdd = level.vdd
            lines += level_header(level_index, level)
            for state_index, state in enumerate(self.states):
                if state_index:
                    # the next operating point would start from this state's, not from the nodeset
                    lines.append("reset")
                for pin, value in state.items():
                    lines.append(f"alter vs_{pin} dc = {vdd if value else 0}")
                static = f"s{level_index}_{state_index}"
                lines += static_power(static, vdd, read_back=True)
                if state_index == 0:
                    lines += echo_params(level_index)
                for slew_index, slew in enumerate(self.slews):
                    point = self.point(slew, vdd)
                    lines.append(f"alter @vstep[pulse] = {step_source(point)}")
                    for edge in ("rise", "fall"):
                        tag = f"m{level_index}_{state_index}_{slew_index}_{edge[0]}"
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
        for level_index in range(len(self.levels)):
            names += [f"L{level_index}_{name}" for name in PARAM_NAMES]
            for state_index in range(len(self.states)):
                names += [f"s{level_index}_{state_index}_{name}{suffix}" for name in ("low", "high")
                          for suffix in ("", "_q")]
                for slew_index in range(len(self.slews)):
                    for edge in ("rise", "fall"):
                        tag = f"m{level_index}_{state_index}_{slew_index}_{edge[0]}"
                        names += [f"{tag}_{name}" for name in ENERGY_QUANTITIES]
        return names

    def run(self):
        return self.parse(spice.run(self.deck(), self.folder, "energy"))

    def parse(self, text):
        values = spice.parse(text, self.expected(), prefix="@@ ")
        results = {}
        check_held(values, self.levels, len(self.states), self.bit, f"{self.cell.name} pin {self.pin}")
        for level_index, level in enumerate(self.levels):
            check_level(values, level_index, level)
            tables = {"rise_power": [-math.inf] * len(self.slews), "fall_power": [-math.inf] * len(self.slews)}
            for state_index, state in enumerate(self.states):
                for slew_index, slew in enumerate(self.slews):
                    for edge in ("rise", "fall"):
                        tag = f"m{level_index}_{state_index}_{slew_index}_{edge[0]}"
                        measured = {name: values[f"{tag}_{name}"] for name in ENERGY_QUANTITIES}
                        where = (f"{self.cell.name} pin {self.pin} {edge} level {level.name} state {state} "
                                 f"slew {slew}")
                        static = values[f"s{level_index}_{state_index}_{'high' if edge == 'rise' else 'low'}"]
                        energy = held_energy(measured, self.bit * level.vdd, level.vdd, static, where)
                        name = f"{edge}_power"
                        tables[name][slew_index] = max(tables[name][slew_index], energy * 1e12)
            results[level.name] = tables
        return results


ENERGY_QUANTITIES = ("e", "tc", "open", "pk", "v", "v0", "n")


def held_energy(measured, rail, vdd, static, where):
    """Energy (J) of an input edge that must leave the stored output where it was."""
    check_time_points(measured, where)
    for name in ("v0", "v"):
        if abs(measured[name] - rail) > SETTLED * vdd:
            raise spice.MeasureError(f"stored output at {measured[name]:.3f} V, not held at {rail:.3f} V: {where}")
    if measured["open"] or measured["pk"] <= 0:
        raise spice.MeasureError(f"energy window still open at the end of the transient: {where}")
    return measured["e"] - static * (measured["tc"] - LEAD)


def held_states(cell, pin):
    """Side states of an input pin's energy in which neither edge of the pin moves the output, by
    stored bit and by whether the master holds the bit (the clock high) at the start of every edge.

    The clock toggles with the data equal to the bit, where the master agrees with the bit in both
    phases. The clear pin toggles with the bit already cleared, and the data pin in either clock phase.
    """
    flop = cell.flop
    others = [other for other in cell.inputs if other != pin]
    found = {}
    for state in allowed_states(others, None):
        for bit in (0, 1):
            if pin != flop.clear_pin and any(flop.cleared({**state, pin: level}) for level in (0, 1)):
                continue
            if pin == flop.clock and state[flop.data] != bit:
                continue
            if pin == flop.clear_pin and bit:
                continue
            master = pin == flop.clock or state[flop.clock] == 1
            found.setdefault((bit, master), []).append(state)
    return found


class FlopCapacitanceJob(CapacitanceJob):
    """Pin capacitance of a flop with 0 stored and each pin moved in a state that keeps it there."""

    def condition(self, pin):
        """A state with the master holding 0 at the start of both edges, so one initial condition
        serves every pin."""
        arc = next(arc for arc in self.cell.arcs if arc.timing_type == "rising_edge")
        middle = len(arc.index_2) // 2
        return {"state": held_states(self.cell, pin)[(0, True)][0], "load": arc.index_2[middle],
                "slew": arc.index_1[0], "last_load": arc.index_2[-1], "output": self.cell.stored}

    def deck(self):
        lines = "\n".join(initial_lines(self.cell, 0, 0, True))
        return super().deck().replace("\n.control", f"\n{lines}\n.control", 1)
