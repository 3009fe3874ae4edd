"""Schematic bench of gt_colmux4_1 (ngspice 45, kit models): every one of the 64 input
vectors at typ and slow, each output sampled before the next change, and the delays from
a data input and from each select beside the kit's sg13g2_mux4_1 (kit CDL, same load).

    python3 cells/gt_colmux4_1/bench/bench.py [--corners typ slow]
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from gamma_tally.bench import CLOAD, CORNERS, cell_subckt, deck, kit_subckt, parallel, ports, pwl, run_deck  # noqa: E402

CELL, KIT = "gt_colmux4_1", "sg13g2_mux4_1"
INPUTS = ["A0", "A1", "A2", "A3", "S0", "S1"]
PERIOD = 1.0e-9


def model(v):
    return v["A" + str(2 * v["S1"] + v["S0"])]


def vectors():
    """All 64 vectors in Gray order (one input changes per step, so every single-input
    change that matters is exercised)."""
    out = []
    for k in range(64):
        g = k ^ (k >> 1)
        out.append({p: (g >> i) & 1 for i, p in enumerate(INPUTS)})
    return out


def instance(which, sub):
    order = ports(sub, which)
    return f"X{which} " + " ".join({"VDD": "vdd", "VSS": "0"}.get(p, p.lower()) for p in order) + f" {which}\n"


def function(corner, which):
    vdd = CORNERS[corner][1]
    vec = vectors()
    sub = cell_subckt(CELL) if which == CELL else kit_subckt([KIT])
    body = ""
    for p in INPUTS:
        ev = [(k * PERIOD, vec[k][p]) for k in range(1, len(vec))]
        body += f"V{p} {p.lower()} 0 {pwl(ev, vdd, v0=vec[0][p])}\n"
    body += instance(which, sub) + f"CX x 0 {CLOAD}\n"
    for k in range(len(vec)):
        body += f".meas tran s{k} find v(x) at={(k + 0.9) * PERIOD:.5e}\n"
    res = run_deck(deck(corner, sub, body, len(vec) * PERIOD, step=10e-12))
    errors = []
    for k, v in enumerate(vec):
        got = res.get(f"s{k}")
        want = model(v)
        if got is None or not ((got > 0.8 * vdd) if want else (got < 0.2 * vdd)):
            errors.append(f"{which} {corner} {v}: want {want} got {got}")
    return errors


def delays(corner, which):
    """50-50 % delays (ps): A0 rise/fall to X (S=00), S0 and S1 each switching X."""
    vdd = CORNERS[corner][1]
    sub = cell_subckt(CELL) if which == CELL else kit_subckt([KIT])
    t = 1e-9
    ev = {"A0": [(t, 1), (3 * t, 0)], "A1": [(0.1e-9, 1)], "A2": [(0.1e-9, 1)], "A3": [(0.1e-9, 1)],
          "S0": [(5 * t, 1), (7 * t, 0)], "S1": [(9 * t, 1), (11 * t, 0)]}
    body = ""
    for p, e in ev.items():
        body += f"V{p} {p.lower()} 0 {pwl(e, vdd)}\n"
    body += instance(which, sub) + f"CX x 0 {CLOAD}\n"
    for name, pin, edge, n in (("a_r", "a0", "rise", 1), ("a_f", "a0", "fall", 1),
                               ("s0_r", "s0", "rise", 1), ("s0_f", "s0", "fall", 1),
                               ("s1_r", "s1", "rise", 1), ("s1_f", "s1", "fall", 1)):
        body += (f".meas tran {name} trig v({pin}) val={vdd / 2} {edge}={n} "
                 f"targ v(x) val={vdd / 2} cross={ {'a_r': 1, 'a_f': 2, 's0_r': 3, 's0_f': 4, 's1_r': 5, 's1_f': 6}[name] }\n")
    names = ("a_r", "a_f", "s0_r", "s0_f", "s1_r", "s1_f")
    res = run_deck(deck(corner, sub, body, 13e-9, step=10e-12), names)   # no crossing: None
    return {k: round(res[k] * 1e12, 1) if k in res else None for k in names}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", nargs="*", default=["typ", "slow"])
    args = ap.parse_args()
    jobs = [(c, w) for c in args.corners for w in (CELL, KIT)]
    errs = sum(parallel(function, jobs, workers=3), [])
    for e in errs:
        print("FAIL", e)
    print("function:", "PASS" if not errs else f"{len(errs)} errors", f"({len(vectors())} vectors x {args.corners})")
    for (c, w), d in zip(jobs, parallel(delays, jobs, workers=3)):
        print(c, w, d)
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
