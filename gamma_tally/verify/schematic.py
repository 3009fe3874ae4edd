"""Is a cell's xschem schematic drawn as a circuit, and does it have a symbol?

    python3 -m gamma_tally.verify.schematic cells/gt_ckbuf_4/gt_ckbuf_4.sch [...]

A schematic made of transistors that each carry a net label on every terminal netlists
correctly, but nobody can read the circuit from it. `readability` measures how much of it
is drawn: the share of the transistors' signal terminals (drain, gate, source; not the
body, not a terminal on a supply) that a wire, or a direct pin-to-pin contact, joins to
another transistor's terminal or to a port. Wires join where an end point lies on another
wire or on a pin. A terminal reached only through a label counts as not drawn.
`READABLE_SHARE` is the least share that counts as a drawn circuit.

`symbol_problems` checks cells/<cell>/<cell>.sym: an xschem symbol whose pins are the
schematic's ports, with the same directions.

Symbols are read from the kit's xschem library ($PDK_ROOT/ihp-sg13g2/libs.tech/xschem) and
from xschem's own library (beside the xschem binary on PATH).
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

READABLE_SHARE = 0.5          # at least half of the signal terminals drawn
SUPPLIES = frozenset({"VDD", "VSS"})
PORT_SYMBOLS = {"ipin": "in", "opin": "out", "iopin": "inout"}
LABEL_SYMBOLS = {"lab_pin", "lab_wire"}
TRANSISTOR_TERMINALS = ("D", "G", "S")   # the body (B) is tied by attribute, not drawn

_ELEMENT = re.compile(r"^([NCB])\s+((?:\{[^}]*\}\s+)?[^{]*?)\s*\{(.*)$")
_ATTR = re.compile(r"(\w+)=(\"(?:[^\"\\]|\\.)*\"|\S+)")


class SchematicError(Exception):
    """A schematic or symbol cannot be read; the message names the file and the problem."""


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    x: float
    y: float


def _attrs(text: str) -> dict[str, str]:
    return {k: v.strip('"') for k, v in _ATTR.findall(text)}


def _records(path: Path) -> list[tuple[str, list[str], dict[str, str]]]:
    """(kind, fields, attributes) of each N (wire), C (component) and B (box: a symbol pin
    when on layer 5) record; the attribute block may span lines."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise SchematicError(f"{path}: cannot read ({exc.strerror})") from None
    out, i = [], 0
    while i < len(lines):
        m = _ELEMENT.match(lines[i])
        i += 1
        if not m:
            continue
        kind, head, body = m.groups()
        while not body.rstrip().endswith("}") and i < len(lines):
            body += "\n" + lines[i]
            i += 1
        if kind == "C":
            ref = re.match(r"\{([^}]*)\}\s*(.*)", head)
            if ref is None:
                raise SchematicError(f"{path}: component record without a symbol: C {head[:60]}")
            fields = [ref.group(1)] + ref.group(2).split()
        else:
            fields = head.split()
        if len(fields) < {"N": 4, "C": 5, "B": 5}[kind]:
            raise SchematicError(f"{path}: {kind} record with {len(fields)} fields: {kind} {head[:60]}")
        out.append((kind, fields, _attrs(body.rstrip()[:-1])))
    return out


def xschem_libraries() -> list[Path]:
    """Folders xschem resolves symbol references in, in the kit's xschemrc order."""
    from ..tech import kit_root
    exe = shutil.which("xschem")
    if exe is None:
        raise SchematicError("xschem is not on PATH (its symbol library sits beside it)")
    share = Path(exe).resolve().parent.parent / "share" / "xschem" / "xschem_library"
    kit = kit_root() / "libs.tech" / "xschem"
    return [share, kit]


@lru_cache(maxsize=None)
def symbol_pins(reference: str) -> tuple[Pin, ...]:
    """Pins (name, direction, centre) of a symbol as xschem references it, e.g. devices/ipin.sym."""
    for lib in xschem_libraries():
        path = lib / reference
        if path.is_file():
            return read_symbol(path)
    raise SchematicError(f"symbol {reference} not found in {', '.join(map(str, xschem_libraries()))}")


def read_symbol(path: Path) -> tuple[Pin, ...]:
    pins = []
    for kind, fields, attrs in _records(path):
        if kind == "B" and fields and fields[0] == "5" and "name" in attrs:
            x1, y1, x2, y2 = (float(v) for v in fields[1:5])
            pins.append(Pin(attrs["name"], attrs.get("dir", "inout"), (x1 + x2) / 2, (y1 + y2) / 2))
    return tuple(pins)


def _place(px: float, py: float, x: float, y: float, rot: int, flip: int) -> tuple[float, float]:
    """A symbol point placed as xschem places it (flip in x first, then rotate by 90 degrees)."""
    if flip:
        px = -px
    for _ in range(rot % 4):
        px, py = -py, px
    return round(x + px, 3), round(y + py, 3)


@dataclass
class Readability:
    terminals: int          # signal terminals of transistors (not on a supply)
    drawn: int              # of them joined by wire or contact to another terminal or a port
    labels: int             # net labels placed
    wires: int

    @property
    def share(self) -> float:
        return self.drawn / self.terminals if self.terminals else 1.0

    @property
    def readable(self) -> bool:
        return self.share >= READABLE_SHARE


class _Union:
    def __init__(self):
        self.parent: dict = {}

    def find(self, a):
        self.parent.setdefault(a, a)
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def _on_segment(p, a, b) -> bool:
    (x, y), (x1, y1), (x2, y2) = p, a, b
    if (x - x1) * (y2 - y1) != (y - y1) * (x2 - x1):
        return False
    return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)


def readability(sch: Path) -> Readability:
    """How much of the schematic's transistor wiring is drawn (see the module text)."""
    records = _records(Path(sch))
    wires = [((float(f[0]), float(f[1])), (float(f[2]), float(f[3])), a.get("lab", ""))
             for k, f, a in records if k == "N"]
    points: list[tuple[tuple[float, float], str, str]] = []   # (place, role, net or terminal)
    for k, f, a in records:
        if k != "C":
            continue
        ref, x, y, rot, flip = f[0], float(f[1]), float(f[2]), int(f[3]), int(f[4])
        stem = Path(ref).stem
        for pin in symbol_pins(ref):
            place = _place(pin.x, pin.y, x, y, rot, flip)
            if stem in PORT_SYMBOLS:
                points.append((place, "port", a.get("lab", "")))
            elif stem in LABEL_SYMBOLS:
                points.append((place, "label", a.get("lab", "")))
            elif pin.name in TRANSISTOR_TERMINALS:
                points.append((place, "terminal", f"{a.get('name', '?')}.{pin.name}"))
    union = _Union()
    for i, (a, b, _) in enumerate(wires):
        union.join(("w", i), a)
        union.join(("w", i), b)
    ends = {p for a, b, _ in wires for p in (a, b)} | {p for p, _, _ in points}
    for i, (a, b, _) in enumerate(wires):
        for p in ends:
            if _on_segment(p, a, b):
                union.join(("w", i), p)
    groups: dict = {}
    for place, role, name in points:
        groups.setdefault(union.find(place), []).append((role, name))
    for i, (_, _, lab) in enumerate(wires):
        if lab:
            groups.setdefault(union.find(("w", i)), []).append(("wire", lab))
    terminals = drawn = 0
    for members in groups.values():
        nets = {n for role, n in members if role in ("port", "label", "wire")}
        if nets & SUPPLIES:
            continue
        ends_here = [n for role, n in members if role == "terminal"]
        has_port = any(role == "port" for role, _ in members)
        terminals += len(ends_here)
        if len(ends_here) > 1 or (ends_here and has_port):
            drawn += len(ends_here)
    labels = sum(1 for _, role, _ in points if role == "label")
    return Readability(terminals, drawn, labels, len(wires))


def schematic_ports(sch: Path) -> dict[str, str]:
    """{port name: direction} of a schematic's ipin/opin/iopin symbols."""
    out = {}
    for k, f, a in _records(Path(sch)):
        if k == "C" and Path(f[0]).stem in PORT_SYMBOLS:
            out[a.get("lab", "")] = PORT_SYMBOLS[Path(f[0]).stem]
    return out


def symbol_problems(cell: str, cell_dir: Path) -> list[str]:
    """What is wrong with cells/<cell>/<cell>.sym (empty: a symbol whose pins are the ports)."""
    sym = cell_dir / f"{cell}.sym"
    if not sym.is_file():
        return [f"{sym.name} missing"]
    pins = {p.name: p.direction for p in read_symbol(sym)}
    ports = schematic_ports(cell_dir / f"{cell}.sch")
    problems = [f"pin {n} is no port of the schematic" for n in sorted(set(pins) - set(ports))]
    problems += [f"port {n} has no pin" for n in sorted(set(ports) - set(pins))]
    problems += [f"pin {n} is {pins[n]}, the port is {ports[n]}" for n in sorted(set(pins) & set(ports))
                 if pins[n] != ports[n]]
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("schematics", nargs="+", type=Path)
    a = ap.parse_args(argv)
    bad = 0
    for sch in a.schematics:
        r = readability(sch)
        print(f"{sch}: {r.drawn}/{r.terminals} signal terminals drawn ({100 * r.share:.0f} %), "
              f"{r.wires} wires, {r.labels} labels: {'readable' if r.readable else 'NOT readable'}")
        bad += not r.readable
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
