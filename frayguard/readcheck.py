import argparse
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import assemble, corners

COUNT = re.compile(r"^read \d+ cells$")


class ReadError(RuntimeError):
    pass


def complaints(path):
    """Every line OpenSTA prints while reading one Liberty file, but for the script's own count."""
    if shutil.which("sta") is None:
        raise ReadError("OpenSTA (sta) is not on PATH")
    path = Path(path)
    if not path.exists():
        raise ReadError(f"{path} missing")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "read.tcl"
        script.write_text(f"read_liberty {path}\nputs \"read [llength [get_lib_cells */*]] cells\"\n")
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or not any(COUNT.match(line) for line in output.splitlines()):
        raise ReadError(f"OpenSTA could not read {path}:\n{output}")
    return [line.strip() for line in output.splitlines() if line.strip() and not COUNT.match(line)]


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
            except (ReadError, OSError) as error:
                print(f"check-read {lib_name} {level.name}: FAIL {error}")
                failed = True
                continue
            print(f"check-read {lib_name} {level.name}: {len(lines)} complaints")
            for line in lines:
                print(f"  {line}")
            failed = failed or bool(lines)
    print("check-read: " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0
