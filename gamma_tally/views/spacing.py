"""Node spacing measured from the layout (issue 8): the smallest distance between the
drain diffusions of two storage nodes.

The nets come from the kit's LVS of the cell (``gamma_tally.verify.lvs``): its lvsdb
holds the extracted layout netlist with the shapes of every device terminal, and the
cross-reference names each layout net after the schematic. A node's drain diffusion is
the union of the source/drain terminal shapes (Activ between gates) of every MOS device
that has a source or drain on the node, NMOS and PMOS alike. The distance of two nodes
is the smallest Euclidean distance between any piece of one and any piece of the other
(0 when they touch, which two different nets never do in a matching layout).

    python3 -m gamma_tally.views.spacing CELL A,B [C,D ...] [--gds G --netlist N]

The pairs default to the "pairs" of the cell's "seu" section.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"
SD_TERMINALS = ("S", "D")


class SpacingError(RuntimeError):
    """The layout could not be compared or a net is missing; the message says why."""


def _boxes(region: kdb.Region) -> list[kdb.Box]:
    out = []
    for poly in region.merged().each():
        for trap in kdb.Region(poly).decompose_trapezoids_to_region().each():
            out.append(trap.bbox())
    return out


def box_distance(a: kdb.Box, b: kdb.Box) -> float:
    """Euclidean distance of two boxes in dbu (0 when they touch or overlap)."""
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


def region_distance(a: kdb.Region, b: kdb.Region) -> float:
    ba, bb = _boxes(a), _boxes(b)
    if not ba or not bb:
        raise SpacingError("an empty diffusion region has no distance")
    return min(box_distance(x, y) for x in ba for y in bb)


def drain_regions(lvsdb: str, cell: str) -> dict[str, kdb.Region]:
    """{schematic net: source/drain diffusion of the devices on it} from an lvsdb."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    names = {}
    for cp in xref.each_circuit_pair():
        if cp.first() is None or cp.first().name != cell:
            continue
        for npair in xref.each_net_pair(cp):
            a, b = npair.first(), npair.second()
            if a is not None and b is not None:
                names[a.cluster_id] = b.name
    if not names:
        raise SpacingError(f"{lvsdb}: no net pairs of {cell} (did LVS run?)")
    circuit = lvs.netlist().circuit_by_name(cell)
    out: dict[str, kdb.Region] = {}
    for net in circuit.each_net():
        sch = names.get(net.cluster_id)
        if sch is None:
            continue
        reg = kdb.Region()
        for tref in net.each_terminal():
            if tref.terminal_def().name not in SD_TERMINALS:
                continue
            for _, r in lvs.shapes_of_terminal(tref).items():
                reg += r
        if not reg.is_empty():
            out[sch] = reg.merged()
    return out


def measure(lvsdb: str, cell: str, pairs) -> dict[str, float]:
    """{"A+B": distance in um} of every pair of schematic nets."""
    regions = drain_regions(lvsdb, cell)
    upper = {k.upper(): k for k in regions}
    out = {}
    for a, b in pairs:
        ka, kb = upper.get(a.upper()), upper.get(b.upper())
        for name, k in ((a, ka), (b, kb)):
            if k is None:
                raise SpacingError(f"{cell}: net {name} has no drain diffusion in the layout "
                                   f"(nets: {', '.join(sorted(regions))})")
        out[f"{a}+{b}"] = round(region_distance(regions[ka], regions[kb]) / 1000.0, 3)
    return out


def cell_spacing(cell: str, pairs=None, gds=None, netlist=None) -> dict[str, float]:
    """Run the kit LVS of the cell (temporary folder) and measure its pairs."""
    from ..verify import lvs
    d = json.loads((CELLS_DIR / cell / "definition.json").read_text())
    if pairs is None:
        pairs = d.get("seu", {}).get("pairs")
        if not pairs:
            raise SpacingError(f"{cell}: no pairs given and the seu section lists none")
    gds = Path(gds) if gds else REPO / "build" / "gds" / f"{cell}.gds"
    netlist = Path(netlist) if netlist else REPO / "build" / "netlist" / f"{cell}.spice"
    with tempfile.TemporaryDirectory(prefix=f"spacing_{cell}_") as tmp:
        res = lvs.run_lvs(str(gds), cell, str(netlist), tmp)
        if not res.ok:
            raise SpacingError(f"{cell}: LVS does not match, the nets cannot be named: {res.problems[:2]}")
        return measure(res.lvsdb, cell, [tuple(p) for p in pairs])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("pairs", nargs="*", metavar="A,B")
    ap.add_argument("--gds")
    ap.add_argument("--netlist")
    a = ap.parse_args(argv)
    pairs = [tuple(p.split(",")) for p in a.pairs] or None
    try:
        r = cell_spacing(a.cell, pairs, a.gds, a.netlist)
    except SpacingError as exc:
        print(f"{a.cell}: error: {exc}", file=sys.stderr)
        return 2
    print("| pair | min. drain diffusion distance (um) |\n|---|---|")
    for k, v in r.items():
        print(f"| {k} | {v:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
