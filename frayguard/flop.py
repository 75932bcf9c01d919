from . import netlists, spice
from .cells import allowed_states
from .characterise import SETTLED, CapacitanceJob, DelayJob, HeldEnergyJob, static_power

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


class PinEnergyJob(HeldEnergyJob):
    """Internal energy of each edge of one input pin with the stored bit unchanged, in every side state
    that holds that bit; each table holds its largest value over the states."""

    stored = True

    def __init__(self, cell, pin, states, bit, master, levels, slews, load, folder):
        self.bit = bit
        self.master = master
        super().__init__(cell, pin, cell.stored, states, levels, slews, load, folder)

    def held_level(self, state):
        return self.bit

    def extra_lines(self):
        return initial_lines(self.cell, self.bit, self.bit, self.master)

    def label(self):
        return f"{self.pin} with {self.cell.stored} held at {self.bit}"

    def check(self, values):
        check_held(values, self.levels, len(self.cases), self.bit, f"{self.cell.name} pin {self.pin}")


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
    """Pin capacitance of a flop in the held states of one stored bit and clock phase, each pin moved
    in every state of held_states that keeps the bit; largest_capacitances joins the four jobs."""

    def __init__(self, cell, levels, folder, bit, master):
        self.bit = bit
        self.master = master
        super().__init__(cell, levels, folder)

    def condition(self, pin):
        arc = next(arc for arc in self.cell.arcs if arc.timing_type == "rising_edge")
        middle = len(arc.index_2) // 2
        return {"load": arc.index_2[middle], "slew": arc.index_1[0], "last_load": arc.index_2[-1],
                "output": self.cell.stored}

    def states(self, pin):
        return held_states(self.cell, pin).get((self.bit, self.master), [])

    def deck(self):
        lines = "\n".join(initial_lines(self.cell, self.bit, self.bit, self.master))
        return super().deck().replace("\n.control", f"\n{lines}\n.control", 1)
