"""Sweep the P/N width ratio of both gt_ckbuf_4 stages with tests/cases/ckbuf_balance.spice.

Run from the repo root:  python3 tests/cases/ckbuf_balance_sweep.py [build/bench]
(ngspice through gamma_tally.ngspice: the kit's .spiceinit, one thread, errors raised).
Per-finger limits: PMOS <= 1.24 um, NMOS <= 0.86 um; fingers fixed (stage 1: 1, stage 2: 4).
NMOS per finger is held at 0.60 um while PMOS <= 1.24 um allows the ratio; beyond that
PMOS sits at 1.24 um and NMOS per finger is reduced.  Prints a table (ps).
RATIOS="1.9 2.0" sets the common ratio; an entry "R1:R2" gives stage 1 and stage 2
their own ratios (RATIOS="2.4:1.9 2.067:1.9").
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))   # run as a script from the checkout
from gamma_tally import ngspice  # noqa: E402

DECK = Path(__file__).with_name("ckbuf_balance.spice")
WP_MAX, WN_MAX, WN_NOM = 1.24, 0.86, 0.60


def run(run_dir: Path, wn1, wp1, wn2, wp2):
    text = DECK.read_text()
    text = re.sub(r"^\.param wn1=.*$",
                  f".param wn1={wn1:.3f}u wp1={wp1:.3f}u wn2={wn2:.3f}u wp2={wp2:.3f}u",
                  text, count=1, flags=re.M)
    out = ngspice.run(text, "ckbuf_balance_sweep", run_dir=run_dir).log
    m = re.search(r"RESULT (.*)", out)
    if not m:
        raise RuntimeError(f"no RESULT line for {wn1} {wp1} {wn2} {wp2}:\n{out[-2000:]}")
    return {k: float(v) * 1e12 for k, v in (kv.split("=") for kv in m.group(1).split())}


def sizes(ratio):
    """Per-finger (Wn, Wp) in um for a P/N ratio within the per-finger limits."""
    wn = min(WN_NOM, WP_MAX / ratio)
    wp = ratio * wn
    assert wn <= WN_MAX + 1e-9 and wp <= WP_MAX + 1e-9
    return wn, wp


def main():
    run_dir = Path(sys.argv[1] if len(sys.argv) > 1 else "build/bench")
    ratios = os.environ.get(
        "RATIOS", "1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.0667 2.2 2.4 2.6").split()
    print(f"{'P/N 1':>6} {'P/N 2':>6} {'Wn1':>5} {'Wp1':>5} {'Wn2/f':>5} {'Wp2/f':>5} {'tpLH':>7} {'tpHL':>7} {'dDel%':>6} "
          f"{'trise':>7} {'tfall':>7} {'dTr%':>6}")
    for entry in ratios:
        r1, _, r2 = entry.partition(":")
        r1 = float(r1)
        r2 = float(r2) if r2 else r1
        wn1, wp1 = sizes(r1)
        wn, wp = sizes(r2)
        res = run(run_dir, wn1, wp1, 4 * wn, 4 * wp)
        dd = 100 * (res["tplh"] - res["tphl"]) / max(res["tplh"], res["tphl"])
        dt = 100 * (res["trise"] - res["tfall"]) / max(res["trise"], res["tfall"])
        print(f"{r1:6.3f} {r2:6.3f} {wn1:5.3f} {wp1:5.3f} {wn:5.3f} {wp:5.3f} {res['tplh']:7.1f} {res['tphl']:7.1f} {dd:+6.1f} "
              f"{res['trise']:7.1f} {res['tfall']:7.1f} {dt:+6.1f}", flush=True)


if __name__ == "__main__":
    main()
