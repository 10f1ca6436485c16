import os
from pathlib import Path

import pytest

from span.library import Band, LibraryError, load, measure

ROOT = Path(__file__).resolve().parents[1]
TOML = ROOT / "tech" / "library.toml"
GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def pdk_root():
    # fail rather than skip, because a run without the kit checks nothing
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def same(band, bottom, top, overhang):
    assert isinstance(band, Band)
    assert band.bottom == pytest.approx(bottom, abs=1e-9)
    assert band.top == pytest.approx(top, abs=1e-9)
    assert band.overhang == pytest.approx(overhang, abs=1e-9)


def test_measured_sides():
    sides = measure(pdk_root() / GDS, "sg13g2_inv_1")
    same(sides["nwell"], 1.75, 4.17, 0.24)
    same(sides["psd"], 1.76, 3.60, 0.07)
    same(sides["psd_tie"], -0.18, 0.18, 0.07)


def test_load():
    library = load(TOML, pdk_root())
    assert library.name == "spx"
    assert library.site_name == "CoreSite"
    assert library.site_width == pytest.approx(0.48)
    assert library.site_height == pytest.approx(3.78)
    assert library.rail_layer == "Metal1"
    assert library.rail_width == pytest.approx(0.44)
    same(library.nwell, 1.75, 4.17, 0.24)


def test_missing_gds(tmp_path):
    (tmp_path / GDS.parent).mkdir(parents=True)
    with pytest.raises(LibraryError, match="GDS not found"):
        load(TOML, tmp_path)


def test_unknown_kit(tmp_path):
    toml = tmp_path / "library.toml"
    toml.write_text(TOML.read_text().replace('"ihp-sg13g2"', '"nokit"'))
    with pytest.raises(LibraryError, match="nokit"):
        load(toml, pdk_root())


def test_missing_toml(tmp_path):
    with pytest.raises(LibraryError, match="not found"):
        load(tmp_path / "library.toml", pdk_root())


def test_missing_key(tmp_path):
    toml = tmp_path / "library.toml"
    toml.write_text(TOML.read_text().replace("pitch = 0.48\n", ""))
    with pytest.raises(LibraryError, match="ties.pitch"):
        load(toml, pdk_root())
