"""Characterisation: hand calculations on the committed Liberty, the
reading of ngspice logs, and the Verilog models' specify delays."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from span import benches, characterise, edges, liberty, verilog

CELLS = ROOT / "cells"
TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
EPSILON_0 = 8.854e-12
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
KIT_MODELS = KIT / "libs.tech" / "ngspice" / "models"
KIT_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib"


def committed(corner):
    return liberty.read(ROOT / "lib" / f"spx_{corner}.lib")


def widths(name):
    """NMOS and PMOS gate widths of a committed CDL, in um."""
    text = (ROOT / "cdl" / f"{name}.cdl").read_text()
    found = {"nmos": 0.0, "pmos": 0.0}
    for kind, width in re.findall(r"sg13_lv_(nmos|pmos) w=([\d.]+)u l=0\.13u", text):
        found[kind] += float(width)
    return found


def oxide(kind):
    """The kit's oxide thickness of a low-voltage device, in m (toxo of sg13g2_moslv_parm.lib)."""
    text = (KIT_MODELS / "sg13g2_moslv_parm.lib").read_text()
    match = re.search(rf"toxo\s*=\s*'([\d.e+-]+)\*sg13g2_lv_{kind}_toxo'", text)
    assert match, f"no toxo for {kind}"
    return float(match.group(1))


# hand calculations

@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_input_capacitance_against_gate_oxide(corner):
    """Over a full swing each gate takes at most its oxide capacitance
    Cox*W*L, less where the channel is depleted and more by the Miller
    charge of the gate-drain overlap. The inverter's pin capacitance lies
    between 0.6 and 1.2 of the two gates' Cox*W*L (a factor of two
    either way falls outside)."""
    gates = widths("spx_inv_1")
    hand = sum(3.9 * EPSILON_0 / oxide(kind) * gates[kind] * 0.13 * 1e3 for kind in ("nmos", "pmos"))  # fF
    pin = committed(corner).one("cell", "spx_inv_1").one("pin", "A")
    measured = float(pin.attributes["capacitance"]) * 1e3
    assert 3.5 < hand < 4.5
    assert 0.6 < measured / hand < 1.2, (measured, hand)


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("name", benches.built(CELLS))
def test_energy_at_largest_load_against_cv2(corner, name):
    """The supply gives CV^2 of the largest load over a rise and a fall, and
    the cell's internal energy beside it is small: rise plus fall power,
    with CV^2 taken off the output-rising edge only, lies between 0 and 10%
    of CV^2 at every input slew. Taken off both edges the sum would be
    about -CV^2, and kept on both about +CV^2."""
    tables = liberty.timing_tables(committed(corner), name)
    slews, loads, rise = tables["rise_power"]
    _, _, fall = tables["fall_power"]
    vdd = characterise.CORNERS[corner].vdd
    cv2 = loads[-1] * vdd * vdd
    for index, slew in enumerate(slews):
        total = rise[index][-1] + fall[index][-1]
        assert 0 < total < 0.1 * cv2, (slew, total, cv2)


def saturation_currents():
    """Drain currents of the inverter's NMOS and PMOS at |VGS| = |VDS| = VDD,
    at the slow corner, from ngspice on the kit's models."""
    gates = widths("spx_inv_1")
    corner = characterise.CORNERS[SLOW]
    deck = "\n".join([
        "* saturation currents of the spx_inv_1 devices",
        f".lib cornerMOSlv.lib {corner.model}", f".temp {corner.temp:g}",
        f"vd d 0 {corner.vdd}", f"vg g 0 {corner.vdd}",
        f"xn d g 0 0 sg13_lv_nmos w={gates['nmos']}u l=0.13u",
        "vdp dp 0 0", "vgp gp 0 0", f"vs s 0 {corner.vdd}",
        f"xp dp gp s s sg13_lv_pmos w={gates['pmos']}u l=0.13u",
        ".control", "op", "let in = -i(vd)", "let ip = i(vdp)", "print in ip", ".endc", ".end", ""])
    return deck


def test_slow_delay_at_largest_load_against_saturation_current(tmp_path):
    """At the largest load and the fastest input the output swings half of
    VDD on the saturation current of one device: t = C * VDD/2 / Idsat.
    The table lies within 0.8 to 1.25 of that on each edge."""
    (tmp_path / ".spiceinit").write_text(characterise.spiceinit())
    (tmp_path / "deck.sp").write_text(saturation_currents())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = benches.printed(result.stdout)
    current = {"fall": benches.number(figures, "in"), "rise": benches.number(figures, "ip")}
    tables = liberty.timing_tables(committed(SLOW), "spx_inv_1")
    vdd = characterise.CORNERS[SLOW].vdd
    for edge in ("rise", "fall"):
        _, loads, delays = tables[f"cell_{edge}"]
        hand = loads[-1] * 1e-12 * vdd / 2 / current[edge] * 1e9
        assert 0.8 < delays[0][-1] / hand < 1.25, (edge, delays[0][-1], hand)


# reading ngspice logs

def job(kind, name="spx_inv_1", corner=TYPICAL, netlist="build/extracted/spx_inv_1.spice", runs="build/char"):
    return characterise.Job(benches.spx_cell(name, CELLS), characterise.CORNERS[corner], kind,
                            Path(netlist), Path(runs))


def point_block(i, j, before, after, delay=1e-10, slew=8e-11, charge=-1e-13, current=-1e-11, window=2e-9):
    return "\n".join([f"span point {i} {j}",
                      f"delay               =  {delay:e} targ=  3e-10 trig=  2e-10",
                      f"slew                =  {slew:e} targ=  3e-10 trig=  2e-10",
                      f"charge              =  {charge:e} from=  0.00000e+00 to=  2e-09",
                      f"current             =  {current:e}",
                      f"before              =  {before:e}",
                      f"after               =  {after:e}",
                      f"span window {window:g}", ""])


def arc_log(edge, vdd=1.2, **figures):
    before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    blocks = [point_block(i, j, before, after, **figures)
              for i in range(len(characterise.SLEWS_NS)) for j in range(len(characterise.loads(1)))]
    return "".join(blocks) + "span end\n"


def test_arc_log_fills_every_table_entry():
    tables = characterise.read_arc(job("rise"), arc_log("rise"))
    assert tables["delay"][7][7] == pytest.approx(0.1)
    assert tables["slew"][0][0] == pytest.approx(0.08)


def test_load_energy_is_taken_off_the_rising_edge_only():
    """The supply gives CV^2 plus 5 fJ on the rising output and 5 fJ on the
    falling one; leakage of 10 pA over the 2 ns window comes off both."""
    vdd, load = 1.2, characterise.loads(1)[-1] * 1e-12
    leak = -1e-11 * 2e-9
    charge = -(load * vdd * vdd + 5e-15) / vdd + leak
    rise = characterise.read_arc(job("rise"), arc_log("rise", charge=charge))
    fall = characterise.read_arc(job("fall"), arc_log("fall", charge=-5e-15 / vdd + leak))
    assert rise["energy"][0][7] == pytest.approx(0.005, rel=1e-3)
    assert fall["energy"][0][7] == pytest.approx(0.005, rel=1e-3)
    assert rise["supply"][0][7] == pytest.approx(load * vdd * vdd * 1e12 + 0.005, rel=1e-5)


def test_swapped_measurements_fail():
    """A rising arc whose log shows the output falling is refused, so a
    table filled from the other edge's measurements cannot be written."""
    with pytest.raises(characterise.CharacteriseError, match="no rise"):
        characterise.read_arc(job("rise"), arc_log("fall"))
    with pytest.raises(characterise.CharacteriseError, match="no fall"):
        characterise.read_arc(job("fall"), arc_log("rise"))


def test_unsettled_output_fails():
    log = arc_log("rise").replace("after               =  1.200000e+00", "after               =  1.180000e+00", 1)
    with pytest.raises(characterise.CharacteriseError, match="no rise"):
        characterise.read_arc(job("rise"), log)


def test_garbled_measurement_fails():
    log = arc_log("fall").replace("delay               =  1.000000e-10", "delay               =  nan(x)", 1)
    with pytest.raises(characterise.CharacteriseError, match="unreadable figure"):
        characterise.read_arc(job("fall"), log)


def test_not_a_number_fails():
    log = arc_log("rise").replace("slew                =  8.000000e-11", "slew                =  nan", 1)
    with pytest.raises(characterise.CharacteriseError, match="unreadable figure"):
        characterise.read_arc(job("rise"), log)


def test_failed_measurement_fails():
    log = arc_log("fall").replace("delay               =  1.000000e-10 targ=  3e-10 trig=  2e-10\n",
                                  " meas tran delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!\n", 1)
    with pytest.raises(characterise.CharacteriseError, match="failed!"):
        characterise.read_arc(job("fall"), log)


def test_missing_measurement_fails():
    log = arc_log("fall").replace("slew                =  8.000000e-11 targ=  3e-10 trig=  2e-10\n", "", 1)
    with pytest.raises(characterise.CharacteriseError, match="slew was not measured"):
        characterise.read_arc(job("fall"), log)


def test_run_cut_short_fails():
    log = arc_log("rise").replace("span end\n", "")
    with pytest.raises(characterise.CharacteriseError, match="ended before the last table point"):
        characterise.read_arc(job("rise"), log)
    blocks = arc_log("rise").split("span point ")
    with pytest.raises(characterise.CharacteriseError, match="no delay at slew 2.5074 ns, load 0.3 pF"):
        characterise.read_arc(job("rise"), "span point ".join(blocks[:-1]) + "span end\n")


def test_capacitance_and_leakage_logs():
    vdd = 1.2
    log = f"charge_rise = {-3e-15 * vdd:e}\ncharge_fall = {2.9e-15 * vdd:e}\ntop = 1.2\nbottom = 0\n"
    assert characterise.read_capacitance(job("capacitance"), log) == pytest.approx({"rise": 3e-3, "fall": 2.9e-3})
    with pytest.raises(characterise.CharacteriseError, match="charge_fall was not measured"):
        characterise.read_capacitance(job("capacitance"), "charge_rise = -3e-15\ntop = 1.2\nbottom = 0\n")
    with pytest.raises(characterise.CharacteriseError, match="not positive"):
        characterise.read_leakage(job("leakage"), "leakage_low = 5e-11\nleakage_high = -1e-12\n")
    assert characterise.read_leakage(job("leakage"), "leakage_low = 5e-11\nleakage_high = 6e-11\n") == \
        pytest.approx({"low": 50, "high": 60})


def test_missing_netlist_fails_with_cell_and_corner_named(tmp_path):
    cells = [benches.spx_cell("spx_inv_1", CELLS)]
    with pytest.raises(characterise.CharacteriseError, match=r"spx_inv_1 typ_1p20V_25C rise: no netlist"):
        characterise.characterise(cells, [characterise.CORNERS[TYPICAL]], tmp_path, tmp_path / "runs", 1,
                                  report=lambda line: None)


def test_ngspice_error_fails_with_job_named(tmp_path):
    netlist = tmp_path / "spx_inv_1.spice"
    netlist.write_text("* a netlist without the cell's subcircuit\n")
    with pytest.raises(characterise.CharacteriseError, match=r"spx_inv_1 typ_1p20V_25C leakage: "):
        characterise.run(job("leakage", netlist=netlist, runs=tmp_path / "runs"))


# Liberty

def figures_for(cell):
    loads = characterise.loads(cell.drive)
    grid = [[(i + 1) * 0.01 + j * 0.001 for j in range(len(loads))] for i in range(len(characterise.SLEWS_NS))]
    other = [[value * 2 for value in row] for row in grid]
    arc = {"delay": grid, "slew": other, "energy": grid, "supply": grid}
    return {"rise": arc, "fall": {name: [[value * 3 for value in row] for row in table] for name, table in arc.items()},
            "capacitance": {"rise": 0.003, "fall": 0.0029}, "leakage": {"low": 40.0, "high": 50.0}}


def test_liberty_round_trip_keeps_each_table_in_its_place():
    cell = benches.spx_cell("spx_clkbuf_4", CELLS)
    shapes = edges.load(ROOT / "lib" / "spx_edges.toml")
    text = liberty.write(TYPICAL, [cell], {cell.name: 3.84}, {(cell.name, TYPICAL): figures_for(cell)}, shapes)
    library = liberty.parse(text)
    assert liberty.waveform_problems(library, shapes) == []
    tables = liberty.timing_tables(library, cell.name)
    assert tables["cell_rise"][1] == list(characterise.loads(4))
    assert tables["cell_rise"][2][1][0] == pytest.approx(0.02)
    assert tables["rise_transition"][2][1][0] == pytest.approx(0.04)
    assert tables["cell_fall"][2][1][0] == pytest.approx(0.06)
    assert tables["fall_transition"][2][1][0] == pytest.approx(0.12)
    group = liberty.parse(text).one("cell", cell.name)
    assert group.attributes["area"] == "14.5152"
    assert group.one("pin", "X").one("timing").attributes["timing_sense"] == "positive_unate"


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_clock_buffers_are_clock_cells_with_a_footprint_of_their_own(corner):
    library = committed(corner)
    for group in library.all("cell"):
        name = group.args[0]
        if name.startswith("spx_clkbuf_"):
            assert group.attributes.get("is_clock_cell") == "true", name
            assert group.attributes.get("cell_footprint") == "clkbuf", name
        else:
            assert "is_clock_cell" not in group.attributes, name
            assert group.attributes.get("cell_footprint") in ("inv", "buf"), name
    assert library.one("cell", "spx_clkbuf_4")


def kit_limit(corner, cell, attribute):
    """One attribute of a kit cell's output pin, from the kit's Liberty."""
    text = (KIT_LIB / f"sg13g2_stdcell_{corner}.lib").read_text()
    body = re.search(rf'cell \("?{cell}"?\) {{(.*?)\n  cell \(', text, re.S)
    assert body, cell
    return max(float(value) for value in re.findall(rf"{attribute} : ([\d.]+);", body.group(1)))


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
@pytest.mark.parametrize("name", benches.built(CELLS))
def test_each_drive_has_its_own_dense_index(corner, name):
    """Slews of 10 ps to 1 ns and the kit's largest; loads of 1 fF, a quarter
    to eight times the standard load and the kit's largest of the drive, so
    that the kit's max_transition and max_capacitance lie inside."""
    drive = benches.drive_of(name)
    standard = benches.STANDARD_LOAD[drive] * 1e-3
    kit = f"sg13g2_inv_{drive}"
    tables = liberty.timing_tables(committed(corner), name)
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        slews, loads, _ = tables[kind]
        assert slews == [0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1.0, 2.5074], kind
        assert loads[0] == 0.001
        assert loads[1:7] == pytest.approx([standard * factor for factor in (0.25, 0.5, 1, 2, 4, 8)], abs=1e-6)
        assert loads[7] == kit_limit(corner, kit, "max_capacitance")
        assert slews[0] <= kit_limit(corner, kit, "max_transition") <= slews[-1]
    pin = committed(corner).one("cell", name).one("pin", "Y" if name.startswith("spx_inv") else "X")
    assert float(pin.attributes["max_capacitance"]) == tables["cell_rise"][1][-1]


def test_garbled_liberty_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.parse("library (x) { cell (a) { area : 1; }")
    with pytest.raises(liberty.LibertyError):
        liberty.parse("library (x) { cell (a) { area 1; } }")


# Verilog

SPECIFY = re.compile(r"\(A => (\w+)\) = \(([\d.e+-]+), ([\d.e+-]+)\);")
STATED = re.compile(r"at input slew index (\d) \(([\d.]+) ns\) and load index (\d) \(([\d.]+) pF, the standard load\)")


@pytest.mark.parametrize("name", benches.built(CELLS))
def test_specify_delays_are_the_stated_liberty_entries(name):
    """Each delay is the typical cell_rise or cell_fall entry at the fourth
    slew (80 ps) and the fourth load, the drive's standard load."""
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    delays, stated = SPECIFY.search(text), STATED.search(text)
    assert delays and stated, text
    slew_index, load_index = int(stated.group(1)) - 1, int(stated.group(3)) - 1
    assert (slew_index, load_index) == (3, 3)
    tables = liberty.timing_tables(committed(TYPICAL), name)
    slews, loads, rise = tables["cell_rise"]
    _, _, fall = tables["cell_fall"]
    assert slews[3] == float(stated.group(2)) == 0.08
    assert loads[3] == float(stated.group(4)) == benches.STANDARD_LOAD[benches.drive_of(name)] * 1e-3
    assert float(delays.group(2)) == rise[3][3]
    assert float(delays.group(3)) == fall[3][3]


@pytest.mark.parametrize("name", benches.built(CELLS))
def test_committed_verilog_is_current(name):
    library = committed(TYPICAL)
    cell = benches.spx_cell(name, CELLS)
    assert (ROOT / "verilog" / f"{name}.v").read_text() == verilog.model(cell, library, "lib/spx_typ_1p20V_25C.lib")


def test_specify_of_a_cell_missing_from_liberty_fails():
    with pytest.raises(liberty.LibertyError):
        verilog.point(committed(TYPICAL), "spx_inv_3")


# the Liberty of a tier's cells alone (make characterise --subset)

def test_subsets_are_read_and_checked():
    from span import cli
    names = ["spx_inv_1", "spx_inv_4", "spx_inv_8"]
    assert cli.subsets(["central=spx_inv_1,spx_inv_4"], names) == {"central": ["spx_inv_1", "spx_inv_4"]}
    assert cli.subsets(None, names) == {}
    for text, message in [("central=spx_inv_1,spx_inv_3", "spx_inv_3 is not among"), ("central=", "NAME=CELL"),
                          ("=spx_inv_1", "NAME=CELL"), ("a/b=spx_inv_1", "NAME=CELL")]:
        with pytest.raises(ValueError, match=message):
            cli.subsets([text], names)
    with pytest.raises(ValueError, match="given twice"):
        cli.subsets(["central=spx_inv_1", "central=spx_inv_4"], names)


def test_subset_liberty_holds_its_cells_as_the_whole_library_does(tmp_path, monkeypatch):
    # the command with the characteriser replaced by fixed figures: each
    # subset file holds the same cell groups as the whole file, and no other
    from span import cli
    names = ["spx_inv_1", "spx_inv_8", "spx_clkbuf_4"]
    monkeypatch.setattr(characterise, "characterise", lambda cells, corners, *rest, **options: {
        (cell.name, corner.name): figures_for(cell) for cell in cells for corner in corners})
    status = cli.main(["characterise", *names, "--corner", TYPICAL, "--lef", str(ROOT / "lef"),
                       "--out", str(tmp_path), "--subset", "central=spx_inv_1,spx_clkbuf_4"])
    assert status == 0
    whole = (tmp_path / f"spx_{TYPICAL}.lib").read_text()
    subset = (tmp_path / "central" / f"spx_{TYPICAL}.lib").read_text()
    assert re.findall(r"^  cell \((\w+)\)", whole, re.M) == names
    assert re.findall(r"^  cell \((\w+)\)", subset, re.M) == ["spx_inv_1", "spx_clkbuf_4"]
    for name in ("spx_inv_1", "spx_clkbuf_4"):
        group = re.compile(rf"^  cell \({name}\) \{{.*?^  \}}", re.M | re.S)
        assert group.search(subset).group(0) == group.search(whole).group(0)
    # the drive-8 table templates belong to spx_inv_8 alone
    assert "drive8" in whole and "drive8" not in subset


def test_subset_naming_an_uncharacterised_cell_fails_before_any_run(tmp_path, monkeypatch, capsys):
    from span import cli
    monkeypatch.setattr(characterise, "characterise", lambda *arguments, **options: pytest.fail("ran"))
    status = cli.main(["characterise", "spx_inv_1", "--out", str(tmp_path), "--subset", "central=spx_inv_1,spx_buf_2"])
    assert status == 1
    assert "spx_buf_2 is not among the characterised cells" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
