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

The pairs default to the "pairs" of the cell's "seu" section. With --qcrit QCRIT.json
the distance of the junctions that collect in each struck state is added: a node at 1 is
upset through its NMOS drains, a node at 0 through its PMOS drains ("X1+X2 (0,1)": X1's
PMOS drains to X2's NMOS drains).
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


def drain_regions(lvsdb: str, cell: str, kind: str | None = None) -> dict[str, kdb.Region]:
    """{schematic net: source/drain diffusion of the devices on it} from an lvsdb; kind
    "nmos" or "pmos" keeps only that device type's diffusion (the junction that collects
    when the node is at 1 resp. 0)."""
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
            if kind and not tref.device().device_class().name.lower().endswith(kind):
                continue
            for _, r in lvs.shapes_of_terminal(tref).items():
                reg += r
        if not reg.is_empty():
            out[sch] = reg.merged()
    return out


def collecting(lvsdb: str, cell: str, pairs_levels) -> dict[str, float]:
    """{"A+B (la,lb)": um}: distance of the junctions that collect in a state where A is at
    la and B at lb (a node at 1 is upset through its NMOS drains, at 0 through its PMOS
    drains)."""
    regs = {k: {n.upper(): r for n, r in drain_regions(lvsdb, cell, k).items()} for k in ("nmos", "pmos")}
    out = {}
    for (a, b), (la, lb) in pairs_levels:
        ra = regs["nmos" if la else "pmos"].get(a.upper())
        rb = regs["nmos" if lb else "pmos"].get(b.upper())
        if ra is None or rb is None:
            raise SpacingError(f"{cell}: {a} or {b} has no {'NMOS' if la else 'PMOS'}/{'NMOS' if lb else 'PMOS'} drain")
        out[f"{a}+{b} ({la},{lb})"] = round(region_distance(ra, rb) / 1000.0, 3)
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


def cell_spacing(cell: str, pairs=None, gds=None, netlist=None, levels=None) -> dict[str, float]:
    """Run the kit LVS of the cell (temporary folder) and measure its pairs; with levels
    ([(la, lb), ...], one per pair and state) the collecting junctions' distances too."""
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
        out = measure(res.lvsdb, cell, [tuple(p) for p in pairs])
        if levels:
            out.update(collecting(res.lvsdb, cell, levels))
        return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("pairs", nargs="*", metavar="A,B")
    ap.add_argument("--gds")
    ap.add_argument("--netlist")
    ap.add_argument("--qcrit", help="a qcrit JSON: also the collecting junctions' distance of its pairs in each state")
    a = ap.parse_args(argv)
    pairs = [tuple(p.split(",")) for p in a.pairs] or None
    levels = None
    if a.qcrit:
        q = json.loads(Path(a.qcrit).read_text())
        levels = sorted({(tuple(k.split("+")), tuple(e["levels"])) for k, per in q.get("pairs", {}).items()
                         for e in per.values()})
    try:
        r = cell_spacing(a.cell, pairs, a.gds, a.netlist, levels)
    except SpacingError as exc:
        print(f"{a.cell}: error: {exc}", file=sys.stderr)
        return 2
    print("| pair | min. drain diffusion distance (um) |\n|---|---|")
    for k, v in r.items():
        print(f"| {k} | {v:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
