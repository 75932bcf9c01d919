import re
from dataclasses import dataclass, field
from pathlib import Path

CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}
TIME_UNITS = {"NS": 1e-9, "PS": 1e-12}
HIERARCHY_CHARACTERS = "./:|"
DIRECTIONS = ("I", "O", "B")
NET_SECTIONS = ("*CONN", "*CAP", "*RES")
SKIPPED_HEADER = ("*SPEF", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*BUS_DELIMITER",
                  "*L_UNIT", "*POWER_NETS", "*GROUND_NETS")
ATTRIBUTES = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}   # field count after each *CONN and *PORTS attribute

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
DIGITS = re.compile(r"[0-9]+")
INDEX = re.compile(r"\*[0-9]+")
REFERENCE = re.compile(r"(\*[0-9]+)(.*)")


class SpefError(ValueError):
    pass


# PARASITICS

@dataclass
class Net:
    """One *D_NET in farads and ohms, with node names as written after the name map is applied.
    A coupling capacitor is usually listed under both of its nets, so a deck of several nets must place it once."""
    name: str
    total: float   # OpenROAD counts pin-node caps here that it leaves out of *CAP, so this can exceed capacitance
    pins: list = field(default_factory=list)
    grounded: list = field(default_factory=list)
    coupled: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    @property
    def resistance(self):
        return sum(ohms for _, _, ohms in self.resistors)

    @property
    def capacitance(self):
        return sum(farads for _, farads in self.grounded) + sum(farads for _, _, farads in self.coupled)


@dataclass
class Parasitics:
    design: str
    ports: dict       # name -> I, O or B
    nets: dict        # name -> Net
    delimiter: str    # between instance and pin, and net and internal node number


def read(path):
    """Parasitics of a SPEF file."""
    return parse(Path(path).read_text(encoding="utf-8"), str(path))


def parse(text, source=""):
    """Parasitics of SPEF text; source names the file in error messages."""
    return _Reader(text, source).run()


# LINE SCANNING

def _uncomment(line):
    quoted = escaped = False
    for i, character in enumerate(line):
        if escaped:
            escaped = False
        elif character == "\\":
            escaped = True
        elif character == '"':
            quoted = not quoted
        elif character == "/" and not quoted and line.startswith("//", i):
            return line[:i]
    return line


def _last(text, character):
    found = -1
    escaped = False
    for i, current in enumerate(text):
        if escaped:
            escaped = False
        elif current == "\\":
            escaped = True
        elif current == character:
            found = i
    return found


def _keyword(token):
    return len(token) > 1 and token[0] == "*" and token[1].isalpha()


# READER

class _Reader:
    def __init__(self, text, source):
        self.source = source
        self.lines = text.splitlines()
        self.number = 0
        self.design = ""
        self.delimiter = None
        self.farads = None
        self.ohms = None
        self.header = set()
        self.names = {}
        self.ports = {}
        self.nets = {}
        self.starts = {}
        self.section = None
        self.net = None
        self.rank = -1
        self.owned = set()
        self.identifiers = set()
        self.couplings = []   # (line, node) on another net, checked once every net is read

    def fail(self, message, number=None):
        number = self.number if number is None else number
        where = f"{self.source}:{number}" if self.source else f"line {number}"
        raise SpefError(f"{where}: {message}")

    def run(self):
        for self.number, line in enumerate(self.lines, 1):
            line = _uncomment(line)
            fields = line.split()
            if not fields:
                continue
            if self.net is None:
                self.header_line(line, fields)
            else:
                self.net_line(fields)

        if self.net is not None:
            self.fail(f"*D_NET {self.net.name} has no *END before the end of the file", self.starts[self.net.name])
        if not self.nets:
            self.fail("file contains no *D_NET", max(len(self.lines), 1))

        pins = {pin for net in self.nets.values() for pin, _ in net.pins}
        for number, node in self.couplings:
            head, _, tail = node.rpartition(self.delimiter)
            if node not in pins and node not in self.ports and not (head in self.nets and DIGITS.fullmatch(tail)):
                self.fail(f"coupled node {node} is not a pin, port or internal node of any net", number)
        return Parasitics(self.design, self.ports, self.nets, self.delimiter)

    # HEADER AND TOP LEVEL

    def header_line(self, line, fields):
        keyword = fields[0]
        if not _keyword(keyword):
            if self.section == "*NAME_MAP":
                self.map_entry(fields)
            elif self.section == "*PORTS":
                self.port(fields)
            else:
                self.fail(f"line '{line.strip()}' is outside any section")
            return

        self.section = None
        if keyword == "*D_NET":
            self.open_net(fields)
            return
        if keyword == "*END" or keyword in NET_SECTIONS:
            self.fail(f"{keyword} outside a *D_NET")
        if self.nets:
            self.fail(f"{keyword} after the first *D_NET")
        if keyword in self.header:
            self.fail(f"{keyword} given twice")
        self.header.add(keyword)

        if keyword in ("*NAME_MAP", "*PORTS"):
            self.count(fields, 1)
            self.section = keyword
        elif keyword == "*DESIGN":
            self.design = line.split(None, 1)[1].strip().strip('"') if len(fields) > 1 else ""
        elif keyword in ("*DIVIDER", "*DELIMITER"):
            self.count(fields, 2)
            if len(fields[1]) != 1 or fields[1] not in HIERARCHY_CHARACTERS:
                self.fail(f"{keyword} {fields[1]} is not one of {' '.join(HIERARCHY_CHARACTERS)}")
            if keyword == "*DELIMITER":
                self.delimiter = fields[1]
        elif keyword == "*C_UNIT":
            self.farads = self.unit(fields, CAPACITANCE_UNITS)
        elif keyword == "*R_UNIT":
            self.ohms = self.unit(fields, RESISTANCE_UNITS)
        elif keyword == "*T_UNIT":
            self.unit(fields, TIME_UNITS)
        elif keyword not in SKIPPED_HEADER:
            self.fail(f"unknown or unsupported keyword {keyword}")

    def count(self, fields, expected):
        if len(fields) != expected:
            self.fail(f"{fields[0]} line needs {expected} fields, got {len(fields)}")

    def unit(self, fields, units):
        self.count(fields, 3)
        multiplier = self.value(fields[1], f"{fields[0]} multiplier")
        if multiplier == 0:
            self.fail(f"{fields[0]} multiplier is zero")
        if fields[2].upper() not in units:
            self.fail(f"{fields[0]} unit {fields[2]} is not one of {', '.join(units)}")
        return multiplier * units[fields[2].upper()]

    def map_entry(self, fields):
        if len(fields) != 2 or not INDEX.fullmatch(fields[0]):
            self.fail(f"name-map line '{' '.join(fields)}' is not '*index name'")
        if fields[0] in self.names:
            self.fail(f"name-map index {fields[0]} given twice")
        self.names[fields[0]] = fields[1]

    def port(self, fields):
        if len(fields) < 2:
            self.fail(f"port line '{' '.join(fields)}' has no direction")
        name = self.resolve(fields[0])
        if name in self.ports:
            self.fail(f"port {name} given twice")
        self.ports[name] = self.direction(fields[1])
        self.attributes(fields[2:])

    def resolve(self, token):
        if not token.startswith("*"):
            return token
        match = REFERENCE.fullmatch(token)
        if not match or (match[2] and not (self.delimiter and match[2].startswith(self.delimiter))):
            self.fail(f"'{token}' is not a name or name-map reference")
        if match[1] not in self.names:
            self.fail(f"name-map reference {match[1]} is not defined in *NAME_MAP")
        return self.names[match[1]] + match[2]

    def direction(self, token):
        if token not in DIRECTIONS:
            self.fail(f"direction {token} is not one of {', '.join(DIRECTIONS)}")
        return token

    def attributes(self, fields):
        i = 0
        while i < len(fields):
            key = fields[i]
            if key not in ATTRIBUTES:
                self.fail(f"unknown or unsupported attribute {key}")
            values = fields[i + 1:i + 1 + ATTRIBUTES[key]]
            if len(values) < ATTRIBUTES[key]:
                self.fail(f"attribute {key} needs {ATTRIBUTES[key]} values, got {len(values)}")
            if key != "*D":
                for value in values:
                    if not NUMBER.fullmatch(value):
                        self.fail(f"attribute {key} value '{value}' is not a number")
            i += 1 + ATTRIBUTES[key]

    # NETS

    def open_net(self, fields):
        if len(fields) not in (3, 5) or (len(fields) == 5 and fields[3] != "*V"):
            self.fail(f"*D_NET line '{' '.join(fields)}' is not '*D_NET net total [*V confidence]'")
        if self.delimiter is None:
            self.fail("*D_NET before *DELIMITER")
        name = self.resolve(fields[1])
        if name in self.nets:
            self.fail(f"net {name} given twice, first at line {self.starts[name]}")
        if len(fields) == 5:
            self.value(fields[4], "routing confidence")

        self.net = Net(name, self.capacitance(fields[2], "total capacitance"))
        self.nets[name] = self.net
        self.starts[name] = self.number
        self.section = None
        self.rank = -1
        self.owned = {name} if name in self.ports else set()

    def net_line(self, fields):
        keyword = fields[0]
        name = self.net.name
        if self.section == "*CONN" and keyword in ("*P", "*I", "*N"):
            self.connection(fields)
            return

        if _keyword(keyword):
            if keyword == "*END":
                self.count(fields, 1)
                self.net = None
                self.section = None
            elif keyword == "*D_NET":
                self.fail(f"*D_NET starts before the *END of net {name} (line {self.starts[name]})")
            elif keyword not in NET_SECTIONS:
                self.fail(f"unknown or unsupported section {keyword} in net {name}")
            elif NET_SECTIONS.index(keyword) <= self.rank:
                self.fail(f"{keyword} given twice or out of order in net {name}")
            else:
                self.count(fields, 1)
                self.section = keyword
                self.rank = NET_SECTIONS.index(keyword)
                self.identifiers = set()
            return

        if self.section == "*CAP":
            self.capacitor(fields)
        elif self.section == "*RES":
            self.resistor(fields)
        else:
            self.fail(f"line '{' '.join(fields)}' in net {name} is not part of a section")

    def connection(self, fields):
        if fields[0] == "*N":
            if len(fields) != 5 or fields[2] != "*C":
                self.fail(f"*N line '{' '.join(fields)}' is not '*N node *C x y'")
            node = self.resolve(fields[1])
            if not self.internal(node):
                self.fail(f"*N node {node} is not an internal node of net {self.net.name}")
            self.attributes(fields[2:])
            return

        if len(fields) < 3:
            self.fail(f"{fields[0]} line '{' '.join(fields)}' has no direction")
        pin = self.resolve(fields[1])
        direction = self.direction(fields[2])
        self.attributes(fields[3:])
        if fields[0] == "*P" and pin not in self.ports:
            self.fail(f"port {pin} is not in *PORTS")
        if fields[0] == "*I" and not 0 < _last(pin, self.delimiter) < len(pin) - 1:
            self.fail(f"instance pin {pin} is not 'instance{self.delimiter}pin'")
        if any(pin == listed for listed, _ in self.net.pins):
            self.fail(f"pin {pin} listed twice in net {self.net.name}")
        self.net.pins.append((pin, direction))
        self.owned.add(pin)

    def internal(self, node):
        prefix = self.net.name + self.delimiter
        return node.startswith(prefix) and DIGITS.fullmatch(node[len(prefix):]) is not None

    def owns(self, node):
        return node in self.owned or self.internal(node)

    def node(self, token):
        node = self.resolve(token)
        if not self.owns(node):
            self.fail(f"node {node} is not a pin, port or internal node of net {self.net.name}")
        return node

    def identifier(self, token):
        if not DIGITS.fullmatch(token):
            self.fail(f"{self.section} id '{token}' is not a whole number")
        if token in self.identifiers:
            self.fail(f"{self.section} id {token} given twice in net {self.net.name}")
        self.identifiers.add(token)

    def capacitor(self, fields):
        if len(fields) not in (3, 4):
            self.fail(f"*CAP line needs 3 or 4 fields, got {len(fields)}")
        self.identifier(fields[0])
        farads = self.capacitance(fields[-1], "capacitance")

        if len(fields) == 3:
            self.net.grounded.append((self.node(fields[1]), farads))
            return

        first, second = self.resolve(fields[1]), self.resolve(fields[2])
        if not self.owns(first) and not self.owns(second):
            self.fail(f"coupling capacitor {first} to {second} has no node in net {self.net.name}")
        for node in (first, second):
            if not self.owns(node):
                self.couplings.append((self.number, node))
        self.net.coupled.append((first, second, farads))

    def resistor(self, fields):
        if len(fields) != 4:
            self.fail(f"*RES line needs 4 fields, got {len(fields)}")
        self.identifier(fields[0])
        ohms = self.value(fields[3], "resistance")
        if self.ohms is None:
            self.fail("resistance given with no *R_UNIT in the header")
        self.net.resistors.append((self.node(fields[1]), self.node(fields[2]), ohms * self.ohms))

    # VALUES

    def value(self, token, what):
        if not NUMBER.fullmatch(token):
            self.fail(f"{what} '{token}' is not a number")
        value = float(token)
        if value < 0:
            self.fail(f"{what} {token} is negative")
        return value

    def capacitance(self, token, what):
        value = self.value(token, what)
        if self.farads is None:
            self.fail(f"{what} given with no *C_UNIT in the header")
        return value * self.farads
