"""Round trip of the ASAP7 SEQ RVT TT kit file: read, write, read back, compare,
and OpenSTA reads the written file with no warning or error."""

import os
from pathlib import Path

import pytest

from nudge_lib.liberty import roundtrip as rt
from nudge_lib.liberty.compare import compare
from nudge_lib.liberty.parse import read
from nudge_lib.liberty.table import Table
from nudge_lib.liberty.write import dumps, write

KIT = "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"


def kit_path() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set: it names the OpenROAD flow folder that holds platforms/asap7")
    return Path(home) / KIT


@pytest.fixture(scope="module")
def kit():
    return read(kit_path())


def sta_read(path: Path) -> str:
    """OpenSTA reads path (tcl/read_liberty.tcl); fail on a non-zero exit, a time-out or any
    Warning/Error line."""
    run = rt.sta_read(path, str(path))
    assert run.ok and not run.messages, f"{run.error}: {' / '.join(run.lines[-10:])}"
    return "\n".join(run.lines)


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


def test_sta_time_out_is_an_error_naming_its_log(tmp_path, monkeypatch):
    import re
    import time
    fake = tmp_path / "bin" / "sta"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho reading\nsleep 30\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setattr(rt, "STA_TIMEOUT_S", 1)
    t0 = time.monotonic()
    run = rt.sta_read(tmp_path / "x.lib", "x.lib")
    assert time.monotonic() - t0 < 20
    assert not run.ok and "did not finish in 1 s" in run.error
    log = re.search(r"\(log (\S+)\)", run.error).group(1)
    assert "reading" in Path(log).read_text()
