# Conditions, default arcs and check_default

import dataclasses
import itertools
import subprocess
from pathlib import Path

import pytest

from conftest import CASES
from padmodels.arcs import ArcError, check_default, default_arc, expression, when_and_sdf_cond
from padmodels.errors import KitError, PadModelsError
from padmodels.tables import ArcTables
from padmodels.tables import TableError

FOLDER = CASES / "default_arc"
PYTHON = Path(__file__).resolve().parents[1] / ".venv" / "bin" / "python"

# Same tables as the conditional cell_rise arcs of the Liberty cases, with the larger entry in either arc
SLEWS, LOADS = [0.1, 0.5, 2.5], [1.0, 3.0, 10.0]
SLOW = [[1.00, 1.40, 2.90],
        [1.20, 1.55, 3.00],
        [1.60, 2.00, 3.80]]
FAST = [[1.10, 1.30, 3.10],
        [1.15, 1.70, 2.95],
        [1.70, 1.90, 3.90]]
# Closed form of the entrywise largest of SLOW and FAST
WORST = [[1.10, 1.40, 3.10],
         [1.20, 1.70, 3.00],
         [1.70, 2.00, 3.90]]
FROM_SLOW = {(0, 1), (1, 0), (1, 2), (2, 1)}
FROM_FAST = {(0, 0), (0, 2), (1, 1), (2, 0), (2, 2)}


def evaluate(text, pins, state):
    """Truth of a Liberty expression, read apart from the product code."""
    python = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(python, {}, dict(zip(pins, (bool(level) for level in state)))))


def arc(when, rows=SLOW, sense="positive_unate", **changes):
    made = ArcTables("a", "pad", "combinational", sense, list(SLEWS), list(LOADS),
                     {"cell_rise": [list(row) for row in rows],
                      "cell_fall": [[value + 0.25 for value in row] for row in rows]},
                     when=when, sdf_cond=None if when is None else f"{when} sdf")
    return dataclasses.replace(made, **changes)


# expression

@pytest.mark.parametrize("pins, states, expected", [
    (("c2p",), {(1,)}, "c2p"),
    (("c2p_en",), {(0,)}, "!c2p_en"),
    (("a", "b"), {(1, 0)}, "a & !b"),
    (("a", "b"), {(1, 1), (0, 0)}, "(a & b) | (!a & !b)"),
    (("a", "b"), {(1, 0), (0, 1), (1, 1)}, "a | b"),
    (("c2p", "c2p_en"), {(0, 0), (0, 1)}, "!c2p"),
    (("a", "b", "c"), {(1, 1, 0), (1, 0, 1), (0, 1, 1), (1, 1, 1)}, "(a & b) | (a & c) | (b & c)"),
    (("a", "b", "c"), {(1, 0, 0), (1, 0, 1)}, "a & !b"),
    (("a", "b", "c"), {(0, 0, 1), (0, 1, 1), (1, 1, 1), (1, 1, 0)}, "(a & b) | (!a & c)"),
])
def test_expression_of_known_functions(pins, states, expected):
    text = expression(pins, states)
    print(f"expression: {sorted(states)} over {pins} gives {text!r}")
    assert text == expected


@pytest.mark.parametrize("pins, states, expected", [
    (("a",), set(), "0"),
    (("a",), {(0,), (1,)}, "1"),
    (("a", "b", "c"), set(), "0"),
    (("a", "b", "c"), set(itertools.product((0, 1), repeat=3)), "1"),
    ((), {()}, "1"),
    ((), set(), "0"),
])
def test_constant_functions(pins, states, expected):
    print(f"expression: constant {expected} over {len(pins)} pins")
    assert expression(pins, states) == expected


def test_every_function_of_three_pins():
    pins = ("a", "b", "c")
    every = list(itertools.product((0, 1), repeat=3))
    for bits in range(2 ** len(every)):
        states = {state for number, state in enumerate(every) if bits >> number & 1}
        text = expression(pins, states)

        # Check the truth table, the pins named and a bare literal for a function of one pin
        for state in every:
            assert evaluate(text, pins, state) == (state in states), (sorted(states), text, state)
        depends = {pin for position, pin in enumerate(pins)
                   if any((state in states) != (state[:position] + (1 - state[position],) + state[position + 1:]
                                                in states) for state in every)}
        named = {word.strip("!()") for word in text.split() if word.strip("!()") in pins}
        assert named == depends, (sorted(states), text)
        if len(depends) == 1:
            assert text in ("a", "!a", "b", "!b", "c", "!c"), text
    print("expression: all 256 functions of three pins read back true in exactly their states")


@pytest.mark.parametrize("pins, states, message", [
    (("a", "b"), {(1,)}, "holds 1 levels for 2 pins"),
    (("a", "b"), {(1, 0, 1)}, "holds 3 levels for 2 pins"),
    (("a",), {(2,)}, "level 2 is not 0 or 1"),
    (("a",), {("1",)}, "level '1' is not 0 or 1"),
    (("a",), {(True,)}, "level True is not 0 or 1"),
    (("a",), {(-1,)}, "level -1 is not 0 or 1"),
    (("a",), {1}, "not a tuple of levels"),
    (("a",), 5, "not a set of level tuples"),
    (("a",), "1", "not a set of level tuples"),
    ("ab", {(1, 0)}, "not a tuple of pin names"),
    (("a b",), {(1,)}, "is not a pin name"),
    (("a", ""), {(1, 0)}, "is not a pin name"),
    (("a", "a"), {(1, 0)}, "named twice"),
])
def test_garbled_expression_input_fails(pins, states, message):
    print(f"expression: {pins!r} with {states!r} fails")
    with pytest.raises(ArcError, match=message):
        expression(pins, states)
    assert issubclass(ArcError, PadModelsError)


# when_and_sdf_cond

@pytest.mark.parametrize("state, when, sdf_cond", [
    ({"ie": 0}, "!ie", "ie == 1'b0"),
    ({"c2p": 1, "c2p_en": 0}, "c2p & !c2p_en", "c2p == 1'b1 && c2p_en == 1'b0"),
    ({"c2p_en": 0, "c2p": 1}, "c2p & !c2p_en", "c2p == 1'b1 && c2p_en == 1'b0"),
    ({"slow": 1, "oe_n": 0, "dm": 1}, "dm & !oe_n & slow", "dm == 1'b1 && oe_n == 1'b0 && slow == 1'b1"),
])
def test_when_and_sdf_cond(state, when, sdf_cond):
    print(f"when_and_sdf_cond: {state} gives {when!r} and {sdf_cond!r}")
    assert when_and_sdf_cond(state) == (when, sdf_cond)


@pytest.mark.parametrize("state, message", [
    ({}, "empty"),
    ([("a", 1)], "not a map"),
    ("a", "not a map"),
    ({"a": 2}, "level 2 is not 0 or 1"),
    ({"a": None}, "level None is not 0 or 1"),
    ({"a b": 1}, "is not a pin name"),
    ({3: 1}, "is not a pin name"),
])
def test_garbled_side_state_fails(state, message):
    print(f"when_and_sdf_cond: {state!r} fails")
    with pytest.raises(ArcError, match=message):
        when_and_sdf_cond(state)


# default_arc

@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_default_takes_the_larger_entry_from_either_arc(order):
    slow, fast = arc("slow", SLOW), arc("!slow", FAST)
    arcs = [slow, fast] if order == "slow first" else [fast, slow]
    default = default_arc(arcs)
    print(f"default_arc: {order}, entries taken from both arcs")
    assert default.tables["cell_rise"] == WORST
    assert default.tables["cell_fall"] == [[value + 0.25 for value in row] for row in WORST]
    for row, column in FROM_SLOW:
        assert WORST[row][column] == SLOW[row][column] > FAST[row][column]
    for row, column in FROM_FAST:
        assert WORST[row][column] == FAST[row][column] > SLOW[row][column]
    assert (default.when, default.sdf_cond) == (None, None)
    assert (default.related, default.pin, default.kind) == ("a", "pad", "combinational")
    assert (default.index_1, default.index_2) == (SLEWS, LOADS)
    assert default.sense == "positive_unate"
    assert slow.tables["cell_rise"] == SLOW and fast.tables["cell_rise"] == FAST


def test_default_of_equal_arcs_is_the_same_table():
    print("default_arc: two equal arcs give their own table")
    default = default_arc([arc("slow", SLOW), arc("!slow", SLOW)])
    assert default.tables["cell_rise"] == SLOW


def test_default_of_one_arc_is_that_arc():
    print("default_arc: one conditional arc gives its own table")
    assert default_arc([arc("slow", FAST)]).tables["cell_rise"] == FAST


@pytest.mark.parametrize("senses, expected", [
    (("negative_unate", "negative_unate"), "negative_unate"),
    (("positive_unate", "negative_unate"), "non_unate"),
    (("negative_unate", "positive_unate"), "non_unate"),
])
def test_default_sense(senses, expected):
    print(f"default_arc: senses {senses} give {expected}")
    arcs = [arc("slow", SLOW, senses[0]), arc("!slow", FAST, senses[1])]
    assert default_arc(arcs).sense == expected


@pytest.mark.parametrize("arcs, error, message", [
    ([], ArcError, "needs a list"),
    (None, ArcError, "needs a list"),
    (arc("slow"), ArcError, "needs a list"),
    ([arc("slow"), "not an arc"], ArcError, "is not an arc"),
    ([arc("slow"), arc(None, FAST)], ArcError, "has no condition"),
    ([arc("slow"), arc("", FAST)], ArcError, "has no condition"),
    ([arc("slow"), arc("!slow", FAST, related="b")], ArcError, "more than one pin pair"),
    ([arc("slow"), arc("!slow", FAST, pin="p2c")], ArcError, "more than one pin pair"),
    ([arc("slow"), arc("!slow", FAST, kind="three_state_enable")], ArcError, "more than one timing type"),
    ([arc("slow"), arc("!slow", FAST, index_1=[0.1, 0.5, 2.0])], ArcError, "index_1"),
    ([arc("slow"), arc("!slow", FAST, index_2=[1.0, 3.0, 10.5])], ArcError, "index_2"),
    ([arc("slow"), arc("!slow", FAST, tables={"cell_rise": FAST})], ArcError, "holds tables"),
    ([arc("slow"), arc("!slow", FAST, tables={"cell_rise": FAST[:2], "cell_fall": FAST})], TableError,
     "2 rows for 3"),
    ([arc("slow", tables={"cell_rise": [SLOW[0], SLOW[1][:2], SLOW[2]], "cell_fall": SLOW}), arc("!slow", FAST)],
     TableError, "row 2 holds 2 values"),
    ([arc("slow", tables={}), arc("!slow", FAST, tables={})], ArcError, "hold no tables"),
])
def test_bad_conditional_arcs_fail(arcs, error, message):
    print(f"default_arc: fails with {message!r}")
    with pytest.raises(error, match=message) as raised:
        default_arc(arcs)
    if isinstance(arcs, list) and len(arcs) == 2 and error is ArcError and message != "is not an arc":
        assert "when 'slow'" in str(raised.value)


# check_default

def test_clean_default_has_no_findings():
    found = check_default(FOLDER / "clean.lib")
    print(f"check_default: clean case, {found.pairs} pin pair, {len(found)} findings")
    assert found == []
    assert found.pairs == 1


@pytest.mark.parametrize("case, when, point, default, conditional", [
    ("slow_faster", "slow", (0.5, 1.0), 1.19999, 1.2),
    ("fast_faster", "!slow", (0.5, 3.0), 1.699, 1.7),
])
def test_one_faster_entry_is_one_finding(case, when, point, default, conditional):
    found = check_default(FOLDER / f"{case}.lib")
    print(f"check_default: {case} gives {[finding.text for finding in found]}")
    assert len(found) == 1
    finding = found[0]
    assert (finding.cell, finding.pin, finding.related_pin, finding.timing_type) == ("padcell", "pad", "a",
                                                                                     "combinational")
    assert (finding.table, finding.when, (finding.index_1, finding.index_2)) == ("cell_rise", when, point)
    assert (finding.default, finding.conditional) == (default, conditional)
    for part in (f"default {default:g}", f"{conditional:g}", f'"{when}"', "cell_rise", "index_1 0.5",
                 f"index_2 {point[1]:g}", "padcell", "pad", "combinational"):
        assert part in finding.text, part


def bilinear(x, y, x0, x1, y0, y1, q00, q01, q10, q11):
    wx, wy = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return q00 * (1 - wx) * (1 - wy) + q01 * (1 - wx) * wy + q10 * wx * (1 - wy) + q11 * wx * wy


def test_arc_on_its_own_index_is_interpolated():
    print("check_default: the fast arc on its own index, read off the grid in both axes")
    assert check_default(FOLDER / "off_grid.lib") == []
    found = check_default(FOLDER / "off_grid_faster.lib")
    print(f"check_default: off_grid_faster gives {[finding.text for finding in found]}")
    assert len(found) == 1
    finding = found[0]

    # The slow arc at (2.0, 8.0) lies in the last interval of both of its axes
    expected = bilinear(2.0, 8.0, 0.5, 2.5, 3.0, 10.0, 1.55, 3.00, 2.00, 3.80)
    assert finding.conditional == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(3.110714285714286)
    assert (finding.when, finding.index_1, finding.index_2, finding.default) == ("slow", 2.0, 8.0, 3.10971)
    assert "3.11071428571" in finding.text and "3.10971" in finding.text


def test_entry_read_at_the_top_of_an_interval():
    # A blend at 0.5 of index_1 (0.1, 0.5) between 1.5345 and 0.4996 gives 0.49960000000000004
    print("check_default: a default equal to the arc at the top index entry is not faster")
    assert check_default(FOLDER / "top_entry.lib") == []


def test_default_point_just_outside_a_conditional_index():
    found = check_default(FOLDER / "outside.lib")
    print(f"check_default: outside gives {len(found)} findings")
    assert all("outside" in finding.text and finding.conditional is None for finding in found)
    slow = sorted((finding.index_1, finding.index_2) for finding in found if finding.when == "slow")
    fast = sorted((finding.index_1, finding.index_2) for finding in found if finding.when == "!slow")
    assert slow == [(2.5001, 1.0), (2.5001, 3.0), (2.5001, 10.0)]
    assert fast == [(0.1, 1.0), (0.5, 1.0), (2.5001, 1.0)]
    assert len(found) == 6


@pytest.mark.parametrize("case, text", [
    ("no_default", "no default arc"),
    ("two_defaults", "2 default arcs"),
])
def test_group_without_exactly_one_default(case, text):
    found = check_default(FOLDER / f"{case}.lib")
    print(f"check_default: {case} gives {[finding.text for finding in found]}")
    assert len(found) == 1 and text in found[0].text
    assert found.pairs == 1


def test_table_that_the_default_lacks():
    found = check_default(FOLDER / "missing_table.lib")
    print(f"check_default: missing_table gives {len(found)} findings")
    assert sorted((finding.table, finding.when) for finding in found) == [("cell_fall", "!slow"), ("cell_fall", "slow")]
    assert all("has no cell_fall" in finding.text for finding in found)


def test_file_without_conditional_arcs():
    found = check_default(FOLDER / "no_conditional.lib")
    print(f"check_default: no_conditional, {found.pairs} pin pairs")
    assert found == [] and found.pairs == 0


@pytest.mark.parametrize("case, error, message", [
    ("missing", KitError, "not found"),
    ("unterminated", KitError, "is not closed"),
    ("bad_number", KitError, r"bad_number.lib:67: .*value row 2 '1.2, 1.55x, 3' is not a list of numbers"),
    ("bad_shape", TableError, "row 2 holds 2 values for 3 index_2 entries"),
    ("no_template", KitError, "does not declare"),
    ("variables", KitError, "indexed by"),
])
def test_unreadable_file_fails(case, error, message):
    print(f"check_default: {case} raises")
    with pytest.raises(error, match=message):
        check_default(FOLDER / f"{case}.lib")


# Command

def command(*cases):
    if not PYTHON.is_file():
        pytest.fail(f"{PYTHON} is missing")
    paths = [str(FOLDER / f"{case}.lib") for case in cases]
    return subprocess.run([str(PYTHON), "-m", "padmodels.arcs", "check-default", *paths], capture_output=True,
                          text=True, timeout=60)


@pytest.mark.parametrize("cases, code, last", [
    (("clean",), 0, "check_default: 0 findings in 1 files, 1 pin pairs with conditional arcs"),
    (("no_conditional",), 0, "check_default: 0 findings in 1 files, 0 pin pairs with conditional arcs"),
    (("slow_faster",), 1, "check_default: 1 findings in 1 files, 1 pin pairs with conditional arcs"),
    (("clean", "fast_faster", "no_conditional"), 1,
     "check_default: 1 findings in 3 files, 2 pin pairs with conditional arcs"),
    (("bad_number",), 1, "check_default: 0 findings in 0 files, 0 pin pairs with conditional arcs"),
    (("clean", "unterminated"), 1, "check_default: 0 findings in 1 files, 1 pin pairs with conditional arcs"),
])
def test_command_exit_code(cases, code, last):
    result = command(*cases)
    print(f"command: {' '.join(cases)} exits {result.returncode}")
    lines = result.stdout.strip().split("\n")
    assert result.returncode == code, result.stdout + result.stderr
    assert lines[-1] == last
    for case in cases:
        assert f"check_default: reading {FOLDER / case}.lib" in result.stdout


def test_command_output():
    result = command("no_conditional", "fast_faster", "bad_number")
    print("command: per-file lines, finding text and error")
    assert "no_conditional.lib: no conditional arcs, so nothing to compare (0 pin pairs)" in result.stdout
    assert "fast_faster.lib: 1 pin pairs with conditional arcs, 1 findings" in result.stdout
    assert 'default 1.699 is faster than 1.7 of the arc when "!slow"' in result.stdout
    assert "bad_number.lib: error:" in result.stderr and "not a list of numbers" in result.stderr
    assert "check_default: 1 of 3 files could not be read" in result.stdout
    assert result.returncode == 1
