"""verify.lvs on a block with a clock-tree dummy load (tests/cases/lvs/dummy_load.py).

A kit buffer used only as a dummy load (output connected to nothing, in the layout and in
the netlist) has no output pin in the layout's deep extraction while the CDL declares one;
the kit runner says "Netlists match". The judge accepts that pin, and only that: the same
missing layout pin behind a connection that exists in the netlist (to an inner net, or to a
top port whose wire runs over the pin without its via) must fail.
"""
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gamma_tally.verify import lvs as vlvs

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cases" / "lvs"))
import dummy_load  # noqa: E402

pytestmark = pytest.mark.slow


def _run(tmp_path, variant):
    gds, cdl, top = dummy_load.write_case(tmp_path / variant, variant)
    return vlvs.run_lvs(str(gds), top, str(cdl), str(tmp_path / variant / "run"), run_mode="deep")


def _pin_verdicts(lvsdb):
    """unconnected_pin's answer for every pin pair with a missing side."""
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    xref = lvs.xref()
    out = {}
    for cp in xref.each_circuit_pair():
        for p in xref.each_pin_pair(cp):
            if (p.first() is None) != (p.second() is None):
                side = 0 if p.first() is not None else 1
                pin = (p.first(), p.second())[side]
                out[(cp.first().name, pin.name())] = vlvs.unconnected_pin(lvs, xref, cp, side, pin)
    return out


def test_dummy_load_output_unconnected_on_both_sides_matches(tmp_path):
    res = _run(tmp_path, "dummy")
    assert res.ok, res.problems
    assert len(res.accepted) == 1 and "sg13g2_buf_1" in res.accepted[0] and "schematic=X" in res.accepted[0], \
        res.accepted
    assert _pin_verdicts(res.lvsdb) == {("sg13g2_buf_1", "X"): "unconnected at all 1 instance(s)"}


@pytest.mark.parametrize("variant", ["x_to_mid", "x_to_port"])
def test_connected_pin_missing_in_the_layout_fails(tmp_path, variant):
    res = _run(tmp_path, variant)
    assert not res.ok and not res.accepted
    assert any("sg13g2_buf_1" in p and "schematic=X" in p for p in res.problems), res.problems
    # and the judge's own rule refuses the pin, whatever the comparer's pair status says
    assert _pin_verdicts(res.lvsdb) == {("sg13g2_buf_1", "X"): None}


def test_missing_pin_of_the_top_is_never_accepted(tmp_path):
    """The block's own port unlabelled: no instance to look at, so a mismatch even though
    nothing outside the block could connect to it."""
    gds, cdl, top = dummy_load.write_case(tmp_path / "c", "dummy")
    ly = db.Layout()
    ly.read(str(gds))
    texts = ly.top_cell().shapes(ly.layer(10, 25))
    out = [s for s in texts.each() if s.is_text() and s.text.string == "out"]
    assert len(out) == 1
    texts.erase(out[0])
    ly.write(str(gds))
    res = vlvs.run_lvs(str(gds), top, str(cdl), str(tmp_path / "c" / "run"), run_mode="deep")
    assert not res.ok
    assert "dummy_load/DUMMY_LOAD pin layout=- schematic=OUT: missing" in res.problems, res.problems
