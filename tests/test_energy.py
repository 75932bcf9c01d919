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
    """Charge into A1 from saved currents in each state of A2 and B1, each edge from its operating
    point; the pin takes the largest rise and the largest fall."""
    level = corners.fixed("hd")[0]
    cell = cells.load_cell("hd", "a21oi_2")
    job = characterise.CapacitanceJob(cell, [level], tmp_path / "job")
    assert [state for pin, state in job.cases if pin == "A1"] == [
        {"A2": 0, "B1": 0}, {"A2": 0, "B1": 1}, {"A2": 1, "B1": 0}, {"A2": 1, "B1": 1}]
    lines = job.deck().split("\n")
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")][:8]
    for number, index in reversed(list(enumerate(trans))):
        lines.insert(index + 1, f"wrdata {tmp_path}/pin_{number}.txt v(i_A1) i(vi_A1)")
    result = job.parse(spice.run("\n".join(lines), tmp_path / "job", "capacitance"))[level.name]["A1"]

    _ramp, stop = job.timing("A1")
    charges = {"r": [], "f": []}
    for number in range(8):
        edge = "rf"[number % 2]
        data = np.loadtxt(tmp_path / f"pin_{number}.txt")
        time, voltage, current = data[:, 0], data[:, 1], data[:, 3]
        assert voltage[0] == pytest.approx(0 if edge == "r" else level.vdd, abs=1e-6)
        assert voltage[-1] == pytest.approx(level.vdd if edge == "r" else 0, abs=1e-3)
        charges[edge].append(integrate(time, current, characterise.LEAD, stop * 0.9999))
    rises = [-charge / level.vdd * 1e12 for charge in charges["r"]]
    falls = [charge / level.vdd * 1e12 for charge in charges["f"]]
    print(f"hd a21oi_2 A1 fresh by state (fF): rise {', '.join(f'{value * 1e3:.3f}' for value in rises)}; "
          f"fall {', '.join(f'{value * 1e3:.3f}' for value in falls)}")
    assert result["rise_capacitance"] == pytest.approx(max(rises), rel=0.01)
    assert result["fall_capacitance"] == pytest.approx(max(falls), rel=0.01)
    assert 1e-3 < result["rise_capacitance"] < 2e-2


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_is_the_largest_of_its_states_each_edge_apart(order):
    """Two states of one pin, the first with the larger rise and the second with the larger fall."""
    levels = corners.fixed("hd")[:1]
    cases = [("A", {"B": 0}), ("A", {"B": 1})][::order]
    charges = [(-2.0e-15, 1.5e-15), (-1.8e-15, 1.7e-15)][::order]
    values = {f"L0_{name}": value for name, value in {"vdd": 1.8, **levels[0].params()}.items()}
    for index, (rise, fall) in enumerate(charges):
        values.update({f"c0_{index}_qr": rise, f"c0_{index}_qf": fall})
    result = characterise.capacitances(values, levels, "c", cases, "cell")["tt_025C_1v80"]["A"]
    assert result == {"rise_capacitance": pytest.approx(2.0e-3 / 1.8), "fall_capacitance": pytest.approx(1.7e-3 / 1.8)}


@pytest.mark.parametrize("order", [1, -1])
def test_jobs_of_a_flop_join_to_the_largest_capacitance(order):
    results = [{"tt": {"D": {"rise_capacitance": 2.0, "fall_capacitance": 1.0}}},
               {"tt": {"D": {"rise_capacitance": 1.5, "fall_capacitance": 1.2},
                       "CLK": {"rise_capacitance": 3.0, "fall_capacitance": 3.1}}}][::order]
    joined = characterise.largest_capacitances(results)
    assert joined == {"tt": {"D": {"rise_capacitance": 2.0, "fall_capacitance": 1.2},
                             "CLK": {"rise_capacitance": 3.0, "fall_capacitance": 3.1}}}
    with pytest.raises(ValueError):
        characterise.largest_capacitances([])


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
va a 0 {a}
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


def z_charge(folder, te_b, edge, ramp, stop, a=0.0):
    cell = cells.load_cell("hd", "ebufn_2")
    nodes = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb", "A": "a", "TE_B": "te", "Z": "z"}
    start, end = (0, 1.8) if edge == "r" else (1.8, 0)
    waves = folder / f"z_{edge}_{te_b}_{a}.txt"
    deck = OFF_DECK.format(cell=cell.name, models=kit.MODELS, aged=netlists.AGED_MODELS,
                           netlist=netlists.netlist_path("hd", cell.name), te_b=te_b, a=a,
                           nodes=" ".join(nodes[port] for port in cell.ports), start=start, end=end,
                           lead=characterise.LEAD, end_time=characterise.LEAD + ramp, stop=stop, waves=waves)
    spice.run(deck, folder / f"{edge}_{te_b}_{a}", "z")
    data = np.loadtxt(waves)
    return integrate(data[:, 0], data[:, 3], characterise.LEAD, stop * 0.9999)


def test_off_capacitance_of_ebufn_2_z(tmp_path, built_netlist):
    """Z's capacitance with TE_B high, the larger over A low and A high, against the charge of a deck
    written here, integrated in the test."""
    level = corners.fixed("hd")[0]
    job = characterise.OffCapacitanceJob(cells.load_cell("hd", "ebufn_2"), [level], tmp_path / "job")
    assert job.cases == [("Z", {"A": 0, "TE_B": 1}), ("Z", {"A": 1, "TE_B": 1})]
    result = job.run()[level.name]["Z"]
    ramp, stop = job.timing()
    rises = [-z_charge(tmp_path, 1.8, "r", ramp, stop, a) / 1.8 * 1e12 for a in (0.0, 1.8)]
    falls = [z_charge(tmp_path, 1.8, "f", ramp, stop, a) / 1.8 * 1e12 for a in (0.0, 1.8)]
    print(f"hd ebufn_2 Z off, A low and high (fF): rise {rises[0] * 1e3:.3f}, {rises[1] * 1e3:.3f}; "
          f"fall {falls[0] * 1e3:.3f}, {falls[1] * 1e3:.3f}")
    assert result["rise_capacitance"] == pytest.approx(max(rises), rel=0.01)
    assert result["fall_capacitance"] == pytest.approx(max(falls), rel=0.01)
    # the review's case: A high gives the larger rise, 18% over A low
    assert rises[1] > 1.1 * rises[0]
    rise = result["rise_capacitance"]
    assert 1e-3 < rise < 1e-2

    # with the driver on, the ramp also carries the driver's current, many times the pin's charge
    driven = -z_charge(tmp_path, 0.0, "r", ramp, stop) / 1.8 * 1e12
    assert abs(driven) > 10 * rise


# INPUT-PIN ENERGY

HELD_DECK = """\
* one edge of S of {cell} with X held, A0 = A1 = {level}
""" + direct.HEADER + """\
vin in 0 pwl(0 {start} {lead} {start} {end_time} {end})
va0 a0 0 {level}
va1 a1 0 {level}
x0 {nodes} {cell}
cl y 0 {load}
.control
save v(pw) i(vpw) v(pb) i(vpb) v(nb) i(vnb) v(y)
alter @vin[pwl] = [ 0 {end} 1 {end} ]
op
let static = -(v(pw)*i(vpw) + v(pb)*i(vpb) + v(nb)*i(vnb))
echo "@@ static = $&static"
alter @vin[pwl] = [ 0 {start} {lead} {start} {end_time} {end} ]
tran {step} {stop} 0 {step}
wrdata {waves} v(pw) i(vpw) v(pb) i(vpb) v(nb) i(vnb) v(y)
.endc
.end
"""


def held_select_energy(folder, level, data, edge, slew, load, stop):
    cell = cells.load_cell("hd", "mux2_1")
    nodes = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb", "A0": "a0", "A1": "a1", "S": "in", "X": "y"}
    start, end = (0, level.vdd) if edge == "rise" else (level.vdd, 0)
    waves = folder / "waves.txt"
    deck = HELD_DECK.format(cell=cell.name, models=kit.MODELS, aged=netlists.AGED_MODELS,
                            netlist=netlists.netlist_path("hd", cell.name), vdd=level.vdd, **level.params(),
                            level=data * level.vdd, start=start, end=end, lead=direct.LEAD,
                            end_time=direct.LEAD + slew * 1e-9 / 0.6, nodes=" ".join(nodes[port] for port in cell.ports),
                            load=load * 1e-12, step=0.5e-12, stop=stop, waves=waves)
    static = spice.parse(spice.run(deck, folder, "held"), ["static"], prefix="@@ ")["static"]
    energy, _close = direct.window_energy(waves, static, fraction=characterise.CLOSE_FRACTION)
    held = np.loadtxt(waves)[:, 13]
    assert np.abs(held - data * level.vdd).max() < 0.02 * level.vdd
    return energy


def select_energy_job(folder, level, slew):
    from frayguard import flow
    cell = cells.load_cell("hd", "mux2_1")
    states = characterise.output_held_states(cell, "S", "X")
    assert states == [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}]
    load = flow.pin_energy_load(cell, "S")
    return characterise.HeldEnergyJob(cell, "S", "X", states, [level], [slew], load, folder), load


def test_select_energy_with_the_output_held_against_a_second_simulation(tmp_path, built_netlist):
    """hd mux2_1 S at 0.0531 ns, fresh, with A0 = A1: the written energy is the larger of the two
    states, each against a deck of the test's own at a 0.5 ps step, its window closed in numpy."""
    level = corners.fixed("hd")[0]
    slew = 0.0531329
    job, load = select_energy_job(tmp_path / "job", level, slew)
    result = job.run()[level.name]
    # the job runs 1 us on a growing step; at a fixed 0.5 ps step 10 ns past the span is enough here,
    # since every window of these edges closes within 0.7 ns, and window_energy fails on one still open
    stop = job.point(slew, level.vdd)["settled_at"] + 10e-9
    for edge in ("rise", "fall"):
        second = [held_select_energy(tmp_path / f"{edge}{data}", level, data, edge, slew, load, stop)
                  for data in (0, 1)]
        print(f"hd mux2_1 S {edge}, X held, A0 = A1 = 0 and 1: {second[0] * 1e15:.3f} and {second[1] * 1e15:.3f} fJ, "
              f"written {result[f'{edge}_power'][0] * 1e3:.3f} fJ")
        assert result[f"{edge}_power"][0] * 1e-12 == pytest.approx(max(second), rel=0.05)
    # the two edges differ by far more than the tolerance, so a swapped edge shows
    assert result["fall_power"][0] > 2 * abs(result["rise_power"][0])


@pytest.mark.parametrize("short,pin,sense", [("mux2_1", "S", "positive_unate"), ("ebufn_2", "A", "positive_unate")])
def test_arc_energy_and_its_pin_energy_make_the_whole_edge(tmp_path, built_netlist, short, pin, sense):
    """hd, fresh, a rising input that moves the output up (mux2_1 S with A0 = 0 and A1 = 1, ebufn_2 A
    with TE_B low): the arc's written rise_power plus the pin's own rise energy against the energy of
    the whole edge from a deck of the test's own. Liberty adds the two whenever the pin toggles."""
    from frayguard import flow
    level = corners.fixed("hd")[0]
    cell = cells.load_cell("hd", short)
    arc = next(arc for arc in cell.arcs if arc.related == pin and arc.timing_sense == sense)
    slew, load = arc.index_1[2], arc.index_2[2]
    arc.index_1, arc.index_2 = [slew], [load]
    edge_tables = characterise.DelayJob(cell, arc, [level], [slew], [load], tmp_path / "arc").run()[level.name]["tables"]
    (output, states), = [(output, states) for name, output, states in flow.energy_pins(cell) if name == pin]
    pin_job = characterise.HeldEnergyJob(cell, pin, output, states, [level], [slew], flow.pin_energy_load(cell, pin),
                                         tmp_path / "pin")
    own = {"internal_power": {"index_1": [slew], **pin_job.run()[level.name]}}
    written = flow.less_pin_energy(arc, edge_tables, own)

    point = characterise.DelayJob(cell, arc, [level], [slew], [load], tmp_path / "unused").point(slew, load, level.vdd)
    waves = tmp_path / "waves.txt"
    _delay, _slew, static = direct.edge(tmp_path / "direct", "hd", short, pin, arc.states[0], "rise", slew, load,
                                        level, stop=point["stop"], waves=waves)
    whole, close = direct.window_energy(waves, static, fraction=characterise.CLOSE_FRACTION)
    data = np.loadtxt(waves)
    whole -= level.vdd * load * 1e-12 * (np.interp(close, data[:, 0], data[:, 13]) - data[0, 13])
    rise = own["internal_power"]["rise_power"][0]
    print(f"hd {short} {pin} rising, output rising: arc {written['rise_power'][0][0] * 1e3:.3f} fJ + pin "
          f"{rise * 1e3:.3f} fJ, whole edge {whole * 1e15:.3f} fJ")
    assert (written["rise_power"][0][0] + rise) * 1e-12 == pytest.approx(whole, rel=0.01)
    assert abs(rise) > 0.05 * abs(written["rise_power"][0][0])
