"""Reproducible runs (gamma_tally.runs): worker pools follow the CPUs this process may use,
a hung tool is reported as hung, and no subprocess timeout elsewhere becomes a result."""
import ast
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from gamma_tally.runs import ToolHung, fresh_dir, pool_size, run_guarded, usable_cpus

REPO = Path(__file__).resolve().parents[2]

needs_affinity = pytest.mark.skipif(not hasattr(os, "sched_setaffinity"), reason="no CPU affinity here")

_PINNED = """
import os, sys
sys.path.insert(0, {repo!r})
os.sched_setaffinity(0, sorted(os.sched_getaffinity(0))[:2])
from gamma_tally.runs import usable_cpus, pool_size
from gamma_tally.views.characterize.run import n_jobs
print(usable_cpus(), pool_size(), pool_size(share=2), pool_size(jobs=1), n_jobs(), os.cpu_count())
"""


@needs_affinity
def test_usable_cpus_follow_the_affinity():
    """In a process pinned to 2 CPUs the helper says 2 (as nproc would), and so do the pools
    sized by it; os.cpu_count() there still gives the machine's count."""
    if len(os.sched_getaffinity(0)) < 2:
        pytest.skip("this process may use fewer than 2 CPUs")
    env = {k: v for k, v in os.environ.items() if k != "JOBS"}
    out = subprocess.run([sys.executable, "-c", _PINNED.format(repo=str(REPO))], capture_output=True,
                         text=True, env=env, check=True).stdout.split()
    usable, pool, halves, one, jobs, machine = map(int, out)
    assert (usable, pool, halves, one, jobs) == (2, 2, 1, 1, 2)
    if machine > 2:     # planted: the machine's count is not what the process may use
        assert machine != usable


def test_usable_cpus_equal_nproc():
    nproc = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout
    assert usable_cpus() == int(nproc)


def test_pool_size_bounds():
    assert pool_size(jobs=0) == 1
    assert pool_size(jobs=10**6) == usable_cpus()
    with pytest.raises(ValueError, match="share=0"):
        pool_size(share=0)


def test_a_hung_tool_is_reported_as_hung():
    """A tiny hang guard on `sleep`: the guard expires, the tool is killed at once and the
    error names the tool and the guard; nothing is returned."""
    t0 = time.monotonic()
    with pytest.raises(ToolHung, match=r"sleep \(test\) hung: no exit within its 0\.2 s hang guard"):
        run_guarded(["sleep", "30"], tool="sleep (test)", guard_s=0.2)
    assert time.monotonic() - t0 < 10


def test_a_hung_tool_raises_the_callers_error_class():
    class OwnError(RuntimeError):
        pass
    with pytest.raises(OwnError, match="sleep hung") as info:
        run_guarded(["sleep", "30"], tool="sleep", guard_s=0.2, error=OwnError)
    assert isinstance(info.value.__cause__, ToolHung)


def test_a_tool_that_finishes_is_returned():
    r = run_guarded(["sh", "-c", "echo ok"], tool="sh", guard_s=30, capture_output=True, text=True)
    assert (r.returncode, r.stdout) == (0, "ok\n")
    with pytest.raises(TypeError, match="guard_s, not timeout"):
        run_guarded(["true"], tool="true", guard_s=30, timeout=1)


def test_fresh_dir_empties_a_run_folder(tmp_path):
    run = tmp_path / "run"
    (run / "old").mkdir(parents=True)
    (run / "old" / "stale.txt").write_text("from an earlier run")
    assert fresh_dir(run) == run and list(run.iterdir()) == []
    (tmp_path / "file").write_text("")
    with pytest.raises(ValueError, match="is a file or a link"):
        fresh_dir(tmp_path / "file")


# ---- no subprocess timeout becomes a value -----------------------------------------------

# The ngspice starts another change rewrites (bench.run_deck, funcheck._run_ngspice,
# characterize/spice.py run, characterize/manifest.py): their guards are theirs.
# the one ngspice runner: its guard's TimeoutExpired becomes NgspiceHang, an error (tests/ngspice)
NGSPICE_STARTS = {"gamma_tally/ngspice.py"}
_SUBPROCESS_CALLS = {"run", "call", "check_call", "check_output", "communicate", "wait"}


def unguarded_timeouts(source: str) -> list[str]:
    """Lines of `source` where a subprocess timeout is set other than through
    run_guarded, or where TimeoutExpired is caught (a timeout that could become a value)."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Call):
            name = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            if name in _SUBPROCESS_CALLS and any(k.arg == "timeout" for k in node.keywords):
                found.append((node.lineno, f"{name}(..., timeout=...)"))
        if isinstance(node, ast.ExceptHandler) and node.type is not None:
            if "TimeoutExpired" in ast.unparse(node.type):
                found.append((node.lineno, f"except {ast.unparse(node.type)}"))
    return [f"line {n}: {what}" for n, what in sorted(found)]


def test_the_scan_finds_a_planted_timeout():
    planted = ("import subprocess\n"
               "def version():\n"
               "    try:\n"
               "        return subprocess.run(['tool', '-v'], timeout=5).stdout\n"
               "    except subprocess.TimeoutExpired:\n"
               "        return 'unknown'\n")
    assert unguarded_timeouts(planted) == ["line 4: run(..., timeout=...)",
                                           "line 5: except subprocess.TimeoutExpired"]
    assert unguarded_timeouts("run_guarded(['x'], tool='x', guard_s=5)\n") == []


def test_every_subprocess_timeout_is_a_hang_guard():
    """Outside gamma_tally/runs.py and the ngspice starts, no module or test sets a
    subprocess timeout or catches TimeoutExpired itself: run_guarded does both."""
    bad = {}
    for path in sorted([*REPO.glob("gamma_tally/**/*.py"), *REPO.glob("tests/**/*.py")]):
        rel = path.relative_to(REPO).as_posix()
        if rel in NGSPICE_STARTS | {"gamma_tally/runs.py", "tests/runs/test_runs.py"}:
            continue
        hits = unguarded_timeouts(path.read_text())
        if hits:
            bad[rel] = hits
    assert bad == {}
