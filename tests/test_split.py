import os
import re
import shutil

import pytest

from conftest import ROOT
from test_benches import netlist
from span import benches, split

KIT_SPICE = benches.kit_file("spice")
PAIR = ("spx_inv_1", "sg13g2_inv_1")
GOOD = "\n".join(["Circuit: * balance bench", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
                  "a_lh              =  2.10000e-11 targ=  4.13e-09 trig=  4.11e-09",
                  "a_mismatch_ps=  -1.31691e+00",
                  "a_q=   -7.02687e-14 from=  4.10000e-09 to=  5.10000e-09",
                  "Total analysis time (seconds) = 1.2", "Stack = 0 bytes."]) + "\n"
EXPECTED = ["a_lh", "a_mismatch_ps", "a_q"]


def kit_subcircuit(name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", KIT_SPICE.read_text(), re.M | re.S | re.I)
    return match.group(0) + "\n"


@pytest.fixture
def library(tmp_path):
    """A cells folder holding spx_inv_1 alone, its schematic and its kit
    neighbour's netlist, and a typical header, as signoff hands them over."""
    cells = tmp_path / "cells"
    cells.mkdir()
    for suffix in (".sym", ".sp"):
        shutil.copy(ROOT / "cells" / f"spx_inv_1{suffix}", cells)
    cells_netlist = tmp_path / "cells.spice"
    cells_netlist.write_text(netlist(tmp_path, "spx_inv_1").read_text() + kit_subcircuit("sg13g2_inv_1"))
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    run = tmp_path / "run"
    run.mkdir()
    return {"cells": cells, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells_netlist, "SIGNOFF_DIR": run}


def command(library, monkeypatch, bench="balance"):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(key, str(library[key]))
    return split.main([bench, "--cells", str(library["cells"]), "--jobs", "2"])


# parsing one run's output

def test_figures_with_their_times_are_read():
    figures = split.parse(GOOD, EXPECTED)
    assert figures == {"a_lh": 2.1e-11, "a_mismatch_ps": -1.31691, "a_q": -7.02687e-14}


@pytest.mark.parametrize("line, message", [
    ("a_mismatch_ps=  -1.31691e+00", "printed twice"),
    ("Error: measure  a_settled_high  when(WHEN) : out of interval", "trouble"),
    (" .meas tran a_settled_high when v(a)=1.188 cross=1 failed!", "trouble"),
    ("doAnalyses: TRAN:  Timestep too small", "trouble"),
])
def test_trouble_or_a_second_value_fails(line, message):
    with pytest.raises(split.SplitError, match=message):
        split.parse(GOOD + line + "\n", EXPECTED)


@pytest.mark.parametrize("value", ["failed", "nan", "inf", "-inf", "1.2.3", ""])
def test_unreadable_value_fails(value):
    with pytest.raises(split.SplitError, match="a_mismatch_ps"):
        split.parse(GOOD.replace("-1.31691e+00", value), EXPECTED)


@pytest.mark.parametrize("trailer", ["junk", "targ=  x1", "from=  4.1e-09 to=", "or more"])
def test_garbled_trailer_fails(trailer):
    with pytest.raises(split.SplitError, match="after its value"):
        split.parse(GOOD.replace("from=  4.10000e-09 to=  5.10000e-09", trailer), EXPECTED)


def test_missing_measurement_fails():
    with pytest.raises(split.SplitError, match="1 of 4 measurements were not printed, the first a_b"):
        split.parse(GOOD, EXPECTED[:2] + ["a_b"] + EXPECTED[2:])


def test_truncated_output_fails():
    with pytest.raises(split.SplitError, match="not printed"):
        split.parse(GOOD[:GOOD.index("a_mismatch_ps")], EXPECTED)


def test_deck_without_measurement_fails():
    with pytest.raises(split.SplitError, match="no measurement"):
        split.measures("* empty\n.tran 1p 1n\n.end\n")


# figures of a bench from its decks

def whole_figures(bench, names):
    return {name: 1.0 for name in split.measures(split.deck(bench, names, ROOT / "cells"))}


@pytest.mark.parametrize("bench", split.BENCHES)
def test_every_measurement_of_a_pair_is_collected(bench):
    names = ["spx_clkbuf_4", "sg13g2_buf_4"]
    found = whole_figures(bench, names)
    assert split.collect(bench, [("spx_clkbuf_4", names)], {"spx_clkbuf_4": found}) == found


@pytest.mark.parametrize("lost", ["sg13g2_buf_4_mismatch_ps", "spx_clkbuf_4_double_out_settled_ps",
                                  "sg13g2_buf_4_std_in_settled_ps"])
def test_lost_balance_figure_or_settle_margin_fails(lost):
    names = ["spx_clkbuf_4", "sg13g2_buf_4"]
    found = whole_figures("balance", names)
    del found[lost]
    with pytest.raises(split.SplitError, match=f"{lost} was not measured"):
        split.collect("balance", [("spx_clkbuf_4", names)], {"spx_clkbuf_4": found})


@pytest.mark.parametrize("bench, lost", [("slew", "spx_clkbuf_4_ramp20_double_out_settled_ps"),
                                         ("slew", "sg13g2_buf_4_slew_mismatch_ps"),
                                         ("chain", "spx_clkbuf_4_dcd_pct")])
def test_lost_slew_or_chain_figure_fails(bench, lost):
    names = ["spx_clkbuf_4", "sg13g2_buf_4"]
    found = whole_figures(bench, names)
    del found[lost]
    with pytest.raises(split.SplitError, match=lost):
        split.collect(bench, [("spx_clkbuf_4", names)], {"spx_clkbuf_4": found})


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_kit_cell_of_two_decks_is_taken_from_the_first(first, second):
    # sg13g2_buf_4 is the neighbour of spx_buf_4 and of spx_clkbuf_4
    clock = whole_figures("chain", ["spx_clkbuf_4", "sg13g2_buf_4"])
    buffer = {name.replace("spx_clkbuf_4", "spx_buf_4"): value for name, value in clock.items()}
    decks = {"spx_buf_4": dict(buffer, sg13g2_buf_4_dcd_pct=first),
             "spx_clkbuf_4": dict(clock, sg13g2_buf_4_dcd_pct=second)}
    order = [("spx_buf_4", ["spx_buf_4", "sg13g2_buf_4"]), ("spx_clkbuf_4", ["spx_clkbuf_4", "sg13g2_buf_4"])]
    assert split.collect("chain", order, decks)["sg13g2_buf_4_dcd_pct"] == first


def test_pairs_follow_the_built_cells(tmp_path):
    assert split.pairs("balance", ROOT / "cells")[:2] == [("spx_inv_1", "sg13g2_inv_1"), ("spx_inv_4", "sg13g2_inv_4")]
    assert split.pairs("slew", ROOT / "cells") == [("spx_clkbuf_4", "sg13g2_buf_4")]
    assert split.pairs("chain", tmp_path) == []
    with pytest.raises(split.SplitError, match="no bench"):
        split.pairs("supply", ROOT / "cells")


def test_per_cell_deck_is_the_bench_of_its_pair():
    assert split.deck("balance", list(PAIR), ROOT / "cells") == benches.balance(
        [benches.spx_cell("spx_inv_1", ROOT / "cells"), benches.kit_cell("sg13g2_inv_1")])


# the command on ngspice

def test_command_prints_every_figure_of_its_cells(library, monkeypatch, capsys):
    assert command(library, monkeypatch) == 0
    out = capsys.readouterr().out
    names = re.findall(r"^(\w+) = \S+$", out, re.M)
    assert len(names) == len(out.splitlines()) == len(split.measures(split.deck("balance", list(PAIR), ROOT / "cells")))
    for cell in PAIR:
        for figure in ("mismatch_ps", "mismatch_half_ps", "mismatch_double_ps", "tplh_ps", "tphl_ps",
                       "erise_fj", "efall_fj"):
            assert f"{cell}_{figure}" in names
    assert (library["SIGNOFF_DIR"] / "run.log").read_text() == out


def unsettled(bench, names, cells):
    # a 300 ps period leaves the inverters short of 1% of their rails at twice their load
    return benches.balance([benches.spx_cell(names[0], cells), benches.kit_cell(names[1])], period=300e-12)


def test_planted_unsettled_deck_fails_the_command(library, monkeypatch, capsys):
    monkeypatch.setattr(split, "deck", unsettled)
    assert command(library, monkeypatch) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "settled" in captured.err
    assert not re.search(r"^\s*\w+\s*=", captured.err, re.M)
    assert not (library["SIGNOFF_DIR"] / "run.log").exists()


def test_netlist_without_the_kit_neighbour_fails(library, monkeypatch, capsys):
    library["SIGNOFF_NETLIST"].write_text(netlist(library["cells"].parent, "spx_inv_1").read_text())
    assert command(library, monkeypatch) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "holds no subcircuit sg13g2_inv_1" in captured.err


def test_command_outside_signoff_fails(library, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert split.main(["balance", "--cells", str(library["cells"])]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def fake_ngspice(folder, monkeypatch, text, status):
    """An ngspice on the PATH that prints TEXT, every measurement of the
    deck as 1.0 where TEXT is "all", and exits with STATUS."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n"
                      + ("sed -n 's/^\\.meas tran \\([a-z0-9_]*\\) .*/\\1 = 1.0/p' \"$2\"\n" if text == "all"
                         else f"cat <<'END'\n{text}END\n")
                      + f"exit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("status", [0, 1])
def test_ngspice_exit_status_decides(library, monkeypatch, capsys, status):
    fake_ngspice(library["cells"].parent / "bin", monkeypatch, "all", status)
    assert command(library, monkeypatch) == status
    out = capsys.readouterr().out
    assert bool(out) == (status == 0)


def test_garbled_ngspice_output_fails(library, monkeypatch, capsys):
    fake_ngspice(library["cells"].parent / "bin", monkeypatch, "spx_inv_1_mismatch_ps = 1.0 ps\n", 0)
    assert command(library, monkeypatch) == 1
    assert capsys.readouterr().out == ""


def test_missing_ngspice_fails(library, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(library["cells"].parent))
    assert command(library, monkeypatch) == 1
    assert "ngspice is not installed" in capsys.readouterr().err


# whole deck against per-cell decks

def rows(whole, split_value, name="a_mismatch_ps"):
    return split.differences({name: whole}, {name: split_value})


@pytest.mark.parametrize("name, whole, value, past", [
    ("a_mismatch_ps", 1.0, 1.0501, True), ("a_mismatch_ps", 1.0, 1.0499, False),
    ("a_mismatch_ps", 1.0, 0.9499, True), ("a_dcd_pct", 0.5, 0.5101, True), ("a_dcd_pct", 0.5, 0.5099, False),
    ("a_std_lh", 30.0e-12, 30.051e-12, True), ("a_std_lh", 30.0e-12, 30.049e-12, False),
])
def test_difference_just_past_its_tolerance_fails(name, whole, value, past):
    assert bool(split.beyond(rows(whole, value, name))) == past


def test_settle_margins_and_energies_are_not_compared():
    assert split.differences({"a_std_out_settled_ps": 1.0, "a_erise_fj": 1.0},
                             {"a_std_out_settled_ps": 5.0, "a_erise_fj": 5.0}) == []


@pytest.mark.parametrize("first, second", [(0.02, -0.04), (-0.04, 0.02), (0.04, -0.02), (-0.02, 0.04)])
def test_largest_difference_is_found_in_either_order(first, second):
    found = split.differences({"a_mismatch_ps": 0.0, "b_mismatch_ps": 0.0},
                              {"a_mismatch_ps": first, "b_mismatch_ps": second})
    worst = split.worst_by_unit(found)["ps"]
    assert worst[4] == (first if abs(first) > abs(second) else second)


def test_figure_in_one_run_only_fails():
    with pytest.raises(split.SplitError, match="not in both runs, the first b_mismatch_ps"):
        split.differences({"a_mismatch_ps": 1.0, "b_mismatch_ps": 1.0}, {"a_mismatch_ps": 1.0})


def test_report_of_no_compared_figure_fails():
    with pytest.raises(split.SplitError, match="no figure was compared"):
        split.report({("balance", "typ_1p20V_25C"): []})


def test_report_counts_each_difference_past_its_tolerance(capsys):
    found = split.differences({"a_mismatch_ps": 0.0, "b_dcd_pct": 0.0, "c_tplh_ps": 0.0},
                              {"a_mismatch_ps": 0.06, "b_dcd_pct": 0.02, "c_tplh_ps": 0.01})
    assert split.report({("balance", "typ_1p20V_25C"): found}) == 2
    assert "a_mismatch_ps per cell 0.0600 differs" in capsys.readouterr().out


def test_table_gives_each_cell_its_largest_difference():
    results = {("balance", corner): split.differences(
        {"spx_inv_1_mismatch_ps": 0.0, "spx_inv_16_mismatch_ps": 0.0, "spx_inv_1_dcd_pct": 0.0},
        {"spx_inv_1_mismatch_ps": 0.01, "spx_inv_16_mismatch_ps": -0.03, "spx_inv_1_dcd_pct": 0.002})
        for corner in benches.CORNERS}
    table = split.cell_table(results, ["spx_inv_1", "spx_inv_16"])
    assert "* - spx_inv_1\n     - 0.0100\n     - 0.0020" in table
    assert "* - spx_inv_16\n     - 0.0300\n     - \n" in table


def write_runs(folder, text):
    for bench in split.BENCHES:
        for corner in benches.CORNERS:
            path = folder / "spec" / bench / corner / "run.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)


def test_runs_are_compared_from_their_logs(tmp_path):
    write_runs(tmp_path / "whole", GOOD)
    write_runs(tmp_path / "split", split.printed({"a_lh": 2.11e-11, "a_mismatch_ps": -1.3, "a_q": 1.0}))
    results = split.compare_runs({bench: tmp_path / "whole" for bench in split.BENCHES},
                                 {bench: tmp_path / "split" for bench in split.BENCHES})
    worst = split.worst_by_unit(results["chain", "slow_1p08V_125C"])["ps"]
    assert worst[0] == "a_lh" and worst[4] == pytest.approx(0.1)


@pytest.mark.parametrize("text", [GOOD.replace("-1.31691e+00", "failed"), GOOD.replace("to=  5.1", "or 5.1")])
def test_garbled_run_log_fails_the_comparison(tmp_path, text):
    write_runs(tmp_path / "whole", GOOD)
    write_runs(tmp_path / "split", text)
    with pytest.raises(split.SplitError, match="a_mismatch_ps|a_q"):
        split.compare_runs({bench: tmp_path / "whole" for bench in split.BENCHES},
                           {bench: tmp_path / "split" for bench in split.BENCHES})


def test_comparison_without_a_run_log_fails(tmp_path):
    write_runs(tmp_path / "whole", GOOD)
    with pytest.raises(split.SplitError, match="run.log"):
        split.compare_runs({bench: tmp_path / "whole" for bench in split.BENCHES},
                           {bench: tmp_path / "split" for bench in split.BENCHES})


@pytest.mark.parametrize("half, settled", [(480e-12, True), (460e-12, False)])
def test_settle_limit_through_a_run(tmp_path, half, settled):
    # 100 ps of RC reaches 1% of the rail about 470 ps after the source's edge
    lines = ["* rc settling", ".param vdd=1.2", benches.clock(2 * half), "r1 clock rc_out 1k", "c1 rc_out 0 100f",
             f".tran 1p {(benches.START + (benches.CYCLE + 1) * 2 * half) * 1e12:g}p 0 1p"]
    text = "\n".join(lines + benches.settle_lines("rc", "out", True, 2 * half) + [".end"]) + "\n"
    if settled:
        assert split.simulate(text, tmp_path / "run", split.spiceinit())["rc_out_settled_ps"] > 0
    else:
        with pytest.raises(split.SplitError, match="rc_out_settled"):
            split.simulate(text, tmp_path / "run", split.spiceinit())


@pytest.mark.parametrize("first, second", [(0.01, -0.03), (-0.03, 0.01)])
def test_table_takes_the_larger_of_two_figures_in_either_order(first, second):
    results = {("balance", corner): split.differences(
        {"spx_inv_1_mismatch_ps": 0.0, "spx_inv_1_tplh_ps": 0.0},
        {"spx_inv_1_mismatch_ps": first, "spx_inv_1_tplh_ps": second}) for corner in benches.CORNERS}
    assert "* - spx_inv_1\n     - 0.0300\n" in split.cell_table(results, ["spx_inv_1"])
