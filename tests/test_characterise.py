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

def test_hdll_ramp_and_transition_are_scaled_by_the_derate():
    job = job_for("hdll", "nand3_4", slews=[0.05], loads=[0.01])
    assert job.thresholds.derate == 0.75

    # a 50 ps table slew is a 37.5 ps 20-80% ramp, 62.5 ps from rail to rail
    assert job.thresholds.ramp(50e-12) == pytest.approx(62.5e-12)
    values = [float(word) for word in characterise.edge_points(job.point(0.05, 0.01, 1.8)).split()]
    times, levels = values[0::2], values[1::2]
    assert times[levels.index(1.8)] - times[1] == pytest.approx(62.5e-12)

    # a measured 20-80% time of 30 ps is written as 40 ps
    point = job.point(0.05, 0.01, 1.8)
    measured = {"d1": 20e-12, "t1": 30e-12, "e1": 0.0, "v1": 0.0, "d2": 25e-12, "t2": 30e-12, "e2": 0.0,
                "v2": 1.8, "v0": 1.8}
    delay, slew, _energy = characterise.edge_figures(measured, 1, "fall", 1e-14, 1.8, point, 0.0, job.thresholds,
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
        values.update({f"{tag}_d1": 10e-12 + state_index * 1e-12, f"{tag}_t1": 20e-12, f"{tag}_e1": 1e-15,
                       f"{tag}_v1": 0.0, f"{tag}_d2": delay, f"{tag}_t2": delay * 2, f"{tag}_e2": 2e-15,
                       f"{tag}_v2": 1.8, f"{tag}_v0": 1.8, f"s0_{state_index}_low": 1e-12,
                       f"s0_{state_index}_high": 2e-12})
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


def test_unsettled_output_fails():
    levels = corners.fixed("hd")[:1]
    job = job_for("hd", "a21oi_2", arc_index=0, levels=levels, slews=[0.01], loads=[0.0005])
    values = synthetic_values(job, [30e-12])
    values["m0_0_0_0_v2"] = 1.8 * (1 - characterise.SETTLED) - 0.01
    with pytest.raises(spice.MeasureError, match="not settled"):
        job.tables(values)
    values["m0_0_0_0_v2"] = 1.8 * (1 - characterise.SETTLED) + 0.01
    job.tables(values)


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


# INPUT EDGES

def test_edge_corners_keep_the_step_inside_each_edge():
    job = job_for("hd", "nand3_4", slews=[0.01], loads=[0.0005])
    point = job.point(0.01, 0.0005, 1.8)
    values = [float(word) for word in characterise.edge_points(point).split()]
    times, levels = values[0::2], values[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rise = [time for time, level in zip(times, levels) if time >= point["rise_at"] and time <= point["rise_at"] + point["ramp"]]
    steps = [later - earlier for earlier, later in zip(rise, rise[1:])]
    assert max(steps) <= 0.01e-9 / 20 * 1.0001
    assert levels[-1] == 0 and max(levels) == 1.8


def test_wide_edges_need_no_inner_corners():
    job = job_for("hd", "nand3_4", slews=[1.5], loads=[0.0005])
    point = job.point(1.5, 0.0005, 1.8)
    assert len(characterise.edge_points(point).split()) == 2 * (1 + 2 + 2)
