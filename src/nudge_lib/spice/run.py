"""ngspice runs: deck templates, a pool of workers, run folders and the result store.

Each worker owns one run folder (build/work/wN) and runs one ngspice process at a time with one
thread. A result is stored under the hash of everything the run reads: the deck, the text of every
file it includes, the .spiceinit, the OSDI binary and the ngspice version. A rerun of the same
deck reads the store and starts no ngspice. A failed run or a missing measure is a SpiceError that
carries the deck and the tail of the log; nothing gets a default.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import string
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

MEAS_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
# Step and count limits, never seconds: a deck that runs away hits ngspice's own step limit.
TAIL_LINES = 30


class SpiceError(RuntimeError):
    """A failed ngspice run or a missing measure; carries the deck and the log tail."""

    def __init__(self, message: str, deck: str = "", log_tail: str = ""):
        self.deck = deck
        self.log_tail = log_tail
        super().__init__(f"{message}\n--- deck ---\n{deck}\n--- log tail ---\n{log_tail}")


class ToolError(RuntimeError):
    """A tool the project needs is not on PATH."""


def usable_cores() -> int:
    """The cores this process may run on (its affinity, as taskset sets it), not the machine's."""
    return len(os.sched_getaffinity(0))


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolError(f"tool not found on PATH: {name}")
    return path


def template(name: str) -> string.Template:
    """A deck template from src/nudge_lib/spice/templates/."""
    text = resources.files("nudge_lib.spice").joinpath("templates", name).read_text()
    return string.Template(text)


def render(name: str, **values) -> str:
    return template(name).substitute(**values)


@dataclass
class Job:
    """One ngspice run: a deck, the files it includes by bare name, and the measures it must give."""

    name: str
    deck: str
    files: dict[str, str] = field(default_factory=dict)   # file name in the run folder -> text
    measures: list[str] = field(default_factory=list)
    data_file: str | None = None                          # a wrdata output to return as text
    optional: list[str] = field(default_factory=list)     # measures that may fail (a search's probes)


def _file_digest(path: str) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


_VERSION_CACHE: dict[str, str] = {}


def ngspice_version(ngspice: str) -> str:
    if ngspice not in _VERSION_CACHE:
        out = subprocess.run([ngspice, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        _VERSION_CACHE[ngspice] = (out.stdout + out.stderr).strip()
    return _VERSION_CACHE[ngspice]


INCLUDE_RE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)\"?", re.I | re.M)


_MEAS_FAIL_RE = re.compile(r"^\s*(?:Error: measure\s+(\S+)\s|\.meas\S*\s+\S+\s+(\S+)\s.*failed!)", re.I)


def _optional_failure(line: str, optional: set[str]) -> bool:
    """A failed-measure line of ngspice that names an optional measure."""
    m = _MEAS_FAIL_RE.match(line)
    return bool(m) and (m.group(1) or m.group(2) or "").lower() in optional


class Runner:
    """A pool of ngspice workers with a result store keyed by the hash of all that a run reads."""

    def __init__(self, build: Path | str = "build", workers: int | None = None, osdi: str | None = None):
        self.build = Path(build)
        self.store = self.build / "runs"
        self.workers = workers or usable_cores()
        self.ngspice = require_tool("ngspice")
        self.osdi = osdi
        self.count = 0          # ngspice processes started by this runner
        self.reused = 0         # results read from the store
        self._lock = threading.Lock()
        # several threads may call run() at once (the cells of a build side by side); the slots
        # bound the ngspice processes of them all to the pool size
        self._slots = threading.Semaphore(self.workers)
        self._free: list[int] = list(range(self.workers))
        self.store.mkdir(parents=True, exist_ok=True)
        self._spiceinit = ""
        if osdi:
            if not os.path.isfile(osdi):
                raise ToolError(f"OSDI model not found: {osdi}")
            self._spiceinit = f"osdi {osdi}\nset num_threads=1\n"
        self._env_digest = hashlib.sha256(
            (ngspice_version(self.ngspice) + self._spiceinit + (_file_digest(osdi) if osdi else "")).encode()
        ).hexdigest()

    def key(self, job: Job) -> str:
        h = hashlib.sha256()
        h.update(self._env_digest.encode())
        h.update(job.deck.encode())
        for name in sorted(job.files):
            h.update(name.encode() + b"\0" + job.files[name].encode())
        # Files included by absolute path (model cards) count by their contents.
        for inc in INCLUDE_RE.findall(job.deck):
            if os.path.isabs(inc):
                if not os.path.isfile(inc):
                    raise SpiceError(f"{job.name}: included file not found: {inc}", job.deck)
                h.update(_file_digest(inc).encode())
        h.update(" ".join(job.measures).encode())
        if job.optional:
            h.update(b"|optional " + " ".join(job.optional).encode())
        return h.hexdigest()

    def _count_file(self) -> Path:
        """One line a started ngspice process. NUDGE_RUN_LOG names another file (CI sets it, so the
        runs of builds in signoff's fault copies count too)."""
        return Path(os.environ.get("NUDGE_RUN_LOG") or self.build / "ngspice-runs.txt")

    def _run_one(self, job: Job) -> dict:
        key = self.key(job)
        stored = self.store / f"{key}.json"
        if stored.exists():
            with self._lock:
                self.reused += 1
            return json.loads(stored.read_text())
        self._slots.acquire()
        with self._lock:
            slot = self._free.pop()
        try:
            folder = self.build / "work" / f"w{slot}"
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            (folder / ".spiceinit").write_text(self._spiceinit)
            for name, text in job.files.items():
                (folder / name).write_text(text)
            (folder / "deck.sp").write_text(job.deck)
            env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder.resolve()))
            with self._lock:
                self.count += 1
                with open(self._count_file(), "a") as f:
                    f.write(f"{key} {job.name}\n")
            proc = subprocess.run([self.ngspice, "-b", "deck.sp"], cwd=folder, env=env,
                                  capture_output=True, text=True, stdin=subprocess.DEVNULL)
            log = proc.stdout + proc.stderr
            (folder / "ngspice.log").write_text(log)
            tail = "\n".join(log.splitlines()[-TAIL_LINES:])
            if proc.returncode != 0:
                raise SpiceError(f"{job.name}: ngspice exited {proc.returncode}", job.deck, tail)
            optional = {x.lower() for x in job.optional}
            bad = [ln for ln in log.splitlines()
                   if re.search(r"\b(error|failed|timestep too small|singular matrix)\b", ln, re.I)
                   and not _optional_failure(ln, optional)]
            values: dict[str, float] = {}
            wanted = {x.lower() for x in job.measures} | optional
            for ln in log.splitlines():
                m = MEAS_RE.match(ln)
                if m and m.group(1).lower() in wanted:
                    values[m.group(1).lower()] = float(m.group(2))
            missing = [m for m in job.measures if m.lower() not in values]
            if missing or bad:
                why = f"missing measures {missing}" if missing else f"ngspice said: {bad[0].strip()}"
                raise SpiceError(f"{job.name}: {why}", job.deck, tail)
            result = {"name": job.name, "measures": values}
            if job.data_file:
                path = folder / job.data_file
                if not path.exists():
                    raise SpiceError(f"{job.name}: no data file {job.data_file}", job.deck, tail)
                result["data"] = path.read_text()
            tmp = stored.with_suffix(".tmp")
            tmp.write_text(json.dumps(result))
            tmp.replace(stored)
            return result
        finally:
            with self._lock:
                self._free.append(slot)
            self._slots.release()

    def run(self, jobs: list[Job], progress: str | None = None) -> list[dict]:
        """Run all jobs in the pool; results in job order. The first failure is raised after all end."""
        if not jobs:
            return []
        results: list[dict | None] = [None] * len(jobs)
        errors: list[tuple[int, Exception]] = []
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {pool.submit(self._run_one, j): i for i, j in enumerate(jobs)}
            for fut, i in futures.items():
                try:
                    results[i] = fut.result()
                except Exception as e:  # collected, raised below with the first one
                    errors.append((i, e))
        if progress:
            print(f"{progress}: {len(jobs) - len(errors)}/{len(jobs)} runs done "
                  f"({self.count} ngspice started, {self.reused} from store)", flush=True)
        if errors:
            errors.sort(key=lambda t: t[0])
            raise errors[0][1]
        return results  # type: ignore[return-value]

    def try_run(self, jobs: list[Job], progress: str | None = None) -> list[dict | SpiceError]:
        """Like run, but each failed job gives its SpiceError in place of a result."""
        out: list[dict | SpiceError] = [None] * len(jobs)  # type: ignore[list-item]
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {pool.submit(self._run_one, j): i for i, j in enumerate(jobs)}
            for fut, i in futures.items():
                try:
                    out[i] = fut.result()
                except SpiceError as e:
                    out[i] = e
        if progress:
            failed = sum(isinstance(r, SpiceError) for r in out)
            print(f"{progress}: {len(jobs) - failed}/{len(jobs)} runs done "
                  f"({self.count} ngspice started, {self.reused} from store)", flush=True)
        return out
