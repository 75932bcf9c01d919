import numpy as np
import pytest

from frayguard import cells, characterise, corners, kit, netlists, spice
from tests import direct

@pytest.fixture(scope="module")
def built_netlist():
    path = netlists.netlist_path("hd", "sky130_fd_sc_hd__a21oi_2")
    if not path.exists() or not netlists.AGED_MODELS.exists():
        pytest.fail("run python -m frayguard netlists first: the a21oi_2 netlist is missing")
    return path


def integrate(time, values, start, end):
    inside = (time >= start) & (time <= end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid)


def test_rise_power_of_one_a21oi_2_point(tmp_path, built_netlist):
    """A second simulation at a fixed 0.5 ps step, integrated here under the same closing rule, less
    the charge put on the load, VDD x C x swing."""
    level = corners.fixed("hd")[0]
    cell = cells.load_cell("hd", "a21oi_2")
    arc = cell.arcs[0]
    slew, load = arc.index_1[2], arc.index_2[2]
    job = characterise.DelayJob(cell, arc, [level], [slew], [load], tmp_path / "job")
    tables = job.run()[level.name]["tables"]
    point = job.point(slew, load, level.vdd)

    waves = tmp_path / "waves.txt"
    _delay, _slew, static = direct.edge(tmp_path / "direct", "hd", "a21oi_2", "A1", arc.states[0], "fall",
                                        slew, load, level, stop=point["stop"], waves=waves)
    energy, close = direct.window_energy(waves, static, fraction=characterise.CLOSE_FRACTION)
    data = np.loadtxt(waves)
    swing = np.interp(close, data[:, 0], data[:, 13]) - data[0, 13]
    assert swing == pytest.approx(level.vdd, rel=0.01)
    energy -= level.vdd * load * 1e-12 * swing
    assert energy > 0
    assert tables["rise_power"][0][0] == pytest.approx(energy * 1e12, rel=0.01)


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
    """Charge into A1 from saved currents, each edge from its operating point."""
    level = corners.fixed("hd")[0]
    cell = cells.load_cell("hd", "a21oi_2")
    job = characterise.CapacitanceJob(cell, [level], tmp_path / "job")
    lines = job.deck().split("\n")
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")][:2]
    for edge, index in reversed(list(zip("rf", trans))):
        lines.insert(index + 1, f"wrdata {tmp_path}/pin_{edge}.txt v(i_A1) i(vi_A1)")
    result = job.parse(spice.run("\n".join(lines), tmp_path / "job", "capacitance"))[level.name]["A1"]

    _ramp, stop = job.timing("A1")
    charges = {}
    for edge in "rf":
        data = np.loadtxt(tmp_path / f"pin_{edge}.txt")
        time, voltage, current = data[:, 0], data[:, 1], data[:, 3]
        assert voltage[0] == pytest.approx(0 if edge == "r" else level.vdd, abs=1e-6)
        assert voltage[-1] == pytest.approx(level.vdd if edge == "r" else 0, abs=1e-3)
        charges[edge] = integrate(time, current, characterise.LEAD, stop * 0.9999)
    assert result["rise_capacitance"] == pytest.approx(-charges["r"] / level.vdd * 1e12, rel=0.01)
    assert result["fall_capacitance"] == pytest.approx(charges["f"] / level.vdd * 1e12, rel=0.01)
    assert 1e-3 < result["rise_capacitance"] < 2e-2


OFF_DECK = """\
* Z of {cell} driven by a ramp, TE_B at {te_b} V
.lib "{models}" tt
.include "{aged}"
.include "{netlist}"
.temp 25
.option gmin=1e-15
.param vdd=1.8 nbti=0 pbti=0 vbp=0 vbn=0
vpw pw 0 1.8
vpb pb 0 1.8
vnb nb 0 0
va a 0 0
vte te 0 {te_b}
vz z 0 pwl(0 {start} {lead} {start} {end_time} {end})
x0 {nodes} {cell}
.control
save v(z) i(vz)
tran 0.2p {stop} 0 0.2p
wrdata {waves} v(z) i(vz)
.endc
.end
"""


def z_charge(folder, te_b, edge, ramp, stop):
    cell = cells.load_cell("hd", "ebufn_2")
    nodes = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb", "A": "a", "TE_B": "te", "Z": "z"}
    start, end = (0, 1.8) if edge == "r" else (1.8, 0)
    waves = folder / f"z_{edge}_{te_b}.txt"
    deck = OFF_DECK.format(cell=cell.name, models=kit.MODELS, aged=netlists.AGED_MODELS,
                           netlist=netlists.netlist_path("hd", cell.name), te_b=te_b,
                           nodes=" ".join(nodes[port] for port in cell.ports), start=start, end=end,
                           lead=characterise.LEAD, end_time=characterise.LEAD + ramp, stop=stop, waves=waves)
    spice.run(deck, folder / f"{edge}_{te_b}", "z")
    data = np.loadtxt(waves)
    return integrate(data[:, 0], data[:, 3], characterise.LEAD, stop * 0.9999)


def test_off_capacitance_of_ebufn_2_z(tmp_path, built_netlist):
    """Z's capacitance with TE_B high against the charge of a deck written here, integrated in the test."""
    level = corners.fixed("hd")[0]
    job = characterise.OffCapacitanceJob(cells.load_cell("hd", "ebufn_2"), [level], tmp_path / "job")
    assert job.states["Z"]["TE_B"] == 1
    result = job.run()[level.name]["Z"]
    ramp, stop = job.timing()
    rise = -z_charge(tmp_path, 1.8, "r", ramp, stop) / 1.8 * 1e12
    fall = z_charge(tmp_path, 1.8, "f", ramp, stop) / 1.8 * 1e12
    assert result["rise_capacitance"] == pytest.approx(rise, rel=0.01)
    assert result["fall_capacitance"] == pytest.approx(fall, rel=0.01)
    assert 1e-3 < rise < 1e-2

    # with the driver on, the ramp also carries the driver's current, many times the pin's charge
    driven = -z_charge(tmp_path, 0.0, "r", ramp, stop) / 1.8 * 1e12
    assert abs(driven) > 10 * rise
