# Disable delay against a second simulation

import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from padmodels import kitlib, kits
from padmodels.errors import KitError

# Grid point
ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "models" / "lib" / "typ" / "sg13g2_IOPadTriOut4mA.lib"
PAD = "sg13g2_IOPadTriOut4mA"
CORNER = "typ"
ARC = ("c2p_en", "pad", "three_state_disable")
# Grid points, in ns and pF. At 0.33 ns the two edges lie 21 ps apart, under twice the bound, so the
# swapped-edge case also runs at the slowest input transition, where they lie about 95 ps apart.
POINTS = ((0.33, 4.0), (2.5, 4.0))

# Bench timing
MAX_STEP = 5e-12
EDGE = 3e-9
QUIET = 2e-9
AFTER_EDGE = 30e-9
TAIL = 5e-9

# Check limits
SHARE = 0.1
SETTLED = 0.1
FLAT = 0.01
QUIET_SPREAD = 0.01
FOLLOW = 0.1

# Pull every pad of the polarity deck to the middle of the IO supply, so that a disabled pad never reads as following c2p
OP_PULL = "100k"
RELATIVE_BOUND = 0.02
ABSOLUTE_BOUND = 2e-12

# c2p level of each table
EDGES = {"cell_rise": "low", "cell_fall": "high"}
LOG_FAULTS = re.compile(r"error|timestep too small|aborted|singular matrix|no convergence|fatal|cannot|"
                        r"could not|not found|unknown", re.I)


class CheckFailed(AssertionError):
    pass


@dataclass
class Conditions:
    supplies: dict
    thresholds: dict
    derate: float
    temperature: float
    transition: float
    load: float


# Kit facts

def conditions(kit, transition_ns, load_pf):
    corner = kit.corner(CORNER)
    header = corner.header
    supplies = {}
    for name in ("vdd", "vss", "iovdd", "iovss"):
        if name not in header.voltage_map:
            raise CheckFailed(f"voltage_map of {corner.liberty} has no {name}")
        supplies[name] = header.voltage_map[name]

    grid = kit.grids(PAD, CORNER).get(ARC)
    if grid is None:
        raise CheckFailed(f"the kit library has no {ARC[2]} arc of {PAD} at {CORNER}")
    transition = transition_ns * 1e-9
    load = load_pf * 1e-12
    time_scale, capacitance_scale = header.time_scale(), header.capacitance_scale()
    if not any(abs(value * time_scale - transition) <= 1e-6 * transition for value in grid[0]):
        raise CheckFailed(f"{transition_ns} ns is not in index_1 {grid[0]} of the kit {ARC[2]} table")
    if not any(abs(value * capacitance_scale - load) <= 1e-6 * load for value in grid[1]):
        raise CheckFailed(f"{load_pf} pF is not in index_2 {grid[1]} of the kit {ARC[2]} table")

    thresholds = {key: value / 100 for key, value in header.thresholds.items()}
    return Conditions(supplies, thresholds, header.slew_derate, corner.temperature, transition, load)


# ngspice runs

def deck_head(kit, netlist, conditions, title):
    models = kit.path("models")

    # Load the device models and the prepared netlist
    lines = [f"* {title}"]
    for library, section in (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                             ("cornerDIO.lib", "dio_tt"), ("cornerRES.lib", "res_typ")):
        lines.append(f".lib {models / library} {section}")
    lines += [f".include {netlist}", f".temp {conditions.temperature:g}", ".option seed=1", ""]

    # Add the supplies
    for name, volts in conditions.supplies.items():
        lines.append(f"v{name} {name} 0 {volts:g}")
    return "\n".join(lines) + "\n"


def judge_log(text, code):
    if code != 0:
        raise CheckFailed(f"ngspice exited with code {code}")
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise CheckFailed("ngspice reported: " + " | ".join(faults[:5]))


def run_ngspice(kit, folder, name, deck):
    # Copy the kit .spiceinit beside the deck, so that ngspice loads the OSDI models
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.path("spiceinit"), folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    # Run one thread in batch mode
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=3600)
    seconds = time.monotonic() - start

    # Keep the log and judge it
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    judge_log(log, result.returncode)
    return log, seconds


def read_wrdata(path, names, stop):
    """Columns of a wrdata file written with one time column and a header line."""
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"wrdata file {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CheckFailed(f"wrdata file {path} is empty")
    header = lines[0].split()
    if [word.lower() for word in header] != ["time"] + [name.lower() for name in names]:
        raise CheckFailed(f"wrdata file {path} has columns {header}, not time {' '.join(names)}")

    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise CheckFailed(f"wrdata file {path} line {number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CheckFailed(f"wrdata file {path} line {number} is not numbers: {line.strip()!r}") from None
        for column, value in zip(columns, values):
            column.append(value)

    times = columns[0]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CheckFailed(f"wrdata file {path} has no rising time column")
    if abs(times[-1] - stop) > 1e-9 * stop:
        raise CheckFailed(f"wrdata file {path} ends at {times[-1]:.6g} s, not at the stop time {stop:.6g} s")
    return columns


# Enable polarity

def enabling_level(pad_volts, low, high):
    """The enable level at which the pad follows c2p, from {(c2p, c2p_en): pad volts} at the four levels."""
    swing = high - low
    following = []
    for enable in ("low", "high"):
        try:
            pad_low, pad_high = pad_volts[("low", enable)], pad_volts[("high", enable)]
        except KeyError as missing:
            raise CheckFailed(f"no pad voltage for c2p, c2p_en = {missing}") from None
        if pad_low <= low + FOLLOW * swing and pad_high >= high - FOLLOW * swing:
            following.append(enable)
    if len(following) != 1:
        raise CheckFailed(f"the pad follows c2p at {len(following)} enable levels, not exactly one: {pad_volts}")
    return following[0]


def find_enabling_level(kit, netlist, conditions, folder):
    supplies = conditions.supplies
    core = {"low": "vss", "high": "vdd"}
    middle = (supplies["iovss"] + supplies["iovdd"]) / 2
    lines = [deck_head(kit, netlist, conditions, f"{PAD} enable polarity"), f"vmiddle middle 0 {middle:g}"]

    # Add one pad copy per c2p and c2p_en level
    nodes = {}
    for data in core:
        for enable in core:
            node = f"pad_{data}_{enable}"
            nodes[(data, enable)] = node
            lines.append(f"x_{data}_{enable} vss vdd iovss iovdd {core[data]} {core[enable]} {node} {PAD}")
            lines.append(f"r_{data}_{enable} {node} middle {OP_PULL}")
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"print v({node})" for node in nodes.values()]
    lines += [".endc", ".end", ""]

    # Read the four pad voltages
    log, seconds = run_ngspice(kit, folder, "polarity", "\n".join(lines))
    pad_volts = {}
    for key, node in nodes.items():
        found = re.findall(rf"^v\({node}\)\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise CheckFailed(f"operating point log has {len(found)} values of v({node})")
        pad_volts[key] = float(found[0])
    level = enabling_level(pad_volts, supplies["iovss"], supplies["iovdd"])
    print(f"operating point ({seconds:.1f} s): pad volts {pad_volts}, pad follows c2p at c2p_en {level}")
    return level


# Disable transient

def ramp_time(conditions, edge):
    lower = conditions.thresholds[f"slew_lower_threshold_pct_{edge}"]
    upper = conditions.thresholds[f"slew_upper_threshold_pct_{edge}"]
    return conditions.transition * conditions.derate / (upper - lower)


def disable_deck(kit, netlist, conditions, table, enabling):
    supplies = conditions.supplies
    core = {"low": supplies["vss"], "high": supplies["vdd"]}
    disabling = "low" if enabling == "high" else "high"
    enable_edge = "fall" if enabling == "high" else "rise"
    ramp = ramp_time(conditions, enable_edge)
    output = "rise" if table == "cell_rise" else "fall"
    hold = supplies["iovss"] + conditions.thresholds[f"output_threshold_pct_{output}"] * (
        supplies["iovdd"] - supplies["iovss"])
    stop = EDGE + ramp + AFTER_EDGE

    # Ramp the enable once and hold the pad at the output threshold
    lines = [deck_head(kit, netlist, conditions, f"{PAD} {table} of {ARC[2]}"),
             f"vdata c2p 0 {core[EDGES[table]]:g}",
             f"venable c2p_en 0 pwl(0 {core[enabling]:g} {EDGE:g} {core[enabling]:g} "
             f"{EDGE + ramp:.6g} {core[disabling]:g})",
             f"vhold pad 0 {hold:g}",
             f"cload pad 0 {conditions.load:g}",
             f"xpad vss vdd iovss iovdd c2p c2p_en pad {PAD}",
             "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}",
             f"wrdata {table}.data i(vhold) v(c2p_en)", ".endc", ".end", ""]
    return "\n".join(lines), stop, enable_edge


def crossings(times, values, level, after):
    """Times at which a waveform meets a level from a given time on, by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        if times[index - 1] < after:
            continue
        earlier, later = values[index - 1] - level, values[index] - level
        if earlier == 0:
            found.append(times[index - 1])
        elif earlier * later < 0:
            found.append(times[index - 1] + (times[index] - times[index - 1]) * earlier / (earlier - later))
    if times[-1] >= after and values[-1] == level:
        found.append(times[-1])
    if not found:
        raise CheckFailed(f"the waveform never meets {level:.6g} after {after:.6g} s")
    return found


def window(times, values, start, end):
    picked = [value for time_point, value in zip(times, values) if start <= time_point <= end]
    if len(picked) < 2:
        raise CheckFailed(f"fewer than two points between {start:.6g} s and {end:.6g} s")
    return picked


def quiet_mean(times, values, start, end):
    picked = window(times, values, start, end)
    mean = sum(picked) / len(picked)
    if mean == 0:
        raise CheckFailed("the driver current before the edge is zero")
    spread = max(picked) - min(picked)
    if spread > QUIET_SPREAD * abs(mean):
        raise CheckFailed(f"the driver current before the edge moves by {spread:.3g} A, "
                          f"more than {QUIET_SPREAD:.0%} of its mean {mean:.3g} A")
    return mean


def check_settled(times, values, before):
    """Mean of the last stretch of the run, which must lie within 10% of the current before the edge and be flat."""
    # Average the tail because the hold source current shows trapezoidal ringing of a few uA that alternates in sign
    # from one time point to the next once the driver is off
    tail = window(times, values, times[-1] - TAIL, times[-1])
    end = sum(tail) / len(tail)
    if abs(end) > SETTLED * abs(before):
        raise CheckFailed(f"the driver current ends at {end:.3g} A, more than {SETTLED:.0%} "
                          f"of its value {before:.3g} A before the edge")
    spread = max(tail) - min(tail)
    if spread > FLAT * abs(before):
        raise CheckFailed(f"the driver current still moves by {spread:.3g} A over the last {TAIL:.3g} s, "
                          f"more than {FLAT:.0%} of its value before the edge")
    return end


def measure_disable(times, current, enable, conditions, enable_edge, enabling):
    """Disable delay in seconds, with the current before the edge, its settled value and the count of crossings."""
    low, high = conditions.supplies["vss"], conditions.supplies["vdd"]
    threshold = low + conditions.thresholds[f"input_threshold_pct_{enable_edge}"] * (high - low)
    start_level = high if enabling == "high" else low
    if any(abs(value - start_level) > 1e-6 for time_point, value in zip(times, enable) if time_point <= EDGE):
        raise CheckFailed("the enable leaves its enabling level before the edge")

    before = quiet_mean(times, current, EDGE - QUIET, EDGE)
    end = check_settled(times, current, before)
    enable_crossing = crossings(times, enable, threshold, EDGE)[0]

    # Take the last crossing, so that kickback which returns above the 10% level moves the end point out
    current_crossings = crossings(times, current, SHARE * before, EDGE)
    return current_crossings[-1] - enable_crossing, before, end, len(current_crossings)


def current_fall(times, current, before, conditions, table):
    """Time in seconds from the last crossing of the upper to the last of the lower slew share of the pre-edge
    current, divided by the derate: the library's disable transition of the same edge."""
    edge = "rise" if table == "cell_rise" else "fall"
    upper = crossings(times, current, conditions.thresholds[f"slew_upper_threshold_pct_{edge}"] * before, EDGE)[-1]
    lower = crossings(times, current, conditions.thresholds[f"slew_lower_threshold_pct_{edge}"] * before, EDGE)[-1]
    if not lower > upper:
        raise CheckFailed(f"{table}: the current crosses its lower share at {lower:.4g} s, before its upper share")
    return (lower - upper) / conditions.derate


def disable_delays(folder=None, jobs=2, point=POINTS[0]):
    """cell_rise and cell_fall of the disable arc in seconds, with the pre-edge currents and run times."""
    if jobs not in (1, 2):
        raise CheckFailed("one or two ngspice runs may go at once, no more")
    kit = kits.load("sg13g2")
    facts = conditions(kit, *point)
    folder = Path(folder or tempfile.mkdtemp(prefix="disable_crosscheck_"))
    folder.mkdir(parents=True, exist_ok=True)

    # Write the prepared netlist and find the enable polarity
    netlist = kit.prepare(folder / "prepared.spi")
    print(f"run folder {folder}")
    enabling = find_enabling_level(kit, netlist, facts, folder)

    # Run both edges
    def one(table):
        deck, stop, enable_edge = disable_deck(kit, netlist, facts, table, enabling)
        _, seconds = run_ngspice(kit, folder, table, deck)
        times, current, enable = read_wrdata(folder / f"{table}.data", ["i(vhold)", "v(c2p_en)"], stop)
        delay, before, end, count = measure_disable(times, current, enable, facts, enable_edge, enabling)
        fall = current_fall(times, current, before, facts, table)
        print(f"{table}: driver current from the upper to the lower slew share in {fall * 1e12:.2f} ps")
        print(f"{table}: {delay * 1e9:.5f} ns, current {before * 1e3:.4f} mA before the edge and "
              f"{end * 1e6:.4f} uA at the end, {count} crossing(s) of the 10% level, "
              f"{len(times)} points, {seconds:.1f} s")
        return table, {"delay": delay, "fall": fall, "before": before, "end": end, "crossings": count,
                       "seconds": seconds}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, EDGES))


# Sample library

def sample_disable(path, transition, load, tables=tuple(EDGES)):
    """cell_rise and cell_fall in seconds of the disable arc of a written library at one grid point."""
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"the sample library {path} is missing, so its {ARC[2]} arc cannot be compared")
    library = kitlib.parse(path)
    header = kitlib.header(library, path)
    cell = library.first("cell", PAD)
    pin = cell.first("pin", "pad") if cell else None
    if pin is None:
        raise CheckFailed(f"{path} has no pin pad of cell {PAD}")
    timings = [timing for timing in pin.all("timing")
               if timing.attributes.get("related_pin") == ARC[0] and timing.attributes.get("timing_type") == ARC[2]]
    if len(timings) != 1:
        raise CheckFailed(f"{path} has {len(timings)} {ARC[2]} groups of pin pad related to {ARC[0]}, not one")

    found = {}
    for table_name in tables:
        table = timings[0].first(table_name)
        if table is None:
            raise CheckFailed(f"the {ARC[2]} group of {path} has no {table_name}")
        template = library.first("lu_table_template", table.name)
        if template is None:
            raise CheckFailed(f"{path} has no template {table.name} for {table_name}")
        axes = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
        if axes != ("input_net_transition", "total_output_net_capacitance"):
            raise CheckFailed(f"template {table.name} of {path} has variables {axes}")
        index = []
        for axis in ("index_1", "index_2"):
            given = table.values(axis) or template.values(axis)
            if not given:
                raise CheckFailed(f"{table_name} of {path} has no {axis}")
            index.append(kitlib.numbers(given[0][0], path, table.line))
        rows = [kitlib.numbers(row, path, table.line) for row in (table.values("values") or [[]])[0]]
        if len(rows) != len(index[0]) or any(len(row) != len(index[1]) for row in rows):
            raise CheckFailed(f"{table_name} of {path} is not {len(index[0])} by {len(index[1])}")

        # Find the grid point
        time_scale, capacitance_scale = header.time_scale(), header.capacitance_scale()
        rows_at = [number for number, value in enumerate(index[0])
                   if abs(value * time_scale - transition) <= 1e-6 * transition]
        columns_at = [number for number, value in enumerate(index[1])
                      if abs(value * capacitance_scale - load) <= 1e-6 * load]
        if len(rows_at) != 1 or len(columns_at) != 1:
            raise CheckFailed(f"{table_name} of {path} has no single grid point at {transition:.3g} s, {load:.3g} F")
        found[table_name] = rows[rows_at[0]][columns_at[0]] * time_scale
    return found


# Comparison

def bound(reference):
    return max(RELATIVE_BOUND * abs(reference), ABSOLUTE_BOUND)


def compare(own, sample):
    misses = []
    for table in EDGES:
        difference, limit = sample[table] - own[table], bound(own[table])
        print(f"{table}: second simulation {own[table] * 1e9:.5f} ns, sample {sample[table] * 1e9:.5f} ns, "
              f"difference {difference * 1e12:+.2f} ps, bound {limit * 1e12:.2f} ps")
        if abs(difference) > limit:
            misses.append(f"{table} differs by {difference * 1e12:+.2f} ps, more than {limit * 1e12:.2f} ps")
    if misses:
        raise CheckFailed("; ".join(misses))


def check_separation(own):
    """The two edges must lie more than twice the larger bound apart, so that a swapped edge shows."""
    separation = abs(own["cell_rise"] - own["cell_fall"])
    needed = 2 * max(bound(own[table]) for table in EDGES)
    print(f"cell_rise {own['cell_rise'] * 1e9:.5f} ns, cell_fall {own['cell_fall'] * 1e9:.5f} ns, "
          f"apart by {separation * 1e12:.2f} ps, twice the bound {needed * 1e12:.2f} ps")
    if separation <= needed:
        raise CheckFailed(f"the edges lie {separation * 1e12:.2f} ps apart, not more than twice the bound "
                          f"({needed * 1e12:.2f} ps), so a swapped edge would not show")


# Tests against the sample library

@pytest.fixture(scope="module", params=POINTS, ids=[f"{slew}ns-{load}pF" for slew, load in POINTS])
def second(request, tmp_path_factory):
    slew, load = request.param
    print(f"second simulation of {PAD} {ARC[2]} at {slew} ns and {load} pF")
    return request.param, disable_delays(tmp_path_factory.mktemp("disable_crosscheck"), point=request.param)


def test_sample_matches_second_simulation(second):
    (slew, load), delays = second
    own = {table: delays[table]["delay"] for table in EDGES}
    compare(own, sample_disable(SAMPLE, slew * 1e-9, load * 1e-12))


def test_sample_transition_matches_second_simulation(second):
    (slew, load), delays = second
    own = {table: delays[table]["fall"] for table in EDGES}
    sample = sample_disable(SAMPLE, slew * 1e-9, load * 1e-12, tables=("rise_transition", "fall_transition"))
    compare(own, {"cell_rise": sample["rise_transition"], "cell_fall": sample["fall_transition"]})


def test_second_simulation_separates_edges(second, request):
    (slew, load), delays = second
    if slew == 0.33:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed miss: at 0.33 ns the edges lie 21 ps "
                                              "apart, under twice the bound of 17 ps"))
    check_separation({table: delays[table]["delay"] for table in EDGES})


# Tests of the checks

FACTS = Conditions(supplies={"vdd": 1.2, "vss": 0.0, "iovdd": 3.3, "iovss": 0.0},
                   thresholds={"input_threshold_pct_fall": 0.5, "input_threshold_pct_rise": 0.5,
                               "slew_lower_threshold_pct_fall": 0.1, "slew_upper_threshold_pct_fall": 0.9,
                               "slew_lower_threshold_pct_rise": 0.2, "slew_upper_threshold_pct_rise": 0.7},
                   derate=0.5, temperature=25.0, transition=0.4e-9, load=4e-12)


def waveforms(before=-4e-3, fall_end=5e-9, kickback=None, stop=20e-9, step=10e-12):
    """Enable ramp from 1.2 V to 0 over 3 ns to 3.5 ns, and a current that falls linearly to zero by fall_end."""
    times, current, enable = [], [], []
    for number in range(round(stop / step) + 1):
        now = number * step
        times.append(now)
        enable.append(1.2 if now <= EDGE else max(0.0, 1.2 * (1 - (now - EDGE) / 0.5e-9)))
        share = 1.0 if now <= EDGE else max(0.0, 1 - (now - EDGE) / (fall_end - EDGE))
        if kickback and kickback[0] <= now <= kickback[1]:
            share = 0.2
        current.append(before * share)
    return times, current, enable


def test_ramp_time_is_closed_form():
    assert ramp_time(FACTS, "fall") == pytest.approx(0.4e-9 * 0.5 / 0.8)
    assert ramp_time(FACTS, "rise") == pytest.approx(0.4e-9 * 0.5 / 0.5)


def test_measure_disable_closed_form():
    times, current, enable = waveforms()
    delay, before, end, count = measure_disable(times, current, enable, FACTS, "fall", "high")
    assert before == pytest.approx(-4e-3)
    assert end == 0
    assert count == 1
    assert delay == pytest.approx((EDGE + 0.9 * 2e-9) - (EDGE + 0.25e-9), abs=1e-15)


def test_measure_disable_takes_last_crossing_after_kickback():
    times, current, enable = waveforms(kickback=(4.9e-9, 5.5e-9))
    delay, _, _, count = measure_disable(times, current, enable, FACTS, "fall", "high")
    assert count == 3
    assert delay == pytest.approx(5.5e-9 - (EDGE + 0.25e-9), abs=11e-12)


def test_measure_disable_enable_early_fails():
    times, current, enable = waveforms()
    enable[10] = 1.1
    with pytest.raises(CheckFailed, match="leaves its enabling level"):
        measure_disable(times, current, enable, FACTS, "fall", "high")


def test_crossings_in_both_directions():
    assert crossings([0, 1, 2, 3], [0, 10, 0, 10], 5, 0) == [0.5, 1.5, 2.5]
    assert crossings([0, 1, 2, 3], [10, 0, 10, 0], 5, 0) == [0.5, 1.5, 2.5]
    assert crossings([0, 1, 2, 3], [0, 10, 0, 10], 5, 1) == [1.5, 2.5]


def test_crossings_missing_fails():
    with pytest.raises(CheckFailed, match="never meets"):
        crossings([0, 1, 2], [0, 1, 2], 5, 0)


def test_quiet_mean_spread_limit():
    inside = [-1.0, -1.0 - 0.99 * QUIET_SPREAD, -1.0]
    past = [-1.0, -1.0 - 1.01 * QUIET_SPREAD, -1.0]
    assert quiet_mean([0, 1, 2], inside, 0, 2) == pytest.approx(sum(inside) / 3)
    with pytest.raises(CheckFailed, match="moves by"):
        quiet_mean([0, 1, 2], past, 0, 2)


def test_quiet_mean_empty_window_fails():
    with pytest.raises(CheckFailed, match="fewer than two points"):
        quiet_mean([0, 1, 2], [1, 1, 1], 5, 6)


def test_settled_level_limit():
    times = [0, 1e-9, TAIL]
    assert check_settled(times, [0.099] * 3, 1.0) == pytest.approx(0.099)
    assert check_settled(times, [-0.099] * 3, 1.0) == pytest.approx(-0.099)
    with pytest.raises(CheckFailed, match="ends at"):
        check_settled(times, [0.101] * 3, 1.0)
    with pytest.raises(CheckFailed, match="ends at"):
        check_settled(times, [-0.101] * 3, -1.0)


def test_settled_flatness_limit():
    times = [0, 1e-9, TAIL]
    check_settled(times, [0.0, 0.99 * FLAT, 0.0], 1.0)
    with pytest.raises(CheckFailed, match="still moves"):
        check_settled(times, [0.0, 1.01 * FLAT, 0.0], 1.0)
    with pytest.raises(CheckFailed, match="still moves"):
        check_settled(times, [1.01 * FLAT, 0.0, 0.0], 1.0)


def write_data(path, rows, header="time i(vhold) v(c2p_en)"):
    path.write_text(f" {header}\n" + "".join(" " + " ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def test_read_wrdata(tmp_path):
    path = write_data(tmp_path / "good.data", [(0, -1e-3, 1.2), (1e-9, -2e-3, 0.0)])
    times, current, enable = read_wrdata(path, ["i(vhold)", "v(c2p_en)"], 1e-9)
    assert times == [0, 1e-9] and current == [-1e-3, -2e-3] and enable == [1.2, 0.0]


def test_read_wrdata_short_fails(tmp_path):
    path = write_data(tmp_path / "short.data", [(0, -1e-3, 1.2), (0.9e-9, -2e-3, 0.0)])
    with pytest.raises(CheckFailed, match="not at the stop time"):
        read_wrdata(path, ["i(vhold)", "v(c2p_en)"], 1e-9)


def test_read_wrdata_garbled_fails(tmp_path):
    path = write_data(tmp_path / "garbled.data", [(0, -1e-3, 1.2), (1e-9, -2e-3, 0.0)])
    path.write_text(path.read_text() + " 1.0e-09 nan? 0\n")
    with pytest.raises(CheckFailed, match="not numbers"):
        read_wrdata(path, ["i(vhold)", "v(c2p_en)"], 1e-9)
    path.write_text(" time i(vhold) v(c2p_en)\n 0 1\n")
    with pytest.raises(CheckFailed, match="fields"):
        read_wrdata(path, ["i(vhold)", "v(c2p_en)"], 1e-9)


def test_read_wrdata_missing_or_wrong_columns_fails(tmp_path):
    with pytest.raises(CheckFailed, match="missing"):
        read_wrdata(tmp_path / "none.data", ["i(vhold)"], 1e-9)
    path = write_data(tmp_path / "swapped.data", [(0, 1.2, -1e-3), (1e-9, 0.0, -2e-3)],
                      header="time v(c2p_en) i(vhold)")
    with pytest.raises(CheckFailed, match="columns"):
        read_wrdata(path, ["i(vhold)", "v(c2p_en)"], 1e-9)
    (tmp_path / "empty.data").write_text("")
    with pytest.raises(CheckFailed, match="empty"):
        read_wrdata(tmp_path / "empty.data", ["i(vhold)"], 1e-9)


def test_judge_log():
    judge_log("Note: Simulation executed from .control section\n", 0)
    with pytest.raises(CheckFailed, match="code 1"):
        judge_log("", 1)
    with pytest.raises(CheckFailed, match="Timestep too small"):
        judge_log("doAnalyses: TRAN:  Timestep too small; time = 3.1e-09\n", 0)
    with pytest.raises(CheckFailed, match="Error"):
        judge_log("Error: unknown subckt: x1 a b nokit_pad\n", 0)
    with pytest.raises(CheckFailed, match="aborted"):
        judge_log("run simulation(s) aborted\n", 0)


def test_enabling_level_in_both_polarities():
    high = {("low", "low"): 1.65, ("high", "low"): 1.65, ("low", "high"): 0.01, ("high", "high"): 3.29}
    low = {("low", "high"): 1.65, ("high", "high"): 1.65, ("low", "low"): 0.01, ("high", "low"): 3.29}
    assert enabling_level(high, 0.0, 3.3) == "high"
    assert enabling_level(low, 0.0, 3.3) == "low"


def test_enabling_level_follow_limit():
    limit = FOLLOW * 3.3
    inside = {("low", "low"): 1.65, ("high", "low"): 1.65, ("low", "high"): 0.99 * limit,
              ("high", "high"): 3.3 - 0.99 * limit}
    assert enabling_level(inside, 0.0, 3.3) == "high"
    for key, value in ((("low", "high"), 1.01 * limit), (("high", "high"), 3.3 - 1.01 * limit)):
        with pytest.raises(CheckFailed, match="0 enable levels"):
            enabling_level({**inside, key: value}, 0.0, 3.3)


def test_enabling_level_both_or_missing_fails():
    both = {("low", "low"): 0.0, ("high", "low"): 3.3, ("low", "high"): 0.0, ("high", "high"): 3.3}
    with pytest.raises(CheckFailed, match="2 enable levels"):
        enabling_level(both, 0.0, 3.3)
    with pytest.raises(CheckFailed, match="no pad voltage"):
        enabling_level({("low", "low"): 0.0}, 0.0, 3.3)


def test_bound_takes_larger_of_share_and_floor():
    assert bound(0.05e-9) == pytest.approx(ABSOLUTE_BOUND)
    assert bound(1e-9) == pytest.approx(RELATIVE_BOUND * 1e-9)
    assert bound(-1e-9) == pytest.approx(RELATIVE_BOUND * 1e-9)


def test_compare_limits():
    own = {"cell_rise": 1e-9, "cell_fall": 0.05e-9}
    compare(own, {"cell_rise": 1.0199e-9, "cell_fall": 0.05e-9 - 1.99e-12})
    for table, value in (("cell_rise", 1.0201e-9), ("cell_rise", 0.9799e-9),
                         ("cell_fall", 0.05e-9 + 2.01e-12), ("cell_fall", 0.05e-9 - 2.01e-12)):
        with pytest.raises(CheckFailed, match=table):
            compare(own, {**own, table: value})


def test_compare_swapped_edges_fails():
    own = {"cell_rise": 1.0e-9, "cell_fall": 1.5e-9}
    with pytest.raises(CheckFailed):
        compare(own, {"cell_rise": own["cell_fall"], "cell_fall": own["cell_rise"]})


def test_separation_limit_in_both_orders():
    needed = 2 * RELATIVE_BOUND * 1.0e-9
    check_separation({"cell_rise": 1.0e-9, "cell_fall": 1.0e-9 - 1.001 * needed})
    check_separation({"cell_rise": 1.0e-9 - 1.001 * needed, "cell_fall": 1.0e-9})
    with pytest.raises(CheckFailed, match="would not show"):
        check_separation({"cell_rise": 1.0e-9, "cell_fall": 1.0e-9 - 0.999 * needed})
    with pytest.raises(CheckFailed, match="would not show"):
        check_separation({"cell_rise": 1.0e-9 - 0.999 * needed, "cell_fall": 1.0e-9})


SAMPLE_TEXT = """library (sample) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (vdd, 1.2);
  operating_conditions (typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.33");
    index_2 ("1, 4");
  }
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_disable;
        cell_rise (grid) {
          values ("1, 2", "3, 0.8");
        }
        cell_fall (grid) {
          values ("5, 6", "7, 0.9");
        }
      }
    }
  }
}
"""


def test_sample_disable_reads_grid_point(tmp_path):
    path = tmp_path / "sample.lib"
    path.write_text(SAMPLE_TEXT)
    found = sample_disable(path, 0.33e-9, 4e-12)
    assert found["cell_rise"] == pytest.approx(0.8e-9)
    assert found["cell_fall"] == pytest.approx(0.9e-9)


def test_sample_disable_missing_or_garbled_fails(tmp_path):
    with pytest.raises(CheckFailed, match="missing"):
        sample_disable(tmp_path / "none.lib", 0.33e-9, 4e-12)
    path = tmp_path / "sample.lib"
    path.write_text(SAMPLE_TEXT.replace("three_state_disable", "three_state_enable"))
    with pytest.raises(CheckFailed, match="0 three_state_disable groups"):
        sample_disable(path, 0.33e-9, 4e-12)
    path.write_text(SAMPLE_TEXT.replace('"3, 0.8"', '"3"'))
    with pytest.raises(CheckFailed, match="not 2 by 2"):
        sample_disable(path, 0.33e-9, 4e-12)
    path.write_text(SAMPLE_TEXT.replace("variable_1 : input_net_transition", "variable_1 : nokit_axis"))
    with pytest.raises(CheckFailed, match="variables"):
        sample_disable(path, 0.33e-9, 4e-12)
    path.write_text(SAMPLE_TEXT.replace("cell_fall (grid) {", "cell_fall (grid) {{"))
    with pytest.raises(KitError):
        sample_disable(path, 0.33e-9, 4e-12)
    path.write_text(SAMPLE_TEXT)
    with pytest.raises(CheckFailed, match="no single grid point"):
        sample_disable(path, 0.34e-9, 4e-12)


def test_current_fall_closed_form():
    # The current falls linearly to zero over 2 ns; the rise shares are 70% and 20%, the fall shares 90% and 10%,
    # and the derate is 0.5, so each edge has its own closed form
    times, current, _ = waveforms()
    for table, shares in (("cell_rise", 0.7 - 0.2), ("cell_fall", 0.9 - 0.1)):
        expected = shares * 2e-9 / 0.5
        fall = current_fall(times, current, -4e-3, FACTS, table)
        print(f"{table}: current fall {fall * 1e12:.2f} ps against the closed form {expected * 1e12:.2f} ps")
        assert fall == pytest.approx(expected, rel=1e-6)
