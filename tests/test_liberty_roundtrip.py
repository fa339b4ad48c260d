"""Round trip of the ASAP7 SEQ RVT TT kit file: read, write, read back, compare,
and OpenSTA reads the written file with no warning or error."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from nudge_lib.liberty.compare import compare
from nudge_lib.liberty.parse import read
from nudge_lib.liberty.table import Table
from nudge_lib.liberty.write import dumps, write

KIT = "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
READ_LIBERTY_TCL = Path(__file__).resolve().parent.parent / "tcl" / "read_liberty.tcl"


def kit_path() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set: it names the OpenROAD flow folder that holds platforms/asap7")
    return Path(home) / KIT


@pytest.fixture(scope="module")
def kit():
    return read(kit_path())


def sta_read(path: Path) -> str:
    """Run tcl/read_liberty.tcl on path; fail on a non-zero exit or any Warning/Error line."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA 'sta' is not on PATH: the round trip needs it to read the written file")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(READ_LIBERTY_TCL)],
                         env={**os.environ, "LIBERTY_FILE": str(path)},
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    bad = [line for line in log.splitlines() if "Warning" in line or "Error" in line]
    assert run.returncode == 0 and not bad, f"sta exit {run.returncode}:\n{log}"
    return log


def test_kit_round_trip(kit, tmp_path):
    out = tmp_path / "seq_rvt_tt.lib"
    write(kit, out)
    assert compare(kit, read(out)) == []
    assert out.read_text().startswith("/*\nBSD 3-Clause License\n")
    log = sta_read(out)
    assert f"read_liberty: asap7sc7p5t_SEQ_RVT_TT_nldm_220123, {len(kit.cells())} cells" in log


def test_missing_kit_file_names_the_path():
    missing = kit_path().with_name("asap7sc7p5t_SEQ_RVT_XX_nldm_000000.lib")
    with pytest.raises(FileNotFoundError, match=str(missing).replace(".", r"\.")):
        read(missing)


def test_write_back_one_value(kit, tmp_path):
    lib = kit.copy()
    qn = lib.cell("DFFHQNx1_ASAP7_75t_R").group("pin", "QN")
    [clk_q] = [t for t in qn.groups("timing") if t.attr("timing_type") == "rising_edge"]
    table = Table.of(clk_q.group("cell_fall"), lib)
    old = float(table.values[2, 3])
    table.values[2, 3] = 61.0
    table.write_back()
    out = tmp_path / "changed.lib"
    write(lib, out)
    assert compare(kit, read(out)) == [
        "cell(DFFHQNx1_ASAP7_75t_R)/pin(QN)/timing(CLK,rising_edge,non_unate,)/cell_fall: "
        f"values differ at [2,3]: {old!r} != 61.0"]
    changed = [(a, b) for a, b in zip(dumps(kit).splitlines(), out.read_text().splitlines()) if a != b]
    assert len(changed) == 1 and "61," in changed[0][1]
