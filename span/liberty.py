"""Liberty views of the characterised cells, and a reader for them.

The writer follows the units and thresholds of the kit's Liberty: ns, pF,
pW, energies in pF*V^2 (pJ), delays at 50%, slews from 20% to 80%. Each
drive has an 8 by 8 index of its own (characterise.SLEWS_NS and loads).
The reader parses any file in the group/attribute syntax that the writer
uses, so that the Verilog writer and the tests read the committed files
and not the writer's memory.
"""

import re
from dataclasses import dataclass, field

from . import benches, characterise, edges

HEIGHT_UM = 3.78

HEADER = """\
/* {name}: written by span.liberty (make characterise) from SPAN's own
   ngspice runs on the netlists of signoff extract. Generated file: edit
   the generator, not this file. */
library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_max_transition : {max_slew};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temp};
    voltage : {vdd};
  }}
  default_operating_conditions : {name};
"""

TEMPLATES = """\
  lu_table_template ({delay}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  power_lut_template ({energy}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
"""


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def library_name(corner):
    return f"spx_{corner}"


WAVEFORM_TEMPLATE = f"driver_waveform_{len(characterise.SLEWS_NS)}x{len(edges.SHARES)}"


def waveform_name(edge):
    return f"{edges.SOURCE_CELL}_{edge}"


def waveform_rows(shape, slews=characterise.SLEWS_NS):
    """The times in ns of a shape stretched to each slew, from its first point."""
    return [[(time - shape.times[0]) * slew for time in shape.times] for slew in slews]


def waveforms(shapes):
    """The template and the rising and falling driver waveforms, a row at
    every index slew, because a reader may take the nearest row and not
    interpolate between rows."""
    slews = characterise.SLEWS_NS
    lines = [f"  lu_table_template ({WAVEFORM_TEMPLATE}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : normalized_voltage;",
             f'    index_1 ("{row(slews)}");',
             f'    index_2 ("{row(edges.SHARES)}");',
             "  }"]
    for edge in edges.EDGES:
        values = waveform_rows(shapes[edge], slews)
        lines += [f"  normalized_driver_waveform ({WAVEFORM_TEMPLATE}) {{",
                  f'    driver_waveform_name : "{waveform_name(edge)}";',
                  f'    index_1 ("{row(slews)}");',
                  f'    index_2 ("{row(edges.SHARES)}");',
                  "    values ( \\"]
        lines += [f'      "{row(entry)}"' + (", \\" if index < len(values) - 1 else " \\")
                  for index, entry in enumerate(values)]
        lines += ["    );", "  }"]
    return "\n".join(lines) + "\n"


def template_names(drive):
    size = f"{len(characterise.SLEWS_NS)}x{len(characterise.loads(drive))}"
    return f"delay_{size}_drive{drive}", f"energy_{size}_drive{drive}"


def templates(drive):
    delay, energy = template_names(drive)
    return TEMPLATES.format(delay=delay, energy=energy, slews=row(characterise.SLEWS_NS),
                            loads=row(characterise.loads(drive)))


def table(kind, template, values, slews, loads, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{row(slews)}");',
             f'{pad}  index_2 ("{row(loads)}");',
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row(values_row)}"' + (", \\" if index < len(values) - 1 else " \\")
              for index, values_row in enumerate(values)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def cell_group(cell, width_um, figures):
    """One cell group from the figures of its four jobs at one corner."""
    out, inverting = cell.output, cell.inverting
    loads = characterise.loads(cell.drive)
    slews = characterise.SLEWS_NS
    rise, fall = figures["rise"], figures["fall"]
    delay, energy = template_names(cell.drive)
    capacitance, leakage = figures["capacitance"], figures["leakage"]
    function = "!A" if inverting else "A"
    # a clock buffer has a footprint of its own, so that the resizer never swaps it for a data buffer
    clock = benches.is_clock_buffer(cell.name)
    footprint = "clkbuf" if clock else "inv" if inverting else "buf"
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(width_um * HEIGHT_UM)};",
             f"    cell_footprint : \"{footprint}\";"]
    if clock:
        lines.append("    is_clock_cell : true;")
    lines += [f"    cell_leakage_power : {number((leakage['low'] + leakage['high']) / 2)};",
              "    leakage_power () {", f"      value : {number(leakage['low'])};", '      when : "!A";', "    }",
              "    leakage_power () {", f"      value : {number(leakage['high'])};", '      when : "A";', "    }",
              "    pin (A) {",
              '      direction : "input";',
              f"      max_transition : {number(slews[-1])};",
              f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};",
              f"      rise_capacitance : {number(capacitance['rise'])};",
              f"      fall_capacitance : {number(capacitance['fall'])};",
              f'      driver_waveform_rise : "{waveform_name("rise")}";',
              f'      driver_waveform_fall : "{waveform_name("fall")}";',
              "    }",
              f"    pin ({out}) {{",
              '      direction : "output";',
              f'      function : "{function}";',
              f"      min_capacitance : {number(loads[0])};",
              f"      max_capacitance : {number(loads[-1])};",
              "      timing () {",
              '        related_pin : "A";',
              f"        timing_sense : {'negative_unate' if inverting else 'positive_unate'};",
              "        timing_type : combinational;"]
    lines += table("cell_rise", delay, rise["delay"], slews, loads, 8)
    lines += table("rise_transition", delay, rise["slew"], slews, loads, 8)
    lines += table("cell_fall", delay, fall["delay"], slews, loads, 8)
    lines += table("fall_transition", delay, fall["slew"], slews, loads, 8)
    lines += ["      }", "      internal_power () {", '        related_pin : "A";']
    lines += table("rise_power", energy, rise["energy"], slews, loads, 8)
    lines += table("fall_power", energy, fall["energy"], slews, loads, 8)
    lines += ["      }", "    }", "  }"]
    return lines


def write(corner, cells, widths, results, shapes):
    """The Liberty text of one corner. `cells` are benches.Cell, `widths`
    their widths in um, `results` {(cell, corner): {kind: figures}} and
    `shapes` the input edges that the figures were simulated with."""
    info = characterise.CORNERS[corner]
    text = HEADER.format(name=library_name(corner), temp=number(info.temp), vdd=number(info.vdd),
                         max_slew=number(characterise.SLEWS_NS[-1]))
    text += waveforms(shapes)
    text += "".join(templates(drive) for drive in sorted({cell.drive for cell in cells}))
    lines = []
    for cell in cells:
        lines += cell_group(cell, widths[cell.name], results[cell.name, corner])
    return text + "\n".join(lines) + "\n}\n"


def lef_width(path):
    """The width of a cell from the SIZE line of its LEF, in um."""
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    if match is None:
        raise characterise.CharacteriseError(f"{path}: no SIZE line")
    return float(match.group(1))


# reading

class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or (group.args and group.args[0] == name)]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} groups {kind} {name or ''}")
        return found[0]


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text, source):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text[position:].strip() == "":
                return
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{source}:{line}: unreadable text")
        position = match.end()
        comment, string, _, punctuation, word = match.groups()
        if comment or _:
            continue
        if string is not None:
            yield string[1:-1]
        elif punctuation is not None:
            yield punctuation
        elif word is not None:
            yield word


def parse(text, source="liberty"):
    """The top group of a Liberty text."""
    stream = list(tokens(text, source))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"{source}: ends early")
        token = stream[position]
        position += 1
        if expected is not None and token != expected:
            raise LibertyError(f"{source}: '{expected}' expected, got '{token}'")
        return token

    def body(group):
        while True:
            name = take()
            if name == "}":
                return
            mark = take()
            if mark == ":":
                group.attributes[name] = take()
                take(";")
            elif mark == "(":
                args = []
                while (token := take()) != ")":
                    if token != ",":
                        args.append(token)
                after = take()
                if after == "{":
                    child = Group(name, args)
                    body(child)
                    group.groups.append(child)
                elif after == ";":
                    group.complex.setdefault(name, []).append(args)
                else:
                    raise LibertyError(f"{source}: '{{' or ';' expected after {name} (...), got '{after}'")
            else:
                raise LibertyError(f"{source}: ':' or '(' expected after {name}, got '{mark}'")

    kind = take()
    take("(")
    args = []
    while (token := take()) != ")":
        if token != ",":
            args.append(token)
    take("{")
    top = Group(kind, args)
    body(top)
    if position != len(stream):
        raise LibertyError(f"{source}: text after the library group")
    return top


def floats(text):
    return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]


def values(group):
    """A table group's index_1, index_2 and values as lists of floats."""
    try:
        index_1 = floats(group.complex["index_1"][0][0])
        index_2 = floats(group.complex["index_2"][0][0])
        rows = [floats(entry) for entry in group.complex["values"][0]]
    except (KeyError, IndexError, ValueError) as error:
        raise LibertyError(f"{group.kind}: unreadable table ({error})") from None
    if len(rows) != len(index_1) or any(len(entry) != len(index_2) for entry in rows):
        raise LibertyError(f"{group.kind}: the values are not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


def read(path):
    return parse(path.read_text(), str(path))


def timing_tables(library, cell):
    """{table kind: (index_1, index_2, values)} of the only arc of a cell."""
    group = library.one("cell", cell)
    outputs = [pin for pin in group.all("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise LibertyError(f"{cell}: {len(outputs)} output pins")
    timing = outputs[0].one("timing")
    power = outputs[0].one("internal_power")
    found = {table.kind: values(table) for table in timing.groups + power.groups}
    return found


# driver waveforms

WAVEFORM_TOLERANCE_NS = 1e-9


def driver_waveforms(library):
    """{driver_waveform_name: (index_1, index_2, values)} of a library."""
    found = {}
    for group in library.all("normalized_driver_waveform"):
        name = group.attributes.get("driver_waveform_name")
        if name is None:
            raise LibertyError("a normalized_driver_waveform group has no driver_waveform_name")
        if name in found:
            raise LibertyError(f"two normalized_driver_waveform groups are named {name}")
        templates = [entry for entry in library.all("lu_table_template") if entry.args == group.args]
        if len(templates) != 1:
            raise LibertyError(f"driver waveform {name}: no template {' '.join(group.args)}")
        variables = (templates[0].attributes.get("variable_1"), templates[0].attributes.get("variable_2"))
        if variables != ("input_net_transition", "normalized_voltage"):
            raise LibertyError(f"driver waveform {name}: the template's variables are {variables}, "
                               "not input_net_transition and normalized_voltage")
        found[name] = values(group)
    return found


def slew_index(library):
    """Every input slew of the library's delay templates."""
    slews = set()
    for template in library.all("lu_table_template"):
        if template.attributes.get("variable_1") == "input_net_transition" and \
                template.attributes.get("variable_2") == "total_output_net_capacitance":
            slews.update(floats(template.complex["index_1"][0][0]))
    if not slews:
        raise LibertyError("no delay template with input_net_transition and total_output_net_capacitance")
    return sorted(slews)


def waveform_problems(library, shapes):
    """What keeps a library from declaring exactly the input edges `shapes`
    ({edge: edges.Shape}) that its tables were simulated with: a group at
    each edge with a row at every index slew, and both names on every
    input pin."""
    problems = []
    declared = driver_waveforms(library)
    slews = slew_index(library)
    for edge in edges.EDGES:
        name = waveform_name(edge)
        if name not in declared:
            problems.append(f"no normalized_driver_waveform named {name}")
            continue
        index_1, index_2, rows = declared[name]
        if any(abs(first - second) > 1e-9 for first, second in zip(index_2, edges.SHARES)) or \
                len(index_2) != len(edges.SHARES):
            problems.append(f"{name}: the normalized voltages are not {row(edges.SHARES)}")
            continue
        for slew in slews:
            at = [index for index, value in enumerate(index_1) if abs(value - slew) <= 1e-9 * max(1, slew)]
            if not at:
                problems.append(f"{name}: no row at the index slew {number(slew)} ns")
                continue
            expected = waveform_rows(shapes[edge], [slew])[0]
            for share, value, wanted in zip(edges.SHARES, rows[at[0]], expected):
                if abs(value - wanted) > WAVEFORM_TOLERANCE_NS + 1e-5 * abs(wanted):
                    problems.append(f"{name}: at {number(slew)} ns it reaches {share} at {number(value)} ns, "
                                    f"the {edge} edge at {number(wanted)} ns")
                    break
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            if pin.attributes.get("direction") != "input":
                continue
            for edge in edges.EDGES:
                named = pin.attributes.get(f"driver_waveform_{edge}")
                if named != waveform_name(edge):
                    problems.append(f"{cell.args[0]} pin {pin.args[0]}: driver_waveform_{edge} is {named}, "
                                    f"not {waveform_name(edge)}")
    return problems
