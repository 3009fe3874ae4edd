"""satroute: the independent routing check (with planted faults) and the exact re-routing of
a neighbourhood (finds a routing where one exists, proves none where a wall cuts a net)."""
import copy

import pytest

from gamma_tally import assembler as A
from gamma_tally import satroute as S
from gamma_tally.cells.flops import replay

pytestmark = pytest.mark.tools("ortools")


def _assembled(cell):
    return replay(cell)[0]


def _check(asm, routing=None, fixed=None):
    via_m1 = A.BESIDE if asm.grid.via_clear else A.AROUND
    S.check_routing(routing or asm.routing, asm.terms, asm.fixed if fixed is None else fixed,
                    asm.placement.n_slots, len(asm.grid.tracks), via_m1)


@pytest.fixture(scope="module")
def hitlat():
    return _assembled("gt_hitlat_1")


@pytest.mark.parametrize("cell", ["gt_hitlat_1", "gt_lfsrb_1", "gt_colmux4_1", "gt_cntsh_1"])
def test_check_agrees_with_the_maze_router(cell):
    """Every assembled cell's routing (router output plus Metal1 grown to area) keeps the
    grid rules as the check states them independently of the router."""
    _check(_assembled(cell))


def _multi_terminal_net(asm):
    counts = {}
    for tm in asm.terms:
        counts[tm.net] = counts.get(tm.net, 0) + 1
    return max((n for n in counts if asm.routing.edges.get(n)), key=counts.get)


def test_check_catches_a_cut_wire(hitlat):
    bad = copy.deepcopy(hitlat.routing)
    net = _multi_terminal_net(hitlat)
    bad.edges[net] = set()
    bad.vias[net] = set()
    with pytest.raises(S.RoutingCheckError, match=f"{net}: terminals .* not connected"):
        _check(hitlat, bad)


def test_check_catches_metal1_beside_another_net(hitlat):
    bad = copy.deepcopy(hitlat.routing)
    (s, t), net = next(((node, n) for node, n in bad.occ[A.M1].items() if n not in A.SUPPLIES
                        and bad.occ[A.M1].get((node[0] + 1, node[1])) is None
                        and node[0] + 1 < hitlat.placement.n_slots))
    other = next(n for n in bad.edges if n != net)
    bad.occ[A.M1][(s + 1, t)] = other
    with pytest.raises(S.RoutingCheckError, match="too close on Metal1"):
        _check(hitlat, bad)


def test_check_catches_metal2_diagonal_to_another_net(hitlat):
    bad = copy.deepcopy(hitlat.routing)
    a, b = sorted(n for n in bad.edges if n not in A.SUPPLIES)[:2]
    free = next((s, t) for s in range(1, hitlat.placement.n_slots - 1) for t in range(len(hitlat.grid.tracks) - 1)
                if all((s + ds, t + dt) not in bad.occ[A.M2] for ds in (-1, 0, 1, 2) for dt in (-1, 0, 1, 2)))
    bad.occ[A.M2][free] = a
    bad.occ[A.M2][(free[0] + 1, free[1] + 1)] = b
    with pytest.raises(S.RoutingCheckError, match="too close on Metal2"):
        _check(hitlat, bad)


def test_check_catches_a_lost_supply_strap(hitlat):
    bad = copy.deepcopy(hitlat.routing)
    node = next(iter(hitlat.fixed))
    del bad.occ[node[2]][node[:2]]
    with pytest.raises(S.RoutingCheckError, match="supply strap"):
        _check(hitlat, bad)


def test_check_catches_a_via_without_its_metal2(hitlat):
    bad = copy.deepcopy(hitlat.routing)
    net = _multi_terminal_net(hitlat)
    spot = next((s, t) for (s, t), n in bad.occ[A.M1].items() if n == net and (s, t) not in bad.occ[A.M2])
    bad.vias.setdefault(net, set()).add(spot)
    with pytest.raises(S.RoutingCheckError, match="lacks its own pads"):
        _check(hitlat, bad)


# the assembled flop whose clock nets the re-route tests free (gt_tffr_1 until it moved to
# the flop template, which has no assembler placement); its CLK, cn and cp route again
REROUTED = "gt_lfsrb_1"


def _reroute(asm, free, fixed=None, deterministic_limit=2):
    held = S.trees(asm.routing, asm.terms, asm.fixed)
    keep = {n: tree for n, tree in held.items() if n not in free}
    via_m1 = A.BESIDE if asm.grid.via_clear else A.AROUND
    return S.reroute((asm.placement.n_slots, len(asm.grid.tracks)), asm.fixed if fixed is None else fixed,
                     via_m1, asm.terms, keep, deterministic_limit=deterministic_limit), held


def _as_data(routing):
    """A routing as plain sorted data (terminal choices by their place in the list)."""
    return ([sorted(occ.items()) for occ in routing.occ],
            {n: sorted(e) for n, e in sorted(routing.edges.items())},
            {n: sorted(v) for n, v in sorted(routing.vias.items())},
            sorted(routing.chosen.items()))


def test_reroute_gives_the_same_routing_twice():
    """One worker, a fixed seed and a deterministic limit: a re-route that stops at its
    limit with a routing not yet proved optimal (where a limit in seconds gives whatever
    the machine's load allowed) gives, run twice, the same status and the same routing,
    wire for wire."""
    asm = _assembled(REROUTED)
    free = {"CLK", "cn", "cp"}
    (first, status1), _ = _reroute(asm, free, deterministic_limit=1)
    (second, status2), _ = _reroute(asm, free, deterministic_limit=1)
    assert status1 == status2 == "FEASIBLE"
    assert _as_data(first) == _as_data(second)
    moved = copy.deepcopy(first)     # planted: the comparison sees one wire less
    net = next(n for n in sorted(free) if moved.edges.get(n))
    moved.edges[net].pop()
    assert _as_data(moved) != _as_data(first)


def test_reroute_refuses_a_limit_that_is_not_positive():
    asm = _assembled("gt_hitlat_1")
    with pytest.raises(ValueError, match="deterministic_limit=0 must be positive"):
        _reroute(asm, {"Q"}, deterministic_limit=0)


def test_reroute_finds_a_routing_for_freed_nets():
    asm = _assembled(REROUTED)
    free = {"CLK", "cn", "cp"}
    (found, status), _ = _reroute(asm, free)
    assert status in ("OPTIMAL", "FEASIBLE") and found is not None
    _check(asm, found)
    joined = [n for n in free if sum(tm.net == n for tm in asm.terms) > 1]
    assert joined and all(found.edges[n] or found.vias[n] for n in joined)


def test_reroute_proves_a_cut_net_infeasible():
    """A wall of supply metal across a slot between a freed net's terminals (on every
    node no held net uses) leaves no routing: CP-SAT must say INFEASIBLE, not time out."""
    asm = _assembled(REROUTED)
    net = _multi_terminal_net(asm)
    slots = sorted(s for tm in asm.terms if tm.net == net for s, _ in tm.options)
    held = S.trees(asm.routing, asm.terms, asm.fixed)
    taken = {node for n, tree in held.items() if n != net for node in tree[0]} | set(asm.fixed)
    cut = next(s for s in range(slots[0] + 1, slots[-1]) if s % 2 == 0)
    wall = dict(asm.fixed)
    for t in range(len(asm.grid.tracks)):
        for layer in (A.M1, A.M2):
            if (cut, t, layer) not in taken:
                wall[(cut, t, layer)] = "VSS"
    (found, status), _ = _reroute(asm, {net}, fixed=wall)
    assert found is None and status == "INFEASIBLE"


def test_access_report_on_gt_cntsh_1_clk():
    """The measured finding behind gt_cntsh_1's missing CLK access: with its stored
    placement routed at the router's default prices (as it was stored before
    access_ports) and held, CLK alone cannot take a Via1 with a clear Metal2 landing."""
    from gamma_tally.build import definitions
    old = {"placement": definitions()["gt_cntsh_1"]["parameters"]["placement"]}
    rows = S.access_report("gt_cntsh_1", ["CLK"], near=0, parameters=old)
    assert rows == [(0, ["CLK"], "INFEASIBLE")]
    with pytest.raises(ValueError, match="no ports"):
        S.access_report("gt_cntsh_1", ["NOPE"], near=0, parameters=old)
