import re

import gdstk
import pytest

from conftest import ROOT
from span import cdl, compact, lef, symbolic
from span.generate import generate

CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"


def gate_heights(path):
    """Height of the Activ under each gate finger, NMOS and PMOS apart."""
    cell = gdstk.read_gds(str(path)).top_level()[0]
    activ = cell.get_polygons(layer=1, datatype=0)
    poly = cell.get_polygons(layer=5, datatype=0)
    gates = gdstk.boolean(activ, poly, "and")
    heights = {"nmos": [], "pmos": []}
    for gate in gates:
        (left, bottom), (right, top) = gate.bounding_box()
        if right - left > 0.2:
            continue
        heights["nmos" if top < 1.89 else "pmos"].append((round(left, 3), round(top - bottom, 3)))
    return {kind: sorted(values) for kind, values in heights.items()}


def widths(text):
    return {name: float(width) for name, width in re.findall(r"^(M\w+) .* w=([\d.]+)u", text, re.M)}


# the kit's inverter widths: sg13g2_inv_1, _2, _4, _8 and _16
INVERTERS = [("spx_inv_1", 1440), ("spx_inv_2", 1920), ("spx_inv_4", 2880), ("spx_inv_8", 4800), ("spx_inv_16", 9120)]


def fingers(name):
    return int(name.rsplit("_", 1)[1])


@pytest.mark.parametrize("name, width", INVERTERS)
def test_cells_build_at_the_kit_width(rule_table, lib, tmp_path, name, width):
    _, layout = generate(name, 0, rule_table, lib, tmp_path, CELLS)
    assert layout.width == width
    assert {label[0] for label in layout.labels} == {"A", "Y"}


@pytest.mark.parametrize("name", [name for name, _ in INVERTERS])
@pytest.mark.parametrize("shift", [100, -100])
def test_shift_moves_the_boundary(rule_table, lib, tmp_path, name, shift):
    generate(name, 0, rule_table, lib, tmp_path / "zero", CELLS)
    generate(name, shift, rule_table, lib, tmp_path / "moved", CELLS)
    before = gate_heights(tmp_path / "zero" / "gds" / f"{name}.gds")
    after = gate_heights(tmp_path / "moved" / "gds" / f"{name}.gds")
    assert len(before["nmos"]) == len(after["nmos"]) == fingers(name)
    step = shift / 1000
    for (_, old), (_, new) in zip(before["nmos"], after["nmos"]):
        assert new == pytest.approx(old + step)
    for (_, old), (_, new) in zip(before["pmos"], after["pmos"]):
        assert new == pytest.approx(old - step)

    template = symbolic.read_template(CELLS / f"{name}.sp")
    zero = widths(cdl.text(template, 0))
    moved = widths(cdl.text(template, shift))
    for device, value in zero.items():
        expected = value + step if device.startswith("MN") else value - step
        assert moved[device] == pytest.approx(expected)


def metal1_pieces(path):
    """The merged Metal1 of a cell, the label of each piece, and the
    diffusion contacts (Cont on Activ) of each piece."""
    cell = gdstk.read_gds(str(path)).top_level()[0]
    pieces = gdstk.boolean(cell.get_polygons(layer=8, datatype=0), [], "or")
    labels = {label.text: label.origin for label in cell.labels if label.layer == 8}
    cuts = gdstk.boolean(cell.get_polygons(layer=6, datatype=0), cell.get_polygons(layer=1, datatype=0), "and")
    named = {}
    for index, piece in enumerate(pieces):
        names = [text for text, origin in labels.items() if piece.contain(origin)]
        held = [cut for cut in cuts if all(piece.contain(point) for point in cut.points)]
        named[names[0] if len(names) == 1 else f"piece {index} {names}"] = held
    return pieces, named, cuts


@pytest.mark.parametrize("name", [name for name, _ in INVERTERS])
@pytest.mark.parametrize("shift", [0, -440, 750])
def test_inverter_output_is_one_piece_of_metal1(rule_table, lib, tmp_path, name, shift):
    # the drains of every finger join the output on one piece of Metal1,
    # and every other diffusion contact lies on a rail
    generate(name, shift, rule_table, lib, tmp_path, CELLS)
    pieces, named, cuts = metal1_pieces(tmp_path / "gds" / f"{name}.gds")
    assert sorted(named) == ["A", "VDD", "VSS", "Y"], sorted(named)
    assert named["A"] == []
    # one drain column per pair of fingers, with cuts in both rows
    rows = {}
    for cut in named["Y"]:
        (left, bottom), _ = cut.bounding_box()
        rows.setdefault(round(left, 3), set()).add("nmos" if bottom < 1.89 else "pmos")
    assert len(rows) == max(1, fingers(name) // 2)
    assert all(found == {"nmos", "pmos"} for found in rows.values())
    assert len(cuts) == len(named["Y"]) + len(named["VDD"]) + len(named["VSS"])


def test_antenna_areas_of_the_inverter(rule_table, lib, tmp_path):
    _, layout = generate("spx_inv_1", 0, rule_table, lib, tmp_path, CELLS)
    text = lef.text(layout, lib.site_name)
    # gate: L times the two finger widths; drain: from the gate edge to
    # the Activ end (half the 0.51 pitch less half of L, plus 0.15) times both widths
    gate = 0.13 * (0.74 + 1.12)
    drain = (0.51 / 2 - 0.13 / 2 + 0.15) * (0.74 + 1.12)
    assert float(re.search(r"ANTENNAGATEAREA ([\d.]+)", text).group(1)) == pytest.approx(gate, abs=1e-4)
    assert float(re.search(r"ANTENNADIFFAREA ([\d.]+)", text).group(1)) == pytest.approx(drain, abs=1e-4)


def test_shift_outside_the_range_fails(rule_table, lib, tmp_path):
    with pytest.raises(ValueError, match="above the PMOS minimum-width limit"):
        generate("spx_inv_1", 830, rule_table, lib, tmp_path, CELLS)


def test_crowded_row_names_segments_and_shift(rule_table, lib, tmp_path):
    # the drains of this four-finger inverter are joined on the inner NMOS
    # track, which is gone once the NMOS is narrower than 0.68 um
    generate("inv4_nmos_join", 0, rule_table, lib, tmp_path, CASES)
    with pytest.raises(compact.CompactError, match=r"deltaW -0\.120 um, nmos: 1 track\(s\) do not hold M1 line 27 \(Y\)"):
        generate("inv4_nmos_join", -120, rule_table, lib, tmp_path, CASES)


def test_label_off_metal_fails(rule_table, lib, tmp_path):
    source = (CELLS / "spx_inv_1.sym").read_text().replace("PIN1 2.0 4.5 Y", "PIN1 3.0 4.5 Y")
    (tmp_path / "spx_inv_1.sym").write_text(source)
    (tmp_path / "spx_inv_1.sp").write_text((CELLS / "spx_inv_1.sp").read_text())
    with pytest.raises(compact.CompactError, match="label Y is on no metal"):
        generate("spx_inv_1", 0, rule_table, lib, tmp_path, tmp_path)


@pytest.mark.parametrize("shift, width", [(-120, 1440), (-140, 1920), (220, 1440), (240, 1920), (-440, 2400), (750, 2400)])
def test_footprint_holds_inside_the_free_window_only(rule_table, lib, tmp_path, shift, width):
    _, layout = generate("spx_inv_1", shift, rule_table, lib, tmp_path, CELLS)
    assert layout.width == width
