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


# Ramp input: the same discharge, with the switching gate driven by the library's driver waveform.
# Under a ramp the output falls partly while the gate is still rising, where the device is in
# saturation and its drain resistor carries little of the wear; a step input would overstate the
# change there (INVx1 fall_transition at 320 ps and 2.88 fF changed by 0.83 ps in ngspice at 20%,
# where the step-input derate gave 2.4 ps).

RAMP_STEPS = 600          # time steps across the longer of the gate ramp and C·R5
RAMP_STEP_LIMIT = 20000   # a discharge that needs more steps is an error
NEWTON_ITERATIONS = 4


class RampError(ValueError):
    """An I-V family or a discharge the ramp model cannot use."""


def iv_family(text: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(output voltages, gate voltages, current[gate, output]) from a 2-D sweep's wrdata text
    (columns: output voltage, current, output voltage, gate voltage)."""
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in text.splitlines() if ln.strip()])
    except ValueError as e:
        raise RampError("unreadable I-V family") from e
    if data.ndim != 2 or data.shape[1] != 4:
        raise RampError("an I-V family needs four columns: vout, current, vout, vgate")
    order = np.lexsort((data[:, 0], data[:, 3]))
    data = data[order]
    gates = np.unique(np.round(data[:, 3], 9))
    outs = np.unique(np.round(data[:, 0], 9))
    if len(gates) < 2 or len(outs) < 2 or len(data) != len(gates) * len(outs):
        raise RampError(f"the I-V family is not a full grid: {len(data)} rows for {len(gates)} gate "
                        f"and {len(outs)} output voltages")
    for axis in (gates, outs):
        steps = np.diff(axis)
        if not np.allclose(steps, steps[0], rtol=1e-6, atol=1e-9):
            raise RampError("the I-V family's voltages are not evenly spaced")
    current = data[:, 1].reshape(len(gates), len(outs))
    if not np.all(np.isfinite(current)):
        raise RampError("the I-V family holds a non-finite current")
    return outs, gates, current


def _current(outs, gates, current, v, g):
    """Bilinear current and its slope in the output voltage."""
    dv, dg = outs[1] - outs[0], gates[1] - gates[0]
    fv = np.clip((v - outs[0]) / dv, 0.0, len(outs) - 1.000001)
    fg = np.clip((g - gates[0]) / dg, 0.0, len(gates) - 1.000001)
    iv, ig = fv.astype(int), fg.astype(int)
    av, ag = fv - iv, fg - ig
    low = current[ig, iv] * (1 - ag) + current[ig + 1, iv] * ag
    high = current[ig, iv + 1] * (1 - ag) + current[ig + 1, iv + 1] * ag
    return low + (high - low) * av, (high - low) / dv


def _gate(t, gate_times, gate_levels):
    """Gate level (0 to 1) of each element at its time t; gate_times holds one row an element."""
    k = np.clip((gate_times <= t[:, None]).sum(axis=1), 1, gate_times.shape[1] - 1)
    rows = np.arange(len(t))
    t0, t1 = gate_times[rows, k - 1], gate_times[rows, k]
    g0, g1 = gate_levels[k - 1], gate_levels[k]
    return np.where(t >= gate_times[:, -1], gate_levels[-1],
                    np.where(t <= gate_times[:, 0], gate_levels[0], g0 + (g1 - g0) * (t - t0) / (t1 - t0)))


def ramp_fall(family, vdd: float, gate_times, gate_levels, loads, in_threshold: float,
              out_threshold: float, slew_low: float, slew_high: float) -> tuple[np.ndarray, np.ndarray]:
    """Delay (gate at in_threshold to output at out_threshold) and fall time (slew_high to slew_low)
    of each load discharged by the network, in seconds. Element e's gate follows gate_levels (0 to 1
    of VDD, rising) at gate_times[e] (s); thresholds are fractions of VDD, loads in farad."""
    outs, gates, current = family
    loads = np.asarray(loads, float)
    if not np.all(loads > 0):
        raise RampError("every load of the ramp model must be positive")
    gate_levels = np.asarray(gate_levels, float)
    gate_times = np.broadcast_to(np.asarray(gate_times, float), (len(loads), len(gate_levels)))
    if not np.all(np.diff(gate_levels) > 0) or not np.all(np.diff(gate_times, axis=1) > 0):
        raise RampError("the gate waveform must rise with increasing times")
    r5 = vdd / float(_current(outs, gates, current, np.array([vdd]), np.array([vdd]))[0][0])
    if not r5 > 0:
        raise RampError("the network carries no current at VDD")
    dt = np.maximum(gate_times[:, -1], loads * r5) / RAMP_STEPS
    t = np.zeros_like(loads)
    v = np.full_like(loads, vdd)
    marks = (slew_high, out_threshold, slew_low)
    cross = np.full((len(marks), len(loads)), np.nan)
    i_now, _ = _current(outs, gates, current, v, vdd * _gate(t, gate_times, gate_levels))
    for _ in range(RAMP_STEP_LIMIT):
        g_next = vdd * _gate(t + dt, gate_times, gate_levels)
        # trapezoidal step, solved by Newton in the new voltage
        new = v - dt * i_now / loads
        for _ in range(NEWTON_ITERATIONS):
            i_new, slope = _current(outs, gates, current, new, g_next)
            f = new - v + 0.5 * dt / loads * (i_now + i_new)
            new = new - f / (1.0 + 0.5 * dt / loads * slope)
        i_now, _ = _current(outs, gates, current, new, g_next)
        for k, mark in enumerate(marks):
            hit = np.isnan(cross[k]) & (new <= mark * vdd) & (v > mark * vdd)
            cross[k, hit] = t[hit] + dt[hit] * (v[hit] - mark * vdd) / (v[hit] - new[hit])
        v, t = new, t + dt
        if not np.isnan(cross[-1]).any():
            break
    else:
        raise RampError(f"the output did not fall to {slew_low:g} of VDD within {RAMP_STEP_LIMIT} steps")
    t_in = np.array([np.interp(in_threshold, gate_levels, row) for row in gate_times])
    return cross[1] - t_in, cross[2] - cross[0]
