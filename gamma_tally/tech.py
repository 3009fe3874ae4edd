"""Technology facts for gamma-tally, read once from the IHP SG13G2 kit.

Everything a PCell needs to size or space a shape comes from here:

* rule values from the kit's ``sg13g2_tech_mod.json`` (key ``drc_rules``), completed by
  the DRC deck's own ``sg13g2_tech_default.json`` (metal rules Mn.*); the two must agree.
  ``tech().rule("Cnt.a")`` gives dbu, ``rule_um`` micrometres;
* the row template (site, Metal1/Metal2 track pitches, rail widths) from the kit's LEF;
* the well and implant template (NWell edge, pSD boxes) from the kit's filler cell, so
  our cells share the kit's well boundary and abut its cells;
* layer numbers from the kit's layer properties file ``sg13g2.lyp``.

Rules that exist only as text in the DRC deck carry their rule name here as constants.
All distances handed to the drawing code are integer database units (1 dbu = 1 nm).
"""
from __future__ import annotations

import json
import os
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

DBU_UM = 0.001  # the kit's GDS database unit in micrometres

# Rules only written in sg13g2_maximal.drc, not in sg13g2_tech_mod.json.
GAT_E_MIN_AREA_UM2 = 0.09  # Gat.e: min. GatPoly area
GAT_F_RECTANGULAR_ONLY = True  # Gat.f: no 45/90-degree bends of GatPoly over Activ
M2_C1_ENDCAP_UM = 0.05  # M2.c1: min. Metal2 endcap enclosure of Via1


class KitError(RuntimeError):
    """The process kit is missing, is not ihp-sg13g2, or does not hold what we read from it."""


KIT = "ihp-sg13g2"  # the one kit gamma-tally draws for
DEFAULT_PDK_ROOT = "/opt/pdk"  # the documented default where PDK_ROOT is unset


def kit_root() -> Path:
    """The kit's folder, $PDK_ROOT/ihp-sg13g2, for every module that reads the kit.

    PDK, when set, must name ihp-sg13g2 (kit tools on a shared machine may default to
    another kit); PDK_ROOT defaults to DEFAULT_PDK_ROOT. Raises KitError naming the kit
    or the full path looked for.
    """
    pdk = os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise KitError(f"PDK={pdk}: gamma-tally draws for {KIT} only; set PDK={KIT}")
    pdk_root = os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT)
    if not pdk_root:
        raise KitError(f"PDK_ROOT is empty; set it to the folder holding {KIT} (default {DEFAULT_PDK_ROOT})")
    root = Path(pdk_root).absolute() / KIT
    if not root.is_dir():
        raise KitError(f"kit {KIT} not found: no folder {root} (PDK_ROOT={pdk_root})")
    return root


def _kit_file(rel: str) -> Path:
    path = kit_root() / rel
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
# The DRC deck's own defaults: the same values plus the metal rules (Mn.*) the PCell file lacks.
DECK_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LYP = "libs.tech/klayout/tech/sg13g2.lyp"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STDCELL_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
# The kit's smallest filler is the template we read wells and implants from.
TEMPLATE_CELL = "sg13g2_fill_1"

# Layer names we draw, as the kit's .lyp names them (name.purpose).
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "nSD": "nSD.drawing",
    "pSD": "pSD.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}


def um(value_um: float) -> int:
    """Micrometres to integer dbu, exact on the kit's 5 nm grid."""
    return int(round(value_um / DBU_UM))


def snap_up(value_dbu: int, grid: int) -> int:
    return -(-value_dbu // grid) * grid


def _parse_lyp(path: Path) -> dict[str, tuple[int, int]]:
    layers = {}
    for props in ET.parse(path).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", source)
        if m:
            layers[name.strip()] = (int(m.group(1)), int(m.group(2)))
    return layers


def _lef_block(text: str, kind: str, name: str) -> str:
    m = re.search(rf"^\s*{kind}\s+{re.escape(name)}\b(.*?)^\s*END\s+{re.escape(name)}\b", text, re.S | re.M)
    if not m:
        raise KitError(f"{kind} {name} not found in the kit's LEF")
    return m.group(1)


@dataclass(frozen=True)
class Template:
    """The kit's standard-cell row template, in dbu."""

    site_width: int
    row_height: int
    m1_pitch: int  # Metal1 (horizontal) track pitch
    m2_pitch: int  # Metal2 (vertical) track pitch
    rail_half_width: int  # Metal1 rails are centred on y=0 and y=row_height
    nwell_bottom: int  # NWell lower edge inside the row
    nwell_overhang: int  # NWell reaches past the cell edge left and right
    nwell_top: int  # NWell upper edge (past the VDD rail, over the ntap strip)
    psd_tap: tuple[int, int, int]  # bottom pSD box: (x overhang, y bottom, y top)
    psd_pmos: tuple[int, int, int]  # upper pSD box: (x overhang, y bottom, y top)
    tap_half_height: int  # Activ under the rails: centred on the rail


class Tech:
    """Rule values and template, read from the kit on first use."""

    def __init__(self) -> None:
        data = json.loads(_kit_file(TECH_JSON).read_text())
        try:
            self._rules = {k.replace("_", ".", 1): float(v) for k, v in data["drc_rules"].items()
                           if isinstance(v, (int, float))}
        except KeyError as exc:
            raise KitError(f"{TECH_JSON} has no drc_rules") from exc
        deck = json.loads(_kit_file(DECK_JSON).read_text()).get("drc_rules", {})
        for k, v in deck.items():
            key = k.replace("_", ".", 1)
            if isinstance(v, (int, float)):
                if key in self._rules and abs(self._rules[key] - float(v)) > 1e-9:
                    raise KitError(f"rule {key}: {TECH_JSON} says {self._rules[key]}, {DECK_JSON} says {v}")
                self._rules.setdefault(key, float(v))
        self.grid = um(self._rules["grid"])
        lyp = _parse_lyp(_kit_file(LYP))
        self.layers = {}
        for key, name in LAYER_NAMES.items():
            if name not in lyp:
                raise KitError(f"layer {name} not found in {LYP}")
            self.layers[key] = lyp[name]
        self.template = self._read_template()

    def rule(self, name: str) -> int:
        """A rule value in dbu, by its deck name (e.g. ``"Cnt.a"``)."""
        try:
            return um(self._rules[name])
        except KeyError:
            raise KeyError(f"rule {name} not in the kit's drc_rules") from None

    def rule_um(self, name: str) -> float:
        return self._rules[name]

    def _read_template(self) -> Template:
        import klayout.db as kdb

        lef = _kit_file(STDCELL_LEF).read_text()
        site = _lef_block(lef, "SITE", "CoreSite")
        m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", site)
        if not m:
            raise KitError("CoreSite has no SIZE in the kit's LEF")
        site_w, row_h = um(float(m.group(1))), um(float(m.group(2)))
        tech_lef = _kit_file(TECH_LEF).read_text()
        pitches = {}
        for metal in ("Metal1", "Metal2"):
            pm = re.search(r"PITCH\s+([\d.]+)", _lef_block(tech_lef, "LAYER", metal))
            if not pm:
                raise KitError(f"{metal} has no PITCH in the kit's tech LEF")
            pitches[metal] = um(float(pm.group(1)))
        filler = _lef_block(lef, "MACRO", TEMPLATE_CELL)
        vss = re.search(r"PIN VSS.*?RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", filler, re.S)
        if not vss:
            raise KitError(f"{TEMPLATE_CELL} has no VSS rail in the kit's LEF")
        rail_half = um(float(vss.group(4)))

        ly = kdb.Layout()
        ly.read(str(_kit_file(STDCELL_GDS)))
        cell = ly.cell(TEMPLATE_CELL)
        if cell is None:
            raise KitError(f"{TEMPLATE_CELL} not in {STDCELL_GDS}")

        def boxes(key):
            li = ly.find_layer(*self.layers[key])
            return sorted((s.bbox() for s in cell.shapes(li).each()), key=lambda b: b.bottom) if li is not None else []

        nwell = boxes("NWell")
        psd = boxes("pSD")
        activ = boxes("Activ")
        if len(nwell) != 1 or len(psd) != 2 or not activ:
            raise KitError(f"{TEMPLATE_CELL} does not have the expected well/implant template")
        width = site_w
        nw = nwell[0]
        tap = activ[0]
        return Template(
            site_width=site_w, row_height=row_h,
            m1_pitch=pitches["Metal1"], m2_pitch=pitches["Metal2"],
            rail_half_width=rail_half,
            nwell_bottom=nw.bottom, nwell_overhang=nw.right - width, nwell_top=nw.top,
            psd_tap=(psd[0].right - width, psd[0].bottom, psd[0].top),
            psd_pmos=(psd[1].right - width, psd[1].bottom, psd[1].top),
            tap_half_height=(tap.top - tap.bottom) // 2,
        )


@lru_cache(maxsize=1)
def tech() -> Tech:
    """The kit's technology, read once per process."""
    return Tech()
