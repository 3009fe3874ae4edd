"""Planted damage: copies of built artefacts broken on purpose, for the damage suite.

Every function here edits a *copy* (a GDS, LEF or Liberty text written into a folder the
caller owns) and returns a description of what it did, so that a check run on the copy
can be asked to fail and to name the fault. Nothing here touches build/, library/ or
cells/. Where a damage is placed is chosen by a ``random.Random`` the caller seeds
(``rng_for``: one stream per damage class and cell, so adding a cell moves no other
damage).

    python3 -m pytest -q tests/damage          # the suite (GT_DAMAGE_SEED=N for other places)

Classes (issue 7):

1. ``spacing``     a Metal1 or GatPoly bump that leaves a gap below M1.b / Gat.b;
2. ``contact``     every contact of one source/drain strip or gate poly removed;
3. ``swap``/``cut``  two input labels swapped / an inner Metal1 node cut in two;
4. ``lef_pin``     one LEF pin RECT moved off its Metal1 pin shape;
5. ``lib_delay``   one Liberty delay of the re-simulated arc halved;
6. ``kit_copy``    a kit cell of the same footprint renamed to the cell;
7. ``guard``       a declared guard ring removed, opened, left uncontacted or cut from its
                   rail (cells with "guard_rings" only).
"""
from __future__ import annotations

import itertools
import os
import random
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .tech import tech

SEED_ENV = "GT_DAMAGE_SEED"
# The seed every run uses unless GT_DAMAGE_SEED says otherwise: one commit is damaged the
# same way on every day and every machine.
DEFAULT_SEED = 20261216


def seed() -> int:
    """GT_DAMAGE_SEED if set (a whole number), else DEFAULT_SEED (printed by the suite)."""
    text = os.environ.get(SEED_ENV, "").strip()
    if not text:
        return DEFAULT_SEED
    try:
        return int(text)
    except ValueError:
        raise ValueError(f"{SEED_ENV}={text!r} is not a whole number") from None


def rng_for(base: int, klass: str, cell: str) -> random.Random:
    return random.Random(f"{base}:{klass}:{cell}")


class NotApplicable(Exception):
    """The damage class does not apply to this cell; the message says why."""


@dataclass
class Planted:
    what: str                    # human-readable: what was damaged where
    marker: kdb.Box | None = None  # layout damages: where the check should point (dbu)
    detail: dict | None = None   # class-specific facts the test compares with the check


def _um(v: int) -> str:
    return f"{v / 1000:g}"


def _box_um(b: kdb.Box) -> str:
    return f"({_um(b.left)}, {_um(b.bottom)})-({_um(b.right)}, {_um(b.top)}) um"


def _layer(ly: kdb.Layout, key: str) -> int:
    return ly.layer(*tech().layers[key])


def _region(ly: kdb.Layout, cell: kdb.Cell, key: str) -> kdb.Region:
    li = ly.find_layer(*tech().layers[key])
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


def load(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    """A layout with `cell` flattened (damage edits flat shapes)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")
    c.flatten(True)
    return ly, c


# ------------------------------------------------------------------ 1. spacing

SPACING = {"Metal1": "M1.b", "GatPoly": "Gat.b"}
WIDTH = {"Metal1": "M1.a", "GatPoly": "Gat.a"}


def spacing_candidates(ly, cell, key):
    """[(edge A, edge B, gap, overlap lo, hi)]: facing edges of two shapes on `key`
    with nothing between them, far enough apart and long enough to bump into."""
    t = tech()
    rule, width = t.rule(SPACING[key]), t.rule(WIDTH[key])
    reg = _region(ly, cell, key).merged()
    if reg.is_empty():
        return []
    out = []
    for reach in (rule + 1000, cell.bbox().height() + cell.bbox().width()):
        eps = reg.space_check(reach, False, kdb.Metrics.Projection)
        for ep in eps.each():
            a, b = ep.first, ep.second
            if a.dx() == 0 and b.dx() == 0:       # vertical edges: gap along x
                lo = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
                hi = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
                gap = abs(a.p1.x - b.p1.x)
            elif a.dy() == 0 and b.dy() == 0:
                lo = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
                hi = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
                gap = abs(a.p1.y - b.p1.y)
            else:
                continue
            if hi - lo >= width and gap > rule:
                out.append((a, b, gap, lo, hi))
        if out:
            break
    out.sort(key=lambda c: (str(c[0]), str(c[1])))
    return out


def spacing_cut(gds: Path, cell: str, out: Path, rng: random.Random) -> Planted:
    """Bump one shape towards a neighbour until the gap is 20 nm below the rule."""
    ly, c = load(gds, cell)
    keys = [k for k in SPACING if spacing_candidates(ly, c, k)]
    if not keys:
        raise NotApplicable("no two facing Metal1 or GatPoly shapes")
    key = rng.choice(keys)
    a, b, gap, lo, hi = rng.choice(spacing_candidates(ly, c, key))
    t = tech()
    rule = t.rule(SPACING[key])
    target = rule - 4 * t.grid                     # 20 nm below the rule on the 5 nm grid
    grow = gap - target
    if a.dx() == 0:
        x, sx = a.p1.x, (1 if b.p1.x > a.p1.x else -1)
        bump = kdb.Box(min(x, x + sx * grow), lo, max(x, x + sx * grow), hi)
        gapbox = kdb.Box(min(x + sx * grow, b.p1.x), lo, max(x + sx * grow, b.p1.x), hi)
    else:
        y, sy = a.p1.y, (1 if b.p1.y > a.p1.y else -1)
        bump = kdb.Box(lo, min(y, y + sy * grow), hi, max(y, y + sy * grow))
        gapbox = kdb.Box(lo, min(y + sy * grow, b.p1.y), hi, max(y + sy * grow, b.p1.y))
    c.shapes(_layer(ly, key)).insert(bump)
    ly.write(str(out))
    return Planted(f"{key} bump {_box_um(bump)}: gap {_um(target)} um < {SPACING[key]} "
                   f"{_um(rule)} um (was {_um(gap)})", gapbox, {"rule": SPACING[key]})


def lyrdb_counts(lyrdb: str, box: kdb.Box, dbu: float = 0.001) -> dict[str, int]:
    """{rule: number of markers} of a DRC report, counting the markers that touch `box` (dbu)."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(lyrdb)
    target = box.to_dtype(dbu).enlarged(0.01, 0.01)
    out: dict[str, int] = {}
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        for v in item.each_value():
            for getter in ("edge_pair", "polygon", "box", "edge"):
                if getattr(v, f"is_{getter}")():
                    g = getattr(v, getter)()
                    if g is not None and (g.bbox().overlaps(target) or g.bbox().touches(target)):
                        out[rule] = out.get(rule, 0) + 1
                    break
    return out


# ------------------------------------------------------------------ 2. contact

def _nodes(ly, cell):
    """Conductors a contact lands on: source/drain strips (Activ minus GatPoly, beside a
    gate) and gate polygons; [(kind, polygon)]. Tie strips (no gate) are left out."""
    poly = _region(ly, cell, "GatPoly").merged()
    act = _region(ly, cell, "Activ").merged()
    sd = (act - poly).merged()
    nodes = [("source/drain strip", p) for p in sd.each()
             if not kdb.Region(p).sized(5).interacting(poly & act).is_empty()]
    nodes += [("gate poly", p) for p in poly.each()]
    return nodes


def contact_removed(gds: Path, cell: str, out: Path, rng: random.Random) -> Planted:
    """Remove every contact of one node (its only connection to Metal1)."""
    ly, c = load(gds, cell)
    cont_li = _layer(ly, "Cont")
    metal = _region(ly, c, "Metal1").merged()
    cont = _region(ly, c, "Cont")
    elsewhere = _region(ly, c, "Via1") + _region(ly, c, "Metal1.pin")
    cands = []
    for kind, p in _nodes(ly, c):
        hits = [s for s in c.shapes(cont_li).each() if s.polygon.bbox().inside(p.bbox())
                and kdb.Region(p).covering(kdb.Region(s.polygon)).count()]
        if not hits:
            continue
        mine = kdb.Region([s.polygon for s in hits])
        landing = metal.interacting(mine)
        # the contacts must be the node's link to something: their Metal1 reaches another
        # contact, a via or a pin (a dangling pad over a series node links nothing)
        if not (cont.interacting(landing) - mine).is_empty() or not elsewhere.interacting(landing).is_empty():
            cands.append((kind, p, hits))
    if not cands:
        raise NotApplicable("no device, so no circuit node: its only contacts are the rail ties, "
                            "which LVS does not compare (beside a device cell it still matches)")
    kind, p, hits = rng.choice(cands)
    for s in hits:
        c.shapes(cont_li).erase(s)
    ly.write(str(out))
    return Planted(f"{len(hits)} Cont of the {kind} at {_box_um(p.bbox())} removed", p.bbox())


# ------------------------------------------------------------------ 3. swap / cut

def _labels(ly, cell):
    li = ly.find_layer(*tech().layers["Metal1.text"])
    return [] if li is None else [s for s in cell.shapes(li).each() if s.is_text()]


def asymmetric_pairs(definition: dict) -> list[tuple[str, str]]:
    """Pairs of inputs whose exchange changes the cell's function (from its "liberty"
    section: every output function, three-state condition and ff/latch expression)."""
    from .views.characterize.logic import Expr
    lib = definition.get("liberty") or {}
    pins = lib.get("pins") or {}
    inputs = sorted(p for p, d in pins.items() if d.get("direction") == "input")
    texts = [d[k] for d in pins.values() for k in ("function", "three_state") if d.get(k)]
    for group in ("ff", "latch"):
        g = lib.get(group) or {}
        texts += [v for k, v in g.items() if k != "state" and isinstance(v, str)]
    exprs = [Expr(t) for t in texts]
    names = sorted(set(inputs) | {n for e in exprs for n in e.names})
    out = []
    for a, b in itertools.combinations(inputs, 2):
        for bits in itertools.product((0, 1), repeat=len(names)):
            env = dict(zip(names, bits))
            swapped = dict(env, **{a: env[b], b: env[a]})
            if any(e(env) != e(swapped) for e in exprs):
                out.append((a, b))
                break
    return out


def inputs_swapped(gds: Path, cell: str, out: Path, rng: random.Random, definition: dict) -> Planted:
    pairs = asymmetric_pairs(definition)
    if not pairs:
        ins = [p for p, k in definition.get("pins", {}).items() if k in ("input", "clock")]
        raise NotApplicable(f"{len(ins)} input{'s' if len(ins) != 1 else ''}: no pair to swap"
                            if len(ins) < 2 else "every input pair is symmetric")
    a, b = rng.choice(pairs)
    ly, c = load(gds, cell)
    texts = {s.text_string: s for s in _labels(ly, c) if s.text_string in (a, b)}
    if set(texts) != {a, b}:
        raise ValueError(f"{cell}: labels {a}/{b} not both in the layout")
    texts[a].text_string, texts[b].text_string = b, a
    ly.write(str(out))
    return Planted(f"input labels {a} and {b} swapped", detail={"pins": (a, b)})


class _Graph:
    """Conductors of a flat cell and what joins them (Cont: Metal1 to Activ piece or
    GatPoly; Via1: Metal1 to Metal2), with one Metal1 polygon left out: components of
    everything else, so that the two halves of a cut through that polygon can be asked
    whether anything else still joins them."""

    def __init__(self, ly, cell, skip: kdb.Polygon):
        poly = _region(ly, cell, "GatPoly").merged()
        act = _region(ly, cell, "Activ").merged()
        self.cont = _region(ly, cell, "Cont")
        self.via = _region(ly, cell, "Via1")
        m1 = [p for p in _region(ly, cell, "Metal1").merged().each() if p != skip]
        self.lower = list((act - poly).merged().each()) + list(poly.each())   # under Cont
        m2 = list(_region(ly, cell, "Metal2").merged().each())                # over Via1
        n1, nl = len(m1), len(self.lower)
        self.m2_base = n1 + nl
        parent = list(range(n1 + nl + len(m2)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i
        self.find = find
        for i, m in enumerate(m1):
            rm = kdb.Region(m)
            for j in self._touch(self.cont, rm, self.lower):
                parent[find(i)] = find(n1 + j)
            for j in self._touch(self.via, rm, m2):
                parent[find(i)] = find(self.m2_base + j)
        self.n1, self.m2 = n1, m2

    @staticmethod
    def _touch(cuts: kdb.Region, metal: kdb.Region, others) -> list[int]:
        cs = cuts.interacting(metal)
        if cs.is_empty():
            return []
        return [j for j, o in enumerate(others) if not cs.interacting(kdb.Region(o)).is_empty()]

    def components(self, half: kdb.Region) -> set[int]:
        """Components reached by one half (Metal1) through its contacts and vias."""
        out = {self.find(self.n1 + j) for j in self._touch(self.cont, half, self.lower)}
        out |= {self.find(self.m2_base + j) for j in self._touch(self.via, half, self.m2)}
        return out


def inner_node_cut(gds: Path, cell: str, out: Path, rng: random.Random) -> Planted:
    """Cut a Metal1 node that carries no pin across, so that nothing else (diffusion,
    poly, another Metal1 shape, Metal2) joins the two halves: one slice of M1.b removed."""
    ly, c = load(gds, cell)
    t = tech()
    metal = _region(ly, c, "Metal1").merged()
    pins = _region(ly, c, "Metal1.pin")
    cont = _region(ly, c, "Cont") + _region(ly, c, "Via1")
    inner = metal.not_interacting(pins)
    slice_w = t.rule("M1.b")
    cands = []
    for poly in inner.each():
        graph = _Graph(ly, c, poly)
        for part in poly.decompose_trapezoids(kdb.Polygon.TD_simple):
            b = part.bbox()
            horizontal = b.width() >= b.height()
            length = b.width() if horizontal else b.height()
            lo = (b.left if horizontal else b.bottom)
            for pos in range(lo + slice_w, lo + length - 2 * slice_w + 1, t.grid * 4):
                cut = (kdb.Box(pos, b.bottom, pos + slice_w, b.top) if horizontal
                       else kdb.Box(b.left, pos, b.right, pos + slice_w))
                rest = (kdb.Region(poly) - kdb.Region(cut)).merged()
                if rest.count() < 2 or not cont.interacting(kdb.Region(cut)).is_empty():
                    continue
                sets = [graph.components(kdb.Region(p)) for p in rest.each()]
                if all(sets) and all(not (x & y) for x, y in itertools.combinations(sets, 2)):
                    cands.append(cut)
    if not cands:
        raise NotApplicable("no inner Metal1 node (every Metal1 shape is a pin or a rail)")
    cut = rng.choice(sorted(set(cands), key=lambda b: (b.left, b.bottom, b.right, b.top)))
    li = _layer(ly, "Metal1")
    cut_metal = (kdb.Region(c.shapes(li)) - kdb.Region(cut)).merged()
    c.shapes(li).clear()
    c.shapes(li).insert(cut_metal)
    ly.write(str(out))
    return Planted(f"inner Metal1 node cut at {_box_um(cut)}", cut)


# ------------------------------------------------------------------ 4. LEF pin

_RECT = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;")


def lef_pin_moved(lef_text: str, cell: str, rng: random.Random) -> tuple[str, Planted]:
    """Move one RECT of one pin of MACRO `cell` by its own size plus 0.2 um."""
    start = lef_text.index(f"MACRO {cell}\n")
    end = lef_text.index(f"END {cell}\n", start)
    pins = list(re.finditer(r"  PIN (\S+)\n.*?  END \1\n", lef_text[start:end], re.S))
    if not pins:
        raise NotApplicable("no PIN in the LEF macro")
    m = rng.choice(pins)
    pin = m.group(1)
    rects = list(_RECT.finditer(m.group(0)))
    r = rng.choice(rects)
    x1, y1, x2, y2 = (float(v) for v in r.groups())
    if rng.random() < 0.5:
        d = round((x2 - x1) + 0.2, 3) * rng.choice((-1, 1))
        new = (x1 + d, y1, x2 + d, y2)
    else:
        d = round((y2 - y1) + 0.2, 3) * rng.choice((-1, 1))
        new = (x1, y1 + d, x2, y2 + d)
    rect = "RECT " + " ".join(f"{v:.3f}".rstrip("0").rstrip(".") for v in new) + " ;"
    at = start + m.start() + r.start()
    text = lef_text[:at] + rect + lef_text[at + len(r.group(0)):]
    return text, Planted(f"LEF pin {pin}: {r.group(0)[:-2]} -> {rect[:-2]}", detail={"pin": pin})


# ------------------------------------------------------------------ 5. Liberty delay

def _block_end(text: str, open_at: int) -> int:
    """Index just past the '}' closing the '{' at or after open_at."""
    i = text.index("{", open_at)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return j + 1
    raise ValueError("unbalanced braces")


def lib_delay_halved(lib_text: str, cell: str, rel: str, out_pin: str, ttype: str,
                     dirs: list[str], row: int, rng: random.Random) -> tuple[str, Planted]:
    """Halve one value cell_<dir>[row][j] of the timing group rel -> out_pin."""
    c0 = lib_text.index(f"cell ({cell})")
    c1 = _block_end(lib_text, c0)
    p0 = lib_text.index(f"pin ({out_pin})", c0)
    p1 = _block_end(lib_text, p0)
    if p0 > c1:
        raise ValueError(f"{cell}: no pin {out_pin}")
    pos = p0
    while True:
        t0 = lib_text.index("timing ()", pos)
        if t0 > p1:
            raise ValueError(f"{cell}: no timing {rel}->{out_pin} {ttype}")
        t1 = _block_end(lib_text, t0)
        block = lib_text[t0:t1]
        if f'related_pin : "{rel}";' in block and f"timing_type : {ttype};" in block:
            break
        pos = t1
    d = rng.choice(sorted(dirs))
    g0 = lib_text.index(f"cell_{d} (", t0)
    v0 = lib_text.index("values (", g0)
    v1 = lib_text.index(");", v0)
    rows = list(re.finditer(r'"([^"]*)"', lib_text[v0:v1]))
    r = rows[row]
    nums = r.group(1).split(", ")
    j = rng.randrange(len(nums))
    old = float(nums[j])
    nums[j] = f"{old / 2:.5f}"
    a, b = v0 + r.start(1), v0 + r.end(1)
    text = lib_text[:a] + ", ".join(nums) + lib_text[b:]
    return text, Planted(f"{cell} {rel}->{out_pin} cell_{d}[{row}][{j}] {old:.5f} -> {nums[j]} ns",
                         detail={"key": f"cell_{d}[{row}][{j}]"})


# ------------------------------------------------------------------ 6. kit copy

def kit_cell_renamed(kit_gds: str, gds: Path, cell: str, out: Path, rng: random.Random) -> Planted:
    """A kit cell with the same prBoundary size as `cell`, written as `cell`."""
    from .verify.context import PR_BOUNDARY, pr_box, read_layout
    ours = read_layout(str(gds))
    box = pr_box(ours, ours.cell(cell).cell_index())
    kit = read_layout(kit_gds)
    pr = kit.find_layer(*PR_BOUNDARY)
    framed = {k.name: k.bbox_per_layer(pr) for k in kit.each_cell()}
    framed = {n: kb for n, kb in framed.items() if not kb.empty()}
    same = sorted(n for n, kb in framed.items() if (kb.width(), kb.height()) == (box.width(), box.height()))
    note = ""
    if not same:      # the sneaky case is a copy of the same footprint; else any kit cell
        same = sorted(framed)
        note = f" (no kit cell is {_um(box.width())} um wide)"
    name = rng.choice(same)
    ly = kdb.Layout()
    ly.dbu = kit.dbu
    ly.create_cell(cell).copy_tree(kit.cell(name))
    ly.write(str(out))
    return Planted(f"kit {name} renamed {cell}{note}", detail={"kit": name})


def side_by_side(parts: list[tuple[Path, str]], out: Path, top: str = "damage_all",
                 gap: int = 40000) -> dict[str, kdb.Trans]:
    """Write the cells `parts` [(gds, cell)] flat into one top cell, left to right with
    `gap` dbu (40 um: beyond every interaction distance of the deck, latch-up included)
    between them, so that one DRC run checks them all. Returns {cell: its placement}."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    t = ly.create_cell(top)
    x, where = 0, {}
    for gds, name in parts:
        src = kdb.Layout()
        src.read(str(gds))
        sc = src.cell(name)
        c = ly.create_cell(name)
        c.copy_tree(sc)
        box = c.bbox()
        tr = kdb.Trans(x - box.left, 0)
        t.insert(kdb.CellInstArray(c.cell_index(), tr))
        where[name] = tr
        x += box.width() + gap
    t.flatten(True)
    ly.write(str(out))
    return where


# ------------------------------------------------------------------ 7. guard rings

GUARD_DAMAGES = ("removed", "opened", "uncontacted", "untied")


def _rings_of(ly, cell, ring: dict) -> list[kdb.Region]:
    """The Activ polygons of a declared ring kind (one per row in a double-height cell),
    found as gamma_tally.verify.guard finds them."""
    from .verify.guard import check_declaration
    r = check_declaration([ring])[0]
    act = _region(ly, cell, "Activ").merged()
    psd, nwell, poly = (_region(ly, cell, k) for k in ("pSD", "NWell", "GatPoly"))
    tie = ((act & psd) - nwell) if r["kind"] == "ptap" else ((act & nwell) - psd)
    tie -= poly
    gates = act & poly
    inside = (gates - nwell) if r["encloses"] == "nmos" else (gates & nwell)
    out = []
    for p in tie.merged().each():
        holes = kdb.Region()
        for h in range(p.holes()):
            holes.insert(kdb.Polygon(list(p.each_point_hole(h))))
        if not holes.is_empty() and not (inside & holes).is_empty():
            out.append(act.interacting(kdb.Region(p)))
    if not out:
        raise NotApplicable(f"no closed {r['kind']} ring around the {r['encloses']} to damage")
    return out


def _rails(ly, cell) -> kdb.Region:
    """The tie strips under the rails: Activ crossing the cell's full width at its edges."""
    bb = cell.bbox()
    act = _region(ly, cell, "Activ").merged()
    t = tech().template
    out = kdb.Region()
    for y in range(0, bb.top + 1, t.row_height):
        out += act & kdb.Region(kdb.Box(bb.left, y - t.tap_half_height, bb.right, y + t.tap_half_height))
    return out


def guard_ring_damaged(gds: Path, cell: str, out: Path, rng: random.Random, ring: dict, how: str) -> Planted:
    """A copy of `cell` with one declared guard ring damaged:

    removed      the ring's Activ (sides and far side; the rails' own tie strips stay) and
                 everything on it (contacts) taken out;
    opened       a gap of 2 x Act.b cut through one side of the ring (Activ and contacts);
    uncontacted  every contact on the ring away from the rails removed;
    untied       the ring's Metal1 cut from the rail: Metal1 over the ring away from the rails
                 removed, a bare pad left on each contact.
    """
    if how not in GUARD_DAMAGES:
        raise ValueError(f"how={how!r} is not one of {GUARD_DAMAGES}")
    ly, c = load(gds, cell)
    t = tech()
    decl = ring
    ring = rng.choice(_rings_of(ly, c, decl))
    rails = _rails(ly, c)
    body = ring - rails.sized(t.rule("Act.b"))          # the ring away from the rail strips
    li = {k: _layer(ly, k) for k in ("Activ", "Cont", "Metal1")}

    def replace(key, region):
        c.shapes(li[key]).clear()
        c.shapes(li[key]).insert(region)

    act, cont, m1 = (_region(ly, c, k) for k in ("Activ", "Cont", "Metal1"))
    if how == "removed":
        replace("Activ", act - body)
        replace("Cont", cont - cont.interacting(body))
        marker = body.bbox()
        what = f"{ring_kind(decl)} ring removed at {_box_um(marker)}"
    elif how == "opened":
        pieces = [p.bbox() for p in body.merged().each()]
        side = rng.choice(sorted(pieces, key=lambda b: (b.left, b.bottom)))
        gap = 2 * t.rule("Act.b")
        if side.width() >= side.height():
            x = side.left + rng.randrange(side.width() // 4, 3 * side.width() // 4)
            cut = kdb.Box(x - gap // 2, side.bottom - 10, x + gap // 2, side.top + 10)
        else:
            y = side.bottom + rng.randrange(side.height() // 4, 3 * side.height() // 4)
            cut = kdb.Box(side.left - 10, y - gap // 2, side.right + 10, y + gap // 2)
        replace("Activ", act - kdb.Region(cut))
        replace("Cont", cont - cont.interacting(kdb.Region(cut)))
        marker = cut
        what = f"{ring_kind(decl)} ring opened at {_box_um(cut)}"
    elif how == "uncontacted":
        gone = cont.interacting(body)
        replace("Cont", cont - gone)
        marker = gone.bbox()
        what = f"{ring_kind(decl)} ring: {gone.count()} contacts removed at {_box_um(marker)}"
    else:
        keep = cont.interacting(body).sized(t.rule("M1.c1"))
        replace("Metal1", (m1 - body) + keep)
        marker = body.bbox()
        what = f"{ring_kind(decl)} ring Metal1 cut from its rail at {_box_um(marker)}"
    ly.write(str(out))
    return Planted(what, marker=marker, detail={"how": how})


def ring_kind(ring: dict) -> str:
    return f"{ring.get('kind')} ({ring.get('encloses', '')}, {ring.get('rail')})"
