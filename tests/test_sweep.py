import argparse
import json
import shutil

import pytest

from conftest import ROOT
from span import balance, benches, sweep

TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
DIGEST = "0123456789abcdef" * 4


def task(shift=-240, cell="spx_inv_1"):
    return sweep.Task(cell, shift, "build/sweep/test", str(ROOT))


def printed(cell="spx_inv_1", **changes):
    figures = {f"{cell}_mismatch_half_ps": "1.5", f"{cell}_mismatch_ps": "2.5", f"{cell}_mismatch_double_ps": "4.5",
               f"{cell}_tplh_ps": "30", f"{cell}_tphl_ps": "28", f"{cell}_erise_fj": "10", f"{cell}_efall_fj": "5"}
    for key, edge, load in benches.point_keys(cell):
        figures.setdefault(benches.mismatch_name(cell, edge, load), "-3.5")
    figures.update({name: "400" for name in benches.settle_names(cell)})
    figures.update(changes)
    return {name.lower(): value for name, value in figures.items() if value is not None}


def point(shift, typ_std=1.0, width=1.44, refused=None):
    mismatch = {(corner, load): 0.5 for corner in benches.CORNERS for load in sweep.LOADS}
    mismatch[TYPICAL, "std"] = typ_std
    return balance.Point("spx_inv_1", shift, None if refused else width, refused,
                         {} if refused else mismatch, {} if refused else {TYPICAL: 100.0, SLOW: 200.0})


# figures of one point

def test_measured_reads_every_corner_and_load():
    mismatch, ed = sweep.measured(task(), {TYPICAL: printed(), SLOW: printed()})
    assert mismatch[SLOW, "double"] == 4.5 and mismatch[TYPICAL, "half"] == 1.5
    assert ed[TYPICAL] == 10 * 30 + 5 * 28


def test_clock_buffer_reads_every_input_edge():
    changes = {"spx_clkbuf_4_ramp20_mismatch_double_ps": "-6.5", "spx_clkbuf_4_ramp200_mismatch_half_ps": "7.5"}
    mismatch, _ = sweep.measured(task(0, "spx_clkbuf_4"), {TYPICAL: printed("spx_clkbuf_4"),
                                                            SLOW: printed("spx_clkbuf_4", **changes)})
    assert len(mismatch) == 24
    assert mismatch[SLOW, "ramp20_double"] == -6.5 and mismatch[SLOW, "ramp200_half"] == 7.5
    assert mismatch[TYPICAL, "double"] == 4.5
    worst = balance.worst(balance.Point("spx_clkbuf_4", 0, 3.84, None, mismatch, {}))
    assert (worst.value, worst.corner, worst.load) == (7.5, SLOW, "ramp200_half")
    assert sweep.where(worst) == "slow, 200 ps ramp, half load, rise"


def test_unsettled_node_fails_the_point():
    figures = printed(spx_inv_1_double_out_settled_ps="failed")
    with pytest.raises(sweep.SweepError, match=r"spx_inv_1 at -0.24 um, slow_1p08V_125C: .*double_out_settled_ps "
                                               r"= failed: a node of spx_inv_1 is not within 1% of its rail"):
        sweep.measured(task(), {TYPICAL: printed(), SLOW: figures})


def test_missing_bench_output_fails_with_the_point_named():
    with pytest.raises(sweep.SweepError, match=r"spx_inv_1 at -0.24 um, slow_1p08V_125C: .*mismatch_double_ps was not printed"):
        sweep.measured(task(), {TYPICAL: printed(), SLOW: printed(spx_inv_1_mismatch_double_ps=None)})
    with pytest.raises(sweep.SweepError, match=r"spx_inv_1 at -0.24 um, typ_1p20V_25C"):
        sweep.measured(task(), {SLOW: printed()})


def test_garbled_bench_output_fails_with_the_point_named():
    with pytest.raises(sweep.SweepError, match=r"spx_inv_1 at -0.24 um, typ_1p20V_25C: .*_erise_fj = 1.2.3"):
        sweep.measured(task(), {TYPICAL: printed(spx_inv_1_erise_fj="1.2.3"), SLOW: printed()})


def test_crashed_point_fails_the_sweep(monkeypatch):
    def evaluate(job):
        if job.shift == 100:
            raise KeyError("no such figure")
        return point(job.shift)
    monkeypatch.setattr(sweep, "evaluate", evaluate)
    lines = []
    with pytest.raises(sweep.SweepError, match=r"1 points failed:\nspx_inv_1 at \+0.10 um: KeyError"):
        sweep.run([task(0), task(100)], 1, lines.append)
    assert any(line.startswith("spx_inv_1 +0.00 um: score") for line in lines)


def test_refused_point_is_reported_and_kept():
    assert "excluded (NBL.b)" in sweep.progress(point(800, refused="NBL.b"))


# comparisons

def test_search_against_the_committed_file(tmp_path):
    path = tmp_path / "deltaw.toml"
    path.write_text("[deltaw]\nspx_inv_1 = 0.02\n")
    searched = {"spx_inv_1": ([point(20)], point(20))}
    assert sweep.compare_search(searched, path) == []
    searched = {"spx_inv_1": ([point(30)], point(30))}
    assert sweep.compare_search(searched, path) == [
        f"spx_inv_1: the search chose +0.03 um, {path} holds +0.02 um"]
    assert "has no shift" in sweep.compare_search({"spx_inv_4": ([point(0)], point(0))}, path)[0]


def test_brute_force_against_the_search():
    assert sweep.compare_brute({"spx_inv_1": ([], point(20))}, {"spx_inv_1": ([], point(20))}) == []
    assert sweep.compare_brute({"spx_inv_1": ([], point(10))}, {"spx_inv_1": ([], point(20))}) == [
        "spx_inv_1: the brute force chose +0.01 um, the search +0.02 um"]
    assert sweep.compare_brute({"spx_inv_1": ([], point(10))}, {}) == ["spx_inv_1: no search to compare with"]


def test_saved_runs_round_trip(tmp_path):
    points = [point(0), point(10, typ_std=0.1), point(800, refused="NBL.b")]
    sweep.save({"spx_inv_1": (points, points[1])}, tmp_path / "search.json", DIGEST)
    loaded, chosen = sweep.load(tmp_path / "search.json", DIGEST)["spx_inv_1"]
    assert chosen.shift == 10 and loaded[2].refused == "NBL.b"
    assert loaded[1].mismatch == points[1].mismatch


def test_missing_or_garbled_saved_run_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no such file"):
        sweep.load(tmp_path / "search.json")
    (tmp_path / "search.json").write_text('{"spx_inv_1": {"chosen": 0}}')
    with pytest.raises(sweep.SweepError, match="unreadable"):
        sweep.load(tmp_path / "search.json")


def saved_text(tmp_path, change):
    """A saved run of two points, changed by CHANGE before it is written."""
    sweep.save({"spx_inv_1": ([point(0), point(10)], point(0))}, tmp_path / "brute.json", DIGEST)
    data = json.loads((tmp_path / "brute.json").read_text())
    change(data)
    (tmp_path / "brute.json").write_text(json.dumps(data))
    return tmp_path / "brute.json"


def without_digest(data):
    del data["digest"]


def misfiled(data):
    data["cells"]["spx_inv_1"]["points"][1]["cell"] = "spx_inv_4"


def repeated(data):
    data["cells"]["spx_inv_1"]["points"][1]["shift"] = 0


def fractional(data):
    data["cells"]["spx_inv_1"]["points"][1]["shift"] = 10.5


def unflagged(data):
    del data["cells"]["spx_inv_1"]["shared"]


def chosen_unheld(data):
    data["cells"]["spx_inv_1"]["chosen"] = 20


def old_layout(data):
    data.update(data.pop("cells"))
    del data["digest"]


@pytest.mark.parametrize("change, message", [
    (without_digest, "'digest'"), (misfiled, "a point of spx_inv_4 is filed under spx_inv_1"),
    (repeated, r"deltaW \+0.00 um appears more than once"), (fractional, "10.5 is not a whole number"),
    (chosen_unheld, "the chosen deltaW 20 is not among its points"), (unflagged, "'shared'"), (old_layout, "'digest'")])
def test_garbled_saved_points_fail(tmp_path, change, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.load(saved_text(tmp_path, change), DIGEST)


def test_unparsable_saved_points_fail(tmp_path):
    (tmp_path / "brute.json").write_text('{"digest": "' + DIGEST + '", "cells": {')
    with pytest.raises(sweep.SweepError, match="brute.json: unreadable"):
        sweep.load(tmp_path / "brute.json", DIGEST)
    (tmp_path / "brute.json").write_text('["spx_inv_1"]')
    with pytest.raises(sweep.SweepError, match="brute.json: unreadable"):
        sweep.load(tmp_path / "brute.json", DIGEST)


def test_saved_points_of_another_digest_fail(tmp_path):
    path = saved_text(tmp_path, lambda data: None)
    assert sweep.load(path, DIGEST)["spx_inv_1"][1].shift == 0
    with pytest.raises(sweep.SweepError, match=f"simulated at digest {DIGEST}, not at the current {DIGEST[:-1]}e;"):
        sweep.load(path, DIGEST[:-1] + "e")


# points shared with the brute force

BEST = {"spx_inv_1": 30, "spx_inv_4": -60}


def scored(cell, shift):
    """A point whose worst mismatch grows by 1 ps per 10 nm step from the cell's best step."""
    value = 0.5 + abs(shift - BEST[cell]) / 10
    mismatch = {(corner, load): value for corner in benches.CORNERS for load in sweep.LOADS}
    return balance.Point(cell, shift, 1.44, None, mismatch, {TYPICAL: 100.0, SLOW: 200.0})


@pytest.fixture
def simulated(monkeypatch):
    """Points simulated by the search, in place of the pool."""
    done = []

    def run(tasks, workers, report=print):
        done.extend((job.cell, job.shift) for job in tasks)
        return [scored(job.cell, job.shift) for job in tasks]
    monkeypatch.setattr(sweep, "run", run)
    monkeypatch.setattr(sweep, "cell_range", lambda cell, root=".": (-300, 300))
    return done


def brute_points(cell="spx_inv_1", leave_out=()):
    return [scored(cell, shift) for shift in balance.all_shifts(-300, 300) if shift not in leave_out]


def test_search_reads_a_held_cell_and_simulates_the_others(simulated, tmp_path):
    held = brute_points()
    result = sweep.search(["spx_inv_1", "spx_inv_4"], 1, tmp_path, taken={"spx_inv_1": held}, report=lambda line: None)
    assert {cell for cell, _ in simulated} == {"spx_inv_4"}
    assert result["spx_inv_1"][1].shift == 30 and result["spx_inv_4"][1].shift == -60
    assert all(any(point is own for own in held) for point in result["spx_inv_1"][0])
    assert len(result["spx_inv_1"][0]) == len(result["spx_inv_4"][0]) == 7 + 18


def test_held_cell_without_a_step_that_the_search_needs_fails(simulated, tmp_path):
    # +0.11 um is neither on the coarse grid nor within 100 nm of its best step (0)
    result = sweep.search(["spx_inv_1"], 1, tmp_path, taken={"spx_inv_1": brute_points(leave_out={110})},
                          report=lambda line: None)
    assert result["spx_inv_1"][1].shift == 30 and simulated == []
    for shift in (200, 90, 50):
        with pytest.raises(sweep.SweepError, match=rf"spx_inv_1: the saved points hold no deltaW \+{shift / 1000:.2f} um"):
            sweep.search(["spx_inv_1"], 1, tmp_path, taken={"spx_inv_1": brute_points(leave_out={shift})},
                         report=lambda line: None)
    assert simulated == []


def command(tmp_path, points, cells=("spx_inv_1", "spx_inv_4"), check=None):
    return argparse.Namespace(cells=list(cells), jobs=1, runs=str(tmp_path / "search"),
                              save=str(tmp_path / "search.json"), check=check, points=points)


@pytest.fixture
def current(monkeypatch):
    monkeypatch.setattr(sweep, "digest", lambda root=".": DIGEST)


def test_search_from_the_brute_force_keeps_the_committed_step(simulated, current, tmp_path):
    held = brute_points()
    sweep.save({"spx_inv_1": (held, balance.choose(held))}, tmp_path / "brute.json", DIGEST)
    (tmp_path / "deltaw.toml").write_text("[deltaw]\nspx_inv_1 = 0.03\nspx_inv_4 = -0.06\n")
    sweep.balance_command(command(tmp_path, str(tmp_path / "brute.json"), check=str(tmp_path / "deltaw.toml")))
    assert {cell for cell, _ in simulated} == {"spx_inv_4"}
    saved = sweep.load(tmp_path / "search.json", DIGEST)
    assert saved["spx_inv_1"][1].shift == 30 and saved["spx_inv_4"][1].shift == -60
    # make sweep's report takes only a search that simulated its own points
    with pytest.raises(sweep.SweepError, match="the points of spx_inv_1 were read from a brute force"):
        sweep.load(tmp_path / "search.json", DIGEST, separate=True)
    assert sweep.load(tmp_path / "brute.json", DIGEST, separate=True)["spx_inv_1"][1].shift == 30
    (tmp_path / "deltaw.toml").write_text("[deltaw]\nspx_inv_1 = 0.04\nspx_inv_4 = -0.06\n")
    with pytest.raises(sweep.SweepError, match="spx_inv_1: the search chose \\+0.03 um, .* holds \\+0.04 um"):
        sweep.balance_command(command(tmp_path, str(tmp_path / "brute.json"), check=str(tmp_path / "deltaw.toml")))


def test_search_that_misses_the_brute_force_step_fails(simulated, current, tmp_path):
    # the coarse grid's best step (-0.20 um) lies in another valley than the brute force's (+0.05 um)
    def valley(shift):
        return balance.Point("spx_inv_1", shift, 1.44, None,
                             {(corner, load): 0.1 if shift == 50 else 0.5 if shift == -200 else 1.0 + abs(shift) / 1000
                              for corner in benches.CORNERS for load in sweep.LOADS},
                             {TYPICAL: 100.0, SLOW: 200.0})
    held = [valley(shift) for shift in balance.all_shifts(-300, 300)]
    sweep.save({"spx_inv_1": (held, balance.choose(held))}, tmp_path / "brute.json", DIGEST)
    with pytest.raises(sweep.SweepError, match=r"spx_inv_1: the brute force chose \+0.05 um, the search -0.20 um"):
        sweep.balance_command(command(tmp_path, str(tmp_path / "brute.json"), cells=["spx_inv_1"]))


def test_brute_force_of_a_cell_left_out_of_the_search_fails(simulated, current, tmp_path):
    held = brute_points()
    sweep.save({"spx_inv_1": (held, balance.choose(held))}, tmp_path / "brute.json", DIGEST)
    with pytest.raises(sweep.SweepError, match="spx_inv_1: no search to compare with"):
        sweep.balance_command(command(tmp_path, str(tmp_path / "brute.json"), cells=["spx_inv_4"]))


def test_search_from_points_of_another_digest_or_no_file_fails_before_any_run(simulated, current, tmp_path):
    held = brute_points()
    sweep.save({"spx_inv_1": (held, balance.choose(held))}, tmp_path / "brute.json", "f" * 64)
    with pytest.raises(sweep.SweepError, match=f"brute.json: simulated at digest {'f' * 64}, not at the current {DIGEST}"):
        sweep.balance_command(command(tmp_path, str(tmp_path / "brute.json")))
    with pytest.raises(sweep.SweepError, match="missing.json: no such file"):
        sweep.balance_command(command(tmp_path, str(tmp_path / "missing.json")))
    (tmp_path / "garbled.json").write_text("{]")
    with pytest.raises(sweep.SweepError, match="garbled.json: unreadable"):
        sweep.balance_command(command(tmp_path, str(tmp_path / "garbled.json")))
    assert simulated == [] and not (tmp_path / "search.json").exists()


def test_report_table_has_every_column():
    text = sweep.table_csv([point(0), point(800, refused="NBL.b")])
    header, first, refused = text.splitlines()
    assert header.split(",") == sweep.COLUMNS
    assert first.startswith("+0.00,1.44,,0.50,1.00,0.50,")
    assert refused == "+0.80,,NBL.b" + "," * (len(sweep.COLUMNS) - 3)


# digest

def inputs(folder):
    for name in sweep.DIGEST_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    (folder / "cells").mkdir(exist_ok=True)
    for pattern in sweep.DIGEST_GLOBS:
        for path in ROOT.glob(pattern):
            shutil.copy(path, folder / "cells" / path.name)


def test_digest_changes_with_one_byte_of_any_input(tmp_path):
    inputs(tmp_path)
    before = sweep.digest(tmp_path)
    files = [tmp_path / name for name in sweep.DIGEST_FILES] + sorted((tmp_path / "cells").iterdir())
    for path in files:
        data = path.read_bytes()
        path.write_bytes(data[:-1] + bytes([data[-1] ^ 1]))
        assert sweep.digest(tmp_path) != before, path
        path.write_bytes(data)
    assert sweep.digest(tmp_path) == before


def test_digest_fails_on_a_missing_input(tmp_path):
    inputs(tmp_path)
    (tmp_path / "tech" / "library.toml").unlink()
    with pytest.raises(sweep.SweepError, match="digest input is missing"):
        sweep.digest(tmp_path)


def test_stale_digest_fails(tmp_path):
    inputs(tmp_path)
    current = sweep.digest(tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "sweep.rst").write_text(f"Digest of the inputs: ``{current}``.\n")
    (tmp_path / "cells" / "deltaw.toml").write_text(f'digest = "{current}"\n[deltaw]\nspx_inv_1 = 0.0\n')
    assert sweep.check_digest(tmp_path) == current
    (tmp_path / "cells" / "deltaw.toml").write_text('digest = "0123"\n[deltaw]\nspx_inv_1 = 0.0\n')
    with pytest.raises(sweep.SweepError, match="cells/deltaw.toml: the digest differs"):
        sweep.check_digest(tmp_path)
    (tmp_path / "cells" / "deltaw.toml").write_text("[deltaw]\nspx_inv_1 = 0.0\n")
    with pytest.raises(sweep.SweepError, match="no digest"):
        sweep.check_digest(tmp_path)


def test_output_that_misses_an_edge_is_excluded_not_scored():
    log = ("Error: measure  spx_inv_1_double_hl  trig(TARG) : out of interval\n"
           " .meas tran spx_inv_1_double_hl ... failed!\n")
    figures = printed(spx_inv_1_mismatch_double_ps="failed")
    with pytest.raises(sweep.Unswitched, match="slow_1p08V_125C and double load the output makes no third falling edge"):
        sweep.measured(task(), {TYPICAL: printed(), SLOW: figures}, {TYPICAL: "", SLOW: log})


def test_failed_measurement_without_that_cause_fails_the_sweep():
    figures = printed(spx_inv_1_mismatch_double_ps="failed")
    other = "Error: measure  spx_inv_1_std_hl  trig(TARG) : out of interval\n"
    with pytest.raises(sweep.SweepError, match="mismatch_double_ps = failed"):
        sweep.measured(task(), {TYPICAL: printed(), SLOW: figures}, {TYPICAL: "", SLOW: other})


def test_clock_buffer_wider_than_its_kit_buffer_is_excluded():
    assert sweep.wider_than_kit("spx_clkbuf_4", 3.84) is None
    reason = sweep.wider_than_kit("spx_clkbuf_4", 4.32)
    assert reason == "width: 4.32 um is wider than sg13g2_buf_4 (3.84 um)"
    # a plain buffer may grow by sites outside its free window
    assert sweep.wider_than_kit("spx_buf_2", 4.32) is None
    wide = balance.Point("spx_clkbuf_4", 300, 4.32, reason, {}, {})
    assert sweep.refusal(wide) == "wider than the kit cell"
    assert ",width: 4.32 um is wider than sg13g2_buf_4" in sweep.table_csv([wide])
    assert len(sweep.table_csv([wide]).splitlines()[0].split(",")) == len(sweep.COLUMNS) + 18


def test_binding_limit_of_the_chain_row(tmp_path):
    assert sweep.binding_limit("dcd_spx_clkbuf_4", ROOT) == 1.0
    with pytest.raises(sweep.SweepError, match="no binding row dcd_spx_clkbuf_4_goal"):
        sweep.binding_limit("dcd_spx_clkbuf_4_goal", ROOT)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "spx.limits.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(sweep.SweepError, match="unreadable"):
        sweep.binding_limit("dcd_spx_clkbuf_4", tmp_path)


@pytest.mark.parametrize("typical, slow, refused", [(1.0, -1.0, False), (-1.01, 0.1, True), (0.1, 1.01, True)])
def test_clock_buffer_step_above_the_chain_row_is_excluded(typical, slow, refused):
    reason = sweep.too_distorted("spx_clkbuf_4", {TYPICAL: typical, SLOW: slow}, 1.0)
    assert (reason is not None) == refused
    if refused:
        assert reason.startswith("chain: 1.01 points at") and reason.endswith("above the 1 of dcd_spx_clkbuf_4")


def test_chain_without_a_duty_figure_is_unmeasured_and_a_failed_run_is_not(monkeypatch, tmp_path):
    cell = benches.spx_cell("spx_clkbuf_4", ROOT / "cells")
    monkeypatch.setattr(benches, "run", lambda deck, folder: {"spx_clkbuf_4_duty_in": "0.5",
                                                              "spx_clkbuf_4_duty_out": "failed"})
    with pytest.raises(sweep.ChainUnmeasured, match="chain at typ_1p20V_25C: spx_clkbuf_4_duty_out = failed"):
        sweep.chain_distortion(cell, tmp_path / "netlist.spice", tmp_path, "spx_clkbuf_4 at +0.00 um")

    def crashed(deck, folder):
        raise benches.BenchError(f"ngspice exited 1 in {folder}")
    monkeypatch.setattr(benches, "run", crashed)
    with pytest.raises(sweep.SweepError, match="ngspice exited 1") as caught:
        sweep.chain_distortion(cell, tmp_path / "netlist.spice", tmp_path, "spx_clkbuf_4 at +0.00 um")
    assert not isinstance(caught.value, sweep.ChainUnmeasured)


def test_search_without_saved_points_simulates_every_point(simulated, current, tmp_path):
    sweep.balance_command(command(tmp_path, None))
    assert {cell for cell, _ in simulated} == {"spx_inv_1", "spx_inv_4"} and len(simulated) == 2 * 25
    assert sweep.load(tmp_path / "search.json", DIGEST, separate=True)["spx_inv_1"][1].shift == 30
