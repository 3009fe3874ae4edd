"""Primitive drawing functions: finger stacks, tap strips, rails and pins, guard rings.

Each primitive checks all its parameters first and only then draws, so a bad
parameter raises ``ParameterError`` and leaves the target cell untouched. Every
size and spacing comes from ``gamma_tally.tech`` (the kit's rule values); the
names in comments are the kit's rule names. Coordinates are integer dbu (1 nm).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .tech import GAT_E_MIN_AREA_UM2, snap_up, tech, um

MOS_TYPES = ("nmos", "pmos")
TAP_KINDS = ("ptap", "ntap")
GATE_CONTACT_SIDES = ("none", "top", "bottom")
MAX_FINGERS = 32  # generator limit (not a kit rule): keeps a stack inside one row set
MAX_WIDTH_UM = 10.0  # generator limit per finger
MAX_LENGTH_UM = 10.0  # generator limit; long gates stay rectangular (Gat.f)


class ParameterError(ValueError):
    """A PCell parameter is out of range or inconsistent; the message names it and the rule."""


class Canvas:
    """A KLayout cell plus the kit's layers, so drawing code speaks in layer names."""

    def __init__(self, cell: kdb.Cell):
        self.cell = cell
        self.layout = cell.layout()
        self.t = tech()
        self._li = {}

    def layer(self, key: str) -> int:
        if key not in self._li:
            self._li[key] = self.layout.layer(*self.t.layers[key])
        return self._li[key]

    def box(self, key: str, left: int, bottom: int, right: int, top: int) -> kdb.Box:
        b = kdb.Box(left, bottom, right, top)
        self.cell.shapes(self.layer(key)).insert(b)
        return b

    def region(self, key: str, region: kdb.Region) -> None:
        self.cell.shapes(self.layer(key)).insert(region)

    def text(self, key: str, label: str, x: int, y: int) -> None:
        self.cell.shapes(self.layer(key)).insert(kdb.Text(label, kdb.Trans(x, y)))


def _check_choice(name: str, value: str, choices) -> None:
    if value not in choices:
        raise ParameterError(f"{name}={value!r} is not one of {', '.join(choices)}")


def _check_range(name: str, value, low, high, rule: str) -> None:
    if round(value, 6) < round(low, 6) or round(value, 6) > round(high, 6):
        raise ParameterError(f"{name}={value} is outside [{round(low, 4)}, {round(high, 4)}] ({rule})")


def _check_grid(name: str, value_um: float) -> None:
    grid = tech().grid
    if um(value_um) % grid or abs(um(value_um) * 0.001 - value_um) > 1e-9:
        raise ParameterError(f"{name}={value_um} um is off the kit's {grid} nm grid")


def contact_row(length: int) -> tuple[int, int]:
    """How many contacts fit along `length` of Activ, and the span they take (Cnt.a, Cnt.b, Cnt.c)."""
    t = tech()
    a, b, c = t.rule("Cnt.a"), t.rule("Cnt.b"), t.rule("Cnt.c")
    n = max(0, (length - 2 * c + b) // (a + b))
    return n, n * a + max(0, n - 1) * b


def _contacts_along(canvas: Canvas, x_center: int, y_lo: int, y_hi: int) -> tuple[int, int]:
    """A vertical column of contacts centred in [y_lo, y_hi] of Activ; returns their y span."""
    t = canvas.t
    a, b = t.rule("Cnt.a"), t.rule("Cnt.b")
    n, span = contact_row(y_hi - y_lo)
    y = y_lo + ((y_hi - y_lo - span) // 2 // t.grid) * t.grid
    first = y
    for _ in range(n):
        canvas.box("Cont", x_center - a // 2, y, x_center + a // 2, y + a)
        y += a + b
    return first, first + span


def m1_min_length(width: int) -> int:
    """Shortest Metal1 strip of `width` that meets the area rule M1.d."""
    t = tech()
    return snap_up(int(-(-t.rule_um("M1.d") * 1e6 // width)), t.grid)


@dataclass
class StackGeometry:
    """Where a finger stack put its terminals, for the cell that assembles it."""

    mos: str
    activ: list[kdb.Box]
    sd_x: list[int]  # diffusion column centres, left to right
    gates: list[tuple[int, int]]  # (left, right) of each gate
    gate_y: tuple[int, int]  # poly extent (bottom, top)
    sd_m1: list[kdb.Box] = field(default_factory=list)  # Metal1 strip of each column
    gate_m1: kdb.Box | None = None  # Metal1 strap over the gate contacts, if drawn
    bbox: kdb.Box = field(default_factory=kdb.Box)


def stack_pitches(l: int) -> tuple[int, int]:
    """(gate pitch, Activ extension from outer gate edge) for gate length `l` in dbu."""
    t = tech()
    # Contact centred between gates: Cnt.f from each gate, Cnt.c to the Activ edge.
    ext = max(t.rule("Cnt.c") + t.rule("Cnt.a") + t.rule("Cnt.f"), t.rule("Act.c"))
    return l + 2 * t.rule("Cnt.f") + t.rule("Cnt.a"), ext


def check_finger_stack(mos: str, fingers: int, w_um: float, l_um: float, gate_contact: str) -> None:
    """Validate finger-stack parameters; raises ParameterError naming the parameter and rule."""
    t = tech()
    _check_choice("mos", mos, MOS_TYPES)
    _check_choice("gate_contact", gate_contact, GATE_CONTACT_SIDES)
    if not isinstance(fingers, int):
        raise ParameterError(f"fingers={fingers!r} must be an integer")
    _check_range("fingers", fingers, 1, MAX_FINGERS, "at least one gate; generator limit")
    w_min = max(t.rule_um("Act.a"), t.rule_um("Cnt.a") + 2 * t.rule_um("Cnt.c"))
    _check_range("w", w_um, w_min, MAX_WIDTH_UM, "Act.a and a contacted S/D: Cnt.a + 2*Cnt.c")
    _check_range("l", l_um, t.rule_um("Gat.a"), MAX_LENGTH_UM, "Gat.a")
    _check_grid("w", w_um)
    _check_grid("l", l_um)


def finger_stack(canvas: Canvas, *, mos: str, fingers: int, w_um: float, l_um: float,
                 x0: int = 0, y0: int = 0, shared: bool = True, gate_contact: str = "none",
                 implants: bool = True) -> StackGeometry:
    """Draw a MOS finger stack with the lower-left Activ corner at (x0, y0).

    shared=True: fingers share source/drain diffusion (S G D G S ...); False: one Activ
    island per finger. Gates are rectangles only (Gat.f). gate_contact puts a contacted
    poly pad on every gate above ("top") or below ("bottom") the Activ, joined by Metal1.
    implants=True draws pSD and NWell for a PMOS drawn on its own; cells drawn on the row
    template leave them to the template.
    """
    check_finger_stack(mos, fingers, w_um, l_um, gate_contact)
    t = canvas.t
    w, l = um(w_um), um(l_um)
    pitch, ext = stack_pitches(l)
    a = t.rule("Cnt.a")
    # End cap Gat.c, longer where a short gate would break the poly area rule Gat.e.
    cap = max(t.rule("Gat.c"), snap_up(int(-(-GAT_E_MIN_AREA_UM2 * 1e6 // l) - w) // 2 + 1, t.grid))

    # Column positions.
    actives, sd_x, gates = [], [], []
    x = x0
    if shared:
        width = 2 * ext + fingers * l + (fingers - 1) * (pitch - l)
        actives.append(kdb.Box(x0, y0, x0 + width, y0 + w))
        gl = x0 + ext
        sd_x.append(gl - t.rule("Cnt.f") - a // 2)
        for _ in range(fingers):
            gates.append((gl, gl + l))
            sd_x.append(gl + l + t.rule("Cnt.f") + a // 2)
            gl += pitch
    else:
        for _ in range(fingers):
            island = 2 * ext + l
            actives.append(kdb.Box(x, y0, x + island, y0 + w))
            gates.append((x + ext, x + ext + l))
            sd_x += [x + ext - t.rule("Cnt.f") - a // 2, x + ext + l + t.rule("Cnt.f") + a // 2]
            x += island + t.rule("Act.b")

    # Source/drain Metal1 strips: cover the contacts with end caps (M1.c1), long enough for M1.d.
    n_cnt, span = contact_row(w)
    c_lo = y0 + ((w - span) // 2 // t.grid) * t.grid
    strip = max(span + 2 * t.rule("M1.c1"), m1_min_length(a))
    s_lo = c_lo + span // 2 - strip // 2
    s_lo -= s_lo % t.grid
    sd_boxes = [kdb.Box(xc - a // 2, s_lo, xc + a // 2, s_lo + strip) for xc in sd_x]

    gate_lo, gate_hi = y0 - cap, y0 + w + cap
    gate_pads, gate_m1 = [], None
    if gate_contact != "none":
        # Contact on poly: Cnt.e from Activ and Metal1 space M1.b from the S/D strips.
        pad_h = a + 2 * t.rule("Cnt.d")
        if gate_contact == "top":
            cy = max(y0 + w + t.rule("Cnt.e"), s_lo + strip + t.rule("M1.b"))
            gate_hi = max(gate_hi, cy + a + t.rule("Cnt.d"))
        else:
            cy = min(y0 - t.rule("Cnt.e"), s_lo - t.rule("M1.b")) - a
            gate_lo = min(gate_lo, cy - t.rule("Cnt.d"))
        for gl, gr in gates:
            gc = (gl + gr) // 2
            gate_pads.append(kdb.Box(gc - pad_h // 2, cy - t.rule("Cnt.d"), gc + pad_h // 2, cy + a + t.rule("Cnt.d")))
        left = (gates[0][0] + gates[0][1]) // 2 - a // 2 - t.rule("M1.c1")
        right = (gates[-1][0] + gates[-1][1]) // 2 + a // 2 + t.rule("M1.c1")
        height = max(a, m1_min_length(right - left))
        if gate_contact == "top":
            gate_m1 = kdb.Box(left, cy, right, cy + height)
        else:
            gate_m1 = kdb.Box(left, cy + a - height, right, cy + a)

    # Draw.
    for act in actives:
        canvas.box("Activ", act.left, act.bottom, act.right, act.top)
    for xc, b in zip(sd_x, sd_boxes):
        _contacts_along(canvas, xc, y0, y0 + w)
        canvas.box("Metal1", b.left, b.bottom, b.right, b.top)
    for gl, gr in gates:
        canvas.box("GatPoly", gl, gate_lo, gr, gate_hi)
    for pad in gate_pads:
        canvas.box("GatPoly", pad.left, pad.bottom, pad.right, pad.top)
        cx = pad.center().x
        cb = pad.bottom + t.rule("Cnt.d")
        canvas.box("Cont", cx - a // 2, cb, cx + a // 2, cb + a)
    if gate_m1 is not None:
        canvas.box("Metal1", gate_m1.left, gate_m1.bottom, gate_m1.right, gate_m1.top)

    act_bb = kdb.Box()
    for act in actives:
        act_bb += act
    if implants and mos == "pmos":
        enc = max(t.rule("pSD.c"), t.rule("pSD.i"))
        canvas.box("pSD", act_bb.left - enc, act_bb.bottom - enc, act_bb.right + enc, act_bb.top + enc)
        nw = t.rule("NW.c")
        canvas.box("NWell", act_bb.left - nw, act_bb.bottom - nw, act_bb.right + nw, act_bb.top + nw)

    bbox = kdb.Box(act_bb)
    for g in gates:
        bbox += kdb.Box(g[0], gate_lo, g[1], gate_hi)
    for b in sd_boxes + gate_pads + ([gate_m1] if gate_m1 else []):
        bbox += b
    return StackGeometry(mos, actives, sd_x, gates, (gate_lo, gate_hi), sd_boxes, gate_m1, bbox)


def check_tap_strip(kind: str, length_um: float) -> None:
    t = tech()
    _check_choice("kind", kind, TAP_KINDS)
    # One contact needs Cnt.a + 2*Cnt.c of Activ.
    _check_range("length", length_um, t.rule_um("Cnt.a") + 2 * t.rule_um("Cnt.c"), 1000.0,
                 "Cnt.a + 2*Cnt.c")
    _check_grid("length", length_um)


def tap_strip(canvas: Canvas, *, kind: str, x0: int, x1: int, yc: int,
              m1: bool = True, implants: bool = True) -> kdb.Box:
    """A contacted tie strip centred on y=yc, as the kit ties its cells: Activ under the rail.

    Contacts sit at the centre of each placement site (as in the kit's cells), so the
    strips of abutted cells line up. kind "ptap" ties the substrate (p+ in pSD), "ntap"
    the NWell (n+ inside NWell). Returns the Activ box.
    """
    check_tap_strip(kind, (x1 - x0) * 0.001)
    t = canvas.t
    tp = t.template
    a = t.rule("Cnt.a")
    half = tp.tap_half_height
    act = canvas.box("Activ", x0, yc - half, x1, yc + half)
    site = tp.site_width
    xs = [x0 + site // 2 + k * site for k in range(max(1, (x1 - x0) // site))]
    if (x1 - x0) < site:
        xs = [(x0 + x1) // 2]
    for xc in xs:
        canvas.box("Cont", xc - a // 2, yc - a // 2, xc + a // 2, yc + a // 2)
    if m1:
        enc = t.rule("M1.c1")
        canvas.box("Metal1", x0, yc - a // 2 - enc, x1, yc + a // 2 + enc)
    if implants:
        if kind == "ptap":
            ox, yb, yt = tp.psd_tap
            canvas.box("pSD", x0 - ox, yc + yb, x1 + ox, yc + yt)
        else:
            e = t.rule("NW.e")
            canvas.box("NWell", x0 - e, yc - half - e, x1 + e, yc + half + e)
    return act


def pin(canvas: Canvas, name: str, box: kdb.Box, on_track: bool = True) -> None:
    """A Metal1 pin as the kit's cells carry it: drawing, pin purpose and a text label.

    on_track: the pin's centre must sit on a Metal1 routing track (the tech LEF pitch).
    """
    t = canvas.t
    if not name or not name.replace("_", "").isalnum():
        raise ParameterError(f"pin name {name!r} is not a plain identifier")
    if on_track and box.center().y % t.template.m1_pitch:
        raise ParameterError(f"pin {name}: centre y={box.center().y} nm is not on the "
                             f"{t.template.m1_pitch} nm Metal1 track grid")
    canvas.box("Metal1", box.left, box.bottom, box.right, box.top)
    canvas.box("Metal1.pin", box.left, box.bottom, box.right, box.top)
    c = box.center()
    canvas.text("Metal1.text", name, c.x, c.y)


def check_row_width(width_um: float) -> int:
    t = tech()
    site = t.template.site_width
    w = um(width_um)
    if w <= 0 or w % site:
        raise ParameterError(f"width={width_um} um is not a positive multiple of the "
                             f"{site * 0.001} um CoreSite width")
    return w // site


def row_frame(canvas: Canvas, width_um: float) -> None:
    """The row template of one cell: boundary, NWell and pSD template, both ties, rails, pins.

    VSS rail at the bottom over a ptap strip, VDD at the top over an ntap strip, both on
    Metal1 with pin shapes and labels, like the kit's cells, so the cell abuts theirs.
    """
    check_row_width(width_um)
    t = canvas.t
    tp = t.template
    w, h = um(width_um), tp.row_height
    canvas.box("prBoundary", 0, 0, w, h)
    o = tp.nwell_overhang
    canvas.box("NWell", -o, tp.nwell_bottom, w + o, tp.nwell_top)
    ox, yb, yt = tp.psd_pmos
    canvas.box("pSD", -ox, yb, w + ox, yt)
    tap_strip(canvas, kind="ptap", x0=0, x1=w, yc=0, m1=False)
    tap_strip(canvas, kind="ntap", x0=0, x1=w, yc=h, m1=False, implants=False)
    r = tp.rail_half_width
    pin(canvas, "VSS", kdb.Box(0, -r, w, r))
    pin(canvas, "VDD", kdb.Box(0, h - r, w, h + r))


def check_guard_ring(kind: str) -> None:
    _check_choice("kind", kind, TAP_KINDS)


def guard_ring(canvas: Canvas, *, kind: str, inner: StackGeometry, implants: bool = True) -> kdb.Box:
    """A closed, contacted tie ring around a finger stack: ptap (p+) around NMOS, ntap
    (n+ in NWell) around PMOS. The ring keeps clear of the stack's Activ (Act.b and the
    implant rules pSD.j / pSD.i), its poly (Gat.d) and its Metal1 (M1.b). Returns the
    ring's outer box.
    """
    check_guard_ring(kind)
    want = "nmos" if kind == "ptap" else "pmos"
    if inner.mos != want:
        raise ParameterError(f"kind={kind} guards a {want} stack, not a {inner.mos} stack")
    t = canvas.t
    a = t.rule("Cnt.a")
    ring_w = a + 2 * t.rule("Cnt.c")
    act_bb = kdb.Box()
    for act in inner.activ:
        act_bb += act
    if kind == "ptap":
        act_gap = max(t.rule("Act.b"), t.rule("pSD.c1") + t.rule("pSD.j"), t.rule("pSD.c1") + t.rule("pSD.d"))
    else:
        act_gap = max(t.rule("Act.b"), max(t.rule("pSD.c"), t.rule("pSD.i")) + t.rule("pSD.d1"))
    hole = act_bb.enlarged(act_gap, act_gap)
    poly = kdb.Box(inner.gates[0][0], inner.gate_y[0], inner.gates[-1][1], inner.gate_y[1])
    hole += poly.enlarged(t.rule("Gat.d"), t.rule("Gat.d"))
    m1_bb = kdb.Box()
    for b in inner.sd_m1 + ([inner.gate_m1] if inner.gate_m1 else []):
        m1_bb += b
    hole += m1_bb.enlarged(t.rule("M1.b"), t.rule("M1.b"))
    g = t.grid
    hole = kdb.Box(hole.left // g * g, hole.bottom // g * g, snap_up(hole.right, g), snap_up(hole.top, g))
    outer = hole.enlarged(ring_w, ring_w)
    ring = kdb.Region(outer) - kdb.Region(hole)
    canvas.region("Activ", ring)
    canvas.region("Metal1", ring)
    # Contacts: full rows along bottom and top, columns between them on the sides.
    for yc in (hole.bottom - ring_w // 2, hole.top + ring_w // 2):
        n, span = contact_row(outer.width())
        x = outer.left + (outer.width() - span) // 2 // g * g
        for _ in range(n):
            canvas.box("Cont", x, yc - a // 2, x + a, yc + a // 2)
            x += a + t.rule("Cnt.b")
    for xc in (hole.left - ring_w // 2, hole.right + ring_w // 2):
        _contacts_along(canvas, xc, hole.bottom + t.rule("Cnt.b") - t.rule("Cnt.c"),
                        hole.top - t.rule("Cnt.b") + t.rule("Cnt.c"))
    if implants:
        if kind == "ptap":
            e = t.rule("pSD.c1")
            canvas.region("pSD", kdb.Region(outer.enlarged(e, e)) - kdb.Region(hole.enlarged(-e, -e)))
        else:
            e = t.rule("NW.e")
            canvas.box("NWell", outer.left - e, outer.bottom - e, outer.right + e, outer.top + e)
    return outer
