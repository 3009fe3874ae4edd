"""Transistor-level definitions of the hardened cells (issue 8) and their schematics.

As in ``gamma_tally.counters`` and ``gamma_tally.pixel``, the device lists here are the
source from which ``cells/<cell>/<cell>.sch`` is drawn (``python3 -m gamma_tally.hardened
[CELL ...]`` rewrites the schematics, same xschem writer); the schematic is the reference
view afterwards: the LVS netlist, the layout's device check and every bench come from it.

gt_cfglatd_1 -- DICE trim latch (Calin, Nicolaidis, Velazco 1996 storage cell), level
  sensitive like gt_cfglat_1: transparent while GATE = 1, Q = D.
  Storage: four nodes X1..X4, each pulled up by a PMOS gated by the node before it and
  pulled down by an NMOS gated by the node after it (indices mod 4):
      Pi: VDD -> Xi, gate X(i-1);  Ni: Xi -> VSS, gate X(i+1).
  Stored 1 (Q = 1): X1 = X3 = 0, X2 = X4 = 1. A single node upset is undone by the
  other three; the pairs of like nodes (X1, X3) and (X2, X4) are the sensitive pairs.
  Write: NMOS access devices gated by GATE pull X1 and X3 to db = !D and X2 and X4 to
  dd = D. Only the zeros need to win: two nodes of the same polarity pulled to 0 switch
  the other two through their own PMOS. The DICE drives its access lines back while it
  resists a write, so each line comes from an inverter whose input no access device
  reaches: db = !D, dd = !u with u = !D a private inverter (were dd = !db, a DICE
  holding the old value would pull db down through X1/X3 and keep dd high). Output
  Q = !X1 from an inverter of its own (an upset of X1 alone glitches Q, does not flip
  the stored bit). 20 transistors; no inverted clock.
Device names: MN*/MP*; widths in um, all l=0.13 um.
"""
from __future__ import annotations

import sys
from pathlib import Path

from .counters import Cell

WN = 0.44                     # every NMOS: the widest finger the ringed NMOS row holds
WPD = 0.30                    # DICE PMOS: weak, so that an access NMOS wins a write
WPI = 0.42                    # inverter PMOS (the widest the ringed PMOS row holds)


def cfglatd() -> Cell:
    """DICE level-sensitive D latch: Q follows D while GATE = 1, holds while GATE = 0."""
    c = Cell("gt_cfglatd_1", ["D", "GATE"], ["Q"])
    c.inv("D", "u", WN, WPI)            # private: its output drives only the dd inverter
    c.inv("D", "db", WN, WPI)
    c.inv("u", "dd", WN, WPI)
    for i in range(1, 5):
        x, prev, nxt = f"X{i}", f"X{(i + 2) % 4 + 1}", f"X{i % 4 + 1}"
        c.m("p", x, prev, "VDD", WPD)
        c.m("n", x, nxt, "VSS", WN)
        c.m("n", x, "GATE", "db" if i % 2 else "dd", WN)
    c.inv("X1", "Q", WN, WPI)
    return c


CELLS = {
    "gt_cfglatd_1": cfglatd,
}


def write(name, root=Path(__file__).resolve().parents[1] / "cells"):
    c = CELLS[name]()
    d = root / name
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{name}.sch").write_text(c.sch())
    return c


if __name__ == "__main__":
    for n in sys.argv[1:] or CELLS:
        c = write(n)
        print(n, len(c.devs))
