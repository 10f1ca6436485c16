import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from span import cli

FAULTS = ROOT / "tests" / "faults"


def planted(tmp_path, name):
    """A copy of the sources with one fault patch applied."""
    copy = tmp_path / "copy"
    for folder in ("span", "cells", "tech"):
        shutil.copytree(ROOT / folder, copy / folder)
    result = subprocess.run(["patch", "-p1", "--forward", "--input", str(FAULTS / f"{name}.patch")],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


@pytest.mark.parametrize("name", sorted(path.stem for path in FAULTS.glob("*.patch")))
def test_patch_says_it_is_a_test_bug(name):
    assert (FAULTS / f"{name}.patch").read_text().startswith("Deliberate test bug")


def test_deleted_rule_entry_still_builds(tmp_path):
    copy = planted(tmp_path, "rule_entry_deleted")
    assert "pSD.j" not in (copy / "tech" / "sg13g2.rds").read_text()
    status = cli.main(["build", "--source", str(copy / "cells"), "--rules", str(copy / "tech" / "sg13g2.rds"),
                       "--library", str(copy / "tech" / "library.toml"), "--deltaw", str(copy / "cells" / "deltaw.toml"),
                       "--out", str(tmp_path / "build")])
    assert status == 0
    assert sorted(path.stem for path in (tmp_path / "build" / "gds").glob("*.gds")) == \
        sorted(path.stem for path in (ROOT / "cells").glob("*.sym"))


def test_short_anchor_still_builds(tmp_path):
    # the patched generator runs from the copy, so it must be imported there
    copy = planted(tmp_path, "nmos_anchor_short")
    probe = ("from span import grid, rules, library; "
             "print(grid.anchors(rules.load('tech/sg13g2.rds'), library.load('tech/library.toml')).nmos_bottom)")
    result = subprocess.run([sys.executable, "-c", probe], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["470"]
    result = subprocess.run([sys.executable, "-m", "span.cli", "build", "--out", str(tmp_path / "build")],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


TREE_PROBE = """
import sys
from pathlib import Path
from span import characterise, clock_net, spef, tree

root, folder = Path(sys.argv[1]), Path(sys.argv[2])
folder.mkdir()
(folder / "spx_clkbuf_4.spice").write_text(".subckt spx_clkbuf_4 A X VDD VSS\\n.ends\\n")
(folder / "sg13g2_dfrbpq_1.spice").write_text(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS\\n.ends\\n")
network = tree.trace(clock_net.parse(root / "tests/cases/tree/ticker.v"))
deck = tree.write_deck(network, spef.read(root / "tests/cases/spef/tree.spef"), folder,
                       characterise.CORNERS["typ_1p20V_25C"], 2e-9, "ticker", 80e-12)
delays = {"clock": (66e-12, 66e-12), "root": (190e-12, 190e-12)}
lines = []
for name, (what, pin, edge, wave, start) in deck.measures.items():
    rise, fall = delays.get(what, (330e-12, 332e-12))
    lines.append(f"{name} = {rise if edge == 'rise' else fall}")
result = tree.figures(tree.read_measures(deck, "\\n".join(lines), "ticker"), [sink.instance for sink in network.sinks])
print(round(result["sinks"]["core.done_reg"]["distortion_ps"], 3))
"""


def test_swapped_tree_edges_still_run_and_turn_the_figure(tmp_path):
    # the sink rises 2 ps before it falls, so the patched reader gives +2 ps
    for name, source, expected in (("clean", ROOT, "-2.0"), ("patched", planted(tmp_path, "tree_edge_swap"), "2.0")):
        result = subprocess.run([sys.executable, "-c", TREE_PROBE, str(ROOT), str(tmp_path / name)],
                                cwd=source, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert result.stdout.split() == [expected], name
