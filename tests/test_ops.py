"""Edit operations subset, merge, scale and rename_corner on ASAP7 kit cells. Each test is a
round trip (apply, write, read back, compare with the in-memory result), then the operation's
own promise, and a check that the input compares equal to a copy taken before."""

import math
import os
import sys
from pathlib import Path

import pytest

from nudge_lib.liberty import roundtrip as rt
from nudge_lib.liberty.compare import compare
from nudge_lib.liberty.model import Group
from nudge_lib.liberty.ops import OpError, merge, rename_corner, scale, subset
from nudge_lib.liberty.parse import parse_text, read
from nudge_lib.liberty.write import dumps, write

NLDM = "platforms/asap7/lib/NLDM"
FILES = {
    "tt": {"SEQ": "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
           "SIMPLE": "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
           "INVBUF": "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"},
    # SIMPLE_RVT_FF_nldm_211120 is the file the flow's platform configuration names; in the kit
    # it is a link to SIMPLE_RVT_FF_nldm_250407, so the two hold the same cells.
    "ff": {"SEQ": "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib",
           "SIMPLE": "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz",
           "INVBUF": "asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz"},
}
SIMPLE_FF_2025 = "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"
CELLS = {"SEQ": "DFFHQNx1_ASAP7_75t_R", "SIMPLE": "NAND2xp5_ASAP7_75t_R", "INVBUF": "INVx1_ASAP7_75t_R"}
REPORT_LIB_CELLS_TCL = Path(__file__).resolve().parent / "cases" / "liberty" / "report_lib_cells.tcl"
FAKERAMS = ("fakeram7_64x21", "fakeram7_256x32")


def kit(file: str) -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set: it names the OpenROAD flow folder that holds platforms/asap7")
    return Path(home) / NLDM / file


@pytest.fixture(scope="module")
def seq_tt():
    return read(kit(FILES["tt"]["SEQ"]))


@pytest.fixture(scope="module")
def parts(seq_tt):
    """{corner: {family: the family's kit file cut to its one test cell}}; each file read once."""
    out = {}
    for corner, files in FILES.items():
        out[corner] = {}
        for family, file in files.items():
            lib = seq_tt if (corner, family) == ("tt", "SEQ") else read(kit(file))
            out[corner][family] = subset(lib, [CELLS[family]])
    return out


def round_trip(lib, tmp_path, name="out.lib"):
    path = tmp_path / name
    write(lib, path)
    assert compare(lib, read(path)) == []
    return path


def sta_warnings(path: Path) -> list[str]:
    """OpenSTA reads path (tcl/read_liberty.tcl); the Warning and Error lines of a read that
    succeeded."""
    run = rt.sta_read(path, path.name)
    assert run.ok and any("read_liberty: " in line for line in run.lines), \
        f"{run.error}: {' / '.join(run.lines[-5:])}"
    return run.messages


def sta_pins(path: Path) -> tuple[list[str], dict[str, int]]:
    """OpenSTA reads path and runs report_lib_cell on every cell: the Warning and Error lines, and
    {cell: pin lines of its report}, where a bus and each of its bits count one line each."""
    run = rt._sta(REPORT_LIB_CELLS_TCL, {"LIBERTY_FILE": str(path)}, {str(path): path.name})
    assert run.ok, f"{run.error}: {' / '.join(run.lines[-5:])}"
    pins, cell, listing = {}, None, False
    for line in run.lines:
        if line.startswith("Cell "):
            cell, listing = line.split()[1], False
            pins[cell] = 0
        elif line.startswith("File "):
            listing = cell is not None
        elif not line.strip():
            listing = False
        elif listing:
            pins[cell] += 1
    assert pins, f"sta printed no report_lib_cell for {path.name}: {' / '.join(run.lines[-5:])}"
    return run.messages, pins


def header(lib) -> str:
    return dumps(Group("header", [], [c for c in lib.children
                                      if not (isinstance(c, Group) and c.type == "cell")]))


def templates(lib) -> dict:
    return {c.name: c for c in lib.children if isinstance(c, Group) and c.type.endswith("_template")}


def table_templates(cell) -> set:
    return {g.name for g in cell.walk() if g.args and g.name != "scalar"
            and g.complex("values", None) is not None}


# --- subset -------------------------------------------------------------------------

def test_subset(seq_tt, tmp_path):
    before = seq_tt.copy()
    sub = subset(seq_tt, ["DFFHQNx1_ASAP7_75t_R"])
    assert compare(seq_tt, before) == []
    round_trip(sub, tmp_path)
    assert [c.name for c in sub.cells()] == ["DFFHQNx1_ASAP7_75t_R"]
    assert compare(sub.cell("DFFHQNx1_ASAP7_75t_R"), seq_tt.cell("DFFHQNx1_ASAP7_75t_R")) == []
    assert header(sub) == header(seq_tt)
    with pytest.raises(OpError, match="no cell DFFHQNx9_ASAP7_75t_R"):
        subset(seq_tt, ["DFFHQNx1_ASAP7_75t_R", "DFFHQNx9_ASAP7_75t_R"])


# --- merge --------------------------------------------------------------------------

# Templates renamed by the merge. At tt the three files differ in template names only (SEQ
# delay_template_7x7, SIMPLE and INVBUF delay_template_7x7_x1, same content): nothing clashes
# and every name is kept. At ff SIMPLE's delay_template_7x7 and power_template_7x7 have index_2
# 1.44 to 92.16 fF where SEQ's have 0.72 to 46.08 fF: the one from the later input is renamed
# NAME_2 and its cell's tables name NAME_2.
CLASHES_FF = {"delay_template_7x7": "delay_template_7x7_2", "power_template_7x7": "power_template_7x7_2"}


@pytest.mark.parametrize("corner", ["tt", "ff"])
@pytest.mark.parametrize("order", [("SEQ", "SIMPLE", "INVBUF"), ("SIMPLE", "INVBUF", "SEQ")],
                         ids=["SEQ-first", "SEQ-last"])
def test_merge(parts, corner, order, tmp_path):
    libs = [parts[corner][f] for f in order]
    before = [lib.copy() for lib in libs]
    merged = merge(libs, f"nudge_{corner}")
    assert all(compare(lib, b) == [] for lib, b in zip(libs, before))
    path = round_trip(merged, tmp_path, f"merged_{corner}.lib")
    # The kit's SIMPLE files draw OpenSTA warning 1212 (timing group from output port) in other
    # cells; NAND2xp5 draws none, so the merged file must read with no warning at all.
    assert sta_warnings(path) == []

    assert merged.name == f"nudge_{corner}" and merged.attr("date", None) is None
    assert merged.attr("comment") == ""
    assert [c.name for c in merged.cells()] == [CELLS[f] for f in order]

    # Operating conditions are compared by content. At ff SEQ says PVT_0P77V_0C and SIMPLE
    # FF_0.77_0 (process 1, 0 C, 0.77 V in both): the merge goes through and keeps the first
    # input's name; rename_corner gives the project's name.
    first = libs[0]
    assert merged.group("operating_conditions").name == first.group("operating_conditions").name
    assert merged.attr("default_operating_conditions") == first.attr("default_operating_conditions")

    # Every table names a template with the content of the template it named in its input.
    renamed = {}
    for family, lib in zip(order, libs):
        mine, theirs = merged.cell(CELLS[family]), lib.cell(CELLS[family])
        for g, h in zip(mine.walk(), theirs.walk()):
            if g.args and g.name != "scalar" and g.complex("values", None) is not None:
                assert compare(Group("t", [], merged.template(g.name).children),
                               Group("t", [], lib.template(h.name).children)) == []
                if g.name != h.name:
                    renamed[h.name] = g.name
    expected = CLASHES_FF if corner == "ff" else {}
    assert renamed == expected
    names = set().union(*(templates(lib) for lib in libs)) | set(expected.values())
    assert set(templates(merged)) == names
    if corner == "ff":
        moved = CELLS["SIMPLE"] if order[0] == "SEQ" else CELLS["SEQ"]
        assert set(expected.values()) <= table_templates(merged.cell(moved))
    # SIMPLE at ff has no input_voltage or output_voltage group; the pins of the other cells
    # name them, so they come from the later inputs when SIMPLE is first.
    assert merged.groups("input_voltage", "default_VDD_VSS_input")
    assert merged.groups("output_voltage", "default_VDD_VSS_output")

    # default_max_transition: SEQ and INVBUF 320 ps at both corners, SIMPLE 4000 ps at tt and
    # 320 ps at ff. At tt the NAND2xp5 input pins carry max_transition 320 in the kit already;
    # its output Y has none and gets 4000 (its own library's default). The other cells change
    # in nothing but template names.
    assert merged.attr("default_max_transition") == "320"
    nand = merged.cell(CELLS["SIMPLE"])
    got = {p.name: p.attr("max_transition", None) for p in nand.groups("pin")}
    assert got == ({"A": "320", "B": "320", "Y": "4000"} if corner == "tt"
                   else {"A": "320", "B": "320", "Y": None})
    for family in ("SEQ", "INVBUF"):
        diff = compare(merged.cell(CELLS[family]), parts[corner][family].cell(CELLS[family]))
        assert all("template " in line for line in diff), diff


def test_merge_sets_max_transition_on_input_pins(parts):
    simple = parts["tt"]["SIMPLE"].copy()
    a = simple.cell(CELLS["SIMPLE"]).group("pin", "A")
    a.remove(next(c for c in a.children if getattr(c, "name", None) == "max_transition"))
    merged = merge([parts["tt"]["SEQ"], simple], "nudge_tt")
    assert merged.cell(CELLS["SIMPLE"]).group("pin", "A").attr("max_transition") == "4000"
    assert merged.cell(CELLS["SEQ"]).group("pin", "CLK").attr("max_transition", None) == \
        parts["tt"]["SEQ"].cell(CELLS["SEQ"]).group("pin", "CLK").attr("max_transition", None)


def test_merge_errors(parts):
    with pytest.raises(OpError, match=f"cell {CELLS['SIMPLE']} is in input 0 .* and input 1"):
        merge([parts["ff"]["SIMPLE"], subset(read(kit(SIMPLE_FF_2025)), [CELLS["SIMPLE"]])], "x")
    other = parts["tt"]["SIMPLE"].copy()
    other.set_attr("input_threshold_pct_rise", 40)
    with pytest.raises(OpError, match=r"input_threshold_pct_rise differs: 50 in input 0 .* against 40 in input 1"):
        merge([parts["tt"]["SEQ"], other], "x")
    # tt against ff: voltage_map, operating_conditions and nom_* all differ; voltage_map is
    # checked first.
    with pytest.raises(OpError, match=r"voltage_map\(VDD\) differs: 0.7 in input 0 .* against 0.77 in input 1"):
        merge([parts["tt"]["SEQ"], parts["ff"]["INVBUF"]], "x")


@pytest.fixture(scope="module")
def fakerams():
    return [read(kit(f"{name}.lib")) for name in FAKERAMS]


@pytest.fixture(scope="module")
def fakeram_pins():
    """report_lib_cell pin lines of each kit fakeram file, as OpenSTA reads it."""
    out = {}
    for name in FAKERAMS:
        messages, pins = sta_pins(kit(f"{name}.lib"))
        assert messages == [] and list(pins) == [name], (messages, pins)
        out |= pins
    # clk, we_in, ce_in, and each of rd_out, wd_in and addr_in with its bits
    assert out == {"fakeram7_64x21": 54, "fakeram7_256x32": 78}
    return out


def bus_types(cell) -> set:
    return {g.attr("bus_type") for g in cell.walk() if g.attr("bus_type", None) is not None}


def test_merge_keeps_the_bus_types_of_every_input(fakerams, fakeram_pins, tmp_path):
    merged = merge(fakerams, "rams")
    path = round_trip(merged, tmp_path, "rams.lib")
    assert {g.name for g in merged.groups("type")} == {
        f"{name}_{what}" for name in FAKERAMS for what in ("DATA", "ADDRESS")}
    messages, pins = sta_pins(path)
    assert messages == []
    assert pins == fakeram_pins


def test_merge_renames_a_bus_type_that_clashes(fakerams, fakeram_pins, tmp_path):
    # the 256x32 types take the 64x21 names with their own widths, and a copy of the 64x21 cell
    # under another name brings types of the same name and content
    small, big = fakerams
    clash = big.copy()
    for g in clash.groups("type"):
        g.args = [g.name.replace("256x32", "64x21")]
    for g in clash.cell("fakeram7_256x32").walk():
        if g.attr("bus_type", None) is not None:
            g.set_attr("bus_type", g.attr("bus_type").replace("256x32", "64x21"))
    twin = small.copy()
    twin.cell("fakeram7_64x21").args = ["fakeram7_64x21_twin"]

    merged = merge([small, clash, twin], "rams")
    assert sorted(g.name for g in merged.groups("type")) == [
        "fakeram7_64x21_ADDRESS", "fakeram7_64x21_ADDRESS_2", "fakeram7_64x21_DATA",
        "fakeram7_64x21_DATA_2"]
    for what in ("DATA", "ADDRESS"):
        ours = merged.group("type", f"fakeram7_64x21_{what}_2")
        assert compare(Group("type", [], ours.children),
                       Group("type", [], big.group("type", f"fakeram7_256x32_{what}").children)) == []
    assert bus_types(merged.cell("fakeram7_256x32")) == {"fakeram7_64x21_DATA_2",
                                                         "fakeram7_64x21_ADDRESS_2"}
    assert bus_types(merged.cell("fakeram7_64x21_twin")) == {"fakeram7_64x21_DATA",
                                                             "fakeram7_64x21_ADDRESS"}

    path = round_trip(merged, tmp_path, "rams.lib")
    messages, pins = sta_pins(path)
    assert messages == []
    assert pins == fakeram_pins | {"fakeram7_64x21_twin": fakeram_pins["fakeram7_64x21"]}


def test_merge_renames_an_input_voltage_that_clashes(parts, tmp_path):
    invbuf = parts["tt"]["INVBUF"].copy()
    invbuf.group("input_voltage", "default_VDD_VSS_input").set_attr("vil", 0.1)
    merged = merge([parts["tt"]["SEQ"], invbuf], "nudge_tt")
    assert [g.name for g in merged.groups("input_voltage")] == ["default_VDD_VSS_input",
                                                                "default_VDD_VSS_input_2"]
    assert merged.group("input_voltage", "default_VDD_VSS_input_2").attr("vil") == "0.1"
    assert [g.name for g in merged.groups("output_voltage")] == ["default_VDD_VSS_output"]

    def named(cell):
        return {p.attr("input_voltage") for p in merged.cell(cell).groups("pin")
                if p.attr("input_voltage", None) is not None}
    assert named(CELLS["INVBUF"]) == {"default_VDD_VSS_input_2"}
    assert named(CELLS["SEQ"]) == {"default_VDD_VSS_input"}
    assert sta_warnings(round_trip(merged, tmp_path)) == []


def test_merge_refuses_a_header_group_no_rule_covers(parts):
    """A wire_load of a later input that input 0 lacks would be dropped: a named error. The same
    group with the same content in both merges."""
    from nudge_lib.liberty.parse import parse_text
    wire = parse_text('library (w) {\n wire_load ("tiny") {\n  resistance : 0.1;\n }\n}\n').groups("wire_load")[0]
    invbuf = parts["tt"]["INVBUF"].copy()
    invbuf.children.insert(0, wire.copy())
    with pytest.raises(OpError, match="wire_load"):
        merge([parts["tt"]["SEQ"], invbuf], "nudge_tt")
    seq = parts["tt"]["SEQ"].copy()
    seq.children.insert(0, wire.copy())
    assert len(merge([seq, invbuf], "nudge_tt").groups("wire_load")) == 1


# Names are written unquoted. OpenSTA reads library (1.0) as a library with an empty name and
# library (a b) as a, and stops at -a, .a and a+b; the project's reader stops at a:b.
BAD_NAMES = ["", "a b", "x) { }", "1.0", "12", "1e5", "-a", ".a", "a+b", 'a"b', "a\nb", "a:b"]
GOOD_NAMES = ["7nm_ff", "a.b-c", "_", "1e", "1.0.0", "nudge_ci_tt_hci7.5"]


@pytest.mark.parametrize("name", BAD_NAMES)
def test_name_that_liberty_cannot_carry_is_refused(parts, name):
    with pytest.raises(OpError, match="rename_corner: .* cannot be a library name"):
        rename_corner(parts["tt"]["SEQ"], name)
    with pytest.raises(OpError, match="merge: .* cannot be a library name"):
        merge([parts["tt"]["SEQ"], parts["tt"]["INVBUF"]], name)


@pytest.mark.parametrize("name", GOOD_NAMES)
def test_name_at_the_limit_is_taken(parts, name, tmp_path):
    renamed = rename_corner(parts["tt"]["SEQ"], name)
    assert read(round_trip(renamed, tmp_path)).name == name
    assert merge([parts["tt"]["SEQ"], parts["tt"]["INVBUF"]], name).name == name


# --- scale --------------------------------------------------------------------------

def test_scale_delay_fall(parts, tmp_path):
    lib = parts["tt"]["SEQ"]
    before = lib.copy()
    scaled = scale(lib, "delay_fall", 1.1)
    assert compare(lib, before) == []
    round_trip(scaled, tmp_path)
    diff = compare(lib, scaled)
    falls = [g for g in lib.walk() if g.type == "cell_fall"]
    assert falls and len(diff) == len(falls)
    assert all(line.split(": ")[0].endswith("/cell_fall") for line in diff), diff
    for g, h in zip(lib.walk(), scaled.walk()):
        if g.type == "cell_fall":
            old, new = g.complex("values").numbers(), h.complex("values").numbers()
            assert new == pytest.approx([1.1 * x for x in old], rel=1e-9)
    with pytest.raises(OpError, match="unknown arc class 'delay'"):
        scale(lib, "delay", 1.1)


# class: (parent group type, prefix of its timing_type, table types); DFFASRHQNx1 has the
# recovery_ and removal_ arcs. Tables of all zeros (scalar fall_power of some internal_power
# groups) stay as they are.
CLASSES = {
    "delay_rise": ("timing", "", {"cell_rise"}),
    "transition_rise": ("timing", "", {"rise_transition"}),
    "transition_fall": ("timing", "", {"fall_transition"}),
    "setup": ("timing", "setup_", {"rise_constraint", "fall_constraint"}),
    "hold": ("timing", "hold_", {"rise_constraint", "fall_constraint"}),
    "recovery": ("timing", "recovery_", {"rise_constraint", "fall_constraint"}),
    "removal": ("timing", "removal_", {"rise_constraint", "fall_constraint"}),
    "min_pulse_width": ("timing", "min_pulse_width", {"rise_constraint", "fall_constraint"}),
    "power": ("internal_power", "", {"rise_power", "fall_power", "power"}),
}


@pytest.mark.parametrize("arc_class", CLASSES)
def test_scale_changes_only_its_class(seq_tt, arc_class):
    lib = subset(seq_tt, ["DFFHQNx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R"])
    parent, prefix, types = CLASSES[arc_class]
    expected = [t for g in lib.walk() if g.type == parent
                and g.attr("timing_type", "").startswith(prefix)
                for t in g.groups() if t.type in types and any(t.complex("values").numbers())]
    diff = compare(lib, scale(lib, arc_class, 2.0))
    assert expected and len(diff) == len(expected)
    assert all(line.split(": ")[0].rsplit("/", 1)[1] in types for line in diff), diff


# --- rename_corner ------------------------------------------------------------------

def test_rename_corner(parts, tmp_path):
    lib = parts["tt"]["SEQ"]
    before = lib.copy()
    renamed = rename_corner(lib, "nudge_tt")
    assert compare(lib, before) == []
    round_trip(renamed, tmp_path)
    assert compare(lib, renamed) == [
        "library: library(asap7sc7p5t_SEQ_RVT_TT_nldm_220123) != library(nudge_tt)",
        "default_operating_conditions: PVT_0P7V_25C != nudge_tt",
        "operating_conditions(PVT_0P7V_25C): only in a",
        "operating_conditions(nudge_tt): only in b",
    ]


TINY = """library (tiny) {
  lu_table_template (delay_1x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5");
    index_2 ("1, 2");
  }
  cell (INVx1) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_1x2) { values ("0, 0"); }
        cell_fall (delay_1x2) { values ("%s"); }
      }
    }
  }
}
"""


def tiny(values="0.25, 4"):
    return parse_text(TINY % values, "tiny.lib")


@pytest.mark.parametrize("factor", [0.0, -0.0, -1.0, math.inf, -math.inf, math.nan, "x"])
def test_scale_refuses_a_factor_that_is_not_finite_and_positive(factor):
    with pytest.raises(OpError, match="factor"):
        scale(tiny(), "delay_fall", factor)


def fall_values(lib) -> list[float]:
    return lib.cell("INVx1").group("pin", "Y").group("timing").group("cell_fall") \
        .complex("values").numbers()


FLOAT32_MAX = 3.4028235e38
FLOAT32_MIN_NORMAL = 1.1754944e-38
FALL = r"cell\(INVx1\) pin\(Y\) timing\(related_pin A\) cell_fall"


@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_scale_keeps_values_inside_the_32_bit_float_range(sign):
    values = f"{0.25 * sign}, {4 * sign}"
    top = FLOAT32_MAX / 4
    assert fall_values(scale(tiny(values), "delay_fall", top)) == [sign * 0.25 * top, sign * FLOAT32_MAX]
    with pytest.raises(OpError, match=FALL + rf": {4 * sign} x .* is outside the 32-bit float range"):
        scale(tiny(values), "delay_fall", math.nextafter(top, math.inf))

    least = 4 * FLOAT32_MIN_NORMAL
    assert fall_values(scale(tiny(values), "delay_fall", least)) == [sign * FLOAT32_MIN_NORMAL,
                                                                    sign * 16 * FLOAT32_MIN_NORMAL]
    with pytest.raises(OpError, match=FALL + rf": {0.25 * sign} x .* is outside the 32-bit float range"):
        scale(tiny(values), "delay_fall", math.nextafter(least, 0))


@pytest.mark.parametrize("factor", [1e38, 1e-300, 1e308, 5e-324], ids=str)
def test_scale_far_outside_the_32_bit_float_range_is_refused(factor):
    with pytest.raises(OpError, match=FALL + ": .* is outside the 32-bit float range"):
        scale(tiny(), "delay_fall", factor)


def test_scale_keeps_a_zero_however_small_the_factor():
    assert fall_values(scale(tiny("0, 4"), "delay_fall", 1e-30)) == [0, 4e-30]
    with pytest.raises(OpError, match=FALL + ": 4 x "):
        scale(tiny("0, 4"), "delay_fall", 1e-39)


def test_scale_error_names_pin_and_timing_group_of_a_sequential_table(seq_tt):
    lib = subset(seq_tt, ["DFFHQNx1_ASAP7_75t_R"])
    with pytest.raises(OpError, match=r"cell\(DFFHQNx1_ASAP7_75t_R\) pin\(D\) timing\(related_pin CLK, "
                                      r"timing_type (setup|hold)_rising\) (rise|fall)_constraint: "):
        scale(lib, "setup", 1e-300)


def test_scale_that_changes_nothing_is_refused():
    with pytest.raises(OpError, match="has no setup table"):
        scale(tiny(), "setup", 2.0)
    with pytest.raises(OpError, match="factor 1.0 changes no value of the 1 delay_fall tables"):
        scale(tiny(), "delay_fall", 1.0)
    with pytest.raises(OpError, match="changes no value of the 1 delay_rise tables"):
        scale(tiny(), "delay_rise", 2.0)


def test_scale_of_a_garbled_value_is_a_named_error():
    # the reader refuses such a value, so it is planted after the read
    lib = tiny()
    lib.cell("INVx1").group("pin", "Y").group("timing").group("cell_fall") \
        .set_complex("values", ['"0.25, 4x"'])
    with pytest.raises(OpError, match="cell_fall: '4x' is not a number"):
        scale(lib, "delay_fall", 2.0)
