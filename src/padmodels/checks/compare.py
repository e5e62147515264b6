# Kit comparison

import glob
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from .. import kitlib, tables
from ..errors import KitError, PadModelsError

# Delay and slew tables of a timing group, with the class suffix each belongs to
TABLE_KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)


class ComparisonError(PadModelsError):
    """A comparison that cannot be made; it never passes."""


@dataclass
class Table:
    """One delay or slew table in seconds, with its slew index in seconds and load index in farads."""

    cell: str
    related: str
    pin: str
    timing_type: str
    kind: str
    when: str
    slews: list
    loads: list
    values: list
    path: Path
    line: int

    @property
    def key(self):
        return self.cell, self.related, self.pin, self.timing_type, self.kind, self.when

    @property
    def where(self):
        return f"{self.path}:{self.line}: {self.cell} {self.related}->{self.pin} {self.timing_type} {self.kind}"

    @property
    def arc(self):
        when = f" when {self.when}" if self.when else ""
        return f"{self.related}->{self.pin} {self.timing_type}{when}"


@dataclass
class Entry:
    corner: str
    pad: str
    arc_class: str
    table: str
    slew: float
    load: float
    project: float
    kit: float
    arc: str = ""

    @property
    def error(self):
        """Relative error of the project's value against the kit's."""
        return (self.project - self.kit) / self.kit


def when_key(text):
    """A when condition in one spelling, so that reordered conjunctions of pin levels twin."""
    text = "".join(text.split())
    while text.startswith("(") and text.endswith(")") and "(" not in text[1:-1]:
        text = text[1:-1]
    literals = re.split(r"[&*]", text)
    if all(re.fullmatch(r"!?[A-Za-z_][\w\[\]]*'?", literal) for literal in literals):
        return "&".join(sorted("!" + literal[:-1] if literal.endswith("'") else literal for literal in literals))
    return text


def arc_class(timing_type, related, pad_pins, kind):
    """Arc class of a timing group: combinational, enable, disable or receive, then delay or slew."""
    if related in pad_pins:
        base = "receive"
    elif timing_type == "combinational":
        base = "combinational"
    elif timing_type.startswith("three_state_enable"):
        base = "enable"
    elif timing_type.startswith("three_state_disable"):
        base = "disable"
    else:
        raise ComparisonError(f"timing_type {timing_type} from {related} has no arc class")
    return f"{base}_{TABLE_KINDS[kind]}"


def _axis(table, template, axis, path):
    found = table.values(axis) or (template.values(axis) if template else [])
    if not found:
        raise ComparisonError(f"{path}:{table.line}: table {table.kind} has no {axis}")
    return kitlib.numbers(found[0][0], path, table.line)


def read_tables(path, cells=None):
    """Every delay and slew table of the named cells (all cells when None), keyed as Table.key."""
    path = Path(path)
    library = kitlib.parse(path)
    header = kitlib.header(library, path)
    time_scale, load_scale = header.time_scale(), header.capacitance_scale()
    found, names = {}, set()
    for cell in library.all("cell"):
        if cells is not None and cell.name not in cells:
            continue
        names.add(cell.name)
        for pin in cell.all("pin"):
            for timing in pin.all("timing"):
                related = timing.attributes.get("related_pin", "")
                timing_type = timing.attributes.get("timing_type", "combinational")
                when = when_key(timing.attributes.get("when", ""))
                for group in timing.groups:
                    if group.kind not in TABLE_KINDS:
                        continue
                    template = library.first("lu_table_template", group.name)
                    if template is None:
                        raise ComparisonError(f"{path}:{group.line}: template {group.name} is not declared")
                    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
                    first, second = _axis(group, template, "index_1", path), _axis(group, template, "index_2", path)
                    rows = group.values("values")
                    if not rows:
                        raise ComparisonError(f"{path}:{group.line}: table {group.kind} has no values")
                    values = [kitlib.numbers(row, path, group.line) for row in rows[0]]
                    where = f"{path}:{group.line}: {cell.name} {related}->{pin.name} {group.kind}"
                    try:
                        tables.check_shape(first, second, values, where)
                    except tables.TableError as error:
                        raise ComparisonError(str(error)) from None
                    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
                        slews, loads = first, second
                    elif variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
                        slews, loads, values = second, first, [list(column) for column in zip(*values)]
                    else:
                        raise ComparisonError(f"{where}: template {group.name} has variables {variables}, "
                                              "not an input transition and an output load")
                    table = Table(cell.name, related, pin.name, timing_type, group.kind, when,
                                  [slew * time_scale for slew in slews], [load * load_scale for load in loads],
                                  [[value * time_scale for value in row] for row in values], path, group.line)
                    if table.key in found:
                        raise ComparisonError(f"{where}: a second table of the same pins, kind and when")
                    found[table.key] = table
    if cells is not None:
        missing = sorted(set(cells) - names)
        if missing:
            raise ComparisonError(f"{path}: the library has no cell {', '.join(missing)}")
    return found, library


def copied_slews(found):
    """Keys of transition tables that equal the delay table of the same arc and edge entry for entry.

    Such a table is a copy in the kit (the disable transitions of the sg13g2 three-state pads), not a measured
    transition, so it is no reference for the project's transition."""
    copies = []
    for key, table in found.items():
        if TABLE_KINDS[table.kind] != "slew":
            continue
        delay = found.get(key[:4] + (("cell_rise" if table.kind == "rise_transition" else "cell_fall"),) + key[5:])
        if delay is not None and delay.slews == table.slews and delay.loads == table.loads \
                and delay.values == table.values:
            copies.append(key)
    return sorted(copies)


def pad_pins(library, cell_name):
    cell = library.first("cell", cell_name)
    return {pin.name for pin in cell.all("pin") if pin.attributes.get("is_pad") == "true"}


def compare_library(corner, written_path, kit_path):
    """Entries of every written table that has a kit twin, at the written grid points inside the kit's range."""
    written, library = read_tables(written_path)
    cells = sorted({key[0] for key in written} | {cell.name for cell in library.all("cell")})
    if not cells:
        raise ComparisonError(f"{written_path}: the library holds no cell")
    kit, _ = read_tables(kit_path, cells)
    for key in copied_slews(kit):
        print(f"kit comparison: {kit[key].where} equals the delay table of its arc entry for entry, so it has no twin",
              flush=True)
        del kit[key]
    entries = []
    for cell in cells:
        pads = pad_pins(library, cell)
        count = 0
        for key, table in sorted(written.items()):
            if key[0] != cell or key not in kit:
                continue
            twin = kit[key]
            kind = arc_class(table.timing_type, table.related, pads, table.kind)
            for row, slew in enumerate(table.slews):
                for column, load in enumerate(table.loads):
                    if not (tables.inside(twin.slews, slew) and tables.inside(twin.loads, load)):
                        continue
                    expected = tables.interpolate(twin.slews, twin.loads, twin.values, slew, load, twin.where)
                    if not expected > 0:
                        raise ComparisonError(f"{twin.where}: kit value {expected:.4g} s at slew {slew:.4g} s, "
                                              f"load {load:.4g} F is not positive")
                    entries.append(Entry(corner, cell, kind, table.kind, slew, load, table.values[row][column],
                                         expected, table.arc))
                    count += 1
        if count == 0:
            raise ComparisonError(f"{written_path}: no table of {cell} has a twin in {kit_path} "
                                  "at a grid point inside its index range")
    return entries


def compare_corner(kit, corner, pattern):
    """Entries of every written library that the pattern finds, against the kit's library of the corner."""
    kit_path, _ = kit.library(corner)
    if not Path(kit_path).is_file():
        raise KitError("kit Liberty file not found", kit_path)
    paths = sorted(glob.glob(str(pattern)))
    if not paths:
        raise ComparisonError(f"no written library matches {pattern}")
    entries = []
    for path in paths:
        entries += compare_library(corner, path, kit_path)
    return entries


def medians(entries):
    """{(corner, pad, arc class): (median of |error|, signed median of error, count)}."""
    groups = {}
    for entry in entries:
        groups.setdefault((entry.corner, entry.pad, entry.arc_class), []).append(entry.error)
    return {key: (statistics.median(abs(error) for error in errors), statistics.median(errors), len(errors))
            for key, errors in sorted(groups.items())}


def table_medians(entries):
    """{(corner, pad, arc, table): (median of |error|, signed median of error, count)}, rise and fall apart."""
    groups = {}
    for entry in entries:
        groups.setdefault((entry.corner, entry.pad, entry.arc, entry.table), []).append(entry.error)
    order = list(TABLE_KINDS)
    return {key: (statistics.median(abs(error) for error in errors), statistics.median(errors), len(errors))
            for key, errors in sorted(groups.items(), key=lambda item: (item[0][:3], order.index(item[0][3])))}


def worst(found):
    """The (key, median) pair with the largest median of |error|."""
    if not found:
        raise ComparisonError("no median to take the worst of")
    key = max(found, key=lambda name: found[name][0])
    return key, found[key][0]


def figure_lines(found):
    """name = value lines for the sign-off bench: per pad and class, then the worst."""
    lines = []
    for (corner, pad, kind), (median, bias, count) in found.items():
        label = f"{pad}_{kind}_{corner}"
        lines += [f"compared_{label} = {count}", f"bias_pct_{label} = {100 * bias:.3f}",
                  f"median_pct_{label} = {100 * median:.3f}", f"median_pct = {100 * median:.3f}"]
    (corner, pad, kind), value = worst(found)
    lines += [f"worst median: {pad} {kind} at {corner}", f"worst_median_pct = {100 * value:.3f}"]
    return lines


def table_lines(found):
    """Per-table medians as plain text, with no '=' so that the sign-off bench takes none of them as a figure."""
    return [f"per table at {corner}: {pad} {arc} {table}, {count} entries, median of abs error {100 * median:.2f}%, "
            f"signed median {100 * bias:+.2f}%"
            for (corner, pad, arc, table), (median, bias, count) in found.items()]


def slug(run):
    return "-".join(run.split())


def write_report(entries, folder, run, command):
    """CSV of every entry, a histogram per arc class and corner, and a short table of the medians."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"kit_errors.{slug(run)}"
    written = []

    # Write every compared entry
    csv = folder / f"{stem}.csv"
    rows = [f"# Written by {command} ({run}). Units: seconds and farads; error is (project - kit) / kit.",
            "corner,pad,arc_class,arc,table,slew_s,load_f,project_s,kit_s,error"]
    rows += [f"{entry.corner},{entry.pad},{entry.arc_class},{entry.arc},{entry.table},{entry.slew:.6g},"
             f"{entry.load:.6g},{entry.project:.6g},{entry.kit:.6g},{entry.error:.6g}" for entry in entries]
    csv.write_text("\n".join(rows) + "\n")
    written.append(csv)

    # Draw one histogram per arc class and corner
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    groups = {}
    for entry in entries:
        groups.setdefault((entry.corner, entry.arc_class), {}).setdefault(entry.pad, []).append(100 * entry.error)
    for (corner, kind), by_pad in sorted(groups.items()):
        figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=80)
        axes.hist(list(by_pad.values()), bins=20, label=list(by_pad), stacked=True)
        axes.set_xlabel("(project - kit) / kit, %")
        axes.set_ylabel("table entries")
        axes.set_title(f"{kind} at {corner}, {run}", fontsize=9)
        axes.legend(fontsize=7)
        figure.text(0.01, 0.01, f"padmodels compare, {run}", fontsize=6)
        figure.tight_layout()
        path = folder / f"{stem}.{corner}.{kind}.png"
        figure.savefig(path, metadata={"Software": f"padmodels compare ({run})"})
        pyplot.close(figure)
        written.append(path)

    # Tabulate the medians
    found = medians(entries)
    (corner, pad, kind), value = worst(found)
    lines = ["# Kit comparison", "",
             f"Written by `{command}` ({run}). Each entry is the relative error of a written table "
             "against the kit's table of the same pins, kind and `when`, interpolated at the written grid "
             "point. The entries and histograms are in the files named below. A kit transition table that "
             "equals the delay table of its arc entry for entry is a copy, not a measured transition, and has "
             "no twin. The kit's disable transitions of the three-state pads are such copies, so the written "
             "disable transitions are compared with nothing, and the command prints each copy. The medians "
             "per pad, arc class and corner below are the figures that the sign-off bench gates.", "",
             "| Corner | Pad | Arc class | Entries | Median of abs error | Signed median |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {key[0]} | {key[1]} | {key[2]} | {count} | {100 * median:.2f}% | {100 * bias:+.2f}% |"
              for key, (median, bias, count) in found.items()]
    lines += ["", f"The worst median is {100 * value:.2f}% ({pad}, {kind}, at {corner}).", "",
              "Files: " + ", ".join(f"`{path.name}`" for path in written) + ".", "",
              "## Medians per table", "",
              "These medians split each arc class into its tables, so the rise and fall of an arc stand apart. "
              "They are reported and printed, but not gated. When one table of a class is close to the kit and "
              "the other is not, the class median falls between the two and can sit far below the worse "
              "table's median.", "",
              "| Corner | Pad | Arc | Table | Entries | Median of abs error | Signed median |",
              "|---|---|---|---|---|---|---|"]
    lines += [f"| {corner} | {pad} | {arc} | {table} | {count} | {100 * median:.2f}% | {100 * bias:+.2f}% |"
              for (corner, pad, arc, table), (median, bias, count) in table_medians(entries).items()]
    summary = folder / "kit_comparison.md"
    summary.write_text("\n".join(lines) + "\n")
    return [summary, *written]
