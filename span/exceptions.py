import math
from dataclasses import replace

from .devices import Shape, box
from .grid import down, rule, up


class LayoutError(ValueError):
    pass


def gap(first, second):
    dx = max(second.left - first.right, first.left - second.right, 0)
    dy = max(second.bottom - first.top, first.bottom - second.top, 0)
    return math.hypot(dx, dy)


def parallel_run(first, second):
    run_x = min(first.right, second.right) - max(first.left, second.left)
    run_y = min(first.top, second.top) - max(first.bottom, second.bottom)
    return max(run_x, run_y)


def required_space(rules, first, second):
    """M1.b, or M1.e beside metal wider than M1.e_w over a run longer than M1.e_cr."""
    wide = rule(rules, "M1.e_w")
    wider = max(min(first.width, first.height), min(second.width, second.height))
    if rules.has("M1.e") and wider > wide and parallel_run(first, second) > rule(rules, "M1.e_cr"):
        return max(rule(rules, "M1.b"), rule(rules, "M1.e"))
    return rule(rules, "M1.b")


# off-grid poly contact (exception 1)

def shifted(shape, distance):
    return replace(shape, left=shape.left + distance, right=shape.right + distance)


def side_need(space, first, second):
    """Horizontal distance that keeps `space` between two shapes at their
    vertical distance, or None where the vertical distance alone is enough."""
    rise = max(second.bottom - first.top, first.bottom - second.top, 0)
    if rise >= space:
        return None
    return up(math.ceil(math.sqrt(space * space - rise * rise)))


def far_side(shape, other, direction):
    """True where `other` lies on the side that `shape` moves away from."""
    return (other.left + other.right - shape.left - shape.right) * direction < 0


def clearing_move(rules, group, direction, metal):
    """Least move of the Metal1 `group` toward `direction` (-1 left, +1
    right) that keeps the space that applies to every other net's metal on
    the side it leaves."""
    move = 0
    for shape in group:
        for other in metal:
            if other.net == shape.net or not far_side(shape, other, direction):
                continue
            need = side_need(required_space(rules, shape, other), shape, other)
            if need is None:
                continue
            move = max(move, shape.right + need - other.left if direction < 0 else other.right + need - shape.left)
    return up(move)


def crowding(space_of, moved, others):
    """Pairs of a moved shape and another net's shape closer than
    `space_of(shape, other)`, each with the extra horizontal distance that
    would clear it."""
    found = []
    for shape in moved:
        for other in others:
            if other.net == shape.net:
                continue
            space = space_of(shape, other)
            need = side_need(space, shape, other)
            if need is None or gap(shape, other) >= space:
                continue
            apart = max(other.left - shape.right, shape.left - other.right)
            found.append((shape, other, need - apart))
    return found


# metal line ends (exception 2)

def shorten_ends(rules, wire, keep_bottom, keep_top, metal):
    """Pull the ends of a vertical wire back from other metal, no further
    than the part the wire must keep, and fail if that is not enough."""
    bottom, top = wire.bottom, wire.top
    for shape in metal:
        if shape.net == wire.net or shape.right <= wire.left - rule(rules, "M1.e") or shape.left >= wire.right + rule(rules, "M1.e"):
            continue
        space = required_space(rules, wire, shape)
        if shape.bottom >= top and shape.bottom - top < space:
            top = min(top, max(keep_top, shape.bottom - space))
        if shape.top <= bottom and bottom - shape.top < space:
            bottom = max(bottom, min(keep_bottom, shape.top + space))
    trimmed = box(wire.layer, wire.left, bottom, wire.right, top, wire.net, wire.origin)
    for shape in metal:
        if shape.net != wire.net and gap(trimmed, shape) < required_space(rules, trimmed, shape):
            raise LayoutError(f"{wire.net} line end at y {top / 1000:.3f} um is too close to {shape.net} even when shortened")
    return trimmed


def trim_free_ends(rules, wire, free_low, free_high, metal):
    """Pull a free end of a vertical wire back from other metal, at most to
    the wire's other end, so that the space that applies holds. A wire cut
    short below M1.d grows at its fixed end instead."""
    bottom, top = wire.bottom, wire.top
    for _ in range(len(metal) + 1):
        moved = False
        for shape in metal:
            if shape.net == wire.net:
                continue
            current = box(wire.layer, wire.left, bottom, wire.right, top, wire.net, wire.origin)
            space = required_space(rules, current, shape)
            if gap(current, shape) >= space:
                continue
            beside = max(shape.left - wire.right, wire.left - shape.right, 0)
            rise = up(math.ceil(math.sqrt(space * space - beside * beside)))
            if free_low and shape.bottom < top and (not free_high or shape.top - bottom <= top - shape.bottom):
                bottom = max(bottom, shape.top + rise)
                moved = True
            elif free_high and shape.top > bottom:
                top = min(top, shape.bottom - rise)
                moved = True
        if not moved:
            break
    if top - bottom < rule(rules, "M1.a"):
        raise LayoutError(f"{wire.origin or wire.net}: free end of {wire.net} cannot clear the metal around it")
    least = up(math.ceil(rules.value("M1.d") * 1e6 / wire.width))
    if top - bottom < least:
        if free_low and not free_high:
            top = bottom + least
        elif free_high and not free_low:
            bottom = top - least
    return box(wire.layer, wire.left, bottom, wire.right, top, wire.net, wire.origin)


# rail straps (exception 3)

def straps(rules, columns, rail_edge, net):
    """Metal1 from each rail-tied contact column to the rail. Columns closer
    than M1.b share one strap. `columns` holds (left, right, near end)."""
    space = rule(rules, "M1.b")
    merged = []
    for left, right, end in sorted(columns):
        if merged and left - merged[-1][1] < space:
            previous = merged[-1]
            far = max(previous[2], end) if end > rail_edge else min(previous[2], end)
            merged[-1] = (previous[0], max(previous[1], right), far)
        else:
            merged.append((left, right, end))
    return [box("Metal1", left, rail_edge, right, end, net) for left, right, end in merged]


# spacing self-check

def spacing_faults(rules, shapes):
    metal = [shape for shape in shapes if shape.layer == "Metal1"]
    faults = []
    for index, first in enumerate(metal):
        for second in metal[index + 1:]:
            if first.net == second.net:
                continue
            distance = gap(first, second)
            need = required_space(rules, first, second)
            if distance < need:
                faults.append(f"{first.net} and {second.net} Metal1 {distance / 1000:.3f} um apart, {need / 1000:.3f} um needed")
    return faults


def check_spacing(rules, shapes, name):
    faults = spacing_faults(rules, shapes)
    if faults:
        raise LayoutError(f"{name}: " + "; ".join(faults))
