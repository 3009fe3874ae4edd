"""Block sign-off: ORFS place and route, then OpenSTA, kit DRC and kit LVS.

    python3 -m gamma_tally.signoff every_cell [--variant V --netlist FILE] [--cores N] [--skip-flow]
    python3 -m gamma_tally.signoff pixel_column --variant mixed --skip-flow

(default: variant `run`, netlist flow/DESIGN/DESIGN.v; `make every-cell` signs off the
every-cell block; `make column` signs off both pixel columns, which `gamma_tally.orfs`
routed with --rtl, with --skip-flow)

1. ORFS (gamma_tally.orfs) places and routes the netlist to the final GDS, which ORFS
   merges from the kit's cell GDS and ours (built by `make gds`), in build/flow/DESIGN/VARIANT
   emptied first; --skip-flow takes the final GDS already there;
2. OpenROAD extracts the routed parasitics (the platform's RCX rules) and writes the
   routed netlist as CDL (`write_cdl`, masters: the kit's CDL and our xschem LVS netlists
   from `make netlists`);
3. OpenSTA reads the kit's Liberty and ours, the routed Verilog, the SDC and the SPEF:
   worst setup/hold slack and the worst paths;
4. the kit's KLayout DRC (`run_drc.py --no_density`, extra rules on) on the final GDS and
   the kit's LVS (`run_lvs.py`) against the CDL, judged by gamma_tally.verify.

Writes build/flow/DESIGN/VARIANT/signoff.json and signoff.md; exit 0 only when DRC is
clean, LVS matches, the setup and hold slacks are not negative, every gamma-tally instance
sits on its row's rails and (the every-cell block; --every-cell for another design) every
row cell of library/gamma_tally.lef is in the routed netlist.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

from . import orfs
from .runs import fresh_dir, pool_size, run_guarded
from .tech import KitError, kit_root
from .verify import drc as vdrc
from .verify import lvs as vlvs

REPO = orfs.REPO


def kit_dir() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell"


def our_cells() -> list[str]:
    return orfs.lef_macros(REPO / "library" / "gamma_tally.lef")


def row_cells(lef: Path | None = None) -> list[str]:
    """Every MACRO of the library's LEF that is a row cell, i.e. not CLASS CORE SPACER (a filler)."""
    text = (lef or REPO / "library" / "gamma_tally.lef").read_text()
    return [name for name, cls in re.findall(r"^MACRO (\S+)\n(?:.*\n)*?\s*CLASS ([^;]*);", text, re.M)
            if cls.split() != ["CORE", "SPACER"]]


def cdl_masters(netlist_dir: Path) -> list[Path]:
    masters = [kit_dir() / "cdl" / "sg13g2_stdcell.cdl"]
    for cell in our_cells():
        f = netlist_dir / f"{cell}.spice"
        if not f.is_file():
            raise orfs.FlowError(f"LVS netlist of {cell} missing: {f} (run make netlists)")
        masters.append(f)
    return masters


def openroad(script: str, work: Path, name: str) -> str:
    tcl = work / f"{name}.tcl"
    tcl.write_text(script)
    r = run_guarded(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], tool=f"openroad ({tcl.name})",
                    guard_s=900, error=orfs.FlowError, capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise orfs.FlowError(f"openroad {tcl} failed:\n{(r.stdout + r.stderr)[-1500:]}")
    return r.stdout


def extract_and_cdl(p: dict, out: Path, masters: list[Path]) -> tuple[Path, Path]:
    """SPEF of the routed block and its CDL (top circuit only), from 6_final.odb."""
    odb = p["results"] / "6_final.odb"
    rules = orfs.flow_home() / "platforms" / "ihp-sg13g2" / "IHP_rcx_patterns.rules"
    spef, cdl = out / "final.spef", out / "final_top.cdl"
    openroad(f"read_db {{{odb}}}\n"
             "define_process_corner -ext_model_index 0 X\n"
             f"extract_parasitics -ext_model_file {{{rules}}}\n"
             f"write_spef {{{spef}}}\n"
             f"write_cdl -masters {{{' '.join(str(m) for m in masters)}}} -include_fillers {{{cdl}}}\n",
             out, "extract_cdl")
    return spef, cdl


def lvs_netlist(top_cdl: Path, masters: list[Path], out: Path, design: str = "every_cell") -> Path:
    """One netlist for the kit deck: the masters' subcircuits, then the routed top."""
    text = [f"* routed top {top_cdl.name} with its masters (kit CDL, gamma-tally LVS netlists)\n"]
    for m in masters:
        text.append(f"* ---- {m.name}\n" + m.read_text() + "\n")
    text.append(top_cdl.read_text())
    f = out / f"{design}_lvs.cdl"
    f.write_text("".join(text))
    return f


def sta(p: dict, spef: Path, out: Path, design: str = "every_cell") -> dict:
    """OpenSTA on the routed netlist with the kit's Liberty and ours; worst slacks."""
    libs = [kit_dir() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib", REPO / "library" / "gamma_tally_typ_1p20V_25C.lib"]
    rpt = out / "sta.rpt"
    script = "".join(f"read_liberty {{{l}}}\n" for l in libs)
    script += (f"read_verilog {{{p['results'] / '6_final.v'}}}\nlink_design {design}\n"
               f"read_sdc {{{p['results'] / '6_final.sdc'}}}\nset_propagated_clock [all_clocks]\n"
               f"read_spef {{{spef}}}\n"
               "report_checks -path_delay max -fields {slew cap input_pins} -digits 3\n"
               "report_checks -path_delay min -digits 3\n"
               "report_check_types -max_slew -max_capacitance -violators\n"
               "puts \"WORST_SETUP [sta::format_time [sta::worst_slack_cmd max] 4]\"\n"
               "puts \"WORST_HOLD [sta::format_time [sta::worst_slack_cmd min] 4]\"\n"
               "set refs {}\nforeach c [get_cells *] { lappend refs [get_property $c ref_name] }\n"
               "puts \"CELLS [join [lsort -unique $refs] { }]\"\n"
               "exit\n")
    (out / "sta.tcl").write_text(script)
    r = run_guarded(["sta", "-no_init", "-no_splash", "-exit", str(out / "sta.tcl")], tool="OpenSTA (sign-off)",
                    guard_s=600, error=orfs.FlowError, capture_output=True, text=True)
    rpt.write_text(r.stdout + r.stderr)
    setup = re.search(r"^WORST_SETUP\s+(\S+)", r.stdout, re.M)
    hold = re.search(r"^WORST_HOLD\s+(\S+)", r.stdout, re.M)
    if r.returncode != 0 or not setup or not hold:
        raise orfs.FlowError(f"OpenSTA failed (see {rpt}):\n{(r.stdout + r.stderr)[-1500:]}")
    warn = [l for l in (r.stdout + r.stderr).splitlines() if re.search(r"\b(Warning|Error)\b", l)]
    cells = re.search(r"^CELLS (.*)$", r.stdout, re.M).group(1).split()
    return {"setup_ws_ns": float(setup.group(1)), "hold_ws_ns": float(hold.group(1)),
            "warnings": warn[:20], "report": str(rpt.relative_to(REPO)), "cells": cells}


def def_placement(def_text: str) -> tuple[dict[int, str], dict[str, tuple[str, int, int, str]]]:
    """Rows {y: orientation} and components {instance: (master, x, y, orientation)} of a DEF."""
    rows = {int(y): o for y, o in re.findall(r"^ROW \S+ \S+ -?\d+ (-?\d+) (\S+)", def_text, re.M)}
    comps = {n: (m, int(x), int(y), o) for n, m, x, y, o in re.findall(
        r"^\s*- (\S+) (\S+)[^;]*?\+ (?:PLACED|FIXED|FIRM|LOCKED|COVER) \( (-?\d+) (-?\d+) \) (\S+)", def_text, re.M)}
    return rows, comps


def lef_rails(lef_text: str) -> dict[str, tuple[str, str]]:
    """{macro: (supply pin at its bottom edge, supply pin at its top edge)} from a LEF."""
    out = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\b", lef_text, re.M | re.S):
        h = float(re.search(r"SIZE \S+ BY (\S+) ;", body).group(1))
        edge = {}
        for pin, pbody in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\b", body, re.M | re.S):
            if not re.search(r"USE (POWER|GROUND) ;", pbody):
                continue
            for y0, y1 in re.findall(r"RECT \S+ (\S+) \S+ (\S+) ;", pbody):
                for at, y in (("bottom", 0.0), ("top", h)):
                    if float(y0) <= y <= float(y1):
                        edge[at] = pin
        if "bottom" in edge and "top" in edge:
            out[name] = (edge["bottom"], edge["top"])
    return out


def rail_misplaced(def_text: str, rails: dict[str, tuple[str, str]], row_rails: tuple[str, str]) -> list[str]:
    """Instances whose bottom supply rail is not the rail at the bottom of their row.

    row_rails: (bottom, top) rail of a row in orientation N (the kit's cells: VSS, VDD);
    an FS row has them swapped. A cell placed N/FN keeps its bottom rail at the bottom,
    FS/S brings its top rail there. A double-height VSS-VDD-VSS cell must start on an N
    row: on an FS row its VSS rails would lie on VDD."""
    rows, comps = def_placement(def_text)
    bad = []
    for inst, (master, _x, y, orient) in sorted(comps.items()):
        if master not in rails:
            continue
        cell_bottom = rails[master][0 if orient in ("N", "FN") else 1]
        if y not in rows:
            bad.append(f"{inst} ({master}) at y={y} is on no row")
            continue
        row_bottom = row_rails[0 if rows[y] in ("N", "FN") else 1]
        if cell_bottom != row_bottom:
            bad.append(f"{inst} ({master}, {orient}) on a {rows[y]} row at y={y}: its {cell_bottom} "
                       f"on the row's {row_bottom} rail")
    return bad


def gds_instance_counts(gds: Path, prefix: str = "gt_") -> dict[str, int]:
    """{cell: instances in the top cell} for cells named prefix* in a GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    counts: dict[str, int] = {}
    for top in ly.top_cells():
        for inst in top.each_inst():
            name = inst.cell.name
            if name.startswith(prefix):
                counts[name] = counts.get(name, 0) + inst.size()
    return dict(sorted(counts.items()))


def run(design: str = "every_cell", cores: int = 2, skip_flow: bool = False,
        gds_dir: Path | None = None, netlist_dir: Path | None = None, netlist: Path | None = None,
        variant: str = "run", every_cell: bool | None = None) -> dict:
    """Sign off build/flow/DESIGN/VARIANT (after running ORFS unless skip_flow).

    every_cell: require every row cell in the routed netlist (default: for the every-cell
    block only)."""
    if every_cell is None:
        every_cell = design == "every_cell"
    netlist_dir = Path(netlist_dir or REPO / "build" / "netlist")
    masters = cdl_masters(netlist_dir)
    p = orfs.paths(design, variant)
    res: dict = {"design": design, "variant": variant}
    if not skip_flow:
        res["times"] = orfs.run(design, variant, netlist or REPO / "flow" / design / f"{design}.v",
                                cores=cores, gds_dir=gds_dir)
    else:
        res["times"] = json.loads((p["work"] / "times.json").read_text())
    from .flowreport import log_times
    res["orfs_stage_times"] = log_times(p["logs"])
    gds = p["results"] / "6_final.gds"
    if not gds.is_file():
        raise orfs.FlowError(f"no final GDS: {gds}")
    out = fresh_dir(p["work"] / "signoff")     # no result of an earlier sign-off is read
    t0 = time.monotonic()
    spef, top_cdl = extract_and_cdl(p, out, masters)
    res["times"]["rcx+cdl"] = round(time.monotonic() - t0, 1)
    t0 = time.monotonic()
    res["sta"] = sta(p, spef, out, design)
    res["times"]["sta"] = round(time.monotonic() - t0, 1)
    missing = sorted(set(row_cells()) - set(res["sta"]["cells"])) if every_cell else []
    res["every_cell"] = every_cell
    res["missing_cells"] = missing
    def_text = (p["results"] / "6_final.def").read_text()
    _rows, comps = def_placement(def_text)
    counts: dict[str, int] = {}
    for master, *_ in comps.values():
        if master.startswith("gt_"):
            counts[master] = counts.get(master, 0) + 1
    res["gt_instances"] = dict(sorted(counts.items()))          # fillers included
    res["gds_gt_instances"] = gds_instance_counts(gds)
    kit_lef = kit_dir() / "lef" / "sg13g2_stdcell.lef"
    row_rails = lef_rails(kit_lef.read_text())["sg13g2_fill_1"]
    res["rail_misplaced"] = rail_misplaced(def_text, lef_rails((REPO / "library" / "gamma_tally.lef").read_text()),
                                           row_rails)
    d = vdrc.run_drc(gds, design, out / "drc", threads=pool_size(cores))
    res["times"]["drc"] = round(d.seconds, 1)
    res["drc"] = {"total": d.total, "counts": d.counts, "lyrdb": str(Path(d.lyrdb).relative_to(REPO))}
    l = vlvs.run_lvs(gds, design, lvs_netlist(top_cdl, masters, out, design), out / "lvs", run_mode="deep")
    res["times"]["lvs"] = round(l.seconds, 1)
    res["lvs"] = {"match": l.ok, "problems": l.problems[:30], "accepted": l.accepted,
                  "lvsdb": str(Path(l.lvsdb).relative_to(REPO))}
    res["clean"] = (d.total == 0 and l.ok and res["sta"]["setup_ws_ns"] >= 0 and res["sta"]["hold_ws_ns"] >= 0
                    and not res["rail_misplaced"])
    res["ok"] = res["clean"] and not missing
    (p["work"] / "signoff.json").write_text(json.dumps(res, indent=1))
    (p["work"] / "signoff.md").write_text(markdown(res))
    return res


def markdown(res: dict) -> str:
    s = res["sta"]
    out = [f"# {res['design']} ({res.get('variant', 'run')}): sign-off of the routed block", "",
           f"- cells of gamma-tally in the routed netlist: {' '.join(c for c in s['cells'] if c.startswith('gt_')) or 'none'}"]
    if res.get("every_cell", True):
        out.append(f"- missing row cells: {', '.join(res['missing_cells']) or 'none'}")
    out += ["- gamma-tally instances placed (final DEF, fillers included): "
           + ", ".join(f"{k} {v}" for k, v in res.get("gt_instances", {}).items()),
           "- gamma-tally instances in the final GDS: "
           + ", ".join(f"{k} {v}" for k, v in res.get("gds_gt_instances", {}).items()),
           f"- supply rails of every gamma-tally instance on its row's rails: "
           + ("yes" if not res.get("rail_misplaced") else "NO: " + "; ".join(res["rail_misplaced"])),
           f"- OpenSTA (typ, kit + gamma-tally Liberty, routed SPEF, propagated clock): worst setup slack "
           f"{s['setup_ws_ns']:.3f} ns, worst hold slack {s['hold_ws_ns']:.3f} ns",
           f"- kit DRC (run_drc.py --no_density, extra rules on): {res['drc']['total']} violation(s)"
           + ("".join(f"\n    - {k}: {v}" for k, v in sorted(res['drc']['counts'].items()))),
           f"- kit LVS (run_lvs.py --run_mode=deep, judged by gamma_tally.verify.lvs): "
           f"{'MATCH' if res['lvs']['match'] else 'MISMATCH'}"
           + "".join(f"\n    - {x}" for x in res["lvs"]["problems"][:10])
           + "".join(f"\n    - accepted: {x}" for x in res["lvs"].get("accepted", [])),
           "", "| stage | wall s |", "|---|---|"]
    out += [f"| {k} | {v:.0f} |" for k, v in res["times"].items()]
    out.append(f"| total | {sum(res['times'].values()):.0f} |")
    if res.get("orfs_stage_times"):
        out += ["", "ORFS stages (from its logs), s: " + ", ".join(
            f"{k} {v:.0f}" for k, v in res["orfs_stage_times"].items())]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("design", nargs="?", default="every_cell")
    ap.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    ap.add_argument("--skip-flow", action="store_true", help="reuse the ORFS results already in build/flow")
    ap.add_argument("--gds-dir", type=Path)
    ap.add_argument("--variant", default="run")
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--every-cell", action=argparse.BooleanOptionalAction, default=None,
                    help="require every row cell in the routed netlist (default: design every_cell)")
    a = ap.parse_args(argv)
    try:
        res = run(a.design, a.cores, a.skip_flow, a.gds_dir, netlist=a.netlist, variant=a.variant,
                  every_cell=a.every_cell)
    except (orfs.FlowError, vdrc.ToolError, FileNotFoundError, KitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(markdown(res), end="")
    return 0 if res["ok"] else 1 if res["clean"] else 3


if __name__ == "__main__":
    sys.exit(main())
