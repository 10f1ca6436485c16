import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import symbolic

# standard load of each drive: four times the input capacitance of the kit's inverter of that drive
STANDARD_LOAD = {1: 11.5, 2: 22.7, 4: 44.9, 8: 89.8, 16: 174.2}
CENTRAL = {"spx_inv_1": "sg13g2_inv_1", "spx_inv_4": "sg13g2_inv_4",
           "spx_buf_2": "sg13g2_buf_2", "spx_clkbuf_4": "sg13g2_buf_4"}
CLOCK_BUFFERS = {"spx_clkbuf_2": "sg13g2_buf_2", "spx_clkbuf_4": "sg13g2_buf_4", "spx_clkbuf_8": "sg13g2_buf_8"}
# every cell of the library beside its nearest kit cell, the central ones first
NEIGHBOURS = dict(CENTRAL, **{"spx_inv_2": "sg13g2_inv_2", "spx_inv_8": "sg13g2_inv_8", "spx_inv_16": "sg13g2_inv_16",
                              "spx_buf_1": "sg13g2_buf_1", "spx_buf_4": "sg13g2_buf_4", "spx_buf_16": "sg13g2_buf_16"},
                  **{name: kit for name, kit in CLOCK_BUFFERS.items() if name not in CENTRAL})
LOADS = (("std", 1.0), ("half", 0.5), ("double", 2.0))
SUFFIX = {"std": "", "half": "_half", "double": "_double"}
CORNERS = {"typ_1p20V_25C": ("mos_tt", 1.20, 25), "slow_1p08V_125C": ("mos_ss", 1.08, 125)}

# input edges of the slew bench: the driving copy's, then ideal ramps of 20% to 80% slew in ps
RAMPS_PS = (20, 80, 200)
EDGES = ("copy",) + tuple(f"ramp{ramp}" for ramp in RAMPS_PS)

# the chain bench runs at the clock rate whose distortion it reports; the
# balance and slew benches run at a period at which every edge settles
CLOCK_PERIOD = 1e-9
SETTLED_PERIOD = 2e-9
SETTLED = 0.01
EDGE = 20e-12
START = 0.1e-9
CYCLE = 3


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    drive: int

    @property
    def output(self):
        return "Y" if "Y" in self.ports else "X"

    @property
    def inverting(self):
        return self.output == "Y"

    def instance(self, label, a, out, vdd="vdd"):
        pins = {"A": a, self.output: out, "VDD": vdd, "VSS": "0"}
        return f"x{label} {' '.join(pins[port] for port in self.ports)} {self.name}"


def is_clock_buffer(name):
    return name in CLOCK_BUFFERS


def drive_of(name):
    match = re.search(r"_(\d+)$", name)
    if match is None or int(match.group(1)) not in STANDARD_LOAD:
        raise BenchError(f"{name}: no drive strength with a standard load in its name")
    return int(match.group(1))


def spx_cell(name, cells="cells"):
    template = symbolic.read_template(Path(cells) / f"{name}.sp")
    return Cell(name, tuple(template.ports), drive_of(name))


def kit_file(kind, pdk_root=None):
    """The kit's standard-cell SPICE ("spice") or LEF ("lef") file."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / kind / f"sg13g2_stdcell.{kind}"


def kit_cell(name, pdk_root=None):
    path = kit_file("spice", pdk_root)
    match = re.search(rf"^\.subckt {name} (.*)$", path.read_text(), re.M | re.I)
    if match is None:
        raise BenchError(f"{path} has no subcircuit {name}")
    return Cell(name, tuple(match.group(1).split()), drive_of(name))


def kit_width(name, pdk_root=None):
    """Width of a kit cell in um, from the SIZE of its macro in the kit's LEF."""
    path = kit_file("lef", pdk_root)
    match = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", path.read_text(), re.M | re.S)
    size = match and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    if not size:
        raise BenchError(f"{path} has no SIZE for {name}")
    return float(size.group(1))


def seconds(value):
    return f"{value * 1e12:g}p"


def clock(period):
    high = period / 2 - EDGE
    return f"vclock clock 0 pulse(0 {{vdd}} {seconds(START)} {seconds(EDGE)} {seconds(EDGE)} {seconds(high)} {seconds(period)})"


def header(title, stop, step, reltol, period):
    return [f"* {title}", "* written by span.benches (python -m span.benches); edit the generator, not this file",
            f".options reltol={reltol:g}", "vsupply vdd 0 {vdd}", clock(period), "",
            f".tran 1p {seconds(stop)} 0 {step}"]


# balance bench

def delay_lines(cell, prefix, node_in, node_out):
    """tpLH and tpHL from the cell's input to its output, 50% to 50%, on cycle CYCLE."""
    rise_in, fall_in = ("fall", "rise") if cell.inverting else ("rise", "fall")
    return [f".meas tran {prefix}_lh trig v({node_in}) val='vdd/2' {rise_in}={CYCLE} "
            f"targ v({node_out}) val='vdd/2' rise={CYCLE}",
            f".meas tran {prefix}_hl trig v({node_in}) val='vdd/2' {fall_in}={CYCLE} "
            f"targ v({node_out}) val='vdd/2' fall={CYCLE}"]


def energy_lines(cell, prefix, supply, farads, period):
    """Energy dissipated on each output edge: what the cell's own supply
    gives over the half period of the edge, less the change of the energy
    stored on the load capacitor. The output rises in the half period after
    the clock rises, so the two halves make up a whole cycle."""
    start = START + (CYCLE - 1) * period
    middle, end = start + period / 2, start + period
    stored = f"0.5*{farads:g}*vdd*vdd"
    return [f".meas tran {prefix}_qrise integ i({supply}) from={seconds(start)} to={seconds(middle)}",
            f".meas tran {prefix}_qfall integ i({supply}) from={seconds(middle)} to={seconds(end)}",
            f".meas tran {cell.name}_erise_fj param='(-{prefix}_qrise*vdd - {stored})*1e15'",
            f".meas tran {cell.name}_efall_fj param='(-{prefix}_qfall*vdd + {stored})*1e15'"]


def settle_lines(prefix, node, follows_clock, period):
    """The time at which NODE comes within SETTLED of each rail on cycle
    CYCLE. A node that does not get there before the clock's next edge has
    no crossing in its window, so the measurement fails, and with it the
    margin that names it."""
    start = START + (CYCLE - 1) * period
    middle, end = start + period / 2, start + period
    first, second = ("high", "low") if follows_clock else ("low", "high")
    level = {"high": f"{1 - SETTLED:g}*vdd", "low": f"{SETTLED:g}*vdd"}
    name = f"{prefix}_{node}_settled"
    return [f".meas tran {name}_{first} when v({prefix}_{node})='{level[first]}' cross=1 from={start:g} to={middle:g}",
            f".meas tran {name}_{second} when v({prefix}_{node})='{level[second]}' cross=1 from={middle:g} to={end:g}",
            f".meas tran {name}_ps param='min({middle:g}-{name}_{first}, {end:g}-{name}_{second})*1e12'"]


def mismatch_name(cell, edge, load):
    if edge == "copy":
        return f"{cell}_mismatch{SUFFIX[load]}_ps"
    return f"{cell}_{edge}_mismatch{SUFFIX[load]}_ps"


def copy_rows(cell, standard, period):
    """The cell driven by a copy of itself at each load. The driving copy
    carries the standard load, so that the input edge is the one the cell
    gives itself in a chain."""
    body, measures = [], []
    for label, factor in LOADS:
        prefix = f"{cell.name}_{label}"
        node_in, node_out, supply = f"{prefix}_in", f"{prefix}_out", f"v{prefix}"
        farads = standard * factor * 1e-15
        body += [cell.instance(f"{prefix}_drive", "clock", node_in),
                 f"c{prefix}_drive {node_in} 0 {STANDARD_LOAD[cell.drive] * 1e-15:g}",
                 f"{supply} {prefix}_vdd 0 {{vdd}}",
                 cell.instance(f"{prefix}_dut", node_in, node_out, f"{prefix}_vdd"),
                 cell.instance(f"{prefix}_load", node_out, f"{prefix}_end"),
                 f"c{prefix} {node_out} 0 {farads:g}"]
        measures += delay_lines(cell, prefix, node_in, node_out)
        measures.append(f".meas tran {mismatch_name(cell.name, 'copy', label)} param='({prefix}_lh-{prefix}_hl)*1e12'")
        measures += settle_lines(prefix, "in", not cell.inverting, period) + settle_lines(prefix, "out", True, period)
        if label == "std":
            measures += [f".meas tran {cell.name}_tplh_ps param='{prefix}_lh*1e12'",
                         f".meas tran {cell.name}_tphl_ps param='{prefix}_hl*1e12'"]
            measures += energy_lines(cell, prefix, supply, farads, period)
    return body, measures


def balance(cells, period=SETTLED_PERIOD, step="5p", reltol=1e-3, load=None):
    """Each cell driven by a copy of itself, loaded by a further copy and a
    capacitor of its standard load, and of half and twice that capacitor.
    `load` replaces the standard load of the cell under test only."""
    # a whole period after the last measured rise, so that a slow falling
    # edge at twice the load still ends inside the run
    lines = header("balance bench: tpLH - tpHL and edge energy of each cell driven by a copy of itself",
                   START + (CYCLE + 1) * period, step, reltol, period)
    body, measures = [], []
    for cell in cells:
        standard = STANDARD_LOAD[cell.drive] if load is None else load
        body.append(f"* {cell.name}, standard load {standard:g} fF")
        rows, lines_of_cell = copy_rows(cell, standard, period)
        body += rows + [""]
        measures += lines_of_cell
    return "\n".join(lines[:6] + body + lines[6:] + measures + [".end"]) + "\n"


# slew bench

def ramp_source(name, node, slew_ps, period):
    """An ideal clock whose edges take SLEW_PS from 20% to 80% of the supply."""
    full = slew_ps * 1e-12 / 0.6
    return (f"v{name} {node} 0 pulse(0 {{vdd}} {seconds(START)} {seconds(full)} {seconds(full)} "
            f"{seconds(period / 2 - full)} {seconds(period)})")


def ramp_rows(cell, ramp, period):
    body, measures = [], []
    for label, factor in LOADS:
        prefix = f"{cell.name}_ramp{ramp}_{label}"
        node_in, node_out = f"{prefix}_in", f"{prefix}_out"
        body += [ramp_source(f"{prefix}_source", node_in, ramp, period),
                 cell.instance(f"{prefix}_dut", node_in, node_out),
                 cell.instance(f"{prefix}_load", node_out, f"{prefix}_end"),
                 f"c{prefix} {node_out} 0 {STANDARD_LOAD[cell.drive] * factor * 1e-15:g}"]
        measures += delay_lines(cell, prefix, node_in, node_out)
        measures.append(f".meas tran {mismatch_name(cell.name, f'ramp{ramp}', label)} "
                        f"param='({prefix}_lh-{prefix}_hl)*1e12'")
        measures += settle_lines(prefix, "out", not cell.inverting, period)
    return body, measures


def input_capacitance_lines(cell, period):
    """Charge that the 80 ps ramp gives the input at the standard load over its rising half, over the swing."""
    prefix = f"{cell.name}_ramp80_std"
    start = START + (CYCLE - 1) * period
    return [f".meas tran {prefix}_charge integ i(v{prefix}_source) from={start:g} to={start + period / 2:g}",
            f".meas tran {cell.name}_cin_ff param='-{prefix}_charge/vdd*1e15'"]


def worst_lines(name, figures):
    """NAME is the largest magnitude among FIGURES, which are measurement names."""
    expression = f"abs({figures[-1]})"
    for figure in reversed(figures[:-1]):
        expression = f"max(abs({figure}), {expression})"
    return [f".meas tran {name} param='{expression}'"]


def slew(cells, period=SETTLED_PERIOD, step="5p", reltol=1e-3):
    """Each clock buffer driven by a copy of itself and by ramps of 20, 80 and
    200 ps, into half, one and twice its standard load."""
    lines = header("slew bench: tpLH - tpHL of each clock buffer over its input edge and load",
                   START + (CYCLE + 1) * period, step, reltol, period)
    body, measures = [], []
    for cell in cells:
        body.append(f"* {cell.name}, standard load {STANDARD_LOAD[cell.drive]:g} fF")
        rows, lines_of_cell = copy_rows(cell, STANDARD_LOAD[cell.drive], period)
        body += rows
        measures += lines_of_cell
        for ramp in RAMPS_PS:
            rows, lines_of_cell = ramp_rows(cell, ramp, period)
            body += rows
            measures += lines_of_cell
        body.append("")
        measures += input_capacitance_lines(cell, period)
        measures += worst_lines(f"{cell.name}_slew_mismatch_ps",
                                [mismatch_name(cell.name, edge, label) for edge in EDGES for label, _ in LOADS])
    return "\n".join(lines[:6] + body + lines[6:] + measures + [".end"]) + "\n"


def point_keys(name):
    """(key, edge, load) of every point that a cell is scored on: the three
    loads of the balance bench, and for a clock buffer also each ramp at each
    load. The balance bench's loads keep their plain names."""
    keys = [(label, "copy", label) for label, _ in LOADS]
    if is_clock_buffer(name):
        keys += [(f"{edge}_{label}", edge, label) for edge in EDGES[1:] for label, _ in LOADS]
    return keys


def settle_names(name):
    names = [f"{name}_{label}_{node}_settled_ps" for label, _ in LOADS for node in ("in", "out")]
    if is_clock_buffer(name):
        names += [f"{name}_{edge}_{label}_out_settled_ps" for edge in EDGES[1:] for label, _ in LOADS]
    return names


def check_settled(figures, name):
    """Every node of the cell's points reached its rail before the next edge."""
    for figure in settle_names(name):
        try:
            number(figures, figure)
        except BenchError as error:
            raise BenchError(f"{error}: a node of {name} is not within {SETTLED:.0%} of its rail "
                             "before the next clock edge") from None


def slew_figures(figures, cell):
    """The twelve signed mismatches of a cell in one slew run, by (edge, load).
    A figure that failed or was not printed raises with its point named."""
    found = {}
    for edge in EDGES:
        for label, _ in LOADS:
            try:
                found[edge, label] = number(figures, mismatch_name(cell, edge, label))
            except BenchError as error:
                raise BenchError(f"{describe(cell, edge, label)}: {error}") from None
    return found


def describe(cell, edge, load):
    source = "driving copy" if edge == "copy" else f"{edge[4:]} ps ramp"
    return f"{cell}, {source}, {load} load"


# chain bench

def duty_lines(name, node):
    """High time of a node over one period, on cycle CYCLE, whichever level it starts at."""
    rise, fall, again = f"{name}_rise", f"{name}_fall", f"{name}_again"
    return [f".meas tran {rise} when v({node})='vdd/2' rise={CYCLE}",
            f".meas tran {fall} when v({node})='vdd/2' fall={CYCLE}",
            f".meas tran {again} when v({node})='vdd/2' rise={CYCLE + 1}",
            f".meas tran {name} param='(({fall}>{rise}) ? ({fall}-{rise}) : ({fall}-{rise}+{again}-{rise}))/({again}-{rise})'"]


def distortion_lines(name, first, last):
    """Magnitude of the duty cycle of `last` less that of `first`, in percentage points."""
    return (duty_lines(f"{name}_duty_in", first) + duty_lines(f"{name}_duty_out", last) +
            [f".meas tran {name}_dcd_pct param='abs({name}_duty_out-{name}_duty_in)*100'"])


def chain(cells, period=CLOCK_PERIOD, step="5p", reltol=1e-3, stages=4):
    """One cell shapes the clock, then `stages` cells in series, each loaded
    by the next cell and the capacitor of its standard load."""
    lines = header("chain bench: duty-cycle distortion after four cells in series",
                   START + (CYCLE + 1.6) * period, step, reltol, period)
    body, measures = [], []
    for cell in cells:
        farads = STANDARD_LOAD[cell.drive] * 1e-15
        nodes = ["clock"] + [f"{cell.name}_n{index}" for index in range(stages + 1)] + [f"{cell.name}_end"]
        body.append(f"* {cell.name}, shaping cell then {stages} in series")
        for index in range(stages + 2):
            body.append(cell.instance(f"{cell.name}_{index}", nodes[index], nodes[index + 1]))
            if index <= stages:
                body.append(f"c{cell.name}_{index} {nodes[index + 1]} 0 {farads:g}")
        body.append("")
        measures += distortion_lines(cell.name, nodes[1], nodes[stages + 1])
    return "\n".join(lines[:6] + body + lines[6:] + measures + [".end"]) + "\n"


def signed_distortion(figures, cell):
    """Output duty less input duty of a cell's chain in points, with its sign."""
    value = (number(figures, f"{cell}_duty_out") - number(figures, f"{cell}_duty_in")) * 100
    magnitude = number(figures, f"{cell}_dcd_pct")
    if abs(abs(value) - magnitude) > 1e-3 * max(1.0, magnitude):
        raise BenchError(f"{cell}: the duty figures give {value:.4f} points and {cell}_dcd_pct {magnitude:.4f}")
    return value


# standalone runs, outside signoff

def standalone(deck, netlists, corner):
    """The deck with the kit's models, the corner's temperature and supply,
    and the cells' netlists, as signoff would supply them."""
    model, vdd, temp = CORNERS[corner]
    lines = deck.splitlines()
    supplied = [f".lib cornerMOSlv.lib {model}", f".temp {temp}", f".param vdd={vdd}"]
    supplied += [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join(lines[:1] + supplied + lines[1:]) + "\n"


def run(deck, folder):
    """Run ngspice on one deck in its own folder, one thread, and return the
    figures it printed. A run that fails raises."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} in {folder}")
    return printed(result.stdout)


def printed(text):
    """Figures that ngspice printed as "name = value", by lower-case name."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1).lower()] = match.group(2)
    return figures


def number(figures, name):
    """A printed figure as a number; a failed or missing measurement raises."""
    text = figures.get(name.lower())
    if text is None:
        raise BenchError(f"{name} was not printed")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {text}")
    return value


# tables for the manual

def logged(path):
    """Figures that a deck printed into a signoff run log."""
    return printed(Path(path).read_text())


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines) + "\n"


def tables(folder, names):
    """The measured figures of one signoff run folder (build/signoff/spx)."""
    corners = list(CORNERS)
    found = {(bench, corner): logged(Path(folder) / "spec" / bench / corner / "run.log")
             for bench in ("balance", "chain") for corner in corners}

    def value(bench, corner, name, digits=1):
        return f"{number(found[bench, corner], name):.{digits}f}"

    short = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow"}
    mismatch = [[name] + [value("balance", corner, f"{name}_mismatch{suffix}_ps")
                          for corner in corners for suffix in ("_half", "", "_double")] for name in names]
    edges = [[name] + [value("balance", corner, f"{name}_{figure}")
                       for corner in corners for figure in ("tplh_ps", "tphl_ps", "erise_fj", "efall_fj")]
             for name in names]
    chain = [[name] + [value("chain", corner, f"{name}_dcd_pct", 2) for corner in corners] for name in names]
    parts = [list_table(["cell"] + [f"{short[corner]} {load}" for corner in corners for load in ("0.5x", "1x", "2x")], mismatch),
             list_table(["cell"] + [f"{short[corner]} {figure}" for corner in corners
                                    for figure in ("tpLH (ps)", "tpHL (ps)", "Erise (fJ)", "Efall (fJ)")], edges),
             list_table(["cell"] + [f"{short[corner]} (points)" for corner in corners], chain)]
    clock = [name for pair in CLOCK_BUFFERS.items() for name in pair if pair[0] in names]
    if clock:
        for corner in corners:
            found[("slew", corner)] = logged(Path(folder) / "spec" / "slew" / corner / "run.log")
        loads = [label for label, _ in sorted(LOADS, key=lambda item: item[1])]
        slew = [[name, short[corner]] + [value("slew", corner, mismatch_name(name, edge, load))
                                         for edge in EDGES for load in loads]
                + [value("slew", corner, f"{name}_slew_mismatch_ps")] for name in clock for corner in corners]
        parts.append(list_table(["cell", "corner"] + [f"{'copy' if edge == 'copy' else edge[4:] + ' ps'} {factor}"
                                                      for edge in EDGES for factor in ("0.5x", "1x", "2x")]
                                + ["worst"], slew))
    return "\n".join(parts)


# committed decks

def built(cells_folder="cells"):
    """The cells of NEIGHBOURS that have a symbolic source, in its order."""
    return [name for name in NEIGHBOURS if (Path(cells_folder) / f"{name}.sym").is_file()]


def decks(cells_folder="cells", pdk_root=None):
    cells = []
    for name in built(cells_folder):
        cells += [spx_cell(name, cells_folder), kit_cell(NEIGHBOURS[name], pdk_root)]
    clock = []
    for name, kit in CLOCK_BUFFERS.items():
        if (Path(cells_folder) / f"{name}.sym").is_file():
            clock += [spx_cell(name, cells_folder), kit_cell(kit, pdk_root)]
    # the same balance bench at a 1 ps step and reltol 1e-4, to show what the coarser settings cost
    fine = [cell for cell in cells if cell.name in ("spx_inv_1", "spx_clkbuf_4")]
    return {"balance.sp": balance(cells), "chain.sp": chain(cells), "slew.sp": slew(clock),
            "balance_fine.sp": balance(fine, step="1p", reltol=1e-4)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m span.benches", description="write the bench decks")
    parser.add_argument("--out", default="benches")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--table", metavar="RUN", help="print the measured figures of a signoff run folder, write nothing")
    arguments = parser.parse_args(argv)
    try:
        if arguments.table:
            names = [cell for name in built(arguments.cells) for cell in (name, NEIGHBOURS[name])]
            print(tables(arguments.table, names), end="")
            return 0
        written = decks(arguments.cells)
    except (ValueError, OSError) as error:
        print(f"span.benches: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        (Path(arguments.out) / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
