# Layout extraction of a kit's pad

import hashlib
import json
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from .. import netlist
from ..errors import KitError
from ..output import write_text
from . import flat

TOOL_SECONDS = 1800
FLOATING_OHMS = 1e9
SOURCES = ("__init__.py", "flat.py", "cut.py", "extract.tcl")
RECORD = "differences.json"
SUMMARY_KEYS = ("swap sizes", "devices", "schematic devices", "netgen devices", "netgen nets", "jumpers joined",
                "ports", "capacitors", "zero capacitors", "nodes", "floating nodes", "swapped")


@dataclass
class Extraction:
    """The prepared extracted netlist of a cell, with what the comparison with the schematic found."""

    cell: str
    netlist: Path
    folder: Path
    key: str
    differences: list
    summary: dict
    cached: bool


def _script(name):
    return Path(str(resources.files("padmodels.extraction").joinpath(name)))


def _digest(paths, texts):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(f"{Path(path).name}\0".encode())
        with open(path, "rb") as stream:
            for block in iter(lambda: stream.read(1 << 20), b""):
                digest.update(block)
        digest.update(b"\0")
    for text in texts:
        digest.update(text.encode() + b"\0")
    return digest.hexdigest()


def _file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def write_record(folder, cell, key, differences, summary):
    """Write the record of a finished extraction, with a digest of every other file in its folder."""
    folder = Path(folder)
    files = {path.name: _file_digest(path) for path in sorted(folder.iterdir())
             if path.is_file() and path.name != RECORD}
    return write_text(folder / RECORD, json.dumps({"cell": cell, "key": key, "differences": differences,
                                                    "summary": summary, "files": files}, indent=1))


def read_record(folder, cell, key):
    """The record of a cache entry; a record that can't be read, or that belongs to another entry, fails."""
    path = Path(folder) / RECORD
    try:
        found = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise KitError(f"the extraction record can't be read ({error}); remove {folder} to extract again",
                       path) from None

    # Check each entry of the record
    if not isinstance(found, dict):
        raise KitError(f"the extraction record holds no object; remove {folder} to extract again", path)
    missing = [name for name, kind in (("cell", str), ("key", str), ("differences", list), ("summary", dict),
                                       ("files", dict)) if not isinstance(found.get(name), kind)]
    if missing:
        raise KitError(f"the extraction record has no valid {', '.join(missing)}; remove {folder} to extract again",
                       path)
    if (found["cell"], found["key"]) != (cell, key):
        raise KitError(f"the extraction record is for {found['cell']} with key {found['key'][:16]}, not {cell} with "
                       f"key {key[:16]}; remove {folder} to extract again", path)
    lacking = [name for name in SUMMARY_KEYS if name not in found["summary"]]
    if lacking:
        raise KitError(f"the extraction record's summary lacks {', '.join(lacking)}; remove {folder} to extract "
                       "again", path)
    if any(Path(name).name != name or not isinstance(digest, str) for name, digest in found["files"].items()):
        raise KitError(f"the extraction record's files are not names with digests; remove {folder} to extract "
                       "again", path)
    return found


def changed_files(folder, record):
    """Names of the recorded files that are missing from folder or whose digest differs."""
    changed = []
    for name, digest in sorted(record["files"].items()):
        path = Path(folder) / name
        if not path.is_file() or _file_digest(path) != digest:
            changed.append(name)
    return changed


def _version(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise KitError(f"{command[0]} is not installed") from None
    lines = [line.strip() for line in (done.stdout + done.stderr).split("\n") if line.strip()]
    if not lines:
        raise KitError(f"{' '.join(command)} printed no version")
    return lines[0]


def _run(command, folder, log, environment=None):
    """Run a tool in folder with its output in log; a crash, a time-out or a missing tool fails."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TOOL_SECONDS,
                              env={**os.environ, **(environment or {})}, errors="replace")
    except FileNotFoundError:
        raise KitError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise KitError(f"{command[0]} ran past {TOOL_SECONDS} s", log) from None
    write_text(log, done.stdout + done.stderr)
    if done.returncode != 0:
        raise KitError(f"{command[0]} exited with {done.returncode}", log)
    return done.stdout + done.stderr


class Extractor:
    """Extracts one cell of a kit's GDS with Magic and compares it with the kit's schematic through netgen."""

    def __init__(self, kit, build):
        self.kit = kit
        self.data = kit.data["extraction"]
        self.build = Path(build) / "extraction"
        self.data_file = Path(str(resources.files("padmodels.kits").joinpath(f"{kit.name}.toml")))

    def inputs(self):
        paths = {key: self.kit.folder / self.data[key] for key in ("gds", "magicrc", "tech", "netgen")}
        paths["schematic"] = self.kit.path("netlist")
        for key, path in paths.items():
            if not path.is_file():
                raise KitError(f"the extraction's {key} file is missing", path)
        return paths

    def key(self, cell):
        paths = self.inputs()
        scripts = [_script(name) for name in SOURCES] + [Path(netlist.__file__)]
        models = netlist._model_files(self.kit.path("models"))
        versions = [_version(["magic", "--version"]), _version(["klayout", "-v"]),
                    _version(["netgen", "-batch", "quit"])]
        settings = json.dumps({"cell": cell, **self.data}, sort_keys=True)
        return _digest([*paths.values(), *scripts, *models], [*versions, settings])

    def run(self, cell, progress=print):
        paths = self.inputs()
        key = self.key(cell)
        folder = self.build / key[:16]
        prepared = folder / f"{cell}.extracted.spice"

        # Take a cache entry whose files match their digests
        if (folder / RECORD).is_file():
            found = read_record(folder, cell, key)
            if prepared.name not in found["files"]:
                raise KitError(f"the extraction record names no {prepared.name}; remove {folder} to extract again",
                               folder / RECORD)
            changed = changed_files(folder, found)
            if not changed:
                progress(f"extraction: {cell} from its cache {folder}")
                return Extraction(cell, prepared, folder, key, found["differences"], found["summary"], True)
            progress(f"extraction: the cache entry {folder} does not match its record ({', '.join(changed[:4])}"
                     f"{' and more' if len(changed) > 4 else ''} changed or missing), so {cell} is extracted again")
        elif folder.exists():
            progress(f"extraction: the cache entry {folder} has no record, so {cell} is extracted again")

        # Start from an empty folder
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        # Take the cell out of the library, flat
        progress(f"extraction: cutting {cell} out of {paths['gds']}")
        gds = folder / f"{cell}.flat.gds"
        _run(["klayout", "-b", "-r", str(_script("cut.py")), "-rd", f"gds={paths['gds']}", "-rd", f"cell={cell}",
              "-rd", f"out={gds}", "-rd", f"text={self.data['text']}"], folder, folder / "cut.log")
        if not gds.is_file():
            raise KitError(f"KLayout wrote no GDS for {cell}", folder / "cut.log")

        # Extract with Magic
        progress(f"extraction: Magic on {gds.name}")
        log = folder / "magic.log"
        text = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(paths["magicrc"]), str(_script("extract.tcl"))],
                    folder, log, {"EXTRACT_GDS": str(gds), "EXTRACT_CELL": cell, "EXTRACT_STYLE": self.data["style"]})
        if "extract: done" not in text:
            raise KitError("Magic stopped before the end of its script", log)
        for name in ("extracted.spice", "lvs.spice", "unique.spice", "feedback.txt"):
            if not (folder / name).is_file():
                raise KitError(f"Magic wrote no {name}", log)

        # Compare with the schematic
        progress("extraction: comparing with the schematic")
        differences, summary = self.compare(cell, folder, paths)

        # Prepare the netlist for simulation
        self.prepare(cell, folder / "extracted.spice", paths["schematic"], prepared, summary)
        write_record(folder, cell, key, differences, summary)
        progress(f"extraction: {cell} written to {prepared}")
        return Extraction(cell, prepared, folder, key, differences, summary, False)

    def compare(self, cell, folder, paths):
        """Differences between layout and schematic, each a fact that the kit data file lists, or a failure."""
        jumpers = set(self.data["jumpers"])
        resistors = jumpers | set(self.data["resistors"])
        layout = flat.flatten(folder / "lvs.spice", cell)
        schematic = flat.flatten(paths["schematic"], cell)
        if set(layout.ports) != set(schematic.ports):
            raise KitError(f"the layout's ports differ from the schematic's: "
                           f"{sorted(set(layout.ports) ^ set(schematic.ports))}", folder / "lvs.spice")

        # Join both netlists' metal jumpers, which netgen would otherwise pair by their unequal widths
        layout_joined, layout_jumpers, layout_loops = flat.short(layout, jumpers, resistors)
        schematic_joined, schematic_jumpers, schematic_loops = flat.short(schematic, jumpers, resistors)
        schematic_joined.ports = list(layout.ports)
        write_text(folder / "layout.lvs.spice", flat.spice(layout_joined, resistors))
        write_text(folder / "schematic.lvs.spice", flat.spice(schematic_joined, resistors))

        # Run netgen on the joined netlists
        text = _run(["netgen", "-batch", "lvs", f"layout.lvs.spice {cell}", f"schematic.lvs.spice {cell}",
                     str(paths["netgen"]), "netgen.out", "-json"], folder, folder / "netgen.log")
        report = folder / "netgen.json"
        if not report.is_file():
            raise KitError("netgen wrote no report", folder / "netgen.log")
        top = json.loads(report.read_text())[-1]
        devices = [dict(side) for side in top["devices"]]
        if "Circuits match uniquely" not in text or top["nets"][0] != top["nets"][1] or devices[0] != devices[1]:
            raise KitError(f"netgen does not match the layout of {cell} with its schematic: "
                           f"{sum(devices[0].values())} devices and {top['nets'][0]} nets against "
                           f"{sum(devices[1].values())} and {top['nets'][1]}", folder / "netgen.out")

        # Collect the differences
        found = property_rows(top, folder / "netgen.json")
        for model in sorted({device.model for device in layout.devices + schematic.devices} - jumpers):
            ours, theirs = _sizes(layout, model), _sizes(schematic, model)
            for size, count in (ours - theirs).items():
                found[("size", model, size, "")] += count
            for size, count in (theirs - ours).items():
                found[("size", model, "", size)] += count
        for side, dropped, loops in (("layout", layout_jumpers, layout_loops),
                                     ("schematic", schematic_jumpers, schematic_loops)):
            for device, dead in dropped:
                if dead:
                    found[("no current", device.model, side, "")] += 1
            for device in loops:
                found[("no current once jumpers join", device.model, side, "")] += 1
        for port, pieces in _split_ports(folder / "unique.spice", cell).items():
            found[("split port", port, f"{pieces} pieces", "")] += 1
        for warning, count in _warnings(folder / "magic.log").items():
            found[("magic warning", warning, "", "")] += count
        for message, count in _feedback(folder / "feedback.txt").items():
            found[("magic feedback", message, "", "")] += count
        ours = Counter((device.model, _size(device)) for device, _ in layout_jumpers)
        theirs = Counter((device.model, _size(device)) for device, _ in schematic_jumpers)
        found[("jumper sizes", "metal and local interconnect", "layout only", "")] = sum((ours - theirs).values())
        found[("jumper sizes", "metal and local interconnect", "schematic only", "")] = sum((theirs - ours).values())
        differences = [[*key, count] for key, count in sorted(found.items()) if count]

        # Hold them to the kit data file's list
        expected = {}
        for fact in self.data["facts"]:
            try:
                expected[(fact["kind"], fact["model"], fact["layout"], fact["schematic"])] = int(fact["count"])
            except (KeyError, TypeError, ValueError):
                raise KitError(f"layout fact {fact} lacks kind, model, layout, schematic or count",
                               self.data_file) from None
            if not fact.get("reason"):
                raise KitError(f"layout fact {fact} gives no reason", self.data_file)
        unexpected = [row for row in differences if expected.get(tuple(row[:4])) != row[4]]
        seen = {tuple(row[:4]) for row in differences}
        absent = [[*key, count] for key, count in expected.items() if key not in seen]
        if unexpected or absent:
            write_text(folder / "differences.found.json", json.dumps(differences, indent=1))
            listed = "; ".join(" ".join(str(part) for part in row) for row in (unexpected + absent)[:8])
            raise KitError(f"the comparison of {cell} with its schematic found differences that the kit data file "
                           f"does not list as layout facts: {listed}; every difference found is in "
                           f"{folder / 'differences.found.json'}", folder / "netgen.out")
        swapped = self.data["swap"]["from"]
        summary = {
            "swap sizes": [list(size) for size in sorted({(device.size("w"), device.size("l"))
                                                          for device in schematic.devices if device.model == swapped})],
            "devices": dict(flat.counts(layout)), "schematic devices": dict(flat.counts(schematic)),
            "netgen devices": sum(devices[0].values()), "netgen nets": top["nets"][0],
            "jumpers joined": [len(layout_jumpers), len(schematic_jumpers)],
            "ports": list(layout.ports),
        }
        return differences, summary

    def prepare(self, cell, source, schematic, out, summary):
        """Write the netlist to simulate: schematic port order, short node names, no zero capacitors, floating
        metal held to ground and the F2 model swap."""
        order = netlist.ports(schematic, cell)
        swap = self.data["swap"]
        bins = netlist.model_bins(self.kit.path("models"), swap["from"])
        target = netlist.model_bins(self.kit.path("models"), swap["to"])
        names, devices, capacitors, counts, subckt = {}, [], [], Counter(), None

        def node(name):
            if name in order or name == "0":
                return name
            return names.setdefault(name, f"n{len(names) + 1}")

        # Read the devices and capacitors
        for line_number, line in netlist.logical_lines(source):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                subckt = words[2:]
                if words[1] != cell or set(subckt) != set(order):
                    raise KitError(f"the extracted .subckt is not {cell} with the schematic's ports", source,
                                   line_number)
            elif keyword in (".ends", ".end"):
                continue
            elif words[0][0] in "Cc":
                # Magic marks a capacitor of floating metal with a trailing $ comment
                words = line.split("$", 1)[0].split()
                if len(words) != 4:
                    raise KitError(f"capacitor {words[0]} is not 'C node node value'", source, line_number)
                try:
                    value = flat.number(words[3])
                except ValueError:
                    raise KitError(f"capacitor {words[0]} has the value {words[3]!r}", source, line_number) from None
                if value == 0:
                    counts["zero"] += 1
                    continue
                capacitors.append((words[1], words[2], words[3]))
            elif words[0][0] in "XxRr":
                nodes, parameters = flat._split(words[1:])
                model = nodes[-1]
                if model == swap["from"]:
                    # Take the schematic's width, because Magic reads the flanged gate of these clamps wider
                    # than drawn (the kit's netgen set-up, section on the MOS ESD transistors)
                    sizes = summary["swap sizes"]
                    if len(sizes) != 1:
                        raise KitError(f"the schematic's {model} instances come in {len(sizes)} sizes, not one",
                                       schematic)
                    parameters = {**parameters, "w": f"{sizes[0][0]:g}", "l": f"{sizes[0][1]:g}"}
                    width, length = (flat.number(parameters[key]) * 1e-6 for key in ("w", "l"))
                    if netlist._covers(bins, width, length):
                        raise KitError(f"the models have a {model} bin at w={parameters['w']} l={parameters['l']}; "
                                       "the netlist needs no swap", self.kit.path("models"))
                    if not netlist._covers(target, width, length):
                        raise KitError(f"the models have no {swap['to']} bin at w={parameters['w']} "
                                       f"l={parameters['l']} either", self.kit.path("models"))
                    model = swap["to"]
                    counts["swapped"] += 1
                devices.append((words[0], nodes[:-1], model, parameters))
            else:
                raise KitError(f"unexpected line in the extracted netlist: {line.strip()[:60]}", source, line_number)
        if subckt is None:
            raise KitError("the extracted netlist has no .subckt", source)
        if counts["swapped"] != swap["count"]:
            raise KitError(f"expected {swap['count']} {swap['from']} instances to swap, found {counts['swapped']}",
                           source)
        if len(devices) != sum(summary["devices"].values()):
            raise KitError(f"the extracted netlist holds {len(devices)} devices, the comparison "
                           f"{sum(summary['devices'].values())}", source)

        # Name the nodes and order the capacitors
        # Magic writes the capacitors in another order on every run, so the nodes of the devices are named
        # first, in Magic's device order, then the nodes of capacitors alone by Magic's own names, and the
        # capacitors are sorted, which makes the prepared netlist the same file for the same layout.
        devices = [(name, [node(item) for item in nodes], model, parameters)
                   for name, nodes, model, parameters in devices]
        for item in sorted({item for first, second, _ in capacitors for item in (first, second)}):
            node(item)
        capacitors = sorted((*sorted((node(first), node(second)), key=_node_order), value)
                            for first, second, value in capacitors)
        capacitors = [(f"C{number}", first, second, value)
                      for number, (first, second, value) in enumerate(capacitors, 1)]

        # Hold the metal that touches no device
        # A node with only capacitors on it leaves the DC matrix singular, and ngspice then falls back to
        # gmin and source stepping. A 1 GOhm resistor to ground, the hold of the pass-through ports, gives it
        # a DC level and, at a few fF, a time constant of microseconds, so it stays a capacitive coupler.
        touched = {item for _, nodes, _, _ in devices for item in nodes} | set(order)
        floating = sorted({item for _, first, second, _ in capacitors for item in (first, second)} - touched - {"0"},
                          key=lambda name: int(name[1:]))
        expected = self.data.get("floating", {}).get("count")
        if expected != len(floating):
            raise KitError(f"the extracted netlist has {len(floating)} nodes that touch only capacitors, and the kit "
                           f"data file lists {expected}", source)

        # Write the netlist
        lines = [f".subckt {cell} {' '.join(order)}"]
        for name, nodes, model, parameters in devices:
            rest = " ".join(f"{key}={value}" for key, value in parameters.items())
            lines.append(f"{name} {' '.join(nodes)} {model} {rest}".rstrip())
        lines += [f"{name} {first} {second} {value}" for name, first, second, value in capacitors]
        lines += [f"Rfloat_{item} {item} 0 {FLOATING_OHMS:g}" for item in floating]
        lines.append(f".ends {cell}")
        summary.update({"capacitors": len(capacitors), "zero capacitors": counts["zero"], "nodes": len(names),
                        "floating nodes": len(floating), "swapped": counts["swapped"]})
        header = "\n".join([
            f"* Extracted netlist of {cell}, prepared for ngspice.",
            "* Made by padmodels.extraction from the kit's GDS, with capacitance only. Ports follow the schematic's",
            "* order and inner nodes are renamed n1, n2 and so on. Capacitors of zero value are left out, and each",
            f"* node that touches only capacitors is held by {FLOATING_OHMS:g} Ohm to ground. Every {swap['from']}",
            f"* instance calls {swap['to']} at the schematic's size, because the models have no bin at that size",
            "* and Magic reads the flanged gate of these clamps wider than the schematic gives.",
            f"* devices {len(devices)}, capacitors {len(capacitors)} ({counts['zero']} of zero value left out), inner "
            f"nodes {len(names)}, floating nodes {len(floating)}, swapped {counts['swapped']}",
        ])
        write_text(out, header + "\n\n" + "\n".join(lines) + "\n")


def property_rows(top, path):
    """Counter of netgen's property errors of a matched circuit, one key per model, property and value pair."""
    found = Counter()
    for pair in top.get("properties", []):
        try:
            (layout_device, layout_values), (_, schematic_values) = pair
            layout_values, schematic_values = dict(layout_values), dict(schematic_values)
        except (TypeError, ValueError):
            raise KitError(f"netgen's property entry {pair!r} is not a pair of devices with values", path) from None
        if set(layout_values) != set(schematic_values):
            raise KitError(f"netgen's property entry for {layout_device} names {sorted(layout_values)} against "
                           f"{sorted(schematic_values)}", path)
        model = str(layout_device).split(":")[0]
        for name in sorted(layout_values):
            try:
                values = float(layout_values[name]), float(schematic_values[name])
            except (TypeError, ValueError):
                raise KitError(f"netgen's property {name} of {layout_device} is not a number", path) from None
            found[("netgen property", model, f"{name}={values[0]:g}", f"{name}={values[1]:g}")] += 1
    return found


def _split_ports(path, cell):
    """{port: pieces} of the ports that the unique-label pass splits into pieces with _uq names."""
    ports = None
    for _, line in netlist.logical_lines(path):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports = words[2:]
            break
    if ports is None:
        raise KitError(f"no .subckt {cell}", path)
    pieces = Counter()
    for port in ports:
        base = port.split("_uq", 1)[0] if "_uq" in port else port
        pieces[base] += 1
    return {port: count for port, count in pieces.items() if count > 1}


def _warnings(log):
    """{kind: count} of the warnings in Magic's log, with numbers and byte positions taken out."""
    found = Counter()
    for line in Path(log).read_text(errors="replace").split("\n"):
        if "warning" not in line.lower() or line.startswith("WARNING: RLIMIT_NOFILE"):
            continue
        found[re.sub(r"byte position \d+", "byte position N", line.strip())] += 1
    return found


def _feedback(path):
    """{message: count} of the feedback that Magic's extraction left, one entry per message text."""
    path = Path(path)
    if not path.is_file():
        raise KitError("Magic wrote no feedback file", path)
    found = Counter()
    for message in re.findall(r'^feedback add "((?:[^"\\]|\\.)*)"', path.read_text(errors="replace"), re.M):
        found[" ".join(message.replace('\\"', '"').split())] += 1
    return found


def _node_order(name):
    return (1, int(name[1:])) if re.fullmatch(r"n\d+", name) else (0, name)


def _size(device):
    width, length = device.size("w"), device.size("l")
    return f"w={width:g} l={length:g}" if width is not None and length is not None else ""


def _sizes(circuit, model):
    return Counter(_size(device) for device in circuit.devices if device.model == model)


def extract(kit, build, cell, progress=print):
    return Extractor(kit, build).run(cell, progress)
