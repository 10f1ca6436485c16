import pytest

from conftest import ROOT
from shapes import differences, listing
from span.generate import generate

CELLS = ROOT / "cells"
LISTINGS = ROOT / "tests" / "cases" / "shapes"


@pytest.mark.parametrize("name", ["spx_inv_1", "spx_inv_4"])
@pytest.mark.parametrize("shift", [0, -440, -130, 750])
def test_inverters_keep_their_shapes(rule_table, lib, tmp_path, name, shift):
    generate(name, shift, rule_table, lib, tmp_path, CELLS)
    expected = (LISTINGS / f"{name}.{shift / 1000:+.2f}.txt").read_text().splitlines()
    assert differences(expected, listing(tmp_path / "gds" / f"{name}.gds")) == []


def test_listing_comparison_sees_a_moved_shape():
    expected = ["cell a", "8/0 0,0 1,0 1,1 0,1", "8/25 label A 0.500,0.500"]
    assert differences(expected, expected) == []
    assert differences(expected, ["cell a", "8/0 0,0 1,0 1,1.005 0,1.005", "8/25 label A 0.500,0.500"]) == ["layer 8/0 differs"]
    assert differences(expected, ["cell a", "8/0 0,0 1,0 1,1 0,1", "8/25 label A 0.500,0.505"]) != []
    assert differences(expected, ["cell b", "8/0 0,0 1,0 1,1 0,1", "8/25 label A 0.500,0.500"]) == ["cell a became b"]
    # the same area cut into other rectangles is the same shape
    assert differences(expected, ["cell a", "8/0 0,0 1,0 1,0.5 0,0.5", "8/0 0,0.5 1,0.5 1,1 0,1", "8/25 label A 0.500,0.500"]) == []
    with pytest.raises(ValueError, match="no cell line"):
        differences(["8/0 0,0 1,0 1,1 0,1"], expected)
