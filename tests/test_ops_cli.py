"""The nudge subcommands for the edit operations: subset, merge, scale and rename-corner.

Inputs are cut from the kit SEQ_RVT_TT file by the project's model and written into tmp. Each
subcommand is applied, its output read back and compared with the in-memory result of the
library function (no difference), and OpenSTA reads the output with no warning. An unknown
cell, an unknown arc class, a garbled input, a name that Liberty cannot carry and a scale that
cannot be made or changes nothing each exit non-zero with a named error and leave no output
file."""

import math
import os
from pathlib import Path

import pytest

from nudge_lib import cli
from nudge_lib.liberty import ops
from nudge_lib.liberty import roundtrip as rt
from nudge_lib.liberty.compare import compare
from nudge_lib.liberty.parse import read
from nudge_lib.liberty.write import write

SEQ_TT = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
SMALL = ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"]
OTHER = ["DLLx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"]
GARBLED = Path(__file__).resolve().parent / "cases" / "liberty" / "unbalanced_brace.lib"

EDITS = {
    "subset": ["subset", "{in}", "-o", "{out}", "--cells", "DFFHQNx1_ASAP7_75t_R"],
    "merge": ["merge", "-o", "{out}", "--name", "merged", "{other}", "{in}"],
    "scale": ["scale", "{in}", "-o", "{out}", "--class", "delay_fall", "--factor", "1.1"],
    "rename-corner": ["rename-corner", "{in}", "-o", "{out}", "--name", "renamed"],
}


def edit_argv(command: str, source, out, other="") -> list[str]:
    return [a.format(**{"in": str(source), "out": str(out), "other": str(other)})
            for a in EDITS[command]]


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    """small.lib (three SEQ cells) and other.lib.gz (two more), written by the project's model."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set: it names the OpenROAD flow folder that holds platforms/asap7")
    seq = read(Path(home) / rt.NLDM / SEQ_TT)
    folder = tmp_path_factory.mktemp("ops_cli_in")
    small, other = folder / "small.lib", folder / "other.lib.gz"
    write(ops.subset(seq, SMALL), small)
    write(ops.subset(seq, OTHER), other)
    return small, other


def opensta_reads_cleanly(path: Path, name: str, cells: int) -> None:
    run = rt.sta_read(path, path.name)
    assert run.ok, f"{run.error}: {run.lines}"
    assert run.messages == [], run.lines
    assert f"read_liberty: {name}, {cells} cells" in run.lines


def test_subset(inputs, tmp_path, capsys):
    small, _ = inputs
    out = tmp_path / "subset.lib"
    cells = SMALL[:2]
    assert cli.main(["subset", str(small), "-o", str(out), "--cells", ",".join(cells)]) == 0
    got = read(out)
    assert compare(got, ops.subset(read(small), cells)) == []
    assert [c.name for c in got.cells()] == cells
    opensta_reads_cleanly(out, got.name, 2)
    assert f"wrote {out}" in capsys.readouterr().out


def test_merge(inputs, tmp_path):
    small, other = inputs
    out = tmp_path / "merged.lib"
    assert cli.main(["merge", "-o", str(out), "--name", "seq_merged_tt", str(small), str(other)]) == 0
    got = read(out)
    assert compare(got, ops.merge([read(small), read(other)], "seq_merged_tt")) == []
    assert [c.name for c in got.cells()] == SMALL + OTHER
    opensta_reads_cleanly(out, "seq_merged_tt", 5)


def test_scale(inputs, tmp_path):
    small, _ = inputs
    out = tmp_path / "scaled.lib.gz"
    args = ["scale", str(small), "-o", str(out), "--class", "delay_fall", "--factor", "1.1"]
    assert cli.main(args) == 0
    with open(out, "rb") as f:
        assert f.read(2) == b"\x1f\x8b"
    got = read(out)
    assert compare(got, ops.scale(read(small), "delay_fall", 1.1)) == []
    diff = compare(read(small), got)
    assert diff and all("/cell_fall: values differ" in line for line in diff), diff
    opensta_reads_cleanly(out, got.name, 3)


def test_rename_corner(inputs, tmp_path):
    small, _ = inputs
    out = tmp_path / "renamed.lib"
    assert cli.main(["rename-corner", str(small), "-o", str(out), "--name", "seq_tt_renamed"]) == 0
    got = read(out)
    assert compare(got, ops.rename_corner(read(small), "seq_tt_renamed")) == []
    assert got.attr("default_operating_conditions") == "seq_tt_renamed"
    opensta_reads_cleanly(out, "seq_tt_renamed", 3)


def test_unknown_cell_is_a_named_error(inputs, tmp_path, capsys):
    small, _ = inputs
    out = tmp_path / "subset.lib"
    assert cli.main(["subset", str(small), "-o", str(out),
                     "--cells", "DFFHQNx1_ASAP7_75t_R,NOSUCHx1_ASAP7_75t_R"]) == 2
    assert "no cell NOSUCHx1_ASAP7_75t_R" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_unknown_class_is_a_named_error(inputs, tmp_path, capsys):
    small, _ = inputs
    out = tmp_path / "scaled.lib"
    assert cli.main(["scale", str(small), "-o", str(out), "--class", "delay_sideways",
                     "--factor", "1.1"]) == 2
    assert "unknown arc class 'delay_sideways'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_cell_in_two_inputs_is_a_named_error(inputs, tmp_path, capsys):
    small, _ = inputs
    out = tmp_path / "merged.lib"
    assert cli.main(["merge", "-o", str(out), "--name", "twice", str(small), str(small)]) == 2
    assert "cell DFFHQNx1_ASAP7_75t_R is in input 0" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_merge_of_files_needs_an_output(inputs, tmp_path, capsys):
    small, other = inputs
    assert cli.main(["merge", "--name", "x", str(small), str(other)]) == 2
    assert "needs -o OUT" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [
    ["subset", "{in}", "-o", "{out}", "--cells", "INVx1"],
    ["merge", "-o", "{out}", "--name", "garbled_merged", "{in}"],
    ["scale", "{in}", "-o", "{out}", "--class", "delay_fall", "--factor", "1.1"],
    ["rename-corner", "{in}", "-o", "{out}", "--name", "garbled_renamed"],
], ids=["subset", "merge", "scale", "rename-corner"])
def test_garbled_input_is_a_named_error(argv, tmp_path, capsys):
    out = tmp_path / "out.lib"
    args = [a.format(**{"in": str(GARBLED), "out": str(out)}) for a in argv]
    assert cli.main(args) == 2
    err = capsys.readouterr().err
    assert f"{GARBLED}:" in err and "unbalanced brace" in err, err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case, line, column, entry", [
    ("values_garbage.lib", 19, 20, "values entry 'garbage'"),
    ("template_index_not_a_number.lib", 8, 15, "index_2 entry '0.x72'"),
])
@pytest.mark.parametrize("command", list(EDITS))
def test_table_entry_that_is_not_a_number_is_a_named_error(inputs, command, case, line, column,
                                                            entry, tmp_path, capsys):
    _, other = inputs
    source = GARBLED.parent / case
    out = tmp_path / "out.lib"
    assert cli.main(edit_argv(command, source, out, other)) == 2
    err = capsys.readouterr().err
    assert f"{source}:{line}:{column}: {entry} is not a number" in err, err
    assert list(tmp_path.iterdir()) == []


def test_merge_of_two_fakerams_keeps_their_bus_types(tmp_path):
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set: it names the OpenROAD flow folder that holds platforms/asap7")
    rams = [Path(home) / rt.NLDM / f"{name}.lib" for name in ("fakeram7_64x21", "fakeram7_256x32")]
    out = tmp_path / "ram.lib"
    assert cli.main(["merge", "-o", str(out), "--name", "rams", *map(str, rams)]) == 0
    got = read(out)
    assert compare(got, ops.merge([read(path) for path in rams], "rams")) == []
    assert len(got.groups("type")) == 4
    opensta_reads_cleanly(out, "rams", 2)


@pytest.mark.parametrize("name", ["", "a b", "x) { }", "1.0"])
@pytest.mark.parametrize("command", ["rename-corner", "merge"])
def test_name_that_liberty_cannot_carry_is_a_named_error(inputs, command, name, tmp_path, capsys):
    small, other = inputs
    out = tmp_path / "out.lib"
    if command == "merge":
        argv = ["merge", "-o", str(out), "--name", name, str(small), str(other)]
    else:
        argv = ["rename-corner", str(small), "-o", str(out), "--name", name]
    assert cli.main(argv) == 2
    assert f"{repr(name)} cannot be a library name" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", ["7nm_ff", "a.b-c", "1e"])
def test_name_at_the_limit_reads_in_opensta(inputs, name, tmp_path):
    small, _ = inputs
    out = tmp_path / "renamed.lib"
    assert cli.main(["rename-corner", str(small), "-o", str(out), "--name", name]) == 0
    opensta_reads_cleanly(out, name, 3)


def cell_fall_values(lib) -> list[float]:
    return [abs(v) for g in lib.walk() if g.type == "cell_fall" for v in g.complex("values").numbers()]


@pytest.mark.parametrize("limit", ["largest at 3.4028235e38", "least at 1.1754944e-38"])
def test_scale_to_the_32_bit_float_limit_reads_in_opensta(inputs, limit, tmp_path):
    small, _ = inputs
    values = cell_fall_values(read(small))
    if limit.startswith("largest"):
        factor = ops.FLOAT32_MAX / max(values)
        while max(values) * factor > ops.FLOAT32_MAX:
            factor = math.nextafter(factor, 0)
    else:
        factor = ops.FLOAT32_MIN_NORMAL / min(v for v in values if v)
        while min(v for v in values if v) * factor < ops.FLOAT32_MIN_NORMAL:
            factor = math.nextafter(factor, math.inf)
    out = tmp_path / "scaled.lib"
    assert cli.main(["scale", str(small), "-o", str(out), "--class", "delay_fall",
                     "--factor", repr(factor)]) == 0
    scaled = cell_fall_values(read(out))
    assert max(scaled) <= ops.FLOAT32_MAX and min(v for v in scaled if v) >= ops.FLOAT32_MIN_NORMAL
    opensta_reads_cleanly(out, read(out).name, 3)


@pytest.mark.parametrize("arc_class, factor, words", [
    ("delay_fall", "1e308", "is outside the 32-bit float range"),
    ("delay_fall", "1e37", "is outside the 32-bit float range"),
    ("delay_fall", "1e-300", "is outside the 32-bit float range"),
    ("delay_fall", "-1", "must be a finite number above 0"),
    ("delay_fall", "0", "must be a finite number above 0"),
    ("delay_fall", "nan", "must be a finite number above 0"),
    ("delay_fall", "inf", "must be a finite number above 0"),
    ("delay_fall", "1", "changes no value"),
    ("recovery", "2", "has no recovery table"),
])
def test_scale_that_cannot_be_made_or_changes_nothing(inputs, arc_class, factor, words, tmp_path,
                                                      capsys):
    small, _ = inputs
    out = tmp_path / "scaled.lib"
    argv = ["scale", str(small), "-o", str(out), "--class", arc_class, "--factor", factor]
    assert cli.main(argv) == 2
    assert words in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def same_file_spellings(folder: Path, lib: Path):
    """{spelling: (input as given, output as given)}, each naming lib (a file in folder, the
    working folder) on both sides."""
    (folder / "sub").mkdir()
    (folder / "link.lib").symlink_to(lib.name)
    (folder / "hard.lib").hardlink_to(lib)
    return {
        "same path": (lib, lib),
        "relative": (lib, Path("sub") / ".." / lib.name),
        "input through a link": (folder / "link.lib", lib),
        "output a link to the input": (lib, folder / "link.lib"),
        "hard link": (lib, folder / "hard.lib"),
    }


SPELLINGS = ["same path", "relative", "input through a link", "output a link to the input",
             "hard link"]


@pytest.mark.parametrize("spelling", SPELLINGS)
@pytest.mark.parametrize("command", list(EDITS))
def test_output_that_is_an_input_is_refused(inputs, command, spelling, tmp_path, monkeypatch,
                                            capsys):
    small, other = inputs
    lib = tmp_path / "A.lib"
    lib.write_bytes(small.read_bytes())
    monkeypatch.chdir(tmp_path)
    source, out = same_file_spellings(tmp_path, lib)[spelling]
    before = {p.name: (p.is_symlink(), p.read_bytes()) for p in tmp_path.iterdir() if p.is_file()}

    assert cli.main(edit_argv(command, source, out, other)) == 2
    err = capsys.readouterr().err
    assert f"output {out} " in err and f"input {source} " in err and str(lib) in err, err
    after = {p.name: (p.is_symlink(), p.read_bytes()) for p in tmp_path.iterdir() if p.is_file()}
    assert after == before
    assert lib.read_bytes() == small.read_bytes()


@pytest.mark.parametrize("folder", ["missing", "missing/deeper", "a_file"])
@pytest.mark.parametrize("suffix", [".lib", ".lib.gz"])
@pytest.mark.parametrize("command", list(EDITS))
def test_output_in_a_folder_that_does_not_exist_names_the_folder(inputs, command, suffix, folder,
                                                                  tmp_path, capsys):
    small, other = inputs
    (tmp_path / "a_file").write_text("not a folder\n")
    out = tmp_path / folder / ("out" + suffix)
    assert cli.main(edit_argv(command, small, out, other)) == 2
    err = capsys.readouterr().err
    assert f"no folder {out.parent}" in err and ".tmp" not in err, err
    assert [p.name for p in tmp_path.iterdir()] == ["a_file"]


@pytest.mark.parametrize("command", list(EDITS))
def test_output_that_is_a_folder_is_a_named_error(inputs, command, tmp_path, capsys):
    small, other = inputs
    out = tmp_path / "taken"
    out.mkdir()
    assert cli.main(edit_argv(command, small, out, other)) == 2
    err = capsys.readouterr().err
    assert str(out) in err and "Traceback" not in err, err
    assert list(out.iterdir()) == [] and sorted(p.name for p in tmp_path.iterdir()) == ["taken"]
