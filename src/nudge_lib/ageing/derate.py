"""Per-arc derate of the falling tables (the hot-carrier delay paper, "Model for Circuit Degradation").

Each timing arc whose output falls takes S of the devices that pull that output down:

    fall_transition_aged = fall_transition_fresh × (1 + S·ΔR3/R3)

cell_fall takes one of two derates, both measured for each arc against direct runs on grid points
at 5, 10 and 20% (the choice runs, ageing.study.choose_cell_fall); the one with the smaller worst
error is fixed for that arc, and the held-out levels judge it:

    "S"   the same S as fall_transition;
    "S50" the model's own 50%-point sensitivity (zero while x <= 0.5).

A single output NMOS favours S50: its 50% point lies in the pentode part. A two-device stack
favours S: the resistor on the lower device degenerates the upper device's saturated current, an
effect the single-device model does not contain (reports/ageing-DFFHQNx1-tt.md, the CI sample).

Rising tables and constraints are left as they are.
"""
from __future__ import annotations

import numpy as np

from nudge_lib.ageing import sakurai

FALLING = ("cell_fall", "fall_transition")
RISING = ("cell_rise", "rise_transition")
CELL_FALL_OPTIONS = ("S", "S50")


def output_sensitivity(xs: list[float]) -> tuple[float, float]:
    """(S, S50) of one output from the x of its pull-down devices.

    Fingers in parallel share one S; devices whose x differ by more than 1e-6 relative are an
    error here (a stack is not modelled by this rule).
    """
    if not xs:
        raise ValueError("no pull-down device")
    x0 = xs[0]
    for x in xs[1:]:
        if abs(x - x0) > 1e-6 * abs(x0):
            raise ValueError(f"pull-down devices differ in x = R3/R5 ({x0:.6g} and {x:.6g}); "
                             "one S per output needs equal devices")
    return sakurai.sensitivity(x0), sakurai.sensitivity_50(x0)


def factors(s: float, s50: float, level: float, cell_fall: str) -> dict[str, float]:
    """Multipliers per table kind at ΔR3/R3 = level."""
    if cell_fall not in CELL_FALL_OPTIONS:
        raise ValueError(f"cell_fall derate {cell_fall!r} is not one of {CELL_FALL_OPTIONS}")
    if level < 0:
        raise ValueError(f"level {level} is negative")
    s_cf = s if cell_fall == "S" else s50
    return {
        "cell_fall": 1.0 + s_cf * level,
        "fall_transition": 1.0 + s * level,
        "cell_rise": 1.0,
        "rise_transition": 1.0,
    }


def derate_tables(tables: dict[str, list], s: float, s50: float, level: float,
                  cell_fall: str) -> dict[str, np.ndarray]:
    f = factors(s, s50, level, cell_fall)
    return {kind: np.asarray(values, float) * f[kind] for kind, values in tables.items()}

