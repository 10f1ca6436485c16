import re
from dataclasses import dataclass, field
from pathlib import Path


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    number: int
    name: str
    kind: str
    layers: tuple[str, ...]
    value: float
    line: int
    message: str


@dataclass
class RuleTable:
    source: str
    layers: dict[str, float] = field(default_factory=dict)
    rules: dict[str, Rule] = field(default_factory=dict)

    def value(self, name: str) -> float:
        # an absent spacing rule constrains nothing; the reader refuses a
        # table without one of the DRAWN rules
        rule = self.rules.get(name)
        return rule.value if rule else 0.0

    def has(self, name: str) -> bool:
        return name in self.rules

    def __getitem__(self, name: str) -> float:
        return self.value(name)


KINDS = {
    ("characterise", "largeur", ">="): "width",
    ("characterise", "surface", ">="): "area",
    ("characterise", "largeur", ">"): "width_threshold",
    ("characterise", "longueur", ">"): "length_threshold",
    ("relation", "distance axiale", ">="): "space",
    ("relation", "enveloppe longueur_inter", ">="): "enclosure",
    ("relation", "extension longueur_inter", ">="): "extension",
}

# the rules from which the generator takes the size of a shape or the
# contact pitch across a gate: a table without one of them is refused,
# because a 0 there gives a layout that fails in ways that name no rule.
# Every other rule limits a space and reads as 0 when absent, so that the
# kit's DRC reports it
DRAWN = {
    "Act.a": "the least Activ width",
    "Gat.a": "the gate length",
    "Gat.c": "the gate end cap",
    "Cnt.a": "the contact size",
    "Cnt.c": "the Activ around a contact",
    "Cnt.d": "the poly pad around a contact",
    "Cnt.f": "the contact pitch across a gate",
    "M1.a": "the least Metal1 width",
    "M1.c1": "the Metal1 end cap around a contact",
    "M1.d": "the least Metal1 area",
    "NW.a": "the NWell strips at the cell sides",
}

LAYER = re.compile(r"layer\s+(\w+)\s+([^\s;]+)\s*;$")
CHARACTERISE = re.compile(r"characterise\s+(\w+)\s*\($")
RELATION = re.compile(r"relation\s+(\w+)\s*,\s*(\w+)\s*\($")
REGLE = re.compile(r"regle\s+(\d+)\s*:\s*([a-z_]+(?:\s+[a-z_]+)?)\s*(>=|>)\s*([^\s;]+)\s*;$")
CLOSE = re.compile(r"\)\s*;$")
MESSAGE = re.compile(r"(\d+)\s+\(([^)]*)\)\s*(.*)$")
NAME = re.compile(r"([A-Za-z][A-Za-z0-9]*\.\w+)(\s|$)")
DECIMAL = re.compile(r"\d+(\.\d*)?|\.\d+")

EXPECTED = {
    "start": "DRC_RULES",
    "layers": "a layer line or regles",
    "rules": "characterise, relation or fin regles",
    "block": "a regle line or );",
    "after": "DRC_COMMENT",
    "comments": "a message or END_DRC_COMMENT",
    "end": "END_DRC_RULES",
    "done": "end of file",
}


def parse(text: str, source: str = "<text>", required=DRAWN) -> RuleTable:
    """The rule table in `text`. Each rule named in `required` must be in it."""
    table = RuleTable(source)
    pending = {}
    state = "start"
    block = None
    number = 0

    def fail(line, reason):
        raise RuleError(f"{source}:{line}: {reason}")

    def decimal(line, word):
        if not DECIMAL.fullmatch(word):
            fail(line, f"value {word!r} is not a decimal number")
        return float(word)

    lines = text.splitlines()
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue

        if state == "start" and line == "DRC_RULES":
            state = "layers"
        elif state == "layers" and (match := LAYER.match(line)):
            name = match[1]
            if name in table.layers:
                fail(number, f"layer {name} declared twice")
            table.layers[name] = decimal(number, match[2])
        elif state == "layers" and line == "regles":
            state = "rules"
        elif state == "rules" and (match := CHARACTERISE.match(line) or RELATION.match(line)):
            for name in match.groups():
                if name not in table.layers:
                    fail(number, f"layer {name} is not declared")
            block = (line.split()[0], match.groups())
            state = "block"
        elif state == "rules" and line == "fin regles":
            state = "after"
        elif state == "block" and (match := REGLE.match(line)):
            key = int(match[1])
            measure = " ".join(match[2].split())
            kind = KINDS.get((block[0], measure, match[3]))
            if kind is None:
                fail(number, f"'{measure} {match[3]}' is not a known {block[0]} rule")
            if key in pending:
                fail(number, f"rule number {key} already used on line {pending[key][3]}")
            pending[key] = (kind, block[1], decimal(number, match[4]), number)
        elif state == "block" and CLOSE.match(line):
            state = "rules"
        elif state == "after" and line == "DRC_COMMENT":
            state = "comments"
        elif state == "comments" and (match := MESSAGE.match(line)):
            key = int(match[1])
            if any(rule.number == key for rule in table.rules.values()):
                fail(number, f"second message for rule number {key}")
            if key not in pending:
                fail(number, f"message for rule number {key}, which has no rule")
            kind, layers, value, origin = pending.pop(key)
            name = NAME.match(match[3])
            if name is None:
                fail(number, f"message for rule {key} does not start with a rule name")
            if name[1] in table.rules:
                fail(number, f"rule name {name[1]} already used on line {table.rules[name[1]].line}")
            table.rules[name[1]] = Rule(key, name[1], kind, layers, value, origin, match[3])
        elif state == "comments" and line == "END_DRC_COMMENT":
            if pending:
                key = min(pending)
                fail(pending[key][3], f"rule number {key} has no DRC_COMMENT message")
            state = "end"
        elif state == "end" and line == "END_DRC_RULES":
            state = "done"
        else:
            fail(number, f"cannot parse {line!r}, expected {EXPECTED[state]}")

    if state != "done":
        fail(max(len(lines), 1), f"end of file, expected {EXPECTED[state]}")
    missing = [name for name in required if name not in table.rules]
    if missing:
        raise RuleError(f"{source}: no rule {missing[0]}, from which the generator draws {required[missing[0]]}"
                        + (f" (also missing: {', '.join(missing[1:])})" if missing[1:] else ""))
    return table


def load(path) -> RuleTable:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read rule table ({error.strerror})") from None
    return parse(text, str(path))
