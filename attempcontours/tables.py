"""Two-index lookup tables."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class TableError(ValueError):
    pass


def _index(name: str, values) -> np.ndarray:
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{name} is {values!r}, expected a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise TableError(f"{name} must be a non-empty 1-D list, found shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise TableError(f"{name} holds a non-finite value: {array.tolist()}")
    if np.any(np.diff(array) <= 0):
        raise TableError(f"{name} is not strictly increasing: {array.tolist()}")
    return array


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = _index("index_1", self.index_1)
        self.index_2 = _index("index_2", self.index_2)
        try:
            self.values = np.array(self.values, dtype=float)
        except (TypeError, ValueError):
            raise TableError(f"values are not a grid of numbers: {self.values!r}") from None
        expected = (self.index_1.size, self.index_2.size)
        if self.values.shape != expected:
            raise TableError(f"values have shape {self.values.shape}, expected {expected} from the indices")
        if not np.all(np.isfinite(self.values)):
            rows, columns = np.nonzero(~np.isfinite(self.values))
            raise TableError(f"values hold a non-finite entry at [{rows[0]}, {columns[0]}]")


def _interval(index: np.ndarray, x: float) -> tuple[int, float]:
    """Lower point of the interval used for x, and x's fraction along it."""
    # Clamp to the first or last interval so that outside points extrapolate linearly.
    last = index.size - 1
    if x <= index[0]:
        lower = 0
    elif x >= index[last]:
        lower = last - 1
    else:
        lower = int(np.searchsorted(index, x, side="right")) - 1
    return lower, (x - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(table: Table, x1: float, x2: float) -> float:
    """Bilinear lookup with linear extrapolation past the edges, as OpenSTA does."""
    for name, x in (("x1", x1), ("x2", x2)):
        if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)) or not math.isfinite(x):
            raise TableError(f"{name} is {x!r}, expected a finite number")
    values = table.values

    # Handle single-point axes
    if table.index_1.size == 1 and table.index_2.size == 1:
        return float(values[0, 0])
    if table.index_1.size == 1:
        lower, fraction = _interval(table.index_2, x2)
        return float((1 - fraction) * values[0, lower] + fraction * values[0, lower + 1])
    if table.index_2.size == 1:
        lower, fraction = _interval(table.index_1, x1)
        return float((1 - fraction) * values[lower, 0] + fraction * values[lower + 1, 0])

    # Weight the four corners
    row, dx1 = _interval(table.index_1, x1)
    column, dx2 = _interval(table.index_2, x2)
    return float(
        (1 - dx1) * (1 - dx2) * values[row, column]
        + dx1 * (1 - dx2) * values[row + 1, column]
        + dx1 * dx2 * values[row + 1, column + 1]
        + (1 - dx1) * dx2 * values[row, column + 1]
    )


def between_points(index) -> np.ndarray:
    """Mid-points of every interval of an index."""
    array = _index("index", index)
    return (array[:-1] + array[1:]) / 2


def insert_points(index, points) -> np.ndarray:
    """Sorted union of an index and extra points."""
    array = _index("index", index)
    try:
        extra = np.array(points, dtype=float).ravel()
    except (TypeError, ValueError):
        raise TableError(f"points are {points!r}, expected a list of numbers") from None
    if not np.all(np.isfinite(extra)):
        raise TableError(f"points hold a non-finite value: {extra.tolist()}")
    return np.union1d(array, extra)
