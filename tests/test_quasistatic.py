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
