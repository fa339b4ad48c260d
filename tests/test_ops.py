"""Edit operations subset, merge, scale and rename_corner on ASAP7 kit cells. Each test is a
round trip (apply, write, read back, compare with the in-memory result), then the operation's
own promise, and a check that the input compares equal to a copy taken before."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from nudge_lib.liberty.compare import compare
from nudge_lib.liberty.model import Group
from nudge_lib.liberty.ops import OpError, merge, rename_corner, scale, subset
from nudge_lib.liberty.parse import read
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
READ_LIBERTY_TCL = Path(__file__).resolve().parent.parent / "tcl" / "read_liberty.tcl"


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
    """Run tcl/read_liberty.tcl on path; the Warning and Error lines of a read that succeeded."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA 'sta' is not on PATH: the merge test needs it to read the written file")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(READ_LIBERTY_TCL)],
                         env={**os.environ, "LIBERTY_FILE": str(path)},
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and "read_liberty: " in log, f"sta exit {run.returncode}:\n{log}"
    return [line for line in log.splitlines() if "Warning" in line or "Error" in line]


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
