from frayguard import cells, flow


def test_committed_grids_apply_and_a_failed_arc_is_left_out():
    cell = cells.load_cell("hd", "a21oi_2")
    keys = [arc.key for arc in cell.arcs]
    grids = {cell.name: {
        keys[0]: {"index_1": [0.01, 0.02, 1.5], "index_2": [0.0005, 0.1281840], "passed": True},
        keys[1]: {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.1281840], "passed": False},
        keys[2]: {"index_1": [0.01, 0.5, 1.5], "index_2": [0.0005, 0.01, 0.1281840], "passed": True},
    }}
    flow.apply_grids(cell, grids)
    assert [arc.key for arc in cell.arcs] == [keys[0], keys[2]]
    assert cell.arcs[0].index_1 == [0.01, 0.02, 1.5]
    assert cell.arcs[1].index_2 == [0.0005, 0.01, 0.1281840]


def test_tidy_rounds_midpoints():
    assert flow.tidy([0.030000000000000002, 0.1224740]) == [0.03, 0.122474]
