# Small-signal capacitance against the charge over swing

import math
import re
from pathlib import Path

import pytest

from padmodels import benches
from padmodels.characterise import Characteriser
from padmodels.checks import direct, small_signal
from padmodels.checks.small_signal import SmallSignalError, bias_levels, capacitance, integrate, relative_error, worst
from padmodels.spice import Deck

PF = 1e-12
SWING = (0.0, 3.3)
# Reverse-biased junction: C(V) = CJO / sqrt(1 + V / VJ) for a grading coefficient of one half
CJO, VJ, GRADING = 1 * PF, 0.7, 0.5
# Within this share of the closed form, far inside a factor of 2 or of 2 pi
HAND_SHARE = 0.01


# Integration over the bias points

def test_integration_of_a_straight_line_is_exact():
    biases = [float(step) for step in range(9)]
    values = [1.0 + step for step in range(9)]
    print("integrate: C from 1 to 9 over 0 to 8 V, and from 9 to 1, averages 5")
    assert integrate(biases, values) == pytest.approx(5.0, rel=1e-12)
    assert integrate(biases, values[::-1]) == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("values, expected", [
    ([1, 1, 1, 1, 1, 1, 1, 1, 3], (7 + 2) / 8),
    ([3, 1, 1, 1, 1, 1, 1, 1, 1], (7 + 2) / 8),
    ([1, 1, 1, 1, 5, 1, 1, 1, 1], (6 + 6) / 8),
    ([2, 1, 1, 1, 1, 1, 1, 1, 4], (6 + 1.5 + 2.5) / 8),
])
def test_integration_of_unequal_values(values, expected):
    biases = [float(step) for step in range(9)]
    print(f"integrate: {values} over 0 to 8 V gives {expected}")
    assert integrate(biases, values) == pytest.approx(expected, rel=1e-12)


def test_integration_on_uneven_biases_weighs_each_interval():
    biases = [0.0, 0.1, 0.3, 0.6, 1.0, 1.5, 2.1, 2.8, 3.6]
    values = [2.0] * 4 + [1.0] * 5
    expected = (0.6 * 2.0 + 0.4 * 1.5 + 2.6 * 1.0) / 3.6
    print(f"integrate: a step on uneven biases gives {expected:.5g}")
    assert integrate(biases, values) == pytest.approx(expected, rel=1e-12)


def test_eight_biases_are_refused_and_nine_taken():
    print("bias_levels and integrate: 8 points refused, 9 taken")
    with pytest.raises(SmallSignalError, match="8 bias points are too few"):
        bias_levels(SWING, 8)
    with pytest.raises(SmallSignalError, match="8 bias points are too few"):
        integrate([float(step) for step in range(8)], [1.0] * 8)
    levels = bias_levels(SWING, 9)
    assert len(levels) == 9 and levels[0] == 0.0 and levels[-1] == pytest.approx(3.3)
    assert integrate(levels, [1.0] * 9) == pytest.approx(1.0)


def test_default_bias_count_is_at_least_the_fewest():
    assert small_signal.BIASES >= small_signal.FEWEST_BIASES == 9


@pytest.mark.parametrize("biases, values, words", [
    ([0, 1, 2, 3, 4, 5, 6, 7, 8], [1] * 8, "9 bias points against 8"),
    ([0, 1, 2, 3, 5, 4, 6, 7, 8], [1] * 9, "do not rise"),
    ([0, 1, 2, 3, 3, 5, 6, 7, 8], [1] * 9, "do not rise"),
    ([0, 1, 2, 3, 4, 5, 6, 7, math.nan], [1] * 9, "do not rise"),
    ([0, 1, 2, 3, 4, 5, 6, 7, 8], [1, 1, 1, 1, math.nan, 1, 1, 1, 1], "at 4 V is nan"),
    ([0, 1, 2, 3, 4, 5, 6, 7, 8], [1, 1, 1, 1, math.inf, 1, 1, 1, 1], "at 4 V is inf"),
    ([0, 1, 2, 3, 4, 5, 6, 7, 8], [1, 1, 1, 1, None, 1, 1, 1, 1], "at 4 V is None"),
    ([0, 1, 2, 3, 4, 5, 6, 7, 8], [1, 1, 1, 1, "1", 1, 1, 1, 1], "at 4 V is '1'"),
    ([0, 1, 2, 3, 4, 5, 6, 7, 8], [0] * 9, "integrated from 0 to 8 V is 0, not positive"),
    ([0, 1, 2, 3, 4, 5, 6, 7, 8], [1, 1, 1, -9, -9, -9, 1, 1, 1], "is -2.75, not positive"),
])
def test_integration_of_a_garbled_curve_fails(biases, values, words):
    print(f"integrate: {words}")
    with pytest.raises(SmallSignalError, match=words):
        integrate(biases, values)


def test_integration_keeps_a_negative_value_inside_a_positive_total():
    # A hysteretic input reads negative capacitance in its bistable window
    values = [1, 1, 1, 1, -1, 1, 1, 1, 1]
    print(f"integrate: {values} gives 0.75")
    assert integrate([float(step) for step in range(9)], values) == pytest.approx(0.75)


@pytest.mark.parametrize("swing", [(1.0, 1.0), (3.3, 0.0), (0.0, math.nan)])
def test_bias_levels_of_a_swing_that_does_not_rise_fail(swing):
    with pytest.raises(SmallSignalError, match="not a rising span"):
        bias_levels(swing)


# Admittance to capacitance

def test_capacitance_from_the_admittance():
    frequency = 10e6
    print("capacitance: 1 pF at 10 MHz is 62.83 uS")
    assert capacitance(2 * math.pi * frequency * PF, frequency, "here") == pytest.approx(PF, rel=1e-12)


@pytest.mark.parametrize("value", [None, 0.0, 0, math.nan, -math.inf, math.inf, "6.3e-05", True])
def test_missing_or_garbled_admittance_fails_and_is_never_a_zero(value):
    print(f"capacitance: admittance {value!r} fails")
    with pytest.raises(SmallSignalError, match="not a nonzero number"):
        capacitance(value, 10e6, "deck, point bias=1")


def test_negative_admittance_is_a_negative_capacitance():
    assert capacitance(-2 * math.pi * 10e6 * PF, 10e6, "here") == pytest.approx(-PF, rel=1e-12)


class Stand:
    """A runner that answers each AC point from a function of its bias and frequency, a trip point at the given
    shares of the swing, and a step point with the charge of that capacitance plus the flip charge of its edge."""

    def __init__(self, answer, trips=(0.5, 0.5), flips=(0.0, 0.0), garble=None):
        self.answer, self.trips, self.flips, self.garble, self.asked = answer, trips, flips, garble, []

    def farads(self, bias):
        return self.answer(bias, small_signal.FREQUENCY) / (2 * math.pi * small_signal.FREQUENCY)

    def trip(self, point):
        rise, fall = self.trips
        return {"peak_up_at": point.extra["start"] + rise * point.extra["ramp"],
                "peak_down_at": point.extra["before_down"] + (1 - fall) * point.extra["ramp"]}

    def step(self, point):
        first, second = point.extra["first"], point.extra["second"]
        low, high = sorted((first, second))
        count = 2000
        width = (high - low) / count
        moved = sum(self.farads(low + (index + 0.5) * width) for index in range(count)) * width
        moved += self.flips[0] if second > first else self.flips[1]
        charge = -moved if second > first else moved
        values = {"charge": charge, "third_quarter": 0.0, "last_quarter": 0.0, "standing_before": 0.0}
        return self.garble(point, values) if self.garble else values

    def run(self, deck, points):
        self.asked += points
        found = {}
        for point in points:
            if "peak_up_at" in point.measures:
                found[point.name] = self.trip(point)
                continue
            if "charge" in point.measures:
                found[point.name] = self.step(point)
                continue
            value = self.answer(point.extra["bias"], point.extra["frequency"])
            if value is not Ellipsis:
                found[point.name] = {} if value is None else {"admittance_imag": value}
        return found


def admittance(farads):
    return lambda bias, frequency: 2 * math.pi * frequency * farads(bias)


def test_measure_integrates_what_the_runner_gives():
    runner = Stand(admittance(lambda bias: (1 + bias) * PF))
    values, share, found = small_signal.measure(runner, Deck("stand", ""), (0.0, 1.2), 0.0)
    print(f"measure: C = (1 + V) pF over 0 to 1.2 V gives {found / PF:.5g} pF from {len(values)} biases")
    # A straight line settles once every interval has been halved
    assert len(values) == 2 * small_signal.BIASES - 1 and share == pytest.approx(0, abs=1e-12)
    assert found == pytest.approx(1.6 * PF, rel=1e-9)
    assert sorted({point.extra["frequency"] for point in runner.asked}) == [small_signal.FREQUENCY / 10,
                                                                             small_signal.FREQUENCY]


def spike(bias):
    """1 pF with a 40 mV wide triangle of 20 pF more at 0.57 V, between the even grid's points at 0.525 and 0.6 V,
    as the trip point of a hysteretic input gives; the triangle adds 0.4 pF V."""
    return (1 + 20 * max(0.0, 1 - abs(bias - 0.57) / 0.02)) * PF


def test_measure_halves_the_intervals_around_a_narrow_spike():
    values, _, found = small_signal.measure(Stand(admittance(spike)), Deck("stand", ""), (0.0, 1.2), 0.0)
    biases = sorted(values)
    narrowest = min(right - left for left, right in zip(biases, biases[1:]))
    print(f"measure: {len(values)} biases, narrowest interval {narrowest * 1e3:.3g} mV, {found / PF:.5g} pF "
          "against 1.3333 pF")
    assert narrowest >= small_signal.NARROWEST * 1.2 * 0.99
    assert found == pytest.approx((1.2 + 0.4) / 1.2 * PF, rel=2e-3)


def test_an_even_grid_misses_the_spike_that_halving_finds():
    levels = bias_levels((0.0, 1.2))
    even = integrate(levels, [spike(bias) for bias in levels])
    print(f"integrate: the even grid of {len(levels)} points reads {even / PF:.5g} pF")
    assert even == pytest.approx(PF, rel=1e-9)


@pytest.mark.parametrize("broken, words", [
    (Ellipsis, "is None S"),
    (None, "is None S"),
    (math.nan, "is nan S"),
    (0.0, "is 0.0 S"),
    ("garbled", "is 'garbled' S"),
])
def test_measure_with_a_missing_or_garbled_point_fails(broken, words):
    print(f"measure: one point answers {broken!r}")
    healthy = admittance(lambda bias: PF)

    def answer(bias, frequency):
        return broken if bias == pytest.approx(0.6) and frequency == small_signal.FREQUENCY else \
            healthy(bias, frequency)

    with pytest.raises(SmallSignalError, match=words):
        small_signal.measure(Stand(answer), Deck("stand", ""), (0.0, 1.2), 0.0)


@pytest.mark.parametrize("first, second", [(1.0, 1.0099), (1.0, 0.9901), (-1.0, -1.0099)])
def test_flat_just_inside_the_share(first, second):
    assert small_signal.check_flat(first, second, (1e7, 1e6), "here") == pytest.approx(0.0099)


@pytest.mark.parametrize("first, second", [(1.0, 1.0101), (1.0, 0.9899), (-1.0, -1.0101), (1.0, -1.0)])
def test_flat_just_past_the_share_fails(first, second):
    with pytest.raises(SmallSignalError, match="not flat"):
        small_signal.check_flat(first, second, (1e7, 1e6), "here")


def test_measure_where_the_capacitance_is_not_flat_fails():
    print("measure: 2% more capacitance at a tenth of the frequency")
    runner = Stand(lambda bias, frequency: 2 * math.pi * frequency * PF
                   * (1.02 if frequency < small_signal.FREQUENCY else 1))
    with pytest.raises(SmallSignalError, match="not flat"):
        small_signal.measure(runner, Deck("stand", ""), (0.0, 1.2), 0.0)


# Errors and the worst of them

@pytest.mark.parametrize("written, reference, error", [(1.05, 1.0, 0.05), (0.95, 1.0, 0.05), (2.0, 1.0, 1.0),
                                                       (0.5, 1.0, 0.5)])
def test_relative_error_is_of_the_small_signal_value(written, reference, error):
    assert relative_error(written, reference, "here") == pytest.approx(error)


@pytest.mark.parametrize("written, reference", [(1.0, 0.0), (1.0, -1.0), (1.0, math.nan), (math.nan, 1.0),
                                                (None, 1.0)])
def test_relative_error_of_a_missing_value_fails(written, reference):
    with pytest.raises(SmallSignalError, match="not a positive number"):
        relative_error(written, reference, "here")


@pytest.mark.parametrize("errors", [[(0.012, "pad rise_capacitance"), (0.034, "c2p fall_capacitance")],
                                    [(0.034, "c2p fall_capacitance"), (0.012, "pad rise_capacitance")]])
def test_worst_error_in_both_orders(errors):
    print(f"worst: {errors}")
    assert worst(errors) == (0.034, "c2p fall_capacitance")


def test_worst_of_no_error_fails():
    with pytest.raises(SmallSignalError, match="no capacitance"):
        worst([])


@pytest.mark.parametrize("errors", [[(0.012, "pad rise_capacitance"), (0.034, "c2p_en fall_capacitance")],
                                    [(0.034, "c2p_en fall_capacitance"), (0.012, "pad rise_capacitance")]])
def test_main_prints_the_worst_capacitance_for_signoff(kit, monkeypatch, tmp_path, capsys, errors):
    header, library = tmp_path / "header.lib", tmp_path / "written.lib"
    header.write_text("* header\n")
    library.write_text("library (written) {\n}\n")
    for name, value in {"SIGNOFF_CORNER": "typ", "SIGNOFF_HEADER": str(header), "OMP_NUM_THREADS": "1",
                        "SIGNOFF_NETLIST": str(tmp_path / "netlist.spi"), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)

    # Stand in for the runs, each pin giving its error
    given = dict(errors)

    class Runs:
        def __init__(self, *arguments, **keywords):
            self.ratios, self.errors, self.left_out = [], [], []

        def capacitance(self, pin):
            self.errors += [(error, label) for error, label in given.items() if label.startswith(f"{pin} ")]

    monkeypatch.setattr(direct, "DirectRuns", Runs)
    assert direct.main(["--cell", "sg13g2_IOPadInOut30mA", "--lib", str(library), "--capacitance", "pad",
                        "--capacitance", "c2p_en"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "capacitance_error_pct = 3.400\n" in printed
    assert "worst capacitance c2p_en fall_capacitance" in printed


# Hand calculation

CIRCUIT = """* hand calculation of {name}
Vin pin 0 pulse(0 1 0 1p 1p 1n 2n) ac 1
{element}
Cload unloaded 0 1p
Rload unloaded 0 1g
.model reverse d(is=1e-15 cjo={cjo:g} vj={vj:g} m={grading:g})
"""

# Closed forms over the swing: a plain capacitor, and a junction's charge CJO VJ / (1 - M) ((1 + V / VJ)^(1-M) - 1)
HAND = {
    "linear": ("C1 pin 0 1p", PF),
    "junction": ("D1 0 pin reverse",
                 CJO * VJ / (1 - GRADING) * ((1 + SWING[1] / VJ) ** (1 - GRADING) - 1) / (SWING[1] - SWING[0])),
}


@pytest.mark.parametrize("name", HAND)
def test_both_methods_agree_with_the_closed_form(runner, name):
    element, expected = HAND[name]
    deck = Deck(f"hand_{name}", CIRCUIT.format(name=name, element=element, cjo=CJO, vj=VJ, grading=GRADING))

    # Charge over a 1 ns ramp up and down
    point = benches.capacitance_point("ramp=1n", "pin", SWING, 1e-9, 0.0, 20e-9)
    measured = runner.run(deck, [point])[point.name]
    charge = Characteriser.charge_capacitance(deck, point, measured, SWING, 1.0)

    # Small-signal capacitance over the swing
    values, share, small = small_signal.measure(runner, deck, SWING, 0.0)
    print(f"{name}: closed form {expected / PF:.5g} pF, charge rise {charge['rise_capacitance'] / PF:.5g} and fall "
          f"{charge['fall_capacitance'] / PF:.5g} pF, small-signal {small / PF:.5g} pF over {len(values)} biases "
          f"(C from {min(values.values()) / PF:.4g} to {max(values.values()) / PF:.4g} pF, {100 * share:.4f}% "
          "apart at a tenth of the frequency)")
    for found in (charge["rise_capacitance"], charge["fall_capacitance"], small):
        assert found == pytest.approx(expected, rel=HAND_SHARE)


def test_the_junction_is_not_a_plain_capacitor(runner):
    # Guard the hand case: its C(V) must fall by more than half over the swing
    deck = Deck("hand_junction", CIRCUIT.format(name="junction", element=HAND["junction"][0], cjo=CJO, vj=VJ,
                                                grading=GRADING))
    values, _, _ = small_signal.measure(runner, deck, SWING, 0.0)
    low, high = values[min(values)], values[max(values)]
    print(f"junction: {low / PF:.4g} pF at 0 V, {high / PF:.4g} pF at 3.3 V")
    assert low == pytest.approx(CJO, rel=HAND_SHARE)
    assert high == pytest.approx(CJO / math.sqrt(1 + SWING[1] / VJ), rel=HAND_SHARE)
    assert high < 0.5 * low


# Held state and load of the direct runs

SAMPLE = str(Path(__file__).resolve().parent.parent / "models/lib/typ/{}.lib")


def direct_runs(kit, cell, answer, tmp_path):
    corner = kit.corner("typ")
    runner = Stand(answer)
    characteriser = Characteriser(kit, runner, tmp_path, kit.data["kit"].get("options", ""),
                                  netlist=tmp_path / "netlist.spi", header="* header")
    lines = []
    runs = direct.DirectRuns(kit, corner, kit.pad(cell), SAMPLE.format(cell), characteriser, progress=lines.append)
    return runs, runner, lines


@pytest.mark.parametrize("pin, ties, load", [
    ("pad", {"c2p_en": "0"}, "0"),
    ("c2p", {"c2p_en": "1.2"}, "1e-12"),
    ("c2p_en", {"c2p": "0"}, "1e-12"),
])
def test_direct_runs_hold_each_pin_as_the_characterisation_does(kit, tmp_path, monkeypatch, pin, ties, load):
    # Keep the deck that the runs build
    built = []
    original = direct.benches.deck

    def deck(*arguments, **keywords):
        built.append(original(*arguments, **keywords))
        return built[-1]

    monkeypatch.setattr(direct.benches, "deck", deck)
    runs, runner, lines = direct_runs(kit, "sg13g2_IOPadTriOut4mA", admittance(lambda bias: 0.05 * PF), tmp_path)
    runs.capacitance(pin)
    print("\n".join(lines))
    swing = kit.pad("sg13g2_IOPadTriOut4mA").swing(pin, kit.corner("typ"))

    # Driver off for the pad, on for c2p, and the pad loaded by the grid's first load for the core pins
    for port, volts in ties.items():
        assert f"Vtie_{port} {port} 0 {volts}" in built[0].circuit
    assert f"Vin {pin} 0 pulse" in built[0].circuit
    assert {point.lines.split("\n")[1] for point in runner.asked} == {f"alter cload = {load}"}
    biases = sorted({point.extra["bias"] for point in runner.asked if "bias" in point.extra})
    assert len(biases) >= small_signal.FEWEST_BIASES and biases[0] == swing[0] and biases[-1] == pytest.approx(swing[1])
    written = runs.pins.capacitance[pin]
    found = {label: error for error, label in runs.errors}
    assert found == {f"{pin} {name}": pytest.approx(abs(written[name] - 0.05) / 0.05)
                     for name in ("rise_capacitance", "fall_capacitance")}

    # Both parts of the second method are printed
    assert any(f"{pin} trips at" in line and "step window" in line for line in lines)
    for name in ("rise_capacitance", "fall_capacitance"):
        assert any(line.startswith(f"direct: {pin} {name}: table") and "small-signal" in line and "+ flip" in line
                   for line in lines)


def test_direct_runs_of_an_output_only_pad_refuse_its_pad_pin(kit, tmp_path):
    # sg13g2_IOPadOut4mA cannot turn its driver off, so its library gives the pad no capacitance to compare
    runs, runner, _ = direct_runs(kit, "sg13g2_IOPadOut4mA", admittance(lambda bias: PF), tmp_path)
    with pytest.raises(direct.DirectError, match="gives pad no rise_capacitance"):
        runs.capacitance("pad")
    assert runner.asked == []


# Trips of a slow ramp

BUMPS = """* trip test with two bumps of capacitance
Vin pin 0 pulse(0 1 0 1p 1p 1n 2n) ac 1
C0 pin 0 1p
B1 pin 0 i = ddt({first}e-14 * tanh((v(pin) - 0.3) / 0.02) + {second}e-14 * tanh((v(pin) - 0.8) / 0.02))
Cload unloaded 0 1p
Rload unloaded 0 1g
"""


@pytest.mark.parametrize("first, second, expected", [(2, 1, 0.3), (1, 2, 0.8)])
def test_trips_of_a_ramp_take_the_larger_peak(runner, first, second, expected):
    # Bumps of 1 and 0.5 pF peak at 0.3 and 0.8 V, swapped in the second case
    deck = Deck(f"bumps_{first}_{second}", BUMPS.format(first=first, second=second))
    point = small_signal.trip_point("trip", (0.0, 1.2), 0.0)
    found = small_signal.trips(point, runner.run(deck, [point])[point.name], "bumps")
    print(f"trips: bumps {first}:{second} trip at {found['rise']:.4f} V rising and {found['fall']:.4f} V falling")
    assert found["rise"] == pytest.approx(expected, abs=2e-3)
    assert found["fall"] == pytest.approx(expected, abs=2e-3)


def trip_of(swing=(0.0, 1.2)):
    return small_signal.trip_point("trip", swing, 0.0)


def test_trips_turn_times_into_levels():
    point = trip_of()
    start, ramp, down = point.extra["start"], point.extra["ramp"], point.extra["before_down"]
    found = small_signal.trips(point, {"peak_up_at": start + ramp / 4, "peak_down_at": down + ramp / 2}, "here")
    print(f"trips: a quarter into the rise and half into the fall give {found}")
    assert found == {"rise": pytest.approx(0.3), "fall": pytest.approx(0.6)}


def test_a_flip_during_the_hold_is_placed_at_the_rail():
    point = trip_of()
    down = point.extra["before_down"]
    found = small_signal.trips(point, {"peak_up_at": down - 1e-9, "peak_down_at": point.stop}, "here")
    assert found == {"rise": pytest.approx(1.2), "fall": pytest.approx(0.0)}


@pytest.mark.parametrize("measured, words", [
    ({"peak_down_at": 4e-7}, "rise ramp is at None"),
    ({"peak_up_at": math.nan, "peak_down_at": 4e-7}, "rise ramp is at nan"),
    ({"peak_up_at": "5e-08", "peak_down_at": 4e-7}, "rise ramp is at '5e-08'"),
    ({"peak_up_at": 0.0, "peak_down_at": 4e-7}, "rise ramp is at 0.0"),
    ({"peak_up_at": 5e-8, "peak_down_at": 1e-6}, "fall ramp is at 1e-06"),
    ({"peak_up_at": 5e-8, "peak_down_at": 2e-7}, "fall ramp is at 2e-07"),
])
def test_trips_of_a_missing_or_garbled_time_fail(measured, words):
    print(f"trips: {measured} fails")
    with pytest.raises(SmallSignalError, match=re.escape(words)):
        small_signal.trips(trip_of(), measured, "here")


# Step window

@pytest.mark.parametrize("trips", [{"rise": 0.9757, "fall": 0.5636}, {"rise": 0.5636, "fall": 0.9757}])
def test_window_spans_unequal_trips_in_both_orders(trips):
    found = small_signal.window(trips, (0.0, 1.2))
    print(f"window: trips {trips} give {found}")
    assert found == (pytest.approx(0.5536), pytest.approx(0.9857))


def test_window_stays_inside_the_swing():
    assert small_signal.window({"rise": 1.195, "fall": 0.004}, (0.0, 1.2)) == (0.0, 1.2)


@pytest.mark.parametrize("margin", [1e-6, 0.06])
def test_margin_just_inside_its_limits(margin):
    print(f"window: margin {margin} V of a 1.2 V swing is taken")
    assert small_signal.window({"rise": 0.6, "fall": 0.6}, (0.0, 1.2), margin) == (pytest.approx(0.6 - margin),
                                                                                   pytest.approx(0.6 + margin))


@pytest.mark.parametrize("margin", [0.0, -0.01, 0.06 * 1.001, math.nan, None])
def test_margin_just_past_its_limits_fails(margin):
    print(f"window: margin {margin!r} V of a 1.2 V swing fails")
    with pytest.raises(SmallSignalError, match="margin"):
        small_signal.window({"rise": 0.6, "fall": 0.6}, (0.0, 1.2), margin)


@pytest.mark.parametrize("trips", [{"rise": 1.21, "fall": 0.6}, {"rise": 0.6, "fall": -0.01},
                                   {"rise": math.nan, "fall": 0.6}])
def test_window_of_a_trip_outside_the_swing_fails(trips):
    with pytest.raises(SmallSignalError, match="outside the swing"):
        small_signal.window(trips, (0.0, 1.2))


# Charge of a step

QUIET = {"third_quarter": 0.0, "last_quarter": 0.0, "standing_before": 0.0}


def test_step_charge_is_positive_in_both_directions():
    up, down = small_signal.step_point("up", 0.5, 0.7, 0.0), small_signal.step_point("down", 0.7, 0.5, 0.0)
    print("step_charge: 0.2 pC rising and falling")
    assert small_signal.step_charge(up, {**QUIET, "charge": -2e-13}, "here") == pytest.approx(2e-13)
    assert small_signal.step_charge(down, {**QUIET, "charge": 2e-13}, "here") == pytest.approx(2e-13)


@pytest.mark.parametrize("before, after", [(0.0, -1e-9), (-1e-9, 0.0), (-3e-10, -1e-9)])
def test_step_charge_leaves_out_the_dc_current(before, after):
    # 0.2 pC into the pin, with a DC current into it before the step and after, as i(vin) reads them
    point = small_signal.step_point("up", 0.5, 0.7, 0.0)
    start, first, quarter = point.extra["start"], point.extra["before"], point.extra["quarter"]
    measured = {"charge": -2e-13 + before * (start - first) + after * (point.stop - start),
                "third_quarter": after * quarter, "last_quarter": after * quarter, "standing_before": before}
    print(f"step_charge: {before:g} A before and {after:g} A after the step are left out")
    assert small_signal.step_charge(point, measured, "here") == pytest.approx(2e-13, rel=1e-9)


@pytest.mark.parametrize("third", [0.999e-16, -0.999e-16])
def test_step_settled_just_inside_the_share(third):
    point = small_signal.step_point("down", 0.7, 0.5, 0.0)
    assert small_signal.step_charge(point, {**QUIET, "charge": 1e-13, "third_quarter": third}, "here") == 1e-13


@pytest.mark.parametrize("third", [1.001e-16, -1.001e-16])
def test_step_still_moving_just_past_the_share_fails(third):
    point = small_signal.step_point("down", 0.7, 0.5, 0.0)
    print(f"step_charge: {third:g} C over the third quarter of the hold against none over the last fails")
    with pytest.raises(SmallSignalError, match="has not settled"):
        small_signal.step_charge(point, {**QUIET, "charge": 1e-13, "third_quarter": third}, "here")


@pytest.mark.parametrize("change, words", [
    ({"charge": None}, "charge is None"),
    ({"third_quarter": None}, "third_quarter is None"),
    ({"last_quarter": None}, "last_quarter is None"),
    ({"standing_before": None}, "standing_before is None"),
    ({"charge": math.nan}, "charge is nan"),
    ({"charge": "1e-13"}, "charge is '1e-13'"),
    ({"last_quarter": math.inf}, "last_quarter is inf"),
    ({"charge": 0.0}, "not a positive charge"),
    ({"charge": -1e-13}, "not a positive charge"),
])
def test_step_of_a_missing_or_garbled_charge_fails(change, words):
    point = small_signal.step_point("down", 0.7, 0.5, 0.0)
    measured = {key: value for key, value in {**QUIET, "charge": 1e-13, **change}.items() if value is not None}
    print(f"step_charge: {measured} fails")
    with pytest.raises(SmallSignalError, match=re.escape(words)):
        small_signal.step_charge(point, measured, "here")


def test_span_charge_takes_the_trapezoids_between_its_ends():
    values = {0.0: 1.0, 0.5: 3.0, 0.6: 1.0, 1.0: 1.0}
    assert small_signal.span_charge(values, 0.5, 1.0) == pytest.approx(0.1 * 2 + 0.4 * 1)
    with pytest.raises(SmallSignalError, match="not among the bias points"):
        small_signal.span_charge(values, 0.4, 1.0)


@pytest.mark.parametrize("rise, fall", [(1.0, 0.99001), (0.99001, 1.0)])
def test_closure_just_inside_the_share(rise, fall):
    assert small_signal.check_closure(rise, fall, "here") == pytest.approx(0.00999)


@pytest.mark.parametrize("rise, fall", [(1.0, 0.98999), (0.98999, 1.0)])
def test_closure_just_past_the_share_fails(rise, fall):
    print(f"check_closure: {rise} against {fall} fails")
    with pytest.raises(SmallSignalError, match="does not span the pin's hysteresis"):
        small_signal.check_closure(rise, fall, "here")


def test_measure_takes_fixed_levels_among_its_biases():
    values, _, found = small_signal.measure(Stand(admittance(lambda bias: PF)), Deck("stand", ""), (0.0, 1.2), 0.0,
                                            fixed=(0.5536, 0.9857))
    assert 0.5536 in values and 0.9857 in values and found == pytest.approx(PF)


@pytest.mark.parametrize("level", [-0.01, 1.21, math.nan])
def test_measure_refuses_a_fixed_level_outside_the_swing(level):
    with pytest.raises(SmallSignalError, match="outside the swing"):
        small_signal.measure(Stand(admittance(lambda bias: PF)), Deck("stand", ""), (0.0, 1.2), 0.0, fixed=(level,))


# Second method on a stand

def test_second_method_adds_the_flip_charge_of_each_edge():
    # 1 pF with 0.2 pC at the flip of each edge, trips at 0.55 and 0.35 of the swing
    runner = Stand(admittance(lambda bias: PF), trips=(0.55, 0.35), flips=(0.2 * PF, 0.2 * PF))
    found = small_signal.measure_edges(runner, Deck("stand", ""), (0.0, 1.2), 0.0)
    print(f"measure_edges: window {found.window}, flips {found.flips}, capacitance {found.capacitance}")
    assert found.window == (pytest.approx(0.41), pytest.approx(0.67))
    assert found.small_signal == pytest.approx(PF)
    for edge in ("rise", "fall"):
        assert found.flips[edge] == pytest.approx(0.2 * PF, rel=1e-6)
        assert found.capacitance[edge] == pytest.approx((1.2 + 0.2) / 1.2 * PF, rel=1e-6)


def test_second_method_of_a_flip_on_one_edge_only_fails():
    runner = Stand(admittance(lambda bias: PF), trips=(0.55, 0.35), flips=(0.2 * PF, 0.0))
    with pytest.raises(SmallSignalError, match="does not span the pin's hysteresis"):
        small_signal.measure_edges(runner, Deck("stand", ""), (0.0, 1.2), 0.0)


def test_second_method_with_a_negative_capacitance_outside_the_window_fails():
    runner = Stand(admittance(lambda bias: -PF if abs(bias - 0.15) < 0.01 else PF), trips=(0.55, 0.35))
    with pytest.raises(SmallSignalError, match="outside the step window"):
        small_signal.measure_edges(runner, Deck("stand", ""), (0.0, 1.2), 0.0)


def test_second_method_keeps_a_negative_capacitance_inside_the_window():
    runner = Stand(admittance(lambda bias: -PF if abs(bias - 0.525) < 0.01 else PF), trips=(0.55, 0.35))
    found = small_signal.measure_edges(runner, Deck("stand", ""), (0.0, 1.2), 0.0)
    assert min(found.values.values()) < 0 and found.capacitance["rise"] > 0


@pytest.mark.parametrize("garble, words", [
    (lambda point, values: {}, "charge is None"),
    (lambda point, values: {**values, "charge": math.nan}, "charge is nan"),
    (lambda point, values: {**values, "third_quarter": 0.01 * values["charge"]}, "has not settled"),
])
def test_second_method_with_a_missing_or_garbled_step_fails(garble, words):
    runner = Stand(admittance(lambda bias: PF), garble=garble)
    with pytest.raises(SmallSignalError, match=words):
        small_signal.measure_edges(runner, Deck("stand", ""), (0.0, 1.2), 0.0)


def test_second_method_with_a_missing_trip_fails():
    class Missing(Stand):
        def trip(self, point):
            return {"peak_up_at": point.extra["start"]}

    with pytest.raises(SmallSignalError, match="fall ramp is at None"):
        small_signal.measure_edges(Missing(admittance(lambda bias: PF)), Deck("stand", ""), (0.0, 1.2), 0.0)


# Hand calculation of a flip

# A switch with hysteresis turns on above VT + VH and off below VT - VH. It pulls the node behind CC from
# roughly 1 V to 0, through a 1 ns filter so that the bench's time step resolves the move, and a controlled
# source holds that node at AC ground.
C0, CC, VT, VH, RON, ROFF, PULL = 1 * PF, 0.5 * PF, 0.6, 0.1, 0.01, 1e12, 1e3
FLIP = f"""C0 pin 0 {C0:g}
Cc pin x {CC:g}
E1 x 0 filtered 0 1
Rf state filtered 1k
Cf filtered 0 1p
R1 state top {PULL:g}
Vtop top 0 1
S1 state 0 pin 0 hysteresis
.model hysteresis sw(vt={VT:g} vh={VH:g} ron={RON:g} roff={ROFF:g})"""
FLIP_SWING = (0.0, 1.2)
# The node behind CC falls by MOVE at the rising trip and rises by it at the falling one
MOVE = ROFF / (PULL + ROFF) - RON / (PULL + RON)


def test_flip_of_a_hysteretic_switch_against_the_closed_form(runner):
    deck = Deck("hand_flip", CIRCUIT.format(name="flip", element=FLIP, cjo=CJO, vj=VJ, grading=GRADING))
    span = FLIP_SWING[1] - FLIP_SWING[0]
    expected = (C0 + CC) + CC * MOVE / span

    # Charge over a 1 ns ramp up and down
    point = benches.capacitance_point("ramp=1n", "pin", FLIP_SWING, 1e-9, 0.0, 20e-9)
    charge = Characteriser.charge_capacitance(deck, point, runner.run(deck, [point])[point.name], FLIP_SWING, 1.0)

    # Second method
    found = small_signal.measure_edges(runner, deck, FLIP_SWING, 0.0)
    print(f"flip: closed form {expected / PF:.5g} pF with a flip of {CC * MOVE / PF:.5g} pC; charge rise "
          f"{charge['rise_capacitance'] / PF:.5g} and fall {charge['fall_capacitance'] / PF:.5g} pF; small-signal "
          f"{found.small_signal / PF:.5g} pF, trips {found.trips}, window {found.window}, flips "
          f"{found.flips['rise'] / PF:.5g} and {found.flips['fall'] / PF:.5g} pC, second method "
          f"{found.capacitance['rise'] / PF:.5g} and {found.capacitance['fall'] / PF:.5g} pF")
    assert found.trips["rise"] == pytest.approx(VT + VH, abs=2e-3)
    assert found.trips["fall"] == pytest.approx(VT - VH, abs=2e-3)
    for edge in ("rise", "fall"):
        assert found.flips[edge] == pytest.approx(CC * MOVE, rel=HAND_SHARE)
        assert found.capacitance[edge] == pytest.approx(expected, rel=HAND_SHARE)
        assert charge[f"{edge}_capacitance"] == pytest.approx(expected, rel=HAND_SHARE)

    # Guard the hand case: the small-signal integral alone must miss the flip
    assert found.small_signal == pytest.approx(C0 + CC, rel=HAND_SHARE)
    assert abs(found.small_signal - expected) > 0.1 * expected


@pytest.mark.parametrize("name", HAND)
def test_a_pin_without_a_flip_has_no_flip_charge(runner, name):
    element, expected = HAND[name]
    deck = Deck(f"hand_{name}", CIRCUIT.format(name=name, element=element, cjo=CJO, vj=VJ, grading=GRADING))
    found = small_signal.measure_edges(runner, deck, SWING, 0.0)
    span = SWING[1] - SWING[0]
    print(f"{name}: trips {found.trips}, window {found.window}, flips {found.flips['rise'] / PF:.3g} and "
          f"{found.flips['fall'] / PF:.3g} pC against {expected * span / PF:.4g} pC over the swing")
    for edge in ("rise", "fall"):
        assert abs(found.flips[edge]) < 1e-3 * expected * span
        assert found.capacitance[edge] == pytest.approx(expected, rel=HAND_SHARE)
