"""gt_cntsh_<drive> bench: function at typ/slow/fast (one bit, and three bits chained CO -> T,
SI <- Q of the bit below), timing and energy against the kit's sg13g2_sdfrbpq_<drive> +
sg13g2_xor2_1 + sg13g2_and2_1 (D = Q ^ T, SCE = MODE, SCD = SI, CO = T & Q).
gt_cntsh_2's bench runs this file with CELL set to its own name.

    python3 cells/gt_cntsh_1/bench/bench.py            # function, all corners
    python3 cells/gt_cntsh_1/bench/bench.py --char     # + timing / energy table
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from gamma_tally import bench as B  # noqa: E402

CELL = globals().get("CELL") or Path(__file__).resolve().parents[1].name
KIT_FLOP = f"sg13g2_sdfrbpq_{CELL.rsplit('_', 1)[1]}"   # same drive as the cell
KIT = [KIT_FLOP, "sg13g2_xor2_1", "sg13g2_and2_1"]
KIT_BIT = ("Xff{i} {q} CLK d{i} RESET_B {si} MODE VDD VSS " + KIT_FLOP + "\n"
           "Xx{i} d{i} {q} {t} VDD VSS sg13g2_xor2_1\n"
           "Xa{i} {co} {t} {q} VDD VSS sg13g2_and2_1\n")


def step(q, i):
    return i["SI"] if i["MODE"] else q ^ i["T"]


def make():
    def dut():
        sub = B.cell_subckt(CELL)
        return sub + (".subckt dut CLK RESET_B MODE T SI Q CO VDD VSS\n"
                      f"X1 {' '.join(B.ports(sub, CELL))} {CELL}\n.ends\n")

    def ref():
        return B.kit_subckt(KIT) + (".subckt ref CLK RESET_B MODE T SI Q CO VDD VSS\n"
                                    + KIT_BIT.format(i=0, q="Q", si="SI", t="T", co="CO") + ".ends\n")

    return B.Bench(CELL, ["MODE", "T", "SI"], ["Q", "CO"], step=step,
                   out=lambda q, i: {"Q": q, "CO": q & i["T"]}, reset_state=0,
                   dut_text=dut, ref_text=ref)


def make_chain(n=3):
    """n bits: T0 = T, T(k+1) = CO(k); SI0 = SI, SI(k+1) = Q(k); CO = CO(n-1)."""
    qs = [f"Q{k}" for k in range(n)]

    def wrap(cell_line, name):
        s = f".subckt {name} CLK RESET_B MODE T SI {' '.join(qs)} CO VDD VSS\n"
        for k in range(n):
            t = "T" if k == 0 else f"c{k-1}"
            si = "SI" if k == 0 else f"Q{k-1}"
            co = "CO" if k == n - 1 else f"c{k}"
            s += cell_line(k, t, si, f"Q{k}", co)
        return s + ".ends\n"

    def dut():
        sub = B.cell_subckt(CELL)
        order = B.ports(sub, CELL)
        def line(k, t, si, q, co):
            m = {"CLK": "CLK", "RESET_B": "RESET_B", "MODE": "MODE", "T": t, "SI": si, "Q": q,
                 "CO": co, "VDD": "VDD", "VSS": "VSS"}
            return f"X{k} {' '.join(m[p] for p in order)} {CELL}\n"
        return sub + wrap(line, "dut")

    def ref():
        return B.kit_subckt(KIT) + wrap(
            lambda k, t, si, q, co: KIT_BIT.format(i=k, q=q, si=si, t=t, co=co), "ref")

    def stp(s, i):
        if i["MODE"]:
            return (i["SI"],) + s[:-1]
        out, t = [], i["T"]
        for q in s:
            out.append(q ^ t)
            t = t & q
        return tuple(out)

    def out(s, i):
        o, t = {}, i["T"]
        for k, q in enumerate(s):
            o[f"Q{k}"] = q
            t = t & q
        o["CO"] = t
        return o

    return B.Bench(CELL + "_chain", ["MODE", "T", "SI"], qs + ["CO"], step=stp, out=out,
                   reset_state=(0,) * n, dut_text=dut, ref_text=ref)


def v(m, t, si):
    return {"MODE": m, "T": t, "SI": si}


# one bit: count with T patterns, hold, shift 1/0, mode switches in both states
VECTORS = [v(0, 1, 0), v(0, 1, 1), v(0, 1, 0), v(0, 0, 1), v(0, 0, 0), v(1, 0, 1), v(1, 1, 1),
           v(1, 1, 0), v(1, 0, 1), v(0, 1, 0), v(0, 0, 1), v(1, 1, 0), v(0, 1, 1), v(0, 1, 0),
           v(1, 0, 1), v(1, 0, 1), v(0, 1, 0), v(0, 1, 0), v(0, 1, 1), v(1, 1, 1)]
# three bits: 9 counts (wraps past 7), hold, shift a pattern in, count on from it
CHAIN = ([v(0, 1, 0)] * 9 + [v(0, 0, 1)] * 2 + [v(1, 0, b) for b in (1, 0, 1)]
         + [v(0, 1, 0)] * 3 + [v(1, 1, 0)])
PERIOD = 3e-9
T0 = PERIOD


def resets(n):
    e = lambda k, f: T0 + k * PERIOD + f * PERIOD
    return [(0.4e-9, 1), (e(n - 13, 0.2), 0), (e(n - 11, 0.3), 1), (e(n - 6, 0.55), 0), (e(n - 5, 0.8), 1)]


def function(corners=("typ", "slow", "fast"), which="dut"):
    b, c = make(), make_chain()
    jobs = [(b, x, VECTORS, resets(len(VECTORS))) for x in corners] + \
           [(c, x, CHAIN, [(0.4e-9, 1), (T0 + 14.5 * PERIOD, 0), (T0 + 15.3 * PERIOD, 1)]) for x in corners]
    errs = B.parallel(lambda bb, x, vec, rs: bb.check_function(x, vec, rs, PERIOD, which), jobs)
    res = {x: [] for x in corners}
    for (bb, x, _, _), e in zip(jobs, errs):
        res[x] += [f"{bb.name}: {m}" for m in e]
    return res


def characterize(corners=("typ", "slow", "fast")):
    b = make()
    sc = [B.scenario(b, [v(0, 0, 0)], "T", 0, 1),               # count: Q 0 -> 1
          B.scenario(b, [v(0, 1, 0)], "T", 1, 0),               # count: Q 1 stays 1
          B.scenario(b, [v(1, 0, 0)], "SI", 0, 1, fixed={"MODE": 1}),
          B.scenario(b, [v(1, 0, 1)], "SI", 1, 0, fixed={"MODE": 1}),
          B.scenario(b, [v(0, 0, 1)], "MODE", 0, 1),            # hold 0 -> shift 1
          B.scenario(b, [v(1, 0, 0)], "MODE", 1, 0, fixed={"T": 1})]  # shift 0 -> count 1
    rise = B.scenario(b, [v(0, 0, 0)], "T", 0, 1)
    fall = B.scenario(b, [v(0, 1, 0)], "T", 0, 1)
    return B.characterize(b, sc, rise, fall, [v(0, 1, 0)], [v(0, 1, 0)] * 10, [v(0, 0, 0)] * 10,
                          corners=corners)


if __name__ == "__main__":
    res = function()
    for c, e in res.items():
        print(c, "PASS" if not e else "FAIL", *e[:10], sep="\n  " if e else " ")
    if "--char" in sys.argv:
        print(B.fmt_table(characterize()))
    sys.exit(1 if any(res.values()) else 0)
