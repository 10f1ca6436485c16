import gdstk
import pytest

from conftest import ROOT
from span import compact
from span.generate import generate

CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"


def polygons(path, layer):
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return cell.get_polygons(layer=layer, datatype=0)


def gates(path):
    """Left edge and height of the Activ under each gate, NMOS and PMOS apart."""
    found = {"nmos": [], "pmos": []}
    for gate in gdstk.boolean(polygons(path, 1), polygons(path, 5), "and"):
        (left, bottom), (right, top) = gate.bounding_box()
        if right - left < 0.2:
            found["nmos" if top < 1.89 else "pmos"].append((round(left, 3), round(top - bottom, 3)))
    return {kind: sorted(values) for kind, values in found.items()}


def cuts(path):
    """Diffusion and tie contacts: the cuts that do not lie on GatPoly."""
    diffusion = gdstk.boolean(polygons(path, 6), polygons(path, 5), "not")
    return sorted(tuple(round(value, 3) for value in polygon.bounding_box()[0]) for polygon in diffusion)


@pytest.mark.parametrize("name, kind, width", [("inv4_wide_pmos", "pmos", 1.23), ("inv4_wide_nmos", "nmos", 0.84)])
def test_one_wider_finger(rule_table, lib, tmp_path, name, kind, width):
    generate("spx_inv_4", 0, rule_table, lib, tmp_path / "plain", CELLS)
    generate(name, 0, rule_table, lib, tmp_path / "wide", CASES)
    plain = tmp_path / "plain" / "gds" / "spx_inv_4.gds"
    wide = tmp_path / "wide" / "gds" / f"{name}.gds"

    before, after = gates(plain), gates(wide)
    assert [left for left, _ in after[kind]] == [left for left, _ in before[kind]]
    assert [height for _, height in after[kind]] == [before[kind][0][1], width, before[kind][2][1], before[kind][3][1]]
    other = "nmos" if kind == "pmos" else "pmos"
    assert after[other] == before[other]

    # the diffusion cuts stay where the narrower fingers put them
    assert cuts(wide) == cuts(plain)

    # the wider part of the Activ stops Gat.d (0.07 um) short of each neighbour's gate
    extra = gdstk.boolean(polygons(wide, 1), polygons(plain, 1), "not")
    assert len(extra) == 1
    (left, _), (right, _) = extra[0].bounding_box()
    gate_left = after[kind][1][0]
    assert round(left, 3) == round(gate_left - 0.51 + 0.13 + 0.07, 3)
    assert round(right, 3) == round(gate_left + 0.51 - 0.07, 3)


def test_width_off_the_grid_is_refused(rule_table, lib, tmp_path):
    (tmp_path / "odd.sym").write_text((CASES / "inv4_wide_pmos.sym").read_text().replace("inv4_wide_pmos", "odd"))
    (tmp_path / "odd.sp").write_text((CASES / "inv4_wide_pmos.sp").read_text()
                                     .replace("inv4_wide_pmos", "odd").replace("wp02=1.23", "wp02=1.232"))
    with pytest.raises(compact.CompactError, match=r"odd.sp:3: wp02 = 1.232 um is off the 5 nm grid"):
        generate("odd", 0, rule_table, lib, tmp_path, tmp_path)


@pytest.mark.parametrize("edit, message", [
    (("wp02=1.23", "wp02=1.25"), r"odd.sp:3: wp02 is 1.25 um at deltaW \+0.000 um, wider than the 1.24 um"),
    (("wn02=0.74", "wn02=0.97"), r"odd.sp:2: wn02 is 0.97 um at deltaW \+0.000 um, wider than the 0.96 um"),
])
def test_finger_past_the_inner_edges_is_refused(rule_table, lib, tmp_path, edit, message):
    (tmp_path / "odd.sym").write_text((CASES / "inv4_wide_pmos.sym").read_text().replace("inv4_wide_pmos", "odd"))
    (tmp_path / "odd.sp").write_text((CASES / "inv4_wide_pmos.sp").read_text().replace("inv4_wide_pmos", "odd").replace(*edit))
    with pytest.raises(compact.CompactError, match=message):
        generate("odd", 0, rule_table, lib, tmp_path, tmp_path)
    # the widest legal finger still builds
    legal = edit[1][:5] + ("1.24" if edit[0].startswith("wp") else "0.96")
    (tmp_path / "odd.sp").write_text((CASES / "inv4_wide_pmos.sp").read_text().replace("inv4_wide_pmos", "odd")
                                     .replace(edit[0], legal))
    generate("odd", 0, rule_table, lib, tmp_path, tmp_path)
