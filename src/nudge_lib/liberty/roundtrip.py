"""Round trip of kit Liberty files, with OpenSTA's second opinion (architecture section 4).

For one file: read it, write it into a work folder with the same compression (.lib.gz is
written as .lib.gz), read the written file back and compare() it with what was read; the
differences must be none. Then OpenSTA reads the original and the written file
(tcl/read_liberty.tcl): with the file names taken out, the two outputs must be the same
lines (the same Warning and Error messages, the same line numbers, the same cell count).
Last, OpenSTA's own writer (tcl/write_liberty.tcl, sta::write_liberty) writes each of the
two; the two texts must be equal byte for byte once any line that names the input file or
a date is taken out.

    python -m nudge_lib.liberty.roundtrip [--all] [FILES...] [--bench] [--report reports/roundtrip.md]

--all takes every .lib and .lib.gz under $FLOW_HOME/platforms/asap7/lib/NLDM. --bench times
our read and write of the AO_RVT_TT file beside OpenSTA's read_liberty of the same file in
the same run. The exit status is 1 when any file fails and 2 when the command cannot run
(no sta on PATH, FLOW_HOME not set, no file given). A missing tool or file, an unparsed
line, a crash or a time-out is a failure, never a pass.
"""
from __future__ import annotations

import argparse
import datetime
import gzip
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from nudge_lib.liberty.compare import compare
from nudge_lib.liberty.parse import read
from nudge_lib.liberty.write import atomic_file, write
from nudge_lib import tools

__all__ = ["Result", "roundtrip", "kit_files", "bench", "main"]

REPO = Path(__file__).resolve().parents[3]
READ_TCL = REPO / "tcl" / "read_liberty.tcl"
WRITE_TCL = REPO / "tcl" / "write_liberty.tcl"
NLDM = "platforms/asap7/lib/NLDM"
BENCH_FILE = "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz"
STA_TIMEOUT_S = 900
STA_LOGS = Path(tempfile.gettempdir()) / "nudge-sta"
MAKE_COMMAND = "python -m nudge_lib.liberty.roundtrip --all --bench --report reports/roundtrip.md"
_BUNDLE_ERROR = "bundled ports not supported"
_DATE_LINE = re.compile(r"^\s*date\s*:", re.IGNORECASE)
_STA_TIMES = re.compile(r"^write_liberty: read_liberty_us (\d+) write_liberty_us (\d+)$", re.MULTILINE)


@dataclass
class StaRun:
    """One sta run: exit code (None: did not finish), output lines with the file names taken
    out, wall seconds of the process, and why it could not run, if it could not."""
    exit: int | None
    lines: list[str]
    seconds: float
    error: str = ""

    @property
    def messages(self) -> list[str]:
        return [ln for ln in self.lines if "Warning" in ln or "Error" in ln]

    @property
    def ok(self) -> bool:
        return self.exit == 0 and not self.error


@dataclass
class Result:
    """The round trip of one file. bytes_read counts Liberty text (after gunzip); seconds holds
    parse, write, read_back, compare and sta (all OpenSTA runs); sta_kit and sta_written are
    the Warning and Error lines OpenSTA printed on the kit file and on the written file, with
    the file name in place of its path (tcl/read_liberty.tcl); sta_kit_write those of
    tcl/write_liberty.tcl on the kit file."""
    file: str
    bytes_read: int = 0
    bytes_on_disk: int = 0
    seconds: dict[str, float] = field(default_factory=dict)
    compare_lines: list[str] = field(default_factory=list)
    sta_kit: list[str] = field(default_factory=list)
    sta_written: list[str] = field(default_factory=list)
    sta_kit_write: list[str] = field(default_factory=list)
    write_liberty_equal: bool = False
    passed: bool = False
    reason: str = ""
    failed: list[str] = field(default_factory=list)
    written: str = ""

    @property
    def name(self) -> str:
        return os.path.basename(self.file)


def _is_gzip(path: Path) -> bool:
    with open(path, "rb") as f:
        return f.read(2) == b"\x1f\x8b"


def _text_bytes(path: Path) -> int:
    """Bytes of Liberty text in the file: its size, or its size after gunzip."""
    if not _is_gzip(path):
        return path.stat().st_size
    n = 0
    with gzip.open(path, "rb") as f:
        while chunk := f.read(1 << 22):
            n += len(chunk)
    return n


def _sta(script: Path, env: dict[str, str], names: dict[str, str]) -> StaRun:
    """Run sta on a script; in its output each key of names (a path given to sta) is replaced
    by its value (the file name). The output also goes to a log in STA_LOGS, kept and named
    where the run fails or times out."""
    try:
        tools.require("sta")
    except tools.ToolError:
        return StaRun(None, [], 0.0, "OpenSTA 'sta' is not on PATH")
    STA_LOGS.mkdir(parents=True, exist_ok=True)
    fd, log = tempfile.mkstemp(prefix=f"{script.stem}-", suffix=".log", dir=STA_LOGS)
    os.close(fd)
    t0 = time.perf_counter()
    try:
        code, out = tools.sta(script, STA_LOGS, env, Path(log), STA_TIMEOUT_S, splash=False)
    except tools.ToolRunError as e:
        return StaRun(None, [], time.perf_counter() - t0, str(e).splitlines()[0])
    seconds = time.perf_counter() - t0
    if code == 0:
        os.unlink(log)
    for path in sorted(names, key=len, reverse=True):
        out = out.replace(path, names[path])
    error = "" if code == 0 else f"sta {script.name} exit {code} (log {log})"
    return StaRun(code, out.splitlines(), seconds, error)


def sta_read(path: Path, name: str) -> StaRun:
    """OpenSTA reads path (tcl/read_liberty.tcl); its path shows as name in the lines."""
    return _sta(READ_TCL, {"LIBERTY_FILE": str(path)}, {str(path): name})


def sta_write(path: Path, out: Path, name: str) -> StaRun:
    """OpenSTA reads path and writes it to out with sta::write_liberty (tcl/write_liberty.tcl)."""
    return _sta(WRITE_TCL, {"LIBERTY_FILE": str(path), "LIBERTY_OUT": str(out)},
                {str(path): name, str(out): "OUT"})


def _kept_lines(text: str, names: list[str]) -> list[str]:
    """The lines of an sta::write_liberty text, less any that names the input file or a date."""
    return [ln for ln in text.splitlines(keepends=True)
            if not _DATE_LINE.match(ln) and not any(n in ln for n in names)]


def _first_text_difference(a: list[str], b: list[str]) -> str:
    for i, (x, y) in enumerate(zip(a, b)):
        if x != y:
            return f"kept line {i + 1}: {x.rstrip()!r} != {y.rstrip()!r}"
    return f"{len(a)} kept lines against {len(b)}"


def roundtrip(path, workdir, after_write: Callable[[Path], None] | None = None) -> Result:
    """Round trip of one Liberty file; the written file and OpenSTA's outputs go to workdir.

    after_write, if given, is called with the written file before it is read back (the tests
    change a value there to show that the check fails). Nothing raises for a bad input: the
    Result fails and its reason names the file and the step."""
    path = Path(path)
    workdir = Path(workdir)
    name = path.name
    res = Result(str(path))
    reasons: list[str] = []

    def fail(check: str, why: str) -> None:
        if check not in res.failed:
            res.failed.append(check)
        reasons.append(why)

    def done() -> Result:
        res.passed = not reasons
        res.reason = "; ".join(reasons)
        return res

    try:
        res.bytes_on_disk = path.stat().st_size
        t0 = time.perf_counter()
        lib = read(path)
        res.seconds["parse"] = time.perf_counter() - t0
        res.bytes_read = _text_bytes(path)
    except Exception as exc:  # a read error or a crash: the check failed
        fail("read", f"read: {type(exc).__name__}: {exc}")
        return done()

    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / name
    try:
        t0 = time.perf_counter()
        write(lib, out)
        res.seconds["write"] = time.perf_counter() - t0
        res.written = str(out)
        if after_write is not None:
            after_write(out)
        if _is_gzip(out) != _is_gzip(path):
            fail("write", f"write: {name} is {'gzip' if _is_gzip(path) else 'plain text'} "
                           f"but the written file is {'gzip' if _is_gzip(out) else 'plain text'}")
        t0 = time.perf_counter()
        back = read(out)
        res.seconds["read_back"] = time.perf_counter() - t0
        t0 = time.perf_counter()
        res.compare_lines = compare(lib, back)
        res.seconds["compare"] = time.perf_counter() - t0
        del lib, back
    except Exception as exc:
        fail("write, read back", f"write, read back or compare: {type(exc).__name__}: {exc}")
        return done()
    if res.compare_lines:
        more = f" (and {len(res.compare_lines) - 1} more)" if len(res.compare_lines) > 1 else ""
        fail("compare", f"compare: {res.compare_lines[0]}{more}")

    kit_read, written_read = sta_read(path, name), sta_read(out, name)
    res.sta_kit, res.sta_written = kit_read.messages, written_read.messages
    for what, run in (("kit file", kit_read), ("written file", written_read)):
        if not run.ok:
            tail = " / ".join(run.lines[-3:])
            fail("OpenSTA read", f"OpenSTA read_liberty of the {what}: {run.error}: {tail}")
    if kit_read.ok and written_read.ok and kit_read.lines != written_read.lines:
        only_kit = [ln for ln in kit_read.lines if ln not in written_read.lines]
        only_written = [ln for ln in written_read.lines if ln not in kit_read.lines]
        fail("OpenSTA read", f"OpenSTA read_liberty output differs: kit only {only_kit[:3]}, "
                       f"written only {only_written[:3]} ({len(kit_read.messages)} against "
                       f"{len(written_read.messages)} Warning/Error lines)")

    sta_kit_out = workdir / (name.split(".lib")[0] + ".sta-kit.lib")
    sta_written_out = workdir / (name.split(".lib")[0] + ".sta-written.lib")
    kit_write = sta_write(path, sta_kit_out, name)
    written_write = sta_write(out, sta_written_out, name)
    res.sta_kit_write = kit_write.messages
    res.seconds["sta"] = sum(r.seconds for r in (kit_read, written_read, kit_write, written_write))
    bundles = [run for run in (kit_write, written_write)
               if not run.ok and any(_BUNDLE_ERROR in ln for ln in run.lines)]
    if len(bundles) == 2:
        fail("write_liberty", "OpenSTA sta::write_liberty cannot write this library, kit file and "
             "written file alike (" + next(ln for ln in kit_write.lines if _BUNDLE_ERROR in ln)
             .split("Error: ")[-1] + "): no second opinion from OpenSTA's writer")
    runs_ok = not bundles
    for what, run, file in (("kit file", kit_write, sta_kit_out),
                            ("written file", written_write, sta_written_out)):
        if len(bundles) != 2 and (not run.ok or not file.is_file()):
            runs_ok = False
            fail("write_liberty", f"OpenSTA sta::write_liberty of the {what}: "
                 f"{run.error or 'wrote no file'}: {' / '.join(run.lines[-3:])}")
    if runs_ok:
        names = [str(path), str(out), name]
        a = _kept_lines(sta_kit_out.read_text(errors="surrogateescape"), names)
        b = _kept_lines(sta_written_out.read_text(errors="surrogateescape"), names)
        res.write_liberty_equal = a == b and len(a) > 0
        if not res.write_liberty_equal:
            fail("write_liberty", "OpenSTA sta::write_liberty texts differ: "
                 + _first_text_difference(a, b))
    return done()


def kit_files(flow_home: str | None = None) -> list[Path]:
    """Every .lib and .lib.gz under $FLOW_HOME/platforms/asap7/lib/NLDM, sorted by name.
    A missing FLOW_HOME or folder is a FileNotFoundError naming it."""
    home = flow_home if flow_home is not None else os.environ.get("FLOW_HOME")
    if not home:
        raise FileNotFoundError("FLOW_HOME is not set: it names the OpenROAD flow folder "
                                "that holds platforms/asap7")
    folder = Path(home) / NLDM
    if not folder.is_dir():
        raise FileNotFoundError(f"no kit Liberty folder {folder}")
    return sorted(p for p in folder.iterdir()
                  if p.is_file() and (p.name.endswith(".lib") or p.name.endswith(".lib.gz")))


# benchmark

@dataclass
class Bench:
    file: str
    bytes_read: int
    ours_parse: list[float]
    ours_write: list[float]
    sta_read: list[float]
    sta_write: list[float]
    sta_process: list[float]
    load: tuple[float, float, float]

    @staticmethod
    def med(xs: list[float]) -> float:
        return statistics.median(xs)

    @property
    def ours(self) -> list[float]:
        return [p + w for p, w in zip(self.ours_parse, self.ours_write)]

    @property
    def ratio(self) -> float:
        return self.med(self.ours) / self.med(self.sta_read)


def bench(path, workdir, repeat: int = 3) -> Bench:
    """Our read plus write of path (write() to a file of the same compression) against
    OpenSTA's read_liberty of the same file, repeat times each, one after the other in turn.
    Ours is timed with time.perf_counter around read() and around write() in this process;
    OpenSTA's read_liberty and sta::write_liberty with Tcl's clock microseconds around each
    command in tcl/write_liberty.tcl (sta start-up excluded), and the whole sta process with
    time.perf_counter. Raises RuntimeError when an sta run fails."""
    path, workdir = Path(path), Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    b = Bench(str(path), _text_bytes(path), [], [], [], [], [], os.getloadavg())
    out = workdir / path.name
    for _ in range(repeat):
        t0 = time.perf_counter()
        lib = read(path)
        t1 = time.perf_counter()
        write(lib, out)
        t2 = time.perf_counter()
        del lib
        b.ours_parse.append(t1 - t0)
        b.ours_write.append(t2 - t1)
        run = sta_write(path, workdir / "bench.sta.lib", path.name)
        m = _STA_TIMES.search("\n".join(run.lines))
        if not run.ok or m is None:
            raise RuntimeError(f"benchmark: OpenSTA on {path.name}: {run.error or 'no times printed'}: "
                               f"{' / '.join(run.lines[-3:])}")
        b.sta_read.append(int(m.group(1)) / 1e6)
        b.sta_write.append(int(m.group(2)) / 1e6)
        b.sta_process.append(run.seconds)
    return b


# report

def _commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                              text=True, timeout=60).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=REPO, capture_output=True,
                               text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        return "unknown (git did not run)"
    if not head:
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes in the working tree" if dirty else "")


def _mb(n: int) -> str:
    return f"{n / 1e6:.1f} MB"


def _secs(r: Result) -> str:
    s = r.seconds
    parts = [f"{s[k]:.2f}" if k in s else "-" for k in ("parse", "write", "read_back", "compare")]
    return " / ".join(parts) + (f"; {s['sta']:.1f}" if "sta" in s else "")


def _public(text: str) -> str:
    """Text with $FLOW_HOME in place of its value (no path of this machine in a report)."""
    home = os.environ.get("FLOW_HOME")
    return text.replace(home, "$FLOW_HOME") if home else text


def report(results: list[Result], b: Bench | None, command: str, wall: float) -> str:
    when = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    lines = [
        "# Round trip of the kit Liberty files",
        "",
        f"Generated by `{command}` at commit {_commit()}, {when}; "
        f"`make roundtrip-all` runs `{MAKE_COMMAND}`. Do not edit by hand.",
        "",
    ]
    if results:
        links = [r for r in results if os.path.islink(r.file)]
        passed = [r for r in results if r.passed]
        text_bytes = sum(r.bytes_read for r in results)
        disk = sum(r.bytes_on_disk for r in results)
        ours = sum(sum(v for k, v in r.seconds.items() if k != "sta") for r in results)
        sta = sum(r.seconds.get("sta", 0.0) for r in results)
        lines += [
            "Each file is read, written into a work folder with the same compression, read back and "
            "compared (compare() must return no difference). OpenSTA (tcl/read_liberty.tcl) reads "
            "the kit file and the written file: with the file name in place of the path, the two "
            "outputs must be the same lines (the same Warning and Error messages at the same line "
            "numbers). OpenSTA's sta::write_liberty (tcl/write_liberty.tcl) writes each; the two "
            "texts must be equal byte for byte once lines naming the input file or a date are "
            "taken out.",
            "",
            "bytes: Liberty text read (after gunzip). seconds: parse / write / read back / compare "
            "in this process (time.perf_counter); after the semicolon the wall time of the four "
            "sta processes. OpenSTA warnings: Warning and Error lines on the kit file / on the "
            "written file.",
            "",
            "| file | bytes | seconds | result | OpenSTA warnings (kit/written) |",
            "|---|---:|---|---|---:|",
        ]
        for r in results:
            state = "pass" if r.passed else f"FAIL: {', '.join(r.failed)}"
            lines.append(f"| {r.name} | {r.bytes_read:,} | {_secs(r)} | {state} | "
                         f"{len(r.sta_kit)}/{len(r.sta_written)} |")
        lines += [
            "",
            "## Totals",
            "",
            f"- Files: {len(results)} ({len(passed)} pass, {len(results) - len(passed)} fail)"
            + (f"; {len(links)} of them a link to another file in the folder "
               f"({', '.join(f'{r.name} -> {os.readlink(r.file)}' for r in links)}), read as a file "
               f"of its own" if links else "") + ".",
            f"- Liberty text read: {text_bytes:,} bytes ({_mb(text_bytes)}); on disk {disk:,} bytes "
            f"({_mb(disk)}).",
            f"- Time: {ours:.0f} s parse, write, read back and compare; {sta:.0f} s in sta; "
            f"{wall:.0f} s wall for the whole command.",
            f"- OpenSTA Warning/Error lines on kit files: "
            f"{sum(len(r.sta_kit) for r in results)}, in "
            f"{sum(1 for r in results if r.sta_kit)} files; on written files: "
            f"{sum(len(r.sta_written) for r in results)}.",
            "",
        ]
        failed = [r for r in results if not r.passed]
        if failed:
            lines += ["## Failures", ""]
            lines += [f"- {r.name}: {_public(r.reason)}" for r in failed]
            lines.append("")
    if b is not None:
        n = len(b.ours)
        lines += [
            "## Benchmark",
            "",
            f"{os.path.basename(b.file)} ({b.bytes_read:,} bytes of Liberty text, {_mb(b.bytes_read)}), "
            f"{n} runs of each, taken in turn in the same run of the command; load average at the "
            f"start {b.load[0]:.2f} / {b.load[1]:.2f} / {b.load[2]:.2f} (1/5/15 min).",
            "",
            "- Ours: read() (gunzip and parse) and write() (to a .lib.gz, gzip included), each timed "
            "with time.perf_counter in this Python process.",
            "- OpenSTA: read_liberty and sta::write_liberty (to plain text), each timed with Tcl's "
            "clock microseconds inside tcl/write_liberty.tcl; the sta process, start-up included, "
            "timed with time.perf_counter.",
            "",
            "| step | median s | runs, s |",
            "|---|---:|---|",
        ]
        for label, xs in (("ours: parse", b.ours_parse), ("ours: write", b.ours_write),
                          ("ours: parse + write", b.ours),
                          ("OpenSTA: read_liberty", b.sta_read),
                          ("OpenSTA: sta::write_liberty", b.sta_write),
                          ("OpenSTA: sta process", b.sta_process)):
            lines.append(f"| {label} | {b.med(xs):.2f} | {', '.join(f'{x:.2f}' for x in xs)} |")
        sta_both = b.med([r + w for r, w in zip(b.sta_read, b.sta_write)])
        lines += [
            "",
            f"Ratio ours (parse + write) / OpenSTA read_liberty: {b.ratio:.2f} (medians; the goal "
            f"is at most 1.0). Ours parse alone / OpenSTA read_liberty: "
            f"{b.med(b.ours_parse) / b.med(b.sta_read):.2f}. Ours (parse + write) / OpenSTA "
            f"(read_liberty + sta::write_liberty): {b.med(b.ours) / sta_both:.2f}.",
            "",
        ]
    if results:
        lines += ["## OpenSTA warnings on kit files", "",
                  "Every Warning and Error line OpenSTA printed on a kit file, as printed (the file "
                  "name in place of its path): first those of read_liberty (tcl/read_liberty.tcl), "
                  "then any more from tcl/write_liberty.tcl (read_liberty and sta::write_liberty).",
                  ""]
        noisy = [r for r in results if r.sta_kit or r.sta_kit_write]
        if not noisy:
            lines += ["None.", ""]
        for r in noisy:
            more = [ln for ln in r.sta_kit_write if ln not in r.sta_kit]
            lines += [f"### {r.name} ({len(r.sta_kit)} from read_liberty"
                      + (f", {len(more)} more from sta::write_liberty" if more else "") + ")",
                      "", "```"]
            lines += [_public(ln) for ln in r.sta_kit + more]
            lines += ["```", ""]
    return "\n".join(lines)


def _write_text(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with atomic_file(path) as f:
        f.write(text.encode("utf-8"))


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m nudge_lib.liberty.roundtrip",
                                description="Round trip of Liberty files with OpenSTA's second opinion.")
    p.add_argument("files", nargs="*", type=Path, help="Liberty files (.lib or .lib.gz)")
    p.add_argument("--all", action="store_true",
                   help=f"every .lib and .lib.gz under $FLOW_HOME/{NLDM}")
    p.add_argument("--bench", action="store_true",
                   help=f"time our read and write of {BENCH_FILE} beside OpenSTA's read_liberty")
    p.add_argument("--repeat", type=int, default=3, help="benchmark runs of each (default 3)")
    p.add_argument("--report", type=Path, help="write a Markdown report here")
    p.add_argument("--workdir", type=Path,
                   help="folder for the written files (default: a temporary folder, removed at the end)")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = p.parse_args(argv)
    command = _public("python -m nudge_lib.liberty.roundtrip " + " ".join(argv)).strip()

    try:
        tools.require("sta")
    except tools.ToolError:
        print("roundtrip: error: OpenSTA 'sta' is not on PATH", file=sys.stderr)
        return 2
    try:
        files = list(args.files) + (kit_files() if args.all else [])
        bench_file = kit_files()[0].parent / BENCH_FILE if args.bench else None
    except FileNotFoundError as exc:
        print(f"roundtrip: error: {exc}", file=sys.stderr)
        return 2
    if not files and not args.bench:
        print("roundtrip: error: no file given (name files, or --all, or --bench)", file=sys.stderr)
        return 2

    t_start = time.perf_counter()
    keep = args.workdir is not None
    workdir = args.workdir if keep else Path(tempfile.mkdtemp(prefix="nudge-roundtrip-"))
    results: list[Result] = []
    b = None
    status = 0
    try:
        for k, f in enumerate(files, 1):
            sub = workdir / f"{k:03d}"
            r = roundtrip(f, sub)
            results.append(r)
            state = "pass" if r.passed else f"FAIL: {_public(r.reason)}"
            total = sum(v for key, v in r.seconds.items() if key != "sta")
            print(f"roundtrip {k}/{len(files)} {r.name}: {_mb(r.bytes_read)}, {total:.1f} s ours, "
                  f"{r.seconds.get('sta', 0.0):.1f} s sta, OpenSTA warnings "
                  f"{len(r.sta_kit)}/{len(r.sta_written)}: {state}", flush=True)
            if not keep:
                shutil.rmtree(sub, ignore_errors=True)
            status |= 0 if r.passed else 1
        if bench_file is not None:
            try:
                b = bench(bench_file, workdir / "bench", args.repeat)
                print(f"roundtrip bench {bench_file.name}: ours parse + write {b.med(b.ours):.2f} s, "
                      f"OpenSTA read_liberty {b.med(b.sta_read):.2f} s, ratio {b.ratio:.2f}", flush=True)
            except Exception as exc:
                print(f"roundtrip: benchmark failed: {_public(str(exc))}", file=sys.stderr)
                status |= 1
    finally:
        if not keep:
            shutil.rmtree(workdir, ignore_errors=True)
    wall = time.perf_counter() - t_start
    if results:
        failed = sum(1 for r in results if not r.passed)
        print(f"roundtrip: {len(results)} files, {_mb(sum(r.bytes_read for r in results))} read, "
              f"{len(results) - failed} pass, {failed} fail, {wall:.0f} s")
    if args.report is not None:
        _write_text(args.report, report(results, b, command, wall) + "\n")
        print(f"roundtrip: wrote {args.report}")
    return status


if __name__ == "__main__":
    sys.exit(main())
