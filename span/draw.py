from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

from . import devices, exceptions, grid
from .compact import DIFFUSION, NMOS_LEVELS, PMOS_LEVELS, POLY_CONTACTS, RAIL_CONTACTS, CompactError, zone_of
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
    return {"PLCONTV_OFFSETL": -1, "PLCONTV_OFFSETR": 1}.get(contact.kind, 0)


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
        self.pads = {}
        self.shift = 0
        self.width = 0

    def where(self, record):
        return f"{self.cell.source}:{record.line}"

    def metal(self):
        return [shape for shape in self.shapes if shape.layer == "Metal1"]

    def diffusion_at(self, zone, x):
        """Fingers beside a metal column and the Activ height they give it."""
        kind = "NMOS2" if zone == "nmos" else "PMOS2"
        beside = [device for device in self.cell.devices if device.kind == kind and abs(device.values[0] - x) == 0.5]
        if not beside:
            return [], 0, 0
        return beside, min(self.extent[device][0] for device in beside), max(self.extent[device][1] for device in beside)

    # transistor fingers

    def fingers(self):
        for device in self.cell.devices:
            x, _ = device.values
            width = self.compacted.widths[device]
            if device.kind == "NMOS2":
                bottom, top = self.frame.nmos_bottom, self.frame.nmos_bottom + width
            else:
                bottom, top = self.frame.pmos_top - width, self.frame.pmos_top
            self.extent[device] = (bottom, top)
            self.shapes += devices.finger(self.rules, self.x_of(x), self.x_of(x - 0.5), self.x_of(x + 0.5), bottom, top)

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
            if zone == "nmos":
                low = max(low, self.rail_half + self.space + self.cut_half)
            else:
                high = min(high, self.height - self.rail_half - self.space - self.cut_half)

            railed = contact.kind in RAIL_CONTACTS
            if railed:
                level = NMOS_LEVELS[0] if zone == "nmos" else PMOS_LEVELS[1]
            attach = self.compacted.real_y(zone, net, x, level)
            reach = 2 * self.cut_half + self.space
            bands = [(y - reach, y + reach) for item_zone, segment, y in self.compacted.placed
                     if item_zone == zone and segment.net != net and near(segment.left, segment.right, x, x)]
            low_free, high_free = free_interval(low, high, attach, bands, where)
            if railed and (low_free > grid.up(low) if zone == "nmos" else high_free < grid.down(high)):
                raise exceptions.LayoutError(f"{where}: other metal lies between the contact and its rail")
            cuts = grid.spread(low_free, high_free, rule(rules, "Cnt.a") + rule(rules, "Cnt.b"))
            if not cuts:
                raise exceptions.LayoutError(f"{where}: no room for a contact")
            self.shapes += devices.contact_column(rules, self.x_of(x), cuts, net, attach - self.cut_half, attach + self.cut_half)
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
                                x_of(segment.right) + metal_half, y + cut_half, segment.net)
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
            shape = devices.box("Metal1", x_of(x1) - metal_half, bottom - cut_half, x_of(x1) + metal_half, top + cut_half, net)
            self.verticals.append((shape, bottom, top))
            self.shapes.append(shape)

    # poly contacts, moved off grid where flagged

    def poly_contacts(self):
        pad_width, pad_height = self.pad
        for contact in self.cell.of(*POLY_CONTACTS):
            x, level = contact.values
            net = self.nets[contact]
            direction = offset_of(contact)
            y = self.compacted.real_y("channel", net, x + direction * 0.5, level)
            centre = self.x_of(x)
            if direction:
                try:
                    centre = exceptions.offset_pad(self.rules, self.x_of(x), direction, pad_width,
                                                   y - pad_height // 2, y + pad_height // 2, self.metal(), net)
                except exceptions.LayoutError as error:
                    raise exceptions.LayoutError(f"{self.where(contact)}: {error}") from error
            self.pads[(x, level)] = (centre, y)
            self.shapes += devices.poly_contact(self.rules, centre, y, self.x_of(x), net, self.pad)

        # horizontal wires reach a pad that left its column
        for segment, shape in self.horizontals:
            for x in (segment.left, segment.right):
                if (x, segment.level) in self.pads:
                    centre = self.pads[(x, segment.level)][0]
                    grown = devices.box("Metal1", min(shape.left, centre - pad_width // 2), shape.bottom,
                                        max(shape.right, centre + pad_width // 2), shape.top, shape.net)
                    self.shapes[self.shapes.index(shape)] = grown
                    shape = grown

    # line ends of vertical wires, kept over the tracks they join

    def line_ends(self):
        for wire, bottom, top in self.verticals:
            others = [shape for shape in self.metal() if shape.net != wire.net]
            self.shapes[self.shapes.index(wire)] = exceptions.shorten_ends(self.rules, wire, bottom, top, others)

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
                        ends.append(self.pads.get((x1, level), (None, self.compacted.real_y("channel", net, x1, level)))[1])
                    else:
                        beside = [device for device in cell.devices if device.values[0] == x1 and
                                  device.kind == ("NMOS2" if zone == "nmos" else "PMOS2")]
                        if not beside:
                            raise CompactError(f"{self.where(wire)}: poly ends on no gate")
                        ends.append(self.extent[beside[0]][1] if zone == "nmos" else self.extent[beside[0]][0])
                self.shapes.append(devices.box("GatPoly", x_of(x1) - gate_half, min(ends), x_of(x1) + gate_half, max(ends)))
            else:
                on_bar = [self.pads[key][1] for key in self.pads if key[1] == y1 and min(x1, x2) <= key[0] <= max(x1, x2)]
                y = on_bar[0] if on_bar else self.compacted.real_y("channel", net, x1, y1)
                half = self.cut_half + rule(self.rules, "Cnt.d")
                self.shapes.append(devices.box("GatPoly", x_of(min(x1, x2)) - gate_half, y - half, x_of(max(x1, x2)) + gate_half, y + half))

    # cell width from the side clearances, columns centred in it

    def place(self):
        cell = self.cell
        nmos_top = max(self.extent[device][1] for device in cell.of("NMOS2"))
        pmos_bottom = min(self.extent[device][0] for device in cell.of("PMOS2"))
        setback = grid.side_setback(self.rules, self.library, nmos_top, pmos_bottom)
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
            if (x, level) in self.pads:
                point = (self.pads[(x, level)][0] + self.shift, self.pads[(x, level)][1])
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


def build(compacted, rules, library):
    drawing = Drawing(compacted, rules, library)
    drawing.fingers()
    drawing.contact_columns()
    drawing.metal_wires()
    drawing.poly_contacts()
    drawing.line_ends()
    drawing.poly_wires()
    drawing.place()
    drawing.supplies()
    exceptions.check_spacing(rules, drawing.shapes, compacted.cell.name)

    layout = Layout(compacted.cell.name, drawing.width, drawing.height, compacted.deltaw,
                    list(compacted.template.ports), drawing.shapes)
    drawing.pins(layout)
    drawing.antenna(layout)
    return layout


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
