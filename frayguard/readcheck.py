import argparse
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import assemble, corners

# OpenSTA asks every three_state_disable group for transition tables, which ours do not have
ALLOWED = re.compile(r"^Warning 1210: (?P<path>\S+) line (?P<line>\d+), missing (?P<edge>rise|fall)_transition\.$")
TIMING = re.compile(r"^\s*timing\s*\(\s*\)\s*\{")
TIMING_TYPE = re.compile(r'^\s*timing_type\s*:\s*"?(?P<kind>\w+)"?\s*;')


class ReadError(RuntimeError):
    pass


def complaints(path):
    """Warning and error lines of OpenSTA reading one Liberty file."""
    if shutil.which("sta") is None:
        raise ReadError("OpenSTA (sta) is not on PATH")
    path = Path(path)
    if not path.exists():
        raise ReadError(f"{path} missing")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "read.tcl"
        script.write_text(f"read_liberty {path}\nputs \"read [llength [get_lib_cells */*]] cells\"\n")
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or not re.search(r"^read \d+ cells$", output, re.MULTILINE):
        raise ReadError(f"OpenSTA could not read {path}:\n{output}")
    return [line.strip() for line in output.splitlines() if line.startswith(("Warning", "Error"))]


def disable_lines(text):
    """Line numbers of the timing groups whose timing_type is a three_state_disable kind."""
    found, group = set(), None
    for number, line in enumerate(text.splitlines(), 1):
        if TIMING.match(line):
            group = number
            continue
        match = TIMING_TYPE.match(line)
        if match and group is not None and match.group("kind").startswith("three_state_disable"):
            found.add(group)
    return found


def unexpected(path, lines):
    """Complaints other than a missing transition of a three_state_disable group."""
    allowed = disable_lines(Path(path).read_text())
    left = []
    for line in lines:
        match = ALLOWED.match(line)
        if match and Path(match.group("path")).name == Path(path).name and int(match.group("line")) in allowed:
            continue
        left.append(line)
    return left


def main(argv=None, prog="python -m frayguard check-read"):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--lib", action="append", required=True)
    arguments = parser.parse_args(argv)
    failed = False
    for lib_name in arguments.lib:
        for level in corners.fixed(lib_name):
            path = assemble.built_path(lib_name, level.name)
            try:
                lines = complaints(path)
                left = unexpected(path, lines)
            except (ReadError, OSError) as error:
                print(f"check-read {lib_name} {level.name}: FAIL {error}")
                failed = True
                continue
            allowed = len(lines) - len(left)
            print(f"check-read {lib_name} {level.name}: {len(left)} complaints, "
                  f"{allowed} missing transitions of three_state_disable groups")
            for line in left:
                print(f"  {line}")
            failed = failed or bool(left)
    print("check-read: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0
