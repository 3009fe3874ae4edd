"""Can OpenROAD's detailed router reach every signal pin of every cell of a LEF?

    python3 -m gamma_tally.pinaccess [--lef library/gamma_tally.lef] [--plan orfs|librelane|all]
                                     [--row-pairs N] [--cores N] [--cell NAME ...]

Every non-spacer MACRO is placed in every orientation a block can give it (N and FN on
rows whose bottom rail is VSS, FS and S on the others; a double-height cell, VSS at both
ends, in all four on a VSS row) and at every offset of its origin against the Metal2
tracks: 7 consecutive sites (sites are 0.48 um, ORFS's Metal2 tracks 0.42 um; ORFS's
detailed placement and `optimize_mirroring` give a cell any of these). Each signal pin has
a net of its own, instances stand apart. OpenROAD's `pin_access` (the first step of
detailed routing, where ORFS stops with DRT-0073) then runs on Metal2-Metal5 on one of
two track plans:

- `orfs`: the ORFS platform's make_tracks.tcl (Metal2 at 0.42 um), what `make column` uses;
- `librelane`: the kit's own LibreLane tracks.info (every layer at the tech LEF's pitches,
  Metal2 at 0.48 um: one offset per orientation, OpenROAD merges the rest).

Rows are 3.78 um and ORFS's Metal1 tracks 0.48 um, so the Metal1 offset changes from row
to row too: `--row-pairs 4` places on 8 rows (every offset of a block whose core starts
where this one does; about four times the time of the default single pair).

Prints every pin without an access point, with the orientations where it has none;
exits 1 when there is any, 2 when the check could not run. Deterministic: OpenROAD's pin
access does not depend on its thread count.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .orfs import REPO, flow_home
from .tech import kit_root

LEF = REPO / "library" / "gamma_tally.lef"
PLANS = ("orfs", "librelane")
SITE_W, ROW_H = 0.48, 3.78
X_OFFSETS = 7  # sites: 7 x 0.48 um runs through every residue modulo 0.42 um (ORFS Metal2)
GAP_SITES = 4  # empty sites between instances: each cell's access is judged on its own
# orientations by the rail at a row's bottom (kit rows: R0 has VSS at its bottom)
ON_VSS_ROW, ON_VDD_ROW = ("R0", "MY"), ("MX", "R180")
DEF_NAME = {"R0": "N", "MY": "FN", "MX": "FS", "R180": "S"}


def macros(lef_text: str) -> dict[str, dict[str, str]]:
    """{macro: {pin: INPUT|OUTPUT|INOUT}} of the signal pins, non-spacer macros only."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\n", lef_text, re.S | re.M):
        body = m.group(2)
        if re.search(r"CLASS CORE SPACER", body):
            continue
        pins = {}
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", body, re.S | re.M):
            if re.search(r"USE (POWER|GROUND)", p.group(2)):
                continue
            pins[p.group(1)] = re.search(r"DIRECTION (\w+)", p.group(2)).group(1)
        out[m.group(1)] = pins
    return out


def only(cells: dict[str, dict[str, str]], names, lef) -> dict[str, dict[str, str]]:
    """The entries of `cells` (from macros()) named in `names` (all if None); a name that is
    not a non-spacer macro of the LEF is an error."""
    if names is None:
        return cells
    names = sorted(set(names))
    missing = [n for n in names if n not in cells]
    if missing:
        raise ValueError(f"no non-spacer MACRO {', '.join(missing)} in {lef}")
    return {n: cells[n] for n in names}


def sizes(lef_text: str) -> dict[str, tuple[int, int]]:
    """{macro: (width in sites, height in rows)}."""
    out = {}
    for name, w, h in re.findall(r"^MACRO (\S+)\n.*?^\s*SIZE (\S+) BY (\S+) ;", lef_text, re.S | re.M):
        out[name] = (round(float(w) / SITE_W), round(float(h) / ROW_H))
    return out


def track_commands(plan: str) -> str:
    """make_tracks commands of a track plan (see the module text)."""
    if plan == "orfs":
        return (flow_home() / "platforms" / "ihp-sg13g2" / "make_tracks.tcl").read_text()
    if plan != "librelane":
        raise ValueError(f"unknown track plan {plan!r} (one of {', '.join(PLANS)})")
    info = kit_root() / "libs.tech" / "librelane" / "sg13g2_stdcell" / "tracks.info"
    if not info.is_file():
        raise ValueError(f"the kit's LibreLane track plan is missing: {info}")
    plan_of: dict[str, dict[str, tuple[str, str]]] = {}
    for line in info.read_text().splitlines():
        if line.strip():
            layer, axis, offset, pitch = line.split()
            plan_of.setdefault(layer, {})[axis.lower()] = (offset, pitch)
    return "".join(f"make_tracks {layer} -x_offset {p['x'][0]} -x_pitch {p['x'][1]} "
                   f"-y_offset {p['y'][0]} -y_pitch {p['y'][1]}\n" for layer, p in plan_of.items())


def placements(cells: dict[str, dict[str, str]], size: dict[str, tuple[int, int]], row_pairs: int = 1):
    """[(instance, cell, row, site, orientation)] covering every orientation and Metal2 track
    offset of every cell on `row_pairs` pairs of rows, and the number of sites a row needs."""
    if not isinstance(row_pairs, int) or not 1 <= row_pairs <= 4:
        raise ValueError(f"row_pairs={row_pairs!r}: 1 to 4 (4 pairs hold every Metal1 offset)")
    rows = 2 * row_pairs
    cursor = [GAP_SITES] * (rows + 1)
    out = []
    for cell in sorted(cells):
        w, h = size[cell]
        if h not in (1, 2):
            raise ValueError(f"{cell}: {h} rows high; only single and double height are placed")
        for row in range(rows):
            if h == 2 and row % 2:
                continue  # double height: VSS at both ends, so it sits on VSS rows only
            orients = ON_VSS_ROW + ON_VDD_ROW if h == 2 else ON_VSS_ROW if row % 2 == 0 else ON_VDD_ROW
            for orient in orients:
                for k in range(X_OFFSETS):
                    start = max(cursor[row], cursor[row + h - 1])
                    start += (k - start) % X_OFFSETS  # origin at site k modulo 7
                    out.append((f"i{len(out)}", cell, row, start, orient))
                    for r in range(row, row + h):
                        cursor[r] = start + w + GAP_SITES
    return out, max(cursor)


def netlist(cells: dict[str, dict[str, str]], placed) -> str:
    """Each instance's signal pins on nets of their own."""
    wires, insts = [], []
    for inst, cell, *_ in placed:
        conn = []
        for pin in cells[cell]:
            wires.append(f"{inst}_{pin}")
            conn.append(f".{pin}({inst}_{pin})")
        insts.append(f"  {cell} {inst} ({', '.join(conn)});")
    return ("module pa_top ();\n" + "".join(f"  wire {w};\n" for w in wires)
            + "\n".join(insts) + "\nendmodule\n")


def script(lef: Path, verilog: Path, placed, n_sites: int, tracks: str) -> str:
    plat = flow_home() / "platforms" / "ihp-sg13g2"
    margin = 10.0
    width = round(2 * margin + n_sites * SITE_W, 2)
    height = round(2 * margin + (max(p[2] for p in placed) + 2) * ROW_H, 2)
    place = "".join(
        f"place_at {inst} {row} {site} {orient}\n" for inst, _, row, site, orient in placed)
    return (
        f"read_lef {{{plat / 'lef' / 'sg13g2_tech.lef'}}}\n"
        f"read_lef {{{plat / 'lef' / 'sg13g2_stdcell.lef'}}}\n"
        f"read_lef {{{lef}}}\n"
        f"read_verilog {{{verilog}}}\nlink_design pa_top\n"
        f"initialize_floorplan -die_area \"0 0 {width} {height}\" "
        f"-core_area \"{margin} {margin} {width - margin} {height - margin}\" -site CoreSite\n"
        + tracks +
        "set block [ord::get_db_block]\n"
        "set rows [lsort -integer -index 1 [lmap r [$block getRows] "
        "{list $r [lindex [$r getOrigin] 1]}]]\n"
        "set dbu [$block getDbUnitsPerMicron]\n"
        "proc place_at {inst row site orient} {\n"
        "  global rows dbu block\n"
        "  set r [lindex $rows $row 0]\n"
        "  if {([$r getOrient] eq \"R0\") != ($orient in {R0 MY}) && "
        "[[[$block findInst $inst] getMaster] getHeight] == [[$r getSite] getHeight]} {\n"
        "    error \"row $row ([$r getOrient]) cannot take $inst in $orient\"\n"
        "  }\n"
        "  set o [$r getOrigin]\n"
        "  set x [expr {([lindex $o 0] + $site * [[$r getSite] getWidth]) / double($dbu)}]\n"
        "  set y [expr {[lindex $o 1] / double($dbu)}]\n"
        "  place_inst -name $inst -location [list $x $y] -orientation $orient -status FIRM\n"
        "}\n"
        + place +
        "set_routing_layers -signal Metal2-Metal5\n"
        "if {[catch {pin_access} err]} { puts \"PIN_ACCESS_FAILED $err\" }\n"
        "puts PIN_ACCESS_DONE\n")


def check_plan(lef: Path = LEF, plan: str = "orfs", row_pairs: int = 1,
               threads: int = 1, cells=None) -> dict[str, set[str]]:
    """{'cell/pin': orientations (DEF names) without an access point} on one track plan;
    `cells`: place only these macros of the LEF (all non-spacer macros if None)."""
    lef = Path(lef).resolve()
    if not lef.is_file():
        raise ValueError(f"LEF not found: {lef}")
    text = lef.read_text()
    cells = only(macros(text), cells, lef)
    if not cells:
        raise ValueError(f"no MACRO in {lef}")
    tracks = track_commands(plan)
    placed, n_sites = placements(cells, sizes(text), row_pairs)
    orient_of = {inst: (cell, orient) for inst, cell, _, _, orient in placed}
    with tempfile.TemporaryDirectory(prefix="pinaccess_") as tmp:
        tmp = Path(tmp)
        (tmp / "top.v").write_text(netlist(cells, placed))
        (tmp / "pa.tcl").write_text(script(lef, tmp / "top.v", placed, n_sites, tracks))
        r = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads",
                            str(threads), str(tmp / "pa.tcl")], capture_output=True, text=True, cwd=tmp)
    out = r.stdout + r.stderr
    bad = re.findall(r"No access point for (\S+?)/(\S+) \((\S+)\)", out)
    found: dict[str, set[str]] = {}
    for inst, pin, cell in bad:
        if orient_of.get(inst, (None,))[0] != cell:
            raise RuntimeError(f"pin access named {inst}/{pin} ({cell}), which was not placed as such")
        found.setdefault(f"{cell}/{pin}", set()).add(DEF_NAME[orient_of[inst][1]])
    ran = "Start pin access" in out and "PIN_ACCESS_DONE" in out and r.returncode == 0
    if not ran or ("PIN_ACCESS_FAILED" in out and not found):
        raise RuntimeError(f"pin access did not run through ({plan} tracks):\n{out[-1500:]}")
    return found


def check_plans(lef: Path = LEF, plans=PLANS, row_pairs: int = 1,
                cores: int = 2, cells=None) -> dict[str, dict[str, set[str]]]:
    """{plan: check_plan(...)}, one plan after the other, each on `cores` threads (the ORFS
    plan holds about 14 times the LibreLane plan's distinct instances)."""
    return {plan: check_plan(lef, plan, row_pairs, cores, cells) for plan in plans}


def check(lef: Path = LEF, plans=PLANS, row_pairs: int = 1, cores: int = 2, cells=None) -> list[str]:
    """'cell/pin' of every pin without an access point on any of the track plans, in any
    orientation, at any Metal2 offset (empty: all reachable)."""
    return sorted({pin for found in check_plans(lef, plans, row_pairs, cores, cells).values() for pin in found})


def start(out: Path, cores: int = 2, nice: int = 5) -> subprocess.Popen:
    """This check of library/gamma_tally.lef on both plans as a background process (its own
    process group), writing `out` (JSON, see main's --json) and its output beside it in
    `out`.log; the caller waits for it (a test that runs while others do)."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    cmd = ["nice", "-n", str(nice), sys.executable, "-m", "gamma_tally.pinaccess",
           "--cores", str(cores), "--json", str(out)]
    with open(out.with_suffix(".log"), "w") as log:
        return subprocess.Popen(cmd, cwd=REPO, stdout=log, stderr=subprocess.STDOUT,
                                start_new_session=True)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lef", type=Path, default=LEF)
    ap.add_argument("--plan", choices=PLANS + ("all",), default="all")
    ap.add_argument("--row-pairs", type=int, default=1)
    ap.add_argument("--cell", action="append", help="place only this macro (repeatable; default: all)")
    ap.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    ap.add_argument("--json", type=Path, help="also write {plan: {cell/pin: [orientations]}} here")
    a = ap.parse_args(argv)
    plans = PLANS if a.plan == "all" else (a.plan,)
    try:
        results = check_plans(a.lef, plans, a.row_pairs, a.cores, a.cell)
    except (ValueError, RuntimeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    if a.json:
        a.json.write_text(json.dumps({plan: {pin: sorted(o) for pin, o in sorted(found.items())}
                                      for plan, found in results.items()}, indent=1) + "\n")
    bad = 0
    for plan, found in results.items():
        for pin, orients in sorted(found.items()):
            print(f"no access point ({plan} tracks): {pin} in {' '.join(sorted(orients))}")
        print(f"{plan} tracks: {len(found)} pin(s) without access point in {a.lef}")
        bad += len(found)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
