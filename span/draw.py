from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

from . import devices, exceptions, grid
from .compact import DIFFUSION, NMOS_LEVELS, OFFSETS, PMOS_LEVELS, POLY_CONTACTS, RAIL_CONTACTS, CompactError, zone_of
from .grid import nm, rule
from .router import near

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
LABEL = (8, 25)


@dataclass
class Layout:
    name: str
    width: int
    height: int
    deltaw: int
    ports: list
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    gate_area: dict = field(default_factory=dict)
    diff_area: dict = field(default_factory=dict)

    def metal(self, net):
        return [shape for shape in self.shapes if shape.layer == "Metal1" and shape.net == net]


def offset_of(contact):
    return OFFSETS.get(contact.kind, 0)


def label(record):
    return f"{record.kind} line {record.line}"


def tagged(shapes, origin):
    return [replace(shape, origin=origin) for shape in shapes]


class Widen(Exception):
    """The real x grid needs `amount` nm more in front of symbolic column `at`."""

    def __init__(self, at, amount):
        super().__init__(f"{amount} nm before column {at}")
        self.at = at
        self.amount = amount


@dataclass
class Vertical:
    record: object
    shape: object
    bottom: int
    top: int
    free_low: bool = False
    free_high: bool = False


@dataclass(eq=False)
class PolyContact:
    record: object
    net: str
    gate_x: int
    centre: int
    y: int
    size: tuple
    wires: list
    shapes: list = field(default_factory=list)

    def of(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

    @property
    def metal(self):
        return self.of("Metal1") + [wire.shape for wire in self.wires]


def free_interval(low, high, attach, bands, where):
    """Largest stretch of [low, high] around `attach` that no band enters."""
    for start, end in bands:
        if start < attach < end:
            raise exceptions.LayoutError(f"{where}: other metal crosses the contact's own track")
    low = max([low] + [end for start, end in bands if end <= attach])
    high = min([high] + [start for start, end in bands if start >= attach])
    return grid.up(low), grid.down(high)


class Drawing:
    """One cell drawn stage by stage in cell coordinates, before it is
    centred in its sites."""

    def __init__(self, compacted, rules, library):
        self.compacted = compacted
        self.cell = compacted.cell
        self.nets = compacted.nets
        self.x_of = compacted.real_x
        self.rules = rules
        self.library = library
        self.frame = grid.anchors(rules, library)
        self.height = nm(library.site_height)
        self.rail_half = nm(library.rail_width) // 2
        self.cut_half = rule(rules, "Cnt.a") // 2
        self.metal_half = devices.column_half(rules)
        self.gate_half = rule(rules, "Gat.a") // 2
        self.space = rule(rules, "M1.b")
        self.pad = grid.pad_size(rules)
        self.shapes = []
        self.extent = {}
        self.rail_columns = {"VSS": [], "VDD": []}
        self.horizontals = []
        self.verticals = []
        self.contacts = {}
        self.shift = 0
        self.width = 0

    def where(self, record):
        return f"{self.cell.source}:{record.line}"

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

    def metal(self):
        return self.on("Metal1")

    def swap(self, old, new):
        self.shapes[self.shapes.index(old)] = new
        return new

    def pad_at(self, x, level):
        contact = self.contacts.get((x, level))
        return None if contact is None else (contact.centre, contact.y)

    def diffusion_at(self, zone, x):
        """Fingers beside a metal column and the Activ height that all of them
        give it."""
        kind = "NMOS2" if zone == "nmos" else "PMOS2"
        beside = [device for device in self.cell.devices if device.kind == kind and abs(device.values[0] - x) == 0.5]
        if not beside:
            return [], 0, 0
        return beside, max(self.extent[device][0] for device in beside), min(self.extent[device][1] for device in beside)

    # transistor fingers

    def fingers(self):
        for device in self.cell.devices:
            width = self.compacted.widths[device]
            if device.kind == "NMOS2":
                self.extent[device] = (self.frame.nmos_bottom, self.frame.nmos_bottom + width)
            else:
                self.extent[device] = (self.frame.pmos_top - width, self.frame.pmos_top)

        # where a neighbour on the same diffusion is narrower, the wider
        # finger's Activ steps in to Gat.d from the neighbour's end cap
        step = self.gate_half + rule(self.rules, "Gat.d")
        for device in self.cell.devices:
            x, _ = device.values
            bottom, top = self.extent[device]
            left, right = self.x_of(x - 0.5), self.x_of(x + 0.5)
            shapes = devices.finger(self.rules, self.x_of(x), left, right, bottom, top, self.compacted.gate_net[device])
            activ = shapes[0]
            for side in (-1, 1):
                neighbour = self.neighbour(device, side)
                if neighbour is None or self.extent[neighbour][1] - self.extent[neighbour][0] >= top - bottom:
                    continue
                edge = self.x_of(x + side) - side * step
                activ = replace(activ, left=edge) if side < 0 else replace(activ, right=edge)
            self.shapes += [activ] + shapes[1:]

    def neighbour(self, device, side):
        for other in self.cell.devices:
            if other.kind == device.kind and other.values[0] == device.values[0] + side:
                return other
        return None

    # diffusion contact columns

    def contact_columns(self):
        rules = self.rules
        for contact in self.cell.of(*DIFFUSION, *RAIL_CONTACTS):
            zone = "nmos" if contact.kind.startswith("N") else "pmos"
            x, level = contact.values
            net = self.nets[contact]
            where = self.where(contact)
            beside, bottom, top = self.diffusion_at(zone, x)
            if not beside:
                raise exceptions.LayoutError(f"{where}: contact touches no {zone.upper()} finger")
            low = bottom + rule(rules, "Cnt.c") + self.cut_half
            high = top - rule(rules, "Cnt.c") - self.cut_half
            # no cut beyond the row's own tracks, which the channel keeps its pads clear of
            tracks = self.compacted.rows[zone].tracks
            low, high = max(low, tracks[0]), min(high, tracks[-1])

            railed = contact.kind in RAIL_CONTACTS
            if railed:
                level = NMOS_LEVELS[0] if zone == "nmos" else PMOS_LEVELS[1]
            attach = self.compacted.real_y(zone, net, x, level)
            reach = 2 * self.cut_half + self.space
            bands = [(y - reach, y + reach) for item_zone, segment, y in self.compacted.placed
                     if item_zone == zone and segment.net != net and near(segment.left, segment.right, x, x, segment.lean)]
            low_free, high_free = free_interval(low, high, attach, bands, where)
            if railed and (low_free > grid.up(low) if zone == "nmos" else high_free < grid.down(high)):
                raise exceptions.LayoutError(f"{where}: other metal lies between the contact and its rail")
            cuts = grid.spread(low_free, high_free, rule(rules, "Cnt.a") + rule(rules, "Cnt.b"))
            if not cuts:
                raise exceptions.LayoutError(f"{where}: no room for a contact")
            column = devices.contact_column(rules, self.x_of(x), cuts, net, attach - self.cut_half, attach + self.cut_half)
            self.shapes += tagged(column, label(contact))
            if railed:
                near_end = min(cuts) - self.cut_half if zone == "nmos" else max(cuts) + self.cut_half
                self.rail_columns[net].append((self.x_of(x) - self.metal_half, self.x_of(x) + self.metal_half, near_end))

    # horizontal and vertical Metal1

    def metal_wires(self):
        cut_half, metal_half, x_of = self.cut_half, self.metal_half, self.x_of
        for _, segment, y in self.compacted.placed:
            if segment.left == segment.right:
                continue
            shape = devices.box("Metal1", x_of(segment.left) - metal_half, y - cut_half,
                                x_of(segment.right) + metal_half, y + cut_half, segment.net, segment.label)
            self.horizontals.append((segment, shape))
            self.shapes.append(shape)

        for wire in self.cell.of("M1", "PIN1"):
            if wire.name is not None:
                continue
            x1, y1, x2, y2 = wire.values
            if x1 != x2:
                continue
            net = self.nets[wire]
            low, high = sorted((y1, y2))
            bottom = self.compacted.real_y(zone_of(low), net, x1, low)
            top = self.compacted.real_y(zone_of(high), net, x1, high)

            # metal over a poly column has no contact below it and is drawn at M1.a
            half = rule(self.rules, "M1.a") // 2 if x1 % 1 else metal_half
            shape = devices.box("Metal1", x_of(x1) - half, bottom - cut_half, x_of(x1) + half, top + cut_half, net, label(wire))
            free = tuple((zone_of(level), x1, level) in self.compacted.free for level in (low, high))
            self.verticals.append(Vertical(wire, shape, bottom, top, *free))
            self.shapes.append(shape)

    # poly contacts, moved off grid where flagged (exception 1)

    def poly_contacts(self):
        # unflagged pads first, so that a flagged one can see and push them
        for contact in sorted(self.cell.of(*POLY_CONTACTS), key=lambda record: offset_of(record) != 0):
            x, level = contact.values
            net = self.nets[contact]
            wires = [wire for wire in self.verticals
                     if wire.record.values[0] == x and level in (wire.record.values[1], wire.record.values[3])]
            width = min(wire.shape.width for wire in wires) if wires else self.pad[0]
            pad = PolyContact(contact, net, self.x_of(x), self.x_of(x), self.compacted.real_y("channel", net, x, level),
                              (width, self.pad[1]), wires)
            self.contacts[(x, level)] = pad
            self.shapes += self.pad_shapes(pad)
            if offset_of(contact):
                self.offset(pad, offset_of(contact))

        # a horizontal wire ends where the pad at its end went
        for segment, shape in self.horizontals:
            for x, side in ((segment.left, -1), (segment.right, 1)):
                pad = self.contacts.get((x, segment.level))
                if pad is not None:
                    edge = pad.centre + side * (pad.size[0] // 2)
                    shape = self.swap(shape, replace(shape, left=edge) if side < 0 else replace(shape, right=edge))

    def pad_shapes(self, pad):
        shapes = devices.poly_contact(self.rules, pad.centre, pad.y, pad.gate_x, pad.net, pad.size)
        pad.shapes = tagged(shapes, label(pad.record))
        return pad.shapes

    def move(self, pad, distance):
        for shape in pad.shapes:
            self.shapes.remove(shape)
        pad.centre += distance
        self.shapes += self.pad_shapes(pad)
        for wire in pad.wires:
            wire.shape = self.swap(wire.shape, exceptions.shifted(wire.shape, distance))

    def crowded(self, pad):
        """Shapes of other nets that the pad and its wires come too close to,
        with the extra distance each needs."""
        rules = self.rules
        poly, cut = rule(rules, "Gat.b"), rule(rules, "Cnt.b")
        return (exceptions.crowding(lambda first, second: exceptions.required_space(rules, first, second),
                                    pad.metal, self.on("Metal1")) +
                exceptions.crowding(lambda first, second: poly, pad.of("GatPoly"), self.on("GatPoly")) +
                exceptions.crowding(lambda first, second: cut, pad.of("Cont"), self.on("Cont")))

    def offset(self, pad, direction):
        """Move a flagged pad and the wire that lands on it toward `direction`
        until the metal it leaves is far enough away. What it then crowds on
        the other side is pushed away when it is an unflagged pad with room
        behind it, and otherwise the real grid is widened there."""
        where = self.where(pad.record)
        self.move(pad, direction * exceptions.clearing_move(self.rules, pad.metal, direction, self.metal()))
        crowded = self.crowded(pad)
        if not crowded:
            return

        owners = {id(shape): other for other in self.contacts.values() if other is not pad
                  for shape in other.shapes + [wire.shape for wire in other.wires]}
        for _, shape, _ in crowded:
            if shape.layer == "Metal1" and id(shape) not in owners:
                raise exceptions.LayoutError(f"{where}: {pad.net} moved off its poly column comes too close to "
                                             f"{shape.net} metal of {shape.origin or 'the rails'} on the other side")

        # gates and flagged pads stay where they are, so only the grid can make room for them
        x = pad.record.values[0]
        at = x if direction < 0 else x + 0.5
        fixed = [need for _, shape, need in crowded if id(shape) not in owners or offset_of(owners[id(shape)].record)]
        if fixed:
            raise Widen(at, grid.up(max(fixed)))

        shortfall = grid.up(max(need for _, _, need in crowded))
        pushed = {owners[id(shape)] for _, shape, _ in crowded}
        if len(pushed) == 1:
            neighbour = pushed.pop()
            self.move(neighbour, direction * shortfall)
            if not self.crowded(neighbour) and not self.crowded(pad):
                return
            self.move(neighbour, -direction * shortfall)
        raise Widen(at, shortfall)

    # line ends of vertical wires, kept over the tracks they join

    def line_ends(self):
        for wire in self.verticals:
            others = [shape for shape in self.metal() if shape.net != wire.shape.net]
            if wire.free_low or wire.free_high:
                trimmed = exceptions.trim_free_ends(self.rules, wire.shape, wire.free_low, wire.free_high, others)
            else:
                trimmed = exceptions.shorten_ends(self.rules, wire.shape, wire.bottom, wire.top, others)
            wire.shape = self.swap(wire.shape, trimmed)

    # poly wires

    def poly_wires(self):
        cell, x_of, gate_half = self.cell, self.x_of, self.gate_half
        for wire in cell.of("POLY"):
            x1, y1, x2, y2 = wire.values
            net = self.nets[wire]
            if x1 == x2:
                ends = []
                for level in (y1, y2):
                    zone = zone_of(level)
                    if zone == "channel":
                        ends.append(self.compacted.real_y("channel", net, x1, level))
                    else:
                        beside = [device for device in cell.devices if device.values[0] == x1 and
                                  device.kind == ("NMOS2" if zone == "nmos" else "PMOS2")]
                        if not beside:
                            raise CompactError(f"{self.where(wire)}: poly ends on no gate")
                        ends.append(self.extent[beside[0]][1] if zone == "nmos" else self.extent[beside[0]][0])
                self.shapes.append(devices.box("GatPoly", x_of(x1) - gate_half, min(ends), x_of(x1) + gate_half, max(ends), net))
            else:
                on_bar = [self.compacted.real_y("channel", net, *contact.values) for contact in cell.of(*POLY_CONTACTS)
                          if contact.values[1] == y1 and min(x1, x2) <= contact.values[0] <= max(x1, x2)]
                y = on_bar[0] if on_bar else self.compacted.real_y("channel", net, x1, y1)
                half = self.cut_half + rule(self.rules, "Cnt.d")
                self.shapes.append(devices.box("GatPoly", x_of(min(x1, x2)) - gate_half, y - half, x_of(max(x1, x2)) + gate_half, y + half, net))

    # cell width from the side clearances, columns centred in it

    def place(self):
        cell = self.cell
        nmos_top = max(self.extent[device][1] for device in cell.of("NMOS2"))
        pmos_bottom = min(self.extent[device][0] for device in cell.of("PMOS2"))
        try:
            setback = grid.side_setback(self.rules, self.library, nmos_top, pmos_bottom)
        except grid.GridError as error:
            raise grid.GridError(f"{cell.name} at deltaW {grid.um(self.compacted.deltaw):+.3f} um: {error}") from error
        half_space = {"Activ": setback, "GatPoly": grid.up(-(-rule(self.rules, "Gat.b") // 2)),
                      "Metal1": grid.up(-(-self.space // 2))}
        left_need = max(half_space[shape.layer] - shape.left for shape in self.shapes if shape.layer in half_space)
        right_need = max(shape.right + half_space[shape.layer] for shape in self.shapes if shape.layer in half_space)
        span = left_need + right_need
        self.width = grid.up(span, nm(self.library.site_width))
        self.shift = left_need + grid.down((self.width - span) // 2)
        self.shapes = [replace(shape, left=shape.left + self.shift, right=shape.right + self.shift) for shape in self.shapes]

    # rails, straps, ties, wells and implant

    def supplies(self):
        for net, edge in (("VSS", 0), ("VDD", self.height)):
            self.shapes.append(devices.rail(self.library, self.width, net))
            moved = [(left + self.shift, right + self.shift, end) for left, right, end in self.rail_columns[net]]
            self.shapes += exceptions.straps(self.rules, moved, edge, net)
            self.shapes += devices.tie_row(self.rules, self.library, self.width, net)
        self.shapes += devices.wells(self.rules, self.library, self.width, self.compacted.deltaw)
        self.shapes.append(devices.box("prBoundary", 0, 0, self.width, self.height))

    # pin labels

    def pins(self, layout):
        for label in self.cell.labels:
            x, level = label.values
            pad = self.pad_at(x, level)
            if pad:
                point = (pad[0] + self.shift, pad[1])
            else:
                point = (self.x_of(x) + self.shift, self.compacted.real_y(zone_of(level), label.name, x, level))
            owners = [shape for shape in layout.metal(label.name)
                      if shape.left <= point[0] <= shape.right and shape.bottom <= point[1] <= shape.top]
            if not owners:
                raise exceptions.LayoutError(f"{self.where(label)}: label {label.name} is on no {label.name} metal")
            layout.labels.append((label.name, point[0], point[1]))

    # antenna areas

    def antenna(self, layout):
        for device in self.cell.devices:
            net = self.compacted.gate_net[device]
            area = self.compacted.widths[device] * rule(self.rules, "Gat.a")
            layout.gate_area[net] = layout.gate_area.get(net, 0) + area
        reach = devices.diffusion_reach(self.rules)
        for contact in self.cell.of(*DIFFUSION, *RAIL_CONTACTS):
            zone = "nmos" if contact.kind.startswith("N") else "pmos"
            x = contact.values[0]
            beside, bottom, top = self.diffusion_at(zone, x)
            gates = {device.values[0] for device in beside}
            left = self.x_of(x - 0.5) + self.gate_half if x - 0.5 in gates else self.x_of(x) - reach
            right = self.x_of(x + 0.5) - self.gate_half if x + 0.5 in gates else self.x_of(x) + reach
            net = self.nets[contact]
            layout.diff_area[net] = layout.diff_area.get(net, 0) + (right - left) * (top - bottom)


def draw(compacted, rules, library):
    drawing = Drawing(compacted, rules, library)
    drawing.fingers()
    drawing.contact_columns()
    drawing.metal_wires()
    drawing.poly_wires()
    drawing.poly_contacts()
    drawing.line_ends()
    drawing.place()
    drawing.supplies()
    exceptions.check_spacing(rules, drawing.shapes, compacted.cell.name)

    layout = Layout(compacted.cell.name, drawing.width, drawing.height, compacted.deltaw,
                    list(compacted.template.ports), drawing.shapes)
    drawing.pins(layout)
    drawing.antenna(layout)
    return layout


def build(compacted, rules, library):
    # each widening clears one crowded pad, so a few passes settle every cell
    for _ in range(8):
        try:
            return draw(compacted, rules, library)
        except Widen as request:
            compacted.widen[request.at] = compacted.widen.get(request.at, 0) + request.amount
    raise exceptions.LayoutError(f"{compacted.cell.source}: poly contacts still crowded after widening the grid by "
                                 + ", ".join(f"{amount} nm before column {at}" for at, amount in sorted(compacted.widen.items())))


def write_gds(layout, path):
    library = gdstk.Library("spx", unit=1e-6, precision=1e-9)
    top = library.new_cell(layout.name)
    ports = set(layout.ports)
    for shape in layout.shapes:
        layer, datatype = LAYERS[shape.layer]
        corners = ((shape.left / 1000, shape.bottom / 1000), (shape.right / 1000, shape.top / 1000))
        top.add(gdstk.rectangle(*corners, layer=layer, datatype=datatype))
        if shape.layer == "Metal1" and shape.net in ports:
            pin, kind = LAYERS["Metal1.pin"]
            top.add(gdstk.rectangle(*corners, layer=pin, datatype=kind))
    for name, x, y in layout.labels:
        top.add(gdstk.Label(name, (x / 1000, y / 1000), layer=LABEL[0], texttype=LABEL[1]))
    for net, y in (("VSS", 0), ("VDD", layout.height)):
        top.add(gdstk.Label(net, (layout.width / 2000, y / 1000), layer=LABEL[0], texttype=LABEL[1]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
