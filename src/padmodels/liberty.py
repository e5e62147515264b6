# Liberty writer

from . import refine
from .arcs import ArcError, arc_label, left_out_tables, left_out_whole
from .characterise import index_lines
from .errors import PadModelsError
from .output import write_text
from .tables import check_shape

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# High, low, maximum and minimum level of each kind of voltage group
LEVELS = {"input_voltage": ("vih", "vil", "vimax", "vimin"), "output_voltage": ("voh", "vol", "vomax", "vomin")}


class LibertyError(PadModelsError):
    """A library whose facts don't fit together, so it is not written."""


def _value(number):
    return f"{number:.6g}"


def _index(values):
    return ", ".join(_value(value) for value in values)


def _quote(text):
    return f'"{text}"'


def template_name(arc):
    return f"padmodels_{len(arc.index_1)}x{len(arc.index_2)}_{arc.related}_{arc.pin}_{arc.kind}"


def recipe_comments(recipe, corner_name):
    """Header comment of a kit's recipe at one corner: the common text, then the corner's own."""
    if not recipe:
        return []
    common, corners = recipe.get("liberty_comment", ""), recipe.get("corner_comment", {})
    if not isinstance(corners, dict) or not isinstance(corners.get(corner_name), str):
        raise LibertyError(f"the kit's [recipe] has no corner_comment text for corner {corner_name}")
    if not isinstance(common, str):
        raise LibertyError("the kit's [recipe] liberty_comment is not a text")
    return [text for text in (common, corners[corner_name]) if text]


def voltage_groups(result):
    """{kind: {group: {attribute: volts}}} of the groups that the written pins name, at the corner's levels.

    A group takes the supply of the pins that name it, so a group that pins of two supplies name fails. A kit
    group that no written pin names is left out, because the cell can't tell its supply."""
    pad, corner, header = result.pad, result.corner, result.corner.header
    supplies = {}
    for port in _signal_ports(pad):
        power, ground = pad.levels[port]
        rails = (pad.supplies[power]["voltage_name"], pad.supplies[ground]["voltage_name"])
        for kind, group in pad.voltages.get(port, {}).items():
            declared = getattr(header, kind)
            if group not in declared:
                raise LibertyError(f"pin {port} of {pad.name} names {kind} {group}, which the header of "
                                   f"{header.name} does not declare")
            named = supplies.setdefault((kind, group), (rails, port))
            if named[0] != rails:
                raise LibertyError(f"{kind} {group} is named by pin {named[1]} on {named[0][0]}/{named[0][1]} "
                                   f"and by pin {port} on {rails[0]}/{rails[1]}, so it has no single level")

    groups = {}
    for kind, (high, low, highest, lowest) in LEVELS.items():
        groups[kind] = {}
        for group in getattr(header, kind):
            if (kind, group) not in supplies:
                continue
            (power, ground), _ = supplies[(kind, group)]
            _check_rail_to_rail(kind, group, getattr(header, kind)[group], header.name)
            top, bottom = corner.supply(power), corner.supply(ground)
            groups[kind][group] = {high: top, low: bottom, highest: top, lowest: bottom}
    return groups


def _check_rail_to_rail(kind, group, attributes, library):
    """Fail on a kit group whose high or low level lies inside its rails, such as an input threshold.

    Such a group says more than the supply levels, so it is not rewritten from the voltage_map."""
    high, low, highest, lowest = LEVELS[kind]
    try:
        levels = {key: float(attributes[key]) for key in (high, low, highest, lowest)}
    except (KeyError, ValueError):
        raise LibertyError(f"{kind} {group} of {library} does not give {high}, {low}, {highest} and {lowest} "
                           "as numbers") from None
    if levels[high] != levels[highest] or levels[low] != levels[lowest]:
        raise LibertyError(f"{kind} {group} of {library} has {high} {levels[high]:g} and {low} {levels[low]:g} "
                           f"inside its rails {levels[lowest]:g} to {levels[highest]:g}; the writer rewrites "
                           "rail levels only")


def written_arcs(arcs):
    """The arcs that the library writes, in their order: every arc but those left out whole.

    An arc left out whole (arcs.left_out_whole: refinement left out both of its edges) gets no timing group,
    because a timing group without a table is no arc (OpenSTA warns "no table models found in timing group"). The
    header still names its tables as left out, and signoff/pending keeps their unmet rows. Every other arc must
    account for each table: held, or left out with its edge by a record, never both, and the two tables of an
    edge together."""
    written = []
    for arc in arcs:
        label = f"arc {arc_label(arc)}"
        try:
            dropped, whole = left_out_tables(arc), left_out_whole(arc)
        except ArcError as error:
            raise LibertyError(f"arc {error}") from None
        if whole:
            continue
        held = list(arc.tables)
        unknown = [name for name in held if name not in TABLES]
        if unknown:
            raise LibertyError(f"{label} holds {', '.join(unknown)}, which is none of the tables {', '.join(TABLES)}")
        both = [name for name in held if name in dropped]
        if both:
            raise LibertyError(f"{label} holds {', '.join(both)}, which its left-out records leave out")
        if not held:
            raise LibertyError(f"{label} holds no table and no left-out record says why")
        for edge, pair in refine.EDGE_TABLES.items():
            here = [name for name in pair if name in held]
            if len(here) == 1:
                raise LibertyError(f"{label} holds {here[0]} without the other table of its {edge} edge")
            if not here and arc.kind in refine.KINDS and pair[0] not in dropped:
                raise LibertyError(f"{label} holds neither {' nor '.join(pair)}, and no left-out record leaves "
                                   f"its {edge} edge out")
        written.append(arc)
    return written


def limits(arcs):
    """({pin: max_capacitance}, {pin: max_transition}), the largest load and slew that each pin's tables hold.

    An arc left out whole holds no table, so it gives no limit; a pin whose every arc is left out has none."""
    capacitance, transition = {}, {}
    for arc in arcs:
        label = f"arc {arc.related} to {arc.pin} {arc.kind}"
        for name, index in (("index_1", arc.index_1), ("index_2", arc.index_2)):
            if not index:
                raise LibertyError(f"{label} has an empty {name}, so its pins have no limit")
    for arc in written_arcs(arcs):
        label = f"arc {arc.related} to {arc.pin} {arc.kind}"
        for table, rows in arc.tables.items():
            check_shape(arc.index_1, arc.index_2, rows, f"{label} {table}")
        load, slew = max(arc.index_2), max(arc.index_1)
        capacitance[arc.pin] = max(capacitance.get(arc.pin, load), load)
        transition[arc.related] = max(transition.get(arc.related, slew), slew)
    return capacitance, transition


def _signal_ports(pad):
    return [port for port in pad.ports if pad.roles[port] != "supply"]


def write(result, path, run, comments=()):
    """One library with one pad cell at one corner."""
    pad, corner, header = result.pad, result.corner, result.corner.header
    groups = voltage_groups(result)
    capacitance, transition = limits(result.arcs)
    arcs = written_arcs(result.arcs)
    kept = {id(arc) for arc in arcs}
    name = f"{pad.name}_{corner.name}"
    lines = ["/*", f" {pad.name} at {corner.name}, characterised by padmodels with ngspice ({run}).",
             f" Header facts from the kit library {header.name}; every table and capacitance is simulated.",
             " Voltage levels follow voltage_map, and max_capacitance and max_transition are the largest load and",
             " slew of each pin's own tables.",
             *[f" {line}" for comment in comments for line in comment.split("\n")]]
    for arc in result.arcs:
        lines += [f" {line[0].upper()}{line[1:]}." for line in index_lines(arc)]
        if id(arc) not in kept:
            lines.append(f" Arc {arc_label(arc)} is left out whole, since both of its edges are left out: this "
                         "library has no timing group for it and takes no max_capacitance or max_transition from it.")
    lines += ["*/", f"library ({name}) {{", "  delay_model : table_lookup;", "  technology (cmos);"]
    for key, value in header.units.items():
        lines.append(f"  {key} : {_quote(value)};")
    value, unit = header.capacitive_load_unit
    lines.append(f"  capacitive_load_unit ({value}, {unit});")
    for key, value in header.thresholds.items():
        lines.append(f"  {key} : {_value(value)};")
    lines.append(f"  slew_derate_from_library : {_value(header.slew_derate)};")
    for key, value in header.nominal.items():
        lines.append(f"  {key} : {_value(value)};")
    for voltage, volts in header.voltage_map.items():
        lines.append(f"  voltage_map ({voltage}, {_value(volts)});")
    condition, facts = header.operating_conditions
    lines += [f"  operating_conditions ({condition}) {{", *[f"    {key} : {_value(value)};" for key, value in facts.items()],
              "  }", f"  default_operating_conditions : {condition};"]
    for kind, named in groups.items():
        for group, levels in named.items():
            lines += [f"  {kind} ({group}) {{", *[f"    {key} : {_value(volts)};" for key, volts in levels.items()],
                      "  }"]
    templates = {}
    for arc in arcs:
        indices = (tuple(arc.index_1), tuple(arc.index_2))
        if templates.setdefault(template_name(arc), indices) != indices:
            raise ValueError(f"template {template_name(arc)} is declared with two different indices")
    for name, (index_1, index_2) in templates.items():
        lines += [f"  lu_table_template ({name}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_quote(_index(index_1))});",
                  f"    index_2 ({_quote(_index(index_2))});", "  }"]
    lines += _cell(result, arcs, capacitance, transition)
    lines.append("}")
    return write_text(path, "\n".join(lines) + "\n")


def _cell(result, arcs, capacitance, transition):
    """The cell group; a pin whose every arc is left out whole keeps its pin group, with no timing group."""
    pad = result.pad
    lines = [f"  cell ({pad.name}) {{", "    pad_cell : true;", f"    area : {_value(pad.area)};",
             "    dont_touch : true;", "    dont_use : true;"]
    for pg, facts in pad.supplies.items():
        lines += [f"    pg_pin ({pg}) {{", f"      voltage_name : {facts['voltage_name']};",
                  f"      pg_type : {facts['pg_type']};", "    }"]
    for port in _signal_ports(pad):
        role = pad.roles[port]
        power, ground = pad.levels[port]
        direction = result.directions.get(port) or ("output" if role in ("pad", "receive") else "input")
        lines += [f"    pin ({port}) {{", f"      direction : {direction};", f"      related_power_pin : {power};",
                  f"      related_ground_pin : {ground};"]
        if role == "pad":
            lines.append("      is_pad : true;")
        for kind, group in pad.voltages.get(port, {}).items():
            lines.append(f"      {kind} : {group};")
        if port in result.capacitance:
            for key, value in result.capacitance[port].items():
                lines.append(f"      {key} : {_value(value)};")
        if port in capacitance:
            lines.append(f"      max_capacitance : {_value(capacitance[port])};")
        if port in transition:
            lines.append(f"      max_transition : {_value(transition[port])};")
        if port in result.function:
            lines.append(f"      function : {_quote(result.function[port])};")
        if port in result.three_state:
            lines.append(f"      three_state : {_quote(result.three_state[port])};")
        for arc in arcs:
            if arc.pin == port:
                lines += _timing(arc)
        lines.append("    }")
    lines.append("  }")
    return lines


def _timing(arc):
    lines = ["      timing () {", f"        related_pin : {_quote(arc.related)};",
             f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
    if arc.when:
        lines += [f"        when : {_quote(arc.when)};", f"        sdf_cond : {_quote(arc.sdf_cond)};"]
    for name in [name for name in TABLES if name in arc.tables]:
        rows = arc.tables[name]
        lines += [f"        {name} ({template_name(arc)}) {{", "          values ( \\"]
        lines += [f"            {_quote(_index(row))}{', ' if number < len(rows) - 1 else ' '}\\"
                  for number, row in enumerate(rows)]
        lines += ["          );", "        }"]
    lines.append("      }")
    return lines
