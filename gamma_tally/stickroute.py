"""Route a flop floorplan's nets on its stick grid (Metal1 and poly), for the designer.

    python3 -m gamma_tally.stickroute CELL [--write]

The flop template (gamma_tally.cells.flop_template) draws a floorplan exactly as written.
A designer writes the placement by hand: the diffusion rows, the gates, the pins' Metal1
nodes and any wire they want to fix. This tool fills in the rest of the Metal1 and poly
rows with a negotiated-congestion maze router (PathFinder) on the same grid and the same
neighbour rules the template checks, and prints the result (``--write`` stores it in the
floorplan, which the build then replays as written). It is deterministic: nets in a fixed
order, no random choice, a fixed number of rounds.

The grid's rules, from the template's geometry (half a contacted gate pitch between
columns, tracks at least a Metal1 pitch apart):
  * on one layer, two different nets never sit on neighbouring columns of one level;
  * a poly contact (pad) keeps other pads off the levels above and below, in its own and
    the neighbouring columns;
  * poly never runs over a diffusion column in the N or P row, nor closer to an Activ
    than the template allows (Gat.d for a wire, Cnt.e for a contact);
  * a gate's end cap keeps other poly off the gap node next to its row in its own and
    the neighbouring columns.
"""
from __future__ import annotations

import argparse
import heapq
import random
import sys
import tempfile

from .cells import flop_template as ft
from .primitives import ParameterError
from .tech import tech

M, P = "m", "p"
COST = {M: 1.0, P: 1.6, "via": 3.0, "up": 1.2}
ROUNDS = 300
SEED = 1
PRES_STEP = 0.3


class StickRouteError(RuntimeError):
    """The router left conflicts after its rounds; the message names them."""


class Grid:
    def __init__(self, fp: ft.Floorplan, fingers: dict, frame: ft.Frame):
        self.fp, self.W = fp, fp.width
        self.fixed = {}  # node -> net letter
        self.only = {}  # node -> the one net letter that may use it
        self.blocked = set()
        rules = ft.poly_rules(fp, fingers, frame)
        self.rules = rules
        self.pad_ok = set(rules.pad_ok)
        self.pad_only = dict(rules.pad_only)
        for (level, layer), row in fp.grid.items():
            for c, ch in enumerate(row):
                if ch in (ft.EMPTY, ft.GATE, ft.TIED) or layer == "df":
                    continue
                self.fixed[(M if layer == "m1" else P, level, c)] = ch.lower()
        for row, run in (("N", "rB"), ("P", "rT")):
            for c in range(self.W):
                if fp.at(row, "df", c) != ft.GATE:
                    self.blocked.add((P, row, c))
                if fp.at(row, "df", c) == ft.TIED:
                    self.blocked.add((P, run, c))
        for (lv, c) in rules.blocked:
            self.blocked.add((P, lv, c))
        for (lv, c), net in rules.only.items():
            self.only[(P, lv, c)] = net

    def via_ok(self, level, c, net) -> bool:
        return (level, c) in self.pad_ok and self.pad_only.get((level, c), net) == net

    def free(self, node, net) -> bool:
        if node in self.blocked:
            return False
        if self.only.get(node, net) != net:
            return False
        layer, level, c = node
        for dc in (-1, 0, 1):  # a fixed node keeps other nets off its neighbours for good
            f = self.fixed.get((layer, level, c + dc))
            if f is not None and f != net:
                return False
        return True

    def neighbours(self, node):
        layer, level, c = node
        k = ft.LEVELS.index(level)
        out = []
        for dc in (-1, 1):
            if 0 <= c + dc < self.W:
                if layer == M or level in ft.GAP + ("rB", "rT"):
                    out.append(((layer, level, c + dc), COST[layer]))
        for dk in (-1, 1):
            if 0 <= k + dk < len(ft.LEVELS):
                lv = ft.LEVELS[k + dk]
                if layer == M:
                    out.append(((M, lv, c), COST[M] * COST["up"]))
                else:
                    pair = {level, lv}
                    gap_pair = pair <= set(ft.GAP)
                    gate_n = self.fp.at("N", "df", c) == ft.GATE and (pair == {"N", ft.GAP[0]} or pair == {"N", "rB"})
                    gate_p = self.fp.at("P", "df", c) == ft.GATE and (pair == {"P", ft.GAP[-1]} or pair == {"P", "rT"})
                    if gap_pair or gate_n or gate_p:
                        out.append(((P, lv, c), COST[P] * COST["up"]))
        if level in ft.GAP and (level, c) in self.pad_ok:
            other = (M if layer == P else P, level, c)
            out.append((other, COST["via"]))
        return out


def _offset(level, dl):
    k = ft.LEVELS.index(level) + dl
    if 0 <= k < len(ft.LEVELS) and ft.LEVELS[k] in ft.GAP:
        return ft.LEVELS[k]
    return None


def _conflicts(node, net, occ, pads, rules=None) -> list:
    """Other nets whose nodes clash with `net` on `node` (neighbours on its level, and for
    poly the other nets' contacts around it)."""
    layer, level, c = node
    out = []
    for dc in (-1, 0, 1):
        o = occ.get((layer, level, c + dc))
        if o:
            out += [n for n in o if n != net]
    if layer == P and rules is not None and level in ft.GAP:
        for dl, dc in rules.pad_line:
            lv = _offset(level, dl)
            if lv:
                o = pads.get((lv, c + dc))
                if o and o != net:
                    out.append(o)
    return out


def _pad_clash(level, c, net, pads, occ=None, rules=None) -> int:
    """Clashes of a contact of `net` at (level, c) with other nets' contacts and poly."""
    n = 0
    for dl, dc in rules.pad_pad:
        lv = _offset(level, dl)
        if lv:
            o = pads.get((lv, c + dc))
            if o and o != net:
                n += 1
    for dl, dc in rules.pad_line:
        lv = _offset(level, dl)
        if lv and occ is not None:
            o = occ.get((P, lv, c + dc))
            if o:
                n += len([m for m in o if m != net])
    return n


def route(fp: ft.Floorplan, fingers: dict, frame: ft.Frame, order=None, rounds: int = ROUNDS, only=None):
    """{net: (nodes, pads)} for every net of the floorplan with two or more terminals."""
    g = Grid(fp, fingers, frame)
    terms = {}
    for node, net in g.fixed.items():
        if net in (ft.VSS, ft.VDD):
            continue
        terms.setdefault(net, []).append(node)
    for (row, c), d in fingers.items():
        net = fp.at(row, "po", c).lower()
        terms.setdefault(net, []).append((P, row, c))
    nets = sorted(n for n, ts in terms.items() if len(set(ts)) > 1 and (only is None or n in only))
    if order:
        nets = [n for n in order if n in nets] + [n for n in nets if n not in order]
    hist = {}
    routes = {}
    pres = 0.5
    rng = random.Random(SEED)
    for rnd in range(rounds):
        if rnd:
            rng.shuffle(nets)  # a fixed-seed shuffle breaks the oscillations of a fixed order
        for net in nets:
            routes.pop(net, None)
            occ, pads = _occupancy(g, routes)
            routes[net] = _route_net(g, net, terms[net], occ, pads, hist, pres)
        occ, pads = _occupancy(g, routes)
        bad = _all_conflicts(g, routes, occ, pads)
        if not bad:
            return routes, rnd + 1
        for node in bad:
            hist[node] = hist.get(node, 0) + 1
        pres += PRES_STEP
    err = StickRouteError("conflicts left after %d rounds: %s" % (rounds, sorted(bad)[:12]))
    err.routes, err.bad = routes, bad
    raise err


def _occupancy(g: Grid, routes: dict):
    occ, pads = {}, {}
    for node, net in g.fixed.items():
        occ.setdefault(node, set()).add(net)
    for net, (nodes, pd) in routes.items():
        for node in nodes:
            occ.setdefault(node, set()).add(net)
        for p in pd:
            pads[p] = net
    for (level, layer), row in g.fp.grid.items():
        if layer == "po" and level in ft.GAP:
            for c, ch in enumerate(row):
                if ch.isupper():
                    pads[(level, c)] = ch.lower()
    return occ, pads


def _all_conflicts(g: Grid, routes, occ, pads) -> set:
    bad = set()
    for node, nets in occ.items():
        layer, level, c = node
        for net in nets:
            if _conflicts(node, net, occ, pads, g.rules):
                bad.add(node)
    for (level, c), net in pads.items():
        if _pad_clash(level, c, net, pads, occ, g.rules):
            bad.add((P, level, c))
    return bad


def _route_net(g: Grid, net, terminals, occ, pads, hist, pres):
    terminals = sorted(set(terminals), key=lambda n: (n[2], ft.LEVELS.index(n[1]), n[0]))
    tree = {terminals[0]}
    used_pads = set()
    todo = set(terminals[1:]) - tree
    while todo:
        dist = {n: 0.0 for n in tree}
        prev = {}
        heap = [(0.0, n) for n in sorted(tree)]
        heapq.heapify(heap)
        reached = None
        while heap:
            d, node = heapq.heappop(heap)
            if d > dist.get(node, 1e18):
                continue
            if node in todo:
                reached = node
                break
            for nb, step in g.neighbours(node):
                if not g.free(nb, net):
                    continue
                via = nb[0] != node[0]
                if via and not g.via_ok(nb[1], nb[2], net):
                    continue
                cost = step * (1 + hist.get(nb, 0))
                clash = len(_conflicts(nb, net, occ, pads, g.rules))
                if via:
                    clash += _pad_clash(nb[1], nb[2], net, pads, occ, g.rules)
                cost *= 1 + pres * clash * 4
                nd = d + cost
                if nd < dist.get(nb, 1e18):
                    dist[nb] = nd
                    prev[nb] = node
                    heapq.heappush(heap, (nd, nb))
        if reached is None:
            raise StickRouteError(f"net {g.fp.nets[net]}: terminal unreachable from {sorted(tree)[:3]}")
        node = reached
        while node not in tree:
            p = prev[node]
            if p[0] != node[0]:
                used_pads.add((node[1], node[2]))
            tree.add(node)
            node = p
        todo -= tree
    return tree, used_pads


def apply(fp: ft.Floorplan, routes: dict) -> None:
    """Write the routes into the floorplan's m1 and po rows."""
    for net, (nodes, pads) in routes.items():
        for layer, level, c in nodes:
            key = (level, "m1" if layer == M else "po")
            row = fp.grid.setdefault(key, [ft.EMPTY] * fp.width)
            ch = net.upper() if layer == P and (level, c) in pads else net
            if layer == P and level in ("N", "P"):
                continue
            if row[c] not in (ft.EMPTY, net, net.upper()):
                raise StickRouteError(f"{level} {key[1]} column {c}: {row[c]} and {net}")
            if row[c] != net.upper():
                row[c] = ch


def render(fp: ft.Floorplan) -> str:
    """The floorplan text of `fp` (blocks in order, rows top down)."""
    lines = ["nets: " + " ".join(f"{k}={v}" for k, v in fp.nets.items() if k not in (ft.VSS, ft.VDD)),
             "pins: " + " ".join(fp.pins)]
    order = [(lv, ly) for lv in reversed(ft.LEVELS) for ly in ("m1", "po", "df")]
    for name, x, w in fp.blocks:
        lines.append("")
        lines.append(f"[{name}]")
        for lv, ly in order:
            row = fp.grid.get((lv, ly))
            if row is None or (ly == "df" and lv not in ("N", "P")):
                continue
            chars = "".join(row[x:x + w])
            if set(chars) == {ft.EMPTY} and ly != "df":
                continue
            lines.append(f"{lv:<3}{ly} |{chars}|")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--write", action="store_true", help="store the routed floorplan")
    ap.add_argument("--order", default="", help="net letters routed first, in this order")
    ap.add_argument("--exact", action="store_true",
                    help="solve all nets at once with CP-SAT (route_exact): a routing, or a proof that none exists")
    ap.add_argument("--limit", type=float, default=1000.0, help="CP-SAT deterministic time limit (--exact)")
    ap.add_argument("--shorten", default="",
                    help="comma-separated groups of net letters to re-route shorter, e.g. x,xp,xsu,ab,xt")
    a = ap.parse_args(argv)
    from .assembler import read_netlist
    from .netlist import lvs_netlist
    path = ft.floorplan_path(a.cell)
    text = path.read_text()
    fp = ft.read_floorplan(text, str(path))
    with tempfile.TemporaryDirectory() as tmp:
        _, devices = read_netlist(lvs_netlist(ft.CELLS_DIR / a.cell / f"{a.cell}.sch", tmp), a.cell)
    fingers = ft.match_schematic(fp, devices)
    ft.complete(fp)
    l = next(iter(fingers.values())).l
    frame = ft.frame(min(d.w for (r, _), d in fingers.items() if r == "N"),
                     min(d.w for (r, _), d in fingers.items() if r == "P"), l)
    if a.shorten:
        header = "".join(l + "\n" for l in text.splitlines() if l.startswith("#"))
        out, log = shorten(text, devices, a.shorten.split(","))
        for group, before, after in log:
            print(f"# {group}: {before} -> {after}", file=sys.stderr)
        print(out)
        if a.write:
            path.write_text(header + out)
        return 0
    if a.exact:
        routes, status = route_exact(fp, fingers, frame, deterministic_limit=a.limit, feasibility_only=True)
        print(f"# CP-SAT: {status}", file=sys.stderr)
        if routes is None:
            return 1
        apply(fp, routes)
        out = render(fp)
        print(out)
        if a.write:
            header = "".join(l + "\n" for l in text.splitlines() if l.startswith("#"))
            path.write_text(header + out)
        return 0
    try:
        routes, rounds = route(fp, fingers, frame, order=list(a.order))
    except (StickRouteError, ParameterError) as exc:
        print(f"{a.cell}: {exc}", file=sys.stderr)
        if getattr(exc, "routes", None):
            for net, (nodes, pads) in exc.routes.items():
                for node in nodes:
                    if node in exc.bad:
                        print(f"  conflict {net} at {node}", file=sys.stderr)
            try:
                apply(fp, exc.routes)
            except StickRouteError:
                pass
            print(render(fp), file=sys.stderr)
        return 1
    apply(fp, routes)
    out = render(fp)
    print(out)
    print(f"# routed in {rounds} rounds", file=sys.stderr)
    if a.write:
        header = "".join(l + "\n" for l in text.splitlines() if l.startswith("#"))
        path.write_text(header + out)
    return 0




# ---- exact routing (CP-SAT) ---------------------------------------------------------------

EDGE_COST = {"m": 2, "p": 3, "via": 6, "up": 1}


def route_exact(fp: ft.Floorplan, fingers: dict, frame: ft.Frame, margin: int = 6,
                deterministic_limit: float = 200.0, workers: int = 1, seed: int = 1, log: bool = False,
                only=None, feasibility_only: bool = False, hint: dict | None = None):
    """All nets at once as one CP-SAT model on the stick grid: a node per net and grid
    point, an edge per net and grid step, a flow from each net's first terminal to the
    others (connectivity), the neighbour rules as linear constraints, wire cost as the
    objective. Returns ({net: (nodes, pads)}, status name)."""
    from ortools.sat.python import cp_model

    g = Grid(fp, fingers, frame)
    terms = {}
    for node, net in g.fixed.items():
        if net not in (ft.VSS, ft.VDD):
            terms.setdefault(net, set()).add(node)
    nets = sorted(n for n, ts in terms.items() if len(ts) > 1 and (only is None or n in only))
    for n in list(terms):
        if n not in nets and n not in (ft.VSS, ft.VDD):
            del terms[n]  # nets left out: their fixed nodes still occupy the grid
    nodes = set()
    for layer, levels in ((M, ft.LEVELS), (P, ("rB",) + ft.GAP + ("rT",))):
        for lv in levels:
            for c in range(g.W):
                if (layer, lv, c) not in g.blocked:
                    nodes.add((layer, lv, c))
    for (row, c) in fingers:
        nodes.add((P, row, c))
    edges = set()
    for u in nodes:
        for v, _ in g.neighbours(u):
            if v in nodes:
                edges.add(tuple(sorted((u, v))))
    m = cp_model.CpModel()
    x, y = {}, {}
    span = {}
    for n in nets:
        cols = [c for (_, _, c) in terms[n]]
        span[n] = (min(cols) - margin, max(cols) + margin)
        for v in nodes:
            if span[n][0] <= v[2] <= span[n][1] and g.free(v, n):
                x[n, v] = m.NewBoolVar("")
        for t in terms[n]:
            if (n, t) not in x:
                raise StickRouteError(f"net {fp.nets[n]}: terminal {t} is not usable")
            m.Add(x[n, t] == 1)
        for e in edges:
            if (n, e[0]) in x and (n, e[1]) in x:
                y[n, e] = m.NewBoolVar("")
                m.AddImplication(y[n, e], x[n, e[0]])
                m.AddImplication(y[n, e], x[n, e[1]])
    by_node = {}
    for (n, v) in x:
        by_node.setdefault(v, []).append(n)
    occ = {}
    for v, ns in by_node.items():
        m.Add(sum(x[n, v] for n in ns) <= 1)
        occ[v] = sum(x[n, v] for n in ns)
    # fixed nodes of nets not routed here (supplies) count as occupied for spacing
    for v, f in g.fixed.items():
        if f not in nets:
            occ.setdefault(v, 1)
    # neighbours on one level of one layer: one net only
    for (layer, lv, c), ns in by_node.items():
        w = (layer, lv, c + 1)
        if w not in occ:
            continue
        for n in ns:
            other = occ[w] - (x[n, w] if (n, w) in x else 0)
            m.Add(x[n, (layer, lv, c)] + other <= 1)
    # pads: the via edges
    via = {}
    for (n, e), var in y.items():
        if e[0][0] != e[1][0]:
            key = (e[0][1], e[0][2])
            via.setdefault(key, {})[n] = var
    for (level, c), ch in ((k, fp.at(k[0], "po", k[1])) for k in
                           [(lv, c) for lv in ft.GAP for c in range(g.W)]):
        if ch.isalpha() and ch.isupper():
            n = ch.lower()
            e = tuple(sorted(((M, level, c), (P, level, c))))
            if (n, e) in y:
                m.Add(y[n, e] == 1)
    for (level, c), per in list(via.items()):
        for n, var in list(per.items()):
            if not g.via_ok(level, c, n):
                m.Add(var == 0)
        for dl, dc in g.rules.pad_pad:
            lv = _offset(level, dl)
            other = via.get((lv, c + dc)) if lv else None
            if not other or (dl, dc) < (0, 0):
                continue
            for n, var in per.items():
                rest = [v for mm, v in other.items() if mm != n]
                if rest:
                    m.Add(var + sum(rest) <= 1)
        for dl, dc in g.rules.pad_line:
            lv = _offset(level, dl)
            if not lv:
                continue
            w = (P, lv, c + dc)
            if w not in occ:
                continue
            for n, var in per.items():
                other = occ[w] - (x[n, w] if (n, w) in x else 0)
                m.Add(var + other <= 1)
    # a pin net without Metal1 of its own (a gate-only input) reaches some Metal1 node of
    # the gap: a virtual terminal joined to every such node by a free edge
    pin_letters = {k for k, v in fp.nets.items() if v in fp.pins}
    virtual = {}
    for n in nets:
        if n in pin_letters and not any(t[0] == M for t in terms[n]):
            virtual[n] = [(n, v) for (nn, v) in x if nn == n and v[0] == M and v[1] in ft.GAP]
    # connectivity: a flow from the first terminal to every other one
    for n in nets:
        ts = sorted(terms[n], key=lambda v: (v[2], ft.LEVELS.index(v[1]), v[0]))
        root, k = ts[0], len(ts) - 1 + (1 if n in virtual else 0)
        flow_in, flow_out = {}, {}
        if n in virtual:
            sink = []
            for key in virtual[n]:
                f = m.NewIntVar(0, 1, "")
                m.Add(f <= x[key])
                flow_out.setdefault(key[1], []).append(f)
                sink.append((key[1], f))
            m.Add(sum(f for _, f in sink) == 1)
            virtual[n] = sink
        for (nn, e), var in y.items():
            if nn != n:
                continue
            a, b = e
            for s, t in ((a, b), (b, a)):
                f = m.NewIntVar(0, k, "")
                m.Add(f <= k * var)
                flow_out.setdefault(s, []).append(f)
                flow_in.setdefault(t, []).append(f)
        for (nn, v) in x:
            if nn != n:
                continue
            demand = -k if v == root else (1 if v in terms[n] else 0)
            m.Add(sum(flow_in.get(v, [])) - sum(flow_out.get(v, [])) == demand)
    cost = []
    for (n, e), var in y.items():
        a, b = e
        if a[0] != b[0]:
            cost.append(EDGE_COST["via"] * var)
        elif a[1] != b[1]:
            cost.append((EDGE_COST[a[0]] + EDGE_COST["up"]) * var)
        else:
            cost.append(EDGE_COST[a[0]] * var)
    cost += [x[k] for k in x]
    if not feasibility_only:
        m.Minimize(sum(cost))
    if hint:  # a known routing (e.g. a feasible one) to start the search from
        for (n, v), var in x.items():
            m.AddHint(var, 1 if v in hint.get(n, (set(), set()))[0] else 0)
        for (n, e), var in y.items():
            nodes = hint.get(n, (set(), set()))[0]
            m.AddHint(var, 1 if e[0] in nodes and e[1] in nodes else 0)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = workers
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = deterministic_limit
    solver.parameters.log_search_progress = log
    status = solver.Solve(m)
    name = solver.StatusName(status)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None, name
    routes = {}
    for n in nets:
        chosen = [e for (nn, e), var in y.items() if nn == n and solver.Value(var)]
        keep = set(terms[n]) | {v for v, f in virtual.get(n, []) if solver.Value(f)}
        routes[n] = _prune(chosen, keep)
    return routes, name


def _prune(edges: list, terminals: set):
    """(nodes, pads) of a net's chosen edges without the branches that lead to no terminal."""
    adj = {}
    for a, b in edges:
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    for t in terminals:
        adj.setdefault(t, set())
    changed = True
    while changed:
        changed = False
        for v in [v for v, nb in adj.items() if len(nb) <= 1 and v not in terminals]:
            for w in adj.pop(v):
                adj[w].discard(v)
            changed = True
    nodes = set(adj)
    pads = {(a[1], a[2]) for a in nodes for b in adj[a] if a[0] != b[0]}
    return nodes, pads


def wire_cost(fp: ft.Floorplan, nets=None) -> int:
    """Grid units of a floorplan's routes (Metal1 2, poly 3 per node, 6 per contact), as the
    exact model counts them; `nets`: only these letters."""
    total = 0
    for (lv, ly), row in fp.grid.items():
        if ly == "df" or (ly == "po" and lv in ("N", "P")):
            continue
        for ch in row:
            if ch in (ft.EMPTY, ft.VSS, ft.VDD) or (nets is not None and ch.lower() not in nets):
                continue
            total += EDGE_COST["m"] if ly == "m1" else EDGE_COST["p"]
            total += EDGE_COST["via"] if ch.isupper() else 0
    return total


def shorten(text: str, devices, groups, deterministic_limit: float = 30.0, workers: int = 1) -> tuple:
    """Re-route a routed floorplan a few nets at a time (each group of net letters solved
    exactly with wire cost as the objective, every other net held), keeping a group's new
    routes only when they are shorter. Returns (floorplan text, [(group, before, after)])."""
    log = []
    for group in groups:
        fp = ft.read_floorplan(text)
        for (lv, ly), row in fp.grid.items():
            if ly == "df" or (ly == "po" and lv in ("N", "P")):
                continue
            for c, ch in enumerate(row):
                if ch.lower() in group:
                    row[c] = ft.EMPTY
        fingers = ft.match_schematic(fp, devices)
        ft.complete(fp)
        l = next(iter(fingers.values())).l
        frame = ft.frame(min(d.w for (r, _), d in fingers.items() if r == "N"),
                         min(d.w for (r, _), d in fingers.items() if r == "P"), l)
        routes, status = route_exact(fp, fingers, frame, margin=14, deterministic_limit=deterministic_limit,
                                     workers=workers, only=set(group))
        if routes is None:
            log.append((group, status, None))
            continue
        apply(fp, routes)
        new = render(fp)
        before = wire_cost(ft.read_floorplan(text), set(group))
        after = wire_cost(ft.read_floorplan(new), set(group))
        log.append((group, before, after))
        if after < before:
            text = new
    return text, log


if __name__ == "__main__":
    sys.exit(main())
