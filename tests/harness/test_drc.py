"""run_drc finds a planted Metal1 spacing fault and reports a clean kit cell as clean."""
import re

import klayout.db as db
import pytest
from conftest import copy_kit_cell, edit_cell, find_shape

from gamma_tally.verify.drc import run_drc

pytestmark = pytest.mark.slow

INV = "sg13g2_inv_1"
A_PAD = db.Box(310, 1520, 625, 1850)      # Metal1 pad of input A; Y bar starts at x=855


def test_clean_copy(tmp_path):
    gds = copy_kit_cell(INV, tmp_path / "inv.gds")
    res = run_drc(str(gds), INV, str(tmp_path / "run"))
    assert res.total == 0, res.counts
    # run_drc.py alone hands every deck os.cpu_count() threads; run_drc asks for one
    assert _threads_in_log(res.log) == {1}


def test_metal1_spacing_fault(tmp_path):
    gds = copy_kit_cell(INV, tmp_path / "inv.gds")

    def widen(ly, top):
        # stretch the A pad to x=755: 0.10 um from the Y bar, below M1.b = 0.18 um
        find_shape(ly, top, (8, 0), A_PAD).box = db.Box(310, 1520, 755, 1850)

    bad = edit_cell(gds, widen, tmp_path / "inv_m1b.gds")
    res = run_drc(str(bad), INV, str(tmp_path / "run"))
    assert res.counts.get("M1.b", 0) >= 1, res.counts


def _threads_in_log(log):
    return {int(n) for n in re.findall(r"will use (\d+) thread", open(log).read())}


def test_kit_decks_run_on_the_threads_asked(tmp_path):
    """The decks' own log line follows what run_drc asked for (so reading it above shows
    the default of one thread, not a line that never changes); a count below 1 is refused."""
    gds = copy_kit_cell(INV, tmp_path / "inv.gds")
    two = run_drc(str(gds), INV, str(tmp_path / "two"), threads=2)
    assert _threads_in_log(two.log) == {2}
    with pytest.raises(ValueError, match="threads=0"):
        run_drc(str(gds), INV, str(tmp_path / "zero"), threads=0)
