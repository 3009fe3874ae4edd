"""Place and route with OpenROAD-flow-scripts (issue 6 items 4-6, issue 14).

Pin access: OpenROAD's detailed router must reach every signal pin of every cell of
library/gamma_tally.lef, on both track plans (ORFS's and the kit's LibreLane one), in every
orientation and at every Metal2 track offset; a Metal2 obstruction planted over a pin and
a pad boxed in by Metal2 (gt_tsbuf_2's A as it was) must be reported on both plans.
The every-cell block (flow/every_cell/every_cell.v: every row cell of the LEF, the
double-height gt_cfglatd_1 included, no kit stand-ins; gt_fill_1 fills the one-site gaps)
runs in full (ORFS to the final GDS, OpenSTA, kit DRC, kit LVS deep) and must be clean, with
every row cell MACRO of the LEF in its routed netlist; a pin swap in the routed netlist must
fail LVS, a cell whose rails miss its row's rails must be named.
The pixel column, kit and mixed, goes to the final GDS and is signed off (GT_COLUMN_STOP=grt:
through global route, pin access included) in two ORFS runs that start in the background
after collection (tests/conftest.py) and overlap the rest of the session; its test runs
last and waits for them.
Needs `make gds netlists` (make test builds them) and ORFS at $FLOW_HOME.
"""
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gamma_tally import orfs, pinaccess, signoff
from gamma_tally.verify import lvs as vlvs

REPO = Path(__file__).resolve().parents[2]
GDS = REPO / "build" / "gds"
NETLISTS = REPO / "build" / "netlist"
CORES = int(os.environ.get("NUM_CORES", "2"))

needs_orfs = pytest.mark.tools("orfs", "openroad", "yosys", "klayout")


VARIANT = "ci"          # its own run folder (`make every-cell` uses "run"), emptied by each run
NETLIST = REPO / "flow/every_cell/every_cell.v"


@needs_orfs
@pytest.mark.background("pin_access")
def test_pin_access_of_every_cell(background):
    """`make pin-access` on library/gamma_tally.lef (both track plans, every orientation,
    every Metal2 offset), run in the background from collection: no pin unreachable."""
    run = background["pin_access"]
    rc = run["proc"].wait()
    log = run["log"].read_text(errors="replace")
    assert rc in (0, 1), log[-3000:]
    found = json.loads(run["out"].read_text())
    assert found == {plan: {} for plan in pinaccess.PLANS}, found
    assert rc == 0, log[-3000:]


def test_pin_access_places_every_orientation_and_metal2_offset():
    """Each single-height cell at 7 site offsets (every residue of 0.48 um modulo 0.42 um)
    in N and FN on a VSS row and FS and S on a VDD row; a double-height cell in all four
    on VSS rows; no two instances overlap."""
    cells = {"a": {"A": "INPUT"}, "dd": {"D": "INPUT"}}
    placed, n_sites = pinaccess.placements(cells, {"a": (5, 1), "dd": (9, 2)}, row_pairs=1)
    for cell, rows in (("a", {"R0": 0, "MY": 0, "MX": 1, "R180": 1}), ("dd", dict.fromkeys(("R0", "MY", "MX", "R180"), 0))):
        for orient, row in rows.items():
            sites = sorted(s % 7 for _, c, r, s, o in placed if c == cell and o == orient and r == row)
            assert sites == list(range(7)), (cell, orient, sites)
    assert len(placed) == 4 * 7 * 2
    occupied = set()
    for _, cell, row, site, _ in placed:
        w, h = {"a": (5, 1), "dd": (9, 2)}[cell]
        cover = {(r, s) for r in range(row, row + h) for s in range(site, site + w)}
        assert not cover & occupied
        occupied |= cover
    assert n_sites > max(s for _, s in occupied)
    with pytest.raises(ValueError, match="row_pairs"):
        pinaccess.placements(cells, {"a": (5, 1), "dd": (9, 2)}, row_pairs=0)
    with pytest.raises(ValueError, match="3 rows high"):
        pinaccess.placements({"t": {}}, {"t": (2, 3)})


def test_pin_access_refuses_an_unknown_track_plan_and_a_missing_lef(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        pinaccess.track_commands("nokit")
    with pytest.raises(ValueError, match="LEF not found"):
        pinaccess.check_plan(tmp_path / "none.lef")


@needs_orfs
def test_pin_access_catches_a_boxed_in_pad(tmp_path):
    """gt_tsbuf_2's A as it was before the fix: its port cut down to the 0.30 x 0.32 um pad
    and a Metal2 jumper 0.005 um beside it (the ab jumper on d0)."""
    text = (REPO / "library" / "gamma_tally.lef").read_text()
    only = re.search(r"^MACRO gt_tsbuf_2\n.*?^END gt_tsbuf_2\n", text, re.S | re.M).group(0)
    pad = re.search(r"^  PIN A\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;", only, re.S | re.M)
    x0, y0, x1, y1 = map(float, pad.groups())
    assert x1 - x0 >= 0.3, "A's first rectangle is not the pad any more: update the test"
    jumper = f"    LAYER Metal2 ;\n      RECT {x0 - 0.205:.3f} 0.85 {x0 - 0.005:.3f} 2.81 ;\n"
    at = only.index("  END\nEND gt_tsbuf_2\n")
    bad = only[:at] + jumper + only[at:]
    assert bad.count("LAYER Metal2") == only.count("LAYER Metal2") + 1
    (tmp_path / "bad.lef").write_text(text[:text.index("MACRO ")] + bad + "\nEND LIBRARY\n")
    found = pinaccess.check_plans(tmp_path / "bad.lef", cores=CORES)
    assert {plan: sorted(f) for plan, f in found.items()} == {p: ["gt_tsbuf_2/A"] for p in pinaccess.PLANS}


@needs_orfs
def test_pin_access_catches_a_metal2_obstruction_over_a_pin(tmp_path):
    text = (REPO / "library" / "gamma_tally.lef").read_text()
    start = text.index("MACRO gt_ckbuf_4\n")
    at = text.index("  END\nEND gt_ckbuf_4\n", start)
    bad = text[:at] + "    LAYER Metal2 ;\n      RECT 0 1.2 0.9 2.2 ;\n" + text[at:]
    only = re.sub(r"^MACRO (?!gt_ckbuf_4\n)(\S+)\n.*?^END \1\n", "", bad, flags=re.S | re.M)
    (tmp_path / "bad.lef").write_text(only)
    found = pinaccess.check_plans(tmp_path / "bad.lef", cores=CORES)
    assert {plan: sorted(f) for plan, f in found.items()} == {p: ["gt_ckbuf_4/A"] for p in pinaccess.PLANS}


@pytest.fixture(scope="module")
def every_cell():
    return signoff.run("every_cell", cores=CORES, netlist=NETLIST, variant=VARIANT)


@needs_orfs
def test_every_cell_block_is_routed_and_clean(every_cell):
    res = every_cell
    assert res["missing_cells"] == []
    assert "gt_tffr_1" in res["sta"]["cells"] and "gt_lfsrb_1" in res["sta"]["cells"]
    assert res["drc"]["total"] == 0, res["drc"]["counts"]
    assert res["lvs"]["match"], res["lvs"]["problems"]
    assert res["sta"]["setup_ws_ns"] >= 0 and res["sta"]["hold_ws_ns"] >= 0, res["sta"]
    assert res["clean"]
    # the netlist was ours, not a re-synthesis: every gamma-tally instance of the source
    # survives with its cell (ORFS may still remove or resize kit buffers, e.g. u_buf)
    final_v = (orfs.paths("every_cell", VARIANT)["results"] / "6_final.v").read_text()
    ours = re.findall(r"^\s*(gt_\w+)\s+(u_\w+)\s*\(", NETLIST.read_text(), re.M)
    assert len(ours) == 13
    for cell, inst in ours:
        assert re.search(rf"^\s*{cell}\s+{inst}\b", final_v, re.M), (cell, inst)
    # the double-height latch is in the routed netlist, placed on an N row (VSS at its
    # bottom), and its supply rails, like every other cell's, sit on the row's rails
    assert len(re.findall(r"^\s*gt_cfglatd_1\s+\w+", final_v, re.M)) == 1
    assert res["gt_instances"]["gt_cfglatd_1"] == res["gds_gt_instances"]["gt_cfglatd_1"] == 1
    rows, comps = signoff.def_placement(
        (orfs.paths("every_cell", VARIANT)["results"] / "6_final.def").read_text())
    assert comps["u_latd"][0] == "gt_cfglatd_1" and rows[comps["u_latd"][2]] == "N"
    assert res["rail_misplaced"] == []
    # our one-site filler fills the one-site gaps (the kit's sg13g2_fill_1 is not offered):
    # in the final DEF, in the final GDS and in the netlist LVS compared (fillers included)
    fill_def, fill_gds = res["gt_instances"].get("gt_fill_1", 0), res["gds_gt_instances"].get("gt_fill_1", 0)
    assert fill_def >= 1 and fill_gds == fill_def, (fill_def, fill_gds)
    assert not any(m == "sg13g2_fill_1" for m, *_ in comps.values())
    cdl = (orfs.paths("every_cell", VARIANT)["work"] / "signoff" / "final_top.cdl").read_text()
    assert len(re.findall(r"^X\S*.*\bgt_fill_1\s*$", cdl, re.M)) == fill_def


def lef_row_cells(lef_text):
    """MACROs of a LEF that are row cells: CLASS CORE but not CLASS CORE SPACER."""
    out = []
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\b", lef_text, re.M | re.S):
        cls = re.search(r"^\s*CLASS ([^;]*);", body, re.M).group(1).split()
        if cls[0] == "CORE" and cls != ["CORE", "SPACER"]:
            out.append(name)
    return out


@needs_orfs
def test_every_row_cell_of_the_lef_is_in_the_routed_block(every_cell):
    """Every row cell MACRO of library/gamma_tally.lef (not CLASS CORE SPACER) is
    instantiated in the block's routed netlist, and the source netlist has no kit flop or
    latch standing in for one of ours."""
    lef = (REPO / "library" / "gamma_tally.lef").read_text()
    cells = lef_row_cells(lef)
    assert "gt_fill_1" in re.findall(r"^MACRO (\S+)", lef, re.M) and "gt_fill_1" not in cells
    assert {"gt_cntsh_1", "gt_cntsh_2", "gt_grayb_1", "gt_cfglatd_1"} <= set(cells)
    assert cells == signoff.row_cells()
    final_v = (orfs.paths("every_cell", VARIANT)["results"] / "6_final.v").read_text()
    placed = set(re.findall(r"^\s*(gt_\w+)\s+\S+\s*\(", final_v, re.M))
    assert [c for c in cells if c not in placed] == []
    assert not re.search(r"^\s*sg13g2_(s?dfr|dlh|dll)\w*\s", NETLIST.read_text(), re.M)


@needs_orfs
def test_rows_hook_takes_a_double_height_cell_off_an_fs_row(every_cell, tmp_path):
    """flow/rows_gt.tcl (ORFS's PRE_DETAIL_PLACE hook) on the block's database before detailed
    placement, with gt_cfglatd_1 put where OpenROAD's legalizer once put it (an FS row, MX):
    the hook moves it to an N row (R0, VSS at its bottom), FIRM, and detailed placement then
    legalizes the rest around it without moving it."""
    res_dir = orfs.paths("every_cell", VARIANT)["results"]
    rows, _ = signoff.def_placement((res_dir / "6_final.def").read_text())
    fs_y = min(y for y, o in rows.items() if o == "FS")
    out = tmp_path / "where.txt"
    tcl = tmp_path / "t.tcl"
    tcl.write_text(
        f"read_db {{{res_dir / '3_4_place_resized.odb'}}}\n"
        "set i [[ord::get_db_block] findInst u_latd]\n"
        f"$i setOrient MX\n$i setLocation [lindex [$i getLocation] 0] {fs_y}\n"
        f"source {{{REPO / 'flow' / 'rows_gt.tcl'}}}\n"
        "set before [concat [$i getLocation] [$i getOrient] [$i getPlacementStatus]]\n"
        "detailed_placement\n"
        f"set fh [open {{{out}}} w]\n"
        "puts $fh \"$before [concat [$i getLocation] [$i getOrient] [$i getPlacementStatus]]\"\n"
        "puts $fh [check_placement -verbose]\nclose $fh\n")
    r = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    x0, y0, o0, s0, x1, y1, o1, s1 = out.read_text().split("\n")[0].split()
    assert (o0, s0) == ("R0", "FIRM") and rows[int(y0)] == "N" and abs(int(y0) - fs_y) == 3780
    assert (x1, y1, o1, s1) == (x0, y0, o0, s0)
    assert "rows_gt: u_latd (gt_cfglatd_1, rails VSS-VSS)" in r.stdout


def test_rail_check_catches_a_double_height_cell_on_an_fs_row():
    """gt_cfglatd_1 (VSS-VDD-VSS) on an FS row puts its VSS rails on VDD: named; on an N
    row (either orientation) it is fine, and a single-height cell must follow its row."""
    lef = (REPO / "library" / "gamma_tally.lef").read_text()
    rails = signoff.lef_rails(lef)
    assert rails["gt_cfglatd_1"] == ("VSS", "VSS") and rails["gt_tffr_1"] == ("VSS", "VDD")
    rows = "ROW ROW_0 CoreSite 0 0 N DO 9 BY 1 STEP 480 0 ;\nROW ROW_1 CoreSite 0 3780 FS DO 9 BY 1 STEP 480 0 ;\n"
    good = rows + ("COMPONENTS 3 ;\n    - u_latd gt_cfglatd_1 + PLACED ( 0 0 ) FS ;\n"
                   "    - u_t gt_tffr_1 + PLACED ( 960 3780 ) FS ;\n"
                   "    - FILLER_0_1 gt_fill_1 + SOURCE DIST + PLACED ( 480 0 ) N ;\nEND COMPONENTS\n")
    row_rails = ("VSS", "VDD")
    assert signoff.rail_misplaced(good, rails, row_rails) == []
    bad = good.replace("PLACED ( 0 0 ) FS", "PLACED ( 0 3780 ) N").replace("( 960 3780 ) FS", "( 960 3780 ) N")
    found = signoff.rail_misplaced(bad, rails, row_rails)
    assert len(found) == 2 and found[0].startswith("u_latd") and found[1].startswith("u_t"), found


@needs_orfs
def test_lvs_catches_swapped_pins_in_the_routed_netlist(every_cell, tmp_path):
    """The routed layout against a netlist where gt_tffr_1's T and RESET_B nets trade
    places must not match (the same layout matched the true netlist above)."""
    out = orfs.paths("every_cell", VARIANT)["work"] / "signoff"
    good = (out / "every_cell_lvs.cdl").read_text()
    # the routed top's line of the gt_tffr_1 instance: X... CLK RESET_B T Q VDD VSS gt_tffr_1
    m = re.search(r"^(X\S*u_tffr1\S*\s+)(\S+)\s+(\S+)\s+(\S+)(.*\bgt_tffr_1\s*)$", good, re.M)
    assert m, "gt_tffr_1 instance not found in the routed CDL"
    order = re.search(r"^\.subckt gt_tffr_1 (.*)$", good, re.M | re.I).group(1).split()
    assert order[:3] == ["CLK", "RESET_B", "T"], order
    bad = good.replace(m.group(0), f"{m.group(1)}{m.group(2)} {m.group(4)} {m.group(3)}{m.group(5)}")
    assert bad != good
    (tmp_path / "bad.cdl").write_text(bad)
    gds = orfs.paths("every_cell", VARIANT)["results"] / "6_final.gds"
    res = vlvs.run_lvs(str(gds), "every_cell", str(tmp_path / "bad.cdl"), str(tmp_path / "lvs"), run_mode="deep")
    assert not res.ok


def test_orfs_starts_without_the_flags_of_a_parent_make(monkeypatch):
    """Under `make test -j4` the environment carries make's flags and jobserver; ORFS's make
    must not inherit them (its goals are not parallel-safe: a -j run stopped with "No rule to
    make target 2_1_floorplan.sdc")."""
    monkeypatch.setenv("MAKEFLAGS", "-j4 --jobserver-auth=fifo:/tmp/GMfifo1")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("MFLAGS", "-j4")
    env = orfs.flow_env()
    assert not {"MAKEFLAGS", "MAKELEVEL", "MFLAGS"} & set(env)
    assert env["PATH"] == os.environ["PATH"] and env["PDK"] == "ihp-sg13g2" and env["TMPDIR"] == "/tmp"


def test_missing_cell_gds_is_named(tmp_path):
    gds = tmp_path / "gds"
    shutil.copytree(GDS, gds)
    (gds / "gt_tffr_2.gds").unlink()
    with pytest.raises(orfs.FlowError, match=r"GDS of gt_tffr_2 missing"):
        orfs.run("every_cell", "fault", REPO / "flow/every_cell/every_cell.v", gds_dir=gds)


def test_an_orfs_run_starts_in_an_emptied_folder(monkeypatch):
    """A result left by an earlier run is gone before ORFS's make starts (ORFS would take it
    as done); ORFS itself is replaced by a stand-in that lists the run folder."""
    variant = "fresh_check"
    work = orfs.work_dir("every_cell", variant)
    (work / "results").mkdir(parents=True, exist_ok=True)
    (work / "results" / "6_final.gds").write_text("left by an earlier run")
    seen = {}

    def stand_in(args, cwd=None, stdout=None, stderr=None, env=None):
        seen["files"] = sorted(p.relative_to(work).as_posix() for p in work.rglob("*") if p.is_file())
        return subprocess.CompletedProcess(args, 0)
    monkeypatch.setattr(orfs.subprocess, "run", stand_in)
    try:
        orfs.run("every_cell", variant, NETLIST, stop="floorplan")
        assert "results/6_final.gds" not in seen["files"]
        assert seen["files"] == ["lib/gamma_tally.lef", "lib/gamma_tally_typ_1p20V_25C.lib", "make_floorplan.log"]
    finally:
        shutil.rmtree(work, ignore_errors=True)


def test_a_netlist_inside_the_run_folder_is_refused():
    variant = "fresh_check_inside"
    work = orfs.work_dir("every_cell", variant)
    work.mkdir(parents=True, exist_ok=True)
    inside = work / "every_cell.v"
    shutil.copyfile(NETLIST, inside)
    try:
        with pytest.raises(orfs.FlowError, match="lies inside the run folder"):
            orfs.run("every_cell", variant, inside)
        assert inside.is_file()      # refused before anything was emptied
    finally:
        shutil.rmtree(work, ignore_errors=True)


def test_cell_without_lef_macro_is_named(tmp_path):
    net = tmp_path / "n.v"
    net.write_text((REPO / "flow/every_cell/every_cell.v").read_text()
                   .replace("gt_tsbuf_2   u_tsbuf", "gt_tsbuf_9   u_tsbuf"))
    with pytest.raises(orfs.FlowError, match=r"gt_tsbuf_9 is used by .* but has no MACRO"):
        orfs.run("every_cell", "fault", net)


@needs_orfs
@pytest.mark.background("column_kit", "column_mixed")
@pytest.mark.parametrize("lib", ["kit", "mixed"])
def test_pixel_column_place_and_route(background, lib):
    """The pixel column, kit-only and mixed (every flop a gt_cntsh_1), synthesized and taken
    by ORFS through global route, whose first step is the detailed router's pin access: no
    DRT-0073 (a pin without an access point), 0 overflow, a 5_1_grt database, setup slack
    not negative. With GT_COLUMN_STOP=finish (the default) the runs go on to the final GDS
    and are signed off: kit DRC 0, kit LVS (deep) match, OpenSTA setup and hold not negative. The runs
    start in the background after collection (tests/conftest.py); this test runs last and
    waits for them."""
    run = background[f"column_{lib}"]
    variant = f"ci_{lib}"
    rc = run["proc"].wait()
    work = orfs.work_dir("pixel_column", variant)
    driver = orfs.driver_log("pixel_column", variant).read_text(errors="replace")
    print(f"pixel_column/{variant}: {driver.strip().splitlines()[0] if driver.strip() else ''}")
    g = orfs.grt_check("pixel_column", variant)
    assert g["unreachable"] == [], g["unreachable"][:5]
    assert rc == 0, driver[-3000:]
    times = json.loads((work / "times.json").read_text())
    assert set(times) >= {"yosys", f"orfs to {run['stop']}"}
    assert g["odb"] and g["overflow"] and set(g["overflow"]) == {0}, g
    m = json.loads((orfs.paths("pixel_column", variant)["logs"] / "5_1_grt.json").read_text())
    assert m["globalroute__timing__setup__ws"] >= 0
    netlist = (work / "synth" / "netlist.v").read_text()
    n_cntsh = len(re.findall(r"^\s*gt_cntsh_1\s", netlist, re.M))
    assert n_cntsh == (384 if lib == "mixed" else 0), n_cntsh
    if run["stop"] == "finish":
        res = json.loads((work / "signoff.json").read_text())
        assert res["drc"]["total"] == 0, res["drc"]["counts"]
        assert res["lvs"]["match"], res["lvs"]["problems"]
        assert res["sta"]["setup_ws_ns"] >= 0 and res["sta"]["hold_ws_ns"] >= 0, res["sta"]
        assert res["rail_misplaced"] == []
        assert res["gds_gt_instances"] == ({"gt_cntsh_1": 384} if lib == "mixed" else {})
