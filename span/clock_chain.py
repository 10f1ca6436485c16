"""The clock chain of the counter block: one instance of each listed cell in
series, from the smallest drive to the largest, and a second instance of the
first inverting cell where the others invert an odd number of times, written
as Verilog for the flow (make block). The kit twin takes the nearest kit cell
of each."""

import argparse
import re
import sys
from pathlib import Path

from . import benches


def nearest_kit(name):
    """The kit cell that an spx cell is compared with."""
    match = re.fullmatch(r"spx_(inv|buf|clkbuf)_(\d+)", name)
    if match is None:
        raise ValueError(f"{name}: no nearest kit cell")
    kind = "inv" if match.group(1) == "inv" else "buf"
    return f"sg13g2_{kind}_{match.group(2)}"


def cells_of(names, folder="cells", kit=False):
    """The listed cells as benches.Cell in chain order; each must have a
    symbolic source and a template netlist in the folder."""
    if not names:
        raise ValueError("the clock chain needs at least one cell")
    if len(set(names)) != len(names):
        raise ValueError(f"a cell is listed twice: {' '.join(names)}")
    cells = []
    for name in names:
        for suffix in (".sym", ".sp"):
            if not (Path(folder) / f"{name}{suffix}").is_file():
                raise ValueError(f"{name} has no source {Path(folder) / (name + suffix)}")
        cell = benches.spx_cell(name, folder)
        cells.append(benches.kit_cell(nearest_kit(name)) if kit else cell)
    return sorted(cells, key=lambda cell: (cell.drive, cell.name))


def with_polarity(cells):
    """The chain with an even number of inverting cells, and the index of the
    added instance or None: where the listed cells invert an odd number of
    times, a second instance of the first inverting cell follows it. The kit
    has no flip-flop on the falling edge, so an odd chain would make synthesis
    put a kit inverter between the chain and the flip-flops, on the clock path
    that the tree is measured on."""
    cells = list(cells)
    if sum(cell.inverting for cell in cells) % 2 == 0:
        return cells, None
    second = next(index for index, cell in enumerate(cells) if cell.inverting) + 1
    cells.insert(second, cells[second - 1])
    return cells, second


def verilog(cells):
    listed = list(cells)
    cells, second = with_polarity(listed)
    nets = ["clk_in"] + [f"clk_{index}" for index in range(1, len(cells))] + ["clk_out"]
    lines = [f"// clock_chain: {' '.join(cell.name for cell in listed)}",
             "// written by span.clock_chain (make block); edit the generator, not this file",
             f"// {len(cells)} cells, {sum(cell.inverting for cell in cells)} of them inverting; "
             "block/counter/dont_touch.tcl keeps them",
             "// from the flow's resizing and buffering"]
    if second is not None:
        lines.append(f"// chain_{second} is a second {cells[second].name}, so that the registers take the "
                     "rising edge of clk")
    lines += ["module clock_chain (", "    input  wire clk_in,", "    output wire clk_out", ");"]
    if len(cells) > 1:
        lines.append(f"  wire {', '.join(nets[1:-1])};")
    for index, cell in enumerate(cells):
        lines.append(f"  {cell.name} chain_{index} "
                     f"(.A({nets[index]}), .{cell.output}({nets[index + 1]}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m span.clock_chain", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--sources", default="cells")
    parser.add_argument("--kit", action="store_true", help="the nearest kit cell of each")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = verilog(cells_of(arguments.cells, arguments.sources, arguments.kit))
    except (ValueError, OSError) as error:
        print(f"span.clock_chain: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
