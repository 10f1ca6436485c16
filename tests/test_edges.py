"""The library's input edges: their measurement, their file, the decks
that stretch them and the Liberty that declares them."""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import ROOT
from span import benches, characterise, edges, libcheck, liberty

SHAPES = ROOT / "lib" / "spx_edges.toml"
TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"

# two made-up edges, unequal everywhere but at 20%, 50% and 80%
SLOW_TAIL = edges.Shape("rise", (-0.9, -0.85, -0.8, -0.72, -0.62, -0.53, -0.45, -0.3, -0.15, 0.0,
                                 0.16, 0.34, 0.55, 0.7, 0.9, 1.2, 1.6, 1.9, 2.2, 2.9))
FAST_TAIL = edges.Shape("fall", (-0.7, -0.66, -0.63, -0.57, -0.52, -0.49, -0.45, -0.3, -0.15, 0.0,
                                 0.15, 0.31, 0.55, 0.62, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3))


def shaped(shape, edge):
    return replace(shape, edge=edge)


def samples(rise, fall, vdd=1.2, slew=50e-12, step=0.1e-12):
    """An output that follows `rise` in the probe's rising window and `fall`
    in its falling one, with a kick against each edge before it."""
    windows = edges.windows()
    centres = {edge: (begin + end) / 2 for edge, (begin, end) in windows.items()}
    times = [index * step for index in range(int(edges.PROBE_START / step) + 1,
                                              int(windows["fall"][1] / step))]
    volts = []
    for time in times:
        if time < centres["fall"] - 1e-9:
            share = level(rise, (time - centres["rise"]) / slew)
            volts.append(share * vdd)
        else:
            share = level(fall, (time - centres["fall"]) / slew)
            volts.append((1 - share) * vdd)
    return times, volts


def level(shape, normalised):
    """The share of the swing that a shape reaches at a normalised time, with
    a small kick against the edge just before it starts."""
    if normalised <= shape.times[0]:
        kick = shape.times[0] - 0.3
        return -0.02 if kick < normalised else 0.0
    if normalised >= shape.times[-1]:
        return 1.0
    for index in range(1, len(shape.times)):
        if normalised <= shape.times[index]:
            part = (normalised - shape.times[index - 1]) / (shape.times[index] - shape.times[index - 1])
            return shape.shares[index - 1] + part * (shape.shares[index] - shape.shares[index - 1])


# measuring

@pytest.mark.parametrize("rise, fall", [(SLOW_TAIL, FAST_TAIL), (FAST_TAIL, SLOW_TAIL)])
def test_each_window_gives_its_own_edge(rise, fall):
    """Unequal shapes in both orders: a swapped pair would give the other's
    times. The 99.9% point of the last share lies on the last segment."""
    times, volts = samples(rise, fall)
    found = edges.shapes_of(times, volts, 1.2)
    for edge, wanted in (("rise", rise), ("fall", fall)):
        shape, slew = found[edge]
        assert slew == pytest.approx(50e-12, rel=1e-3)
        assert shape.times[:-1] == pytest.approx(wanted.times[:-1], abs=5e-3)
        assert wanted.times[-2] < shape.times[-1] <= wanted.times[-1]
    assert found["rise"][0].times[16] != pytest.approx(found["fall"][0].times[16], abs=0.05)


def test_an_edge_that_never_leaves_its_rail_fails():
    times, volts = samples(SLOW_TAIL, FAST_TAIL)
    flat = [0.0 if time < edges.windows()["rise"][1] else volt for time, volt in zip(times, volts)]
    with pytest.raises(edges.EdgeError, match="rise edge passes 50% 0 times"):
        edges.shapes_of(times, flat, 1.2)


def test_short_or_garbled_samples_fail(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("0 0\n1e-12 0.1\n")
    with pytest.raises(edges.EdgeError, match="2 samples"):
        edges.read_samples(path)
    path.write_text("".join(f"{index}e-12 0\n" for index in range(200)) + "2e-10 volts\n")
    with pytest.raises(edges.EdgeError, match="unreadable sample"):
        edges.read_samples(path)


# the shapes file

def test_committed_shapes_are_normalised_and_unequal():
    found = edges.load(SHAPES)
    for shape in found.values():
        assert shape.at(0.5) == pytest.approx(0, abs=edges.NORMALISED)
        assert shape.at(0.8) - shape.at(0.2) == pytest.approx(1, abs=edges.NORMALISED)
    # the rising edge has the longer tail
    assert found["rise"].at(0.98) > found["fall"].at(0.98) + 0.1


@pytest.mark.parametrize("change, message", [
    (lambda times: times[:9] + (edges.NORMALISED * 0.9,) + times[10:], None),
    (lambda times: times[:9] + (edges.NORMALISED * 1.1,) + times[10:], "reaches 50% at"),
    (lambda times: times[:12] + (times[12] + edges.NORMALISED * 0.9,) + times[13:], None),
    (lambda times: times[:12] + (times[12] + edges.NORMALISED * 1.1,) + times[13:], "from 20% to 80%"),
    (lambda times: times[:3] + (times[1],) + times[4:], "not monotonic"),
    (lambda times: times[:4] + (float("nan"),) + times[5:], "not a finite number"),
    (lambda times: times[:-1], "19 times"),
])
def test_shape_limits(change, message):
    shape = replace(SLOW_TAIL, times=change(SLOW_TAIL.times))
    if message is None:
        edges.check_shape(shape, "case")
    else:
        with pytest.raises(edges.EdgeError, match=message):
            edges.check_shape(shape, "case")


def test_a_shape_on_other_shares_fails():
    with pytest.raises(edges.EdgeError, match="shares are not the index"):
        edges.check_shape(replace(SLOW_TAIL, shares=tuple(reversed(edges.SHARES))), "case")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[fall]", "[falling]"), "no \\[fall\\] times"),
    (lambda text: text.replace("times = [", "times = [[", 1), "Unclosed|Invalid|Expected"),
    (lambda text: text.replace("shares = [", "shares = [2, "), "shares are not the index"),
    (lambda text: "extra = 1\n" + text, "unknown keys extra"),
    (lambda text: text + "slew = 1\n", "unknown keys in \\[fall\\]: slew"),
    (lambda text: text.replace("[rise]", "[rise"), "Unclosed|Invalid|Expected"),
])
def test_garbled_or_incomplete_shapes_file_fails(tmp_path, change, message):
    path = tmp_path / "edges.toml"
    path.write_text(change(SHAPES.read_text()))
    with pytest.raises(edges.EdgeError, match=message):
        edges.load(path)


def test_missing_shapes_file_fails(tmp_path):
    with pytest.raises(edges.EdgeError, match="No such file"):
        edges.load(tmp_path / "none.toml")


def test_written_shapes_read_back(tmp_path):
    found = {"rise": (SLOW_TAIL, 52e-12), "fall": (shaped(FAST_TAIL, "fall"), 48e-12)}
    path = tmp_path / "edges.toml"
    path.write_text(edges.text_of(found, 44.9))
    assert path.read_text().startswith("# written by span edges")
    read = edges.load(path)
    assert read["rise"].times == SLOW_TAIL.times and read["fall"].times == FAST_TAIL.times


@pytest.mark.parametrize("offset, problems", [(0.9 * edges.AGREEMENT, 0), (1.1 * edges.AGREEMENT, 1)])
def test_regenerated_shapes_agree_within_the_limit(offset, problems):
    moved = replace(SLOW_TAIL, times=SLOW_TAIL.times[:15] + (SLOW_TAIL.times[15] + offset,) + SLOW_TAIL.times[16:])
    committed = {"rise": SLOW_TAIL, "fall": shaped(FAST_TAIL, "fall")}
    assert len(edges.compare(committed, {"rise": moved, "fall": shaped(FAST_TAIL, "fall")}, "case")) == problems
    assert len(edges.compare({"rise": moved, "fall": shaped(FAST_TAIL, "fall")}, committed, "case")) == problems


# the decks

def source_points(line):
    numbers = [float(value) for value in re.findall(r"[-+]?\d[\d.e+-]*", line.split("[", 1)[1])]
    return list(zip(numbers[::2], numbers[1::2]))


@pytest.mark.parametrize("name", ["spx_inv_1", "spx_buf_2"])
@pytest.mark.parametrize("rise, fall", [(SLOW_TAIL, FAST_TAIL), (FAST_TAIL, SLOW_TAIL)])
def test_arc_decks_drive_each_input_edge_with_its_own_shape(name, rise, fall):
    cell = benches.spx_cell(name, ROOT / "cells")
    shapes = (shaped(rise, "rise"), shaped(fall, "fall"))
    for edge in ("rise", "fall"):
        job = characterise.Job(cell, characterise.CORNERS[TYPICAL], edge, Path("x.spice"), Path("runs"),
                               shapes=shapes)
        deck = characterise.arc_deck(job)
        lines = [line for line in deck.splitlines() if line.startswith("alter @vin[pwl]")]
        assert len(lines) == len(characterise.SLEWS_NS) * len(characterise.loads(cell.drive))
        rising = characterise.input_rises(cell, edge)
        shape = shapes[0] if rising else shapes[1]
        low, high = (0.0, 1.2) if rising else (1.2, 0.0)
        for index, slew in enumerate(characterise.SLEWS_NS):
            points = source_points(lines[index * len(characterise.loads(cell.drive))])
            assert points[0] == (0.0, low)
            start = characterise.START
            for (time, volts), normalised, share in zip(points[1:], shape.times, shape.shares):
                assert time == pytest.approx(start + (normalised - shape.times[0]) * slew * 1e-9, rel=1e-5, abs=1e-16)
                assert volts == pytest.approx(low + share * (high - low), abs=1e-9)


def test_capacitance_deck_rises_then_falls_with_the_two_shapes():
    cell = benches.spx_cell("spx_inv_1", ROOT / "cells")
    shapes = (shaped(SLOW_TAIL, "rise"), shaped(FAST_TAIL, "fall"))
    job = characterise.Job(cell, characterise.CORNERS[TYPICAL], "capacitance", Path("x.spice"), Path("runs"),
                           shapes=shapes)
    line = next(line for line in characterise.capacitance_deck(job).splitlines() if line.startswith("vin"))
    numbers = [float(value) for value in line[line.index("(") + 1:line.rindex(")")].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert len(points) == 1 + 2 * len(edges.SHARES)
    slew = characterise.CAPACITANCE_SLEW_NS * 1e-9
    rising, falling = points[1:1 + len(edges.SHARES)], points[1 + len(edges.SHARES):]
    assert [volts for _, volts in rising] == pytest.approx([share * 1.2 for share in edges.SHARES])
    assert [volts for _, volts in falling] == pytest.approx([(1 - share) * 1.2 for share in edges.SHARES])
    assert rising[-1][0] - rising[0][0] == pytest.approx(SLOW_TAIL.length * slew, rel=1e-5)
    assert falling[-1][0] - falling[0][0] == pytest.approx(FAST_TAIL.length * slew, rel=1e-5)


# the Liberty

@pytest.fixture(scope="module")
def shapes():
    return edges.load(SHAPES)


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_committed_liberty_declares_the_committed_edges(corner, shapes):
    library = liberty.read(ROOT / "lib" / f"spx_{corner}.lib")
    assert liberty.waveform_problems(library, shapes) == []
    declared = liberty.driver_waveforms(library)
    index_1, _, _ = declared[liberty.waveform_name("rise")]
    assert index_1 == pytest.approx(list(characterise.SLEWS_NS))


def committed_text():
    return (ROOT / "lib" / f"spx_{TYPICAL}.lib").read_text()


def test_swapped_pin_waveforms_fail(shapes):
    text = committed_text().replace('driver_waveform_rise : "spx_clkbuf_4_rise"', "SWAP").replace(
        'driver_waveform_fall : "spx_clkbuf_4_fall"', 'driver_waveform_fall : "spx_clkbuf_4_rise"').replace(
        "SWAP", 'driver_waveform_rise : "spx_clkbuf_4_fall"')
    problems = liberty.waveform_problems(liberty.parse(text, "case"), shapes)
    assert problems and all("driver_waveform_" in problem for problem in problems)


def test_swapped_waveform_groups_fail(shapes):
    text = committed_text().replace('driver_waveform_name : "spx_clkbuf_4_rise"', "SWAP").replace(
        'driver_waveform_name : "spx_clkbuf_4_fall"', 'driver_waveform_name : "spx_clkbuf_4_rise"').replace(
        "SWAP", 'driver_waveform_name : "spx_clkbuf_4_fall"')
    problems = liberty.waveform_problems(liberty.parse(text, "case"), shapes)
    assert any("spx_clkbuf_4_rise: at 0.01 ns" in problem for problem in problems)
    assert any("spx_clkbuf_4_fall: at 0.01 ns" in problem for problem in problems)


def test_missing_waveform_group_fails(shapes):
    text = committed_text()
    start = text.index("  normalized_driver_waveform")
    end = text.index("  }\n", start) + 4
    problems = liberty.waveform_problems(liberty.parse(text[:start] + text[end:], "case"), shapes)
    assert problems == ["no normalized_driver_waveform named spx_clkbuf_4_rise"]


def test_missing_pin_waveform_fails(shapes):
    text = committed_text().replace('      driver_waveform_fall : "spx_clkbuf_4_fall";\n', "", 1)
    problems = liberty.waveform_problems(liberty.parse(text, "case"), shapes)
    assert len(problems) == 1 and "driver_waveform_fall is None" in problems[0]


def test_a_waveform_without_a_row_at_an_index_slew_fails(shapes):
    library = liberty.parse(committed_text(), "case")
    group = library.all("normalized_driver_waveform")[0]
    index_1 = group.complex["index_1"][0][0]
    group.complex["index_1"][0][0] = index_1.replace("0.16", "0.17")
    problems = liberty.waveform_problems(library, shapes)
    assert problems == ["spx_clkbuf_4_rise: no row at the index slew 0.16 ns"]


@pytest.mark.parametrize("factor, fails", [(1 + 0.5e-5, False), (1 + 2e-5, True), (2, True)])
def test_a_waveform_stretched_wrongly_fails(shapes, factor, fails):
    stretched = {edge: replace(shape, times=tuple(time * factor for time in shape.times))
                 for edge, shape in shapes.items()}
    library = liberty.parse(committed_text(), "case")
    assert bool(liberty.waveform_problems(library, stretched)) == fails


def test_waveform_template_with_other_variables_fails(shapes):
    text = committed_text().replace("variable_2 : normalized_voltage;", "variable_2 : total_output_net_capacitance;")
    with pytest.raises(liberty.LibertyError, match="not input_net_transition and normalized_voltage"):
        liberty.waveform_problems(liberty.parse(text, "case"), shapes)


def test_libcheck_refuses_a_liberty_without_the_edges(tmp_path):
    text = committed_text()
    start = text.index("  normalized_driver_waveform")
    end = text.index("  }\n", start) + 4
    for corner in (TYPICAL, SLOW):
        (tmp_path / f"spx_{corner}.lib").write_text((ROOT / "lib" / f"spx_{corner}.lib").read_text())
    (tmp_path / f"spx_{TYPICAL}.lib").write_text(text[:start] + text[end:])
    with pytest.raises(libcheck.LibcheckError, match="does not declare the edges"):
        libcheck.declared_shapes(tmp_path, [TYPICAL, SLOW], SHAPES)
    shapes = libcheck.declared_shapes(ROOT / "lib", [TYPICAL, SLOW], SHAPES)
    assert shapes[0].edge == "rise" and shapes[1].edge == "fall"


# the second deck

def second_folder(folder, figures):
    log = folder / "spec" / edges.SECOND_BENCH / edges.SOURCE_CORNER / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name:<20}=  {value}\n" for name, value in figures.items()))
    return folder


def second_figures(shapes, moved=None, by=0.0):
    figures = {}
    for edge in edges.EDGES:
        for label, share in edges.SECOND_SHARES.items():
            value = shapes[edge].at(share) + (by if (edge, label) == moved else 0.0)
            figures[f"{edge}_{label}_slews"] = f"{value:.6e}"
    return figures


def test_second_deck_agrees(tmp_path, shapes):
    assert edges.against_second(shapes, second_folder(tmp_path, second_figures(shapes))) == []


@pytest.mark.parametrize("by, problems", [(0.9 * edges.SECOND_TOLERANCE, 0), (1.1 * edges.SECOND_TOLERANCE, 1),
                                          (-1.1 * edges.SECOND_TOLERANCE, 1)])
def test_second_deck_just_past_its_limit(tmp_path, shapes, by, problems):
    figures = second_figures(shapes, ("fall", "98"), by)
    assert len(edges.against_second(shapes, second_folder(tmp_path, figures))) == problems


def test_second_deck_with_the_edges_swapped_fails(tmp_path, shapes):
    swapped = {"rise": shapes["fall"], "fall": shapes["rise"]}
    problems = edges.against_second(shapes, second_folder(tmp_path, second_figures(swapped)))
    assert any("rise edge reaches 0.98" in problem for problem in problems)
    assert any("fall edge reaches 0.98" in problem for problem in problems)


def test_second_deck_missing_or_garbled_fails(tmp_path, shapes):
    with pytest.raises(edges.EdgeError, match="no such file"):
        edges.against_second(shapes, tmp_path / "none")
    figures = second_figures(shapes)
    figures["rise_95_slews"] = "failed"
    with pytest.raises(edges.EdgeError, match="rise_95_slews"):
        edges.against_second(shapes, second_folder(tmp_path / "garbled", figures))
    del figures["rise_95_slews"]
    with pytest.raises(edges.EdgeError, match="rise_95_slews was not printed"):
        edges.against_second(shapes, second_folder(tmp_path / "short", figures))


def test_second_deck_measures_the_source_cell_as_span_edges_does():
    """The deck's clock, cells and capacitors are those of the probe deck."""
    deck = (ROOT / "tests" / "cases" / "edge_source.sp").read_text()
    load = benches.STANDARD_LOAD[benches.drive_of(edges.SOURCE_CELL)]
    assert re.search(rf"^xdrive in drive vdd 0 {edges.SOURCE_CELL}$", deck, re.M)
    assert re.search(rf"^xdut drive out vdd 0 {edges.SOURCE_CELL}$", deck, re.M)
    assert re.search(rf"^cdrive drive 0 {load:g}f$", deck, re.M)
    assert re.search(rf"^cload out 0 {load:g}f$", deck, re.M)
    ramp = re.search(r"^vin in 0 pulse\(0 \{vdd\} ([\d.]+)n ([\d.]+)p ([\d.]+)p ([\d.]+)n ([\d.]+)n\)$", deck, re.M)
    assert ramp
    assert float(ramp.group(1)) * 1e-9 == pytest.approx(edges.PROBE_START)
    assert float(ramp.group(2)) * 1e-12 == pytest.approx(edges.PROBE_RAMP, rel=1e-4)
    assert float(ramp.group(5)) * 1e-9 == pytest.approx(edges.PROBE_PERIOD)
