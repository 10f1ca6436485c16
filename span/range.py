import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import compact, grid, library, rules, symbolic
from .generate import generate
from .grid import STEP, nm, um
from .variants import name as variant_name


class RangeError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    shift: int
    role: str
    refused: str | None = None


def finger_widths(template):
    """NMOS and PMOS finger widths of a template netlist, in nm."""
    nmos, pmos = [], []
    for device in template.devices:
        width = compact.template_width(template, device.width_var)
        if "nmos" in device.model:
            nmos.append(width)
        elif "pmos" in device.model:
            pmos.append(width)
        else:
            raise RangeError(f"{template.source}: {device.name} is neither nmos nor pmos")
    if not nmos or not pmos:
        raise RangeError(f"{template.source}: a cell needs NMOS and PMOS fingers")
    return nmos, pmos


def points(name, template, rule_table, lib, variants=()):
    """Both ends of the cell's range, each edge of its free window and 10 nm
    to either side, the highest shift that the well ceiling allows where it
    cuts the range short, and any fixed variants."""
    nmos, pmos = finger_widths(template)
    low, high = grid.deltaw_range(rule_table, nmos, pmos)
    window_low, window_high = grid.free_window(rule_table, lib, max(nmos), max(pmos))
    window_low, window_high = grid.up(window_low, STEP), grid.down(window_high, STEP)
    limit = grid.well_limit(rule_table, lib, nmos)

    roles = {low: "range low end", high: "range high end"}
    for edge, side in ((window_low, "low"), (window_high, "high")):
        for step, where in ((-STEP, " -10 nm"), (0, ""), (STEP, " +10 nm")):
            if low <= edge + step <= high:
                roles.setdefault(edge + step, f"window {side} edge{where}")
    if low <= limit < high:
        roles.setdefault(limit, "highest shift under the well ceiling")
    for shift in variants:
        if shift % STEP:
            raise RangeError(f"{name}: variant {um(shift):+.3f} um is not on the {STEP} nm step")
        if not low <= shift <= high:
            raise RangeError(f"{name}: variant {um(shift):+.3f} um lies outside the range "
                             f"{um(low):+.2f} to {um(high):+.2f} um")
        roles.setdefault(shift, "fixed variant")

    return [Point(name, shift, role, "NBL.b" if shift > limit else None) for shift, role in sorted(roles.items())]


def parse_variants(texts, names):
    variants = {}
    for text in texts:
        cell, equals, value = text.partition("=")
        if not equals or cell not in names:
            raise RangeError(f"variant '{text}' must be CELL=DW with CELL among {', '.join(names)}")
        try:
            shift = float(value)
        except ValueError:
            shift = math.nan
        if not math.isfinite(shift):
            raise RangeError(f"variant '{text}': '{value}' is not a shift in um")
        variants.setdefault(cell, []).append(nm(shift))
    return variants


def collect(names, source, rule_table, lib, variants):
    found = []
    for name in names:
        if names.count(name) > 1:
            raise RangeError(f"{name} is named twice")
        path = Path(source) / f"{name}.sp"
        template = symbolic.read_template(path)
        if template.name.lower() != name.lower():
            raise RangeError(f"{path}: the subcircuit is {template.name}, not {name}")
        found += [(point, template) for point in points(name, template, rule_table, lib, variants.get(name, ()))]
    return found


# signoff lays every side-by-side junction of a run up to this count and
# samples beyond it; each CoreSite row cell also meets three kit cells
JUNCTIONS = 500
KIT_NEIGHBOURS = 3


def label(shift):
    return f"dw{um(shift):+.2f}"


def junctions(count, kit=KIT_NEIGHBOURS):
    """Side-by-side junctions of a run of COUNT row cells: each edge of a cell
    meets itself and every later edge, those of the kit cells included."""
    edges = 2 * count
    return sum(2 * (count + kit) - index for index in range(edges))


def runs(sizes, most=JUNCTIONS):
    """The shifts {shift: cells built there} packed into as few runs as the
    junction count allows, first fit by falling size. A shift is never split,
    so that its cells still meet each other."""
    packed = []
    for shift in sorted(sizes, key=lambda shift: (-sizes[shift], shift)):
        if junctions(sizes[shift]) > most:
            raise RangeError(f"{label(shift)}: {sizes[shift]} cells make {junctions(sizes[shift])} junctions, "
                             f"more than the {most} that one run lays")
        for run in packed:
            if junctions(sum(sizes[other] for other in run) + sizes[shift]) <= most:
                run.append(shift)
                break
        else:
            packed.append([shift])
    return [sorted(run) for run in packed]


def include(entries, comment):
    lines = [f"# {comment}\n"]
    for point, template in entries:
        lines.append(f'\n[[cell]]\nname = "{variant_name(point.cell, point.shift)}"\nports = "{" ".join(template.ports)}"\n')
    return "".join(lines)


def write(found, out, fixed=None):
    """One signoff include per run with the cells of its shifts, each named for
    its shift, one with the fixed variants alone, and the list of refused
    points. Includes that are no longer written are removed."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    shifts = {}
    for point, template in found:
        if point.refused is None:
            shifts.setdefault(point.shift, []).append((point, template))

    files = {}
    for number, run in enumerate(runs({shift: len(entries) for shift, entries in shifts.items()}), 1):
        entries = [entry for shift in run for entry in shifts[shift]]
        comment = f"{' '.join(label(shift) for shift in run)}: {len(entries)} cells, {junctions(len(entries))} junctions"
        files[f"run{number}.toml"] = include(entries, comment)
    chosen = [(point, template) for point, template in found
              if point.refused is None and point.shift in (fixed or {}).get(point.cell, ())]
    if chosen:
        files["variants.toml"] = include(chosen, "the fixed variants, for the planted fault")
    for name, text in files.items():
        (out / name).write_text(text)
    for path in out.glob("*.toml"):
        if path.name not in files:
            path.unlink()

    refused = [f"{point.cell} {um(point.shift):+.2f} {point.refused}\n" for point, _ in found if point.refused]
    (out / "refused").write_text("".join(refused))


def table(found, source, rule_table, lib):
    """The points as a reStructuredText list-table, with the width of each
    cell built at each point."""
    names = list(dict.fromkeys(point.cell for point, _ in found))
    roles, entries = {}, {}
    with tempfile.TemporaryDirectory() as folder:
        for point, _ in found:
            roles.setdefault(point.shift, [])
            if point.role not in roles[point.shift]:
                roles[point.shift].append(point.role)
            if point.refused:
                entries[point.cell, point.shift] = f"refused ({point.refused})"
            else:
                _, layout = generate(point.cell, point.shift, rule_table, lib, folder, source)
                entries[point.cell, point.shift] = f"{um(layout.width):.2f}"

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - ΔW (um)", "     - point"]
    lines += [f"     - {name} (um)" for name in names]
    for shift in sorted(roles):
        lines += [f"   * - {um(shift):+.2f}", f"     - {', '.join(roles[shift])}"]
        lines += [f"     - {entries.get((name, shift), '')}".rstrip() for name in names]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m span.range",
                                     description="boundary-shift points of the range sign-off")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--source", default="cells", help="folder of the template netlists")
    parser.add_argument("--rules", default="tech/sg13g2.rds")
    parser.add_argument("--library", default="tech/library.toml")
    parser.add_argument("--variant", action="append", default=[], metavar="CELL=DW",
                        help="one more shift in um for a cell, such as a fault variant")
    parser.add_argument("--out", default="signoff/range", help="folder of the signoff includes")
    parser.add_argument("--table", action="store_true", help="print the points and widths for the manual, write nothing")
    arguments = parser.parse_args(argv)
    try:
        rule_table = rules.load(arguments.rules)
        lib = library.load(arguments.library)
        variants = parse_variants(arguments.variant, arguments.cells)
        found = collect(arguments.cells, arguments.source, rule_table, lib, variants)
        if arguments.table:
            print(table(found, arguments.source, rule_table, lib), end="")
            return 0
        write(found, arguments.out, variants)
    except (ValueError, OSError) as error:
        print(f"span.range: {error}", file=sys.stderr)
        return 1
    for point, _ in found:
        state = f"refused, {point.refused}" if point.refused else variant_name(point.cell, point.shift)
        print(f"{point.cell} {um(point.shift):+.2f} um: {point.role} ({state})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
