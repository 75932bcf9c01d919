import math

import pytest

from frayguard import devices, kit, spice

AGED_OP = """\
* aged copy against the kit device
.lib "%(models)s" tt
.include "%(aged)s"
.temp 25
vg g 0 0
vd d 0 0
vgk gk 0 0
vdk dk 0 0
xaged d g 0 0 %(model)s__aged w=%(w)s l=0.15 dvth=%(dvth)s
xkit dk gk 0 0 %(model)s w=%(w)s l=0.15
.control
%(points)s
.endc
.end
"""


def run_points(tmp_path, aged_models, model, w, dvth, points, sign):
    lines = []
    for index, (vgs, vds) in enumerate(points):
        lines += [f"alter vg dc = {sign * vgs}", f"alter vgk dc = {sign * vgs}",
                  f"alter vd dc = {sign * vds}", f"alter vdk dc = {sign * vds}", "op",
                  f"echo \"@@ aged{index} = $&i(vd)\"", f"echo \"@@ kit{index} = $&i(vdk)\"",
                  f"echo \"@@ vtha{index} = $&@m.xaged.m{model}[vth]\"",
                  f"echo \"@@ vthk{index} = $&@m.xkit.m{model}[vth]\""]
    deck = AGED_OP % {"models": kit.MODELS, "aged": aged_models, "model": model, "w": w,
                      "dvth": dvth, "points": "\n".join(lines)}
    return spice.parse(spice.run(deck, tmp_path), prefix="@@ ")


@pytest.mark.parametrize("model,sign", [("sky130_fd_pr__nfet_01v8", 1), ("sky130_fd_pr__pfet_01v8_hvt", -1)])
def test_aged_copy_equals_kit_at_zero_offset(tmp_path, aged_models, model, sign):
    points = [(0.6, 0.05), (1.2, 0.9), (1.8, 1.8)]
    values = run_points(tmp_path, aged_models, model, 1, 0, points, sign)
    for index in range(len(points)):
        assert values[f"kit{index}"] != 0
        assert values[f"aged{index}"] == pytest.approx(values[f"kit{index}"], rel=1e-9)


@pytest.mark.parametrize("model,sign", [("sky130_fd_pr__nfet_01v8", 1), ("sky130_fd_pr__pfet_01v8_hvt", -1)])
def test_aged_copy_moves_bsim_threshold(tmp_path, aged_models, model, sign):
    values = run_points(tmp_path, aged_models, model, 1, -0.1, [(0.9, 0.05)], sign)
    # ngspice reports a PMOS vth as a magnitude
    signed = sign * (values["vtha0"] - values["vthk0"])
    assert signed == pytest.approx(-0.1, abs=5e-4)


def test_special_nfet_gets_an_offset(tmp_path, aged_models):
    values = run_points(tmp_path, aged_models, "sky130_fd_pr__special_nfet_01v8", 0.36, 0.05, [(0.9, 0.05)], 1)
    assert values["vtha0"] - values["vthk0"] == pytest.approx(0.05, abs=5e-4)


def test_constant_current_threshold_against_bsim(tmp_path):
    """A second simulation: the BSIM vth of the same device at |Vds| = 50 mV."""
    bsim_lines = ("op\n"
                  "echo \"@@ bsimn = $&@m.x0.msky130_fd_pr__nfet_01v8[vth]\"\n"
                  "echo \"@@ bsimp = $&@m.x1.msky130_fd_pr__pfet_01v8_hvt[vth]\"")
    found = devices.measure_thresholds(
        [("n", "sky130_fd_pr__nfet_01v8", "w=0.65 l=0.15", "n"),
         ("p", "sky130_fd_pr__pfet_01v8_hvt", "w=1 l=0.15", "p")], tmp_path, controls=bsim_lines)
    text = (tmp_path / "threshold.log").read_text()
    bsim = spice.parse(text, ["bsimn", "bsimp"], prefix="@@ ")
    # ngspice reports both as positive magnitudes
    assert bsim["bsimn"] > 0 and bsim["bsimp"] > 0
    assert found["n"] == pytest.approx(bsim["bsimn"], rel=0.15)
    assert found["p"] == pytest.approx(bsim["bsimp"], rel=0.15)


SWEEP = """\
* drain current against gate voltage
.lib "%(models)s" tt
.temp 25
vgn gn 0 0
vgp gp 0 0
vdn dn 0 0.05
vdp dp 0 -0.05
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15
xp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.control
dc vgn 0 1.8 1m
wrdata n.txt abs(i(vdn))
dc vgp 0 -1.8 -1m
wrdata p.txt abs(i(vdp))
.endc
.end
"""


def crossing(path, current):
    pairs = (line.split() for line in path.read_text().splitlines())
    rows = [(abs(float(gate)), float(drain)) for gate, drain in pairs]
    for (gate, drain), (next_gate, next_drain) in zip(rows, rows[1:]):
        if drain < current <= next_drain:
            share = math.log(current / drain) / math.log(next_drain / drain)
            return gate + share * (next_gate - gate)
    raise AssertionError(f"{path.name}: the current never reaches {current:.3e} A")


def test_threshold_current_scales_with_width_over_length(tmp_path):
    found = devices.measure_thresholds(
        [("n", "sky130_fd_pr__nfet_01v8", "w=3 l=0.15", "n"),
         ("p", "sky130_fd_pr__pfet_01v8_hvt", "w=0.42 l=0.15", "p")], tmp_path / "threshold")
    spice.run(SWEEP % {"models": kit.MODELS}, tmp_path / "sweep", "sweep")
    for kind, width in (("n", 3), ("p", 0.42)):
        expected = crossing(tmp_path / "sweep" / f"{kind}.txt", 100e-9 * width / 0.15)
        # a criterion with W and L misplaced
        wrong = crossing(tmp_path / "sweep" / f"{kind}.txt", 100e-9 / (width * 0.15))
        gap = abs(expected - wrong)
        assert gap > 0.03
        assert found[kind] == pytest.approx(expected, abs=gap / 3)


def test_aged_copy_rejects_two_delvto_lines():
    block = ".subckt dev d g s b\n+ delvto = {1}\n+ delvto = {2}\n.ends dev"
    with pytest.raises(ValueError):
        devices.aged_copy(block, "dev")


def test_aged_copy_rejects_unbraced_delvto():
    block = ".subckt dev d g s b\nmdev d g s b mod\n+ delvto = 0.1\n.ends dev"
    with pytest.raises(ValueError):
        devices.aged_copy(block, "dev")


def test_offset_gain_is_the_mean_over_the_levels():
    result = devices.offset_gain("p", 0.9, {0.25: 0.9 + 0.25 * 0.9 * 0.92, 0.30: 0.9 + 0.30 * 0.9 * 0.96})
    assert result["gain"] == pytest.approx(0.94)
    assert result["coefficient"] == pytest.approx(0.9 / 0.94)


@pytest.mark.parametrize("gain,good", [(0.49, False), (0.51, True), (1.49, True), (1.51, False)])
def test_offset_gain_just_past_its_range_fails(gain, good):
    aged = {0.1: 0.7 + 0.1 * 0.7 * gain}
    if good:
        assert devices.offset_gain("n", 0.7, aged)["gain"] == pytest.approx(gain)
    else:
        with pytest.raises(ValueError, match="outside"):
            devices.offset_gain("n", 0.7, aged)



# THRESHOLD DECK

def test_each_polarity_is_swept_on_its_own_gate():
    deck = devices.threshold_deck([("n", "sky130_fd_pr__nfet_01v8", "w=0.65 l=0.15", "n"),
                                   ("p", "sky130_fd_pr__pfet_01v8_hvt", "w=1 l=0.15", "p")])
    rows = [line.split() for line in deck.splitlines() if line.strip()]
    sources = {words[0]: words[1] for words in rows if words[0].startswith("vg")}
    gates = {words[0][1:]: words[2] for words in rows if words[0].startswith("x")}
    assert gates == {"0": "gn", "1": "gp"}

    # each measurement is taken on the sweep just above it
    swept = {}
    for words in rows:
        if words[0] == "dc":
            sweep = (sources[words[1]], float(words[3]))
        elif words[:2] == ["meas", "dc"]:
            swept[words[2].removeprefix("vth")] = sweep
    assert swept == {"0": ("gn", 1.8), "1": ("gp", -1.8)}
