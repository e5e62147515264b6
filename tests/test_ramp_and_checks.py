# Input ramp, level reading and bench checks

from types import SimpleNamespace

import pytest

from padmodels import benches, characterise, spice
from padmodels.characterise import LEVEL, SETTLED, Characteriser, level_of
from padmodels.errors import SimulationError

DECK = spice.Deck("bench", "* bench\n")
SWING = (0.0, 3.3)


def thresholds(lower_rise, upper_rise, lower_fall, upper_fall, derate):
    return benches.Thresholds(0.5, 0.5, 0.5, 0.5, lower_rise, upper_rise, lower_fall, upper_fall, derate)


# Input ramp

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_with_10_90_and_derate_1(edge):
    assert thresholds(0.1, 0.9, 0.1, 0.9, 1.0).ramp(0.64e-9, edge) == pytest.approx(1.25 * 0.64e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_with_20_80_and_derate_half(edge):
    assert thresholds(0.2, 0.8, 0.2, 0.8, 0.5).ramp(0.64e-9, edge) == pytest.approx(0.64e-9 * 0.5 / 0.6)


@pytest.mark.parametrize("derate", [1.0, 0.5, 0.6])
def test_ramp_lower_to_upper_time_is_index_times_derate(derate):
    ramps = thresholds(0.1, 0.9, 0.3, 0.7, derate)
    for edge, (lower, upper) in (("rise", (0.1, 0.9)), ("fall", (0.3, 0.7))):
        ramp = ramps.ramp(2.5e-9, edge)
        print(f"  derate {derate} {edge}: full ramp {ramp:.6g} s")
        assert ramp * (upper - lower) == pytest.approx(2.5e-9 * derate)


def test_thresholds_from_header_take_percent_as_shares():
    keys = {"input_threshold_pct_rise": 40, "input_threshold_pct_fall": 60, "output_threshold_pct_rise": 45,
            "output_threshold_pct_fall": 55, "slew_lower_threshold_pct_rise": 10,
            "slew_upper_threshold_pct_rise": 90, "slew_lower_threshold_pct_fall": 20,
            "slew_upper_threshold_pct_fall": 80}
    found = benches.Thresholds.from_header(SimpleNamespace(thresholds=keys, slew_derate=0.5))
    assert found == benches.Thresholds(0.4, 0.6, 0.45, 0.55, 0.1, 0.9, 0.2, 0.8, 0.5)


@pytest.mark.parametrize("transition, start", [(0.01e-9, 50e-12), (1e-9, 1.25e-9)])
def test_ramp_start_is_the_larger_of_ramp_and_50_ps(transition, start):
    point = benches.arc_point("point", ("in", "out"), (0, 1), (0, 1), thresholds(0.1, 0.9, 0.1, 0.9, 1.0),
                              transition, 1e-12, benches.Edges("rise", "fall"), 10e-9)
    assert point.extra["start"] == pytest.approx(start)


# Level reading

@pytest.mark.parametrize("share, level", [(0.999, 0), (1.001, None)])
def test_level_near_the_low_rail(share, level):
    assert level_of(SWING[0] + share * LEVEL * 3.3, SWING) == level


@pytest.mark.parametrize("share, level", [(0.999, 1), (1.001, None)])
def test_level_near_the_high_rail(share, level):
    assert level_of(SWING[1] - share * LEVEL * 3.3, SWING) == level


@pytest.mark.parametrize("volts", [0.5 * 3.3, 0.2 * 3.3, 0.8 * 3.3])
def test_level_in_the_middle_is_none(volts):
    assert level_of(volts, SWING) is None


def test_level_on_a_raised_swing():
    swing = (1.0, 2.0)
    assert level_of(1.0 + 0.999 * LEVEL, swing) == 0
    assert level_of(2.0 - 0.999 * LEVEL, swing) == 1
    assert level_of(1.0 + 1.001 * LEVEL, swing) is None
    assert level_of(0.0, swing) is None


# Settled levels

POINT = spice.Point("slew=0.33 load=4.0", "", (), 30e-9)
EDGES = {"positive": benches.Edges("rise", "fall"), "negative": benches.Edges("fall", "rise")}
RAILS = {"positive": ("low", "high", "low"), "negative": ("high", "low", "high")}
LEVELS = ("level_start", "level_middle", "level_end")


def held(sense, moved=None, share=0.0):
    """Levels at the rails of a sense, with one of them moved by a share of the swing towards the other rail."""
    volts = {}
    for name, rail in zip(LEVELS, RAILS[sense]):
        offset = share * 3.3 if name == moved else 0.0
        volts[name] = SWING[0] + offset if rail == "low" else SWING[1] - offset
    return volts


@pytest.mark.parametrize("sense", EDGES)
@pytest.mark.parametrize("name", LEVELS)
def test_settled_just_inside_passes(sense, name):
    Characteriser.check_settled(DECK, POINT, held(sense, name, 0.99 * SETTLED), SWING, EDGES[sense])


@pytest.mark.parametrize("sense", EDGES)
@pytest.mark.parametrize("name", LEVELS)
def test_settled_just_past_fails(sense, name):
    with pytest.raises(SimulationError) as failed:
        Characteriser.check_settled(DECK, POINT, held(sense, name, 1.01 * SETTLED), SWING, EDGES[sense])
    print(f"  {failed.value}")
    assert name in str(failed.value)
    assert f"{DECK.name}, point {POINT.name}" in str(failed.value)


@pytest.mark.parametrize("sense", EDGES)
def test_settled_at_the_wrong_rails_fails(sense):
    other = "negative" if sense == "positive" else "positive"
    with pytest.raises(SimulationError):
        Characteriser.check_settled(DECK, POINT, held(other), SWING, EDGES[sense])


# Capacitance from charge

CORE = (0.0, 1.2)
CHARGE = 1.2e-12
START, BEFORE_DOWN, STOP = 1e-9, 21e-9, 31e-9
RISE_WINDOW, FALL_WINDOW = BEFORE_DOWN - 0.98 * START, STOP - BEFORE_DOWN
CHARGE_POINT = spice.Point("slew=0.02 load=1.0", "", (), STOP, extra={"start": START, "before_down": BEFORE_DOWN})


def charges(up=-CHARGE, down=CHARGE, standing=0.0):
    return {"charge_up": up, "charge_down": down, "standing_low": standing}


def test_charge_over_swing():
    found = Characteriser.charge_capacitance(DECK, CHARGE_POINT, charges(-1.2e-12, 0.6e-12), CORE, 1e-12)
    assert found == pytest.approx({"rise_capacitance": 1.0, "fall_capacitance": 0.5, "capacitance": 0.75})


@pytest.mark.parametrize("sign", [1, -1])
def test_dc_current_just_under_one_percent_passes(sign):
    # Size the current on the longer window, where its DC charge is the larger
    current = sign * 0.99 * 0.01 * CHARGE / max(RISE_WINDOW, FALL_WINDOW)
    Characteriser.charge_capacitance(DECK, CHARGE_POINT, charges(standing=current), CORE, 1e-12)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name, window", [("rise_capacitance", RISE_WINDOW), ("fall_capacitance", FALL_WINDOW)])
def test_dc_current_just_past_one_percent_fails(sign, name, window):
    current = sign * 1.01 * 0.01 * CHARGE / window
    # Give the other window a charge large enough to pass, so that only this one fails
    big = 1e3 * CHARGE
    measured = charges(-CHARGE, big, current) if name == "rise_capacitance" else charges(-big, CHARGE, current)
    with pytest.raises(SimulationError) as failed:
        Characteriser.charge_capacitance(DECK, CHARGE_POINT, measured, CORE, 1e-12)
    print(f"  {failed.value}")
    assert name in str(failed.value)


@pytest.mark.parametrize("measured, name", [(charges(up=CHARGE), "rise_capacitance"),
                                            (charges(down=-CHARGE), "fall_capacitance"),
                                            (charges(up=0.0), "rise_capacitance")])
def test_negative_or_zero_charge_fails(measured, name):
    with pytest.raises(SimulationError) as failed:
        Characteriser.charge_capacitance(DECK, CHARGE_POINT, measured, CORE, 1e-12)
    print(f"  {failed.value}")
    assert f"{name} charge" in str(failed.value)


# Sense and settle window

@pytest.mark.parametrize("read, sense", [([0, 1, 0], "positive_unate"), ([1, 0, 1], "negative_unate")])
def test_sense_from_levels(read, sense):
    found, edges = characterise.sense_of(read, "deck")
    print(f"  {read}: {found} {edges}")
    assert found == sense
    assert (edges.up, edges.down) == (("rise", "fall") if sense == "positive_unate" else ("fall", "rise"))


@pytest.mark.parametrize("read", [[0, 0, 0], [0, 1, 1], [None, 1, 0], [0, None, 0], [1, 0, None]])
def test_no_arc_in_levels_fails(read):
    with pytest.raises(SimulationError, match="no combinational arc"):
        characterise.sense_of(read, "deck")


@pytest.mark.parametrize("up, down", [(4e-9, 6e-9), (6e-9, 4e-9)])
def test_settle_window_takes_the_slower_edge(up, down):
    point = spice.Point("p", "", (), 1e-6, extra={"start": 1e-9, "before_down": 100e-9})
    found = {"settle_up": 1e-9 + up, "settle_down": 100e-9 + down}
    window = characterise.settle_window(found, point)
    print(f"  up {up:.3g} s, down {down:.3g} s: window {window:.4g} s")
    assert window == pytest.approx(1.5 * 6e-9)


def test_settle_window_before_the_edge_fails():
    point = spice.Point("p", "", (), 1e-6, extra={"start": 1e-9, "before_down": 100e-9})
    with pytest.raises(SimulationError, match="not positive"):
        characterise.settle_window({"settle_up": 0.5e-9, "settle_down": 99e-9}, point)


# Enable level from DC points

def pad_volts(driven_at, swing=(0.0, 3.3)):
    """Pad voltages of a three-state pad driven at one enable level and floating at the other."""
    volts = {}
    for enable in (0, 1):
        for data in (0, 1):
            for probe in (0, 1):
                volts[(enable, data, probe)] = swing[data] if enable == driven_at else swing[probe]
    return volts


@pytest.mark.parametrize("driven_at", [0, 1])
def test_enable_level_found_at_either_polarity(driven_at):
    found = characterise.following_level(pad_volts(driven_at), (0.0, 3.3), "deck")
    print(f"  driven at enable={driven_at}: found {found}")
    assert found == driven_at


def test_enable_level_none_or_both_fails():
    floating = {key: (0.0, 3.3)[key[2]] for key in pad_volts(0)}
    with pytest.raises(SimulationError, match=r"levels \[\]"):
        characterise.following_level(floating, (0.0, 3.3), "deck")
    driven = {key: (0.0, 3.3)[key[1]] for key in pad_volts(0)}
    with pytest.raises(SimulationError, match=r"levels \[0, 1\]"):
        characterise.following_level(driven, (0.0, 3.3), "deck")


def test_enable_level_missing_point_fails():
    volts = pad_volts(1)
    del volts[(1, 0, 1)]
    with pytest.raises(KeyError):
        characterise.following_level(volts, (0.0, 3.3), "deck")


# Enable and disable point checks

class Named:
    name = "point"


def enabled(hold_current, start=0.0, end=3.3):
    return {"hold_current": hold_current, "level_start": start, "level_end": end}


@pytest.mark.parametrize("sign", [1, -1])
def test_enable_hold_current_limit(sign):
    from padmodels.characterise import HOLD_LEAKAGE, check_enabled
    print(f"  switch current {sign * 0.999 * HOLD_LEAKAGE:.4g} A passes, {sign * 1.001 * HOLD_LEAKAGE:.4g} A fails")
    check_enabled(Named, Named, enabled(sign * 0.999 * HOLD_LEAKAGE), (0.0, 3.3), "rise")
    with pytest.raises(SimulationError, match="driver was not off"):
        check_enabled(Named, Named, enabled(sign * 1.001 * HOLD_LEAKAGE), (0.0, 3.3), "rise")


def test_enable_levels_in_both_directions():
    from padmodels.characterise import check_enabled
    check_enabled(Named, Named, enabled(0.0, start=3.3, end=0.0), (0.0, 3.3), "fall")
    with pytest.raises(SimulationError, match="level_start"):
        check_enabled(Named, Named, enabled(0.0, start=3.3, end=0.0), (0.0, 3.3), "rise")


def disabled(before, end=0.0, most=None, least=None):
    most = max(before, end) if most is None else most
    least = min(before, end) if least is None else least
    return {"current_before": before, "current_end": end, "current_most": most, "current_least": least}


@pytest.mark.parametrize("before", [4e-3, -4e-3])
def test_disable_end_current_limit(before):
    from padmodels.characterise import check_disabled
    print(f"  end current against {before:.4g} A before the edge")
    check_disabled(Named, Named, disabled(before, end=0.099 * before))
    with pytest.raises(SimulationError, match="at the end"):
        check_disabled(Named, Named, disabled(before, end=0.101 * before))


@pytest.mark.parametrize("before", [4e-3, -4e-3])
def test_disable_reversal_limit(before):
    from padmodels.characterise import check_disabled
    turned = -0.099 * before
    print(f"  reversal to {turned:.4g} A passes, to {-0.101 * before:.4g} A fails")
    check_disabled(Named, Named, disabled(before, most=max(before, turned), least=min(before, turned)))
    turned = -0.101 * before
    with pytest.raises(SimulationError, match="turns round"):
        check_disabled(Named, Named, disabled(before, most=max(before, turned), least=min(before, turned)))


def test_disable_without_current_before_fails():
    from padmodels.characterise import check_disabled
    with pytest.raises(SimulationError):
        check_disabled(Named, Named, disabled(0.0))


@pytest.mark.parametrize("share, fails", [
    (0.99, False),
    pytest.param(1.01, True, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: charge_capacitance checks the DC current at the low level only; at the "
                            "high level c2p and c2p_en of TriOut4mA still draw 19 to 27 nA after the 20 ns hold, "
                            "which adds 1.1% to 2.0% to the rise charge"))])
def test_dc_current_at_the_high_level_counts(share, fails):
    current = share * 0.01 * CHARGE / max(RISE_WINDOW, FALL_WINDOW)
    measured = dict(charges(), standing_high=-current)
    print(f"  {current:.4g} A at the high level only")
    if fails:
        with pytest.raises(SimulationError, match="DC current"):
            Characteriser.charge_capacitance(DECK, CHARGE_POINT, measured, CORE, 1e-12)
    else:
        Characteriser.charge_capacitance(DECK, CHARGE_POINT, measured, CORE, 1e-12)
