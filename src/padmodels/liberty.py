# Liberty writer

from .characterise import index_lines
from .output import write_text

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _value(number):
    return f"{number:.6g}"


def _index(values):
    return ", ".join(_value(value) for value in values)


def _quote(text):
    return f'"{text}"'


def template_name(arc):
    return f"padmodels_{len(arc.index_1)}x{len(arc.index_2)}_{arc.related}_{arc.pin}_{arc.kind}"


def write(result, path, run, comments=()):
    """One library with one pad cell at one corner."""
    pad, corner, header = result.pad, result.corner, result.corner.header
    name = f"{pad.name}_{corner.name}"
    lines = ["/*", f" {pad.name} at {corner.name}, characterised by padmodels with ngspice ({run}).",
             f" Header facts from the kit library {header.name}; every table and capacitance is simulated.",
             *[f" {line}" for comment in comments for line in comment.split("\n")],
             *[f" {line[0].upper()}{line[1:]}." for arc in result.arcs for line in index_lines(arc)],
             "*/", f"library ({name}) {{",
             "  delay_model : table_lookup;", "  technology (cmos);"]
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
    for kind, groups in (("input_voltage", header.input_voltage), ("output_voltage", header.output_voltage)):
        for group, attributes in groups.items():
            lines += [f"  {kind} ({group}) {{", *[f"    {key} : {value};" for key, value in attributes.items()], "  }"]
    templates = {}
    for arc in result.arcs:
        indices = (tuple(arc.index_1), tuple(arc.index_2))
        if templates.setdefault(template_name(arc), indices) != indices:
            raise ValueError(f"template {template_name(arc)} is declared with two different indices")
    for name, (index_1, index_2) in templates.items():
        lines += [f"  lu_table_template ({name}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_quote(_index(index_1))});",
                  f"    index_2 ({_quote(_index(index_2))});", "  }"]
    lines += _cell(result)
    lines.append("}")
    return write_text(path, "\n".join(lines) + "\n")


def _cell(result):
    pad = result.pad
    lines = [f"  cell ({pad.name}) {{", "    pad_cell : true;", f"    area : {_value(pad.area)};",
             "    dont_touch : true;", "    dont_use : true;"]
    for pg, facts in pad.supplies.items():
        lines += [f"    pg_pin ({pg}) {{", f"      voltage_name : {facts['voltage_name']};",
                  f"      pg_type : {facts['pg_type']};", "    }"]
    for port in pad.ports:
        role = pad.roles[port]
        if role == "supply":
            continue
        power, ground = pad.levels[port]
        direction = result.directions.get(port) or ("output" if role in ("pad", "receive") else "input")
        lines += [f"    pin ({port}) {{", f"      direction : {direction};", f"      related_power_pin : {power};",
                  f"      related_ground_pin : {ground};"]
        if role == "pad":
            lines.append("      is_pad : true;")
        if port in pad.voltages:
            kind, group = pad.voltages[port]
            lines.append(f"      {kind} : {group};")
        if port in result.capacitance:
            for key, value in result.capacitance[port].items():
                lines.append(f"      {key} : {_value(value)};")
        if port in result.function:
            lines.append(f"      function : {_quote(result.function[port])};")
        if port in result.three_state:
            lines.append(f"      three_state : {_quote(result.three_state[port])};")
        for arc in result.arcs:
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
