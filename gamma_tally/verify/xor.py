"""Check that a cell is not a copy of a kit cell (Activ, GatPoly, Metal1 XOR).

Each kit cell whose prBoundary has the same size is compared with our cell
flattened, both moved so the prBoundary's lower-left is at the origin, and
also with our cell mirrored in X, in Y and rotated 180 degrees (a flipped copy
is still a copy). Equal means all three layers XOR to nothing.
"""

import argparse
import sys

import klayout.db as db

from .context import PR_BOUNDARY, kit_gds, pr_box, read_layout

LAYERS = [(1, 0), (5, 0), (8, 0)]          # Activ, GatPoly, Metal1

# The flips of a boundary-aligned shape: identity, mirror X (x -> -x),
# mirror Y (y -> -y), rotate 180.
VARIANTS = {"r0": db.Trans(0, False, 0, 0), "mx": db.Trans(2, True, 0, 0),
            "my": db.Trans(0, True, 0, 0), "r180": db.Trans(2, False, 0, 0)}


def _regions(layout, cell):
    """Flattened, merged layers of `cell` with its prBoundary moved to (0, 0)."""
    box = pr_box(layout, cell.cell_index())
    shift = db.Trans(-box.left, -box.bottom)
    out = []
    for ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out.append(r.transformed(shift).merged())
    return box, out


def _variant(regions, box, trans):
    """Regions flipped by `trans` and shifted back so the boundary is at (0, 0)."""
    b = db.Box(0, 0, box.width(), box.height()).transformed(trans)
    t = db.Trans(-b.left, -b.bottom) * trans
    return [r.transformed(t) for r in regions]


def equal_kit_cells(gds, cell, kit=None):
    """Names of kit cells equal to `cell` of `gds` under any of the flips."""
    return [name for name, _ in compare(gds, cell, kit)[0]]


def compare(gds, cell, kit=None):
    """([(kit cell, variant)] that are equal, kit cells total, kit cells XOR-checked)."""
    ours = read_layout(gds)
    oc = ours.cell(cell)
    if oc is None:
        raise ValueError(f"cell {cell!r} not found in {gds}")
    box, regs = _regions(ours, oc)
    variants = {k: _variant(regs, box, t) for k, t in VARIANTS.items()}
    kl = read_layout(kit or kit_gds())
    hits, total, compared = [], 0, 0
    pr = kl.find_layer(*PR_BOUNDARY)
    for kc in kl.each_cell():
        total += 1
        kbox = kc.bbox_per_layer(pr) if pr is not None else db.Box()
        if kbox.empty() or (kbox.width(), kbox.height()) != (box.width(), box.height()):
            continue                    # different footprint: cannot be equal
        compared += 1
        _, kregs = _regions(kl, kc)
        for name, vregs in variants.items():
            if all((a ^ b).is_empty() for a, b in zip(vregs, kregs)):
                hits.append((kc.name, name))
                break
    return hits, total, compared


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    a = ap.parse_args(argv)
    try:
        hits, total, compared = compare(a.gds, a.cell)
    except (FileNotFoundError, ValueError, RuntimeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if hits:
        print(f"{a.cell} equals kit cell(s): " + ", ".join(f"{n} ({v})" for n, v in hits))
        return 1
    print(f"{a.cell}: differs from all {total} kit cells "
          f"({compared} with the same prBoundary size XOR-checked)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
