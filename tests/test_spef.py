import re

import pytest

from conftest import ROOT
from span import spef

CASES = ROOT / "tests" / "cases" / "spef"


@pytest.fixture(scope="module")
def tree():
    return spef.read(CASES / "tree.spef")


def damaged(tmp_path, old, new):
    text = (CASES / "tree.spef").read_text()
    assert old in text
    path = tmp_path / "tree.spef"
    path.write_text(text.replace(old, new, 1))
    return path


# reading

def test_names_are_unescaped(tree):
    assert tree.design == "ticker"
    assert set(tree.nets) == {"clk", "core.clk_root"}
    assert tree.ports == {"clk": "I", "done": "O"}
    clock = tree.nets["core.clk_root"]
    assert list(clock.pins) == ["clkbuf_0_core.clk:X", "core.count[0]$_DFF_P_:CLK",
                                "core.count[1]$_DFF_P_:CLK", "core.done_reg:CLK"]
    assert "core.clk_root:3" in clock.caps
    assert spef.unescape(r"core\/next\[0\]") == "core/next[0]"


def test_coupling_is_grounded_on_own_node(tree):
    clock = tree.nets["core.clk_root"]
    assert clock.caps["core.clk_root:3"] == pytest.approx(3e-15)
    assert clock.caps["core.clk_root:4"] == pytest.approx(6e-15)
    assert "core.flag_reg:D" not in clock.caps
    assert tree.nets["clk"].caps["clk:2"] == pytest.approx(3e-15)


def test_units_give_farads_and_ohms(tree):
    clock = tree.nets["core.clk_root"]
    assert clock.total == pytest.approx(18e-15)
    assert sum(clock.caps.values()) == pytest.approx(clock.total)
    assert clock.resistors[0] == ("clkbuf_0_core.clk:X", "core.clk_root:1", 50.0)


def test_femtofarad_file_gives_same_farads(tree):
    scaled = spef.read(CASES / "tree_ff.spef")
    for name, net in tree.nets.items():
        assert scaled.nets[name].total == pytest.approx(net.total)
        assert scaled.nets[name].caps == pytest.approx(net.caps)


def test_kilohm_scales_resistors(tree, tmp_path):
    scaled = spef.read(damaged(tmp_path, "*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"))
    ohms = [resistor[2] for resistor in tree.nets["clk"].resistors]
    assert [resistor[2] for resistor in scaled.nets["clk"].resistors] == pytest.approx([value * 1e3 for value in ohms])


def test_driver_is_found(tree):
    assert tree.nets["core.clk_root"].driver == "clkbuf_0_core.clk:X"
    assert tree.nets["clk"].driver == "clk"


def test_elmore_delay_by_hand(tree):
    # path to core.count[1]$_DFF_P_:CLK is X -50- :1 -20- :2 -30- :3 -40- CLK
    # capacitance in fF, coupling grounded: X 1, :1 2, :2 3, :3 3, :4 6, each CLK 1
    # below the 50 ohm: 18 - 1 = 17 fF, so 50 * 17 = 850 ohm fF
    # below the 20 ohm: 17 - 2 = 15 fF, so 20 * 15 = 300 ohm fF
    # below the 30 ohm: :3 3 + two CLK 2 = 5 fF, so 30 * 5 = 150 ohm fF
    # below the 40 ohm: one CLK 1 fF, so 40 * 1 = 40 ohm fF
    # total 1340 ohm fF = 1.34 ps
    clock = spef.net(tree, "core.clk_root")
    assert spef.elmore(clock, "core.count[1]$_DFF_P_:CLK") == pytest.approx(1.34e-12, rel=0.05)


# failures

@pytest.mark.parametrize("old, new, message", [
    ("2 *2:1 *2:2 20 ", "2 *2:1 *2:2 ", ":63: a *RES line has 4 fields, this one has 3: 2 *2:1 *2:2"),
    ("6 *2:2 0.003", "6 *2:2 0.0O3", ":56: capacitance 0.0O3 is not a number: 6 *2:2 0.0O3"),
    ("*I *13:CLK I", "*I *14:CLK I", ":49: name map index *14 is not defined: *I *14:CLK I"),
    ("20 \n*END\n", "20 \n", ":30: *D_NET without *END: *D_NET *1 0.005"),
    ("10 \n*END\n", "10 \n", ":44: *D_NET without *END: *D_NET *2 0.018"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF", ":12: unknown unit XF for *C_UNIT"),
    ("*C_UNIT 1 PF\n", "", "the header has no *C_UNIT"),
    ("*L_UNIT 1 HENRY", "*L_UNIT 1 HENRY\n*X_UNIT 1 NS", ":15: unknown keyword *X_UNIT"),
    ("*END\n\n*D_NET *2", "*END\nstray\n*D_NET *2", ":43: line outside any known section: stray"),
    ("*D_NET *1 0.005", "*R_NET *1 0.005", ":30: *R_NET is legal SPEF but is not supported"),
    ("9 *2:3 *1:2", "9 *15:A *1:2", ":59: coupling capacitor with neither of its nodes on net core.clk_root"),
])
def test_unparsed_text_fails(tmp_path, old, new, message):
    path = damaged(tmp_path, old, new)
    with pytest.raises(spef.SpefError, match=re.escape(message)):
        spef.read(path)


def test_two_drivers_fail(tmp_path):
    clock = spef.read(damaged(tmp_path, "*I *13:CLK I", "*I *13:CLK O")).nets["core.clk_root"]
    message = ":44: net core.clk_root has 2 drivers (clkbuf_0_core.clk:X, core.done_reg:CLK)"
    with pytest.raises(spef.SpefError, match=re.escape(message)):
        clock.driver


def test_absent_net_fails(tree):
    with pytest.raises(spef.SpefError, match=re.escape(f"net core.clk_leaf is not in {CASES / 'tree.spef'}")):
        spef.net(tree, "core.clk_leaf")


def test_missing_file_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="6_final.spef: no such SPEF file"):
        spef.read(tmp_path / "6_final.spef")


@pytest.mark.parametrize("old, new, message", [
    ("7 *2:4 *13:CLK 10 \n", "",
     "core.done_reg:CLK of net core.clk_root has no resistor path to the driver clkbuf_0_core.clk:X"),
    ("7 *2:4 *13:CLK 10 \n", "7 *2:4 *13:CLK 10 \n8 *2:1 *2:4 5 \n",
     "the resistors of net core.clk_root form a loop at core.clk_root:4"),
])
def test_broken_tree_fails(tmp_path, old, new, message):
    clock = spef.read(damaged(tmp_path, old, new)).nets["core.clk_root"]
    with pytest.raises(spef.SpefError, match=re.escape(message)):
        spef.elmore(clock, "core.count[1]$_DFF_P_:CLK")
