"""equal_kit_cells spots a kit copy (also flipped) and passes a modified one."""
import klayout.db as db
from conftest import copy_kit_cell, edit_cell, find_shape

from gamma_tally.verify.xor import equal_kit_cells

INV = "sg13g2_inv_1"


def test_kit_copy_is_equal(tmp_path):
    gds = copy_kit_cell(INV, tmp_path / "inv.gds")
    assert INV in equal_kit_cells(str(gds), INV)


def test_flipped_copy_is_equal(tmp_path):
    gds = copy_kit_cell(INV, tmp_path / "inv.gds")
    # mirror about the cell's vertical axis, boundary kept at x = 0..1440
    flipped = edit_cell(gds, lambda ly, top: top.transform(db.Trans(2, True, 1440, 0)),
                        tmp_path / "inv_flip.gds")
    assert INV in equal_kit_cells(str(flipped), INV)


def test_moved_metal1_is_not_equal(tmp_path):
    gds = copy_kit_cell(INV, tmp_path / "inv.gds")

    def move(ly, top):
        s = find_shape(ly, top, (8, 0), db.Box(310, 1520, 625, 1850))
        s.transform(db.Trans(0, 50))

    moved = edit_cell(gds, move, tmp_path / "inv_moved.gds")
    assert equal_kit_cells(str(moved), INV) == []
