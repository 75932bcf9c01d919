import re

from . import kit

PENDING = kit.ROOT / "signoff" / "pending"
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class DroppedArc(RuntimeError):
    pass


def rows(path=None):
    """Key and reason of every row of the pending list; a line without both is an error."""
    path = PENDING if path is None else path
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        found[match.group(1)] = match.group(2)
    return found


def dropped_arc_key(lib_name, cell_name, arc_key):
    return f"frayguard:arc:{lib_name}/{kit.library(lib_name).short(cell_name)}/{arc_key}"


def measured_error(entry):
    return f"{entry['worst_pct']:+.2f}%"


def check_dropped(lib_name, cell_name, missing, grids, path=None):
    """Every arc of the kit left out of a written cell needs a pending row with its measured error."""
    path = PENDING if path is None else path
    listed = rows(path) if missing else {}
    for arc_key in missing:
        entry = grids.get(cell_name, {}).get(arc_key)
        key = dropped_arc_key(lib_name, cell_name, arc_key)
        if entry is None or entry.get("passed", True):
            raise DroppedArc(f"{cell_name} arc {arc_key} is missing from its tables, and its grid shows no failed "
                             "refinement check")
        error = measured_error(entry)
        if key not in listed:
            raise DroppedArc(f"{cell_name} arc {arc_key} is left out (worst centre {error}), and "
                             f"{path.name} has no row {key}")
        if error not in listed[key]:
            raise DroppedArc(f"pending row {key} does not give the arc's measured error {error}")
