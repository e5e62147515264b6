# Direct runs of what the sign-off tool does not simulate

import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import benches, kitlib, kits, refine, tables
from ..characterise import Characteriser, check_disabled, check_enabled
from ..options import workers
from ..errors import PadModelsError, SimulationError
from ..spice import Runner
from . import compare, small_signal

# Bound of a capacitance against ngspice
CAPACITANCE_SHARE = 0.05
# Hold after each edge, at least, and in transitions of the table at the point
SHORTEST_WINDOW = 10e-9
WINDOW_TRANSITIONS = 6


class DirectError(PadModelsError):
    """A direct run that cannot be made; it never passes."""


# Boolean expressions of Liberty

def _tokens(text):
    found = re.findall(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()])", text)
    if "".join(found) != re.sub(r"\s+", "", text):
        raise DirectError(f"cannot read the expression {text!r}")
    return found


def evaluate(text, levels):
    """Value (0 or 1) of a Liberty Boolean expression at pin levels; ! and ' negate, & * and juxtaposition
    across a space are and, | and + are or, ^ is exclusive or."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise DirectError(f"the expression {text!r} ends early")
        take()
        if token == "!":
            value = 1 - primary()
        elif token == "(":
            value = either()
            if peek() != ")":
                raise DirectError(f"the expression {text!r} lacks a closing parenthesis")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            if token not in levels:
                raise DirectError(f"the expression {text!r} names {token}, which has no level")
            value = levels[token]
        else:
            raise DirectError(f"unexpected {token!r} in the expression {text!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    # Bind ^ tighter than &, and & tighter than |, as Liberty does
    def exclusive():
        value = primary()
        while peek() == "^":
            take()
            value ^= primary()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*", "!", "(") or (peek() and re.fullmatch(r"[A-Za-z_01][\w\[\]]*", peek())):
            if peek() in ("&", "*"):
                take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    value = either()
    if position != len(tokens):
        raise DirectError(f"unexpected {tokens[position]!r} in the expression {text!r}")
    return value


# Written library

@dataclass
class Pins:
    """What the written library says about a pad's pins."""

    function: dict
    three_state: dict
    capacitance: dict
    direction: dict


def read_pins(path, cell):
    library = kitlib.parse(path)
    group = library.first("cell", cell)
    if group is None:
        raise DirectError(f"{path} has no cell {cell}")
    pins = Pins({}, {}, {}, {})
    for pin in group.all("pin"):
        attributes = pin.attributes
        pins.direction[pin.name] = attributes.get("direction", "")
        for key, store in (("function", pins.function), ("three_state", pins.three_state)):
            if key in attributes:
                store[pin.name] = attributes[key].strip('"')
        found = {key: float(attributes[key]) for key in ("rise_capacitance", "fall_capacitance") if key in attributes}
        if found:
            pins.capacitance[pin.name] = found
    return pins, library


def driver_state(pins, pad_pin, inputs, on, pad_level=None):
    """Input levels at which the pad is driven (on) or off, and, where pad_level is given, driven to it."""
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        off = evaluate(pins.three_state[pad_pin], state) if pad_pin in pins.three_state else 0
        if off == (0 if on else 1):
            if pad_level is None or evaluate(pins.function[pad_pin], state) == pad_level:
                return state
    raise DirectError(f"no input state turns {pad_pin} {'on' if on else 'off'}"
                      + (f" at {pad_level}" if pad_level is not None else ""))


def sample_points(index_1, index_2):
    """Two grid points, and one point at one third of every interval of both axes in every cell of the table."""
    if len(index_1) < 3 or len(index_2) < 3:
        raise DirectError(f"the index {index_1} by {index_2} is too small for points between grid points")
    grid = [("grid", index_1[1], index_2[1]), ("grid", index_1[-2], index_2[-1])]
    return grid + [("third", first, second) for first, second in refine.third_points(index_1, index_2)]


def bound_ratio(table, simulated):
    """|table - ngspice| over the arc bound of 5% or 2 ps, whichever is larger."""
    try:
        return tables.bound_ratio(table, simulated)
    except tables.TableError as error:
        raise DirectError(str(error)) from None


# Runs

class DirectRuns:
    def __init__(self, kit, corner, pad, path, characteriser, progress=print, index=None):
        self.kit, self.corner, self.pad, self.path = kit, corner, pad, path
        self.characteriser, self.progress = characteriser, progress
        self.pins, _ = read_pins(path, pad.name)
        self.tables, _ = compare.read_tables(path, [pad.name])
        self.thresholds = benches.Thresholds.from_header(corner.header)
        self.inputs = tuple(port for port in pad.ports if pad.roles[port] in ("data", "enable"))
        self.index = index if index is not None else refine.Index()
        self.ratios, self.errors, self.worst, self.left_out = [], [], None, []

    def table(self, related, pin, kind, name):
        key = (self.pad.name, related, pin, kind, name, "")
        if key not in self.tables:
            raise DirectError(f"{self.path} has no {name} table of {related} to {pin} {kind}")
        return self.tables[key]

    def written(self, related, pin, kind, edge):
        """True where both tables of an edge are written; False where the refined index left them out."""
        names = refine.EDGE_TABLES[edge]
        present = [(self.pad.name, related, pin, kind, name, "") in self.tables for name in names]
        if all(present):
            return True
        entry = self.index.entries.get((self.pad.name, self.corner.name, related, pin, kind))
        listed = [record for record in (entry.left_out if entry else []) if record["table"] in names]
        if any(present) or not listed:
            missing = [name for name, here in zip(names, present) if not here]
            raise DirectError(f"{self.path} has no {' or '.join(missing)} table of {related} to {pin} {kind}, and the "
                              "refined index does not leave that edge out")
        for record in listed:
            self.left_out.append(f"{related} to {pin} {kind} {record['table']}")
            self.progress(f"direct: {' and '.join(names)} of {related} to {pin} {kind} are left out of the written "
                          f"library, because refinement missed {record['table']} by {record['ratio']:.3f} of the "
                          f"bound (signoff/pending lists it); they are not judged")
        return False

    def window(self, transition):
        return max(SHORTEST_WINDOW, WINDOW_TRANSITIONS * transition)

    def deck(self, bench, held, values, title):
        ties = benches.ties(self.pad, self.corner, held)
        return benches.deck(self.kit, self.pad, self.corner, self.characteriser.netlist(), bench, title,
                            dict(low="0", high="1", ties=ties, **values), self.characteriser.options,
                            header=self.characteriser.header)

    def judge(self, label, table, slew, load, simulated):
        written = tables.interpolate(table.slews, table.loads, table.values, slew, load, table.where)
        ratio = bound_ratio(written, simulated)
        self.ratios.append(ratio)
        if self.worst is None or ratio > self.worst[0]:
            self.worst = (ratio, label, slew, load)
        self.progress(f"direct: {label} at {slew * 1e9:.4g} ns, {load * 1e12:.4g} pF: table {written * 1e12:.1f} ps, "
                      f"ngspice {simulated * 1e12:.1f} ps, {ratio:.3f} of the bound")

    def three_state(self, related, pin, kind):
        bench = "enable" if kind == "three_state_enable" else "disable"
        make = benches.enable_point if bench == "enable" else benches.disable_point
        pad_pin = self.pad.port("pad")
        in_swing, out_swing = self.pad.swing(related, self.corner), self.pad.swing(pin, self.corner)
        on = driver_state(self.pins, pad_pin, self.inputs, on=True)
        input_edge = "rise" if on[related] == 1 else "fall"
        if bench == "disable":
            input_edge = "fall" if input_edge == "rise" else "rise"
        for edge in ("rise", "fall"):
            if not self.written(related, pin, kind, edge):
                continue
            driven = 1 if edge == "rise" else 0
            if bench == "disable":
                driven = 1 - driven
            held = {port: level for port, level in driver_state(self.pins, pad_pin, self.inputs, True, driven).items()
                    if port != related}
            delay = self.table(related, pin, kind, f"cell_{edge}")
            slew = self.table(related, pin, kind, f"{edge}_transition")
            deck = self.deck(bench, held, dict(input=related, output=pin),
                             f"{self.pad.name} direct run {related} to {pin} {kind} {edge} at {self.corner.name}")
            points = {}
            for sort, index_1, index_2 in sample_points(delay.slews, delay.loads):
                transition = tables.interpolate(slew.slews, slew.loads, slew.values, index_1, index_2, slew.where)
                points[(sort, index_1, index_2)] = make(f"{sort} slew={index_1:.6g} load={index_2:.6g}", (related, pin),
                                                        in_swing, out_swing, self.thresholds, index_1, index_2,
                                                        input_edge, edge, self.window(transition))
            found = self.characteriser.runner.run(deck, list(points.values()))
            for (sort, index_1, index_2), point in points.items():
                measured = found[point.name]
                if bench == "enable":
                    check_enabled(deck, point, measured, out_swing, edge)
                    simulated_slew = measured["slew"] / self.thresholds.derate
                else:
                    check_disabled(deck, point, measured)
                    simulated_slew = measured["current_fall"] / self.thresholds.derate
                self.judge(f"{related} to {pin} {kind} cell_{edge} ({sort})", delay, index_1, index_2, measured["delay"])
                self.judge(f"{related} to {pin} {kind} {edge}_transition ({sort})", slew, index_1, index_2,
                           simulated_slew)

    def receive(self, related, pin):
        in_swing, out_swing = self.pad.swing(related, self.corner), self.pad.swing(pin, self.corner)
        held = driver_state(self.pins, related, self.inputs, on=False) if related in self.pins.three_state else {}
        positive = self.pins.function.get(pin) == related
        if not positive and self.pins.function.get(pin) not in (f"!{related}", f"{related}'"):
            raise DirectError(f"the function of {pin} is {self.pins.function.get(pin)!r}, not {related} or its inverse")
        edges = benches.Edges("rise", "fall") if positive else benches.Edges("fall", "rise")
        written = [edge for edge in ("rise", "fall") if self.written(related, pin, "combinational", edge)]
        if not written:
            return
        tables_of = {name: self.table(related, pin, "combinational", name)
                     for edge in written for name in refine.EDGE_TABLES[edge]}
        deck = self.deck("arc", held, dict(input=related, output=pin, probes=""),
                         f"{self.pad.name} direct run {related} to {pin} at {self.corner.name}")
        first = next(iter(tables_of.values()))
        points = {}
        for sort, index_1, index_2 in sample_points(first.slews, first.loads):
            transition = max(tables.interpolate(table.slews, table.loads, table.values, index_1, index_2, table.where)
                             for name, table in tables_of.items() if name.endswith("transition"))
            points[(sort, index_1, index_2)] = benches.arc_point(
                f"{sort} slew={index_1:.6g} load={index_2:.6g}", (related, pin), in_swing, out_swing, self.thresholds,
                index_1, index_2, edges, self.window(max(transition, index_1)))
        found = self.characteriser.runner.run(deck, list(points.values()))
        for (sort, index_1, index_2), point in points.items():
            measured = found[point.name]
            self.characteriser.check_settled(deck, point, measured, out_swing, edges)
            up, down = ("rise", "fall") if positive else ("fall", "rise")
            for key, name in (("delay_up", f"cell_{up}"), ("delay_down", f"cell_{down}")):
                if name in tables_of:
                    self.judge(f"{related} to {pin} {name} ({sort})", tables_of[name], index_1, index_2,
                               measured[key])
            for key, name in (("slew_up", f"{up}_transition"), ("slew_down", f"{down}_transition")):
                if name in tables_of:
                    self.judge(f"{related} to {pin} {name} ({sort})", tables_of[name], index_1, index_2,
                               measured[key] / self.thresholds.derate)

    def capacitance(self, pin):
        """Written rise and fall capacitance of a pin against the second method (small-signal capacitance integrated
        over the swing, plus the charge of any flip), with the driver off for the pad and the pad held as the
        characterisation holds it for the others."""
        pad_pin = self.pad.port("pad")
        if pin not in self.pins.capacitance:
            raise DirectError(f"{self.path} gives {pin} no rise_capacitance and fall_capacitance")
        grids = [table for key, table in sorted(self.tables.items()) if key[2] == pad_pin or key[1] == pin]
        if not grids:
            raise DirectError(f"{self.path} has no table from which to take the load of {pin}")
        first = grids[0]
        load_scale = self.corner.header.capacitance_scale()
        if pin == pad_pin:
            held, load_node, load = driver_state(self.pins, pad_pin, self.inputs, on=False), None, 0.0
        elif self.pad.roles[pin] == "data":
            held, load_node, load = driver_state(self.pins, pad_pin, self.inputs, on=True), pad_pin, first.loads[0]
        else:
            held, load_node, load = {port: 0 for port in self.inputs}, pad_pin, first.loads[0]
        held = {port: level for port, level in held.items() if port != pin}
        swing = self.pad.swing(pin, self.corner)
        deck = self.deck("capacitance", held, dict(input=pin, load_node=load_node or "unloaded"),
                         f"{self.pad.name} direct run {pin} small-signal capacitance at {self.corner.name}")

        # Measure the small-signal integral and the flip charge of each edge
        found = small_signal.measure_edges(self.characteriser.runner, deck, swing, load)
        values, span, femto = found.values, swing[1] - swing[0], 1e-15
        bottom, top = found.window
        negative = sorted(bias for bias, value in values.items() if value < 0)
        self.progress(f"direct: {pin} small-signal at {small_signal.FREQUENCY / 1e6:g} MHz over {len(values)} biases "
                      f"from {swing[0]:.4g} to {swing[1]:.4g} V: {found.small_signal / load_scale:.5g} (library "
                      f"units, {found.small_signal * span / femto:.4g} fC), C(V) from "
                      f"{min(values.values()) / load_scale:.5g} to {max(values.values()) / load_scale:.5g}; "
                      f"{100 * found.share:.3f}% apart at a tenth of the frequency")
        if negative:
            self.progress(f"direct: {pin} reads a negative small-signal capacitance at {len(negative)} biases from "
                          f"{negative[0]:.4g} to {negative[-1]:.4g} V, inside the step window, where a stage "
                          "regenerates")
        self.progress(f"direct: {pin} trips at {found.trips['rise']:.4g} V rising and {found.trips['fall']:.4g} V "
                      f"falling on a {small_signal.RAMP * 1e9:g} ns ramp; step window {bottom:.4g} to {top:.4g} V, "
                      f"stepped {found.steps['rise'] / femto:.4g} fC rising and {found.steps['fall'] / femto:.4g} fC "
                      f"falling ({100 * found.closure:.2f}% apart) against {found.inside / femto:.4g} fC small-signal")
        for edge, name in (("rise", "rise_capacitance"), ("fall", "fall_capacitance")):
            written, second = self.pins.capacitance[pin][name], found.capacitance[edge] / load_scale
            error = small_signal.relative_error(written, second, f"{self.path} {pin} {name}")
            self.errors.append((error, f"{pin} {name}"))
            self.progress(f"direct: {pin} {name}: table {written:.5g}, second method {second:.5g} (library units) "
                          f"= small-signal {found.small_signal * span / femto:.4g} fC + flip "
                          f"{found.flips[edge] / femto:.4g} fC over {span:.4g} V, {100 * error:.2f}% apart")

    def truth(self):
        """Pad readings of a DC truth table against the written function and three_state; mismatch count."""
        table = self.characteriser.truth_table(self.pad, self.corner)
        pad_pin = self.pad.port("pad")
        mismatches = 0
        for state in table.states():
            levels = table.state(state)
            off = evaluate(self.pins.three_state[pad_pin], levels) if pad_pin in self.pins.three_state else 0
            expected = "Z" if off else evaluate(self.pins.function[pad_pin], levels) if pad_pin in self.pins.function \
                else "Z"
            if expected != table.driven[state]:
                mismatches += 1
            self.progress(f"direct: truth table {levels}: pad reads {table.driven[state]}, the library gives {expected}")
        return mismatches


def parser():
    top = argparse.ArgumentParser(prog="padmodels direct",
                                  description="Run fresh transistor simulations of the arcs and capacitances that the "
                                              "sign-off tool leaves out, at grid points and between them.")
    top.add_argument("--cell", required=True)
    top.add_argument("--kit", default="sg13g2")
    top.add_argument("--lib", default="build/lib/{corner}/{cell}.lib")
    top.add_argument("--arc", action="append", default=[], help="RELATED:PIN:TIMING_TYPE; repeat for more")
    top.add_argument("--capacitance", action="append", default=[], help="pin; repeat for more")
    top.add_argument("--truth", action="store_true", help="compare a DC truth table with function and three_state")
    top.add_argument("-j", "--jobs", type=workers, default=None,
                     help="ngspice workers outside the sign-off tool (default: one per core); under the tool the "
                          "bench's OMP_NUM_THREADS is taken")
    return top


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DirectError(f"{name} is not set; the direct runs take the corner, header and netlist from the "
                          "sign-off tool")
    return value


def worker_count(jobs, environment=None):
    """ngspice workers: the cores that the sign-off tool gives the bench, or else -j (None for one per core)."""
    environment = os.environ if environment is None else environment
    if not environment.get("SIGNOFF_DIR"):
        return jobs
    text = environment.get("OMP_NUM_THREADS")
    if text is None or not re.fullmatch(r"[0-9]+", text.strip()) or int(text) < 1:
        raise DirectError(f"OMP_NUM_THREADS is {text!r} under the sign-off tool; it must be the positive count of "
                          "cores that the tool gives the bench")
    if jobs is not None and jobs != int(text):
        raise DirectError(f"-j {jobs} differs from the {int(text)} cores that the sign-off tool gives the bench "
                          "(OMP_NUM_THREADS); leave out -j under the tool")
    return int(text)


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        corner_name = environment("SIGNOFF_CORNER")
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR")) / "padmodels"
        kit = kits.load(arguments.kit)
        corner, pad = kit.corner(corner_name), kit.pad(arguments.cell)
        path = Path(arguments.lib.format(corner=corner_name, cell=arguments.cell))
        if not path.is_file():
            raise DirectError(f"written library {path} not found")
        runner = Runner(folder, worker_count(arguments.jobs), kit.data["kit"]["session_points"])
        characteriser = Characteriser(kit, runner, folder, kit.data["kit"].get("options", ""), netlist=netlist,
                                      header=header)
        runs = DirectRuns(kit, corner, pad, path, characteriser, progress=lambda line: print(line, flush=True),
                          index=kit.refined_index().check_kit(kit))
        for arc in arguments.arc:
            related, pin, kind = arc.split(":")
            if kind in ("three_state_enable", "three_state_disable"):
                runs.three_state(related, pin, kind)
            elif kind == "combinational" and pad.roles.get(related) == "pad":
                runs.receive(related, pin)
            else:
                raise DirectError(f"direct runs of {arc} are not built")
        for pin in arguments.capacitance:
            runs.capacitance(pin)
        mismatches = runs.truth() if arguments.truth else None
    except (PadModelsError, SimulationError, ValueError, OSError) as error:
        print(f"padmodels direct: {error}", file=sys.stderr)
        return 1
    print(f"direct: {len(runs.ratios)} delays and slews, {len(runs.errors)} capacitances of {arguments.cell} at "
          f"{corner_name} against ngspice")
    for table in runs.left_out:
        print(f"direct: left out of the written library and not judged: {table}")
    if runs.ratios:
        ratio, label, slew, load = runs.worst
        print(f"direct: worst {label} at {slew * 1e9:.4g} ns, {load * 1e12:.4g} pF: {ratio:.4f} of the bound")
        print(f"bound_ratio = {max(runs.ratios):.4f}")
    if runs.errors:
        error, label = small_signal.worst(runs.errors)
        print(f"direct: worst capacitance {label}, {100 * error:.3f}% from the second method")
        print(f"capacitance_error_pct = {100 * error:.3f}")
    if mismatches is not None:
        print(f"logic_mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
