import math
import re
import tomllib

import pytest

from conftest import ROOT
from span import grid, symbolic
from span.generate import generate
from span import range as shift_range
from span import variants

CELLS = ROOT / "cells"
# the central cells first, then the cells built after them
RANGED = ["spx_inv_1", "spx_inv_4", "spx_buf_2", "spx_clkbuf_4", "spx_inv_2", "spx_inv_8", "spx_inv_16"]


def makefile_list(name):
    found = re.search(rf"^{name} := (.*)$", (ROOT / "Makefile").read_text(), re.M)
    assert found, f"Makefile has no {name}"
    return found.group(1).split()


def nm(number):
    return round(number * 1000)


def value(rule_table, name):
    return nm(rule_table.value(name))


def up5(number):
    return 5 * math.ceil(round(number, 6) / 5)


def widths(name):
    template = symbolic.read_template(CELLS / f"{name}.sp")
    nmos = [nm(template.params[device.width_var]) for device in template.devices if "nmos" in device.model]
    pmos = [nm(template.params[device.width_var]) for device in template.devices if "pmos" in device.model]
    return nmos, pmos


def range_points(rule_table, lib):
    variants = shift_range.parse_variants(makefile_list("RANGE_VARIANTS"), RANGED)
    return [point for point, _ in shift_range.collect(RANGED, CELLS, rule_table, lib, variants)]


# expectations worked out from the rule values

def expected_points(rule_table, lib, name):
    """Range ends and the window edges with 10 nm to either side."""
    frame = grid.anchors(rule_table, lib)
    nmos, pmos = widths(name)
    contacted = value(rule_table, "Cnt.a") + 2 * value(rule_table, "Cnt.c")
    # the range keeps to the 10 nm step, inside the minimum widths
    low, high = 10 * math.ceil((contacted - min(nmos)) / 10), 10 * math.floor((min(pmos) - contacted) / 10)

    nwell, psd = nm(lib.nwell.bottom), nm(lib.psd.bottom)
    top = min(nwell - value(rule_table, "NW.d"), psd - value(rule_table, "pSD.d"), psd - value(rule_table, "pSD.j"))
    bottom = max(nwell + value(rule_table, "NW.c"), psd + value(rule_table, "pSD.c"), psd + value(rule_table, "pSD.i"))
    window_high = 10 * math.floor((top - frame.nmos_bottom - max(nmos)) / 10)
    window_low = 10 * math.ceil((bottom - (frame.pmos_top - max(pmos))) / 10)
    edges = [middle + step for middle in (window_low, window_high) for step in (-10, 0, 10)]
    return low, high, edges


def well_ceiling(lib):
    # the deck shrinks NWell by 1.495 um, so two rows must keep more than 2.99 um across VDD
    return 5 * ((nm(lib.site_height) - 1495 - 1) // 5)


def above_ceiling(rule_table, lib, name, shift):
    nmos, _ = widths(name)
    top = grid.anchors(rule_table, lib).nmos_bottom + max(nmos) + shift
    return top + value(rule_table, "NW.d") > well_ceiling(lib)


def setback(rule_table, lib, nmos_top, pmos_bottom):
    """Half of Act.b, or the strip plus the Euclidean clearance from its
    corner, less the gate inset where the rule is to a gate."""
    strip = value(rule_table, "NW.a") - nm(lib.nwell.overhang)
    nwell, psd = nm(lib.nwell.bottom), nm(lib.psd.bottom)
    inset = value(rule_table, "Cnt.a") + value(rule_table, "Cnt.c") + value(rule_table, "Cnt.f")
    least = up5(value(rule_table, "Act.b") / 2)
    for name, gap, back in (("NW.d", nwell - nmos_top, 0), ("pSD.d", psd - nmos_top, 0), ("pSD.j", psd - nmos_top, inset),
                            ("NW.c", pmos_bottom - nwell, 0), ("pSD.c", pmos_bottom - psd, 0),
                            ("pSD.i", pmos_bottom - psd, inset)):
        distance = value(rule_table, name)
        if gap >= distance:
            continue
        clearance = distance if gap <= 0 else up5(math.sqrt(distance ** 2 - gap ** 2))
        least = max(least, strip + clearance - back)
    return least


# point list

def test_cells_and_variant_are_those_of_the_makefile():
    assert makefile_list("RANGE_CELLS") == RANGED
    assert makefile_list("RANGE_VARIANTS") == ["spx_buf_2=-0.10"]


@pytest.mark.parametrize("name", RANGED)
def test_points_hold_range_ends_and_window_edges(rule_table, lib, name):
    low, high, edges = expected_points(rule_table, lib, name)
    shifts = [point.shift for point in range_points(rule_table, lib) if point.cell == name]
    assert shifts == sorted(set(shifts))
    assert shifts[0] == low and shifts[-1] == high
    for shift in edges:
        assert shift in shifts
    assert (-100 in shifts) == (name == "spx_buf_2")


def test_points_move_with_the_template_widths(rule_table, lib):
    # the first stage of spx_buf_2 is narrower, which shortens its range
    assert expected_points(rule_table, lib, "spx_buf_2") == (-340, 700, [-130, -120, -110, 210, 220, 230])
    assert expected_points(rule_table, lib, "spx_inv_4") == (-440, 820, [-130, -120, -110, 210, 220, 230])


def test_refused_points_lie_above_the_well_ceiling(rule_table, lib):
    assert well_ceiling(lib) == 2280
    points = range_points(rule_table, lib)
    for point in points:
        assert (point.refused == "NBL.b") == above_ceiling(rule_table, lib, point.cell, point.shift)
    highest = {point.cell: point.shift for point in points if not point.refused}
    # the range of spx_clkbuf_4 ends at +0.56 um, where its 0.86 um first-stage PMOS fingers reach the contacted minimum, below the ceiling
    assert highest == {"spx_inv_1": 750, "spx_inv_4": 750, "spx_buf_2": 700, "spx_clkbuf_4": 560,
                       "spx_inv_2": 750, "spx_inv_8": 750, "spx_inv_16": 750}


# widths at each point

@pytest.mark.parametrize("name", RANGED)
def test_widths_follow_the_setback_rule(rule_table, lib, tmp_path, name):
    frame = grid.anchors(rule_table, lib)
    nmos, pmos = widths(name)
    site = nm(lib.site_width)
    for point in range_points(rule_table, lib):
        if point.cell != name or point.refused:
            continue
        _, layout = generate(name, point.shift, rule_table, lib, tmp_path, CELLS)
        least = setback(rule_table, lib, frame.nmos_bottom + max(nmos) + point.shift,
                        frame.pmos_top - max(pmos) + point.shift)
        rows = [shape for shape in layout.shapes if shape.layer == "Activ" and 0 < shape.bottom and shape.top < layout.height]
        left = min(shape.left for shape in rows)
        right = max(shape.right for shape in rows)
        assert left >= least and layout.width - right >= least, point
        assert layout.width == site * math.ceil((right - left + 2 * least) / site), point


@pytest.mark.parametrize("name", ["spx_inv_1", "spx_inv_4"])
def test_build_above_the_well_ceiling_is_refused(rule_table, lib, tmp_path, name):
    with pytest.raises(grid.GridError, match=r"NW\.d.*\(NBL\.b\)"):
        generate(name, 760, rule_table, lib, tmp_path, CELLS)


@pytest.mark.parametrize("shift", [-440, 0, 530, 540, 750])
def test_inner_nwell_edge_stops_at_the_ceiling(rule_table, lib, tmp_path, shift):
    _, layout = generate("spx_inv_4", shift, rule_table, lib, tmp_path, CELLS)
    bottoms = sorted({shape.bottom for shape in layout.shapes if shape.layer == "NWell"})
    assert bottoms == sorted({nm(lib.nwell.bottom), min(nm(lib.nwell.bottom) + shift, well_ceiling(lib))})


# per-shift files

def arguments(out, *extra):
    return ["--out", str(out), "--source", str(CELLS), "--rules", str(ROOT / "tech" / "sg13g2.rds"),
            "--library", str(ROOT / "tech" / "library.toml"), "--variant", "spx_buf_2=-0.10", *extra, *RANGED]


def test_committed_files_are_current(tmp_path, capsys):
    assert shift_range.main(arguments(tmp_path)) == 0
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (ROOT / "signoff" / "range").iterdir())
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "signoff" / "range" / name).read_text(), name


def test_files_list_every_point(rule_table, lib, tmp_path):
    (tmp_path / "dw+0.50.toml").write_text("stale")
    assert shift_range.main(arguments(tmp_path)) == 0
    assert not (tmp_path / "dw+0.50.toml").exists()
    refused = (tmp_path / "refused").read_text().splitlines()
    runs = {path.name: tomllib.loads(path.read_text())["cell"] for path in tmp_path.glob("run*.toml")}
    listed = [cell["name"] for cells in runs.values() for cell in cells]
    wanted = []
    for point in range_points(rule_table, lib):
        if point.refused:
            assert f"{point.cell} {point.shift / 1000:+.2f} NBL.b" in refused
        else:
            wanted.append(variants.name(point.cell, point.shift))
    assert sorted(listed) == sorted(wanted)
    assert len(refused) == 5 and len(listed) == 57
    fixed = tomllib.loads((tmp_path / "variants.toml").read_text())["cell"]
    assert fixed == [{"name": "spx_buf_2_dwm0p10", "ports": "A X VDD VSS"}]


def test_each_shift_stays_in_one_run_under_the_junction_cap(rule_table, lib, tmp_path):
    assert shift_range.main(arguments(tmp_path)) == 0
    home, sizes = {}, []
    for path in sorted(tmp_path.glob("run*.toml")):
        cells = tomllib.loads(path.read_text())["cell"]
        sizes.append(len(cells))
        assert shift_range.junctions(len(cells)) <= 500, path.name
        for cell in cells:
            _, shift = variants.parse(cell["name"])
            assert home.setdefault(shift, path.name) == path.name, cell["name"]
    # twelve cells are the most that one run lays whole, so 57 need five runs
    assert len(sizes) == math.ceil(sum(sizes) / 12) == 5


# junctions and runs

def test_junctions_match_the_signoff_report():
    # six cells at +0.22 um: "no violation on 150 side-by-side junctions in 16 rows"
    assert shift_range.junctions(6) == 150
    assert shift_range.junctions(1) == 15
    assert shift_range.junctions(12) == 444
    assert shift_range.junctions(13) == 507


def test_runs_fill_up_to_the_cap():
    assert shift_range.runs({-100: 12}) == [[-100]]
    assert shift_range.runs({-100: 12, 200: 1}) == [[-100], [200]]
    assert shift_range.runs({-100: 11, 200: 1}) == [[-100, 200]]


def test_runs_do_not_depend_on_order():
    first = shift_range.runs({-440: 5, -130: 6, 220: 6, 750: 5, 560: 1})
    second = shift_range.runs({560: 1, 750: 5, 220: 6, -130: 6, -440: 5})
    assert first == second == [[-130, 220], [-440, 560, 750]]


def test_shift_past_the_cap_fails():
    with pytest.raises(shift_range.RangeError, match="13 cells make 507 junctions"):
        shift_range.runs({-100: 13})


def test_manual_table_is_current(capsys):
    assert shift_range.main(arguments("unused", "--table")) == 0
    assert capsys.readouterr().out in (ROOT / "doc" / "generator.rst").read_text()


# inputs that must fail

def copy_cells(folder, edit=None):
    for name in RANGED:
        text = (CELLS / f"{name}.sp").read_text()
        if edit and edit[0] == name:
            assert edit[1] in text
            text = text.replace(edit[1], edit[2])
        (folder / f"{name}.sp").write_text(text)


@pytest.mark.parametrize("edit, message", [
    (("spx_buf_2", "wn01=0.64", "wn01=0.6.4"), "parameter wn01 must be a number"),
    (("spx_buf_2", "wn01=0.64", "wn01=0.642"), "off the 5 nm grid"),
    (("spx_inv_4", ".param wn01=0.74 ", ".param "), "width variable wn01 has no .param"),
    (("spx_inv_1", "sg13_lv_pmos", "sg13_lv_diode"), "neither nmos nor pmos"),
    (("spx_inv_1", ".subckt spx_inv_1", ".subckt spx_inv_2"), "the subcircuit is spx_inv_2"),
    (("spx_inv_1", ".ends", ""), "missing .ends"),
])
def test_garbled_template_fails(tmp_path, capsys, edit, message):
    copy_cells(tmp_path, edit)
    out = tmp_path / "range"
    assert shift_range.main(arguments(out, "--source", str(tmp_path))) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_template_fails(tmp_path, capsys):
    copy_cells(tmp_path)
    (tmp_path / "spx_clkbuf_4.sp").unlink()
    out = tmp_path / "range"
    assert shift_range.main(arguments(out, "--source", str(tmp_path))) == 1
    assert "spx_clkbuf_4.sp" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("variant, message", [
    ("spx_clkbuf_4=-0.1x", "is not a shift"),
    ("spx_clkbuf_4=inf", "is not a shift"),
    ("spx_clkbuf_4", "must be CELL=DW"),
    ("spx_nand2_1=-0.10", "must be CELL=DW"),
    ("spx_buf_2=-0.105", "not on the 10 nm step"),
    ("spx_buf_2=-0.40", "outside the range"),
])
def test_garbled_variant_fails(tmp_path, capsys, variant, message):
    out = tmp_path / "range"
    assert shift_range.main(arguments(out, "--variant", variant)) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("option, name", [("--rules", "sg13g2.rds"), ("--library", "library.toml")])
def test_missing_technology_file_fails(tmp_path, capsys, option, name):
    out = tmp_path / "range"
    assert shift_range.main(arguments(out, option, str(tmp_path / name))) == 1
    assert name in capsys.readouterr().err
    assert not out.exists()


def test_garbled_rule_table_fails(tmp_path, capsys):
    table = (ROOT / "tech" / "sg13g2.rds").read_text().replace("regle 3 : enveloppe", "regle 3 : enveloppe ~", 1)
    (tmp_path / "sg13g2.rds").write_text(table)
    out = tmp_path / "range"
    assert shift_range.main(arguments(out, "--rules", str(tmp_path / "sg13g2.rds"))) == 1
    assert "sg13g2.rds" in capsys.readouterr().err
    assert not out.exists()
