# Agreement of two runs of the same points

import math

from ..errors import PadModelsError

# Two runs of one point agree when they differ by no more than 0.5 ps or by no more than 0.1%
ABSOLUTE = 0.5e-12
SHARE = 0.001


class AgreementError(PadModelsError):
    pass


def _seconds(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise AgreementError(f"{where} is {value!r}, not a positive time in seconds")
    return float(value)


def compare(first, second, names=("first", "second")):
    """Every entry of two {key: seconds} maps with its difference, and the entries past both limits.

    Returns (rows, misses); a row is (key, first, second, difference, share of the first)."""
    if not first:
        raise AgreementError(f"the {names[0]} run gave no entries")
    only = sorted(set(first) ^ set(second), key=str)
    if only:
        raise AgreementError(f"entries in one run only: {', '.join(map(str, only[:5]))}"
                             + (f" and {len(only) - 5} more" if len(only) > 5 else ""))
    rows, misses = [], []
    for key in sorted(first, key=str):
        one = _seconds(first[key], f"{names[0]} {key}")
        other = _seconds(second[key], f"{names[1]} {key}")
        difference = other - one
        row = (key, one, other, difference, difference / one)
        rows.append(row)
        if abs(difference) > ABSOLUTE and abs(difference) > SHARE * one:
            misses.append(row)
    return rows, misses


def worst(rows):
    """The row with the largest difference in seconds, and the row with the largest share."""
    if not rows:
        raise AgreementError("no rows to take the worst of")
    by_time = max(rows, key=lambda row: abs(row[3]))
    by_share = max(rows, key=lambda row: abs(row[4]))
    return by_time, by_share
