"""Per-arc derate of the falling tables (the hot-carrier delay paper, "Model for Circuit Degradation").

Each timing arc whose output falls takes the sensitivities of the network that pulls that output
down (ageing.study.fit_devices: one device, fingers in parallel, or a series stack):

    S     closed form of the network's x = R3/R5: x·ln(10x) / (0.9 + x·ln(10x/e))
    S50   the closed form's 50%-point sensitivity (zero while x <= 0.5)
    Sm    the same tpd (90% to 10%) sensitivity from the measured network I-V, fresh and emulated at
          the level (ageing.quasistatic)
    S50m  the 50%-point sensitivity from the measured network I-V

fall_transition takes S or Sm:   fall_transition × (1 + S·ΔR3/R3)
cell_fall takes S, S50 or S50m:  cell_fall × (1 + S·ΔR3/R3), cell_fall × (1 + S50·ΔR3/R3), or
    cell_fall + S50m·ΔR3/R3 · t50, where t50 = fall_transition · t50/tpd of the model at the
    network's x: the 50% time of the output's own discharge, of which cell_fall holds only a part
    (it also holds the cell's earlier stages).

For each arc every option is measured against direct runs on grid points at 5, 10 and 20% (the
choice runs, ageing.study.choose_derates); the one with the smaller worst error is fixed for that
arc and the held-out levels judge it. Rising tables and constraints are left as they are.
"""
from __future__ import annotations

import numpy as np

from nudge_lib.ageing import sakurai

FALLING = ("cell_fall", "fall_transition")
RISING = ("cell_rise", "rise_transition")
CELL_FALL_OPTIONS = ("S", "S50", "S50m")
FALL_TRANSITION_OPTIONS = ("S", "Sm")


def level_key(level: float) -> str:
    """The key of a level in the measured sensitivities: percent, 0.075 -> '7.5'."""
    return f"{level * 100:g}"


def coefficient(sens: dict, kind: str, option: str, level: float) -> float:
    """The sensitivity an option gives a falling table at a level."""
    if kind == "fall_transition":
        if option not in FALL_TRANSITION_OPTIONS:
            raise ValueError(f"fall_transition derate {option!r} is not one of {FALL_TRANSITION_OPTIONS}")
        return sens["s"] if option == "S" else sens["sm"][level_key(level)]
    if kind == "cell_fall":
        if option not in CELL_FALL_OPTIONS:
            raise ValueError(f"cell_fall derate {option!r} is not one of {CELL_FALL_OPTIONS}")
        return {"S": sens["s"], "S50": sens["s50"]}.get(option) if option != "S50m" \
            else sens["s50m"][level_key(level)]
    raise ValueError(f"{kind} is not a falling table")


def derate_tables(tables: dict, sens: dict, level: float, choice: dict) -> dict[str, np.ndarray]:
    """The tables of one arc at ΔR3/R3 = level; choice names the option of each falling table."""
    if level < 0:
        raise ValueError(f"level {level} is negative")
    fresh = {kind: np.asarray(values, float) for kind, values in tables.items()}
    out = {kind: v.copy() for kind, v in fresh.items()}
    if "fall_transition" in fresh:
        out["fall_transition"] = fresh["fall_transition"] * (
            1.0 + coefficient(sens, "fall_transition", choice["fall_transition"], level) * level)
    if "cell_fall" in fresh:
        option = choice["cell_fall"]
        k = coefficient(sens, "cell_fall", option, level)
        if option == "S50m":
            if "fall_transition" not in fresh:
                raise ValueError("the S50m derate of cell_fall needs the arc's fall_transition")
            ratio = sakurai.t50_norm(sens["x"]) / sakurai.tpd_norm(sens["x"])
            out["cell_fall"] = fresh["cell_fall"] + k * level * ratio * fresh["fall_transition"]
        else:
            out["cell_fall"] = fresh["cell_fall"] * (1.0 + k * level)
    return out
