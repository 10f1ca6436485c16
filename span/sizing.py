"""The clock-buffer sizing study: the first stage's NMOS and PMOS finger
widths and the output stage's P/N split, searched at deltaW = 0 on the
slew bench's 24 points, and the committed report that it writes."""

import csv
import io
import json
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy

from . import benches, cdl, grid, lef, sweep, symbolic
from .benches import list_table
from .generate import generate
from .grid import STEP, um

TIE_PS = 0.2
ROUND_OFF = 1e-9
SLOWER_LIMIT = 0.05
AXIS_POINTS = 4
REFINEMENT = 60
DIFFERENCE = 20
LIMIT = AXIS_POINTS ** 3 + REFINEMENT
TYPICAL = "typ_1p20V_25C"

# the inputs whose change makes the committed study stale
DIGEST_FILES = ["span/generate.py", "span/symbolic.py", "span/rules.py", "span/library.py", "span/grid.py",
                "span/router.py", "span/compact.py", "span/exceptions.py", "span/devices.py", "span/draw.py",
                "span/cdl.py", "span/benches.py", "span/sizing.py", "tech/sg13g2.rds", "tech/library.toml"]

SHORT = sweep.SHORT
FIGURES = [(corner, key) for corner in benches.CORNERS for key, _, _ in benches.point_keys("spx_clkbuf_4")]


class SizingError(RuntimeError):
    pass


# candidates

@dataclass(frozen=True, order=True)
class Candidate:
    first_nmos: int
    first_pmos: int
    output_nmos: int
    output_pmos: int

    @property
    def label(self):
        return (f"{um(self.first_nmos):.2f}/{um(self.first_pmos):.2f} um, "
                f"output {um(self.output_nmos):.2f}/{um(self.output_pmos):.2f} um")

    @property
    def folder(self):
        return f"n{self.first_nmos}_p{self.first_pmos}_o{self.output_nmos}"


@dataclass
class Result:
    candidate: Candidate
    width: float | None = None
    refused: str | None = None
    slow: str | None = None
    mismatch: dict = field(default_factory=dict)
    delay: dict = field(default_factory=dict)
    cin: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    seconds: float = 0.0
    chain: dict = field(default_factory=dict)
    distorted: str | None = None

    @property
    def usable(self):
        return self.refused is None and self.slow is None and self.distorted is None


@dataclass(frozen=True)
class Stages:
    """Which width variables of a template make up each stage."""
    first_nmos: tuple
    first_pmos: tuple
    output_nmos: tuple
    output_pmos: tuple


def stages(template):
    """Devices whose gate is the input form the first stage, the rest the output stage."""
    found = {"first_nmos": [], "first_pmos": [], "output_nmos": [], "output_pmos": []}
    for device in template.devices:
        kind = "nmos" if "nmos" in device.model else "pmos" if "pmos" in device.model else None
        if kind is None:
            raise SizingError(f"{template.source}: {device.name} is neither nmos nor pmos")
        stage = "first" if device.gate == "A" else "output"
        found[f"{stage}_{kind}"].append(device.width_var)
    for name, variables in found.items():
        if not variables:
            raise SizingError(f"{template.source}: no {name.replace('_', ' ')} device")
    if len(found["output_nmos"]) != len(found["output_pmos"]):
        raise SizingError(f"{template.source}: the output stage has {len(found['output_nmos'])} NMOS and "
                          f"{len(found['output_pmos'])} PMOS fingers")
    return Stages(**{name: tuple(sorted(set(variables))) for name, variables in found.items()})


def kit_output_pair(kit, pdk_root=None):
    """Total output gate width of a kit buffer (its devices not driven by A), in nm."""
    try:
        path = benches.kit_file("spice", pdk_root)
    except benches.BenchError as error:
        raise SizingError(str(error)) from None
    match = re.search(rf"^\.subckt {kit} .*?^\.ends", path.read_text(), re.M | re.S | re.I)
    if match is None:
        raise SizingError(f"{path} has no subcircuit {kit}")
    total = 0
    for line in match.group(0).splitlines():
        parts = line.split()
        if len(parts) > 5 and parts[0].upper().startswith("X") and parts[2] != "A":
            width = re.search(r"\bw=([0-9.]+)(u|n)", line)
            if width is None:
                raise SizingError(f"{path}: no width in '{line.strip()}'")
            total += grid.nm(float(width.group(1)) * (1 if width.group(2) == "u" else 1e-3))
    if not total:
        raise SizingError(f"{path}: {kit} has no output stage")
    return total


@dataclass(frozen=True)
class Space:
    """The three variables' ranges in nm, and the output finger pair's total width."""
    first_nmos: tuple
    first_pmos: tuple
    output_nmos: tuple
    pair: int

    def candidate(self, first_nmos, first_pmos, output_nmos):
        return Candidate(first_nmos, first_pmos, output_nmos, self.pair - output_nmos)

    def axes(self):
        return [self.first_nmos, self.first_pmos, self.output_nmos]


def space(rule_table, lib, fingers, kit_pair):
    """Each finger from the contacted minimum to what the inner well and
    implant edges leave at deltaW = 0; the output split keeps both fingers of
    a pair within those bounds."""
    least = grid.minimum_width(rule_table)
    widest_nmos, widest_pmos = grid.inner_limits(rule_table, lib)
    if kit_pair % fingers:
        raise SizingError(f"the kit's output width {um(kit_pair)} um does not split into {fingers} fingers")
    pair = kit_pair // fingers
    if pair % STEP:
        raise SizingError(f"an output finger pair of {um(pair)} um is off the {STEP} nm step")
    output = (max(least, pair - widest_pmos), min(widest_nmos, pair - least))
    if output[0] > output[1]:
        raise SizingError(f"an output finger pair of {um(pair)} um cannot be split within the row limits")
    return Space((least, widest_nmos), (least, widest_pmos), output, pair)


def axis(low, high, count=AXIS_POINTS):
    """COUNT values from LOW to HIGH on the 10 nm step, ends included."""
    low, high = grid.up(low, STEP), grid.down(high, STEP)
    if count < 2 or high <= low:
        raise SizingError(f"an axis from {um(low)} to {um(high)} um cannot hold {count} points")
    return sorted({low + grid.down(round((high - low) * index / (count - 1)), STEP) for index in range(count)})


# score and choice

def where(result):
    return f"candidate {result.candidate.label}"


def value(table, key, result, name):
    if key not in table:
        raise SizingError(f"{where(result)}: no {name}")
    figure = table[key]
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise SizingError(f"{where(result)}: {name} is {figure!r}, not a number")
    return float(figure)


def score(result):
    """The worst |tpLH - tpHL| over both corners, four input edges and three loads."""
    if result.refused:
        raise SizingError(f"{where(result)} is refused: {result.refused}")
    return max(abs(value(result.mismatch, key, result, f"mismatch at {key[0]}, {key[1]}")) for key in FIGURES)


def worst(result):
    """(value, corner, key) of the largest magnitude, the first in order on equal magnitudes."""
    found = None
    for corner, key in FIGURES:
        figure = value(result.mismatch, (corner, key), result, f"mismatch at {corner}, {key}")
        if found is None or abs(figure) > abs(found[0]):
            found = (figure, corner, key)
    return found


def judge_speed(result, kit_delay):
    """Marks a candidate whose mean delay at the standard load is more than
    SLOWER_LIMIT above the kit buffer's at either corner."""
    if result.refused or result.slow:
        return result
    for corner in benches.CORNERS:
        own = value(result.delay, corner, result, f"delay at {corner}")
        if own > kit_delay[corner] * (1 + SLOWER_LIMIT) + ROUND_OFF:
            result.slow = (f"{SHORT[corner]} delay {own:.1f} ps is {own / kit_delay[corner] - 1:.1%} above the "
                           f"kit buffer's {kit_delay[corner]:.1f} ps")
            return result
    return result


def judge_chain(result, limit):
    """Marks a candidate whose four-stage chain moves the duty cycle by more
    than LIMIT points at either corner, the binding row of the specification."""
    if result.refused or result.slow or result.distorted:
        return result
    for corner in benches.CORNERS:
        distortion = value(result.chain, corner, result, f"chain distortion at {corner}")
        if abs(distortion) > limit + ROUND_OFF:
            result.distorted = (f"{SHORT[corner]} chain distortion {abs(distortion):.2f} points is above the "
                                f"{limit:g} of the specification")
            return result
    return result


def choose(results):
    """The least score among candidates that are neither refused, too slow
    nor too distorted in the chain. Candidates within TIE_PS of it are tied
    and go to the least input capacitance, then the least energy per cycle
    at the standard load (both at the typical corner), then the smaller
    widths."""
    results = list(results)
    seen = {}
    for result in results:
        if result.candidate in seen:
            raise SizingError(f"{where(result)} appears twice")
        seen[result.candidate] = result
    usable = [result for result in results if result.usable]
    if not usable:
        raise SizingError("no candidate is drawn within the kit buffer's width, fast enough and within the "
                          "chain's distortion limit")
    scores = {result.candidate: score(result) for result in usable}
    best = min(scores.values())
    tied = [result for result in usable if scores[result.candidate] - best <= TIE_PS + ROUND_OFF]

    def order(result):
        return (value(result.cin, TYPICAL, result, "input capacitance"),
                value(result.energy, TYPICAL, result, "energy per cycle"), result.candidate)

    return min(tied, key=order)


# search

class Budget:
    """Counts candidates; the search never evaluates more than LIMIT."""

    def __init__(self, limit=LIMIT):
        self.limit = limit
        self.used = 0

    @property
    def left(self):
        return self.limit - self.used

    def take(self, count):
        if self.used + count > self.limit:
            raise SizingError(f"{count} more candidates would make {self.used + count}, past the limit of "
                              f"{self.limit}")
        self.used += count


def triple(candidate):
    return (candidate.first_nmos, candidate.first_pmos, candidate.output_nmos)


def signed(result):
    """The 24 signed figures in FIGURES order followed by the signed chain
    distortion at each corner where it was measured, or None where any is
    missing."""
    if result.refused or any(key not in result.mismatch for key in FIGURES):
        return None
    chain = [result.chain[corner] for corner in benches.CORNERS if corner in result.chain]
    if chain and len(chain) != len(benches.CORNERS):
        return None
    return numpy.array([result.mismatch[key] for key in FIGURES] + chain)


def slopes(centre, results, ranges):
    """Change of the 24 figures per nm of each variable, by a forward (or,
    at the top of a range, backward) difference of DIFFERENCE nm. A variable
    whose neighbour has no figures gets no slope and is held."""
    base = signed(results[centre])
    columns = []
    for index in range(3):
        found = None
        for sign in (1, -1):
            moved = list(triple(centre))
            moved[index] += sign * DIFFERENCE
            if not ranges[index][0] <= moved[index] <= ranges[index][1]:
                continue
            neighbour = next((result for candidate, result in results.items() if triple(candidate) == tuple(moved)), None)
            figures = None if neighbour is None else signed(neighbour)
            if figures is not None and len(figures) == len(base):
                found = (figures - base) / (sign * DIFFERENCE)
                break
        columns.append(found)
    return columns


def difference_points(centre, ranges):
    """The points that slopes() reads around CENTRE."""
    points = []
    for index in range(3):
        moved = list(triple(centre))
        moved[index] += DIFFERENCE if moved[index] + DIFFERENCE <= ranges[index][1] else -DIFFERENCE
        points.append(tuple(moved))
    return points


def predict(centre, base, columns, radius, ranges, limit=None):
    """The 10 nm point within RADIUS of CENTRE whose linear model of the 24
    figures has the least largest magnitude; nearer points win ties. Where
    the chain distortion is modelled too, points whose model exceeds LIMIT
    are left out, unless none is within it, when the least excess wins."""
    values = []
    for index in range(3):
        reach = radius[index] if columns[index] is not None else 0
        low = max(grid.up(ranges[index][0], STEP), centre[index] - reach)
        high = min(grid.down(ranges[index][1], STEP), centre[index] + reach)
        values.append(numpy.arange(low, high + 1, STEP))
    mesh = numpy.stack(numpy.meshgrid(*values, indexing="ij"), axis=-1).reshape(-1, 3)
    moves = mesh - numpy.array(centre)
    model = base[None, :].copy()
    for index, column in enumerate(columns):
        if column is not None:
            model = model + moves[:, index:index + 1] * column[None, :]
    count = len(FIGURES)
    worst_of = numpy.abs(model[:, :count]).max(axis=1)
    excess = numpy.zeros(len(mesh))
    if limit is not None and model.shape[1] > count:
        excess = numpy.maximum(numpy.abs(model[:, count:]).max(axis=1) - limit, 0)
    distance = numpy.abs(moves).sum(axis=1)
    best = numpy.lexsort((distance, numpy.round(worst_of, 6), numpy.round(excess, 6)))[0]
    return tuple(int(value) for value in mesh[best]), float(worst_of[best])


def search(box, evaluate_all, budget=None, report=print, limit=None):
    """The AXIS_POINTS cube over the three ranges, then a model search from
    its best point. The 24 signed figures are taken as linear in the three
    widths around the best point, with slopes from differences of 20 nm, and
    the point of least predicted worst figure within a trust radius is tried
    together with its own difference points. A better point becomes the
    centre; otherwise the radius halves, down to 10 nm. The chain's
    distortion is modelled in the same way and held within LIMIT.
    EVALUATE_ALL takes a list of candidates and returns their results."""
    budget = budget or Budget()
    ranges = [box.first_nmos, box.first_pmos, box.output_nmos]
    axes = [axis(*span_) for span_ in ranges]
    cube = [box.candidate(n, p, o) for n in axes[0] for p in axes[1] for o in axes[2]]
    budget.take(len(cube))
    results = {result.candidate: result for result in evaluate_all(cube)}
    best = choose(results.values())
    report(f"grid of {len(cube)}: best {best.candidate.label}, {score(best):.2f} ps")

    def run(points):
        known = {triple(candidate) for candidate in results}
        fresh = [point for point in dict.fromkeys(points) if point not in known][:budget.left]
        if fresh:
            budget.take(len(fresh))
            results.update((result.candidate, result) for result in evaluate_all([box.candidate(*point) for point in fresh]))

    radius = [grid.down((values[-1] - values[0]) // (len(values) - 1), STEP) for values in axes]
    run(difference_points(best.candidate, ranges))
    while budget.left:
        columns = slopes(best.candidate, results, ranges)
        point, expected = predict(triple(best.candidate), signed(best), columns, radius, ranges, limit)
        if point == triple(best.candidate):
            if all(reach <= STEP for reach in radius):
                break
            radius = [max(STEP, grid.down(reach // 2, STEP)) for reach in radius]
            continue
        run([point] + difference_points(box.candidate(*point), ranges))
        chosen = choose(results.values())
        if chosen.candidate != best.candidate:
            best = chosen
            report(f"moved to {best.candidate.label}, {score(best):.2f} ps (model {expected:.2f} ps), "
                   f"{budget.used} candidates")
            continue
        if all(reach <= STEP for reach in radius):
            break
        radius = [max(STEP, grid.down(reach // 2, STEP)) for reach in radius]
    report(f"search ended on {best.candidate.label}, {score(best):.2f} ps, after {budget.used} candidates")
    return list(results.values()), best


# one candidate

@dataclass(frozen=True)
class Task:
    cell: str
    candidate: Candidate
    stages: Stages
    folder: str
    root: str


def with_widths(text, widths):
    """The template netlist with each width variable's .param value replaced."""
    for variable, width in widths.items():
        text, count = re.subn(rf"(^\.param\b[^\n]*?\b{variable}=)[0-9.]+", rf"\g<1>{um(width):.2f}", text, flags=re.M)
        if count != 1:
            raise SizingError(f"{variable} is set {count} times in the template's .param lines")
    return text


def widths_of(candidate, parts):
    widths = {}
    for name in ("first_nmos", "first_pmos", "output_nmos", "output_pmos"):
        for variable in getattr(parts, name):
            widths[variable] = getattr(candidate, name)
    return widths


def figures_of(result, printed, cell):
    """Fills a result from the slew bench's figures at each corner. A
    candidate whose output does not settle before the next edge is too slow
    for the bench's period and keeps whatever figures it gave."""
    for corner in benches.CORNERS:
        try:
            benches.check_settled(printed[corner], cell)
        except benches.BenchError as error:
            result.slow = f"{SHORT[corner]} settling: {error}"
        except KeyError:
            raise SizingError(f"{where(result)}: no run at {corner}") from None
    for corner in benches.CORNERS:
        figures = printed[corner]

        def read(table, key, *names, scale=1.0, point=None):
            try:
                table[key] = sum(benches.number(figures, name) for name in names) * scale
            except benches.BenchError as error:
                if result.slow is None:
                    raise SizingError(f"{where(result)}, {corner}: {point + ': ' if point else ''}{error}") from None

        for key, edge, load in benches.point_keys(cell):
            read(result.mismatch, (corner, key), benches.mismatch_name(cell, edge, load),
                 point=benches.describe(cell, edge, load))
        read(result.delay, corner, f"{cell}_tplh_ps", f"{cell}_tphl_ps", scale=0.5)
        read(result.cin, corner, f"{cell}_cin_ff")
        read(result.energy, corner, f"{cell}_erise_fj", f"{cell}_efall_fj")
    return result


def simulate(cell, netlist, folder, label):
    printed = {}
    for corner in benches.CORNERS:
        deck = benches.standalone(benches.slew([cell]), [netlist], corner)
        try:
            printed[corner] = benches.run(deck, Path(folder) / corner)
        except (benches.BenchError, subprocess.TimeoutExpired) as error:
            raise SizingError(f"{label}, {corner}: {error}") from None
    return printed


def evaluate(task):
    """Generate, extract and simulate one candidate at deltaW = 0. A
    candidate that the generator refuses, or that is wider than the kit
    buffer, is returned with its reason; any other failure raises."""
    started = time.monotonic()
    root, folder = Path(task.root), Path(task.folder)
    shutil.rmtree(folder, ignore_errors=True)
    source = folder / "source"
    source.mkdir(parents=True)
    text = (root / "cells" / f"{task.cell}.sp").read_text()
    (source / f"{task.cell}.sp").write_text(with_widths(text, widths_of(task.candidate, task.stages)))
    shutil.copy(root / "cells" / f"{task.cell}.sym", source)
    result = Result(task.candidate)
    rule_table, lib = sweep.kit_views(task.root)
    try:
        template, layout = generate(task.cell, 0, rule_table, lib, folder, source)
    except ValueError as error:
        result.refused = f"layout: {error}"
        result.seconds = time.monotonic() - started
        return result
    result.width = um(layout.width)
    result.refused = sweep.wider_than_kit(task.cell, result.width)
    if result.refused:
        result.seconds = time.monotonic() - started
        return result
    cdl.write(template, 0, folder / "cdl" / f"{task.cell}.cdl")
    lef.write(layout, lib.site_name, folder / "lef" / f"{task.cell}.lef")
    netlist = sweep.extract(task.cell, folder, root, where(result))
    cell = benches.spx_cell(task.cell, source)
    figures_of(result, simulate(cell, netlist, folder, where(result)), task.cell)
    # a candidate too slow to settle at the slew bench's period has no chain
    # figure at 1 GHz, and one whose chain does not follow the clock is
    # excluded with the failed measurement named
    if result.slow is None:
        try:
            result.chain = sweep.chain_distortion(cell, netlist, folder, where(result))
        except sweep.ChainUnmeasured as error:
            result.distorted = f"chain: {error}"
    result.seconds = time.monotonic() - started
    return result


def _work(task):
    try:
        return evaluate(task), None
    except Exception as error:  # a crashed candidate fails the study with the candidate named
        return None, f"{task.candidate.label}: {type(error).__name__}: {error}"


def progress(result):
    if result.refused:
        return f"{result.candidate.label}: refused ({result.refused}), {result.seconds:.1f} s"
    if len(result.mismatch) < len(FIGURES):
        return f"{result.candidate.label}: incomplete figures, {result.seconds:.1f} s"
    return f"{result.candidate.label}: {score(result):.2f} ps, {result.seconds:.1f} s"


def kit_reference(cell, runs, root):
    """Mean delay of the kit buffer at the standard load at each corner, and its figures, from the same bench."""
    kit = benches.CLOCK_BUFFERS[cell]
    folder = Path(runs) / kit
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["signoff", "extract", "signoff/sweep.toml", kit, "--to", str((folder / "extracted").resolve()),
               "--out", str((folder / "signoff").resolve()), "-j", "1"]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    netlist = folder / "extracted" / f"{kit}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise SizingError(f"{kit}: signoff extract failed, see {folder / 'extract.log'}")
    reference = Result(Candidate(0, 0, 0, 0), width=benches.kit_width(kit))
    printed = simulate(benches.kit_cell(kit), netlist, folder, kit)
    try:
        reference.chain = sweep.chain_distortion(benches.kit_cell(kit), netlist, folder, kit)
    except sweep.SweepError as error:
        raise SizingError(str(error)) from None
    for corner in benches.CORNERS:
        try:
            figures = printed[corner]
            points = benches.slew_figures(figures, kit)
            for key, edge, load in benches.point_keys(cell):
                reference.mismatch[corner, key] = points[edge, load]
            reference.delay[corner] = (benches.number(figures, f"{kit}_tplh_ps")
                                       + benches.number(figures, f"{kit}_tphl_ps")) / 2
            reference.cin[corner] = benches.number(figures, f"{kit}_cin_ff")
            reference.energy[corner] = benches.number(figures, f"{kit}_erise_fj") + benches.number(figures, f"{kit}_efall_fj")
        except benches.BenchError as error:
            raise SizingError(f"{kit}, {corner}: {error}") from None
    return reference


def study(cell, workers, runs="build/sizing", root=".", report=print):
    """The whole study of one clock buffer. Returns (results, chosen, kit reference)."""
    root = Path(root).resolve()
    if not benches.is_clock_buffer(cell):
        raise SizingError(f"{cell} is not a clock buffer")
    template = symbolic.read_template(root / "cells" / f"{cell}.sp")
    parts = stages(template)
    rule_table, lib = sweep.kit_views(str(root))
    box = space(rule_table, lib, len(parts.output_nmos), kit_output_pair(benches.CLOCK_BUFFERS[cell]))
    limit = sweep.binding_limit(f"dcd_{cell}", root)
    reference = kit_reference(cell, Path(runs) / cell, root)
    report(f"{benches.CLOCK_BUFFERS[cell]}: mean delay " + ", ".join(
        f"{SHORT[corner]} {reference.delay[corner]:.1f} ps" for corner in benches.CORNERS))

    pool = ProcessPoolExecutor(max_workers=workers)

    def evaluate_all(candidates):
        tasks = [Task(cell, candidate, parts, str(Path(runs).resolve() / cell / candidate.folder), str(root))
                 for candidate in candidates]
        found, failures = [], []
        for result, error in pool.map(_work, tasks):
            if error:
                failures.append(error)
                report(error)
                continue
            judge_chain(judge_speed(result, reference.delay), limit)
            found.append(result)
            report(progress(result) + (f", too slow ({result.slow})" if result.slow else "")
                   + (f", {result.distorted}" if result.distorted else ""))
        if failures:
            raise SizingError(f"{len(failures)} candidates failed:\n" + "\n".join(failures))
        return found

    with pool:
        results, chosen = search(box, evaluate_all, report=report, limit=limit)
    return results, chosen, reference, box


# saved study

def save(results, chosen, reference, box, path, wall_seconds, cores):
    data = {"chosen": asdict(chosen.candidate), "wall_seconds": wall_seconds, "cores": cores,
            "space": asdict(box), "reference": encode(reference), "results": [encode(result) for result in results]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def encode(result):
    data = asdict(result)
    data["mismatch"] = [[corner, key, figure] for (corner, key), figure in result.mismatch.items()]
    return data


# digest

def digest(cell, root="."):
    root = Path(root)
    return sweep.hashed(root, [root / name for name in DIGEST_FILES] + [root / "cells" / f"{cell}.sym"], SizingError)


def committed(cell, root="."):
    """The digest line of the cell's section in doc/sizing.rst."""
    path = Path(root) / "doc" / "sizing.rst"
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    found = re.search(rf"^Digest of the inputs of {cell}: ``([0-9a-f]+)``", path.read_text(), re.M)
    if found is None:
        raise SizingError(f"{path}: no digest line for {cell}")
    return found.group(1)


def check_digest(cell, root="."):
    current = digest(cell, root)
    if committed(cell, root) != current:
        raise SizingError(f"doc/sizing.rst: the digest of {cell} differs from that of the current generator, "
                          f"rules, library file, bench and source ({current[:12]}); run make size")
    return current


# committed results

def csv_columns():
    return (["first_nmos_um", "first_pmos_um", "output_nmos_um", "output_pmos_um", "width_um", "status", "reason"]
            + [f"mismatch_{SHORT[corner]}_{key}_ps" for corner, key in FIGURES]
            + ["score_ps"] + [f"delay_{SHORT[corner]}_ps" for corner in benches.CORNERS]
            + ["cin_typ_ff", "energy_typ_fj"] + [f"chain_{SHORT[corner]}_pct" for corner in benches.CORNERS])


def csv_row(result):
    candidate = result.candidate
    row = {"first_nmos_um": f"{um(candidate.first_nmos):.2f}", "first_pmos_um": f"{um(candidate.first_pmos):.2f}",
           "output_nmos_um": f"{um(candidate.output_nmos):.2f}", "output_pmos_um": f"{um(candidate.output_pmos):.2f}",
           "width_um": "" if result.width is None else f"{result.width:.2f}",
           "status": ("refused" if result.refused else "too slow" if result.slow
                      else "chain above its limit" if result.distorted else "ok"),
           "reason": result.refused or result.slow or result.distorted or ""}
    if result.refused:
        return row
    # a candidate too slow to settle may lack figures, which stay empty
    for corner, key in FIGURES:
        if (corner, key) in result.mismatch:
            row[f"mismatch_{SHORT[corner]}_{key}_ps"] = f"{result.mismatch[corner, key]:+.2f}"
    if len(result.mismatch) == len(FIGURES):
        row["score_ps"] = f"{score(result):.2f}"
    for corner in benches.CORNERS:
        if corner in result.delay:
            row[f"delay_{SHORT[corner]}_ps"] = f"{result.delay[corner]:.1f}"
    if TYPICAL in result.cin:
        row["cin_typ_ff"] = f"{result.cin[TYPICAL]:.3f}"
    if TYPICAL in result.energy:
        row["energy_typ_fj"] = f"{result.energy[TYPICAL]:.2f}"
    for corner in benches.CORNERS:
        if corner in result.chain:
            row[f"chain_{SHORT[corner]}_pct"] = f"{result.chain[corner]:+.2f}"
    return row


def table_csv(results):
    text = io.StringIO()
    writer = csv.DictWriter(text, csv_columns(), lineterminator="\n")
    writer.writeheader()
    for result in sorted(results, key=lambda result: result.candidate):
        writer.writerow(csv_row(result))
    return text.getvalue()


def summary(cell, results, chosen, reference, box, wall_seconds, cores, commit, current):
    """The study's own record beside its table: what a report is rendered from."""
    kit = benches.CLOCK_BUFFERS[cell]
    lines = ["# generated by span.sizing (make size); edit the generator, not this file",
             f'cell = "{cell}"', f'kit = "{kit}"', f'digest = "{current}"', 'command = "make size"',
             f'commit = "{commit}"', f"cores = {cores}", f"wall_seconds = {wall_seconds:.0f}",
             f"candidates = {len(results)}", f"grid = {AXIS_POINTS ** 3}",
             f"refused = {sum(1 for result in results if result.refused)}",
             f"too_slow = {sum(1 for result in results if result.slow)}",
             f"distorted = {sum(1 for result in results if result.distorted)}",
             f"output_pair_um = {um(box.pair):.2f}", "",
             "[chosen]"]
    lines += [f"{name} = {um(getattr(chosen.candidate, name)):.2f}"
              for name in ("first_nmos", "first_pmos", "output_nmos", "output_pmos")]
    lines += [f"width_um = {chosen.width:.2f}", f"score_ps = {score(chosen):.2f}"]
    for label, result in (("chosen", chosen), ("kit", reference)):
        lines += ["", f"[{label}_figures]"]
        lines += [f"delay_{SHORT[corner]}_ps = {result.delay[corner]:.2f}" for corner in benches.CORNERS]
        lines += [f"cin_{SHORT[corner]}_ff = {result.cin[corner]:.3f}" for corner in benches.CORNERS]
        lines += [f"energy_{SHORT[corner]}_fj = {result.energy[corner]:.2f}" for corner in benches.CORNERS]
        lines += [f"chain_{SHORT[corner]}_pct = {result.chain[corner]:.2f}" for corner in benches.CORNERS
                  if corner in result.chain]
        lines += [f"mismatch_{SHORT[corner]}_{key}_ps = {result.mismatch[corner, key]:.2f}" for corner, key in FIGURES]
    if reference.width is not None:
        lines.insert(lines.index("[kit_figures]") + 1, f"width_um = {reference.width:.2f}")
    return "\n".join(lines) + "\n"


def git_commit(root):
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def write_results(cell, results, chosen, reference, box, wall_seconds, cores, root="."):
    """The candidates' table, the study's record, the chosen widths in the
    cell's template netlist and the rendered report."""
    root = Path(root)
    template_path = root / "cells" / f"{cell}.sp"
    parts = stages(symbolic.read_template(template_path))
    (root / "doc" / "sizing").mkdir(parents=True, exist_ok=True)
    (root / "doc" / "sizing" / f"{cell}.csv").write_text(table_csv(results))
    template_path.write_text(with_widths(template_path.read_text(), widths_of(chosen.candidate, parts)))
    (root / "doc" / "sizing" / f"{cell}.toml").write_text(
        summary(cell, results, chosen, reference, box, wall_seconds, cores, git_commit(root), digest(cell, root)))
    render(root)


# report

def shipped_figures(cell, root):
    """The 24 figures of the sweep report at the committed shift, or None
    where the sweep report holds no ramp figures for the cell."""
    root = Path(root)
    try:
        shift = tomllib.loads((root / "cells" / "deltaw.toml").read_text())["deltaw"][cell]
        rows = list(csv.DictReader((root / "doc" / "sweep" / f"{cell}.csv").read_text().splitlines()))
    except (OSError, KeyError, tomllib.TOMLDecodeError):
        return None, None
    for row in rows:
        if row.get("shift_um") and abs(float(row["shift_um"]) - shift) < 1e-6:
            try:
                return shift, {(corner, key): float(row[f"mismatch_{SHORT[corner]}_{key}_ps"]) for corner, key in FIGURES}
            except (KeyError, ValueError, TypeError):
                return shift, None
    return shift, None


def render(root="."):
    root = Path(root)
    lines = ["Clock-buffer sizing", "===================", "",
             ".. generated by span.sizing (make size, make sweep); edit the generator, not this file", "",
             "A clock buffer is sized by ``make size`` before its boundary shift is chosen. At ΔW = 0 the study "
             "varies three widths: the first stage's NMOS and PMOS fingers, each from the contacted minimum to the "
             "widest finger that the inner well and implant edges allow, and the split of each output finger pair, "
             "whose total stays that of the kit buffer of the same drive. It evaluates a 4 by 4 by 4 grid over those "
             "ranges, then moves from the best point by a step along each variable and halves the steps down to "
             f"10 nm, at most {REFINEMENT} candidates more. Every candidate is generated, extracted with "
             "``signoff extract`` and simulated on the slew bench at both corners. The score is the worst "
             "\\|tpLH − tpHL\\| of the 24 points (two corners, the driving copy's edge and ramps of 20, 80 and 200 ps, "
             "half, one and twice the standard load). A candidate wider than the kit buffer is refused, and one "
             f"whose mean of tpLH and tpHL at the standard load lies more than {SLOWER_LIMIT:.0%} above the kit "
             f"buffer's at either corner is too slow. So is one that does not settle at the slew bench's period. "
             "A candidate whose four-stage chain moves the duty cycle at 1 GHz by more than the binding row of the "
             "specification (dcd_CELL) at either corner is above the chain's limit. None of these is chosen, and "
             "the refinement models the chain's signed distortion beside the 24 figures and keeps its prediction "
             f"within the limit. Candidates within {TIE_PS} ps of the best "
             "score are tied and go to the least input capacitance, then the least energy per cycle at the standard "
             "load, both at the typical corner. The chosen widths are written into the cell's template netlist.", ""]
    for path in sorted((root / "doc" / "sizing").glob("*.toml")):
        lines += cell_section(root, path)
    (root / "doc" / "sizing.rst").write_text("\n".join(lines))


def cell_section(root, path):
    try:
        record = tomllib.loads(path.read_text())
        cell, kit = record["cell"], record["kit"]
        chosen, own, other = record["chosen"], record["chosen_figures"], record["kit_figures"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: unreadable ({error})") from None
    shift, shipped = shipped_figures(cell, root)
    corners = list(benches.CORNERS)

    def share(name, corner):
        return f"{own[f'{name}_{SHORT[corner]}_{unit_of(name)}'] / other[f'{name}_{SHORT[corner]}_{unit_of(name)}'] - 1:+.1%}"

    lines = [cell, "-" * len(cell), "",
             f"Digest of the inputs of {cell}: ``{record['digest']}``.", "",
             f"``{record['command']}`` on commit ``{record['commit']}`` evaluated {record['candidates']} candidates "
             f"({record['grid']} on the grid) in {record['wall_seconds']} s on {record['cores']} cores. "
             f"{record['refused']} were refused for their layout or width, {record['too_slow']} were too slow and "
             f"{record['distorted']} were above the chain's limit. "
             f"The output finger pair is {record['output_pair_um']:.2f} um, as in {kit}. "
             f"The chosen widths score {chosen['score_ps']:.2f} ps at ΔW = 0.", "",
             list_table(["", "first-stage finger N/P (um)", "output finger N/P (um)", "width (um)"]
                        + [f"{SHORT[corner]} delay (ps)" for corner in corners]
                        + ["typ input (fF)", "typ energy (fJ)"]
                        + [f"{SHORT[corner]} chain (points)" for corner in corners],
                        [[cell, f"{chosen['first_nmos']:.2f}/{chosen['first_pmos']:.2f}",
                          f"{chosen['output_nmos']:.2f}/{chosen['output_pmos']:.2f}", f"{chosen['width_um']:.2f}"]
                         + [f"{own[f'delay_{SHORT[corner]}_ps']:.1f} ({share('delay', corner)})" for corner in corners]
                         + [f"{own['cin_typ_ff']:.2f}", f"{own['energy_typ_fj']:.1f}"]
                         + [f"{own[f'chain_{SHORT[corner]}_pct']:+.2f}" for corner in corners],
                         [kit, "", "", f"{other.get('width_um', 0):.2f}"]
                         + [f"{other[f'delay_{SHORT[corner]}_ps']:.1f}" for corner in corners]
                         + [f"{other['cin_typ_ff']:.2f}", f"{other['energy_typ_fj']:.1f}"]
                         + [f"{other[f'chain_{SHORT[corner]}_pct']:+.2f}" for corner in corners]]),
             "The delay is the mean of tpLH and tpHL at the standard load, driven by a copy, and the bracket gives "
             "its distance from the kit buffer's. The energy is drawn from VDD over a whole cycle at the standard "
             "load. The chain figure is the output duty less the input duty of four cells in series at 1 GHz, "
             "with its sign.", ""]
    header = ["input edge", "load"] + [f"{SHORT[corner]} ΔW = 0 (ps)" for corner in corners]
    if shipped is not None:
        header += [f"{SHORT[corner]} ΔW = {shift:+.2f} um (ps)" for corner in corners]
    header += [f"{SHORT[corner]} {kit} (ps)" for corner in corners]
    rows = []
    for key, edge, load in benches.point_keys(cell):
        source = "driving copy" if edge == "copy" else f"{edge[4:]} ps ramp"
        row = [source, load] + [f"{own[f'mismatch_{SHORT[corner]}_{key}_ps']:+.2f}" for corner in corners]
        if shipped is not None:
            row += [f"{shipped[corner, key]:+.2f}" for corner in corners]
        rows.append(row + [f"{other[f'mismatch_{SHORT[corner]}_{key}_ps']:+.2f}" for corner in corners])
    copy = [own[f"mismatch_{SHORT[corner]}_{key}_ps"] for corner, key in FIGURES if key in ("std", "half", "double")]
    ramps = [own[f"mismatch_{SHORT[corner]}_{key}_ps"] for corner, key in FIGURES if key.startswith("ramp")]
    lines += [f"At ΔW = 0 the points driven by a copy lie between {min(copy):+.2f} and {max(copy):+.2f} ps and the "
              f"ramp-driven points between {min(ramps):+.2f} and {max(ramps):+.2f} ps.", ""]
    lines += [f"The 24 signed figures of tpLH − tpHL of the chosen widths, "
              + (f"at ΔW = 0 and at the shipped shift of {shift:+.2f} um from ``doc/sweep/{cell}.csv``, "
                 if shipped is not None else "at ΔW = 0 (the sweep report holds no ramp figures at the shipped shift), ")
              + f"beside {kit}:", "", list_table(header, rows),
              f"Every candidate, with its 24 figures, is listed in ``doc/sizing/{cell}.csv``:", "",
              f".. csv-table:: Candidates of {cell}", f"   :file: sizing/{cell}.csv", "   :header-rows: 1", ""]
    return lines


def unit_of(name):
    return {"delay": "ps", "cin": "ff", "energy": "fj"}[name]


# commands

def size_command(arguments):
    workers = arguments.jobs or os.cpu_count() or 1
    started = time.monotonic()
    results, chosen, reference, box = study(arguments.cell, workers, arguments.runs)
    wall = time.monotonic() - started
    save(results, chosen, reference, box, Path(arguments.runs) / f"{arguments.cell}.json", wall, workers)
    write_results(arguments.cell, results, chosen, reference, box, wall, workers)
    print(f"{arguments.cell}: chose {chosen.candidate.label}, {score(chosen):.2f} ps, "
          f"{len(results)} candidates in {wall:.0f} s; wrote cells/{arguments.cell}.sp, doc/sizing.rst "
          f"and doc/sizing/{arguments.cell}.csv")


def digest_command(arguments):
    for cell in arguments.cells:
        print(f"{cell}: digest {check_digest(cell)[:12]} matches doc/sizing.rst")


def report_command(arguments):
    render()
    print("wrote doc/sizing.rst")


def add_commands(commands):
    command = commands.add_parser("size", help="size a clock buffer's stages over load and input edge")
    command.add_argument("cell")
    command.add_argument("-j", "--jobs", type=int, help="candidates at once; default the machine's cores")
    command.add_argument("--runs", default="build/sizing")
    command.set_defaults(run=size_command)
    command = commands.add_parser("size-digest", help="check the digest of the committed sizing study")
    command.add_argument("cells", nargs="+")
    command.set_defaults(run=digest_command)
    command = commands.add_parser("size-report", help="render doc/sizing.rst from the committed study")
    command.set_defaults(run=report_command)
