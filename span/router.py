from dataclasses import dataclass, replace

INSIDE = float("inf")


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Segment:
    """A horizontal Metal1 run of one net on one symbolic level; a point when left == right.
    `lean` is -1 or +1 for metal that leaves its poly column to the left or right."""
    net: str
    left: float
    right: float
    level: float
    label: str
    lean: int = 0


@dataclass(frozen=True)
class Column:
    """Vertical Metal1 of one net through a channel, between two symbolic levels.
    A level of -INSIDE or INSIDE means the wire leaves the channel on that side."""
    net: str
    x: float
    low: float
    high: float
    label: str
    lean: int = 0


def reach(lean, side):
    """How far in symbolic x an item blocks on one side (-1 left, +1 right).
    Metal that leans away from a side leaves the next metal column there free."""
    return 0.5 if lean and lean != side else 1


def near(left, right, other_left, other_right, lean=0, other_lean=0):
    """Items closer than one metal pitch in symbolic x collide; a poly column
    sits half a pitch from the metal columns beside it."""
    return (other_left - right < min(reach(lean, 1), reach(other_lean, -1)) and
            left - other_right < min(reach(lean, -1), reach(other_lean, 1)))


def overlaps(first, second):
    return near(first.left, first.right, second.left, second.right, first.lean, second.lean)


def endpoint(segments, net, x, level, column):
    for segment in segments:
        if segment.net == net and segment.left <= x <= segment.right and segment.level == level:
            return segment
    raise RouteError(f"{column.label}: no {net} metal at the end of the wire (x {x}, y {level})")


def constraints(segments, columns):
    """Pairs (lower, upper) that must keep their symbolic order on real tracks."""
    below = set()
    for first in segments:
        for second in segments:
            if first is second or first.net == second.net or not overlaps(first, second):
                continue
            if first.level == second.level:
                raise RouteError(f"{first.label} ({first.net}) and {second.label} ({second.net}) share a track where they overlap")
            if first.level < second.level:
                below.add((first, second))

    for column in columns:
        for segment in segments:
            if segment.net == column.net or not near(segment.left, segment.right, column.x, column.x, segment.lean, column.lean):
                continue
            if segment.level < column.low:
                below.add((segment, endpoint(segments, column.net, column.x, column.low, column)))
            elif segment.level > column.high:
                below.add((endpoint(segments, column.net, column.x, column.high, column), segment))
            else:
                raise RouteError(f"{segment.label} ({segment.net}) crosses {column.label} ({column.net})")
    return below


def assign(segments, columns, tracks, outward="low"):
    """Constrained left-edge assignment of segments to real tracks.

    Track 0 is the outer track, next to the rail when `outward` is "low"
    (NMOS row) and at the top when it is "high" (PMOS row). Returns a dict
    from segment to track index counted from the bottom."""
    segments = list(dict.fromkeys(segments))
    if outward == "high":
        flipped = {segment: replace(segment, level=-segment.level) for segment in segments}
        flipped_columns = [replace(column, low=-column.high, high=-column.low) for column in columns]
        inner = assign(list(flipped.values()), flipped_columns, tracks)
        return {segment: tracks - 1 - inner[flipped[segment]] for segment in segments}

    below = constraints(segments, columns)
    waiting = {segment: {low for low, high in below if high is segment} for segment in segments}
    placed = {}
    for track in range(tracks):
        taken = []
        for segment in sorted(segments, key=lambda item: (item.left, item.level, item.right)):
            if segment in placed:
                continue
            if any(low not in placed or placed[low] >= track for low in waiting[segment]):
                continue
            if any(other.net != segment.net and overlaps(other, segment) for other in taken):
                continue
            placed[segment] = track
            taken.append(segment)

    missing = [segment for segment in segments if segment not in placed]
    if missing:
        names = ", ".join(f"{segment.label} ({segment.net})" for segment in missing)
        raise RouteError(f"{tracks} track(s) do not hold {names}")
    return placed
