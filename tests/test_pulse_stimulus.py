import pytest

from frayguard import cells, constraints, corners, netlists
from frayguard.cells import Constraint
from frayguard.flop import storage_node

VDD = 1.8
SLEW = 0.5               # ns, both slews of the one point
POINT = (SLEW, SLEW)
OFFSET = 0.4e-9          # under either library's ramp at SLEW: every pulse is a runt
LOAD = 0.0005            # pF


@pytest.fixture(scope="module", params=["hd", "hdll"])
def cell(request):
    return cells.load_cell(request.param, "dfrtp_1")


def pulse_width(cell, pin):
    return next(item for item in cell.constraints if item.timing_type == "min_pulse_width" and item.pin == pin)


def one_point(constraint, table):
    """One table of a pulse-width group, cut to the single slew SLEW."""
    return Constraint(constraint.pin, constraint.related, constraint.timing_type, (table,), [SLEW], None)


def job_of(cell, pin, table, static, folder):
    single = one_point(pulse_width(cell, pin), table)
    case = next(case for case in constraints.cases(single, cell.flop) if case.static == static)
    fresh = corners.by_name(cell.lib, ["tt_025C_1v80"])[0]
    return constraints.ConstraintJob(cell, single, case, [fresh], fresh, LOAD, folder)


def shape(edges):
    return [(edge.source, edge.middle, edge.rises) for edge in edges]


def pwl(lines, source):
    """Times and levels of one source's alter line."""
    line = next(line for line in lines if line.startswith(f"alter @v{source}[pwl] = ["))
    values = [float(value) for value in line.split("= [", 1)[1].rstrip(" ]").split()]
    return values[0::2], values[1::2]


def moves(levels):
    """Directions of a waveform, repeats joined: up, down."""
    found = []
    for before, after in zip(levels, levels[1:]):
        if after != before:
            direction = "up" if after > before else "down"
            if not found or found[-1] != direction:
                found.append(direction)
    return found


CLOCK_STATES = [{"dt": 0, "rs": 1}, {"dt": 1, "rs": 1}]
CLEAR_STATES = [{"ck": clock, "dt": data} for clock in (0, 1) for data in (0, 1)]


def label(pin, table, state):
    return f"{pin}-{table[:4]}-" + "".join(f"{name}{level}" for name, level in state.items())


PULSES = [pytest.param(pin, table, state, id=label(pin, table, state))
          for pin, table, states in (("CLK", "rise_constraint", CLOCK_STATES),
                                     ("CLK", "fall_constraint", CLOCK_STATES),
                                     ("RESET_B", "fall_constraint", CLEAR_STATES)) for state in states]


# CASES

def test_clock_pulse_cases(cell):
    """Each clock pulse table has one case per data bit, moving the stored bit from its inverse to it."""
    found = constraints.cases(pulse_width(cell, "CLK"), cell.flop)
    expected = [("pulse", table, {"dt": data, "rs": 1}, 1 - data, data, ("ck", True))
                for table in ("rise_constraint", "fall_constraint") for data in (0, 1)]
    assert [(case.kind, case.table, case.static, case.before, case.after, case.trigger) for case in found] == expected
    assert [case.rises for case in found] == [False, True, False, True]


def test_clear_pulse_cases(cell):
    """The clear pulse table has four side states, each clearing a stored 1 on the falling RESET_B."""
    found = constraints.cases(pulse_width(cell, "RESET_B"), cell.flop)
    assert [case.static for case in found] == CLEAR_STATES
    assert {(case.kind, case.table, case.before, case.after, case.trigger) for case in found} == {
        ("pulse", "fall_constraint", 1, 0, ("rs", False))}
    assert not any(case.rises for case in found)


# EDGES

def edges_of(cell, pin, table, static, offset, tmp_path):
    job = job_of(cell, pin, table, static, tmp_path)
    related, constrained = job.ramps(POINT)
    edges = constraints.stimulus(job.case, offset, related, constrained)
    assert all((edge.ramp, edge.slew) == related for edge in edges)
    return edges, constraints.start_levels(job.case, edges), related[0]


@pytest.mark.parametrize("data", [0, 1])
def test_clock_high_pulse_opens_on_the_capturing_rise(cell, data, tmp_path):
    edges, levels, _ramp = edges_of(cell, "CLK", "rise_constraint", CLOCK_STATES[data], OFFSET, tmp_path)
    assert shape(edges) == [("ck", 0.0, True), ("ck", OFFSET, False)]
    assert levels == {"ck": 0, "dt": data, "rs": 1}


@pytest.mark.parametrize("data", [0, 1])
def test_clock_low_pulse_ends_on_the_capturing_rise(cell, data, tmp_path):
    edges, levels, _ramp = edges_of(cell, "CLK", "fall_constraint", CLOCK_STATES[data], OFFSET, tmp_path)
    assert shape(edges) == [("ck", -OFFSET, False), ("ck", 0.0, True)]
    assert levels == {"ck": 1, "dt": data, "rs": 1}


@pytest.mark.parametrize("static", CLEAR_STATES, ids=["ck0dt0", "ck0dt1", "ck1dt0", "ck1dt1"])
def test_clear_pulse_falls_then_releases(cell, static, tmp_path):
    edges, levels, _ramp = edges_of(cell, "RESET_B", "fall_constraint", static, OFFSET, tmp_path)
    assert shape(edges) == [("rs", 0.0, False), ("rs", OFFSET, True)]
    assert levels == {**static, "rs": 1}


def test_reference_transients(cell, tmp_path):
    """The reference is the capturing edge alone, after a long low phase for the clock's low pulse."""
    edges, levels, _ramp = edges_of(cell, "CLK", "rise_constraint", CLOCK_STATES[1], None, tmp_path)
    assert shape(edges) == [("ck", 0.0, True)] and levels["ck"] == 0
    edges, levels, ramp = edges_of(cell, "CLK", "fall_constraint", CLOCK_STATES[1], None, tmp_path)
    assert shape(edges) == [("ck", -(constraints.LONG_PULSE + ramp), False), ("ck", 0.0, True)]
    assert levels["ck"] == 1
    edges, levels, _ramp = edges_of(cell, "RESET_B", "fall_constraint", CLEAR_STATES[3], None, tmp_path)
    assert shape(edges) == [("rs", 0.0, False)] and levels["rs"] == 1


# TRANSIENT LINES

PULSE_SOURCE = {"CLK": "ck", "RESET_B": "rs"}


def case_start(lines, tag):
    """Time at which the case's own edges begin: where Q is read for the stored bit."""
    line = next(line for line in lines if line.startswith(f"meas tran {tag}_v1 find v(q) at="))
    return float(line.rsplit("=", 1)[1])


def history_moves(pin, table, static):
    """Each source's moves before the case's edges: a clock rise writes the bit (D at the bit, which is
    1 - D's level in a clock pulse case and 1 in a clear pulse case), then CLK falls where the case
    starts it low and D moves to its level."""
    if pin == "CLK":
        clock = ["up", "down"] if table == "rise_constraint" else ["up"]
        return {"ck": clock, "dt": ["up" if static["dt"] else "down"], "rs": []}
    return {"ck": ["up"] + (["down"] if static["ck"] == 0 else []), "dt": [] if static["dt"] else ["down"], "rs": []}


@pytest.mark.parametrize("pin,table,static", PULSES)
@pytest.mark.parametrize("offset", [OFFSET, None], ids=["step", "reference"])
def test_pulse_lines_carry_the_pulse_shape(cell, pin, table, static, offset, tmp_path):
    """After the history, the moving source swings one way and back, or once for a reference of one
    edge, and every other source holds its level; before it, each source makes the history's moves
    from rest (CLK low, RESET_B high)."""
    job = job_of(cell, pin, table, static, tmp_path)
    reference = None if offset is None else 0.4e-9    # s, CLK to Q
    tag = "r0_0" if offset is None else "b0_1_0_0"
    lines = job.transient(tag, POINT, offset, VDD, reference)
    start = case_start(lines, tag)
    source = PULSE_SOURCE[pin]
    high = table == "rise_constraint"
    expected = history_moves(pin, table, static)
    for name in ("ck", "dt", "rs"):
        times, levels = pwl(lines, name)
        assert times == sorted(times)
        rest = {"ck": 0, "rs": 1, "dt": 1 - static["dt"] if pin == "CLK" else 1}[name]
        assert levels[0] == rest * VDD
        # the start is printed to 7 digits
        earlier = [level for time, level in zip(times, levels) if time <= start + 1e-15]
        assert moves(earlier) == expected[name], name
        later = [level for time, level in zip(times, levels) if time >= start - 1e-15] or levels[-1:]
        if name != source:
            assert moves(later) == [] and later[0] == static[name] * VDD
            continue
        assert later[0] == (0.0 if high else VDD)
        single = offset is None and not (pin == "CLK" and table == "fall_constraint")
        if single:
            assert moves(later) == (["up"] if high else ["down"])
        else:
            assert moves(later) == (["up", "down"] if high else ["down", "up"])
            assert later[-1] == later[0]
    rises = source == "ck"
    measure = next(line for line in lines if line.startswith(f"meas tran {tag}_d "))
    assert measure.startswith(f"meas tran {tag}_d trig v({source}) val={VDD / 2:g} {'rise' if rises else 'fall'}=1 "
                              f"td={start:.6e} ")
    assert any(line.startswith("tran ") for line in lines)


# DECK

@pytest.mark.parametrize("pin,table,static", PULSES)
def test_pulse_deck_starts_from_the_other_bit(cell, pin, table, static, tmp_path):
    """The deck's initial condition sets the other bit in the slave latch alone (the clock is low at
    rest), so that the history's clock rise writes the case's first bit."""
    job = job_of(cell, pin, table, static, tmp_path)
    deck = job.deck()
    other = "0" if job.case.before else "{vdd}"
    expected = f".ic v(x0.{storage_node(cell)})={other}"
    assert [line for line in deck.splitlines() if line.startswith(".ic ")] == [expected]
    assert job.case.before == (1 - static["dt"] if pin == "CLK" else 1)


# NGSPICE

def test_high_clock_pulse_from_ngspice(tmp_path):
    """A high clock pulse narrower than CLK to Q still captures D, the slave latch holding the bit before Q moves."""
    cell = cells.load_cell("hd", "dfrtp_1")
    if not netlists.netlist_path("hd", cell.name).exists() or not netlists.AGED_MODELS.exists():
        pytest.fail("built netlists missing: run python -m frayguard netlists first")
    job = job_of(cell, "CLK", "rise_constraint", {"dt": 1, "rs": 1}, tmp_path)
    result = job.run()["tt_025C_1v80"]
    value, reference = result["values"][0], result["references"][0]
    assert 0.0 < value < 1.5
    assert value < reference
