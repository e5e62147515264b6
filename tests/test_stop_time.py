# Stop time per point: settle times of load columns

import shutil
from pathlib import Path

import pytest

from padmodels import benches, characterise, spice
from padmodels.characterise import Characteriser
from padmodels.errors import SimulationError
from padmodels.tables import ArcTables
from test_measure_rc import BUFFER, crossing

CASES = Path(__file__).parent / "cases"
RESISTANCE = 500.0
SLEWS = [0.02, 0.4, 1.0]
LOADS = [1.0, 4.0]
SCALES = (1e-9, 1e-12)


def point(start=1e-9, rise=2e-9, before_down=50e-9, fall=3e-9):
    return spice.Point("p", "", (), 1e-6, extra={"start": start, "rise": rise, "before_down": before_down,
                                                 "fall": fall})


# Settle time after the ramp

@pytest.mark.parametrize("up, down", [(4e-9, 6e-9), (6e-9, 4e-9)])
def test_settle_after_ramp_takes_the_slower_edge_from_the_ramps_end(up, down):
    found = {"settle_up": 1e-9 + 2e-9 + up, "settle_down": 50e-9 + 3e-9 + down}
    settle = characterise.settle_after_ramp(found, point())
    print(f"  up {up:.3g} s, down {down:.3g} s: settle {settle:.4g} s")
    assert settle == pytest.approx(6e-9)


def test_settle_before_the_ramp_ends_is_negative():
    found = {"settle_up": 2.5e-9, "settle_down": 52e-9}
    assert characterise.settle_after_ramp(found, point()) == pytest.approx(-0.5e-9)


# Window of a load column

@pytest.mark.parametrize("slow, fast", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_column_window_takes_the_larger_settle_time_in_either_order(slow, fast):
    window = characteriser_window({"slowest": slow, "fastest": fast})
    print(f"  slowest {slow:.3g} s, fastest {fast:.3g} s: window {window:.4g} s")
    assert window == pytest.approx(characterise.COLUMN_HOLD * 5e-9)


@pytest.mark.parametrize("slow, fast", [(-2e-9, 4e-9), (4e-9, -2e-9)])
def test_column_window_passes_one_negative_settle_time(slow, fast):
    window = characteriser_window({"slowest": slow, "fastest": fast})
    assert window == pytest.approx(characterise.COLUMN_HOLD * 4e-9)


@pytest.mark.parametrize("settles", [{"slowest": -1e-9, "fastest": 0.0}, {"slowest": 0.0, "fastest": -1e-12},
                                     {"slowest": -3e-9, "fastest": -1e-9}])
def test_column_window_without_a_positive_settle_time_fails(settles):
    with pytest.raises(SimulationError, match="load column load=4"):
        characteriser_window(settles)


@pytest.mark.parametrize("settles", [{}, {"slowest": 1e-9}, {"a": 1e-9, "b": 2e-9, "c": 3e-9}])
def test_column_window_needs_exactly_two_settle_points(settles):
    with pytest.raises(SimulationError, match="settle points"):
        characteriser_window(settles)


def characteriser_window(settles):
    return characterise.column_window(settles, "load=4")


# Settle crossings of the sense run

@pytest.mark.parametrize("found, expected", [
    ({"last_first_high": 5e-9, "last_first_low": 1e-9, "last_second_high": 51e-9, "last_second_low": 58e-9},
     {"settle_up": 5e-9, "settle_down": 58e-9}),
    ({"last_first_high": 1e-9, "last_first_low": 5e-9, "last_second_high": 58e-9, "last_second_low": 51e-9},
     {"settle_up": 5e-9, "settle_down": 58e-9}),
])
def test_settle_crossings_take_the_later_crossing_in_either_direction(found, expected):
    assert characterise.settle_crossings(found) == expected


# Columns of an RC load against the closed form

@pytest.fixture
def rc(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    runner = spice.Runner(tmp_path / "build", jobs=2)
    deck = spice.Deck("rc_buffer", (CASES / "rc_buffer.sp").read_text())
    return Characteriser(None, runner, tmp_path / "build"), deck


def ramps(slew):
    return [slew * SCALES[0] * BUFFER.derate / (upper - lower)
            for lower, upper in ((BUFFER.lower_rise, BUFFER.upper_rise), (BUFFER.lower_fall, BUFFER.upper_fall))]


def grid_window():
    """One and a half times the heaviest point's settle time from the ramp's start."""
    tau = RESISTANCE * LOADS[-1] * SCALES[1]
    return 1.5 * max(crossing(0.99, ramp, tau) for ramp in ramps(SLEWS[-1]))


def hand_window(load):
    """COLUMN_HOLD times the larger settle time after the ramp of the slowest and fastest slew."""
    tau = RESISTANCE * load * SCALES[1]
    settles = [crossing(0.99, ramp, tau) - ramp for slew in (SLEWS[-1], SLEWS[0]) for ramp in ramps(slew)]
    return characterise.COLUMN_HOLD * max(settles)


def test_column_windows_of_an_rc_load_match_the_closed_form(rc):
    characteriser, deck = rc
    swings = ((0.0, 1.0), (0.0, 1.0))
    heaviest = (SLEWS[-1] * SCALES[0], LOADS[-1] * SCALES[1])
    sense, edges, sense_run, found = characteriser.sense(deck, ("in", "out"), swings, BUFFER, heaviest, "heaviest")
    assert sense == "positive_unate"
    windows = characteriser.column_windows(deck, ("in", "out"), swings, BUFFER, SLEWS, LOADS, SCALES, edges,
                                           (sense_run, found), LOADS[-1])
    print(f"  grid window {grid_window():.4g} s from the closed form")

    # The light column holds its own window, the heavy one no more than the grid would
    assert hand_window(LOADS[0]) < grid_window() < hand_window(LOADS[-1])
    for load in LOADS:
        expected = min(hand_window(load), grid_window())
        print(f"  load {load} pF: window {windows[load]:.4g} s, closed form {expected:.4g} s")
        assert windows[load] == pytest.approx(expected, rel=0.01)
    assert windows[LOADS[0]] < windows[LOADS[-1]]
    print(f"  {characteriser.runner.simulated} runs")
    assert characteriser.runner.simulated == 2 * len(LOADS)


def test_column_whose_settle_point_fails_names_it(rc):
    characteriser, deck = rc
    swings = ((0.0, 1.0), (0.0, 1.0))
    heaviest = (SLEWS[-1] * SCALES[0], LOADS[-1] * SCALES[1])
    sense, edges, sense_run, found = characteriser.sense(deck, ("in", "out"), swings, BUFFER, heaviest, "heaviest")

    # Give the other settle points a window far shorter than the RC settle time
    early = dict(found, last_first_high=sense_run.extra["start"] + 0.1e-9,
                 last_second_low=sense_run.extra["before_down"] + 0.1e-9)
    with pytest.raises(SimulationError) as failed:
        characteriser.column_windows(deck, ("in", "out"), swings, BUFFER, SLEWS, LOADS, SCALES, edges,
                                     (sense_run, early), LOADS[-1])
    print(f"  {failed.value}")
    assert "settle slew=" in str(failed.value) and "load=" in str(failed.value)


def test_point_stops_after_its_own_ramp_and_its_column_window():
    short, long = 4e-9, 25e-9
    slow = benches.arc_point("slow", ("in", "out"), (0, 1), (0, 1), BUFFER, 1e-9, 1e-12, benches.Edges("rise", "fall"),
                             short)
    fast = benches.arc_point("fast", ("in", "out"), (0, 1), (0, 1), BUFFER, 0.02e-9, 1e-12,
                             benches.Edges("rise", "fall"), long)
    for made, window in ((slow, short), (fast, long)):
        extra = made.extra
        expected = extra["start"] + extra["rise"] + window + extra["fall"] + window
        print(f"  {made.name}: stop {made.stop:.4g} s, ramps and windows {expected:.4g} s")
        assert made.stop == pytest.approx(expected, rel=1e-5)


# Comparison of the two arms

class Named:
    def __init__(self, name):
        self.name = name


def fake_result(pad, corner, tables, window, windows, grid_busy, grid_seconds, points=44):
    arc = ArcTables("c2p", "pad", "combinational", "positive_unate", [0.1, 1.0], [1.0, 10.0], tables)
    return characterise.Result(Named(pad), Named(corner), [arc], {}, {}, window, points, 0.0, windows=windows,
                               cost={"grid_busy": grid_busy, "grid_seconds": grid_seconds})


def tables(offset=0.0):
    values = {"cell_rise": [[1.0, 2.0], [3.0, 4.0]], "cell_fall": [[1.5, 2.5], [3.5, 4.5]],
              "rise_transition": [[0.5, 0.6], [0.7, 0.8]], "fall_transition": [[0.55, 0.65], [0.75, 0.85]]}
    values["cell_fall"][1][1] += offset
    return values


def test_entries_are_in_seconds_and_keyed_by_table_and_point():
    from padmodels.studies import stoptime
    found = stoptime.entries(fake_result("pad", "typ", tables(), 1e-8, {1.0: 1e-8}, 1.0, 1.0), 1e-9)
    assert len(found) == 16
    assert found[("pad", "typ", "cell_fall", 1.0, 10.0)] == pytest.approx(4.5e-9)
    assert found[("pad", "typ", "rise_transition", 0.1, 10.0)] == pytest.approx(0.6e-9)


@pytest.mark.parametrize("broken", ["missing", "short row"])
def test_entries_of_a_broken_table_fail(broken):
    from padmodels.studies import stoptime
    from padmodels.errors import PadModelsError
    values = tables()
    if broken == "missing":
        del values["fall_transition"]
    else:
        values["cell_rise"][1] = [3.0]
    with pytest.raises(PadModelsError, match="does not match its index"):
        stoptime.entries(fake_result("pad", "typ", values, 1e-8, {1.0: 1e-8}, 1.0, 1.0), 1e-9)


def arms(offset):
    from padmodels.studies import stoptime
    rows = {}
    for arm, busy, seconds, window in (("grid", 30.0, 8.0, 3e-8), ("point", 12.0, 5.0, 2e-8)):
        result = fake_result("pad", "typ", tables(offset if arm == "point" else 0.0), window,
                             {1.0: window / 4, 10.0: window}, busy, seconds)
        rows[arm] = dict(rows=[dict(pad="pad", corner="typ", result=result, seconds=seconds + 4, busy=busy + 6,
                                    entries=stoptime.entries(result, 1e-9))], simulated=44, cached=0)
    return rows


def test_report_divides_one_window_by_per_point():
    from padmodels.studies import stoptime
    text, misses = stoptime.report_text(arms(0.0), 8, "test run", "padmodels stoptime -j 8")
    print(text)
    assert not misses
    assert "| grid session time | 30.0 s | 12.0 s | 2.50 |" in text
    assert "| grid time | 8.0 s | 5.0 s | 1.60 |" in text
    assert "\"test run\"" in text and "All 16 agree." in text


def test_report_lists_an_entry_past_both_limits():
    from padmodels.studies import stoptime
    text, misses = stoptime.report_text(arms(0.01), 8, "test run", "padmodels stoptime -j 8")
    assert len(misses) == 1 and misses[0][0] == ("pad", "typ", "cell_fall", 1.0, 10.0)
    assert "1 do not agree." in text
