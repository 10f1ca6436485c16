from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class SymbolicError(ValueError):
    pass


def _fail(source, line, what) -> SymbolicError:
    return SymbolicError(f"{source}:{line}: {what}")


# symbolic source

DEVICE_KINDS = ("NMOS2", "PMOS2")
POINT_KINDS = (
    "NDCONTH",
    "PDCONTH",
    "NDCONT_MIPOWERL",
    "NDCONT_MIPOWERR",
    "PDCONT_MIPOWERL",
    "PDCONT_MIPOWERR",
    "PLCONTV",
    "PLCONTV_OFFSETL",
    "PLCONTV_OFFSETR",
)
WIRE_KINDS = ("M1", "POLY", "BOUNDARY")
PIN_KIND = "PIN1"
KINDS = DEVICE_KINDS + POINT_KINDS + WIRE_KINDS + (PIN_KIND,)

GRID = 0.5

_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Record:
    kind: str
    values: tuple[float, ...]
    name: str | None
    line: int


@dataclass
class SymbolicCell:
    name: str
    source: str
    records: list[Record]

    def of(self, *kinds: str) -> list[Record]:
        return [record for record in self.records if record.kind in kinds]

    @property
    def devices(self) -> list[Record]:
        return self.of(*DEVICE_KINDS)

    @property
    def labels(self) -> list[Record]:
        return [record for record in self.of(PIN_KIND) if record.name is not None]

    @property
    def boundary(self) -> Record:
        return self.of("BOUNDARY")[0]


def _is_number(token: str) -> bool:
    return _NUMBER.fullmatch(token) is not None


def _coordinates(tokens, source, line) -> tuple[float, ...]:
    values = []
    for token in tokens:
        if not _is_number(token):
            raise _fail(source, line, f"'{token}' is not a number")
        value = float(token)
        steps = value / GRID
        if abs(steps - round(steps)) > 1e-9:
            raise _fail(source, line, f"{token} is off the {GRID} grid")
        values.append(value)
    return tuple(values)


def _record(kind, fields, source, line, widths) -> Record:
    if kind in DEVICE_KINDS:
        if len(fields) != 3:
            raise _fail(source, line, f"{kind} takes x y width-variable, got {len(fields)} fields")
        variable = fields[2]
        if not _IDENTIFIER.fullmatch(variable):
            raise _fail(source, line, f"{kind} width '{variable}' is not a variable name")
        if widths is not None and variable not in widths:
            raise _fail(source, line, f"width variable '{variable}' is not in the template netlist")
        return Record(kind, _coordinates(fields[:2], source, line), variable, line)

    if kind in POINT_KINDS:
        if len(fields) != 2:
            raise _fail(source, line, f"{kind} takes x y, got {len(fields)} fields")
        return Record(kind, _coordinates(fields, source, line), None, line)

    if kind in WIRE_KINDS:
        if len(fields) != 4:
            raise _fail(source, line, f"{kind} takes x1 y1 x2 y2, got {len(fields)} fields")
        return Record(kind, _coordinates(fields, source, line), None, line)

    # PIN1 is either a pin wire or a pin label
    if len(fields) == 4:
        return Record(kind, _coordinates(fields, source, line), None, line)
    if len(fields) == 3 and not _is_number(fields[2]):
        return Record(kind, _coordinates(fields[:2], source, line), fields[2], line)
    raise _fail(source, line, f"{kind} takes x1 y1 x2 y2 or x y NAME, got {' '.join(fields) or 'no fields'}")


def parse_text(text: str, source: str = "<text>", widths: set[str] | None = None) -> SymbolicCell:
    name = None
    opened = None
    closed = None
    records: list[Record] = []
    lines = text.splitlines()

    for number, raw in enumerate(lines, start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("#"):
            continue
        keyword, *fields = stripped.split()

        if closed is not None:
            if keyword == "@TEMPLATE":
                raise _fail(source, number, "second @TEMPLATE, only one template is allowed per file")
            raise _fail(source, number, f"text after @END (line {closed})")

        if keyword == "@TEMPLATE":
            if name is not None:
                raise _fail(source, number, f"second @TEMPLATE inside {name} (opened at line {opened})")
            if len(fields) != 1:
                raise _fail(source, number, "@TEMPLATE takes exactly one cell name")
            name, opened = fields[0], number
            continue

        if name is None:
            raise _fail(source, number, f"{keyword} before @TEMPLATE")

        if keyword == "@END":
            if fields:
                raise _fail(source, number, "@END takes no fields")
            closed = number
            continue

        if keyword not in KINDS:
            raise _fail(source, number, f"unknown record '{keyword}'")
        records.append(_record(keyword, fields, source, number, widths))

    last = max(len(lines), 1)
    if name is None:
        raise _fail(source, last, "no @TEMPLATE found")
    if closed is None:
        raise _fail(source, last, f"missing @END for {name} (opened at line {opened})")

    boundaries = [record for record in records if record.kind == "BOUNDARY"]
    if not boundaries:
        raise _fail(source, closed, f"{name} has no BOUNDARY")
    if len(boundaries) > 1:
        raise _fail(source, boundaries[1].line, f"second BOUNDARY (first at line {boundaries[0].line})")

    return SymbolicCell(name, source, records)


def _read(path) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise SymbolicError(f"{path}: no such file") from None
    except OSError as error:
        raise SymbolicError(f"{path}: cannot read ({error.strerror})") from None


def parse(path, widths: set[str] | None = None) -> SymbolicCell:
    return parse_text(_read(path), str(path), widths)


# template netlist

_SCALE = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}
_SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
_VARIABLE = re.compile(r"\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}")


@dataclass(frozen=True)
class TemplateDevice:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_var: str
    length: float


@dataclass
class Template:
    name: str
    ports: list[str]
    devices: list[TemplateDevice]
    params: dict[str, float]
    source: str
    lines: dict[str, int] = field(default_factory=dict)

    def widths(self) -> set[str]:
        return {device.width_var for device in self.devices}


def _statements(text: str, source: str):
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise _fail(source, number, "continuation line with nothing to continue")
            current = (current[0], current[1] + " " + stripped[1:])
            continue
        if current is not None:
            yield current
        current = (number, stripped)
    if current is not None:
        yield current


def _spice_value(token: str) -> float | None:
    match = _SPICE_NUMBER.fullmatch(token.lower())
    if match is None:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2)]
    return value


def _assignments(tokens, source, line) -> dict[str, str]:
    pairs = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise _fail(source, line, f"expected name=value, got '{token}'")
        pairs[key] = value
    return pairs


def read_template(path) -> Template:
    source = str(path)
    text = _read(path)
    lines = text.splitlines()

    name = None
    opened = None
    closed = None
    ports: list[str] = []
    params: dict[str, float] = {}
    param_lines: dict[str, int] = {}
    devices: list[tuple[int, TemplateDevice]] = []

    for number, statement in _statements(text, source):
        # spaces around '=' and inside braces are legal in SPICE but split badly
        statement = re.sub(r"\s*=\s*", "=", statement)
        statement = re.sub(r"\{\s*(.*?)\s*\}", r"{\1}", statement)
        tokens = statement.split()
        keyword = tokens[0].lower()

        if keyword == ".param":
            for key, value in _assignments(tokens[1:], source, number).items():
                # plain numbers are micrometres, suffixed ones are SPICE values
                if _is_number(value):
                    params[key] = float(value)
                elif (scaled := _spice_value(value)) is not None:
                    params[key] = scaled * 1e6
                else:
                    raise _fail(source, number, f"parameter {key} must be a number, got '{value}'")
                param_lines[key] = number
            continue

        if keyword == ".subckt":
            if name is not None:
                raise _fail(source, number, f"second .subckt, {name} opened at line {opened}")
            if len(tokens) < 2:
                raise _fail(source, number, ".subckt without a name")
            name, opened = tokens[1], number
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            continue

        if keyword == ".ends":
            if name is None or closed is not None:
                raise _fail(source, number, ".ends without .subckt")
            closed = number
            continue

        if keyword.startswith("."):
            continue

        if keyword[0] not in "mx":
            raise _fail(source, number, f"unexpected element {tokens[0]}, a template holds only M or X devices")
        if name is None:
            raise _fail(source, number, f"device {tokens[0]} outside .subckt")
        if closed is not None:
            raise _fail(source, number, f"device {tokens[0]} after .ends")

        positional = [token for token in tokens if "=" not in token]
        if len(positional) != 6:
            raise _fail(source, number, f"device {tokens[0]} needs drain gate source bulk model")
        settings = {
            key.lower(): value
            for key, value in _assignments([token for token in tokens if "=" in token], source, number).items()
        }

        width = _VARIABLE.fullmatch(settings.get("w", ""))
        if width is None:
            raise _fail(source, number, f"device {tokens[0]} width must be a {{variable}}, got '{settings.get('w', '')}'")
        length = _spice_value(settings.get("l", ""))
        if length is None:
            raise _fail(source, number, f"device {tokens[0]} length must be a number, got '{settings.get('l', '')}'")

        device_name, drain, gate, device_source, bulk, model = positional
        devices.append(
            (number, TemplateDevice(device_name, drain, gate, device_source, bulk, model, width.group(1), length * 1e6))
        )

    last = max(len(lines), 1)
    if name is None:
        raise _fail(source, last, "no .subckt found")
    if closed is None:
        raise _fail(source, last, f"missing .ends for {name} (opened at line {opened})")
    if not devices:
        raise _fail(source, closed, f"{name} has no devices")

    for number, device in devices:
        if device.width_var not in params:
            raise _fail(source, number, f"width variable {device.width_var} has no .param")

    return Template(name, ports, [device for _, device in devices], params, source, param_lines)
