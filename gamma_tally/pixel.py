"""Transistor-level definitions of the pixel and column cells (issue 5).

The device lists here are the source from which ``cells/<cell>/<cell>.sch`` is drawn
(``python3 -m gamma_tally.pixel [CELL ...]`` rewrites the schematics, with the same
xschem writer as the counter family); the schematic is the reference view afterwards:
the LVS netlist, the assembled layout and every bench are produced from the .sch.

gt_tsbuf_2 -- column tri-state driver, active-low enable TE_B (kit convention):
  ab = !A, te = !TE_B; Z pulled up by P(TE_B) in series with P(ab), pulled down by
  N(ab) in series with N(te); both stacks off while TE_B = 1 (Z released).
  Output stacks `drive` fingers each; all devices WNT/WPT wide per finger so both rows
  are one Activ each.

gt_cfglat_1 -- pixel trim latch, transparent while GATE = 1, Q = D:
  gb = !GATE; clocked inverter D -> mb (on while GATE = 1); s = !mb; clocked inverter
  s -> mb (on while GATE = 0) closes the loop; Q = !mb from an inverter of its own, so
  the load on Q never sits in the storage loop (a write does not have to charge it
  before GATE falls). 14 transistors, fully static, no ratioed fight on a write.

gt_colmux4_1 -- 4:1 column readout mux, X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0):
  s0b = !S0, s1b = !S1 (select inverters); first level TGs A0/A1 -> m0 and A2/A3 -> m1
  (S0), second level TGs m0/m1 -> y (S1); output restore yb = !y, X = !yb. An input
  drives only the source/drain of its own first-level TG (never a gate), the output
  stage isolates the tree from the load, and every path from an input to X is the two
  TGs and the two inverters. 20 transistors (kit sg13g2_mux4_1: 26).

gt_hitlat_1 -- hit latch with clear, clear dominant, active-low CLR_B (kit convention,
  as RESET_B): Q+ = CLR_B & (HIT | Q).
  qb = OAI21(HIT, qs; CLR_B) = !((HIT | qs) & CLR_B); qs = !qb closes the loop; Q = !qb from
  an inverter of its own (the load on Q stays out of the loop). CLR_B = 0 holds qb high
  whatever HIT does (the NMOS of CLR_B is in series with both pull-downs, its PMOS pulls
  qb up alone), so while both are active Q = 0 and the loop holds a consistent state:
  there is no forbidden SR state and a release of either input in any order resolves.
  Every stage is static complementary CMOS (no ratioed fight). 10 transistors.

gt_satb_1 -- overflow/saturate gate for a T -> CO counter chain (gt_cntsh_1): EN is the
  count enable (the hit), ENO drives T of the chain's bit 0, TC takes the chain's top
  carry CO (= ENO & Q0 & ... & Q11), CLK is the counter's clock, RESET_B (active low)
  clears the flag with the counter.
  OVF is a sticky flag stored at the FALLING clock edge: OVF+ = TC | OVF on CLK fall,
  0 while RESET_B = 0; ENO = EN & !OVF.
  Why the falling edge: the ripple carry glitches after every rising edge (e.g. at
  2047 -> 2048 Q11 rises before the carry into bit 11 has fallen), so TC may only be
  looked at once the chain has settled; at the falling edge TC = EN & full exactly.
  The flag then blocks ENO half a period before the rising edge that would wrap: the
  counter stops at full scale and OVF = 1 means a hit was refused.
  Core: the counter family's master-slave flop with its clock inverters swapped
  (cp = !CLK, cn = CLK: master transparent while CLK is high, stores on the fall).
  Data y = s2 ? 1 : TC (the sticky OR from the slave's own nodes, 3T: a TG passes TC
  while Q = 0, a PMOS pulls y high while Q = 1); ENO = !NAND(EN, s1), s1 = !Q.
  35 transistors.
Device names: MN*/MP*; widths in um, all l=0.13 um.
"""
from __future__ import annotations

import sys
from pathlib import Path

from .counters import WNC, WPC, Cell

WN, WP = 0.30, 0.42           # logic, clock inverter, keeper
WNT, WPT = 0.72, 0.96         # tsbuf: every device (the widest that leave three Metal1
                              # tracks between the rows, see cells/drivers.py)
WNL, WPL = 0.42, 0.64         # cfglat: every device (one Activ per row; the narrowest
                              # that keep the S/D strips M1.b from the rails)


def tsbuf(drive: int = 2) -> Cell:
    """Z = A while TE_B = 0, high impedance while TE_B = 1."""
    c = Cell(f"gt_tsbuf_{drive}", ["A", "TE_B"], ["Z"])
    c.inv("A", "ab", WNT, WPT)
    c.inv("TE_B", "te", WNT, WPT)
    c.m("p", "xp", "TE_B", "VDD", WPT * drive, drive)
    c.m("p", "Z", "ab", "xp", WPT * drive, drive)
    c.m("n", "Z", "ab", "xn", WNT * drive, drive)
    c.m("n", "xn", "te", "VSS", WNT * drive, drive)
    return c


def cfglat() -> Cell:
    """Level-sensitive D latch: Q follows D while GATE = 1, holds while GATE = 0."""
    c = Cell("gt_cfglat_1", ["D", "GATE"], ["Q"])
    c.inv("GATE", "gb", WNL, WPL)
    c.cinv("D", "mb", "GATE", "gb", "xip", "xin", WNL, WPL)   # input, on while GATE = 1
    c.inv("mb", "s", WNL, WPL)                                 # storage forward stage
    c.cinv("s", "mb", "gb", "GATE", "xfp", "xfn", WNL, WPL)   # keeper, on while GATE = 0
    c.inv("mb", "Q", WNL, WPL)                                 # output
    return c


WNX, WPX = 0.50, 0.76         # colmux4: X output inverter, the widest single finger the
                              # assembler's track plan takes (a second finger costs a site)


def colmux4() -> Cell:
    """X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)."""
    c = Cell("gt_colmux4_1", ["A0", "A1", "A2", "A3", "S0", "S1"], ["X"])
    c.inv("S0", "s0b")
    c.inv("S1", "s1b")
    c.tg("A0", "m0", "s0b", "S0")        # S0 = 0
    c.tg("A1", "m0", "S0", "s0b")        # S0 = 1
    c.tg("A2", "m1", "s0b", "S0")
    c.tg("A3", "m1", "S0", "s0b")
    c.tg("m0", "y", "s1b", "S1")         # S1 = 0
    c.tg("m1", "y", "S1", "s1b")         # S1 = 1
    c.inv("y", "yb")
    c.inv("yb", "X", WNX, WPX)
    return c


def hitlat() -> Cell:
    """Q = 1 after a HIT pulse, 0 while CLR_B = 0 (clear wins), else held."""
    c = Cell("gt_hitlat_1", ["HIT", "CLR_B"], ["Q"])
    # OAI21: pull-down (HIT || qs) in series with CLR_B; pull-up HIT in series with qs,
    # in parallel with CLR_B
    c.m("n", "qb", "HIT", "xn", WN)
    c.m("n", "qb", "qs", "xn", WN)
    c.m("n", "xn", "CLR_B", "VSS", WN)
    c.m("p", "xp", "HIT", "VDD", WP)
    c.m("p", "qb", "qs", "xp", WP)
    c.m("p", "qb", "CLR_B", "VDD", WP)
    c.inv("qb", "qs")
    c.inv("qb", "Q", WNX, WPX)
    return c


def satb() -> Cell:
    """ENO = EN while the flag is clear; TC = 1 at a falling CLK edge sets the flag OVF
    (sticky, cleared asynchronously by RESET_B = 0) and ENO = 0 from then on."""
    c = Cell("gt_satb_1", ["EN", "TC", "CLK", "RESET_B"], ["ENO", "OVF"])
    c.inv("CLK", "cp", WNC, WPC)          # swapped clock phases: falling-edge flop
    c.inv("cp", "cn", WNC, WPC)
    c.tg("TC", "y", "s1", "s2")            # y = TC while Q = 0 ...
    c.m("p", "y", "s1", "VDD", WP)         # ... and 1 while Q = 1 (sticky)
    c.core("y", "OVF", wno=WNX, wpo=WPX, ngo=1)
    c.nand2("s1", "EN", "eb", "xe")        # ENO = EN & !Q
    c.inv("eb", "ENO", WNX, WPX)
    return c


CELLS = {
    "gt_tsbuf_2": tsbuf,
    "gt_cfglat_1": cfglat,
    "gt_colmux4_1": colmux4,
    "gt_hitlat_1": hitlat,
    "gt_satb_1": satb,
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
