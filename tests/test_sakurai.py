"""Closed forms of the hot-carrier delay paper against hand values."""
import math

import pytest

from nudge_lib.ageing import sakurai

# Hand values. x = 0.3: ln 3 = 1.0986123, ln(3/e) = 0.0986123;
# tpd/(C·R5) = 0.9 + 0.3 × 0.0986123 = 0.9295837; S = 0.3 × 1.0986123 / 0.9295837 = 0.3545498.
# x = 0.5: ln 5 = 1.6094379, ln(5/e) = 0.6094379;
# tpd/(C·R5) = 0.9 + 0.5 × 0.6094379 = 1.2047190; S = 0.8047190 / 1.2047190 = 0.6679724.
# x = 0.7 (50% point in the triode part): t50/(C·R5) = 1 - 0.7 + 0.7 × ln 1.4 = 0.3 + 0.7 × 0.3364722
# = 0.5355306; S50 = 0.2355306 / 0.5355306 = 0.4398079.
HAND = [
    (0.3, 0.9295837, 0.3545498),
    (0.5, 1.2047190, 0.6679724),
]


@pytest.mark.parametrize("x,tpd,s", HAND)
def test_closed_forms_against_hand_values(x, tpd, s):
    assert sakurai.tpd_norm(x) == pytest.approx(tpd, abs=2e-7)
    assert sakurai.sensitivity(x) == pytest.approx(s, abs=2e-7)


def test_fifty_percent_point():
    assert sakurai.t50_norm(0.3) == 0.5
    assert sakurai.sensitivity_50(0.3) == 0.0
    assert sakurai.sensitivity_50(0.5) == 0.0
    assert sakurai.t50_norm(0.7) == pytest.approx(0.5355306, abs=2e-7)
    assert sakurai.sensitivity_50(0.7) == pytest.approx(0.4398079, abs=2e-7)
    # just below the 50% threshold of x = 0.5 the 50% point is still in the pentode part
    assert sakurai.t50_norm(0.45) == 0.5
    assert sakurai.sensitivity_50(0.45) == 0.0


def test_tpd_is_the_sum_of_pentode_and_triode_times():
    # Pentode from 0.9 to x at current VDD/R5: (0.9 - x)·C·R5; triode from x to 0.1: R3·C·ln(10x).
    x = 0.42
    assert sakurai.tpd_norm(x) == pytest.approx((0.9 - x) + x * math.log(10 * x), rel=1e-12)


@pytest.mark.parametrize("x", [0.1 + 1e-9, 0.9 - 1e-9])
def test_just_inside_the_range(x):
    assert math.isfinite(sakurai.sensitivity(x))


@pytest.mark.parametrize("x", [0.1, 0.1 - 1e-9, 0.9, 0.9 + 1e-9, float("nan"), -0.3])
def test_just_outside_the_range_is_an_error(x):
    with pytest.raises(sakurai.RangeError):
        sakurai.sensitivity(x)
    with pytest.raises(sakurai.RangeError):
        sakurai.tpd_norm(x)
