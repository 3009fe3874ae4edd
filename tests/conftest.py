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

Every session writes its outcomes to build/reports/tests.json (node id -> passed, failed,
error or skipped, and the figures tests record with `record_property("figure:NAME", v)`):
`make unmet` (gamma_tally.verify.targets) decides the unmet list from it. A skip is allowed
only for a row of that list: its reason must start with `unmet <row id>` of a row that
targets.toml marks unmet (`targets.skip_unmet`); any other skip fails the session. A test
marked `tools("iverilog", ...)` fails, naming the tool, where the tool is missing.
"""
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

BACKGROUND = pytest.StashKey[dict]()
OUTCOMES = pytest.StashKey[dict]()
FIGURES = pytest.StashKey[dict]()
BAD_SKIPS = pytest.StashKey[list]()
# GT_TEST_RESULTS: another file, for pytest runs inside a test (tests/targets)
RESULTS = Path(os.environ.get("GT_TEST_RESULTS", REPO / "build" / "reports" / "tests.json"))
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
    config.addinivalue_line("markers", "tools(*names): fails naming the tool where one is missing "
                                       "(a command on PATH, or kit, orfs, ortools)")
    config.stash[OUTCOMES] = {}
    config.stash[FIGURES] = {}
    config.pluginmanager.register(ResultsRecorder(config), "gt_results")


def missing_tool(name: str) -> str | None:
    """Why `name` is not usable here, or None. Names: a command on PATH, or `kit` (the
    ihp-sg13g2 kit under $PDK_ROOT), `orfs` ($FLOW_HOME), `ortools` (the Python package)."""
    if name == "kit":
        from gamma_tally.tech import KitError, kit_root
        try:
            kit_root()
        except KitError as exc:
            return str(exc)
        return None
    if name == "orfs":
        from gamma_tally import orfs
        make = orfs.flow_home() / "Makefile"
        return None if make.is_file() else f"OpenROAD-flow-scripts missing: no {make} ($FLOW_HOME)"
    if name == "ortools":
        try:
            import ortools  # noqa: F401
        except ImportError:
            return "the Python package ortools is not installed (make venv installs it)"
        return None
    return None if shutil.which(name) else f"{name} is not on PATH"


def pytest_runtest_setup(item):
    for mark in item.iter_markers("tools"):
        for name in mark.args:
            why = missing_tool(name)
            if why:
                pytest.fail(f"needs {name}: {why}", pytrace=False)


class ResultsRecorder:
    """Each test's outcome (failed or error wins over a later phase) and the figures it recorded."""

    def __init__(self, config):
        self.config = config

    def pytest_runtest_logreport(self, report):
        outcomes = self.config.stash[OUTCOMES]
        if report.failed:
            outcomes[report.nodeid] = ("failed" if report.when == "call" else "error", "")
        elif report.skipped and report.nodeid not in outcomes:
            reason = report.longrepr[2] if isinstance(report.longrepr, tuple) else str(report.longrepr)
            outcomes[report.nodeid] = ("skipped", reason.removeprefix("Skipped: "))
        elif report.when == "call" and report.passed:
            outcomes.setdefault(report.nodeid, ("passed", ""))
        for key, value in report.user_properties:
            if key.startswith("figure:"):
                self.config.stash[FIGURES][key[len("figure:"):]] = value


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
    outcomes = session.config.stash.get(OUTCOMES, {})
    if session.config.option.collectonly or not outcomes:
        return
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    tmp = RESULTS.with_suffix(".tmp")
    tmp.write_text(json.dumps({"outcomes": {n: o for n, (o, _) in sorted(outcomes.items())},
                               "skips": {n: r for n, (o, r) in sorted(outcomes.items()) if o == "skipped"},
                               "figures": session.config.stash[FIGURES]}, indent=1) + "\n")
    tmp.replace(RESULTS)
    from gamma_tally.verify import targets
    bad = targets.bad_skips({n: r for n, (o, r) in outcomes.items() if o == "skipped"}, targets.load())
    session.config.stash[BAD_SKIPS] = bad
    if bad:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter, config):
    bad = config.stash.get(BAD_SKIPS, [])
    if bad:
        terminalreporter.write_sep("=", "skips that name no unmet row (each fails the session)", red=True)
        for line in bad:
            terminalreporter.write_line(line)
