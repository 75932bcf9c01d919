import math

import numpy as np
import pytest

from frayguard import assemble, cells, constraints, corners, flow, pending, refine

CELL = "sky130_fd_sc_hd__dfrtp_1"
FRESH = "tt_025C_1v80"
NBTI30 = "tt_025C_1v80_nbti30"
AXIS = [0.01, 0.5, 1.5]
CENTRES = [0.255, 1.0]


def group_tables(values, centres):
    """Rise and fall tables of one corner: a grid and its centres on the kit's 3 x 3 axes."""
    return ({FRESH: {"rise_constraint": values[0], "fall_constraint": values[1]}},
            {FRESH: {"rise_constraint": centres[0], "fall_constraint": centres[1]}})


def flat(value, size=3):
    return [[value] * size for _ in range(size)]


def centre_table(miss_ns, base=0.2):
    """Centres equal to the linear value except the first, which sits miss_ns below it."""
    table = [[base, base], [base, base]]
    table[0][0] = base - miss_ns
    return table


# REFINEMENT OF A CONSTRAINT GROUP

@pytest.mark.parametrize("order", [0, 1])
def test_the_worse_of_two_tables_is_the_group_worst_in_either_order(order):
    small, large = centre_table(0.003), centre_table(0.008)
    centres = [small, large] if order == 0 else [large, small]
    tables, measured = group_tables([flat(0.2), flat(0.2)], centres)
    check = refine.check_constraint(AXIS, AXIS, tables, measured)
    assert check.worst.table == ("fall_constraint" if order == 0 else "rise_constraint")
    assert check.worst.ps == pytest.approx(8.0)


@pytest.mark.parametrize("percent,passes", [(4.9, True), (5.1, False)])
def test_a_table_just_inside_or_past_five_percent(percent, passes):
    # 5% of a 0.2 ns constraint is 10 ps, well over the 2 ps floor
    measured = 0.2 / (1 + percent / 100)
    tables, centres = group_tables([flat(0.2), flat(0.2)], [centre_table(0.2 - measured), centre_table(0.0)])
    check = refine.check_constraint(AXIS, AXIS, tables, centres)
    assert check.passed is passes
    assert check.worst.percent == pytest.approx(percent, abs=1e-6)
    assert (FRESH in check.missed) is not passes


@pytest.mark.parametrize("miss,splits", [(0.00099, False), (0.00101, True)])
def test_a_centre_past_one_picosecond_splits_both_of_its_intervals(miss, splits):
    # 2.5% of 0.02 ns is 0.5 ps, so 1 ps is the bound
    tables, centres = group_tables([flat(0.02), flat(0.02)], [centre_table(miss, 0.02), centre_table(0.0, 0.02)])
    step = refine.refine_constraint(AXIS, AXIS, tables, centres)
    wanted = [0.01, 0.255, 0.5, 1.5] if splits else AXIS
    assert step.index_1 == pytest.approx(wanted) and step.index_2 == pytest.approx(wanted)


def test_a_pulse_width_splits_its_one_axis_only():
    tables = {FRESH: {"fall_constraint": [0.3, 0.4, 0.6]}}
    centres = {FRESH: {"fall_constraint": [0.35, 0.47]}}
    step = refine.refine_constraint(AXIS, None, tables, centres)
    assert step.index_2 is None
    assert step.index_1 == pytest.approx([0.01, 0.5, 1.0, 1.5])
    check = refine.check_constraint(AXIS, None, tables, centres)
    # 0.5 against 0.47 ns is 6.4%
    assert not check.passed and check.worst.point[0] == pytest.approx(1.0)
    assert refine.describe_constraint(check.worst, True).startswith("fall_constraint at tt_025C_1v80, slew 1 ns")


def test_a_garbled_pulse_width_table_fails():
    with pytest.raises(ValueError, match="not one row"):
        refine.check_constraint(AXIS, None, {FRESH: {"fall_constraint": [[0.3, 0.4, 0.6]]}},
                                {FRESH: {"fall_constraint": [0.35, 0.47]}})
    with pytest.raises(ValueError, match="shape"):
        refine.check_constraint(AXIS, None, {FRESH: {"fall_constraint": [0.3, 0.4]}},
                                {FRESH: {"fall_constraint": [0.35, 0.47]}})


# INTERPOLATION ON REFINED AXES

INDEX_1 = [0.01, 0.255, 0.5, 1.5]
INDEX_2 = [0.01, 0.1325, 0.255, 0.5, 1.5]


def known_table(function):
    return {flow.point_key((x, y)): function(x, y) for x in INDEX_1 for y in INDEX_2}


def test_interpolation_off_the_grid_in_both_axes_and_in_the_last_interval():
    # every corner differs: a plane plus a cross term
    known = known_table(lambda x, y: 0.1 + 0.2 * x - 0.05 * y + 0.3 * x * y)
    for x, y in [(0.3, 0.2), (1.2, 0.07), (1.4, 1.1), (0.05, 1.4)]:
        i = refine.interval(INDEX_1, x)
        j = refine.interval(INDEX_2, y)
        x0, x1, y0, y1 = INDEX_1[i], INDEX_1[i + 1], INDEX_2[j], INDEX_2[j + 1]
        t, u = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
        corner = {(a, b): known[flow.point_key((a, b))] for a in (x0, x1) for b in (y0, y1)}
        hand = ((1 - t) * (1 - u) * corner[x0, y0] + t * (1 - u) * corner[x1, y0]
                + (1 - t) * u * corner[x0, y1] + t * u * corner[x1, y1])
        assert flow.interpolate(known, INDEX_1, INDEX_2, (x, y)) == pytest.approx(hand, abs=1e-12)
    # the last interval of both axes, whose far end is the last index value
    assert refine.interval(INDEX_1, 1.5) == 2 and refine.interval(INDEX_2, 1.5) == 3
    assert flow.interpolate(known, INDEX_1, INDEX_2, (1.5, 1.5)) == pytest.approx(known[(1.5, 1.5)])


def test_pulse_width_interpolation_off_the_grid_and_in_the_last_interval():
    known = {flow.point_key((x, x)): value for x, value in zip(INDEX_1, [0.31, 0.35, 0.42, 0.66])}
    assert flow.interpolate(known, INDEX_1, None, (1.0, 1.0)) == pytest.approx(0.42 + 0.5 * 0.24)
    assert flow.interpolate(known, INDEX_1, None, (0.1, 0.1)) == pytest.approx(0.31 + 0.09 / 0.245 * 0.04)


def test_a_point_never_measured_is_an_error():
    known = known_table(lambda x, y: x + y)
    del known[(1.5, 1.5)]
    with pytest.raises(KeyError):
        flow.interpolate(known, INDEX_1, INDEX_2, (1.2, 1.2))


# THE KIT'S POINTS ON THE REFINED AXES

def refined_entry():
    table = [[round(0.1 + i * 0.01 + j * 0.001, 6) for j in range(len(INDEX_2))] for i in range(len(INDEX_1))]
    return {"index_1": INDEX_1, "index_2": INDEX_2, "tables": {FRESH: {"rise_constraint": table}}}


def kit_constraint():
    return cells.Constraint("D", "CLK", "setup_rising", ("rise_constraint",), AXIS, AXIS)


def test_the_run_replaces_the_kit_points_of_the_refined_table():
    entry = refined_entry()
    committed = np.array(entry["tables"][FRESH]["rise_constraint"])
    rows, columns = [0, 2, 3], [0, 3, 4]
    measured = committed[np.ix_(rows, columns)] + 0.0002
    table = np.array(flow.on_refined_axes(kit_constraint(), entry, FRESH, "rise_constraint", measured))
    assert np.allclose(table[np.ix_(rows, columns)], measured)
    # the points the run does not repeat keep their committed values
    assert table[1, 1] == committed[1, 1] and table[3, 2] == committed[3, 2]


@pytest.mark.parametrize("moved,fails", [(0.00024, False), (0.00026, True), (-0.00026, True)])
def test_a_committed_value_may_move_by_the_final_interval_only(moved, fails):
    entry = refined_entry()
    measured = np.array(entry["tables"][FRESH]["rise_constraint"])[np.ix_([0, 2, 3], [0, 3, 4])]
    measured[2, 1] += moved
    if fails:
        with pytest.raises(ValueError, match="moves a committed value"):
            flow.on_refined_axes(kit_constraint(), entry, FRESH, "rise_constraint", measured)
    else:
        flow.on_refined_axes(kit_constraint(), entry, FRESH, "rise_constraint", measured)


def test_a_kit_point_off_the_refined_axis_or_a_missing_corner_fails():
    entry = refined_entry()
    measured = np.zeros((3, 3))
    entry["index_1"] = [0.01, 0.255, 0.6, 1.5]
    with pytest.raises(ValueError, match="not on the refined axis"):
        flow.on_refined_axes(kit_constraint(), entry, FRESH, "rise_constraint", measured)
    with pytest.raises(KeyError, match="no values at this corner"):
        flow.on_refined_axes(kit_constraint(), refined_entry(), NBTI30, "rise_constraint", measured)


# LEFT OUT

def failed_constraints(corner, pct, ps):
    return {"CLK_D_setup_rising": {"constraint": "D setup_rising CLK", "passed": False,
                                   "missed": {corner: {"worst": "fall_constraint", "pct": pct, "ps": ps}}},
            "CLK_D_hold_rising": {"constraint": "D hold_rising CLK", "passed": True}}


def test_a_missed_constraint_leaves_the_cell_out_at_its_corner():
    found = flow.missed_corners(CELL, {}, "hd", failed_constraints(NBTI30, 5.1, 9.8))
    assert list(found) == [NBTI30]
    assert found[NBTI30] == [{"arc": "D setup_rising CLK", "worst": "fall_constraint", "pct": 5.1, "ps": 9.8}]
    broken = failed_constraints(NBTI30, 5.1, 9.8)
    del broken["CLK_D_setup_rising"]["missed"]
    with pytest.raises(ValueError, match="at no corner"):
        flow.missed_corners(CELL, {}, "hd", broken)


def test_a_cell_left_out_for_a_constraint_needs_its_pending_row(tmp_path, monkeypatch):
    # the first corner of the library, so nothing else is read before it
    document = {CELL: failed_constraints(FRESH, 5.1, 9.8)}
    monkeypatch.setattr(flow, "load_constraint_document", lambda lib: document)
    path = tmp_path / "pending"
    path.write_text("other:row  a reason\n")
    monkeypatch.setattr(pending, "PENDING", path)
    monkeypatch.setattr(assemble.liberty_writer, "write_library", lambda *args: pytest.fail("library written"))
    with pytest.raises(pending.LeftOut, match=f"{CELL} is left out at {FRESH}"):
        assemble.assemble("hd", [CELL])


# THE REFINEMENT LOOP

def stand_in_value(point, level, case):
    """A smooth constraint surface of each kind, later at the aged corners."""
    related, constrained = point
    base = {"setup": 0.1, "hold": -0.1, "recovery": -0.2, "removal": 0.5, "pulse": 0.4}[case.kind]
    return base + 0.05 * math.sqrt(related) + 0.03 * constrained ** 2 + (0.01 if "nbti" in level.name else 0.0)


def test_refinement_measures_each_point_once_and_brackets_it_about_its_prediction(monkeypatch):
    seen = {}

    def run_all(jobs, log=print):
        found = []
        for job in jobs:
            result = {}
            for level in job.levels:
                values = []
                for index, point in enumerate(job.points):
                    key = (job.constraint.key, job.case.table, str(job.case.static), level.name, point)
                    assert key not in seen, f"{key} measured twice"
                    seen[key] = True
                    value = stand_in_value(point, level, job.case)
                    predicted = job.predictions.get(level.name)
                    if predicted:
                        centre, half = predicted[index]
                        assert half >= constraints.PREDICTED_HALF
                        assert abs(centre - value) <= half * 2 ** constraints.PREDICTED_WIDENINGS
                    values.append(round(value / constraints.RESOLUTION) * constraints.RESOLUTION)
                result[level.name] = {"values": values, "references": [0.3] * len(values)}
            found.append(result)
        return found

    written = {}
    monkeypatch.setattr(flow, "run_all", run_all)
    monkeypatch.setattr(flow, "write_constraint_grids", lambda lib, groups: written.setdefault(lib, groups))
    groups = flow.refine_constraints(["hd"], ["dfrtp_1"], log=lambda text: None)
    assert written["hd"] == groups and len(groups) == 6
    for group in groups:
        index_1, index_2 = group.axes
        # the kit's points stay, and every new one is a midpoint
        assert set(AXIS) <= set(index_1)
        assert len(index_1) <= refine.MAX_POINTS
        entry = flow.constraint_entry(group)
        assert entry["passed"] and set(entry["tables"]) == {level.name for level in corners.fixed("hd")}
        shape = (len(index_1),) if index_2 is None else (len(index_1), len(index_2))
        assert np.shape(entry["tables"][FRESH][group.constraint.tables[0]]) == shape
    setup = next(group for group in groups if group.constraint.timing_type == "setup_rising")
    assert len(setup.constraint.index_1) > 3


# A CROWDED AXIS

def test_a_crowded_axis_is_widened_with_every_midpoint_it_asks_for():
    # both axes hold 12 points, so each has room for one midpoint and asks for two
    axis = [0.01 * 2 ** k for k in range(12)]
    grid = [[0.2] * 12 for _ in range(12)]
    centres = [[0.2] * 11 for _ in range(11)]
    centres[0][0] = centres[5][5] = 0.19
    step = refine.refine_constraint(axis, axis, {FRESH: {"rise_constraint": grid}},
                                    {FRESH: {"rise_constraint": centres}})
    assert step.crowded and (step.room_1, step.added_1) == (1, 2) and (step.room_2, step.added_2) == (1, 2)
    assert len(step.index_1) == 14 and len(step.index_2) == 14


def test_an_uncrowded_axis_is_not_crowded():
    tables, centres = group_tables([flat(0.2), flat(0.2)], [centre_table(0.005), centre_table(0.0)])
    step = refine.refine_constraint(AXIS, AXIS, tables, centres)
    assert not step.crowded and step.added_1 == 1 and step.room_1 == 10


@pytest.mark.parametrize("order", [0, 1])
def test_the_room_goes_to_the_midpoint_whose_own_axis_misses_most(order):
    # two midpoints, room for one: the first lies 3 ps off its neighbours' line, the second 1.5 ps
    old = [0.0, 1.0, 2.0]
    wide = [0.0, 0.5, 1.0, 1.5, 2.0]
    bent = [0.1, 0.097, 0.1, 0.1015, 0.1]
    row = bent if order == 0 else bent[::-1]
    kept = refine.choose_midpoints(old, wide, 1, [[0.1] * 5, row])
    assert kept == ([0.0, 0.5, 1.0, 2.0] if order == 0 else [0.0, 1.0, 1.5, 2.0])


@pytest.mark.parametrize("off_ns,first", [(0.00099, False), (0.00101, True)])
def test_a_midpoint_just_past_one_picosecond_outranks_one_just_inside(off_ns, first):
    # the bound is 2.5% or 1 ps; the other midpoint lies exactly 1 ps off its line
    wide = [0.0, 0.5, 1.0, 1.5, 2.0]
    row = [0.02, 0.02 - off_ns, 0.02, 0.019, 0.02]
    kept = refine.choose_midpoints([0.0, 1.0, 2.0], wide, 1, [row])
    assert (0.5 in kept) is first and (1.5 in kept) is not first


def test_room_for_every_midpoint_keeps_them_all():
    wide = [0.0, 0.5, 1.0, 1.5, 2.0]
    assert refine.choose_midpoints([0.0, 1.0, 2.0], wide, 2, []) == wide


@pytest.mark.parametrize("wide,message", [([0.0, 0.5, 2.0], "lacks a point"),
                                          ([0.0, 0.4, 1.0, 2.0], "not the midpoint")])
def test_a_garbled_widened_axis_fails(wide, message):
    with pytest.raises(ValueError, match=message):
        refine.choose_midpoints([0.0, 1.0, 2.0], wide, 0, [[0.1] * len(wide)])


def test_a_row_of_the_wrong_length_fails():
    with pytest.raises(ValueError, match="shape"):
        refine.choose_midpoints([0.0, 1.0, 2.0], [0.0, 0.5, 1.0, 1.5, 2.0], 1, [[0.1] * 4])


class CrowdedGroup:
    """A group after a pass that asked for two related-slew midpoints with room for one."""

    def __init__(self, bent_row):
        self.history = [([0.0, 1.0, 2.0], [0.01, 0.5])]
        self.constraint = type("Constraint", (), {"index_1": [0.0, 0.5, 1.0, 1.5, 2.0], "index_2": [0.01, 0.5],
                                                  "name": "D setup_rising CLK"})()
        self.cell = type("Cell", (), {"name": CELL})()
        self.bent_row = bent_row

    @property
    def axes(self):
        return self.constraint.index_1, self.constraint.index_2

    def tables(self, index_1, index_2):
        rows = [[0.1, 0.1] for _ in index_1]
        rows[self.bent_row] = [0.095, 0.1]
        return {FRESH: {"rise_constraint": rows, "fall_constraint": [[0.2, 0.2] for _ in index_1]}}


@pytest.mark.parametrize("bent_row,kept", [(1, 0.5), (3, 1.5)])
def test_a_crowded_group_keeps_the_midpoint_whose_row_bends(bent_row, kept):
    group = CrowdedGroup(bent_row)
    step = refine.ConstraintRefinement(group.constraint.index_1, group.constraint.index_2, [], 1, 11, 2, 0)
    flow.keep_midpoints(group, step, log=lambda text: None)
    assert group.constraint.index_1 == sorted([0.0, 1.0, 2.0, kept])
    assert group.constraint.index_2 == [0.01, 0.5]
