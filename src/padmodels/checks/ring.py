# Pad ring: Yosys mapping, OpenSTA runs and SDF

import os
import re
import subprocess
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from ..errors import PadModelsError

DESIGN = "pad_ring"
# A Yosys or OpenSTA run that takes longer than this has hung; the ring maps and times in seconds
TOOL_SECONDS = 600


class RingError(PadModelsError):
    """A mapping, STA run or report of the pad ring that can't be used; it never passes."""


def script(name):
    return Path(str(resources.files("padmodels.checks").joinpath(name)))


def _run(command, folder, environment, what):
    try:
        done = subprocess.run(command, cwd=folder, env={**os.environ, **environment, "TMPDIR": "/tmp"},
                              capture_output=True, text=True, timeout=TOOL_SECONDS, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RingError(f"{command[0]} is not installed, so {what} can't run") from None
    except subprocess.TimeoutExpired:
        raise RingError(f"{what} did not finish in {TOOL_SECONDS} s") from None
    text = done.stdout + done.stderr
    (Path(folder) / f"{what.replace(' ', '_')}.txt").write_text(text)
    if done.returncode != 0:
        tail = "\n  ".join(text.strip().split("\n")[-8:])
        raise RingError(f"{what} exited with {done.returncode}:\n  {tail}")
    return text


# Mapping

@dataclass
class Mapped:
    netlist: Path
    warnings: list


def map_ring(design_folder, pad_libraries, cell_library, folder):
    """Map the ring with its own Yosys script; any Yosys error raises, and the warnings are returned."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = {"PAD_RING_PADS": " ".join(str(Path(path).resolve()) for path in pad_libraries),
                   "PAD_RING_CELLS": str(Path(cell_library).resolve()), "PAD_RING_OUT": str(folder.resolve())}
    text = _run(["yosys", "-c", str(Path(design_folder).resolve() / "map.tcl")], folder, environment,
                "yosys mapping")
    if re.search(r"^ERROR", text, re.M):
        raise RingError(f"yosys reported an error in {folder / 'yosys_mapping.txt'}")
    warnings = list(dict.fromkeys(line.strip() for line in text.split("\n") if re.search(r"\bWarning\b", line)
                                  and not line.lstrip().startswith("Warnings:")))
    netlist = folder / f"{DESIGN}.v"
    if not netlist.is_file():
        raise RingError(f"yosys wrote no {netlist}")
    return Mapped(netlist, warnings)


# Mapped netlist

@dataclass
class Netlist:
    design: str
    ports: dict
    instances: dict

    def nets(self):
        """{net: [(instance, pin)]}."""
        found = {}
        for name, (_, pins) in self.instances.items():
            for pin, net in pins.items():
                found.setdefault(net, []).append((name, pin))
        return found

    def pin_net(self, pin):
        instance, _, name = pin.partition("/")
        if instance not in self.instances or name not in self.instances[instance][1]:
            raise RingError(f"the mapped netlist has no pin {pin}")
        return self.instances[instance][1][name]


_NAME = r"[A-Za-z_][\w$]*|\\\S+"
_CONNECTION = rf"\.(\w+)\(\s*({_NAME}|1'h[01])\s*\)"


def read_netlist(path):
    """Ports and instances of a flat netlist as Yosys's write_verilog -noattr writes it; anything else fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RingError(f"{path}: mapped netlist can't be read: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise RingError(f"{path}: {len(modules)} modules, where one flat module was expected")
    design, _, body = modules[0]
    ports, instances = {}, {}
    for statement in [part.strip() for part in body.split(";") if part.strip()]:
        words = statement.split()
        if words[0] in ("input", "output", "inout"):
            if len(words) != 2 or not re.fullmatch(_NAME, words[1]):
                raise RingError(f"{path}: port declaration {statement!r} is not one scalar port")
            ports[words[1]] = words[0]
        elif words[0] == "wire":
            if len(words) != 2:
                raise RingError(f"{path}: wire declaration {statement!r} is not one scalar wire")
        else:
            match = re.fullmatch(rf"({_NAME})\s+({_NAME})\s*\((.*)\)", statement, flags=re.S)
            if not match:
                raise RingError(f"{path}: can't read {statement[:80]!r}")
            # Take only a list of named connections, so that positional or stray text never drops a pin
            if not re.fullmatch(rf"\s*{_CONNECTION}(?:\s*,\s*{_CONNECTION})*\s*", match[3], flags=re.S):
                raise RingError(f"{path}: instance {match[2]} has a connection that is not one named net")
            connections = re.findall(_CONNECTION, match[3])
            pins = dict(connections)
            if len(pins) != len(connections):
                raise RingError(f"{path}: instance {match[2]} connects a pin twice")
            instances[match[2]] = (match[1], pins)
    if not ports or not instances:
        raise RingError(f"{path}: the module has no ports or no instances")
    return Netlist(design, ports, instances)


# OpenSTA

def tcl_list(values):
    return "{" + " ".join("{" + str(value) + "}" for value in values) + "}"


def run_sta(tcl, settings, folder, what):
    """Text that an OpenSTA script printed; a warning, an error or a script that stops early raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings_path = folder / f"{what.replace(' ', '_')}.settings.tcl"
    settings_path.write_text("".join(f"set {name} {value}\n" for name, value in settings.items()))
    text = _run(["sta", "-no_init", "-no_splash", "-exit", str(script(tcl))], folder,
                {"RING_SETTINGS": str(settings_path.resolve())}, what)
    bad = [line for line in text.split("\n") if re.match(r"\s*(Warning|Error)\b", line)]
    if bad:
        raise RingError(f"{what} printed {len(bad)} warnings or errors, the first: {bad[0].strip()}")
    if not re.search(r"^@@done\s*$", text, re.M):
        raise RingError(f"{what} stopped before its end")
    return text


@dataclass
class Stage:
    pin: str
    cell: str
    edge: str
    delay: float
    time: float
    slew: float = None


@dataclass
class StaPath:
    stages: list = field(default_factory=list)

    @property
    def arrival(self):
        return self.stages[-1].time


_STAGE = re.compile(r"^((?:\s+-?\d+\.\d+)+)\s+([\^v])\s+(\S+)\s+\((.+)\)\s*$")


def parse_path(text, where):
    """Stages of one report_checks path in full format with the slew and cap fields."""
    if "Startpoint:" not in text or "data arrival time" not in text:
        raise RingError(f"{where}: the report holds no path")
    path = StaPath()
    arrival = None
    for line in text.split("\n"):
        if "data arrival time" in line:
            numbers = line.split()
            try:
                arrival = float(numbers[0])
            except (ValueError, IndexError):
                raise RingError(f"{where}: can't read the arrival line {line.strip()!r}") from None
            break
        if "external delay" in line or not line.strip() or line.lstrip().startswith(("-", "Cap", "Startpoint",
                                                                                         "Endpoint", "Path ")):
            continue
        if line.rstrip().endswith("(net)"):
            continue
        match = _STAGE.match(line)
        if not match:
            raise RingError(f"{where}: can't read the report line {line.strip()!r}")
        numbers = [float(value) for value in match[1].split()]
        if len(numbers) < 2:
            raise RingError(f"{where}: the report line {line.strip()!r} lacks its delay and time")
        path.stages.append(Stage(match[3], match[4], "rise" if match[2] == "^" else "fall", numbers[-2], numbers[-1],
                                 numbers[-3] if len(numbers) >= 3 else None))
    if arrival is None or not path.stages:
        raise RingError(f"{where}: the report has no stage or no arrival time")
    if abs(arrival - path.arrival) > 1e-5 * max(1.0, abs(arrival)):
        raise RingError(f"{where}: the arrival time {arrival} differs from the last stage's {path.arrival}")
    return path


def sections(text, marker):
    """{key words: text} of the parts that a script printed between '@@MARKER words' and '@@end MARKER'."""
    found = {}
    for match in re.finditer(rf"^@@{marker} (.+?)\s*$(.*?)^@@end {marker}\s*$", text, flags=re.M | re.S):
        key = tuple(match[1].split())
        if key in found:
            raise RingError(f"the STA report holds {marker} {' '.join(key)} twice")
        found[key] = match[2]
    return found


_DCALC_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) (0Z|Z1|1Z|Z0|\^|v)\s*$")


def parse_dcalc(text, where):
    """{transition: delay} of a report_dcalc between one enable and one pad pin (0Z, Z1, 1Z and Z0)."""
    delays, current = {}, None
    for line in text.split("\n"):
        match = _DCALC_ARC.match(line.strip())
        if match:
            current = match[4]
            continue
        match = re.match(r"^Delay = (-?\d+\.\d+)\s*$", line.strip())
        if match and current:
            if current in delays:
                raise RingError(f"{where}: transition {current} is reported twice")
            delays[current] = float(match[1])
            current = None
    missing = [name for name in ("0Z", "Z1", "1Z", "Z0") if name not in delays]
    if missing:
        raise RingError(f"{where}: report_dcalc gives no delay for {', '.join(missing)}")
    return delays


# SDF

def _triple(value):
    return f"({value:.6f}::{value:.6f})"


def three_state_sdf(text, disable):
    """SDF with every three-state IOPATH in the six-value form (01 10 0Z Z1 1Z Z0).

    OpenSTA's write_sdf gives such an IOPATH its enable delays only, and read_sdf then leaves the arc
    unannotated without a message. disable is {(instance, enable pin, pad pin): {transition: delay}}."""
    done = set()

    def cell(match):
        block = match[0]
        instance = re.search(r"\(INSTANCE\s+(\S+?)\)", block)
        if not instance:
            return block
        for (name, enable, pad), delays in disable.items():
            if name != instance[1]:
                continue
            pattern = re.compile(rf"\(IOPATH {re.escape(enable)} {re.escape(pad)} \(([-\d.]+)::([-\d.]+)\) "
                                 rf"\(([-\d.]+)::([-\d.]+)\)\)")
            found = pattern.search(block)
            if not found:
                raise RingError(f"the SDF gives instance {name} no two-value IOPATH {enable} {pad}")
            # Check the min and the max of each written delay, because the six-value form keeps one value
            for transition, value in (("Z1", found[1]), ("Z1", found[2]), ("Z0", found[3]), ("Z0", found[4])):
                value = float(value)
                if abs(value - delays[transition]) > 2e-6 + 1e-5 * abs(value):
                    raise RingError(f"the SDF's {enable} to {pad} delay {value} of {name} is not report_dcalc's "
                                    f"{transition} delay {delays[transition]}")
            six = " ".join(["()", "()", *[_triple(delays[name]) for name in ("0Z", "Z1", "1Z", "Z0")]])
            block = block[:found.start()] + f"(IOPATH {enable} {pad} {six})" + block[found.end():]
            done.add((name, enable, pad))
        return block

    text = re.sub(r"^ \(CELL\n.*?^ \)\n", cell, text, flags=re.S | re.M)
    missing = set(disable) - done
    if missing:
        raise RingError(f"the SDF has no CELL of {', '.join(sorted(name for name, _, _ in missing))}")
    return text


def parse_annotation(text, where):
    """(arcs, annotated, unannotated lines) of report_annotated_delay -report_unannotated."""
    match = re.search(r"^-+\n\s+(\d+)\s+(\d+)\s+(\d+)\s*$", text, flags=re.M)
    if not match:
        raise RingError(f"{where}: report_annotated_delay printed no total line")
    total, annotated, missing = (int(value) for value in match.groups())
    if annotated + missing != total:
        raise RingError(f"{where}: the annotation counts {annotated} and {missing} do not add up to {total}")
    listed = [line.strip() for line in text.split("Unannotated Arcs", 1)[1].split("\n") if line.strip()] \
        if "Unannotated Arcs" in text else []
    if len(listed) != missing:
        raise RingError(f"{where}: {missing} arcs are not annotated, but {len(listed)} are listed")
    return total, annotated, listed
