"""compare() reports a small planted difference in a number."""
from nudge_lib.liberty.compare import compare
from nudge_lib.liberty.parse import parse_text

TEXT = """library (t) {
  cell (X) {
    area : %s;
  }
}
"""


def test_a_tenth_of_a_percent_is_a_difference():
    a, b = parse_text(TEXT % "17.0"), parse_text(TEXT % "17.017")
    assert compare(a, b) and compare(b, a)
    assert compare(a, parse_text(TEXT % "17.000")) == []


MOVED_LIB = """library (l) {
  cell (C) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          index_1 ("5, 20");
          index_2 ("1, 2");
          values ("%s", "%s");
        }
        rise_constraint (scalar) {
          index_1 (%s);
          index_2 ("1, 2");
          values (%s);
        }
      }
    }
  }
}
"""


def test_moved_values_per_table_type_on_the_same_and_on_another_index():
    from nudge_lib.liberty.compare import moved_values
    old = parse_text(MOVED_LIB % ("10, 11", "12, 13", '"5, 20"', '"1, 2", "3, 4"'))
    new = parse_text(MOVED_LIB % ("10.3, 11.2", "12, 12.7", '"5, 12.5, 20"', '"1, 2", "2.26, 3.0", "3, 4"'))
    # cell_rise: +0.3 and -0.3 move, +0.2 and 0 do not; rise_constraint at 12.5 ps: 2 and 3 against 2.0 and 3.0
    assert moved_values(old, new, 0.25) == {"cell_rise": [2, 4], "rise_constraint": [1, 6]}
    assert moved_values(old, old, 0.0) == {"cell_rise": [0, 4], "rise_constraint": [0, 4]}
