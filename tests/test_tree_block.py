import re
import shutil

import pytest

from conftest import ROOT
from span import characterise, cli, clock_net, spef, tree

CASES = ROOT / "tests" / "cases" / "tree"
NETLIST = CASES / "pulse_top.v"
CONSTRAINTS = CASES / "pulse_top.sdc"
PARASITICS = CASES / "pulse_top.spef"
INSERTED = "clkbuf_0_core/clk_local"
SINKS = ["core/state[0]$_DFF_PN0_", "core/state[1]$_DFF_PN0_"]
CORNER = characterise.CORNERS["typ_1p20V_25C"]


def spef_names(parasitics):
    instances = {pin.rsplit(":", 1)[0] for net in parasitics.nets.values() for pin in net.pins
                 if pin not in net.ports}
    return set(parasitics.nets), instances


@pytest.fixture
def block(tmp_path):
    folder = tmp_path / "block"
    folder.mkdir()
    for suffix, source in (("v", NETLIST), ("sdc", CONSTRAINTS), ("spef", PARASITICS)):
        shutil.copy(source, folder / f"6_final.{suffix}")
    return folder


@pytest.fixture
def flow_home(tmp_path, monkeypatch):
    # placeholders where the flow's platform keeps the kit Liberty
    folder = tmp_path / "flow"
    lib = folder / "platforms" / "ihp-sg13g2" / "lib"
    lib.mkdir(parents=True)
    for corner in characterise.CORNERS:
        (lib / f"sg13g2_stdcell_{corner}.lib").write_text("library (placeholder) { }\n")
    monkeypatch.setenv("FLOW_HOME", str(folder))
    monkeypatch.chdir(ROOT)
    return folder


def write_sdc(tmp_path, text):
    path = tmp_path / "6_final.sdc"
    path.write_text(text)
    return path


CLOCK = "create_clock -name clk -period 4.0000 [get_ports {clk}]\n"


# the netlist

def test_hierarchical_netlist_is_flattened_under_its_top():
    netlist = clock_net.parse(NETLIST)
    assert netlist.module == "pulse_top"
    cells = {instance.name: instance for instance in netlist.instances}
    assert set(cells) == {"input1", "core/clock_buffer", f"core/{INSERTED}"} | set(SINKS)
    assert netlist.net(cells["core/clock_buffer"].pins["A"]) == "clk"
    assert netlist.net(cells[SINKS[0]].pins["D"]) == "net1"
    assert netlist.net(cells[SINKS[1]].pins["Q"]) == "pulse"
    assert cells["core/clock_buffer"].path == "core/clock_buffer"


def test_inserted_tree_cells_take_the_names_of_the_spef():
    netlist = clock_net.parse(NETLIST)
    renamed = clock_net.match_names(netlist, *spef_names(spef.read(PARASITICS)))
    assert renamed == {INSERTED: (("core",), INSERTED), "clknet_0_core/clk_local": (("core",), "clknet_0_core/clk_local")}
    network = tree.trace(netlist, "clk")
    assert network.root.instance == "core/clock_buffer"
    assert [stage.instance for stage in network.stages] == ["core/clock_buffer", INSERTED]
    assert network.stages[1].path == "core/clkbuf_0_core\\/clk_local"
    assert network.nets == ["clk", "core/clk_local", "clknet_0_core/clk_local"]
    assert [sink.instance for sink in network.sinks] == SINKS
    parasitics = spef.read(PARASITICS)
    for name in network.nets:
        tree.check_pins(network, netlist, spef.net(parasitics, name), name)


def test_a_flat_netlist_keeps_its_names():
    netlist = clock_net.parse(CASES / "ticker.v")
    assert netlist.module == "ticker" and not netlist.written
    assert clock_net.parse(CASES / "ticker.v", "ticker").module == "ticker"
    with pytest.raises(clock_net.NetlistError, match="no module counter"):
        clock_net.parse(CASES / "ticker.v", "counter")


SPARE = "module spare (clk);\n input clk;\n sg13g2_buf_1 keep (.A(clk));\nendmodule\n"


def test_two_candidate_tops_fail_unless_one_is_named(tmp_path):
    path = tmp_path / "6_final.v"
    path.write_text(NETLIST.read_text() + SPARE)
    with pytest.raises(clock_net.NetlistError, match=re.escape("found pulse_top, spare; name it with --top")):
        clock_net.parse(path)
    assert clock_net.parse(path, "pulse_top").module == "pulse_top"
    assert [instance.name for instance in clock_net.parse(path, "spare").instances] == ["keep"]


@pytest.mark.parametrize("old, new, top, message", [
    ("", "", "absent_top", "no module absent_top (modules: pulse_top, pulse_core)"),
    (" wire clk_local;", " wire clk_local;\n pulse_top loop (.clk(clk));", None,
     "found none, every module is instantiated by another"),
    (" wire clk_local;", " wire clk_local;\n pulse_top loop (.clk(clk));", "pulse_top",
     "module pulse_top instantiates itself through pulse_top -> pulse_core -> pulse_top"),
    (".trigger(net1)", ".trigger(net1),\n    .enable(net1)", None, "connects enable, which is not a port of module pulse_core"),
    ("module pulse_core", "module pulse_top", None, "module pulse_top is defined twice"),
])
def test_a_missing_or_broken_top_fails(tmp_path, old, new, top, message):
    path = tmp_path / "6_final.v"
    path.write_text(NETLIST.read_text().replace(old, new))
    with pytest.raises(clock_net.NetlistError, match=re.escape(message)):
        clock_net.parse(path, top)


def test_clock_net_command_takes_the_top(tmp_path, capsys):
    path = tmp_path / "6_final.v"
    path.write_text(NETLIST.read_text() + SPARE)
    assert clock_net.main([str(path), "--cells", "spx_clkbuf_4"]) == 1
    assert "name it with --top" in capsys.readouterr().err
    assert clock_net.main([str(path), "--cells", "spx_clkbuf_4", "--top", "pulse_top"]) == 1
    assert "spx_clkbuf_4 is built but has no clock-chain instance" in capsys.readouterr().err


# the clock's edge

def test_clock_port_and_transition_come_from_the_sdc():
    edge = tree.clock_edge(CONSTRAINTS)
    assert (edge.port, edge.period) == ("clk", pytest.approx(4e-9))
    assert edge.slew == pytest.approx(80e-12)
    assert edge.origin == f"{CONSTRAINTS}:9"


def test_a_transition_on_all_inputs_reaches_the_clock(tmp_path):
    path = write_sdc(tmp_path, CLOCK + "set_input_transition 0.05 [all_inputs]\n")
    assert tree.clock_edge(path).slew == pytest.approx(50e-12)
    path = write_sdc(tmp_path, CLOCK + "set_input_transition -max 0.05 [all_inputs]\n"
                               "set_input_transition -min 0.02 [get_ports clk]\n")
    assert tree.clock_edge(path).slew == pytest.approx(50e-12)


def test_bus_ports_of_write_sdc_are_read(tmp_path):
    path = write_sdc(tmp_path, CLOCK + "set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay "
                               "[get_ports {count[0]}]\n"
                               "set_input_transition 0.0600 [get_ports {data[1] clk}]\n"
                               "set_input_transition 0.0200 [get_ports {data[0]}]\n")
    assert tree.clock_edge(path).slew == pytest.approx(60e-12)


def test_options_give_the_clock_port_and_transition(tmp_path):
    path = write_sdc(tmp_path, CLOCK + "create_clock -name fast -period 2.0000 [get_ports {clk_fast}]\n"
                               "set_input_transition 0.0300 [get_ports {clk_fast}]\n")
    with pytest.raises(tree.TreeError, match="2 clocks on ports, so the clock port is not known; name it with --clock"):
        tree.clock_edge(path)
    edge = tree.clock_edge(path, "clk_fast")
    assert (edge.port, edge.period, edge.slew) == ("clk_fast", pytest.approx(2e-9), pytest.approx(30e-12))
    edge = tree.clock_edge(path, "clk_fast", 45e-12)
    assert (edge.slew, edge.origin) == (pytest.approx(45e-12), "--clock-slew")
    with pytest.raises(tree.TreeError, match="0 create_clock commands on the port clk_slow"):
        tree.clock_edge(path, "clk_slow", 45e-12)
    with pytest.raises(tree.TreeError, match="--clock-slew -5 ps is not a transition"):
        tree.clock_edge(path, "clk", -5e-12)


# the flow's gcd design sets no transition, which a timer takes as a 0 ps step
def test_a_clock_without_a_transition_stops_and_names_the_option(tmp_path, block, flow_home, capsys):
    no_edge = CLOCK + "set_input_transition 0.08 [all_inputs -no_clocks]\nset_input_transition 0.08 [get_ports {trigger}]\n"
    path = write_sdc(tmp_path, no_edge)
    with pytest.raises(tree.TreeError, match=re.escape("no set_input_transition on the clock port clk, and a timer "
                                                       "takes a missing transition as a 0 ps step; give the clock's "
                                                       "edge with --clock-slew PS")):
        tree.clock_edge(path)
    assert tree.clock_edge(path, slew=80e-12).slew == pytest.approx(80e-12)

    # the command stops before signoff extracts anything
    (block / "6_final.sdc").write_text(no_edge)
    runs = block.parent / "runs"
    assert cli.main(["tree", "--block", str(block), "--design", "pulse", "--runs", str(runs),
                     "--config", "absent.toml"]) == 1
    assert "--clock-slew PS" in capsys.readouterr().err
    assert not runs.exists()


@pytest.mark.parametrize("line, message", [
    ("set_input_transition 0.o8 [get_ports {clk}]", "cannot read the transition '0.o8' of set_input_transition"),
    ("set_input_transition [get_ports {clk}]", "set_input_transition takes a value and a port list"),
    ("set_input_transition 0.08 [get_ports $clock_port]", "cannot read the ports of set_input_transition"),
    ("set_input_transition -rise 0.08 [get_ports {clk}]", "no set_input_transition on the clock port clk"),
    ("set_input_transition -rise 0.08 [get_ports {clk}]\nset_input_transition -fall 0.06 [get_ports {clk}]",
     "rises in 80 ps and falls in 60 ps"),
    ("set_input_transition -clock clk 0.08 [get_ports {clk}]", "takes no option -clock here"),
    ("set_input_transition 0.08 [get_ports {clk}", "cannot read the SDC command"),
    ("set_input_transition 0.08 [get_ports clk[0]]", "cannot read the ports of set_input_transition"),
    ("set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {clk}]", "set_driving_cell drives the clock port clk"),
    ("set_units -time ps", "the SDC's time unit is ps"),
])
def test_a_garbled_transition_fails(tmp_path, line, message):
    path = write_sdc(tmp_path, CLOCK + line + "\n")
    with pytest.raises(tree.TreeError, match=re.escape(message)):
        tree.clock_edge(path)


@pytest.mark.parametrize("clock, message", [
    ("create_clock -name clk -period $clk_period [get_ports {clk}]", "cannot read the period '$clk_period'"),
    ("create_clock -name clk -period 4 $clk_port", "cannot read the port of create_clock $clk_port"),
    ("create_clock -name clk -period 4 -waveform {1 3} [get_ports {clk}]", "waveform {1 3} is not {0 2}"),
    ("create_clock -name clk -period 4 [get_ports {clk clk2}]", "create_clock is not on one named port"),
    ("create_clock -name virtual -period 4", "0 clocks on ports"),
])
def test_a_garbled_clock_fails(tmp_path, clock, message):
    path = write_sdc(tmp_path, clock + "\nset_input_transition 0.08 [all_inputs]\n")
    with pytest.raises(tree.TreeError, match=re.escape(message)):
        tree.clock_edge(path)


def test_a_missing_sdc_fails(tmp_path):
    with pytest.raises(tree.TreeError, match="no such SDC file"):
        tree.clock_edge(tmp_path / "6_final.sdc")


def test_deck_ramp_follows_the_clock_slew(tmp_path):
    netlist = clock_net.parse(NETLIST)
    parasitics = spef.read(PARASITICS)
    clock_net.match_names(netlist, *spef_names(parasitics))
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "sg13g2_buf_4.spice").write_text(".subckt sg13g2_buf_4 A X VDD VSS\n.ends\n")
    (folder / "sg13g2_dfrbpq_1.spice").write_text(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\n.ends\n")
    deck = tree.write_deck(tree.trace(netlist, "clk"), parasitics, folder, CORNER, 2e-9, "pulse", 45e-12)
    assert "pulse(0 1.2 5e-10 7.5e-11 7.5e-11 9.25e-10 2e-09)" in deck.text
    assert "* clkbuf_0_core/clk_local" in deck.text
    with pytest.raises(tree.TreeError, match="does not fit the deck's 2 ns clock period"):
        tree.write_deck(tree.trace(netlist, "clk"), parasitics, folder, CORNER, 2e-9, "pulse", 700e-12)


# OpenSTA

def test_sta_script_links_the_top_and_reads_the_flows_liberty(tmp_path, block, flow_home):
    netlist = clock_net.parse(block / "6_final.v")
    renamed = clock_net.match_names(netlist, *spef_names(spef.read(block / "6_final.spef")))
    network = tree.trace(netlist, "clk")
    folder = tmp_path / "sta"
    pins = tree.write_sta(block, CORNER, network, folder, netlist.module, 45e-12, renamed)
    script = (folder / "arrivals.tcl").read_text()
    kit = flow_home / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert script.splitlines()[:2] == [f"read_liberty {kit.resolve()}",
                                       f"read_liberty {(ROOT / 'lib' / 'spx_typ_1p20V_25C.lib').resolve()}"]
    assert "link_design {pulse_top}" in script
    assert "link_design counter" not in script
    assert f"read_spef {(folder / 'hierarchical.spef').resolve()}" in script
    assert "set_input_transition 0.045 [get_ports {clk}]" in script
    assert "report_arrival -digits 6 [get_pins {core/clkbuf_0_core\\/clk_local/A}]" in script
    assert "report_arrival -digits 6 [get_pins {core/state[1]$_DFF_PN0_/CLK}]" in script
    assert (f"{INSERTED}:X", "get_pins", "core/clkbuf_0_core\\/clk_local/X") in pins

    # OpenSTA finds the inserted cells under core, where the netlist puts them
    names = (folder / "hierarchical.spef").read_text()
    assert "*11 core/clkbuf_0_core\\/clk_local\n" in names
    assert "*3 core/clknet_0_core\\/clk_local\n" in names
    assert "*10 core/clock_buffer\n" in names


def test_a_flat_block_gives_opensta_its_own_spef(tmp_path, flow_home):
    netlist = clock_net.parse(CASES / "ticker.v")
    renamed = clock_net.match_names(netlist, *spef_names(spef.read(ROOT / "tests/cases/spef/tree.spef")))
    assert renamed == {}
    assert tree.sta_parasitics(ROOT / "tests/cases/spef/tree.spef", renamed, tmp_path / "x.spef") == \
        (ROOT / "tests/cases/spef/tree.spef").resolve()


def test_missing_flow_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(tree.TreeError, match="FLOW_HOME is not set"):
        tree.kit_liberty("typ_1p20V_25C")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    expected = tmp_path / "nokit" / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    with pytest.raises(tree.TreeError, match=re.escape(f"{expected}: no such file")):
        tree.kit_liberty("typ_1p20V_25C")


def test_opensta_missing_a_spef_name_fails():
    log = "Warning 1650: 6_final.spef line 606, net clknet_0_core\\/clk_local not found.\n"
    assert tree.SPEF_MISS.search(log)
    assert not tree.SPEF_MISS.search("Warning 1234: something else.\n")


# the whole block, up to the decks

def test_measure_names_the_top_clock_and_liberty(block, flow_home):
    result = tree.measure(block, block, block, [], "pulse")
    assert (result["top"], result["clock"], result["clock_slew_ps"]) == ("pulse_top", "clk", 80.0)
    assert result["clock_slew_from"] == f"{block / '6_final.sdc'}:9"
    assert result["root"] == "core/clock_buffer" and result["sinks"] == SINKS
    result = tree.measure(block, block, block, [], "pulse", top="pulse_top", clock="clk", slew=45e-12)
    assert (result["clock_slew_ps"], result["clock_slew_from"]) == (45.0, "--clock-slew")
    result["corners"] = {"typ_1p20V_25C": {"sinks": {"a": {"rise_ps": 1.0, "fall_ps": 2.0, "distortion_ps": -1.0,
                                                            "sta_ps": -1.5}},
                                           "chain": {"rise_ps": 0.0, "fall_ps": 0.0, "distortion_ps": 0.0,
                                                     "sta_ps": 0.0}, "seconds": 1.0}}
    result["liberty"] = {"typ_1p20V_25C": ["flow/sg13g2_stdcell_typ_1p20V_25C.lib", "lib/spx_typ_1p20V_25C.lib"]}
    text = tree.report(result)
    assert "top module pulse_top, clock port clk with a 45 ps transition (20% to 80%) from --clock-slew" in text
    assert ("Liberty read by OpenSTA at typ_1p20V_25C: flow/sg13g2_stdcell_typ_1p20V_25C.lib, "
            "lib/spx_typ_1p20V_25C.lib") in text


def test_a_netlist_name_missing_from_the_spef_fails(block, flow_home):
    (block / "6_final.spef").write_text(PARASITICS.read_text().replace("*11 clkbuf_0_core\\/clk_local",
                                                                       "*11 clkbuf_0_other"))
    with pytest.raises(tree.TreeError, match=re.escape("only in the netlist: ['core/clkbuf_0_core/clk_local:A']")):
        tree.measure(block, block, block, [], "pulse")
