import pytest

from span import grid, rules


def edited(rule_table, old, new):
    """The rule table with one entry's text replaced."""
    text = open(rule_table.source).read()
    assert old in text
    return rules.parse(text.replace(old, new), "edited table")


def test_nmos_anchor_terms(rule_table, lib):
    value = lambda name: grid.nm(rule_table.value(name))
    tie = grid.nm(lib.tie_height) // 2
    frame = grid.anchors(rule_table, lib)
    assert frame.nmos_terms == {
        "Act.b": tie + value("Act.b"),
        "pSD.d": grid.nm(lib.psd_tie.top) + value("pSD.d"),
        "pSD.j": grid.nm(lib.psd_tie.top) + value("pSD.j"),
        "Gat.c+Gat.d": tie + value("Gat.d") + value("Gat.c"),
        "Cnt.f": value("Cnt.a") // 2 + value("Cnt.f") + value("Gat.c"),
    }
    assert frame.nmos_terms == {"Act.b": 360, "pSD.d": 360, "pSD.j": 480, "Gat.c+Gat.d": 400, "Cnt.f": 370}
    assert frame.nmos_bottom == 480


def test_pmos_anchor_terms(rule_table, lib):
    value = lambda name: grid.nm(rule_table.value(name))
    height = grid.nm(lib.site_height)
    tie = grid.nm(lib.tie_height) // 2
    frame = grid.anchors(rule_table, lib)
    assert frame.pmos_terms == {
        "Act.b": height - tie - value("Act.b"),
        "pSD.c": grid.nm(lib.psd.top) - value("pSD.c"),
        "pSD.i": grid.nm(lib.psd.top) - value("pSD.i"),
        "Gat.c+Gat.d": height - tie - value("Gat.d") - value("Gat.c"),
        "Cnt.f": height - value("Cnt.a") // 2 - value("Cnt.f") - value("Gat.c"),
    }
    assert frame.pmos_terms == {"Act.b": 3420, "pSD.c": 3420, "pSD.i": 3300, "Gat.c+Gat.d": 3380, "Cnt.f": 3410}
    assert frame.pmos_top == 3300


def test_contact_pitch(rule_table):
    assert grid.contact_pitch(rule_table) == 510


def test_rows_at_zero_shift(rule_table, lib):
    nmos, channel, pmos = grid.device_rows(rule_table, lib, 740, 1120, 0)
    assert (nmos.bottom, nmos.top, pmos.bottom, pmos.top) == (480, 1220, 2180, 3300)
    assert pmos.bottom - nmos.top == 960
    assert (nmos.y00, nmos.ytop, nmos.tracks) == (630, 1070, [630, 1070])
    assert (pmos.y00, pmos.ytop, len(pmos.tracks)) == (2330, 3150, 3)
    assert channel.tracks == [1700]


def test_rows_follow_shift(rule_table, lib):
    base = grid.device_rows(rule_table, lib, 740, 1120, 0)
    moved = grid.device_rows(rule_table, lib, 740, 1120, 100)
    assert moved[0].top - base[0].top == 100
    assert moved[2].bottom - base[2].bottom == 100
    assert moved[1].tracks[0] - base[1].tracks[0] == 100


def test_shift_range(rule_table):
    assert grid.deltaw_range(rule_table, [740], [1120]) == (-440, 820)
    grid.check_deltaw(-440, rule_table, [740], [1120])
    grid.check_deltaw(820, rule_table, [740], [1120])
    with pytest.raises(grid.GridError, match=r"-0\.450 um is below the NMOS minimum-width limit -0\.440"):
        grid.check_deltaw(-450, rule_table, [740], [1120])
    with pytest.raises(grid.GridError, match=r"\+0\.830 um is above the PMOS minimum-width limit \+0\.820"):
        grid.check_deltaw(830, rule_table, [740], [1120])
    with pytest.raises(grid.GridError, match="step"):
        grid.check_deltaw(5, rule_table, [740], [1120])


def test_free_window(rule_table, lib):
    assert grid.strip_width(rule_table, lib) == 380
    assert grid.free_window(rule_table, lib, 740, 1120) == (-120, 220)


@pytest.mark.parametrize("shift", [-120, 0, 220])
def test_no_setback_inside_window(rule_table, lib, shift):
    assert grid.side_setback(rule_table, lib, 1220 + shift, 2180 + shift) == 105


@pytest.mark.parametrize("shift, least", [(-130, 380 + 80), (230, 380 + 80), (750, 380 + 310), (-440, 380 + 310)])
def test_setback_outside_window(rule_table, lib, shift, least):
    # NW.c or NW.d binds: the strip corner sits 0.38 um in from the side
    setback = grid.side_setback(rule_table, lib, 1220 + shift, 2180 + shift)
    assert setback == least


def test_corner_clearance():
    assert grid.corner_clearance(310, 310) == 0
    assert grid.corner_clearance(310, 0) == 310
    assert grid.corner_clearance(310, -50) == 310
    assert grid.corner_clearance(310, 300) == 80


def test_anchor_takes_whichever_limit_binds(rule_table, lib):
    wider = edited(rule_table, "regle 8 : distance axiale >= 0.21", "regle 8 : distance axiale >= 0.40")
    frame = grid.anchors(wider, lib)
    assert (frame.nmos_bottom, frame.pmos_top) == (550, 3230)


def test_window_takes_whichever_limit_binds(rule_table, lib):
    wider = edited(rule_table, "regle 18 : distance axiale >= 0.18", "regle 18 : distance axiale >= 0.40")
    # pSD.d now sets the NMOS anchor (0.58 um) as well as the window edge
    assert grid.anchors(wider, lib).nmos_bottom == 580
    assert grid.free_window(wider, lib, 740, 1120) == (-120, 1760 - 400 - 580 - 740)
