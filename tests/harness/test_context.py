"""Context layouts place instances abutted on prBoundary with the right flips."""
import klayout.db as db
from conftest import copy_kit_cell

from gamma_tally.verify import context

INV, W, H = "sg13g2_inv_1", 1440, 3780


def _top(path):
    ly = db.Layout()
    ly.read(str(path))
    (top,) = ly.top_cells()
    return ly, top


def test_array(tmp_path):
    gds = copy_kit_cell(INV, tmp_path / "inv.gds")
    name = context.abutment_array(str(gds), INV, str(tmp_path / "a.gds"), rows=4, cols=3)
    ly, top = _top(tmp_path / "a.gds")
    assert name == top.name == f"{INV}_array"
    insts = list(top.each_inst())
    assert len(insts) == 12
    assert top.bbox_per_layer(ly.find_layer(189, 4)) == db.Box(0, 0, 3 * W, 4 * H)
    got = set()
    for i in insts:
        pr = db.Box(0, 0, W, H).transformed(i.trans)   # each boundary on its grid slot
        c, r = pr.left // W, pr.bottom // H
        assert pr == db.Box(c * W, r * H, (c + 1) * W, (r + 1) * H)
        expect = {(0, 0): "r0", (1, 0): "m90", (0, 1): "m0", (1, 1): "r180"}[(c % 2, r % 2)]
        assert str(i.trans).split()[0] == expect
        got.add((c, r))
    assert len(got) == 12


def test_between(tmp_path):
    gds = copy_kit_cell(INV, tmp_path / "inv.gds")
    context.between_kit_cells(str(gds), INV, str(tmp_path / "b.gds"))
    ly, top = _top(tmp_path / "b.gds")
    rows = {}
    for i in top.each_inst():
        pr = db.Box(0, 0, 1, H).transformed(i.trans)
        rows.setdefault(pr.bottom // H, []).append((i.trans.disp.x, i.cell.name, i.trans.is_mirror()))
    assert sorted(rows) == [0, 1, 2, 3]
    for r, (left, right) in zip(range(0, 4, 2), context.NEIGHBOURS):
        assert [n for _, n, _ in sorted(rows[r])] == [left, INV, right]
        assert [n for _, n, _ in sorted(rows[r + 1])] == [right, INV, left]
        assert not any(m for *_, m in rows[r]) and all(m for *_, m in rows[r + 1])
    assert context.NEIGHBOURS[1] == ("sg13g2_fill_2", "sg13g2_fill_1")   # the flow's fillers
    pr = top.bbox_per_layer(ly.find_layer(189, 4))
    assert pr.bottom == 0 and pr.top == 4 * H
