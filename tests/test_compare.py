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
