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


def build(compacted, rules, library):
    cell = compacted.cell
    nets = compacted.nets
    x_of = compacted.real_x
    frame = grid.anchors(rules, library)
    height = nm(library.site_height)
    rail_half = nm(library.rail_width) // 2
    cut_half = rule(rules, "Cnt.a") // 2
    metal_half = devices.column_half(rules)
    gate_half = rule(rules, "Gat.a") // 2
    space = rule(rules, "M1.b")
    pad_width, pad_height = grid.pad_size(rules)
    shapes = []

    # transistor fingers
    extent = {}
    for device in cell.devices:
        x, _ = device.values
        width = compacted.widths[device]
        if device.kind == "NMOS2":
            bottom, top = frame.nmos_bottom, frame.nmos_bottom + width
        else:
            bottom, top = frame.pmos_top - width, frame.pmos_top
        extent[device] = (bottom, top)
        shapes += devices.finger(rules, x_of(x), x_of(x - 0.5), x_of(x + 0.5), bottom, top)

    def diffusion_at(zone, x):
        """Fingers beside a metal column and the Activ height they give it."""
        kind = "NMOS2" if zone == "nmos" else "PMOS2"
        beside = [device for device in cell.devices if device.kind == kind and abs(device.values[0] - x) == 0.5]
        if not beside:
            return [], 0, 0
        return beside, min(extent[device][0] for device in beside), max(extent[device][1] for device in beside)

    # diffusion contact columns
    rail_columns = {"VSS": [], "VDD": []}
    for contact in cell.of(*DIFFUSION, *RAIL_CONTACTS):
        zone = "nmos" if contact.kind.startswith("N") else "pmos"
        x, level = contact.values
        net = nets[contact]
        where = f"{cell.source}:{contact.line}"
        beside, bottom, top = diffusion_at(zone, x)
        if not beside:
            raise exceptions.LayoutError(f"{where}: contact touches no {zone.upper()} finger")
        low = bottom + rule(rules, "Cnt.c") + cut_half
        high = top - rule(rules, "Cnt.c") - cut_half
        if zone == "nmos":
            low = max(low, rail_half + space + cut_half)
        else:
            high = min(high, height - rail_half - space - cut_half)

        railed = contact.kind in RAIL_CONTACTS
        if railed:
            level = NMOS_LEVELS[0] if zone == "nmos" else PMOS_LEVELS[1]
        attach = compacted.real_y(zone, net, x, level)
        reach = 2 * cut_half + space
        bands = [(y - reach, y + reach) for item_zone, segment, y in compacted.placed
                 if item_zone == zone and segment.net != net and near(segment.left, segment.right, x, x)]
        low_free, high_free = free_interval(low, high, attach, bands, where)
        if railed and (low_free > grid.up(low) if zone == "nmos" else high_free < grid.down(high)):
            raise exceptions.LayoutError(f"{where}: other metal lies between the contact and its rail")
        cuts = grid.spread(low_free, high_free, rule(rules, "Cnt.a") + rule(rules, "Cnt.b"))
        if not cuts:
            raise exceptions.LayoutError(f"{where}: no room for a contact")
        shapes += devices.contact_column(rules, x_of(x), cuts, net, attach - cut_half, attach + cut_half)
        if railed:
            near_end = min(cuts) - cut_half if zone == "nmos" else max(cuts) + cut_half
            rail_columns[net].append((x_of(x) - metal_half, x_of(x) + metal_half, near_end))

    # horizontal and vertical Metal1
    horizontals = []
    for item_zone, segment, y in compacted.placed:
        if segment.left == segment.right:
            continue
        shape = devices.box("Metal1", x_of(segment.left) - metal_half, y - cut_half,
                            x_of(segment.right) + metal_half, y + cut_half, segment.net)
        horizontals.append((segment, shape))
        shapes.append(shape)

    verticals = []
    for wire in cell.of("M1", "PIN1"):
        if wire.name is not None:
            continue
        x1, y1, x2, y2 = wire.values
        if x1 != x2:
            continue
        net = nets[wire]
        low, high = sorted((y1, y2))
        bottom = compacted.real_y(zone_of(low), net, x1, low)
        top = compacted.real_y(zone_of(high), net, x1, high)
        wire = devices.box("Metal1", x_of(x1) - metal_half, bottom - cut_half, x_of(x1) + metal_half, top + cut_half, net)
        verticals.append((wire, bottom, top))
        shapes.append(wire)

    # poly contacts, moved off grid where flagged
    pads = {}
    for contact in cell.of(*POLY_CONTACTS):
        x, level = contact.values
        net = nets[contact]
        direction = offset_of(contact)
        y = compacted.real_y("channel", net, x + direction * 0.5, level)
        metal = [shape for shape in shapes if shape.layer == "Metal1"]
        try:
            centre = exceptions.offset_pad(rules, x_of(x), direction, pad_width, y - pad_height // 2, y + pad_height // 2, metal, net) if direction else x_of(x)
        except exceptions.LayoutError as error:
            raise exceptions.LayoutError(f"{cell.source}:{contact.line}: {error}") from error
        pads[(x, level)] = (centre, y)
        shapes += devices.poly_contact(rules, centre, y, x_of(x), net, (pad_width, pad_height))

    for segment, shape in horizontals:
        for x in (segment.left, segment.right):
            if (x, segment.level) in pads:
                centre = pads[(x, segment.level)][0]
                grown = devices.box("Metal1", min(shape.left, centre - pad_width // 2), shape.bottom,
                                    max(shape.right, centre + pad_width // 2), shape.top, shape.net)
                shapes[shapes.index(shape)] = grown
                shape = grown

    # line ends of vertical wires, kept over the tracks they join
    for wire, bottom, top in verticals:
        others = [shape for shape in shapes if shape.layer == "Metal1" and shape.net != wire.net]
        shapes[shapes.index(wire)] = exceptions.shorten_ends(rules, wire, bottom, top, others)

    # poly wires
    for wire in cell.of("POLY"):
        x1, y1, x2, y2 = wire.values
        net = nets[wire]
        if x1 == x2:
            ends = []
            for level in (y1, y2):
                zone = zone_of(level)
                if zone == "channel":
                    ends.append(pads.get((x1, level), (None, compacted.real_y("channel", net, x1, level)))[1])
                else:
                    beside = [device for device in cell.devices if device.values[0] == x1 and
                              device.kind == ("NMOS2" if zone == "nmos" else "PMOS2")]
                    if not beside:
                        raise CompactError(f"{cell.source}:{wire.line}: poly ends on no gate")
                    ends.append(extent[beside[0]][1] if zone == "nmos" else extent[beside[0]][0])
            shapes.append(devices.box("GatPoly", x_of(x1) - gate_half, min(ends), x_of(x1) + gate_half, max(ends)))
        else:
            on_bar = [pads[key][1] for key in pads if key[1] == y1 and min(x1, x2) <= key[0] <= max(x1, x2)]
            y = on_bar[0] if on_bar else compacted.real_y("channel", net, x1, y1)
            half = cut_half + rule(rules, "Cnt.d")
            shapes.append(devices.box("GatPoly", x_of(min(x1, x2)) - gate_half, y - half, x_of(max(x1, x2)) + gate_half, y + half))

    # cell width from the side clearances
    nmos_top = max(extent[device][1] for device in cell.of("NMOS2"))
    pmos_bottom = min(extent[device][0] for device in cell.of("PMOS2"))
    setback = grid.side_setback(rules, library, nmos_top, pmos_bottom)
    half_space = {"Activ": setback, "GatPoly": grid.up(-(-rule(rules, "Gat.b") // 2)),
                  "Metal1": grid.up(-(-space // 2))}
    left_need = max(half_space[layer] - shape.left for shape in shapes for layer in half_space if shape.layer == layer)
    right_need = max(shape.right + half_space[layer] for shape in shapes for layer in half_space if shape.layer == layer)
    site = nm(library.site_width)
    span = left_need + right_need
    width = grid.up(span, site)
    shift = left_need + grid.down((width - span) // 2)
    shapes = [replace(shape, left=shape.left + shift, right=shape.right + shift) for shape in shapes]

    # rails, straps, ties, wells
    for net, edge in (("VSS", 0), ("VDD", height)):
        shapes.append(devices.rail(library, width, net))
        moved = [(left + shift, right + shift, end) for left, right, end in rail_columns[net]]
        shapes += exceptions.straps(rules, moved, edge, net)
        shapes += devices.tie_row(rules, library, width, net)
    shapes += devices.wells(rules, library, width, compacted.deltaw)
    shapes.append(devices.box("prBoundary", 0, 0, width, height))

    exceptions.check_spacing(rules, shapes, cell.name)

    layout = Layout(cell.name, width, height, compacted.deltaw, list(compacted.template.ports), shapes)

    # pin labels
    for label in cell.labels:
        x, level = label.values
        if (x, level) in pads:
            point = (pads[(x, level)][0] + shift, pads[(x, level)][1])
        else:
            point = (x_of(x) + shift, compacted.real_y(zone_of(level), label.name, x, level))
        owners = [shape for shape in layout.metal(label.name)
                  if shape.left <= point[0] <= shape.right and shape.bottom <= point[1] <= shape.top]
        if not owners:
            raise exceptions.LayoutError(f"{cell.source}:{label.line}: label {label.name} is on no {label.name} metal")
        layout.labels.append((label.name, point[0], point[1]))

    # antenna areas
    for device in cell.devices:
        net = compacted.gate_net[device]
        area = compacted.widths[device] * rule(rules, "Gat.a")
        layout.gate_area[net] = layout.gate_area.get(net, 0) + area
    reach = devices.diffusion_reach(rules)
    for contact in cell.of(*DIFFUSION, *RAIL_CONTACTS):
        zone = "nmos" if contact.kind.startswith("N") else "pmos"
        x = contact.values[0]
        beside, bottom, top = diffusion_at(zone, x)
        gates = {device.values[0] for device in beside}
        left = x_of(x - 0.5) + gate_half if x - 0.5 in gates else x_of(x) - reach
        right = x_of(x + 0.5) - gate_half if x + 0.5 in gates else x_of(x) + reach
        net = nets[contact]
        layout.diff_area[net] = layout.diff_area.get(net, 0) + (right - left) * (top - bottom)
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
