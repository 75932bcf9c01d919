"""The written falling-D setup and hold of dfrtp_1 as a clocked flop meets them: the stored bit written by
a clock pulse, not set by an initial condition at rest (design review F26)."""
from concurrent.futures import ThreadPoolExecutor

import liberty.parser
import pytest

from frayguard import assemble, refine
from tests import direct

PUSH_OUT = 0.10
SLEWS = (0.5, 0.5)          # ns, CLK and D, a point of the written grid
LOAD = 0.0005               # pF, the least load of the CLK arcs


def written(lib, level, timing_type, slews):
    library = liberty.parser.parse_liberty(assemble.committed_path(lib, level.name).read_text())
    pin = library.get_group("cell", f"sky130_fd_sc_{lib}__dfrtp_1").get_group("pin", "D")
    timing = next(timing for timing in pin.get_groups("timing") if timing["timing_type"] == timing_type)
    table = timing.get_groups("fall_constraint")[0]
    index_1 = [float(value) for value in table.get_array("index_1")[0]]
    index_2 = [float(value) for value in table.get_array("index_2")[0]]
    return refine.bilinear(index_1, index_2, table.get_array("values"), *slews)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_025C_1v80_nbti30"])
@pytest.mark.parametrize("kind,timing_type", [("setup", "setup_rising"), ("hold", "hold_rising")])
def test_clocked_flop_captures_at_the_written_falling_d_constraint(tmp_path, corner, kind, timing_type):
    level = direct.level_of("hd", corner)
    value = written("hd", level, timing_type, SLEWS)
    jobs = [("reference", None), ("step", value)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        (ref_before, ref_after, reference), (before, after, delay) = pool.map(
            lambda job: direct.clocked_capture(tmp_path / job[0], "hd", level, kind, job[1], SLEWS, LOAD), jobs)
    stored, captured = (1, 0) if kind == "setup" else (0, 1)
    vdd = level.vdd
    # the clock pulse wrote the old bit, and the reference captures the new one
    assert abs(before - stored * vdd) < 0.02 * vdd and abs(ref_before - stored * vdd) < 0.02 * vdd
    assert reference and abs(ref_after - captured * vdd) < 0.02 * vdd
    print(f"\nhd {corner} {timing_type} fall_constraint {value * 1e3:.1f} ps: reference {reference * 1e12:.1f} ps, "
          f"at the written value {'no capture' if delay is None else f'{delay * 1e12:.1f} ps'}, "
          f"Q ends at {after:.3f} V")
    assert delay is not None and abs(after - captured * vdd) < 0.02 * vdd, "no capture at the written value"
    assert delay <= (1 + PUSH_OUT) * reference
