# Conditional and default arcs

import argparse
import itertools
import re
import sys
from dataclasses import dataclass

from . import kitlib, refine, tables
from .tables import ArcTables
from .errors import KitError, PadModelsError

PIN_NAME = re.compile(r"[A-Za-z_]\w*(\[\d+\])?")
# Pins of one truth table, so that the 2**n states stay cheap to list
MOST_PINS = 12
# Prime implicants left after the essential ones, above which the cover is chosen greedily
MOST_EXACT = 16


class ArcError(PadModelsError):
    """A function, a side state or a set of arcs that can't form a condition or a default arc."""


def _pin_names(pins, where):
    if isinstance(pins, str) or not isinstance(pins, (tuple, list)):
        raise ArcError(f"{where}: pins {pins!r} are not a tuple of pin names")
    for pin in pins:
        if not isinstance(pin, str) or not PIN_NAME.fullmatch(pin):
            raise ArcError(f"{where}: {pin!r} is not a pin name")
    doubled = sorted({pin for pin in pins if pins.count(pin) > 1})
    if doubled:
        raise ArcError(f"{where}: pin {', '.join(doubled)} is named twice")
    return tuple(pins)


def _level(level, where):
    if isinstance(level, bool) or level not in (0, 1):
        raise ArcError(f"{where}: level {level!r} is not 0 or 1")
    return int(level)


def _states(true_states, width, where):
    if isinstance(true_states, (str, bytes)):
        raise ArcError(f"{where}: true states {true_states!r} are not a set of level tuples")
    try:
        listed = list(true_states)
    except TypeError:
        raise ArcError(f"{where}: true states {true_states!r} are not a set of level tuples") from None
    states = set()
    for state in listed:
        if isinstance(state, (str, bytes)) or not isinstance(state, (tuple, list)):
            raise ArcError(f"{where}: state {state!r} is not a tuple of levels")
        if len(state) != width:
            raise ArcError(f"{where}: state {tuple(state)} holds {len(state)} levels for {width} pins")
        states.add(tuple(_level(level, where) for level in state))
    return states


def _primes(minterms, width):
    """Prime implicants, each a tuple of 0, 1 or None (either level) per pin."""
    current, primes = set(minterms), set()
    while current:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(current, key=str), 2):
            differ = [position for position in range(width) if first[position] != second[position]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                joined = list(first)
                joined[differ[0]] = None
                merged.add(tuple(joined))
                used.update((first, second))
        primes |= current - used
        current = merged
    return primes


def _covers(implicant, minterm):
    return all(level is None or level == minterm[position] for position, level in enumerate(implicant))


def _literals(implicant):
    return sum(level is not None for level in implicant)


def _cover(primes, minterms):
    """Fewest prime implicants, then fewest literals, that cover every minterm."""
    chosen = set()
    for minterm in minterms:
        covering = [prime for prime in primes if _covers(prime, minterm)]
        if len(covering) == 1:
            chosen.add(covering[0])
    left = [minterm for minterm in minterms if not any(_covers(prime, minterm) for prime in chosen)]
    spare = sorted(primes - chosen, key=lambda prime: (_literals(prime), str(prime)))
    if not left:
        return chosen

    # Search exactly while the spare implicants are few, else take the widest one each time
    if len(spare) <= MOST_EXACT:
        for size in range(1, len(spare) + 1):
            fits = [group for group in itertools.combinations(spare, size)
                    if all(any(_covers(prime, minterm) for prime in group) for minterm in left)]
            if fits:
                return chosen | set(min(fits, key=lambda group: sum(map(_literals, group))))
    while left:
        best = max(spare, key=lambda prime: (sum(_covers(prime, minterm) for minterm in left), -_literals(prime)))
        chosen.add(best)
        left = [minterm for minterm in left if not _covers(best, minterm)]
    return chosen


def expression(pins, true_states):
    """Liberty Boolean text of the function that is 1 in exactly the given input states."""
    where = "expression"
    pins = _pin_names(pins, where)
    if len(pins) > MOST_PINS:
        raise ArcError(f"{where}: {len(pins)} pins, more than the {MOST_PINS} that a truth table is built for")
    states = _states(true_states, len(pins), where)

    # Keep the pins whose flip changes the function somewhere
    every = list(itertools.product((0, 1), repeat=len(pins)))
    used = [position for position in range(len(pins))
            if any((state in states) != (state[:position] + (1 - state[position],) + state[position + 1:] in states)
                   for state in every)]
    if not used:
        return "1" if states else "0"
    minterms = {tuple(state[position] for position in used) for state in states}

    # Write the smallest sum of products
    terms = sorted(_cover(_primes(minterms, len(used)), minterms),
                   key=lambda term: (_literals(term), [(position, 1 - level) for position, level in enumerate(term)
                                                       if level is not None]))
    texts = [" & ".join(pins[used[position]] if level else f"!{pins[used[position]]}"
                        for position, level in enumerate(term) if level is not None) for term in terms]
    if len(texts) == 1:
        return texts[0]
    return " | ".join(f"({text})" if " & " in text else text for text in texts)


def when_and_sdf_cond(state):
    """Liberty when and SDF sdf_cond of one side state {pin: level}, pins in sorted order."""
    where = "when_and_sdf_cond"
    if not isinstance(state, dict):
        raise ArcError(f"{where}: side state {state!r} is not a map of pin to level")
    if not state:
        raise ArcError(f"{where}: side state is empty")
    pins = _pin_names(sorted(state, key=str), where)
    levels = tuple(_level(state[pin], f"{where}: pin {pin}") for pin in pins)
    sdf_cond = " && ".join(f"{pin} == 1'b{level}" for pin, level in zip(pins, levels))
    return expression(pins, {levels}), sdf_cond


def _named(arc):
    return f"{arc.related}->{arc.pin} {arc.kind} when {arc.when!r}"


def arc_label(arc):
    """An arc's pins and kind, with its condition where it has one."""
    return f"{arc.related} to {arc.pin} {arc.kind}" + (f' when "{arc.when}"' if arc.when else "")


def left_out_tables(arc):
    """The tables that an arc's left-out records leave out: both tables of each record's edge, once each."""
    records = arc.left_out
    if isinstance(records, (str, bytes, dict)) or not isinstance(records, (list, tuple)):
        raise ArcError(f"{arc_label(arc)}: left-out records {records!r} are not a list")
    for record in records:
        if not isinstance(record, dict) or record.get("table") not in refine.TABLES:
            raise ArcError(f"{arc_label(arc)}: left-out record {record!r} names none of the tables "
                           f"{', '.join(refine.TABLES)}")
    return refine.dropped(records)


def left_out_whole(arc):
    """True for an arc that holds no table because refinement left every one out, so that no library writes it
    and no default arc is built from it; False for an arc that holds a table, or holds none and has no left-out
    record (which its reader refuses as it would any arc without tables).

    An arc of a kind that the characteriser builds has both edges, so its records must leave out all four tables;
    one whose records leave out one edge while the other edge is missing fails."""
    dropped = left_out_tables(arc)
    if arc.tables or not dropped:
        return False
    if arc.kind in refine.KINDS:
        missing = [name for name in refine.TABLES if name not in dropped]
        if missing:
            raise ArcError(f"{arc_label(arc)} holds no table, but its left-out records leave out only "
                           f"{', '.join(dropped)}; {', '.join(missing)} is neither held nor left out")
    return True


def default_arc(conditional):
    """Arc without a condition whose every entry is the largest of the conditional arcs' entries.

    A conditional arc left out whole (left_out_whole) has no entries, so it gives the default nothing and its
    index need not match; where every conditional arc is left out whole there is no default arc, and None is
    returned. Its left-out records, and the unmet rows that stand for them, are its only trace."""
    if isinstance(conditional, ArcTables) or not isinstance(conditional, (list, tuple)) or not conditional:
        raise ArcError(f"default_arc needs a list of conditional arcs, not {conditional!r}")
    for arc in conditional:
        if not isinstance(arc, ArcTables):
            raise ArcError(f"default_arc: {arc!r} is not an arc")
    names = ", ".join(_named(arc) for arc in conditional)

    # Check that the arcs share a pin pair and a kind, and that the arcs with tables share indices and table names
    first = conditional[0]
    for arc in conditional:
        if not arc.when:
            raise ArcError(f"default_arc: {_named(arc)} has no condition, among {names}")
        if (arc.related, arc.pin) != (first.related, first.pin):
            raise ArcError(f"default_arc: arcs of more than one pin pair: {names}")
        if arc.kind != first.kind:
            raise ArcError(f"default_arc: arcs of more than one timing type: {names}")
    try:
        kept = [arc for arc in conditional if not left_out_whole(arc)]
    except ArcError as error:
        raise ArcError(f"default_arc: {error}") from None
    if not kept:
        return None
    first = kept[0]
    for arc in kept:
        for axis in ("index_1", "index_2"):
            if list(getattr(arc, axis)) != list(getattr(first, axis)):
                raise ArcError(f"default_arc: {_named(arc)} has {axis} {list(getattr(arc, axis))}, "
                               f"{_named(first)} has {list(getattr(first, axis))}")
        if set(arc.tables) != set(first.tables):
            raise ArcError(f"default_arc: {_named(arc)} holds tables {sorted(arc.tables)}, "
                           f"{_named(first)} holds {sorted(first.tables)}")
        for name, rows in arc.tables.items():
            tables.check_shape(arc.index_1, arc.index_2, rows, f"default_arc: {_named(arc)} {name}")
    if not first.tables:
        raise ArcError(f"default_arc: the arcs hold no tables: {names}")

    # Take the largest entry at every point
    worst = {name: [[max(arc.tables[name][row][column] for arc in kept)
                     for column in range(len(first.index_2))] for row in range(len(first.index_1))]
             for name in first.tables}
    senses = {arc.sense for arc in kept}
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    return ArcTables(first.related, first.pin, first.kind, sense, list(first.index_1), list(first.index_2), worst)


@dataclass(frozen=True)
class Finding:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table: str
    index_1: float
    index_2: float
    default: float
    conditional: float
    when: str
    text: str


class Findings(list):
    """Findings of one file, with the count of pin pairs that have conditional arcs."""

    def __init__(self, found=(), pairs=0):
        super().__init__(found)
        self.pairs = pairs


@dataclass
class _Table:
    index_1: list
    index_2: list
    rows: list
    variables: tuple
    line: int


def _number(value):
    # Print the shortest text that reads back the same float, so that unequal values print differently
    return repr(float(value))


def _table(library, group, where, path):
    template = library.first("lu_table_template", group.name)
    if template is None:
        raise KitError(f"{where} names template {group.name!r}, which the library does not declare", path, group.line)
    if "variable_3" in template.attributes or template.values("index_3") or group.values("index_3"):
        raise KitError(f"{where} has three axes; check_default reads tables of two", path, group.line)
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if None in variables:
        raise KitError(f"{where} template {template.name} has not both variable_1 and variable_2; "
                       "check_default reads tables of two axes", path, template.line)

    # Take each index from the table, else from its template
    index = {}
    for axis in ("index_1", "index_2"):
        own = [(args, line) for name, args, line in group.complex if name == axis]
        found = own or [(args, line) for name, args, line in template.complex if name == axis]
        if len(found) != 1:
            raise KitError(f"{where} has {len(found)} {axis} entries, not one", path, group.line)
        args, line = found[0]
        index[axis] = [number for text in args for number in kitlib.numbers(text, path, line)]

    # Read the values row by row
    entries = [(args, line) for name, args, line in group.complex if name == "values"]
    if len(entries) != 1:
        raise KitError(f"{where} has {len(entries)} values entries, not one", path, group.line)
    args, line = entries[0]
    rows = []
    for number, text in enumerate(args, 1):
        try:
            rows.append([float(word) for word in text.replace(",", " ").split()])
        except ValueError:
            raise KitError(f"{where} value row {number} {text!r} is not a list of numbers", path,
                           getattr(text, "line", None) or line) from None
    tables.check_shape(index["index_1"], index["index_2"], rows, f"{path}:{group.line}: {where}")
    return _Table(index["index_1"], index["index_2"], rows, variables, group.line)


def _lookup(table, first, second, where):
    # Read an axis that lands on an index entry directly, because the blend at the top of an interval
    # can round one step above the entry and report a default equal to the arc as faster
    index_1, index_2, rows = table.index_1, table.index_2, table.rows
    if first in index_1:
        rows = [rows[index_1.index(first)]]
        index_1 = [first]
    if second in index_2:
        column = index_2.index(second)
        rows = [[row[column]] for row in rows]
        index_2 = [second]
    return tables.interpolate(index_1, index_2, rows, first, second, where)


def _timings(library, cell, pin, path):
    """Timing groups of a pin as (related_pin, timing_type, when, {table name: _Table}, line)."""
    found = []
    for timing in pin.all("timing"):
        related = timing.attributes.get("related_pin")
        if not related:
            raise KitError(f"cell {cell.name} pin {pin.name} has a timing group without related_pin", path, timing.line)
        kind = timing.attributes.get("timing_type", "combinational")
        when = timing.attributes.get("when")
        if when is not None and not when.strip():
            raise KitError(f"cell {cell.name} pin {pin.name} timing from {related} has an empty when", path,
                           timing.lines.get("when", timing.line))
        held = {}
        for group in timing.groups:
            condition = f' when "{when}"' if when else ""
            where = f"cell {cell.name} pin {pin.name} from {related} ({kind}){condition} {group.kind}"
            if group.kind in held:
                raise KitError(f"{where} appears twice in one timing group", path, group.line)
            held[group.kind] = _table(library, group, where, path)
        found.append((related, kind, when, held, timing.line))
    return found


def _compare(cell, pin, related, kind, default, conditional, path):
    findings = []

    def finding(table, first, second, default_value, conditional_value, when, text):
        head = f"cell {cell} pin {pin} from {related} ({kind})"
        findings.append(Finding(cell, pin, related, kind, table, first, second, default_value, conditional_value,
                                when, f"{head}: {text}"))

    names = list(default)
    for _, held in conditional:
        names += [name for name in held if name not in names]
    for name in names:
        for when, held in conditional:
            if name not in held:
                continue
            if name not in default:
                finding(name, None, None, None, None, when,
                        f"the default arc has no {name} table, the arc when \"{when}\" has one")
                continue
            ours, theirs = default[name], held[name]
            if ours.variables != theirs.variables:
                raise KitError(f"cell {cell} pin {pin} from {related} ({kind}) {name}: the default arc is indexed by "
                               f"{' and '.join(ours.variables)}, the arc when \"{when}\" by "
                               f"{' and '.join(theirs.variables)}", path, theirs.line)

            # Compare at every point of the default's own grid
            for row, first in enumerate(ours.index_1):
                for column, second in enumerate(ours.index_2):
                    value = ours.rows[row][column]
                    at = f"{name} at index_1 {_number(first)}, index_2 {_number(second)}"
                    if not (tables.inside(theirs.index_1, first) and tables.inside(theirs.index_2, second)):
                        finding(name, first, second, value, None, when,
                                f"{at}: default {_number(value)} can't be compared, the point lies outside the arc "
                                f"when \"{when}\" (index_1 {_number(theirs.index_1[0])} to "
                                f"{_number(theirs.index_1[-1])}, index_2 {_number(theirs.index_2[0])} to "
                                f"{_number(theirs.index_2[-1])})")
                        continue
                    other = _lookup(theirs, first, second, f"{path}:{theirs.line}")
                    if value < other:
                        finding(name, first, second, value, other, when,
                                f"{at}: default {_number(value)} is faster than {_number(other)} of the arc "
                                f"when \"{when}\"")
    return findings


def check_default(path):
    """Every entry of a written library where a default arc is faster than one of its conditional arcs."""
    library = kitlib.parse(path)
    found, pairs = [], 0
    for cell in library.groups:
        if cell.kind != "cell":
            continue
        nested = [group.kind for group in cell.groups if group.kind in ("bus", "bundle")]
        if nested:
            raise KitError(f"cell {cell.name} holds {nested[0]} groups, which check_default does not read", path,
                           cell.line)
        for pin in cell.all("pin"):
            pin_name = ", ".join(pin.args)
            grouped = {}
            for related, kind, when, held, line in _timings(library, cell, pin, path):
                grouped.setdefault((related, kind), []).append((when, held, line))
            for (related, kind), timings in grouped.items():
                conditional = [(when, held) for when, held, _ in timings if when is not None]
                if not conditional:
                    continue
                pairs += 1
                defaults = [held for when, held, _ in timings if when is None]
                if len(defaults) != 1:
                    lines = ", ".join(str(line) for when, _, line in timings if when is None)
                    text = ("no default arc beside its conditional arcs" if not defaults
                            else f"{len(defaults)} default arcs (lines {lines}), not one")
                    found.append(Finding(cell.name, pin_name, related, kind, None, None, None, None, None, None,
                                         f"cell {cell.name} pin {pin_name} from {related} ({kind}): {text}"))
                    continue
                found += _compare(cell.name, pin_name, related, kind, defaults[0], conditional, path)
    return Findings(found, pairs)


def _check_default_command(paths):
    findings, pairs, read, errors = 0, 0, 0, 0
    for path in paths:
        print(f"check_default: reading {path}", flush=True)
        try:
            found = check_default(path)
        except PadModelsError as error:
            print(f"check_default: {path}: error: {error}", file=sys.stderr, flush=True)
            errors += 1
            continue
        read += 1
        findings += len(found)
        pairs += found.pairs
        if found.pairs:
            print(f"check_default: {path}: {found.pairs} pin pairs with conditional arcs, {len(found)} findings",
                  flush=True)
        else:
            print(f"check_default: {path}: no conditional arcs, so nothing to compare (0 pin pairs)", flush=True)
        for finding in found:
            print(f"  {finding.text}", flush=True)
    if errors:
        print(f"check_default: {errors} of {len(paths)} files could not be read")
    print(f"check_default: {findings} findings in {read} files, {pairs} pin pairs with conditional arcs")
    return 1 if findings or errors else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m padmodels.arcs",
                                     description="Checks of conditional and default arcs in written libraries.")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check-default", help="report every entry where a default arc is faster than "
                                "one of its conditional arcs")
    check.add_argument("files", nargs="+", metavar="FILE")
    arguments = parser.parse_args(argv)
    return _check_default_command(arguments.files)


if __name__ == "__main__":
    sys.exit(main())
