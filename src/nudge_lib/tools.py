"""Yosys, OpenSTA and OpenROAD runs. Each run gets an environment built here, not inherited, and a
bound on its wall time; a run past its bound is killed and is an error naming the tool and its log."""
from __future__ import annotations

import contextlib
import gzip
import os
import re
import shutil
import signal
import subprocess
import tempfile
from pathlib import Path
from typing import Iterator

from nudge_lib.spice.run import ToolError, require_tool

__all__ = ["ToolError", "ToolRunError", "SHORT_TMP", "abc_read_lib", "require", "run_tool", "sta",
           "tail", "tool_env", "yosys"]

SHORT_TMP = Path("/tmp")
ABC_PARSED = "Parsing finished successfully"
_ABC_FAILED = re.compile(r"Assertion|failed|Cannot open|error", re.IGNORECASE)


class ToolRunError(RuntimeError):
    """A run killed at its bound, or one whose output shows that it did not do its work."""


def require(*tools: str) -> None:
    """ToolError naming the first of the tools that is not on PATH."""
    for tool in tools:
        require_tool(tool)


def tail(text: str, n: int = 30) -> str:
    return "\n".join(text.strip().splitlines()[-n:])


def tool_env(tmpdir: Path | str = SHORT_TMP) -> dict[str, str]:
    """The whole environment of a run."""
    # Yosys 0.69 talks to one yosys-abc process through a pipe, and the exchange stalls for good
    # when TERM is unset or dumb and TMPDIR is long (55 characters here), so both are set.
    return {"PATH": os.environ.get("PATH", os.defpath),
            "HOME": os.environ.get("HOME") or str(tmpdir),
            "TERM": "xterm",
            "TMPDIR": str(tmpdir),
            "LC_ALL": "C"}


def run_tool(tool: str, argv: list[str], cwd: Path, env: dict[str, str], log: Path,
             timeout_s: float, output: Path | None = None) -> tuple[int, str]:
    """Exit code and stdout plus stderr of one run, written to `output` when given; a run that
    does not finish in timeout_s is killed and is a ToolRunError naming the tool and its log."""
    # own process group, so a time-out also kills yosys-abc, which holds the output pipes open
    with subprocess.Popen(argv, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True, errors="replace", start_new_session=True) as proc:
        try:
            out, err = proc.communicate(timeout=timeout_s)
            timed_out = False
        except subprocess.TimeoutExpired:
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            out, err = proc.communicate()
            timed_out = True
    text = out + err
    if output is not None:
        output.write_text(text)
    if timed_out:
        with open(log, "a") as f:
            f.write(f"\n{tool} killed after {timeout_s:g} s\n")
        raise ToolRunError(f"{tool} did not finish in {timeout_s:g} s and was killed (log {log})"
                           + (f":\n{tail(text)}" if text.strip() else ""))
    return proc.returncode, text


@contextlib.contextmanager
def _scratch(tool: str) -> Iterator[Path]:
    """A fresh short folder of one run's own under SHORT_TMP, removed after it."""
    try:
        folder = Path(tempfile.mkdtemp(prefix=f"nudge-{tool}-", dir=SHORT_TMP))
    except OSError as exc:
        raise ToolRunError(f"no temporary folder for {tool} under {SHORT_TMP}: {exc}") from None
    try:
        yield folder
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def yosys(script: Path, cwd: Path, log: Path, timeout_s: float) -> tuple[int, str]:
    """Yosys on a script, quiet, with its log at `log`."""
    exe = require_tool("yosys")
    # ABC's temporary folders and Yosys's merged-SCL cache (keyed by path, trusted when newer
    # than the files to the second) go to a fresh short folder of this run's own.
    with _scratch("yosys") as tmp:
        return run_tool("yosys", [exe, "-q", "-l", str(log), "-s", str(script)], cwd, tool_env(tmp),
                        log, timeout_s)


def sta(script: Path, cwd: Path, variables: dict[str, str], log: Path, timeout_s: float,
        splash: bool = True) -> tuple[int, str]:
    """OpenSTA on a Tcl script, with `variables` added to the environment; its output also goes
    to `log`."""
    exe = require_tool("sta")
    argv = [exe, "-no_init"] + ([] if splash else ["-no_splash"]) + ["-exit", str(script)]
    return run_tool("sta", argv, cwd, {**tool_env(), **variables}, log, timeout_s, output=log)


def abc_read_lib(path: Path, log: Path, timeout_s: float) -> str:
    """ABC's own Liberty reader (`yosys-abc -c "read_lib -w FILE"`, the reader behind Yosys's
    `abc -liberty`) on one file; its output, or a ToolRunError naming the file and the log.

    A pass is exit 0 with ABC's parse message and no line of an assertion, a failure or a file
    that does not open; ABC exits 0 on a file it cannot open or read. "Library with only N cell
    classes cannot be used" is no failure of the read."""
    exe = require_tool("yosys-abc")
    path = Path(path).resolve()
    if '"' in str(path):
        raise ToolRunError(f"a path with a double quote cannot go into an ABC command: {path}")
    with _scratch("abc") as tmp:
        plain = path
        if path.name.endswith(".gz"):
            # ABC reads no gzip
            plain = tmp / path.name.removesuffix(".gz")
            try:
                with gzip.open(path, "rb") as src, open(plain, "wb") as dst:
                    shutil.copyfileobj(src, dst)
            except (OSError, EOFError) as exc:
                raise ToolRunError(f"{path} does not gunzip for ABC: {exc}") from None
        code, out = run_tool("yosys-abc", [exe, "-c", f'read_lib -w "{plain}"'], tmp, tool_env(tmp),
                             log, timeout_s, output=log)
    # the file's own path is taken out first, so that a folder named like an error is not one
    bad = [line for line in out.replace(str(plain), "FILE").splitlines() if _ABC_FAILED.search(line)]
    if code != 0 or bad or ABC_PARSED not in out:
        why = (f"exit {code}" if code >= 0 else f"killed by signal {-code}") \
            + ("" if ABC_PARSED in out else f", no '{ABC_PARSED}'")
        raise ToolRunError(f"ABC cannot read {path} (yosys-abc read_lib: {why}; log {log})"
                           + (f":\n{tail(out)}" if out.strip() else ""))
    return out
