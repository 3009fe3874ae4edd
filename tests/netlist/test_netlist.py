"""LVS netlists of the gamma-tally cells come out of xschem with the expected devices."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from gamma_tally.netlist import NetlistError, lvs_netlist  # noqa: E402

pytestmark = pytest.mark.tools("xschem", "kit")

SCALE = {"u": 1e-6, "n": 1e-9}


def _um(value: str) -> float:
    m = re.fullmatch(r"([0-9.]+)([un]?)", value.lower())
    assert m, value
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0) * 1e6


def parse(path: Path):
    """Return (subckt name, ports, devices) where devices are dicts name/pins/model/params."""
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("*")]
    head = [ln.split() for ln in lines if ln.lower().startswith(".subckt")]
    assert len(head) == 1, lines
    devices = []
    for ln in lines:
        tok = ln.split()
        if tok[0][0].upper() == "M":
            params = dict(t.split("=", 1) for t in tok[6:])
            devices.append({"name": tok[0], "pins": tok[1:5], "model": tok[5], **params})
    return head[0][1], head[0][2:], devices


def test_fill(tmp_path):
    out = lvs_netlist(REPO / "cells/gt_fill_1/gt_fill_1.sch", tmp_path)
    assert out == tmp_path / "gt_fill_1.spice"
    name, ports, devices = parse(out)
    assert name == "gt_fill_1"
    assert ports == ["VDD", "VSS"]
    assert devices == []


def test_ckbuf(tmp_path):
    out = lvs_netlist(REPO / "cells/gt_ckbuf_4/gt_ckbuf_4.sch", tmp_path)
    name, ports, devices = parse(out)
    assert name == "gt_ckbuf_4"
    assert ports == ["A", "X", "VDD", "VSS"]
    assert len(devices) == 4
    got = sorted((d["model"], tuple(d["pins"]), round(_um(d["w"]), 3), round(_um(d["l"]), 3),
                  int(d["ng"]), int(d["m"])) for d in devices)
    assert got == sorted([
        ("sg13_lv_nmos", ("net1", "A", "VSS", "VSS"), 0.60, 0.13, 1, 1),
        ("sg13_lv_pmos", ("net1", "A", "VDD", "VDD"), 1.20, 0.13, 1, 1),
        ("sg13_lv_nmos", ("X", "net1", "VSS", "VSS"), 2.40, 0.13, 4, 1),
        ("sg13_lv_pmos", ("X", "net1", "VDD", "VDD"), 4.80, 0.13, 4, 1),
    ])
    # only the final netlist is left in the output directory
    assert sorted(p.name for p in tmp_path.iterdir()) == ["gt_ckbuf_4.spice"]


def test_missing_schematic(tmp_path):
    bad = tmp_path / "no_such_cell.sch"
    with pytest.raises(NetlistError, match="no_such_cell.sch"):
        lvs_netlist(bad, tmp_path / "out")
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_unreadable_schematic(tmp_path):
    bad = tmp_path / "garbage.sch"
    bad.write_text("this is not an xschem file\n")
    out = tmp_path / "out"
    with pytest.raises(NetlistError, match="garbage.sch"):
        lvs_netlist(bad, out)
    assert list(out.iterdir()) == []  # no half-written or temp netlist left


def test_cli(tmp_path):
    ok = subprocess.run([sys.executable, "-m", "gamma_tally.netlist",
                         str(REPO / "cells/gt_ckbuf_4/gt_ckbuf_4.sch"), str(tmp_path)],
                        cwd=REPO, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert (tmp_path / "gt_ckbuf_4.spice").is_file()
    bad = subprocess.run([sys.executable, "-m", "gamma_tally.netlist",
                          str(tmp_path / "missing.sch"), str(tmp_path)],
                         cwd=REPO, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "missing.sch" in bad.stderr


def test_home_of_its_own(tmp_path, monkeypatch):
    """Runs that start together under one HOME without .xschem (a fresh CI machine) sometimes
    exit 1: each xschem run gets a HOME of its own, so the user's HOME stays untouched."""
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    schematics = sorted(REPO.glob("cells/*/*.sch"))
    assert len(schematics) >= 4
    with ThreadPoolExecutor(max_workers=4) as pool:
        outs = list(pool.map(lambda sch: lvs_netlist(sch, tmp_path / "out"), schematics))
    assert [p.name for p in outs] == [f"{sch.stem}.spice" for sch in schematics]
    assert list(home.iterdir()) == []
