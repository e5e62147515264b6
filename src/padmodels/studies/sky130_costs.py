# sky130 GPIO solver and session costs

import argparse
import json
import os
import re
import shlex
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .. import benches, kitlib, seed
from ..checks.agreement import AgreementError, compare, worst
from ..errors import PadModelsError, SimulationError
from ..kits import load
from ..output import write_text
from ..spice import HANG_GUARD_SECONDS, Point, run_session
from .smoke import PAD, STATE, gpio_bench

COMMAND = "python -m padmodels.studies.sky130_costs"

# OUT to PAD loads of the kit's external series, each with a settle window of about its delay and three
# transitions at the kit's tt tables
LOADS = (2.345208e-12, 14.46245e-12, 89.18714e-12, 550e-12)
WINDOWS = {2.345208e-12: 10e-9, 14.46245e-12: 20e-9, 89.18714e-12: 80e-9, 550e-12: 400e-9}
RECEIVE_LOAD = 0.01e-12
RECEIVE_WINDOW = 20e-9
QUANTITIES = ("delay_up", "delay_down", "slew_up", "slew_down")

# ngspice caps its time step at the print step of a tran line, so the benches' 20 ps step sets the number
# of time points. The scaled receive point takes a print step of a thousandth of its ramp instead.
RECEIVE_STEP_SHARE = 1e-3


@dataclass(frozen=True)
class Arm:
    netlist: str
    solver: str
    sessions: str
    seeded: bool
    heaviest: bool = False
    receive: str = ""
    corners: tuple = ("tt", "ss", "ff")

    @property
    def name(self):
        parts = [self.netlist, self.solver, self.sessions] + (["seeded"] if self.seeded else [])
        parts += ["550p"] if self.heaviest else []
        parts += [f"receive-{self.receive}"] if self.receive else []
        return " ".join(parts)

    @property
    def options(self):
        return "klu" if self.solver == "klu" else ""


# Every arm runs the op and the first three loads. The 550 pF point and the receive point at the slowest
# slew are added where the comparison needs them. The receive point at the benches' own step runs at tt only,
# since it takes about 250,000 time points, and so do the default solver's single and seeded arms.
ARMS = (
    Arm("extracted", "default", "shared", False, receive="scaled"),
    Arm("extracted", "default", "single", False, corners=("tt",)),
    Arm("extracted", "klu", "shared", False, True, "scaled"),
    Arm("extracted", "klu", "single", False, receive="scaled"),
    Arm("extracted", "default", "shared", True, corners=("tt",)),
    Arm("extracted", "klu", "shared", True),
    Arm("extracted", "klu", "shared", False, receive="bench", corners=("tt",)),
    Arm("schematic", "default", "shared", False, receive="scaled"),
    Arm("schematic", "default", "single", False),
    Arm("schematic", "klu", "shared", False, receive="scaled"),
    Arm("schematic", "klu", "single", False),
)


def elapsed(block, where):
    """ngspice's cumulative elapsed seconds printed by rusage in one point's part of a log."""
    values = re.findall(r"^Total elapsed time(?: \(seconds\))? = ([\d.eE+-]+)", block, re.M)
    if not values:
        raise SimulationError(f"{where}: no 'Total elapsed time' line")
    return float(values[-1])


COUNTERS = {"timepoints": "Accepted timepoints", "iterations": "Total iterations",
            "analysis": "Total analysis time (seconds)"}


def counter(block, label, where):
    values = re.findall(rf"^{re.escape(label)} = ([\d.eE+-]+)", block, re.M)
    if not values:
        raise SimulationError(f"{where}: no '{label}' line")
    return float(values[-1])


def point_seconds(log, count, where):
    """(load seconds, [seconds of each point], [{counter: count} of each point]) of a session whose first point
    prints rusage only. ngspice's counters add up over a session, so each point takes the difference."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    parts = re.split(r"^@@point (\d+)\s*$", text, flags=re.M)
    blocks = {int(parts[index]): parts[index + 1] for index in range(1, len(parts) - 1, 2)}
    if sorted(blocks) != list(range(count + 1)):
        raise SimulationError(f"{where}: the log {log} holds points {sorted(blocks)}, not 0 to {count}")
    totals = [elapsed(blocks[index], f"{where}, point {index}") for index in range(count + 1)]
    steps = [after - before for before, after in zip(totals, totals[1:])]
    if any(step < 0 for step in steps):
        raise SimulationError(f"{where}: elapsed times {totals} do not grow")
    counts = []
    for name, label in COUNTERS.items():
        values = [counter(blocks[index], label, f"{where}, point {index}") for index in range(count + 1)]
        for index, (before, after) in enumerate(zip(values, values[1:])):
            if len(counts) <= index:
                counts.append({})
            counts[index][name] = after - before
    return totals[0], steps, counts


def receive_bench(kit, corner, place, build, arm):
    """The PAD to IN bench with the driver off, at the slowest input slew of the kit's receive grid."""
    pad = kit.pad(PAD)
    path = kit.netlist(arm.netlist, build, lambda text: None)
    held = {port: kit.level(port) for port in pad.ports if pad.roles[port] == "static"}
    held.update({**STATE, "OE_N": 1, "OUT": 0})
    holds = "\n".join(f"Rhold_{port} {port} 0 {kit.hold:g}" for port in pad.ports
                      if pad.roles[port] == "pass-through")
    values = dict(input="PAD", output="IN", low="0", high="1", ties=benches.ties(pad, corner, held), probes=holds)
    deck = benches.deck(kit, pad, corner, path, "arc", f"{PAD} PAD to IN costs at {corner.name}", values,
                        options=arm.options)
    deck = replace(deck, name=f"{deck.name}.receive")
    key = next((key for key in pad.grids if key[:2] == ("PAD", "IN")), None)
    if key is None:
        raise SimulationError(f"the kit Liberty has no PAD to IN grid for {PAD}")
    slew = max(pad.grids[key][0]) * corner.header.time_scale()
    thresholds = benches.Thresholds.from_header(corner.header)
    point = benches.arc_point(f"receive slew={slew:g}", ("PAD", "IN"), pad.swing("PAD", corner),
                              pad.swing("IN", corner), thresholds, slew, RECEIVE_LOAD, benches.Edges("rise", "fall"),
                              RECEIVE_WINDOW)
    if arm.receive == "scaled":
        step = benches.number(RECEIVE_STEP_SHARE * slew)
        lines = re.sub(r"^tran \S+ ", f"tran {step} ", point.lines, count=1, flags=re.M)
        if lines == point.lines:
            raise SimulationError("the receive point has no tran line to scale")
        point = replace(point, lines=lines)
    return deck, point, slew


def arm_points(kit, corner, place, build, arm):
    """[(deck, [points])] of an arm: the OUT to PAD deck with its loads and the PAD to IN deck."""
    bench = gpio_bench(kit, corner, place, "costs", lambda text: None, arm.netlist, arm.options, build)
    drive = []
    for load_ in LOADS if arm.heaviest else LOADS[:-1]:
        point = benches.arc_point(f"load={load_ * 1e12:g}p", ("OUT", "PAD"), bench.pad.swing("OUT", corner),
                                  bench.pad.swing("PAD", corner), bench.thresholds, bench.slew * bench.time_scale,
                                  load_, bench.edges, WINDOWS[load_])
        drive.append(point)
    if arm.receive == "bench":
        drive = []
    if not arm.receive:
        return [(bench.deck, drive)], bench.slew * bench.time_scale, None
    receive_deck, receive, slew = receive_bench(kit, corner, place, build, arm)
    decks = [(bench.deck, drive)] if drive else []
    return decks + [(receive_deck, [receive])], bench.slew * bench.time_scale, slew


def _timed(point):
    return Point(point.name, point.lines.rstrip() + "\nrusage all", point.measures, point.stop, point.analysis,
                 point.extra)


def run_arm(kit, corner_name, build, arm, progress):
    """Seconds and measures of one arm at a corner, every point simulated afresh in its own folder."""
    corner = kit.corner(corner_name)
    place = Path(build) / "costs" / corner_name / arm.name.replace(" ", "-")
    shutil.rmtree(place, ignore_errors=True)
    place.mkdir(parents=True)
    decks, drive_slew, receive_slew = arm_points(kit, corner, place, build, arm)
    opening = Point("load", "rusage all", (), analysis="none")
    operating = Point("op", "op\nrusage all", (), analysis="op")
    found = {"arm": arm.name, "corner": corner_name, "drive_slew": drive_slew, "receive_slew": receive_slew,
             "sessions": [], "points": {}, "seed_seconds": 0.0, "seed_check": None}

    for deck, points in decks:
        # Seed the deck from its own converged operating point
        if arm.seeded:
            started = time.monotonic()
            unseeded = deck
            deck, _ = seed.seeded(deck, place / "seeds")
            found["seed_seconds"] += time.monotonic() - started
            try:
                comparison = seed.check(unseeded, deck, place / "seed-check" / unseeded.name)
                found["seed_check"] = found["seed_check"] or []
                found["seed_check"].append([unseeded.name, comparison.nodes, comparison.worst_node,
                                            comparison.worst_difference, comparison.worst_allowed, True])
            except SimulationError as error:
                found["seed_check"] = found["seed_check"] or []
                found["seed_check"].append([unseeded.name, 0, str(error), 0.0, 0.0, False])

        # Run the points in one session, or one session a point
        wanted = [operating, *points]
        groups = [wanted] if arm.sessions == "shared" else [[point] for point in wanted]
        for number, group in enumerate(groups):
            folder = place / f"{deck.name}-{number}"
            started = time.monotonic()
            results = run_session(deck, [opening, *(_timed(point) for point in group)], folder)
            wall = time.monotonic() - started
            for point, values in zip(group, results[1:]):
                if not isinstance(values, dict):
                    raise values or SimulationError(f"{arm.name}: point {point.name} did not finish")
                found["points"].setdefault(point.name, {"values": {key: values[key] for key in QUANTITIES
                                                                   if key in values}})
            load_seconds, steps, counts = point_seconds(folder / f"{deck.name}.out", len(group),
                                                        f"{arm.name} {deck.name}")
            found["sessions"].append({"deck": deck.name, "points": [point.name for point in group], "wall": wall,
                                      "load": load_seconds, "steps": steps, "counts": counts})
            for point, step, count in zip(group, steps, counts):
                found["points"][point.name].setdefault("seconds", []).append(step)
                found["points"][point.name].setdefault("counts", []).append(count)
        progress(f"costs {corner_name}: arm '{arm.name}' done")
    return found


def agreement(first, second, points=None):
    """(rows, misses, worst by time, worst by share) of the delays and slews of two arms' common points, or of
    the named pairs of points {first point: second point}."""
    pairs = points or {name: name for name in first["points"] if name in second["points"]}
    values = [{}, {}]
    for one, other in pairs.items():
        for quantity in QUANTITIES:
            for side, (run, name) in enumerate(((first, one), (second, other))):
                entry = run["points"].get(name, {}).get("values", {})
                if quantity in entry:
                    values[side][(one, quantity)] = abs(entry[quantity])
    rows, misses = compare(values[0], values[1], (first["arm"], second["arm"]))
    by_time, by_share = worst(rows)
    return rows, misses, by_time, by_share


def _median(values):
    ordered = sorted(values)
    if not ordered:
        return None
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def arm_figures(run):
    """{column: seconds} of one arm: the median load of its sessions and each point's own seconds."""
    figures = {"load": _median([session["load"] for session in run["sessions"]])}
    for name, entry in run["points"].items():
        figures[name] = _median(entry["seconds"])
    return figures


def grid_tables(kit, corner):
    """Delay tables of the GPIO in the kit library of a corner: [(related pin, pin, timing type, slews, loads)],
    with the external load series on the PAD tables."""
    path, library = kit.library(corner)
    cell = library.first("cell", PAD)
    external = kit.load_index(corner).external
    found = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            table = timing.first("cell_rise") or timing.first("cell_fall")
            if table is None:
                continue
            axes = kitlib.table_axes(library, table, f"{PAD} {timing.attributes.get('related_pin')}->{pin.name}",
                                     path)
            loads = external if pin.name == "PAD" else axes[1]
            found.append((timing.attributes.get("related_pin", ""), pin.name,
                          timing.attributes.get("timing_type", "combinational"), axes[0], loads))
    return found


def receive_timepoints(kit, corner, slew, step):
    """Nominal time points of a receive point at a slew: its stop time over its print step."""
    thresholds = benches.Thresholds.from_header(kit.corner(corner).header)
    stop = benches._timing(thresholds, slew, RECEIVE_WINDOW)[-1]
    return stop / step


def first_pass(kit, corner, run, sessions, scaled, tables=None):
    """Points, refinement probes and core-hours of a first pass of the kit's delay grids at a corner, or of the
    tables given as (related pin, pin, timing type, slews, loads, transients a point).

    A drive point costs what the measured point of its load column cost, a column below the lightest measured
    load taking that load's figure. A receive point costs its nominal time points, at the benches' 20 ps step
    or at the scaled step, times the seconds per time point of the measured receive point."""
    figures = arm_figures(run)
    drive = sorted((float(name[5:-1]) * 1e-12, seconds) for name, seconds in figures.items()
                   if name.startswith("load="))
    receive = next((entry for name, entry in run["points"].items() if name.startswith("receive")), None)
    if not drive or receive is None:
        raise SimulationError(f"the arm {run['arm']} at {corner} lacks a drive or a receive point")
    per_timepoint = _median([seconds / count["timepoints"] for seconds, count in zip(receive["seconds"],
                                                                                       receive["counts"])])
    header = kit.corner(corner).header
    time_scale, load_scale = header.time_scale(), header.capacitance_scale()
    counted = {"tables": 0, "points": 0, "transients": 0, "probes": 0, "seconds": 0.0, "sessions": 0,
               "receive seconds": 0.0}
    tables = [(*table, 1) for table in grid_tables(kit, corner)] if tables is None else tables
    for related, pin, kind, slews, loads, transients in tables:
        counted["tables"] += 1
        for column, load_ in enumerate(loads):
            for row, slew in enumerate(slews):
                if related == "PAD":
                    step = max(benches.STEP, RECEIVE_STEP_SHARE * slew * time_scale) if scaled else benches.STEP
                    cost = transients * per_timepoint * receive_timepoints(kit, corner, slew * time_scale, step)
                    counted["receive seconds"] += cost * (2 if row and column else 1)
                else:
                    farads = load_ * load_scale
                    cost = transients * next((seconds for measured, seconds in drive
                                              if farads <= measured * 1.0001), drive[-1][1])
                counted["points"] += 1
                counted["transients"] += transients * (2 if row and column else 1)
                counted["seconds"] += cost
                if related == "PAD":
                    part = "receive"
                elif pin == "PAD":
                    part = f"PAD at {load_ * load_scale * 1e12:.4g} pF"
                else:
                    part = f"{related} to {pin}"
                counted.setdefault("parts", {}).setdefault(part, 0.0)
                counted["parts"][part] += cost * (2 if row and column else 1)
                if row and column:
                    counted["probes"] += 1
                    counted["seconds"] += cost
        light = sum(1 for load_ in loads if load_ * load_scale < sessions["below"])
        counted["sessions"] += (-(-transients * light * len(slews) // sessions["light"])
                                + -(-transients * (len(loads) - light) * len(slews) // sessions["heavy"]))
    counted["seconds"] += counted["sessions"] * figures["load"]
    counted["core_hours"] = counted["seconds"] / 3600
    return counted


PAIRS = (
    ("solver", "extracted default shared receive-scaled", "extracted klu shared 550p receive-scaled"),
    ("solver", "schematic default shared receive-scaled", "schematic klu shared receive-scaled"),
    ("sessions", "extracted klu shared 550p receive-scaled", "extracted klu single receive-scaled"),
    ("sessions", "extracted default shared receive-scaled", "extracted default single"),
    ("seeds", "extracted klu shared 550p receive-scaled", "extracted klu shared seeded"),
    ("seeds", "extracted default shared receive-scaled", "extracted default shared seeded"),
)
CHOSEN = "extracted klu shared 550p receive-scaled"
COLUMNS = ("load", "op", "load=2.34521p", "load=14.4625p", "load=89.1871p", "load=550p", "receive")
BUDGET_CORE_HOURS = 4 * 8


def _seconds(value):
    return "" if value is None else f"{value:.1f}"


def _figure(run, column):
    if "error" in run:
        return "failed"
    if column == "load":
        return _seconds(arm_figures(run)["load"])
    if column == "receive":
        names = [name for name in run["points"] if name.startswith("receive")]
        return _seconds(arm_figures(run)[names[0]]) if names else ""
    return _seconds(arm_figures(run).get(column))


def report(kit, records, run_name, command, sessions, operating_points_folder=""):
    """Markdown of the cost study from its per-arm records {corner: {arm: record}}."""
    corners = [corner for corner in kit.corners if corner in records]
    lines = [
        f"# {PAD} solver and session costs",
        "",
        f"This file is generated by `{command}` from the records of the run `{run_name}`.",
        "",
        "Each arm ran its points afresh, in one ngspice session or in one ngspice process a point, on the extracted "
        "netlist or on the prepared schematic, with ngspice's default solver or with KLU (`.options klu`). The drive "
        "points are OUT to PAD transients at DM=110, SLOW=0 and the kit grid's 0.26 ns input slew, with windows of "
        "10, 20, 80 and 400 ns after each edge at 2.345, 14.46, 89.19 and 550 pF of external load. The receive "
        "point is PAD to IN with the driver off at the kit's slowest receive slew (1500 ns) and 0.01 pF on IN, "
        "printed every thousandth of its ramp in the arms marked receive-scaled and every 20 ps, the benches' own "
        "step, in the arm marked receive-bench. Every drive point prints every 20 ps. "
        "Seconds are ngspice's own elapsed time for each point (`rusage`), and the load is the time before the "
        "first point. Six arms ran at once on this 8-core machine, so every figure carries the slowing of a shared "
        "memory bus, and a single run of each arm was made.",
        "",
        "## Seconds a point",
        "",
    ]
    for corner in corners:
        lines += [f"### {corner}", "", "| Arm | Load | op | 2.345 pF | 14.46 pF | 89.19 pF | 550 pF | Receive |",
                  "|---|---|---|---|---|---|---|---|"]
        for name, run in sorted(records[corner].items()):
            lines.append(f"| {name} | " + " | ".join(_figure(run, column) for column in COLUMNS) + " |")
        chosen = records[corner].get(CHOSEN)
        if chosen and "error" not in chosen:
            counts = {name: _median([count["timepoints"] for count in entry["counts"]])
                      for name, entry in chosen["points"].items() if name != "op"}
            listed = ", ".join(f"{name} {count:.0f}" for name, count in counts.items())
            lines += ["", f"Accepted time points of the chosen arm: {listed}."]
        lines.append("")

    # Slowest point against the hang guard
    lines += ["## Slowest point against the hang guard", "",
              f"A session is ended once {HANG_GUARD_SECONDS / 60:g} minutes pass with no point started or finished.",
              "", "| Corner | Slowest point | Arm | Seconds |", "|---|---|---|---|"]
    for corner in corners:
        slowest = max(((seconds, name, arm) for arm, run in records[corner].items() if "error" not in run
                       for name, seconds in arm_figures(run).items() if name != "load"), default=None)
        if slowest:
            lines.append(f"| {corner} | {slowest[1]} | {slowest[2]} | {slowest[0]:.1f} |")
        for arm, run in sorted(records[corner].items()):
            if "error" in run:
                lines.append(f"| {corner} | failed: {run['error'].split(', log ')[0]} | {arm} | |")
    lines.append("")

    # Agreement
    lines += ["## Delays and slews against the options", "",
              "Two arms agree on an entry when they differ by no more than 0.5 ps or 0.1%.", "",
              "| Corner | Change | Arms | Entries | Largest difference | Past both limits |",
              "|---|---|---|---|---|---|"]
    misses_found = []
    for corner in corners:
        for change, first, second in PAIRS:
            one, other = records[corner].get(first), records[corner].get(second)
            if not one or not other or "error" in one or "error" in other:
                continue
            rows, misses, by_time, by_share = agreement(one, other)
            misses_found += [(corner, change, row) for row in misses]
            lines.append(f"| {corner} | {change} | {first} against {second} | {len(rows)} | "
                         f"{by_time[3] * 1e12:+.3f} ps ({by_time[0][0]} {by_time[0][1]}) | {len(misses)} |")
        fine = records[corner].get("extracted klu shared receive-bench")
        chosen = records[corner].get(CHOSEN)
        if fine and chosen and "error" not in fine and "error" not in chosen:
            one = next(name for name in chosen["points"] if name.startswith("receive"))
            other = next(name for name in fine["points"] if name.startswith("receive"))
            rows, misses, by_time, _ = agreement(chosen, fine, {one: other})
            misses_found += [(corner, "receive step", row) for row in misses]
            lines.append(f"| {corner} | receive step | scaled against 20 ps | {len(rows)} | "
                         f"{by_time[3] * 1e12:+.3f} ps ({by_time[0][1]}) | {len(misses)} |")
    lines.append("")

    # Operating points of the two solvers
    listed = [(corner, json.loads(path.read_text())) for corner in corners
              for path in [Path(operating_points_folder) / corner / "operating-points.json"] if path.is_file()]
    if listed:
        lines += ["## Operating points of the two solvers", "",
                  "The nodes of the extracted OUT to PAD deck whose operating point differs most between KLU and the "
                  "default solver.", "", "| Corner | Node | KLU (V) | Default solver (V) |", "|---|---|---|---|"]
        for corner, rows in listed:
            lines += [f"| {corner} | {node} | {klu:.4f} | {default:.4f} |" for node, klu, default in rows]
        lines.append("")

    # Seeds
    lines += ["## Seeded operating points", "",
              "A seeded deck includes `.nodeset` values from one converged operating point of itself. Its operating "
              "point must equal the unseeded one at every node within ngspice's tolerance, 0.001 of the larger "
              "value plus 1 uV.", "",
              "| Corner | Arm | Deck | Nodes | Worst node | Difference | Tolerance | Holds |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for name, run in sorted(records[corner].items()):
            for deck, nodes, node, difference, allowed, holds in run.get("seed_check") or []:
                if holds:
                    lines.append(f"| {corner} | {name} | {deck} | {nodes} | {node} | {difference * 1e3:.3f} mV | "
                                 f"{allowed * 1e3:.3f} mV | yes |")
                else:
                    lines.append(f"| {corner} | {name} | {deck} | | {node} | | | no |")
    lines.append("")

    # First pass
    lines += ["## First pass of the kit's grids", "",
              "The first pass simulates every point of the kit's delay grids once and one refinement probe a cell "
              f"(sessions of {sessions['light']} points below {sessions['below'] * 1e12:g} pF and "
              f"{sessions['heavy']} from there up), with the chosen arm's seconds. The kit's setup and hold groups "
              "are not counted, since arc discovery decides which of them the tables step builds.", "",
              "| Corner | Tables | Points | Probes | Sessions | Core-hours, 20 ps receive step | Core-hours, scaled "
              "receive step | Budget |", "|---|---|---|---|---|---|---|---|"]
    estimates = {}
    for corner in corners:
        chosen = records[corner].get(CHOSEN)
        if not chosen or "error" in chosen:
            lines.append(f"| {corner} | not estimated: the chosen arm has no record | | | | | | |")
            continue
        bench = first_pass(kit, corner, chosen, sessions, False)
        scaled = first_pass(kit, corner, chosen, sessions, True)
        estimates[corner] = (bench, scaled)
        lines.append(f"| {corner} | {bench['tables']} | {bench['points']} | {bench['probes']} | {bench['sessions']} | "
                     f"{bench['core_hours']:.1f} | {scaled['core_hours']:.1f} | {BUDGET_CORE_HOURS} |")
    lines.append("")

    # Where the hours go
    if estimates:
        def order(part):
            if part.startswith("PAD at "):
                return (0, float(part.split()[2]), part)
            return (1 if part != "receive" else 2, 0.0, part)

        parts = sorted({part for bench, scaled in estimates.values() for part in scaled["parts"]}, key=order)
        lines += ["The core-hours of the scaled estimate fall on the external load columns of the PAD tables, on the "
                  "INP_DIS tables and on the PAD to IN and IN_H (receive) tables as follows, points and probes "
                  "together.", "",
                  "| Corner | " + " | ".join(parts) + " |", "|---|" + "---|" * len(parts)]
        for corner, (_, scaled) in estimates.items():
            lines.append(f"| {corner} | " + " | ".join(f"{scaled['parts'].get(part, 0.0) / 3600:.1f}"
                                                       for part in parts) + " |")
        lines.append("")
    return "\n".join(lines), misses_found, estimates


def solver_operating_points(kit, corner_name, build, count=6):
    """The nodes whose operating point differs most between KLU and the default solver on the extracted
    OUT to PAD deck, as [(node, KLU volts, default volts)]."""
    corner = kit.corner(corner_name)
    place = Path(build) / "costs" / corner_name / "operating-points"
    found = {}
    for options in ("klu", ""):
        bench = gpio_bench(kit, corner, place, "costs", lambda text: None, "extracted", options, build)
        found[options] = seed._operating_point(bench.deck, place / (options or "default"), "op")
    klu, default = found["klu"], found[""]
    rows = sorted(((abs(klu[node] - default[node]), node) for node in klu if node in default), reverse=True)
    return [(node, klu[node], default[node]) for _, node in rows[:count]]


def read_records(folder):
    records = {}
    for path in sorted(Path(folder).glob("*/*.json")):
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise SimulationError(f"the cost record {path} is garbled: {error}") from None
        if path.name == "operating-points.json":
            continue
        records.setdefault(record["corner"], {})[record["arm"]] = record
    if not records:
        raise SimulationError(f"{folder} holds no cost record")
    return records


def main():
    parser = argparse.ArgumentParser(description=f"solver and session costs of {PAD}")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--out", default="build/costs/costs.json")
    parser.add_argument("--report", help="write this report from the records beside --out instead of running")
    parser.add_argument("--operating-points", action="store_true",
                        help="solve the extracted deck's operating point with both solvers at each corner")
    arguments = parser.parse_args()
    if arguments.operating_points:
        try:
            kit = load("sky130")
            build = Path(arguments.build).resolve()
            kit.netlist("extracted", build)
            with ThreadPoolExecutor(max_workers=3) as pool:
                found = {corner: pool.submit(solver_operating_points, kit, corner, build)
                         for corner in (arguments.corner or ["tt", "ss", "ff"])}
            for corner, future in found.items():
                path = Path(arguments.out).parent / corner / "operating-points.json"
                write_text(path, json.dumps(future.result(), indent=1))
                print(f"wrote {path}")
        except PadModelsError as error:
            sys.exit(f"error: {error}")
        return
    if arguments.report:
        try:
            kit = load("sky130")
            records = read_records(Path(arguments.out).parent)
            run_name = os.environ.get("PADMODELS_RUN") or time.strftime("run %Y-%m-%d")
            command = shlex.join(["python", "-m", "padmodels.studies.sky130_costs", *sys.argv[1:]])
            text, misses, _ = report(kit, records, run_name, command, kit.sessions, Path(arguments.out).parent)
            write_text(Path(arguments.report), text + "\n")
            print(f"wrote {arguments.report}")
            for corner, change, row in misses:
                print(f"miss: {corner} {change} {row[0]}: {row[1]:.6g} s against {row[2]:.6g} s")
            if misses:
                sys.exit(1)
        except (PadModelsError, AgreementError) as error:
            sys.exit(f"error: {error}")
        return
    corners = arguments.corner or ["tt", "ss", "ff"]
    try:
        kit = load("sky130")
        build = Path(arguments.build).resolve()

        # Extract once before the arms start
        kit.netlist("extracted", build)
        kit.netlist("schematic", build)
        # Run the arms, heaviest first, each written to its own record as it ends
        records = Path(arguments.out).parent
        wanted = [(corner, arm) for arm in ARMS for corner in corners if corner in arm.corners]
        wanted.sort(key=lambda item: (item[1].receive != "bench", not item[1].heaviest))

        def one(corner, arm):
            record = records / corner / f"{arm.name.replace(' ', '-')}.json"
            try:
                found = run_arm(kit, corner, build, arm, print)
            except PadModelsError as error:
                found = {"arm": arm.name, "corner": corner, "error": str(error)}
                print(f"costs {corner}: arm '{arm.name}' failed: {error}")
            write_text(record, json.dumps(found, indent=1))
            return found

        runs = {}
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {(corner, arm.name): pool.submit(one, corner, arm) for corner, arm in wanted}
            for (corner, name), future in futures.items():
                runs.setdefault(corner, {})[name] = future.result()
        found = {"command": shlex.join(["python", "-m", "padmodels.studies.sky130_costs", *sys.argv[1:]]),
                 "jobs": arguments.jobs, "runs": runs}
        out = Path(arguments.out)
        write_text(out, json.dumps(found, indent=1))
        print(f"wrote {out}")
    except (PadModelsError, AgreementError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
