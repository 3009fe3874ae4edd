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
import math
import random
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .primitives import Canvas, ParameterError, pin, row_frame
from .tech import DBU_UM, M2_C1_ENDCAP_UM, snap_up, tech, um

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
    """Slot pitch, tracks and their roles in dbu, all derived from the kit's rules and the
    widest NMOS and PMOS finger of the cell."""

    hp: int  # half gate pitch: distance between a diffusion slot and a gate slot
    l: int
    diff_half: int  # Activ reach beyond a diffusion slot centre (Cnt.a/2 + Cnt.c)
    yn: int  # NMOS Activ bottom
    p_top: int  # PMOS Activ top
    tracks: tuple[int, ...]  # y of each track, bottom up
    n_tracks: tuple[int, ...]  # tracks that can contact NMOS diffusion
    p_tracks: tuple[int, ...]  # tracks that can contact PMOS diffusion (widest first last)
    pad_tracks: tuple[int, ...]  # tracks that may carry a poly pad
    cap: int  # poly end cap (Gat.c)
    pad_half: int  # a poly contact's reach that must stay off Activ (Cnt.a/2 + Cnt.e)
    via_clear: bool = False  # tracks far enough apart that a via pad spares the tracks beside it

    def pads_between(self, wn: int, wp: int) -> tuple[int, ...]:
        """Pad tracks clear of NMOS up to wn and PMOS down to wp (local widths)."""
        n_top, p_bot = self.yn + wn, self.p_top - wp
        return tuple(k for k, y in enumerate(self.tracks)
                     if y - self.pad_half >= n_top and y + self.pad_half <= p_bot)


def make_grid(l: int, wn: int, wp: int, via_clear: bool = True) -> Grid:
    """The track plan for gate length l and widest fingers wn/wp (dbu).

    With via_clear (the default) tracks run at the pitch that keeps a Via1 pad (V1.a +
    2*V1.c high) M1.b from a wire on the next track: one track fewer than the tightest
    wire pitch (Cnt.a + M1.b), but a via then blocks only its own track's neighbours,
    which is what lets a flip-flop's crossings go through Metal2. Without it the tracks
    are at the wire pitch and the router keeps other nets off all eight neighbours of a via.
    """
    t = tech()
    tp = t.template
    a, cc, cf, ce = t.rule("Cnt.a"), t.rule("Cnt.c"), t.rule("Cnt.f"), t.rule("Cnt.e")
    hp = (l + 2 * cf + a) // 2
    diff_half = a // 2 + cc
    if 2 * hp - 2 * diff_half < t.rule("Act.b"):
        raise AssemblyError("an empty gate slot is narrower than Act.b")
    yn = max(tp.psd_tap[2] + t.rule("pSD.j"), tp.tap_half_height + t.rule("Gat.d") + t.rule("Gat.c"))
    p_top = min(tp.psd_pmos[2] - t.rule("pSD.i"),
                tp.row_height - tp.tap_half_height - t.rule("Gat.d") - t.rule("Gat.c"))
    p_bot_min = max(tp.nwell_bottom + t.rule("NW.c"), tp.psd_pmos[1] + t.rule("pSD.i"))
    lo, hi = yn + diff_half, p_top - diff_half
    wire_pitch = a + t.rule("M1.b")
    via_pitch = (t.rule("V1.a") + 2 * t.rule("V1.c")) // 2 + t.rule("M1.a") // 2 + t.rule("M1.b")
    n = (hi - lo) // (max(wire_pitch, via_pitch) if via_clear else wire_pitch) + 1
    pitch = ((hi - lo) // (n - 1) // t.grid) * t.grid
    tracks = tuple(lo + k * pitch for k in range(n))
    n_top, p_bot = yn + wn, p_top - wp
    if p_bot < p_bot_min:
        raise ParameterError(f"PMOS width {wp / 1000} um exceeds the row (NW.c, pSD.i)")
    pad_half = a // 2 + ce  # a poly contact keeps Cnt.e from any Activ
    n_tr = tuple(k for k, y in enumerate(tracks) if y - diff_half >= yn and y + diff_half <= n_top)
    p_tr = tuple(k for k, y in enumerate(tracks) if y - diff_half >= p_bot and y + diff_half <= p_top)
    pads = tuple(k for k, y in enumerate(tracks) if y - pad_half >= n_top and y + pad_half <= p_bot)
    if not n_tr or not p_tr:
        raise ParameterError(f"fingers of {wn / 1000}/{wp / 1000} um hold no contact track")
    pad = a + 2 * t.rule("Cnt.d")
    if len(pads) < 2 or tracks[pads[-1]] - tracks[pads[0]] < pad + t.rule("Gat.b"):
        raise ParameterError(f"NMOS {wn / 1000} um and PMOS {wp / 1000} um leave too little room "
                             "for split-gate poly pads between the rows (Cnt.e, Gat.b)")
    return Grid(hp=hp, l=l, diff_half=diff_half, yn=yn, p_top=p_top, tracks=tracks, n_tracks=n_tr,
                p_tracks=p_tr, pad_tracks=pads, cap=t.rule("Gat.c"), pad_half=pad_half,
                via_clear=via_clear and pitch >= via_pitch)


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


# An empty gate slot left for routing where a diffusion continues under it (no gate).
SPACER = Column(None, None)


def real(col) -> bool:
    """A gate slot holding devices (not a break and not a routing spacer)."""
    return col is not None and col is not SPACER


def pair_columns(devices: list[Device]) -> list[Column]:
    """Pair every NMOS with a PMOS above it, best pairs first: a shared gate (one poly
    line, no split pads) and shared source/drain nets (an inverter's output, a
    transmission gate's two ends) both count; lone devices are left over."""
    ns = [d for d in devices if d.kind == "nmos"]
    ps = [d for d in devices if d.kind == "pmos"]

    def score(n: Device, p: Device) -> tuple:
        shared = len(({n.d, n.s} & {p.d, p.s}) - set(SUPPLIES))
        return (3 * (n.g == p.g) + 2 * shared, -abs(n.w - p.w))

    cols = []
    while ns and ps:
        n, p = max(((n, p) for n in ns for p in ps), key=lambda np_: score(*np_))
        cols.append(Column(n, p))
        ns.remove(n)
        ps.remove(p)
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


def _slots(chain: list[Column]) -> list[Column | None]:
    """Gate slots of a column chain: an empty slot wherever two columns cannot share."""
    slots: list[Column | None] = [chain[0]]
    for c in chain[1:]:
        if not all(_joins(slots[-1], c)):
            slots.append(None)
        slots.append(c)
    return slots


def placement_cost(slots: list[Column | None]) -> float:
    """Width (in gate slots) first, then wiring demand: total and peak net span."""
    pl = Placement(slots)
    return 6 * len(slots) + wirelength(pl) + 4 * peak_density(pl)


def _anneal(chain: list[Column], rng: random.Random, steps: int) -> list[Column]:
    cur = [Column(c.n, c.p, c.n_flip, c.p_flip) for c in chain]
    cost = placement_cost(_slots(cur))
    best, best_cost = cur[:], cost
    temp = 8.0
    for k in range(steps):
        new = [Column(c.n, c.p, c.n_flip, c.p_flip) for c in cur]
        move = rng.random()
        i, j = rng.randrange(len(new)), rng.randrange(len(new))
        if move < 0.3:
            new[i], new[j] = new[j], new[i]
        elif move < 0.55:
            new.insert(j, new.pop(i))
        elif move < 0.7:
            lo, hi = sorted((i, j))
            new[lo:hi + 1] = [Column(c.n, c.p, not c.n_flip, not c.p_flip) for c in reversed(new[lo:hi + 1])]
        elif move < 0.85:
            new[i].n_flip = not new[i].n_flip
        else:
            new[i].p_flip = not new[i].p_flip
        c = placement_cost(_slots(new))
        if c <= cost or rng.random() < pow(2.718, (cost - c) / temp):
            cur, cost = new, c
            if c < best_cost:
                best, best_cost = [Column(x.n, x.p, x.n_flip, x.p_flip) for x in new], c
        temp = max(0.2, temp * 0.999)
    return best


def order_columns(cols: list[Column], tries: int, seed: int, anneal_steps: int = 6000,
                  keep: int = 8) -> list[Placement]:
    """Greedy diffusion-sharing chains from random starts, the best few then annealed for
    wiring demand; returns distinct placements, cheapest first."""
    rng = random.Random(seed)
    chains = []
    for _ in range(tries):
        pool = cols[:]
        rng.shuffle(pool)
        first = pool.pop()
        chain = [Column(first.n, first.p, rng.random() < 0.5, rng.random() < 0.5)]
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
        chains.append((placement_cost(_slots(chain)), len(chains), chain))
    chains.sort(key=lambda x: x[:2])
    found = {}
    for _, _, chain in chains[:keep]:
        slots = _slots(_anneal(chain, rng, anneal_steps))
        key = tuple((c.n.name if c and c.n else "-", c.p.name if c and c.p else "-",
                     c.n_flip if c else 0, c.p_flip if c else 0) for c in slots)
        found[key] = Placement(slots)
    return sorted(found.values(), key=lambda p: placement_cost(p.slots))


def _spans(pl: Placement) -> dict[str, tuple[int, int]]:
    """(first, last) slot of every signal net's device terminals."""
    spans = {}
    for i, col in enumerate(pl.slots):
        if not real(col):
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
    return spans


def wirelength(pl: Placement) -> int:
    """Sum over signal nets of their slot span: a routing-demand estimate."""
    return sum(hi - lo for lo, hi in _spans(pl).values())


def peak_density(pl: Placement) -> int:
    """Most signal nets crossing any one slot."""
    spans = list(_spans(pl).values())
    return max((sum(1 for lo, hi in spans if lo <= x < hi) for x in range(pl.n_slots)), default=0)


# ---- terminals --------------------------------------------------------------------------

@dataclass
class Terminal:
    net: str
    options: list[tuple[int, int]]  # (slot, track) candidates on Metal1
    kind: str  # "diff" | "gate" | "access"
    info: tuple = ()
    layer: int = 0  # options on Metal1 (0) or, for an access terminal, on Metal2 (1)


def _diff_nets(pl: Placement) -> dict[tuple[int, str], str]:
    """Net of every diffusion slot per row: {(slot, row): net}."""
    nets = {}
    for i, col in enumerate(pl.slots):
        if not real(col):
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
        dev = (col.n if row == "n" else col.p) if real(col) else None
        if dev is None:
            continue
        for s in (2 * i, 2 * i + 2):
            out[s] = min(out.get(s, dev.w), dev.w)
    return out


def diffusion_groups(pl: Placement) -> list[tuple[str, list[int], str]]:
    """(row, diffusion slots, net) of every diffusion node; a spacer joins the slots on
    either side when both carry the same net (the Activ runs on under the empty slot)."""
    diff = _diff_nets(pl)
    out = []
    for row in ("n", "p"):
        slots = sorted(s for s, r in diff if r == row)
        group = []
        for s in slots:
            if group and s == group[-1] + 2 and pl.slots[(s - 1) // 2] is SPACER \
                    and diff[(group[-1], row)] == diff[(s, row)]:
                group.append(s)
                continue
            if group:
                out.append((row, group, diff[(group[0], row)]))
            group = [s]
        if group:
            out.append((row, group, diff[(group[0], row)]))
    return out


def _adjacent_devices(pl: Placement, row: str, group: list[int]) -> int:
    """Devices whose source/drain is this diffusion node."""
    n = 0
    for slot in group:
        for gi in ((slot - 1) // 2, (slot + 1) // 2):
            if 0 <= gi < len(pl.slots):
                col = pl.slots[gi]
                if real(col) and (col.n if row == "n" else col.p):
                    n += 1
    return n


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
    widths = {"n": _widths(pl, "n"), "p": _widths(pl, "p")}
    for row, group, net in diffusion_groups(pl):
        if net in SUPPLIES:
            continue
        if uses.get(net, 0) <= _adjacent_devices(pl, row, group) and net not in ports:
            continue  # internal series node
        options = []
        for slot in group:
            w = widths[row][slot]
            if row == "n":
                options += [(slot, k) for k in grid.n_tracks if grid.tracks[k] + grid.diff_half <= grid.yn + w]
            else:
                options += [(slot, k) for k in grid.p_tracks if grid.tracks[k] - grid.diff_half >= grid.p_top - w]
        terms.append(Terminal(net, options, "diff", (group[0], row)))
    for i, col in enumerate(pl.slots):
        if not real(col):
            continue
        g = 2 * i + 1
        # pads may use every track clear of this column's and its neighbours' Activ
        near = [c for c in pl.slots[max(0, i - 1):i + 2] if real(c)]
        wn = max((c.n.w for c in near if c.n), default=0)
        wp = max((c.p.w for c in near if c.p), default=0)
        local = grid.pads_between(wn, wp) or grid.pad_tracks
        every = [(g, k) for k in local]
        if col.n and col.p and col.n.g == col.p.g:
            terms.append(Terminal(col.n.g, every, "gate", (g, "np")))
        elif col.n and col.p:
            # split gate: N poly ends on the lowest pad track, P poly on the highest
            terms.append(Terminal(col.n.g, [(g, local[0])], "gate", (g, "n")))
            terms.append(Terminal(col.p.g, [(g, local[-1])], "gate", (g, "p")))
        elif col.n:
            terms.append(Terminal(col.n.g, every, "gate", (g, "n")))
        else:
            terms.append(Terminal(col.p.g, every, "gate", (g, "p")))
    return terms


def access_terminals(grid: Grid, n_slots: int, ports: list[str], devices: list[Device]) -> list[Terminal]:
    """One Metal2 terminal per signal port: the port net must take a Via1 with its Metal2
    landing somewhere in the cell. The router keeps other nets' Metal2 off all eight
    neighbours of that node and their Metal1 off its via pad (as for any via), so the pin
    gets a Via1 whose Metal2 is clear of the cell's own Metal2 by Mn.b and its Metal1 by
    M1.b: the block router reaches the pin on Metal2 (or stacks Via2 on it) wherever the
    rest of the pin's Metal1 is boxed in by the cell's Metal2 jumpers. Slot 0 and the
    last slot are left out (Metal2 there would sit at the cell edge, next to a neighbour's)."""
    used = {n for d in devices for n in (d.d, d.g, d.s)}
    options = [(s, k) for s in range(1, n_slots - 1) for k in range(len(grid.tracks))]
    return [Terminal(p, options, "access", (), M2) for p in ports if p not in SUPPLIES and p in used]


# ---- routing ----------------------------------------------------------------------------

M1, M2 = 0, 1
BASE = {"m1h": 1.0, "m1v": 2.0, "m2": 1.5, "via": 3.0}
AROUND = tuple((ds, dt) for ds in (-1, 0, 1) for dt in (-1, 0, 1))
BESIDE = ((-1, 0), (0, 0), (1, 0))


@dataclass
class Routing:
    occ: list = field(default_factory=lambda: [{}, {}])  # layer -> {(s, t): net}
    edges: dict = field(default_factory=dict)  # net -> {(node, node)} on one layer
    vias: dict = field(default_factory=dict)  # net -> {(s, t)}
    chosen: dict = field(default_factory=dict)  # id(terminal) -> (s, t)


class Router:
    """Negotiated-congestion (PathFinder) maze router on the cell grid.

    Spacing is kept by neighbourhoods: a Metal1 node excludes other nets from its left and
    right neighbour (M1.b at half the gate pitch); a Via1 pad excludes them from all eight
    Metal1 neighbours (its pad is taller than a wire); a Metal2 node from all eight Metal2
    neighbours (Mn.b). Every net is routed, overlaps are priced, and nets are ripped up and
    re-routed with rising prices until no node is shared.
    """

    PRES_MAX = 4.0
    HIST_STEP = 1.0

    def __init__(self, n_slots: int, n_tracks: int, fixed: dict, via_clear: bool = False,
                 pres_max: float | None = None, hist_step: float | None = None):
        self.S, self.T = n_slots, n_tracks
        if pres_max is not None:
            self.PRES_MAX = pres_max
        if hist_step is not None:
            self.HIST_STEP = hist_step
        self.fixed = fixed  # {(s, t, layer): net}, supply straps
        # Metal1 around a via pad that other nets must leave (see make_grid)
        self.via_m1 = BESIDE if via_clear else AROUND

    def _inside(self, s, t):
        return 0 <= s < self.S and 0 <= t < self.T

    def _others(self, use, s, t, net, around):
        n = 0
        for ds, dt in around:
            for other, k in use.get((s + ds, t + dt), {}).items():
                if other != net and k:
                    n += 1
        return n

    def _conflicts(self, node, net, via_step=False):
        s, t, layer = node
        if layer == M1:
            c = self._others(self.use[M1], s, t, net, BESIDE) + self._others(self.use["via"], s, t, net, self.via_m1)
            if via_step:
                c += self._others(self.use[M1], s, t, net, self.via_m1) + self._others(self.use[M2], s, t, net, AROUND)
            return c
        return self._others(self.use[M2], s, t, net, AROUND)

    def _blocked(self, node, net, via_step=False):
        """Whether a node touches another net's supply strap or single-place terminal."""
        s, t, layer = node
        if layer == M2:
            return False
        around = self.via_m1 if via_step else BESIDE
        return any(self.hard.get((s + ds, t + dt), net) != net for ds, dt in around)

    def _steps(self, node):
        s, t, layer = node
        if layer == M1:
            yield (s + 1, t, M1), BASE["m1h"], False
            yield (s - 1, t, M1), BASE["m1h"], False
            yield (s, t + 1, M1), BASE["m1v"], False
            yield (s, t - 1, M1), BASE["m1v"], False
            yield (s, t, M2), BASE["via"], True
        else:
            yield (s + 1, t, M2), BASE["m2"], False
            yield (s - 1, t, M2), BASE["m2"], False
            yield (s, t + 1, M2), BASE["m2"], False
            yield (s, t - 1, M2), BASE["m2"], False
            yield (s, t, M1), BASE["via"], True

    def _path(self, net, sources, targets):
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
            for nxt, base, via in self._steps(node):
                if not self._inside(nxt[0], nxt[1]):
                    continue
                # a via is priced and checked by its Metal1 pad and its Metal2 pad alike
                here = (nxt[0], nxt[1], M1) if via else nxt
                if self._blocked(here, net, via):
                    continue
                conflicts = self._conflicts(here, net, via)
                if via:
                    conflicts += self._conflicts((nxt[0], nxt[1], M2), net)
                c = (base + self.hist.get(nxt, 0.0)) * (1.0 + self.pres * conflicts)
                if d + c < dist.get(nxt, 1e18):
                    dist[nxt] = d + c
                    prev[nxt] = node
                    heapq.heappush(heap, (d + c, nxt))
        return None

    def _add(self, net, nodes, vias, k):
        for s, t, layer in nodes:
            u = self.use[layer].setdefault((s, t), {})
            u[net] = u.get(net, 0) + k
        for s, t in vias:
            u = self.use["via"].setdefault((s, t), {})
            u[net] = u.get(net, 0) + k

    def _route_net(self, net, group):
        """Connect a net's terminals: a tree grown by cheapest paths. Returns (nodes, edges, vias, choice)."""
        # device terminals first (fewest options first); a Metal2 access terminal last
        group = sorted(group, key=lambda tm: (tm.layer, len(tm.options)))
        first = group[0]
        tree = {(s, t, first.layer) for s, t in first.options}
        nodes, edges, vias, choice = set(), set(), set(), {}
        if len(group) == 1:
            best = min(first.options, key=lambda o: self._conflicts((*o, M1), net))
            return {(*best, M1)}, edges, vias, {id(first): best}
        rooted = False
        for tm in group[1:]:
            targets = {(s, t, tm.layer) for s, t in tm.options}
            if targets & tree and rooted:
                hit = next(iter(targets & tree))
                choice[id(tm)] = hit[:2]
                continue
            path = self._path(net, tree, targets)
            if path is None:
                return None
            if not rooted:
                choice[id(first)] = path[0][:2]
                tree = {path[0]}
                rooted = True
            choice[id(tm)] = path[-1][:2]
            for a_, b_ in zip(path, path[1:]):
                if a_[2] != b_[2]:
                    vias.add(a_[:2])
                else:
                    edges.add((a_, b_))
            tree |= set(path)
        nodes = set(tree)
        return nodes, edges, vias, choice

    def route(self, terms: list[Terminal], iterations: int = 40, seed: int = 7):
        """Route every net; returns (Routing, None) or (None, the most congested net)."""
        by_net = {}
        for tm in terms:
            by_net.setdefault(tm.net, []).append(tm)
        self.use = {M1: {}, M2: {}, "via": {}}
        self.hist = {}
        self.pres = 0.5
        self.trace = []  # shared-node count per iteration, for diagnosis
        self.hard = {}  # Metal1 nodes no other net may touch
        for (s, t, layer), net in self.fixed.items():
            self.use[layer].setdefault((s, t), {})[net] = 1
            self.hard[(s, t)] = net
        for tm in terms:  # a terminal with one place to go holds it from the start
            if len(tm.options) == 1 and tm.layer == M1:
                self.use[M1].setdefault(tm.options[0], {})[tm.net] = 1
                self.hard[tm.options[0]] = tm.net
        result = {}
        order = sorted(by_net, key=lambda n: -len(by_net[n]))
        worst = order[0]
        rng = random.Random(seed)  # the net order after the first pass
        for it in range(iterations):
            if it:
                rng.shuffle(order)
            for net in order:
                if net in result:
                    nodes, _, vias, _ = result.pop(net)
                    self._add(net, nodes, vias, -1)
                r = self._route_net(net, by_net[net])
                if r is None:
                    return None, net
                result[net] = r
                self._add(net, r[0], r[2], 1)
            shared = {}
            for net, (nodes, _, vias, _) in result.items():
                for node in nodes:
                    c = self._conflicts(node, net, node[:2] in vias)
                    if c:
                        shared[net] = shared.get(net, 0) + c
                        self.hist[node] = self.hist.get(node, 0.0) + self.HIST_STEP
            if not shared:
                routing = Routing()
                for (s, t, layer), net in self.fixed.items():
                    routing.occ[layer][(s, t)] = net
                for net, (nodes, edges, vias, choice) in result.items():
                    for s, t, layer in nodes:
                        routing.occ[layer][(s, t)] = net
                    routing.edges[net] = edges
                    routing.vias[net] = vias
                    routing.chosen.update(choice)
                return routing, None
            worst = max(shared, key=shared.get)
            self.trace.append(sum(shared.values()))
            # capped: beyond this the present price swamps the history and the nets only
            # trade places (PathFinder needs the history to settle)
            self.pres = min(self.pres * 1.3, self.PRES_MAX)
        return None, worst

    def hot_slot(self) -> int:
        """The slot with the most contested nodes after a failed routing."""
        heat = {}
        for layer in (M1, M2):
            for (s_, t_), u in self.use[layer].items():
                for net, k in u.items():
                    if k and self._conflicts((s_, t_, layer), net):
                        heat[s_] = heat.get(s_, 0) + 1
        return max(heat, key=lambda k: (heat[k], -k)) if heat else 0

    def free(self, routing: Routing, s: int, t: int, layer: int, net: str) -> bool:
        """Whether `net` may take node (s, t) in a finished routing (for Metal1 growth)."""
        if not self._inside(s, t):
            return False
        occ = routing.occ[layer]
        if occ.get((s, t), net) != net:
            return False
        if any(occ.get((s + ds, t), net) != net for ds in (-1, 1)):
            return False
        other_vias = {v for n, vs in routing.vias.items() if n != net for v in vs}
        return not any(routing.occ[M1].get((s + ds, t + dt), net) != net
                       for ds, dt in self.via_m1 if (s + ds, t + dt) in other_vias)

    def occupy(self, routing: Routing, net: str, path: list) -> None:
        for s, t, layer in path:
            routing.occ[layer][(s, t)] = net
        for a_, b_ in zip(path, path[1:]):
            routing.edges.setdefault(net, set()).add((a_, b_))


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
            fixed[(s, grid.n_tracks[0], M1)] = net
        else:
            fixed[(s, grid.p_tracks[-1], M1)] = net
        taps.append((s, row, net))
    return fixed, taps


def with_spacer(pl: Placement, slot: int) -> Placement:
    """The placement with an empty gate slot inserted next to diffusion slot `slot`."""
    i = max(0, min(len(pl.slots), (slot + 1) // 2))
    return Placement(pl.slots[:i] + [SPACER] + pl.slots[i:])


def placement_record(pl: Placement) -> list:
    """A placement as JSON-able data for a cell definition: per gate slot
    [NMOS finger, PMOS finger, NMOS flipped, PMOS flipped] ("-" where absent),
    "break" for an empty slot between unshared diffusions, "spacer" for a routing slot."""
    out = []
    for c in pl.slots:
        if c is None:
            out.append("break")
        elif c is SPACER:
            out.append("spacer")
        else:
            out.append([c.n.name if c.n else "-", c.p.name if c.p else "-", c.n_flip, c.p_flip])
    return out


def placement_from_record(record: list, devices: list[Device]) -> Placement:
    """The inverse of placement_record; every device of the netlist must be placed once."""
    by_name = {d.name: d for d in devices}
    slots, seen = [], set()
    for item in record:
        if item in ("break", "spacer"):
            slots.append(None if item == "break" else SPACER)
            continue
        n_name, p_name, n_flip, p_flip = item
        for nm in (n_name, p_name):
            if nm != "-":
                if nm not in by_name:
                    raise AssemblyError(f"placement names device {nm!r}, which the netlist lacks")
                if nm in seen:
                    raise AssemblyError(f"placement places device {nm!r} twice")
                seen.add(nm)
        slots.append(Column(by_name.get(n_name), by_name.get(p_name), bool(n_flip), bool(p_flip)))
    missing = sorted(set(by_name) - seen)
    if missing:
        raise AssemblyError(f"placement leaves devices {missing} unplaced (schematic changed? "
                            "search a new placement with `python3 -m gamma_tally.assembler`)")
    for a_, b_ in zip(slots, slots[1:]):
        if real(a_) and real(b_) and not all(_joins(a_, b_)):
            raise AssemblyError("placement puts two columns side by side whose diffusions differ")
    return Placement(slots)


def _grid_for(devices: list[Device], cell: str) -> Grid:
    lengths = {d.l for d in devices}
    if len(lengths) != 1:
        raise ParameterError(f"{cell}: devices of several gate lengths {sorted(lengths)}; one per cell")
    wn = max(d.w for d in devices if d.kind == "nmos")
    wp = max(d.w for d in devices if d.kind == "pmos")
    l = lengths.pop()
    try:
        return make_grid(l, wn, wp)
    except ParameterError:
        # wide fingers leave no split pads at the via pitch: the tighter wire pitch may
        return make_grid(l, wn, wp, via_clear=False)


def _finish(pl: Placement, grid: Grid, terms, routing, router, fixed, taps, ports, cell):
    """(the Assembly of a routed placement, whether its small Metal1 pieces grew to area)."""
    missing = [p for p in ports if p not in SUPPLIES and p not in routing.edges]
    if missing:
        raise AssemblyError(f"{cell}: ports {missing} touch no device")
    t = tech()
    span = (pl.n_slots - 1) * grid.hp + 2 * grid.hp
    width = -(-span // t.template.site_width) * t.template.site_width
    x0 = ((width - (pl.n_slots - 1) * grid.hp) // 2 // t.grid) * t.grid
    asm = Assembly(grid, pl, terms, routing, x0, width, fixed, taps)
    if grow_small_m1(asm, router):
        return asm, True
    # pieces the grid cannot lengthen may still widen off the grid (area_patches): a
    # scratch drawing tells
    ly = kdb.Layout()
    ly.dbu = DBU_UM
    try:
        draw(Canvas(ly.create_cell(cell)), asm, ports)
    except AssemblyError:
        return asm, False
    return asm, True


ROUTER_DEFAULTS = {"router_seed": 7, "router_iterations": 100,
                   "router_pres_max": Router.PRES_MAX, "router_hist_step": Router.HIST_STEP}


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def check_router_settings(cell: str, ports: list[str], access_ports=None, router_seed=7,
                          router_iterations=100, router_pres_max=Router.PRES_MAX,
                          router_hist_step=Router.HIST_STEP) -> None:
    """Raise ParameterError naming the definition parameter that is not a valid router
    setting or access list for `cell` (whose netlist ports are `ports`)."""
    if not isinstance(router_seed, int) or isinstance(router_seed, bool):
        raise ParameterError(f"{cell}: router_seed={router_seed!r} must be an integer")
    if not isinstance(router_iterations, int) or isinstance(router_iterations, bool) or router_iterations < 1:
        raise ParameterError(f"{cell}: router_iterations={router_iterations!r} must be a positive integer")
    if not _number(router_pres_max) or router_pres_max <= 0:
        raise ParameterError(f"{cell}: router_pres_max={router_pres_max!r} must be a positive number "
                             "(the cap of the router's present-sharing price)")
    if not _number(router_hist_step) or router_hist_step < 0:
        raise ParameterError(f"{cell}: router_hist_step={router_hist_step!r} must be a number >= 0 "
                             "(the history price a shared node earns per round)")
    if access_ports is None:
        return
    if not isinstance(access_ports, list) or not all(isinstance(p, str) for p in access_ports):
        raise ParameterError(f"{cell}: access_ports={access_ports!r} must be a list of port names")
    twice = sorted({p for p in access_ports if access_ports.count(p) > 1})
    if twice:
        raise ParameterError(f"{cell}: access_ports names {twice} more than once")
    signal = [p for p in ports if p not in SUPPLIES]
    bad = [p for p in access_ports if p not in signal]
    if bad:
        raise ParameterError(f"{cell}: access_ports {bad} are not signal ports of the cell ({signal})")


def assemble(netlist: Path, cell: str, *, tries: int = 400, seed: int = 1, max_attempts: int = 4,
             max_spacers: int = 8, iterations: int = 100, placement: list | None = None,
             max_sites: int | None = None, port_via: bool = False, router_seed: int = 7,
             access_ports: list[str] | None = None, pres_max: float = Router.PRES_MAX,
             hist_step: float = Router.HIST_STEP) -> Assembly:
    """Place and route `cell` from its LVS netlist; raises AssemblyError if no placement
    routes. With `placement` (a placement_record) only that placement is routed (widened
    by up to max_spacers routing slots where it fails; the build replays with none).

    With max_sites, placements (and spacer insertions) that would come out wider are not
    routed at all: the search spends its time only on what can meet the budget, and the
    `max_attempts` placements tried are the cheapest of those that fit.

    With port_via every signal port net must have room for a Via1 (Router.via_spot): a port
    whose Metal1 is boxed in by other nets' Metal2 is routed again with a drawn Via1 and
    Metal2 landing (access_terminals), the block router's way in. Cells placed before this
    option (stored placements without it) replay unchanged.

    access_ports get an access terminal from the first routing pass (as port_via gives one
    to a boxed port after a pass); pres_max and hist_step are the router's prices
    (Router.PRES_MAX, Router.HIST_STEP), iterations its rounds, router_seed its net order."""
    ports, devices = read_netlist(netlist, cell)
    check_router_settings(cell, ports, access_ports, router_seed, iterations, pres_max, hist_step)
    if not devices:
        raise AssemblyError(f"{cell}: no devices to assemble")
    grid = _grid_for(devices, cell)
    errors = []
    limit = None if max_sites is None else max_gate_slots(grid, max_sites)
    if placement is not None:
        attempts = [(placement_from_record(placement, devices), 0)]
    else:
        found = order_columns(pair_columns(devices), tries, seed)
        if limit is not None:
            found = [pl for pl in found if len(pl.slots) <= limit]
            if not found:
                raise AssemblyError(f"{cell}: no placement of seed {seed} fits {max_sites} sites")
        attempts = [(pl, 0) for pl in found[:max_attempts]]
    while attempts:
        pl, spacers = attempts.pop(0)
        fixed, taps = _supply_straps(pl, grid)
        # ports given a drawn Via1 and Metal2 landing (access_ports, then port_via's finds)
        boxed: list[str] = list(access_ports or [])
        while True:
            terms = terminals(pl, grid, devices, ports)
            terms += access_terminals(grid, pl.n_slots, boxed, devices)
            router = Router(pl.n_slots, len(grid.tracks), fixed, grid.via_clear, pres_max, hist_step)
            routing, failed = router.route(terms, iterations=iterations, seed=router_seed)
            if failed is not None or not port_via:
                break
            asm, grown = _finish(pl, grid, terms, routing, router, fixed, taps, ports, cell)
            if not grown:
                break
            new = [p for p in boxed_ports(asm, ports, cell) if p not in boxed]
            if not new:
                return asm
            boxed += new
        if failed is not None and spacers < max_spacers and (limit is None or len(pl.slots) < limit):
            # widen the placement where the router fought most, and try it first
            attempts.insert(0, (with_spacer(pl, router.hot_slot()), spacers + 1))
        if failed is None:
            asm, grown = _finish(pl, grid, terms, routing, router, fixed, taps, ports, cell)
            if grown:
                return asm
            failed = small_m1(asm)[0][0]
        errors.append(failed)
    raise AssemblyError(f"{cell}: no routable placement (last failing nets: {errors[-5:]})")


def boxed_ports(asm: Assembly, ports: list[str], cell: str) -> list[str]:
    """Signal ports of a drawn assembly without Metal2 whose Metal1 has no room for a Via1
    where the block router looks for one (views.access.via_room, reachable)."""
    from .views.access import reachable, via_room
    ly = kdb.Layout()
    ly.dbu = DBU_UM
    canvas = Canvas(ly.create_cell(cell))
    m1 = draw(canvas, asm, ports)
    every = {lay: kdb.Region(canvas.cell.shapes(canvas.layer(lay))).merged()
             for lay in ("Metal1", "Metal2", "Via1")}
    out = []
    for p in ports:
        if p in SUPPLIES or p not in m1 or asm.routing.vias.get(p):
            continue
        own = m1[p]
        # the port has no via: every cut and all Metal2 belong to other nets
        m1_other = every["Metal1"] - every["Metal1"].interacting(own)
        if not reachable(own, via_room(own, m1_other, every["Metal2"], every["Via1"])):
            out.append(p)
    return out


def max_gate_slots(grid: Grid, max_sites: int) -> int:
    """Most gate slots (columns, breaks and spacers) whose cell fits max_sites (see _finish)."""
    site = tech().template.site_width
    # width = ceil((n_slots + 1) * hp / site) * site with n_slots = 2 * slots + 1
    n_slots = (max_sites * site) // grid.hp - 1
    return (n_slots - 1) // 2


def search(netlist: Path, cell: str, max_sites: int, seeds=range(1, 5), **kw) -> tuple[Assembly, int]:
    """Try seeds until a placement routes within max_sites; (assembly, seed) of the narrowest."""
    best = None
    for seed in seeds:
        try:
            asm = assemble(netlist, cell, seed=seed, max_sites=max_sites, **kw)
        except AssemblyError as exc:
            print(f"seed {seed}: {exc}")
            continue
        sites = asm.width // tech().template.site_width
        print(f"seed {seed}: {sites} sites")
        if best is None or asm.width < best[0].width:
            best = (asm, seed)
    if best is None or best[0].width > max_sites * tech().template.site_width:
        raise AssemblyError(f"{cell}: nothing routes within {max_sites} sites")
    return best


# ---- geometry -------------------------------------------------------------------------

def _contact_nodes(asm: Assembly) -> set:
    return {asm.routing.chosen[id(tm)] for tm in asm.terms
            if id(tm) in asm.routing.chosen and tm.kind != "access"}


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


def _m2_wires(asm: Assembly, net: str) -> kdb.Region:
    """Metal2 of one net as routed: wires and via landings with endcaps (M2.c1), merged."""
    t = tech()
    w = t.rule("Mn.a")
    reach = t.rule("V1.a") // 2 + um(M2_C1_ENDCAP_UM)
    g = asm.grid
    region = kdb.Region()
    for p, q in asm.routing.edges.get(net, ()):
        if p[2] != M2:
            continue
        x1, x2 = sorted((asm.x(p[0]), asm.x(q[0])))
        y1, y2 = sorted((g.tracks[p[1]], g.tracks[q[1]]))
        if y1 == y2:
            region.insert(kdb.Box(x1 - reach, y1 - w // 2, x2 + reach, y1 + w // 2))
        else:
            region.insert(kdb.Box(x1 - w // 2, y1 - reach, x1 + w // 2, y2 + reach))
    for s_, tr in asm.routing.vias.get(net, ()):
        x, y = asm.x(s_), g.tracks[tr]
        region.insert(kdb.Box(x - w // 2, y - reach, x + w // 2, y + reach))
    return region.merged()


def _stretch_candidates(poly: kdb.Polygon, limit: int):
    """Boxes that bring a Metal2 piece below Mn.d to the area, best first: along the
    piece's longer side, both ways evenly (the first, as drawn before other nets were
    looked at), then ever more one-sided down to one way only; then widened across (one
    side, the other, both) by grid steps up to Mn.b, each again with its length split."""
    t = tech()
    w, g = t.rule("Mn.a"), t.grid
    bb, c = poly.bbox(), poly.bbox().center()
    vertical = bb.height() >= bb.width()
    piece = kdb.Region(poly)

    def box(lo, hi, left, right):
        if vertical:
            return kdb.Box(c.x - w // 2 - left, bb.bottom - lo, c.x + w // 2 + right, bb.top + hi)
        return kdb.Box(bb.left - lo, c.y - w // 2 - right, bb.right + hi, c.y + w // 2 + left)

    def splits(total):
        half = total // 2
        yield half, total - half
        for k in range(g, half + 1, g):
            yield half - k, total - half + k
            yield half + k, total - half - k

    for extra in range(0, t.rule("Mn.b") + 1, g):
        sides = [(0, 0)] if not extra else \
            [(0, extra), (extra, 0)] + [(e, extra - e) for e in range(g, extra, g)]
        for left, right in sides:
            across = (piece + kdb.Region(box(0, 0, left, right))).merged().area() if extra else poly.area()
            missing = limit - across
            if missing <= 0:
                yield box(0, 0, left, right)
                continue
            grow = snap_up(int(-(-missing // (w + left + right))) // 2 + 1, g)
            for lo, hi in splits(2 * grow):
                yield box(lo, hi, left, right)


def m2_regions(asm: Assembly, nets=None, bounds: kdb.Box | None = None) -> dict[str, kdb.Region]:
    """Metal2 of each routed net: wires with via endcaps (M2.c1), each piece below the area
    rule Mn.d stretched to it.

    The stretch goes along the piece's run, both ways evenly where that keeps Mn.b from
    every other net's Metal2 (as routed, or as already stretched) and half Mn.b inside
    `bounds` (default: the cell's row; a mirrored neighbour keeps the other half); where it
    does not, one-sided or one way only, then widened across. Raises AssemblyError naming
    the net when no stretch keeps clear."""
    t = tech()
    space = t.rule("Mn.b")
    limit = t.rule_um("Mn.d") * 1e6
    nets = sorted(asm.routing.edges) if nets is None else list(nets)
    if bounds is None:
        bounds = kdb.Box(0, 0, asm.width, t.template.row_height)
    inside = bounds.enlarged(-(space // 2), -(space // 2))
    drawn = {net: _m2_wires(asm, net) for net in nets}
    for net in nets:
        others = kdb.Region()
        for o in nets:
            if o != net:
                others += drawn[o]
        others.merge()
        out = kdb.Region()
        for poly in drawn[net].each():
            out.insert(poly)
            if poly.area() >= limit:
                continue
            piece = kdb.Region(poly)
            for cand in _stretch_candidates(poly, limit):
                if not inside.contains(cand.p1) or not inside.contains(cand.p2):
                    continue
                added = kdb.Region(cand) - piece
                if not (added & others).is_empty():
                    continue
                if not added.separation_check(others, space).is_empty():
                    continue
                out.insert(cand)
                break
            else:
                c = poly.bbox().center()
                raise AssemblyError(f"Metal2 of net {net} at ({c.x / 1000:.3f}, {c.y / 1000:.3f}) um "
                                    "cannot grow to the area rule Mn.d keeping Mn.b from the other "
                                    "nets' Metal2: no room")
        drawn[net] = out.merged()
    return drawn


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
    """Lengthen each too-small Metal1 piece into free neighbouring nodes (along its track
    first, then across); False if a piece cannot grow to the area rule M1.d."""
    for _ in range(64):
        small = small_m1(asm)
        if not small:
            return True
        net, poly = small[0]
        box = poly.bbox()
        nodes = [(s, tr) for (s, tr), n in asm.routing.occ[M1].items()
                 if n == net and box.contains(kdb.Point(asm.x(s), asm.grid.tracks[tr]))]
        grown = False
        for (s, tr), (ds, dt) in itertools.product(nodes, ((1, 0), (-1, 0), (0, 1), (0, -1))):
            nxt = (s + ds, tr + dt)
            if router.free(asm.routing, *nxt, M1, net) and asm.routing.occ[M1].get(nxt) is None:
                router.occupy(asm.routing, net, [(s, tr, M1), (*nxt, M1)])
                grown = True
                break
        if not grown:
            return False
    return False


def close_notches(region: kdb.Region, space: int) -> kdb.Region:
    """Fill gaps narrower than `space` between pieces of one net (a DRC space rule does not
    know nets); other nets keep `space` from every piece, so they stay clear of the fill."""
    half = space // 2
    return region.merged().sized(half).sized(-half)


def draw(canvas: Canvas, asm: Assembly, ports: list[str]) -> dict[str, kdb.Region]:
    """Draw an assembled cell: row frame, Activ, poly, contacts, Metal1/Via1/Metal2, pins.
    Returns the Metal1 drawn per routed net."""
    t = canvas.t
    g = asm.grid
    tp = t.template
    a = t.rule("Cnt.a")
    pad = a + 2 * t.rule("Cnt.d")
    row_frame(canvas, asm.width * 0.001)
    # Activ per device; shared diffusion merges
    diff = _diff_nets(asm.placement)
    for i, col in enumerate(asm.placement.slots):
        x = asm.x(2 * i + 1)
        reach = g.hp + g.diff_half
        if col is SPACER:
            # the diffusion runs on under an empty slot when both sides are one net
            for row in ("n", "p"):
                left, right = diff.get((2 * i, row)), diff.get((2 * i + 2, row))
                if left is not None and left == right:
                    w = min(_widths(asm.placement, row)[2 * i], _widths(asm.placement, row)[2 * i + 2])
                    y0, y1 = (g.yn, g.yn + w) if row == "n" else (g.p_top - w, g.p_top)
                    canvas.box("Activ", x - reach, y0, x + reach, y1)
            continue
        if col is None:
            continue
        slots = asm.placement.slots
        for row, dev in (("n", col.n), ("p", col.p)):
            if dev is None:
                continue
            # where a narrower neighbour shares the diffusion, the wider Activ stops Gat.d
            # short of the neighbour's poly (it runs on above or below the narrower Activ)
            ends = []
            for j in (i - 1, i + 1):
                other = slots[j] if 0 <= j < len(slots) and real(slots[j]) else None
                od = (other.n if row == "n" else other.p) if other else None
                narrower = od is not None and od.w < dev.w
                ends.append(2 * g.hp - g.l // 2 - t.rule("Gat.d") if narrower else reach)
            y0, y1 = (g.yn, g.yn + dev.w) if row == "n" else (g.p_top - dev.w, g.p_top)
            canvas.box("Activ", x - ends[0], y0, x + ends[1], y1)
    # gates and pads
    pads = {}
    for tm in asm.terms:
        if tm.kind == "gate":
            pads[tm.info] = asm.routing.chosen[id(tm)][1]
    for i, col in enumerate(asm.placement.slots):
        if not real(col):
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
    for s, row, net in asm.supply_taps:
        x = asm.x(s)
        y = g.tracks[g.n_tracks[0]] if row == "n" else g.tracks[g.p_tracks[-1]]
        canvas.box("Cont", x - a // 2, y - a // 2, x + a // 2, y + a // 2)
        # end caps (M1.c1) sideways, as on every contact node; the strap runs to the rail
        e1 = t.rule("M1.c1")
        canvas.box("Metal1", x - a // 2 - e1, y - a // 2, x + a // 2 + e1, y + a // 2)
        if row == "n":
            canvas.box("Metal1", x - a // 2, 0, x + a // 2, y + a // 2)
        else:
            canvas.box("Metal1", x - a // 2, y - a // 2, x + a // 2, tp.row_height)
    # routed metal
    v = t.rule("V1.a")
    boxes_of = {net: m1_boxes(asm, net) for net in sorted(asm.routing.edges)}
    m1 = {net: close_notches(kdb.Region(boxes), t.rule("M1.b")) for net, boxes in boxes_of.items()}
    m1 = area_patches(m1, kdb.Region(canvas.cell.shapes(canvas.layer("Metal1"))))
    m2 = m2_regions(asm, list(boxes_of), kdb.Box(0, 0, asm.width, tp.row_height))
    for net, boxes in boxes_of.items():
        canvas.region("Metal1", m1[net])
        canvas.region("Metal2", close_notches(m2[net], t.rule("Mn.b")))
        for s, tr in sorted(asm.routing.vias.get(net, ())):
            x, y = asm.x(s), g.tracks[tr]
            canvas.box("Via1", x - v // 2, y - v // 2, x + v // 2, y + v // 2)
        if net in ports:
            # the pin is the Metal1 piece under the label (the centre of the net's longest
            # wire or pad); pieces joined to it only through Metal2 stay plain Metal1, as
            # one label per pin shape is what the LEF and LVS read
            c = max(boxes, key=lambda b: (b.width() * b.height(), b.left, b.bottom)).center()
            at = kdb.Region(kdb.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))
            # as rectangles: Magic makes a port only from a labelled rectangular pin shape
            for box in m1[net].interacting(at).decompose_trapezoids_to_region().each():
                canvas.cell.shapes(canvas.layer("Metal1.pin")).insert(box)
            canvas.text("Metal1.text", net, c.x, c.y)
    return m1


def area_patches(m1: dict[str, kdb.Region], fixed: kdb.Region) -> dict[str, kdb.Region]:
    """Metal1 of each net with every piece below M1.d widened off the grid into the room
    its neighbours leave (M1.b from all other metal, no part narrower than M1.a).

    The grid keeps tracks and slots apart for wires; a lone contact or via pad is smaller
    than M1.d but has room around it that the grid does not use. Raises AssemblyError
    naming the net when a piece cannot reach the area.
    """
    t = tech()
    limit = t.rule_um("M1.d") * 1e6
    space, half_w = t.rule("M1.b"), t.rule("M1.a") // 2
    out = {net: r.dup() for net, r in m1.items()}
    everything = fixed.dup()
    for r in out.values():
        everything += r
    everything.merge()
    for net in sorted(out):
        for poly in list(out[net].each()):
            if poly.area() >= limit:
                continue
            piece = kdb.Region(poly)
            keep = everything.not_interacting(piece).sized(space)
            for grow in range(t.grid * 8, t.rule("M1.b") + 1, t.grid * 8):
                cand = (piece.sized(grow) - keep).sized(-half_w).sized(half_w)
                cand = (cand.interacting(piece) + piece).merged()
                if cand.area() >= limit:
                    break
            else:
                c = poly.bbox().center()
                raise AssemblyError(f"Metal1 of net {net} at ({c.x / 1000:.3f}, {c.y / 1000:.3f}) um "
                                    f"stays below M1.d ({cand.area() / 1e6:.4f} um2): no room to grow")
            out[net] = (out[net] + cand).merged()
            everything = (everything + cand).merged()
    return out


def main(argv=None) -> int:
    """Search a placement for a cell from its schematic (or replay its stored one with
    --replay) and print it with the router settings it routes with, as the definition's
    parameters (the build replays them; searching takes minutes)."""
    import argparse
    import json
    import tempfile

    from .netlist import lvs_netlist
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("cell")
    ap.add_argument("--max-sites", type=int, required=True)
    ap.add_argument("--seeds", type=int, default=4)
    ap.add_argument("--first-seed", type=int, default=1)
    ap.add_argument("--attempts", type=int, default=4, help="placements routed per seed")
    ap.add_argument("--no-port-via", dest="port_via", action="store_false",
                    help="do not give every signal port a Via1/Metal2 access (placements stored "
                         "before the option)")
    ap.add_argument("--replay", action="store_true",
                    help="route the definition's stored placement (with up to --spacers routing "
                         "slots where it fails) instead of searching")
    ap.add_argument("--spacers", type=int, default=0, help="with --replay: most spacers to insert")
    ap.add_argument("--access-ports", default="",
                    help="ports (comma separated) given a Metal2 access terminal from the first pass")
    ap.add_argument("--router-seed", type=int, default=ROUTER_DEFAULTS["router_seed"])
    ap.add_argument("--router-iterations", type=int, default=ROUTER_DEFAULTS["router_iterations"])
    ap.add_argument("--router-pres-max", type=float, default=ROUTER_DEFAULTS["router_pres_max"])
    ap.add_argument("--router-hist-step", type=float, default=ROUTER_DEFAULTS["router_hist_step"])
    args = ap.parse_args(argv)
    repo = Path(__file__).resolve().parent.parent
    access = [p for p in args.access_ports.split(",") if p]
    router = {"router_seed": args.router_seed, "router_iterations": args.router_iterations,
              "router_pres_max": args.router_pres_max, "router_hist_step": args.router_hist_step}
    kw = dict(port_via=args.port_via, access_ports=access or None, router_seed=args.router_seed,
              iterations=args.router_iterations, pres_max=args.router_pres_max,
              hist_step=args.router_hist_step)
    try:
        with tempfile.TemporaryDirectory() as tmp:
            net = lvs_netlist(repo / "cells" / args.cell / f"{args.cell}.sch", tmp)
            if args.replay:
                stored = json.loads((repo / "cells" / args.cell / "definition.json").read_text())
                asm = assemble(net, args.cell, placement=stored["parameters"]["placement"],
                               max_spacers=args.spacers, max_sites=args.max_sites, **kw)
            else:
                asm, seed = search(net, args.cell, args.max_sites,
                                   seeds=range(args.first_seed, args.first_seed + args.seeds),
                                   max_attempts=args.attempts, **kw)
    except (AssemblyError, ParameterError) as exc:
        print(f"error: {exc}")
        return 1
    sites = asm.width // tech().template.site_width
    if sites > args.max_sites:
        print(f"error: {args.cell}: routes at {sites} sites, over --max-sites {args.max_sites}")
        return 1
    record = {"max_sites": sites, "placement": placement_record(asm.placement)}
    if args.port_via:
        record["port_via"] = True
    if access:
        record["access_ports"] = access
    for k, v in router.items():
        if v != ROUTER_DEFAULTS[k]:
            record[k] = v
    print(json.dumps(record))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
