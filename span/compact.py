from dataclasses import dataclass, field

from . import grid, router
from .router import INSIDE, Column, Segment

# symbolic levels (section 2.2.1): VSS rail, three NMOS tracks, the middle
# channel with the gate-contact track at 4.5, three PMOS tracks, VDD rail
NMOS_LEVELS = (1.0, 3.0)
PMOS_LEVELS = (6.0, 8.0)
DIFFUSION = ("NDCONTH", "PDCONTH")
RAIL_CONTACTS = ("NDCONT_MIPOWERL", "NDCONT_MIPOWERR", "PDCONT_MIPOWERL", "PDCONT_MIPOWERR")
POLY_CONTACTS = ("PLCONTV", "PLCONTV_OFFSETL", "PLCONTV_OFFSETR")
METAL = ("M1", "PIN1")


class CompactError(ValueError):
    pass


def zone_of(level):
    if level <= NMOS_LEVELS[1]:
        return "nmos"
    if level >= PMOS_LEVELS[0]:
        return "pmos"
    return "channel"


def on_wire(point, wire):
    x, y = point
    x1, y1, x2, y2 = wire.values
    return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)


def touches(first, second):
    """Axis-aligned wires on one layer join wherever they meet or cross."""
    ax1, ay1, ax2, ay2 = first.values
    bx1, by1, bx2, by2 = second.values
    return (max(min(ax1, ax2), min(bx1, bx2)) <= min(max(ax1, ax2), max(bx1, bx2)) and
            max(min(ay1, ay2), min(by1, by2)) <= min(max(ay1, ay2), max(by1, by2)))


# connectivity

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def device_span(device):
    x, y = device.values
    return x, y - 1, y + 1


def connect(cell):
    """Net name of every record: labels name nets, rail contacts are VDD or VSS."""
    nets = Nets()
    metal = cell.of(*METAL)
    metal = [wire for wire in metal if wire.name is None]
    poly = cell.of("POLY")

    for group in (metal, poly):
        for first in group:
            nets.find(first)
            for second in group:
                if first is not second and touches(first, second):
                    nets.join(first, second)

    for contact in cell.of(*DIFFUSION, *RAIL_CONTACTS):
        nets.find(contact)
        for wire in metal:
            if on_wire(contact.values, wire):
                nets.join(contact, wire)
        if contact.kind in RAIL_CONTACTS:
            nets.join(contact, "VSS" if contact.kind.startswith("N") else "VDD")

    for contact in cell.of(*POLY_CONTACTS):
        nets.find(contact)
        for wire in metal + poly:
            if on_wire(contact.values, wire):
                nets.join(contact, wire)

    for device in cell.devices:
        nets.find(device)
        x, low, high = device_span(device)
        for wire in poly:
            x1, y1, x2, y2 = wire.values
            if min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= high and max(y1, y2) >= low:
                nets.join(device, wire)

    names = {}
    for label in cell.labels:
        point = label.values
        owners = [record for record in metal + cell.of(*POLY_CONTACTS, *DIFFUSION) if
                  (record.kind in METAL and on_wire(point, record)) or record.values == point]
        if not owners:
            raise CompactError(f"{cell.source}:{label.line}: label {label.name} is on no metal")
        root = nets.find(owners[0])
        if root in names and names[root] != label.name:
            raise CompactError(f"{cell.source}:{label.line}: {label.name} and {names[root]} label one net")
        names[root] = label.name
    for rail in ("VDD", "VSS"):
        if rail in nets.parent:
            root = nets.find(rail)
            if root in names and names[root] != rail:
                raise CompactError(f"{cell.source}: label {names[root]} is on the {rail} rail")
            names[root] = rail

    counter = 0
    result = {}
    for record in cell.records:
        if record.kind in ("BOUNDARY",) or (record.kind == "PIN1" and record.name):
            continue
        root = nets.find(record)
        if root not in names:
            counter += 1
            names[root] = f"net{counter}"
        result[record] = names[root]
    return result


# compaction

@dataclass
class Compacted:
    cell: object
    template: object
    deltaw: int
    rows: dict
    nets: dict
    origin: float = 0.0
    pitch: int = 0
    level_y: dict = field(default_factory=dict)
    placed: list = field(default_factory=list)
    widths: dict = field(default_factory=dict)
    gate_net: dict = field(default_factory=dict)
    free: set = field(default_factory=set)
    widen: dict = field(default_factory=dict)

    def real_x(self, sym):
        extra = sum(amount for at, amount in self.widen.items() if sym >= at)
        return int(round((sym - self.origin) * self.pitch)) + extra

    def real_y(self, zone, net, x, level):
        key = (zone, net, x, level)
        if key in self.level_y:
            return self.level_y[key]
        row = self.rows[zone]
        if zone == "channel":
            return row.tracks[len(row.tracks) // 2]
        if (zone, x, level) in self.free:
            return nominal(row, zone, level)
        raise CompactError(f"no track for {net} at ({x}, {level})")


def nominal(row, zone, level):
    """Real track of a symbolic level when the router placed nothing there:
    the three levels of a row spread over the tracks it has."""
    first = NMOS_LEVELS[0] if zone == "nmos" else PMOS_LEVELS[0]
    index = round((level - first) / 2 * (len(row.tracks) - 1))
    return row.tracks[index]


def label(record):
    return f"{record.kind} line {record.line}"


OFFSETS = {"PLCONTV_OFFSETL": -1, "PLCONTV_OFFSETR": 1}


def offsets(cell):
    """Direction in which each flagged poly contact may leave its column."""
    return {contact.values: OFFSETS[contact.kind] for contact in cell.of(*OFFSETS)}


def lean_of(wire, flagged):
    """A vertical wire that lands on a flagged poly contact moves with it, and
    a horizontal wire that ends on one ends where the pad goes."""
    x1, y1, x2, y2 = wire.values
    if x1 == x2:
        return flagged.get((x1, y1)) or flagged.get((x2, y2)) or 0
    left, right = sorted((x1, x2))
    if flagged.get((right, y1)) == -1:
        return -1
    if flagged.get((left, y1)) == 1:
        return 1
    return 0


def free_ends(cell, nets):
    """Ends of vertical wires inside a device row that meet no contact and no
    other wire of their net. They only lengthen a pin, so no track is kept
    for them and the drawing pulls them back from other metal."""
    wires = [wire for wire in cell.of(*METAL) if wire.name is None]
    points = cell.of(*DIFFUSION, *POLY_CONTACTS)
    result = set()
    for wire in wires:
        x1, y1, x2, y2 = wire.values
        if x1 != x2:
            continue
        for level in (y1, y2):
            if zone_of(level) == "channel":
                continue
            point = (x1, level)
            if any(record.values == point and nets[record] == nets[wire] for record in points):
                continue
            if any(other is not wire and nets[other] == nets[wire] and on_wire(point, other) for other in wires):
                continue
            result.add((wire, level))
    return result


def zone_items(cell, nets, zone, free):
    """Router segments and columns of one zone. `free` holds the free wire
    ends, as (wire, level)."""
    segments = []
    columns = []
    flagged = offsets(cell)
    low_edge, high_edge = {"nmos": (NMOS_LEVELS[0], NMOS_LEVELS[1]),
                           "channel": (NMOS_LEVELS[1], PMOS_LEVELS[0]),
                           "pmos": (PMOS_LEVELS[0], PMOS_LEVELS[1])}[zone]

    for wire in cell.of(*METAL):
        if wire.name is not None:
            continue
        x1, y1, x2, y2 = wire.values
        net = nets[wire]
        lean = lean_of(wire, flagged)
        if y1 == y2 and zone_of(y1) == zone:
            segments.append(Segment(net, min(x1, x2), max(x1, x2), y1, label(wire), lean))
        elif x1 == x2:
            low, high = min(y1, y2), max(y1, y2)
            inside = [level for level in (low, high) if zone_of(level) == zone]
            if any((wire, level) in free for level in inside):
                continue
            crosses = low < high_edge and high > low_edge if zone == "channel" else low <= high_edge and high >= low_edge
            if not crosses and not inside:
                continue
            for level in inside:
                segments.append(Segment(net, x1, x1, level, label(wire), lean))
            columns.append(Column(net, x1, low if zone_of(low) == zone else -INSIDE,
                                  high if zone_of(high) == zone else INSIDE, label(wire), lean))

    for contact in cell.of(*DIFFUSION):
        if zone_of(contact.values[1]) == zone:
            segments.append(Segment(nets[contact], contact.values[0], contact.values[0], contact.values[1], label(contact)))

    # a rail contact sits on the outer track and its strap runs out to the rail
    for contact in cell.of(*RAIL_CONTACTS):
        row = "nmos" if contact.kind.startswith("N") else "pmos"
        if row != zone:
            continue
        x = contact.values[0]
        level = NMOS_LEVELS[0] if row == "nmos" else PMOS_LEVELS[1]
        segments.append(Segment(nets[contact], x, x, level, label(contact)))
        low, high = (-INSIDE, level) if row == "nmos" else (level, INSIDE)
        columns.append(Column(nets[contact], x, low, high, label(contact)))

    for contact in cell.of(*POLY_CONTACTS):
        x, y = contact.values
        if zone_of(y) == zone:
            segments.append(Segment(nets[contact], x, x, y, label(contact), flagged.get((x, y), 0)))

    return segments, columns


def template_width(template, variable):
    if variable not in template.params:
        raise CompactError(f"{template.source}: no template width for {variable}")
    width = template.params[variable]
    if abs(width * 1000 / grid.GRID - round(width * 1000 / grid.GRID)) > 1e-6:
        raise CompactError(f"{template.source}:{template.lines.get(variable, '?')}: {variable} = {width:g} um "
                           f"is off the {grid.GRID} nm grid")
    return grid.nm(width)


def check_widths(template, cell, rules, library, deltaw):
    """Every finger fits between its anchor and the inner well and implant edges."""
    nmos_limit, pmos_limit = grid.inner_limits(rules, library)
    for device in cell.devices:
        width = grid.finger_width(device.kind, template_width(template, device.name), deltaw)
        limit = (nmos_limit if device.kind == "NMOS2" else pmos_limit) + (deltaw if device.kind == "NMOS2" else -deltaw)
        if width > limit:
            raise CompactError(f"{template.source}:{template.lines.get(device.name, '?')}: {device.name} is "
                               f"{grid.um(width)} um at deltaW {grid.um(deltaw):+.3f} um, wider than the "
                               f"{grid.um(limit)} um that the inner well and implant edges leave")


def compact(cell, template, rules, library, deltaw):
    nets = connect(cell)
    nmos = [template_width(template, device.name) for device in cell.of("NMOS2")]
    pmos = [template_width(template, device.name) for device in cell.of("PMOS2")]
    grid.check_deltaw(deltaw, rules, nmos, pmos)
    check_widths(template, cell, rules, library, deltaw)
    rows = dict(zip(("nmos", "channel", "pmos"),
                    grid.device_rows(rules, library, min(nmos), min(pmos), deltaw, max(nmos), max(pmos))))
    result = Compacted(cell, template, deltaw, rows, nets)
    free = free_ends(cell, nets)
    result.free = {(zone_of(level), wire.values[0], level) for wire, level in free}

    # real x grid from the leftmost metal column
    result.origin = min(device.values[0] for device in cell.devices) - 0.5
    result.pitch = grid.contact_pitch(rules)

    for device in cell.devices:
        width = template_width(template, device.name)
        result.widths[device] = grid.finger_width(device.kind, width, deltaw)
        result.gate_net[device] = nets[device]

    for zone, outward in (("nmos", "low"), ("channel", "low"), ("pmos", "high")):
        row = rows[zone]
        segments, columns = zone_items(cell, nets, zone, free)
        try:
            tracks = router.assign(segments, columns, len(row.tracks), outward)
        except router.RouteError as error:
            raise CompactError(f"{cell.name} at deltaW {grid.um(deltaw):+.3f} um, {zone}: {error}") from error
        for segment, track in tracks.items():
            result.placed.append((zone, segment, row.tracks[track]))
            for x in {segment.left, segment.right}:
                result.level_y[(zone, segment.net, x, segment.level)] = row.tracks[track]
    return result
