"""Table templates of the written libraries: every table's index has the length of its template's,
so ABC's Liberty reader (Yosys `abc -liberty`, `dfflibmap`) reads every file the project writes."""
from pathlib import Path

import numpy as np
import pytest

from nudge_lib import build
from nudge_lib import header as hdr
from nudge_lib import tools
from nudge_lib.char import libwrite
from nudge_lib.liberty import ops, roundtrip
from nudge_lib.liberty.compare import compare
from nudge_lib.liberty.parse import parse_text, read
from nudge_lib.liberty.write import write

REPO = Path(__file__).resolve().parents[1]
NAND = "NAND2xp5_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
KIT_TEMPLATE = "delay_template_7x7"
SPLIT_TEMPLATE = "delay_template_7x7_9x10"
BOUND_S = 120


def abc_read(path: Path, logs: Path | None = None) -> str:
    log = (logs or path.parent) / f"{path.name}.yosys-abc.log"
    return tools.abc_read_lib(path, log, BOUND_S)


def sta_messages(path: Path) -> list[str]:
    run = roundtrip.sta_read(path, path.name)
    assert run.ok, f"{run.error}: {' / '.join(run.lines[-5:])}"
    return run.messages


# the committed libraries

def test_abc_reads_every_committed_library(tmp_path):
    libs = sorted((REPO / "libs").rglob("*.lib"))
    assert libs, "no library under libs/"
    failed = []
    for path in libs:
        try:
            abc_read(path, tmp_path)
        except tools.ToolRunError as exc:
            failed.append(f"{path.relative_to(REPO)}: {str(exc).splitlines()[-1]}")
    assert not failed, "\n".join(failed)


# written through libwrite

def _kit_grid(head) -> tuple[list[float], list[float]]:
    template = head.template(KIT_TEMPLATE)
    return template.complex("index_1").numbers(), template.complex("index_2").numbers()


def _split_grid(head, extra_slews=(120.0, 240.0), extra_loads=(8.64, 17.28)):
    """The kit grid with two slews and two loads more and the 0.36 fF first load: 9x10."""
    slews, loads = _kit_grid(head)
    return sorted(slews + list(extra_slews)), sorted([0.36] + loads + list(extra_loads))


def _arc(slews, loads) -> dict:
    s, c = np.meshgrid(slews, loads, indexing="ij")
    delay = 4.0 + 0.15 * s + 2.5 * c
    tables = {"cell_rise": delay, "rise_transition": 1.4 * delay, "cell_fall": 0.9 * delay,
              "fall_transition": 1.2 * delay}
    return {"template": KIT_TEMPLATE, "index_1": list(slews), "index_2": list(loads),
            "tables": {kind: values.tolist() for kind, values in tables.items()}}


# above every first load
CAPS = {pin: {"states": [{"side": {}, "full": [c, c], "window": [c, c]}]} for pin, c in (("A", 0.8e-15), ("B", 0.85e-15))}


def _write_cell(head, cell: str, arcs: dict, path: Path) -> Path:
    group = libwrite.cell_group(hdr.cell_interface("tt", cell), head, arcs, CAPS)
    path.parent.mkdir(parents=True, exist_ok=True)
    write(libwrite.library(head, f"nudge_{cell}_tt", [group], f"{cell} test library"), path)
    return path


@pytest.fixture(scope="module")
def head():
    return hdr.project_header("tt")


def _nand_split_a(head, path: Path, **split) -> Path:
    """NAND2xp5 with Y/A on a split 9x10 grid and Y/B on the kit template's grid."""
    arcs = {("Y", "A", "combinational"): _arc(*_split_grid(head, **split)),
            ("Y", "B", "combinational"): _arc(*_kit_grid(head))}
    return _write_cell(head, NAND, arcs, path)


def _tables(lib, cell: str, related_pin: str):
    timing = next(t for t in lib.cell(cell).group("pin", "Y").groups("timing")
                  if t.attr("related_pin") == related_pin)
    return timing.groups()


def test_split_table_names_a_template_of_its_own_length(head, tmp_path):
    path = _nand_split_a(head, tmp_path / "nand.lib")
    lib = read(path)
    split, on_grid = _tables(lib, NAND, "A"), _tables(lib, NAND, "B")
    assert len(split) == len(on_grid) == 4
    assert {t.name for t in split} == {SPLIT_TEMPLATE}
    assert {t.name for t in on_grid} == {KIT_TEMPLATE}

    fitted, kit = lib.template(SPLIT_TEMPLATE), head.library.group("lu_table_template", KIT_TEMPLATE)
    for k in (1, 2):
        assert fitted.attr(f"variable_{k}") == kit.attr(f"variable_{k}")
        assert fitted.complex(f"index_{k}").numbers() == split[0].complex(f"index_{k}").numbers()
    assert len(fitted.complex("index_1").numbers()) == 9 and len(fitted.complex("index_2").numbers()) == 10
    assert ops.misfit_tables(lib) == []

    # the kit's templates stay as they are, each once
    for template in head.library.groups("lu_table_template"):
        assert compare(lib.template(template.name), template) == []

    abc_read(path)
    assert sta_messages(path) == []


def test_aged_library_names_its_own_templates(head, tmp_path):
    from test_ageing import inv_records

    fresh, age = inv_records()
    slews, loads = _split_grid(head)
    arc = fresh["arcs"][0]
    table = [[3.0 + 0.1 * s + (2.0 + 0.01 * s) * c for c in loads] for s in slews]
    arc.update(index_1=slews, index_2=loads, tables={kind: table for kind in arc["tables"]})
    path = tmp_path / "aged.lib"
    build.write_aged_level("tt", INV, fresh, age, 0.10, path)
    lib = read(path)
    assert {t.name for t in _tables(lib, INV, "A")} == {SPLIT_TEMPLATE}
    assert ops.misfit_tables(lib) == []
    abc_read(path)
    assert sta_messages(path) == []


# merged

def _inv_split(head, path: Path, **split) -> Path:
    return _write_cell(head, INV, {("Y", "A", "combinational"): _arc(*_split_grid(head, **split))}, path)


@pytest.mark.parametrize("inv_split, templates", [
    ({}, [SPLIT_TEMPLATE]),                                           # the same 9x10 grid: kept once
    ({"extra_slews": (60.0, 240.0)}, [SPLIT_TEMPLATE, SPLIT_TEMPLATE + "_2"]),   # another 9x10 grid
])
def test_merged_cells_keep_their_template_lengths(head, tmp_path, inv_split, templates):
    nand = _nand_split_a(head, tmp_path / "nand.lib")
    inv = _inv_split(head, tmp_path / "inv.lib", **inv_split)
    for order in ([nand, inv], [inv, nand]):
        merged = ops.merge([read(p) for p in order], "merged")
        assert ops.misfit_tables(merged) == []
        names = sorted(g.name for g in merged.groups("lu_table_template") if g.name.startswith(SPLIT_TEMPLATE))
        assert names == templates
        path = tmp_path / f"merged_{order[0].stem}.lib"
        write(merged, path)
        abc_read(path)
        assert sta_messages(path) == []


def test_merge_ci_writes_a_library_abc_reads(head, tmp_path):
    folder = tmp_path / "build" / "lib" / "fresh" / "tt"
    _nand_split_a(head, folder / f"{NAND}.lib")
    _inv_split(head, folder / f"{INV}.lib", extra_slews=(60.0, 240.0))
    written = build.merge_ci([INV, NAND], "tt", tmp_path / "build", searches="searches named here")
    assert [p.name for p in written] == ["nudge_ci_tt.lib"]
    lib = read(written[0])
    assert "; searches named here; merged by" in lib.attr("comment")
    assert ops.misfit_tables(lib) == []
    abc_read(written[0])
    assert sta_messages(written[0]) == []


# fit_templates on small libraries

LIBRARY = """library (fit) {
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("10, 20, 30");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("1, 2, 3");
  }
  cell (c) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        TABLE
      }
    }
  }
}
"""


def _library(table: str, extra_template: str = ""):
    text = LIBRARY.replace("TABLE", table)
    if extra_template:
        text = text.replace("  cell (c) {", extra_template + "\n  cell (c) {")
    return parse_text(text)


def _table(index_1: str | None, index_2: str | None, template: str = "delay_template_7x7",
           kind: str = "cell_rise") -> str:
    n1 = len(index_1.split(",")) if index_1 else 3
    n2 = len(index_2.split(",")) if index_2 else (1 if template.startswith("mpw") else 3)
    rows = ", ".join(f'"{", ".join(["1"] * n2)}"' for _ in range(n1))
    if template.startswith("mpw"):
        rows = f'"{", ".join(["1"] * n1)}"'
    parts = [f'index_1 ("{index_1}");' if index_1 else "", f'index_2 ("{index_2}");' if index_2 else ""]
    return f"{kind} ({template}) {{ {' '.join(parts)} values ({rows}); }}"


@pytest.mark.parametrize("index_1, index_2, template, want", [
    ("1, 2, 3, 4", "10, 20, 30", "delay_template_7x7", "delay_template_7x7_4x3"),       # one longer
    ("1, 2", "10, 20, 30", "delay_template_7x7", "delay_template_7x7_2x3"),             # one shorter
    ("1, 2, 3", "5, 10, 20, 30", "delay_template_7x7", "delay_template_7x7_3x4"),
    ("1, 2, 3, 4", None, "delay_template_7x7", "delay_template_7x7_4x3"),              # index_2 of the template
    ("1, 2, 3, 4", None, "mpw_constraint_template_7x7", "mpw_constraint_template_7x7_4"),
    ("2, 4, 6", "11, 22, 33", "delay_template_7x7", "delay_template_7x7"),             # same lengths
    (None, None, "delay_template_7x7", "delay_template_7x7"),                          # the template's index
])
def test_fit_templates(index_1, index_2, template, want):
    lib = _library(_table(index_1, index_2, template))
    fitted = ops.fit_templates(lib)
    table = fitted.cell("c").group("pin", "Y").group("timing").groups()[0]
    assert table.name == want
    assert ops.misfit_tables(fitted) == []
    assert len(ops.misfit_tables(lib)) == (want != template)
    for original in lib.groups("lu_table_template"):
        assert compare(fitted.template(original.name), original) == []
    new = [g for g in fitted.groups("lu_table_template") if g.name not in {t.name for t in lib.groups()}]
    assert [g.name for g in new] == ([want] if want != template else [])
    if new:
        names = [g.name for g in fitted.groups("lu_table_template")]
        assert names.index(want) == names.index(template) + 1
        kit = lib.template(template)
        for k in (1, 2):
            assert new[0].attr(f"variable_{k}", None) == kit.attr(f"variable_{k}", None)
            index = table.complex(f"index_{k}", None) or kit.complex(f"index_{k}", None)
            made = new[0].complex(f"index_{k}", None)
            assert (made and made.numbers()) == (index and index.numbers())
    assert compare(ops.fit_templates(fitted), fitted) == []


def test_tables_of_one_shape_share_one_template():
    tables = _table("1, 2, 3, 4", "10, 20, 30") + "\n" + _table("1, 2, 3, 5", "10, 20, 30", kind="cell_fall")
    fitted = ops.fit_templates(_library(tables))
    rise, fall = fitted.cell("c").group("pin", "Y").group("timing").groups()
    assert rise.name == fall.name == "delay_template_7x7_4x3"
    assert fitted.template("delay_template_7x7_4x3").complex("index_1").numbers() == [1, 2, 3, 4]
    assert len(fitted.groups("lu_table_template")) == 3


def test_a_template_of_that_name_already_there():
    same = """  lu_table_template (delay_template_7x7_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 6, 7, 8");
    index_2 ("10, 20, 30");
  }"""
    fitted = ops.fit_templates(_library(_table("1, 2, 3, 4", "10, 20, 30"), same))
    assert len(fitted.groups("lu_table_template", "delay_template_7x7_4x3")) == 1
    assert ops.misfit_tables(fitted) == []
    with pytest.raises(ops.OpError, match="delay_template_7x7_4x3"):
        ops.fit_templates(_library(_table("1, 2, 3, 4", "10, 20, 30"), same.replace('"5, 6, 7, 8"', '"5, 6, 7"')))
    with pytest.raises(ops.OpError, match="delay_template_7x7_4x3"):
        ops.fit_templates(_library(_table("1, 2, 3, 4", "10, 20, 30"),
                                   same.replace("input_net_transition", "related_pin_transition")))
