import random
import shutil

import pytest

from conftest import ROOT
from span import benches, sizing, symbolic

TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
KIT_DELAY = {TYPICAL: 114.7, SLOW: 184.8}
BOX = sizing.Space((300, 960), (300, 1240), (620, 960), 1860)


def result(first_nmos=640, first_pmos=1140, output_nmos=680, worst=3.0, cin=3.0, energy=100.0,
           delay=(115.0, 185.0), refused=None):
    candidate = BOX.candidate(first_nmos, first_pmos, output_nmos)
    mismatch = {key: 0.5 for key in sizing.FIGURES}
    mismatch[SLOW, "ramp20_double"] = -worst
    return sizing.Result(candidate, 3.84, refused, None, {} if refused else mismatch,
                         dict(zip((TYPICAL, SLOW), delay)), {TYPICAL: cin, SLOW: cin}, {TYPICAL: energy, SLOW: energy},
                         chain={TYPICAL: 0.3, SLOW: -0.5})


# score and choice

def test_score_is_the_largest_magnitude_of_the_24_in_both_orders_and_signs():
    for first, second in ((4.0, -6.5), (-6.5, 4.0), (6.5, -4.0), (-4.0, 6.5)):
        found = result()
        found.mismatch[TYPICAL, "std"] = first
        found.mismatch[SLOW, "ramp200_half"] = second
        assert sizing.score(found) == pytest.approx(6.5)
        value, corner, key = sizing.worst(found)
        assert abs(value) == pytest.approx(6.5) and value == (first if abs(first) > abs(second) else second)
        assert (corner, key) == ((TYPICAL, "std") if abs(first) > abs(second) else (SLOW, "ramp200_half"))


@pytest.mark.parametrize("gap, tied", [(0.19, True), (0.21, False)])
def test_tie_limit(gap, tied):
    best = result(640, worst=3.0, cin=3.2)
    other = result(650, worst=3.0 + gap, cin=3.0)
    chosen = sizing.choose([best, other])
    assert chosen is (other if tied else best)


def test_ties_go_to_the_least_input_then_the_least_energy():
    first = result(640, worst=3.0, cin=3.0, energy=105.0)
    second = result(650, worst=3.1, cin=3.0, energy=100.0)
    third = result(660, worst=2.95, cin=3.1, energy=90.0)
    assert sizing.choose([first, second, third]) is second


def test_choice_does_not_depend_on_order():
    generator = random.Random(11)
    results = [result(300 + 10 * index, worst=3.0 + generator.uniform(0, 0.5), cin=generator.uniform(2.5, 3.5),
                      energy=generator.uniform(90, 110)) for index in range(30)]
    chosen = sizing.choose(results)
    for seed in range(5):
        shuffled = list(results)
        random.Random(seed).shuffle(shuffled)
        assert sizing.choose(shuffled) is chosen


def test_refused_and_slow_candidates_never_win():
    wide = result(300, worst=0.1, refused="width: 4.32 um is wider than sg13g2_buf_4 (3.84 um)")
    slow = sizing.judge_speed(result(310, worst=0.2, delay=(120.5, 185.0)), KIT_DELAY)
    assert slow.slow.startswith("typ delay 120.5 ps is 5.1% above")
    fair = result(320, worst=4.0)
    assert sizing.choose([wide, slow, fair]) is fair
    with pytest.raises(sizing.SizingError, match="no candidate is drawn within the kit buffer's width, fast enough"):
        sizing.choose([wide, slow])


@pytest.mark.parametrize("delay, slow", [((120.4, 185.0), False), ((120.5, 185.0), True),
                                         ((115.0, 194.0), False), ((115.0, 194.1), True)])
def test_speed_limit_at_each_corner(delay, slow):
    # 5% above 114.7 ps is 120.435 ps, above 184.8 ps is 194.04 ps
    assert (sizing.judge_speed(result(delay=delay), KIT_DELAY).slow is not None) == slow


def test_missing_or_garbled_figure_fails_with_the_candidate_named():
    missing = result()
    del missing.mismatch[SLOW, "ramp80_half"]
    with pytest.raises(sizing.SizingError, match=r"candidate 0.64/1.14 um, output 0.68/1.18 um: no mismatch at slow_1p08V_125C, ramp80_half"):
        sizing.score(missing)
    garbled = result()
    garbled.mismatch[TYPICAL, "std"] = float("nan")
    with pytest.raises(sizing.SizingError, match=r"candidate 0.64/1.14 um.*is nan, not a number"):
        sizing.score(garbled)
    with pytest.raises(sizing.SizingError, match=r"candidate 0.64/1.14 um.*, slow_1p08V_125C: spx_clkbuf_4, 80 ps ramp, "
                                                 r"double load: spx_clkbuf_4_ramp80_mismatch_double_ps = x"):
        sizing.figures_of(sizing.Result(BOX.candidate(640, 1140, 680)),
                          {TYPICAL: bench_figures(), SLOW: bench_figures(spx_clkbuf_4_ramp80_mismatch_double_ps="x")},
                          "spx_clkbuf_4")


def bench_figures(**changes):
    cell = "spx_clkbuf_4"
    figures = {benches.mismatch_name(cell, edge, load): "1.0" for _, edge, load in benches.point_keys(cell)}
    figures.update({name: "300" for name in benches.settle_names(cell)})
    figures.update({f"{cell}_tplh_ps": "110", f"{cell}_tphl_ps": "112", f"{cell}_cin_ff": "3.0",
                    f"{cell}_erise_fj": "60", f"{cell}_efall_fj": "40"})
    figures.update(changes)
    return {name.lower(): value for name, value in figures.items()}


def test_unsettled_candidate_is_too_slow_and_never_wins():
    figures = bench_figures(spx_clkbuf_4_double_out_settled_ps="failed", spx_clkbuf_4_ramp20_mismatch_ps="failed")
    found = sizing.figures_of(sizing.Result(BOX.candidate(300, 300, 680)), {TYPICAL: bench_figures(), SLOW: figures},
                              "spx_clkbuf_4")
    assert found.slow.startswith("slow settling: spx_clkbuf_4_double_out_settled_ps = failed")
    assert (SLOW, "ramp20_std") not in found.mismatch and len(found.mismatch) == 23
    assert "incomplete figures" in sizing.progress(found)
    assert ",too slow,slow settling" in sizing.table_csv([found])
    assert sizing.choose([found, result(worst=30.0)]).candidate.first_nmos == 640


def test_figures_of_a_candidate():
    found = sizing.figures_of(sizing.Result(BOX.candidate(640, 1140, 680)),
                              {TYPICAL: bench_figures(), SLOW: bench_figures(spx_clkbuf_4_ramp20_mismatch_ps="-2.5")},
                              "spx_clkbuf_4")
    assert found.mismatch[SLOW, "ramp20_std"] == -2.5 and len(found.mismatch) == 24
    assert found.delay[TYPICAL] == 111 and found.energy[SLOW] == 100 and found.cin[TYPICAL] == 3.0


# bounded search

def linear(centre=(770, 1010, 730), floor=2.0, chain_zero=770, limit=None):
    """24 signed figures linear in the widths, in pairs of opposite offset, so
    that the least largest magnitude is FLOOR at CENTRE and every 10 nm away
    from it costs at least 0.5 ps."""
    generator = random.Random(3)
    rows = [(0.05, 0, 0), (0, 0.05, 0), (0, 0, 0.05)]
    rows += [tuple(generator.uniform(-0.08, 0.08) for _ in range(3)) for _ in range(9)]

    def evaluate_all(candidates):
        found = []
        for candidate in candidates:
            move = (candidate.first_nmos - centre[0], candidate.first_pmos - centre[1],
                    candidate.output_nmos - centre[2])
            result = sizing.Result(candidate, 3.84, None, None, {}, {TYPICAL: 115.0, SLOW: 185.0},
                                   {TYPICAL: 3.0, SLOW: 3.0}, {TYPICAL: 100.0, SLOW: 100.0})
            for index, key in enumerate(sizing.FIGURES):
                row = rows[index // 2]
                result.mismatch[key] = (floor if index % 2 else -floor) + sum(a * b for a, b in zip(row, move))
            # the chain follows the first variable alone, 0.01 points a nm from CHAIN_ZERO
            result.chain = {TYPICAL: (candidate.first_nmos - chain_zero) * 0.01,
                            SLOW: (candidate.first_nmos - chain_zero) * 0.012}
            if limit is not None:
                sizing.judge_chain(result, limit)
            found.append(result)
        return found
    return evaluate_all


def test_search_reaches_the_least_point_on_the_10_nm_step():
    results, best = sizing.search(BOX, linear(), report=lambda line: None)
    assert (best.candidate.first_nmos, best.candidate.first_pmos, best.candidate.output_nmos) == (770, 1010, 730)
    assert sizing.score(best) == pytest.approx(2.0)
    assert best.candidate.output_pmos == 1130
    assert len(results) <= sizing.LIMIT


def test_search_keeps_the_chain_within_its_limit():
    # the chain is 0.6 points at the least score, so the search must stop 20 nm short of it, at 0.36 points
    results, best = sizing.search(BOX, linear(chain_zero=720, limit=0.36), report=lambda line: None, limit=0.36)
    assert best.candidate.first_nmos == 750 and best.usable
    assert sizing.score(best) == min(sizing.score(result) for result in results if result.usable)
    assert abs(best.chain[SLOW]) <= 0.36
    assert all(not result.usable for result in results if abs(result.chain[SLOW]) > 0.36)


@pytest.mark.parametrize("typical, slow, distorted", [(1.0, -1.0, False), (1.01, 0.2, True), (0.2, -1.01, True)])
def test_chain_limit_at_each_corner_and_sign(typical, slow, distorted):
    found = result()
    found.chain = {TYPICAL: typical, SLOW: slow}
    assert (sizing.judge_chain(found, 1.0).distorted is not None) == distorted
    assert (sizing.choose([found, result(650, worst=20.0)]) is found) != distorted


def test_candidate_limit():
    budget = sizing.Budget()
    budget.take(sizing.AXIS_POINTS ** 3)
    budget.take(sizing.REFINEMENT)
    assert budget.used == sizing.LIMIT == 124 and budget.left == 0
    with pytest.raises(sizing.SizingError, match="1 more candidates would make 125, past the limit of 124"):
        budget.take(1)


def test_search_stops_at_its_budget():
    budget = sizing.Budget(70)
    results, _ = sizing.search(BOX, linear(), budget, report=lambda line: None)
    assert len(results) == budget.used == 70


def test_axis_spans_the_range_on_the_step():
    assert sizing.axis(300, 1240) == [300, 610, 920, 1240]
    with pytest.raises(sizing.SizingError, match="cannot hold 4 points"):
        sizing.axis(500, 500)


# templates

def test_widths_are_written_into_the_template(tmp_path):
    parts = sizing.stages(symbolic.read_template(ROOT / "cells" / "spx_clkbuf_4.sp"))
    text = sizing.with_widths((ROOT / "cells" / "spx_clkbuf_4.sp").read_text(),
                              sizing.widths_of(BOX.candidate(770, 1010, 730), parts))
    (tmp_path / "spx_clkbuf_4.sp").write_text(text)
    template = symbolic.read_template(tmp_path / "spx_clkbuf_4.sp")
    assert template.params["wn01"] == 0.77 and template.params["wp01"] == 1.01
    assert {template.params[f"wn0{index}"] for index in range(2, 6)} == {0.73}
    assert {template.params[f"wp0{index}"] for index in range(2, 6)} == {1.13}


def test_kit_output_width():
    assert sizing.kit_output_pair("sg13g2_buf_4") == 7440
    assert sizing.kit_output_pair("sg13g2_buf_8") == 14880
    with pytest.raises(sizing.SizingError, match="no subcircuit nokit_buf_4"):
        sizing.kit_output_pair("nokit_buf_4")


# committed study

def test_digest_follows_the_source_and_fails_when_stale(tmp_path):
    for name in sizing.DIGEST_FILES + ["cells/spx_clkbuf_4.sym"]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    first = sizing.digest("spx_clkbuf_4", tmp_path)
    source = tmp_path / "cells" / "spx_clkbuf_4.sym"
    source.write_text(source.read_text() + "\n")
    assert sizing.digest("spx_clkbuf_4", tmp_path) != first
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "sizing.rst").write_text(f"Digest of the inputs of spx_clkbuf_4: ``{first}``.\n")
    with pytest.raises(sizing.SizingError, match="run make size"):
        sizing.check_digest("spx_clkbuf_4", tmp_path)
    (tmp_path / "doc" / "sizing.rst").write_text("no digest here\n")
    with pytest.raises(sizing.SizingError, match="no digest line for spx_clkbuf_4"):
        sizing.check_digest("spx_clkbuf_4", tmp_path)


def test_report_renders_from_the_committed_record(tmp_path):
    for name in sizing.DIGEST_FILES + ["cells/spx_clkbuf_4.sym", "cells/spx_clkbuf_4.sp"]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    results, best = sizing.search(BOX, linear(), report=lambda line: None)
    reference = result(worst=41.7, cin=4.1, delay=(114.7, 184.8))
    reference.width = 3.84
    sizing.write_results("spx_clkbuf_4", results, best, reference, BOX, 300, 2, tmp_path)
    text = (tmp_path / "doc" / "sizing.rst").read_text()
    assert f"Digest of the inputs of spx_clkbuf_4: ``{sizing.digest('spx_clkbuf_4', tmp_path)}``" in text
    assert "0.77/1.01" in text and ":file: sizing/spx_clkbuf_4.csv" in text
    assert sizing.check_digest("spx_clkbuf_4", tmp_path)
    rows = (tmp_path / "doc" / "sizing" / "spx_clkbuf_4.csv").read_text().splitlines()
    assert len(rows) == len(results) + 1
    assert symbolic.read_template(tmp_path / "cells" / "spx_clkbuf_4.sp").params["wn01"] == 0.77


def evaluate_with_chain_error(monkeypatch, tmp_path, error):
    """One candidate evaluated with the extraction and the slew runs stubbed and the chain raising ERROR."""
    def failing(*arguments):
        raise error
    monkeypatch.setattr(sizing.sweep, "chain_distortion", failing)
    monkeypatch.setattr(sizing.sweep, "extract", lambda *arguments: tmp_path / "netlist.spice")
    monkeypatch.setattr(sizing, "simulate", lambda *arguments: {TYPICAL: bench_figures(), SLOW: bench_figures()})
    parts = sizing.stages(symbolic.read_template(ROOT / "cells" / "spx_clkbuf_4.sp"))
    return sizing.evaluate(sizing.Task("spx_clkbuf_4", BOX.candidate(300, 300, 620), parts, str(tmp_path / "run"),
                                      str(ROOT)))


def test_chain_that_does_not_follow_the_clock_is_excluded(monkeypatch, tmp_path):
    found = evaluate_with_chain_error(monkeypatch, tmp_path, sizing.sweep.ChainUnmeasured(
        "candidate x, chain at slow_1p08V_125C: spx_clkbuf_4_duty_out = failed"))
    assert found.distorted.startswith("chain: candidate x, chain at slow_1p08V_125C: spx_clkbuf_4_duty_out = failed")
    assert not found.usable and sizing.judge_chain(found, 1.0) is found


def test_chain_run_that_fails_stops_the_study(monkeypatch, tmp_path):
    with pytest.raises(sizing.sweep.SweepError, match="ngspice exited 1"):
        evaluate_with_chain_error(monkeypatch, tmp_path, sizing.sweep.SweepError(
            "candidate x, chain at slow_1p08V_125C: ngspice exited 1"))
