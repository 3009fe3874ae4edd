"""LEF versus layout (views.lef.check_against_layout): the committed abstracts agree with
fresh layouts, and a LEF edited away from its layout is refused with the pin named."""
import re

import pytest

from gamma_tally.build import definitions
from gamma_tally.views import lef
from gamma_tally.views.lef import CELLS_DIR, LIBRARY_LEF

CELLS = sorted(definitions())


@pytest.fixture(scope="module")
def gds_dir(lib_gds):
    return next(iter(lib_gds.values())).parent


def test_committed_lefs_agree_with_layout(gds_dir):
    assert lef.check_against_layout(LIBRARY_LEF.read_text(), gds_dir, names=CELLS) == []
    for c in CELLS:
        assert lef.check_against_layout((CELLS_DIR / c / f"{c}.lef").read_text(), gds_dir, names=[c]) == []


def _buffer():
    return (CELLS_DIR / "gt_ckbuf_4" / "gt_ckbuf_4.lef").read_text()


def test_pin_moved_off_its_shape_is_named(gds_dir):
    bad = _buffer().replace("RECT 0.235 1.525 0.545 1.835 ;", "RECT 0.235 2.025 0.545 2.335 ;", 1)
    problems = lef.check_against_layout(bad, gds_dir, names=["gt_ckbuf_4"])
    assert "gt_ckbuf_4: pin A RECT 0.235 2.025 0.545 2.335 is off its Metal1 pin shape in the layout" in problems
    assert "gt_ckbuf_4: layout pin A shape 0.235 1.525 0.545 1.835 is not in the LEF" in problems
    assert all(" pin A " in p for p in problems), problems


def test_missing_pin_size_and_obs_are_named(gds_dir):
    text = _buffer()
    no_x = re.sub(r"  PIN X\n.*?  END X\n", "", text, flags=re.S)
    assert lef.check_against_layout(no_x, gds_dir, names=["gt_ckbuf_4"]) == [
        "gt_ckbuf_4: layout pin X is missing from the LEF"]
    wide = text.replace("SIZE 3.84 BY 3.78 ;", "SIZE 4.32 BY 3.78 ;")
    assert lef.check_against_layout(wide, gds_dir, names=["gt_ckbuf_4"]) == [
        "gt_ckbuf_4: LEF SIZE 4.32 BY 3.78 differs from the layout's prBoundary 3.84 BY 3.78"]
    obs = text.replace("RECT 0.31 0.22 0.47 1.06 ;", "RECT 0.31 0.22 0.47 1.26 ;")
    assert lef.check_against_layout(obs, gds_dir, names=["gt_ckbuf_4"]) == [
        "gt_ckbuf_4: OBS RECT 0.31 0.22 0.47 1.26 is off the layout's Metal1"]
    assert lef.check_against_layout(text, gds_dir, names=["gt_nosuch"]) == ["gt_nosuch: no MACRO in the LEF"]


def test_metal2_obstruction_written_and_checked(gds_dir):
    """Cells with Metal2 jumpers (the assembled flops) carry it as OBS; a LEF without it
    is refused, since a router would drop its own Metal2 onto the cell's."""
    text = (CELLS_DIR / "gt_lfsrb_1" / "gt_lfsrb_1.lef").read_text()  # assembled (gt_tffr_1 no longer is)
    assert "    LAYER Metal2 ;" in text
    stripped = re.sub(r"    LAYER Metal2 ;\n(      RECT .*\n)+", "", text)
    assert stripped != text
    problems = lef.check_against_layout(stripped, gds_dir, names=["gt_lfsrb_1"])
    assert problems and all("OBS Metal2" in p and "not in the LEF" in p for p in problems), problems
