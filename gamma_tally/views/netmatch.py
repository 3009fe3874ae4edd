"""Name the nets of an extracted netlist after the schematic's.

Magic names a cell's internal nets by position (`a_1233_432#`); the critical-charge
bench and its report need the schematic's names (`m1`, `s2`). Both netlists hold the
same transistors, so the nets are matched by colour refinement on the transistor
graph: ports start with their own names, every internal net with one common colour,
and each round a net's colour becomes its old colour plus the multiset of its
devices' signatures (model, width, which terminal, the colours of the other
terminals). Parallel fingers are merged first (the schematic's `ng=2` device is two
extracted devices of half the width); drain and source are interchangeable.

Nets whose final colour is shared by several nets are symmetric in the circuit (no
port tells them apart); they are returned as one group.
"""
from __future__ import annotations

import hashlib
from collections import defaultdict
from pathlib import Path

from .spice import mos_devices, subckt_body

SUPPLIES = ("VDD", "VSS")


class MatchError(ValueError):
    """The two netlists are not the same circuit (the message says where they differ)."""


def _merged(devs) -> list[tuple[str, str, str, str, int]]:
    """(model, gate, drain, source, width in nm) with parallel devices merged."""
    acc: dict[tuple, float] = defaultdict(float)
    for d in devs:
        a, b = sorted((d.drain, d.source))
        acc[(d.model.lower(), d.gate, a, b)] += d.w_um * d.mult
    return [(m, g, a, b, round(w * 1000)) for (m, g, a, b), w in sorted(acc.items())]


def _h(*parts) -> str:
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def match(extracted: Path, cell: str, schematic: Path) -> dict[str, str]:
    """{extracted net: schematic net} (symmetric nets map to "a|b").

    Raises MatchError if the circuits differ (device counts per colour disagree)."""
    ports_x, _ = subckt_body(extracted, cell)
    ports_s, _ = subckt_body(schematic, cell)
    if set(ports_x) != set(ports_s):
        raise MatchError(f"{cell}: ports differ: extracted {sorted(ports_x)}, schematic {sorted(ports_s)}")
    dx, ds = _merged(mos_devices(extracted, cell)), _merged(mos_devices(schematic, cell))
    if len(dx) != len(ds):
        raise MatchError(f"{cell}: {len(dx)} transistors extracted (parallel merged), {len(ds)} in the schematic")
    # refine both graphs together so that colours mean the same on both sides
    tagged = [(m, "x:" + g, "x:" + a, "x:" + b, w) for m, g, a, b, w in dx] + \
             [(m, "s:" + g, "s:" + a, "s:" + b, w) for m, g, a, b, w in ds]
    ports = {"x:" + p for p in ports_x} | {"s:" + p for p in ports_s}
    colour = _refine(tagged, ports)
    by_colour: dict[str, dict[str, list[str]]] = defaultdict(lambda: {"x": [], "s": []})
    for n, c in colour.items():
        side, name = n.split(":", 1)
        by_colour[c][side].append(name)
    out = {}
    for c, sides in by_colour.items():
        if len(sides["x"]) != len(sides["s"]):
            raise MatchError(f"{cell}: nets {sorted(sides['x'])} (extracted) and {sorted(sides['s'])} "
                             "(schematic) have no counterpart: the circuits differ there")
        label = "|".join(sorted(sides["s"]))
        for n in sides["x"]:
            out[n] = label
    return out


def _refine(devs, ports) -> dict[str, str]:
    """Colour refinement over both tagged graphs; a port starts with its bare name."""
    nets = {n for d in devs for n in d[1:4]}
    colour = {n: (_h("port", n.split(":", 1)[1]) if n in ports else _h("net")) for n in nets}
    for _ in range(len(nets) + 1):
        sig: dict[str, list] = defaultdict(list)
        for model, g, a, b, w in devs:
            sig[g].append((model, w, "g", tuple(sorted((colour[a], colour[b])))))
            sig[a].append((model, w, "sd", colour[g], colour[b]))
            sig[b].append((model, w, "sd", colour[g], colour[a]))
        new = {n: _h(colour[n], tuple(sorted(sig[n]))) for n in nets}
        if len(set(new.values())) == len(set(colour.values())):
            return new
        colour = new
    return colour


def internal_nets(mapping: dict[str, str]) -> dict[str, str]:
    """The non-supply nets of a mapping, schematic name first (stable order)."""
    return dict(sorted(((x, s) for x, s in mapping.items() if s not in SUPPLIES), key=lambda kv: (kv[1], kv[0])))


