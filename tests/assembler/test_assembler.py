"""The netlist-driven assembler: reading netlists, the rule-derived grid, placement, and a
hand-written test cell assembled clean in the kit's DRC and LVS."""
from pathlib import Path

import klayout.db as kdb
import pytest

from gamma_tally import assembler as A
from gamma_tally.primitives import Canvas, ParameterError
from gamma_tally.verify.drc import run_drc
from gamma_tally.verify.lvs import run_lvs

# not `from conftest import REPO`: collected beside tests/views, whose conftest.py takes
# the module name, that import fails
REPO = Path(__file__).resolve().parents[2]
MUX = REPO / "tests" / "cases" / "assembler" / "t_mux2.spice"


def test_read_netlist_splits_fingers(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".subckt x A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2 m=1\n"
                   "MP0 Y A VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 m=1\n.ends\n")
    ports, devs = A.read_netlist(net, "x")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert [(d.kind, d.w) for d in devs] == [("nmos", 500), ("nmos", 500), ("pmos", 800), ("pmos", 800)]
    # consecutive fingers mirror so they can share a terminal
    assert (devs[0].d, devs[0].s) == (devs[1].s, devs[1].d)


@pytest.mark.parametrize("line,message", [
    ("R1 A Y 1k", "unsupported device"),
    ("MN0 Y A VSS VSS nfet w=1u l=0.13u", "not sg13_lv_nmos"),
])
def test_read_netlist_rejects(tmp_path, line, message):
    net = tmp_path / "x.spice"
    net.write_text(f".subckt x A Y VDD VSS\n{line}\n.ends\n")
    with pytest.raises(ParameterError, match=message):
        A.read_netlist(net, "x")


def test_missing_subckt(tmp_path):
    with pytest.raises(ParameterError, match="no .subckt nothere"):
        A.read_netlist(MUX, "nothere")


def test_grid_from_rules():
    g = A.make_grid(130, 420, 620)
    assert g.hp == 255  # (L + 2*Cnt.f + Cnt.a) / 2
    pitches = {b - a for a, b in zip(g.tracks, g.tracks[1:])}
    assert g.via_clear and min(pitches) >= 210 // 2 + 160 // 2 + 180  # Via1 pad, wire, M1.b
    assert g.n_tracks == (0,) and g.p_tracks[-1] == len(g.tracks) - 1
    # split-gate pads need Gat.b between them: lowest and highest pad tracks far enough
    assert g.tracks[g.pad_tracks[-1]] - g.tracks[g.pad_tracks[0]] >= 300 + 180


def test_grid_at_wire_pitch_has_more_tracks():
    tight = A.make_grid(130, 500, 800, via_clear=False)
    assert not tight.via_clear
    assert min(b - a for a, b in zip(tight.tracks, tight.tracks[1:])) >= 160 + 180  # Cnt.a + M1.b
    assert len(tight.tracks) > len(A.make_grid(130, 420, 620).tracks)
    # at the via pitch the same fingers leave no room for split pads: refused, named
    with pytest.raises(ParameterError, match="too little room"):
        A.make_grid(130, 500, 800)


def test_grid_refuses_wide_fingers():
    with pytest.raises(ParameterError, match="too little room"):
        A.make_grid(130, 600, 1200)


def test_placement_shares_diffusion():
    _, devs = A.read_netlist(MUX, "t_mux2")
    best = A.order_columns(A.pair_columns(devs), 200, 1)[0]
    # 10 devices: 3 shared-gate pairs (sb, yb, Y inverters) and 2 split-gate transmission gates
    assert len([c for c in best.slots if A.real(c)]) == 5
    assert sum(1 for c in best.slots if c is None) <= 3


@pytest.mark.slow
def test_mux_assembles_drc_and_lvs_clean(tmp_path):
    asm = A.assemble(MUX, "t_mux2")
    ports, _ = A.read_netlist(MUX, "t_mux2")
    ly = kdb.Layout()
    ly.dbu = 0.001
    A.draw(Canvas(ly.create_cell("t_mux2")), asm, ports)
    gds = tmp_path / "t_mux2.gds"
    ly.write(str(gds))
    drc = run_drc(str(gds), "t_mux2", str(tmp_path / "drc"))
    assert drc.total == 0, drc.counts
    lvs = run_lvs(str(gds), "t_mux2", str(MUX), str(tmp_path / "lvs"))
    assert lvs.ok, lvs.problems
    # a copy with one device's gate moved to another net must not match
    bad = tmp_path / "bad.spice"
    bad.write_text(MUX.read_text().replace("MN3 yb m VSS", "MN3 yb S VSS"))
    assert not run_lvs(str(gds), "t_mux2", str(bad), str(tmp_path / "lvs_bad")).ok



def test_max_gate_slots_matches_the_cell_width():
    """The search's site budget: n gate slots fit max_sites exactly when the finished
    cell ((2n + 2) half pitches, rounded up to sites) is no wider."""
    g = A.make_grid(130, 370, 620)
    site = 480
    for max_sites in (8, 29, 32, 36):
        limit = A.max_gate_slots(g, max_sites)
        width = lambda n: -(-((2 * n + 2) * g.hp) // site)
        assert width(limit) <= max_sites < width(limit + 1)


def test_search_budget_refuses_what_cannot_fit():
    """With max_sites below anything the placements reach, nothing is routed: the
    refusal names the budget."""
    with pytest.raises(A.AssemblyError, match="fits 2 sites"):
        A.assemble(MUX, "t_mux2", tries=20, max_sites=2)


# ---- Metal2 area stretch (m2_regions) -------------------------------------------------

def _vias_only(grid, vias, n_slots=40, walls=()):
    """An Assembly holding only planted Metal2: one-via pieces {net: [(slot, track)]} and
    full-height Metal2 walls [(net, slot)]."""
    from dataclasses import replace
    routing = A.Routing()
    for net, nodes in vias.items():
        routing.vias[net] = set(nodes)
        routing.edges[net] = set()
    for net, s in walls:
        edges = routing.edges.setdefault(net, set())
        for t in range(len(grid.tracks) - 1):
            edges.add(((s, t, A.M2), (s, t + 1, A.M2)))
    width = (n_slots + 1) * grid.hp
    return A.Assembly(replace(grid), None, [], routing, grid.hp, width, {}, [])


def _space(a, b):
    """Smallest distance between two regions (0 if they touch or overlap)."""
    if not (a & b).is_empty():
        return 0
    pairs = a.separation_check(b, 10_000)
    return min(ep.distance() for ep in pairs.each())


def test_stretch_keeps_mn_b_between_two_nets_in_one_column():
    """gt_cntsh_1's M2.b: two nets' one-via Metal2 pieces in one column, one free track
    between them; stretched both ways to Mn.d each they came 0.11 um apart. They must keep
    Mn.b and each reach Mn.d, and stay inside the cell."""
    from gamma_tally.tech import tech
    t = tech()
    g = A.make_grid(130, 420, 620)
    asm = _vias_only(g, {"MODE": [(20, 2)], "CLK": [(20, 4)]})
    m2 = A.m2_regions(asm)
    limit = t.rule_um("Mn.d") * 1e6
    for net in ("MODE", "CLK"):
        assert m2[net].count() == 1 and m2[net].area() >= limit, (net, m2[net].area())
        assert m2[net].bbox().inside(kdb.Box(0, 0, asm.width, t.template.row_height))
    assert _space(m2["MODE"], m2["CLK"]) >= t.rule("Mn.b")
    # each still lands on its via
    for net, tr in (("MODE", 2), ("CLK", 4)):
        assert m2[net].bbox().contains(kdb.Point(asm.x(20), g.tracks[tr]))


def test_stretch_far_from_other_nets_is_even():
    """A piece with room on both sides grows both ways evenly, as before the fix."""
    g = A.make_grid(130, 420, 620)
    asm = _vias_only(g, {"X": [(10, 3)], "Y": [(30, 3)]})
    for net, s in (("X", 10), ("Y", 30)):
        bb = A.m2_regions(asm)[net].bbox()
        y = g.tracks[3]
        assert bb.center().y == y and bb.center().x == asm.x(s)


def test_stretch_without_room_names_the_net():
    """A one-via piece hemmed in by other nets' Metal2 on every side (closer than the grid
    allows, planted) cannot reach Mn.d clear of them: refused, naming the net."""
    from dataclasses import replace
    g = replace(A.make_grid(130, 420, 620), tracks=(630, 1050, 1380, 1890, 2400, 2730, 3150))
    asm = _vias_only(g, {"A": [(20, 2)], "B": [(20, 4)], "C": [(20, 3)]},
                     walls=[("W", 18), ("W", 22)])
    with pytest.raises(A.AssemblyError, match="net C"):
        A.m2_regions(asm)
