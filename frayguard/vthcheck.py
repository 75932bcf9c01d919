import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import corners, devices, extract, kit, netlists, spice
from .characterise import cell_models

LIMIT = 0.01          # of a non-zero level
STILL = 1e-4          # relative move allowed at a zero level
PARAM_NAMES = ("nbti", "pbti", "vbp", "vbn", "vdd")
KIND_NAMES = {"p": "PMOS", "n": "NMOS"}
COMMAND = "python -m frayguard.vthcheck"
REPORT = kit.ROOT / "reports" / "vth_check.md"
RUNS = kit.BUILD / "runs"
SHOWN_FAILURES = 20


class CheckError(RuntimeError):
    pass


# COMPARISON RULE

def passes(shift, level):
    if level == 0:
        return abs(shift) <= STILL
    return abs(shift - level) <= LIMIT * abs(level)


def level_of(kind, level):
    return level.nbti if kind == "p" else level.pbti


@dataclass(frozen=True)
class Shift:
    lib: str
    cell: str
    device: str
    kind: str
    corner: str
    level: float
    fresh: float       # |Vth| at the fresh corner
    aged: float        # |Vth| at this corner

    @property
    def relative(self):
        return (self.aged - self.fresh) / self.fresh

    @property
    def error(self):
        return self.relative - self.level

    def passes(self):
        return passes(self.relative, self.level)

    def describe(self):
        parameter = "nbti" if self.kind == "p" else "pbti"
        return (f"{self.lib} {self.cell} {self.device} ({KIND_NAMES[self.kind]}) at {self.corner}: "
                f"|Vth| {self.fresh:.5f} V to {self.aged:.5f} V, shift {100 * self.relative:+.3f}% "
                f"against {parameter} {100 * self.level:g}%")


# NETLIST DEVICES

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    tail: str          # model and parameters exactly as written
    kind: str


def read_devices(path):
    """Cell name and device lines of one written netlist."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"netlist missing: {path}")
    text = path.read_text()
    match = re.search(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CheckError(f"{path}: no subcircuit")
    cell = match.group(1)
    _ports, parsed, _capacitors = extract.parse_subckt(text, cell)

    lines = {}
    for line in extract.join_continuations(text):
        words = line.split()
        if words and words[0][0] in "xX":
            if words[0] in lines:
                raise CheckError(f"{path}: device {words[0]} written twice")
            lines[words[0]] = line

    found = []
    for device in parsed:
        tail = lines[device["name"]].split(None, 5)[5]
        model = device["model"].removesuffix(devices.AGED_SUFFIX)
        found.append(Device(device["name"], device["model"], tail, extract.polarity(model)))
    if not found:
        raise CheckError(f"{path}: {cell} has no devices")
    return cell, found


# DECK

def measure_name(level_index, device_index):
    return f"m{level_index}_{device_index}"


def param_name(level_index, name):
    return f"p{level_index}_{name}"


def deck(cell_devices, levels, aged):
    lines = [f"vp{name} p{name} 0 {{{name}}}" for name in PARAM_NAMES]
    for index, device in enumerate(cell_devices):
        drain = devices.VDS if device.kind == "n" else -devices.VDS
        gate = "gn" if device.kind == "n" else "gp"
        lines.append(f"vd{index} d{index} 0 {drain}")
        lines.append(f"x{index} d{index} {gate} 0 0 {device.tail}")

    control = []
    for level_index, level in enumerate(levels):
        control.append(f"* level {level.name}")
        values = {**level.params(), "vdd": level.vdd}
        control += [f"alterparam {name}={values[name]}" for name in PARAM_NAMES]
        control.append("reset")
        first = True
        for kind, sweep in (("n", "dc vgn 0 1.8 0.5m"), ("p", "dc vgp 0 -1.8 -0.5m")):
            members = [index for index, device in enumerate(cell_devices) if device.kind == kind]
            if not members:
                continue
            control.append(sweep)
            if first:
                for name in PARAM_NAMES:
                    tag = param_name(level_index, name)
                    control += [f"let {tag} = v(p{name})[0]", f"echo \"@@ {tag} = $&{tag}\""]
                first = False
            for index in members:
                device = cell_devices[index]
                target = devices.CURRENT_PER_SQUARE * (devices.parse_size(device.tail, "w")
                                                      / devices.parse_size(device.tail, "l"))
                tag = measure_name(level_index, index)
                control += [f"let id{index} = abs(i(vd{index}))",
                            f"meas dc {tag} when id{index}={target:.6e}",
                            f"echo \"@@ {tag} = $&{tag}\""]

    include = f'.include "{aged}"'
    return spice.render("threshold.sp", models=cell_models(), include=include,
                        devices="\n".join(lines), sweeps="\n".join(control))


def expected_names(cell, cell_devices, levels):
    """Every printed name with the point it belongs to, for messages."""
    names = {}
    for level_index, level in enumerate(levels):
        for name in PARAM_NAMES:
            names[param_name(level_index, name)] = f"{cell} parameter {name} at {level.name}"
        for index, device in enumerate(cell_devices):
            names[measure_name(level_index, index)] = f"{cell} {device.name} ({device.model}) at {level.name}"
    return names


def read_values(text, names):
    """Parse the printed lines and name the cell, device and corner of a bad one."""
    try:
        return spice.parse(text, list(names), prefix="@@ ")
    except spice.MeasureError as error:
        points = [names[word] for word in re.findall(r"\b[mp]\d+_\w+\b", str(error)) if word in names]
        where = "; ".join(dict.fromkeys(points)) or "no known point"
        raise CheckError(f"{error} [{where}]") from None


def check_level_params(values, level_index, level):
    wanted = {**level.params(), "vdd": level.vdd}
    for name in PARAM_NAMES:
        printed = values[param_name(level_index, name)]
        if abs(printed - wanted[name]) > 1e-9:
            raise CheckError(f"corner {level.name} ran with {name} = {printed}, not {wanted[name]}")


def fresh_index(levels):
    for index, level in enumerate(levels):
        if not any(level.params().values()):
            return index
    raise CheckError("no fresh corner (all parameters zero) among " + ", ".join(level.name for level in levels))


def first_error(log):
    if not log.exists():
        return "no log"
    for line in log.read_text(errors="replace").splitlines():
        if line.lstrip().lower().startswith("error"):
            return line.strip()
    return "no error line in the log"


# ONE NETLIST

@dataclass(frozen=True)
class Job:
    lib: str
    path: Path
    aged: Path
    folder: Path


def check_netlist(job):
    """Thresholds of every device of one netlist at every fixed corner, in one ngspice run."""
    levels = corners.fixed(job.lib)
    fresh = fresh_index(levels)
    cell, cell_devices = read_devices(job.path)
    names = expected_names(cell, cell_devices, levels)

    try:
        text = spice.run(deck(cell_devices, levels, Path(job.aged).resolve()), job.folder, "vth")
    except spice.MeasureError as error:
        raise CheckError(f"{job.lib} {cell}: {error}: {first_error(Path(job.folder) / 'vth.log')}") from None
    values = read_values(text, names)

    shifts = []
    for level_index, level in enumerate(levels):
        check_level_params(values, level_index, level)
        for index, device in enumerate(cell_devices):
            before = abs(values[measure_name(fresh, index)])
            after = abs(values[measure_name(level_index, index)])
            if before <= 0:
                raise CheckError(f"{job.lib} {cell} {device.name}: zero fresh threshold")
            shifts.append(Shift(job.lib, cell, device.name, device.kind, level.name,
                                level_of(device.kind, level), before, after))
    return shifts


# ALL NETLISTS

def collect(folder, libraries=None, cells=None):
    """Every written netlist; each library must hold every cell."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"netlist folder missing: {folder}")
    libraries = libraries or list(kit.LIBRARIES)
    cells = cells or kit.CELLS
    found, missing = [], []
    for name in libraries:
        lib = kit.library(name)
        for short in cells:
            path = folder / name / f"{lib.cell(short)}.spice"
            if not path.exists():
                missing.append(str(path))
        found += [(name, path) for path in sorted((folder / name).glob("*.spice"))]
    unknown = [path.name for path in folder.iterdir() if path.is_dir() and path.name not in libraries]
    if missing:
        raise CheckError("netlists missing: " + ", ".join(missing))
    if unknown:
        raise CheckError(f"netlists of unknown libraries under {folder}: {', '.join(unknown)}")
    return found


def run_all(jobs, workers):
    shifts, failures = [], []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(check_netlist, job)) for job in jobs]
        for job, future in futures:
            try:
                shifts += future.result()
            except Exception as error:
                failures.append(f"{job.path}: {error}")
    return shifts, failures


# REPORT

@dataclass
class Row:
    lib: str
    corner: str
    devices: int = 0
    pmos_level: float | None = None
    nmos_level: float | None = None
    pmos_error: float | None = None
    nmos_error: float | None = None


def worst(errors):
    """Largest error by magnitude, with its sign."""
    best = None
    for error in errors:
        if best is None or abs(error) > abs(best):
            best = error
    return best


def summary(shifts):
    rows = {}
    for shift in shifts:
        rows.setdefault((shift.lib, shift.corner), []).append(shift)
    result = []
    for (lib, corner), group in rows.items():
        row = Row(lib, corner, len(group))
        for kind in ("p", "n"):
            members = [shift for shift in group if shift.kind == kind]
            if members:
                setattr(row, f"{KIND_NAMES[kind].lower()}_level", members[0].level)
                setattr(row, f"{KIND_NAMES[kind].lower()}_error", worst(shift.error for shift in members))
        result.append(row)
    return result


def error_text(error, level):
    if error is None:
        return "none"
    if level == 0:
        return f"{100 * error:+.4f}"
    return f"{100 * error:+.3f} ({100 * error / level:+.2f}% of level)"


def level_text(value):
    return "none" if value is None else f"{100 * value:g}%"


def write_report(rows, failures, path, command, seconds, netlist_count):
    verdict = "fail" if failures else "pass"
    lines = ["# Threshold check", "",
             f"Made by `{command}` in {seconds:.1f} s on {netlist_count} netlists.", "",
             "Every device of every written netlist is measured in ngspice at each fixed corner with the "
             "constant-current method, on its device line as written. A PMOS |Vth| must move by the "
             "corner's nbti and an NMOS Vth by its pbti, relative to the fresh corner. The error is the "
             "measured relative shift less the level, in percentage points of the fresh threshold. It must "
             f"stay within {100 * LIMIT:g}% of a non-zero level, given in brackets, and within "
             f"{100 * STILL:g} points for a zero level.", "",
             "| library | corner | devices | PMOS level | worst PMOS error | NMOS level | worst NMOS error |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.lib} | {row.corner} | {row.devices} | {level_text(row.pmos_level)} | "
                     f"{error_text(row.pmos_error, row.pmos_level)} | {level_text(row.nmos_level)} | "
                     f"{error_text(row.nmos_error, row.nmos_level)} |")
    lines += ["", f"Result: {verdict}."]
    if failures:
        lines += ["", f"{len(failures)} failures, the first {min(len(failures), SHOWN_FAILURES)} below.", ""]
        lines += [f"- {failure}" for failure in failures[:SHOWN_FAILURES]]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# COMMAND

def main(argv=None, prog=COMMAND):
    parser = argparse.ArgumentParser(prog=prog, description="threshold shift of every device of every netlist")
    parser.add_argument("--netlists", type=Path, default=netlists.NETLIST_DIR)
    parser.add_argument("--aged", type=Path, default=netlists.AGED_MODELS)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    command = " ".join([prog] + list(argv if argv is not None else sys.argv[1:]))
    start = time.monotonic()

    try:
        if not arguments.aged.exists():
            raise CheckError(f"aged device models missing: {arguments.aged}")
        found = collect(arguments.netlists)
    except CheckError as error:
        write_report([], [str(error)], arguments.report, command, time.monotonic() - start, 0)
        print(f"vthcheck: {error}", file=sys.stderr)
        return 1

    jobs = [Job(lib, path, arguments.aged, RUNS / f"vth_{lib}_{path.stem}") for lib, path in found]
    shifts, failures = run_all(jobs, max(1, min(arguments.workers, len(jobs))))
    failures += [shift.describe() for shift in shifts if not shift.passes()]
    seconds = time.monotonic() - start
    write_report(summary(shifts), failures, arguments.report, command, seconds, len(jobs))

    if failures:
        for failure in failures[:SHOWN_FAILURES]:
            print(f"vthcheck: {failure}", file=sys.stderr)
        if len(failures) > SHOWN_FAILURES:
            print(f"vthcheck: {len(failures) - SHOWN_FAILURES} more in {arguments.report}", file=sys.stderr)
        print(f"vthcheck: FAIL, {len(failures)} failures", file=sys.stderr)
        return 1
    print(f"vthcheck: pass, {len(shifts)} device corners in {len(jobs)} netlists, {seconds:.1f} s, "
          f"report {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
