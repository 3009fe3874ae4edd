"""LVS netlist generation from xschem schematics (IHP SG13G2).

Runs xschem in batch mode with the kit's xschemrc and ``lvs_netlist`` set, so the
output is ``.subckt CELL <ports>`` with ``M`` devices ``sg13_lv_nmos``/``sg13_lv_pmos``
(``w`` total over fingers, ``l``, ``ng``, ``m``), the form the kit's KLayout LVS deck
matches.  Port order is the order the pins were placed in the schematic
(gt_ckbuf_4: ``A X VDD VSS``; gt_fill_1: ``VDD VSS``).

CLI: ``python3 -m gamma_tally.netlist CELL.sch OUTDIR``  -> writes OUTDIR/CELL.spice
Needs the kit at $PDK_ROOT/ihp-sg13g2 (``tech.kit_root``); xschem runs with PDK=ihp-sg13g2
and a HOME of its own (``xschem_env``).
"""
from __future__ import annotations

import os
import re
import sys
import tempfile
from pathlib import Path

from .runs import run_guarded
from .tech import KIT as PDK, KitError, kit_root


class NetlistError(RuntimeError):
    """xschem did not produce a usable netlist."""


# xschem keeps its state in $HOME/.xschem and its undo files on disk. Runs that start
# together sometimes exit 1 (some without a netlist) when they share that state, most
# often under a HOME without .xschem (CI); each run gets its own HOME and undo in memory.
XSCHEM_UNDO_IN_MEMORY = "set undo_type memory"


def xschem_env(home) -> dict:
    """Environment of one xschem run: the kit's PDK name and a HOME of the run's own."""
    return dict(os.environ, PDK=PDK, HOME=str(home))


def _xschemrc() -> Path:
    rc = kit_root() / "libs.tech" / "xschem" / "xschemrc"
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
    rc = _xschemrc()  # before the output folder exists: a missing kit leaves nothing behind
    out = Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    final = out / f"{cell}.spice"
    tmp = out / f".{cell}.spice.{os.getpid()}.tmp"

    cmd = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(rc),
        "--tcl", f"set lvs_netlist 1; {XSCHEM_UNDO_IN_MEMORY}",
        "-o", str(out), "-N", tmp.name, str(sch),
    ]
    try:
        try:
            with tempfile.TemporaryDirectory(prefix="xschem-home-") as home:
                proc = run_guarded(cmd, tool=f"xschem (netlist of {sch})", guard_s=guard_s, error=NetlistError,
                                   cwd=sch.parent, env=xschem_env(home), capture_output=True, text=True)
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
    except (NetlistError, KitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
