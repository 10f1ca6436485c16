from pathlib import Path

from . import compact, draw, symbolic


def generate(name, shift, rule_table, lib, out, cells="cells"):
    """Compact and draw one cell at a boundary shift and write its GDS under
    OUT/gds. Returns the template netlist and the drawn layout."""
    template = symbolic.read_template(Path(cells) / f"{name}.sp")
    cell = symbolic.parse(Path(cells) / f"{name}.sym", template.widths())

    # every view carries the subcircuit's name; the symbolic source may spell it in capitals
    if cell.name.lower() != template.name.lower():
        raise symbolic.SymbolicError(f"{cell.source}: @TEMPLATE {cell.name} does not name the subcircuit {template.name}")
    compacted = compact.compact(cell, template, rule_table, lib, shift)
    layout = draw.build(compacted, rule_table, lib)
    layout.name = template.name
    draw.write_gds(layout, Path(out) / "gds" / f"{name}.gds")
    return template, layout
