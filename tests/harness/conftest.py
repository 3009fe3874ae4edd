"""Shared fixtures for the harness tests: kit cells copied into tmp_path at test time."""
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

import klayout.db as db  # noqa: E402

from gamma_tally.tech import kit_root  # noqa: E402
from gamma_tally.verify.context import kit_gds  # noqa: E402


def copy_kit_cell(name, out):
    """Write kit cell `name` (with hierarchy) as the only top cell of GDS `out`."""
    src = db.Layout()
    src.read(kit_gds())
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(name).copy_tree(src.cell(name))
    ly.write(str(out))
    return out


def edit_cell(gds, fn, out):
    """Apply fn(layout, topcell) to a copy of `gds` and write it to `out`."""
    ly = db.Layout()
    ly.read(str(gds))
    fn(ly, ly.top_cell())
    ly.write(str(out))
    return out


def find_shape(ly, cell, layer, box):
    """The box shape on `layer` equal to `box` (fails loudly if the kit changed)."""
    hits = [s for s in cell.shapes(ly.layer(*layer)).each()
            if s.is_box() and s.box == box]
    assert len(hits) == 1, f"expected one {layer} box {box} in {cell.name}, got {len(hits)}"
    return hits[0]


def kit_subckt(name, out):
    """Extract `.SUBCKT name` ... `.ENDS` from the kit CDL into `out`."""
    cdl = kit_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    lines, keep = [], False
    for line in cdl.read_text().splitlines():
        if line.upper().startswith(".SUBCKT ") and line.split()[1] == name:
            keep = True
        if keep:
            lines.append(line)
            if line.upper().startswith(".ENDS"):
                break
    assert lines, f"{name} not in {cdl}"
    Path(out).write_text("\n".join(lines) + "\n")
    return out
