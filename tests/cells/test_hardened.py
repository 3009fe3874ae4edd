"""Hardened cells (issue 8): schematics drawn from gamma_tally.hardened, the ringed
layout family's parameter checks, the guard-presence check and the node spacing on the
built DICE latch."""
import json

import klayout.db as kdb
import pytest

from gamma_tally import hardened
from gamma_tally.build import CELLS_DIR, REPO, make_layout
from gamma_tally.cells import ringed
from gamma_tally.primitives import Canvas, ParameterError
from gamma_tally.tech import tech, um
from gamma_tally.verify import guard
from gamma_tally.views import spacing

CELLS = sorted(hardened.CELLS)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Each hardened cell built once from its definition (build/gds is not trusted: the
    test checks the generator)."""
    out = {}
    root = tmp_path_factory.mktemp("hard")
    for name in CELLS:
        d = json.loads((CELLS_DIR / name / "definition.json").read_text())
        path = root / f"{name}.gds"
        make_layout(name, d["family"], d["parameters"]).write(str(path))
        out[name] = (path, d)
    return out


@pytest.mark.parametrize("name", CELLS)
def test_schematic_is_drawn_from_the_device_list(name):
    assert (CELLS_DIR / name / f"{name}.sch").read_text() == hardened.CELLS[name]().sch()


@pytest.mark.parametrize("name", CELLS)
def test_within_budget_and_rows(built, name):
    path, d = built[name]
    ly = kdb.Layout()
    ly.read(str(path))
    t = tech()
    pr = ly.top_cell().bbox_per_layer(ly.layer(*t.layers["prBoundary"]))
    assert pr.width() // t.template.site_width <= d["parameters"]["max_sites"]
    assert pr.height() % t.template.row_height == 0


@pytest.mark.parametrize("name", CELLS)
def test_guard_rings_present(built, name):
    path, d = built[name]
    assert guard.problems(str(path), name, d["guard_rings"]) == []


def test_ring_plan_refuses_wide_pmos():
    with pytest.raises(ParameterError, match="does not fit the ringed row"):
        ringed.ring_plan(um(0.13), um(0.44), um(0.80))


@pytest.mark.parametrize("kw,message", [
    ({"placement": [], "max_sites": 10}, "placement"),
    ({"placement": [["MMN1.0", "MMP1.0", False, False]], "max_sites": 0}, "max_sites"),
    ({"placement": [["MMN1.0", "MMP1.0", False, False]], "max_sites": 10, "placement_top": []}, "placement_top"),
    ({"placement": [["MMN1.0", "MMP1.0", False, False]], "max_sites": 40}, "unplaced"),
])
def test_bad_parameters_are_refused(kw, message):
    ly = kdb.Layout()
    ly.dbu = 0.001
    with pytest.raises(ParameterError, match=message):
        ringed.ringed(Canvas(ly.create_cell("gt_cfglatd_1")), **kw)


def test_box_distance():
    assert spacing.box_distance(kdb.Box(0, 0, 10, 10), kdb.Box(13, 14, 20, 20)) == 5.0
    assert spacing.box_distance(kdb.Box(0, 0, 10, 10), kdb.Box(5, 5, 20, 20)) == 0.0


@pytest.mark.slow
def test_dice_sensitive_pairs_are_the_farthest(built, tmp_path):
    """The pairs of like DICE nodes (X1, X3) and (X2, X4), which flip the latch together,
    are farther apart in the layout than any pair of neighbouring nodes."""
    from gamma_tally.netlist import lvs_netlist
    name = "gt_cfglatd_1"
    path, d = built[name]
    net = lvs_netlist(CELLS_DIR / name / f"{name}.sch", tmp_path)
    r = spacing.cell_spacing(name, d["seu"]["pairs"], gds=path, netlist=net)
    sensitive = [r["X1+X3"], r["X2+X4"]]
    others = [v for k, v in r.items() if k not in ("X1+X3", "X2+X4")]
    assert min(sensitive) > max(others) > 0, r
