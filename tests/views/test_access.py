"""views.access: the geometric Via1-room check the assembler uses to give a port a drawn
Via1 (port_via). Synthetic pads in dbu; every distance from the kit's rules via tech."""
import klayout.db as kdb

from gamma_tally.tech import tech
from gamma_tally.views.access import reachable, via_room

NONE = kdb.Region()


def _pad():
    # gt_tsbuf_2's A pad (0.30 x 0.32 um) at the origin
    return kdb.Region(kdb.Box(0, 0, 300, 320))


def test_a_free_pad_takes_a_via():
    pad = _pad()
    assert reachable(pad, via_room(pad, NONE, NONE, NONE))


def test_metal2_beside_the_pad_leaves_no_room():
    pad = _pad()
    jumper = kdb.Region(kdb.Box(-205, -1000, -5, 1500))
    assert not reachable(pad, via_room(pad, NONE, jumper, NONE))
    # the same jumper Mn.b + a landing's width further out leaves the pad's centre free
    t = tech()
    far = jumper.moved(-(t.rule("Mn.b") + t.rule("Mn.a")), 0)
    assert reachable(pad, via_room(pad, NONE, far, NONE))


def test_metal1_and_cuts_of_other_nets_count():
    pad = _pad()
    t = tech()
    # another net's Metal1 ringing the pad closer than M1.b
    gap = t.rule("M1.b") - 50
    ring = pad.sized(gap + 160) - pad.sized(gap)
    assert not reachable(pad, via_room(pad, ring, NONE, NONE))
    # at M1.b (the via's Metal1 fits inside the pad) it may stay
    ok = pad.sized(t.rule("M1.b") + 160) - pad.sized(t.rule("M1.b"))
    assert reachable(pad, via_room(pad, ok, NONE, NONE))
    cut = kdb.Region(kdb.Box(-250, 65, -60, 255))  # another net's cut left of the pad
    assert not reachable(pad, via_room(pad, NONE, NONE, cut))


def test_a_sliver_of_room_off_the_centre_line_does_not_count():
    # a 0.16 um wire whose room is a thin strip along its top edge (gt_colmux4_1 S0 once)
    t = tech()
    w = kdb.Region(kdb.Box(0, 0, 3000, 160))
    # Metal1 below leaves via centres only in the top 40 nm of the wire
    top = 120 - t.rule("V1.a") // 2 - t.rule("V1.c") - t.rule("M1.b")
    below = kdb.Region(kdb.Box(0, top - 300, 3000, top))
    room = via_room(w, below, NONE, NONE)
    assert not room.is_empty()
    assert not reachable(w, room)


def test_tsbuf_a_pad_has_room_and_the_old_jumper_takes_it():
    """gt_tsbuf_2's committed abstract: A takes a Via1; with ab's Metal2 jumper back on d0
    (0.005 um beside the pad, as before the fix) it does not."""
    from pathlib import Path
    from gamma_tally.views.access import unreachable
    text = (Path(__file__).resolve().parents[2] / "cells/gt_tsbuf_2/gt_tsbuf_2.lef").read_text()
    assert "gt_tsbuf_2/A" not in unreachable(text)
    at = text.index("  END\nEND gt_tsbuf_2\n")
    bad = text[:at] + "    LAYER Metal2 ;\n      RECT 0.29 0.85 0.49 2.81 ;\n" + text[at:]
    assert "gt_tsbuf_2/A" in unreachable(bad)


def _l_of_metal(dx, dy):
    """Another net's metal right of and above the origin: a bar whose left edge is `dx`
    from the origin and one whose bottom edge is `dy` from it (dbu)."""
    return kdb.Region(kdb.Box(dx, -2000, dx + 300, 2000)) + kdb.Region(kdb.Box(-2000, dy, 2000, dy + 300))


def _centre_takes_a_via(dx, dy, metal1=True):
    # a 0.16 x 0.16 um pad centred on the origin: only its centre counts (shorter than a pitch)
    pad = kdb.Region(kdb.Box(-80, -80, 80, 80))
    other = _l_of_metal(dx, dy)
    return reachable(pad, via_room(pad, other, NONE, NONE) if metal1 else via_room(pad, NONE, other, NONE))


def test_via_pads_are_longer_one_way_than_the_other():
    """The Via1's Metal1 pad (enclosure V1.c1 one way, V1.c the other) and its Metal2 landing
    (Mn.a wide, end caps the other way) are not square: the room takes them in either
    orientation, never short both ways. Other-net metal to the right (dx) and above (dy) of
    the pad's centre at exactly what one orientation needs fits; a grid step closer on either
    axis does not. The short distance on both axes fits no real via (a square pad would): a
    check that sized x and y alike (Region.sized(a, b) reads b as the corner mode) took it."""
    t = tech()
    g, half_cut = t.grid, t.rule("V1.a") // 2
    from gamma_tally.tech import M2_C1_ENDCAP_UM, um
    for metal1, space, short, long_ in (
            (True, t.rule("M1.b"), half_cut + t.rule("V1.c"), half_cut + t.rule("V1.c1")),
            (False, t.rule("Mn.b"), t.rule("Mn.a") // 2, half_cut + um(M2_C1_ENDCAP_UM))):
        lo, hi = space + short, space + long_
        assert hi > lo, "the via pads are square here: the test plants nothing"
        cases = {(lo, hi): True, (hi, lo): True,            # just clear, each orientation
                 (lo - g, hi): False, (lo, hi - g): False,  # one grid step past, on x or y
                 (hi - g, lo): False, (hi, lo - g): False,
                 (lo, lo): False, (hi - g, hi - g): False}  # short both ways / long both ways less a step
        got = {case: _centre_takes_a_via(*case, metal1=metal1) for case in cases}
        assert got == cases, ("Metal1" if metal1 else "Metal2", got)
