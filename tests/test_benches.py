import re

import pytest

from conftest import ROOT
from test_characterise import EPSILON_0, oxide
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


def test_unsettled_output_fails_the_settle_measurement(tmp_path):
    # at 300 ps the half period is shorter than the inverter needs to reach 1% of its rails at twice its load
    deck = benches.balance([inverter()], period=300e-12)
    figures = benches.run(benches.standalone(deck, [netlist(tmp_path, "spx_inv_1")], TYPICAL), tmp_path / "run")
    benches.number(figures, "spx_inv_1_mismatch_double_ps")
    with pytest.raises(benches.BenchError, match="spx_inv_1_std_in_settled_ps = failed: a node of spx_inv_1 "
                                                 "is not within 1% of its rail"):
        benches.check_settled(figures, "spx_inv_1")


@pytest.mark.parametrize("half, settled", [(480e-12, True), (460e-12, False)])
def test_settle_limit_on_an_rc_node(tmp_path, half, settled):
    # 100 ps of RC reaches 1% of the rail 4.6 time constants, about 470 ps, after the source's edge
    lines = ["* rc settling", ".param vdd=1.2", benches.clock(2 * half), "r1 clock rc_out 1k", "c1 rc_out 0 100f",
             f".tran 1p {(benches.START + (benches.CYCLE + 1) * 2 * half) * 1e12:g}p 0 1p"]
    lines += benches.settle_lines("rc", "out", True, 2 * half) + [".end"]
    figures = benches.run("\n".join(lines) + "\n", tmp_path)
    if settled:
        assert 0 < benches.number(figures, "rc_out_settled_ps") < 20
    else:
        with pytest.raises(benches.BenchError, match="rc_out_settled_ps = failed"):
            benches.number(figures, "rc_out_settled_ps")


def test_settled_period_passes_the_settle_measurement(tmp_path):
    deck = benches.balance([inverter()])
    figures = benches.run(benches.standalone(deck, [netlist(tmp_path, "spx_inv_1")], "slow_1p08V_125C"), tmp_path / "run")
    benches.check_settled(figures, "spx_inv_1")
    assert min(benches.number(figures, name) for name in benches.settle_names("spx_inv_1")) > 0


# slew bench

def test_ramp_source_has_its_slew_from_20_to_80_percent(tmp_path):
    lines = ["* ramp", ".param vdd=1.2", benches.ramp_source("ramp", "node", 80, benches.SETTLED_PERIOD),
             ".tran 1p 4.2n 0 1p",
             ".meas tran rise_slew trig v(node) val='0.2*vdd' rise=2 targ v(node) val='0.8*vdd' rise=2",
             ".meas tran fall_slew trig v(node) val='0.8*vdd' fall=2 targ v(node) val='0.2*vdd' fall=2",
             ".meas tran high when v(node)='vdd/2' fall=2", ".meas tran low when v(node)='vdd/2' rise=2", ".end"]
    figures = benches.run("\n".join(lines) + "\n", tmp_path)
    assert benches.number(figures, "rise_slew") == pytest.approx(80e-12, abs=1e-12)
    assert benches.number(figures, "fall_slew") == pytest.approx(80e-12, abs=1e-12)
    # a 50% duty cycle at the bench's period
    assert benches.number(figures, "high") - benches.number(figures, "low") == pytest.approx(1e-9, abs=1e-12)


@pytest.mark.parametrize("values, worst", [((-6.5, 4.0, 1.0), 6.5), ((4.0, -6.5, 1.0), 6.5),
                                           ((6.5, -4.0, 1.0), 6.5), ((1.0, -4.0, 6.5), 6.5), ((-1.0, -0.5, -3.0), 3.0)])
def test_slew_figure_is_the_largest_magnitude(tmp_path, values, worst):
    names = [f"point{index}" for index in range(len(values))]
    lines = ["* worst of three", "v1 a 0 1", "r1 a 0 1", ".tran 1p 10p", ".meas tran level find v(a) at=5p"]
    lines += [f".meas tran {name} param='{value}'" for name, value in zip(names, values)]
    lines += benches.worst_lines("cell_slew_mismatch_ps", names) + [".end"]
    figures = benches.run("\n".join(lines) + "\n", tmp_path)
    assert benches.number(figures, "cell_slew_mismatch_ps") == pytest.approx(worst)


def test_missing_crossing_of_a_ramp_point_fails_with_the_point_named():
    figures = {benches.mismatch_name("spx_clkbuf_4", edge, load): "1.0" for _, edge, load in benches.point_keys("spx_clkbuf_4")}
    figures["spx_clkbuf_4_ramp200_mismatch_double_ps"] = "failed"
    with pytest.raises(benches.BenchError, match="spx_clkbuf_4, 200 ps ramp, double load: "
                                                 "spx_clkbuf_4_ramp200_mismatch_double_ps = failed"):
        benches.slew_figures(figures, "spx_clkbuf_4")
    del figures["spx_clkbuf_4_ramp200_mismatch_double_ps"]
    with pytest.raises(benches.BenchError, match="200 ps ramp, double load: .* was not printed"):
        benches.slew_figures(figures, "spx_clkbuf_4")


def test_slew_bench_measures_twelve_points_of_a_clock_buffer(tmp_path):
    cell = benches.spx_cell("spx_clkbuf_4", CELLS)
    deck = benches.slew([cell])
    figures = benches.run(benches.standalone(deck, [netlist(tmp_path, "spx_clkbuf_4")], TYPICAL), tmp_path / "run")
    points = benches.slew_figures(figures, "spx_clkbuf_4")
    benches.check_settled(figures, "spx_clkbuf_4")
    assert len(points) == 12
    assert benches.number(figures, "spx_clkbuf_4_slew_mismatch_ps") == pytest.approx(max(abs(v) for v in points.values()), abs=1e-3)
    # the driving copy's points are those of the balance bench
    assert points["copy", "std"] == pytest.approx(benches.number(figures, "spx_clkbuf_4_tplh_ps")
                                                  - benches.number(figures, "spx_clkbuf_4_tphl_ps"), abs=0.01)
    # the input charge against the first stage's oxide capacitance Cox*W*L, as for the inverter's pin
    template = symbolic.read_template(CELLS / "spx_clkbuf_4.sp")
    first = {kind: sum(template.params[device.width_var] for device in template.devices
                       if device.gate == "A" and kind in device.model) for kind in ("nmos", "pmos")}
    hand = sum(3.9 * EPSILON_0 / oxide(kind) * first[kind] * 0.13 * 1e3 for kind in ("nmos", "pmos"))
    measured = benches.number(figures, "spx_clkbuf_4_cin_ff")
    assert 0.6 < measured / hand < 1.2, (measured, hand)


def test_unprinted_figure_fails():
    with pytest.raises(benches.BenchError, match="was not printed"):
        benches.number({}, "spx_inv_1_mismatch_ps")


def test_cell_without_a_standard_load_fails():
    with pytest.raises(benches.BenchError, match="no drive strength"):
        benches.drive_of("spx_inv_3")


# tables for the manual

def run_folder(root, text):
    for bench in ("balance", "chain", "slew"):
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


def test_slew_table_gives_the_twelve_points_and_the_worst(tmp_path):
    lines = []
    for cell in ("spx_clkbuf_4", "sg13g2_buf_4"):
        lines += [f"{cell}_{figure} = 1.0" for figure in ("tplh_ps", "tphl_ps", "erise_fj", "efall_fj", "dcd_pct")]
        lines += [f"{benches.mismatch_name(cell, edge, load)} = {index - 6}"
                  for index, (_, edge, load) in enumerate(benches.point_keys("spx_clkbuf_4"))]
        lines.append(f"{cell}_slew_mismatch_ps = 6")
    text = benches.tables(run_folder(tmp_path, "\n".join(lines) + "\n"), ["spx_clkbuf_4", "sg13g2_buf_4"])
    slew = text[text.rindex(".. list-table::"):]
    assert "   * - spx_clkbuf_4\n     - typ\n" in slew and "   * - sg13g2_buf_4\n     - slow\n" in slew
    # the half load comes first, and the driving copy's std point is the first key
    assert "     - typ\n     - -5.0\n     - -6.0\n     - -4.0\n" in slew
    assert slew.rstrip().endswith("- 6.0")


def test_table_with_a_failed_figure_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="spx_inv_1_mismatch_half_ps = failed"):
        benches.tables(run_folder(tmp_path, "spx_inv_1_mismatch_half_ps = failed\n"), ["spx_inv_1"])


def test_table_without_a_run_fails(tmp_path):
    with pytest.raises(OSError):
        benches.tables(tmp_path, ["spx_inv_1"])


@pytest.mark.parametrize("duty_in, duty_out, points", [(0.5, 0.487, -1.3), (0.5, 0.513, 1.3)])
def test_signed_chain_distortion(duty_in, duty_out, points):
    figures = {"c_duty_in": str(duty_in), "c_duty_out": str(duty_out), "c_dcd_pct": str(abs(points))}
    assert benches.signed_distortion(figures, "c") == pytest.approx(points)
    figures["c_dcd_pct"] = "2.6"
    with pytest.raises(benches.BenchError, match="the duty figures give"):
        benches.signed_distortion(figures, "c")
    del figures["c_duty_out"]
    with pytest.raises(benches.BenchError, match="c_duty_out was not printed"):
        benches.signed_distortion(figures, "c")
