# Kit library findings

import argparse
import glob
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kitlib, kits
from ..errors import KitError, PadModelsError
from ..tables import BOUND_FLOOR, BOUND_SHARE, bound_ratio, inside
from . import compare

DELAY_KINDS = tuple(compare.TABLE_KINDS)
SLEW_VARIABLES, LOAD_VARIABLES = compare.SLEW_VARIABLES, compare.LOAD_VARIABLES

# Entries are printed with six significant digits, so each one is rounded by at most 5e-6 of its value
# and two neighbours can differ by 1e-5 of their value from rounding alone.
ROUNDING = 1e-5

# A step no larger than two units of the sixth digit is a forced step, not a measured one
FORCED_STEP = 2e-5

AREA_TOLERANCE = 1e-6
TEMPLATE_SPREAD = 10.0
SIGNAL_ONLY = ("function", "three_state", "drive_current", "max_capacitance", "max_transition",
               "min_capacitance", "capacitance", "direction", "timing_sense")
CAPACITANCE_PINS = ("pad", "c2p", "c2p_en", "p2c")

# High levels are held to the related power pin's voltage and low levels to the related ground pin's
LEVELS = {"input_voltage": (("vih", "vimax"), ("vil", "vimin")),
          "output_voltage": (("voh", "vomax"), ("vol", "vomin"))}
VOLTAGE_TOLERANCE = 1e-3
DRIVE = re.compile(r"(.*?)(\d+)mA$")
RUN = re.compile(r"\((run [^)]*)\)")

SECTIONS = {
    "copy": "Tables copied from another table",
    "shape": "Row and column counts against the index",
    "override": "Index overrides between drive strengths",
    "max_capacitance": "max_capacitance below the load index",
    "monotonic_load": "Delays and transitions that fall as the load rises",
    "monotonic_slew": "Delays and transitions that fall as the input slew rises",
    "area": "Cell areas against the LEF",
    "supply": "Supply pads with signal attributes",
    "voltage": "Voltage levels against the voltage_map",
    "other": "Other inconsistencies",
}
WRITTEN_SECTIONS = {"flat_slew": "Kit tables flat along the input slew where the project's runs move"}


class FindingsError(KitError):
    """A kit file that the findings can't be drawn from."""


@dataclass
class Finding:
    kind: str
    path: str
    corner: str
    cell: str
    subject: str
    line: int
    numbers: str
    size: float = 0.0


@dataclass
class Table:
    cell: str
    pin: str
    related: str
    timing_type: str
    when: str
    kind: str
    template: str
    line: int
    variables: list
    index: list
    own: list
    template_index: list
    rows: list
    section: str

    @property
    def arc(self):
        kind = f" {self.timing_type}" if self.section == "timing" else " power"
        when = f" when {self.when}" if self.when else ""
        return f"{self.related}->{self.pin}{kind}{when}"

    @property
    def subject(self):
        return f"{self.arc} {self.kind}"

    def matrix(self):
        """(slews, loads, values by slew then load) of a delay or slew table."""
        if len(self.variables) != 2:
            return None
        if self.variables[0] in SLEW_VARIABLES and self.variables[1] in LOAD_VARIABLES:
            return self.index[0], self.index[1], self.rows
        if self.variables[0] in LOAD_VARIABLES and self.variables[1] in SLEW_VARIABLES:
            return self.index[1], self.index[0], [list(column) for column in zip(*self.rows)]
        return None

    def fits(self):
        if len(self.index) == 1:
            return len(self.rows) == 1 and len(self.rows[0]) == len(self.index[0])
        return len(self.rows) == len(self.index[0]) and all(len(row) == len(self.index[1]) for row in self.rows)


@dataclass
class Library:
    path: Path
    shown: str
    corner: str
    group: kitlib.Group
    time_unit: str
    load_unit: str
    tables: list = field(default_factory=list)


def shown(path):
    """A path as the report names it: under $PDK_ROOT when it is in the kit, else relative."""
    path = Path(path)
    try:
        return "$PDK_ROOT/" + path.resolve().relative_to(kits.root().resolve()).as_posix()
    except (ValueError, KitError):
        pass
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.name


def number_text(value):
    return f"{value:.6g}"


def index_text(values):
    return ", ".join(number_text(value) for value in values)


# Library reading

def _unit(library, path):
    time = library.attributes.get("time_unit")
    loads = library.values("capacitive_load_unit")
    if not time or not loads or len(loads[0]) != 2:
        raise FindingsError("library header needs time_unit and capacitive_load_unit (value, unit)", path,
                            library.line)
    time_unit = re.sub(r"^1\s*", "", time)
    value, unit = loads[0]
    unit = {"pf": "pF", "ff": "fF", "nf": "nF"}.get(unit.lower(), unit)
    return time_unit, unit if float(value) == 1 else f"{value} {unit}"


def _template(library, name, path, line):
    if name == "scalar":
        return kitlib.Group("lu_table_template", ["scalar"], line)
    for kind in ("lu_table_template", "power_lut_template"):
        found = library.first(kind, name)
        if found is not None:
            return found
    raise FindingsError(f"template {name} is not declared", path, line)


def _table(library, path, cell, pin, parent, group, section):
    template = _template(library, group.name, path, group.line)
    variables = [template.attributes[key] for key in ("variable_1", "variable_2", "variable_3")
                 if key in template.attributes]
    index, own, template_index = [], [], []
    for number in range(1, len(variables) + 1):
        axis = f"index_{number}"
        defaults = template.values(axis)
        overrides = group.values(axis)
        found = overrides or defaults
        if not found:
            raise FindingsError(f"{cell.name} {pin.name} {group.kind} has no {axis}", path, group.line)
        index.append(kitlib.numbers(found[0][0], path, group.line))
        own.append(bool(overrides))
        template_index.append(kitlib.numbers(defaults[0][0], path, template.line) if defaults else None)
    values = group.values("values")
    if not values or not values[0]:
        raise FindingsError(f"{cell.name} {pin.name} {group.kind} has no values", path, group.line)
    rows = [kitlib.numbers(row, path, group.line) for row in values[0]]
    return Table(cell.name, pin.name, parent.attributes.get("related_pin", ""),
                 parent.attributes.get("timing_type", "combinational"),
                 "".join(parent.attributes.get("when", "").split()), group.kind, group.name, group.line,
                 variables, index, own, template_index, rows, section)


def read(path, corner=""):
    """A kit library with every timing and power table of every cell."""
    path = Path(path)
    group = kitlib.parse(path)
    time_unit, load_unit = _unit(group, path)
    library = Library(path, shown(path), corner, group, time_unit, load_unit)
    for cell in group.all("cell"):
        for pin in cell.all("pin"):
            for parent in pin.groups:
                if parent.kind not in ("timing", "internal_power"):
                    continue
                for table in parent.groups:
                    if table.values("values") or table.kind in DELAY_KINDS:
                        library.tables.append(_table(group, path, cell, pin, parent, table, parent.kind))
    if not group.all("cell"):
        raise FindingsError("the library holds no cell", path, group.line)
    return library


def lef_sizes(path):
    """{macro: (width, height, line of SIZE)} of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise FindingsError("LEF file not found", path)
    sizes, macro = {}, None
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) > 1:
            macro = words[1]
        elif macro and words[:1] == ["SIZE"]:
            try:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError
                sizes[macro] = (float(words[1]), float(words[3]), number)
            except ValueError:
                raise FindingsError(f"SIZE line of {macro} is not 'SIZE W BY H'", path, number) from None
        elif macro and words[:2] == ["END", macro]:
            macro = None
    if not sizes:
        raise FindingsError("LEF file holds no MACRO with a SIZE", path)
    return sizes


def _finding(library, kind, cell, subject, line, numbers, size=0.0):
    return Finding(kind, library.shown, library.corner, cell, subject, line, numbers, size)


# Copied tables

def copies(library):
    """Delay and slew tables whose values equal another table's entry for entry."""
    groups = {}
    for table in library.tables:
        if table.kind in DELAY_KINDS:
            groups.setdefault(tuple(tuple(row) for row in table.rows), []).append(table)
    found = []
    for values, tables in groups.items():
        if len(tables) < 2:
            continue
        first = tables[0]
        names = [_relative(first, table) for table in tables[1:]]
        flat = [value for row in values for value in row]
        found.append(_finding(
            library, "copy", first.cell, f"{first.subject} equals " + "; ".join(names), first.line,
            f"{len(flat)} entries equal, {number_text(min(flat))} to {number_text(max(flat))} "
            f"{library.time_unit}", len(tables)))
    return found


def _relative(first, table):
    if table.cell == first.cell and table.arc == first.arc:
        return f"{table.kind} of the same arc (line {table.line})"
    if table.cell == first.cell:
        return f"{table.subject} (line {table.line})"
    return f"{table.cell} {table.subject} (line {table.line})"


def corner_copies(libraries):
    """Delay and slew tables that hold the same values in every corner library."""
    if len(libraries) < 2:
        return []
    tables = [{(table.cell, table.subject): table for table in library.tables if table.kind in DELAY_KINDS}
              for library in libraries]
    arcs = {}
    for key, table in tables[0].items():
        if all(key in other and other[key].rows == table.rows for other in tables[1:]):
            arcs.setdefault((table.cell, table.arc), []).append(key)
    found = []
    for (cell, arc), keys in arcs.items():
        for library, members in zip(libraries, tables):
            first = members[keys[0]]
            kinds = ", ".join(members[key].kind for key in keys)
            found.append(_finding(library, "copy", cell, f"{arc} the same in every corner", first.line,
                                  f"{kinds} hold equal values in {', '.join(each.corner for each in libraries)}"))
    return found


# Table shapes

def shapes(library):
    found = []
    for table in library.tables:
        counts = f"{len(table.rows)} rows of {', '.join(str(size) for size in sorted({len(row) for row in table.rows}))}"
        if len(table.index) == 1:
            expected = f"1 row of {len(table.index[0])}"
        else:
            expected = f"{len(table.index[0])} rows of {len(table.index[1])}"
        if not table.fits():
            where = "own index" if any(table.own) else f"template {table.template}"
            found.append(_finding(library, "shape", table.cell, table.subject, table.line,
                                  f"values hold {counts}, the {where} needs {expected}"))
        for axis, (own, values, default) in enumerate(zip(table.own, table.index, table.template_index), 1):
            if own and default is not None and len(values) != len(default):
                found.append(_finding(library, "shape", table.cell, table.subject, table.line,
                                      f"own index_{axis} holds {len(values)} entries, template {table.template} "
                                      f"holds {len(default)}"))
    return found


# Index overrides between drive strengths

def _family(name):
    match = DRIVE.fullmatch(name)
    return (match[1], int(match[2])) if match else (None, None)


def _arc_indices(library):
    """{(cell, pin, related, timing type, axis): (variable, {index}, overridden, line)}."""
    found = {}
    for table in library.tables:
        if table.section != "timing":
            continue
        for axis, (variable, values, own) in enumerate(zip(table.variables, table.index, table.own), 1):
            key = (table.cell, table.pin, table.related, table.timing_type, axis)
            entry = found.setdefault(key, (variable, set(), set(), table.line))
            entry[1].add(tuple(values))
            default = table.template_index[axis - 1]
            entry[2].add("template" if not own else "own, as template" if default == values else "own")
    return found


def overrides(library):
    indices = _arc_indices(library)
    families = {}
    for (cell, pin, related, timing_type, axis), entry in indices.items():
        family, drive = _family(cell)
        if family:
            families.setdefault((family, pin, related, timing_type, axis), {})[drive] = (cell, entry)
    found = []
    for (family, pin, related, timing_type, axis), members in sorted(families.items()):
        if len(members) < 2 or len({frozenset(entry[1]) for _, entry in members.values()}) < 2:
            continue
        parts = []
        for drive, (cell, (variable, values, own, line)) in sorted(members.items()):
            source = " and ".join(sorted(own))
            parts.append(f"{drive}mA: {' | '.join(index_text(value) for value in sorted(values))} "
                         f"({source}, line {line})")
        _, (variable, _, _, line) = members[min(members)]
        found.append(_finding(library, "override", f"{family}*mA",
                              f"{related}->{pin} {timing_type} index_{axis} ({variable})", line,
                              "; ".join(parts), len(members)))
    return found


def drive_strengths_across_families(library):
    """The same drive strength indexed differently in different families, on the combinational arc."""
    indices = _arc_indices(library)
    drives = {}
    for (cell, pin, related, timing_type, axis), entry in indices.items():
        family, drive = _family(cell)
        if family and timing_type == "combinational" and entry[0] in LOAD_VARIABLES:
            drives.setdefault((drive, pin, related, axis), {})[cell] = entry
    found = []
    for (drive, pin, related, axis), members in sorted(drives.items()):
        if len(members) < 2 or len({frozenset(entry[1]) for entry in members.values()}) < 2:
            continue
        parts = [f"{cell}: {' | '.join(index_text(value) for value in sorted(entry[1]))} (line {entry[3]})"
                 for cell, entry in sorted(members.items())]
        found.append(_finding(library, "override", f"*{drive}mA",
                              f"{related}->{pin} combinational index_{axis} across families", 0, "; ".join(parts)))
    return found


# max_capacitance against the load index

def max_capacitance(library):
    tables = {}
    for table in library.tables:
        if table.section == "timing" and table.kind in DELAY_KINDS and table.matrix():
            tables.setdefault((table.cell, table.pin), []).append(table)
    found = []
    for cell in library.group.all("cell"):
        for pin in cell.all("pin"):
            if "max_capacitance" not in pin.attributes:
                continue
            limit = kitlib.numbers(pin.attributes["max_capacitance"], library.path, pin.lines["max_capacitance"])
            if len(limit) != 1:
                raise FindingsError(f"max_capacitance of {cell.name} {pin.name} is not one number", library.path,
                                    pin.lines["max_capacitance"])
            own = tables.get((cell.name, pin.name), [])
            if not own:
                continue
            largest = max(own, key=lambda table: table.matrix()[1][-1])
            load = largest.matrix()[1][-1]
            if limit[0] < load:
                found.append(_finding(
                    library, "max_capacitance", cell.name, f"pin {pin.name} max_capacitance",
                    pin.lines["max_capacitance"],
                    f"{number_text(limit[0])} {library.load_unit} against a largest load index of "
                    f"{number_text(load)} {library.load_unit} ({largest.subject}, line {largest.line})",
                    load / limit[0] if limit[0] > 0 else float("inf")))
    return found


# Monotonic tables

def decreases(lines, threshold=ROUNDING):
    """(count, largest relative drop, position, earlier, later) of drops above threshold along each line."""
    count, worst = 0, None
    for number, values in enumerate(lines):
        for step, (earlier, later) in enumerate(zip(values, values[1:])):
            drop = earlier - later
            if drop > threshold * abs(earlier):
                count += 1
                relative = drop / abs(earlier) if earlier else float("inf")
                if worst is None or relative > worst[0]:
                    worst = (relative, number, step, earlier, later)
    return count, worst


def monotonic(library):
    found = []
    for table in library.tables:
        if table.kind not in DELAY_KINDS or not table.fits():
            continue
        matrix = table.matrix()
        if matrix is None:
            raise FindingsError(f"{table.cell} {table.subject} has variables {table.variables}, not an input "
                                "slew and an output load", library.path, table.line)
        slews, loads, values = matrix
        columns = [list(column) for column in zip(*values)]
        for kind, lines, along, across, label in (("monotonic_load", values, loads, slews, "slew"),
                                                   ("monotonic_slew", columns, slews, loads, "load")):
            count, worst = decreases(lines)
            if not count:
                continue
            relative, number, step, earlier, later = worst
            found.append(_finding(
                library, kind, table.cell, table.subject, table.line,
                f"{count} decrease{'s' if count > 1 else ''}, largest {number_text(earlier)} to {number_text(later)} "
                f"{library.time_unit} ({100 * relative:.3g}%) from {number_text(along[step])} to "
                f"{number_text(along[step + 1])} at {label} {number_text(across[number])}", relative))
    return found


def forced_steps(library):
    """Arcs whose tables step along the load only by forced steps, positive and no larger than FORCED_STEP."""
    arcs = {}
    for table in library.tables:
        if table.kind not in DELAY_KINDS or not table.fits() or table.matrix() is None:
            continue
        slews, loads, values = table.matrix()
        if len(loads) < 3:
            continue
        steps = [(later - earlier) / abs(earlier) for row in values for earlier, later in zip(row, row[1:])
                 if earlier]
        if len(steps) == len(values) * (len(loads) - 1) and all(0 < step <= FORCED_STEP for step in steps):
            arcs.setdefault((table.cell, table.arc), []).append((table, loads))
    found = []
    for (cell, arc), tables in arcs.items():
        first, loads = tables[0]
        found.append(_finding(
            library, "other", cell, f"{arc} flat along the load", first.line,
            f"{', '.join(table.kind for table, _ in tables)}: every step from {number_text(loads[0])} to "
            f"{number_text(loads[-1])} {library.load_unit} is positive and at most {100 * FORCED_STEP:.3g}% "
            "of the entry"))
    return found


# Areas against the LEF

def areas(library, sizes, lef_shown):
    found = []
    for cell in library.group.all("cell"):
        if cell.name not in sizes:
            found.append(_finding(library, "area", cell.name, "cell", cell.line, f"no MACRO in {lef_shown}"))
            continue
        width, height, line = sizes[cell.name]
        if "area" not in cell.attributes:
            found.append(_finding(library, "area", cell.name, "area", cell.line,
                                  f"no area, LEF SIZE {number_text(width)} BY {number_text(height)}"))
            continue
        area = kitlib.numbers(cell.attributes["area"], library.path, cell.lines["area"])[0]
        expected = width * height
        if abs(area - expected) > AREA_TOLERANCE * expected:
            found.append(_finding(
                library, "area", cell.name, "area", cell.lines["area"],
                f"{number_text(area)} against SIZE {number_text(width)} BY {number_text(height)} = "
                f"{number_text(expected)} ({lef_shown} line {line})", abs(area - expected) / expected))
    return found


# Supply pads

def supplies(library):
    found = []
    for cell in library.group.all("cell"):
        supply_names = {pg.name for pg in cell.all("pg_pin")}
        supply_names |= {pg.attributes.get("voltage_name") for pg in cell.all("pg_pin")}
        pins = cell.all("pin")
        if not cell.all("pg_pin") or any(pin.name not in supply_names for pin in pins):
            continue
        for group in cell.all("pg_pin") + pins:
            for name in SIGNAL_ONLY:
                if name in group.attributes:
                    found.append(_finding(library, "supply", cell.name, f"{group.kind} {group.name} {name}",
                                          group.lines[name], f"{name} : {group.attributes[name]}"))
            for inner in group.groups:
                if inner.kind in ("timing", "internal_power"):
                    found.append(_finding(library, "supply", cell.name, f"{group.kind} {group.name} {inner.kind}",
                                          inner.line, f"{inner.kind} group related to "
                                          f"{inner.attributes.get('related_pin', 'no pin')}"))
        for pin in pins:
            found.append(_finding(library, "supply", cell.name, f"pin {pin.name}", pin.line,
                                  "a signal pin group for a supply that also has a pg_pin"))
    return found


# Functions, senses and three_state

def _sense(expression, related):
    """positive_unate or negative_unate when the expression is the pin or its inverse, else None."""
    text = re.sub(r"\s+", "", expression)
    while text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    if text == related:
        return "positive_unate"
    if text in (f"!{related}", f"{related}'"):
        return "negative_unate"
    return None


def senses(library):
    found = []
    for cell in library.group.all("cell"):
        for pin in cell.all("pin"):
            function = pin.attributes.get("function")
            three_state = pin.attributes.get("three_state")
            if function is not None and pin.name in re.findall(r"\w+", function):
                found.append(_finding(library, "other", cell.name, f"pin {pin.name} function",
                                      pin.lines["function"], f"function \"{function}\" names its own pin"))
            for timing in pin.all("timing"):
                related = timing.attributes.get("related_pin", "")
                kind = timing.attributes.get("timing_type", "combinational")
                sense = timing.attributes.get("timing_sense")
                subject = f"{related}->{pin.name} {kind}"
                if related == pin.name:
                    found.append(_finding(library, "other", cell.name, subject, timing.line,
                                          f"arc from pin {pin.name} to itself"))
                    continue
                if kind == "combinational" and function is not None:
                    expected = _sense(function, related)
                    if related not in re.findall(r"\w+", function):
                        found.append(_finding(library, "other", cell.name, subject, timing.line,
                                              f"related pin {related} is not in function \"{function}\""))
                    elif sense and expected and sense != expected:
                        found.append(_finding(library, "other", cell.name, subject, timing.lines["timing_sense"],
                                              f"timing_sense {sense}, function \"{function}\" is {expected}"))
                elif kind.startswith("three_state"):
                    if three_state is None:
                        found.append(_finding(library, "other", cell.name, subject, timing.line,
                                              f"{kind} arc on a pin without three_state"))
                        continue
                    # three_state names the condition for high impedance, so an active-low expression
                    # turns the driver on at the related pin's rise
                    off = _sense(three_state, related)
                    if off is None:
                        continue
                    on = "negative_unate" if off == "positive_unate" else "positive_unate"
                    expected = on if kind.startswith("three_state_enable") else off
                    if sense and sense != expected:
                        found.append(_finding(library, "other", cell.name, subject, timing.lines["timing_sense"],
                                              f"timing_sense {sense}, three_state \"{three_state}\" needs "
                                              f"{expected}"))
    return found


# Footprints, voltage names, templates and drive strengths

def footprints(library):
    groups = {}
    for cell in library.group.all("cell"):
        footprint = cell.attributes.get("cell_footprint")
        if footprint is None:
            continue
        pins = tuple(sorted((pin.name, pin.attributes.get("direction", "")) for pin in cell.all("pin")))
        groups.setdefault(footprint, {}).setdefault(pins, []).append(cell)
    found = []
    for footprint, kinds in sorted(groups.items()):
        if len(kinds) < 2:
            continue
        parts = [f"{', '.join(cell.name for cell in cells)} with pins "
                 f"{', '.join(f'{name} ({direction})' for name, direction in pins)}"
                 for pins, cells in sorted(kinds.items(), key=lambda item: item[1][0].name)]
        first = min((cell for cells in kinds.values() for cell in cells), key=lambda cell: cell.line)
        found.append(_finding(library, "other", first.name, f"cell_footprint \"{footprint}\"",
                              first.lines["cell_footprint"], "shared by " + "; ".join(parts)))
    return found


def voltage_names(library):
    declared = {kind: {group.name for group in library.group.all(kind)} for kind in ("input_voltage",
                                                                                      "output_voltage")}
    found = []
    for cell in library.group.all("cell"):
        for pin in cell.all("pin"):
            for kind, names in declared.items():
                name = pin.attributes.get(kind)
                if name is not None and name not in names:
                    found.append(_finding(library, "other", cell.name, f"pin {pin.name} {kind}", pin.lines[kind],
                                          f"{kind} \"{name}\" is not declared (the library declares "
                                          f"{', '.join(sorted(names)) or 'none'})"))
    return found


def templates(library):
    """Templates whose index reaches more than TEMPLATE_SPREAD times further than every other template's."""
    ranges = {}
    for template in library.group.all("lu_table_template"):
        for number in (1, 2, 3):
            variable = template.attributes.get(f"variable_{number}")
            index = template.values(f"index_{number}")
            if variable and index:
                values = kitlib.numbers(index[0][0], library.path, template.line)
                ranges.setdefault(variable, []).append((template, values))
    found = []
    for variable, members in ranges.items():
        for template, values in members:
            others = [max(other) for each, other in members if each is not template]
            if others and max(values) > TEMPLATE_SPREAD * max(others):
                unit = library.load_unit if variable in LOAD_VARIABLES else library.time_unit
                found.append(_finding(
                    library, "other", "library", f"lu_table_template {template.name} {variable}", template.line,
                    f"index {index_text(values)} {unit}, the other templates reach "
                    f"{number_text(max(others))} {unit}", max(values) / max(others)))
    return found


def drive_limits(library):
    """max_capacitance of the pad pin that falls as the drive strength rises within a family."""
    families = {}
    for cell in library.group.all("cell"):
        family, drive = _family(cell.name)
        for pin in cell.all("pin"):
            if family and "max_capacitance" in pin.attributes and "drive_current" in pin.attributes:
                value = kitlib.numbers(pin.attributes["max_capacitance"], library.path,
                                       pin.lines["max_capacitance"])[0]
                families.setdefault((family, pin.name), []).append((drive, value, cell, pin))
    found = []
    for (family, pin_name), members in sorted(families.items()):
        members.sort(key=lambda member: member[0])
        for (drive, value, cell, pin), (stronger, limit, stronger_cell, stronger_pin) in zip(members, members[1:]):
            if limit < value:
                found.append(_finding(
                    library, "other", stronger_cell.name, f"pin {pin_name} max_capacitance",
                    stronger_pin.lines["max_capacitance"],
                    f"{stronger}mA {number_text(limit)} {library.load_unit} below {drive}mA "
                    f"{number_text(value)} {library.load_unit} ({cell.name} line {pin.lines['max_capacitance']})",
                    value / limit if limit > 0 else float("inf")))
    return found


# Voltage levels against the voltage_map

def _supply(cell, pin, role, voltages):
    """(voltage name, volts) of a pin's related power or ground pin, or (None, reason)."""
    name = pin.attributes.get(role)
    if name is None:
        return None, f"pin {pin.name} of {cell.name} has no {role}"
    pg_pin = cell.first("pg_pin", name)
    if pg_pin is None:
        return None, f"{role} {name} of {cell.name} is not a pg_pin"
    voltage_name = pg_pin.attributes.get("voltage_name")
    if voltage_name not in voltages:
        return None, f"pg_pin {name} of {cell.name} has voltage_name {voltage_name or 'none'}, not in the voltage_map"
    return voltage_name, voltages[voltage_name]


def _level(group, key, library):
    if key not in group.attributes:
        raise FindingsError(f"{group.kind} {group.name} has no {key}", library.path, group.line)
    try:
        return float(group.attributes[key])
    except ValueError:
        raise FindingsError(f"{group.kind} {group.name} {key} is {group.attributes[key]!r}, not a number",
                            library.path, group.lines[key]) from None


def voltage_levels(library):
    """input_voltage and output_voltage groups whose levels differ from the voltage_map entry of the supply of
    the pins that name them."""
    voltages = kitlib.voltages(library.group, library.path)

    # Collect the supplies of the pins that name each group
    users = {}
    for cell in library.group.all("cell"):
        for pin in cell.all("pin"):
            for kind in LEVELS:
                if pin.attributes.get(kind) is not None:
                    users.setdefault((kind, pin.attributes[kind]), []).append((cell, pin))

    # Compare each declared group with the supplies found
    found = []
    for kind, (high, low) in LEVELS.items():
        for group in library.group.all(kind):
            levels = {key: _level(group, key, library) for key in high + low}
            named = users.get((kind, group.name), [])
            if not named:
                found.append(_finding(library, "voltage", "library", f"{kind} {group.name}", group.line,
                                      "no pin names the group, so it has no supply to compare with"))
                continue
            supplies, problems = {}, []
            for cell, pin in named:
                for role, keys in (("related_power_pin", high), ("related_ground_pin", low)):
                    name, volts = _supply(cell, pin, role, voltages)
                    if name is None:
                        problems.append(volts)
                    else:
                        supplies.setdefault((keys, name, volts), {}).setdefault(pin.name, []).append(cell.name)
            parts, size = [], 0.0
            for (keys, name, volts), pins in sorted(supplies.items(), key=lambda item: item[0][1]):
                apart = [key for key in keys if abs(levels[key] - volts) > VOLTAGE_TOLERANCE]
                if not apart:
                    continue
                size = max(size, max(abs(levels[key] - volts) for key in apart))
                owners = "; ".join(f"{pin_name} of {_count(cells, 'cell')}" for pin_name, cells in sorted(pins.items()))
                parts.append(f"{' and '.join(f'{key} {number_text(levels[key])} V' for key in apart)} against "
                             f"{name} {number_text(volts)} V in the voltage_map ({owners})")
            parts += sorted(set(problems))
            if parts:
                found.append(_finding(library, "voltage", "library", f"{kind} {group.name}", group.line,
                                      "; ".join(parts), size))
    return found


def _count(names, noun):
    names = sorted(set(names))
    return names[0] if len(names) == 1 else f"{len(names)} {noun}s"


def scan(library, sizes=None, lef_shown=""):
    """Every finding of one library; areas only when LEF sizes are given."""
    found = copies(library) + shapes(library) + overrides(library) + drive_strengths_across_families(library)
    found += max_capacitance(library) + monotonic(library) + supplies(library)
    if sizes is not None:
        found += areas(library, sizes, lef_shown)
    found += senses(library) + footprints(library) + voltage_names(library) + templates(library)
    found += drive_limits(library) + forced_steps(library)
    return found


# Bias against the written libraries

def run_names(paths):
    """{path: run name} from the header comment of each written library."""
    names = {}
    for path in paths:
        text = Path(path).read_text(errors="replace")[:2000]
        match = RUN.search(text.split("*/")[0]) if text.lstrip().startswith("/*") else None
        if not match:
            raise FindingsError("written library has no run name in its header comment", path)
        names[path] = match[1]
    return names


def bias(kit, written):
    """(medians from compare, {written path: run name})."""
    entries, paths = [], []
    for corner in kit.corners:
        pattern = written.format(corner=corner)
        paths += sorted(glob.glob(pattern))
        entries += compare.compare_corner(kit, corner, pattern)
    return compare.medians(entries), run_names(paths)


@dataclass
class Written:
    path: Path
    corner: str
    tables: dict
    group: kitlib.Group


def written_library(path, corner):
    return Written(Path(path), corner, *compare.read_tables(path))


def read_written(kit, pattern):
    """{corner: [Written]} of the libraries that the pattern finds at each corner; a corner with none fails."""
    found = {}
    for corner in kit.corners:
        paths = sorted(glob.glob(pattern.format(corner=corner)))
        if not paths:
            raise FindingsError(f"no written library matches {pattern.format(corner=corner)}")
        found[corner] = []
        for path in paths:
            print(f"reading written {corner}: {shown(path)}", flush=True)
            found[corner].append(written_library(path, corner))
    return found


# Tables flat along the input slew

def slew_move(table, rows=None, columns=None, measure=None):
    """(size, row, column) of the entry that lies furthest from the entry at the smallest slew of its column, over
    the rows and columns given (all when None); None with fewer than two rows.

    The size is measure(first, entry), by default in arc bounds, which is the error of the first row standing
    for the entry."""
    measure = measure or bound_ratio
    rows = list(range(len(table.slews))) if rows is None else rows
    columns = list(range(len(table.loads))) if columns is None else columns
    if len(rows) < 2 or not columns:
        return None
    worst = None
    for column in columns:
        first = table.values[rows[0]][column]
        for row in rows[1:]:
            size = measure(first, table.values[row][column])
            if worst is None or size > worst[0]:
                worst = (size, row, column)
    return worst


def _distance(first, value):
    return abs(value - first)


def _flat(table):
    move = slew_move(table)
    return move is not None and move[0] <= 1


def flat_slews(kit_path, corner, written):
    """(findings, {pad: coverage}) of the kit's tables that are flat along the slew where the written table of
    the same pad, arc, table and corner moves past the arc bound; coverage covers every pad with a flat table."""
    kit_tables, _ = compare.read_tables(kit_path)
    for key in compare.copied_slews(kit_tables):
        del kit_tables[key]
    written_tables = {key: table for library in written for key, table in library.tables.items()}
    written_cells = {cell.name for library in written for cell in library.group.all("cell")}
    counts, found = {}, []
    for key, kit in sorted(kit_tables.items()):
        if not _flat(kit):
            continue
        count = counts.setdefault(kit.cell, {"flat": 0, "compared": 0, "past": 0, "no twin": 0, "outside": 0})
        count["flat"] += 1
        if kit.cell not in written_cells:
            continue
        table = written_tables.get(key)
        if table is None:
            count["no twin"] += 1
            continue
        rows = [row for row, slew in enumerate(table.slews) if inside(kit.slews, slew)]
        columns = [column for column, load in enumerate(table.loads) if inside(kit.loads, load)]
        move = slew_move(table, rows, columns)
        if move is None:
            count["outside"] += 1
            continue
        count["compared"] += 1
        ratio, row, column = move
        if ratio <= 1:
            continue
        count["past"] += 1
        kit_ratio = slew_move(kit)[0]
        kit_largest = slew_move(kit, measure=_distance)[0]
        largest = slew_move(table, rows, columns, _distance)
        found.append(Finding(
            "flat_slew", shown(kit_path), corner, kit.cell, f"{kit.arc} {kit.kind}", kit.line,
            f"kit: within {kit_ratio:.3g} of the bound from {_ns(kit.slews[0])} to {_ns(kit.slews[-1])} ns, largest "
            f"move {kit_largest * 1e12:.4g} ps; written: {ratio:.3g} times the bound "
            f"({_point(table, rows[0], row, column)}), largest move {largest[0] * 1e12:.4g} ps "
            f"({_point(table, rows[0], largest[1], largest[2])}) in `{shown(table.path)}` line {table.line}", ratio))
    coverage = {}
    for cell, count in counts.items():
        if cell not in written_cells:
            coverage[cell] = f"{count['flat']} flat, not written"
            continue
        text = f"{count['flat']} flat, {count['compared']} compared, {count['past']} past the bound"
        if count["no twin"]:
            text += f", {count['no twin']} with no written twin"
        if count["outside"]:
            text += f", {count['outside']} outside the kit's range"
        coverage[cell] = text
    return found, coverage


def _ns(seconds):
    return number_text(seconds * 1e9)


def _point(table, first, row, column):
    load = number_text(table.loads[column] * 1e12)
    return (f"{_ns(table.values[first][column])} ns at {_ns(table.slews[first])} ns to "
            f"{_ns(table.values[row][column])} ns at {_ns(table.slews[row])} ns, {load} pF")


# Pin capacitance against the kit

def _capacitances(group, path, cell_name):
    """{pin: farads or None} of the CAPACITANCE_PINS that the cell has."""
    scale = kitlib.header(group, path).capacitance_scale()
    cell = group.first("cell", cell_name)
    found = {}
    for pin in cell.all("pin"):
        if pin.name not in CAPACITANCE_PINS:
            continue
        text = pin.attributes.get("capacitance")
        if text is None:
            found[pin.name] = None
            continue
        values = kitlib.numbers(text, path, pin.lines["capacitance"])
        if len(values) != 1 or not 0 <= values[0] < float("inf"):
            raise FindingsError(f"capacitance of {cell_name} {pin.name} is {text!r}, not one number of zero or more",
                                path, pin.lines["capacitance"])
        found[pin.name] = values[0] * scale
    return found


def pin_capacitances(kit_path, corner, written):
    """([(pad, corner, {pin: (written F or None, kit F or None)})], kit pads with such pins and no written library)."""
    kit_group = kitlib.parse(kit_path)
    kit_pads = {cell.name for cell in kit_group.all("cell")
                if any(pin.name in CAPACITANCE_PINS for pin in cell.all("pin"))}
    rows, done = [], set()
    for library in written:
        for cell in library.group.all("cell"):
            if kit_group.first("cell", cell.name) is None:
                raise FindingsError(f"cell {cell.name} is not in the kit library {shown(kit_path)}", library.path,
                                    cell.line)
            mine = _capacitances(library.group, library.path, cell.name)
            theirs = _capacitances(kit_group, kit_path, cell.name)
            pins = {pin: (mine.get(pin), theirs.get(pin)) for pin in CAPACITANCE_PINS if pin in mine or pin in theirs}
            rows.append((cell.name, corner, pins))
            done.add(cell.name)
    return rows, sorted(kit_pads - done)


def _ratio_text(pair):
    mine, theirs = pair
    if mine is not None and theirs:
        return f"{mine / theirs:.3f} ({number_text(mine * 1e12)} / {number_text(theirs * 1e12)})"
    if mine is not None:
        return f"kit {'0' if theirs == 0 else 'none'}, written {number_text(mine * 1e12)}"
    if theirs is not None:
        return f"written none, kit {number_text(theirs * 1e12)}"
    return "none in either"


def sign_sentence(medians):
    if not medians:
        raise FindingsError("no comparison median to judge the sign of")
    signs = {(bias > 0) - (bias < 0) for _, bias, _ in medians.values()}
    count = len(medians)
    sizes = sorted(abs(bias) for _, bias, _ in medians.values())
    span = f"{100 * sizes[0]:.1f}% to {100 * sizes[-1]:.1f}%"
    if signs == {-1}:
        return f"The signed median is negative in all {count} groups ({span}), so the kit's delays and " \
               "slews lie above the project's runs for every pad, arc class and corner."
    if signs == {1}:
        return f"The signed median is positive in all {count} groups ({span}), so the kit's delays and " \
               "slews lie below the project's runs for every pad, arc class and corner."
    negative = sum(1 for _, bias, _ in medians.values() if bias < 0)
    return f"The sign does not hold everywhere: the signed median is negative in {negative} of the {count} " \
           "groups and positive or zero in the rest."


# Report

ROW_CAP = 20


def _grouped(found):
    """Findings of the same cell and subject merged across corners, in first-seen order."""
    merged = {}
    for finding in found:
        merged.setdefault((finding.kind, finding.cell, finding.subject), []).append(finding)
    return list(merged.values())


def _numbers(group):
    if len({finding.numbers for finding in group}) == 1:
        return _cell(group[0].numbers)
    return "<br>".join(f"{finding.corner}: {_cell(finding.numbers)}" for finding in group)


def _where(findings):
    return "<br>".join(f"`{finding.path}` line {finding.line}" if finding.line else f"`{finding.path}`"
                       for finding in findings)


def _cell(text):
    return text.replace("|", "\\|")


NOTES = {
    "copy": "Two delay or transition tables count as copies when every entry is equal.",
    "override": "An arc is listed when the drive strengths of one family, or one drive strength in different "
                "families, give it different index values.",
    "monotonic_load": f"A decrease counts when it exceeds {ROUNDING:g} of the entry before it. The kit prints six "
                      "significant digits, so rounding alone can move two neighbours apart by up to that much.",
    "monotonic_slew": f"The same limit of {ROUNDING:g} applies. A delay that falls as the input slew rises is a "
                      "weaker finding than one that falls with the load.",
    "area": f"An area counts as different when it is more than {AREA_TOLERANCE:g} of the LEF area away.",
    "supply": "A supply pad is a cell whose only pins are its pg_pin groups.",
    "voltage": "The high levels of a group (vih and vimax, or voh and vomax) are compared with the voltage_map entry "
               "of the related power pin of every pin that names the group, and the low levels with that of the "
               f"related ground pin. A level counts as different when it is more than {1000 * VOLTAGE_TOLERANCE:g} mV "
               "away.",
    "flat_slew": f"A kit table counts as flat when every entry lies within the arc bound ({100 * BOUND_SHARE:g}% or "
                 f"{BOUND_FLOOR * 1e12:g} ps) of the entry at the smallest slew of its column, so that its first row "
                 "could stand for the whole table. It is listed when the written table of the same pad, arc, table "
                 "and corner moves past that bound by the same measure, over the written slews and loads inside the "
                 "kit's index range. Both figures are given in units of the bound. Kit transitions that copy a "
                 "delay table are left out, as in the kit comparison.",
    "other": "These checks also ran: timing_sense against the function and the three_state string, arcs from a pin "
             "to itself, cells of one cell_footprint with different pins, undeclared input_voltage and "
             "output_voltage names, templates whose index reaches more than ten times as far as every other "
             "template's, max_capacitance of the pad pin falling as the drive strength rises, and tables that "
             f"step along the load by at most {FORCED_STEP:g} of the entry.",
}


def _section(kind, found, corners):
    lines = [f"## {SECTIONS.get(kind) or WRITTEN_SECTIONS[kind]}", ""]
    if kind in NOTES:
        lines += [NOTES[kind], ""]
    rows = [group for group in _grouped(found) if group[0].kind == kind]
    if not rows:
        return lines + ["None found in the three libraries.", ""]
    rows.sort(key=lambda group: -max(finding.size for finding in group))
    everywhere = sum(1 for group in rows if {finding.corner for finding in group} >= set(corners))
    lines += [f"{len(rows)} finding{'s' if len(rows) > 1 else ''}, {everywhere} of them the same in all "
              f"{len(corners)} corners.", ""]
    lines += ["| Cell | Table or attribute | Corners | Numbers | File and line |", "|---|---|---|---|---|"]
    for group in rows[:ROW_CAP]:
        first = group[0]
        corner_names = [corner for corner in corners if corner in {finding.corner for finding in group}]
        lines.append(f"| {_cell(first.cell)} | {_cell(first.subject)} | {', '.join(corner_names)} | "
                     f"{_numbers(group)} | {_where(group)} |")
    if len(rows) > ROW_CAP:
        lines.append("")
        lines.append(f"{len(rows) - ROW_CAP} more rows are left out; the rows above are the largest.")
    return lines + [""]


def _coverage_lines(coverage, corners):
    pads = sorted({pad for by_pad in coverage.values() for pad in by_pad})
    lines = ["Each pad with a flat kit table is listed below with what could be compared at each corner.", "",
             "| Pad | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for pad in pads:
        lines.append(f"| {pad} | " + " | ".join(coverage[corner].get(pad, "none flat") for corner in corners) + " |")
    return lines + [""]


def _capacitance_lines(rows, unwritten, corners):
    lines = ["## Pin capacitance of the written libraries against the kit", "",
             "Each entry is the written `capacitance` of the pin over the kit's, followed by both values in pF "
             "(written / kit). A pin without a `capacitance` attribute reads none, and a pin that the cell lacks "
             "reads no pin.", "",
             "| Pad | Corner | " + " | ".join(CAPACITANCE_PINS) + " |", "|---|---|" + "---|" * len(CAPACITANCE_PINS)]
    order = {corner: number for number, corner in enumerate(corners)}
    for pad, corner, pins in sorted(rows, key=lambda row: (row[0], order[row[1]])):
        lines.append(f"| {pad} | {corner} | " + " | ".join(_ratio_text(pins[pin]) if pin in pins else "no pin"
                                                          for pin in CAPACITANCE_PINS) + " |")
    missing = {}
    for corner in corners:
        for pad in unwritten[corner]:
            missing.setdefault(pad, []).append(corner)
    if missing:
        lines += ["", "These pads of the kit have no written library, so their capacitance was not compared: " +
                  "; ".join(f"{pad} at {', '.join(names)}" for pad, names in sorted(missing.items())) + "."]
    return lines + [""]


def report(found, medians, runs, libraries, lef_shown, command, corners, coverage, capacitances):
    """The findings as Markdown; coverage is {corner: {pad: text}} of the flat tables, and capacitances
    {corner: (rows, pads not written)}."""
    run_list = sorted(set(runs.values()))
    written = sorted({shown(path) for path in runs})
    cells = sorted({cell.name for library in libraries for cell in library.group.all("cell")})
    lines = [
        "# sg13g2_io kit findings", "",
        "These are inconsistencies of the kit's own Liberty files, found by code from the shipped files. "
        f"Every cell of the three corner libraries below was read ({', '.join(cells)}). Delay and transition "
        "tables were checked for copies, index and monotonic steps, and power tables for their row and "
        f"column counts only. Cell areas were compared with the macros of `{lef_shown}`, whose SIZE lines "
        "are the only part of the LEF that was read. The 1p5V, 1p65V and 1p35V variants and the dummy "
        "library were not read. Lines are those of the Liberty text, and values are in the library's "
        f"units ({libraries[0].time_unit} and {libraries[0].load_unit}).", "",
        f"The file is written by `{command}`. The last three sections use the written libraries "
        f"{', '.join(f'`{name}`' for name in written)}, made by {', '.join(f'`{run}`' for run in run_list)} "
        "as their header comments state.", "",
        "| Corner | Kit library |", "|---|---|",
    ]
    lines += [f"| {library.corner} | `{library.shown}` |" for library in libraries]
    lines.append("")
    for kind in SECTIONS:
        lines += _section(kind, found, corners)
    lines += ["## Bias of the kit against the project's runs", "",
              "Each entry is the signed median of (project - kit) / kit over the grid points that the written "
              f"table shares with the kit's, with the count of points ({', '.join(run_list)}).", ""]
    keys = sorted({(pad, arc) for _, pad, arc in medians})
    lines += ["| Pad | Arc class | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for pad, arc in keys:
        cells_text = []
        for corner in corners:
            if (corner, pad, arc) in medians:
                _, signed, count = medians[(corner, pad, arc)]
                cells_text.append(f"{100 * signed:+.1f}% ({count})")
            else:
                cells_text.append("not written")
        lines.append(f"| {pad} | {arc} | " + " | ".join(cells_text) + " |")
    lines += ["", sign_sentence(medians), ""]
    lines += _section("flat_slew", found, corners) + _coverage_lines(coverage, corners)
    lines += _capacitance_lines([row for corner in corners for row in capacitances[corner][0]],
                                {corner: capacitances[corner][1] for corner in corners}, corners)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padmodels findings", description="Find inconsistencies of a kit's "
                                     "Liberty files and its bias against the written libraries.")
    parser.add_argument("--kit", default="sg13g2")
    parser.add_argument("--written", default="build/lib/{corner}/*.lib", help="written libraries, {corner} filled in")
    parser.add_argument("--out", default="reports/kit_findings_sg13g2.md")
    arguments = parser.parse_args(argv)
    command = (f"padmodels findings --kit {arguments.kit} --written '{arguments.written}' --out {arguments.out}")
    try:
        kit = kits.load(arguments.kit)
        lef = kit.path("lef")
        lef_shown = shown(lef)
        sizes = lef_sizes(lef)
        libraries, found = [], []
        for corner in kit.corners:
            path, _ = kit.library(corner)
            print(f"reading {corner}: {shown(path)}", flush=True)
            library = read(path, corner)
            libraries.append(library)
            found += scan(library, sizes, lef_shown) + voltage_levels(library)
        found += corner_copies(libraries)
        print(f"{len(found)} findings in {len(libraries)} libraries; comparing {arguments.written}", flush=True)
        medians, runs = bias(kit, arguments.written)

        # Compare the written libraries' slews and capacitances with the kit's
        written = read_written(kit, arguments.written)
        coverage, capacitances = {}, {}
        for corner in kit.corners:
            path, _ = kit.library(corner)
            flat, coverage[corner] = flat_slews(path, corner, written[corner])
            found += flat
            capacitances[corner] = pin_capacitances(path, corner, written[corner])
            print(f"{corner}: {len(flat)} flat kit tables where the written table moves past the bound, "
                  f"{len(capacitances[corner][0])} written pads with capacitances", flush=True)
        text = report(found, medians, runs, libraries, lef_shown, command, kit.corners, coverage, capacitances)
    except PadModelsError as error:
        print(f"padmodels findings: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"report: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
