"""The clock net of a routed block: the spx instances between the clock port
and the flip-flops, from the flat Verilog netlist that the flow writes."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ESCAPED = r"\\\S+(?:\s|\Z)"
SIMPLE = r"[A-Za-z_][\w$]*"
NAME = rf"(?:{ESCAPED}|{SIMPLE})"
NET = rf"{NAME}(?:\s*\[\s*\d+\s*\])?"
CONSTANT = r"\d*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+"
RANGE = r"\[\s*\d+\s*:\s*\d+\s*\]"

COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)
DIRECTIVE = re.compile(r"`timescale[^\n]*|`(?:celldefine|endcelldefine|default_nettype\s+\w+)")
MODULE = re.compile(rf"\bmodule\s+({NAME})\s*(?:\((.*?)\))?\s*;(.*?)\bendmodule\b", re.DOTALL)
STATEMENT = re.compile(r"(?:\\\S+\s|[^;\\])*;")
DECLARATION = re.compile(rf"(input|output|inout|wire)\s+(?:{RANGE}\s*)?({NAME}(?:\s*,\s*{NAME})*)", re.DOTALL)
ASSIGN = re.compile(rf"assign\s+({NET})\s*=\s*({NET}|{CONSTANT})", re.DOTALL)
INSTANCE = re.compile(rf"({NAME})\s*({NAME})\s*\((.*)\)", re.DOTALL)
PORTS = re.compile(rf"\s*{NAME}(?:\s*,\s*{NAME})*\s*")
CONNECTION = rf"\.\s*({SIMPLE})\s*\(\s*({NET}|{CONSTANT})?\s*\)"
CONNECTIONS = re.compile(rf"\s*(?:{CONNECTION}(?:\s*,\s*{CONNECTION})*)?\s*", re.DOTALL)

CLOCK_PIN = "CLK"
INPUT_PIN = "A"
OUTPUT_PINS = ("Y", "X")


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    module: str
    inputs: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    aliases: dict = field(default_factory=dict)

    def net(self, name):
        seen = {name}
        while name in self.aliases:
            name = self.aliases[name]
            if name in seen:
                raise NetlistError(f"assignments loop through {name}")
            seen.add(name)
        return name


@dataclass
class Stage:
    depth: int
    instance: Instance
    input_net: str
    output_net: str


@dataclass
class ClockNet:
    clock: str
    stages: list
    ends: dict
    stray: list


def identifier(text):
    text = text.strip()
    if text.startswith("\\"):
        return text[1:].rstrip()
    return re.sub(r"\s+", "", text)


def blank(match):
    # comments are blanked rather than removed, so offsets still give line numbers
    return re.sub(r"[^\n]", " ", match.group())


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = path.read_text()
    text = DIRECTIVE.sub(blank, COMMENT.sub(blank, text))

    def where(offset):
        return f"{path}:{text.count(chr(10), 0, offset) + 1}"

    modules = list(MODULE.finditer(text))
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} modules, a flat netlist has exactly one")
    module = modules[0]
    for offset, outside in ((0, text[:module.start()]), (module.end(), text[module.end():])):
        if outside.strip():
            offset += len(outside) - len(outside.lstrip())
            raise NetlistError(f"{where(offset)}: text outside the module: {outside.strip()[:60]}")
    ports = module.group(2) or ""
    if ports.strip() and not PORTS.fullmatch(ports):
        raise NetlistError(f"{where(module.start())}: cannot parse the port list of the module")
    netlist = Netlist(identifier(module.group(1)))

    body = module.group(3)
    start = module.start(3)
    position = 0
    for statement in STATEMENT.finditer(body):
        source = statement.group()[:-1]
        offset = start + statement.start() + len(source) - len(source.lstrip())
        try:
            read_statement(netlist, source.strip())
        except NetlistError as error:
            raise NetlistError(f"{where(offset)}: {error}") from None
        position = statement.end()
    rest = body[position:]
    if rest.strip():
        offset = start + position + len(rest) - len(rest.lstrip())
        raise NetlistError(f"{where(offset)}: statement without a semicolon: {rest.strip()[:60]}")
    return netlist


def read_statement(netlist, source):
    single = " ".join(source.split())
    if not single:
        raise NetlistError("empty statement")
    if match := DECLARATION.fullmatch(source):
        if match.group(1) == "input":
            netlist.inputs.update(identifier(name) for name in re.findall(NAME, match.group(2)))
        return
    if match := ASSIGN.fullmatch(source):
        target, value = identifier(match.group(1)), match.group(2)
        if target in netlist.aliases:
            raise NetlistError(f"{target} is assigned twice")
        if not re.fullmatch(CONSTANT, value):
            netlist.aliases[target] = identifier(value)
        return
    if source.startswith("assign"):
        raise NetlistError(f"cannot parse assignment: {single[:80]}")
    if match := INSTANCE.fullmatch(source):
        connections = match.group(3)
        if not CONNECTIONS.fullmatch(connections):
            raise NetlistError(f"cannot parse the connections of {identifier(match.group(2))}: {single[:80]}")
        pins = {}
        for pin, net in re.findall(CONNECTION, connections):
            if pin in pins:
                raise NetlistError(f"pin {pin} of {identifier(match.group(2))} is connected twice")
            pins[pin] = identifier(net) if net and not re.fullmatch(CONSTANT, net) else None
        netlist.instances.append(Instance(identifier(match.group(1)), identifier(match.group(2)), pins))
        return
    raise NetlistError(f"cannot parse statement: {single[:80]}")


def trace(netlist, clock="clk"):
    if clock not in netlist.inputs:
        raise NetlistError(f"module {netlist.module} has no input {clock}")
    loads = defaultdict(list)
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net is not None:
                loads[netlist.net(net)].append((instance, pin))

    def flops(net):
        return [instance for instance, pin in loads[net]
                if pin == CLOCK_PIN and instance.cell.startswith("sg13g2_")]

    stages = []
    ends = {}
    seen = {netlist.net(clock)}
    frontier = [netlist.net(clock)]
    depth = 0
    while frontier:
        depth += 1
        following = []
        for net in frontier:
            drivers = [instance for instance, pin in loads[net]
                       if pin == INPUT_PIN and instance.cell.startswith("spx_")]
            if not drivers:
                ends[net] = len(flops(net))
                continue
            for instance in drivers:
                outputs = [instance.pins[pin] for pin in OUTPUT_PINS if instance.pins.get(pin)]
                if len(outputs) != 1:
                    raise NetlistError(f"{instance.name} ({instance.cell}) on the clock path "
                                       f"has {len(outputs)} connected outputs, not one")
                output_net = netlist.net(outputs[0])
                if output_net in seen:
                    raise NetlistError(f"the clock path loops back to {output_net} at {instance.name}")
                seen.add(output_net)
                stages.append(Stage(depth, instance, net, output_net))
                following.append(output_net)
        frontier = following

    stray = [(instance, net) for net in loads if net not in ends for instance in flops(net)]
    return ClockNet(clock, stages, ends, stray)


CHAIN = re.compile(r"(^|\.)chain_\d+$")


def problems(clock_net, cells):
    found = []
    # the flow's clock-tree step may add spx cells of its own, which do not
    # stand in for the chain's instance of that cell
    placed = {stage.instance.cell for stage in clock_net.stages if CHAIN.search(stage.instance.name)}
    for cell in cells:
        if cell not in placed:
            found.append(f"{cell} is built but has no clock-chain instance on the clock path from {clock_net.clock}")
    if not any(clock_net.ends.values()):
        found.append(f"the clock path from {clock_net.clock} reaches no flip-flop")
    else:
        for net, count in clock_net.ends.items():
            if not count:
                found.append(f"the clock path ends on {net}, which clocks no flip-flop")
    if clock_net.stray:
        instance, net = clock_net.stray[0]
        count = len(clock_net.stray)
        found.append(f"{count} flip-flop clock {'pin is' if count == 1 else 'pins are'} not at the end "
                     f"of the clock path (first: {instance.name} on {net})")
    return found


def report(clock_net, module):
    lines = [f"clock path of {module} from {clock_net.clock}"]
    if clock_net.stages:
        width = max(len(stage.instance.name) for stage in clock_net.stages)
        cell_width = max(len(stage.instance.cell) for stage in clock_net.stages)
        lines.append(f"{'depth':>5}  {'instance':<{width}}  {'cell':<{cell_width}}  input -> output")
        for stage in clock_net.stages:
            lines.append(f"{stage.depth:>5}  {stage.instance.name:<{width}}  "
                         f"{stage.instance.cell:<{cell_width}}  {stage.input_net} -> {stage.output_net}")
    lines.append("end of the clock path")
    width = max(len(net) for net in clock_net.ends)
    lines.append(f"{'net':<{width}}  flip-flop clock pins")
    for net, count in clock_net.ends.items():
        lines.append(f"{net:<{width}}  {count}")
    lines.append(f"{len(clock_net.stages)} spx instances, {sum(clock_net.ends.values())} flip-flop clock pins")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m span.clock_net", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cells", nargs="+", required=True, help="the cells that the clock chain must hold")
    parser.add_argument("--clock", default="clk")
    arguments = parser.parse_args(argv)
    try:
        cells = arguments.cells
        netlist = parse(arguments.netlist)
        clock_net = trace(netlist, arguments.clock)
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"span.clock_net: {error}", file=sys.stderr)
        return 1
    print(report(clock_net, netlist.module))
    found = problems(clock_net, cells)
    for problem in found:
        print(f"span.clock_net: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
