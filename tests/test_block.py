import pytest

from conftest import ROOT
from span import clock_net, gate_sim

CASES = ROOT / "tests" / "cases" / "block"
CELLS = ["spx_inv_1", "spx_buf_2", "spx_clkbuf_4", "spx_inv_4"]


@pytest.fixture
def cells():
    return list(CELLS)


def check_clock(netlist, cells):
    return clock_net.main([str(netlist), "--cells"] + cells)


# clock net

def test_chain_passes_in_order(cells, capsys):
    assert check_clock(CASES / "chain_good.v", cells) == 0
    out = capsys.readouterr().out
    listed = [line.split()[2] for line in out.splitlines() if line.split()[0].isdigit() and " -> " in line]
    assert listed == CELLS + ["spx_clkbuf_4", "spx_clkbuf_4"]
    assert "6 spx instances, 2 flip-flop clock pins" in out

    traced = clock_net.trace(clock_net.parse(CASES / "chain_good.v"))
    assert [stage.instance.name for stage in traced.stages[:4]] == [f"chain.chain_{index}" for index in range(4)]
    assert traced.ends == {"clknet_leaf_0": 1, "clknet_leaf_1": 1}
    assert not traced.stray


def test_cell_off_the_path_fails(cells, capsys):
    assert check_clock(CASES / "chain_off_path.v", cells) == 1
    err = capsys.readouterr().err
    assert "spx_buf_2 is built but has no clock-chain instance on the clock path" in err
    assert "spx_inv_1" not in err


def test_absent_cell_fails(cells, capsys):
    assert check_clock(CASES / "chain_good.v", cells + ["spx_nand2_1"]) == 1
    assert "spx_nand2_1 is built but has no clock-chain instance" in capsys.readouterr().err


def test_tree_buffer_does_not_stand_in_for_the_chain(cells, capsys):
    assert check_clock(CASES / "chain_tree_buffer_only.v", cells) == 1
    assert "spx_clkbuf_4 is built but has no clock-chain instance" in capsys.readouterr().err


def test_chain_without_flip_flop_fails(cells, capsys):
    assert check_clock(CASES / "chain_no_flop.v", cells) == 1
    err = capsys.readouterr().err
    assert "reaches no flip-flop" in err
    assert "1 flip-flop clock pin is not at the end of the clock path" in err


def test_missing_netlist_fails(cells, tmp_path, capsys):
    assert check_clock(tmp_path / "6_final.v", cells) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_garbled_statement_fails(cells, capsys):
    assert check_clock(CASES / "chain_garbled.v", cells) == 1
    assert "chain_garbled.v:16: cannot parse the connections" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    (" wire _0_;", " (* keep *) wire _0_;", ":12: cannot parse statement"),
    (" assign count[1] = _2_;", " assign count[1] = _2_ & en;", ":52: cannot parse assignment"),
    ("endmodule", "endmodule\nstray", ":54: text outside the module"),
    ("endmodule", "", "0 modules"),
    (" input clk;", " input clock;", "no input clk"),
])
def test_unparsed_text_fails(tmp_path, old, new, message):
    text = (CASES / "chain_good.v").read_text()
    assert old in text
    path = tmp_path / "6_final.v"
    path.write_text(text.replace(old, new))
    with pytest.raises(clock_net.NetlistError, match=message):
        clock_net.trace(clock_net.parse(path))


# gate-level simulation

def simulate(netlist, tmp_path, **paths):
    arguments = [str(netlist), "--work", str(tmp_path / "work")]
    defaults = {"testbench": ROOT / "block" / "counter" / "counter_tb.v",
                "model": ROOT / "block" / "counter" / "counter_model.v",
                "models": ROOT / "verilog"}
    for option, path in {**defaults, **paths}.items():
        arguments += [f"--{option}", str(path)]
    return gate_sim.main(arguments)


def test_small_counter_passes(tmp_path, capsys):
    assert simulate(CASES / "counter_gates.v", tmp_path) == 0
    assert capsys.readouterr().out.strip() == "PASS 300 cycles"


def test_ignored_enable_fails(tmp_path, capsys):
    assert simulate(CASES / "counter_no_enable.v", tmp_path) == 1
    assert "FAIL cycle" in capsys.readouterr().err


def test_missing_netlist_stops_simulation(tmp_path, capsys):
    assert simulate(tmp_path / "6_final.v", tmp_path) == 1
    assert "6_final.v: no such file" in capsys.readouterr().err


def test_missing_model_stops_simulation(tmp_path, capsys):
    assert simulate(CASES / "counter_gates.v", tmp_path, model=tmp_path / "counter_model.v") == 1
    assert "counter_model.v: no such file" in capsys.readouterr().err


def test_compile_error_fails(tmp_path, capsys):
    assert simulate(CASES / "chain_garbled.v", tmp_path) == 1
    err = capsys.readouterr().err
    assert "iverilog failed" in err
    assert "chain_garbled.v:18: syntax error" in err
