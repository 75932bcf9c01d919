import json
import math
from contextlib import contextmanager
from pathlib import Path

from . import corners, kit
from .cells import CONSTRAINT_TABLES, CONSTRAINT_TYPES, POWER_TABLES, SEQUENTIAL_TYPES, allowed_states, arc_tables
from .logic import Expression, when_string

GENERATOR = "python -m frayguard liberty"
DRIVER_MODEL = "ramp"

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
INPUT_POWER_VARIABLES = ("input_transition_time",)
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
PULSE_VARIABLES = ("related_pin_transition",)

# kind and name pattern of the templates we add, in the kit's naming
TEMPLATE_NAMES = {
    DELAY_VARIABLES: ("lu_table_template", "del_1_{}_{}"),
    POWER_VARIABLES: ("power_lut_template", "power_outputs_{}_{}"),
    INPUT_POWER_VARIABLES: ("power_lut_template", "power_inputs_{}"),
    CONSTRAINT_VARIABLES: ("lu_table_template", "vio_{}_{}_1"),
    PULSE_VARIABLES: ("lu_table_template", "constraint_{}_0_1"),
}

TOP_KEYS = ("generator", "lib", "cell", "corner", "vdd", "params", "area", "inputs", "outputs",
            "leakage", "cell_leakage_power", "arcs")
ARC_KEYS = ("output", "related_pin", "timing_type", "timing_sense", "when", "index_1", "index_2", "tables")
CONSTRAINT_KEYS = ("pin", "related_pin", "timing_type", "index_1", "index_2", "tables")
FLOP_KEYS = ("variables", "clocked_on", "next_state", "clear")

UNITS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
CORNER_DEFAULTS = ("default_operating_conditions", "default_wire_load", "default_wire_load_mode")


class TableError(ValueError):
    pass


# TABLE FILES

def read_tables(path):
    path = Path(path)
    tables = json.loads(path.read_text())
    check_tables(tables, path)
    return tables


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{where}: {value!r} is not a finite number")
    return float(value)


def positive(value, where):
    if finite(value, where) <= 0:
        raise TableError(f"{where}: {value} is not positive")
    return float(value)


def axis(values, where):
    if not isinstance(values, list) or not values:
        raise TableError(f"{where}: index is not a list of numbers")
    numbers = [finite(value, where) for value in values]
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise TableError(f"{where}: index is not strictly increasing")
    return numbers


def matrix(rows, index_1, index_2, where):
    if not isinstance(rows, list) or len(rows) != len(index_1):
        raise TableError(f"{where}: expected {len(index_1)} rows")
    for number, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(index_2):
            raise TableError(f"{where}: row {number} does not hold {len(index_2)} values")
        for value in row:
            finite(value, f"{where} row {number}")


def vector(values, index, where):
    if not isinstance(values, list) or len(values) != len(index):
        raise TableError(f"{where}: expected {len(index)} values")
    for value in values:
        finite(value, where)


def pins_of(text, pins, where, known="inputs"):
    try:
        names = Expression(text).names()
    except ValueError as error:
        raise TableError(f"{where}: {error}") from None
    unknown = names - set(pins)
    if unknown:
        raise TableError(f"{where}: {text} names {', '.join(sorted(unknown))}, which are not {known}")


def arc_name(arc):
    text = f"{arc.get('related_pin')}->{arc.get('output')} {arc.get('timing_type')}"
    return text + (f" when {arc['when']}" if arc.get("when") else "")


def check_arc(arc, inputs, outputs, where):
    missing = [key for key in ARC_KEYS if key not in arc]
    if missing:
        raise TableError(f"{where}: missing {', '.join(missing)}")
    if arc["output"] not in outputs:
        raise TableError(f"{where}: {arc['output']} is not an output of the cell")
    if arc["related_pin"] not in inputs:
        raise TableError(f"{where}: {arc['related_pin']} is not an input of the cell")
    if arc["when"] is not None:
        pins_of(arc["when"], inputs, where)

    kinds = arc_tables(arc["timing_type"], arc["timing_sense"])
    if kinds is None:
        raise TableError(f"{where}: timing type {arc['timing_type']} has no Liberty form in this writer")
    wanted = kinds[0] + kinds[1]
    if arc.get("power_when") is not None:
        pins_of(arc["power_when"], inputs, where)
    tables = arc["tables"]
    if not isinstance(tables, dict) or not tables:
        raise TableError(f"{where}: no tables")
    absent = [name for name in wanted if name not in tables]
    if absent:
        raise TableError(f"{where}: missing tables {', '.join(absent)}")
    extra = sorted(set(tables) - set(wanted))
    if extra:
        raise TableError(f"{where}: tables {', '.join(extra)} are not written for {arc['timing_type']}")

    index_1 = axis(arc["index_1"], f"{where} index_1")
    index_2 = axis(arc["index_2"], f"{where} index_2")
    for name in wanted:
        matrix(tables[name], index_1, index_2, f"{where} {name}")


# NON-UNATE ARCS

def non_unate(arc, arcs):
    """One sense of a combinational arc whose other sense has the same related pin and no when of the kit's."""
    if arc["when"] or arc["timing_type"] != "combinational":
        return False
    senses = {other["timing_sense"] for other in arcs
              if other["output"] == arc["output"] and other["related_pin"] == arc["related_pin"]
              and other["timing_type"] == "combinational" and not other["when"]}
    return senses == {"positive_unate", "negative_unate"}


def check_sense(when, arc, function, inputs, where):
    """Every side state the when allows moves the output with the arc's sense, and at least one does."""
    if arc["related_pin"] in Expression(when).names():
        raise TableError(f"{where}: when {when} names the related pin")
    states = list(allowed_states([pin for pin in inputs if pin != arc["related_pin"]], when))
    if not states:
        raise TableError(f"{where}: when {when} allows no state")
    output = Expression(function)
    for state in states:
        low, high = output({**state, arc["related_pin"]: 0}), output({**state, arc["related_pin"]: 1})
        if low == high or high != (arc["timing_sense"] == "positive_unate"):
            raise TableError(f"{where}: when {when} allows {when_string(state)}, "
                             f"where the output does not follow {arc['related_pin']} {arc['timing_sense']}")


def timing_when(arc, arcs):
    """The when of an arc's timing group: the kit's, or the side states of one sense of a non-unate arc.

    Without it the two senses give OpenSTA's SDF two IOPATH lines of one path, and on reading the SDF
    back the negative sense takes the delay of the positive one.
    """
    if not non_unate(arc, arcs):
        return arc["when"]
    if not arc.get("power_when"):
        raise TableError(f"{arc_name(arc)}: one sense of a non-unate arc without the side states that make it")
    return arc["power_when"]


def sdf_condition(when):
    """A when of one side state in the kit's sdf_cond form: !A0&A1 is A0==1'b0&&A1==1'b1."""
    text = when.strip()
    if text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    terms = []
    for literal in text.split("&"):
        literal = literal.strip()
        pin = literal.removeprefix("!")
        if not pin.isidentifier():
            raise TableError(f"when {when} is not one side state, so it has no sdf_cond of the kit's form")
        terms.append(f"{pin}==1'b{0 if literal.startswith('!') else 1}")
    return "&&".join(terms)


def check_flop(flop, inputs, outputs, where):
    if not isinstance(flop, dict):
        raise TableError(f"{where}: flop is not an object")
    extra = sorted(set(flop) - set(FLOP_KEYS))
    if extra:
        raise TableError(f"{where}: flop keys {', '.join(extra)} are not written")
    variables = flop.get("variables")
    if (not isinstance(variables, list) or len(variables) not in (1, 2) or len(set(variables)) != len(variables)
            or not all(isinstance(name, str) and name.isidentifier() for name in variables)):
        raise TableError(f"{where}: flop variables must be one or two distinct names")
    taken = set(variables) & (set(inputs) | set(outputs))
    if taken:
        raise TableError(f"{where}: flop variable {', '.join(sorted(taken))} is also a pin")
    for key in ("clocked_on", "next_state"):
        if not isinstance(flop.get(key), str):
            raise TableError(f"{where}: flop has no {key}")
        pins_of(flop[key], inputs, f"{where} flop {key}")
    if flop.get("clear") is not None:
        if not isinstance(flop["clear"], str):
            raise TableError(f"{where}: flop clear is not text")
        pins_of(flop["clear"], inputs, f"{where} flop clear")
    return variables


def check_input_power(power, where):
    if not isinstance(power, dict):
        raise TableError(f"{where}: internal_power is not an object")
    index_1 = axis(power.get("index_1"), f"{where} index_1")
    names = set(power) - {"index_1"}
    if not names:
        raise TableError(f"{where}: no power table")
    extra = sorted(names - set(POWER_TABLES))
    if extra:
        raise TableError(f"{where}: tables {', '.join(extra)} are not written for an input")
    for name in sorted(names):
        vector(power[name], index_1, f"{where} {name}")


def constraint_name(entry):
    return f"{entry.get('pin')} {entry.get('timing_type')} {entry.get('related_pin')}"


def check_constraint(entry, inputs, where):
    missing = [key for key in CONSTRAINT_KEYS if key not in entry]
    if missing:
        raise TableError(f"{where}: missing {', '.join(missing)}")
    for key in ("pin", "related_pin"):
        if entry[key] not in inputs:
            raise TableError(f"{where}: {entry[key]} is not an input of the cell")
    if entry["timing_type"] not in CONSTRAINT_TYPES:
        raise TableError(f"{where}: constraint type {entry['timing_type']} has no Liberty form in this writer")

    tables = entry["tables"]
    if not isinstance(tables, dict) or not tables:
        raise TableError(f"{where}: no tables")
    extra = sorted(set(tables) - set(CONSTRAINT_TABLES))
    if extra:
        raise TableError(f"{where}: tables {', '.join(extra)} are not constraint tables")

    index_1 = axis(entry["index_1"], f"{where} index_1")
    if entry["timing_type"] == "min_pulse_width":
        flat = all(isinstance(values, list) and not any(isinstance(value, list) for value in values)
                   for values in tables.values())
        if entry["index_2"] is not None or not flat:
            raise TableError(f"{where}: a pulse width takes 1-D tables over the related pin's transition")
        for name, values in tables.items():
            vector(values, index_1, f"{where} {name}")
        return
    index_2 = axis(entry["index_2"], f"{where} index_2")
    for name, rows in tables.items():
        matrix(rows, index_1, index_2, f"{where} {name}")


def check_tables(tables, source):
    if not isinstance(tables, dict):
        raise TableError(f"{source}: not a table object")
    missing = [key for key in TOP_KEYS if key not in tables]
    if missing:
        raise TableError(f"{source}: missing {', '.join(missing)}")
    where = f"{source} {tables['cell']}"
    for key, kind in (("params", dict), ("inputs", dict), ("outputs", dict), ("leakage", list), ("arcs", list)):
        if not isinstance(tables[key], kind):
            raise TableError(f"{where}: {key} is not a {kind.__name__}")

    finite(tables["vdd"], f"{where} vdd")
    for name in corners.PARAMS:
        if name not in tables["params"]:
            raise TableError(f"{where}: parameter {name} missing")
        finite(tables["params"][name], f"{where} parameter {name}")
    positive(tables["area"], f"{where} area")

    inputs, outputs = tables["inputs"], tables["outputs"]
    if not inputs or not outputs:
        raise TableError(f"{where}: no input or no output pins")
    for pin, values in inputs.items():
        for name in ("rise_capacitance", "fall_capacitance"):
            if name not in values:
                raise TableError(f"{where}: pin {pin} has no {name}")
            positive(values[name], f"{where} pin {pin} {name}")
        if "internal_power" in values:
            check_input_power(values["internal_power"], f"{where} pin {pin} internal_power")

    flop = tables.get("flop")
    variables = [] if flop is None else check_flop(flop, inputs, outputs, where)
    for pin, values in outputs.items():
        if not isinstance(values.get("function"), str):
            raise TableError(f"{where}: output {pin} has no function")
        pins_of(values["function"], [*inputs, *variables], f"{where} output {pin}",
                "inputs or flop variables" if flop else "inputs")
        if "three_state" in values:
            pins_of(values["three_state"], inputs, f"{where} output {pin} three_state")
            for name in ("rise_capacitance", "fall_capacitance"):
                if name not in values:
                    raise TableError(f"{where}: three-state output {pin} has no {name}")
                positive(values[name], f"{where} pin {pin} {name}")

    if not tables["leakage"]:
        raise TableError(f"{where}: no leakage states")
    for state in tables["leakage"]:
        if not isinstance(state, dict) or not isinstance(state.get("when"), str):
            raise TableError(f"{where}: leakage state without a when")
        if flop is None:
            pins_of(state["when"], inputs, f"{where} leakage")
        else:
            pins_of(state["when"], [*inputs, *outputs], f"{where} leakage", "pins")
        finite(state.get("value"), f"{where} leakage when {state['when']}")
    finite(tables["cell_leakage_power"], f"{where} cell_leakage_power")

    if not tables["arcs"]:
        raise TableError(f"{where}: no arcs")
    for arc in tables["arcs"]:
        if not isinstance(arc, dict):
            raise TableError(f"{where}: an arc is not an object")
        if arc.get("timing_type") in SEQUENTIAL_TYPES and flop is None:
            raise TableError(f"{where} arc {arc_name(arc)}: a {arc['timing_type']} arc needs a flop")
        check_arc(arc, inputs, outputs, f"{where} arc {arc_name(arc)}")
    for pin in outputs:
        if not any(arc["output"] == pin for arc in tables["arcs"]):
            raise TableError(f"{where}: output {pin} has no arcs")
    for arc in tables["arcs"]:
        if non_unate(arc, tables["arcs"]):
            when = timing_when(arc, tables["arcs"])
            check_sense(when, arc, outputs[arc["output"]]["function"], inputs, f"{where} arc {arc_name(arc)}")
            sdf_condition(when)

    constraints = tables.get("constraints", [])
    if not isinstance(constraints, list):
        raise TableError(f"{where}: constraints is not a list")
    seen = set()
    for entry in constraints:
        if not isinstance(entry, dict):
            raise TableError(f"{where}: a constraint is not an object")
        name = constraint_name(entry)
        check_constraint(entry, inputs, f"{where} constraint {name}")
        if name in seen:
            raise TableError(f"{where}: constraint {name} given twice")
        seen.add(name)


def check_corner(tables, lib_name, level):
    where = f"{tables['cell']} at {tables['corner']}"
    if tables["lib"] != lib_name:
        raise TableError(f"{where}: tables are for library {tables['lib']}, not {lib_name}")
    if tables["corner"] != level.name:
        raise TableError(f"{where}: tables are not for corner {level.name}")
    measured = {"vdd": tables["vdd"], **tables["params"]}
    wanted = {"vdd": level.vdd, **level.params()}
    for name, value in wanted.items():
        if abs(measured[name] - value) > 1e-9:
            raise TableError(f"{where}: {name} = {measured[name]}, but corner {level.name} has {value}")


def max_capacitance(arcs, limit):
    """Largest load at which every transition table of an output stays within the limit.

    Each slew row is read as Liberty reads it, linearly between loads, and the first load where
    it passes the limit bounds the output. Between slews Liberty interpolates linearly too, so the
    rows hold the worst case. No arc is read past its own last load. Loads and rows are taken as
    they are written, so a library written again from its own text gets the same bound.
    """
    if not arcs:
        raise TableError("no arcs to bound max_capacitance")
    arcs = [arc for arc in arcs if any(name in arc["tables"] for name in ("rise_transition", "fall_transition"))]
    if not arcs:
        raise TableError("no transition tables to bound max_capacitance")
    bound = min(printed(arc["index_2"][-1]) for arc in arcs)
    for arc in arcs:
        loads = [printed(load) for load in arc["index_2"]]
        for name in ("rise_transition", "fall_transition"):
            for row in arc["tables"].get(name, []):
                row = [printed(value) for value in row]
                if row[0] > limit:
                    raise TableError(f"{arc_name(arc)} {name}: {row[0]} ns at the least load is past "
                                     f"max_transition {limit} ns")
                for index in range(1, len(loads)):
                    if row[index] > limit:
                        share = (limit - row[index - 1]) / (row[index] - row[index - 1])
                        bound = min(bound, loads[index - 1] + share * (loads[index] - loads[index - 1]))
                        break
    return bound


# FORMATTING

def number(value):
    return f"{float(value):.10g}"


def printed(value):
    return float(number(value))


def mean_capacitance(values):
    """The pin's capacitance from its rise and fall values as they are written."""
    return (printed(values["rise_capacitance"]) + printed(values["fall_capacitance"])) / 2


def quoted(value):
    return f'"{value}"'


def index_text(values):
    return quoted(", ".join(number(value) for value in values))


class Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value):
        if isinstance(value, str):
            value = quoted(value)
        else:
            value = number(value)
        self.line(f"{name} : {value};")

    @contextmanager
    def group(self, kind, *names):
        self.line(f"{kind} ({','.join(quoted(name) for name in names)}) {{")
        self.depth += 1
        yield
        self.depth -= 1
        self.line("}")

    def table(self, kind, template, index_1, index_2, rows):
        """A 2-D table, or a 1-D one where index_2 is None and rows is a list of numbers."""
        with self.group(kind, template):
            self.line(f"index_1({index_text(index_1)});")
            if index_2 is None:
                self.line(f"values({index_text(rows)});")
                return
            self.line(f"index_2({index_text(index_2)});")
            rows = [index_text(row) for row in rows]
            self.line("values(" + rows[0] + (", \\" if len(rows) > 1 else ");"))
            for position, row in enumerate(rows[1:], 2):
                self.line("    " + row + (", \\" if position < len(rows) else ");"))

    def scalar(self, kind, value):
        with self.group(kind, "scalar"):
            self.line(f"values({quoted(number(value))});")

    def text(self):
        return "\n".join(self.lines) + "\n"


# TEMPLATES

def template_shape(group):
    variables = tuple(kit.unquote(group[f"variable_{axis_number}"]) for axis_number in (1, 2, 3)
                      if group[f"variable_{axis_number}"] is not None)
    sizes = tuple(len(group.get_array(f"index_{axis_number}")[0]) for axis_number in range(1, len(variables) + 1))
    return variables, sizes


class Templates:
    """Shipped table templates, plus one of the kit's naming for every grid shape the kit lacks."""

    def __init__(self, header):
        self.shipped = [group for group in header.groups
                        if group.group_name in ("lu_table_template", "power_lut_template")]
        self.names = {kit.unquote(group.args[0]) for group in self.shipped}
        self.known = {}
        for group in self.shipped:
            self.known.setdefault((group.group_name, *template_shape(group)), kit.unquote(group.args[0]))
        self.added = []

    def name(self, variables, *sizes):
        kind, pattern = TEMPLATE_NAMES[variables]
        key = (kind, variables, sizes)
        if key not in self.known:
            name = pattern.format(*sizes)
            if name in self.names:
                raise ValueError(f"template {name} of the shipped header has another shape")
            self.known[key] = name
            self.names.add(name)
            self.added.append((kind, name, variables, sizes))
        return self.known[key]

    def write(self, text):
        for group in self.shipped:
            with text.group(group.group_name, kit.unquote(group.args[0])):
                variables, sizes = template_shape(group)
                for axis_number, variable in enumerate(variables, 1):
                    text.attribute(f"variable_{axis_number}", variable)
                for axis_number in range(1, len(sizes) + 1):
                    text.line(f"index_{axis_number}({index_text(group.get_array(f'index_{axis_number}')[0])});")
        for kind, name, variables, sizes in self.added:
            with text.group(kind, name):
                for axis_number, variable in enumerate(variables, 1):
                    text.attribute(f"variable_{axis_number}", variable)
                for axis_number, size in enumerate(sizes, 1):
                    text.line(f"index_{axis_number}({index_text(range(1, size + 1))});")


# HEADER

def shipped_value(header, name):
    value = header.get_attribute(name)
    if value is None:
        raise KeyError(f"{name} missing from the shipped header")
    return value


def shipped_setting(header, name):
    value = shipped_value(header, name)
    return kit.unquote(value) if not isinstance(value, (int, float)) else value


def write_header(text, level, header):
    defaults = [attribute.name for attribute in header.attributes
                if attribute.name.startswith("default_") and attribute.name not in CORNER_DEFAULTS]
    for define in header.defines:
        if define.group_name == "library" and define.attribute_name in ["driver_model", *defaults]:
            text.line(f"define({define.attribute_name},{define.group_name},{define.attribute_type});")

    text.line(f"technology({quoted(kit.unquote(shipped_value(header, 'technology')[0]))});")
    text.attribute("delay_model", shipped_setting(header, "delay_model"))
    text.attribute("bus_naming_style", shipped_setting(header, "bus_naming_style"))
    for name in UNITS:
        text.attribute(name, shipped_setting(header, name))
    scale, unit = shipped_value(header, "capacitive_load_unit")
    text.line(f"capacitive_load_unit({number(scale)}, {quoted(kit.unquote(unit))});")

    for name in defaults:
        text.attribute(name, shipped_setting(header, name))
    text.attribute("default_operating_conditions", level.name)
    conditions = header.get_groups("operating_conditions")[0]
    with text.group("operating_conditions", level.name):
        text.attribute("voltage", level.vdd)
        text.attribute("process", shipped_setting(header, "nom_process"))
        text.attribute("temperature", level.temp)
        text.attribute("tree_type", kit.unquote(conditions["tree_type"]))

    text.line(f'voltage_map("VPWR", {number(level.vdd)});')
    text.line('voltage_map("VGND", 0);')
    text.line(f'voltage_map("VPB", {number(level.vdd - level.vbp)});')
    text.line(f'voltage_map("VNB", {number(level.vbn)});')

    text.attribute("driver_model", DRIVER_MODEL)
    for name in THRESHOLDS:
        text.attribute(name, shipped_setting(header, name))
    text.attribute("slew_derate_from_library", shipped_setting(header, "slew_derate_from_library"))
    text.attribute("nom_process", shipped_setting(header, "nom_process"))
    text.attribute("nom_temperature", level.temp)
    text.attribute("nom_voltage", level.vdd)


# CELLS

def power_pins(group):
    pins = group.get_groups("pg_pin")
    if not pins:
        raise KeyError(f"{kit.unquote(group.args[0])} has no pg_pin in the shipped library")
    kinds = {}
    for pin in pins:
        kinds.setdefault(kit.unquote(pin["pg_type"]), []).append(kit.unquote(pin.args[0]))
    for kind in ("primary_power", "primary_ground"):
        if len(kinds.get(kind, [])) != 1:
            raise KeyError(f"{kit.unquote(group.args[0])} needs exactly one {kind} pg_pin")
    return pins, kinds["primary_power"][0], kinds["primary_ground"][0]


def shipped_pin(shipped_cell, pin):
    group = shipped_cell.get_group("pin", pin)
    if group is None:
        raise TableError(f"{kit.unquote(shipped_cell.args[0])} has no pin {pin} in the shipped library")
    return group


def write_arc_tables(text, arc, names, variables, templates):
    template = templates.name(variables, len(arc["index_1"]), len(arc["index_2"]))
    for name in names:
        text.table(name, template, arc["index_1"], arc["index_2"], arc["tables"][name])


def write_input_power(text, power, templates):
    template = templates.name(INPUT_POWER_VARIABLES, len(power["index_1"]))
    with text.group("internal_power"):
        for name in POWER_TABLES:
            if name in power:
                text.table(name, template, power["index_1"], None, power[name])


def shipped_constraint(shipped_pin, entry):
    found = [group for group in shipped_pin.get_groups("timing")
             if kit.unquote(group["related_pin"]) == entry["related_pin"]
             and kit.unquote(group["timing_type"]) == entry["timing_type"]]
    if len(found) != 1:
        raise TableError(f"{constraint_name(entry)}: {len(found)} shipped timing groups match")
    return found[0]


def write_constraint(text, entry, shipped_pin, templates):
    if entry["index_2"] is None:
        template = templates.name(PULSE_VARIABLES, len(entry["index_1"]))
    else:
        template = templates.name(CONSTRAINT_VARIABLES, len(entry["index_1"]), len(entry["index_2"]))
    with text.group("timing"):
        text.attribute("related_pin", entry["related_pin"])
        text.attribute("timing_type", entry["timing_type"])
        kept_attributes(text, shipped_constraint(shipped_pin, entry), "timing")
        for name in CONSTRAINT_TABLES:
            if name in entry["tables"]:
                text.table(name, template, entry["index_1"], entry["index_2"], entry["tables"][name])


# shipped attributes that our own runs or the cell's tables give
MEASURED = {
    "cell": {"area", "cell_leakage_power"},
    "pin": {"direction", "function", "three_state", "capacitance", "rise_capacitance", "fall_capacitance",
            "max_capacitance", "related_power_pin", "related_ground_pin"},
    "timing": {"related_pin", "timing_sense", "timing_type", "when"},
    "internal_power": {"related_pin", "when"},
}


def kept_attributes(text, shipped, kind):
    """Every other simple attribute of a shipped group, such as cell_footprint, max_transition and sdf_cond."""
    if shipped is None:
        return
    for attribute in shipped.attributes:
        if attribute.name in MEASURED[kind]:
            continue
        value = attribute.value
        text.attribute(attribute.name, kit.unquote(value) if not isinstance(value, (int, float)) else value)


def shipped_arc(shipped_pin, kind, arc):
    """The shipped timing or internal_power group of an arc, matched on related_pin and when.

    Where our internal_power group has another when than the kit's (the kit's hd ebufn_2 splits
    TE_B by A, ours follows the enable arc), it keeps no attribute, and the kit's groups of that
    pin must have none to keep.
    """
    when = arc["when"] if kind == "timing" else power_when(arc)
    related = [group for group in shipped_pin.get_groups(kind)
               if kit.unquote(group["related_pin"]) == arc["related_pin"]]
    found = [group for group in related if kit.unquote(group.get("when")) == when]
    if kind == "timing":
        found = [group for group in found if kit.unquote(group["timing_type"]) == arc["timing_type"]
                 and kit.unquote(group["timing_sense"]) == arc["timing_sense"]]
    elif not found:
        extra = {attribute.name for group in related for attribute in group.attributes} - MEASURED[kind]
        if extra:
            raise TableError(f"{arc_name(arc)}: no shipped internal_power group with when {when}, "
                             f"and the kit's keep {', '.join(sorted(extra))}")
        return None
    if len(found) != 1:
        raise TableError(f"{arc_name(arc)}: {len(found)} shipped {kind} groups match")
    return found[0]


def power_when(arc):
    return arc.get("power_when", arc["when"])


def write_cell(text, tables, shipped_cell, templates, max_transition):
    pg_pins, power, ground = power_pins(shipped_cell)
    with text.group("cell", tables["cell"]):
        text.attribute("area", tables["area"])
        text.attribute("cell_leakage_power", tables["cell_leakage_power"])
        kept_attributes(text, shipped_cell, "cell")
        for state in tables["leakage"]:
            with text.group("leakage_power"):
                text.attribute("value", state["value"])
                text.attribute("when", state["when"])

        flop = tables.get("flop")
        if flop:
            with text.group("ff", *flop["variables"]):
                if flop.get("clear"):
                    text.attribute("clear", flop["clear"])
                text.attribute("clocked_on", flop["clocked_on"])
                text.attribute("next_state", flop["next_state"])

        for pin in pg_pins:
            with text.group("pg_pin", kit.unquote(pin.args[0])):
                for attribute in pin.attributes:
                    text.attribute(attribute.name, kit.unquote(attribute.value))

        for pin, values in tables["inputs"].items():
            shipped = shipped_pin(shipped_cell, pin)
            with text.group("pin", pin):
                text.attribute("direction", "input")
                text.attribute("capacitance", mean_capacitance(values))
                text.attribute("rise_capacitance", values["rise_capacitance"])
                text.attribute("fall_capacitance", values["fall_capacitance"])
                text.attribute("related_power_pin", power)
                text.attribute("related_ground_pin", ground)
                kept_attributes(text, shipped, "pin")
                if "internal_power" in values:
                    write_input_power(text, values["internal_power"], templates)
                for entry in tables.get("constraints", []):
                    if entry["pin"] == pin:
                        write_constraint(text, entry, shipped, templates)

        for pin, values in tables["outputs"].items():
            arcs = [arc for arc in tables["arcs"] if arc["output"] == pin]
            shipped = shipped_pin(shipped_cell, pin)
            # the pin's own limit where the kit sets one tighter than the library's
            own = shipped["max_transition"]
            limit = max_transition if own is None else min(max_transition, float(own))
            with text.group("pin", pin):
                text.attribute("direction", "output")
                text.attribute("function", values["function"])
                if "three_state" in values:
                    # the pin's own load with the driver off
                    text.attribute("three_state", values["three_state"])
                    text.attribute("capacitance", mean_capacitance(values))
                    text.attribute("rise_capacitance", values["rise_capacitance"])
                    text.attribute("fall_capacitance", values["fall_capacitance"])
                text.attribute("max_capacitance", max_capacitance(arcs, limit))
                text.attribute("related_power_pin", power)
                text.attribute("related_ground_pin", ground)
                kept_attributes(text, shipped, "pin")
                for arc in arcs:
                    with text.group("timing"):
                        text.attribute("related_pin", arc["related_pin"])
                        text.attribute("timing_sense", arc["timing_sense"])
                        text.attribute("timing_type", arc["timing_type"])
                        when = timing_when(arc, arcs)
                        kit_group = shipped_arc(shipped, "timing", arc)
                        if when:
                            text.attribute("when", when)
                        if when != arc["when"] and kit_group["sdf_cond"] is None:
                            text.attribute("sdf_cond", sdf_condition(when))
                        kept_attributes(text, kit_group, "timing")
                        timing_names = arc_tables(arc["timing_type"], arc["timing_sense"])[0]
                        write_arc_tables(text, arc, timing_names, DELAY_VARIABLES, templates)
                        if arc["timing_type"].startswith("three_state_disable"):
                            # the edge the cell does not drive, in the kit's form
                            for name in timing_names:
                                text.scalar(f"{name.split('_')[1]}_transition", 0)
                for arc in arcs:
                    names = arc_tables(arc["timing_type"], arc["timing_sense"])[1]
                    if not names:
                        continue
                    with text.group("internal_power"):
                        text.attribute("related_pin", arc["related_pin"])
                        if power_when(arc):
                            text.attribute("when", power_when(arc))
                        kept_attributes(text, shipped_arc(shipped, "internal_power", arc), "internal_power")
                        write_arc_tables(text, arc, names, POWER_VARIABLES, templates)


# LIBRARY

def write_library(lib_name, level, cell_tables, path):
    """Write one corner's Liberty from checked cell tables; nothing is written if any table fails."""
    lib = kit.library(lib_name)
    if not cell_tables:
        raise TableError(f"no cell tables for {lib_name} {level.name}")
    names = [tables.get("cell") for tables in cell_tables]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TableError(f"cells given twice: {', '.join(repeated)}")
    for tables in cell_tables:
        check_tables(tables, f"{lib_name} {level.name}")
        check_corner(tables, lib_name, level)

    shipped = kit.shipped(lib, names)
    nominal = float(shipped_value(shipped, "nom_temperature"))
    if level.temp != nominal:
        raise ValueError(f"corner {level.name} is at {level.temp} C, the shipped header at {nominal} C")

    # The cells are formatted first, so the header can hold every template they name.
    templates = Templates(shipped)
    max_transition = float(shipped_value(shipped, "default_max_transition"))
    cells = Text()
    cells.depth = 1
    for tables in cell_tables:
        write_cell(cells, tables, shipped.get_group("cell", tables["cell"]), templates, max_transition)

    generators = ", ".join(sorted({name for tables in cell_tables for name in tables["generator"].split(", ")}))
    text = Text()
    text.line(f"/* Generated by {GENERATOR} from our own ngspice runs */")
    text.line(f"/* Cell tables by {generators}, header settings and templates from {lib.liberty.name} */")
    with text.group("library", f"{lib.prefix}__{level.name}"):
        write_header(text, level, shipped)
        templates.write(text)
        text.lines += cells.lines

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.text())
    return path
