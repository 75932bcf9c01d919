import argparse
import os
import re
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import liberty.parser

from . import assemble, cells, corners, kit, netlists, refine, spice, timedpath
from .characterise import Thresholds, cell_models

CELL = "ebufn_2"
TOP = "three_state_net"
BUILD = kit.BUILD / "three_state"
REPORT = kit.ROOT / "reports" / "three_state.md"
COMMAND = "python -m frayguard three-state"

SLEW = 0.1                  # ns, at A in both tools
LOAD_TOLERANCE = 1e-6       # pF, OpenSTA's load on Z against the sum of the pins
TABLE_TOLERANCE = 1e-4      # ns, OpenSTA's delay against the written table at that load
SETTLED = 0.1               # of VDD, Z's distance from its rail before and after the edge

# transient, ns
LEAD = 0.1
SETTLE = 2.0
STEP = 0.0005

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Load:
    cell: str               # short name
    pin: str                # the pin on Z
    held: dict              # the cell's other inputs, each at the level that lets the pin move its output

    @property
    def instance(self):
        return f"load_{self.cell.split('_')[0]}"


LOADS = (Load("a21oi_2", "A1", {"A2": 1, "B1": 0}),
         Load("mux2_1", "A0", {"A1": 0, "S": 0}),
         Load("xor2_1", "A", {"B": 0}))


class ThreeStateError(RuntimeError):
    pass


# WRITTEN LIBRARY

@dataclass(frozen=True)
class Table:
    index_1: list           # input slew, ns
    index_2: list           # load, pF
    values: list            # ns

    def at(self, slew, load, where="table"):
        try:
            return refine.bilinear(self.index_1, self.index_2, self.values, slew, load)
        except ValueError as error:
            raise ThreeStateError(f"{where}: {error}") from None


@dataclass(frozen=True)
class Figures:
    own: dict               # edge -> Z's capacitance, pF
    loads: dict             # edge -> the load pins' sum, pF
    tables: dict            # edge -> the cell_rise or cell_fall table of A to Z


def pin_group(cell, name, where):
    found = [pin for pin in cell.get_groups("pin") if kit.unquote(pin.args[0]) == name]
    if len(found) != 1:
        raise ThreeStateError(f"{where}: {len(found)} pins {name}")
    return found[0]


def capacitance(pin, edge, where):
    """The pin's capacitance for an edge as OpenSTA takes it, the edge's own value before the pin's."""
    value = pin.get(f"{edge}_capacitance")
    if value is None:
        value = pin.get("capacitance")
    if value is None:
        raise ThreeStateError(f"{where}: no capacitance")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ThreeStateError(f"{where}: capacitance {value!r} is not a number") from None
    if not value > 0:
        raise ThreeStateError(f"{where}: capacitance {value} is not positive")
    return value


def read_table(timing, name, where):
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise ThreeStateError(f"{where}: {len(groups)} {name} tables")
    try:
        index_1 = [float(value) for value in groups[0].get_array("index_1")[0]]
        index_2 = [float(value) for value in groups[0].get_array("index_2")[0]]
        values = [[float(value) for value in row] for row in groups[0].get_array("values")]
    except (TypeError, ValueError, IndexError) as error:
        raise ThreeStateError(f"{where}: {name} not readable ({error})") from None
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ThreeStateError(f"{where}: {name} values are not {len(index_1)} x {len(index_2)}")
    return Table(index_1, index_2, values)


def read_library(path, lib_name):
    path = Path(path)
    if not path.exists():
        raise ThreeStateError(f"written library {path} missing")
    try:
        library = liberty.parser.parse_liberty(path.read_text())
    except Exception as error:
        raise ThreeStateError(f"{path}: not a Liberty file ({error})") from None
    if kit.unquote(library.get_attribute("time_unit")) != "1ns":
        raise ThreeStateError(f"{path}: time_unit is not 1ns")
    lib = kit.library(lib_name)
    groups = {kit.unquote(group.args[0]): group for group in library.get_groups("cell")}

    def cell(short):
        if lib.cell(short) not in groups:
            raise ThreeStateError(f"{path}: cell {lib.cell(short)} missing")
        return groups[lib.cell(short)]

    driver = pin_group(cell(CELL), "Z", f"{path}: {CELL}")
    arcs = [timing for timing in driver.get_groups("timing") if kit.unquote(timing.get("related_pin")) == "A"
            and kit.unquote(timing.get("timing_type")) in (None, "combinational")]
    if len(arcs) != 1:
        raise ThreeStateError(f"{path}: {CELL} has {len(arcs)} A to Z arcs")
    own, loads, tables = {}, {}, {}
    for edge in EDGES:
        own[edge] = capacitance(driver, edge, f"{path}: {CELL} Z")
        loads[edge] = sum(capacitance(pin_group(cell(load.cell), load.pin, f"{path}: {load.cell}"), edge,
                                      f"{path}: {load.cell} {load.pin}") for load in LOADS)
        tables[edge] = read_table(arcs[0], f"cell_{edge}", f"{path}: {CELL} A to Z")
    return Figures(own, loads, tables)


# OPENSTA

def verilog(lib_name):
    lib = kit.library(lib_name)
    outputs = [f"out_{load.instance}" for load in LOADS]
    lines = [f"module {TOP} (a, {', '.join(outputs)});", "  input a;", f"  output {', '.join(outputs)};",
             "  wire z;", f"  {lib.cell(CELL)} driver (.A(a), .TE_B(1'b0), .Z(z));"]
    for load, output in zip(LOADS, outputs):
        pins = [f".{load.pin}(z)"] + [f".{pin}(1'b{level})" for pin, level in load.held.items()]
        pins += [f".{pin}({output})" for pin in cells.load_cell(lib_name, load.cell).outputs]
        lines.append(f"  {lib.cell(load.cell)} {load.instance} ({', '.join(pins)});")
    return "\n".join(lines + ["endmodule", ""])


SCRIPT = """\
read_liberty $::env(FRAYGUARD_LIBERTY)
read_verilog $::env(FRAYGUARD_NETLIST)
link_design $::env(FRAYGUARD_TOP)
set_input_transition $::env(FRAYGUARD_SLEW) [get_ports a]
set arcs [get_timing_edges -from [get_pins driver/A] -to [get_pins driver/Z]]
puts "@@ rise = [get_property $arcs delay_max_rise]"
puts "@@ fall = [get_property $arcs delay_max_fall]"
report_net -digits 6 z
report_dcalc -max -from [get_pins driver/A] -to [get_pins driver/Z] -digits 6
"""

ARC = re.compile(r"^A ([\^v]) -> Z ([\^v])\s*$", re.MULTILINE)
FIELDS = {"slew": re.compile(r"input_net_transition = (\S+)\s*$", re.MULTILINE),
          "load": re.compile(r"total_output_net_capacitance = (\S+)\s*$", re.MULTILINE),
          "delay": re.compile(r"^Delay = (\S+)\s*$", re.MULTILINE)}


@dataclass(frozen=True)
class StaArc:
    slew: float             # ns, at A
    load: float             # pF, on Z
    delay: float            # ns


def need(program):
    try:
        timedpath.need(program, "three-state")
    except timedpath.PathError as error:
        raise ThreeStateError(str(error)) from None


def run_sta(lib_name, liberty, folder):
    need("sta")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    netlist.write_text(verilog(lib_name))
    script = folder / "dcalc.tcl"
    script.write_text(SCRIPT)
    settings = {"FRAYGUARD_LIBERTY": liberty, "FRAYGUARD_NETLIST": netlist, "FRAYGUARD_TOP": TOP,
                "FRAYGUARD_SLEW": f"{SLEW:g}"}
    try:
        return timedpath.run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, settings, "sta")
    except timedpath.PathError as error:
        raise ThreeStateError(str(error)) from None


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise ThreeStateError(f"report_dcalc: {name} {text!r} is not a number") from None


def read_sta(text):
    """Each edge's slew at A, load on Z and delay from report_dcalc, which must be the delay the timing graph
    holds; any warning or error fails."""
    complaints = [line for line in text.splitlines() if re.match(r"^\s*(Warning|Error)\b", line)]
    if complaints:
        raise ThreeStateError(f"OpenSTA: {complaints[0].strip()}")
    annotated = spice.parse(text, EDGES, prefix="@@ ")
    heads = list(ARC.finditer(text))
    arcs = {}
    for position, head in enumerate(heads):
        edge, output = timedpath.EDGES[head.group(1)], timedpath.EDGES[head.group(2)]
        end = heads[position + 1].start() if position + 1 < len(heads) else len(text)
        block = text[head.end():end]
        found = {}
        for name, pattern in FIELDS.items():
            values = {number(value, name) for value in pattern.findall(block)}
            if len(values) != 1:
                raise ThreeStateError(f"report_dcalc A {edge} to Z {output}: {len(values)} values of {name}")
            found[name] = values.pop()
        if edge != output:
            raise ThreeStateError(f"report_dcalc has A {edge} to Z {output}, and A to Z is positive unate")
        if edge in arcs:
            raise ThreeStateError(f"report_dcalc gives A {edge} to Z twice")
        arcs[edge] = StaArc(**found)
    missing = [edge for edge in EDGES if edge not in arcs]
    if missing:
        raise ThreeStateError(f"report_dcalc has no A to Z {' or '.join(missing)} arc")
    for edge in EDGES:
        if abs(arcs[edge].delay - annotated[edge]) > 1e-6:
            raise ThreeStateError(f"A to Z {edge}: report_dcalc gives {arcs[edge].delay} ns, the timing graph "
                                  f"{annotated[edge]} ns")
    return arcs


# NGSPICE

DECK = """\
* %{cell} of %{lib} at %{corner} driving %{loads}, A %{edge}
.lib "%{models}" tt
.include "%{aged}"
%{netlists}
.temp 25
.option gmin=1e-15
.param vdd=%{vdd} nbti=%{nbti} pbti=%{pbti} vbp=%{vbp} vbn=%{vbn}

* CORNER PARAMETERS, PRINTED BACK
vpvdd pvdd 0 {vdd}
vpnbti pnbti 0 {nbti}
vppbti ppbti 0 {pbti}
vpvbp pvbp 0 {vbp}
vpvbn pvbn 0 {vbn}

* SUPPLY AND WELLS
vpw pw 0 {vdd}
vpb pb 0 {vdd-vbp}
vnb nb 0 {vbn}

* INPUT
va a 0 %{ramp}

* DRIVER AND LOADS
%{instances}

.control
tran %{step} %{stop} 0 %{step}
meas tran delay trig v(a) val=%{input_level} %{edge}=1 targ v(z) val=%{output_level} %{edge}=1
meas tran z_start find v(z) at=%{lead}
meas tran z_end find v(z) at=%{stop}
meas tran p_vdd find v(pvdd) at=0
meas tran p_nbti find v(pnbti) at=0
meas tran p_pbti find v(ppbti) at=0
meas tran p_vbp find v(pvbp) at=0
meas tran p_vbn find v(pvbn) at=0
echo "@@ delay = $&delay"
echo "@@ z_start = $&z_start"
echo "@@ z_end = $&z_end"
echo "@@ p_vdd = $&p_vdd"
echo "@@ p_nbti = $&p_nbti"
echo "@@ p_pbti = $&p_pbti"
echo "@@ p_vbp = $&p_vbp"
echo "@@ p_vbn = $&p_vbn"
.endc
.end
"""

MEASURES = ("delay", "z_start", "z_end", "p_vdd", "p_nbti", "p_pbti", "p_vbp", "p_vbn")


def instance_line(lib_name, name, short, connections):
    cell = cells.load_cell(lib_name, short)
    rails = {"VPWR": "pw", "VGND": "0", "VPB": "pb", "VNB": "nb"}
    nodes = []
    for port in cell.ports:
        if port in rails:
            nodes.append(rails[port])
        elif port in connections:
            nodes.append(connections[port])
        else:
            raise ThreeStateError(f"{name}: pin {port} of {cell.name} is not connected")
    return f"x{name} {' '.join(nodes)} {cell.name}"


def deck(lib_name, level, edge):
    thresholds = Thresholds.of(lib_name)
    lib = kit.library(lib_name)
    lines = [instance_line(lib_name, "driver", CELL, {"A": "a", "TE_B": "0", "Z": "z"})]
    for load in LOADS:
        connections = {load.pin: "z", **{pin: "pw" if held else "0" for pin, held in load.held.items()}}
        connections.update({pin: f"out_{load.instance}" for pin in cells.load_cell(lib_name, load.cell).outputs})
        lines.append(instance_line(lib_name, load.instance, load.cell, connections))
    used = [CELL] + [load.cell for load in LOADS]
    missing = [netlists.netlist_path(lib_name, lib.cell(short)) for short in used
               if not netlists.netlist_path(lib_name, lib.cell(short)).exists()]
    if missing:
        raise ThreeStateError(f"cell netlist {missing[0]} missing; run python -m frayguard netlists")

    ramp = thresholds.ramp(SLEW)
    low, high = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
    input_level = thresholds.input_rise if edge == "rise" else thresholds.input_fall
    output_level = thresholds.output_rise if edge == "rise" else thresholds.output_fall
    stop = LEAD + ramp + SETTLE
    return spice.DeckTemplate(DECK).substitute(
        cell=CELL, lib=lib_name, corner=level.name, edge=edge,
        loads=", ".join(f"{load.cell} {load.pin}" for load in LOADS),
        models=cell_models(), aged=netlists.AGED_MODELS,
        netlists="\n".join(f'.include "{netlists.netlist_path(lib_name, lib.cell(short))}"' for short in used),
        vdd=f"{level.vdd:g}", nbti=f"{level.nbti:g}", pbti=f"{level.pbti:g}", vbp=f"{level.vbp:g}",
        vbn=f"{level.vbn:g}", ramp=f"pwl(0 {low} {LEAD:g}n {low} {LEAD + ramp:.6g}n {high})",
        instances="\n".join(lines), step=f"{STEP * 1000:g}p", stop=f"{stop:.6g}n", lead=f"{LEAD:g}n",
        input_level=f"{input_level * level.vdd:.6g}", output_level=f"{output_level * level.vdd:.6g}")


def measure(text, level, edge):
    """A to Z in ns from the printed measures; a missing measure, a wrong corner or a Z that did not move
    from rail to rail fails."""
    values = spice.parse(text, MEASURES, prefix="@@ ")
    spice.check_level(values, level)
    start, end = (0.0, level.vdd) if edge == "rise" else (level.vdd, 0.0)
    for name, expected in (("z_start", start), ("z_end", end)):
        if abs(values[name] - expected) > SETTLED * level.vdd:
            raise spice.MeasureError(f"{level.name} A {edge}: Z at {values[name]:.3f} V for {name}, "
                                     f"expected {expected:g} V")
    if not values["delay"] > 0:
        raise spice.MeasureError(f"{level.name} A {edge}: A to Z of {values['delay']} s")
    return 1e9 * values["delay"]


# ONE CORNER

@dataclass(frozen=True)
class Result:
    lib: str
    corner: str
    edge: str               # at Z
    loads: float            # pF, the load pins
    own: float              # pF, Z's capacitance
    spice: float            # ns
    sta: float              # ns, OpenSTA with Z's capacitance on the net
    without: float          # ns, the written table at the load pins alone

    @property
    def effect(self):
        return self.sta - self.spice

    @property
    def percent(self):
        return 100 * self.effect / self.spice

    @property
    def remainder(self):
        """OpenSTA without Z's capacitance against ngspice, % of ngspice."""
        return 100 * (self.without - self.spice) / self.spice


def compare(lib_name, corner, edge, figures, arc, spice_delay):
    where = f"{lib_name} {corner} A to Z {edge}"
    if abs(arc.slew - SLEW) > 1e-9:
        raise ThreeStateError(f"{where}: OpenSTA has a slew of {arc.slew} ns at A, not {SLEW}")
    counted = figures.loads[edge] + figures.own[edge]
    if abs(arc.load - counted) > LOAD_TOLERANCE:
        raise ThreeStateError(f"{where}: OpenSTA loads Z with {arc.load} pF, where the load pins and Z's own "
                              f"capacitance make {counted:.6g} pF")
    table = figures.tables[edge]
    if abs(table.at(SLEW, arc.load, where) - arc.delay) > TABLE_TOLERANCE:
        raise ThreeStateError(f"{where}: OpenSTA gives {arc.delay} ns, the written table "
                              f"{table.at(SLEW, arc.load, where):.6f} ns at its load")
    return Result(lib_name, corner, edge, figures.loads[edge], figures.own[edge], spice_delay, arc.delay,
                  table.at(SLEW, figures.loads[edge], where))


def run_corner(lib_name, level, log=print, liberty=None):
    liberty = liberty or assemble.built_path(lib_name, level.name)
    figures = read_library(liberty, lib_name)
    folder = BUILD / lib_name / level.name
    arcs = read_sta(run_sta(lib_name, liberty, folder))
    need("ngspice")
    results = []
    for edge in EDGES:
        text = spice.run(deck(lib_name, level, edge), folder / f"spice_{edge}", name="net")
        result = compare(lib_name, level.name, edge, figures, arcs[edge], measure(text, level, edge))
        log(f"three-state {lib_name} {level.name} {edge}: ngspice {1000 * result.spice:.1f} ps, OpenSTA "
            f"{1000 * result.sta:.1f} ps ({result.percent:+.1f}%), without Z {1000 * result.without:.1f} ps")
        results.append(result)
    return results


# REPORT

def held_levels(load):
    return " and ".join(f"{pin} {'high' if level else 'low'}" for pin, level in load.held.items())


def write_report(results, started, seconds, command, path=REPORT):
    names = [f"{load.cell} {load.pin} ({held_levels(load)})" for load in LOADS]
    count = len(os.sched_getaffinity(0))
    paragraphs = [
        f"Written by `{command}`, started {started} on {count} core{'' if count == 1 else 's'}, at commit "
        f"{timedpath.commit()}, and run in {seconds:.0f} s.",
        f"{CELL} drives an internal net with TE_B held low. The net joins Z to {', '.join(names[:-1])} and "
        f"{names[-1]}, with no wire parasitics. A has a slew of {SLEW:g} ns in OpenSTA and the matching ramp in "
        "ngspice, which runs the extracted netlists of all four cells from rest.",
        "OpenSTA reads the written library and loads Z with the load pins and with Z's own capacitance, which is "
        "written with the driver off. Our tables take the load index as the external load, with the cell's own "
        "junctions inside the extracted netlist, so Z's capacitance is counted twice. Every run checks that "
        f"OpenSTA's load is the pins' sum with Z's capacitance, within {1000 * LOAD_TOLERANCE:g} fF, and that its "
        f"delay is the written table at that load, within {1000 * TABLE_TOLERANCE:g} ps. The column without Z is "
        "the same table at the load pins alone. The effect is OpenSTA less ngspice, in ps and in % of ngspice."]
    lines = ["# Three-state driver's own load", ""]
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 100) + [""]
    lines += ["| library | corner | edge at Z | load pins (fF) | Z (fF) | ngspice (ps) | OpenSTA (ps) | without Z (ps) "
              "| effect (ps) | effect | without Z against ngspice |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result.lib} | {result.corner} | {result.edge} | {1000 * result.loads:.2f} | "
                     f"{1000 * result.own:.2f} | {1000 * result.spice:.1f} | {1000 * result.sta:.1f} | "
                     f"{1000 * result.without:.1f} | {1000 * result.effect:+.1f} | {result.percent:+.1f}% | "
                     f"{result.remainder:+.1f}% |")
    largest = {}
    for result in results:
        if result.lib not in largest or result.percent > largest[result.lib].percent:
            largest[result.lib] = result
    lines += ["", "Largest effect: " + ", ".join(
        f"{lib} {1000 * result.effect:+.1f} ps ({result.percent:+.1f}%, {result.corner} {result.edge})"
        for lib, result in largest.items()) + ".", ""]
    path.write_text("\n".join(lines))
    return path


# COMMAND

def main(argv=None, prog=COMMAND):
    parser = argparse.ArgumentParser(prog=prog, description=f"time {CELL} A to Z on an internal net in OpenSTA "
                                                            "and in ngspice at every fixed corner")
    parser.add_argument("--lib", action="append", required=True)
    parser.add_argument("--corner", action="append", help="a fixed corner (default: all four)")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)

    start = time.time()
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(start))
    command = " ".join([prog] + [f"--lib {lib}" for lib in arguments.lib]
                       + [f"--corner {name}" for name in arguments.corner or []])
    results, failed = [], False
    for lib_name in arguments.lib:
        levels = corners.by_name(lib_name, arguments.corner) if arguments.corner else corners.fixed(lib_name)
        for level in levels:
            try:
                results += run_corner(lib_name, level)
            except (ThreeStateError, spice.MeasureError, OSError, ValueError, KeyError) as problem:
                print(f"three-state {lib_name} {level.name}: FAIL {problem}")
                failed = True
    seconds = time.time() - start
    if failed:
        print(f"three-state: FAIL, {arguments.report} not written")
        return 1
    write_report(results, started, seconds, command, arguments.report)
    print(f"three-state: wrote {arguments.report} in {seconds:.0f} s")
    return 0
