import pytest

from conftest import ROOT
from mirror import mirror
from span import cli, compact, draw, grid, symbolic
from span.devices import box
from span.exceptions import LayoutError, clearing_move, crowding, gap, required_space, shifted, trim_free_ends
from span.router import INSIDE, Column, RouteError, Segment, assign

FIXTURE = ROOT / "tests" / "fixtures" / "nand2_1x.sym"
TEMPLATE = ROOT / "tests" / "cases" / "nand2_1x.sp"


def nand2(folder, name="nand2_1x", edit=None, mirrored=False):
    """The NAND2 of the fixture in a cells folder of its own, optionally edited."""
    text = FIXTURE.read_text()
    if mirrored:
        text = mirror(text, name, 2.0)
    if edit:
        text = edit(text)
    (folder / f"{name}.sym").write_text(text)
    (folder / f"{name}.sp").write_text(TEMPLATE.read_text().replace("nand2_1x", name))
    return folder


def drawn(folder, name, shift, rule_table, lib):
    template = symbolic.read_template(folder / f"{name}.sp")
    cell = symbolic.parse(folder / f"{name}.sym", template.widths())
    compacted = compact.compact(cell, template, rule_table, lib, shift)
    return compacted, draw.build(compacted, rule_table, lib)


def metal(layout, origin):
    return [shape for shape in layout.shapes if shape.layer == "Metal1" and shape.origin == origin]


# router

def test_leaning_wire_leaves_the_far_column_free():
    output = Column("YB", 3, 1, INSIDE, "PIN1 line 14")
    end = Segment("YB", 3, 3, 1, "NDCONTH line 6")
    left = Segment("A", 2.5, 2.5, 3, "PIN1 line 13", -1)
    assert assign([end, left], [output], 1) == {end: 0, left: 0}
    with pytest.raises(RouteError, match=r"PIN1 line 13 \(A\) crosses PIN1 line 14 \(YB\)"):
        assign([end, Segment("A", 2.5, 2.5, 3, "PIN1 line 13", 1)], [output], 1)
    with pytest.raises(RouteError, match="crosses"):
        assign([end, Segment("A", 2.5, 2.5, 3, "PIN1 line 13")], [output], 1)


def test_leaning_wire_still_blocks_the_column_it_leans_to():
    output = Column("YB", 2, 1, INSIDE, "PIN1 line 14")
    end = Segment("YB", 2, 2, 1, "NDCONTH line 6")
    with pytest.raises(RouteError, match="crosses"):
        assign([end, Segment("A", 2.5, 2.5, 3, "PIN1 line 13", -1)], [output], 1)
    right = Segment("A", 2.5, 2.5, 3, "PIN1 line 13", 1)
    assert assign([end, right], [output], 1) == {end: 0, right: 0}


# exception 1 on shapes

WIRE = box("Metal1", 685, 990, 845, 1780, "A")
PAD = box("Metal1", 685, 1525, 845, 1875, "A")
OUTPUT = box("Metal1", 890, 550, 1150, 3000, "YB")


@pytest.mark.parametrize("direction", [-1, 1])
def test_moved_wire_keeps_space_over_its_length(rule_table, direction):
    # the blocker lies on the side the wire leaves: right of it for _OFFSETL, left for _OFFSETR
    mirror_x = lambda shape: box("Metal1", 1530 - shape.right, shape.bottom, 1530 - shape.left, shape.top, shape.net)
    group = [WIRE, PAD] if direction < 0 else [mirror_x(WIRE), mirror_x(PAD)]
    blocker = OUTPUT if direction < 0 else mirror_x(OUTPUT)
    move = clearing_move(rule_table, group, direction, [blocker])
    assert move == 135
    for shape in group:
        moved = shifted(shape, direction * move)
        assert gap(moved, blocker) == 180
        assert (moved.bottom, moved.top) == (shape.bottom, shape.top)
        assert gap(shifted(shape, direction * (move - 5)), blocker) < 180


def test_wire_away_from_the_blocker_does_not_move(rule_table):
    assert clearing_move(rule_table, [WIRE, PAD], 1, [OUTPUT]) == 0


def test_crowding_just_past_the_limit(rule_table):
    space = lambda first, second: required_space(rule_table, first, second)
    beside = box("Metal1", 345, 990, 505, 1780, "B")
    assert crowding(space, [WIRE], [beside]) == []
    closer = shifted(beside, 5)
    assert crowding(space, [WIRE], [closer]) == [(WIRE, closer, 5)]
    assert crowding(space, [WIRE], [box("Metal1", 345, 990, 505, 1780, "A")]) == []


def test_free_end_clears_a_contact_column(rule_table):
    column = box("Metal1", -130, 550, 130, 1150, "VSS")
    wire = box("Metal1", 175, 990, 335, 2000, "B")
    trimmed = trim_free_ends(rule_table, wire, True, False, [column])
    # 45 nm apart sideways, so the end must rise sqrt(180^2 - 45^2) = 174.3 nm above the column
    assert (trimmed.bottom, trimmed.top) == (1150 + 175, 2000)
    assert gap(trimmed, column) >= 180
    # clearing the column leaves too little metal for M1.d, so the fixed end grows
    short = box("Metal1", 175, 990, 335, 1700, "B")
    grown = trim_free_ends(rule_table, short, True, False, [column])
    assert (grown.bottom, grown.top) == (1325, 1325 + 565)
    # a free top end is pulled down in the same way
    above = box("Metal1", -130, 2100, 130, 2600, "VDD")
    assert trim_free_ends(rule_table, wire, False, True, [above]).top == 2100 - 175
    assert trim_free_ends(rule_table, wire, False, True, [above]).bottom == 990


def test_free_end_with_no_room_fails(rule_table):
    column = box("Metal1", -130, 550, 130, 1900, "VSS")
    wire = box("Metal1", 175, 990, 335, 1780, "B")
    with pytest.raises(LayoutError, match="free end of B cannot clear"):
        trim_free_ends(rule_table, wire, True, False, [column])


# the NAND2 of Figure 3

@pytest.mark.parametrize("shift", [-120, 0, 220])
@pytest.mark.parametrize("mirrored", [False, True])
def test_nand2_input_wire_moves_whole(rule_table, lib, tmp_path, shift, mirrored):
    name = "nand2_mirror" if mirrored else "nand2_1x"
    compacted, layout = drawn(nand2(tmp_path, name, mirrored=mirrored), name, shift, rule_table, lib)
    wire, = metal(layout, "PIN1 line 13")
    pad, = metal(layout, f"PLCONTV_OFFSET{'R' if mirrored else 'L'} line 8")
    output = [shape for shape in layout.metal("YB")]
    assert min(gap(wire, shape) for shape in output) >= 180
    assert min(gap(pad, shape) for shape in output) >= 180
    assert (wire.left, wire.right) == (pad.left, pad.right)

    # the wire keeps its whole length: down to the inner NMOS track, up past the pad
    row = compacted.rows["nmos"]
    assert wire.bottom == row.tracks[-1] - 80
    assert wire.top >= compacted.rows["channel"].tracks[0] + 80

    # A has left its poly column toward the flag, by the least move that clears YB
    column = next(shape for shape in layout.shapes if shape.layer == "GatPoly" and shape.net == "A"
                  and shape.top - shape.bottom > 1000)
    centre = (wire.left + wire.right) // 2
    moved = (column.left + column.right) // 2 - centre
    assert moved == (135 if not mirrored else -135)
    assert compacted.widen == ({2.5: 105} if not mirrored else {2.0: 105})
    assert layout.width == 1920


def test_nand2_builds_from_the_command_line(tmp_path):
    (tmp_path / "cells").mkdir()
    folder = nand2(tmp_path / "cells")
    for shift in ("-0.12", "0", "0.22"):
        assert cli.main(["build", "--source", str(folder), "--shift", shift, "--out", str(tmp_path / shift), "nand2_1x"]) == 0
        text = (tmp_path / shift / "cdl" / "nand2_1x.cdl").read_text()
        assert ".SUBCKT nand2_1x A B YB VDD VSS" in text


def test_neighbour_pad_is_pushed_when_its_side_is_free(rule_table, lib, tmp_path):
    # without B's pin wire nothing holds B's pad, so it moves left by what
    # A's pad still needs once the grid has made room for B's gate
    lone = lambda text: text.replace("PIN1 1.500 3.000 1.500 4.500\n", "")
    compacted, layout = drawn(nand2(tmp_path, edit=lone), "nand2_1x", 0, rule_table, lib)
    assert compacted.widen == {2.5: 20}
    pad, = metal(layout, "PLCONTV line 6")
    gate = next(shape for shape in layout.shapes if shape.layer == "GatPoly" and shape.net == "B"
                and shape.top - shape.bottom > 1000)
    assert (gate.left + gate.right) // 2 - (pad.left + pad.right) // 2 == 85


def test_flagged_wire_with_metal_on_both_sides_fails(rule_table, lib, tmp_path):
    # a contact on the inner node at column 2.0 stands where A must go
    crowded = lambda text: text.replace("@END", "NDCONTH 2.000 3.000\n@END")
    folder = nand2(tmp_path, edit=crowded)
    with pytest.raises(LayoutError, match=r"nand2_1x.sym:8: A moved off its poly column comes too close to "
                                          r"net\d+ metal of NDCONTH line 23 on the other side"):
        drawn(folder, "nand2_1x", 0, rule_table, lib)
