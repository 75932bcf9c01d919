from frayguard import cells, corners, flow
from frayguard.logic import when_string

SLEWS = [0.01, 0.1, 1.5]
CONSTRAINED_SLEWS = [0.02, 0.3, 1.2]


def table(base, slope_slew, slope_load, loads, offset=0.0):
    return [[round(base + offset + slope_slew * slew + slope_load * load, 6) for load in loads] for slew in SLEWS]


def grid(base, slope_1, slope_2, index_1, index_2):
    """A constraint table whose entries all differ, so a swapped axis shows."""
    return [[round(base + slope_1 * first + slope_2 * second, 6) for second in index_2] for first in index_1]


def input_power(number):
    return {"index_1": SLEWS,
            "rise_power": [round(0.003 + 0.001 * number + 0.002 * slew, 6) for slew in SLEWS],
            "fall_power": [round(-0.0004 - 0.001 * number + 0.0015 * slew, 6) for slew in SLEWS]}


def constraint(entry, number):
    base = 0.05 + 0.01 * number
    tables = {}
    for offset, name in enumerate(entry.tables):
        if entry.index_2 is None:
            tables[name] = [round(base + 0.02 * offset + 0.3 * slew, 6) for slew in SLEWS]
        else:
            # some entries go negative, as hold and removal can
            tables[name] = grid(base - 0.1 + 0.02 * offset, -0.04, 0.13, SLEWS, CONSTRAINED_SLEWS)
    return {"pin": entry.pin, "related_pin": entry.related, "timing_type": entry.timing_type,
            "index_1": SLEWS, "index_2": None if entry.index_2 is None else CONSTRAINED_SLEWS, "tables": tables}


def cell_tables(lib, short, corner="tt_025C_1v80"):
    cell = cells.load_cell(lib, short)
    level = corners.by_name(lib, [corner])[0]
    arcs = []
    for number, arc in enumerate(cell.arcs):
        loads = [arc.index_2[0], arc.index_2[len(arc.index_2) // 2], arc.index_2[-1]]
        offset = 0.001 * number
        values = {"cell_rise": table(0.05, 0.3, 8.0, loads, offset), "cell_fall": table(0.04, 0.2, 5.0, loads, offset),
                  "rise_transition": table(0.03, 0.4, 9.0, loads, offset),
                  "fall_transition": table(0.02, 0.3, 6.0, loads, offset),
                  "rise_power": table(0.02, 0.001, 0.01, loads, offset),
                  "fall_power": table(0.01, 0.001, 0.01, loads, offset)}
        arcs.append(flow.arc_entry(arc, SLEWS, loads, {name: values[name] for name in arc.tables + arc.power_tables}))
    outputs = {}
    for pin, function in cell.outputs.items():
        outputs[pin] = {"function": function}
        if pin in cell.three_state:
            outputs[pin].update(three_state=cell.three_state[pin], rise_capacitance=0.0021, fall_capacitance=0.0023)
    leakage = [{"when": when_string(state), "value": round(0.001 * (index + 1), 6)}
               for index, state in enumerate(cell.leakage_states)]
    inputs = {pin: {"rise_capacitance": round(0.0015 + 0.0001 * index, 6), "fall_capacitance": 0.0014}
              for index, pin in enumerate(cell.inputs)}
    tables = {"generator": "tests/synthetic.py (made-up values)", "lib": lib, "cell": cell.name,
              "corner": level.name, "vdd": level.vdd, "params": level.params(), "area": cell.area,
              "inputs": inputs, "outputs": outputs, "leakage": leakage,
              "cell_leakage_power": round(sum(item["value"] for item in leakage) / len(leakage), 6), "arcs": arcs}
    if cell.flop is None:
        return tables

    # flop groups
    for number, values in enumerate(inputs.values()):
        values["internal_power"] = input_power(number)
    tables["flop"] = {"variables": list(cell.flop.variables), "clocked_on": cell.flop.clocked_on,
                      "next_state": cell.flop.next_state, "clear": cell.flop.clear}
    tables["constraints"] = [constraint(entry, number) for number, entry in enumerate(cell.constraints)]
    return tables
