"""NLDM tables: a table on its own index grid and bilinear interpolation."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..core.errors import OlraError


@dataclass(frozen=True)
class Table:
    """values[i][j] at index_1[i] (input_net_transition, ns), index_2[j] (total_output_net_capacitance, pF)."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]
    origin: str = field(default="", compare=False)   # "kit <file>" for a table read from the kit

    def __post_init__(self):
        try:
            object.__setattr__(self, "index_1", tuple(float(x) for x in self.index_1))
            object.__setattr__(self, "index_2", tuple(float(x) for x in self.index_2))
            object.__setattr__(self, "values", tuple(tuple(float(v) for v in row) for row in self.values))
        except (TypeError, ValueError) as err:
            raise OlraError(f"table {self.origin}: not numbers: {err}") from None
        check_table(self)


def check_table(table: Table) -> None:
    """At least 2 points per axis, strictly increasing indices, values of shape len(index_1) x len(index_2)."""
    for axis in ("index_1", "index_2"):
        index = getattr(table, axis)
        if len(index) < 2:
            raise OlraError(f"table {table.origin}: {axis} has {len(index)} point(s); NLDM needs 2 or more")
        for k in range(1, len(index)):
            if not index[k] > index[k - 1]:
                raise OlraError(f"table {table.origin}: {axis} not increasing at point {k} "
                                f"({index[k - 1]!r} then {index[k]!r})")
    shape = (len(table.values), {len(row) for row in table.values})
    if shape != (len(table.index_1), {len(table.index_2)}):
        raise OlraError(f"table {table.origin}: values have {shape[0]} rows of {sorted(shape[1])} points; "
                        f"index_1 x index_2 is {len(table.index_1)} x {len(table.index_2)}")
    if not all(math.isfinite(v) for row in table.values for v in row):
        raise OlraError(f"table {table.origin}: a value is not a finite number")


def _interval(index: tuple[float, ...], x: float) -> tuple[int, float]:
    """Interval k (index[k]..index[k+1]) holding x, the edge one outside; and x's fraction in it."""
    k = 0
    while k < len(index) - 2 and x > index[k + 1]:
        k += 1
    return k, (x - index[k]) / (index[k + 1] - index[k])


def interpolate(table: Table, x1: float, x2: float) -> float:
    """NLDM bilinear interpolation at (x1 ns, x2 pF); outside the grid, linear from the edge interval."""
    i, t = _interval(table.index_1, x1)
    j, u = _interval(table.index_2, x2)
    v = table.values
    return ((1 - t) * (1 - u) * v[i][j] + (1 - t) * u * v[i][j + 1]
            + t * (1 - u) * v[i + 1][j] + t * u * v[i + 1][j + 1])
