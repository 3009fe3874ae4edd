"""Buffer family: two-stage inverter buffers with shared gates across N and P rows.

Floor plan (one row, VSS at the bottom, VDD at the top):

    stage 1 (1 finger)        stage 2 (`fingers` fingers)
    c0 gA c1        |gap|     c2 g c3 g c4 g c5 g c6 ...
    VSS    net1     Act.b     VSS   X   VSS   X   VSS

Every gate is one poly rectangle from the NMOS end cap to the PMOS end cap (Gat.f).
The middle band between the rows holds the poly pads on the Metal1 track nearest its
centre: the input pad sits over the VSS/VDD column c0 (whose Metal1 does not cross the
band), the stage-2 gates are joined by a poly bar whose pad sits over c2. Only the
output columns (net1 at c1, X at c3, c5, ...) cross the band in Metal1.
"""
from __future__ import annotations

import klayout.db as kdb

from ..primitives import (Canvas, ParameterError, check_finger_stack, check_row_width, finger_stack, pin,
                          row_frame, stack_pitches)
from ..tech import snap_up, tech, um


def _check_fingers(fingers: int) -> None:
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ParameterError(f"fingers={fingers!r} must be an even integer >= 2 "
                             "(so both ends of stage 2 are VSS/VDD columns)")


def row_bands(wn: int, wp: int) -> tuple[int, int, int]:
    """(NMOS Activ bottom, PMOS Activ bottom, pad track y) for widths in dbu, from the rules."""
    t = tech()
    tp = t.template
    # NMOS: pSD.j from the ptap implant, Gat.c end cap plus Gat.d above the tap Activ.
    yn = max(tp.psd_tap[2] + t.rule("pSD.j"), tp.tap_half_height + t.rule("Gat.d") + t.rule("Gat.c"))
    # PMOS: pSD.i inside the template pSD, Gat.c + Gat.d below the ntap Activ.
    yp_top = min(tp.psd_pmos[2] - t.rule("pSD.i"), tp.row_height - tp.tap_half_height - t.rule("Gat.d") - t.rule("Gat.c"))
    yp = yp_top - wp
    yp_min = max(tp.nwell_bottom + t.rule("NW.c"), tp.psd_pmos[1] + t.rule("pSD.i"))
    if yp < yp_min:
        raise ParameterError(f"wp={wp * 0.001} um does not fit the PMOS row (NW.c, pSD.i)")
    # The pad track: the Metal1 track nearest the band's centre; its contact keeps Cnt.e to both rows.
    a = t.rule("Cnt.a")
    track = round((yn + wn + yp) / 2 / tp.m1_pitch) * tp.m1_pitch
    if track - a // 2 - t.rule("Cnt.e") < yn + wn or track + a // 2 + t.rule("Cnt.e") > yp:
        raise ParameterError(f"wn={wn * 0.001} um leaves no room for gate pads between the rows (Cnt.e)")
    return yn, yp, track


def ckbuf(canvas: Canvas, *, fingers: int = 4, wn1: float = 0.60, wp1: float = 1.20,
          wn2: float = 0.60, wp2: float = 1.20, l: float = 0.13) -> None:
    """gt_ckbuf_<fingers>: clock buffer A -> X, two inverters, PMOS:NMOS = 2 for balanced edges.

    wn1/wp1: stage-1 widths; wn2/wp2: stage-2 widths per finger (um). All stacks share
    the rows' bands, so the NMOS (PMOS) widths of both stages must be equal.
    """
    _check_fingers(fingers)
    if abs(wn1 - wn2) > 1e-9 or abs(wp1 - wp2) > 1e-9:
        raise ParameterError("wn1/wn2 and wp1/wp2 must match: both stages share one band per row")
    for mos, w in (("nmos", wn2), ("pmos", wp2)):
        check_finger_stack(mos, fingers, w, l, "none")
    t = canvas.t
    tp = t.template
    a = t.rule("Cnt.a")
    wn, wp, lg = um(wn2), um(wp2), um(l)
    yn, yp, track = row_bands(wn, wp)
    pitch, ext = stack_pitches(lg)
    w1 = 2 * ext + lg
    w2 = 2 * ext + fingers * lg + (fingers - 1) * (pitch - lg)
    span = w1 + t.rule("Act.b") + w2
    sites = -(-(span + t.rule("Act.b")) // tp.site_width)
    width = sites * tp.site_width
    check_row_width(width * 0.001)
    x0 = ((width - span) // 2 // t.grid) * t.grid
    x2 = x0 + w1 + t.rule("Act.b")

    row_frame(canvas, width * 0.001)
    stacks = {}
    for mos, y, w in (("nmos", yn, wn), ("pmos", yp, wp)):
        stacks[mos] = (
            finger_stack(canvas, mos=mos, fingers=1, w_um=w * 0.001, l_um=l, x0=x0, y0=y, implants=False),
            finger_stack(canvas, mos=mos, fingers=fingers, w_um=w * 0.001, l_um=l, x0=x2, y0=y, implants=False),
        )
    n1, n2 = stacks["nmos"]
    p1, p2 = stacks["pmos"]
    cols = n1.sd_x + n2.sd_x  # c0, c1, c2, ...
    gates = n1.gates + n2.gates
    r = tp.rail_half_width
    # Gates: one rectangle from the NMOS end cap to the PMOS end cap.
    for gl, gr in gates:
        canvas.box("GatPoly", gl, n1.gate_y[0], gr, p1.gate_y[1])

    pad = a + 2 * t.rule("Cnt.d")
    pad_lo, pad_hi = track - pad // 2, track + pad // 2

    def contact(x, y):
        canvas.box("Cont", x - a // 2, y - a // 2, x + a // 2, y + a // 2)

    # Input A: poly pad over c0, tab to gA; Metal1 pin sized for M1.d.
    c0 = cols[0]
    canvas.box("GatPoly", c0 - pad // 2, pad_lo, gates[0][1], pad_hi)
    contact(c0, track)
    side = snap_up(max(pad, int((t.rule_um("M1.d") * 1e6) ** 0.5) + 1), 2 * t.grid)
    pin(canvas, "A", kdb.Box(c0 - side // 2, track - side // 2, c0 + side // 2, track + side // 2))

    # Stage-2 gates: poly bar with its pad over c2, net1 Metal1 from c1 to it.
    c1, c2 = cols[1], cols[2]
    canvas.box("GatPoly", c2 - pad // 2, pad_lo, gates[-1][1], pad_hi)
    contact(c2, track)
    canvas.box("Metal1", c1 - a // 2, track - a // 2, c2 + a // 2 + t.rule("M1.c1"), track + a // 2)

    # Source columns to the rails, output columns across the band.
    n_sd = n1.sd_m1 + n2.sd_m1
    p_sd = p1.sd_m1 + p2.sd_m1
    sources = [0] + list(range(2, len(cols), 2))
    outputs = [1] + list(range(3, len(cols), 2))
    for i in sources:
        canvas.box("Metal1", cols[i] - a // 2, 0, cols[i] + a // 2, n_sd[i].top)
        canvas.box("Metal1", cols[i] - a // 2, p_sd[i].bottom, cols[i] + a // 2, tp.row_height)
    for i in outputs:
        canvas.box("Metal1", cols[i] - a // 2, n_sd[i].bottom, cols[i] + a // 2, p_sd[i].top)
    # X: the stage-2 output columns joined on the pad track, which is the pin.
    xs = [cols[i] for i in outputs[1:]]
    pin(canvas, "X", kdb.Box(xs[0] - a // 2, track - a // 2, xs[-1] + a // 2, track + a // 2))
