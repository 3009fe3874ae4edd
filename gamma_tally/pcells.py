"""KLayout PCells of gamma-tally and the library that registers them as ``gamma_tally``.

Loads the same way in a Python process (``import klayout.db``) and inside KLayout
(``klayout -zz -r script.py`` or a macro)::

    from gamma_tally.pcells import register
    lib = register()
    cell = layout.create_cell("gt_ckbuf", "gamma_tally", {"fingers": 4})

Every PCell only declares parameters and calls a drawing function of
``gamma_tally.primitives`` or a cell family, so scripts and PCells draw the same shapes.
"""
from __future__ import annotations

import klayout.db as kdb

from .build import definitions
from .cells import buffers, drivers, fillers, flop_template, flops, latches, ringed
from .primitives import (GATE_CONTACT_SIDES, MOS_TYPES, TAP_KINDS, Canvas, finger_stack, guard_ring,
                         pin, row_frame, tap_strip)
from .tech import tech, um

LIBRARY_NAME = "gamma_tally"


def _choices(values):
    return [[v, v] for v in values]


class _Base(kdb.PCellDeclarationHelper):
    """Common parts: PCells draw into the cell through a Canvas."""

    def canvas(self) -> Canvas:
        return Canvas(self.cell)


class MosStack(_Base):
    """NMOS/PMOS finger stack, optional contacted guard ring."""

    def __init__(self):
        super().__init__()
        self.param("mos", self.TypeString, "Device", default="nmos", choices=_choices(MOS_TYPES))
        self.param("fingers", self.TypeInt, "Fingers", default=2)
        self.param("w", self.TypeDouble, "Width per finger", default=0.74, unit="um")
        self.param("l", self.TypeDouble, "Gate length", default=0.13, unit="um")
        self.param("shared", self.TypeBoolean, "Shared source/drain", default=True)
        self.param("gate_contact", self.TypeString, "Gate contact side", default="top",
                   choices=_choices(GATE_CONTACT_SIDES))
        self.param("guard_ring", self.TypeBoolean, "Guard ring", default=False)

    def display_text_impl(self):
        return f"{self.mos} {self.fingers}x{self.w}/{self.l}"

    def produce_impl(self):
        geom = finger_stack(self.canvas(), mos=self.mos, fingers=self.fingers, w_um=self.w, l_um=self.l,
                            shared=self.shared, gate_contact=self.gate_contact)
        if self.guard_ring:
            guard_ring(self.canvas(), kind="ptap" if self.mos == "nmos" else "ntap", inner=geom)


class TapStrip(_Base):
    """Contacted substrate (ptap) or well (ntap) tie strip."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Tie", default="ptap", choices=_choices(TAP_KINDS))
        self.param("length", self.TypeDouble, "Length", default=0.96, unit="um")

    def display_text_impl(self):
        return f"{self.kind} {self.length}"

    def produce_impl(self):
        tap_strip(self.canvas(), kind=self.kind, x0=0, x1=um(self.length), yc=0)


class RowFrame(_Base):
    """Metal1 rails (VSS bottom, VDD top) with pins, both ties, well and implant template."""

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Width (multiple of the site)", default=0.48, unit="um")

    def display_text_impl(self):
        return f"row {self.width}"

    def produce_impl(self):
        row_frame(self.canvas(), self.width)


class PinStub(_Base):
    """A Metal1 pin stub centred on a Metal1 track, with pin shape and label."""

    def __init__(self):
        super().__init__()
        self.param("label", self.TypeString, "Pin name", default="A")
        self.param("track", self.TypeInt, "Metal1 track (from the VSS rail)", default=4)
        self.param("width", self.TypeDouble, "Width", default=0.32, unit="um")
        self.param("height", self.TypeDouble, "Height", default=0.30, unit="um")

    def display_text_impl(self):
        return f"pin {self.label}"

    def produce_impl(self):
        y = self.track * tech().template.m1_pitch
        w, h = um(self.width), um(self.height)
        pin(self.canvas(), self.label, kdb.Box(-w // 2, y - h // 2, w // 2, y + h // 2))


class Fill(_Base):
    """gt_fill_<sites>: filler."""
    family = "fill"   # the definition.json family it draws

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Sites", default=1)

    def display_text_impl(self):
        return f"gt_fill_{self.sites}"

    def produce_impl(self):
        fillers.fill(self.canvas(), sites=self.sites)


class Ckbuf(_Base):
    """gt_ckbuf_<fingers>: balanced clock buffer."""
    family = "ckbuf"   # the definition.json family it draws

    def __init__(self):
        super().__init__()
        self.param("fingers", self.TypeInt, "Stage-2 fingers", default=4)
        self.param("wn", self.TypeDouble, "NMOS width per finger", default=0.60, unit="um")
        self.param("wp", self.TypeDouble, "PMOS width per finger", default=1.20, unit="um")
        self.param("l", self.TypeDouble, "Gate length", default=0.13, unit="um")

    def display_text_impl(self):
        return f"gt_ckbuf_{self.fingers}"

    def produce_impl(self):
        buffers.ckbuf(self.canvas(), fingers=self.fingers, wn1=self.wn, wp1=self.wp, wn2=self.wn,
                      wp2=self.wp, l=self.l)


class Tsbuf(_Base):
    """gt_tsbuf_2: column tri-state driver, active-low enable TE_B."""
    family = "tsbuf"   # the definition.json family it draws

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "NMOS width per finger", default=0.72, unit="um")
        self.param("wp", self.TypeDouble, "PMOS width per finger", default=0.96, unit="um")
        self.param("l", self.TypeDouble, "Gate length", default=0.13, unit="um")

    def display_text_impl(self):
        return "gt_tsbuf_2"

    def produce_impl(self):
        drivers.tsbuf(self.canvas(), wn=self.wn, wp=self.wp, l=self.l)


class Cfglat(_Base):
    """gt_cfglat_1: pixel trim latch (D latch, transparent while GATE = 1)."""
    family = "cfglat"   # the definition.json family it draws

    def __init__(self):
        super().__init__()
        self.param("wn", self.TypeDouble, "NMOS width", default=0.42, unit="um")
        self.param("wp", self.TypeDouble, "PMOS width", default=0.64, unit="um")
        self.param("l", self.TypeDouble, "Gate length", default=0.13, unit="um")

    def display_text_impl(self):
        return "gt_cfglat_1"

    def produce_impl(self):
        latches.cfglat(self.canvas(), wn=self.wn, wp=self.wp, l=self.l)


class _ByName(_Base):
    """A cell of a family whose layout comes from its definition's stored placement: the
    PCell parameter (named after the family: "cell" and "name" are the helper's own
    attributes) chooses the cell by name."""
    family = ""
    draw = None                 # the family's drawing function, draw(canvas, cell=..., **parameters)

    def __init__(self):
        super().__init__()
        names = family_cells(self.family)
        self.param(self.family, self.TypeString, "Cell", default=names[0] if names else "",
                   choices=_choices(names))

    def chosen(self) -> str:
        return getattr(self, self.family)

    def display_text_impl(self):
        return self.chosen()

    def produce_impl(self):
        type(self).draw(self.canvas(), cell=self.chosen(), **definitions()[self.chosen()]["parameters"])


class Flop(_ByName):
    """Counter, shift and LFSR bits assembled from their schematics (family ``flop``)."""
    family = "flop"
    draw = flops.flop


class FlopTemplate(_ByName):
    """Flip-flops drawn from their hand floorplans on the flop template (family
    ``flop_template``: Metal1 and poly only, pins reachable from Metal2)."""
    family = "flop_template"
    draw = flop_template.flop_template


class Ringed(_ByName):
    """Hardened cells inside guard rings (family ``ringed``, e.g. the DICE latch gt_cfglatd_1)."""
    family = "ringed"
    draw = ringed.ringed


def family_cells(family: str) -> list[str]:
    return sorted(n for n, d in definitions().items() if d["family"] == family)


PCELLS = {
    "gt_mos_stack": MosStack,
    "gt_tap_strip": TapStrip,
    "gt_row_frame": RowFrame,
    "gt_pin_stub": PinStub,
    "gt_fill": Fill,
    "gt_ckbuf": Ckbuf,
    "gt_tsbuf": Tsbuf,
    "gt_cfglat": Cfglat,
    "gt_flop": Flop,
    "gt_flop_template": FlopTemplate,
    "gt_ringed": Ringed,
}


class GammaTallyLibrary(kdb.Library):
    """The ``gamma_tally`` KLayout library holding all PCells."""

    def __init__(self):
        super().__init__()
        self.description = "gamma-tally hit-counting pixel cells for IHP SG13G2"
        self.layout().dbu = 0.001
        for name, cls in PCELLS.items():
            self.layout().register_pcell(name, cls())
        self.register(LIBRARY_NAME)


def register() -> kdb.Library:
    """Register the library once per process and return it."""
    lib = kdb.Library.library_by_name(LIBRARY_NAME)
    return lib if lib is not None else GammaTallyLibrary()
