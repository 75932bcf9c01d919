import re

import pytest

from frayguard import cells, characterise, corners, flop, kit, spice
from frayguard.logic import Expression, when_string


def job_for(lib, short, arc_index=0, levels=None, slews=None, loads=None, folder="/tmp/unused"):
    cell = cells.load_cell(lib, short)
    arc = cell.arcs[arc_index]
    levels = levels or corners.fixed(lib)
    return characterise.DelayJob(cell, arc, levels, slews or arc.index_1, loads or arc.index_2, folder)


# SLEW DERATE (R1)

def measured(delay=20e-12, slew=30e-12, **changes):
    """Measures of one edge as the deck prints them."""
    values = {"d": delay, "t": slew, "x": 0.2e-9, "e": 2e-15, "tc": 0.5e-9, "open": 0, "pk": 1e-4, "v": 0.0,
              "v0": 1.8, "vc": 0.0, "n": 500}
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


def joined_by_state(job, values):
    """The tables of one job a side state, each given its own state's measures, joined by slowest()."""
    parts = characterise.state_jobs(job.cell, job.arc, job.levels, job.slews, job.loads, "/tmp/unused/job")
    results = []
    for index, part in enumerate(parts):
        own = printed_levels(job.levels)
        own.update({name.replace(f"m0_{index}_", "m0_0_", 1).replace(f"s0_{index}_", "s0_0_", 1): value
                    for name, value in values.items() if name.startswith((f"m0_{index}_", f"s0_{index}_"))})
        results.append(part.tables(own))
    return characterise.slowest(results)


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
    joined = joined_by_state(whole, values)
    assert joined == whole.tables(values)
    assert joined["tt_025C_1v80"]["slowest_state"]["rise"][0][0] == slowest


def check_figures(job, **changes):
    point = job.point(0.01, 0.0005, 1.8)
    return characterise.edge_figures(measured(**changes), "fall", 5e-16, 1.8, point, 0.0, job.thresholds, "test")


def test_unsettled_output_fails():
    job = job_for("hd", "a21oi_2", arc_index=0, levels=corners.fixed("hd")[:1], slews=[0.01], loads=[0.0005])
    with pytest.raises(spice.MeasureError, match="not settled"):
        check_figures(job, v=1.8 * characterise.SETTLED + 0.01)
    check_figures(job, v=1.8 * characterise.SETTLED - 0.01)


def test_output_edge_past_the_settling_span_fails():
    job = job_for("hd", "a21oi_2", arc_index=0, levels=corners.fixed("hd")[:1], slews=[0.01], loads=[0.0005])
    end = job.point(0.01, 0.0005, 1.8)["settled_at"]
    with pytest.raises(spice.MeasureError, match="after the settling span"):
        check_figures(job, x=end + 1e-13)
    check_figures(job, x=end - 1e-13)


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
    assert all(edges == {"rise": "fall", "fall": "rise"} for arc in hd.arcs for edges in arc.edges)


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


# NON-UNATE AND THREE-STATE ARCS

def mux_values(job, delays):
    """One point of hd mux2_1 A0 to X, whose two side states give the given delays on both edges."""
    values = printed_levels(job.levels)
    for state_index, delay in enumerate(delays):
        tag = f"m0_{state_index}_0_0"
        rise = measured(delay, 2 * delay, e=1e-15 * (state_index + 1), v=1.8, v0=0.0, vc=1.8)
        fall = measured(delay + 5e-12, 3 * delay, e=2e-15 * (state_index + 1))
        values.update({f"{tag}_r_{name}": value for name, value in rise.items()})
        values.update({f"{tag}_f_{name}": value for name, value in fall.items()})
        values.update({f"s0_{state_index}_low": 1e-12, f"s0_{state_index}_high": 2e-12})
    return values


@pytest.mark.parametrize("delays,slowest", [([30e-12, 50e-12], 1), ([50e-12, 30e-12], 0)])
def test_mux_arc_holds_its_slowest_side_state(delays, slowest):
    levels = corners.fixed("hd")[:1]
    job = job_for("hd", "mux2_1", arc_index=0, levels=levels, slews=[0.01], loads=[0.0005])
    assert job.arc.related == "A0" and job.arc.states == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    values = mux_values(job, delays)
    result = job.tables(values)["tt_025C_1v80"]
    assert result["tables"]["cell_rise"][0][0] == pytest.approx(max(delays) * 1e9)
    assert result["tables"]["cell_fall"][0][0] == pytest.approx((max(delays) + 5e-12) * 1e9)
    assert result["tables"]["fall_transition"][0][0] == pytest.approx(3 * max(delays) * 1e9)
    assert result["slowest_state"] == {"rise": [[slowest]], "fall": [[slowest]]}

    # the same through one job a state
    assert joined_by_state(job, values) == job.tables(values)


def test_non_unate_arcs_split_by_sense():
    mux = cells.load_cell("hd", "mux2_1")
    select = [(arc.timing_sense, arc.states, arc.edges) for arc in mux.arcs if arc.related == "S"]
    assert select == [("positive_unate", [{"A0": 0, "A1": 1}], [{"rise": "rise", "fall": "fall"}]),
                      ("negative_unate", [{"A0": 1, "A1": 0}], [{"rise": "fall", "fall": "rise"}])]
    xor = cells.load_cell("hdll", "xor2_1")
    assert [(arc.related, arc.when, arc.states) for arc in xor.arcs] == [
        ("A", "(!B)", [{"B": 0}]), ("A", "(B)", [{"B": 1}]), ("B", "(!A)", [{"A": 0}]), ("B", "(A)", [{"A": 1}])]


def test_three_state_arcs():
    hd = cells.load_cell("hd", "ebufn_2")
    data, enable, disable = hd.arcs
    # the data arc only where the driver is on
    assert (data.related, data.states) == ("A", [{"TE_B": 0}])
    # enable: TE_B falls, Z leaves the other rail for A; disable: TE_B rises, 0 to Z is a rise
    assert (enable.kind, enable.states, enable.edges) == ("enable", [{"A": 0}, {"A": 1}],
                                                          [{"fall": "fall"}, {"fall": "rise"}])
    assert (disable.kind, disable.states, disable.edges) == ("disable", [{"A": 0}, {"A": 1}],
                                                             [{"rise": "rise"}, {"rise": "fall"}])
    assert disable.tables == ("cell_rise", "cell_fall") and disable.power_tables == ()
    hdll = cells.load_cell("hdll", "ebufn_2")
    assert [(arc.timing_type, arc.states, arc.tables) for arc in hdll.arcs[1:]] == [
        ("three_state_enable_rise", [{"A": 1}], ("cell_rise", "rise_transition")),
        ("three_state_enable_fall", [{"A": 0}], ("cell_fall", "fall_transition")),
        ("three_state_disable_rise", [{"A": 0}], ("cell_rise",)),
        ("three_state_disable_fall", [{"A": 1}], ("cell_fall",))]


@pytest.mark.parametrize("delays", [(40e-12, 25e-12), (25e-12, 40e-12)])
def test_disable_tables_take_each_edge_from_its_own_state(delays):
    levels = corners.fixed("hd")[:1]
    job = job_for("hd", "ebufn_2", arc_index=2, levels=levels, slews=[0.01], loads=[0.0032537])
    values = printed_levels(levels)
    for state_index, delay in enumerate(delays):
        tag = f"m0_{state_index}_0_0_r"
        values.update({f"{tag}_d": delay, f"{tag}_tc": 0.15e-9, f"{tag}_i0": 2e-4, f"{tag}_o0": 1e-12,
                       f"{tag}_k": 1.0, f"{tag}_n": 300})
    assert sorted(job.expected()) == sorted(values)
    result = job.tables(values)["tt_025C_1v80"]
    assert result["tables"] == {"cell_rise": [[delays[0] * 1e9]], "cell_fall": [[delays[1] * 1e9]]}

    # a driver that stays on never crosses
    values["m0_1_0_0_r_k"] = 0.0
    with pytest.raises(spice.MeasureError, match="never falls"):
        job.tables(values)


def test_enable_deck_holds_the_output_until_the_edge():
    job = job_for("hd", "ebufn_2", arc_index=1, levels=corners.fixed("hd")[:1], slews=[0.01], loads=[0.0032537])
    deck = job.deck()
    assert "shold y hold hctl 0 swhold" in deck
    state_one = deck.split("alter vs_A dc = 1.8", 1)[1]
    # held at ground for a rising Z, released for the operating points of the new state
    assert state_one.index("alter vhold dc = 0") < state_one.index("alter @vhctl[pwl] = [ 0 0 1 0 ]") \
        < state_one.index("op") < state_one.index("alter @vhctl[pwl] = [ 0 1 1.000000e-10 1 1.010000e-10 0 ]") \
        < state_one.index("tran")
    assert "vhalf" not in deck and "__probe" not in deck


def test_disable_deck_holds_the_output_at_half_the_supply():
    job = job_for("hd", "ebufn_2", arc_index=2, levels=corners.fixed("hd")[:1], slews=[0.01], loads=[0.0032537])
    deck = job.deck()
    assert "vhalf y 0 {vdd/2}" in deck and "shold" not in deck
    # the driver's two PMOS and two NMOS on Z, by the channel current of the MOSFET inside each aged copy
    assert job.drivers() == [("@m.x0.x0.msky130_fd_pr__pfet_01v8_hvt[id]", "p"),
                             ("@m.x0.x1.msky130_fd_pr__pfet_01v8_hvt[id]", "p"),
                             ("@m.x0.x8.msky130_fd_pr__nfet_01v8[id]", "n"),
                             ("@m.x0.x10.msky130_fd_pr__nfet_01v8[id]", "n")]
    # reset drops the save list, so each level names its vectors again
    body = deck.split("* level tt_025C_1v80", 1)[1]
    assert body.index("reset") < body.index("save v(in) @m.x0.x0.msky130_fd_pr__pfet_01v8_hvt[id]") < body.index("tran")
    # a 1 to Z edge (A high) follows the PMOS, a 0 to Z edge the NMOS
    rise = "\n".join(job.disable_measures("t", job.point(0.01, 0.0032537, 1.8), "rise", "fall"))
    assert "let drive = abs(@m.x0.x0.msky130_fd_pr__pfet_01v8_hvt[id]) + abs(@m.x0.x1." in rise
    assert "let opposite = abs(@m.x0.x8.msky130_fd_pr__nfet_01v8[id])" in rise


@pytest.mark.parametrize("order", [1, -1])
def test_each_table_holds_the_largest_of_its_states(order):
    """Delays that nearly tie and transitions that do not: the transition is the larger one, not the
    one of the state with the longer delay, so the table does not jump where the delays cross."""
    levels = corners.fixed("hd")[:1]
    job = job_for("hd", "mux2_1", arc_index=0, levels=levels, slews=[0.01], loads=[0.0005])
    cases = [(50e-12, 30e-12, 1e-15), (49e-12, 40e-12, 3e-15)][::order]
    values = printed_levels(levels)
    for state_index, (delay, slew, energy) in enumerate(cases):
        tag = f"m0_{state_index}_0_0"
        values.update({f"{tag}_r_{name}": value for name, value in
                       measured(delay, slew, e=energy, v=1.8, v0=0.0, vc=0.0).items()})
        values.update({f"{tag}_f_{name}": value for name, value in measured(delay, slew, e=energy).items()})
        values.update({f"s0_{state_index}_low": 0.0, f"s0_{state_index}_high": 0.0})
    result = job.tables(values)["tt_025C_1v80"]
    assert result["tables"]["cell_rise"][0][0] == pytest.approx(50e-3)
    assert result["tables"]["rise_transition"][0][0] == pytest.approx(40e-3)
    assert result["tables"]["fall_transition"][0][0] == pytest.approx(40e-3)
    assert result["tables"]["rise_power"][0][0] == pytest.approx(3e-3)
    assert result["slowest_state"]["rise"] == [[0 if order == 1 else 1]]

    assert joined_by_state(job, values)["tt_025C_1v80"] == result


def disable_case(**changes):
    values = {"d": 30e-12, "tc": 0.2e-9, "i0": 2e-4, "o0": 1e-12, "k": 1.0, "n": characterise.MAX_POINTS}
    return values | changes


def test_disable_delay_just_past_its_limits_fails():
    job = job_for("hd", "ebufn_2", arc_index=2, levels=corners.fixed("hd")[:1], slews=[0.01], loads=[0.0032537])
    point = job.point(0.01, 0.0032537, 1.8)
    assert characterise.disable_delay(disable_case(), "fall", 1.8, point, "test") == 30e-12
    assert characterise.disable_delay(disable_case(), "rise", 1.8, point, "test") == 30e-12
    with pytest.raises(spice.MeasureError, match="time points"):
        characterise.disable_delay(disable_case(n=characterise.MAX_POINTS + 1), "fall", 1.8, point, "test")

    # a driver hardly on, or with the devices of the other polarity on as well, is not the state of the edge
    with pytest.raises(spice.MeasureError, match="not a driver on and driving high"):
        characterise.disable_delay(disable_case(i0=0.99e-6, o0=0.0), "fall", 1.8, point, "test")
    characterise.disable_delay(disable_case(i0=1.01e-6, o0=0.0), "fall", 1.8, point, "test")
    with pytest.raises(spice.MeasureError, match="NMOS current .* driving low"):
        characterise.disable_delay(disable_case(o0=2.01e-6), "rise", 1.8, point, "test")
    characterise.disable_delay(disable_case(o0=1.99e-6), "rise", 1.8, point, "test")

    # exactly one crossing, after the edge starts
    with pytest.raises(spice.MeasureError, match="never falls"):
        characterise.disable_delay(disable_case(k=0.0), "fall", 1.8, point, "test")
    with pytest.raises(spice.MeasureError, match="3 times"):
        characterise.disable_delay(disable_case(k=3.0), "fall", 1.8, point, "test")
    with pytest.raises(spice.MeasureError, match="whole number"):
        characterise.disable_delay(disable_case(k=1.5), "fall", 1.8, point, "test")
    with pytest.raises(spice.MeasureError, match="before the edge"):
        characterise.disable_delay(disable_case(tc=characterise.LEAD - 1e-15), "fall", 1.8, point, "test")
    characterise.disable_delay(disable_case(tc=characterise.LEAD + 1e-15), "fall", 1.8, point, "test")


# MODEL LIBRARY OF THE CELL DECKS

KIT_SECTION = """\
* a kit's library
.lib ff
.include continuous/parameters_fet_ff.spice
.endl ff
.lib tt
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
{fets}
.include "corners/tt.spice"
.endl tt
"""


def kit_library(tmp_path, fets=".include continuous/models_fet.spice", fet_text=".subckt nfet d g s b\n.ends\n"):
    (tmp_path / "continuous").mkdir(exist_ok=True)
    (tmp_path / "continuous" / "models_fet.spice").write_text(fet_text)
    library = tmp_path / "sky130.lib.spice"
    library.write_text(KIT_SECTION.format(fets=fets))
    return library, tmp_path / "continuous" / "models_fet.spice"


def test_cell_models_keep_the_tt_section_without_the_fet_file(tmp_path):
    library, fets = kit_library(tmp_path)
    lines = characterise.cell_models_text(library, fets).splitlines()
    assert lines[1:] == [".lib tt", ".param mismatch_factor=1",
                         f'.include "{tmp_path / "continuous" / "parameters_fet_tt.spice"}"',
                         f'.include "{tmp_path / "corners" / "tt.spice"}"', ".endl tt"]


@pytest.mark.parametrize("fets,match", [("", "0 times"),
                                        (".include continuous/models_fet.spice\n.include continuous/models_fet.spice",
                                         "2 times")])
def test_tt_section_without_its_fet_file_once_fails(tmp_path, fets, match):
    library, fet_file = kit_library(tmp_path, fets)
    with pytest.raises(ValueError, match=match):
        characterise.cell_models_text(library, fet_file)


def test_library_without_a_closed_tt_section_fails(tmp_path):
    library, fets = kit_library(tmp_path)
    library.write_text(library.read_text().replace(".endl tt\n", ""))
    with pytest.raises(ValueError, match="no section tt"):
        characterise.cell_models_text(library, fets)


@pytest.mark.parametrize("fet_text,match", [
    (".param sw_vth0=0.01\n.subckt nfet d g s b\n.ends\n", ".param outside a subcircuit"),
    (".subckt nfet d g s b\n.ends\n.option scale=1u\n", ".option outside a subcircuit"),
    (".subckt nfet d g s b\n.param l=1\n", "without its .ends")])
def test_fet_file_with_more_than_subcircuits_fails(tmp_path, fet_text, match):
    library, fets = kit_library(tmp_path, fet_text=fet_text)
    with pytest.raises(ValueError, match=match):
        characterise.cell_models_text(library, fets)


def test_kit_fet_file_holds_subcircuits_alone():
    characterise.fet_file_is_subcircuits(kit.read_text(kit.MODEL_FETS), kit.MODEL_FETS)
    assert f'.include "{kit.MODEL_FETS}"' not in characterise.cell_models_text()


def test_flop_point_on_cell_models_matches_the_kit_library(tmp_path, monkeypatch):
    """dfrtp_1 holds all three aged devices, and the special NFET's copy reads the kit's legacy corner
    parameters, which the cell library keeps."""
    level = corners.fixed("hd")[1]
    cell = cells.load_cell("hd", "dfrtp_1")
    arc = next(arc for arc in cell.arcs if arc.timing_type == "rising_edge")
    found = {}
    for name, models in (("cell", characterise.cell_models()), ("kit", kit.MODELS)):
        monkeypatch.setattr(characterise, "cell_models", lambda models=models: models)
        job = characterise.state_jobs(cell, arc, [level], arc.index_1[:1], arc.index_2[:1], tmp_path / name,
                                      flop.FlopDelayJob)[0]
        assert f'.lib "{models}" tt' in job.deck()
        found[name] = job.run()[level.name]
    assert found["cell"] == found["kit"]


def test_kit_fet_in_a_cell_deck_fails(tmp_path):
    deck = (f'* a kit FET on the cell models\n.lib "{characterise.cell_models()}" tt\n'
            "vd d 0 1.8\nx0 d d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.MeasureError):
        spice.run(deck, tmp_path, "kit_fet")
    assert "unknown subckt: x0" in (tmp_path / "kit_fet.log").read_text()


# POOL ORDER

@pytest.mark.parametrize("lib,short", [("hd", "ebufn_2"), ("hd", "dfrtp_1"), ("hdll", "xor2_1")])
def test_transients_are_the_tran_lines_of_each_deck(lib, short):
    from frayguard import constraints, flow
    levels = corners.by_name(lib, ["tt_025C_1v80", "tt_025C_1v80_nbti25"])
    jobs = [job for job in flow.cell_jobs(flow.load(lib, short), levels)[0]
            if not isinstance(job, constraints.ConstraintJob)]
    assert len({type(job) for job in jobs}) >= 3
    for job in jobs:
        assert job.transients() == job.deck().count("\ntran "), job.folder.name
