"""gt_grayb_1 bench: function at typ/slow/fast (one bit, and a 3-bit Gray counter: a
parity bit and three Gray bits chained as in NOTES.md), timing and energy against the
kit's sg13g2_sdfrbpq_1 + sg13g2_xor2_1 (D = Q ^ T, SCE = MODE, SCD = SI) +
sg13g2_and2_1 (TO = AI & Q) + sg13g2_nor2b_1 (AO = !Q & AI).

    python3 cells/gt_grayb_1/bench/bench.py            # function, all corners
    python3 cells/gt_grayb_1/bench/bench.py --char     # + timing / energy table
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from gamma_tally import bench as B  # noqa: E402

CELL = Path(__file__).resolve().parents[1].name
KIT = ["sg13g2_sdfrbpq_1", "sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_nor2b_1"]
KIT_BIT = ("Xff{i} {q} CLK d{i} RESET_B {si} MODE VDD VSS sg13g2_sdfrbpq_1\n"
           "Xx{i} d{i} {q} {t} VDD VSS sg13g2_xor2_1\n"
           "Xa{i} {to} {ai} {q} VDD VSS sg13g2_and2_1\n"
           "Xn{i} {ao} {q} {ai} VDD VSS sg13g2_nor2b_1\n")


def step(q, i):
    return i["SI"] if i["MODE"] else q ^ i["T"]


def out1(q, i):
    return {"Q": q, "TO": q & i["AI"], "AO": (1 - q) & i["AI"]}


def make():
    def dut():
        sub = B.cell_subckt(CELL)
        return sub + (".subckt dut CLK RESET_B MODE T SI AI Q TO AO VDD VSS\n"
                      f"X1 {' '.join(B.ports(sub, CELL))} {CELL}\n.ends\n")

    def ref():
        return B.kit_subckt(KIT) + (".subckt ref CLK RESET_B MODE T SI AI Q TO AO VDD VSS\n"
                                    + KIT_BIT.format(i=0, q="Q", si="SI", t="T", ai="AI", to="TO",
                                                     ao="AO") + ".ends\n")

    return B.Bench(CELL, ["MODE", "T", "SI", "AI"], ["Q", "TO", "AO"], step=step, out=out1,
                   reset_state=0, dut_text=dut, ref_text=ref)


def chain_nets(n):
    """Per cell (P, G0..G(n-1)): dict pin -> net (NOTES.md chain)."""
    cells = [{"T": "EN", "AI": "EN", "SI": "SI", "Q": "P", "TO": "pto", "AO": "pao"}]
    for k in range(n):
        if k == 0:
            t, ai = "pao", "pto"
        elif k < n - 1:
            t, ai = f"to{k-1}", f"ao{k-1}"
        else:
            t, ai = cells[-1]["AI"], "VSS"        # top bit: T = AI of the bit below
        cells.append({"T": t, "AI": ai, "SI": "P" if k == 0 else f"G{k-1}", "Q": f"G{k}",
                      "TO": f"to{k}", "AO": f"ao{k}"})
    return cells


def make_chain(n=3):
    qs = ["P"] + [f"G{k}" for k in range(n)]
    nets = chain_nets(n)

    def wrap(line, name):
        s = f".subckt {name} CLK RESET_B MODE EN SI {' '.join(qs)} VDD VSS\n"
        return s + "".join(line(k, c) for k, c in enumerate(nets)) + ".ends\n"

    def dut():
        sub = B.cell_subckt(CELL)
        order = B.ports(sub, CELL)
        fixed = {"CLK": "CLK", "RESET_B": "RESET_B", "MODE": "MODE", "VDD": "VDD", "VSS": "VSS"}
        return sub + wrap(lambda k, c: f"X{k} {' '.join({**fixed, **c}[p] for p in order)} {CELL}\n",
                          "dut")

    def ref():
        return B.kit_subckt(KIT) + wrap(
            lambda k, c: KIT_BIT.format(i=k, q=c["Q"], si=c["SI"], t=c["T"], ai=c["AI"],
                                        to=c["TO"], ao=c["AO"]), "ref")

    def stp(s, i):
        if i["MODE"]:
            return (i["SI"],) + s[:-1]
        v = dict(zip(qs, s), EN=i["EN"], VSS=0)
        for c in nets:      # chain outputs from the present state
            v[c["TO"]] = v[c["AI"]] & v[c["Q"]]
            v[c["AO"]] = v[c["AI"]] & (1 - v[c["Q"]])
        return tuple(v[c["Q"]] ^ v[c["T"]] for c in nets)

    return B.Bench(CELL + "_chain", ["MODE", "EN", "SI"], qs, step=stp,
                   out=lambda s, i: dict(zip(qs, s)), reset_state=(0,) * (n + 1),
                   dut_text=dut, ref_text=ref)


def v(m, t, si, ai):
    return {"MODE": m, "T": t, "SI": si, "AI": ai}


def c(m, en, si):
    return {"MODE": m, "EN": en, "SI": si}


# one bit: count with T patterns, hold, shift 1/0, mode switches in both states, AI both ways
VECTORS = [v(0, 1, 0, 1), v(0, 1, 1, 0), v(0, 1, 0, 1), v(0, 0, 1, 1), v(0, 0, 0, 0),
           v(1, 0, 1, 1), v(1, 1, 1, 0), v(1, 1, 0, 1), v(1, 0, 1, 1), v(0, 1, 0, 0),
           v(0, 0, 1, 1), v(1, 1, 0, 1), v(0, 1, 1, 0), v(0, 1, 0, 1), v(1, 0, 1, 1),
           v(1, 0, 1, 0), v(0, 1, 0, 1), v(0, 1, 0, 1), v(0, 1, 1, 0), v(1, 1, 1, 1)]
# 3-bit Gray counter + parity: 9 counts (wraps past 100), hold, shift a state in
# (G2..G0 = 011 (Gray of 2) then its parity 0: SI order G2, G1, G0, P), count on from it
CHAIN = ([c(0, 1, 0)] * 9 + [c(0, 0, 1)] * 2 + [c(1, 0, b) for b in (0, 1, 1, 0)]
         + [c(0, 1, 0)] * 3 + [c(1, 1, 0)])
PERIOD = 3e-9
T0 = PERIOD


def resets(n):
    e = lambda k, f: T0 + k * PERIOD + f * PERIOD
    return [(0.4e-9, 1), (e(n - 13, 0.2), 0), (e(n - 11, 0.3), 1), (e(n - 6, 0.55), 0), (e(n - 5, 0.8), 1)]


def function(corners=("typ", "slow", "fast"), which="dut"):
    b, ch = make(), make_chain()
    jobs = [(b, x, VECTORS, resets(len(VECTORS))) for x in corners] + \
           [(ch, x, CHAIN, [(0.4e-9, 1), (T0 + 18.5 * PERIOD, 0), (T0 + 19.3 * PERIOD, 1)]) for x in corners]
    errs = B.parallel(lambda bb, x, vec, rs: bb.check_function(x, vec, rs, PERIOD, which), jobs)
    res = {x: [] for x in corners}
    for (bb, x, _, _), e in zip(jobs, errs):
        res[x] += [f"{bb.name}: {m}" for m in e]
    return res


def characterize(corners=("typ", "slow", "fast")):
    b = make()
    sc = [B.scenario(b, [v(0, 0, 0, 1)], "T", 0, 1),            # count: Q 0 -> 1
          B.scenario(b, [v(0, 1, 0, 1)], "T", 1, 0),            # count: Q 1 stays 1
          B.scenario(b, [v(1, 0, 0, 1)], "SI", 0, 1, fixed={"MODE": 1}),
          B.scenario(b, [v(1, 0, 1, 1)], "SI", 1, 0, fixed={"MODE": 1}),
          B.scenario(b, [v(0, 0, 1, 1)], "MODE", 0, 1),         # hold 0 -> shift 1
          B.scenario(b, [v(1, 0, 0, 1)], "MODE", 1, 0, fixed={"T": 1})]  # shift 0 -> count 1
    rise = B.scenario(b, [v(0, 0, 0, 1)], "T", 0, 1)
    fall = B.scenario(b, [v(0, 1, 0, 1)], "T", 0, 1)
    return B.characterize(b, sc, rise, fall, [v(0, 1, 0, 1)], [v(0, 1, 0, 1)] * 10,
                          [v(0, 0, 0, 1)] * 10, corners=corners)


if __name__ == "__main__":
    res = function()
    for k, e in res.items():
        print(k, "PASS" if not e else "FAIL", *e[:10], sep="\n  " if e else " ")
    if "--char" in sys.argv:
        print(B.fmt_table(characterize()))
    sys.exit(1 if any(res.values()) else 0)
