from pathlib import Path

import pytest

from frayguard import corners, vthcheck

PAIR = Path(__file__).resolve().parent / "cases" / "vth_pair.spice"


def shift(device, kind, level, aged):
    return vthcheck.Shift("hd", "vth_pair", device, kind, "tt_025C_1v80_nbti25", level, 1.0, aged)


def printed_lines(names):
    return "\n".join(f"@@ {name} = 0.5" for name in names)


# COMPARISON RULE

@pytest.mark.parametrize("relative,level,expected", [
    (0.25 * 1.0099, 0.25, True), (0.25 * 1.0101, 0.25, False),
    (0.25 * 0.9901, 0.25, True), (0.25 * 0.9899, 0.25, False),
    (0.99e-4, 0.0, True), (-0.99e-4, 0.0, True),
    (1.01e-4, 0.0, False), (-1.01e-4, 0.0, False)])
def test_rule_at_its_limit(relative, level, expected):
    assert vthcheck.passes(relative, level) is expected


# WORST ERROR

@pytest.mark.parametrize("order", [1, -1])
def test_report_picks_worst(tmp_path, order):
    group = [shift("X0", "p", 0.25, 1.251), shift("X1", "p", 0.25, 1.247),
             shift("X2", "n", 0.0, 1.00002), shift("X3", "n", 0.0, 0.99995)][::order]
    row, = vthcheck.summary(group)
    assert row.devices == 4
    assert row.pmos_error == pytest.approx(-0.003)
    assert row.nmos_error == pytest.approx(-0.00005)

    report = vthcheck.write_report([row], [], tmp_path / "vth_check.md", "test", 0.0, 1)
    assert "| -0.300 (-1.20% of level) |" in report.read_text()


# PRINTED LINES

@pytest.fixture(scope="module")
def pair():
    cell, devices = vthcheck.read_devices(PAIR)
    levels = corners.fixed("hd")
    return vthcheck.expected_names(cell, devices, levels), levels


@pytest.mark.parametrize("bad", ["@@ m1_0 = ", "@@ m1_0 = 0.7x"])
def test_garbled_measure_fails(pair, bad):
    names, levels = pair
    text = printed_lines(name for name in names if name != "m1_0") + "\n" + bad
    with pytest.raises(vthcheck.CheckError, match=f"vth_pair X0 .* at {levels[1].name}"):
        vthcheck.read_values(text, names)


def test_missing_measure_fails(pair):
    names, levels = pair
    text = printed_lines(name for name in names if name != "m2_1")
    with pytest.raises(vthcheck.CheckError, match=f"vth_pair X1 .* at {levels[2].name}"):
        vthcheck.read_values(text, names)


def test_level_left_with_other_values_fails(pair):
    names, levels = pair
    values = {name: 0.0 for name in names}
    values["p1_vdd"] = levels[1].vdd
    with pytest.raises(vthcheck.CheckError, match=f"{levels[1].name} ran with nbti = 0.0"):
        vthcheck.check_level_params(values, 1, levels[1])


# NETLISTS

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(vthcheck.CheckError, match="netlist folder missing"):
        vthcheck.collect(tmp_path / "netlist")

    (tmp_path / "netlist" / "hd").mkdir(parents=True)
    (tmp_path / "netlist" / "hd" / "sky130_fd_sc_hd__a21oi_2.spice").write_text(PAIR.read_text())
    with pytest.raises(vthcheck.CheckError, match="sky130_fd_sc_hd__mux2_1"):
        vthcheck.collect(tmp_path / "netlist", libraries=["hd"])


def test_missing_folder_fails_the_command(tmp_path, aged_models):
    report = tmp_path / "vth_check.md"
    status = vthcheck.main(["--netlists", str(tmp_path / "netlist"), "--aged", str(aged_models),
                            "--report", str(report)])
    assert status == 1
    assert "Result: fail." in report.read_text()


def test_pair_moves_by_its_levels(tmp_path, aged_models):
    job = vthcheck.Job("hd", PAIR, aged_models, tmp_path)
    shifts = vthcheck.check_netlist(job)
    assert len(shifts) == 2 * len(corners.fixed("hd"))
    failing = [item.describe() for item in shifts if not item.passes()]
    assert not failing
    moved = {(item.device, item.corner): item.relative for item in shifts}
    assert moved[("X0", "tt_025C_1v80_nbti30")] == pytest.approx(0.30, rel=0.01)
    assert moved[("X1", "tt_025C_1v80_pbti10")] == pytest.approx(0.10, rel=0.01)
