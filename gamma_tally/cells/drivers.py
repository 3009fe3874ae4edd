"""Column driver family: gt_tsbuf_<drive>, a tri-state buffer with active-low enable TE_B.

Circuit (cells/gt_tsbuf_2/gt_tsbuf_2.sch): ab = !A, te = !TE_B; Z is pulled up by
P(TE_B) in series with P(ab) and pulled down by N(ab) in series with N(te), as two
parallel stacks (one per output finger) with their own middle nodes x1, x2.

Floor plan: one Activ per row, six gates, the two stacks mirrored about Z::

    d0  g0  d1  g1    d2  g2  d3  g3  d4  g4    d5  g5  d6
    ab  A   S   te/TE_B x1 ab  Z   ab  x2 te/TE_B S   TE_B te

g1 and g4 are split gates (NMOS te, PMOS TE_B), cut between their two poly pads.
Three Metal1 tracks cross the middle band: L (te: g1, g4 lower pads, from d6), M (ab:
from d0 to the g2 pad; g2-g3 joined by a poly bar across d3), U (TE_B: g1, g4 upper
pads and g5; A's pad on g0). The output columns that join their NMOS and PMOS
diffusion (ab at d0, Z at d3, te at d6) do so in Metal2 through two Via1, so the
band stays free for the tracks. U is a Metal1 routing track (pins A, TE_B); L and M
follow below at the tightest Metal1 pitch (Cnt.a + M1.b), each checked against the
contact and poly rules. Every size comes from the kit's rules via tech.
"""
from __future__ import annotations

import klayout.db as kdb

from ..primitives import Canvas, ParameterError, check_finger_stack, check_row_width, finger_stack, pin, row_frame, \
    stack_pitches
from ..tech import M2_C1_ENDCAP_UM, snap_up, tech, um


def _rows(wn: int, wp: int) -> tuple[int, int]:
    """(NMOS Activ bottom, PMOS Activ bottom) on the row template, from the rules."""
    t = tech()
    tp = t.template
    yn = max(tp.psd_tap[2] + t.rule("pSD.j"), tp.tap_half_height + t.rule("Gat.d") + t.rule("Gat.c"))
    yp_top = min(tp.psd_pmos[2] - t.rule("pSD.i"),
                 tp.row_height - tp.tap_half_height - t.rule("Gat.d") - t.rule("Gat.c"))
    yp_min = max(tp.nwell_bottom + t.rule("NW.c"), tp.psd_pmos[1] + t.rule("pSD.i"))
    if yp_top - wp < yp_min:
        raise ParameterError(f"wp={wp * 0.001} um does not fit the PMOS row (NW.c, pSD.i)")
    return yn, yp_top - wp


class Band:
    """The horizontal Metal1 tracks of the middle band (bottom up) and the checks that put
    them there: the top one on the Metal1 routing grid, the others at Cnt.a + M1.b below."""

    def __init__(self, n_act_top: int, n_m1_top: int, p_act_bot: int, p_m1_bot: int, count: int):
        t = tech()
        a, pitch = t.rule("Cnt.a"), t.rule("Cnt.a") + t.rule("M1.b")
        pad = a + 2 * t.rule("Cnt.d")
        # highest track: its contact keeps Cnt.e from the PMOS Activ, its Metal1 M1.b from the
        # PMOS strips, its poly pad Gat.d from the PMOS Activ
        hi = min(p_act_bot - t.rule("Cnt.e") - a // 2, p_m1_bot - t.rule("M1.b") - a // 2,
                 p_act_bot - t.rule("Gat.d") - pad // 2)
        top = hi // t.template.m1_pitch * t.template.m1_pitch
        self.y = [top - k * pitch for k in range(count)][::-1]
        lo = max(n_act_top + t.rule("Cnt.e") + a // 2, n_m1_top + t.rule("M1.b") + a // 2,
                 n_act_top + t.rule("Gat.d") + pad // 2)
        if self.y[0] < lo:
            raise ParameterError(f"wn/wp leave no room for {count} Metal1 tracks between the rows "
                                 "(Cnt.e, M1.b, Gat.d)")


class Drawer:
    """Poly pads, contacts, Metal1 lines and Metal2 jumpers on a drawn pair of stacks."""

    def __init__(self, canvas: Canvas):
        self.c = canvas
        t = canvas.t
        self.t = t
        self.a = t.rule("Cnt.a")
        self.pad = self.a + 2 * t.rule("Cnt.d")

    def contact(self, x: int, y: int) -> None:
        a = self.a
        self.c.box("Cont", x - a // 2, y - a // 2, x + a // 2, y + a // 2)

    def poly_pad(self, x: int, y: int) -> None:
        """A contacted poly pad centred at (x, y) with its Metal1 landing (M1.c1 sideways)."""
        p, a, e = self.pad, self.a, self.t.rule("M1.c1")
        self.c.box("GatPoly", x - p // 2, y - p // 2, x + p // 2, y + p // 2)
        self.contact(x, y)
        self.c.box("Metal1", x - a // 2 - e, y - a // 2, x + a // 2 + e, y + a // 2)

    def poly(self, x0: int, y0: int, x1: int, y1: int) -> None:
        self.c.box("GatPoly", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def hline(self, x0: int, x1: int, y: int) -> None:
        """Metal1 wire along a track between two contact/column centres (ends with M1.c1)."""
        a, e = self.a, self.t.rule("M1.c1")
        self.c.box("Metal1", min(x0, x1) - a // 2 - e, y - a // 2, max(x0, x1) + a // 2 + e, y + a // 2)

    def vline(self, x: int, y0: int, y1: int) -> None:
        a = self.a
        self.c.box("Metal1", x - a // 2, min(y0, y1), x + a // 2, max(y0, y1))

    def via(self, x: int, y: int) -> None:
        """Via1 with its Metal1 enclosure (V1.c sideways, V1.c1 along the column)."""
        t = self.t
        v = t.rule("V1.a")
        self.c.box("Via1", x - v // 2, y - v // 2, x + v // 2, y + v // 2)
        ex, ey = v // 2 + t.rule("V1.c"), v // 2 + t.rule("V1.c1")
        self.c.box("Metal1", x - ex, y - ey, x + ex, y + ey)

    def jumper(self, x: int, y0: int, y1: int) -> None:
        """Metal2 from a via at y0 to a via at y1 (width Mn.a, endcap M2.c1)."""
        t = self.t
        self.via(x, y0)
        self.via(x, y1)
        w, reach = t.rule("Mn.a"), t.rule("V1.a") // 2 + um(M2_C1_ENDCAP_UM)
        self.c.box("Metal2", x - w // 2, min(y0, y1) - reach, x + w // 2, max(y0, y1) + reach)

    def via_y(self, strip: kdb.Box, toward_band: bool, row: str) -> int:
        """A via centre inside an S/D strip, at the strip's end nearest the band."""
        ey = self.t.rule("V1.a") // 2 + self.t.rule("V1.c1")
        return strip.top - ey if row == "n" else strip.bottom + ey


def tsbuf(canvas: Canvas, *, wn: float = 0.72, wp: float = 0.96, l: float = 0.13) -> None:
    """gt_tsbuf_2: Z = A while TE_B = 0, released while TE_B = 1 (widths per finger, um)."""
    fingers = 6
    for mos, w in (("nmos", wn), ("pmos", wp)):
        check_finger_stack(mos, fingers, w, l, "none")
    t = canvas.t
    tp = t.template
    a = t.rule("Cnt.a")
    wn_, wp_, lg = um(wn), um(wp), um(l)
    yn, yp = _rows(wn_, wp_)
    pitch, ext = stack_pitches(lg)
    span = 2 * ext + fingers * lg + (fingers - 1) * (pitch - lg)
    sites = -(-(span + t.rule("Act.b")) // tp.site_width)
    width = sites * tp.site_width
    check_row_width(width * 0.001)
    x0 = ((width - span) // 2 // t.grid) * t.grid

    row_frame(canvas, width * 0.001)
    n = finger_stack(canvas, mos="nmos", fingers=fingers, w_um=wn, l_um=l, x0=x0, y0=yn, implants=False)
    p = finger_stack(canvas, mos="pmos", fingers=fingers, w_um=wp, l_um=l, x0=x0, y0=yp, implants=False)
    d = n.sd_x
    g = [(gl + gr) // 2 for gl, gr in n.gates]
    band = Band(yn + wn_, max(b.top for b in n.sd_m1), yp, min(b.bottom for b in p.sd_m1), 3)
    y_l, y_m, y_u = band.y
    dr = Drawer(canvas)
    half = lg // 2

    # Poly: full gates g0 (A), g2, g3 (ab), g5 (TE_B) from the NMOS to the PMOS end cap;
    # split gates g1, g4: NMOS piece up to its pad on L, PMOS piece down from its pad on U.
    for k in (0, 2, 3, 5):
        dr.poly(g[k] - half, n.gate_y[0], g[k] + half, p.gate_y[1])
    for k in (1, 4):
        dr.poly(g[k] - half, n.gate_y[0], g[k] + half, y_l)
        dr.poly(g[k] - half, y_u, g[k] + half, p.gate_y[1])
        dr.poly_pad(g[k], y_l)   # te
        dr.poly_pad(g[k], y_u)   # TE_B
    # ab: pad on g2, poly bar g2-g3 across d3 (Z runs in Metal2 there)
    dr.poly_pad(g[2], y_m)
    dr.poly(g[2] - dr.pad // 2, y_m - dr.pad // 2, g[3] + dr.pad // 2, y_m + dr.pad // 2)
    dr.poly_pad(g[0], y_u)       # A
    dr.poly_pad(g[5], y_u)       # TE_B

    # Supplies: d1, d5 to the rails.
    for k in (1, 5):
        canvas.box("Metal1", d[k] - a // 2, 0, d[k] + a // 2, n.sd_m1[k].top)
        canvas.box("Metal1", d[k] - a // 2, p.sd_m1[k].bottom, d[k] + a // 2, tp.row_height)
    # NMOS-to-PMOS joins in Metal2: ab (d0), Z (d3), te (d6).
    ey = t.rule("V1.a") // 2 + t.rule("V1.c1")          # a via's Metal1 reach along the column
    reach = t.rule("V1.a") // 2 + um(M2_C1_ENDCAP_UM)   # its Metal2 reach
    # ab's jumper sits as far out as abutment allows (half M1.b / Mn.b / V1.b from the cell
    # edge, so that a mirrored copy keeps the full spacing), not on d0: A's pad on g0 then
    # has room for the block router's Via1, its Metal2 landing Mn.b from the jumper and its
    # Metal1 M1.b from the TE_B track (checked below).
    v1, w2 = t.rule("V1.a"), t.rule("Mn.a")
    xj = snap_up(max(t.rule("M1.b") // 2 + v1 // 2 + t.rule("V1.c"), t.rule("Mn.b") // 2 + w2 // 2,
                     -(-t.rule("V1.b") // 2) + v1 // 2), t.grid)
    xj = min(xj, d[0])
    for k, y in ((0, n.sd_m1[0].top - ey), (0, p.sd_m1[0].bottom + ey)):
        # the strip reaches over to the via
        canvas.box("Metal1", xj, y - ey, d[0] + a // 2, y + ey)
    dr.jumper(xj, n.sd_m1[0].top - ey, p.sd_m1[0].bottom + ey)
    dr.jumper(d[6], n.sd_m1[6].top - ey, p.sd_m1[6].bottom + ey)
    # Z's NMOS via as high as the te track allows (M1.b), so that the xn bar fits below it.
    zn = y_l - a // 2 - t.rule("M1.b") - ey
    zp = p.sd_m1[3].bottom + ey
    dr.jumper(d[3], zn, zp)
    # The stacks' middle nodes x1/x2 (d2, d4) joined in Metal2 under and over Z's jumper
    # (Mn.b), their vias' Metal1 M1.b clear of the rails.
    w2 = t.rule("Mn.a")
    yxn = zn - reach - t.rule("Mn.b") - w2 // 2
    yxp = zp + reach + t.rule("Mn.b") + w2 // 2
    if yxn - ey < tp.rail_half_width + t.rule("M1.b") or yxp + ey > tp.row_height - tp.rail_half_width - t.rule("M1.b"):
        raise ParameterError("no room for the x1-x2 Metal2 bars beside the rails (M1.b, Mn.b)")
    for y, strip in ((yxn, n.sd_m1), (yxp, p.sd_m1)):
        for k in (2, 4):
            dr.via(d[k], y)
            # the strip reaches the via
            canvas.box("Metal1", d[k] - a // 2, min(y, strip[k].bottom), d[k] + a // 2, max(y, strip[k].top))
        canvas.box("Metal2", d[2] - reach, y - w2 // 2, d[4] + reach, y + w2 // 2)
    # ab: d0 up to M, along M to the g2 pad.
    dr.vline(d[0], n.sd_m1[0].top, y_m + a // 2)
    dr.hline(d[0], g[2], y_m)
    # te: d6 up to L, along L to the g4 and g1 pads.
    dr.vline(d[6], n.sd_m1[6].top, y_l + a // 2)
    dr.hline(g[1], d[6], y_l)
    # TE_B: along U over g1, g4, g5; its pin on the g5 pad.
    dr.hline(g[1], g[5], y_u)
    e = t.rule("M1.c1")
    pin(canvas, "TE_B", kdb.Box(g[5] - a // 2 - e, y_u - a // 2, g[5] + a // 2 + e, y_u + a // 2))
    # A: its pad on g0, grown upward to the area rule M1.d (M1.b from the PMOS strips).
    top = p.sd_m1[0].bottom - t.rule("M1.b")
    side = dr.pad
    if side * (top - (y_u - a // 2)) < t.rule_um("M1.d") * 1e6:
        raise ParameterError("the A pad cannot meet M1.d below the PMOS strips")
    canvas.box("Metal1", g[0] - side // 2, y_u - a // 2, g[0] + side // 2, top)
    # room for a Via1 on the pad's centre (where the block router tries first): its Metal1
    # M1.b from the TE_B track and the ab track below, its Metal2 landing Mn.b from ab's jumper
    vx, vy = g[0], (y_u - a // 2 + top) // 2
    c1, c = v1 // 2 + t.rule("V1.c1"), v1 // 2 + t.rule("V1.c")
    if (g[1] - a // 2 - e) - (vx + c) < t.rule("M1.b") or vy - c1 - (y_m + a // 2) < t.rule("M1.b") \
            or vy + c1 > top or vx - w2 // 2 - (xj + w2 // 2) < t.rule("Mn.b"):
        raise ParameterError("no room for a Via1 on the A pad (M1.b to TE_B, ab or the PMOS strip, "
                             "Mn.b to ab's jumper)")
    pin(canvas, "A", kdb.Box(g[0] - side // 2, y_u - a // 2, g[0] + side // 2, y_u + a // 2))
    # Z: pin on the PMOS strip at d3, on the Metal1 track nearest the band.
    m1p = tp.m1_pitch
    lo = y_u + a // 2 + t.rule("M1.b")
    yz = -(-(lo + a // 2) // m1p) * m1p
    canvas.box("Metal1", d[3] - a // 2, lo, d[3] + a // 2, p.sd_m1[3].top)
    pin(canvas, "Z", kdb.Box(d[3] - a // 2, lo, d[3] + a // 2, 2 * yz - lo))
