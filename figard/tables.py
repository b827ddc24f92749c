from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple  # empty for a table of one variable, whose rows then hold one value each
    values: tuple  # values[i][j] at index_1[i], index_2[j]

    def __post_init__(self):
        rows = len(self.values)
        columns = len(self.index_2) or 1
        if rows != len(self.index_1) or any(len(row) != columns for row in self.values):
            raise ValueError(f"table is {rows} rows against {len(self.index_1)} x {len(self.index_2)} indices")
        if not np.all(np.isfinite(np.asarray(self.values, dtype=float))):
            raise ValueError("table holds a value that is not finite")

    @classmethod
    def from_grid(cls, index_1, index_2, grid):
        return cls(tuple(float(x) for x in index_1), tuple(float(x) for x in index_2),
                   tuple(tuple(float(v) for v in row) for row in grid))

    @classmethod
    def from_vector(cls, index_1, values):
        return cls(tuple(float(x) for x in index_1), (), tuple((float(v),) for v in values))

    def array(self):
        return np.asarray(self.values, dtype=float)

    @property
    def one_dimensional(self):
        return not self.index_2


def _bracket(index, x):
    """Interval of a sorted index that holds x; the end intervals extend outwards."""
    position = int(np.searchsorted(index, x, side="right")) - 1
    return min(max(position, 0), len(index) - 2)


def linear(table, x):
    """Linear interpolation of a table of one variable, extrapolating outside the grid."""
    if not table.one_dimensional:
        raise ValueError("linear interpolation needs a table of one variable")
    index_1 = np.asarray(table.index_1, dtype=float)
    if len(index_1) < 2:
        raise ValueError("linear interpolation needs at least two points")
    values = table.array()[:, 0]
    i = _bracket(index_1, x)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    return float((1 - u) * values[i] + u * values[i + 1])


def bilinear(table, x, y):
    """Bilinear interpolation as OpenSTA does it, extrapolating linearly outside the grid."""
    if table.one_dimensional:
        raise ValueError("bilinear interpolation needs a table of two variables")
    index_1 = np.asarray(table.index_1, dtype=float)
    index_2 = np.asarray(table.index_2, dtype=float)
    values = table.array()
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("bilinear interpolation needs at least two points on each axis")
    i = _bracket(index_1, x)
    j = _bracket(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def table_value(table, point):
    """The table interpolated at a point (x,) of a table of one variable or (x, y) of two."""
    return linear(table, point[0]) if table.one_dimensional else bilinear(table, *point)
