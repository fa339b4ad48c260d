"""Liberty model, parser errors, writer and compare() on small libraries."""

import gzip
import os
import re
from pathlib import Path

import pytest
from hypothesis import given, settings
from hypothesis import strategies as st

from nudge_lib.liberty import write as write_mod
from nudge_lib.liberty.compare import bool_equal, compare
from nudge_lib.liberty.model import Attr
from nudge_lib.liberty.parse import LibertySyntaxError, parse_text, read
from nudge_lib.liberty.write import dumps, write

CASES = Path(__file__).parent / "cases" / "liberty"

SMALL = r"""/* Licence text.
   Second line. */
library (small) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  cell (AND2x1) {
    area : 0.08748;
    pin (A) { direction : input; capacitance : 0.5; }
    pin (B) { direction : input; capacitance : 0.5; }
    pin (Y) {
      direction : output;
      function : "(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "10, 12", \
            "14, 17" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("11, 13", "15, 18");
        }
      }
    }
  }
}
"""
Y = "cell(AND2x1)/pin(Y)"


@pytest.fixture
def lib():
    return parse_text(SMALL, "small.lib")


def test_group_helpers(lib):
    assert lib.leading[0].text.startswith(" Licence text.")
    cell = lib.cell("AND2x1")
    assert [c.name for c in lib.cells()] == ["AND2x1"]
    assert [p.name for p in cell.groups("pin")] == ["A", "B", "Y"]
    y = cell.group("pin", "Y")
    with pytest.raises(KeyError, match=r"pin\(Z\)"):
        cell.group("pin", "Z")
    with pytest.raises(KeyError, match="2 timing groups"):
        y.group("timing")
    with pytest.raises(KeyError, match="no attribute nothing"):
        cell.attr("nothing")
    assert lib.attr("time_unit") == "1ps" and cell.attr("nothing", None) is None
    assert lib.complex("capacitive_load_unit").values() == ["1", "ff"]
    assert Attr("area", "0.08748").number() == 0.08748

    assert cell.set_attr("area", 0.1 + 0.2).value == "0.30000000000000004"
    assert cell.set_attr("area", 61.0).value == "61"
    assert y.set_attr("function", "A + B").value == '"A + B"'   # old value was quoted
    cell.set_attr("cell_footprint", "and2")                     # new: before the first group
    assert [type(c).__name__ for c in cell.children[:3]] == ["Attr", "Attr", "Group"]

    copy = lib.copy()
    copy.cell("AND2x1").set_attr("area", 1)
    assert cell.attr("area") == "61"
    y.remove(y.groups("timing")[1])
    assert len(y.groups("timing")) == 1 and len(copy.cell("AND2x1").group("pin", "Y").groups("timing")) == 2


def test_dumps_keeps_licence_and_layout(lib):
    text = dumps(lib)
    assert text.startswith("/* Licence text.\n   Second line. */\n\nlibrary (small) {\n")
    assert '  time_unit : "1ps";\n' in text
    assert '          values ( \\\n            "10, 12", \\\n            "14, 17" \\\n          );\n' in text
    assert compare(parse_text(text), lib) == []


def test_semicolon_may_be_left_out_at_a_line_end():
    # As in the kit: "area : 0.69984" with no ';' (ICGx2p67DC_ASAP7_75t_R).
    lib = parse_text("library (x) {\n  cell (A) {\n    area : 1\n    dont_use : true;\n  }\n}\n")
    assert lib.cell("A").attr("area") == "1" and lib.cell("A").attr("dont_use") == "true"


@pytest.mark.parametrize("name, line, column, words", [
    ("unbalanced_brace.lib", 10, 1, "unbalanced brace"),
    ("unterminated_string.lib", 7, 14, "unterminated string"),
    ("missing_semicolon.lib", 5, 19, "missing ';'"),
    ("empty.lib", 1, 1, "empty file"),
    ("values_not_a_number.lib", 22, 14, "values entry '1x4' is not a number"),
    ("values_garbage.lib", 19, 20, "values entry 'garbage' is not a number"),
    ("template_index_not_a_number.lib", 8, 15, "index_2 entry '0.x72' is not a number"),
])
def test_garbled_input_raises_with_line_and_column(name, line, column, words):
    path = str(CASES / name)
    with pytest.raises(LibertySyntaxError) as err:
        read(path)
    e = err.value
    assert (e.filename, e.line, e.column) == (path, line, column)
    assert str(e).startswith(f"{path}:{line}:{column}: ") and words in str(e)


def test_truncated_gz(lib, tmp_path):
    gz = tmp_path / "small.lib.gz"
    write(lib, gz)
    assert gzip.decompress(gz.read_bytes()).decode() == dumps(lib)
    assert compare(read(gz), lib) == []
    data = gz.read_bytes()
    gz.write_bytes(data[: len(data) // 2])
    with pytest.raises(LibertySyntaxError) as err:
        read(gz)
    e = err.value
    assert e.filename == str(gz) and e.line > 1 and e.column >= 1
    assert f"{gz}:{e.line}:{e.column}: truncated gzip file" in str(e)


def test_write_failure_leaves_old_file(lib, tmp_path, monkeypatch):
    path = tmp_path / "small.lib"
    path.write_text("old contents\n")
    real, calls = write_mod._complex_text, []

    def fail_on_third(c, ind):
        calls.append(c.name)
        if len(calls) == 3:
            raise OSError("disk full (planted)")
        return real(c, ind)

    monkeypatch.setattr(write_mod, "_complex_text", fail_on_third)
    with pytest.raises(OSError, match="planted"):
        write(lib, path)
    assert len(calls) == 3
    assert path.read_text() == "old contents\n"
    assert os.listdir(tmp_path) == ["small.lib"]


@pytest.mark.parametrize("name", ["small.lib", "small.lib.gz"])
@pytest.mark.parametrize("folder", ["missing", "a_file"])
def test_write_into_a_folder_that_does_not_exist_names_the_folder(lib, name, folder, tmp_path):
    (tmp_path / "a_file").write_text("not a folder\n")
    path = tmp_path / folder / name
    with pytest.raises(FileNotFoundError) as err:
        write(lib, path)
    assert str(err.value) == f"cannot write {path}: no folder {path.parent}"
    assert os.listdir(tmp_path) == ["a_file"]


def test_compare_finds_planted_differences(lib):
    b = lib.copy()
    y = b.cell("AND2x1").group("pin", "Y")
    b.cell("AND2x1").set_attr("area", 0.09)
    y.remove(y.groups("timing")[1])
    values = y.groups("timing")[0].group("cell_rise").complex("values")
    values.args[1] = '"14, 18"'
    y.set_attr("function", "A B")
    lib.cell("AND2x1").group("pin", "Y").set_attr("function", "AB")
    assert compare(lib, b) == [
        "cell(AND2x1)/area: 0.08748 != 0.09",
        f"{Y}/function: AB != A B",
        f"{Y}/timing(A,combinational,positive_unate,)/cell_rise: values differ at [1,1]: 17.0 != 18.0",
        f"{Y}/timing(B,combinational,positive_unate,): only in a",
    ]


def test_compare_ignores_order_and_spelling(lib):
    b = lib.copy()
    y = b.cell("AND2x1").group("pin", "Y")
    t1, t2 = y.groups("timing")
    i, j = y.children.index(t1), y.children.index(t2)
    y.children[i], y.children[j] = t2, t1
    y.set_attr("function", "A B")
    b.cell("AND2x1").set_attr("area", "8.748e-2")
    assert compare(lib, b) == []


@pytest.mark.parametrize("a, b, equal", [
    ("A B", "A*B", True), ("A B", "A&B", True), ("A B", "AB", False),
    ("(A * B)'", "!A + !B", True), ("A ^ B * C", "(A ^ B) * C", True),
    ("A + B C", "A + (B * C)", True), ("A + !A", "1", True), ("!(A | B)", "A' B'", True),
])
def test_bool_equal(a, b, equal):
    assert bool_equal(a, b) is equal


CONTINUED = r"""library (continued) {
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("1, 2, 4");
  }
  cell (INVx1) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (delay_3x3) {
          values ( \
            %s \
          );
        }
      }
    }
  }
}
"""
ROWS_CONTINUED = '"1.5, 2.5, \\\n  3.5", \\\n  "4, \\\n5, 6", "7, 8, 9\\\n"'
ROWS_PLAIN = '"1.5, 2.5, 3.5", "4, 5, 6", "7, 8, 9"'


def test_continuation_inside_a_quoted_string_is_read_once():
    from nudge_lib.liberty.ops import scale
    from nudge_lib.liberty.table import Table

    continued = parse_text(CONTINUED % ROWS_CONTINUED, "continued.lib")
    plain = parse_text(CONTINUED % ROWS_PLAIN, "plain.lib")
    fall = lambda lib: lib.cell("INVx1").group("pin", "Y").group("timing").group("cell_fall")
    assert fall(continued).complex("values").args == ['"1.5, 2.5,   3.5"', '"4, 5, 6"', '"7, 8, 9"']

    table = Table.of(fall(continued), continued)
    assert table.values.tolist() == Table.of(fall(plain), plain).values.tolist()
    assert table.values.tolist() == [[1.5, 2.5, 3.5], [4, 5, 6], [7, 8, 9]]
    assert compare(continued, plain) == []
    assert compare(scale(continued, "delay_fall", 2.0), scale(plain, "delay_fall", 2.0)) == []
    assert compare(parse_text(dumps(continued)), plain) == []


NUMBERS = r"""library (numbers) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (%(template)s);
    index_2 ("1, 2");
  }
  cell (INVx1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_fall (delay_2x2) {
          index_2 (%(index)s);
          values ( \
            "1, 2", \
            %(values)s \
          );
        }
      }
    }
  }
}
"""
PLAIN = {"template": '"5, 10"', "index": '"1, 2"', "values": '"3, 4"'}


@pytest.mark.parametrize("entry", ["garbage", "0.x72", "1x4", "nan", "inf", "-inf", "1_0",
                                   "0x1p3", "+5", "1.2.3", "1e", "e5", ".", "-", "--1", "1d3",
                                   "1e+", "5,6x"])
@pytest.mark.parametrize("where", ["template", "index", "values"])
def test_table_entry_that_is_not_a_number_is_a_syntax_error(where, entry):
    bad = entry.split(",")[-1]
    text = NUMBERS % {**PLAIN, where: f'"7, {entry}"'}
    at = text.index(f'"7, {entry}"') + len(f'"7, {entry}"') - len(bad) - 1
    line, column = text.count("\n", 0, at) + 1, at - text.rfind("\n", 0, at)
    name = {"template": "index_1", "index": "index_2", "values": "values"}[where]
    with pytest.raises(LibertySyntaxError) as err:
        parse_text(text, "numbers.lib")
    e = err.value
    assert (e.line, e.column) == (line, column), str(e)
    assert f"{name} entry {bad!r} is not a number" in str(e)


def test_bad_entry_on_a_continued_line_is_placed_on_that_line():
    rows = '"1, 2, \\\n    3, 4x", "5, 6"'
    text = NUMBERS % {**PLAIN, "values": rows}
    at = text.index("4x")
    with pytest.raises(LibertySyntaxError) as err:
        parse_text(text, "numbers.lib")
    assert (err.value.line, err.value.column) == (text.count("\n", 0, at) + 1, 8)


def test_unquoted_entry_that_is_not_a_number_is_a_syntax_error():
    text = NUMBERS % {**PLAIN, "values": "3, 4, garbage"}
    at = text.index("garbage")
    with pytest.raises(LibertySyntaxError, match="values entry 'garbage' is not a number") as err:
        parse_text(text, "numbers.lib")
    assert err.value.line == text.count("\n", 0, at) + 1


def test_index_3_is_checked_too():
    text = NUMBERS.replace('index_2 (%(index)s);', 'index_2 (%(index)s);\n          index_3 ("1, 2q");')
    with pytest.raises(LibertySyntaxError, match="index_3 entry '2q' is not a number"):
        parse_text(text % PLAIN, "numbers.lib")


@pytest.mark.parametrize("entries, numbers", [
    ('"1e-3, -0.5"', [1e-3, -0.5]),
    ('".5, 5."', [0.5, 5.0]),
    ('"-.5, -5."', [-0.5, -5.0]),
    ('"1E3, 1e+1"', [1000.0, 10.0]),
    ('"-0, 7"', [0.0, 7.0]),
    ('"8.54711e-05, -7.27931e-05"', [8.54711e-05, -7.27931e-05]),
    ('"1,,2"', [1.0, 2.0]),
    ('"1 2"', [1.0, 2.0]),
    ('"1, 2, "', [1.0, 2.0]),
    ('"1, \\\n 2"', [1.0, 2.0]),
    ("3, 4", [3.0, 4.0]),
])
def test_numbers_in_liberty_forms_are_read(entries, numbers):
    lib = parse_text(NUMBERS % {**PLAIN, "values": entries}, "numbers.lib")
    fall = lib.cell("INVx1").group("pin", "Y").group("timing").group("cell_fall")
    assert fall.complex("values").numbers() == [1.0, 2.0] + numbers


REFERENCE_NUMBER = re.compile(r"-?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


@settings(max_examples=400, deadline=None)
@given(st.lists(st.sampled_from(["1", "0", "-", "+", ".", "e", "E", "x", ",", " ", "\\\n"]),
                max_size=10))
def test_table_check_agrees_with_a_plain_number_pattern(parts):
    row = "".join(parts)
    text = NUMBERS % {**PLAIN, "values": f'"{row}"'}
    entries = [e for e in re.split(r"(?:[\s,]|\\\n)+", row) if e]
    bad = [e for e in entries if not REFERENCE_NUMBER.fullmatch(e)]
    if not bad:
        parse_text(text, "numbers.lib")
        return
    with pytest.raises(LibertySyntaxError, match=f"values entry {re.escape(repr(bad[0]))} is not"):
        parse_text(text, "numbers.lib")


# Listed misses (signoff/pending, nudge:liberty:read_checks): the reader checks that each table
# entry is a number, not that OpenSTA can hold it or that a row has its index's length.
@pytest.mark.xfail(strict=True, reason="listed miss: a table value past the 32-bit float range is read")
def test_a_table_value_past_the_32_bit_float_range_is_refused_at_read():
    with pytest.raises(LibertySyntaxError):
        parse_text(NUMBERS % {**PLAIN, "values": '"3, 5.23e+38"'}, "numbers.lib")


@pytest.mark.xfail(strict=True, reason="listed miss: a values row longer than its index is read")
def test_a_values_row_longer_than_its_index_is_refused_at_read():
    with pytest.raises(LibertySyntaxError):
        parse_text(NUMBERS % {**PLAIN, "values": '"3, 4, 5"'}, "numbers.lib")
