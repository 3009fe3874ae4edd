"""gt_tffr_1 bench: function at typ/slow/fast, timing and energy against the kit's
sg13g2_dfrbpq_1 + sg13g2_xor2_1 (D = Q ^ T), both simulated from their netlists.

    python3 cells/gt_tffr_1/bench/bench.py            # function, all corners
    python3 cells/gt_tffr_1/bench/bench.py --char     # + timing / energy table
    python3 cells/gt_tffr_1/bench/bench.py --char --pex build/pex/gt_tffr_1_pex.spice --corners typ slow

Default: the cell's schematic and the kit pair's CDL (no parasitics). --pex: the cell's
extracted netlist (make build/pex/gt_tffr_1_pex.spice) and the kit pair extracted from the
kit's layout by the same Magic extraction; the table then also gives the sites (cell: the
GDS beside the extraction, build/gds/gt_tffr_1.gds by default) and the worst setup.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from gamma_tally import bench as B  # noqa: E402

CELL = Path(__file__).resolve().parents[1].name
KIT = ["sg13g2_dfrbpq_1", "sg13g2_xor2_1"]


def make(pex=None):
    def dut():
        sub = B.pex_subckt(pex, CELL) if pex else B.cell_subckt(CELL)
        return sub + ".subckt dut CLK RESET_B T Q VDD VSS\n" + B.call("1", sub, CELL) + ".ends\n"

    def ref():
        sub = B.kit_pex_subckt(KIT) if pex else B.kit_subckt(KIT)
        return sub + (".subckt ref CLK RESET_B T Q VDD VSS\n" + B.call("ff", sub, KIT[0])
                      + B.call("x", sub, KIT[1], {"X": "D", "A": "Q", "B": "T"}) + ".ends\n")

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


def function(corners=("typ", "slow", "fast"), which="dut", pex=None):
    b = make(pex)
    jobs = [(c, VECTORS, resets(), PERIOD, which) for c in corners]
    errs = B.parallel(b.check_function, jobs)
    return {c: e for c, e in zip(corners, errs)}


def characterize(corners=("typ", "slow", "fast"), pex=None):
    b = make(pex)
    sc = [B.scenario(b, [{"T": 0}], "T", 0, 1),          # Q 0 -> 1
          B.scenario(b, [{"T": 1}], "T", 0, 1),          # Q 1 -> 0
          B.scenario(b, [{"T": 1}, {"T": 1}], "T", 1, 0),  # Q 0 stays 0
          B.scenario(b, [{"T": 1}], "T", 1, 0)]          # Q 1 stays 1 (hold: old T toggles)
    rise = B.scenario(b, [{"T": 0}], "T", 0, 1)
    fall = B.scenario(b, [{"T": 1}], "T", 0, 1)
    return B.characterize(b, sc, rise, fall, [{"T": 1}], [{"T": 1}] * 10, [{"T": 0}] * 10,
                          corners=corners)


def with_layout(table, gds):
    """The table with the sites (cell: gds; kit pair: the kit's layout) and the worst setup."""
    kit_gds = B.kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    n = {"dut": B.sites(gds, CELL), "ref": sum(B.sites(kit_gds, k) for k in KIT)}
    out = {}
    for c, ws in table.items():
        out[c] = {}
        for w, r in ws.items():
            setups = [v for k, v in r.items() if k.startswith("setup_")]
            worst = None if None in setups else max(setups)
            out[c][w] = {"sites": n[w], **{k: v for k, v in r.items() if k.startswith("tcq_")},
                         "setup_worst": worst, **r}
    return out


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--char", action="store_true", help="timing / energy table")
    ap.add_argument("--pex", help="the cell's extracted netlist (kit pair: extracted from the kit's layout)")
    ap.add_argument("--gds", help=f"the layout of --pex (default build/gds/{CELL}.gds)")
    ap.add_argument("--corners", nargs="*", default=["typ", "slow", "fast"])
    a = ap.parse_args()
    gds = Path(a.gds or B.REPO / "build" / "gds" / f"{CELL}.gds")
    if a.pex and gds.stat().st_mtime > Path(a.pex).stat().st_mtime:
        sys.exit(f"{a.pex} is older than {gds}: extract again (make {a.pex})")
    res = function(a.corners, pex=a.pex)
    for c, e in res.items():
        print(c, "PASS" if not e else "FAIL", *e[:10], sep="\n  " if e else " ")
    if a.char and a.pex:
        print(f"cell: {a.pex} ({gds}); kit pair: {' + '.join(KIT)} extracted from the kit's layout")
        print(B.fmt_table(with_layout(characterize(a.corners, pex=a.pex), gds)))
    elif a.char:
        print(B.fmt_table(characterize(a.corners)))
    sys.exit(1 if any(res.values()) else 0)
