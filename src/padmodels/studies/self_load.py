# Pad tables indexed by total load

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kitlib, output, tables
from ..errors import KitError, PadModelsError
from .convergence import markdown_table

PADS = ("sg13g2_IOPadTriOut4mA", "sg13g2_IOPadInOut30mA")
CORNERS = ("typ", "slow", "fast")
CONVENTIONS = ("external", "total")
PAD_PIN = "pad"
BASE_CONFIG = "signoff/sg13g2_io.toml"
TIMED_KINDS = ("delay", "slew")
STATUSES = ("pass", "fail")
REQUIRED_ARC = "c2p-pad"

# Picofarads per capacitive_load_unit
LOAD_UNITS = {"ff": 1e-3, "pf": 1.0}

INDEX_2 = re.compile(r'(index_2\s*\(\s*")([^"]*)("\s*\)\s*;?)')
MAX_CAPACITANCE = re.compile(r"(max_capacitance\s*:\s*)([^;\s]+)")
CLOAD = re.compile(r"^\s*alter\s+cload_(\w+)\s*=\s*(\S+)\s*$")


class SelfLoadError(PadModelsError):
    """A library, a signoff run or its report that the self-load study can't use."""


@dataclass
class Item:
    name: str
    pad: str
    corner: str
    kind: str
    arc: str
    entry: str
    passed: bool
    table_ps: float
    ngspice_ps: float

    @property
    def ratio(self):
        return tables.bound_ratio(self.table_ps * 1e-12, self.ngspice_ps * 1e-12)


# Library rewrite

def _parse(text, cell):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{cell}.lib"
        path.write_text(text)
        try:
            return kitlib.parse(path)
        except KitError as error:
            message = str(error).removeprefix(f"{error.path}:{error.line}: ").removeprefix(f"{error.path}: ")
            raise SelfLoadError(f"library of {cell}, line {error.line}: {message}") from None


def _number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise SelfLoadError(f"line {line}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SelfLoadError(f"line {line}: {what} is {text!r}, not a finite number")
    return value


def _index(args, what, line):
    try:
        return kitlib.numbers(args[0], None, line)
    except KitError as error:
        raise SelfLoadError(f"line {line}: {what}: {error}") from None


def _picofarads(library):
    loads = library.values("capacitive_load_unit")
    if not loads or len(loads[0]) != 2:
        raise SelfLoadError(f"line {library.line}: the library has no capacitive_load_unit (value, unit)")
    value, unit = loads[0]
    if unit.lower() not in LOAD_UNITS:
        raise SelfLoadError(f"line {value.line}: capacitive_load_unit {unit!r} is neither pf nor ff")
    return _number(value, "the capacitive_load_unit value", value.line) * LOAD_UNITS[unit.lower()]


def _templates(pin):
    """Template names of every timing table of a pin, each with the line of its first use."""
    found = {}
    for timing in pin.all("timing"):
        for table in timing.groups:
            if table.kind not in kitlib.TABLE_KINDS["timing"]:
                continue
            if table.values("index_2"):
                raise SelfLoadError(f"line {table.line}: {table.kind} of pin {pin.name} carries its own index_2, "
                                    "which only its template may hold here")
            found.setdefault(table.name, table.line)
    return found


def _shifted_line(line, values):
    matches = INDEX_2.findall(line)
    if len(matches) != 1:
        raise SelfLoadError(f"index_2 line {line.strip()!r} is not one index_2 (\"...\") on its own line")
    listed = ", ".join(f"{value:.10g}" for value in values)
    return INDEX_2.sub(lambda match: f"{match[1]}{listed}{match[3]}", line)


def _header_line(text, line):
    start = len(text) - len(text.lstrip())
    if not text.startswith("/*", start):
        return f"/*\n{line}\n*/\n{text}"
    end = text.index("*/", start)
    line_start = text.rfind("\n", 0, end) + 1
    if text[line_start:end].strip():
        return f"{text[:end]}\n{line}\n{text[end:]}"
    return f"{text[:line_start]}{line}\n{text[line_start:]}"


def total_load_library(text, cell, pin_name=PAD_PIN):
    """(new text, shift in pF) of a library whose pad tables are indexed by total load.

    Every lu_table_template that a timing table of the pin names has its index_2 raised by the pin's own
    capacitance, and the pin's max_capacitance becomes the largest raised index. Tables are left as they are."""
    library = _parse(text, cell)
    picofarads = _picofarads(library)
    group = library.first("cell", cell)
    if group is None:
        raise SelfLoadError(f"the library has no cell {cell}")
    pin = group.first("pin", pin_name)
    if pin is None:
        raise SelfLoadError(f"line {group.line}: cell {cell} has no pin {pin_name}")
    if "capacitance" not in pin.attributes:
        raise SelfLoadError(f"line {pin.line}: pin {pin_name} of {cell} has no capacitance")
    capacitance = _number(pin.attributes["capacitance"], f"the capacitance of pin {pin_name}",
                          pin.lines["capacitance"])
    if capacitance <= 0:
        raise SelfLoadError(f"line {pin.lines['capacitance']}: the capacitance of pin {pin_name} is "
                            f"{capacitance:g}, not positive")

    # Find the templates of the pad pin's tables
    used = _templates(pin)
    if not used:
        raise SelfLoadError(f"line {pin.line}: pin {pin_name} of {cell} has no timing table")

    # Refuse a template that another pin also reads, because its index can't move for one pin alone
    for other_cell in library.all("cell"):
        for other in other_cell.all("pin"):
            if other is pin:
                continue
            shared = sorted(set(used) & set(_templates(other)))
            if shared:
                raise SelfLoadError(f"template {shared[0]} serves pin {pin_name} and pin {other.name} of "
                                    f"{other_cell.name}, so it can't be shifted for {pin_name} alone")

    # Shift index_2 of each template
    lines = text.split("\n")
    shifted = {}
    for name, first_use in used.items():
        template = library.first("lu_table_template", name)
        if template is None:
            raise SelfLoadError(f"line {first_use}: template {name} of pin {pin_name} is not declared")
        variable = template.attributes.get("variable_2")
        if variable != kitlib.LOAD_VARIABLE:
            raise SelfLoadError(f"line {template.line}: variable_2 of template {name} is {variable!r}, "
                                f"not {kitlib.LOAD_VARIABLE}")
        found = template.values("index_2")
        if len(found) != 1 or len(found[0]) != 1:
            raise SelfLoadError(f"line {template.line}: template {name} has no single index_2")
        line = found[0][0].line
        values = [value + capacitance for value in _index(found[0], f"template {name}", line)]
        lines[line - 1] = _shifted_line(lines[line - 1], values)
        shifted[name] = values
    largest = max(value for values in shifted.values() for value in values)

    # Raise max_capacitance, or add it below the capacitance
    if "max_capacitance" in pin.attributes:
        number = pin.lines["max_capacitance"]
        if len(MAX_CAPACITANCE.findall(lines[number - 1])) != 1:
            raise SelfLoadError(f"line {number}: max_capacitance of pin {pin_name} is not on a line of its own")
        lines[number - 1] = MAX_CAPACITANCE.sub(lambda match: f"{match[1]}{largest:.10g}", lines[number - 1])
    else:
        number = pin.lines["capacitance"]
        indent = lines[number - 1][:len(lines[number - 1]) - len(lines[number - 1].lstrip())]
        lines[number - 1] += f"\n{indent}max_capacitance : {largest:.10g};"

    shift_pf = capacitance * picofarads
    note = (f" Tables of pin {pin_name} are indexed by total load, the pad's own capacitance of {shift_pf:.6g} pF "
            "included.")
    new_text = _header_line("\n".join(lines), note)

    # Read the result back, so an edit that missed its line fails here
    check = _parse(new_text, cell)
    for name, values in shifted.items():
        template = check.first("lu_table_template", name)
        if _index(template.values("index_2")[0], f"template {name}", template.line) != \
                [float(f"{value:.10g}") for value in values]:
            raise SelfLoadError(f"template {name} does not hold its shifted index after the rewrite")
    return new_text, shift_pf


def pad_index(text, cell, pin_name=PAD_PIN):
    """(every index_2 value of the pin's templates, the pin's max_capacitance), both in pF."""
    library = _parse(text, cell)
    picofarads = _picofarads(library)
    group = library.first("cell", cell)
    pin = group.first("pin", pin_name) if group else None
    if pin is None or "max_capacitance" not in pin.attributes:
        raise SelfLoadError(f"the library has no pin {pin_name} with a max_capacitance in cell {cell}")
    values = set()
    for name in _templates(pin):
        template = library.first("lu_table_template", name)
        found = template.values("index_2") if template else []
        if not found:
            raise SelfLoadError(f"template {name} of pin {pin_name} has no index_2")
        values.update(value * picofarads for value in _index(found[0], f"template {name}", template.line))
    largest = _number(pin.attributes["max_capacitance"], "max_capacitance", pin.lines["max_capacitance"])
    return sorted(values), largest * picofarads


def on_index(loads, index):
    """Whether every load is an index value or the midpoint of two neighbouring ones."""
    points = list(index) + [(lower + upper) / 2 for lower, upper in zip(index, index[1:])]
    return all(any(math.isclose(load, point, rel_tol=1e-6, abs_tol=1e-9) for point in points) for load in loads)


# Signoff report

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SelfLoadError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _report(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise SelfLoadError(f"{path}: can't be read ({error.strerror or error})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SelfLoadError(f"{path}: is not JSON ({error})") from None


def read_items(path):
    """Delay and slew items of the arcs check of a signoff report.json."""
    path = Path(path)
    data = _report(path)
    arcs = data.get("checks", {}).get("arcs") if isinstance(data, dict) else None
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise SelfLoadError(f"{path}: holds no arcs check with a list of items")

    found = []
    for number, item in enumerate(arcs["items"]):
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise SelfLoadError(f"{path}: arcs item {number} has no name")
        parts = name.split("/")
        if len(parts) < 3:
            raise SelfLoadError(f"{path}: arcs item {name!r} is not CELL/CORNER/KIND/...")
        if parts[2] not in TIMED_KINDS:
            continue
        if len(parts) not in (5, 6) or (len(parts) == 6 and parts[5] != "between"):
            raise SelfLoadError(f"{path}: arcs item {name!r} is not CELL/CORNER/KIND/ARC/EDGE[/between]")
        status = item.get("status")
        if status not in STATUSES:
            raise SelfLoadError(f"{path}: arcs item {name} has status {status!r}, not pass or fail")
        if "table_ps" not in item:
            raise SelfLoadError(f"{path}: arcs item {name} has no table_ps")
        if "ngspice_ps" not in item:
            raise SelfLoadError(f"{path}: arcs item {name} has no ngspice_ps")
        table = _finite(item["table_ps"], f"{path}: table_ps of {name}")

        # Take the slowest side state, which the table must equal
        simulated = item["ngspice_ps"]
        simulated = simulated if isinstance(simulated, list) else [simulated]
        if not simulated:
            raise SelfLoadError(f"{path}: ngspice_ps of {name} is empty")
        slowest = max(_finite(value, f"{path}: ngspice_ps of {name}") for value in simulated)

        entry = " ".join([parts[2], parts[4]] + (["between points"] if len(parts) == 6 else ["at a grid point"]))
        found.append(Item(name, parts[0], parts[1], parts[2], parts[3], entry, status == "pass", table, slowest))
    if not found:
        raise SelfLoadError(f"{path}: the arcs check holds no delay or slew item")
    return found


def check_report(path, convention, libraries, started):
    """Items of a fresh report.json of one convention's run; a stale or foreign report fails."""
    path = Path(path)
    if not path.is_file():
        raise SelfLoadError(f"{path}: signoff wrote no report")
    if path.stat().st_mtime < started:
        raise SelfLoadError(f"{path}: is older than this run of signoff")
    items = read_items(path)
    data = _report(path)
    if data.get("name") != convention:
        raise SelfLoadError(f"{path}: is the report of {data.get('name')!r}, not {convention}")
    inputs = data.get("inputs") or {}
    missing = [str(library) for library in libraries if str(library) not in inputs]
    if missing:
        raise SelfLoadError(f"{path}: signoff read none of {', '.join(missing)}")
    status = data.get("checks", {}).get("arcs", {}).get("status")
    if status not in STATUSES:
        raise SelfLoadError(f"{path}: the arcs check has status {status!r}, not pass or fail")
    notes = data["checks"]["arcs"].get("notes", [])
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise SelfLoadError(f"{path}: the notes of the arcs check are not a list of lines")
    return items, notes


# Study

def write_libraries(build, progress=print):
    """Write both copies of each pad and corner; {(pad, corner): (capacitance in pF, largest index)}."""
    build = Path(build)
    shifts = {}
    for corner in CORNERS:
        for pad in PADS:
            source = build / "lib" / corner / f"{pad}.lib"
            if not source.is_file():
                raise SelfLoadError(f"{source}: not found; characterise {pad} at {corner} first")
            text = source.read_text()
            total, shift = total_load_library(text, pad)
            largest = pad_index(total, pad)[1]
            output.write_text(build / "self_load" / "external" / corner / f"{pad}.lib", text)
            output.write_text(build / "self_load" / "total" / corner / f"{pad}.lib", total)
            shifts[(pad, corner)] = (shift, largest)
            progress(f"self load: {pad} at {corner}, pad capacitance {shift:.6g} pF, max_capacitance {largest:g}")
    return shifts


def library_paths(build, convention, corner):
    return [Path(build) / "self_load" / convention / corner / f"{pad}.lib" for pad in PADS]


def config_text(build, convention, base):
    """Signoff configuration of one convention's copies, with the include, netlist and options of base."""
    try:
        data = tomllib.loads(Path(base).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SelfLoadError(f"{base}: can't be read ({error})") from None
    try:
        include, netlist, options = data["include"], data["library"]["netlist"], data["spice"]["options"]
    except KeyError as error:
        raise SelfLoadError(f"{base}: has no {error.args[0]}") from None

    def quoted(values):
        return "[" + ", ".join(json.dumps(str(value)) for value in values) + "]"

    lines = [f"# Pad tables indexed by {convention} load, from python -m padmodels.studies.self_load",
             f"include = {json.dumps(include)}", ""]
    for corner in CORNERS:
        lines += ["[[corner]]", f"name = {json.dumps(corner)}",
                  f"lib = {quoted(library_paths(build, convention, corner))}", ""]
    lines += ["[library]", f"cells = {quoted(PADS)}", f"netlist = {json.dumps(netlist)}", "",
              "[spice]", f"options = {json.dumps(options)}"]
    return "\n".join(lines) + "\n"


def run_signoff(build, convention, progress=print):
    """Run the arcs check on one convention's copies; (items, notes, log path)."""
    config = Path(build) / "self_load" / f"{convention}.toml"
    log = Path(build) / "self_load" / f"{convention}.signoff.log"
    command = ["signoff", "run", str(config), "--only", "arcs"]
    progress(f"self load: {' '.join(command)}")
    started = time.time()
    try:
        finished = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SelfLoadError(f"signoff could not be started: {error.strerror or error}") from None
    output.write_text(log, finished.stdout)
    for line in finished.stdout.splitlines():
        progress(f"  {line}")

    # Exit 1 is a verdict of FAIL, which a shifted index may earn; any other code means no verdict
    if finished.returncode not in (0, 1):
        raise SelfLoadError(f"signoff exited with {finished.returncode} on {config}; see {log}")
    libraries = [path for corner in CORNERS for path in library_paths(build, convention, corner)]
    items, notes = check_report(Path(build) / "signoff" / convention / "report.json", convention, libraries, started)
    return items, notes, log


def placed_loads(build, convention, pad, corner, pin=PAD_PIN):
    """(distinct capacitances in pF that signoff's decks place on a pin of one pad and corner, and the deck
    and line that place the smallest)."""
    folder = Path(build) / "signoff" / convention / "models" / pad / corner
    loads = {}
    for deck in sorted(folder.glob("*.sp")):
        for number, line in enumerate(deck.read_text().splitlines(), 1):
            match = CLOAD.match(line)
            if match and match[1] == pin:
                load = round(_number(match[2], f"cload_{pin} in {deck}", number) * 1e12, 9)
                loads.setdefault(load, (deck, line.strip()))
    if not loads:
        raise SelfLoadError(f"{folder}: no deck places a cload_{pin}")
    return sorted(loads), loads[min(loads)]


def arc_rows(results, pads=PADS, corners=CORNERS):
    """Rows per pad, corner and arc: (key, {convention: (worst item, all passed)})."""
    names = {convention: {item.name for item in items} for convention, items in results.items()}
    if names["external"] != names["total"]:
        differing = sorted(names["external"] ^ names["total"])
        raise SelfLoadError(f"items in one report only: {', '.join(differing[:4])}")
    for pad in pads:
        for corner in corners:
            for kind in TIMED_KINDS:
                if not any(name.startswith(f"{pad}/{corner}/{kind}/{REQUIRED_ARC}/") for name in names["external"]):
                    raise SelfLoadError(f"no {kind} item of {pad} {REQUIRED_ARC} at {corner} in the reports")

    rows = {}
    for convention, items in results.items():
        for item in items:
            rows.setdefault((item.pad, item.corner, item.arc), {}).setdefault(convention, []).append(item)
    order = sorted(rows, key=lambda key: (pads.index(key[0]) if key[0] in pads else len(pads),
                                          corners.index(key[1]) if key[1] in corners else len(corners), key))
    return [(key, {convention: (max(found, key=lambda item: item.ratio), all(item.passed for item in found))
                   for convention, found in rows[key].items()}) for key in order]


def _verdict(passed):
    return "pass" if passed else "FAIL"


def report_text(run, command, shifts, results, notes, placed):
    rows = arc_rows(results)
    passed = {convention: all(item.passed for item in results[convention]) for convention in CONVENTIONS}
    disagree = [item.name for items in results.values() for item in items if (item.ratio <= 1) != item.passed]
    worst = {convention: max(results[convention], key=lambda item: item.ratio) for convention in CONVENTIONS}
    as_index = {convention: on_index(placed[convention]["loads"], placed[convention]["index"])
                for convention in CONVENTIONS}
    deck, line = placed["total"]["example"]

    if passed["external"] and not passed["total"]:
        finding = ("Signoff reads the tables indexed by external load correctly, and fails the same tables indexed "
                   "by total load.")
        if all(as_index.values()):
            finding += (" Its decks place the index value itself on the pad as an external capacitor, beside the "
                        "pad's own capacitance in the netlist, so a total-load index is simulated with the pad's own "
                        "capacitance counted twice.")
    elif passed["total"] and not passed["external"]:
        finding = ("Signoff reads the tables indexed by total load correctly, and fails the same tables indexed by "
                   "external load.")
    elif passed["total"] and passed["external"]:
        finding = ("Signoff passed both conventions, so its arcs check does not tell them apart at the points that "
                   "it simulates. The worst errors below show which convention it reads more closely.")
    else:
        finding = "Signoff failed both conventions, so neither is read correctly by its arcs check."

    text = [
        "# Pad tables indexed by total load",
        "",
        f"Generated by `{command}` in the run \"{run}\". Do not edit.",
        "",
        "The written libraries index every pad table (c2p to pad, and c2p_en to pad three_state_enable and "
        "three_state_disable) by the external load on the pad. OpenSTA adds the pad pin's own capacitance to the "
        "net load, so it reads those tables at too high a load. This study gives signoff's arcs check each library "
        "of TriOut4mA and InOut30mA twice, once as written (external) and once with index_2 of every pad template "
        "raised by the pad pin's capacitance and max_capacitance raised with it (total). The table values are the "
        "same in both copies.",
        "",
        finding,
        "",
        *markdown_table(("Pad", "Corner", "Pad capacitance (pF)", "max_capacitance, total (pF)"),
                        [(pad, corner, f"{shift:.6g}", f"{largest:.10g}")
                         for (pad, corner), (shift, largest) in shifts.items()]),
        "",
        "## Errors per arc",
        "",
        f"The error of an item is |table - ngspice| over the arc bound ({tables.BOUND_SHARE:.0%} of ngspice or "
        f"{tables.BOUND_FLOOR * 1e12:g} ps, whichever is larger), where ngspice is the slowest side state that "
        "signoff simulated. Each row gives the worst delay or slew item of the arc and whether signoff passed every "
        "item of it. An arc that signoff did not simulate has no row, and its notes below name it.",
        "",
        *markdown_table(("Pad", "Corner", "Arc", "External: worst error", "External: signoff",
                         "Total: worst error", "Total: signoff", "Total: worst item"),
                        [(pad, corner, arc,
                          f"{found['external'][0].ratio:.3f}", _verdict(found["external"][1]),
                          f"{found['total'][0].ratio:.3f}", _verdict(found["total"][1]),
                          found["total"][0].entry)
                         for (pad, corner, arc), found in rows]),
        "",
        *markdown_table(("Convention", "Items", "Failed", "Worst error", "Worst item", "Arcs check"),
                        [(convention, len(results[convention]),
                          sum(not item.passed for item in results[convention]),
                          f"{worst[convention].ratio:.3f}", worst[convention].name,
                          _verdict(passed[convention])) for convention in CONVENTIONS]),
        "",
    ]
    if disagree:
        text += [f"Note that {len(disagree)} items pass or fail in signoff against this bound the other way, "
                 f"for example {disagree[0]}.", ""]

    text += [
        "## Load placed by signoff",
        "",
        "Signoff's decks put a capacitor cload_pad from the pad to ground and set it with `alter cload_pad = C` "
        "before each run. The capacitances that it placed on TriOut4mA at typ are listed below. A load on the "
        "index is an index value of the copy or the midpoint between two of them. Such a load is placed as "
        "external load, and the pad's own capacitance comes from the netlist on top of it. For example, "
        f"`{deck}` holds `{line}` for the index value {placed['total']['index'][0]:.10g} pF of the total copy.",
        "",
        *markdown_table(("Convention", "index_2 of the copy (pF)", "Loads placed on pad (pF)", "On the index"),
                        [(convention, ", ".join(f"{value:.10g}" for value in placed[convention]["index"]),
                          ", ".join(f"{value:.10g}" for value in placed[convention]["loads"]),
                          "yes" if as_index[convention] else "no") for convention in CONVENTIONS]),
        "",
        "## Notes of the runs",
        "",
        *markdown_table(("Convention", "Note, as printed"),
                        [(convention, note) for convention in CONVENTIONS for note in notes[convention]]),
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m padmodels.studies.self_load",
                                     description="run signoff's arcs check on the pad libraries indexed by external "
                                                 "and by total load")
    parser.add_argument("--build", default="build")
    parser.add_argument("--report", default="reports/self_load.md")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    run = os.environ.get("PADMODELS_RUN") or f"self load {datetime.date.today().isoformat()}"

    def progress(line):
        print(line, flush=True)

    try:
        # Write the copies and the configurations
        shifts = write_libraries(build, progress)
        for convention in CONVENTIONS:
            output.write_text(build / "self_load" / f"{convention}.toml", config_text(build, convention, BASE_CONFIG))

        # Run the arcs check on each
        results, notes, placed = {}, {}, {}
        for convention in CONVENTIONS:
            results[convention], notes[convention], _ = run_signoff(build, convention, progress)
            copy = build / "self_load" / convention / "typ" / f"{PADS[0]}.lib"
            loads, example = placed_loads(build, convention, PADS[0], "typ")
            placed[convention] = dict(loads=loads, example=example, index=pad_index(copy.read_text(), PADS[0])[0])

        text = report_text(run, "python -m padmodels.studies.self_load", shifts, results, notes, placed)
        output.write_text(arguments.report, text)
    except PadModelsError as error:
        print(f"self load: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"report: {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
