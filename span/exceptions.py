import math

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

def offset_pad(rules, x, direction, width, bottom, top, metal, net):
    """Centre of a poly-contact pad moved off its poly column toward
    `direction` (-1 left, +1 right) until M1.b holds to the metal on the
    other side. Metal is a list of shapes already placed."""
    space = rule(rules, "M1.b")
    half = width // 2
    facing = [shape for shape in metal if shape.net != net and shape.top > bottom - space and shape.bottom < top + space]
    centre = x
    if direction < 0:
        blockers = [shape.left for shape in facing if shape.left >= x - half - space]
        if blockers:
            centre = min(x, down(min(blockers) - space - half))
    else:
        blockers = [shape.right for shape in facing if shape.right <= x + half + space]
        if blockers:
            centre = max(x, up(max(blockers) + space + half))
    pad = box("Metal1", centre - half, bottom, centre + half, top, net)
    for shape in facing:
        if gap(pad, shape) < space:
            raise LayoutError(f"poly contact of {net} at x {x / 1000:.3f} um has no room: {shape.net} metal is {gap(pad, shape) / 1000:.3f} um away")
    return centre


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
    trimmed = box(wire.layer, wire.left, bottom, wire.right, top, wire.net)
    for shape in metal:
        if shape.net != wire.net and gap(trimmed, shape) < required_space(rules, trimmed, shape):
            raise LayoutError(f"{wire.net} line end at y {top / 1000:.3f} um is too close to {shape.net} even when shortened")
    return trimmed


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
