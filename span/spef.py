"""Parasitics of a routed block from the SPEF that OpenRCX writes: the resistors
and grounded capacitors of each net, and Elmore delays over them."""

import re
from collections import defaultdict, deque
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
KEYWORD = re.compile(r"\*[A-Z][A-Z_]*")
INDEX = re.compile(r"\*(\d+)")
ESCAPE = re.compile(r"\\(.)")
COMMENT = re.compile(r"(?<!\\)//.*")
QUOTED = r'"[^"]*"'
UNIT = rf"({NUMBER.pattern})\s+([A-Za-z]+)"
ATTRIBUTES = rf"(?:\s+(?:\*C\s+{NUMBER.pattern}\s+{NUMBER.pattern}|\*L\s+{NUMBER.pattern}" \
             rf"|\*S\s+{NUMBER.pattern}\s+{NUMBER.pattern}|\*D\s+\S+))*"
CONNECTION = re.compile(rf"(\*[IP])\s+(\S+)\s+([IOB]){ATTRIBUTES}")
INTERNAL = re.compile(rf"\*N\s+(\S+)(?:\s+\*C\s+{NUMBER.pattern}\s+{NUMBER.pattern})?")
PORT = re.compile(rf"(\S+)\s+([IOB]){ATTRIBUTES}")
MAPPING = re.compile(r"\*(\d+)\s+(\S+)")

HEADER = {
    "*SPEF": QUOTED,
    "*DESIGN": QUOTED,
    "*DATE": QUOTED,
    "*VENDOR": QUOTED,
    "*PROGRAM": QUOTED,
    "*VERSION": QUOTED,
    "*DESIGN_FLOW": rf"{QUOTED}(?:\s+{QUOTED})*",
    "*DIVIDER": r"[./:|]",
    "*DELIMITER": r"[./:|]",
    "*BUS_DELIMITER": r"[\[{(<:.]\s*[\]})>]?",
    "*T_UNIT": UNIT,
    "*C_UNIT": UNIT,
    "*R_UNIT": UNIT,
    "*L_UNIT": UNIT,
}

UNITS = {
    "*T_UNIT": {"PS": 1e-12, "NS": 1e-9, "US": 1e-6},
    "*C_UNIT": {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"UH": 1e-6, "MH": 1e-3, "HENRY": 1.0},
}

# legal SPEF that this reader does not model, refused rather than misread
REFUSED = {"*DEFINE", "*PDEFINE", "*POWER_NETS", "*GROUND_NETS", "*PHYSICAL_PORTS",
           "*VARIATION_PARAMETERS", "*R_NET", "*R_PNET", "*D_PNET", "*INDUCTANCE"}

TOP = ["header", "*NAME_MAP", "*PORTS", "nets"]
NET_SECTIONS = ["*D_NET", "*CONN", "*CAP", "*RES"]


class SpefError(Exception):
    pass


@dataclass
class Net:
    name: str
    total: float
    pins: dict = field(default_factory=dict)
    caps: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)
    ports: set = field(default_factory=set)
    origin: str = ""

    @property
    def driver(self):
        drivers = [pin for pin, direction in self.pins.items()
                   if direction == ("I" if pin in self.ports else "O")]
        if not drivers:
            raise SpefError(f"{self.origin}: net {self.name} has no driver")
        if len(drivers) > 1:
            raise SpefError(f"{self.origin}: net {self.name} has {len(drivers)} drivers "
                            f"({', '.join(drivers)})")
        return drivers[0]


@dataclass
class Spef:
    path: Path
    design: str
    ports: dict
    nets: dict


def unescape(text):
    return ESCAPE.sub(r"\1", text)


class Reader:
    def __init__(self, path):
        self.path = path
        self.header = {}
        self.names = {}
        self.ports = {}
        self.nets = {}
        self.section = "header"
        self.net = None
        self.start = None
        self.number = 0
        self.text = ""

    def fail(self, message):
        raise SpefError(f"{self.path}:{self.number}: {message}: {self.text.strip()}")

    def line(self, number, text):
        self.number, self.text = number, text
        body = COMMENT.sub("", text).strip()
        if not body:
            return
        keyword, *rest = body.split(None, 1)
        rest = rest[0] if rest else ""
        if not KEYWORD.fullmatch(keyword):
            self.data(body)
        elif keyword in HEADER:
            self.header_line(keyword, rest)
        elif keyword in ("*NAME_MAP", "*PORTS"):
            if rest:
                self.fail(f"{keyword} takes nothing on its own line")
            self.enter(keyword)
        elif keyword == "*D_NET":
            self.begin_net(rest)
        elif keyword in ("*CONN", "*CAP", "*RES"):
            self.net_section(keyword, rest)
        elif keyword == "*END":
            self.end_net(rest)
        elif keyword in ("*I", "*P", "*N"):
            self.connection(body)
        elif keyword in REFUSED:
            self.fail(f"{keyword} is legal SPEF but is not supported by this reader")
        else:
            self.fail(f"unknown keyword {keyword}")

    def data(self, body):
        if self.section == "*NAME_MAP":
            self.mapping(body)
        elif self.section == "*PORTS":
            self.port(body)
        elif self.section == "*CAP":
            self.capacitor(body.split())
        elif self.section == "*RES":
            self.resistor(body.split())
        elif self.section == "*CONN":
            self.fail("a *CONN line must begin with *I, *P or *N")
        else:
            self.fail("line outside any known section")

    # header

    def header_line(self, keyword, rest):
        if self.section != "header":
            self.fail(f"{keyword} after the header")
        if keyword in self.header:
            self.fail(f"{keyword} is given twice")
        match = re.fullmatch(HEADER[keyword], rest)
        if not match:
            self.fail(f"cannot parse {keyword}")
        if keyword in UNITS:
            scale, unit = float(match.group(1)), match.group(2).upper()
            if unit not in UNITS[keyword]:
                known = ", ".join(UNITS[keyword])
                self.fail(f"unknown unit {match.group(2)} for {keyword} (known: {known})")
            if scale <= 0:
                self.fail(f"{keyword} must be positive")
            self.header[keyword] = scale * UNITS[keyword][unit]
        else:
            self.header[keyword] = rest

    def close_header(self):
        missing = [keyword for keyword in HEADER if keyword not in self.header]
        if missing:
            raise SpefError(f"{self.path}:{self.number}: the header has no {', '.join(missing)}")
        self.farads = self.header["*C_UNIT"]
        self.ohms = self.header["*R_UNIT"]
        self.delimiter = self.header["*DELIMITER"]
        mark = re.escape(self.delimiter)
        self.node_pattern = re.compile(rf"((?:\\.|[^\\{mark}])+)(?:{mark}(.+))?")

    def enter(self, section):
        if self.section in NET_SECTIONS:
            self.unfinished()
        current, wanted = TOP.index(self.section), TOP.index(section)
        if wanted < current or (wanted == current and section != "nets"):
            self.fail(f"{section} is out of place")
        if self.section == "header":
            self.close_header()
        self.section = section

    # name map and ports

    def mapping(self, body):
        match = MAPPING.fullmatch(body)
        if not match:
            self.fail("cannot parse name map entry")
        index = int(match.group(1))
        if index in self.names:
            self.fail(f"name map index *{index} is defined twice")
        self.names[index] = unescape(match.group(2))

    def port(self, body):
        match = PORT.fullmatch(body)
        if not match:
            self.fail("cannot parse port")
        name = self.name(match.group(1))
        if name in self.ports:
            self.fail(f"port {name} is given twice")
        self.ports[name] = match.group(2)

    def name(self, token):
        if token.startswith("*"):
            match = INDEX.fullmatch(token)
            if not match:
                self.fail(f"cannot parse name {token}")
            if int(match.group(1)) not in self.names:
                self.fail(f"name map index {token} is not defined")
            return self.names[int(match.group(1))]
        return unescape(token)

    def node(self, token):
        match = self.node_pattern.fullmatch(token)
        if not match:
            self.fail(f"cannot parse node {token}")
        prefix = self.name(match.group(1))
        if match.group(2) is None:
            return prefix, None
        return f"{prefix}{self.delimiter}{unescape(match.group(2))}", prefix

    # nets

    def begin_net(self, rest):
        self.enter("nets")
        fields = rest.split()
        if len(fields) != 2:
            self.fail("a *D_NET line has a net name and a total capacitance")
        name = self.name(fields[0])
        if name in self.nets:
            self.fail(f"net {name} is given twice")
        total = self.value(fields[1], "capacitance") * self.farads
        self.net = Net(name, total, origin=f"{self.path}:{self.number}")
        self.start = (self.number, self.text)
        self.section = "*D_NET"

    def unfinished(self):
        number, text = self.start
        raise SpefError(f"{self.path}:{number}: *D_NET without *END: {text.strip()}")

    def net_section(self, keyword, rest):
        if self.section not in NET_SECTIONS:
            self.fail(f"{keyword} outside a *D_NET")
        if NET_SECTIONS.index(keyword) <= NET_SECTIONS.index(self.section):
            self.fail(f"{keyword} is out of place in net {self.net.name}")
        if rest:
            self.fail(f"{keyword} takes nothing on its own line")
        self.section = keyword

    def end_net(self, rest):
        if self.section not in NET_SECTIONS:
            self.fail("*END outside a *D_NET")
        if rest:
            self.fail("*END takes nothing on its own line")
        self.nets[self.net.name] = self.net
        self.net = None
        self.section = "nets"

    def owns(self, node):
        name, prefix = node
        return name in self.net.pins or name == self.net.name or prefix == self.net.name

    def connection(self, body):
        if self.section != "*CONN":
            self.fail(f"{body.split()[0]} outside a *CONN section")
        if body.startswith("*N"):
            match = INTERNAL.fullmatch(body)
            if not match:
                self.fail("cannot parse internal node")
            node = self.node(match.group(1))
            if node[1] != self.net.name:
                self.fail(f"{node[0]} is not an internal node of net {self.net.name}")
            self.net.caps.setdefault(node[0], 0.0)
            return
        match = CONNECTION.fullmatch(body)
        if not match:
            self.fail("cannot parse connection")
        kind, token, direction = match.groups()
        name, prefix = self.node(token)
        if kind == "*I" and prefix is None:
            self.fail(f"instance pin {name} has no {self.delimiter}")
        if name in self.net.pins:
            self.fail(f"{name} is connected twice to net {self.net.name}")
        self.net.pins[name] = direction
        self.net.caps[name] = 0.0
        if kind == "*P":
            self.net.ports.add(name)

    def value(self, text, quantity):
        if not NUMBER.fullmatch(text):
            if all(NUMBER.fullmatch(part) for part in text.split(":")):
                self.fail(f"{quantity} {text} is a triplet, which is not supported")
            self.fail(f"{quantity} {text} is not a number")
        if float(text) < 0:
            self.fail(f"{quantity} {text} is negative")
        return float(text)

    def index(self, text):
        if not text.isdigit():
            self.fail(f"element index {text} is not a whole number")

    def capacitor(self, fields):
        if len(fields) not in (3, 4):
            self.fail(f"a *CAP line has 3 or 4 fields, this one has {len(fields)}")
        self.index(fields[0])
        farads = self.value(fields[-1], "capacitance") * self.farads
        nodes = [self.node(token) for token in fields[1:-1]]
        owned = [node[0] for node in nodes if self.owns(node)]
        if len(nodes) == 1 and not owned:
            self.fail(f"{nodes[0][0]} is not a node of net {self.net.name}")
        if len(nodes) == 2 and len(owned) != 1:
            where = "both" if owned else "neither"
            self.fail(f"coupling capacitor with {where} of its nodes on net {self.net.name}")

        # coupling grounded on this net's node
        self.net.caps[owned[0]] = self.net.caps.get(owned[0], 0.0) + farads

    def resistor(self, fields):
        if len(fields) != 4:
            self.fail(f"a *RES line has 4 fields, this one has {len(fields)}")
        self.index(fields[0])
        ohms = self.value(fields[3], "resistance") * self.ohms
        names = []
        for token in fields[1:3]:
            node = self.node(token)
            if not self.owns(node):
                self.fail(f"{node[0]} is not a node of net {self.net.name}")
            names.append(node[0])
            self.net.caps.setdefault(node[0], 0.0)
        self.net.resistors.append((names[0], names[1], ohms))

    def finish(self):
        if self.section in NET_SECTIONS:
            self.unfinished()
        if self.section == "header":
            raise SpefError(f"{self.path}: the file ends in the header")
        return Spef(self.path, self.header["*DESIGN"].strip('"'), self.ports, self.nets)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such SPEF file")
    reader = Reader(path)
    for number, text in enumerate(path.read_text().splitlines(), 1):
        reader.line(number, text)
    return reader.finish()


def net(spef, name):
    if name not in spef.nets:
        raise SpefError(f"net {name} is not in {spef.path}")
    return spef.nets[name]


def tree(net):
    root = net.driver
    neighbours = defaultdict(list)
    for number, (node_a, node_b, ohms) in enumerate(net.resistors):
        neighbours[node_a].append((node_b, ohms, number))
        neighbours[node_b].append((node_a, ohms, number))

    # breadth first from the driver, so any edge other than the one walked in closes a loop
    parents = {root: None}
    through = {root: None}
    order = [root]
    queue = deque([root])
    while queue:
        node = queue.popleft()
        for other, ohms, number in neighbours[node]:
            if number == through[node]:
                continue
            if other in parents:
                raise SpefError(f"{net.origin}: the resistors of net {net.name} form a loop at {other}")
            parents[other] = (node, ohms)
            through[other] = number
            order.append(other)
            queue.append(other)

    unreached = [node for node in net.caps if node not in parents]
    if unreached:
        raise SpefError(f"{net.origin}: {unreached[0]} of net {net.name} has no resistor path "
                        f"to the driver {root}")
    return parents, order


def delays(net):
    parents, order = tree(net)

    # capacitance downstream of every node
    downstream = dict(net.caps)
    for node in reversed(order[1:]):
        downstream[parents[node][0]] += downstream[node]

    # elmore delay from the driver
    delay = {order[0]: 0.0}
    for node in order[1:]:
        parent, ohms = parents[node]
        delay[node] = delay[parent] + ohms * downstream[node]
    return delay


def elmore(net, sink):
    if sink not in net.caps:
        raise SpefError(f"{net.origin}: {sink} is not a node of net {net.name}")
    return delays(net)[sink]
