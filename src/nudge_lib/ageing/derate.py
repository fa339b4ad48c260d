"""Per-arc derate of the falling tables (the hot-carrier delay paper, "Model for Circuit Degradation").

The paper's model is a step-input discharge of the load, so it acts on the load-dependent part of
each fresh table, never on the part that the input ramp sets:

    change(slew, C) = k · δ · C · ∂T/∂C        δ = ΔR3/R3, ∂T/∂C from the fresh grid

For a step input T = C·R5·f(x), so C·∂T/∂C = T and the form is the paper's. k is one of

    S     closed form of the network's x = R3/R5: x·ln(10x) / (0.9 + x·ln(10x/e))
    S50   the closed form's 50%-point sensitivity (zero while x <= 0.5)
    Sm    the same tpd (90% to 10%) sensitivity from the measured network I-V at the level
    S50m  the 50%-point sensitivity from the measured network I-V

The option "ramp" takes the change of the same discharge on the network's measured I-V family
with the switching gate driven by the library's driver waveform (ageing.quasistatic.ramp_fall),
computed at every grid point; it exists where the arc's related pin drives the network.

C is the load alone, or the load plus the output's own capacitance (the intercept of the fresh
fall_transition at the fastest slew). Each falling table of each arc takes the option and the load
measured best on grid points at 5, 10 and 20% (ageing.study.choose_derates).
"""
from __future__ import annotations

import numpy as np

FALLING = ("cell_fall", "fall_transition")
RISING = ("cell_rise", "rise_transition")
CELL_FALL_OPTIONS = ("S", "S50", "S50m", "ramp")
FALL_TRANSITION_OPTIONS = ("S", "Sm", "ramp")
OPTIONS = {"cell_fall": CELL_FALL_OPTIONS, "fall_transition": FALL_TRANSITION_OPTIONS}
LOADS = ("load", "load+own")


class DerateError(ValueError):
    """A table, option or level the derate cannot use."""


def level_key(level: float) -> str:
    """The key of a level in the measured sensitivities: percent, 0.075 -> '7.5'."""
    return f"{level * 100:g}"


def coefficient(sens: dict, kind: str, option: str, level: float) -> float:
    """The sensitivity k that an option of the load-dependent form gives a falling table."""
    if kind not in OPTIONS:
        raise DerateError(f"{kind} is not a falling table")
    if option not in OPTIONS[kind] or option == "ramp":
        raise DerateError(f"{kind} derate {option!r} is not one of {OPTIONS[kind][:-1]}")
    if option in ("S", "S50"):
        return sens[option.lower()]
    try:
        return sens[option.lower()][level_key(level)]
    except KeyError:
        raise DerateError(f"no measured {option} at {level_key(level)}%") from None


def check_table(index_2, values) -> tuple[np.ndarray, np.ndarray]:
    """The load index and the table as arrays; a table the form cannot use is a DerateError."""
    loads = np.asarray(index_2, float)
    table = np.asarray(values, float)
    if loads.ndim != 1 or len(loads) < 2:
        raise DerateError(f"the load index needs two values or more, got {list(np.atleast_1d(loads))}")
    if not np.all(np.diff(loads) > 0):
        raise DerateError(f"the load index does not increase: {list(loads)}")
    if table.ndim != 2 or table.shape[1] != len(loads):
        raise DerateError(f"a table of shape {table.shape} does not fit {len(loads)} loads")
    if not np.all(np.isfinite(table)):
        raise DerateError("the table holds a missing or non-finite value")
    return loads, table


def own_capacitance(index_2, fall_transition) -> float:
    """The output's own capacitance (fF): where the first load interval of the fresh fall_transition
    at the fastest slew extrapolates to zero."""
    loads, table = check_table(index_2, fall_transition)
    slope = (table[0, 1] - table[0, 0]) / (loads[1] - loads[0])
    c_own = table[0, 0] / slope - loads[0] if slope > 0 else float("nan")
    if not (np.isfinite(c_own) and c_own > 0):
        raise DerateError(f"the fresh fall_transition at the fastest slew gives no positive own "
                          f"capacitance ({table[0, 0]:g} and {table[0, 1]:g} ps at {loads[0]:g} and {loads[1]:g} fF)")
    return float(c_own)


def load_part(index_2, values, c_own: float = 0.0) -> np.ndarray:
    """(C + c_own)·∂T/∂C on the grid: central differences inside, one-sided at the ends."""
    loads, table = check_table(index_2, values)
    slope = np.gradient(table, loads, axis=1, edge_order=1)
    return (loads + c_own)[None, :] * slope


def change(kind: str, arc: dict, sens: dict, level: float, choice: dict) -> np.ndarray:
    """The aged-minus-fresh change of one falling table at ΔR3/R3 = level; choice holds the option
    ("k") and the load ("c") of that table."""
    if level < 0 or not np.isfinite(level):
        raise DerateError(f"level {level} is not a finite number of 0 or more")
    option, load = choice["k"], choice["c"]
    if load not in LOADS:
        raise DerateError(f"load {load!r} is not one of {LOADS}")
    loads, table = check_table(arc["index_2"], arc["tables"][kind])
    if level == 0:
        return np.zeros_like(table)
    if option == "ramp":
        ramp = sens.get("ramp")
        if not ramp:
            raise DerateError(f"{kind}: the ramp option needs the arc's ramp-model changes")
        try:
            out = np.asarray(ramp[level_key(level)][load][kind], float)
        except KeyError:
            raise DerateError(f"{kind}: no ramp-model change at {level_key(level)}% for {load}") from None
        if out.shape != table.shape:
            raise DerateError(f"{kind}: ramp-model change of shape {out.shape} for a table of {table.shape}")
        return out
    c_own = sens["c_own"] if load == "load+own" else 0.0
    return coefficient(sens, kind, option, level) * level * load_part(loads, table, c_own)


def derate_tables(arc: dict, sens: dict, level: float, choice: dict) -> dict[str, np.ndarray]:
    """Every table of one arc at ΔR3/R3 = level: the falling ones derated, the others as fresh.
    arc holds index_1, index_2 and tables; choice maps each falling table to its option and load."""
    out = {kind: np.asarray(v, float).copy() for kind, v in arc["tables"].items()}
    for kind in FALLING:
        if kind in out:
            out[kind] = out[kind] + change(kind, arc, sens, level, choice[kind])
    return out
