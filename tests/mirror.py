"""Symbolic source mirrored about a vertical axis, with the left and right
flags exchanged.

    python tests/mirror.py SOURCE NAME AXIS > MIRRORED
"""
import sys

SWAPPED = {"L": "R", "R": "L"}
FLAGGED = ("PLCONTV_OFFSET", "NDCONT_MIPOWER", "PDCONT_MIPOWER")


def mirror(text, name, axis):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        kind = fields[0]
        if kind == "@TEMPLATE":
            lines.append(f"@TEMPLATE {name}")
            continue
        if kind.startswith(FLAGGED):
            kind = kind[:-1] + SWAPPED[kind[-1]]
        values = fields[1:]
        flip = lambda value: f"{2 * axis - float(value):.3f}"
        if kind in ("M1", "POLY", "PIN1", "BOUNDARY") and len(values) == 4:
            x1, y1, x2, y2 = values
            if kind == "BOUNDARY":
                x1, x2 = x2, x1
            values = [flip(x1), y1, flip(x2), y2]
        elif values:
            values = [flip(values[0])] + values[1:]
        lines.append(" ".join([kind] + values))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    source, name, axis = sys.argv[1:]
    with open(source) as file:
        sys.stdout.write(mirror(file.read(), name, float(axis)))
