import argparse
import os
import re
import shutil
import subprocess
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import assemble, cells, corners, flop, kit, netlists, spef, spice
from .characterise import Thresholds, cell_models
from .flow import workers
from .logic import Expression

HERE = Path(__file__).resolve().parent / "path"
DECK = "path.sp"
BUILD = kit.BUILD / "path"
REPORT = kit.ROOT / "reports" / "paths.md"
TECH_LEF = kit.PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# the hdll cells sit on the sky130hd metal stack and unithd site, so both take this platform's layer RC
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"

CLOCK_SLEW = 0.1            # ns, the clock port's slew in OpenSTA
LIMIT = 0.10                # |OpenSTA arrival - D| over D
SDF_LIMIT = 0.01            # arrival with the SDF annotated against Liberty and SPEF
SIX = tuple(kit.CELLS)

# transient, ns
CLOCK_EDGE = 2.0
SETTLE = 8.0
MAX_STEP = 0.005


class PathError(RuntimeError):
    pass


# DESIGNS

@dataclass(frozen=True)
class Design:
    folder: Path            # every .v file in it is read
    top: str
    held: dict              # input port -> level, held in ngspice and by case analysis in OpenSTA
    launch: str             # register whose flop launches, named by the net its Q drives
    capture: str
    cells: tuple            # cells the timed path must pass through, by short name

    def sources(self):
        """The design's Verilog files; the folder must define the top module."""
        if not self.folder.is_dir():
            raise PathError(f"design folder {self.folder} missing")
        files = sorted(self.folder.glob("*.v"))
        top = re.compile(rf"^\s*module\s+{re.escape(self.top)}\b", flags=re.M)
        if not any(top.search(path.read_text()) for path in files):
            raise PathError(f"design folder {self.folder} has no module {self.top}")
        return files

    def three_state_outputs(self):
        """Ports the RTL leaves floating, each of which must get an ebufn_2."""
        found = set()
        for path in self.sources():
            found |= set(re.findall(rf"\bassign\s+({IDENTIFIER})\s*=[^;]*1'bz", path.read_text()))
        return found


# Side inputs are held in the state that the arc's table holds: the one state that sensitises it, or where
# the kit's hd arc has no when, the slowest of its states (a21oi_2 B1, mux2_1 A0). The reset is released and
# the three-state drivers are enabled.
REGISTERED = Design(
    HERE / "registered", "registered_path",
    {"aoi_a2": 1, "aoi_b1": 0, "xor_b": 0, "nand_b": 1, "nand_c": 1, "mux_a0": 0, "mux_a1": 1, "rst_n": 1,
     "enable_n": 0},
    "launch", "capture", ("a21oi_2", "xor2_1", "nand3_4", "mux2_1"))

FANOUT = Design(
    HERE / "fanout", "fanout_path",
    {"aoi_a1": 1, "aoi_a2": 0, "enable_n": 0, "xor_a": 1, "nand_a": 1, "nand_b": 1, "mux_a1": 1, "mux_s": 0,
     "rst_n": 1},
    "launch", "capture", ("a21oi_2", "ebufn_2", "xor2_1", "nand3_4", "mux2_1"))


# TOOLS

def need(program, name):
    if shutil.which(program) is None:
        raise PathError(f"{program} is not on PATH, and the {name} step needs it")


def run_tool(command, folder, settings, name):
    """One tool run in the path's folder, its settings in the environment; a non-zero exit fails."""
    need(command[0], name)
    environment = {**os.environ, **{key: str(value) for key, value in settings.items()}}
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    log = Path(folder) / f"{name}.log"
    log.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-8:])
        raise PathError(f"{name}: {command[0]} exit {result.returncode}, see {log}\n{tail}")
    return output


# NETLIST

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict              # pin -> net name, or "1'b0" / "1'b1"


@dataclass
class Netlist:
    module: str
    ports: dict             # name -> input or output
    instances: list = field(default_factory=list)

    def cells(self):
        return sorted({instance.cell for instance in self.instances})


IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
CONSTANTS = ("1'b0", "1'b1")


def read_netlist(path):
    """A flat netlist as Yosys writes it: ports, wires and cell instances with named connections."""
    path = Path(path)
    if not path.exists():
        raise PathError(f"mapped netlist {path} missing")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise PathError(f"{path}: {len(modules)} modules, expected one flat module")
    module, _header, body = modules[0]
    netlist = Netlist(module, {})
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output"):
            if len(words) != 2 or not re.fullmatch(IDENTIFIER, words[1]):
                raise PathError(f"{path}: port declaration {statement!r} is not one scalar port")
            netlist.ports[words[1]] = words[0]
        elif words[0] == "wire":
            if len(words) != 2 or not re.fullmatch(IDENTIFIER, words[1]):
                raise PathError(f"{path}: wire declaration {statement!r} is not one scalar wire")
        elif words[0] == "assign":
            raise PathError(f"{path}: {statement!r}; a mapped netlist joins nets only through cells")
        else:
            netlist.instances.append(_instance(statement, path))
    if not netlist.instances:
        raise PathError(f"{path}: no cell instances")
    return netlist


def _instance(statement, path):
    found = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
    if not found:
        raise PathError(f"{path}: cannot read {statement!r}")
    cell, name, body = found.groups()
    pins = {}
    for part in (piece.strip() for piece in body.split(",")):
        connection = re.fullmatch(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER}|1'b[01])?\s*\)", part)
        if not connection:
            raise PathError(f"{path}: cannot read the connection {part!r} of {name}")
        pin, net = connection.groups()
        if net is None:
            raise PathError(f"{path}: pin {pin} of {name} is left open")
        pins[pin] = net
    return Instance(name, cell, pins)


# CELLS OF THE WRITTEN LIBRARY

@dataclass(frozen=True)
class CellPorts:
    """The extracted netlist of each cell, its ports in the kit's schematic order as the netlists are
    written, and its outputs."""
    lib_name: str

    def netlist(self, cell):
        path = netlists.netlist_path(self.lib_name, cell)
        if not path.exists():
            raise PathError(f"cell netlist {path} missing; run python -m frayguard netlists")
        return path

    def ports(self, cell):
        return load(self.lib_name, cell).ports

    def outputs(self, cell):
        return set(load(self.lib_name, cell).outputs)


@lru_cache(maxsize=None)
def load(lib_name, cell):
    return cells.load_cell(lib_name, kit.library(lib_name).short(cell))


def check_cells(netlist, lib_name, floating=()):
    """Only the six cells, and an ebufn_2 on each output that the RTL leaves floating."""
    lib = kit.library(lib_name)
    allowed = {lib.cell(short) for short in SIX}
    outside = [cell for cell in netlist.cells() if cell not in allowed]
    if outside:
        raise PathError(f"the mapped netlist holds cells outside the six: {', '.join(outside)}")
    driven = {instance.pins.get("Z") for instance in netlist.instances if instance.cell == lib.cell("ebufn_2")}
    missing = sorted(port for port in floating if port not in driven)
    if missing:
        raise PathError(f"no ebufn_2 drives the three-state output {missing[0]} of the mapped netlist")


def register_flop(netlist, register, library, role):
    """The flop whose Q drives the register's net."""
    found = [instance for instance in netlist.instances if instance.pins.get("Q") == register
             and "Q" in library.outputs(instance.cell) and "CLK" in instance.pins]
    if len(found) != 1:
        raise PathError(f"the {role} flop {register}: {len(found)} flops drive a net of that name in the mapped "
                        "netlist")
    return found[0]


def check_ports(netlist, design, library):
    """The clock and the launch flop's D are ports, every other input is held, and every held input is one."""
    launch = register_flop(netlist, design.launch, library, "launch")
    capture = register_flop(netlist, design.capture, library, "capture")
    clock, data = launch.pins["CLK"], launch.pins["D"]
    inputs = {name for name, direction in netlist.ports.items() if direction == "input"}
    for name, what in ((clock, "clock"), (data, "data")):
        if name not in inputs:
            raise PathError(f"the launch flop's {what} net {name} is not an input port")
    if capture.pins["CLK"] != clock:
        raise PathError(f"the capture flop is clocked by {capture.pins['CLK']}, the launch flop by {clock}")
    strange = sorted(set(design.held) - inputs)
    if strange:
        raise PathError(f"held input {strange[0]} is not an input port of {design.top}")
    if data in design.held or clock in design.held:
        raise PathError(f"the clock {clock} and the launch data {data} cannot be held")
    loose = sorted(inputs - {clock, data, *design.held})
    if loose:
        raise PathError(f"inputs {loose} of {design.top} are neither held nor the clock or the launch data")
    return launch, capture, clock, data


# YOSYS

def map_design(lib_name, liberty, folder, design=REGISTERED):
    lib = kit.library(lib_name)
    netlist = folder / f"{design.top}.v"
    netlist.unlink(missing_ok=True)
    run_tool(["yosys", "-q", "-c", str(HERE / "map.tcl")], folder,
             {"FRAYGUARD_LIBERTY": liberty, "FRAYGUARD_PREFIX": lib.prefix, "FRAYGUARD_NETLIST": netlist,
              "FRAYGUARD_TOP": design.top, "FRAYGUARD_RTL": " ".join(map(str, design.sources()))}, "map")
    mapped = read_netlist(netlist)
    check_cells(mapped, lib_name, design.three_state_outputs())
    return netlist, mapped


PROVEN = re.compile(r"Of those cells (\d+) are proven and (\d+) are unproven")


def prove(lib_name, liberty, netlist, folder, design=REGISTERED):
    """The mapped netlist against the RTL, the cells' functions read from the written library."""
    need("yosys", "equiv")
    try:
        output = run_tool(["yosys", "-c", str(HERE / "equiv.tcl")], folder,
                          {"FRAYGUARD_LIBERTY": liberty, "FRAYGUARD_PREFIX": kit.library(lib_name).prefix,
                           "FRAYGUARD_NETLIST": netlist, "FRAYGUARD_TOP": design.top,
                           "FRAYGUARD_RTL": " ".join(map(str, design.sources()))}, "equiv")
    except PathError as error:
        raise PathError(f"equivalence of {netlist} not proven: {error}") from error
    counts = [(int(proven), int(unproven)) for proven, unproven in PROVEN.findall(output)]
    if len(counts) != 2 or any(unproven or not proven for proven, unproven in counts):
        raise PathError(f"equivalence of {netlist} not proven in both proofs: {counts}, see {folder / 'equiv.log'}")
    return counts


# OPENROAD

def place(lib_name, liberty, netlist, folder, design=REGISTERED):
    spef_path, def_path = folder / f"{design.top}.spef", folder / f"{design.top}.def"
    spef_path.unlink(missing_ok=True)
    run_tool(["openroad", "-no_init", "-no_splash", "-exit", str(HERE / "place.tcl")], folder,
             {"FRAYGUARD_TECH_LEF": TECH_LEF, "FRAYGUARD_CELL_LEF": kit.library(lib_name).lef,
              "FRAYGUARD_LIBERTY": liberty, "FRAYGUARD_NETLIST": netlist, "FRAYGUARD_PLATFORM": PLATFORM,
              "FRAYGUARD_SPEF": spef_path, "FRAYGUARD_DEF": def_path, "FRAYGUARD_TOP": design.top}, "place")
    if not spef_path.exists():
        raise PathError(f"OpenROAD wrote no SPEF at {spef_path}")
    return spef_path


# OPENSTA

EDGES = {"^": "rise", "v": "fall"}
POINT = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
CLOCK_LINE = re.compile(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+clock ")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", flags=re.M)


@dataclass(frozen=True)
class Point:
    pin: str
    arrival: float          # ns from the launch flop's CLK pin
    edge: str               # rise or fall
    cell: str


@dataclass(frozen=True)
class StaPath:
    edge: str               # rise or fall at the capture flop's D
    arrival: float          # ns, from the launch flop's CLK pin (50%) to the capture flop's D (50%)
    startpoint: str
    points: tuple = ()      # Point of each pin from the launch flop's Q to the capture flop's D

    @property
    def cells(self):
        """Cell of each instance on the data path, in order."""
        found = []
        for point in self.points:
            instance = point.pin.partition("/")[0]
            if not found or found[-1][0] != instance:
                found.append((instance, point.cell))
        return tuple(cell for _instance, cell in found)

    @property
    def launch_edge(self):
        return self.points[0].edge


def sta_path(report, edge, launch):
    """The data path of an OpenSTA text report (full_clock_expanded, -digits 6), from the launch flop's CLK pin.
    A missing, empty or garbled report fails."""
    report = Path(report)
    if not report.exists():
        raise PathError(f"OpenSTA report {report} missing")
    text = report.read_text()
    if "No paths found" in text or not text.strip():
        raise PathError(f"OpenSTA report {report} holds no path")
    start = re.search(r"^Startpoint: (\S+)", text, flags=re.M)
    arrival = ARRIVAL.search(text)
    if not start or not arrival:
        raise PathError(f"OpenSTA report {report} cannot be read: no startpoint or data arrival time")
    rule = re.search(r"^-{20,}$", text[:arrival.start()], flags=re.M)
    if not rule:
        raise PathError(f"OpenSTA report {report} cannot be read: no column rule before the data arrival time")
    points = []
    for line in text[rule.end():arrival.start()].splitlines():
        found = POINT.match(line)
        if found:
            _delay, time_ns, symbol, pin, cell = found.groups()
            points.append(Point(pin, float(time_ns), EDGES[symbol], cell))
        elif line.strip() and not CLOCK_LINE.match(line):
            raise PathError(f"OpenSTA report {report}: cannot read the line {line.strip()!r}")
    clock = [number for number, point in enumerate(points) if point.pin == f"{launch}/CLK"]
    if len(clock) != 1 or clock[0] + 1 >= len(points):
        raise PathError(f"OpenSTA report {report} does not run from the launch flop's pin {launch}/CLK")
    origin = points[clock[0]].arrival
    data = points[clock[0] + 1:]
    if abs(float(arrival.group(1)) - data[-1].arrival) > 1e-6:
        raise PathError(f"OpenSTA report {report}: the data arrival time is not the last pin's")
    if data[-1].edge != edge:
        raise PathError(f"OpenSTA report {report} ends with D {data[-1].edge}, not {edge}")
    return StaPath(edge, data[-1].arrival - origin, start.group(1),
                   tuple(Point(point.pin, point.arrival - origin, point.edge, point.cell) for point in data))


def time_path(liberty, netlist, spef_path, folder, design=REGISTERED, sdf_out=None, sdf_in=None):
    """One OpenSTA session: the path from the launch flop's CLK to the capture flop's D, D rising and falling.
    Any warning fails."""
    reports = folder / ("sdf_reports" if sdf_in else "reports")
    reports.mkdir(parents=True, exist_ok=True)
    for stale in reports.glob("*.txt"):
        stale.unlink()
    settings = {"FRAYGUARD_LIBERTY": liberty, "FRAYGUARD_NETLIST": netlist, "FRAYGUARD_SPEF": spef_path,
                "FRAYGUARD_CLOCK_SLEW": f"{CLOCK_SLEW:g}", "FRAYGUARD_REPORTS": reports,
                "FRAYGUARD_TOP": design.top, "FRAYGUARD_LAUNCH": design.launch, "FRAYGUARD_CAPTURE": design.capture,
                "FRAYGUARD_HELD": " ".join(f"{port} {level}" for port, level in sorted(design.held.items()))}
    if sdf_out:
        settings["FRAYGUARD_SDF_OUT"] = sdf_out
    if sdf_in:
        settings["FRAYGUARD_SDF_IN"] = sdf_in
    name = "sta_sdf" if sdf_in else "sta"
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "time_path.tcl")], folder, settings, name)
    complaints = [line for line in output.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if complaints:
        raise PathError(f"OpenSTA complained in {folder / (name + '.log')}: {complaints[0].strip()}")
    named = {role: re.findall(rf"^{role} (\S+)$", output, flags=re.M) for role in ("launch", "capture")}
    if any(len(found) != 1 for found in named.values()):
        raise PathError(f"OpenSTA did not name the launch and capture flops, see {folder / (name + '.log')}")
    edges = {edge: sta_path(reports / f"{edge}.txt", edge, named["launch"][0]) for edge in ("rise", "fall")}
    for edge, path in edges.items():
        if path.points[-1].pin != f"{named['capture'][0]}/D":
            raise PathError(f"OpenSTA's path to D {edge} ends at {path.points[-1].pin}, not at the capture flop "
                            f"{named['capture'][0]}")
    return edges


def check_path_cells(path, design, lib_name):
    lib = kit.library(lib_name)
    missing = [short for short in design.cells if lib.cell(short) not in path.cells]
    if missing:
        raise PathError(f"OpenSTA's path from {path.startpoint} lacks {', '.join(missing)}: {' '.join(path.cells)}")


def flipped(edge):
    return "fall" if edge == "rise" else "rise"


def check_stages(path, netlist, design, lib_name):
    """Every off-path input of a stage on the timed path is a held port or a constant, and OpenSTA's edge
    at each stage's output is the one that the cell's function gives with those inputs."""
    instances = {instance.name: instance for instance in netlist.instances}
    levels = {"1'b0": 0, "1'b1": 1, **design.held}
    for before, after in zip(path.points, path.points[1:]):
        name, _, pin = before.pin.partition("/")
        other, _, output = after.pin.partition("/")
        if name != other:
            continue
        instance = instances.get(name)
        if instance is None:
            raise PathError(f"OpenSTA's path pin {before.pin} is not in the mapped netlist")
        cell = load(lib_name, instance.cell)
        values = {}
        for side in cell.inputs:
            if side == pin:
                continue
            net = instance.pins.get(side)
            if net not in levels:
                raise PathError(f"off-path input {name}/{side} of a stage on the timed path is on {net}, "
                                "neither a held port nor a constant")
            values[side] = levels[net]
        floating = cell.three_state.get(output)
        function = Expression(cell.outputs[output])
        low, high = (function({**values, pin: bit}) for bit in (0, 1))
        if floating and any(Expression(floating)({**values, pin: bit}) for bit in (0, 1)):
            raise PathError(f"{name}/{output} floats with the held inputs")
        if low == high:
            raise PathError(f"the held inputs do not sensitise {name} from {pin} to {output}")
        expected = before.edge if high else flipped(before.edge)
        if after.edge != expected:
            raise PathError(f"OpenSTA takes {name} from {pin} {before.edge} to {output} {after.edge}, but the held "
                            f"inputs make the stage {'positive' if high else 'negative'} unate")


def check_sdf(edges, annotated, limit=SDF_LIMIT):
    """Each edge's arrival with the SDF annotated against the one from Liberty and SPEF."""
    for edge, path in edges.items():
        other = annotated[edge].arrival
        if abs(other - path.arrival) > limit * abs(path.arrival):
            raise PathError(f"D {edge}: {other:.4f} ns with the SDF against {path.arrival:.4f} ns from Liberty "
                            f"and SPEF, beyond {100 * limit:g}%")


# TRANSISTOR-LEVEL RUN

def node(name):
    """A SPICE node for a SPEF node or net name."""
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def check_nodes(parasitics, netlist):
    """Two SPEF or netlist names must never become one SPICE node."""
    names = set(netlist.ports) | {net for instance in netlist.instances for net in instance.pins.values()}
    for found in parasitics.nets.values():
        names |= {name for name, _direction in found.pins}
        names |= {where for where, _farads in found.grounded}
        names |= {end for first, second, _value in found.resistors + found.coupled for end in (first, second)}
    seen = {}
    for name in sorted(names - set(CONSTANTS)):
        other = seen.setdefault(node(name), name)
        if other != name:
            raise PathError(f"{other} and {name} would both be the SPICE node {node(name)}")


def listed_node(parasitics, net, name):
    """The node of a pin or port of a net, which its SPEF net must list; a net without parasitics is one node."""
    found = parasitics.nets.get(net)
    if found is None:
        return node(net)
    if name not in {pin_name for pin_name, _direction in found.pins}:
        raise PathError(f"SPEF net {net} does not list the pin {name}")
    return node(name)


def pin_node(parasitics, net, instance, pin):
    return listed_node(parasitics, net, f"{instance}{parasitics.delimiter}{pin}")


def port_node(parasitics, port):
    return listed_node(parasitics, port, port)


def wire_lines(parasitics, netlist):
    """Every SPEF resistor and capacitor as a SPICE element; a net of two or more pins must have its RC."""
    used = {}
    for instance in netlist.instances:
        for net in instance.pins.values():
            if net not in CONSTANTS:
                used[net] = used.get(net, 0) + 1
    for port in netlist.ports:
        used[port] = used.get(port, 0) + 1
    missing = [(net, count) for net, count in sorted(used.items()) if net not in parasitics.nets and count > 1]
    if missing:
        net, count = missing[0]
        raise PathError(f"net {net} joins {count} pins but the SPEF has no parasitics for it")
    lines, coupled = [], set()
    for index, net in enumerate(sorted(name for name in used if name in parasitics.nets)):
        found = parasitics.nets[net]
        for number, (first, second, ohms) in enumerate(found.resistors):
            lines.append(f"r{index}_{number} {node(first)} {node(second)} {ohms:.6g}")
        for number, (where, farads) in enumerate(found.grounded):
            lines.append(f"c{index}_{number} {node(where)} 0 {farads:.6g}")
        # a coupling capacitor is listed under both of its nets
        for number, (first, second, farads) in enumerate(found.coupled):
            pair = frozenset((first, second))
            if pair not in coupled:
                coupled.add(pair)
                lines.append(f"cc{index}_{number} {node(first)} {node(second)} {farads:.6g}")
    return lines


def instance_lines(netlist, parasitics, ports):
    rails = {"VPWR": "pw", "VGND": "0", "VPB": "pb", "VNB": "nb"}
    constants = {"1'b0": "0", "1'b1": "pw"}
    lines, used = [], set()
    for instance in netlist.instances:
        ports.netlist(instance.cell)
        order = ports.ports(instance.cell)
        nodes = []
        for pin in order:
            if pin in rails:
                nodes.append(rails[pin])
            elif pin not in instance.pins:
                raise PathError(f"{instance.name}: pin {pin} of {instance.cell} is not connected")
            elif instance.pins[pin] in constants:
                nodes.append(constants[instance.pins[pin]])
            else:
                nodes.append(pin_node(parasitics, instance.pins[pin], instance.name, pin))
        extra = set(instance.pins) - set(order)
        if extra:
            raise PathError(f"{instance.name}: {instance.cell} has no pins {sorted(extra)}")
        lines.append(f"x{instance.name.lower()} {' '.join(nodes)} {instance.cell}")
        used.add(instance.cell)
    return lines, sorted(used)


def ramp(start, rise, low, high):
    return f"pwl(0 {low} {start:.6g}n {low} {start + rise:.6g}n {high})"


def level_source(name, where, level):
    return f"v{name} {where} 0 {'{vdd}' if level else '0'}"


def stimulus_lines(parasitics, design, clock, data, launch_edge, thresholds):
    """Clock, launch data and held inputs. The launch flop moves to the data's level at the edge."""
    full = thresholds.ramp(CLOCK_SLEW)
    lines = [f"vclk {port_node(parasitics, clock)} 0 {ramp(CLOCK_EDGE, full, '0', '{vdd}')}",
             level_source("data", port_node(parasitics, data), launch_edge == "rise")]
    for port, level in sorted(design.held.items()):
        lines.append(level_source(f"held_{port}", port_node(parasitics, port), level))
    return lines


def stored_lines(lib_name, netlist, launch, capture, launch_edge, edge):
    """Every flop's bit, held on its slave latch node during the operating point as the characteriser
    holds it, since an operating point does not set a stored bit. The launch flop holds the level it
    leaves, the capture flop the level its D has before the edge, so that it stays still, and every other
    flop a 0. A reset released before the edge moved the rising D by 1.5 ps (design review F20), so no
    reset is used."""
    latch = flop.storage_node(cells.load_cell(lib_name, "dfrtp_1"))
    flop_cell = kit.library(lib_name).cell("dfrtp_1")
    lines = []
    for instance in netlist.instances:
        if instance.cell != flop_cell:
            continue
        bit = 0
        if instance.name == launch.name:
            bit = launch_edge == "fall"
        elif instance.name == capture.name:
            bit = edge == "fall"
        lines.append(f".ic v(x{instance.name.lower()}.{latch})={'{vdd}' if bit else '0'}")
    return lines


def pin_measures(netlist, parasitics, pins, level):
    """A 50% crossing after the clock edge at each instance pin of OpenSTA's path, named p0, p1 and so on."""
    instances = {instance.name: instance for instance in netlist.instances}
    lines = []
    for number, pin in enumerate(pins):
        name, _, port = pin.partition("/")
        if name not in instances or port not in instances[name].pins:
            raise PathError(f"OpenSTA's path pin {pin} is not in the mapped netlist")
        where = pin_node(parasitics, instances[name].pins[port], name, port)
        lines += [f"meas tran p{number} when v({where})={level.vdd / 2:g} cross=1 td={CLOCK_EDGE:g}n",
                  f'echo "@@ p{number} = $&p{number}"']
    return lines


def half(thresholds, edge, level):
    return f"{(thresholds.output_rise if edge == 'rise' else thresholds.output_fall):g}*{level.vdd:g}"


def spice_deck(lib_name, level, netlist, parasitics, path, design=REGISTERED):
    """One launch polarity: the one that OpenSTA's path gives for its edge at D."""
    library = CellPorts(lib_name)
    launch, capture, clock, data = check_ports(netlist, design, library)
    thresholds = Thresholds.of(lib_name)
    check_nodes(parasitics, netlist)
    instances, used = instance_lines(netlist, parasitics, library)
    launch_edge = path.launch_edge
    stop = CLOCK_EDGE + SETTLE
    return spice.render(
        DECK, lib=lib_name, corner=level.name, models=cell_models(), aged=netlists.AGED_MODELS, top=design.top,
        netlists="\n".join(f'.include "{library.netlist(cell)}"' for cell in used),
        vdd=f"{level.vdd:g}", nbti=f"{level.nbti:g}", pbti=f"{level.pbti:g}", vbp=f"{level.vbp:g}",
        vbn=f"{level.vbn:g}",
        stimulus="\n".join(stimulus_lines(parasitics, design, clock, data, launch_edge, thresholds)),
        instances="\n".join(instances), wires="\n".join(wire_lines(parasitics, netlist)),
        stored="\n".join(stored_lines(lib_name, netlist, launch, capture, launch_edge, path.edge)),
        step=f"{MAX_STEP:g}n", stop=f"{stop:g}n", after=f"{CLOCK_EDGE:g}n",
        clock=pin_node(parasitics, clock, launch.name, "CLK"),
        data=pin_node(parasitics, capture.pins["D"], capture.name, "D"),
        pins="\n".join(pin_measures(netlist, parasitics, [point.pin for point in path.points], level)),
        launch_q=pin_node(parasitics, launch.pins["Q"], launch.name, "Q"), edge=path.edge,
        launch_edge=launch_edge, clock_half=f"{thresholds.input_rise:g}*{level.vdd:g}",
        data_half=half(thresholds, path.edge, level), launch_half=half(thresholds, launch_edge, level))


def measure(text, level, polarity, pins=0):
    """D and the crossing at each of `pins` path pins, in ns after the launch clock pin's, from the printed
    measures; a missing measure, a wrong corner or a launch that did not move fails."""
    names = ["clock_50", "data_50", "launch_50", "data_start", "data_end",
             "p_vdd", "p_nbti", "p_pbti", "p_vbp", "p_vbn", *(f"p{number}" for number in range(pins))]
    values = spice.parse(text, names, prefix="@@ ")
    spice.check_level(values, level)
    start, end = (0.0, level.vdd) if polarity == "rise" else (level.vdd, 0.0)
    for name, expected in (("data_start", start), ("data_end", end)):
        if abs(values[name] - expected) > 0.1 * level.vdd:
            raise spice.MeasureError(f"{level.name} {polarity}: capture D at {values[name]:.3f} V for {name}, "
                                     f"expected {expected:g} V")
    if not values["clock_50"] < values["launch_50"] < values["data_50"]:
        raise spice.MeasureError(f"{level.name} {polarity}: the edges at CLK {values['clock_50']:.4g} s, launch Q "
                                 f"{values['launch_50']:.4g} s and D {values['data_50']:.4g} s are out of order")
    return (1e9 * (values["data_50"] - values["clock_50"]),
            [1e9 * (values[f"p{number}"] - values["clock_50"]) for number in range(pins)])


def run_spice(lib_name, level, netlist, parasitics, folder, edges, design=REGISTERED):
    """D of each edge at D, and each pin of OpenSTA's path for that edge as (pin, ngspice, OpenSTA)."""
    delays, stages = {}, {}
    for edge in ("rise", "fall"):
        path = edges[edge]
        deck = spice_deck(lib_name, level, netlist, parasitics, path, design)
        text = spice.run(deck, folder / f"spice_{edge}", name="path")
        delays[edge], times = measure(text, level, edge, len(path.points))
        stages[edge] = [(point.pin, time_ns, point.arrival) for point, time_ns in zip(path.points, times)]
    return delays, stages


def worst_stage(points):
    """The stage (a cell, or the wire before a pin) whose delay differs most between ngspice and OpenSTA,
    the first from the launch clock pin: (pin it ends at, ngspice ns, OpenSTA ns)."""
    if not points:
        raise PathError("a path without pins has no stage")
    stages = [points[0]] + [(pin, spice_ns - before_spice, sta_ns - before_sta)
                            for (_before, before_spice, before_sta), (pin, spice_ns, sta_ns)
                            in zip(points, points[1:])]
    return max(stages, key=lambda stage: abs(stage[2] - stage[1]))


# COMPARISON

def slower(delays):
    """The polarity with the larger D, and D."""
    if set(delays) != {"rise", "fall"}:
        raise PathError(f"D needs both launch polarities, got {sorted(delays)}")
    edge = max(delays, key=lambda name: (delays[name], name == "fall"))
    return edge, delays[edge]


def error(arrival, delay):
    if arrival is None or delay is None or delay <= 0:
        raise PathError(f"cannot compare an arrival of {arrival} ns with a D of {delay} ns")
    return (arrival - delay) / delay


def passes(arrival, delay, limit=LIMIT):
    return abs(error(arrival, delay)) <= limit


# ONE CORNER

@dataclass
class CornerResult:
    lib: str
    corner: str
    delays: dict            # edge at D -> D, ns
    arrivals: dict          # edge at D -> OpenSTA arrival, ns
    cells: tuple            # cells of the timed path
    sdf_arrivals: dict
    seconds: float
    stages: dict = field(default_factory=dict)   # edge at D -> [(pin, ngspice ns, OpenSTA ns)] along the path
    launches: dict = field(default_factory=dict)  # edge at D -> the launch flop's Q edge

    def errors(self):
        return {edge: error(self.arrivals[edge], self.delays[edge]) for edge in self.delays}

    def passed(self):
        return all(abs(value) <= LIMIT for value in self.errors().values())


def run_corner(lib_name, level, design=REGISTERED, log=print):
    start = time.time()
    liberty = assemble.built_path(lib_name, level.name)
    if not liberty.exists():
        raise PathError(f"written library {liberty} missing")
    folder = BUILD / design.top / lib_name / level.name
    folder.mkdir(parents=True, exist_ok=True)

    netlist_path, netlist = map_design(lib_name, liberty, folder, design)
    check_ports(netlist, design, CellPorts(lib_name))
    prove(lib_name, liberty, netlist_path, folder, design)
    spef_path = place(lib_name, liberty, netlist_path, folder, design)
    parasitics = spef.read(spef_path)

    sdf = folder / f"{design.top}.sdf"
    sdf.unlink(missing_ok=True)
    edges = time_path(liberty, netlist_path, spef_path, folder, design, sdf_out=sdf)
    for path in edges.values():
        check_path_cells(path, design, lib_name)
        check_stages(path, netlist, design, lib_name)
    if not sdf.exists():
        raise PathError(f"OpenSTA wrote no SDF at {sdf}")
    annotated = time_path(liberty, netlist_path, spef_path, folder, design, sdf_in=sdf)
    check_sdf(edges, annotated)

    delays, stages = run_spice(lib_name, level, netlist, parasitics, folder, edges, design)
    result = CornerResult(lib_name, level.name, delays, {edge: path.arrival for edge, path in edges.items()},
                          edges["fall"].cells, {edge: path.arrival for edge, path in annotated.items()},
                          time.time() - start, stages, {edge: path.launch_edge for edge, path in edges.items()})
    for edge in ("rise", "fall"):
        log(f"path {design.top} {lib_name} {level.name} D {edge}: SPICE {delays[edge]:.4f} ns, OpenSTA "
            f"{result.arrivals[edge]:.4f} ns ({100 * result.errors()[edge]:+.2f}%)")
    return result


# REPORT

def commit():
    """The checkout's commit, marked when its tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=kit.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"{head} with uncommitted changes" if dirty else head


INTRO = (
    "Each design in frayguard/path/ is mapped by Yosys onto each written library, proved equal to its RTL with "
    "the library's functions, placed and globally routed by OpenROAD on the kit's LEF, and timed by OpenSTA from "
    f"the Liberty and the SPEF with a clock slew of {CLOCK_SLEW:g} ns, from the launch flop's CLK to the capture "
    "flop's D. The same netlist is run in ngspice from the extracted aged cell netlists with the SPEF's resistors "
    "and capacitors. D runs from the launch flop's CLK pin (50%) to the capture flop's D (50%), for each edge at "
    "D, and the launch flop's edge for each is the one that OpenSTA's path gives. The error is OpenSTA's arrival "
    f"less D, over D, and must stay within {100 * LIMIT:g}%. The SDF column is OpenSTA's arrival in a second "
    "session that reads the SDF it wrote.")


def shown(path):
    return path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path


def design_section(design, results, started):
    held = ", ".join(f"{port} {level}" for port, level in sorted(design.held.items()))
    intro = (
        f"Written by `python -m frayguard path`, started {started} on {len(os.sched_getaffinity(0))} cores, at "
        f"commit {commit()}. The design is {design.top} in {shown(design.folder)}, launched by "
        f"{design.launch} and captured by {design.capture}, with the inputs held at {held}.")
    lines = [f"## {design.top}", "", *textwrap.wrap(intro, 100), "",
             "| library | corner | edge at D | launch Q | D (ns) | OpenSTA (ns) | error | with SDF (ns) | slower |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        slow, _delay = slower(result.delays)
        for edge in ("rise", "fall"):
            lines.append(f"| {result.lib} | {result.corner} | {edge} | {result.launches.get(edge, '')} | "
                         f"{result.delays[edge]:.4f} | {result.arrivals[edge]:.4f} | "
                         f"{100 * result.errors()[edge]:+.2f}% | {result.sdf_arrivals[edge]:.4f} | "
                         f"{'yes' if edge == slow else ''} |")
    lines += ["", "The stage of each run whose delay differs most between ngspice and OpenSTA, a cell from its "
              "input pin to the pin named or the wire before it (ps):", "",
              "| library | corner | edge at D | stage ending at | ngspice | OpenSTA | difference |",
              "|---|---|---|---|---|---|---|"]
    for result in results:
        for edge in ("rise", "fall"):
            pin, spice_ns, sta_ns = worst_stage(result.stages[edge])
            lines.append(f"| {result.lib} | {result.corner} | {edge} | {pin} | {1000 * spice_ns:.1f} | "
                         f"{1000 * sta_ns:.1f} | {1000 * (sta_ns - spice_ns):+.1f} |")
    lines += ["", "Cells on OpenSTA's timed path:", ""]
    for result in results:
        shorts = " ".join(cell.split("__", 1)[1] for cell in result.cells)
        lines.append(f"- {result.lib} {result.corner}: {shorts}")
    worst = {}
    for result in results:
        for value in result.errors().values():
            if abs(value) > abs(worst.get(result.lib, 0.0)):
                worst[result.lib] = value
    lines += ["", "Worst error: " + ", ".join(f"{lib} {100 * value:+.2f}%" for lib, value in worst.items()) + ".", ""]
    return "\n".join(lines)


def write_report(results, started, path=REPORT, design=REGISTERED):
    """This design's section of the report, the other designs' sections kept as they are."""
    path = Path(path)
    sections = {}
    if path.exists():
        for part in re.split(r"^(?=## )", path.read_text(), flags=re.M)[1:]:
            sections[part.split("\n", 1)[0][3:].strip()] = part.rstrip("\n") + "\n"
    sections[design.top] = design_section(design, results, started)
    order = [name for name in (REGISTERED.top, FANOUT.top) if name in sections]
    order += sorted(name for name in sections if name not in order)
    text = "\n".join(["# Timed paths", "", *textwrap.wrap(INTRO, 100), ""] + [sections[name] for name in order])
    path.write_text(text)
    return path


# COMMAND

def held_input(text):
    port, _, level = text.partition("=")
    if not re.fullmatch(IDENTIFIER, port) or level not in ("0", "1"):
        raise argparse.ArgumentTypeError(f"a held input is PORT=0 or PORT=1, not {text!r}")
    return port, int(level)


def chosen_design(arguments, parser):
    """The registered path unless a design folder is given, which then needs its top, flops and path cells."""
    own = (arguments.top, arguments.hold, arguments.launch, arguments.capture, arguments.path_cell)
    if arguments.design is None:
        if any(own):
            parser.error("--top, --hold, --launch, --capture and --path-cell go with --design")
        return REGISTERED
    if not all((arguments.top, arguments.launch, arguments.capture, arguments.path_cell)):
        parser.error("--design needs --top, --launch, --capture and at least one --path-cell")
    unknown = [cell for cell in arguments.path_cell if cell not in SIX]
    if unknown:
        parser.error(f"--path-cell {unknown[0]} is not one of {', '.join(SIX)}")
    return Design(arguments.design.resolve(), arguments.top, dict(arguments.hold or ()), arguments.launch,
                  arguments.capture, tuple(arguments.path_cell))


def main(argv=None, prog="python -m frayguard path"):
    parser = argparse.ArgumentParser(prog=prog, description="time a registered design's path in OpenSTA and in "
                                                            "ngspice at every fixed corner")
    parser.add_argument("--lib", action="append", required=True)
    parser.add_argument("--corner", action="append", help="a fixed corner (default: all four)")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--design", type=Path, help="design folder (default: the registered path)")
    parser.add_argument("--top")
    parser.add_argument("--hold", action="append", type=held_input, metavar="PORT=LEVEL")
    parser.add_argument("--launch", help="register of the launch flop")
    parser.add_argument("--capture", help="register of the capture flop")
    parser.add_argument("--path-cell", action="append", help="a cell the timed path must pass through")
    arguments = parser.parse_args(argv)
    design = chosen_design(arguments, parser)
    try:
        design.sources()
    except PathError as problem:
        parser.error(str(problem))

    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    jobs = [(lib_name, level) for lib_name in arguments.lib
            for level in (corners.by_name(lib_name, arguments.corner) if arguments.corner else corners.fixed(lib_name))]

    # each corner in its own folder, one ngspice run at a time in each
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), workers()))) as pool:
        futures = [pool.submit(run_corner, lib_name, level, design) for lib_name, level in jobs]
    results, failed = [], False
    for (lib_name, level), future in zip(jobs, futures):
        try:
            result = future.result()
        except (PathError, spef.SpefError, spice.MeasureError, OSError, ValueError) as problem:
            print(f"path {design.top} {lib_name} {level.name}: FAIL {problem}")
            failed = True
            continue
        results.append(result)
        verdict = "PASS" if result.passed() else f"FAIL, OpenSTA beyond {100 * LIMIT:g}% of D"
        print(f"path {design.top} {lib_name} {level.name}: {verdict} ({result.seconds:.0f} s)")
        failed = failed or not result.passed()
    if results:
        write_report(results, started, arguments.report, design)
    print(f"path {design.top}: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0
