import hashlib
import json
import math
import re
import shutil
import subprocess
import threading
from pathlib import Path
from string import Template

from . import kit

DECKS = Path(__file__).resolve().parent / "decks"


class DeckTemplate(Template):
    delimiter = "%"


class MeasureError(RuntimeError):
    pass


def render(name, **values):
    text = (DECKS / name).read_text()
    return DeckTemplate(text).substitute(**values)


def prepare(folder):
    """One run folder a worker, with the kit's ngspice settings and one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(kit.SPICEINIT) + "\n")
    return folder


def run(deck_text, folder, name="deck"):
    """Run one ngspice batch job in its own folder and return its printed lines."""
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    done = folder / f"{name}.done"
    key = inputs_key(deck_text, folder)
    if done.exists() and done.read_text() == key:
        return log.read_text(errors="replace")
    done.unlink(missing_ok=True)
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=_environment())
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exit {result.returncode} in {deck}, see {log}")
    # a control line that ngspice refuses (an alter with too many values) leaves the old value in place
    refused = [line for line in text.splitlines() if REFUSED.search(line)]
    if refused:
        raise MeasureError(f"ngspice refused a line in {deck}: {refused[0].strip()!r}, see {log}")
    done.write_text(key)
    return text


class Session:
    """One interactive ngspice process on a deck, fed control lines through a pipe.

    A constraint search picks each step from the last one, so its transients cannot be written into
    one batch deck, and loading the kit's models again for every step would take 5 s each.
    Every exchange is kept in the run folder. A later session on the same deck and inputs
    replays the kept output while its commands match, and starts ngspice at the first command
    that differs, sending the matching ones again so that its state is the same.
    """

    def __init__(self, deck_text, folder, name="session"):
        self.folder = prepare(folder)
        self.deck = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.record = self.folder / f"{name}.exchanges.json"
        self.deck_text = deck_text
        self.key = inputs_key(deck_text, self.folder)
        self.kept = []
        if self.record.exists():
            try:
                document = json.loads(self.record.read_text())
            except ValueError:
                document = {}
            if document.get("key") == self.key:
                self.kept = document.get("exchanges", [])
        self.exchanges = []
        self.process = None
        self.count = 0

    def start(self):
        self.deck.write_text(self.deck_text)
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=_environment())
        for commands, _output in self.exchanges:
            self.exchange(commands)

    def exchange(self, commands):
        self.count += 1
        marker = f"@@ready {self.count}"
        # ngspice echoes every line it reads, so a block larger than the pipes would stall both
        # processes if the whole block were written before the output is read
        broken = []
        writer = threading.Thread(target=self.write, args=(commands + f"\necho {marker}\n", broken))
        writer.start()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                writer.join()
                self.handle.write("".join(lines))
                raise MeasureError(f"ngspice stopped in {self.deck}, see {self.log}")
            if line.startswith(marker):
                break
            lines.append(line)
        writer.join()
        if broken:
            raise MeasureError(f"ngspice stopped in {self.deck}, see {self.log}")
        text = "".join(lines)
        self.handle.write(text)
        self.handle.flush()
        # the prompt echoes each command; only ngspice's own lines are judged
        refused = [line for line in lines if REFUSED.search(line) and not PROMPT.match(line)]
        if refused:
            raise MeasureError(f"ngspice refused a line in {self.deck}: {refused[0].strip()!r}, see {self.log}")
        return text

    def write(self, text, broken):
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            broken.append(True)

    def send(self, commands):
        """Output of a block of control lines."""
        position = len(self.exchanges)
        if self.process is None and position < len(self.kept) and self.kept[position][0] == commands:
            output = self.kept[position][1]
        else:
            if self.process is None:
                self.start()
            output = self.exchange(commands)
        self.exchanges.append([commands, output])
        return output

    def close(self):
        """Keep the exchanges of a session that ran to its end."""
        if self.process is not None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
            self.handle.close()
            self.process = None
        self.record.write_text(json.dumps({"key": self.key, "exchanges": self.exchanges}))

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        elif self.process is not None:
            self.process.kill()
            self.process.wait()
            self.handle.close()
            self.process = None


PROMPT = re.compile(r"^(ngspice \d+ -> |> )")
REFUSED = re.compile(r"^\s*error\b|too many args|no such vector|syntax error", re.IGNORECASE)
# .include FILE, and .lib FILE SECTION; a .lib line with one word opens a section
INCLUDE = re.compile(r'^\.(?:include|inc[ \t]|lib[ \t]+(?="?[^"\s]+"?[ \t]+\w))[ \t]*"?([^"\s]+)"?',
                     re.MULTILINE | re.IGNORECASE)


_versions = {}


def simulator():
    """The ngspice on PATH, resolved, and its version text, for the cache keys."""
    found = shutil.which("ngspice")
    if found is None:
        raise MeasureError("ngspice not found on the PATH")
    path = str(Path(found).resolve())
    if path not in _versions:
        try:
            result = subprocess.run([path, "-v"], capture_output=True, text=True, errors="replace",
                                    stdin=subprocess.DEVNULL, env=_environment())
        except OSError as error:
            raise MeasureError(f"ngspice -v failed at {path}: {error}") from None
        if result.returncode != 0:
            raise MeasureError(f"ngspice -v failed at {path} with exit {result.returncode}: "
                               f"{(result.stdout + result.stderr).strip()[-300:]!r}")
        if not result.stdout.strip():
            raise MeasureError(f"ngspice -v printed no version at {path}")
        _versions[path] = result.stdout
    return f"{path}\n{_versions[path]}"


def inputs_key(deck_text, folder):
    """A run folder reuses its log only while the simulator, the deck, the .spiceinit lines and
    every file the deck includes (model libraries and the files they include in turn) are unchanged."""
    digest = hashlib.sha256(simulator().encode())
    digest.update(deck_text.encode())
    digest.update((Path(folder) / ".spiceinit").read_bytes())
    for path in included_files(deck_text, Path(folder)):
        digest.update(str(path).encode())
        digest.update(file_digest(path))
    return digest.hexdigest()


def included_files(text, folder, seen=None):
    """Every file that .include and .lib lines reach from the text, depth first, each once."""
    seen = [] if seen is None else seen
    for name in INCLUDE.findall(text):
        path = Path(name) if Path(name).is_absolute() else folder / name
        path = path.resolve()
        if path in seen:
            continue
        if not path.exists():
            raise MeasureError(f"included file missing: {path}")
        seen.append(path)
        included_files(path.read_text(errors="replace"), path.parent, seen)
    return seen


_digests = {}


def file_digest(path):
    stat = path.stat()
    key = (path, stat.st_mtime_ns, stat.st_size)
    if key not in _digests:
        _digests[key] = hashlib.sha256(path.read_bytes()).digest()
    return _digests[key]


def _environment():
    import os
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


# MEASURE LINES

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def parse(text, expected=None, prefix=""):
    """Parse `name = value` lines. A garbled value, a repeated name or a missing one is an error."""
    values = {}
    for line in text.splitlines():
        if prefix and not line.startswith(prefix):
            continue
        body = line[len(prefix):]
        match = LINE.match(body)
        if not match:
            if prefix:
                raise MeasureError(f"unparsed measure line: {line!r}")
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise MeasureError(f"measure {name} has no number: {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"measure {name} is not finite: {line!r}")
        if name in values:
            raise MeasureError(f"measure {name} printed twice")
        values[name] = value
    if expected is not None:
        missing = [name for name in expected if name not in values]
        if missing:
            raise MeasureError(f"missing measures: {', '.join(missing[:8])}" + (" ..." if len(missing) > 8 else ""))
    return values


def check_level(values, level, key="p_{name}"):
    """A deck prints its corner's parameters back; a run with another corner's values is an error."""
    for name, value in {"vdd": level.vdd, **level.params()}.items():
        printed = values[key.format(name=name)]
        if abs(printed - value) > 1e-9:
            raise MeasureError(f"{level.name} ran with {name} = {printed}, not {value}")
