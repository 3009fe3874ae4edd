"""Test-wide set-up: import the package from the checkout, register the markers, and start
the pixel-column runs in the background when a test that waits for them was collected.

`column_background` tests (tests/flow/test_pnr.py) wait for two ORFS runs of the pixel
column, kit and mixed, that `gamma_tally.orfs.start` launches right after collection, each
with its own run folder (build/flow/pixel_column/ci_kit, ci_mixed) and GT_COLUMN_CORES
cores (default 2), to GT_COLUMN_STOP (default grt; with finish each run is also signed off:
OpenSTA, kit DRC, kit LVS). Those tests are moved to the end of the session, so the runs
overlap every other test.
"""
import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

COLUMN_RUNS = pytest.StashKey[dict]()
COLUMN_LIBS = ("kit", "mixed")


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs a kit DRC or LVS (seconds each)")
    config.addinivalue_line("markers", "column_background: waits for the pixel-column ORFS runs started "
                                       "in the background after collection (runs last)")


def pytest_collection_modifyitems(session, config, items):
    waiting = [i for i in items if i.get_closest_marker("column_background")]
    if waiting:
        items[:] = [i for i in items if not i.get_closest_marker("column_background")] + waiting


def pytest_collection_finish(session):
    config = session.config
    if config.option.collectonly or not any(i.get_closest_marker("column_background") for i in session.items):
        return
    from gamma_tally import orfs
    if not (orfs.flow_home() / "Makefile").is_file():
        return                         # the tests skip themselves (no ORFS)
    cores = int(os.environ.get("GT_COLUMN_CORES", "2"))
    stop = os.environ.get("GT_COLUMN_STOP", "grt")
    rtl = REPO / "flow" / "pixel_column" / "pixel_column.v"
    config.stash[COLUMN_RUNS] = {
        lib: {"proc": orfs.start("pixel_column", f"ci_{lib}", rtl, "pixel_column", lib, stop=stop, cores=cores,
                                 signoff=stop == "finish"),
              "stop": stop, "cores": cores}
        for lib in COLUMN_LIBS}


@pytest.fixture
def column_runs(request):
    """{lib: {"proc": Popen, "stop": stage, "cores": n}} of the background column runs."""
    runs = request.config.stash.get(COLUMN_RUNS, None)
    if runs is None:
        pytest.fail("the column runs were not started (collection did not see a column_background test)")
    return runs


def pytest_sessionfinish(session, exitstatus):
    runs = session.config.stash.get(COLUMN_RUNS, {})
    if runs:
        from gamma_tally import orfs
        for run in runs.values():
            orfs.stop_background(run["proc"])
