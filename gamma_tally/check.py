"""Run every sign-off check on generated cells and write a short report.

    python3 -m gamma_tally.check [CELL ...] [--report build/reports/verification.md]
    python3 -m gamma_tally.check --cell CELL [--run-dir build/check/CELL]
    python3 -m gamma_tally.check --merge build/check/*/result.json [--report ...]

Per cell: kit DRC (extra rules on, no density, one thread) alone, between kit cells and in
the abutment array; kit LVS against the xschem netlist (a device-less cell is compared
abutted to gt_ckbuf_4, see verify.lvs.run_lvs_beside); XOR against every kit cell.
Expects build/gds/<cell>.gds and build/netlist/<cell>.spice (the Makefile makes them).

`--cell` checks one cell in its own run folder (emptied first) and writes its rows to
`result.json` there, exit 0 whether the cell passes or fails (the verdict is in the file);
`--merge` joins such files into the report. `make check` runs one `--cell` per cell as its
own target (`make -jN` checks N cells at once), then `--merge`.
Exit 1 when any check fails, 2 when a tool fails or a result file is missing or malformed.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from .build import REPO, definitions
from .runs import ToolHung, fresh_dir
from .tech import KitError
from .verify import context, drc, lvs, xor

LVS_PARTNER = "gt_ckbuf_4"  # the device cell a filler is compared beside
HEADER = ["| cell | check | result | detail | seconds |", "|---|---|---|---|---|"]


def check_cell(name: str, build: Path, run_dir: Path | None = None) -> list[tuple[str, bool, str, float]]:
    """[(check, passed, detail, seconds)] for one cell; tool runs in `run_dir` (default
    <build>/check/<name>), which is emptied first."""
    gds = build / "gds" / f"{name}.gds"
    netlist = build / "netlist" / f"{name}.spice"
    for f in (gds, netlist):
        if not f.is_file():
            raise FileNotFoundError(f"{f} missing: run make first")
    run_dir = fresh_dir(run_dir or build / "check" / name)
    rows = []
    for ctx, make in context.CONTEXTS.items():
        ctx_dir = run_dir / "drc" / ctx
        ctx_dir.mkdir(parents=True)
        layout = ctx_dir / f"{name}_{ctx}.gds"
        top = make(str(gds), name, str(layout))
        res = drc.run_drc(str(layout), top, str(ctx_dir))
        detail = ", ".join(f"{k}: {v}" for k, v in sorted(res.counts.items()) if v) or "0 violations"
        rows.append((f"DRC {ctx}", res.total == 0, detail, res.seconds))
    lvs_dir = run_dir / "lvs"
    if lvs.has_devices(str(netlist)):
        res = lvs.run_lvs(str(gds), name, str(netlist), str(lvs_dir))
        label = "LVS"
    else:
        partner = build / "gds" / f"{LVS_PARTNER}.gds"
        res = lvs.run_lvs_beside(str(gds), name, str(partner), LVS_PARTNER,
                                 str(build / "netlist" / f"{LVS_PARTNER}.spice"), str(lvs_dir))
        label = f"LVS beside {LVS_PARTNER}"
    rows.append((label, res.ok, "; ".join(res.problems) or "match", res.seconds))
    t0 = time.monotonic()
    hits, total, checked = xor.compare(str(gds), name)
    rows.append(("XOR vs kit", not hits, f"equal to {hits}" if hits else
                 f"differs from all {total} kit cells ({checked} of equal size compared)", time.monotonic() - t0))
    return rows


def report_line(name: str, row) -> str:
    check, ok, detail, seconds = row
    return f"| {name} | {check} | {'pass' if ok else 'FAIL'} | {detail} | {seconds:.1f} |"


def write_result(path: Path, name: str, rows) -> None:
    """One cell's rows as JSON, written whole or not at all."""
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(json.dumps({"cell": name, "rows": [list(r) for r in rows]}, indent=1) + "\n")
    tmp.replace(path)


def read_result(path: Path) -> tuple[str, list]:
    """(cell, rows) of a result file; ValueError naming the file when it is not one."""
    try:
        data = json.loads(path.read_text())
        rows = [(str(c), bool(ok), str(d), float(s)) for c, ok, d, s in data["rows"]]
        name = data["cell"]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise ValueError(f"{path}: not a check result ({type(exc).__name__}: {exc}); "
                         "run its cell again (make check)") from exc
    if not rows:
        raise ValueError(f"{path}: no checks recorded for {name}")
    return name, rows


def write_report(lines: list[str], report: Path) -> None:
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(HEADER + lines) + "\n")
    print(f"report: {report}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--build", default=str(REPO / "build"))
    ap.add_argument("--report", default=None, help="default <build>/reports/verification.md")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--cell", help="check this one cell in its run folder, write result.json there")
    mode.add_argument("--merge", nargs="+", type=Path, metavar="RESULT", help="join result files into the report")
    ap.add_argument("--run-dir", type=Path, help="with --cell (default <build>/check/CELL)")
    a = ap.parse_args(argv)
    build = Path(a.build)
    report = Path(a.report) if a.report else build / "reports" / "verification.md"
    if a.merge:
        if a.cells:
            ap.error("--merge takes result files, not cells")
        try:
            results = [read_result(p) for p in a.merge]
        except ValueError as exc:
            print(f"error: {exc}", file=sys.stderr)
            return 2
        lines = [report_line(name, row) for name, rows in results for row in rows]
        write_report(lines, report)
        failed = [line for line in lines if "| FAIL |" in line]
        for line in failed:
            print(line)
        return 1 if failed else 0
    if a.cell:
        if a.cells:
            ap.error("--cell checks one cell")
        run_dir = a.run_dir or build / "check" / a.cell
        try:
            rows = check_cell(a.cell, build, run_dir)
        except (drc.ToolError, ToolHung, FileNotFoundError, ValueError) as exc:
            print(f"{a.cell}: tool error: {exc}", file=sys.stderr)
            return 2
        write_result(run_dir / "result.json", a.cell, rows)
        for row in rows:
            print(report_line(a.cell, row), flush=True)
        return 0
    names = a.cells or list(definitions())
    lines = []
    failed = False
    for name in names:
        try:
            rows = check_cell(name, build)
        except (drc.ToolError, ToolHung, FileNotFoundError, ValueError, KitError) as exc:
            print(f"{name}: tool error: {exc}", file=sys.stderr)
            return 2
        for row in rows:
            failed |= not row[1]
            line = report_line(name, row)
            print(line, flush=True)
            lines.append(line)
    write_report(lines, report)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
