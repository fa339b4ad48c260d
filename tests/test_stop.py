"""Progress lines, and a build stopped by Ctrl-C and started again (architecture section 12)."""
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

from nudge_lib.spice import run

ROOT = Path(__file__).resolve().parents[1]
CELL = "INVx1_ASAP7_75t_R"


def rc_job(k: int) -> run.Job:
    deck = (f"* rc {k}\nV1 a 0 PULSE(0 1 0 1p 1p 50p 100p)\nR1 a b {1 + k}k\nC1 b 0 1f\n"
            ".tran 1p 200p\n.meas tran vmax MAX v(b)\n.end\n")
    return run.Job(f"rc {k}", deck, {}, ["vmax"])


def test_a_progress_line_comes_within_the_first_ten_runs_of_a_group(tmp_path, capsys):
    runner = run.Runner(tmp_path / "build", workers=2)
    runner.run([rc_job(k) for k in range(12)], progress="rc group")
    lines = capsys.readouterr().out.splitlines()
    assert re.match(r"rc group: 10/12 runs done, 0 from the store; \d+ s elapsed, about \d+ s left", lines[0])
    assert lines[-1].startswith("rc group: 12/12 runs done, 0 from the store")
    runner.run([rc_job(k) for k in range(12)], progress="rc group")
    assert capsys.readouterr().out.startswith("rc group: 12/12 runs done, 12 from the store")


def keys(path: Path) -> list[str]:
    return [ln.split()[0] for ln in path.read_text().splitlines()] if path.exists() else []


def nudge_char(build: Path, log: Path) -> subprocess.Popen:
    # a session of its own, so the test can send Ctrl-C to the whole group as a terminal does
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), NUDGE_RUN_LOG=str(log))
    return subprocess.Popen([sys.executable, "-m", "nudge_lib.cli", "char", "--cell", CELL, "--corner", "tt",
                             "--build", str(build), "--jobs", "2"], cwd=ROOT, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True)


def test_a_build_stopped_by_ctrl_c_resumes_with_only_the_runs_it_lacks(tmp_path):
    build, first_log, second_log = tmp_path / "build", tmp_path / "first.txt", tmp_path / "second.txt"
    proc = nudge_char(build, first_log)
    for _ in range(600):
        if len(keys(first_log)) >= 14 or proc.poll() is not None:
            break
        time.sleep(0.2)
    os.killpg(proc.pid, signal.SIGINT)
    out, err = proc.communicate(timeout=120)
    assert proc.returncode == 130, err
    assert "Traceback" not in err and "KeyboardInterrupt" not in err
    assert re.search(r"stopped by SIGINT: \d+ results stored in .* by this run\); the same command resumes", err)
    # a line in the middle of a group comes from the line every ten finished runs
    assert any(int(m.group(1)) < int(m.group(2)) for m in re.finditer(r": (\d+)/(\d+) runs done", out)), out
    # nothing of the cell was written, and no ngspice of the first run is left
    assert not (build / "char" / "tt" / f"{CELL}.json").exists()
    assert not (build / "lib" / "fresh" / "tt" / f"{CELL}.lib").exists()
    assert not list((build / "runs").glob("*.tmp"))
    left = subprocess.run(["pgrep", "-f", f"ngspice -b deck.sp"], capture_output=True, text=True).stdout.split()
    assert all(not os.readlink(f"/proc/{pid}/cwd").startswith(str(build)) for pid in left
               if os.path.exists(f"/proc/{pid}/cwd"))
    stored = {p.stem for p in (build / "runs").glob("*.json")}
    started = keys(first_log)
    assert 0 < len(stored) < len(started)      # the killed runs left no record

    proc = nudge_char(build, second_log)
    out, err = proc.communicate(timeout=900)
    assert proc.returncode == 0, err
    again = keys(second_log)
    assert not set(again) & stored
    assert set(started) - stored <= set(again)
    assert len(again) == len({p.stem for p in (build / "runs").glob("*.json")}) - len(stored)
    assert (build / "lib" / "fresh" / "tt" / f"{CELL}.lib").exists()
