import re

import pytest

from conftest import ROOT
from span import benches, characterise, edges, libcheck, liberty

CELLS = ROOT / "cells"
TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
NAMES = ("spx_clkbuf_4", "spx_inv_1")


def rise_ns(slew, load):
    return 0.05 + 0.3 * slew + 2.0 * load


def fall_ns(slew, load):
    return 0.06 + 0.25 * slew + 1.5 * load


def linear_figures(cell):
    """Tables linear in slew and load, which bilinear interpolation repeats exactly."""
    slews, loads = characterise.SLEWS_NS, characterise.loads(cell.drive)

    def arc(delay):
        table = [[delay(slew, load) for load in loads] for slew in slews]
        return {"delay": table, "slew": table, "energy": table, "supply": table}

    return {"rise": arc(rise_ns), "fall": arc(fall_ns),
            "capacitance": {"rise": 0.003, "fall": 0.003}, "leakage": {"low": 40.0, "high": 50.0}}


def cells():
    return [benches.spx_cell(name, CELLS) for name in NAMES]


def linear_liberty(path):
    chosen = cells()
    path.write_text(liberty.write(TYPICAL, chosen, {cell.name: 2.0 for cell in chosen},
                                  {(cell.name, TYPICAL): linear_figures(cell) for cell in chosen},
                                  edges.load(ROOT / "lib" / "spx_edges.toml")))
    return path


def grid(slews, loads):
    return {name: (slews, loads) for name in NAMES}


def true_figures(cell_grid):
    """What ngspice would give if the tables were exact, as libcheck.spice returns it."""
    found = {}
    for name, (slews, loads) in cell_grid.items():
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                found[name, TYPICAL, i, j] = {"rise": rise_ns(slew, load), "fall": fall_ns(slew, load)}
    return found


def judged(lib_path, cell_grid, folder):
    timed = {TYPICAL: libcheck.timer(lib_path, cells(), cell_grid, folder)}
    return libcheck.compare(cells(), [TYPICAL], cell_grid, timed, true_figures(cell_grid))


def point(error, name="spx_clkbuf_4", spice=-3.0):
    return libcheck.Point(name, TYPICAL, 0.028284, 0.0635, spice + error, spice)


# where the points lie

@pytest.mark.parametrize("drive", sorted(benches.STANDARD_LOAD))
def test_points_lie_between_neighbouring_entries(drive):
    slews, loads = libcheck.points(drive)
    assert slews == (0.014142, 0.028284, 0.056569)
    standard = benches.STANDARD_LOAD[drive] * 1e-3
    assert [load / standard for load in loads] == pytest.approx([2 ** -1.5, 2 ** -0.5, 2 ** 0.5, 2 ** 1.5], rel=1e-4)
    for values, index in ((slews, characterise.SLEWS_NS), (loads, characterise.loads(drive))):
        for value in values:
            below = max(entry for entry in index if entry < value)
            above = min(entry for entry in index if entry > value)
            assert value == pytest.approx((below * above) ** 0.5, rel=1e-4)


# the timer

def test_a_table_entry_is_read_exactly(tmp_path):
    lib_path = linear_liberty(tmp_path / "linear.lib")
    cell_grid = grid((0.04,), (0.0449,))
    timed = libcheck.timer(lib_path, cells(), cell_grid, tmp_path / "sta")
    tables = liberty.timing_tables(liberty.read(lib_path), "spx_clkbuf_4")
    slews, loads, rise = tables["cell_rise"]
    _, _, fall = tables["cell_fall"]
    i, j = slews.index(0.04), loads.index(0.0449)
    assert timed["spx_clkbuf_4", 0, 0] == {"rise": rise[i][j], "fall": fall[i][j]}


def test_between_entries_the_timer_interpolates(tmp_path):
    cell_grid = grid((0.014142, 0.056569), (0.015875, 0.063498))
    for found in judged(linear_liberty(tmp_path / "linear.lib"), cell_grid, tmp_path / "sta"):
        assert abs(found.error_ps) < 0.01, found.describe()


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_committed_liberty_against_a_bilinear_interpolation(tmp_path, corner):
    """tpLH - tpHL from the committed tables, interpolated here, against
    OpenSTA at each cell's midpoints: a swapped edge or a table read at
    the wrong axis would be off by picoseconds."""
    path = ROOT / "lib" / f"spx_{corner}.lib"
    chosen = cells()
    cell_grid = {cell.name: libcheck.points(cell.drive) for cell in chosen}
    timed = libcheck.timer(path, chosen, cell_grid, tmp_path / "sta")
    library = liberty.read(path)

    def bilinear(index_1, index_2, values, x, y):
        i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x)
        j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y)
        u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
        v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
        return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
                + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])

    for cell in chosen:
        tables = liberty.timing_tables(library, cell.name)
        slews, loads = cell_grid[cell.name]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                hand = (bilinear(*tables["cell_rise"], slew, load) - bilinear(*tables["cell_fall"], slew, load)) * 1e3
                found = timed[cell.name, i, j]
                assert (found["rise"] - found["fall"]) * 1e3 == pytest.approx(hand, abs=0.002), (cell.name, slew, load)


def test_slews_and_loads_swapped_between_the_axes_fail(tmp_path):
    text = linear_liberty(tmp_path / "linear.lib").read_text()
    slews = liberty.row(characterise.SLEWS_NS)
    for drive in (1, 4):
        loads = liberty.row(characterise.loads(drive))
        text = text.replace(f'index_1 ("{slews}");\n    index_2 ("{loads}");',
                            f'index_1 ("{loads}");\n    index_2 ("{slews}");')
        text = text.replace(f'index_1 ("{slews}");\n          index_2 ("{loads}");',
                            f'index_1 ("{loads}");\n          index_2 ("{slews}");')
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text)
    cell_grid = grid((0.028284,), (0.031749,))
    found = judged(swapped, cell_grid, tmp_path / "sta")
    assert any(not point.passed for point in found)


def test_variables_swapped_between_the_axes_fail(tmp_path):
    text = linear_liberty(tmp_path / "linear.lib").read_text()
    text = re.sub(r"variable_1 : input_net_transition;\n(\s*)variable_2 : total_output_net_capacitance;",
                  r"variable_1 : total_output_net_capacitance;\n\1variable_2 : input_net_transition;", text)
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text)
    with pytest.raises(libcheck.LibcheckError, match="not input slew then load"):
        libcheck.timer(swapped, cells(), grid((0.028284,), (0.031749,)), tmp_path / "sta")


@pytest.mark.parametrize("slew, load", [(0.005, 0.0317), (2.6, 0.0317), (0.028, 0.0005), (0.028, 1.3)])
def test_a_point_outside_the_table_is_refused(tmp_path, slew, load):
    lib_path = linear_liberty(tmp_path / "linear.lib")
    with pytest.raises(libcheck.LibcheckError, match="outside"):
        libcheck.timer(lib_path, cells(), grid((slew,), (load,)), tmp_path / "sta")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(libcheck.LibcheckError, match="no such file"):
        libcheck.timer(tmp_path / "none.lib", cells(), grid((0.028,), (0.0317,)), tmp_path / "sta")


# reading the timer's report

@pytest.fixture
def report(tmp_path):
    cell_grid = grid((0.014142, 0.028284), (0.031749,))
    libcheck.timer(linear_liberty(tmp_path / "linear.lib"), cells(), cell_grid, tmp_path / "sta")
    return (tmp_path / "sta" / "sta.log").read_text(), cell_grid


def test_report_is_read(report):
    text, cell_grid = report
    found = libcheck.read_report(text, cell_grid)
    assert found["spx_inv_1", 1, 0]["rise"] == pytest.approx(rise_ns(0.028284, 0.031749), abs=2e-6)
    assert found["spx_inv_1", 1, 0]["fall"] == pytest.approx(fall_ns(0.028284, 0.031749), abs=2e-6)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Arc type: combinational", "Warning: library has no cells", 1), "not read"),
    (lambda text: text.replace("Delay = ", "Delay = x", 1), "not read"),
    (lambda text: text.replace("span end", ""), "ends before its last point"),
    (lambda text: text.replace("PVT scale factor = 1.000000", "PVT scale factor = 1.100000", 1), "scales the table"),
    (lambda text: text.replace("input_net_transition = 0.014142", "input_net_transition = 0.024142", 1),
     "is not between two entries|not 0.014142"),
    (lambda text: re.sub(r"(A v -> Y \^.*?)Delay = \S+", r"\1", text, count=1, flags=re.S), "no rise delay"),
    (lambda text: "", "ends before its last point"),
])
def test_unreadable_report_fails(report, change, message):
    text, cell_grid = report
    with pytest.raises(libcheck.LibcheckError, match=message):
        libcheck.read_report(change(text), cell_grid)


# judging

def test_worst_point_in_both_orders_and_signs():
    small, large = point(+0.3), point(-0.4)
    assert libcheck.worst([small, large]) is large
    assert libcheck.worst([large, small]) is large
    small, large = point(-0.3), point(+0.4)
    assert libcheck.worst([small, large]) is large
    assert libcheck.worst([large, small]) is large
    with pytest.raises(libcheck.LibcheckError):
        libcheck.worst([])


@pytest.mark.parametrize("name, limit", [("spx_clkbuf_4", 0.5), ("spx_inv_1", 1.0), ("spx_buf_2", 1.0)])
def test_a_point_just_past_its_limit_fails(name, limit):
    for sign in (+1, -1):
        assert point(sign * (limit - 0.001), name).passed
        assert not point(sign * (limit + 0.001), name).passed


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no netlist"):
        libcheck.spice(cells(), [TYPICAL], grid((0.028,), (0.0317,)), tmp_path, tmp_path / "runs", 1,
                       report=lambda line: None)


# the second simulation

def second_folder(tmp_path, figures):
    for corner in (TYPICAL, SLOW):
        log = tmp_path / "spec" / libcheck.SECOND_BENCH / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"{name}=  {value:e}\n" for name, value in figures.items()))
    return tmp_path


def second_points(spice):
    return [libcheck.Point(cell, corner, slew, load, spice[cell] + 0.1, spice[cell])
            for cell, (slew, load) in libcheck.SECOND_POINTS.items() for corner in (TYPICAL, SLOW)]


def test_second_simulation_agrees(tmp_path):
    folder = second_folder(tmp_path, {"spx_clkbuf_4_point_mismatch_ps": -3.69, "spx_inv_1_point_mismatch_ps": 6.59})
    libcheck.against_second(second_points({"spx_clkbuf_4": -3.69 + 0.049, "spx_inv_1": 6.59 - 0.049}), folder)


@pytest.mark.parametrize("spice", [{"spx_clkbuf_4": -3.69 + 0.051, "spx_inv_1": 6.59},
                                   {"spx_clkbuf_4": -3.69, "spx_inv_1": 6.59 - 0.051},
                                   {"spx_clkbuf_4": 3.69, "spx_inv_1": 6.59},
                                   {"spx_clkbuf_4": -3.69, "spx_inv_1": 2 * 6.59}])
def test_second_simulation_apart_fails(tmp_path, spice):
    folder = second_folder(tmp_path, {"spx_clkbuf_4_point_mismatch_ps": -3.69, "spx_inv_1_point_mismatch_ps": 6.59})
    with pytest.raises(libcheck.LibcheckError, match="apart"):
        libcheck.against_second(second_points(spice), folder)


def test_second_simulation_missing_or_garbled_fails(tmp_path):
    found = second_points({"spx_clkbuf_4": -3.69, "spx_inv_1": 6.59})
    with pytest.raises(libcheck.LibcheckError, match="no such file"):
        libcheck.against_second(found, tmp_path)
    folder = second_folder(tmp_path, {"spx_clkbuf_4_point_mismatch_ps": -3.69})
    with pytest.raises(benches.BenchError, match="spx_inv_1_point_mismatch_ps was not printed"):
        libcheck.against_second(found, folder)
    with pytest.raises(libcheck.LibcheckError, match="no point"):
        libcheck.against_second(found[1:], second_folder(tmp_path / "both", {
            "spx_clkbuf_4_point_mismatch_ps": -3.69, "spx_inv_1_point_mismatch_ps": 6.59}))


def deck_edges(text, label, node=None, rise="rise_at", fall="fall_at", slew=None):
    """The (time, share) pairs of the rising and falling pwl() of a B source."""
    node, slew = node or f"{label}_in", slew or f"{label}_slew"
    line = re.search(rf"^b{label} {node} 0 v = {{vdd}} \* \(pwl\(\(time-{rise}\)/{slew}, (.*)\)\n"
                     rf"\+ - pwl\(\(time-{fall}\)/{slew}, (.*)\)\)$", text, re.M)
    assert line, label
    found = []
    for group in line.groups():
        numbers = [float(value) for value in group.split(",")]
        found.append(list(zip(numbers[::2], numbers[1::2])))
    return found


def test_second_deck_simulates_the_stated_points():
    """The deck's slews and capacitors are SECOND_POINTS, and its sources
    follow the committed rising and falling edges in that order, held flat
    beyond them."""
    text = (ROOT / "tests" / "cases" / "libcheck_point.sp").read_text()
    shapes = edges.load(ROOT / "lib" / "spx_edges.toml")
    for cell, label in (("spx_clkbuf_4", "clkbuf"), ("spx_inv_1", "inv")):
        slew, load = libcheck.SECOND_POINTS[cell]
        stated = re.search(rf"^\.param {label}_slew=([\d.]+)p$", text, re.M)
        capacitor = re.search(rf"^c{label} {label}_out 0 ([\d.]+)f$", text, re.M)
        instance = re.search(rf"^x{label} {label}_in {label}_out vdd 0 (\w+)$", text, re.M)
        assert stated and capacitor and instance, label
        assert instance.group(1) == cell
        assert float(stated.group(1)) == pytest.approx(slew * 1e3, abs=0.001)
        assert float(capacitor.group(1)) == pytest.approx(load * 1e3, abs=1e-9)
        for pairs, edge in zip(deck_edges(text, label), ("rise", "fall")):
            assert pairs[0] == (-1e6, 0) and pairs[-1] == (1e6, 1)
            assert [time for time, _ in pairs[1:-1]] == pytest.approx(shapes[edge].times, abs=1e-5)
            assert [share for _, share in pairs[1:-1]] == pytest.approx(edges.SHARES)


# spx_buf_2 behind spx_inv_1

PAIR_REPORT = ROOT / "tests" / "fixtures" / "edge_pair_report.txt"


def test_pair_report_is_read():
    found = libcheck.read_pair(PAIR_REPORT.read_text())
    assert found["rise"] == pytest.approx((0.073263, 0.038536))
    assert found["fall"] == pytest.approx((0.067764, 0.032353))


def test_pair_arcs_in_either_order():
    text = PAIR_REPORT.read_text()
    head, rest = text.split("A ^ -> X ^", 1)
    rise, fall = rest.split("A v -> X v", 1)
    fall, tail = fall.split("span end", 1)
    swapped = head + "A v -> X v" + fall + "A ^ -> X ^" + rise + "span end" + tail
    found = libcheck.read_pair(swapped)
    assert found["rise"] == pytest.approx((0.073263, 0.038536))
    assert found["fall"] == pytest.approx((0.067764, 0.032353))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("A v -> X v", "A v -> X ^"), "not a buffer's arc"),
    (lambda text: text.replace("Delay = 0.067764", "Delay = slow"), "not read"),
    (lambda text: text.replace("Delay = 0.067764\n", ""), "no fall delay"),
    (lambda text: text.replace("span end", ""), "ends early"),
    (lambda text: text.replace("PVT scale factor = 1.000000", "PVT scale factor = 1.100000", 1), "scales"),
    (lambda text: text.replace("Cell: spx_buf_2", "Cell: spx_buf_4"), "not spx_buf_2"),
    (lambda text: text + "Warning: stray\n", "outside the report"),
])
def test_garbled_pair_report_fails(change, message):
    with pytest.raises(libcheck.LibcheckError, match=message):
        libcheck.read_pair(change(PAIR_REPORT.read_text()))


def test_pair_needs_the_deck_log_and_liberty(tmp_path):
    with pytest.raises(libcheck.LibcheckError, match="no such file"):
        libcheck.pair(tmp_path, tmp_path, tmp_path / "runs")
    with pytest.raises(libcheck.LibcheckError, match="signoff sim"):
        libcheck.pair(ROOT / "lib", tmp_path, tmp_path / "runs")


def test_pair_script_loads_the_nets_of_the_deck():
    """The loads of the library-edge circuit in tests/cases/edge_shape.sp."""
    deck = (ROOT / "tests" / "cases" / "edge_shape.sp").read_text()
    script = libcheck.pair_script(ROOT / "lib" / "spx_typ_1p20V_25C.lib")
    for net, load in libcheck.PAIR_LOADS_PF.items():
        assert re.search(rf"^c\w+ {net} 0 {load * 1e3:g}f$", deck, re.M)
        assert f"set_load {load:g} [get_nets {net}]" in script
    assert re.search(rf"^c\w+ lib_end 0 {libcheck.PAIR_END_PF * 1e3:g}f$", deck, re.M)
    assert re.search(rf"^\.param lib_slew={libcheck.PAIR_SLEW_NS * 1e3:g}p ", deck, re.M)
    shapes = edges.load(ROOT / "lib" / "spx_edges.toml")
    pairs = deck_edges(deck, "lib", node="lib", rise="lib_rise", fall="lib_fall", slew="lib_slew")
    for found, edge in zip(pairs, ("rise", "fall")):
        assert [time for time, _ in found[1:-1]] == pytest.approx(shapes[edge].times, abs=1e-5)
