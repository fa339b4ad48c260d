"""The tool runs (nudge_lib.tools) and the layers that use them."""
import ast
import gzip
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

import nudge_lib
from nudge_lib import tools
from nudge_lib.liberty import ops
from nudge_lib.liberty.parse import read
from nudge_lib.liberty.write import write

PACKAGE = Path(nudge_lib.__file__).resolve().parent
LIBERTY = sorted((PACKAGE / "liberty").glob("*.py"))


def _imports(path: Path) -> set[str]:
    """The modules a file imports, relative imports resolved."""
    parts = ["nudge_lib"] + list(path.relative_to(PACKAGE).with_suffix("").parts)
    out = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = ".".join(parts[:-node.level] + ([base] if base else []))
            out.add(base)
            out |= {f"{base}.{a.name}" for a in node.names}
    return out


def test_liberty_modules_do_not_import_map():
    assert LIBERTY
    found = {p.name: sorted(m for m in _imports(p) if m == "nudge_lib.map" or m.startswith("nudge_lib.map."))
             for p in LIBERTY}
    assert not {name: mods for name, mods in found.items() if mods}


def test_importing_liberty_loads_no_map_module():
    # catches an import through another module too
    names = [f"nudge_lib.liberty.{p.stem}" for p in LIBERTY if p.stem != "__init__"]
    code = ("import importlib, sys\n"
            f"for name in {names!r}:\n"
            "    importlib.import_module(name)\n"
            "print('nudge_lib.map' in sys.modules)\n")
    run = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "False"


# ABC's Liberty reader

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "liberty"
LONGER = CASES / "index_longer_than_template.lib"      # one index one slew longer than its template
BOUND_S = 60


def _fitted(tmp_path) -> Path:
    # the folder's name holds "failed" and "error", which are no failure of ABC's
    path = tmp_path / "read_failed_error" / "fitted.lib"
    path.parent.mkdir(exist_ok=True)
    write(ops.fit_templates(read(LONGER)), path)
    return path


def _gzip(path: Path) -> Path:
    out = path.with_name(path.name + ".gz")
    out.write_bytes(gzip.compress(path.read_bytes()))
    return out


def _gzip_copy(path: Path, folder: Path) -> Path:
    copy = folder / path.name
    copy.write_bytes(path.read_bytes())
    return _gzip(copy)


def test_abc_reads_a_table_on_its_template_length(tmp_path):
    path = _fitted(tmp_path)
    log = tmp_path / "abc.log"
    out = tools.abc_read_lib(path, log, BOUND_S)
    assert tools.ABC_PARSED in out and log.read_text() == out
    assert tools.ABC_PARSED in tools.abc_read_lib(_gzip(path), tmp_path / "gz.log", BOUND_S)


@pytest.mark.parametrize("case, why", [
    (LONGER, "Assertion `!vIndex1 || Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)' failed"),
    (CASES / "unbalanced_brace.lib", "killed by signal 6"),
    (CASES / "missing_semicolon.lib", "exit 0, no 'Parsing finished successfully'"),
    (CASES / "empty.lib", "has failed"),
    (CASES / "no_such_file.lib", "Cannot open input file"),
])
def test_abc_read_fails_naming_the_file_and_log(tmp_path, case, why):
    log = tmp_path / "abc.log"
    with pytest.raises(tools.ToolRunError) as err:
        tools.abc_read_lib(case, log, BOUND_S)
    assert f"ABC cannot read {case} " in str(err.value) and f"log {log})" in str(err.value)
    assert why in str(err.value) and log.is_file()


def test_abc_read_of_gzip_files(tmp_path):
    with pytest.raises(tools.ToolRunError, match="killed by signal 6"):
        tools.abc_read_lib(_gzip_copy(LONGER, tmp_path), tmp_path / "abc.log", BOUND_S)
    cut = tmp_path / "cut.lib.gz"
    cut.write_bytes(gzip.compress(LONGER.read_bytes())[:200])
    with pytest.raises(tools.ToolRunError, match="does not gunzip"):
        tools.abc_read_lib(cut, tmp_path / "cut.log", BOUND_S)


def test_abc_read_time_out_and_missing_tool(monkeypatch, tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    seen = tmp_path / "env.txt"
    fake = bin_dir / "yosys-abc"
    fake.write_text(f"#!/bin/sh\nenv > '{seen}'\nsleep 60\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("TERM", raising=False)
    log = tmp_path / "abc.log"
    start = time.monotonic()
    with pytest.raises(tools.ToolRunError, match=rf"yosys-abc did not finish in 2 s and was killed \(log {log}\)"):
        tools.abc_read_lib(_fitted(tmp_path), log, 2)
    assert time.monotonic() - start < 30
    assert "killed after 2 s" in log.read_text()
    assert "TERM=xterm" in seen.read_text().splitlines()

    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(tools.ToolError, match="tool not found on PATH: yosys-abc"):
        tools.abc_read_lib(_fitted(tmp_path), log, BOUND_S)
