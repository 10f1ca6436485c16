import shutil
import subprocess

import pytest

from conftest import ROOT
from span import benches, clock_chain

CELLS = ROOT / "cells"
CENTRAL = ["spx_inv_1", "spx_inv_4", "spx_buf_2", "spx_clkbuf_4"]


def test_listed_cells_are_on_the_chain_in_drive_order():
    cells = clock_chain.cells_of(["spx_clkbuf_4", "spx_inv_4", "spx_buf_2", "spx_inv_1"], CELLS)
    assert [cell.name for cell in cells] == ["spx_inv_1", "spx_buf_2", "spx_clkbuf_4", "spx_inv_4"]
    text = clock_chain.verilog(cells)
    for index, cell in enumerate(cells):
        assert f"{cell.name} chain_{index} " in text
    assert ".A(clk_in)" in text and "(clk_out));" in text


def chain_cells(text):
    return [line.split()[0] for line in text.splitlines() if " chain_" in line and line.startswith("  ")]


def test_an_odd_chain_gets_a_second_instance_of_its_first_inverter():
    one, four, eight, sixteen = (benches.spx_cell(f"spx_inv_{drive}", CELLS) for drive in (1, 4, 8, 16))
    buffer = benches.spx_cell("spx_buf_2", CELLS)
    assert chain_cells(clock_chain.verilog([buffer, one, four, eight])) == ["spx_buf_2", "spx_inv_1", "spx_inv_1",
                                                                           "spx_inv_4", "spx_inv_8"]
    text = clock_chain.verilog([buffer, four, eight, sixteen])
    assert chain_cells(text) == ["spx_buf_2", "spx_inv_4", "spx_inv_4", "spx_inv_8", "spx_inv_16"]
    assert "// chain_2 is a second spx_inv_4" in text
    assert "// 5 cells, 4 of them inverting" in text
    assert chain_cells(clock_chain.verilog([one, four])) == ["spx_inv_1", "spx_inv_4"]
    assert chain_cells(clock_chain.verilog([buffer])) == ["spx_buf_2"]
    assert "second" not in clock_chain.verilog([one, buffer, four])


def test_a_cell_without_a_source_fails_with_its_name(tmp_path, capsys):
    with pytest.raises(ValueError, match="spx_inv_3 has no source"):
        clock_chain.cells_of(["spx_inv_1", "spx_inv_3"], CELLS)
    assert clock_chain.main(["spx_nand2_1", "--sources", str(CELLS), "--out", str(tmp_path / "chain.v")]) == 1
    assert "spx_nand2_1 has no source" in capsys.readouterr().err
    assert not (tmp_path / "chain.v").exists()


def test_an_empty_or_repeated_list_fails():
    with pytest.raises(ValueError, match="at least one cell"):
        clock_chain.cells_of([], CELLS)
    with pytest.raises(ValueError, match="listed twice"):
        clock_chain.cells_of(["spx_inv_1", "spx_inv_1"], CELLS)


def test_the_kit_twin_takes_the_nearest_kit_cells():
    cells = clock_chain.cells_of(CENTRAL, CELLS, kit=True)
    assert [cell.name for cell in cells] == ["sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_inv_4"]
    assert clock_chain.nearest_kit("spx_clkbuf_8") == "sg13g2_buf_8"
    with pytest.raises(ValueError, match="no nearest kit cell"):
        clock_chain.nearest_kit("spx_nand2_1")


# the counter's RTL with the chain and the spx models: every change of the
# count comes after a rising edge of clk
@pytest.mark.parametrize("names", [["spx_inv_1"], ["spx_buf_2"], CENTRAL,
                                   CENTRAL + ["spx_inv_2", "spx_inv_8", "spx_inv_16"]])
def test_a_counter_of_any_list_counts_on_the_rising_edge(tmp_path, names):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    assert clock_chain.main(names + ["--sources", str(CELLS), "--out", str(tmp_path / "clock_chain.v")]) == 0
    sources = [ROOT / "tests" / "cases" / "block" / "polarity_tb.v", ROOT / "block" / "counter" / "counter.v"]
    sources += [ROOT / "verilog" / f"{name}.v" for name in names]
    image = tmp_path / "counter.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "polarity_tb", "-I", str(tmp_path), "-o", str(image)]
                   + [str(source) for source in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    assert "PASS" in result.stdout and "FAIL" not in result.stdout, result.stdout
