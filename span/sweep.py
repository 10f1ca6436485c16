"""The balance sweep: the search and the brute force over each cell's
boundary-shift range, and the committed results that they write."""

import csv
import hashlib
import io
import json
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from . import balance, benches, cdl, deltaw, grid, lef, library, rules, symbolic
from . import range as shift_range
from .benches import list_table
from .generate import generate
from .grid import um

SHORT = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow"}
LOADS = ("half", "std", "double")
SUFFIX = {"half": "_half", "std": "", "double": "_double"}

# the inputs whose change makes the committed choice stale: the modules that
# shape the layout and netlist, the benches, the score and the exclusions,
# the rule table, the library file and the cell sources
DIGEST_FILES = ["span/generate.py", "span/symbolic.py", "span/rules.py", "span/library.py", "span/grid.py",
                "span/router.py", "span/compact.py", "span/exceptions.py", "span/devices.py", "span/draw.py",
                "span/cdl.py", "span/benches.py", "span/balance.py", "span/sweep.py", "tech/sg13g2.rds",
                "tech/library.toml"]
DIGEST_GLOBS = ["cells/*.sym", "cells/*.sp"]

COLUMNS = (["shift_um", "width_um", "refused"]
           + [f"mismatch_{SHORT[corner]}_{load}_ps" for corner in SHORT for load in LOADS]
           + [f"slope_{SHORT[corner]}_ps_per_ff" for corner in SHORT]
           + [f"ed_{SHORT[corner]}_fj_ps" for corner in SHORT] + ["score_ps"])


class SweepError(RuntimeError):
    pass


class ChainUnmeasured(SweepError):
    """The chain's duty cycle could not be measured: it does not follow the clock."""


# one point

@dataclass(frozen=True)
class Task:
    cell: str
    shift: int
    folder: str
    root: str

    @property
    def label(self):
        return f"{self.cell} at {um(self.shift):+.2f} um"


_loaded = {}


def kit_views(root):
    if root not in _loaded:
        _loaded[root] = (rules.load(Path(root) / "tech" / "sg13g2.rds"),
                         library.load(Path(root) / "tech" / "library.toml"))
    return _loaded[root]


def extract(cell, folder, root, label):
    """Extract one generated point with signoff extract; returns its netlist."""
    folder = Path(folder)
    command = ["signoff", "extract", "signoff/sweep.toml", cell, "-D", f"point={folder.resolve()}",
               "--to", str((folder / "extracted").resolve()), "--out", str((folder / "signoff").resolve()), "-j", "1"]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{label}: signoff extract ran past 600 s") from None
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    netlist = folder / "extracted" / f"{cell}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise SweepError(f"{label}: signoff extract failed, see {folder / 'extract.log'}")
    return netlist


def wider_than_kit(name, width):
    """Why a clock buffer is refused for its width, or None."""
    if not benches.is_clock_buffer(name):
        return None
    kit = benches.CLOCK_BUFFERS[name]
    limit = benches.kit_width(kit)
    if width > limit + 1e-6:
        return f"width: {width:.2f} um is wider than {kit} ({limit:.2f} um)"
    return None


def binding_limit(row, root="."):
    """The max of a binding row of the locked specification."""
    path = Path(root) / "signoff" / "spx.limits.toml"
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: unreadable ({error})") from None
    found = [entry for entry in rows if entry.get("name") == row and not entry.get("stretch")]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise SweepError(f"{path}: no binding row {row} with a max")
    return float(found[0]["max"])


def chain_distortion(cell, netlist, folder, label):
    """Signed duty-cycle distortion of the cell's four-stage chain at 1 GHz at each corner."""
    found = {}
    for corner in benches.CORNERS:
        deck = benches.standalone(benches.chain([cell]), [netlist], corner)
        try:
            printed = benches.run(deck, Path(folder) / f"chain_{corner}")
        except (benches.BenchError, subprocess.TimeoutExpired) as error:
            raise SweepError(f"{label}, chain at {corner}: {error}") from None
        try:
            found[corner] = benches.signed_distortion(printed, cell.name)
        except benches.BenchError as error:
            raise ChainUnmeasured(f"{label}, chain at {corner}: {error}") from None
    return found


def too_distorted(name, chain, limit):
    """Why a clock buffer's chain fails the binding distortion row, or None."""
    for corner, distortion in chain.items():
        if abs(distortion) > limit + 1e-9:
            return (f"chain: {abs(distortion):.2f} points at {SHORT[corner]} is above the {limit:g} of "
                    f"dcd_{name}")
    return None


def bench_deck(cell):
    """A clock buffer is scored on the slew bench, every other cell on the balance bench."""
    return benches.slew([cell]) if benches.is_clock_buffer(cell.name) else benches.balance([cell])


def evaluate(task):
    """Generate, extract and simulate one point. A point whose layout the
    generator refuses, or a clock buffer wider than its kit buffer, is
    returned with its reason; any other failure raises."""
    started = time.monotonic()
    root, folder = Path(task.root), Path(task.folder)
    shutil.rmtree(folder, ignore_errors=True)
    rule_table, lib = kit_views(task.root)
    try:
        template, layout = generate(task.cell, task.shift, rule_table, lib, folder, root / "cells")
    except ValueError as error:
        return balance.Point(task.cell, task.shift, None, str(error), {}, {}, time.monotonic() - started)
    refused = wider_than_kit(task.cell, um(layout.width))
    if refused:
        return balance.Point(task.cell, task.shift, um(layout.width), refused, {}, {}, time.monotonic() - started)
    cdl.write(template, task.shift, folder / "cdl" / f"{task.cell}.cdl")
    lef.write(layout, lib.site_name, folder / "lef" / f"{task.cell}.lef")
    netlist = extract(task.cell, folder, root, task.label)

    cell = benches.spx_cell(task.cell, root / "cells")
    printed = {}
    for corner in benches.CORNERS:
        deck = benches.standalone(bench_deck(cell), [netlist], corner)
        try:
            printed[corner] = benches.run(deck, folder / corner)
        except (benches.BenchError, subprocess.TimeoutExpired) as error:
            raise SweepError(f"{task.label}, {corner}: {error}") from None
    logs = {corner: (folder / corner / "run.log").read_text(errors="replace") for corner in benches.CORNERS}
    try:
        mismatch, ed = measured(task, printed, logs)
    except Unswitched as error:
        return balance.Point(task.cell, task.shift, um(layout.width), str(error), {}, {}, time.monotonic() - started)
    # a clock buffer's step must also keep the binding row of its chain
    if benches.is_clock_buffer(task.cell):
        try:
            chain = chain_distortion(cell, netlist, folder, task.label)
            refused = too_distorted(task.cell, chain, binding_limit(f"dcd_{task.cell}", root))
        except ChainUnmeasured as error:
            refused = f"chain: {error}"
        if refused:
            return balance.Point(task.cell, task.shift, um(layout.width), refused, mismatch, ed,
                                 time.monotonic() - started)
    return balance.Point(task.cell, task.shift, um(layout.width), None, mismatch, ed, time.monotonic() - started)


class Unswitched(ValueError):
    pass


def follows_clock(task, log, corner, load):
    """Raises Unswitched where ngspice found no target crossing of a delay
    measurement of this point within the run: the output made fewer edges
    than the clock, so the point has no delay to score."""
    for edge, word in (("lh", "rising"), ("hl", "falling")):
        if re.search(rf"error: measure\s+{task.cell}_{load}_{edge}\s+trig\(targ\)\s*:\s*out of interval", log, re.I):
            raise Unswitched(f"bench: at {corner} and {load} load the output makes no third {word} edge "
                             "within the run, so it does not follow the bench's clock")


def measured(task, printed, logs=None):
    """Mismatch at each corner and point, and ED at the standard load, from
    the figures that the bench printed at each corner. A mismatch that failed
    because the output made too few edges raises Unswitched; a node that has
    not settled before the next edge fails the point."""
    mismatch, ed = {}, {}
    for corner in benches.CORNERS:
        try:
            figures = printed[corner]
            for key, edge, load in benches.point_keys(task.cell):
                name = benches.mismatch_name(task.cell, edge, load)
                try:
                    mismatch[corner, key] = benches.number(figures, name)
                except benches.BenchError:
                    follows_clock(task, (logs or {}).get(corner, ""), corner, key)
                    raise
            benches.check_settled(figures, task.cell)
            ed[corner] = (benches.number(figures, f"{task.cell}_erise_fj") * benches.number(figures, f"{task.cell}_tplh_ps")
                          + benches.number(figures, f"{task.cell}_efall_fj") * benches.number(figures, f"{task.cell}_tphl_ps"))
        except (KeyError, benches.BenchError) as error:
            raise SweepError(f"{task.label}, {corner}: {error}") from None
    return mismatch, ed


def _work(task):
    try:
        return task, evaluate(task), None
    except Exception as error:  # a crashed point fails the sweep with the point named
        return task, None, f"{task.label}: {type(error).__name__}: {error}"


def progress(point):
    if point.refused:
        return f"{point.cell} {um(point.shift):+.2f} um: excluded ({point.refused}), {point.seconds:.1f} s"
    return f"{point.cell} {um(point.shift):+.2f} um: score {balance.score(point):.2f} ps, {point.seconds:.1f} s"


def run(tasks, workers, report=print):
    """Every task through a pool; any failed point raises after the pool is done."""
    points, failures = [], []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for task, point, error in pool.map(_work, tasks):
            if error:
                failures.append(error)
                report(error)
            else:
                points.append(point)
                report(progress(point))
    if failures:
        raise SweepError(f"{len(failures)} points failed:\n" + "\n".join(failures))
    return points


def cell_range(name, root="."):
    rule_table, _ = kit_views(str(Path(root).resolve()))
    template = symbolic.read_template(Path(root) / "cells" / f"{name}.sp")
    nmos, pmos = shift_range.finger_widths(template)
    return grid.deltaw_range(rule_table, nmos, pmos)


def tasks_for(cells, shifts, runs, root):
    return [Task(cell, shift, str(Path(runs) / cell / f"dw{um(shift):+.2f}"), str(Path(root).resolve()))
            for cell in cells for shift in shifts[cell]]


def gather(shifts, taken, runs, root, workers, report):
    """The points of each cell at its shifts. A cell that TAKEN holds is read
    from it and must be held at every shift; every other cell is simulated."""
    points, simulated = [], {}
    for cell, wanted in shifts.items():
        if cell not in taken:
            simulated[cell] = wanted
            continue
        held = {point.shift: point for point in taken[cell]}
        missing = [f"{um(shift):+.2f}" for shift in wanted if shift not in held]
        if missing:
            raise SweepError(f"{cell}: the saved points hold no deltaW {', '.join(missing)} um")
        points += [held[shift] for shift in wanted]
        report(f"{cell}: {len(wanted)} points taken from the saved points")
    return points + run(tasks_for(list(simulated), simulated, runs, root), workers, report)


def search(cells, workers, runs="build/sweep/search", root=".", report=print, taken=None):
    """The 100 nm grid over each range, then the 10 nm grid within 100 nm
    of the best coarse point. The points of a cell in TAKEN, {cell: points},
    are read from it instead of simulated. Returns {cell: (points, chosen)}."""
    started = time.monotonic()
    taken = taken or {}
    ranges = {cell: cell_range(cell, root) for cell in cells}
    coarse = gather({cell: balance.coarse_shifts(*ranges[cell]) for cell in cells}, taken, runs, root, workers, report)
    found = {cell: [point for point in coarse if point.cell == cell] for cell in cells}
    centres = {cell: balance.choose(found[cell]).shift for cell in cells}
    fine = {cell: [shift for shift in balance.fine_shifts(centres[cell], *ranges[cell])
                   if shift not in {point.shift for point in found[cell]}] for cell in cells}
    for point in gather(fine, taken, runs, root, workers, report):
        found[point.cell].append(point)
    result = {}
    for cell in cells:
        points = sorted(found[cell], key=lambda point: point.shift)
        result[cell] = (points, balance.choose(points))
        seconds = sum(point.seconds for point in points)
        source = " read from the saved points" if cell in taken else ""
        report(f"{cell}: search of {len(points)} points{source} chose {um(result[cell][1].shift):+.2f} um, "
               f"{seconds:.0f} s of work, {seconds / len(points):.1f} s a point")
    report(f"search of {len(cells)} cells: {time.monotonic() - started:.0f} s")
    return result


def brute(cells, workers, runs="build/sweep/brute", root=".", report=print):
    """Every 10 nm step of each range. Returns {cell: (points, chosen)}."""
    started = time.monotonic()
    shifts = {cell: balance.all_shifts(*cell_range(cell, root)) for cell in cells}
    points = run(tasks_for(cells, shifts, runs, root), workers, report)
    result = {}
    for cell in cells:
        own = sorted((point for point in points if point.cell == cell), key=lambda point: point.shift)
        result[cell] = (own, balance.choose(own))
        seconds = sum(point.seconds for point in own)
        report(f"{cell}: brute force of {len(own)} points chose {um(result[cell][1].shift):+.2f} um, "
               f"{seconds:.0f} s of work, {seconds / len(own):.1f} s a point")
    report(f"brute force of {len(cells)} cells: {time.monotonic() - started:.0f} s")
    return result


# saved runs

def save(result, path, current, shared=()):
    """Points by cell at the digest CURRENT. SHARED names the cells whose
    points were read from a brute force rather than simulated."""
    cells = {cell: {"chosen": chosen.shift, "shared": cell in shared,
                    "points": [dict(asdict(point), mismatch=[[corner, load, value] for (corner, load), value
                                                              in point.mismatch.items()]) for point in points]}
             for cell, (points, chosen) in result.items()}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"digest": current, "cells": cells}, indent=1) + "\n")


def load(path, current=None, separate=False):
    """Saved points by cell. Where CURRENT is given, the points must have
    been simulated at that digest, and where SEPARATE is set, by the run
    that saved them."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file; run the sweep first")
    try:
        data = json.loads(path.read_text())
        saved = data["digest"]
        if not isinstance(saved, str):
            raise TypeError(f"digest {saved!r} is not a string")
        result = {}
        for cell, entry in data["cells"].items():
            points = [balance.Point(item["cell"], item["shift"], item["width"], item["refused"],
                                    {(corner, load): value for corner, load, value in item["mismatch"]},
                                    item["ed"], item["seconds"]) for item in entry["points"]]
            for point in points:
                if point.cell != cell:
                    raise ValueError(f"a point of {point.cell} is filed under {cell}")
                if isinstance(point.shift, bool) or not isinstance(point.shift, int):
                    raise ValueError(f"{cell}: deltaW {point.shift!r} is not a whole number of nm")
            shifts = [point.shift for point in points]
            repeated = sorted({shift for shift in shifts if shifts.count(shift) > 1})
            if repeated:
                raise ValueError(f"{cell}: deltaW {', '.join(f'{um(shift):+.2f}' for shift in repeated)} um "
                                 "appears more than once")
            chosen = [point for point in points if point.shift == entry["chosen"]]
            if not chosen:
                raise ValueError(f"{cell}: the chosen deltaW {entry['chosen']!r} is not among its points")
            if not isinstance(entry["shared"], bool):
                raise TypeError(f"{cell}: shared is {entry['shared']!r}, not true or false")
            result[cell] = (points, chosen[0])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SweepError(f"{path}: unreadable ({error})") from None
    if current is not None and saved != current:
        raise SweepError(f"{path}: simulated at digest {saved}, not at the current {current}; run it again")
    shared = [cell for cell, entry in data["cells"].items() if entry["shared"]]
    if separate and shared:
        raise SweepError(f"{path}: the points of {', '.join(shared)} were read from a brute force, not simulated "
                         "by the search")
    return result


# digest

def hashed(root, files, error=None):
    """SHA-256 over each file's path below ROOT and its bytes; a missing file raises ERROR."""
    sha = hashlib.sha256()
    for path in files:
        if not path.is_file():
            raise (error or SweepError)(f"{path}: a digest input is missing")
        sha.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return sha.hexdigest()


def digest(root="."):
    root = Path(root)
    files = [root / name for name in DIGEST_FILES]
    for pattern in DIGEST_GLOBS:
        files += sorted(root.glob(pattern))
    return hashed(root, files)


def committed_digests(root="."):
    """The digests written into cells/deltaw.toml and doc/sweep.rst."""
    root = Path(root)
    found = {}
    try:
        found["cells/deltaw.toml"] = tomllib.loads((root / "cells" / "deltaw.toml").read_text())["digest"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cells/deltaw.toml: no digest ({error})") from None
    report = root / "doc" / "sweep.rst"
    if not report.is_file():
        raise SweepError("doc/sweep.rst: no such file")
    for line in report.read_text().splitlines():
        if line.startswith("Digest of the inputs: "):
            found["doc/sweep.rst"] = line.split(": ", 1)[1].strip().strip("`.")
    if "doc/sweep.rst" not in found:
        raise SweepError("doc/sweep.rst: no digest line")
    return found


def check_digest(root="."):
    current = digest(root)
    stale = [name for name, value in committed_digests(root).items() if value != current]
    if stale:
        raise SweepError(f"{', '.join(stale)}: the digest differs from that of the current generator, rules, "
                         f"library file and cells ({current[:12]}); run make sweep")
    return current


# committed results

def ramp_columns(cell):
    """Columns of a clock buffer's ramp-driven points, after those of the balance bench."""
    return [f"mismatch_{SHORT[corner]}_{key}_ps" for corner in SHORT
            for key, edge, _ in benches.point_keys(cell) if edge != "copy"]


def columns_of(cell):
    return COLUMNS + ramp_columns(cell)


def figures_row(point):
    columns = columns_of(point.cell)
    row = {"shift_um": f"{um(point.shift):+.2f}", "refused": point.refused or ""}
    if point.refused:
        return {column: row.get(column, "") for column in columns}
    row["width_um"] = f"{point.width:.2f}"
    for corner, short in SHORT.items():
        for key, _, _ in benches.point_keys(point.cell):
            row[f"mismatch_{short}_{key}_ps"] = f"{point.mismatch[corner, key]:.2f}"
        row[f"slope_{short}_ps_per_ff"] = f"{balance.slope(point, corner):.3f}"
        row[f"ed_{short}_fj_ps"] = f"{point.ed[corner]:.0f}"
    row["score_ps"] = f"{balance.score(point):.2f}"
    return row


def table_csv(points):
    cells = {point.cell for point in points}
    if len(cells) != 1:
        raise SweepError(f"one cell a table, not {', '.join(sorted(cells)) or 'none'}")
    text = io.StringIO()
    writer = csv.DictWriter(text, columns_of(cells.pop()), lineterminator="\n")
    writer.writeheader()
    for point in points:
        writer.writerow(figures_row(point))
    return text.getvalue()


def refusal(point):
    if point.refused.startswith("bench:"):
        return "no edge in the bench"
    if point.refused.startswith("width:"):
        return "wider than the kit cell"
    if point.refused.startswith("chain:"):
        return "chain above its limit"
    return "no layout"


def search_table(points, chosen):
    header = (["ΔW (um)", "width (um)"] + [f"{SHORT[corner]} {load} (ps)" for corner in SHORT for load in LOADS]
              + [f"{SHORT[corner]} slope (ps/fF)" for corner in SHORT] + [f"{SHORT[corner]} ED (fJ·ps)" for corner in SHORT]
              + ["score (ps)"])
    rows = []
    for point in points:
        row = figures_row(point)
        mark = " (chosen)" if point is chosen else ""
        if point.refused:
            rows.append([row["shift_um"] + mark, refusal(point)] + [""] * (len(header) - 2))
            continue
        rows.append([row["shift_um"] + mark, row["width_um"]]
                    + [row[f"mismatch_{SHORT[corner]}_{load}_ps"] for corner in SHORT for load in LOADS]
                    + [row[f"slope_{SHORT[corner]}_ps_per_ff"] for corner in SHORT]
                    + [row[f"ed_{SHORT[corner]}_fj_ps"] for corner in SHORT] + [row["score_ps"]])
    return list_table(header, rows)


def where(worst):
    """A worst point in words: corner, input edge and load."""
    edge, _, load = worst.load.rpartition("_")
    source = f"{edge[4:]} ps ramp, " if edge else ""
    return f"{SHORT[worst.corner]}, {source}{load} load, {worst.edge}"


def report(searched, brute_forced, current):
    lines = ["Balance sweep", "=============", "",
             ".. generated by span.sweep (make sweep); edit the generator, not this file", "",
             "Each cell's boundary shift was chosen by ``make sweep``, which runs ``span balance`` (the search) "
             "and ``span sweep`` (the brute force) on the cells of ``cells/`` and writes this page, "
             "``doc/sweep/CELL.csv`` and ``cells/deltaw.toml``. Every point is generated, extracted with "
             "``signoff extract`` and simulated with the balance bench at both corners and at half, one and twice "
             "the standard load. A clock buffer is simulated with the slew bench, which adds ramps of 20, 80 and "
             "200 ps at its input to the driving copy, and a step at which it is wider than its kit buffer is "
             "excluded. The score of a point is its worst \\|tpLH − tpHL\\|, points within 0.2 ps of the "
             "best are tied, and ties go to the narrowest cell, then the least ED (each corner's ED divided by its "
             "value at ΔW = 0, summed), then the smallest \\|ΔW\\|.", "",
             f"Digest of the inputs: ``{current}``.", "",
             list_table(["cell", "ΔW (um)", "width (um)", "worst mismatch (ps)", "at", "search points",
                         "brute-force points", "brute force agrees"],
                        [[cell, f"{um(chosen.shift):+.2f}", f"{chosen.width:.2f}",
                          f"{balance.worst(chosen).value:+.2f}",
                          where(balance.worst(chosen)),
                          str(len(points)), str(len(brute_forced[cell][0])),
                          "yes" if brute_forced[cell][1].shift == chosen.shift else "no"]
                         for cell, (points, chosen) in searched.items()])]
    for cell, (points, chosen) in searched.items():
        lines += [cell, "-" * len(cell), "",
                  f"The search evaluated {len(points)} points and chose {um(chosen.shift):+.2f} um. "
                  f"Mismatch is tpLH − tpHL at half, one and twice the standard load of "
                  f"{benches.STANDARD_LOAD[benches.drive_of(cell)]:g} fF; the slope is the change of mismatch per fF "
                  "of load from half to twice the standard load. ED is at the standard load. "
                  + ("The score also covers the ramp-driven points, which the CSV table lists. "
                     if benches.is_clock_buffer(cell) else ""), "",
                  search_table(points, chosen),
                  f"The brute-force table of every 10 nm step is ``doc/sweep/{cell}.csv``.", ""]
    return "\n".join(lines)


def deltaw_text(searched, current):
    shifts = {cell: um(chosen.shift) for cell, (_, chosen) in searched.items()}
    lines = ["# generated by span.sweep (make sweep); edit the generator, not this file",
             "# boundary shift of each cell in um, chosen by the balance sweep (doc/sweep.rst)",
             f'digest = "{current}"', 'command = "make sweep"', "", "[deltaw]"]
    lines += [f"{cell} = {shift:.2f}" for cell, shift in sorted(shifts.items())]
    return "\n".join(lines) + "\n"


def write_results(searched, brute_forced, root="."):
    root = Path(root)
    for cell, (_, chosen) in searched.items():
        if cell not in brute_forced:
            raise SweepError(f"{cell}: no brute force to write")
        if brute_forced[cell][1].shift != chosen.shift:
            raise SweepError(f"{cell}: the brute force chose {um(brute_forced[cell][1].shift):+.2f} um and the "
                             f"search {um(chosen.shift):+.2f} um")
    current = digest(root)
    (root / "doc" / "sweep").mkdir(parents=True, exist_ok=True)
    for cell, (points, _) in brute_forced.items():
        (root / "doc" / "sweep" / f"{cell}.csv").write_text(table_csv(points))
    (root / "doc" / "sweep.rst").write_text(report(searched, brute_forced, current))
    (root / "cells" / "deltaw.toml").write_text(deltaw_text(searched, current))


# commands

def compare_search(searched, path):
    """Cells whose search chose another step than the committed file."""
    committed = deltaw.load(path)
    differ = []
    for cell, (_, chosen) in searched.items():
        if cell not in committed:
            differ.append(f"{cell}: {path} has no shift")
        elif committed[cell] != chosen.shift:
            differ.append(f"{cell}: the search chose {um(chosen.shift):+.2f} um, {path} holds "
                          f"{um(committed[cell]):+.2f} um")
    return differ


def compare_brute(brute_forced, searched):
    differ = []
    for cell, (_, chosen) in brute_forced.items():
        if cell not in searched:
            differ.append(f"{cell}: no search to compare with")
        elif searched[cell][1].shift != chosen.shift:
            differ.append(f"{cell}: the brute force chose {um(chosen.shift):+.2f} um, the search "
                          f"{um(searched[cell][1].shift):+.2f} um")
    return differ


def balance_command(arguments):
    workers = arguments.jobs or os.cpu_count() or 1
    current = digest()
    brute_forced = load(arguments.points, current) if arguments.points else {}
    searched = search(arguments.cells, workers, arguments.runs,
                      taken={cell: points for cell, (points, _) in brute_forced.items()})
    save(searched, arguments.save, current, shared=brute_forced)
    differ = compare_search(searched, arguments.check) if arguments.check else []
    differ += compare_brute(brute_forced, searched)
    if differ:
        raise SweepError("\n".join(differ))


def sweep_command(arguments):
    workers = arguments.jobs or os.cpu_count() or 1
    current = digest()
    brute_forced = brute(arguments.cells, workers, arguments.runs)
    save(brute_forced, arguments.save, current)
    for cell, (points, _) in brute_forced.items():
        path = Path(arguments.runs) / f"{cell}.csv"
        path.write_text(table_csv(points))
        print(f"wrote {path}")
    differ = compare_brute(brute_forced, load(arguments.against, current)) if arguments.against else []
    if differ:
        raise SweepError("\n".join(differ))


def report_command(arguments):
    from . import sizing
    current = digest()
    write_results(load(arguments.search, current, separate=True), load(arguments.brute, current, separate=True))
    sizing.render()
    print("wrote cells/deltaw.toml, doc/sweep.rst, doc/sweep/*.csv and doc/sizing.rst")


def digest_command(arguments):
    print(f"digest {check_digest()} matches cells/deltaw.toml and doc/sweep.rst")


def add_commands(commands):
    command = commands.add_parser("balance", help="search each cell's boundary shift for balance")
    command.add_argument("cells", nargs="+")
    command.add_argument("-j", "--jobs", type=int, help="points at once; default the machine's cores")
    command.add_argument("--runs", default="build/sweep/search")
    command.add_argument("--save", default="build/sweep/search.json")
    command.add_argument("--check", metavar="DELTAW", help="fail where the choice differs from this file")
    command.add_argument("--points", metavar="BRUTE",
                         help="read the points of the cells of this saved brute force at the current digest, "
                              "and fail where its choice differs")
    command.set_defaults(run=balance_command)
    command = commands.add_parser("sweep", help="brute-force every 10 nm step of each cell's range")
    command.add_argument("cells", nargs="+")
    command.add_argument("-j", "--jobs", type=int, help="points at once; default the machine's cores")
    command.add_argument("--runs", default="build/sweep/brute")
    command.add_argument("--save", default="build/sweep/brute.json")
    command.add_argument("--against", metavar="SEARCH", help="fail where the choice differs from this saved search")
    command.set_defaults(run=sweep_command)
    command = commands.add_parser("sweep-report", help="write cells/deltaw.toml and doc/sweep.rst from saved runs")
    command.add_argument("--search", default="build/sweep/search.json")
    command.add_argument("--brute", default="build/sweep/brute.json")
    command.set_defaults(run=report_command)
    command = commands.add_parser("digest", help="check the digest of the committed sweep results")
    command.set_defaults(run=digest_command)
