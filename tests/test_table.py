"""Table: index from the template, bilinear interpolation, extrapolation, write_back."""

import numpy as np
import pytest

from nudge_lib.liberty.parse import parse_text
from nudge_lib.liberty.table import Table
from nudge_lib.liberty.write import dumps

I1 = [1.0, 2.0, 4.0, 8.0]      # input_net_transition, ps
I2 = [0.5, 1.0, 3.0]           # total_output_net_capacitance, fF


def f(x1, x2):
    """Bilinear, all corners of every cell differ: interpolation must give it back exactly."""
    return 1 + 2 * x1 + 10 * x2 + x1 * x2


def grid():
    return np.array([[f(a, b) for b in I2] for a in I1])


LIB = """library (t) {
  lu_table_template (delay_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4, 8");
    index_2 ("0.5, 1, 3");
  }
  lu_table_template (mpw_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40");
  }
  cell (X) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_fall (delay_4x3) {
          values ("%s", "%s", "%s", "%s");
        }
      }
    }
    pin (A) {
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          values ("1, 2, 4, 8.5");
        }
      }
    }
  }
}
""" % tuple(", ".join(f"{v:g}" for v in row) for row in grid())


@pytest.fixture
def lib():
    return parse_text(LIB)


def cell_fall(lib):
    return lib.cell("X").group("pin", "Y").group("timing").group("cell_fall")


def test_of_takes_index_from_template(lib):
    t = Table.of(cell_fall(lib), lib)
    assert t.index_1.tolist() == I1 and t.index_2.tolist() == I2
    assert t.variable_1 == "input_net_transition" and t.values.shape == (4, 3)
    assert np.array_equal(t.values, grid())
    one = Table.of(lib.cell("X").group("pin", "A").group("timing").group("rise_constraint"), lib)
    assert one.index_2 is None and one.values.shape == (4, 1)


def test_interp_on_and_off_grid(lib):
    t = Table.of(cell_fall(lib), lib)
    assert t.interp(4.0, 1.0) == f(4, 1) == 23
    # Off grid in both axes, interior: x1=5 in [4,8], x2=2 in [1,3].
    # Corners 23, 35, 51, 71; t=(5-4)/4=0.25, u=(2-1)/2=0.5:
    # 0.75*0.5*23 + 0.25*0.5*35 + 0.75*0.5*51 + 0.25*0.5*71 = 41 = f(5, 2).
    assert t.interp(5.0, 2.0) == 41 == f(5, 2)
    # Last interval in both axes: t=0.5, u=0.75 -> 2.875+4.375+19.125+26.625 = 53.
    assert t.interp(6.0, 2.5) == 53 == f(6, 2.5)
    x1, x2 = np.meshgrid(np.linspace(1, 8, 15), np.linspace(0.5, 3, 11), indexing="ij")
    assert np.array_equal(t.interp(x1, x2), f(x1, x2))


def test_extrapolation_is_linear(lib):
    t = Table.of(cell_fall(lib), lib)
    # Beyond the last index along x1 at x2=1: f = 11 + 3*x1, slope taken from [4,8].
    assert t.interp(16.0, 1.0) == 59 and t.interp(0.0, 1.0) == 11
    # Beyond both: t=(16-4)/4=3, u=(4-1)/2=1.5 -> 23 - 52.5 - 153 + 319.5 = 137 = f(16, 4).
    assert t.interp(16.0, 4.0) == 137 == f(16, 4)
    one = Table.of(lib.cell("X").group("pin", "A").group("timing").group("rise_constraint"), lib)
    # Last interval [20,40] -> [4, 8.5], slope 0.225 per ps: 8.5 + 20*0.225 = 13.
    assert one.interp(60.0) == 13.0 and one.interp(30.0) == 6.25


def test_write_back_keeps_text_and_template_index(lib):
    g = cell_fall(lib)
    t = Table.of(g, lib)
    t.values[1, 2] = 0.1 + 0.2
    t.write_back()
    assert g.complex("index_1", None) is None          # same as the template: left out
    assert g.complex("values").args[:2] == ['"8.5, 14, 36"', '"11, 17, 0.30000000000000004"']
    t.index_2 = np.array([0.5, 1.0, 4.0])
    t.write_back()
    assert g.complex("index_2").args == ['"0.5, 1, 4"'] and g.complex("index_1", None) is None
    assert [c.name for c in g.children] == ["index_2", "values"]


def test_new_table_carries_its_index():
    t = Table.new("cell_rise", "delay_4x3", I1, I2, grid())
    assert t.group.args == ["delay_4x3"]
    assert [c.name for c in t.group.children] == ["index_1", "index_2", "values"]
    assert t.group.complex("index_2").args == ['"0.5, 1, 3"']
    assert t.interp(5.0, 2.0) == 41
    assert '    "8.5, 14, 36", \\\n' in dumps(t.group)


S7 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
C7 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def g(x1, x2):
    """Quadratic in the load: not bilinear, so a value taken from the wrong interval differs."""
    return 3 + 0.02 * x1 + 1.5 * x2 + 0.001 * x1 * x2 + 0.01 * x2 * x2


def test_interp_takes_the_interval_around_the_point():
    from nudge_lib.liberty.table import interp2
    values = [[g(a, b) for b in C7] for a in S7]
    # (15, 2.0) in [10, 20] x [1.44, 2.88]: corners 5.395136, 5.609536, 7.631744, 7.860544;
    # t = 0.5, u = 0.56/1.44 = 0.3888889: 5.502336 + 0.3888889 × 2.243808 = 6.374928
    assert interp2(S7, C7, values, 15.0, 2.0) == pytest.approx(6.374928, abs=1e-6)
    # last interval of both axes, (240, 34.56) in [160, 320] x [23.04, 46.08]: the mean of
    # 49.754816, 56.641216, 103.926464 and 114.499264 = 81.20544
    assert interp2(S7, C7, values, 240.0, 34.56) == pytest.approx(81.20544, abs=1e-6)
    # on an index value the grid value comes back
    assert interp2(S7, C7, values, 20.0, 2.88) == pytest.approx(7.860544, abs=1e-9)
