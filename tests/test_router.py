import pytest

from span.router import INSIDE, Column, RouteError, Segment, assign


def test_three_levels_compact_onto_two_tracks():
    low = Segment("a", 1, 3, 1, "M1 line 1")
    middle = Segment("b", 2, 5, 2, "M1 line 2")
    high = Segment("c", 7, 9, 3, "M1 line 3")
    tracks = assign([low, middle, high], [], 2)
    assert tracks == {low: 0, middle: 1, high: 0}


def test_infeasible_row_names_its_segments():
    segments = [Segment(net, 1, 4, level, f"M1 line {level}") for net, level in (("a", 1), ("b", 2), ("c", 3))]
    with pytest.raises(RouteError, match=r"2 track\(s\) do not hold M1 line 3 \(c\)"):
        assign(segments, [], 2)


def test_order_is_kept_where_segments_overlap():
    upper = Segment("b", 1, 4, 3, "M1 line 2")
    lower = Segment("a", 2, 6, 1, "M1 line 1")
    tracks = assign([upper, lower], [], 3)
    assert tracks[lower] < tracks[upper]


def test_same_level_overlap_fails():
    with pytest.raises(RouteError, match="M1 line 1 .a. and M1 line 2 .b. share a track"):
        assign([Segment("a", 1, 3, 2, "M1 line 1"), Segment("b", 2, 4, 2, "M1 line 2")], [], 3)


def test_poly_column_collides_with_metal_beside_it():
    with pytest.raises(RouteError, match="share a track"):
        assign([Segment("a", 1.5, 1.5, 2, "PLCONTV line 1"), Segment("b", 2, 2, 2, "NDCONTH line 2")], [], 3)
    tracks = assign([Segment("a", 1, 1, 2, "PLCONTV line 1"), Segment("b", 2, 2, 2, "NDCONTH line 2")], [], 1)
    assert set(tracks.values()) == {0}


def test_column_to_the_rail_pushes_crossing_wire_inward():
    contact = Segment("VSS", 3, 3, 1, "NDCONT line 1")
    strap = Column("VSS", 3, -INSIDE, 1, "NDCONT line 1")
    wire = Segment("Y", 2, 4, 3, "M1 line 2")
    assert assign([wire, contact], [strap], 2) == {contact: 0, wire: 1}
    with pytest.raises(RouteError, match="do not hold M1 line 2"):
        assign([wire, contact], [strap], 1)


def test_wire_crossing_a_column_fails():
    column = Column("Y", 2, 1, INSIDE, "PIN1 line 5")
    end = Segment("Y", 2, 2, 1, "PIN1 line 5")
    with pytest.raises(RouteError, match=r"M1 line 6 \(A\) crosses PIN1 line 5 \(Y\)"):
        assign([end, Segment("A", 1, 3, 2, "M1 line 6")], [column], 3)


def test_pmos_row_fills_from_the_top():
    outer = Segment("VDD", 1, 1, 8, "PDCONT line 1")
    inner = Segment("Y", 2, 4, 6, "M1 line 2")
    assert assign([outer, inner], [], 3, outward="high") == {outer: 2, inner: 2}
    crossing = Segment("Y", 0, 4, 6, "M1 line 3")
    assert assign([outer, crossing], [], 3, outward="high") == {outer: 2, crossing: 1}
