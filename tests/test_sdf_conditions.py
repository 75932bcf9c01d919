import itertools
import re
import shutil
import subprocess
from pathlib import Path

import liberty.parser
import pytest

from frayguard import assemble, corners, kit
from frayguard.logic import Expression

CASES = Path(__file__).resolve().parent / "cases"
LIBRARIES = [(lib, level.name) for lib in ("hd", "hdll") for level in corners.fixed(lib)]

# cell, output and related pin of every arc that the six cells give in both senses
NON_UNATE = [("xor2_1", "X", "A"), ("xor2_1", "X", "B"), ("mux2_1", "X", "S")]

CONDITION = re.compile(r"^(\w+)==1'b([01])$")
STAGE = re.compile(r"^\s*(\d+\.\d+)\s+\d+\.\d+\s+([v^])\s+u0/X\s", re.MULTILINE)


def every_state(pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def sdf_state(text):
    """Pin levels of an sdf_cond such as A0==1'b0&&A1==1'b1."""
    state = {}
    for term in text.split("&&"):
        match = CONDITION.match(term.strip())
        assert match, f"sdf_cond {text} not understood at {term!r}"
        state[match.group(1)] = int(match.group(2))
    return state


# CONDITIONS IN THE COMMITTED LIBRARIES

@pytest.mark.parametrize("lib,corner", LIBRARIES)
def test_each_sense_of_a_non_unate_arc_has_its_conditions(lib, corner):
    library = liberty.parser.parse_liberty(assemble.committed_path(lib, corner).read_text())
    for short, output, related in NON_UNATE:
        cell = library.get_group("cell", kit.library(lib).cell(short))
        inputs = [kit.unquote(pin.args[0]) for pin in cell.get_groups("pin") if kit.unquote(pin["direction"]) == "input"]
        others = [name for name in inputs if name != related]
        pin = cell.get_group("pin", output)
        function = Expression(kit.unquote(pin["function"]))
        groups = [group for group in pin.get_groups("timing") if kit.unquote(group["related_pin"]) == related]
        assert sorted(kit.unquote(group["timing_sense"]) for group in groups) == ["negative_unate", "positive_unate"]

        for group in groups:
            sense = kit.unquote(group["timing_sense"])
            when, condition = kit.unquote(group.get("when")), kit.unquote(group.get("sdf_cond"))
            where = f"{lib} {corner} {short} {related}->{output} {sense}"
            assert when and condition, f"{where}: when {when}, sdf_cond {condition}"

            # the side states of the when make the output follow the pin in the arc's sense
            allowed = [state for state in every_state(others) if Expression(when)(state)]
            assert allowed, f"{where}: when {when} allows no state"
            for state in allowed:
                low, high = function({**state, related: 0}), function({**state, related: 1})
                assert low != high and high == (sense == "positive_unate"), f"{where}: when {when} allows {state}"

            levels = sdf_state(condition)
            assert set(levels) <= set(others), f"{where}: sdf_cond {condition}"
            named = [state for state in every_state(others) if all(state[name] == level for name, level in levels.items())]
            assert named == allowed, f"{where}: sdf_cond {condition} against when {when}"


# SDF ROUND TRIP

def sta(script):
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            cwd=script.parent, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    messages = [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]
    assert not messages, "\n".join(messages)
    return output


def negative_delays(output):
    """B to X delay for a rising and a falling B, from the two path reports in that order."""
    stages = STAGE.findall(output)
    assert len(stages) == 2, output
    assert [edge for _delay, edge in stages] == ["v", "^"], f"B to X is not timed in its negative sense:\n{output}"
    return [float(delay) for delay, _edge in stages]


def round_trip(folder, library, lib):
    """B to X delays of one xor2_1 with A held high, from the library and from its own SDF read back."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / "xor_b.sdf"
    setup = (f"read_liberty {library}\nread_verilog {CASES / f'sdf_{lib}_xor2_1.v'}\nlink_design xor_b\n"
             "set_case_analysis 1 [get_ports a]\nset_input_transition 0.1 [get_ports b]\nset_load 0.005 [get_ports x]\n")
    reports = "".join(f"report_checks -unconstrained -{edge}_from [get_ports b] -to [get_ports x] "
                      "-format full -digits 6\n" for edge in ("rise", "fall"))
    (folder / "write.tcl").write_text(setup + reports + f"write_sdf -digits 6 {sdf}\n")
    (folder / "read.tcl").write_text(setup + f"read_sdf {sdf}\n" + reports)
    written = negative_delays(sta(folder / "write.tcl"))
    read = negative_delays(sta(folder / "read.tcl"))
    return written, read


@pytest.mark.parametrize("lib,corner", LIBRARIES)
def test_negative_sense_survives_the_sdf(tmp_path, lib, corner):
    written, read = round_trip(tmp_path, assemble.committed_path(lib, corner), lib)
    print(f"\n{lib} {corner} B rise, fall to X: library {written} ns, SDF {read} ns")
    for before, after in zip(written, read):
        assert after == pytest.approx(before, rel=0.01)


def test_without_conditions_the_sdf_gives_the_other_sense(tmp_path):
    """The same round trip on hd nbti30 with every added when and sdf_cond taken out."""
    text, count = re.subn(r'(timing_type : "combinational";\n)\s*when : "[^"]*";\n\s*sdf_cond : "[^"]*";\n', r"\1",
                          assemble.committed_path("hd", "tt_025C_1v80_nbti30").read_text())
    assert count == 6
    library = tmp_path / "stripped.lib"
    library.write_text(text)
    written, read = round_trip(tmp_path / "run", library, "hd")
    print(f"\nstripped hd nbti30 B rise, fall to X: library {written} ns, SDF {read} ns")
    assert any(abs(after - before) > 0.01 * before for before, after in zip(written, read))
