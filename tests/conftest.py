"""Test-wide set-up: import the package from the checkout, register the markers, and start
long tool runs in the background when a test that waits for them was collected.

A test marked `background("job", ...)` waits (fixture `background`) for jobs that start
right after collection, each a process group with its own run folder and core share, and
is moved to the end of the session, so the jobs overlap every other test:

- `column_kit`, `column_mixed`: the pixel column through ORFS (`gamma_tally.orfs.start`,
  build/flow/pixel_column/ci_kit, ci_mixed), GT_COLUMN_CORES cores each (default 2), to
  GT_COLUMN_STOP (default finish: the final GDS, signed off with OpenSTA, kit DRC and kit
  LVS; grt stops at global route, where pin access runs);
- `pin_access`: `gamma_tally.pinaccess` on library/gamma_tally.lef, both track plans
  (build/pinaccess/ci.json), GT_PIN_ACCESS_CORES threads (default 2).
"""
import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

BACKGROUND = pytest.StashKey[dict]()
COLUMN_LIBS = ("kit", "mixed")


def _column_job(lib):
    def start():
        from gamma_tally import orfs
        cores = int(os.environ.get("GT_COLUMN_CORES", "2"))
        stop = os.environ.get("GT_COLUMN_STOP", "finish")
        rtl = REPO / "flow" / "pixel_column" / "pixel_column.v"
        return {"proc": orfs.start("pixel_column", f"ci_{lib}", rtl, "pixel_column", lib, stop=stop,
                                   cores=cores, signoff=stop == "finish"),
                "stop": stop, "cores": cores}
    return start


def _pin_access_job():
    from gamma_tally import pinaccess
    out = REPO / "build" / "pinaccess" / "ci.json"
    cores = int(os.environ.get("GT_PIN_ACCESS_CORES", "2"))
    return {"proc": pinaccess.start(out, cores=cores), "out": out, "log": out.with_suffix(".log")}


JOBS = {**{f"column_{lib}": _column_job(lib) for lib in COLUMN_LIBS}, "pin_access": _pin_access_job}


def _waits_for(item) -> list[str]:
    return [name for m in item.iter_markers("background") for name in m.args]


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs a kit DRC or LVS (seconds each)")
    config.addinivalue_line("markers", "background(*jobs): waits for jobs (tests/conftest.py JOBS) started "
                                       "in the background after collection (runs last)")


def pytest_collection_modifyitems(session, config, items):
    for item in items:
        unknown = set(_waits_for(item)) - set(JOBS)
        if unknown:
            raise pytest.UsageError(f"{item.nodeid} waits for unknown background jobs {sorted(unknown)}")
    waiting = [i for i in items if _waits_for(i)]
    if waiting:
        items[:] = [i for i in items if not _waits_for(i)] + waiting


def pytest_collection_finish(session):
    config = session.config
    if config.option.collectonly:
        return
    wanted = sorted({name for item in session.items for name in _waits_for(item)})
    runs = {}
    for name in wanted:
        try:
            runs[name] = JOBS[name]()
        except Exception as exc:  # the waiting test fails with it
            runs[name] = {"error": f"{type(exc).__name__}: {exc}"}
    config.stash[BACKGROUND] = runs


@pytest.fixture
def background(request):
    """{job: {"proc": Popen, ...}} of the background jobs the test's marker names."""
    runs = request.config.stash.get(BACKGROUND, {})
    out = {}
    for name in _waits_for(request.node):
        run = runs.get(name)
        if run is None:
            pytest.fail(f"background job {name} was not started")
        if "error" in run:
            pytest.fail(f"background job {name} could not start: {run['error']}")
        out[name] = run
    return out


def pytest_sessionfinish(session, exitstatus):
    runs = session.config.stash.get(BACKGROUND, {})
    if runs:
        from gamma_tally import orfs
        for run in runs.values():
            if "proc" in run:
                orfs.stop_background(run["proc"])
