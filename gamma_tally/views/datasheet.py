"""One-page datasheet per cell, and a committed text version of its tables.

    python3 -m gamma_tally.views.datasheet [CELL ...] [--md-only] [--check]
        [--gds-dir build/gds] [--out build/datasheets]

For every cell with cells/<cell>/definition.json (default: all of them):

* cells/<cell>/<cell>_datasheet.md: the tables only (function, pins, area, timing,
  energy, leakage), deterministic, committed so that reviewers can diff it;
* build/datasheets/<cell>.pdf and <cell>.png: the same tables on one A4 page with a
  picture of the layout (KLayout, kit layer properties) and of the schematic (xschem
  SVG export, converted with cairosvg). The page needs matplotlib and cairosvg (the
  project's .venv, `make venv`); --md-only writes the text version alone.

With --check nothing is written: the generated text is compared with the committed
<cell>_datasheet.md files (exit 1 on a difference).

Where the numbers come from:

* function table: the definition's "function_table" if present (hand-written, for cells
  whose function is only in the Verilog model; schema in cells/README.md), else derived
  from its "liberty" section: a truth table for combinational cells, a next-state
  table for a flip-flop or latch; fillers say so;
* pins: the definition's "pins"; input capacitance from our typical-corner Liberty
  (library/gamma_tally_typ_1p20V_25C.lib), beside the kit equivalent's;
* area: our committed LEF (cells/<cell>/<cell>.lef, SIZE), else our Liberty; the kit
  equivalent's from the kit's LEF; sites = width / CoreSite width;
* delay, transition, internal energy: every table interpolated (bilinear, in the
  table's own indices) at an input slew of 0.0966 ns (the kit grid's second slew point)
  and an output load of 0.020 pF, for our Liberty and the kit's Liberty of the same
  corner (typ 1.20 V 25 C, slow 1.08 V 125 C); constraints at 0.0966 ns on both pins;
* leakage: cell_leakage_power of both.

A cell missing from one of our Liberty files (or the file itself missing) is written
"not characterised yet" in our columns; the kit's columns are still filled.
"""
from __future__ import annotations

import argparse
import bisect
import json
import os
import re
import shutil
import sys
import textwrap
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..runs import run_guarded
from ..netlist import XSCHEM_UNDO_IN_MEMORY, xschem_env
from ..tech import KitError, kit_root
from .characterize.libparse import Group, parse as parse_liberty
from .characterize.logic import Expr, SpecError
from .characterize.spec import parse as parse_spec

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"
LIBRARY_DIR = REPO / "library"

# corner -> (label, our Liberty file name, the kit's Liberty file name)
CORNERS = {
    "typ": ("typ 1.20 V 25 C", "gamma_tally_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": ("slow 1.08 V 125 C", "gamma_tally_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
}
SLEW_NS = 0.0966      # the kit grid's second input-transition index
LOAD_PF = 0.020       # between the kit's first two load points of a 1x..4x cell
NOT_CHARACTERISED = "not characterised yet"
NONE = "–"

DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset",
               "three_state_enable", "three_state_disable")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling",
                    "recovery_rising", "removal_rising", "recovery_falling", "removal_falling")
ARROW = "→"


class DatasheetError(ValueError):
    """A cell, definition or input file the datasheet cannot be made from."""


# ---------------------------------------------------------------------------- inputs

def cell_names(cells_dir: Path = CELLS_DIR) -> list[str]:
    return sorted(p.parent.name for p in cells_dir.glob("*/definition.json"))


def load_definition(name: str, cells_dir: Path = CELLS_DIR) -> dict:
    names = cell_names(cells_dir)
    if name not in names:
        raise DatasheetError(f"unknown cell {name!r}: no {cells_dir.name}/{name}/definition.json "
                             f"(cells: {', '.join(names) or 'none'})")
    path = cells_dir / name / "definition.json"
    try:
        d = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: not valid JSON: {exc}") from None
    if d.get("name") != name:
        raise DatasheetError(f"{path}: name {d.get('name')!r} differs from its folder {name!r}")
    return d


def kit_dir() -> Path:
    return kit_root()


def kit_file(*parts) -> Path:
    p = kit_dir().joinpath(*parts)
    if not p.is_file():
        raise DatasheetError(f"kit file missing: {p}")
    return p


@lru_cache(maxsize=None)
def _liberty(path: str, mtime: float) -> Group:
    try:
        return parse_liberty(Path(path).read_text())
    except (ValueError, IndexError, AssertionError) as exc:
        raise DatasheetError(f"{path}: cannot read Liberty: {exc}") from None


def read_liberty(path: Path) -> Group | None:
    """The parsed library, or None when the file does not exist (yet)."""
    path = Path(path)
    if not path.is_file():
        return None
    return _liberty(str(path), path.stat().st_mtime)


def lib_cell(lib: Group | None, name: str | None) -> Group | None:
    if lib is None or not name:
        return None
    found = lib.find("cell", name)
    return found[0] if found else None


def default_libraries() -> dict[str, tuple[Path, Path]]:
    """corner -> (our Liberty path, the kit's Liberty path)."""
    return {c: (LIBRARY_DIR / ours, kit_file("libs.ref", "sg13g2_stdcell", "lib", kit))
            for c, (_, ours, kit) in CORNERS.items()}


@lru_cache(maxsize=None)
def _lef_text(path: str) -> str:
    return Path(path).read_text()


def lef_size(path: Path, macro: str) -> tuple[float, float] | None:
    if not Path(path).is_file():
        return None
    text = _lef_text(str(path))
    m = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$", text, re.S | re.M)
    if not m:
        return None
    s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
    return (float(s.group(1)), float(s.group(2))) if s else None


def site_width() -> float:
    text = _lef_text(str(kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")))
    m = re.search(r"^SITE\s+CoreSite\s*$.*?SIZE\s+([\d.]+)\s+BY", text, re.S | re.M)
    if not m:
        raise DatasheetError("kit LEF: no SITE CoreSite with a SIZE")
    return float(m.group(1))


# ---------------------------------------------------------------------- function table

@dataclass
class Table:
    columns: list[str]
    rows: list[list[str]]
    note: str = ""


def _bits(n: int, k: int) -> list[int]:
    return [(k >> (n - 1 - i)) & 1 for i in range(n)]


def function_table(d: dict) -> Table | None:
    """The cell's function or next-state table (None: the cell has no logic)."""
    where = f"cells/{d.get('name')}/definition.json"
    if "function_table" in d:
        return _given_table(d["function_table"], where)
    lib = d.get("liberty")
    if not isinstance(lib, dict):
        if d.get("function") is None and not any(t in ("input", "output") for t in (d.get("pins") or {}).values()):
            return None
        raise DatasheetError(f"{where}: no \"liberty\" section and no \"function_table\": "
                             "the datasheet cannot state the function")
    try:
        spec = parse_spec(d, where)
    except SpecError as exc:
        raise DatasheetError(str(exc)) from None
    if spec.filler:
        return None
    m = spec.model
    if m.kind == "comb":
        return _truth_table(m)
    return _next_state_table(m, spec.seq)


def _given_table(t, where: str) -> Table:
    if not isinstance(t, dict):
        raise DatasheetError(f"{where}: function_table must be an object with \"columns\" and \"rows\"")
    extra = set(t) - {"columns", "rows", "note"}
    if extra:
        raise DatasheetError(f"{where}: function_table: unknown key(s) {', '.join(sorted(extra))}")
    cols, rows = t.get("columns"), t.get("rows")
    if not (isinstance(cols, list) and cols and all(isinstance(c, str) and c for c in cols)):
        raise DatasheetError(f"{where}: function_table.columns must be a non-empty list of names")
    if not (isinstance(rows, list) and rows):
        raise DatasheetError(f"{where}: function_table.rows must be a non-empty list of rows")
    out = []
    for i, r in enumerate(rows):
        if not isinstance(r, list) or len(r) != len(cols):
            raise DatasheetError(f"{where}: function_table.rows[{i}] must have {len(cols)} entries "
                                 f"({', '.join(cols)})")
        if not all(isinstance(x, (str, int)) and not isinstance(x, bool) for x in r):
            raise DatasheetError(f"{where}: function_table.rows[{i}]: entries must be strings or 0/1")
        out.append([str(x) for x in r])
    note = t.get("note", "")
    if not isinstance(note, str):
        raise DatasheetError(f"{where}: function_table.note must be a string")
    return Table(list(cols), out, note)


def _truth_table(m) -> Table:
    outs = list(m.outputs)
    rows = []
    for k in range(2 ** len(m.inputs)):
        v = dict(zip(m.inputs, _bits(len(m.inputs), k)))
        rows.append([str(v[p]) for p in m.inputs] + [str(m.out(o, v, None)) for o in outs])
    note = "; ".join(f"{o} = {m.outputs[o].text}" for o in outs)
    return Table(m.inputs + outs, rows, note)


def _next_state_table(m, seq_text: dict) -> Table:
    """Asynchronous controls first, then the storing event per data combination, then hold."""
    q, qn = m.state
    seq = m.seq
    async_pins = sorted(set().union(*(seq[k].names for k in ("clear", "preset") if k in seq)))
    trig_key = "clocked_on" if m.kind == "ff" else "enable"
    trig = seq[trig_key]
    data_key = "next_state" if m.kind == "ff" else "data_in"
    data = [p for p in m.inputs if p in seq[data_key].names and p not in async_pins and p not in trig.names]
    trig_col = trig.text.replace(" ", "")
    store, hold = ("↑", "no ↑") if m.kind == "ff" else ("1", "0")
    cols = async_pins + [trig_col] + data + [f"{q}+"]
    # outputs that are the stored bit or its complement get their own column
    state_outs = {}
    for o, f in m.outputs.items():
        if set(f.names) <= {q, qn} and o not in m.three_state:
            a, b = f({q: 0, qn: 1}), f({q: 1, qn: 0})
            if (a, b) in ((0, 1), (1, 0)):
                state_outs[o] = a == 1
    cols += list(state_outs)

    def outs(nxt: str) -> list[str]:
        r = []
        for o, inv in state_outs.items():
            if not inv:
                r.append(nxt)
            else:
                r.append({"0": "1", "1": "0"}.get(nxt, nxt[1:] if nxt.startswith("!") else "!" + nxt))
        return r

    def next_value(v: dict) -> str:
        a = seq[data_key]({**v, q: 0, qn: 1})
        b = seq[data_key]({**v, q: 1, qn: 0})
        return {(0, 0): "0", (1, 1): "1", (0, 1): q, (1, 0): f"!{q}"}[(a, b)]

    rows = []
    inactive = []
    for k in range(2 ** len(async_pins)):
        v = dict(zip(async_pins, _bits(len(async_pins), k)))
        clr = "clear" in seq and seq["clear"](v)
        pre = "preset" in seq and seq["preset"](v)
        if clr or pre:
            nxt = "0" if clr else "1"
            rows.append([str(v[p]) for p in async_pins] + ["x"] + ["x"] * len(data) + [nxt] + outs(nxt))
        else:
            inactive.append(v)
    for v in inactive:
        a = [str(v[p]) for p in async_pins]
        for k in range(2 ** len(data)):
            dv = dict(zip(data, _bits(len(data), k)))
            nxt = next_value({**v, **dv})
            rows.append(a + [store] + [str(dv[p]) for p in data] + [nxt] + outs(nxt))
        rows.append(a + [hold] + ["x"] * len(data) + [q] + outs(q))
    desc = ", ".join(f"{k} = {seq_text[k]}" for k in (trig_key, data_key, "clear", "preset") if k in seq_text)
    note = (f"{m.kind}: {desc}; {q} = stored bit, {q}+ = after the event; "
            + "; ".join(f"{o} = {f.text}" for o, f in m.outputs.items()))
    return Table(cols, rows, note)


# --------------------------------------------------------------------- Liberty lookups

def _floats(s) -> list[float]:
    if isinstance(s, list):
        s = ",".join(s)
    return [float(x) for x in s.replace(" ", "").split(",") if x]


def _template(lib: Group, name: str) -> Group | None:
    for kind in ("lu_table_template", "power_lut_template"):
        t = lib.find(kind, name)
        if t:
            return t[0]
    return None


def _interp1(xs: list[float], ys: list[float], x: float) -> float:
    if len(xs) == 1:
        return ys[0]
    i = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    x0, x1 = xs[i - 1], xs[i]
    return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - x0) / (x1 - x0)


def table_value(lib: Group, table: Group) -> float:
    """The table at input slew SLEW_NS and output load LOAD_PF (constraints: slew on both)."""
    vals = [_floats(r) for r in table.attrs["values"]]
    tmpl = _template(lib, table.args[0]) if table.args else None
    idx, var = [], []
    for n in (1, 2):
        key = f"index_{n}"
        if key in table.attrs:
            idx.append(_floats(table.attrs[key]))
        elif tmpl is not None and key in tmpl.attrs:
            idx.append(_floats(tmpl.attrs[key]))
        if tmpl is not None and f"variable_{n}" in tmpl.attrs:
            var.append(tmpl.attrs[f"variable_{n}"])
    if not idx:                               # scalar
        return vals[0][0]
    pts = [LOAD_PF if "capacitance" in v else SLEW_NS for v in var] or [SLEW_NS] * len(idx)
    pts += [SLEW_NS] * (len(idx) - len(pts))
    if len(idx) == 1:
        row = vals[0] if len(vals) == 1 else [r[0] for r in vals]
        return _interp1(idx[0], row, pts[0])
    col = [_interp1(idx[1], r, pts[1]) for r in vals]
    return _interp1(idx[0], col, pts[0])


def _arcs(lib: Group, cell: Group) -> dict[tuple[str, str, str], Group]:
    """(related pin, pin, timing_type) -> timing group."""
    out = {}
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            out[(t.attrs.get("related_pin", ""), pin.args[0], t.attrs.get("timing_type", "combinational"))] = t
    return out


def _match(arcs: dict, key: tuple) -> tuple | None:
    """The kit arc for one of ours: same pins and type, else same type and related pin, else
    same type and output pin, else the only arc of that type."""
    if key in arcs:
        return key
    rel, pin, typ = key
    for test in (lambda k: k[2] == typ and k[0] == rel, lambda k: k[2] == typ and k[1] == pin):
        c = sorted(k for k in arcs if test(k))
        if len(c) == 1:
            return c[0]
    c = sorted(k for k in arcs if k[2] == typ)
    return c[0] if len(c) == 1 else None


def _fmt(v: float | None, scale: float, digits: int) -> str:
    if v is None:
        return NONE
    s = f"{v * scale:.{digits}f}"
    return "0" + s[2:] if s.startswith("-0") and float(s) == 0 else s


def _power_groups(pin: Group, related: str | None) -> list[Group]:
    return [g for g in pin.find("internal_power") if g.attrs.get("related_pin") == related]


def _energy(lib: Group, groups: list[Group], kind: str) -> float | None:
    v = [table_value(lib, g.find(kind)[0]) for g in groups if g.find(kind)]
    return sum(v) / len(v) if v else None


# ------------------------------------------------------------------------ the sheet data

@dataclass
class Sheet:
    name: str
    d: dict
    kit: str | None
    func: Table | None
    pins: Table
    area: Table
    timing: Table | None
    energy: Table | None
    leakage: Table
    missing: list[str]        # one sentence per corner whose Liberty lacks the cell


def sheet(name: str, libraries: dict | None = None, cells_dir: Path = CELLS_DIR) -> Sheet:
    d = load_definition(name, cells_dir)
    libraries = libraries or default_libraries()
    kit = d.get("kit_equivalent")
    ours, theirs, missing = {}, {}, []
    for c, (op, kp) in libraries.items():
        ol, kl = read_liberty(op), read_liberty(kp)
        ours[c] = (ol, lib_cell(ol, name))
        theirs[c] = (kl, lib_cell(kl, kit))
        if ours[c][1] is None:
            why = "file missing" if ol is None else "no cell in it"
            missing.append(f"{c}: {NOT_CHARACTERISED} ({Path(op).name}: {why})")
        if kit and kl is not None and theirs[c][1] is None:
            raise DatasheetError(f"cells/{name}/definition.json: kit_equivalent {kit!r} "
                                 f"is not in {Path(kp).name}")
    corners = list(libraries)
    return Sheet(name=name, d=d, kit=kit, func=function_table(d),
                 pins=_pin_table(d, ours.get("typ") or ours[corners[0]], theirs.get("typ") or theirs[corners[0]]),
                 area=_area_table(name, d, kit, ours, cells_dir),
                 timing=_timing_table(ours, theirs, corners),
                 energy=_energy_table(ours, theirs, corners),
                 leakage=_leakage_table(ours, theirs, corners),
                 missing=missing)


def _pin_table(d, ours, theirs) -> Table:
    (ol, oc), (kl, kc) = ours, theirs
    rows = []
    for p, kind in (d.get("pins") or {}).items():
        def cap(cell):
            if cell is None:
                return None
            g = cell.find("pin", p)
            return float(g[0].attrs["capacitance"]) if g and "capacitance" in g[0].attrs else None
        if kind in ("power", "ground"):
            o = k = NONE
        elif kind == "output":
            o = k = NONE
        else:
            o = NOT_CHARACTERISED if oc is None else _fmt(cap(oc), 1000, 2)
            k = _fmt(cap(kc), 1000, 2)
        rows.append([p, kind, o, k])
    return Table(["pin", "direction", "C typ (fF)", "kit C typ (fF)"], rows)


def _area_table(name, d, kit, ours, cells_dir) -> Table:
    sw = site_width()
    kit_lef = kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
    rows = []
    size = lef_size(cells_dir / name / f"{name}.lef", name)
    if size:
        rows.append([name, f"{size[0] * size[1]:.3f}", f"{size[0] / sw:g}", f"{size[0]:g} x {size[1]:g}"])
    else:
        cell = next((c for _, c in ours.values() if c is not None), None)
        a = float(cell.attrs["area"]) if cell is not None and "area" in cell.attrs else None
        rows.append([name, _fmt(a, 1, 3) if a else "no LEF or Liberty yet", NONE, NONE])
    if kit:
        ks = lef_size(kit_lef, kit)
        if not ks:
            raise DatasheetError(f"kit_equivalent {kit!r}: no MACRO with a SIZE in the kit's LEF")
        rows.append([kit, f"{ks[0] * ks[1]:.3f}", f"{ks[0] / sw:g}", f"{ks[0]:g} x {ks[1]:g}"])
    return Table(["cell", "area (um2)", "sites", "W x H (um)"], rows)


def _corner_cols(corners, what=""):
    cols = []
    for c in corners:
        cols += [f"{c}{what}", f"kit {c}{what}"]
    return cols


def _timing_table(ours, theirs, corners) -> Table | None:
    keys = []
    for c in corners:
        lib, cell = ours[c]
        if cell is not None:
            keys += [k for k in _arcs(lib, cell) if k not in keys]
    base_ours = bool(keys)
    if not keys:                  # not characterised: show the kit's arcs
        for c in corners:
            lib, cell = theirs[c]
            if cell is not None:
                keys += [k for k in _arcs(lib, cell) if k not in keys]
    keys = [k for k in keys if k[2] in DELAY_TYPES + CONSTRAINT_TYPES]
    if not keys:
        return None
    order = {t: i for i, t in enumerate(DELAY_TYPES + CONSTRAINT_TYPES)}
    keys.sort(key=lambda k: (order[k[2]], k[1], k[0]))
    rows = []
    for key in keys:
        rel, pin, typ = key
        if typ in DELAY_TYPES:
            quantities = [("delay rise", "cell_rise"), ("delay fall", "cell_fall"),
                          ("transition rise", "rise_transition"), ("transition fall", "fall_transition")]
        else:
            quantities = [(f"{typ} rise", "rise_constraint"), (f"{typ} fall", "fall_constraint")]
        for label, table in quantities:
            if typ in CONSTRAINT_TYPES:
                name = f"{pin} to {rel}"
            else:
                name = f"{rel}{ARROW}{pin}" + ("" if typ == "combinational" else f" ({typ})")
            row = [name, label]
            present = False
            for c in corners:
                for side, base in ((ours, base_ours), (theirs, True)):
                    lib, cell = side[c]
                    if cell is None:
                        row.append(NOT_CHARACTERISED if side is ours else NONE)
                        continue
                    arcs = _arcs(lib, cell)
                    k = key if (side is ours or not base_ours) else _match(arcs, key)
                    g = arcs.get(k) if k else None
                    t = g.find(table) if g is not None else []
                    if t:
                        present = True
                        v = table_value(lib, t[0])
                        row.append(_fmt(v, 1000, 1) + ("" if k == key else f" ({k[0]}{ARROW}{k[1]})"))
                    else:
                        row.append(NONE)
            if present:
                rows.append(row)
    return Table(["arc", "quantity (ps)"] + _corner_cols(corners), rows,
                 ("" if base_ours else "arcs of the kit equivalent (ours not characterised yet); ")
                 + f"at input slew {SLEW_NS:g} ns, output load {LOAD_PF * 1000:g} fF (constraints: "
                 f"{SLEW_NS:g} ns on both pins); interpolated in each table")


def _energy_table(ours, theirs, corners) -> Table | None:
    """Internal energy per output transition (fJ) and per input-pin transition (mean over states)."""
    keys = []
    for side in (ours, theirs):
        for c in corners:
            lib, cell = side[c]
            if cell is None:
                continue
            for pin in cell.find("pin"):
                for g in pin.find("internal_power"):
                    k = (g.attrs.get("related_pin"), pin.args[0])
                    if k not in keys and (side is ours or not any(ours[x][1] is not None for x in corners)):
                        keys.append(k)
    if not keys:
        return None
    keys.sort(key=lambda k: (k[0] is None, k[1], k[0] or ""))
    rows = []
    for rel, pin in keys:
        for label, kind in (("rise", "rise_power"), ("fall", "fall_power")):
            row = [f"{rel}{ARROW}{pin}" if rel else f"{pin} (input, no output change)", label]
            present = False
            for c in corners:
                for side in (ours, theirs):
                    lib, cell = side[c]
                    if cell is None:
                        row.append(NOT_CHARACTERISED if side is ours else NONE)
                        continue
                    p = cell.find("pin", pin)
                    v = _energy(lib, _power_groups(p[0], rel), kind) if p else None
                    present |= v is not None
                    row.append(_fmt(v, 1000, 2))   # pJ (1 pF x 1 V^2) -> fJ
            if present:
                rows.append(row)
    return Table(["pins", "edge (fJ)"] + _corner_cols(corners), rows,
                 f"internal energy at input slew {SLEW_NS:g} ns, output load {LOAD_PF * 1000:g} fF; "
                 "input-pin rows: mean over the Liberty's `when` states")


def _leakage_table(ours, theirs, corners) -> Table:
    row = ["cell_leakage_power (pW)"]
    for c in corners:
        for side in (ours, theirs):
            lib, cell = side[c]
            if cell is None:
                row.append(NOT_CHARACTERISED if side is ours else NONE)
            else:
                v = cell.attrs.get("cell_leakage_power")
                row.append(NONE if v is None else _fmt(float(v), 1, 1))
    return Table(["", *_corner_cols(corners)], [row])


# ------------------------------------------------------------------------- text version

def _md_table(t: Table) -> list[str]:
    esc = lambda s: str(s).replace("|", "\\|")
    out = ["| " + " | ".join(esc(c) for c in t.columns) + " |",
           "|" + "---|" * len(t.columns)]
    out += ["| " + " | ".join(esc(x) for x in r) + " |" for r in t.rows]
    if t.note:
        out += ["", t.note.replace("|", "\\|")]
    return out


def one_line(d: dict) -> str:
    f = d.get("function")
    desc = (d.get("description") or "").strip()
    return f"{desc} {f}." if f and f not in desc else desc


def markdown(s: Sheet) -> str:
    d = s.d
    lines = [f"# {s.name}", "", "Generated by gamma_tally.views.datasheet; do not edit.", "",
             one_line(d), "", f"Kit equivalent: {s.kit or NONE}.", ""]
    for m in s.missing:
        lines += [f"Liberty {m}.", ""]
    lines += ["## Function", ""]
    if s.func is None:
        lines += ["No logic: rails, ties and wells only (filler).", ""]
    else:
        lines += _md_table(s.func) + [""]
    lines += ["## Pins", ""] + _md_table(s.pins) + [""]
    lines += ["## Area", ""] + _md_table(s.area) + [""]
    lines += ["## Timing", ""]
    lines += (_md_table(s.timing) if s.timing else ["No timing arcs."]) + [""]
    lines += ["## Internal energy", ""]
    lines += (_md_table(s.energy) if s.energy else ["No internal power tables."]) + [""]
    lines += ["## Leakage", ""] + _md_table(s.leakage) + [""]
    lines += ["Corners: " + "; ".join(f"{c} = {CORNERS[c][0]}" for c in CORNERS)
              + ". Ours from library/*.lib (extracted layout, ngspice); kit from sg13g2_stdcell."]
    return "\n".join(lines) + "\n"


def md_path(name: str, cells_dir: Path = CELLS_DIR) -> Path:
    return cells_dir / name / f"{name}_datasheet.md"


def _write_atomic(path: Path, data: bytes | str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "wb") as f:
            f.write(data.encode() if isinstance(data, str) else data)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


# ------------------------------------------------------------------------------ pictures

def layout_png(gds: Path, out: Path, width: int = 900, height: int = 900) -> Path:
    import klayout.lay as lay
    if not gds.is_file():
        raise DatasheetError(f"layout missing: {gds} (run `python3 -m gamma_tally.build`)")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    tmp = out.with_name(f".{out.name}")
    view.save_image(str(tmp), width, height)
    os.replace(tmp, out)
    return out


def schematic_png(sch: Path, out: Path, width: int = 1200) -> Path:
    try:
        import cairosvg
    except ImportError:
        raise DatasheetError("cairosvg is not installed: run `make venv` and use .venv/bin/python") from None
    if not sch.is_file():
        raise DatasheetError(f"schematic missing: {sch}")
    if shutil.which("xschem") is None:
        raise DatasheetError("xschem not found on PATH")
    rc = kit_file("libs.tech", "xschem", "xschemrc")
    with tempfile.TemporaryDirectory() as td:
        svg = Path(td) / "s.svg"
        cmd = ["xschem", "-q", "-x", "--rcfile", str(rc), "--preinit", "set dark_colorscheme 0",
               "--tcl", XSCHEM_UNDO_IN_MEMORY, "--svg", "--plotfile", str(svg), str(sch.resolve())]
        proc = run_guarded(cmd, tool=f"xschem (SVG of {sch.name})", guard_s=120, error=DatasheetError,
                           cwd=sch.parent, env=xschem_env(td),  # its own HOME: see netlist.py
                           capture_output=True, text=True)
        if proc.returncode != 0 or not svg.is_file() or svg.stat().st_size == 0:
            raise DatasheetError(f"xschem wrote no SVG for {sch} (exit {proc.returncode}):\n"
                                 + (proc.stdout + proc.stderr)[-2000:])
        tmp = out.with_name(f".{out.name}")
        cairosvg.svg2png(url=str(svg), write_to=str(tmp), output_width=width, background_color="white")
        os.replace(tmp, out)
    return out


# -------------------------------------------------------------------------------- page

PAGE_BOTTOM = 0.04       # figure fraction kept free above the corner footnote
PICTURE_HEIGHTS = (0.25, 0.21, 0.17, 0.13)  # tried in turn until the tables fit
COMFORTABLE_ROW_HEIGHT = 0.0095
FUNC_PART_ROWS = 24      # a longer function table is drawn as side-by-side parts
MIN_ROW_HEIGHT = 0.006   # smaller rows are unreadable: refuse the page


def render_page(s: Sheet, layout: Path, schematic: Path | None, pdf: Path, png: Path) -> None:
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.image as mpimg
        import matplotlib.pyplot as plt
    except ImportError:
        raise DatasheetError("matplotlib is not installed: run `make venv` and use .venv/bin/python") from None
    plt.rcParams.update({"font.size": 6.5, "pdf.fonttype": 42, "svg.hashsalt": "gamma-tally"})
    fig = plt.figure(figsize=(8.27, 11.69))
    fig.text(0.05, 0.965, s.name, fontsize=18, weight="bold", va="top")
    desc = textwrap.wrap(one_line(s.d), 125)
    fig.text(0.05, 0.935, "\n".join(desc), fontsize=7.5, va="top", linespacing=1.2)
    sub_y = 0.935 - 0.0135 * len(desc) - 0.004
    sub = f"Kit equivalent: {s.kit or NONE}.   gamma-tally, IHP SG13G2"
    if s.missing:
        sub += "   Liberty " + "; ".join(s.missing)
    fig.text(0.05, sub_y, sub, fontsize=7, va="top", color="#444444")

    def picture(rect, path, title):
        ax = fig.add_axes(rect)
        ax.set_axis_off()
        ax.set_title(title, fontsize=8, loc="left")
        if path is None:
            ax.text(0.5, 0.5, "no schematic", ha="center", va="center")
        else:
            ax.imshow(mpimg.imread(str(path)))

    def needed(t: Table, rh: float) -> float:
        return (len(t.rows) + 1) * rh + 0.03 + (0.016 if t.note else 0.0)

    # a long truth table (a 4:1 mux has 64 rows) goes into side-by-side parts of FUNC_PART_ROWS
    parts = 1 if s.func is None else -(-len(s.func.rows) // FUNC_PART_ROWS)
    func_rows = 0 if s.func is None else -(-len(s.func.rows) // parts)
    func_rh = 0.0135 if func_rows <= 12 else max(COMFORTABLE_ROW_HEIGHT, 0.17 / (func_rows + 1))
    func_part = None if s.func is None else Table(s.func.columns, s.func.rows[:func_rows], s.func.note)
    upper = max(0.04 if s.func is None else needed(func_part, func_rh),
                needed(s.pins, 0.0135) + needed(s.area, 0.0135))
    lower = [t for t in (s.timing, s.energy, s.leakage) if t]
    gaps = sum(needed(t, 0.0) for t in lower)
    # long tables take room from the pictures first, then from their own row height
    pictures_top = sub_y - 0.03
    # then the timing table goes into two side-by-side halves
    for timing_parts, pic_h in [(1, h) for h in PICTURE_HEIGHTS] + [(2, PICTURE_HEIGHTS[-1])]:
        tables_top = pictures_top - pic_h - 0.04
        rows = sum(len(t.rows) + 1 for t in lower)
        if s.timing and timing_parts == 2:
            rows -= len(s.timing.rows) // 2
        rh = min(0.0135, (tables_top - upper - PAGE_BOTTOM - gaps) / rows)
        if rh >= COMFORTABLE_ROW_HEIGHT:
            break
    if rh < MIN_ROW_HEIGHT:
        plt.close(fig)
        raise DatasheetError(f"{s.name}: the tables do not fit on one page "
                             f"(row height {rh:.4f} < {MIN_ROW_HEIGHT} of the page)")
    picture([0.05, pictures_top - pic_h, 0.36, pic_h], layout, "Layout")
    picture([0.44, pictures_top - pic_h, 0.53, pic_h], schematic, "Schematic")

    def table(top, t: Table, title, height_per_row=0.0135, left=0.05, width=0.9, fs=6.5):
        n = len(t.rows) + 1
        h = n * height_per_row
        ax = fig.add_axes([left, top - h, width, h])
        ax.set_axis_off()
        fig.text(left, top + 0.004, title, fontsize=8.5, weight="bold", va="bottom")
        # columns as wide as their longest text (arc names are long, values short)
        chars = [max(len(str(r[i])) for r in [t.columns, *t.rows]) + 2 for i in range(len(t.columns))]
        tab = ax.table(cellText=t.rows, colLabels=t.columns, loc="upper left", cellLoc="center",
                       bbox=[0, 0, 1, 1], colWidths=[c / sum(chars) for c in chars])
        tab.auto_set_font_size(False)
        tab.set_fontsize(fs if height_per_row >= COMFORTABLE_ROW_HEIGHT else fs - 1)
        for (r, _), cell in tab.get_celld().items():
            cell.set_linewidth(0.3)
            if r == 0:
                cell.set_facecolor("#e6e6e6")
        bottom = top - h
        if t.note:
            fig.text(left, bottom - 0.004, "\n".join(textwrap.wrap(t.note, int(width * 210))),
                     fontsize=5.5, va="top", color="#444444")
            bottom -= 0.016
        return bottom - 0.03

    y_left = y_right = tables_top
    if s.func is None:
        fig.text(0.05, y_left + 0.004, "Function", fontsize=8.5, weight="bold", va="bottom")
        fig.text(0.05, y_left - 0.01, "No logic: rails, ties and wells only (filler).", va="top")
        y_left -= 0.04
    else:
        w = (0.42 - 0.01 * (parts - 1)) / parts
        bottoms = []
        for k in range(parts):
            rows = s.func.rows[k * func_rows:(k + 1) * func_rows]
            rows += [[""] * len(s.func.columns)] * (func_rows - len(rows))   # equal heights
            part = Table(s.func.columns, rows, s.func.note if parts == 1 else "")
            bottoms.append(table(y_left, part, "Function" if k == 0 else "", height_per_row=func_rh,
                                 left=0.05 + k * (w + 0.01), width=w, fs=6.5 if parts == 1 else 5.5))
        y_left = min(bottoms)
        if parts > 1 and s.func.note:     # one note under all the parts
            lines = textwrap.wrap(s.func.note, 90)
            fig.text(0.05, y_left + 0.026, "\n".join(lines), fontsize=5.5, va="top", color="#444444")
            y_left -= 0.009 * len(lines)
    y_right = table(y_right, s.pins, "Pins", left=0.52, width=0.43)
    y_right = table(y_right, s.area, "Area", left=0.52, width=0.43)
    y = min(y_left, y_right)
    if s.timing and timing_parts == 2:
        half = -(-len(s.timing.rows) // 2)
        first = Table(s.timing.columns, s.timing.rows[:half])
        second = Table(s.timing.columns, s.timing.rows[half:] + [[""] * len(s.timing.columns)] * (2 * half - len(s.timing.rows)),
                       s.timing.note)
        table(y, first, "Timing (ps)", height_per_row=rh, width=0.445, fs=5.5)
        y = table(y, second, "", height_per_row=rh, left=0.505, width=0.445, fs=5.5)
    elif s.timing:
        y = table(y, s.timing, "Timing (ps)", height_per_row=rh)
    if s.energy:
        y = table(y, s.energy, "Internal energy (fJ)", height_per_row=rh)
    y = table(y, s.leakage, "Leakage", height_per_row=rh)
    fig.text(0.05, 0.02, "Corners: " + "; ".join(f"{c} = {CORNERS[c][0]}" for c in CORNERS)
             + ". Ours: library/*.lib (extracted layout, ngspice). Kit: sg13g2_stdcell Liberty.",
             fontsize=5.5, color="#444444")
    for path, kw in ((pdf, {"metadata": {"CreationDate": None, "Creator": "gamma_tally.views.datasheet"}}),
                     (png, {"dpi": 110})):
        tmp = path.with_name(f".{path.stem}.tmp{path.suffix}")
        try:
            fig.savefig(str(tmp), **kw)
            os.replace(tmp, path)
        finally:
            if tmp.exists():
                tmp.unlink()
    plt.close(fig)


def write_page(name: str, gds_dir: Path, out_dir: Path, cells_dir: Path = CELLS_DIR) -> tuple[Path, Path]:
    s = sheet(name, cells_dir=cells_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    img = out_dir / "img"
    img.mkdir(exist_ok=True)
    gds = gds_dir / f"{name}.gds"
    if not gds.is_file():
        from ..build import write_cell
        gds = write_cell(name, gds_dir)
    lay_png = layout_png(gds, img / f"{name}_layout.png")
    sch = cells_dir / name / f"{name}.sch"
    sch_png = schematic_png(sch, img / f"{name}_schematic.png") if sch.is_file() else None
    pdf, png = out_dir / f"{name}.pdf", out_dir / f"{name}.png"
    render_page(s, lay_png, sch_png, pdf, png)
    return pdf, png


def require_page_tools() -> None:
    """The page's Python packages, checked before anything is written."""
    missing = []
    for mod in ("matplotlib", "cairosvg", "klayout.lay"):
        try:
            __import__(mod)
        except (ImportError, OSError):
            missing.append(mod)
    if missing:
        raise DatasheetError(f"{', '.join(missing)} not importable: run `make venv` and use .venv/bin/python "
                             "(or --md-only for the text version alone)")


# --------------------------------------------------------------------------------- CLI

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--md-only", action="store_true", help="write the text version only")
    ap.add_argument("--check", action="store_true", help="compare the text versions with the committed ones")
    ap.add_argument("--gds-dir", default=str(REPO / "build" / "gds"))
    ap.add_argument("--out", default=str(REPO / "build" / "datasheets"))
    a = ap.parse_args(argv)
    names = a.cells or cell_names()
    bad = 0
    try:
        for c in names:            # every name checked before anything is written
            load_definition(c)
        if not (a.md_only or a.check):
            require_page_tools()
        for c in names:
            text = markdown(sheet(c))
            p = md_path(c)
            if a.check:
                if not p.is_file() or p.read_text() != text:
                    print(f"differs from generated: {p.relative_to(REPO)}", file=sys.stderr)
                    bad = 1
                continue
            _write_atomic(p, text)
            print(p.relative_to(REPO))
            if not a.md_only:
                for f in write_page(c, Path(a.gds_dir), Path(a.out)):
                    print(f)
    except (DatasheetError, KitError, SpecError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return bad


if __name__ == "__main__":
    sys.exit(main())
