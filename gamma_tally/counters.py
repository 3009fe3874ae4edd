"""Transistor-level definitions of the counter family (issue 4) and the xschem writer.

The device lists here are the source from which ``cells/<cell>/<cell>.sch`` is drawn
(``python3 -m gamma_tally.counters`` rewrites the schematics); the schematic is the
reference view afterwards: the LVS netlist and every bench are produced from the .sch.

Common flip-flop core (all cells): single CLK pin, two clock inverters (cn = !CLK,
cp = CLK); master transparent while CLK is low, slave while CLK is high.

  y  --TG(cn/cp)-- m1 --NAND(m1,RESET_B)--> m2 --TG(cp/cn)-- s1 --INV--> s2
  m1 <--clocked INV(m2), on while CLK high
  s1 <--clocked INV(s2) with RESET_B: PMOS pull-up in parallel, NMOS in series (on while CLK low)
  Q  = INV(s1) (output buffer; s1 = !Q, s2 = Q)

Async reset (RESET_B=0): the master NAND forces m2=1, the slave pull-up forces s1=1, so
Q=0 in either clock phase and stays 0 after release until the next rising edge.
Device names: MN*/MP*; widths in um, all l=0.13 um.
"""
from __future__ import annotations

import sys
from pathlib import Path

L = 0.13
# default widths (um)
WN, WP = 0.30, 0.42          # logic, transmission gates, feedback
WNC, WPC = 0.42, 0.62        # clock inverters
WNO, WPO = 0.74, 1.12        # Q output buffer, drive 1 (kit _1 output stage)


class Cell:
    def __init__(self, name, inputs, outputs):
        self.name = name
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        self.devs = []   # (name, type 'n'/'p', d, g, s, w, ng)
        self._n = {"n": 0, "p": 0}

    def m(self, typ, d, g, s, w, ng=1, tag=""):
        self._n[typ] += 1
        nm = f"M{typ.upper()}{self._n[typ]}{tag}"
        self.devs.append((nm, typ, d, g, s, w, ng))

    # ---- gates -------------------------------------------------------------------
    def inv(self, a, y, wn=WN, wp=WP, ng=1):
        self.m("p", y, a, "VDD", wp, ng)
        self.m("n", y, a, "VSS", wn, ng)

    def tg(self, a, b, gn, gp, wn=WN, wp=WP):
        """Transmission gate a<->b, on when gn=1 (gp=0)."""
        self.m("n", b, gn, a, wn)
        self.m("p", b, gp, a, wp)

    def nand2(self, a, b, y, x, wn=WN, wp=WP):
        """y = !(a & b); a is the input next to the output; x is the stack node."""
        self.m("p", y, a, "VDD", wp)
        self.m("p", y, b, "VDD", wp)
        self.m("n", y, a, x, wn)
        self.m("n", x, b, "VSS", wn)

    def nor2(self, a, b, y, x, wn=WN, wp=WPC):
        """y = !(a | b); a is the input next to the output (PMOS stack VDD-b-x-a-y)."""
        self.m("p", y, a, x, wp)
        self.m("p", x, b, "VDD", wp)
        self.m("n", y, a, "VSS", wn)
        self.m("n", y, b, "VSS", wn)

    def cinv(self, a, y, en, enb, xp, xn, wn=WN, wp=WP):
        """Clocked inverter y = !a while en=1 (enb=0); clock devices next to y."""
        self.m("p", xp, a, "VDD", wp)
        self.m("p", y, enb, xp, wp)
        self.m("n", y, en, xn, wn)
        self.m("n", xn, a, "VSS", wn)

    def and_pass(self, data, en, enb, y, wn=WN, wp=WP):
        """y = en & data: TG passes data while en, NMOS holds y low while !en (3T)."""
        self.tg(data, y, en, enb, wn, wp)
        self.m("n", y, enb, "VSS", wn)

    # ---- flop pieces -------------------------------------------------------------
    def clocks(self, pfx=""):
        self.inv("CLK", pfx + "cn", WNC, WPC)
        self.inv(pfx + "cn", pfx + "cp", WNC, WPC)

    def core(self, y, q, p="", c="", wno=WNO, wpo=WPO, ngo=2, keeper="rst_low"):
        """Master-slave with async active-low reset; data node y, output q.
        p: prefix of the internal nodes, c: prefix of the clock nodes.
        keeper: order of the slave keeper's series stacks (the same logic either way):
        "rst_low" P VDD-s2-cp-s1, N s1-cn-s2-RESET_B-VSS; "aligned" P VDD-cp-s2-s1,
        N s1-s2-cn-RESET_B-VSS, so that the keeper's three columns (gates s2, cp/cn,
        RESET_B) share diffusion in a row without a break."""
        cn, cp = c + "cn", c + "cp"
        m1, m2, s1, s2 = p + "m1", p + "m2", p + "s1", p + "s2"
        self.tg(y, m1, cn, cp)                                   # master input
        self.nand2(m1, "RESET_B", m2, p + "mx")                 # master forward + reset
        self.cinv(m2, m1, cp, cn, p + "mfp", p + "mfn")          # master keeper (CLK high)
        self.tg(m2, s1, cp, cn)                                  # slave input
        self.inv(s1, s2)                                         # slave forward
        # slave keeper (CLK low) with reset: pull-up || , NMOS in series
        if keeper == "aligned":
            self.m("p", p + "sfp", cp, "VDD", WP)
            self.m("p", s1, s2, p + "sfp", WP)
            self.m("p", s1, "RESET_B", "VDD", WP)
            self.m("n", s1, s2, p + "sf1", WN)
            self.m("n", p + "sf1", cn, p + "sf2", WN)
            self.m("n", p + "sf2", "RESET_B", "VSS", WN)
        else:
            self.m("p", p + "sfp", s2, "VDD", WP)
            self.m("p", s1, cp, p + "sfp", WP)
            self.m("p", s1, "RESET_B", "VDD", WP)
            self.m("n", s1, cn, p + "sf1", WN)
            self.m("n", p + "sf1", s2, p + "sf2", WN)
            self.m("n", p + "sf2", "RESET_B", "VSS", WN)
        self.inv(s1, q, wno, wpo, ngo)                           # output buffer

    # ---- xschem ------------------------------------------------------------------
    def sch(self) -> str:
        out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        k = 0
        pins = ([(p, "ipin") for p in self.inputs] + [(p, "opin") for p in self.outputs]
                + [("VDD", "iopin"), ("VSS", "iopin")])
        for i, (p, sym) in enumerate(pins):
            k += 1
            y = -400 + 50 * i
            out += [f"N -500 {y} -460 {y} {{\nlab={p}}}",
                    f"C {{devices/{sym}.sym}} -500 {y} 0 0 {{name=p{k} lab={p}}}"]
        cols = 8
        for i, (nm, typ, d, g, s, w, ng) in enumerate(self.devs):
            x = (i % cols) * 240
            y = (i // cols) * 180
            top, bot = (s, d) if typ == "p" else (d, s)
            bulk = "VDD" if typ == "p" else "VSS"
            for (x1, y1, x2, y2, lab, rot) in (
                    (x - 20, y, x - 60, y, g, "0 0"),
                    (x + 20, y - 30, x + 20, y - 60, top, "2 0"),
                    (x + 20, y + 30, x + 20, y + 60, bot, "2 0"),
                    (x + 20, y, x + 60, y, bulk, "2 0")):
                k += 1
                out += [f"N {x1} {y1} {x2} {y2} {{\nlab={lab}}}",
                        f"C {{devices/lab_pin.sym}} {x2} {y2} {rot} {{name=p{k} sig_type=std_logic lab={lab}}}"]
            model = f"sg13_lv_{'pmos' if typ == 'p' else 'nmos'}"
            out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={nm}\nl={L:.2f}u\n"
                       f"w={w:.2f}u\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        return "\n".join(out) + "\n"


# ======================================================================================
def tffr(drive=1) -> Cell:
    """Q <= Q ^ T on CLK rise; RESET_B async active low.
    XOR from the slave's own nodes without a T inverter: x is connected to s1 (=!Q) by an
    NMOS gated by T and to s2 (=Q) by a PMOS gated by T (x = T ? !Q : Q); a TG controlled by
    the slave (on while Q=0) passes T itself to x and restores the levels the single devices
    pass weakly (Q=0: x=T; Q=1: the NMOS passes 0, the PMOS passes 1, both strong)."""
    c = Cell(f"gt_tffr_{drive}", ["CLK", "RESET_B", "T"], ["Q"])
    c.clocks()
    c.m("n", "x", "T", "s1", WN)
    c.m("p", "x", "T", "s2", WP)
    c.tg("T", "x", "s1", "s2")
    c.core("x", "Q", ngo=2 * drive, wno=WNO * drive, wpo=WPO * drive)
    return c


def cntsh(drive=1) -> Cell:
    """MODE=0: Q <= Q ^ T; MODE=1: Q <= SI; CO = T & Q; RESET_B async."""
    c = Cell(f"gt_cntsh_{drive}", ["CLK", "RESET_B", "MODE", "T", "SI"], ["Q", "CO"])
    c.clocks()
    c.inv("T", "tb")                    # for the carry only
    c.inv("MODE", "mb")
    # count XOR as in tffr: x = T ? s1 (=!Q) : s2 (=Q), no T inverter in the XOR
    c.m("n", "x", "T", "s1", WN)
    c.m("p", "x", "T", "s2", WP)
    c.tg("T", "x", "s1", "s2")          # Q=0: x = T
    c.tg("x", "y", "mb", "MODE")        # count
    c.tg("SI", "y", "MODE", "mb")       # shift
    c.core("y", "Q", ngo=2 * drive, wno=WNO * drive, wpo=WPO * drive)  # keeper "aligned" did not route within 38 sites
    c.and_pass("Q", "T", "tb", "CO")
    return c


def lfsrb() -> Cell:
    """MODE=0: Q <= A ^ B; MODE=1: Q <= A; RESET_B async.
    XOR: x = B ? !A : A = an inverter of A supplied from B (PMOS source) and !B (NMOS
    source), plus a TG that passes A while B=0."""
    c = Cell("gt_lfsrb_1", ["CLK", "RESET_B", "MODE", "A", "B"], ["Q"])
    c.clocks()
    c.inv("B", "bb")
    c.inv("MODE", "mb")
    c.m("p", "x", "A", "B", WP)
    c.m("n", "x", "A", "bb", WN)
    c.tg("A", "x", "bb", "B")
    c.tg("x", "y", "mb", "MODE")
    c.tg("A", "y", "MODE", "mb")
    c.core("y", "Q")
    return c


def grayb() -> Cell:
    """Gray-code counter bit: MODE=0: Q <= Q ^ T; MODE=1: Q <= SI; RESET_B async;
    chain outputs TO = AI & Q, AO = AI & !Q (see cells/gt_grayb_1/NOTES.md for the chain:
    a parity bit first, then T(k+1) = TO(k), AI(k+1) = AO(k)).
    Count XOR as gt_tffr_1 / gt_cntsh_1 (no T inverter). The chain outputs are static
    gates with AI on gates only (no pass-gate path from AI to AO along a chain):
    aib = !AI, TO = NOR(aib, s1), AO = NOR(aib, Q) (s1 = !Q)."""
    c = Cell("gt_grayb_1", ["CLK", "RESET_B", "MODE", "T", "SI", "AI"], ["Q", "TO", "AO"])
    c.clocks()
    c.inv("MODE", "mb")
    c.m("n", "x", "T", "s1", WN)
    c.m("p", "x", "T", "s2", WP)
    c.tg("T", "x", "s1", "s2")          # Q=0: x = T
    c.tg("x", "y", "mb", "MODE")        # count
    c.tg("SI", "y", "MODE", "mb")       # shift
    c.core("y", "Q")
    c.inv("AI", "aib")
    c.nor2("s1", "aib", "TO", "tox")    # TO = AI & Q
    c.nor2("Q", "aib", "AO", "aox")     # AO = AI & !Q (Q, not s2: the block sits by the Q buffer)
    return c


def cnt2sh() -> Cell:
    """Two gt_cntsh bits: T0 = T, T1 = T & Q0, CO = T & Q0 & Q1; SI -> Q0 -> Q1."""
    c = Cell("gt_cnt2sh_1", ["CLK", "RESET_B", "MODE", "T", "SI"], ["Q0", "Q1", "CO"])
    c.clocks()
    c.inv("MODE", "mb")
    c.inv("T", "tb")
    # bit 0
    c.tg("a_s1", "a_x", "T", "tb")
    c.tg("a_s2", "a_x", "tb", "T")
    c.tg("a_x", "a_y", "mb", "MODE")
    c.tg("SI", "a_y", "MODE", "mb")
    c.core("a_y", "Q0", p="a_")
    c.and_pass("Q0", "T", "tb", "c0")
    c.inv("c0", "c0b")
    # bit 1
    c.tg("b_s1", "b_x", "c0", "c0b")
    c.tg("b_s2", "b_x", "c0b", "c0")
    c.tg("b_x", "b_y", "mb", "MODE")
    c.tg("Q0", "b_y", "MODE", "mb")
    c.core("b_y", "Q1", p="b_")
    c.and_pass("Q1", "c0", "c0b", "CO")
    return c


CELLS = {
    "gt_tffr_1": lambda: tffr(1),
    "gt_tffr_2": lambda: tffr(2),
    "gt_cntsh_1": lambda: cntsh(1),
    "gt_cntsh_2": lambda: cntsh(2),
    "gt_lfsrb_1": lfsrb,
    "gt_grayb_1": grayb,
    "gt_cnt2sh_1": cnt2sh,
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
