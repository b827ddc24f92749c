from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple  # values[i][j] at index_1[i], index_2[j]

    def __post_init__(self):
        rows = len(self.values)
        if rows != len(self.index_1) or any(len(row) != len(self.index_2) for row in self.values):
            raise ValueError(f"table is {rows} rows against {len(self.index_1)} x {len(self.index_2)} indices")
        if not np.all(np.isfinite(np.asarray(self.values, dtype=float))):
            raise ValueError("table holds a value that is not finite")

    @classmethod
    def from_grid(cls, index_1, index_2, grid):
        return cls(tuple(float(x) for x in index_1), tuple(float(x) for x in index_2),
                   tuple(tuple(float(v) for v in row) for row in grid))

    def array(self):
        return np.asarray(self.values, dtype=float)
