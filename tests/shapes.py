"""Shape listing of a GDS cell, for comparing two builds of the generator.

    python tests/shapes.py GDS > LISTING
"""
import sys

import gdstk


def listing(path):
    cell = gdstk.read_gds(str(path)).top_level()[0]
    lines = []
    for polygon in cell.polygons:
        points = " ".join(f"{x:.3f},{y:.3f}" for x, y in polygon.points)
        lines.append(f"{polygon.layer}/{polygon.datatype} {points}")
    for label in cell.labels:
        x, y = label.origin
        lines.append(f"{label.layer}/{label.texttype} label {label.text} {x:.3f},{y:.3f}")
    return [f"cell {cell.name}"] + sorted(lines)


def parse(lines):
    """Polygons by layer, labels and the cell name of a listing."""
    name = None
    polygons = {}
    labels = set()
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if fields[0] == "cell":
            name = fields[1]
            continue
        layer = tuple(int(part) for part in fields[0].split("/"))
        if fields[1] == "label":
            labels.add((layer, fields[2], fields[3]))
            continue
        points = [tuple(float(value) for value in point.split(",")) for point in fields[1:]]
        polygons.setdefault(layer, []).append(gdstk.Polygon(points))
    if name is None:
        raise ValueError("listing has no cell line")
    return name, polygons, labels


def differences(expected, actual):
    """Layers on which two listings do not cover the same area, and label changes."""
    name, first, first_labels = parse(expected)
    other, second, second_labels = parse(actual)
    found = []
    if name != other:
        found.append(f"cell {name} became {other}")
    for layer in sorted(set(first) | set(second)):
        extra = gdstk.boolean(first.get(layer, []), second.get(layer, []), "xor", precision=1e-4)
        if any(abs(polygon.area()) > 1e-6 for polygon in extra):
            found.append(f"layer {layer[0]}/{layer[1]} differs")
    if first_labels != second_labels:
        found.append(f"labels {sorted(first_labels ^ second_labels)} differ")
    return found


if __name__ == "__main__":
    print("\n".join(listing(sys.argv[1])))
