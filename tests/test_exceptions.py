import pytest

from span.devices import box
from span.exceptions import (LayoutError, check_spacing, clearing_move, crowding, required_space, shifted, shorten_ends,
                             spacing_faults, straps)

OUTPUT = box("Metal1", 845, 550, 1105, 3230, "Y")


PAD = box("Metal1", 590, 1525, 850, 1875, "A")


def test_pad_leaves_the_grid_until_space_holds(rule_table):
    assert clearing_move(rule_table, [PAD], -1, [OUTPUT]) == 185
    source = box("Metal1", 335, 550, 595, 3230, "VSS")
    assert clearing_move(rule_table, [PAD], 1, [source]) == 185


def test_pad_with_metal_on_both_sides_is_crowded(rule_table):
    blocker = box("Metal1", 0, 1500, 400, 1900, "VSS")
    move = clearing_move(rule_table, [PAD], -1, [OUTPUT, blocker])
    moved = shifted(PAD, -move)
    space = lambda first, second: required_space(rule_table, first, second)
    assert crowding(space, [moved], [OUTPUT, blocker]) == [(moved, blocker, 175)]


def test_neighbouring_straps_merge(rule_table):
    merged = straps(rule_table, [(335, 595, 550), (700, 960, 600)], 0, "VSS")
    assert [(shape.left, shape.right, shape.bottom, shape.top) for shape in merged] == [(335, 960, 0, 600)]
    apart = straps(rule_table, [(335, 595, 550), (1355, 1615, 550)], 0, "VSS")
    assert len(apart) == 2
    above = straps(rule_table, [(335, 595, 3230), (700, 960, 3180)], 3780, "VDD")
    assert [(shape.bottom, shape.top) for shape in above] == [(3180, 3780)]


def test_line_end_is_shortened(rule_table):
    wire = box("Metal1", 0, 0, 260, 1000, "A")
    other = box("Metal1", 0, 1100, 260, 1300, "B")
    assert shorten_ends(rule_table, wire, 0, 900, [other]).top == 920
    with pytest.raises(LayoutError, match="too close to B even when shortened"):
        shorten_ends(rule_table, wire, 0, 950, [other])


def test_wide_metal_space_in_both_orders(rule_table):
    rail = box("Metal1", 0, -220, 2000, 220, "VSS")
    long_wire = box("Metal1", 0, 440, 1500, 600, "Y")
    short_wire = box("Metal1", 0, 440, 500, 600, "Y")
    assert required_space(rule_table, rail, long_wire) == 220
    assert required_space(rule_table, long_wire, rail) == 220
    assert required_space(rule_table, rail, short_wire) == 180
    assert required_space(rule_table, short_wire, rail) == 180


def test_spacing_self_check(rule_table):
    first = box("Metal1", 0, 0, 260, 500, "A")
    second = box("Metal1", 360, 0, 620, 500, "B")
    same = box("Metal1", 360, 0, 620, 500, "A")
    assert len(spacing_faults(rule_table, [first, second])) == 1
    assert len(spacing_faults(rule_table, [second, first])) == 1
    assert spacing_faults(rule_table, [first, same]) == []
    with pytest.raises(LayoutError, match="cell: A and B Metal1 0.100 um apart, 0.180 um needed"):
        check_spacing(rule_table, [first, second], "cell")


def test_space_just_past_the_limit(rule_table):
    first = box("Metal1", 0, 0, 260, 500, "A")
    assert spacing_faults(rule_table, [first, box("Metal1", 440, 0, 700, 500, "B")]) == []
    assert len(spacing_faults(rule_table, [first, box("Metal1", 435, 0, 695, 500, "B")])) == 1


def test_wide_metal_thresholds(rule_table):
    rail = box("Metal1", 0, -220, 2000, 220, "VSS")
    assert required_space(rule_table, rail, box("Metal1", 0, 440, 1000, 600, "Y")) == 180
    assert required_space(rule_table, rail, box("Metal1", 0, 440, 1005, 600, "Y")) == 220
    strip = box("Metal1", 0, -150, 2000, 150, "VSS")
    assert required_space(rule_table, strip, box("Metal1", 0, 440, 1500, 600, "Y")) == 180
    assert required_space(rule_table, box("Metal1", 0, -155, 2000, 150, "VSS"), box("Metal1", 0, 440, 1500, 600, "Y")) == 220
