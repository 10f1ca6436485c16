import math
from dataclasses import dataclass

from . import benches, grid
from .grid import STEP, um

TIE_PS = 0.2
COARSE = 100
FINE_SPAN = 100

# a score this close above the tie limit still counts as tied, so that 0.2 ps
# stored as a float is not lost to round-off
ROUND_OFF = 1e-9


class BalanceError(ValueError):
    pass


@dataclass
class Point:
    cell: str
    shift: int
    width: float | None
    refused: str | None
    mismatch: dict
    ed: dict
    seconds: float = 0.0


@dataclass(frozen=True)
class Worst:
    value: float
    corner: str
    load: str
    edge: str


def where(point):
    return f"{point.cell} at deltaW {um(point.shift):+.3f} um"


def figure(table, key, point, name):
    """One measured figure, which must be a finite number."""
    if key not in table:
        raise BalanceError(f"{where(point)}: no {name}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BalanceError(f"{where(point)}: {name} is {value!r}, not a number")
    return float(value)


def mismatch(point, corner, load):
    return figure(point.mismatch, (corner, load), point, f"mismatch at {corner}, {load} load")


def laid_out(point):
    if point.refused is not None:
        raise BalanceError(f"{where(point)} has no layout: {point.refused}")


# worst case

def worst(point):
    """The largest tpLH - tpHL in magnitude over both corners and all loads,
    and for a clock buffer all input edges, with its sign. Equal magnitudes
    keep the first in corner, edge and load order."""
    laid_out(point)
    found = None
    for corner in benches.CORNERS:
        for load, _, _ in benches.point_keys(point.cell):
            value = mismatch(point, corner, load)
            if found is None or abs(value) > abs(found[0]):
                found = (value, corner, load)
    value, corner, load = found
    edge = "rise" if value > 0 else "fall" if value < 0 else "none"
    return Worst(value, corner, load, edge)


def score(point):
    return abs(worst(point).value)


def slope(point, corner):
    """Change of the mismatch per fF of load, from half to twice the standard load."""
    laid_out(point)
    factors = dict(benches.LOADS)
    standard = benches.STANDARD_LOAD[benches.drive_of(point.cell)]
    change = mismatch(point, corner, "double") - mismatch(point, corner, "half")
    return change / ((factors["double"] - factors["half"]) * standard)


def normalised_ed(point, reference):
    laid_out(point)
    laid_out(reference)
    total = 0.0
    for corner in benches.CORNERS:
        base = figure(reference.ed, corner, reference, f"ED at {corner}")
        if base <= 0:
            raise BalanceError(f"{where(reference)}: ED at {corner} is {base:g} fJ*ps, which cannot scale others")
        total += figure(point.ed, corner, point, f"ED at {corner}") / base
    return total


# choice of the shift

def choose(points):
    """The least worst-case mismatch. Points within TIE_PS of it are tied and
    go to the narrowest cell, then the least ED relative to deltaW = 0, then
    the smallest shift in magnitude, then the lower shift."""
    points = list(points)
    cells = {point.cell for point in points}
    if len(cells) > 1:
        raise BalanceError(f"one cell at a time, not {', '.join(sorted(cells))}")
    shifts = [point.shift for point in points]
    for shift in sorted(set(shifts)):
        if shifts.count(shift) > 1:
            raise BalanceError(f"{points[0].cell}: deltaW {um(shift):+.3f} um appears {shifts.count(shift)} times")

    usable = [point for point in points if point.refused is None]
    if not usable:
        name = points[0].cell if points else "the cell"
        raise BalanceError(f"no point of {name} has a layout")

    reference = next((point for point in points if point.shift == 0), None)
    if reference is None:
        raise BalanceError(f"{usable[0].cell}: no point at deltaW = 0 to scale ED by")
    if reference.refused is not None:
        raise BalanceError(f"{where(reference)} is refused, so ED has no reference: {reference.refused}")

    scores = {point.shift: score(point) for point in usable}
    best = min(scores.values())
    tied = [point for point in usable if scores[point.shift] - best <= TIE_PS + ROUND_OFF]

    def order(point):
        if point.width is None:
            raise BalanceError(f"{where(point)} has a layout but no width")
        return (grid.nm(point.width), normalised_ed(point, reference), abs(point.shift), point.shift)

    return min(tied, key=order)


# shift lists

def multiples(low, high, pitch):
    first = grid.up(low, pitch)
    return list(range(first, high + 1, pitch))


def coarse_shifts(low, high):
    return multiples(low, high, COARSE)


def fine_shifts(centre, low, high):
    return multiples(max(centre - FINE_SPAN, low), min(centre + FINE_SPAN, high), STEP)


def all_shifts(low, high):
    return multiples(low, high, STEP)
