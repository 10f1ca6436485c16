import math
from dataclasses import dataclass, field

GRID = 5
STEP = 10


class GridError(ValueError):
    pass


def nm(value):
    return int(round(value * 1000))


def um(value):
    return round(value / 1000, 3)


def up(value, grid=GRID):
    return -(-value // grid) * grid


def down(value, grid=GRID):
    return (value // grid) * grid


def rule(rules, name):
    return nm(rules.value(name))


# row anchors

@dataclass(frozen=True)
class Anchors:
    nmos_bottom: int
    pmos_top: int
    nmos_terms: dict
    pmos_terms: dict


def anchors(rules, library):
    height = nm(library.site_height)
    tie_half = nm(library.tie_height) // 2
    contact_half = rule(rules, "Cnt.a") // 2
    cap = rule(rules, "Gat.c")

    nmos = {
        "Act.b": tie_half + rule(rules, "Act.b"),
        "pSD.d": nm(library.psd_tie.top) + rule(rules, "pSD.d"),
        "pSD.j": nm(library.psd_tie.top) + rule(rules, "pSD.j"),
        "Gat.c+Gat.d": tie_half + rule(rules, "Gat.d") + cap,
        "Cnt.f": contact_half + rule(rules, "Cnt.f") + cap,
    }
    pmos = {
        "Act.b": height - tie_half - rule(rules, "Act.b"),
        "pSD.c": nm(library.psd.top) - rule(rules, "pSD.c"),
        "pSD.i": nm(library.psd.top) - rule(rules, "pSD.i"),
        "Gat.c+Gat.d": height - tie_half - rule(rules, "Gat.d") - cap,
        "Cnt.f": height - contact_half - rule(rules, "Cnt.f") - cap,
    }
    return Anchors(up(max(nmos.values())), down(min(pmos.values())), nmos, pmos)


# boundary shift

def minimum_width(rules, contacted=True):
    if contacted:
        return rule(rules, "Cnt.a") + 2 * rule(rules, "Cnt.c")
    return rule(rules, "Act.a")


def deltaw_range(rules, nmos_widths, pmos_widths):
    least = minimum_width(rules)
    low = least - min(nmos_widths)
    high = min(pmos_widths) - least
    return up(low, STEP), down(high, STEP)


def check_deltaw(deltaw, rules, nmos_widths, pmos_widths):
    low, high = deltaw_range(rules, nmos_widths, pmos_widths)
    if deltaw % STEP:
        raise GridError(f"deltaW {um(deltaw):+.3f} um is not on the {STEP} nm step")
    if deltaw < low:
        raise GridError(f"deltaW {um(deltaw):+.3f} um is below the NMOS minimum-width limit {um(low):+.3f} um")
    if deltaw > high:
        raise GridError(f"deltaW {um(deltaw):+.3f} um is above the PMOS minimum-width limit {um(high):+.3f} um")


def inner_limits(rules, library):
    """Widest NMOS and PMOS fingers that keep their rules to the inner NWell
    and pSD edges, which move with the boundary shift as the fingers do."""
    frame = anchors(rules, library)
    nwell = nm(library.nwell.bottom)
    psd = nm(library.psd.bottom)
    nmos = min(nwell - rule(rules, "NW.d"), psd - rule(rules, "pSD.d"), psd - rule(rules, "pSD.j")) - frame.nmos_bottom
    pmos = frame.pmos_top - max(nwell + rule(rules, "NW.c"), psd + rule(rules, "pSD.c"), psd + rule(rules, "pSD.i"))
    return nmos, pmos


def strip_width(rules, library):
    return rule(rules, "NW.a") - nm(library.nwell.overhang)


# the kit's DRC deck draws nBuLay under every stretch of NWell that is at
# least 2.99 um across (NWell sized by -1.495 um and back by 0.495 um)
NBULAY_SHRINK = 1495


def well_ceiling(library):
    """Highest inner NWell edge. Any two rows that share a VDD rail then keep
    more than 2.99 um of NWell across it, so the generated nBuLay under them
    stays in one piece. A stretch of exactly 2.99 um would vanish in the
    shrink."""
    return down(nm(library.site_height) - NBULAY_SHRINK - 1)


def well_limit(rules, library, nmos_widths):
    """Highest boundary shift at which the widest NMOS finger keeps NW.d to
    an inner NWell edge at the ceiling."""
    frame = anchors(rules, library)
    return down(well_ceiling(library) - rule(rules, "NW.d") - frame.nmos_bottom - max(nmos_widths), STEP)


def free_window(rules, library, nmos_width, pmos_width):
    frame = anchors(rules, library)
    nmos_top = frame.nmos_bottom + nmos_width
    pmos_bottom = frame.pmos_top - pmos_width
    nwell = nm(library.nwell.bottom)
    psd = nm(library.psd.bottom)
    high = min(nwell - rule(rules, "NW.d"), psd - rule(rules, "pSD.d"), psd - rule(rules, "pSD.j")) - nmos_top
    low = max(nwell + rule(rules, "NW.c"), psd + rule(rules, "pSD.c"), psd + rule(rules, "pSD.i")) - pmos_bottom
    return low, high


def corner_clearance(distance, gap):
    """Horizontal clearance from a strip corner that keeps `distance` to a
    shape whose facing edge lies `gap` away vertically."""
    if gap >= distance:
        return 0
    if gap <= 0:
        return distance
    return up(math.ceil(math.sqrt(distance * distance - gap * gap)))


def side_setback(rules, library, nmos_top, pmos_bottom):
    """Least distance from a cell side to the outer Activ edge. A shift whose
    NMOS row cannot keep NW.d below the well ceiling is refused here."""
    ceiling = well_ceiling(library)
    if nmos_top + rule(rules, "NW.d") > ceiling:
        raise GridError(f"NMOS Activ up to {um(nmos_top)} um needs the inner NWell edge at "
                        f"{um(nmos_top + rule(rules, 'NW.d'))} um for NW.d, above the {um(ceiling)} um that keeps "
                        f"the nBuLay under two rows sharing VDD in one piece (NBL.b)")

    strip = strip_width(rules, library)
    nwell = nm(library.nwell.bottom)
    psd = nm(library.psd.bottom)
    gate_inset = rule(rules, "Cnt.a") + rule(rules, "Cnt.c") + rule(rules, "Cnt.f")
    needs = [up(-(-rule(rules, "Act.b") // 2))]
    for name, gap, inset in (
        ("NW.d", nwell - nmos_top, 0),
        ("pSD.d", psd - nmos_top, 0),
        ("pSD.j", psd - nmos_top, gate_inset),
        ("NW.c", pmos_bottom - nwell, 0),
        ("pSD.c", pmos_bottom - psd, 0),
        ("pSD.i", pmos_bottom - psd, gate_inset),
    ):
        clearance = corner_clearance(rule(rules, name), gap)
        if clearance:
            needs.append(strip + clearance - inset)
    return max(needs)


# real grids

def contact_pitch(rules):
    return rule(rules, "Cnt.a") + 2 * rule(rules, "Cnt.f") + rule(rules, "Gat.a")


def track_pitch(rules):
    return max(rule(rules, "Cnt.a") + rule(rules, "Cnt.b"), rule(rules, "M1.a") + rule(rules, "M1.b"))


def spread(low, high, pitch):
    if high < low:
        return []
    count = (high - low) // pitch + 1
    if count == 1:
        return [down((low + high) // 2)]
    step = down((high - low) // (count - 1))
    return [low + index * step for index in range(count - 1)] + [high]


@dataclass
class Row:
    name: str
    bottom: int
    top: int
    y00: int
    ytop: int
    tracks: list = field(default_factory=list)


def finger_width(kind, width, deltaw):
    """Drawn finger width: the boundary shift widens the NMOS and narrows the PMOS."""
    return width + deltaw if kind == "NMOS2" else width - deltaw


def device_rows(rules, library, nmos_width, pmos_width, deltaw, nmos_widest=None, pmos_widest=None):
    """The NMOS row, the middle channel and the PMOS row at one boundary shift.
    Contact tracks are set by the narrowest finger of a row, so that every
    track has diffusion, and the channel by the widest."""
    frame = anchors(rules, library)
    height = nm(library.site_height)
    rail_half = nm(library.rail_width) // 2
    contact_half = rule(rules, "Cnt.a") // 2
    enclosure = rule(rules, "Cnt.c")
    space = rule(rules, "M1.b")
    pitch = track_pitch(rules)

    nmos_bottom = frame.nmos_bottom
    nmos_top = nmos_bottom + finger_width("NMOS2", nmos_width, deltaw)
    pmos_top = frame.pmos_top
    pmos_bottom = pmos_top - finger_width("PMOS2", pmos_width, deltaw)
    channel_low = nmos_bottom + finger_width("NMOS2", nmos_widest or nmos_width, deltaw)
    channel_high = pmos_top - finger_width("PMOS2", pmos_widest or pmos_width, deltaw)

    low = up(max(nmos_bottom + enclosure + contact_half, rail_half + space + contact_half))
    high = down(nmos_top - enclosure - contact_half)
    nmos = Row("nmos", nmos_bottom, nmos_top, low, high, spread(low, high, pitch))

    low = up(pmos_bottom + enclosure + contact_half)
    high = down(min(pmos_top - enclosure - contact_half, height - rail_half - space - contact_half))
    pmos = Row("pmos", pmos_bottom, pmos_top, low, high, spread(low, high, pitch))

    if len(nmos.tracks) < 1 or len(pmos.tracks) < 1:
        raise GridError(f"deltaW {um(deltaw):+.3f} um leaves no contact track in a device row")

    # the pad of a poly contact is the tallest thing in the channel
    pad = pad_size(rules)[1]
    gap = rule(rules, "Cnt.e") + contact_half
    low = up(max(nmos.tracks[-1] + contact_half + space + pad // 2, channel_low + gap))
    high = down(min(pmos.tracks[0] - contact_half - space - pad // 2, channel_high - gap))
    channel = Row("channel", channel_low, channel_high, low, high, spread(low, high, pad + space))
    if not channel.tracks:
        raise GridError(f"deltaW {um(deltaw):+.3f} um leaves no track in the middle channel")
    return nmos, channel, pmos


def pad_size(rules):
    """Metal1 pad of a poly contact: endcaps left and right, tall enough for M1.d."""
    width = rule(rules, "Cnt.a") + 2 * rule(rules, "M1.c1")
    area = rules.value("M1.d") * 1e6
    height = max(rule(rules, "Cnt.a"), up(math.ceil(area / width)))
    return width, height
