# Resistor section of the sg13g2 corners

import argparse
import dataclasses
import math
import os
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kits, tables
from ..characterise import Characteriser, refuse_unbuilt
from ..errors import PadModelsError
from ..spice import Runner, stop_on_signals
from .convergence import markdown_table

RUN = "resistor corner 2026-12-23"
REFERENCE = "res_typ"
CANDIDATES = {"slow": "res_wcs", "fast": "res_bcs"}
CLASSES = ("combinational", "enable", "disable", "receive")
KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
GROUPS = tuple(f"{name} {kind}" for name in CLASSES for kind in ("delay", "slew")) + ("pin capacitance",)
CAPACITANCES = ("rise_capacitance", "fall_capacitance")

# Capacitance bound of the project's direct runs (capacitance_error_pct of signoff/sg13g2_io.toml)
CAPACITANCE_SHARE = 0.05


class ResistorCornerError(PadModelsError):
    pass


def with_resistor(corner, section):
    return dataclasses.replace(corner, sections={**corner.sections, "res": section})


def arc_class(arc, pad_pin):
    if arc.related == pad_pin:
        return "receive"
    if arc.kind == "combinational":
        return "combinational"
    for name in ("enable", "disable"):
        if arc.kind.startswith(f"three_state_{name}"):
            return name
    raise ResistorCornerError(f"arc {arc.related} to {arc.pin} {arc.kind} has no arc class")


def entries(result, time_scale, load_scale):
    """{(corner, pad, group, label): value} of a result, times in seconds and capacitances in farads."""
    pad, corner = result.pad.name, result.corner.name
    found = {}
    for arc in result.arcs:
        group = arc_class(arc, result.pad.port("pad"))
        if not arc.tables:
            raise ResistorCornerError(f"{pad} at {corner}: arc {arc.related} to {arc.pin} {arc.kind} has no table")
        for table, rows in arc.tables.items():
            if table not in KINDS:
                raise ResistorCornerError(f"{pad} at {corner}: arc {arc.related} to {arc.pin} has a table {table}")
            where = f"{pad} at {corner}, {arc.related} to {arc.pin} {arc.kind} {table}"
            tables.check_shape(arc.index_1, arc.index_2, rows, where)
            for slew, row in zip(arc.index_1, rows):
                for load, value in zip(arc.index_2, row):
                    label = f"{arc.related} to {arc.pin} {arc.kind} {table} slew={slew} load={load}"
                    found[(corner, pad, f"{group} {KINDS[table]}", label)] = value * time_scale
    for pin, values in result.capacitance.items():
        for name in CAPACITANCES:
            if name not in values:
                raise ResistorCornerError(f"{pad} at {corner}: pin {pin} has no {name}")
            found[(corner, pad, "pin capacitance", f"{pin} {name}")] = values[name] * load_scale
    return found


def _value(value, where, positive):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0 \
            or (positive and value < 0):
        raise ResistorCornerError(f"{where} is {value!r}, not a {'positive' if positive else 'non-zero'} number")
    return float(value)


def compare(reference, candidate, names=(REFERENCE, "the candidate section")):
    """Rows (key, reference, candidate, difference, share of |reference|) of every entry of two arms.

    A delay may be negative (a receiver whose trip point lies below the input threshold), every other entry
    must be positive."""
    if not reference:
        raise ResistorCornerError(f"the {names[0]} arm gave no entries")
    only = sorted(set(reference) ^ set(candidate), key=str)
    if only:
        raise ResistorCornerError(f"entries in one arm only: {', '.join(map(str, only[:5]))}"
                                  + (f" and {len(only) - 5} more" if len(only) > 5 else ""))
    rows = []
    for key in sorted(reference, key=str):
        if key[2] not in GROUPS:
            raise ResistorCornerError(f"entry {key} belongs to no group")
        positive = not key[2].endswith("delay")
        one = _value(reference[key], f"{names[0]} {key}", positive)
        other = _value(candidate[key], f"{names[1]} {key}", positive)
        rows.append((key, one, other, other - one, (other - one) / abs(one)))
    return rows


def bound_ratio(row):
    """Miss of the reference section's value against the candidate's own run, over its bound."""
    key, one, other, difference, _ = row
    if key[2] == "pin capacitance":
        return abs(difference) / (CAPACITANCE_SHARE * other)
    return tables.bound_ratio(one, other)


def summary(rows, by):
    """{group: (count, median share, row of the largest |share|, row of the largest |difference|, largest bound
    ratio, entries past the bound)}."""
    groups = {}
    for row in rows:
        groups.setdefault(by(row[0]), []).append(row)
    if not groups:
        raise ResistorCornerError("no rows to summarise")
    found = {}
    for name, members in groups.items():
        ratios = [bound_ratio(row) for row in members]
        found[name] = (len(members), statistics.median(row[4] for row in members),
                       max(members, key=lambda row: abs(row[4])), max(members, key=lambda row: abs(row[3])),
                       max(ratios), sum(ratio > 1 for ratio in ratios))
    return found


def _order(name):
    corner, *rest = name
    return (list(CANDIDATES).index(corner) if corner in CANDIDATES else len(CANDIDATES), corner,
            *(GROUPS.index(part) if part in GROUPS else -1 for part in rest), *rest)


def _difference(row):
    if row[0][2] == "pin capacitance":
        return f"{row[3] * 1e15:+.3f} fF"
    return f"{row[3] * 1e12:+.2f} ps"


def _quantity(key, value):
    return f"{value * 1e15:.3f} fF" if key[2] == "pin capacitance" else f"{value * 1e12:.2f} ps"


def largest(rows):
    """The row with the largest bound ratio of each corner, in corner order."""
    found = {}
    for row in rows:
        corner = row[0][0]
        if corner not in found or bound_ratio(row) > bound_ratio(found[corner]):
            found[corner] = row
    return [found[corner] for corner in sorted(found, key=lambda name: _order((name,)))]


def _rows(found):
    return [(*name, count, f"{median:+.2%}", f"{by_share[4]:+.2%}", _difference(by_time), f"{ratio:.3f}", past)
            for name, (count, median, by_share, by_time, ratio, past)
            in sorted(found.items(), key=lambda item: _order(item[0]))]


def report_text(rows, arms, jobs, run, command):
    corners = summary(rows, lambda key: (key[0], key[2]))
    pads = summary(rows, lambda key: (key[0], key[1], key[2]))
    heading = ("Entries", "Median move", "Largest move", "Largest difference", "Largest bound ratio",
               "Past the bound")
    text = [
        "# Resistor section of the sg13g2 corners",
        "",
        f"Generated by `{command}` in the run \"{run}\". Do not edit.",
        "",
        "Each pad and corner below was characterised twice on the refined index, once with the resistor section "
        f"{REFERENCE} and once with the corner's candidate section, on {jobs} ngspice workers. Every other section "
        "and every supply, temperature and option was the corner's own. Every delay and slew of the "
        "combinational, enable, disable and receive arcs and every rise and fall pin capacitance was compared. "
        f"The move of an entry is (candidate - {REFERENCE}) / |{REFERENCE}|, so a delay near zero can move by a "
        f"large share and few picoseconds. The bound ratio is the miss of the {REFERENCE} value against the "
        f"candidate's over the arc bound ({tables.BOUND_SHARE:.0%} of the candidate or "
        f"{tables.BOUND_FLOOR * 1e12:g} ps, whichever is larger), or for a capacitance over "
        f"{CAPACITANCE_SHARE:.0%} of the candidate. An entry whose ratio exceeds 1 is past the bound.",
        "",
        *markdown_table(("Corner", "MOS", "Diode", "Resistor", "Wall time (s)", "ngspice points", "From the cache"),
                        [(arm["corner"], arm["sections"]["mos"], arm["sections"]["dio"], arm["sections"]["res"],
                          f"{arm['seconds']:.0f}", arm["simulated"], arm["cached"]) for arm in arms]),
        "",
        "## Moves per corner and arc class",
        "",
        *markdown_table(("Corner", "Class", *heading), _rows(corners)),
        "",
        "The entry with the largest bound ratio of each corner:",
        "",
        *markdown_table(("Corner", "Pad", "Entry", REFERENCE, "Candidate", "Bound ratio"),
                        [(row[0][0], row[0][1], row[0][3], _quantity(row[0], row[1]), _quantity(row[0], row[2]),
                          f"{bound_ratio(row):.3f}") for row in largest(rows)]),
        "",
        "## Moves per pad",
        "",
        *markdown_table(("Corner", "Pad", "Class", *heading), _rows(pads)),
    ]
    return "\n".join(text) + "\n"


def measure(build, jobs, pads=None, corners=tuple(CANDIDATES), progress=print):
    """Arms of every corner, each {corner, sections, seconds, simulated, cached, entries}, in order."""
    kit = kits.load("sg13g2")
    build = Path(build)
    runner = Runner(build, jobs, kit.data["kit"]["session_points"])
    characteriser = Characteriser(kit, runner, build, kit.data["kit"].get("options", ""),
                                  index=kit.refined_index().check_kit(kit))
    pads = [kit.pad(name) for name in pads or kit.data["pads"]["proof"]]
    for pad in pads:
        refuse_unbuilt(pad)
    characteriser.netlist()
    arms = []
    for corner_name in corners:
        if corner_name not in CANDIDATES:
            raise ResistorCornerError(f"corner {corner_name!r} has no candidate section; the corners are "
                                      f"{', '.join(CANDIDATES)}")
        base = kit.corner(corner_name)
        for section in (REFERENCE, CANDIDATES[corner_name]):
            corner = with_resistor(base, section)
            scales = (base.header.time_scale(), base.header.capacitance_scale())
            started, simulated, cached = time.monotonic(), runner.simulated, runner.cached

            # Characterise every pad at once, bounded by the runner's workers
            def one(pad):
                progress(f"characterising {pad.name} at {corner_name} with {section}")
                result = characteriser.characterise(pad, corner, progress=lambda line: None)
                progress(f"  {pad.name} at {corner_name} with {section}: {result.points} points in "
                         f"{result.seconds:.1f} s")
                return result

            with ThreadPoolExecutor(max_workers=len(pads)) as pool, stop_on_signals(runner):
                results = list(pool.map(one, pads))
            found = {}
            for result in results:
                found.update(entries(result, *scales))
            arms.append(dict(corner=corner_name, sections=corner.sections, seconds=time.monotonic() - started,
                             simulated=runner.simulated - simulated, cached=runner.cached - cached, entries=found))
            progress(f"{corner_name} with {section}: {len(found)} entries, {arms[-1]['simulated']} points "
                     f"simulated and {arms[-1]['cached']} from the cache in {arms[-1]['seconds']:.0f} s")
    return arms


def pair_rows(arms):
    """Compared rows of every corner, from its reference arm and its candidate arm."""
    rows = []
    for corner in dict.fromkeys(arm["corner"] for arm in arms):
        found = {arm["sections"].get("res"): arm["entries"] for arm in arms if arm["corner"] == corner}
        candidate = CANDIDATES.get(corner)
        if REFERENCE not in found or candidate not in found:
            raise ResistorCornerError(f"corner {corner} lacks the {REFERENCE} or the {candidate} arm")
        rows += compare(found[REFERENCE], found[candidate], (REFERENCE, candidate))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m padmodels.studies.resistor_corner",
                                     description="characterise the CI pads with res_typ and with the corner's "
                                                 "own resistor section and compare the tables")
    parser.add_argument("--build", default="build/resistor_corner")
    parser.add_argument("--report", default="reports/resistor_corner.md")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--pad", action="append", help="pad (default the kit's proof pads); repeat for more")
    parser.add_argument("--corner", action="append", help="slow or fast (default both); repeat for more")
    arguments = parser.parse_args(argv)
    jobs = arguments.jobs or os.cpu_count() or 1
    command = " ".join(["python -m padmodels.studies.resistor_corner", f"-j {jobs}",
                        *(f"--pad {name}" for name in arguments.pad or []),
                        *(f"--corner {name}" for name in arguments.corner or [])])
    try:
        arms = measure(arguments.build, jobs, arguments.pad, arguments.corner or tuple(CANDIDATES),
                       progress=lambda line: print(line, flush=True))
        text = report_text(pair_rows(arms), arms, jobs, os.environ.get("PADMODELS_RUN") or RUN, command)
    except PadModelsError as error:
        print(f"resistor corner: {error}", file=sys.stderr)
        return 1
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text(text)
    print(text)
    print(f"report: {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
