"""Filler family: cells that only continue the row (rails, ties, wells)."""
from __future__ import annotations

from ..primitives import Canvas, ParameterError, row_frame
from ..tech import snap_up, tech

MAX_FILL_SITES = 64


def fill(canvas: Canvas, *, sites: int = 1) -> None:
    """gt_fill_<sites>: rails, both ties and the well template, nothing else.

    A filler must abut anything, so it carries no shape off the row template, except
    that a narrow filler's substrate-tie implant is made taller until it meets the pSD
    area rule (pSD.k) on its own; it stays pSD.j clear of any neighbour's NMOS band.
    """
    if not isinstance(sites, int) or not 1 <= sites <= MAX_FILL_SITES:
        raise ParameterError(f"sites={sites!r} must be an integer in [1, {MAX_FILL_SITES}]")
    t = tech()
    tp = t.template
    width = sites * tp.site_width
    row_frame(canvas, width * 0.001)
    ox, yb, yt = tp.psd_tap
    psd_w = width + 2 * ox
    need_h = snap_up(int(-(-t.rule_um("pSD.k") * 1e6 // psd_w)), t.grid)
    if yt - yb < need_h:
        canvas.box("pSD", -ox, yb, width + ox, yb + need_h)
