"""`nudge map` (design review D6): the 4-bit register with enable onto a Liberty, timed in OpenSTA."""
import os
import time
from pathlib import Path

import pytest

from nudge_lib.liberty import ops
from nudge_lib.liberty.parse import read
from nudge_lib.liberty.write import write
from nudge_lib.map import DESIGN, TOP, MapError, check_netlist, main, map_design
from nudge_lib.spice.run import ToolError
from nudge_lib.tools import tool_env

REPO = Path(__file__).resolve().parents[1]
CI_LIB = REPO / "libs" / "tt" / "fresh" / "nudge_ci_tt.lib"     # the committed CI library
CASE = REPO / "tests" / "cases" / "liberty" / "index_longer_than_template.lib"
KIT_CELLS = [  # kit file in $FLOW_HOME/platforms/asap7/lib/NLDM, the cells kept from it
    ("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib", ["DFFHQNx1_ASAP7_75t_R"]),
    ("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz", ["INVx1_ASAP7_75t_R"]),
    ("asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz", ["NAND2xp5_ASAP7_75t_R"]),
]


def ci_library():
    """The committed CI library with a template of its own shape for each table on a split grid,
    as the writer now puts them; a copy of the committed file once it is written so."""
    return ops.fit_templates(read(CI_LIB))


@pytest.fixture
def ci_lib(tmp_path):
    path = tmp_path / "nudge_ci_tt.lib"
    write(ci_library(), path)
    return path


@pytest.fixture
def dff_lib(tmp_path):
    """DFFHQNx1 alone, a subset of the CI library written by the project's own model."""
    path = tmp_path / "dff_only.lib"
    write(ops.subset(ci_library(), ["DFFHQNx1_ASAP7_75t_R"]), path)
    return path


@pytest.fixture
def dff_without_constraints(tmp_path):
    """DFFHQNx1 alone with its setup_rising and hold_rising groups removed (a case made here)."""
    lib = ops.subset(ci_library(), ["DFFHQNx1_ASAP7_75t_R"])
    d = lib.cell("DFFHQNx1_ASAP7_75t_R").group("pin", "D")
    for t in list(d.groups("timing")):
        d.remove(t)
    path = tmp_path / "dff_no_constraints.lib"
    write(lib, path)
    return path


def test_the_committed_ci_library_maps_and_times(tmp_path):
    res = map_design([CI_LIB], DESIGN, TOP, tmp_path / "run")
    assert res.cells["DFFHQNx1_ASAP7_75t_R"] == 4
    assert set(res.cells) <= {"DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"}
    assert 0 < res.setup_slack_ps < 1000


def test_the_ci_library_maps_through_the_nand_route(ci_lib, tmp_path):
    # three cells in two classes: ABC reads the file but would not map onto it
    res = map_design([ci_lib], DESIGN, TOP, tmp_path / "run")
    assert res.route == "abc -g NAND, techmap"
    assert res.cells["DFFHQNx1_ASAP7_75t_R"] == 4 and 0 < res.setup_slack_ps < 1000
    log = (tmp_path / "run" / "yosys-abc.nudge_ci_tt.log").read_text()
    assert "Library with only 2 cell classes cannot be used" in log


def test_a_library_abc_cannot_read_fails_with_its_name(ci_lib, tmp_path, capsys):
    # one table of INVx1 put back on the kit's 7x7 template with its 9x10 grid
    lib = read(ci_lib)
    rise = lib.cell("INVx1_ASAP7_75t_R").group("pin", "Y").group("timing").group("cell_rise")
    assert rise.name == "delay_template_7x7_9x10"
    rise.args = ["delay_template_7x7"]
    bad = tmp_path / "bad" / "nudge_ci_tt.lib"
    bad.parent.mkdir()
    write(lib, bad)
    assert main([str(bad), "--workdir", str(tmp_path / "run")]) == 1
    err = capsys.readouterr().err
    log = tmp_path / "run" / "nudge_ci_tt" / "yosys-abc.nudge_ci_tt.log"
    assert f"ABC cannot read {bad} " in err and f"log {log}" in err
    assert "Assertion" in log.read_text()
    with pytest.raises(MapError, match="ABC cannot read .*index_longer_than_template.lib"):
        map_design([CASE], DESIGN, TOP, tmp_path / "case")


@pytest.fixture(scope="module")
def kit_libs():
    """The three kit files, read once with the project's object model."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        pytest.fail("FLOW_HOME is not set; the kit Liberty is read from $FLOW_HOME/platforms/asap7/lib/NLDM")
    return {name: read(Path(flow) / "platforms" / "asap7" / "lib" / "NLDM" / name) for name, _ in KIT_CELLS}


def _kit_subsets(kit_libs, folder: Path, extra: dict[str, list[str]] | None = None) -> list[Path]:
    """One Liberty file per kit file, written into folder by the project's object model
    (liberty.ops.subset): only the named cells, each file's header as the kit has it.
    Nothing is gunzipped or copied from the kit as it is."""
    out = []
    for name, cells in KIT_CELLS:
        path = folder / (name.removesuffix(".gz").removesuffix(".lib") + ".subset.lib")
        write(ops.subset(kit_libs[name], cells + (extra or {}).get(name, [])), path)
        out.append(path)
    return out


def test_flop_alone_fails_with_no_inverter(dff_lib, tmp_path):
    with pytest.raises(MapError) as err:
        map_design([dff_lib], DESIGN, TOP, tmp_path)
    msg = str(err.value)
    assert "$_NOT_" in err.value.stray and "Yosys internal cells remain" in msg
    assert "the library has no inverter" in msg


@pytest.mark.parametrize("route, extra", [
    ("abc -g NAND, techmap", None),            # DFFHQNx1, INVx1, NAND2xp5: 2 classes, the NAND route
    ("abc -liberty", {"asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz": ["BUFx2_ASAP7_75t_R"]}),
])
def test_maps_and_times_on_flop_inverter_nand2(kit_libs, tmp_path, route, extra):
    libs = _kit_subsets(kit_libs, tmp_path, extra)
    res = map_design(libs, DESIGN, TOP, tmp_path / "run")
    assert res.route == route
    assert res.cells["DFFHQNx1_ASAP7_75t_R"] == 4
    assert set(res.cells) <= {"DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R",
                              "BUFx2_ASAP7_75t_R"}
    assert 0 < res.setup_slack_ps < 1000 and res.hold_slack_ps > 0
    assert float(res.setup_slack_text) == res.setup_slack_ps      # time_unit 1ps


def test_flop_without_setup_and_hold_is_untimed(kit_libs, dff_without_constraints, tmp_path):
    # a flip-flop with no setup_rising/hold_rising group leaves its D pins untimed
    libs = [dff_without_constraints] + _kit_subsets(kit_libs, tmp_path)[1:]
    with pytest.raises(MapError, match="4 registers, 0 data pins with setup and hold paths"):
        map_design(libs, DESIGN, TOP, tmp_path / "run")


def test_cli_each_library_and_merged(kit_libs, dff_lib, tmp_path, capsys):
    libs = [str(p) for p in _kit_subsets(kit_libs, tmp_path)]
    assert main([str(dff_lib), "--workdir", str(tmp_path / "one")]) == 1
    assert "the library has no inverter" in capsys.readouterr().err
    assert main(libs + ["--merged", "--workdir", str(tmp_path / "merged")]) == 0
    assert "1 of 1 runs mapped and timed" in capsys.readouterr().out


def test_missing_tool_and_missing_liberty(dff_lib, tmp_path, monkeypatch):
    with pytest.raises(MapError, match="Liberty file not found: .*nope.lib"):
        map_design([tmp_path / "nope.lib"], DESIGN, TOP, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="tool not found on PATH: yosys"):
        map_design([dff_lib], DESIGN, TOP, tmp_path)


def test_stray_cell_is_caught():
    netlist = """module reg4_en(clk, en, d, q);
  input clk; input en; input [3:0] d; output [3:0] q;
  INVx1_ASAP7_75t_R _1_ (.A(en), .Y(_2_));
  BUFx2_ASAP7_75t_R _3_ (.A(d[0]), .Y(_4_));
  \\$_NOT_ _5_ (.A(d[1]), .Y(_6_));
endmodule
"""
    with pytest.raises(MapError) as err:
        check_netlist(netlist, {"INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"}, ["INVx1_ASAP7_75t_R"])
    assert err.value.stray == {"$_NOT_": 1, "BUFx2_ASAP7_75t_R": 1}
    assert "cells that are not in the library: BUFx2_ASAP7_75t_R x1" in str(err.value)
    assert "no inverter" not in str(err.value)


# yosys 0.69 stalled here with TERM unset or dumb and a TMPDIR of 55 characters
LONG_TMPDIR_NAME = "a_temporary_folder_with_a_long_name_" + "x" * 20
BOUND_S = 120


def test_tool_environment_is_built_afresh(monkeypatch, tmp_path):
    monkeypatch.setenv("NUDGE_STRAY", "1")
    monkeypatch.setenv("TERM", "dumb")
    monkeypatch.setenv("TMPDIR", str(tmp_path / LONG_TMPDIR_NAME))
    env = tool_env()
    assert set(env) == {"PATH", "HOME", "TERM", "TMPDIR", "LC_ALL"}
    assert env["TERM"] == "xterm" and env["TMPDIR"] == "/tmp"
    assert env["PATH"] == os.environ["PATH"]


@pytest.mark.parametrize("term", [None, "dumb"])
@pytest.mark.parametrize("library", ["ci", "abc -liberty"])
def test_maps_without_a_usable_term(request, monkeypatch, tmp_path, term, library):
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    long_tmp = tmp_path / LONG_TMPDIR_NAME
    long_tmp.mkdir()
    monkeypatch.setenv("TMPDIR", str(long_tmp))
    if library == "ci":
        libs, route = [request.getfixturevalue("ci_lib")], "abc -g NAND, techmap"
    else:
        buffer = {"asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz": ["BUFx2_ASAP7_75t_R"]}
        libs = _kit_subsets(request.getfixturevalue("kit_libs"), tmp_path, buffer)
        route = "abc -liberty"
    res = map_design(libs, DESIGN, TOP, tmp_path / LONG_TMPDIR_NAME / "run", timeout_s=BOUND_S)
    assert res.route == route
    assert res.cells["DFFHQNx1_ASAP7_75t_R"] == 4
    assert res.seconds < BOUND_S


@pytest.mark.parametrize("tool", ["yosys-abc", "yosys", "sta"])
def test_time_out_is_a_named_error(monkeypatch, ci_lib, tmp_path, tool):
    # the fake tool records its environment and then sleeps in a child process, which must be
    # killed with it
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    seen = tmp_path / "env.txt"
    fake = bin_dir / tool
    fake.write_text(f"#!/bin/sh\nenv > '{seen}'\nsleep 60\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("NUDGE_STRAY", "1")
    monkeypatch.delenv("TERM", raising=False)
    workdir = tmp_path / "run"
    start = time.monotonic()
    with pytest.raises(MapError) as err:
        map_design([ci_lib], DESIGN, TOP, workdir, timeout_s=3)
    assert time.monotonic() - start < 30
    log = workdir / ("yosys-abc.nudge_ci_tt.log" if tool == "yosys-abc" else f"{tool}.log")
    assert f"{tool} did not finish in 3 s" in str(err.value)
    assert f"(log {log})" in str(err.value) and log.is_file()
    env = dict(line.split("=", 1) for line in seen.read_text().splitlines() if "=" in line)
    assert env["TERM"] == "xterm" and "NUDGE_STRAY" not in env
    assert len(env["TMPDIR"]) < 30
