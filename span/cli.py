import argparse
import sys
from pathlib import Path

from . import cdl, compact, deltaw, draw, grid, lef, library, rules, symbolic


def generate(name, shift, rule_table, lib, out, cells="cells"):
    template = symbolic.read_template(Path(cells) / f"{name}.sp")
    cell = symbolic.parse(Path(cells) / f"{name}.sym", template.widths())
    compacted = compact.compact(cell, template, rule_table, lib, shift)
    layout = draw.build(compacted, rule_table, lib)
    draw.write_gds(layout, Path(out) / "gds" / f"{name}.gds")
    return template, layout


def build(arguments):
    rule_table = rules.load(arguments.rules)
    lib = library.load(arguments.library)
    shifts = deltaw.load(arguments.deltaw)
    names = arguments.cells or sorted(shifts)
    for name in names:
        if name not in shifts:
            raise deltaw.ShiftError(f"{arguments.deltaw}: no deltaW for {name}")
        shift = shifts[name] if arguments.shift is None else grid.nm(arguments.shift)
        template, layout = generate(name, shift, rule_table, lib, arguments.out)
        cdl.write(template, shift, Path(arguments.out) / "cdl" / f"{name}.cdl")
        lef.write(layout, lib.site_name, Path(arguments.out) / "lef" / f"{name}.lef")
        print(f"{name}: deltaW {grid.um(shift):+.3f} um, width {grid.um(layout.width):.2f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="span")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="generate GDS, CDL and LEF")
    command.add_argument("cells", nargs="*")
    command.add_argument("--rules", default="tech/sg13g2.rds")
    command.add_argument("--library", default="tech/library.toml")
    command.add_argument("--deltaw", default="cells/deltaw.toml")
    command.add_argument("--shift", type=float, help="deltaW in um for every cell named, in place of the file's")
    command.add_argument("--out", default="build")
    arguments = parser.parse_args(argv)
    try:
        build(arguments)
    except (ValueError, OSError) as error:
        print(f"span: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
