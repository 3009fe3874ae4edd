"""gt_tffr_1 bench: function at typ/slow/fast, timing and energy against the kit's
sg13g2_dfrbpq_1 + sg13g2_xor2_1 (D = Q ^ T), both simulated from their netlists.

    python3 cells/gt_tffr_1/bench/bench.py            # function, all corners
    python3 cells/gt_tffr_1/bench/bench.py --char     # + timing / energy table
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from gamma_tally import bench as B  # noqa: E402

CELL = Path(__file__).resolve().parents[1].name


def make():
    def dut():
        return B.cell_subckt(CELL) + (
            ".subckt dut CLK RESET_B T Q VDD VSS\n"
            f"X1 {' '.join(B.ports(B.cell_subckt(CELL), CELL))} {CELL}\n.ends\n")

    def ref():
        return B.kit_subckt(["sg13g2_dfrbpq_1", "sg13g2_xor2_1"]) + (
            ".subckt ref CLK RESET_B T Q VDD VSS\n"
            "Xff Q CLK D RESET_B VDD VSS sg13g2_dfrbpq_1\n"
            "Xx D Q T VDD VSS sg13g2_xor2_1\n.ends\n")

    return B.Bench(CELL, ["T"], ["Q"],
                   step=lambda q, i: q ^ i["T"], out=lambda q, i: {"Q": q},
                   reset_state=0, dut_text=dut, ref_text=ref)


# T per cycle: count sequences, T=0 holds, alternating T; resets during clock activity
TS = [1, 1, 1, 0, 0, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 0, 1, 1, 1, 1]
VECTORS = [{"T": t} for t in TS]
PERIOD = 3e-9
T0 = PERIOD


def resets():
    # low before start; release mid-low; assert during CLK high (edge 7), release during
    # CLK high two cycles later (edge 9 + 0.25 P), assert during CLK low, release in low
    e = lambda k, f: T0 + k * PERIOD + f * PERIOD
    return [(0.4e-9, 1), (e(7, 0.2), 0), (e(9, 0.3), 1), (e(14, 0.55), 0), (e(15, 0.8), 1)]


def function(corners=("typ", "slow", "fast"), which="dut"):
    b = make()
    jobs = [(c, VECTORS, resets(), PERIOD, which) for c in corners]
    errs = B.parallel(b.check_function, jobs)
    return {c: e for c, e in zip(corners, errs)}


def characterize(corners=("typ", "slow", "fast")):
    b = make()
    sc = [B.scenario(b, [{"T": 0}], "T", 0, 1),          # Q 0 -> 1
          B.scenario(b, [{"T": 1}], "T", 0, 1),          # Q 1 -> 0
          B.scenario(b, [{"T": 1}, {"T": 1}], "T", 1, 0),  # Q 0 stays 0
          B.scenario(b, [{"T": 1}], "T", 1, 0)]          # Q 1 stays 1 (hold: old T toggles)
    rise = B.scenario(b, [{"T": 0}], "T", 0, 1)
    fall = B.scenario(b, [{"T": 1}], "T", 0, 1)
    return B.characterize(b, sc, rise, fall, [{"T": 1}], [{"T": 1}] * 10, [{"T": 0}] * 10,
                          corners=corners)


if __name__ == "__main__":
    res = function()
    for c, e in res.items():
        print(c, "PASS" if not e else "FAIL", *e[:10], sep="\n  " if e else " ")
    if "--char" in sys.argv:
        print(B.fmt_table(characterize()))
    sys.exit(1 if any(res.values()) else 0)
