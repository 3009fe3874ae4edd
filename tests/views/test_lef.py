"""LEF view: regenerated equals committed, OpenROAD reads it cleanly, antenna areas
agree with the kit's LEF on kit cells, and broken layouts raise a clear LefError."""
import re

import klayout.db as kdb
import pytest

from gamma_tally.build import definitions
from gamma_tally.views import lef
from gamma_tally.views.lef import CELLS_DIR, LIBRARY_LEF, LefError

CELLS = sorted(definitions())


@pytest.fixture(scope="module")
def generated(lib_gds):
    gds_dir = next(iter(lib_gds.values())).parent
    return lef.generate(CELLS, gds_dir)


def test_regenerated_equals_committed(generated):
    assert set(generated) == {CELLS_DIR / c / f"{c}.lef" for c in CELLS} | {LIBRARY_LEF}
    for path, text in generated.items():
        assert path.is_file(), f"{path} is not committed (run make lef)"
        assert path.read_text() == text, f"{path} differs from the generator's output (run make lef)"


def test_generation_is_deterministic(lib_gds, generated):
    again = lef.generate(CELLS, next(iter(lib_gds.values())).parent)
    assert again == generated


def test_openroad_reads_library_and_cells_cleanly():
    lefs = [LIBRARY_LEF] + [CELLS_DIR / c / f"{c}.lef" for c in CELLS]
    assert lef.openroad_read(lefs) == []


def test_openroad_check_catches_a_broken_lef(tmp_path):
    bad = tmp_path / "bad.lef"
    bad.write_text(LIBRARY_LEF.read_text().replace("SIZE 3.84 BY", "SIZE BY", 1))
    problems = lef.openroad_read([bad])
    assert any("ERROR" in p for p in problems), problems


def test_buffer_abstract(generated):
    text = generated[CELLS_DIR / "gt_ckbuf_4" / "gt_ckbuf_4.lef"]
    assert "CLASS CORE ;" in text and "SITE CoreSite ;" in text and "SYMMETRY X Y ;" in text
    assert "SIZE 3.84 BY 3.78 ;" in text  # 8 sites, one row (the prBoundary)
    pin = lambda name: re.search(rf"  PIN {name}\n(.*?)  END {name}\n", text, re.S).group(1)
    assert "DIRECTION INPUT ;" in pin("A") and "ANTENNAGATEAREA" in pin("A") and "ANTENNADIFFAREA" not in pin("A")
    assert "DIRECTION OUTPUT ;" in pin("X") and "ANTENNADIFFAREA" in pin("X") and "ANTENNAGATEAREA" not in pin("X")
    for rail, use, y in (("VDD", "POWER", "3.56"), ("VSS", "GROUND", "-0.22")):
        assert f"USE {use} ;" in pin(rail) and "SHAPE ABUTMENT ;" in pin(rail)
        assert f"RECT 0 {y} 3.84 " in pin(rail)
    # gate area: the first stage, wp1*l + wn1*l (definition.json parameters)
    p = definitions()["gt_ckbuf_4"]["parameters"]
    m = re.search(r"ANTENNAGATEAREA (\S+)", pin("A"))
    assert float(m.group(1)) == pytest.approx((p["wp1"] + p["wn1"]) * p["l"], abs=1e-6)
    assert "OBS" in text


def test_filler_is_spacer(generated):
    text = generated[CELLS_DIR / "gt_fill_1" / "gt_fill_1.lef"]
    assert "CLASS CORE SPACER ;" in text and "SIZE 0.48 BY 3.78 ;" in text
    assert "OBS" not in text  # rails only: all its Metal1 is in the two ports


def test_obs_and_ports_cover_metal1_exactly(lib_gds):
    """Ports + OBS = all Metal1, and OBS does not overlap a port."""
    d = definitions()["gt_ckbuf_4"]
    ab = lef.abstract(lib_gds["gt_ckbuf_4"], "gt_ckbuf_4", d["pins"])
    ly = kdb.Layout()
    ly.read(str(lib_gds["gt_ckbuf_4"]))
    metal = kdb.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(8, 0))).merged()
    ports = kdb.Region()
    for p in ab.pins:
        ports += p.ports
    assert (ab.obs & ports).is_empty()
    assert ((ab.obs + ports) ^ metal).merged().is_empty()


KIT_PINS = {
    "sg13g2_buf_4": {"A": "input", "X": "output", "VDD": "power", "VSS": "ground"},
    "sg13g2_dfrbpq_1": {"D": "input", "CLK": "input", "RESET_B": "input", "Q": "output",
                        "VDD": "power", "VSS": "ground"},
    "sg13g2_ebufn_2": {"A": "input", "TE_B": "input", "Z": "tristate", "VDD": "power", "VSS": "ground"},
}


@pytest.mark.parametrize("name", sorted(KIT_PINS))
def test_antenna_areas_match_the_kit_lef(kit_cell, kit_lef_macro, name):
    """Our antenna computation on kit layouts reproduces the kit's own LEF figures."""
    gds, netlist = kit_cell(name)
    ab = lef.abstract(gds, name, KIT_PINS[name], netlist)
    macro = kit_lef_macro(name)
    for p in ab.pins:
        block = re.search(rf"  PIN {p.name}\n(.*?)  END {p.name}\n", macro, re.S).group(1)
        gate = re.search(r"ANTENNAGATEAREA (\S+)", block)
        diff = re.search(r"ANTENNADIFFAREA (\S+)", block)
        assert p.gate_area == pytest.approx(float(gate.group(1)) if gate else 0.0, abs=1e-4), p.name
        assert p.diff_area == pytest.approx(float(diff.group(1)) if diff else 0.0, abs=1e-4), p.name


# ---- planted faults: each edited copy of the buffer's GDS must raise a clear LefError
def _edit(src, out, fn):
    ly = kdb.Layout()
    ly.read(str(src))
    fn(ly, ly.top_cell())
    ly.write(str(out))
    return out


def _texts(ly, cell, name):
    return [s for s in cell.shapes(ly.find_layer(8, 25)).each() if s.is_text() and s.text_string == name]


def _drop_label(name):
    def fn(ly, cell):
        for s in _texts(ly, cell, name):
            s.delete()
    return fn


def _move_label(ly, cell):
    s = _texts(ly, cell, "A")[0]
    s.text_trans = kdb.Trans(kdb.Vector(1920, 2500))


def _rename_label(ly, cell):
    _texts(ly, cell, "X")[0].text_string = "Y"


def _short_labels(ly, cell):
    cell.shapes(ly.find_layer(8, 25)).insert(kdb.Text("X", kdb.Trans(kdb.Vector(390, 1680))))


def _drop_boundary(ly, cell):
    cell.shapes(ly.find_layer(189, 4)).clear()


def _narrow_vdd_pin(ly, cell):
    shapes = cell.shapes(ly.find_layer(8, 2))
    for s in list(shapes.each()):
        if s.box.bottom == 3560:
            s.box = kdb.Box(500, 3560, 3840, 4000)


@pytest.mark.parametrize("fault,edit,message", [
    ("label A removed", _drop_label("A"), r"pin shape at \(0\.235, 1\.525\) um carries no Metal1 label"),
    ("label A off its pin", _move_label, r"label A at \(1\.92, 2\.5\) um is on no Metal1 pin shape"),
    ("label X renamed Y", _rename_label, r"layout pin Y is not in definition\.json"),
    ("A and X labels on one shape", _short_labels, r"carries labels A and X \(short\)"),
    ("no prBoundary", _drop_boundary, r"no prBoundary"),
    ("VDD pin not the full rail", _narrow_vdd_pin, r"power pin VDD does not span the cell width"),
])
def test_planted_layout_fault_raises(lib_gds, tmp_path, fault, edit, message):
    bad = _edit(lib_gds["gt_ckbuf_4"], tmp_path / "gt_ckbuf_4.gds", edit)
    with pytest.raises(LefError, match=message):
        lef.abstract(bad, "gt_ckbuf_4", definitions()["gt_ckbuf_4"]["pins"])


def test_missing_pin_in_layout_raises(lib_gds):
    pins = dict(definitions()["gt_ckbuf_4"]["pins"], EN="input")
    with pytest.raises(LefError, match=r"pin EN of definition\.json has no labelled Metal1 pin shape"):
        lef.abstract(lib_gds["gt_ckbuf_4"], "gt_ckbuf_4", pins)


def test_failed_generation_writes_nothing(lib_gds, tmp_path):
    """A fault in one cell stops the whole run before any file is written."""
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir()
    for name, gds in lib_gds.items():
        (gds_dir / gds.name).write_bytes(gds.read_bytes())
    _edit(lib_gds["gt_ckbuf_4"], gds_dir / "gt_ckbuf_4.gds", _drop_label("A"))
    before = {p: p.stat().st_mtime_ns for p in [LIBRARY_LEF] + [CELLS_DIR / c / f"{c}.lef" for c in CELLS]}
    assert lef.main(["--gds-dir", str(gds_dir)]) == 1
    assert before == {p: p.stat().st_mtime_ns for p in before}
