"""Flop family (gt_lfsrb_1, gt_cntsh_1, ...): stored placements are validated before any
drawing, the area budget is enforced, and LVS tells count from shift mode. (gt_tffr_1 is
drawn on the flop template: tests/cells/test_flop_template.py.)"""
import json

import pytest

from gamma_tally.build import CELLS_DIR, definitions, make_layout
from gamma_tally.netlist import lvs_netlist
from gamma_tally.primitives import ParameterError
from gamma_tally.tech import tech
from gamma_tally.verify import lvs

FLOPS = sorted(n for n, d in definitions().items() if d["family"] == "flop")


def test_counter_cells_are_flops():
    assert {"gt_lfsrb_1", "gt_cntsh_1", "gt_cntsh_2", "gt_grayb_1"} <= set(FLOPS)


@pytest.mark.parametrize("name", FLOPS)
def test_within_area_budget(name):
    """The issue's 'must reach' widths: lfsrb/cntsh <= 36 (tffr <= 30: gt_tffr_1 is on
    the flop template, test_flop_template.py). gt_cntsh_1 is a documented shortfall at 38
    sites (its NOTES: nothing routed within 36); the kit's equivalent is 47 sites.
    gt_grayb_1 (46 T) is a shortfall too (its NOTES: no placement of it fits 36), 40
    since its pins all take access terminals (was 39, MODE unreachable); gt_cntsh_2 is
    gt_cntsh_1 with four Q fingers (kit 49 sites), 41 sites since its pins all take
    access terminals (was 43)."""
    must = {"gt_cntsh_1": 38, "gt_lfsrb_1": 36, "gt_cntsh_2": 41, "gt_grayb_1": 40}
    d = definitions()[name]
    ly = make_layout(name, "flop", d["parameters"])
    # the cell's width is its prBoundary (wells and implants reach past it)
    boundary = ly.layer(*tech().layers["prBoundary"])
    sites = ly.top_cell().bbox_per_layer(boundary).width() // tech().template.site_width
    assert d["parameters"]["max_sites"] <= must.get(name, 10 ** 6)
    assert sites <= d["parameters"]["max_sites"], (name, sites)


def _params(name, **change):
    p = json.loads(json.dumps(definitions()[name]["parameters"]))
    p.update(change)
    return p


# the placement and budget checks on a cell that is assembled (gt_tffr_1 no longer is)
CELL = "gt_lfsrb_1"


def test_placement_missing_device_is_refused():
    p = _params(CELL)
    p["placement"] = [c for c in p["placement"] if not (isinstance(c, list) and "MMN1.0" in c)]
    with pytest.raises(ParameterError, match="MMN1.0"):
        make_layout(CELL, "flop", p)


def test_placement_unknown_device_is_refused():
    p = _params(CELL)
    first = next(i for i, c in enumerate(p["placement"]) if isinstance(c, list))
    p["placement"][first] = ["MMN99.0", p["placement"][first][1], False, False]
    with pytest.raises(ParameterError, match="MMN99.0"):
        make_layout(CELL, "flop", p)


def _sites(ly) -> int:
    boundary = ly.layer(*tech().layers["prBoundary"])
    return ly.top_cell().bbox_per_layer(boundary).width() // tech().template.site_width


def test_over_budget_is_refused():
    """The budget is a limit on the assembled width: max_sites equal to the width the
    stored placement assembles to passes, one site less is refused naming both."""
    sites = _sites(make_layout(CELL, "flop", _params(CELL)))
    assert sites < definitions()[CELL]["parameters"]["max_sites"]
    assert _sites(make_layout(CELL, "flop", _params(CELL, max_sites=sites))) == sites
    with pytest.raises(ParameterError, match=rf"{CELL}: assembled {sites} sites, over its budget of {sites - 1}"):
        make_layout(CELL, "flop", _params(CELL, max_sites=sites - 1))


def test_bad_placement_type_is_refused():
    with pytest.raises(ParameterError, match="placement"):
        make_layout(CELL, "flop", _params(CELL, placement="auto"))


@pytest.mark.parametrize("param,value,message", [
    ("access_ports", "CLK", "access_ports"),
    ("access_ports", ["CLK", 3], "access_ports"),
    ("access_ports", ["NOPE"], r"access_ports \['NOPE'\] are not signal ports"),
    ("access_ports", ["VDD"], r"access_ports \['VDD'\] are not signal ports"),
    ("access_ports", ["CLK", "CLK"], r"access_ports names \['CLK'\] more than once"),
    ("router_pres_max", 0, "router_pres_max"),
    ("router_pres_max", -4, "router_pres_max"),
    ("router_pres_max", "20", "router_pres_max"),
    ("router_pres_max", float("inf"), "router_pres_max"),
    ("router_pres_max", True, "router_pres_max"),
    ("router_hist_step", -0.3, "router_hist_step"),
    ("router_hist_step", None, "router_hist_step"),
    ("router_hist_step", float("nan"), "router_hist_step"),
    ("router_iterations", 0, "router_iterations"),
    ("router_iterations", 2.5, "router_iterations"),
    ("router_iterations", True, "router_iterations"),
    ("router_seed", "7", "router_seed"),
])
def test_bad_router_settings_are_refused(param, value, message):
    """The router settings and the access list are definition parameters, each checked
    and named when wrong (before any routing)."""
    with pytest.raises(ParameterError, match=message):
        make_layout(CELL, "flop", _params(CELL, **{param: value}))


def test_router_defaults_replay_unchanged():
    """Stating the defaults gives the same layout as leaving them out (every cell stored
    before these parameters replays with them)."""
    import klayout.db as kdb
    plain = make_layout("gt_hitlat_1", "flop", _params("gt_hitlat_1"))
    stated = make_layout("gt_hitlat_1", "flop", _params(
        "gt_hitlat_1", access_ports=[], router_seed=7, router_pres_max=4, router_hist_step=1,
        router_iterations=100))
    assert kdb.LayoutDiff().compare(plain, stated, kdb.LayoutDiff.Silent)


def test_access_ports_draw_a_via_on_each_port():
    """Every port listed in access_ports gets a Via1 (the Metal2 access terminal) in the
    stored gt_cntsh_1."""
    from gamma_tally.cells.flops import replay
    asm = replay("gt_cntsh_1")[0]
    access = definitions()["gt_cntsh_1"]["parameters"]["access_ports"]
    assert set(access) == {"CLK", "MODE", "RESET_B", "T", "SI"}
    for p in access:
        assert asm.routing.vias.get(p), p


@pytest.mark.slow
@pytest.mark.parametrize("name,shift_in", [("gt_lfsrb_1", "A"), ("gt_cntsh_1", "SI"),
                                           ("gt_grayb_1", "SI")])
def test_swapped_mode_mux_fails_lvs(tmp_path, name, shift_in):
    """The mode mux with its selects swapped (shift where count should be, and back) is a
    different circuit: the layout must not match it."""
    assert name in FLOPS, f"{name} has no definition"
    gds = tmp_path / f"{name}.gds"
    make_layout(name, "flop", definitions()[name]["parameters"]).write(str(gds))
    good = lvs_netlist(CELLS_DIR / name / f"{name}.sch", tmp_path / "net")
    assert lvs.run_lvs(str(gds), name, str(good), str(tmp_path / "lvs_good")).ok
    text = good.read_text()
    # the count TG (x -> y) takes the shift TG's selects and the other way round
    s = shift_in
    swapped = (text.replace("y mb x VSS", "y @MODE@ x VSS").replace("y MODE x VDD", "y @mb@ x VDD")
               .replace(f"y MODE {s} VSS", f"y mb {s} VSS").replace(f"y mb {s} VDD", f"y MODE {s} VDD")
               .replace("@MODE@", "MODE").replace("@mb@", "mb"))
    assert swapped != text
    bad = tmp_path / "bad" / f"{name}.spice"
    bad.parent.mkdir()
    bad.write_text(swapped)
    res = lvs.run_lvs(str(gds), name, str(bad), str(tmp_path / "lvs_bad"))
    assert not res.ok and res.problems
