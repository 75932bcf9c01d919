import hashlib
import json
import re

import liberty.parser

from . import cells, corners, kit, liberty_writer, netlists, pending, spice

COMMITTED = kit.ROOT / "liberty"
BUILT = kit.BUILD / "lib"
GENERATOR = "committed Liberty"
SOURCES = re.compile(r"^/\* Cell tables by (.+), header settings and templates from ", re.MULTILINE)


def library_name(lib_name, corner):
    return f"{kit.library(lib_name).prefix}__{corner}"


def committed_path(lib_name, corner):
    return COMMITTED / lib_name / f"{library_name(lib_name, corner)}.lib"


def built_path(lib_name, corner):
    return BUILT / lib_name / f"{library_name(lib_name, corner)}.lib"


def table_path(lib_name, corner, cell_name):
    return kit.BUILD / "tables" / lib_name / corner / f"{cell_name}.json"


CODE = kit.ROOT / "frayguard"


def tables_key(cell):
    """Digest of what makes a cell's tables: the simulator, the code and its decks, the models, the
    cell's netlist and the grid of every arc that is characterised."""
    digest = hashlib.sha256(spice.simulator().encode())
    for path in sorted(CODE.glob("*.py")) + sorted((CODE / "decks").glob("*.sp")):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    for path in (netlists.AGED_MODELS, netlists.netlist_path(cell.lib, cell.name)):
        if not path.exists():
            raise FileNotFoundError(f"{path} missing: run python -m frayguard netlists")
        digest.update(path.read_bytes())
    # the model library and every file it reaches, as the run cache reads them
    for path in spice.included_files(f'.lib "{kit.MODELS}" tt\n', kit.ROOT):
        digest.update(spice.file_digest(path))
    digest.update(json.dumps([(arc.key, arc.index_1, arc.index_2) for arc in cell.arcs]).encode())
    if cell.constraints:
        from .flow import load_constraint_grids

        digest.update(json.dumps([(item.key, item.index_1, item.index_2) for item in cell.constraints]).encode())
        # the refined axes and the values that the run's own points join
        digest.update(json.dumps(load_constraint_grids(cell.lib, cell), sort_keys=True).encode())
    return digest.hexdigest()


def read_characterised(path, key):
    """A table file of this run's code, netlist, grid and deck; any other stops the build."""
    try:
        document = json.loads(path.read_text())
    except ValueError as error:
        raise liberty_writer.TableError(f"{path}: not a table file ({error})") from None
    if not isinstance(document, dict) or document.get("key") != key:
        raise liberty_writer.TableError(
            f"{path}: made by another simulator or version of the code, netlist, grid or deck than this run's; "
            "characterise the cell again or remove the file")
    return document


def _array(group, name):
    return [[float(value) for value in row] for row in group.get_array(name)]


def _input_power(group):
    power = {}
    for name in cells.POWER_TABLES:
        found = group.get_groups(name)
        if found:
            power.setdefault("index_1", _array(found[0], "index_1")[0])
            power[name] = _array(found[0], "values")[0]
    return power


def _constraint(pin_name, timing):
    names = [name for name in cells.CONSTRAINT_TABLES if timing.get_groups(name)]
    first = timing.get_groups(names[0])[0]
    flat = not first.get_attributes("index_2")
    tables = {}
    for name in names:
        rows = _array(timing.get_groups(name)[0], "values")
        tables[name] = rows[0] if flat else rows
    return {"pin": pin_name, "related_pin": kit.unquote(timing["related_pin"]),
            "timing_type": kit.unquote(timing["timing_type"]),
            "index_1": _array(first, "index_1")[0], "index_2": None if flat else _array(first, "index_2")[0],
            "tables": tables}


def _flop(group):
    return {"variables": [kit.unquote(name) for name in group.args], "clocked_on": kit.unquote(group["clocked_on"]),
            "next_state": kit.unquote(group["next_state"]), "clear": kit.unquote(group.get("clear"))}


def read_cell(group, level, lib_name):
    """A cell of one of our own Liberty files, back in the form of a table file."""
    name = kit.unquote(group.args[0])
    kit_arcs = cells.load_cell(lib_name, kit.library(lib_name).short(name)).arcs
    power_whens = {arc.key: arc.power_when for arc in kit_arcs}
    # each sense of a non-unate arc is written with the when of its side states, and keyed by the kit's
    kit_whens = {(arc.related, arc.output, arc.timing_type, arc.timing_sense, arc.power_when): arc.when
                 for arc in kit_arcs if arc.power_when != arc.when}
    inputs, outputs, arcs, constraints = {}, {}, [], []
    powers = {}
    for pin in group.get_groups("pin"):
        pin_name = kit.unquote(pin.args[0])
        direction = kit.unquote(pin["direction"])
        if direction == "input":
            inputs[pin_name] = {"rise_capacitance": float(pin["rise_capacitance"]),
                                "fall_capacitance": float(pin["fall_capacitance"])}
            found = pin.get_groups("internal_power")
            if found:
                inputs[pin_name]["internal_power"] = _input_power(found[0])
            constraints += [_constraint(pin_name, timing) for timing in pin.get_groups("timing")]
            continue
        outputs[pin_name] = {"function": kit.unquote(pin["function"])}
        if pin["three_state"] is not None:
            outputs[pin_name].update({"three_state": kit.unquote(pin["three_state"]),
                                      "rise_capacitance": float(pin["rise_capacitance"]),
                                      "fall_capacitance": float(pin["fall_capacitance"])})
        for power in pin.get_groups("internal_power"):
            key = (kit.unquote(power["related_pin"]), kit.unquote(power.get("when")))
            powers[(pin_name,) + key] = power
        for timing in pin.get_groups("timing"):
            related = kit.unquote(timing["related_pin"])
            when = kit.unquote(timing.get("when"))
            timing_type = kit.unquote(timing["timing_type"])
            sense = kit.unquote(timing["timing_sense"])
            when = kit_whens.get((related, pin_name, timing_type, sense, when), when)
            key = cells.arc_key(related, pin_name, timing_type, sense, when)
            timing_names, power_names = cells.arc_tables(timing_type, sense)
            first = timing.get_groups(timing_names[0])[0]
            tables = {table: _array(timing.get_groups(table)[0], "values") for table in timing_names}
            if power_names:
                power = powers.get((pin_name, related, power_whens.get(key, when)))
                if power is None:
                    raise ValueError(f"{name}: arc {related}->{pin_name} has no internal_power group")
                for table in power_names:
                    tables[table] = _array(power.get_groups(table)[0], "values")
            arc = {"output": pin_name, "related_pin": related, "timing_type": timing_type,
                   "timing_sense": sense, "when": when,
                   "index_1": [float(value) for value in first.get_array("index_1")[0]],
                   "index_2": [float(value) for value in first.get_array("index_2")[0]],
                   "tables": tables}
            if power_whens.get(key, when) != when:
                arc["power_when"] = power_whens[key]
            arcs.append(arc)
    leakage = [{"when": kit.unquote(item["when"]), "value": float(item["value"])}
               for item in group.get_groups("leakage_power")]
    tables = {"generator": GENERATOR, "lib": lib_name, "cell": name, "corner": level.name,
              "vdd": level.vdd, "params": level.params(), "area": float(group["area"]),
              "inputs": inputs, "outputs": outputs, "leakage": leakage,
              "cell_leakage_power": float(group["cell_leakage_power"]), "arcs": arcs}
    flops = group.get_groups("ff")
    if flops:
        tables["flop"] = _flop(flops[0])
    if flops or constraints:
        tables["constraints"] = constraints
    return tables


def read_committed(lib_name, level):
    path = committed_path(lib_name, level.name)
    if not path.exists():
        return {}
    text = path.read_text()
    # the library's own sources stay named, so writing it again from its cells gives the same text
    sources = SOURCES.search(text)
    if sources is None:
        raise liberty_writer.TableError(f"{path}: no line naming the sources of its cell tables")
    library = liberty.parser.parse_liberty(text)
    return {kit.unquote(group.args[0]): read_cell(group, level, lib_name) | {"generator": sources.group(1)}
            for group in library.get_groups("cell")}


class MissingArc(ValueError):
    pass


def check_arcs(lib_name, tables):
    """Every arc of the kit's cell is in the tables; a cell is left out whole, never one of its arcs."""
    short = kit.library(lib_name).short(tables["cell"])
    written = {cells.arc_key(arc["related_pin"], arc["output"], arc["timing_type"], arc["timing_sense"], arc["when"])
               for arc in tables["arcs"]}
    missing = [arc.key for arc in cells.load_cell(lib_name, short).arcs if arc.key not in written]
    if missing:
        raise MissingArc(f"{tables['cell']} at {tables['corner']}: arc {missing[0]} is missing from its tables")


def assemble(lib_name, cell_names, log=print):
    """One library per corner from this run's tables where the sample has them, else from the committed cells."""
    from . import flow

    grids = flow.load_grids(lib_name)
    keys = {}
    written = []
    refined = flow.load_constraint_document(lib_name)
    misses = {cell_name: flow.missed_corners(cell_name, grids, lib_name, refined.get(cell_name))
              for cell_name in cell_names}
    for level in corners.fixed(lib_name):
        committed = None
        cell_tables, sources = [], []
        for cell_name in cell_names:
            if level.name in misses[cell_name]:
                pending.check_left_out(lib_name, cell_name, level.name, misses[cell_name][level.name])
                sources.append("left out")
                continue
            fresh = table_path(lib_name, level.name, cell_name)
            if fresh.exists():
                if cell_name not in keys:
                    keys[cell_name] = tables_key(flow.load(lib_name, kit.library(lib_name).short(cell_name), grids))
                cell_tables.append(read_characterised(fresh, keys[cell_name]))
                sources.append("characterised")
                continue
            if committed is None:
                committed = read_committed(lib_name, level)
            if cell_name not in committed:
                raise FileNotFoundError(f"{cell_name} at {level.name}: no fresh tables and none committed "
                                        f"in {committed_path(lib_name, level.name)}")
            cell_tables.append(committed[cell_name])
            sources.append("committed")
        for tables in cell_tables:
            check_arcs(lib_name, tables)
        path = liberty_writer.write_library(lib_name, level, cell_tables, built_path(lib_name, level.name))
        log(f"  {path.relative_to(kit.ROOT) if path.is_relative_to(kit.ROOT) else path}: " + ", ".join(
            f"{name.split('__')[1]} {source}" for name, source in zip(cell_names, sources)))
        written.append(path)
    return written
