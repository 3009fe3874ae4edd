"""Critical-charge bench and net matching on gt_cfglat_1: Magic's nets get the schematic's
names, a rewired netlist is refused, a pulse well below the storage node's critical
charge leaves the latch alone and one well above flips it, and the same latch with its
keeper cut out (a planted fault: dynamic storage) flips at a charge the intact latch rides out."""
import json
import re
from pathlib import Path

import pytest

from gamma_tally.netlist import lvs_netlist
from gamma_tally.views import qcrit
from gamma_tally.views.extract import extract
from gamma_tally.views.funcheck import corner
from gamma_tally.views.netmatch import MatchError, match
from gamma_tally.views.spice import subckt_body

pytestmark = pytest.mark.slow
CELL = "gt_cfglat_1"
DEF = json.loads((qcrit.CELLS_DIR / CELL / "definition.json").read_text())


@pytest.fixture(scope="module")
def nets(lib_gds, tmp_path_factory):
    out = tmp_path_factory.mktemp("qcrit")
    pex = extract(lib_gds[CELL], CELL, out)
    sch = lvs_netlist(qcrit.CELLS_DIR / CELL / f"{CELL}.sch", out)
    return pex, sch


def test_extracted_nets_named_after_schematic(nets):
    pex, sch = nets
    m = match(pex, CELL, sch)
    _, body = subckt_body(sch, CELL)
    sch_nets = {t for line in body if line[0] in "MX" for t in line.split()[1:4]}
    assert set(m.values()) == sch_nets
    assert len(set(m)) == len(m.values())  # one extracted net per schematic net: no symmetric groups


def test_rewired_netlist_refused(nets, tmp_path):
    pex, sch = nets
    text = Path(sch).read_text()
    bad = tmp_path / "bad.spice"
    # the output inverter's NMOS gate moved from mb to s: a different circuit
    bad.write_text(re.sub(r"^(MMN7 Q) mb ", r"\1 s ", text, flags=re.M))
    assert bad.read_text() != text
    with pytest.raises(MatchError):
        match(pex, CELL, bad)


def _state(name):
    _, states = qcrit._states(DEF)
    return next(s for s in states if s.name == name)


def _upsets(netlist, struck, q_fc):
    ports, _ = subckt_body(netlist, CELL)
    st = _state("Q=1 held (GATE=0)")
    cn = corner("typ")
    r = qcrit._run(CELL, netlist, ports, DEF["pins"], st, cn, struck, 0, q_fc, qcrit.SHAPES["fast"], "Q")
    return qcrit._upset(r["v_obs"], st.expect, cn.vdd)


def _extracted_name(pex, sch, net):
    return next(x for x, s in match(pex, CELL, sch).items() if s == net)


def test_pulse_below_and_above_critical_charge(nets):
    pex, sch = nets
    mb = _extracted_name(pex, sch, "mb")   # at 0 while Q=1 is held
    assert not _upsets(pex, mb, 3.0)
    assert _upsets(pex, mb, 60.0)


def test_latch_without_keeper_upsets_at_small_charge(nets, tmp_path):
    pex, sch = nets
    m = match(pex, CELL, sch)
    keeper = {x for x, s in m.items() if s in ("xfp", "xfn")}
    lines = Path(pex).read_text().splitlines()
    kept = [l for l in lines if not (l.startswith("X") and keeper & set(l.split()[1:4]))]
    assert len(lines) - len(kept) == 4
    cut = tmp_path / f"{CELL}_nokeeper.spice"
    cut.write_text("\n".join(kept) + "\n")
    mb = _extracted_name(pex, sch, "mb")
    assert _upsets(cut, mb, 8.0)       # dynamic node: a few fC of its own capacitance
    assert not _upsets(pex, mb, 8.0)   # the keeper restores it


def test_state_that_does_not_hold_is_an_error(nets, monkeypatch):
    pex, _ = nets
    d = json.loads(json.dumps(DEF))
    d["seu"]["states"][0]["expect"] = 1     # the stimulus stores 0
    monkeypatch.setattr(qcrit, "CELLS_DIR", Path(pex).parent / "cells")
    cell_dir = qcrit.CELLS_DIR / CELL
    cell_dir.mkdir(parents=True)
    (cell_dir / "definition.json").write_text(json.dumps(d))
    with pytest.raises(qcrit.QcritError, match="does not hold"):
        qcrit.cell_qcrit(CELL, netlist=pex, schematic=nets[1], jobs=1)


def test_missing_seu_section_named():
    with pytest.raises(qcrit.QcritError, match="no 'seu' section"):
        qcrit._states({"name": "x", "pins": {}})
