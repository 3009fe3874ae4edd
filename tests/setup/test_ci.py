"""Set-up of a fresh machine: .ci/run's steps and exit status, .ci/check-tools naming each
missing tool, and the Python packages pinned in requirements.txt, installed by `make venv` only."""
import json
import os
import shutil
from pathlib import Path

import pytest

from packaging.requirements import Requirement

from gamma_tally.runs import run_guarded

REPO = Path(__file__).resolve().parents[2]
CHECK_TOOLS = REPO / ".ci" / "check-tools"
TOOLS = ("make", "klayout", "xschem", "ngspice", "magic", "yosys", "openroad", "sta", "iverilog", "vvp")


def check_tools(tmp_path, path=None, **env):
    run_env = dict(os.environ, **env)
    if path is not None:
        run_env["PATH"] = str(path)
    return run_guarded(["/bin/sh", str(CHECK_TOOLS)], tool=".ci/check-tools", guard_s=60,
                       env=run_env, capture_output=True, text=True, cwd=tmp_path)


def tools_but(tmp_path, absent):
    """A PATH folder holding every tool except `absent` (links to this machine's)."""
    folder = tmp_path / "bin"
    folder.mkdir(parents=True)
    for tool in TOOLS:
        if tool != absent:
            (folder / tool).symlink_to(shutil.which(tool))
    return folder


def test_check_tools_passes_here(tmp_path):
    r = check_tools(tmp_path)
    assert (r.returncode, r.stderr) == (0, "")


@pytest.mark.parametrize("tool", TOOLS)
def test_check_tools_names_a_missing_tool(tmp_path, tool):
    assert check_tools(tmp_path, tools_but(tmp_path / "all", None)).returncode == 0
    r = check_tools(tmp_path, tools_but(tmp_path, tool))
    assert r.returncode == 1
    assert r.stderr == f"missing: {tool} (not on PATH)\n"


def test_check_tools_names_kit_flow_and_python(tmp_path):
    r = check_tools(tmp_path, PDK_ROOT=str(tmp_path), FLOW_HOME=str(tmp_path / "orfs"), PYTHON_EXE="/bin/false")
    assert r.returncode == 1
    assert r.stderr.splitlines() == [
        "missing: /bin/false with the klayout module",
        f"missing: kit ihp-sg13g2: no folder {tmp_path}/ihp-sg13g2 (PDK_ROOT={tmp_path})",
        f"missing: OpenROAD-flow-scripts with platform ihp-sg13g2: no {tmp_path}/orfs/Makefile or "
        f"{tmp_path}/orfs/platforms/ihp-sg13g2 (FLOW_HOME={tmp_path}/orfs)",
    ]


# .ci/run against stand-ins that record each call: the order of the steps and the exit status
FAKE = """#!/bin/sh
echo "{name} $*" >> "$CALLS"
{body}
"""


def fake_ci(tmp_path, test_status=0, tools_status=0, unmet_status=0):
    """A copy of .ci/run beside a recording check-tools, with apt-get, sudo and make stand-ins."""
    repo = tmp_path / "repo"
    (repo / ".ci").mkdir(parents=True)
    shutil.copy(REPO / ".ci" / "run", repo / ".ci" / "run")
    fakes = tmp_path / "fakes"
    fakes.mkdir()
    bodies = {
        "apt-get": "exit 0",
        "sudo": '"$@"',
        "make": f'[ "$1" = test ] && exit {test_status}; [ "$2" = unmet ] && exit {unmet_status}; exit 0',
    }
    for name, body in bodies.items():
        (fakes / name).write_text(FAKE.format(name=name, body=body))
        (fakes / name).chmod(0o755)
    check = repo / ".ci" / "check-tools"
    check.write_text(FAKE.format(name="check-tools", body=f"exit {tools_status}"))
    check.chmod(0o755)
    home = tmp_path / "home"
    home.mkdir()
    path = f"{fakes}:/usr/bin:/bin"
    assert shutil.which("apt-get", path=path) == str(fakes / "apt-get")  # never the real one here
    env = dict(os.environ, PATH=path, CALLS=str(tmp_path / "calls"), HOME=str(home))
    return repo, env


def run_fake(tmp_path, *args, **kw):
    repo, env = fake_ci(tmp_path, **kw)
    r = run_guarded([str(repo / ".ci" / "run"), *args], tool=".ci/run (with stand-ins)", guard_s=60,
                    env=env, capture_output=True, text=True)
    calls = (tmp_path / "calls").read_text().splitlines() if (tmp_path / "calls").exists() else []
    return r.returncode, [c for c in calls if not c.startswith("sudo ")]  # as root or not


UNMET = "make --no-print-directory unmet CHECK_MARKS=1"
APT_INSTALL = ("apt-get install -y --no-install-recommends --no-upgrade make python3-venv libcairo2 "
               "fontconfig fonts-dejavu-core ca-certificates")


def test_ci_run_steps_in_order(tmp_path):
    status, calls = run_fake(tmp_path)
    assert status == 0
    assert calls == ["apt-get update", APT_INSTALL, "check-tools ", "make venv", "make test", UNMET]
    assert set(json.loads((tmp_path / "repo" / "build" / "reports" / "ci.json").read_text())) == {"wall_s"}


def test_ci_run_keeps_the_test_status(tmp_path):
    status, calls = run_fake(tmp_path, test_status=3)
    assert status == 3 and calls[-2:] == ["make test", UNMET]


def test_ci_run_fails_when_the_unmet_list_is_out_of_step(tmp_path):
    status, calls = run_fake(tmp_path, unmet_status=2)
    assert status == 1 and calls[-1] == UNMET


def test_ci_run_stops_at_a_missing_tool(tmp_path):
    status, calls = run_fake(tmp_path, tools_status=1)
    assert status != 0
    assert not [c for c in calls if c.startswith("make")]


def test_ci_run_setup_only(tmp_path):
    status, calls = run_fake(tmp_path, "--setup-only")
    assert status == 0 and calls[-1] == "make venv"


# Python packages: pinned, and installed in one place only
def unpinned(requirements_text):
    """Requirements of a requirements file that do not pin one exact version."""
    bad = []
    for line in requirements_text.splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            spec = list(Requirement(line).specifier)
            if len(spec) != 1 or spec[0].operator != "==":
                bad.append(line)
    return bad


def test_requirements_pinned():
    text = (REPO / "requirements.txt").read_text()
    names = {Requirement(ln.split("#")[0]).name.lower() for ln in text.splitlines() if ln.split("#")[0].strip()}
    assert {"pytest", "ortools", "matplotlib", "cairosvg"} <= names
    assert unpinned(text) == []
    assert unpinned("pytest\nortools>=9\nmatplotlib==3.11.2  # ok\n") == ["pytest", "ortools>=9"]


def pip_installs(makefile_text):
    return [ln.strip() for ln in makefile_text.splitlines() if "pip install" in ln]


def test_make_venv_is_the_one_install():
    assert pip_installs((REPO / "Makefile").read_text()) == ["$(VENV)/bin/pip install --quiet -r requirements.txt"]
    assert len(pip_installs("venv:\n\tpip install -r requirements.txt\nx:\n\tpip install pytest\n")) == 2
    dry = run_guarded(["make", "-n", "-B", "venv"], tool="make -n venv", guard_s=60,
                      cwd=REPO, capture_output=True, text=True)
    assert dry.returncode == 0, dry.stderr
    assert ".venv/bin/pip install --quiet -r requirements.txt" in dry.stdout.splitlines()
