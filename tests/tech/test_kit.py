"""One kit lookup (tech.kit_root) for every module; a wrong kit name or a PDK_ROOT without
the kit stops Python and make with an error naming the kit or the path, leaving nothing."""
import re
import sys
from pathlib import Path

import pytest

from gamma_tally import tech as techmod
from gamma_tally.runs import run_guarded, without_parent_make

REPO = Path(__file__).resolve().parents[2]
WRONG_KIT = "PDK=nokit: gamma-tally draws for ihp-sg13g2 only; set PDK=ihp-sg13g2"


def _lookups():
    """Each module's own entry to the kit, as its callers use it."""
    from gamma_tally import bench, netlist, pinaccess, signoff, synth
    from gamma_tally.verify import context, drc
    from gamma_tally.views import datasheet, extract, funcheck, verilog
    return {
        "tech.Tech": techmod.Tech,
        "bench.kit_root": bench.kit_root,
        "netlist._xschemrc": netlist._xschemrc,
        "pinaccess.kit_root": pinaccess.kit_root,
        "signoff.kit_dir": signoff.kit_dir,
        "synth.kit_liberty": synth.kit_liberty,
        "verify.context.kit_gds": context.kit_gds,
        "verify.drc.kit_tool": drc.kit_tool,
        "views.datasheet.kit_dir": datasheet.kit_dir,
        "views.extract._kit": extract._kit,
        "views.funcheck._kit": funcheck._kit,
        "views.verilog.kit_verilog_dir": verilog.kit_verilog_dir,
    }


@pytest.mark.parametrize("name", sorted(_lookups()))
def test_every_lookup_refuses_a_wrong_kit(monkeypatch, name):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(techmod.KitError, match=re.escape(WRONG_KIT)):
        _lookups()[name]()


@pytest.mark.parametrize("name", sorted(_lookups()))
def test_every_lookup_names_the_missing_kit_folder(monkeypatch, tmp_path, name):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(techmod.KitError, match=re.escape(f"no folder {tmp_path / 'ihp-sg13g2'}")):
        _lookups()[name]()


def test_kit_root_defaults(monkeypatch, tmp_path):
    """PDK unset means ihp-sg13g2; PDK_ROOT unset means the documented default."""
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.delenv("PDK", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(techmod, "DEFAULT_PDK_ROOT", str(tmp_path))
    assert techmod.kit_root() == tmp_path / "ihp-sg13g2"
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert techmod.kit_root() == tmp_path / "ihp-sg13g2"


def test_empty_settings_are_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "")
    with pytest.raises(techmod.KitError, match="PDK=: gamma-tally draws for ihp-sg13g2 only"):
        techmod.kit_root()
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(techmod.KitError, match="PDK_ROOT is empty"):
        techmod.kit_root()


def _env(**kw):
    env = dict(without_parent_make(), PDK="ihp-sg13g2")   # as from a shell, also under make test -j
    env.update(kw)
    return env


def _tree(folder: Path) -> dict:
    return {str(p.relative_to(folder)): p.stat().st_mtime_ns for p in folder.rglob("*")} if folder.is_dir() else {}


@pytest.mark.parametrize("how", ["PDK=nokit", "PDK_ROOT=<tmp>"])
def test_make_stops_naming_kit_or_path(tmp_path, how):
    var, value = how.split("=")
    value = str(tmp_path) if value == "<tmp>" else value
    expected = WRONG_KIT if var == "PDK" else f"kit ihp-sg13g2 not found: no folder {tmp_path / 'ihp-sg13g2'}"
    built = [REPO / "build" / d for d in ("gds", "netlist", "pex")]
    before = [_tree(d) for d in built]
    dry = run_guarded(["make", "-n", f"{var}={value}"], tool="make -n (wrong kit)", guard_s=60,
                      cwd=REPO, env=_env(), capture_output=True, text=True)
    assert dry.returncode != 0 and expected in dry.stderr, dry.stderr
    assert dry.stdout == ""  # stopped before planning any command
    # the same from the environment, on real targets: nothing built, nothing touched
    real = run_guarded(["make", "gds", "netlists"], tool="make gds netlists (wrong kit)", guard_s=60,
                       cwd=REPO, env=_env(**{var: value}), capture_output=True, text=True)
    assert real.returncode != 0 and expected in real.stderr, real.stderr
    assert [_tree(d) for d in built] == before
    assert list(tmp_path.iterdir()) == []


def test_make_without_kit_keeps_clean_refs_venv(tmp_path):
    """The goals that never read the kit are not stopped by it."""
    dry = run_guarded(["make", "-n", "PDK=nokit", "clean", "refs", "venv"], tool="make -n (kit-free goals)",
                      guard_s=60, cwd=REPO, env=_env(), capture_output=True, text=True)
    assert dry.returncode == 0, dry.stderr
    assert "rm -rf build" in dry.stdout


@pytest.mark.parametrize("module, args", [
    ("gamma_tally.build", ["gt_fill_1", "--out", "{out}"]),
    ("gamma_tally.netlist", [str(REPO / "cells/gt_fill_1/gt_fill_1.sch"), "{out}"]),
])
def test_cli_stops_and_writes_nothing(tmp_path, module, args):
    out = tmp_path / "out"
    r = run_guarded([sys.executable, "-m", module, *[a.format(out=out) for a in args]],
                    tool=f"python3 -m {module} (wrong kit)", guard_s=120, cwd=REPO, env=_env(PDK="nokit"),
                    capture_output=True, text=True)
    assert r.returncode != 0
    assert WRONG_KIT in r.stderr and "Traceback" not in r.stderr, r.stderr
    assert not out.exists()
