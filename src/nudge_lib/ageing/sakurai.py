"""Closed forms of the hot-carrier delay paper, section "Model for Circuit Degradation".

An NMOS discharging a load C is modelled as a current source VDD/R5 (pentode region) from
0.9·VDD down to x·VDD, then a resistor R3 (triode region) down to 0.1·VDD, with x = R3/R5.
tpd is the output's fall from 90% to 10% under a step input:

    tpd/(C·R5) = 0.9 + x·ln(10x/e)
    S = (Δtpd/tpd)/(ΔR3/R3) = x·ln(10x) / (0.9 + x·ln(10x/e))

The derivation holds for 0.1 < x < 0.9; outside that range every function here raises
RangeError, never clamps.

The same model gives the time of the 50% point from the start of the fall (a step input):
pentode from VDD; while x <= 0.5 the 50% point lies in the pentode part and does not depend on R3,
t50/(C·R5) = 0.5; for x > 0.5, t50/(C·R5) = 1 - x + x·ln(2x). Its sensitivity S50 is 0 for
x <= 0.5 and x·ln(2x) / (1 - x + x·ln(2x)) above.
"""
from __future__ import annotations

import math

X_MIN = 0.1
X_MAX = 0.9


class RangeError(ValueError):
    """x = R3/R5 outside the model's range 0.1 < x < 0.9."""


def check_x(x: float) -> float:
    if not (X_MIN < x < X_MAX) or math.isnan(x):
        raise RangeError(f"x = R3/R5 = {x:.4g} is outside the model's range {X_MIN} < x < {X_MAX}")
    return x


def tpd_norm(x: float) -> float:
    """tpd/(C·R5) = 0.9 + x·ln(10x/e)."""
    check_x(x)
    return 0.9 + x * math.log(10.0 * x / math.e)


def sensitivity(x: float) -> float:
    """S = (Δtpd/tpd)/(ΔR3/R3) = x·ln(10x) / (0.9 + x·ln(10x/e))."""
    check_x(x)
    return x * math.log(10.0 * x) / tpd_norm(x)


def t50_norm(x: float) -> float:
    """Time of the 50% point from the start of the fall, over C·R5."""
    check_x(x)
    if x <= 0.5:
        return 0.5
    return 1.0 - x + x * math.log(2.0 * x)


def sensitivity_50(x: float) -> float:
    """(Δt50/t50)/(ΔR3/R3): zero while the 50% point lies in the pentode part (x <= 0.5)."""
    check_x(x)
    if x <= 0.5:
        return 0.0
    return x * math.log(2.0 * x) / t50_norm(x)
