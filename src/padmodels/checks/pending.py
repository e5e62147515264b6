# Rules of the pending list

import argparse
import fnmatch
import json
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import refine

KINDS = ("tool", "unmet", "not built")
ROW = re.compile(r"^(\S+)\s+(.*)$")
KEY = re.compile(r"^[^\s:]+(?::[^\s:]+)+$")
KIND = re.compile(r"^(tool|unmet|not built):\s*(.*)$")
LABEL = re.compile(r"^([A-Za-z][\w -]*?):")
STAND_IN = re.compile(r"stand-in:\s*([A-Za-z0-9_][\w-]*)")
WORD = re.compile(r"[a-z0-9]+")
# Words of a key that name its check, not the row that it holds open
CHECK_WORDS = frozenset({"spec", "bench", "analysis"})


@dataclass(frozen=True)
class Gate:
    name: str
    bench: str
    parts: tuple[str, ...]
    items: tuple[str, ...] = ()
    words: frozenset[str] = frozenset()

    def builds(self, bench):
        """True for the gate's bench, or one of its benches per cell (BENCH_CELL)."""
        return bench == self.bench or bench.startswith(self.bench + "_")


# Accuracy gates, the bench that builds each, the parts that it waits for and the words that name it in any key
GATES = (
    Gate("kit_comparison", "kit_comparison", (), words=frozenset({"median", "comparison", "compare"})),
    Gate("direct_runs", "direct_runs",
         ("padmodels:arc:three_state_enable", "padmodels:arc:three_state_disable", "padmodels:arc:receive"),
         ("c2p_capacitance_bound",), frozenset({"direct", "unseen"})),
    Gate("timed_paths", "timed_paths", ("padmodels:design:pad_ring",), words=frozenset({"timed", "path"})),
    Gate("ibis_playback", "ibis_playback", ("padmodels:format:ibis",), words=frozenset({"playback"})),
    Gate("ibis_iv", "ibis_iv", ("padmodels:format:ibis",), words=frozenset({"iv"})),
)
# A check part that names a gate by itself
GATE_CHECKS = {"kit": "kit_comparison"}


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    kind: str
    reason: str


@dataclass(frozen=True)
class Config:
    benches: frozenset[str]
    figures: dict[str, str]


class Unreadable(Exception):
    pass


def read_rows(path, faults):
    """Rows of the list; every line that breaks the format adds a fault."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        faults.append(f"{path}: cannot be read ({error})")
        return []

    rows = []
    first = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue

        # Split the key from its reason
        match = ROW.match(stripped)
        if not match:
            faults.append(f"{where}: a key alone, with no reason: {stripped!r}")
            continue
        key, rest = match.groups()
        if not KEY.match(key):
            faults.append(f"{where}: {key!r} is no key of the form NAME:CHECK[:ITEM]")
            continue

        # Take the kind from the start of the reason
        match = KIND.match(rest)
        if not match:
            label = LABEL.match(rest)
            if label:
                faults.append(f"{where}: {key} has the unknown kind {label.group(1)!r}, not one of "
                              + ", ".join(f"'{kind}:'" for kind in KINDS))
            else:
                faults.append(f"{where}: the reason of {key} does not start with "
                              + ", ".join(f"'{kind}:'" for kind in KINDS))
            continue
        kind, reason = match.groups()
        if not reason.strip():
            faults.append(f"{where}: {key} gives its kind '{kind}:' and no reason")
            continue

        if key in first:
            faults.append(f"{where}: {key} is repeated from line {first[key]}")
            continue
        first[key] = number
        rows.append(Row(number, key, kind, reason.strip()))
    return rows


def read_config(path, root, seen=()):
    """Bench names and spec figures of a configuration and the files that it includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"{path}: cannot be read as TOML ({error})") from error

    benches = set()
    figures = {}
    for entry in table_list(data, "bench", path):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise Unreadable(f"{path}: a [[bench]] has no name")
        benches.add(name)
    for entry in table_list(data, "spec", path):
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str):
            raise Unreadable(f"{path}: a [[spec]] lacks its name or figure")
        figures[name] = figure

    # Follow includes from the project's root, as signoff does
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(item, str) for item in includes):
        raise Unreadable(f"{path}: include is neither a path nor a list of paths")
    for include in includes:
        included = Path(root) / os.path.expandvars(include)
        if included.resolve() in seen:
            raise Unreadable(f"{path}: {include} includes itself")
        inner = read_config(included, root, seen + (path.resolve(),))
        benches |= inner.benches
        figures.update(inner.figures)
    return Config(frozenset(benches), figures)


def table_list(data, name, path):
    entries = data.get(name, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise Unreadable(f"{path}: {name} is not an array of tables ([[{name}]])")
    return entries


def read_report(path):
    """Statuses of every spec item in signoff's report.json, by item name."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"{path}: cannot be read ({error})") from error
    except json.JSONDecodeError as error:
        raise Unreadable(f"{path}: is not JSON ({error})") from error

    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, dict):
        raise Unreadable(f"{path}: holds no checks")

    # A run with --only can leave the spec check out
    spec = checks.get("spec")
    if spec is None:
        return {}
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        raise Unreadable(f"{path}: the spec check holds no list of items")

    statuses = {}
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        status = item.get("status") if isinstance(item, dict) else None
        if not isinstance(name, str) or not isinstance(status, str):
            raise Unreadable(f"{path}: a spec item lacks its name or status")
        statuses.setdefault(name, []).append(status)
    return statuses


def words(text):
    return frozenset(WORD.findall(text.lower()))


def key_words(key):
    """Words of a key past its first part, each without a plural s, and each pair of neighbours joined, so
    timed_paths, TimedPath and timed-path all give timedpath and I-V gives iv."""
    found = []
    for part in key.split(":")[1:]:
        for word in re.findall(r"[A-Z]+(?![a-z])|[A-Z]?[a-z]+|[0-9]+", part):
            word = word.lower()
            found.append(word[:-1] if len(word) > 3 and word.endswith("s") and word[-2:] not in ("ss", "is", "us") else word)
    return frozenset(found) | frozenset(first + second for first, second in zip(found, found[1:]))


def held_open(key, config):
    """(spec rows, benches) of the configuration that a key would hold open, by name.

    A row is held open when its own words hold every word of the key past the first part, the check words aside,
    so padmodels:kit:worst_median, sg13g2_io:spec:kit_worst_median and padmodels:kit_comparison:worst_median_pct
    all name the spec row kit_worst_median. A spec row's words are those of its name and of its figure. A bench
    held open holds open every spec row whose figure it measures. NAME:spec:PATTERN takes the spec rows whose
    names match PATTERN, and NAME:spec alone takes all of them."""
    parts = key.split(":")
    specs, benches = set(), set()
    wanted = words(":".join(parts[1:])) - CHECK_WORDS
    if wanted:
        specs = {name for name, figure in config.figures.items() if wanted <= words(name) | words(figure)}
        benches = {bench for bench in config.benches if wanted <= words(bench)}
        specs |= {name for name, figure in config.figures.items() if figure.split(".")[0] in benches}
    if len(parts) >= 2 and parts[1] == "spec":
        pattern = ":".join(parts[2:]).split("/")[0] or "*"
        specs |= {name for name in config.figures if fnmatch.fnmatchcase(name, pattern)}
    return specs, benches


def gates_of(key, config):
    """The accuracy gates that a key names, through the spec rows and benches that it holds open, or by a gate's
    own name where the configuration holds no row of the gate yet."""
    parts = key.split(":")
    specs, benches = held_open(key, config)
    built = {config.figures[name].split(".")[0] for name in specs} | benches
    spoken = key_words(key)
    checks = {GATE_CHECKS.get(parts[1].lower())} if len(parts) > 1 else set()
    found = []
    for gate in GATES:
        names = (gate.name,) + gate.items
        if any(gate.builds(bench) for bench in built) or \
                any(part in names or part.startswith(gate.name + "_") for part in parts[1:]) or \
                spoken & gate.words or gate.name in checks:
            found.append(gate)
    return found


def stand_ins_of(rows):
    """{spec row: the tool rows that name it as their stand-in}."""
    found = {}
    for row in rows:
        if row.kind == "tool":
            for name in STAND_IN.findall(row.reason):
                found.setdefault(name, []).append(row.key)
    return found


def mentions(reason, key):
    return re.search(rf"(?<![\w:/.-]){re.escape(key)}(?![\w:/-])", reason) is not None


def judge_stand_ins_held(row, config, stand_ins, where, faults):
    """An unmet row may not hold open a spec row that a tool row takes as its stand-in, because a stand-in must
    pass."""
    if row.kind != "unmet":
        return
    specs, _ = held_open(row.key, config)
    for name in sorted(specs):
        for tool in stand_ins.get(name, []):
            faults.append(f"{where}: {row.key} is unmet, but it holds open the spec row {name}, which stands in for "
                          f"{tool}, and a stand-in cannot stand as unmet")


def judge_gates(row, gates, rows, config, where, faults):
    for gate in gates:
        if row.kind == "unmet":
            faults.append(f"{where}: {row.key} is unmet, but an accuracy gate ({gate.name}) cannot stand as unmet")
            continue

        # A gate that the tool cannot serve is still the project's own, so no tool row is keyed on it
        if row.kind == "tool":
            faults.append(f"{where}: {row.key} is a tool row, but an accuracy gate ({gate.name}) cannot stand as a "
                          "tool row; name it only as a stand-in")
            continue
        if row.kind != "not built":
            continue

        # A gate may wait only for a part that is not built either
        if not gate.parts:
            faults.append(f"{where}: {row.key} is not built, but {gate.name} waits for no unbuilt part")
        else:
            named = [part for part in gate.parts if mentions(row.reason, part)]
            if not named:
                faults.append(f"{where}: {row.key} is not built and names none of the parts that {gate.name} "
                              f"waits for ({', '.join(gate.parts)})")
            for part in named:
                if part not in rows or rows[part].kind != "not built":
                    faults.append(f"{where}: {row.key} waits for {part}, which is no 'not built:' row of the list")
        for bench in sorted(config.benches):
            if gate.builds(bench):
                faults.append(f"{where}: {row.key} is not built, but the configuration holds the bench {bench}")


def judge_stand_ins(row, report, report_path, where, faults):
    stand_ins = STAND_IN.findall(row.reason)
    if not stand_ins:
        faults.append(f"{where}: {row.key} is a tool row that names no stand-in (stand-in: ROW)")
        return
    if report is None:
        return
    for name in stand_ins:
        statuses = report.get(name)
        if not statuses:
            faults.append(f"{where}: the stand-in {name} of {row.key} is no spec item of {report_path}")
        elif any(status != "pass" for status in statuses):
            faults.append(f"{where}: the stand-in {name} of {row.key} is {', '.join(statuses)} in {report_path}, "
                          f"not pass")


LEFT_OUT = re.compile(r"^padmodels:arc:[^/\s]+/[^/\s]+/[^/\s]+/[^/\s]+/[^/\s]+$")


def judge_left_out(rows, index_path, pending, faults):
    """Every table that the refined index leaves out stands as an unmet row of its arc, and no such row stands
    without a table left out."""
    try:
        index = refine.Index.read(index_path)
    except refine.RefineError as error:
        faults.append(str(error))
        return
    wanted = {refine.pending_key(entry, record["table"]): entry for entry in index.entries.values()
              for record in entry.left_out}
    by_key = {row.key: row for row in rows}
    for key in sorted(wanted):
        row = by_key.get(key)
        if row is None:
            faults.append(f"{pending}: the refined index {index_path} leaves a table out, but the list has no row {key}")
        elif row.kind != "unmet":
            faults.append(f"{pending}:{row.line}: {key} is a table left out by refinement, so its kind is 'unmet:', "
                          f"not '{row.kind}:'")
    for row in rows:
        if LEFT_OUT.match(row.key) and row.key not in wanted:
            faults.append(f"{pending}:{row.line}: {row.key} names a table that the refined index {index_path} does "
                          "not leave out")


def check(pending, config_path, report_path=None, root=".", index_path=None):
    """Every fault of the list, and its rows."""
    faults = []
    rows = read_rows(pending, faults)
    by_key = {row.key: row for row in rows}
    if index_path is not None:
        judge_left_out(rows, index_path, pending, faults)

    try:
        config = read_config(config_path, root)
    except Unreadable as error:
        faults.append(str(error))
        config = None

    report = None
    if report_path is not None:
        try:
            report = read_report(report_path)
        except Unreadable as error:
            faults.append(str(error))
            report = {}

    stand_ins = stand_ins_of(rows)
    for row in rows:
        where = f"{pending}:{row.line}"
        if config is not None:
            gates = gates_of(row.key, config)
            judge_gates(row, gates, by_key, config, where, faults)

            # Judge a row that holds open no gate by the stand-ins that it holds open
            if not gates:
                judge_stand_ins_held(row, config, stand_ins, where, faults)
        if row.kind == "tool":
            judge_stand_ins(row, report, report_path, where, faults)
    return rows, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="checks the kinds and rules of the pending list")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/sg13g2_io.toml")
    parser.add_argument("--report", default="build/signoff/sg13g2_io/report.json")
    parser.add_argument("--no-report", action="store_true", help="check kinds and gates only")
    parser.add_argument("--index", help="refined index whose left-out tables the list must hold (default: the "
                                        "sg13g2 kit's)")
    arguments = parser.parse_args(argv)

    report = None if arguments.no_report else arguments.report
    index = arguments.index or refine.data_path("sg13g2_index.toml")
    rows, faults = check(arguments.pending, arguments.config, report, index_path=index)

    # Print every fault, then the counts
    for fault in faults:
        print(fault, file=sys.stderr, flush=True)
    for kind in KINDS:
        count = sum(row.kind == kind for row in rows)
        print(f"pending: {count:3d} {kind}")
    if report is None:
        print("pending: report.json not read (--no-report), so no stand-in was judged")
    print(f"pending: {len(rows)} rows, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
