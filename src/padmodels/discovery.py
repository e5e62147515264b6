# Truth table and arc discovery

import itertools
from dataclasses import dataclass, field

from .errors import PadModelsError

# Share of the swing within which a DC level reads as 0 or 1
LEVEL = 0.10
Z = "Z"


class DiscoveryError(PadModelsError):
    """A truth table that cannot be read as levels, or that shows an arc the characteriser does not build."""


def level_of(volts, swing):
    """0 or 1 for a level within LEVEL of a rail; None otherwise."""
    low, high = swing
    if abs(volts - low) <= LEVEL * (high - low):
        return 0
    if abs(volts - high) <= LEVEL * (high - low):
        return 1
    return None


def pad_reading(low_probe, high_probe, swing, where):
    """0, 1 or Z from the pad voltage under a probe to the low rail and to the high rail."""
    levels = (level_of(low_probe, swing), level_of(high_probe, swing))
    if levels == (0, 0):
        return 0
    if levels == (1, 1):
        return 1
    if levels == (0, 1):
        return Z
    raise DiscoveryError(f"{where}: the pad reads {low_probe:.4g} V under the low probe and {high_probe:.4g} V "
                         "under the high probe, which is neither a level nor Z")


@dataclass
class TruthTable:
    """Pad readings over every input state, and receive-output levels with the pad forced.

    driven maps a state (levels in the order of inputs) to 0, 1 or Z. probed maps a state and a probe rail to
    the receive output's level with the pad only probed; received maps a state and a forced pad level to it."""

    inputs: tuple
    pad: str
    driven: dict
    receive: str = None
    probed: dict = field(default_factory=dict)
    received: dict = field(default_factory=dict)

    def states(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def state(self, levels):
        return dict(zip(self.inputs, levels))


@dataclass(frozen=True)
class ArcPlan:
    """One arc found in the truth table.

    side maps each table of the arc (rise or fall output edge) to the input state, without the related pin,
    in which it is measured. edge is the related pin's edge that causes the arc."""

    related: str
    pin: str
    kind: str
    sense: str
    side: tuple
    edge: str = None
    when: tuple = None


def _check(table):
    for state in table.states():
        if state not in table.driven:
            raise DiscoveryError(f"the truth table has no pad reading for {table.state(state)}")
        if table.driven[state] not in (0, 1, Z):
            raise DiscoveryError(f"the pad reading {table.driven[state]!r} for {table.state(state)} is not 0, 1 or Z")
        if table.receive:
            for probe in (0, 1):
                if table.probed.get((state, probe)) not in (0, 1):
                    raise DiscoveryError(f"{table.receive} with the pad probed to {probe} at {table.state(state)} "
                                         f"reads {table.probed.get((state, probe))!r}")
            for pad_level in (0, 1):
                if table.received.get((state, pad_level)) not in (0, 1):
                    raise DiscoveryError(f"{table.receive} with the pad forced to {pad_level} at "
                                         f"{table.state(state)} reads {table.received.get((state, pad_level))!r}")


def _flip(state, position):
    return state[:position] + (1 - state[position],) + state[position + 1:]


def _without(table, state, pin):
    return tuple((name, level) for name, level in zip(table.inputs, state) if name != pin)


def three_state(table):
    """{state: True} where the pad reads Z; the pins whose change turns the pad on or off."""
    off = {state for state in table.states() if table.driven[state] == Z}
    pins = {table.inputs[position] for state in table.states() for position in range(len(table.inputs))
            if (state in off) != (_flip(state, position) in off)}
    return off, tuple(pin for pin in table.inputs if pin in pins)


def discover(table, data, enable):
    """Function, three_state condition and arcs of a pad from its truth table.

    Returns (function states, three_state states, arcs). The function is the set of driven states in which the
    pad reads 1; three_state the set in which it reads Z."""
    _check(table)
    off, switching = three_state(table)
    if len(off) == len(table.states()) and data:
        raise DiscoveryError(f"the pad reads Z in every state, although {data} is its data pin")
    if off and data and switching != (enable,):
        raise DiscoveryError(f"the pad turns on and off with {', '.join(switching) or 'no pin'}, "
                             f"not with the enable {enable} alone")
    if not off and enable:
        raise DiscoveryError(f"the pad never reads Z, although {enable} is its enable")
    if not data and len(off) != len(table.states()):
        raise DiscoveryError("the pad is driven, although the pad has no data pin")
    ones = {state for state in table.states() if table.driven[state] == 1}
    arcs = []

    # Data to pad in every driven state
    position = table.inputs.index(data) if data else None
    edges = set()
    for state in table.states() if data else ():
        if state[position] == 0 and table.driven[state] != Z and table.driven[_flip(state, position)] != Z:
            before, after = table.driven[state], table.driven[_flip(state, position)]
            if before != after:
                edges.add("rise" if after == 1 else "fall")
    if edges:
        sense = {frozenset({"rise"}): "positive_unate", frozenset({"fall"}): "negative_unate"}.get(
            frozenset(edges), "non_unate")
        enabled = next(state for state in table.states() if table.driven[state] != Z
                       and table.driven[_flip(state, position)] not in (Z, table.driven[state]))
        arcs.append(ArcPlan(data, table.pad, "combinational", sense,
                            (("both", _without(table, enabled, data)),)))

    # Enable to pad, from the edge that turns the pad on or off
    if off and enable:
        position = table.inputs.index(enable)
        on_level = 1 - next(iter(off))[position]
        on_edge = "rise" if on_level == 1 else "fall"
        off_edge = "fall" if on_edge == "rise" else "rise"
        enable_side, disable_side = {}, {}
        for state in table.states():
            if state in off:
                level = table.driven[_flip(state, position)]
                enable_side.setdefault("rise" if level == 1 else "fall", _without(table, state, enable))
                disable_side.setdefault("rise" if level == 0 else "fall", _without(table, state, enable))
        arcs.append(ArcPlan(enable, table.pad, "three_state_enable",
                            "positive_unate" if on_edge == "rise" else "negative_unate",
                            tuple(sorted(enable_side.items())), on_edge))
        arcs.append(ArcPlan(enable, table.pad, "three_state_disable",
                            "positive_unate" if off_edge == "rise" else "negative_unate",
                            tuple(sorted(disable_side.items())), off_edge))

    # Forced pad to receive output
    if table.receive:
        follows = {state: (table.received[(state, 0)], table.received[(state, 1)]) for state in table.states()}
        steady = [state for state, pair in follows.items() if pair[0] == pair[1]]
        for pin in table.inputs:
            position = table.inputs.index(pin)
            for state in table.states():
                for pad_level in (0, 1):
                    if table.received[(state, pad_level)] != table.received[(_flip(state, position), pad_level)]:
                        raise DiscoveryError(f"with the pad forced to {pad_level}, {table.receive} changes with "
                                             f"{pin} at {table.state(state)}; an arc from {pin} to {table.receive} "
                                             "is not built")
        if steady:
            raise DiscoveryError(f"{table.receive} does not follow the forced pad at "
                                 f"{', '.join(str(table.state(state)) for state in steady)}")
        pairs = set(follows.values())
        sense = "positive_unate" if pairs == {(0, 1)} else "negative_unate" if pairs == {(1, 0)} else "non_unate"
        arcs.append(ArcPlan(table.pad, table.receive, "combinational", sense, (("both", ()),)))
    return ones, off, arcs


def receive_function(table):
    """'pad' or '!pad' for a receive output that follows the forced pad in every state."""
    pairs = {(table.received[(state, 0)], table.received[(state, 1)]) for state in table.states()}
    if pairs == {(0, 1)}:
        return table.pad
    if pairs == {(1, 0)}:
        return f"!{table.pad}"
    raise DiscoveryError(f"{table.receive} follows the forced pad as {sorted(pairs)}, not as one function")


def through_pad(table, data):
    """States in which the receive output follows the data pin with the pad only probed, which is the path
    from the data pin through the driven pad. No arc is written for it, because its delay depends on the pad's
    board load; STA composes it from the data-to-pad and pad-to-receive arcs."""
    if not table.receive:
        return []
    _check(table)
    position = table.inputs.index(data)
    found = []
    for state in table.states():
        if state[position] == 0 and table.driven[state] != Z:
            changed = all(table.probed[(state, probe)] != table.probed[(_flip(state, position), probe)]
                          for probe in (0, 1))
            side = {pin: level for pin, level in table.state(state).items() if pin != data}
            if changed and side not in found:
                found.append(side)
    return found
