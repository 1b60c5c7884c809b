"""Liberty files of the library: the writer that the characteriser uses and a reader for our own files."""

import re
from dataclasses import dataclass, field
from pathlib import Path

HEADER = "/* Written by herecov/sim/characterise.py from ngspice runs on the extracted netlists. Do not edit; run make lib-views. */"


# writing

def number(value, digits=4):
    """A Liberty number, rounded to the given places and without a negative zero."""
    text = f"{value:.{digits}f}"
    return "0." + "0" * digits if float(text) == 0 else text


def values(table, digits=4):
    rows = ", ".join(f'"{", ".join(number(value, digits) for value in row)}"' for row in table)
    return f"values ({rows});"


def index_text(points, scale, digits):
    return f'("{", ".join(number(point * scale, digits) for point in points)}")'


@dataclass
class Cell:
    """What the writer needs of one cell at one corner. Times in s, capacitances in F."""

    name: str
    area: float
    power: tuple = ("VSS", "VDC")
    function: str | None = None
    inputs: tuple = ()
    capacitance: dict = field(default_factory=dict)

    # output to the largest load that the pipeline bench proves
    max_capacitance: dict = field(default_factory=dict)
    slews: tuple = ()
    loads: tuple = ()
    pck_slews: tuple = ()
    data_slews: tuple = ()

    # (output, edge) to a table of delays or slews, slew by load
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)

    # (kind, pin, edge) to a table, PCK slew by data slew
    constraint: dict = field(default_factory=dict)


POWER_TYPES = {"VSS": "primary_ground", "VDC": "primary_power", "PCK": "primary_power"}


def cell_text(cell):
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:.4f};"]
    for pin in cell.power:
        lines.append(f"    pg_pin ({pin}) {{ voltage_name : {pin}; pg_type : {POWER_TYPES[pin]}; }}")
    if cell.function is None:
        lines.append("  }")
        return lines

    delay_template, constraint_template = f"delay_{cell.name}", "constraint"
    ns, pf = 1e9, 1e12
    lines.append(f'    ff (IQ, IQN) {{ clocked_on : "PCK"; next_state : "{cell.function}"; clear : "!PCK"; }}')
    lines.append(f"    pin (PCK) {{ direction : input; clock : true; capacitance : {number(cell.capacitance['PCK'] * pf, 5)}; }}")
    for pin in cell.inputs:
        for rail in (pin, f"{pin}_b"):
            lines.append(f"    pin ({rail}) {{")
            lines.append("      direction : input;")
            lines.append(f"      capacitance : {number(cell.capacitance[rail] * pf, 5)};")
            if rail == pin:
                for kind in ("setup", "hold"):
                    lines += [
                        "      timing () {",
                        '        related_pin : "PCK";',
                        f"        timing_type : {kind}_rising;",
                        f"        rise_constraint ({constraint_template}) {{ {values(scaled(cell.constraint[kind, pin, 'rise'], ns))} }}",
                        f"        fall_constraint ({constraint_template}) {{ {values(scaled(cell.constraint[kind, pin, 'fall'], ns))} }}",
                        "      }",
                    ]
            lines.append("    }")

    def table(group, key, source):
        return f"        {group} ({delay_template}) {{ {values(scaled(source[key], ns))} }}"

    lines += [
        "    pin (Y) {",
        "      direction : output;",
        f"      max_capacitance : {number(cell.max_capacitance['Y'] * pf, 5)};",
        '      function : "IQ";',
        "      timing () {",
        '        related_pin : "PCK";',
        "        timing_type : rising_edge;",
        table("cell_rise", ("Y", "rise"), cell.delay),
        table("rise_transition", ("Y", "rise"), cell.transition),
        "      }",
        "      timing () {",
        '        related_pin : "PCK";',
        "        timing_type : clear;",
        "        timing_sense : positive_unate;",
        table("cell_fall", ("Y", "fall"), cell.delay),
        table("fall_transition", ("Y", "fall"), cell.transition),
        "      }",
        "    }",
        "    pin (Y_b) {",
        "      direction : output;",
        f"      max_capacitance : {number(cell.max_capacitance['Y_b'] * pf, 5)};",
        '      function : "IQN & PCK";',
        "      timing () {",
        '        related_pin : "PCK";',
        "        timing_sense : positive_unate;",
        table("cell_rise", ("Y_b", "rise"), cell.delay),
        table("rise_transition", ("Y_b", "rise"), cell.transition),
        table("cell_fall", ("Y_b", "fall"), cell.delay),
        table("fall_transition", ("Y_b", "fall"), cell.transition),
        "      }",
        "    }",
        "  }",
    ]
    return lines


MISSES_HEAD = ("/* The rising output did not settle in these runs, so at their grid points the delay tables",
               "   hold the runs with equal loads on both outputs only:")
MISS_INDENT = "   "


def misses_comment(misses):
    misses = list(misses)
    if not misses:
        return []
    return [*MISSES_HEAD, *[MISS_INDENT + line for line in misses], "*/"]


# our own files as statements

@dataclass
class Layout:
    """A Liberty file that library_text wrote: its missed runs, its library line and its statements.

    Each statement is a key and its lines: ("cell", NAME) for a cell group, ("template", NAME) for a
    lu_table_template and ("line", TEXT) for anything else.
    """

    misses: list
    opening: str
    statements: list


CELL_START = re.compile(r"^  cell \((\w+)\) \{$")
TEMPLATE = re.compile(r"^  lu_table_template \((\w+)\) \{.*\}$")


def layout(text, source="the Liberty text"):
    """Split a file of our own writer by its layout, which is all this reads."""
    lines = text.split("\n")
    if lines[:1] != [HEADER] or lines[-2:] != ["}", ""]:
        raise LibertyError(f"{source} is not a file that herecov/sim/characterise.py wrote")
    position = 1
    misses = []
    if tuple(lines[1:3]) == MISSES_HEAD:
        position = 3
        while position < len(lines) and lines[position] != "*/":
            if not lines[position].startswith(MISS_INDENT):
                raise LibertyError(f"{source}: garbled line {lines[position]!r} in the missed runs")
            misses.append(lines[position][len(MISS_INDENT):])
            position += 1
        position += 1
    if position >= len(lines) or not re.fullmatch(r"library \(\w+\) \{", lines[position]):
        raise LibertyError(f"{source} has no library line where one belongs")
    opening = lines[position]
    body = lines[position + 1:-2]
    statements = []
    index = 0
    while index < len(body):
        line = body[index]
        start, template = CELL_START.match(line), TEMPLATE.match(line)
        if start:
            try:
                end = body.index("  }", index)
            except ValueError:
                raise LibertyError(f"{source}: cell {start[1]} is not closed") from None
            statements.append((("cell", start[1]), body[index:end + 1]))
            index = end + 1
            continue
        if not line.startswith("  ") or line.startswith("   "):
            raise LibertyError(f"{source}: garbled line {line!r} in the library group")
        statements.append(((("template", template[1]) if template else ("line", line)), [line]))
        index += 1
    keys = [key for key, _ in statements if key[0] != "line"]
    if len(keys) != len(set(keys)):
        raise LibertyError(f"{source} holds a cell or a template twice")
    return Layout(misses, opening, statements)


def layout_text(found):
    """The text of a Layout, as library_text writes it."""
    lines = [HEADER, *misses_comment(found.misses), found.opening]
    lines += [line for _, block in found.statements for line in block]
    return "\n".join(lines + ["}"]) + "\n"


def scaled(table, factor):
    return [[value * factor for value in row] for row in table]


def library_text(name, corner, cells, misses=()):
    """The whole Liberty file of one corner; corner has vdd, temperature and vdc.

    misses are the runs that the tables leave out, which go into a comment.
    """
    lines = [HEADER, *misses_comment(line.replace("*/", "* /") for line in misses)]
    lines += [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temperature:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{ process : 1; temperature : {corner.temperature:g}; voltage : {corner.vdd:g}; }}",
        f"  default_operating_conditions : {corner.name};",
        "  voltage_map (VSS, 0);",
        f"  voltage_map (VDC, {corner.vdc:g});",
        f"  voltage_map (PCK, {corner.vdd:g});",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
    ]
    logic = [cell for cell in cells if cell.function is not None]
    if logic:
        first = logic[0]
        lines.append("  lu_table_template (constraint) { variable_1 : related_pin_transition; "
                     f"variable_2 : constrained_pin_transition; index_1 {index_text(first.pck_slews, 1e9, 4)}; "
                     f"index_2 {index_text(first.data_slews, 1e9, 4)}; }}")
    for cell in logic:
        lines.append(f"  lu_table_template (delay_{cell.name}) {{ variable_1 : input_net_transition; "
                     f"variable_2 : total_output_net_capacitance; index_1 {index_text(cell.slews, 1e9, 4)}; "
                     f"index_2 {index_text(cell.loads, 1e12, 5)}; }}")
    for cell in cells:
        lines += cell_text(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


# reading

class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, argument=None):
        found = [group for group in self.groups if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]
        return found

    def one(self, kind, argument=None):
        found = self.find(kind, argument)
        if len(found) != 1:
            label = f"{kind} ({argument})" if argument else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.arguments)}) has {len(found)} groups {label}, expected one")
        return found[0]


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"cannot read the Liberty text at character {position}: {text[position:position + 30]!r}")
        position = match.end()
        comment, string, mark, word = match.groups()
        if comment:
            continue
        if string is not None:
            found.append(("string", string[1:-1]))
        elif mark is not None:
            found.append(("mark", mark))
        elif word is not None:
            found.append(("word", word))
    return found


def parse(text):
    """The top group of a Liberty text, with its attributes and nested groups."""
    items = tokens(text)
    position = 0

    def take(kind=None, value=None):
        nonlocal position
        if position >= len(items):
            raise LibertyError("the Liberty text ends early")
        item = items[position]
        if (kind and item[0] != kind) or (value and item[1] != value):
            raise LibertyError(f"expected {value or kind}, found {item[1]!r}")
        position += 1
        return item

    def body(group):
        nonlocal position
        while True:
            if position >= len(items):
                raise LibertyError(f"group {group.kind} is not closed")
            if items[position] == ("mark", "}"):
                position += 1
                return group
            name = take("word")[1]
            follower = take("mark")[1]
            if follower == ":":
                value = take()[1]
                take("mark", ";")
                group.attributes[name] = value
            elif follower == "(":
                arguments = []
                while items[position] != ("mark", ")"):
                    item = take()
                    if item == ("mark", ","):
                        continue
                    arguments.append(item[1])
                take("mark", ")")
                if position < len(items) and items[position] == ("mark", "{"):
                    position += 1
                    group.groups.append(body(Group(name, arguments)))
                else:
                    take("mark", ";")
                    group.attributes.setdefault(name, []).append(arguments)
            else:
                raise LibertyError(f"unexpected {follower!r} after {name}")

    kind = take("word")[1]
    take("mark", "(")
    arguments = []
    while items[position] != ("mark", ")"):
        arguments.append(take()[1])
    take("mark", ")")
    take("mark", "{")
    top = body(Group(kind, arguments))
    if position != len(items):
        raise LibertyError("text follows the library group")
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    return parse(path.read_text())


def table(group):
    """The values of a table group as a list of rows of floats."""
    rows = group.attributes.get("values")
    if not rows or len(rows) != 1:
        raise LibertyError(f"{group.kind} has no single values attribute")
    try:
        return [[float(value) for value in row.split(",")] for row in rows[0]]
    except ValueError:
        raise LibertyError(f"{group.kind} has a value that is not a number") from None


def index(group, name):
    """An index attribute of a template or table, as floats."""
    found = group.attributes.get(name)
    if not found or len(found) != 1 or len(found[0]) != 1:
        raise LibertyError(f"{group.kind} ({', '.join(group.arguments)}) has no single {name}")
    try:
        return [float(value) for value in found[0][0].split(",")]
    except ValueError:
        raise LibertyError(f"{group.kind} has an index that is not a number") from None
