"""Guard-presence check (gamma_tally.verify.guard) on a small drawn structure: an NMOS
stack in a ptap ring tied to VSS, a PMOS stack in an ntap ring tied to VDD; the check
passes on it and names each planted fault (ring removed, opened, uncontacted, untied,
declared on the wrong rail, implant missing). The built hardened cells are damaged in
the damage suite (class 7)."""
import klayout.db as kdb
import pytest

from gamma_tally.primitives import Canvas, finger_stack, guard_ring, pin
from gamma_tally.tech import tech
from gamma_tally.verify import guard

RINGS = [{"kind": "ptap", "rail": "VSS", "encloses": "nmos"},
         {"kind": "ntap", "rail": "VDD", "encloses": "pmos"}]


def _draw(tmp_path, name="good", edit=None):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ringtest")
    c = Canvas(top)
    n = finger_stack(c, mos="nmos", fingers=2, w_um=0.44, l_um=0.13, x0=0, y0=0)
    rn = guard_ring(c, kind="ptap", inner=n)
    p = finger_stack(c, mos="pmos", fingers=2, w_um=0.42, l_um=0.13, x0=0, y0=6000, implants=False)
    rp = guard_ring(c, kind="ntap", inner=p)
    # PMOS implant and well (the ring's NWell covers the stack)
    enc = max(c.t.rule("pSD.c"), c.t.rule("pSD.i"))
    bb = p.activ[0]
    c.box("pSD", bb.left - enc, bb.bottom - enc, bb.right + enc, bb.top + enc)
    w = c.t.rule("Cnt.a") + 2 * c.t.rule("Cnt.c")
    pin(c, "VSS", kdb.Box(rn.left, rn.bottom, rn.right, rn.bottom + w), on_track=False)
    pin(c, "VDD", kdb.Box(rp.left, rp.top - w, rp.right, rp.top), on_track=False)
    if edit:
        edit(ly, top, {"n": rn, "p": rp, "w": w})
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return str(out)


def _layer(ly, key):
    return ly.layer(*tech().layers[key])


def _cut(key, box_of):
    def edit(ly, top, r):
        li = _layer(ly, key)
        cut = box_of(r)
        reg = kdb.Region(top.shapes(li)) - (cut if isinstance(cut, kdb.Region) else kdb.Region(cut))
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
    return edit


def test_rings_pass(tmp_path):
    assert guard.problems(_draw(tmp_path), "ringtest", RINGS) == []


@pytest.mark.parametrize("fault,edit,ring,message", [
    ("removed", _cut("Activ", lambda r: kdb.Region(r["n"]) - kdb.Region(r["n"].enlarged(-r["w"], -r["w"]))),
     "ptap", "no closed ptap Activ ring"),
    ("opened", _cut("Activ", lambda r: kdb.Box(r["n"].center().x - 150, r["n"].top - 400,
                                                r["n"].center().x + 150, r["n"].top + 10)),
     "ptap", "no closed ptap Activ ring"),
    ("uncontacted", _cut("Cont", lambda r: r["p"]), "ntap", "no contact on it"),
    ("untied", _cut("Metal1", lambda r: kdb.Box(r["n"].left - 10, r["n"].bottom + r["w"], r["n"].right + 10,
                                               r["n"].bottom + r["w"] + 200)), "ptap", "not tied"),
    ("implant", _cut("pSD", lambda r: kdb.Box(r["n"].left - 100, r["n"].bottom - 100, r["n"].left + 200,
                                             r["n"].top + 100)), "ptap", "ptap"),
])
def test_planted_fault_is_named(tmp_path, fault, edit, ring, message):
    probs = guard.problems(_draw(tmp_path, fault, edit), "ringtest", RINGS)
    assert any(p.startswith(ring) and message in p for p in probs), probs


def test_wrong_rail_declared(tmp_path):
    wrong = [dict(RINGS[0], rail="VDD"), RINGS[1]]
    probs = guard.problems(_draw(tmp_path), "ringtest", wrong)
    assert any("not on VDD" in p for p in probs), probs


@pytest.mark.parametrize("rings,message", [
    ([], "non-empty"),
    ([{"kind": "xtap", "rail": "VSS"}], "kind"),
    ([{"kind": "ptap", "rail": ""}], "rail"),
    ([{"kind": "ptap", "rail": "VSS", "encloses": "npn"}], "encloses"),
    ([{"kind": "ptap", "rail": "VSS", "max_gap_um": 0}], "max_gap_um"),
])
def test_bad_declaration(tmp_path, rings, message):
    with pytest.raises(guard.GuardDeclarationError, match=message):
        guard.check_declaration(rings)
