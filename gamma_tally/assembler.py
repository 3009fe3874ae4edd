"""Netlist-driven cell assembler: places a cell's transistors as gate columns on the row
template and routes them on a design-rule grid of Metal1 and Metal2.

The family sources that are more than a buffer (flip-flops, latches, muxes) describe a
cell by its xschem LVS netlist; this module turns that into layout:

1. *Columns.* Each gate slot holds an NMOS under a PMOS. Devices with the same gate net
   share one poly line (a CMOS pair); the rest pair up as split-gate columns (clocked
   inverters and transmission gates), whose N and P poly are cut in the middle band.
2. *Order.* Columns are ordered (and each device flipped) so that neighbouring columns
   share source/drain diffusion; where they cannot, an empty gate slot is left, which is
   exactly the Activ space Act.b. A node joining only two stacked devices gets no contact.
3. *Grid.* x: alternating diffusion and gate slots at half the contacted gate pitch
   (L + 2*Cnt.f + Cnt.a)/2. y: horizontal tracks derived from the rules: one NMOS contact
   track, four tracks in the middle band (the lower three take poly pads), two PMOS
   contact tracks. A Metal1 node blocks the other nets on its two horizontal neighbours
   (M1.b); a Metal2 node (vertical only) blocks all eight neighbours (Mn.b, via pads).
4. *Routing.* Nets are routed one after another with a multi-source Dijkstra search over
   the grid (Metal1 both ways, Metal2 vertical, Via1), with rip-up and reordering when a
   net fails. Supply diffusion goes straight to its rail.
5. *Drawing* uses the primitives' row frame and pins, every size from the kit's rules.

The result is checked by the kit's DRC and LVS like any other cell; the assembler itself
only promises to honour the rules it encodes.
"""
from __future__ import annotations

import heapq
import itertools
import random
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .primitives import Canvas, ParameterError, pin, row_frame
from .tech import M2_C1_ENDCAP_UM, snap_up, tech, um

SUPPLIES = ("VDD", "VSS")


class AssemblyError(RuntimeError):
    """The assembler found no placement it could route."""


# ---- netlist ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "nmos" | "pmos"
    d: str
    g: str
    s: str
    w: int  # dbu, one finger
    l: int  # dbu


def _value_um(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", text.strip().lower())
    if not m:
        raise ParameterError(f"cannot read the value {text!r}")
    scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[m.group(2)]
    return float(m.group(1)) * scale


def read_netlist(path: Path, cell: str) -> tuple[list[str], list[Device]]:
    """Ports and devices (one per finger) of `.subckt cell` in an xschem LVS netlist."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise ParameterError(f"{path}: no .subckt {cell}")
    ports = m.group(1).split()
    devices = []
    for line in m.group(2).splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0].upper() != "M" or len(words) < 6:
            raise ParameterError(f"{path}: unsupported device line {line.strip()!r}")
        name, d, g, s, _b, model = words[:6]
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(model.lower())
        if kind is None:
            raise ParameterError(f"{path}: device {name} has model {model}, not sg13_lv_nmos/pmos")
        params = dict(p.split("=", 1) for p in words[6:] if "=" in p)
        ng = int(float(params.get("ng", "1")))
        m_ = int(float(params.get("m", "1")))
        w = um(_value_um(params["w"]) / ng)
        l = um(_value_um(params["l"]))
        for k in range(ng * m_):
            # alternate fingers so that consecutive fingers share a terminal
            dd, ss = (d, s) if k % 2 == 0 else (s, d)
            devices.append(Device(f"{name}.{k}", kind, dd, g, ss, w, l))
    return ports, devices


# ---- grid -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    """Slot pitch, tracks and bands in dbu, all derived from the kit's rules."""

    hp: int  # half gate pitch: distance between a diffusion slot and a gate slot
    l: int
    diff_half: int  # Activ reach beyond a diffusion slot centre (Cnt.a/2 + Cnt.c)
    yn: int  # NMOS Activ bottom
    wn_max: int
    p_top: int  # PMOS Activ top
    wp_max: int
    tracks: tuple[int, ...]  # y of each track
    n_track: int
    p_tracks: tuple[int, ...]
    pad_tracks: tuple[int, ...]  # tracks that may carry a poly pad
    split_tracks: tuple[int, int]  # (N pad, P pad) track of a split-gate column
    cap: int  # poly end cap


def make_grid(l: int) -> Grid:
    t = tech()
    tp = t.template
    a, cc, cf, ce = t.rule("Cnt.a"), t.rule("Cnt.c"), t.rule("Cnt.f"), t.rule("Cnt.e")
    hp = (l + 2 * cf + a) // 2
    diff_half = a // 2 + cc
    if 2 * hp - 2 * diff_half < t.rule("Act.b"):
        raise AssemblyError("an empty gate slot is narrower than Act.b")
    via_half = t.rule("V1.a") // 2 + t.rule("V1.c")
    pitch = via_half + a // 2 + t.rule("M1.b")  # a via pad beside a plain Metal1 wire
    yn = max(tp.psd_tap[2] + t.rule("pSD.j"), tp.tap_half_height + t.rule("Gat.d") + t.rule("Gat.c"))
    n0 = yn + diff_half
    p_top = min(tp.psd_pmos[2] - t.rule("pSD.i"), tp.row_height - tp.tap_half_height - t.rule("Gat.d") - t.rule("Gat.c"))
    p_bot_min = max(tp.nwell_bottom + t.rule("NW.c"), tp.psd_pmos[1] + t.rule("pSD.i"))
    p1 = p_top - diff_half
    p0 = p1 - pitch
    m1 = snap_up(max(n0 + pitch, yn + 500 + ce + a // 2), t.grid)  # NMOS up to 0.50 um
    wn_max = m1 - a // 2 - ce - yn
    mids = [m1, m1 + pitch, m1 + 2 * pitch]
    # the last pad track must keep Cnt.e to the PMOS Activ: that bounds the PMOS width
    wp_max = p_top - (mids[-1] + a // 2 + ce)
    wp_max = min(wp_max, p_top - p_bot_min)
    free = mids[-1] + pitch  # a routing-only track above the pad tracks
    if free + pitch > p0 + 1 or p0 - diff_half < p_bot_min:
        raise AssemblyError("the row is too short for the track plan")
    tracks = (n0, *mids, free, p0, p1)
    return Grid(hp=hp, l=l, diff_half=diff_half, yn=yn, wn_max=wn_max, p_top=p_top, wp_max=wp_max,
                tracks=tracks, n_track=0, p_tracks=(5, 6), pad_tracks=(1, 2, 3), split_tracks=(1, 3),
                cap=t.rule("Gat.c"))


# ---- placement --------------------------------------------------------------------------

@dataclass
class Column:
    n: Device | None
    p: Device | None
    n_flip: bool = False
    p_flip: bool = False

    def ends(self, row: str) -> tuple[str | None, str | None]:
        dev = self.n if row == "n" else self.p
        if dev is None:
            return None, None
        flip = self.n_flip if row == "n" else self.p_flip
        return (dev.d, dev.s) if flip else (dev.s, dev.d)


def pair_columns(devices: list[Device]) -> list[Column]:
    """CMOS pairs on a shared gate first, then split-gate pairs, then lone devices."""
    ns = [d for d in devices if d.kind == "nmos"]
    ps = [d for d in devices if d.kind == "pmos"]
    cols = []
    for n in list(ns):
        match = next((p for p in ps if p.g == n.g), None)
        if match:
            cols.append(Column(n, match))
            ns.remove(n)
            ps.remove(match)
    # split pairs: prefer pairs sharing a diffusion net (transmission gates, clocked inverters)
    while ns and ps:
        best = max(((n, p) for n in ns for p in ps),
                   key=lambda np_: len({np_[0].d, np_[0].s} & {np_[1].d, np_[1].s}))
        cols.append(Column(*best))
        ns.remove(best[0])
        ps.remove(best[1])
    cols += [Column(n, None) for n in ns] + [Column(None, p) for p in ps]
    return cols


def _joins(left: Column, right: Column) -> tuple[bool, bool]:
    """Whether left's right diffusion and right's left diffusion can be one, per row.

    A row joins when both devices exist and share the net, or when either is absent (an
    absent device leaves its slot without Activ, which already spaces the neighbours).
    """
    ok = []
    for row in ("n", "p"):
        a = left.ends(row)[1]
        b = right.ends(row)[0]
        ok.append(a is None or b is None or a == b)
    return ok[0], ok[1]


@dataclass
class Placement:
    slots: list[Column | None]  # per gate slot: a column or an empty break

    @property
    def n_slots(self) -> int:
        return 2 * len(self.slots) + 1


def order_columns(cols: list[Column], tries: int, seed: int) -> list[Placement]:
    """Greedy chains from random starts; returns distinct placements, fewest breaks first."""
    rng = random.Random(seed)
    found = {}
    for _ in range(tries):
        pool = cols[:]
        rng.shuffle(pool)
        first = pool.pop()
        first.n_flip, first.p_flip = rng.random() < 0.5, rng.random() < 0.5
        chain = [Column(first.n, first.p, first.n_flip, first.p_flip)]
        while pool:
            best, best_score = None, None
            for c in pool:
                for nf, pf in itertools.product((False, True), repeat=2):
                    cand = Column(c.n, c.p, nf, pf)
                    jn, jp = _joins(chain[-1], cand)
                    shared = sum(1 for row, j in (("n", jn), ("p", jp))
                                 if j and chain[-1].ends(row)[1] is not None and cand.ends(row)[0] is not None)
                    score = (jn and jp, shared, rng.random())
                    if best_score is None or score > best_score:
                        best, best_score = (c, cand), score
            pool.remove(best[0])
            chain.append(best[1])
        slots: list[Column | None] = [chain[0]]
        for c in chain[1:]:
            if not all(_joins(slots[-1], c)):
                slots.append(None)
            slots.append(c)
        key = tuple((c.n.name if c and c.n else "-", c.p.name if c and c.p else "-",
                     c.n_flip if c else 0, c.p_flip if c else 0) for c in slots)
        found[key] = Placement(slots)
    return sorted(found.values(), key=lambda p: (len(p.slots), wirelength(p)))


def wirelength(pl: Placement) -> int:
    """Sum over signal nets of the slot span of their terminals: a routing-demand estimate."""
    spans = {}
    for i, col in enumerate(pl.slots):
        if col is None:
            continue
        g = 2 * i + 1
        for dev, row in ((col.n, "n"), (col.p, "p")):
            if dev is None:
                continue
            left, right = col.ends(row)
            for net, s in ((left, g - 1), (right, g + 1), (dev.g, g)):
                if net not in SUPPLIES:
                    lo, hi = spans.get(net, (s, s))
                    spans[net] = (min(lo, s), max(hi, s))
    return sum(hi - lo for lo, hi in spans.values())


# ---- terminals --------------------------------------------------------------------------

@dataclass
class Terminal:
    net: str
    options: list[tuple[int, int]]  # (slot, track) candidates on Metal1
    kind: str  # "diff" | "gate"
    info: tuple = ()


def _diff_nets(pl: Placement) -> dict[tuple[int, str], str]:
    """Net of every diffusion slot per row: {(slot, row): net}."""
    nets = {}
    for i, col in enumerate(pl.slots):
        if col is None:
            continue
        g = 2 * i + 1
        for row in ("n", "p"):
            left, right = col.ends(row)
            if left is not None:
                nets[(g - 1, row)] = left
                nets[(g + 1, row)] = right
    return nets


def _widths(pl: Placement, row: str) -> dict[int, int]:
    """Narrowest device width touching each diffusion slot of a row."""
    out = {}
    for i, col in enumerate(pl.slots):
        dev = None if col is None else (col.n if row == "n" else col.p)
        if dev is None:
            continue
        for s in (2 * i, 2 * i + 2):
            out[s] = min(out.get(s, dev.w), dev.w)
    return out


def terminals(pl: Placement, grid: Grid, devices: list[Device], ports: list[str]) -> list[Terminal]:
    """What every signal net must connect: contacted diffusion slots and gate pads."""
    diff = _diff_nets(pl)
    # how often each net touches a device terminal: a diffusion slot whose net touches
    # nothing but the two devices beside it needs no contact
    uses = {}
    for d in devices:
        for net in (d.d, d.s, d.g):
            uses[net] = uses.get(net, 0) + 1
    terms = []
    pw = _widths(pl, "p")
    for (s, row), net in sorted(diff.items()):
        if net in SUPPLIES:
            continue
        left_col = pl.slots[(s - 1) // 2] if s > 0 else None
        right_col = pl.slots[(s + 1) // 2] if (s + 1) // 2 < len(pl.slots) else None
        local = sum(1 for c in (left_col, right_col) if c and (c.n if row == "n" else c.p))
        if uses.get(net, 0) <= local and net not in ports:
            continue  # internal series node
        if row == "n":
            options = [(s, grid.n_track)]
        else:
            options = [(s, t) for t in grid.p_tracks
                       if grid.tracks[t] - grid.diff_half >= grid.p_top - pw[s]]
        terms.append(Terminal(net, options, "diff", (s, row)))
    for i, col in enumerate(pl.slots):
        if col is None:
            continue
        g = 2 * i + 1
        if col.n and col.p and col.n.g == col.p.g:
            terms.append(Terminal(col.n.g, [(g, t) for t in grid.pad_tracks], "gate", (g, "np")))
        else:
            if col.n and col.p:
                terms.append(Terminal(col.n.g, [(g, grid.split_tracks[0])], "gate", (g, "n")))
                terms.append(Terminal(col.p.g, [(g, grid.split_tracks[1])], "gate", (g, "p")))
            elif col.n:
                terms.append(Terminal(col.n.g, [(g, t) for t in grid.pad_tracks], "gate", (g, "n")))
            else:
                terms.append(Terminal(col.p.g, [(g, t) for t in grid.pad_tracks], "gate", (g, "p")))
    return terms


# ---- routing ----------------------------------------------------------------------------

M1, M2 = 0, 1
COST = {"m1h": 1.0, "m1v": 2.5, "m2": 1.2, "via": 4.0, "reserved": 30.0}


@dataclass
class Routing:
    occ: list[dict] = field(default_factory=lambda: [{}, {}])  # layer -> {(s, t): net}
    edges: dict = field(default_factory=dict)  # net -> set of ((s,t,L),(s,t,L))
    vias: dict = field(default_factory=dict)  # net -> set of (s, t)
    chosen: dict = field(default_factory=dict)  # id(terminal) -> (s, t)


class Router:
    def __init__(self, n_slots: int, n_tracks: int, fixed: dict[tuple[int, int, int], str]):
        self.S, self.T = n_slots, n_tracks
        self.fixed = fixed  # pre-occupied nodes (supply straps)

    def _free(self, r: Routing, s: int, t: int, layer: int, net: str) -> bool:
        if not (0 <= s < self.S and 0 <= t < self.T):
            return False
        occ = r.occ[layer]
        if occ.get((s, t), net) != net:
            return False
        around = ((-1, 0), (1, 0)) if layer == M1 else \
            tuple((ds, dt) for ds in (-1, 0, 1) for dt in (-1, 0, 1) if ds or dt)
        return all(occ.get((s + ds, t + dt), net) == net for ds, dt in around)

    def _neighbours(self, r, node, net):
        s, t, layer = node
        if layer == M1:
            steps = [((s + 1, t, M1), COST["m1h"]), ((s - 1, t, M1), COST["m1h"]),
                     ((s, t + 1, M1), COST["m1v"]), ((s, t - 1, M1), COST["m1v"]),
                     ((s, t, M2), COST["via"])]
        else:
            steps = [((s, t + 1, M2), COST["m2"]), ((s, t - 1, M2), COST["m2"]), ((s, t, M1), COST["via"])]
        for nxt, c in steps:
            if self._free(r, *nxt, net):
                yield nxt, c

    def connect(self, r: Routing, net: str, sources: set, targets: set, reserved: set):
        """Cheapest path from any source node to any target node, or None."""
        dist = {n: 0.0 for n in sources}
        heap = [(0.0, n) for n in sources]
        heapq.heapify(heap)
        prev = {}
        while heap:
            d, node = heapq.heappop(heap)
            if d > dist.get(node, 1e18):
                continue
            if node in targets:
                path = [node]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for nxt, c in self._neighbours(r, node, net):
                if (nxt[0], nxt[1]) in reserved and nxt not in targets:
                    c += COST["reserved"]
                nd = d + c
                if nd < dist.get(nxt, 1e18):
                    dist[nxt] = nd
                    prev[nxt] = node
                    heapq.heappush(heap, (nd, nxt))
        return None

    def occupy(self, r: Routing, net: str, path: list):
        for node in path:
            r.occ[node[2]][(node[0], node[1])] = net
        for a, b in zip(path, path[1:]):
            if a[2] != b[2]:
                r.vias.setdefault(net, set()).add((a[0], a[1]))
            else:
                r.edges.setdefault(net, set()).add((a, b))

    def route(self, terms: list[Terminal], order: list[str]) -> tuple[Routing, str | None]:
        """Route all nets in `order`; returns the routing and the first net that failed (or None)."""
        r = Routing()
        for (s, t, layer), net in self.fixed.items():
            r.occ[layer][(s, t)] = net
        by_net = {}
        for term in terms:
            by_net.setdefault(term.net, []).append(term)
        # single-option terminals are claimed first so no other net takes them
        for term in terms:
            if len(term.options) == 1:
                s, t = term.options[0]
                if not self._free(r, s, t, M1, term.net):
                    return r, term.net
                r.occ[M1][(s, t)] = term.net
                r.chosen[id(term)] = (s, t)
        for net in order:
            group = by_net[net]
            reserved = {o for other, ts in by_net.items() if other != net and other not in r.edges
                        for term in ts for o in term.options}
            start = next((tm for tm in group if id(tm) in r.chosen), None)
            if start is None:
                start = group[0]
                opts = [o for o in start.options if self._free(r, *o, M1, net)]
                if not opts:
                    return r, net
                r.occ[M1][opts[0]] = net
                r.chosen[id(start)] = opts[0]
            tree = {(*r.chosen[id(start)], M1)}
            remaining = [tm for tm in group if tm is not start]
            while remaining:
                # the terminal nearest the tree (in slots) next
                remaining.sort(key=lambda tm: min(abs(o[0] - n[0]) for o in self._opts(r, tm) for n in tree))
                tm = remaining.pop(0)
                targets = {(s, t, M1) for s, t in self._opts(r, tm) if self._free(r, s, t, M1, net)}
                if not targets:
                    return r, net
                path = self.connect(r, net, tree, targets, reserved)
                if path is None:
                    return r, net
                self.occupy(r, net, path)
                r.chosen[id(tm)] = (path[-1][0], path[-1][1])
                tree |= set(path)
            r.edges.setdefault(net, set())
        return r, None

    @staticmethod
    def _opts(r: Routing, tm: Terminal):
        return [r.chosen[id(tm)]] if id(tm) in r.chosen else tm.options


# ---- the assembled cell ---------------------------------------------------------------

@dataclass
class Assembly:
    grid: Grid
    placement: Placement
    terms: list[Terminal]
    routing: Routing
    x0: int
    width: int
    fixed: dict
    supply_taps: list  # (slot, row, net)

    def x(self, s: int) -> int:
        return self.x0 + s * self.grid.hp


def _supply_straps(pl: Placement, grid: Grid) -> tuple[dict, list]:
    """Supply diffusion goes straight to its rail: the nodes it crosses are taken."""
    fixed, taps = {}, []
    for (s, row), net in _diff_nets(pl).items():
        if net not in SUPPLIES:
            continue
        if (row == "n") != (net == "VSS"):
            raise AssemblyError(f"{net} on the {row.upper()} row at slot {s}: not a rail this row reaches")
        if row == "n":
            fixed[(s, grid.n_track, M1)] = net
        else:
            for t in grid.p_tracks[1:]:
                fixed[(s, t, M1)] = net
        taps.append((s, row, net))
    return fixed, taps


def assemble(netlist: Path, cell: str, *, tries: int = 400, seed: int = 1, max_attempts: int = 60) -> Assembly:
    """Place and route `cell` from its LVS netlist; raises AssemblyError if no placement routes."""
    ports, devices = read_netlist(netlist, cell)
    if not devices:
        raise AssemblyError(f"{cell}: no devices to assemble")
    lengths = {d.l for d in devices}
    if len(lengths) != 1:
        raise ParameterError(f"{cell}: devices of several gate lengths {sorted(lengths)}; one per cell")
    grid = make_grid(lengths.pop())
    for d in devices:
        limit = grid.wn_max if d.kind == "nmos" else grid.wp_max
        if d.w > limit:
            raise ParameterError(f"{cell}: {d.name} w={d.w / 1000} um exceeds the {d.kind} band "
                                 f"({limit / 1000} um per finger); use more fingers (ng)")
    cols = pair_columns(devices)
    errors = []
    for pl in order_columns(cols, tries, seed)[:max_attempts]:
        terms = terminals(pl, grid, devices, ports)
        fixed, taps = _supply_straps(pl, grid)
        router = Router(pl.n_slots, len(grid.tracks), fixed)
        nets = sorted({t.net for t in terms}, key=lambda n: -len([t for t in terms if t.net == n]))
        for attempt in range(12):
            routing, failed = router.route(terms, nets)
            if failed is None:
                missing = [p for p in ports if p not in SUPPLIES and p not in routing.edges]
                if missing:
                    raise AssemblyError(f"{cell}: ports {missing} touch no device")
                t = tech()
                span = (pl.n_slots - 1) * grid.hp + 2 * grid.hp
                sites = -(-span // t.template.site_width)
                width = sites * t.template.site_width
                x0 = ((width - (pl.n_slots - 1) * grid.hp) // 2 // t.grid) * t.grid
                asm = Assembly(grid, pl, terms, routing, x0, width, fixed, taps)
                if grow_small_m1(asm, router):
                    return asm
                failed = small_m1(asm)[0][0]
            nets.remove(failed)
            nets.insert(0, failed)
        errors.append(failed)
    raise AssemblyError(f"{cell}: no routable placement (last failing nets: {errors[-5:]})")


# ---- geometry -------------------------------------------------------------------------

def _contact_nodes(asm: Assembly) -> set:
    return {asm.routing.chosen[id(tm)] for tm in asm.terms if id(tm) in asm.routing.chosen}


def m1_boxes(asm: Assembly, net: str) -> list[kdb.Box]:
    """Metal1 of one routed net: node pads and wires (supply straps excluded)."""
    t = tech()
    a, e1 = t.rule("Cnt.a"), t.rule("M1.c1")
    via_w, via_h = t.rule("V1.a") + 2 * t.rule("V1.c1"), t.rule("V1.a") + 2 * t.rule("V1.c")
    g = asm.grid
    contacts = _contact_nodes(asm)
    vias = asm.routing.vias.get(net, set())
    boxes = []
    for (s, tr), n in asm.routing.occ[M1].items():
        if n != net:
            continue
        x, y = asm.x(s), g.tracks[tr]
        if (s, tr) in vias:
            boxes.append(kdb.Box(x - via_w // 2, y - via_h // 2, x + via_w // 2, y + via_h // 2))
        elif (s, tr) in contacts:
            boxes.append(kdb.Box(x - a // 2 - e1, y - a // 2, x + a // 2 + e1, y + a // 2))
        else:
            boxes.append(kdb.Box(x - a // 2, y - a // 2, x + a // 2, y + a // 2))
    for (p, q) in asm.routing.edges.get(net, ()):
        if p[2] != M1:
            continue
        x1, x2 = sorted((asm.x(p[0]), asm.x(q[0])))
        y1, y2 = sorted((g.tracks[p[1]], g.tracks[q[1]]))
        boxes.append(kdb.Box(x1 - a // 2, y1 - a // 2, x2 + a // 2, y2 + a // 2))
    return boxes


def m2_boxes(asm: Assembly, net: str) -> list[kdb.Box]:
    """Metal2 of one net, each vertical run stretched to the area rule Mn.d."""
    t = tech()
    w = t.rule("Mn.a")
    half_pad = t.rule("V1.a") // 2 + um(M2_C1_ENDCAP_UM)
    g = asm.grid
    nodes = {(s, tr) for (s, tr), n in asm.routing.occ[M2].items() if n == net}
    runs = []
    for s in sorted({s for s, _ in nodes}):
        trs = sorted(tr for ss, tr in nodes if ss == s)
        start = prev = trs[0]
        for tr in trs[1:] + [None]:
            if tr is not None and tr == prev + 1:
                prev = tr
                continue
            runs.append((s, start, prev))
            if tr is not None:
                start = prev = tr
    boxes = []
    min_len = snap_up(int(-(-t.rule_um("Mn.d") * 1e6 // w)), 2 * t.grid)
    for s, t0, t1 in runs:
        x = asm.x(s)
        y0, y1 = g.tracks[t0] - half_pad, g.tracks[t1] + half_pad
        if y1 - y0 < min_len:
            grow = (min_len - (y1 - y0) + 1) // 2
            y0, y1 = y0 - grow, y1 + grow
        boxes.append(kdb.Box(x - w // 2, y0, x + w // 2, y1))
    return boxes


def small_m1(asm: Assembly) -> list[tuple[str, kdb.Polygon]]:
    """Routed Metal1 pieces below the area rule M1.d."""
    limit = tech().rule_um("M1.d") * 1e6
    out = []
    for net in asm.routing.edges:
        region = kdb.Region()
        for b in m1_boxes(asm, net):
            region.insert(b)
        for poly in region.merged().each():
            if poly.area() < limit:
                out.append((net, poly))
    return out


def grow_small_m1(asm: Assembly, router: Router) -> bool:
    """Lengthen each too-small Metal1 piece along its track into free nodes; False if stuck."""
    for _ in range(64):
        small = small_m1(asm)
        if not small:
            return True
        net, poly = small[0]
        box = poly.bbox()
        nodes = [(s, tr) for (s, tr), n in asm.routing.occ[M1].items()
                 if n == net and box.contains(kdb.Point(asm.x(s), asm.grid.tracks[tr]))]
        grown = False
        for (s, tr), ds in itertools.product(nodes, (1, -1)):
            nxt = (s + ds, tr)
            if router._free(asm.routing, *nxt, M1, net) and asm.routing.occ[M1].get(nxt) is None:
                router.occupy(asm.routing, net, [(s, tr, M1), (*nxt, M1)])
                grown = True
                break
        if not grown:
            return False
    return False


def draw(canvas: Canvas, asm: Assembly, ports: list[str]) -> None:
    """Draw an assembled cell: row frame, Activ, poly, contacts, Metal1/Via1/Metal2, pins."""
    t = canvas.t
    g = asm.grid
    tp = t.template
    a = t.rule("Cnt.a")
    pad = a + 2 * t.rule("Cnt.d")
    row_frame(canvas, asm.width * 0.001)
    # Activ per device; shared diffusion merges
    for i, col in enumerate(asm.placement.slots):
        if col is None:
            continue
        x = asm.x(2 * i + 1)
        reach = g.hp + g.diff_half
        if col.n:
            canvas.box("Activ", x - reach, g.yn, x + reach, g.yn + col.n.w)
        if col.p:
            canvas.box("Activ", x - reach, g.p_top - col.p.w, x + reach, g.p_top)
    # gates and pads
    pads = {}
    for tm in asm.terms:
        if tm.kind == "gate":
            pads[tm.info] = asm.routing.chosen[id(tm)][1]
    for i, col in enumerate(asm.placement.slots):
        if col is None:
            continue
        gs = 2 * i + 1
        x = asm.x(gs)
        lo, hi = g.yn - g.cap, g.p_top + g.cap
        pieces = []
        if (gs, "np") in pads:
            pieces.append((lo, hi, pads[(gs, "np")]))
        else:
            if col.n:
                ty = g.tracks[pads[(gs, "n")]]
                pieces.append((lo, ty + pad // 2, pads[(gs, "n")]))
            if col.p:
                ty = g.tracks[pads[(gs, "p")]]
                pieces.append((ty - pad // 2, hi, pads[(gs, "p")]))
        for y0, y1, tr in pieces:
            canvas.box("GatPoly", x - g.l // 2, y0, x + g.l // 2, y1)
            ty = g.tracks[tr]
            canvas.box("GatPoly", x - pad // 2, ty - pad // 2, x + pad // 2, ty + pad // 2)
    # contacts at every chosen terminal node (diffusion and poly pads)
    for s, tr in _contact_nodes(asm):
        x, y = asm.x(s), g.tracks[tr]
        canvas.box("Cont", x - a // 2, y - a // 2, x + a // 2, y + a // 2)
    # supply diffusion straight to its rail
    e1 = t.rule("M1.c1")
    for s, row, net in asm.supply_taps:
        x = asm.x(s)
        y = g.tracks[g.n_track] if row == "n" else g.tracks[g.p_tracks[-1]]
        canvas.box("Cont", x - a // 2, y - a // 2, x + a // 2, y + a // 2)
        if row == "n":
            canvas.box("Metal1", x - a // 2, 0, x + a // 2, y + a // 2 + e1)
        else:
            canvas.box("Metal1", x - a // 2, y - a // 2 - e1, x + a // 2, tp.row_height)
    # routed metal
    v = t.rule("V1.a")
    for net in sorted(asm.routing.edges):
        m1 = kdb.Region()
        for b in m1_boxes(asm, net):
            m1.insert(b)
        m1.merge()
        canvas.region("Metal1", m1)
        for b in m2_boxes(asm, net):
            canvas.box("Metal2", b.left, b.bottom, b.right, b.top)
        for s, tr in sorted(asm.routing.vias.get(net, ())):
            x, y = asm.x(s), g.tracks[tr]
            canvas.box("Via1", x - v // 2, y - v // 2, x + v // 2, y + v // 2)
        if net in ports:
            # the whole Metal1 of a port net is its pin, labelled on its largest piece
            for poly in m1.each():
                canvas.cell.shapes(canvas.layer("Metal1.pin")).insert(poly)
            biggest = max(m1.each(), key=lambda p: p.area()).bbox()
            c = biggest.center()
            canvas.text("Metal1.text", net, c.x, c.y)
