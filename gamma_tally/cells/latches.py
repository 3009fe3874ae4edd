"""Latch family: gt_cfglat_1, the pixel trim latch (transparent while GATE = 1, Q = D).

Circuit (cells/gt_cfglat_1/gt_cfglat_1.sch): gb = !GATE; clocked inverter D -> mb on
while GATE = 1; s = !mb; clocked inverter s -> mb on while GATE = 0; Q = !mb from its
own inverter (the output load stays out of the storage loop). Fourteen devices on
seven gates: six in one Activ per row, the output inverter in a second one (Act.b)::

    d0  g0    d1  g1  d2  g2      d3  g3      d4  g4  d5  g5  d6 | d7  g6  d8
    gb  GATE  S   D   xi  GATE/gb mb  gb/GATE xf  s   S   mb  s  | S   mb  Q

g2 and g3 are split gates with the clock phases crossed (NMOS GATE / PMOS gb, then
NMOS gb / PMOS GATE). gb crosses in poly: the NMOS piece of g3 turns at height y_b into a
bar over d3 and continues as the PMOS piece of g2, between GATE's lower pad on g2 and
its upper pad on g3 (Gat.b). Metal1 tracks in the band: T1 (GATE from g0 to g2 and up
g3 to its upper pad; s from g4 to d6), T2 (D), T3 (mb: Via1 at d5, pads on g5 and g6),
T4 (gb from d0 to g2's upper pad; GATE's pad on g3). NMOS-PMOS diffusion joins (gb at
d0, mb at d3, s at d6, Q at d8) are Metal2 jumpers; mb runs in Metal2 from d3 to the
via at d5. T1, T2 are Metal1 routing tracks (pins GATE, D); T4 is the highest the PMOS
row allows, T3 one Cnt.a + M1.b below it; Q's pin is on its NMOS strip.
"""
from __future__ import annotations

import klayout.db as kdb

from ..primitives import Canvas, ParameterError, check_finger_stack, check_row_width, finger_stack, pin, \
    row_frame, stack_pitches
from ..tech import M2_C1_ENDCAP_UM, tech, um
from .drivers import Drawer, _rows


def cfglat(canvas: Canvas, *, wn: float = 0.42, wp: float = 0.64, l: float = 0.13) -> None:
    """gt_cfglat_1: level-sensitive D latch, widths per device (um)."""
    fingers = 6      # the storage loop; the output inverter is a one-finger stack beside it
    for mos, w in (("nmos", wn), ("pmos", wp)):
        check_finger_stack(mos, fingers, w, l, "none")
    t = canvas.t
    tp = t.template
    a = t.rule("Cnt.a")
    m1b = t.rule("M1.b")
    wn_, wp_, lg = um(wn), um(wp), um(l)
    yn, yp = _rows(wn_, wp_)
    pitch, ext = stack_pitches(lg)
    span6 = 2 * ext + fingers * lg + (fingers - 1) * (pitch - lg)
    span = span6 + t.rule("Act.b") + 2 * ext + lg
    sites = -(-(span + t.rule("Act.b")) // tp.site_width)
    width = sites * tp.site_width
    check_row_width(width * 0.001)
    x0 = ((width - span) // 2 // t.grid) * t.grid

    row_frame(canvas, width * 0.001)
    n = finger_stack(canvas, mos="nmos", fingers=fingers, w_um=wn, l_um=l, x0=x0, y0=yn, implants=False)
    p = finger_stack(canvas, mos="pmos", fingers=fingers, w_um=wp, l_um=l, x0=x0, y0=yp, implants=False)
    xb = x0 + span6 + t.rule("Act.b")
    nb = finger_stack(canvas, mos="nmos", fingers=1, w_um=wn, l_um=l, x0=xb, y0=yn, implants=False)
    pb = finger_stack(canvas, mos="pmos", fingers=1, w_um=wp, l_um=l, x0=xb, y0=yp, implants=False)
    n.sd_m1 += nb.sd_m1
    p.sd_m1 += pb.sd_m1
    d = n.sd_x + nb.sd_x
    g = [(gl + gr) // 2 for gl, gr in n.gates + nb.gates]
    dr = Drawer(canvas)
    pad = dr.pad
    half = lg // 2
    n_top, p_bot = yn + wn_, yp
    n_m1 = max(b.top for b in n.sd_m1)
    p_m1 = min(b.bottom for b in p.sd_m1)
    m1p = tp.m1_pitch

    # Tracks: lowest/highest y a contacted poly pad and its Metal1 may take (Cnt.e, M1.b, Gat.d).
    lo = max(n_top + t.rule("Cnt.e") + a // 2, n_m1 + m1b + a // 2, n_top + t.rule("Gat.d") + pad // 2)
    hi = min(p_bot - t.rule("Cnt.e") - a // 2, p_m1 - m1b - a // 2, p_bot - t.rule("Gat.d") - pad // 2)
    t1 = -(-lo // m1p) * m1p
    t2, t4 = t1 + m1p, hi
    t3 = t4 - a - m1b            # mb, internal: the tightest pitch below T4
    # gb's poly bar between GATE's pad on g2 (T1) and on g3 (T4): Gat.b both ways.
    gb_lo = t1 + pad // 2 + t.rule("Gat.b") + half
    gb_hi = t4 - pad // 2 - t.rule("Gat.b") - half
    if t3 < t2 or gb_lo > gb_hi:
        raise ParameterError(f"wn={wn}/wp={wp} um leave too little room between the rows for four "
                             "Metal1 tracks and the gb poly crossing (Cnt.e, M1.b, Gat.b)")
    y_b = (gb_lo + gb_hi) // 2 // t.grid * t.grid

    # ---- poly
    for k in (0, 1, 4, 5, 6):
        dr.poly(g[k] - half, n.gate_y[0], g[k] + half, p.gate_y[1])
    # g2: NMOS piece (GATE) up to its pad on T1; g3: PMOS piece (GATE) down to its pad on T4
    dr.poly(g[2] - half, n.gate_y[0], g[2] + half, t1)
    dr.poly_pad(g[2], t1)
    dr.poly(g[3] - half, t4, g[3] + half, p.gate_y[1])
    dr.poly_pad(g[3], t4)
    # gb: g3's NMOS piece up to y_b, across d3, g2's PMOS piece up from y_b; pad on T4 (g2)
    dr.poly(g[3] - half, n.gate_y[0], g[3] + half, y_b + half)
    dr.poly(g[2] - half, y_b - half, g[3] + half, y_b + half)
    dr.poly(g[2] - half, y_b - half, g[2] + half, p.gate_y[1])
    dr.poly_pad(g[2], t4)
    dr.poly_pad(g[0], t1)        # GATE
    dr.poly_pad(g[1], t2)        # D
    dr.poly_pad(g[4], t1)        # s (keeper)
    dr.poly_pad(g[5], t3)        # mb (s inverter)
    dr.poly_pad(g[6], t3)        # mb (output inverter)

    # ---- supplies
    for k in (1, 5, 7):
        canvas.box("Metal1", d[k] - a // 2, 0, d[k] + a // 2, n.sd_m1[k].top)
        canvas.box("Metal1", d[k] - a // 2, p.sd_m1[k].bottom, d[k] + a // 2, tp.row_height)

    # ---- NMOS-PMOS joins in Metal2 (vias at the strips' band ends)
    ey = t.rule("V1.a") // 2 + t.rule("V1.c1")
    reach = t.rule("V1.a") // 2 + um(M2_C1_ENDCAP_UM)
    for k in (0, 3, 6, 8):
        dr.jumper(d[k], n.sd_m1[k].top - ey, p.sd_m1[k].bottom + ey)

    # ---- Metal1
    # GATE: T1 from g0 to g2, on to g3 and up g3 to its pad on T4
    dr.hline(g[0], g[3], t1)
    dr.vline(g[3], t1, t4)
    # gb: T4 from d0 to g2's upper pad, d0 up to its PMOS strip
    dr.hline(d[0], g[2], t4)
    dr.vline(d[0], t4, p.sd_m1[0].bottom)
    # D: pad on g1 grown upward to M1.d (M1.b below the gb track)
    d_top = t4 - a // 2 - m1b
    e1 = t.rule("M1.c1")
    canvas.box("Metal1", g[1] - a // 2 - e1, t2 - a // 2, g[1] + a // 2 + e1, d_top)
    if (a + 2 * e1) * (d_top - (t2 - a // 2)) < t.rule_um("M1.d") * 1e6:
        raise ParameterError("the D pad cannot meet M1.d below the gb track")
    # s: T1 from g4's pad to d6, d6 down to its NMOS strip
    dr.hline(g[4], d[6], t1)
    dr.vline(d[6], n.sd_m1[6].top, t1)
    # mb: pads on g5 and g6, Metal1 on T3 to a via at d5, Metal2 from there to the jumper at d3
    dr.hline(d[5], g[6], t3)
    dr.via(d[5], t3)
    w2 = t.rule("Mn.a")
    canvas.box("Metal2", d[3] - w2 // 2, t3 - w2 // 2, d[5] + reach, t3 + w2 // 2)

    # ---- pins (Metal1, centred on routing tracks)
    pin(canvas, "GATE", kdb.Box(g[0] - a // 2 - e1, t1 - a // 2, g[0] + a // 2 + e1, t1 + a // 2))
    pin(canvas, "D", kdb.Box(g[1] - a // 2 - e1, t2 - a // 2, g[1] + a // 2 + e1, t2 + a // 2))
    # Q: on its NMOS strip (d8), centred on the routing track inside it
    qs = n.sd_m1[8]
    yq = (qs.top - a // 2) // m1p * m1p
    if yq - a // 2 < qs.bottom:
        raise ParameterError("Q's NMOS strip holds no Metal1 routing track")
    pin(canvas, "Q", kdb.Box(qs.left, max(qs.bottom, 2 * yq - qs.top), qs.right, qs.top))
