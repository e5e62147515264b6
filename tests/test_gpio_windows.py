# Settle windows of the GPIO probe points

import types

import pytest

from padmodels import gpio, modes

INPUTS = ("OUT", "OE_N", "M")


def probes(volts):
    """Probes of a pad whose M pin selects a weak driver, with the pad voltages under the two probes."""
    table = modes.ModeTable(INPUTS, "PAD", ())
    for state in table.states():
        out, enable, _ = state
        table.driven[state] = modes.Z if enable else out
    bench = types.SimpleNamespace(output="PAD", volts=volts, swing=lambda port: (0.0, 3.3))
    made = gpio.Probes.__new__(gpio.Probes)
    made.bench = bench
    made.place = lambda family: (0.76e-9, 2.345e-12)
    return made, table


def weak_volts(drop):
    # Driven states read drop volts off their rail under the far probe, with M high; strong ones 1 mV
    found = {}
    for state in modes.ModeTable(INPUTS, "PAD", ()).states():
        out, enable, weak = state
        off = drop if weak else 1e-3
        found[state] = {"pad": [0.0, 3.3] if enable else ([off, 3.3] if not out else [0.0, 3.3 - off])}
        if not enable and out:
            found[state]["pad"] = [3.3 - off, 3.3]
        elif not enable:
            found[state]["pad"] = [0.0, off]
    return found


DATA = modes.Family("OUT", "PAD", ("OE_N", "M"))


def test_resistance_of_a_weak_driver():
    made, table = probes(weak_volts(0.157))
    found = made.resistance(DATA, table, {"OE_N": 0, "M": 1})
    # Hand calculation: 100 kOhm times 0.157 V over the 3.143 V across the probe
    assert found == pytest.approx(100e3 * 0.157 / 3.143)
    assert made.resistance(DATA, table, {"OE_N": 0, "M": 0}) == pytest.approx(100e3 * 1e-3 / 3.299)


def test_first_window_from_the_weak_driver():
    made, table = probes(weak_volts(0.157))
    expected = gpio.WINDOW_TAUS * 100e3 * 0.157 / 3.143 * (2.345e-12 + gpio.PAD_CAPACITANCE)
    assert made.first_window(DATA, table, {"OE_N": 0, "M": 1}) == pytest.approx(expected, rel=1e-5)
    assert made.first_window(DATA, table, {"OE_N": 0, "M": 0}) == gpio.WINDOWS[0]


def test_window_just_past_the_floor():
    # The window crosses the 20 ns floor at 20 ns / (10 x 4.345 pF) = 460.3 Ohm, a drop of 15.12 mV
    for drop, longer in ((0.0150, False), (0.0152, True)):
        made, table = probes(weak_volts(drop))
        window = made.first_window(DATA, table, {"OE_N": 0, "M": 1})
        print(f"drop {drop} V: {made.resistance(DATA, table, {'OE_N': 0, 'M': 1}):.1f} Ohm, window {window:.4g} s")
        assert (window > gpio.WINDOWS[0]) == longer


def test_retry_windows_grow():
    made, table = probes(weak_volts(0.157))
    first = made.first_window(DATA, table, {"OE_N": 0, "M": 1})
    assert made.window(first, 1) == pytest.approx(first * gpio.WINDOWS[1] / gpio.WINDOWS[0])
    assert made.window(gpio.WINDOWS[0], 1) == gpio.WINDOWS[1]


def test_receive_bench_takes_the_floor():
    made, table = probes(weak_volts(0.157))
    receive = modes.Family("PAD", "IN", ("M",), held=(("OE_N", 1), ("OUT", 0)))
    assert made.resistance(receive, table, {"M": 1}) == 0.0


def test_missing_probe_volts_fail():
    volts = weak_volts(0.157)
    del volts[(1, 0, 1)]
    made, table = probes(volts)
    with pytest.raises(KeyError):
        made.resistance(DATA, table, {"OE_N": 0, "M": 1})
