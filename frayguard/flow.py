import json
import os
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import cells, constraints, corners, kit, refine
from .assemble import table_path, tables_key
from .characterise import (CapacitanceJob, HeldEnergyJob, LeakageJob, OffCapacitanceJob, largest_capacitances,
                           output_held_states, slowest, state_jobs)
from .flop import FlopCapacitanceJob, FlopDelayJob, PinEnergyJob, held_states

GRIDS = kit.ROOT / "liberty" / "grids"
RUNS = kit.BUILD / "runs"


def workers():
    """One ngspice process a core this process may run on (taskset narrows it), or FRAYGUARD_WORKERS."""
    count = os.environ.get("FRAYGUARD_WORKERS")
    return int(count) if count else len(os.sched_getaffinity(0))


def run_job(job):
    start = time.time()
    result = job.run()
    return result, time.time() - start


def run_all(jobs, log=print):
    """Run independent jobs on a local process pool; the first failure stops the run.

    The jobs with the most transients go first, so that the pool does not end on one long job
    while the other workers stand idle.
    """
    results = [None] * len(jobs)
    order = sorted(range(len(jobs)), key=lambda index: -jobs[index].transients())
    with ProcessPoolExecutor(max_workers=min(workers(), max(1, len(jobs)))) as pool:
        futures = {pool.submit(run_job, jobs[index]): index for index in order}
        for future in futures:
            index = futures[future]
            result, seconds = future.result()
            results[index] = result
            log(f"  {jobs[index].folder.name}: {seconds:.0f} s")
    return results


# GRIDS

def grid_path(lib_name):
    return GRIDS / f"{lib_name}.json"


def load_grids(lib_name):
    path = grid_path(lib_name)
    if not path.exists():
        raise FileNotFoundError(f"grid file missing: {path} (python -m frayguard refine writes it)")
    try:
        return json.loads(path.read_text())["cells"]
    except (ValueError, KeyError) as error:
        raise ValueError(f"grid file {path} cannot be read: {error}") from None


def apply_grids(cell, grids):
    """The committed index lists of each arc. Every arc is characterised, also one that failed its last
    refinement check, since that leaves its whole cell out of the library at the corners it missed.

    An arc with no committed grid is an error, never a fall back to the kit's index values.
    """
    for arc in cell.arcs:
        entry = grids.get(cell.name, {}).get(arc.key)
        if entry is None:
            raise KeyError(f"{cell.name} {arc.name}: no grid in {grid_path(cell.lib)}")
        arc.index_1 = list(entry["index_1"])
        arc.index_2 = list(entry["index_2"])
    return cell


def missed_corners(cell_name, grids, lib_name, constraint_grids=None):
    """Corner -> the measured errors of every arc and constraint table of a cell that missed its last
    refinement check there."""
    found = {}
    groups = [("constraint", "constraint", (constraint_grids or {}).items()),
              ("arc", "arc", grids.get(cell_name, {}).items())]
    for kind, name, entries in groups:
        for key, entry in entries:
            missed = entry.get("missed", {})
            if not entry["passed"] and not missed:
                raise ValueError(f"{cell_name} {kind} {key} failed its refinement check at no corner named in "
                                 f"{grid_path(lib_name)}")
            for corner, error in missed.items():
                found.setdefault(corner, []).append({"arc": entry[name], **error})
    return found


def load(lib_name, short, grids=None):
    cell = cells.load_cell(lib_name, short)
    return apply_grids(cell, load_grids(lib_name) if grids is None else grids)


# CHARACTERISATION

def folder(cell, kind, tag=""):
    lib_name = cell.lib
    name = f"{lib_name}_{cell.name.split('__', 1)[1]}_{kind}" + (f"_{tag}" if tag else "")
    return RUNS / name


def suffix(levels):
    return "_".join(level.name.split("_")[-1] for level in levels)


def delay_jobs(cell, arc, levels, slews, loads, kind="delay"):
    return state_jobs(cell, arc, levels, slews, loads, folder(cell, kind, f"{arc.key}_{suffix(levels)}"),
                      FlopDelayJob if cell.flop else None)


def fresh_level(lib_name):
    """The corner without ageing or bias, which every constraint bracket is centred on."""
    found = [level for level in corners.fixed(lib_name) if not any(level.params().values())]
    if len(found) != 1:
        raise ValueError(f"{lib_name}: {len(found)} corners without ageing or bias")
    return found[0]


def pin_slews(cell, pin):
    """Slews of an input's own energy table: those of the arcs it starts, else of the clock's."""
    related = [arc for arc in cell.arcs if arc.related == pin] or \
        [arc for arc in cell.arcs if arc.related == cell.flop.clock]
    return sorted({slew for arc in related for slew in arc.index_1})


def energy_pins(cell):
    """Input pins with a state in which they toggle and leave the output held, with those states and
    that output. Each gets one internal_power group without a when, the largest over the states."""
    found = []
    for pin in cell.inputs:
        outputs = [arc.output for arc in cell.arcs if arc.related == pin]
        if not outputs:
            raise ValueError(f"{cell.name}: no arc from pin {pin}")
        states = output_held_states(cell, pin, outputs[0])
        if len(set(outputs)) > 1:
            raise NotImplementedError(f"{cell.name}: pin {pin} drives more than one output")
        if states:
            found.append((pin, outputs[0], states))
    return found


def pin_energy_load(cell, pin):
    """Output load of a pin's own energy: the least load of its arcs."""
    return min(arc.index_2[0] for arc in cell.arcs if arc.related == pin)


def constraint_load(cell):
    """Output load of every constraint run: the least load of the clock arcs."""
    return min(arc.index_2[0] for arc in cell.arcs if arc.timing_type == "rising_edge")


def flop_jobs(cell, levels):
    """Jobs of a flop beyond its arcs: energy of each input with the bit held, and every constraint table
    in each side state, each with the part of the result it gives."""
    jobs, parts = [], []
    for pin in cell.inputs:
        for (bit, master), states in held_states(cell, pin).items():
            jobs.append(PinEnergyJob(cell, pin, states, bit, master, levels, pin_slews(cell, pin),
                                     constraint_load(cell),
                                     folder(cell, "energy", f"{pin}_{bit}{'_master' if master else ''}_{suffix(levels)}")))
            parts.append(("energy", pin))
    for bit in (0, 1):
        jobs.append(LeakageJob(cell, levels, folder(cell, "leakage", f"{bit}_{suffix(levels)}"), bit))
        parts.append(("leakage", bit))
    for constraint in cell.constraints:
        for number, case in enumerate(constraints.cases(constraint, cell.flop)):
            jobs.append(constraint_job(cell, constraint, number, case, levels))
            parts.append(("constraint", constraint, case))
    return jobs, parts


def flop_capacitance_jobs(cell, levels):
    """One capacitance job a stored bit and clock phase, each with its own initial condition."""
    return [FlopCapacitanceJob(cell, levels, folder(cell, "capacitance", f"{bit}{'_master' if master else ''}_"
                                                    f"{suffix(levels)}"), bit, master)
            for bit in (0, 1) for master in (False, True)]


def constraint_job(cell, constraint, number, case, levels):
    """A search job of one constraint table and side state at the kit's points; the refinement's first
    pass runs the very same job, so it and `characterise` share runs."""
    return constraints.ConstraintJob(
        cell, constraint, case, levels, fresh_level(cell.lib), constraint_load(cell),
        folder(cell, "constraint", f"{constraint.key}_{case.table}_{number}_{suffix(levels)}"))


def cell_jobs(cell, levels):
    """Delay jobs of every arc (one a side state), then capacitance, leakage and the capacitance of
    three-state outputs, or a flop's own jobs; and each arc's span."""
    jobs, spans = [], []
    for arc in cell.arcs:
        group = delay_jobs(cell, arc, levels, arc.index_1, arc.index_2)
        spans.append((len(jobs), len(jobs) + len(group)))
        jobs += group
    if cell.flop:
        jobs += flop_capacitance_jobs(cell, levels)
        jobs += flop_jobs(cell, levels)[0]
        return jobs, spans
    jobs.append(CapacitanceJob(cell, levels, folder(cell, "capacitance", suffix(levels))))
    jobs.append(LeakageJob(cell, levels, folder(cell, "leakage", suffix(levels))))
    if cell.three_state:
        jobs.append(OffCapacitanceJob(cell, levels, folder(cell, "off_capacitance", suffix(levels))))
    for pin, output, states in energy_pins(cell):
        jobs.append(HeldEnergyJob(cell, pin, output, states, levels, pin_slews(cell, pin), pin_energy_load(cell, pin),
                                  folder(cell, "energy", f"{pin}_{suffix(levels)}")))
    return jobs, spans


def arc_entry(arc, index_1, index_2, tables):
    """One arc of a table file."""
    entry = {"output": arc.output, "related_pin": arc.related, "timing_type": arc.timing_type,
             "timing_sense": arc.timing_sense, "when": arc.when, "index_1": index_1, "index_2": index_2,
             "tables": tables}
    if arc.power_when != arc.when:
        entry["power_when"] = arc.power_when
    return entry


def less_pin_energy(arc, tables, pin):
    """An arc's tables with each energy table less the related pin's own energy for the same input edge,
    which Liberty adds whenever the pin toggles. A pin without internal_power leaves them as they are."""
    power = pin.get("internal_power")
    if power is None:
        return tables
    tables = dict(tables)
    for name in arc.power_tables:
        output_edge = name.split("_")[0]
        inputs = {edge for edges in arc.edges for edge, output in edges.items() if output == output_edge}
        if len(inputs) != 1:
            raise ValueError(f"{arc.name}: {output_edge} output from input edges {sorted(inputs)}")
        held = dict(zip(power["index_1"], power[f"{inputs.pop()}_power"]))
        missing = [slew for slew in arc.index_1 if slew not in held]
        if missing:
            raise ValueError(f"{arc.name}: the pin's energy has no slew {missing[0]}")
        tables[name] = (np.array(tables[name]) - np.array([[held[slew]] * len(arc.index_2)
                                                           for slew in arc.index_1])).tolist()
    return tables


def assemble(cell, levels, results, spans):
    """Table files, one per corner, from the results of cell_jobs."""
    delay_results = [slowest(results[start:end]) for start, end in spans]
    extra = results[spans[-1][1] if spans else 0:]
    if cell.flop:
        count = len(flop_capacitance_jobs(cell, levels))
        return assemble_flop(cell, levels, delay_results, largest_capacitances(extra[:count]), extra[count:])
    capacitance, leakage = extra[0], extra[1]
    off = extra[2] if cell.three_state else {}
    energy = dict(zip([pin for pin, _output, _states in energy_pins(cell)], extra[3 if cell.three_state else 2:]))
    key = tables_key(cell)
    documents = {}
    for level in levels:
        inputs = {pin: dict(values) for pin, values in capacitance[level.name].items()}
        for pin, result in energy.items():
            inputs[pin]["internal_power"] = {"index_1": pin_slews(cell, pin), **result[level.name]}
        arcs = [arc_entry(arc, arc.index_1, arc.index_2,
                          less_pin_energy(arc, result[level.name]["tables"], inputs[arc.related]))
                for arc, result in zip(cell.arcs, delay_results)]
        outputs = {}
        for pin, function in cell.outputs.items():
            outputs[pin] = {"function": function}
            if pin in cell.three_state:
                outputs[pin].update({"three_state": cell.three_state[pin], **off[level.name][pin]})
        documents[level.name] = {
            "generator": "python -m frayguard characterise", "key": key,
            "lib": cell.lib, "cell": cell.name, "corner": level.name,
            "vdd": level.vdd, "params": level.params(), "area": cell.area,
            "inputs": inputs,
            "outputs": outputs,
            "leakage": leakage[level.name]["leakage"],
            "cell_leakage_power": leakage[level.name]["cell_leakage_power"],
            "arcs": arcs,
        }
    return documents


def assemble_flop(cell, levels, delay_results, capacitance, results):
    """Table files of a flop.

    Each input's energy holds the largest over its states and stored bits. A clock or clear arc's
    energy is that of the edge that moves the output less the energy of the same edge of that
    pin with the output held, which Liberty counts on the pin whenever the pin toggles.
    """
    parts = flop_jobs(cell, levels)[1]
    refined = load_constraint_grids(cell.lib, cell)
    energy, leakage, found = {}, {0: None, 1: None}, {}
    for part, result in zip(parts, results):
        if part[0] == "energy":
            energy.setdefault(part[1], []).append(result)
        elif part[0] == "leakage":
            leakage[part[1]] = result
        else:
            found.setdefault(part[1].key, []).append((part[2], result))
    key = tables_key(cell)
    documents = {}
    for level in levels:
        inputs = {}
        for pin in cell.inputs:
            slews = pin_slews(cell, pin)
            tables = {name: np.max([result[level.name][name] for result in energy[pin]], axis=0)
                      for name in ("rise_power", "fall_power")}
            inputs[pin] = {**capacitance[level.name][pin], "internal_power": {
                "index_1": slews, **{name: table.tolist() for name, table in tables.items()}}}
        arcs = [arc_entry(arc, arc.index_1, arc.index_2,
                          less_pin_energy(arc, result[level.name]["tables"], inputs[arc.related]))
                for arc, result in zip(cell.arcs, delay_results)]
        entries = []
        for constraint in cell.constraints:
            shape = (len(constraint.index_1),) if constraint.index_2 is None else \
                (len(constraint.index_1), len(constraint.index_2))
            tables = largest_over_states((case.table, np.reshape(result[level.name]["values"], shape))
                                         for case, result in found[constraint.key])
            entry = refined[constraint.key]
            entries.append({"pin": constraint.pin, "related_pin": constraint.related,
                            "timing_type": constraint.timing_type, "index_1": entry["index_1"],
                            "index_2": entry["index_2"],
                            "tables": {name: on_refined_axes(constraint, entry, level.name, name, tables[name])
                                       for name in constraint.tables}})
        states = {cells.when_string(state): state for state in cell.leakage_states}
        measured = {item["when"]: item for bit in (0, 1) for item in leakage[bit][level.name]["leakage"]}
        if set(measured) != set(states):
            raise ValueError(f"{cell.name}: leakage states measured do not match the cell's")
        ordered = [measured[when] for when in states]
        documents[level.name] = {
            "generator": "python -m frayguard characterise", "key": key,
            "lib": cell.lib, "cell": cell.name, "corner": level.name,
            "vdd": level.vdd, "params": level.params(), "area": cell.area,
            "flop": {"variables": list(cell.flop.variables), "clocked_on": cell.flop.clocked_on,
                     "next_state": cell.flop.next_state, "clear": cell.flop.clear},
            "inputs": inputs,
            "outputs": {pin: {"function": function} for pin, function in cell.outputs.items()},
            "leakage": ordered,
            "cell_leakage_power": sum(item["value"] for item in ordered) / len(ordered),
            "arcs": arcs,
            "constraints": entries,
        }
    return documents


def largest_over_states(found):
    """Table name -> the largest values over the side states, from (table name, values) pairs."""
    tables = {}
    for name, values in found:
        values = np.asarray(values, dtype=float)
        tables[name] = values if name not in tables else np.maximum(tables[name], values)
    return tables


def axis_positions(axis, points, where):
    """Where each of the kit's index values sits on a refined axis, which keeps every one of them."""
    found = []
    for value in points:
        hits = [index for index, item in enumerate(axis) if abs(item - value) <= 1e-9 * max(1.0, abs(value))]
        if len(hits) != 1:
            raise ValueError(f"{where}: index value {value} is not on the refined axis {axis}")
        found.append(hits[0])
    return found


def on_refined_axes(constraint, entry, corner, name, measured):
    """A constraint table on its refined axes: the committed refinement's values, with the kit's own
    points (which stay on every refined axis) taken from this run. A committed value that this run
    moves by more than the search's final interval stops the build."""
    where = f"{constraint.name} {name} at {corner}"
    tables = entry.get("tables", {}).get(corner)
    if tables is None or name not in tables:
        raise KeyError(f"{where}: the refined grid has no values at this corner")
    table = np.array(tables[name], dtype=float)
    measured = np.asarray(measured, dtype=float)
    rows = axis_positions(entry["index_1"], constraint.index_1, where)
    if constraint.index_2 is None:
        if entry["index_2"] is not None or table.shape != (len(entry["index_1"]),):
            raise ValueError(f"{where}: refined table of shape {table.shape} for a pulse width")
        place = (np.array(rows),)
    else:
        columns = axis_positions(entry["index_2"], constraint.index_2, where)
        if table.shape != (len(entry["index_1"]), len(entry["index_2"])):
            raise ValueError(f"{where}: refined table of shape {table.shape} on axes of "
                             f"{len(entry['index_1'])} x {len(entry['index_2'])}")
        place = np.ix_(rows, columns)
    moved = np.abs(table[place] - measured)
    if moved.max() > constraints.RESOLUTION + 1e-9:
        raise ValueError(f"{where}: this run moves a committed value by {moved.max() * 1e3:.3f} ps, more than the "
                         f"search's final interval of {constraints.RESOLUTION * 1e3:g} ps")
    table[place] = measured
    return table.tolist()


def characterise(lib_name, corner_names, shorts, log=print):
    levels = corners.by_name(lib_name, corner_names)
    grids = load_grids(lib_name)
    chosen = [load(lib_name, short, grids) for short in shorts]
    jobs, parts = [], []
    for cell in chosen:
        cell_list, spans = cell_jobs(cell, levels)
        parts.append((cell, len(jobs), len(jobs) + len(cell_list), spans))
        jobs += cell_list
    log(f"characterise {lib_name}: {len(jobs)} jobs, {', '.join(corner_names)}")
    results = run_all(jobs, log)
    written = []
    for cell, start, end, spans in parts:
        for corner, document in assemble(cell, levels, results[start:end], spans).items():
            path = table_path(lib_name, corner, cell.name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(document, indent=1))
            written.append(path)
    return written


# GRID REFINEMENT

def tidy(values):
    return [float(f"{value:.8g}") for value in values]


def refine_libraries(lib_names, shorts, passes=3, log=print):
    """Refine each arc's grid at every corner, then check its centres against the final bound."""
    arcs = []
    for lib_name in lib_names:
        levels = corners.fixed(lib_name)
        for short in shorts:
            cell = cells.load_cell(lib_name, short)
            for arc in cell.arcs:
                arcs.append({"lib": lib_name, "cell": cell, "arc": arc, "levels": levels, "passes": 0,
                             "done": False, "check": None})

    for number in range(passes + 1):
        pending = [entry for entry in arcs if not entry["done"]]
        if not pending:
            break
        jobs, spans = [], []
        for entry in pending:
            cell, arc, levels = entry["cell"], entry["arc"], entry["levels"]
            for group in (delay_jobs(cell, arc, levels, arc.index_1, arc.index_2),
                          delay_jobs(cell, arc, levels, refine.centres(arc.index_1), refine.centres(arc.index_2),
                                     "centres")):
                spans.append((len(jobs), len(jobs) + len(group)))
                jobs += group
        log(f"refinement pass {number + 1}: {len(pending)} arcs, {len(jobs)} jobs")
        results = run_all(jobs, log)

        for position, entry in enumerate(pending):
            arc = entry["arc"]
            grid, centre = (slowest(results[start:end]) for start, end in spans[2 * position:2 * position + 2])
            tables = {corner: {name: grid[corner]["tables"][name] for name in arc.tables} for corner in grid}
            centres = {corner: {name: centre[corner]["tables"][name] for name in arc.tables} for corner in centre}
            entry["passes"] = number
            if number < passes:
                step = refine.refine(arc.index_1, arc.index_2, tables, centres)
                if len(step.index_1) > len(arc.index_1) or len(step.index_2) > len(arc.index_2):
                    arc.index_1, arc.index_2 = tidy(step.index_1), tidy(step.index_2)
                    continue
            entry["check"] = refine.final_check(arc.index_1, arc.index_2, tables, centres)
            entry["done"] = True

    for lib_name in lib_names:
        write_grids(lib_name, [entry for entry in arcs if entry["lib"] == lib_name])
    return arcs


def write_grids(lib_name, entries):
    """Write the refined cells into the grid file; cells refined in another run keep their entries."""
    document = {"generator": "python -m frayguard refine", "cells": {}}
    path = grid_path(lib_name)
    if path.exists():
        document["cells"] = load_grids(lib_name)
        refined = load_constraint_document(lib_name)
        if refined:
            document["constraints"] = refined
    for name in {entry["cell"].name for entry in entries}:
        document["cells"][name] = {}
    for entry in entries:
        check = entry["check"]
        worst = check.worst
        document["cells"].setdefault(entry["cell"].name, {})[entry["arc"].key] = {
            "arc": entry["arc"].name,
            "index_1": entry["arc"].index_1,
            "index_2": entry["arc"].index_2,
            "passes": entry["passes"],
            "passed": bool(check.passed),
            "worst": worst.describe(),
            "worst_pct": round(float(worst.percent), 3),
            "worst_ps": round(float(worst.ps), 3),
        }
        if check.missed:
            document["cells"][entry["cell"].name][entry["arc"].key]["missed"] = {
                corner: {"worst": centre.describe(), "pct": round(float(centre.percent), 3),
                         "ps": round(float(centre.ps), 3)} for corner, centre in check.missed.items()}
    order = {kit.library(lib_name).cell(short): index for index, short in enumerate(kit.CELLS)}
    document["cells"] = dict(sorted(document["cells"].items(), key=lambda item: order.get(item[0], len(order))))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document, indent=1) + "\n")
    write_refinement_report(lib_name, document)
    return path


def write_refinement_report(lib_name, document):
    lines = [f"# Grid refinement, {lib_name}", "",
             f"Written by `python -m frayguard refine` into liberty/grids/{lib_name}.json. Each arc starts from the kit's",
             "index values and is measured at the centre of every grid cell at every corner. An interval gains its",
             "midpoint where a centre beside it misses by more than 2.5% or 1 ps, for at most three passes and 13 points",
             "an axis. An arc whose worst centre at a corner then misses by more than 5% or 2 ps leaves its whole cell",
             "out of that corner's library.", "",
             "| cell | arc | grid | passes | worst centre | status |", "|---|---|---|---|---|---|"]
    for cell_name, arcs in document["cells"].items():
        for entry in arcs.values():
            status = "passed" if entry["passed"] else f"missed at {', '.join(entry['missed'])}, cell left out there"
            lines.append(f"| {cell_name.split('__', 1)[1]} | {entry['arc']} | {len(entry['index_1'])} x "
                         f"{len(entry['index_2'])} | {entry['passes']} | {entry['worst']} | {status} |")
    path = kit.ROOT / "reports" / f"refinement_{lib_name}.md"
    path.write_text("\n".join(lines) + "\n")
    return path


# CONSTRAINT REFINEMENT

CENTRE_HALF = 0.01      # ns, half-width of the first centres' brackets, about the grid's linear value


def point_key(point):
    return tuple(tidy(point))


def table_points(index_1, index_2):
    return [point_key(point) for point in constraints.grid_points(index_1, index_2)]


def centre_axes(index_1, index_2):
    return tidy(refine.centres(index_1)), None if index_2 is None else tidy(refine.centres(index_2))


def grid_values(known, index_1, index_2):
    """A table of measured values on these axes, from a point -> value map."""
    values = [known[point] for point in table_points(index_1, index_2)]
    return values if index_2 is None else np.reshape(values, (len(index_1), len(index_2))).tolist()


def interpolate(known, index_1, index_2, point):
    """Liberty's linear value of a table at a point, from the measured values of its grid."""
    table = grid_values(known, index_1, index_2)
    if index_2 is None:
        return float(np.interp(point[0], index_1, table))
    return refine.bilinear(index_1, index_2, table, *point)


def parent_error(known, index_1, index_2, point):
    """|linear value less measured value| at the centre of the grid cell of these axes that holds a point."""
    middles = centre_axes(index_1, index_2)
    first = middles[0][refine.interval(index_1, point[0])]
    centre = (first, first) if index_2 is None else (first, middles[1][refine.interval(index_2, point[1])])
    return abs(interpolate(known, index_1, index_2, centre) - known[point_key(centre)])


class ConstraintGroup:
    """One constraint of a flop (its rise and fall tables share their axes) through its refinement:
    the axes, every value measured so far in each side state at each corner, and the outcome."""

    def __init__(self, lib_name, cell, constraint, levels):
        self.lib, self.cell, self.constraint, self.levels = lib_name, cell, constraint, levels
        self.cases = constraints.cases(constraint, cell.flop)
        self.known = [{level.name: {} for level in levels} for _case in self.cases]
        self.history = []           # axes of each pass before this one
        self.passes = 0
        self.done = False
        self.check = None
        self.tables_written = None  # corner -> table -> values on the final axes
        self.centre_rows = None

    @property
    def axes(self):
        return self.constraint.index_1, self.constraint.index_2

    def needed(self, points, number):
        return [point for point in points if point not in self.known[number][self.levels[0].name]]

    def tables(self, index_1, index_2):
        """Each table at each corner on these axes: the largest over its side states."""
        found = {}
        for level in self.levels:
            tables = largest_over_states((case.table, grid_values(self.known[number][level.name], index_1, index_2))
                                         for number, case in enumerate(self.cases))
            found[level.name] = {name: tables[name].tolist() for name in self.constraint.tables}
        return found

    def predictions(self, number, points, stage):
        """Bracket of each point at each corner about the linear value of the grid measured before it:
        the last pass's grid for new grid points, this pass's for centres."""
        if not self.history:
            if stage != "centres":
                return None
            source, parents = self.axes, None
        else:
            source, parents = (self.axes if stage == "centres" else self.history[-1]), self.history[-1]
        found = {}
        for level in self.levels:
            known = self.known[number][level.name]
            rows = []
            for point in points:
                centre = interpolate(known, *source, point)
                if parents is None:
                    half = CENTRE_HALF
                else:
                    error = parent_error(known, *parents, point)
                    half = error / 2 if stage == "centres" else error
                rows.append((centre, max(constraints.PREDICTED_HALF, half)))
            found[level.name] = rows
        return found


def constraint_groups(lib_names, shorts):
    groups = []
    for lib_name in lib_names:
        levels = corners.fixed(lib_name)
        for short in shorts:
            cell = cells.load_cell(lib_name, short)
            if cell.flop:
                groups += [ConstraintGroup(lib_name, cell, constraint, levels) for constraint in cell.constraints]
    return groups


def measure_stage(groups, number, stage, log):
    """Measure the points of one stage (the grid, or its centres) that no earlier stage measured."""
    jobs, plan = [], []
    for group in groups:
        cell, constraint = group.cell, group.constraint
        points = table_points(*centre_axes(*group.axes)) if stage == "centres" else table_points(*group.axes)
        for case_number, case in enumerate(group.cases):
            needed = group.needed(points, case_number)
            if not needed:
                continue
            if number == 0 and stage == "grid":
                # the kit's own points, the very job that `characterise` runs
                jobs.append(constraint_job(cell, constraint, case_number, case, group.levels))
                plan.append((group, case_number, needed, group.levels))
                continue
            predicted = group.predictions(case_number, needed, stage)
            # a job a corner where every point has its own bracket, so corners run side by side
            split = [group.levels] if predicted is None else [[level] for level in group.levels]
            for levels in split:
                tag = f"{constraint.key}_{case.table}_{case_number}_p{number}_{stage}_{suffix(levels)}"
                jobs.append(constraints.ConstraintJob(
                    cell, constraint, case, levels, fresh_level(cell.lib), constraint_load(cell),
                    folder(cell, "constraint_refine", tag), points=needed,
                    predictions=None if predicted is None else {level.name: predicted[level.name]
                                                                for level in levels}))
                plan.append((group, case_number, needed, levels))
    log(f"constraint refinement pass {number + 1}, {stage}: {len(jobs)} jobs, "
        f"{sum(len(job.points) * len(job.levels) for job in jobs)} points")
    results = run_all(jobs, log)
    for (group, case_number, needed, levels), result in zip(plan, results):
        for level in levels:
            values = result[level.name]["values"]
            if len(values) != len(needed):
                raise ValueError(f"{group.constraint.name}: {len(values)} values for {len(needed)} points")
            group.known[case_number][level.name].update(zip(needed, values))


def refine_constraints(lib_names, shorts, passes=3, log=print):
    """Refine each constraint group of each flop on its own axes by the rule of the delay tables, each
    centre measured by the same search as the grid points, then check its centres against the final
    bound. Points measured in an earlier pass are kept: a centre becomes a grid point when both of its
    intervals split."""
    groups = constraint_groups(lib_names, shorts)
    for number in range(passes + 1):
        pending = [group for group in groups if not group.done]
        if not pending:
            break
        for stage in ("grid", "centres"):
            measure_stage(pending, number, stage, log)
        crowded = []
        for group in pending:
            index_1, index_2 = group.axes
            tables = group.tables(index_1, index_2)
            centres = group.tables(*centre_axes(index_1, index_2))
            group.passes = number
            if number < passes:
                step = refine.refine_constraint(index_1, index_2, tables, centres)
                if step.added_1 or step.added_2:
                    group.history.append((index_1, index_2))
                    group.constraint.index_1 = tidy(step.index_1)
                    group.constraint.index_2 = None if index_2 is None else tidy(step.index_2)
                    if step.crowded:
                        crowded.append((group, step))
                    continue
            group.check = refine.check_constraint(index_1, index_2, tables, centres)
            group.tables_written = tables
            group.centre_rows = centre_rows(group, tables, centres)
            group.done = True

        # an axis asked for more midpoints than its room: measure them all, keep the worst of its own
        if crowded:
            measure_stage([group for group, _step in crowded], number, "candidates", log)
            for group, step in crowded:
                keep_midpoints(group, step, log)
    for lib_name in lib_names:
        write_constraint_grids(lib_name, [group for group in groups if group.lib == lib_name])
    return groups


def keep_midpoints(group, step, log=print):
    """Trim each crowded axis of a group to its room, from the grid measured on every midpoint asked for."""
    (old_1, old_2), (wide_1, wide_2) = group.history[-1], group.axes
    tables = [np.reshape(values, (len(wide_1), -1))
              for corner in group.tables(wide_1, wide_2).values() for values in corner.values()]
    index_1, index_2 = wide_1, wide_2
    if step.added_1 > step.room_1:
        index_1 = refine.choose_midpoints(old_1, wide_1, step.room_1,
                                          [table[:, j].tolist() for table in tables for j in range(table.shape[1])])
    if wide_2 is not None and step.added_2 > step.room_2:
        index_2 = refine.choose_midpoints(old_2, wide_2, step.room_2,
                                          [table[i, :].tolist() for table in tables for i in range(table.shape[0])])
    group.constraint.index_1 = tidy(index_1)
    group.constraint.index_2 = None if index_2 is None else tidy(index_2)
    log(f"{group.cell.name} {group.constraint.name}: kept {len(index_1)} of {len(wide_1)} related slews"
        + ("" if wide_2 is None else f", {len(index_2)} of {len(wide_2)} constrained slews"))


def centre_rows(group, tables, centres):
    """Worst centre of each table at each corner, against the final bound."""
    rows = []
    index_1, index_2 = group.axes
    for corner in tables:
        for name in group.constraint.tables:
            errors = refine.constraint_errors(index_1, index_2, tables[corner][name], centres[corner][name],
                                              name, corner)
            worst = refine.worst(errors, refine.FINAL_PCT, refine.FINAL_NS)
            rows.append({"table": name, "corner": corner, "pct": round(worst.percent, 3),
                         "ps": round(worst.ps, 3), "measured": round(worst.measured, 6),
                         "passed": bool(worst.ratio <= 1), "worst": refine.describe_constraint(worst, index_2 is None)})
    return rows


def constraint_entry(group):
    check = group.check
    index_1, index_2 = group.axes
    entry = {"constraint": group.constraint.name, "index_1": index_1, "index_2": index_2,
             "passes": group.passes, "passed": bool(check.passed),
             "worst": refine.describe_constraint(check.worst, index_2 is None),
             "worst_pct": round(float(check.worst.percent), 3), "worst_ps": round(float(check.worst.ps), 3),
             "centres": group.centre_rows, "tables": group.tables_written}
    if check.missed:
        entry["missed"] = {corner: {"worst": refine.describe_constraint(centre, index_2 is None),
                                    "pct": round(float(centre.percent), 3), "ps": round(float(centre.ps), 3)}
                           for corner, centre in check.missed.items()}
    return entry


def write_constraint_grids(lib_name, groups):
    """The refined constraint groups into the grid file, beside the arcs; other cells keep theirs."""
    path = grid_path(lib_name)
    document = json.loads(path.read_text()) if path.exists() else {"generator": "python -m frayguard refine",
                                                                  "cells": {}}
    found = document.setdefault("constraints", {})
    for name in {group.cell.name for group in groups}:
        found[name] = {}
    for group in groups:
        found[group.cell.name][group.constraint.key] = constraint_entry(group)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document, indent=1) + "\n")
    write_centre_report(lib_name, found)
    return path


def load_constraint_document(lib_name):
    """Cell -> constraint key -> refined group, of every flop in the grid file."""
    path = grid_path(lib_name)
    if not path.exists():
        raise FileNotFoundError(f"grid file missing: {path} (python -m frayguard refine writes it)")
    try:
        return json.loads(path.read_text()).get("constraints", {})
    except ValueError as error:
        raise ValueError(f"grid file {path} cannot be read: {error}") from None


def load_constraint_grids(lib_name, cell):
    """The refined constraint groups of a flop from the grid file; a flop without them is an error."""
    found = load_constraint_document(lib_name).get(cell.name)
    path = grid_path(lib_name)
    if found is None:
        raise KeyError(f"{cell.name}: no refined constraints in {path}")
    for constraint in cell.constraints:
        if constraint.key not in found:
            raise KeyError(f"{cell.name} {constraint.name}: no refined constraint in {path}")
    return found


def write_centre_report(lib_name, found):
    lines = [f"# Constraint centres, {lib_name}", "",
             "Written by `python -m frayguard refine-constraints` into liberty/grids/" + lib_name + ".json. Each",
             "constraint group starts from the kit's three-point axes and is measured at the centre of every grid",
             "cell at every corner by the same search as its grid points, to an interval of at most 0.25 ps. An",
             "interval gains its midpoint where a centre beside it misses by more than 2.5% or 1 ps, for at most",
             "three passes and 13 points an axis. A table whose worst centre then misses 5% or 2 ps leaves the",
             "cell out of that corner's library. The worst centre of each table at each corner is given against",
             "the value Liberty interpolates there, on the final axes.", "",
             "| cell | constraint | grid | passes | table | corner | worst centre (ps) | (%) | measured there (ns) "
             "| status |", "|---|---|---|---|---|---|---|---|---|---|"]
    for cell_name, groups in found.items():
        for entry in groups.values():
            grid = f"{len(entry['index_1'])}" + ("" if entry["index_2"] is None else f" x {len(entry['index_2'])}")
            for row in entry["centres"]:
                lines.append(f"| {cell_name.split('__', 1)[1]} | {entry['constraint']} | {grid} | {entry['passes']} "
                             f"| {row['table']} | {row['corner']} | {row['ps']:+.2f} | {row['pct']:+.2f} | "
                             f"{row['measured']:.4f} | {'within 5% or 2 ps' if row['passed'] else 'MISSED, cell left out'} |")
    path = kit.ROOT / "reports" / f"constraint_centres_{lib_name}.md"
    path.write_text("\n".join(lines) + "\n")
    return path
