import re
from pathlib import Path

import pytest

from frayguard import spef

CASE = Path(__file__).resolve().parent / "cases" / "path_hd.spef"
TEXT = CASE.read_text()
HEADER = TEXT[:TEXT.index("*D_NET")]

NAND_B_FEMTO = """\
*D_NET nand_b 1.60545
*CONN
*P nand_b I
*I path_nand:B I *D sky130_fd_sc_hd__nand3_4
*CAP
1 nand_b:2 0.389998
2 nand_b:4 0.412727
*RES
1 nand_b:1 nand_b:2 9.24915
2 nand_b:2 nand_b:3 4.5
3 nand_b:3 nand_b:4 3.36879
4 path_nand:B nand_b:2 13.2895
5 nand_b nand_b:4 3.97051
*END
"""


def line_of(text, marker):
    return text[:text.index(marker)].count("\n") + 1


def mapped(text):
    text = text.replace("nand_b", "*1").replace("path_nand", "*2")
    return text.replace("*PORTS", "*NAME_MAP\n*1 nand_b\n*2 path_nand\n\n*PORTS")


def coupled(text):
    text = text.replace("2 nand_b:4 0.000412727\n", "2 nand_b:4 0.000412727\n3 nand_b:2 nand_c:2 0.0002\n")
    return text.replace("2 nand_c:4 0.000724422\n", "2 nand_c:4 0.000724422\n3 nand_c:2 nand_b:2 0.0002\n")


# VALUES

def test_net_sums_match_hand_sums():
    parasitics = spef.read(CASE)
    net = parasitics.nets["nand_b"]

    # *R_UNIT 1 KOHM and *C_UNIT 1 PF, written here in ohms and farads
    assert net.resistance == pytest.approx(9.24915 + 4.5 + 3.36879 + 13.2895 + 3.97051, rel=1e-12)
    assert net.capacitance == pytest.approx(0.389998e-15 + 0.412727e-15, rel=1e-12)
    assert net.total == pytest.approx(1.60545e-15, rel=1e-12)
    assert net.pins == [("nand_b", "I"), ("path_nand:B", "I")]

    assert parasitics.design == "registered_path"
    assert len(parasitics.nets) == 22
    assert parasitics.ports["out"] == "O"


def test_femtofarads_and_ohms_give_the_same_values():
    header = HEADER.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 KOHM", "*R_UNIT 1 OHM")
    femto = spef.parse(header + NAND_B_FEMTO).nets["nand_b"]
    pico = spef.read(CASE).nets["nand_b"]

    assert femto.total == pytest.approx(pico.total, rel=1e-12)
    assert [node for node, _ in femto.grounded] == [node for node, _ in pico.grounded]
    assert [farads for _, farads in femto.grounded] == pytest.approx([farads for _, farads in pico.grounded],
                                                                     rel=1e-12)
    assert [resistor[:2] for resistor in femto.resistors] == [resistor[:2] for resistor in pico.resistors]
    assert [ohms for _, _, ohms in femto.resistors] == pytest.approx([ohms for _, _, ohms in pico.resistors],
                                                                    rel=1e-12)


def test_coupling_capacitor_is_read():
    nets = spef.parse(coupled(TEXT)).nets
    assert nets["nand_b"].coupled == [("nand_b:2", "nand_c:2", pytest.approx(0.2e-15, rel=1e-12))]
    assert nets["nand_c"].coupled == [("nand_c:2", "nand_b:2", pytest.approx(0.2e-15, rel=1e-12))]
    assert nets["nand_b"].capacitance == pytest.approx(0.389998e-15 + 0.412727e-15 + 0.2e-15, rel=1e-12)


def test_name_map_is_read():
    parasitics = spef.parse(mapped(TEXT))
    original = spef.read(CASE).nets["nand_b"]
    net = parasitics.nets["nand_b"]
    assert parasitics.ports["nand_b"] == "I"
    assert net.pins == [("nand_b", "I"), ("path_nand:B", "I")]
    assert net.grounded == original.grounded
    assert net.resistors == original.resistors
    assert ("path_nand:Y", "O") in parasitics.nets["nand_y"].pins


# REJECTED FILES

# (text replaced, replacement, text on the line the error names, message)
REJECTED = [
    ("3 nand_b:3 nand_b:4 0.00336879", "3 nand_b:3 0.00336879", "3 nand_b:3 0.00336879", "needs 4 fields"),
    ("3 nand_b:3 nand_b:4 0.00336879", "3 nand_b:3 nand_b:4 0.01x", "0.01x", "not a number"),
    ("2 nand_b:4 0.000412727", "2 nand_b:4 -0.000412727", "-0.000412727", "negative"),
    ("4 path_nand:B nand_b:2", "4 path_nand:A nand_b:2", "path_nand:A nand_b:2", "not a pin"),
    ("2 nand_b:4 0.000412727", "2 nand_c:4 0.000412727", "nand_c:4 0.000412727", "not a pin"),
    ("2 nand_b:4 0.000412727\n", "2 nand_b:4 0.000412727\n3 nand_b:2 nand_q:2 0.0002\n", "nand_q:2",
     "any net"),
    ("5 nand_b nand_b:4 0.00397051\n*END\n", "5 nand_b nand_b:4 0.00397051\n", "*D_NET nand_c",
     "before the [*]END of net nand_b"),
    ("8 path_nand:A xor_x:2 0.012343\n*END", "8 path_nand:A xor_x:2 0.012343", "*D_NET xor_x",
     "no [*]END before the end"),
    ("*D_NET nand_c ", "*D_NET nand_b ", "*D_NET nand_b 0.00255291", "given twice"),
    ("*RES\n1 nand_b:1", "*INDUC\n1 nand_b:1", "*INDUC", "unknown or unsupported section"),
    ("*C_UNIT 1 PF\n", "", "*D_NET _0_", "no [*]C_UNIT"),
]


@pytest.mark.parametrize("old,new,marker,message", REJECTED)
def test_rejected_line(old, new, marker, message):
    assert TEXT.count(old) == 1
    text = TEXT.replace(old, new)
    with pytest.raises(spef.SpefError, match=f"{re.escape(str(CASE))}:{line_of(text, marker)}: .*{message}"):
        spef.parse(text, str(CASE))


def test_missing_name_map_reference_fails():
    text = mapped(TEXT).replace("*2 path_nand\n", "")
    with pytest.raises(spef.SpefError, match=rf"line {line_of(text, '*I *2:B')}: .*\*2 is not defined"):
        spef.parse(text)


@pytest.mark.parametrize("text", ["", "// nothing here\n", HEADER], ids=["empty", "comment", "header"])
def test_file_without_nets_fails(text):
    with pytest.raises(spef.SpefError, match=r"no \*D_NET"):
        spef.parse(text)
