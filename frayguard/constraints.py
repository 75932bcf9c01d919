import math
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .characterise import (LEAD, PARAM_NAMES, SETTLED, TMAX, Thresholds, cell_nodes, check_level, deck_values,
                           echo_params, level_header)
from .flop import initial_lines

PUSH_OUT = 0.10          # a step may be this much slower than the reference, clock (or clear) to output
RESOLUTION = 0.25e-3     # ns, the largest interval a search may end with (E3)
WIDENINGS = 3            # times a bracket about its own corner's first guess may double
PREDICTED_HALF = 0.004   # ns, least half-width of a bracket about a value predicted from measured neighbours
PREDICTED_WIDENINGS = 6  # times a predicted bracket may double
STROBE_DELAYS = 3        # strobe after the last stimulus edge, in reference delays
REFERENCE_SPAN = 3e-9    # run after the capturing edge of a reference transient
LONG_PULSE = 2e-9        # low phase of the clock before the reference edge of a low pulse, plus its ramp
HISTORY_GAP = 1e-9       # s, clock high and quiet time between the edges that write the stored bit, and after them
FRESH_HALF = 0.25        # ns, half-width of the fresh corner's bracket, plus a quarter of the ramps
AGED_HALF = 0.1          # ns, half-width around the fresh value, plus half its magnitude
SAVES = ["v(ck)", "v(dt)", "v(rs)", "v(q)"] + [f"v(p{name})" for name in PARAM_NAMES]

KINDS = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery",
         "removal_rising": "removal", "min_pulse_width": "pulse"}


class BracketError(RuntimeError):
    pass


# SEARCH

def step_limit(width, resolution):
    """Halvings that take an interval of this width (ns) to the resolution."""
    return max(0, math.ceil(math.log2(width / resolution) - 1e-12))


class Search:
    """Smallest passing value of one point, to an interval of at most `resolution` ns.

    Both ends of the bracket are run first. They must be a failing low end and a passing high end;
    otherwise the bracket doubles about the same centre, at most `widenings` times, and an end that
    has already been run is kept (both ends passing: the low end becomes the new high end). A pulse
    width never goes below its floor.

    Inside the bracket a step is a halving, or, where both ends carry a score (see `score`), a run at
    the score's linear zero, or a pair of runs `resolution` apart about it once the zero lies within
    `resolution` of an end: a pair that straddles the limit ends the search. An end that stays put
    through two such single runs has its score halved (Illinois). Where two steps leave more than
    half the interval they started from, the next step is a halving, so a search needs at most three
    steps for each halving its bracket needs, plus two, and fails after that. With `secant` False
    every step is a halving, a plain bisection.
    The value is the passing end of the last interval.
    """

    def __init__(self, centre, half, floor=None, resolution=RESOLUTION, widenings=WIDENINGS, secant=True):
        if half <= 0:
            raise ValueError(f"bracket half-width {half} is not positive")
        if resolution <= 0:
            raise ValueError(f"resolution {resolution} is not positive")
        self.centre, self.half, self.floor = centre, half, floor
        self.resolution, self.widenings, self.secant = resolution, widenings, secant
        self.widened = 0
        self.taken = 0
        self.limit = None
        self.low, self.high = self.ends()
        self.low_score = self.high_score = None
        self.phase = "ends"
        self.running = "both"
        self.probes = [self.low, self.high]
        self.halve_next = False
        self.last_moved = None
        self.probes_kind = "ends"
        self.widths = []
        self.history = []

    def ends(self):
        low = self.centre - self.half
        if self.floor is not None:
            low = max(self.floor, low)
        return low, self.centre + self.half

    def wanted(self):
        return list(self.probes) if self.phase != "done" else []

    @staticmethod
    def _outcome(item):
        if isinstance(item, tuple):
            passed, score = item
        else:
            passed, score = item, None
        return bool(passed), (None if score is None else float(score))

    def feed(self, results):
        offsets = self.wanted()
        if self.phase == "done":
            raise ValueError("search already done")
        if len(results) != len(offsets):
            raise ValueError(f"{len(results)} results for {len(offsets)} offsets")
        outcomes = [self._outcome(item) for item in results]
        self.history += [(offset, passed) for offset, (passed, _score) in zip(offsets, outcomes)]
        if self.phase == "ends":
            self._feed_ends(outcomes)
        else:
            self._feed_step(offsets, outcomes)
        if self.phase == "steps":
            self._plan()

    def _feed_ends(self, outcomes):
        # an end kept from the bracket before counts as run
        if self.running == "both":
            (low_passes, low_score), (high_passes, high_score) = outcomes
        elif self.running == "low":
            (low_passes, low_score), (high_passes, high_score) = outcomes[0], (True, self.high_score)
        else:
            (low_passes, low_score), (high_passes, high_score) = (False, self.low_score), outcomes[0]
        if not low_passes and high_passes:
            self.low_score, self.high_score = low_score, high_score
            self.phase = "steps"
            self.widths = [self.high - self.low]
            self.limit = 3 * step_limit(self.high - self.low, self.resolution) + 2
            return
        if self.widened == self.widenings:
            raise BracketError(f"bracket {self.low:.4g} to {self.high:.4g} ns does not straddle the limit "
                               f"(low end {'passes' if low_passes else 'fails'}, high end "
                               f"{'passes' if high_passes else 'fails'}) after {self.widenings} widenings")
        self.widened += 1
        self.half *= 2
        low, high = self.ends()
        if low_passes and high_passes:
            if low >= self.low:
                raise BracketError(f"the low end {self.low:.4g} ns passes at the floor of the bracket")
            self.high, self.high_score = self.low, low_score
            self.low, self.running, self.probes = low, "low", [low]
        elif not low_passes and not high_passes:
            self.low, self.low_score = self.high, high_score
            self.high, self.running, self.probes = high, "high", [high]
        else:
            self.low, self.high, self.running, self.probes = low, high, "both", [low, high]

    def _feed_step(self, offsets, outcomes):
        before = (self.low, self.high)
        ordered = sorted(zip(offsets, outcomes))
        for (low, (low_passes, _score)), (high, (high_passes, _other)) in zip(ordered, ordered[1:]):
            if low_passes and not high_passes:
                raise BracketError(f"a run at {high:.6g} ns fails above one that passes at {low:.6g} ns")
        for offset, (passed, score) in ordered:
            if passed:
                if offset < self.high:
                    self.high, self.high_score = offset, score
                break
            if offset > self.low:
                self.low, self.low_score = offset, score
        self.taken += 1
        moved = "high" if self.high != before[1] else "low"
        if len(offsets) == 1 and self.probes_kind == "interpolated" and self.last_moved == moved:
            if moved == "high":
                self.low_score /= 2
            else:
                self.high_score /= 2
        self.last_moved = moved if self.probes_kind == "interpolated" else None
        # two steps that leave more than half the interval are followed by a halving
        self.widths.append(self.high - self.low)
        self.halve_next = len(self.widths) >= 3 and self.widths[-1] > self.widths[-3] / 2 \
            and self.probes_kind != "halving"
        if self.taken > self.limit:
            raise BracketError(f"no interval of {self.resolution * 1e3:g} ps after {self.limit} steps "
                               f"({self.low:.6g} to {self.high:.6g} ns)")

    def _plan(self):
        width = self.high - self.low
        if width <= self.resolution * (1 + 1e-9):
            self.phase, self.probes = "done", []
            return
        scored = self.low_score is not None and self.high_score is not None and self.high_score >= 0 \
            and self.low_score < 0
        if not (self.secant and scored and not self.halve_next and width > 1.25 * self.resolution):
            self.probes, self.probes_kind = [(self.low + self.high) / 2], "halving"
            return
        # regula falsi; the score of an end that stays put through two such steps is halved (Illinois)
        zero = self.low + width * -self.low_score / (self.high_score - self.low_score)
        if min(zero - self.low, self.high - zero) > self.resolution and width > 4 * self.resolution:
            self.probes, self.probes_kind = [zero], "interpolated"
            return
        edge = self.resolution / 8
        first = min(max(zero - self.resolution / 2, self.low + edge), self.high - edge - self.resolution)
        self.probes, self.probes_kind = [first, first + self.resolution], "pair"

    @property
    def done(self):
        return self.phase == "done"

    @property
    def value(self):
        if not self.done:
            raise ValueError("search not finished")
        return self.high


# CLASSIFICATION

def classify(kind, measured, reference, vdd, threshold, rises, where):
    """Pass or fail of one step from the stored output at the strobe.

    Removal passes while the output stays low up to the strobe. Every other kind passes when
    the output has its new level at the strobe and the clock (or clear) to output delay is at
    most PUSH_OUT slower than the reference. A runt pulse whose capturing edge never crosses its
    threshold has no delay and fails.
    """
    if kind == "removal":
        return measured["pk"] < threshold * vdd
    if not arrived(measured, vdd, threshold, rises) or not measured["g"]:
        return False
    if not measured["r"]:
        raise spice.MeasureError(f"output at its new level at the strobe without crossing it: {where}")
    return measured["d"] <= (1 + PUSH_OUT) * reference


def score(kind, measured, reference, vdd, threshold, rises):
    """What a search may interpolate between two steps whose output arrives: the reciprocal of the
    push-out less that of its limit, 1/p - 1/PUSH_OUT for p = delay/reference - 1, which is positive
    where a step passes and negative where it fails, and near linear in the offset where the delay
    grows as the offset nears the point where the output no longer switches. None where the output
    never arrives, where it is not pushed out at all, or where the kind is judged by state."""
    if kind == "removal" or not (arrived(measured, vdd, threshold, rises) and measured["g"] and measured["r"]):
        return None
    push_out = measured["d"] / reference - 1
    if push_out <= 0:
        return None
    return 1 / push_out - 1 / PUSH_OUT


def arrived(measured, vdd, threshold, rises):
    """The output is past its threshold towards the new level at the strobe."""
    level = threshold * vdd
    return measured["s"] > level if rises else measured["s"] < level


# STIMULUS

@dataclass
class Edge:
    source: str          # ck, dt or rs
    middle: float        # time of the 50% point, s
    rises: bool
    ramp: float          # full swing time, s
    slew: float          # the table's slew, s


def source_points(edges, start_level, vdd, shift, past=(), rest=None):
    """PWL points of one source, with a corner every slew/20 on each ramp where that is under TMAX.

    past holds the source's edges of the history (see `history`), each a whole ramp from `rest`, ending
    before the first of `edges`, which start from start_level."""
    level = start_level if rest is None else rest
    points = [0.0, vdd * level]
    for edge in sorted(past, key=lambda edge: edge.middle):
        begin = edge.middle - edge.ramp / 2 + shift
        level = 1 if edge.rises else 0
        points += [begin, vdd * (1 - level), begin + edge.ramp, vdd * level]
    if level != start_level:
        raise ValueError(f"the history leaves the source at {level}, not at the case's start level {start_level}")
    times = set()
    for edge in edges:
        begin = edge.middle - edge.ramp / 2
        count = 1 if edge.slew / 20 >= TMAX else math.ceil(edge.ramp / (edge.slew / 20) - 1e-9)
        times.update(begin + edge.ramp * index / count for index in range(count + 1))
    # the peak of a runt pulse, where its two ramps meet, is a corner too
    times.update((first.middle + second.middle) / 2 for first, second in zip(edges, edges[1:]))
    for time in sorted(times):
        points += [time + shift, vdd * level_of(edges, start_level, time)]
    return " ".join(f"{value:.10g}" for value in points)


def level_of(edges, start_level, time):
    """Share of the swing at a time: a single edge, or a pulse whose second ramp clips the first."""
    value = float(start_level)
    for number, edge in enumerate(edges):
        share = min(1.0, max(0.0, (time - (edge.middle - edge.ramp / 2)) / edge.ramp))
        ramp_value = share if edge.rises else 1.0 - share
        if number == 0:
            value = ramp_value
        elif edge.rises:
            value = max(value, ramp_value)
        else:
            value = min(value, ramp_value)
    return value


@dataclass
class Case:
    """One table of one constraint in one side state: which source moves how, and what the output does."""
    kind: str
    table: str           # rise_constraint or fall_constraint
    static: dict         # ck, dt, rs -> level wherever that source does not move
    before: int          # stored bit at the start
    after: int           # stored bit a passing step leaves
    trigger: tuple       # (source, rises) of the edge the delay starts from

    @property
    def rises(self):
        """The output edge watched: removal watches for the rise that a late release lets through."""
        return True if self.kind == "removal" else bool(self.after)


def cases(constraint, flop):
    """The side states of one constraint table (Case list), each its own search."""
    kind = KINDS[constraint.timing_type]
    released = 1 - flop.clear_level
    found = []
    for table in constraint.tables:
        rises = table == "rise_constraint"
        if kind == "setup":
            found.append(Case(kind, table, {"rs": released, "dt": int(rises)}, 1 - rises, int(rises), ("ck", True)))
        elif kind == "hold":
            captured = 1 - rises
            found.append(Case(kind, table, {"rs": released, "dt": captured}, 1 - captured, captured, ("ck", True)))
        elif kind in ("recovery", "removal"):
            found.append(Case(kind, table, {"dt": 1, "rs": released}, 0, 1 if kind == "recovery" else 0,
                              ("ck", True)))
        elif constraint.pin == flop.clock:
            for data in (0, 1):
                found.append(Case(kind, table, {"dt": data, "rs": released}, 1 - data, data, ("ck", True)))
        elif constraint.pin == flop.clear_pin:
            for clock in (0, 1):
                for data in (0, 1):
                    found.append(Case(kind, table, {"ck": clock, "dt": data}, 1, 0, ("rs", flop.clear_level == 1)))
        else:
            raise NotImplementedError(f"{constraint.name}: no stimulus for this pin")
    return found


def stimulus(case, offset, related, constrained):
    """Edges of each moving source for one offset (s); None gives the reference transient.

    related and constrained are (ramp, slew) of the related and constrained pins. The capturing
    edge (the clock rise, or the clear pin's assertion) has its 50% point at 0.
    """
    clock = Edge("ck", 0.0, True, *related)
    kind = case.kind
    if kind == "setup":
        rises = case.table == "rise_constraint"
        return [clock] + ([] if offset is None else [Edge("dt", -offset, rises, *constrained)])
    if kind == "hold":
        rises = case.table == "rise_constraint"
        return [clock] + ([] if offset is None else [Edge("dt", offset, rises, *constrained)])
    if kind == "recovery":
        return [clock] + ([] if offset is None else [Edge("rs", -offset, True, *constrained)])
    if kind == "removal":
        return [clock] + ([] if offset is None else [Edge("rs", offset, True, *constrained)])
    source, rises = case.trigger
    first = Edge(source, 0.0, rises, *related)
    if offset is None and case.table == "fall_constraint" and source == "ck":
        # the reference starts as the steps do, the master holding the old bit with the clock high
        offset = LONG_PULSE + related[0]
    elif offset is None:
        return [first]
    if case.table == "rise_constraint":
        # a high pulse: the capturing edge opens it
        return [first, Edge(source, offset, False, *related)]
    if source == "ck":
        # a low pulse of the clock ends with the capturing rise
        return [Edge(source, -offset, False, *related), first]
    return [first, Edge(source, offset, True, *related)]


def history(case, edges, related, constrained, released):
    """The edges that write the stored bit as clocked operation does, before the case's own edges.

    From rest, with the clock low, the data at the stored bit and the clear pin released, a clock rise
    writes the bit. Then the clock falls where the case starts it low, the data moves to its start
    level (its previous edge) and the clear pin is asserted, where the case starts them so. Clock edges
    have the related pin's ramp, the others the constrained pin's. Each edge begins HISTORY_GAP after
    the one before ends, and the case's first edge HISTORY_GAP after the last.
    Returns the rest level of each source and the edges, timed as the case's (capturing edge at 0).
    """
    levels = start_levels(case, edges)
    rest = {"ck": 0, "dt": case.before, "rs": released}
    plan = [("ck", True, related)]
    if levels["ck"] == 0:
        plan.append(("ck", False, related))
    for source in ("dt", "rs"):
        if levels[source] != rest[source]:
            plan.append((source, levels[source] == 1, constrained))
    found, time = [], 0.0
    for source, rises, (ramp, slew) in plan:
        found.append(Edge(source, time + ramp / 2, rises, ramp, slew))
        time += ramp + HISTORY_GAP
    move = min(edge.middle - edge.ramp / 2 for edge in edges) - time
    return rest, [Edge(edge.source, edge.middle + move, edge.rises, edge.ramp, edge.slew) for edge in found]


def start_levels(case, edges):
    """Level of each source when the case's own edges begin: a moving one before its first edge, the others
    as the case holds them."""
    levels = dict(case.static)
    for edge in reversed(edges):
        levels[edge.source] = 0 if edge.rises else 1
    return levels


# JOB

def grid_points(index_1, index_2):
    """(related, constrained) slews of every point of a table in row order; a pulse width's are equal."""
    if index_2 is None:
        return [(slew, slew) for slew in index_1]
    return [(related, constrained) for related in index_1 for constrained in index_2]


class ConstraintJob:
    """One table of one constraint of a flop in one side state, at a set of corners, by a search at
    every point (the table's grid, or the points given) in one interactive ngspice session.

    A point given a predicted value (in refinement, from the measured grid around it) has its
    bracket about that value. Otherwise the fresh corner's bracket is centred on zero (a pulse width
    on its half-width), and every other corner's on the fresh value, so the fresh corner runs first.
    """

    def __init__(self, cell, constraint, case, levels, fresh, load, folder, points=None, predictions=None):
        self.cell = cell
        self.constraint = constraint
        self.case = case
        self.levels = list(levels)
        self.fresh = fresh
        self.load = load
        self.folder = Path(folder)
        self.thresholds = Thresholds.of(cell.lib)
        self.points = (grid_points(constraint.index_1, constraint.index_2) if points is None
                       else [tuple(point) for point in points])
        # corner -> (centre, half-width) in ns of each point's bracket, or None where none is predicted
        self.predictions = predictions or {}
        for name, predicted in self.predictions.items():
            if len(predicted) != len(self.points):
                raise ValueError(f"{name}: {len(predicted)} predictions for {len(self.points)} points")

    def deck(self):
        flop = self.cell.flop
        mapping = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb", flop.clock: "ck", flop.data: "dt",
                   flop.clear_pin: "rs", self.cell.stored: "q"}
        return spice.render("constraint.sp", title=f"{self.constraint.name} {self.case.table} of {self.cell.name}, "
                            f"side state {self.case.static}", nodes=cell_nodes(self.cell, mapping), load=f"{self.load * 1e-12:.6e}",
                            initial=self.initial(),
                            **deck_values(self.cell, self.levels))

    def initial(self):
        """The other bit at rest, with the clock low, so that the history's clock rise writes the stored bit."""
        return initial_lines(self.cell, 1 - self.case.before, 1 - self.case.before, False)[0]

    def ramps(self, point):
        related, constrained = point
        return ((self.thresholds.ramp(related * 1e-9), related * 1e-9),
                (self.thresholds.ramp(constrained * 1e-9), constrained * 1e-9))

    def bracket(self, point, fresh_value, predicted=None):
        """A point's search: about a value predicted from measured neighbours where one is given, else
        about zero at the fresh corner and about the fresh value at any other."""
        related, constrained = self.ramps(point)
        floor = 0.0 if self.case.kind == "pulse" else None
        if predicted is not None:
            centre, half = predicted
            return Search(centre, max(PREDICTED_HALF, half), floor, widenings=PREDICTED_WIDENINGS,
                          secant=self.case.kind != "removal")
        if fresh_value is None:
            half = FRESH_HALF + 0.25 * (related[0] + constrained[0]) * 1e9
            centre = half if self.case.kind == "pulse" else 0.0
        else:
            half = AGED_HALF + 0.5 * abs(fresh_value)
            centre = fresh_value
        return Search(centre, half, floor, secant=self.case.kind != "removal")

    def transient(self, tag, point, offset, vdd, reference):
        """Control lines of one transient; reference is the reference delay (s), None for a reference run."""
        related, constrained = self.ramps(point)
        edges = stimulus(self.case, offset, related, constrained)
        levels = start_levels(self.case, edges)
        rest, past = history(self.case, edges, related, constrained, 1 - self.cell.flop.clear_level)
        shift = LEAD - min(edge.middle - edge.ramp / 2 for edge in past)
        # the case's own edges begin here; every figure but Q at t=0 is read from here on
        start = min(edge.middle - edge.ramp / 2 for edge in edges) + shift
        last = max(edge.middle for edge in edges) + shift
        stop = (shift + REFERENCE_SPAN + related[0]) if reference is None else last + STROBE_DELAYS * reference
        lines = []
        for source in ("ck", "dt", "rs"):
            moving = [edge for edge in edges if edge.source == source]
            earlier = [edge for edge in past if edge.source == source]
            if moving or earlier:
                points = source_points(moving, levels[source], vdd, shift, earlier, rest[source])
                lines.append(f"alter @v{source}[pwl] = [ {points} ]")
            else:
                level = vdd * levels[source]
                lines.append(f"alter @v{source}[pwl] = [ 0 {level:g} 1 {level:g} ]")
        level = self.threshold() * vdd
        source, trigger_rises = self.case.trigger
        trigger_level = (self.thresholds.input_rise if trigger_rises else self.thresholds.input_fall) * vdd
        output = "rise" if self.case.rises else "fall"
        compare = "gt" if self.case.rises else "lt"
        window = f"from={start:.6e} to={stop:.6e}"
        # the run ends 10 ps past the strobe, which is its stop time
        lines += [f"tran {TMAX / 10:.4e} {stop + 10e-12:.6e} 0 {TMAX:.4e}",
                  f"let {tag}_v0 = v(q)[0]",
                  f"meas tran {tag}_v1 find v(q) at={start:.6e}",
                  f"meas tran {tag}_pk max v(q) {window}",
                  f"meas tran {tag}_s find v(q) at={stop:.6e}",
                  f"meas tran {tag}_far {'max' if self.case.rises else 'min'} v(q) {window}",
                  f"let {tag}_r = {tag}_far {compare} {level:.6g}",
                  # a runt pulse may never cross the threshold of its capturing edge
                  f"meas tran {tag}_low min v({source}) {window}",
                  f"meas tran {tag}_high max v({source}) {window}",
                  f"let {tag}_g = ({tag}_low lt {trigger_level:.6g}) * ({tag}_high gt {trigger_level:.6g})",
                  f"let {tag}_d = 0",
                  f"let timed = {tag}_r * {tag}_g",
                  "if timed",
                  f"meas tran {tag}_d trig v({source}) val={trigger_level:.6g} {'rise' if trigger_rises else 'fall'}=1 "
                  f"td={start:.6e} targ v(q) val={level:.6g} {output}=1 td={start:.6e}",
                  "end"]
        lines += [f"echo \"@@ {tag}_{name} = $&{tag}_{name}\"" for name in QUANTITIES]
        lines.append("destroy all")
        return lines

    def threshold(self):
        return self.thresholds.output_rise if self.case.rises else self.thresholds.output_fall

    def check_start(self, measured, vdd, where):
        """Q holds the other bit at rest and the stored bit, written by the history, when the case's edges begin."""
        if abs(measured["v0"] - (1 - self.case.before) * vdd) > SETTLED * vdd:
            raise spice.MeasureError(f"stored output at {measured['v0']:.3f} V at rest, not the bit "
                                     f"{1 - self.case.before}: {where}")
        if abs(measured["v1"] - self.case.before * vdd) > SETTLED * vdd:
            raise spice.MeasureError(f"stored output at {measured['v1']:.3f} V after the history, not the bit "
                                     f"{self.case.before} that its clock edge writes: {where}")

    def corners_run(self):
        """The levels in the order they run: the fresh corner first, also when it is not asked for,
        unless every level has a predicted bracket at every point."""
        if all(self.predictions.get(level.name) and None not in self.predictions[level.name]
               for level in self.levels):
            return list(self.levels)
        return [self.fresh] + [level for level in self.levels if level != self.fresh]

    def transients(self):
        """About as many as the job runs: a reference, both ends and the halvings of a fresh bracket at
        each point and corner run. Only the order of the pool rests on it."""
        widest = max(FRESH_HALF + 0.25 * (related[0] + constrained[0]) * 1e9
                     for related, constrained in map(self.ramps, self.points))
        return len(self.points) * len(self.corners_run()) * (3 + step_limit(2 * widest, RESOLUTION))

    def run(self):
        with spice.Session(self.deck(), self.folder, "constraint") as session:
            return self.measure(session)

    def measure(self, session):
        fresh_values = None
        results = {}
        for level_index, level in enumerate(self.corners_run()):
            values, references = self.measure_level(session, level_index, level, fresh_values)
            if level == self.fresh:
                fresh_values = values
            if level in self.levels:
                results[level.name] = {"values": values, "references": references}
        return results

    def where(self, level, point, offset=None):
        text = (f"{self.cell.name} {self.constraint.name} {self.case.table} state {self.case.static} "
                f"level {level.name} slews {point[0]}/{point[1]} ns")
        return text + (f" offset {offset * 1e9:.5g} ns" if offset is not None else " reference")

    def measure_level(self, session, level_index, level, fresh_values):
        vdd = level.vdd
        threshold = self.threshold()
        text = session.send("\n".join(level_header(level_index, level, SAVES) + ["op"] + echo_params(level_index)))
        printed = spice.parse(text, [f"L{level_index}_{name}" for name in PARAM_NAMES], prefix="@@ ")
        check_level(printed, level_index, level)

        # reference of every point, the capturing edge after the history alone
        lines, tags = [], []
        for point_index, point in enumerate(self.points):
            tag = f"r{level_index}_{point_index}"
            lines += self.transient(tag, point, None, vdd, None)
            tags.append(tag)
        measured = self.read(session, lines, tags)
        references = []
        for point, tag in zip(self.points, tags):
            where = self.where(level, point)
            self.check_start(measured[tag], vdd, where)
            # removal is judged by state, and its reference (the recovery's) only times the strobe
            if not (arrived(measured[tag], vdd, threshold, self.case.rises) and measured[tag]["r"]
                    and measured[tag]["g"]):
                raise spice.MeasureError(f"reference run: output never reaches its new level: {where}")
            references.append(measured[tag]["d"])

        predicted = self.predictions.get(level.name, [None] * len(self.points))
        searches = [self.bracket(point, None if fresh_values is None else fresh_values[index], predicted[index])
                    for index, point in enumerate(self.points)]
        round_number = 0
        while not all(search.done for search in searches):
            round_number += 1
            lines, plan = [], []
            for point_index, (point, search) in enumerate(zip(self.points, searches)):
                for offset_index, offset in enumerate(search.wanted()):
                    tag = f"b{level_index}_{round_number}_{point_index}_{offset_index}"
                    lines += self.transient(tag, point, offset * 1e-9, vdd, references[point_index])
                    plan.append((point_index, offset, tag))
            measured = self.read(session, lines, [tag for _point, _offset, tag in plan])
            outcomes = {}
            for point_index, offset, tag in plan:
                point = self.points[point_index]
                where = self.where(level, point, offset * 1e-9)
                self.check_start(measured[tag], vdd, where)
                passed = classify(self.case.kind, measured[tag], references[point_index], vdd, threshold,
                                  self.case.rises, where)
                outcomes.setdefault(point_index, []).append(
                    (passed, score(self.case.kind, measured[tag], references[point_index], vdd, threshold,
                                   self.case.rises)))
            for point_index, passed in outcomes.items():
                try:
                    searches[point_index].feed(passed)
                except BracketError as error:
                    raise BracketError(f"{error}: {self.where(level, self.points[point_index])}") from None
        return [search.value for search in searches], [reference * 1e9 for reference in references]

    def read(self, session, lines, tags):
        text = session.send("\n".join(lines))
        values = spice.parse(text, [f"{tag}_{name}" for tag in tags for name in QUANTITIES], prefix="@@ ")
        return {tag: {name: values[f"{tag}_{name}"] for name in QUANTITIES} for tag in tags}


QUANTITIES = ("v0", "v1", "pk", "s", "r", "g", "d")
