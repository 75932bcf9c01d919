import json
from pathlib import Path

import liberty.parser
import numpy as np
import pytest

from frayguard import assemble, corners, flow, kit, liberty_writer, netlists, pending

import synthetic

CASES = Path(__file__).resolve().parent / "cases"
FRESH = corners.fixed("hd")[0]
CELL = "sky130_fd_sc_hd__a21oi_2"


def case_tables(lib="hd"):
    return liberty_writer.read_tables(CASES / f"tables_{lib}_a21oi_2.json")


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of the test's own, so no table file of another run is read."""
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    monkeypatch.setattr(assemble, "BUILT", tmp_path / "build" / "lib")
    return tmp_path / "build"


def put_table(document, lib="hd", corner=FRESH.name, cell=CELL):
    path = assemble.table_path(lib, corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(document if isinstance(document, str) else json.dumps(document))
    return path


def current_key(lib="hd", short="a21oi_2"):
    return assemble.tables_key(flow.load(lib, short))


# READING OUR OWN LIBERTY BACK

@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_written_cell_reads_back_as_its_tables(tmp_path, lib):
    tables = case_tables(lib)
    path = liberty_writer.write_library(lib, FRESH, [tables], tmp_path / "one.lib")
    group = liberty.parser.parse_liberty(path.read_text()).get_group("cell", tables["cell"])
    back = assemble.read_cell(group, FRESH, lib)
    assert back["cell"] == tables["cell"]
    for pin, values in tables["inputs"].items():
        assert back["inputs"][pin] == pytest.approx(values)
    assert [(arc["related_pin"], arc["when"]) for arc in back["arcs"]] == \
        [(arc["related_pin"], arc["when"]) for arc in tables["arcs"]]
    for mine, theirs in zip(back["arcs"], tables["arcs"]):
        assert mine["index_1"] == pytest.approx(theirs["index_1"])
        for name, rows in theirs["tables"].items():
            assert np.allclose(mine["tables"][name], rows, rtol=1e-9, atol=0), name
    assert back["cell_leakage_power"] == pytest.approx(tables["cell_leakage_power"])


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_written_flop_reads_back_exactly(tmp_path, lib):
    tables = synthetic.cell_tables(lib, "dfrtp_1") | {"generator": assemble.GENERATOR}
    first = liberty_writer.write_library(lib, FRESH, [tables], tmp_path / "first.lib")
    group = liberty.parser.parse_liberty(first.read_text()).get_group("cell", tables["cell"])
    back = assemble.read_cell(group, FRESH, lib)
    assert back == tables

    second = liberty_writer.write_library(lib, FRESH, [back], tmp_path / "second.lib")
    assert second.read_text() == first.read_text()


def test_committed_library_reads_back(tmp_path, monkeypatch):
    monkeypatch.setattr(assemble, "COMMITTED", tmp_path)
    tables = case_tables()
    liberty_writer.write_library("hd", FRESH, [tables], assemble.committed_path("hd", FRESH.name))
    back = assemble.read_committed("hd", FRESH)
    assert list(back) == [CELL]
    assert back[CELL]["corner"] == FRESH.name and back[CELL]["lib"] == "hd"
    liberty_writer.check_tables(back[CELL], "read back")
    liberty_writer.check_corner(back[CELL], "hd", FRESH)


# TABLE FILES OF THIS RUN ONLY

def test_table_file_of_this_run_is_used(build):
    tables = case_tables() | {"key": current_key()}
    put_table(tables)
    logged = []
    written = assemble.assemble("hd", [CELL, "sky130_fd_sc_hd__nand3_4"], log=logged.append)
    assert len(written) == 4
    assert "a21oi_2 characterised, nand3_4 committed" in logged[0]
    assert "a21oi_2 committed" in logged[1]


@pytest.mark.parametrize("document", ["stale", "no key", "garbled", "not an object"])
def test_stale_or_garbled_table_file_stops_the_build(build, document):
    tables = case_tables()
    text = {"stale": json.dumps(tables | {"key": "0" * 64}), "no key": json.dumps(tables),
            "garbled": json.dumps(tables)[:-20], "not an object": "[1, 2]"}[document]
    path = put_table(text)
    with pytest.raises(liberty_writer.TableError, match=str(path)):
        assemble.assemble("hd", [CELL])
    assert not (build / "lib").exists()


def test_key_follows_the_grid_and_the_netlist(tmp_path, monkeypatch):
    cell = flow.load("hd", "a21oi_2")
    key = assemble.tables_key(cell)
    cell.arcs[0].index_1 = cell.arcs[0].index_1[:-1]
    assert assemble.tables_key(cell) != key

    copy = tmp_path / "a21oi_2.spice"
    copy.write_text(netlists.netlist_path("hd", CELL).read_text() + "* one more line\n")
    monkeypatch.setattr(netlists, "netlist_path", lambda lib, name: copy)
    assert assemble.tables_key(flow.load("hd", "a21oi_2")) != key


# GRIDS AND LEFT-OUT CELLS

def test_missing_grid_file_stops_the_build(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "GRIDS", tmp_path)
    with pytest.raises(FileNotFoundError, match="grid file missing"):
        flow.load("hd", "a21oi_2")


def test_arc_without_a_grid_stops_the_build():
    grids = flow.load_grids("hd")
    cell = flow.cells.load_cell("hd", "a21oi_2")
    del grids[CELL][cell.arcs[1].key]
    with pytest.raises(KeyError, match="no grid"):
        flow.apply_grids(cell, grids)


NBTI30 = "tt_025C_1v80_nbti30"


def failed_grids(arc_key, corners_missed):
    grids = flow.load_grids("hd")
    grids[CELL][arc_key] = grids[CELL][arc_key] | {"passed": False, "missed": {
        corner: {"worst": f"cell_fall at {corner}: {pct:+.2f}%", "pct": pct, "ps": -1.3}
        for corner, pct in corners_missed.items()}}
    return grids


def pending_file(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  {reason}\n" for key, reason in rows))
    return path


def test_left_out_cell_needs_a_pending_row_with_each_error(tmp_path):
    key = pending.left_out_key("hd", CELL, NBTI30)
    assert key == f"hd:liberty:{CELL}/{NBTI30}/present"
    errors = [{"arc": "B1->Y negative_unate", "pct": -6.374, "ps": -1.3},
              {"arc": "A1->Y negative_unate", "pct": 5.1, "ps": 2.2}]

    with pytest.raises(pending.LeftOut, match="has no row"):
        pending.check_left_out("hd", CELL, NBTI30, errors, pending_file(tmp_path, [("other:row", "reason")]))
    with pytest.raises(pending.LeftOut, match=r"A1->Y negative_unate \+5.10%"):
        pending.check_left_out("hd", CELL, NBTI30, errors,
                               pending_file(tmp_path, [(key, "left out, B1->Y negative_unate -6.37%")]))
    pending.check_left_out("hd", CELL, NBTI30, errors, pending_file(
        tmp_path, [(key, "left out: B1->Y negative_unate -6.37%, A1->Y negative_unate +5.10%")]))


# two tables of one cell that missed by the same figure
EQUAL_MISSES = [{"arc": "B1->Y negative_unate", "pct": 5.1, "ps": 2.2},
                {"arc": "A1->Y negative_unate", "pct": 5.1, "ps": 2.1}]


@pytest.mark.parametrize("reason", ["B1->Y negative_unate +5.10%", "A1->Y negative_unate +5.10%",
                                    "B1->Y negative_unate, A1->Y negative_unate +5.10%"])
def test_left_out_row_with_one_figure_for_two_tables_fails(tmp_path, reason):
    key = pending.left_out_key("hd", CELL, NBTI30)
    with pytest.raises(pending.LeftOut, match="does not give"):
        pending.check_left_out("hd", CELL, NBTI30, EQUAL_MISSES, pending_file(tmp_path, [(key, reason)]))


@pytest.mark.parametrize("order", [1, -1])
def test_left_out_row_with_each_figure_beside_its_table_passes(tmp_path, order):
    key = pending.left_out_key("hd", CELL, NBTI30)
    reason = ", ".join(["B1->Y negative_unate +5.10%", "A1->Y negative_unate +5.10%"][::order])
    pending.check_left_out("hd", CELL, NBTI30, EQUAL_MISSES, pending_file(tmp_path, [(key, reason)]))


def test_left_out_row_with_the_figures_swapped_fails(tmp_path):
    key = pending.left_out_key("hd", CELL, NBTI30)
    errors = [{"arc": "B1->Y negative_unate", "pct": -6.374, "ps": -1.3},
              {"arc": "A1->Y negative_unate", "pct": 5.1, "ps": 2.2}]
    swapped = "B1->Y negative_unate +5.10%, A1->Y negative_unate -6.37%"
    with pytest.raises(pending.LeftOut, match=r"B1->Y negative_unate -6.37%"):
        pending.check_left_out("hd", CELL, NBTI30, errors, pending_file(tmp_path, [(key, swapped)]))
    # nor does the name of a longer table stand in
    with pytest.raises(pending.LeftOut, match="does not give"):
        pending.check_left_out("hd", CELL, NBTI30, errors, pending_file(
            tmp_path, [(key, "XB1->Y negative_unate -6.37%, A1->Y negative_unate +5.10%")]))


def test_left_out_cell_without_a_row_fails(tmp_path):
    other = pending.left_out_key("hd", CELL, "tt_025C_1v80_nbti25")
    with pytest.raises(pending.LeftOut, match="has no row"):
        pending.check_left_out("hd", CELL, NBTI30, EQUAL_MISSES, pending_file(
            tmp_path, [(other, "B1->Y negative_unate +5.10%, A1->Y negative_unate +5.10%")]))


def test_missed_corners_of_a_cell_collect_every_arc(tmp_path):
    keys = list(flow.load_grids("hd")[CELL])
    grids = failed_grids(keys[0], {NBTI30: 5.1})
    grids[CELL][keys[2]] |= {"passed": False, "missed": {NBTI30: {"worst": "x", "pct": -6.2, "ps": -1.0},
                                                        "tt_025C_1v80_pbti10": {"worst": "y", "pct": 7.0, "ps": 3.0}}}
    found = flow.missed_corners(CELL, grids, "hd")
    assert sorted(found) == [NBTI30, "tt_025C_1v80_pbti10"]
    assert [error["pct"] for error in found[NBTI30]] == [5.1, -6.2]

    # a failed arc that names no corner cannot say where its cell is left out
    del grids[CELL][keys[0]]["missed"]
    with pytest.raises(ValueError, match="at no corner"):
        flow.missed_corners(CELL, grids, "hd")


def test_every_arc_is_characterised_even_one_that_missed():
    cell = flow.cells.load_cell("hd", "a21oi_2")
    grids = failed_grids(cell.arcs[1].key, {NBTI30: 5.1})
    flow.apply_grids(cell, grids)
    assert len(cell.arcs) == 3


def test_cell_is_left_out_whole_at_the_corner_it_missed(build, tmp_path, monkeypatch):
    grids = failed_grids("B1_Y_combinational_negative_unate", {NBTI30: -6.374})
    monkeypatch.setattr(flow, "load_grids", lambda lib: grids)

    # without a row the build stops
    monkeypatch.setattr(pending, "PENDING", pending_file(tmp_path, []))
    with pytest.raises(pending.LeftOut, match=NBTI30):
        assemble.assemble("hd", [CELL, "sky130_fd_sc_hd__nand3_4"])

    key = pending.left_out_key("hd", CELL, NBTI30)
    monkeypatch.setattr(pending, "PENDING", pending_file(tmp_path, [(key, "worst centre B1->Y negative_unate -6.37%")]))
    logged = []
    written = assemble.assemble("hd", [CELL, "sky130_fd_sc_hd__nand3_4"], log=logged.append)
    for path in written:
        names = [kit.unquote(group.args[0])
                 for group in liberty.parser.parse_liberty(path.read_text()).get_groups("cell")]
        expected = ["sky130_fd_sc_hd__nand3_4"] if NBTI30 in path.name else [CELL, "sky130_fd_sc_hd__nand3_4"]
        assert names == expected, path.name
    assert "a21oi_2 left out" in logged[2] and "a21oi_2 left out" not in logged[1]


def test_arc_missing_from_tables_stops_the_build(build):
    tables = case_tables()
    tables["arcs"].pop(2)
    put_table(tables | {"key": current_key()})
    with pytest.raises(assemble.MissingArc, match="B1_Y"):
        assemble.assemble("hd", [CELL])


def test_garbled_pending_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("frayguard:arc:hd/a21oi_2/B1_Y_combinational_negative_unate\n")
    with pytest.raises(ValueError, match="key and a reason"):
        pending.rows(path)
