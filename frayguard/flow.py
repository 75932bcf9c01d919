import json
import os
import time
from concurrent.futures import ProcessPoolExecutor

from . import cells, corners, kit, refine
from .assemble import table_path, tables_key
from .characterise import CapacitanceJob, LeakageJob, OffCapacitanceJob, slowest, state_jobs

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
    """The committed index lists of each arc; an arc that failed its last refinement check is left out.

    An arc with no committed grid is an error, never a fall back to the kit's index values.
    """
    kept = []
    for arc in cell.arcs:
        entry = grids.get(cell.name, {}).get(arc.key)
        if entry is None:
            raise KeyError(f"{cell.name} {arc.name}: no grid in {grid_path(cell.lib)}")
        arc.index_1 = list(entry["index_1"])
        arc.index_2 = list(entry["index_2"])
        if entry["passed"]:
            kept.append(arc)
    cell.arcs = kept
    return cell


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
    return state_jobs(cell, arc, levels, slews, loads, folder(cell, kind, f"{arc.key}_{suffix(levels)}"))


def cell_jobs(cell, levels):
    """Delay jobs of every arc (one a side state), then capacitance, leakage and the capacitance of
    three-state outputs; and each arc's span."""
    jobs, spans = [], []
    for arc in cell.arcs:
        group = delay_jobs(cell, arc, levels, arc.index_1, arc.index_2)
        spans.append((len(jobs), len(jobs) + len(group)))
        jobs += group
    jobs.append(CapacitanceJob(cell, levels, folder(cell, "capacitance", suffix(levels))))
    jobs.append(LeakageJob(cell, levels, folder(cell, "leakage", suffix(levels))))
    if cell.three_state:
        jobs.append(OffCapacitanceJob(cell, levels, folder(cell, "off_capacitance", suffix(levels))))
    return jobs, spans


def arc_entry(arc, index_1, index_2, tables):
    """One arc of a table file."""
    entry = {"output": arc.output, "related_pin": arc.related, "timing_type": arc.timing_type,
             "timing_sense": arc.timing_sense, "when": arc.when, "index_1": index_1, "index_2": index_2,
             "tables": tables}
    if arc.power_when != arc.when:
        entry["power_when"] = arc.power_when
    return entry


def assemble(cell, levels, results, spans):
    """Table files, one per corner, from the results of cell_jobs."""
    delay_results = [slowest(results[start:end]) for start, end in spans]
    extra = results[spans[-1][1] if spans else 0:]
    capacitance, leakage = extra[0], extra[1]
    off = extra[2] if cell.three_state else {}
    key = tables_key(cell)
    documents = {}
    for level in levels:
        arcs = [arc_entry(arc, arc.index_1, arc.index_2, result[level.name]["tables"])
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
            "inputs": capacitance[level.name],
            "outputs": outputs,
            "leakage": leakage[level.name]["leakage"],
            "cell_leakage_power": leakage[level.name]["cell_leakage_power"],
            "arcs": arcs,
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
             "an axis. An arc whose worst centre then misses by more than 5% or 2 ps is left out of the library.", "",
             "| cell | arc | grid | passes | worst centre | status |", "|---|---|---|---|---|---|"]
    for cell_name, arcs in document["cells"].items():
        for entry in arcs.values():
            status = "written" if entry["passed"] else "left out"
            lines.append(f"| {cell_name.split('__', 1)[1]} | {entry['arc']} | {len(entry['index_1'])} x "
                         f"{len(entry['index_2'])} | {entry['passes']} | {entry['worst']} | {status} |")
    path = kit.ROOT / "reports" / f"refinement_{lib_name}.md"
    path.write_text("\n".join(lines) + "\n")
    return path
