from frayguard import cells, corners, flow, kit
from frayguard.logic import when_string

SLEWS = [0.01, 0.1, 1.5]


def table(base, slope_slew, slope_load, loads, offset=0.0):
    return [[round(base + offset + slope_slew * slew + slope_load * load, 6) for load in loads] for slew in SLEWS]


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
    leakage = [{"when": when_string(state), "value": 0.001 * (index + 1)}
               for index, state in enumerate(cell.leakage_states)]
    return {"generator": "tests/synthetic.py (made-up values)", "lib": lib, "cell": cell.name,
            "corner": level.name, "vdd": level.vdd, "params": level.params(), "area": cell.area,
            "inputs": {pin: {"rise_capacitance": round(0.0015 + 0.0001 * index, 6), "fall_capacitance": 0.0014}
                       for index, pin in enumerate(cell.inputs)},
            "outputs": outputs, "leakage": leakage,
            "cell_leakage_power": sum(item["value"] for item in leakage) / len(leakage), "arcs": arcs}

