import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import liberty.parser
import pytest

from frayguard import assemble, kit, liberty_writer, readcheck
from frayguard.corners import Level

import synthetic

CASES = Path(__file__).resolve().parent / "cases"
FRESH = Level("tt_025C_1v80", 1.8)


def cell_tables(lib):
    return liberty_writer.read_tables(CASES / f"tables_{lib}_a21oi_2.json")


def for_level(tables, level):
    tables = copy.deepcopy(tables)
    tables.update(corner=level.name, vdd=level.vdd, params=level.params())
    return tables


def written(tmp_path, lib, level=FRESH, tables=None):
    tables = tables or for_level(cell_tables(lib), level)
    return liberty_writer.write_library(lib, level, [tables], tmp_path / f"{lib}.lib")


def output_pin(path, lib):
    library = liberty.parser.parse_liberty(path.read_text())
    return library.get_group("cell", kit.library(lib).cell("a21oi_2")).get_group("pin", "Y")


# TOOLS READ THE LIBRARY

@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_opensta_reads_without_warning(tmp_path, lib):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    path = written(tmp_path, lib)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    messages = [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]
    assert result.returncode == 0, output
    assert not messages, "\n".join(messages)
    assert "cells 1" in output


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_yosys_reads(tmp_path, lib):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    path = written(tmp_path, lib)
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output
    assert "Imported 1 cell types" in output


# MAX CAPACITANCE

LOADS = [0.01, 0.02, 0.04]


def transition_arc(rise_rows, fall_rows=None, loads=LOADS):
    fall_rows = fall_rows or [[0.1] * len(loads)] * len(rise_rows)
    return {"related_pin": "A", "output": "Y", "timing_type": "combinational", "when": None, "index_2": loads,
            "tables": {"rise_transition": rise_rows, "fall_transition": fall_rows}}


def test_max_capacitance_interpolates_between_loads():
    arc = transition_arc([[0.2, 0.4, 0.8], [0.5, 1.0, 2.0]])
    # the slower row passes 1.5 ns half way from 0.02 to 0.04 pF
    assert liberty_writer.max_capacitance([arc], 1.5) == pytest.approx(0.03)


@pytest.mark.parametrize("last,expected", [(1.4999, 0.04), (1.5001, 0.02 + 0.02 * (0.5 / 0.5001))])
def test_max_capacitance_just_below_and_above_the_limit(last, expected):
    arc = transition_arc([[0.5, 1.0, last]])
    assert liberty_writer.max_capacitance([arc], 1.5) == pytest.approx(expected, rel=1e-9)


def test_max_capacitance_never_reached_is_the_last_load():
    assert liberty_writer.max_capacitance([transition_arc([[0.1, 0.2, 0.3]])], 1.5) == 0.04


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_takes_the_slowest_arc(order):
    slow = transition_arc([[0.5, 1.0, 2.0]])                      # rise reaches 1.5 ns at 0.03 pF
    other = transition_arc([[0.1, 0.2, 0.3]], [[0.5, 1.2, 1.6]])  # fall reaches it at 0.035 pF
    arcs = [slow, other][::order]
    assert liberty_writer.max_capacitance(arcs, 1.5) == pytest.approx(0.03)
    other["tables"]["fall_transition"] = [[0.5, 1.4, 1.9]]        # now at 0.024 pF, the slower
    assert liberty_writer.max_capacitance(arcs, 1.5) == pytest.approx(0.024)


@pytest.mark.parametrize("loads", [(0.118, 0.104), (0.104, 0.118)])
def test_max_capacitance_never_past_any_last_load(loads):
    arcs = [transition_arc([[0.1, 0.2, 0.3]], loads=[0.0006, 0.0021, load]) for load in loads]
    assert liberty_writer.max_capacitance(arcs, 1.5) == 0.104


def test_transition_past_the_limit_at_the_least_load_fails():
    with pytest.raises(liberty_writer.TableError, match="least load"):
        liberty_writer.max_capacitance([transition_arc([[1.6, 1.7, 1.8]])], 1.5)


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_written_max_capacitance_and_max_transition(tmp_path, lib):
    tables = cell_tables(lib)
    path = written(tmp_path, lib, tables=tables)
    library = liberty.parser.parse_liberty(path.read_text())
    shipped = kit.shipped(kit.library(lib), [kit.library(lib).cell("a21oi_2")])
    shipped_cell = shipped.get_group("cell", kit.library(lib).cell("a21oi_2"))
    cell = library.get_group("cell", kit.library(lib).cell("a21oi_2"))
    limit = min(float(shipped["default_max_transition"]), float(shipped_cell.get_group("pin", "Y")["max_transition"]))
    assert cell.get_group("pin", "Y")["max_capacitance"] == pytest.approx(
        liberty_writer.max_capacitance(tables["arcs"], limit), rel=1e-9)
    for pin in ("A1", "A2", "B1", "Y"):
        assert cell.get_group("pin", pin)["max_transition"] == shipped_cell.get_group("pin", pin)["max_transition"]


# KEPT ATTRIBUTES

@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_shipped_attributes_are_kept(tmp_path, lib):
    name = kit.library(lib).cell("a21oi_2")
    cell = liberty.parser.parse_liberty(written(tmp_path, lib).read_text()).get_group("cell", name)
    shipped = kit.shipped(kit.library(lib), [name]).get_group("cell", name)
    assert kit.unquote(cell["cell_footprint"]) == kit.unquote(shipped["cell_footprint"])
    assert kit.unquote(cell.get_group("pin", "A1")["clock"]) == "false"
    assert kit.unquote(cell.get_group("pin", "Y")["power_down_function"]) == "(!VPWR + VGND)"
    conditions = [(kit.unquote(group["related_pin"]), kit.unquote(group.get("sdf_cond")))
                  for group in cell.get_group("pin", "Y").get_groups("timing")]
    expected = [(kit.unquote(group["related_pin"]), kit.unquote(group.get("sdf_cond")))
                for group in shipped.get_group("pin", "Y").get_groups("timing")]
    assert sorted(conditions, key=str) == sorted(expected, key=str)


def test_hdll_sdf_keeps_three_conditions_of_b1(tmp_path):
    """OpenSTA's SDF of one hdll a21oi_2 holds one COND line for each of the three B1 arcs."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    library = written(tmp_path, "hdll")
    cell = kit.library("hdll").cell("a21oi_2")
    (tmp_path / "top.v").write_text(
        "module top (a1, a2, b1, y);\n  input a1, a2, b1;\n  output y;\n"
        f"  {cell} u0 (.A1(a1), .A2(a2), .B1(b1), .Y(y));\nendmodule\n")
    script = tmp_path / "sdf.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      f"write_sdf -no_timestamp {tmp_path / 'top.sdf'}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tmp_path / "top.sdf").read_text()
    conditions = re.findall(r"\(COND\s+(.*?)\s+\(IOPATH\s+B1\s+Y", text)
    assert len(conditions) == 3, text
    assert len(set(conditions)) == 3
    assert len(re.findall(r"\(IOPATH\s+B1\s+Y", text)) == 3, "a B1 path without its condition"


# HEADER

def test_biased_level_sets_voltages(tmp_path):
    level = Level("tt_025C_1v80_nbti25_comp", 2.01, nbti=0.25, vbp=0.1, vbn=0.2)
    library = liberty.parser.parse_liberty(written(tmp_path, "hd", level).read_text())
    assert kit.unquote(library.args[0]) == "sky130_fd_sc_hd__tt_025C_1v80_nbti25_comp"
    voltages = {kit.unquote(name): value for name, value in library.get_attributes("voltage_map")}
    assert voltages == {"VPWR": 2.01, "VGND": 0, "VPB": 1.91, "VNB": 0.2}
    assert library["nom_voltage"] == 2.01
    assert kit.unquote(library["default_operating_conditions"]) == level.name
    conditions = library.get_group("operating_conditions", level.name)
    assert (conditions["voltage"], conditions["process"], conditions["temperature"]) == (2.01, 1, 25)


@pytest.mark.parametrize("lib,derate", [("hd", 1.0), ("hdll", 0.75)])
def test_derate_and_driver_model(tmp_path, lib, derate):
    library = liberty.parser.parse_liberty(written(tmp_path, lib).read_text())
    assert library["slew_derate_from_library"] == derate
    assert kit.unquote(library["driver_model"]) == "ramp"


def test_first_line_names_generator(tmp_path):
    first = written(tmp_path, "hdll").read_text().splitlines()[0]
    assert first == "/* Generated by python -m frayguard liberty from our own ngspice runs */"


def test_refined_grid_gets_own_templates(tmp_path):
    library = liberty.parser.parse_liberty(written(tmp_path, "hd").read_text())
    assert library.get_group("lu_table_template", "del_1_9_11") is not None
    assert library.get_group("power_lut_template", "power_outputs_9_11") is not None
    timing = [group for group in output_pin(tmp_path / "hd.lib", "hd").get_groups("timing")
              if kit.unquote(group["related_pin"]) == "B1"][0]
    assert kit.unquote(timing.get_groups("cell_rise")[0].args[0]) == "del_1_9_11"


# BROKEN TABLES

def ragged(tables):
    tables["arcs"][1]["tables"]["cell_fall"][3].pop()


def missing(tables):
    del tables["arcs"][0]["tables"]["rise_transition"]


def not_a_number(tables):
    tables["arcs"][2]["tables"]["fall_power"][4][5] = float("nan")


def no_tables(tables):
    for arc in tables["arcs"]:
        arc["tables"] = {}


def no_pbti(tables):
    del tables["params"]["pbti"]


def setup_arc(tables):
    tables["arcs"][0]["timing_type"] = "setup_rising"


def index_as_text(tables):
    tables["arcs"][1]["index_1"] = ", ".join(str(value) for value in tables["arcs"][1]["index_1"])


@pytest.mark.parametrize("fault,message", [
    (ragged, "row 3"), (missing, "missing tables rise_transition"), (not_a_number, "finite"),
    (no_tables, "no tables"), (no_pbti, "parameter pbti missing"), (setup_arc, "no Liberty form"),
    (index_as_text, "index is not a list")])
def test_broken_tables_fail(tmp_path, fault, message):
    tables = cell_tables("hd")
    fault(tables)
    source = tmp_path / "broken.json"
    source.write_text(json.dumps(tables))
    with pytest.raises(liberty_writer.TableError, match=message):
        liberty_writer.read_tables(source)

    with pytest.raises(liberty_writer.TableError, match=message):
        written(tmp_path, "hd", tables=tables)
    assert not (tmp_path / "hd.lib").exists()


def test_tables_of_another_corner_fail(tmp_path):
    aged = Level("tt_025C_1v80_nbti25", 1.8, nbti=0.25)
    with pytest.raises(liberty_writer.TableError, match="nbti"):
        written(tmp_path, "hd", aged, tables=cell_tables("hd") | {"corner": aged.name})


def test_tables_of_another_library_fail(tmp_path):
    tables = cell_tables("hdll")
    with pytest.raises(liberty_writer.TableError, match="tables are for library hdll, not hd"):
        liberty_writer.check_corner(tables, "hd", FRESH)
    with pytest.raises(liberty_writer.TableError, match="tables are for library hdll, not hd"):
        written(tmp_path, "hd", tables=tables)
    assert not (tmp_path / "hd.lib").exists()


# NON-UNATE AND THREE-STATE CELLS

NEW_CELLS = ("mux2_1", "xor2_1", "ebufn_2")


def new_cells_library(tmp_path, lib):
    tables = [synthetic.cell_tables(lib, short) for short in NEW_CELLS]
    return liberty_writer.write_library(lib, FRESH, tables, tmp_path / f"{lib}_new.lib"), tables


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_opensta_and_yosys_read_the_new_cells(tmp_path, lib):
    path, _tables = new_cells_library(tmp_path, lib)
    assert readcheck.complaints(path) == []
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert result.returncode == 0 and "Imported 3 cell types" in result.stdout, result.stdout + result.stderr


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_three_state_output_pin(tmp_path, lib):
    path, _tables = new_cells_library(tmp_path, lib)
    cell = liberty.parser.parse_liberty(path.read_text()).get_group("cell", kit.library(lib).cell("ebufn_2"))
    pin = cell.get_group("pin", "Z")
    assert kit.unquote(pin["three_state"]) == "(TE_B)"
    assert kit.unquote(pin["function"]) == "(A)"
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (0.0021, 0.0023)
    assert pin["capacitance"] == pytest.approx(0.0022)
    for timing in pin.get_groups("timing"):
        kind = kit.unquote(timing["timing_type"])
        names = sorted(group.group_name for group in timing.groups)
        if kind.startswith("three_state_disable"):
            # the edge the cell does not drive has a scalar zero transition, as the kit writes it
            edges = {"three_state_disable": ["fall", "rise"], "three_state_disable_rise": ["rise"],
                     "three_state_disable_fall": ["fall"]}[kind]
            assert names == sorted([f"cell_{edge}" for edge in edges] + [f"{edge}_transition" for edge in edges])
            for edge in edges:
                scalar = timing.get_groups(f"{edge}_transition")[0]
                assert kit.unquote(scalar.args[0]) == "scalar"
                assert [float(value) for value in scalar.get_array("values")[0]] == [0.0]
        elif kind == "three_state_enable_rise":
            assert names == ["cell_rise", "rise_transition"]
        elif kind == "three_state_enable_fall":
            assert names == ["cell_fall", "fall_transition"]
        else:
            assert len(names) == 4, kind


def test_hd_non_unate_power_takes_the_when_of_its_states(tmp_path):
    """hd mux2_1 gives S to X in both senses without a when, so each internal_power group gets its state."""
    path, _tables = new_cells_library(tmp_path, "hd")
    library = liberty.parser.parse_liberty(path.read_text())
    mux = library.get_group("cell", "sky130_fd_sc_hd__mux2_1").get_group("pin", "X")
    powers = [(kit.unquote(group["related_pin"]), kit.unquote(group.get("when"))) for group in mux.get_groups("internal_power")]
    assert powers == [("A0", None), ("A1", None), ("S", "!A0&A1"), ("S", "A0&!A1")]
    ebufn = library.get_group("cell", "sky130_fd_sc_hd__ebufn_2").get_group("pin", "Z")
    powers = [(kit.unquote(group["related_pin"]), kit.unquote(group.get("when"))) for group in ebufn.get_groups("internal_power")]
    # the enable arc carries TE_B's energy, the disable arc none
    assert powers == [("A", None), ("TE_B", None)]


def timing_conditions(library, lib, short, output="X"):
    pin = library.get_group("cell", kit.library(lib).cell(short)).get_group("pin", output)
    return [(kit.unquote(group["related_pin"]), kit.unquote(group["timing_sense"]), kit.unquote(group.get("when")),
             [kit.unquote(value) for value in group.get_attributes("sdf_cond")]) for group in pin.get_groups("timing")]


def test_hd_non_unate_timing_takes_the_when_of_its_states(tmp_path):
    """Each sense of hd's xor2_1 A and B and mux2_1 S gets the when of its side states and the kit's
    sdf_cond form of it; the unate arcs stay as the kit gives them."""
    path, _tables = new_cells_library(tmp_path, "hd")
    library = liberty.parser.parse_liberty(path.read_text())
    assert timing_conditions(library, "hd", "xor2_1") == [
        ("A", "positive_unate", "!B", ["B==1'b0"]), ("A", "negative_unate", "B", ["B==1'b1"]),
        ("B", "positive_unate", "!A", ["A==1'b0"]), ("B", "negative_unate", "A", ["A==1'b1"])]
    assert timing_conditions(library, "hd", "mux2_1") == [
        ("A0", "positive_unate", None, []), ("A1", "positive_unate", None, []),
        ("S", "positive_unate", "!A0&A1", ["A0==1'b0&&A1==1'b1"]),
        ("S", "negative_unate", "A0&!A1", ["A0==1'b1&&A1==1'b0"])]
    assert [(related, when, conditions) for related, _sense, when, conditions
            in timing_conditions(library, "hd", "ebufn_2", "Z")] == [("A", None, []), ("TE_B", None, []), ("TE_B", None, [])]


def test_hdll_non_unate_timing_keeps_the_kit_conditions(tmp_path):
    path, _tables = new_cells_library(tmp_path, "hdll")
    library = liberty.parser.parse_liberty(path.read_text())
    shipped = kit.shipped(kit.library("hdll"), [kit.library("hdll").cell(short) for short in ("xor2_1", "mux2_1")])
    for short in ("xor2_1", "mux2_1"):
        assert timing_conditions(library, "hdll", short) == timing_conditions(shipped, "hdll", short)
    assert ("S", "negative_unate", "(A0&!A1)", ["A0==1'b1&&A1==1'b0"]) in timing_conditions(library, "hdll", "mux2_1")


def arc_of(tables, related, sense):
    (arc,) = [arc for arc in tables["arcs"] if arc["related_pin"] == related and arc["timing_sense"] == sense]
    return arc


def no_side_states(tables):
    del arc_of(tables, "B", "negative_unate")["power_when"]


def swapped_senses(tables):
    arc_of(tables, "A", "positive_unate")["power_when"] = "B"
    arc_of(tables, "A", "negative_unate")["power_when"] = "!B"


def related_pin_in_when(tables):
    arc_of(tables, "A", "positive_unate")["power_when"] = "!B&!A"


def no_state_allowed(tables):
    arc_of(tables, "B", "positive_unate")["power_when"] = "!A&A"


@pytest.mark.parametrize("fault,message", [
    (no_side_states, "without the side states"), (swapped_senses, "where the output does not follow A positive_unate"),
    (related_pin_in_when, "names the related pin"), (no_state_allowed, "allows no state")])
def test_non_unate_sense_without_its_own_states_fails(tmp_path, fault, message):
    tables = synthetic.cell_tables("hd", "xor2_1")
    liberty_writer.check_tables(tables, "synthetic")
    fault(tables)
    with pytest.raises(liberty_writer.TableError, match=message):
        liberty_writer.write_library("hd", FRESH, [tables], tmp_path / "hd.lib")
    assert not (tmp_path / "hd.lib").exists()


def test_non_unate_sense_in_a_state_the_pin_does_not_move_fails():
    tables = synthetic.cell_tables("hd", "mux2_1")
    arc_of(tables, "S", "positive_unate")["power_when"] = "A0&A1"
    with pytest.raises(liberty_writer.TableError, match="allows A0&A1, where the output does not follow S"):
        liberty_writer.check_tables(tables, "synthetic")


@pytest.mark.parametrize("when,condition", [("!B", "B==1'b0"), ("(A)", "A==1'b1"),
                                            ("!A0&A1", "A0==1'b0&&A1==1'b1"), ("(A0 & !A1)", "A0==1'b1&&A1==1'b0")])
def test_sdf_condition_of_a_side_state(when, condition):
    assert liberty_writer.sdf_condition(when) == condition


@pytest.mark.parametrize("when", ["(A)|(B)", "!(A&B)", "A^B", ""])
def test_sdf_condition_of_more_than_one_state_fails(when):
    with pytest.raises(liberty_writer.TableError, match="not one side state"):
        liberty_writer.sdf_condition(when)


def test_written_library_reads_back_to_the_same_text(tmp_path, monkeypatch):
    """Figures of more digits than the library keeps: the pin capacitance and max_capacitance are taken
    from the numbers as written, so a library written again from its own cells comes out the same."""
    monkeypatch.setattr(assemble, "COMMITTED", tmp_path / "committed")
    tables = [synthetic.cell_tables("hd", short) for short in ("xor2_1", "mux2_1")]
    for number, cell in enumerate(tables):
        cell["generator"] = ["python -m frayguard characterise", "committed Liberty"][number]
        for pin, values in cell["inputs"].items():
            values["rise_capacitance"] += 1.23456789012e-9
            values["fall_capacitance"] += 2.71828182846e-9
        for arc in cell["arcs"]:
            arc["index_2"] = [load * 1.00000000123456789 for load in arc["index_2"]]
            for name in ("rise_transition", "fall_transition"):
                # slow enough to pass 1.5 ns between loads, so max_capacitance is interpolated
                arc["tables"][name] = [[value * 1.2345678901234567 for value in row] for row in arc["tables"][name]]
    first = liberty_writer.write_library("hd", FRESH, tables, assemble.committed_path("hd", FRESH.name))
    text = first.read_text()
    assert "Cell tables by committed Liberty, python -m frayguard characterise, header settings" in text
    bounds = [float(value) for value in re.findall(r"max_capacitance : ([\d.e-]+);", text)]
    assert len(bounds) == 2 and max(bounds) < 0.0769

    back = assemble.read_committed("hd", FRESH)
    second = liberty_writer.write_library("hd", FRESH, list(back.values()), tmp_path / "second.lib")
    assert second.read_text() == text


def test_committed_library_without_its_sources_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(assemble, "COMMITTED", tmp_path)
    path = liberty_writer.write_library("hd", FRESH, [cell_tables("hd")], assemble.committed_path("hd", FRESH.name))
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "Cell tables by" not in line))
    with pytest.raises(liberty_writer.TableError, match="no line naming the sources"):
        assemble.read_committed("hd", FRESH)


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_new_cells_read_back_as_written(tmp_path, lib):
    path, tables = new_cells_library(tmp_path, lib)
    library = liberty.parser.parse_liberty(path.read_text())
    for expected in tables:
        back = assemble.read_cell(library.get_group("cell", expected["cell"]), FRESH, lib)
        assert back["outputs"] == expected["outputs"]
        assert back["arcs"] == expected["arcs"]
        assert back["inputs"] == expected["inputs"]


def shipped_pin_text(extra):
    return liberty.parser.parse_liberty(
        'library (x) { cell (c) { pin (Z) { internal_power () { related_pin : "TE_B"; when : "A"; '
        + extra + ' } } } }').get_group("cell", "c").get_group("pin", "Z")


def test_power_group_without_a_shipped_twin_keeps_nothing_or_fails():
    arc = {"related_pin": "TE_B", "output": "Z", "timing_type": "three_state_enable", "when": None}
    assert liberty_writer.shipped_arc(shipped_pin_text(""), "internal_power", arc) is None
    with pytest.raises(liberty_writer.TableError, match="kit's keep power_level"):
        liberty_writer.shipped_arc(shipped_pin_text('power_level : "VPWR";'), "internal_power", arc)
    # a group of the same when is taken as before
    assert liberty_writer.shipped_arc(shipped_pin_text(""), "internal_power", {**arc, "power_when": "A"}) is not None


# FLOPS

def flop_library(tmp_path, lib, tables=None):
    tables = tables or synthetic.cell_tables(lib, "dfrtp_1")
    return liberty_writer.write_library(lib, FRESH, [tables], tmp_path / f"{lib}_flop.lib"), tables


def flop_cell(path, lib):
    return liberty.parser.parse_liberty(path.read_text()).get_group("cell", kit.library(lib).cell("dfrtp_1"))


def constraint_of(tables, pin, timing_type):
    (entry,) = [entry for entry in tables["constraints"] if entry["pin"] == pin and entry["timing_type"] == timing_type]
    return entry


def timing_of(cell, pin, timing_type):
    (group,) = [group for group in cell.get_group("pin", pin).get_groups("timing")
                if kit.unquote(group["timing_type"]) == timing_type]
    return group


def simple_attributes(group):
    return {attribute.name: attribute.value if isinstance(attribute.value, (int, float)) else kit.unquote(attribute.value)
            for attribute in group.attributes}


def entries(tables):
    return [value for values in tables.values() for row in values for value in (row if isinstance(row, list) else [row])]


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_opensta_and_yosys_read_the_flop(tmp_path, lib):
    path, tables = flop_library(tmp_path, lib)
    assert readcheck.complaints(path) == []

    script = tmp_path / "arcs.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {tables['cell']}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    arcs = set(re.findall(r"^ (\w+) -> (\w+)\n  (\S.*)$", output, re.MULTILINE))
    assert arcs == {("CLK", "D", "setup"), ("CLK", "D", "hold"), ("CLK", "RESET_B", "recovery"),
                    ("CLK", "RESET_B", "removal"), ("CLK", "CLK", "width"), ("RESET_B", "RESET_B", "width"),
                    ("CLK", "Q", "Reg Clk to Q"), ("RESET_B", "Q", "Reg Set/Clr")}, output

    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert result.returncode == 0 and "Imported 1 cell types" in result.stdout, result.stdout + result.stderr


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_flop_groups_and_kept_attributes(tmp_path, lib):
    path, tables = flop_library(tmp_path, lib)
    cell = flop_cell(path, lib)
    shipped = kit.shipped(kit.library(lib), [tables["cell"]]).get_group("cell", tables["cell"])
    assert [group.group_name for group in cell.groups].index("ff") < \
        [group.group_name for group in cell.groups].index("pg_pin")
    (ff,) = cell.get_groups("ff")
    assert [kit.unquote(name) for name in ff.args] == ["IQ", "IQ_N"]
    assert {attribute.name: kit.unquote(attribute.value) for attribute in ff.attributes} == \
        {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}
    assert kit.unquote(cell.get_group("pin", "CLK")["clock"]) == "true"
    assert kit.unquote(cell.get_group("pin", "Q")["function"]) == "IQ"

    # every simple attribute of a shipped constraint group is kept
    for entry in tables["constraints"]:
        mine, theirs = (timing_of(group, entry["pin"], entry["timing_type"]) for group in (cell, shipped))
        assert simple_attributes(mine) == simple_attributes(theirs)


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_flop_values_sit_where_written(tmp_path, lib):
    """Every entry differs, so a swapped axis or a swapped rise and fall moves the value read here."""
    path, tables = flop_library(tmp_path, lib)
    cell = flop_cell(path, lib)

    setup = constraint_of(tables, "D", "setup_rising")
    assert len(set(entries(setup["tables"]))) == 18
    table = timing_of(cell, "D", "setup_rising").get_groups("fall_constraint")[0]
    assert kit.unquote(table.args[0]) == "vio_3_3_1"
    assert list(table.get_array("index_1")[0]) == setup["index_1"]      # CLK transition
    assert list(table.get_array("index_2")[0]) == setup["index_2"]      # D transition
    assert table.get_array("values")[2][0] == setup["tables"]["fall_constraint"][2][0]

    width = constraint_of(tables, "CLK", "min_pulse_width")
    assert len(set(entries(width["tables"]))) == 6
    table = timing_of(cell, "CLK", "min_pulse_width").get_groups("rise_constraint")[0]
    assert kit.unquote(table.args[0]) == "constraint_3_0_1"
    assert table.get_attributes("index_2") == []
    assert table.get_array("values")[0][1] == width["tables"]["rise_constraint"][1]

    power = tables["inputs"]["RESET_B"]["internal_power"]
    assert len(set(power["rise_power"] + power["fall_power"])) == 6
    (group,) = cell.get_group("pin", "RESET_B").get_groups("internal_power")
    table = group.get_groups("fall_power")[0]
    assert list(table.get_array("index_1")[0]) == power["index_1"]
    assert table.get_array("values")[0][2] == power["fall_power"][2]


def test_flop_templates_of_other_sizes(tmp_path):
    tables = synthetic.cell_tables("hd", "dfrtp_1")
    width = constraint_of(tables, "RESET_B", "min_pulse_width")
    width["index_1"] = [0.01, 0.1, 0.5, 1.5]
    width["tables"]["fall_constraint"] = [0.2, 0.25, 0.33, 0.51]
    slews = [0.01, 0.023, 0.05, 0.11, 0.26, 0.6, 1.5]
    tables["inputs"]["D"]["internal_power"] = {"index_1": slews, "rise_power": [0.001 * (1 + n) for n in range(7)],
                                               "fall_power": [0.002 * (1 + n) for n in range(7)]}
    path, _tables = flop_library(tmp_path, "hd", tables)
    library = liberty.parser.parse_liberty(path.read_text())
    added = library.get_group("lu_table_template", "constraint_4_0_1")
    assert liberty_writer.template_shape(added) == (("related_pin_transition",), (4,))
    added = library.get_group("power_lut_template", "power_inputs_3")
    assert liberty_writer.template_shape(added) == (("input_transition_time",), (3,))
    cell = library.get_group("cell", tables["cell"])
    (power,) = cell.get_group("pin", "D").get_groups("internal_power")
    assert kit.unquote(power.get_groups("rise_power")[0].args[0]) == "power_inputs_1"


def constraint_on_output(tables):
    constraint_of(tables, "D", "hold_rising")["pin"] = "Q"


def unknown_constraint_type(tables):
    constraint_of(tables, "D", "setup_rising")["timing_type"] = "setup_falling"


def two_dimensional_width(tables):
    width = constraint_of(tables, "CLK", "min_pulse_width")
    width["tables"]["rise_constraint"] = [[0.1, 0.2, 0.3]] * 3


def short_constraint_row(tables):
    constraint_of(tables, "RESET_B", "recovery_rising")["tables"]["rise_constraint"][1].pop()


def short_input_power(tables):
    tables["inputs"]["CLK"]["internal_power"]["fall_power"].pop()


def infinite_hold(tables):
    constraint_of(tables, "D", "hold_rising")["tables"]["fall_constraint"][2][1] = float("inf")


def unknown_leakage_name(tables):
    tables["leakage"][3]["when"] = "!CLK&D&!RESET_B&!QN"


def unknown_function_name(tables):
    tables["outputs"]["Q"]["function"] = "IQX"


@pytest.mark.parametrize("fault,message", [
    (constraint_on_output, "Q is not an input"), (unknown_constraint_type, "setup_falling has no Liberty form"),
    (two_dimensional_width, "1-D tables"), (short_constraint_row, "row 1 does not hold 3 values"),
    (short_input_power, "fall_power: expected 3 values"), (infinite_hold, "finite"),
    (unknown_leakage_name, "QN, which are not pins"), (unknown_function_name, "IQX, which are not inputs or flop")])
def test_broken_flop_tables_fail(tmp_path, fault, message):
    tables = synthetic.cell_tables("hd", "dfrtp_1")
    liberty_writer.check_tables(tables, "synthetic")
    fault(tables)
    source = tmp_path / "broken.json"
    source.write_text(json.dumps(tables))
    with pytest.raises(liberty_writer.TableError, match=message):
        liberty_writer.read_tables(source)


def test_combinational_cell_takes_no_flop_names():
    tables = cell_tables("hd")
    tables["leakage"][0]["when"] += "&Y"
    with pytest.raises(liberty_writer.TableError, match="Y, which are not inputs"):
        liberty_writer.check_tables(tables, "leakage")
    tables = cell_tables("hd")
    tables["arcs"][0]["timing_type"] = "clear"
    with pytest.raises(liberty_writer.TableError, match="needs a flop"):
        liberty_writer.check_tables(tables, "clear arc")
