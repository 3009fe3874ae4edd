"""Place and route a gate-level netlist with OpenROAD-flow-scripts, gamma-tally added.

    python3 -m gamma_tally.orfs DESIGN VARIANT --netlist NETLIST [--stop grt] [--cores N]
    python3 -m gamma_tally.orfs DESIGN VARIANT --rtl RTL.v --top TOP --lib {kit,mixed} [...]

With --rtl the netlist is first made by `gamma_tally.synth` into build/flow/DESIGN/VARIANT/synth
(timed as stage "yosys"). DESIGN names flow/DESIGN/config.mk (with its constraint.sdc); NETLIST is a Yosys
netlist (kit cells and/or ours) that ORFS takes through SYNTH_NETLIST_FILES without
re-synthesizing. gamma-tally enters through ADDITIONAL_LEFS / ADDITIONAL_LIBS /
ADDITIONAL_GDS (flow/common.mk); the GDS of our cells come from build/gds/ (make gds).
Everything goes to build/flow/DESIGN/VARIANT/ (ORFS's WORK_HOME), emptied before each run
(nothing of an earlier run is read: ORFS would otherwise take its old results as done);
the wall time of the synthesis and of the whole ORFS run to build/flow/DESIGN/VARIANT/times.json
(each stage's own time is in ORFS's logs: gamma_tally.flowreport).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .runs import fresh_dir, without_parent_make
from .tech import KitError, kit_root

REPO = Path(__file__).resolve().parents[1]
STAGES = ["synth", "floorplan", "place", "cts", "grt", "route", "finish"]


class FlowError(RuntimeError):
    """A missing input or a failed ORFS stage, with the log to read."""


def flow_env() -> dict:
    """Environment of an ORFS run: the kit, a short TMPDIR, no flags of a parent make (ORFS's
    Makefile is not written for parallel goals: under `make test -j` it stopped with "No rule
    to make target 2_1_floorplan.sdc"; NUM_CORES is its parallelism)."""
    env = without_parent_make()
    env.update(PDK="ihp-sg13g2", TMPDIR="/tmp", PDK_ROOT=str(kit_root().parent))
    return env


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def lef_macros(lef: Path) -> list[str]:
    return re.findall(r"^MACRO\s+(\S+)", lef.read_text(), re.M)


def check_inputs(netlist: Path, gds_dir: Path) -> None:
    """Every gamma-tally cell the netlist uses has its LEF macro, Liberty cell and GDS."""
    if not netlist.is_file():
        raise FlowError(f"netlist not found: {netlist}")
    lef = REPO / "library" / "gamma_tally.lef"
    lib = REPO / "library" / "gamma_tally_typ_1p20V_25C.lib"
    macros = set(lef_macros(lef))
    libcells = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", lib.read_text(), re.M))
    used = set(re.findall(r"^\s*(gt_\w+)\s+\S+\s*\(", netlist.read_text(), re.M))
    for cell in sorted(used):
        if cell not in macros:
            raise FlowError(f"{cell} is used by {netlist} but has no MACRO in {lef}")
        if cell not in libcells:
            raise FlowError(f"{cell} is used by {netlist} but has no cell in {lib}")
    for cell in sorted(macros):
        if not (gds_dir / f"{cell}.gds").is_file():
            raise FlowError(f"GDS of {cell} missing: {gds_dir / (cell + '.gds')} (run make gds)")


def work_dir(design: str, variant: str) -> Path:
    return REPO / "build" / "flow" / design / variant


def driver_log(design: str, variant: str) -> Path:
    """The output of a `start`ed run: beside its run folder, which the run empties first."""
    return work_dir(design, variant).parent / f"{variant}.driver.log"


def synth_then_run(design: str, variant: str, rtl: Path, top: str, lib: str, params=None, **kw) -> dict:
    """gamma_tally.synth into build/flow/DESIGN/VARIANT/synth (the run folder emptied
    first), then run(); {stage: seconds}."""
    from . import synth
    out = fresh_dir(work_dir(design, variant)) / "synth"
    t0 = time.monotonic()
    try:
        synth.synthesize(Path(rtl), top, lib, out, params or {})
    except synth.SynthError as exc:
        raise FlowError(f"synthesis of {rtl} ({lib}) failed: {exc}") from exc
    times = {"yosys": round(time.monotonic() - t0, 1)}
    return run(design, variant, out / "netlist.v", pre_times=times, fresh=False, **kw)


def run(design: str, variant: str, netlist: Path, stop: str = "finish", cores: int = 2,
        gds_dir: Path | None = None, extra: dict | None = None, pre_times: dict | None = None,
        fresh: bool = True) -> dict:
    """Run ORFS stage by stage up to `stop` in build/flow/DESIGN/VARIANT, emptied first
    (fresh=False only for a folder its caller has just emptied itself); {stage: seconds}."""
    cfg = REPO / "flow" / design / "config.mk"
    if not cfg.is_file():
        raise FlowError(f"no ORFS config for {design}: {cfg}")
    netlist = Path(netlist).resolve()
    gds_dir = Path(gds_dir or REPO / "build" / "gds").resolve()
    check_inputs(netlist, gds_dir)
    work = work_dir(design, variant)
    if fresh:
        for given in (netlist, gds_dir):
            if given.is_relative_to(work):
                raise FlowError(f"{given} lies inside the run folder {work}, which a run empties first")
        fresh_dir(work)
    work.mkdir(parents=True, exist_ok=True)
    snap = work / "lib"
    snap.mkdir(exist_ok=True)
    lib_files = {}
    for name in ("gamma_tally.lef", "gamma_tally_typ_1p20V_25C.lib"):
        # a snapshot: editing library/ while the run goes on does not make ORFS start over
        lib_files[name] = snap / name
        shutil.copyfile(REPO / "library" / name, lib_files[name])
    env = flow_env()
    args = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={cfg}",
            f"WORK_HOME={work}", f"FLOW_VARIANT={variant}", f"NUM_CORES={cores}",
            f"GT_REPO={REPO}", f"GT_NETLIST={netlist}", f"GT_GDS_DIR={gds_dir}",
            f"GT_LEF={lib_files['gamma_tally.lef']}", f"GT_LIB={lib_files['gamma_tally_typ_1p20V_25C.lib']}"]
    args += [f"{k}={v}" for k, v in (extra or {}).items()]
    # One make call to `stop`: ORFS's rule for SYNTH_NETLIST_FILES copies the netlist keeping its
    # old time stamp, so every further make call would redo every stage from synthesis.
    # The time of each stage comes from ORFS's own logs (flowreport.log_times).
    times = dict(pre_times or {})
    tfile = work / "times.json"
    log = work / f"make_{stop}.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        r = subprocess.run(args + [stop], cwd=flow_home(), stdout=fh, stderr=subprocess.STDOUT, env=env)
    times[f"orfs to {stop}"] = round(time.monotonic() - t0, 1)
    tfile.write_text(json.dumps(times, indent=1))
    if r.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        raise FlowError(f"ORFS ({stop}) failed for {design}/{variant} (see {log}):\n{tail}")
    return times


def paths(design: str, variant: str) -> dict:
    w = work_dir(design, variant)
    sub = Path("ihp-sg13g2") / design / variant
    return {"work": w, "results": w / "results" / sub, "logs": w / "logs" / sub,
            "reports": w / "reports" / sub}


def start(design: str, variant: str, rtl: Path, top: str, lib: str, stop: str = "grt", cores: int = 2,
          nice: int = 5, signoff: bool = False) -> subprocess.Popen:
    """This driver (synthesis, then ORFS to `stop`, then with `signoff` and stop "finish"
    gamma_tally.signoff on the result) as a background process in a fresh
    build/flow/DESIGN/VARIANT/, its output in `driver_log` beside it; the caller waits for it.

    The process leads its own process group (`stop_background` ends the group: make and the
    OpenROAD it started)."""
    fresh_dir(work_dir(design, variant))   # emptied here too: nothing old is read if the driver fails to start
    cmd = ["nice", "-n", str(nice), sys.executable, "-m", "gamma_tally.orfs", design, variant,
           "--rtl", str(rtl), "--top", top, "--lib", lib, "--stop", stop, "--cores", str(cores)]
    if signoff:
        cmd.append("--signoff")
    log = open(driver_log(design, variant), "w")
    try:
        return subprocess.Popen(cmd, cwd=REPO, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    finally:
        log.close()


def stop_background(proc: subprocess.Popen) -> None:
    """End a `start`ed run that is still going (its own process group, by its id)."""
    if proc.poll() is None:
        import signal
        try:
            os.killpg(proc.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
        proc.wait()


def grt_check(design: str, variant: str) -> dict:
    """What global route (ORFS 5_1_grt, which runs the detailed router's pin access first)
    left in build/flow/DESIGN/VARIANT: see grt_summary."""
    p = paths(design, variant)
    return grt_summary(p["logs"], p["results"])


def grt_summary(logs: Path, results: Path) -> dict:
    """The total overflow of every congestion report in 5_1_grt.log, the DRT-0073 lines (a pin
    without an access point) of any log in `logs`, and whether results/5_1_grt.odb exists."""
    log = logs / "5_1_grt.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    overflow = [int(x) for x in re.findall(
        r"^Total\s+\d+\s+\d+\s+[\d.]+%\s+\d+\s*/\s*\d+\s*/\s*(\d+)\s*$", text, re.M)]
    unreachable = [line for f in sorted(logs.glob("*.log"))
                   for line in f.read_text(errors="replace").splitlines() if "DRT-0073" in line]
    return {"log": log, "overflow": overflow, "unreachable": unreachable,
            "odb": (results / "5_1_grt.odb").is_file()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("design")
    ap.add_argument("variant")
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--netlist", type=Path)
    src.add_argument("--rtl", type=Path)
    ap.add_argument("--top", help="top module (with --rtl)")
    ap.add_argument("--lib", choices=("kit", "mixed"), help="library choice (with --rtl)")
    ap.add_argument("-p", "--param", action="append", default=[], help="NAME=VALUE (with --rtl)")
    ap.add_argument("--stop", choices=STAGES, default="finish")
    ap.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    ap.add_argument("--gds-dir", type=Path, default=None)
    ap.add_argument("--set", action="append", default=[], help="NAME=VALUE passed to ORFS make")
    ap.add_argument("--signoff", action="store_true",
                    help="then gamma_tally.signoff on the final GDS (with --stop finish): exit 1 unless clean")
    a = ap.parse_args(argv)
    if a.signoff and a.stop != "finish":
        ap.error("--signoff needs --stop finish")
    extra = dict(s.split("=", 1) for s in a.set)
    try:
        kw = dict(stop=a.stop, cores=a.cores, gds_dir=a.gds_dir, extra=extra)
        if a.rtl:
            if not (a.top and a.lib):
                ap.error("--rtl needs --top and --lib")
            params = dict(x.split("=", 1) for x in a.param)
            times = synth_then_run(a.design, a.variant, a.rtl, a.top, a.lib, params, **kw)
        else:
            times = run(a.design, a.variant, a.netlist, **kw)
    except (FlowError, KitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    print(f"{a.design}/{a.variant}: " + ", ".join(f"{k} {v:.0f} s" for k, v in times.items()), flush=True)
    if a.signoff:
        from . import signoff
        from .verify.drc import ToolError
        try:
            res = signoff.run(a.design, a.cores, skip_flow=True, gds_dir=a.gds_dir, variant=a.variant)
        except (FlowError, ToolError, FileNotFoundError, KitError) as exc:
            print(f"error: sign-off: {exc}", file=sys.stderr)
            return 2
        print(signoff.markdown(res), end="")
        return 0 if res["clean"] else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
