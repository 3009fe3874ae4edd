"""Parasitic extraction of a cell layout into an ngspice subcircuit.

Default engine: Magic 8.3 (`ext2spice` with cthresh 0, rthresh 0): 0.3 s a cell, in the
image, and its extracted kit flip-flop lands within 7 % of the kit's Liberty (see
TOOLCHAIN.md). klayout-pex 2.5D (`kpex`) is kept for cross-checks when installed
(Python 3.12 venv); it is not needed by the build.

    python3 -m gamma_tally.views.extract GDS CELL OUT_DIR [--engine magic|kpex]

The netlist's port order is Magic's, not the schematic's: read it from the `.subckt`
line (`subckt_ports`).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from ..runs import run_guarded
from ..tech import KitError, kit_root

ENGINES = ("magic", "kpex")


class ExtractionError(RuntimeError):
    pass


def _kit(*parts) -> Path:
    return kit_root().joinpath(*parts)


MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract style ngspice()
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Ports of `.subckt cell` in an extracted netlist, in their order."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not m:
        raise ExtractionError(f"{netlist}: no .subckt {cell}")
    return m.group(1).replace("\n+", " ").split()


def extract(gds: Path, cell: str, out_dir: Path, engine: str = "magic", expect_devices: bool = True) -> Path:
    """Extract `cell` of `gds` into out_dir/<cell>_pex.spice; returns that path.

    expect_devices=False for cells without transistors (fillers).
    """
    if engine not in ENGINES:
        raise ExtractionError(f"engine={engine!r} is not one of {', '.join(ENGINES)}")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractionError(f"layout not found: {gds}")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}_pex.spice"
    env = dict(os.environ, PDK="ihp-sg13g2")
    with tempfile.TemporaryDirectory(prefix=f"pex_{cell}_") as tmp:
        tmp_out = Path(tmp) / out.name
        if engine == "magic":
            rc = _kit("libs.tech", "magic", "ihp-sg13g2.magicrc")
            if not rc.is_file():
                raise ExtractionError(f"kit file missing: {rc}")
            script = Path(tmp) / "extract.tcl"
            script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, out=tmp_out))
            proc = run_guarded(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                               tool=f"magic (extraction of {cell})", guard_s=300, error=ExtractionError,
                               cwd=tmp, capture_output=True, text=True, env=env)
        else:
            if shutil.which("kpex") is None:
                raise ExtractionError("kpex is not on PATH (install klayout-pex in a Python 3.12 venv)")
            proc = run_guarded(["kpex", "--pdk", "ihp_sg13g2", "--gds", str(gds), "--cell", cell,
                                "--2.5D", "--out-dir", tmp, "-o", str(tmp_out)],
                               tool=f"kpex (extraction of {cell})", guard_s=600, error=ExtractionError,
                               cwd=tmp, capture_output=True, text=True, env=env)
        if proc.returncode != 0 or not tmp_out.is_file():
            tail = (proc.stdout + proc.stderr)[-2000:]
            raise ExtractionError(f"{engine} extraction of {cell} failed (exit {proc.returncode}):\n{tail}")
        text = tmp_out.read_text()
        if not re.search(r"^\s*X\S*\s.*\bsg13_lv_[np]mos\b", text, re.M | re.I) and expect_devices:
            raise ExtractionError(f"{engine} extraction of {cell} holds no sg13_lv device")
        subckt_ports(tmp_out, cell)
        shutil.move(str(tmp_out), out)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out_dir")
    ap.add_argument("--engine", default="magic", choices=ENGINES)
    a = ap.parse_args(argv)
    try:
        print(extract(Path(a.gds), a.cell, Path(a.out_dir), a.engine))
    except (ExtractionError, KitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
