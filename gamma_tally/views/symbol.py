"""xschem symbol of each cell, from its schematic's ports: cells/<cell>/<cell>.sym.

    python3 -m gamma_tally.views.symbol [CELL ...]      # write the symbols
    python3 -m gamma_tally.views.symbol --check         # compare with the committed ones

A `type=subcircuit` symbol, so a user's schematic that places it netlists as a call of the
cell's subcircuit (`x1 <nets> gt_ckbuf_4`) and xschem descends into the cell's schematic.
Pins come from the schematic's ipin/opin/iopin symbols, in the schematic's order (the order
of its .subckt line), with their directions: inputs on the left, outputs on the right, VDD
on top and VSS at the bottom, any other inout on the left. Coordinates are on xschem's
10-unit snap grid; the pin boxes are xschem's usual 5 x 5.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..verify.schematic import schematic_ports

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"
PITCH = 20          # between pins
STUB = 20           # pin line length outside the box
HALF_WIDTH = 80     # box half width
TOP_PINS = ("VDD",)
BOTTOM_PINS = ("VSS",)


class SymbolError(ValueError):
    """A symbol cannot be made; the message names the cell."""


def symbol_text(cell: str, cells_dir: Path = CELLS_DIR) -> str:
    sch = cells_dir / cell / f"{cell}.sch"
    if not sch.is_file():
        raise SymbolError(f"{cell}: no schematic {sch.name}")
    ports = schematic_ports(sch)
    if not ports:
        raise SymbolError(f"{cell}: the schematic has no ipin/opin/iopin ports")
    top = [p for p in ports if p in TOP_PINS]
    bottom = [p for p in ports if p in BOTTOM_PINS]
    right = [p for p, d in ports.items() if d == "out" and p not in top + bottom]
    left = [p for p in ports if p not in top + bottom + right]
    rows = max(len(left), len(right), 1)
    half_height = PITCH * (rows + 1) // 2 + PITCH // 2
    half_height += (-half_height) % 10
    x0, x1, y0, y1 = -HALF_WIDTH, HALF_WIDTH, -half_height, half_height
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
           "V {}", "S {}", "E {}",
           f"L 4 {x0} {y0} {x1} {y0} {{}}", f"L 4 {x1} {y0} {x1} {y1} {{}}",
           f"L 4 {x1} {y1} {x0} {y1} {{}}", f"L 4 {x0} {y1} {x0} {y0} {{}}"]
    pins, texts = [], []

    def pin(name, x, y, xe, ye, tx, ty, flip):
        pins.append(f"L 4 {x} {y} {xe} {ye} {{}}")
        pins.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={name} dir={ports[name]}}}")
        texts.append(f"T {{{name}}} {tx} {ty} 0 {flip} 0.2 0.2 {{}}")

    def column(names):
        first = -PITCH * (len(names) - 1) // 2
        first -= first % 10
        return [first + PITCH * i for i in range(len(names))]

    for name, y in zip(left, column(left)):
        pin(name, x0 - STUB, y, x0, y, x0 + 5, y - 6, 0)
    for name, y in zip(right, column(right)):
        pin(name, x1 + STUB, y, x1, y, x1 - 5, y - 6, 1)
    for name, x in zip(top, column(top)):
        pin(name, x, y0 - STUB, x, y0, x + 5, y0 + 4, 0)
    for name, x in zip(bottom, column(bottom)):
        pin(name, x, y1 + STUB, x, y1, x + 5, y1 - 16, 0)
    # pins in the schematic's port order: xschem takes @pinlist from the pin boxes' order
    order = list(ports)
    boxes = sorted((ln for ln in pins if ln.startswith("B ")),
                   key=lambda ln: order.index(ln.split("name=")[1].split()[0]))
    out += [ln for ln in pins if ln.startswith("L ")] + boxes + texts
    out += [f"T {{@symname}} {x0} {y0 - 34} 0 0 0.25 0.25 {{}}", f"T {{@name}} {x0} {y1 + 4} 0 0 0.2 0.2 {{}}", ""]
    return "\n".join(out)


def generate(cells: list[str], cells_dir: Path = CELLS_DIR) -> dict[Path, str]:
    return {cells_dir / c / f"{c}.sym": symbol_text(c, cells_dir) for c in cells}


def cell_names(cells_dir: Path = CELLS_DIR) -> list[str]:
    return sorted(p.parent.name for p in cells_dir.glob("*/definition.json"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="default: every cell with a definition.json")
    ap.add_argument("--check", action="store_true", help="compare with the committed symbols, write nothing")
    a = ap.parse_args(argv)
    try:
        files = generate(a.cells or cell_names())
    except SymbolError as exc:
        print(f"symbol: {exc}", file=sys.stderr)
        return 2
    if a.check:
        stale = [p for p, text in files.items() if not p.is_file() or p.read_text() != text]
        for p in stale:
            print(f"{p.relative_to(REPO)} differs from its schematic's ports: run make symbols")
        return 1 if stale else 0
    for p, text in files.items():
        p.write_text(text)
        print(p.relative_to(REPO))
    return 0


if __name__ == "__main__":
    sys.exit(main())
