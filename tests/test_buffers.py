import pytest

from conftest import ROOT
from span import compact, rules, symbolic
from span.exceptions import gap
from span.generate import generate

CELLS = ROOT / "cells"


def compacted(name, folder=CELLS, shift=0, rule_table=None, lib=None):
    template = symbolic.read_template(folder / f"{name}.sp")
    cell = symbolic.parse(folder / f"{name}.sym", template.widths())
    return compact.compact(cell, template, rule_table, lib, shift)


@pytest.mark.parametrize("name, shift", [("spx_buf_2", -100), ("spx_buf_2", 0), ("spx_buf_2", 100),
                                         ("spx_clkbuf_4", 0), ("spx_clkbuf_4", 100)])
def test_inner_node_runs_through_the_channel(rule_table, lib, tmp_path, name, shift):
    result = compacted(name, shift=shift, rule_table=rule_table, lib=lib)
    channel = [(segment, y) for zone, segment, y in result.placed if zone == "channel" and segment.net == "net1"]
    wire = [(segment, y) for segment, y in channel if segment.left == 2.0 and segment.right == 3.5]
    assert len(wire) == 1 and wire[0][1] in result.rows["channel"].tracks

    # the drawn inner node joins the first-stage drains to the second-stage pad, clear of the output
    _, layout = generate(name, shift, rule_table, lib, tmp_path, CELLS)
    inner = layout.metal("net1")
    pad = next(shape for shape in inner if shape.origin.startswith("PLCONTV_OFFSETL"))
    run = next(shape for shape in inner if shape.origin.startswith("M1") and shape.height < shape.width)
    assert run.right == pad.right and run.left < pad.left
    assert min(gap(shape, other) for shape in inner for other in layout.metal("X")) >= 180


def test_channel_too_narrow_for_the_inner_node(rule_table, lib, tmp_path):
    # the output joined below the gate-contact track over the inner node's
    # run needs a second channel track, which the cell has not at +0.10 um
    assert len(compacted("spx_clkbuf_4", shift=100, rule_table=rule_table, lib=lib).rows["channel"].tracks) == 1
    source = (CELLS / "spx_clkbuf_4.sym").read_text().replace("M1 4.0 4.5 6.0 4.5", "M1 3.0 4.0 6.0 4.0")
    (tmp_path / "spx_clkbuf_4.sym").write_text(source)
    (tmp_path / "spx_clkbuf_4.sp").write_text((CELLS / "spx_clkbuf_4.sp").read_text())
    with pytest.raises(compact.CompactError, match=r"spx_clkbuf_4 at deltaW \+0.100 um, channel: 1 track\(s\) do not hold "
                                                   r"M1 line \d+ \(net1\)"):
        compacted("spx_clkbuf_4", tmp_path, 100, rule_table, lib)


def test_cuts_stay_within_the_row_tracks(rule_table, lib, tmp_path):
    # without pSD.j the rows sit lower and the channel holds two tracks, so a
    # pad on the lower one comes near the NMOS cuts of the wider second stage
    text = open(rule_table.source).read()
    text = text.replace("  regle 20 : distance axiale >= 0.30 ;\n", "").replace(
        "20 (pSD,GatPoly) pSD.j Min. pSD space to an NFET gate\n", "")
    table = rules.parse(text, "table without pSD.j")
    result = compacted("spx_buf_2", rule_table=table, lib=lib)
    assert len(result.rows["channel"].tracks) == 2
    _, layout = generate("spx_buf_2", 0, table, lib, tmp_path, CELLS)
    top = result.rows["nmos"].tracks[-1] + 80
    cuts = [shape for shape in layout.shapes if shape.layer == "Cont" and shape.top < 1300]
    assert max(shape.top for shape in cuts) == top
