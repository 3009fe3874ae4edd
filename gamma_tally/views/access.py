"""Room for a Via1 on every signal pin of a LEF abstract (a fast, geometric pre-check of
OpenROAD's pin access; `gamma_tally.pinaccess` runs the router itself).

    python3 -m gamma_tally.views.access [--lef library/gamma_tally.lef]

A pin is reachable here when its PORT has Metal2 (the block router lands on it or stacks a
Via2, nothing of the cell lies above Metal2), or when some point of its Metal1 takes a
Via1 of the tech LEF's sizes in one of its orientations with
  * the Via1 cut from every other cut by the cut spacing (V1.b),
  * the Metal1 enclosure M1.b from every other pin's Metal1 and the OBS,
  * the Metal2 landing Mn.b from every other Metal2 (OBS, other pins).
Every distance is read from the kit through gamma_tally.tech; the via sizes are the tech
LEF's Via1 shapes (cut V1.a, Metal1 enclosure V1.c/V1.c1, Metal2 end cap M2_C1_ENDCAP_UM).
Spacings are taken as boxes (corners count as edges): stricter than the kit's Euclidean
rule, never looser.

Room somewhere is not enough: OpenROAD tries only some points (track crossings, the centres
of the pin's rectangles, ...). A pin counts as reachable when, for one rectangle of its
Metal1 as the LEF writes it, the room holds the rectangle's centre or a stretch of the
rectangle's centre line (either way) at least one routing pitch long, so that a track of
any offset crosses it. A 46 nm sliver along the top of a 0.16 um wire was found by this
check and missed by the router (gt_colmux4_1 S0, 2026-12-16).

A cell on the flop template draws nothing on Metal2 and Via1 (`ROUTER_LAYERS`), so every
pin must take its Via1 from the block router: `gds_router_layers` lists a layout's shapes
on those layers, `lef_router_layers` the PINs and OBS of a LEF macro with geometry on them
(tests/views/test_template_cells.py).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from ..tech import M2_C1_ENDCAP_UM, tech, um
from .lef import LIBRARY_LEF, _rects, fmt_um, parse_macros


def _region(boxes) -> kdb.Region:
    r = kdb.Region()
    for b in boxes:
        r.insert(b)
    return r.merged()


def via_sizes() -> dict[str, tuple[int, int]]:
    """Half sizes (dx, dy) of the Via1 cut, of its Metal1 pads and Metal2 landings."""
    t = tech()
    v = t.rule("V1.a")
    c, c1 = t.rule("V1.c"), t.rule("V1.c1")
    e2 = um(M2_C1_ENDCAP_UM)
    return {"cut": (v // 2, v // 2),
            "m1": [(v // 2 + c1, v // 2 + c), (v // 2 + c, v // 2 + c1)],
            "m2": [(t.rule("Mn.a") // 2, v // 2 + e2), (v // 2 + e2, t.rule("Mn.a") // 2)]}


def room(macro: dict, pin: str) -> kdb.Region:
    """Points of `pin`'s Metal1 where a Via1 centre may go (empty: none)."""
    m1_other = _region(macro["obs"] + [b for p, bs in macro["pins"].items() if p != pin for b in bs])
    m2_other = _region(macro["obs2"] + [b for p, bs in macro["pins2"].items() if p != pin for b in bs])
    cuts_other = _region(macro["obsv"] + [b for p, bs in macro["pinsv"].items() if p != pin for b in bs])
    return via_room(_region(macro["pins"][pin]), m1_other, m2_other, cuts_other)


def via_room(own: kdb.Region, m1_other: kdb.Region, m2_other: kdb.Region,
             cuts_other: kdb.Region) -> kdb.Region:
    """Points of the Metal1 `own` where a Via1 centre may go, given the other nets' Metal1,
    Metal2 and Via1 cuts (dbu regions; empty: no room)."""
    t = tech()
    s = via_sizes()
    cut = s["cut"][0]
    sp1, sp2, spv = t.rule("M1.b"), t.rule("Mn.b"), t.rule("V1.b")
    # Region.sized(dx, dy, mode): with two integers KLayout reads (d, mode) and sizes both
    # ways by the first, so the anisotropic calls below must give the mode (2) themselves
    blocked_cut = cuts_other.sized(spv + cut - 1)
    best = kdb.Region()
    for dx1, dy1 in s["m1"]:
        b1 = m1_other.sized(sp1 + dx1 - 1, sp1 + dy1 - 1, 2)
        for dx2, dy2 in s["m2"]:
            b2 = m2_other.sized(sp2 + dx2 - 1, sp2 + dy2 - 1, 2)
            best += own - b1 - b2 - blocked_cut
    half = t.grid // 2
    # a sliver thinner than a grid step offers no point a router would pick
    return best.merged().sized(-half).sized(half)


def reachable(own: kdb.Region, room_: kdb.Region) -> bool:
    """Whether the Via1 room on the Metal1 `own` holds a point the block router tries
    (see the module docstring)."""
    if room_.is_empty():
        return False
    tp = tech().template
    pitch = max(tp.m1_pitch, tp.m2_pitch)
    for r in _rects(own):
        c = r.center()
        if not room_.interacting(kdb.Region(kdb.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))).is_empty():
            return True
        for line in (kdb.Box(r.left, c.y - 1, r.right, c.y + 1), kdb.Box(c.x - 1, r.bottom, c.x + 1, r.top)):
            for piece in (room_ & kdb.Region(line)).merged().each():
                b = piece.bbox()
                if max(b.width(), b.height()) >= pitch:
                    return True
    return False


def pin_reachable(macro: dict, pin: str) -> bool:
    """Whether signal pin `pin` of a parsed macro (lef.parse_macros) has Metal2 in its PORT
    or room for a Via1 where the block router looks for one."""
    if macro["pins2"].get(pin):
        return True
    return reachable(_region(macro["pins"][pin]), room(macro, pin))


def unreachable(lef_text: str, cells=None, directions=None) -> list[str]:
    """'cell/pin' of every signal pin with neither Metal2 nor room for a Via1; only the
    macros named in `cells` (all if None; a name missing from the LEF is an error) and
    only pins of the DIRECTIONs in `directions` (e.g. {"INPUT"}; all if None)."""
    from ..pinaccess import macros as signal_pins
    signals = signal_pins(lef_text)
    parsed = parse_macros(lef_text)
    names = sorted(parsed) if cells is None else sorted(cells)
    missing = [n for n in names if n not in parsed]
    if missing:
        raise ValueError(f"no MACRO {', '.join(missing)} in the LEF")
    out = []
    for name in names:
        for pin, direction in sorted(signals.get(name, {}).items()):
            if directions is not None and direction not in directions:
                continue
            if not pin_reachable(parsed[name], pin):
                out.append(f"{name}/{pin}")
    return out


# The layers a cell on the flop template leaves to the block router: it draws nothing on
# them, so its abstract blocks no Metal2 track and offers no Metal2 to land on.
ROUTER_LAYERS = ("Metal2", "Via1")


def gds_router_layers(gds: Path, cell: str, layers=ROUTER_LAYERS) -> list[str]:
    """Shapes of `cell` (with its hierarchy) in `gds` on the `layers` (tech.py's layer
    keys; every datatype of their GDS layer numbers: drawing, pin, text, ...), one line per
    layer/datatype with the count and the first shape (empty: none)."""
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"layout not found: {gds}")
    numbers = {tech().layers[key][0]: key for key in layers}
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    out = []
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        info = ly.get_info(li)
        if info.layer not in numbers:
            continue
        boxes = sorted((it.shape().bbox().transformed(it.trans()) for it in top.begin_shapes_rec(li).each()),
                       key=lambda b: (b.left, b.bottom, b.right, b.top))
        if boxes:
            b = boxes[0]
            first = " ".join(fmt_um(v) for v in (b.left, b.bottom, b.right, b.top))
            out.append(f"{cell}: {len(boxes)} shape(s) on {numbers[info.layer]} "
                       f"({info.layer}/{info.datatype}), first at {first} um")
    return out


def lef_router_layers(lef_text: str, macro: str, layers=ROUTER_LAYERS) -> list[str]:
    """Each PIN and the OBS of MACRO `macro` that has geometry on one of the LEF `layers`,
    one line each naming the layer (empty: none; a missing MACRO is one line too)."""
    m = re.search(rf"^MACRO {re.escape(macro)}\s*\n(.*?)^END {re.escape(macro)}\s*$", lef_text, re.S | re.M)
    if m is None:
        return [f"{macro}: no MACRO in the LEF"]
    body = m.group(1)
    sections = [(f"PIN {p.group(1)}", p.group(2))
                for p in re.finditer(r"^\s*PIN (\S+)\s*\n(.*?)^\s*END \1\s*$", body, re.S | re.M)]
    sections += [("OBS", o.group(1)) for o in re.finditer(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", body, re.S | re.M)]
    out = []
    for what, text in sections:
        # geometry follows a LAYER statement at the start of a line (ANTENNA... LAYER is no geometry)
        parts = re.split(r"^\s*LAYER\s+(\S+)[^\n]*\n", text, flags=re.M)
        for lay, geometry in zip(parts[1::2], parts[2::2]):
            if lay in layers:
                n = len(re.findall(r"^\s*(RECT|POLYGON|PATH)\b", geometry, re.M))
                out.append(f"{macro}: {what} has {n} shape(s) on LAYER {lay}")
        # a placed via: the tech LEF's lowest cut layer is Via1, so any VIA brings Via1 and Metal2
        vias = len(re.findall(r"^\s*VIA\s", text, re.M))
        if vias and "Via1" in layers:
            out.append(f"{macro}: {what} has {vias} VIA statement(s) (Via1 and Metal2)")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lef", type=Path, default=LIBRARY_LEF)
    a = ap.parse_args(argv)
    bad = unreachable(a.lef.read_text())
    for b in bad:
        print(f"no room for a Via1: {b}")
    print(f"{len(bad)} pin(s) without room for a Via1 in {a.lef}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
