"""gt_lfsrb_1 bench: function at typ/slow/fast, timing and energy against the kit's
sg13g2_sdfrbpq_1 + sg13g2_xor2_1 (D = A ^ B, SCE = MODE, SCD = A).

    python3 cells/gt_lfsrb_1/bench/bench.py            # function, all corners
    python3 cells/gt_lfsrb_1/bench/bench.py --char     # + timing / energy table
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from gamma_tally import bench as B  # noqa: E402

CELL = Path(__file__).resolve().parents[1].name


def make():
    def dut():
        sub = B.cell_subckt(CELL)
        return sub + (".subckt dut CLK RESET_B MODE A B Q VDD VSS\n"
                      f"X1 {' '.join(B.ports(sub, CELL))} {CELL}\n.ends\n")

    def ref():
        return B.kit_subckt(["sg13g2_sdfrbpq_1", "sg13g2_xor2_1"]) + (
            ".subckt ref CLK RESET_B MODE A B Q VDD VSS\n"
            "Xff Q CLK D RESET_B A MODE VDD VSS sg13g2_sdfrbpq_1\n"
            "Xx D A B VDD VSS sg13g2_xor2_1\n.ends\n")

    return B.Bench(CELL, ["MODE", "A", "B"], ["Q"],
                   step=lambda q, i: i["A"] if i["MODE"] else i["A"] ^ i["B"],
                   out=lambda q, i: {"Q": q}, reset_state=0, dut_text=dut, ref_text=ref)


def v(m, a, b):
    return {"MODE": m, "A": a, "B": b}


# every (MODE, A, B) combination, from both Q states, plus resets during clock activity
VECTORS = [v(0, 1, 0), v(0, 1, 1), v(0, 0, 1), v(0, 0, 0), v(0, 1, 0), v(1, 1, 1), v(1, 0, 1),
           v(1, 1, 0), v(1, 0, 0), v(0, 1, 1), v(0, 0, 1), v(1, 1, 1), v(0, 1, 1), v(0, 1, 0),
           v(1, 0, 0), v(1, 1, 0), v(0, 0, 1), v(0, 1, 0), v(0, 0, 0), v(1, 1, 1)]
PERIOD = 3e-9
T0 = PERIOD


def resets():
    e = lambda k, f: T0 + k * PERIOD + f * PERIOD
    return [(0.4e-9, 1), (e(7, 0.2), 0), (e(9, 0.3), 1), (e(14, 0.55), 0), (e(15, 0.8), 1)]


def function(corners=("typ", "slow", "fast"), which="dut"):
    b = make()
    errs = B.parallel(b.check_function, [(c, VECTORS, resets(), PERIOD, which) for c in corners])
    return dict(zip(corners, errs))


def characterize(corners=("typ", "slow", "fast")):
    b = make()
    sc = [B.scenario(b, [v(0, 0, 0)], "A", 0, 1), B.scenario(b, [v(0, 1, 0)], "A", 1, 0),
          B.scenario(b, [v(0, 1, 0)], "B", 0, 1), B.scenario(b, [v(0, 1, 1)], "B", 1, 0),
          B.scenario(b, [v(0, 1, 1)], "MODE", 0, 1), B.scenario(b, [v(1, 1, 1)], "MODE", 1, 0)]
    rise = B.scenario(b, [v(0, 0, 0)], "A", 0, 1)
    fall = B.scenario(b, [v(0, 1, 0)], "A", 1, 0)
    tog = [v(0, k % 2, 0) for k in range(10)]
    return B.characterize(b, sc, rise, fall, [v(0, 1, 0)], tog, [v(0, 0, 0)] * 10, corners=corners)


if __name__ == "__main__":
    res = function()
    for c, e in res.items():
        print(c, "PASS" if not e else "FAIL", *e[:10], sep="\n  " if e else " ")
    if "--char" in sys.argv:
        print(B.fmt_table(characterize()))
    sys.exit(1 if any(res.values()) else 0)
