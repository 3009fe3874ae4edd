"""Accuracy anchor: the same extraction and characterizer on kit cells, compared with the
kit's Liberty, table by table. Writes docs/accuracy.md.

    python3 -m gamma_tally.views.characterize.anchor [--corner typ --corner slow] [--out docs/accuracy.md]

Kit cells are copied from the kit GDS into build/anchor/ at run time; their functional
descriptions (ours) are in tests/cases/anchor/. Nothing of the kit's enters library/.
"""
from __future__ import annotations

import argparse
import json
import os
import statistics
import sys
import time
from pathlib import Path

from ...build import REPO
from ..extract import extract
from . import libparse
from .__main__ import cell_area, write_libraries
from .kit import corner as get_corner, kit_path
from .run import n_jobs

CASES = REPO / "tests" / "cases" / "anchor"
WORK = REPO / "build" / "anchor"
KINDS = ("delay", "transition", "power", "constraint", "capacitance", "leakage")
# % errors are taken against max(|kit value|, floor): a constraint of 2 ps or a near-zero
# energy would otherwise turn a 1 ps difference into hundreds of per cent
FLOOR = {"delay": 0.0, "transition": 0.0, "power": 0.0005, "constraint": 0.020, "capacitance": 0.0, "leakage": 0.0}


def kit_cells(names, out: Path) -> dict[str, Path]:
    import klayout.db as kdb
    src = kdb.Layout()
    src.read(str(kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
    out.mkdir(parents=True, exist_ok=True)
    paths = {}
    for n in names:
        if src.cell(n) is None:
            raise ValueError(f"kit GDS has no cell {n}")
        ly = kdb.Layout()
        ly.dbu = src.dbu
        ly.create_cell(n).copy_tree(src.cell(n))
        p = out / f"{n}.gds"
        ly.write(str(p))
        paths[n] = p
    return paths


def _grid(tab):
    """(rows, index_1, index_2) of a table group (indices None when absent)."""
    def idx(k):
        v = tab.attrs.get(k)
        return [float(x) for x in v[0].split(",")] if v else None
    return (libparse.values(tab), idx("index_1"), idx("index_2"))


def _interp(xs, ys, x):
    """Linear interpolation; None outside the table (no extrapolation is compared)."""
    if len(xs) == 1:
        return ys[0]
    if x is None or x < xs[0] - 1e-12 or x > xs[-1] + 1e-12 or any(y is None for y in ys):
        return None
    i = max(1, min(len(xs) - 1, next((k for k, v in enumerate(xs) if v >= x), len(xs) - 1)))
    x0, x1 = xs[i - 1], xs[i]
    return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - x0) / (x1 - x0)


def _on_grid(kit, ours):
    """Kit table values at our table's index points: the kit uses other load indices for
    some cells (sg13g2_ebufn_2: twice the loads plus the pin's own capacitance)."""
    rows, i1, i2 = kit
    _, j1, j2 = ours
    if (i1, i2) == (j1, j2) or j1 is None:
        return rows
    cols = [[_interp(i2, r, x) for x in j2] for r in rows] if i2 and j2 and i2 != j2 else rows
    if i1 != j1:
        cols = [[_interp(i1, [c[k] for c in cols], x) for k in range(len(cols[0]))] for x in j1]
    return cols


def _tables(cell):
    """{(kind, pin, related, type, name, when): rows} of one Liberty cell group."""
    res = {}
    for pin in cell.find("pin"):
        p = pin.args[0]
        for k in ("rise_capacitance", "fall_capacitance"):
            if k in pin.attrs and pin.attrs.get("direction") == "input":
                res[("capacitance", p, "", "", k, "")] = ([[float(pin.attrs[k])]], None, None)
        for t in pin.find("timing"):
            rel, tt = t.attrs.get("related_pin", ""), t.attrs.get("timing_type", "combinational")
            for tab in t.groups:
                kind = ("delay" if tab.kind.startswith("cell_") else "transition" if tab.kind.endswith("_transition")
                        else "constraint")
                res[(kind, p, rel, tt, tab.kind, "")] = _grid(tab)
        for ip in pin.find("internal_power"):
            if "when" in ip.attrs or "related_pin" not in ip.attrs:
                continue
            for tab in ip.groups:
                if tab.args and tab.args[0].startswith("POWER_7x7"):
                    res[("power", p, ip.attrs["related_pin"], "", tab.kind, "")] = _grid(tab)
    inputs = {p.args[0] for p in cell.find("pin") if p.attrs.get("direction") == "input"}
    outputs = {p.args[0] for p in cell.find("pin") if p.attrs.get("direction") == "output"}
    comb = not cell.find("ff") and not cell.find("latch")
    for lk in cell.find("leakage_power"):
        when = "&".join(t for t in lk.attrs.get("when", "").replace("*", "&").replace(" ", "").split("&")
                        if t.lstrip("!") in inputs or not comb)
        res[("leakage", "", "", "", "value", when)] = ([[float(lk.attrs["value"])]], None, None)
    return res


def compare(ours_lib: Path, kit_lib: Path, cells) -> list[dict]:
    ours = libparse.parse(ours_lib.read_text())
    kit = libparse.parse(kit_lib.read_text())
    rows = []
    for n in cells:
        a, b = _tables(ours.find("cell", n)[0]), _tables(kit.find("cell", n)[0])
        for key in sorted(a):
            if key not in b:
                rows.append(dict(cell=n, key=key, missing="kit"))
                continue
            va, vb = a[key][0], _on_grid(b[key], a[key])
            errs = []
            for ra, rb in zip(va, vb):
                for x, y in zip(ra, rb):
                    if y is None:
                        continue
                    errs.append(100 * (x - y) / max(abs(y), FLOOR[key[0]]) if (abs(y) or FLOOR[key[0]]) else 0.0)
            rows.append(dict(cell=n, key=key, errs=errs))
        for key in sorted(set(b) - set(a)):
            rows.append(dict(cell=n, key=key, missing="ours"))
    return rows


def summary(rows, kind):
    errs = [abs(e) for r in rows if "errs" in r and r["key"][0] == kind for e in r["errs"]]
    if not errs:
        return None
    return statistics.median(errs), max(errs), len(errs)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append")
    ap.add_argument("--out", default=str(REPO / "docs" / "accuracy.md"))
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--compare-only", action="store_true",
                    help="only compare the anchor Liberty files already in build/anchor/lib")
    a = ap.parse_args(argv)
    corners = a.corner or ["typ", "slow"]
    cases = sorted(CASES.glob("*.json"))
    names = a.cells or [p.stem for p in cases]
    t0 = time.time()
    if a.compare_only:
        libs = [WORK / "lib" / f"{get_corner(c).library_name('anchor')}.lib" for c in corners]
        wall = float((WORK / "lib" / "wall_s").read_text())
    else:
        gds = kit_cells(names, WORK / "gds")
        cells = []
        for n in names:
            net = extract(gds[n], n, WORK / "pex")
            cells.append((n, (CASES / f"{n}.json").read_text(), net, cell_area(gds[n], n)))
        libs = write_libraries(cells, corners, WORK / "lib", lib="anchor",
                               comment="kit cells characterized by gamma_tally (accuracy anchor only)")
        wall = time.time() - t0
        (WORK / "lib" / "wall_s").write_text(f"{wall:.0f}\n")
    out = ["# Accuracy anchor: our characterizer on kit cells vs the kit's Liberty", "",
           "Generated by `make anchor` (`python3 -m gamma_tally.views.characterize.anchor`): kit cells "
           f"{', '.join(names)} copied from the kit GDS, extracted with Magic (`views/extract.py`), "
           "characterized by `views/characterize` exactly as our own cells, and compared point by point "
           "with `sg13g2_stdcell_<corner>.lib`. Error = (ours - kit) / max(|kit|, floor) in %; floors: "
           + ", ".join(f"{k} {v:g}" for k, v in FLOOR.items() if v) + " (ns, pJ). "
           f"Run time {wall:.0f} s wall with JOBS={n_jobs()}.", ""]
    per_cell = {}
    for c, lib in zip(corners, libs):
        rows = compare(lib, get_corner(c).kit_liberty(), names)
        out += [f"## {c} ({get_corner(c).tag})", "", "| table kind | points | median abs error % | max abs error % |",
                "|---|---|---|---|"]
        for k in KINDS:
            s = summary(rows, k)
            if s:
                out.append(f"| {k} | {s[2]} | {s[0]:.1f} | {s[1]:.1f} |")
        out += ["", "Per cell (median / max abs error %):", "", "| cell | " + " | ".join(KINDS) + " |",
                "|---|" + "---|" * len(KINDS)]
        for n in names:
            cells_rows = [r for r in rows if r["cell"] == n]
            cols = []
            for k in KINDS:
                s = summary(cells_rows, k)
                cols.append(f"{s[0]:.1f} / {s[1]:.1f}" if s else "-")
            out.append(f"| {n} | " + " | ".join(cols) + " |")
        worst = sorted((max(abs(e) for e in r["errs"]), r) for r in rows if "errs" in r and r["key"][0] in ("delay", "transition"))[-8:]
        out += ["", "Largest delay/transition table errors:", ""]
        for e, r in reversed(worst):
            k = r["key"]
            out.append(f"- {r['cell']} {k[1]} <- {k[2]} {k[3]} {k[4]}: max {e:.1f} %, median {statistics.median(abs(x) for x in r['errs']):.1f} %")
        miss = [r for r in rows if "missing" in r]
        if miss:
            out += ["", "Tables only one side has:", ""]
            for r in miss:
                k = r["key"]
                out.append(f"- only in {'ours' if r['missing'] == 'kit' else 'kit'}: {r['cell']} {k[0]} {k[1]} <- {k[2]} {k[3]} {k[4]} {k[5]}".rstrip())
        out.append("")
    notes = CASES / "accuracy_notes.md"
    if notes.is_file():
        out += [notes.read_text().rstrip(), ""]
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(a.out).with_suffix(".tmp")
    tmp.write_text("\n".join(out))
    os.replace(tmp, a.out)
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
