"""Ringed family (issue 8): hardened cells whose NMOS and PMOS each sit inside a closed,
contacted guard ring, placed and routed from the cell's own xschem schematic.

Row cross-section (single-height cell, bottom up; every distance from the kit's rules):

    VSS rail over its ptap strip  = the N ring's bottom side
    NMOS row (contact track T0), NMOS poly pads (T1)
    N ring top side: p+ Activ in pSD, contacted, Metal1 on track T2, NW.f below NWell
    band track T3 (Metal1 between the rings)
    P ring bottom side: n+ Activ in NWell (NW.e), contacted, Metal1 on track T4
    PMOS poly pads (T5), PMOS row (contact track T6)
    VDD rail over its ntap strip  = the P ring's top side

Both rings are closed in Activ: the rail tie strips are one side each, two side columns
at the ends of the rows join them to the far side, all contacted and covered by Metal1
that runs into the rail. Poly cannot cross a ring (over the ring's Activ it would make a
transistor), so every gate of the cell is split: an NMOS gate has its poly pad inside the
N ring, a PMOS gate inside the P ring, and every connection between the two rows crosses
the rings' Metal1 on Metal2. The NWell's lower edge is moved up from the kit's template
(the N ring needs NW.f below it); the N ring keeps NW.f from the kit neighbours' NWell
overhang too, since the rings stay a CoreSite clear of the cell's side edges.

Placement: gate columns in the assembler's record form (`gamma_tally.assembler`), stored
in the cell's definition; the routing is the assembler's negotiated-congestion router on
this cell's own track plan, with the rings' Metal1 as fixed obstacles.
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import assembler as asmb
from ..netlist import lvs_netlist
from ..primitives import Canvas, ParameterError, contact_row, pin, tap_strip
from ..tech import snap_up, tech

CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"
M1, M2 = asmb.M1, asmb.M2
# track roles, bottom up
T_NC, T_NPAD, T_NRING, T_BAND, T_PRING, T_PPAD, T_PC = range(7)


@dataclass(frozen=True)
class RingPlan:
    """The ringed row's vertical plan (dbu), from the rules and the widest fingers."""

    yn: int            # NMOS Activ bottom
    p_top: int         # PMOS Activ top
    wn: int
    wp: int
    n_ring: tuple      # (bottom, top) of the N ring's top side
    p_ring: tuple      # (bottom, top) of the P ring's bottom side
    nwell_bottom: int
    tracks: tuple
    ring_w: int        # width of a ring side (one contact: Cnt.a + 2*Cnt.c)
    side_gap: int      # slots between a ring side column and the first diffusion slot


def ring_plan(l: int, wn: int, wp: int) -> RingPlan:
    t = tech()
    tp = t.template
    a, cc, ce, cd = t.rule("Cnt.a"), t.rule("Cnt.c"), t.rule("Cnt.e"), t.rule("Cnt.d")
    ring_w = a + 2 * cc
    pad = a + 2 * cd
    half_tap = tp.tap_half_height
    via_pitch = (t.rule("V1.a") + 2 * t.rule("V1.c")) // 2 + t.rule("M1.a") // 2 + t.rule("M1.b")
    g = t.grid
    # NMOS: pSD of the VSS tie (template) keeps pSD.j from the NFET gate
    yn = max(tp.psd_tap[2] + t.rule("pSD.j"), half_tap + t.rule("Gat.d") + t.rule("Gat.c"))
    t_nc = yn + wn // 2
    t_npad = snap_up(max(yn + wn + ce + a // 2, t_nc + via_pitch), g)
    n_ring_lo = max(t_npad + pad // 2 + t.rule("Gat.d"),                      # poly pad Gat.d
                    yn + wn + t.rule("pSD.j") + t.rule("pSD.c1"),              # ring pSD to NFET gate
                    t_npad + via_pitch - ring_w // 2)
    n_ring = (n_ring_lo, n_ring_lo + ring_w)
    nwell_bottom = n_ring[1] + t.rule("NW.f")
    p_ring_lo = nwell_bottom + t.rule("NW.e")
    p_ring = (p_ring_lo, p_ring_lo + ring_w)
    t_nring, t_pring = sum(n_ring) // 2, sum(p_ring) // 2
    t_band = (t_nring + t_pring) // 2 // g * g
    t_ppad = snap_up(max(p_ring[1] + t.rule("Gat.d") + pad // 2, t_pring + via_pitch), g)
    p_bot = t_ppad + a // 2 + ce
    p_top = min(tp.row_height - half_tap - max(t.rule("pSD.i") + t.rule("pSD.d1"), t.rule("Gat.d") + t.rule("Gat.c")),
                tp.row_height - half_tap - t.rule("Act.b"))
    if p_top - p_bot < wp:
        raise ParameterError(f"PMOS {wp / 1000} um does not fit the ringed row between "
                             f"{p_bot / 1000} and {p_top / 1000} um (NW.f, NW.e, Cnt.e, pSD.i)")
    # PMOS pSD (pSD.i round the gate) keeps pSD.d1 from the n+ ring
    if p_top - wp - t.rule("pSD.i") < p_ring[1] + t.rule("pSD.d1"):
        raise ParameterError("PMOS pSD would reach the n+ ring (pSD.i, pSD.d1)")
    t_pc = p_top - min(wp, min_p_width()) // 2
    tracks = (t_nc, t_npad, t_nring, t_band, t_pring, t_ppad, t_pc)
    for lo, hi in zip(tracks, tracks[1:]):
        if hi - lo < via_pitch:
            raise ParameterError(f"tracks at {lo} and {hi} nm closer than a via pad allows (V1.c, M1.b)")
    # ring side column: Act.b / pSD.d (N) and pSD.c + pSD.d1 (P) from the row's Activ
    hp = (l + 2 * t.rule("Cnt.f") + a) // 2
    gap = max(t.rule("Act.b"), t.rule("pSD.c1") + t.rule("pSD.d"), t.rule("pSD.c") + t.rule("pSD.d1"))
    side_gap = -(-(a // 2 + cc + gap + ring_w // 2) // hp)
    return RingPlan(yn, p_top, wn, wp, n_ring, p_ring, nwell_bottom, tracks, ring_w, side_gap)


def min_p_width() -> int:
    t = tech()
    return t.rule("Cnt.a") + 2 * t.rule("Cnt.c")


def _grid(plan: RingPlan, l: int, n_rows: int = 1) -> asmb.Grid:
    t = tech()
    a = t.rule("Cnt.a")
    hp = (l + 2 * t.rule("Cnt.f") + a) // 2
    h = t.template.row_height
    tracks = plan.tracks if n_rows == 1 else \
        plan.tracks + (h,) + tuple(2 * h - y for y in reversed(plan.tracks))
    return asmb.Grid(hp=hp, l=l, diff_half=a // 2 + t.rule("Cnt.c"), yn=plan.yn, p_top=plan.p_top,
                     tracks=tracks, n_tracks=(T_NC,), p_tracks=(T_PC,), pad_tracks=(T_NPAD, T_PPAD),
                     cap=t.rule("Gat.c"), pad_half=a // 2 + t.rule("Cnt.e"), via_clear=True)


def _row_tracks(row: int) -> dict:
    """Track indices of one row's roles; row 1 (the upper, mirrored row of a double-height
    cell) sits above the shared VDD rail track (index 7)."""
    roles = ("nc", "npad", "nring", "band", "pring", "ppad", "pc")
    if row == 0:
        return {r: k for k, r in enumerate(roles)}
    return {r: 14 - k for k, r in enumerate(roles)}


def _terminals(rows: list, off: int) -> list:
    terms = []
    for ri, pl in enumerate(rows):
        tk = _row_tracks(ri)
        for row, group, net in asmb.diffusion_groups(pl):
            if net in asmb.SUPPLIES:
                continue
            tr = tk["nc"] if row == "n" else tk["pc"]
            terms.append(asmb.Terminal(net, [(s + off, tr) for s in group], "diff", (group[0] + off, row, ri)))
        for i, col in enumerate(pl.slots):
            if not asmb.real(col):
                continue
            g = 2 * i + 1 + off
            if col.n:
                terms.append(asmb.Terminal(col.n.g, [(g, tk["npad"])], "gate", (g, "n", ri)))
            if col.p:
                terms.append(asmb.Terminal(col.p.g, [(g, tk["ppad"])], "gate", (g, "p", ri)))
    return terms


def _fixed(rows: list, off: int, n_slots: int) -> tuple[dict, list]:
    fixed, taps = {}, []
    for ri, pl in enumerate(rows):
        tk = _row_tracks(ri)
        for (s, row), net in asmb._diff_nets(pl).items():
            if net not in asmb.SUPPLIES:
                continue
            if (row == "n") != (net == "VSS"):
                raise ParameterError(f"{net} on the {row.upper()} row: not a rail this row reaches")
            fixed[(s + off, tk["nc"] if row == "n" else tk["pc"], M1)] = net
            taps.append((s + off, row, net, ri))
        for s in range(n_slots):
            fixed[(s, tk["nring"], M1)] = "VSS"
            fixed[(s, tk["pring"], M1)] = "VDD"
        for s in (0, n_slots - 1):
            for r in ("nc", "npad"):
                fixed[(s, tk[r], M1)] = "VSS"
            for r in ("ppad", "pc"):
                fixed[(s, tk[r], M1)] = "VDD"
    if len(rows) == 2:
        for s in range(n_slots):
            fixed[(s, 7, M1)] = "VDD"      # the shared VDD rail
    return fixed, taps


def split_rows(placement: list, placement_top: list | None, devices) -> list:
    """The placement(s) as assembler Placements; every device placed once over both rows."""
    try:
        if placement_top is None:
            return [asmb.placement_from_record(placement, devices)]
        both = asmb.placement_from_record(list(placement) + ["break"] + list(placement_top), devices)
    except asmb.AssemblyError as exc:
        raise ParameterError(str(exc)) from exc
    k = len(placement)
    return [asmb.Placement(both.slots[:k]), asmb.Placement(both.slots[k + 1:])]


def route_rows(rows: list, plan: "RingPlan", l: int, iterations: int):
    """(grid, routing, router, terms, fixed, taps, n_slots) or raises ParameterError."""
    grid = _grid(plan, l, len(rows))
    off = plan.side_gap
    n_slots = max(pl.n_slots for pl in rows) + 2 * off
    terms = _terminals(rows, off)
    fixed, taps = _fixed(rows, off, n_slots)
    router = asmb.Router(n_slots, len(grid.tracks), fixed, True)
    routing, failed = router.route(terms, iterations=iterations)
    return grid, routing, router, terms, fixed, taps, n_slots, failed


def ringed(canvas: Canvas, placement: list, max_sites: int, cell: str = "",
           placement_top: list | None = None, iterations: int = 150) -> None:
    """Place, route and draw `cell` (default: the canvas cell's name) from
    cells/<cell>/<cell>.sch inside N and P guard rings. With placement_top the cell is
    double height (VSS-VDD-VSS): `placement` is the lower row, `placement_top` the upper,
    mirrored row; both PMOS rows share the NWell and one P ring around the VDD rail."""
    name = cell or canvas.cell.name
    if not isinstance(placement, list) or not placement:
        raise ParameterError(f"{name}: placement must be a non-empty list of gate columns")
    if placement_top is not None and (not isinstance(placement_top, list) or not placement_top):
        raise ParameterError(f"{name}: placement_top must be a non-empty list of gate columns or absent")
    if not isinstance(max_sites, int) or max_sites < 1:
        raise ParameterError(f"{name}: max_sites={max_sites!r} must be a positive integer")
    sch = CELLS_DIR / name / f"{name}.sch"
    with tempfile.TemporaryDirectory() as tmp:
        ports, devices = asmb.read_netlist(lvs_netlist(sch, tmp), name)
    rows = split_rows(placement, placement_top, devices)
    lengths = {d.l for d in devices}
    if len(lengths) != 1:
        raise ParameterError(f"{name}: one gate length per cell, not {sorted(lengths)}")
    l = lengths.pop()
    wn = max(d.w for d in devices if d.kind == "nmos")
    wp = max(d.w for d in devices if d.kind == "pmos")
    plan = ring_plan(l, wn, wp)
    t = canvas.t
    tp = t.template
    grid, routing, router, terms, fixed, taps, n_slots, failed = route_rows(rows, plan, l, iterations)
    if routing is None:
        raise ParameterError(f"{name}: the placement does not route inside the rings (net {failed})")
    site = tp.site_width
    margin = site + plan.ring_w // 2      # ring sides a CoreSite clear of the cell edges
    span = (n_slots - 1) * grid.hp + 2 * margin
    width = -(-span // site) * site
    if width // site > max_sites:
        raise ParameterError(f"{name}: {width // site} sites, over its budget of {max_sites}")
    x0 = ((width - (n_slots - 1) * grid.hp) // 2 // t.grid) * t.grid
    asm = asmb.Assembly(grid, rows[0], terms, routing, x0, width, fixed, taps)
    asmb.grow_small_m1(asm, router)  # area_patches in draw widens what the grid cannot lengthen
    draw(canvas, asm, plan, ports, n_slots, rows)


class _RowCanvas:
    """Draws in row-0 coordinates; the upper row of a double-height cell is mirrored about
    the shared VDD rail (y -> 2H - y)."""

    def __init__(self, canvas: Canvas, row: int):
        self.c = canvas
        self.t = canvas.t
        h = canvas.t.template.row_height
        self.tr = kdb.Trans() if row == 0 else kdb.Trans(kdb.Trans.M0, kdb.Vector(0, 2 * h))

    def box(self, key, left, bottom, right, top):
        b = kdb.Box(left, bottom, right, top).transformed(self.tr)
        self.c.box(key, b.left, b.bottom, b.right, b.top)

    def region(self, key, region):
        self.c.region(key, region.transformed(self.tr))


def ring_boxes(asm, plan: RingPlan, n_slots: int) -> dict:
    """Activ of one row's rings (without the rail strips), row-0 coordinates."""
    tp = tech().template
    xl, xr = asm.x(0), asm.x(n_slots - 1)
    h = plan.ring_w // 2
    n = kdb.Region(kdb.Box(xl - h, 0, xl + h, plan.n_ring[1]))
    n += kdb.Region(kdb.Box(xr - h, 0, xr + h, plan.n_ring[1]))
    n += kdb.Region(kdb.Box(xl - h, plan.n_ring[0], xr + h, plan.n_ring[1]))
    p = kdb.Region(kdb.Box(xl - h, plan.p_ring[0], xl + h, tp.row_height))
    p += kdb.Region(kdb.Box(xr - h, plan.p_ring[0], xr + h, tp.row_height))
    p += kdb.Region(kdb.Box(xl - h, plan.p_ring[0], xr + h, plan.p_ring[1]))
    return {"n": n.merged(), "p": p.merged(), "xl": xl, "xr": xr}


def _ring_contacts(canvas, plan: RingPlan, xl: int, xr: int, y_side: tuple, y_strip: int) -> None:
    """Contacts along a ring: a row along its far side, a column up each side column."""
    t = canvas.t
    a, b = t.rule("Cnt.a"), t.rule("Cnt.b")
    g = t.grid
    h = plan.ring_w // 2
    n, span = contact_row(xr - xl + 2 * h)
    x = xl - h + (xr - xl + 2 * h - span) // 2 // g * g
    for _ in range(n):
        canvas.box("Cont", x, y_strip - a // 2, x + a, y_strip + a // 2)
        x += a + b
    lo, hi = y_side
    n, span = contact_row(hi - lo)
    for xc in (xl, xr):
        y = lo + (hi - lo - span) // 2 // g * g
        for _ in range(n):
            canvas.box("Cont", xc - a // 2, y, xc + a // 2, y + a)
            y += a + b


def draw(canvas: Canvas, asm, plan: RingPlan, ports, n_slots: int, rows: list) -> None:
    t = canvas.t
    tp = t.template
    g = asm.grid
    a = t.rule("Cnt.a")
    e1 = t.rule("M1.c1")
    pad = a + 2 * t.rule("Cnt.d")
    w, hgt = asm.width, tp.row_height
    top = hgt * len(rows)
    # ---- frame: boundary, rails over their tie strips, NWell with the raised lower edge(s)
    canvas.box("prBoundary", 0, 0, w, top)
    o = tp.nwell_overhang
    canvas.box("NWell", -o, plan.nwell_bottom, w + o, tp.nwell_top if len(rows) == 1 else top - plan.nwell_bottom)
    r = tp.rail_half_width
    tap_strip(canvas, kind="ptap", x0=0, x1=w, yc=0, m1=False)
    tap_strip(canvas, kind="ntap", x0=0, x1=w, yc=hgt, m1=False, implants=False)
    pin(canvas, "VSS", kdb.Box(0, -r, w, r))
    pin(canvas, "VDD", kdb.Box(0, hgt - r, w, hgt + r))
    if len(rows) == 2:
        tap_strip(canvas, kind="ptap", x0=0, x1=w, yc=top, m1=False)
        pin(canvas, "VSS", kdb.Box(0, top - r, w, top + r))
    rb = ring_boxes(asm, plan, n_slots)
    xl, xr = rb["xl"], rb["xr"]
    ny, py = plan.tracks[T_NRING], plan.tracks[T_PRING]
    reach = g.hp + g.diff_half
    for ri, pl in enumerate(rows):
        rc = _RowCanvas(canvas, ri)
        # ---- rings
        rc.region("Activ", rb["n"])
        rc.region("Activ", rb["p"])
        rc.region("pSD", rb["n"].sized(t.rule("pSD.c1")))
        # side columns: Cnt.b from the rail strip's contacts and from the far side's row
        cb = t.rule("Cnt.b") - t.rule("Cnt.c")   # contact_row keeps Cnt.c inside the span
        _ring_contacts(rc, plan, xl, xr, (a // 2 + cb, ny - a // 2 - cb), ny)
        _ring_contacts(rc, plan, xl, xr, (py + a // 2 + cb, hgt - a // 2 - cb), py)
        for yc, y_lo, y_hi in ((ny, 0, ny), (py, py, hgt)):
            rc.box("Metal1", xl - a // 2 - e1, yc - a // 2, xr + a // 2 + e1, yc + a // 2)
            for xc in (xl, xr):
                rc.box("Metal1", xc - a // 2, min(y_lo, yc - a // 2), xc + a // 2, max(y_hi, yc + a // 2))
        # ---- devices: Activ per device (shared diffusion merges), PMOS pSD
        diff = asmb._diff_nets(pl)
        p_bb = kdb.Box()
        for i, col in enumerate(pl.slots):
            x = asm.x(2 * i + 1 + plan.side_gap)
            if col is asmb.SPACER:
                # the diffusion runs on under an empty slot when both sides are one net
                for row in ("n", "p"):
                    left, right = diff.get((2 * i, row)), diff.get((2 * i + 2, row))
                    if left is not None and left == right:
                        wd = min(asmb._widths(pl, row)[2 * i], asmb._widths(pl, row)[2 * i + 2])
                        y0, y1 = (g.yn, g.yn + wd) if row == "n" else (g.p_top - wd, g.p_top)
                        rc.box("Activ", x - reach, y0, x + reach, y1)
                        if row == "p":
                            p_bb += kdb.Box(x - reach, y0, x + reach, y1)
                continue
            if not asmb.real(col):
                continue
            for row, dev in (("n", col.n), ("p", col.p)):
                if dev is None:
                    continue
                for j in (i - 1, i + 1):
                    other = pl.slots[j] if 0 <= j < len(pl.slots) else None
                    od = (other.n if row == "n" else other.p) if asmb.real(other) else None
                    if od is not None and od.w != dev.w:
                        raise ParameterError(f"{dev.name} and {od.name} share diffusion at different widths")
                y0, y1 = (g.yn, g.yn + dev.w) if row == "n" else (g.p_top - dev.w, g.p_top)
                rc.box("Activ", x - reach, y0, x + reach, y1)
                if row == "p":
                    p_bb += kdb.Box(x - reach, y0, x + reach, y1)
            # poly: N gates up to their pad, P gates down to theirs
            if col.n:
                ty = plan.tracks[T_NPAD]
                rc.box("GatPoly", x - g.l // 2, g.yn - g.cap, x + g.l // 2, ty + pad // 2)
                rc.box("GatPoly", x - pad // 2, ty - pad // 2, x + pad // 2, ty + pad // 2)
            if col.p:
                ty = plan.tracks[T_PPAD]
                rc.box("GatPoly", x - g.l // 2, ty - pad // 2, x + g.l // 2, g.p_top + g.cap)
                rc.box("GatPoly", x - pad // 2, ty - pad // 2, x + pad // 2, ty + pad // 2)
        if not p_bb.empty():
            e = t.rule("pSD.c")
            rc.box("pSD", p_bb.left - e, g.p_top - plan.wp - t.rule("pSD.i"), p_bb.right + e,
                   g.p_top + t.rule("pSD.i"))
    # ---- contacts at every chosen terminal; supply diffusion straight to its rail
    for s, tr in asmb._contact_nodes(asm):
        x, y = asm.x(s), g.tracks[tr]
        canvas.box("Cont", x - a // 2, y - a // 2, x + a // 2, y + a // 2)
    for s, row, net, ri in asm.supply_taps:
        x = asm.x(s)
        rc = _RowCanvas(canvas, ri)
        y = plan.tracks[T_NC if row == "n" else T_PC]
        rc.box("Cont", x - a // 2, y - a // 2, x + a // 2, y + a // 2)
        rc.box("Metal1", x - a // 2 - e1, y - a // 2, x + a // 2 + e1, y + a // 2)
        if row == "n":
            rc.box("Metal1", x - a // 2, 0, x + a // 2, y + a // 2)
        else:
            rc.box("Metal1", x - a // 2, y - a // 2, x + a // 2, hgt)
    # ---- routed metal, pins (as the assembler draws them)
    v = t.rule("V1.a")
    boxes_of = {net: asmb.m1_boxes(asm, net) for net in sorted(asm.routing.edges)}
    m1 = {net: asmb.close_notches(kdb.Region(bx), t.rule("M1.b")) for net, bx in boxes_of.items()}
    try:
        m1 = asmb.area_patches(m1, kdb.Region(canvas.cell.shapes(canvas.layer("Metal1"))))
    except asmb.AssemblyError as exc:
        raise ParameterError(str(exc)) from exc
    try:
        m2 = asmb.m2_regions(asm, list(boxes_of), kdb.Box(0, 0, w, top))
    except asmb.AssemblyError as exc:
        raise ParameterError(str(exc)) from exc
    m2 = {net: asmb.close_notches(m2[net], t.rule("Mn.b")) for net in boxes_of}
    m2 = _fill_same_net_gaps(m2)
    for net, bx in boxes_of.items():
        canvas.region("Metal1", m1[net])
        canvas.region("Metal2", m2[net])
        for s, tr in sorted(asm.routing.vias.get(net, ())):
            x, y = asm.x(s), g.tracks[tr]
            canvas.box("Via1", x - v // 2, y - v // 2, x + v // 2, y + v // 2)
        if net in ports:
            c = max(bx, key=lambda b: (b.width() * b.height(), b.left, b.bottom)).center()
            at = kdb.Region(kdb.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))
            for box in m1[net].interacting(at).decompose_trapezoids_to_region().each():
                canvas.cell.shapes(canvas.layer("Metal1.pin")).insert(box)
            canvas.text("Metal1.text", net, c.x, c.y)


def _fill_same_net_gaps(m2: dict) -> dict:
    """Close the gaps below Mn.b left inside one net's Metal2 (a via endcap facing the
    corner of a stretched wire on the next track: the router keeps nets apart, not the
    pieces of one net). Each gap is bridged by its bounding box grown to Mn.a; the bridge
    must keep Mn.b from every other net."""
    t = tech()
    space, width = t.rule("Mn.b"), t.rule("Mn.a")
    out = {}
    for net, region in m2.items():
        region = region.merged()
        for _ in range(8):
            pairs = list(region.notch_check(space).each()) + list(region.space_check(space).each())
            if not pairs:
                break
            for ep in pairs:
                bb = ep.bbox()
                c = bb.center()
                w, h = max(bb.width(), width), max(bb.height(), width)
                g = t.grid
                fill = kdb.Box(c.x - w // 2, c.y - h // 2, c.x + w // 2, c.y + h // 2)
                fill = kdb.Box(fill.left // g * g, fill.bottom // g * g, snap_up(fill.right, g), snap_up(fill.top, g))
                others = kdb.Region()
                for o, r in m2.items():
                    if o != net:
                        others += r
                if not others.interacting(kdb.Region(fill.enlarged(space, space))).is_empty():
                    raise ParameterError(f"Metal2 of net {net}: a gap below Mn.b at {bb} cannot be "
                                         "bridged clear of the other nets")
                region = (region + kdb.Region(fill)).merged()
        out[net] = region
    return out
