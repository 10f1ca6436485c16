from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from mirror import mirror
from span import cli, klvs

FIXTURE = ROOT / "tests" / "fixtures" / "nand2_1x.sym"
CASES = ROOT / "tests" / "cases"
SHIFTS = ("-0.12", "0", "0.22")


@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    """The NAND2 of Figure 3 and its mirror image, built at three shifts and
    run through the kit's KLayout LVS."""
    root = tmp_path_factory.mktemp("nand2")
    source = root / "source"
    source.mkdir()
    (source / "nand2_1x.sym").write_text(FIXTURE.read_text())
    (source / "nand2_mirror.sym").write_text(mirror(FIXTURE.read_text(), "nand2_mirror", 2.0))
    for name in ("nand2_1x", "nand2_mirror"):
        (source / f"{name}.sp").write_text((CASES / f"{name}.sp").read_text())

    jobs = []
    for shift in SHIFTS:
        status = cli.main(["build", "--source", str(source), "--rules", str(ROOT / "tech" / "sg13g2.rds"),
                           "--library", str(ROOT / "tech" / "library.toml"), "--shift", shift,
                           "--out", str(root / shift), "nand2_1x", "nand2_mirror"])
        assert status == 0
        jobs += [(shift, name) for name in ("nand2_1x", "nand2_mirror")]

    def check(job):
        shift, name = job
        return job, klvs.run(name, root / shift / "gds", root / shift / "cdl", root / shift / "klvs")

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = dict(pool.map(check, jobs))
    return root, results


@pytest.mark.parametrize("shift", SHIFTS)
@pytest.mark.parametrize("name", ["nand2_1x", "nand2_mirror"])
def test_series_nmos_and_parallel_pmos(nand2, shift, name):
    root, results = nand2
    result = results[(shift, name)]
    assert (result.verdict, result.reason) == ("match", "")

    devices = klvs.extracted_devices(root / shift / "klvs" / name, name)
    nmos = [device for device in devices if device.model == "sg13_lv_nmos"]
    pmos = [device for device in devices if device.model == "sg13_lv_pmos"]
    assert len(nmos) == len(pmos) == 2 and len(devices) == 4
    step = float(shift)
    assert [device.w for device in nmos + pmos] == pytest.approx([0.74 + step] * 2 + [1.12 - step] * 2)

    # in series: the two NMOS share one inner node, one ends on YB and the other on VSS
    ends = [{device.terminals["D"], device.terminals["S"]} for device in nmos]
    inner = ends[0] & ends[1]
    assert len(inner) == 1 and not inner & {"A", "B", "YB", "VDD", "VSS"}
    assert (ends[0] | ends[1]) - inner == {"YB", "VSS"}
    by_gate = {device.terminals["G"]: device for device in nmos}
    assert {by_gate["A"].terminals["D"], by_gate["A"].terminals["S"]} - inner == {"YB"}
    assert {by_gate["B"].terminals["D"], by_gate["B"].terminals["S"]} - inner == {"VSS"}

    # in parallel: both PMOS between YB and VDD, one gate each
    assert all({device.terminals["D"], device.terminals["S"]} == {"YB", "VDD"} for device in pmos)
    assert sorted(device.terminals["G"] for device in pmos) == ["A", "B"]
