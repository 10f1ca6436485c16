from dataclasses import dataclass, field

from .grid import nm, rule, strip_width, well_ceiling


@dataclass(frozen=True)
class Shape:
    layer: str
    left: int
    bottom: int
    right: int
    top: int
    net: str | None = None
    origin: str | None = field(default=None, compare=False)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom


def box(layer, left, bottom, right, top, net=None, origin=None):
    return Shape(layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top), net, origin)


def diffusion_reach(rules):
    """Activ beyond a contact column's centre."""
    return rule(rules, "Cnt.a") // 2 + rule(rules, "Cnt.c")


def column_half(rules):
    """Half width of the Metal1 over a contact column; the sides act as endcaps."""
    return rule(rules, "Cnt.a") // 2 + rule(rules, "M1.c1")


# transistor finger

def finger(rules, gate_x, left_x, right_x, bottom, top, net=None):
    reach = diffusion_reach(rules)
    half = rule(rules, "Gat.a") // 2
    cap = rule(rules, "Gat.c")
    return [
        box("Activ", left_x - reach, bottom, right_x + reach, top),
        box("GatPoly", gate_x - half, bottom - cap, gate_x + half, top + cap, net),
    ]


# diffusion contact column

def contact_column(rules, x, cuts, net, low=None, high=None):
    half = rule(rules, "Cnt.a") // 2
    metal = column_half(rules)
    shapes = [box("Cont", x - half, y - half, x + half, y + half, net) for y in cuts]
    low = min(cuts) - half if low is None else min(low, min(cuts) - half)
    high = max(cuts) + half if high is None else max(high, max(cuts) + half)
    shapes.append(box("Metal1", x - metal, low, x + metal, high, net))
    return shapes


# poly contact

def poly_contact(rules, x, y, gate_x, net, pad):
    half = rule(rules, "Cnt.a") // 2
    poly = half + rule(rules, "Cnt.d")
    gate = rule(rules, "Gat.a") // 2
    width, height = pad
    return [
        box("Cont", x - half, y - half, x + half, y + half, net),
        box("GatPoly", min(x - poly, gate_x - gate), y - poly, max(x + poly, gate_x + gate), y + poly, net),
        box("Metal1", x - width // 2, y - height // 2, x + width // 2, y + height // 2, net),
    ]


# rails, straps and ties

def rail(library, width, net):
    half = nm(library.rail_width) // 2
    y = 0 if net == "VSS" else nm(library.site_height)
    return box("Metal1", 0, y - half, width, y + half, net)


def strap(rules, x, start, end, net):
    metal = column_half(rules)
    return box("Metal1", x - metal, start, x + metal, end, net)


def tie_row(rules, library, width, net):
    y = 0 if net == "VSS" else nm(library.site_height)
    half = nm(library.tie_height) // 2
    cut = rule(rules, "Cnt.a") // 2
    pitch = nm(library.tie_pitch)
    shapes = [box("Activ", 0, y - half, width, y + half)]
    x = nm(library.tie_offset)
    while x + cut <= width:
        shapes.append(box("Cont", x - cut, y - cut, x + cut, y + cut))
        x += pitch
    if net == "VSS":
        band = library.psd_tie
        overhang = nm(band.overhang)
        shapes.append(box("pSD", -overhang, nm(band.bottom), width + overhang, nm(band.top)))
    return shapes


# wells and implant

def wells(rules, library, width, deltaw):
    """NWell and pSD over the PMOS region. Each side keeps the kit's edge over
    a strip; between the strips the inner edge follows the boundary shift.
    The NWell edge stops at the well ceiling, so that rows sharing a VDD
    rail never split the nBuLay that the kit's deck generates from NWell."""
    strip = strip_width(rules, library)
    ceiling = well_ceiling(library)
    shapes = []
    for layer, band in (("NWell", library.nwell), ("pSD", library.psd)):
        overhang = nm(band.overhang)
        bottom = nm(band.bottom)
        top = nm(band.top)
        inner = min(bottom + deltaw, ceiling) if layer == "NWell" else bottom + deltaw
        shapes.append(box(layer, -overhang, bottom, strip, top))
        shapes.append(box(layer, width - strip, bottom, width + overhang, top))
        shapes.append(box(layer, strip, inner, width - strip, top))
    return shapes
