# Agreement of two runs of the same points

import math

import pytest

from padmodels.checks.agreement import ABSOLUTE, SHARE, AgreementError, compare, worst

PS = 1e-12


def test_equal_runs_agree():
    rows, misses = compare({"a": 100 * PS, "b": 2e-9}, {"a": 100 * PS, "b": 2e-9})
    assert len(rows) == 2 and not misses


@pytest.mark.parametrize("sign", [1, -1])
def test_small_value_just_inside_half_a_picosecond_agrees(sign):
    # At 100 ps, 0.1% is 0.1 ps, so the 0.5 ps limit decides
    _, misses = compare({"a": 100 * PS}, {"a": 100 * PS + sign * 0.99 * ABSOLUTE})
    assert not misses


@pytest.mark.parametrize("sign", [1, -1])
def test_small_value_just_past_half_a_picosecond_misses(sign):
    _, misses = compare({"a": 100 * PS}, {"a": 100 * PS + sign * 1.01 * ABSOLUTE})
    assert [row[0] for row in misses] == ["a"]


@pytest.mark.parametrize("sign", [1, -1])
def test_large_value_just_inside_a_tenth_of_a_percent_agrees(sign):
    # At 10 ns, 0.1% is 10 ps, so the share decides
    _, misses = compare({"a": 10e-9}, {"a": 10e-9 * (1 + sign * 0.99 * SHARE)})
    assert not misses


@pytest.mark.parametrize("sign", [1, -1])
def test_large_value_just_past_a_tenth_of_a_percent_misses(sign):
    rows, misses = compare({"a": 10e-9}, {"a": 10e-9 * (1 + sign * 1.01 * SHARE)})
    assert len(misses) == 1
    assert math.isclose(misses[0][4], sign * 1.01 * SHARE, rel_tol=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_the_largest_difference_in_either_order(order):
    first = {"a": 1e-9, "b": 10e-9}
    second = {"a": 1e-9 + 3 * PS, "b": 10e-9 - 5 * PS}
    if order:
        first, second = second, first
    rows, _ = compare(first, second)
    by_time, by_share = worst(rows)
    assert by_time[0] == "b"
    assert by_share[0] == "a"


@pytest.mark.parametrize("first, second", [
    ({"a": 1e-9}, {"b": 1e-9}),
    ({"a": 1e-9, "b": 2e-9}, {"a": 1e-9}),
    ({"a": 1e-9}, {"a": 1e-9, "b": 2e-9}),
    ({}, {}),
    ({"a": float("nan")}, {"a": 1e-9}),
    ({"a": 1e-9}, {"a": "1e-9"}),
    ({"a": 0.0}, {"a": 1e-9}),
    ({"a": 1e-9}, {"a": -1e-9}),
    ({"a": 1e-9}, {"a": None}),
])
def test_missing_or_garbled_entries_fail(first, second):
    with pytest.raises(AgreementError):
        compare(first, second)


def test_worst_of_nothing_fails():
    with pytest.raises(AgreementError):
        worst([])
