"""Every primitive at its minimum and maximum parameters, with a tie nearby, is clean in
the kit's DRC (extra rules on). One layout holds all variants, so DRC runs once."""
import klayout.db as kdb
import pytest

from gamma_tally import primitives as pr
from gamma_tally.tech import um
from gamma_tally.verify.drc import run_drc

pytestmark = pytest.mark.slow

SPACING = 5000  # between variants: beyond every well and latch-up distance that matters here
TIE_GAP = 600  # tie strip centre from the stack's bounding box


def stack_variants():
    for mos in pr.MOS_TYPES:
        for fingers, w, l, shared, gate in ((1, 0.3, 0.13, True, "top"),
                                            (pr.MAX_FINGERS, pr.MAX_WIDTH_UM, pr.MAX_LENGTH_UM, True, "bottom"),
                                            (pr.MAX_FINGERS, 0.3, 0.13, False, "top"),
                                            (2, 1.0, 0.13, False, "none")):
            for ring in (False, True):
                yield dict(mos=mos, fingers=fingers, w_um=w, l_um=l, shared=shared, gate_contact=gate), ring


def build(path):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("primitives")
    cv = pr.Canvas(top)
    y = 0
    for args, ring in stack_variants():
        g = pr.finger_stack(cv, x0=0, y0=y, **args)
        bb = g.bbox
        kind = "ptap" if args["mos"] == "nmos" else "ntap"
        if ring:
            bb = pr.guard_ring(cv, kind=kind, inner=g)
        else:
            # ties on both long sides, as a cell's rails would be
            for yc in (bb.bottom - TIE_GAP, bb.top + TIE_GAP):
                pr.tap_strip(cv, kind=kind, x0=bb.left, x1=bb.right, yc=yc)
            if kind == "ntap":
                # one well over the stack and both ties (NW.e around the ties)
                e = cv.t.rule("NW.e") + cv.t.template.tap_half_height
                cv.box("NWell", bb.left - e, bb.bottom - TIE_GAP - e, bb.right + e, bb.top + TIE_GAP + e)
            bb = kdb.Box(bb.left, bb.bottom - TIE_GAP, bb.right, bb.top + TIE_GAP)
        y = bb.top + SPACING + (y - bb.bottom)  # next stack's lowest shape clears this one
    # row frames and fillers at the smallest and a large width, a pin stub on a track
    for width in (0.48, 20 * 0.48):
        sub = ly.create_cell(f"frame_{int(width * 1000)}")
        pr.row_frame(pr.Canvas(sub), width)
        top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(-30000 - um(width), 0)))
    sub = ly.create_cell("pin")
    pr.row_frame(pr.Canvas(sub), 0.96)
    pr.pin(pr.Canvas(sub), "A", kdb.Box(320, 1530, 640, 1830))
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(-50000, 0)))
    ly.write(str(path))
    return ly, top


def test_primitives_min_max_drc_clean(tmp_path):
    gds = tmp_path / "primitives.gds"
    ly, top = build(gds)
    gates = kdb.Region(top.begin_shapes_rec(ly.find_layer(5, 0))) & kdb.Region(top.begin_shapes_rec(ly.find_layer(1, 0)))
    expected = sum(a["fingers"] for a, _ in stack_variants())
    assert gates.count() == expected  # every variant is in the layout DRC sees
    res = run_drc(str(gds), "primitives", str(tmp_path / "drc"))
    assert res.total == 0, res.counts
