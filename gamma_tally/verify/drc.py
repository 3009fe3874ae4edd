"""Run the kit's KLayout DRC (extra rules on, density off) and count results per rule.

The kit runner exits 1 on violations and 0 when clean, so its exit code alone
cannot tell "clean" from "crashed before writing results": we require the
``*_full.lyrdb`` to exist and take the counts from it.

Threads: the kit's run_drc.py hands every deck `-rd threads=<--density_thr>`, whose default
is os.cpu_count() (all the machine's CPUs, whatever this process may use), and its decks
call `threads($threads)`. We always pass it: one thread by default (cells are checked many
at a time, one run per worker), more only where a caller runs one large layout.
"""

import argparse
import glob
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field

import klayout.rdb as rdb

from ..tech import KitError, kit_root
from . import context


@dataclass
class DrcResult:
    counts: dict = field(default_factory=dict)   # rule name -> item count (> 0 only)
    seconds: float = 0.0
    lyrdb: str = ""
    log: str = ""

    @property
    def total(self):
        return sum(self.counts.values())


class ToolError(RuntimeError):
    """The kit runner failed to produce a result."""


def kit_tool(*parts):
    return os.path.join(kit_root(), "libs.tech", "klayout", "tech", *parts)


def python_exe():
    # The kit runners need their own interpreter (docopt/klayout versions).
    return os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


def kit_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"     # PDK defaults to sky130A on these machines
    return env


def count_lyrdb(path):
    """Item count per category name of a KLayout report database."""
    db = rdb.ReportDatabase("")
    db.load(path)
    counts = {}
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        counts[name] = counts.get(name, 0) + 1
    return counts


def run_drc(gds, topcell, run_dir, threads: int = 1):
    """DRC `topcell` of `gds` into `run_dir` on `threads` KLayout threads; returns a
    DrcResult, raises ToolError."""
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"GDS not found: {gds}")
    if not (isinstance(threads, int) and threads >= 1):
        raise ValueError(f"DRC threads={threads!r} must be a whole number >= 1")
    os.makedirs(run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(run_dir, "*_full.lyrdb")):
        os.remove(old)                 # never read a stale report
    cmd = [python_exe(), kit_tool("drc", "run_drc.py"), f"--path={os.path.abspath(gds)}",
           f"--topcell={topcell}", "--no_density", f"--run_dir={os.path.abspath(run_dir)}",
           f"--density_thr={threads}"]     # run_drc.py's name for every deck's thread count
    log = os.path.join(run_dir, "drc.log")
    t0 = time.monotonic()
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=kit_env())
    seconds = time.monotonic() - t0
    found = glob.glob(os.path.join(run_dir, "*_full.lyrdb"))
    if proc.returncode not in (0, 1) or len(found) != 1:
        raise ToolError(f"run_drc.py exit {proc.returncode}, {len(found)} *_full.lyrdb in "
                        f"{run_dir}; see {log}")
    counts = count_lyrdb(found[0])
    if proc.returncode == 1 and not counts:
        raise ToolError(f"run_drc.py exit 1 but no results in {found[0]}; see {log}")
    return DrcResult(counts, seconds, found[0], log)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--context", choices=["alone", "between", "array", "all"],
                    default="alone")
    ap.add_argument("--run-dir", default=None, help="default build/drc/<cell>")
    a = ap.parse_args(argv)
    run_dir = a.run_dir or os.path.join("build", "drc", a.cell)
    names = list(context.CONTEXTS) if a.context == "all" else [a.context]
    dirty = False
    try:
        for name in names:
            d = os.path.join(run_dir, name)
            gds = os.path.join(d, f"{a.cell}_{name}.gds")
            top = context.CONTEXTS[name](a.gds, a.cell, gds)
            res = run_drc(gds, top, d)
            print(f"[{name}] {top}: {res.total} violation(s) in {res.seconds:.1f} s")
            for rule, n in sorted(res.counts.items()):
                print(f"    {rule:<24} {n}")
            dirty |= res.total > 0
    except (ToolError, FileNotFoundError, ValueError, KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 1 if dirty else 0


if __name__ == "__main__":
    sys.exit(main())
