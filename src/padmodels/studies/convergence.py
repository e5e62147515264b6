# Convergence recipes of the sg13g2 pads

import dataclasses
import json
import os
import re
import statistics
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import benches, kits, spice
from ..characterise import Characteriser
from ..errors import PadModelsError, SimulationError

PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadInOut30mA")
CORNERS = ("typ", "slow", "fast")
WORKERS = 6
SESSION_POINTS = 64
MEASURES = ("delay_up", "delay_down", "slew_up", "slew_down")
STATUSES = ("converged", "failed", "not run")
EXTREMES = 4


@dataclass(frozen=True)
class Recipe:
    name: str
    netlist: str
    options: str
    reason: str


RECIPES = (
    Recipe("prepared", "prepared", "",
           "Every dantenna instance calls a project copy whose darea and dperim models carry tt=0, so the 700 ns "
           "transit time at which the kit's diodes stall is gone. Every other card is the kit's own."),
    Recipe("kit, default gmin", "kit", "",
           "The kit's netlist and models as shipped. It shows whether any recipe is needed at all."),
    Recipe("kit, gmin=1e-7", "kit", "gmin=1e-7",
           "Finding F1 saw sg13g2_IOPadOut4mA converge at typ with this gmin."),
    Recipe("kit, gmin=1e-6", "kit", "gmin=1e-6",
           "Finding F1 saw sg13g2_IOPadOut4mA converge at slow only with this gmin, which moved the rise delay "
           "by 4%."),
)
PREPARED = RECIPES[0].name
# Kit recipes in the order in which they serve as the reference of the effect table
REFERENCES = tuple(recipe.name for recipe in RECIPES if recipe.netlist == "kit")


@dataclass
class Setting:
    """The bench of one pad and corner that every recipe shares."""

    pad: str
    corner: str
    enable: str = ""
    level: int | None = None
    sense: str = ""
    window: float | None = None
    message: str = ""


@dataclass
class Outcome:
    """One recipe at one grid extreme; slew in seconds, load in farads."""

    recipe: str
    pad: str
    corner: str
    slew: float
    load: float
    status: str
    message: str = ""
    seconds: float | None = None
    values: dict = field(default_factory=dict)
    unsettled: str = ""


@dataclass
class Results:
    outcomes: list
    settings: list
    pads: tuple = PADS
    corners: tuple = CORNERS
    recipes: tuple = RECIPES
    netlists: dict = field(default_factory=dict)
    version: str = ""
    workers: int = WORKERS
    simulated: int | None = None
    cached: int | None = None
    seconds: float | None = None


def failure_line(error, point=False):
    """The first line of a failure that says what went wrong, without the deck (and point) prefix."""
    lines = [line.strip() for line in str(error).split("\n") if line.strip()]
    if not lines:
        return "no message"
    line = lines[1] if len(lines) > 1 and re.match(r"\d+ of \d+ points of deck .* failed:$", lines[0]) else lines[0]
    if point:
        return re.sub(r"^(?:deck )?\S+, (?=point )", "", line)
    return re.sub(r"^(?:deck )?\S+, point [^:]+: ", "", line)


_REASON = re.compile(r"Timestep too small|aborted|^\s*Error\b|failed!", re.I | re.M)
_REACHED = re.compile(r"^\s*Reference value\s*:\s*(\S+)", re.M)


def log_reason(log):
    """What ngspice said when a point failed: its first error line, or the last time that it reported."""
    reached = []
    for block in re.split(r"^@@point \d+\s*$", log, flags=re.M):
        block = block.split("@@done")[0]
        found = _REASON.search(block)
        if found:
            line_end = block.find("\n", found.end())
            return block[block.rfind("\n", 0, found.start()) + 1:line_end if line_end >= 0 else None].strip()[:200]
        reached += _REACHED.findall(block)
    return f"last time reported {reached[-1]} s" if reached else ""


def extremes(slews, loads):
    return [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


class Timings:
    """Seconds of each simulated point by cache key, so a rerun from the cache still reports the cost."""

    def __init__(self, path):
        self.path = Path(path)
        self.seconds = json.loads(self.path.read_text()) if self.path.is_file() else {}
        self._lock = threading.Lock()

    def get(self, key):
        return self.seconds.get(key)

    def put(self, key, seconds):
        with self._lock:
            self.seconds[key] = seconds
            self.path.parent.mkdir(parents=True, exist_ok=True)
            self.path.write_text(json.dumps(self.seconds, indent=0, sort_keys=True))


@dataclass
class _Bench:
    pad: object
    corner: object
    setting: Setting
    held: dict
    nodes: tuple
    swings: tuple
    thresholds: object
    scales: tuple
    grid: tuple
    edges: object = None


def _bench(characteriser, pad, corner, progress):
    header = corner.header
    data, output, enable = pad.port("data"), pad.port("pad"), pad.port("enable")
    setting = Setting(pad.name, corner.name, enable or "")
    key = next((key for key in pad.grids if key[0] == data and key[1] == output and key[2] == "combinational"), None)
    if key is None:
        raise PadModelsError(f"the kit Liberty has no {data} to {output} grid for {pad.name}")
    bench = _Bench(pad, corner, setting, {}, (data, output), (pad.swing(data, corner), pad.swing(output, corner)),
                   benches.Thresholds.from_header(header), (header.time_scale(), header.capacitance_scale()),
                   pad.grids[key])
    step, started = "enable level", time.time()
    try:
        # Hold the enable where the pad follows the data pin
        if enable:
            setting.level = characteriser.enable_level(pad, corner, data, enable, output)
            bench.held[enable] = setting.level

        # Take the sense and settle window at the heaviest point
        slews, loads = bench.grid
        time_scale, load_scale = bench.scales
        step = "sense and settle runs"
        deck = characteriser.arc_deck(pad, corner, data, output, bench.held)
        setting.sense, bench.edges, setting.window = characteriser.settle(
            deck, bench.nodes, bench.swings, bench.thresholds, (slews[-1] * time_scale, loads[-1] * load_scale),
            f"slew={slews[-1]} load={loads[-1]}")
        progress(f"  {pad.name} at {corner.name}: settle window {setting.window * 1e9:.3g} ns")
    except SimulationError as error:
        setting.message = f"{step}, {failure_line(error, point=True)}"
        logs = characteriser.runner.runs.glob(f"worker-*/{pad.name}.{corner.name}.*.out")
        reasons = [log_reason(log.read_text(errors="replace")) for log in sorted(logs)
                   if log.stat().st_mtime >= started]
        reason = next((reason for reason in reasons if reason), "")
        if reason and reason not in setting.message:
            setting.message += f": {reason}"
        progress(f"  {pad.name} at {corner.name}: no settle window, {setting.message}")
    return bench


def _run_point(runner, timings, characteriser, recipe, bench, slew, load, progress):
    pad, corner, setting = bench.pad, bench.corner, bench.setting
    time_scale, load_scale = bench.scales
    outcome = Outcome(recipe.name, pad.name, corner.name, slew * time_scale, load * load_scale, "not run")
    label = f"{recipe.name}, {pad.name} at {corner.name}, slew={slew} load={load}"
    if setting.window is None:
        outcome.message = "no settle window from the prepared recipe"
        return outcome
    # Name the deck after the recipe and point to find its log; the cache key does not hold the name
    deck = characteriser.arc_deck(pad, corner, *bench.nodes, bench.held)
    slug = re.sub(r"[^\w.-]+", "-", f"{recipe.name}.slew-{slew}.load-{load}")
    deck = dataclasses.replace(deck, name=f"{deck.name}.{slug}")
    point = benches.arc_point(f"slew={slew} load={load}", bench.nodes, *bench.swings, bench.thresholds,
                              outcome.slew, outcome.load, bench.edges, setting.window)

    # Look the point up in the runner's cache folder. A cached point takes its seconds from the run that
    # simulated it, because the cache keeps values only.
    files = spice.files_read(deck.circuit, deck.spiceinit, {**os.environ, **deck.environment},
                             runner.runs / "worker-0")
    key = spice.cache_key(deck, point, runner.version, files)
    cached = (runner.cache / key[:2] / f"{key}.json").is_file()

    # Run the point on its own
    started = time.time()
    try:
        outcome.values = runner.run(deck, [point])[point.name]
        outcome.status = "converged"
    except SimulationError as error:
        outcome.status, outcome.message = "failed", failure_line(error)
    seconds = time.time() - started

    # Add what ngspice said to the runner's verdict and remove the session files
    for log in runner.runs.glob(f"worker-*/{deck.name}.out"):
        reason = log_reason(log.read_text(errors="replace"))
        if outcome.status == "failed" and reason and reason not in outcome.message:
            outcome.message = f"{outcome.message}: {reason}"
        log.unlink()
        log.with_suffix(".sp").unlink(missing_ok=True)
    if cached:
        outcome.seconds = timings.get(key)
    else:
        outcome.seconds = seconds
        if outcome.status == "converged":
            timings.put(key, seconds)

    # Check that the output settled at its rails
    if outcome.status == "converged":
        try:
            Characteriser.check_settled(deck, point, outcome.values, bench.swings[1], bench.edges)
        except SimulationError as error:
            outcome.unsettled = failure_line(error)
    cost = "from the cache" if cached else f"in {seconds:.1f} s"
    progress(f"  {label}: {outcome.status} {cost}" + (f", {outcome.message}" if outcome.message else ""))
    return outcome


def choose(names, known, kind):
    """The named pads or corners in the order of known, or all of known when none is named."""
    if isinstance(names, str):
        raise PadModelsError(f"{kind} names come as a list, not as the string {names!r}")
    if not names:
        return tuple(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise PadModelsError(f"unknown {kind} {', '.join(map(repr, unknown))} (convergence {kind}s: "
                             f"{', '.join(known)})")
    return tuple(name for name in known if name in names)


def measure(build, jobs, progress=print, pads=None, corners=None):
    """Run every recipe at the grid extremes of the named pads and corners (default every one)."""
    pads, corners = choose(pads, PADS, "pad"), choose(corners, CORNERS, "corner")
    started = time.time()
    kit = kits.load("sg13g2")
    build = Path(build)
    workers = max(1, min(jobs or os.cpu_count() or 1, WORKERS))
    runner = spice.Runner(build, workers, SESSION_POINTS)
    timings = Timings(build / "convergence" / "seconds.json")
    prepared = Characteriser(kit, runner, build).netlist()
    characterisers = {recipe.name: Characteriser(kit, runner, build, recipe.options,
                                                 prepared if recipe.netlist == "prepared" else kit.path("netlist"))
                      for recipe in RECIPES}

    # Find the bench of every pad and corner
    progress(f"convergence: settle windows of {', '.join(pads)} at {', '.join(corners)}")
    groups = [(kit.pad(pad), kit.corner(corner)) for corner in corners for pad in pads]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda group: _bench(characterisers[PREPARED], *group, progress), groups))

    # Run every recipe at the four grid extremes
    # Start the kit recipes first, because their points can run until the hang guard ends them
    order = [recipe for recipe in RECIPES if recipe.netlist == "kit"] + [recipe for recipe in RECIPES
                                                                         if recipe.netlist != "kit"]
    work = [(recipe, bench, slew, load) for recipe in order for bench in found
            for slew, load in extremes(*bench.grid)]
    progress(f"convergence: {len(work)} points on {workers} workers")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(
            lambda job: _run_point(runner, timings, characterisers[job[0].name], *job, progress), work))
    progress(f"convergence: ngspice points simulated {runner.simulated}, taken from the cache {runner.cached}")

    folder = f"$PDK_ROOT/{kit.data['kit']['root']}"
    netlists = {"kit": f"{folder}/{kit.data['kit']['netlist']}",
                "models": f"{folder}/{kit.data['kit']['models']}/diodes.lib",
                "prepared": f"netlist/{prepared.name}"}
    return Results(outcomes, [bench.setting for bench in found], pads, corners, RECIPES, netlists, runner.version,
                   workers, runner.simulated, runner.cached, time.time() - started)


# Figures

def difference(value, reference):
    """Relative difference of a value against its reference."""
    if not (isinstance(value, (int, float)) and isinstance(reference, (int, float))) or not reference > 0 \
            or not value > 0:
        raise PadModelsError(f"cannot compare {value!r} with {reference!r}: both must be positive times")
    return value / reference - 1


def spread(differences):
    """(median of the magnitudes, the largest difference with its sign)."""
    if not differences:
        raise PadModelsError("no differences to summarise")
    return statistics.median(abs(value) for value in differences), max(differences, key=abs)


def check(results):
    """Refuse results that do not hold exactly one outcome per recipe, pad, corner and grid extreme."""
    if not isinstance(results, Results):
        raise PadModelsError(f"convergence results expected, got {type(results).__name__}")
    counts = {}
    for outcome in results.outcomes:
        where = f"{outcome.recipe}, {outcome.pad} at {outcome.corner}"
        if outcome.status not in STATUSES:
            raise PadModelsError(f"{where}: status {outcome.status!r} is none of {', '.join(STATUSES)}")
        if outcome.status == "converged":
            missing = [name for name in MEASURES if not isinstance(outcome.values.get(name), (int, float))]
            if missing:
                raise PadModelsError(f"{where}: converged point has no value for {', '.join(missing)}")
        elif not outcome.message:
            raise PadModelsError(f"{where}: {outcome.status} point gives no reason")
        counts.setdefault((outcome.recipe, outcome.pad, outcome.corner), set()).add((outcome.slew, outcome.load))
    for recipe in results.recipes:
        for pad in results.pads:
            for corner in results.corners:
                points = counts.pop((recipe.name, pad, corner), set())
                if len(points) != EXTREMES:
                    raise PadModelsError(f"{recipe.name}, {pad} at {corner}: {len(points)} distinct points, "
                                         f"not {EXTREMES}")
    if counts:
        raise PadModelsError(f"outcomes of no measured recipe, pad or corner: {sorted(counts)[0]}")
    if len(results.outcomes) != EXTREMES * len(results.recipes) * len(results.pads) * len(results.corners):
        raise PadModelsError("some point has more than one outcome")


def converged(results, recipe, pad, corner):
    return sum(1 for outcome in results.outcomes if (outcome.recipe, outcome.pad, outcome.corner) ==
               (recipe, pad, corner) and outcome.status == "converged")


def cell(results, recipe, pad, corner):
    """Converged points out of 4, or "not run" when no point of the pad and corner ran."""
    statuses = {outcome.status for outcome in results.outcomes
                if (outcome.recipe, outcome.pad, outcome.corner) == (recipe, pad, corner)}
    if statuses == {"not run"}:
        return "not run"
    return f"{converged(results, recipe, pad, corner)}/{EXTREMES}"


def kept(results):
    """Recipes that converge at every point that ran."""
    return [recipe.name for recipe in results.recipes
            if {outcome.status for outcome in results.outcomes if outcome.recipe == recipe.name} - {"not run"}
            == {"converged"}]


def effect(results):
    """{(corner, reference recipe): {"points", "delay", "slew", "smallest", "largest"}} of the prepared recipe.

    "smallest" and "largest" hold the slew differences at each pad's smallest and largest load.
    """
    index = {(outcome.recipe, outcome.pad, outcome.corner, outcome.slew, outcome.load): outcome
             for outcome in results.outcomes}
    loads = {}
    for outcome in results.outcomes:
        loads.setdefault(outcome.pad, set()).add(outcome.load)
    found = {}
    for outcome in results.outcomes:
        if outcome.recipe != PREPARED or outcome.status != "converged":
            continue

        # Take the first kit recipe that converged and settled at this point
        reference = None
        for name in REFERENCES:
            other = index.get((name, outcome.pad, outcome.corner, outcome.slew, outcome.load))
            if other is not None and other.status == "converged" and not other.unsettled:
                reference = other
                break
        if reference is None:
            continue

        entry = found.setdefault((outcome.corner, reference.recipe),
                                 {"points": 0, "delay": [], "slew": [], "smallest": [], "largest": []})
        entry["points"] += 1
        for name in MEASURES:
            change = difference(outcome.values[name], reference.values[name])
            entry[name.split("_")[0]].append(change)
            if name.startswith("slew") and outcome.load in (min(loads[outcome.pad]), max(loads[outcome.pad])):
                entry["smallest" if outcome.load == min(loads[outcome.pad]) else "largest"].append(change)
    return found


def costs(results):
    """{corner: {group: [seconds]}} of the timed points, and the count of untimed ones."""
    found, untimed = {corner: {} for corner in results.corners}, 0
    for outcome in results.outcomes:
        if outcome.status == "not run":
            continue
        if outcome.seconds is None:
            untimed += 1
            continue
        if outcome.status == "failed":
            group = "failed"
        else:
            group = "prepared" if outcome.recipe == PREPARED else "kit"
        found[outcome.corner].setdefault(group, []).append(outcome.seconds)
    return found, untimed


# Report

def enable_cell(setting):
    if setting is None or not setting.enable:
        return "no enable"
    return f"{setting.enable}={setting.level}" if setting.level is not None else f"{setting.enable} not found"


def _percent(value):
    return f"{value * 100:+.2f}%"


def _range(values):
    return f"{min(values):.1f} to {max(values):.1f} s ({len(values)})" if values else "none"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def _names(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def _quoted(name):
    return f"\"{name}\""


def _count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def command_line(results, run):
    words = [f"PADMODELS_RUN=\"{run}\" padmodels convergence"]
    if tuple(results.pads) != PADS:
        words += [f"--pad {pad}" for pad in results.pads]
    if tuple(results.corners) != CORNERS:
        words += [f"--corner {corner}" for corner in results.corners]
    return " ".join(words + [f"-j {results.workers}"])


def _settings_table(results):
    settings = {(setting.pad, setting.corner): setting for setting in results.settings}

    def window(pad, corner):
        setting = settings.get((pad, corner))
        if setting is None:
            return "not found: not run"
        return f"{setting.window * 1e9:.3g} ns" if setting.window is not None else f"not found: {setting.message}"

    return markdown_table(("Pad", "Corner", "Enable held", "Settle window"),
                          [(pad, corner, enable_cell(settings.get((pad, corner))), window(pad, corner))
                           for corner in results.corners for pad in results.pads])


def _convergence_lines(results, level):
    lines = ["#" * level + " Convergence", "",
             "Each table gives the converged points out of 4 per pad and corner. A pad and corner without a settle "
             "window reads \"not run\", because its points would not be comparable. Every failed point is listed "
             "below its table with its seconds and the first line of its failure."]
    for recipe in results.recipes:
        lines += ["", "#" * (level + 1) + f" {recipe.name}", ""]
        lines += markdown_table(("Pad", *results.corners),
                                [(pad, *(cell(results, recipe.name, pad, corner) for corner in results.corners))
                                 for pad in results.pads])
        failures = [outcome for outcome in results.outcomes
                    if outcome.recipe == recipe.name and outcome.status == "failed"]
        if failures:
            lines += ["", *markdown_table(("Pad", "Corner", "Slew", "Load", "Seconds", "Failure"),
                                          [(outcome.pad, outcome.corner, f"{outcome.slew * 1e9:.3g} ns",
                                            f"{outcome.load * 1e12:.3g} pF",
                                            f"{outcome.seconds:.0f}" if outcome.seconds is not None else "",
                                            outcome.message) for outcome in failures])]

    # List the points that did not settle
    unsettled = [outcome for outcome in results.outcomes if outcome.unsettled]
    lines += [""]
    if unsettled:
        lines += ["These converged points did not settle within 1% of a rail before the next edge:", "",
                  *markdown_table(("Recipe", "Pad", "Corner", "Slew", "Load", "Check"),
                                  [(outcome.recipe, outcome.pad, outcome.corner, f"{outcome.slew * 1e9:.3g} ns",
                                    f"{outcome.load * 1e12:.3g} pF", outcome.unsettled)
                                   for outcome in unsettled])]
    else:
        lines += ["Every converged point settled within 1% of its rails before the next edge and at the end."]

    # Name the kept recipe
    winners = kept(results)
    missing = [setting for setting in results.settings if setting.window is None]
    partial = (tuple(results.pads), tuple(results.corners)) != (PADS, CORNERS)
    where = f"every point{' of this run' if partial else ''}{' that ran' if missing else ''}"
    one = len(winners) == 1
    subject = f"The recipe{'' if one else 's'} that converge{'s' if one else ''} at {where}"
    verb = "is" if one else "are"
    listed = winners[0] if one else _names(map(_quoted, winners))
    lines += [""]
    if not winners:
        lines += [f"No recipe converges at {where}" + ("." if partial else ", so none is kept.")]
    elif partial:
        # A run on some pads and corners keeps no recipe, because the others may fail elsewhere
        lines += [f"{subject} {verb} {listed}."]
    else:
        lines += [f"{subject}, and {verb} therefore kept, {verb} {listed}."]
    if missing:
        lines[-1] += (f" The result does not cover "
                      f"{' and '.join(f'{setting.pad} at {setting.corner}' for setting in missing)}, because no "
                      f"recipe was run where the prepared recipe gave no settle window.")
    return lines


def _effect_lines(results, level):
    found = effect(results)
    lines = ["#" * level + " Effect of the prepared recipe", "",
             "At each point where the prepared recipe and a kit recipe both converge, the prepared delays "
             "(delay_up, delay_down) and slews (slew_up, slew_down) are compared with the kit recipe's. "
             "The reference is the kit netlist at default gmin where that converges, otherwise gmin=1e-7, "
             "otherwise gmin=1e-6. A reference point that did not settle is skipped. A difference is the prepared "
             "value over the reference value minus one. The median is taken over the magnitudes, and the largest "
             "difference keeps its sign. The last two columns split the slew differences by load.", ""]
    if not any(key[1] == REFERENCES[0] for key in found):
        lines += ["The kit netlist at default gmin converged at no point, so every difference below combines the "
                  "effect of tt=0 with that of the larger gmin of the reference.", ""]
    rows = []
    for corner in results.corners:
        for reference in REFERENCES:
            entry = found.get((corner, reference))
            if not entry:
                continue
            delay, slew = spread(entry["delay"]), spread(entry["slew"])
            by_load = [f"{_percent(spread(entry[rank])[0]).lstrip('+')}" if entry[rank] else ""
                       for rank in ("smallest", "largest")]
            rows.append((corner, reference, entry["points"], _percent(delay[0]).lstrip("+"), _percent(delay[1]),
                         _percent(slew[0]).lstrip("+"), _percent(slew[1]), *by_load))
        if not any((corner, reference) in found for reference in REFERENCES):
            rows.append((corner, "no kit recipe converged", 0, "", "", "", "", "", ""))
    return lines + markdown_table(("Corner", "Against", "Points", "Delay median", "Delay largest", "Slew median",
                                   "Slew largest", "Slew median, smallest load", "Slew median, largest load"), rows)


def _cost_lines(results, level):
    timed, untimed = costs(results)
    lines = ["#" * level + " Cost", "",
             f"Seconds per point are wall-clock times of one ngspice session with one point, with "
             f"{results.workers} sessions at once and one thread each. The count of points is given in "
             f"parentheses. A point that converged is cached, and a rerun reports the time of the run that "
             f"simulated it. A failed point is never cached, so it is simulated again on every run.", ""]
    lines += markdown_table(("Corner", "Prepared, converged", "Kit recipes, converged", "Failed"),
                            [(corner, _range(timed[corner].get("prepared", [])), _range(timed[corner].get("kit", [])),
                              _range(timed[corner].get("failed", []))) for corner in results.corners])
    if untimed:
        lines += ["", f"{untimed} converged points were taken from the cache of an earlier run that kept no time, "
                      f"so they are not in this table."]
    return lines


def _run_lines(results, run, level, command):
    not_run = sum(1 for outcome in results.outcomes if outcome.status == "not run")
    text = (f"The run `{run}` was made with `{command or command_line(results, run)}` "
            f"and {results.version.split(':')[0].strip() or 'ngspice'}. "
            f"It ran {_count(len(results.recipes), 'recipe')} on {_count(len(results.pads), 'pad')} at "
            f"{_count(len(results.corners), 'corner')}, {len(results.outcomes)} points in all"
            + (f", of which {not_run} could not be run because their pad and corner had no settle window."
               if not_run else "."))
    if results.seconds is not None:
        text += (f" It took {results.seconds / 60:.0f} minutes. Of its converged ngspice points, with the enable, "
                 f"sense and settle runs, {results.simulated} were simulated in this run and {results.cached} were "
                 f"taken from the result cache of the build folder.")
    text += (" Only the c2p to pad arc was run. The enable and receive arcs, the midpoints of the grid and the "
             "sky130 GPIO were not part of this run.")
    if (tuple(results.pads), tuple(results.corners)) != (PADS, CORNERS):
        text += (f" Of the proof pads and corners, the run covered only {_names(results.pads)} at "
                 f"{_names(results.corners)}.")
    return ["#" * level + " Run", "", text]


def report_text(results, run, command=None):
    check(results)
    if not run:
        raise PadModelsError("a report names the run that made it")
    kit_netlist = results.netlists.get("kit", "the kit netlist")
    lines = [
        "# Convergence recipes of the sg13g2 pads",
        "",
        f"This report was generated by `padmodels convergence` in the run `{run}`. "
        f"It measures which netlist and options let ngspice finish the arc bench of every sg13g2 proof pad "
        f"at every corner (finding F1).",
        "",
        "## Design",
        "",
        "With the kit's `dantenna` model, ngspice can stop with \"Timestep too small\" or crawl in the quiet tail "
        "after an edge, when an antenna diode comes near zero bias. "
        f"The kit gives the diode's `darea` and `dperim` models a transit time of 700 ns "
        f"(`tt=7.009E-007` in `{results.netlists.get('models', 'diodes.lib')}`). "
        "A `.model` card of the same name given later is ignored by ngspice, so the fix can only be a prepared "
        "netlist or a change of options. The recipes below were measured.",
        "",
        *markdown_table(("Recipe", "Netlist", "Options", "Reason"),
                        [(f"{recipe.name}",
                          f"`{results.netlists.get('prepared', 'prepared netlist')}` in the build folder"
                          if recipe.netlist == "prepared"
                          else f"`{kit_netlist}`",
                          f"`.option {recipe.options}`" if recipe.options else "kit header only",
                          recipe.reason) for recipe in results.recipes]),
        "",
        "Each point is one transient of the arc bench (c2p to pad) with one input rise and one input fall, at one "
        "of the four extremes of the kit's grid: the smallest and largest input transition by the smallest and "
        "largest load. Every point runs in its own ngspice session, so that it gets its own status and cost. "
        "A point has converged when its last time point equals the stop time, its log holds no \"aborted\" or "
        "\"Timestep too small\" and no failed measure, and ngspice exits with 0.",
        "",
        "The settle window of a pad and corner is taken once, from the prepared recipe (a sense run and a settle "
        "run at the heaviest point, then 1.5 times the settle time), and is used by every recipe, so that the "
        "points are comparable. The enable of the three-state and bidirectional pads is held at the level at "
        "which the pad follows c2p, found from DC operating points with the prepared netlist.",
        "",
        *_settings_table(results),
    ]
    for part in (_convergence_lines(results, 2), _effect_lines(results, 2), _cost_lines(results, 2),
                 _run_lines(results, run, 2, command)):
        lines += ["", *part]
    return "\n".join(lines + [""])


def section_text(results, run, command=None):
    """The report of a run on some pads and corners, as one section below the design of the full report."""
    check(results)
    if not run:
        raise PadModelsError("a report names the run that made it")
    lines = [f"## Measurement of {_names(results.pads)} at {_names(results.corners)}", "",
             f"This section was generated by `padmodels convergence` in the run `{run}`. It uses the recipes, "
             f"bench and rules of the design above on {_names(results.pads)} at {_names(results.corners)}. "
             f"The prepared netlist is `{results.netlists.get('prepared', 'prepared netlist')}` in the build "
             f"folder as it stood at this run.", "",
             *_settings_table(results)]
    for part in (_convergence_lines(results, 3), _effect_lines(results, 3), _cost_lines(results, 3),
                 _run_lines(results, run, 3, command)):
        lines += ["", *part]
    return "\n".join(lines + [""])


def write_report(results, path, run, command=None):
    path = Path(path)
    text = report_text(results, run, command)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def add_section(results, path, run, command=None):
    """Add the section of a run to a written report, or replace the section of the same pads and corners."""
    path = Path(path)
    section = section_text(results, run, command).rstrip("\n").split("\n")
    if not path.is_file():
        raise PadModelsError(f"no report at {path} to add a section to")
    lines = path.read_text().rstrip("\n").split("\n")
    if not lines[0].startswith("# "):
        raise PadModelsError(f"{path} does not begin with a report title")

    # Replace the earlier section of these pads and corners in place
    if section[0] in lines:
        start = lines.index(section[0])
        end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")), len(lines))
        lines[start:end] = section + ([""] if end < len(lines) else [])
    else:
        lines += ["", *section]
    path.write_text("\n".join(lines) + "\n")
    return path
