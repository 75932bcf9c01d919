import numpy as np
import pytest

from frayguard import cells, constraints, corners, kit, netlists, spice
from frayguard.cells import Constraint
from frayguard.constraints import BracketError, Search, classify

import direct

VDD = 1.8
HALF = 0.5


def step(strobe, delay=0.3e-9, crossed=1, triggered=1, peak=VDD):
    return {"s": strobe, "d": delay, "r": crossed, "g": triggered, "pk": peak, "v0": VDD, "v1": 0.0}


# CLASSIFIER

@pytest.mark.parametrize("rises,level,expected", [
    (True, 0.901, True), (True, 0.899, False), (False, 0.899, True), (False, 0.901, False)])
def test_strobe_level_just_either_side_of_its_threshold(rises, level, expected):
    assert classify("setup", step(level), 0.3e-9, VDD, HALF, rises, "case") is expected


@pytest.mark.parametrize("reference,delay,expected", [
    (0.30e-9, 0.3297e-9, True), (0.30e-9, 0.3303e-9, False),
    (0.33e-9, 0.30e-9, True), (0.30e-9, 0.33e-9 * 1.001, False)])
def test_push_out_of_ten_percent_in_both_orders(reference, delay, expected):
    assert classify("hold", step(VDD, delay), reference, VDD, HALF, True, "case") is expected


@pytest.mark.parametrize("peak,expected", [(0.899, True), (0.901, False)])
def test_removal_passes_while_the_output_stays_low(peak, expected):
    assert classify("removal", step(0.0, peak=peak), 0.3e-9, VDD, HALF, True, "case") is expected


def test_runt_pulse_without_a_capturing_edge_fails():
    assert classify("pulse", step(VDD, triggered=0), 0.3e-9, VDD, HALF, True, "case") is False


def test_new_level_without_a_crossing_is_an_error():
    with pytest.raises(spice.MeasureError, match="without crossing"):
        classify("setup", step(VDD, crossed=0), 0.3e-9, VDD, HALF, True, "case")


# STROBE LINES

class Session:
    """Stands in for ngspice: returns the given text for every block sent."""

    def __init__(self, text):
        self.text = text

    def send(self, commands):
        return self.text


def measured_text(tag, **values):
    return "\n".join(f"@@ {tag}_{name} = {value}" for name, value in values.items()) + "\n"


def test_strobe_lines_read():
    text = measured_text("b0_1_0_0", v0=1.8, v1=0, pk=1.8, s=1.79, r=1, g=1, d=3.1e-10)
    found = constraints.ConstraintJob.read(None, Session(text), [], ["b0_1_0_0"])
    assert found["b0_1_0_0"]["s"] == pytest.approx(1.79)


@pytest.mark.parametrize("text", [
    measured_text("b0_1_0_0", v0=1.8, v1=0, pk=1.8, r=1, g=1, d=3.1e-10),
    measured_text("b0_1_0_0", v0=1.8, v1=0, pk=1.8, s="1.7x9", r=1, g=1, d=3.1e-10),
    measured_text("b0_1_0_0", v0=1.8, v1=0, pk=1.8, s=1.79, r=1, g=1, d=3.1e-10).replace("@@ b0_1_0_0_s = 1.79",
                                                                                  "@@ b0_1_0_0_s"),
])
def test_missing_or_garbled_strobe_line_fails(text):
    with pytest.raises(spice.MeasureError):
        constraints.ConstraintJob.read(None, Session(text), [], ["b0_1_0_0"])


class Flop:
    """Stands in for ngspice in a whole job: prints the level's parameters back, and for every
    transient the values that answer(tag) gives."""

    def __init__(self, level, answer):
        self.level = level
        self.answer = answer

    def send(self, commands):
        if "alterparam" in commands:
            values = {"vdd": self.level.vdd, **self.level.params()}
            text = "".join(f"@@ L0_{name} = {value}\n" for name, value in values.items())
        else:
            tags = [line.split()[1][:-3] for line in commands.splitlines() if line.startswith("let ")
                    and line.split()[1].endswith("_v0")]
            text = "".join(measured_text(tag, **self.answer(tag)) for tag in tags)
        return text


def setup_job(tmp_path):
    cell = cells.load_cell("hd", "dfrtp_1")
    fresh = corners.by_name("hd", ["tt_025C_1v80"])[0]
    setup = next(item for item in cell.constraints if item.timing_type == "setup_rising")
    single = Constraint(setup.pin, setup.related, setup.timing_type, ("rise_constraint",), [0.5], [0.5])
    case = constraints.cases(single, cell.flop)[0]
    return constraints.ConstraintJob(cell, single, case, [fresh], fresh, 0.0005, tmp_path), fresh


def test_missing_reference_is_an_error(tmp_path):
    job, fresh = setup_job(tmp_path)
    never = {"v0": VDD, "v1": 0.0, "pk": 0.0, "s": 0.0, "r": 0, "g": 1, "d": 0}
    with pytest.raises(spice.MeasureError, match="reference run"):
        job.measure(Flop(fresh, lambda tag: never))


def test_job_finds_the_limit_of_a_stand_in_flop(tmp_path):
    """A flop that captures with 3% push-out at offsets of 120 ps and more, and not at all below."""
    job, fresh = setup_job(tmp_path)
    offsets = {}

    def answer(tag):
        if tag.startswith("r"):
            return {"v0": VDD, "v1": 0.0, "pk": VDD, "s": VDD, "r": 1, "g": 1, "d": 0.3e-9}
        captured = offsets[tag] >= 0.120
        return {"v0": VDD, "v1": 0.0, "pk": VDD if captured else 0.0, "s": VDD if captured else 0.0, "r": int(captured),
                "g": 1, "d": 0.309e-9}

    original = job.transient

    def transient(tag, point, offset, vdd, reference):
        if offset is not None:
            offsets[tag] = offset * 1e9
        return original(tag, point, offset, vdd, reference)

    job.transient = transient
    result = job.measure(Flop(fresh, answer))[fresh.name]
    assert 0.120 <= result["values"][0] <= 0.120 + constraints.RESOLUTION
    assert result["references"] == [pytest.approx(0.3)]



# POOL ORDER

def test_transient_estimate_counts_each_corner_run(tmp_path):
    """One point at 0.5 ns on both pins: ramps of 0.8333 ns, a fresh bracket of 0.25 + 0.25 x 1.6667 ns
    either side, 1.3333 ns closed to 0.25 ps in 13 halvings, plus a reference and both ends."""
    job, fresh = setup_job(tmp_path)
    assert job.transients() == 16
    aged = corners.by_name("hd", ["tt_025C_1v80_nbti25"])[0]
    aged_job = constraints.ConstraintJob(job.cell, job.constraint, job.case, [aged], fresh, 0.0005, tmp_path)
    assert aged_job.corners_run() == [fresh, aged] and aged_job.transients() == 32

    # a bracket predicted at every point needs no fresh run first, and one without its values does
    predicted = constraints.ConstraintJob(job.cell, job.constraint, job.case, [aged], fresh, 0.0005, tmp_path,
                                          predictions={aged.name: [(0.1, 0.004)]})
    assert predicted.corners_run() == [aged] and predicted.transients() == 16
    unknown = constraints.ConstraintJob(job.cell, job.constraint, job.case, [aged], fresh, 0.0005, tmp_path,
                                        predictions={aged.name: [None]})
    assert unknown.corners_run() == [fresh, aged]


# SEARCH

def bisect(search, limit):
    """Run a search against a flop whose true limit is at limit (ns)."""
    while not search.done:
        search.feed([offset >= limit for offset in search.wanted()])
    return search


def push_out(search, start, knee, reference=0.3):
    """Run a search against a flop whose delay grows as 1 + knee/(offset - start) of the reference
    beyond start (ns), and which does not capture at all at or below it."""
    while not search.done:
        results = []
        for offset in search.wanted():
            if offset <= start:
                results.append((False, None))
                continue
            delay = reference * (1 + knee / (offset - start))
            results.append((delay <= (1 + constraints.PUSH_OUT) * reference,
                            1 / (delay / reference - 1) - 1 / constraints.PUSH_OUT))
        search.feed(results)
    return search, start + knee / constraints.PUSH_OUT


@pytest.mark.parametrize("limit", [-0.2133, 0.0417, 0.2499])
def test_bisection_closes_on_the_limit_from_the_passing_side(limit):
    search = bisect(Search(0.0, 0.25, secant=False), limit)
    steps = constraints.step_limit(0.5, constraints.RESOLUTION)
    assert steps == 11
    assert len(search.history) == 2 + steps
    assert limit <= search.value <= limit + constraints.RESOLUTION


@pytest.mark.parametrize("width,steps", [(0.25e-3, 0), (0.2501e-3, 1), (0.5e-3, 1), (0.5001e-3, 2), (3.0, 14)])
def test_step_count_follows_from_the_bracket(width, steps):
    assert constraints.step_limit(width, constraints.RESOLUTION) == steps


def test_search_ends_at_an_interval_of_a_quarter_picosecond():
    search = bisect(Search(0.0, 1.5), 0.123456)
    assert search.high - search.low <= constraints.RESOLUTION
    assert 0.123456 <= search.value <= 0.123456 + constraints.RESOLUTION


@pytest.mark.parametrize("start,knee", [(-0.2, 0.0004), (0.05, 0.003), (0.2, 0.001)])
def test_interpolating_search_finds_the_push_out_limit_in_fewer_runs(start, knee):
    interpolated, limit = push_out(Search(0.0, 0.5), start, knee)
    halved, _limit = push_out(Search(0.0, 0.5, secant=False), start, knee)
    for search in (interpolated, halved):
        assert limit <= search.value <= limit + constraints.RESOLUTION
    assert len(interpolated.history) < len(halved.history)


def test_a_pair_that_straddles_ends_the_search():
    search = Search(0.10, 0.0004)
    search.feed([(False, -2.0), (True, 2.0)])
    assert search.wanted() == pytest.approx([0.10 - constraints.RESOLUTION / 2, 0.10 + constraints.RESOLUTION / 2])
    search.feed([(False, -0.01), (True, 0.01)])
    assert search.done and search.value == pytest.approx(0.10 + constraints.RESOLUTION / 2)


def test_a_wide_bracket_runs_the_interpolated_zero_alone():
    search = Search(0.10, 0.004)
    search.feed([(False, -3.0), (True, 1.0)])
    assert search.wanted() == [pytest.approx(0.096 + 0.008 * 0.75)]


def test_without_scores_every_step_is_a_halving():
    search = Search(0.0, 0.25)
    search.feed([(False, None), (True, 3.0)])
    assert search.wanted() == [0.0]


def test_bracket_that_does_not_straddle_widens_then_fails():
    search = Search(0.0, 0.25)
    with pytest.raises(BracketError, match="after 3 widenings"):
        bisect(search, 2.5)
    assert search.half == pytest.approx(2.0)
    # both ends at first, then only the new end of each wider bracket
    assert len(search.history) == 2 + constraints.WIDENINGS


@pytest.mark.parametrize("limit", [1.7, -1.7])
def test_widened_bracket_still_finds_the_limit(limit):
    search = bisect(Search(0.0, 0.25), limit)
    assert search.widened == 3
    assert limit <= search.value <= limit + constraints.RESOLUTION


def test_widening_keeps_the_end_already_run():
    search = Search(0.0, 0.25)
    search.feed([True, True])
    assert search.wanted() == [pytest.approx(-0.5)]
    search.feed([False])
    assert (search.low, search.high) == (pytest.approx(-0.5), pytest.approx(-0.25))


def test_pulse_bracket_keeps_its_floor():
    search = bisect(Search(0.3, 0.3, floor=0.0), 0.9)
    assert min(offset for offset, _passed in search.history) == 0.0
    assert 0.9 <= search.value <= 0.9 + constraints.RESOLUTION


def test_a_floor_that_passes_fails():
    search = Search(0.3, 0.3, floor=0.0)
    with pytest.raises(BracketError, match="floor"):
        bisect(search, -0.1)


def test_inverted_ends_never_close():
    search = Search(0.0, 0.25)
    with pytest.raises(BracketError, match="low end passes, high end fails"):
        while not search.done:
            search.feed([offset < 0.1 for offset in search.wanted()])


@pytest.mark.parametrize("outcomes,fails", [([(True, 0.5), (False, -0.5)], True),
                                             ([(False, -0.5), (True, 0.5)], False)])
def test_a_pair_that_fails_above_its_pass_fails(outcomes, fails):
    search = Search(0.10, 0.0004)
    search.feed([(False, -2.0), (True, 2.0)])
    if fails:
        with pytest.raises(BracketError, match="fails above"):
            search.feed(outcomes)
    else:
        search.feed(outcomes)
        assert search.done


# STIMULUS

def test_runt_pulse_is_clipped_where_its_ramps_meet():
    ramp = 1e-9
    edges = [constraints.Edge("ck", 0.0, True, ramp, 0.6e-9), constraints.Edge("ck", 0.4e-9, False, ramp, 0.6e-9)]
    assert constraints.level_of(edges, 0, 0.2e-9) == pytest.approx(0.5 + 0.4 / 2)
    assert constraints.level_of(edges, 0, -0.6e-9) == 0.0
    assert constraints.level_of(edges, 0, 1.0e-9) == 0.0
    points = [float(value) for value in constraints.source_points(edges, 0, VDD, 1e-9).split()]
    times, levels = points[0::2], points[1::2]
    assert max(levels) == pytest.approx(VDD * 0.7)
    assert times[levels.index(max(levels))] == pytest.approx(1.2e-9)


# HISTORY

def all_cases(cell):
    return [(constraint, case) for constraint in cell.constraints
            for case in constraints.cases(constraint, cell.flop)]


def case_id(item):
    constraint, case = item
    return f"{constraint.name}-{case.table}-" + "".join(f"{name}{level}" for name, level in case.static.items())


HD_CASES = all_cases(cells.load_cell("hd", "dfrtp_1"))


@pytest.mark.parametrize("item", HD_CASES, ids=[case_id(item) for item in HD_CASES])
@pytest.mark.parametrize("offset", [0.3e-9, -0.2e-9, None], ids=["ahead", "behind", "reference"])
def test_history_writes_the_stored_bit_before_the_case(item, offset):
    """From rest (CLK low, D at the stored bit, RESET_B high) a clock rise writes the bit; then CLK
    falls where the case starts it low, D moves to its start level and RESET_B is asserted where the
    case starts it so, one HISTORY_GAP apart, the last HISTORY_GAP before the case's first edge."""
    _constraint, case = item
    related, constrained = (0.8e-9, 0.5e-9), (0.5e-9, 0.3e-9)
    if case.kind == "pulse" and offset is not None and offset < 0:
        offset = -offset
    edges = constraints.stimulus(case, offset, related, constrained)
    levels = constraints.start_levels(case, edges)
    rest, past = constraints.history(case, edges, related, constrained, 1)
    assert rest == {"ck": 0, "dt": case.before, "rs": 1}
    expected = [("ck", True)] + ([("ck", False)] if levels["ck"] == 0 else [])
    expected += [(source, levels[source] == 1) for source in ("dt", "rs") if levels[source] != rest[source]]
    assert [(edge.source, edge.rises) for edge in past] == expected
    assert [edge.ramp for edge in past] == [related[0] if edge.source == "ck" else constrained[0] for edge in past]
    ends = [edge.middle + edge.ramp / 2 for edge in past]
    begins = [edge.middle - edge.ramp / 2 for edge in past] + [min(edge.middle - edge.ramp / 2 for edge in edges)]
    assert [begin - end for end, begin in zip(ends, begins[1:])] == pytest.approx([constraints.HISTORY_GAP] * len(past),
                                                                                 abs=1e-18)


def test_history_lines_read_every_figure_after_it(tmp_path):
    """Q is read at rest and where the case's edges begin; the strobe's peak, the capture and the
    trigger's swing are read only from there on."""
    job, _fresh = setup_job(tmp_path)
    lines = job.transient("b0_1_0_0", (0.5, 0.5), 0.2e-9, VDD, 0.4e-9)
    start = float(next(line for line in lines if line.startswith("meas tran b0_1_0_0_v1 find v(q) at=")).split("=")[-1])
    times = [float(value) for value in next(line for line in lines if line.startswith("alter @vdt[pwl]"))
             .split("= [", 1)[1].rstrip(" ]").split()[0::2]]
    ramp = job.thresholds.ramp(0.5e-9)
    # D rises 0.2 ns before the capturing edge, the case's first edge
    assert min(time for time in times if time > start - 1e-15) == pytest.approx(start, abs=1e-15)
    assert f"meas tran b0_1_0_0_pk max v(q) from={start:.6e} " in "\n".join(lines)
    assert f"meas tran b0_1_0_0_low min v(ck) from={start:.6e} " in "\n".join(lines)
    assert any(line.startswith("meas tran b0_1_0_0_d trig v(ck) ") and line.count(f"td={start:.6e}") == 2
               for line in lines)
    clock = [float(value) for value in next(line for line in lines if line.startswith("alter @vck[pwl]"))
             .split("= [", 1)[1].rstrip(" ]").split()]
    # the history's clock pulse, then the capturing rise
    assert [level for level in clock[1::2]][:5] == [0.0, 0.0, VDD, VDD, 0.0]
    assert clock[4] - clock[2] == pytest.approx(ramp) and clock[6] - clock[4] == pytest.approx(constraints.HISTORY_GAP)


@pytest.mark.parametrize("v0,v1,message", [
    (VDD * 0.979, 0.0, "at rest"), (VDD, VDD * 0.021, "after the history"),
    (VDD * 0.0, 0.0, "at rest"), (VDD, VDD, "after the history")])
def test_start_just_off_either_bit_fails(tmp_path, v0, v1, message):
    job, _fresh = setup_job(tmp_path)
    with pytest.raises(spice.MeasureError, match=message):
        job.check_start({"v0": v0, "v1": v1}, VDD, "case")


def test_start_within_two_percent_passes(tmp_path):
    job, _fresh = setup_job(tmp_path)
    job.check_start({"v0": VDD * 0.981, "v1": VDD * 0.019}, VDD, "case")


def test_history_that_misses_the_start_level_is_refused():
    past = [constraints.Edge("dt", -2e-9, True, 0.5e-9, 0.3e-9)]
    with pytest.raises(ValueError, match="not at the case's start level"):
        constraints.source_points([constraints.Edge("dt", 0.0, True, 0.5e-9, 0.3e-9)], 0, VDD, 3e-9, past, 0)


# SECOND SIMULATION

SWEEP_DECK = "* setup sweep of {cell}\n" + direct.HEADER + """\
vck ck 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.3n {vdd} 1.35n 0 {clock_start} 0 {clock_end} {vdd})
vdt dt 0 pwl(0 0 {data_start} 0 {data_end} {vdd})
vrs rs 0 {vdd}
x0 ck dt rs 0 nb pb pw q {cell}
cl q 0 0.5f
.ic v(x0.{node})={vdd}
.control
save v(ck) v(q)
tran 0.05p {stop} 0 2p
meas tran d trig v(ck) val={half} rise=2 targ v(q) val={half} rise=1 td=2n
echo "@@ d = $&d"
.endc
.end
"""


def swept_delay(folder, cell, node, offset, ramp):
    """CLK to Q of one D-to-CLK offset (s), D rising, the capturing edge's 50% point 4 ns in. Q starts at
    1 and a clock pulse with 50 ps ramps from 0.3 to 1.35 ns writes the 0 that D's rise replaces."""
    clock = 4e-9
    data = clock - offset
    text = SWEEP_DECK.format(cell=cell.name, node=node, vdd=VDD, half=VDD / 2, models=kit.MODELS,
                             aged=netlists.AGED_MODELS, netlist=netlists.netlist_path("hd", cell.name),
                             nbti=0, pbti=0, vbp=0, vbn=0,
                             clock_start=clock - ramp / 2, clock_end=clock + ramp / 2,
                             data_start=data - ramp / 2, data_end=data + ramp / 2, stop=clock + 2e-9)
    return spice.parse(spice.run(text, folder, "sweep"), prefix="@@ ")["d"]


def test_one_setup_value_against_a_separate_sweep_of_five_offsets(tmp_path):
    """The bisection's setup (hd, D rising, both slews 0.5 ns, fresh) against CLK to Q at five fixed
    offsets in a deck of the test's own: the 10% push-out is crossed between the two offsets around
    it."""
    cell = cells.load_cell("hd", "dfrtp_1")
    fresh = corners.by_name("hd", ["tt_025C_1v80"])[0]
    setup = next(item for item in cell.constraints if item.timing_type == "setup_rising")
    single = Constraint(setup.pin, setup.related, setup.timing_type, ("rise_constraint",), [0.5], [0.5])
    case = constraints.cases(single, cell.flop)[0]
    job = constraints.ConstraintJob(cell, single, case, [fresh], fresh, 0.0005, tmp_path / "bisection")
    result = job.run()[fresh.name]
    value = result["values"][0] * 1e-9

    from frayguard.flop import storage_node
    node = storage_node(cell)
    ramp = job.thresholds.ramp(0.5e-9)
    reference = swept_delay(tmp_path / "reference", cell, node, 2e-9, ramp)
    assert reference == pytest.approx(result["references"][0] * 1e-9, rel=0.01)

    offsets = value + np.array([-20e-12, -5e-12, 0.0, 5e-12, 20e-12])
    delays = [swept_delay(tmp_path / f"sweep{index}", cell, node, offset, ramp) for index, offset in enumerate(offsets)]
    pushed = np.array(delays) / reference - 1
    assert pushed[0] > pushed[1] > pushed[3] > pushed[4]
    assert pushed[1] > constraints.PUSH_OUT > pushed[3]
    crossing = np.interp(constraints.PUSH_OUT, pushed[::-1], offsets[::-1])
    assert crossing == pytest.approx(value, abs=2e-12)


# SEARCH AGAINST A FINE BISECTION

class FineBisection(constraints.ConstraintJob):
    """The same job with every step a halving, down to a 0.1 ps interval."""

    def bracket(self, point, fresh_value, predicted=None):
        search = super().bracket(point, fresh_value, predicted)
        return Search(search.centre, search.half, search.floor, resolution=0.0001, secant=False)


KIND_TABLES = [("setup_rising", "D", "fall_constraint", 0), ("hold_rising", "D", "rise_constraint", 0),
               ("recovery_rising", "RESET_B", "rise_constraint", 0), ("removal_rising", "RESET_B", "rise_constraint", 0),
               ("min_pulse_width", "CLK", "rise_constraint", 1)]


@pytest.mark.parametrize("timing_type,pin,table,number", KIND_TABLES)
def test_search_agrees_with_a_fine_bisection_at_one_point_of_each_kind(tmp_path, timing_type, pin, table, number):
    """hd dfrtp_1, fresh, the kit's least slews: the search's value lies within its final interval of
    the value of a bisection run to a 0.1 ps interval."""
    cell = cells.load_cell("hd", "dfrtp_1")
    fresh = corners.by_name("hd", ["tt_025C_1v80"])[0]
    kit_group = next(item for item in cell.constraints if item.timing_type == timing_type and item.pin == pin)
    single = Constraint(kit_group.pin, kit_group.related, timing_type, (table,), [0.01],
                        None if kit_group.index_2 is None else [0.01])
    case = [item for item in constraints.cases(single, cell.flop) if item.table == table][number]
    found = {}
    for name, job_class in (("search", constraints.ConstraintJob), ("bisection", FineBisection)):
        job = job_class(cell, single, case, [fresh], fresh, 0.0005, tmp_path / name)
        found[name] = job.run()[fresh.name]["values"][0]
    assert abs(found["search"] - found["bisection"]) <= constraints.RESOLUTION
