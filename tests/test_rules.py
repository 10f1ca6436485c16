import json
import os
import re
from pathlib import Path

import pytest

from span import cli
from span.rules import DRAWN, RuleError, load, parse

RDS = Path(__file__).parents[1] / "tech" / "sg13g2.rds"
TEXT = RDS.read_text()
SOURCE = "tech/sg13g2.rds"

NAMES = """Act.a Act.b Act.c Gat.a Gat.b Gat.c Gat.d Gat.e Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f
M1.a M1.b M1.c M1.c1 M1.d M1.e M1.e_w M1.e_cr NW.a NW.b NW.c NW.d NW.e NW.f
pSD.a pSD.b pSD.c pSD.d pSD.i pSD.j""".split()

WIDTHS = {"NWell": "NW.a", "Activ": "Act.a", "GatPoly": "Gat.a", "pSD": "pSD.a", "Cont": "Cnt.a", "Metal1": "M1.a"}


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    assert path.is_file(), f"{path} is missing"
    return json.loads(path.read_text())["drc_rules"]


def test_values_match_kit(kit):
    table = load(RDS)
    assert sorted(table.rules) == sorted(NAMES)
    for name, rule in table.rules.items():
        assert rule.value == pytest.approx(float(kit[name.replace(".", "_")])), name
    assert table.layers.keys() == WIDTHS.keys()
    for layer, name in WIDTHS.items():
        assert table.layers[layer] == pytest.approx(float(kit[name.replace(".", "_")])), layer


def test_kinds_and_layers():
    rules = parse(TEXT, SOURCE).rules
    assert (rules["Cnt.f"].kind, rules["Cnt.f"].layers) == ("space", ("Cont", "GatPoly"))
    assert (rules["Gat.c"].kind, rules["Gat.c"].layers) == ("extension", ("GatPoly", "Activ"))
    assert (rules["NW.c"].kind, rules["NW.c"].layers) == ("enclosure", ("NWell", "Activ"))
    assert rules["M1.e_w"].kind == "width_threshold"
    assert rules["M1.e_cr"].kind == "length_threshold"


# each case: edit of the real file, start of the line the error must name, part of the message
@pytest.mark.parametrize("pattern, replacement, where, reason", [
    (r"regle 12 : distance axiale", "regle 12 distance axiale", "regle 12", "cannot parse"),
    (r"^12 \(GatPoly,GatPoly\)", "12 GatPoly", "12 ", "cannot parse"),
    (r"regle 14 :", "regle 13 :", "regle 13 : distance", "rule number 13 already used"),
    (r"^26 \(.*\n", "", "regle 26", "rule number 26 has no DRC_COMMENT"),
    (r"^26 ", "99 ", "99 ", "99, which has no rule"),
    (r"Cnt\.f Min", "Min", "26 ", "does not start with a rule name"),
    (r"Cnt\.e Min", "Cnt.f Min", "26 ", "Cnt.f already used"),
    (r"^END_DRC_RULES\n", "", "END_DRC_COMMENT", "expected END_DRC_RULES"),
    (r"^fin regles\n", "", "DRC_COMMENT", "fin regles"),
    (r"^END_DRC_COMMENT\n", "", "END_DRC_RULES", "END_DRC_COMMENT"),
    (r">= 0\.15 ;", ">= 0,15 ;", "regle 7", "not a decimal"),
    (r"Cont , GatPoly", "Cont , Poly", "relation Cont , Poly", "Poly is not declared"),
])
def test_errors(pattern, replacement, where, reason):
    text = re.sub(pattern, replacement, TEXT, count=1, flags=re.M)
    line = next(n for n, row in enumerate(text.splitlines(), 1) if row.strip().startswith(where))
    with pytest.raises(RuleError, match=rf"^tech/sg13g2\.rds:{line}: .*{reason}"):
        parse(text, SOURCE)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.rds"
    with pytest.raises(RuleError, match=re.escape(str(path))):
        load(path)


def without(name, text=TEXT):
    """The table with one rule and its message deleted."""
    number = parse(text, SOURCE, required={}).rules[name].number
    return re.sub(rf"^\s*(regle {number} |{number} \().*\n", "", text, flags=re.M)


def test_absent_rule_is_zero():
    table = parse(without("Cnt.e"), SOURCE)
    assert not table.has("Cnt.e")
    assert table.value("Cnt.e") == 0.0 and table["Cnt.e"] == 0.0
    assert table.has("Cnt.f")


def test_drawn_rules_are_in_the_table():
    table = parse(TEXT, SOURCE)
    assert all(table.has(name) for name in DRAWN)
    # each sets the size of a shape (a width, an area, an enclosure or an
    # extension), but for Cnt.f, whose space sets the contact pitch
    sizes = [name for name in DRAWN if name != "Cnt.f"]
    assert all(table.rules[name].kind in ("width", "area", "enclosure", "extension") for name in sizes)
    assert table.rules["Cnt.f"].kind == "space"


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_table_without_a_drawn_rule_is_refused(tmp_path, name):
    path = tmp_path / "table.rds"
    path.write_text(without(name))
    with pytest.raises(RuleError, match=rf"^{re.escape(str(path))}: no rule {re.escape(name)}, from which the generator draws"):
        load(path)


# without Cnt.f the build used to stop on a Metal1 line end near VSS, in a
# message that named no cell, rule or source line
@pytest.mark.parametrize("name", ["Gat.a", "Cnt.f"])
def test_build_without_a_drawn_rule_names_it(tmp_path, capsys, name):
    path = tmp_path / "table.rds"
    path.write_text(without(name))
    status = cli.main(["build", "--rules", str(path), "--out", str(tmp_path / "build"), "spx_inv_1"])
    assert status != 0
    assert f"{path}: no rule {name}, from which the generator draws {DRAWN[name]}" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_two_missing_rules_are_named():
    with pytest.raises(RuleError, match=r"no rule Gat\.a, .* \(also missing: Cnt\.a\)"):
        parse(without("Cnt.a", without("Gat.a")), SOURCE)


@pytest.mark.parametrize("name", ["pSD.j", "Act.b", "M1.b", "NW.d"])
def test_table_without_a_spacing_rule_reads_it_as_zero(name):
    table = parse(without(name), SOURCE)
    assert not table.has(name) and table.value(name) == 0.0
