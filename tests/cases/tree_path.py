#!/usr/bin/env python3
"""Second deck for span tree: the clock path from clk to one flip-flop,
assembled from the routed netlist, the SPEF and the extracted cells without
span's own code. Cells that load the path but are not on it keep their
netlists, and their outputs drive the lumped capacitance of their net.
Writes the rise-fall difference of the path at each corner as JSON."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

CORNERS = {"typ_1p20V_25C": ("mos_tt", 1.20, 25.0), "slow_1p08V_125C": ("mos_ss", 1.08, 125.0)}
# the same stimulus and solver settings as span tree
SLEW = 80e-12 / 0.6
FIRST_EDGE = 0.5e-9
PERIOD = 2e-9
MAX_STEP = 2e-12
OPTIONS = ".options reltol=1e-4"


def fail(message):
    print(f"tree_path: {message}", file=sys.stderr)
    sys.exit(1)


def read_verilog(path):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", Path(path).read_text(), flags=re.S)
    instances = {}
    for match in re.finditer(r"^\s*(sg13g2_\w+|spx_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", text, re.M | re.S):
        name = match.group(2).lstrip("\\")
        pins = {pin: net.strip().lstrip("\\").strip() for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", match.group(3))}
        instances[name] = (match.group(1), {pin: net for pin, net in pins.items() if net})
    return instances


def read_spef(path):
    names, nets, net = {}, {}, None
    section = None
    cap_unit = {"PF": 1e-12, "FF": 1e-15}
    scale = None

    def plain(token):
        token = re.sub(r"\*(\d+)", lambda found: names[found.group(1)], token)
        return token.replace("\\", "")

    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            scale = float(words[1]) * cap_unit[words[2]]
        elif words[0] == "*R_UNIT" and words[1:] != ["1", "OHM"]:
            fail(f"{path}:{number}: resistance unit {' '.join(words[1:])}")
        elif words[0] == "*NAME_MAP":
            section = "map"
        elif words[0] == "*PORTS":
            section = "ports"
        elif words[0] == "*D_NET":
            net = {"total": float(words[2]) * scale, "pins": [], "caps": {}, "res": []}
            nets[plain(words[1])] = net
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif words[0] == "*END":
            net, section = None, None
        elif section == "map" and words[0].startswith("*"):
            names[words[0][1:]] = words[1]
        elif net is not None and section == "*CONN":
            net["pins"].append(plain(words[1]))
        elif net is not None and section == "*CAP":
            if len(words) == 3:
                node = plain(words[1])
            elif len(words) == 4:
                first, second = plain(words[1]), plain(words[2])
                name = next(key for key, value in nets.items() if value is net)
                node = first if first in net["pins"] or first.startswith(name + ":") else second
            else:
                fail(f"{path}:{number}: {line}")
            net["caps"][node] = net["caps"].get(node, 0.0) + float(words[-1]) * scale
        elif net is not None and section == "*RES":
            net["res"].append((plain(words[1]), plain(words[2]), float(words[3])))
    return nets


def liberty_capacitance(paths):
    caps = {}
    for path in paths:
        text = Path(path).read_text()
        for cell in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)(?=\bcell\s*\(|\Z)", text, re.S):
            for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?\bcapacitance\s*:\s*([\d.eE+-]+)", cell.group(2)):
                caps[(cell.group(1), pin.group(1))] = float(pin.group(2)) * 1e-12
    return caps


def ports(netlists, cell):
    text = (Path(netlists) / f"{cell}.spice").read_text()
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I).group(1).split()


def is_stage(cell):
    return re.search(r"_(clk)?buf_\d+$|_inv_\d+$", cell) is not None


def output(cell):
    return "Y" if "_inv_" in cell else "X"


def assemble(block, sink, netlists, libraries, corner):
    model, vdd, temp = CORNERS[corner]
    instances = read_verilog(Path(block) / "6_final.v")
    nets = read_spef(Path(block) / "6_final.spef")
    period = PERIOD
    pin_caps = liberty_capacitance(libraries)
    if sink not in instances:
        fail(f"no instance {sink} in {block}/6_final.v")

    # walk from the flip-flop's clock pin back to clk
    path, net = [], instances[sink][1]["CLK"]
    path_nets = [net]
    while net != "clk":
        drivers = [name for name, (cell, pins) in instances.items() if is_stage(cell) and pins.get(output(cell)) == net]
        if len(drivers) != 1:
            fail(f"net {net} has {len(drivers)} buffer or inverter drivers")
        path.insert(0, drivers[0])
        net = instances[drivers[0]][1]["A"]
        path_nets.insert(0, net)
    root = next(name for name in path if not re.search(r"(^|\.)chain_\d+$", name))

    node_names = {}

    def node(name):
        return node_names.setdefault(name, f"a{len(node_names)}")

    cells = sorted({instances[name][0] for name in path + [sink]} |
                   {instances[pin.split(":")[0]][0] for net in path_nets for pin in nets[net]["pins"] if ":" in pin})
    lines = [f"* clock path from clk to {sink}, {corner}: tests/cases/tree_path.py", f".lib cornerMOSlv.lib {model}",
             f".temp {temp}", OPTIONS] + [f".include {(Path(netlists) / f'{cell}.spice').resolve()}" for cell in cells]
    lines.append(f"vdd vdd 0 {vdd}")
    lines.append(f"vclk {node('clk')} 0 pulse(0 {vdd} {FIRST_EDGE} {SLEW} {SLEW} {period / 2 - SLEW} {period})")
    for net in path_nets:
        if net not in nets:
            fail(f"net {net} is not in the SPEF")
        for count, (first, second, ohms) in enumerate(nets[net]["res"]):
            lines.append(f"r_{node(first)}_{count} {node(first)} {node(second)} {ohms}")
        for where, farads in nets[net]["caps"].items():
            lines.append(f"c_{node(where)} {node(where)} 0 {farads}")

    # every pin on the path's nets: path cells, the flip-flops and the side cells
    placed = set()
    for net in path_nets:
        for pin in nets[net]["pins"]:
            if ":" not in pin:
                continue
            name, port = pin.split(":")
            if name in placed:
                continue
            placed.add(name)
            cell, pins = instances[name]
            connections = []
            for each in ports(netlists, cell):
                if each in ("VDD", "RESET_B", "SET_B"):
                    connections.append("vdd")
                elif each in ("VSS", "D"):
                    connections.append("0")
                elif each in ("A", "CLK"):
                    connections.append(node(f"{name}:{each}"))
                elif name in path:
                    connections.append(node(f"{name}:{each}"))
                elif each == output(cell) and "_df" not in cell:
                    side = f"side_{len(placed)}"
                    connections.append(side)
                    load = nets[pins[each]]["total"] if each in pins else 0.0
                    load += sum(pin_caps[(instances[other.split(':')[0]][0], other.split(':')[1])]
                                for other in nets.get(pins.get(each), {"pins": []})["pins"]
                                if ":" in other and other.split(":")[0] != name)
                    lines.append(f"c_{side} {side} 0 {load}")
                else:
                    connections.append(f"open_{len(placed)}_{each}")
            lines.append(f"x_{len(placed)} {' '.join(connections)} {cell}")

    # the measured wave: clk's second rising and falling ramps
    inverted_chain = sum("_inv_" in instances[name][0] for name in path[:path.index(root)]) % 2
    inverted_tree = sum("_inv_" in instances[name][0] for name in path[path.index(root):]) % 2
    rise_start = FIRST_EDGE + period
    fall_start = rise_start + period / 2
    half = vdd / 2
    root_node, sink_node = node(f"{root}:A"), node(f"{sink}:CLK")
    measures = []
    for label, start, clock_rises in (("a", rise_start, True), ("b", fall_start, False)):
        root_rises = clock_rises != bool(inverted_chain)
        sink_rises = root_rises != bool(inverted_tree)
        root_edge = "rise" if root_rises else "fall"
        sink_edge = "rise" if sink_rises else "fall"
        measures.append((label, sink_edge))
        lines.append(f".meas tran delay_{label} trig v({root_node}) val={half} {root_edge}=1 td={start} "
                     f"targ v({sink_node}) val={half} {sink_edge}=1 td={start}")
    lines.append(f".tran {MAX_STEP} {fall_start + period / 2} 0 {MAX_STEP}")
    lines.append(".end")
    return "\n".join(lines) + "\n", measures


def start(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    (folder / "path.sp").write_text(deck)
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "path.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=dict(os.environ, PDK="ihp-sg13g2"))


def finish(process, folder):
    if process.wait(timeout=1800) != 0:
        fail(f"ngspice exited {process.returncode}, see {folder / 'run.log'}")
    text = (folder / "run.log").read_text()
    return {name: float(value) for name, value in re.findall(r"^(delay_[ab])\s*=\s*([-+0-9.eE]+)", text, re.M)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", required=True)
    parser.add_argument("--sink", required=True)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lib", action="append", default=[], help="Liberty files for the side loads' pins")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    out = Path(arguments.out)
    result = {"sink": arguments.sink, "corners": {}}

    # the corners run at once, one ngspice process each
    runs = {}
    for corner in CORNERS:
        libraries = [path.replace("CORNER", corner) for path in arguments.lib]
        for path in libraries:
            if not Path(path).is_file():
                fail(f"{path}: no such Liberty file")
        deck, measures = assemble(arguments.block, arguments.sink, arguments.netlists, libraries, corner)
        runs[corner] = (start(deck, out / corner), measures)
    for corner, (process, measures) in runs.items():
        delays = finish(process, out / corner)
        edges = {}
        for label, sink_edge in measures:
            if f"delay_{label}" not in delays:
                fail(f"{corner}: delay_{label} was not measured, see {out / corner / 'run.log'}")
            edges[sink_edge] = delays[f"delay_{label}"] * 1e12
        result["corners"][corner] = edges["rise"] - edges["fall"]
        print(f"{arguments.sink} {corner}: rise {edges['rise']:.3f} ps, fall {edges['fall']:.3f} ps, "
              f"difference {result['corners'][corner]:+.3f} ps")
    (out / "figures.json").write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    main()
