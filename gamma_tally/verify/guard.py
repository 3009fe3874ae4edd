"""Guard-ring presence check (issue 8): does a cell's layout carry every ring its
definition declares?

A cell declares its rings in ``definition.json``::

    "guard_rings": [{"kind": "ptap", "rail": "VSS", "encloses": "nmos"},
                    {"kind": "ntap", "rail": "VDD", "encloses": "pmos"}]

For each declared ring the check reads the GDS (flattened) and requires:

1. *present and closed*: Activ polygons of the ring's implant (ptap: inside pSD,
   outside NWell; ntap: inside NWell, outside pSD) with holes, such that every declared
   device (``nmos``: gate = GatPoly over Activ outside NWell, ``pmos``: inside NWell)
   lies inside a hole of one of them (a double-height cell has a ring per row). A ring
   cut open has no hole and fails here;
2. *implant and well*: the whole ring polygon has the kind's implant and well (a ptap ring
   partly under NWell, or an ntap ring partly in pSD, fails);
3. *contacted along it*: no part of the ring farther than ``max_gap_um`` (default 1.0 um)
   from a contact on it;
4. *tied to its rail*: every contact on the ring lands on the Metal1 polygon that carries
   the rail's label, and that polygon is not the other rail's.

    python3 -m gamma_tally.verify.guard build/gds/gt_cfglatd_1.gds gt_cfglatd_1 [--definition cells/.../definition.json]

Exit 0 when every ring passes, 1 otherwise; each problem is printed with the ring and
where (um).
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..tech import tech

KINDS = {"ptap": "nmos", "ntap": "pmos"}
DEFAULT_MAX_GAP_UM = 1.0


class GuardDeclarationError(ValueError):
    """A "guard_rings" entry is malformed."""


@dataclass
class RingResult:
    ring: dict
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems


def _xy(b: kdb.Box) -> str:
    return f"({b.left / 1000:g}, {b.bottom / 1000:g})-({b.right / 1000:g}, {b.top / 1000:g}) um"


def check_declaration(rings) -> list[dict]:
    if not isinstance(rings, list) or not rings:
        raise GuardDeclarationError("guard_rings must be a non-empty list")
    out = []
    for k, r in enumerate(rings):
        if not isinstance(r, dict):
            raise GuardDeclarationError(f"guard_rings[{k}] must be an object")
        kind, rail = r.get("kind"), r.get("rail")
        if kind not in KINDS:
            raise GuardDeclarationError(f"guard_rings[{k}].kind={kind!r} is not one of {', '.join(KINDS)}")
        if not isinstance(rail, str) or not rail:
            raise GuardDeclarationError(f"guard_rings[{k}].rail must name a supply pin")
        enc = r.get("encloses", KINDS[kind])
        if enc not in ("nmos", "pmos"):
            raise GuardDeclarationError(f"guard_rings[{k}].encloses={enc!r} is not nmos or pmos")
        gap = r.get("max_gap_um", DEFAULT_MAX_GAP_UM)
        if not isinstance(gap, (int, float)) or gap <= 0:
            raise GuardDeclarationError(f"guard_rings[{k}].max_gap_um={gap!r} must be a positive number")
        out.append({"kind": kind, "rail": rail, "encloses": enc, "max_gap_um": float(gap)})
    return out


def _regions(gds: str, cell: str) -> tuple[dict, list]:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    layers = tech().layers
    regs = {}
    for key in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1"):
        li = ly.find_layer(*layers[key])
        regs[key] = kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li)).merged()
    labels = []
    for key in ("Metal1.text", "Metal1.pin", "Metal1"):
        li = ly.find_layer(*layers[key])
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.append((t.string, kdb.Point(t.x, t.y)))
            it.next()
    regs["_layout"] = ly   # regions read from a layout stay tied to it: keep it alive
    return regs, labels


def _rail_polygon(m1: kdb.Region, labels, rail: str) -> kdb.Region:
    out = kdb.Region()
    for name, p in labels:
        if name == rail:
            out += m1.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    return out.merged()


def check(gds: str, cell: str, rings) -> list[RingResult]:
    rings = check_declaration(rings)
    regs, labels = _regions(gds, cell)
    act, poly, cont = regs["Activ"], regs["GatPoly"], regs["Cont"]
    psd, nwell, m1 = regs["pSD"], regs["NWell"], regs["Metal1"]
    gates = act & poly
    devices = {"nmos": gates - nwell, "pmos": gates & nwell}
    rails = {name for name, _ in labels}
    results = []
    for r in rings:
        res = RingResult(r)
        results.append(res)
        kind, rail, enc = r["kind"], r["rail"], r["encloses"]
        inside = devices[enc]
        if inside.is_empty():
            res.problems.append(f"{kind} ring: the cell has no {enc} device for it to enclose")
            continue
        tie = (act & psd) - nwell if kind == "ptap" else (act & nwell) - psd
        tie -= poly
        # 1. tie polygons with holes, every declared device inside a hole of one of them
        #    (a double-height cell has one ring per row)
        ring = kdb.Region()
        covered = kdb.Region()
        for poly_ in tie.merged().each():
            holes = kdb.Region()
            for h in range(poly_.holes()):
                holes.insert(kdb.Polygon(list(poly_.each_point_hole(h))))
            if holes.is_empty() or (inside & holes).is_empty():
                continue
            ring.insert(poly_)
            covered += holes
        if ring.is_empty() or not (inside - covered).is_empty():
            near = tie.merged()
            where = _xy(near.bbox()) if not near.is_empty() else "nowhere"
            open_at = (inside - covered)
            what = f" ({open_at.count()} gate(s) outside, at {_xy(open_at.bbox())})" if not open_at.is_empty() else ""
            res.problems.append(f"{kind} ring around the {enc}: no closed {kind} Activ ring encloses "
                                f"every {enc} gate{what} (tie Activ at {where}; removed or opened?)")
            continue
        # 2. implant and well over the whole ring (the Activ polygon, before the implant cut)
        whole = act.interacting(ring)
        if kind == "ptap":
            bad = (whole - psd) + (whole & nwell)
        else:
            bad = (whole - nwell) + (whole & psd)
        if not bad.is_empty():
            res.problems.append(f"{kind} ring: part of its Activ lacks the {kind} implant/well at {_xy(bad.bbox())}")
        # 3. contacts along the ring
        on = cont & ring
        gap = int(round(r["max_gap_um"] * 1000))
        far = ring - on.sized(gap)
        if on.is_empty():
            res.problems.append(f"{kind} ring: no contact on it")
        elif not far.is_empty():
            res.problems.append(f"{kind} ring: not contacted along it: {_xy(far.bbox())} is over "
                                f"{r['max_gap_um']:g} um from a contact")
        # 4. tied to the rail through Metal1
        if rail not in rails:
            res.problems.append(f"{kind} ring: the layout has no label {rail}")
            continue
        rail_m1 = _rail_polygon(m1, labels, rail)
        others = kdb.Region()
        for name in rails - {rail}:
            if name in ("VDD", "VSS", "VPWR", "VGND"):
                others += _rail_polygon(m1, labels, name)
        loose = on - rail_m1
        if not on.is_empty() and not loose.is_empty():
            res.problems.append(f"{kind} ring: contacts at {_xy(loose.bbox())} are not on {rail}'s Metal1 "
                                "(ring not tied to its rail)")
        if not (rail_m1 & others).is_empty() or not (on & others).is_empty():
            res.problems.append(f"{kind} ring: its Metal1 touches another supply than {rail}")
    return results


def problems(gds: str, cell: str, rings) -> list[str]:
    return [p for r in check(gds, cell, rings) for p in r.problems]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--definition", help="definition.json (default: cells/<cell>/definition.json)")
    args = ap.parse_args(argv)
    path = Path(args.definition or Path(__file__).resolve().parents[2] / "cells" / args.cell / "definition.json")
    d = json.loads(path.read_text())
    if "guard_rings" not in d:
        print(f"{args.cell}: no guard_rings declared in {path}")
        return 1
    results = check(args.gds, args.cell, d["guard_rings"])
    for r in results:
        state = "ok" if r.ok else "FAIL"
        print(f"{args.cell}: {r.ring['kind']} ring ({r.ring['encloses']}, {r.ring['rail']}): {state}")
        for p in r.problems:
            print(f"  {p}")
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
