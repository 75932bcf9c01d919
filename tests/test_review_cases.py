import pytest

from frayguard import kit, netlists, spice

IDLE_CLOCK = """\
* dfrtp_1 with idle data: energy of one clock cycle
.lib "{models}" tt
.include "{aged}"
.include "{netlist}"
.temp 25
.option gmin=1e-15
.param vdd=1.8 nbti=0 pbti=0 vbp=0 vbn=0
vpw pw 0 1.8
vpb pb 0 1.8
vnb nb 0 0
vclk clk 0 pulse(0 1.8 1n 50p 50p 4.95n 10n)
vd d 0 0
vr r 0 1.8
x0 clk d r 0 nb pb pw q sky130_fd_sc_hd__dfrtp_1
cq q 0 5f
.control
tran 1p 41n 0 5p
let power = -(v(pw)*i(vpw) + v(pb)*i(vpb))
meas tran cycle integ power from=30n to=40n
meas tran still find power at=29.9n
meas tran qmax max v(q) from=30n to=40n
echo "@@ cycle = $&cycle"
echo "@@ still = $&still"
echo "@@ qmax = $&qmax"
.endc
.end
"""


def test_idle_clock_draws_energy_that_no_delay_arc_holds(tmp_path):
    """Second review, case 4: with D = Q = 0 the clock still costs energy every cycle."""
    netlist = netlists.netlist_path("hd", "sky130_fd_sc_hd__dfrtp_1")
    if not netlist.exists():
        pytest.fail(f"{netlist} missing: run python -m frayguard netlists first")
    deck = IDLE_CLOCK.format(models=kit.MODELS, aged=netlists.AGED_MODELS, netlist=netlist)
    values = spice.parse(spice.run(deck, tmp_path), ["cycle", "still", "qmax"], prefix="@@ ")
    assert values["qmax"] < 0.05 * 1.8
    energy = values["cycle"] - values["still"] * 10e-9
    assert energy > 1e-15
