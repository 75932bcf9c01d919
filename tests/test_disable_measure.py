import numpy as np
import pytest

from frayguard import cells, characterise, corners, spice


def disable_job(lib, edge, levels, slews, loads, folder):
    """The disable arc of ebufn_2 that gives the output edge (hdll splits them by A)."""
    cell = cells.load_cell(lib, "ebufn_2")
    arc = next(arc for arc in cell.arcs if arc.kind == "disable" and f"cell_{edge}" in arc.tables)
    return characterise.DelayJob(cell, arc, levels, slews, loads, folder)


# THE MEASURE ON MADE-UP CURRENTS

def made_up_delay(tmp_path, name, shape, opposite=0.0):
    """The disable measure lines on a made-up driver current that follows shape (time in ps, current
    in uA, carried as volts by a source) and a made-up current of the devices that are off; the
    input is at 50% at 110 ps."""
    levels = corners.fixed("hd")[:1]
    job = disable_job("hd", "fall", levels, [0.01], [0.0032537], tmp_path / "unused")
    point = job.point(0.01, 0.0032537, 1.8)
    tag = "m0_0_0_0_r"
    wave = " ".join(f"{time}p {current}u" for time, current in shape)
    deck = "\n".join(["* disable measure on made-up currents",
                      "vin in 0 pwl(0 0 100p 0 120p 1.8)",
                      f"vdrive drive 0 pwl({wave})",
                      f"voff off 0 {opposite}u",
                      ".control", "tran 0.5p 1n", "let drive = v(drive)", "let opposite = v(off)",
                      *characterise.disable_crossing(tag, job.thresholds, point, "rise"), ".endc", ".end", ""])
    text = spice.run(deck, tmp_path / name, "disable")
    measured = spice.parse(text, [f"{tag}_{quantity}" for quantity in characterise.DISABLE_QUANTITIES],
                           prefix="@@ ")
    measured = {quantity: measured[f"{tag}_{quantity}"] for quantity in characterise.DISABLE_QUANTITIES}
    return characterise.disable_delay(measured, "rise", 1.8, point, name)


def test_current_just_past_ten_percent(tmp_path):
    # 100 uA falls to 9.9 uA between 150 and 250 ps: 10 uA at 150 + 100 x 90 / 90.1 ps
    delay = made_up_delay(tmp_path, "past", [(0, 100), (150, 100), (250, 9.9), (1000, 9.9)])
    assert delay == pytest.approx((150 + 100 * 90 / 90.1 - 110) * 1e-12, abs=0.05e-12)


def test_current_just_short_of_ten_percent_fails(tmp_path):
    with pytest.raises(spice.MeasureError, match="never falls"):
        made_up_delay(tmp_path, "short", [(0, 100), (150, 100), (250, 10.1), (1000, 10.1)])


def test_current_that_never_falls_fails(tmp_path):
    with pytest.raises(spice.MeasureError, match="never falls"):
        made_up_delay(tmp_path, "never", [(0, 100), (1000, 100)])


def test_current_that_falls_before_the_edge_fails(tmp_path):
    with pytest.raises(spice.MeasureError, match="before the edge"):
        made_up_delay(tmp_path, "early", [(0, 100), (40, 100), (80, 1), (1000, 1)])


def test_current_that_crosses_twice_fails(tmp_path):
    # a dip below 10% and back, as the stiff source's own current does, then the fall
    with pytest.raises(spice.MeasureError, match="3 times"):
        made_up_delay(tmp_path, "twice", [(0, 100), (150, 100), (170, 8), (190, 50), (250, 1), (1000, 1)])


def test_other_devices_just_past_their_share_fail(tmp_path):
    shape = [(0, 100), (150, 100), (250, 9.9), (1000, 9.9)]
    made_up_delay(tmp_path, "off_inside", shape, opposite=0.99)
    with pytest.raises(spice.MeasureError, match="not a driver on"):
        made_up_delay(tmp_path, "off_past", shape, opposite=1.01)


# THE MEASURE ON THE CELL

def test_delay_does_not_follow_the_load(tmp_path):
    levels = corners.by_name("hd", ["tt_025C_1v80_nbti30"])
    for edge in ("rise", "fall"):
        job = disable_job("hd", edge, levels, [0.1224740], [0.0106732, 0.0213464], tmp_path / edge)
        row = job.run()[levels[0].name]["tables"][f"cell_{edge}"][0]
        print(f"hd nbti30 cell_{edge} at 0.122 ns: {row[0] * 1e3:.3f} ps at 10.7 fF, {row[1] * 1e3:.3f} ps at 21.3 fF")
        assert row[1] == pytest.approx(row[0], rel=0.01)


SCAN = np.geomspace(0.01, 0.2, 14)


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_no_step_between_neighbouring_slews(tmp_path, lib):
    """Between two slews the 50% point of the input moves by half the change of its full ramp, so a
    driver that turns off at any fixed input level moves against it by at most that much. The
    current into the stiff source itself stepped by 25.8 ps between 0.0158 and 0.0200 ns (hd nbti30),
    against 3.5 ps allowed."""
    levels = corners.by_name(lib, ["tt_025C_1v80_nbti30"])
    for edge in ("rise", "fall"):
        job = disable_job(lib, edge, levels, SCAN, [0.0106732], tmp_path / edge)
        delays = [row[0] for row in job.run()[levels[0].name]["tables"][f"cell_{edge}"]]
        ramps = [job.thresholds.ramp(slew * 1e-9) * 1e9 for slew in SCAN]
        print(f"{lib} nbti30 cell_{edge} (ps): " + ", ".join(f"{slew:.4f} ns {delay * 1e3:.2f}"
                                                             for slew, delay in zip(SCAN, delays)))
        for index in range(1, len(SCAN)):
            step = abs(delays[index] - delays[index - 1])
            allowed = 0.5 * (ramps[index] - ramps[index - 1])
            assert step <= allowed, (f"{lib} cell_{edge} between {SCAN[index - 1]:.4f} and {SCAN[index]:.4f} ns: "
                                     f"{step * 1e3:.2f} ps against {allowed * 1e3:.2f} ps")


def test_one_point_against_the_check_s_own_simulation(tmp_path):
    """The characteriser's delay at the middle point of the check's fixture against check-disable's
    deck (a fixed 0.5 ps step, the crossing found in numpy), both edges, fresh."""
    from pathlib import Path

    from frayguard import disablecheck
    case = Path(__file__).resolve().parent / "cases" / "disable_hd_ebufn_2.lib"
    level = corners.fixed("hd")[0]
    second = {result.point.table: result for result in disablecheck.check_corner("hd", level, case, tmp_path / "check")}
    for edge in ("rise", "fall"):
        point = second[f"cell_{edge}"].point
        job = disable_job("hd", edge, [level], [point.slew], [point.load], tmp_path / edge)
        delay = job.run()[level.name]["tables"][f"cell_{edge}"][0][0]
        simulated = second[f"cell_{edge}"].simulated
        print(f"hd fresh cell_{edge} at {point.slew} ns, {point.load} pF: {delay * 1e3:.3f} ps, "
              f"check-disable {simulated * 1e3:.3f} ps")
        assert delay == pytest.approx(simulated, rel=0.01)


def test_no_step_where_the_ramp_ends_at_the_crossing(tmp_path):
    """hdll nbti25 1 to Z around 0.11 ns, where TE_B reaches the rail as the current passes 10%. The
    devices' terminal current stepped there by 10.5 ps between 0.106 and 0.110 ns and crossed 10%
    three times at 0.1095 ns; their conduction current does neither."""
    levels = corners.by_name("hdll", ["tt_025C_1v80_nbti25"])
    slews = [0.100, 0.106, 0.108, 0.109, 0.1095, 0.110, 0.111, 0.113]
    job = disable_job("hdll", "fall", levels, slews, [0.0094883], tmp_path / "ramp_end")
    delays = [row[0] for row in job.run()[levels[0].name]["tables"]["cell_fall"]]
    print("hdll nbti25 cell_fall (ps): " + ", ".join(f"{slew} ns {delay * 1e3:.2f}" for slew, delay in zip(slews, delays)))
    for index in range(1, len(slews)):
        allowed = 0.5 * (job.thresholds.ramp(slews[index] * 1e-9) - job.thresholds.ramp(slews[index - 1] * 1e-9)) * 1e9
        assert abs(delays[index] - delays[index - 1]) <= allowed
