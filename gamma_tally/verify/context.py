"""Build DRC test layouts that put a cell into the surroundings a placer gives it.

A cell that is clean alone can still fail next to a neighbour (well spacing,
metal spacing across the boundary) or next to a flipped copy of itself. The
functions here write a new GDS with one top cell:

* ``alone``            - the cell itself as top.
* ``between_kit_cells`` - the cell abutted between two kit cells, plus a second
  row mirrored in Y (sharing the rail, as rows do) with the neighbours swapped; once
  with a flop and a NAND, once with the kit's fillers (``NEIGHBOURS``).
* ``abutment_array``   - rows x cols copies, odd rows mirrored in Y, odd columns
  mirrored about the cell's own vertical axis, all abutted on prBoundary.

A cell several rows high (a double-height VSS-VDD-VSS cell) is placed on whole
multiples of its own height, with kit neighbours in each row it spans.

Kit cells are read from ``$PDK_ROOT`` at run time and only ever copied into the
generated layout (which lives under build/ or a temp dir, never in the repo).
"""

import os

import klayout.db as db

from ..tech import kit_root

ROW_H = 3780                      # row pitch in dbu (nm), CoreSite height
PR_BOUNDARY = (189, 4)            # kit cells carry their prBoundary on 189/4


def kit_gds():
    """Path of the kit's standard-cell GDS (resolved at run time from $PDK_ROOT)."""
    return os.path.join(kit_root(), "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def read_layout(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"GDS not found: {path}")
    ly = db.Layout()
    ly.read(path)
    return ly


def pr_box(layout, cell):
    """prBoundary box (189/4) of a cell, searched through its hierarchy."""
    li = layout.find_layer(*PR_BOUNDARY)
    if li is None:
        raise ValueError(f"{layout.cell(cell).name}: no prBoundary layer 189/4")
    box = layout.cell(cell).bbox_per_layer(li)
    if box.empty():
        raise ValueError(f"{layout.cell(cell).name}: empty prBoundary 189/4")
    return box


def _import(target, source_path, name):
    """Copy cell `name` (with its hierarchy) from a GDS into `target`.

    Returns (cell index in target, prBoundary box)."""
    src = read_layout(source_path)
    sc = src.cell(name)
    if sc is None:
        raise ValueError(f"cell {name!r} not found in {source_path}")
    if abs(src.dbu - target.dbu) > 1e-9:
        raise ValueError(f"{source_path}: dbu {src.dbu} != {target.dbu}")
    tc = target.create_cell(name)
    tc.copy_tree(sc)
    box = pr_box(target, tc.cell_index())
    return tc.cell_index(), box


def _place(top, ci, box, x, y, flip_x=False, flip_y=False):
    """Instance `ci` so its prBoundary lands at lower-left (x, y).

    flip_x mirrors about the cell's own vertical axis, flip_y about its
    horizontal axis; both keep the prBoundary footprint in place."""
    # Trans(rot*90deg, mirror at x axis first): M90 (x -> -x) = (2, True), M0 = (0, True)
    rot, mir = {(False, False): (0, False), (True, False): (2, True),
                (False, True): (0, True), (True, True): (2, False)}[(flip_x, flip_y)]
    b = box.transformed(db.Trans(rot, mir, 0, 0))   # boundary after the flip
    t = db.Trans(rot, mir, x - b.left, y - b.bottom)
    top.insert(db.CellInstArray(ci, t))
    return t


def _new_layout(dbu=0.001):
    ly = db.Layout()
    ly.dbu = dbu
    return ly


def _write(ly, top, out):
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
    return top.name


def alone(gds, cell, out):
    """Write `cell` from `gds` as the only top cell of `out`. Returns the top name."""
    ly = _new_layout()
    ci, _ = _import(ly, gds, cell)
    return _write(ly, ly.cell(ci), out)


def _rows_of(box, cell):
    """How many rows a cell spans (1 for the kit's height, 2 for a double-height cell)."""
    if box.height() % ROW_H or box.height() <= 0:
        raise ValueError(f"{cell}: prBoundary height {box.height()} is not a multiple of {ROW_H}")
    return box.height() // ROW_H


# Neighbour pairs (left, right) of the between-kit context: a flop and a NAND, and the
# kit's fillers, which the flow's filler step puts beside any cell (their n+ Activ sits
# 0.16-0.20 um from their edge, closer to the bottom rail than any logic cell's).
NEIGHBOURS = (("sg13g2_dfrbpq_1", "sg13g2_nand2_1"), ("sg13g2_fill_2", "sg13g2_fill_1"))


def between_kit_cells(gds, cell, out, pairs=NEIGHBOURS):
    """For each (left, right) pair, two rows: [left|cell|right] and, mirrored in Y above
    it, [right|cell|left]; the pairs' blocks stacked, rail on rail.

    The mirrored row sits at y = 2*ROW_H with MX so both rows share the rail
    at y = ROW_H, which puts the cell's other well next to the neighbours.
    A cell n rows high gets kit neighbours in each of its rows (every odd row
    mirrored, as a placer's rows are) and its mirrored copy n rows up."""
    ly = _new_layout()
    top = ly.create_cell(f"{cell}_between")
    ci, cbox = _import(ly, gds, cell)
    n = _rows_of(cbox, cell)
    kit = {}
    for name in {c for pair in pairs for c in pair}:
        kit[name] = _import(ly, kit_gds(), name)
    for p, (left, right) in enumerate(pairs):
        for half, (a, b) in enumerate([(kit[left], kit[right]), (kit[right], kit[left])]):
            block = 2 * p + half
            y0 = block * n * ROW_H
            _place(top, ci, cbox, a[1].width(), y0, flip_y=bool(half))
            for k in range(n):
                row = block * n + k
                _place(top, a[0], a[1], 0, row * ROW_H, flip_y=bool(row % 2))
                _place(top, b[0], b[1], a[1].width() + cbox.width(), row * ROW_H, flip_y=bool(row % 2))
    return _write(ly, top, out)


def abutment_array(gds, cell, out, rows=4, cols=4):
    """rows x cols abutted copies; odd rows mirrored in Y, odd columns in X."""
    ly = _new_layout()
    top = ly.create_cell(f"{cell}_array")
    ci, box = _import(ly, gds, cell)
    n = _rows_of(box, cell)
    for r in range(rows):
        for c in range(cols):
            _place(top, ci, box, c * box.width(), r * n * ROW_H,
                   flip_x=bool(c % 2), flip_y=bool(r % 2))
    return _write(ly, top, out)


CONTEXTS = {"alone": alone, "between": between_kit_cells, "array": abutment_array}
