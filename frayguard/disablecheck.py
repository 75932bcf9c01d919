import argparse
import math
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import liberty.parser
import numpy as np

from . import assemble, corners, kit, netlists, spice
from .logic import Expression

CELL = "ebufn_2"
DATA = "A"
ENABLE = "TE_B"
OUTPUT = "Z"
DISABLE = "three_state_disable"

PULL = 10e3             # ohm, to the rail opposite the driven level
MOVE = 0.1              # share of VDD the output must leave its driven level by
LIMIT = 0.05            # of the simulated delay
FLOOR = 2e-3            # ns, the smallest error that is ever a miss
STEP = 0.5e-12          # fixed transient step and step ceiling
LEAD = 100e-12          # input at rest before its ramp
TAIL = 1e-9             # run after the ramp, plus TAIL_PER_RC pull time constants
TAIL_PER_RC = 5

EDGES = {"cell_rise": "rise", "cell_fall": "fall"}
DATA_LEVEL = {"rise": 0, "fall": 1}   # Z driven low before a 0 to Z edge, high before 1 to Z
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


# DECK

def copy_lines(index, point, level, header, ports, cell):
    """One cell with its own input ramp, data level, load and pull, for one table's point."""
    vdd = level.vdd
    ramp = header.ramp(point.slew * 1e-9)
    data = vdd * DATA_LEVEL[point.edge]
    pull = vdd if point.edge == "rise" else 0.0
    mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb",
               DATA: f"a{index}", ENABLE: f"te{index}", OUTPUT: f"z{index}"}
    unknown = [port for port in ports if port not in mapping]
    if unknown:
        raise CheckError(f"{cell}: ports {', '.join(unknown)} have no connection")
    nodes = " ".join(mapping[port] for port in ports)
    return [f"* {point.timing_type} {point.table}",
            f"va{index} a{index} 0 {data:.6g}",
            f"vte{index} te{index} 0 pwl(0 0 {LEAD:.6e} 0 {LEAD + ramp:.6e} {vdd:.6g})",
            f"vpull{index} pull{index} 0 {pull:.6g}",
            f"rpull{index} z{index} pull{index} {PULL:g}",
            f"cl{index} z{index} 0 {point.load * 1e-12:.6e}",
            f"x{index} {nodes} {cell}"]


def stop_time(points, header):
    return max(LEAD + header.ramp(point.slew * 1e-9) + TAIL + TAIL_PER_RC * PULL * point.load * 1e-12
               for point in points)


def saved(points):
    return [name for index in range(len(points)) for name in (f"v(te{index})", f"v(z{index})")]


def deck(lib_name, level, header, points, ports, data):
    cell = kit.library(lib_name).cell(CELL)
    copies = []
    for index, point in enumerate(points):
        copies += copy_lines(index, point, level, header, ports, cell)
    return spice.render("disable_check.sp", cell=cell, corner=level.name, models=kit.MODELS,
                        aged=netlists.AGED_MODELS, netlist=netlists.netlist_path(lib_name, cell),
                        vdd=level.vdd, **level.params(), copies="\n".join(copies),
                        saves=" ".join(saved(points)), step=f"{STEP:.3e}",
                        stop=f"{stop_time(points, header):.6e}", data=data)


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


def crossing(times, values, level, rising, where):
    """First time (s) the waveform passes level in the given direction, interpolated between samples."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 2 or values.shape != times.shape:
        raise CheckError(f"{where}: no waveform ({times.size} times, {values.size} values)")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise CheckError(f"{where}: waveform is not finite")
    if np.any(np.diff(times) <= 0):
        raise CheckError(f"{where}: time is not increasing")

    past = (values >= level) if rising else (values <= level)
    if past[0]:
        raise CheckError(f"{where}: already at {level:.4f} V at the start")
    hits = np.flatnonzero(past)
    if hits.size == 0:
        raise CheckError(f"{where}: never {'rises' if rising else 'falls'} to {level:.4f} V")
    after = hits[0]
    before = after - 1
    share = (level - values[before]) / (values[after] - values[before])
    return times[before] + share * (times[after] - times[before])


def disable_delay(times, enable, output, vdd, edge, threshold, where):
    """Seconds from the enable input rising through threshold x VDD to the output leaving its
    operating-point level by MOVE x VDD towards the pull's rail."""
    start = crossing(times, enable, threshold * vdd, True, f"{where} {ENABLE}")
    output = np.asarray(output, dtype=float)
    if output.size == 0:
        raise CheckError(f"{where} {OUTPUT}: no waveform")
    driven = output[0]
    pull = vdd if edge == "rise" else 0.0
    if not abs(pull - driven) > MOVE * vdd:
        raise CheckError(f"{where} {OUTPUT}: {driven:.4f} V at the operating point, "
                         f"within {100 * MOVE:g}% of VDD of the pull's rail, so it is not driven")
    level = driven + MOVE * vdd if edge == "rise" else driven - MOVE * vdd
    end = crossing(times, output, level, edge == "rise", f"{where} {OUTPUT}")
    return end - start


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


def check_corner(lib_name, level, path, folder):
    """Every disable table of the cell in one corner's library against one ngspice run."""
    header, points = read_library(path, lib_name, level.name)
    cell = kit.library(lib_name).cell(CELL)
    try:
        ports = kit.schematic_ports(kit.library(lib_name), cell)
    except (KeyError, FileNotFoundError) as error:
        raise CheckError(str(error)) from None
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice not found on the PATH")

    folder = Path(folder)
    data = f"{level.name}.data"
    text = deck(lib_name, level, header, points, ports, data)
    try:
        log = spice.run(text, folder, level.name)
        rows = spice.parse(log, ["rows"], prefix="@@ ")["rows"]
    except (spice.MeasureError, OSError) as error:
        raise CheckError(f"{lib_name} {level.name}: {error}") from None
    times, vectors = read_waveforms(folder / data, saved(points), int(rows))

    results = []
    for index, point in enumerate(points):
        delay = disable_delay(times, vectors[f"v(te{index})"], vectors[f"v(z{index})"], level.vdd, point.edge,
                              header.input_rise, point.describe())
        results.append(Result(point, delay * 1e9))
    return results


# REPORT

def write_report(results, failures, path, command, seconds):
    misses = [result for result in results if not result.passes()]
    verdict = "fail" if failures or misses or not results else "pass"
    lines = ["# Disable delay check", "",
             f"Written by `{command}` in {seconds:.1f} s.", "",
             f"Every three_state_disable table of {CELL} is read at its middle slew and middle load and "
             "compared with a separate ngspice transient at the library's corner. The transient starts from "
             f"the DC operating point with {ENABLE} low and runs at a fixed {STEP * 1e12:g} ps step. {OUTPUT} "
             f"carries the table's load and a {PULL / 1e3:g} kOhm resistor to the rail it is not driven to. "
             f"The delay is found in numpy, from {ENABLE} rising through the library's input threshold to "
             f"{OUTPUT} leaving its operating-point level by {100 * MOVE:g}% of VDD. A point passes when the "
             f"table is within {100 * LIMIT:g}% of the simulated delay or within {1e3 * FLOOR:g} ps, "
             "whichever is larger.", "",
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
        for level in levels:
            try:
                found = check_corner(lib_name, level, assemble.built_path(lib_name, level.name),
                                     RUNS / f"disable_check_{lib_name}")
            except CheckError as error:
                failures.append(f"{lib_name} {level.name}: {error}")
                print(f"disablecheck: {lib_name} {level.name}: FAIL, {error}", file=sys.stderr)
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
