# Bilinear table lookup

import pytest

from padmodels.tables import TableError, interpolate

# Slews down the rows, loads across; every corner and every interval differs
SLEWS = [0.1, 0.5, 2.5]
LOADS = [1.0, 3.0, 10.0]
VALUES = [[1.0, 2.0, 5.0],
          [1.5, 2.9, 7.1],
          [3.0, 4.4, 11.0]]


def by_hand(x, y, x0, x1, y0, y1, q00, q01, q10, q11):
    """Textbook bilinear form, written apart from the product code."""
    wx, wy = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return q00 * (1 - wx) * (1 - wy) + q01 * (1 - wx) * wy + q10 * wx * (1 - wy) + q11 * wx * wy


def test_grid_points_return_the_table():
    print("table: every grid point reads back its own entry")
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[row][column])


def test_off_grid_in_both_axes_first_interval():
    expected = by_hand(0.3, 2.0, 0.1, 0.5, 1.0, 3.0, 1.0, 2.0, 1.5, 2.9)
    assert interpolate(SLEWS, LOADS, VALUES, 0.3, 2.0) == pytest.approx(expected)
    assert expected == pytest.approx(1.85)


def test_off_grid_in_the_last_interval_of_both_axes():
    expected = by_hand(2.0, 8.0, 0.5, 2.5, 3.0, 10.0, 2.9, 7.1, 4.4, 11.0)
    assert interpolate(SLEWS, LOADS, VALUES, 2.0, 8.0) == pytest.approx(expected)


def test_corners_are_not_swapped():
    # Rows follow index_1 and columns index_2, so a transposed lookup would read 5.0 here
    assert interpolate(SLEWS, LOADS, VALUES, 2.5, 1.0) == 3.0
    assert interpolate(SLEWS, LOADS, VALUES, 0.1, 10.0) == 5.0


def test_last_index_entries_are_inside():
    assert interpolate(SLEWS, LOADS, VALUES, 2.5, 10.0) == pytest.approx(11.0)


@pytest.mark.parametrize("slew, load", [(2.5001, 5.0), (0.0999, 5.0), (1.0, 10.001), (1.0, 0.999)])
def test_just_outside_the_range_fails(slew, load):
    with pytest.raises(TableError, match="outside the index range"):
        interpolate(SLEWS, LOADS, VALUES, slew, load)


@pytest.mark.parametrize("values, message", [
    (VALUES[:2], "2 rows for 3"),
    ([VALUES[0], VALUES[1][:2], VALUES[2]], "row 2 holds 2 values"),
    ([VALUES[0], VALUES[1], [3.0, float("nan"), 11.0]], "not a number"),
])
def test_garbled_table_fails(values, message):
    with pytest.raises(TableError, match=message):
        interpolate(SLEWS, LOADS, values, 1.0, 5.0)


def test_index_that_does_not_rise_fails():
    with pytest.raises(TableError, match="does not rise"):
        interpolate([0.1, 0.1, 2.5], LOADS, VALUES, 1.0, 5.0)
