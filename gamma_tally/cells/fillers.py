"""Filler family: cells that only continue the row (rails, ties, wells)."""
from __future__ import annotations

from ..primitives import Canvas, ParameterError, row_frame
from ..tech import snap_up, tech

MAX_FILL_SITES = 64


def fill(canvas: Canvas, *, sites: int = 1) -> None:
    """gt_fill_<sites>: rails, both ties and the well template, nothing else.

    A filler must abut anything, so it carries no shape off the row template, except
    that a narrow filler's substrate-tie implant (the pSD band under the VSS rail) is
    drawn longer until it meets the pSD area rule (pSD.k) on its own. It grows sideways
    only, inside the rail band: every neighbour, kit or ours, carries the same band
    across its whole width, so in a row the longer band merges into theirs and adds no
    pSD edge. Grown upwards instead (the first gt_fill_1: full width plus overhang, to
    y = 0.225 um), it came 0.13 um from the n+ Activ that the kit's fillers carry right
    above their rail band (pSD.d, found in the routed every-cell block); a bump inside
    the cell breaks pSD.b (notch) against the next gt_fill_1 or pSD.d against
    sg13g2_fill_1.
    """
    if not isinstance(sites, int) or not 1 <= sites <= MAX_FILL_SITES:
        raise ParameterError(f"sites={sites!r} must be an integer in [1, {MAX_FILL_SITES}]")
    t = tech()
    tp = t.template
    width = sites * tp.site_width
    row_frame(canvas, width * 0.001)
    ox, yb, yt = tp.psd_tap
    need_w = snap_up(int(-(-t.rule_um("pSD.k") * 1e6 // (yt - yb))), 2 * t.grid)
    if width + 2 * ox < need_w:
        grow = (need_w - width) // 2
        if grow > tp.site_width:
            raise ParameterError(f"sites={sites}: the tie implant would reach {grow} nm past "
                                 f"the cell, more than a neighbour's width")
        canvas.box("pSD", -grow, yb, width + grow, yt)
