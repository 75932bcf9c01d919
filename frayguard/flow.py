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
    """Run independent jobs on a local process pool; the first failure stops the run."""
    results = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=min(workers(), max(1, len(jobs)))) as pool:
        futures = {pool.submit(run_job, job): index for index, job in enumerate(jobs)}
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


def missed_corners(cell_name, grids, lib_name):
    """Corner -> the measured errors of every arc of a cell that missed its last refinement check there."""
    found = {}
    for key, entry in grids.get(cell_name, {}).items():
        missed = entry.get("missed", {})
        if not entry["passed"] and not missed:
            raise ValueError(f"{cell_name} arc {key} failed its refinement check at no corner named in "
                             f"{grid_path(lib_name)}")
        for corner, error in missed.items():
            found.setdefault(corner, []).append({"arc": entry["arc"], **error})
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
            jobs.append(constraint_job(cell, constraint, constraint, number, case, levels, "constraint"))
            parts.append(("constraint", constraint, case))
    return jobs, parts


def flop_capacitance_jobs(cell, levels):
    """One capacitance job a stored bit and clock phase, each with its own initial condition."""
    return [FlopCapacitanceJob(cell, levels, folder(cell, "capacitance", f"{bit}{'_master' if master else ''}_"
                                                    f"{suffix(levels)}"), bit, master)
            for bit in (0, 1) for master in (False, True)]


def constraint_job(cell, constraint, grid, number, case, levels, kind):
    """A bisection job of one constraint table and side state over a grid (the constraint's own, or its
    centres); the folder is named after the constraint, so `centres` and `characterise` share runs."""
    return constraints.ConstraintJob(
        cell, grid, case, levels, fresh_level(cell.lib), constraint_load(cell),
        folder(cell, kind, f"{constraint.key}_{case.table}_{number}_{suffix(levels)}"))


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
            tables = {}
            for case, result in found[constraint.key]:
                values = np.array(result[level.name]["values"])
                if constraint.index_2 is not None:
                    values = values.reshape(len(constraint.index_1), len(constraint.index_2))
                tables[case.table] = values if case.table not in tables else np.maximum(tables[case.table], values)
            entries.append({"pin": constraint.pin, "related_pin": constraint.related,
                            "timing_type": constraint.timing_type, "index_1": constraint.index_1,
                            "index_2": constraint.index_2,
                            "tables": {name: tables[name].tolist() for name in constraint.tables}})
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


# CONSTRAINT CENTRES

def constraint_centres(lib_names, shorts, log=print):
    """Every constraint table of each flop at the centre of every grid cell at every corner, against
    the linear value of the grid around it. The kit's three-point axes are kept, and the errors are
    reported rather than refined."""
    jobs, plan = [], []
    for lib_name in lib_names:
        levels = corners.fixed(lib_name)
        for short in shorts:
            cell = cells.load_cell(lib_name, short)
            if not cell.flop:
                continue
            for constraint in cell.constraints:
                middle = cells.Constraint(
                    constraint.pin, constraint.related, constraint.timing_type, constraint.tables,
                    list(refine.centres(constraint.index_1)),
                    None if constraint.index_2 is None else list(refine.centres(constraint.index_2)))
                for number, case in enumerate(constraints.cases(constraint, cell.flop)):
                    for grid, kind in ((constraint, "constraint"), (middle, "constraint_centres")):
                        jobs.append(constraint_job(cell, constraint, grid, number, case, levels, kind))
                        plan.append((lib_name, cell, constraint, case.table, kind))
    log(f"constraint centres: {len(jobs)} jobs")
    results = run_all(jobs, log)

    found = {}
    for (lib_name, cell, constraint, table, kind), result in zip(plan, results):
        entry = found.setdefault((lib_name, cell.name, constraint.key, table),
                                 {"constraint": constraint, "grid": {}, "centres": {}})
        side = entry["grid" if kind == "constraint" else "centres"]
        for corner, values in result.items():
            measured = np.asarray(values["values"])
            side[corner] = measured if corner not in side else np.maximum(side[corner], measured)
    rows = []
    for (lib_name, cell_name, _key, table), entry in found.items():
        constraint = entry["constraint"]
        for corner in entry["grid"]:
            error, measured = constraint_centre_errors(constraint, entry["grid"][corner], entry["centres"][corner])
            worst = int(np.argmax(np.abs(error)))
            rows.append((lib_name, cell_name, constraint.name, table, corner, float(error[worst]),
                         float(measured[worst])))
    for lib_name in lib_names:
        write_centre_report(lib_name, [row for row in rows if row[0] == lib_name])
    return rows


def constraint_centre_errors(constraint, grid, measured):
    """Liberty's value at each grid-cell centre less the measured one, and the measured values, in row
    order; grid and measured are flat, as a constraint job gives them."""
    grid, measured = np.asarray(grid, dtype=float), np.asarray(measured, dtype=float)
    if constraint.index_2 is None:
        if grid.shape != (len(constraint.index_1),) or measured.shape != (len(constraint.index_1) - 1,):
            raise ValueError(f"{constraint.name}: {grid.shape} grid and {measured.shape} centre values")
        interpolated = (grid[:-1] + grid[1:]) / 2
        return interpolated - measured, measured
    errors = refine.centre_errors(constraint.index_1, constraint.index_2,
                                  grid.reshape(len(constraint.index_1), len(constraint.index_2)),
                                  measured.reshape(len(constraint.index_1) - 1, len(constraint.index_2) - 1))
    return errors.error.ravel(), errors.measured.ravel()


def write_centre_report(lib_name, rows):
    lines = [f"# Constraint centres, {lib_name}", "",
             "Written by `python -m frayguard centres`. Each constraint table keeps the kit's three-point axes and is",
             "measured again at the centre of every grid cell at every corner, by the same bisection. The worst",
             "centre of each table and corner is given against the value Liberty interpolates there.", "",
             "| cell | constraint | table | corner | worst centre (ps) | measured there (ns) |",
             "|---|---|---|---|---|---|"]
    for _lib, cell_name, name, table, corner, error, measured in rows:
        lines.append(f"| {cell_name.split('__', 1)[1]} | {name} | {table} | {corner} | {error * 1000:+.2f} | "
                     f"{measured:.4f} |")
    path = kit.ROOT / "reports" / f"constraint_centres_{lib_name}.md"
    path.write_text("\n".join(lines) + "\n")
    return path
