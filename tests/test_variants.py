import gdstk
import pytest

from conftest import ROOT
from span import variants
from span.cli import build_cell

CELLS = ROOT / "cells"


def built(rule_table, lib, folder, cell="spx_buf_2", shift=-100):
    build_cell(cell, shift, rule_table, lib, folder, CELLS)
    return folder


def cell_names(path):
    return sorted(cell.name for cell in gdstk.read_gds(str(path)).cells)


def include(path, *names):
    path.write_text("".join(f'[[cell]]\nname = "{name}"\nports = "A X VDD VSS"\n\n' for name in names))
    return path


# names

@pytest.mark.parametrize("cell, shift, name", [
    ("spx_inv_1", -440, "spx_inv_1_dwm0p44"),
    ("spx_buf_2", 210, "spx_buf_2_dwp0p21"),
    ("spx_inv_16", 0, "spx_inv_16_dwp0p00"),
    ("spx_inv_4", -10, "spx_inv_4_dwm0p01"),
    ("spx_inv_4", 1000, "spx_inv_4_dwp1p00"),
])
def test_name_and_parse_agree(cell, shift, name):
    assert variants.name(cell, shift) == name
    assert variants.parse(name) == (cell, shift)


@pytest.mark.parametrize("cell, shift, message", [
    ("spx_inv_1", -445, "not on the 10 nm step"),
    ("spx inv 1", -440, "no legal cell name"),
    ("1spx", -440, "no legal cell name"),
])
def test_bad_name_fails(cell, shift, message):
    with pytest.raises(variants.VariantError, match=message):
        variants.name(cell, shift)


@pytest.mark.parametrize("text", ["spx_inv_1", "spx_inv_1_dwm0p4", "spx_inv_1_dwx0p44", "spx_inv_1_dw-0.44", "_dwm0p44"])
def test_garbled_name_fails(text):
    with pytest.raises(variants.VariantError, match="no variant name"):
        variants.parse(text)


# renaming

def test_views_are_renamed_together(rule_table, lib, tmp_path):
    source = built(rule_table, lib, tmp_path / "raw")
    variants.rename(source, "spx_buf_2", "spx_buf_2_dwm0p10", tmp_path / "out")
    assert cell_names(tmp_path / "out" / "gds" / "spx_buf_2_dwm0p10.gds") == ["spx_buf_2_dwm0p10"]
    cdl = (tmp_path / "out" / "cdl" / "spx_buf_2_dwm0p10.cdl").read_text()
    assert ".SUBCKT spx_buf_2_dwm0p10 A X VDD VSS\n" in cdl
    assert "w=0.54u" in cdl
    lef = (tmp_path / "out" / "lef" / "spx_buf_2_dwm0p10.lef").read_text()
    assert "MACRO spx_buf_2_dwm0p10\n" in lef and "FOREIGN spx_buf_2_dwm0p10 0 0 ;" in lef
    assert "END spx_buf_2_dwm0p10\n" in lef and "END LIBRARY" in lef
    assert lef.count("spx_buf_2") == 3


def test_shapes_are_kept(rule_table, lib, tmp_path):
    source = built(rule_table, lib, tmp_path / "raw")
    variants.rename(source, "spx_buf_2", "spx_buf_2_dwm0p10", tmp_path / "out")
    before, after = (gdstk.read_gds(str(path)).cells[0] for path in
                     (source / "gds" / "spx_buf_2.gds", tmp_path / "out" / "gds" / "spx_buf_2_dwm0p10.gds"))
    shapes = [sorted((one.layer, one.datatype, one.points.round(4).tobytes()) for one in cell.polygons) for cell in (before, after)]
    assert shapes[0] == shapes[1]
    assert [label.text for label in before.labels] == [label.text for label in after.labels]


def test_cells_carrying_the_name_are_renamed(tmp_path):
    layout = gdstk.Library("spx", unit=1e-6, precision=1e-9)
    top, via, other = layout.new_cell("spx_inv_1"), layout.new_cell("spx_inv_1_via"), layout.new_cell("spx_inv_16")
    top.add(gdstk.Reference(via), gdstk.Reference(other))
    layout.write_gds(str(tmp_path / "in.gds"))
    renamed = variants.renamed_gds(tmp_path / "in.gds", "spx_inv_1", "spx_inv_1_dwp0p21")
    assert sorted(cell.name for cell in renamed.cells) == ["spx_inv_16", "spx_inv_1_dwp0p21", "spx_inv_1_dwp0p21_via"]


@pytest.mark.parametrize("view", ["gds", "cdl", "lef"])
def test_missing_view_fails_and_writes_nothing(rule_table, lib, tmp_path, view):
    source = built(rule_table, lib, tmp_path / "raw")
    (source / view / f"spx_buf_2.{view}").unlink()
    with pytest.raises(variants.VariantError, match=f"spx_buf_2.{view}: no such file"):
        variants.rename(source, "spx_buf_2", "spx_buf_2_dwm0p10", tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("view, old, new, message", [
    ("cdl", ".SUBCKT spx_buf_2 ", ".SUBCKT spx_buf_4 ", "0 .SUBCKT lines name spx_buf_2"),
    ("cdl", ".SUBCKT spx_buf_2 A", ".SUBCKT spx_buf_2 A\n.ENDS\n.SUBCKT spx_buf_2 A", "2 .SUBCKT lines name spx_buf_2"),
    ("lef", "MACRO spx_buf_2\n", "MACRO spx_buf_4\n", "0 'MACRO spx_buf_2' lines"),
    ("lef", "END spx_buf_2\n", "END\n", "0 'END spx_buf_2' lines"),
])
def test_name_not_found_fails(rule_table, lib, tmp_path, view, old, new, message):
    source = built(rule_table, lib, tmp_path / "raw")
    path = source / view / f"spx_buf_2.{view}"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(variants.VariantError, match=message):
        variants.rename(source, "spx_buf_2", "spx_buf_2_dwm0p10", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_other_top_cell_fails(rule_table, lib, tmp_path):
    source = built(rule_table, lib, tmp_path / "raw")
    with pytest.raises(variants.VariantError, match="top cell must be spx_buf_4 alone, not spx_buf_2"):
        variants.renamed_gds(source / "gds" / "spx_buf_2.gds", "spx_buf_4", "spx_buf_4_dwm0p10")


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_gds_fails(rule_table, lib, tmp_path, garble):
    source = built(rule_table, lib, tmp_path / "raw")
    path = source / "gds" / "spx_buf_2.gds"
    path.write_bytes(b"not a stream file" if garble == "text" else path.read_bytes()[:200])
    with pytest.raises(variants.VariantError, match="spx_buf_2.gds: Error reading input file"):
        variants.renamed_gds(path, "spx_buf_2", "spx_buf_2_dwm0p10")


def test_illegal_new_name_fails(rule_table, lib, tmp_path):
    source = built(rule_table, lib, tmp_path / "raw")
    with pytest.raises(variants.VariantError, match="no legal cell name"):
        variants.rename(source, "spx_buf_2", "spx_buf_2-0.10", tmp_path / "out")


# building

def test_build_goes_on_past_a_failure(tmp_path, capsys):
    # spx_inv_1 above +0.75 um is refused by the generator (NBL.b)
    runs = include(tmp_path / "run1.toml", "spx_inv_1_dwp0p82", "spx_inv_1_dwm0p44", "spx_buf_2_dwm0p10")
    arguments = ["--out", str(tmp_path / "out"), "--source", str(CELLS), "--rules", str(ROOT / "tech" / "sg13g2.rds"),
                 "--library", str(ROOT / "tech" / "library.toml"), str(runs)]
    assert variants.main(arguments) == 1
    assert "spx_inv_1_dwp0p82:" in capsys.readouterr().err
    assert sorted(path.stem for path in (tmp_path / "out" / "gds").glob("*.gds")) == ["spx_buf_2_dwm0p10", "spx_inv_1_dwm0p44"]
    assert [path.name for path in (tmp_path / "out").iterdir() if path.name not in ("gds", "cdl", "lef")] == []


def test_names_are_built_once(tmp_path):
    first = include(tmp_path / "run1.toml", "spx_inv_1_dwm0p44", "spx_buf_2_dwm0p10")
    second = include(tmp_path / "variants.toml", "spx_buf_2_dwm0p10")
    assert variants.listed([first, second]) == ["spx_inv_1_dwm0p44", "spx_buf_2_dwm0p10"]


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[cell\\]\\] with a name"),
    ("[[cell]]\nports = \"A Y VDD VSS\"\n", "no \\[\\[cell\\]\\] with a name"),
    ("[[cell]\nname = \"spx_inv_1_dwm0p44\"\n", "run1.toml"),
])
def test_garbled_include_fails(tmp_path, capsys, text, message):
    (tmp_path / "run1.toml").write_text(text)
    with pytest.raises(variants.VariantError, match=message):
        variants.listed([tmp_path / "run1.toml"])
    assert variants.main(["--out", str(tmp_path / "out"), str(tmp_path / "run1.toml")]) == 1
    assert "span.variants:" in capsys.readouterr().err


def test_missing_include_fails(tmp_path, capsys):
    assert variants.main(["--out", str(tmp_path / "out"), str(tmp_path / "run9.toml")]) == 1
    assert "run9.toml: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
