"""Can OpenROAD's detailed router reach every signal pin of every cell of a LEF?

    python3 -m gamma_tally.pinaccess [--lef library/gamma_tally.lef]

One instance of every non-spacer MACRO, each signal pin on its own top-level port, is
placed on a small floorplan of the kit's CoreSite rows (tech LEF, kit cell LEF, tracks of
the ORFS platform) and OpenROAD's `pin_access` (the first step of detailed routing, the
one ORFS stops at with DRT-0073) runs on Metal2-Metal5 as in the ORFS platform. Prints
the pins without an access point; exit 1 when there are any. About 30 s of CPU.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .orfs import REPO, flow_home

LEF = REPO / "library" / "gamma_tally.lef"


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


def netlist(cells: dict[str, dict[str, str]]) -> str:
    ports, insts = [], []
    for k, (cell, pins) in enumerate(sorted(cells.items())):
        conn = []
        for pin, d in pins.items():
            net = f"p{k}_{pin}"
            ports.append(f"{'input' if d == 'INPUT' else 'output'} wire {net}")
            conn.append(f".{pin}({net})")
        insts.append(f"  {cell} u{k} ({', '.join(conn)});")
    return "module pa_top (\n  " + ",\n  ".join(ports) + "\n);\n" + "\n".join(insts) + "\nendmodule\n"


def check(lef: Path = LEF, timeout: float = 900) -> list[str]:
    """'cell/pin' of every pin without an access point (empty: all reachable)."""
    plat = flow_home() / "platforms" / "ihp-sg13g2"
    cells = macros(Path(lef).read_text())
    if not cells:
        raise ValueError(f"no MACRO in {lef}")
    with tempfile.TemporaryDirectory(prefix="pinaccess_") as tmp:
        tmp = Path(tmp)
        (tmp / "top.v").write_text(netlist(cells))
        width = 40 + sum(20 for _ in cells)
        (tmp / "pa.tcl").write_text(
            f"read_lef {{{plat / 'lef' / 'sg13g2_tech.lef'}}}\n"
            f"read_lef {{{plat / 'lef' / 'sg13g2_stdcell.lef'}}}\n"
            f"read_lef {{{Path(lef).resolve()}}}\n"
            f"read_verilog {{{tmp / 'top.v'}}}\nlink_design pa_top\n"
            f"initialize_floorplan -die_area \"0 0 {width} 40\" -core_area \"10 10 {width - 10} 30\" -site CoreSite\n"
            f"source {{{plat / 'make_tracks.tcl'}}}\n"
            "place_pins -hor_layers Metal3 -ver_layers Metal2\n"
            "global_placement -skip_io -density 0.3\ndetailed_placement\n"
            "set_routing_layers -signal Metal2-Metal5\n"
            "if {[catch {pin_access}]} { puts PIN_ACCESS_FAILED }\n")
        r = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tmp / "pa.tcl")],
                           capture_output=True, text=True, timeout=timeout, cwd=tmp)
    out = r.stdout + r.stderr
    bad = re.findall(r"No access point for (\S+?)/(\S+) \((\S+)\)", out)
    names = {f"u{k}": c for k, c in enumerate(sorted(cells))}
    found = sorted({f"{cell}/{pin}" for inst, pin, cell in bad})
    if not found and ("PIN_ACCESS_FAILED" in out or "Start pin access" not in out or r.returncode != 0):
        raise RuntimeError(f"pin access did not run through:\n{out[-1500:]}")
    assert all(inst in names for inst, _, _ in bad)
    return found


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lef", type=Path, default=LEF)
    a = ap.parse_args(argv)
    try:
        bad = check(a.lef)
    except (ValueError, RuntimeError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    for b in bad:
        print(f"no access point: {b}")
    print(f"{len(bad)} pin(s) without access point in {a.lef}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
