"""The tool runs (nudge_lib.tools) and the layers that use them."""
import ast
import subprocess
import sys
from pathlib import Path

import nudge_lib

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
