import argparse
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import liberty.parser
import numpy as np

from . import assemble, corners, kit, netlists, spice
from .characterise import cell_models
from .logic import Expression

CELL = "ebufn_2"
DATA = "A"
ENABLE = "TE_B"
OUTPUT = "Z"
DISABLE = "three_state_disable"

HOLD = 0.5              # share of VDD the stiff source holds Z at
SHARE = 0.1             # of the driver's current at the operating point
DRIVEN = 1e-6           # A, the smallest operating-point current of a driver that is on
OFF = 0.01              # of the driver's current, the most the other polarity may carry
STILL = 1e-6            # V, an input this close to its first value has not started its edge
LIMIT = 0.05            # of the simulated delay
FLOOR = 2e-3            # ns, the smallest error that is ever a miss
STEP = 0.5e-12          # fixed transient step and step ceiling
LEAD = 100e-12          # input at rest before its ramp
TAIL = 1e-9             # run after the ramp

EDGES = {"cell_rise": "rise", "cell_fall": "fall"}
DATA_LEVEL = {"rise": 0, "fall": 1}   # Z driven low before a 0 to Z edge, high before 1 to Z
DRIVER = {"rise": "n", "fall": "p"}   # the polarity that holds Z at that level
OPPOSITE = {"n": "p", "p": "n"}
POLARITY = {"nmos": "n", "pmos": "p"}
KIND = {"n": "NMOS", "p": "PMOS"}
HEADER = {"derate": "slew_derate_from_library", "input_rise": "input_threshold_pct_rise",
          "lower_rise": "slew_lower_threshold_pct_rise", "upper_rise": "slew_upper_threshold_pct_rise"}

COMMAND = "python -m frayguard.disablecheck"
RUNS = kit.BUILD / "runs"


class CheckError(RuntimeError):
    pass


# COMPARISON RULE

def passes(table, simulated):
    """Both in ns."""
    return abs(table - simulated) <= max(LIMIT * abs(simulated), FLOOR)


# WRITTEN LIBRARY

@dataclass(frozen=True)
class Header:
    derate: float
    input_rise: float       # shares of VDD
    lower_rise: float
    upper_rise: float

    def ramp(self, slew):
        """Full-swing time (s) of a straight ramp whose lower-to-upper time is derate x slew (s)."""
        return self.derate * slew / (self.upper_rise - self.lower_rise)


@dataclass(frozen=True)
class Point:
    lib: str
    corner: str
    timing_type: str
    table: str
    slew: float             # ns
    load: float             # pF
    value: float            # ns, as written

    @property
    def edge(self):
        return EDGES[self.table]

    def describe(self):
        return f"{self.lib} {self.corner} {self.timing_type} {self.table} ({self.slew:.6g} ns, {self.load:.6g} pF)"


def read_header(library, path):
    time_unit = kit.unquote(library.get_attribute("time_unit"))
    load_unit = library.get_attribute("capacitive_load_unit")
    if time_unit != "1ns":
        raise CheckError(f"{path}: time_unit is {time_unit}, not 1ns")
    if not (isinstance(load_unit, list) and len(load_unit) == 2 and str(load_unit[0]) == "1"
            and kit.unquote(load_unit[1]).lower() == "pf"):
        raise CheckError(f"{path}: capacitive_load_unit is {load_unit}, not (1, pf)")

    values = {}
    for field, name in HEADER.items():
        value = library.get_attribute(name)
        if value is None:
            raise CheckError(f"{path}: {name} missing from the header")
        values[field] = float(value) if field == "derate" else float(value) / 100
    header = Header(**values)
    if not 0 < header.derate <= 1 or not 0 <= header.lower_rise < header.upper_rise <= 1:
        raise CheckError(f"{path}: derate or slew thresholds out of range: {header}")
    return header


def check_when(timing, table, where):
    """A when on the arc must hold in the state the table's edge needs."""
    when = kit.unquote(timing.get("when"))
    if when is None:
        return
    level = DATA_LEVEL[EDGES[table]]
    try:
        holds = Expression(when)({DATA: level})
    except (ValueError, KeyError) as error:
        raise CheckError(f"{where}: when {when} not understood ({error})") from None
    if not holds:
        raise CheckError(f"{where}: when {when} excludes {DATA} = {level}, the state of a {table} table")


def middle_point(group, lib_name, corner, timing_type, table, where):
    """The table's value at its middle slew and middle load, a grid point."""
    try:
        index_1 = [float(value) for value in group.get_array("index_1")[0]]
        index_2 = [float(value) for value in group.get_array("index_2")[0]]
        values = [[float(value) for value in row] for row in group.get_array("values")]
    except (TypeError, ValueError, IndexError) as error:
        raise CheckError(f"{where}: table not readable ({error})") from None
    if not index_1 or not index_2 or len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise CheckError(f"{where}: values are not {len(index_1)} x {len(index_2)}")

    slew = index_1[len(index_1) // 2]
    load = index_2[len(index_2) // 2]
    value = values[len(index_1) // 2][len(index_2) // 2]
    if not (math.isfinite(value) and slew > 0 and load > 0):
        raise CheckError(f"{where}: middle point unusable (slew {slew}, load {load}, value {value})")
    return Point(lib_name, corner, timing_type, table, slew, load, value)


def read_library(path, lib_name, corner):
    """Header and the middle point of every disable table of the cell in one written library."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"library missing: {path}")
    try:
        library = liberty.parser.parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"{path}: not a Liberty file ({error})") from None

    expected = assemble.library_name(lib_name, corner)
    if kit.unquote(library.args[0]) != expected:
        raise CheckError(f"{path}: library {kit.unquote(library.args[0])}, not {expected}")
    header = read_header(library, path)

    name = kit.library(lib_name).cell(CELL)
    found = [group for group in library.get_groups("cell") if kit.unquote(group.args[0]) == name]
    if not found:
        raise CheckError(f"{path}: cell {name} missing")
    pins = [pin for pin in found[0].get_groups("pin") if kit.unquote(pin.args[0]) == OUTPUT]
    if not pins:
        raise CheckError(f"{path}: {name} has no pin {OUTPUT}")

    points = []
    for timing in pins[0].get_groups("timing"):
        timing_type = kit.unquote(timing.get("timing_type")) or ""
        if kit.unquote(timing.get("related_pin")) != ENABLE or not timing_type.startswith(DISABLE):
            continue
        for table in EDGES:
            for group in timing.get_groups(table):
                where = f"{path}: {name} {timing_type} {table}"
                check_when(timing, table, where)
                points.append(middle_point(group, lib_name, corner, timing_type, table, where))
    if not points:
        raise CheckError(f"{path}: {name} has no {DISABLE} table from {ENABLE} to {OUTPUT}")
    missing = [table for table in EDGES if table not in {point.table for point in points}]
    if missing:
        raise CheckError(f"{path}: the {DISABLE} arcs of {name} have no {' or '.join(missing)} table")
    return header, points


# AGED DEVICES

@dataclass(frozen=True)
class Mosfet:
    element: str            # lowercase, as ngspice names it inside the aged subcircuit
    polarity: str           # n or p


def aged_mosfets(text, where):
    """The one MOSFET inside each aged subcircuit and its polarity, from the type of the subcircuit's models."""
    elements, types, current = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            elements[current], types[current] = [], set()
        elif keyword == ".ends":
            current = None
        elif current is None:
            continue
        elif keyword == ".model" and len(words) > 2:
            types[current].add(words[2].split("(")[0].lower())
        elif keyword[0] == "m":
            elements[current].append(keyword)

    found = {}
    for name, inner in elements.items():
        kinds = types[name]
        if len(inner) != 1 or len(kinds) != 1 or not kinds <= set(POLARITY):
            raise CheckError(f"{where}: {name} holds {len(inner)} MOSFETs and models of type "
                             f"{', '.join(sorted(kinds)) or 'none'}, not one MOSFET of nmos or pmos")
        found[name] = Mosfet(inner[0], POLARITY[kinds.pop()])
    if not found:
        raise CheckError(f"{where}: no subcircuit")
    return found


# DRIVER DEVICES

@dataclass(frozen=True)
class Device:
    name: str               # as in the cell netlist
    polarity: str
    element: str

    def current(self, instance):
        """BSIM4's channel current of the device inside one instance of the cell, as a vector to save."""
        return f"@m.{instance}.{self.name.lower()}.{self.element}[id]"


def driver_devices(text, cell, mosfets, where):
    """Every device of the cell with its drain or source on Z, in netlist order."""
    lines = text.splitlines()
    opening = [index for index, line in enumerate(lines)
               if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(opening) != 1:
        raise CheckError(f"{where}: {len(opening)} subcircuits named {cell}, not one")
    closing = next((index for index in range(opening[0] + 1, len(lines))
                    if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if closing is None:
        raise CheckError(f"{where}: {cell} has no .ends")
    if OUTPUT.lower() not in [port.lower() for port in lines[opening[0]].split()[2:]]:
        raise CheckError(f"{where}: {cell} has no port {OUTPUT}")

    found = []
    for line in lines[opening[0] + 1:closing]:
        words = line.split()
        if not words:
            continue
        if words[0].startswith("+"):
            raise CheckError(f"{where}: continuation line not read: {line.strip()!r}")
        kind = words[0][0].lower()
        if kind == "m":
            raise CheckError(f"{where}: {words[0]} is a bare MOSFET, not an aged device")
        if kind != "x":
            continue
        if len(words) < 6 or "=" in words[5]:
            raise CheckError(f"{where}: device line not read: {line.strip()!r}")
        drain, source, model = words[1], words[3], words[5].lower()
        if OUTPUT.lower() not in (drain.lower(), source.lower()):
            continue
        if model not in mosfets:
            raise CheckError(f"{where}: {words[0]} on {OUTPUT} is a {words[5]}, not an aged device")
        found.append(Device(words[0], mosfets[model].polarity, mosfets[model].element))

    missing = [KIND[polarity] for polarity in KIND if polarity not in {device.polarity for device in found}]
    if missing:
        raise CheckError(f"{where}: no {' or '.join(missing)} device of {cell} has its drain or source on {OUTPUT}")
    return tuple(found)


# DECK

def copy_lines(index, point, level, header, ports, cell):
    """One cell with its own input ramp, data level, load and stiff source, for one table's point."""
    vdd = level.vdd
    ramp = header.ramp(point.slew * 1e-9)
    data = vdd * DATA_LEVEL[point.edge]
    mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb",
               DATA: f"a{index}", ENABLE: f"te{index}", OUTPUT: f"z{index}"}
    unknown = [port for port in ports if port not in mapping]
    if unknown:
        raise CheckError(f"{cell}: ports {', '.join(unknown)} have no connection")
    nodes = " ".join(mapping[port] for port in ports)

    return [f"* {point.timing_type} {point.table}",
            f"va{index} a{index} 0 {data:.6g}",
            f"vte{index} te{index} 0 pwl(0 0 {LEAD:.6e} 0 {LEAD + ramp:.6e} {vdd:.6g})",
            f"vhold{index} z{index} 0 {HOLD * vdd:.6g}",
            f"cl{index} z{index} 0 {point.load * 1e-12:.6e}",
            f"x{index} {nodes} {cell}"]


def stop_time(points, header):
    return max(LEAD + header.ramp(point.slew * 1e-9) + TAIL for point in points)


def currents(index, devices):
    return [device.current(f"x{index}") for device in devices]


def columns(count, devices):
    return [name for index in range(count) for name in [f"v(te{index})"] + currents(index, devices)]


def device_vectors(count, devices):
    return [name for index in range(count) for name in currents(index, devices)]


def kept_names(count, devices):
    return [f"kept{number}" for number in range(count * len(devices))]


def deck(level, header, points, ports, cell, devices, netlist, data):
    copies = []
    for index, point in enumerate(points):
        copies += copy_lines(index, point, level, header, ports, cell)
    # ngspice keeps a device vector only when the save line names it, and otherwise wrdata repeats
    # the device's present value down the column without a word. The length of each is printed.
    lengths = []
    for name, vector in zip(kept_names(len(points), devices), device_vectors(len(points), devices)):
        lengths += [f"let {name} = length({vector})", f'echo "@@ {name} = $&{name}"']
    return spice.render("disable_check.sp", cell=cell, corner=level.name, models=cell_models(),
                        aged=netlists.AGED_MODELS, netlist=netlist, vdd=level.vdd, **level.params(),
                        copies="\n".join(copies), saves=" ".join(columns(len(points), devices)),
                        lengths="\n".join(lengths), step=f"{STEP:.3e}", stop=f"{stop_time(points, header):.6e}",
                        data=data)


# WAVEFORMS

def read_waveforms(path, names, rows):
    """Time and the named vectors from a wrdata file with one time column and a header line."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"waveform file missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time"] + names:
        raise CheckError(f"{path}: columns are not time {' '.join(names)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise CheckError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape != (rows, len(names) + 1):
        raise CheckError(f"{path}: {table.shape} values, the run printed {rows} rows of {len(names) + 1}")
    return table[:, 0], {name: table[:, column] for column, name in enumerate(names, 1)}


def waveform(times, values, where):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 2 or values.shape != times.shape:
        raise CheckError(f"{where}: no waveform ({times.size} times, {values.size} values)")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise CheckError(f"{where}: waveform is not finite")
    if np.any(np.diff(times) <= 0):
        raise CheckError(f"{where}: time is not increasing")
    return times, values


def rise_time(times, values, level, where):
    """First time (s) the waveform rises through level (V), interpolated between samples."""
    times, values = waveform(times, values, where)
    if values[0] >= level:
        raise CheckError(f"{where}: already at {level:.4f} V at the start")
    hits = np.flatnonzero(values >= level)
    if hits.size == 0:
        raise CheckError(f"{where}: never rises to {level:.4f} V")
    after = hits[0]
    before = after - 1
    share = (level - values[before]) / (values[after] - values[before])
    return times[before] + share * (times[after] - times[before])


def edge_start(times, values, where):
    """Last time (s) the input still sits at its first value."""
    times, values = waveform(times, values, where)
    moved = np.flatnonzero(np.abs(values - values[0]) > STILL)
    if moved.size == 0:
        raise CheckError(f"{where}: never leaves {values[0]:.4f} V")
    return times[max(moved[0] - 1, 0)]


def driver_current(times, drive, opposite, edge, where):
    """The driver's current, once both polarities are found as a driver holding Z needs them at the operating point."""
    times, drive = waveform(times, drive, where)
    times, opposite = waveform(times, opposite, where)
    driving = KIND[DRIVER[edge]]
    other = KIND[OPPOSITE[DRIVER[edge]]]
    level = "low" if DATA_LEVEL[edge] == 0 else "high"
    if drive[0] < DRIVEN:
        raise CheckError(f"{where}: {driving} current {1e6 * drive[0]:.4g} uA at the operating point, "
                         f"less than the {1e6 * DRIVEN:g} uA of a driver holding {OUTPUT} {level}")
    if opposite[0] > OFF * drive[0]:
        raise CheckError(f"{where}: {other} current {1e6 * opposite[0]:.4g} uA at the operating point, "
                         f"{100 * opposite[0] / drive[0]:.3g}% of the {driving} current and more than the "
                         f"{100 * OFF:g}% of an off device")
    return times, drive


def fall_time(times, drive, opposite, edge, where):
    """The one time (s) the driver's current falls through SHARE of its operating-point value."""
    times, drive = driver_current(times, drive, opposite, edge, where)
    before = drive[0]
    share = drive / before
    below = share <= SHARE
    changes = np.flatnonzero(below[1:] != below[:-1])
    if changes.size == 0:
        raise CheckError(f"{where}: never falls to {100 * SHARE:g}% of {1e6 * before:.4g} uA "
                         f"(least {100 * share.min():.2f}%)")
    first = changes[0]
    fraction = (SHARE - share[first]) / (share[first + 1] - share[first])
    end = times[first] + fraction * (times[first + 1] - times[first])
    if changes.size > 1:
        later = ", ".join(f"{1e12 * times[change + 1]:.1f}" for change in changes[1:4])
        raise CheckError(f"{where}: crosses {100 * SHARE:g}% {changes.size} times, first at "
                         f"{1e12 * end:.1f} ps and again by {later} ps")
    return end


def disable_delay(times, enable, drive, opposite, vdd, edge, threshold, where):
    """Seconds from the enable input rising through threshold x VDD to the driver's current
    falling to SHARE of its operating-point value. drive is the summed size of the channel currents
    of the devices of the driving polarity on Z, and opposite that of the other polarity."""
    start = edge_start(times, enable, f"{where} {ENABLE}")
    middle = rise_time(times, enable, threshold * vdd, f"{where} {ENABLE}")
    end = fall_time(times, drive, opposite, edge, f"{where} driver current")
    if end < start:
        raise CheckError(f"{where} driver current: falls to {100 * SHARE:g}% at {1e12 * end:.1f} ps, "
                         f"before the {ENABLE} edge starts at {1e12 * start:.1f} ps")
    return end - middle


def polarity_currents(vectors, index, devices):
    """Summed size of the channel currents of each polarity's devices on Z in one copy."""
    sums = {}
    for device in devices:
        size = np.abs(vectors[device.current(f"x{index}")])
        sums[device.polarity] = sums[device.polarity] + size if device.polarity in sums else size
    return sums


# ONE CORNER

@dataclass(frozen=True)
class Result:
    point: Point
    simulated: float        # ns

    @property
    def error(self):
        return self.point.value - self.simulated

    def passes(self):
        return passes(self.point.value, self.simulated)

    def percent(self):
        return math.copysign(math.inf, self.error) if self.simulated == 0 else 100 * self.error / abs(self.simulated)

    def line(self):
        return (f"{self.point.describe()}: table {self.point.value:.5f} ns, simulated {self.simulated:.5f} ns, "
                f"error {self.percent():+.2f}% {1e3 * self.error:+.2f} ps, {'pass' if self.passes() else 'MISS'}")


def check_kept(values, names, vectors, where):
    """Every device vector must have been kept at each time point of the run."""
    rows = values["rows"]
    for name, vector in zip(names, vectors):
        if values[name] != rows:
            raise CheckError(f"{where}: {vector} has {values[name]:.0f} values, not the run's {rows:.0f}, "
                             "so it was not saved")


def simulate(lib_name, level, header, points, folder):
    """Disable delays (s) of the points in one ngspice run at one corner, in their order."""
    cell = kit.library(lib_name).cell(CELL)
    try:
        ports = kit.schematic_ports(kit.library(lib_name), cell)
    except (KeyError, FileNotFoundError) as error:
        raise CheckError(str(error)) from None
    netlist = netlists.netlist_path(lib_name, cell)
    if not netlist.exists():
        raise CheckError(f"netlist missing: {netlist}")
    if not netlists.AGED_MODELS.exists():
        raise CheckError(f"aged device models missing: {netlists.AGED_MODELS}")
    mosfets = aged_mosfets(netlists.AGED_MODELS.read_text(), netlists.AGED_MODELS)
    devices = driver_devices(netlist.read_text(), cell, mosfets, netlist)
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice not found on the PATH")

    folder = Path(folder)
    data = f"{level.name}.data"
    text = deck(level, header, points, ports, cell, devices, netlist, data)
    kept = kept_names(len(points), devices)
    where = f"{lib_name} {level.name}"
    try:
        log = spice.run(text, folder, level.name)
        values = spice.parse(log, ["rows"] + kept, prefix="@@ ")
    except (spice.MeasureError, OSError) as error:
        raise CheckError(f"{where}: {error}") from None
    check_kept(values, kept, device_vectors(len(points), devices), where)
    times, vectors = read_waveforms(folder / data, columns(len(points), devices), int(values["rows"]))

    delays = []
    for index, point in enumerate(points):
        sums = polarity_currents(vectors, index, devices)
        driving = DRIVER[point.edge]
        delays.append(disable_delay(times, vectors[f"v(te{index})"], sums[driving], sums[OPPOSITE[driving]],
                                    level.vdd, point.edge, header.input_rise, point.describe()))
    return delays


def check_corner(lib_name, level, path, folder):
    """Every disable table of the cell in one corner's library against one ngspice run."""
    header, points = read_library(path, lib_name, level.name)
    delays = simulate(lib_name, level, header, points, folder)
    return [Result(point, delay * 1e9) for point, delay in zip(points, delays)]


def corner_outcome(lib_name, level):
    """The results of one corner, or the error that stopped it."""
    try:
        return check_corner(lib_name, level, assemble.built_path(lib_name, level.name),
                            RUNS / f"disable_check_{lib_name}_{level.name}")
    except CheckError as error:
        return error


# REPORT

def write_report(results, failures, path, command, seconds):
    misses = [result for result in results if not result.passes()]
    verdict = "fail" if failures or misses or not results else "pass"
    lines = ["# Disable delay check", "",
             f"Written by `{command}` in {seconds:.1f} s.", "",
             f"Every three_state_disable table of {CELL} is read at its middle slew and middle load and "
             "compared with a separate ngspice transient at the library's corner. A stiff source holds "
             f"{OUTPUT} at {100 * HOLD:g}% of VDD with the table's load beside it, and the cell's netlist is "
             f"used as it is. The transient starts from the DC operating point with {ENABLE} low and runs at "
             f"a fixed {STEP * 1e12:g} ps step. The check finds the devices whose drain or source is on "
             f"{OUTPUT} in the netlist and saves the channel current that BSIM4 gives for the MOSFET inside "
             "each. The driver's current is the sum of their sizes over the polarity that holds "
             f"{OUTPUT}, which is PMOS before a 1 to Z edge (cell_fall) and NMOS before a 0 to Z edge "
             f"(cell_rise). At the operating point it must be at least {1e6 * DRIVEN:g} uA, and the devices "
             f"of the other polarity must carry no more than {100 * OFF:g}% of it. The delay is found in numpy, "
             f"from {ENABLE} rising through the library's input threshold to the driver's current falling "
             f"to {100 * SHARE:g}% of its value at the operating point. That current must cross "
             f"{100 * SHARE:g}% once and only after the {ENABLE} edge starts, or the corner fails. Neither "
             "the current into the stiff source nor the terminal current of the devices is used, because "
             f"both carry capacitive charge currents that the {ENABLE} edge disturbs. "
             f"A point passes when the table is within {100 * LIMIT:g}% of the simulated delay or within "
             f"{1e3 * FLOOR:g} ps, whichever is larger.", "",
             "| library | corner | timing type | table | slew (ns) | load (pF) | table (ns) | simulated (ns) "
             "| error (%) | error (ps) | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        point = result.point
        lines.append(f"| {point.lib} | {point.corner} | {point.timing_type} | {point.table} | {point.slew:.6g} "
                     f"| {point.load:.6g} | {point.value:.5f} | {result.simulated:.5f} | {result.percent():+.2f} "
                     f"| {1e3 * result.error:+.2f} | {'pass' if result.passes() else 'MISS'} |")
    lines += ["", f"Result: {verdict}."]
    if failures:
        lines += ["", "These corners could not be checked:", ""]
        lines += [f"- {failure}" for failure in failures]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# COMMAND

def main(argv=None, prog=COMMAND):
    parser = argparse.ArgumentParser(prog=prog, description="check the written disable delays of "
                                     f"{CELL} against a separate simulation")
    parser.add_argument("--lib", action="append", required=True, choices=list(kit.LIBRARIES))
    parser.add_argument("--report", type=Path)
    arguments = parser.parse_args(argv)
    command = " ".join([prog] + list(argv if argv is not None else sys.argv[1:]))
    start = time.monotonic()

    results, failures = [], []
    for lib_name in dict.fromkeys(arguments.lib):
        try:
            levels = corners.fixed(lib_name)
        except (OSError, ValueError) as error:
            failures.append(f"{lib_name}: {error}")
            continue
        # one corner a core, each in its own run folder
        with ThreadPoolExecutor(max_workers=max(1, min(len(levels), len(os.sched_getaffinity(0))))) as pool:
            outcomes = list(pool.map(lambda level: corner_outcome(lib_name, level), levels))
        for level, found in zip(levels, outcomes):
            if isinstance(found, CheckError):
                failures.append(f"{lib_name} {level.name}: {found}")
                print(f"disablecheck: {lib_name} {level.name}: FAIL, {found}", file=sys.stderr)
                continue
            for result in found:
                print(result.line())
            results += found

    if arguments.report:
        write_report(results, failures, arguments.report, command, time.monotonic() - start)
    misses = [result for result in results if not result.passes()]
    if failures or misses or not results:
        print(f"disablecheck: FAIL, {len(misses)} of {len(results)} points missed, "
              f"{len(failures)} corners not checked", file=sys.stderr)
        return 1
    print(f"disablecheck: pass, {len(results)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
