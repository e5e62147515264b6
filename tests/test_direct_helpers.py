# Direct-run helpers

import itertools
import operator
import re

import pytest

from padmodels.checks import direct
from padmodels.checks.direct import DirectError, Pins, bound_ratio, driver_state, evaluate, read_pins, sample_points
from padmodels.errors import KitError

PS = 1e-12
CELL = "sg13g2_IOPadInOut30mA"
SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


# Liberty expressions

BINARY = [("{x} & {y}", operator.and_), ("{x} * {y}", operator.and_), ("{x} {y}", operator.and_),
          ("{x} | {y}", operator.or_), ("{x} + {y}", operator.or_), ("{x} ^ {y}", operator.xor)]


@pytest.mark.parametrize("template, reference", BINARY)
def test_binary_operators_in_both_orders(template, reference):
    print(f"evaluate: {template.format(x='a', y='b')} and {template.format(x='b', y='a')} over every level pair")
    for a, b in itertools.product((0, 1), repeat=2):
        levels = {"a": a, "b": b}
        assert evaluate(template.format(x="a", y="b"), levels) == reference(a, b)
        assert evaluate(template.format(x="b", y="a"), levels) == reference(b, a)


@pytest.mark.parametrize("text, levels, expected", [
    ("a", {"a": 1}, 1),
    ("a", {"a": 0}, 0),
    ("!a", {"a": 1}, 0),
    ("!a", {"a": 0}, 1),
    ("a'", {"a": 1}, 0),
    ("a''", {"a": 1}, 1),
    ("!!a", {"a": 0}, 0),
    ("!c2p_en", {"c2p_en": 0}, 1),
    ("pad[0]", {"pad[0]": 1}, 1),
    ("0", {}, 0),
    ("1", {}, 1),
    ("!1", {}, 0),
    ("a & 1", {"a": 1}, 1),
    ("a & 0", {"a": 1}, 0),
    ("a | 0", {"a": 0}, 0),
    ("a | 1", {"a": 0}, 1),
    ("(a)", {"a": 1}, 1),
    ("!(a & b)", {"a": 1, "b": 1}, 0),
    ("(a & b)'", {"a": 1, "b": 0}, 1),
    ("(a | b) & c", {"a": 1, "b": 0, "c": 0}, 0),
    ("a | b & c", {"a": 1, "b": 0, "c": 0}, 1),
    ("a & b | c", {"a": 0, "b": 1, "c": 1}, 1),
    ("!a & b", {"a": 0, "b": 1}, 1),
    ("a !b", {"a": 1, "b": 0}, 1),
    ("a (b | c)", {"a": 1, "b": 0, "c": 1}, 1),
    ("  a  &  b  ", {"a": 1, "b": 1}, 1),
])
def test_expression_value(text, levels, expected):
    print(f"evaluate: {text!r} at {levels} is {expected}")
    assert evaluate(text, levels) == expected


# The Liberty Reference Manual orders the operators as inversion, then XOR, then AND, then OR
@pytest.mark.parametrize("text, levels, expected", [
    ("a ^ b & c", {"a": 1, "b": 0, "c": 0}, 0),
    ("a & b ^ c", {"a": 0, "b": 0, "c": 1}, 0),
])
def test_exclusive_or_binds_tighter_than_and(text, levels, expected):
    print(f"evaluate: {text!r} at {levels} is {expected} under Liberty precedence")
    assert evaluate(text, levels) == expected


@pytest.mark.parametrize("text, words", [
    ("a % b", "cannot read"),
    ("a & b)", "unexpected ')'"),
    ("a &", "ends early"),
    ("a |", "ends early"),
    ("a ^", "ends early"),
    ("!", "ends early"),
    ("", "ends early"),
    ("a & d", "names d"),
])
def test_garbled_expression_fails(text, words):
    print(f"evaluate: {text!r} must fail")
    with pytest.raises(DirectError, match=re.escape(words)):
        evaluate(text, {"a": 1, "b": 0})


def test_missing_parenthesis_fails_as_a_direct_error():
    print("evaluate: '(a & b' must fail as a DirectError")
    with pytest.raises(DirectError):
        evaluate("(a & b", {"a": 1, "b": 0})


# Driver states

def pins(function="c2p", three_state="!c2p_en"):
    return Pins({"pad": function}, {"pad": three_state} if three_state else {}, {}, {})


@pytest.mark.parametrize("inputs", [("c2p", "c2p_en"), ("c2p_en", "c2p")])
@pytest.mark.parametrize("three_state, on_level", [("!c2p_en", 1), ("c2p_en", 0)])
def test_driver_state(inputs, three_state, on_level):
    print(f"driver_state: three_state {three_state}, inputs {inputs}")
    written = pins(three_state=three_state)
    assert driver_state(written, "pad", inputs, on=True) == {"c2p": 0, "c2p_en": on_level}
    assert driver_state(written, "pad", inputs, on=False) == {"c2p": 0, "c2p_en": 1 - on_level}
    assert driver_state(written, "pad", inputs, True, 1) == {"c2p": 1, "c2p_en": on_level}
    assert driver_state(written, "pad", inputs, True, 0) == {"c2p": 0, "c2p_en": on_level}


def test_driver_state_of_an_inverting_pad():
    print("driver_state: function !c2p")
    written = pins(function="!c2p")
    assert driver_state(written, "pad", ("c2p", "c2p_en"), True, 1) == {"c2p": 0, "c2p_en": 1}
    assert driver_state(written, "pad", ("c2p", "c2p_en"), True, 0) == {"c2p": 1, "c2p_en": 1}


def test_driver_state_without_three_state_is_always_on():
    print("driver_state: output pad without three_state")
    written = pins(three_state=None)
    assert driver_state(written, "pad", ("c2p",), on=True) == {"c2p": 0}
    assert driver_state(written, "pad", ("c2p",), True, 1) == {"c2p": 1}
    with pytest.raises(DirectError, match="no input state turns pad off"):
        driver_state(written, "pad", ("c2p",), on=False)


@pytest.mark.parametrize("function, three_state, on, pad_level, words", [
    ("0", "!c2p_en", True, 1, "turns pad on at 1"),
    ("1", "!c2p_en", True, 0, "turns pad on at 0"),
    ("c2p", "1", True, None, "turns pad on"),
    ("c2p", "0", False, None, "turns pad off"),
])
def test_driver_state_not_found_fails(function, three_state, on, pad_level, words):
    print(f"driver_state: function {function}, three_state {three_state}, on={on}, level {pad_level} must fail")
    with pytest.raises(DirectError, match=words):
        driver_state(pins(function, three_state), "pad", ("c2p", "c2p_en"), on, pad_level)


def test_driver_state_with_a_garbled_three_state_fails():
    print("driver_state: three_state '!c2p_en &' must fail")
    with pytest.raises(DirectError):
        driver_state(pins(three_state="!c2p_en &"), "pad", ("c2p", "c2p_en"), on=True)


# Sample points

SLEWS = [0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2]
LOADS = [0.001, 0.004, 0.01, 0.025, 0.05, 0.1]


def interval(index, value):
    """Interval that holds value strictly inside, or None for a value on or outside the index."""
    for number, (low, high) in enumerate(zip(index, index[1:])):
        if low < value < high:
            return number
    return None


def test_sample_points_on_seven_by_six():
    print("sample_points: 7 by 6 index")
    points = sample_points(SLEWS, LOADS)
    assert [sort for sort, _, _ in points] == ["grid", "grid"] + ["third"] * 30

    # Check the grid points
    grid = [(slew, load) for sort, slew, load in points if sort == "grid"]
    assert grid == [(0.03, 0.004), (0.6, 0.1)]
    assert all(slew in SLEWS and load in LOADS for slew, load in grid)

    # One point in every cell, at one third of both of its intervals
    thirds = [(slew, load) for sort, slew, load in points if sort == "third"]
    cells = [(interval(SLEWS, slew), interval(LOADS, load)) for slew, load in thirds]
    assert sorted(cells) == [(row, column) for row in range(6) for column in range(5)]
    assert thirds[0] == pytest.approx((0.01 + 0.02 / 3, 0.001 + 0.003 / 3))
    assert thirds[-1] == pytest.approx((0.6 + 0.6 / 3, 0.05 + 0.05 / 3))


def test_sample_points_on_the_smallest_index():
    print("sample_points: 3 by 3 index whose corners all differ")
    points = sample_points([0.1, 0.5, 2.5], [1.0, 3.0, 10.0])
    assert [(slew, load) for sort, slew, load in points if sort == "grid"] == [(0.5, 3.0), (0.5, 10.0)]
    thirds = [(slew, load) for sort, slew, load in points if sort == "third"]
    expected = [(0.2333333333, 1.6666666667), (0.2333333333, 5.3333333333), (1.1666666667, 1.6666666667),
                (1.1666666667, 5.3333333333)]
    assert len(thirds) == 4
    for found, wanted in zip(thirds, expected):
        assert found == pytest.approx(wanted)


@pytest.mark.parametrize("index_1, index_2", [(SLEWS[:2], LOADS), (SLEWS, LOADS[:2]), ([], LOADS), (SLEWS, [])])
def test_sample_points_on_a_short_index_fails(index_1, index_2):
    print(f"sample_points: {len(index_1)} by {len(index_2)} must fail")
    with pytest.raises(DirectError, match="too small"):
        sample_points(index_1, index_2)


# Bound of a delay or slew

@pytest.mark.parametrize("table, simulated, ratio", [
    (104.9 * PS, 100 * PS, 0.98),
    (105.1 * PS, 100 * PS, 1.02),
    (95.1 * PS, 100 * PS, 0.98),
    (94.9 * PS, 100 * PS, 1.02),
    (11.9 * PS, 10 * PS, 0.95),
    (12.1 * PS, 10 * PS, 1.05),
    (8.1 * PS, 10 * PS, 0.95),
    (7.9 * PS, 10 * PS, 1.05),
    (41.9 * PS, 40 * PS, 0.95),
    (38.1 * PS, 40 * PS, 0.95),
    (1.9 * PS, 0.0, 0.95),
    (-1.9 * PS, 0.0, 0.95),
    (-52.4 * PS, -50 * PS, 0.96),
    (-52.6 * PS, -50 * PS, 1.04),
    (-47.6 * PS, -50 * PS, 0.96),
    (-47.4 * PS, -50 * PS, 1.04),
    (-11.9 * PS, -10 * PS, 0.95),
    (-7.9 * PS, -10 * PS, 1.05),
])
def test_bound_ratio(table, simulated, ratio):
    print(f"bound_ratio: table {table / PS:.1f} ps against ngspice {simulated / PS:.1f} ps is {ratio}")
    found = bound_ratio(table, simulated)
    assert found == pytest.approx(ratio)
    assert (found < 1) == (ratio < 1)


def test_bound_ratio_of_a_missing_value_fails():
    print("bound_ratio: no simulated value must fail")
    with pytest.raises(TypeError):
        bound_ratio(100 * PS, None)


@pytest.mark.parametrize("table, simulated", [(float("nan"), 100 * PS), (100 * PS, float("nan"))])
def test_bound_ratio_of_a_value_that_is_not_a_number_fails(table, simulated):
    print("bound_ratio: NaN must fail")
    with pytest.raises((ValueError, DirectError)):
        bound_ratio(table, simulated)


# Written library

LIBRARY = """library (direct_case) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadOut30mA) {
    pin (pad) {
      direction : output;
      function : "c2p";
    }
    pin (c2p) {
      direction : input;
      rise_capacitance : 0.0071;
      fall_capacitance : 0.0069;
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "!c2p_en";
      rise_capacitance : 1.92;
      fall_capacitance : 1.94;
    }
    pin (c2p) {
      direction : input;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
    pin (c2p_en) {
      direction : input;
      rise_capacitance : 0.0042;
      fall_capacitance : 0.0045;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
    }
  }
}
"""


def test_read_pins(tmp_path):
    print("read_pins: sg13g2_IOPadInOut30mA from a two-cell library")
    path = tmp_path / "direct_case.lib"
    path.write_text(LIBRARY)
    found, library = read_pins(path, CELL)
    assert library.name == "direct_case"
    assert found.function == {"pad": "c2p", "p2c": "pad"}
    assert found.three_state == {"pad": "!c2p_en"}
    assert found.direction == {"pad": "inout", "c2p": "input", "c2p_en": "input", "p2c": "output"}
    assert found.capacitance == {"pad": {"rise_capacitance": 1.92, "fall_capacitance": 1.94},
                                 "c2p": {"rise_capacitance": 0.0031, "fall_capacitance": 0.0029},
                                 "c2p_en": {"rise_capacitance": 0.0042, "fall_capacitance": 0.0045}}


def test_read_pins_of_a_missing_cell_fails(tmp_path):
    print("read_pins: cell sg13g2_IOPadIn is not in the library")
    path = tmp_path / "direct_case.lib"
    path.write_text(LIBRARY)
    with pytest.raises(DirectError, match="has no cell sg13g2_IOPadIn"):
        read_pins(path, "sg13g2_IOPadIn")


def test_read_pins_of_a_missing_file_fails(tmp_path):
    print("read_pins: no library file")
    with pytest.raises(KitError, match="not found"):
        read_pins(tmp_path / "absent.lib", CELL)


def test_read_pins_of_a_garbled_capacitance_fails(tmp_path):
    print("read_pins: rise_capacitance that is not a number")
    path = tmp_path / "direct_case.lib"
    path.write_text(LIBRARY.replace("0.0031", "0.0031x"))
    with pytest.raises(ValueError):
        read_pins(path, CELL)


# Sign-off environment

def signoff(monkeypatch, tmp_path, unset):
    header = tmp_path / "header.lib"
    header.write_text("library (header) {\n}\n")
    values = {"SIGNOFF_CORNER": "typ", "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(tmp_path / "netlist.spi"), "SIGNOFF_DIR": str(tmp_path / "signoff")}
    for name in SIGNOFF:
        if name in unset:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, values[name])


@pytest.mark.parametrize("name", SIGNOFF)
def test_main_without_a_signoff_variable_returns_1(monkeypatch, tmp_path, capsys, name):
    print(f"direct main: {name} unset")
    signoff(monkeypatch, tmp_path, {name})
    assert direct.main(["--cell", CELL]) == 1
    assert f"padmodels direct: {name} is not set" in capsys.readouterr().err


def test_main_with_every_signoff_variable_unset_names_the_corner(monkeypatch, tmp_path, capsys):
    print("direct main: every sign-off variable unset")
    signoff(monkeypatch, tmp_path, set(SIGNOFF))
    assert direct.main(["--cell", CELL]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_HEADER"])
def test_main_with_an_empty_signoff_variable_returns_1(monkeypatch, tmp_path, capsys, name):
    print(f"direct main: {name} empty")
    signoff(monkeypatch, tmp_path, set())
    monkeypatch.setenv(name, "")
    assert direct.main(["--cell", CELL]) == 1
    assert f"{name} is not set" in capsys.readouterr().err


def test_main_with_a_missing_header_file_returns_1(monkeypatch, tmp_path, capsys):
    print("direct main: SIGNOFF_HEADER names no file")
    signoff(monkeypatch, tmp_path, set())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.lib"))
    assert direct.main(["--cell", CELL]) == 1
    assert "absent.lib" in capsys.readouterr().err


# Edges that the refined index leaves out

def runs_with(names, left_out):
    from types import SimpleNamespace

    from padmodels.checks.direct import DirectRuns
    from padmodels.refine import Entry, Index
    runs = DirectRuns.__new__(DirectRuns)
    runs.pad, runs.corner, runs.path = SimpleNamespace(name="cell"), SimpleNamespace(name="typ"), "case.lib"
    runs.tables = {("cell", "pad", "p2c", "combinational", name, ""): None for name in names}
    record = {"ratio": 0.7, "table": "cell_rise", "index_1": 1.38, "index_2": 0.0528}
    entry = Entry("cell", "typ", "pad", "p2c", "combinational", "refine test", [0.1, 1.0], [0.01, 0.1], [], [], 3, 9,
                  dict(record), dict(record), [record] if left_out else [], 20, 1.0)
    runs.index, runs.left_out, runs.progress = Index([entry]), [], print
    return runs


ALL = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def test_written_edge_is_judged():
    runs = runs_with(ALL, left_out=False)
    assert runs.written("pad", "p2c", "combinational", "rise") and runs.written("pad", "p2c", "combinational", "fall")
    assert runs.left_out == []


def test_edge_left_out_by_the_index_is_named_and_not_judged():
    runs = runs_with(("cell_fall", "fall_transition"), left_out=True)
    assert not runs.written("pad", "p2c", "combinational", "rise")
    assert runs.written("pad", "p2c", "combinational", "fall")
    assert runs.left_out == ["pad to p2c combinational cell_rise"]


@pytest.mark.parametrize("names, left_out", [(("cell_fall", "fall_transition"), False),
                                             (("rise_transition", "cell_fall", "fall_transition"), True),
                                             (("cell_rise", "cell_fall", "fall_transition"), False)])
def test_missing_table_that_the_index_does_not_leave_out_fails(names, left_out):
    runs = runs_with(names, left_out)
    with pytest.raises(DirectError) as failed:
        runs.written("pad", "p2c", "combinational", "rise")
    print(f"  {failed.value}")
    assert "does not leave that edge out" in str(failed.value)
