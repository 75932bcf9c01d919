from pathlib import Path

import numpy as np
import pytest

from frayguard import assemble, corners, disablecheck

CASE = Path(__file__).resolve().parent / "cases" / "disable_hd_ebufn_2.lib"
VDD = 1.8
TIMES = np.linspace(0, 1e-9, 201)


def enable_ramp(top=VDD):
    return np.interp(TIMES, [0, 0.1e-9, 0.302e-9, 1e-9], [0, 0, top, top])


def output_move(driven, share, sign):
    moved = driven + sign * share * VDD
    return np.interp(TIMES, [0, 0.25e-9, 0.45e-9, 1e-9], [driven, driven, moved, moved])


def point(value, simulated):
    found = disablecheck.Point("hd", "tt_025C_1v80", "three_state_disable", "cell_rise", 0.12, 0.01, value)
    return disablecheck.Result(found, simulated)


# COMPARISON RULE

@pytest.mark.parametrize("simulated", [0.1, -0.1])
@pytest.mark.parametrize("share,expected", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_rule_at_five_percent(simulated, share, expected):
    assert disablecheck.passes(simulated + share * abs(simulated), simulated) is expected


@pytest.mark.parametrize("offset,expected", [(1.9e-3, True), (-1.9e-3, True), (2.1e-3, False), (-2.1e-3, False)])
def test_rule_at_two_picoseconds(offset, expected):
    assert disablecheck.passes(0.01 + offset, 0.01) is expected


# CROSSINGS

@pytest.mark.parametrize("edge,driven,sign", [("rise", 0.25, 1), ("fall", 1.03, -1)])
def test_move_just_past_ten_percent(edge, driven, sign):
    delay = disablecheck.disable_delay(TIMES, enable_ramp(), output_move(driven, 0.101, sign), VDD, edge, 0.5, "case")
    moved_at = 0.25e-9 + 0.2e-9 * 0.1 / 0.101
    assert delay == pytest.approx(moved_at - 0.201e-9, abs=1e-16)


@pytest.mark.parametrize("edge,driven,sign", [("rise", 0.25, 1), ("fall", 1.03, -1)])
def test_move_short_of_ten_percent_fails(edge, driven, sign):
    with pytest.raises(disablecheck.CheckError, match="case Z: never"):
        disablecheck.disable_delay(TIMES, enable_ramp(), output_move(driven, 0.099, sign), VDD, edge, 0.5, "case")


def test_negative_delay():
    output = np.interp(TIMES, [0, 0.12e-9, 0.14e-9, 1e-9], [0.25, 0.25, 0.55, 0.55])
    delay = disablecheck.disable_delay(TIMES, enable_ramp(), output, VDD, "rise", 0.5, "case")
    assert delay == pytest.approx(0.132e-9 - 0.201e-9, abs=1e-16)


def test_empty_waveform_fails():
    with pytest.raises(disablecheck.CheckError, match="no waveform"):
        disablecheck.disable_delay(np.array([]), np.array([]), np.array([]), VDD, "rise", 0.5, "case")


def test_input_short_of_threshold_fails():
    with pytest.raises(disablecheck.CheckError, match="case TE_B: never rises"):
        disablecheck.disable_delay(TIMES, enable_ramp(0.4 * VDD), output_move(0.25, 0.2, 1), VDD, "rise", 0.5,
                                   "case")


def test_garbled_input_fails():
    enable = enable_ramp()
    enable[40] = np.nan
    with pytest.raises(disablecheck.CheckError, match="not finite"):
        disablecheck.disable_delay(TIMES, enable, output_move(0.25, 0.2, 1), VDD, "rise", 0.5, "case")
    with pytest.raises(disablecheck.CheckError, match="no waveform"):
        disablecheck.disable_delay(TIMES, enable_ramp()[:-1], output_move(0.25, 0.2, 1), VDD, "rise", 0.5, "case")


def test_undriven_output_fails():
    with pytest.raises(disablecheck.CheckError, match="not driven"):
        disablecheck.disable_delay(TIMES, enable_ramp(), output_move(1.75, 0.0, 1), VDD, "rise", 0.5, "case")


# WAVEFORM FILE

def test_waveform_rows_must_match_the_run(tmp_path):
    path = tmp_path / "corner.data"
    path.write_text(" time v(te0) v(z0)\n 0 0 0.25\n 1e-12 0 0.25\n")
    times, vectors = disablecheck.read_waveforms(path, ["v(te0)", "v(z0)"], 2)
    assert list(times) == [0, 1e-12]
    assert list(vectors["v(z0)"]) == [0.25, 0.25]
    with pytest.raises(disablecheck.CheckError, match="printed 3 rows"):
        disablecheck.read_waveforms(path, ["v(te0)", "v(z0)"], 3)
    with pytest.raises(disablecheck.CheckError, match="columns"):
        disablecheck.read_waveforms(path, ["v(te1)", "v(z1)"], 2)
    with pytest.raises(disablecheck.CheckError, match="waveform file missing"):
        disablecheck.read_waveforms(tmp_path / "other.data", ["v(te0)", "v(z0)"], 2)


# WRITTEN LIBRARY

def test_middle_points():
    header, points = disablecheck.read_library(CASE, "hd", "tt_025C_1v80")
    assert header.derate == 1 and header.input_rise == 0.5
    assert header.ramp(0.6e-9) == pytest.approx(1e-9)
    assert [(item.table, item.slew, item.load, item.value) for item in points] == [
        ("cell_rise", 0.122474, 0.0106732, 0.0917), ("cell_fall", 0.122474, 0.0106732, 0.0624)]


def test_missing_library_fails(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(disablecheck.CheckError, match=f"library missing: {path}"):
        disablecheck.read_library(path, "hd", "tt_025C_1v80")


def test_library_without_disable_arc_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(CASE.read_text().replace('"three_state_disable"', '"three_state_enable"'))
    with pytest.raises(disablecheck.CheckError, match="no three_state_disable table"):
        disablecheck.read_library(path, "hd", "tt_025C_1v80")


def test_missing_edge_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(CASE.read_text().replace("cell_fall (", "fall_transition ("))
    with pytest.raises(disablecheck.CheckError, match="no cell_fall table"):
        disablecheck.read_library(path, "hd", "tt_025C_1v80")


def test_when_against_the_edge_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(CASE.read_text().replace('related_pin : "TE_B";', 'related_pin : "TE_B";\n when : "(A)";'))
    with pytest.raises(disablecheck.CheckError, match="excludes A = 0"):
        disablecheck.read_library(path, "hd", "tt_025C_1v80")


def test_other_corner_fails():
    with pytest.raises(disablecheck.CheckError, match="not sky130_fd_sc_hd__tt_025C_1v80_nbti25"):
        disablecheck.read_library(CASE, "hd", "tt_025C_1v80_nbti25")


# DECK

def test_deck_sets_each_copy_literally():
    header, points = disablecheck.read_library(CASE, "hd", "tt_025C_1v80")
    level = corners.by_name("hd", ["tt_025C_1v80_nbti25"])[0]
    ports = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    text = disablecheck.deck("hd", level, header, points, ports, "corner.data")
    assert f".param vdd={level.vdd} nbti={level.nbti}" in text
    assert "alter" not in text
    ramp_end = disablecheck.LEAD + 0.122474e-9 / 0.6
    assert f"vte0 te0 0 pwl(0 0 1.000000e-10 0 {ramp_end:.6e} 1.8)" in text
    assert "va0 a0 0 0\n" in text and "vpull0 pull0 0 1.8\n" in text
    assert "va1 a1 0 1.8\n" in text and "vpull1 pull1 0 0\n" in text
    assert "x1 a1 te1 0 nb pb pw z1 sky130_fd_sc_hd__ebufn_2" in text
    assert "wrdata corner.data v(te0) v(z0) v(te1) v(z1)" in text


def test_unknown_port_fails():
    header, points = disablecheck.read_library(CASE, "hd", "tt_025C_1v80")
    level = corners.fixed("hd")[0]
    with pytest.raises(disablecheck.CheckError, match="ports EN have no connection"):
        disablecheck.deck("hd", level, header, points, ["A", "TE_B", "EN", "Z"], "corner.data")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(disablecheck.shutil, "which", lambda name: None)
    level = corners.fixed("hd")[0]
    with pytest.raises(disablecheck.CheckError, match="ngspice not found"):
        disablecheck.check_corner("hd", level, CASE, tmp_path)


# COMMAND

def test_missing_libraries_fail_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(assemble, "BUILT", tmp_path / "lib")
    report = tmp_path / "disable_check.md"
    assert disablecheck.main(["--lib", "hd", "--report", str(report)]) == 1
    missing = assemble.built_path("hd", "tt_025C_1v80")
    assert f"library missing: {missing}" in capsys.readouterr().err
    text = report.read_text()
    assert "Written by `python -m frayguard.disablecheck --lib hd --report" in text
    assert "Result: fail." in text and str(missing) in text


@pytest.mark.parametrize("simulated,status", [(0.0917, 0), (0.0870, 1)])
def test_command_passes_only_when_every_point_does(tmp_path, monkeypatch, capsys, simulated, status):
    monkeypatch.setattr(disablecheck, "check_corner",
                        lambda lib_name, level, path, folder: [point(0.0917, simulated)])
    report = tmp_path / "disable_check.md"
    assert disablecheck.main(["--lib", "hd", "--report", str(report)]) == status
    lines = capsys.readouterr().out.splitlines()
    assert len([line for line in lines if line.startswith("hd ")]) == len(corners.fixed("hd"))
    assert ("MISS" in lines[0]) is bool(status)
    assert f"Result: {'fail' if status else 'pass'}." in report.read_text()
