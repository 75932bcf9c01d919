import json
import shutil
import subprocess
from pathlib import Path

import pytest

from frayguard import corners, kit, spef, spice, timedpath

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NBTI25 = "tt_025C_1v80_nbti25"
LIBRARY = ROOT / "liberty" / "hd" / f"sky130_fd_sc_hd__{NBTI25}.lib"
NETLIST = CASES / "path_hd.v"
SPEF = CASES / "path_hd.spef"


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def apply_patch(patch, folder):
    """A deliberate test bug, applied to copies in folder only."""
    result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# THE FIGURE

@pytest.mark.parametrize("delays,edge", [({"rise": 1.2, "fall": 1.5}, "fall"), ({"rise": 1.5, "fall": 1.2}, "rise")])
def test_the_slower_polarity_in_either_order(delays, edge):
    assert timedpath.slower(delays) == (edge, 1.5)


def test_one_polarity_alone_fails():
    with pytest.raises(timedpath.PathError, match="both launch polarities"):
        timedpath.slower({"rise": 1.2})


@pytest.mark.parametrize("arrival,passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_the_comparison_just_inside_and_past_ten_percent(arrival, passes):
    assert timedpath.passes(arrival, 1.0) is passes


@pytest.mark.parametrize("arrival,delay", [(None, 1.0), (1.0, None), (1.0, 0.0)])
def test_a_missing_figure_cannot_be_compared(arrival, delay):
    with pytest.raises(timedpath.PathError, match="cannot compare"):
        timedpath.passes(arrival, delay)


def write_report(folder, text):
    path = folder / "rise.json"
    path.write_text(text)
    return path


def test_a_missing_opensta_report_fails(tmp_path):
    with pytest.raises(timedpath.PathError, match="missing"):
        timedpath.sta_paths(tmp_path / "rise.json")


@pytest.mark.parametrize("text,message", [("{\"checks\": [", "cannot be read"), ("{\"checks\": []}", "no path"),
                                          ("{\"checks\": [{\"source_path\": []}]}", "lacks a field")])
def test_a_garbled_or_empty_opensta_report_fails(tmp_path, text, message):
    with pytest.raises(timedpath.PathError, match=message):
        timedpath.sta_paths(write_report(tmp_path, text))


def test_the_arrival_runs_from_the_launch_clock_pin(tmp_path):
    check = {"startpoint": "_6_/Q", "data_arrival_time": 1.25e-9,
             "source_clock_path": [{"arrival": 0.0}, {"arrival": 0.05e-9}],
             "source_path": [{"instance": "_6_", "cell": "dff", "pin": "_6_/Q", "arrival": 0.45e-9},
                             {"instance": "u1", "cell": "nand", "pin": "u1/A", "arrival": 0.46e-9},
                             {"instance": "u1", "cell": "nand", "pin": "u1/Y", "arrival": 1.2e-9},
                             {"instance": "_7_", "cell": "dff", "pin": "_7_/D", "arrival": 1.25e-9}]}
    path = timedpath.sta_paths(write_report(tmp_path, json.dumps({"checks": [check]})), "rise")[0]
    assert path.arrival == pytest.approx(1.2) and path.cells == ("dff", "nand", "dff")
    assert [pin for pin, _arrival in path.points] == ["_6_/Q", "u1/A", "u1/Y", "_7_/D"]
    assert path.points[0][1] == pytest.approx(0.4) and path.points[-1][1] == pytest.approx(1.2)


def printed(values):
    return "\n".join(f"@@ {name} = {value}" for name, value in values.items())


MEASURES = {"clock_50": 2.05e-9, "launch_50": 2.6e-9, "data_50": 3.3e-9, "data_start": 0.0, "data_end": 1.8,
            "p_vdd": 1.8, "p_nbti": 0.25, "p_pbti": 0.0, "p_vbp": 0.0, "p_vbn": 0.0}


def level():
    return corners.by_name("hd", [NBTI25])[0]


def test_d_from_the_printed_measures():
    assert timedpath.measure(printed(MEASURES), level(), "rise") == (pytest.approx(1.25), [])


@pytest.mark.parametrize("change,message", [({"data_50": "failed"}, "data_50"), ({"p_nbti": 0.30}, "ran with nbti"),
                                            ({"data_end": 0.0}, "capture D at"),
                                            ({"launch_50": 3.4e-9}, "out of order")])
def test_a_failed_measure_or_a_wrong_run_fails(change, message):
    with pytest.raises((spice.MeasureError, ValueError), match=message):
        timedpath.measure(printed({**MEASURES, **change}), level(), "rise")


def test_a_missing_measure_fails():
    values = dict(MEASURES)
    del values["data_50"]
    with pytest.raises((spice.MeasureError, ValueError)):
        timedpath.measure(printed(values), level(), "rise")


@pytest.mark.parametrize("factor,passes", [(1.0099, True), (1.0101, False)])
def test_the_sdf_arrival_within_one_percent(factor, passes):
    edges = {"rise": timedpath.StaPath("rise", 1.0, (), ""), "fall": timedpath.StaPath("fall", 1.5, (), "")}
    annotated = {"rise": timedpath.StaPath("rise", factor, (), ""), "fall": timedpath.StaPath("fall", 1.5, (), "")}
    if passes:
        timedpath.check_sdf(edges, annotated)
    else:
        with pytest.raises(timedpath.PathError, match="with the SDF"):
            timedpath.check_sdf(edges, annotated)


# THE NETLIST

def test_the_mapped_case_holds_the_six_cells_and_an_ebufn_on_the_output():
    netlist = timedpath.read_netlist(NETLIST)
    timedpath.check_cells(netlist, "hd")
    assert {instance.name for instance in netlist.instances} >= {"path_aoi", "path_xor", "path_nand", "path_mux"}


def test_a_cell_outside_the_six_fails(tmp_path):
    copy = tmp_path / "path.v"
    copy.write_text(NETLIST.read_text().replace("sky130_fd_sc_hd__xor2_1 _3_", "sky130_fd_sc_hd__xor2_2 _3_"))
    with pytest.raises(timedpath.PathError, match="outside the six: sky130_fd_sc_hd__xor2_2"):
        timedpath.check_cells(timedpath.read_netlist(copy), "hd")


def test_no_ebufn_on_an_output_fails(tmp_path):
    copy = tmp_path / "path.v"
    copy.write_text(NETLIST.read_text().replace(".Z(out)", ".Z(_2_)"))
    with pytest.raises(timedpath.PathError, match="no ebufn_2 drives an output"):
        timedpath.check_cells(timedpath.read_netlist(copy), "hd")


@pytest.mark.parametrize("change,message", [((".A(aoi_y),", ".A(),"), "left open"),
                                            (("endmodule", "assign out = capture;\nendmodule"), "only through cells"),
                                            ((".B(xor_b),", ".B(xor_b[0]),"), "cannot read the connection")])
def test_a_garbled_netlist_fails(tmp_path, change, message):
    copy = tmp_path / "path.v"
    copy.write_text(NETLIST.read_text().replace(*change, 1))
    with pytest.raises(timedpath.PathError, match=message):
        timedpath.read_netlist(copy)


def test_the_mapping_holds_only_the_six_cells(tmp_path):
    tool("yosys")
    _path, netlist = timedpath.map_design("hd", LIBRARY, tmp_path)
    lib = kit.library("hd")
    assert set(netlist.cells()) <= {lib.cell(short) for short in kit.CELLS}
    assert lib.cell("dfrtp_1") in netlist.cells() and lib.cell("ebufn_2") in netlist.cells()


# THE PROOF

def test_the_mapped_case_is_proved_equal_to_the_rtl(tmp_path):
    tool("yosys")
    assert timedpath.prove("hd", LIBRARY, NETLIST, tmp_path) == [(23, 0), (23, 0)]


def patched_copy(tmp_path, source, relative, patch):
    copy = tmp_path / relative / source.name
    copy.parent.mkdir(parents=True)
    shutil.copyfile(source, copy)
    apply_patch(CASES / patch, tmp_path)
    return copy


def test_a_swapped_cell_fails_the_proof(tmp_path):
    tool("yosys")
    copy = patched_copy(tmp_path, NETLIST, "tests/cases", "path_swapped_cell.patch")
    with pytest.raises(timedpath.PathError, match="not proven"):
        timedpath.prove("hd", LIBRARY, copy, tmp_path)


@pytest.mark.parametrize("patch", ["path_complemented_function.patch", "path_enable_sense.patch"])
def test_a_wrong_function_in_the_library_fails_the_proof(tmp_path, patch):
    tool("yosys")
    copy = patched_copy(tmp_path, LIBRARY, "liberty/hd", patch)
    with pytest.raises(timedpath.PathError, match="not proven"):
        timedpath.prove("hd", copy, NETLIST, tmp_path)


# OPENSTA

def test_the_worst_path_runs_through_the_four_cells(tmp_path):
    tool("sta")
    worst, edges = timedpath.time_path(LIBRARY, NETLIST, SPEF, tmp_path)
    timedpath.check_worst(worst, "hd")
    assert worst.arrival == pytest.approx(max(path.arrival for path in edges.values()))
    assert edges["fall"].cells == worst.cells


def test_a_worst_path_without_one_of_the_four_fails():
    cells = tuple(kit.library("hd").cell(short) for short in ("dfrtp_1", "a21oi_2", "xor2_1", "mux2_1", "dfrtp_1"))
    with pytest.raises(timedpath.PathError, match="lacks nand3_4"):
        timedpath.check_worst(timedpath.StaPath("", 1.0, cells, "_6_/Q"), "hd")


# TOOLS

@pytest.mark.parametrize("name", ["yosys", "openroad", "sta"])
def test_a_tool_missing_from_path_fails(tmp_path, monkeypatch, name):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    steps = {"yosys": lambda: timedpath.map_design("hd", LIBRARY, tmp_path),
             "openroad": lambda: timedpath.place("hd", LIBRARY, NETLIST, tmp_path),
             "sta": lambda: timedpath.time_path(LIBRARY, NETLIST, SPEF, tmp_path)}
    with pytest.raises(timedpath.PathError, match=f"{name} is not on PATH"):
        steps[name]()


# THE DECK

def test_every_spef_element_reaches_the_deck():
    netlist = timedpath.read_netlist(NETLIST)
    parasitics = spef.read(SPEF)
    lines = timedpath.wire_lines(parasitics, netlist)
    count = sum(len(net.resistors) + len(net.grounded) + len(net.coupled) for net in parasitics.nets.values())
    assert len(lines) == count


def test_a_net_of_two_pins_without_parasitics_fails():
    netlist = timedpath.read_netlist(NETLIST)
    parasitics = spef.read(SPEF)
    del parasitics.nets["xor_x"]
    with pytest.raises(timedpath.PathError, match="xor_x joins 2 pins"):
        timedpath.wire_lines(parasitics, netlist)


def test_a_pin_the_spef_does_not_list_fails():
    with pytest.raises(timedpath.PathError, match="does not list the pin path_nand:A"):
        parasitics = spef.read(SPEF)
        timedpath.pin_node(parasitics, "aoi_y", "path_nand", "A")


def test_two_names_that_would_make_one_node_fail():
    netlist = timedpath.read_netlist(NETLIST)
    parasitics = spef.read(SPEF)
    timedpath.check_nodes(parasitics, netlist)
    netlist.ports["path_nand_A"] = "input"
    with pytest.raises(timedpath.PathError, match="both be the SPICE node n_path_nand_A"):
        timedpath.check_nodes(parasitics, netlist)


def test_d_does_not_move_with_the_wait_before_the_edge(tmp_path, monkeypatch):
    tool("ngspice")
    netlist = timedpath.read_netlist(NETLIST)
    parasitics = spef.read(SPEF)
    found = []
    for edge in (2.0, 4.0):
        monkeypatch.setattr(timedpath, "CLOCK_EDGE", edge)
        deck = timedpath.spice_deck("hd", level(), netlist, parasitics, "fall")
        found.append(timedpath.measure(spice.run(deck, tmp_path / f"wait_{edge:g}", "path"), level(), "fall")[0])
    assert found[1] == pytest.approx(found[0], abs=1e-4)


def test_the_report_marks_the_slower_edge_and_the_worst_error(tmp_path):
    stages = {edge: [("_6_/Q", 0.4, 0.41), ("_7_/D", delay, delay + 0.02)]
              for edge, delay in (("rise", 1.2), ("fall", 1.9))}
    results = [timedpath.CornerResult("hd", NBTI25, {"rise": 1.2, "fall": 1.9}, {"rise": 1.25, "fall": 1.92},
                                      (kit.library("hd").cell("dfrtp_1"),), {"rise": 1.25, "fall": 1.92}, 30.0,
                                      stages)]
    text = timedpath.write_report(results, "2026-12-21 00:00 UTC", tmp_path / "paths.md").read_text()
    assert f"| hd | {NBTI25} | fall | 1.9000 | 1.9200 | +1.05% | 1.9200 | yes |" in text
    assert f"| hd | {NBTI25} | rise | 1.2000 | 1.2500 | +4.17% | 1.2500 |  |" in text
    assert "Worst error: hd +4.17%." in text
    assert f"| hd | {NBTI25} | fall | _7_/D | 1500.0 | 1510.0 | +10.0 |" in text


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_stage_in_either_order(order):
    # stage gaps of 2 ps (the flop) and 15 ps (the nand), then 15 ps and 2 ps the other way round
    gaps = [0.002, 0.015] if order == 0 else [0.015, 0.002]
    points = [("_6_/Q", 0.4, 0.4 + gaps[0]), ("path_nand/A", 0.5, 0.5 + gaps[0]),
              ("path_nand/Y", 0.6, 0.6 + gaps[0] + gaps[1])]
    pin, spice_ns, sta_ns = timedpath.worst_stage(points)
    if order == 0:
        assert pin == "path_nand/Y" and sta_ns - spice_ns == pytest.approx(0.015)
    else:
        assert pin == "_6_/Q" and sta_ns - spice_ns == pytest.approx(0.015)


def test_a_path_without_pins_has_no_stage():
    with pytest.raises(timedpath.PathError, match="no stage"):
        timedpath.worst_stage([])


def test_the_pin_crossings_from_the_printed_measures():
    values = {**MEASURES, "p0": 2.45e-9, "p1": 3.3e-9}
    delay, times = timedpath.measure(printed(values), level(), "rise", 2)
    assert delay == pytest.approx(1.25) and times == pytest.approx([0.4, 1.25])
    del values["p1"]
    with pytest.raises((spice.MeasureError, ValueError)):
        timedpath.measure(printed(values), level(), "rise", 2)


def test_a_path_pin_outside_the_netlist_fails():
    netlist = timedpath.read_netlist(NETLIST)
    with pytest.raises(timedpath.PathError, match="path_nand/Z is not in the mapped netlist"):
        timedpath.pin_measures(netlist, spef.read(SPEF), ["path_nand/Z"], level())
