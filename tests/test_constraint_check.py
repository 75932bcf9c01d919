from pathlib import Path

import numpy as np
import pytest

from frayguard import assemble, cells, constraintcheck, corners
from frayguard.characterise import Thresholds

CASE = Path(__file__).resolve().parent / "cases" / "constraint_hd_dfrtp_1.lib"
FRESH = "tt_025C_1v80"
VDD = 1.8
TIMES = np.linspace(0, 4e-9, 4001)
CLOCK_AT = 0.75e-9
REFERENCE = 0.4e-9
STROBE = 3e-9
WATCH = constraintcheck.Watch(0.9, True, 0.9, True)
SETUP_RISE = [constraintcheck.TABLES[0]]


def clock():
    return np.interp(TIMES, [0, 0.5e-9, 1e-9, 4e-9], [0, 0, VDD, VDD])


def output(crossing_at, final=VDD):
    """Q rising through half VDD at crossing_at over 100 ps, then settling at final."""
    return np.interp(TIMES, [0, crossing_at - 50e-12, crossing_at + 50e-12, crossing_at + 500e-12, 4e-9],
                     [0, 0, VDD, final, final])


def outcome(passed, push_out=0.05):
    return constraintcheck.Outcome(passed, VDD, 1e-10, push_out)


def case_library(tmp_path, old=None, new=None, corner=FRESH):
    text = CASE.read_text().replace(FRESH, corner, 1)
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / f"{corner}.lib"
    path.write_text(text)
    return path


# STEP RULE

@pytest.mark.parametrize("share,passed", [(1.099, True), (1.101, False)])
def test_push_out_at_ten_percent(share, passed):
    found = constraintcheck.step_outcome(TIMES, clock(), output(CLOCK_AT + share * REFERENCE), WATCH, STROBE,
                                         REFERENCE, "case")
    assert found.passed is passed
    assert found.delay == pytest.approx(share * REFERENCE, abs=1e-15)


@pytest.mark.parametrize("offset,passed", [(0.002, True), (-0.002, False)])
def test_level_at_the_strobe(offset, passed):
    found = constraintcheck.step_outcome(TIMES, clock(), output(CLOCK_AT + REFERENCE, 0.9 + offset), WATCH,
                                         STROBE, REFERENCE, "case")
    assert found.passed is passed
    assert found.push_out == pytest.approx(0, abs=1e-6)


def test_output_that_never_moves_fails():
    found = constraintcheck.step_outcome(TIMES, clock(), np.zeros_like(TIMES), WATCH, STROBE, REFERENCE, "case")
    assert not found.passed and found.delay is None


def test_strobe_past_the_run_fails():
    with pytest.raises(constraintcheck.CheckError, match="outside the run"):
        constraintcheck.step_outcome(TIMES, clock(), output(1e-9), WATCH, 5e-9, REFERENCE, "case")


# REMOVAL RULE

@pytest.mark.parametrize("peak,passed", [(0.899, True), (0.901, False)])
def test_removal_peak_at_threshold(peak, passed):
    bump = np.interp(TIMES, [0, 1.2e-9, 1.3e-9, 1.4e-9, 4e-9], [0, 0, peak, 0, 0])
    assert constraintcheck.removal_outcome(TIMES, bump, WATCH, STROBE, "case").passed is passed


def test_removal_ignores_the_output_after_the_strobe():
    late = np.interp(TIMES, [0, 3.2e-9, 3.3e-9, 4e-9], [0, 0, VDD, VDD])
    assert constraintcheck.removal_outcome(TIMES, late, WATCH, STROBE, "case").passed


# TABLE RULE

@pytest.mark.parametrize("short", [[True, False], [False, True]])
def test_one_failing_state_short_is_enough(short):
    assert constraintcheck.table_passes([outcome(True), outcome(True)], [outcome(state) for state in short])


def test_every_state_passing_short_fails():
    assert not constraintcheck.table_passes([outcome(True), outcome(True)], [outcome(True), outcome(True)])


@pytest.mark.parametrize("at_value", [[True, False], [False, True]])
def test_one_state_failing_at_the_value_fails(at_value):
    assert not constraintcheck.table_passes([outcome(state) for state in at_value],
                                            [outcome(False), outcome(False)])


# START AND REFERENCE

def test_wrong_start_level_fails():
    with pytest.raises(constraintcheck.CheckError, match="not the stored bit 0"):
        constraintcheck.check_start(np.full(5, 0.05 * VDD), 0, VDD, "case")
    constraintcheck.check_start(np.full(5, 0.01 * VDD), 0, VDD, "case")


def test_reference_that_never_arrives_fails():
    with pytest.raises(constraintcheck.CheckError, match="never reaches its new level"):
        constraintcheck.reference_delay(TIMES, clock(), output(1.2e-9, 0.5), WATCH, "case")
    assert constraintcheck.reference_delay(TIMES, clock(), output(1.2e-9), WATCH, "case") == \
        pytest.approx(0.45e-9, abs=1e-15)


# STIMULUS

def test_runt_pulse_peaks_where_its_ramps_meet():
    thresholds = Thresholds.of("hd")
    point = constraintcheck.Point("hd", FRESH, "CLK", "CLK", "min_pulse_width", "rise_constraint", (0.5, 0.5), 0.5)
    run = constraintcheck.stimulus(point, {"D": 1}, 0.5e-9, thresholds)
    ramp = thresholds.ramp(0.5e-9)
    values = [float(word) for word in run.points("ck", VDD).split()]
    times, levels = values[0::2], values[1::2]
    assert max(levels) == pytest.approx(VDD * (0.5 + 0.5e-9 / (2 * ramp)))
    assert times[levels.index(max(levels))] == pytest.approx(run.shift + 0.25e-9)
    assert run.master is False and run.bit == 0 and run.start_level("dt") == 1


# WAVEFORM FILE

def test_waveform_file(tmp_path):
    path = tmp_path / "run.data"
    path.write_text(" time v(ck) v(dt) v(rs) v(q)\n 0 0 0 1.8 0\n 1e-12 0 0 1.8 0\n")
    times, vectors = constraintcheck.read_waveform(path, 2)
    assert list(times) == [0, 1e-12] and list(vectors["v(rs)"]) == [1.8, 1.8]
    with pytest.raises(constraintcheck.CheckError, match="printed 3 rows"):
        constraintcheck.read_waveform(path, 3)
    with pytest.raises(constraintcheck.CheckError, match="waveform file missing"):
        constraintcheck.read_waveform(tmp_path / "other.data", 2)


@pytest.mark.parametrize("text,message", [
    (" time v(ck) v(dt) v(rs) v(q)\n 0 0 0 1.8 0\n 1e-12 0 0 1.8 #\n", "unparsed line"),
    (" time v(ck) v(dt) v(q)\n 0 0 0 0\n 1e-12 0 0 0\n", "columns"),
    (" time v(ck) v(dt) v(rs) v(q)\n 0 0 0 1.8 0\n 0 0 0 1.8 nan\n", "not finite"),
    (" time v(ck) v(dt) v(rs) v(q)\n 1e-12 0 0 1.8 0\n 0 0 0 1.8 0\n", "not increasing"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "run.data"
    path.write_text(text)
    with pytest.raises(constraintcheck.CheckError, match=message):
        constraintcheck.read_waveform(path, 2)


# WRITTEN LIBRARY

def test_middle_points():
    load, points = constraintcheck.read_library(CASE, "hd", FRESH, Thresholds.of("hd"))
    assert load == 0.0005
    assert [(point.name, point.slews, point.value) for point in points][:2] == [
        ("D setup_rising rise_constraint", (0.5, 0.5), 0.107), ("D setup_rising fall_constraint", (0.5, 0.5), 0.208)]
    assert [point.value for point in points][2:] == [-0.074, -0.135, -0.221, 0.546, 0.52, 0.58, 0.65]
    assert points[2].short == pytest.approx(-0.0814)


def test_missing_library_fails(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(constraintcheck.CheckError, match=f"library missing: {path}"):
        constraintcheck.read_library(path, "hd", FRESH, Thresholds.of("hd"))


def test_missing_table_fails(tmp_path):
    path = case_library(tmp_path, 'timing_type : "removal_rising";', 'timing_type : "removal_falling";')
    with pytest.raises(constraintcheck.CheckError, match="RESET_B removal_rising rise_constraint: table missing"):
        constraintcheck.read_library(path, "hd", FRESH, Thresholds.of("hd"))


def test_missing_cell_fails(tmp_path):
    path = case_library(tmp_path, "hd__dfrtp_1", "hd__dfrtp_2")
    with pytest.raises(constraintcheck.CheckError, match="cell sky130_fd_sc_hd__dfrtp_1 missing"):
        constraintcheck.read_library(path, "hd", FRESH, Thresholds.of("hd"))


def test_other_thresholds_fail(tmp_path):
    path = case_library(tmp_path, "input_threshold_pct_fall : 50.0", "input_threshold_pct_fall : 40.0")
    with pytest.raises(constraintcheck.CheckError, match="input_threshold_pct_fall"):
        constraintcheck.read_library(path, "hd", FRESH, Thresholds.of("hd"))


def test_other_corner_fails():
    with pytest.raises(constraintcheck.CheckError, match="not sky130_fd_sc_hd__tt_025C_1v80_nbti25"):
        constraintcheck.read_library(CASE, "hd", "tt_025C_1v80_nbti25", Thresholds.of("hd"))


# DECK

def test_deck_groups_runs_by_initial_state():
    cell = cells.load_cell("hd", "dfrtp_1")
    thresholds = Thresholds.of("hd")
    load, points = constraintcheck.read_library(CASE, "hd", FRESH, thresholds)
    found = constraintcheck.cases(points, thresholds)
    runs = list(dict.fromkeys(run for case in found for run in (case.reference, case.at_value, case.short)))
    level = corners.fixed("hd")[0]
    decks = constraintcheck.decks(cell, [(level, load, runs)])
    assert [deck.name for deck in decks] == ["q0", "q0_master", "q1", "q1_master"]
    assert sum(len(deck.tags) for deck in decks) == len(runs)
    text = decks[1].text
    assert "\n.ic v(x0." in text and text.count("v(x0.") == 2
    assert "x0 ck dt rs 0 nb pb pw q sky130_fd_sc_hd__dfrtp_1" in text
    assert "alter cl = 5.000000e-16" in text and "wrdata q0_master_c0_0.data v(ck) v(dt) v(rs) v(q)" in text


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(constraintcheck.shutil, "which", lambda name: None)
    level = corners.fixed("hd")[0]
    results, failures = constraintcheck.check_library("hd", [level], {FRESH: CASE}, tmp_path, SETUP_RISE)
    assert not results and "ngspice not found" in failures[0]


# ONE REAL POINT

@pytest.mark.parametrize("written,passes", [("0.107", True), ("-0.2", False)])
def test_setup_rise_in_ngspice(tmp_path, written, passes):
    path = case_library(tmp_path, '"-0.02, 0.107, 0.33"', f'"-0.02, {written}, 0.33"')
    level = corners.fixed("hd")[0]
    results, failures = constraintcheck.check_library("hd", [level], {FRESH: path}, tmp_path / "runs", SETUP_RISE)
    assert failures == []
    (result,) = results
    assert result.passes() is passes
    if passes:
        assert 0 < result.worst_push_out() <= constraintcheck.PUSH_OUT
        assert result.short_text().startswith("fails")
    else:
        assert result.value_text().startswith("fail")


# COMMAND

def test_missing_libraries_fail_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(assemble, "BUILT", tmp_path / "lib")
    monkeypatch.setattr(constraintcheck, "RUNS", tmp_path / "runs")
    report = tmp_path / "constraint_check.md"
    assert constraintcheck.main(["--lib", "hd", "--report", str(report)]) == 1
    missing = assemble.built_path("hd", FRESH)
    assert f"library missing: {missing}" in capsys.readouterr().err
    text = report.read_text()
    assert "Written by `python -m frayguard.constraintcheck --lib hd --report" in text
    assert "Result: fail." in text and str(missing) in text and "## Not checked" in text


@pytest.mark.parametrize("short,status", [(False, 0), (True, 1)])
def test_command_passes_only_when_every_table_does(tmp_path, monkeypatch, capsys, short, status):
    def check_library(lib_name, levels, paths, folder):
        found = []
        for level in levels:
            point = constraintcheck.Point(lib_name, level.name, "D", "CLK", "setup_rising", "rise_constraint",
                                          (0.5, 0.5), 0.1)
            found.append(constraintcheck.Result(point, [("-", outcome(True))], [("-", outcome(short, 0.2))]))
        return found, []

    monkeypatch.setattr(constraintcheck, "check_library", check_library)
    report = tmp_path / "constraint_check.md"
    assert constraintcheck.main(["--lib", "hd", "--report", str(report)]) == status
    lines = capsys.readouterr().out.splitlines()
    assert len([line for line in lines if line.startswith("hd ")]) == len(corners.fixed("hd"))
    assert f"Result: {'fail' if status else 'pass'}." in report.read_text()


# RESET RELEASE

@pytest.mark.parametrize("timing_type,sign", [("recovery_rising", -1), ("removal_rising", 1)])
def test_reset_release_sits_the_offset_from_the_clock_edge(timing_type, sign):
    thresholds = Thresholds.of("hd")
    point = constraintcheck.Point("hd", FRESH, "RESET_B", "CLK", timing_type, "rise_constraint", (0.5, 0.5), 0.3)
    run = constraintcheck.stimulus(point, {}, 0.3e-9, thresholds)
    level = thresholds.input_rise * VDD

    crossings = {}
    for source in ("ck", "rs"):
        values = [float(word) for word in run.points(source, VDD).split()]
        crossings[source] = constraintcheck.crossing(np.array(values[0::2]), values[1::2], level, True)
    assert crossings["rs"] - crossings["ck"] == pytest.approx(sign * 0.3e-9, abs=1e-15)
