"""qcrit pair mode (issue 8): two nets struck at once with the same charge. Deck and
argument checks without ngspice; one short simulation of the DICE latch: a charge that
one storage node shrugs off flips the latch when it lands on a sensitive pair."""
import json
from pathlib import Path

import pytest

from gamma_tally.views import qcrit as Q
from gamma_tally.views.funcheck import corner

REPO = Path(__file__).resolve().parents[2]
CELL = "gt_cfglatd_1"


def _state():
    d = json.loads((REPO / "cells" / CELL / "definition.json").read_text())
    _, states = Q._states(d)
    return d, states[1]


def test_deck_strikes_two_nets(tmp_path):
    d, st = _state()
    ports = ["D", "GATE", "Q", "VDD", "VSS"]
    deck, _ = Q._deck(CELL, tmp_path / "x.spice", ports, d["pins"], st, corner("typ"), ("a", "b"), (1, 0),
                      5.0, Q.SHAPES["fast"], "Q", [])
    lines = [ln for ln in deck.splitlines() if ln.startswith("B_seu")]
    assert len(lines) == 2
    assert lines[0].startswith("B_seu0 n_inj0 0 ")          # node at 1: pulled down
    assert lines[1].startswith("B_seu1 n_vdd n_inj1 ")      # node at 0: pulled up
    assert "n_inj0 n_inj1 " + CELL + "_seu" in deck


def test_single_net_deck_unchanged_form(tmp_path):
    d, st = _state()
    ports = ["D", "GATE", "Q", "VDD", "VSS"]
    deck, _ = Q._deck(CELL, tmp_path / "x.spice", ports, d["pins"], st, corner("typ"), "a", 1,
                      5.0, Q.SHAPES["fast"], "Q", [])
    assert sum(ln.startswith("B_seu") for ln in deck.splitlines()) == 1
    none, _ = Q._deck(CELL, tmp_path / "x.spice", ports, d["pins"], st, corner("typ"), None, 0,
                      0.0, "fast", "Q", [])
    assert "B_seu" not in none


def test_bad_strikes_and_pairs():
    with pytest.raises(Q.QcritError, match="levels"):
        Q._strikes(("a", "b"), (1,))
    d = {"name": CELL, "seu": {}}
    with pytest.raises(Q.QcritError, match="no \"pairs\""):
        Q._pairs(d, {"n1": "X1"}, True)
    with pytest.raises(Q.QcritError, match="not a net"):
        Q._pairs(d, {"n1": "X1"}, [("X1", "X9")])
    with pytest.raises(Q.QcritError, match="two different nets"):
        Q._pairs(d, {"n1": "X1"}, [("X1", "X1")])


@pytest.mark.slow
def test_dice_pair_flips_where_one_node_does_not(tmp_path):
    """Q=1 held: 30 fC (fast pulse) on X1 alone leaves Q, on X1 and X3 together flips it."""
    from gamma_tally.views.extract import extract
    from gamma_tally.views.netmatch import internal_nets, match
    from gamma_tally.views.spice import subckt_body
    gds = REPO / "build" / "gds" / f"{CELL}.gds"
    sch = REPO / "build" / "netlist" / f"{CELL}.spice"
    if not gds.is_file() or not sch.is_file():
        pytest.fail(f"{gds} or {sch} missing: run make gds netlists first")
    net = extract(gds, CELL, tmp_path)
    names = {s: x for x, s in internal_nets(match(net, CELL, sch)).items()}
    d, st = _state()
    ports, _ = subckt_body(net, CELL)
    cn = corner("typ")
    run = lambda struck, lv: Q._run(CELL, net, ports, d["pins"], st, cn, struck, lv, 30.0,
                                    Q.SHAPES["fast"], "Q")["v_obs"]
    assert run(names["X1"], 0) > cn.vdd / 2                        # X1 stores 0 while Q = 1
    assert run((names["X1"], names["X3"]), (0, 0)) < cn.vdd / 2
