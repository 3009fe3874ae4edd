"""Abstract (LEF) view of each cell, generated from its layout.

    python3 -m gamma_tally.views.lef [CELL ...] [--gds-dir build/gds] [--check]

Writes cells/<cell>/<cell>.lef and the merged library/gamma_tally.lef (all cells).
With --check nothing is written: the generated text is compared with the committed
files and any difference is reported (exit 1).

What goes in, and where it comes from:

* SIZE from the prBoundary (189/4), which must sit at (0, 0) and be a whole number of
  the kit's CoreSite wide and one row high (or a whole number of rows: double-height
  cells); SITE CoreSite, SYMMETRY X Y, ORIGIN 0 0.
* CLASS CORE, or CORE SPACER for a cell without signal pins (fillers), as the kit does.
* Pins: every Metal1 pin shape (8/2) must carry exactly one Metal1 text label (8/25)
  naming a pin of the cell's definition.json, and every pin there must have a shape.
  DIRECTION from the definition's pin type; USE SIGNAL, or POWER/GROUND with SHAPE
  ABUTMENT (their port must span the cell's width: the rail) and NETEXPR as the kit
  writes them.
* Antenna: ANTENNAGATEAREA (ANTENNAMODEL OXIDE1) is the sum of W*L of the transistors
  whose gate is on the pin's net, ANTENNADIFFAREA the sum of ad/as of those whose
  drain/source is on it, both from the Magic-extracted netlist (extracted afresh
  into a temporary folder).
* A signal pin's PORT is all the metal of its net, as the kit writes it: the Metal1
  polygons that touch the labelled pin shape, and Metal2 / further Metal1 joined to them
  through Via1 (followed to a fixed point; Metal2 as LAYER Metal2). With only the small
  labelled pad as port and the rest of the net as OBS, OpenROAD found no access point on
  several pins (DRT-0073: a 0.16 um pad takes no Via1 without touching the obstruction,
  and an assembled flop's output column covered its pad on Metal2), found by the flow of
  issue 6. Supply pins keep their rail. The Via1 cuts go in too (a pin's own cuts in its
  PORT, the others in OBS): without them the router dropped its Via1 half onto a cell's
  cut of the same net (merged cut, V1.a in the kit DRC of the routed block).
* OBS: all Metal1 not covered by a pin port, and all other Metal2 (jumpers inside the cell).

Numbers are printed from integer database units (coordinates) or rounded to 1e-6 um2
(areas), so the output is byte-for-byte reproducible.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..runs import run_guarded
from ..tech import STDCELL_LEF, TECH_LEF, _kit_file, _lef_block, tech
from ..tech import STDCELL_LEF, TECH_LEF, KitError, _kit_file, _lef_block, tech
from .extract import ExtractionError, extract
from .spice import mos_devices, subckt_body

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"
LIBRARY_LEF = REPO / "library" / "gamma_tally.lef"
SITE = "CoreSite"

# definition.json pin type -> (LEF DIRECTION, USE)
PIN_TYPES = {
    "input": ("INPUT", "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "tristate": ("OUTPUT TRISTATE", "SIGNAL"),
    "inout": ("INOUT", "SIGNAL"),
    "clock": ("INPUT", "SIGNAL"),  # the kit writes USE SIGNAL on CLK too
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
}
SUPPLY = ("power", "ground")


class LefError(ValueError):
    """The layout or definition cannot give a correct abstract; the message says why."""


def fmt_um(dbu: int) -> str:
    """Integer dbu (1 nm) as micrometres, shortest exact form: 3560 -> 3.56, 0 -> 0."""
    sign = "-" if dbu < 0 else ""
    whole, frac = divmod(abs(int(dbu)), 1000)
    return f"{sign}{whole}" + (f".{frac:03d}".rstrip("0") if frac else "")


def fmt_area(um2: float) -> str:
    s = f"{round(um2, 6):.6f}".rstrip("0").rstrip(".")
    return s or "0"


def _rects(region: kdb.Region) -> list[kdb.Box]:
    """A merged Manhattan region as sorted, non-overlapping rectangles."""
    boxes = []
    for poly in region.merged().each():
        if not poly.is_rectilinear():
            raise LefError(f"Metal1 polygon {poly} is not rectilinear")
        for part in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


@dataclass
class Pin:
    name: str
    kind: str  # definition.json pin type
    ports: kdb.Region
    ports2: kdb.Region = field(default_factory=kdb.Region)  # Metal2 on the pin's net
    vias: kdb.Region = field(default_factory=kdb.Region)    # Via1 cuts on the pin's net
    gate_area: float = 0.0
    diff_area: float = 0.0


@dataclass
class Abstract:
    name: str
    width: int
    height: int
    spacer: bool
    pins: list[Pin] = field(default_factory=list)
    obs: kdb.Region = field(default_factory=kdb.Region)
    obs2: kdb.Region = field(default_factory=kdb.Region)  # Metal2 on no pin's net (jumpers)
    obsv: kdb.Region = field(default_factory=kdb.Region)  # Via1 cuts on no pin's net


def _definition(name: str, cells_dir: Path) -> dict:
    path = cells_dir / name / "definition.json"
    if not path.is_file():
        raise LefError(f"{name}: no definition at {path}")
    d = json.loads(path.read_text())
    pins = d.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise LefError(f"{path}: no 'pins' table")
    for pin, kind in pins.items():
        if kind not in PIN_TYPES:
            raise LefError(f"{path}: pin {pin} has type {kind!r}, not one of {', '.join(PIN_TYPES)}")
    return d


def abstract(gds: Path, name: str, pins: dict[str, str], netlist: Path | None = None) -> Abstract:
    """Read the abstract of cell `name` from `gds`; pins maps pin name -> type.

    netlist: the Magic-extracted netlist for the antenna areas (extracted afresh if None).
    """
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{name}: layout not found: {gds}")
    t = tech()
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell {name}")

    def region(key: str) -> kdb.Region:
        li = ly.find_layer(*t.layers[key])
        return kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()

    pr = region("prBoundary")
    if pr.is_empty():
        raise LefError(f"{name}: no prBoundary {t.layers['prBoundary']} shape")
    box = pr.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: prBoundary lower-left is ({box.left}, {box.bottom}) nm, must be (0, 0)")
    tp = t.template
    # one row high, or a whole number of rows (a double-height VSS-VDD-VSS cell)
    if box.width() % tp.site_width or box.height() % tp.row_height or box.height() <= 0:
        raise LefError(f"{name}: prBoundary {fmt_um(box.width())} x {fmt_um(box.height())} um is not a whole "
                       f"number of {SITE} ({fmt_um(tp.site_width)} x {fmt_um(tp.row_height)} um)")

    metal = region("Metal1").merged()
    pin_shapes = region("Metal1.pin").merged()
    li_text = ly.find_layer(*t.layers["Metal1.text"])
    labels = []
    if li_text is not None:
        it = cell.begin_shapes_rec(li_text)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                tr = it.trans()
                labels.append((s.text_string, tr * s.text_pos))
            it.next()

    ports: dict[str, kdb.Region] = {}
    shapes = sorted(pin_shapes.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    hits = [[i for i, (_, pos) in enumerate(labels) if poly.inside(pos)] for poly in shapes]
    used = {i for h in hits for i in h}
    for i, (lab, pos) in enumerate(labels):
        if i not in used:
            raise LefError(f"{name}: label {lab} at ({fmt_um(pos.x)}, {fmt_um(pos.y)}) um is on no Metal1 "
                           f"pin shape {t.layers['Metal1.pin']}")
    for poly, hit in zip(shapes, hits):
        names = sorted({labels[i][0] for i in hit})
        where = f"({fmt_um(poly.bbox().left)}, {fmt_um(poly.bbox().bottom)}) um"
        if not names:
            raise LefError(f"{name}: Metal1 pin shape at {where} carries no Metal1 label "
                           f"{t.layers['Metal1.text']}")
        if len(names) > 1:
            raise LefError(f"{name}: Metal1 pin shape at {where} carries labels {' and '.join(names)} (short)")
        ports.setdefault(names[0], kdb.Region()).insert(poly)
    for lab in ports:
        if lab not in pins:
            raise LefError(f"{name}: layout pin {lab} is not in definition.json (pins: {', '.join(pins)})")
    for pin in pins:
        if pin not in ports:
            raise LefError(f"{name}: pin {pin} of definition.json has no labelled Metal1 pin shape in {gds.name}")
    for pin, reg in ports.items():
        if not (reg - metal).is_empty():
            raise LefError(f"{name}: pin {pin}'s pin shape is not covered by Metal1 drawing")
        if pins[pin] in SUPPLY:
            rb = reg.bbox()
            if rb.left > 0 or rb.right < box.width():
                raise LefError(f"{name}: {pins[pin]} pin {pin} does not span the cell width "
                               "(SHAPE ABUTMENT needs the rail)")

    signal = [p for p in pins if pins[p] not in SUPPLY]
    ab = Abstract(name, box.width(), box.height(), spacer=not signal)
    # a signal pin's port is the metal of its whole net (Metal1 and Metal2 through Via1)
    metal2, via1 = region("Metal2").merged(), region("Via1")
    ports2 = {}
    for pin in signal:
        ports[pin], ports2[pin] = _net_metal(ports[pin], metal, metal2, via1)
    used1, used2 = kdb.Region(), kdb.Region()
    for pin in signal:
        if not (used1 & ports[pin]).is_empty() or not (used2 & ports2[pin]).is_empty():
            raise LefError(f"{name}: pin {pin}'s net touches another pin's net (short)")
        used1 += ports[pin]
        used2 += ports2[pin]
    all_ports = kdb.Region()
    for r in ports.values():
        all_ports += r
    ab.obs = (metal - all_ports).merged()
    # Metal2 on no pin's net is a jumper inside the cell: the router keeps its own Metal2 off
    ab.obs2 = (metal2 - used2).merged()
    pin_vias = {pin: via1.interacting(ports[pin]).interacting(ports2[pin]) for pin in signal}
    usedv = kdb.Region()
    for r in pin_vias.values():
        usedv += r
    ab.obsv = (via1 - usedv).merged()

    with tempfile.TemporaryDirectory(prefix=f"lef_{name}_") as tmp:
        if netlist is None:
            try:
                netlist = extract(gds.resolve(), name, Path(tmp), expect_devices=bool(signal))
            except ExtractionError as exc:
                raise LefError(f"{name}: extraction for antenna areas failed: {exc}") from exc
        sub_ports, _ = subckt_body(netlist, name)
        devs = mos_devices(netlist, name)
    for pin in pins:
        p = Pin(pin, pins[pin], ports[pin], ports2.get(pin, kdb.Region()), pin_vias.get(pin, kdb.Region()))
        if pins[pin] not in SUPPLY:
            if pin not in sub_ports:
                raise LefError(f"{name}: pin {pin} is not a port of the extracted netlist "
                               f"(ports: {' '.join(sub_ports)})")
            p.gate_area = sum(d.gate_area_um2 for d in devs if d.gate == pin)
            p.diff_area = sum((d.ad_um2 if d.drain == pin else 0.0) + (d.as_um2 if d.source == pin else 0.0)
                              for d in devs)
        ab.pins.append(p)
    return ab


def _net_metal(port: kdb.Region, metal: kdb.Region, metal2: kdb.Region,
               via1: kdb.Region) -> tuple[kdb.Region, kdb.Region]:
    """(Metal1, Metal2) of the net of `port`: the Metal1 polygons touching it and what
    Via1 joins to them, to a fixed point."""
    m1, m2 = metal.interacting(port).merged(), kdb.Region()
    while True:
        n2 = metal2.interacting(via1.interacting(m1)).merged()
        n1 = (m1 + metal.interacting(via1.interacting(n2))).merged()
        if n2.count() == m2.count() and n1.count() == m1.count():
            return n1, n2
        m1, m2 = n1, n2


def macro_text(ab: Abstract) -> str:
    """The MACRO block of one cell, kit style."""
    out = [f"MACRO {ab.name}",
           f"  CLASS {'CORE SPACER' if ab.spacer else 'CORE'} ;",
           "  ORIGIN 0 0 ;",
           f"  FOREIGN {ab.name} 0 0 ;",
           f"  SIZE {fmt_um(ab.width)} BY {fmt_um(ab.height)} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {SITE} ;"]
    for p in ab.pins:
        direction, use = PIN_TYPES[p.kind]
        out += [f"  PIN {p.name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if p.kind in SUPPLY:
            out += ["    SHAPE ABUTMENT ;", f'    NETEXPR "{p.name} {p.name}!" ;']
        if round(p.diff_area, 6) > 0:
            out.append(f"    ANTENNADIFFAREA {fmt_area(p.diff_area)} LAYER Metal1 ;")
        if round(p.gate_area, 6) > 0:
            out += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {fmt_area(p.gate_area)} LAYER Metal1 ;"]
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        RECT {fmt_um(b.left)} {fmt_um(b.bottom)} {fmt_um(b.right)} {fmt_um(b.top)} ;"
                for b in _rects(p.ports)]
        if not p.vias.is_empty():
            out.append("      LAYER Via1 ;")
            out += [f"        RECT {fmt_um(b.left)} {fmt_um(b.bottom)} {fmt_um(b.right)} {fmt_um(b.top)} ;"
                    for b in _rects(p.vias)]
        if not p.ports2.is_empty():
            out.append("      LAYER Metal2 ;")
            out += [f"        RECT {fmt_um(b.left)} {fmt_um(b.bottom)} {fmt_um(b.right)} {fmt_um(b.top)} ;"
                    for b in _rects(p.ports2)]
        out += ["    END", f"  END {p.name}"]
    layers = [(lay, _rects(r)) for lay, r in (("Metal1", ab.obs), ("Via1", ab.obsv), ("Metal2", ab.obs2))]
    if any(rects for _, rects in layers):
        out.append("  OBS")
        for lay, rects in layers:
            if rects:
                out.append(f"    LAYER {lay} ;")
                out += [f"      RECT {fmt_um(b.left)} {fmt_um(b.bottom)} {fmt_um(b.right)} {fmt_um(b.top)} ;"
                        for b in rects]
        out.append("  END")
    out.append(f"END {ab.name}")
    return "\n".join(out) + "\n"


def _header(what: str) -> str:
    # The site is defined in the kit's cell LEF, not its tech LEF: repeat it (read from
    # the kit) so that our LEF reads after the tech LEF alone.
    site = _lef_block(_kit_file(STDCELL_LEF).read_text(), "SITE", SITE)
    body = "\n".join("  " + " ".join(l.split()) for l in site.strip().splitlines())
    return (f"# {what}\n# Generated by gamma_tally.views.lef from the layout; do not edit.\n"
            'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
            f"SITE {SITE}\n{body}\nEND {SITE}\n\n")


def lef_text(macros: list[str], what: str) -> str:
    return _header(what) + "\n".join(macros) + "\nEND LIBRARY\n"


def cell_names(cells_dir: Path = CELLS_DIR) -> list[str]:
    return sorted(p.parent.name for p in cells_dir.glob("*/definition.json"))


def generate(names: list[str], gds_dir: Path, cells_dir: Path = CELLS_DIR) -> dict[Path, str]:
    """Text of every file to write: {path: text}. Raises LefError before anything is written."""
    files: dict[Path, str] = {}
    macros = []
    for name in names:
        d = _definition(name, cells_dir)
        m = macro_text(abstract(gds_dir / f"{name}.gds", name, d["pins"]))
        macros.append(m)
        files[cells_dir / name / f"{name}.lef"] = lef_text([m], f"{name}: gamma-tally cell abstract")
    files[LIBRARY_LEF] = lef_text(macros, "gamma_tally: cell abstracts of the whole library")
    return files


def _dbu(text: str) -> int:
    return int(round(float(text) * 1000))


def parse_macros(text: str) -> dict[str, dict]:
    """The geometry of every MACRO of a LEF text: {name: {"size": (w, h) dbu,
    "pins": {pin: [Box]} (Metal1), "pins2": {pin: [Box]} (Metal2), "obs": [Box], "obs2": [Box]}}."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\n", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        size = re.search(r"SIZE (\S+) BY (\S+) ;", body)
        rect = lambda t: [kdb.Box(*map(_dbu, r)) for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", t)]
        pins, pins2, pinsv = {}, {}, {}
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", body, re.S | re.M):
            lays = {l.group(1): rect(l.group(2)) for l in
                    re.finditer(r"^      LAYER (\S+) ;\n(.*?)(?=^      LAYER |\Z)", p.group(2), re.S | re.M)}
            pins[p.group(1)] = lays.get("Metal1", [])
            pins2[p.group(1)] = lays.get("Metal2", [])
            pinsv[p.group(1)] = lays.get("Via1", [])
        obs = re.search(r"^  OBS\n(.*?)^  END\n", body, re.S | re.M)
        by_layer = {}
        if obs:
            for lay in re.finditer(r"LAYER (\S+) ;\n(.*?)(?=^    LAYER |\Z)", obs.group(1), re.S | re.M):
                by_layer[lay.group(1)] = rect(lay.group(2))
        out[name] = {"size": (_dbu(size.group(1)), _dbu(size.group(2))) if size else None,
                     "pins": pins, "pins2": pins2, "pinsv": pinsv, "obsv": by_layer.get("Via1", []), "obs": by_layer.get("Metal1", []), "obs2": by_layer.get("Metal2", [])}
    return out


def check_against_layout(lef_text: str, gds_dir: Path, cells_dir: Path = CELLS_DIR,
                         names: list[str] | None = None) -> list[str]:
    """LEF versus layout: every macro's SIZE, pin set, each pin's port RECTs and the OBS
    must be the layout's (prBoundary, labelled Metal1 pin shapes, other Metal1). Returns
    the differences, each naming the cell, the pin and the RECT (empty: they agree)."""
    macros = parse_macros(lef_text)
    problems = []
    for name in names if names is not None else sorted(macros):
        if name not in macros:
            problems.append(f"{name}: no MACRO in the LEF")
            continue
        m = macros[name]
        ab = abstract(Path(gds_dir) / f"{name}.gds", name, _definition(name, cells_dir)["pins"])
        if m["size"] != (ab.width, ab.height):
            got = "none" if m["size"] is None else " BY ".join(fmt_um(v) for v in m["size"])
            problems.append(f"{name}: LEF SIZE {got} differs from the layout's prBoundary "
                            f"{fmt_um(ab.width)} BY {fmt_um(ab.height)}")
        ports = {p.name: p.ports for p in ab.pins}
        ports2 = {p.name: p.ports2 for p in ab.pins}
        portsv = {p.name: p.vias for p in ab.pins}
        for pin in sorted(set(ports) - set(m["pins"])):
            problems.append(f"{name}: layout pin {pin} is missing from the LEF")
        for pin in sorted(set(m["pins"]) - set(ports)):
            problems.append(f"{name}: LEF pin {pin} is not a pin of the layout")
        shapes = [(f"pin {p}", m["pins"][p], ports[p]) for p in sorted(set(ports) & set(m["pins"]))]
        shapes += [(f"pin {p} Metal2", m["pins2"][p], ports2[p]) for p in sorted(set(ports) & set(m["pins"]))]
        shapes += [(f"pin {p} Via1", m["pinsv"][p], portsv[p]) for p in sorted(set(ports) & set(m["pins"]))]
        shapes.append(("OBS Via1", m["obsv"], ab.obsv))
        shapes.append(("OBS", m["obs"], ab.obs))
        shapes.append(("OBS Metal2", m["obs2"], ab.obs2))
        for what, rects, layout in shapes:
            lef_reg = kdb.Region()
            for b in rects:
                lef_reg.insert(b)
            for b in rects:
                off = kdb.Region(b) - layout
                if not off.is_empty():
                    where = {"OBS": "off the layout's Metal1", "OBS Metal2": "off the layout's Metal2",
                             "OBS Via1": "off the layout's Via1"}.get(
                        what, "off its Metal2 pin net in the layout" if what.endswith(("Metal2", "Via1"))
                        else "off its Metal1 pin shape in the layout")
                    rect = " ".join(fmt_um(v) for v in (b.left, b.bottom, b.right, b.top))
                    problems.append(f"{name}: {what} RECT {rect} is {where}")
            for b in _rects(layout - lef_reg):
                problems.append(f"{name}: layout {what} shape {' '.join(fmt_um(v) for v in (b.left, b.bottom, b.right, b.top))} "
                                "is not in the LEF")
    return problems


def write_files(files: dict[Path, str]) -> None:
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(f".{path.name}.tmp")
        tmp.write_text(text)
        os.replace(tmp, path)


def openroad_read(lefs: list[Path], guard_s: float = 120) -> list[str]:
    """Read the kit's tech LEF, then `lefs`, in OpenROAD; returns its warning and error
    lines (empty: read cleanly). Raises LefError if OpenROAD is missing, crashes or hangs
    (no exit within the guard_s hang guard)."""
    if shutil.which("openroad") is None:
        raise LefError("openroad is not on PATH")
    tech_lef = _kit_file(TECH_LEF)
    with tempfile.TemporaryDirectory(prefix="lef_read_") as tmp:
        script = Path(tmp) / "read.tcl"
        script.write_text("".join(f"read_lef {{{p}}}\n" for p in [tech_lef, *map(Path, lefs)]))
        proc = run_guarded(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                           tool="openroad (read_lef)", guard_s=guard_s, error=LefError,
                           capture_output=True, text=True, cwd=tmp)
    out = proc.stdout + proc.stderr
    problems = [l for l in out.splitlines() if re.search(r"\b(WARNING|ERROR|Error)\b", l)]
    if proc.returncode != 0 and not problems:
        problems = [f"openroad exit {proc.returncode}: {out[-500:]}"]
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cell names (default: all; the merged LEF always takes all)")
    ap.add_argument("--gds-dir", default=str(REPO / "build" / "gds"))
    ap.add_argument("--check", action="store_true", help="compare with the committed files, write nothing")
    a = ap.parse_args(argv)
    names = cell_names()
    for c in a.cells:
        if c not in names:
            print(f"error: no cell {c} (cells: {', '.join(names)})", file=sys.stderr)
            return 1
    try:
        files = generate(names, Path(a.gds_dir))
    except (LefError, ExtractionError, KitError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    if a.cells:
        keep = {CELLS_DIR / c / f"{c}.lef" for c in a.cells} | {LIBRARY_LEF}
        files = {p: t for p, t in files.items() if p in keep}
    if a.check:
        bad = [p for p, t in files.items() if not p.is_file() or p.read_text() != t]
        for p in bad:
            print(f"differs from generated: {p.relative_to(REPO)}", file=sys.stderr)
            if p.is_file():  # say where the committed geometry left the layout
                try:
                    problems = check_against_layout(p.read_text(), Path(a.gds_dir), names=None)
                except (LefError, ExtractionError, ValueError) as exc:
                    problems = [f"cannot compare with the layout: {exc}"]
                for problem in problems:
                    print(f"    {problem}", file=sys.stderr)
        return 1 if bad else 0
    write_files(files)
    for p in files:
        print(p.relative_to(REPO))
    return 0


if __name__ == "__main__":
    sys.exit(main())
