import os
import re
import shutil
import subprocess
from pathlib import Path

import liberty.parser
import numpy as np
import pytest

from frayguard import kit, refine

ROOT = Path(__file__).resolve().parent.parent
USE = ROOT / "frayguard" / "use"
CASES = Path(__file__).resolve().parent / "cases"
HD = kit.library("hd")
FLOP = HD.cell("dfrtp_1")
TOP = "aged_pipeline"
NBTI30 = "tt_025C_1v80_nbti30"
PBTI10 = "tt_025C_1v80_pbti10"
CORNERS = ["tt_025C_1v80", "tt_025C_1v80_nbti25", NBTI30, "tt_025C_1v80_pbti10"]
NBTI30_LIBRARY = ROOT / "liberty" / "hd" / f"sky130_fd_sc_hd__{NBTI30}.lib"
PBTI10_LIBRARY = ROOT / "liberty" / "hd" / f"sky130_fd_sc_hd__{PBTI10}.lib"
# abc takes these drives unless told not to, and the aged libraries do not hold them
DONT_USE = {"hd": ["a21oi_1", "a21oi_4", "nand3_1", "nand3_2"],
            "hdll": ["a21oi_1", "a21oi_4", "nand3_1", "nand3_2", "mux2_2", "mux2_4", "mux2_8", "mux2_12",
                     "mux2_16", "clkmux2_1", "clkmux2_2", "clkmux2_4"]}
MAPPED = ["a21oi_2", "mux2_1", "xor2_1", "nand3_4", "dfrtp_1"]
TOLERANCE = 1e-4   # ns

NUMBER = r"-?\d+\.\d+"
PIN_LINE = re.compile(rf"(?P<slew>{NUMBER})\s+(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+(?P<edge>[\^v])\s+"
                      r"(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
SETUP_LINE = re.compile(rf"^\s*(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+library setup time\s*$")


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def run(command, environment, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env={**os.environ, **environment})
    return result.returncode, result.stdout + result.stderr


# MAPPING

def map_design(folder, lib="hd", dont_use=None):
    tool("yosys")
    library = kit.library(lib)
    netlist = folder / f"{TOP}.v"
    dont_use = DONT_USE[lib] if dont_use is None else dont_use
    status, output = run(["yosys", "-q", "-c", str(USE / "map_kit.tcl")],
                         {"FRAYGUARD_KIT_LIBERTY": str(library.liberty), "FRAYGUARD_RTL": str(CASES / f"{TOP}.v"),
                          "FRAYGUARD_TOP": TOP, "FRAYGUARD_NETLIST": str(netlist),
                          "FRAYGUARD_DONT_USE": " ".join(library.cell(short) for short in dont_use)},
                         folder)
    assert status == 0, f"yosys exit {status}:\n{output}"
    return netlist


def netlist_cells(netlist):
    return set(re.findall(r"^\s*(sky130_fd_sc_\w+)\s+\S+\s*\(", netlist.read_text(), re.MULTILINE))


def mapped(folder, lib):
    path = map_design(folder, lib)
    expected = {kit.library(lib).cell(short) for short in MAPPED}
    assert netlist_cells(path) == expected, f"abc mapped {TOP} to {sorted(netlist_cells(path))}"
    return path


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return mapped(tmp_path_factory.mktemp("mapped"), "hd")


def test_mapping_keeps_to_the_aged_cells(netlist):
    assert netlist_cells(netlist) <= {HD.cell(short) for short in kit.CELLS}


# TIMING

def time_aged(folder, netlist, aged_libraries, lib="hd"):
    tool("sta")
    return run(["sta", "-no_init", "-no_splash", "-exit", str(USE / "time_aged.tcl")],
               {"FRAYGUARD_KIT_LIBERTY": str(kit.library(lib).liberty),
                "FRAYGUARD_AGED_LIBERTY": " ".join(str(path) for path in aged_libraries),
                "FRAYGUARD_NETLIST": str(netlist), "FRAYGUARD_TOP": TOP,
                "FRAYGUARD_SDC": str(CASES / f"{TOP}.sdc")}, folder)


def corner_reports(output):
    parts = re.split(r"^=== corner (\S+)\s*$", output, flags=re.MULTILINE)
    return dict(zip(parts[1::2], parts[2::2]))


def setup_checks(report, flop=FLOP):
    """Each setup path to a D pin of dfrtp_1: the capturing instance, the edge of D, the slews at
    D and at the capturing CLK (ns), and the library setup time (ns)."""
    checks = []
    for path in report.split("Startpoint:")[1:]:
        setup = [SETUP_LINE.match(line) for line in path.splitlines()]
        setup = [match for match in setup if match]
        if not setup:
            continue
        endpoint = re.search(r"^Endpoint: (\S+) \(rising edge-triggered flip-flop", path, re.MULTILINE)
        assert endpoint, f"no flop endpoint in a setup path:\n{path}"
        instance = endpoint.group(1)
        arrival, required = path.split("data arrival time", 1)
        data = [match for match in map(PIN_LINE.search, arrival.splitlines())
                if match and match["pin"] == f"{instance}/D"]
        clock = [match for match in map(PIN_LINE.search, required.splitlines())
                 if match and match["pin"] == f"{instance}/CLK"]
        assert len(data) == 1 and len(clock) == 1 and len(setup) == 1, f"unparsed setup path:\n{path}"
        assert data[0]["cell"] == flop and clock[0]["edge"] == "^", f"unexpected setup path:\n{path}"
        checks.append({"instance": instance, "edge": "rise" if data[0]["edge"] == "^" else "fall",
                       "d_slew": float(data[0]["slew"]), "clk_slew": float(clock[0]["slew"]),
                       "setup": -float(setup[0]["delay"])})
    return checks


def setup_table(library, flop, edge):
    cell = library.get_group("cell", flop)
    assert cell is not None, f"{flop} missing"
    groups = [timing for timing in cell.get_group("pin", "D").get_groups("timing")
              if kit.unquote(timing["timing_type"]) == "setup_rising"]
    assert len(groups) == 1, f"{flop} pin D has {len(groups)} setup_rising groups"
    group = groups[0].get_groups(f"{edge}_constraint")
    assert len(group) == 1, f"{flop} setup_rising has no {edge}_constraint"
    return group[0]


def table_value(library, flop, edge, clk_slew, d_slew):
    """index_1 is the related pin's (CLK) transition and index_2 the constrained pin's (D)."""
    group = setup_table(library, flop, edge)
    index_1 = [float(value) for value in group.get_array("index_1")[0]]
    index_2 = [float(value) for value in group.get_array("index_2")[0]]
    return refine.bilinear(index_1, index_2, group.get_array("values"), clk_slew, d_slew)


def check_against_tables(report, path, capsys, lib="hd", aged=True):
    flop = kit.library(lib).cell("dfrtp_1")
    written = liberty.parser.parse_liberty(path.read_text())
    shipped = kit.shipped(kit.library(lib), [flop])
    checks = setup_checks(report, flop)
    assert {check["edge"] for check in checks} == {"rise", "fall"}, f"setup paths found: {checks}"
    for check in checks:
        expected = table_value(written, flop, check["edge"], check["clk_slew"], check["d_slew"])
        fresh = table_value(shipped, flop, check["edge"], check["clk_slew"], check["d_slew"])
        with capsys.disabled():
            print(f"\n{path.stem} {check['instance']} D {check['edge']}: CLK {check['clk_slew']:.6f} ns, "
                  f"D {check['d_slew']:.6f} ns, setup {check['setup']:.6f} ns, written table {expected:.6f} ns, "
                  f"kit table {fresh:.6f} ns")
        assert check["setup"] == pytest.approx(expected, abs=TOLERANCE)
        if aged:
            assert abs(check["setup"] - fresh) > 10 * TOLERANCE


def test_setup_comes_from_the_aged_table(tmp_path, netlist, capsys):
    status, output = time_aged(tmp_path, netlist, [NBTI30_LIBRARY])
    assert status == 0, f"sta exit {status}:\n{output}"
    reports = corner_reports(output)
    assert list(reports) == [NBTI30], f"corners reported: {list(reports)}"
    check_against_tables(reports[NBTI30], NBTI30_LIBRARY, capsys)


def test_setup_comes_from_the_aged_table_in_hdll(tmp_path, capsys):
    netlist = mapped(tmp_path, "hdll")
    aged = ROOT / "liberty" / "hdll" / f"sky130_fd_sc_hdll__{NBTI30}.lib"
    status, output = time_aged(tmp_path, netlist, [aged], "hdll")
    assert status == 0, f"sta exit {status}:\n{output}"
    reports = corner_reports(output)
    assert list(reports) == [NBTI30], f"corners reported: {list(reports)}"
    check_against_tables(reports[NBTI30], aged, capsys, "hdll")


def test_one_corner_for_each_library(tmp_path, netlist, capsys):
    corners = CORNERS
    libraries = {corner: ROOT / "liberty" / "hd" / f"sky130_fd_sc_hd__{corner}.lib" for corner in corners}
    status, output = time_aged(tmp_path, netlist, list(libraries.values()))
    assert status == 0, f"sta exit {status}:\n{output}"
    reports = corner_reports(output)
    assert list(reports) == corners, f"corners reported: {list(reports)}"
    for corner, path in libraries.items():
        check_against_tables(reports[corner], path, capsys, aged=corner != CORNERS[0])


def test_a_library_that_leaves_the_flop_out_stops_the_recipe(tmp_path, netlist):
    fresh = altered_copy(tmp_path, ROOT / "liberty" / "hd" / f"sky130_fd_sc_hd__{CORNERS[0]}.lib",
                         without_cell("dfrtp_1"))
    status, output = time_aged(tmp_path, netlist, [fresh, NBTI30_LIBRARY])
    assert status != 0, output
    assert f"{FLOP} is missing from the aged library of corner {CORNERS[0]}" in stop_message(output)
    assert "=== corner" not in output


def recipe_output(folder, netlist, libraries, lines):
    """The recipe's procedures in a script of our own, with other checks after the link."""
    tool("sta")
    script = folder / "recipe.tcl"
    script.write_text("\n".join([
        f"source {USE / 'aged_corners.tcl'}",
        f"set aged {{{' '.join(str(path) for path in libraries)}}}",
        f"set corners [aged_corners::read_libraries {HD.liberty} $aged]",
        f"aged_corners::link_netlist {netlist} {TOP}",
        f"aged_corners::check_cells {HD.liberty} $aged",
        f"read_sdc {CASES / f'{TOP}.sdc'}"] + lines) + "\n")
    status, output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], {}, folder)
    assert status == 0, f"sta exit {status}:\n{output}"
    return output


def recipe_script(folder, netlist, libraries, lines):
    return corner_reports(recipe_output(folder, netlist, libraries, lines))


def flop_pin(path, pin):
    return liberty.parser.parse_liberty(path.read_text()).get_group("cell", FLOP).get_group("pin", pin)


def test_max_capacitance_check_takes_the_aged_limit(tmp_path, netlist):
    """0.1 pF on q lies between dfrtp_1's pbti10 limit on Q and its nbti30 limit."""
    libraries = [ROOT / "liberty" / "hd" / f"sky130_fd_sc_hd__{corner}.lib" for corner in (PBTI10, NBTI30)]
    limits = [float(flop_pin(path, "Q")["max_capacitance"]) for path in libraries]
    assert limits[1] < 0.1 < limits[0], f"dfrtp_1 Q limits {limits}"
    reports = recipe_script(tmp_path, netlist, libraries, [
        "set_load 0.1 [get_ports q]",
        "foreach corner $corners {",
        "    puts \"=== corner $corner\"",
        "    report_check_types -max_capacitance -violators -scenes $corner -digits 6",
        "}"])
    assert "VIOLATED" not in reports[PBTI10], reports[PBTI10]
    violation = re.search(rf"^(\S+)/Q\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \(VIOLATED\)", reports[NBTI30],
                          re.MULTILINE)
    assert violation, reports[NBTI30]
    assert float(violation[2]) == pytest.approx(limits[1], abs=1e-6)
    assert float(violation[3]) == pytest.approx(0.1, abs=1e-3)


def test_pulse_width_check_takes_the_value_of_the_corner(tmp_path, netlist, capsys):
    libraries = [ROOT / "liberty" / "hd" / f"sky130_fd_sc_hd__{corner}.lib" for corner in (PBTI10, NBTI30)]
    reports = recipe_script(tmp_path, netlist, libraries, [
        "foreach corner $corners {",
        "    puts \"=== corner $corner\"",
        "    report_check_types -min_pulse_width -verbose -scenes $corner -digits 6",
        "}"])
    for path, corner in zip(libraries, (PBTI10, NBTI30)):
        report = reports[corner]
        required = re.search(rf"^\s*({NUMBER})\s+required pulse width \((high|low)\)", report, re.MULTILINE)
        assert required, report
        table = [timing for timing in flop_pin(path, "CLK").get_groups("timing")
                 if kit.unquote(timing["timing_type"]) == "min_pulse_width"][0]
        group = table.get_groups("rise_constraint" if required[2] == "high" else "fall_constraint")[0]
        index = [float(value) for value in group.get_array("index_1")[0]]
        values = [float(value) for value in group.get_array("values")[0]]
        with capsys.disabled():
            print(f"\n{corner} CLK {required[2]} pulse required {float(required[1]):.6f} ns")
        # the SDC gives clk a 0.35 ns transition, and the clock reaches every CLK pin unbuffered
        assert float(required[1]) == pytest.approx(float(np.interp(0.35, index, values)), abs=1e-6)


# STOPS

def group_span(text, start):
    """Start of the line holding text[start] and the end of the line that closes its group."""
    closing = kit._group_end(text, start) - 1
    return text.rindex("\n", 0, start) + 1, text.index("\n", closing) + 1


def altered_copy(folder, source, change):
    text = source.read_text()
    altered = change(text)
    assert altered != text
    path = folder / source.name
    path.write_text(altered)
    return path


def without_cell(short):
    def change(text):
        start, end = group_span(text, text.index(f'cell ("{HD.cell(short)}")'))
        return text[:start] + text[end:]
    return change


def without_setup_fall(text):
    cell = text.index(f'cell ("{FLOP}")')
    setup = text.index('timing_type : "setup_rising"', cell)
    start, end = group_span(text, text.index("fall_constraint", setup))
    return text[:start] + text[end:]


def with_spare_pin(text):
    cell = text.index(f'cell ("{HD.cell("a21oi_2")}")')
    line = text.rindex("\n", 0, text.index('pin ("B1")', cell)) + 1
    spare = '        pin ("SPARE") {\n            direction : "input";\n            capacitance : 0.001;\n        }\n'
    return text[:line] + spare + text[line:]


def stop_message(output):
    match = re.search(r"^Error: .*?stopped after .*", output, re.MULTILINE | re.DOTALL)
    assert match, f"no stop in:\n{output}"
    return match.group(0)


@pytest.mark.parametrize("short", ["nand3_4", "a21oi_2"])
def test_stop_on_a_cell_missing_from_the_aged_library(tmp_path, netlist, short):
    aged = altered_copy(tmp_path, NBTI30_LIBRARY, without_cell(short))
    status, output = time_aged(tmp_path, netlist, [aged])
    assert status != 0, output
    message = stop_message(output)
    assert f"{HD.cell(short)} is missing from the aged library of corner {NBTI30}" in message
    assert "=== corner" not in output


def test_stop_on_a_cell_that_abc_takes_from_the_kit(tmp_path):
    netlist = map_design(tmp_path, dont_use=[])
    extra = netlist_cells(netlist) - {HD.cell(short) for short in kit.CELLS}
    assert extra, f"abc kept to the aged cells without steering: {sorted(netlist_cells(netlist))}"
    status, output = time_aged(tmp_path, netlist, [NBTI30_LIBRARY])
    assert status != 0, output
    message = stop_message(output)
    for cell in extra:
        assert f"{cell} is missing from the aged library of corner {NBTI30}" in message


@pytest.mark.parametrize("change, warning, second", [(without_setup_fall, "1111", False),
                                                     (with_spare_pin, "1110", False),
                                                     (without_setup_fall, "1111", True)])
def test_stop_on_an_unmatched_timing_group_or_port(tmp_path, netlist, change, warning, second):
    """Alone, the altered library meets the kit's cell in its kit read. Second to the complete pbti10
    library, it meets pbti10's cell, the linked one, in its own read."""
    aged = altered_copy(tmp_path, NBTI30_LIBRARY, change)
    libraries = [PBTI10_LIBRARY, aged] if second else [aged]
    status, output = time_aged(tmp_path, netlist, libraries)
    assert status != 0, output
    message = stop_message(output)
    step = f"reading {aged} into corner {NBTI30}" if second else f"reading the kit's library into corner {NBTI30}"
    assert message.startswith("Error: ") and f"stopped after {step}:" in message
    # the stop lists the lines that the capture caught
    caught = re.findall(r"^Warning \d+: .*$", message, re.MULTILINE)
    assert caught and all(line.startswith(f"Warning {warning}: ") for line in caught), \
        f"no warning {warning} in the stop:\n{message}"
    if warning == "1111":
        assert all(f"{FLOP} CLK -> D timing group setup not found" in line for line in caught)
    else:
        assert all(f"{HD.cell('a21oi_2')} port SPARE not found" in line for line in caught)
    assert "=== corner" not in output


def test_stop_on_a_kit_warning_for_a_cell_the_aged_library_does_not_hold(tmp_path, netlist):
    """The kit's read into pbti10 meets nbti30's xor2_1, the linked one, and the pbti10 copy has no
    xor2_1 to take its place."""
    cell = HD.cell("xor2_1")
    aged = altered_copy(tmp_path, PBTI10_LIBRARY, without_cell("xor2_1"))
    status, output = time_aged(tmp_path, netlist, [NBTI30_LIBRARY, aged])
    assert status != 0, output
    message = stop_message(output)
    assert f"stopped after reading the kit's library into corner {PBTI10}:" in message
    caught = re.findall(r"^Warning \d+: .*$", message, re.MULTILINE)
    assert caught and all(line.startswith("Warning 1111: ") and f"/{cell} " in line for line in caught), message
    assert "=== corner" not in output


def test_a_kit_warning_is_cleared_only_for_a_condition_of_a_held_cell(tmp_path, netlist):
    tool("sta")
    xor, a21oi = HD.cell("xor2_1"), HD.cell("a21oi_1")
    lines = {
        "condition": f"Warning 1111: cell {NBTI30_LIBRARY.stem}/{xor} A -> X timing group combinational not "
                     f"found in cell {HD.liberty.name.split('.')[0]}/{xor}.",
        "not held": f"Warning 1111: cell {HD.liberty.name.split('.')[0]}/{a21oi} A1 -> Y timing group "
                    f"combinational not found in cell {NBTI30_LIBRARY.stem}/{a21oi}.",
        "garbled": f"Warning 1111: cell {xor} A X timing group combinational missing",
    }
    script = tmp_path / "cleared.tcl"
    script.write_text("\n".join(
        [f"source {USE / 'aged_corners.tcl'}",
         f"aged_corners::read_libraries {HD.liberty} {{{NBTI30_LIBRARY}}}",
         f"set kit [lindex [aged_corners::libraries_of {HD.liberty}] end]",
         f"set aged [lindex [aged_corners::libraries_of {NBTI30_LIBRARY}] end]"]
        + [f"puts \"{name}: [aged_corners::cleared_by_aged_read {{{line}}} $kit $aged]\""
           for name, line in lines.items()]) + "\n")
    status, output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], {}, tmp_path)
    assert status == 0, output
    results = dict(re.findall(r"^(condition|not held|garbled): (\d)$", output, re.MULTILINE))
    assert results == {"condition": "1", "not held": "0", "garbled": "0"}, output


def ordered_run(folder, netlist, reads, aged_libraries):
    """OpenSTA reads the libraries as listed, (corner, file), then links and runs check_cells."""
    tool("sta")
    script = folder / "ordered.tcl"
    script.write_text("\n".join(
        [f"source {USE / 'aged_corners.tcl'}", f"define_corners {NBTI30} {PBTI10}"]
        + [f"read_liberty -corner {corner} {path}" for corner, path in reads]
        + [f"read_verilog {netlist}", f"link_design {TOP}",
           f"aged_corners::check_cells {HD.liberty} {{{' '.join(str(path) for path in aged_libraries)}}}",
           "puts checked"]) + "\n")
    return run(["sta", "-no_init", "-no_splash", "-exit", str(script)], {}, folder)


RECIPE_ORDER = [(NBTI30, NBTI30_LIBRARY), (NBTI30, HD.liberty), (NBTI30, NBTI30_LIBRARY),
                (PBTI10, HD.liberty), (PBTI10, PBTI10_LIBRARY)]
WRONG_ORDERS = {
    # each corner's library read into the other corner
    "wrong corner": ([(NBTI30, NBTI30_LIBRARY), (NBTI30, HD.liberty), (NBTI30, PBTI10_LIBRARY),
                      (PBTI10, HD.liberty), (PBTI10, NBTI30_LIBRARY)],
                     {NBTI30: PBTI10_LIBRARY, PBTI10: NBTI30_LIBRARY}),
    "kit after the aged library": ([(NBTI30, NBTI30_LIBRARY), (NBTI30, HD.liberty), (NBTI30, NBTI30_LIBRARY),
                                    (PBTI10, PBTI10_LIBRARY), (PBTI10, HD.liberty)],
                                   {PBTI10: HD.liberty}),
    "first aged library not read again": ([(NBTI30, NBTI30_LIBRARY), (NBTI30, HD.liberty),
                                           (PBTI10, HD.liberty), (PBTI10, PBTI10_LIBRARY)],
                                          {NBTI30: HD.liberty}),
}


def test_the_recipe_order_passes_the_cell_check(tmp_path, netlist):
    status, output = ordered_run(tmp_path, netlist, RECIPE_ORDER, [NBTI30_LIBRARY, PBTI10_LIBRARY])
    assert status == 0 and "checked" in output.splitlines(), output


@pytest.mark.parametrize("order", list(WRONG_ORDERS))
def test_stop_on_an_instance_timed_with_the_wrong_library(tmp_path, netlist, order):
    """Every read is warned of or let through, and only the cell check sees which library times each
    cell. After the kit, xor2_1's conditioned arcs keep the aged tables, and its pins give it away."""
    reads, timed = WRONG_ORDERS[order]
    status, output = ordered_run(tmp_path, netlist, reads, [NBTI30_LIBRARY, PBTI10_LIBRARY])
    assert status != 0, output
    message = stop_message(output)
    wanted = {NBTI30: NBTI30_LIBRARY, PBTI10: PBTI10_LIBRARY}
    for corner, library in timed.items():
        for cell in MAPPED:
            assert (f"OpenSTA times {HD.cell(cell)} at corner {corner} with the library read from {library} "
                    f"rather than from {wanted[corner]}") in message, message
    assert len(re.findall(r"^OpenSTA times ", message, re.MULTILINE)) == len(MAPPED) * len(timed), message
    assert "checked" not in output.splitlines()


def test_stop_on_the_kit_read_first(tmp_path, netlist):
    status, output = ordered_run(tmp_path, netlist, [(NBTI30, HD.liberty), (NBTI30, NBTI30_LIBRARY),
                                                     (PBTI10, HD.liberty), (PBTI10, PBTI10_LIBRARY)],
                                 [NBTI30_LIBRARY, PBTI10_LIBRARY])
    assert status != 0, output
    message = stop_message(output)
    for cell in MAPPED:
        assert f"instances of {HD.cell(cell)} link to {HD.liberty} rather than to {NBTI30_LIBRARY}" in message
    # linked to the kit, the non-unate arcs find no aged partner and keep the kit's tables
    for cell in ("xor2_1", "mux2_1"):
        for corner, library in ((NBTI30, NBTI30_LIBRARY), (PBTI10, PBTI10_LIBRARY)):
            assert (f"OpenSTA times {HD.cell(cell)} at corner {corner} with the library read from {HD.liberty} "
                    f"rather than from {library}") in message
    assert "checked" not in output.splitlines()


def test_stop_on_an_aged_library_that_was_not_read(tmp_path, netlist):
    status, output = ordered_run(tmp_path, netlist, RECIPE_ORDER[:3] + [(PBTI10, HD.liberty)],
                                 [NBTI30_LIBRARY, PBTI10_LIBRARY])
    assert status != 0, output
    assert f"no library read from {PBTI10_LIBRARY}" in output
    assert "checked" not in output.splitlines()


# NON-UNATE ARCS

def arc_value(library, cell, pin, related, sense, table, slew, load):
    timing = [timing for timing in library.get_group("cell", cell).get_group("pin", pin).get_groups("timing")
              if kit.unquote(timing["related_pin"]) == related
              and (sense is None or kit.unquote(timing["timing_sense"]) == sense)]
    assert len(timing) == 1, f"{cell} {related} to {pin} ({sense}) has {len(timing)} timing groups"
    group = timing[0].get_groups(table)[0]
    index_1 = [float(value) for value in group.get_array("index_1")[0]]
    index_2 = [float(value) for value in group.get_array("index_2")[0]]
    return refine.bilinear(index_1, index_2, group.get_array("values"), slew, load)


ARC = re.compile(r"^(?P<related>\w+) (?P<from_edge>[\^v]) -> (?P<pin>\w+) (?P<to_edge>[\^v])$(?P<body>.*?)"
                 r"^Delay = (?P<delay>\S+)$", re.MULTILINE | re.DOTALL)


def dcalc_arcs(report):
    """Each arc of a report_dcalc: sense, pins and edges, input slew, load and delay."""
    arcs = []
    for part in re.split(r"^Arc sense: ", report, flags=re.MULTILINE)[1:]:
        sense = part.split(None, 1)[0]
        for arc in ARC.finditer(part):
            arcs.append({"sense": sense, "related": arc["related"], "from_edge": arc["from_edge"],
                         "pin": arc["pin"], "to_edge": arc["to_edge"], "delay": float(arc["delay"]),
                         "slew": float(re.search(r"input_net_transition = (\S+)", arc["body"])[1]),
                         "load": float(re.search(r"total_output_net_capacitance = (\S+)", arc["body"])[1])})
    return arcs


NON_UNATE = {"xor2_1": ("X", ["A", "B"]), "mux2_1": ("X", ["S"])}


def test_non_unate_arcs_take_the_aged_tables(tmp_path, netlist, capsys):
    """pbti10 is read first and links the design, so nbti30 shows the pairing of two of our libraries.
    Every sense of xor2_1 A and B and mux2_1 S against the corner's table at the reported slew and
    load, and the path from a through xor2_1 A against its arc."""
    corners = [PBTI10, NBTI30]
    libraries = {PBTI10: PBTI10_LIBRARY, NBTI30: NBTI30_LIBRARY}
    lines = ["foreach corner $corners {"]
    for short, (pin, related_pins) in NON_UNATE.items():
        lines += [f'    set gate [get_full_name [get_cells -filter "ref_name == {HD.cell(short)}"]]']
        for related in related_pins:
            lines += [f'    puts "=== part $corner {short} {related}"',
                      f"    report_dcalc -from [get_pins $gate/{related}] -to [get_pins $gate/{pin}] -scene $corner "
                      "-digits 6"]
    lines += [f'    set gate [get_full_name [get_cells -filter "ref_name == {HD.cell("xor2_1")}"]]',
              '    puts "=== part $corner path"',
              "    report_checks -through [get_pins $gate/A] -scenes $corner -path_delay max "
              "-fields {slew cap input_pin} -digits 6",
              "}"]
    output = recipe_output(tmp_path, netlist, [libraries[corner] for corner in corners], lines)
    parts = dict(re.findall(r"^=== part (\S+(?: \S+)+)\s*$(.*?)(?=^=== part |\Z)", output, re.MULTILINE | re.DOTALL))
    shipped = kit.shipped(HD, [HD.cell(short) for short in NON_UNATE])
    for corner in corners:
        written = liberty.parser.parse_liberty(libraries[corner].read_text())
        xor_arcs = []
        for short, (pin, related_pins) in NON_UNATE.items():
            cell = HD.cell(short)
            for related in related_pins:
                arcs = dcalc_arcs(parts[f"{corner} {short} {related}"])
                assert sorted((arc["sense"], arc["from_edge"], arc["to_edge"]) for arc in arcs) == [
                    ("negative_unate", "^", "v"), ("negative_unate", "v", "^"),
                    ("positive_unate", "^", "^"), ("positive_unate", "v", "v")], parts[f"{corner} {short} {related}"]
                for arc in arcs:
                    table = "cell_rise" if arc["to_edge"] == "^" else "cell_fall"
                    expected = arc_value(written, cell, pin, related, arc["sense"], table, arc["slew"], arc["load"])
                    fresh = arc_value(shipped, cell, pin, related, arc["sense"], table, arc["slew"], arc["load"])
                    with capsys.disabled():
                        print(f"\n{corner} {short} {related} {arc['from_edge']} -> {pin} {arc['to_edge']} "
                              f"({arc['sense']}) at {arc['slew']:.6f} ns and {arc['load']:.6f} pF: "
                              f"{arc['delay']:.6f} ns, aged table {expected:.6f} ns, kit table {fresh:.6f} ns")
                    assert arc["delay"] == pytest.approx(expected, abs=TOLERANCE)
                    assert abs(arc["delay"] - fresh) > 10 * TOLERANCE
                    if short == "xor2_1" and related == "A":
                        xor_arcs.append(arc)

        # the path through xor2_1 A takes the arc of its edges
        path = parts[f"{corner} path"]
        stages = [match for match in map(PIN_LINE.search, path.split("data arrival time", 1)[0].splitlines())
                  if match and match["cell"] == HD.cell("xor2_1")]
        assert [stage["pin"].rsplit("/", 1)[1] for stage in stages] == ["A", "X"], path
        taken = [arc for arc in xor_arcs
                 if arc["from_edge"] == stages[0]["edge"] and arc["to_edge"] == stages[1]["edge"]]
        assert len(taken) == 1, path
        assert float(stages[1]["delay"]) == pytest.approx(taken[0]["delay"], abs=TOLERANCE)


# WHY THE RECIPE STOPS

def plain_run(folder, netlist, libraries, reports):
    """OpenSTA on the netlist with the libraries read in the order given, without the recipe."""
    tool("sta")
    corner = NBTI30
    lines = [f"define_corners {corner}"]
    lines += [f"read_liberty -corner {corner} {path}" for path in libraries]
    lines += [f"read_verilog {netlist}", f"link_design {TOP}", f"read_sdc {CASES / f'{TOP}.sdc'}"]
    script = folder / "plain.tcl"
    script.write_text("\n".join(lines + reports) + "\n")
    status, output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], {}, folder)
    assert status == 0, f"sta exit {status}:\n{output}"
    return output


def warnings_of(output, ids=("1110", "1111")):
    return [line for line in output.splitlines() if re.match(rf"^Warning ({'|'.join(ids)}):", line)]


def delay_value(library, cell, related, table, slew, load):
    return arc_value(library, cell, "Y", related, None, table, slew, load)


def test_a_missing_cell_is_timed_fresh_without_a_warning(tmp_path, netlist, capsys):
    """The recipe's order of reads without its checks. nand3_4 links to the kit's cell, which the
    copy cannot replace."""
    cell = HD.cell("nand3_4")
    aged = altered_copy(tmp_path, NBTI30_LIBRARY, without_cell("nand3_4"))
    output = plain_run(tmp_path, netlist, [aged, HD.liberty, aged], [
        f'set gate [get_full_name [get_cells -filter "ref_name == {cell}"]]',
        "report_dcalc -from [get_pins $gate/A] -to [get_pins $gate/Y] -digits 6"])
    assert [line for line in output.splitlines() if cell in line and line.startswith("Warning")] == [], output
    block = re.search(r"^A v -> Y \^$(?P<body>.*?)^Delay = (?P<delay>\S+)$", output, re.MULTILINE | re.DOTALL)
    assert block, f"no A falling to Y rising arc in:\n{output}"
    slew = float(re.search(r"input_net_transition = (\S+)", block["body"])[1])
    load = float(re.search(r"total_output_net_capacitance = (\S+)", block["body"])[1])
    delay = float(block["delay"])

    fresh = delay_value(kit.shipped(HD, [cell]), cell, "A", "cell_rise", slew, load)
    aged_value = delay_value(liberty.parser.parse_liberty(NBTI30_LIBRARY.read_text()), cell, "A", "cell_rise",
                             slew, load)
    with capsys.disabled():
        print(f"\nnand3_4 A fall to Y rise at {slew:.6f} ns and {load:.6f} pF, {NBTI30} without nand3_4: "
              f"{delay:.6f} ns, kit table {fresh:.6f} ns, aged table {aged_value:.6f} ns")
    assert delay == pytest.approx(fresh, abs=TOLERANCE)
    assert abs(aged_value - delay) > 10 * TOLERANCE


def test_an_unmatched_setup_group_takes_the_kit_setup(tmp_path, netlist, capsys):
    aged = altered_copy(tmp_path, NBTI30_LIBRARY, without_setup_fall)
    output = plain_run(tmp_path, netlist, [HD.liberty, aged], [
        "report_checks -path_delay max -group_path_count 100 -fields {slew cap} -format full_clock_expanded "
        "-digits 6"])
    assert warnings_of(output) and all(line.startswith("Warning 1111:") for line in warnings_of(output)), output
    shipped = kit.shipped(HD, [FLOP])
    checks = setup_checks(output)
    assert {check["edge"] for check in checks} == {"rise", "fall"}, f"setup paths found: {checks}"
    for check in checks:
        fresh = table_value(shipped, FLOP, check["edge"], check["clk_slew"], check["d_slew"])
        with capsys.disabled():
            print(f"\n{NBTI30} without the setup fall table, {check['instance']} D {check['edge']}: "
                  f"setup {check['setup']:.6f} ns, kit table {fresh:.6f} ns")
        assert check["setup"] == pytest.approx(fresh, abs=TOLERANCE)


def test_an_aged_library_alone_loses_the_falling_setup_quietly(tmp_path, netlist):
    aged = altered_copy(tmp_path, NBTI30_LIBRARY, without_setup_fall)
    output = plain_run(tmp_path, netlist, [aged], [
        "puts \"=== fall\"",
        "report_checks -path_delay max -fall_to [get_pins */D] -group_path_count 100 -digits 6",
        "puts \"=== rise\"",
        "report_checks -path_delay max -rise_to [get_pins */D] -group_path_count 100 -digits 6"])
    assert not [line for line in output.splitlines() if line.startswith(("Warning", "Error"))], output
    falling, rising = output.split("=== fall", 1)[1].split("=== rise", 1)
    assert falling.strip() == "No paths found.", falling
    assert rising.count("library setup time") == 4, rising


def test_in_the_recipe_order_only_the_kit_read_shows_a_lost_setup_group(tmp_path, netlist):
    """The copy links the design and pairs with itself, so the falling setup is gone without a word
    from its own reads. Only the kit's read between them warns, which is why the recipe clears a 1111
    of the kit's read for a difference of condition alone."""
    aged = altered_copy(tmp_path, NBTI30_LIBRARY, without_setup_fall)
    output = plain_run(tmp_path, netlist, [aged, HD.liberty, aged], [
        "puts \"=== fall\"",
        "report_checks -path_delay max -fall_to [get_pins */D] -group_path_count 100 -digits 6",
        "puts \"=== rise\"",
        "report_checks -path_delay max -rise_to [get_pins */D] -group_path_count 100 -digits 6"])
    flop_lines = [line for line in warnings_of(output) if f"/{FLOP} " in line]
    assert flop_lines and all(f"{FLOP} CLK -> D timing group setup not found" in line for line in flop_lines), output
    falling, rising = output.split("=== fall", 1)[1].split("=== rise", 1)
    assert falling.strip() == "No paths found.", falling
    assert rising.count("library setup time") == 4, rising
