from pathlib import Path

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def number(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def area(value):
    return f"{value / 1e6:.4f}"


def rects(shapes, indent):
    return [f"{indent}RECT {number(s.left)} {number(s.bottom)} {number(s.right)} {number(s.top)} ;" for s in shapes]


def text(layout, site):
    name = layout.name
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(layout.width)} BY {number(layout.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    covered = set()
    for port in layout.ports:
        metal = layout.metal(port)
        if not metal:
            raise ValueError(f"{name}: port {port} has no Metal1")
        covered.update(metal)
        lines.append(f"  PIN {port}")
        if port in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[port]} ;", "    SHAPE ABUTMENT ;"]
        elif port in layout.diff_area:
            lines += ["    DIRECTION OUTPUT ;", "    USE SIGNAL ;",
                      f"    ANTENNADIFFAREA {area(layout.diff_area[port])} LAYER Metal1 ;"]
        else:
            if port not in layout.gate_area:
                raise ValueError(f"{name}: input {port} drives no gate")
            lines += ["    DIRECTION INPUT ;", "    USE SIGNAL ;", "    ANTENNAMODEL OXIDE1 ;",
                      f"    ANTENNAGATEAREA {area(layout.gate_area[port])} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;", *rects(metal, "        "), "    END", f"  END {port}"]

    # metal of inner nets is an obstruction
    hidden = [shape for shape in layout.shapes if shape.layer == "Metal1" and shape not in covered]
    if hidden:
        lines += ["  OBS", "    LAYER Metal1 ;", *rects(hidden, "      "), "  END"]
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(layout, site, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text(layout, site))
