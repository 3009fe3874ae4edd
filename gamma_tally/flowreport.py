"""Side-by-side report of ORFS runs of one design (e.g. the pixel column, kit and mixed).

    python3 -m gamma_tally.flowreport DESIGN VARIANT [VARIANT ...] [--out FILE] [--command TEXT]

Reads ORFS's per-stage metrics (logs/.../*.json) of build/flow/DESIGN/VARIANT/, the cell
usage of the last database (OpenROAD on the .odb), the synthesis stat (synth/stat.json,
when the driver put one there), the stage wall times (times.json) and, when
`gamma_tally.signoff` ran on the variant, its signoff.json (OpenSTA on the routed SPEF, kit
DRC, kit LVS and their times); writes Markdown.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import tempfile
from pathlib import Path

from .orfs import paths
from .runs import run_guarded

# stage metrics files, last first: the report reads the furthest stage reached
STAGE_JSON = ["6_report", "5_3_fillcell", "5_2_route", "5_1_grt", "4_1_cts", "3_5_place_dp", "2_1_floorplan"]
ODB = ["6_final", "5_route", "5_1_grt", "4_cts", "3_place", "2_floorplan"]
FILLERS = ("fill", "decap", "tap")


def metrics(variant_paths: dict) -> tuple[str, dict]:
    """(stage, merged metrics): every stage's json merged, later stages win."""
    logs = variant_paths["logs"]
    merged, last = {}, None
    for stage in reversed(STAGE_JSON):
        f = logs / f"{stage}.json"
        if f.is_file():
            merged.update(json.loads(f.read_text()))
            last = stage
    if last is None:
        raise FileNotFoundError(f"no ORFS metrics in {logs}")
    return last, merged


def pick(m: dict, *suffixes: str, stages=("finish", "detailedroute", "globalroute", "cts", "detailedplace", "floorplan")):
    """The first metric `<stage>__<suffix>` found, stages in flow order from the end."""
    for stage in stages:
        for s in suffixes:
            if f"{stage}__{s}" in m:
                return m[f"{stage}__{s}"], stage
    return None, None


STEP_STAGE = [("1_", "synth"), ("2_", "floorplan"), ("3_", "place"), ("4_", "cts"), ("5_1", "grt"),
              ("5_", "route"), ("6_", "finish")]


def log_times(logs: Path) -> dict[str, float]:
    """Seconds per stage from ORFS's own logs ("Elapsed time: [h:]m:s"): the time of the
    steps that made the results, without any step make redid or the waiting in between."""
    out: dict[str, float] = {}
    for f in sorted(logs.glob("*.log")):
        if ".tmp." in f.name:
            continue
        m = re.findall(r"Elapsed time: ([\d:.]+)\[h:\]min:sec", f.read_text(errors="replace"))
        if not m:
            continue
        sec = 0.0
        for part in m[-1].split(":"):
            sec = sec * 60 + float(part)
        stage = next(st for pre, st in STEP_STAGE if f.name.startswith(pre))
        out[stage] = round(out.get(stage, 0.0) + sec, 1)
    return out


def cell_usage(odb: Path) -> dict[str, tuple[int, float]]:
    """{master: (count, total area um2)} of the instances of `odb` (OpenROAD)."""
    with tempfile.TemporaryDirectory() as tmp:
        out = Path(tmp) / "usage.txt"
        tcl = Path(tmp) / "usage.tcl"
        tcl.write_text(
            f"read_db {{{odb}}}\nset block [ord::get_db_block]\nset dbu [$block getDbUnitsPerMicron]\n"
            f"set fh [open {{{out}}} w]\n"
            "foreach inst [$block getInsts] {\n  set m [$inst getMaster]\n"
            "  puts $fh \"[$m getName] [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]\"\n}\n"
            "close $fh\n")
        r = run_guarded(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)],
                        tool=f"openroad (cell usage of {odb.name})", guard_s=300,
                        capture_output=True, text=True)
        if r.returncode != 0 or not out.is_file():
            raise RuntimeError(f"openroad could not read {odb}: {(r.stdout + r.stderr)[-800:]}")
        usage: dict[str, list] = {}
        for line in out.read_text().split("\n"):
            if line.strip():
                name, area = line.split()
                u = usage.setdefault(name, [0, 0.0])
                u[0] += 1
                u[1] += float(area)
    return {k: (v[0], v[1]) for k, v in usage.items()}


def liberty_power_gaps(cells: list[str], lib: Path | None = None) -> dict[str, list[str]]:
    """{cell: input pins without an internal_power group} of our typ Liberty, for the cells
    given (a cell that is not in the Liberty is left out)."""
    from .orfs import REPO
    text = (lib or REPO / "library" / "gamma_tally_typ_1p20V_25C.lib").read_text()
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.M)]
    out = {}
    for i, (at, name) in enumerate(starts):
        if name not in cells:
            continue
        body = text[at:starts[i + 1][0] if i + 1 < len(starts) else len(text)]
        pins = [(m.start(), m.group(1)) for m in re.finditer(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)', body, re.M)]
        gaps = []
        for j, (pat, pin) in enumerate(pins):
            pbody = body[pat:pins[j + 1][0] if j + 1 < len(pins) else len(body)]
            if re.search(r"direction\s*:\s*\"?input", pbody) and "internal_power" not in pbody:
                gaps.append(pin)
        if gaps:
            out[name] = gaps
    return out


def last_odb(variant_paths: dict) -> Path:
    for name in ODB:
        f = variant_paths["results"] / f"{name}.odb"
        if f.is_file():
            return f
    raise FileNotFoundError(f"no ODB in {variant_paths['results']}")


def gather(design: str, variant: str) -> dict:
    p = paths(design, variant)
    stage, m = metrics(p)
    odb = last_odb(p)
    usage = cell_usage(odb)
    logic = {k: v for k, v in usage.items() if not any(f in k for f in FILLERS)}
    times = {}
    for f in ("yosys_time.json", "times.json"):   # yosys_time.json: a synthesis timed apart
        if (p["work"] / f).is_file():
            times.update(json.loads((p["work"] / f).read_text()))
    synth = p["work"] / "synth" / "stat.json"
    synth_area = synth_cells = None
    if synth.is_file():
        mods = json.loads(synth.read_text())["modules"]
        top = mods.get(f"\\{design}") or next(iter(mods.values()))
        synth_area, synth_cells = top.get("area"), top.get("num_cells")
    ws, ws_stage = pick(m, "timing__setup__ws")
    hws, _ = pick(m, "timing__hold__ws")
    power, power_stage = pick(m, "power__total")
    wl, wl_stage = pick(m, "route__wirelength", stages=("detailedroute",))
    if wl is None:
        wl, wl_stage = pick(m, "global_route__wirelength", stages=("globalroute",))
    if wl is None:
        wl, wl_stage = pick(m, "route__wirelength__estimated", stages=("detailedplace",))
        wl_stage = f"{wl_stage} (estimate)" if wl_stage else None
    core, _ = pick(m, "design__core__area")
    so = p["work"] / "signoff.json"
    signoff = json.loads(so.read_text()) if so.is_file() else None
    if signoff:     # the sign-off's own steps (its "times" also repeat the ORFS run's)
        signoff["steps"] = {k: v for k, v in signoff["times"].items() if k not in times}
    return {
        "variant": variant, "stage": stage, "odb": odb.name,
        "synth_area": synth_area, "synth_cells": synth_cells,
        "cell_area": sum(a for _, a in logic.values()),
        "instances": sum(n for n, _ in logic.values()),
        "fill_instances": sum(n for k, (n, _) in usage.items() if k not in logic),
        "types": sorted(logic.items(), key=lambda kv: -kv[1][1]),
        "core_area": core, "utilisation": (sum(a for _, a in logic.values()) / core) if core else None,
        "wirelength": wl, "wirelength_stage": wl_stage,
        "ws": ws, "ws_stage": ws_stage, "hold_ws": hws,
        "power_w": power, "power_stage": power_stage,
        "times": times, "log_times": log_times(p["logs"]), "signoff": signoff,
        "power_gaps": liberty_power_gaps([k for k in logic if k.startswith("gt_")]),
    }


def _f(v, fmt="{:.1f}"):
    return "n/a" if v is None else fmt.format(v)


def _sta(r):
    so = r["signoff"]
    return "not run" if not so else f"{so['sta']['setup_ws_ns']:.3f} / {so['sta']['hold_ws_ns']:.3f}"


def _drc(r):
    so = r["signoff"]
    if not so:
        return "not run"
    d = so["drc"]
    return f"{d['total']} violations" + ("" if not d["total"] else " (" + ", ".join(
        f"{k} {v}" for k, v in sorted(d["counts"].items())) + ")")


def _lvs(r):
    so = r["signoff"]
    if not so:
        return "not run"
    l = so["lvs"]
    text = "match" if l["match"] else f"MISMATCH ({len(l['problems'])} problems: {l['problems'][0]} ...)"
    if l.get("accepted"):
        text += f"; {len(l['accepted'])} pin(s) unconnected in both netlists accepted"
    return text


def markdown(design: str, runs: list[dict], command: str = "", top: int | None = None) -> str:
    out = [f"# {design}: place and route with OpenROAD-flow-scripts (ihp-sg13g2)", ""]
    if command:
        out += ["Reproduce:", "", "```sh", command, "```", ""]
    hdr = "| | " + " | ".join(r["variant"] for r in runs) + " |"
    out += [hdr, "|---|" + "---|" * len(runs)]
    rows = [
        ("furthest stage (metrics / database)", lambda r: f"{r['stage']} / {r['odb']}"),
        ("synthesis cell area um2 (Yosys stat)", lambda r: _f(r["synth_area"])),
        ("synthesis cells", lambda r: _f(r["synth_cells"], "{}")),
        ("placed cell area um2 (no fill/decap)", lambda r: _f(r["cell_area"])),
        ("instances (no fill/decap)", lambda r: str(r["instances"])),
        ("fill/decap instances", lambda r: str(r["fill_instances"])),
        ("core area um2", lambda r: _f(r["core_area"])),
        ("utilisation", lambda r: _f(r["utilisation"] and 100 * r["utilisation"], "{:.1f} %")),
        ("wire length um", lambda r: f"{_f(r['wirelength'], '{:.0f}')} ({r['wirelength_stage']})"),
        ("worst setup slack ns", lambda r: f"{_f(r['ws'], '{:.3f}')} ({r['ws_stage']})"),
        ("worst hold slack ns", lambda r: _f(r["hold_ws"], "{:.3f}")),
        ("total power mW (typ)", lambda r: f"{_f(r['power_w'] and 1e3 * r['power_w'], '{:.3f}')} ({r['power_stage']})"),
        ("sign-off OpenSTA setup / hold slack ns (routed SPEF)", _sta),
        ("kit DRC on 6_final.gds (--no_density, extra rules)", _drc),
        ("kit LVS (deep) of 6_final.gds", _lvs),
    ]
    for label, fn in rows:
        out.append(f"| {label} | " + " | ".join(fn(r) for r in runs) + " |")
    # one table of wall times: the synthesis and the whole ORFS make call as the driver waited
    # for them, each ORFS stage as its own logs give it, then the sign-off's steps
    orfs_calls = list(dict.fromkeys(k for r in runs for k in r["times"] if k.startswith("orfs to")))
    pre = list(dict.fromkeys(k for r in runs for k in r["times"] if k not in orfs_calls))
    logged = [st for _, st in STEP_STAGE if any(st in r["log_times"] for r in runs)]
    steps = list(dict.fromkeys(k for r in runs if r["signoff"] for k in r["signoff"]["steps"]))
    table = ([(k, f"{k} (driver)", lambda r, k=k: r["times"].get(k)) for k in pre]
             + [(st, f"ORFS {st} (its logs)", lambda r, st=st: r["log_times"].get(st)) for st in logged]
             + [(k, f"{k} (driver: the whole make call)", lambda r, k=k: r["times"].get(k)) for k in orfs_calls]
             + [(k, f"sign-off {k}", lambda r, k=k: r["signoff"]["steps"].get(k) if r["signoff"] else None)
                for k in steps])
    out += ["", "Wall time per stage, s (the ORFS stages from ORFS's own logs; their sum is below the "
            "make call's, which also loads and writes databases between steps):", "",
            "| stage | " + " | ".join(r["variant"] for r in runs) + " |", "|---|" + "---|" * len(runs)]
    for _key, label, get in table:
        out.append(f"| {label} | " + " | ".join(_f(get(r), "{:.0f}") for r in runs) + " |")

    def total(r):
        return sum(v for k, v in r["times"].items()) + (sum(r["signoff"]["steps"].values()) if r["signoff"] else 0)
    out.append("| total (driver + sign-off) | " + " | ".join(f"{total(r):.0f}" for r in runs) + " |")
    gaps = [(r["variant"], c, pins) for r in runs for c, pins in r.get("power_gaps", {}).items()]
    if gaps:
        out += ["", "Power caveat: " + "; ".join(
            f"{c} ({v}) has no internal power on its input pin(s) {', '.join(pins)} in "
            f"library/gamma_tally_typ_1p20V_25C.lib" for v, c, pins in gaps)
            + ". The energy drawn when only an input toggles (for a flop: every clock edge) is not in "
              "its total power; the kit's flops carry it."]
    for r in runs:
        shown = r["types"] if top is None else r["types"][:top]
        out += ["", f"Cell types of {r['variant']} ({'all' if len(shown) == len(r['types']) else f'top {top}'}"
                f" {len(r['types'])} by area, fill/decap apart):", "",
                "| cell | count | area um2 |", "|---|---|---|"]
        out += [f"| {k} | {n} | {a:.1f} |" for k, (n, a) in shown]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("design")
    ap.add_argument("variants", nargs="+")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--command", default="")
    a = ap.parse_args(argv)
    try:
        runs = [gather(a.design, v) for v in a.variants]
    except (FileNotFoundError, RuntimeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    text = markdown(a.design, runs, a.command)
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
