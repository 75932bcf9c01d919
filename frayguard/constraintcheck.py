import argparse
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import liberty.parser
import numpy as np

from . import assemble, cells, corners, flop, kit, netlists, spice
from .characterise import Thresholds, cell_models

CELL = "dfrtp_1"
CLOCK = "CLK"
DATA = "D"
CLEAR = "RESET_B"
OUTPUT = "Q"
SOURCES = {CLOCK: "ck", DATA: "dt", CLEAR: "rs"}

PUSH_OUT = 0.10         # a step may be this much slower than its reference, capturing edge to Q
SHORT = 0.10            # share of the written value's magnitude taken off for the run that must fail
STROBE_DELAYS = 3       # strobe after the last stimulus edge, in reference delays
LEAD = 100e-12          # sources at rest before the first ramp
TAIL = 3e-9             # run after the last ramp, longer than any strobe
LONG_LOW = 2e-9         # low phase of a low clock pulse's reference, plus its ramp
QUIET = 1e-9            # clock high, and the time between one edge of the history and the next
STEP = 5e-12            # transient step ceiling
START = 0.02            # share of VDD that Q may be off its stored bit at t=0
CENTRE_SHARE = 0.05     # share of Liberty's value that a centre's constraint may be off it
CENTRE_FLOOR = 0.002    # ns, the least such bound

TABLES = (
    (DATA, CLOCK, "setup_rising", "rise_constraint"),
    (DATA, CLOCK, "setup_rising", "fall_constraint"),
    (DATA, CLOCK, "hold_rising", "rise_constraint"),
    (DATA, CLOCK, "hold_rising", "fall_constraint"),
    (CLEAR, CLOCK, "recovery_rising", "rise_constraint"),
    (CLEAR, CLOCK, "removal_rising", "rise_constraint"),
    (CLOCK, CLOCK, "min_pulse_width", "rise_constraint"),
    (CLOCK, CLOCK, "min_pulse_width", "fall_constraint"),
    (CLEAR, CLEAR, "min_pulse_width", "fall_constraint"),
)
HEADER = {"derate": "slew_derate_from_library",
          "input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
          "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
          "lower_rise": "slew_lower_threshold_pct_rise", "upper_rise": "slew_upper_threshold_pct_rise"}
PARAMS = ("vdd", "nbti", "pbti", "vbp", "vbn")
VECTORS = ["v(ck)", "v(dt)", "v(rs)", "v(q)"]
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

COMMAND = "python -m frayguard.constraintcheck"
RUNS = kit.BUILD / "runs"
CENTRES = kit.ROOT / "reports"


class CheckError(RuntimeError):
    pass


# JUDGEMENT

@dataclass(frozen=True)
class Outcome:
    passed: bool
    level: float            # V, Q at the strobe, or its peak up to the strobe for removal
    delay: float = None     # s, capturing edge to Q, None where Q never crosses
    push_out: float = None  # share over the reference delay
    removal: bool = False

    def describe(self):
        if self.removal:
            return f"Q peaks at {self.level:.3f} V"
        if self.delay is None:
            return f"no Q edge, {self.level:.3f} V at the strobe"
        return f"push-out {100 * self.push_out:+.1f}%, {self.level:.3f} V at the strobe"


def crossing(times, values, level, rises, after=-math.inf):
    """First time, at or after `after`, that the waveform passes level in the given direction from the
    other side, interpolated between samples; None when it never does."""
    values = np.asarray(values, dtype=float)
    before = values < level if rises else values > level
    hits = np.flatnonzero(before[:-1] & ~before[1:])
    for index in hits:
        found = times[index] + (level - values[index]) * (times[index + 1] - times[index]) \
            / (values[index + 1] - values[index])
        if found >= after:
            return float(found)
    return None


def value_at(times, values, moment, where):
    if not times[0] <= moment <= times[-1]:
        raise CheckError(f"{where}: strobe at {moment * 1e9:.4f} ns is outside the run "
                         f"({times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns)")
    return float(np.interp(moment, times, values))


def arrived(level, threshold, rises):
    return level > threshold if rises else level < threshold


def step_outcome(times, trigger, output, watch, strobe, reference, where, begin=-math.inf):
    """A step passes when Q is past its threshold towards the new level at the strobe and the capturing
    edge to Q delay is at most PUSH_OUT longer than the reference's. Edges before `begin`, those of the
    history, are not looked at."""
    start = crossing(times, trigger, watch.trigger_level, watch.trigger_rises, after=begin)
    if start is None:
        raise CheckError(f"{where}: the capturing edge never crosses {watch.trigger_level:.4f} V")
    level = value_at(times, output, strobe, where)
    end = crossing(times, output, watch.output_level, watch.output_rises, after=start)
    if end is None:
        return Outcome(False, level)
    delay = end - start
    passed = arrived(level, watch.output_level, watch.output_rises) and delay <= (1 + PUSH_OUT) * reference
    return Outcome(passed, level, delay, delay / reference - 1)


def removal_outcome(times, output, watch, strobe, where, begin=-math.inf):
    """Removal passes while Q stays below its rising threshold from `begin` up to the strobe."""
    level = value_at(times, output, strobe, where)
    window = (times >= begin) & (times <= strobe)
    peak = max(float(np.max(np.asarray(output)[window])) if window.any() else level, level)
    return Outcome(peak < watch.output_level, peak, removal=True)


def reference_delay(times, trigger, output, watch, where, begin=-math.inf):
    start = crossing(times, trigger, watch.trigger_level, watch.trigger_rises, after=begin)
    end = None if start is None else crossing(times, output, watch.output_level, watch.output_rises, after=start)
    if end is None or not arrived(output[-1], watch.output_level, watch.output_rises):
        raise CheckError(f"{where}: reference run, Q never reaches its new level")
    return end - start


def check_start(times, output, bit, begin, vdd, where):
    """Q holds the other bit at t=0, and the stored bit, written by the history's clock edge, at `begin`."""
    if abs(output[0] - (1 - bit) * vdd) > START * vdd:
        raise CheckError(f"{where}: Q at {output[0]:.3f} V at t=0, not the bit {1 - bit} it starts from")
    written = value_at(times, output, begin, where)
    if abs(written - bit * vdd) > START * vdd:
        raise CheckError(f"{where}: Q at {written:.3f} V when the edges begin, not the stored bit {bit}")


def table_passes(at_value, short):
    """Every state passes at the written value, or at V + tol for a centre, and at least one fails 10% short
    of it, or at V - tol."""
    return bool(at_value) and all(outcome.passed for outcome in at_value) \
        and any(not outcome.passed for outcome in short)


# WRITTEN LIBRARY

@dataclass(frozen=True)
class Point:
    lib: str
    corner: str
    pin: str
    related: str
    timing_type: str
    table: str
    slews: tuple            # ns, related pin's then constrained pin's
    value: float            # ns, as written, or Liberty's interpolation at a centre
    centre: bool = False    # a grid-cell centre rather than the middle grid point

    @property
    def tolerance(self):
        return max(CENTRE_SHARE * abs(self.value), CENTRE_FLOOR)

    @property
    def upper(self):
        """ns, where every state must pass"""
        return self.value + self.tolerance if self.centre else self.value

    @property
    def short(self):
        """ns, where at least one state must fail"""
        if self.centre:
            return self.value - self.tolerance
        return self.value - SHORT * abs(self.value)

    @property
    def name(self):
        return f"{self.pin} {self.timing_type} {self.table}"

    def where(self):
        return f"{self.lib} {self.corner} {self.name}" + (" centre" if self.centre else "")


def check_header(library, path, thresholds):
    time_unit = kit.unquote(library.get_attribute("time_unit"))
    load_unit = library.get_attribute("capacitive_load_unit")
    if time_unit != "1ns":
        raise CheckError(f"{path}: time_unit is {time_unit}, not 1ns")
    if not (isinstance(load_unit, list) and len(load_unit) == 2 and str(load_unit[0]) == "1"
            and kit.unquote(load_unit[1]).lower() == "pf"):
        raise CheckError(f"{path}: capacitive_load_unit is {load_unit}, not (1, pf)")
    for attribute, name in HEADER.items():
        value = library.get_attribute(name)
        if value is None:
            raise CheckError(f"{path}: {name} missing from the header")
        wanted = getattr(thresholds, attribute)
        written = float(value) if attribute == "derate" else float(value) / 100
        if abs(written - wanted) > 1e-9:
            raise CheckError(f"{path}: {name} is {value}, the stimulus assumes {wanted:g}")


def read_table(group, two_axes, where):
    """Axes and values of one written table; a pulse width's one axis gives one row of values."""
    try:
        index_1 = [float(value) for value in group.get_array("index_1")[0]]
        values = np.array(group.get_array("values"), dtype=float)
        index_2 = [float(value) for value in group.get_array("index_2")[0]] if two_axes else None
    except (TypeError, ValueError, IndexError) as error:
        raise CheckError(f"{where}: table not readable ({error})") from None
    shape = (len(index_1), len(index_2)) if two_axes else (1, len(index_1))
    if not index_1 or values.shape != shape:
        raise CheckError(f"{where}: values are {values.shape}, not {shape}")
    if two_axes:
        return (index_1, index_2), values
    return (index_1,), values[0]


def middle(axes, values):
    at = tuple(len(axis) // 2 for axis in axes)
    slews = tuple(axis[index] for axis, index in zip(axes, at))
    return slews if len(slews) == 2 else slews * 2, float(values[at])


def interpolate(axes, values, point, where="table"):
    """Liberty's value of a table at a point inside its grid, linear between neighbouring points on each
    axis in turn (bilinear for two axes)."""
    values = np.asarray(values, dtype=float)
    if not axes:
        if values.ndim:
            raise CheckError(f"{where}: values have more axes than the index")
        return float(values)
    axis = np.asarray(axes[0], dtype=float)
    at = point[0]
    if axis.size < 2 or np.any(np.diff(axis) <= 0):
        raise CheckError(f"{where}: index {axis.tolist()} is not increasing")
    if not values.ndim or values.shape[0] != axis.size:
        raise CheckError(f"{where}: values are {values.shape}, the index has {axis.size} points")
    if not axis[0] <= at <= axis[-1]:
        raise CheckError(f"{where}: {at:g} lies outside the index ({axis[0]:g} to {axis[-1]:g})")
    lower = min(int(np.searchsorted(axis, at, side="right")) - 1, axis.size - 2)
    share = (at - axis[lower]) / (axis[lower + 1] - axis[lower])
    below = interpolate(axes[1:], values[lower], point[1:], where)
    above = interpolate(axes[1:], values[lower + 1], point[1:], where)
    return float(below + share * (above - below))


def centre_of(axis, where):
    """Midpoint of the interval just below the middle point."""
    upper = len(axis) // 2
    if upper < 1:
        raise CheckError(f"{where}: {len(axis)} point index, no grid cell")
    return (axis[upper - 1] + axis[upper]) / 2


def grid_centre(axes, values, where):
    """Slews and Liberty's value at the centre of the grid cell just below the middle point."""
    point = tuple(centre_of(axis, where) for axis in axes)
    value = interpolate(axes, values, point, where)
    return point if len(point) == 2 else point * 2, value


def timing_groups(cell, pin_name):
    return [timing for pin in cell.get_groups("pin") if kit.unquote(pin.args[0]) == pin_name
            for timing in pin.get_groups("timing")]


def output_load(cell, where):
    """First load index of the clock to Q tables, which every written split of the arc must share."""
    loads = set()
    for timing in timing_groups(cell, OUTPUT):
        if kit.unquote(timing.get("timing_type")) != "rising_edge":
            continue
        for group in timing.groups:
            if group.group_name in ("cell_rise", "cell_fall"):
                try:
                    loads.add(float(group.get_array("index_2")[0][0]))
                except (TypeError, ValueError, IndexError) as error:
                    raise CheckError(f"{where}: {OUTPUT} load index not readable ({error})") from None
    if len(loads) != 1:
        raise CheckError(f"{where}: {len(loads)} first loads in the rising_edge tables of {OUTPUT}, not one")
    load = loads.pop()
    if not load > 0:
        raise CheckError(f"{where}: first load {load} pF is not positive")
    return load


def open_library(path, lib_name, corner, thresholds):
    """The flop's cell group in one written library, None where the library leaves it out."""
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
    check_header(library, path, thresholds)

    name = kit.library(lib_name).cell(CELL)
    found = [group for group in library.get_groups("cell") if kit.unquote(group.args[0]) == name]
    return found[0] if found else None


def read_cell(cell, where, lib_name, corner, tables=TABLES):
    """Q's load, and the middle grid point and one grid-cell centre of every constraint table."""
    load = output_load(cell, where)
    points = []
    for pin, related, timing_type, table in tables:
        place = f"{where} {pin} {timing_type} {table}"
        groups = [group for timing in timing_groups(cell, pin)
                  if kit.unquote(timing.get("related_pin")) == related
                  and kit.unquote(timing.get("timing_type")) == timing_type
                  for group in timing.get_groups(table)]
        if len(groups) != 1:
            raise CheckError(f"{place}: {len(groups)} tables, not one" if groups else f"{place}: table missing")
        axes, values = read_table(groups[0], timing_type != "min_pulse_width", place)
        slews, value = middle(axes, values)
        if not math.isfinite(value) or min(slews) <= 0:
            raise CheckError(f"{place}: middle point unusable (slews {slews}, value {value})")
        if timing_type == "min_pulse_width" and value <= 0:
            raise CheckError(f"{place}: pulse width {value} ns is not positive")
        points.append(Point(lib_name, corner, pin, related, timing_type, table, slews, value))

        slews, value = grid_centre(axes, values, place)
        centre = Point(lib_name, corner, pin, related, timing_type, table, slews, value, centre=True)
        if not math.isfinite(value) or min(slews) <= 0:
            raise CheckError(f"{place}: centre unusable (slews {slews}, value {value})")
        if timing_type == "min_pulse_width" and centre.short <= 0:
            raise CheckError(f"{place}: centre pulse width {value:.4f} ns less its tolerance "
                             f"{1000 * centre.tolerance:.2f} ps is not positive, so the check cannot bound it")
        points.append(centre)
    return load, points


def read_library(path, lib_name, corner, thresholds, tables=TABLES):
    """Q's load, and the middle grid point and one grid-cell centre of every constraint table of the flop
    in one written library."""
    cell = open_library(path, lib_name, corner, thresholds)
    name = kit.library(lib_name).cell(CELL)
    if cell is None:
        raise CheckError(f"{path}: cell {name} missing")
    return read_cell(cell, f"{path}: {name}", lib_name, corner, tables)


def written_grids(cell, where):
    """Axis lengths of every constraint table written in the cell, by (constraint, table)."""
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            timing_type = kit.unquote(timing.get("timing_type"))
            constraint = f"{kit.unquote(pin.args[0])} {timing_type} {kit.unquote(timing.get('related_pin'))}"
            for group in timing.groups:
                if group.group_name not in CONSTRAINT_TABLES:
                    continue
                key = (constraint, group.group_name)
                if key in found:
                    raise CheckError(f"{where} {constraint} {group.group_name}: written twice")
                axes, _values = read_table(group, timing_type != "min_pulse_width",
                                           f"{where} {constraint} {group.group_name}")
                found[key] = tuple(len(axis) for axis in axes)
    return found


# CENTRE REPORT

CENTRE_COLUMNS = ("cell", "constraint", "grid", "passes", "table", "corner", "worst centre (ps)", "(%)",
                  "measured there (ns)", "status")
WITHIN = "within 5% or 2 ps"
MISSED = "MISSED, cell left out"


@dataclass(frozen=True)
class CentreRow:
    line: int
    cell: str
    constraint: str         # pin, timing type and related pin
    grid: tuple             # points an axis
    passes: int
    table: str
    corner: str
    ps: float               # worst centre
    percent: float
    measured: float         # ns
    missed: bool

    @property
    def key(self):
        return self.constraint, self.table, self.corner

    def within(self):
        return abs(self.ps) <= 1000 * CENTRE_FLOOR or abs(self.percent) <= 100 * CENTRE_SHARE

    def grid_text(self):
        return " x ".join(str(size) for size in self.grid)

    def describe(self):
        return f"{self.cell} {self.constraint} {self.table} at {self.corner}"


def centre_path(lib_name):
    return CENTRES / f"constraint_centres_{lib_name}.md"


def parse_number(text, where, finite=True):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is not a number") from None
    # a zero measured value gives an infinite %
    if math.isnan(value) or (finite and math.isinf(value)):
        raise CheckError(f"{where}: {text!r} is not a finite number")
    return value


def parse_centre_row(text, line, where):
    if not (text.startswith("|") and text.endswith("|")):
        raise CheckError(f"{where}: not a table row")
    words = [word.strip() for word in text[1:-1].split("|")]
    if len(words) != len(CENTRE_COLUMNS):
        raise CheckError(f"{where}: {len(words)} cells, not {len(CENTRE_COLUMNS)}")
    cell, constraint, grid, passes, table, corner, ps, percent, measured, status = words
    sizes = grid.split(" x ")
    if len(sizes) not in (1, 2) or not all(size.isdigit() and int(size) > 1 for size in sizes):
        raise CheckError(f"{where}: grid {grid!r} is not N or N x N")
    if not passes.isdigit():
        raise CheckError(f"{where}: passes {passes!r} is not a count")
    if table not in CONSTRAINT_TABLES:
        raise CheckError(f"{where}: table {table!r} is not {' or '.join(CONSTRAINT_TABLES)}")
    if status not in (WITHIN, MISSED):
        raise CheckError(f"{where}: status {status!r} is neither {WITHIN!r} nor {MISSED!r}")
    if len(constraint.split()) != 3:
        raise CheckError(f"{where}: constraint {constraint!r} is not pin, timing type and related pin")
    return CentreRow(line, cell, constraint, tuple(int(size) for size in sizes), int(passes), table, corner,
                     parse_number(ps, where), parse_number(percent, where, finite=False),
                     parse_number(measured, where), status == MISSED)


def read_centre_report(path, lib_name):
    """The flop's rows of the refinement's centre report, by (constraint, table, corner)."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"centre report missing: {path} (python -m frayguard refine-constraints writes it)")
    lines = path.read_text(errors="replace").splitlines()
    title = f"# Constraint centres, {lib_name}"
    if not lines or lines[0].strip() != title:
        raise CheckError(f"{path}: first line is not {title!r}")
    header = "| " + " | ".join(CENTRE_COLUMNS) + " |"
    starts = [number for number, line in enumerate(lines) if line.strip() == header]
    if not starts:
        raise CheckError(f"{path}: no table with the columns {header}")
    if len(starts) > 1:
        raise CheckError(f"{path}: {len(starts)} tables with the columns {header}, not one")
    start = starts[0]
    if start + 1 >= len(lines) or lines[start + 1].replace(" ", "") != "|" + "---|" * len(CENTRE_COLUMNS):
        raise CheckError(f"{path}: line {start + 2} does not rule off the table header")

    # the table ends the report, so every later line is one of its rows
    rows = {}
    for number, line in enumerate(lines[start + 2:], start + 3):
        if not line.strip():
            continue
        row = parse_centre_row(line.strip(), number, f"{path} line {number}")
        if row.cell != CELL:
            continue
        if row.key in rows:
            raise CheckError(f"{path} line {number}: {row.describe()} is also on line {rows[row.key].line}")
        rows[row.key] = row
    return rows


def judge_centre_rows(rows, corner, grids, path):
    """Failures of one corner's written constraint tables against their centre report rows, and how many
    rows were judged."""
    failures = []
    for (constraint, table), grid in sorted(grids.items()):
        row = rows.get((constraint, table, corner))
        where = f"{path}: {CELL} {constraint} {table} at {corner}"
        if row is None:
            failures.append(f"{where}: no row for this written table")
            continue
        written = " x ".join(str(size) for size in grid)
        if row.grid != grid:
            failures.append(f"{where} (line {row.line}): grid {row.grid_text()}, the written table is {written}")
        if row.missed:
            failures.append(f"{where} (line {row.line}): {MISSED}, but the corner's library still has the cell")
        elif not row.within():
            failures.append(f"{where} (line {row.line}): worst centre {row.ps:+.2f} ps ({row.percent:+.2f}%) "
                            f"misses {100 * CENTRE_SHARE:g}% or {1000 * CENTRE_FLOOR:g} ps")
    return failures, sum((constraint, table, corner) in rows for constraint, table in grids)


def missed_rows(rows, corner):
    return [row for row in rows.values() if row.corner == corner and row.missed]


@dataclass
class CentreCheck:
    """The centre report of one library as this check read it."""
    lib: str
    path: Path
    read: bool = False
    judged: int = 0
    left_out: list = field(default_factory=list)    # (corner, CentreRow MISSED there)


# STIMULUS

@dataclass(frozen=True)
class Edge:
    source: str             # ck, dt or rs
    at: float               # s, threshold crossing, the capturing clock edge at 0
    rises: bool
    ramp: float             # s, full swing
    threshold: float        # share of VDD crossed at `at`

    @property
    def begin(self):
        return self.at - self.ramp * (self.threshold if self.rises else 1 - self.threshold)

    @property
    def end(self):
        return self.begin + self.ramp

    def share(self, moment):
        progress = min(1.0, max(0.0, (moment - self.begin) / self.ramp))
        return progress if self.rises else 1 - progress


def swing(edges, start, moment):
    """Share of VDD of one source: a ramp, or a pulse whose second ramp clips the first where they meet."""
    if not edges:
        return float(start)
    shares = [edge.share(moment) for edge in edges]
    if len(edges) == 1:
        return shares[0]
    return min(shares) if edges[0].rises else max(shares)


@dataclass(frozen=True)
class Run:
    edges: tuple            # Edge
    held: tuple             # (source, level) of the sources that do not move
    bit: int                # Q when the edges begin, written by the history; the other bit at t=0
    trigger: tuple          # (source, rises) of the capturing edge
    rises: bool             # Q edge a passing step makes; removal watches for the rise it must not make
    history: tuple = ()     # Edge, whole ramps before the edges that bring every source to its start level

    def moving(self, source):
        return sorted((edge for edge in self.edges if edge.source == source), key=lambda edge: edge.at)

    def start_level(self, source):
        moving = self.moving(source)
        if moving:
            return 0 if moving[0].rises else 1
        return dict(self.held)[source]

    def rest_level(self, source):
        """Level at t=0: before the source's first edge of the history, else its start level."""
        earlier = sorted((edge for edge in self.history if edge.source == source), key=lambda edge: edge.at)
        if earlier:
            return 0 if earlier[0].rises else 1
        return self.start_level(source)

    @property
    def shift(self):
        return LEAD - min(edge.begin for edge in self.history + self.edges)

    @property
    def begin(self):
        """Time at which the first edge after the history begins."""
        return min(edge.begin for edge in self.edges) + self.shift

    @property
    def last(self):
        return max(edge.at for edge in self.edges) + self.shift

    @property
    def stop(self):
        return max(edge.end for edge in self.edges) + self.shift + TAIL

    def points(self, source, vdd):
        edges = self.moving(source)
        start = self.start_level(source)
        earlier = sorted((edge for edge in self.history if edge.source == source), key=lambda edge: edge.at)
        if not edges and not earlier:
            return f"0 {vdd * start:.6g} 1 {vdd * start:.6g}"
        # t = 0 at the rest level, then each edge of the history as a whole ramp
        values = [0.0, vdd * self.rest_level(source)]
        for edge in earlier:
            values += [edge.begin + self.shift, vdd * (0 if edge.rises else 1),
                       edge.end + self.shift, vdd * (1 if edge.rises else 0)]
        if values[-1] != vdd * start:
            raise ValueError(f"source {source}: the history ends at {values[-1]} V, not at its start level")
        moments = set()
        for edge in edges:
            moments.update((edge.begin + self.shift, edge.end + self.shift))
        if len(edges) == 2:
            first, second = edges
            meeting = (1 + first.begin / first.ramp + second.begin / second.ramp) / (1 / first.ramp + 1 / second.ramp)
            if second.begin < meeting < first.end:
                moments.add(meeting + self.shift)
        for moment in sorted(moments):
            values += [moment, vdd * swing(edges, start, moment - self.shift)]
        return " ".join(f"{value:.10g}" for value in values)


def make_run(edges, levels, bit, trigger, rises, ramps, thresholds):
    """A run of these edges after a history that writes the bit as clocked operation does (see
    `clocked_history`); ramps are the related and constrained pins' full swings."""
    moving = {edge.source for edge in edges}
    for source in moving:
        pair = [edge for edge in edges if edge.source == source]
        if len(pair) > 2 or (len(pair) == 2 and pair[0].rises == pair[1].rises):
            raise ValueError(f"source {source}: edges {pair} are neither a ramp nor a pulse")
    held = tuple(sorted((SOURCES[pin], level) for pin, level in levels.items() if SOURCES[pin] not in moving))
    run = Run(tuple(edges), held, bit, (SOURCES[trigger[0]], trigger[1]), rises)
    return Run(run.edges, held, bit, run.trigger, rises, clocked_history(run, *ramps, thresholds))


def clocked_history(run, related, constrained, thresholds):
    """Whole ramps that take the flop from rest (CLK low, D at the bit, RESET_B high, Q at the other bit)
    to the run's start levels: a CLK rise that writes the bit, CLK's fall unless the run starts it high,
    then D's and RESET_B's edges to their start levels. CLK swings in the related pin's ramp, the others
    in the constrained pin's; the clock stays high QUIET, and each edge begins QUIET after the one before
    ends, the run's first edge too."""
    wanted = [("ck", True, related)]
    if run.start_level("ck") == 0:
        wanted.append(("ck", False, related))
    if run.start_level("dt") != run.bit:
        wanted.append(("dt", run.start_level("dt") == 1, constrained))
    if run.start_level("rs") != 1:
        wanted.append(("rs", run.start_level("rs") == 1, constrained))
    end = min(edge.begin for edge in run.edges) - QUIET
    found = []
    for source, rises, ramp in reversed(wanted):
        threshold = thresholds.input_rise if rises else thresholds.input_fall
        begin = end - ramp
        found.append(Edge(source, begin + ramp * (threshold if rises else 1 - threshold), rises, ramp, threshold))
        end = begin - QUIET
    return tuple(reversed(found))


def side_states(point):
    if point.timing_type == "min_pulse_width" and point.pin == CLOCK:
        return [{DATA: data} for data in (0, 1)]
    if point.timing_type == "min_pulse_width" and point.pin == CLEAR:
        return [{CLOCK: clock, DATA: data} for clock in (0, 1) for data in (0, 1)]
    return [{}]


def stimulus(point, state, offset, thresholds):
    """The run of one side state at an offset (s), or its reference where offset is None."""
    related = thresholds.ramp(point.slews[0] * 1e-9)
    constrained = thresholds.ramp(point.slews[1] * 1e-9)

    def edge(pin, at, rises, ramp):
        return Edge(SOURCES[pin], at, rises, ramp, thresholds.input_rise if rises else thresholds.input_fall)

    clock = edge(CLOCK, 0.0, True, related)
    ramps = (related, constrained)
    rises = point.table == "rise_constraint"
    kind = point.timing_type
    if kind == "setup_rising":
        moved = [] if offset is None else [edge(DATA, -offset, rises, constrained)]
        return make_run([clock] + moved, {DATA: int(rises), CLEAR: 1}, 1 - rises, (CLOCK, True), rises, ramps,
                        thresholds)
    if kind == "hold_rising":
        captured = 0 if rises else 1
        moved = [] if offset is None else [edge(DATA, offset, rises, constrained)]
        return make_run([clock] + moved, {DATA: captured, CLEAR: 1}, 1 - captured, (CLOCK, True), bool(captured),
                        ramps, thresholds)
    if kind in ("recovery_rising", "removal_rising"):
        # removal is timed by recovery's reference, RESET_B high throughout
        sign = -1 if kind == "recovery_rising" else 1
        moved = [] if offset is None else [edge(CLEAR, sign * offset, True, constrained)]
        return make_run([clock] + moved, {DATA: 1, CLEAR: 1}, 0, (CLOCK, True), True, ramps, thresholds)
    if kind == "min_pulse_width" and point.pin == CLOCK:
        levels = {DATA: state[DATA], CLEAR: 1}
        if rises:
            moved = [] if offset is None else [edge(CLOCK, offset, False, related)]
            return make_run([clock] + moved, levels, 1 - state[DATA], (CLOCK, True), bool(state[DATA]), ramps,
                            thresholds)
        width = LONG_LOW + related if offset is None else offset
        return make_run([edge(CLOCK, -width, False, related), clock], levels, 1 - state[DATA], (CLOCK, True),
                        bool(state[DATA]), ramps, thresholds)
    if kind == "min_pulse_width" and point.pin == CLEAR:
        asserted = edge(CLEAR, 0.0, False, related)
        moved = [] if offset is None else [edge(CLEAR, offset, True, related)]
        return make_run([asserted] + moved, dict(state), 1, (CLEAR, False), False, ramps, thresholds)
    raise ValueError(f"{point.name}: no stimulus")


@dataclass(frozen=True)
class Case:
    point: Point
    state: tuple            # (pin, level) of the side state
    reference: Run
    at_value: Run
    short: Run

    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.state)


def cases(points, thresholds):
    found = []
    for point in points:
        for state in side_states(point):
            found.append(Case(point, tuple(state.items()), stimulus(point, state, None, thresholds),
                              stimulus(point, state, point.upper * 1e-9, thresholds),
                              stimulus(point, state, point.short * 1e-9, thresholds)))
    return found


@dataclass(frozen=True)
class Watch:
    trigger_level: float    # V
    trigger_rises: bool
    output_level: float     # V
    output_rises: bool


def watch(run, thresholds, vdd):
    _source, rises = run.trigger
    trigger = thresholds.input_rise if rises else thresholds.input_fall
    output = thresholds.output_rise if run.rises else thresholds.output_fall
    return Watch(trigger * vdd, rises, output * vdd, run.rises)


# DECK

def deck_name(bit):
    return f"q{bit}"


def corner_lines(index, level, load):
    # one alterparam a line, because ngspice ignores any further assignment on it
    values = {"vdd": level.vdd, **level.params()}
    lines = [f"* CORNER {level.name}"] + [f"alterparam {name}={value}" for name, value in values.items()]
    lines += ["reset", f"alter cl = {load * 1e-12:.6e}",
              "save " + " ".join(VECTORS + [f"v(p{name})" for name in PARAMS]), "op"]
    for name in PARAMS:
        tag = f"c{index}_{name}"
        lines += [f"let {tag} = mean(v(p{name}))", f"echo \"@@ {tag} = $&{tag}\""]
    lines += [f"let c{index}_load = @cl[capacitance]", f"echo \"@@ c{index}_load = $&c{index}_load\""]
    return lines + ["destroy all"]


def run_lines(tag, run, vdd, data):
    lines = [f"alter @v{source}[pwl] = [ {run.points(source, vdd)} ]" for source in ("ck", "dt", "rs")]
    lines += [f"tran {STEP / 10:.3e} {run.stop:.10g} 0 {STEP:.3e}",
              f"wrdata {data} {' '.join(VECTORS)}",
              f"let {tag}_rows = length(time)",
              f"echo \"@@ {tag}_rows = $&{tag}_rows\"",
              "destroy all"]
    return lines


def cell_nodes(cell):
    mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb", OUTPUT: "q", **SOURCES}
    unknown = [port for port in cell.ports if port not in mapping]
    if unknown:
        raise CheckError(f"{cell.name}: ports {', '.join(unknown)} have no connection")
    return " ".join(mapping[port] for port in cell.ports)


@dataclass
class Deck:
    name: str
    text: str
    tags: dict              # (level index, Run) -> tag
    levels: list            # (level index, level)


def decks(cell, plan):
    """One deck for each stored bit, each running every corner in turn. Q starts at the other bit,
    which the history's clock edge then overwrites.

    plan holds (level, load, runs) per corner.
    """
    variants = sorted({run.bit for _level, _load, runs in plan for run in runs})
    found = []
    for bit in variants:
        name = deck_name(bit)
        lines, tags, levels = [], {}, []
        for index, (level, load, runs) in enumerate(plan):
            chosen = [run for run in runs if run.bit == bit]
            if not chosen:
                continue
            levels.append((index, level))
            lines += corner_lines(index, level, load)
            for number, run in enumerate(chosen):
                tag = f"c{index}_{number}"
                tags[(index, run)] = tag
                lines += [f"* {tag}"] + run_lines(tag, run, level.vdd, f"{name}_{tag}.data")
        first_index, first = levels[0]
        text = spice.render("constraint_check.sp", cell=cell.name, bit=bit, other=1 - bit,
                            models=cell_models(), aged=netlists.AGED_MODELS,
                            netlist=netlists.netlist_path(cell.lib, cell.name), vdd=first.vdd, **first.params(),
                            nodes=cell_nodes(cell), load=f"{plan[first_index][1] * 1e-12:.6e}",
                            initial=flop.initial_lines(cell, 1 - bit, 1 - bit, False)[0], runs="\n".join(lines))
        found.append(Deck(name, text, tags, levels))
    return found


# WAVEFORMS

def read_waveform(path, rows):
    """Time and the saved vectors of one wrdata file, which must hold the rows the run printed."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"waveform file missing: {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["time"] + VECTORS:
        raise CheckError(f"{path}: columns are not time {' '.join(VECTORS)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise CheckError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape != (rows, len(VECTORS) + 1):
        raise CheckError(f"{path}: {table.shape} values, the run printed {rows} rows of {len(VECTORS) + 1}")
    if not np.all(np.isfinite(table)):
        raise CheckError(f"{path}: waveform is not finite")
    times = table[:, 0]
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise CheckError(f"{path}: time is not increasing")
    return times, {name: table[:, column] for column, name in enumerate(VECTORS, 1)}


def run_deck(deck, folder):
    """A deck's printed lines, or the error that stopped it."""
    try:
        return spice.run(deck.text, folder, deck.name)
    except (spice.MeasureError, OSError) as error:
        return error


def simulate(cell, plan, folder):
    """Waveforms of every run, by (level index, run)."""
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice not found on the PATH")
    folder = Path(folder)
    found = decks(cell, plan)
    # one deck a core, each in its own run folder
    with ThreadPoolExecutor(max_workers=max(1, min(len(found), len(os.sched_getaffinity(0))))) as pool:
        logs = list(pool.map(lambda deck: run_deck(deck, folder / deck.name), found))
    waves = {}
    for deck, log in zip(found, logs):
        expected = [f"c{index}_{name}" for index, _level in deck.levels for name in PARAMS + ("load",)]
        expected += [f"{tag}_rows" for tag in deck.tags.values()]
        try:
            if isinstance(log, Exception):
                raise log
            printed = spice.parse(log, expected, prefix="@@ ")
        except (spice.MeasureError, OSError) as error:
            raise CheckError(f"deck {deck.name}: {error}") from None
        for index, level in deck.levels:
            wanted = {"vdd": level.vdd, **level.params()}
            for name, value in wanted.items():
                if abs(printed[f"c{index}_{name}"] - value) > 1e-9:
                    raise CheckError(f"deck {deck.name}: corner {level.name} ran with {name} = "
                                     f"{printed[f'c{index}_{name}']}, not {value}")
            load = plan[index][1] * 1e-12
            if abs(printed[f"c{index}_load"] - load) > 1e-6 * load:
                raise CheckError(f"deck {deck.name}: corner {level.name} ran with a load of "
                                 f"{printed[f'c{index}_load']} F, not {load:.6e}")
        for key, tag in deck.tags.items():
            rows = printed[f"{tag}_rows"]
            if rows != int(rows):
                raise CheckError(f"deck {deck.name}: {tag} printed {rows} rows")
            times, vectors = read_waveform(folder / deck.name / f"{deck.name}_{tag}.data", int(rows))
            stop = key[1].stop
            if times[-1] < stop - 1e-15:
                raise CheckError(f"deck {deck.name}: {tag} ends at {times[-1] * 1e9:.4f} ns, not {stop * 1e9:.4f} ns")
            waves[key] = times, vectors
    return waves


# ONE LIBRARY

def labelled(label, outcome):
    return f"{label}: {outcome.describe()}" if label else outcome.describe()


@dataclass
class Result:
    point: Point
    at_value: list          # (state label, Outcome)
    short: list

    def passes(self):
        return table_passes([outcome for _label, outcome in self.at_value],
                            [outcome for _label, outcome in self.short])

    def worst_push_out(self):
        found = [outcome.push_out for _label, outcome in self.at_value if outcome.push_out is not None]
        return max(found) if found else None

    def value_text(self):
        failed = [labelled(label, outcome) for label, outcome in self.at_value if not outcome.passed]
        return "pass" if not failed else "fail (" + "; ".join(failed) + ")"

    def short_text(self):
        failed = [labelled(label, outcome) for label, outcome in self.short if not outcome.passed]
        return "fails (" + "; ".join(failed) + ")" if failed else "passes"

    def push_out_text(self):
        outcomes = [outcome for _label, outcome in self.at_value]
        if outcomes[0].removal:
            return f"Q peak {max(outcome.level for outcome in outcomes):.3f} V"
        if any(outcome.delay is None for outcome in outcomes):
            return "no Q edge"
        return f"{100 * self.worst_push_out():+.1f}%"

    def point_text(self):
        slews = self.point.slews if self.point.timing_type != "min_pulse_width" else self.point.slews[:1]
        return "(" + ", ".join(f"{slew:g}" for slew in slews) + ")"

    def line(self):
        verdict = "pass" if self.passes() else "FAIL"
        if self.point.centre:
            return (f"{self.point.where()} {self.point_text()} ns: Liberty {self.point.value:.4f} ns, tol "
                    f"{1000 * self.point.tolerance:.2f} ps, at V+tol {self.value_text()}, at V-tol "
                    f"{self.short_text()}: {verdict}")
        return (f"{self.point.where()} {self.point_text()} ns: written {self.point.value:.4f} ns, "
                f"at the value {self.value_text()}, 10% short {self.short_text()}, worst push-out "
                f"{self.push_out_text()}: {verdict}")


def judge(case, waves, index, thresholds, vdd):
    """Outcomes of one side state at the written value and 10% short of it, or at V + tol and V - tol."""
    where = case.point.where() + (f" state {case.label()}" if case.state else "")
    runs = {"reference": case.reference, "value": case.at_value, "short": case.short}
    for kind, run in runs.items():
        times, vectors = waves[(index, run)]
        check_start(times, vectors["v(q)"], run.bit, run.begin, vdd, f"{where} {kind}")

    times, vectors = waves[(index, case.reference)]
    seen = watch(case.reference, thresholds, vdd)
    delay = reference_delay(times, vectors[f"v({case.reference.trigger[0]})"], vectors["v(q)"], seen, where,
                            case.reference.begin)
    outcomes = []
    for kind in ("value", "short"):
        run = runs[kind]
        times, vectors = waves[(index, run)]
        seen = watch(run, thresholds, vdd)
        strobe = run.last + STROBE_DELAYS * delay
        if case.point.timing_type == "removal_rising":
            outcomes.append(removal_outcome(times, vectors["v(q)"], seen, strobe, f"{where} {kind}", run.begin))
        else:
            outcomes.append(step_outcome(times, vectors[f"v({run.trigger[0]})"], vectors["v(q)"], seen, strobe,
                                         delay, f"{where} {kind}", run.begin))
    return outcomes


def check_library(lib_name, levels, paths, folder, centres, tables=TABLES):
    """Results, failures and the centre report's check of every corner of one library; paths gives each
    corner's written library, centres the refinement's centre report."""
    report = CentreCheck(lib_name, Path(centres))
    try:
        cell = cells.load_cell(lib_name, CELL)
        thresholds = Thresholds.of(lib_name)
    except (KeyError, ValueError, OSError, NotImplementedError) as error:
        return [], [f"{lib_name}: {CELL} not loaded from the kit ({error})"], report
    flop_pins = (cell.flop.clock, cell.flop.data, cell.flop.clear_pin, cell.stored) if cell.flop else None
    if flop_pins != (CLOCK, DATA, CLEAR, OUTPUT):
        return [], [f"{lib_name}: {cell.name} is not a flop with pins {CLOCK}, {DATA}, {CLEAR} and {OUTPUT}"], \
            report

    failures, plan, found = [], [], []
    try:
        rows = read_centre_report(report.path, lib_name)
        report.read = True
    except CheckError as error:
        rows = None
        failures.append(f"{lib_name}: {error}")

    for level in levels:
        path = Path(paths[level.name])
        try:
            written = open_library(path, lib_name, level.name, thresholds)
            if written is None:
                # a cell is left out of a corner only for a centre that missed there
                missed = missed_rows(rows or {}, level.name)
                if not missed:
                    reason = "the centre report was not read" if rows is None else \
                        f"{report.path} has no {MISSED} row for it at this corner"
                    raise CheckError(f"{path}: cell {cell.name} missing, and {reason}")
                report.left_out.append((level.name, missed[0]))
                continue
            where = f"{path}: {cell.name}"
            if rows is not None:
                missed, judged = judge_centre_rows(rows, level.name, written_grids(written, where), report.path)
                failures += [f"{lib_name} {level.name}: {failure}" for failure in missed]
                report.judged += judged
            load, points = read_cell(written, where, lib_name, level.name, tables)
        except CheckError as error:
            failures.append(f"{lib_name} {level.name}: {error}")
            continue
        corner_cases = cases(points, thresholds)
        runs = list(dict.fromkeys(run for case in corner_cases
                                  for run in (case.reference, case.at_value, case.short)))
        plan.append((level, load, runs))
        found.append(corner_cases)
    if not plan:
        return [], failures, report

    try:
        waves = simulate(cell, plan, folder)
    except CheckError as error:
        return [], failures + [f"{lib_name}: {error}"], report

    results = []
    for index, ((level, _load, _runs), corner_cases) in enumerate(zip(plan, found)):
        try:
            corner_results = {}
            for case in corner_cases:
                at_value, short = judge(case, waves, index, thresholds, level.vdd)
                result = corner_results.setdefault(case.point, Result(case.point, [], []))
                result.at_value.append((case.label(), at_value))
                result.short.append((case.label(), short))
        except CheckError as error:
            failures.append(f"{lib_name} {level.name}: {error}")
            continue
        results += corner_results.values()
    return results, failures, report


# REPORT

def shown(path):
    path = Path(path)
    return str(path.relative_to(kit.ROOT)) if path.is_relative_to(kit.ROOT) else str(path)


def centre_lines(centres):
    lines = []
    for report in centres:
        if not report.read:
            lines.append(f"- {report.lib}: {shown(report.path)} was not read.")
            continue
        lines.append(f"- {report.lib}: {shown(report.path)}, {report.judged} rows judged against the written "
                     "tables.")
        lines += [f"- {report.lib} {corner}: {CELL} left out, not simulated, as line {row.line} of the report says "
                  f"{row.constraint} {row.table} missed there." for corner, row in report.left_out]
    return lines


def write_report(results, failures, path, command, seconds, centres=()):
    verdict = "pass" if results and not failures and all(result.passes() for result in results) else "fail"
    share, floor = f"{100 * CENTRE_SHARE:g}%", f"{1000 * CENTRE_FLOOR:g} ps"
    lines = ["# Constraint check", "",
             f"Written by `{command}` in {seconds:.0f} s.", "",
             f"We check the written constraints of {CELL} with ngspice runs of our own, which share no stimulus, "
             "search or classification code with the characteriser. Each table is read at its middle grid "
             "point (index n // 2 of an axis of n points) and at the centre of the grid cell just below it "
             "(the midpoints of the intervals from index n // 2 - 1 to n // 2). The flop is run in every side "
             "state at the middle point's written value and 10% short of it (value - 0.1 x |value|), and at "
             "the centre about Liberty's value there. Every run is judged in numpy from its waveform.", "",
             "- Inputs are straight ramps, and offsets are taken between their input threshold points. A pulse "
             "narrower than its ramp is a runt, whose two ramps are clipped where they meet.",
             f"- {OUTPUT} carries the first load index of the {CLOCK} to {OUTPUT} tables, and the stored bit "
             "at t=0 is set by an initial condition.",
             f"- A step passes when {OUTPUT} is past its threshold towards the new level at the strobe, "
             f"{STROBE_DELAYS} reference delays after the last edge, and its delay from the capturing edge is "
             f"at most {100 * PUSH_OUT:g}% longer than the reference run's.",
             f"- Removal passes while {OUTPUT} stays below its threshold up to the strobe.",
             "- A table passes when every state passes at the written value and at least one fails 10% short "
             "of it.",
             "- At a centre, V is Liberty's linear interpolation of the written table (bilinear for two axes) "
             f"and tol is the larger of {share} of |V| and {floor}. The centre passes when every state passes "
             "at V + tol and at least one fails at V - tol, so the true constraint there lies within tol of V.",
             "",
             "The point gives the slews of the related and the constrained pin. The worst push-out is the "
             "largest delay increase over the reference at the written value.", "",
             "## Middle grid points", "",
             "| library | corner | table | point (ns) | written (ns) | at value | 10% short | worst push-out |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        point = result.point
        if point.centre:
            continue
        lines.append(f"| {point.lib} | {point.corner} | {point.name} | {result.point_text()} | {point.value:.4f} "
                     f"| {result.value_text()} | {result.short_text()} | {result.push_out_text()} |")
    lines += ["", "## Grid-cell centres", "",
              "| library | corner | table | point (ns) | Liberty's value (ns) | tol (ps) | at V+tol | at V-tol "
              "| verdict |",
              "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        point = result.point
        if not point.centre:
            continue
        lines.append(f"| {point.lib} | {point.corner} | {point.name} | {result.point_text()} | {point.value:.4f} "
                     f"| {1000 * point.tolerance:.2f} | {result.value_text()} | {result.short_text()} "
                     f"| {'pass' if result.passes() else 'FAIL'} |")
    lines += ["", "## Centre report", "",
              f"We read the refinement's centre report of each library. Every constraint table of {CELL} written "
              f"at a corner needs its row there, with a worst centre within {share} or {floor}, that status, and "
              "the written table's grid. A corner whose library leaves the cell out needs a row that missed "
              "there, and is not simulated.", ""]
    lines += centre_lines(centres) or ["- No report was read."]
    lines += ["", f"Result: {verdict}."]
    if failures:
        lines += ["", "These failed or could not be checked:", ""]
        lines += [f"- {failure}" for failure in failures]
    lines += ["", "## Not checked", "",
              "We simulate only the middle grid point and one grid-cell centre of each table. The other grid "
              "points and centres are measured by the characteriser's refinement and reported in "
              "reports/constraint_centres_LIB.md, which this check reads but does not simulate again."]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# COMMAND

def main(argv=None, prog=COMMAND):
    parser = argparse.ArgumentParser(prog=prog, description=f"check the written constraints of {CELL} "
                                     "against separate simulations at the written value and 10% short of it, "
                                     "and at one grid-cell centre a table about Liberty's value there")
    parser.add_argument("--lib", action="append", required=True, choices=list(kit.LIBRARIES))
    parser.add_argument("--report", type=Path)
    arguments = parser.parse_args(argv)
    command = " ".join([prog] + list(argv if argv is not None else sys.argv[1:]))
    start = time.monotonic()

    results, failures, centres = [], [], []
    for lib_name in dict.fromkeys(arguments.lib):
        try:
            levels = corners.fixed(lib_name)
        except (OSError, ValueError) as error:
            failures.append(f"{lib_name}: {error}")
            continue
        paths = {level.name: assemble.built_path(lib_name, level.name) for level in levels}
        found, missed, report = check_library(lib_name, levels, paths, RUNS / f"constraint_check_{lib_name}",
                                              centre_path(lib_name))
        for result in found:
            print(result.line())
        for corner, row in report.left_out:
            print(f"{lib_name} {corner}: {CELL} left out and not simulated, as {report.path} line {row.line} "
                  f"has {row.constraint} {row.table} missed there")
        for failure in missed:
            print(f"constraintcheck: FAIL, {failure}", file=sys.stderr)
        results += found
        failures += missed
        centres.append(report)

    if arguments.report:
        write_report(results, failures, arguments.report, command, time.monotonic() - start, centres)
    failed = [result for result in results if not result.passes()]
    if failures or failed or not results:
        print(f"constraintcheck: FAIL, {len(failed)} of {len(results)} points failed, "
              f"{len(failures)} other failures", file=sys.stderr)
        return 1
    middles = sum(not result.point.centre for result in results)
    print(f"constraintcheck: pass, {middles} middle points and {len(results) - middles} centres, "
          f"{sum(report.judged for report in centres)} centre report rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
