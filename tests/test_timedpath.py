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
FANOUT_NETLIST = CASES / "path_fanout_hd.v"
FANOUT_SPEF = CASES / "path_fanout_hd.spef"
REGISTERED = timedpath.REGISTERED
FANOUT = timedpath.FANOUT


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


REPORT = """Startpoint: _5_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _6_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock clk (rise edge)
   0.000000    0.000000   clock source latency
   0.000000    0.000000 ^ clk (in)
   0.050000    0.050000 ^ _5_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.400000    0.450000 {q} _5_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.000300    0.450300 {q} u1/A (sky130_fd_sc_hd__nand3_4)
   0.700000    1.150300 {y} u1/Y (sky130_fd_sc_hd__nand3_4)
   0.000200    1.150500 {y} _6_/D (sky130_fd_sc_hd__dfrtp_1)
               1.150500   data arrival time

  10.000000   10.000000   clock clk (rise edge)
  -0.100000    9.900000   library setup time
"""


def stand_in(folder, q="^", y="v", text=REPORT, name="fall.txt"):
    path = folder / name
    path.write_text(text.replace("{q}", q).replace("{y}", y))
    return path


def test_a_missing_opensta_report_fails(tmp_path):
    with pytest.raises(timedpath.PathError, match="missing"):
        timedpath.sta_path(tmp_path / "rise.txt", "rise", "_5_")


@pytest.mark.parametrize("change,message", [
    (("", ""), None),
    (("1.150500   data arrival time", "1.150500   data arrival"), "cannot be read"),
    (("^ _5_/CLK", "^ _4_/CLK"), "does not run from the launch flop"),
    (("u1/Y (sky130_fd_sc_hd__nand3_4)", "u1/Y (sky130_fd_sc_hd__nand3_4) extra"), "cannot read the line"),
    (("1.150500   data arrival time", "1.250500   data arrival time"), "not the last pin"),
])
def test_a_garbled_opensta_report_fails(tmp_path, change, message):
    text = REPORT.replace(*change) if change[0] else ""
    with pytest.raises(timedpath.PathError, match=message or "holds no path"):
        timedpath.sta_path(stand_in(tmp_path, text=text), "fall", "_5_")


def test_no_path_found_fails(tmp_path):
    with pytest.raises(timedpath.PathError, match="holds no path"):
        timedpath.sta_path(stand_in(tmp_path, text="No paths found.\n"), "fall", "_5_")


def test_the_arrival_runs_from_the_launch_clock_pin(tmp_path):
    path = timedpath.sta_path(stand_in(tmp_path), "fall", "_5_")
    assert path.arrival == pytest.approx(1.1005, abs=1e-9)
    assert path.cells == ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand3_4", "sky130_fd_sc_hd__dfrtp_1")
    assert [point.pin for point in path.points] == ["_5_/Q", "u1/A", "u1/Y", "_6_/D"]
    assert path.points[0].arrival == pytest.approx(0.4, abs=1e-9)


def test_a_stage_of_a_third_of_a_picosecond_is_resolved(tmp_path):
    path = timedpath.sta_path(stand_in(tmp_path), "fall", "_5_")
    assert 1000 * (path.points[1].arrival - path.points[0].arrival) == pytest.approx(0.3, abs=1e-6)


def test_a_report_of_the_other_edge_at_d_fails(tmp_path):
    with pytest.raises(timedpath.PathError, match="ends with D fall, not rise"):
        timedpath.sta_path(stand_in(tmp_path), "rise", "_5_")


@pytest.mark.parametrize("q,y", [("^", "v"), ("v", "^"), ("^", "^"), ("v", "v")])
def test_the_launch_edge_is_the_one_the_path_gives(tmp_path, q, y):
    path = timedpath.sta_path(stand_in(tmp_path, q, y), timedpath.EDGES[y], "_5_")
    assert path.launch_edge == timedpath.EDGES[q] and path.edge == timedpath.EDGES[y]


def test_a_report_whose_sense_cannot_be_read_fails(tmp_path):
    with pytest.raises(timedpath.PathError, match="cannot read the line"):
        timedpath.sta_path(stand_in(tmp_path, q="~"), "fall", "_5_")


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
    timedpath.check_cells(netlist, "hd", REGISTERED.three_state_outputs())
    assert REGISTERED.three_state_outputs() == {"out"} and FANOUT.three_state_outputs() == set()
    assert {instance.name for instance in netlist.instances} >= {"path_aoi", "path_xor", "path_nand", "path_mux"}


def test_a_cell_outside_the_six_fails(tmp_path):
    copy = tmp_path / "path.v"
    copy.write_text(NETLIST.read_text().replace("sky130_fd_sc_hd__xor2_1 _3_", "sky130_fd_sc_hd__xor2_2 _3_"))
    with pytest.raises(timedpath.PathError, match="outside the six: sky130_fd_sc_hd__xor2_2"):
        timedpath.check_cells(timedpath.read_netlist(copy), "hd")


def test_no_ebufn_on_a_three_state_output_fails(tmp_path):
    copy = tmp_path / "path.v"
    copy.write_text(NETLIST.read_text().replace(".Z(out)", ".Z(_2_)"))
    with pytest.raises(timedpath.PathError, match="no ebufn_2 drives the three-state output out"):
        timedpath.check_cells(timedpath.read_netlist(copy), "hd", {"out"})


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


def test_the_fanout_case_has_three_loads_and_an_internal_three_state_net_on_its_path():
    netlist = timedpath.read_netlist(FANOUT_NETLIST)
    lib = kit.library("hd")
    loads = {}
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if pin not in timedpath.CellPorts("hd").outputs(instance.cell):
                loads[net] = loads.get(net, 0) + 1
    assert loads["xor_x"] >= 3
    bus = [instance for instance in netlist.instances if instance.cell == lib.cell("ebufn_2")]
    assert [instance.pins["Z"] for instance in bus] == ["bus"] and "bus" not in netlist.ports


# THE PROOF

def test_the_mapped_case_is_proved_equal_to_the_rtl(tmp_path):
    tool("yosys")
    assert timedpath.prove("hd", LIBRARY, NETLIST, tmp_path) == [(23, 0), (23, 0)]


def test_the_fanout_case_is_proved_equal_to_its_rtl(tmp_path):
    tool("yosys")
    counts = timedpath.prove("hd", LIBRARY, FANOUT_NETLIST, tmp_path, FANOUT)
    assert len(counts) == 2 and all(proven and not unproven for proven, unproven in counts)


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

def test_the_timed_path_runs_through_the_four_cells(tmp_path):
    tool("sta")
    edges = timedpath.time_path(LIBRARY, NETLIST, SPEF, tmp_path)
    for edge, path in edges.items():
        timedpath.check_path_cells(path, REGISTERED, "hd")
        timedpath.check_stages(path, timedpath.read_netlist(NETLIST), REGISTERED, "hd")
        assert path.edge == edge and path.launch_edge == edge
        assert path.points[0].pin.endswith("/Q") and path.points[-1].pin.endswith("/D")


def test_a_path_without_one_of_its_cells_fails():
    cell = kit.library("hd").cell
    points = tuple(timedpath.Point(pin, 0.1 * number, "rise", cell(short)) for number, (pin, short) in enumerate(
        [("_6_/Q", "dfrtp_1"), ("u1/A1", "a21oi_2"), ("u1/Y", "a21oi_2"), ("u2/S", "mux2_1"), ("u2/X", "mux2_1"),
         ("_7_/D", "dfrtp_1")]))
    with pytest.raises(timedpath.PathError, match="lacks xor2_1, nand3_4"):
        timedpath.check_path_cells(timedpath.StaPath("rise", 1.0, "_6_", points), REGISTERED, "hd")


def test_an_odd_path_launches_the_other_edge(tmp_path):
    tool("sta")
    edges = timedpath.time_path(LIBRARY, FANOUT_NETLIST, FANOUT_SPEF, tmp_path, FANOUT)
    netlist = timedpath.read_netlist(FANOUT_NETLIST)
    for edge, path in edges.items():
        timedpath.check_path_cells(path, FANOUT, "hd")
        timedpath.check_stages(path, netlist, FANOUT, "hd")
        assert path.launch_edge == timedpath.flipped(edge)
    xor = [point.edge for point in edges["rise"].points if point.pin.startswith("path_xor/")]
    assert xor == ["rise", "fall"]


def held(design, **changes):
    return timedpath.Design(design.folder, design.top, {**design.held, **changes}, design.launch, design.capture,
                            design.cells)


def test_an_off_path_input_that_is_not_held_fails(tmp_path):
    tool("sta")
    edges = timedpath.time_path(LIBRARY, FANOUT_NETLIST, FANOUT_SPEF, tmp_path, FANOUT)
    loose = dict(FANOUT.held)
    del loose["xor_a"]
    design = timedpath.Design(FANOUT.folder, FANOUT.top, loose, FANOUT.launch, FANOUT.capture, FANOUT.cells)
    with pytest.raises(timedpath.PathError, match="off-path input path_xor/A .* neither a held port nor a constant"):
        timedpath.check_stages(edges["rise"], timedpath.read_netlist(FANOUT_NETLIST), design, "hd")


def test_a_stage_against_its_held_sense_fails(tmp_path):
    tool("sta")
    edges = timedpath.time_path(LIBRARY, FANOUT_NETLIST, FANOUT_SPEF, tmp_path, FANOUT)
    with pytest.raises(timedpath.PathError, match="OpenSTA takes path_xor from B rise to X fall, but .* positive"):
        timedpath.check_stages(edges["rise"], timedpath.read_netlist(FANOUT_NETLIST), held(FANOUT, xor_a=0), "hd")


def test_a_stage_that_the_held_inputs_block_fails(tmp_path):
    tool("sta")
    edges = timedpath.time_path(LIBRARY, FANOUT_NETLIST, FANOUT_SPEF, tmp_path, FANOUT)
    with pytest.raises(timedpath.PathError, match="do not sensitise path_aoi from B1 to Y"):
        timedpath.check_stages(edges["rise"], timedpath.read_netlist(FANOUT_NETLIST),
                               held(FANOUT, aoi_a2=1), "hd")


def test_a_disabled_three_state_stage_fails(tmp_path):
    tool("sta")
    edges = timedpath.time_path(LIBRARY, FANOUT_NETLIST, FANOUT_SPEF, tmp_path, FANOUT)
    with pytest.raises(timedpath.PathError, match="path_bus/Z floats"):
        timedpath.check_stages(edges["rise"], timedpath.read_netlist(FANOUT_NETLIST), held(FANOUT, enable_n=1),
                               "hd")


# THE DESIGN

def test_a_design_folder_without_its_top_module_fails(tmp_path):
    (tmp_path / "other.v").write_text("module other (input a, output y);\nendmodule\n")
    design = timedpath.Design(tmp_path, "fanout_path", {}, "launch", "capture", ("xor2_1",))
    with pytest.raises(timedpath.PathError, match="has no module fanout_path"):
        design.sources()
    with pytest.raises(timedpath.PathError, match="missing"):
        timedpath.Design(tmp_path / "none", "x", {}, "a", "b", ()).sources()


def test_a_held_input_that_is_not_a_port_fails():
    netlist = timedpath.read_netlist(FANOUT_NETLIST)
    with pytest.raises(timedpath.PathError, match="held input xor_c is not an input port"):
        timedpath.check_ports(netlist, held(FANOUT, xor_c=1), timedpath.CellPorts("hd"))


def test_an_input_neither_held_nor_clock_nor_data_fails():
    netlist = timedpath.read_netlist(FANOUT_NETLIST)
    loose = dict(FANOUT.held)
    del loose["mux_s"]
    design = timedpath.Design(FANOUT.folder, FANOUT.top, loose, FANOUT.launch, FANOUT.capture, FANOUT.cells)
    with pytest.raises(timedpath.PathError, match=r"inputs \['mux_s'\] of fanout_path are neither held"):
        timedpath.check_ports(netlist, design, timedpath.CellPorts("hd"))


@pytest.mark.parametrize("role", ["launch", "capture"])
def test_a_named_flop_that_does_not_exist_fails(role):
    netlist = timedpath.read_netlist(FANOUT_NETLIST)
    names = {"launch": FANOUT.launch, "capture": FANOUT.capture, role: "hold"}
    design = timedpath.Design(FANOUT.folder, FANOUT.top, FANOUT.held, names["launch"], names["capture"],
                              FANOUT.cells)
    with pytest.raises(timedpath.PathError, match=f"the {role} flop hold: 0 flops drive"):
        timedpath.check_ports(netlist, design, timedpath.CellPorts("hd"))


def test_the_makefile_times_the_fanout_design_with_its_own_options():
    tool("make")
    lines = subprocess.run(["make", "-n", "path"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    command = [line for line in lines.replace("\\\n", " ").splitlines() if "--design" in line]
    assert len(command) == 1
    words = command[0].split()
    arguments = timedpath.argparse.Namespace(**{name: None for name in ("top", "hold", "launch", "capture")},
                                             design=None, path_cell=None)
    for flag, value in zip(words, words[1:]):
        name = flag[2:].replace("-", "_")
        if flag in ("--hold", "--path-cell"):
            getattr(arguments, name) or setattr(arguments, name, [])
            getattr(arguments, name).append(timedpath.held_input(value) if flag == "--hold" else value)
        elif flag in ("--design", "--top", "--launch", "--capture"):
            setattr(arguments, name, ROOT / value if flag == "--design" else value)
    assert timedpath.chosen_design(arguments, None) == FANOUT
    assert "--corner tt_025C_1v80 --corner tt_025C_1v80_nbti30" in command[0]


def test_the_design_options_of_the_command(tmp_path):
    arguments = ["--lib", "hd", "--report", str(tmp_path / "paths.md")]
    with pytest.raises(SystemExit):
        timedpath.main(arguments + ["--top", "fanout_path"])
    with pytest.raises(SystemExit):
        timedpath.main(arguments + ["--design", str(FANOUT.folder), "--top", "fanout_path"])
    with pytest.raises(SystemExit):
        timedpath.main(arguments + ["--design", str(tmp_path), "--top", "fanout_path", "--launch", "launch",
                                    "--capture", "capture", "--path-cell", "xor2_1"])
    with pytest.raises(SystemExit):
        timedpath.main(arguments + ["--design", str(FANOUT.folder), "--top", "fanout_path", "--launch", "launch",
                                    "--capture", "capture", "--path-cell", "inv_1"])
    with pytest.raises(SystemExit):
        timedpath.main(arguments + ["--design", str(FANOUT.folder), "--top", "fanout_path", "--launch", "launch",
                                    "--capture", "capture", "--path-cell", "xor2_1", "--hold", "xor_a=2"])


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
    tool("sta")
    netlist = timedpath.read_netlist(NETLIST)
    parasitics = spef.read(SPEF)
    path = timedpath.time_path(LIBRARY, NETLIST, SPEF, tmp_path)["fall"]
    found = []
    for edge in (2.0, 4.0):
        monkeypatch.setattr(timedpath, "CLOCK_EDGE", edge)
        deck = timedpath.spice_deck("hd", level(), netlist, parasitics, path)
        found.append(timedpath.measure(spice.run(deck, tmp_path / f"wait_{edge:g}", "path"), level(), "fall")[0])
    assert found[1] == pytest.approx(found[0], abs=1e-4)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_deck_launches_the_edge_of_the_path(tmp_path, edge):
    tool("sta")
    netlist = timedpath.read_netlist(FANOUT_NETLIST)
    path = timedpath.time_path(LIBRARY, FANOUT_NETLIST, FANOUT_SPEF, tmp_path, FANOUT)[edge]
    deck = timedpath.spice_deck("hd", level(), netlist, spef.read(FANOUT_SPEF), path, FANOUT)
    launch = timedpath.flipped(edge)
    assert f"launch Q {launch} for {edge} at the capture flop's D" in deck
    assert f"{launch}=1 td=" in deck.split("meas tran launch_50", 1)[1].splitlines()[0]
    assert f"{edge}=1 td=" in deck.split("meas tran data_50", 1)[1].splitlines()[0]
    data = [line for line in deck.splitlines() if line.startswith("vdata ")][0]
    assert data.endswith("{vdd}" if launch == "rise" else " 0")
    stored = {line.split("(")[1].split(".")[0]: line.rsplit("=", 1)[1] for line in deck.splitlines()
              if line.startswith(".ic")}
    flops = {role: timedpath.register_flop(netlist, name, timedpath.CellPorts("hd"), role).name.lower()
             for role, name in (("launch", "launch"), ("capture", "capture"))}
    leaving = "{vdd}" if launch == "fall" else "0"
    before = "{vdd}" if edge == "fall" else "0"
    assert stored["x" + flops["launch"]] == leaving and stored["x" + flops["capture"]] == before
    assert sorted(stored.values()).count("0") >= 2


def result(delays, arrivals):
    stages = {edge: [("_6_/Q", 0.4, 0.41), ("_7_/D", delay, delay + 0.02)] for edge, delay in delays.items()}
    return timedpath.CornerResult("hd", NBTI25, delays, arrivals, (kit.library("hd").cell("dfrtp_1"),), arrivals,
                                  30.0, stages, {"rise": "rise", "fall": "fall"})


def test_the_report_marks_the_slower_edge_and_the_worst_error(tmp_path):
    results = [result({"rise": 1.2, "fall": 1.9}, {"rise": 1.25, "fall": 1.92})]
    text = timedpath.write_report(results, "2026-12-21 00:00 UTC", tmp_path / "paths.md").read_text()
    assert f"| hd | {NBTI25} | fall | fall | 1.9000 | 1.9200 | +1.05% | 1.9200 | yes |" in text
    assert f"| hd | {NBTI25} | rise | rise | 1.2000 | 1.2500 | +4.17% | 1.2500 |  |" in text
    assert "Worst error: hd +4.17%." in text
    assert f"| hd | {NBTI25} | fall | _7_/D | 1500.0 | 1510.0 | +10.0 |" in text


def test_each_design_keeps_its_own_section_of_the_report(tmp_path):
    path = tmp_path / "paths.md"
    timedpath.write_report([result({"rise": 1.2, "fall": 1.9}, {"rise": 1.25, "fall": 1.92})], "then", path,
                           FANOUT)
    timedpath.write_report([result({"rise": 1.1, "fall": 1.8}, {"rise": 1.15, "fall": 1.82})], "now", path)
    timedpath.write_report([result({"rise": 1.3, "fall": 1.7}, {"rise": 1.35, "fall": 1.72})], "later", path)
    text = path.read_text()
    assert text.count("## registered_path") == 1 and text.count("## fanout_path") == 1
    assert text.index("## registered_path") < text.index("## fanout_path")
    assert "1.9200" in text.split("## fanout_path")[1] and "1.7200" in text.split("## fanout_path")[0]
    assert "1.8200" not in text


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
