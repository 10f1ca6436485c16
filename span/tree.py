"""The rise/fall distortion that a routed clock network adds at each
flip-flop, from one ngspice deck of the whole network, with OpenSTA's
figure beside it."""

import json
import math
import os
import re
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, clock_net, spef

CLOCK_START = 0.5e-9
# the deck's clock is faster than the block's, because the network settles
# within a nanosecond and the run's time grows with the simulated time; the
# second period is measured, once every flip-flop holds its state
DECK_PERIOD = 2e-9
WAVE = 1
MAX_STEP = 2e-12
OPTIONS = ".options reltol=1e-4"
# a sink past this differs from OpenSTA and must stand in signoff/pending
STA_LIMIT_PS = 0.5
EDGES = ("rise", "fall")

BUFFER = re.compile(r"(spx_(?:clk)?buf|sg13g2_buf)_\d+")
INVERTER = re.compile(r"(spx|sg13g2)_inv_\d+")
FLOP = re.compile(r"sg13g2_s?df\w+")
# flip-flop pins other than the clock: data low, set and reset inactive
FLOP_TIES = {"D": "0", "RESET_B": "vdd", "SET_B": "vdd"}
FLOP_OUTPUTS = ("Q", "Q_N")


class TreeError(RuntimeError):
    pass


@dataclass
class Cell:
    instance: str
    cell: str
    pins: dict
    # inversions from the clock port to the cell's output
    polarity: int = 0
    chain: bool = False
    # hierarchical name in OpenSTA
    path: str = ""


@dataclass
class Network:
    module: str
    clock: str
    stages: list
    loads: list
    sinks: list
    nets: list
    root: Cell

    @property
    def chain(self):
        return [stage for stage in self.stages if stage.chain]

    @property
    def tree(self):
        return [stage for stage in self.stages if not stage.chain]


def kind(cell):
    if BUFFER.fullmatch(cell):
        return "buffer"
    if INVERTER.fullmatch(cell):
        return "inverter"
    if FLOP.fullmatch(cell):
        return "flop"
    return None


def output_pin(cell):
    return "Y" if kind(cell) == "inverter" else "X"


def trace(netlist, clock="clk"):
    """The clock network from the port `clock`: every buffer and inverter
    that it drives, every flip-flop clock pin that it reaches and every cell
    that only loads it."""
    if clock not in netlist.inputs:
        raise TreeError(f"module {netlist.module} has no input {clock}")
    loads = {}
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net is not None:
                loads.setdefault(netlist.net(net), []).append((instance, pin))

    stages, dummies, sinks, nets = [], [], [], []
    frontier = [(netlist.net(clock), 0, None)]
    seen = {netlist.net(clock)}
    while frontier:
        net, polarity, driver = frontier.pop(0)
        nets.append(net)
        for instance, pin in loads.get(net, []):
            if instance is driver and pin == output_pin(instance.cell):
                continue
            function = kind(instance.cell)
            if function == "flop" and pin == "CLK":
                sinks.append(Cell(instance.name, instance.cell, instance.pins, polarity, path=instance.path))
                continue
            if function not in ("buffer", "inverter") or pin != "A":
                raise TreeError(f"{instance.name} ({instance.cell}) pin {pin} is on the clock net {net}, "
                                f"and is neither a buffer or inverter input nor a flip-flop clock")
            turned = polarity + (function == "inverter")
            cell = Cell(instance.name, instance.cell, instance.pins, turned,
                        bool(clock_net.CHAIN.search(instance.name)), instance.path)
            output = instance.pins.get(output_pin(instance.cell))
            if output is None:
                dummies.append(cell)
                continue
            output = netlist.net(output)
            if output in seen:
                raise TreeError(f"the clock network loops back to {output} at {instance.name}")
            seen.add(output)
            stages.append(cell)
            frontier.append((output, turned, instance))
    if not sinks:
        raise TreeError(f"the clock network of {netlist.module} reaches no flip-flop")

    # the root is the first cell after the chain, or after clk where there is no chain
    chain_nets = {netlist.net(stage.pins[output_pin(stage.cell)]) for stage in stages if stage.chain}
    feeds = chain_nets or {netlist.net(clock)}
    roots = [stage for stage in stages if not stage.chain and netlist.net(stage.pins["A"]) in feeds]
    if len(roots) != 1:
        names = ", ".join(stage.instance for stage in roots) or "none"
        raise TreeError(f"the clock tree of {netlist.module} needs one root after the chain, found {names}")
    return Network(netlist.module, clock, stages, dummies, sinks, nets, roots[0])


# the clock's constraints

SDC_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# the SDC's time unit, which write_sdc takes from the kit's Liberty (time_unit 1ns)
SDC_TIME = 1e-9
ALL_PORTS = "*"


@dataclass
class Clock:
    name: str
    period: str
    waveform: str
    ports: object
    line: int


@dataclass
class Constraints:
    path: Path
    clocks: list = field(default_factory=list)
    # (rise or fall, min or max, ports, value, line) in the SDC's order
    transitions: list = field(default_factory=list)
    drives: list = field(default_factory=list)


@dataclass
class ClockEdge:
    port: str
    period: float
    slew: float
    origin: str


def tcl_words(command):
    """The words of one Tcl command: braced, quoted, bracketed or bare, with
    brackets and braces nested. None where they do not close."""
    words, position, size = [], 0, len(command)
    pairs = {"{": "}", "[": "]"}
    while True:
        while position < size and command[position].isspace():
            position += 1
        if position == size:
            return words
        start = position
        if command[position] == '"':
            end = command.find('"', position + 1)
            if end < 0:
                return None
            position = end + 1
        else:
            depth = []
            while position < size and (depth or not command[position].isspace()):
                character = command[position]
                if character == "\\":
                    position += 1
                elif character in pairs and (not depth or depth[-1] != "}" or character == "{"):
                    depth.append(pairs[character])
                elif depth and character == depth[-1]:
                    depth.pop()
                elif character in "}]" and not depth:
                    return None
                position += 1
            if depth:
                return None
        words.append(command[start:position])


def sdc_commands(path):
    """Each command of an SDC file with its line number, as its words."""
    lines = Path(path).read_text().splitlines()
    pending, first = "", 0
    for number, text in enumerate(lines, 1):
        if not pending:
            first = number
            if text.lstrip().startswith("#"):
                continue
        if text.endswith("\\"):
            pending += text[:-1] + " "
            continue
        command, pending = pending + text, ""
        if not command.strip():
            continue
        words = tcl_words(command)
        if words is None:
            raise TreeError(f"{path}:{first}: cannot read the SDC command {command.strip()[:80]}")
        yield first, words
    if pending:
        raise TreeError(f"{path}:{first}: the SDC ends inside a continued line")


def object_ports(word):
    """The ports that an SDC object list names: a set of patterns, ALL_PORTS
    for every input, an empty set for none but the clocks', or None where
    the list is not a plain get_ports or all_inputs."""
    if not (word.startswith("[") and word.endswith("]")) or not word[1:-1].strip():
        return None
    command, *arguments = word[1:-1].split(None, 1)
    arguments = arguments[0].strip() if arguments else ""
    if command == "all_inputs":
        if arguments == "":
            return ALL_PORTS
        return set() if arguments == "-no_clocks" else None
    if command != "get_ports" or not arguments or arguments.startswith("-"):
        return None
    # bus bits such as count[0] are read only within braces, as Tcl would
    if arguments.startswith("{") and arguments.endswith("}"):
        arguments = arguments[1:-1]
        if re.search(r'[{}$"\\]', arguments):
            return None
    elif re.search(r'[{}\[\]$"\\]', arguments):
        return None
    return set(arguments.split())


def covers(ports, port):
    """Whether a port list holds the port, with * and ? as wildcards."""
    if ports == ALL_PORTS:
        return True
    for pattern in ports:
        expression = re.escape(pattern).replace("\\*", ".*").replace("\\?", ".")
        if re.fullmatch(expression, port):
            return True
    return False


def options(words, flags, values, path, number):
    """A command's options and its other words, or a failure on an option it does not take."""
    found, rest = {}, []
    position = 0
    while position < len(words):
        word = words[position]
        if word in flags:
            found[word] = True
        elif word in values:
            if position + 1 == len(words):
                raise TreeError(f"{path}:{number}: {words[0]} gives {word} no value")
            position += 1
            found[word] = words[position]
        elif word.startswith("-") and not SDC_NUMBER.fullmatch(word):
            raise TreeError(f"{path}:{number}: {words[0]} takes no option {word} here")
        else:
            rest.append(word)
        position += 1
    return found, rest


def read_constraints(path):
    path = Path(path)
    if not path.is_file():
        raise TreeError(f"{path}: no such SDC file")
    constraints = Constraints(path)
    for number, words in sdc_commands(path):
        command = words[0]
        if command == "create_clock":
            found, rest = options(words, {"-add"}, {"-name", "-period", "-waveform", "-comment"}, path, number)
            if len(rest) > 2:
                raise TreeError(f"{path}:{number}: cannot read the sources of create_clock")
            ports = object_ports(rest[1]) if len(rest) == 2 else set()
            if ports is None:
                raise TreeError(f"{path}:{number}: cannot read the port of create_clock {rest[1]}")
            constraints.clocks.append(Clock(found.get("-name", ""), found.get("-period", ""),
                                            found.get("-waveform", ""), ports, number))
        elif command == "set_input_transition":
            found, rest = options(words, {"-rise", "-fall", "-min", "-max"}, {}, path, number)
            if len(rest) != 3:
                raise TreeError(f"{path}:{number}: set_input_transition takes a value and a port list")
            if not SDC_NUMBER.fullmatch(rest[1]) or float(rest[1]) < 0:
                raise TreeError(f"{path}:{number}: cannot read the transition {rest[1]!r} of set_input_transition")
            ports = object_ports(rest[2])
            if ports is None:
                raise TreeError(f"{path}:{number}: cannot read the ports of set_input_transition {rest[2]}")
            edges = [edge for edge in EDGES if f"-{edge}" in found] or list(EDGES)
            limits = [limit for limit in ("min", "max") if f"-{limit}" in found] or ["min", "max"]
            for edge in edges:
                for limit in limits:
                    constraints.transitions.append((edge, limit, ports, float(rest[1]) * SDC_TIME, number))
        elif command in ("set_driving_cell", "set_drive"):
            ports = object_ports(words[-1])
            if ports is None:
                raise TreeError(f"{path}:{number}: cannot read the ports of {command} {words[-1]}")
            constraints.drives.append((command, ports, number))
        elif command == "set_units" and "-time" in words:
            unit = words[words.index("-time") + 1] if words.index("-time") + 1 < len(words) else ""
            if unit.lower() not in ("ns", "1ns"):
                raise TreeError(f"{path}:{number}: the SDC's time unit is {unit or 'not given'}, "
                                f"where span tree reads ns")
    return constraints


def clock_port(constraints, port=None):
    """The clock on the named port, or the one clock of the SDC on one port."""
    path = constraints.path
    on_ports = [clock for clock in constraints.clocks if clock.ports]
    if port is None:
        if len(on_ports) != 1:
            raise TreeError(f"{path}: {len(on_ports)} clocks on ports, so the clock port is not known; "
                            f"name it with --clock")
        clock = on_ports[0]
        names = sorted(clock.ports) if clock.ports != ALL_PORTS else []
        if len(names) != 1 or re.search(r"[*?]", names[0]):
            raise TreeError(f"{path}:{clock.line}: create_clock is not on one named port; name it with --clock")
        port = names[0]
    else:
        on_ports = [clock for clock in on_ports if covers(clock.ports, port)]
        if len(on_ports) != 1:
            raise TreeError(f"{path}: {len(on_ports)} create_clock commands on the port {port}, not one")
        clock = on_ports[0]
    if not SDC_NUMBER.fullmatch(clock.period) or float(clock.period) <= 0:
        raise TreeError(f"{path}:{clock.line}: cannot read the period {clock.period!r} of create_clock")
    period = float(clock.period) * SDC_TIME
    if clock.waveform:
        edges = clock.waveform.strip("{}").split()
        if len(edges) != 2 or not all(SDC_NUMBER.fullmatch(edge) for edge in edges) \
                or abs(float(edges[0])) > 1e-9 or abs(float(edges[1]) * SDC_TIME - period / 2) > 1e-15:
            raise TreeError(f"{path}:{clock.line}: the clock's waveform {clock.waveform} is not "
                            f"{{0 {float(clock.period) / 2:g}}}, which span tree takes")
    return port, period


def clock_slew(constraints, port, slew=None):
    """The 20% to 80% transition of the clock's source edge and where it was
    given: the option, else the SDC's late transition on the port."""
    path = constraints.path
    for command, ports, number in constraints.drives:
        if covers(ports, port):
            raise TreeError(f"{path}:{number}: {command} drives the clock port {port}, while the deck's "
                            f"clock is a straight ramp; remove it and give the transition")
    if slew is not None:
        if not 0 < slew < 1e-9:
            raise TreeError(f"--clock-slew {slew * 1e12:g} ps is not a transition between 0 and 1000 ps")
        return slew, "--clock-slew"
    late = {}
    for edge, limit, ports, value, number in constraints.transitions:
        if limit == "max" and covers(ports, port):
            late[edge] = (value, number)
    if set(late) != set(EDGES):
        raise TreeError(f"{path}: no set_input_transition on the clock port {port}, and a timer takes "
                        f"a missing transition as a 0 ps step; give the clock's edge with --clock-slew PS")
    (rise, rise_line), (fall, fall_line) = late["rise"], late["fall"]
    if rise != fall:
        raise TreeError(f"{path}: the clock port {port} rises in {rise * 1e12:g} ps and falls in "
                        f"{fall * 1e12:g} ps, while the deck's clock has one ramp; give it with --clock-slew PS")
    return rise, f"{path}:{max(rise_line, fall_line)}"


def clock_edge(sdc, port=None, slew=None):
    constraints = read_constraints(sdc)
    port, period = clock_port(constraints, port)
    slew, origin = clock_slew(constraints, port, slew)
    return ClockEdge(port, period, slew, origin)


# the deck

@dataclass
class Deck:
    text: str
    # measured name -> (what, node, edge, wave, wave start)
    measures: dict = field(default_factory=dict)
    period: float = 0.0


def subcircuit_ports(path, cell):
    if not Path(path).is_file():
        raise TreeError(f"no extracted netlist {path} for {cell}; run signoff extract")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(path).read_text(), re.M | re.I)
    if match is None:
        raise TreeError(f"{path} has no subcircuit {cell}")
    return match.group(1).split()


def ramp(slew):
    """The 0 to 100% time of a straight ramp whose 20% to 80% time is slew."""
    return slew / (characterise.SLEW_HIGH - characterise.SLEW_LOW)


def wave_starts(period):
    """Start of the clk ramp of the measured rising and falling wave."""
    rise = CLOCK_START + WAVE * period
    return {"rise": rise, "fall": rise + period / 2}


def clock_source(node, vdd, period, slew):
    edge = ramp(slew)
    if not 0 < edge < period / 2:
        raise TreeError(f"a clock transition of {slew * 1e12:g} ps does not fit the deck's "
                        f"{period * 1e9:g} ns clock period")
    return (f"vclk {node} 0 pulse(0 {vdd:.6g} {CLOCK_START:.6g} {edge:.6g} {edge:.6g} "
            f"{period / 2 - edge:.6g} {period:.6g})")


def edge_of(polarity, wave):
    """The edge that a node of this polarity makes in the clk wave."""
    if polarity % 2 == 0:
        return wave
    return "fall" if wave == "rise" else "rise"


def net_lines(net, node):
    """A net's resistors and grounded capacitors; node() names a deck node."""
    lines = []
    for index, (first, second, ohms) in enumerate(net.resistors, 1):
        lines.append(f"r{node(first)}_{index} {node(first)} {node(second)} {ohms:.6g}")
    for where, farads in net.caps.items():
        if farads > 0:
            lines.append(f"c{node(where)} {node(where)} 0 {farads:.6g}")
    for pin in net.pins:
        node(pin)
    return lines


def stage_pins(network):
    """The input and output pin of every buffer and inverter on the network,
    with the inversions from clk to each."""
    pins = []
    for stage in network.stages:
        pins.append((f"{stage.instance}:A", stage.polarity - (kind(stage.cell) == "inverter")))
        pins.append((f"{stage.instance}:{output_pin(stage.cell)}", stage.polarity))
    return pins


def write_deck(network, parasitics, netlists, corner, period, title, slew):
    """One deck of the whole clock network at a corner, driven by a ramp
    whose 20% to 80% time is slew. Returns a Deck."""
    nodes = {}

    def node(name):
        if name not in nodes:
            nodes[name] = f"n{len(nodes) + 1}"
        return nodes[name]

    lines = [f"* {title}, {corner.name}: written by span tree",
             f".lib cornerMOSlv.lib {corner.model}",
             f".temp {corner.temp:.6g}", OPTIONS]
    cells = sorted({cell.cell for cell in network.stages + network.loads + network.sinks})
    ports = {}
    for cell in cells:
        path = Path(netlists) / f"{cell}.spice"
        ports[cell] = subcircuit_ports(path, cell)
        lines.append(f".include {path.resolve()}")
    lines += [f"vsupply vdd 0 {corner.vdd:.6g}", clock_source(node(network.clock), corner.vdd, period, slew), ""]

    for name in network.nets:
        lines.append(f"* net {name}")
        lines += net_lines(spef.net(parasitics, name), node)

    # cells
    lines.append("")
    floating = 0
    for number, cell in enumerate(network.stages + network.loads + network.sinks, 1):
        connections = []
        for port in ports[cell.cell]:
            if port == "VDD":
                connections.append("vdd")
            elif port == "VSS":
                connections.append("0")
            elif kind(cell.cell) == "flop" and port in FLOP_TIES:
                connections.append(FLOP_TIES[port])
            elif cell.pins.get(port) is not None and f"{cell.instance}:{port}" in nodes:
                connections.append(nodes[f"{cell.instance}:{port}"])
            elif port in FLOP_OUTPUTS or port == output_pin(cell.cell):
                floating += 1
                connections.append(f"open{floating}")
            else:
                raise TreeError(f"{cell.instance} ({cell.cell}) pin {port} is neither on the clock network "
                                f"nor an output or a tied flip-flop input")
        lines.append(f"* {cell.instance}")
        lines.append(f"x{number} {' '.join(connections)} {cell.cell}")

    # measurements
    deck = Deck("", {}, period)
    starts = wave_starts(period)
    watched = [("clock", network.clock, 0), ("root", f"{network.root.instance}:A", network.root.polarity
                                              - (kind(network.root.cell) == "inverter"))]
    watched += [(sink.instance, f"{sink.instance}:CLK", sink.polarity) for sink in network.sinks]
    watched += [(pin, pin, polarity) for pin, polarity in stage_pins(network)]
    lines.append("")
    threshold = corner.vdd / 2
    for index, (what, pin, polarity) in enumerate(watched):
        if pin not in nodes:
            raise TreeError(f"{pin} is not a node of the clock network's parasitics")
        for wave, start in starts.items():
            edge = edge_of(polarity, wave)
            name = f"t{index}_{wave}"
            deck.measures[name] = (what, pin, edge, wave, start)
            # timed from the wave's start, so that six digits resolve a femtosecond
            lines.append(f".meas tran {name} trig at={start:.6g} "
                         f"targ v({nodes[pin]}) val={threshold:.6g} {edge}=1 td={start:.6g}")
    stop = starts["fall"] + period / 2
    lines += [f".tran {MAX_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}", ".end", ""]
    lines.insert(3, "* nodes: " + " ".join(f"{deck_node}={name}" for name, deck_node in nodes.items()))
    deck.text = "\n".join(lines)
    return deck


# figures

MEASURED = re.compile(r"^\s*(t\d+_(?:rise|fall))\s*=\s*([-+0-9.eE]+)", re.M)


def read_measures(deck, text, label):
    """Arrival of every watched edge, {what: {edge: (seconds from the start
    of its clk wave, that wave)}}."""
    values = {name: float(value) for name, value in MEASURED.findall(text)}
    arrivals = {}
    for name, (what, pin, edge, wave, start) in deck.measures.items():
        if name not in values:
            raise TreeError(f"{label}: the {edge} edge at {pin} ({what}) never crosses 50% after {start * 1e9:.3f} ns")
        delay = values[name]
        if not 0 < delay < deck.period / 2:
            raise TreeError(f"{label}: the {edge} edge at {pin} ({what}) comes {delay * 1e12:.1f} ps after its clk wave")
        arrivals.setdefault(what, {})[edge] = (delay, wave)
    return arrivals


def figures(arrivals, sinks):
    """Per sink: arrival of its rising and falling edge from the root's
    input, and their difference, in ps; and the chain's part."""
    root = {wave: delay for delay, wave in arrivals["root"].values()}
    clock = {wave: delay for delay, wave in arrivals["clock"].values()}
    result = {"sinks": {}}
    for sink in sinks:
        if sink not in arrivals:
            raise TreeError(f"no arrival at {sink}")
        edges = {}
        for edge in EDGES:
            delay, wave = arrivals[sink][edge]
            edges[edge] = (delay - root[wave]) * 1e12
        result["sinks"][sink] = {"rise_ps": edges["rise"], "fall_ps": edges["fall"],
                                 "distortion_ps": edges["rise"] - edges["fall"]}
    # the chain: from clk to the root's input, in the waves that give a rising and a falling sink edge
    rise_wave = arrivals[sinks[0]]["rise"][1]
    fall_wave = arrivals[sinks[0]]["fall"][1]
    chain_rise = (root[rise_wave] - clock[rise_wave]) * 1e12
    chain_fall = (root[fall_wave] - clock[fall_wave]) * 1e12
    result["chain"] = {"rise_ps": chain_rise, "fall_ps": chain_fall, "distortion_ps": chain_rise - chain_fall}
    return result


def stage_delays(arrivals, network):
    """Each stage's delay from its input pin to a rising and a falling output, in ps."""
    result = {}
    for stage in network.stages:
        source = arrivals[f"{stage.instance}:A"]
        target = arrivals[f"{stage.instance}:{output_pin(stage.cell)}"]
        by_wave = {wave: delay for delay, wave in source.values()}
        delays = {edge: (target[edge][0] - by_wave[target[edge][1]]) * 1e12 for edge in EDGES}
        result[stage.instance] = {"cell": stage.cell, "chain": stage.chain, "rise_ps": delays["rise"],
                                  "fall_ps": delays["fall"], "distortion_ps": delays["rise"] - delays["fall"]}
    return result


def worst(sinks, key="distortion_ps"):
    """The sink of largest magnitude, the first of equals."""
    if not sinks:
        raise TreeError("no sinks")
    return max(sinks, key=lambda name: abs(sinks[name][key]))


def summary(values):
    values = list(values)
    return {"min": min(values), "max": max(values), "mean": sum(values) / len(values)}


# running

def run_deck(deck, folder, label, timeout=1800):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(characterise.spiceinit())
    (folder / "deck.sp").write_text(deck.text)
    started = time.monotonic()
    try:
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, PDK="ihp-sg13g2"), timeout=timeout)
    except subprocess.TimeoutExpired:
        raise TreeError(f"{label}: ngspice ran past {timeout} s") from None
    except FileNotFoundError:
        raise TreeError("ngspice is not on PATH") from None
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise TreeError(f"{label}: ngspice exited {result.returncode}, see {folder / 'run.log'}")
    return read_measures(deck, text, label), time.monotonic() - started


def _corner_job(job):
    deck, folder, label = job
    try:
        return run_deck(deck, folder, label), None
    except TreeError as error:
        return None, str(error)


# OpenSTA

def kit_liberty(corner):
    """The kit Liberty that the flow reads, from its platform folder. Its pin
    capacitance differs from the copy under PDK_ROOT."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise TreeError("FLOW_HOME is not set, so the kit Liberty that the flow read is not known")
    path = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib" / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise TreeError(f"{path}: no such file; FLOW_HOME must name the flow that routed the block")
    return path


def liberties(corner):
    paths = [kit_liberty(corner), Path("lib") / f"spx_{corner}.lib"]
    for path in paths:
        if not path.is_file():
            raise TreeError(f"{path}: no such file")
    return [path.resolve() for path in paths]


def spef_escape(name):
    return re.sub(r"([^A-Za-z0-9_])", r"\\\1", name)


def sta_parasitics(source, renamed, target):
    """The SPEF with the names that OpenSTA finds in the hierarchical
    netlist. OpenROAD names the cells and nets that it inserts into a
    submodule without the submodule's path in its SPEF, while its netlist
    puts them under that path, so they are renamed in the name map."""
    if not renamed:
        return Path(source).resolve()
    lines = Path(source).read_text().splitlines(keepends=True)
    found = set()
    section = None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].startswith("*") and not words[0][1:].isdigit():
            section = words[0]
            continue
        if section == "*NAME_MAP" and len(words) == 2 and spef.unescape(words[1]) in renamed:
            name = spef.unescape(words[1])
            scope, _local = renamed[name]
            prefix = "".join(spef_escape(level) + clock_net.DIVIDER for level in scope)
            lines[index] = line.replace(words[1], prefix + words[1], 1)
            found.add(name)
    missing = sorted(set(renamed) - found)
    if missing:
        raise TreeError(f"{source}: {missing[0]} is not in the name map, so OpenSTA cannot be given "
                        f"its hierarchical name")
    Path(target).write_text("".join(lines))
    return Path(target).resolve()


def tcl_name(name):
    return "{" + name + "}"


def sta_script(block, libraries, pins, top, parasitics, clock, slew):
    lines = [f"read_liberty {Path(path).resolve()}" for path in libraries]
    lines += [f"read_verilog {(block / '6_final.v').resolve()}",
              f"link_design {tcl_name(top)}",
              f"read_spef {Path(parasitics).resolve()}",
              f"read_sdc {(block / '6_final.sdc').resolve()}",
              # the deck's edge, whether the SDC or --clock-slew gave it
              f"set_input_transition {slew / SDC_TIME:.6g} [get_ports {tcl_name(clock)}]",
              "set_propagated_clock [all_clocks]"]
    for label, finder, name in pins:
        lines.append(f"puts {tcl_name('arrival ' + label)}")
        lines.append(f"report_arrival -digits 6 [{finder} {tcl_name(name)}]")
    return "\n".join(lines) + "\n"


ARRIVAL = re.compile(r"^\((\S+) ([v^])\) r (\S+) f (\S+)$")


def read_arrivals(text, period, label):
    """OpenSTA's late arrivals, {what: {edge: (seconds from its clk edge, wave)}}."""
    arrivals, what = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("arrival "):
            what = line.split(" ", 1)[1]
            arrivals[what] = {}
            continue
        if not line:
            continue
        match = ARRIVAL.match(line)
        if match is None or what is None:
            raise TreeError(f"{label}: cannot read OpenSTA's line {line!r}")
        wave = "rise" if match.group(2) == "^" else "fall"
        start = 0.0 if wave == "rise" else period / 2
        for edge, value in zip(EDGES, match.group(3, 4)):
            if value.startswith("---"):
                continue
            try:
                late = float(value.split(":")[1]) * 1e-9
            except (IndexError, ValueError):
                raise TreeError(f"{label}: cannot read OpenSTA's arrival {value!r} at {what}") from None
            if edge in arrivals[what]:
                raise TreeError(f"{label}: OpenSTA gives {what} a {edge} edge in both clk waves")
            arrivals[what][edge] = (late - start, wave)
    for what, edges in arrivals.items():
        for edge in EDGES:
            if edge not in edges:
                raise TreeError(f"{label}: OpenSTA gives no {edge} arrival at {what}")
    return arrivals


def write_sta(block, corner, network, folder, top, slew, renamed):
    """OpenSTA's script of the arrivals at every watched pin. Returns the
    pins, as (label, finder, name)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    libraries = liberties(corner.name)
    parasitics = sta_parasitics(Path(block) / "6_final.spef", renamed, folder / "hierarchical.spef")
    paths = {cell.instance: cell.path or cell.instance for cell in network.stages + network.sinks}

    def pin(label):
        instance, name = label.rsplit(":", 1)
        return (label, "get_pins", f"{paths[instance]}/{name}")

    pins = [("clock", "get_ports", network.clock), ("root",) + pin(f"{network.root.instance}:A")[1:]]
    pins += [(sink.instance,) + pin(f"{sink.instance}:CLK")[1:] for sink in network.sinks]
    pins += [pin(label) for label, _polarity in stage_pins(network)]
    (folder / "arrivals.tcl").write_text(sta_script(Path(block), libraries, pins, top, parasitics,
                                                    network.clock, slew))
    return pins


SPEF_MISS = re.compile(r"^Warning \d+: .*line \d+, (?:net|instance) .* not found\.?$", re.M)


def run_sta(block, corner, network, folder, period, top, slew, renamed):
    folder = Path(folder)
    pins = write_sta(block, corner, network, folder, top, slew, renamed)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "arrivals.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise TreeError("sta (OpenSTA) is not on PATH") from None
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise TreeError(f"OpenSTA failed at {corner.name}, see {folder / 'sta.log'}")
    if miss := SPEF_MISS.search(result.stdout + result.stderr):
        raise TreeError(f"OpenSTA {corner.name} cannot place a name of the SPEF in the netlist: {miss.group()}")
    arrivals = read_arrivals(result.stdout, period, f"OpenSTA {corner.name}")
    missing = [label for label, _finder, _name in pins if label not in arrivals]
    if missing:
        raise TreeError(f"OpenSTA {corner.name}: no arrival at {', '.join(missing)}")
    return arrivals


# checks

MISS = re.compile(r"^miss:tree_sta:(\S+):(\S+)\s")


def listed_misses(pending, design):
    """Sinks of this design that signoff/pending lists as OpenSTA misses."""
    listed = set()
    for line in Path(pending).read_text().splitlines():
        match = MISS.match(line + " ")
        if match and match.group(1) == design:
            listed.add(match.group(2))
    return listed


def sta_problems(result, design, listed):
    """Sinks past the limit that pending does not list, and listed sinks
    that are within it at every corner."""
    past = {}
    for corner, figures in result["corners"].items():
        for sink, values in figures["sinks"].items():
            if abs(values["distortion_ps"] - values["sta_ps"]) > STA_LIMIT_PS:
                past.setdefault(sink, []).append(
                    f"{corner}: ngspice {values['distortion_ps']:+.3f} ps, OpenSTA {values['sta_ps']:+.3f} ps")
    problems = [f"{sink} differs from OpenSTA by more than {STA_LIMIT_PS} ps ({'; '.join(text)}); "
                f"list it as miss:tree_sta:{design}:{sink} in signoff/pending"
                for sink, text in sorted(past.items()) if sink not in listed]
    problems += [f"miss:tree_sta:{design}:{sink} is listed, but the sink is within {STA_LIMIT_PS} ps of OpenSTA"
                 for sink in sorted(listed - set(past))]
    return problems


def sign_problems(result):
    """Sinks whose ngspice figure has not OpenSTA's sign, at any corner."""
    problems = []
    for corner, figures in result["corners"].items():
        for sink, values in figures["sinks"].items():
            if math.copysign(1, values["distortion_ps"]) != math.copysign(1, values["sta_ps"]) \
                    or (values["distortion_ps"] == 0) != (values["sta_ps"] == 0):
                problems.append(f"{sink} at {corner}: ngspice {values['distortion_ps']:+.3f} ps, "
                                f"OpenSTA {values['sta_ps']:+.3f} ps")
    return problems


def path_problems(result, path_figures, limit_ps=0.05):
    """The separately assembled path deck against the whole network's deck."""
    problems = []
    sink = path_figures.get("sink")
    if not sink:
        raise TreeError("the path deck's figures name no sink")
    for corner, figures in result["corners"].items():
        if corner not in path_figures.get("corners", {}):
            raise TreeError(f"the path deck has no figure at {corner}")
        if sink not in figures["sinks"]:
            raise TreeError(f"the path deck's sink {sink} is not a sink of the network")
        whole = figures["sinks"][sink]["distortion_ps"]
        alone = float(path_figures["corners"][corner])
        if not abs(whole - alone) <= limit_ps:
            problems.append(f"{sink} at {corner}: the network's deck gives {whole:+.3f} ps, "
                            f"the path deck {alone:+.3f} ps, which differs from the path deck by more than {limit_ps} ps")
    return problems


# the whole run

def measure(block, netlists, runs, corners, design, jobs=2, top=None, clock=None, slew=None):
    """ngspice and OpenSTA figures of one block at the corners. The top
    module, the clock port and its transition default to those of the
    netlist and the SDC."""
    block = Path(block)
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        if not (block / name).is_file():
            raise TreeError(f"{block / name}: no such file; route the block first")
    constraints = read_constraints(block / "6_final.sdc")
    clock, period = clock_port(constraints, clock)
    try:
        netlist = clock_net.parse(block / "6_final.v", top)
        parasitics = spef.read(block / "6_final.spef")
        instances = {pin.rsplit(":", 1)[0] for net in parasitics.nets.values()
                     for pin in net.pins if pin not in net.ports}
        renamed = clock_net.match_names(netlist, set(parasitics.nets), instances)
        network = trace(netlist, clock)
        for name in network.nets:
            net = spef.net(parasitics, name)
            check_pins(network, netlist, net, name)
            # every pin must reach the driver through the net's resistors
            spef.tree(net)
    except (clock_net.NetlistError, spef.SpefError) as error:
        raise TreeError(str(error)) from None
    slew, slew_origin = clock_slew(constraints, clock, slew)
    libraries = {corner.name: liberties(corner.name) for corner in corners}
    sinks = [sink.instance for sink in network.sinks]

    decks = {corner.name: write_deck(network, parasitics, netlists, corner, DECK_PERIOD,
                                     f"clock network of {design}", slew)
             for corner in corners}
    work = [(decks[corner.name], Path(runs) / corner.name, f"{design} {corner.name}") for corner in corners]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(work)))) as pool:
        outcomes = list(pool.map(_corner_job, work))
    failures = [error for outcome, error in outcomes if error]
    if failures:
        raise TreeError("\n".join(failures))

    # a copy without its git history, as the faults check makes, records no revision
    try:
        revision = git_revision()
    except TreeError:
        revision = None
    result = {"design": design, "revision": revision, "block": str(block), "top": netlist.module,
              "clock": clock, "clock_slew_ps": round(slew * 1e12, 6), "clock_slew_from": slew_origin,
              "liberty": {name: [str(path) for path in paths] for name, paths in libraries.items()},
              "root": network.root.instance, "sinks": sinks,
              "tree_cells": cell_count(network.tree), "chain_cells": [stage.cell for stage in network.chain],
              "loads": cell_count(network.loads), "corners": {}}
    for corner, ((arrivals, seconds), _) in zip(corners, outcomes):
        timed = run_sta(block, corner, network, Path(runs) / corner.name / "sta", period, netlist.module,
                        slew, renamed)
        spice, timer = figures(arrivals, sinks), figures(timed, sinks)
        spice["stages"] = stage_delays(arrivals, network)
        for instance, values in stage_delays(timed, network).items():
            spice["stages"][instance]["sta_ps"] = values["distortion_ps"]
        for sink in sinks:
            spice["sinks"][sink]["sta_ps"] = timer["sinks"][sink]["distortion_ps"]
            spice["sinks"][sink]["sta_rise_ps"] = timer["sinks"][sink]["rise_ps"]
            spice["sinks"][sink]["sta_fall_ps"] = timer["sinks"][sink]["fall_ps"]
        spice["chain"]["sta_ps"] = timer["chain"]["distortion_ps"]
        spice["seconds"] = seconds
        result["corners"][corner.name] = spice
    return result


def cell_count(cells):
    counts = {}
    for cell in cells:
        counts[cell.cell] = counts.get(cell.cell, 0) + 1
    return dict(sorted(counts.items()))


def check_pins(network, netlist, net, name):
    """The SPEF net joins the pins that the netlist puts on it."""
    expected = set()
    for instance in netlist.instances:
        for pin, connected in instance.pins.items():
            if connected is not None and netlist.net(connected) == name:
                expected.add(f"{instance.name}:{pin}")
    if name == network.clock:
        expected.add(name)
    found = set(net.pins)
    if found != expected:
        extra = sorted(found - expected)[:3]
        missing = sorted(expected - found)[:3]
        raise TreeError(f"the SPEF net {name} does not join the netlist's pins "
                        f"(only in the SPEF: {extra or 'none'}; only in the netlist: {missing or 'none'})")


def report(result):
    lines = [f"clock network of {result['design']}: root {result['root']}, "
             f"tree cells {', '.join(f'{count} {cell}' for cell, count in result['tree_cells'].items())}",
             f"top module {result['top']}, clock port {result['clock']} with a "
             f"{result['clock_slew_ps']:g} ps transition (20% to 80%) from {result['clock_slew_from']}"]
    for corner, paths in result["liberty"].items():
        lines.append(f"Liberty read by OpenSTA at {corner}: {', '.join(paths)}")
    for corner, figures in result["corners"].items():
        lines.append("")
        lines.append(f"{corner}: rise and fall arrival from the root's input, their difference, and OpenSTA's (ps)")
        width = max(len(sink) for sink in figures["sinks"])
        lines.append(f"{'sink':<{width}}  {'rise':>8}  {'fall':>8}  {'ngspice':>8}  {'OpenSTA':>8}")
        for sink, values in figures["sinks"].items():
            lines.append(f"{sink:<{width}}  {values['rise_ps']:8.3f}  {values['fall_ps']:8.3f}  "
                         f"{values['distortion_ps']:+8.3f}  {values['sta_ps']:+8.3f}")
        chain = figures["chain"]
        lines.append(f"{'chain':<{width}}  {chain['rise_ps']:8.3f}  {chain['fall_ps']:8.3f}  "
                     f"{chain['distortion_ps']:+8.3f}  {chain['sta_ps']:+8.3f}")
        worst_sink = worst(figures["sinks"])
        lines.append(f"worst sink {worst_sink}: {figures['sinks'][worst_sink]['distortion_ps']:+.3f} ps "
                     f"({figures['seconds']:.1f} s of ngspice)")
    return "\n".join(lines)


def extract_kit_cells(config, block, netlists, top=None, clock="clk"):
    """The kit cells on the clock network, extracted by signoff."""
    try:
        network = trace(clock_net.parse(Path(block) / "6_final.v", top), clock)
    except clock_net.NetlistError as error:
        raise TreeError(str(error)) from None
    names = sorted({cell.cell for cell in network.stages + network.loads + network.sinks
                    if cell.cell.startswith("sg13g2_")})
    if not names:
        return
    try:
        result = subprocess.run(["signoff", "extract", config] + names, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise TreeError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise TreeError(f"signoff extract failed on {' '.join(names)}:\n{result.stdout}{result.stderr}")
    for name in names:
        if not (Path(netlists) / f"{name}.spice").is_file():
            raise TreeError(f"signoff extract wrote no {Path(netlists) / (name + '.spice')}")


def tree_command(arguments):
    corners = [characterise.CORNERS[name] for name in arguments.corner or characterise.CORNERS]
    runs = Path(arguments.runs)
    slew = None if arguments.clock_slew is None else arguments.clock_slew * 1e-12
    # the clock's edge and the Liberty are settled before signoff extracts anything
    edge = clock_edge(Path(arguments.block) / "6_final.sdc", arguments.clock, slew)
    for corner in corners:
        liberties(corner.name)
    extract_kit_cells(arguments.config, arguments.block, arguments.netlists, arguments.top, edge.port)
    result = measure(arguments.block, arguments.netlists, runs, corners, arguments.design, arguments.jobs,
                     arguments.top, arguments.clock, slew)
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "figures.json").write_text(json.dumps(result, indent=1) + "\n")
    text = report(result)
    (runs / "report.txt").write_text(text + "\n")
    print(text)


def load_figures(path, what):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TreeError(f"{path}: cannot read the {what}: {error}") from None
    if not isinstance(data, dict) or not data.get("corners"):
        raise TreeError(f"{path}: the {what} hold no corner")
    return data


def check_command(arguments):
    result = load_figures(arguments.figures, "figures of span tree")
    problems = []
    if arguments.sta:
        problems += sta_problems(result, result["design"], listed_misses(arguments.pending, result["design"]))
    if arguments.sign:
        problems += [f"the sign differs from OpenSTA's: {text}" for text in sign_problems(result)]
    if arguments.path:
        problems += path_problems(result, load_figures(arguments.path, "figures of the path deck"))
    if not (arguments.sta or arguments.sign or arguments.path):
        raise TreeError("name a check: --sta, --sign or --path")
    for problem in problems:
        print(f"span tree-check: {problem}")
    if problems:
        raise TreeError(f"{len(problems)} problems in {arguments.figures}")
    print(f"span tree-check: {result['design']} passes at {', '.join(result['corners'])}")


def add_commands(commands):
    command = commands.add_parser("tree", help="simulate the routed clock network of a block in ngspice")
    command.add_argument("--block", required=True, help="folder of 6_final.v, .spef and .sdc")
    command.add_argument("--design", required=True, help="name of the design in reports and pending rows")
    command.add_argument("--top", help="top module of 6_final.v; default the one that no other instantiates")
    command.add_argument("--clock", help="clock port; default the port of the SDC's create_clock")
    command.add_argument("--clock-slew", type=float, metavar="PS",
                         help="20%% to 80%% transition of the clock's source edge in ps; "
                              "default the SDC's set_input_transition on the clock port")
    command.add_argument("--runs", required=True)
    command.add_argument("--netlists", default="build/extracted")
    command.add_argument("--config", default="signoff/spx.toml", help="configuration for signoff extract")
    command.add_argument("--corner", action="append", help="one corner; default both")
    command.add_argument("-j", "--jobs", type=int, default=2, help="corners at once")
    command.set_defaults(run=tree_command)
    command = commands.add_parser("tree-check", help="check the figures of span tree")
    command.add_argument("figures")
    command.add_argument("--sta", action="store_true", help="sinks past 0.5 ps of OpenSTA are listed misses")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--sign", action="store_true", help="every sink has OpenSTA's sign")
    command.add_argument("--path", metavar="FIGURES", help="the path deck's figures agree within 0.05 ps")
    command.set_defaults(run=check_command)
    command = commands.add_parser("tree-report", help="write the clock-tree study from span tree's run folders")
    command.add_argument("runs", nargs="+", help="run folders of span tree, one for each design")
    command.add_argument("--out", required=True)
    command.set_defaults(run=report_command)
    command = commands.add_parser("tree-worst", help="print the sink of largest distortion at either corner")
    command.add_argument("figures")
    command.set_defaults(run=worst_command)


def worst_command(arguments):
    result = load_figures(arguments.figures, "figures of span tree")
    peaks = {}
    for figures in result["corners"].values():
        for sink, values in figures["sinks"].items():
            peaks[sink] = max(peaks.get(sink, 0.0), abs(values["distortion_ps"]))
    print(worst({sink: {"distortion_ps": value} for sink, value in peaks.items()}))


# the study

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POWER = re.compile(rf"^Clock\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", re.M)


def clock_power(block):
    path = Path(block) / "6_finish.rpt"
    if not path.is_file():
        raise TreeError(f"{path}: no such file")
    match = POWER.search(path.read_text())
    if match is None:
        raise TreeError(f"{path}: no Clock row in the power report")
    try:
        return float(match.group(4))
    except ValueError:
        raise TreeError(f"{path}: cannot read the clock power {match.group(4)!r}") from None


def git_revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                                capture_output=True, text=True, check=True, timeout=60)
    except (OSError, subprocess.SubprocessError):
        raise TreeError("cannot read the commit with git describe") from None
    return result.stdout.strip()


def study(designs):
    def row(cells):
        return "| " + " | ".join(cells) + " |"

    lines = [".. written by span tree-report (make tree-study) from the run folders of span tree;",
             "   edit the generator, not this file", "",
             "Clock-tree distortion", "=====================", "",
             "The counter block is routed twice with the same flow settings: once with the spx cells in its "
             "clock chain and spx clock buffers in its tree, and once as a kit twin whose chain holds the nearest "
             "kit cells and whose tree may use kit buffers only. Each clock network is simulated as one ngspice "
             "deck per corner, with every cell from its extracted netlist and every clock net from the block's "
             "SPEF, driven by an 80 ps ramp on clk. The distortion at a flip-flop is the arrival of the rising "
             "clock edge at its clock pin less that of the falling edge, each taken from the input of the "
             "clock-tree root. The chain's part, from clk to the root's input, is given apart. OpenSTA's figure "
             "comes from the same SPEF, the committed Liberty of the spx cells and the kit Liberty that the flow "
             "read (``$FLOW_HOME/platforms/ihp-sg13g2/lib``), with late arrivals.", "",
             "Any other block that the flow routes is simulated the same way with ``span tree --block FOLDER "
             "--design NAME --runs FOLDER``, where FOLDER holds its ``6_final.v``, ``6_final.sdc`` and "
             "``6_final.spef``. A hierarchical netlist, which the flow writes with ``OPENROAD_HIERARCHICAL=1``, is "
             "flattened under the one module that no other instantiates, unless ``--top`` names the top module. "
             "The clock port is that of the SDC's ``create_clock`` unless ``--clock`` names it, and the clock is "
             "driven by a straight ramp of the SDC's ``set_input_transition`` on that port or on all inputs unless "
             "``--clock-slew`` gives the 20% to 80% time in ps. Where neither gives a transition, span tree stops, "
             "because a timer would take the missing transition as a 0 ps step. OpenROAD's SPEF names the "
             "clock-tree cells and nets that the flow inserts into a submodule without the submodule's path "
             "(``clkbuf_0_core/clk_local`` in ``core``), while its netlist puts them under it, so OpenSTA is "
             "given a copy of the SPEF with the netlist's names. The report names the top module, the clock's "
             "transition and where it came from, and every Liberty file that OpenSTA read.", "",
             f"The figures come from ``make tree-study`` on commit "
             f"{' and '.join(sorted({data['revision'] for data in designs}))}.", ""]
    header = ["figure"] + [f"{data['design']} {corner}" for data in designs for corner in data["corners"]]
    table = []

    def add(label, values):
        table.append([label] + values)

    columns = [(data, corner, figures) for data in designs for corner, figures in data["corners"].items()]
    add("tree cells", ["; ".join(f"{count} {cell}" for cell, count in data["tree_cells"].items())
                       for data, _corner, _figures in columns])
    add("flip-flops", [str(len(figures["sinks"])) for _data, _corner, figures in columns])
    for edge in ("rise", "fall"):
        add(f"{edge} arrival from the root's input (ps)",
            [f"{min(values) :.1f} to {max(values):.1f}" for values in
             ([sink[f'{edge}_ps'] for sink in figures["sinks"].values()] for _data, _corner, figures in columns)])
    add("skew of the rising edge (ps)",
        [f"{max(values) - min(values):.2f}" for values in
         ([sink["rise_ps"] for sink in figures["sinks"].values()] for _data, _corner, figures in columns)])
    for key, label in (("distortion_ps", "ngspice"), ("sta_ps", "OpenSTA")):
        for statistic in ("min", "max", "mean"):
            add(f"distortion, {label}, {statistic} (ps)",
                [f"{summary(sink[key] for sink in figures['sinks'].values())[statistic]:+.2f}"
                 for _data, _corner, figures in columns])
    add("chain's part, ngspice (ps)", [f"{figures['chain']['distortion_ps']:+.2f}" for _d, _c, figures in columns])
    add("chain's part, OpenSTA (ps)", [f"{figures['chain']['sta_ps']:+.2f}" for _d, _c, figures in columns])
    add("sinks more than 0.5 ps from OpenSTA",
        [str(sum(abs(sink["distortion_ps"] - sink["sta_ps"]) > STA_LIMIT_PS for sink in figures["sinks"].values()))
         for _data, _corner, figures in columns])
    add("clock-net power, typical corner (uW)", [f"{data['power_w'] * 1e6:.1f}" for data, _corner, _f in columns])
    widths = [max(len(cells[index]) for cells in [header] + table) for index in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines.append(rule)
    lines.append(row([text.ljust(width) for text, width in zip(header, widths)]))
    lines.append(rule.replace("-", "="))
    for cells in table:
        lines.append(row([text.ljust(width) for text, width in zip(cells, widths)]))
        lines.append(rule)
    lines.append("")
    lines += ["Each cell of the clock network adds its own rise-fall difference, from its input pin to its output "
              "pin. OpenSTA's arcs come from Liberty tables characterised with straight input ramps, while each "
              "cell here is driven by its neighbour's edge through a routed net.", ""]
    for data in designs:
        lines += stage_table(data)
    for data in designs:
        if data.get("path"):
            sink = data["path"]["sink"]
            agreement = ", ".join(
                f"{data['corners'][corner]['sinks'][sink]['distortion_ps']:+.3f} ps against "
                f"{value:+.3f} ps at {corner}" for corner, value in data["path"]["corners"].items())
            lines.append(f"In {data['design']}, the separately assembled deck of the path to {sink} "
                         f"(``tests/cases/tree_path.py``) gives {agreement}.")
            lines.append("")
    return "\n".join(lines)


def stage_table(data):
    corners = list(data["corners"])
    header = ["cell", "instance"] + [f"{source} {corner}" for corner in corners for source in ("ngspice", "OpenSTA")]
    rows = []
    first = data["corners"][corners[0]]["stages"]
    for instance, values in first.items():
        row = [values["cell"], instance + (" (chain)" if values["chain"] else "")]
        for corner in corners:
            stage = data["corners"][corner]["stages"][instance]
            row += [f"{stage['distortion_ps']:+.2f}", f"{stage['sta_ps']:+.2f}"]
        rows.append(row)
    widths = [max(len(cells[index]) for cells in [header] + rows) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [f"{data['design']}: tpLH - tpHL of each cell (ps)", "", rule,
             " ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def report_command(arguments):
    designs = []
    for folder in arguments.runs:
        data = load_figures(Path(folder) / "figures.json", "figures of span tree")
        if not data.get("revision"):
            raise TreeError(f"{folder}/figures.json names no commit, so the study could not name its run")
        data["power_w"] = clock_power(data["block"])
        path = Path(folder) / "path" / "figures.json"
        data["path"] = load_figures(path, "figures of the path deck") if path.is_file() else None
        designs.append(data)
    Path(arguments.out).write_text(study(designs))
    print(f"wrote {arguments.out}")
