# sky130 GPIO arc discovery

import dataclasses
import itertools
import json
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import arcs, benches, characterise, modes, spice
from .discovery import DiscoveryError
from .errors import SimulationError
from .spice import Point, Runner

PAD = "sky130_fd_io__top_gpiov2"

# Probe of the truth table, ohms
PROBE = 100e3

# Operating points a session; each takes about 2 s after a 12 s load of the extracted netlist
OP_POINTS = 128


class Bench:
    """The GPIO at one corner on the extracted netlist, with its pins by role."""

    def __init__(self, kit, corner, build, progress=print):
        self.kit, self.corner, self.build = kit, kit.corner(corner), Path(build)
        self.pad = kit.pad(PAD)
        self.progress = progress
        self.netlist = kit.netlist("extracted", self.build.resolve(), progress)
        roles = self.pad.roles
        self.output = self.pad.port("pad")
        self.data, self.enable = self.pad.port("data"), self.pad.port("enable")
        self.modes = tuple(port for port in kit.data["roles"] if roles.get(port) == "mode")
        self.inputs = (self.data, self.enable, *self.modes)
        self.receives = tuple(port for port in self.pad.ports if roles[port] == "receive")
        self.static = {port: kit.level(port) for port in self.pad.ports if roles[port] == "static"}

    def swing(self, port):
        return self.pad.swing(port, self.corner)

    def holds(self):
        """1 GOhm from each pass-through port to ground, so that no node floats."""
        return "\n".join(f"Rhold_{port} {port} 0 {self.kit.hold:g}" for port in self.pad.ports
                         if self.pad.roles[port] == "pass-through")

    def ties(self, levels):
        return benches.ties(self.pad, self.corner, {**self.static, **levels}) + "\n" + self.holds()

    def deck(self, bench, title, values, name=None):
        """A bench deck; name, where given, sets it apart from the other decks of the same bench."""
        deck = benches.deck(self.kit, self.pad, self.corner, self.netlist, bench,
                            f"{PAD} {title} at {self.corner.name}", values, self.kit.options)
        if name:
            deck = dataclasses.replace(deck, name=f"{deck.name}.{re.sub(r'[^A-Za-z0-9_.-]+', '', name)}")
        return deck

    def alters(self, levels):
        return [f"alter vtie_{port} dc = {benches.number(self.swing(port)[level])}" for port, level in levels.items()]


# Truth table

def state_label(inputs, state):
    return " ".join(f"{pin}={level}" for pin, level in zip(inputs, state))


def truth_points(bench, states):
    """Four operating points a state: the pad under a 100 kOhm probe to each rail, then forced to each rail."""
    points = []
    for state in states:
        label = state_label(bench.inputs, state)
        for way, resistance in (("probe", f"{PROBE / 1e3:g}k"), ("forced", "1m")):
            for rail in (0, 1):
                prints = [f"let pad_level = v({bench.output})", "print pad_level"]
                measures = ["pad_level"]
                for number, receive in enumerate(bench.receives):
                    prints += [f"let receive_{number} = v({receive})", f"print receive_{number}"]
                    measures.append(f"receive_{number}")
                lines = "\n".join([*bench.alters(dict(zip(bench.inputs, state))), f"alter rprobe = {resistance}",
                                   f"alter vprobe dc = {benches.number(bench.swing(bench.output)[rail])}", "op",
                                   *prints])
                points.append(Point(f"{label} {way}={rail}", lines, tuple(measures), analysis="op"))
    return points


def truth_table(bench, runner, states=None):
    """The mode table over every state of the data, enable and mode pins, or over the states given."""
    table = modes.ModeTable(bench.inputs, bench.output, bench.receives)
    states = table.states() if states is None else [tuple(state) for state in states]
    deck = bench.deck("truth", "truth table", dict(output=bench.output,
                                                   ties=bench.ties({pin: 0 for pin in bench.inputs})))
    values = runner.run(deck, truth_points(bench, states),
                        progress=lambda done, total: bench.progress(f"  {deck.name}: {done}/{total} points"))
    volts = {}
    swings = {receive: bench.swing(receive) for receive in bench.receives}
    for state in states:
        label = state_label(bench.inputs, state)
        read = {(way, rail): values[f"{label} {way}={rail}"] for way in ("probe", "forced") for rail in (0, 1)}
        pad_volts = (read[("probe", 0)]["pad_level"], read[("probe", 1)]["pad_level"])
        receive_volts = {(receive, rail): read[("forced", rail)][f"receive_{number}"]
                         for number, receive in enumerate(bench.receives) for rail in (0, 1)}
        where = f"{deck.name}, state {label}"
        driven, received = modes.read_state(pad_volts, receive_volts, bench.swing(bench.output), swings, where)
        table.driven[state] = driven
        for (receive, rail), level in received.items():
            table.received[(state, receive, rail)] = level
        volts[state] = {"pad": list(pad_volts), **{f"{receive} forced={rail}": value
                                                   for (receive, rail), value in receive_volts.items()}}
    return table, volts


def write_table(table, volts, path):
    rows = []
    for state, driven in table.driven.items():
        rows.append({"state": list(state), "pad": str(driven),
                     "received": {f"{receive}/{rail}": table.received[(state, receive, rail)]
                                  for receive in table.receives for rail in (0, 1)},
                     "volts": volts[state]})
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"inputs": list(table.inputs), "pad": table.pad, "receives": list(table.receives),
                                "rows": rows}, indent=1))


def read_table(path):
    data = json.loads(Path(path).read_text())
    table = modes.ModeTable(tuple(data["inputs"]), data["pad"], tuple(data["receives"]))
    for row in data["rows"]:
        state = tuple(row["state"])
        table.driven[state] = modes.Z if row["pad"] == modes.Z else int(row["pad"])
        for key, level in row["received"].items():
            receive, rail = key.split("/")
            table.received[(state, receive, int(rail))] = level
    return table


# Families of the GPIO's arcs

def families(bench):
    """Data to pad, enable to pad and pad to each receive output, as the architecture's candidate arcs.

    The enable arcs take the data pin as the selector of their output edge. The receive arcs are taken with the
    driver off (the enable at its off level, found from the truth table) and the data pin low."""
    found = [modes.Family(bench.data, bench.output, (bench.enable, *bench.modes)),
             modes.Family(bench.enable, bench.output, bench.modes, selector=bench.data)]
    for receive in bench.receives:
        found.append(modes.Family(bench.output, receive, bench.modes,
                                  held=((bench.enable, bench.off_level), (bench.data, 0))))
    return found


def mode_families(bench, table):
    """Mode pins that change a receive output with the pad forced, each as a family over the other modes and the
    forced pad level."""
    found = []
    for receive in bench.receives:
        for pin in bench.modes:
            others = tuple(mode for mode in bench.modes if mode != pin)
            family = modes.Family(pin, receive, (bench.output, *others),
                                  held=((bench.enable, bench.off_level), (bench.data, 0)))
            if any(modes.transitions(table, family, state) for state in modes.condition_states(family)):
                found.append(family)
    return found


def off_level(table, enable):
    """The enable level at which the pad reads Z in every state."""
    position = table.inputs.index(enable)
    for level in (0, 1):
        if all(table.driven[state] == modes.Z for state in table.states() if state[position] == level):
            return level
    raise DiscoveryError(f"the pad reads Z at neither level of {enable} in every state")


# Points that failed

class Failures:
    """Points that failed in an earlier run, by cache key, so that a point that hung past the guard is not run
    again with the same deck, point, ngspice and files; a failed point fails again at once with its message."""

    def __init__(self, path):
        self.path, self.lock = Path(path), threading.Lock()
        try:
            self.known = json.loads(self.path.read_text()) if self.path.is_file() else {}
        except json.JSONDecodeError as error:
            raise DiscoveryError(f"the failed-point list {self.path} cannot be read: {error}") from None
        if not isinstance(self.known, dict) or not all(isinstance(value, str) for value in self.known.values()):
            raise DiscoveryError(f"the failed-point list {self.path} is not a map of keys to messages")

    @staticmethod
    def key(runner, deck, point):
        files = spice.files_read(deck.circuit, deck.spiceinit, {**os.environ, **deck.environment},
                                 runner.runs / "worker-0")
        return spice.cache_key(deck, point, runner.version, files)

    def run(self, runner, deck, points, failed):
        """runner.run of the points not known to fail; failed gains {point name: message} of each failure."""
        keys = {point.name: self.key(runner, deck, point) for point in points}
        for point in points:
            if keys[point.name] in self.known:
                failed[point.name] = f"{self.known[keys[point.name]]} (failed in an earlier run, not run again)"
        fresh = {}
        values = runner.run(deck, [point for point in points if point.name not in failed], failed=fresh)
        if fresh:
            with self.lock:
                self.known.update({keys[name]: message for name, message in fresh.items()})
                self.path.parent.mkdir(parents=True, exist_ok=True)
                self.path.write_text(json.dumps(self.known, indent=1, sort_keys=True))
            failed.update(fresh)
        return values


# Probe points at the middle of the kit grid

# Settle windows after each edge, tried in turn until the output has settled; a count, not a time limit
WINDOWS = (20e-9, 320e-9)

# A first window of this many time constants of the pad's output resistance into its load, where that is longer
# than the first window; the resistance is read from the truth table's probes, and the pad adds the extracted
# GPIO's own 1.99 pF (finding F13)
WINDOW_TAUS = 10
PAD_CAPACITANCE = 2e-12


def middle(values):
    return values[(len(values) - 1) // 2]


def state_key(state):
    return tuple(sorted(state.items()))


def key_label(key):
    return " ".join(f"{pin}={level}" for pin, level in key)


class Probes:
    """Transients of one family's arcs at the middle of the kit grid, one deck a bench kind."""

    def __init__(self, bench, runner):
        self.bench, self.runner = bench, runner
        header = bench.corner.header
        self.thresholds = benches.Thresholds.from_header(header)
        self.time_scale, self.load_scale = header.time_scale(), header.capacitance_scale()
        self.external = bench.kit.load_index(bench.corner.name).external
        self.grids = bench.kit.grids(PAD, bench.corner.name)
        self.decks = {}
        self.count = 0
        self.lock = threading.Lock()
        # {(related, pin, state key): message} of each condition state whose probe failed
        self.failed = {}
        self.failures = Failures(bench.build / "discovery" / bench.corner.name / "failed.json")

    def place(self, family):
        """(slew in seconds, load in farads) at the middle of the kit grid of the family's pin pair."""
        keys = [key for key in self.grids if key[:2] == (family.related, family.pin)]
        if not keys:
            return None
        slews, loads = self.grids[sorted(keys)[0]]
        if family.pin == self.bench.output:
            loads = self.external
        return middle(slews) * self.time_scale, middle(loads) * self.load_scale

    def deck(self, family, kind):
        bench = "arc" if kind.startswith("combinational") else "enable" if "enable" in kind else "disable"
        with self.lock:
            return bench, self._deck(family, bench)

    def _deck(self, family, bench):
        if (family, bench) not in self.decks:
            levels = {pin: 0 for pin in self.bench.inputs if pin != family.related}
            ties = self.bench.ties(levels)
            if self.forces(family):
                ties += f"\nVforce {self.bench.output} 0 0"
            values = dict(input=family.related, output=family.pin, low="0", high="1", ties=ties, probes="")
            self.decks[(family, bench)] = self.bench.deck(bench, f"{family.related} to {family.pin} probe", values,
                                                          f"{family.related}-{family.pin}")
        return self.decks[(family, bench)]

    def resistance(self, family, table, levels, selector=None):
        """The largest output resistance of the driven pad among the states that a case steps through, from the
        truth table's 100 kOhm probes; 0 where the bench drives no pad. selector, where given, holds the family's
        selector at that level."""
        volts = getattr(self.bench, "volts", None)
        if family.pin != self.bench.output or volts is None:
            return 0.0
        low, high = self.bench.swing(self.bench.output)
        found = 0.0
        selectors = (selector,) if selector is not None else (0, 1) if family.selector else (None,)
        for related, level in itertools.product((0, 1), selectors):
            full = {**levels, family.related: related}
            if family.selector:
                full[family.selector] = level
            state = table.levels(full)
            reading, (under_low, under_high) = table.driven[state], volts[state]["pad"]
            if reading == 0:
                found = max(found, PROBE * (under_high - low) / (high - under_high))
            elif reading == 1:
                found = max(found, PROBE * (high - under_low) / (under_low - low))
        return found

    def first_window(self, family, table, state, selector=None):
        slew, load = self.place(family)
        resistance = self.resistance(family, table, {**dict(family.held), **state}, selector)
        return max(WINDOWS[0], float(benches.number(WINDOW_TAUS * resistance * (load + PAD_CAPACITANCE))))

    @staticmethod
    def window(first, tries):
        """The window of a bench's try, from its first window."""
        return first if tries == 0 else max(first * WINDOWS[tries] / WINDOWS[0], WINDOWS[tries])

    def requests(self, family, table, state, tries=0):
        """(deck, point, reader) of every bench that one condition state's arcs need, at the window of a try.

        A disable bench holds the pad by a source, so its window does not follow the driver's resistance."""
        slew, load = self.place(family)
        levels = {**dict(family.held), **state}
        found = []
        for kind, tables in modes.kinds(modes.transitions(table, family, state)).items():
            bench, deck = self.deck(family, kind)
            swings = (self.bench.swing(family.related), self.bench.swing(family.pin))
            nodes = (family.related, family.pin)
            if bench == "arc":
                window = self.window(self.first_window(family, table, state), tries)
                label = f"{key_label(state_key(state))} {kind} window={window:g}"
                if len(tables) != 2:
                    raise DiscoveryError(f"{family.related} to {family.pin} {kind} at {label} has one edge, which "
                                         "no probe bench measures")
                up = next(edge.output for edge in tables.values() if edge.input == "rise")
                edges = benches.Edges(up, "fall" if up == "rise" else "rise")
                point = benches.arc_point(label, nodes, swings[0], swings[1], self.thresholds, slew, load, edges,
                                          window)
                found.append((deck, self._with_levels(point, levels, family), self._reader(bench, kind, edges)))
                continue
            for output, edge in tables.items():
                make = benches.enable_point if bench == "enable" else benches.disable_point
                extra = {family.selector: edge.selector} if family.selector else {}
                first = WINDOWS[0] if bench == "disable" else self.first_window(family, table, state, edge.selector)
                window = self.window(first, tries)
                label = f"{key_label(state_key(state))} {kind} window={window:g}"
                point = make(f"{label} {output}", nodes, swings[0], swings[1], self.thresholds, slew, load,
                             edge.input, output, window)
                found.append((deck, self._with_levels(point, {**levels, **extra}, family),
                              self._reader(bench, kind, output)))
        return found

    def forces(self, family):
        """Whether a family's benches hold the pad at a forced level, as for a mode pin to a receive output."""
        return self.bench.output not in (family.related, family.pin)

    def _with_levels(self, point, levels, family):
        alters = self.bench.alters({pin: level for pin, level in levels.items()
                                    if pin != family.related and pin in self.bench.inputs})
        if self.forces(family):
            volts = self.bench.swing(self.bench.output)[levels[self.bench.output]]
            alters.append(f"alter vforce dc = {benches.number(volts)}")
        point.lines = "\n".join([*alters, point.lines])
        return point

    def _reader(self, bench, kind, edges):
        """Figures {kind table: seconds} of a measured point, after the checks of its bench."""
        derate = self.thresholds.derate

        def read(deck, point, measured, swing):
            if bench == "arc":
                characterise.Characteriser.check_settled(deck, point, measured, swing, edges)
                return {f"{kind} cell_{edges.up}": measured["delay_up"],
                        f"{kind} cell_{edges.down}": measured["delay_down"],
                        f"{kind} {edges.up}_transition": measured["slew_up"] / derate,
                        f"{kind} {edges.down}_transition": measured["slew_down"] / derate}
            if bench == "enable":
                characterise.check_enabled(deck, point, measured, swing, edges)
                return {f"{kind} cell_{edges}": measured["delay"],
                        f"{kind} {edges}_transition": measured["slew"] / derate}
            characterise.check_disabled(deck, point, measured)
            return {f"{kind} cell_{edges}": measured["delay"],
                    f"{kind} {edges}_transition": measured["current_fall"] / derate}
        return read

    def measure(self, family, table, states):
        """{state key: figures} of each condition state; a bench whose output has not settled runs again with the
        next window."""
        figures = {state_key(state): {} for state in states}
        waiting = [(state, number) for state in states for number in range(len(self.requests(family, table, state)))]
        swing = self.bench.swing(family.pin)
        for tries in range(len(WINDOWS)):
            requests = [(state, self.requests(family, table, state, tries)[number]) for state, number in waiting]
            by_deck = {}
            for _, (deck, point, _) in requests:
                by_deck.setdefault(deck.name, (deck, []))[1].append(point)
            failed = {name: {} for name in by_deck}
            with ThreadPoolExecutor(max_workers=max(1, len(by_deck))) as pool:
                runs = list(pool.map(lambda name: self.failures.run(self.runner, *by_deck[name], failed[name]),
                                     by_deck))
            values = dict(zip(by_deck, runs))
            self.count += len(requests)
            unsettled = []
            for (state, (deck, point, read)), place in zip(requests, waiting):
                if point.name in failed[deck.name]:
                    # A point that failed (a hang past the guard, say) leaves its state undecided
                    with self.lock:
                        self.failed[(family.related, family.pin, state_key(state))] = failed[deck.name][point.name]
                    figures[state_key(state)] = None
                    continue
                if figures[state_key(state)] is None:
                    continue
                try:
                    figures[state_key(state)].update(read(deck, point, values[deck.name][point.name], swing))
                except SimulationError as error:
                    if tries == len(WINDOWS) - 1:
                        raise
                    self.bench.progress(f"  not settled, next window: {error}")
                    unsettled.append(place)
            waiting = [place for place in unsettled if figures[state_key(place[0])] is not None]
            if not waiting:
                break
        return {key: values for key, values in figures.items() if values is not None}


# Relevance screen and conditional arcs

def screen(probes, table, family, screened=True):
    """Relevant pins, conditional states, their probe figures and the states that share one measurement.

    Pins that change the truth-table rows are relevant at once. Each other condition pin is flipped alone from
    every existing state of the row pins, and is relevant where the flip moves a probe figure past half the
    bound (finding F8). The conditional states are the existing states of the relevant pins."""
    rows = modes.row_pins(table, family)
    candidates = tuple(pin for pin in family.conditions if pin not in rows)
    base = {pin: 0 for pin in family.conditions}
    found = {"family": family, "row_pins": rows, "candidates": candidates, "moves": {}, "place": probes.place(family)}
    existing = modes.existing(table, family, rows, base)
    if not existing:
        found.update(relevant=rows, states=[], figures={}, groups={})
        return found
    if not screened or probes.place(family) is None:
        found.update(relevant=rows, states=existing, figures={}, groups={}, screened=False)
        return found

    # Flip each candidate pin alone from every existing state of the row pins
    cases = {}
    for state in existing:
        cases[(state_key(state), None)] = state
        for pin in candidates:
            cases[(state_key(state), pin)] = modes.flip(state, pin)
    figures = probes.measure(family, table, list({state_key(state): state for state in cases.values()}.values()))
    # A flip whose base or flipped probe failed leaves that pin undecided in that state
    def failure(key):
        return probes.failed[(family.related, family.pin, key)]

    undecided = {}
    for (key, pin), state in cases.items():
        for side in (key, state_key(state)):
            if side not in figures:
                undecided.setdefault((key, pin), failure(side))
    moves = modes.relevant_pins({case: figures[state_key(state)] for case, state in cases.items()
                                 if case not in undecided and (case[0], None) not in undecided}, candidates)
    relevant = tuple(pin for pin in family.conditions if pin in rows or pin in moves)

    # Measure the conditional states that the screen did not reach
    states = modes.existing(table, family, relevant, base)
    missing = [state for state in states if state_key(state) not in figures
               and (family.related, family.pin, state_key(state)) not in probes.failed]
    figures.update(probes.measure(family, table, missing))
    for state in states:
        if state_key(state) not in figures:
            undecided.setdefault((state_key(state), None), failure(state_key(state)))
    conditional = {state_key(state): figures[state_key(state)] for state in states if state_key(state) in figures}
    found["undecided"] = [(dict(key), pin, message) for (key, pin), message in undecided.items()]

    # Group the states of each timing type whose figures agree
    groups = {}
    for key, values in conditional.items():
        for kind in {name.split()[0] for name in values}:
            groups.setdefault(kind, {})[key] = {name: value for name, value in values.items()
                                                 if name.split()[0] == kind}
    found.update(relevant=relevant, states=states, figures=figures, moves=moves, screened=True,
                 groups={kind: modes.sharing(members) for kind, members in groups.items()})
    return found


# Receive trip points

# The pad ramps from the low rail to the high one and back over TRIP_RAMP each way, with time steps of at most
# TRIP_STEP (3.3 mV of pad). ngspice's DC sweep of the extracted GPIO needs dynamic gmin stepping at every value
# (Newton from the last value does not converge, with itl2 up to 400), so each value starts afresh and the sweep
# loses the receiver's hysteresis branch: at DM=110, tt, a DC sweep in 0.1 V steps read 1.25 V both ways where a
# 10 us ramp reads 1.861 V rising and 1.268 V falling. The ramp moves 0.33 mV a nanosecond, so a receiver that
# answers in a few nanoseconds lags the pad by about a millivolt; a second ramp of twice the length checks it.
TRIP_RAMP = 10e-6
TRIP_STEP = 10e-9
TRIP_SETTLE = 1e-6


def trip_point(name, pins, input_node, swing, middle_level, ramp):
    """A slow ramp of the pad up and back down, with the pad voltage at which each pin crosses middle_level;
    pins is {number of the measure: pin}."""
    low, high = swing
    start = 100e-9
    top = start + ramp + TRIP_SETTLE
    stop = top + ramp + TRIP_SETTLE
    lines = ["alter cload = 0",
             f"alter @vin[pulse] = [ {benches.number(low)} {benches.number(high)} {benches.number(start)} "
             f"{benches.number(ramp)} {benches.number(ramp)} {benches.number(TRIP_SETTLE)} "
             f"{benches.number(2 * stop)} ]",
             f"tran {benches.number(TRIP_STEP)} {benches.number(stop)}",
             f"meas tran up_end find v({input_node}) at={benches.number(top - TRIP_SETTLE / 2)}",
             f"meas tran down_end find v({input_node}) at={benches.number(stop - TRIP_SETTLE / 2)}"]
    measures = ["up_end", "down_end"]
    for number, pin in pins.items():
        level = benches.number(middle_level[pin])
        lines += [f"meas tran trip_up_{number} find v({input_node}) when v({pin})={level} rise=1",
                  f"meas tran trip_down_{number} find v({input_node}) when v({pin})={level} fall=1"]
        measures += [f"trip_up_{number}", f"trip_down_{number}"]
    return Point(name, "\n".join(lines), tuple(measures), stop)


def trip_states(result):
    """The conditional states of a receive family and each of them with one screened pin that is not relevant
    flipped, since a forced rail shows no difference between the states of those pins."""
    found = {}
    flipped_pins = [pin for pin in result.get("candidates", ()) if pin not in result.get("relevant", ())]
    for state in result["states"]:
        found[state_key(state)] = state
        for pin in flipped_pins:
            flipped = modes.flip(state, pin)
            found.setdefault(state_key(flipped), flipped)
    return list(found.values())


def trip_points(probes, receive_results, ramp=TRIP_RAMP):
    """{pin: {state key: (rising trip, falling trip)}} of the receive outputs, from one slow ramp of the pad a
    condition state; each ramp measures every receive output whose arc exists in that state."""
    bench = probes.bench
    if not receive_results:
        return {}
    held = {dict(result["family"].held) == dict(receive_results[0]["family"].held) for result in receive_results}
    if held != {True}:
        raise DiscoveryError("the receive families hold different pins, so one ramp cannot serve them")
    family = receive_results[0]["family"]
    pins = [result["family"].pin for result in receive_results]
    middle_level = {pin: sum(bench.swing(pin)) / 2 for pin in pins}
    deck = bench.deck("arc", f"{family.related} trip points",
                      dict(input=family.related, output=pins[0], low="0", high="1", probes="",
                           ties=bench.ties({pin: 0 for pin in bench.inputs})), f"trip-{family.related}")
    states = {}
    for result in receive_results:
        for state in trip_states(result):
            states.setdefault(state_key(state), (state, []))[1].append(result["family"].pin)
    points = {}
    for key, (state, wanted) in states.items():
        measured_pins = {number: pin for number, pin in enumerate(pins) if pin in wanted}
        point = trip_point(f"{key_label(key)} ramp={ramp:g}", measured_pins, family.related,
                           bench.swing(family.related), middle_level, ramp)
        point.lines = "\n".join([*bench.alters({**dict(family.held), **state}), point.lines])
        points[key] = point
    failures, failed = getattr(probes, "failures", None), {}
    values = (failures.run(probes.runner, deck, list(points.values()), failed) if failures
              else bench_run(bench, probes.runner, deck, list(points.values())))
    low, high = bench.swing(family.related)
    found = {pin: {} for pin in pins}
    for key, (state, wanted) in states.items():
        point = points[key]
        if point.name in failed:
            # A ramp that failed leaves its trips undecided; the report names it
            for pin in wanted:
                found[pin][key] = (None, None, failed[point.name])
            continue
        measured = values[point.name]
        for name, end in (("up_end", high), ("down_end", low)):
            if abs(measured[name] - end) > 1e-3:
                raise SimulationError(f"{deck.name}, point {point.name}: the ramp reached {measured[name]:.4g} V, "
                                      f"not {end:.4g} V")
        for number, pin in enumerate(pins):
            if pin in wanted:
                found[pin][key] = (measured[f"trip_up_{number}"], measured[f"trip_down_{number}"])
    return found


def bench_run(bench, runner, deck, points):
    return runner.run(deck, points,
                      progress=lambda done, total: bench.progress(f"  {deck.name}: {done}/{total} points"))


# Hold latch

# Phases of the hold bench: (name, changes at the start of the phase, pad level that the kit's Verilog model
# gives, whose LATCH_out, LATCH_dm and LATCH_hld_ovr blocks follow their inputs only while HLD_H_N is high, and
# LATCH_out also while the latched HLD_OVR is high)
HOLD_PHASES = (
    ("driven high", {}, 1),
    ("hold asserted", {"HLD_H_N": 0}, 1),
    ("data low while held", {"OUT": 0}, 1),
    ("override raised while held", {"HLD_OVR": 1}, 1),
    ("hold released", {"HLD_H_N": 1}, 0),
    ("hold asserted with override", {"HLD_H_N": 0}, 0),
    ("data high while held with override", {"OUT": 1}, 1),
    ("open-drain mode while held", {"DM[1]": 0}, 1),
)
HOLD_PHASE = 40e-9
HOLD_EDGE = 0.5e-9


def hold_bench(bench, state):
    """(deck, point) of the hold bench, driven from state with HLD_H_N high at the start."""
    start = {**state, "HLD_H_N": 1, "HLD_OVR": 0, "OUT": 1}
    changed = sorted({pin for _, changes, _ in HOLD_PHASES for pin in changes})
    levels = {pin: level for pin, level in {**bench.static, **start}.items() if pin not in changed}
    sources = []
    for pin in changed:
        low, high = bench.swing(pin)
        level, times = start[pin], [f"0 {benches.number(high if start[pin] else low)}"]
        for number, (_, changes, _) in enumerate(HOLD_PHASES):
            if pin in changes and changes[pin] != level:
                at = number * HOLD_PHASE
                times.append(f"{benches.number(at)} {benches.number(high if level else low)}")
                level = changes[pin]
                times.append(f"{benches.number(at + HOLD_EDGE)} {benches.number(high if level else low)}")
        sources.append(f"Vtie_{pin} {pin} 0 pwl({' '.join(times)})")
    ties = benches.ties(bench.pad, bench.corner, levels) + "\n" + "\n".join(sources) + "\n" + bench.holds()
    deck = bench.deck("truth", "hold latch", dict(output=bench.output, ties=ties), "hold")
    stop = len(HOLD_PHASES) * HOLD_PHASE
    lines = ["alter rprobe = 100k", "alter vprobe dc = 0", f"tran 20p {benches.number(stop)}"]
    measures = []
    for number, _ in enumerate(HOLD_PHASES):
        at = benches.number((number + 0.95) * HOLD_PHASE)
        lines.append(f"meas tran phase_{number} find v({bench.output}) at={at}")
        measures.append(f"phase_{number}")
    return deck, Point("hold phases", "\n".join(lines), tuple(measures), stop)


def hold_latch(bench, runner, state, failures=None):
    """Pad levels at the end of each phase of HOLD_PHASES, driven from state with HLD_H_N high at the start.

    The pad is probed by 100 kOhm to ground, so a pad that the latch no longer drives reads 0."""
    deck, point = hold_bench(bench, state)
    failed = {}
    found = failures.run(runner, deck, [point], failed) if failures else bench_run(bench, runner, deck, [point])
    if point.name in failed:
        # The runner's message names the deck and point already
        raise SimulationError(failed[point.name])
    measured = found[point.name]
    swing = bench.swing(bench.output)
    found = []
    for number, (name, changes, expected) in enumerate(HOLD_PHASES):
        volts = measured[f"phase_{number}"]
        found.append({"phase": name, "changes": changes, "volts": volts,
                      "level": modes.level_of(volts, swing), "latched": expected})
    return found


# Discovery

def arc_records(table, result):
    """One record a conditional state and timing type of a family, with its when, sdf_cond and sharing group."""
    family, records = result["family"], []
    for state in result["states"]:
        key = state_key(state)
        relevant = {pin: state[pin] for pin in result["relevant"]}
        when, sdf_cond = arcs.when_and_sdf_cond(relevant) if relevant else (None, None)
        for kind, tables in modes.kinds(modes.transitions(table, family, state)).items():
            record = {"related": family.related, "pin": family.pin, "kind": kind, "sense": modes.sense(kind, tables),
                      "state": relevant, "when": when, "sdf_cond": sdf_cond,
                      "tables": {output: {"input": edge.input, "selector": edge.selector}
                                 for output, edge in tables.items()}}
            figures = result["figures"].get(key)
            if figures is not None:
                record["figures"] = {name.split()[1]: value for name, value in figures.items()
                                     if name.split()[0] == kind}
                groups = result["groups"][kind]
                record["group"] = next(number for number, group in enumerate(groups) if key in group)
            records.append(record)
    return records


def discover(kit, corner, build, jobs=None, progress=print, screened=True):
    """Truth table, relevance screen, conditional arcs, trip points and hold latch of the GPIO at a corner."""
    build = Path(build)
    bench = Bench(kit, corner, build, progress)
    place = build / "discovery"
    progress(f"discovery {corner}: truth table over {', '.join(bench.inputs)}")
    table, volts = truth_table(bench, Runner(place, jobs, OP_POINTS))
    bench.off_level, bench.volts = off_level(table, bench.enable), volts
    record = {"corner": corner, "table": table, "volts": volts, "off_level": bench.off_level}
    if not screened:
        return record

    # Screen every family at once; the runner bounds the ngspice processes
    runner = Runner(place, jobs, kit.session_points(0.0))
    probes = Probes(bench, runner)
    listed = families(bench)
    progress(f"discovery {corner}: screening {len(listed)} families")
    with ThreadPoolExecutor(max_workers=len(listed)) as pool:
        results = list(pool.map(lambda family: screen(probes, table, family), listed))
    results += [screen(probes, table, family, screened=False) for family in mode_families(bench, table)]

    # Trip points of the receive states, and the hold latch in the strong push-pull mode
    receive = [result for result in results if result["family"].related == bench.output]
    trips = trip_points(probes, receive)
    # A second ramp of twice the length at the first receive state, as the check of the ramp's lag
    first = next(((result["family"].pin, result["states"][0]) for result in receive if result["states"]), None)
    trip_check = None
    if first is not None:
        again = trip_points(probes, [{"family": next(result["family"] for result in receive
                                                      if result["family"].pin == first[0]),
                                      "states": [first[1]]}], 2 * TRIP_RAMP)
        trip_check = {"pin": first[0], "state": first[1], "ramp": TRIP_RAMP,
                      "trips": list(trips[first[0]][state_key(first[1])]),
                      "again": list(again[first[0]][state_key(first[1])])}
        if None in trip_check["trips"][:2] or None in trip_check["again"][:2]:
            trip_check["failed"] = (trip_check["trips"] + trip_check["again"])[-1]
    strong = {pin: 0 for pin in bench.inputs} | {"DM[2]": 1, "DM[1]": 1, bench.enable: 1 - bench.off_level}
    try:
        hold, hold_failure = hold_latch(bench, runner, strong, probes.failures), None
    except SimulationError as error:
        hold, hold_failure = [], str(error)
    record.update(results=results, trips=trips, trip_check=trip_check, hold=hold, hold_failure=hold_failure,
                  probes=probes.count,
                  arcs=[arc for result in results for arc in arc_records(table, result)])
    return record
