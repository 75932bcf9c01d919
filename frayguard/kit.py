import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

import liberty.parser

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

CELLS = ["a21oi_2", "mux2_1", "xor2_1", "nand3_4", "ebufn_2", "dfrtp_1"]
BUILT_CELLS = ["a21oi_2", "mux2_1", "xor2_1", "nand3_4", "ebufn_2", "dfrtp_1"]


@dataclass(frozen=True)
class Library:
    name: str          # hd or hdll
    prefix: str        # sky130_fd_sc_hd
    gds: Path
    schematic: Path    # kit netlist that gives the port order
    lef: Path
    liberty: Path      # shipped tt library

    def cell(self, short):
        return f"{self.prefix}__{short}"

    def short(self, cell):
        return cell.split("__", 1)[1]


LIBRARIES = {
    "hd": Library(
        "hd", "sky130_fd_sc_hd",
        PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
        PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
    "hdll": Library(
        "hdll", "sky130_fd_sc_hdll",
        PDK_ROOT / "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds",
        PDK_ROOT / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
        PDK_ROOT / "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
        PDK_ROOT / "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"),
}

MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
MODEL_FETS = PDK_ROOT / "sky130A/libs.tech/combined/continuous/models_fet.spice"
SPECIAL_NFET = PDK_ROOT / "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


def library(name):
    if name not in LIBRARIES:
        raise KeyError(f"unknown library '{name}' (known: {', '.join(LIBRARIES)})")
    return LIBRARIES[name]


def read_text(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"kit file missing: {path}")
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as handle:
            return handle.read()
    return path.read_text()


# SCHEMATIC PORT ORDER

def schematic_ports(lib, cell):
    """Ports of a cell in the order of the kit's schematic netlist."""
    pattern = re.compile(r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    match = pattern.search(read_text(lib.schematic))
    if not match:
        raise KeyError(f"{cell} is not in {lib.schematic}")
    return [word for word in match.group(1).split() if "=" not in word]


# LEF SIZE

def cell_area(lib, cell):
    text = read_text(lib.lef)
    block = re.search(r"^MACRO " + re.escape(cell) + r"\s*$(.*?)^END " + re.escape(cell), text, re.MULTILINE | re.DOTALL)
    if not block:
        raise KeyError(f"{cell} is not in {lib.lef}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", block.group(1))
    return round(float(size.group(1)) * float(size.group(2)), 6)


# SHIPPED LIBERTY

def _group_end(text, start):
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    raise ValueError("unbalanced braces in Liberty text")


_shipped_cache = {}


def shipped(lib, cells=None):
    """Parse the shipped tt header and the named cells only (the whole file takes seconds)."""
    cells = tuple(sorted(cells or [lib.cell(short) for short in CELLS]))
    key = (lib.name, cells)
    if key in _shipped_cache:
        return _shipped_cache[key]
    text = read_text(lib.liberty)
    first_cell = text.index("\n    cell (")
    parts = [text[:first_cell]]
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise KeyError(f"{cell} is not in {lib.liberty}")
        parts.append(text[start:_group_end(text, start)])
    parsed = liberty.parser.parse_liberty("\n".join(parts) + "\n}\n")
    _shipped_cache[key] = parsed
    return parsed


def unquote(value):
    if value is None:
        return None
    text = str(value)
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return text[1:-1]
    return text


def header(lib):
    """Units, thresholds and derate of the shipped tt header, as numbers and strings."""
    group = shipped(lib, [lib.cell("a21oi_2")])
    names = ["slew_derate_from_library", "input_threshold_pct_rise", "input_threshold_pct_fall",
             "output_threshold_pct_rise", "output_threshold_pct_fall",
             "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"]
    values = {}
    for name in names:
        value = group.get_attribute(name)
        if value is None:
            raise KeyError(f"{name} missing from the header of {lib.liberty}")
        values[name] = float(value)
    for name in ["time_unit", "voltage_unit", "leakage_power_unit", "current_unit"]:
        values[name] = unquote(group.get_attribute(name))
    return values
