"""Run every sign-off check on generated cells and write a short report.

    python3 -m gamma_tally.check [CELL ...] [--report build/reports/verification.md]

Per cell: kit DRC (extra rules on, no density) alone, between kit cells and in the
abutment array; kit LVS against the xschem netlist (a device-less cell is compared
abutted to gt_ckbuf_4, see verify.lvs.run_lvs_beside); XOR against every kit cell.
Expects build/gds/<cell>.gds and build/netlist/<cell>.spice (the Makefile makes them).
Exit 1 when any check fails, 2 when a tool fails.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .build import REPO, definitions
from .tech import KitError
from .verify import context, drc, lvs, xor

LVS_PARTNER = "gt_ckbuf_4"  # the device cell a filler is compared beside


def check_cell(name: str, build: Path) -> list[tuple[str, bool, str, float]]:
    """[(check, passed, detail, seconds)] for one cell."""
    gds = build / "gds" / f"{name}.gds"
    netlist = build / "netlist" / f"{name}.spice"
    for f in (gds, netlist):
        if not f.is_file():
            raise FileNotFoundError(f"{f} missing: run make first")
    rows = []
    for ctx, make in context.CONTEXTS.items():
        run_dir = build / "drc" / name / ctx
        run_dir.mkdir(parents=True, exist_ok=True)
        layout = run_dir / f"{name}_{ctx}.gds"
        top = make(str(gds), name, str(layout))
        res = drc.run_drc(str(layout), top, str(run_dir))
        detail = ", ".join(f"{k}: {v}" for k, v in sorted(res.counts.items()) if v) or "0 violations"
        rows.append((f"DRC {ctx}", res.total == 0, detail, res.seconds))
    run_dir = build / "lvs" / name
    if lvs.has_devices(str(netlist)):
        res = lvs.run_lvs(str(gds), name, str(netlist), str(run_dir))
        label = "LVS"
    else:
        partner = build / "gds" / f"{LVS_PARTNER}.gds"
        res = lvs.run_lvs_beside(str(gds), name, str(partner), LVS_PARTNER,
                                 str(build / "netlist" / f"{LVS_PARTNER}.spice"), str(run_dir))
        label = f"LVS beside {LVS_PARTNER}"
    rows.append((label, res.ok, "; ".join(res.problems) or "match", res.seconds))
    t0 = time.monotonic()
    hits, total, checked = xor.compare(str(gds), name)
    rows.append(("XOR vs kit", not hits, f"equal to {hits}" if hits else
                 f"differs from all {total} kit cells ({checked} of equal size compared)", time.monotonic() - t0))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--build", default=str(REPO / "build"))
    ap.add_argument("--report", default=None, help="default <build>/reports/verification.md")
    a = ap.parse_args(argv)
    build = Path(a.build)
    names = a.cells or list(definitions())
    lines = ["| cell | check | result | detail | seconds |", "|---|---|---|---|---|"]
    failed = False
    for name in names:
        try:
            rows = check_cell(name, build)
        except (drc.ToolError, FileNotFoundError, KitError) as exc:
            print(f"{name}: tool error: {exc}", file=sys.stderr)
            return 2
        for check, ok, detail, seconds in rows:
            failed |= not ok
            line = f"| {name} | {check} | {'pass' if ok else 'FAIL'} | {detail} | {seconds:.1f} |"
            print(line, flush=True)
            lines.append(line)
    report = Path(a.report) if a.report else build / "reports" / "verification.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print(f"report: {report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
