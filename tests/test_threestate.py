import re
import shutil
from pathlib import Path

import liberty.parser
import pytest

from frayguard import assemble, cells, corners, kit, spice, threestate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FRESH = "tt_025C_1v80"
NBTI30 = "tt_025C_1v80_nbti30"
LIBRARY = ROOT / "liberty" / "hd" / f"sky130_fd_sc_hd__{FRESH}.lib"
STA_LOG = CASES / "three_state_hd_sta.log"


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def fresh(lib="hd"):
    return corners.by_name(lib, [FRESH])[0]


def quiet(_line):
    pass


# THE EFFECT AGAINST A HAND CALCULATION

def arc_table(path, edge):
    cell = liberty.parser.parse_liberty(path.read_text()).get_group("cell", "sky130_fd_sc_hd__ebufn_2")
    pin = cell.get_group("pin", "Z")
    timing = [group for group in pin.get_groups("timing") if kit.unquote(group["related_pin"]) == "A"]
    assert len(timing) == 1
    table = timing[0].get_groups(f"cell_{edge}")[0]
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    values = [[float(value) for value in row] for row in table.get_array("values")]
    return pin, slews, loads, values


# Listed miss: Z's capacitance times the table's slope (43.3 ps) is 10.2% short of the measured effect (48.2 ps)
# at this point, because the load pins present about 0.5 fF less during the edge than their written
# capacitance (design review F23). It stays in and must keep failing until that is mended.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss, design review F23: hand calculation 10.2% from the effect")
def test_the_effect_is_z_capacitance_times_the_table_slope(tmp_path, monkeypatch):
    """hd fresh, rising Z: the step of the written cell_rise table across the load interval that holds the
    net, taken at the slew by a straight line between the slew rows around it, times Z's rise capacitance."""
    tool("sta")
    tool("ngspice")
    monkeypatch.setattr(threestate, "BUILD", tmp_path)
    rise = threestate.run_corner("hd", fresh(), log=quiet, liberty=LIBRARY)[0]
    assert rise.edge == "rise"

    pin, slews, loads, values = arc_table(LIBRARY, "rise")
    own = float(pin["rise_capacitance"])
    i = max(index for index, slew in enumerate(slews) if slew <= threestate.SLEW)
    j = max(index for index, load in enumerate(loads) if load <= rise.loads)
    assert loads[j] <= rise.loads < rise.loads + own <= loads[j + 1], "the hand calculation needs one interval"
    share = (threestate.SLEW - slews[i]) / (slews[i + 1] - slews[i])
    lower = values[i][j + 1] - values[i][j]
    upper = values[i + 1][j + 1] - values[i + 1][j]
    slope = (lower + share * (upper - lower)) / (loads[j + 1] - loads[j])
    hand = own * slope

    assert abs(rise.effect - hand) <= 0.10 * abs(rise.effect), (
        f"effect {1000 * rise.effect:.1f} ps, Z's {1000 * own:.2f} fF times {slope:.3f} ns/pF gives "
        f"{1000 * hand:.1f} ps")


# WRITTEN LIBRARY

def test_z_and_the_load_pins_per_edge_from_the_written_library():
    figures = threestate.read_library(LIBRARY, "hd")
    assert figures.own == {"rise": 0.005370083333, "fall": 0.004797416667}
    assert figures.loads["rise"] == pytest.approx(0.00465295 + 0.001801294444 + 0.004428977778, abs=1e-12)
    assert figures.loads["fall"] == pytest.approx(0.004693688889 + 0.001801266667 + 0.004414333333, abs=1e-12)
    assert figures.tables["rise"].values[0][0] == 0.108618
    assert figures.tables["fall"].values[0][0] == 0.130887


def altered(tmp_path, changes):
    text = LIBRARY.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / LIBRARY.name
    path.write_text(text)
    return path


def test_an_edge_without_its_own_capacitance_takes_the_pin_capacitance(tmp_path):
    path = altered(tmp_path, [("rise_capacitance : 0.005370083333;", "")])
    assert threestate.read_library(path, "hd").own == {"rise": 0.00508375, "fall": 0.004797416667}


@pytest.mark.parametrize("changes,message", [
    ([("capacitance : 0.00508375;", ""), ("rise_capacitance : 0.005370083333;", ""),
      ("fall_capacitance : 0.004797416667;", "")], "ebufn_2 Z: no capacitance"),
    ([("rise_capacitance : 0.005370083333;", "rise_capacitance : 0.0053x0083333;")], "not a number"),
    ([('cell ("sky130_fd_sc_hd__xor2_1")', 'cell ("sky130_fd_sc_hd__xor2_9")')], "sky130_fd_sc_hd__xor2_1 missing"),
])
def test_a_garbled_library_fails(tmp_path, changes, message):
    path = altered(tmp_path, changes)
    with pytest.raises(threestate.ThreeStateError, match=message):
        threestate.read_library(path, "hd")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(threestate.ThreeStateError, match="missing"):
        threestate.read_library(tmp_path / "none.lib", "hd")


# the corners all differ, and no plane passes through them
TABLE = threestate.Table([0.1, 0.2, 0.4], [0.01, 0.02, 0.05], [[1.0, 2.0, 4.5], [1.5, 2.7, 5.9], [2.2, 3.6, 8.3]])


@pytest.mark.parametrize("slew,load,value", [
    (0.125, 0.0175, 1.9125),    # 1.75 on the 0.1 row, 2.4 on the 0.2 row, a quarter of the way
    (0.175, 0.0125, 1.6625),    # the shares swapped: 1.25 and 1.8 on the rows, three quarters of the way
    (0.3, 0.035, 5.125),        # last interval of both axes, the mean of 2.7, 5.9, 3.6 and 8.3
    (0.4, 0.05, 8.3),
])
def test_the_table_off_the_grid_and_in_the_last_interval(slew, load, value):
    assert TABLE.at(slew, load) == pytest.approx(value, abs=1e-12)


def test_the_table_outside_its_grid_fails():
    with pytest.raises(threestate.ThreeStateError, match="outside the grid"):
        TABLE.at(0.5, 0.02)


# OPENSTA

def test_slew_load_and_delay_of_each_edge_from_report_dcalc():
    arcs = threestate.read_sta(STA_LOG.read_text())
    assert arcs["rise"] == threestate.StaArc(0.1, 0.016253, 0.24736)
    assert arcs["fall"] == threestate.StaArc(0.1, 0.015707, 0.214164)


@pytest.mark.parametrize("old,new,message", [
    ("Delay = 0.247360", "Delay = 0.2473x0", "delay '0.2473x0' is not a number"),
    ("|       total_output_net_capacitance = 0.016253", "|       total_output_net_capacitance = 0.016300",
     "2 values of load"),
    ("@@ rise = 0.247360", "@@ rise = 0.250000", "timing graph"),
    ("A v -> Z v", "A v -> Z ^", "positive unate"),
    ("A v -> Z v", "A ^ -> Z ^", "twice"),
    ("A ^ -> Z ^", "A to Z rise", "no A to Z rise arc"),
    ("Net z\n", "Warning 1140: three_state_net.v line 3, library already exists.\nNet z\n", "Warning 1140"),
    ("Net z\n", "Error: no such pin.\nNet z\n", "Error: no such pin"),
])
def test_a_garbled_or_complaining_opensta_report_fails(old, new, message):
    text = STA_LOG.read_text()
    assert old in text
    with pytest.raises(threestate.ThreeStateError, match=message):
        threestate.read_sta(text.replace(old, new, 1))


@pytest.mark.parametrize("text", ["", STA_LOG.read_text().replace("@@ fall = 0.214164\n", "")])
def test_a_missing_opensta_report_fails(text):
    with pytest.raises(spice.MeasureError, match="missing measures"):
        threestate.read_sta(text)


FIGURES = threestate.Figures({"rise": 0.005, "fall": 0.004}, {"rise": 0.015, "fall": 0.016},
                             {"rise": TABLE, "fall": TABLE})


def counted_arc(load_offset=0.0, delay_offset=0.0, slew=threestate.SLEW):
    load = 0.02 + load_offset
    return threestate.StaArc(slew, load, TABLE.at(threestate.SLEW, load) + delay_offset)


def compare(arc):
    return threestate.compare("hd", FRESH, "rise", FIGURES, arc, 2.3)


def test_the_comparison_takes_the_table_at_the_load_pins_alone():
    result = compare(counted_arc())
    assert result.sta == pytest.approx(2.0)          # 0.1 ns and 0.02 pF, a grid point
    assert result.without == pytest.approx(1.5)      # halfway to 0.01 pF
    assert result.effect == pytest.approx(result.sta - 2.3)
    assert result.percent == pytest.approx(100 * (result.sta - 2.3) / 2.3)


@pytest.mark.parametrize("change,passes", [({"load_offset": 0.9e-6}, True), ({"load_offset": 1.1e-6}, False),
                                           ({"load_offset": -1.1e-6}, False), ({"delay_offset": 0.9e-4}, True),
                                           ({"delay_offset": 1.1e-4}, False), ({"delay_offset": -1.1e-4}, False)])
def test_opensta_must_load_z_with_the_pins_and_read_the_table_there(change, passes):
    if passes:
        compare(counted_arc(**change))
    else:
        with pytest.raises(threestate.ThreeStateError, match="loads Z with|the written table"):
            compare(counted_arc(**change))


def test_another_slew_at_a_fails():
    with pytest.raises(threestate.ThreeStateError, match="slew of 0.2 ns"):
        compare(counted_arc(slew=0.2))


def test_a_tool_error_fails(tmp_path, monkeypatch):
    tool("sta")
    monkeypatch.setattr(threestate, "SCRIPT", "read_liberty /nowhere/none.lib\n")
    with pytest.raises(threestate.ThreeStateError, match="sta exit"):
        threestate.run_sta("hd", LIBRARY, tmp_path)


@pytest.mark.parametrize("name", ["sta", "ngspice"])
def test_a_tool_missing_from_path_fails(tmp_path, monkeypatch, name):
    folder = tmp_path / "bin"
    folder.mkdir()
    for program in ("sta", "ngspice"):
        if program != name:
            tool(program)
            (folder / program).symlink_to(shutil.which(program))
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setattr(threestate, "BUILD", tmp_path / "runs")
    with pytest.raises(threestate.ThreeStateError, match=f"{name} is not on PATH"):
        threestate.run_corner("hd", fresh(), log=quiet, liberty=LIBRARY)


# NGSPICE

def printed(**changes):
    values = {"delay": "1.99161E-10", "z_start": "4.21876E-09", "z_end": "1.79997", "p_vdd": "1.8",
              "p_nbti": "0", "p_pbti": "0", "p_vbp": "0", "p_vbn": "0", **changes}
    return "\n".join(f"@@ {name} = {value}" for name, value in values.items() if value is not None)


def test_the_delay_from_the_printed_measures():
    assert threestate.measure(printed(), fresh(), "rise") == pytest.approx(0.199161)
    assert threestate.measure(printed(z_start="1.8", z_end="0.0001"), fresh(), "fall") == pytest.approx(0.199161)


@pytest.mark.parametrize("changes,edge,message", [
    ({"delay": "$&delay"}, "rise", "no number"),
    ({"z_end": None}, "rise", "missing measures"),
    ({"z_end": "1.61"}, "rise", "Z at 1.610 V for z_end"),
    ({"z_start": "0.19"}, "rise", "Z at 0.190 V for z_start"),
    ({}, "fall", "Z at 0.000 V for z_start"),
    ({"p_nbti": "0.25"}, "rise", "ran with nbti"),
    ({"delay": "-1e-12"}, "rise", "A to Z of"),
])
def test_a_failed_or_garbled_measure_fails(changes, edge, message):
    with pytest.raises(spice.MeasureError, match=message):
        threestate.measure(printed(**changes), fresh(), edge)


def instance_nodes(deck, name, lib, short):
    lines = [line for line in deck.splitlines() if line.startswith(f"x{name} ")]
    assert len(lines) == 1, f"x{name} appears {len(lines)} times"
    words = lines[0].split()
    assert words[-1] == kit.library(lib).cell(short)
    return dict(zip(cells.load_cell(lib, short).ports, words[1:-1]))


def test_the_deck_and_the_opensta_netlist_hold_the_same_loads():
    deck = threestate.deck("hd", fresh(), "rise")
    netlist = threestate.verilog("hd")
    assert instance_nodes(deck, "driver", "hd", "ebufn_2") == {
        "A": "a", "TE_B": "0", "VGND": "0", "VNB": "nb", "VPB": "pb", "VPWR": "pw", "Z": "z"}
    assert "sky130_fd_sc_hd__ebufn_2 driver (.A(a), .TE_B(1'b0), .Z(z));" in netlist
    for load in threestate.LOADS:
        nodes = instance_nodes(deck, load.instance, "hd", load.cell)
        assert nodes[load.pin] == "z"
        for pin, level in load.held.items():
            assert nodes[pin] == ("pw" if level else "0")
            assert f".{pin}(1'b{level})" in netlist
        assert re.search(rf"{load.instance} \(\.{load.pin}\(z\),", netlist)
    assert len(re.findall(r"\(z\)", netlist)) == 1 + len(threestate.LOADS)


@pytest.mark.parametrize("lib,edge,swing", [("hd", "rise", 0.1 / 0.6), ("hdll", "fall", 0.75 * 0.1 / 0.6)])
def test_the_ramp_on_a_follows_the_slew_thresholds_and_derate(lib, edge, swing):
    deck = threestate.deck(lib, fresh(lib), edge)
    ramp = re.search(r"^va a 0 pwl\(0 (\S+) ([\d.]+)n \S+ ([\d.]+)n (\S+)\)$", deck, re.MULTILINE)
    assert ramp, deck
    assert float(ramp[3]) - float(ramp[2]) == pytest.approx(swing, abs=1e-6)
    assert (ramp[1], ramp[4]) == (("0", "{vdd}") if edge == "rise" else ("{vdd}", "0"))
    assert f"trig v(a) val=0.9 {edge}=1 targ v(z) val=0.9 {edge}=1" in deck


# REPORT

def result(corner, spice_ns, sta_ns):
    return threestate.Result("hd", corner, "rise", 0.0109, 0.0054, spice_ns, sta_ns, spice_ns + 0.005)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_report_names_the_largest_effect_of_each_library_in_either_order(tmp_path, order):
    results = [result(FRESH, 0.2, 0.25), result(NBTI30, 0.3, 0.39)]
    path = threestate.write_report([results[index] for index in order], "2026-12-21 10:00 UTC", 100.0,
                                   "python -m frayguard three-state --lib hd", tmp_path / "three_state.md")
    text = path.read_text()
    assert "| hd | tt_025C_1v80 | rise | 10.90 | 5.40 | 200.0 | 250.0 | 205.0 | +50.0 | +25.0% | +2.5% |" in text
    assert "Largest effect: hd +90.0 ps (+30.0%, tt_025C_1v80_nbti30 rise)." in text
    assert "Written by `python -m frayguard three-state --lib hd`" in text


def test_a_failed_corner_fails_the_command_and_writes_no_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(threestate.assemble, "built_path", lambda lib, corner: tmp_path / f"{corner}.lib")
    report = tmp_path / "three_state.md"
    assert threestate.main(["--lib", "hd", "--corner", FRESH, "--report", str(report)]) == 1
    assert not report.exists()
    assert "written library" in capsys.readouterr().out
