"""Reproducible runs: how many CPUs this process may use, subprocesses with a hang guard,
and fresh run folders.

- `usable_cpus()` sizes every worker pool: the CPUs in this process's affinity mask (what
  `nproc` counts), not `os.cpu_count()` (the machine's), so a run pinned to 2 CPUs starts
  2 workers, not 8.
- `run_guarded(cmd, tool=..., guard_s=...)` is `subprocess.run` whose timeout is only a
  guard against a hung tool: on expiry the tool is killed and `ToolHung` is raised, naming
  the tool and the guard. A timeout never becomes a result.
- `fresh_dir(path)` empties a run folder before a run, so nothing of an earlier run is read.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path


def usable_cpus() -> int:
    """The number of CPUs this process may run on (its affinity, as `nproc` counts)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:          # no affinity call on this platform
        return os.cpu_count() or 1


def pool_size(jobs: int | None = None, share: int = 1) -> int:
    """Workers for a pool: the usable CPUs divided by the CPUs each worker occupies
    (`share`), at most `jobs` when given, at least 1."""
    if share < 1:
        raise ValueError(f"share={share} must be at least 1")
    n = max(1, usable_cpus() // share)
    return max(1, min(n, jobs)) if jobs is not None else n


class ToolHung(RuntimeError):
    """A subprocess did not finish within its hang guard (it was killed)."""

    def __init__(self, tool: str, guard_s: float, cmd):
        self.tool, self.guard_s = tool, guard_s
        shown = " ".join(str(c) for c in cmd) if isinstance(cmd, (list, tuple)) else str(cmd)
        super().__init__(f"{tool} hung: no exit within its {guard_s:g} s hang guard, killed "
                         f"({shown[:300]})")


def run_guarded(cmd, *, tool: str, guard_s: float, error: type[Exception] | None = None,
                **kwargs) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, **kwargs) with `guard_s` seconds as a hang guard: a tool still
    running then is killed and ToolHung raised (or `error` with ToolHung's message, for a
    module whose callers catch its own error class). Choose the guard far above the tool's
    normal time: it catches a hang, it never limits a computation."""
    if "timeout" in kwargs:
        raise TypeError("run_guarded takes guard_s, not timeout")
    try:
        return subprocess.run(cmd, timeout=guard_s, **kwargs)
    except subprocess.TimeoutExpired as exc:
        hung = ToolHung(tool, guard_s, cmd)
        if error is None:
            raise hung from exc
        raise error(str(hung)) from hung


def fresh_dir(path: Path | str) -> Path:
    """`path` as an empty folder (everything in it removed first)."""
    path = Path(path)
    if path.is_symlink() or path.is_file():
        raise ValueError(f"run folder {path} is a file or a link, not a folder")
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


# A make above us (`make test -j`) hands its flags, level and jobserver down through the
# environment; a make we start (ORFS, a test's `make -n`) must start as from a shell.
PARENT_MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "MAKE_TERMOUT", "MAKE_TERMERR")


def without_parent_make(env: dict | None = None) -> dict:
    """`env` (default os.environ) without the variables a parent make exports."""
    return {k: v for k, v in (os.environ if env is None else env).items() if k not in PARENT_MAKE_VARIABLES}
