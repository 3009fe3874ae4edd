"""Pixel and column cells (issue 5): schematics drawn from gamma_tally.pixel, hand-placed
layouts (drivers, latches families) checked against their rules and as PCells."""
import json

import klayout.db as kdb
import pytest

from gamma_tally import pcells, pixel
from gamma_tally.build import CELLS_DIR, make_layout
from gamma_tally.cells import drivers, latches
from gamma_tally.primitives import Canvas, ParameterError

CELLS = {"gt_tsbuf_2": ("gt_tsbuf", "tsbuf"), "gt_cfglat_1": ("gt_cfglat", "cfglat")}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_schematic_is_drawn_from_the_device_list(name):
    assert (CELLS_DIR / name / f"{name}.sch").read_text() == pixel.CELLS[name]().sch()


@pytest.mark.parametrize("name", sorted(CELLS))
def test_pcell_defaults_equal_the_built_cell(name):
    pcell, family = CELLS[name]
    pcells.register()
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(pcell, "gamma_tally", {})
    params = json.loads((CELLS_DIR / name / "definition.json").read_text())["parameters"]
    built = make_layout(name, family, params)
    for layer in set(pcells.tech().layers.values()):
        a = kdb.Region(cell.begin_shapes_rec(ly.layer(*layer)))
        b = kdb.Region(built.top_cell().begin_shapes_rec(built.layer(*layer)))
        assert (a ^ b).is_empty(), f"{name}: layer {layer} differs"


@pytest.mark.parametrize("fn,kw,message", [
    (drivers.tsbuf, {"wn": 0.9, "wp": 0.96}, "no room for 3 Metal1 tracks"),
    (drivers.tsbuf, {"wn": 0.72, "wp": 1.3}, "NW.c"),
    (latches.cfglat, {"wn": 0.74, "wp": 1.12}, "too little room"),
    (latches.cfglat, {"wn": 0.42, "wp": 0.64, "l": 0.05}, "Gat.a"),
])
def test_bad_widths_are_refused(fn, kw, message):
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("x")
    with pytest.raises(ParameterError, match=message):
        fn(Canvas(cell), **kw)


# ---- assembled pixel/column cells (flop family: layout replayed from the schematic) --

# cell: width of its kit equivalent in sites (gt_satb_1: sg13g2_dfrbpq_1 27 + inv_1 3 +
# or2_1 5 + nor2b_1 5, the kit cells it replaces)
ASSEMBLED = {"gt_colmux4_1": 21, "gt_hitlat_1": 16, "gt_satb_1": 40}


@pytest.mark.parametrize("name", sorted(ASSEMBLED))
def test_assembled_schematic_is_drawn_from_the_device_list(name):
    assert (CELLS_DIR / name / f"{name}.sch").read_text() == pixel.CELLS[name]().sch()


@pytest.mark.parametrize("name", sorted(ASSEMBLED))
def test_assembled_within_area_budget(name):
    """Built width within the definition's max_sites, and narrower than the kit equivalent."""
    d = json.loads((CELLS_DIR / name / "definition.json").read_text())
    ly = make_layout(name, d["family"], d["parameters"])
    boundary = ly.layer(*pcells.tech().layers["prBoundary"])
    sites = ly.top_cell().bbox_per_layer(boundary).width() // pcells.tech().template.site_width
    assert sites <= d["parameters"]["max_sites"] < ASSEMBLED[name], (name, sites)


def _swap(text, pairs):
    """The netlist with each pair of net names exchanged on the device lines."""
    out = []
    for ln in text.splitlines():
        if ln[:1].upper() == "M":
            tok = ln.split()
            for i in range(1, 5):
                for a, b in pairs:
                    if tok[i] == a:
                        tok[i] = b
                        break
                    if tok[i] == b:
                        tok[i] = a
                        break
            ln = " ".join(tok)
        out.append(ln)
    return "\n".join(out) + "\n"


@pytest.mark.slow
def test_colmux4_swapped_selects_fail_lvs(tmp_path):
    """gt_colmux4_1 with S0 and S1 (and their inverted nets) exchanged in the schematic's
    netlist selects A1 where A2 should be: the layout must not match it."""
    from gamma_tally.netlist import lvs_netlist
    from gamma_tally.verify import lvs
    name = "gt_colmux4_1"
    d = json.loads((CELLS_DIR / name / "definition.json").read_text())
    gds = tmp_path / f"{name}.gds"
    make_layout(name, d["family"], d["parameters"]).write(str(gds))
    good = lvs_netlist(CELLS_DIR / name / f"{name}.sch", tmp_path / "net")
    assert lvs.run_lvs(str(gds), name, str(good), str(tmp_path / "lvs_good")).ok
    text = good.read_text()
    swapped = _swap(text, [("S0", "S1"), ("s0b", "s1b")])
    assert swapped != text
    bad = tmp_path / "bad" / f"{name}.spice"
    bad.parent.mkdir()
    bad.write_text(swapped)
    res = lvs.run_lvs(str(gds), name, str(bad), str(tmp_path / "lvs_bad"))
    assert not res.ok and res.problems


@pytest.mark.slow
def test_hitlat_clear_on_the_wrong_stack_fails_lvs(tmp_path):
    """gt_hitlat_1 with HIT and CLR_B exchanged in the OAI21 (clear in the parallel pair,
    hit in series: set dominant) is a different circuit: the layout must not match it."""
    from gamma_tally.netlist import lvs_netlist
    from gamma_tally.verify import lvs
    name = "gt_hitlat_1"
    d = json.loads((CELLS_DIR / name / "definition.json").read_text())
    gds = tmp_path / f"{name}.gds"
    make_layout(name, d["family"], d["parameters"]).write(str(gds))
    good = lvs_netlist(CELLS_DIR / name / f"{name}.sch", tmp_path / "net")
    assert lvs.run_lvs(str(gds), name, str(good), str(tmp_path / "lvs_good")).ok
    text = good.read_text()
    swapped = _swap(text, [("HIT", "CLR_B")])
    assert swapped != text
    bad = tmp_path / "bad" / f"{name}.spice"
    bad.parent.mkdir()
    bad.write_text(swapped)
    res = lvs.run_lvs(str(gds), name, str(bad), str(tmp_path / "lvs_bad"))
    assert not res.ok and res.problems


@pytest.mark.slow
def test_satb_rising_edge_flag_fails_lvs(tmp_path):
    """gt_satb_1 with the clock inverters' outputs exchanged (cp = CLK, cn = !CLK: the flag
    flop stores on the rising edge, in the same edge that would wrap the counter) is a
    different circuit: the layout must not match it."""
    from gamma_tally.netlist import lvs_netlist
    from gamma_tally.verify import lvs
    name = "gt_satb_1"
    d = json.loads((CELLS_DIR / name / "definition.json").read_text())
    gds = tmp_path / f"{name}.gds"
    make_layout(name, d["family"], d["parameters"]).write(str(gds))
    good = lvs_netlist(CELLS_DIR / name / f"{name}.sch", tmp_path / "net")
    assert lvs.run_lvs(str(gds), name, str(good), str(tmp_path / "lvs_good")).ok
    text = good.read_text()
    # only the two clock inverters (gates CLK and cp) change: renaming both nets
    # everywhere would be the same circuit
    out = []
    for ln in text.splitlines():
        if ln[:1].upper() == "M" and ln.split()[2] in ("CLK", "cp"):
            ln = _swap(ln, [("cp", "cn")]).rstrip("\n")
        out.append(ln)
    swapped = "\n".join(out) + "\n"
    assert swapped != text
    bad = tmp_path / "bad" / f"{name}.spice"
    bad.parent.mkdir()
    bad.write_text(swapped)
    res = lvs.run_lvs(str(gds), name, str(bad), str(tmp_path / "lvs_bad"))
    assert not res.ok and res.problems
