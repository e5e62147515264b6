# Arc discovery over mode pins

import itertools
import math
import re
from dataclasses import dataclass, field

from . import tables
from .discovery import LEVEL, Z, DiscoveryError, level_of, pad_reading

# Pad levels before and after one input edge, and what Liberty calls the arc and its table
_TRANSITIONS = {
    (0, 1): ("combinational", "rise"),
    (1, 0): ("combinational", "fall"),
    (Z, 1): ("three_state_enable", "rise"),
    (Z, 0): ("three_state_enable", "fall"),
    (0, Z): ("three_state_disable", "rise"),
    (1, Z): ("three_state_disable", "fall"),
}


@dataclass
class ModeTable:
    """Pad readings and receive levels over every state of the data, enable and mode pins.

    driven maps a state (levels in the order of inputs) to 0, 1 or Z under the two probes. received maps
    (state, receive output, forced pad level) to the output's level."""

    inputs: tuple
    pad: str
    receives: tuple
    driven: dict = field(default_factory=dict)
    received: dict = field(default_factory=dict)

    def states(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def state(self, levels):
        return dict(zip(self.inputs, levels))

    def levels(self, state):
        """A state given as {pin: level} for every input, as a tuple in input order."""
        missing = [pin for pin in self.inputs if pin not in state]
        if missing:
            raise DiscoveryError(f"the state {state} has no level for {', '.join(missing)}")
        return tuple(state[pin] for pin in self.inputs)

    def check(self):
        for state in self.states():
            if self.driven.get(state) not in (0, 1, Z):
                raise DiscoveryError(f"the pad reading at {self.state(state)} is {self.driven.get(state)!r}, "
                                     "not 0, 1 or Z")
            for receive in self.receives:
                for forced in (0, 1):
                    if self.received.get((state, receive, forced)) not in (0, 1):
                        raise DiscoveryError(f"{receive} with the pad forced to {forced} at {self.state(state)} "
                                             f"reads {self.received.get((state, receive, forced))!r}")


def read_state(pad_volts, receive_volts, pad_swing, receive_swings, where):
    """Pad reading and receive levels of one state from its operating points.

    pad_volts is the pad under the low and the high probe; receive_volts maps (output, forced level) to volts."""
    driven = pad_reading(pad_volts[0], pad_volts[1], pad_swing, where)
    received = {}
    for (receive, forced), volts in receive_volts.items():
        level = level_of(volts, receive_swings[receive])
        if level is None:
            raise DiscoveryError(f"{where}: {receive} reads {volts:.4g} V with the pad forced to {forced}, "
                                 f"more than {LEVEL:.0%} of its swing from either rail")
        received[(receive, forced)] = level
    return driven, received


# Arc families

@dataclass(frozen=True)
class Family:
    """One pin pair whose arcs are discovered together.

    conditions are the pins that may enter its when; selector, where given, picks the output edge and never
    enters when (the data pin of an enable arc); held pins keep one level in every bench of the family."""

    related: str
    pin: str
    conditions: tuple
    selector: str = None
    held: tuple = ()


@dataclass(frozen=True)
class Edge:
    """One table of an arc: its output edge and the input edge and selector level that cause it."""

    kind: str
    output: str
    input: str
    selector: int = None


def transitions(table, family, state):
    """Edges of a family in one condition state {pin: level}, from the truth table.

    For the pad, the related pin is stepped with the selector at each level; for a receive output, with the pad
    forced, the related pin is the pad itself or a mode pin."""
    base = {**dict(family.held), **state}
    found = []
    selectors = (0, 1) if family.selector else (None,)
    for selector in selectors:
        levels = dict(base)
        if family.selector:
            levels[family.selector] = selector
        before, after = _reading(table, family, levels, 0), _reading(table, family, levels, 1)
        if before == after:
            continue
        for input_edge, pair in (("rise", (before, after)), ("fall", (after, before))):
            kind, output = _TRANSITIONS[pair]
            found.append(Edge(kind, output, input_edge, selector))
    return tuple(found)


def _reading(table, family, levels, related_level):
    if family.related == table.pad:
        state = table.levels(levels)
        return table.received[(state, family.pin, related_level)]
    state = table.levels({**levels, family.related: related_level})
    if family.pin == table.pad:
        return table.driven[state]
    forced = levels.get(table.pad)
    if forced not in (0, 1):
        raise DiscoveryError(f"{family.related} to {family.pin} needs the forced pad level among its held pins")
    return table.received[(state, family.pin, forced)]


def kinds(edges):
    """Liberty timing types of one condition state's edges, each with its tables {output edge: Edge}.

    A kind that shows only one output edge gets _rise or _fall, as in open-drain modes."""
    grouped = {}
    for edge in edges:
        tables = grouped.setdefault(edge.kind, {})
        if edge.output in tables and tables[edge.output].input != edge.input:
            raise DiscoveryError(f"{edge.kind} {edge.output} follows both input edges in one state")
        tables.setdefault(edge.output, edge)
    found = {}
    for kind, tables in grouped.items():
        name = kind if len(tables) == 2 else f"{kind}_{next(iter(tables))}"
        found[name] = dict(sorted(tables.items()))
    return found


def sense(kind, tables):
    """Timing sense of one arc from its tables (finding F10 for the three-state kinds)."""
    inputs = {edge.input for edge in tables.values()}
    if kind.startswith("combinational"):
        senses = {"positive_unate" if edge.input == edge.output else "negative_unate" for edge in tables.values()}
        return senses.pop() if len(senses) == 1 else "non_unate"
    if len(inputs) != 1:
        raise DiscoveryError(f"{kind} follows both input edges: {sorted(tables)}")
    return "positive_unate" if inputs.pop() == "rise" else "negative_unate"


def condition_states(family):
    return [dict(zip(family.conditions, levels))
            for levels in itertools.product((0, 1), repeat=len(family.conditions))]


def flip(state, pin):
    return {**state, pin: 1 - state[pin]}


def row_pins(table, family):
    """Condition pins that change the family's truth-table rows in some state."""
    rows = {tuple(sorted(state.items())): transitions(table, family, state) for state in condition_states(family)}
    found = []
    for pin in family.conditions:
        for key, edges in rows.items():
            state = dict(key)
            if edges != rows[tuple(sorted(flip(state, pin).items()))]:
                found.append(pin)
                break
    return tuple(found)


def existing(table, family, pins, base):
    """States of pins, with every other condition pin at its base level, in which the family has an arc."""
    found = []
    for levels in itertools.product((0, 1), repeat=len(pins)):
        state = {**base, **dict(zip(pins, levels))}
        if transitions(table, family, state):
            found.append(state)
    return found


# Relevance from probe points

def half_bound(values):
    """Half of the arc bound (2.5% or 1 ps, whichever is larger) around the largest magnitude, in seconds."""
    return max(tables.BOUND_SHARE / 2 * max(abs(value) for value in values), tables.BOUND_FLOOR / 2)


def moves(first, second):
    """Figures {name: seconds} of two probe runs that differ by more than half the bound, with the difference."""
    if set(first) != set(second) or not first:
        raise DiscoveryError(f"the probe figures {sorted(first)} and {sorted(second)} are not the same set")
    found = {}
    for name in sorted(first):
        values = (first[name], second[name])
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise DiscoveryError(f"probe figure {name} is {values}, not two finite numbers")
        if abs(values[0] - values[1]) > half_bound(values):
            found[name] = values[1] - values[0]
    return found


def relevant_pins(screen, pins):
    """Pins whose flip moves a probe figure past half the bound in some screened state.

    screen maps (base state key, flipped pin or None) to figures; returns {pin: [(state, figure, move)]}."""
    found = {}
    for (key, pin), figures in sorted(screen.items(), key=lambda item: (item[0][0], item[0][1] or "")):
        if pin is None:
            continue
        if pin not in pins:
            raise DiscoveryError(f"the screen flipped {pin}, which is not a candidate pin")
        base = screen.get((key, None))
        if base is None:
            raise DiscoveryError(f"the screen has no base run for {dict(key)}")
        for name, move in moves(base, figures).items():
            found.setdefault(pin, []).append((dict(key), name, move))
    return found


def sharing(figures):
    """Groups of states whose figures all agree within half the bound, in the order given.

    figures maps a state key to {name: seconds}. A state joins the first group with every member of which it
    agrees, so one measurement serves the group."""
    groups = []
    for key, values in figures.items():
        for group in groups:
            if all(not moves(figures[member], values) for member in group):
                group.append(key)
                break
        else:
            groups.append([key])
    return groups


# Liberty when strings of the kit

_TOKEN = re.compile(r"(?P<name>[A-Za-z_]\w*(?:\[\d+\])?|[01])|(?P<op>[!&|()'*+])")


def evaluate_when(text, levels):
    """Value (0 or 1) of a Liberty when expression under pin levels; None where it reads a pin not given."""
    tokens, position, text = [], 0, text.strip()
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = _TOKEN.match(text, position)
        if not match:
            raise DiscoveryError(f"when {text!r}: cannot read from {text[position:]!r}")
        tokens.append(match.group("name") or match.group("op"))
        position = match.end()
    if not tokens:
        raise DiscoveryError("when is empty")
    place = [0]

    def peek():
        return tokens[place[0]] if place[0] < len(tokens) else None

    def take():
        place[0] += 1
        return tokens[place[0] - 1]

    def unknown_and(left, right):
        if left == 0 or right == 0:
            return 0
        return None if None in (left, right) else 1

    def unknown_or(left, right):
        if left == 1 or right == 1:
            return 1
        return None if None in (left, right) else 0

    def primary():
        token = take() if peek() is not None else None
        if token == "!":
            value = primary()
            return None if value is None else 1 - value
        if token == "(":
            value = disjunction()
            if peek() != ")":
                raise DiscoveryError(f"when {text!r}: unbalanced parentheses")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif token is not None and token not in "&|*+)'":
            if token not in levels:
                return None
            value = levels[token]
        else:
            raise DiscoveryError(f"when {text!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            value = None if value is None else 1 - value
        return value

    def conjunction():
        value = primary()
        while peek() in ("&", "*"):
            take()
            value = unknown_and(value, primary())
        return value

    def disjunction():
        value = conjunction()
        while peek() in ("|", "+"):
            take()
            value = unknown_or(value, conjunction())
        return value

    value = disjunction()
    if peek() is not None:
        raise DiscoveryError(f"when {text!r}: unexpected {peek()!r}")
    return value
