import re

from . import kit

PENDING = kit.ROOT / "signoff" / "pending"
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class LeftOut(RuntimeError):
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


def left_out_key(lib_name, cell_name, corner):
    """signoff's row for a cell missing from one corner's library."""
    return f"{lib_name}:liberty:{cell_name}/{corner}/present"


def measured_error(error):
    return f"{error['pct']:+.2f}%"


def error_text(error):
    """A missed table's name with its figure beside it, as a row gives it."""
    return f"{error['arc']} {measured_error(error)}"


def gives(row, error):
    # the name must not be the tail of a longer one, such as A1->Y of XA1->Y
    return re.search(r"(?<![\w>-])" + re.escape(error_text(error)), row) is not None


def check_left_out(lib_name, cell_name, corner, errors, path=None):
    """A cell left out of a corner's library needs a pending row that gives each measured error."""
    path = PENDING if path is None else path
    key = left_out_key(lib_name, cell_name, corner)
    listed = rows(path)
    figures = ", ".join(error_text(error) for error in errors)
    if key not in listed:
        raise LeftOut(f"{cell_name} is left out at {corner} ({figures}), and {path.name} has no row {key}")
    absent = [error for error in errors if not gives(listed[key], error)]
    if absent:
        raise LeftOut(f"pending row {key} does not give {error_text(absent[0])}, the table's name with its "
                      f"measured error beside it")
