from concurrent.futures import ThreadPoolExecutor

import liberty.parser
import pytest

from frayguard import assemble, cells, corners, kit, liberty_writer, netlists, refine
from tests import direct


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_max_capacitance_against_a_second_simulation(tmp_path, lib):
    """At the written max_capacitance of a21oi_2 at nbti30, the slowest transition at the last slew is
    the limit, within the 5% that the tables keep between grid points."""
    netlist = netlists.netlist_path(lib, kit.library(lib).cell("a21oi_2"))
    assert netlist.exists(), f"{netlist} missing: run python -m frayguard netlists first"
    level = corners.by_name(lib, ["tt_025C_1v80_nbti30"])[0]
    name = kit.library(lib).cell("a21oi_2")
    library = liberty.parser.parse_liberty(assemble.committed_path(lib, level.name).read_text())
    pin = library.get_group("cell", name).get_group("pin", "Y")
    load = float(pin["max_capacitance"])
    limit = min(float(library["default_max_transition"]), float(pin["max_transition"]))

    # the arc and output edge whose table is slowest at that load
    written = []
    for timing in pin.get_groups("timing"):
        for table in ("rise_transition", "fall_transition"):
            group = timing.get_groups(table)[0]
            index_1 = [float(value) for value in group.get_array("index_1")[0]]
            index_2 = [float(value) for value in group.get_array("index_2")[0]]
            value = refine.bilinear(index_1, index_2, group.get_array("values"), index_1[-1], load)
            written.append((value, kit.unquote(timing["related_pin"]), kit.unquote(timing.get("when")) or "",
                            table, index_1[-1]))
    value, related, when, table, slew = max(written)
    assert value == pytest.approx(limit, rel=1e-6)

    arc = next(arc for arc in cells.load_cell(lib, "a21oi_2").arcs
               if arc.related == related and (arc.when or "") == when)
    # a21oi_2 is negative unate: a rising output comes from a falling input
    edge = "fall" if table == "rise_transition" else "rise"
    with ThreadPoolExecutor(max_workers=len(arc.states)) as pool:
        transitions = list(pool.map(lambda pair: direct.edge(tmp_path / f"state{pair[0]}", lib, "a21oi_2", related,
                                                             pair[1], edge, slew, load, level)[1],
                                    enumerate(arc.states)))
    print(f"\n{lib} {related} {when} {table} at {load:.5f} pF: {max(transitions) * 1e9:.4f} ns from rest, limit {limit} ns")
    assert max(transitions) == pytest.approx(limit * 1e-9, rel=0.05)


# signoff's misses of ebufn_2 TE_B to Z enable rise: library, corner, table, slew ns, load pF
ENABLE_POINTS = [("hdll", "tt_025C_1v80", "cell_rise", 0.1225, 0.0057347),
                 ("hdll", "tt_025C_1v80_nbti25", "cell_rise", 0.02305, 0.0034632),
                 ("hdll", "tt_025C_1v80_nbti30", "cell_rise", 0.05313, 0.0034632),
                 ("hd", "tt_025C_1v80_nbti25", "cell_rise", 0.02305, 0.005907),
                 ("hd", "tt_025C_1v80_nbti30", "rise_transition", 1.288, 0.003632),
                 ("hd", "tt_025C_1v80_pbti10", "rise_transition", 0.6507, 0.005907)]


def enable_table(lib, level, table, slew, load):
    library = liberty.parser.parse_liberty(assemble.committed_path(lib, level.name).read_text())
    pin = library.get_group("cell", kit.library(lib).cell("ebufn_2")).get_group("pin", "Z")
    timing = next(group for group in pin.get_groups("timing")
                  if kit.unquote(group["timing_type"]) in ("three_state_enable", "three_state_enable_rise"))
    group = timing.get_groups(table)[0]
    index_1 = [float(value) for value in group.get_array("index_1")[0]]
    index_2 = [float(value) for value in group.get_array("index_2")[0]]
    return refine.bilinear(index_1, index_2, group.get_array("values"), slew, load) * 1e-9


def test_enable_rise_from_rest_and_after_a_disable(tmp_path):
    """The written enable edge is that of a run from rest, where the PMOS stack node of the disabled
    driver sits at its leakage level. Signoff's run starts 1.5 ns after a disable, with that node still
    near |Vth| from the disable, and gives another edge."""
    jobs = [(tmp_path / f"{kind}{index}", lib, direct.level_of(lib, corner), slew, load, kind == "history")
            for index, (lib, corner, _table, slew, load) in enumerate(ENABLE_POINTS)
            for kind in ("rest", "history")]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = list(pool.map(lambda job: direct.enable_edge(job[0], job[1], *job[2:5], history=job[5]), jobs))
    for index, (lib, corner, table, slew, load) in enumerate(ENABLE_POINTS):
        column = 0 if table == "cell_rise" else 1
        rest, history = runs[2 * index][column], runs[2 * index + 1][column]
        written = enable_table(lib, direct.level_of(lib, corner), table, slew, load)
        print(f"\n{lib} {corner} {table} at {slew} ns, {load} pF: table {written * 1e12:.2f} ps, from rest "
              f"{rest * 1e12:.2f} ps, after a disable {history * 1e12:.2f} ps")
        assert abs(written - rest) <= max(0.05 * rest, 2e-12)
        assert abs(history - rest) > 0.03 * rest


@pytest.mark.parametrize("lib", ["hd", "hdll"])
def test_every_committed_library_reads_in_opensta_with_no_message(lib):
    from frayguard import readcheck
    for level in corners.fixed(lib):
        assert readcheck.complaints(assemble.committed_path(lib, level.name)) == [], level.name


@pytest.mark.parametrize("lib,corner", [(lib, level.name) for lib in ("hd", "hdll") for level in corners.fixed(lib)])
def test_committed_library_is_written_again_as_it_is(tmp_path, lib, corner):
    """The writer's own text from the committed cells is the committed file, byte for byte."""
    level = corners.by_name(lib, [corner])[0]
    cell_tables = list(assemble.read_committed(lib, level).values())
    assert cell_tables, f"no committed library {assemble.committed_path(lib, corner)}"
    path = liberty_writer.write_library(lib, level, cell_tables, tmp_path / f"{lib}_{corner}.lib")
    assert path.read_bytes() == assemble.committed_path(lib, corner).read_bytes()
