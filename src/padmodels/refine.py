# Grid refinement

import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from . import output, tables
from .errors import PadModelsError

# Share of an interval at which a cell is probed. However often a cell is later split at its midpoints, 0.6 lands
# neither on the centre of a written cell (signoff's between-point) nor on one third of a written interval (the
# direct runs' unseen points), because its fraction has a factor of 5 in the denominator.
PROBE_SHARE = 0.6
# Rounds of splitting; the cells that the last round makes are probed once more to judge the table
ROUNDS = 3
# A probe that misses by more than this share of the arc bound (half of 5% or 2 ps) splits its cell
SPLIT_RATIO = 0.5
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
KINDS = ("combinational", "three_state_enable", "three_state_disable")


def edge_tables(table):
    """The delay and transition tables of the edge that a table belongs to."""
    return next(tables for tables in EDGE_TABLES.values() if table in tables)


def dropped(records):
    """Every table to leave out for the miss records: both tables of each record's edge, once each."""
    return list(dict.fromkeys(name for record in records for name in edge_tables(record["table"])))
INDEX_KEYS = ("pad", "corner", "related", "pin", "kind", "run", "index_1", "index_2", "added_1", "added_2",
              "rounds", "probes", "worst_before", "worst_after", "left_out", "points", "core_seconds")


class RefineError(PadModelsError):
    """A refinement that cannot be made or read back; it never passes."""


# Geometry

def probe_at(low, high):
    return low + PROBE_SHARE * (high - low)


def third_at(low, high):
    return low + (high - low) / 3


def midpoint(low, high):
    """Middle of an interval, to the six digits that the Liberty file holds."""
    middle = float(f"{(low + high) / 2:.6g}")
    if not low < middle < high:
        raise RefineError(f"the interval {low:g} to {high:g} is too short to split at six digits")
    return middle


def cells(index_1, index_2):
    """Every cell of a grid as (low_1, high_1, low_2, high_2)."""
    return [(index_1[row], index_1[row + 1], index_2[column], index_2[column + 1])
            for row in range(len(index_1) - 1) for column in range(len(index_2) - 1)]


def probe_point(cell):
    low_1, high_1, low_2, high_2 = cell
    return probe_at(low_1, high_1), probe_at(low_2, high_2)


def third_points(index_1, index_2):
    """One third of every interval of both axes: one point in every cell of the table."""
    return [(third_at(low_1, high_1), third_at(low_2, high_2)) for low_1, high_1, low_2, high_2 in cells(index_1, index_2)]


def split(index_1, index_2, missed):
    """Both axes with the midpoints of every missed cell's intervals added."""
    first, second = set(index_1), set(index_2)
    for low_1, high_1, low_2, high_2 in missed:
        first.add(midpoint(low_1, high_1))
        second.add(midpoint(low_2, high_2))
    return sorted(first), sorted(second)


# Probes

@dataclass
class Probe:
    """A probe's simulated figures against bilinear interpolation of the grid around it."""

    round: int
    cell: tuple
    point: tuple
    simulated: dict
    interpolated: dict
    ratios: dict = field(default_factory=dict)

    def __post_init__(self):
        for name, simulated in self.simulated.items():
            self.ratios[name] = tables.bound_ratio(self.interpolated[name], simulated)

    @property
    def worst(self):
        """(bound ratio, table) of the table that misses most; the first table in order wins a tie."""
        return max(((ratio, name) for name, ratio in self.ratios.items()), key=lambda pair: pair[0])

    def misses(self):
        return self.worst[0] > SPLIT_RATIO


def worst_probe(probes, table=None):
    """The probe with the largest bound ratio (of one table, where given); the earliest wins a tie."""
    best = None
    for probe in probes:
        ratio = probe.ratios[table] if table else probe.worst[0]
        if best is None or ratio > best[0]:
            best = (ratio, probe)
    return best[1] if best else None


@dataclass
class Refinement:
    index_1: list
    index_2: list
    start_1: list
    start_2: list
    values: dict
    probes: list
    judged: dict
    rounds: int
    names: tuple

    @property
    def added_1(self):
        return [value for value in self.index_1 if value not in self.start_1]

    @property
    def added_2(self):
        return [value for value in self.index_2 if value not in self.start_2]

    @property
    def worst_before(self):
        return worst_probe([probe for probe in self.probes if probe.round == 1])

    @property
    def worst_after(self):
        return worst_probe(self.judged.values())

    def misses(self):
        """{table: the final probe that misses it most} for every table that still misses."""
        found = {}
        for name in self.names:
            probe = worst_probe(self.judged.values(), name)
            if probe is not None and probe.ratios[name] > SPLIT_RATIO:
                found[name] = probe
        return found

    def left_out(self):
        """The tables to leave out: both tables of every edge whose delay or transition still misses."""
        return dropped({"table": name} for name in self.misses())

    def table(self, name):
        return [[self.values[(first, second)][name] for second in self.index_2] for first in self.index_1]


def measured(measure, points, index_2, names, what):
    """measure(points, index_2) checked for every point and table, as {point: {table: seconds}}."""
    found = measure(points, index_2)
    if not isinstance(found, dict):
        raise RefineError(f"{what}: the measurement returned {type(found).__name__}, not values per point")
    checked = {}
    for point in points:
        values = found.get(point)
        if not isinstance(values, dict):
            raise RefineError(f"{what}: no result at {point[0]:g}, {point[1]:g}")
        for name in names:
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RefineError(f"{what}: {name} at {point[0]:g}, {point[1]:g} is {value!r}, not a number")
        checked[point] = {name: float(values[name]) for name in names}
    return checked


def refine(index_1, index_2, measure, names=TABLES, rounds=ROUNDS, what="arc", progress=None, values=None):
    """Grid refinement of one arc.

    measure(points, index_2) simulates [(index_1 value, index_2 value)] on the grid whose load axis is index_2 and
    returns {point: {table: seconds}}. Every cell is probed in the first round; a cell whose probe misses by more
    than SPLIT_RATIO of the bound adds its midpoints to both axes, and the cells that this makes are probed in the
    next round. After rounds splits the new cells are probed once more, and what still misses stays missed.
    values, where given, holds the starting grid already measured."""
    start_1, start_2 = list(index_1), list(index_2)
    index_1, index_2 = list(index_1), list(index_2)
    given = values
    values = measured(measure if given is None else (lambda points, loads: given),
                      list(itertools.product(index_1, index_2)), index_2, names, what)
    judged, probes, made, number = {}, [], 0, 1
    while True:
        # Probe the cells that no probe has judged yet
        waiting = [cell for cell in cells(index_1, index_2) if cell not in judged]
        points = [probe_point(cell) for cell in waiting]
        found = measured(measure, points, index_2, names, f"{what}, probes of round {number}")
        rows = {name: [[values[(first, second)][name] for second in index_2] for first in index_1] for name in names}
        for cell, point in zip(waiting, points):
            interpolated = {name: tables.interpolate(index_1, index_2, rows[name], *point, f"{what} {name}")
                            for name in names}
            probe = Probe(number, cell, point, found[point], interpolated)
            judged[cell] = probe
            probes.append(probe)
        current = set(cells(index_1, index_2))
        judged = {cell: probe for cell, probe in judged.items() if cell in current}
        missed = [cell for cell in cells(index_1, index_2) if judged[cell].misses()]
        if progress:
            progress(f"  {what}: round {number}, {len(waiting)} probes, {len(missed)} cells miss")
        if not missed or made == rounds:
            break

        # Split the missed cells and simulate the new grid points
        index_1, index_2 = split(index_1, index_2, missed)
        made += 1
        number += 1
        new = [point for point in itertools.product(index_1, index_2) if point not in values]
        values.update(measured(measure, new, index_2, names, f"{what}, grid of round {number}"))
    return Refinement(index_1, index_2, start_1, start_2, values, probes, judged, made, tuple(names))


# Refined index data file

@dataclass
class Entry:
    pad: str
    corner: str
    related: str
    pin: str
    kind: str
    run: str
    index_1: list
    index_2: list
    added_1: list
    added_2: list
    rounds: int
    probes: int
    worst_before: dict
    worst_after: dict
    left_out: list
    points: int
    core_seconds: float

    @property
    def key(self):
        return (self.pad, self.corner, self.related, self.pin, self.kind)

    def label(self):
        return f"{self.related} to {self.pin} {self.kind}"


def data_path(name):
    """A file beside the kit data files."""
    return Path(str(resources.files("padmodels.kits").joinpath(name)))


def _rising(values, name, where):
    if not isinstance(values, list) or not values or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            for value in values):
        raise RefineError(f"{where}: {name} is not a list of numbers")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise RefineError(f"{where}: {name} {values} does not rise")
    return [float(value) for value in values]


def _miss(record, where, name):
    if not isinstance(record, dict):
        raise RefineError(f"{where}: {name} is not a table")
    for key in ("ratio", "table", "index_1", "index_2"):
        if key not in record:
            raise RefineError(f"{where}: {name} has no {key}")
    if record["table"] not in TABLES:
        raise RefineError(f"{where}: {name} names the table {record['table']!r}")
    for key in ("ratio", "index_1", "index_2"):
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RefineError(f"{where}: {name} {key} is {value!r}, not a number")
    return record


def _entry(raw, where):
    if not isinstance(raw, dict):
        raise RefineError(f"{where}: an [[arc]] is not a table")
    missing = [key for key in INDEX_KEYS if key not in raw]
    if missing:
        raise RefineError(f"{where}: an [[arc]] has no {', '.join(missing)}")
    unknown = sorted(set(raw) - set(INDEX_KEYS))
    if unknown:
        raise RefineError(f"{where}: an [[arc]] has the unknown keys {', '.join(unknown)}")
    for key in ("pad", "corner", "related", "pin", "kind", "run"):
        if not isinstance(raw[key], str) or not raw[key]:
            raise RefineError(f"{where}: an [[arc]] has no {key} name")
    where = f"{where}: {raw['pad']} at {raw['corner']}, {raw['related']} to {raw['pin']} {raw['kind']}"
    if raw["kind"] not in KINDS:
        raise RefineError(f"{where}: the kind {raw['kind']!r} is none of {', '.join(KINDS)}")
    index_1, index_2 = _rising(raw["index_1"], "index_1", where), _rising(raw["index_2"], "index_2", where)
    added_1 = _rising(raw["added_1"], "added_1", where) if raw["added_1"] else []
    added_2 = _rising(raw["added_2"], "added_2", where) if raw["added_2"] else []
    for name, added, index in (("added_1", added_1, index_1), ("added_2", added_2, index_2)):
        if any(value not in index for value in added):
            raise RefineError(f"{where}: {name} holds points that its index lacks")
    for key in ("rounds", "probes", "points"):
        if isinstance(raw[key], bool) or not isinstance(raw[key], int) or raw[key] < 0:
            raise RefineError(f"{where}: {key} is {raw[key]!r}, not a count")
    if raw["rounds"] > ROUNDS:
        raise RefineError(f"{where}: {raw['rounds']} rounds, more than {ROUNDS}")
    seconds = raw["core_seconds"]
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not seconds >= 0:
        raise RefineError(f"{where}: core_seconds is {seconds!r}")
    if not isinstance(raw["left_out"], list):
        raise RefineError(f"{where}: left_out is not a list")
    left_out = [_miss(record, where, "a left_out record") for record in raw["left_out"]]
    return Entry(raw["pad"], raw["corner"], raw["related"], raw["pin"], raw["kind"], raw["run"], index_1, index_2,
                 added_1, added_2,
                 raw["rounds"], raw["probes"], _miss(raw["worst_before"], where, "worst_before"),
                 _miss(raw["worst_after"], where, "worst_after"), left_out, raw["points"], float(seconds))


class Index:
    """The refined index of every pad, corner and arc that padmodels refine has written."""

    def __init__(self, entries=(), run="", path=None):
        self.run, self.path = run, path
        self.entries = {}
        for entry in entries:
            if entry.key in self.entries:
                raise RefineError(f"{path}: {entry.pad} at {entry.corner}, {entry.label()} appears twice")
            self.entries[entry.key] = entry

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except OSError as error:
            raise RefineError(f"refined index {path} cannot be read ({error.strerror or error})") from None
        except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise RefineError(f"refined index {path} is garbled: {error}") from None
        if data.get("generator") != "padmodels refine" or not isinstance(data.get("run"), str) or not data["run"]:
            raise RefineError(f"refined index {path} names no generator (padmodels refine) and run")
        arcs = data.get("arc", [])
        if not isinstance(arcs, list):
            raise RefineError(f"refined index {path}: arc is not an array of tables ([[arc]])")
        unknown = sorted(set(data) - {"generator", "run", "count", "arc"})
        if unknown:
            raise RefineError(f"refined index {path} has the unknown keys {', '.join(unknown)}")
        stated = _counts(data.get("count"), f"refined index {path}")
        index = cls([_entry(raw, f"refined index {path}") for raw in arcs], data["run"], path)
        held = index.counts()
        for pad, corner in sorted(set(stated) | set(held)):
            if stated.get((pad, corner), 0) != held.get((pad, corner), 0):
                raise RefineError(f"refined index {path} holds {held.get((pad, corner), 0)} [[arc]] entries of {pad} "
                                  f"at {corner} where its [count] states {stated.get((pad, corner), 0)}, so it was "
                                  "cut short or edited; run padmodels refine again rather than editing it")
        return index

    def counts(self):
        """{(pad, corner): the number of entries} of every pad and corner that the index holds."""
        found = {}
        for entry in self.entries.values():
            found[(entry.pad, entry.corner)] = found.get((entry.pad, entry.corner), 0) + 1
        return found

    def holds(self, pad, corner):
        """True where the index has an entry of the pad at the corner."""
        return any(key[:2] == (pad, corner) for key in self.entries)

    def check_kit(self, kit, skip=()):
        """Fail, naming every entry at fault, unless each entry names a signal pad, corner and arc of the kit data
        and its grid is the kit's grid with the entry's added points; entries of the (pad, corner) pairs in skip,
        which a refinement is about to replace, are passed over. Returns the index."""
        where = f"refined index {self.path}" if self.path else "refined index"
        signal, corners = kit.data.get("pads", {}).get("signal", []), kit.corners
        faults = []
        for key in sorted(self.entries):
            entry = self.entries[key]
            if (entry.pad, entry.corner) in skip:
                continue
            label = f"{entry.pad} at {entry.corner}, {entry.label()}"
            if entry.pad not in signal:
                faults.append(f"{label}: kit {kit.name} holds no signal pad {entry.pad!r}")
                continue
            if entry.corner not in corners:
                faults.append(f"{label}: kit {kit.name} has no corner {entry.corner!r}; it has {', '.join(corners)}")
                continue
            grids = kit.grids(entry.pad, entry.corner)
            arc = (entry.related, entry.pin, entry.kind)
            if arc not in grids:
                faults.append(f"{label}: the kit library of {entry.corner} has no {entry.related} to {entry.pin} "
                              f"{entry.kind} arc of {entry.pad}")
                continue
            faults += [f"{label}: {fault}" for fault in grid_faults(entry, grids[arc])]
        if faults:
            raise RefineError(f"{where} does not match kit {kit.name}; run padmodels refine again for the pads and "
                              "corners named, after taking out by hand any entry of a pad, corner or arc that the kit "
                              "does not hold:\n  " + "\n  ".join(faults))
        return self

    def require(self, pads, corners, kit_grid=False):
        """Fail, before anything is simulated, for every pad and corner that the index holds no entry of, unless
        the kit's unprobed grid is asked for."""
        missing = [(pad, corner) for corner in corners for pad in pads if not self.holds(pad, corner)]
        if missing and not kit_grid:
            named = ", ".join(f"{pad} at {corner}" for pad, corner in missing)
            them = "it" if len(missing) == 1 else "them"
            if self.path is None:
                raise RefineError(f"the kit names no refined index, so no pad and corner has a refined entry "
                                  f"({named}); give --kit-grid to run {them} on the kit's grid, unprobed")
            raise RefineError(f"the refined index {self.path} holds no entry of {named}; run padmodels refine for "
                              f"{them}, or give --kit-grid to run {them} on the kit's grid, unprobed")
        return missing

    def get(self, pad, corner, related, pin, kind, kit_grid):
        """The refined entry of an arc, checked against the kit's grid, or None where there is none."""
        entry = self.entries.get((pad, corner, related, pin, kind))
        if entry is None:
            return None
        faults = grid_faults(entry, kit_grid)
        if faults:
            raise RefineError(f"refined index {self.path}: {pad} at {corner}, {entry.label()}: {faults[0]}; run "
                              "padmodels refine again for this pad and corner")
        return entry

    def write(self, path, run):
        """Write every entry, sorted, as the generator's data file."""
        lines = ["# Refined index grid of every pad, corner and arc, and what the refinement measured.",
                 "# Generated by padmodels refine; run it again rather than editing this file.",
                 f"generator = {_toml('padmodels refine')}", f"run = {_toml(run)}", "",
                 "# Entries per pad and corner, which the reader checks, so that a file cut short is refused",
                 "[count]"]
        by_pad = {}
        for (pad, corner), count in sorted(self.counts().items()):
            by_pad.setdefault(pad, {})[corner] = count
        lines += [f"{_key(pad)} = {{ {', '.join(f'{_key(corner)} = {count}' for corner, count in corners.items())} }}"
                  for pad, corners in by_pad.items()]
        for key in sorted(self.entries):
            entry = self.entries[key]
            lines += ["", "[[arc]]"]
            for name in INDEX_KEYS:
                lines.append(f"{name} = {_toml(getattr(entry, name))}")
        return output.write_text(path, "\n".join(lines) + "\n")


def grid_faults(entry, kit_grid):
    """What is wrong with an entry's grid against the kit's (index_1, index_2): each index must be the kit's with
    the entry's added points, none of which is a kit point."""
    faults = []
    for name, refined, kit, added in (("index_1", entry.index_1, kit_grid[0], entry.added_1),
                                      ("index_2", entry.index_2, kit_grid[1], entry.added_2)):
        kit = [float(value) for value in kit]
        own = [value for value in added if value in kit]
        if own:
            faults.append(f"added_{name[-1]} {added} holds the kit's own points {own}")
        elif sorted(set(kit) | set(added)) != refined:
            faults.append(f"{name} {refined} is not the kit's {kit} with the added {added}")
    return faults


def _counts(raw, where):
    """{(pad, corner): count} of the [count] table, which must state a positive count per pad and corner."""
    if raw is None:
        raise RefineError(f"{where} states no [count] of its entries per pad and corner; run padmodels refine "
                          "again to write it")
    if not isinstance(raw, dict):
        raise RefineError(f"{where}: count is not a table of pads")
    found = {}
    for pad, corners in raw.items():
        if not isinstance(corners, dict):
            raise RefineError(f"{where}: the [count] of {pad} is not a table of corners")
        for corner, count in corners.items():
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise RefineError(f"{where}: the [count] of {pad} at {corner} is {count!r}, not a positive count")
            found[(pad, corner)] = count
    return found


def _key(name):
    """A TOML key: bare where TOML allows it, quoted otherwise."""
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else _toml(name)


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {_toml(item)}" for key, item in value.items()) + " }"
    raise RefineError(f"cannot write {value!r} to the refined index")


def miss_record(probe, name):
    simulated, interpolated = probe.simulated[name], probe.interpolated[name]
    return {"ratio": round(probe.ratios[name], 4), "table": name, "index_1": float(f"{probe.point[0]:.6g}"),
            "index_2": float(f"{probe.point[1]:.6g}"), "simulated_ps": round(simulated * 1e12, 3),
            "interpolated_ps": round(interpolated * 1e12, 3)}


def entry_of(pad, corner, arc, refinement, points, seconds, run):
    """An index entry from a refinement of one arc in a run; the grid is in library units."""
    before, after = refinement.worst_before, refinement.worst_after
    left_out = [miss_record(probe, name) for name, probe in refinement.misses().items()]
    return Entry(pad, corner, arc.related, arc.pin, arc.kind, run, list(refinement.index_1), list(refinement.index_2),
                 refinement.added_1, refinement.added_2, refinement.rounds, len(refinement.probes),
                 miss_record(before, before.worst[1]), miss_record(after, after.worst[1]), left_out, points,
                 round(seconds, 1))


# Refinement report

def arc_class(entry, roles):
    if entry.kind != "combinational":
        return {"three_state_enable": "enable", "three_state_disable": "disable"}[entry.kind]
    return "receive" if roles.get(entry.related) == "pad" else "combinational"


def _ratio(record):
    return f"{record['ratio']:.3f} ({record['table']} at {record['index_1']:g}, {record['index_2']:g})"


def _added(values):
    return ", ".join(f"{value:g}" for value in values) or "none"


def _totals(entries, roles):
    classes = {}
    for entry in entries:
        classes.setdefault(arc_class(entry, roles), []).append(entry)
    lines = []
    for name in ("combinational", "enable", "disable", "receive"):
        group = classes.get(name, [])
        if not group:
            continue
        grid = sum(len(entry.index_1) * len(entry.index_2) - (len(entry.index_1) - len(entry.added_1)) *
                   (len(entry.index_2) - len(entry.added_2)) for entry in group)
        before = max((entry.worst_before for entry in group), key=lambda record: record["ratio"])
        after = max((entry.worst_after for entry in group), key=lambda record: record["ratio"])
        lines.append(f"| {name} | {len(group)} | {grid} | {before['ratio']:.3f} | {after['ratio']:.3f} | "
                     f"{sum(entry.points for entry in group)} | {sum(entry.core_seconds for entry in group):.1f} |")
    return lines


def write_report(index, path, roles, sample=()):
    """The refinement report of every entry of the index, as Markdown."""
    runs = [f'"{run}"' for run in sorted({entry.run for entry in index.entries.values()})]
    lines = ["# Grid refinement", "",
             f"Generated by `padmodels refine` (run{'s' if len(runs) > 1 else ''} {', '.join(runs)}) from the "
             f"refined index `{Path(index.path).name}` that it wrote. Every cell of "
             f"the kit's grid was probed at {PROBE_SHARE} of its slew and load intervals. Where bilinear "
             f"interpolation missed a probe by more than {SPLIT_RATIO} of the arc bound (5% or 2 ps, whichever is "
             f"larger), the midpoints of that cell's intervals joined the axes and the cells that this made were "
             f"probed in the next round, for at most {ROUNDS} rounds of splitting. A miss is given as |table - "
             f"ngspice| over the arc bound, with the table and the point (ns, pF) that gave it. Points are the "
             f"simulations that the refinement added (probes, new grid points and the settle runs of new load "
             f"columns, each edge of a three-state arc apart), and core-seconds are the ngspice session time of "
             f"those that this run simulated rather than took from the cache.", "",
             "| Pad | Corner | Arc | Probes | Rounds | Added index_1 | Added index_2 | Worst miss before | "
             "Worst miss after | Points | Core-seconds |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    entries = sorted(index.entries.values(), key=lambda entry: (entry.pad, entry.corner, entry.related, entry.kind))
    for entry in entries:
        lines.append(f"| {entry.pad} | {entry.corner} | {entry.label()} | {entry.probes} | {entry.rounds} | "
                     f"{_added(entry.added_1)} | {_added(entry.added_2)} | {_ratio(entry.worst_before)} | "
                     f"{_ratio(entry.worst_after)} | {entry.points} | {entry.core_seconds:.1f} |")

    # Totals per arc class, of the CI sample and of every arc
    for title, group in (("the CI sample (the proof pads)", [entry for entry in entries if entry.pad in sample]),
                         ("every arc of the index", entries)):
        lines += ["", f"Totals over {title}:", "", "| Arc class | Arcs | Points added to the grids | Worst miss before | "
                  "Worst miss after | Points | Core-seconds |", "|---|---|---|---|---|---|---|"]
        lines += _totals(group, roles)

    # Tables that still miss
    missed = [(entry, record) for entry in entries for record in entry.left_out]
    lines += ["", "## Tables left out", ""]
    if not missed:
        lines.append("No table missed after the last round, so every table is written.")
    else:
        lines.append("These tables still missed after the last round. Each is left out of the written library with "
                     "the other table of its edge, and stands on `signoff/pending` as an `unmet:` row.")
        lines += ["", "| Pad | Corner | Arc | Table | Miss |", "|---|---|---|---|---|"]
        for entry, record in missed:
            lines.append(f"| {entry.pad} | {entry.corner} | {entry.label()} | {record['table']} | {_ratio(record)} |")
    return output.write_text(path, "\n".join(lines) + "\n")


def pending_key(entry, table):
    return f"padmodels:arc:{entry.pad}/{entry.corner}/{entry.related}-{entry.pin}/{entry.kind}/{table}"


def pending_row(entry, record):
    edge = edge_tables(record["table"])
    return (f"{pending_key(entry, record['table'])}  unmet: bilinear interpolation of the refined index misses a "
            f"probe at {record['index_1']:g} ns, {record['index_2']:g} pF by {record['ratio']:.3f} of the bound "
            f"after {entry.rounds} rounds of refinement (run \"{entry.run}\"), so {' and '.join(edge)} are left out of the "
            f"written library")
