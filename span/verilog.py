"""Verilog models of the cells, with specify delays read from the typical
Liberty at one stated table point."""

from . import benches, characterise, liberty

# every specify delay is a table entry: an 80 ps input slew into the drive's standard load
SLEW_NS = 0.08


def index_of(values, wanted, what, cell_name):
    for index, value in enumerate(values):
        if abs(value - wanted) <= 1e-9:
            return index
    raise liberty.LibertyError(f"{cell_name}: {wanted:g} is no {what} point of its table")


def point(library, cell_name):
    """The slew and load indexes, the slew, the load, and the rise and fall
    delays of the table entry that the specify block takes."""
    tables = liberty.timing_tables(library, cell_name)
    slews, loads, rise = tables["cell_rise"]
    _, _, fall = tables["cell_fall"]
    i = index_of(slews, SLEW_NS, "slew", cell_name)
    j = index_of(loads, characterise.standard_load(benches.drive_of(cell_name)), "load", cell_name)
    return i, j, slews[i], loads[j], rise[i][j], fall[i][j]


def model(cell, library, source):
    slew_index, load_index, slew, load, rise, fall = point(library, cell.name)
    out = cell.output
    gate = "not" if cell.inverting else "buf"
    function = f"{out} = !A" if cell.inverting else f"{out} = A"
    return "\n".join([
        f"// {cell.name}: {function}",
        "// written by span.verilog (make views) from the typical Liberty; edit the generator, not this file",
        f"// specify delays: cell_rise and cell_fall of {cell.name} in {source}",
        f"// at input slew index {slew_index + 1} ({liberty.number(slew)} ns) and load index {load_index + 1} "
        f"({liberty.number(load)} pF, the standard load)",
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
