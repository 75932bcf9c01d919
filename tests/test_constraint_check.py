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
WRITTEN = [("D setup_rising CLK", "3 x 3", "rise_constraint"), ("D setup_rising CLK", "3 x 3", "fall_constraint"),
           ("D hold_rising CLK", "3 x 3", "rise_constraint"), ("D hold_rising CLK", "3 x 3", "fall_constraint"),
           ("RESET_B recovery_rising CLK", "3 x 3", "rise_constraint"),
           ("RESET_B removal_rising CLK", "3 x 3", "rise_constraint"),
           ("CLK min_pulse_width CLK", "3", "rise_constraint"), ("CLK min_pulse_width CLK", "3", "fall_constraint"),
           ("RESET_B min_pulse_width RESET_B", "3", "fall_constraint")]
CENTRE_HEAD = ["# Constraint centres, hd", "", "Prose of the refinement.", "",
               "| cell | constraint | grid | passes | table | corner | worst centre (ps) | (%) | measured there (ns) "
               "| status |", "|---|---|---|---|---|---|---|---|---|---|"]
INDEX_1 = [0.1, 0.2, 0.4, 0.8]
INDEX_2 = [0.01, 0.02, 0.05, 0.1, 0.2]
VALUES = [[0.11, 0.13, 0.17, 0.23, 0.31],
          [0.12, 0.15, 0.20, 0.27, 0.36],
          [0.14, 0.18, 0.24, 0.32, 0.42],
          [0.19, 0.25, 0.33, 0.43, 0.55]]
REFINED = [0.05, 0.1, 0.16, 0.22, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.95, 1.05, 1.2]


def clock():
    return np.interp(TIMES, [0, 0.5e-9, 1e-9, 4e-9], [0, 0, VDD, VDD])


def output(crossing_at, final=VDD):
    """Q rising through half VDD at crossing_at over 100 ps, then settling at final."""
    return np.interp(TIMES, [0, crossing_at - 50e-12, crossing_at + 50e-12, crossing_at + 500e-12, 4e-9],
                     [0, 0, VDD, final, final])


def outcome(passed, push_out=0.05):
    return constraintcheck.Outcome(passed, VDD, 1e-10, push_out)


def case_library(tmp_path, old=None, new=None, corner=FRESH, text=None):
    text = (CASE.read_text() if text is None else text).replace(FRESH, corner, 1)
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / f"{corner}.lib"
    path.write_text(text)
    return path


def with_table(timing_type, table, axes, values, text=None):
    """The case library with the first table of this type replaced."""
    text = CASE.read_text() if text is None else text
    start = text.index(f"{table} (", text.index(f'timing_type : "{timing_type}";'))
    end = text.index("}", start) + 1
    lines = [f'{table} ("refined") {{'] + [f'index_{number}("{", ".join(map(str, axis))}");'
                                           for number, axis in enumerate(axes, 1)]
    lines.append("values(" + ", ".join('"' + ", ".join(map(str, row)) + '"' for row in values) + ");")
    return text[:start] + "\n".join(lines) + "}" + text[end:]


def centre_row(constraint, grid, table, corner=FRESH, ps="+0.85", percent="+0.51",
               status=constraintcheck.WITHIN, cell="dfrtp_1"):
    return f"| {cell} | {constraint} | {grid} | 3 | {table} | {corner} | {ps} | {percent} | 0.1672 | {status} |"


def centre_report(tmp_path, rows=None, head=CENTRE_HEAD):
    rows = [centre_row(*written) for written in WRITTEN] if rows is None else rows
    path = tmp_path / "constraint_centres_hd.md"
    path.write_text("\n".join(head + rows) + "\n")
    return path


def case_grids(path=CASE):
    cell = constraintcheck.open_library(path, "hd", FRESH, Thresholds.of("hd"))
    return constraintcheck.written_grids(cell, "case")


def centre_point(value, pin="D", timing_type="setup_rising", table="rise_constraint"):
    return constraintcheck.Point("hd", FRESH, pin, "CLK", timing_type, table, (0.275, 0.275), value, centre=True)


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


@pytest.mark.parametrize("peak_at,passed", [(0.99e-9, True), (1.01e-9, False)])
def test_removal_looks_only_from_the_case_start(peak_at, passed):
    """Q's peak of the history (it starts at the other bit) is not a removal failure; one just after the
    case's edges begin is."""
    bump = np.interp(TIMES, [0, peak_at - 0.01e-9, peak_at, peak_at + 0.01e-9, 4e-9], [0, 0, VDD, 0, 0])
    assert constraintcheck.removal_outcome(TIMES, bump, WATCH, STROBE, "case", begin=1e-9).passed is passed


def test_capture_is_timed_from_the_first_trigger_edge_after_the_case_start():
    """The history's clock rise at 0.25 ns is passed over; the capturing rise at 0.75 ns starts the delay."""
    pulse = np.interp(TIMES, [0, 0.2e-9, 0.3e-9, 0.35e-9, 0.45e-9, 0.5e-9, 1e-9, 4e-9],
                      [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    outcome = constraintcheck.step_outcome(TIMES, pulse, output(CLOCK_AT + REFERENCE), WATCH, STROBE, REFERENCE,
                                           "case", begin=0.5e-9)
    assert outcome.delay == pytest.approx(REFERENCE, abs=2e-12) and outcome.passed
    early = constraintcheck.step_outcome(TIMES, pulse, output(CLOCK_AT + REFERENCE), WATCH, STROBE, REFERENCE,
                                         "case")
    assert early.delay > 1.5 * REFERENCE and not early.passed


HISTORY_CASES = [("setup_rising", "fall_constraint", {}, [("ck", True), ("ck", False)], 1),
                 ("hold_rising", "fall_constraint", {}, [("ck", True), ("ck", False), ("dt", True)], 0),
                 ("hold_rising", "rise_constraint", {}, [("ck", True), ("ck", False), ("dt", False)], 1),
                 ("recovery_rising", "rise_constraint", {}, [("ck", True), ("ck", False), ("dt", True), ("rs", False)], 0),
                 ("min_pulse_width", "fall_constraint", {"D": 1}, [("ck", True), ("dt", True)], 0)]


@pytest.mark.parametrize("timing_type,table,state,expected,bit", HISTORY_CASES,
                         ids=[f"{item[0]}-{item[1]}" for item in HISTORY_CASES])
def test_history_clocks_the_bit_in_and_brings_each_source_to_its_start(timing_type, table, state, expected, bit):
    thresholds = Thresholds.of("hd")
    pin = {"setup_rising": "D", "hold_rising": "D", "recovery_rising": "RESET_B"}.get(timing_type, "CLK")
    point = constraintcheck.Point("hd", FRESH, pin, "CLK", timing_type, table, (0.5, 0.3), 0.2)
    run = constraintcheck.stimulus(point, state, 0.2e-9, thresholds)
    assert [(edge.source, edge.rises) for edge in run.history] == expected and run.bit == bit
    assert run.rest_level("ck") == 0 and run.rest_level("dt") == bit and run.rest_level("rs") == 1
    ramps = {"ck": thresholds.ramp(0.5e-9), "dt": thresholds.ramp(0.3e-9), "rs": thresholds.ramp(0.3e-9)}
    assert [edge.ramp for edge in run.history] == pytest.approx([ramps[edge.source] for edge in run.history])
    gaps = [after.begin - before.end for before, after in zip(run.history, run.history[1:])]
    gaps.append(min(edge.begin for edge in run.edges) - run.history[-1].end)
    assert gaps == pytest.approx([constraintcheck.QUIET] * len(run.history), abs=1e-18)
    assert run.history[0].begin + run.shift == pytest.approx(constraintcheck.LEAD)
    for source in ("ck", "dt", "rs"):
        values = [float(word) for word in run.points(source, VDD).split()]
        times, levels = values[0::2], values[1::2]
        assert times == sorted(times) and levels[0] == run.rest_level(source) * VDD
        assert np.interp(run.begin, times, levels) == pytest.approx(run.start_level(source) * VDD)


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

def started(rest, written):
    """Q at `rest` (share of VDD) up to 1 ns, then at `written` from 2 ns, over 0 to 4 ns."""
    return np.interp(TIMES, [0.0, 1e-9, 2e-9, 4e-9], [rest * VDD, rest * VDD, written * VDD, written * VDD])


@pytest.mark.parametrize("rest,written,message", [
    (0.99, 0.05, "not the stored bit 0"), (0.05, 0.01, "not the bit 1 it starts from"),
    (1.0, 0.021, "not the stored bit 0"), (0.979, 0.0, "not the bit 1 it starts from")])
def test_wrong_start_level_fails(rest, written, message):
    """Q must start at the other bit and hold the stored bit, written by the history, when the edges begin."""
    with pytest.raises(constraintcheck.CheckError, match=message):
        constraintcheck.check_start(TIMES, started(rest, written), 0, 3e-9, VDD, "case")


@pytest.mark.parametrize("rest,written", [(0.99, 0.01), (0.981, 0.019)])
def test_start_levels_within_two_percent_pass(rest, written):
    constraintcheck.check_start(TIMES, started(rest, written), 0, 3e-9, VDD, "case")
    constraintcheck.check_start(TIMES, started(1 - rest, 1 - written), 1, 3e-9, VDD, "case")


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
    # after the history's whole clock pulse
    after = [(time, level) for time, level in zip(times, levels) if time >= run.begin - 1e-15]
    peak = max(level for _time, level in after)
    assert peak == pytest.approx(VDD * (0.5 + 0.5e-9 / (2 * ramp)))
    assert next(time for time, level in after if level == peak) == pytest.approx(run.shift + 0.25e-9)
    assert run.bit == 0 and run.start_level("dt") == 1 and run.rest_level("dt") == 0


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
    points = [point for point in points if not point.centre]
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
    assert [deck.name for deck in decks] == ["q0", "q1"]
    assert sum(len(deck.tags) for deck in decks) == len(runs)
    text = decks[0].text
    # the slave latch alone, at the other bit: the clock is low at rest
    assert "\n.ic v(x0.a_1108_47#)={vdd}\n" in text and text.count("v(x0.") == 1
    assert "x0 ck dt rs 0 nb pb pw q sky130_fd_sc_hd__dfrtp_1" in text
    assert "alter cl = 5.000000e-16" in text and "wrdata q0_c0_0.data v(ck) v(dt) v(rs) v(q)" in text


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(constraintcheck.shutil, "which", lambda name: None)
    level = corners.fixed("hd")[0]
    results, failures, report = constraintcheck.check_library("hd", [level], {FRESH: CASE}, tmp_path,
                                                               centre_report(tmp_path), SETUP_RISE)
    assert not results and len(failures) == 1 and "ngspice not found" in failures[0]
    assert report.read and report.judged == len(WRITTEN)


# ONE REAL POINT

@pytest.mark.parametrize("written,passes", [("0.107", True), ("-0.2", False)])
def test_setup_rise_in_ngspice(tmp_path, written, passes):
    path = case_library(tmp_path, '"-0.02, 0.107, 0.33"', f'"-0.02, {written}, 0.33"')
    level = corners.fixed("hd")[0]
    results, failures, _report = constraintcheck.check_library("hd", [level], {FRESH: path}, tmp_path / "runs",
                                                                centre_report(tmp_path), SETUP_RISE)
    assert failures == []
    result, centre = results
    assert not result.point.centre and centre.point.centre
    assert centre.point.value == pytest.approx((0.06 + 0.19 - 0.02 + float(written)) / 4)
    assert len(centre.at_value) == len(centre.short) == 1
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
    monkeypatch.setattr(constraintcheck, "CENTRES", tmp_path / "reports")
    report = tmp_path / "constraint_check.md"
    assert constraintcheck.main(["--lib", "hd", "--report", str(report)]) == 1
    missing = assemble.built_path("hd", FRESH)
    errors = capsys.readouterr().err
    assert f"library missing: {missing}" in errors
    assert f"centre report missing: {tmp_path / 'reports' / 'constraint_centres_hd.md'}" in errors
    text = report.read_text()
    assert "Written by `python -m frayguard.constraintcheck --lib hd --report" in text
    assert "Result: fail." in text and str(missing) in text and "## Not checked" in text
    assert "constraint_centres_hd.md was not read" in text


@pytest.mark.parametrize("short,status", [(False, 0), (True, 1)])
def test_command_passes_only_when_every_table_does(tmp_path, monkeypatch, capsys, short, status):
    def check_library(lib_name, levels, paths, folder, centres):
        found = []
        for level in levels:
            point = constraintcheck.Point(lib_name, level.name, "D", "CLK", "setup_rising", "rise_constraint",
                                          (0.5, 0.5), 0.1)
            found.append(constraintcheck.Result(point, [("-", outcome(True))], [("-", outcome(short, 0.2))]))
        return found, [], constraintcheck.CentreCheck(lib_name, centres, True, 36)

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
        # the first rise after the history
        crossings[source] = constraintcheck.crossing(np.array(values[0::2]), values[1::2], level, True,
                                                     after=run.begin)
    assert crossings["rs"] - crossings["ck"] == pytest.approx(sign * 0.3e-9, abs=1e-15)


# INTERPOLATION

@pytest.mark.parametrize("point,value", [
    ((0.25, 0.03), 0.15 + 0.25 * (0.18 - 0.15) + (0.20 + 0.25 * (0.24 - 0.20) - 0.15 - 0.25 * (0.18 - 0.15)) / 3),
    ((0.7, 0.15), 0.32 + 0.75 * (0.43 - 0.32) + 0.5 * (0.42 + 0.75 * (0.55 - 0.42) - 0.32 - 0.75 * (0.43 - 0.32))),
    ((0.8, 0.2), 0.55),
    ((0.1, 0.01), 0.11),
    ((0.4, 0.035), 0.5 * (0.18 + 0.24)),
])
def test_bilinear_off_the_grid(point, value):
    assert constraintcheck.interpolate((INDEX_1, INDEX_2), VALUES, point) == pytest.approx(value, abs=1e-12)


def test_linear_on_one_axis():
    assert constraintcheck.interpolate((INDEX_1,), VALUES[0][:4], (0.7,)) == pytest.approx(0.17 + 0.75 * 0.06)
    assert constraintcheck.interpolate((INDEX_1,), VALUES[0][:4], (0.15,)) == pytest.approx(0.12)


@pytest.mark.parametrize("axes,values,point,message", [
    ((INDEX_1, INDEX_2), VALUES, (0.81, 0.1), "outside"),
    ((INDEX_1, INDEX_2), VALUES, (0.3, 0.009), "outside"),
    (([0.1, 0.4, 0.2, 0.8], INDEX_2), VALUES, (0.3, 0.1), "not increasing"),
    ((INDEX_1, INDEX_2), [row[:4] for row in VALUES], (0.3, 0.03), "values are"),
])
def test_interpolation_outside_or_garbled_fails(axes, values, point, message):
    with pytest.raises(constraintcheck.CheckError, match=message):
        constraintcheck.interpolate(axes, values, point)


# GRID-CELL CENTRE

@pytest.mark.parametrize("axis,centre", [
    ([0.05, 0.5, 1.2], 0.275), (REFINED, 0.45), ([0.1, 0.3], 0.2), (INDEX_1, 0.3), (INDEX_2, 0.035)])
def test_centre_sits_below_the_middle_point(axis, centre):
    assert constraintcheck.centre_of(axis, "case") == pytest.approx(centre)


def test_one_point_axis_has_no_centre():
    with pytest.raises(constraintcheck.CheckError, match="no grid cell"):
        constraintcheck.centre_of([0.5], "case")


def test_centres_of_refined_tables(tmp_path):
    text = with_table("setup_rising", "rise_constraint", (INDEX_1, INDEX_2), VALUES)
    widths = [0.3 + 0.1 * number for number in range(13)]
    text = with_table("min_pulse_width", "rise_constraint", (REFINED,), [widths], text)
    path = case_library(tmp_path, text=text)
    _load, points = constraintcheck.read_library(path, "hd", FRESH, Thresholds.of("hd"))
    found = {(point.name, point.centre): point for point in points}
    setup = found[("D setup_rising rise_constraint", True)]
    assert setup.slews == pytest.approx((0.3, 0.035))
    assert setup.value == pytest.approx((0.15 + 0.20 + 0.18 + 0.24) / 4)
    middle = found[("D setup_rising rise_constraint", False)]
    assert middle.slews == (0.4, 0.05) and middle.value == 0.24
    pulse = found[("CLK min_pulse_width rise_constraint", True)]
    assert pulse.slews == pytest.approx((0.45, 0.45)) and pulse.value == pytest.approx(0.85)
    assert found[("CLK min_pulse_width rise_constraint", False)].value == pytest.approx(0.9)
    assert found[("D setup_rising fall_constraint", True)].value == pytest.approx((0.15 + 0.31 + 0.05 + 0.208) / 4)
    grids = case_grids(path)
    assert grids[("D setup_rising CLK", "rise_constraint")] == (4, 5)
    assert grids[("CLK min_pulse_width CLK", "rise_constraint")] == (13,)
    assert len(points) == 2 * len(constraintcheck.TABLES)


def test_pulse_width_centre_that_cannot_be_bounded_fails(tmp_path):
    path = case_library(tmp_path, '"0.41, 0.52, 0.77"', '"0.001, 0.003, 0.77"')
    with pytest.raises(constraintcheck.CheckError, match="cannot bound it"):
        constraintcheck.read_library(path, "hd", FRESH, Thresholds.of("hd"))


@pytest.mark.parametrize("value,tolerance", [
    (0.03, 0.002), (0.039, 0.002), (0.041, 0.00205), (0.1, 0.005), (-0.1, 0.005), (0.0, 0.002)])
def test_tolerance_is_the_larger_of_five_percent_and_two_ps(value, tolerance):
    point = centre_point(value)
    assert point.tolerance == pytest.approx(tolerance)
    assert point.upper == pytest.approx(value + tolerance) and point.short == pytest.approx(value - tolerance)


def test_middle_point_keeps_its_written_value_and_ten_percent():
    point = constraintcheck.Point("hd", FRESH, "D", "CLK", "setup_rising", "rise_constraint", (0.5, 0.5), 0.1)
    assert point.upper == 0.1 and point.short == pytest.approx(0.09)


def test_centre_runs_sit_at_value_plus_and_minus_tolerance():
    point = centre_point(0.1)
    (case,) = constraintcheck.cases([point], Thresholds.of("hd"))
    assert case.at_value.moving("dt")[0].at == pytest.approx(-0.105e-9)
    assert case.short.moving("dt")[0].at == pytest.approx(-0.095e-9)
    assert case.reference.moving("dt") == []


@pytest.mark.parametrize("short", [[True, False], [False, True]])
def test_centre_failing_below_passes(short):
    result = constraintcheck.Result(centre_point(0.1), [("a", outcome(True)), ("b", outcome(True))],
                                    [("a", outcome(short[0])), ("b", outcome(short[1]))])
    assert result.passes() and "tol 5.00 ps" in result.line() and result.line().endswith(": pass")


def test_centre_passing_below_fails():
    result = constraintcheck.Result(centre_point(0.1), [("a", outcome(True)), ("b", outcome(True))],
                                    [("a", outcome(True)), ("b", outcome(True))])
    assert not result.passes() and result.line().endswith("FAIL")


@pytest.mark.parametrize("upper", [[True, False], [False, True]])
def test_centre_failing_above_fails(upper):
    result = constraintcheck.Result(centre_point(0.03), [("a", outcome(upper[0])), ("b", outcome(upper[1]))],
                                    [("a", outcome(False)), ("b", outcome(False))])
    assert not result.passes() and "tol 2.00 ps" in result.line()


# CENTRE REPORT

def test_good_centre_report_passes(tmp_path):
    other = centre_row("D setup_rising CLK", "3 x 3", "rise_constraint", status=constraintcheck.MISSED,
                       cell="dfxtp_1")
    rows = constraintcheck.read_centre_report(centre_report(tmp_path, [other] + [centre_row(*written)
                                                                                for written in WRITTEN]), "hd")
    assert len(rows) == len(WRITTEN)
    row = rows[("D setup_rising CLK", "rise_constraint", FRESH)]
    assert (row.grid, row.passes, row.ps, row.percent, row.measured, row.missed) == ((3, 3), 3, 0.85, 0.51, 0.1672,
                                                                                    False)
    assert constraintcheck.judge_centre_rows(rows, FRESH, case_grids(), "report") == ([], len(WRITTEN))


def test_missing_centre_report_fails(tmp_path):
    with pytest.raises(constraintcheck.CheckError, match="centre report missing"):
        constraintcheck.read_centre_report(tmp_path / "constraint_centres_hd.md", "hd")


@pytest.mark.parametrize("row,message", [
    ("| dfrtp_1 | D setup_rising CLK | 3 x 3 | 3 | rise_constraint | tt_025C_1v80 | +0.8x | +0.51 | 0.1672 "
     "| within 5% or 2 ps |", "not a number"),
    ("| dfrtp_1 | D setup_rising CLK | 3 x 3 | 3 | rise_constraint | tt_025C_1v80 | nan | +0.51 | 0.1672 "
     "| within 5% or 2 ps |", "not a finite number"),
    ("| dfrtp_1 | D setup_rising CLK | 3 x 3 | 3 | rise_constraint | tt_025C_1v80 | +0.85 | 0.1672 "
     "| within 5% or 2 ps |", "9 cells, not 10"),
    ("| dfrtp_1 | D setup_rising CLK | 3 x 3 | 3 | rise_constraint | tt_025C_1v80 | +0.85 | +0.51 | 0.1672 "
     "| within 5% |", "status"),
    ("| dfrtp_1 | D setup_rising CLK | 3 by 3 | 3 | rise_constraint | tt_025C_1v80 | +0.85 | +0.51 | 0.1672 "
     "| within 5% or 2 ps |", "grid"),
    ("| dfrtp_1 | D setup_rising CLK | 3 x 3 | 3 | rise_constraint | tt_025C_1v80 | +0.85 | +0.51 | 0.1672 "
     "| within 5% or 2 ps", "not a table row"),
    ("| dfrtp_1 | D setup_rising CLK | 3 x 3 | 3 | rise_constraint | tt_025C_1v80 | +0.85 | +0.51 | 0.1672 "
     "| within 5% or 2 ps |", "also on line 7"),
])
def test_garbled_centre_row_fails(tmp_path, row, message):
    rows = [centre_row(*written) for written in WRITTEN]
    with pytest.raises(constraintcheck.CheckError, match=message):
        constraintcheck.read_centre_report(centre_report(tmp_path, rows[:3] + [row] + rows[3:]), "hd")


@pytest.mark.parametrize("head,message", [
    (["# Constraint centres, hdll"] + CENTRE_HEAD[1:], "first line"),
    (CENTRE_HEAD[:4] + [CENTRE_HEAD[4].replace("| (%) ", "")] + CENTRE_HEAD[5:], "no table with the columns"),
    (CENTRE_HEAD[:5], "does not rule off"),
])
def test_garbled_centre_header_fails(tmp_path, head, message):
    with pytest.raises(constraintcheck.CheckError, match=message):
        constraintcheck.read_centre_report(centre_report(tmp_path, head=head), "hd")


def test_missing_centre_row_fails(tmp_path):
    rows = constraintcheck.read_centre_report(centre_report(tmp_path, [centre_row(*written)
                                                                       for written in WRITTEN[1:]]), "hd")
    failures, judged = constraintcheck.judge_centre_rows(rows, FRESH, case_grids(), "report")
    assert judged == len(WRITTEN) - 1
    assert failures == [f"report: dfrtp_1 D setup_rising CLK rise_constraint at {FRESH}: "
                        "no row for this written table"]


@pytest.mark.parametrize("ps,percent,passes", [
    ("+2.01", "+5.01", False), ("-2.01", "-5.01", False), ("+1.99", "+9.00", True), ("-1.99", "-9.00", True),
    ("+3.00", "+4.99", True), ("-3.00", "-4.99", True), ("+1.50", "+inf", True), ("+2.50", "-inf", False)])
def test_centre_bound_is_the_larger_of_five_percent_and_two_ps(tmp_path, ps, percent, passes):
    rows = [centre_row(*written) for written in WRITTEN]
    rows[4] = centre_row(*WRITTEN[4], ps=ps, percent=percent)
    found = constraintcheck.read_centre_report(centre_report(tmp_path, rows), "hd")
    failures, judged = constraintcheck.judge_centre_rows(found, FRESH, case_grids(), "report")
    assert judged == len(WRITTEN)
    assert failures == ([] if passes else [
        f"report: dfrtp_1 RESET_B recovery_rising CLK rise_constraint at {FRESH} (line 11): worst centre {ps} ps "
        f"({percent}%) misses 5% or 2 ps"])


def test_centre_row_of_another_grid_fails(tmp_path):
    rows = [centre_row(*written) for written in WRITTEN]
    rows[6] = centre_row("CLK min_pulse_width CLK", "13", "rise_constraint")
    found = constraintcheck.read_centre_report(centre_report(tmp_path, rows), "hd")
    (failure,) = constraintcheck.judge_centre_rows(found, FRESH, case_grids(), "report")[0]
    assert failure.endswith("grid 13, the written table is 3")


def test_missed_row_of_a_corner_that_kept_the_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(constraintcheck.shutil, "which", lambda name: None)
    rows = [centre_row(*written) for written in WRITTEN]
    rows[0] = centre_row(*WRITTEN[0], ps="+6.10", percent="+7.20", status=constraintcheck.MISSED)
    level = corners.fixed("hd")[0]
    results, failures, report = constraintcheck.check_library("hd", [level], {FRESH: CASE}, tmp_path,
                                                               centre_report(tmp_path, rows), SETUP_RISE)
    assert not results and not report.left_out and len(failures) == 2
    assert failures[0].endswith("MISSED, cell left out, but the corner's library still has the cell")
    assert "ngspice not found" in failures[1]


# LEFT OUT

@pytest.mark.parametrize("status", [constraintcheck.WITHIN, constraintcheck.MISSED])
def test_library_without_the_cell_needs_a_missed_row(tmp_path, status):
    path = case_library(tmp_path, "hd__dfrtp_1", "hd__dfrtp_2")
    rows = [centre_row(*written) for written in WRITTEN]
    rows[8] = centre_row(*WRITTEN[8], ps="-4.00", percent="-0.80", status=status)
    level = corners.fixed("hd")[0]
    results, failures, report = constraintcheck.check_library("hd", [level], {FRESH: path}, tmp_path / "runs",
                                                               centre_report(tmp_path, rows))
    assert results == []
    if status == constraintcheck.MISSED:
        assert failures == [] and [(corner, row.line) for corner, row in report.left_out] == [(FRESH, 15)]
    else:
        assert report.left_out == [] and len(failures) == 1
        assert "cell sky130_fd_sc_hd__dfrtp_1 missing, and" in failures[0] and "has no MISSED" in failures[0]


def test_library_without_the_cell_and_no_centre_report_fails(tmp_path):
    path = case_library(tmp_path, "hd__dfrtp_1", "hd__dfrtp_2")
    level = corners.fixed("hd")[0]
    _results, failures, report = constraintcheck.check_library("hd", [level], {FRESH: path}, tmp_path / "runs",
                                                                tmp_path / "constraint_centres_hd.md")
    assert not report.read and len(failures) == 2
    assert "centre report missing" in failures[0] and "the centre report was not read" in failures[1]


# REPORT

def test_report_has_both_tables_and_the_centre_report(tmp_path):
    middle = constraintcheck.Point("hd", FRESH, "D", "CLK", "setup_rising", "rise_constraint", (0.5, 0.5), 0.107)
    results = [constraintcheck.Result(middle, [("", outcome(True))], [("", outcome(False))]),
               constraintcheck.Result(centre_point(0.1), [("", outcome(True))], [("", outcome(False))])]
    missed = constraintcheck.CentreRow(15, "dfrtp_1", "RESET_B min_pulse_width RESET_B", (3,), 3, "fall_constraint",
                                       "tt_025C_1v80_nbti25", -4.0, -0.8, 0.5, True)
    report = constraintcheck.CentreCheck("hd", tmp_path / "constraint_centres_hd.md", True, 27,
                                         [("tt_025C_1v80_nbti25", missed)])
    text = constraintcheck.write_report(results, [], tmp_path / "check.md", "check", 1, [report]).read_text()
    assert "## Grid-cell centres" in text and "Result: pass." in text
    assert f"| hd | {FRESH} | D setup_rising rise_constraint | (0.275, 0.275) | 0.1000 | 5.00 | pass | fails" in text
    assert f"| hd | {FRESH} | D setup_rising rise_constraint | (0.5, 0.5) | 0.1070 | pass | fails" in text
    assert "constraint_centres_hd.md, 27 rows judged" in text
    assert "hd tt_025C_1v80_nbti25: dfrtp_1 left out, not simulated" in text
    assert "one grid-cell centre of each table" in text
