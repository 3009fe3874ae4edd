"""LVS netlist generation from xschem schematics (IHP SG13G2).

Runs xschem in batch mode with the kit's xschemrc and ``lvs_netlist`` set, so the
output is ``.subckt CELL <ports>`` with ``M`` devices ``sg13_lv_nmos``/``sg13_lv_pmos``
(``w`` total over fingers, ``l``, ``ng``, ``m``), the form the kit's KLayout LVS deck
matches.  Port order is the order the pins were placed in the schematic
(gt_ckbuf_4: ``A X VDD VSS``; gt_fill_1: ``VDD VSS``).

CLI: ``python3 -m gamma_tally.netlist CELL.sch OUTDIR``  -> writes OUTDIR/CELL.spice
Needs PDK_ROOT (kit at $PDK_ROOT/ihp-sg13g2); PDK is forced to ihp-sg13g2.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from .runs import run_guarded

PDK = "ihp-sg13g2"


class NetlistError(RuntimeError):
    """xschem did not produce a usable netlist."""


def _xschemrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set (kit expected at $PDK_ROOT/ihp-sg13g2)")
    rc = Path(root) / PDK / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise NetlistError(f"kit xschemrc not found: {rc}")
    return rc


def lvs_netlist(sch_path, out_dir, guard_s: float = 120.0) -> Path:
    """Write OUT_DIR/CELL.spice (LVS form) from SCH_PATH and return its path.

    The netlist is written to a temporary name in OUT_DIR and renamed only after it
    is checked to contain ``.subckt CELL``; on failure nothing is left behind and a
    NetlistError naming the schematic is raised (also when xschem hangs: no exit within
    the guard_s hang guard).
    """
    sch = Path(sch_path).resolve()
    if sch.suffix != ".sch":
        raise NetlistError(f"not an xschem schematic (.sch expected): {sch}")
    if not sch.is_file():
        raise NetlistError(f"schematic not found: {sch}")
    cell = sch.stem
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    final = out / f"{cell}.spice"
    tmp = out / f".{cell}.spice.{os.getpid()}.tmp"

    env = dict(os.environ, PDK=PDK)
    cmd = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(_xschemrc()),
        "--tcl", "set lvs_netlist 1",
        "-o", str(out), "-N", tmp.name, str(sch),
    ]
    try:
        try:
            proc = run_guarded(cmd, tool=f"xschem (netlist of {sch})", guard_s=guard_s, error=NetlistError,
                               cwd=sch.parent, env=env, capture_output=True, text=True)
        except FileNotFoundError as exc:
            raise NetlistError(f"xschem not found on PATH while netlisting {sch}") from exc
        log = (proc.stdout + proc.stderr).strip()
        if proc.returncode != 0:
            raise NetlistError(f"xschem failed (exit {proc.returncode}) on {sch}:\n{log}")
        if not tmp.is_file():
            raise NetlistError(f"xschem wrote no netlist for {sch}:\n{log}")
        text = tmp.read_text()
        m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b(.*)$", text, re.I | re.M)
        if not m:
            raise NetlistError(f"netlist for {sch} has no '.subckt {cell}' line:\n{log}")
        if not m.group(1).split():
            # xschem exits 0 on an unreadable file and writes an empty, portless subckt
            raise NetlistError(f"netlist for {sch} has no ports: unreadable or empty "
                               f"schematic?\n{log}")
        os.replace(tmp, final)
    finally:
        if tmp.exists():
            tmp.unlink()
    return final


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m gamma_tally.netlist CELL.sch OUTDIR", file=sys.stderr)
        return 2
    try:
        print(lvs_netlist(argv[0], argv[1]))
    except NetlistError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
