# Timed paths of the pad ring

import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import benches, kits, netlist as netlists
from ..options import workers
from ..errors import PadModelsError, SimulationError
from ..spice import Deck, Point, Runner
from . import board, ring
from .direct import environment, worker_count

DESIGN_FOLDER = Path("designs/pad_ring")
# Bound of a gated path against ngspice, as the specification gives it
BOUND_PCT = 10.0
# Settle of the end pin before each edge and at the end, as a share of its swing
SETTLED = 0.01
SHORTEST_WINDOW = 10e-9
EDGE_START = 1e-9


class PathError(PadModelsError):
    """A timed path that can't be run or judged; it never passes."""


# Path descriptions

@dataclass(frozen=True)
class PathSpec:
    name: str
    start: str
    end: str
    held: dict
    gated: bool
    through: tuple = ()
    enable: str = None
    edges: tuple = ("rise", "fall")


def read_paths(path):
    """(input transition in library units, [PathSpec]) of a path description file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"{path}: path description can't be read: {error}") from None
    transition = data.get("input_transition")
    if isinstance(transition, bool) or not isinstance(transition, (int, float)) or not transition > 0:
        raise PathError(f"{path}: input_transition must be a positive number, not {transition!r}")
    found = []
    for number, raw in enumerate(data.get("path", []), 1):
        where = f"{path}, path {number}"
        unknown = set(raw) - {"name", "from", "to", "through", "held", "gated", "enable", "edges"}
        missing = {"name", "from", "to", "held", "gated"} - set(raw)
        if unknown or missing:
            raise PathError(f"{where}: unknown keys {sorted(unknown)} or missing keys {sorted(missing)}")
        words = [raw[key] for key in ("name", "from", "to")]
        if any(not isinstance(word, str) or not re.fullmatch(r"\w+", word) for word in words):
            raise PathError(f"{where}: name, from and to must be words, not {words}")
        through = raw.get("through", [])
        if not isinstance(through, list) or any(not isinstance(pin, str) or not re.fullmatch(r"\S+", pin)
                                                for pin in through):
            raise PathError(f"{where}: through must be a list of pins, not {through!r}")
        edges = tuple(raw.get("edges", ("rise", "fall")))
        if not edges or any(edge not in ("rise", "fall") for edge in edges) or len(set(edges)) != len(edges):
            raise PathError(f"{where}: edges must be rise, fall or both, not {list(edges)}")
        if raw.get("enable") not in (None, "rise", "fall"):
            raise PathError(f"{where}: enable must be rise or fall, not {raw['enable']!r}")
        held = raw["held"]
        if not isinstance(held, dict) or any(type(level) is not int or level not in (0, 1) for level in held.values()):
            raise PathError(f"{where}: held must give each input 0 or 1")
        if not isinstance(raw["gated"], bool):
            raise PathError(f"{where}: gated must be true or false")
        found.append(PathSpec(raw["name"], raw["from"], raw["to"], dict(held), raw["gated"],
                              tuple(raw.get("through", ())), raw.get("enable"), edges))
    if not found:
        raise PathError(f"{path}: no [[path]] is given")
    if len({spec.name for spec in found}) != len(found):
        raise PathError(f"{path}: a path name is given twice")
    return float(transition), found


# Figures

@dataclass
class Result:
    """One path, board case and output edge at one corner; times in seconds."""

    path: str
    case: str
    edge: str
    gated: bool
    sta: float
    spice: float
    arnoldi: float = None
    stages: list = field(default_factory=list)
    total: float = None
    time_scale: float = 1e-9

    @property
    def error_pct(self):
        return percent(self.sta, self.spice)


def percent(sta, spice):
    if not (math.isfinite(sta) and math.isfinite(spice)) or spice <= 0:
        raise PathError(f"a path delay of {spice!r} s from ngspice or {sta!r} s from STA can't be judged")
    return 100 * (sta - spice) / spice


def worst(results, edge):
    """The gated result of an output edge with the largest |error|; the first of equal ones."""
    found = None
    for result in results:
        if result.gated and result.edge == edge:
            if found is None or abs(result.error_pct) > abs(found.error_pct):
                found = result
    if found is None:
        raise PathError(f"no gated path has a {edge} edge, so the {edge} figure can't be given")
    return found


def figure(value):
    """A percentage rounded away from zero in its fourth decimal, so no figure is printed inside a bound that it
    misses."""
    return f"{math.copysign(math.ceil(abs(value) * 1e4) / 1e4, value):.4f}"


# Ring deck

def subcircuits(path, depth=0):
    """{subcircuit: ports} of a netlist and of the files that it includes."""
    path = Path(path)
    if depth > 8:
        raise PathError(f"{path}: includes nest deeper than 8 files")
    found = netlists.subcircuit_ports(path)
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            found.update(subcircuits(path.parent / words[1].strip("'\""), depth + 1))
    return found


def node_name(net):
    name = re.sub(r"\W", "_", net.lstrip("\\"))
    return name if re.match(r"[A-Za-z_]", name) else f"n_{name}"


class RingDeck:
    """SPICE of the mapped ring with one board case, and the node and swing of every pin."""

    def __init__(self, kit, corner, mapped, case, pad_netlist, cells_netlist):
        self.kit, self.corner, self.mapped, self.case = kit, corner, mapped, case
        self.pad_netlist, self.cells_netlist = Path(pad_netlist), Path(cells_netlist)
        self.subcircuits = {**subcircuits(self.cells_netlist), **subcircuits(self.pad_netlist)}
        self.cell_supplies = kit.data["cells"]["supplies"]
        self.pads = {}
        self.nets = mapped.nets()
        self.io_nets = {net for net, pins in self.nets.items() if any(pin == "pad" for _, pin in pins)}
        self.io_nets |= set(mapped.ports)
        nodes = {}
        for net in self.nets:
            nodes.setdefault(node_name(net), set()).add(net)
        clashes = [sorted(names) for names in nodes.values() if len(names) > 1]
        if clashes:
            raise PathError(f"nets {clashes[0]} take one ngspice node name")

    def pad(self, cell):
        if cell not in self.pads:
            self.pads[cell] = self.kit.pad(cell)
        return self.pads[cell]

    def boarded(self, port):
        return self.mapped.ports.get(port) in ("output", "inout")

    def node(self, pin):
        """ngspice node of a port or an instance pin."""
        if "/" not in pin:
            if pin not in self.mapped.ports:
                raise PathError(f"the ring has no port {pin}")
            return node_name(pin)
        net = self.mapped.pin_net(pin)
        if net in self.mapped.ports and self.boarded(net):
            return self.case.nodes(node_name(net))[0]
        return node_name(net)

    def swing(self, pin):
        net = pin if "/" not in pin else self.mapped.pin_net(pin)
        supplies = self._supplies()
        low, high = ("iovss", "iovdd") if net in self.io_nets else ("vss", "vdd")
        return supplies[low], supplies[high]

    def _supplies(self):
        """{voltage name: volts} of every supply of the ring's pads and cells."""
        found = {}
        for name, (cell, _) in self.mapped.instances.items():
            if cell in self.kit.data["pads"]["signal"]:
                for facts in self.pad(cell).supplies.values():
                    found[facts["voltage_name"]] = self.corner.supply(facts["voltage_name"])
        for voltage in self.cell_supplies.values():
            found[voltage] = self.corner.supply(voltage)
        for name in ("vss", "vdd", "iovss", "iovdd"):
            if name not in found:
                raise PathError(f"the ring has no {name} supply at {self.corner.name}")
        return found

    def instances(self):
        lines = []
        for name, (cell, pins) in sorted(self.mapped.instances.items()):
            if cell not in self.subcircuits:
                raise PathError(f"instance {name} is a {cell}, which neither netlist defines")
            nodes = []
            pad = self.pad(cell) if cell in self.kit.data["pads"]["signal"] else None
            for port in self.subcircuits[cell]:
                if pad and pad.roles.get(port) == "supply":
                    nodes.append(pad.supplies[port]["voltage_name"])
                elif not pad and port in self.cell_supplies:
                    nodes.append(self.cell_supplies[port])
                elif port in pins:
                    if re.fullmatch(r"1'h[01]", pins[port]):
                        raise PathError(f"pin {name}/{port} is tied to a constant, which the ring deck can't hold")
                    nodes.append(self.node(f"{name}/{port}"))
                else:
                    raise PathError(f"pin {name}/{port} of the {cell} netlist is not connected in the mapped ring")
            extra = set(pins) - set(self.subcircuits[cell])
            if extra:
                raise PathError(f"instance {name} connects {sorted(extra)}, which the {cell} netlist lacks")
            lines.append(f"X{name} {' '.join(nodes)} {cell}")
        return lines

    def text(self, title, header, inputs, hold):
        supplies = "\n".join(f"V{name} {name} 0 {benches.number(volts)}" for name, volts in sorted(self._supplies().items()))
        boards = [line for port, direction in self.mapped.ports.items() if direction in ("output", "inout")
                  for line in board.spice(node_name(port), self.case)]
        return benches.template("ring.sp").substitute(
            title=title, header=header, ring_options=self.kit.data["cells"]["ring_options"], netlist=self.pad_netlist, cells=self.cells_netlist, supplies=supplies,
            inputs="\n".join(inputs), ring="\n".join(self.instances()), board="\n".join(boards), hold=hold)


# Timed paths at one corner

class RingPaths:
    def __init__(self, kit, corner, folder, runner, pad_libraries, cell_library, header, pad_netlist, options="",
                 design_folder=DESIGN_FOLDER, progress=print):
        self.kit, self.corner, self.folder, self.runner = kit, corner, Path(folder), runner
        self.pad_libraries, self.cell_library = [Path(path) for path in pad_libraries], Path(cell_library)
        self.header, self.pad_netlist, self.options = header, Path(pad_netlist), options
        self.design_folder, self.progress = Path(design_folder), progress
        self.cases = board.read_cases(self.design_folder / "board.toml")
        self.transition, self.paths = read_paths(self.design_folder / "paths.toml")
        self.thresholds = benches.Thresholds.from_header(corner.header)
        self.time_scale = corner.header.time_scale()

    def map(self):
        mapped = ring.map_ring(self.design_folder, self.pad_libraries, self.cell_library, self.folder / "map")
        for line in mapped.warnings:
            self.progress(f"paths: yosys at {self.corner.name}: {line}")
        self.netlist = ring.read_netlist(mapped.netlist)
        self.mapped = mapped
        for spec in self.paths:
            for port in [spec.start, spec.end, *spec.held]:
                if port not in self.netlist.ports:
                    raise PathError(f"path {spec.name} names port {port}, which the mapped ring lacks")
            inputs = {port for port, direction in self.netlist.ports.items() if direction == "input"}
            if spec.start in spec.held or set(spec.held) | {spec.start} != inputs:
                raise PathError(f"path {spec.name} holds {sorted(spec.held)} and starts at {spec.start}, but the "
                                f"ring's inputs are {sorted(inputs)}")
        return mapped

    def three_state_pins(self):
        """[(instance, enable pin, pad pin)] of every pad with an enable."""
        found = []
        for name, (cell, pins) in sorted(self.netlist.instances.items()):
            if cell in self.kit.data["pads"]["signal"]:
                pad = self.kit.pad(cell)
                enable, pad_pin = pad.port("enable"), pad.port("pad")
                if enable and enable in pins:
                    found.append((name, enable, pad_pin))
        return found

    def spef_files(self, case, folder):
        files = []
        for port, direction in sorted(self.netlist.ports.items()):
            if direction not in ("output", "inout"):
                continue
            drivers = [(instance, pin) for instance, pin in self.netlist.nets().get(port, []) if pin == "pad"]
            if len(drivers) != 1:
                raise PathError(f"port {port} is reached by {len(drivers)} pad pins, not one")
            instance, pin = drivers[0]
            text = board.spef(self.netlist.design, port, direction,
                              (instance, pin, self.netlist.instances[instance][0]), case,
                              (self.design_folder / "board.toml").as_posix())
            path = Path(folder) / f"{port}.spef"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            files.append(path)
        return files

    def requests(self):
        """[(path, output edge, from option, through pins, to option)] of report_checks."""
        found = []
        for spec in self.paths:
            for edge in spec.edges:
                start = f"-{spec.enable}_from" if spec.enable else "-from"
                found.append((spec, edge, start, spec.through, f"-{edge}_to"))
        return found

    def settings(self, files, pad_libraries, sdf, arnoldi):
        requests = [ring.tcl_list([spec.name, edge, start, spec.start, " ".join(through), end, spec.end,
                                   " ".join(f"{port} {level}" for port, level in sorted(spec.held.items()))])
                    for spec, edge, start, through, end in self.requests()]
        return {"pad_libraries": ring.tcl_list(path.resolve() for path in pad_libraries),
                "cell_libraries": ring.tcl_list([self.cell_library.resolve()]),
                "netlist": f"{{{self.mapped.netlist.resolve()}}}", "design": self.netlist.design,
                "spef_files": ring.tcl_list(path.resolve() for path in files),
                "input_transition": benches.number(self.transition),
                "paths": "{" + " ".join(requests) + "}",
                "three_state_instances": ring.tcl_list(" ".join(item) for item in self.three_state_pins()),
                "sdf": f"{{{Path(sdf).resolve()}}}", "arnoldi": int(arnoldi)}

    def time(self, case, pad_libraries=None, label="sta"):
        """({(calculator, path, edge): StaPath}, SDF annotation) of one board case."""
        pad_libraries = pad_libraries or self.pad_libraries
        folder = self.folder / case.name / label
        files = self.spef_files(case, folder / "spef")
        written = folder / "ring.written.sdf"
        settings = self.settings(files, pad_libraries, written, arnoldi=case.sections > 0)
        text = ring.run_sta("ring_paths.tcl", settings, folder, "sta paths")
        found = {}
        for key, part in ring.sections(text, "path").items():
            if len(key) != 3:
                raise PathError(f"unexpected path marker {' '.join(key)}")
            found[key] = ring.parse_path(part, f"STA path {' '.join(key)} at {self.corner.name}, {case.name}")
        calculators = ("default", "arnoldi") if case.sections else ("default",)
        expected = {(calculator, spec.name, edge) for calculator in calculators for spec, edge, *_ in self.requests()}
        if set(found) != expected:
            raise PathError(f"the STA report lacks {sorted(expected - set(found))}")
        disable = {}
        parts = ring.sections(text, "dcalc")
        for item in self.three_state_pins():
            if item not in parts:
                raise PathError(f"the STA report has no report_dcalc of {item[0]}")
            disable[item] = ring.parse_dcalc(parts[item], f"report_dcalc of {item[0]}")

        # Write the three-state IOPATHs with their disable delays and read the SDF back
        sdf = folder / "ring.sdf"
        sdf.write_text(ring.three_state_sdf(written.read_text(), disable))
        settings["sdf"] = f"{{{sdf.resolve()}}}"
        back = ring.run_sta("ring_sdf.tcl", settings, folder, "sta sdf")
        annotation = ring.sections(back, "annotation").get(("all",))
        if annotation is None:
            raise PathError("the SDF read-back printed no annotation report")
        return found, ring.parse_annotation(annotation, f"SDF read-back at {self.corner.name}, {case.name}"), sdf

    # ngspice

    def point(self, spec, case, deck, sta_paths):
        """ngspice deck and point of one path and case, measuring every stage pin of each STA edge."""
        ramp_up = self.thresholds.ramp(self.transition * self.time_scale, "rise")
        ramp_down = self.thresholds.ramp(self.transition * self.time_scale, "fall")
        reach = max(path.arrival + 2 * max(stage.slew or 0 for stage in path.stages) for path in sta_paths.values())
        window = max(SHORTEST_WINDOW, 2 * reach * self.time_scale)
        up = EDGE_START
        down = up + ramp_up + window
        stop = float(benches.number(down + ramp_down + window if not spec.enable else up + ramp_up + window))
        start_low, start_high = deck.swing(spec.start)
        inputs = []
        for port, direction in sorted(self.netlist.ports.items()):
            if direction != "input":
                continue
            low, high = deck.swing(port)
            if port == spec.start:
                first, second = (low, high) if (spec.enable or "rise") == "rise" else (high, low)
                points = [(0, first), (up, first), (up + ramp_up, second)]
                if not spec.enable:
                    points += [(down, second), (down + ramp_down, first)]
                text = " ".join(f"{benches.number(time)} {benches.number(volts)}" for time, volts in points)
                inputs.append(f"Vin_{node_name(port)} {node_name(port)} 0 pwl({text})")
            else:
                inputs.append(f"Vtie_{node_name(port)} {node_name(port)} 0 {benches.number(high if spec.held[port] else low)}")

        # Hold an enabled pad's port at the rail opposite its driven level until the enable crosses its threshold
        hold = ""
        if spec.enable:
            edge = spec.edges[0]
            low, high = deck.swing(spec.end)
            release = up + self.thresholds.input_rise * ramp_up
            hold = "\n".join([f"Shold {node_name(spec.end)} hold gate 0 holdswitch",
                              f"Vhold hold 0 {benches.number(low if edge == 'rise' else high)}",
                              f"Vgate gate 0 pwl(0 1 {benches.number(release)} 1 {benches.number(release + 1e-12)} 0)",
                              ".model holdswitch sw vt=0.5 vh=0 ron=0.01 roff=1e12"])
        title = f"pad ring path {spec.name} through board net {case.name} at {self.corner.name}"
        header = self.header if self.header is not None else self.kit.header(self.corner, self.options)
        circuit = deck.text(title, header, inputs, hold)

        # Measure each stage pin after the input edge that starts its STA path
        crossings, measures, plan = [], [], {}
        for edge, path in sorted(sta_paths.items()):
            begins = up if spec.enable or path.stages[0].edge == "rise" else down
            names = []
            for index, stage in enumerate(path.stages):
                low, high = deck.swing(stage.pin)
                share = self.thresholds.input_rise if index == 0 else (
                    self.thresholds.output_rise if stage.edge == "rise" else self.thresholds.output_fall)
                name = f"cross_{edge}_{index}"
                crossings.append(f"meas tran {name} when v({deck.node(stage.pin)})={benches.number(low + share * (high - low))} "
                                 f"{stage.edge}=1 td={benches.number(begins)}")
                names.append(name)
            plan[edge] = names
            measures += names
        end_node = node_name(spec.end)
        times = {"level_end": stop * (1 - 1e-4)}
        if spec.enable:
            times["level_start"] = up * 0.98
        else:
            times["level_start"], times["level_middle"] = up * 0.98, down * 0.999
        levels = [f"meas tran {name} find v({end_node}) at={benches.number(time)}" for name, time in times.items()]
        lines = benches.template("ring_point.sp").substitute(step=benches.number(benches.STEP),
                                                              stop=benches.number(stop),
                                                              crossings="\n".join(crossings), levels="\n".join(levels))
        point = Point(f"{spec.name} {case.name}", lines, tuple(measures + list(times)), stop)
        deck_object = Deck(f"ring.{self.corner.name}.{spec.name}.{case.name}", circuit, self.kit.spiceinit(),
                           self.kit.environment())
        return deck_object, point, plan

    def check_levels(self, spec, deck, measured, where):
        """Fail a point whose end pin is not settled at its rails before each edge and at the end."""
        low, high = deck.swing(spec.end)
        span = high - low
        edge = spec.edges[0]
        if spec.enable:
            expected = {"level_start": low if edge == "rise" else high, "level_end": high if edge == "rise" else low}
        else:
            expected = {"level_start": low, "level_middle": high, "level_end": low}
        for name, rail in expected.items():
            if abs(measured[name] - rail) > SETTLED * span:
                raise PathError(f"{where}: {spec.end} reads {measured[name]:.4g} V at {name}, not within "
                                f"{SETTLED:.0%} of {rail:.4g} V; the path did not settle")

    def run(self, cases=None, total=None):
        """[Result] of every path, case and edge, with the SDF annotation of each case.

        total, where given, are pad libraries whose three-state pad tables are indexed by total load; each result
        then also holds the arrival that STA reads from them."""
        jobs, annotations = [], {}
        for case in cases or self.cases:
            found, annotation, sdf = self.time(case)
            beside = self.time(case, total, label="total")[0] if total else {}
            annotations[case.name] = (annotation, sdf)
            deck = RingDeck(self.kit, self.corner, self.netlist, case, self.pad_netlist,
                            self.kit.path_of("cells", "netlist"))
            for spec in self.paths:
                sta_paths = {edge: found[("default", spec.name, edge)] for edge in spec.edges}
                jobs.append((case, spec, deck, found, beside, sta_paths, *self.point(spec, case, deck, sta_paths)))

        # Run every path's deck at once; the runner bounds the ngspice processes
        with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
            measured = list(pool.map(lambda job: self.runner.run(job[6], [job[7]])[job[7].name], jobs))

        results = []
        for (case, spec, deck, found, beside, sta_paths, spice_deck, point, plan), values in zip(jobs, measured):
            missing = [name for name in point.measures if not isinstance(values.get(name), float)
                       or not math.isfinite(values[name])]
            if missing:
                raise PathError(f"deck {spice_deck.name} gave no value for {', '.join(missing)}")
            self.check_levels(spec, deck, values, f"deck {spice_deck.name}")
            for edge, names in plan.items():
                times = [values[name] for name in names]
                path = sta_paths[edge]
                if path.stages[-1].edge != edge:
                    raise PathError(f"STA path {spec.name} {edge} ends on a {path.stages[-1].edge} edge")
                stages = [(stage, times[index] - times[0]) for index, stage in enumerate(path.stages)]
                results.append(Result(spec.name, case.name, edge, spec.gated, path.arrival * self.time_scale,
                                      times[-1] - times[0],
                                      found[("arnoldi", spec.name, edge)].arrival * self.time_scale
                                      if case.sections else None, stages,
                                      beside[("default", spec.name, edge)].arrival * self.time_scale
                                      if beside else None, self.time_scale))
        return results, annotations


def stage_delays(result):
    """[(from pin, to pin, edge, STA seconds, ngspice seconds)] of each stage of a result, without the core's
    wires, which have no delay in either."""
    found, previous = [], None
    for stage, spice_time in result.stages:
        if previous is not None:
            sta_delay = (stage.time - previous[0].time) * result.time_scale
            spice_delay = spice_time - previous[1]
            if sta_delay or abs(spice_delay) > 1e-13:
                found.append((previous[0].pin, stage.pin, stage.edge, sta_delay, spice_delay))
        previous = (stage, spice_time)
    return found


def stage_error(sta_delay, spice_delay):
    return f"{100 * (sta_delay - spice_delay) / spice_delay:+.2f}%" if abs(spice_delay) > 1e-13 else "n/a"


def stage_lines(result):
    """Lines of each stage's STA and ngspice delay of one result."""
    return [f"    {start} to {end} {edge}: STA {sta * 1e9:.4f} ns, ngspice {spice * 1e9:.4f} ns, "
            f"{stage_error(sta, spice)}" for start, end, edge, sta, spice in stage_delays(result)]


# Command

def parser():
    top = argparse.ArgumentParser(prog="padmodels paths",
                                  description="Map the pad ring with Yosys, time its paths with OpenSTA and run the same "
                                              "paths in ngspice.")
    top.add_argument("--kit", default="sg13g2")
    top.add_argument("--corner", action="append", help="corner (default $SIGNOFF_CORNER); repeat for more")
    top.add_argument("--lib", action="append", default=None,
                     help="folder pattern of the pad libraries, {corner} filled in (default build/lib/{corner} and "
                          "build/ring/lib/{corner})")
    top.add_argument("--build", default="build/paths")
    top.add_argument("--no-spice", action="store_true", help="map, write SPEF and SDF and read them back only")
    top.add_argument("--report", help="write every path's figures to this Markdown file")
    top.add_argument("-j", "--jobs", type=workers, default=None, help="ngspice workers (default: one per core)")
    return top


def total_libraries(kit, libraries, folder):
    """Copies of the pad libraries whose three-state pads have their pad tables indexed by total load."""
    from ..studies.self_load import total_load_library
    found = []
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in libraries:
        text = Path(path).read_text()
        cell = Path(path).stem
        if cell in kit.data["pads"]["signal"] and kit.pad(cell).port("enable"):
            text, _ = total_load_library(text, cell)
        copy = folder / Path(path).name
        copy.write_text(text)
        found.append(copy)
    return found


def pad_libraries(patterns, corner):
    found = []
    for pattern in patterns:
        folder = Path(pattern.format(corner=corner))
        found += sorted(folder.glob("*.lib"))
    if not found:
        raise PathError(f"no pad library under {', '.join(pattern.format(corner=corner) for pattern in patterns)}")
    return found


def main(argv=None):
    arguments = parser().parse_args(argv)
    under_signoff = bool(os.environ.get("SIGNOFF_DIR"))
    try:
        kit = kits.load(arguments.kit)
        corners = arguments.corner or [environment("SIGNOFF_CORNER")]
        header = Path(environment("SIGNOFF_HEADER")).read_text() if under_signoff else None
        build = Path(environment("SIGNOFF_DIR")) / "padmodels" if under_signoff else Path(arguments.build)
        runner = None if arguments.no_spice else Runner(build, worker_count(arguments.jobs),
                                                        kit.data["kit"]["session_points"])
        if under_signoff:
            pad_netlist = Path(environment("SIGNOFF_NETLIST"))
        else:
            from ..characterise import Characteriser
            pad_netlist = Characteriser(kit, runner, "build", kit.data["kit"].get("options", "")).netlist()
        worst_by_edge, unannotated = {}, 0
        by_corner, annotations_by_corner = {}, {}
        for corner_name in corners:
            corner = kit.corner(corner_name)
            patterns = arguments.lib or ["build/lib/{corner}", "build/ring/lib/{corner}"]
            paths = RingPaths(kit, corner, build / "ring" / corner_name, runner, pad_libraries(patterns, corner_name),
                              kit.path_of("cells", "liberty", corner_name), header, pad_netlist,
                              kit.data["kit"].get("options", ""), progress=lambda line: print(line, flush=True))
            paths.map()
            print(f"paths: yosys mapped the ring at {corner_name} with "
                  f"{sum(1 for cell, _ in paths.netlist.instances.values() if cell.startswith('sg13g2_IOPad'))} pads "
                  f"and {sum(1 for cell, _ in paths.netlist.instances.values() if not cell.startswith('sg13g2_IOPad'))} "
                  f"standard cells, {len(paths.mapped.warnings)} warnings", flush=True)
            if arguments.no_spice:
                for case in paths.cases:
                    _, (total, annotated, missing), sdf = paths.time(case)
                    print(f"paths: {sdf} at {corner_name}, {case.name}: {annotated} of {total} arcs annotated")
                    for line in missing:
                        print(f"paths: not annotated: {line}")
                    unannotated += len(missing)
                continue
            copies = total_libraries(kit, paths.pad_libraries, build / "ring" / corner_name / "total_load")
            results, annotations = paths.run(total=copies)
            for case, ((arcs, annotated, missing), sdf) in annotations.items():
                print(f"paths: {sdf} at {corner_name}, {case}: {annotated} of {arcs} arcs annotated")
                for line in missing:
                    print(f"paths: not annotated: {line}")
                unannotated += len(missing)
            for result in results:
                arnoldi = "" if result.arnoldi is None else \
                    f"; Arnoldi {result.arnoldi * 1e9:.4f} ns, {percent(result.arnoldi, result.spice):+.2f}%"
                print(f"paths: {result.path} {result.case} {result.edge} at {corner_name}: STA {result.sta * 1e9:.4f} ns, "
                      f"ngspice {result.spice * 1e9:.4f} ns, {result.error_pct:+.2f}% "
                      f"({'gated' if result.gated else 'not gated'}){arnoldi}; tables by total load "
                      f"{result.total * 1e9:.4f} ns, {percent(result.total, result.spice):+.2f}%", flush=True)
                for line in stage_lines(result):
                    print(line)
            by_corner[corner_name], annotations_by_corner[corner_name] = results, annotations
            for edge in ("rise", "fall"):
                found = worst(results, edge)
                print(f"paths: worst gated {edge} at {corner_name}: {found.path} {found.case}, "
                      f"{found.error_pct:+.3f}%")
                if edge not in worst_by_edge or abs(found.error_pct) > abs(worst_by_edge[edge].error_pct):
                    worst_by_edge[edge] = found
        if arguments.report and by_corner:
            from ..cli import run_name
            from .path_report import write_report
            command = "padmodels paths " + " ".join(f"--corner {name}" for name in corners)
            print(f"report: {write_report(by_corner, arguments.report, run_name(), command, annotations_by_corner)}")
    except (PadModelsError, SimulationError, ValueError, OSError, KeyError) as error:
        print(f"padmodels paths: {error}", file=sys.stderr)
        return 1
    print(f"unannotated_arcs = {unannotated}")
    for edge, found in worst_by_edge.items():
        print(f"{edge}_error_pct = {figure(abs(found.error_pct))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
