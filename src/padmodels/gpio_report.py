# sky130 GPIO arc report

import json
from pathlib import Path

from . import arcs, modes
from .discovery import DiscoveryError
from .gpio import HOLD_PHASE, PAD, TRIP_RAMP, TRIP_STEP, state_key
from .output import write_text

DELAY_KINDS = ("combinational", "three_state_enable", "three_state_disable")


# Kit arcs

def kit_arcs(kit, corner):
    """Timing groups of the GPIO in the kit library of a corner, delay arcs and checks apart."""
    path, library = kit.library(corner)
    cell = library.first("cell", PAD)
    pins = list(cell.all("pin")) + [pin for bus in cell.all("bus") for pin in bus.all("pin")]
    delays, checks = [], []
    for pin in pins:
        for timing in pin.all("timing"):
            attributes = timing.attributes
            entry = {"related": str(attributes.get("related_pin", "")), "pin": pin.name,
                     "kind": str(attributes.get("timing_type", "combinational")),
                     "sense": str(attributes.get("timing_sense", "")),
                     "when": str(attributes["when"]).strip() if "when" in attributes else None,
                     "sdf_cond": str(attributes["sdf_cond"]).strip() if "sdf_cond" in attributes else None,
                     "line": timing.line}
            (delays if entry["kind"].startswith(DELAY_KINDS) else checks).append(entry)
    if not delays:
        raise DiscoveryError(f"the kit library {path} has no delay arc of {PAD}")
    return delays, checks


def twins(arc, levels, kit_delays):
    """Kit delay arcs of the same pin pair and timing type whose when holds, and those whose when reads a pin
    that the discovered arc does not condition on."""
    matched, open_ = [], []
    for entry in kit_delays:
        if (entry["related"], entry["pin"], entry["kind"]) != (arc["related"], arc["pin"], arc["kind"]):
            continue
        value = 1 if entry["when"] is None else modes.evaluate_when(entry["when"], levels)
        if value == 1:
            matched.append(entry)
        elif value is None:
            open_.append(entry)
    return matched, open_


def arc_levels(arc, held):
    return {**held, **arc["state"]}


def compare(found_arcs, held, kit_delays):
    """Each discovered arc with its kit twins, and the findings both ways."""
    rows, used = [], set()
    for arc in found_arcs:
        matched, open_ = twins(arc, arc_levels(arc, held.get((arc["related"], arc["pin"]), {})), kit_delays)
        used.update(entry["line"] for entry in matched)
        notes = []
        if not matched:
            notes.append("no kit twin")
        if len(matched) > 1:
            notes.append(f"{len(matched)} kit twins")
        notes += [f"kit sense {entry['sense']}" for entry in matched if entry["sense"] != arc["sense"]]
        if open_:
            notes.append("kit when reads a pin that discovery found irrelevant: "
                         + "; ".join(entry["when"] for entry in open_))
        rows.append((arc, matched, notes))
    missing = [entry for entry in kit_delays if entry["line"] not in used]
    return rows, missing


# Record of a discovery run

def summary(record):
    """The JSON-ready part of a discovery record."""
    table = record["table"]
    families = []
    for result in record.get("results", []):
        family = result["family"]
        families.append({
            "related": family.related, "pin": family.pin, "conditions": list(family.conditions),
            "selector": family.selector, "held": dict(family.held), "row_pins": list(result["row_pins"]),
            "candidates": list(result["candidates"]), "relevant": list(result["relevant"]),
            "screened": result.get("screened", False), "place": result.get("place"),
            "undecided": [[state, pin, message] for state, pin, message in result.get("undecided", [])],
            "moves": {pin: [[state, name, move] for state, name, move in entries]
                      for pin, entries in result["moves"].items()},
            "figures": [[dict(key), values] for key, values in result["figures"].items()],
            "groups": {kind: [[dict(key) for key in group] for group in groups]
                       for kind, groups in result["groups"].items()}})
    return {"corner": record["corner"], "inputs": list(table.inputs), "off_level": record["off_level"],
            "functions": functions(table), "families": families, "arcs": record.get("arcs", []),
            "trips": {pin: [[dict(key), list(values)] for key, values in trips.items()]
                      for pin, trips in record.get("trips", {}).items()},
            "trip_check": _trip_check(record.get("trip_check")),
            "hold": record.get("hold", []), "hold_failure": record.get("hold_failure"),
            "probes": record.get("probes", 0),
            "seconds": record.get("seconds")}


def _trip_check(check):
    if check is None:
        return None
    return {**check, "state": dict(state_key(check["state"]))}


def trip_moves(trips):
    """{pin: (rising move, falling move)} of the largest magnitude between two states of a receive output's trips
    that differ in that pin alone, from its low level to its high one."""
    by_key = {tuple(sorted(state.items())): values[:2] for state, values in trips if values[0] is not None}
    found = {}
    for key, (rising, falling) in by_key.items():
        state = dict(key)
        for pin, level in state.items():
            other = by_key.get(tuple(sorted({**state, pin: 1 - level}.items())))
            if level or other is None:
                continue
            moves = (other[0] - rising, other[1] - falling)
            best = found.get(pin, (0.0, 0.0))
            found[pin] = tuple(move if abs(move) > abs(old) else old for move, old in zip(moves, best))
    return found


def functions(table):
    """The truth table as Liberty expressions: where the pad reads 1 and Z, and where each receive output reads 1
    with the pad forced to each rail."""
    found = {"pad 1": arcs.expression(table.inputs, {state for state, level in table.driven.items() if level == 1}),
             "pad Z": arcs.expression(table.inputs,
                                      {state for state, level in table.driven.items() if level == modes.Z})}
    for receive in table.receives:
        for forced in (0, 1):
            found[f"{receive} 1, pad forced to {forced}"] = arcs.expression(
                table.inputs, {state for state in table.states() if table.received[(state, receive, forced)] == 1})
    return found


def agrees(functions_, inputs, state, driven, received):
    """Names of the committed functions that one simulated state contradicts."""
    levels = dict(zip(inputs, state))
    wrong = []
    pad = (1 if modes.evaluate_when(functions_["pad 1"], levels) else
           modes.Z if modes.evaluate_when(functions_["pad Z"], levels) else 0)
    if pad != driven:
        wrong.append(f"pad reads {driven}, the committed functions give {pad}")
    for (receive, forced), level in received.items():
        expected = modes.evaluate_when(functions_[f"{receive} 1, pad forced to {forced}"], levels)
        if expected != level:
            wrong.append(f"{receive} with the pad forced to {forced} reads {level}, the committed functions give "
                         f"{expected}")
    return wrong


def write_record(record, path):
    write_text(Path(path), json.dumps(summary(record), indent=1) + "\n")


def read_record(path):
    try:
        data = json.loads(Path(path).read_text())
        for key in ("corner", "inputs", "functions", "families", "arcs"):
            data[key]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DiscoveryError(f"discovery record {path} cannot be read: {error}") from None
    return data


# Cost of the tables step

BUDGET_CORE_HOURS = 32.0


def cost_run(kit, corner):
    """The measured costs of the kit data file at a corner, in the form of a cost-study arm."""
    entry = kit.data.get("costs", {}).get(corner)
    try:
        points = {f"load={farads * 1e12:g}p": {"seconds": [float(seconds)]} for farads, seconds in entry["drive"]}
        seconds, timepoints = entry["receive"]
        points["receive slew=1.5e-06"] = {"seconds": [float(seconds)], "counts": [{"timepoints": int(timepoints)}]}
        return {"arm": "kit data file", "points": points, "sessions": [{"load": float(entry["load"])}]}
    except (KeyError, TypeError, ValueError):
        raise DiscoveryError(f"the kit data file has no readable [costs.{corner}] with load, drive and receive") \
            from None


def distinct_tables(kit, corner, found_arcs):
    """(related, pin, timing type, slews, loads, transients a point) of each distinct measurement, and the arcs
    that no kit grid covers.

    Arcs of one pin pair and timing type in one sharing group are one measurement; an arc without probe figures
    is its own. A point of a three-state arc takes one transient an output edge."""
    from .studies.sky130_costs import grid_tables
    grids = {(related, pin, kind): (slews, loads) for related, pin, kind, slews, loads in grid_tables(kit, corner)}
    seen, tables, uncovered = set(), [], []
    for number, arc in enumerate(found_arcs):
        key = (arc["related"], arc["pin"], arc["kind"])
        measurement = (*key, arc["group"]) if "group" in arc else (*key, "arc", number)
        if measurement in seen:
            continue
        seen.add(measurement)
        grid = grids.get(key) or next((value for (related, pin, _), value in grids.items()
                                       if (related, pin) == key[:2]), None)
        if grid is None:
            uncovered.append(arc)
            continue
        transients = 1 if arc["kind"].startswith("combinational") else len(arc["tables"])
        tables.append((*key, grid[0], grid[1], transients))
    return tables, uncovered


def first_pass(kit, corner, found_arcs):
    from .studies.sky130_costs import first_pass as estimate
    tables, uncovered = distinct_tables(kit, corner, found_arcs)
    counted = estimate(kit, corner, cost_run(kit, corner), kit.sessions, True, tables)
    counted["uncovered"] = uncovered
    counted["kit"] = estimate(kit, corner, cost_run(kit, corner), kit.sessions, True)
    return counted


# Report

COMMAND = "padmodels discover"


def _state_text(state):
    return ", ".join(f"{pin}={level}" for pin, level in state.items()) or "every state"


def _figure_text(figures):
    return ", ".join(f"{name} {value * 1e9:.4g}" for name, value in sorted(figures.items()))


def held_levels(record):
    return {(family["related"], family["pin"]): family["held"] for family in record["families"]}


def kit_at_probe(kit, corner, screened, rows):
    """Lines setting the OUT to PAD probe figures beside the kit's tables at the same slew and external load, for
    each combinational arc with one kit twin."""
    from .studies.sky130_netlist import GapError, kit_arc
    places = {(family["related"], family["pin"]): family.get("place") for family in screened["families"]}
    lines = ["### Probe figures beside the kit's tables", "",
             "The kit's tables of each OUT to PAD combinational twin, read at the probe's slew and external load "
             "(plus each table's own load offset), against the probe figures.", "",
             "| when | Figure | Probe (ns) | Kit (ns) | Probe / kit |", "|---|---|---|---|---|"]
    shown = 0
    for arc, matched, _ in rows:
        place = places.get((arc["related"], arc["pin"]))
        if (arc["related"], arc["pin"], arc["kind"]) != ("OUT", "PAD", "combinational") or len(matched) != 1 \
                or not place or "figures" not in arc:
            continue
        try:
            twin = kit_arc(kit, corner, when=matched[0]["when"])
        except GapError as error:
            raise DiscoveryError(f"the kit twin of {arc['when']} cannot be read: {error}") from None
        for name, value in sorted(arc["figures"].items()):
            kit_value = twin.value(name, place[0], place[1])
            lines.append(f"| `{arc['when']}` | {name} | {value * 1e9:.4f} | {kit_value * 1e9:.4f} | "
                         f"{value / kit_value:.3f} |")
            shown += 1
    if not shown:
        lines.append("| none | | | | |")
    return lines + [""]


def report(kit, records, run, command=COMMAND):
    """Markdown of the discovery: truth table, relevant pins, arcs beside the kit's, hold latch and cost."""
    screened = next(record for record in records.values() if record["families"])
    corner = screened["corner"]
    delays, checks = kit_arcs(kit, corner)
    rows, missing = compare(screened["arcs"], held_levels(screened), delays)
    lines = [f"# {PAD} arc discovery", "",
             f"This file is generated by `{command}` from the records of the run `{run}`.", "",
             "Arcs are found on the extracted netlist with KLU, as in every sky130 deck. The truth table takes DC "
             "operating points over every state of OUT, OE_N and the mode pins "
             f"({', '.join(screened['inputs'][2:])}), with every static pin at the level that the kit data file "
             "cites. The pad reads 0 or 1 when it stays within 10% of a rail under a 100 kOhm probe to each rail, "
             "and Z when it follows the probe. IN and IN_H are read with the pad forced to each rail.", ""]

    # Truth table
    lines += ["## Truth table", "",
              "Each line gives the states in which a reading holds, as a Liberty expression over the ten pins.", "",
              "| Reading | " + " | ".join(records) + " |", "|---|" + "---|" * len(records)]
    for name in screened["functions"]:
        values = [record["functions"][name] for record in records.values()]
        lines.append(f"| {name} | " + " | ".join(f"`{value}`" for value in values) + " |")
    same = all(record["functions"] == screened["functions"] for record in records.values())
    lines += ["", f"The truth tables of {', '.join(records)} are {'the same' if same else 'not the same'} in every "
              "state. SLOW, VTRIP_SEL, IB_MODE_SEL and HLD_OVR change no reading, which is why relevance is also "
              "judged from transients (finding F8).", ""]

    # Relevant pins
    lines += ["## Relevant pins", "",
              f"At {corner}, each family of arcs was screened at the middle of the kit's grid for its pin pair "
              "(the slew and load at index (n-1)/2 of each axis, the PAD load taken from the kit's external "
              "series). Pins that change the family's truth-table rows are relevant at once. Every other "
              "condition pin was flipped alone from each state of the row pins in which the family has an arc, "
              "and is relevant where the flip moves a delay or transition by more than half the arc bound (2.5% "
              "or 1 ps). Pins flipped only one at a time can hide an interaction of two of them, which this screen "
              "does not test.", "",
              "| Related | Pin | Row pins | Screened pins | Relevant by transient | Largest move (ns) |",
              "|---|---|---|---|---|---|"]
    for family in screened["families"]:
        moved = []
        for pin, entries in family["moves"].items():
            state, name, move = max(entries, key=lambda entry: abs(entry[2]))
            moved.append(f"{pin}: {move * 1e9:+.4g} ({name} at {_state_text(state)})")
        screened_pins = ", ".join(family["candidates"]) if family["screened"] else "none (no kit grid)"
        lines.append(f"| {family['related']} | {family['pin']} | {', '.join(family['row_pins']) or 'none'} | "
                     f"{screened_pins} | {', '.join(family['moves']) or 'none'} | {'; '.join(moved) or ''} |")

    undecided = [(family, entry) for family in screened["families"] for entry in family.get("undecided", [])]
    lines += ["", f"{len(undecided)} flips were left undecided, because a probe of their state failed"
              + (":" if undecided else "."), ""]
    for family, (state, pin, message) in undecided:
        lines.append(f"- {family['related']} to {family['pin']}, {'flip of ' + pin if pin else 'the state itself'} "
                     f"at {_state_text(state)}: {message.splitlines()[-1].strip()}")

    # Arcs
    lines += ["", "## Arcs", "",
              "Each row is one conditional arc: a state of the relevant pins in which the arc exists, with its "
              "timing type and sense from the truth table. The sense of a three-state arc follows the input edge "
              "that turns the pad on or off (finding F10). Probe figures are in ns at the middle of the grid; arcs "
              "of one pin pair and type with the same group number agree within half the bound in every figure, "
              "so the tables step measures the group once. The kit column names the kit's tt arcs whose when holds "
              "in the state.", "",
              "| Related | Pin | Type | Sense | when | Group | Probe figures (ns) | Kit twin | Finding |",
              "|---|---|---|---|---|---|---|---|---|"]
    for arc, matched, notes in rows:
        kit_text = "; ".join(f"{entry['kind']} {entry['sense']} when `{entry['when']}` (line {entry['line']})"
                             for entry in matched) or "none"
        lines.append(f"| {arc['related']} | {arc['pin']} | {arc['kind']} | {arc['sense']} | "
                     f"`{arc['when']}` | {arc.get('group', 'not screened')} | "
                     f"{_figure_text(arc.get('figures', {}))} | {kit_text} | {'; '.join(notes)} |")
    lines += ["", f"{len(rows)} arcs were discovered, {sum(1 for _, matched, _ in rows if matched)} of them with a "
              f"kit twin. The kit has {len(delays)} delay arcs.", ""]
    lines += kit_at_probe(kit, corner, screened, rows)
    lines += ["### Kit arcs that the simulation does not show", ""]
    lines += [f"- {entry['related']} to {entry['pin']} {entry['kind']} {entry['sense']} when `{entry['when']}` "
              f"(line {entry['line']})" for entry in missing] or ["None."]
    lines.append("")

    # Trip points
    lines += ["## Receive trip points", "",
              f"The pad was ramped from the low rail to the high one and back over {TRIP_RAMP * 1e6:g} us each way "
              f"at {corner}, with time steps of at most {TRIP_STEP * 1e9:g} ns, and each trip point is the pad "
              "voltage at which the output crosses half of its swing. A DC sweep does not serve: on the extracted "
              "GPIO ngspice takes every sweep value by dynamic gmin stepping, afresh, so the sweep loses the "
              "receiver's hysteresis branch.", "", "| Output | State | Rising (V) | Falling (V) |", "|---|---|---|---|"]
    for pin, trips in screened["trips"].items():
        for state, (rising, falling, *failure) in trips:
            if failure:
                lines.append(f"| {pin} | {_state_text(state)} | failed: {failure[0].splitlines()[-1].strip()} | |")
            else:
                lines.append(f"| {pin} | {_state_text(state)} | {rising:.4f} | {falling:.4f} |")
    lines += ["", "| Output | Pin | Largest move of the rising trip (mV) | Largest move of the falling trip (mV) |",
              "|---|---|---|---|"]
    for pin, trips in screened["trips"].items():
        for flipped, (rising, falling) in trip_moves(trips).items():
            lines.append(f"| {pin} | {flipped} | {rising * 1e3:+.1f} | {falling * 1e3:+.1f} |")
    check = screened.get("trip_check")
    if check and check.get("failed"):
        lines += ["", f"Second simulation: the ramp of twice the length at {check['pin']}, "
                  f"{_state_text(check['state'])}, or its first ramp failed: {check['failed'].splitlines()[-1]}"]
    elif check:
        lines += ["", f"Second simulation: at {check['pin']}, {_state_text(check['state'])}, a ramp of twice the "
                  f"length read {check['again'][0]:.4f} V rising and {check['again'][1]:.4f} V falling, against "
                  f"{check['trips'][0]:.4f} V and {check['trips'][1]:.4f} V "
                  f"({(check['again'][0] - check['trips'][0]) * 1e3:+.2f} mV "
                  f"and {(check['again'][1] - check['trips'][1]) * 1e3:+.2f} mV)."]
    else:
        lines += ["", "No second ramp ran, since no receive state was screened."]
    lines.append("")

    # Hold latch
    lines += ["", "## Hold latch", "",
              "The kit's setup and hold arcs to HLD_H_N assume that the mode and data pins are latched while "
              "HLD_H_N is low. In the kit's Verilog model the data, enable, mode and HLD_OVR latches follow their "
              "inputs only while HLD_H_N is high, and the data and enable latches also while the latched HLD_OVR "
              "is high. A transient in the strong push-pull mode stepped the pins below, each phase "
              f"{HOLD_PHASE * 1e9:g} ns long, with the pad probed by 100 kOhm to ground, and read the pad at the "
              "end of each phase.", "",
              "| Phase | Change | Pad (V) | Level | Level of the Verilog model |", "|---|---|---|---|---|"]
    for phase in screened["hold"]:
        change = ", ".join(f"{pin}={level}" for pin, level in phase["changes"].items()) or "none"
        lines.append(f"| {phase['phase']} | {change} | {phase['volts']:.3f} | {phase['level']} | "
                     f"{phase['latched']} |")
    if screened.get("hold_failure"):
        lines += ["| not run to its end | | | | |", "",
                  f"The hold bench failed, so whether the simulation shows the hold latch is not decided: "
                  f"{screened['hold_failure'].splitlines()[-1].strip()}. The kit's setup and hold arcs are these:", ""]
    else:
        latched = all(phase["level"] == phase["latched"] for phase in screened["hold"])
        lines += ["", f"The simulation {'shows' if latched else 'does not show'} the hold latch in every phase. "
                  "The kit's setup and hold arcs are these:", ""]
    lines += ["| Pin | Related | Type | when |", "|---|---|---|---|"]
    for entry in sorted(checks, key=lambda entry: (entry["related"], entry["pin"], entry["kind"])):
        lines.append(f"| {entry['pin']} | {entry['related']} | {entry['kind']} | `{entry['when']}` |")

    # Cost
    lines += ["", "## Cost of the tables step", "",
              "The tables step simulates each distinct measurement once on the kit's grid of its pin pair, with "
              "one refinement probe a cell and one transient an output edge for three-state arcs. Seconds a point "
              "come from the run `sky130 costs 2026-12-23` (KLU, shared sessions, receive step scaled), as the "
              "kit data file gives them.", "",
              "| Corner | Distinct measurements | Grid points | Transients | Sessions | Core-hours | Kit's whole grid "
              "(core-hours) | Budget |", "|---|---|---|---|---|---|---|---|"]
    costs = {}
    for name in records:
        counted = first_pass(kit, name, screened["arcs"])
        costs[name] = counted
        lines.append(f"| {name} | {counted['tables']} | {counted['points']} | {counted['transients']} | "
                     f"{counted['sessions']} | {counted['core_hours']:.1f} | {counted['kit']['core_hours']:.1f} | "
                     f"{BUDGET_CORE_HOURS:g} |")
    parts = sorted({part for counted in costs.values() for part in counted["parts"]},
                   key=lambda part: (not part.startswith("PAD at"), float(part.split()[2]) if part.startswith("PAD at")
                                     else 0.0, part))
    lines += ["", "The core-hours fall on the grid parts as follows.", "",
              "| Corner | " + " | ".join(parts) + " |", "|---|" + "---|" * len(parts)]
    for name, counted in costs.items():
        lines.append(f"| {name} | " + " | ".join(f"{counted['parts'].get(part, 0.0) / 3600:.1f}" for part in parts)
                     + " |")
    uncovered = costs[corner]["uncovered"]
    if uncovered:
        lines += ["", "Arcs without a kit grid are not counted: "
                  + "; ".join(f"{arc['related']} to {arc['pin']} when `{arc['when']}`" for arc in uncovered) + "."]
    return "\n".join(lines) + "\n", rows, missing, costs


# Data file of the discovered arcs

def _toml_value(value):
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{json.dumps(str(key))} = {_toml_value(item)}" for key, item in value.items()
                                if item is not None) + " }"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:.6g}" if "e" in f"{value:.6g}" or "." in f"{value:.6g}" else f"{value:.6g}.0"
    if isinstance(value, int):
        return str(value)
    return json.dumps(str(value))


def data_file(records, run, command=COMMAND):
    """TOML text of the discovered arcs and the truth table's functions, for the tables step and CI."""
    screened = next(record for record in records.values() if record["families"])
    lines = [f"# Conditional arcs of {PAD}", f"# Generated by `{command}` from the run \"{run}\"; the arcs were screened "
             f"at {screened['corner']}, the truth table taken at {', '.join(records)}", "",
             "[truth]", f"inputs = {_toml_value(screened['inputs'])}", f"corners = {_toml_value(list(records))}"]
    for name, text in screened["functions"].items():
        lines.append(f"{json.dumps(name)} = {json.dumps(text)}")
    for arc in screened["arcs"]:
        lines += ["", "[[arc]]"]
        for key in ("related", "pin", "kind", "sense", "when", "sdf_cond", "state", "tables", "group", "figures"):
            if arc.get(key) is not None:
                lines.append(f"{key} = {_toml_value(arc[key])}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import os
    import sys
    import time

    from .errors import PadModelsError
    from .gpio import discover
    from .kits import load

    parser = argparse.ArgumentParser(prog="padmodels discover",
                                     description="Discover the sky130 GPIO's arcs and write their report.")
    parser.add_argument("--corner", action="append", help="corner of a truth table (default tt, ss and ff)")
    parser.add_argument("--screen", default="tt", help="corner of the relevance screen (default tt)")
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: one per core)")
    parser.add_argument("--report", default="reports/sky130_gpio_arcs.md")
    parser.add_argument("--data", default="src/padmodels/kits/sky130_arcs.toml")
    arguments = parser.parse_args(argv)
    run = os.environ.get("PADMODELS_RUN") or time.strftime("discovery %Y-%m-%d")
    try:
        kit = load("sky130")
        corners = arguments.corner or ["tt", "ss", "ff"]
        if arguments.screen not in corners:
            corners.insert(0, arguments.screen)
        records = {}
        for corner in corners:
            started = time.monotonic()
            record = discover(kit, corner, arguments.build, arguments.jobs, screened=corner == arguments.screen)
            record["seconds"] = time.monotonic() - started
            path = Path(arguments.build) / "discovery" / corner / "record.json"
            write_record(record, path)
            records[corner] = read_record(path)
            print(f"discover: {corner} in {record['seconds']:.0f} s, record {path}", flush=True)
        text, rows, missing, costs = report(kit, records, run)
        write_text(Path(arguments.report), text)
        write_text(Path(arguments.data), data_file(records, run))
        print(f"discover: {len(rows)} arcs, {len(missing)} kit arcs not shown; report {arguments.report}, "
              f"data {arguments.data}")
        for corner, counted in costs.items():
            print(f"discover: {corner} first pass {counted['tables']} measurements, {counted['points']} points, "
                  f"{counted['core_hours']:.1f} core-hours against {BUDGET_CORE_HOURS:g}")
    except PadModelsError as error:
        print(f"padmodels discover: {error}", file=sys.stderr)
        return 1
    return 0


def committed(path=None):
    """The committed data file of the discovered arcs."""
    import tomllib
    from importlib import resources
    source = Path(path) if path else resources.files("padmodels.kits").joinpath("sky130_arcs.toml")
    try:
        data = tomllib.loads(source.read_text())
        data["truth"]["inputs"], data["arc"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DiscoveryError(f"the data file of discovered arcs {source} cannot be read: {error}") from None
    return data


def table_from_functions(truth, pad, receives):
    """The mode table that the committed functions give, in every state."""
    inputs = tuple(truth["inputs"])
    table = modes.ModeTable(inputs, pad, tuple(receives))
    for state in table.states():
        levels = dict(zip(inputs, state))
        table.driven[state] = (1 if modes.evaluate_when(truth["pad 1"], levels) else
                               modes.Z if modes.evaluate_when(truth["pad Z"], levels) else 0)
        for receive in receives:
            for forced in (0, 1):
                table.received[(state, receive, forced)] = modes.evaluate_when(
                    truth[f"{receive} 1, pad forced to {forced}"], levels)
    table.check()
    return table


# Open items of the discovered arcs

PENDING_PREFIX = "padmodels:sky130_arc:"


def pending_key(arc):
    state = ",".join(f"{pin}={level}" for pin, level in arc["state"].items()) or "always"
    return f"{PENDING_PREFIX}{arc['related']}-{arc['pin']}/{arc['kind']}/{state}"


def pending_rows(data):
    """One 'not built:' row an arc of the data file, none of which has a table yet."""
    rows = []
    for arc in data["arc"]:
        when = f"when {arc['when']}" if arc.get("when") else "without a condition"
        group = f", sharing group {arc['group']}" if "group" in arc else ", not screened by transient"
        rows.append(f"{pending_key(arc)}  not built: no table at tt, ss or ff for {arc['related']} to {arc['pin']} "
                    f"{arc['kind']} {arc['sense']} {when}{group}")
    return rows


def pending_faults(data, pending_text):
    """Arcs of the data file without their row in the pending list, and rows of the list without an arc."""
    wanted = {pending_key(arc) for arc in data["arc"]}
    if len(wanted) != len(data["arc"]):
        return ["two arcs of the data file share one pending key"]
    listed = {}
    for number, line in enumerate(pending_text.splitlines(), 1):
        if line.startswith(PENDING_PREFIX):
            key, _, reason = line.partition(" ")
            listed[key] = (number, reason.strip())
    faults = [f"the arc {key} has no row in the pending list" for key in sorted(wanted - set(listed))]
    faults += [f"line {listed[key][0]}: {key} names no discovered arc" for key in sorted(set(listed) - wanted)]
    faults += [f"line {number}: {key} is not 'not built:'" for key, (number, reason) in sorted(listed.items())
               if key in wanted and not reason.startswith("not built:")]
    return faults


SCREEN_PREFIX = "padmodels:sky130_screen:"


def screen_rows(record, run):
    """One 'unmet:' row for each flip or state of the screen left undecided by a failed probe, and one for a
    hold bench that failed."""
    rows = []
    for family in record["families"]:
        for state, pin, message in family.get("undecided", []):
            where = ",".join(f"{name}={level}" for name, level in state.items())
            what = f"the flip of {pin}" if pin else "the state itself"
            rows.append(f"{SCREEN_PREFIX}{family['related']}-{family['pin']}/{pin or 'state'}@{where}  unmet: "
                        f"{what} is undecided at {record['corner']}, since its probe failed in run \"{run}\": "
                        f"{message.splitlines()[-1].strip()}")
    if record.get("hold_failure"):
        rows.append(f"{SCREEN_PREFIX}hold_latch  unmet: whether the simulation shows the hold latch is undecided at "
                    f"{record['corner']}, since the hold bench failed in run \"{run}\": "
                    f"{record['hold_failure'].splitlines()[-1].strip()}")
    return rows
