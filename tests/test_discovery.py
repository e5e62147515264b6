# Arc discovery from truth tables

import itertools

import pytest

from padmodels.arcs import expression
from padmodels.discovery import (Z, ArcPlan, DiscoveryError, TruthTable, discover, level_of, pad_reading,
                                 receive_function, through_pad)

# Pad swing of the 3.3 V kits and the 10% band of it
SWING = (0.0, 3.3)
BAND = 0.33
STEP = 0.001


def table_of(inputs, pad_of, receive="p2c", inverting=False):
    """Truth table of a pad given as a function of its input levels.

    The receive output follows the pad, so under a probe it reads the probe rail while the pad is Z."""
    driven, probed, received = {}, {}, {}
    for state in itertools.product((0, 1), repeat=len(inputs)):
        driven[state] = pad_of(dict(zip(inputs, state)))
        if not receive:
            continue
        for rail in (0, 1):
            seen = rail if driven[state] == Z else driven[state]
            probed[(state, rail)] = 1 - seen if inverting else seen
            received[(state, rail)] = 1 - rail if inverting else rail
    return TruthTable(tuple(inputs), "pad", driven, receive, probed, received)


def active_high(levels):
    return levels["c2p"] if levels["c2p_en"] else Z


def active_low(levels):
    return Z if levels["c2p_en"] else levels["c2p"]


def plans(arcs):
    return {(arc.related, arc.pin, arc.kind): arc for arc in arcs}


def function_text(table, ones, enable):
    # Project the enable out, as the characteriser does for the pad function
    pins = tuple(pin for pin in table.inputs if pin != enable)
    projected = {tuple(level for pin, level in zip(table.inputs, state) if pin != enable) for state in ones}
    return expression(pins, projected)


# Levels under the probes

@pytest.mark.parametrize("swing, band", [((0.0, 3.3), 0.33), ((0.0, 1.2), 0.12)])
def test_level_band_at_each_rail(swing, band):
    low, high = swing
    print(f"level_of: band of {band} V around {low} V and {high} V")
    assert level_of(low, swing) == 0
    assert level_of(high, swing) == 1
    assert level_of(low + band - STEP, swing) == 0
    assert level_of(low + band + STEP, swing) is None
    assert level_of(low - band + STEP, swing) == 0
    assert level_of(low - band - STEP, swing) is None
    assert level_of(high - band + STEP, swing) == 1
    assert level_of(high - band - STEP, swing) is None
    assert level_of(high + band - STEP, swing) == 1
    assert level_of(high + band + STEP, swing) is None
    assert level_of((low + high) / 2, swing) is None
    assert level_of(float("nan"), swing) is None


@pytest.mark.parametrize("low_probe, high_probe, expected", [
    (0.0, 0.0, 0),
    (BAND - STEP, BAND - STEP, 0),
    (3.3, 3.3, 1),
    (3.3 - BAND + STEP, 3.3 - BAND + STEP, 1),
    (0.0, 3.3, Z),
    (BAND - STEP, 3.3 - BAND + STEP, Z),
])
def test_pad_reading_inside_the_band(low_probe, high_probe, expected):
    print(f"pad_reading: {low_probe:.3f} V low probe, {high_probe:.3f} V high probe reads {expected}")
    assert pad_reading(low_probe, high_probe, SWING, "case") == expected


@pytest.mark.parametrize("low_probe, high_probe", [
    (BAND + STEP, 0.0),
    (0.0, BAND + STEP),
    (3.3 - BAND - STEP, 3.3),
    (3.3, 3.3 - BAND - STEP),
    (BAND + STEP, 3.3),
    (0.0, 3.3 - BAND - STEP),
    (1.65, 1.65),
    (3.3, 0.0),
    (float("nan"), 0.0),
])
def test_pad_reading_past_the_band_fails(low_probe, high_probe):
    print(f"pad_reading: {low_probe:.3f} V low probe, {high_probe:.3f} V high probe must fail")
    with pytest.raises(DiscoveryError, match="case: the pad reads"):
        pad_reading(low_probe, high_probe, SWING, "case")


# Bidirectional pad of sg13g2

@pytest.mark.parametrize("inputs", [("c2p", "c2p_en"), ("c2p_en", "c2p")])
def test_bidirectional_pad(inputs):
    print(f"discover: sg13g2 bidirectional pad, inputs {inputs}")
    table = table_of(inputs, active_high)
    ones, off, arcs = discover(table, "c2p", "c2p_en")

    # Check function and three_state
    position = inputs.index("c2p_en")
    assert {table.state(state)["c2p"] for state in ones} == {1}
    assert all(state[position] == 1 for state in ones) and len(ones) == 1
    assert off == {state for state in table.states() if state[position] == 0}
    assert function_text(table, ones, "c2p_en") == "c2p"
    assert expression(table.inputs, off) == "!c2p_en"

    # Check every arc
    found = plans(arcs)
    assert len(arcs) == 4
    assert found[("c2p", "pad", "combinational")] == ArcPlan(
        "c2p", "pad", "combinational", "positive_unate", (("both", (("c2p_en", 1),)),))
    assert found[("c2p_en", "pad", "three_state_enable")] == ArcPlan(
        "c2p_en", "pad", "three_state_enable", "positive_unate",
        (("fall", (("c2p", 0),)), ("rise", (("c2p", 1),))), "rise")
    assert found[("c2p_en", "pad", "three_state_disable")] == ArcPlan(
        "c2p_en", "pad", "three_state_disable", "negative_unate",
        (("fall", (("c2p", 1),)), ("rise", (("c2p", 0),))), "fall")
    assert found[("pad", "p2c", "combinational")] == ArcPlan(
        "pad", "p2c", "combinational", "positive_unate", (("both", ()),))
    assert all(arc.when is None for arc in arcs)


@pytest.mark.parametrize("inputs", [("c2p", "c2p_en"), ("c2p_en", "c2p")])
@pytest.mark.parametrize("polarity, pad_of, on_level, three_state, enable_sense, disable_sense, on_edge, off_edge", [
    ("active-high", active_high, 1, "!c2p_en", "positive_unate", "negative_unate", "rise", "fall"),
    ("active-low", active_low, 0, "c2p_en", "negative_unate", "positive_unate", "fall", "rise"),
])
def test_enable_polarity_sets_the_three_state_senses(inputs, polarity, pad_of, on_level, three_state, enable_sense,
                                                     disable_sense, on_edge, off_edge):
    print(f"discover: {polarity} enable, inputs {inputs}")
    table = table_of(inputs, pad_of)
    ones, off, arcs = discover(table, "c2p", "c2p_en")
    found = plans(arcs)

    assert expression(table.inputs, off) == three_state
    assert function_text(table, ones, "c2p_en") == "c2p"
    assert found[("c2p", "pad", "combinational")].side == (("both", (("c2p_en", on_level),)),)

    # Measure enable rise where the pad comes up to 1, and disable rise where it was 0
    enable = found[("c2p_en", "pad", "three_state_enable")]
    disable = found[("c2p_en", "pad", "three_state_disable")]
    assert (enable.sense, enable.edge) == (enable_sense, on_edge)
    assert (disable.sense, disable.edge) == (disable_sense, off_edge)
    assert dict(enable.side) == {"rise": (("c2p", 1),), "fall": (("c2p", 0),)}
    assert dict(disable.side) == {"rise": (("c2p", 0),), "fall": (("c2p", 1),)}


def test_inverting_pad_is_negative_unate():
    print("discover: pad that drives the inverse of c2p")
    table = table_of(("c2p", "c2p_en"), lambda levels: 1 - levels["c2p"] if levels["c2p_en"] else Z)
    ones, off, arcs = discover(table, "c2p", "c2p_en")
    found = plans(arcs)

    assert ones == {(0, 1)}
    assert function_text(table, ones, "c2p_en") == "!c2p"
    assert found[("c2p", "pad", "combinational")].sense == "negative_unate"

    # Side states swap with the data level, senses stay with the enable
    enable = found[("c2p_en", "pad", "three_state_enable")]
    disable = found[("c2p_en", "pad", "three_state_disable")]
    assert (enable.sense, enable.edge) == ("positive_unate", "rise")
    assert (disable.sense, disable.edge) == ("negative_unate", "fall")
    assert dict(enable.side) == {"rise": (("c2p", 0),), "fall": (("c2p", 1),)}
    assert dict(disable.side) == {"rise": (("c2p", 1),), "fall": (("c2p", 0),)}


def test_pad_without_enable_has_no_three_state_arcs():
    print("discover: output pad without an enable")
    table = table_of(("c2p",), lambda levels: levels["c2p"], receive=None)
    ones, off, arcs = discover(table, "c2p", None)
    assert ones == {(1,)} and off == set()
    assert function_text(table, ones, None) == "c2p"
    assert arcs == [ArcPlan("c2p", "pad", "combinational", "positive_unate", (("both", ()),))]
    assert through_pad(table, "c2p") == []


def test_input_pad_without_inputs_has_only_the_receive_arc():
    print("discover: input-only pad without inputs")
    table = table_of((), lambda levels: Z)
    ones, off, arcs = discover(table, None, None)
    assert ones == set() and off == {()}
    assert arcs == [ArcPlan("pad", "p2c", "combinational", "positive_unate", (("both", ()),))]
    assert receive_function(table) == "pad"


# Receive output

@pytest.mark.parametrize("inverting, function, sense", [(False, "pad", "positive_unate"),
                                                        (True, "!pad", "negative_unate")])
def test_receive_function_and_sense(inverting, function, sense):
    print(f"receive_function: p2c reads {function}")
    table = table_of(("c2p", "c2p_en"), active_high, inverting=inverting)
    assert receive_function(table) == function
    assert plans(discover(table, "c2p", "c2p_en")[2])[("pad", "p2c", "combinational")].sense == sense


def test_receive_function_of_a_mixed_table_fails():
    print("receive_function: p2c follows the pad in one state and its inverse in another")
    table = table_of(("c2p", "c2p_en"), active_high)
    table.received[((1, 1), 0)], table.received[((1, 1), 1)] = 1, 0
    with pytest.raises(DiscoveryError, match="not as one function"):
        receive_function(table)


def test_through_pad_reports_the_driven_side_states():
    print("through_pad: p2c follows c2p through the driven pad")
    assert through_pad(table_of(("c2p", "c2p_en"), active_high), "c2p") == [{"c2p_en": 1}]
    assert through_pad(table_of(("c2p_en", "c2p"), active_low), "c2p") == [{"c2p_en": 0}]
    assert through_pad(table_of(("c2p", "c2p_en"), active_high, inverting=True), "c2p") == [{"c2p_en": 1}]


def test_through_pad_lists_each_side_state_once():
    print("through_pad: a third pin that leaves the pad alone")
    table = table_of(("c2p", "c2p_en", "ds"), active_high)
    assert through_pad(table, "c2p") == [{"c2p_en": 1, "ds": 0}, {"c2p_en": 1, "ds": 1}]


def test_through_pad_needs_the_receive_output_to_follow_under_both_probes():
    print("through_pad: p2c held at the probe rail while the pad is driven")
    table = table_of(("c2p", "c2p_en"), active_high)
    for state in table.states():
        for rail in (0, 1):
            table.probed[(state, rail)] = rail
    assert through_pad(table, "c2p") == []

    # Follow under one probe only
    table.probed[((1, 1), 0)] = 1
    assert through_pad(table, "c2p") == []


def test_through_pad_with_a_probed_level_that_is_not_a_level_fails():
    print("through_pad: p2c mid-rail under both probes must fail")
    table = table_of(("c2p", "c2p_en"), active_high)
    table.probed[((0, 1), 0)] = table.probed[((0, 1), 1)] = None
    table.probed[((1, 1), 0)] = table.probed[((1, 1), 1)] = None
    with pytest.raises(DiscoveryError):
        through_pad(table, "c2p")


# Tables that discovery refuses

def bidirectional():
    return table_of(("c2p", "c2p_en"), active_high)


def test_missing_state_fails():
    print("discover: no pad reading for c2p=1 c2p_en=1")
    table = bidirectional()
    del table.driven[(1, 1)]
    with pytest.raises(DiscoveryError, match="no pad reading"):
        discover(table, "c2p", "c2p_en")


@pytest.mark.parametrize("reading", ["X", 0.5, None])
def test_reading_other_than_a_level_or_z_fails(reading):
    print(f"discover: pad reading {reading!r}")
    table = bidirectional()
    table.driven[(1, 1)] = reading
    with pytest.raises(DiscoveryError, match="is not 0, 1 or Z"):
        discover(table, "c2p", "c2p_en")


def test_forced_receive_level_that_is_not_a_level_fails():
    print("discover: p2c reads no level with the pad forced")
    table = bidirectional()
    table.received[((0, 0), 1)] = None
    with pytest.raises(DiscoveryError, match="forced to 1"):
        discover(table, "c2p", "c2p_en")


@pytest.mark.parametrize("pin, position", [("c2p", 0), ("c2p_en", 1)])
def test_receive_output_that_changes_with_an_input_fails(pin, position):
    print(f"discover: forced p2c inverts with {pin}")
    table = bidirectional()
    for state in table.states():
        if state[position]:
            for rail in (0, 1):
                table.received[(state, rail)] = 1 - rail
    with pytest.raises(DiscoveryError, match=f"changes with {pin}"):
        discover(table, "c2p", "c2p_en")


def test_receive_output_that_does_not_follow_the_pad_fails():
    print("discover: p2c stuck at 0 with the pad forced")
    table = bidirectional()
    for key in table.received:
        table.received[key] = 0
    with pytest.raises(DiscoveryError, match="does not follow the forced pad"):
        discover(table, "c2p", "c2p_en")


def test_pad_that_is_z_in_every_state_with_a_data_pin_fails():
    print("discover: pad Z in every state although c2p is its data pin")
    table = table_of(("c2p", "c2p_en"), lambda levels: Z)
    with pytest.raises(DiscoveryError):
        discover(table, "c2p", "c2p_en")


def test_pad_that_is_z_in_every_state_is_named_as_such():
    print("discover: the error for a pad Z in every state names that cause")
    table = table_of(("c2p", "c2p_en"), lambda levels: Z)
    with pytest.raises(DiscoveryError, match="reads Z in every state"):
        discover(table, "c2p", "c2p_en")


def test_pad_that_turns_off_with_another_pin_fails():
    print("discover: pad Z with c2p_en=0 or hold=1")
    table = table_of(("c2p", "c2p_en", "hold"),
                     lambda levels: Z if levels["hold"] or not levels["c2p_en"] else levels["c2p"])
    with pytest.raises(DiscoveryError, match="c2p_en, hold, not with the enable c2p_en alone"):
        discover(table, "c2p", "c2p_en")


def test_enable_and_data_swapped_fails():
    print("discover: c2p named as the enable")
    with pytest.raises(DiscoveryError, match="not with the enable c2p alone"):
        discover(bidirectional(), "c2p_en", "c2p")


def test_enable_of_a_pad_that_never_reads_z_fails():
    print("discover: enable named on a pad that is always driven")
    table = table_of(("c2p", "c2p_en"), lambda levels: levels["c2p"])
    with pytest.raises(DiscoveryError, match="never reads Z"):
        discover(table, "c2p", "c2p_en")


def test_three_state_pad_without_an_enable_fails():
    print("discover: pad turns off but no enable is named")
    with pytest.raises(DiscoveryError, match="not with the enable None alone"):
        discover(bidirectional(), "c2p", None)


def test_driven_pad_without_a_data_pin_fails():
    print("discover: input-only pad that drives 0")
    table = table_of((), lambda levels: 0)
    with pytest.raises(DiscoveryError, match="no data pin"):
        discover(table, None, None)


def test_data_arc_side_state_is_one_where_the_data_pin_moves_the_pad():
    print("discover: pad = c2p & gate, side state of the data arc")
    table = table_of(("c2p", "gate"), lambda levels: levels["c2p"] & levels["gate"], receive=None)
    arc = plans(discover(table, "c2p", None)[2])[("c2p", "pad", "combinational")]
    assert arc.sense == "positive_unate"
    assert arc.side == (("both", (("gate", 1),)),)
