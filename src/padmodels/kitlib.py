# Kit Liberty and LEF reading

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import KitError

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\\n]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class Value(str):
    """An argument of a complex attribute, with the attribute's name and the line that the argument stands on."""

    def __new__(cls, text, attribute=None, line=None):
        value = super().__new__(cls, text)
        value.attribute, value.line = attribute, line
        return value


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    lines: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def values(self, kind):
        return [args for name, args, _ in self.complex if name == kind]


def _tokens(text, path):
    line, position, counted = 1, 0, 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            if not text[position:].strip():
                return
            line += text.count("\n", counted, position)
            raise KitError(f"unreadable Liberty text near {text[position:].strip()[:30]!r}", path, line)
        token = match.group(2) or match.group(4) or match.group(5)
        if token is not None:
            start = match.start(2) if match.group(2) else match.start(4) if match.group(4) else match.start(5)
            line += text.count("\n", counted, start)
            counted = start
            yield token, line
        position = match.end()


def parse(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise KitError("Liberty file not found", path)
    stream = list(_tokens(path.read_text(errors="replace"), path))
    position = 0

    def peek():
        return stream[position] if position < len(stream) else (None, stream[-1][1] if stream else 1)

    def take(expected=None):
        nonlocal position
        token, line = peek()
        if token is None:
            raise KitError("Liberty file ends inside a group", path, line)
        if expected is not None and token != expected:
            raise KitError(f"expected {expected!r} but read {token!r}", path, line)
        position += 1
        return token, line

    def arguments(name):
        take("(")
        found = []
        while peek()[0] != ")":
            token, line = take()
            if token in "{};:":
                raise KitError(f"unexpected {token!r} in an argument list", path, line)
            if token != ",":
                found.append(Value(token.strip('"'), name, line))
        take(")")
        return found

    def body(group):
        while True:
            token, line = peek()
            if token == "}":
                take("}")
                return group
            if token is None:
                raise KitError(f"group {group.kind} opened on line {group.line} is not closed", path, line)
            name, line = take()
            if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
                raise KitError(f"unexpected {name!r} where an attribute name belongs", path, line)
            following = peek()[0]
            if following == ":":
                take(":")
                value, value_line = take()
                if value in "{}();:,":
                    raise KitError(f"attribute {name} has no value", path, value_line)
                words = [value]
                while peek()[0] not in (";", "}", None) and peek()[1] == value_line:
                    words.append(take()[0])
                if peek()[0] == ";":
                    take(";")
                elif peek()[1] == value_line:
                    raise KitError(f"attribute {name} is not ended by ';'", path, value_line)
                group.attributes[name] = " ".join(word.strip('"') for word in words)
                group.lines[name] = line
            elif following == "(":
                args = arguments(name)
                if peek()[0] == "{":
                    take("{")
                    group.groups.append(body(Group(name, args, line)))
                else:
                    if peek()[0] == ";":
                        take(";")
                    group.complex.append((name, args, line))
            else:
                raise KitError(f"attribute {name} is followed by {following!r}, not ':' or '('", path, line)

    name, line = take()
    if name != "library":
        raise KitError(f"a Liberty file starts with 'library', not {name!r}", path, line)
    args = arguments(name)
    take("{")
    library = body(Group("library", args, line))
    if position != len(stream):
        raise KitError("text after the library group", path, stream[position][1])
    return library


def numbers(text, path=None, line=None):
    """The numbers of an index or value row. A row read by parse() names its own line and attribute, which
    take the place of line and of the word "index" in an error."""
    words = text.replace(",", " ").split()
    try:
        found = [float(word) for word in words]
    except ValueError:
        found = None
    if found is not None and all(math.isfinite(value) for value in found):
        return found

    # Name the row, its line and its first bad word
    # float() takes nan, inf and 1e999, and every comparison with nan is false, so a non-finite value would
    # pass each later check of the row unseen.
    bad = next(word for word in words if not _is_number(word))
    attribute = getattr(text, "attribute", None) or "index"
    what = "value row" if attribute == "values" else attribute
    where = getattr(text, "line", None) or line
    if found is not None:
        raise KitError(f"{what} {text!r} holds {bad!r}, which is not a finite number", path, where)
    raise KitError(f"{what} {text!r} is not a list of numbers ({bad!r} is no number)", path, where)


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def _finite(text):
    """A finite number from text; ValueError for anything else, nan and inf included."""
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


UNIT_KEYS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
THRESHOLD_KEYS = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
                       for edge in ("rise", "fall"))
NOMINAL_KEYS = ("nom_process", "nom_temperature", "nom_voltage")


@dataclass
class Header:
    """The facts of a shipped library that the written one takes over."""

    path: Path
    name: str
    units: dict
    capacitive_load_unit: list
    thresholds: dict
    slew_derate: float
    nominal: dict
    operating_conditions: tuple
    voltage_map: dict
    input_voltage: dict
    output_voltage: dict

    @property
    def temperature(self):
        return self.nominal["nom_temperature"]

    def time_scale(self):
        """Seconds per Liberty time unit."""
        return _scale(self.units["time_unit"], "s", self.path)

    def capacitance_scale(self):
        value, unit = self.capacitive_load_unit
        return float(value) * _scale(f"1{unit}", "f", self.path)


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _scale(text, base, path):
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([fpnumk]?)(?:" + base + r"|" + base.upper() + r")?\w*\s*", text)
    if not match:
        raise KitError(f"unit {text!r} is not understood", path)
    return float(match[1]) * _PREFIX[match[2]]


def voltages(library, path):
    """{voltage name: volts} of a library's voltage_map; a library without one fails."""
    found = {}
    for args, line in ((args, line) for name, args, line in library.complex if name == "voltage_map"):
        if len(args) != 2:
            raise KitError(f"voltage_map {args} is not (name, volts)", path, line)
        try:
            found[args[0]] = _finite(args[1])
        except ValueError:
            raise KitError(f"voltage_map {args[0]} is {args[1]!r}, not a finite number", path, line) from None
    if not found:
        raise KitError("library header has no voltage_map", path, library.line)
    return found


def header(library, path):
    """Header facts of a parsed library; every one must be present."""
    def need(key, group=library):
        if key not in group.attributes:
            raise KitError(f"{group.kind} group has no {key}", path, group.line)
        return group.attributes[key]

    def number(key, group=library):
        text = need(key, group)
        try:
            return _finite(text)
        except ValueError:
            raise KitError(f"{key} is {text!r}, not a finite number", path, group.lines.get(key, group.line)) from None

    loads = library.values("capacitive_load_unit")
    if not loads or len(loads[0]) != 2:
        raise KitError("library header has no capacitive_load_unit (value, unit)", path, library.line)
    conditions = library.all("operating_conditions")
    if not conditions:
        raise KitError("library header has no operating_conditions group", path, library.line)
    condition = conditions[0]
    condition_values = {key: number(key, condition) for key in ("process", "temperature", "voltage")}
    voltage_map = voltages(library, path)
    levels = {}
    for kind in ("input_voltage", "output_voltage"):
        levels[kind] = {group.name: dict(group.attributes) for group in library.all(kind)}
    return Header(
        path=Path(path), name=library.name,
        units={key: need(key) for key in UNIT_KEYS},
        capacitive_load_unit=loads[0],
        thresholds={key: number(key) for key in THRESHOLD_KEYS},
        slew_derate=number("slew_derate_from_library"),
        nominal={key: number(key) for key in NOMINAL_KEYS},
        operating_conditions=(condition.name, condition_values),
        voltage_map=voltage_map, input_voltage=levels["input_voltage"], output_voltage=levels["output_voltage"])


@dataclass
class CellFacts:
    name: str
    pg_pins: dict
    directions: dict
    grids: dict


def cell_facts(library, name, path):
    """pg_pin groups, pin directions and the index grid of each arc of a cell."""
    cell = library.first("cell", name)
    if cell is None:
        raise KitError(f"the kit Liberty has no cell {name}", path)
    pg_pins = {}
    for pg in cell.all("pg_pin"):
        if "voltage_name" not in pg.attributes or "pg_type" not in pg.attributes:
            raise KitError(f"pg_pin {pg.name} of {name} lacks voltage_name or pg_type", path, pg.line)
        pg_pins[pg.name] = {"voltage_name": pg.attributes["voltage_name"], "pg_type": pg.attributes["pg_type"]}
    directions, grids = {}, {}
    for pin in cell.all("pin"):
        directions[pin.name] = pin.attributes.get("direction", "")
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin", "")
            kind = timing.attributes.get("timing_type", "combinational")
            table = timing.first("cell_rise") or timing.first("cell_fall")
            if table is None:
                continue
            grids[(related, pin.name, kind)] = table_axes(library, table, f"{name} {related}->{pin.name}", path)
    return CellFacts(name, pg_pins, directions, grids)


def table_axes(library, table, where, path):
    """(index_1, index_2) of a table, from the table or its template; a missing axis fails."""
    index = []
    for axis in ("index_1", "index_2"):
        found = table.values(axis)
        if not found:
            template = library.first("lu_table_template", table.name)
            found = template.values(axis) if template else []
        if not found:
            raise KitError(f"{where} table has no {axis}", path, table.line)
        index.append(numbers(found[0][0], path, table.line))
    return tuple(index)


def lef_area(path, macro):
    """Area of a LEF macro in square microns, from its SIZE line."""
    path = Path(path)
    if not path.is_file():
        raise KitError("LEF file not found", path)
    inside = False
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            if len(words) < 4 or words[2] != "BY":
                raise KitError(f"SIZE line of {macro} is not 'SIZE W BY H'", path, number)
            try:
                return _finite(words[1]) * _finite(words[3])
            except ValueError:
                raise KitError(f"SIZE line of {macro} holds no finite numbers", path, number) from None
        elif inside and words[:2] == ["END", macro]:
            break
    raise KitError(f"no MACRO {macro} with a SIZE", path)


LOAD_VARIABLE = "total_output_net_capacitance"
TABLE_KINDS = {
    "timing": ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_propagation",
               "fall_propagation", "rise_constraint", "fall_constraint", "retaining_rise", "retaining_fall",
               "retain_rise_slew", "retain_fall_slew"),
    "internal_power": ("rise_power", "fall_power", "power"),
}
TEMPLATE_KINDS = {"timing": "lu_table_template", "internal_power": "power_lut_template"}

# Limits in pF
PRINTED_RELATIVE = 1e-5
PRINTED_FLOOR = 1e-5
CAPACITANCE_MATCH = 1e-4


@dataclass
class LoadTable:
    related_pin: str
    timing_type: str
    when: str
    kind: str
    line: int
    offset: float
    is_capacitance: bool


@dataclass
class LoadIndex:
    """A pin's load axis read as an external load series plus an offset per table. Capacitances are in the
    library's capacitive_load_unit, and picofarads holds the size of that unit in pF."""

    cell: str
    pin: str
    picofarads: float
    capacitance: float
    external: list
    tables: list


def _printed_limit(value, floor):
    return PRINTED_RELATIVE * abs(value) + floor


def _geometric(index, floor):
    """(offset, first, ratio) of an index that is offset + first * ratio**k, or the reason it is not."""
    if len(index) < 3:
        return None, f"has {len(index)} values, and a series needs at least 3"
    steps = [upper - lower for lower, upper in zip(index, index[1:])]
    if any(step <= 0 for step in steps):
        return None, "does not increase"

    # Take the ratio and first term from the two widest steps, because the kit prints six significant
    # digits and the narrow steps at the bottom of a total-load index carry too much rounding.
    ratio = steps[-1] / steps[-2]
    if ratio <= 1:
        return None, f"grows by a ratio of {ratio:.6g}, not more than 1"
    first = steps[-1] / (ratio ** (len(steps) - 1) * (ratio - 1))
    offset = index[0] - first

    # Check every value against the series
    for k, value in enumerate(index):
        model = offset + first * ratio**k
        if abs(value - model) > _printed_limit(value, floor):
            return None, (f"is not a geometric series, as value {k} is {value:.6g} where the series "
                          f"{offset:.6g} + {first:.6g} * {ratio:.6g}**k gives {model:.6g}")
    return (offset, first, ratio), ""


def _load_axis(library, group, table, path):
    """The load index of a table, or None when its template has no load axis."""
    template_name = table.name
    if not template_name:
        raise KitError(f"{table.kind} table names no template", path, table.line)

    # scalar is predefined by the Liberty format, so no library declares it
    if template_name == "scalar":
        return None
    template = library.first(TEMPLATE_KINDS[group.kind], template_name)
    if template is None:
        raise KitError(f"{table.kind} table names {TEMPLATE_KINDS[group.kind]} {template_name}, which the "
                       "library does not have", path, table.line)

    # Find the load variable
    axes = [axis for axis in (1, 2, 3) if template.attributes.get(f"variable_{axis}") == LOAD_VARIABLE]
    if not axes:
        return None
    if len(axes) > 1:
        raise KitError(f"template {template_name} has {LOAD_VARIABLE} on more than one axis", path, template.line)

    # Read the table's own index, else the template's
    key = f"index_{axes[0]}"
    found = table.values(key) or template.values(key)
    if not found:
        raise KitError(f"{table.kind} table has no {key} for its load axis", path, table.line)
    if len(found) > 1 or len(found[0]) != 1:
        raise KitError(f"{table.kind} table has a garbled {key}", path, table.line)
    return numbers(found[0][0], path, table.line)


def _capacitance_unit(library, path):
    """Picofarads per capacitive_load_unit of a library."""
    loads = library.values("capacitive_load_unit")
    if not loads or len(loads[0]) != 2:
        raise KitError("library header has no capacitive_load_unit (value, unit)", path, library.line)
    value, unit = loads[0]
    try:
        return _finite(value) * _scale(f"1{unit}", "f", path) / 1e-12
    except ValueError:
        raise KitError(f"capacitive_load_unit value {value!r} is not a finite number", path, value.line) from None


def load_index(library, cell_name, pin_name, path):
    """The load axis of every timing and internal_power table of a pin, read as the pin's external load
    series plus an offset per table."""
    cell = library.first("cell", cell_name)
    if cell is None:
        raise KitError(f"the kit Liberty has no cell {cell_name}", path)
    pin = cell.first("pin", pin_name)
    if pin is None:
        raise KitError(f"cell {cell_name} has no pin {pin_name}", path, cell.line)
    if "capacitance" not in pin.attributes:
        raise KitError(f"pin {pin_name} of {cell_name} has no capacitance", path, pin.line)
    text = pin.attributes["capacitance"]
    try:
        capacitance = _finite(text)
    except ValueError:
        raise KitError(f"capacitance of pin {pin_name} is {text!r}, not a finite number", path,
                       pin.lines.get("capacitance", pin.line)) from None

    # Convert the pF limits to library units
    picofarads = _capacitance_unit(library, path)
    floor = PRINTED_FLOOR / picofarads
    match = CAPACITANCE_MATCH / picofarads

    # Fit the load index of each table
    tables, series = [], []
    for group in pin.groups:
        if group.kind not in TABLE_KINDS:
            continue
        related = group.attributes.get("related_pin", "")
        timing_type = group.attributes.get("timing_type", "combinational") if group.kind == "timing" else group.kind
        when = group.attributes.get("when", "")
        for table in group.groups:
            if table.kind not in TABLE_KINDS[group.kind]:
                continue
            index = _load_axis(library, group, table, path)
            if index is None:
                continue
            fit, reason = _geometric(index, floor)
            if fit is None:
                raise KitError(f"load index of {table.kind} ({related}, {timing_type}) {reason}", path, table.line)
            offset, first, ratio = fit
            tables.append(LoadTable(related, timing_type, when, table.kind, table.line, offset,
                                    abs(offset - capacitance) <= match))
            series.append((index, [first * ratio**k for k in range(len(index))]))
    if not tables:
        raise KitError(f"pin {pin_name} of {cell_name} has no table with a {LOAD_VARIABLE} axis", path, pin.line)

    # Compare every series with a zero-offset one where there is one
    reference = next((number for number, table in enumerate(tables) if abs(table.offset) <= floor), None)
    external = series[reference][0] if reference is not None else series[0][1]
    expected = series[reference or 0][1]
    for table, (_, derived) in zip(tables, series):
        if len(derived) != len(expected) or any(abs(value - want) > _printed_limit(want, floor)
                                                for value, want in zip(derived, expected)):
            raise KitError(f"{table.kind} table ({table.related_pin}, {table.timing_type}) has external load "
                           f"{_listed(derived)}, but the pin's other tables have {_listed(expected)}",
                           path, table.line)
    return LoadIndex(cell_name, pin_name, picofarads, capacitance, list(external), tables)


def _listed(values):
    return ", ".join(f"{value:.7g}" for value in values)


def _tables(group):
    return f"{len(group)} table" if len(group) == 1 else f"{len(group)} tables"


def load_index_lines(index):
    """Report lines of a LoadIndex: the pin, its external loads and the tables of each offset."""
    lines = [f"Pin {index.pin} of {index.cell}, loads in units of {index.picofarads:g} pF",
             f"  pin capacitance {index.capacitance:.7g}",
             f"  external load {_listed(index.external)}"]

    # Group tables whose offsets lie within the capacitance match of each other
    match = CAPACITANCE_MATCH / index.picofarads
    groups = []
    for table in sorted(index.tables, key=lambda table: table.offset):
        if groups and table.offset - groups[-1][0].offset <= match:
            groups[-1].append(table)
        else:
            groups.append([table])

    for group in groups:
        offset = group[0].offset
        if all(table.is_capacitance for table in group):
            lines.append(f"  offset {offset:.5f} (the pin capacitance): {_tables(group)}")
            continue
        if all(abs(table.offset) <= match for table in group):
            lines.append(f"  offset {offset:.5f} (the external load alone): {_tables(group)}")
            continue
        lines.append(f"  offset {offset:.5f}: {_tables(group)}")
        for table in sorted(group, key=lambda table: table.line):
            when = f' when "{table.when}"' if table.when else ""
            lines.append(f"    {table.related_pin} {table.timing_type}{when} {table.kind}, line {table.line}")
    return lines
