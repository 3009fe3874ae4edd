"""Flip-flop template (family ``flop_template``): a flop drawn from its hand floorplan the
way the kit draws its flops, Metal1 and poly only, no Metal2 and no Via1 inside the cell.

The floorplan, ``cells/<cell>/floorplan.txt``, is a stick diagram on a fixed grid, written
per function block in a fixed order: clock inverters, input logic, master, slave, output.
Columns are half a contacted gate pitch apart (a gate, then a diffusion, then a gate ...);
each row of text is one layer at one height ("level"):

    rT  Metal1 track and poly run between the PMOS row and the VDD tie
    P   PMOS row: diffusion (df), gates (po), contacts and straps (m1)
    g4 .. g1  tracks in the gap between the rows (Metal1 wires, poly jogs, poly contacts)
    N   NMOS row
    rB  Metal1 track and poly run between the NMOS row and the VSS tie

NMOS and PMOS rows are independent chains (their own diffusion sharing and breaks);
gates jog in the gap; the clock phases may run as poly along rT/rB. Characters are net
letters (the floorplan's legend names them); "." is empty. In a df row an upper-case
letter is a contacted diffusion of that net, a lower-case letter an uncontacted one, "|"
a gate (its net is the po row's letter in that column). In a po row an upper-case letter
is a poly contact. Diffusion contacts, supply straps to the rails and the Metal1 under
every contact are implied. Same letters next to each other (across or up and down) are
joined on their layer.

Every size comes from gamma_tally.tech: the column pitch (Gat.a + 2 Cnt.f + Cnt.a) / 2,
the rows' and tracks' heights from the rails, ties, poly runs and the contact rules, the
finger widths from the schematic. Before anything is drawn the floorplan is checked
against the schematic (every device, width and net, each net one connected piece) and
against the grid's spacing (different nets on neighbouring nodes); a violation is a
ParameterError naming the block, level and column.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..primitives import Canvas, ParameterError, row_frame
from ..tech import snap_up, tech

CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"

BLOCKS = ("clock", "input", "master", "slave", "output")  # drawn left to right, in this order
GAP = ("g1", "g2", "g3", "g4")  # tracks between the rows: Metal1 wires, poly jogs, poly contacts
LEVELS = ("rB", "N") + GAP + ("P", "rT")  # bottom up
LAYERS = ("m1", "po", "df")
EMPTY = "."
GATE = "|"
VSS, VDD = "0", "1"
TIED = "="  # a source tied to its row's rail through Activ into the tie under the rail (no contact)


@dataclass(frozen=True)
class Frame:
    """The template's heights and pitch in dbu, derived from the kit's rules."""

    hp: int  # column pitch: half a contacted gate pitch
    l: int  # gate length
    y_m1: dict  # level -> Metal1 track centre
    y_po: dict  # level -> poly centre line
    yn: int  # NMOS Activ bottom (every NMOS finger starts here)
    yp: int  # PMOS Activ top (every PMOS finger ends here)
    cap: int  # Gat.c: poly end cap past Activ
    diff_end: int  # Activ past a contacted end column's centre


def frame(wn_min: int, wp_min: int, l: int) -> Frame:
    """Heights of the rows, tracks and runs for the narrowest NMOS/PMOS fingers (dbu)."""
    t = tech()
    tp = t.template
    r = t.rule
    a, w1, s1 = r("Cnt.a"), r("M1.a"), r("M1.b")
    hp = (l + 2 * r("Cnt.f") + a) // 2
    if hp % t.grid:
        raise ParameterError(f"column pitch {hp} nm is off the {t.grid} nm grid")
    # bottom: VSS tie Activ, poly run (Gat.d from the tie), other gates end Gat.b above it
    run_b = tp.tap_half_height + r("Gat.d") + l // 2
    rail_space = max(s1, r("M1.e"))  # the rails are wide lines (M1.e)
    m1_b = tp.rail_half_width + rail_space + w1 // 2
    yn = max(run_b + l // 2 + r("Gat.b") + r("Gat.c"),
             m1_b + w1 // 2 + s1 - r("Cnt.c"),  # a contact's Metal1 clear of the rB track
             tp.psd_tap[2] + r("pSD.d"))
    h = tp.row_height
    run_t = h - tp.tap_half_height - r("Gat.d") - l // 2
    m1_t = h - tp.rail_half_width - rail_space - w1 // 2
    yp = min(run_t - l // 2 - r("Gat.b") - r("Gat.c"),
             m1_t - w1 // 2 - s1 + r("Cnt.c"))
    if yp - wp_min < max(tp.nwell_bottom + r("NW.c"), tp.psd_pmos[1] + r("pSD.c")):
        raise ParameterError("the PMOS row does not fit inside the NWell template (NW.c)")
    yN = yn + r("Cnt.c") + a // 2
    yP = yp - r("Cnt.c") - a // 2
    # gap tracks: a poly contact on the outer ones keeps Cnt.e from the narrowest fingers;
    # evenly spread in between (at least the Metal1 pitch; at 0.40 um a contact also
    # keeps Gat.b from poly on the tracks above and below)
    reach = a // 2 + r("Cnt.e")
    lo, hi = yn + wn_min + reach, yp - wp_min - reach
    step = ((hi - lo) // (len(GAP) - 1) // t.grid) * t.grid
    if step < w1 + s1 or lo - yN < a // 2 + s1 + w1 // 2 or yP - hi < a // 2 + s1 + w1 // 2:
        raise ParameterError(f"the gap between the rows holds fewer than {len(GAP)} tracks (M1.a, M1.b, Cnt.e)")
    gaps = {g: lo + k * step for k, g in enumerate(GAP)}
    y_m1 = {"rB": m1_b, "N": yN, **gaps, "P": yP, "rT": m1_t}
    y_po = {"rB": run_b, "N": yN, **gaps, "P": yP, "rT": run_t}
    return Frame(hp=hp, l=l, y_m1=y_m1, y_po=y_po, yn=yn, yp=yp, cap=r("Gat.c"),
                 diff_end=a // 2 + r("Cnt.c"))


def frame_for(fingers: dict) -> Frame:
    """The frame of a floorplan's fingers ({(row, col): schematic Device}): one gate length,
    the narrowest NMOS and PMOS widths."""
    lengths = {d.l for d in fingers.values()}
    if len(lengths) != 1:
        raise ParameterError(f"the template draws one gate length, the schematic has {sorted(lengths)}")
    return frame(min(d.w for (r, _), d in fingers.items() if r == "N"),
                 min(d.w for (r, _), d in fingers.items() if r == "P"), lengths.pop())


def column_x(f: Frame, width: int) -> list:
    """x of every column (dbu): half a contacted gate pitch apart, the first one that far
    from the cell's left edge (Act.b/2 past a contact's Activ)."""
    return [f.hp * (c + 1) for c in range(width)]


# ---- the floorplan text -------------------------------------------------------------------

@dataclass
class Floorplan:
    nets: dict  # letter -> net name
    pins: list  # signal pin nets (schematic names)
    grid: dict  # (level, layer) -> list of chars, whole cell
    blocks: list  # (name, first column, width)
    width: int  # columns

    def at(self, level: str, layer: str, col: int) -> str:
        row = self.grid.get((level, layer))
        return row[col] if row is not None and 0 <= col < self.width else EMPTY


_ROW = re.compile(r"^(" + "|".join(LEVELS) + r")\s+(m1|po|df)\s+\|(.*)\|\s*$")


def read_floorplan(text: str, where: str = "floorplan") -> Floorplan:
    """Parse a floorplan (module docstring); raises ParameterError naming the line."""
    nets, pins, blocks = {}, [], []
    rows: dict = {}
    current = None
    width = 0
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].rstrip()
        if not line.strip():
            continue
        if line.startswith("nets:"):
            for item in line[5:].split():
                k, _, v = item.partition("=")
                if len(k) != 1 or not v or k.lower() != k or k == EMPTY:
                    raise ParameterError(f"{where}:{n}: net entry {item!r} is not letter=name")
                nets[k] = v
            continue
        if line.startswith("pins:"):
            pins = line[5:].split()
            continue
        m = re.match(r"^\[(\w+)\]$", line.strip())
        if m:
            if current is not None:
                blocks.append(current)
            current = (m.group(1), width, None, {})
            continue
        m = _ROW.match(line)
        if not m or current is None:
            raise ParameterError(f"{where}:{n}: not a floorplan row: {raw!r}")
        level, layer, chars = m.groups()
        key = (level, layer)
        if layer == "df" and level not in ("N", "P"):
            raise ParameterError(f"{where}:{n}: diffusion only in rows N and P")
        if key in current[3]:
            raise ParameterError(f"{where}:{n}: block {current[0]} has two {level} {layer} rows")
        if current[2] is None:
            current = (current[0], current[1], len(chars), current[3])
        if len(chars) != current[2]:
            raise ParameterError(f"{where}:{n}: block {current[0]} row {level} {layer} is "
                                 f"{len(chars)} columns, its first row {current[2]}")
        current[3][key] = chars
    if current is not None:
        blocks.append(current)
    names = [b[0] for b in blocks]
    if names != list(BLOCKS):
        raise ParameterError(f"{where}: blocks {names}, the template draws {list(BLOCKS)} in this order")
    order = {lv: k for k, lv in enumerate(LEVELS)}
    width = 0
    for name, _, w, brows in blocks:
        if w is None:
            raise ParameterError(f"{where}: block {name} has no rows")
        # rows in a fixed order (not a set's), so that checks meet problems in one order
        for key in sorted(set(rows) | set(brows), key=lambda k: (order[k[0]], LAYERS.index(k[1]))):
            rows.setdefault(key, EMPTY * width)
        for key in rows:
            rows[key] += brows.get(key, EMPTY * (w or 0))
        width += w or 0
    out_blocks, x = [], 0
    for name, _, w, _ in blocks:
        out_blocks.append((name, x, w))
        x += w
    grid = {k: list(rows[k]) for k in sorted(rows, key=lambda k: (order[k[0]], LAYERS.index(k[1])))}
    fp = Floorplan(nets={**nets, VSS: "VSS", VDD: "VDD"}, pins=pins, grid=grid, blocks=out_blocks, width=width)
    for (level, layer), row in grid.items():
        for c, ch in enumerate(row):
            if ch == EMPTY or (layer == "df" and ch in (GATE, TIED)):
                continue
            if ch.lower() not in nets and ch not in (VSS, VDD):
                raise ParameterError(f"{where}: {_where(fp, level, c)} {layer}: {ch!r} is no net of the legend")
            if ch.isupper() and layer == "po" and level not in GAP:
                raise ParameterError(f"{where}: {_where(fp, level, c)} po: a poly contact ({ch!r}) only "
                                     "fits on a gap track (Cnt.e from the ties and the rows)")
            if ch.isupper() and layer == "m1":
                raise ParameterError(f"{where}: {_where(fp, level, c)} m1: upper case means a contact "
                                     "only in df and po rows")
    if len(set(pins)) != len(pins):
        raise ParameterError(f"{where}: a pin is named twice in {pins}")
    return fp


def floorplan_path(cell: str) -> Path:
    return CELLS_DIR / cell / "floorplan.txt"


# ---- checks -------------------------------------------------------------------------------

def _where(fp: Floorplan, level: str, col: int) -> str:
    for name, x, w in fp.blocks:
        if x <= col < x + w:
            return f"block {name} {level} column {col - x} (cell column {col})"
    return f"{level} column {col}"


@dataclass(frozen=True)
class StickDevice:
    row: str  # "N" or "P"
    col: int
    gate: str
    left: str
    right: str


def diffusion_net(fp: Floorplan, row: str, col: int) -> str:
    """The net of a diffusion column (a tied column is its row's supply)."""
    ch = fp.at(row, "df", col)
    if ch == TIED:
        return "VSS" if row == "N" else "VDD"
    return fp.nets[ch.lower()]


def stick_devices(fp: Floorplan) -> list[StickDevice]:
    """The transistors the floorplan draws (one per gate column), nets by name."""
    out = []
    for row in ("N", "P"):
        df = fp.grid.get((row, "df"), [])
        for c, ch in enumerate(df):
            if ch != GATE:
                continue
            g = fp.at(row, "po", c)
            lt, rt = fp.at(row, "df", c - 1), fp.at(row, "df", c + 1)
            for what, v in (("gate", g), ("left diffusion", lt), ("right diffusion", rt)):
                if v in (EMPTY, GATE):
                    raise ParameterError(f"{_where(fp, row, c)}: a gate without its {what}")
            out.append(StickDevice(row, c, fp.nets[g.lower()], diffusion_net(fp, row, c - 1),
                                   diffusion_net(fp, row, c + 1)))
    return out


def match_schematic(fp: Floorplan, devices) -> dict:
    """Pair each gate column with a schematic finger (assembler.Device); returns
    {(row, col): Device}. Raises naming what is missing or left over."""
    kinds = {"N": "nmos", "P": "pmos"}
    pool = list(devices)
    out = {}
    for sd in stick_devices(fp):
        for k, d in enumerate(pool):
            if d.kind == kinds[sd.row] and d.g == sd.gate and {d.d, d.s} == {sd.left, sd.right}:
                out[(sd.row, sd.col)] = pool.pop(k)
                break
        else:
            raise ParameterError(f"{_where(fp, sd.row, sd.col)}: {kinds[sd.row]} gate {sd.gate} between "
                                 f"{sd.left} and {sd.right} is not in the schematic (or drawn twice)")
    if pool:
        raise ParameterError("schematic devices not in the floorplan: "
                             + ", ".join(f"{d.name} ({d.kind} G={d.g} {d.d}/{d.s})" for d in pool))
    return out


def complete(fp: Floorplan) -> None:
    """Add the implied Metal1: under every contact, and supply straps to the rails."""
    def put(level, c, ch, why):
        row = fp.grid.setdefault((level, "m1"), [EMPTY] * fp.width)
        if row[c] not in (EMPTY, ch):
            raise ParameterError(f"{_where(fp, level, c)}: Metal1 {row[c]!r} where {why} needs {ch!r}")
        row[c] = ch

    for row, rail in (("N", "rB"), ("P", "rT")):
        for c, ch in enumerate(fp.grid.get((row, "df"), [])):
            if ch.isupper() or ch in (VSS, VDD):
                put(row, c, ch.lower(), "a diffusion contact")
                if ch in (VSS, VDD):
                    if (ch == VSS) != (row == "N"):
                        raise ParameterError(f"{_where(fp, row, c)}: supply {ch} in the wrong row")
                    put(rail, c, ch, "the supply strap")
    for level in GAP:
        for c, ch in enumerate(fp.grid.get((level, "po"), [])):
            if ch.isalpha() and ch.isupper():
                put(level, c, ch.lower(), "a poly contact")


def check_spacing(fp: Floorplan) -> None:
    """Different nets on horizontally neighbouring nodes of a layer (closer than the rules
    allow at half a gate pitch); poly at a diffusion column of a row or a poly run across
    a tied source (a stray transistor). The poly contacts' rules are check_poly's."""
    for (level, layer), row in fp.grid.items():
        if layer == "df":
            continue
        for c in range(fp.width - 1):
            a, b = row[c].lower(), row[c + 1].lower()
            if EMPTY not in (a, b) and a != b:
                raise ParameterError(f"{_where(fp, level, c)}: {layer} of {fp.nets.get(a, a)} beside "
                                     f"{fp.nets.get(b, b)} one column apart")
    for row in ("N", "P"):
        for c in range(fp.width):
            p = fp.at(row, "po", c)
            if p != EMPTY and fp.at(row, "df", c) not in (GATE,) and fp.at(row, "df", c) != EMPTY:
                raise ParameterError(f"{_where(fp, row, c)}: poly over a diffusion column")
    for row, run in (("N", "rB"), ("P", "rT")):
        for c in range(fp.width):
            if fp.at(row, "df", c) == TIED and fp.at(run, "po", c) != EMPTY:
                raise ParameterError(f"{_where(fp, run, c)}: poly run across a tied source (a stray transistor)")


def check_poly(fp: Floorplan, fingers: dict, f: Frame) -> None:
    """The poly rules of the grid (PolyRules) on a complete floorplan."""
    rules = poly_rules(fp, fingers, f)

    def lv_at(level, dl):
        k = LEVELS.index(level) + dl
        return LEVELS[k] if 0 <= k < len(LEVELS) and LEVELS[k] in GAP else None

    for level in GAP:
        for c in range(fp.width):
            ch = fp.at(level, "po", c)
            if ch == EMPTY:
                continue
            net = ch.lower()
            where = _where(fp, level, c)
            if (level, c) in rules.blocked:
                raise ParameterError(f"{where}: poly too close to an Activ (Gat.d) or between two gates' end caps")
            if rules.only.get((level, c), net) != net:
                raise ParameterError(f"{where}: {fp.nets[net]} poly beside the end cap of a "
                                     f"{fp.nets[rules.only[(level, c)]]} gate (Gat.b)")
            if not ch.isupper():
                continue
            if (level, c) not in rules.pad_ok or rules.pad_only.get((level, c), net) != net:
                raise ParameterError(f"{where}: no room for a poly contact (Cnt.e from Activ, Gat.b from a gate)")
            for offsets, what in ((rules.pad_line, "poly"), (rules.pad_pad, "poly contact")):
                for dl, dc in offsets:
                    lv = lv_at(level, dl)
                    o = fp.at(lv, "po", c + dc) if lv else EMPTY
                    if o == EMPTY or o.lower() == net or (what == "poly contact" and not o.isupper()):
                        continue
                    raise ParameterError(f"{where}: poly contact too close to {fp.nets[o.lower()]} {what} (Gat.b)")


def connectivity(fp: Floorplan) -> dict:
    """Union of the floorplan's nodes per layer: {net letter: number of pieces}. Every
    net with Metal1 or poly must be one piece (supplies through their rails)."""
    parent = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    def union(a, b):
        parent[find(a)] = find(b)

    nodes = {}
    for (level, layer), row in fp.grid.items():
        if layer == "df":
            continue
        for c, ch in enumerate(row):
            if ch != EMPTY:
                nodes[(layer, level, c)] = ch.lower()
                find((layer, level, c))
    for (layer, level, c), net in nodes.items():
        k = LEVELS.index(level)
        for nb in ((layer, level, c + 1), (layer, LEVELS[k + 1], c) if k + 1 < len(LEVELS) else None):
            if nb is not None and nodes.get(nb) == net:
                union((layer, level, c), nb)
        if layer == "po" and level in GAP and fp.at(level, "po", c).isupper():
            union((layer, level, c), ("m1", level, c))
    for c in range(fp.width):
        if nodes.get(("m1", "rB", c)) == VSS:
            union(("m1", "rB", c), "rail0")
        if nodes.get(("m1", "rT", c)) == VDD:
            union(("m1", "rT", c), "rail1")
    # a gate joins nothing but its own poly (its diffusions are device terminals)
    pieces = {}
    for node, net in nodes.items():
        pieces.setdefault(net, set()).add(find(node))
    return {net: len(roots) for net, roots in pieces.items()}


def check_connected(fp: Floorplan) -> None:
    for net, n in sorted(connectivity(fp).items()):
        if n != 1:
            raise ParameterError(f"net {fp.nets[net]} is drawn in {n} pieces")
    for p in fp.pins:
        if p not in fp.nets.values():
            raise ParameterError(f"pin {p} is not a net of the legend")


# ---- drawing ------------------------------------------------------------------------------

def flop_template(canvas: Canvas, max_sites: int, cell: str = "") -> None:
    """Draw `cell` (default: the canvas cell's name) from cells/<cell>/floorplan.txt and its
    schematic; max_sites: the width budget (wider is an error)."""
    from ..assembler import read_netlist
    from ..netlist import lvs_netlist
    import tempfile

    name = cell or canvas.cell.name
    if not isinstance(max_sites, int) or isinstance(max_sites, bool) or max_sites < 1:
        raise ParameterError(f"{name}: max_sites={max_sites!r} must be a positive integer")
    path = floorplan_path(name)
    if not path.is_file():
        raise ParameterError(f"{name}: no floorplan {path}")
    fp = read_floorplan(path.read_text(), str(path.relative_to(CELLS_DIR.parent)))
    with tempfile.TemporaryDirectory() as tmp:
        ports, devices = read_netlist(lvs_netlist(CELLS_DIR / name / f"{name}.sch", tmp), name)
    missing = [p for p in ports if p not in ("VDD", "VSS") and p not in fp.pins]
    if missing:
        raise ParameterError(f"{name}: ports {missing} have no pin in the floorplan")
    extra = [p for p in fp.pins if p not in ports]
    if extra:
        raise ParameterError(f"{name}: pins {extra} are not ports of the schematic")
    # draw into a scratch cell and copy only a finished layout: an error late in drawing
    # (a Metal1 piece under M1.d) leaves the target cell untouched
    scratch_layout = kdb.Layout()
    scratch_layout.dbu = canvas.layout.dbu
    scratch = scratch_layout.create_cell(name)
    draw(Canvas(scratch), fp, devices, max_sites, name)
    canvas.cell.copy_tree(scratch)


def draw(canvas: Canvas, fp: Floorplan, devices, max_sites: int, name: str) -> None:
    """Check the floorplan against the schematic and the grid, then draw it."""
    fingers = match_schematic(fp, devices)
    try:
        f = frame_for(fingers)
    except ParameterError as exc:
        raise ParameterError(f"{name}: {exc}") from None
    complete(fp)
    check_spacing(fp)
    check_connected(fp)
    check_poly(fp, fingers, f)
    t = canvas.t
    site = t.template.site_width
    x = column_x(f, fp.width)
    width = snap_up(x[-1] + f.hp, site)
    if width // site > max_sites:
        raise ParameterError(f"{name}: the floorplan is {width // site} sites, over its budget of {max_sites}")
    for p in fp.pins:
        letter = next(k for k, v in fp.nets.items() if v == p)
        if not any(fp.at(lv, "m1", c) == letter for lv in LEVELS for c in range(fp.width)):
            raise ParameterError(f"{name}: pin {p} has no Metal1 in the floorplan")
    row_frame(canvas, width * 0.001)
    _activ(canvas, fp, fingers, f, x)
    _poly(canvas, fp, fingers, f, x)
    m1 = _metal1(canvas, fp, f, x)
    _grow_small_metal1(canvas, m1)
    small = [fp.nets[n] for n, r in m1.items() for p in r.each() if p.area() < t.rule_um("M1.d") * 1e6]
    if small:
        raise ParameterError(f"{name}: Metal1 of {sorted(set(small))} under the minimum area (M1.d)")
    for p in fp.pins:
        letter = next(k for k, v in fp.nets.items() if v == p)
        # pin shapes as rectangles (as the kit draws them; Magic makes ports of these)
        for box in m1[letter].decompose_trapezoids_to_region(1).each():
            canvas.region("Metal1.pin", kdb.Region(box))
        spot = next(((x[c], f.y_m1[lv]) for lv in GAP + ("N", "P", "rB", "rT") for c in range(fp.width)
                     if fp.at(lv, "m1", c) == letter), None)
        if spot is None:
            raise ParameterError(f"{name}: pin {p} has no Metal1")
        canvas.text("Metal1.text", p, *spot)


def _grow_small_metal1(canvas: Canvas, m1: dict) -> None:
    """Widen a Metal1 piece under the minimum area (M1.d, a lone poly contact's pad) about
    its centre, as far as M1.b from every other net allows."""
    t = canvas.t
    need = int(t.rule_um("M1.d") * 1e6)
    space = t.rule("M1.b")
    g = t.grid
    for net, region in m1.items():
        others = kdb.Region()
        for n2, r2 in m1.items():
            if n2 != net:
                others += r2
        keep_out = others.sized(space - 1)
        added = kdb.Region()
        for poly in region.each():
            if poly.area() >= need:
                continue
            c = poly.bbox().center()
            best = None
            for hx in range(poly.bbox().width() // 2, 400, g):
                for hy in range(poly.bbox().height() // 2, 300, g):
                    box = kdb.Box(c.x - hx, c.y - hy, c.x + hx, c.y + hy)
                    if 4 * hx * hy < need or not (kdb.Region(box) & keep_out).is_empty():
                        continue
                    if best is None or 4 * hx * hy < best[0]:
                        best = (4 * hx * hy, box)
                    break
            if best is not None:
                added.insert(best[1])
        if not added.is_empty():
            canvas.region("Metal1", added)
            region += added
            region.merge()


def _widths(fp: Floorplan, fingers: dict, row: str) -> dict:
    """Activ height per column of a row: a gate's own width; a diffusion the wider of its
    gates."""
    w = {}
    for (r, c), d in fingers.items():
        if r == row:
            w[c] = d.w
    out = dict(w)
    for c in range(fp.width):
        ch = fp.at(row, "df", c)
        if ch not in (EMPTY, GATE):
            out[c] = max(w.get(c - 1, 0), w.get(c + 1, 0))
    return out


def _activ(canvas: Canvas, fp: Floorplan, fingers: dict, f: Frame, x: list) -> None:
    for row in ("N", "P"):
        w = _widths(fp, fingers, row)
        region = kdb.Region()
        for c in range(fp.width):
            if fp.at(row, "df", c) != GATE:
                continue
            wc = w[c]
            y0, y1 = (f.yn, f.yn + wc) if row == "N" else (f.yp - wc, f.yp)
            # S/D extension: a wider finger's Activ reaches Act.c past its gate, beyond the
            # diffusion's centre when a narrower finger shares it
            reach = max(f.hp, f.l // 2 + canvas.t.rule("Act.c"))
            region.insert(kdb.Box(x[c] - reach, y0, x[c] + reach, y1))
            for side in (-1, 1):  # a chain's end: Activ just past the contact
                if fp.at(row, "df", c + 2 * side) != GATE:
                    xe = x[c + side] + side * f.diff_end
                    region.insert(kdb.Box(min(x[c], xe), y0, max(x[c], xe), y1))
        t = canvas.t
        tp = t.template
        # a tied source reaches the tie under its rail through a neck clear of the gates (Gat.d)
        neck = ((f.hp - f.l // 2 - t.rule("Gat.d")) // t.grid) * t.grid
        if 2 * neck < t.rule("Act.a"):
            raise ParameterError("no room for a tied source's Activ between two gates (Act.a, Gat.d)")
        for c in range(fp.width):
            if fp.at(row, "df", c) == TIED:
                y0, y1 = (0, f.yn + 1) if row == "N" else (f.yp - 1, tp.row_height)
                region.insert(kdb.Box(x[c] - neck, y0, x[c] + neck, y1))
        canvas.region("Activ", region.merged())
        for c in range(fp.width):
            ch = fp.at(row, "df", c)
            if (ch.isupper() or ch in (VSS, VDD)) and fp.at(row, "df", c - 1) != ch:
                a = canvas.t.rule("Cnt.a")
                y = f.y_m1[row]
                canvas.box("Cont", x[c] - a // 2, y - a // 2, x[c] + a // 2, y + a // 2)


def _poly(canvas: Canvas, fp: Floorplan, fingers: dict, f: Frame, x: list) -> None:
    t = canvas.t
    hl = f.l // 2
    regions = {}  # net letter -> its poly (merged and notch-closed per net)
    region = lambda net: regions.setdefault(net, kdb.Region())
    for (row, c), d in fingers.items():
        net = fp.at(row, "po", c).lower()
        if row == "N":
            y0, y1 = f.yn - f.cap, f.yn + d.w + f.cap
            if fp.at("rB", "po", c).lower() == net:
                y0 = f.y_po["rB"] - hl
            if fp.at("g1", "po", c).lower() == net:
                y1 = max(y1, f.y_po["g1"] + hl)
        else:
            y0, y1 = f.yp - d.w - f.cap, f.yp + f.cap
            if fp.at("rT", "po", c).lower() == net:
                y1 = f.y_po["rT"] + hl
            if fp.at(GAP[-1], "po", c).lower() == net:
                y0 = min(y0, f.y_po[GAP[-1]] - hl)
        region(net).insert(kdb.Box(x[c] - hl, y0, x[c] + hl, y1))
    for level in ("rB",) + GAP + ("rT",):
        y = f.y_po[level]
        for c in range(fp.width):
            ch = fp.at(level, "po", c)
            if ch == EMPTY:
                continue
            region(ch.lower()).insert(kdb.Box(x[c] - hl, y - hl, x[c] + hl, y + hl))
            if c + 1 < fp.width and fp.at(level, "po", c + 1).lower() == ch.lower():
                region(ch.lower()).insert(kdb.Box(x[c], y - hl, x[c + 1], y + hl))
            k = LEVELS.index(level)
            if level in GAP and k + 1 < len(LEVELS) and LEVELS[k + 1] in GAP \
                    and fp.at(LEVELS[k + 1], "po", c).lower() == ch.lower():
                region(ch.lower()).insert(kdb.Box(x[c] - hl, y, x[c] + hl, f.y_po[LEVELS[k + 1]]))
            if ch.isupper():
                a, e = t.rule("Cnt.a"), t.rule("Cnt.d")
                region(ch.lower()).insert(kdb.Box(x[c] - a // 2 - e, y - a // 2 - e, x[c] + a // 2 + e, y + a // 2 + e))
                if fp.at(level, "po", c - 1) != ch:  # one contact per pair of neighbouring pads (Cnt.b)
                    canvas.box("Cont", x[c] - a // 2, y - a // 2, x[c] + a // 2, y + a // 2)
    for r in regions.values():
        canvas.region("GatPoly", close_notches(r.merged(), t.rule("Gat.b")))


def _metal1(canvas: Canvas, fp: Floorplan, f: Frame, x: list) -> dict:
    """Draw the Metal1 of every net; returns {letter: merged region}."""
    t = canvas.t
    hw = t.rule("M1.a") // 2
    a = t.rule("Cnt.a")
    pad = a // 2 + t.rule("M1.c1")
    tp = t.template
    regions = {}
    for level in LEVELS:
        y = f.y_m1[level]
        for c in range(fp.width):
            ch = fp.at(level, "m1", c)
            if ch == EMPTY:
                continue
            r = regions.setdefault(ch, kdb.Region())
            r.insert(kdb.Box(x[c] - hw, y - hw, x[c] + hw, y + hw))
            if c + 1 < fp.width and fp.at(level, "m1", c + 1) == ch:
                r.insert(kdb.Box(x[c], y - hw, x[c + 1], y + hw))
            k = LEVELS.index(level)
            if k + 1 < len(LEVELS) and fp.at(LEVELS[k + 1], "m1", c) == ch:
                r.insert(kdb.Box(x[c] - hw, y, x[c] + hw, f.y_m1[LEVELS[k + 1]]))
            contact = (level in ("N", "P") and fp.at(level, "df", c) not in (EMPTY, GATE)
                       and (fp.at(level, "df", c).isupper() or fp.at(level, "df", c) in (VSS, VDD))) \
                or (level in GAP and fp.at(level, "po", c).isupper())
            if contact:  # Metal1 end cap past the contact on both sides (M1.c1)
                r.insert(kdb.Box(x[c] - pad, y - a // 2, x[c] + pad, y + a // 2))
            if level == "rB" and ch == VSS:
                r.insert(kdb.Box(x[c] - hw, 0, x[c] + hw, y))
            if level == "rT" and ch == VDD:
                r.insert(kdb.Box(x[c] - hw, y, x[c] + hw, tp.row_height))
    for ch, r in regions.items():
        closed = close_notches(r.merged(), t.rule("M1.b"))
        regions[ch] = closed
        canvas.region("Metal1", closed)
    return regions


def close_notches(region: kdb.Region, space: int) -> kdb.Region:
    """One net's shapes with every gap narrower than `space` filled (a notch or hole
    between two of its own wires, which the spacing rules count as a violation)."""
    half = space // 2 + 1
    return (region.sized(half).sized(-half) + region).merged()


# ---- the grid's poly rules, from the geometry --------------------------------------------

@dataclass
class PolyRules:
    """Where poly may go on the stick grid of one floorplan (levels are GAP names)."""

    blocked: set  # (level, col): no poly (too close to an Activ: Gat.d)
    only: dict  # (level, col) -> net letter: next to that net's gate end cap (Gat.b)
    pad_ok: set  # (level, col): a poly contact keeps Cnt.e from every Activ
    pad_line: tuple  # (d level, d col) at which a contact and another net's poly clash (Gat.b)
    pad_pad: tuple  # (d level, d col) at which two nets' contacts clash (Gat.b)


def _gap(r1, r2) -> float:
    dx = max(0, max(r1[0], r2[0]) - min(r1[2], r2[2]))
    dy = max(0, max(r1[1], r2[1]) - min(r1[3], r2[3]))
    return (dx * dx + dy * dy) ** 0.5


def poly_rules(fp: Floorplan, fingers: dict, f: Frame) -> PolyRules:
    t = tech()
    gb, gd = t.rule("Gat.b"), t.rule("Gat.d")
    pad = t.rule("Cnt.a") // 2 + t.rule("Cnt.d")
    reach = t.rule("Cnt.a") // 2 + t.rule("Cnt.e")
    hl = f.l // 2
    xs = column_x(f, fp.width)
    x = lambda c: xs[c]
    sq = lambda c, lv, h: (x(c) - h, f.y_po[lv] - h, x(c) + h, f.y_po[lv] + h)
    wn, wp = _widths(fp, fingers, "N"), _widths(fp, fingers, "P")
    blocked, only, pad_ok, pad_only = set(), {}, set(), {}
    for lv in GAP:
        y = f.y_po[lv]
        for c in range(fp.width):
            gate_n = fp.at("N", "df", c) == GATE
            gate_p = fp.at("P", "df", c) == GATE
            if (not gate_n and c in wn and y - hl - gd < f.yn + wn[c]) or \
                    (not gate_p and c in wp and y + hl + gd > f.yp - wp[c]):
                blocked.add((lv, c))
            if all((k not in wn or y - reach >= f.yn + wn[k]) and (k not in wp or y + reach <= f.yp - wp[k])
                   for k in (c - 1, c, c + 1)):
                pad_ok.add((lv, c))
    for (row, c), d in fingers.items():
        net = fp.at(row, "po", c).lower()
        y0, y1 = (f.yn - f.cap, f.yn + d.w + f.cap) if row == "N" else (f.yp - d.w - f.cap, f.yp + f.cap)
        cap = (x(c) - hl, y0, x(c) + hl, y1)
        for lv in GAP:
            for k in range(c - 2, c + 3):
                if not 0 <= k < fp.width:
                    continue
                if _gap(cap, sq(k, lv, hl)) < gb:
                    if only.get((lv, k), net) != net:
                        blocked.add((lv, k))
                    only[(lv, k)] = net
                if _gap(cap, sq(k, lv, pad)) < gb:
                    pad_only.setdefault((lv, k), set()).add(net)
    for key, nets in pad_only.items():
        if len(nets) > 1 or (key in only and only[key] not in nets):
            pad_ok.discard(key)
    step = f.y_po[GAP[1]] - f.y_po[GAP[0]]
    pad_line, pad_pad = [], []
    for dl in (-2, -1, 0, 1, 2):
        for dc in (-2, -1, 0, 1, 2):
            if dl == 0 and dc == 0:
                continue
            a = (0, 0, 2 * pad, 2 * pad)
            bx, by = dc * f.hp, dl * step
            line = (pad + bx - hl, pad + by - hl, pad + bx + hl, pad + by + hl)
            other = (bx, by, bx + 2 * pad, by + 2 * pad)
            if _gap(a, line) < gb:
                pad_line.append((dl, dc))
            if _gap(a, other) < gb:
                pad_pad.append((dl, dc))
    rules = PolyRules(blocked=blocked, only=only, pad_ok=pad_ok, pad_line=tuple(pad_line), pad_pad=tuple(pad_pad))
    rules.pad_only = {k: next(iter(v)) for k, v in pad_only.items() if len(v) == 1}
    return rules
