"""Route a flop floorplan's nets on its stick grid (Metal1 and poly), for the designer.

    python3 -m gamma_tally.stickroute CELL [--write] [--limit N]   # needs .venv (ortools)
    python3 -m gamma_tally.stickroute CELL --shorten x,xp,xsu [--write]

The flop template (gamma_tally.cells.flop_template) draws a floorplan exactly as written.
A designer writes the placement by hand: the diffusion rows, the gates, the poly runs,
the pins' Metal1 nodes and any wire they want to fix. This tool fills in the rest of the
Metal1 and poly rows and prints the result (``--write`` stores it in the floorplan, which
the build then replays as written).

`route_exact` states all nets as one CP-SAT model on the template's grid and rules
(`flop_template.poly_rules`; on Metal1, two nets never on neighbouring columns of one
level): a Boolean per net and grid node and step, a flow per net from its first terminal
to the others. It returns a routing or proves that none exists (INFEASIBLE). `shorten`
re-solves groups of nets of a routed floorplan with wire cost as the objective, every other
net held. The solver runs on one worker with a fixed seed and stops at a deterministic
limit, never a time limit.
"""
from __future__ import annotations

import argparse
import sys
import tempfile

from .cells import flop_template as ft
from .primitives import ParameterError

M, P = "m", "p"


class StickRouteError(RuntimeError):
    """A floorplan the router cannot state (a terminal on a forbidden node) or routes that
    overlap when written back."""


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

    def neighbours(self, node) -> list:
        """Grid nodes one step from `node`: along its level, up or down its column (poly
        only between gap tracks and from a gate to its row's gap or run), and through a
        contact between the layers where a poly contact fits."""
        layer, level, c = node
        k = ft.LEVELS.index(level)
        out = []
        for dc in (-1, 1):
            if 0 <= c + dc < self.W:
                if layer == M or level in ft.GAP + ("rB", "rT"):
                    out.append((layer, level, c + dc))
        for dk in (-1, 1):
            if 0 <= k + dk < len(ft.LEVELS):
                lv = ft.LEVELS[k + dk]
                if layer == M:
                    out.append((M, lv, c))
                else:
                    pair = {level, lv}
                    gap_pair = pair <= set(ft.GAP)
                    gate_n = self.fp.at("N", "df", c) == ft.GATE and (pair == {"N", ft.GAP[0]} or pair == {"N", "rB"})
                    gate_p = self.fp.at("P", "df", c) == ft.GATE and (pair == {"P", ft.GAP[-1]} or pair == {"P", "rT"})
                    if gap_pair or gate_n or gate_p:
                        out.append((P, lv, c))
        if level in ft.GAP and (level, c) in self.pad_ok:
            other = (M if layer == P else P, level, c)
            out.append(other)
        return out


def _offset(level, dl):
    k = ft.LEVELS.index(level) + dl
    if 0 <= k < len(ft.LEVELS) and ft.LEVELS[k] in ft.GAP:
        return ft.LEVELS[k]
    return None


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


# ---- exact routing (CP-SAT) ---------------------------------------------------------------

EDGE_COST = {"m": 2, "p": 3, "via": 6, "up": 1}


def route_exact(fp: ft.Floorplan, fingers: dict, frame: ft.Frame, margin: int = 6,
                deterministic_limit: float = 200.0, workers: int = 1, seed: int = 1, log: bool = False,
                only=None, feasibility_only: bool = False):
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
        for v in g.neighbours(u):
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
    for level in ft.GAP:  # poly contacts the floorplan fixes
        for c in range(g.W):
            ch = fp.at(level, "po", c)
            e = tuple(sorted(((M, level, c), (P, level, c))))
            if ch.isupper() and (ch.lower(), e) in y:
                m.Add(y[ch.lower(), e] == 1)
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
    """Grid units of a floorplan's routes: EDGE_COST per Metal1 or poly node and per poly
    contact (the exact model prices the steps between nodes the same way); `nets`: only
    these letters."""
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
        routes, status = route_exact(fp, fingers, ft.frame_for(fingers), margin=14,
                                     deterministic_limit=deterministic_limit, workers=workers, only=set(group))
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


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--write", action="store_true", help="store the routed floorplan")
    ap.add_argument("--limit", type=float, default=1000.0, help="CP-SAT deterministic time limit")
    ap.add_argument("--shorten", default="",
                    help="comma-separated groups of net letters of a routed floorplan to re-route "
                         "shorter, e.g. x,xp,xsu,ab,xt")
    a = ap.parse_args(argv)
    from .assembler import read_netlist
    from .netlist import lvs_netlist
    path = ft.floorplan_path(a.cell)
    text = path.read_text()
    header = "".join(line + "\n" for line in text.splitlines() if line.startswith("#"))
    with tempfile.TemporaryDirectory() as tmp:
        _, devices = read_netlist(lvs_netlist(ft.CELLS_DIR / a.cell / f"{a.cell}.sch", tmp), a.cell)
    try:
        if a.shorten:
            out, log = shorten(text, devices, a.shorten.split(","), deterministic_limit=a.limit)
            for group, before, after in log:
                print(f"# {group}: {before} -> {after}", file=sys.stderr)
        else:
            fp = ft.read_floorplan(text, str(path))
            fingers = ft.match_schematic(fp, devices)
            ft.complete(fp)
            routes, status = route_exact(fp, fingers, ft.frame_for(fingers), deterministic_limit=a.limit,
                                         feasibility_only=True)
            print(f"# CP-SAT: {status}", file=sys.stderr)
            if routes is None:
                return 1
            apply(fp, routes)
            out = render(fp)
    except (StickRouteError, ParameterError) as exc:
        print(f"{a.cell}: {exc}", file=sys.stderr)
        return 1
    print(out)
    if a.write:
        path.write_text(header + out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
