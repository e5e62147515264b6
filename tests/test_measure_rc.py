# Arc bench on an RC load against the closed form

import math
import re
from pathlib import Path

import pytest

from padmodels import benches, spice
from padmodels.characterise import Characteriser

CASES = Path(__file__).parent / "cases"
TRANSITION = 1e-9
LOAD = 2e-12

# Keep the rise and fall thresholds apart, so that a swapped edge misses its hand value by far more than 1%
BUFFER = benches.Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                            lower_rise=0.1, upper_rise=0.9, lower_fall=0.3, upper_fall=0.7, derate=1.0)
INVERTER = benches.Thresholds(input_rise=0.4, input_fall=0.6, output_rise=0.45, output_fall=0.6,
                              lower_rise=0.2, upper_rise=0.8, lower_fall=0.1, upper_fall=0.9, derate=0.5)

BENCHES = {
    "buffer": dict(deck="rc_buffer.sp", thresholds=BUFFER, input_swing=(0.0, 1.0), output_swing=(0.0, 1.0),
                   edges=benches.Edges("rise", "fall")),
    "inverter": dict(deck="rc_inverter.sp", thresholds=INVERTER, input_swing=(0.0, 1.2), output_swing=(0.0, 3.3),
                     edges=benches.Edges("fall", "rise")),
}


def ramp_response(time, ramp, tau):
    """Share of the swing on the capacitor at a time after a straight input ramp of the given length starts."""
    if time <= 0:
        return 0.0
    if time <= ramp:
        return (time - tau * (1 - math.exp(-time / tau))) / ramp
    return 1 - tau / ramp * math.exp(-(time - ramp) / tau) * (1 - math.exp(-ramp / tau))


def crossing(share, ramp, tau):
    """Time after the ramp starts at which the response reaches a share of the swing, by bisection."""
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if ramp_response(middle, ramp, tau) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def hand_values(thresholds, tau, edges, start, before_down):
    """Delays, slews and settle times of the bench, from the closed form of a ramp into RC."""
    rise = TRANSITION * thresholds.derate / (thresholds.upper_rise - thresholds.lower_rise)
    fall = TRANSITION * thresholds.derate / (thresholds.upper_fall - thresholds.lower_fall)

    def output(edge, ramp, input_crossing):
        if edge == "rise":
            delay = crossing(thresholds.output_rise, ramp, tau) - input_crossing
            slew = crossing(thresholds.upper_rise, ramp, tau) - crossing(thresholds.lower_rise, ramp, tau)
        else:
            delay = crossing(1 - thresholds.output_fall, ramp, tau) - input_crossing
            slew = crossing(1 - thresholds.lower_fall, ramp, tau) - crossing(1 - thresholds.upper_fall, ramp, tau)
        return delay, slew, crossing(0.99, ramp, tau)

    delay_up, slew_up, settle_up = output(edges.up, rise, thresholds.input_rise * rise)
    delay_down, slew_down, settle_down = output(edges.down, fall, (1 - thresholds.input_fall) * fall)
    return dict(delay_up=delay_up, delay_down=delay_down, slew_up=slew_up, slew_down=slew_down,
                settle_up=start + settle_up, settle_down=before_down + settle_down)


def run_case(case, runner):
    text = (CASES / case["deck"]).read_text()
    resistance = float(re.search(r"^Rdrive\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M)[1])
    tau = resistance * LOAD
    deck = spice.Deck(Path(case["deck"]).stem, text)
    point = benches.arc_point(f"slew={TRANSITION} load={LOAD}", ("in", "out"), case["input_swing"],
                              case["output_swing"], case["thresholds"], TRANSITION, LOAD, case["edges"], 10 * tau)
    measured = runner.run(deck, [point])[point.name]
    expected = hand_values(case["thresholds"], tau, case["edges"], point.extra["start"], point.extra["before_down"])
    return deck, point, measured, expected


@pytest.mark.parametrize("name", BENCHES)
def test_delay_and_slew_match_hand_values(name, runner):
    case = BENCHES[name]
    deck, point, measured, expected = run_case(case, runner)
    for figure, value in expected.items():
        print(f"  {name} {figure}: measured {measured[figure]:.6g} s, hand {value:.6g} s")

    # Check that the hand values of the two edges are far enough apart to show a swap
    for figure in ("delay", "slew"):
        up, down = expected[f"{figure}_up"], expected[f"{figure}_down"]
        assert abs(up - down) > 0.03 * max(up, down), f"{figure} hand values {up} and {down} cannot show a swap"

    # Compare every figure with its own hand value
    for figure, value in expected.items():
        assert measured[figure] == pytest.approx(value, rel=0.01), figure

    # Check the held levels at the rails
    Characteriser.check_settled(deck, point, measured, case["output_swing"], case["edges"])


def test_charge_gives_the_load_capacitance(runner):
    case = BENCHES["buffer"]
    deck, point, measured, _ = run_case(case, runner)
    found = Characteriser.charge_capacitance(deck, point, measured, case["input_swing"], 1e-12)
    print(f"  rise {found['rise_capacitance']:.6g} pF, fall {found['fall_capacitance']:.6g} pF")
    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert found[name] == pytest.approx(LOAD / 1e-12, rel=0.01), name
