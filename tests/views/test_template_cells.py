"""Cells on the flop template (issue 16): every cell whose cells/<cell>/definition.json says
"family": "flop_template" leaves Metal2 and Via1 to the block router, and the router reaches
each of its pins on Metal1:

1. its layout build/gds/<cell>.gds holds no shape on Metal2 or Via1 (any datatype; layer
   numbers from gamma_tally.tech's layer table);
2. its LEF macro, in library/gamma_tally.lef and in cells/<cell>/<cell>.lef, has no Metal2 or
   Via1 in any PIN or OBS;
3. every INPUT pin takes a Via1 by the geometric check (views.access);
4. OpenROAD's pin access (gamma_tally.pinaccess) reaches every signal pin on both track plans.

The list of template cells must not be empty: until the template lands these tests fail
(they never skip). The helpers behind them are tried on planted cases: gt_ckbuf_4, which draws
nothing on Metal2 or Via1, with one Metal2 or Via1 box in its GDS, a Via1 in its OBS or Metal2
in a PIN, its input A boxed in by OBS Metal1 (geometric check) or covered by OBS Metal2
(OpenROAD on that cell alone).
Needs `make gds` (make test builds it) and, for 4, OpenROAD and ORFS's platform files.
"""
import json
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from gamma_tally import pinaccess
from gamma_tally.tech import tech
from gamma_tally.views import access
from gamma_tally.views.lef import fmt_um, parse_macros

REPO = Path(__file__).resolve().parents[2]
GDS = REPO / "build" / "gds"
LEF = REPO / "library" / "gamma_tally.lef"
CORES = int(os.environ.get("NUM_CORES", "2"))
FAMILY = "flop_template"
CLEAN = "gt_ckbuf_4"  # a real cell without Metal2 or Via1, for the planted cases


def template_cells() -> list[str]:
    """Cells whose definition.json has "family": "flop_template"; fails when there is none."""
    cells = sorted(p.parent.name for p in (REPO / "cells").glob("*/definition.json")
                   if json.loads(p.read_text()).get("family") == FAMILY)
    assert cells, f'no cells/<cell>/definition.json with "family": "{FAMILY}": nothing to check'
    return cells


def _gds(cell: str) -> Path:
    path = GDS / f"{cell}.gds"
    assert path.is_file(), f"{path} missing: run make gds"
    return path


def _macro(text: str, cell: str) -> str:
    m = re.search(rf"^MACRO {cell}\n.*?^END {cell}\n", text, re.S | re.M)
    assert m, f"no MACRO {cell}"
    return m.group(0)


def _lef_with(text: str, macro: str) -> str:
    """A LEF holding the header of `text` and one macro."""
    return text[:text.index("MACRO ")] + macro + "\nEND LIBRARY\n"


def test_there_are_template_cells():
    assert template_cells()


def test_template_layouts_have_no_metal2_or_via1():
    found = {cell: access.gds_router_layers(_gds(cell), cell) for cell in template_cells()}
    assert found == {cell: [] for cell in found}, found


def test_template_lef_macros_have_no_metal2_or_via1():
    library = LEF.read_text()
    found = {}
    for cell in template_cells():
        own = REPO / "cells" / cell / f"{cell}.lef"
        assert own.is_file(), f"{own} missing: run make lef"
        found[f"library: {cell}"] = access.lef_router_layers(library, cell)
        found[f"own: {cell}"] = access.lef_router_layers(own.read_text(), cell)
    assert found == {k: [] for k in found}, found


def test_template_inputs_take_a_via1():
    cells = template_cells()
    assert access.unreachable(LEF.read_text(), cells=cells, directions={"INPUT"}) == []


@pytest.mark.tools("orfs", "openroad")
def test_openroad_reaches_every_template_pin():
    """pinaccess on the template cells alone: both track plans, every orientation and Metal2
    offset, NUM_CORES threads (default 2)."""
    found = pinaccess.check_plans(LEF, cores=CORES, cells=template_cells())
    assert found == {plan: {} for plan in pinaccess.PLANS}, found


# ---- the helpers on planted cases --------------------------------------------------------

def test_a_metal2_box_or_via1_in_a_layout_is_reported(tmp_path):
    src = _gds(CLEAN)
    assert access.gds_router_layers(src, CLEAN) == []
    t = tech()
    for key in access.ROUTER_LAYERS:
        ly = kdb.Layout()
        ly.read(str(src))
        ly.cell(CLEAN).shapes(ly.layer(*t.layers[key])).insert(kdb.Box(500, 1000, 700, 1500))
        copy = tmp_path / f"{CLEAN}_{key}.gds"
        ly.write(str(copy))
        layer, datatype = t.layers[key]
        assert access.gds_router_layers(copy, CLEAN) == [
            f"{CLEAN}: 1 shape(s) on {key} ({layer}/{datatype}), first at 0.5 1 0.7 1.5 um"]
    # a Metal2 label (another datatype of the same layer) counts too, inside a subcell as well
    ly = kdb.Layout()
    ly.read(str(src))
    sub = ly.create_cell("sub")
    sub.shapes(ly.layer(t.layers["Metal2"][0], 25)).insert(kdb.Text("X", 100, 200))
    ly.cell(CLEAN).insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(1000, 0)))
    ly.write(str(tmp_path / "label.gds"))
    assert access.gds_router_layers(tmp_path / "label.gds", CLEAN) == [
        f"{CLEAN}: 1 shape(s) on Metal2 ({t.layers['Metal2'][0]}/25), first at 1.1 0.2 1.1 0.2 um"]
    with pytest.raises(ValueError, match="no cell gt_nocell"):
        access.gds_router_layers(src, "gt_nocell")


def test_metal2_or_via1_in_a_lef_macro_is_reported():
    text = LEF.read_text()
    clean = _macro(text, CLEAN)
    assert "  OBS\n" in clean
    assert access.lef_router_layers(clean, CLEAN) == []
    via_obs = clean.replace("  END\nEND ", "    LAYER Via1 ;\n      RECT 0.5 1 0.69 1.19 ;\n  END\nEND ")
    assert access.lef_router_layers(via_obs, CLEAN) == [f"{CLEAN}: OBS has 1 shape(s) on LAYER Via1"]
    m2_pin = clean.replace("  END A\n", "    PORT\n      LAYER Metal2 ;\n        RECT 0.2 1.2 0.4 2.2 ;\n"
                           "        RECT 0.2 0.2 0.4 1 ;\n    END\n  END A\n")
    assert access.lef_router_layers(m2_pin, CLEAN) == [f"{CLEAN}: PIN A has 2 shape(s) on LAYER Metal2"]
    placed = clean.replace("  END X\n", "    PORT\n      VIA 1 1 Via1_YX ;\n    END\n  END X\n")
    assert access.lef_router_layers(placed, CLEAN) == [f"{CLEAN}: PIN X has 1 VIA statement(s) (Via1 and Metal2)"]
    # an antenna statement naming a layer is no geometry
    antenna = clean.replace("LAYER Metal1 ;\n    PORT", "LAYER Metal2 ;\n    PORT", 1)
    assert antenna != clean and access.lef_router_layers(antenna, CLEAN) == []
    assert access.lef_router_layers(clean, "gt_nocell") == ["gt_nocell: no MACRO in the LEF"]


def _boxed_in(macro: str) -> str:
    """`macro` (gt_ckbuf_4's) with OBS Metal1 ringing input A's pad one grid step away: no
    Via1 pad fits on A without coming within M1.b of it."""
    pad = parse_macros(macro)[CLEAN]["pins"]["A"]
    assert len(pad) == 1, "A is not one pad any more: update the test"
    g, w = tech().grid, 200
    o = pad[0].enlarged(g, g)
    ring = [kdb.Box(o.left - w, o.bottom - w, o.left, o.top + w), kdb.Box(o.right, o.bottom - w, o.right + w, o.top + w),
            kdb.Box(o.left, o.bottom - w, o.right, o.bottom), kdb.Box(o.left, o.top, o.right, o.top + w)]
    rects = "".join(f"      RECT {fmt_um(r.left)} {fmt_um(r.bottom)} {fmt_um(r.right)} {fmt_um(r.top)} ;\n" for r in ring)
    boxed = macro.replace("  OBS\n    LAYER Metal1 ;\n", "  OBS\n    LAYER Metal1 ;\n" + rects, 1)
    assert boxed != macro
    return boxed


def test_an_input_boxed_in_by_obs_is_unreachable():
    text = LEF.read_text()
    clean = _macro(text, CLEAN)
    assert access.unreachable(_lef_with(text, clean), cells=[CLEAN], directions={"INPUT"}) == []
    boxed = _lef_with(text, _boxed_in(clean))
    assert access.unreachable(boxed, cells=[CLEAN], directions={"INPUT"}) == [f"{CLEAN}/A"]
    # an output is not asked about
    assert access.unreachable(boxed, cells=[CLEAN], directions={"OUTPUT"}) == []
    with pytest.raises(ValueError, match="gt_nocell"):
        access.unreachable(text, cells=["gt_nocell"])


@pytest.mark.tools("orfs", "openroad")
def test_pin_access_of_chosen_cells_finds_a_covered_input(tmp_path):
    """pinaccess placing only the cells it is given (as for the template cells), on the whole
    library LEF with a Metal2 OBS over gt_ckbuf_4's A: A is reported on both track plans.
    (The Metal1 ring of _boxed_in does not stop OpenROAD: a Via1 inside the 0.31 um pad adds
    no Metal1 that the pad does not already bring next to the ring; views.access is stricter.)"""
    text = LEF.read_text()
    clean = _macro(text, CLEAN)
    pad = parse_macros(clean)[CLEAN]["pins"]["A"][0].enlarged(300, 300)
    cover = f"    LAYER Metal2 ;\n      RECT {fmt_um(pad.left)} {fmt_um(pad.bottom)} {fmt_um(pad.right)} {fmt_um(pad.top)} ;\n"
    covered = clean.replace(f"  END\nEND {CLEAN}\n", f"{cover}  END\nEND {CLEAN}\n")
    assert covered != clean
    (tmp_path / "bad.lef").write_text(text.replace(clean, covered))
    found = pinaccess.check_plans(tmp_path / "bad.lef", cores=CORES, cells=[CLEAN])
    assert {plan: sorted(f) for plan, f in found.items()} == {p: [f"{CLEAN}/A"] for p in pinaccess.PLANS}


def test_pin_access_refuses_a_cell_not_in_the_lef():
    with pytest.raises(ValueError, match="gt_nocell"):
        pinaccess.check_plan(LEF, cells=["gt_nocell"])
    with pytest.raises(ValueError, match="no MACRO"):
        pinaccess.check_plan(LEF, cells=[])
