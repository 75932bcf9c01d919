"""The written falling-D setup and hold of dfrtp_1 as a clocked flop meets them: the stored bit written by
a clock pulse, not set by an initial condition at rest (design review F26)."""
from concurrent.futures import ThreadPoolExecutor

import liberty.parser
import numpy as np
import pytest

from frayguard import assemble, refine
from tests import direct

PUSH_OUT = 0.10
SLEWS = (0.5, 0.5)          # ns, CLK and D, a point of the written grid
LOAD = 0.0005               # pF, the least load of the CLK arcs


def d_pin(lib, level):
    """dfrtp_1's D pin in the committed library of a corner."""
    library = liberty.parser.parse_liberty(assemble.committed_path(lib, level.name).read_text())
    return library.get_group("cell", f"sky130_fd_sc_{lib}__dfrtp_1").get_group("pin", "D")


def written(lib, level, timing_type, slews):
    timing = next(timing for timing in d_pin(lib, level).get_groups("timing") if timing["timing_type"] == timing_type)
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


def test_clk_to_q_from_rest_lies_within_one_percent_of_the_clocked_flop(tmp_path):
    """The delay arcs start from rest, where the master's floating pull-up node sits at its leakage
    level rather than where the last clock pulse and D's last edge leave it. At hd nbti30, CLK slew
    0.01 ns, the least load, CLK to Q from rest lies within 1% of the clocked flop's (D's last edge
    3 ns before the capturing one), for Q rising and falling."""
    level = direct.level_of("hd", "tt_025C_1v80_nbti30")
    jobs = [("rest_rise", True), ("rest_fall", False), ("clocked_rise", "hold"), ("clocked_fall", "setup")]

    def run(job):
        name, how = job
        if name.startswith("rest"):
            return direct.rest_capture(tmp_path / name, "hd", level, how, 0.01, LOAD)
        return direct.clocked_capture(tmp_path / name, "hd", level, how, None, (0.01, 0.5), LOAD)[2]

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        rest_rise, rest_fall, clocked_rise, clocked_fall = pool.map(run, jobs)
    for edge, rest, clocked in (("rise", rest_rise, clocked_rise), ("fall", rest_fall, clocked_fall)):
        print(f"\nhd nbti30 CLK to Q {edge}: from rest {rest * 1e12:.1f} ps, clocked {clocked * 1e12:.1f} ps "
              f"({100 * (rest / clocked - 1):+.2f}%)")
        assert abs(rest / clocked - 1) < 0.01


def written_d_fall_power(lib, level, slew):
    table = d_pin(lib, level).get_groups("internal_power")[0].get_groups("fall_power")[0]
    index = [float(value) for value in table.get_array("index_1")[0]]
    return float(np.interp(slew, index, np.asarray(table.get_array("values"), dtype=float).ravel()))


def test_written_d_energy_within_five_percent_of_the_clocked_flop(tmp_path):
    """D's internal energy is measured from rest too. At hd tt_025C_1v80, D falling at 0.5 ns with CLK
    low and Q held at 1 after a clock pulse wrote it (the master's floating pull-up node near 0.95 V
    rather than its leakage level), the written fall_power of D, the largest over its held states,
    lies within 5% of this run's energy."""
    level = direct.level_of("hd", "tt_025C_1v80")
    energy, held = direct.clocked_d_fall_energy(tmp_path, "hd", level, 0.5, LOAD)
    assert abs(held - level.vdd) < 0.02 * level.vdd
    written = written_d_fall_power("hd", level, 0.5) * 1e-12
    print(f"\nhd tt_025C_1v80 D fall_power at 0.5 ns: written {written * 1e15:.2f} fJ, clocked flop "
          f"{energy * 1e15:.2f} fJ ({100 * (written / energy - 1):+.1f}%)")
    assert abs(written / energy - 1) <= 0.05
