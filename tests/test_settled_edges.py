import math
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from frayguard import assemble, cells, characterise, corners, kit, netlists
from tests import direct


@pytest.fixture(scope="module")
def built():
    for lib in ("hd", "hdll"):
        path = netlists.netlist_path(lib, kit.library(lib).cell("a21oi_2"))
        if not path.exists() or not netlists.AGED_MODELS.exists():
            pytest.fail(f"{path} missing: run python -m frayguard netlists first")


def a21oi_2_arc(lib, related, when=None):
    cell = cells.load_cell(lib, "a21oi_2")
    return cell, next(arc for arc in cell.arcs if arc.related == related and (arc.when or "") == (when or ""))


# CELL_RISE FROM REST (first review, C1)

@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_025C_1v80_nbti30"])
def test_cell_rise_from_rest_against_a_second_simulation(tmp_path, built, corner):
    level = direct.level_of("hd", corner)
    cell, arc = a21oi_2_arc("hd", "A1")
    slew, load = arc.index_1[0], arc.index_2[0]
    job = characterise.DelayJob(cell, arc, [level], [slew], [load], tmp_path / "job")
    table = job.run()[corner]["tables"]["cell_rise"][0][0] * 1e-9
    delay, _slew, _static = direct.edge(tmp_path / "direct", "hd", "a21oi_2", "A1", arc.states[0], "fall",
                                        slew, load, level)
    assert table == pytest.approx(delay, rel=0.01)


# ENERGY WINDOW (first review, C2; second round, D1)

@pytest.mark.parametrize("load_index", [0, -1])
def test_fall_power_against_saved_currents(tmp_path, built, load_index):
    """Our own integration of currents saved at a fixed 0.5 ps step, under the same closing rule."""
    level = corners.fixed("hd")[0]
    cell, arc = a21oi_2_arc("hd", "A1")
    slew, load = arc.index_1[0], arc.index_2[load_index]
    job = characterise.DelayJob(cell, arc, [level], [slew], [load], tmp_path / "job")
    table = job.run()[level.name]["tables"]["fall_power"][0][0] * 1e-12
    point = job.point(slew, load, level.vdd)

    waves = tmp_path / "waves.txt"
    _delay, _slew, static = direct.edge(tmp_path / "direct", "hd", "a21oi_2", "A1", arc.states[0], "rise",
                                        slew, load, level, stop=point["stop"], waves=waves)
    energy, close = direct.window_energy(waves, static, fraction=characterise.CLOSE_FRACTION)
    assert close < point["stop"]
    assert table == pytest.approx(energy, rel=0.01)


def run_with_tail(folder, job, point, stop):
    """The characterisation deck of one point run to the given stop, with the energy from the
    window's close to the stop printed as well."""
    tag = "m0_0_0_0_r"
    deck = job.deck()
    line_end = deck.index("\n", deck.index(f"meas tran {tag}_e integ power"))
    extra = (f"\nmeas tran {tag}_after integ power from=$&{tag}_tc to={stop:.6e}"
             f'\necho "@@ {tag}_after = $&{tag}_after"')
    values = characterise.spice.parse(characterise.spice.run(deck[:line_end] + extra + deck[line_end:], folder,
                                                             "delay"), prefix="@@ ")
    static = values["s0_0_high"]
    window = values[f"{tag}_e"] - static * (values[f"{tag}_tc"] - characterise.LEAD)
    after = values[f"{tag}_after"] - static * (stop - values[f"{tag}_tc"])
    return window, values[f"{tag}_tc"], after


def test_window_is_the_same_in_a_run_ten_times_longer(tmp_path, built, monkeypatch, capsys):
    """fall_power of hd a21oi_2 A1 to Y at the least slew and load; prints the energy drawn after the window."""
    level = corners.fixed("hd")[0]
    cell, arc = a21oi_2_arc("hd", "A1")
    slew, load = arc.index_1[0], arc.index_2[0]
    job = characterise.DelayJob(cell, arc, [level], [slew], [load], tmp_path / "job")
    point = job.point(slew, load, level.vdd)
    window, close, after = run_with_tail(tmp_path / "once", job, point, point["stop"])
    monkeypatch.setattr(characterise, "TAIL", 10 * point["stop"] - point["settled_at"])
    long_window, long_close, long_after = run_with_tail(tmp_path / "tenfold", job, point, 10 * point["stop"])
    assert long_close == pytest.approx(close, rel=1e-3)
    assert long_window == pytest.approx(window, rel=1e-3)
    with capsys.disabled():
        print(f"\nfall_power window {window * 1e15:.3f} fJ closing at {close * 1e9:.3f} ns; after it "
              f"{after * 1e15:.3f} fJ ({100 * after / window:.1f}%) up to {point['stop'] * 1e9:.1f} ns and "
              f"{long_after * 1e15:.3f} fJ ({100 * long_after / window:.1f}%) up to {10 * point['stop'] * 1e9:.1f} ns")


def test_window_closes_by_the_rule_and_not_by_the_load(tmp_path):
    """The closing time falls where the excess last passes the fraction of its peak."""
    waves = tmp_path / "waves.txt"
    rows = []
    for picoseconds in range(0, 2001, 10):
        excess = 1e-3 * math.exp(-(picoseconds - 100) / 100) if picoseconds >= 100 else 0.0
        power = excess + 1e-9
        time = f"{picoseconds}e-12"
        # columns: time, v(pw), i(vpw), v(pb), i(vpb), v(nb), i(vnb), v(y), each after its time
        rows.append(f"{time} 1.8 {time} {-power / 1.8} {time} 1.8 {time} 0 {time} 0 {time} 0 {time} 0 {time} 0")
    waves.write_text("\n".join(rows) + "\n")
    energy, close = direct.window_energy(waves, 1e-9, fraction=1e-3)
    # The mean over each 10 ps step, taken at the step's end, is exp(-t/tau) (1 + exp(dt/tau)) / 2 and
    # peaks over the first step after 100 ps, so it passes 1e-3 of its peak one step after
    # exp(-t/tau) passes 1e-3, at t = tau ln(1000) + dt.
    assert close == pytest.approx(direct.LEAD + 1e-10 * math.log(1000) + 10e-12, abs=2e-12)
    assert energy == pytest.approx(1e-3 * 1e-10 * (1 - 1e-3), rel=0.02)


# THE TWELVE POINTS OF THE FIRST REVIEW

def point_id(row):
    return f"{row['library']}-{row['corner'].split('_')[-1]}-{row['related_pin']}-{row['table']}-{row['slew_ns']}"


def from_rest(folder, row):
    """The slowest side state that the arc's when allows, each from its operating point."""
    lib, level = row["library"], direct.level_of(row["library"], row["corner"])
    _cell, arc = a21oi_2_arc(lib, row["related_pin"], row["when"])
    measured = [direct.edge(folder / f"state{index}", lib, "a21oi_2", row["related_pin"], state, "fall",
                            float(row["slew_ns"]), float(row["load_pf"]), level)[:2]
                for index, state in enumerate(arc.states)]
    return max(measured)


@pytest.fixture(scope="module")
def held_out(built, tmp_path_factory):
    """Second simulations of every point, side by side on the cores this process may use."""
    rows = direct.held_out_points()
    folder = tmp_path_factory.mktemp("held_out")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = pool.map(lambda pair: from_rest(folder / f"point{pair[0]}", pair[1]), enumerate(rows))
        return {point_id(row): result for row, result in zip(rows, results)}


@pytest.mark.parametrize("row", direct.held_out_points(), ids=point_id)
def test_held_out_point_from_rest(held_out, row):
    lib, level = row["library"], direct.level_of(row["library"], row["corner"])
    cell, arc = a21oi_2_arc(lib, row["related_pin"], row["when"])
    slew, load = float(row["slew_ns"]), float(row["load_pf"])
    path = assemble.committed_path(lib, level.name)
    written = direct.liberty_value(path, cell.name, row["related_pin"], row["when"], row["table"], slew, load)
    assert written is not None, f"{arc.name} is not in {path}"
    delay, transition = held_out[point_id(row)]
    value = delay if row["table"].startswith("cell") else transition
    bound = max(0.05 * abs(value), 2e-12)
    assert abs(written * 1e-9 - value) <= bound, (
        f"{written * 1e3:.2f} ps written against {value * 1e12:.2f} ps from rest")


WINDOW_DECK = """\
* energy window of a known supply current
vpw pw 0 1.8
vpb pb 0 1.8
vnb nb 0 0
bload pw 0 i = pwl(time, 0, 0, 100p, 0, 110p, 1m, 1100p, {end}, 3n, {end})
vy y 0 0
.control
save all
tran 0.1p 3n 0 1p
{lines}
{echoes}
.endc
.end
"""


def run_window(tmp_path, end):
    names = ("tc", "open", "pk", "e", "vc", "v0", "n")
    deck = WINDOW_DECK.format(end=end, lines="\n".join(characterise.energy_window("w", "0", 100e-12)),
                              echoes="\n".join(f'echo "@@ w_{name} = $&w_{name}"' for name in names))
    values = characterise.spice.parse(characterise.spice.run(deck, tmp_path / f"w{end}"), prefix="@@ ")
    return {name: values[f"w_{name}"] for name in names}


def test_product_window_closes_where_the_excess_falls_through_its_share(tmp_path):
    # 1 mA falling linearly to nothing: the 0.1% share of the 1.8 mW peak is passed 0.99 ps before 1.1 ns,
    # and the mean over each 1 ps step, taken at the step's end, passes it half a step later
    values = run_window(tmp_path, "0")
    assert values["open"] == 0
    assert values["pk"] == pytest.approx(1.8e-3, rel=1e-3)
    assert values["tc"] == pytest.approx(1099.51e-12, abs=0.1e-12)
    assert values["e"] == pytest.approx(1.8 * 1e-3 * (5e-12 + 0.5 * 990e-12 * (1 - 1e-6)), rel=2e-3)


@pytest.mark.parametrize("end,still_open", [("0.999u", False), ("1.001u", True)])
def test_product_window_just_inside_and_just_past_its_share(tmp_path, end, still_open):
    values = run_window(tmp_path, end)
    assert bool(values["open"]) == still_open
    # a falling output that starts at the upper rail, as the deck's constant node cannot show
    measured = {"d": 1e-11, "t": 1e-11, "x": 1e-10, "v": 0.0, **values, "v0": 1.8}
    point = {"ramp": 1e-11, "stop": 3e-9, "settled_at": 2e-9}
    if still_open:
        with pytest.raises(characterise.spice.MeasureError, match="window still open"):
            characterise.edge_figures(measured, "fall", 1e-15, 1.8, point, 0.0, characterise.Thresholds(
                1, 0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8), "test")
    else:
        # the step ending at the 1.1 ns corner still holds half a picosecond of ramp, the next does not
        assert values["tc"] == pytest.approx(1101e-12, abs=0.1e-12)
