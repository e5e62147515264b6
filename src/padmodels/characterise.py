# Pad characterisation at one corner

import bisect
import itertools
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs, benches, discovery, refine, spice, tables
from .discovery import LEVEL, Z, level_of  # noqa: F401
from .errors import SimulationError, UnbuiltArcError
from .spice import Point
from .tables import ArcTables

# Settle window of the first runs, before the pad's own settle time is known
FIRST_WINDOW = 200e-9
# Share of the swing within which a held output counts as settled at a rail
SETTLED = 0.01
# Hold of each edge in settle times of its load column. After a hold of one and a half settle times (2.77 ns)
# the fastest 1 pF point of sg13g2_IOPadOut16mA at typ fell 0.9 ps early against a 60 ns hold, because
# internal nodes settle after the pad does; after 3 ns it was 0.17 ps early and after 4 ns 0.003 ps.
COLUMN_HOLD = 2.0
# Hold after each edge of a capacitance ramp, whose slew is the middle of its grid. With the grid's fastest
# 20 ps ramp the c2p fall charge of sg13g2_IOPadInOut30mA at fast moved by 1.4% between holds of 3.5, 20 and
# 40 ns, because a ramp of two or three time steps integrates poorly; with the middle slew the 20 ns and
# 40 ns holds agreed within 0.2%.
CAPACITANCE_WINDOW = 20e-9


@dataclass
class Result:
    pad: object
    corner: object
    arcs: list
    capacitance: dict
    function: dict
    window: float
    points: int
    seconds: float
    notes: list = field(default_factory=list)
    windows: dict = field(default_factory=dict)
    cost: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)


def sense_of(read, deck_name):
    """Sense and output edges from the output levels before, between and after an input rise and fall."""
    if None in read or read[0] != read[2] or read[0] == read[1]:
        raise SimulationError(f"{deck_name}: output levels {read} around one input rise and fall "
                              "show no combinational arc")
    if read[1] == 1:
        return "positive_unate", benches.Edges("rise", "fall")
    return "negative_unate", benches.Edges("fall", "rise")


def refuse_unbuilt(pad):
    """Fail for a pad that has no arc that the characteriser builds, naming what it lacks."""
    if not pad.port("pad"):
        raise UnbuiltArcError(f"{pad.name} is refused: it has no pad pin")
    if not pad.port("data") and not pad.port("receive"):
        raise UnbuiltArcError(f"{pad.name} is refused: it has neither a data pin nor a receive output, "
                              "so it has no arc")
    if pad.port("enable") and not pad.port("data"):
        raise UnbuiltArcError(f"{pad.name} is refused: it has an enable {pad.port('enable')} but no data pin")


def half_bound(values):
    """Half of the arc bound (2.5% or 1 ps, whichever is larger) around the largest of values, in seconds."""
    return max(tables.BOUND_SHARE / 2 * max(values), tables.BOUND_FLOOR / 2)


def settle_window(found, point):
    """One and a half times the slower of the two settle times of a point, from the start of each ramp."""
    settle = max(found["settle_up"] - point.extra["start"], found["settle_down"] - point.extra["before_down"])
    if not settle > 0:
        raise SimulationError(f"point {point.name}: settle time {settle:.4g} s is not positive")
    return float(benches.number(1.5 * settle))


def settle_crossings(found):
    """Settle times of a sense run: the later of the last 1% and 99% crossings after each edge.

    The sense run does not know the output's direction beforehand; the last crossing of the far rail's band
    comes after the last crossing of the near one, whichever way the output went."""
    return {"settle_up": max(found["last_first_high"], found["last_first_low"]),
            "settle_down": max(found["last_second_high"], found["last_second_low"])}


def settle_after_ramp(found, point):
    """Settle time of a point from the end of each input ramp, the slower of its two edges."""
    up = found["settle_up"] - (point.extra["start"] + point.extra["rise"])
    down = found["settle_down"] - (point.extra["before_down"] + point.extra["fall"])
    return max(up, down)


def column_window(settles, column):
    """COLUMN_HOLD times the larger of a load column's slowest-slew and fastest-slew settle times.

    settles maps each settle point's name to its settle time after the ramp; a slow ramp can outlast the
    output's edge, so one of them may be negative, but not both."""
    if len(settles) != 2:
        raise SimulationError(f"load column {column}: {len(settles)} settle points, not the slowest and fastest slew")
    settle = max(settles.values())
    if not settle > 0:
        raise SimulationError(f"load column {column}: the settle times after the ramp "
                              f"({', '.join(f'{value:.4g} s' for value in settles.values())}) are not positive")
    return float(benches.number(COLUMN_HOLD * settle))


def following_level(volts, swing, deck_name):
    """The one enable level at which the pad reads 0 or 1 under both probes and follows the data level.

    volts maps (enable level, data level, probe rail) to the pad voltage."""
    follows = []
    for enable_level in (0, 1):
        reads = []
        for data_level in (0, 1):
            pair = {level_of(volts[(enable_level, data_level, probe)], swing) for probe in (0, 1)}
            reads.append(pair.pop() if len(pair) == 1 else None)
        if None not in reads and reads[0] != reads[1]:
            follows.append(enable_level)
    if len(follows) != 1:
        raise SimulationError(f"{deck_name}: the pad follows the data pin at enable levels {follows}, not at exactly one")
    return follows[0]


def window_of(windows, load, loads):
    """The settle window of a load column of the data-to-pad arc, or the largest one for a load it lacks."""
    if not windows:
        raise SimulationError("no settle windows: the data-to-pad arc must be measured first")
    return windows.get(load, max(windows.values()))


# Largest current of the switch that holds the pad before an enable edge. A driver that is already on would
# push milliamperes into it while the pad still sits at the rail.
HOLD_LEAKAGE = 1e-6


def check_enabled(deck, point, measured, swing, edge):
    low, high = swing
    if not abs(measured["hold_current"]) <= HOLD_LEAKAGE:
        raise SimulationError(f"{deck.name}, point {point.name}: the switch holding the pad carries "
                              f"{measured['hold_current']:.4g} A before the edge, so the driver was not off")
    expected = {"level_start": low if edge == "rise" else high, "level_end": high if edge == "rise" else low}
    for name, rail in expected.items():
        if abs(measured[name] - rail) > SETTLED * (high - low):
            raise SimulationError(f"{deck.name}, point {point.name}: {name} is {measured[name]:.4g} V, "
                                  f"more than {SETTLED:.0%} of the swing from the rail at {rail:.4g} V")


def check_disabled(deck, point, measured):
    """The driver current must have fallen below the delay's share of its value before the edge, and stayed."""
    before, end = measured["current_before"], measured["current_end"]
    if before == 0 or abs(end) > benches.DISABLE_SHARE * abs(before):
        raise SimulationError(f"{deck.name}, point {point.name}: the driver current is {end:.4g} A at the end, "
                              f"against {before:.4g} A before the edge")

    # Fail a current that turns round past the share, which a signed crossing would not see
    reversed_peak = measured["current_least"] if before > 0 else measured["current_most"]
    if reversed_peak * before < 0 and abs(reversed_peak) > benches.DISABLE_SHARE * abs(before):
        raise SimulationError(f"{deck.name}, point {point.name}: the driver current turns round to "
                              f"{reversed_peak:.4g} A after the edge, against {before:.4g} A before it")


def _numbers(values):
    return ", ".join(f"{value:g}" for value in values) or "none"


def index_lines(arc):
    """What a written arc's index is, the points that refinement added, and the tables left out."""
    label = f"{arc.related} to {arc.pin} {arc.kind}"
    if arc.refinement is not None:
        before, after = arc.refinement.worst_before, arc.refinement.worst_after
        lines = [f"index of {label}: refined here in {arc.refinement.rounds} rounds with "
                 f"{len(arc.refinement.probes)} probes, added index_1 {_numbers(arc.refinement.added_1)} and index_2 "
                 f"{_numbers(arc.refinement.added_2)}; worst miss {before.worst[0]:.3f} of the bound before and "
                 f"{after.worst[0]:.3f} after"]
    elif arc.refined and (arc.added_1 or arc.added_2):
        lines = [f"index of {label}: refined by padmodels refine (run {arc.refined}), which added index_1 "
                 f"{_numbers(arc.added_1)} and index_2 {_numbers(arc.added_2)}"]
    elif arc.refined:
        lines = [f"index of {label}: the kit's grid, which padmodels refine (run {arc.refined}) probed and left "
                 f"as it was"]
    else:
        lines = [f"index of {label}: the kit's grid, unprobed, since padmodels refine wrote no refined index for it "
                 f"and the kit's grid was asked for (padmodels run --kit-grid)"]
    for record in arc.left_out:
        edge = refine.edge_tables(record["table"])
        lines.append(f"left out: {' and '.join(edge)} of {label}, because bilinear interpolation misses "
                     f"{record['table']} by {record['ratio']:.3f} of the bound at {record['index_1']:g}, "
                     f"{record['index_2']:g} after the last round of refinement; see signoff/pending")
    return lines


def truth_lines(table):
    """One line per input state: the pad reading and the receive output, probed and forced."""
    lines = []
    for state in table.states():
        label = " ".join(f"{pin}={level}" for pin, level in table.state(state).items()) or "no inputs"
        line = f"{label}: pad {table.driven[state]}"
        if table.receive:
            line += (f", {table.receive} {table.probed[(state, 0)]}/{table.probed[(state, 1)]} with the pad probed low/high,"
                     f" {table.received[(state, 0)]}/{table.received[(state, 1)]} with it forced low/high")
        lines.append(line)
    return lines


class Characteriser:
    """stop_time is "point" (each point stops after its own ramp and its column's settle window) or "grid"
    (every point holds the window of the heaviest point)."""

    def __init__(self, kit, runner, build, options="", netlist=None, stop_time="point", header=None, index=None,
                 refining=False, kit_grid=False):
        if stop_time not in ("point", "grid"):
            raise ValueError(f"stop_time is {stop_time!r}, not point or grid")
        self.kit, self.runner, self.build, self.options = kit, runner, Path(build), options
        self._netlist = Path(netlist).resolve() if netlist else None
        self.stop_time = stop_time
        self.header = header
        self.index, self.refining, self.kit_grid = index, refining, kit_grid

    def netlist(self):
        if self._netlist is None:
            self._netlist = self.kit.prepare(self.build.resolve() / "netlist" / f"{self.kit.name}_io.prepared.spi")
        return self._netlist

    def arc_deck(self, pad, corner, data, output, held):
        values = dict(input=data, output=output, low="0", high="1", ties=benches.ties(pad, corner, held), probes="")
        return benches.deck(self.kit, pad, corner, self.netlist(), "arc", f"{pad.name} {data} to {output} at {corner.name}",
                            values, self.options, header=self.header)

    def grid(self, pad, corner, related, pin, kind):
        """(index_1, index_2, refined entry or None) of an arc in library units.

        A refinement starts from the kit's grid. A characterisation takes the refined index that padmodels refine
        wrote for the arc; an arc with no entry takes the kit's grid, unprobed, only where kit_grid asks for it."""
        grids = self.kit.grids(pad.name, corner.name)
        if (related, pin, kind) not in grids:
            raise SimulationError(f"the kit Liberty has no {related} to {pin} {kind} grid for {pad.name}")
        slews, loads = grids[(related, pin, kind)]
        if self.refining or self.index is None:
            return list(slews), list(loads), None
        entry = self.index.get(pad.name, corner.name, related, pin, kind, (slews, loads))
        if entry is None and not self.kit_grid:
            raise refine.RefineError(f"the refined index {self.index.path} holds no entry of {pad.name} at "
                                     f"{corner.name}, {related} to {pin} {kind}; run padmodels refine for this pad "
                                     "and corner, or give --kit-grid to run it on the kit's grid, unprobed")
        if entry is None:
            return list(slews), list(loads), None
        return list(entry.index_1), list(entry.index_2), entry

    def tabulate(self, arc, entry, measure, what, progress):
        """Fill an arc's tables, in seconds, on its index; a refinement moves the index and records itself.

        measure(points, index_2, account) returns {(index_1 value, index_2 value): {table: seconds}}."""
        names = refine.TABLES
        slews, loads = arc.index_1, arc.index_2
        values = measure(list(itertools.product(slews, loads)), loads, None)
        if self.refining:
            account = {"points": 0, "simulated": 0, "seconds": 0.0}
            refinement = refine.refine(slews, loads, lambda points, index_2: measure(points, index_2, account),
                                       names, what=what, progress=progress, values=values)
            arc.index_1, arc.index_2 = refinement.index_1, refinement.index_2
            arc.tables = {name: refinement.table(name) for name in names}
            arc.refinement, arc.cost = refinement, account
            arc.left_out = [refine.miss_record(probe, name) for name, probe in refinement.misses().items()]
        else:
            arc.tables = {name: [[values[(slew, load)][name] for load in loads] for slew in slews] for name in names}
            if entry is not None:
                arc.added_1, arc.added_2, arc.refined = list(entry.added_1), list(entry.added_2), entry.run
                arc.left_out = list(entry.left_out)
        for name in refine.dropped(arc.left_out):
            del arc.tables[name]
        return arc

    def combinational(self, pad, corner, data, output, held, progress=print, negative_delay=False):
        """NLDM tables of one combinational arc on its index grid.

        negative_delay admits a delay below zero, which a receiver whose trip point lies below the input threshold
        shows on a slow input edge."""
        thresholds, (time_scale, load_scale), (slews, loads, entry), (in_swing, out_swing) = \
            self.arc_facts(pad, corner, data, output, "combinational")
        deck = self.arc_deck(pad, corner, data, output, held)
        nodes = (data, output)
        heaviest = (slews[-1] * time_scale, loads[-1] * load_scale)

        label = f"slew={slews[-1]} load={loads[-1]}"
        if self.stop_time == "grid":
            sense, edges, window = self.settle(deck, nodes, (in_swing, out_swing), thresholds, heaviest, label)
            windows = {load: window for load in loads}
        else:
            sense, edges, sense_run, found = self.sense(deck, nodes, (in_swing, out_swing), thresholds, heaviest,
                                                        label)
            windows = self.column_windows(deck, nodes, (in_swing, out_swing), thresholds, slews, loads,
                                          (time_scale, load_scale), edges, (sense_run, found), loads[-1])
        settle_loads = set(loads)
        cost = {"grid_seconds": 0.0, "grid_busy": 0.0}

        def measure(points, index_2, account):
            # Give a new load column its own settle window, and a probe between columns the longer of the two
            added = [load for load in index_2 if load not in windows]
            if added and self.stop_time == "grid":
                windows.update({load: window for load in added})
            elif added:
                windows.update(self.column_windows(deck, nodes, (in_swing, out_swing), thresholds, slews, added,
                                                   (time_scale, load_scale), edges, (sense_run, found), loads[-1],
                                                   account))
                settle_loads.update(added)
            runs = {}
            for slew, load in points:
                if load in index_2:
                    name, window = f"slew={slew} load={load}", windows[load]
                else:
                    column = bisect.bisect_left(index_2, load)
                    name = f"probe slew={slew:.6g} load={load:.6g}"
                    window = max(windows[index_2[column - 1]], windows[index_2[column]])
                runs[(slew, load)] = benches.arc_point(name, nodes, in_swing, out_swing, thresholds, slew * time_scale,
                                                       load * load_scale, edges, window)
            started, busy = time.monotonic(), self.runner.busy
            values = self.runner.run(deck, list(runs.values()), account=account,
                                     progress=lambda done, total: progress(f"  {deck.name}: {done}/{total} points"))
            cost["grid_seconds"] += time.monotonic() - started
            cost["grid_busy"] += self.runner.busy - busy
            found_values = {}
            for place, point in runs.items():
                measured = values[point.name]
                self.check_settled(deck, point, measured, out_swing, edges)
                up, down = measured["delay_up"], measured["delay_down"]
                up_slew, down_slew = measured["slew_up"], measured["slew_down"]
                rise_delay, fall_delay = (up, down) if edges.up == "rise" else (down, up)
                rise_slew, fall_slew = (up_slew, down_slew) if edges.up == "rise" else (down_slew, up_slew)
                figures = {"cell_rise": rise_delay, "cell_fall": fall_delay,
                           "rise_transition": rise_slew / thresholds.derate,
                           "fall_transition": fall_slew / thresholds.derate}
                for name, seconds in figures.items():
                    if not (seconds > 0 or (negative_delay and name.startswith("cell_") and math.isfinite(seconds))):
                        raise SimulationError(f"{deck.name}, point {point.name}: {name} is {seconds}")
                found_values[place] = figures
            return found_values

        arc = ArcTables(data, output, "combinational", sense, list(slews), list(loads))
        self.tabulate(arc, entry, measure, f"{pad.name} at {corner.name}, {data} to {output}", progress)
        arc.tables = {name: [[value / time_scale for value in row] for row in rows] for name, rows in arc.tables.items()}
        settle_runs = 1 if self.stop_time == "grid" else 2 * len(settle_loads) - 1
        return arc, windows, len(arc.index_1) * len(arc.index_2) + 1 + settle_runs, cost

    def sense(self, deck, nodes, swings, thresholds, heaviest, label):
        """Sense and output edges of an arc from one edge pair at the heaviest grid point, with the run."""
        in_swing, out_swing = swings
        sense_run = benches.sense_point(f"sense {label}", nodes, in_swing, out_swing, thresholds, *heaviest,
                                        FIRST_WINDOW)
        found = self.runner.run(deck, [sense_run])[sense_run.name]
        read = [level_of(found[name], out_swing) for name in ("level_start", "level_middle", "level_end")]
        return (*sense_of(read, deck.name), sense_run, found)

    def column_windows(self, deck, nodes, swings, thresholds, slews, loads, scales, edges, sensed, heaviest,
                       account=None):
        """{load: settle window} from the slowest-slew and fastest-slew points of each load column.

        The sense run, at the heaviest load, is the slowest-slew settle point of that column. Its settle time from
        the ramp's start gives the window that the whole grid would otherwise hold, which the other settle points
        hold and which no column exceeds."""
        in_swing, out_swing = swings
        time_scale, load_scale = scales
        sense_run, found = sensed
        self.check_settled(deck, sense_run, found, out_swing, edges)
        settled = settle_crossings(found)
        first_window = settle_window(settled, sense_run)

        # Run the other settle points within that window
        points = {(slew, load): benches.arc_point(f"settle slew={slew} load={load}", nodes, in_swing, out_swing,
                                                  thresholds, slew * time_scale, load * load_scale, edges,
                                                  first_window)
                  for load in loads for slew in (slews[-1], slews[0]) if (slew, load) != (slews[-1], heaviest)}
        values = self.runner.run(deck, list(points.values()), account=account)
        settles = {load: {} for load in loads}
        if heaviest in settles:
            settles[heaviest][sense_run.name] = settle_after_ramp(settled, sense_run)
        for (slew, load), point in points.items():
            self.check_settled(deck, point, values[point.name], out_swing, edges)
            settles[load][point.name] = settle_after_ramp(values[point.name], point)

        # Hold no column longer than the whole grid would be held
        return {load: min(column_window(settles[load], f"load={load} of {deck.name}"), first_window)
                for load in loads}

    def settle(self, deck, nodes, swings, thresholds, heaviest, label):
        """Sense, output edges and settle window of an arc, from runs at the heaviest grid point."""
        in_swing, out_swing = swings
        sense, edges = self.sense(deck, nodes, swings, thresholds, heaviest, label)[:2]

        # Measure the settle time at the heaviest point
        first = benches.arc_point(f"settle {label}", nodes, in_swing, out_swing, thresholds, *heaviest, edges,
                                  FIRST_WINDOW)
        found = self.runner.run(deck, [first])[first.name]
        return sense, edges, settle_window(found, first)

    @staticmethod
    def check_settled(deck, point, measured, swing, edges):
        low, high = swing
        expected = {"level_start": low if edges.up == "rise" else high,
                    "level_middle": high if edges.up == "rise" else low,
                    "level_end": low if edges.up == "rise" else high}
        for name, rail in expected.items():
            if abs(measured[name] - rail) > SETTLED * (high - low):
                raise SimulationError(f"{deck.name}, point {point.name}: {name} is {measured[name]:.4g} V, "
                                      f"more than {SETTLED:.0%} of the swing from the rail at {rail:.4g} V")

    @staticmethod
    def charge_capacitance(deck, point, measured, swing, load_scale):
        """Rise and fall capacitance of the input by charge over swing, in the library's load unit."""
        span = swing[1] - swing[0]
        windows = {"rise_capacitance": (-measured["charge_up"], point.extra["before_down"] - 0.98 * point.extra["start"]),
                   "fall_capacitance": (measured["charge_down"], point.stop - point.extra["before_down"])}
        found = {}
        for name, (charge, duration) in windows.items():
            # A DC input current would count as charge, so the bench refuses one that adds over 1%.
            if abs(measured["standing_low"]) * duration > 0.01 * abs(charge):
                raise SimulationError(f"{deck.name}, point {point.name}: the input's DC current "
                                      f"{measured['standing_low']:.3g} A adds over 1% to the {name} charge")
            if not charge > 0:
                raise SimulationError(f"{deck.name}, point {point.name}: {name} charge is {charge:.4g} C")
            found[name] = charge / span / load_scale
        found["capacitance"] = (found["rise_capacitance"] + found["fall_capacitance"]) / 2
        return found

    def characterise(self, pad, corner, progress=print):
        refuse_unbuilt(pad)
        started = time.time()
        data, enable, output, receive = (pad.port(role) for role in ("data", "enable", "pad", "receive"))
        table = self.truth_table(pad, corner)
        ones, off, plans = discovery.discover(table, data, enable)
        found = {(plan.related, plan.pin, plan.kind): plan for plan in plans}
        result = Result(pad, corner, [], {}, {}, 0.0, len(table.driven) * 2 + len(table.received), 0.0)
        result.notes += [f"truth table: {line}" for line in truth_lines(table)]
        windows = {}

        # Data to pad with the driver on
        if data:
            plan = found.get((data, output, "combinational"))
            if plan is None:
                raise UnbuiltArcError(f"{pad.name} is refused: its truth table shows no arc from {data} to {output}")
            held = dict(plan.side[0][1])
            arc, windows, count, cost = self.combinational(pad, corner, data, output, held, progress)
            if arc.sense != plan.sense:
                raise SimulationError(f"{pad.name} at {corner.name}: the truth table gives {data} to {output} "
                                      f"{plan.sense}, the edge pair at the heaviest point {arc.sense}")
            result.arcs.append(arc)
            result.capacitance[data], count_capacitance = self.pin_capacitance(pad, corner, data, held, output)
            result.points += count + count_capacitance
            result.cost.update(cost)
            driven = [state for state in table.states() if state not in off]
            pins = tuple(pin for pin in table.inputs if pin != enable)
            projected = {tuple(level for pin, level in zip(table.inputs, state) if pin != enable)
                         for state in ones}
            if {tuple(level for pin, level in zip(table.inputs, state) if pin != enable) for state in driven} \
                    & projected != projected:
                raise SimulationError(f"{pad.name}: the pad function cannot be read from the truth table")
            result.function[output] = arcs.expression(pins, projected)
            result.directions[output] = "output"

        # Enable to pad
        if enable:
            result.three_state[output] = arcs.expression(table.inputs, off)
            for kind in ("three_state_enable", "three_state_disable"):
                arc, count = self.three_state_arc(pad, corner, found[(enable, output, kind)], windows, progress)
                result.arcs.append(arc)
                result.points += count
            result.capacitance[enable], count = self.pin_capacitance(pad, corner, enable, {data: 0}, output)
            result.points += count

        # Pad to receive output
        if receive:
            plan = found[(output, receive, "combinational")]
            arc, count, receive_windows = self.receive_arc(pad, corner, plan, table, off, progress)
            result.arcs.append(arc)
            result.points += count
            result.function[receive] = discovery.receive_function(table)
            result.directions[output] = "inout" if data else "input"
            windows = windows or receive_windows
            paths = discovery.through_pad(table, data) if data else []
            if paths:
                states = "; ".join(" ".join(f"{pin}={level}" for pin, level in side.items()) for side in paths)
                result.notes.append(f"{data} reaches {receive} only through the driven pad ({states}), since {receive} "
                                    f"follows {data} with the pad probed and not with it forced; no arc is written "
                                    f"for it, and STA composes it from {data} to {output} and {output} to {receive}")

        # Pad pin with the driver off
        if off or not data:
            state = dict(zip(table.inputs, sorted(off)[0])) if off else {}
            result.capacitance[output], count = self.pin_capacitance(pad, corner, output, state, None)
            result.points += count
        for arc in result.arcs:
            result.notes += index_lines(arc)
        result.windows = windows
        result.window = max(windows.values())
        result.seconds = time.time() - started
        return result

    def truth_table(self, pad, corner):
        """Pad readings over every state of the data and enable pins, with the receive output's levels."""
        output, receive = pad.port("pad"), pad.port("receive")
        inputs = tuple(port for port in pad.ports if pad.roles[port] in ("data", "enable"))
        pad_swing = pad.swing(output, corner)
        deck = benches.deck(self.kit, pad, corner, self.netlist(), "truth", f"{pad.name} truth table at {corner.name}",
                            dict(output=output, ties=benches.ties(pad, corner, {port: 0 for port in inputs})),
                            self.options, header=self.header)
        points, names = [], {}
        for state in itertools.product((0, 1), repeat=len(inputs)):
            alters = []
            for port, level in zip(inputs, state):
                low, high = pad.swing(port, corner)
                alters.append(f"alter vtie_{port} dc = {benches.number(high if level else low)}")
            label = " ".join(f"{port}={level}" for port, level in zip(inputs, state)) or "no inputs"
            for way, resistance in (("probe", "100k"), ("forced", "1m")):
                if way == "forced" and not receive:
                    continue
                for rail in (0, 1):
                    prints = ["let pad_level = v({})".format(output), "print pad_level"]
                    measures = ["pad_level"]
                    if receive:
                        prints += [f"let receive_level = v({receive})", "print receive_level"]
                        measures.append("receive_level")
                    lines = "\n".join([*alters, f"alter rprobe = {resistance}",
                                       f"alter vprobe dc = {benches.number(pad_swing[rail])}", "op", *prints])
                    name = f"{label} {way}={rail}"
                    names[(state, way, rail)] = name
                    points.append(Point(name, lines, tuple(measures), analysis="op"))
        values = self.runner.run(deck, points)
        table = discovery.TruthTable(inputs, output, {}, receive)
        for state in itertools.product((0, 1), repeat=len(inputs)):
            low, high = (values[names[(state, "probe", rail)]]["pad_level"] for rail in (0, 1))
            table.driven[state] = discovery.pad_reading(low, high, pad_swing, f"{deck.name}, {names[(state, 'probe', 0)]}")
            if receive:
                swing = pad.swing(receive, corner)
                for rail in (0, 1):
                    table.probed[(state, rail)] = level_of(values[names[(state, "probe", rail)]]["receive_level"],
                                                           swing)
                    table.received[(state, rail)] = level_of(
                        values[names[(state, "forced", rail)]]["receive_level"], swing)
        return table

    def arc_facts(self, pad, corner, related, pin, kind):
        """Thresholds, time and load scales, the arc's index grid with its refined entry, and the two swings."""
        header = corner.header
        return (benches.Thresholds.from_header(header), (header.time_scale(), header.capacitance_scale()),
                self.grid(pad, corner, related, pin, kind), (pad.swing(related, corner), pad.swing(pin, corner)))

    def three_state_arc(self, pad, corner, plan, windows, progress=print):
        """NLDM tables of an enable or disable arc; each output edge is measured in its own side state."""
        thresholds, (time_scale, load_scale), (slews, loads, entry), (in_swing, out_swing) = \
            self.arc_facts(pad, corner, plan.related, plan.pin, plan.kind)
        nodes = (plan.related, plan.pin)
        bench = "enable" if plan.kind == "three_state_enable" else "disable"
        make = benches.enable_point if bench == "enable" else benches.disable_point
        decks = {}
        for output_edge, side in plan.side:
            values = dict(input=plan.related, output=plan.pin, low="0", high="1",
                          ties=benches.ties(pad, corner, dict(side)))
            decks[output_edge] = benches.deck(
                self.kit, pad, corner, self.netlist(), bench,
                f"{pad.name} {plan.related} to {plan.pin} {plan.kind} {output_edge} at {corner.name}", values,
                self.options, header=self.header)
        counted = set()

        def measure(points, index_2, account):
            figures = {place: {} for place in points}
            for output_edge, deck in decks.items():
                runs = {}
                for slew, load in points:
                    name = f"slew={slew} load={load}" if load in index_2 else f"probe slew={slew:.6g} load={load:.6g}"
                    runs[(slew, load)] = make(name, nodes, in_swing, out_swing, thresholds, slew * time_scale,
                                              load * load_scale, plan.edge, output_edge, window_of(windows, load, loads))
                found = self.runner.run(deck, list(runs.values()), account=account,
                                        progress=lambda done, total: progress(f"  {deck.name}: {done}/{total} points"))
                counted.update((output_edge, place) for place in runs)
                delay_name, slew_name = refine.EDGE_TABLES[output_edge]
                for place, point in runs.items():
                    measured = found[point.name]
                    if bench == "enable":
                        check_enabled(deck, point, measured, out_swing, output_edge)
                        transition = measured["slew"] / thresholds.derate
                    else:
                        check_disabled(deck, point, measured)
                        if not measured["current_fall"] > 0:
                            raise SimulationError(f"{deck.name}, point {point.name}: the driver current's fall time "
                                                  f"is {measured['current_fall']}")
                        transition = measured["current_fall"] / thresholds.derate
                    if not measured["delay"] > 0:
                        raise SimulationError(f"{deck.name}, point {point.name}: delay is {measured['delay']}")
                    figures[place].update({delay_name: measured["delay"], slew_name: transition})
            return figures

        arc = ArcTables(plan.related, plan.pin, plan.kind, plan.sense, list(slews), list(loads))
        self.tabulate(arc, entry, measure, f"{pad.name} at {corner.name}, {plan.related} to {plan.pin} {plan.kind}",
                      progress)
        arc.tables = {name: [[value / time_scale for value in row] for row in rows] for name, rows in arc.tables.items()}
        return arc, len(counted)

    def receive_arc(self, pad, corner, plan, table, off, progress=print):
        """The pad-to-receive arc, measured in the driver-off input state that is slowest at the middle of the grid.

        The pad is forced by an ideal source, so the driver's state should not matter. A state that moves the
        middle point or the far corner of the grid by more than half the arc bound would need conditional arcs,
        which are not built."""
        thresholds, (time_scale, load_scale), _, (in_swing, out_swing) = \
            self.arc_facts(pad, corner, plan.related, plan.pin, "combinational")
        # Probe the states on the kit's grid, which a refined index does not move
        slews, loads = self.kit.grids(pad.name, corner.name)[(plan.related, plan.pin, "combinational")]
        nodes = (plan.related, plan.pin)
        edges = benches.Edges("rise", "fall") if plan.sense == "positive_unate" else benches.Edges("fall", "rise")
        probes, count = {}, 0
        for where, (slew, load) in (("the middle", (slews[len(slews) // 2], loads[len(loads) // 2])),
                                    ("the far corner", (slews[-1], loads[-1]))):
            found = {}
            for state in table.states():
                held = table.state(state)
                deck = self.arc_deck(pad, corner, plan.related, plan.pin, held)
                point = benches.arc_point(f"state {held} slew={slew} load={load}", nodes, in_swing, out_swing,
                                          thresholds, slew * time_scale, load * load_scale, edges, FIRST_WINDOW)
                measured = self.runner.run(deck, [point])[point.name]
                self.check_settled(deck, point, measured, out_swing, edges)
                found[state] = measured
                count += 1
            for name in ("delay_up", "delay_down", "slew_up", "slew_down"):
                spread = [found[state][name] for state in found]
                if max(spread) - min(spread) > half_bound([abs(value) for value in spread]):
                    raise UnbuiltArcError(f"{pad.name} is refused: the input states move {plan.related} to "
                                          f"{plan.pin} {name} at {where} of the grid from {min(spread):.4g} s to "
                                          f"{max(spread):.4g} s, and conditional receive arcs are not built")
            probes = probes or found
        # Measure the grid with the driver off, where the pad is an input
        candidates = [state for state in probes if state in off or table.driven[state] == discovery.Z] or list(probes)
        slowest = max(candidates, key=lambda state: max(probes[state]["delay_up"], probes[state]["delay_down"]))
        arc, windows, grid_count, _ = self.combinational(pad, corner, plan.related, plan.pin, table.state(slowest),
                                                            progress, negative_delay=True)
        if arc.sense != plan.sense:
            raise SimulationError(f"{pad.name} at {corner.name}: the truth table gives {plan.related} to {plan.pin} "
                                  f"{plan.sense}, the edge pair at the heaviest point {arc.sense}")
        return arc, count + grid_count, windows

    def pin_capacitance(self, pad, corner, pin, held, load_node):
        """Rise and fall capacitance of a pin by charge over swing, with the pad driver in the held state."""
        header = corner.header
        time_scale, load_scale = header.time_scale(), header.capacitance_scale()
        # Take the ramp from the first arc of the pad pin, or of this pin, on its written index
        grids = self.kit.grids(pad.name, corner.name)
        key = next(key for key in sorted(grids) if key[1] == pad.port("pad") or key[0] == pin)
        slews, loads, _ = self.grid(pad, corner, *key)
        swing = pad.swing(pin, corner)
        ties = {port: level for port, level in held.items() if port and port != pin}
        values = dict(input=pin, low="0", high="1", ties=benches.ties(pad, corner, ties),
                      load_node=load_node or "unloaded")
        deck = benches.deck(self.kit, pad, corner, self.netlist(), "capacitance",
                            f"{pad.name} {pin} capacitance at {corner.name}", values, self.options, header=self.header)
        thresholds = benches.Thresholds.from_header(header)
        load = loads[0] * load_scale if load_node else 0.0
        window = CAPACITANCE_WINDOW
        slew = slews[len(slews) // 2]
        point = benches.capacitance_point(f"slew={slew} load={loads[0] if load_node else 0}", pin, swing,
                                          thresholds.ramp(slew * time_scale, "rise"), load, window)
        measured = self.runner.run(deck, [point])[point.name]
        return self.charge_capacitance(deck, point, measured, swing, load_scale), 1

    def small_signal(self, pad, corner, pin, held, biases):
        """{bias: capacitance in farads} of a pin from the imaginary part of its admittance."""
        ties = {port: level for port, level in held.items() if port != pin}
        values = dict(input=pin, low="0", high="1", ties=benches.ties(pad, corner, ties), load_node="unloaded")
        deck = benches.deck(self.kit, pad, corner, self.netlist(), "capacitance",
                            f"{pad.name} {pin} small-signal capacitance at {corner.name}", values, self.options, header=self.header)
        points = {bias: benches.small_signal_point(f"bias={benches.number(bias)}", bias, 0.0) for bias in biases}
        found = self.runner.run(deck, list(points.values()))
        return {bias: found[point.name]["admittance_imag"] / (2 * math.pi * benches.SMALL_SIGNAL_FREQUENCY)
                for bias, point in points.items()}

    def enable_level(self, pad, corner, data, enable, output):
        """The enable level at which the pad follows the data pin, from DC operating points."""
        out_swing = pad.swing(output, corner)
        deck = benches.deck(self.kit, pad, corner, self.netlist(), "truth", f"{pad.name} truth table at {corner.name}",
                            dict(output=output, ties=benches.ties(pad, corner, {data: 0, enable: 0})), self.options, header=self.header)
        points = []
        for enable_level in (0, 1):
            for data_level in (0, 1):
                for probe in (0, 1):
                    alters = []
                    for port, level in ((data, data_level), (enable, enable_level)):
                        low, high = pad.swing(port, corner)
                        alters.append(f"alter vtie_{port} dc = {benches.number(high if level else low)}")
                    probe_volts = benches.number(out_swing[1] if probe else out_swing[0])
                    lines = "\n".join([*alters, f"alter vprobe dc = {probe_volts}", "op",
                                       f"let pad_level = v({output})", "print pad_level"])
                    points.append(Point(f"{enable}={enable_level} {data}={data_level} probe={probe}", lines,
                                        ("pad_level",), analysis="op"))
        values = self.runner.run(deck, points)
        volts = {(enable_level, data_level, probe): values[f"{enable}={enable_level} {data}={data_level} probe={probe}"]
                 ["pad_level"] for enable_level in (0, 1) for data_level in (0, 1) for probe in (0, 1)}
        return following_level(volts, out_swing, deck.name)
