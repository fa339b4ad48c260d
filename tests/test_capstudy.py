"""The choice of the written input capacitance: the basis with the smaller worst arrival error."""
import pytest

from nudge_lib.char import caps
from nudge_lib.liberty.parse import parse_text
from nudge_lib.macro import capstudy
from nudge_lib.macro.capstudy import Figure


def figures(window_errors, full_errors):
    out = []
    for basis, errors in (("window", window_errors), ("full", full_errors)):
        for n, error in enumerate(errors):
            out.append(Figure("chain8", basis, f"p{n}", 100.0 * (1 + error), 100.0))
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_the_basis_with_the_smaller_worst_error_is_chosen(order):
    window, full = [0.02, -0.039][::order], [0.15, 0.12][::order]
    assert capstudy.choose_basis(figures(window, full)) == "window"
    assert capstudy.choose_basis(figures(full, window)) == "full"
    assert capstudy.worst(figures(window, full), "window").path == ("p1" if order == 1 else "p0")


def test_a_tie_or_a_basis_without_paths_is_undecided():
    with pytest.raises(capstudy.StudyError):
        capstudy.choose_basis(figures([0.05], [-0.05]))
    with pytest.raises(capstudy.StudyError):
        capstudy.choose_basis(figures([0.05], []))


LIB = """library (t) {
  capacitive_load_unit (1, ff);
  cell (INVx1_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.4;
      rise_capacitance : 0.4;
      rise_capacitance_range (0.4, 0.4);
      fall_capacitance : 0.4;
      fall_capacitance_range (0.4, 0.4);
    }
    pin (Y) {
      direction : output;
    }
  }
}
"""


def test_a_library_rewritten_on_the_full_basis():
    record = {"caps": {"A": {"states": [{"side": {}, "window": [0.43e-15, 0.44e-15], "full": [0.61e-15, 0.62e-15]}]}}}
    lib = capstudy.with_basis(parse_text(LIB), {"INVx1_ASAP7_75t_R": record}, "full", "tt")
    pin = lib.cell("INVx1_ASAP7_75t_R").group("pin", "A")
    assert float(pin.attr("capacitance")) == 0.62 and float(pin.attr("rise_capacitance")) == 0.61
    assert pin.complex("fall_capacitance_range").numbers() == [0.62, 0.62]
    with pytest.raises(capstudy.StudyError):
        capstudy.with_basis(parse_text(LIB), {}, "full", "tt")
    with pytest.raises(caps.CapError):
        capstudy.with_basis(parse_text(LIB), {"INVx1_ASAP7_75t_R": record}, "half", "tt")
