import subprocess
from pathlib import Path

from . import kit

MAGIC_SCRIPT = """\
gds readonly true
gds read {gds}
{cells}
quit -noprompt
"""

CELL_SCRIPT = """\
load {cell}
select top cell
port makeall
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
"""


def run_magic(lib, cells, folder):
    """Extract the named cells from the kit GDS, C only, every label a port."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = "".join(CELL_SCRIPT.format(cell=cell, out=f"{cell}.raw.spice") for cell in cells)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=lib.gds, cells=body))
    log = folder / "magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.MAGICRC), script.name],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise RuntimeError(f"magic failed for {lib.name} (exit {result.returncode}), see {log}")
    outputs = {}
    for cell in cells:
        path = folder / f"{cell}.raw.spice"
        if not path.exists():
            raise RuntimeError(f"magic wrote no netlist for {cell}, see {log}")
        outputs[cell] = path
    return outputs


# SUBCIRCUIT TEXT

def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_subckt(text, cell):
    """Ports, device lines and capacitor lines of one extracted subcircuit."""
    lines = join_continuations(text)
    ports = None
    devices, capacitors = [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != cell:
                raise ValueError(f"expected subcircuit {cell}, found {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            break
        elif ports is None:
            continue
        elif keyword.startswith("x"):
            devices.append(parse_device(line))
        elif keyword.startswith("c"):
            capacitors.append(line)
        else:
            raise ValueError(f"unexpected line in the extraction of {cell}: {line}")
    if ports is None:
        raise ValueError(f"no subcircuit {cell} in the extraction")
    return ports, devices, ordered_capacitors(capacitors)


def ordered_capacitors(lines):
    """Capacitors sorted by their nodes and numbered again.

    Magic lists them in another order on every run, which would change the netlist's bytes and with
    them every run cache and table key built on it.
    """
    found = []
    for line in lines:
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"capacitor line not understood: {line}")
        found.append((tuple(sorted(words[1:3])), words[3]))
    return [f"C{index} {first} {second} {value}" for index, ((first, second), value) in enumerate(sorted(found))]


def parse_device(line):
    words = line.split()
    params = {}
    nodes = []
    model = None
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        elif model is None and len(nodes) == 4:
            model = word
        else:
            nodes.append(word)
    if model is None or len(nodes) != 4:
        raise ValueError(f"device line not understood: {line}")
    return {"name": words[0], "nodes": nodes, "model": model, "params": params}


def polarity(model):
    name = model.split("__")[-1]
    if "pfet" in name:
        return "p"
    if "nfet" in name:
        return "n"
    raise ValueError(f"device model of unknown polarity: {model}")


def order_ports(extracted, schematic, cell):
    """Schematic order; a schematic port missing from the extraction stops the build."""
    missing = [port for port in schematic if port not in extracted]
    if missing:
        raise RuntimeError(f"{cell}: ports {', '.join(missing)} of the kit schematic are missing from the extraction")
    return list(schematic)
