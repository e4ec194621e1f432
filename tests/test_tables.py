"""Lookup table tests."""

import math

import numpy as np
import pytest

from attempcontours.tables import Table, TableError, between_points, insert_points, interpolate

INDEX_1 = [0.5, 1.0, 2.5]
INDEX_2 = [0.1, 0.3, 0.6, 1.2]

# Corners all differ and follow no plane, so a wrong interval or axis order changes the answer.
VALUES = [
    [1.00, 2.50, 4.10, 3.20],
    [0.70, 5.30, 2.20, 6.60],
    [3.90, 1.40, 7.70, 2.80],
]


@pytest.fixture
def table():
    return Table(np.array(INDEX_1), np.array(INDEX_2), np.array(VALUES))


def bilinear(x1, x2, row, column):
    """Weight the corners of cell (row, column) of VALUES."""
    x1_low, x1_high = INDEX_1[row], INDEX_1[row + 1]
    x2_low, x2_high = INDEX_2[column], INDEX_2[column + 1]
    t = (x1 - x1_low) / (x1_high - x1_low)
    u = (x2 - x2_low) / (x2_high - x2_low)
    return (
        (1 - t) * (1 - u) * VALUES[row][column]
        + t * (1 - u) * VALUES[row + 1][column]
        + t * u * VALUES[row + 1][column + 1]
        + (1 - t) * u * VALUES[row][column + 1]
    )


@pytest.mark.parametrize(
    "x1, x2, row, column, wrong_row, wrong_column",
    [
        (0.8, 0.45, 0, 1, 1, 1),
        (1.7, 0.9, 1, 2, 0, 1),
        (3.0, 0.05, 1, 0, 0, 1),
        (0.2, 1.5, 0, 2, 1, 1),
        (2.9, 2.0, 1, 2, 1, 1),
        (0.1, -0.2, 0, 0, 1, 0),
    ],
    ids=["inside", "last_interval", "above_and_below", "below_and_above", "above_both", "below_both"],
)
def test_interpolation_against_formula(table, x1, x2, row, column, wrong_row, wrong_column):
    expected = bilinear(x1, x2, row, column)
    found = interpolate(table, x1, x2)
    print(f"({x1}, {x2}) -> {found:.9f}, cell ({row}, {column})")
    assert found == pytest.approx(expected, abs=1e-9), f"({x1}, {x2}) gave {found}, expected {expected}"

    # Show that a neighbouring cell or swapped axes would have been caught
    assert abs(bilinear(x1, x2, wrong_row, wrong_column) - expected) > 1e-3
    swapped = Table(np.array(INDEX_2), np.array(INDEX_1), np.array(VALUES).T)
    assert interpolate(swapped, x2, x1) == pytest.approx(expected, abs=1e-9)
    assert abs(interpolate(table, x2, x1) - expected) > 1e-3


def test_grid_points_exact(table):
    for row, x1 in enumerate(INDEX_1):
        for column, x2 in enumerate(INDEX_2):
            found = interpolate(table, x1, x2)
            assert found == VALUES[row][column], f"grid point ({x1}, {x2}) gave {found}, stored {VALUES[row][column]}"


def test_single_point_axis():
    table = Table(np.array([0.4]), np.array(INDEX_2), np.array([VALUES[1]]))
    assert interpolate(table, 9.0, 0.45) == pytest.approx((5.30 + 2.20) / 2, abs=1e-9)
    assert interpolate(table, 9.0, 1.8) == pytest.approx(6.60 + (6.60 - 2.20), abs=1e-9)
    single = Table(np.array([0.4]), np.array([0.2]), np.array([[3.5]]))
    assert interpolate(single, -1.0, 5.0) == 3.5


# One column and one row, entries all differ
COLUMN = [2.50, 5.30, 1.40]
ROW = [0.70, 5.30, 2.20, 6.60]


@pytest.mark.parametrize(
    "x1, x2, expected",
    [(0.8, 0.45, 4.18), (1.7, 0.05, 3.48), (2.2, 1.5, 2.18), (3.0, -0.2, 0.10), (0.2, 0.9, 0.82)],
    ids=["first_interval", "last_interval", "last_interval_far", "above", "below"],
)
def test_single_column_interpolates_along_index_1(x1, x2, expected):
    table = Table(np.array(INDEX_1), np.array([0.3]), np.array([[value] for value in COLUMN]))
    found = interpolate(table, x1, x2)
    print(f"one column ({x1}, {x2}) -> {found:.9f}")
    assert found == pytest.approx(expected, abs=1e-9), f"({x1}, {x2}) gave {found}, expected {expected}"
    assert interpolate(table, x1, 0.3) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "x1, x2, expected",
    [(0.8, 0.2, 3.00), (1.7, 0.9, 4.40), (2.2, 1.1, 2.20 + 4.40 * 5 / 6), (3.0, 1.8, 11.00), (0.2, 0.05, -0.45)],
    ids=["first_interval", "last_interval", "last_interval_far", "above", "below"],
)
def test_single_row_interpolates_along_index_2(x1, x2, expected):
    table = Table(np.array([0.4]), np.array(INDEX_2), np.array([ROW]))
    found = interpolate(table, x1, x2)
    print(f"one row ({x1}, {x2}) -> {found:.9f}")
    assert found == pytest.approx(expected, abs=1e-9), f"({x1}, {x2}) gave {found}, expected {expected}"
    assert interpolate(table, 0.4, x2) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "index_1, index_2, values",
    [
        (INDEX_1, INDEX_2, [row[:] for row in VALUES[:2]] + [[3.90, 1.40, math.nan, 2.80]]),
        (INDEX_1, INDEX_2, [row[:] for row in VALUES[:2]] + [[3.90, 1.40, math.inf, 2.80]]),
        ([0.5, 2.5, 1.0], INDEX_2, VALUES),
        (INDEX_1, [0.1, 0.3, 0.3, 1.2], VALUES),
        (INDEX_1, [0.1, math.nan, 0.6, 1.2], VALUES),
        (INDEX_1, INDEX_2, np.array(VALUES).T),
        (INDEX_1, INDEX_2, VALUES[:2]),
        (INDEX_1, INDEX_2, np.array(VALUES).ravel()),
        ([], INDEX_2, np.zeros((0, 4))),
        ([[0.5, 1.0, 2.5]], INDEX_2, VALUES),
        (INDEX_1, INDEX_2, [["a", "b", "c", "d"]] * 3),
    ],
    ids=[
        "nan_value",
        "infinite_value",
        "decreasing_index_1",
        "repeated_index_2",
        "nan_index_2",
        "transposed_values",
        "missing_row",
        "flat_values",
        "empty_index_1",
        "nested_index_1",
        "text_values",
    ],
)
def test_garbled_table_fails(index_1, index_2, values):
    with pytest.raises(TableError):
        Table(index_1, index_2, values)


@pytest.mark.parametrize("x1, x2", [(math.nan, 0.3), (1.0, math.inf), ("1.0", 0.3), (None, 0.3)])
def test_garbled_lookup_fails(table, x1, x2):
    with pytest.raises(TableError):
        interpolate(table, x1, x2)


def test_between_points():
    assert between_points(INDEX_1).tolist() == [0.75, 1.75]
    assert between_points([2.0]).tolist() == []
    with pytest.raises(TableError):
        between_points([1.0, 0.5])


def test_insert_points():
    merged = insert_points([1.0, 2.0, 4.0], [3.0, 2.0, 0.5, 5.0])
    print(f"merged index {merged.tolist()}")
    assert merged.tolist() == [0.5, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert insert_points(INDEX_1, between_points(INDEX_1)).tolist() == [0.5, 0.75, 1.0, 1.75, 2.5]
    with pytest.raises(TableError):
        insert_points([1.0, 2.0], [math.nan])
    with pytest.raises(TableError):
        insert_points([2.0, 1.0], [1.5])
