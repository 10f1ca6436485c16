import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from span import cli, klvs

from conftest import ROOT

CELL = "spx_inv_1"


def swap_pins(line):
    if not line.startswith("M"):
        return line
    names = {"A": "Y", "Y": "A"}
    return " ".join(names.get(field, field) for field in line.split())


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    build = tmp_path_factory.mktemp("klvs")
    status = cli.main(["build", "--source", str(ROOT / "cells"), "--rules", str(ROOT / "tech" / "sg13g2.rds"),
                       "--library", str(ROOT / "tech" / "library.toml"), "--shift", "0", "--out", str(build), CELL])
    assert status == 0
    good = (build / "cdl" / f"{CELL}.cdl").read_text()

    # schematics written from the good one
    variants = {
        "good": good,
        "width": re.sub(r"(sg13_lv_nmos w=)0\.74u", r"\g<1>0.84u", good),
        "pins": "\n".join(swap_pins(line) for line in good.splitlines()) + "\n",
    }
    assert variants["width"] != good and variants["pins"] != good
    for name, text in variants.items():
        (build / name).mkdir()
        (build / name / f"{CELL}.cdl").write_text(text)

    def check(name):
        return name, klvs.run(CELL, build / "gds", build / name, build / "runs" / name)

    with ThreadPoolExecutor(max_workers=len(variants)) as pool:
        results = dict(pool.map(check, variants))
    return build, results


def test_match(runs):
    build, results = runs
    result = results["good"]
    assert (result.verdict, result.reason) == ("match", "")
    assert result.seconds > 0


def test_wrong_width_mismatches(runs):
    result = runs[1]["width"]
    assert result.verdict == "mismatch"
    assert f"circuit {CELL} does not match" in result.reason


def test_swapped_pins_mismatch(runs):
    result = runs[1]["pins"]
    assert result.verdict == "mismatch"
    assert "Port mismatch" in result.reason


def test_extracted_topology(runs):
    build, _ = runs
    devices = klvs.extracted_devices(build / "runs" / "good" / CELL, CELL)
    by_model = {device.model: device for device in devices}
    assert sorted(by_model) == ["sg13_lv_nmos", "sg13_lv_pmos"] and len(devices) == 2
    nmos, pmos = by_model["sg13_lv_nmos"], by_model["sg13_lv_pmos"]
    assert (nmos.w, nmos.l, pmos.w, pmos.l) == pytest.approx((0.74, 0.13, 1.12, 0.13))
    assert nmos.terminals["G"] == pmos.terminals["G"] == "A"
    assert {nmos.terminals["D"], nmos.terminals["S"]} == {"Y", "VSS"}
    assert {pmos.terminals["D"], pmos.terminals["S"]} == {"Y", "VDD"}
    assert (nmos.terminals["B"], pmos.terminals["B"]) == ("VSS", "VDD")


def test_missing_gds_and_cdl(runs, tmp_path):
    build, _ = runs
    empty = tmp_path / "empty"
    empty.mkdir()
    no_gds = klvs.run(CELL, empty, build / "good", tmp_path / "runs")
    no_cdl = klvs.run(CELL, build / "gds", empty, tmp_path / "runs")
    assert no_gds.verdict == no_cdl.verdict == "error"
    assert f"{CELL}.gds" in no_gds.reason and f"{CELL}.cdl" in no_cdl.reason
    assert not (tmp_path / "runs").exists()

    arguments = ["--cdl", str(build / "good"), "--runs", str(tmp_path / "runs")]
    assert klvs.main(["--gds", str(empty)] + arguments) == 1
    assert klvs.main(["--gds", str(empty)] + arguments + [CELL]) == 1


# reports of the good and the wrong-width run, damaged in a copy

@pytest.fixture
def copied(runs, tmp_path):
    build, _ = runs

    def copy(name):
        target = tmp_path / name
        shutil.copytree(build / "runs" / name / CELL, target)
        return target

    return copy


def test_log_without_verdict(copied):
    folder = copied("good")
    log = folder / f"{CELL}.log"
    log.write_text(log.read_text().replace(klvs.MATCH, ""))
    with pytest.raises(klvs.KlvsError, match="no verdict"):
        klvs.verdict(folder, CELL)


def test_log_with_both_verdicts(copied):
    folder = copied("good")
    with open(folder / f"{CELL}.log", "a") as log:
        log.write(klvs.MISMATCH + "\n")
    with pytest.raises(klvs.KlvsError, match="both verdicts"):
        klvs.verdict(folder, CELL)


@pytest.mark.parametrize("name", [f"{CELL}.log", f"{CELL}.lvsdb"])
def test_missing_report(copied, name):
    folder = copied("good")
    (folder / name).unlink()
    with pytest.raises(klvs.KlvsError, match="cannot read"):
        klvs.verdict(folder, CELL)


def test_truncated_database(copied):
    folder = copied("good")
    report = folder / f"{CELL}.lvsdb"
    text = report.read_text()
    report.write_text(text[:len(text) - 40])
    with pytest.raises(klvs.KlvsError, match="unbalanced"):
        klvs.verdict(folder, CELL)


def test_database_that_is_no_lvsdb(copied):
    folder = copied("good")
    (folder / f"{CELL}.lvsdb").write_text("Z(\n X(a b 1)\n)\n")
    with pytest.raises(klvs.KlvsError, match="no KLayout LVS database"):
        klvs.verdict(folder, CELL)


def test_match_in_log_against_mismatch_in_database(copied):
    good = copied("good")
    bad = copied("width")
    shutil.copy(bad / f"{CELL}.lvsdb", good / f"{CELL}.lvsdb")
    with pytest.raises(klvs.KlvsError, match="says match"):
        klvs.verdict(good, CELL)


def test_database_without_cross_reference(copied):
    folder = copied("good")
    report = folder / f"{CELL}.lvsdb"
    text = report.read_text()
    report.write_text(text[:text.index("\nZ(")] + "\n")
    with pytest.raises(klvs.KlvsError, match="0 cross-reference sections"):
        klvs.verdict(folder, CELL)


# the runner replaced by small scripts, run through the same subprocess path

@pytest.fixture
def fake_runner(runs, tmp_path):
    build, _ = runs

    def start(body, timeout=klvs.TIMEOUT):
        runner = tmp_path / "run_lvs.py"
        runner.write_text(f"import sys, time\n{body}\n")
        return klvs.run(CELL, build / "gds", build / "good", tmp_path / "runs", timeout, sys.executable, runner)

    return start


def test_runner_fails(fake_runner):
    result = fake_runner("print('ERROR: the deck stopped')\nsys.exit(3)")
    assert result.verdict == "error"
    assert result.reason == "run_lvs.py exited 3: ERROR: the deck stopped"


def test_runner_writes_nothing(fake_runner):
    result = fake_runner("sys.exit(0)")
    assert result.verdict == "error"
    assert "cannot read the log" in result.reason


def test_runner_times_out(fake_runner):
    result = fake_runner("time.sleep(60)", timeout=1)
    assert result.verdict == "error"
    assert "timed out" in result.reason
    assert result.seconds < 30


def test_stale_run_folder_is_cleared(runs, fake_runner, tmp_path):
    build, _ = runs
    shutil.copytree(build / "runs" / "good" / CELL, tmp_path / "runs" / CELL)
    result = fake_runner("sys.exit(0)")
    assert result.verdict == "error"


def test_main_fails_on_one_mismatch(monkeypatch, tmp_path, capsys):
    results = {"a": klvs.Result("a", "match", 1.0), "b": klvs.Result("b", "mismatch", 2.0, "circuit b does not match")}
    monkeypatch.setattr(klvs, "run", lambda cell, *arguments: results[cell])
    assert klvs.main(["--gds", str(tmp_path), "a", "b"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["a", "match", "1.0", "s"]
    assert lines[1].split()[:2] == ["b", "mismatch"]
    monkeypatch.setattr(klvs, "run", lambda cell, *arguments: results["a"])
    assert klvs.main(["--gds", str(tmp_path), "a"]) == 0
