import pytest

from conftest import ROOT
from span import cdl, deltaw, symbolic


def test_shift_file(tmp_path):
    path = tmp_path / "deltaw.toml"
    path.write_text("[deltaw]\nspx_inv_1 = -0.1\n")
    assert deltaw.load(path) == {"spx_inv_1": -100}
    with pytest.raises(deltaw.ShiftError, match="no deltaW for spx_inv_4"):
        deltaw.of("spx_inv_4", path)


@pytest.mark.parametrize("text, message", [
    ("[deltaw]\nspx_inv_1 = \n", "deltaw.toml"),
    ("[shifts]\nspx_inv_1 = 0.0\n", "no \\[deltaw\\] table"),
    ("[deltaw]\nspx_inv_1 = \"small\"\n", "not a number"),
])
def test_bad_shift_file_fails(tmp_path, text, message):
    path = tmp_path / "deltaw.toml"
    path.write_text(text)
    with pytest.raises(deltaw.ShiftError, match=message):
        deltaw.load(path)


def test_missing_shift_file_fails(tmp_path):
    with pytest.raises(deltaw.ShiftError, match="no such file"):
        deltaw.load(tmp_path / "deltaw.toml")


def test_committed_shifts_are_read():
    shifts = deltaw.load(ROOT / "cells" / "deltaw.toml")
    assert {"spx_inv_1", "spx_inv_4"} <= set(shifts)


def test_netlist_widths_and_pins():
    template = symbolic.read_template(ROOT / "cells" / "spx_inv_1.sp")
    text = cdl.text(template, 200)
    assert "MN0 Y A VSS VSS sg13_lv_nmos w=0.94u l=0.13u" in text
    assert "MP0 Y A VDD VDD sg13_lv_pmos w=0.92u l=0.13u" in text
    assert "*.PININFO A:I Y:O VDD:B VSS:B" in text
    with pytest.raises(ValueError, match="MP0 width"):
        cdl.text(template, 1120)


def test_unknown_device_kind_fails(tmp_path):
    path = tmp_path / "odd.sp"
    path.write_text(".param w1=1\n.subckt odd A Y VDD VSS\nMR0 Y A VSS VSS rppd w={w1} l=0.13u\n.ends\n")
    with pytest.raises(ValueError, match="neither nmos nor pmos"):
        cdl.text(symbolic.read_template(path), 0)
