"""Primitive parameters: edge cases draw, bad values raise an error naming the parameter
and the rule, and a refused call leaves the cell empty."""
import klayout.db as kdb
import pytest

from gamma_tally import primitives as pr
from gamma_tally.cells import buffers, fillers


def canvas():
    ly = kdb.Layout()
    ly.dbu = 0.001
    return pr.Canvas(ly.create_cell("t"))


def shape_count(cv):
    return sum(cv.cell.shapes(li).size() for li in cv.layout.layer_indexes())


@pytest.mark.parametrize("mos", pr.MOS_TYPES)
@pytest.mark.parametrize("fingers", [1, pr.MAX_FINGERS])
@pytest.mark.parametrize("shared", [True, False])
@pytest.mark.parametrize("gate_contact", pr.GATE_CONTACT_SIDES)
def test_stack_edges(mos, fingers, shared, gate_contact):
    cv = canvas()
    g = pr.finger_stack(cv, mos=mos, fingers=fingers, w_um=0.3, l_um=0.13, shared=shared,
                        gate_contact=gate_contact)
    assert len(g.gates) == fingers
    assert len(g.sd_x) == (fingers + 1 if shared else 2 * fingers)
    assert len(g.activ) == (1 if shared else fingers)
    assert (g.gate_m1 is None) == (gate_contact == "none")
    # every gate is one rectangle of the requested length (Gat.f)
    assert all(r - l == 130 for l, r in g.gates)


@pytest.mark.parametrize("ring", [False, True])
def test_guard_ring_on_off(ring):
    cv = canvas()
    g = pr.finger_stack(cv, mos="nmos", fingers=2, w_um=1.0, l_um=0.13, gate_contact="top")
    before = shape_count(cv)
    if ring:
        outer = pr.guard_ring(cv, kind="ptap", inner=g)
        assert outer.contains(g.bbox.p1) and outer.contains(g.bbox.p2)
        assert shape_count(cv) > before


BAD_STACKS = [
    (dict(fingers=0), "fingers=0", "at least one gate"),
    (dict(fingers=pr.MAX_FINGERS + 1), "fingers=33", "generator limit"),
    (dict(fingers=2.5), "fingers=2.5", "integer"),
    (dict(w_um=0.2), "w=0.2", "Cnt.a"),
    (dict(w_um=0.1), "w=0.1", "Act.a"),
    (dict(l_um=0.12), "l=0.12", "Gat.a"),
    (dict(l_um=0.1301), "l=0.1301", "grid"),
    (dict(mos="bjt"), "mos='bjt'", "nmos, pmos"),
    (dict(gate_contact="left"), "gate_contact='left'", "top"),
]


@pytest.mark.parametrize("override,names,rule", BAD_STACKS)
def test_stack_bad_parameters(override, names, rule):
    cv = canvas()
    args = dict(mos="nmos", fingers=2, w_um=0.74, l_um=0.13)
    args.update(override)
    with pytest.raises(pr.ParameterError) as err:
        pr.finger_stack(cv, **args)
    assert names in str(err.value) and rule in str(err.value)
    assert shape_count(cv) == 0  # nothing half-drawn


def test_guard_ring_wrong_kind():
    cv = canvas()
    g = pr.finger_stack(cv, mos="pmos", fingers=1, w_um=0.5, l_um=0.13)
    with pytest.raises(pr.ParameterError, match="kind=ptap guards a nmos stack"):
        pr.guard_ring(cv, kind="ptap", inner=g)
    with pytest.raises(pr.ParameterError, match="kind='ring'"):
        pr.guard_ring(cv, kind="ring", inner=g)


def test_tap_strip_bad():
    cv = canvas()
    with pytest.raises(pr.ParameterError, match="kind='xtap'"):
        pr.tap_strip(cv, kind="xtap", x0=0, x1=960, yc=0)
    with pytest.raises(pr.ParameterError, match=r"length=0.2 .*Cnt.a"):
        pr.tap_strip(cv, kind="ptap", x0=0, x1=200, yc=0)
    assert shape_count(cv) == 0


def test_row_width_and_pins():
    cv = canvas()
    with pytest.raises(pr.ParameterError, match="width=0.5 um is not a positive multiple"):
        pr.row_frame(cv, 0.5)
    with pytest.raises(pr.ParameterError, match="not on the 420 nm Metal1 track grid"):
        pr.pin(cv, "A", kdb.Box(0, 1500, 300, 1800))
    with pytest.raises(pr.ParameterError, match="not a plain identifier"):
        pr.pin(cv, "A B", kdb.Box(0, 1530, 300, 1830))
    assert shape_count(cv) == 0
    pr.row_frame(cv, 0.96)
    texts = {s.text.string for s in cv.cell.shapes(cv.layer("Metal1.text")).each()}
    assert texts == {"VDD", "VSS"}


def test_cell_bad_parameters():
    cv = canvas()
    with pytest.raises(pr.ParameterError, match="sites=0"):
        fillers.fill(cv, sites=0)
    with pytest.raises(pr.ParameterError, match="fingers=3 must be an even"):
        buffers.ckbuf(cv, fingers=3)
    with pytest.raises(pr.ParameterError, match="wp=1.5 um does not fit the PMOS row"):
        buffers.ckbuf(cv, wp1=1.5, wp2=1.5)
    with pytest.raises(pr.ParameterError, match="no room for gate pads"):
        buffers.ckbuf(cv, wn1=1.2, wn2=1.2)
    with pytest.raises(pr.ParameterError, match="must match"):
        buffers.ckbuf(cv, wn1=0.5)
    with pytest.raises(pr.ParameterError, match=r"l=0.12 .*Gat.a"):
        buffers.ckbuf(cv, l=0.12)
    assert shape_count(cv) == 0
