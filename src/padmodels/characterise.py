# Pad characterisation at one corner

import time
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, spice
from .errors import SimulationError, UnbuiltArcError
from .spice import Point

# Settle window of the first runs, before the pad's own settle time is known
FIRST_WINDOW = 200e-9
# Share of the swing within which a held output counts as settled at a rail
SETTLED = 0.01
# Hold of each edge in settle times of its load column. After a hold of one and a half settle times (2.77 ns)
# the fastest 1 pF point of sg13g2_IOPadOut16mA at typ fell 0.9 ps early against a 60 ns hold, because
# internal nodes settle after the pad does; after 3 ns it was 0.17 ps early and after 4 ns 0.003 ps.
COLUMN_HOLD = 2.0
# Share of the swing within which a DC level reads as 0 or 1
LEVEL = 0.10


@dataclass
class ArcTables:
    related: str
    pin: str
    kind: str
    sense: str
    index_1: list
    index_2: list
    tables: dict = field(default_factory=dict)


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


def level_of(volts, swing):
    """0 or 1 for a level within LEVEL of a rail; None otherwise."""
    low, high = swing
    if abs(volts - low) <= LEVEL * (high - low):
        return 0
    if abs(volts - high) <= LEVEL * (high - low):
        return 1
    return None


def sense_of(read, deck_name):
    """Sense and output edges from the output levels before, between and after an input rise and fall."""
    if None in read or read[0] != read[2] or read[0] == read[1]:
        raise SimulationError(f"{deck_name}: output levels {read} around one input rise and fall "
                              "show no combinational arc")
    if read[1] == 1:
        return "positive_unate", benches.Edges("rise", "fall")
    return "negative_unate", benches.Edges("fall", "rise")


def missing_arcs(pad):
    """Arcs that a pad needs and that the characteriser does not build yet."""
    output, enable, receive = pad.port("pad"), pad.port("enable"), pad.port("receive")
    missing = []
    if enable:
        missing += [f"three_state_enable {enable} to {output}", f"three_state_disable {enable} to {output}"]
    if receive:
        missing.append(f"receive {output} to {receive}")
    return missing


def refuse_unbuilt(pad):
    """Fail for a pad whose model would lack some of its arcs, naming them."""
    missing = missing_arcs(pad)
    if missing:
        raise UnbuiltArcError(f"{pad.name} is refused: its arcs {', '.join(missing)} are not built yet, "
                              "and a library without them would be a wrong model")
    if not pad.port("data"):
        raise UnbuiltArcError(f"{pad.name} is refused: it has no data pin, so it has no arc that is built yet")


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


class Characteriser:
    """stop_time is "point" (each point stops after its own ramp and its column's settle window) or "grid"
    (every point holds the window of the heaviest point)."""

    def __init__(self, kit, runner, build, options="", netlist=None, stop_time="point"):
        if stop_time not in ("point", "grid"):
            raise ValueError(f"stop_time is {stop_time!r}, not point or grid")
        self.kit, self.runner, self.build, self.options = kit, runner, Path(build), options
        self._netlist = Path(netlist).resolve() if netlist else None
        self.stop_time = stop_time

    def netlist(self):
        if self._netlist is None:
            self._netlist = self.kit.prepare(self.build.resolve() / "netlist" / f"{self.kit.name}_io.prepared.spi")
        return self._netlist

    def arc_deck(self, pad, corner, data, output, held):
        values = dict(input=data, output=output, low="0", high="1", ties=benches.ties(pad, corner, held), probes="")
        return benches.deck(self.kit, pad, corner, self.netlist(), "arc", f"{pad.name} {data} to {output} at {corner.name}",
                            values, self.options)

    def combinational(self, pad, corner, data, output, held, progress=print):
        """NLDM tables of one data-to-pad arc on the kit's index grid."""
        header = corner.header
        thresholds = benches.Thresholds.from_header(header)
        time_scale, load_scale = header.time_scale(), header.capacitance_scale()
        grids = self.kit.grids(pad.name, corner.name)
        key = next((key for key in grids if key[:3] == (data, output, "combinational")), None)
        if key is None:
            raise SimulationError(f"the kit Liberty has no {data} to {output} grid for {pad.name}")
        slews, loads = grids[key]
        in_swing, out_swing = pad.swing(data, corner), pad.swing(output, corner)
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
                                          (time_scale, load_scale), edges, (sense_run, found))

        # Run the grid
        points = {}
        for slew in slews:
            for load in loads:
                points[(slew, load)] = benches.arc_point(f"slew={slew} load={load}", nodes, in_swing, out_swing,
                                                         thresholds, slew * time_scale, load * load_scale, edges,
                                                         windows[load])
        started, busy = time.monotonic(), self.runner.busy
        values = self.runner.run(deck, list(points.values()),
                                 progress=lambda done, total: progress(f"  {deck.name}: {done}/{total} points"))
        cost = {"grid_seconds": time.monotonic() - started, "grid_busy": self.runner.busy - busy}
        tables = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        for slew in slews:
            rows = {name: [] for name in tables}
            for load in loads:
                point = points[(slew, load)]
                measured = values[point.name]
                self.check_settled(deck, point, measured, out_swing, edges)
                up, down = measured["delay_up"], measured["delay_down"]
                up_slew, down_slew = measured["slew_up"], measured["slew_down"]
                rise_delay, fall_delay = (up, down) if edges.up == "rise" else (down, up)
                rise_slew, fall_slew = (up_slew, down_slew) if edges.up == "rise" else (down_slew, up_slew)
                for name, seconds in (("cell_rise", rise_delay), ("cell_fall", fall_delay),
                                      ("rise_transition", rise_slew / thresholds.derate),
                                      ("fall_transition", fall_slew / thresholds.derate)):
                    if not seconds > 0:
                        raise SimulationError(f"{deck.name}, point {point.name}: {name} is {seconds}")
                    rows[name].append(seconds / time_scale)
            for name in tables:
                tables[name].append(rows[name])
        arc = ArcTables(data, output, "combinational", sense, list(slews), list(loads), tables)
        first_point = points[(slews[0], loads[0])]
        capacitance = self.charge_capacitance(deck, first_point, values[first_point.name], in_swing, load_scale)
        settle_runs = 1 if self.stop_time == "grid" else 2 * len(loads) - 1
        return arc, capacitance, windows, len(points) + 1 + settle_runs, cost

    def sense(self, deck, nodes, swings, thresholds, heaviest, label):
        """Sense and output edges of an arc from one edge pair at the heaviest grid point, with the run."""
        in_swing, out_swing = swings
        sense_run = benches.sense_point(f"sense {label}", nodes, in_swing, out_swing, thresholds, *heaviest,
                                        FIRST_WINDOW)
        found = self.runner.run(deck, [sense_run])[sense_run.name]
        read = [level_of(found[name], out_swing) for name in ("level_start", "level_middle", "level_end")]
        return (*sense_of(read, deck.name), sense_run, found)

    def column_windows(self, deck, nodes, swings, thresholds, slews, loads, scales, edges, sensed):
        """{load: settle window} from the slowest-slew and fastest-slew points of each load column.

        The sense run is the slowest-slew settle point of the heaviest column. Its settle time from the ramp's
        start gives the window that the whole grid would otherwise hold, which the other settle points hold
        and which no column exceeds."""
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
                  for load in loads for slew in (slews[-1], slews[0]) if (slew, load) != (slews[-1], loads[-1])}
        values = self.runner.run(deck, list(points.values()))
        settles = {load: {} for load in loads}
        settles[loads[-1]][sense_run.name] = settle_after_ramp(settled, sense_run)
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
        data, output = pad.port("data"), pad.port("pad")
        arc, capacitance, windows, count, cost = self.combinational(pad, corner, data, output, {}, progress)
        function = {output: data if arc.sense == "positive_unate" else f"!{data}"}
        return Result(pad, corner, [arc], {data: capacitance}, function, max(windows.values()), count,
                      time.time() - started, windows=windows, cost=cost)

    def enable_level(self, pad, corner, data, enable, output):
        """The enable level at which the pad follows the data pin, from DC operating points."""
        out_swing = pad.swing(output, corner)
        deck = benches.deck(self.kit, pad, corner, self.netlist(), "truth", f"{pad.name} truth table at {corner.name}",
                            dict(output=output, ties=benches.ties(pad, corner, {data: 0, enable: 0})), self.options)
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
