"""Verilog models of the cells, with specify delays read from the typical
Liberty at one stated table point."""

from . import liberty

# the table point of every specify delay: the second input slew of the index
# (0.0966 ns) and the fourth load of the cell's own index (0.0648 pF times its drive)
SLEW_INDEX = 1
LOAD_INDEX = 3


def point(library, cell_name):
    """The slew, load, rise delay and fall delay at the stated table point."""
    tables = liberty.timing_tables(library, cell_name)
    slews, loads, rise = tables["cell_rise"]
    _, _, fall = tables["cell_fall"]
    return slews[SLEW_INDEX], loads[LOAD_INDEX], rise[SLEW_INDEX][LOAD_INDEX], fall[SLEW_INDEX][LOAD_INDEX]


def model(cell, library, source):
    slew, load, rise, fall = point(library, cell.name)
    out = cell.output
    gate = "not" if cell.inverting else "buf"
    function = f"{out} = !A" if cell.inverting else f"{out} = A"
    return "\n".join([
        f"// {cell.name}: {function}",
        "// written by span.verilog (make views) from the typical Liberty; edit the generator, not this file",
        f"// specify delays: cell_rise and cell_fall of {cell.name} in {source}",
        f"// at input slew index {SLEW_INDEX + 1} ({liberty.number(slew)} ns) and load index {LOAD_INDEX + 1} ({liberty.number(load)} pF)",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({out}, A);",
        f"  output {out};",
        "  input A;",
        "",
        f"  {gate} ({out}, A);",
        "",
        "  specify",
        f"    (A => {out}) = ({liberty.number(rise)}, {liberty.number(fall)});",
        "  endspecify",
        "endmodule",
        "`endcelldefine",
        ""])
