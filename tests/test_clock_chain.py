import pytest

from conftest import ROOT
from span import benches, clock_chain

CELLS = ROOT / "cells"


def test_every_cell_is_on_the_chain_in_drive_order():
    cells = clock_chain.cells_of(CELLS)
    assert {cell.name for cell in cells} == {path.stem for path in CELLS.glob("*.sym")}
    assert [cell.drive for cell in cells] == sorted(cell.drive for cell in cells)
    text = clock_chain.verilog(cells)
    for index, cell in enumerate(cells):
        assert f"{cell.name} chain_{index} " in text
    assert ".A(clk_in)" in text and "(clk_out));" in text


def test_polarity_follows_the_number_of_inverting_cells():
    inverter = benches.spx_cell("spx_inv_1", CELLS)
    buffer = benches.spx_cell("spx_buf_2", CELLS)
    assert "`define SPX_CLOCK_INVERTED" in clock_chain.verilog([inverter, buffer])
    assert "`define SPX_CLOCK_INVERTED" not in clock_chain.verilog([inverter, buffer, inverter])
    assert "`define SPX_CLOCK_INVERTED" not in clock_chain.verilog([buffer])


def test_a_folder_without_cells_fails(tmp_path):
    with pytest.raises(ValueError, match="no symbolic sources"):
        clock_chain.cells_of(tmp_path)
