from pathlib import Path

import pytest

from span.symbolic import SymbolicError, parse, parse_text, read_template

TESTS = Path(__file__).parent
FIXTURE = TESTS / "fixtures" / "nand2_1x.sym"
NETLIST = TESTS / "cases" / "nand2_1x.sp"


@pytest.fixture
def text():
    return FIXTURE.read_text()


@pytest.fixture
def widths():
    return read_template(NETLIST).widths()


def test_nand2_parses(widths):
    cell = parse(FIXTURE, widths)

    assert cell.name == "NAND2_1X"
    assert [device.name for device in cell.devices] == ["wn02", "wn01", "wp02", "wp01"]
    assert [label.name for label in cell.labels] == ["A", "B", "YB"]
    assert cell.boundary.values == (0.5, 0.0, 3.5, 9.0)


@pytest.mark.parametrize(
    "old, new, line",
    [
        ("PLCONTV 1.500 4.500", "PLCONTX 1.500 4.500", 6),
        ("M1 3.000 6.000 2.000", "M1 3.000 6.000 2.250", 19),
        ("NDCONTH 3.000 1.000", "NDCONTH 3.000", 7),
        ("@END", "", 22),
    ],
    ids=["unknown record", "off grid", "field count", "missing end"],
)
def test_bad_source(text, widths, old, new, line):
    bad = text.replace(old, new).rstrip() + "\n"
    with pytest.raises(SymbolicError, match=rf":{line}:"):
        parse_text(bad, "bad.sym", widths)


def test_unknown_width(text, widths):
    with pytest.raises(SymbolicError, match=r":4: .*wp03"):
        parse_text(text.replace("wp02", "wp03"), "bad.sym", widths)


def test_missing_file(tmp_path):
    with pytest.raises(SymbolicError, match="absent.sym"):
        parse(tmp_path / "absent.sym")


def test_template():
    template = read_template(NETLIST)

    assert template.ports == ["A", "B", "YB", "VDD", "VSS"]
    assert len(template.devices) == 4
    assert template.params == {"wn01": 0.74, "wn02": 0.74, "wp01": 1.12, "wp02": 1.12}
    assert template.devices[0].length == pytest.approx(0.13)


def test_template_fixed_width(tmp_path):
    netlist = tmp_path / "fixed.sp"
    netlist.write_text(NETLIST.read_text().replace("w={wn01}", "w=0.74u"))
    with pytest.raises(SymbolicError, match=r"fixed.sp:5: "):
        read_template(netlist)
