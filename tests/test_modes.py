# Arc discovery over mode pins

import itertools
import math

import pytest

from padmodels import modes
from padmodels.discovery import DiscoveryError, Z

INPUTS = ("A", "E", "M", "N")


def pad_of(state):
    """A pad with data A, active-low enable E, open-drain-low mode M and a pin N that does nothing."""
    levels = dict(zip(INPUTS, state))
    if levels["E"]:
        return Z
    if levels["M"]:
        return 0 if levels["A"] == 0 else Z
    return levels["A"]


def table(pad=pad_of):
    made = modes.ModeTable(INPUTS, "P", ("R",))
    for state in itertools.product((0, 1), repeat=len(INPUTS)):
        made.driven[state] = pad(state)
        levels = dict(zip(INPUTS, state))
        for forced in (0, 1):
            # The receiver follows the pad unless M and N are both high
            made.received[(state, "R", forced)] = 0 if levels["M"] and levels["N"] else forced
    return made


DATA = modes.Family("A", "P", ("E", "M", "N"))
ENABLE = modes.Family("E", "P", ("M", "N"), selector="A")
RECEIVE = modes.Family("P", "R", ("M", "N"), held=(("E", 1), ("A", 0)))


# Edges, kinds and senses

def test_push_pull_data_arc():
    edges = modes.transitions(table(), DATA, {"E": 0, "M": 0, "N": 0})
    found = modes.kinds(edges)
    assert list(found) == ["combinational"]
    assert modes.sense("combinational", found["combinational"]) == "positive_unate"


def test_open_drain_data_arc_is_three_state_with_one_edge():
    found = modes.kinds(modes.transitions(table(), DATA, {"E": 0, "M": 1, "N": 0}))
    assert sorted(found) == ["three_state_disable_rise", "three_state_enable_fall"]
    assert modes.sense("three_state_enable_fall", found["three_state_enable_fall"]) == "negative_unate"
    assert modes.sense("three_state_disable_rise", found["three_state_disable_rise"]) == "positive_unate"


def test_enable_arc_takes_both_edges_from_the_selector():
    found = modes.kinds(modes.transitions(table(), ENABLE, {"M": 0, "N": 0}))
    assert sorted(found) == ["three_state_disable", "three_state_enable"]
    assert {edge.selector for edge in found["three_state_enable"].values()} == {0, 1}
    assert modes.sense("three_state_enable", found["three_state_enable"]) == "negative_unate"
    assert modes.sense("three_state_disable", found["three_state_disable"]) == "positive_unate"


def test_enable_arc_in_open_drain_mode():
    found = modes.kinds(modes.transitions(table(), ENABLE, {"M": 1, "N": 0}))
    assert sorted(found) == ["three_state_disable_rise", "three_state_enable_fall"]


def test_disabled_pad_has_no_data_arc():
    assert modes.transitions(table(), DATA, {"E": 1, "M": 0, "N": 0}) == ()


def test_negative_data_arc():
    inverted = table(lambda state: Z if state[1] else 1 - state[0])
    found = modes.kinds(modes.transitions(inverted, DATA, {"E": 0, "M": 0, "N": 0}))
    assert modes.sense("combinational", found["combinational"]) == "negative_unate"


def test_mixed_combinational_sense_is_non_unate():
    edges = {"rise": modes.Edge("combinational", "rise", "rise"), "fall": modes.Edge("combinational", "fall", "rise")}
    assert modes.sense("combinational", edges) == "non_unate"


def test_output_edge_from_both_input_edges_fails():
    edges = (modes.Edge("three_state_enable", "rise", "rise", 1), modes.Edge("three_state_enable", "rise", "fall", 0))
    with pytest.raises(DiscoveryError, match="both input edges"):
        modes.kinds(edges)


def test_three_state_arc_caused_by_both_input_edges_fails():
    edges = {"rise": modes.Edge("three_state_enable", "rise", "rise"),
             "fall": modes.Edge("three_state_enable", "fall", "fall")}
    with pytest.raises(DiscoveryError, match="both input edges"):
        modes.sense("three_state_enable", edges)


def test_receive_arc_with_the_pad_forced():
    found = modes.kinds(modes.transitions(table(), RECEIVE, {"M": 0, "N": 1}))
    assert modes.sense("combinational", found["combinational"]) == "positive_unate"
    assert modes.transitions(table(), RECEIVE, {"M": 1, "N": 1}) == ()


def test_mode_to_receive_family_needs_the_forced_level():
    family = modes.Family("M", "R", ("N",), held=(("E", 1), ("A", 0)))
    with pytest.raises(DiscoveryError, match="forced pad level"):
        modes.transitions(table(), family, {"N": 1})
    forced = modes.Family("M", "R", ("P", "N"), held=(("E", 1), ("A", 0)))
    found = modes.kinds(modes.transitions(table(), forced, {"P": 1, "N": 1}))
    assert modes.sense("combinational", found["combinational"]) == "negative_unate"


# Row pins and existing states

def test_row_pins():
    assert modes.row_pins(table(), DATA) == ("E", "M")
    assert modes.row_pins(table(), ENABLE) == ("M",)
    assert modes.row_pins(table(), RECEIVE) == ("M", "N")


def test_existing_states():
    found = modes.existing(table(), DATA, ("E", "M"), {"E": 0, "M": 0, "N": 0})
    assert found == [{"E": 0, "M": 0, "N": 0}, {"E": 0, "M": 1, "N": 0}]


def test_garbled_table_fails():
    broken = table()
    del broken.driven[(0, 0, 0, 0)]
    with pytest.raises(DiscoveryError, match="pad reading"):
        broken.check()
    broken = table()
    broken.received[((0, 0, 0, 0), "R", 1)] = None
    with pytest.raises(DiscoveryError, match="forced to 1"):
        broken.check()
    with pytest.raises(DiscoveryError, match="no level for N"):
        table().levels({"A": 0, "E": 0, "M": 0})


# Reading operating points

def test_read_state():
    driven, received = modes.read_state((0.01, 3.29), {("R", 0): 0.0, ("R", 1): 1.79}, (0.0, 3.3),
                                        {"R": (0.0, 1.8)}, "here")
    assert driven == Z and received == {("R", 0): 0, ("R", 1): 1}


@pytest.mark.parametrize("volts, message", [(0.181, "more than 10%"), (1.619, "more than 10%"),
                                            (float("nan"), "more than 10%")])
def test_receive_level_just_past_the_limit_fails(volts, message):
    with pytest.raises(DiscoveryError, match=message):
        modes.read_state((0.0, 0.0), {("R", 1): volts}, (0.0, 3.3), {"R": (0.0, 1.8)}, "here")


def test_receive_level_just_inside_the_limit():
    _, received = modes.read_state((0.0, 0.0), {("R", 1): 0.179, ("R", 0): 1.621}, (0.0, 3.3),
                                   {"R": (0.0, 1.8)}, "here")
    assert received == {("R", 1): 0, ("R", 0): 1}


def test_pad_between_levels_fails():
    with pytest.raises(DiscoveryError, match="neither a level nor Z"):
        modes.read_state((1.0, 3.3), {}, (0.0, 3.3), {}, "here")


# Moves past half the bound

@pytest.mark.parametrize("first, second, moved", [
    (1.000e-9, 1.0255e-9, False),   # 2.55% of the smaller, 2.487% of the larger
    (1.000e-9, 1.0260e-9, True),    # 2.534% of the larger
    (10e-12, 10.99e-12, False),     # under the 1 ps floor
    (10e-12, 11.01e-12, True),
    (-80e-12, -82.1e-12, True),     # negative receive delays, 2.5% of 82.1 ps is 2.05 ps
    (-80e-12, -82.0e-12, False),
])
def test_move_just_past_half_the_bound(first, second, moved):
    for pair in ((first, second), (second, first)):
        found = modes.moves({"cell_rise": pair[0]}, {"cell_rise": pair[1]})
        assert ("cell_rise" in found) == moved
        if moved:
            assert found["cell_rise"] == pytest.approx(pair[1] - pair[0])


@pytest.mark.parametrize("first, second, message", [
    ({"cell_rise": 1e-9}, {"cell_fall": 1e-9}, "not the same set"),
    ({}, {}, "not the same set"),
    ({"cell_rise": math.nan}, {"cell_rise": 1e-9}, "not two finite numbers"),
    ({"cell_rise": "1e-9"}, {"cell_rise": 1e-9}, "not two finite numbers"),
])
def test_garbled_figures_fail(first, second, message):
    with pytest.raises(DiscoveryError, match=message):
        modes.moves(first, second)


def test_relevant_pins_in_both_orders():
    key = (("M", 0),)
    slow, fast = {"cell_rise": 4e-9}, {"cell_rise": 1e-9}
    for base, flipped in ((slow, fast), (fast, slow)):
        found = modes.relevant_pins({(key, None): base, (key, "S"): flipped, (key, "N"): dict(base)}, ("S", "N"))
        assert list(found) == ["S"]
        assert found["S"][0][2] == pytest.approx(flipped["cell_rise"] - base["cell_rise"])


def test_screen_without_a_base_run_fails():
    with pytest.raises(DiscoveryError, match="no base run"):
        modes.relevant_pins({((("M", 0),), "S"): {"cell_rise": 1e-9}}, ("S",))
    with pytest.raises(DiscoveryError, match="not a candidate"):
        modes.relevant_pins({((("M", 0),), None): {"cell_rise": 1e-9}, ((("M", 0),), "X"): {"cell_rise": 1e-9}},
                            ("S",))


def test_sharing_groups():
    figures = {"a": {"cell_rise": 1.00e-9}, "b": {"cell_rise": 1.01e-9}, "c": {"cell_rise": 2e-9}}
    assert modes.sharing(figures) == [["a", "b"], ["c"]]
    assert modes.sharing(dict(reversed(figures.items()))) == [["c"], ["b", "a"]]


def test_sharing_needs_every_member():
    # b agrees with a and with c, which do not agree with each other
    figures = {"a": {"cell_rise": 1.00e-9}, "b": {"cell_rise": 1.02e-9}, "c": {"cell_rise": 1.04e-9}}
    assert modes.sharing(figures) == [["a", "b"], ["c"]]


# Kit when strings

@pytest.mark.parametrize("text, levels, value", [
    ("(  !OE_N & DM[2] & !DM[1] & !DM[0] & SLOW )", {"OE_N": 0, "DM[2]": 1, "DM[1]": 0, "DM[0]": 0, "SLOW": 1}, 1),
    ("(  !OE_N & DM[2] & !DM[1] & !DM[0] & SLOW )", {"OE_N": 0, "DM[2]": 1, "DM[1]": 0, "DM[0]": 0, "SLOW": 0}, 0),
    ("(  IB_MODE_SEL )", {"IB_MODE_SEL": 1}, 1),
    ("!IB_MODE_SEL & VTRIP_SEL", {"IB_MODE_SEL": 0}, None),
    ("!IB_MODE_SEL & VTRIP_SEL", {"IB_MODE_SEL": 1}, 0),
    ("A | B", {"B": 1}, 1),
    ("A' * B", {"A": 0, "B": 1}, 1),
    ("!(A + B)", {"A": 0, "B": 0}, 1),
    ("1", {}, 1),
])
def test_when(text, levels, value):
    assert modes.evaluate_when(text, levels) == value


@pytest.mark.parametrize("text", ["", "(A & B", "A & ", "A B", "A # B", ")"])
def test_garbled_when_fails(text):
    with pytest.raises(DiscoveryError):
        modes.evaluate_when(text, {"A": 1, "B": 1})
