import numpy as np
import pytest

from frayguard import cells, characterise, corners, kit, netlists, spice

WAVES = "time v(y) v(pw) i(vpw) v(pb) i(vpb) v(nb) i(vnb)"


@pytest.fixture(scope="module")
def built_netlist():
    path = netlists.netlist_path("hd", "sky130_fd_sc_hd__a21oi_2")
    if not path.exists() or not netlists.AGED_MODELS.exists():
        pytest.fail("run python -m frayguard netlists first: the a21oi_2 netlist is missing")
    return path


def read_waves(path):
    data = np.loadtxt(path)
    time = data[:, 0]
    columns = data[:, 1::2]
    return time, dict(zip(WAVES.split()[1:], columns.T))


def integrate(time, values, start, end):
    inside = (time >= start) & (time <= end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid)


def test_internal_energy_of_one_a21oi_2_point(tmp_path, built_netlist):
    level = corners.fixed("hd")[0]
    cell = cells.load_cell("hd", "a21oi_2")
    arc = cell.arcs[0]
    slew, load = arc.index_1[2], arc.index_2[2]
    job = characterise.DelayJob(cell, arc, [level], [slew], [load], tmp_path / "job")
    deck = job.deck().replace(".endc", f"wrdata {tmp_path}/waves.txt {WAVES.split(' ', 1)[1]}\n.endc", 1)
    result = job.tables(spice.parse(spice.run(deck, tmp_path / "job", "delay"), job.expected(), prefix="@@ "))
    tables = result[level.name]["tables"]

    time, waves = read_waves(tmp_path / "waves.txt")
    power = -(waves["v(pw)"] * waves["i(vpw)"] + waves["v(pb)"] * waves["i(vpb)"] + waves["v(nb)"] * waves["i(vnb)"])
    point = job.point(slew, load, level.vdd)

    # input rises first, so the output falls in the first window and rises in the second; the
    # static power of both states is nanowatts, under 0.1% of either energy over these windows
    fall_end = point["fall_at"] * 0.9999
    rise_end = point["stop"] * 0.9999
    static = power[0]
    assert abs(static) * (rise_end - point["rise_at"]) < 1e-3 * 1e-15
    fall_energy = integrate(time, power, point["rise_at"], fall_end)
    swing = np.interp(rise_end, time, waves["v(y)"]) - np.interp(fall_end, time, waves["v(y)"])
    rise_energy = integrate(time, power, point["fall_at"], rise_end) - level.vdd * load * 1e-12 * swing

    assert swing == pytest.approx(level.vdd, rel=0.02)
    assert tables["fall_power"][0][0] == pytest.approx(fall_energy * 1e12, rel=0.02)
    assert tables["rise_power"][0][0] == pytest.approx(rise_energy * 1e12, rel=0.02)
    assert tables["rise_power"][0][0] > 0


LEAKAGE_DECK = """\
* static currents of a21oi_2 at one state
.lib "{models}" tt
.include "{aged}"
.include "{netlist}"
.temp 25
.option gmin=1e-15
.param vdd=1.8 nbti=0 pbti=0 vbp=0 vbn=0
vpw pw 0 1.8
vpb pb 0 1.8
vnb nb 0 0
va1 a1 0 {a1}
va2 a2 0 {a2}
vb1 b1 0 {b1}
x0 a1 a2 b1 0 nb pb pw y sky130_fd_sc_hd__a21oi_2
.control
op
echo "@@ ipw = $&i(vpw)"
echo "@@ ipb = $&i(vpb)"
.endc
.end
"""


def test_leakage_of_one_a21oi_2_state(tmp_path, built_netlist):
    level = corners.fixed("hd")[0]
    cell = cells.load_cell("hd", "a21oi_2")
    result = characterise.LeakageJob(cell, [level], tmp_path / "job").run()[level.name]
    state_index = 5
    state = cell.leakage_states[state_index]
    assert result["leakage"][state_index]["when"] == "A1&!A2&B1"

    deck = LEAKAGE_DECK.format(models=kit.MODELS, aged=netlists.AGED_MODELS, netlist=built_netlist,
                               **{pin.lower(): 1.8 * value for pin, value in state.items()})
    currents = spice.parse(spice.run(deck, tmp_path / "hand"), ["ipw", "ipb"], prefix="@@ ")
    hand = -1.8 * (currents["ipw"] + currents["ipb"]) * 1e9
    assert hand > 0
    assert result["leakage"][state_index]["value"] == pytest.approx(hand, rel=0.01)
    values = [item["value"] for item in result["leakage"]]
    assert result["cell_leakage_power"] == pytest.approx(sum(values) / len(values))


def test_pin_capacitance_of_one_a21oi_2_pin(tmp_path, built_netlist):
    level = corners.fixed("hd")[0]
    cell = cells.load_cell("hd", "a21oi_2")
    job = characterise.CapacitanceJob(cell, [level], tmp_path / "job")
    deck = job.deck()
    marker = "tran "
    first = deck.index(marker)
    end_of_line = deck.index("\n", first)
    deck = deck[:end_of_line + 1] + f"wrdata {tmp_path}/pin.txt v(i_A1) i(vi_A1)\n" + deck[end_of_line + 1:]
    result = job.parse(spice.run(deck, tmp_path / "job", "capacitance"))[level.name]["A1"]

    data = np.loadtxt(tmp_path / "pin.txt")
    time, voltage, current = data[:, 0], data[:, 1], data[:, 3]
    ramp, half = job.timing("A1")
    rise_end = characterise.LEAD + half
    charge_in = -integrate(time, current, characterise.LEAD, rise_end)
    charge_out = integrate(time, current, rise_end, time[-1])
    assert np.interp(rise_end, time, voltage) == pytest.approx(level.vdd, abs=1e-3)
    assert result["rise_capacitance"] == pytest.approx(charge_in / level.vdd * 1e12, rel=0.01)
    assert result["fall_capacitance"] == pytest.approx(charge_out / level.vdd * 1e12, rel=0.01)
    assert 1e-3 < result["rise_capacitance"] < 2e-2
