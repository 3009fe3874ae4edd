"""Generate each cell's layout from its definition: build/gds/<cell>.gds.

    python3 -m gamma_tally.build [CELL ...] [--out build/gds]

A cell whose generator raises leaves no GDS behind (written to a temporary name,
renamed only when complete).
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as kdb

from .cells import FAMILIES
from .primitives import Canvas, ParameterError
from .tech import DBU_UM, KitError

REPO = Path(__file__).resolve().parent.parent
CELLS_DIR = REPO / "cells"


def definitions() -> dict[str, dict]:
    """All cell definitions, by cell name."""
    defs = {}
    for path in sorted(CELLS_DIR.glob("*/definition.json")):
        d = json.loads(path.read_text())
        if d.get("name") != path.parent.name:
            raise ValueError(f"{path}: name {d.get('name')!r} differs from its folder")
        if d.get("family") not in FAMILIES:
            raise ValueError(f"{path}: unknown family {d.get('family')!r}")
        defs[d["name"]] = d
    return defs


def make_layout(name: str, family: str, parameters: dict) -> kdb.Layout:
    """A new layout whose top cell `name` holds the generated cell."""
    ly = kdb.Layout()
    ly.dbu = DBU_UM
    cell = ly.create_cell(name)
    FAMILIES[family](Canvas(cell), **parameters)
    return ly


def write_cell(name: str, out_dir: Path) -> Path:
    d = definitions()[name]
    ly = make_layout(name, d["family"], d["parameters"])
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{name}.gds"
    tmp = out_dir / f".{name}.tmp.gds"
    ly.write(str(tmp))
    os.replace(tmp, out)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--out", default=str(REPO / "build" / "gds"))
    args = ap.parse_args(argv)
    names = args.cells or list(definitions())
    for name in names:
        try:
            print(write_cell(name, Path(args.out)))
        except (ParameterError, KeyError, KitError) as exc:
            print(f"{name}: {exc}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
