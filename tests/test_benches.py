import re

import pytest

from conftest import ROOT
from span import benches, cdl, symbolic

CELLS = ROOT / "cells"
TYPICAL = "typ_1p20V_25C"


def netlist(folder, name, shift=0):
    """The cell's schematic at a shift, with the kit's MOS wrappers called as subcircuits."""
    text = cdl.text(symbolic.read_template(CELLS / f"{name}.sp"), shift)
    text = re.sub(r"^M", "XM", text, flags=re.M).replace("*.PININFO", "* pins")
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


def inverter():
    return benches.spx_cell("spx_inv_1", CELLS)


def test_committed_decks_are_current():
    for name, text in benches.decks(CELLS).items():
        assert (ROOT / "benches" / name).read_text() == text, name


# duty-cycle distortion on ideal sources

def ideal(node, duty, high_first):
    period, edge = 1000, 20
    width = duty * period - edge
    start = 100 if not high_first else 100 + period / 2
    low, high = ("0", "{vdd}") if not high_first else ("{vdd}", "0")
    if high_first:
        width = (1 - duty) * period - edge
    return f"v{node} {node} 0 pulse({low} {high} {start:g}p {edge}p {edge}p {width:g}p {period}p)"


@pytest.mark.parametrize("duty, expected", [(0.47, 3.0), (0.53, 3.0), (0.50, 0.0)])
@pytest.mark.parametrize("high_first", [False, True])
def test_distortion_is_a_magnitude(tmp_path, duty, expected, high_first):
    lines = ["* distortion on ideal sources", ".param vdd=1.2",
             ideal("a_in", 0.5, high_first), ideal("a_out", duty, high_first),
             ideal("b_in", duty, not high_first), ideal("b_out", 0.5, not high_first),
             ".tran 1p 5.6n 0 5p"]
    lines += benches.distortion_lines("a", "a_in", "a_out") + benches.distortion_lines("b", "b_in", "b_out")
    figures = benches.run("\n".join(lines + [".end"]) + "\n", tmp_path)
    # output against input and input against output give the same magnitude
    assert benches.number(figures, "a_dcd_pct") == pytest.approx(expected, abs=0.01)
    assert benches.number(figures, "b_dcd_pct") == pytest.approx(expected, abs=0.01)


# energy against a hand calculation

def test_edge_energy_of_a_large_load(tmp_path):
    # a 4 ns period lets spx_inv_1 finish each edge into 100 fF within its half period
    period = 4e-9
    deck = benches.balance([inverter()], period=period, load=100)
    start = benches.START + (benches.CYCLE - 1) * period
    deck = deck.replace(".end\n", f".meas tran whole integ i(vspx_inv_1_std) from={start * 1e12:g}p "
                                  f"to={(start + period) * 1e12:g}p\n.end\n")
    figures = benches.run(benches.standalone(deck, [netlist(tmp_path, "spx_inv_1")], TYPICAL), tmp_path / "run")

    # half of C V^2 is dissipated on each edge: 72 fJ for 100 fF at 1.2 V
    rise = benches.number(figures, "spx_inv_1_erise_fj")
    fall = benches.number(figures, "spx_inv_1_efall_fj")
    assert rise == pytest.approx(72, rel=0.15)
    assert fall == pytest.approx(72, rel=0.15)
    cycle = -benches.number(figures, "whole") * 1.2 * 1e15
    assert rise + fall == pytest.approx(cycle, rel=0.01)


# sign of the mismatch

@pytest.mark.parametrize("shift, sign", [(750, 1), (-440, -1)])
def test_strong_nmos_gives_a_positive_mismatch(tmp_path, shift, sign):
    # the top of the range widens the NMOS, so the output falls faster than it rises
    deck = benches.balance([inverter()])
    figures = benches.run(benches.standalone(deck, [netlist(tmp_path, "spx_inv_1", shift)], TYPICAL), tmp_path / "run")
    mismatch = benches.number(figures, "spx_inv_1_mismatch_ps")
    assert mismatch * sign > 5
    lh, hl = benches.number(figures, "spx_inv_1_tplh_ps"), benches.number(figures, "spx_inv_1_tphl_ps")
    assert mismatch == pytest.approx(lh - hl, abs=0.01)


# a measurement that cannot be made

def test_missing_crossing_fails(tmp_path):
    # a 60 ps period is shorter than the cell's delay, so the output never crosses in step
    deck = benches.balance([inverter()], period=60e-12)
    figures = benches.run(benches.standalone(deck, [netlist(tmp_path, "spx_inv_1")], TYPICAL), tmp_path / "run")
    with pytest.raises(benches.BenchError, match="spx_inv_1_mismatch_ps = failed"):
        benches.number(figures, "spx_inv_1_mismatch_ps")


def test_unprinted_figure_fails():
    with pytest.raises(benches.BenchError, match="was not printed"):
        benches.number({}, "spx_inv_1_mismatch_ps")


def test_cell_without_a_standard_load_fails():
    with pytest.raises(benches.BenchError, match="no drive strength"):
        benches.drive_of("spx_inv_3")


# tables for the manual

def run_folder(root, text):
    for bench in ("balance", "chain"):
        for corner in benches.CORNERS:
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text)
    return root


def test_table_reads_the_run_logs(tmp_path):
    lines = [f"spx_inv_1_mismatch{suffix}_ps= {value}" for suffix, value in (("_half", "-3.8"), ("", "-2.6"), ("_double", "1.8"))]
    lines += ["spx_inv_1_tplh_ps = 55.8", "spx_inv_1_tphl_ps = 51.1", "spx_inv_1_erise_fj = 17.1",
              "spx_inv_1_efall_fj = 8.1", "spx_inv_1_dcd_pct = 0.21"]
    text = benches.tables(run_folder(tmp_path, "\n".join(lines) + "\n"), ["spx_inv_1"])
    assert "     - -3.8\n     - -2.6\n     - 1.8\n" in text
    assert "     - 0.21\n" in text


def test_table_with_a_failed_figure_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="spx_inv_1_mismatch_half_ps = failed"):
        benches.tables(run_folder(tmp_path, "spx_inv_1_mismatch_half_ps = failed\n"), ["spx_inv_1"])


def test_table_without_a_run_fails(tmp_path):
    with pytest.raises(OSError):
        benches.tables(tmp_path, ["spx_inv_1"])
