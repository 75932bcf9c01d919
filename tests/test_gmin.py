import shutil

import pytest

from frayguard import cells, characterise, corners, kit, netlists, spice

SLEW = 1.271      # ns
LOAD = 0.001075   # pF
DECK_GMIN = ".option gmin=1e-15\n"
PUBLISHED = {1e-12: 0.3627, 1e-15: 0.3693}   # ns, the earlier review's figures


def a21oi_2_cell_rise(folder, gmin):
    """hdll a21oi_2 A1 to Y cell_rise at the fresh corner, from the DC operating point, in the
    characterisation deck with its gmin line set to the given value."""
    level = corners.by_name("hdll", ["tt_025C_1v80"])[0]
    cell = cells.load_cell("hdll", "a21oi_2")
    arc = next(arc for arc in cell.arcs if arc.related == "A1")
    job = characterise.DelayJob(cell, arc, [level], [SLEW], [LOAD], folder)
    deck = job.deck()
    assert deck.count(DECK_GMIN) == 1, "the delay deck no longer holds one .option gmin=1e-15 line"
    deck = deck.replace(DECK_GMIN, f".option gmin={gmin:g}\n")
    return job.parse(spice.run(deck, folder, "delay"))[level.name]["tables"]["cell_rise"][0][0]


def test_gmin_moves_a_slow_rising_edge(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = netlists.netlist_path("hdll", kit.library("hdll").cell("a21oi_2"))
    for path in (netlist, netlists.AGED_MODELS):
        assert path.exists(), f"{path} missing: run python -m frayguard netlists first"

    delays = {gmin: a21oi_2_cell_rise(tmp_path / f"gmin_{gmin:g}", gmin) for gmin in (1e-12, 1e-15)}
    with capsys.disabled():
        for gmin, delay in delays.items():
            print(f"\nhdll a21oi_2 A1 to Y cell_rise, {SLEW} ns, {LOAD * 1e3:.3f} fF, gmin {gmin:g}: "
                  f"{delay * 1e3:.2f} ps")

    assert abs(delays[1e-15] - delays[1e-12]) > 0.01 * delays[1e-15]
    for gmin, delay in delays.items():
        assert delay == pytest.approx(PUBLISHED[gmin], rel=0.01)
