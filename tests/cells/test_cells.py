"""Sign-off of every library cell (kit DRC in three contexts, kit LVS, XOR against the
kit), and planted faults on copies of gt_ckbuf_4 / gt_fill_1 that the checks must catch."""
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from gamma_tally.build import definitions, write_cell
from gamma_tally.check import LVS_PARTNER
from gamma_tally.netlist import lvs_netlist
from gamma_tally.build import CELLS_DIR
from gamma_tally.runs import pool_size
from gamma_tally.verify import context, drc, lvs, xor

pytestmark = pytest.mark.slow
CELLS = sorted(definitions())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every cell generated and netlisted from its schematic, into a fresh folder."""
    root = tmp_path_factory.mktemp("lib")
    out = {}
    for name in CELLS:
        out[name] = (write_cell(name, root / "gds"),
                     lvs_netlist(CELLS_DIR / name / f"{name}.sch", root / "netlist"))
    return out


def lvs_of(built, name, gds, run_dir):
    net = built[name][1]
    if lvs.has_devices(str(net)):
        return lvs.run_lvs(str(gds), name, str(net), str(run_dir))
    pg, pn = built[LVS_PARTNER]
    return lvs.run_lvs_beside(str(gds), name, str(pg), LVS_PARTNER, str(pn), str(run_dir))


def _drc_in_context(built, root, name, ctx):
    out = root / f"{name}_{ctx}.gds"
    top = context.CONTEXTS[ctx](str(built[name][0]), name, str(out))
    return drc.run_drc(str(out), top, str(root / f"drc_{name}_{ctx}"))


@pytest.fixture(scope="module")
def signoff(built, tmp_path_factory):
    """Kit DRC of every cell in every context and kit LVS of every cell, run side by side
    (each run is one single-threaded kit runner, one per usable CPU; the session's background
    jobs run niced); {("drc", name, ctx) | ("lvs", name): future}."""
    root = tmp_path_factory.mktemp("signoff")
    pool = ThreadPoolExecutor(max_workers=pool_size())
    jobs = {("drc", n, c): pool.submit(_drc_in_context, built, root, n, c)
            for n in CELLS for c in context.CONTEXTS}
    jobs.update({("lvs", n): pool.submit(lvs_of, built, n, built[n][0], root / f"lvs_{n}") for n in CELLS})
    yield jobs
    pool.shutdown(wait=True)


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("ctx", list(context.CONTEXTS))
def test_drc_clean(signoff, name, ctx):
    res = signoff[("drc", name, ctx)].result()
    assert res.total == 0, res.counts


@pytest.mark.parametrize("name", CELLS)
def test_lvs_match(signoff, name):
    res = signoff[("lvs", name)].result()
    assert res.ok, res.problems


@pytest.mark.parametrize("name", CELLS)
def test_no_kit_cell_equal(built, name):
    hits, total, _ = xor.compare(str(built[name][0]), name)
    assert total > 80 and hits == []


# ---- planted faults on copies -------------------------------------------------------

def edited_copy(src, out, fn):
    ly = kdb.Layout()
    ly.read(str(src))
    fn(ly, ly.top_cell())
    ly.write(str(out))
    return out


def pin_box(ly, top, label):
    """The Metal1 pin-purpose box carrying `label`."""
    text = [s.text for s in top.shapes(ly.find_layer(8, 25)).each() if s.is_text() and s.text.string == label][0]
    return [s.box for s in top.shapes(ly.find_layer(8, 2)).each() if s.box.contains(text.trans.disp.to_p())][0]


def test_spacing_cut_fails_drc(built, tmp_path):
    """Widen the A pin's Metal1 until it is 0.10 um from the next shape: M1.b must fire."""
    def cut(ly, top):
        m1 = ly.find_layer(8, 0)
        a = pin_box(ly, top, "A")
        right = min(s.bbox().left for s in top.shapes(m1).each()
                    if s.bbox().left >= a.right and s.bbox().bottom < a.top and s.bbox().top > a.bottom)
        top.shapes(m1).insert(kdb.Box(a.left, a.bottom, right - 100, a.top))
    gds = edited_copy(built["gt_ckbuf_4"][0], tmp_path / "gt_ckbuf_4.gds", cut)
    res = drc.run_drc(str(gds), "gt_ckbuf_4", str(tmp_path / "drc"))
    assert res.counts.get("M1.b", 0) >= 1, res.counts


def test_removed_contact_fails_lvs(built, tmp_path):
    """Delete the only contact joining net1 (Metal1) to the stage-2 gates' poly."""
    def drop(ly, top):
        cont, poly = ly.find_layer(6, 0), kdb.Region(top.shapes(ly.find_layer(5, 0)))
        a = pin_box(ly, top, "A")
        on_poly = [s for s in top.shapes(cont).each()
                   if not (poly & kdb.Region(s.box)).is_empty() and not a.contains(s.box.center())]
        assert len(on_poly) == 1
        top.shapes(cont).erase(on_poly[0])
    gds = edited_copy(built["gt_ckbuf_4"][0], tmp_path / "gt_ckbuf_4.gds", drop)
    assert not lvs_of(built, "gt_ckbuf_4", gds, tmp_path).ok


def test_swapped_pins_fail_lvs(built, tmp_path):
    """Swap the A and X labels of the (asymmetric) buffer."""
    def swap(ly, top):
        for s in top.shapes(ly.find_layer(8, 25)).each():
            if s.is_text() and s.text.string in ("A", "X"):
                s.text = kdb.Text({"A": "X", "X": "A"}[s.text.string], s.text.trans)
    gds = edited_copy(built["gt_ckbuf_4"][0], tmp_path / "gt_ckbuf_4.gds", swap)
    res = lvs_of(built, "gt_ckbuf_4", gds, tmp_path)
    assert not res.ok
    assert any("A" in p and "X" in p for p in res.problems), res.problems


def test_filler_implant_near_kit_filler_fails_drc(built, tmp_path):
    """gt_fill_1's first substrate-tie implant, grown upwards over the full width and
    overhang to y = 0.225 um: beside the kit's fillers (the between-kit context) it comes
    0.13 um from their n+ Activ, pSD.d must fire (it did in the routed every-cell block)."""
    def taller(ly, top):
        top.shapes(ly.find_layer(14, 0)).insert(kdb.Box(-70, -180, 550, 225))
    gds = edited_copy(built["gt_fill_1"][0], tmp_path / "gt_fill_1.gds", taller)
    out = tmp_path / "between.gds"
    top = context.between_kit_cells(str(gds), "gt_fill_1", str(out))
    res = drc.run_drc(str(out), top, str(tmp_path / "drc"))
    assert res.counts.get("pSD.d", 0) >= 1, res.counts


def test_filler_short_fails_lvs(built, tmp_path):
    """A Metal1 bar from rail to rail in the filler shorts VDD to VSS: LVS beside must fail."""
    def short(ly, top):
        top.shapes(ly.find_layer(8, 0)).insert(kdb.Box(160, 0, 320, 3780))
    gds = edited_copy(built["gt_fill_1"][0], tmp_path / "gt_fill_1.gds", short)
    assert not lvs_of(built, "gt_fill_1", gds, tmp_path).ok
