from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
REFINE_PCT = 2.5
REFINE_NS = 0.001
FINAL_PCT = 5.0
FINAL_NS = 0.002
MAX_POINTS = 13


# INPUT CHECKS

def _index(values, name):
    index = np.asarray(values, dtype=float)
    if index.ndim != 1 or index.size < 2:
        raise ValueError(f"{name} needs at least two points in one row, got shape {index.shape}")
    if not np.all(np.isfinite(index)):
        raise ValueError(f"{name} holds a value that is not finite: {index.tolist()}")
    if np.any(np.diff(index) <= 0):
        raise ValueError(f"{name} is not strictly increasing: {index.tolist()}")
    return index


def _table(values, shape, name):
    table = np.asarray(values, dtype=float)
    if table.shape != shape:
        raise ValueError(f"{name} has shape {table.shape}, expected {shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{name} holds NaN or infinity")
    return table


# INTERPOLATION

def bilinear(index_1, index_2, table, x, y):
    """Liberty lookup at slew x (ns) and load y (pF), linear in each axis between neighbouring points."""
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    table = _table(table, (index_1.size, index_2.size), "table")
    i, t = _locate(index_1, x, "slew")
    j, u = _locate(index_2, y, "load")

    low = table[i, j] + t * (table[i + 1, j] - table[i, j])
    high = table[i, j + 1] + t * (table[i + 1, j + 1] - table[i, j + 1])
    return float(low + u * (high - low))


def interval(index, value, name="value"):
    """Interval of an axis that holds a value, the last one for its end; outside the axis is an error."""
    index = np.asarray(index, dtype=float)
    if not index[0] <= value <= index[-1]:
        raise ValueError(f"{name} {value} lies outside the grid ({index[0]} to {index[-1]}), "
                         "and tables are never extrapolated")
    return min(int(np.searchsorted(index, value, side="right")) - 1, index.size - 2)


def _locate(index, value, name):
    found = interval(index, value, name)
    fraction = (value - index[found]) / (index[found + 1] - index[found])
    return found, fraction


def centres(index):
    """Arithmetic midpoints of consecutive index points."""
    index = _index(index, "index")
    return (index[:-1] + index[1:]) / 2


# CENTRE ERRORS

@dataclass(frozen=True, eq=False)
class CentreErrors:
    """One table's errors at every grid-cell centre, each array of shape (n1 - 1, n2 - 1)."""
    slews: np.ndarray          # ns, centres of index_1
    loads: np.ndarray          # pF, centres of index_2
    interpolated: np.ndarray   # ns
    measured: np.ndarray       # ns
    error: np.ndarray          # interpolated - measured, ns
    relative: np.ndarray       # error / |measured|
    table: str = ""
    corner: str = ""


@dataclass(frozen=True)
class Centre:
    table: str
    corner: str
    i: int                 # slew interval
    j: int                 # load interval
    point: tuple           # slew ns, load pF
    interpolated: float
    measured: float
    error: float           # ns
    relative: float
    ratio: float           # |error| over the bound it was judged against

    @property
    def percent(self):
        return 100 * self.relative

    @property
    def ps(self):
        return 1000 * self.error

    def describe(self):
        slew, load = self.point
        return (f"{self.table} at {self.corner}, slew {slew:g} ns, load {load:g} pF: "
                f"{self.percent:+.2f}% ({self.ps:+.3f} ps)")


def centre_errors(index_1, index_2, grid_table, centre_table, table="", corner=""):
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    label = f"{corner} {table}".strip() or "table"
    grid = _table(grid_table, (index_1.size, index_2.size), f"{label} grid")
    measured = _table(centre_table, (index_1.size - 1, index_2.size - 1), f"{label} centres")

    # bilinear value at a cell centre
    interpolated = (grid[:-1, :-1] + grid[1:, :-1] + grid[:-1, 1:] + grid[1:, 1:]) / 4

    error = interpolated - measured
    scale = np.abs(measured)

    # a zero measured value gives an infinite relative error unless the error is zero too
    unbounded = np.copysign(np.where(error == 0, 0.0, np.inf), error)
    relative = np.divide(error, scale, out=unbounded, where=scale > 0)
    return CentreErrors(centres(index_1), centres(index_2), interpolated, measured, error, relative,
                        table, corner)


def _bound(errors, pct, abs_ns):
    return np.maximum(pct / 100 * np.abs(errors.measured), abs_ns)


def ratios(errors, pct, abs_ns):
    """|error| over the allowed bound at every centre, above 1 being a miss."""
    return np.abs(errors.error) / _bound(errors, pct, abs_ns)


def misses(errors, pct, abs_ns):
    """True where |error| exceeds the larger of pct percent of the measured value and abs_ns."""
    return np.abs(errors.error) > _bound(errors, pct, abs_ns)


def _centre(errors, i, j, ratio):
    return Centre(errors.table, errors.corner, int(i), int(j),
                  (float(errors.slews[i]), float(errors.loads[j])),
                  float(errors.interpolated[i, j]), float(errors.measured[i, j]),
                  float(errors.error[i, j]), float(errors.relative[i, j]), float(ratio))


def _severity(centre):
    return (centre.ratio, abs(centre.error))


def worst(errors, pct=REFINE_PCT, abs_ns=REFINE_NS):
    """Centre with the largest error-to-bound ratio, then the largest error in ns, then the first in row order."""
    ratio = ratios(errors, pct, abs_ns).ravel()
    size = np.abs(errors.error).ravel()
    first = np.lexsort((-size, -ratio))[0]
    i, j = np.unravel_index(first, errors.error.shape)
    return _centre(errors, i, j, ratio[first])


def _all_errors(index_1, index_2, tables_by_corner, centres_by_corner, names=TABLES):
    if not tables_by_corner:
        raise ValueError("no corners to check")
    if set(tables_by_corner) != set(centres_by_corner):
        raise ValueError(f"grid corners {sorted(tables_by_corner)} differ from centre corners "
                         f"{sorted(centres_by_corner)}")

    errors = []
    for corner, tables in tables_by_corner.items():
        measured = centres_by_corner[corner]
        if set(tables) != set(measured):
            raise ValueError(f"{corner}: grid tables {sorted(tables)} differ from centre tables {sorted(measured)}")
        unknown = set(tables) - set(names)
        if unknown or not tables:
            raise ValueError(f"{corner}: tables {sorted(tables)} must be some of {', '.join(names)}")
        for name in names:
            if name in tables:
                errors.append(centre_errors(index_1, index_2, tables[name], measured[name], name, corner))
    return errors


# REFINEMENT

class Refinement(NamedTuple):
    index_1: list          # ns, sorted
    index_2: list          # pF, sorted
    missed: list           # Centre at the refinement bound, worst first


class Check(NamedTuple):
    passed: bool
    worst: Centre          # judged against the final bound
    missed: dict           # corner -> worst Centre there, for each corner with a miss


def refine(index_1, index_2, tables_by_corner, centres_by_corner, max_points=MAX_POINTS, names=TABLES):
    """One refinement pass of an arc over all its tables and corners."""
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    errors = _all_errors(index_1, index_2, tables_by_corner, centres_by_corner, names)

    missed = []
    for each in errors:
        ratio = ratios(each, REFINE_PCT, REFINE_NS)
        for i, j in zip(*np.nonzero(misses(each, REFINE_PCT, REFINE_NS))):
            missed.append(_centre(each, i, j, ratio[i, j]))
    missed.sort(key=_severity, reverse=True)

    # intervals in the order of their worst centre
    slew_intervals = list(dict.fromkeys(centre.i for centre in missed))
    load_intervals = list(dict.fromkeys(centre.j for centre in missed))

    return Refinement(_split(index_1, slew_intervals, max_points),
                      _split(index_2, load_intervals, max_points), missed)


def _split(index, intervals, max_points):
    room = max(max_points - index.size, 0)
    midpoints = [(index[k] + index[k + 1]) / 2 for k in intervals[:room]]
    return sorted(float(point) for point in [*index, *midpoints])


def final_check(index_1, index_2, tables_by_corner, centres_by_corner, pct=FINAL_PCT, abs_ns=FINAL_NS,
                names=TABLES):
    """Pass or fail of an arc after its last pass, with its worst centre over all tables and corners."""
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    errors = _all_errors(index_1, index_2, tables_by_corner, centres_by_corner, names)

    missed = {}
    for each in errors:
        if misses(each, pct, abs_ns).any():
            found = worst(each, pct, abs_ns)
            if each.corner not in missed or _severity(found) > _severity(missed[each.corner]):
                missed[each.corner] = found
    worst_centre = max((worst(each, pct, abs_ns) for each in errors), key=_severity)
    return Check(not missed, worst_centre, missed)


# CONSTRAINT TABLES

# A pulse width has one axis; it is judged as a table of two equal columns over this second axis,
# whose centre errors are then those of the one axis, and whose own intervals are never split.
ONE_AXIS = (0.0, 1.0)


def _two_axes(index_2, tables_by_corner, centres_by_corner):
    if index_2 is not None:
        return index_2, tables_by_corner, centres_by_corner
    tables = {corner: {name: [[value, value] for value in _row(values, name)] for name, values in tables.items()}
              for corner, tables in tables_by_corner.items()}
    centres = {corner: {name: [[value] for value in _row(values, name)] for name, values in tables.items()}
               for corner, tables in centres_by_corner.items()}
    return list(ONE_AXIS), tables, centres


def _row(values, name):
    row = np.asarray(values, dtype=float)
    if row.ndim != 1:
        raise ValueError(f"{name} of a pulse width has shape {row.shape}, not one row")
    return row.tolist()


class ConstraintRefinement(NamedTuple):
    index_1: list          # ns, sorted, with every midpoint that a missed centre asks for
    index_2: list          # None for a pulse width
    missed: list           # Centre at the refinement bound, worst first
    room_1: int            # midpoints that each axis can still take
    room_2: int
    added_1: int           # midpoints asked for
    added_2: int

    @property
    def crowded(self):
        return self.added_1 > self.room_1 or self.added_2 > self.room_2


def refine_constraint(index_1, index_2, tables_by_corner, centres_by_corner, max_points=MAX_POINTS):
    """One refinement pass of a constraint group (its rise and fall tables at every corner) on its own
    axes: index_1 the related pin's slew, index_2 the constrained pin's, None for a pulse width. Each axis
    gets every midpoint that a missed centre asks for, with the room it has left; where it asks for more
    than its room, `choose_midpoints` keeps those whose own axis misses most once they are measured."""
    axis_2, tables, centres = _two_axes(index_2, tables_by_corner, centres_by_corner)
    every = 2 * max(len(index_1), len(axis_2))
    step = refine(index_1, axis_2, tables, centres, every, CONSTRAINT_TABLES)
    added_2 = 0 if index_2 is None else len(step.index_2) - len(axis_2)
    return ConstraintRefinement(step.index_1, None if index_2 is None else step.index_2, step.missed,
                                max(max_points - len(index_1), 0), max(max_points - len(axis_2), 0),
                                len(step.index_1) - len(index_1), added_2)


def choose_midpoints(old_index, wide_index, room, rows):
    """The midpoints of a crowded axis to keep: the `room` whose measured values lie furthest from the
    straight line between their neighbours, against the refinement bound, over every row across the other
    axis, table and corner. A centre's error is the sum of both axes' errors, so a centre that misses
    through the other axis alone would otherwise take room from an interval that needs it.

    rows: lists of values on wide_index. Returns the kept index, sorted."""
    old_index = _index(old_index, "old index")
    wide_index = _index(wide_index, "widened index")
    old = [bool(np.isclose(old_index, point, rtol=0, atol=1e-12).any()) for point in wide_index]
    if sum(old) != old_index.size:
        raise ValueError(f"widened index {wide_index.tolist()} lacks a point of {old_index.tolist()}")
    midpoints = [k for k, found in enumerate(old) if not found]
    if room >= len(midpoints):
        return wide_index.tolist()
    if not rows:
        raise ValueError("no rows to judge the midpoints on")

    scores = []
    for k in midpoints:
        if k == 0 or k == wide_index.size - 1:
            raise ValueError(f"midpoint {wide_index[k]} has no neighbour on one side")
        below, above = wide_index[k - 1], wide_index[k + 1]
        if not np.isclose(wide_index[k], (below + above) / 2, rtol=1e-7, atol=0):
            raise ValueError(f"{wide_index[k]} is not the midpoint of {below} and {above}")
        worst = (0.0, 0.0)
        for row in rows:
            values = _table(row, (wide_index.size,), "row")
            error = (values[k - 1] + values[k + 1]) / 2 - values[k]
            bound = max(REFINE_PCT / 100 * abs(values[k]), REFINE_NS)
            worst = max(worst, (abs(error) / bound, abs(error)))
        scores.append((worst, -k, k))

    chosen = {k for _score, _order, k in sorted(scores, reverse=True)[:room]}
    return [float(point) for k, point in enumerate(wide_index) if k not in midpoints or k in chosen]


def check_constraint(index_1, index_2, tables_by_corner, centres_by_corner, pct=FINAL_PCT, abs_ns=FINAL_NS):
    """Pass or fail of a constraint group after its last pass, with its worst centre."""
    axis_2, tables, centres = _two_axes(index_2, tables_by_corner, centres_by_corner)
    return final_check(index_1, axis_2, tables, centres, pct, abs_ns, CONSTRAINT_TABLES)


def constraint_errors(index_1, index_2, grid_table, centre_table, table="", corner=""):
    """Centre errors of one constraint table; a pulse width's arrays have shape (n - 1, 1)."""
    axis_2, tables, centres = _two_axes(index_2, {corner: {table or "t": grid_table}},
                                        {corner: {table or "t": centre_table}})
    return centre_errors(index_1, axis_2, tables[corner][table or "t"], centres[corner][table or "t"], table, corner)


def describe_constraint(centre, one_axis):
    """A constraint table's centre in words: the related pin's slew, and the constrained pin's."""
    related, constrained = centre.point
    where = f"slew {related:g} ns" if one_axis else f"slews {related:g} and {constrained:g} ns"
    return f"{centre.table} at {centre.corner}, {where}: {centre.percent:+.2f}% ({centre.ps:+.3f} ps)"
