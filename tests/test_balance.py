import random

import pytest

from span import balance
from span.balance import BalanceError, Point

TYP = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
LOADS = ("half", "std", "double")


def point(shift, width=2.0, flat=1.0, ed=(100.0, 200.0), cell="spx_inv_1", figures=None):
    """A laid-out point with the same mismatch everywhere except `figures`."""
    mismatch = {(corner, load): flat for corner in (TYP, SLOW) for load in LOADS}
    mismatch.update(figures or {})
    return Point(cell, shift, width, None, mismatch, {TYP: ed[0], SLOW: ed[1]})


def refused(shift, cell="spx_inv_1"):
    return Point(cell, shift, None, "NBL.b", {}, {})


# worst case

@pytest.mark.parametrize("tplh, tphl, edge", [(60.0, 64.0, "fall"), (64.0, 60.0, "rise")])
def test_worst_keeps_sign_corner_and_edge(tplh, tphl, edge):
    found = balance.worst(point(0, figures={(TYP, "std"): tplh - tphl}))
    assert found == balance.Worst(tplh - tphl, TYP, "std", edge)
    assert balance.score(point(0, figures={(TYP, "std"): tplh - tphl})) == 4.0


def test_larger_negative_at_slow_beats_positive_at_typ():
    found = balance.worst(point(0, figures={(TYP, "std"): 3.0, (SLOW, "half"): -5.0}))
    assert (found.value, found.corner, found.load, found.edge) == (-5.0, SLOW, "half", "fall")


def test_worst_at_double_load_is_named():
    found = balance.worst(point(0, figures={(TYP, "std"): 0.0, (TYP, "double"): 2.5}))
    assert (found.corner, found.load, found.edge) == (TYP, "double", "rise")


def test_missing_figure_is_named_and_never_zero():
    broken = point(100)
    del broken.mismatch[(SLOW, "double")]
    with pytest.raises(BalanceError, match=r"spx_inv_1 at deltaW \+0.100 um: no mismatch at slow_1p08V_125C, double load"):
        balance.score(broken)
    with pytest.raises(BalanceError, match="slow_1p08V_125C, double"):
        balance.choose([point(0, flat=5.0), broken])


def test_unparsed_figure_raises():
    with pytest.raises(BalanceError, match="not a number"):
        balance.score(point(0, figures={(TYP, "half"): float("nan")}))


def test_refused_point_has_no_score():
    with pytest.raises(BalanceError, match="has no layout: NBL.b"):
        balance.worst(refused(300))


# choice

@pytest.mark.parametrize("best, other, tied", [(1.0, 1.19, True), (1.0, 1.21, False), (3.0, 3.2, True)])
def test_tie_limit(best, other, tied):
    table = [point(0, width=3.0, flat=best), point(100, width=2.0, flat=other)]
    assert balance.choose(table).shift == (100 if tied else 0)


def test_narrower_cell_beats_lower_ed():
    table = [point(0, width=2.0, flat=1.0, ed=(100.0, 200.0)),
             point(100, width=1.5, flat=1.1, ed=(150.0, 300.0)),
             point(200, width=2.0, flat=1.0, ed=(50.0, 100.0))]
    assert balance.choose(table).shift == 100


def test_lower_ed_wins_at_equal_width():
    table = [point(0, ed=(100.0, 200.0)), point(100, ed=(90.0, 210.0)), point(-100, ed=(95.0, 190.0))]
    assert balance.normalised_ed(table[2], table[0]) == pytest.approx(0.95 + 0.95)
    assert balance.choose(table).shift == -100


def test_smaller_shift_wins_at_equal_width_and_ed():
    table = [point(300, flat=0.9), point(-100, flat=1.0), point(100, flat=1.0), point(0, flat=2.0)]
    assert balance.choose(table).shift == -100
    table = [point(0, flat=2.0), point(-200, flat=1.0), point(100, flat=1.1)]
    assert balance.choose(table).shift == 100


def test_choice_does_not_depend_on_order():
    table = [point(shift, width=2.0 - (shift == 200) * 0.5, flat=1.0 + abs(shift) / 1000, ed=(100.0, 200.0 + shift / 10))
             for shift in range(-300, 400, 100)]
    table.append(refused(400))
    expected = balance.choose(table)
    shuffler = random.Random(20)
    for _ in range(20):
        shuffler.shuffle(table)
        assert balance.choose(table) is expected


def test_every_point_refused():
    with pytest.raises(BalanceError, match="no point of spx_inv_1 has a layout"):
        balance.choose([refused(0), refused(100)])
    with pytest.raises(BalanceError, match="no point"):
        balance.choose([])


def test_reference_is_required():
    with pytest.raises(BalanceError, match="no point at deltaW = 0"):
        balance.choose([point(100), point(200)])
    with pytest.raises(BalanceError, match="is refused, so ED has no reference"):
        balance.choose([refused(0), point(100)])


def test_finding_10_mismatch_minimum_beats_ed_minimum():
    table = [point(-100, flat=0.3, ed=(120.0, 240.0)),
             point(0, flat=1.0, ed=(100.0, 200.0)),
             point(200, flat=2.0, ed=(80.0, 160.0))]
    assert balance.choose(table).shift == -100


def test_findings_12_and_20_worse_load_scores():
    unbalanced = point(0, flat=0.0, figures={(TYP, "double"): 6.0})
    even = point(100, flat=1.0)
    assert balance.score(unbalanced) == 6.0
    assert balance.choose([unbalanced, even]) is even


# slope and shift lists

def test_slope():
    inverter = point(0, figures={(TYP, "half"): -1.0, (TYP, "double"): 2.0})
    assert balance.slope(inverter, TYP) == pytest.approx(3 / 17.25)


def test_shift_lists():
    coarse = balance.coarse_shifts(-440, 820)
    assert coarse == list(range(-400, 900, 100)) and len(coarse) == 13
    assert balance.fine_shifts(800, -440, 820) == list(range(700, 830, 10))
    assert balance.fine_shifts(-400, -440, 820) == list(range(-440, -290, 10))
    everything = balance.all_shifts(-440, 820)
    assert len(everything) == 127 and everything[0] == -440 and everything[-1] == 820
