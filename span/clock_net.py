"""The clock net of a routed block: the spx instances between the clock port
and the flip-flops, from the Verilog netlist that the flow writes. A
hierarchical netlist is flattened under the top module."""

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
DECLARATION = re.compile(rf"(input|output|inout|wire)\s+(?:({RANGE})\s*)?({NAME}(?:\s*,\s*{NAME})*)", re.DOTALL)
ASSIGN = re.compile(rf"assign\s+({NET})\s*=\s*({NET}|{CONSTANT})", re.DOTALL)
INSTANCE = re.compile(rf"({NAME})\s*({NAME})\s*\((.*)\)", re.DOTALL)
PORTS = re.compile(rf"\s*{NAME}(?:\s*,\s*{NAME})*\s*")
CONNECTION = rf"\.\s*({SIMPLE})\s*\(\s*({NET}|{CONSTANT})?\s*\)"
CONNECTIONS = re.compile(rf"\s*(?:{CONNECTION}(?:\s*,\s*{CONNECTION})*)?\s*", re.DOTALL)

# OpenROAD names the cells and nets of a submodule instance with this divider
# between the instance names, as its SPEF does (*DIVIDER /)
DIVIDER = "/"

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
    # the submodule instances above it and its name within its module
    scope: tuple = ()
    local: str = ""

    @property
    def path(self):
        """Its hierarchical name as OpenSTA finds it in the netlist."""
        if not self.scope:
            return self.name
        return DIVIDER.join(level.replace(DIVIDER, "\\" + DIVIDER) for level in self.scope + (self.local,))


@dataclass
class Netlist:
    module: str
    inputs: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    aliases: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    buses: dict = field(default_factory=dict)
    origin: str = ""
    # flat name of each cell and net of a submodule -> (scope, name within its module)
    written: dict = field(default_factory=dict)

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


def parse(path, top=None):
    """The netlist of the top module, flattened. The top is the one module
    that no other instantiates, unless named."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = path.read_text()
    text = DIRECTIVE.sub(blank, COMMENT.sub(blank, text))

    def where(offset):
        return f"{path}:{text.count(chr(10), 0, offset) + 1}"

    found = list(MODULE.finditer(text))
    if not found:
        raise NetlistError(f"{path}: 0 modules, a netlist has at least one")
    position = 0
    for match in found + [None]:
        outside = text[position:match.start() if match else len(text)]
        if outside.strip():
            offset = position + len(outside) - len(outside.lstrip())
            raise NetlistError(f"{where(offset)}: text outside the modules: {outside.strip()[:60]}")
        position = match.end() if match else position

    modules = {}
    for match in found:
        module = read_module(match, where)
        if module.module in modules:
            raise NetlistError(f"{where(match.start())}: module {module.module} is defined twice")
        modules[module.module] = module
    return flatten(modules, find_top(modules, path, top))


def find_top(modules, path, top):
    if top is not None:
        if top not in modules:
            raise NetlistError(f"{path}: no module {top} (modules: {', '.join(modules)})")
        return modules[top]
    placed = {instance.cell for module in modules.values() for instance in module.instances}
    candidates = [name for name in modules if name not in placed]
    if len(candidates) != 1:
        listed = ", ".join(candidates) if candidates else "none, every module is instantiated by another"
        raise NetlistError(f"{path}: the top module must be the one module that no other instantiates, "
                           f"found {listed}; name it with --top")
    return modules[candidates[0]]


def read_module(module, where):
    ports = module.group(2) or ""
    if ports.strip() and not PORTS.fullmatch(ports):
        raise NetlistError(f"{where(module.start())}: cannot parse the port list of the module")
    netlist = Netlist(identifier(module.group(1)), origin=where(module.start()))
    netlist.ports = [identifier(name) for name in re.findall(NAME, ports)]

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


def bits(bus):
    first, last = (int(number) for number in re.findall(r"\d+", bus))
    step = 1 if last >= first else -1
    return list(range(first, last + step, step))


def flatten(modules, top):
    if not any(instance.cell in modules for instance in top.instances):
        return top
    flat = Netlist(top.module, set(top.inputs), ports=list(top.ports), buses=dict(top.buses), origin=top.origin)

    def place(module, prefix, path):
        scope = tuple(name for name, _module in path[1:])

        def inside(name):
            if scope:
                flat.written[prefix + name] = (scope, name)
            return prefix + name

        for target, value in module.aliases.items():
            flat.aliases[inside(target)] = inside(value)
        for instance in module.instances:
            name = inside(instance.name)
            if instance.cell not in modules:
                pins = {pin: None if net is None else inside(net) for pin, net in instance.pins.items()}
                flat.instances.append(Instance(instance.cell, name, pins, scope, instance.name))
                continue
            child = modules[instance.cell]
            inner = name + DIVIDER
            modules_above = [module_name for _name, module_name in path]
            if child.module in modules_above:
                raise NetlistError(f"{child.origin}: module {child.module} instantiates itself "
                                   f"through {' -> '.join(modules_above + [child.module])}")
            place(child, inner, path + [(instance.name, child.module)])
            for pin, net in instance.pins.items():
                if pin not in child.ports:
                    raise NetlistError(f"{module.origin}: {name} connects {pin}, "
                                       f"which is not a port of module {child.module}")
                if net is None:
                    continue
                for bit_inside, bit_outside in port_bits(child, pin, module, net, name):
                    join(flat, inner + bit_inside, inside(bit_outside))

    place(top, "", [("", top.module)])
    return flat


def match_names(netlist, nets, instances):
    """Rename the cells and nets of submodules that the SPEF knows by their
    name within the module alone. OpenROAD writes a name into a submodule
    without the instance path where the name does not begin with that path,
    as with the clock-tree cells that it inserts there (clkbuf_0_core/clk_local
    in module core). Returns the renamed ones, {SPEF name: (scope, name)}."""
    cells = {instance.name for instance in netlist.instances}
    renamed = {}
    for flat, (_scope, local) in netlist.written.items():
        known = instances if flat in cells else nets
        # a net joined to an outer one takes the outer name
        if flat in netlist.aliases or flat in known or local not in known:
            continue
        renamed[flat] = local
    if not renamed:
        return {}
    for instance in netlist.instances:
        instance.name = renamed.get(instance.name, instance.name)
        instance.pins = {pin: renamed.get(net, net) for pin, net in instance.pins.items()}
    netlist.aliases = {renamed.get(key, key): renamed.get(value, value) for key, value in netlist.aliases.items()}
    return {local: netlist.written[flat] for flat, local in renamed.items()}


def port_bits(child, pin, parent, net, name):
    """Pairs of nets that a port connection joins, bit by bit for a bus."""
    inside = child.buses.get(pin)
    if inside is None:
        return [(pin, net)]
    outside = parent.buses.get(net)
    if outside is None or len(bits(inside)) != len(bits(outside)):
        raise NetlistError(f"{parent.origin}: {name} connects {net} to the bus port {pin}{inside} "
                           f"of module {child.module}, which takes a bus of its width")
    return [(f"{pin}[{first}]", f"{net}[{second}]") for first, second in zip(bits(inside), bits(outside))]


def join(netlist, inside, outside):
    # the net keeps its name from the outer module, as OpenROAD names it
    first, second = netlist.net(inside), netlist.net(outside)
    if first != second:
        netlist.aliases[first] = second


def read_statement(netlist, source):
    single = " ".join(source.split())
    if not single:
        raise NetlistError("empty statement")
    if match := DECLARATION.fullmatch(source):
        names = [identifier(name) for name in re.findall(NAME, match.group(3))]
        if match.group(1) == "input":
            netlist.inputs.update(names)
        if match.group(2):
            netlist.buses.update((name, re.sub(r"\s+", "", match.group(2))) for name in names)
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


CHAIN = re.compile(r"(^|[./])chain_\d+$")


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
    parser.add_argument("--top", help="top module; default the one that no other instantiates")
    arguments = parser.parse_args(argv)
    try:
        cells = arguments.cells
        netlist = parse(arguments.netlist, arguments.top)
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
