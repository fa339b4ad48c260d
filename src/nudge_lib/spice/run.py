"""ngspice runs: deck templates, a pool of workers, run folders and the result store.

Each worker owns one run folder (build/work/wN) and runs one ngspice process at a time with one
thread. A result is stored under the hash of everything the run reads: the deck, the text of every
file it includes, the .spiceinit, the OSDI binary and the ngspice version. A rerun of the same
deck reads the store and starts no ngspice. A failed run or a missing measure is a SpiceError that
carries the deck and the tail of the log; nothing gets a default.

A build stops on SIGINT or SIGTERM (install_stop_handlers): the stop flag is set first, then every
running ngspice, each started in a session of its own so that a terminal's Ctrl-C never reaches it,
is killed by its process id. Queued runs are dropped, and a run that ends while the flag is set
raises Stopped and leaves no record, so the same command run again resumes from the store.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import signal
import string
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

MEAS_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
# Step and count limits, never seconds: a deck that runs away hits ngspice's own step limit.
TAIL_LINES = 30
PROGRESS_EVERY = 10     # finished runs between progress lines


class SpiceError(RuntimeError):
    """A failed ngspice run or a missing measure; carries the deck and the log tail."""

    def __init__(self, message: str, deck: str = "", log_tail: str = ""):
        self.deck = deck
        self.log_tail = log_tail
        super().__init__(f"{message}\n--- deck ---\n{deck}\n--- log tail ---\n{log_tail}")


class ToolError(RuntimeError):
    """A tool the project needs is not on PATH."""


class Stopped(RuntimeError):
    """The build was stopped by a signal; the run that raised it left no record."""

    def __init__(self, signum: int | None):
        self.signum = signum
        name = signal.Signals(signum).name if signum else "a stop request"
        super().__init__(f"stopped by {name}")


# one stop flag and one table of running ngspice processes for the whole command
_stop = threading.Event()
_stop_signal: list[int] = []
_running: dict[int, subprocess.Popen] = {}


def request_stop(signum: int | None = None, frame=None) -> None:
    """Set the stop flag, then kill every running ngspice by its id. Safe as a signal handler: it
    takes no lock, so it cannot wait on a worker that holds one."""
    if signum and not _stop_signal:
        _stop_signal.append(signum)
    _stop.set()
    for proc in list(_running.values()):
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass


def stop_requested() -> bool:
    return _stop.is_set()


def stopped() -> Stopped:
    """The Stopped error of the signal that set the flag."""
    return Stopped(_stop_signal[0] if _stop_signal else None)


def install_stop_handlers() -> dict:
    """request_stop on SIGINT and SIGTERM; returns the handlers it replaced."""
    return {sig: signal.signal(sig, request_stop) for sig in (signal.SIGINT, signal.SIGTERM)}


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


_STEPPING_START = re.compile(r"^Note: Starting (dynamic gmin|source) stepping", re.I)
_STEPPING_DONE = re.compile(r"^Note: (Dynamic gmin|Source) stepping completed", re.I)


def failed_lines(log: str, optional: set[str] = frozenset()) -> list[str]:
    """Lines of an ngspice log that make the run a failure. A singular matrix met by the first
    attempt at the operating point, right before gmin or source stepping starts, or inside that
    stepping, is no failure where the stepping completes: it is the retry that found the point
    (SDFHx1's capacitance deck at CLK with D=0, SE=1, SI=1 met one before, a counter's path deck
    one inside)."""
    lines = [ln.strip() for ln in log.splitlines()]
    filled = [n for n, ln in enumerate(lines) if ln]
    retried = set()
    for k, n in enumerate(filled):
        if not _STEPPING_START.match(lines[n]):
            continue
        done = next((m for m in filled[k + 1:] if _STEPPING_DONE.match(lines[m])
                     or re.search(r"stepping failed", lines[m], re.I)), None)
        if done is None or not _STEPPING_DONE.match(lines[done]):
            continue
        inside = [m for m in filled if n < m < done]
        before = [m for m in filled[:k][-1:] if re.search(r"\bsingular matrix\b", lines[m], re.I)]
        retried.update(m for m in inside + before if re.search(r"\bsingular matrix\b", lines[m], re.I))
    return [ln for n, ln in enumerate(log.splitlines())
            if n not in retried and re.search(r"\b(error|failed|timestep too small|singular matrix)\b", ln, re.I)
            and not _optional_failure(ln, optional)]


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
        self.finished = 0       # ngspice processes that ended with a result or an error
        self.seconds = 0.0      # their wall time, summed
        self.started = time.monotonic()
        self._since_line = 0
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

    def _run_one(self, job: Job) -> tuple[dict, bool]:
        """The result of one job and whether it came from the store."""
        if _stop.is_set():
            raise stopped()
        key = self.key(job)
        stored = self.store / f"{key}.json"
        if stored.exists():
            with self._lock:
                self.reused += 1
            return json.loads(stored.read_text()), True
        self._slots.acquire()
        with self._lock:
            slot = self._free.pop()
        try:
            if _stop.is_set():
                raise stopped()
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
            started = time.monotonic()
            # a session of its own: a terminal's Ctrl-C reaches the build, never ngspice directly
            proc = subprocess.Popen([self.ngspice, "-b", "deck.sp"], cwd=folder, env=env, text=True,
                                    stdout=subprocess.PIPE, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL,
                                    start_new_session=True)
            _running[proc.pid] = proc
            try:
                if _stop.is_set():
                    request_stop()
                stdout, stderr = proc.communicate()
            finally:
                _running.pop(proc.pid, None)
            if _stop.is_set():
                raise stopped()
            with self._lock:
                self.seconds += time.monotonic() - started
                self.finished += 1
            log = stdout + stderr
            (folder / "ngspice.log").write_text(log)
            tail = "\n".join(log.splitlines()[-TAIL_LINES:])
            if proc.returncode != 0:
                raise SpiceError(f"{job.name}: ngspice exited {proc.returncode}", job.deck, tail)
            optional = {x.lower() for x in job.optional}
            bad = failed_lines(log, optional)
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
            tmp = stored.with_suffix(f".{slot}.tmp")
            tmp.write_text(json.dumps(result))
            tmp.replace(stored)
            return result, False
        finally:
            with self._lock:
                self._free.append(slot)
            self._slots.release()

    def stored_results(self) -> int:
        return sum(1 for _ in self.store.glob("*.json"))

    def _tick(self) -> bool:
        """Count a finished ngspice run; true on every PROGRESS_EVERY-th of the whole command."""
        with self._lock:
            self._since_line += 1
            if self._since_line < PROGRESS_EVERY:
                return False
            self._since_line = 0
            return True

    def _progress_line(self, group: str, done: int, total: int, from_store: int) -> str:
        elapsed = time.monotonic() - self.started
        line = f"{group}: {done}/{total} runs done, {from_store} from the store; {elapsed:.0f} s elapsed"
        if done < total and self.finished:
            mean = self.seconds / self.finished
            line += f", about {mean * -(-(total - done) // self.workers):.0f} s left in this group"
        return line + f" ({self.count} ngspice started in all)"

    def _gather(self, jobs: list[Job], progress: str | None, keep: bool) -> list:
        """Run all jobs in the pool, results in job order. keep: a SpiceError takes its job's place;
        else the first error is raised once all have ended. Stopped is raised at once."""
        results: list = [None] * len(jobs)
        errors: list[tuple[int, Exception]] = []
        group = progress or jobs[0].name
        done = from_store = 0
        pool = ThreadPoolExecutor(max_workers=self.workers)
        try:
            futures = {pool.submit(self._run_one, j): i for i, j in enumerate(jobs)}
            for fut in as_completed(futures):
                i = futures[fut]
                done += 1
                try:
                    results[i], reused = fut.result()
                    from_store += reused
                    due = not reused and self._tick()
                except Stopped:
                    raise
                except SpiceError as e:
                    due = self._tick()
                    if keep:
                        results[i] = e
                    else:
                        errors.append((i, e))
                except Exception as e:  # collected, raised below with the first one
                    errors.append((i, e))
                    due = self._tick()
                if due or (done == len(jobs) and progress):
                    print(self._progress_line(group, done, len(jobs), from_store), flush=True)
        except Stopped:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
        pool.shutdown(wait=True)
        if _stop.is_set():
            raise stopped()
        if errors:
            errors.sort(key=lambda t: t[0])
            raise errors[0][1]
        return results

    def run(self, jobs: list[Job], progress: str | None = None) -> list[dict]:
        """Run all jobs in the pool; results in job order. The first failure is raised after all end."""
        return self._gather(jobs, progress, keep=False) if jobs else []

    def try_run(self, jobs: list[Job], progress: str | None = None) -> list[dict | SpiceError]:
        """Like run, but each failed job gives its SpiceError in place of a result."""
        return self._gather(jobs, progress, keep=True) if jobs else []
