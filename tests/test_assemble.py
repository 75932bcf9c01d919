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


# GRIDS AND DROPPED ARCS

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


def failed_grids(arc_key):
    return {CELL: {arc_key: {"passed": False, "worst_pct": -6.374}}}


def pending_file(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  {reason}\n" for key, reason in rows))
    return path


def test_dropped_arc_needs_a_pending_row_with_its_error(tmp_path):
    arc_key = "B1_Y_combinational_negative_unate"
    key = pending.dropped_arc_key("hd", CELL, arc_key)
    assert key == "frayguard:arc:hd/a21oi_2/B1_Y_combinational_negative_unate"
    grids = failed_grids(arc_key)

    with pytest.raises(pending.DroppedArc, match="has no row"):
        pending.check_dropped("hd", CELL, [arc_key], grids, pending_file(tmp_path, [("other:row", "reason")]))
    with pytest.raises(pending.DroppedArc, match="-6.37%"):
        pending.check_dropped("hd", CELL, [arc_key], grids, pending_file(tmp_path, [(key, "left out")]))
    pending.check_dropped("hd", CELL, [arc_key], grids,
                          pending_file(tmp_path, [(key, "left out, worst centre cell_fall -6.37%")]))


def test_arc_missing_from_tables_with_a_passed_grid_stops_the_build(tmp_path):
    grids = {CELL: {"A1_Y_combinational_negative_unate": {"passed": True, "worst_pct": 3.0}}}
    with pytest.raises(pending.DroppedArc, match="no failed"):
        pending.check_dropped("hd", CELL, ["A1_Y_combinational_negative_unate"], grids, pending_file(tmp_path, []))


def test_liberty_stops_on_a_dropped_arc_without_a_row(build, tmp_path, monkeypatch):
    tables = case_tables()
    dropped = tables["arcs"].pop(2)
    grids = flow.load_grids("hd")
    arc_key = flow.cells.arc_key(dropped["related_pin"], "Y", "combinational", "negative_unate", None)
    grids[CELL][arc_key] = grids[CELL][arc_key] | {"passed": False}
    monkeypatch.setattr(flow, "load_grids", lambda lib: grids)
    put_table(tables | {"key": current_key()})
    monkeypatch.setattr(pending, "PENDING", pending_file(tmp_path, []))
    with pytest.raises(pending.DroppedArc, match=arc_key):
        assemble.assemble("hd", [CELL])


def test_garbled_pending_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("frayguard:arc:hd/a21oi_2/B1_Y_combinational_negative_unate\n")
    with pytest.raises(ValueError, match="key and a reason"):
        pending.rows(path)
