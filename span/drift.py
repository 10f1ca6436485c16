import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from . import sweep
from . import benches
from .benches import CENTRAL, CORNERS, BenchError, logged, number
from .sweep import SHORT, SUFFIX

TOLERANCE_PS = 1.0
# the report's column names are those that span.sweep writes
LOADS = tuple((load, SUFFIX[load]) for load in sweep.LOADS)
COLUMNS = ["shift_um", "refused"] + [f"mismatch_{SHORT[corner]}_{load}_ps" for corner in CORNERS for load, _ in LOADS]

# the fixed variant, far from the shipped shift, so that a wrong sign is seen however small the shipped shifts are
VARIANT_CELL = "spx_inv_1"
VARIANT_SHIFT = -0.24


class DriftError(ValueError):
    pass


def step(shift):
    """A shift in um as whole nm, the unit in which rows are matched."""
    return round(shift * 1000)


def label(shift_nm):
    return f"{shift_nm / 1000:+.2f}"


def finite(text, where):
    if text is None or not text.strip():
        raise DriftError(f"{where} is empty")
    try:
        value = float(text)
    except ValueError:
        raise DriftError(f"{where} = {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise DriftError(f"{where} = {text.strip()} is not a finite number")
    return value


# the shift the file states

def intended(path):
    """Boundary shift of each cell in um, read with tomllib alone, so that a
    fault in span.deltaw cannot change what the check compares against."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise DriftError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DriftError(f"{path}: {error}") from None
    shifts = table.get("deltaw")
    if not isinstance(shifts, dict):
        raise DriftError(f"{path}: no [deltaw] table")
    for cell, value in shifts.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DriftError(f"{path}: deltaW of {cell} is not a number")
    return dict(shifts)


def variant_text(source):
    shifts = intended(source)
    if VARIANT_CELL not in shifts:
        raise DriftError(f"{source}: no deltaW for {VARIANT_CELL}")
    shifts[VARIANT_CELL] = VARIANT_SHIFT
    lines = [f"# {source} with {VARIANT_CELL} at {VARIANT_SHIFT:+.2f} um, written by python -m span.drift",
             "[deltaw]"]
    lines += [f"{cell} = {float(value)!r}" for cell, value in shifts.items()]
    return "\n".join(lines) + "\n"


def variant_deck(cells="cells"):
    """The balance bench of the variant's cell alone, the deck that the sweep
    simulates at each of its points, for signoff/drift.toml. The shipped cells
    are compared in the per-cell balance decks of signoff/spx.toml."""
    deck = benches.balance([benches.spx_cell(VARIANT_CELL, cells)])
    lines = deck.splitlines()
    written = "* written by span.benches (python -m span.benches); edit the generator, not this file"
    if lines[1] != written:
        raise DriftError(f"the balance deck's second line is {lines[1]!r}, not {written!r}")
    lines[1] = (f"* the balance bench of {VARIANT_CELL} alone, written by span.drift "
                "(python -m span.drift --write-deck); edit the generator, not this file")
    return "\n".join(lines) + "\n"


# sweep report

def report_row(folder, cell, shift_nm):
    """The six mismatch figures of a cell's report row at one step, by (corner, load)."""
    path = Path(folder) / f"{cell}.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise DriftError(f"{path}: no sweep report for {cell} ({error.strerror or error})") from None
    reader = csv.DictReader(text.splitlines())
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise DriftError(f"{path}: no column {', '.join(missing)}")

    found = []
    for row in reader:
        where = f"{path}:{reader.line_num}"
        if step(finite(row["shift_um"], f"{where}: shift_um")) == shift_nm:
            found.append((where, row))
    if not found:
        raise DriftError(f"{path}: no row at {label(shift_nm)} um")
    if len(found) > 1:
        raise DriftError(f"{path}: {len(found)} rows at {label(shift_nm)} um")

    where, row = found[0]
    if row["refused"] and row["refused"].strip():
        raise DriftError(f"{where}: the sweep refused {cell} at {label(shift_nm)} um ({row['refused'].strip()})")
    return {(corner, load): finite(row[f"mismatch_{SHORT[corner]}_{load}_ps"],
                                   f"{where}: mismatch_{SHORT[corner]}_{load}_ps")
            for corner in CORNERS for load, _ in LOADS}


# simulated figures

def run_log(runs, corner):
    return Path(runs) / "spec" / "balance" / corner / "run.log"


def simulated(runs, cell, layouts):
    """The six mismatch figures of a cell in the balance logs of one signoff
    sim folder, which python -m span.split writes for the shipped cells."""
    layout = Path(layouts) / f"{cell}.gds"
    if not layout.is_file():
        raise DriftError(f"{layout}: no layout of {cell}")
    figures = {}
    for corner in CORNERS:
        path = run_log(runs, corner)
        try:
            printed = logged(path)
            # a log older than the layout belongs to another build and would compare stale figures
            if path.stat().st_mtime_ns < layout.stat().st_mtime_ns:
                raise DriftError(f"{path}: older than {layout}; run signoff sim again")
        except OSError as error:
            raise DriftError(f"{path}: no balance run log ({error.strerror or error})") from None
        for load, suffix in LOADS:
            name = f"{cell}_mismatch{suffix}_ps"
            try:
                value = number(printed, name)
            except BenchError as error:
                raise DriftError(f"{path}: {error}") from None
            if not math.isfinite(value):
                raise DriftError(f"{path}: {name} = {value} is not a finite number")
            figures[corner, load] = value
    return figures


# comparison

def compare(cell, shift_nm, report, runs, layouts):
    """Print one line for each of the six figures and return how many differ."""
    expected = report_row(report, cell, shift_nm)
    measured = simulated(runs, cell, layouts)
    differing = 0
    for corner in CORNERS:
        for load, _ in LOADS:
            value, stated = measured[corner, load], expected[corner, load]
            difference = value - stated
            where = f"{cell} at {label(shift_nm)} um, {corner}, {load} load"
            if abs(difference) > TOLERANCE_PS:
                differing += 1
                print(f"{where}: simulated {value:.3f} ps differs from the sweep report "
                      f"{stated:.2f} ps by {difference:+.3f} ps")
            else:
                print(f"{where}: simulated {value:.3f} ps, sweep report {stated:.2f} ps, "
                      f"difference {difference:+.3f} ps")
    return differing


def check(arguments):
    """Every cell of the deltaW file at its stated shift, the central cells
    among them, then the variant; returns the number of failures, each cell
    that cannot be compared counting as one."""
    shifts = intended(arguments.deltaw)
    for cell in CENTRAL:
        if cell not in shifts:
            raise DriftError(f"{arguments.deltaw}: no deltaW for {cell}")
    cases = [(cell, step(shifts[cell]), arguments.runs, arguments.layouts)
             for cell in list(CENTRAL) + sorted(set(shifts) - set(CENTRAL))]
    cases.append((VARIANT_CELL, step(VARIANT_SHIFT), arguments.variant_runs, arguments.variant_layouts))

    failures = compared = 0
    for cell, shift_nm, runs, layouts in cases:
        try:
            failures += compare(cell, shift_nm, arguments.report, runs, layouts)
            compared += 1
        except DriftError as error:
            print(f"{cell} at {label(shift_nm)} um not compared: {error}")
            failures += 1
    print(f"drift: {compared} of {len(cases)} cell builds compared, {failures} failures, "
          f"tolerance {TOLERANCE_PS:g} ps")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m span.drift",
                                     description="compare the built cells' balance runs with the sweep report")
    parser.add_argument("--deltaw", default="cells/deltaw.toml")
    parser.add_argument("--report", default="doc/sweep", help="folder of the sweep report tables, CELL.csv")
    parser.add_argument("--runs", default="build/signoff/spx-all.sim.balance",
                        help="signoff sim folder of the shipped cells")
    parser.add_argument("--layouts", default="build/gds", help="GDS folder of the shipped cells")
    parser.add_argument("--variant-runs", default="build/signoff/drift.sim.balance",
                        help=f"signoff sim folder of the {VARIANT_CELL} variant")
    parser.add_argument("--variant-layouts", default="build/drift/gds", help="GDS folder of the variant")
    parser.add_argument("--write-variant", metavar="FILE",
                        help=f"write the deltaW file of the variant ({VARIANT_CELL} at {VARIANT_SHIFT:+.2f} um) and stop")
    parser.add_argument("--write-deck", metavar="FILE",
                        help=f"write the balance bench of {VARIANT_CELL} alone, for signoff/drift.toml, and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.write_deck:
            path = Path(arguments.write_deck)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(variant_deck())
            print(f"wrote {path}")
            return 0
        if arguments.write_variant:
            path = Path(arguments.write_variant)
            text = variant_text(arguments.deltaw)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"wrote {path}")
            return 0
        return 1 if check(arguments) else 0
    except (DriftError, OSError) as error:
        print(f"span.drift: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
