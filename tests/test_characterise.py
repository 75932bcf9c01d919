import re

import pytest

from frayguard import cells, characterise, corners, spice
from frayguard.logic import Expression, when_string


def job_for(lib, short, arc_index=0, levels=None, slews=None, loads=None, folder="/tmp/unused"):
    cell = cells.load_cell(lib, short)
    arc = cell.arcs[arc_index]
    levels = levels or corners.fixed(lib)
    return characterise.DelayJob(cell, arc, levels, slews or arc.index_1, loads or arc.index_2, folder)


# SLEW DERATE (R1)

def measured(delay=20e-12, slew=30e-12, **changes):
    """Measures of one edge as the deck prints them."""
    values = {"d": delay, "t": slew, "e": 2e-15, "tc": 0.5e-9, "open": 0, "pk": 1e-4, "v": 0.0, "v0": 1.8,
              "vc": 0.0, "n": 500}
    values.update(changes)
    return values


def test_hdll_ramp_and_transition_are_scaled_by_the_derate():
    job = job_for("hdll", "nand3_4", slews=[0.05], loads=[0.01])
    assert job.thresholds.derate == 0.75

    # a 50 ps table slew is a 37.5 ps 20-80% ramp, 62.5 ps from rail to rail
    assert job.thresholds.ramp(50e-12) == pytest.approx(62.5e-12)
    point = job.point(0.05, 0.01, 1.8)
    values = [float(word) for word in characterise.edge_points(point, "rise").split()]
    times, levels = values[0::2], values[1::2]
    assert times[levels.index(1.8)] - times[1] == pytest.approx(62.5e-12)

    # a measured 20-80% time of 30 ps is written as 40 ps
    delay, slew, _energy = characterise.edge_figures(measured(), "fall", 1e-14, 1.8, point, 0.0, job.thresholds,
                                                     "test")
    assert slew == pytest.approx(40e-12)
    assert delay == pytest.approx(20e-12)


def test_hd_transition_is_not_scaled():
    job = job_for("hd", "nand3_4", slews=[0.05], loads=[0.01])
    assert job.thresholds.derate == 1.0
    assert job.thresholds.ramp(50e-12) == pytest.approx(50e-12 / 0.6)


# LEVELS (R5)

def level_block(deck, name):
    block = deck.split(f"* level {name}\n", 1)[1]
    return block.split("reset", 1)[0]


def test_pbti10_block_resets_nbti():
    deck = job_for("hd", "a21oi_2", slews=[0.01], loads=[0.0005]).deck()
    block = level_block(deck, "tt_025C_1v80_pbti10")
    assignments = dict(re.findall(r"alterparam (\w+)=(\S+)", block))
    assert assignments == {"vdd": "1.8", "nbti": "0.0", "pbti": "0.1", "vbp": "0.0", "vbn": "0.0"}


def test_each_alterparam_sets_one_parameter():
    deck = job_for("hd", "a21oi_2", slews=[0.01], loads=[0.0005]).deck()
    for line in deck.splitlines():
        if line.startswith("alterparam"):
            assert len(line.split()) == 2, line


def printed_levels(levels, override=None):
    values = {}
    for index, level in enumerate(levels):
        for name, value in {"vdd": level.vdd, **level.params()}.items():
            values[f"L{index}_{name}"] = value
    values.update(override or {})
    return values


def test_level_printed_with_another_levels_parameter_fails():
    levels = corners.fixed("hd")
    pbti10 = [level.name for level in levels].index("tt_025C_1v80_pbti10")
    values = printed_levels(levels, {f"L{pbti10}_nbti": 0.30})
    with pytest.raises(spice.MeasureError, match="nbti"):
        characterise.check_level(values, pbti10, levels[pbti10])
    characterise.check_level(printed_levels(levels), pbti10, levels[pbti10])


def test_level_printed_without_its_own_shift_fails():
    levels = corners.fixed("hd")
    values = printed_levels(levels, {"L1_nbti": 0.0})
    with pytest.raises(spice.MeasureError, match="nbti"):
        characterise.check_level(values, 1, levels[1])


# SLOWEST SIDE STATE

def synthetic_values(job, delays):
    """Measures of one level and one point, with the given output-rise delay of each state."""
    values = printed_levels(job.levels)
    for state_index, delay in enumerate(delays):
        tag = f"m0_{state_index}_0_0"
        rise = measured(10e-12 + state_index * 1e-12, 20e-12, e=1e-15)
        fall = measured(delay, delay * 2, e=2e-15, v=1.8, v0=0.0, vc=1.8)
        values.update({f"{tag}_r_{name}": value for name, value in rise.items()})
        values.update({f"{tag}_f_{name}": value for name, value in fall.items()})
        values.update({f"s0_{state_index}_low": 1e-12, f"s0_{state_index}_high": 2e-12})
    return values


@pytest.mark.parametrize("delays,slowest", [([30e-12, 50e-12, 40e-12], 1), ([50e-12, 30e-12, 40e-12], 0),
                                            ([30e-12, 40e-12, 50e-12], 2)])
def test_table_holds_the_slowest_side_state(delays, slowest):
    levels = corners.fixed("hd")[:1]
    job = job_for("hd", "a21oi_2", arc_index=2, levels=levels, slews=[0.01], loads=[0.0005])
    assert len(job.arc.states) == 3
    result = job.tables(synthetic_values(job, delays))["tt_025C_1v80"]
    assert result["tables"]["cell_rise"][0][0] == pytest.approx(max(delays) * 1e9)
    assert result["tables"]["rise_transition"][0][0] == pytest.approx(2 * max(delays) * 1e9)
    assert result["slowest_state"]["rise"][0][0] == slowest


@pytest.mark.parametrize("delays,slowest", [([30e-12, 50e-12, 40e-12], 1), ([50e-12, 30e-12, 40e-12], 0),
                                            ([30e-12, 40e-12, 50e-12], 2)])
def test_state_jobs_join_to_the_slowest_state(delays, slowest):
    """One job a side state gives the tables of one job over all states."""
    levels = corners.fixed("hd")[:1]
    whole = job_for("hd", "a21oi_2", arc_index=2, levels=levels, slews=[0.01], loads=[0.0005])
    parts = characterise.state_jobs(whole.cell, whole.arc, levels, [0.01], [0.0005], "/tmp/unused/job")
    assert [part.arc.states for part in parts] == [[state] for state in whole.arc.states]
    values = synthetic_values(whole, delays)
    results = []
    for index, part in enumerate(parts):
        own = printed_levels(levels)
        own.update({name.replace(f"m0_{index}_", "m0_0_", 1).replace(f"s0_{index}_", "s0_0_", 1): value
                    for name, value in values.items() if name.startswith((f"m0_{index}_", f"s0_{index}_"))})
        results.append(part.tables(own))
    assert characterise.slowest(results) == whole.tables(values)
    assert characterise.slowest(results)["tt_025C_1v80"]["slowest_state"]["rise"][0][0] == slowest


def check_figures(job, **changes):
    point = job.point(0.01, 0.0005, 1.8)
    return characterise.edge_figures(measured(**changes), "fall", 5e-16, 1.8, point, 0.0, job.thresholds, "test")


def test_unsettled_output_fails():
    job = job_for("hd", "a21oi_2", arc_index=0, levels=corners.fixed("hd")[:1], slews=[0.01], loads=[0.0005])
    with pytest.raises(spice.MeasureError, match="not settled"):
        check_figures(job, v=1.8 * characterise.SETTLED + 0.01)
    check_figures(job, v=1.8 * characterise.SETTLED - 0.01)


def test_delay_and_transition_just_past_their_range_fail():
    job = job_for("hd", "a21oi_2", arc_index=0, levels=corners.fixed("hd")[:1], slews=[0.01], loads=[0.0005])
    ramp = job.point(0.01, 0.0005, 1.8)["ramp"]
    with pytest.raises(spice.MeasureError, match="out of range"):
        check_figures(job, d=-ramp)
    check_figures(job, d=-ramp * 0.999)
    with pytest.raises(spice.MeasureError, match="out of range"):
        check_figures(job, t=0.0)
    check_figures(job, t=1e-15)


def test_open_window_and_spent_step_count_fail():
    job = job_for("hd", "a21oi_2", arc_index=0, levels=corners.fixed("hd")[:1], slews=[0.01], loads=[0.0005])
    with pytest.raises(spice.MeasureError, match="window still open"):
        check_figures(job, open=1)
    with pytest.raises(spice.MeasureError, match="window still open"):
        check_figures(job, pk=0.0)
    with pytest.raises(spice.MeasureError, match="time points"):
        check_figures(job, n=characterise.MAX_POINTS + 1)
    check_figures(job, n=characterise.MAX_POINTS)


def test_rising_output_energy_leaves_out_the_load_charge():
    job = job_for("hd", "a21oi_2", arc_index=0, levels=corners.fixed("hd")[:1], slews=[0.01], loads=[0.0005])
    point = job.point(0.01, 0.0005, 1.8)
    values = measured(e=30e-15, tc=0.6e-9, v=1.8, v0=0.0, vc=1.79)
    _delay, _slew, energy = characterise.edge_figures(values, "rise", 5e-15, 1.8, point, 1e-9, job.thresholds, "test")
    # less the static power over the window and VDD x C x swing on the load
    assert energy == pytest.approx(30e-15 - 1e-9 * (0.6e-9 - characterise.LEAD) - 1.8 * 5e-15 * 1.79)


# ARCS FROM THE KIT STRUCTURE

def test_side_states_follow_the_when():
    hd = cells.load_cell("hd", "a21oi_2")
    hdll = cells.load_cell("hdll", "a21oi_2")
    assert [arc.states for arc in hd.arcs if arc.related == "B1"] == [
        [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]]
    assert [arc.states for arc in hdll.arcs if arc.related == "B1"] == [
        [{"A1": 0, "A2": 0}], [{"A1": 0, "A2": 1}], [{"A1": 1, "A2": 0}]]
    assert all(arc.edges == {"rise": "fall", "fall": "rise"} for arc in hd.arcs)


def test_liberty_function_evaluation():
    function = Expression("(!A1&!B1) | (!A2&!B1)")
    assert function({"A1": 1, "A2": 1, "B1": 0}) is False
    assert function({"A1": 0, "A2": 1, "B1": 0}) is True
    assert Expression("A ^ B")({"A": 1, "B": 0}) is True
    assert Expression("A' + B C")({"A": 1, "B": 1, "C": 1}) is True
    assert when_string({"A1": 0, "A2": 1}) == "!A1&A2"


@pytest.mark.parametrize("text", ["(A & B", "A & & B", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(ValueError):
        Expression(text)


@pytest.mark.parametrize("text", ["A &", "(A", "!", "A ^", ""])
def test_truncated_function_fails(text):
    with pytest.raises(ValueError, match="unexpected end"):
        Expression(text)


def test_take_past_the_end_fails():
    function = Expression("A")
    with pytest.raises(ValueError, match="unexpected end of Liberty function: A"):
        function._take()


# INPUT EDGES

@pytest.mark.parametrize("edge,start,finish", [("rise", 0.0, 1.8), ("fall", 1.8, 0.0)])
def test_edge_corners_keep_the_step_inside_each_edge(edge, start, finish):
    job = job_for("hd", "nand3_4", slews=[0.01], loads=[0.0005])
    point = job.point(0.01, 0.0005, 1.8)
    values = [float(word) for word in characterise.edge_points(point, edge).split()]
    times, levels = values[0::2], values[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert levels[0] == levels[1] == start and levels[-1] == finish
    assert times[1] == characterise.LEAD and times[-1] == pytest.approx(characterise.LEAD + point["ramp"])
    steps = [later - earlier for earlier, later in zip(times[1:], times[2:])]
    assert max(steps) <= 0.01e-9 / 20 * 1.0001


def test_wide_edges_need_no_inner_corners():
    job = job_for("hd", "nand3_4", slews=[1.5], loads=[0.0005])
    point = job.point(1.5, 0.0005, 1.8)
    assert len(characterise.edge_points(point, "fall").split()) == 2 * 3


def test_step_source_spans_the_settling_time():
    job = job_for("hd", "nand3_4", slews=[0.2], loads=[0.02])
    point = job.point(0.2, 0.02, 1.8)
    values = [float(word) for word in characterise.step_source(point).strip("[] ").split()]
    _low, _high, start, rise, fall, width, period, count = values
    assert start == characterise.LEAD and rise == fall == width == characterise.TICK
    assert period == 4 * characterise.TICK
    assert start + count * period >= point["settled_at"] > start + (count - 1) * period
    assert point["stop"] == pytest.approx(point["settled_at"] + characterise.TAIL)


def test_no_step_over_5_ps_until_settled_then_free(tmp_path):
    """ngspice itself: the breakpoints hold the step, and past them it grows."""
    levels = corners.fixed("hd")[:1]
    job = job_for("hd", "nand3_4", levels=levels, slews=[0.2], loads=[0.02], folder=tmp_path)
    point = job.point(0.2, 0.02, 1.8)
    lines = job.deck().split("\n")
    first = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    lines.insert(first + 1, f"wrdata {tmp_path}/times.txt v(y)")
    job.parse(spice.run("\n".join(lines), tmp_path, "delay"))
    times = [float(line.split()[0]) for line in (tmp_path / "times.txt").read_text().splitlines()]
    inside = [later - earlier for earlier, later in zip(times, times[1:])
              if characterise.LEAD <= earlier < point["settled_at"]]
    after = [later - earlier for earlier, later in zip(times, times[1:]) if earlier >= point["settled_at"]]
    assert max(inside) <= characterise.TMAX * 1.001
    assert max(after) > 100 * characterise.TMAX
    assert times[-1] == pytest.approx(point["stop"])


# LEAKAGE AND CAPACITANCE LIMITS

def printed(values):
    return "\n".join(f"@@ {name} = {value!r}" for name, value in values.items())


@pytest.mark.parametrize("power,fails", [(0.0, True), (-1e-15, True), (1e-15, False)])
def test_non_positive_leakage_fails(power, fails):
    levels = corners.fixed("hd")[:1]
    job = characterise.LeakageJob(cells.load_cell("hd", "a21oi_2"), levels, "/tmp/unused")
    values = printed_levels(levels) | {name: 1e-12 for name in job.expected() if name.startswith("k")}
    values["k0_3"] = power
    if fails:
        with pytest.raises(spice.MeasureError, match="non-positive static power"):
            job.parse(printed(values))
    else:
        assert job.parse(printed(values))["tt_025C_1v80"]["leakage"][3]["value"] == pytest.approx(1e-6)


@pytest.mark.parametrize("charge,fails", [(0.0, True), (1e-20, False)])
@pytest.mark.parametrize("edge", ["qr", "qf"])
def test_non_positive_capacitance_fails(charge, fails, edge):
    levels = corners.fixed("hd")[:1]
    job = characterise.CapacitanceJob(cells.load_cell("hd", "a21oi_2"), levels, "/tmp/unused")
    values = printed_levels(levels) | {name: (-1e-15 if name.endswith("qr") else 1e-15)
                                       for name in job.expected() if name.startswith("c")}
    # a rising edge draws charge out of the source, so its sign is the other way
    values[f"c0_1_{edge}"] = -charge if edge == "qr" else charge
    if fails:
        with pytest.raises(spice.MeasureError, match="non-positive capacitance"):
            job.parse(printed(values))
    else:
        assert job.parse(printed(values))["tt_025C_1v80"]["A2"] is not None
