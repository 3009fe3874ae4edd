"""Schematic bench of gt_hitlat_1 (ngspice 45, kit models), typ and slow:

* function: a sequence covering set by a HIT pulse, hold, clear, HIT while clear is
  active (clear wins, Q stays 0 during and after), release of clear while HIT is still
  high (Q sets), release of HIT while clear is active (Q stays 0), both released together;
* the shortest HIT pulse that sets Q (binary search on the pulse width);
* HIT -> Q and CLR_B -> Q delays beside the kit's sg13g2_dllrq_1 (GATE_N = !HIT, D = 1,
  RESET_B = CLR_B: the same function as a latch) and the cheaper NAND-based SR latch
  (two sg13g2_nand2_1, active-low set S_B = !HIT driven directly, reset R_B = CLR_B,
  Q on the set NAND's output; no clear dominance).

    python3 cells/gt_hitlat_1/bench/bench.py
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from gamma_tally.bench import CLOAD, CORNERS, cell_subckt, deck, kit_subckt, parallel, ports, pwl, run_deck  # noqa: E402

CELL = "gt_hitlat_1"
NS = 1e-9

# (time ns, HIT, CLR_B) events; the expected Q is sampled just before each next event
SEQ = [(0.0, 0, 0), (2, 0, 1), (4, 1, 1), (4.6, 0, 1), (6, 0, 0), (8, 0, 1), (10, 1, 1), (12, 1, 0),
       (14, 0, 0), (16, 1, 0), (18, 1, 1), (20, 0, 1), (22, 1, 1), (23, 1, 0), (25, 0, 0),
       (27, 0, 1), (29, 1, 1), (29.5, 1, 0), (31, 0, 1), (33, 1, 1), (33.6, 0, 1), (35, 0, 1)]


def expected():
    q, out = 0, []
    for _, hit, clrb in SEQ:
        q = 0 if not clrb else (1 if hit else q)
        out.append(q)
    return out


def dut(which):
    if which == CELL:
        sub = cell_subckt(CELL)
        order = ports(sub, CELL)
        inst = "Xd " + " ".join({"HIT": "hit", "CLR_B": "clrb", "Q": "q", "VDD": "vdd", "VSS": "0"}[p] for p in order) + f" {CELL}\n"
    elif which == "dllrq":
        sub = kit_subckt(["sg13g2_dllrq_1"])
        order = ports(sub, "sg13g2_dllrq_1")
        inst = "Xd " + " ".join({"GATE_N": "hitb", "D": "vdd", "RESET_B": "clrb", "Q": "q", "VDD": "vdd", "VSS": "0"}[p] for p in order) + " sg13g2_dllrq_1\n"
    else:   # NAND SR: Q = NAND(S_B, QN), QN = NAND(R_B, Q); S_B = !HIT from an ideal source
        sub = kit_subckt(["sg13g2_nand2_1"])
        order = ports(sub, "sg13g2_nand2_1")
        m1 = {"A": "hitb", "B": "qn", "Y": "q", "VDD": "vdd", "VSS": "0"}
        m2 = {"A": "clrb", "B": "q", "Y": "qn", "VDD": "vdd", "VSS": "0"}
        inst = ("Xd " + " ".join(m1[p] for p in order) + " sg13g2_nand2_1\n"
                + "Xe " + " ".join(m2[p] for p in order) + " sg13g2_nand2_1\n")
    return sub, inst


def sources(events, vdd):
    hit = pwl([(t * NS, h) for t, h, _ in events[1:]], vdd, v0=events[0][1])
    clr = pwl([(t * NS, c) for t, _, c in events[1:]], vdd, v0=events[0][2])
    hitb = pwl([(t * NS, 1 - h) for t, h, _ in events[1:]], vdd, v0=1 - events[0][1])
    return f"VH hit 0 {hit}\nVC clrb 0 {clr}\nVHB hitb 0 {hitb}\n"


def function(corner):
    vdd = CORNERS[corner][1]
    sub, inst = dut(CELL)
    body = sources(SEQ, vdd) + inst + f"CQ q 0 {CLOAD}\n"
    ts = [SEQ[k + 1][0] - 0.1 for k in range(len(SEQ) - 1)] + [SEQ[-1][0] + 1.5]
    for k, t in enumerate(ts):
        body += f".meas tran s{k} find v(q) at={t * NS:.5e}\n"
    res = run_deck(deck(corner, sub, body, (SEQ[-1][0] + 2) * NS, step=10e-12))
    errs = []
    for k, (t, want) in enumerate(zip(ts, expected())):
        got = res.get(f"s{k}")
        if got is None or not ((got > 0.8 * vdd) if want else (got < 0.2 * vdd)):
            errs.append(f"{corner} t={t}ns: want {want} got {got}")
    return errs


def sets(corner, width_ps, edge_ps=20.0):
    """Whether a HIT pulse of width_ps (50 %-50 %) with edge_ps 0-100 % ramps sets Q."""
    vdd = CORNERS[corner][1]
    sub, inst = dut(CELL)
    t0, e, w = 2e-9, edge_ps * 1e-12, width_ps * 1e-12
    hit = f"pwl(0 0 {t0:.5e} 0 {t0 + e:.5e} {vdd} {t0 + w:.5e} {vdd} {t0 + w + e:.5e} 0)"
    body = f"VH hit 0 {hit}\nVC clrb 0 pwl(0 0 1e-9 0 1.05e-9 {vdd})\nVHB hitb 0 0\n" + inst + f"CQ q 0 {CLOAD}\n"
    body += f".meas tran f find v(q) at={5 * NS:.5e}\n"
    res = run_deck(deck(corner, sub, body, 5.2 * NS, step=2e-12))
    return res.get("f", 0) > 0.8 * vdd


def min_pulse(corner):
    lo, hi = 20.0, 400.0
    for _ in range(7):
        mid = (lo + hi) / 2
        if sets(corner, mid):
            hi = mid
        else:
            lo = mid
    return round(hi, 1)


def delays(corner, which):
    vdd = CORNERS[corner][1]
    sub, inst = dut(which)
    ev = [(0.0, 0, 0), (1, 0, 1), (2, 1, 1), (3, 0, 1), (5, 0, 0), (7, 0, 1)]
    body = sources(ev, vdd) + inst + f"CQ q 0 {CLOAD}\n"
    body += f".meas tran hit_q trig v(hit) val={vdd / 2} rise=1 targ v(q) val={vdd / 2} rise=1\n"
    body += f".meas tran clr_q trig v(clrb) val={vdd / 2} fall=1 targ v(q) val={vdd / 2} fall=1\n"
    res = run_deck(deck(corner, sub, body, 8 * NS, step=5e-12), ("hit_q", "clr_q"))   # no crossing: None
    return {k: round(res[k] * 1e12, 1) if k in res else None for k in ("hit_q", "clr_q")}


def main():
    corners = ["typ", "slow"]
    errs = sum(parallel(function, [(c,) for c in corners], workers=2), [])
    for e in errs:
        print("FAIL", e)
    print("function:", "PASS" if not errs else f"{len(errs)} errors", f"({len(SEQ)} events x {corners})")
    for c, mp in zip(corners, parallel(min_pulse, [(c,) for c in corners], workers=2)):
        print(c, "minimum HIT pulse that sets Q (ps, 50 %-50 %, 20 ps edges):", mp)
    jobs = [(c, w) for c in corners for w in (CELL, "dllrq", "nandsr")]
    for (c, w), d in zip(jobs, parallel(delays, jobs, workers=3)):
        print(c, w, d)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
