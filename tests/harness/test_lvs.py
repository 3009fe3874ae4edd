"""run_lvs matches kit cells and catches a missing contact and swapped pin labels."""
import klayout.db as db
import pytest
from conftest import copy_kit_cell, edit_cell, find_shape, kit_subckt

from gamma_tally.verify.lvs import run_lvs



@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_1"])
def test_kit_cell_matches(tmp_path, cell):
    gds = copy_kit_cell(cell, tmp_path / f"{cell}.gds")
    res = run_lvs(str(gds), cell, str(kit_subckt(cell, tmp_path / f"{cell}.cdl")),
                  str(tmp_path / "run"))
    assert res.ok, res.problems


def test_missing_contact(tmp_path):
    cell = "sg13g2_inv_1"
    gds = copy_kit_cell(cell, tmp_path / "inv.gds")

    def drop(ly, top):
        # the only contact joining the A pad (Metal1, labelled) to the gate poly
        top.shapes(ly.layer(6, 0)).erase(find_shape(ly, top, (6, 0),
                                                     db.Box(395, 1605, 555, 1765)))

    bad = edit_cell(gds, drop, tmp_path / "inv_nocont.gds")
    res = run_lvs(str(bad), cell, str(kit_subckt(cell, tmp_path / "inv.cdl")),
                  str(tmp_path / "run"))
    assert not res.ok
    assert any("schematic=A" in p for p in res.problems), res.problems


def test_swapped_pin_labels(tmp_path):
    cell = "sg13g2_nand2_1"
    gds = copy_kit_cell(cell, tmp_path / "nand.gds")

    def swap(ly, top):
        swapped = 0
        for s in top.shapes(ly.layer(8, 25)).each():
            if s.is_text() and s.text.string in ("A", "B"):
                s.text = db.Text({"A": "B", "B": "A"}[s.text.string], s.text.trans)
                swapped += 1
        assert swapped == 2

    bad = edit_cell(gds, swap, tmp_path / "nand_swap.gds")
    res = run_lvs(str(bad), cell, str(kit_subckt(cell, tmp_path / "nand.cdl")),
                  str(tmp_path / "run"))
    assert not res.ok
    # nand2 is symmetric in A/B: the xref pair status stays Match, so the checker
    # must name the swapped pins itself (from the pin names and the xref log).
    assert any("pin layout=A schematic=B" in p for p in res.problems), res.problems
    assert any("Port mismatch" in p for p in res.problems), res.problems


def test_missing_input_named(tmp_path):
    copy_kit_cell("sg13g2_inv_1", tmp_path / "x.gds")
    with pytest.raises(FileNotFoundError, match="nope.cdl"):
        run_lvs(str(tmp_path / "x.gds"), "x", str(tmp_path / "nope.cdl"), str(tmp_path))
