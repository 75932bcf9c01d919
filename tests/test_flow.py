import pytest

from frayguard import cells, flow


def test_committed_grids_apply_and_a_failed_arc_is_still_characterised():
    cell = cells.load_cell("hd", "a21oi_2")
    keys = [arc.key for arc in cell.arcs]
    grids = {cell.name: {
        keys[0]: {"index_1": [0.01, 0.02, 1.5], "index_2": [0.0005, 0.1281840], "passed": True},
        keys[1]: {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.1281840], "passed": False},
        keys[2]: {"index_1": [0.01, 0.5, 1.5], "index_2": [0.0005, 0.01, 0.1281840], "passed": True},
    }}
    flow.apply_grids(cell, grids)
    assert [arc.key for arc in cell.arcs] == keys
    assert cell.arcs[0].index_1 == [0.01, 0.02, 1.5]
    assert cell.arcs[1].index_1 == [0.01, 1.5]
    assert cell.arcs[2].index_2 == [0.0005, 0.01, 0.1281840]


def test_tidy_rounds_midpoints():
    assert flow.tidy([0.030000000000000002, 0.1224740]) == [0.03, 0.122474]


# CONSTRAINT CENTRES

def test_constraint_centre_errors_on_a_table_whose_corners_all_differ():
    from frayguard import refine
    axis = [0.01, 0.5, 1.5]
    grid = [[0.10, 0.20, 0.40], [0.00, 0.12, 0.30], [-0.05, 0.07, 0.26]]
    measured = [[0.09, 0.25], [0.04, 0.17]]
    errors = refine.constraint_errors(axis, axis, grid, measured, "rise_constraint")
    # centre of the last interval of both axes: (0.12 + 0.30 + 0.07 + 0.26) / 4 = 0.1875
    assert errors.error.ravel().tolist() == pytest.approx([0.105 - 0.09, 0.255 - 0.25, 0.035 - 0.04, 0.1875 - 0.17])
    assert errors.measured.tolist() == measured

    errors = refine.constraint_errors(axis, None, [0.15, 0.31, 0.44], [0.25, 0.40], "rise_constraint")
    assert errors.error.ravel().tolist() == pytest.approx([0.23 - 0.25, 0.375 - 0.40])
    with pytest.raises(ValueError):
        refine.constraint_errors(axis, None, [0.15, 0.31], [0.25, 0.40])


# JOB LISTS

def test_a_flop_gets_its_own_jobs_and_a_gate_the_plain_ones():
    from frayguard import corners
    from frayguard.characterise import CapacitanceJob, LeakageJob
    from frayguard.constraints import ConstraintJob
    from frayguard.flop import FlopCapacitanceJob, PinEnergyJob
    levels = corners.fixed("hd")
    flop_kinds = {FlopCapacitanceJob, PinEnergyJob, ConstraintJob}

    # kinds of job after the delay spans
    found = {}
    for short in ("dfrtp_1", "a21oi_2"):
        jobs, spans = flow.cell_jobs(cells.load_cell("hd", short), levels)
        found[short] = {type(job) for job in jobs[spans[-1][1]:]}

    assert flop_kinds <= found["dfrtp_1"] and CapacitanceJob not in found["dfrtp_1"]
    assert {CapacitanceJob, LeakageJob} <= found["a21oi_2"] and not flop_kinds & found["a21oi_2"]


# POOL ORDER

class StandIn:
    """A job that notes when it ran and returns its own name."""

    def __init__(self, name, transients, log):
        self.name, self.count, self.log = name, transients, log
        self.folder = log.parent / name

    def transients(self):
        return self.count

    def run(self):
        with open(self.log, "a") as handle:
            handle.write(self.name + "\n")
        return self.name


@pytest.mark.parametrize("counts,started", [([5, 50, 0, 50], ["b", "d", "a", "c"]),
                                            ([50, 5, 0, 60], ["d", "a", "b", "c"])])
def test_pool_starts_the_longest_jobs_first_and_keeps_the_order_of_results(tmp_path, monkeypatch, counts,
                                                                         started):
    monkeypatch.setenv("FRAYGUARD_WORKERS", "1")
    log = tmp_path / "started.txt"
    jobs = [StandIn(name, count, log) for name, count in zip("abcd", counts)]
    assert flow.run_all(jobs, log=lambda line: None) == ["a", "b", "c", "d"]
    assert log.read_text().split() == started
