import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from span import characterise, clock_net, spef, tree

CASES = ROOT / "tests" / "cases"
TICKER = CASES / "tree" / "ticker.v"
PARASITICS = CASES / "spef" / "tree.spef"
SINKS = ["core.count[0]$_DFF_P_", "core.count[1]$_DFF_P_", "core.done_reg"]


@pytest.fixture
def network():
    return tree.trace(clock_net.parse(TICKER))


@pytest.fixture
def netlists(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "spx_clkbuf_4.spice").write_text(".subckt spx_clkbuf_4 A X VDD VSS\n.ends\n")
    (folder / "sg13g2_dfrbpq_1.spice").write_text(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends\n")
    return folder


def arrivals(sinks, root=(0.19e-9, 0.20e-9), clock=(0.0, 0.0)):
    """Arrivals of a non-inverting network: sinks maps a sink to its rise
    and fall arrival in seconds from its clk wave."""
    result = {"clock": {"rise": (clock[0], "rise"), "fall": (clock[1], "fall")},
              "root": {"rise": (root[0], "rise"), "fall": (root[1], "fall")}}
    for sink, (rise, fall) in sinks.items():
        result[sink] = {"rise": (rise, "rise"), "fall": (fall, "fall")}
    return result


# the network

def test_trace_finds_root_sinks_and_polarity(network):
    assert network.root.instance == "clkbuf_0_core.clk"
    assert [sink.instance for sink in network.sinks] == SINKS
    assert {sink.polarity for sink in network.sinks} == {0}
    assert network.nets == ["clk", "core.clk_root"]
    assert not network.chain


def test_a_logic_gate_on_the_clock_net_fails(tmp_path):
    text = TICKER.read_text().replace(" sg13g2_tiehi", " sg13g2_nand2_1 gate (.A(n1), .B(\\core.clk_root ), .Y(n8));\n sg13g2_tiehi")
    (tmp_path / "ticker.v").write_text(text)
    with pytest.raises(tree.TreeError, match=re.escape("gate (sg13g2_nand2_1) pin B is on the clock net core.clk_root")):
        tree.trace(clock_net.parse(tmp_path / "ticker.v"))


def test_two_roots_fail(tmp_path):
    text = TICKER.read_text().replace(" sg13g2_tiehi", " spx_clkbuf_4 \\clkbuf_1 (.A(clk), .X(n9));\n sg13g2_tiehi")
    (tmp_path / "ticker.v").write_text(text)
    with pytest.raises(tree.TreeError, match="needs one root after the chain, found clkbuf_0_core.clk, clkbuf_1"):
        tree.trace(clock_net.parse(tmp_path / "ticker.v"))


def test_spef_net_must_join_the_netlists_pins(tmp_path, network):
    text = TICKER.read_text().replace(".CLK(\\core.clk_root ));\n sg13g2_inv_1", ".CLK(n1));\n sg13g2_inv_1")
    (tmp_path / "ticker.v").write_text(text)
    netlist = clock_net.parse(tmp_path / "ticker.v")
    parasitics = spef.read(PARASITICS)
    with pytest.raises(tree.TreeError, match=re.escape("only in the SPEF: ['core.done_reg:CLK']")):
        tree.check_pins(tree.trace(netlist), netlist, spef.net(parasitics, "core.clk_root"), "core.clk_root")


def test_a_clock_net_missing_from_the_spef_fails(tmp_path, network):
    text = PARASITICS.read_text().replace("*2 core\\.clk_root", "*2 core\\.clk_other")
    (tmp_path / "tree.spef").write_text(text)
    with pytest.raises(spef.SpefError, match="core.clk_root is not in"):
        spef.net(spef.read(tmp_path / "tree.spef"), "core.clk_root")


# the deck

def test_deck_holds_nets_cells_and_edges(network, netlists):
    corner = characterise.CORNERS["typ_1p20V_25C"]
    deck = tree.write_deck(network, spef.read(PARASITICS), netlists, corner, 2e-9, "ticker", 80e-12)
    text = deck.text
    assert "set num_threads" not in text
    assert "pulse(0 1.2 5e-10 1.33333e-10 1.33333e-10" in text
    assert len(re.findall(r"^r\S+ ", text, re.M)) == 2 + 7
    assert re.search(r"^x4 open\d+ n\d+ 0 vdd vdd 0 sg13g2_dfrbpq_1$", text, re.M)
    assert re.search(r"^x1 n\d+ n\d+ vdd 0 spx_clkbuf_4$", text, re.M)
    # a non-inverting tree: clk, the root's input, three sinks and the root's
    # two pins all rise in the rising wave at 2.5 ns
    rising = re.findall(r"^\.meas tran t\d+_rise trig at=2.5e-09 targ v\(n\d+\) val=0.6 (\w+)=1", text, re.M)
    assert rising == ["rise"] * 7


def test_an_inverting_root_turns_the_sinks_edges(tmp_path, netlists):
    text = TICKER.read_text().replace("spx_clkbuf_4 \\clkbuf_0_core.clk  (.A(clk),\n    .X(",
                                      "spx_inv_4 \\clkbuf_0_core.clk  (.A(clk),\n    .Y(")
    (tmp_path / "ticker.v").write_text(text)
    (netlists / "spx_inv_4.spice").write_text(".subckt spx_inv_4 A Y VDD VSS\n.ends\n")
    network = tree.trace(clock_net.parse(tmp_path / "ticker.v"))
    inverted = tmp_path / "tree.spef"
    inverted.write_text(PARASITICS.read_text().replace("*10:X", "*10:Y"))
    parasitics = spef.read(inverted)
    deck = tree.write_deck(network, parasitics, netlists, characterise.CORNERS["typ_1p20V_25C"], 2e-9, "ticker", 80e-12)
    edges = re.findall(r"^\.meas tran t(\d+)_rise .* (\w+)=1 td", deck.text, re.M)
    assert edges == [("0", "rise"), ("1", "rise"), ("2", "fall"), ("3", "fall"), ("4", "fall"),
                     ("5", "rise"), ("6", "fall")]


# the net's resistors and capacitors, as the deck writes them, give the Elmore
# delay of tests/test_spef.py's hand calculation (1.34 ps) as the first moment
# of the sink's step response
def test_deck_net_gives_the_hand_elmore_delay(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    net = spef.net(spef.read(PARASITICS), "core.clk_root")
    nodes = {}

    def node(name):
        return nodes.setdefault(name, f"n{len(nodes) + 1}")

    lines = ["* elmore", f"vstep {node(net.driver)} 0 pwl(0 0 1f 1)"] + tree.net_lines(net, node)
    sink = node("core.count[1]$_DFF_P_:CLK")
    lines += [f"bmoment moment 0 v=1-v({sink})", ".tran 0.01p 100p 0 0.01p",
              ".meas tran elmore integ v(moment) from=0 to=100p", ".end"]
    (tmp_path / "elmore.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "elmore.sp"], cwd=tmp_path, capture_output=True, text=True)
    value = float(re.search(r"^elmore\s*=\s*(\S+)", result.stdout, re.M).group(1))
    assert value == pytest.approx(1.34e-12, rel=0.05)


# reading the runs

def test_a_sink_whose_edge_never_crosses_fails_with_its_name(network, netlists):
    deck = tree.write_deck(network, spef.read(PARASITICS), netlists, characterise.CORNERS["typ_1p20V_25C"],
                           2e-9, "ticker", 80e-12)
    lines = [f"{name} = 1.5e-10" for name in deck.measures]
    missing = next(name for name, (what, *_rest) in deck.measures.items() if what == "core.done_reg")
    text = "\n".join(line for line in lines if not line.startswith(missing + " "))
    with pytest.raises(tree.TreeError, match=re.escape("edge at core.done_reg:CLK (core.done_reg) never crosses")):
        tree.read_measures(deck, text, "ticker")
    late = "\n".join(f"{name} = 1.5e-09" if name == missing else f"{name} = 1.5e-10" for name in deck.measures)
    with pytest.raises(tree.TreeError, match=re.escape("core.done_reg:CLK (core.done_reg) comes 1500.0 ps after")):
        tree.read_measures(deck, late, "ticker")
    read = tree.read_measures(deck, "\n".join(lines), "ticker")
    assert read["core.done_reg"]["rise"] == (1.5e-10, "rise")


def test_figures_take_each_edge_from_the_root():
    result = tree.figures(arrivals({"a": (0.331e-9, 0.3345e-9)}, root=(0.19e-9, 0.1925e-9),
                                   clock=(0.0, 0.0)), ["a"])
    assert result["sinks"]["a"]["rise_ps"] == pytest.approx(141.0)
    assert result["sinks"]["a"]["fall_ps"] == pytest.approx(142.0)
    assert result["sinks"]["a"]["distortion_ps"] == pytest.approx(-1.0)
    assert result["chain"]["distortion_ps"] == pytest.approx(-2.5)


def test_figures_follow_an_inverting_chain():
    # the sink rises in clk's falling wave, where the root's input rises too
    data = {"clock": {"rise": (0.0, "rise"), "fall": (0.0, "fall")},
            "root": {"fall": (0.20e-9, "rise"), "rise": (0.19e-9, "fall")},
            "a": {"fall": (0.34e-9, "rise"), "rise": (0.33e-9, "fall")}}
    result = tree.figures(data, ["a"])
    assert result["sinks"]["a"]["rise_ps"] == pytest.approx(140.0)
    assert result["sinks"]["a"]["fall_ps"] == pytest.approx(140.0)
    assert result["chain"]["distortion_ps"] == pytest.approx(-10.0)


def test_stage_delay_pairs_each_output_edge_with_its_input_edge(tmp_path):
    text = TICKER.read_text().replace("spx_clkbuf_4 \\clkbuf_0_core.clk  (.A(clk),\n    .X(",
                                      "spx_inv_4 \\clkbuf_0_core.clk  (.A(clk),\n    .Y(")
    (tmp_path / "ticker.v").write_text(text)
    network = tree.trace(clock_net.parse(tmp_path / "ticker.v"))
    # the inverter's output rises 30 ps after its input falls, in clk's falling wave
    data = {"clkbuf_0_core.clk:A": {"rise": (10e-12, "rise"), "fall": (11e-12, "fall")},
            "clkbuf_0_core.clk:Y": {"fall": (42e-12, "rise"), "rise": (41e-12, "fall")}}
    delays = tree.stage_delays(data, network)["clkbuf_0_core.clk"]
    assert delays["rise_ps"] == pytest.approx(30.0)
    assert delays["fall_ps"] == pytest.approx(32.0)
    assert delays["distortion_ps"] == pytest.approx(-2.0)


@pytest.mark.parametrize("values, expected", [
    ({"a": -1.0, "b": 2.0}, "b"), ({"b": 2.0, "a": -1.0}, "b"),
    ({"a": -3.0, "b": 2.0}, "a"), ({"b": 2.0, "a": -3.0}, "a"),
])
def test_worst_sink_is_the_largest_magnitude(values, expected):
    assert tree.worst({name: {"distortion_ps": value} for name, value in values.items()}) == expected


def test_summary():
    assert tree.summary([1.0, -2.0, 4.0]) == {"min": -2.0, "max": 4.0, "mean": 1.0}


# OpenSTA

STA_TEXT = """arrival clock
(clk ^) r 0.000000:0.000000 f ---:---
(clk v) r ---:--- f 2.000000:2.000000
arrival root
(clk ^) r 0.194173:0.194173 f ---:---
(clk v) r ---:--- f 2.194262:2.194262
arrival a
(clk ^) r 0.332267:0.335117 f ---:---
(clk v) r ---:--- f 2.337230:2.340559
"""


def test_opensta_arrivals_are_the_late_ones_from_their_edge():
    read = tree.read_arrivals(STA_TEXT, 4e-9, "sta")
    assert read["a"]["rise"][0] == pytest.approx(0.335117e-9)
    assert read["a"]["fall"] == (pytest.approx(0.340559e-9), "fall")
    result = tree.figures(read, ["a"])
    assert result["sinks"]["a"]["distortion_ps"] == pytest.approx((335.117 - 194.173) - (340.559 - 194.262))


@pytest.mark.parametrize("old, new, message", [
    ("r 0.332267:0.335117", "r 0.332267:O.335117", "cannot read OpenSTA's arrival"),
    ("(clk v) r ---:--- f 2.337230:2.340559", "", "no fall arrival at a"),
    ("f ---:---\n(clk v) r ---:--- f 2.337230", "f 0.1:0.1\n(clk v) r ---:--- f 2.337230", "a fall edge in both"),
    ("arrival a\n", "arrival a\nWarning: no arrival\n", "cannot read OpenSTA's line 'Warning: no arrival'"),
    ("arrival clock\n", "", "cannot read OpenSTA's line '(clk ^) r 0.000000:0.000000 f ---:---'"),
])
def test_garbled_opensta_output_fails(old, new, message):
    with pytest.raises(tree.TreeError, match=re.escape(message)):
        tree.read_arrivals(STA_TEXT.replace(old, new), 4e-9, "sta")


# checks

def result_of(values, corner="typ_1p20V_25C"):
    return {"design": "spx-central", "corners": {corner: {"sinks": {
        sink: {"distortion_ps": spice, "sta_ps": timer} for sink, (spice, timer) in values.items()}}}}


def test_a_sink_just_past_the_opensta_limit_must_be_listed(tmp_path):
    result = result_of({"a": (-3.0, -3.5), "b": (-3.0, -3.51)})
    problems = tree.sta_problems(result, "spx-central", set())
    assert len(problems) == 1 and problems[0].startswith("b differs from OpenSTA by more than 0.5 ps")
    assert "miss:tree_sta:spx-central:b" in problems[0]
    assert not tree.sta_problems(result, "spx-central", {"b"})
    stale = tree.sta_problems(result, "spx-central", {"a", "b"})
    assert stale == ["miss:tree_sta:spx-central:a is listed, but the sink is within 0.5 ps of OpenSTA"]


def test_listed_misses_are_read_per_design(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("library:x  y\nmiss:tree_sta:spx-central:a  ngspice -3.0 ps, OpenSTA -5.0 ps\n"
                       "miss:tree_sta:spx-all:b  ngspice -3.0 ps, OpenSTA -5.0 ps\n")
    assert tree.listed_misses(pending, "spx-central") == {"a"}
    assert tree.listed_misses(pending, "kit") == set()


@pytest.mark.parametrize("spice, timer, fails", [
    (-1.0, -2.0, False), (1.0, 2.0, False), (-1.0, 2.0, True), (1.0, -2.0, True), (0.0, 1.0, True),
])
def test_sign_check(spice, timer, fails):
    assert bool(tree.sign_problems(result_of({"a": (spice, timer)}))) == fails


def test_path_deck_agreement_just_past_the_limit():
    result = result_of({"a": (-3.0, -5.0)})
    assert not tree.path_problems(result, {"sink": "a", "corners": {"typ_1p20V_25C": -3.05}})
    problems = tree.path_problems(result, {"sink": "a", "corners": {"typ_1p20V_25C": -3.051}})
    assert len(problems) == 1 and "differs from the path deck" in problems[0]
    assert tree.path_problems(result, {"sink": "a", "corners": {"typ_1p20V_25C": -2.949}})


@pytest.mark.parametrize("path_figures, message", [
    ({"corners": {"typ_1p20V_25C": -3.0}}, "name no sink"),
    ({"sink": "a", "corners": {}}, "no figure at typ_1p20V_25C"),
    ({"sink": "z", "corners": {"typ_1p20V_25C": -3.0}}, "z is not a sink"),
])
def test_path_deck_without_its_figure_fails(path_figures, message):
    with pytest.raises(tree.TreeError, match=message):
        tree.path_problems(result_of({"a": (-3.0, -5.0)}), path_figures)


def test_garbled_figures_file_fails(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"corners": ')
    with pytest.raises(tree.TreeError, match="cannot read"):
        tree.load_figures(path, "figures")
    path.write_text(json.dumps({"corners": {}}))
    with pytest.raises(tree.TreeError, match="hold no corner"):
        tree.load_figures(path, "figures")


def test_a_clock_pin_off_the_nets_resistors_fails_with_its_name(tmp_path):
    (tmp_path / "6_final.v").write_text(TICKER.read_text())
    (tmp_path / "6_final.sdc").write_text("create_clock -name clk -period 4.0000 [get_ports {clk}]\n")
    (tmp_path / "6_final.spef").write_text(PARASITICS.read_text().replace("7 *2:4 *13:CLK 10 \n", ""))
    with pytest.raises(tree.TreeError, match=re.escape("core.done_reg:CLK of net core.clk_root has no resistor path")):
        tree.measure(tmp_path, tmp_path, tmp_path, [], "ticker")
    (tmp_path / "6_final.spef").write_text(PARASITICS.read_text().replace("*2 core\\.clk_root", "*2 core\\.other"))
    with pytest.raises(tree.TreeError, match="net core.clk_root is not in"):
        tree.measure(tmp_path, tmp_path, tmp_path, [], "ticker")


def test_missing_block_files_fail(tmp_path):
    with pytest.raises(tree.TreeError, match="6_final.v: no such file"):
        tree.measure(tmp_path, tmp_path, tmp_path, [], "x")


def test_check_command_needs_a_check(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(result_of({"a": (-3.0, -3.1)})))
    assert os.path.exists(path)
    from span import cli
    assert cli.main(["tree-check", str(path)]) == 1
    assert cli.main(["tree-check", str(path), "--sign"]) == 0


# the study

def test_clock_power_is_read_from_the_flow_report(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text("Clock clk\n  latency\nGroup  Internal\n"
                      "Clock                  4.18e-05   4.07e-05   9.12e-08   8.26e-05  26.7%\n")
    assert tree.clock_power(tmp_path) == pytest.approx(8.26e-05)
    report.write_text("Clock                  4.18e-05   4.07e-05   9.12e-08   8.2x-05  26.7%\n")
    with pytest.raises(tree.TreeError, match="no Clock row"):
        tree.clock_power(tmp_path)
    report.unlink()
    with pytest.raises(tree.TreeError, match="no such file"):
        tree.clock_power(tmp_path)


def test_study_names_its_run_and_gives_each_figure(tmp_path):
    sinks = {"a": {"rise_ps": 140.0, "fall_ps": 143.0, "distortion_ps": -3.0, "sta_ps": -5.0},
             "b": {"rise_ps": 141.0, "fall_ps": 142.0, "distortion_ps": -1.0, "sta_ps": -1.2}}
    data = {"design": "spx-all", "revision": "abc1234", "tree_cells": {"spx_clkbuf_4": 3}, "power_w": 82.6e-6,
            "path": {"sink": "a", "corners": {"typ_1p20V_25C": -3.01}},
            "corners": {"typ_1p20V_25C": {
                "sinks": sinks, "chain": {"distortion_ps": -4.0, "sta_ps": -0.1},
                "stages": {"root": {"cell": "spx_clkbuf_4", "chain": False, "distortion_ps": -1.05, "sta_ps": -2.34}}}}}
    text = tree.study([data])
    assert "``make tree-study`` on commit abc1234" in text
    assert "| skew of the rising edge (ps)            | 1.00" in text
    assert "| distortion, ngspice, mean (ps)          | -2.00" in text
    assert "| sinks more than 0.5 ps from OpenSTA     | 1 " in text
    assert "| clock-net power, typical corner (uW)    | 82.6" in text
    assert re.search(r"^spx_clkbuf_4 root\s+-1.05\s+-2.34", text, re.M)
    assert "gives -3.000 ps against -3.010 ps at typ_1p20V_25C" in text
    (tmp_path / "figures.json").write_text(json.dumps(dict(data, revision=None)))
    from span import cli
    assert cli.main(["tree-report", str(tmp_path), "--out", str(tmp_path / "study.rst")]) == 1
