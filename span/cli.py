import argparse
import os
import sys
from pathlib import Path

from . import cdl, deltaw, grid, lef, library, rules
from .generate import generate


def build(arguments):
    rule_table = rules.load(arguments.rules)
    lib = library.load(arguments.library)
    if arguments.shift is None:
        shifts = deltaw.load(arguments.deltaw)
    else:
        if not arguments.cells:
            raise deltaw.ShiftError("--shift needs the cells named")
        shifts = {name: grid.nm(arguments.shift) for name in arguments.cells}
    names = arguments.cells or sorted(shifts)
    for name in names:
        if name not in shifts:
            raise deltaw.ShiftError(f"{arguments.deltaw}: no deltaW for {name}")
        layout = build_cell(name, shifts[name], rule_table, lib, arguments.out, arguments.source)
        print(f"{name}: deltaW {grid.um(shifts[name]):+.3f} um, width {grid.um(layout.width):.2f} um")


def build_cell(name, shift, rule_table, lib, out, source="cells"):
    """GDS, CDL and LEF of one cell at one shift in nm under OUT; returns the layout."""
    template, layout = generate(name, shift, rule_table, lib, out, source)
    cdl.write(template, shift, Path(out) / "cdl" / f"{name}.cdl")
    lef.write(layout, lib.site_name, Path(out) / "lef" / f"{name}.lef")
    return layout


def subsets(texts, names):
    """{folder name: [cell names]} of each --subset NAME=CELL,CELL; every cell
    of a subset must be among the characterised ones."""
    found = {}
    for text in texts or []:
        name, _, listed = text.partition("=")
        cells = [cell for cell in listed.split(",") if cell]
        if not name or "/" in name or not cells:
            raise ValueError(f"--subset {text!r}: give NAME=CELL,CELL,...")
        if name in found:
            raise ValueError(f"--subset {name} is given twice")
        unknown = [cell for cell in cells if cell not in names]
        if unknown:
            raise ValueError(f"--subset {name}: {', '.join(unknown)} is not among the characterised cells")
        found[name] = cells
    return found


def characterise_cells(arguments):
    from . import benches, characterise, edges, liberty
    cells = [benches.spx_cell(name, arguments.source) for name in arguments.cells]
    parts = subsets(arguments.subset, arguments.cells)
    corners = [characterise.CORNERS[name] for name in arguments.corner or characterise.CORNERS]
    widths = {cell.name: liberty.lef_width(Path(arguments.lef) / f"{cell.name}.lef") for cell in cells}
    workers = arguments.jobs or os.cpu_count() or 1
    found = edges.load(arguments.edges)
    shapes = found["rise"], found["fall"]
    results = characterise.characterise(cells, corners, arguments.netlists, arguments.runs, workers, shapes=shapes)
    # the whole library, then each subset from the same runs
    folders = {Path(arguments.out): cells}
    folders.update({Path(arguments.out) / name: [cell for cell in cells if cell.name in listed]
                    for name, listed in parts.items()})
    for folder, members in folders.items():
        folder.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            path = folder / f"{liberty.library_name(corner.name)}.lib"
            path.write_text(liberty.write(corner.name, members, widths, results, found))
            print(f"wrote {path}")


def write_verilog(arguments):
    from . import benches, liberty, verilog
    library = liberty.read(Path(arguments.lib))
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        cell = benches.spx_cell(name, arguments.source)
        path = Path(arguments.out) / f"{name}.v"
        path.write_text(verilog.model(cell, library, arguments.lib))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="span")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="generate GDS, CDL and LEF")
    command.add_argument("cells", nargs="*")
    command.add_argument("--source", default="cells", help="folder of the symbolic sources and template netlists")
    command.add_argument("--rules", default="tech/sg13g2.rds")
    command.add_argument("--library", default="tech/library.toml")
    command.add_argument("--deltaw", default="cells/deltaw.toml")
    command.add_argument("--shift", type=float, help="deltaW in um for every cell named, in place of the file's")
    command.add_argument("--out", default="build")
    command = commands.add_parser("characterise", help="write Liberty from ngspice runs on extracted netlists")
    command.add_argument("cells", nargs="+")
    command.add_argument("--source", default="cells", help="folder of the template netlists")
    command.add_argument("--netlists", default="build/extracted", help="folder of the netlists of signoff extract")
    command.add_argument("--lef", default="build/lef", help="folder of the LEF abstracts, for the cell areas")
    command.add_argument("--runs", default="build/char", help="folder of the run folders")
    command.add_argument("--out", default="build/lib")
    command.add_argument("--corner", action="append", help="one corner; default both")
    command.add_argument("-j", "--jobs", type=int, help="ngspice runs at once; default the machine's cores")
    command.add_argument("--edges", default="lib/spx_edges.toml", help="the input edges (span edges)")
    command.add_argument("--subset", action="append", metavar="NAME=CELL,CELL",
                         help="also write the Liberty of these cells alone into OUT/NAME, from the same runs")
    command = commands.add_parser("verilog", help="write Verilog models with specify delays from a Liberty file")
    command.add_argument("cells", nargs="+")
    command.add_argument("--source", default="cells", help="folder of the template netlists")
    command.add_argument("--lib", default="lib/spx_typ_1p20V_25C.lib")
    command.add_argument("--out", default="build/verilog")
    command = commands.add_parser("edges", help="measure the library's input edges on the extracted source cell",
                                  add_help=False)
    command.add_argument("rest", nargs=argparse.REMAINDER)
    from . import sizing, sweep, tree
    sweep.add_commands(commands)
    sizing.add_commands(commands)
    tree.add_commands(commands)
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["edges"]:
        from . import edges
        return edges.main(argv[1:])
    arguments = parser.parse_args(argv)
    try:
        if hasattr(arguments, "run"):
            arguments.run(arguments)
        else:
            {"build": build, "characterise": characterise_cells, "verilog": write_verilog}[arguments.command](arguments)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"span: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
