import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk

NWELL = (31, 0)
PSD = (14, 0)
PR_BOUNDARY = (189, 4)
GRID = 0.005


class LibraryError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    bottom: float
    top: float
    overhang: float


@dataclass(frozen=True)
class Library:
    name: str
    kit: str
    reference_cell: str
    site_name: str
    site_width: float
    site_height: float
    rail_layer: str
    rail_width: float
    tie_height: float
    tie_pitch: float
    tie_offset: float
    nwell: Band
    psd: Band
    psd_tie: Band


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def boxes(cell, layer, label):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (left, bottom), (right, top) = polygon.bounding_box()
        if abs(polygon.area() - (right - left) * (top - bottom)) > 1e-9:
            raise LibraryError(f"{cell.name}: {label} shape is not a rectangle")
        found.append((left, bottom, right, top))
    return found


def band(box, boundary, label):
    left, bottom, right, top = box
    overhang_left = snap(boundary[0] - left)
    overhang_right = snap(right - boundary[2])
    if overhang_left != overhang_right:
        raise LibraryError(
            f"{label} overhangs the left side by {overhang_left} um "
            f"but the right side by {overhang_right} um"
        )
    return Band(snap(bottom), snap(top), overhang_left)


def measure(gds_path, cell):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LibraryError(f"kit GDS not found: {gds_path}")
    try:
        gds = gdstk.read_gds(str(gds_path))
    except OSError as error:
        raise LibraryError(f"cannot read {gds_path}: {error}") from error

    cells = {item.name: item for item in gds.cells}
    if cell not in cells:
        raise LibraryError(f"cell {cell} not found in {gds_path}")
    reference = cells[cell]

    outline = boxes(reference, PR_BOUNDARY, "prBoundary")
    if len(outline) != 1:
        raise LibraryError(f"{cell}: expected one prBoundary box, found {len(outline)}")
    nwell = boxes(reference, NWELL, "NWell")
    if len(nwell) != 1:
        raise LibraryError(f"{cell}: expected one NWell box, found {len(nwell)}")
    psd = boxes(reference, PSD, "pSD")
    if len(psd) != 2:
        raise LibraryError(f"{cell}: expected two pSD boxes, found {len(psd)}")

    # the tie box straddles the VSS rail at y = 0
    ties = [box for box in psd if box[1] < 0 < box[3]]
    if len(ties) != 1:
        raise LibraryError(f"{cell}: expected one pSD box across y = 0, found {len(ties)}")
    tie = ties[0]
    region = psd[1] if psd[0] is tie else psd[0]

    return {
        "nwell": band(nwell[0], outline[0], "NWell"),
        "psd": band(region, outline[0], "pSD"),
        "psd_tie": band(tie, outline[0], "pSD tie"),
    }


def lookup(table, key, source):
    value = table
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise LibraryError(f"{source}: missing key {key}")
        value = value[part]
    return value


def text(table, key, source):
    value = lookup(table, key, source)
    if not isinstance(value, str) or not value:
        raise LibraryError(f"{source}: {key} must be a non-empty string")
    return value


def number(table, key, source):
    value = lookup(table, key, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise LibraryError(f"{source}: {key} must be a positive number")
    return float(value)


def load(path="tech/library.toml", pdk_root=None):
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"library file not found: {path}")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: {error}") from error

    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LibraryError("PDK_ROOT is not set")
    kit = text(table, "kit", path)
    kit_root = Path(pdk_root) / kit
    if not kit_root.is_dir():
        raise LibraryError(f"kit {kit} not found under {pdk_root}")

    reference_cell = text(table, "reference_cell", path)
    sides = measure(kit_root / text(table, "gds", path), reference_cell)

    return Library(
        name=text(table, "name", path),
        kit=kit,
        reference_cell=reference_cell,
        site_name=text(table, "site.name", path),
        site_width=number(table, "site.width", path),
        site_height=number(table, "site.height", path),
        rail_layer=text(table, "rails.layer", path),
        rail_width=number(table, "rails.width", path),
        tie_height=number(table, "ties.height", path),
        tie_pitch=number(table, "ties.pitch", path),
        tie_offset=number(table, "ties.offset", path),
        **sides,
    )
