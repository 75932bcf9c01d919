import json

import liberty.parser

from . import corners, kit, liberty_writer
from .cells import TIMING_TABLES

COMMITTED = kit.ROOT / "liberty"
BUILT = kit.BUILD / "lib"
GENERATOR = "committed Liberty"


def library_name(lib_name, corner):
    return f"{kit.library(lib_name).prefix}__{corner}"


def committed_path(lib_name, corner):
    return COMMITTED / lib_name / f"{library_name(lib_name, corner)}.lib"


def built_path(lib_name, corner):
    return BUILT / lib_name / f"{library_name(lib_name, corner)}.lib"


def table_path(lib_name, corner, cell_name):
    return kit.BUILD / "tables" / lib_name / corner / f"{cell_name}.json"


def _array(group, name):
    return [[float(value) for value in row] for row in group.get_array(name)]


def read_cell(group, level, lib_name):
    """A cell of one of our own Liberty files, back in the form of a table file."""
    name = kit.unquote(group.args[0])
    inputs, outputs, arcs = {}, {}, []
    powers = {}
    for pin in group.get_groups("pin"):
        pin_name = kit.unquote(pin.args[0])
        direction = kit.unquote(pin["direction"])
        if direction == "input":
            inputs[pin_name] = {"rise_capacitance": float(pin["rise_capacitance"]),
                                "fall_capacitance": float(pin["fall_capacitance"])}
            continue
        outputs[pin_name] = {"function": kit.unquote(pin["function"])}
        for power in pin.get_groups("internal_power"):
            key = (kit.unquote(power["related_pin"]), kit.unquote(power.get("when")))
            powers[(pin_name,) + key] = power
        for timing in pin.get_groups("timing"):
            related = kit.unquote(timing["related_pin"])
            when = kit.unquote(timing.get("when"))
            power = powers.get((pin_name, related, when))
            if power is None:
                raise ValueError(f"{name}: arc {related}->{pin_name} has no internal_power group")
            first = timing.get_groups("cell_rise")[0]
            tables = {table: _array(timing.get_groups(table)[0], "values") for table in TIMING_TABLES}
            for table in ("rise_power", "fall_power"):
                tables[table] = _array(power.get_groups(table)[0], "values")
            arcs.append({"output": pin_name, "related_pin": related,
                         "timing_type": kit.unquote(timing["timing_type"]),
                         "timing_sense": kit.unquote(timing["timing_sense"]), "when": when,
                         "index_1": [float(value) for value in first.get_array("index_1")[0]],
                         "index_2": [float(value) for value in first.get_array("index_2")[0]],
                         "tables": tables})
    leakage = [{"when": kit.unquote(item["when"]), "value": float(item["value"])}
               for item in group.get_groups("leakage_power")]
    return {"generator": GENERATOR, "lib": lib_name, "cell": name, "corner": level.name,
            "vdd": level.vdd, "params": level.params(), "area": float(group["area"]),
            "inputs": inputs, "outputs": outputs, "leakage": leakage,
            "cell_leakage_power": float(group["cell_leakage_power"]), "arcs": arcs}


def read_committed(lib_name, level):
    path = committed_path(lib_name, level.name)
    if not path.exists():
        return {}
    library = liberty.parser.parse_liberty(path.read_text())
    return {kit.unquote(group.args[0]): read_cell(group, level, lib_name) for group in library.get_groups("cell")}


def assemble(lib_name, cell_names, log=print):
    """One library per corner from fresh tables where the sample has them, else from the committed cells."""
    written = []
    for level in corners.fixed(lib_name):
        committed = None
        cell_tables, sources = [], []
        for cell_name in cell_names:
            fresh = table_path(lib_name, level.name, cell_name)
            if fresh.exists():
                cell_tables.append(json.loads(fresh.read_text()))
                sources.append("fresh")
                continue
            if committed is None:
                committed = read_committed(lib_name, level)
            if cell_name not in committed:
                raise FileNotFoundError(f"{cell_name} at {level.name}: no fresh tables and none committed "
                                        f"in {committed_path(lib_name, level.name)}")
            cell_tables.append(committed[cell_name])
            sources.append("committed")
        path = liberty_writer.write_library(lib_name, level, cell_tables, built_path(lib_name, level.name))
        log(f"  {path.relative_to(kit.ROOT)}: " + ", ".join(
            f"{name.split('__')[1]} {source}" for name, source in zip(cell_names, sources)))
        written.append(path)
    return written
