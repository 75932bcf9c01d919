import json
import os
import time
from concurrent.futures import ProcessPoolExecutor

from . import cells, corners, kit, refine
from .assemble import table_path
from .characterise import CapacitanceJob, DelayJob, LeakageJob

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
        return {}
    return json.loads(path.read_text())["cells"]


def apply_grids(cell, grids):
    """The committed index lists of each arc; an arc that failed its last refinement check is left out."""
    kept = []
    for arc in cell.arcs:
        entry = grids.get(cell.name, {}).get(arc.key)
        if entry:
            arc.index_1 = list(entry["index_1"])
            arc.index_2 = list(entry["index_2"])
            if not entry["passed"]:
                continue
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


def cell_jobs(cell, levels):
    suffix = "_".join(level.name.split("_")[-1] for level in levels)
    jobs = [DelayJob(cell, arc, levels, arc.index_1, arc.index_2, folder(cell, "delay", f"{arc.key}_{suffix}"))
            for arc in cell.arcs]
    jobs.append(CapacitanceJob(cell, levels, folder(cell, "capacitance", suffix)))
    jobs.append(LeakageJob(cell, levels, folder(cell, "leakage", suffix)))
    return jobs


def assemble(cell, levels, results):
    """Table files, one per corner, from the results of cell_jobs."""
    delay_results = results[:len(cell.arcs)]
    capacitance, leakage = results[len(cell.arcs)], results[len(cell.arcs) + 1]
    documents = {}
    for level in levels:
        arcs = []
        for arc, result in zip(cell.arcs, delay_results):
            arcs.append({"output": arc.output, "related_pin": arc.related, "timing_type": arc.timing_type,
                         "timing_sense": arc.timing_sense, "when": arc.when,
                         "index_1": arc.index_1, "index_2": arc.index_2,
                         "tables": result[level.name]["tables"]})
        documents[level.name] = {
            "generator": "python -m frayguard characterise",
            "lib": cell.lib, "cell": cell.name, "corner": level.name,
            "vdd": level.vdd, "params": level.params(), "area": cell.area,
            "inputs": capacitance[level.name],
            "outputs": {pin: {"function": function} for pin, function in cell.outputs.items()},
            "leakage": leakage[level.name]["leakage"],
            "cell_leakage_power": leakage[level.name]["cell_leakage_power"],
            "arcs": arcs,
        }
    return documents


def characterise(lib_name, corner_names, shorts, log=print):
    levels = corners.by_name(lib_name, corner_names)
    grids = load_grids(lib_name)
    chosen = [load(lib_name, short, grids) for short in shorts]
    jobs, spans = [], []
    for cell in chosen:
        cell_list = cell_jobs(cell, levels)
        spans.append((cell, len(jobs), len(jobs) + len(cell_list)))
        jobs += cell_list
    log(f"characterise {lib_name}: {len(jobs)} jobs, {', '.join(corner_names)}")
    results = run_all(jobs, log)
    written = []
    for cell, start, end in spans:
        for corner, document in assemble(cell, levels, results[start:end]).items():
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
        jobs = []
        for entry in pending:
            cell, arc, levels = entry["cell"], entry["arc"], entry["levels"]
            suffix = "_".join(level.name.split("_")[-1] for level in levels)
            jobs.append(DelayJob(cell, arc, levels, arc.index_1, arc.index_2,
                                 folder(cell, "delay", f"{arc.key}_{suffix}")))
            jobs.append(DelayJob(cell, arc, levels, refine.centres(arc.index_1), refine.centres(arc.index_2),
                                 folder(cell, "centres", f"{arc.key}_{suffix}")))
        log(f"refinement pass {number + 1}: {len(pending)} arcs, {len(jobs)} jobs")
        results = run_all(jobs, log)

        for position, entry in enumerate(pending):
            arc = entry["arc"]
            grid, centre = results[2 * position], results[2 * position + 1]
            tables = {corner: {name: grid[corner]["tables"][name] for name in refine.TABLES} for corner in grid}
            centres = {corner: {name: centre[corner]["tables"][name] for name in refine.TABLES} for corner in centre}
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
    document = {"generator": "python -m frayguard refine", "cells": {}}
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
    path = grid_path(lib_name)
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
