"""Exact re-routing of a few nets of an assembled cell (OR-Tools CP-SAT), and an
independent check of a routing against the assembler's grid rules.

The assembler's negotiated-congestion router (assembler.Router) routes net after net; on a
crowded row it either finds a routing or circles, and its failure says nothing about
whether a routing exists. `reroute` states the same grid, rules and terminals as one
constraint model for the nets it is given, holding every other net as routed, and CP-SAT
either finds a routing or proves (status INFEASIBLE) that none exists for those nets:

* a Boolean per free net and grid node (Metal1, Metal2), per grid edge (wire or Via1) and
  per terminal option;
* spacing as "one net at most" in every window the rules name: two horizontally adjacent
  Metal1 nodes (M1.b at half the gate pitch), every 2 x 2 block of Metal2 nodes (Mn.b: a
  Metal2 node keeps other nets off its eight neighbours, and two nodes are neighbours
  exactly when one 2 x 2 block holds both), and at the wire pitch the eight Metal1
  neighbours of a via pad;
* connectivity as a path from the net's first terminal to each other one, stated locally
  (a path node has two path edges, an end node one), the net's metal being their union;
* wire cost (assembler.BASE) as the objective.

The solver runs on one worker with a fixed seed and stops at a deterministic limit
(`max_deterministic_time`, CP-SAT's count of work done, not the clock): the same question
gets the same answer on every run, on a loaded machine or an idle one, and an answer of
UNKNOWN means the limit was reached, never that the machine was slow.

Measured on gt_tffr_1 (15 nets, 53 x 7 grid, 8 threads, before the single worker): any
1-6 nets freed around the rest of its routing are routed again in 0.1-5 s; 9 nets half the
time get no answer in 20 s; the whole cell from nothing gets none in 100 s, even with every
terminal's place given. So this answers questions about a neighbourhood; it is not a router
for whole cells (the model's connectivity is local and CP-SAT searches it slowly). On one
worker: CLK, cn and cp of gt_tffr_1 freed give no routing at 0.5 units, a routing at 1 (not
proved optimal at 30); CLK alone, Q and T, or cn are optimal within 0.7 units; the
infeasible cases of the tests and of gt_cntsh_1's CLK are proved at once (0.0 units).

    python3 -m gamma_tally.satroute gt_cntsh_1 --access CLK --near 6

asks whether the stored placement can give CLK a Via1 with a clear Metal2 landing (the
block router's way in) by re-routing CLK and its 0..6 nearest nets.
"""
from __future__ import annotations

from collections import deque

from .assembler import AROUND, BASE, BESIDE, M1, M2, Routing, Terminal

# CP-SAT deterministic time per question (its own count of work done, one worker): one
# unit took 4-7 s of wall time on one core of the shared 8-core machine (load 8-12)
DETERMINISTIC_LIMIT = 2.0

# integer wire costs for the objective, in the proportions of the maze router's BASE
_COST = {kind: int(round(2 * v)) for kind, v in BASE.items()}


class RoutingCheckError(RuntimeError):
    """A routing breaks a grid rule or leaves a net apart."""


def trees(routing: Routing, terms: list[Terminal], fixed: dict) -> dict:
    """Per signal net of a routing: (nodes, wires, vias, chosen terminal places), the form
    `reroute` holds nets in."""
    out = {}
    for net in routing.edges:
        nodes = {(s, t, layer) for layer in (M1, M2) for (s, t), n in routing.occ[layer].items()
                 if n == net and (s, t, layer) not in fixed}
        chosen = {id(tm): routing.chosen[id(tm)] for tm in terms if tm.net == net}
        out[net] = (nodes, set(routing.edges[net]), set(routing.vias.get(net, ())), chosen)
    return out


def reroute(grid_size: tuple[int, int], fixed: dict, via_m1, terms: list[Terminal], keep: dict,
            margin: int = 12, deterministic_limit: float = DETERMINISTIC_LIMIT,
            seed: int = 7) -> tuple[Routing | None, str]:
    """Route the nets of `terms` not in `keep` (net -> (nodes, wires, vias, choice), held
    as they are) around the kept ones and the supply straps `fixed`, exactly.

    grid_size: (slots, tracks); via_m1: the Metal1 neighbourhood a via keeps clear
    (assembler.BESIDE at the via pitch, AROUND at the wire pitch); margin: grid slots beyond
    its terminals' span a free net may use; deterministic_limit: CP-SAT's deterministic time
    (a count of work, one worker, seed `seed`), so the answer is the same on every run.
    Returns (routing, CP-SAT status): the routing is None unless a routing was found (status
    OPTIMAL or FEASIBLE); INFEASIBLE is a proof that none exists within the margins; UNKNOWN
    means the limit was reached first."""
    if not deterministic_limit > 0:
        raise ValueError(f"deterministic_limit={deterministic_limit!r} must be positive")
    S, T = grid_size
    from ortools.sat.python import cp_model

    by_net: dict[str, list[Terminal]] = {}
    for tm in terms:
        if tm.net not in keep:
            by_net.setdefault(tm.net, []).append(tm)
    spans = {}
    for net, group in by_net.items():
        slots = [s for tm in group for s, _ in tm.options]
        spans[net] = (min(slots), max(slots))
    const = dict(fixed)  # (s, t, layer) -> net, held
    kept_vias = []
    for net, (nodes, _, vias, _) in keep.items():
        for node in nodes:
            const[node] = net
        for s_, t_ in vias:
            const[(s_, t_, M2)] = net
            kept_vias.append((net, s_, t_))

    m = cp_model.CpModel()
    x: dict[tuple, dict[str, object]] = {}  # node -> {net: var, or 1 where held}
    for node, net in const.items():
        x.setdefault(node, {})[net] = 1

    def window(net):
        lo, hi = spans[net]
        return max(0, lo - margin), min(S - 1, hi + margin)

    for net in by_net:
        lo, hi = window(net)
        for s in range(lo, hi + 1):
            for t in range(T):
                for layer in (M1, M2):
                    if (s, t, layer) not in const:
                        x.setdefault((s, t, layer), {})[net] = m.NewBoolVar("")

    def var(node, net):
        return x.get(node, {}).get(net, 0)

    # edges of each free net inside its window: wires on one layer and vias
    edges: dict[str, dict[tuple, object]] = {}
    for net in by_net:
        lo, hi = window(net)
        own = {}
        for s in range(lo, hi + 1):
            for t in range(T):
                for layer in (M1, M2):
                    a = (s, t, layer)
                    for b in ((s + 1, t, layer), (s, t + 1, layer)):
                        if b[0] <= hi and b[1] < T and not _zero(var(a, net)) \
                                and not _zero(var(b, net)):
                            own[(a, b)] = m.NewBoolVar("")
                a, b = (s, t, M1), (s, t, M2)
                if not _zero(var(a, net)) and not _zero(var(b, net)):
                    own[(a, b)] = m.NewBoolVar("")
        edges[net] = own
        for (a, b), e in own.items():
            for end in (a, b):
                v = var(end, net)
                if not isinstance(v, int):
                    m.AddImplication(e, v)

    # terminal choices
    choice: dict[int, dict[tuple, object]] = {}
    at_node: dict[str, dict[tuple, list]] = {net: {} for net in by_net}
    for tm in terms:
        if tm.net in keep:
            continue
        opts = {}
        for o in tm.options:
            node = (o[0], o[1], tm.layer)
            v = var(node, tm.net)
            if _zero(v):
                continue
            c = m.NewBoolVar("")
            if not isinstance(v, int):
                m.AddImplication(c, v)
            opts[o] = c
            at_node[tm.net].setdefault(node, []).append(c)
        if not opts:
            return None, "INFEASIBLE"
        m.AddExactlyOne(opts.values())
        choice[id(tm)] = opts

    # a node is used only as a wire end, a via end or a chosen terminal
    for net in by_net:
        incident: dict[tuple, list] = {}
        for (a, b), e in edges[net].items():
            incident.setdefault(a, []).append(e)
            incident.setdefault(b, []).append(e)
        for node, nets in x.items():
            v = nets.get(net)
            if v is None or isinstance(v, int):
                continue
            support = incident.get(node, []) + at_node[net].get(node, [])
            if support:
                m.AddBoolOr(support).OnlyEnforceIf(v)
            else:
                m.Add(v == 0)

    # connectivity: a path from the net's first terminal to each other terminal, each
    # stated locally (a path node has two path edges, an end one); the net's metal is
    # the union of its paths
    for net, group in by_net.items():
        if len(group) < 2:
            continue
        root = min(group, key=lambda tm: (tm.layer, len(tm.options)))
        carried: dict[tuple, list] = {edge: [] for edge in edges[net]}
        for tm in group:
            if tm is root:
                continue
            slots = [o[0] for o in root.options + tm.options]
            lo, hi = max(0, min(slots) - margin), min(S - 1, max(slots) + margin)
            ends = {}
            for end_tm in (root, tm):
                for o, c in choice[id(end_tm)].items():
                    ends.setdefault((o[0], o[1], end_tm.layer), []).append(c)
            degree: dict[tuple, list] = {}
            for (a, b), e in edges[net].items():
                if not (lo <= a[0] <= hi and lo <= b[0] <= hi):
                    continue
                ek = m.NewBoolVar("")
                m.AddImplication(ek, e)
                carried[(a, b)].append(ek)
                degree.setdefault(a, []).append(ek)
                degree.setdefault(b, []).append(ek)
            for node in set(degree) | set(ends):
                on = m.NewBoolVar("")
                v = var(node, net)
                if not isinstance(v, int):
                    m.AddImplication(on, v)
                m.Add(sum(degree.get(node, [])) + sum(ends.get(node, [])) == 2 * on)
        for edge, eks in carried.items():
            if eks:
                m.AddBoolOr(eks).OnlyEnforceIf(edges[net][edge])
            else:
                m.Add(edges[net][edge] == 0)

    # spacing: one net at most in every rule window
    def one_net(window_nodes):
        nets = {}
        for node in window_nodes:
            for net, v in x.get(node, {}).items():
                nets.setdefault(net, []).append(v)
        if len(nets) < 2:
            return
        present = []
        for net, vs in nets.items():
            if any(isinstance(v, int) for v in vs):
                present.append(1)
            elif len(vs) == 1:
                present.append(vs[0])
            else:
                z = m.NewBoolVar("")
                for v in vs:
                    m.AddImplication(v, z)
                present.append(z)
        m.Add(sum(present) <= 1)

    for s in range(S):
        for t in range(T):
            if s + 1 < S:
                one_net([(s, t, M1), (s + 1, t, M1)])
            if s + 1 < S and t + 1 < T:
                one_net([(s, t, M2), (s + 1, t, M2), (s, t + 1, M2), (s + 1, t + 1, M2)])
    if via_m1 is AROUND:
        # at the wire pitch a via pad keeps other nets off all eight Metal1 neighbours
        vias = [(net, a[0], a[1], e) for net in by_net for (a, b), e in edges[net].items()
                if a[2] != b[2]] + [(net, s_, t_, 1) for net, s_, t_ in kept_vias]
        for net, s_, t_, e in vias:
            for ds, dt in AROUND:
                for other, v in x.get((s_ + ds, t_ + dt, M1), {}).items():
                    if other == net:
                        continue
                    # both held (an empty clause) makes the model infeasible, as it should
                    m.AddBoolOr([l_.Not() for l_ in (e, v) if not isinstance(l_, int)])

    cost = []
    for net in by_net:
        for (a, b), e in edges[net].items():
            kind = "via" if a[2] != b[2] else "m2" if a[2] == M2 else "m1h" if a[1] == b[1] else "m1v"
            cost.append(_COST[kind] * e)
    m.Minimize(sum(cost))

    solver = cp_model.CpSolver()
    # one worker and a limit by work done, not seconds: the same model always gets the same answer
    solver.parameters.max_deterministic_time = deterministic_limit
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    status = solver.Solve(m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None, solver.StatusName(status)

    routing = Routing()
    for node, net in fixed.items():
        routing.occ[node[2]][node[:2]] = net
    for net, (nodes, wires, vias, chosen) in keep.items():
        for s_, t_, layer in nodes:
            routing.occ[layer][(s_, t_)] = net
        routing.edges[net] = set(wires)
        routing.vias[net] = set(vias)
        routing.chosen.update(chosen)
    for node, nets in x.items():
        for net, v in nets.items():
            if not isinstance(v, int) and solver.Value(v):
                routing.occ[node[2]][node[:2]] = net
    for net in by_net:
        routing.edges[net], routing.vias[net] = set(), set()
        for (a, b), e in edges[net].items():
            if solver.Value(e):
                if a[2] != b[2]:
                    routing.vias[net].add(a[:2])
                else:
                    routing.edges[net].add((a, b))
    for tm in terms:
        for o, c in choice.get(id(tm), {}).items():
            if solver.Value(c):
                routing.chosen[id(tm)] = o
    return routing, solver.StatusName(status)


def check_routing(routing: Routing, terms: list[Terminal], fixed: dict, n_slots: int,
                  n_tracks: int, via_m1=BESIDE) -> None:
    """Raise RoutingCheckError unless the routing keeps the grid rules and joins every net.

    Rules (those of assembler.Router): nodes inside the grid; no two nets on horizontally
    adjacent Metal1 nodes; none within the via_m1 neighbourhood of another net's via on
    Metal1; none within the eight neighbours of another net's Metal2; supply straps kept;
    each wire's ends on its own net; each net's chosen terminals connected by its own
    wires and vias."""
    occ = routing.occ
    for node, net in fixed.items():
        if occ[node[2]].get(node[:2]) != net:
            raise RoutingCheckError(f"supply strap of {net} at {node} is gone")
    for layer in (M1, M2):
        for (s, t), net in occ[layer].items():
            if not (0 <= s < n_slots and 0 <= t < n_tracks):
                raise RoutingCheckError(f"{net} leaves the grid at {(s, t)}")
            around = BESIDE if layer == M1 else AROUND
            for ds, dt in around:
                other = occ[layer].get((s + ds, t + dt))
                if other is not None and other != net:
                    raise RoutingCheckError(f"{net} at {(s, t)} and {other} at {(s + ds, t + dt)} "
                                            f"too close on {'Metal1' if layer == M1 else 'Metal2'}")
    for net, vias in routing.vias.items():
        for s, t in vias:
            for layer in (M1, M2):
                if occ[layer].get((s, t)) != net:
                    raise RoutingCheckError(f"via of {net} at {(s, t)} lacks its own pads")
            for ds, dt in via_m1:
                other = occ[M1].get((s + ds, t + dt))
                if other is not None and other != net:
                    raise RoutingCheckError(f"via of {net} at {(s, t)} too close to {other} on Metal1")
    for net, wires in routing.edges.items():
        for a, b in wires:
            if a[2] != b[2] or abs(a[0] - b[0]) + abs(a[1] - b[1]) != 1:
                raise RoutingCheckError(f"{net}: wire {a}-{b} is not one grid step on one layer")
            for s, t, layer in (a, b):
                if occ[layer].get((s, t)) != net:
                    raise RoutingCheckError(f"{net}: wire end {(s, t, layer)} belongs to "
                                            f"{occ[layer].get((s, t))}")
    by_net: dict[str, list[Terminal]] = {}
    for tm in terms:
        by_net.setdefault(tm.net, []).append(tm)
    for net, group in by_net.items():
        ends = []
        for tm in group:
            if id(tm) not in routing.chosen:
                raise RoutingCheckError(f"a {tm.kind} terminal of {net} has no place")
            s, t = routing.chosen[id(tm)]
            if occ[tm.layer].get((s, t)) != net:
                raise RoutingCheckError(f"{net}: terminal at {(s, t)} is not on its own metal")
            ends.append((s, t, tm.layer))
        adj: dict[tuple, list] = {}
        for a, b in routing.edges.get(net, ()):
            adj.setdefault(a, []).append(b)
            adj.setdefault(b, []).append(a)
        for s, t in routing.vias.get(net, ()):
            adj.setdefault((s, t, M1), []).append((s, t, M2))
            adj.setdefault((s, t, M2), []).append((s, t, M1))
        seen, todo = {ends[0]}, deque([ends[0]])
        while todo:
            for nxt in adj.get(todo.popleft(), []):
                if nxt not in seen:
                    seen.add(nxt)
                    todo.append(nxt)
        apart = [e for e in ends if e not in seen]
        if apart:
            raise RoutingCheckError(f"{net}: terminals at {apart} are not connected to {ends[0]}")


def _zero(v) -> bool:
    return isinstance(v, int) and v == 0


def access_report(cell: str, ports: list[str], near: int, deterministic_limit: float = DETERMINISTIC_LIMIT,
                  parameters: dict | None = None) -> list[tuple]:
    """For a flop-family cell's stored placement (or the definition `parameters` given):
    route it as the build does, then try to give each of `ports` a Metal2 access terminal
    by re-routing the ports' nets and their k nearest nets (k = 0..near). Returns (k, freed
    nets, CP-SAT status) per try; stops at the first routing found (status OPTIMAL or
    FEASIBLE)."""
    from . import assembler
    from .build import definitions
    from .cells.flops import replay
    if definitions()[cell].get("family") != "flop":
        raise ValueError(f"{cell} is not a flop-family cell")
    asm, cell_ports, devices = replay(cell, parameters)
    unknown = [p for p in ports if p not in cell_ports]
    if unknown:
        raise ValueError(f"{cell} has no ports {unknown}")
    grid, pl, fixed, terms = asm.grid, asm.placement, asm.fixed, asm.terms
    via_m1 = BESIDE if grid.via_clear else AROUND
    check_routing(asm.routing, terms, fixed, pl.n_slots, len(grid.tracks), via_m1)
    held = trees(asm.routing, terms, fixed)
    wanted = terms + assembler.access_terminals(grid, pl.n_slots, ports, devices)
    span = [s for tm in terms if tm.net in ports for s, _ in tm.options]
    lo, hi = min(span), max(span)
    distance = {n: min(abs(node[0] - lo) if node[0] < lo else max(0, node[0] - hi)
                       for node in tree[0]) for n, tree in held.items() if n not in ports and tree[0]}
    order = sorted(distance, key=lambda n: (distance[n], n))
    out = []
    for k in range(near + 1):
        free = set(ports) | set(order[:k])
        keep = {n: tree for n, tree in held.items() if n not in free}
        found, status = reroute((pl.n_slots, len(grid.tracks)), fixed, via_m1, wanted, keep,
                                deterministic_limit=deterministic_limit)
        if found is not None:
            check_routing(found, wanted, fixed, pl.n_slots, len(grid.tracks), via_m1)
        out.append((k, sorted(free), status))
        if found is not None:
            break
    return out


def main(argv=None) -> int:
    """Can a stored placement give its ports a Metal2 access by re-routing a neighbourhood?"""
    import argparse
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("cell")
    ap.add_argument("--access", required=True, help="ports, comma separated")
    ap.add_argument("--near", type=int, default=6, help="most neighbouring nets to free")
    ap.add_argument("--deterministic-time", type=float, default=DETERMINISTIC_LIMIT,
                    help="CP-SAT deterministic time per try (a count of work, not seconds)")
    args = ap.parse_args(argv)
    for k, free, status in access_report(args.cell, args.access.split(","), args.near,
                                         args.deterministic_time):
        print(f"{k} nearest nets freed: {' '.join(free)}: {status}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
