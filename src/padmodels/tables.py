# NLDM table lookup

import bisect
import math
from dataclasses import dataclass, field

from .errors import PadModelsError


class TableError(PadModelsError):
    """A table that does not fit its index, or a lookup outside it."""


@dataclass
class ArcTables:
    related: str
    pin: str
    kind: str
    sense: str
    index_1: list
    index_2: list
    tables: dict = field(default_factory=dict)
    when: str = None
    sdf_cond: str = None
    added_1: list = field(default_factory=list)
    added_2: list = field(default_factory=list)
    left_out: list = field(default_factory=list)
    refined: str = None
    refinement: object = None
    cost: dict = field(default_factory=dict)


def check_shape(index_1, index_2, values, where=""):
    """Fail unless values holds one row per index_1 entry and one column per index_2 entry."""
    prefix = f"{where}: " if where else ""
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if not index:
            raise TableError(f"{prefix}{name} is empty")
        if any(not math.isfinite(value) for value in index):
            raise TableError(f"{prefix}{name} {list(index)} holds a value that is not a number")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise TableError(f"{prefix}{name} {list(index)} does not rise")
    if len(values) != len(index_1):
        raise TableError(f"{prefix}{len(values)} rows for {len(index_1)} index_1 entries")
    for number, row in enumerate(values, 1):
        if len(row) != len(index_2):
            raise TableError(f"{prefix}row {number} holds {len(row)} values for {len(index_2)} index_2 entries")
        if any(not math.isfinite(value) for value in row):
            raise TableError(f"{prefix}row {number} holds a value that is not a number")


def _interval(index, value, axis, where):
    """Lower entry of the interval that holds value, and the share of the way across it."""
    if len(index) == 1:
        if value != index[0]:
            raise TableError(f"{where}{axis} {value:g} lies off its single index entry {index[0]:g}")
        return 0, 0.0
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{where}{axis} {value:g} lies outside the index range {index[0]:g} to {index[-1]:g}")
    lower = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def inside(index, value):
    return index[0] <= value <= index[-1]


def interpolate(index_1, index_2, values, first, second, where=""):
    """Bilinear interpolation of a table at (first, second); a point outside the index range fails."""
    check_shape(index_1, index_2, values, where)
    prefix = f"{where}: " if where else ""
    row, across_1 = _interval(index_1, first, "index_1 value", prefix)
    column, across_2 = _interval(index_2, second, "index_2 value", prefix)

    # Blend along index_2 on both rows, then along index_1
    def along(row_values):
        if len(index_2) == 1:
            return row_values[0]
        return row_values[column] + across_2 * (row_values[column + 1] - row_values[column])

    low = along(values[row])
    if len(index_1) == 1:
        return low
    return low + across_1 * (along(values[row + 1]) - low)


# Arc bound of a delay or slew against ngspice: 5% or 2 ps, whichever is larger
BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12


def bound_ratio(value, simulated):
    """|value - ngspice| over the arc bound; both in seconds."""
    if not (math.isfinite(value) and math.isfinite(simulated)):
        raise TableError(f"the table gives {value} and ngspice {simulated}, which cannot be compared")
    return abs(value - simulated) / max(BOUND_SHARE * abs(simulated), BOUND_FLOOR)
