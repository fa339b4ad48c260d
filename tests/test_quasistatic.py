"""The measured-curve sensitivities reduce to the paper's closed forms on the two-piece I-V."""
import numpy as np
import pytest

from nudge_lib.ageing import quasistatic, sakurai


def two_piece(r3, r5, vdd, v):
    """The paper's device: V/R3 below x·VDD (triode), VDD/R5 above (pentode)."""
    x = r3 / r5
    return np.where(v < x * vdd, v / r3, vdd / r5)


@pytest.mark.parametrize("x", [0.3, 0.7])
def test_measured_sensitivities_equal_the_closed_forms(x):
    vdd, r5, level = 0.7, 6500.0, 1e-4          # a small level: the derivative
    r3 = x * r5
    v = np.linspace(0, vdd, 70001)
    s_m, s50_m = quasistatic.sensitivities(v, two_piece(r3, r5, vdd, v), v,
                                           two_piece(r3 * (1 + level), r5, vdd, v), vdd, level)
    assert s_m == pytest.approx(sakurai.sensitivity(x), rel=2e-3)
    assert s50_m == pytest.approx(sakurai.sensitivity_50(x), abs=2e-3)


def test_tpd_against_the_closed_form_by_hand():
    # x = 0.3: tpd/(C·R5) = 0.9295837 (hand value in test_sakurai)
    vdd, r5 = 0.7, 6500.0
    v = np.linspace(0, vdd, 70001)
    t = quasistatic.discharge_time(v, two_piece(0.3 * r5, r5, vdd, v), 0.1 * vdd, 0.9 * vdd)
    assert t / r5 == pytest.approx(0.9295837, rel=1e-4)


def test_no_current_and_bad_level_are_errors():
    v = np.linspace(0, 0.7, 11)
    with pytest.raises(ValueError):
        quasistatic.discharge_time(v, np.zeros_like(v), 0.07, 0.63)
    with pytest.raises(ValueError):
        quasistatic.sensitivities(v, v + 1, v, v + 1, 0.7, 0.0)


VDD = 0.7
OUTS = np.linspace(0, VDD, 351)
GATES = np.linspace(0, VDD, 71)


def family_text(current) -> str:
    """wrdata text of a 2-D sweep, in ngspice's order (the gate outer): vout, I, vout, vgate."""
    rows = [f"{v:.6e} {current[k, j]:.9e} {v:.6e} {g:.6e}"
            for k, g in enumerate(GATES) for j, v in enumerate(OUTS)]
    return "\n".join(rows) + "\n"


def test_ramp_model_with_a_step_gate_gives_the_closed_forms():
    # x = 0.3: tpd/(C·R5) = 0.9295837; the 50% point lies in the pentode part: t50 = 0.5·C·R5
    r5 = 6500.0
    current = np.where(GATES[:, None] >= 0.35, two_piece(0.3 * r5, r5, VDD, OUTS)[None, :], 0.0)
    family = quasistatic.iv_family(family_text(current))
    c = 2e-15
    delay, fall = quasistatic.ramp_fall(family, VDD, [0.0, 1e-16], [0.0, 1.0], [c], 0.5, 0.5, 0.1, 0.9)
    assert fall[0] / (c * r5) == pytest.approx(0.9295837, rel=2e-3)
    assert delay[0] / (c * r5) == pytest.approx(0.5, rel=2e-3)


def test_ramp_model_under_a_linear_ramp_by_hand():
    # I = I0·g/VDD at every output voltage, the gate ramps from 0 to VDD in T = 20 ps:
    # V(t) = VDD − I0·t²/(2·C·T), so the output reaches L·VDD at t = sqrt(2·T·C·VDD·(1 − L)/I0):
    # 90% at 5.2915026 ps, 50% at 11.8321596 ps, 10% at 15.8745079 ps (all before the ramp ends).
    # The gate is at 50% at 10 ps: delay 1.8321596 ps, fall 10.5830052 ps.
    i0, c, ramp = 1e-4, 1e-15, 20e-12
    current = np.repeat((i0 * GATES / VDD)[:, None], len(OUTS), axis=1)
    family = quasistatic.iv_family(family_text(current))
    delay, fall = quasistatic.ramp_fall(family, VDD, [0.0, ramp], [0.0, 1.0], [c], 0.5, 0.5, 0.1, 0.9)
    assert delay[0] * 1e12 == pytest.approx(1.8321596, abs=2e-3)
    assert fall[0] * 1e12 == pytest.approx(10.5830052, abs=2e-3)


def test_ramp_model_refuses_bad_input():
    good = np.repeat((1e-4 * GATES / VDD)[:, None], len(OUTS), axis=1)
    text = family_text(good)
    with pytest.raises(quasistatic.RampError):
        quasistatic.iv_family(text.replace("e-", "x-", 1))          # garbled number
    with pytest.raises(quasistatic.RampError):
        quasistatic.iv_family("\n".join(text.splitlines()[:-1]))    # one row short of a grid
    with pytest.raises(quasistatic.RampError):
        quasistatic.iv_family(text.replace(f"{GATES[3]:.6e}\n", f"{GATES[3] + 1e-3:.6e}\n"))
    family = quasistatic.iv_family(text)
    with pytest.raises(quasistatic.RampError):
        quasistatic.ramp_fall(family, VDD, [0.0, 1e-11], [0.0, 1.0], [0.0], 0.5, 0.5, 0.1, 0.9)
    with pytest.raises(quasistatic.RampError):                       # the gate must rise
        quasistatic.ramp_fall(family, VDD, [0.0, 1e-11], [1.0, 0.0], [1e-15], 0.5, 0.5, 0.1, 0.9)
    # no current below half VDD: the output never reaches 10%
    stuck = np.where(OUTS[None, :] >= 0.35, good, 0.0)
    with pytest.raises(quasistatic.RampError, match="did not fall"):
        quasistatic.ramp_fall(quasistatic.iv_family(family_text(stuck)), VDD, [0.0, 1e-11], [0.0, 1.0],
                              [1e-15], 0.5, 0.5, 0.1, 0.9)
