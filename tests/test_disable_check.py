from pathlib import Path

import numpy as np
import pytest

from frayguard import assemble, corners, disablecheck, netlists

CASE = Path(__file__).resolve().parent / "cases" / "disable_hd_ebufn_2.lib"
VDD = 1.8
TIMES = np.linspace(0, 1e-9, 201)
DRIVEN = 300e-6
LEAKAGE = 2e-10
PMOS = "msky130_fd_pr__pfet_01v8_hvt"
NMOS = "msky130_fd_pr__nfet_01v8"
HD_CELL = "sky130_fd_sc_hd__ebufn_2"


def enable_ramp(top=VDD):
    return np.interp(TIMES, [0, 0.1e-9, 0.302e-9, 1e-9], [0, 0, top, top])


def driver_current(corners_at, shares, size=DRIVEN):
    return size * np.interp(TIMES, corners_at, shares)


def falling(least, size=DRIVEN):
    return driver_current([0, 0.25e-9, 0.45e-9, 1e-9], [1, 1, least, least], size)


def leakage(size=LEAKAGE):
    return np.full(TIMES.shape, size)


def point(value, simulated):
    found = disablecheck.Point("hd", "tt_025C_1v80", "three_state_disable", "cell_rise", 0.12, 0.01, value)
    return disablecheck.Result(found, simulated)


def delay(drive, edge, opposite=None, enable=None):
    enable = enable_ramp() if enable is None else enable
    opposite = leakage() if opposite is None else opposite
    return disablecheck.disable_delay(TIMES, enable, drive, opposite, VDD, edge, 0.5, "case")


def aged_mosfets():
    return disablecheck.aged_mosfets(netlists.AGED_MODELS.read_text(), netlists.AGED_MODELS)


def hd_devices():
    source = netlists.netlist_path("hd", HD_CELL)
    return disablecheck.driver_devices(source.read_text(), HD_CELL, aged_mosfets(), source)


# COMPARISON RULE

@pytest.mark.parametrize("simulated", [0.1, -0.1])
@pytest.mark.parametrize("share,expected", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_rule_at_five_percent(simulated, share, expected):
    assert disablecheck.passes(simulated + share * abs(simulated), simulated) is expected


@pytest.mark.parametrize("offset,expected", [(1.9e-3, True), (-1.9e-3, True), (2.1e-3, False), (-2.1e-3, False)])
def test_rule_at_two_picoseconds(offset, expected):
    assert disablecheck.passes(0.01 + offset, 0.01) is expected


# CROSSINGS

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_current_just_past_ten_percent(edge):
    crossed_at = 0.25e-9 + 0.2e-9 * 0.9 / 0.901
    assert delay(falling(0.099), edge) == pytest.approx(crossed_at - 0.201e-9, abs=1e-16)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_current_short_of_ten_percent_fails(edge):
    with pytest.raises(disablecheck.CheckError, match="case driver current: never falls to 10%"):
        delay(falling(0.101), edge)


def test_current_that_never_falls_fails():
    with pytest.raises(disablecheck.CheckError, match="never falls to 10%"):
        delay(falling(1.0), "rise")


def test_current_falling_before_the_edge_fails():
    current = driver_current([0, 0.02e-9, 0.06e-9, 1e-9], [1, 1, 0, 0])
    with pytest.raises(disablecheck.CheckError, match="before the TE_B edge starts at 100.0 ps"):
        delay(current, "rise")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_second_crossing_fails(edge):
    current = driver_current([0, 0.25e-9, 0.35e-9, 0.45e-9, 1e-9], [1, 1, 0.05, 0.3, 0.3])
    with pytest.raises(disablecheck.CheckError, match="crosses 10% 2 times"):
        delay(current, edge)


def test_three_crossings_within_a_few_steps_fail():
    current = driver_current([0, 0.25e-9, 0.3e-9, 0.305e-9, 0.31e-9, 0.45e-9, 1e-9],
                             [1, 1, 0.08, 0.12, 0.08, 0, 0])
    with pytest.raises(disablecheck.CheckError, match="crosses 10% 3 times"):
        delay(current, "fall")


def test_negative_delay():
    current = driver_current([0, 0.12e-9, 0.14e-9, 1e-9], [1, 1, 0, 0])
    assert delay(current, "fall") == pytest.approx(0.138e-9 - 0.201e-9, abs=1e-16)


@pytest.mark.parametrize("edge,driver,level", [("rise", "NMOS", "low"), ("fall", "PMOS", "high")])
@pytest.mark.parametrize("size,fails", [(0.99e-6, True), (1.01e-6, False)])
def test_driver_under_a_microampere_fails(edge, driver, level, size, fails):
    current = falling(0.0, size)
    opposite = leakage(1e-3 * size)
    if fails:
        with pytest.raises(disablecheck.CheckError, match=f"{driver} current 0.99 uA at the operating point, "
                           f"less than the 1 uA of a driver holding Z {level}"):
            delay(current, edge, opposite)
    else:
        assert delay(current, edge, opposite) > 0


@pytest.mark.parametrize("edge,other", [("rise", "PMOS"), ("fall", "NMOS")])
@pytest.mark.parametrize("share,fails", [(0.0101, True), (0.0099, False)])
def test_other_polarity_over_one_percent_fails(edge, other, share, fails):
    opposite = leakage(share * DRIVEN)
    if fails:
        with pytest.raises(disablecheck.CheckError, match=f"{other} current 3.03 uA at the operating point, "
                           "1.01% of the"):
            delay(falling(0.0), edge, opposite)
    else:
        assert delay(falling(0.0), edge, opposite) > 0


def test_other_polarity_is_judged_at_the_operating_point():
    opposite = driver_current([0, 0.25e-9, 0.45e-9, 1e-9], [0, 0, 0.5, 0.5])
    assert delay(falling(0.0), "fall", opposite) > 0


def test_empty_waveform_fails():
    with pytest.raises(disablecheck.CheckError, match="no waveform"):
        disablecheck.disable_delay(np.array([]), np.array([]), np.array([]), np.array([]), VDD, "rise", 0.5,
                                   "case")


def test_input_short_of_threshold_fails():
    with pytest.raises(disablecheck.CheckError, match="case TE_B: never rises"):
        delay(falling(0.0), "rise", enable=enable_ramp(0.4 * VDD))


def test_garbled_waveforms_fail():
    enable = enable_ramp()
    enable[40] = np.nan
    with pytest.raises(disablecheck.CheckError, match="TE_B: waveform is not finite"):
        delay(falling(0.0), "rise", enable=enable)
    current = falling(0.0)
    current[60] = np.inf
    with pytest.raises(disablecheck.CheckError, match="driver current: waveform is not finite"):
        delay(current, "rise")
    opposite = leakage()
    opposite[60] = np.nan
    with pytest.raises(disablecheck.CheckError, match="driver current: waveform is not finite"):
        delay(falling(0.0), "rise", opposite)
    with pytest.raises(disablecheck.CheckError, match="no waveform"):
        delay(falling(0.0)[:-1], "rise")
    with pytest.raises(disablecheck.CheckError, match="no waveform"):
        delay(falling(0.0), "rise", leakage()[:-1])


def test_currents_sum_sizes_per_polarity():
    devices = (disablecheck.Device("X0", "p", PMOS), disablecheck.Device("X1", "p", PMOS),
               disablecheck.Device("X8", "n", NMOS))
    vectors = {f"@m.x2.x0.{PMOS}[id]": np.array([2e-5, -1e-6]), f"@m.x2.x1.{PMOS}[id]": np.array([-3e-5, 1e-6]),
               f"@m.x2.x8.{NMOS}[id]": np.array([-1e-9, 4e-9])}
    sums = disablecheck.polarity_currents(vectors, 2, devices)
    assert list(sums["p"]) == pytest.approx([5e-5, 2e-6])
    assert list(sums["n"]) == pytest.approx([1e-9, 4e-9])


# WAVEFORM FILE

VECTOR = f"@m.x0.x0.{PMOS}[id]"


def test_waveform_rows_must_match_the_run(tmp_path):
    path = tmp_path / "corner.data"
    path.write_text(f" time v(te0) {VECTOR}\n 0 0 3.1e-04\n 1e-12 0 3.1e-04\n")
    times, vectors = disablecheck.read_waveforms(path, ["v(te0)", VECTOR], 2)
    assert list(times) == [0, 1e-12]
    assert list(vectors[VECTOR]) == [3.1e-4, 3.1e-4]
    with pytest.raises(disablecheck.CheckError, match="printed 3 rows"):
        disablecheck.read_waveforms(path, ["v(te0)", VECTOR], 3)
    with pytest.raises(disablecheck.CheckError, match="columns"):
        disablecheck.read_waveforms(path, ["v(te1)", VECTOR], 2)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "corner.data"
    path.write_text(f" time v(te0) {VECTOR}\n 0 0 3.1e-04\n 1e-12 0 ngspice stopped\n")
    with pytest.raises(disablecheck.CheckError, match="unparsed line"):
        disablecheck.read_waveforms(path, ["v(te0)", VECTOR], 2)
    path.write_text("")
    with pytest.raises(disablecheck.CheckError, match="columns are not time v\\(te0\\) @m"):
        disablecheck.read_waveforms(path, ["v(te0)", VECTOR], 0)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(disablecheck.CheckError, match="waveform file missing"):
        disablecheck.read_waveforms(tmp_path / "corner.data", ["v(te0)", VECTOR], 2)


def test_unsaved_device_vector_fails():
    values = {"rows": 2622.0, "kept0": 2622.0, "kept1": 1.0}
    disablecheck.check_kept(values, ["kept0"], [VECTOR], "case")
    with pytest.raises(disablecheck.CheckError, match=f"case: @m.x0.x1.{PMOS}\\[id\\] has 1 values, not the "
                       "run's 2622, so it was not saved"):
        disablecheck.check_kept(values, ["kept0", "kept1"], [VECTOR, f"@m.x0.x1.{PMOS}[id]"], "case")


# WRITTEN LIBRARY

def test_middle_points():
    header, points = disablecheck.read_library(CASE, "hd", "tt_025C_1v80")
    assert header.derate == 1 and header.input_rise == 0.5
    assert header.ramp(0.6e-9) == pytest.approx(1e-9)
    assert [(item.table, item.slew, item.load, item.value) for item in points] == [
        ("cell_rise", 0.122474, 0.0106732, 0.07771), ("cell_fall", 0.122474, 0.0106732, 0.02832)]


def test_missing_library_fails(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(disablecheck.CheckError, match=f"library missing: {path}"):
        disablecheck.read_library(path, "hd", "tt_025C_1v80")


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(CASE.read_text().replace('cell ("sky130_fd_sc_hd__ebufn_2")', 'cell ("sky130_fd_sc_hd__ebufn_1")'))
    with pytest.raises(disablecheck.CheckError, match="cell sky130_fd_sc_hd__ebufn_2 missing"):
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


# DRIVER DEVICES

def test_aged_mosfets_and_their_polarity():
    found = aged_mosfets()
    assert found["sky130_fd_pr__pfet_01v8_hvt__aged"] == disablecheck.Mosfet(PMOS, "p")
    assert found["sky130_fd_pr__nfet_01v8__aged"] == disablecheck.Mosfet(NMOS, "n")


@pytest.mark.parametrize("body,count,types", [
    ("Ma d g s b nmodel\nMb d g s b nmodel\n.model nmodel.1 nmos\n", 2, "nmos"),
    ("Ma d g s b model\n.model model.1 nmos\n.model model.2 pmos\n", 1, "nmos, pmos"),
    ("Ma d g s b model\n", 1, "none")])
def test_aged_subcircuit_not_read_fails(body, count, types):
    text = f".subckt aged d g s b dvth=0\n{body}.ends aged\n"
    with pytest.raises(disablecheck.CheckError, match=f"case.spice: aged holds {count} MOSFETs and models "
                       f"of type {types}, not one MOSFET of nmos or pmos"):
        disablecheck.aged_mosfets(text, "case.spice")


@pytest.mark.parametrize("lib_name,expected", [
    ("hd", [("X0", "p"), ("X1", "p"), ("X8", "n"), ("X10", "n")]),
    ("hdll", [("X2", "n"), ("X3", "p"), ("X6", "n"), ("X9", "p")])])
def test_devices_with_drain_or_source_on_z(lib_name, expected):
    cell = f"sky130_fd_sc_{lib_name}__ebufn_2"
    source = netlists.netlist_path(lib_name, cell)
    devices = disablecheck.driver_devices(source.read_text(), cell, aged_mosfets(), source)
    assert [(device.name, device.polarity) for device in devices] == expected
    assert {device.element for device in devices if device.polarity == "p"} == {PMOS}
    assert {device.element for device in devices if device.polarity == "n"} == {NMOS}

    lines = [line.split() for line in source.read_text().splitlines() if line.startswith("X")]
    on_z = [words[0] for words in lines if "Z" in (words[1], words[3])]
    assert on_z == [name for name, _polarity in expected]


def test_device_vector_names():
    devices = {device.name: device for device in hd_devices()}
    assert devices["X0"].current("x0") == f"@m.x0.x0.{PMOS}[id]"
    assert devices["X10"].current("x1") == f"@m.x1.x10.{NMOS}[id]"


def test_output_of_one_polarity_fails():
    text = (".subckt cell A Z\nX0 Z A 0 0 sky130_fd_pr__nfet_01v8__aged w=1 l=0.15\n"
            "X1 VPWR A Z VPWR sky130_fd_pr__nfet_01v8__aged w=1 l=0.15\nC0 A Z 1f\n.ends\n")
    with pytest.raises(disablecheck.CheckError, match="no PMOS device of cell has its drain or source on Z"):
        disablecheck.driver_devices(text, "cell", aged_mosfets(), "case.spice")


def test_gate_or_bulk_on_z_is_no_driver():
    text = (".subckt cell A Z\nX0 Z A 0 0 sky130_fd_pr__nfet_01v8__aged w=1 l=0.15\n"
            "X1 A Z A Z sky130_fd_pr__pfet_01v8_hvt__aged w=1 l=0.15\n.ends\n")
    with pytest.raises(disablecheck.CheckError, match="no PMOS device"):
        disablecheck.driver_devices(text, "cell", aged_mosfets(), "case.spice")


@pytest.mark.parametrize("text,cell,message", [
    (".subckt cell A Z\nX0 Z A 0 0 sky130_fd_pr__nfet_01v8__aged\n+ w=1 l=0.15\n.ends\n", "cell",
     "continuation line not read"),
    (".subckt cell A Z\nX0 Z A 0 w=1 l=0.15\n.ends\n", "cell", "device line not read"),
    (".subckt cell A Z\nM0 Z A 0 0 nshort w=1 l=0.15\n.ends\n", "cell", "M0 is a bare MOSFET"),
    (".subckt cell A Z\nX0 Z A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "cell",
     "X0 on Z is a sky130_fd_pr__nfet_01v8, not an aged device"),
    (".subckt cell A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8__aged w=1 l=0.15\n.ends\n", "cell",
     "cell has no port Z"),
    (".subckt cell A Z\nX0 Z A 0 0 sky130_fd_pr__nfet_01v8__aged w=1 l=0.15\n", "cell", "cell has no .ends"),
    (".subckt cell A Z\n.ends\n", "other", "0 subcircuits named other")])
def test_netlist_not_read_fails(text, cell, message):
    with pytest.raises(disablecheck.CheckError, match=message):
        disablecheck.driver_devices(text, cell, aged_mosfets(), "case.spice")


# DECK

def test_deck_sets_each_copy_literally():
    header, points = disablecheck.read_library(CASE, "hd", "tt_025C_1v80")
    level = corners.by_name("hd", ["tt_025C_1v80_nbti25"])[0]
    ports = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    netlist = netlists.netlist_path("hd", HD_CELL)
    text = disablecheck.deck(level, header, points, ports, HD_CELL, hd_devices(), netlist, "corner.data")
    assert f".param vdd={level.vdd} nbti={level.nbti}" in text
    assert f'.include "{netlist}"' in text
    assert "alter" not in text and "rpull" not in text and "reset" not in text and "vz" not in text
    ramp_end = disablecheck.LEAD + 0.122474e-9 / 0.6
    assert f"vte0 te0 0 pwl(0 0 1.000000e-10 0 {ramp_end:.6e} 1.8)" in text
    assert "va0 a0 0 0\n" in text and "va1 a1 0 1.8\n" in text
    assert "vhold0 z0 0 0.9\n" in text and "vhold1 z1 0 0.9\n" in text
    assert "cl1 z1 0 1.067320e-14\n" in text
    assert f"x1 a1 te1 0 nb pb pw z1 {HD_CELL}\n" in text

    vectors = " ".join(f"v(te{index}) @m.x{index}.x0.{PMOS}[id] @m.x{index}.x1.{PMOS}[id] "
                       f"@m.x{index}.x8.{NMOS}[id] @m.x{index}.x10.{NMOS}[id]" for index in range(2))
    lines = text.splitlines()
    assert lines.index(f"save {vectors}") < lines.index("tran 5.000e-13 1.304123e-09 0 5.000e-13")
    assert f"wrdata corner.data {vectors}" in lines
    assert f"let kept5 = length(@m.x1.x1.{PMOS}[id])" in lines
    assert [line for line in lines if line.startswith("echo")] == (
        ['echo "@@ rows = $&rows"'] + [f'echo "@@ kept{number} = $&kept{number}"' for number in range(8)])


def test_unknown_port_fails():
    header, points = disablecheck.read_library(CASE, "hd", "tt_025C_1v80")
    level = corners.fixed("hd")[0]
    with pytest.raises(disablecheck.CheckError, match="ports EN have no connection"):
        disablecheck.deck(level, header, points, ["A", "TE_B", "EN", "Z"], HD_CELL, hd_devices(), "cell.spice",
                          "corner.data")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(disablecheck.shutil, "which", lambda name: None)
    level = corners.fixed("hd")[0]
    with pytest.raises(disablecheck.CheckError, match="ngspice not found"):
        disablecheck.check_corner("hd", level, CASE, tmp_path)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(netlists, "NETLIST_DIR", tmp_path)
    level = corners.fixed("hd")[0]
    with pytest.raises(disablecheck.CheckError, match="netlist missing"):
        disablecheck.check_corner("hd", level, CASE, tmp_path / "run")


def test_missing_aged_models_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(netlists, "AGED_MODELS", tmp_path / "aged_devices.spice")
    level = corners.fixed("hd")[0]
    with pytest.raises(disablecheck.CheckError, match="aged device models missing"):
        disablecheck.check_corner("hd", level, CASE, tmp_path / "run")


# REAL RUN

def test_fresh_point_at_half_the_step(tmp_path, monkeypatch):
    """The fixture's middle values came from this deck at the fixed step, so the run must meet them,
    and a run at half the step must move neither by more than 0.1 ps."""
    level = corners.by_name("hd", ["tt_025C_1v80"])[0]
    found = disablecheck.check_corner("hd", level, CASE, tmp_path / "step")
    monkeypatch.setattr(disablecheck, "STEP", disablecheck.STEP / 2)
    halved = disablecheck.check_corner("hd", level, CASE, tmp_path / "half")

    assert "tran 2.500e-13 " in (tmp_path / "half" / "tt_025C_1v80.sp").read_text()
    assert [result.point.table for result in found] == ["cell_rise", "cell_fall"]
    for result, finer in zip(found, halved):
        assert abs(result.simulated - finer.simulated) < 1e-4
        assert abs(result.simulated - result.point.value) < 1e-4
        assert result.passes()


def test_hdll_delay_is_smooth_across_the_ramp_end(tmp_path):
    """At hdll nbti25 the devices' terminal current crossed 10% three times at a TE_B slew of
    0.1095 ns and moved its crossing by 10.5 ps between 0.106 and 0.110 ns. simulate fails on
    any slew whose channel current crosses more than once."""
    level = corners.by_name("hdll", ["tt_025C_1v80_nbti25"])[0]
    header = disablecheck.Header(derate=0.75, input_rise=0.5, lower_rise=0.2, upper_rise=0.8)
    slews = [0.106, 0.1095, 0.110]
    points = [disablecheck.Point("hdll", level.name, "three_state_disable_fall", "cell_fall", slew, 0.0094883, 0.0)
              for slew in slews]
    delays = disablecheck.simulate("hdll", level, header, points, tmp_path / "hdll")
    assert len(delays) == len(slews)

    figures = ", ".join(f"{1e12 * value:.3f} ps at {slew} ns" for slew, value in zip(slews, delays))
    for index in range(1, len(slews)):
        ramps = [header.ramp(slew * 1e-9) for slew in slews[index - 1:index + 1]]
        assert abs(delays[index] - delays[index - 1]) <= 0.5 * (ramps[1] - ramps[0]), figures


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
    assert "saves the channel current that BSIM4 gives" in text and "0 V source" not in text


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
