"""The hot-carrier delay paper's discharge model with a measured I-V curve.

The paper's model discharges a load C from VDD through the NMOS under a step input; with the
two-piece I-V (VDD/R5 in the pentode part, V/R3 in the triode part) it gives tpd (90% to 10%) and
the time of the 50% point in closed form (ageing.sakurai). The same times follow for any I-V curve:

    t(a -> b) = C · integral from b·VDD to a·VDD of dV / I(V)

Here I(V) is the DC current of the output's pull-down network, swept fresh and with the emulation
resistors of a level (ΔR3/R3). The relative change of each time over the level is that level's
measured sensitivity: Sm for tpd (90% to 10%), S50m for the 50% point. With the two-piece I-V they
equal the closed forms S and S50 (tests/test_quasistatic.py).
"""
from __future__ import annotations

import numpy as np


def _curve(text: str) -> tuple[np.ndarray, np.ndarray]:
    rows = [ln.split() for ln in text.splitlines() if ln.strip()]
    data = np.array([[float(a), float(b)] for a, b in rows])
    return data[:, 0], data[:, 1]


def discharge_time(v: np.ndarray, i: np.ndarray, lo: float, hi: float, n: int = 2001) -> float:
    """integral of dV / I(V) from lo to hi volts (seconds per farad); I must be positive there."""
    grid = np.linspace(lo, hi, n)
    cur = np.interp(grid, v, i)
    if not np.all(cur > 0):
        raise ValueError(f"the network current is not positive between {lo:g} V and {hi:g} V")
    return float(np.trapezoid(1.0 / cur, grid))


def sensitivities(v0, i0, v1, i1, vdd: float, level: float) -> tuple[float, float]:
    """(Sm, S50m): relative change of tpd (90% to 10%) and of the 50% time over the level."""
    if level <= 0:
        raise ValueError(f"level {level} must be positive")
    tpd0 = discharge_time(v0, i0, 0.1 * vdd, 0.9 * vdd)
    tpd1 = discharge_time(v1, i1, 0.1 * vdd, 0.9 * vdd)
    t50_0 = discharge_time(v0, i0, 0.5 * vdd, vdd)
    t50_1 = discharge_time(v1, i1, 0.5 * vdd, vdd)
    return (tpd1 / tpd0 - 1.0) / level, (t50_1 / t50_0 - 1.0) / level


def sensitivities_from_sweeps(fresh_text: str, aged_text: str, vdd: float, level: float):
    v0, i0 = _curve(fresh_text)
    v1, i1 = _curve(aged_text)
    return sensitivities(v0, i0, v1, i1, vdd, level)
