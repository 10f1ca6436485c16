import csv
import os

import pytest

from span import deltaw, drift, split
from span.benches import CENTRAL

HEADER = ["shift_um", "width_um", "refused",
          "mismatch_typ_half_ps", "mismatch_typ_std_ps", "mismatch_typ_double_ps",
          "mismatch_slow_half_ps", "mismatch_slow_std_ps", "mismatch_slow_double_ps",
          "slope_typ_ps_per_ff", "slope_slow_ps_per_ff", "ed_typ_fj_ps", "ed_slow_fj_ps", "score_ps"]
CORNERS = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow"}
LOADS = {"half": "_half", "std": "", "double": "_double"}


def figures(base):
    """Six made-up mismatches in ps, by (corner, load)."""
    return {(corner, load): base + 1.5 * index + 0.25 * position
            for index, corner in enumerate(CORNERS) for position, load in enumerate(LOADS)}


SHIPPED = {cell: figures(-3.0 + 2.0 * index) for index, cell in enumerate(CENTRAL)}
VARIANT = figures(-14.0)


def write_logs(folder, cells):
    for corner in CORNERS:
        path = folder / "spec" / "balance" / corner / "run.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = ["Circuit: * balance bench", "", "Initial Transient Solution"]
        for cell, values in cells.items():
            lines += [f"{cell}_mismatch{suffix}_ps=  {values[corner, load]:.5e}" for load, suffix in LOADS.items()]
            lines.append(f"{cell}_tplh_ps=  7.39700e+01")
        path.write_text("\n".join(lines) + "\n")


def report_line(shift, values=None, refused=""):
    row = {"shift_um": shift, "refused": refused}
    if values is not None:
        row["width_um"] = "1.44"
        for (corner, load), value in values.items():
            row[f"mismatch_{CORNERS[corner]}_{load}_ps"] = f"{value:.2f}"
        row["score_ps"] = "3.10"
    return row


def write_report(folder, cell, rows):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{cell}.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, HEADER, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


@pytest.fixture
def tree(tmp_path):
    """A deltaW file, layouts, run logs and a sweep report that all agree."""
    (tmp_path / "deltaw.toml").write_text("[deltaw]\n" + "".join(f"{cell} = 0.0\n" for cell in CENTRAL))

    # layouts written well before the runs
    for folder, cells in (("gds", CENTRAL), ("drift/gds", CENTRAL)):
        (tmp_path / folder).mkdir(parents=True)
        for cell in cells:
            path = tmp_path / folder / f"{cell}.gds"
            path.write_bytes(b"")
            os.utime(path, (1e9, 1e9))

    write_logs(tmp_path / "runs", SHIPPED)
    write_logs(tmp_path / "variant", {"spx_inv_1": VARIANT})
    for cell in CENTRAL:
        rows = [report_line("-0.25", refused="pSD.j (made up)"), report_line("+0.00", SHIPPED[cell])]
        if cell == "spx_inv_1":
            rows.insert(1, report_line("-0.24", VARIANT))
        write_report(tmp_path / "report", cell, rows)
    return tmp_path


def run(tree, capsys):
    status = drift.main(["--deltaw", str(tree / "deltaw.toml"), "--report", str(tree / "report"),
                         "--runs", str(tree / "runs"), "--layouts", str(tree / "gds"),
                         "--variant-runs", str(tree / "variant"), "--variant-layouts", str(tree / "drift" / "gds")])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def variant_report(tree, values=None, refused=""):
    rows = [report_line("-0.24", values, refused), report_line("+0.00", SHIPPED["spx_inv_1"])]
    write_report(tree / "report", "spx_inv_1", rows)


def test_agreeing_report_passes(tree, capsys):
    status, output = run(tree, capsys)
    assert status == 0, output
    compared = [line for line in output.splitlines() if "sweep report" in line]
    assert len(compared) == 30
    assert "differs" not in output
    assert "spx_inv_1 at -0.24 um, slow_1p08V_125C, double load" in output


@pytest.mark.parametrize("offset", [1.1, -1.1])
def test_difference_above_1ps_fails(tree, capsys, offset):
    values = dict(VARIANT)
    values["slow_1p08V_125C", "double"] += offset
    variant_report(tree, values)
    status, output = run(tree, capsys)
    assert status == 1
    differing = [line for line in output.splitlines() if "differs from the sweep report" in line]
    assert len(differing) == 1
    line = differing[0]
    assert line.startswith("spx_inv_1 at -0.24 um, slow_1p08V_125C, double load:")
    assert f"{VARIANT['slow_1p08V_125C', 'double']:.3f}" in line
    assert f"{values['slow_1p08V_125C', 'double']:.2f}" in line
    assert f"by {-offset:+.3f} ps" in line


@pytest.mark.parametrize("offset", [0.9, -0.9])
def test_difference_below_1ps_passes(tree, capsys, offset):
    values = {key: value + offset for key, value in VARIANT.items()}
    variant_report(tree, values)
    status, output = run(tree, capsys)
    assert status == 0, output
    assert "differs" not in output


def test_shipped_cell_difference_fails(tree, capsys):
    values = dict(SHIPPED["spx_clkbuf_4"])
    values["typ_1p20V_25C", "half"] -= 2.0
    write_report(tree / "report", "spx_clkbuf_4", [report_line("+0.00", values)])
    status, output = run(tree, capsys)
    assert status == 1
    assert "spx_clkbuf_4 at +0.00 um, typ_1p20V_25C, half load: simulated" in output
    assert "differs from the sweep report" in output


def test_row_at_the_stated_shift_is_compared(tree, capsys):
    text = (tree / "deltaw.toml").read_text().replace("spx_buf_2 = 0.0", "spx_buf_2 = 0.1")
    (tree / "deltaw.toml").write_text(text)
    wrong = {key: value + 5.0 for key, value in SHIPPED["spx_buf_2"].items()}
    write_report(tree / "report", "spx_buf_2", [report_line("+0.00", wrong), report_line("+0.10", SHIPPED["spx_buf_2"])])
    status, output = run(tree, capsys)
    assert status == 0, output
    assert "spx_buf_2 at +0.10 um" in output


def test_missing_report_fails(tree, capsys):
    (tree / "report" / "spx_inv_4.csv").unlink()
    status, output = run(tree, capsys)
    assert status == 1
    assert "no sweep report for spx_inv_4" in output


def test_missing_row_fails(tree, capsys):
    write_report(tree / "report", "spx_inv_1", [report_line("+0.00", SHIPPED["spx_inv_1"])])
    status, output = run(tree, capsys)
    assert status == 1
    assert "no row at -0.24 um" in output


def test_refused_row_fails(tree, capsys):
    variant_report(tree, refused="NW.d (made up)")
    status, output = run(tree, capsys)
    assert status == 1
    assert "refused spx_inv_1 at -0.24 um (NW.d (made up))" in output


def test_duplicate_row_fails(tree, capsys):
    rows = [report_line("-0.24", VARIANT), report_line("-0.240", VARIANT), report_line("+0.00", SHIPPED["spx_inv_1"])]
    write_report(tree / "report", "spx_inv_1", rows)
    status, output = run(tree, capsys)
    assert status == 1
    assert "2 rows at -0.24 um" in output


def test_missing_column_fails(tree, capsys):
    path = tree / "report" / "spx_inv_4.csv"
    path.write_text(path.read_text().replace("mismatch_slow_std_ps", "mismatch_slow_ps"))
    status, output = run(tree, capsys)
    assert status == 1
    assert "no column mismatch_slow_std_ps" in output


@pytest.mark.parametrize("text", ["", "n/a", "nan", "inf"])
def test_garbled_report_figure_fails(tree, capsys, text):
    variant_report(tree, VARIANT)
    path = tree / "report" / "spx_inv_1.csv"
    lines = path.read_text().splitlines()
    fields = lines[1].split(",")
    fields[HEADER.index("mismatch_typ_std_ps")] = text
    lines[1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, output = run(tree, capsys)
    assert status == 1
    assert "mismatch_typ_std_ps" in output
    assert "spx_inv_1 at -0.24 um not compared" in output


def test_garbled_shift_fails(tree, capsys):
    path = tree / "report" / "spx_inv_4.csv"
    path.write_text(path.read_text().replace("+0.00", "+0.0O"))
    status, output = run(tree, capsys)
    assert status == 1
    assert "shift_um = '+0.0O' is not a number" in output


def test_missing_simulated_figure_fails(tree, capsys):
    path = tree / "variant" / "spec" / "balance" / "typ_1p20V_25C" / "run.log"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("spx_inv_1_mismatch_double_ps")))
    status, output = run(tree, capsys)
    assert status == 1
    assert "spx_inv_1_mismatch_double_ps was not printed" in output


@pytest.mark.parametrize("text", ["failed", "nan"])
def test_garbled_simulated_figure_fails(tree, capsys, text):
    path = tree / "runs" / "spec" / "balance" / "slow_1p08V_125C" / "run.log"
    lines = [f"spx_inv_4_mismatch_half_ps=  {text}" if line.startswith("spx_inv_4_mismatch_half_ps") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    status, output = run(tree, capsys)
    assert status == 1
    assert "spx_inv_4 at +0.00 um not compared" in output
    assert "spx_inv_4_mismatch_half_ps" in output


def test_missing_run_log_fails(tree, capsys):
    (tree / "variant" / "spec" / "balance" / "slow_1p08V_125C" / "run.log").unlink()
    status, output = run(tree, capsys)
    assert status == 1
    assert "no balance run log" in output


def test_log_older_than_layout_fails(tree, capsys):
    os.utime(tree / "drift" / "gds" / "spx_inv_1.gds")
    log = tree / "variant" / "spec" / "balance" / "typ_1p20V_25C" / "run.log"
    os.utime(log, (1e9, 1e9))
    status, output = run(tree, capsys)
    assert status == 1
    assert "older than" in output


def test_missing_deltaw_entry_fails(tree, capsys):
    (tree / "deltaw.toml").write_text("[deltaw]\nspx_inv_1 = 0.0\n")
    status, output = run(tree, capsys)
    assert status == 1
    assert "no deltaW for spx_inv_4" in output


def test_variant_file(tmp_path):
    source = tmp_path / "deltaw.toml"
    source.write_text("# chosen by the sweep\n[deltaw]\nspx_inv_1 = 0.1\nspx_inv_4 = -0.02\nspx_buf_2 = 0\n")
    written = tmp_path / "drift" / "deltaw.toml"
    assert drift.main(["--deltaw", str(source), "--write-variant", str(written)]) == 0
    assert deltaw.load(written) == {"spx_inv_1": -240, "spx_inv_4": -20, "spx_buf_2": 0}
    assert drift.intended(written) == {"spx_inv_1": -0.24, "spx_inv_4": -0.02, "spx_buf_2": 0.0}


def test_variant_needs_its_cell(tmp_path, capsys):
    source = tmp_path / "deltaw.toml"
    source.write_text("[deltaw]\nspx_inv_4 = 0.0\n")
    assert drift.main(["--deltaw", str(source), "--write-variant", str(tmp_path / "out.toml")]) == 1
    assert "no deltaW for spx_inv_1" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


def add_cell(tree, cell, values, report=True):
    """A cell beyond the central ones in the deltaW file, its run figures and
    optionally its sweep report."""
    with open(tree / "deltaw.toml", "a") as file:
        file.write(f"{cell} = 0.0\n")
    (tree / "gds" / f"{cell}.gds").write_bytes(b"")
    os.utime(tree / "gds" / f"{cell}.gds", (1e9, 1e9))
    write_logs(tree / "runs", dict(SHIPPED, **{cell: values}))
    if report:
        write_report(tree / "report", cell, [report_line("+0.00", values)])


def test_every_cell_of_the_deltaw_file_is_compared(tree, capsys):
    add_cell(tree, "spx_inv_8", figures(4.0))
    status, output = run(tree, capsys)
    assert status == 0, output
    assert len([line for line in output.splitlines() if "sweep report" in line]) == 36
    assert "spx_inv_8 at +0.00 um, typ_1p20V_25C, half load" in output


def test_cell_beyond_the_central_ones_without_a_report_fails(tree, capsys):
    add_cell(tree, "spx_inv_8", figures(4.0), report=False)
    status, output = run(tree, capsys)
    assert status == 1
    assert "spx_inv_8 at +0.00 um not compared" in output


def test_committed_variant_deck_is_current():
    from conftest import ROOT
    assert (ROOT / "benches" / "balance_variant.sp").read_text() == drift.variant_deck(ROOT / "cells")


def test_variant_deck_is_the_sweep_deck_of_its_cell():
    # the sweep simulates benches.balance([cell]) at every point; the variant
    # deck differs from it in its second comment line only
    from conftest import ROOT
    from span import benches
    swept = benches.balance([benches.spx_cell(drift.VARIANT_CELL, ROOT / "cells")]).splitlines()
    written = drift.variant_deck(ROOT / "cells").splitlines()
    assert len(swept) == len(written)
    assert [index for index, (a, b) in enumerate(zip(swept, written)) if a != b] == [1]


# the shipped cells' logs as python -m span.split writes them

def write_split_logs(folder, cells, offset=0.0, lost=None):
    for corner in CORNERS:
        figures = {f"{cell}_mismatch{suffix}_ps": values[corner, load] + offset
                   for cell, values in cells.items() for load, suffix in LOADS.items()}
        figures.pop(lost, None)
        path = folder / "spec" / "balance" / corner / "run.log"
        path.write_text(split.printed(figures))


@pytest.mark.parametrize("offset, failures", [(0.0, 0), (0.99, 0), (1.01, 24), (-1.01, 24)])
def test_split_logs_are_compared(tree, capsys, offset, failures):
    write_split_logs(tree / "runs", SHIPPED, offset)
    status, output = run(tree, capsys)
    assert status == (1 if failures else 0)
    assert f"{failures} failures" in output


def test_split_log_without_a_figure_fails(tree, capsys):
    write_split_logs(tree / "runs", SHIPPED, lost="spx_buf_2_mismatch_half_ps")
    status, output = run(tree, capsys)
    assert status == 1
    assert "spx_buf_2_mismatch_half_ps was not printed" in output
