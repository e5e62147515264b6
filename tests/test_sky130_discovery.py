# sky130 GPIO discovery on the extracted netlist

import time
from pathlib import Path

import pytest

from padmodels import gpio, gpio_report, modes
from padmodels.kits import load
from padmodels.spice import Runner

BUILD = Path(__file__).resolve().parents[1] / "build"

# Part of the truth table: each drive mode with OUT low and high, the driver off, and the input buffer off
SMOKE_STATES = [
    {"OUT": out, "OE_N": 0, "DM[2]": dm[0], "DM[1]": dm[1], "DM[0]": dm[2]}
    for dm in ((0, 0, 0), (1, 0, 0), (1, 0, 1), (1, 1, 0)) for out in (0, 1)
] + [{"OUT": 1, "OE_N": 1, "DM[2]": 1, "DM[1]": 1, "DM[0]": 0},
     {"OUT": 1, "OE_N": 0, "DM[2]": 1, "DM[1]": 1, "DM[0]": 0, "INP_DIS": 1}]


@pytest.fixture(scope="module")
def bench():
    return gpio.Bench(load("sky130"), "tt", BUILD)


@pytest.fixture(scope="module")
def data():
    return gpio_report.committed()


def test_part_of_the_truth_table_at_tt(bench, data):
    states = [tuple(({pin: 0 for pin in bench.inputs} | state)[pin] for pin in bench.inputs)
              for state in SMOKE_STATES]
    runner = Runner(BUILD / "discovery", None, gpio.OP_POINTS)
    started = time.monotonic()
    table, volts = gpio.truth_table(bench, runner, states)
    print(f"truth table smoke: {len(states)} states, {runner.simulated} operating points simulated, "
          f"{runner.cached} cached, {time.monotonic() - started:.1f} s")
    assert tuple(data["truth"]["inputs"]) == bench.inputs
    wrong = {}
    for state in states:
        received = {(receive, forced): table.received[(state, receive, forced)]
                    for receive in bench.receives for forced in (0, 1)}
        print(f"  {gpio.state_label(bench.inputs, state)}: pad {table.driven[state]} "
              f"({volts[state]['pad'][0]:.3f} V, {volts[state]['pad'][1]:.3f} V)")
        found = gpio_report.agrees(data["truth"], bench.inputs, state, table.driven[state], received)
        if found:
            wrong[gpio.state_label(bench.inputs, state)] = found
    assert not wrong


def test_slow_split_at_the_probe_point(bench, data):
    # Hold every pin but SLOW in the strong push-pull mode, so that the screen flips SLOW alone (finding F8)
    table = gpio_report.table_from_functions(data["truth"], bench.output, bench.receives)
    bench.off_level = gpio.off_level(table, bench.enable)
    held = {pin: 0 for pin in bench.inputs if pin not in ("OUT", "SLOW")} | {"DM[2]": 1, "DM[1]": 1}
    family = modes.Family("OUT", bench.output, ("SLOW",), held=tuple(held.items()))
    probes = gpio.Probes(bench, Runner(BUILD / "discovery", None, 16))
    started = time.monotonic()
    found = gpio.screen(probes, table, family)
    print(f"SLOW split: {probes.count} transients, {time.monotonic() - started:.1f} s")
    for key, figures in found["figures"].items():
        print(f"  {gpio.key_label(key)}: " + ", ".join(f"{name} {value * 1e9:.4f} ns"
                                                      for name, value in sorted(figures.items())))
    assert found["relevant"] == ("SLOW",)
    assert [sorted(state.items()) for state in found["states"]] == [[("SLOW", 0)], [("SLOW", 1)]]
    fast, slow = (found["figures"][(("SLOW", level),)] for level in (0, 1))
    assert all(slow[name] > fast[name] for name in fast)
    assert found["groups"]["combinational"] == [[(("SLOW", 0),)], [(("SLOW", 1),)]]
