import argparse
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import gdstk

from . import library, rules
from .cli import build_cell
from .grid import STEP, um

LEGAL = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
SUFFIX = re.compile(r"(?P<cell>[A-Za-z][A-Za-z0-9_]*)_dw(?P<sign>[mp])(?P<whole>\d+)p(?P<part>\d\d)")
VIEWS = (("gds", ".gds"), ("cdl", ".cdl"), ("lef", ".lef"))


class VariantError(ValueError):
    pass


# names

def name(cell, shift):
    """spx_inv_1 at -440 nm is spx_inv_1_dwm0p44, at +210 nm spx_inv_1_dwp0p21."""
    if not LEGAL.fullmatch(cell):
        raise VariantError(f"'{cell}' is no legal cell name")
    if shift % STEP:
        raise VariantError(f"{cell}: {um(shift):+.3f} um is not on the {STEP} nm step")
    whole, part = divmod(abs(shift), 1000)
    return f"{cell}_dw{'m' if shift < 0 else 'p'}{whole}p{part // 10:02d}"


def parse(text):
    """(cell, shift in nm) of a variant name."""
    found = SUFFIX.fullmatch(text)
    if not found:
        raise VariantError(f"'{text}' is no variant name such as spx_inv_1_dwm0p44")
    shift = int(found["whole"]) * 1000 + int(found["part"]) * 10
    return found["cell"], -shift if found["sign"] == "m" else shift


# renaming

def carrying(cell):
    return re.compile(rf"(?<![A-Za-z0-9]){re.escape(cell)}(?![A-Za-z0-9])")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"{path}: no such file")
    return path.read_text()


def renamed_gds(path, cell, new):
    """The library with its top cell CELL, and every cell name that carries CELL, renamed."""
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"{path}: no such file")
    try:
        layout = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise VariantError(f"{path}: {error}") from None
    tops = [one.name for one in layout.top_level()]
    if tops != [cell]:
        raise VariantError(f"{path}: the top cell must be {cell} alone, not {', '.join(tops) or 'none'}")
    pattern = carrying(cell)
    names = {one.name for one in layout.cells}
    for one in layout.cells:
        changed = pattern.sub(new, one.name)
        if changed != one.name and changed in names:
            raise VariantError(f"{path}: renaming {one.name} to {changed} meets a cell of that name")
        one.name = changed
    return layout


def renamed_cdl(path, cell, new):
    text = read(path)
    subckt = re.compile(rf"^(\.subckt[ \t]+){re.escape(cell)}(?=[ \t]|$)", re.I | re.M)
    text, count = subckt.subn(lambda found: found[1] + new, text)
    if count != 1:
        raise VariantError(f"{path}: {count} .SUBCKT lines name {cell}, not one")
    return re.sub(rf"^(\.ends[ \t]+){re.escape(cell)}(?=\s|$)", lambda found: found[1] + new, text, flags=re.I | re.M)


def renamed_lef(path, cell, new):
    text = read(path)
    for keyword in ("MACRO", "END"):
        found = re.findall(rf"^[ \t]*{keyword}[ \t]+{re.escape(cell)}[ \t]*$", text, re.M)
        if len(found) != 1:
            raise VariantError(f"{path}: {len(found)} '{keyword} {cell}' lines, not one")
    lines = re.compile(rf"^([ \t]*(?:MACRO|FOREIGN|END)[ \t]+){re.escape(cell)}(?=[ \t;]|$)", re.M)
    return lines.sub(lambda found: found[1] + new, text)


def rename(source, cell, new, out):
    """Copy the GDS, CDL and LEF of CELL under SOURCE to NEW under OUT. Nothing
    is written unless all three views can be renamed."""
    if not LEGAL.fullmatch(new):
        raise VariantError(f"'{new}' is no legal cell name")
    source, out = Path(source), Path(out)
    layout = renamed_gds(source / "gds" / f"{cell}.gds", cell, new)
    cdl_text = renamed_cdl(source / "cdl" / f"{cell}.cdl", cell, new)
    lef_text = renamed_lef(source / "lef" / f"{cell}.lef", cell, new)

    for folder, _ in VIEWS:
        (out / folder).mkdir(parents=True, exist_ok=True)
    layout.write_gds(str(out / "gds" / f"{new}.gds"))
    (out / "cdl" / f"{new}.cdl").write_text(cdl_text)
    (out / "lef" / f"{new}.lef").write_text(lef_text)


# building

def listed(includes):
    """Variant names of the [[cell]] tables of signoff includes, in order, once each."""
    names = []
    for path in includes:
        try:
            table = tomllib.loads(read(path))
        except tomllib.TOMLDecodeError as error:
            raise VariantError(f"{path}: {error}") from None
        entries = table.get("cell")
        if not entries or not all(isinstance(entry, dict) and isinstance(entry.get("name"), str) for entry in entries):
            raise VariantError(f"{path}: no [[cell]] with a name")
        names += [entry["name"] for entry in entries if entry["name"] not in names]
    return names


def build(names, out, rule_table, lib, source="cells"):
    """Build each variant under OUT/gds, OUT/cdl and OUT/lef, going on past a
    failure; returns the messages of the variants that failed."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    for variant in names:
        try:
            cell, shift = parse(variant)
            with tempfile.TemporaryDirectory(dir=out) as scratch:
                layout = build_cell(cell, shift, rule_table, lib, scratch, source)
                rename(scratch, cell, variant, out)
        except (ValueError, OSError, RuntimeError) as error:
            failed.append(f"{variant}: {error}")
            continue
        print(f"{variant}: {cell} at {um(shift):+.2f} um, width {um(layout.width):.2f} um")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m span.variants",
                                     description="build the range variants named in signoff includes, each renamed for its shift")
    parser.add_argument("includes", nargs="+", help="signoff includes whose [[cell]] names are variants")
    parser.add_argument("--out", required=True)
    parser.add_argument("--source", default="cells", help="folder of the symbolic sources and template netlists")
    parser.add_argument("--rules", default="tech/sg13g2.rds")
    parser.add_argument("--library", default="tech/library.toml")
    arguments = parser.parse_args(argv)
    try:
        names = listed(arguments.includes)
        failed = build(names, arguments.out, rules.load(arguments.rules), library.load(arguments.library), arguments.source)
    except (ValueError, OSError) as error:
        print(f"span.variants: {error}", file=sys.stderr)
        return 1
    for message in failed:
        print(f"span.variants: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
