"""Grids of delay and slew tables, and their refinement between points (design review D7).

A table is checked between its index values by simulation. Where linear interpolation misses the
simulated value by more than 2% or 1 ps (the larger of the two), the interval is split at its
middle. At most three splits per axis are made, counted; an arc that still misses is left out.
"""
from __future__ import annotations

from dataclasses import dataclass



SPLIT_PCT = 2.0       # interpolation target between points, percent of the simulated value
SPLIT_PS = 1.0        # the same in ps, where this is the larger
MAX_SPLITS = 3        # per axis


def miss(table_value: float, simulated: float, pct: float = SPLIT_PCT, ps: float = SPLIT_PS) -> float:
    """How far a table value lies beyond its bound, in ps (negative or zero: within)."""
    bound = max(abs(simulated) * pct / 100.0, ps)
    return abs(table_value - simulated) - bound


@dataclass(frozen=True)
class Check:
    """A point between index values: the axis it checks (1, 2 or 0 for both) and the intervals."""

    x1: float
    x2: float
    axis: int
    i: int          # interval on axis 1 (or -1)
    j: int          # interval on axis 2 (or -1)


def check_points(idx1, idx2) -> list[Check]:
    """Middles of each interval of axis 1 at the first and last column, of axis 2 at the first and
    last row, and the centres of the diagonal cells."""
    idx1 = list(idx1)
    idx2 = list(idx2)
    out: list[Check] = []
    for i in range(len(idx1) - 1):
        m = 0.5 * (idx1[i] + idx1[i + 1])
        for j in (0, len(idx2) - 1):
            out.append(Check(m, idx2[j], 1, i, -1))
    for j in range(len(idx2) - 1):
        m = 0.5 * (idx2[j] + idx2[j + 1])
        for i in (0, len(idx1) - 1):
            out.append(Check(idx1[i], m, 2, -1, j))
    for k in range(min(len(idx1), len(idx2)) - 1):
        out.append(Check(0.5 * (idx1[k] + idx1[k + 1]), 0.5 * (idx2[k] + idx2[k + 1]), 0, k, k))
    return out


def failing_intervals(checks: list[Check], misses: list[float]) -> tuple[set[int], set[int]]:
    """Intervals to split on each axis, from checks whose miss is positive."""
    split1: set[int] = set()
    split2: set[int] = set()
    for c, m in zip(checks, misses):
        if m <= 0:
            continue
        if c.axis in (1, 0):
            split1.add(c.i)
        if c.axis in (2, 0):
            split2.add(c.j)
    return split1, split2


def split(idx, intervals: set[int]) -> list[float]:
    """Insert the middle of each named interval."""
    idx = [float(v) for v in idx]
    out: list[float] = []
    for k, v in enumerate(idx):
        out.append(v)
        if k in intervals and k + 1 < len(idx):
            out.append(0.5 * (v + idx[k + 1]))
    return out


class SplitLimit(RuntimeError):
    """More splits than allowed on an axis."""


def refine_step(idx1, idx2, checks, misses, splits_done: tuple[int, int]):
    """One refinement step: new indices and the split counts, or SplitLimit past three per axis."""
    s1, s2 = failing_intervals(checks, misses)
    n1 = splits_done[0] + len(s1)
    n2 = splits_done[1] + len(s2)
    if n1 > MAX_SPLITS or n2 > MAX_SPLITS:
        raise SplitLimit(f"refinement needs {n1} splits on axis 1 and {n2} on axis 2 "
                         f"(at most {MAX_SPLITS} per axis)")
    return split(idx1, s1), split(idx2, s2), (n1, n2)
