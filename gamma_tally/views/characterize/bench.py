"""Benchmark (make bench-char): wall and CPU time of characterization.

1. one flip-flop at one corner: the kit's sg13g2_dfrbpq_1, extracted (until ours exist);
2. the whole library (every cell with a liberty section) at typ and slow.
Outputs go to build/bench/; nothing is compared. JOBS sets the worker count.
"""
from __future__ import annotations

import os
import sys
import time

from ...build import REPO
from ..extract import extract
from .__main__ import CELLS_DIR, cell_area, load_cells, write_libraries
from .anchor import CASES, kit_cells
from ...runs import usable_cpus
from .run import n_jobs

OUT = REPO / "build" / "bench"


def _cpu():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def timed(label, fn):
    w0, c0 = time.time(), _cpu()
    fn()
    w, c = time.time() - w0, _cpu() - c0
    print(f"{label}: wall {w:.1f} s, cpu {c:.1f} s", flush=True)
    return w, c


def main() -> int:
    print(f"JOBS={n_jobs()} on {usable_cpus()} usable CPUs ({os.cpu_count()} in the machine); "
          f"load average {os.getloadavg()[0]:.1f}", flush=True)
    n = "sg13g2_dfrbpq_1"
    gds = kit_cells([n], OUT / "gds")[n]
    net = extract(gds, n, OUT / "pex")
    cells = [(n, (CASES / f"{n}.json").read_text(), net, cell_area(gds, n))]
    timed("flip-flop sg13g2_dfrbpq_1, typ", lambda: write_libraries(cells, ["typ"], OUT / "ff", lib="bench"))
    lib = load_cells([], CELLS_DIR, REPO / "build" / "pex", REPO / "build" / "gds")
    timed(f"library ({len(lib)} cells), typ + slow", lambda: write_libraries(lib, ["typ", "slow"], OUT / "lib"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
