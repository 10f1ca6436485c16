"""The clock chain of the counter block: one instance of every spx cell of
the library in series, from the smallest drive to the largest, written as
Verilog for the flow (make block)."""

import argparse
import sys
from pathlib import Path

from . import benches


def cells_of(folder):
    """Every cell with a symbolic source, as benches.Cell."""
    names = sorted(path.stem for path in Path(folder).glob("*.sym"))
    if not names:
        raise ValueError(f"{folder}: no symbolic sources")
    cells = [benches.spx_cell(name, folder) for name in names]
    return sorted(cells, key=lambda cell: (cell.drive, cell.name))


def verilog(cells):
    inverting = sum(cell.inverting for cell in cells)
    nets = ["clk_in"] + [f"clk_{index}" for index in range(1, len(cells))] + ["clk_out"]
    lines = ["// clock_chain: one instance of every spx cell in series",
             "// written by span.clock_chain (make block) from cells/*.sym; edit the generator, not this file",
             f"// {len(cells)} cells, {inverting} of them inverting; block/counter/dont_touch.tcl keeps them",
             "// from the flow's resizing and buffering"]
    if inverting % 2:
        lines.append("`define SPX_CLOCK_INVERTED")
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
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = verilog(cells_of(arguments.cells))
    except (ValueError, OSError) as error:
        print(f"span.clock_chain: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
