"""kit: names, paths from the environment, netlist parse and OSDI-ready cell text.

Tests on the real kit read $PDK_ROOT and $FLOW_HOME; a missing kit file fails
them with the KitError that names it.
"""

import re
import time
from pathlib import Path

import pytest

from nudge_lib import kit
from nudge_lib.kit import KitError

DFF = "DFFHQNx1_ASAP7_75t_R"


# --- names -----------------------------------------------------------------


def test_check_kit():
    assert kit.check_kit("asap7") == "asap7"
    with pytest.raises(KitError, match="nokit"):
        kit.check_kit("nokit")


@pytest.mark.parametrize("corner, name", [("tt", "TT"), ("ff", "FF"), ("ss", "SS")])
def test_check_corner(corner, name):
    assert kit.check_corner(corner) == name


@pytest.mark.parametrize("corner", ["TT", "typical", "", "sf"])
def test_check_corner_unknown(corner):
    with pytest.raises(KitError, match="unknown corner"):
        kit.check_corner(corner)


# --- paths -----------------------------------------------------------------


@pytest.mark.parametrize("var, fn", [("PDK_ROOT", kit.pdk_root), ("FLOW_HOME", kit.flow_home)])
def test_env_unset(monkeypatch, var, fn):
    monkeypatch.delenv(var, raising=False)
    with pytest.raises(KitError, match=var):
        fn()


def test_missing_files_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    for call, name in [
        (kit.netlist_path, "asap7sc7p5t_28_R.sp"),
        (lambda: kit.model_path("ss"), "7nm_SS.pm"),
        (kit.osdi_path, "bsimcmg.osdi"),
        (lambda: kit.seq_lib_path("ff"), "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib"),
    ]:
        with pytest.raises(KitError) as err:
            call()
        assert str(tmp_path) in str(err.value) and name in str(err.value)


def test_model_path_bad_corner():
    with pytest.raises(KitError, match="unknown corner"):
        kit.model_path("xx")


def test_real_paths_exist():
    assert kit.netlist_path().name == "asap7sc7p5t_28_R.sp"
    assert kit.osdi_path().name == "bsimcmg.osdi"
    for corner, name in kit.CORNERS.items():
        assert kit.model_path(corner).name == f"7nm_{name}.pm"
        assert kit.seq_lib_path(corner).name == f"asap7sc7p5t_SEQ_RVT_{name}_nldm_220123.lib"


# --- parse -----------------------------------------------------------------


def test_parse_joins_continuations_and_drops_comments():
    text = "\n".join([
        "* head one",
        "* head two",
        "",
        "* not header",
        ".subckt A vss 1 2",
        "* comment inside",
        "r1 1 2 0.5 $w=1",
        "+ $X=0 $Y=1",
        "x1 vss 1",
        "* comment between",
        "+ 2 B",
        ".ends",
        ".subckt B vss p q",
        "c1 p vss 1f",
        ".ends",
    ])
    nl = kit.parse_netlist(text)
    assert nl.header == ("* head one", "* head two")
    assert list(nl.subckts) == ["A", "B"]
    a = nl.subckts["A"]
    assert a.ports == ("vss", "1", "2")
    assert a.lines == ("r1 1 2 0.5 $w=1 $X=0 $Y=1", "x1 vss 1 2 B")
    assert kit.instance_subckt(a.lines[1]) == "B"


@pytest.mark.parametrize("text, what", [
    (".subckt A 1\nr1 1 0 1\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    (".subckt A 1\n.subckt B 2\n.ends\n.ends\n", "inside .subckt"),
    (".subckt A 1\n.ends\n.subckt A 1\n.ends\n", "defined twice"),
])
def test_parse_errors_name_source_and_line(text, what):
    with pytest.raises(KitError, match=re.escape(what)) as err:
        kit.parse_netlist(text, source="bad.sp")
    assert re.search(r"bad\.sp:\d+:", str(err.value))


def test_read_subckts_missing_file(tmp_path):
    with pytest.raises(KitError, match="nosuch.sp"):
        kit.read_subckts(tmp_path / "nosuch.sp")


def test_read_subckts_real_and_cached():
    subckts = kit.read_subckts()
    assert subckts[DFF].ports == ("VSS", "VDD", "CLK", "D", "QN")
    # parsed once per file version: the same objects come back
    assert kit.read_subckts()[DFF] is subckts[DFF]
    clk = [l for l in subckts[DFF].lines if l.startswith("x_PM_DFFHQNx1_ASAP7_75t_R%CLK ")]
    assert len(clk) == 1 and clk[0].endswith(" PM_DFFHQNx1_ASAP7_75t_R%CLK")


def test_parse_time_real_netlist():
    """The 145,000-line kit netlist parses in well under a few seconds; later calls hit the cache.

    Measured here: first parse 0.28 s, cell_netlist of DFFHQNx1 from the cache 0.004 s
    (this test, one core).
    """
    kit._read_cached.cache_clear()
    t0 = time.perf_counter()
    kit.cell_netlist(DFF)
    first = time.perf_counter() - t0
    t0 = time.perf_counter()
    kit.cell_netlist("INVx1_ASAP7_75t_R")
    cached = time.perf_counter() - t0
    assert first < 3.0, f"first cell_netlist {first:.2f} s"
    assert cached < 0.2, f"cached cell_netlist {cached:.3f} s"


# --- cell text -------------------------------------------------------------


def _kit_licence():
    lines = []
    with open(kit.netlist_path(), encoding="utf-8") as f:
        for line in f:
            if not line.startswith("*"):
                break
            lines.append(line.rstrip("\n"))
    return lines


def test_cell_netlist_dff():
    text = kit.cell_netlist(DFF)
    lines = text.splitlines()
    licence = _kit_licence()
    assert licence[0] == "* BSD 3-Clause License"
    assert lines[: len(licence)] == licence

    nl = kit.parse_netlist(text)
    subckts = nl.subckts
    kit_subckts = kit.read_subckts()
    expected = {DFF} | {n for n in kit_subckts if n.startswith("PM_DFFHQNx1_ASAP7_75t_R%")}
    assert set(subckts) == expected
    assert list(subckts)[-1] == DFF
    assert subckts[DFF].ports == ("VSS", "VDD", "CLK", "D", "QN")

    devices = [l for l in subckts[DFF].lines if l[0] in "MmNn"]
    assert len(devices) == 24
    assert all(l.startswith("NM") for l in devices)
    assert "NM11 N_M11_d N_M11_g VSS VSS nmos_rvt L=2e-08 nfin=3" in devices
    body = [l for s in subckts.values() for l in s.lines]
    assert not any(re.search(r"(^|\s)W=", l, re.IGNORECASE) for l in body)
    assert not any("$" in l for l in body)
    # same element count as the kit, element by element
    for name in expected:
        assert len(subckts[name].lines) == len(kit_subckts[name].lines)


def test_cell_netlist_unknown_cell():
    with pytest.raises(KitError, match="NOCELL_ASAP7_75t_R"):
        kit.cell_netlist("NOCELL_ASAP7_75t_R")
    with pytest.raises(KitError, match="NOCELL_ASAP7_75t_R"):
        kit.cell_ports("NOCELL_ASAP7_75t_R")


def test_cell_ports():
    assert kit.cell_ports("NAND2xp5_ASAP7_75t_R") == ["VSS", "VDD", "A", "B", "Y"]
    assert kit.cell_ports(DFF) == ["VSS", "VDD", "CLK", "D", "QN"]


@pytest.mark.parametrize("line, out", [
    ("M0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027",
     "NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2"),
    ("NM0 VSS g s VSS nmos_rvt L=2e-08 nfin=2", "NM0 VSS g s VSS nmos_rvt L=2e-08 nfin=2"),
    ("r1 16 15 1.92382 $w=1.3e-08 $l=8.3e-09 $layer=M1", "r1 16 15 1.92382"),
    ("cc_1 N_Y_11 N_A_9 0.00251825f $X=0.135 $Y=0.0795", "cc_1 N_Y_11 N_A_9 0.00251825f"),
])
def test_osdi_line(line, out):
    assert kit.osdi_line(line) == out
    assert kit.osdi_line(out) == out


def test_cell_netlist_from_path():
    path = Path(__file__).parent / "cases" / "netlists" / "drain_on_vss.sp"
    text = kit.cell_netlist("INV_DVSS", path)
    assert text.startswith("* Test netlist the project wrote for nudge-lib")
    sub = kit.parse_netlist(text).subckts
    assert list(sub) == ["PART_INV_DVSS%Y", "INV_DVSS"]
    assert sub["INV_DVSS"].lines[0] == "NM0 VSS A N_M0_s VSS nmos_rvt L=2e-08 nfin=3"
    assert "(bsimcmg.osdi)" in text and "drain_on_vss.sp" in text
