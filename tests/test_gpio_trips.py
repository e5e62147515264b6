# Receive trip points of the GPIO from a slow ramp of the pad

import types

import pytest

from padmodels import gpio, modes
from padmodels.errors import SimulationError
from padmodels.discovery import DiscoveryError

HELD = (("OE_N", 1), ("OUT", 0))


class FakeRunner:
    """Answers every ramp with the trips given per state label; records the points it was given."""

    def __init__(self, answers, ends=(3.3, 0.0)):
        self.answers, self.ends, self.points = answers, ends, []

    def run(self, deck, points, progress=None):
        found = {}
        for point in points:
            self.points.append(point)
            label = point.name.rsplit(" ramp=", 1)[0]
            measured = {"up_end": self.ends[0], "down_end": self.ends[1]}
            for number, (up, down) in enumerate(self.answers[label]):
                if up is not None:
                    measured[f"trip_up_{number}"] = up
                    measured[f"trip_down_{number}"] = down
            found[point.name] = measured
        return found


def fake_probes(runner):
    swings = {"PAD": (0.0, 3.3), "IN": (0.0, 1.8), "IN_H": (0.0, 3.3)}
    bench = types.SimpleNamespace(
        output="PAD", inputs=("OUT", "OE_N", "M"), swing=lambda pin: swings[pin],
        ties=lambda levels: "", alters=lambda levels: [f"alter vtie_{pin} dc = {level}" for pin, level in levels.items()],
        deck=lambda bench, title, values, name=None: types.SimpleNamespace(name=f"trip.{name}"),
        progress=lambda text: None)
    return types.SimpleNamespace(bench=bench, runner=runner)


def results(states_in, states_in_h):
    return [{"family": modes.Family("PAD", "IN", ("M",), held=HELD), "states": states_in, "relevant": ("M",)},
            {"family": modes.Family("PAD", "IN_H", ("M",), held=HELD), "states": states_in_h, "relevant": ("M",)}]


def test_one_ramp_a_state_serves_both_outputs():
    runner = FakeRunner({"M=0": [(1.86, 1.27), (1.90, 1.30)], "M=1": [(1.50, 1.40), (None, None)]})
    found = gpio.trip_points(fake_probes(runner), results([{"M": 0}, {"M": 1}], [{"M": 0}]))
    assert found == {"IN": {(("M", 0),): (1.86, 1.27), (("M", 1),): (1.50, 1.40)},
                     "IN_H": {(("M", 0),): (1.90, 1.30)}}
    assert len(runner.points) == 2
    # The ramp of M=1 measures IN only, since the arc to IN_H does not exist there
    alone = next(point for point in runner.points if point.name.startswith("M=1"))
    assert "trip_up_1" not in alone.measures and "trip_up_0" in alone.measures


def test_ramp_deck_measures_each_output_at_half_its_swing():
    point = gpio.trip_point("M=0", {0: "IN", 1: "IN_H"}, "PAD", (0.0, 3.3), {"IN": 0.9, "IN_H": 1.65}, gpio.TRIP_RAMP)
    lines = point.lines.splitlines()
    assert "meas tran trip_up_0 find v(PAD) when v(IN)=0.9 rise=1" in lines
    assert "meas tran trip_down_1 find v(PAD) when v(IN_H)=1.65 fall=1" in lines
    # Hand calculation: 100 ns, the ramp up, 1 us held, the ramp down, 1 us held
    assert point.stop == pytest.approx(100e-9 + 2 * (gpio.TRIP_RAMP + gpio.TRIP_SETTLE))
    pulse = next(line for line in lines if line.startswith("alter @vin[pulse]"))
    assert pulse.split()[4:8] == ["0", "3.3", "1e-07", "1e-05"]


@pytest.mark.parametrize("ends", [(3.298, 0.0), (3.3, 0.0011)])
def test_ramp_that_misses_a_rail_by_just_past_1_mv_fails(ends):
    runner = FakeRunner({"M=0": [(1.86, 1.27), (1.9, 1.3)]}, ends)
    with pytest.raises(SimulationError, match="the ramp reached"):
        gpio.trip_points(fake_probes(runner), results([{"M": 0}], [{"M": 0}]))


def test_ramp_just_inside_1_mv_passes():
    runner = FakeRunner({"M=0": [(1.86, 1.27), (1.9, 1.3)]}, (3.2991, 0.0009))
    assert gpio.trip_points(fake_probes(runner), results([{"M": 0}], [{"M": 0}]))["IN"]


def test_missing_trip_measure_fails():
    runner = FakeRunner({"M=0": [(None, None), (1.9, 1.3)]})
    with pytest.raises(KeyError):
        gpio.trip_points(fake_probes(runner), results([{"M": 0}], [{"M": 0}]))


def test_families_holding_different_pins_fail():
    found = results([{"M": 0}], [{"M": 0}])
    found[1]["family"] = modes.Family("PAD", "IN_H", ("M",), held=(("OE_N", 1), ("OUT", 1)))
    with pytest.raises(DiscoveryError, match="hold different pins"):
        gpio.trip_points(fake_probes(FakeRunner({})), found)


def test_trip_states_flip_each_pin_that_is_not_relevant():
    result = {"states": [{"M": 0, "S": 0, "V": 0}, {"M": 0, "S": 1, "V": 0}], "candidates": ("S", "V"),
              "relevant": ("M", "S")}
    found = sorted(tuple(sorted(state.items())) for state in gpio.trip_states(result))
    assert found == [(("M", 0), ("S", 0), ("V", 0)), (("M", 0), ("S", 0), ("V", 1)),
                     (("M", 0), ("S", 1), ("V", 0)), (("M", 0), ("S", 1), ("V", 1))]
