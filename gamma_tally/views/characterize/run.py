"""Plan every simulation of a set of cells and corners, run them in parallel, gather.

JOBS (environment) sets the number of worker processes, default the CPUs this process may
use (its affinity, as `nproc` counts; gamma_tally.runs.usable_cpus); each
worker runs one single-threaded ngspice at a time. CHAR_CACHE=DIR keeps each job's result
keyed by its inputs (used by make anchor; never by make liberty or the tests).
"""
from __future__ import annotations

import os
import sys
import time
from dataclasses import dataclass, field
from multiprocessing import get_context

from ...runs import usable_cpus
from . import engine
from .engine import CellRef


@dataclass
class CellResult:
    ref: CellRef
    spec: object
    arcs: list
    checks: list
    tables: dict = field(default_factory=dict)     # arc key -> {(dir, si, li): (delay, tr, energy)}
    constraints: dict = field(default_factory=dict)  # check -> {(ci, ri): value} / {ci: value}
    caps: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)


def n_jobs() -> int:
    v = os.environ.get("JOBS", "").strip()
    if not v:
        return usable_cpus()
    try:
        n = int(v)
    except ValueError:
        raise ValueError(f"JOBS={v!r} is not a whole number") from None
    if n < 1:
        raise ValueError(f"JOBS={n} must be at least 1")
    return n


# Change whenever a measurement changes: cached results of older versions are then ignored.
CACHE_VERSION = "4"


def _key(job) -> str:
    """Cache key: the job, the cell's description and netlist, the characterizer's sources."""
    import hashlib
    from pathlib import Path
    kind, ref, args = job
    h = hashlib.sha256(repr((kind, ref.name, ref.corner, ref.definition, repr(args))).encode())
    # Magic writes the same netlist with its capacitors in varying order: hash the sorted lines
    h.update("\n".join(sorted(Path(ref.netlist).read_text().splitlines())).encode())
    h.update(CACHE_VERSION.encode())
    h.update(repr(sorted((k, v) for k, v in os.environ.items() if k in ("CHAR_TSTEP_PS", "CHAR_TMAX_PS", "CHAR_BISECT_TMAX_PS", "CHAR_WAVE"))).encode())
    return h.hexdigest()


def _do(job):
    """Run one job; with CHAR_CACHE=DIR, reuse a result computed from identical inputs
    (a failed or interrupted run keeps what was done)."""
    import pickle
    from pathlib import Path
    cache = os.environ.get("CHAR_CACHE")
    if cache:
        f = Path(cache) / f"{_key(job)}.pkl"
        if f.is_file():
            return job, pickle.loads(f.read_bytes()), 0.0
    out, dt = _compute(job)
    if cache:
        Path(cache).mkdir(parents=True, exist_ok=True)
        tmp = f.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_bytes(pickle.dumps(out))
        os.replace(tmp, f)
    return job, out, dt


def _compute(job):
    kind, ref, args = job
    t = time.perf_counter()
    if kind == "table":
        out = engine.table_job(ref, *args)
    elif kind == "cap":
        out = engine.cap_job(ref)
    elif kind == "leak":
        out = engine.leakage_job(ref)
    else:
        out = engine.bisect_job(ref, *args)
    return out, time.perf_counter() - t


def plan(refs: list[CellRef]):
    results, jobs = {}, []
    for ref in refs:
        spec, ports, c, g = engine.context(ref)
        if spec.filler:
            results[ref] = CellResult(ref, spec, [], [])
            continue
        arcs, checks = engine.arcs(spec), engine.checks(spec)
        results[ref] = CellResult(ref, spec, arcs, checks)
        for chk in checks:
            for ri in (range(len(g.constraint)) if chk.kind != "mpw" else [0]):
                jobs.append(("bisect", ref, (chk, ri)))
        for a in arcs:
            for si in reversed(range(len(g.slew))):
                jobs.append(("table", ref, (a.key, si)))
        jobs.append(("cap", ref, ()))
        jobs.append(("leak", ref, ()))
    return results, jobs


def characterize(refs: list[CellRef], jobs: int | None = None, log=sys.stderr) -> dict:
    """{CellRef: CellResult}. Jobs run longest-first (constraint bisections first)."""
    results, todo = plan(refs)
    n = jobs or n_jobs()
    t0 = time.perf_counter()
    done = 0
    if n == 1:
        it = map(_do, todo)
        pool = None
    else:
        pool = get_context("fork").Pool(n)
        it = pool.imap_unordered(_do, todo)
    try:
        for (kind, ref, args), out, dt in it:
            r = results[ref]
            if kind == "table":
                key, si = args
                for (d, li), v in out.items():
                    r.tables.setdefault(key, {})[(d, si, li)] = v
            elif kind == "cap":
                r.caps = out
            elif kind == "leak":
                r.leakage = out
            else:
                chk, ri = args
                for ci, v in enumerate(out):
                    r.constraints.setdefault(chk, {})[(ci, ri)] = v
            done += 1
            if log and os.environ.get("CHAR_VERBOSE"):
                print(f"  [{done}/{len(todo)}] {ref.name} {ref.corner} {kind} {dt:.1f}s", file=log)
    finally:
        if pool is not None:
            pool.close()
            pool.join()
    if log:
        print(f"characterized {len(refs)} cell-corner(s), {len(todo)} jobs, {n} workers, "
              f"{time.perf_counter() - t0:.1f} s", file=log)
    return results
