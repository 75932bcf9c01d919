import pytest

from frayguard import cells, corners, flop, kit, netlists, spice

import direct

VDD = 1.8


@pytest.fixture(scope="module", params=["hd", "hdll"])
def cell(request):
    return cells.load_cell(request.param, "dfrtp_1")


# CELL MODEL

def test_flop_arcs_and_side_states():
    hd = cells.load_cell("hd", "dfrtp_1")
    clock, clear = hd.arcs
    assert (clock.timing_type, clock.states, clock.edges) == (
        "rising_edge", [{"D": 0, "RESET_B": 1}, {"D": 1, "RESET_B": 1}], [{"rise": "fall"}, {"rise": "rise"}])
    assert clear.timing_type == "clear" and len(clear.states) == 4
    assert all(edges == {"fall": "fall"} for edges in clear.edges)
    assert len(hd.leakage_states) == 12
    assert not any(state["Q"] for state in hd.leakage_states if not state["RESET_B"])

    hdll = cells.load_cell("hdll", "dfrtp_1")
    senses = {arc.when: (arc.timing_sense, arc.states) for arc in hdll.arcs if arc.timing_type == "rising_edge"}
    assert senses == {"(D&RESET_B)": ("positive_unate", [{"D": 1, "RESET_B": 1}]),
                      "(!D&RESET_B)": ("negative_unate", [{"D": 0, "RESET_B": 1}])}


def test_latch_nodes(cell):
    nodes = {"hd": ("a_1108_47#", "a_761_289#"), "hdll": ("a_1128_47#", "a_751_289#")}[cell.lib]
    assert (flop.storage_node(cell), flop.master_node(cell)) == nodes


def test_held_states_never_move_the_output(cell):
    for pin in cell.inputs:
        for (bit, master), states in flop.held_states(cell, pin).items():
            for state in states:
                if pin != "RESET_B":
                    assert not cell.flop.cleared(state)
                if pin == "CLK":
                    assert state["D"] == bit and master
                if pin == "RESET_B":
                    assert bit == 0


# REST STATE

DECK = "* {title}\n" + direct.HEADER + """\
vck ck 0 {clock}
vdt dt 0 {data}
vrs rs 0 {vdd}
x0 ck dt rs 0 nb pb pw q {cell}
cl q 0 0.5f
{initial}
.control
{body}
.endc
.end
"""

HOLD = """\
save v(q)
tran 1p 3n
let q0 = v(q)[0]
let q1 = v(q)[length(time) - 1]
echo "@@ q0 = $&q0"
echo "@@ q1 = $&q1"
"""


def deck(cell, title, clock, data, initial, body):
    return DECK.format(title=title.format(cell=cell.name), cell=cell.name, vdd=VDD, clock=clock, data=data,
                       initial=initial, body=body, models=kit.MODELS, aged=netlists.AGED_MODELS,
                       netlist=netlists.netlist_path(cell.lib, cell.name), nbti=0, pbti=0, vbp=0, vbn=0)


def held(folder, cell, bit, master):
    text = deck(cell, "the stored bit of {cell} with the clock high and no edge", VDD, VDD * (1 - bit),
                flop.initial_lines(cell, bit, bit, master)[0], HOLD)
    return spice.parse(spice.run(text, folder, "hold"), prefix="@@ ")


@pytest.mark.parametrize("bit", [0, 1])
def test_clock_high_start_holds_the_bit_with_the_master_set(tmp_path, cell, bit):
    found = held(tmp_path / "both", cell, bit, True)
    assert found["q0"] == pytest.approx(bit * VDD, abs=0.01)
    assert found["q1"] == pytest.approx(bit * VDD, abs=0.01)


def test_slave_node_alone_loses_the_bit_with_the_clock_high(tmp_path):
    """hd, clock high, data 0, bit 1 set on the slave latch node only: the master settles at the
    other level in the operating point and overwrites the slave once the condition is released."""
    found = held(tmp_path, cells.load_cell("hd", "dfrtp_1"), 1, False)
    assert found["q0"] == pytest.approx(VDD, abs=0.01)
    assert found["q1"] < 0.1 * VDD


# CLOCK ENERGY

IDLE = """\
save v(pw) v(pb) v(nb) i(vpw) i(vpb) i(vnb) v(q)
tran 0.5p {stop} 0 5p
let power = -(v(pw)*i(vpw) + v(pb)*i(vpb) + v(nb)*i(vnb))
meas tran e integ power from=0 to={stop_at}
meas tran late avg power from={late} to={stop_at}
let q1 = v(q)[length(time) - 1]
echo "@@ e = $&e"
echo "@@ late = $&late"
echo "@@ q1 = $&q1"
"""


def idle_energy(folder, cell, bit, edge, slew):
    """Energy of one clock edge with the data at the stored bit, over 20 ns, less the mean power of
    its last 5 ns over the whole run; the static power is never taken from an operating point here."""
    ramp = slew / 0.6
    start, end = (0, VDD) if edge == "rise" else (VDD, 0)
    stop = 20e-9
    clock = f"pwl(0 {start} 100p {start} {100e-12 + ramp:.6g} {end})"
    text = deck(cell, "idle clock edges of {cell}, data equal to the stored bit", clock, VDD * bit,
                flop.initial_lines(cell, bit, bit, True)[0],
                IDLE.format(stop=stop, stop_at=stop * 0.9999, late=15e-9))
    values = spice.parse(spice.run(text, folder, "idle"), prefix="@@ ")
    assert values["q1"] == pytest.approx(bit * VDD, abs=0.02)
    return values["e"] - values["late"] * stop * 0.9999


def test_clock_energy_with_idle_data_against_a_long_window(tmp_path):
    """hd, fresh, slew 0.0531 ns: the clock pin's rise and fall energy with the output held, against
    a 20 ns window of the test's own; rise and fall differ by far more than the tolerance."""
    cell = cells.load_cell("hd", "dfrtp_1")
    fresh = corners.by_name("hd", ["tt_025C_1v80"])[0]
    slew = 0.0531329
    found = {}
    for bit in (0, 1):
        states = flop.held_states(cell, "CLK")[(bit, True)]
        job = flop.PinEnergyJob(cell, "CLK", states, bit, True, [fresh], [slew], 0.0005, tmp_path / f"job{bit}")
        found[bit] = job.run()[fresh.name]
    for edge in ("rise", "fall"):
        largest = max(found[bit][f"{edge}_power"][0] for bit in (0, 1)) * 1e-12
        second = max(idle_energy(tmp_path / f"{edge}{bit}", cell, bit, edge, slew * 1e-9) for bit in (0, 1))
        assert largest == pytest.approx(second, rel=0.05), edge
    rise = max(found[bit]["rise_power"][0] for bit in (0, 1))
    fall = max(found[bit]["fall_power"][0] for bit in (0, 1))
    assert abs(rise - fall) > 0.15 * max(rise, fall)
