# The relevance screen with a probe that fails

import types

import pytest

from padmodels import gpio, modes
from padmodels.discovery import DiscoveryError

INPUTS = ("OUT", "OE_N", "S", "V")


def table():
    made = modes.ModeTable(INPUTS, "PAD", ())
    for state in made.states():
        out, enable, _, _ = state
        made.driven[state] = modes.Z if enable else out
    return made


class FakeProbes:
    """Figures of 1 ns, and 4 ns where S is high; the state named in fails fails its probe."""

    def __init__(self, fails=()):
        self.fails, self.failed, self.asked = fails, {}, []

    def place(self, family):
        return (0.76e-9, 2.345e-12)

    def measure(self, family, table, states):
        found = {}
        for state in states:
            key = gpio.state_key(state)
            self.asked.append(key)
            if state in self.fails:
                self.failed[(family.related, family.pin, key)] = "point hung past the guard of 1800 s"
                continue
            delay = 4e-9 if state["S"] else 1e-9
            found[key] = {f"combinational {name}": delay for name in ("cell_rise", "cell_fall")}
        return found


FAMILY = modes.Family("OUT", "PAD", ("OE_N", "S", "V"))


def test_screen_finds_s_relevant_without_a_failure():
    found = gpio.screen(FakeProbes(), table(), FAMILY)
    assert found["relevant"] == ("OE_N", "S") and found["undecided"] == []


def test_failed_flip_leaves_that_pin_undecided_and_the_others_judged():
    probes = FakeProbes(fails=[{"OE_N": 0, "S": 0, "V": 1}])
    found = gpio.screen(probes, table(), FAMILY)
    print(found["undecided"])
    assert found["relevant"] == ("OE_N", "S")
    assert [(state, pin) for state, pin, _ in found["undecided"]] == [({"OE_N": 0, "S": 0, "V": 0}, "V")]
    assert "hung" in found["undecided"][0][2]


def test_failed_base_leaves_every_flip_from_it_undecided():
    probes = FakeProbes(fails=[{"OE_N": 0, "S": 0, "V": 0}])
    found = gpio.screen(probes, table(), FAMILY)
    pins = sorted(str(pin) for _, pin, _ in found["undecided"])
    # The base and both flips from it are undecided, so S is not judged relevant anywhere
    assert pins == ["None", "S", "V"]
    assert found["relevant"] == ("OE_N",)
    # A failed state is not asked for again
    assert probes.asked.count((("OE_N", 0), ("S", 0), ("V", 0))) == 1


# Points that failed in an earlier run

class StubRunner:
    def __init__(self, failing=()):
        self.failing, self.ran = failing, []

    def run(self, deck, points, failed=None):
        found = {}
        for point in points:
            self.ran.append(point.name)
            if point.name in self.failing:
                failed[point.name] = "session hung past the guard of 1800 s in this point"
            else:
                found[point.name] = {"delay": 1e-9}
        return found


def stub_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(gpio.Failures, "key", staticmethod(lambda runner, deck, point: f"key-{point.name}"))
    return gpio.Failures(tmp_path / "failed.json")


def test_a_failed_point_is_not_run_again(tmp_path, monkeypatch):
    points = [types.SimpleNamespace(name=name) for name in ("a", "b")]
    first, failed = stub_failures(tmp_path, monkeypatch), {}
    runner = StubRunner(failing=("b",))
    assert first.run(runner, None, points, failed) == {"a": {"delay": 1e-9}}
    assert "hung" in failed["b"]
    again, failed = stub_failures(tmp_path, monkeypatch), {}
    runner = StubRunner()
    assert again.run(runner, None, points, failed) == {"a": {"delay": 1e-9}}
    assert runner.ran == ["a"] and "earlier run" in failed["b"]


@pytest.mark.parametrize("text", ["{", "[1, 2]", '{"k": 3}'])
def test_garbled_failed_point_list_fails(tmp_path, text):
    (tmp_path / "failed.json").write_text(text)
    with pytest.raises(DiscoveryError, match="failed-point list"):
        gpio.Failures(tmp_path / "failed.json")
