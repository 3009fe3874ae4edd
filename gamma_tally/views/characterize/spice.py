"""ngspice decks of many independent copies of one cell, run in batch mode.

A deck holds N instances of the extracted subcircuit, each with its own input sources,
output loads and supply source (so its supply current, hence its energy, is its own).
Every waveform is piecewise linear: an event is (time of the 50 % crossing, new level,
20-80 % slew). The edge has a smooth (tanh) shape, sampled at 11 points, whose 20-80 %
time is the slew: its tails reach the rails more slowly than a linear ramp, as a real
driver's do; the accuracy anchor showed a linear ramp 5-10 % fast at mid slews against
the kit's Liberty (docs/accuracy.md). CHAR_WAVE=linear selects the linear ramp.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

from ... import ngspice
from .kit import Corner


class SimError(RuntimeError):
    pass


# Simulator time step (ns): ngspice's maximum internal step is min(step, span/50); the
# accuracy anchor (docs/accuracy.md) measured the error it costs. Override: CHAR_TSTEP_PS.
def tstep_ns() -> float:
    return float(os.environ.get("CHAR_TSTEP_PS", "10")) / 1000


# Largest internal step (ns): away from edges the truncation-error control lengthens the
# step up to this. Override: CHAR_TMAX_PS.
def tmax_ns() -> float:
    return float(os.environ.get("CHAR_TMAX_PS", "10")) / 1000


# Constraint bisections only judge the stored value at the end: 40 ps gave the same
# constraints to the last 0.1 ps as 10 ps on sg13g2_dfrbpq_1, 1.7x faster.
def tmax_bisect_ns() -> float:
    return float(os.environ.get("CHAR_BISECT_TMAX_PS", "40")) / 1000


@dataclass
class Instance:
    """One copy of the cell: input events, output loads, optional pull resistors."""
    init: dict[str, int]                         # input pin -> level at t=0
    events: list[tuple[float, str, int, float]] = field(default_factory=list)  # (t50 ns, pin, level, slew ns)
    loads: dict[str, float] = field(default_factory=dict)   # output -> pF
    pulls: dict[str, tuple[float, int]] = field(default_factory=dict)  # output -> (kohm, rail level)

    def add(self, t: float, pin: str, level: int, slew: float):
        self.events.append((t, pin, level, slew))


def ramp(slew: float, lo: float, hi: float) -> float:
    """Full length of an edge of 20-80 % slew `slew` (ns)."""
    shp = shape(lo, hi)
    return (shp[-1][0] - shp[0][0]) * slew


def shape(lo: float, hi: float):
    """Normalised edge [(time in units of the 20-80 % slew, relative to the 50 % point, fraction)]."""
    kind = os.environ.get("CHAR_WAVE", "tanh")
    if kind == "linear":
        r = 1 / (hi - lo)
        return [(-r / 2, 0.0), (r / 2, 1.0)]
    if kind == "tanh":
        import math
        k = 2 * math.atanh(hi - lo)          # 20-80 % in units of tau
        # tanh edge between 2 % and 98 %, closed by straight segments to the rails
        fr = [0.02, 0.08, 0.2, 0.35, 0.5, 0.65, 0.8, 0.92, 0.98]
        pts = [(math.atanh(2 * f - 1) / k, f) for f in fr]
        end = pts[-1][0] + (pts[-1][0] - pts[-2][0]) * 0.02 / (0.98 - 0.92)
        return [(-end, 0.0)] + pts + [(end, 1.0)]
    raise SimError(f"CHAR_WAVE={kind!r}")


def _pwl(inst: Instance, pin: str, vdd: float, lo: float, hi: float) -> str:
    """Superposition of the pin's edges: overlapping edges (a pulse narrower than its
    ramps) give the runt pulse a real driver would."""
    shp = shape(lo, hi)
    level = inst.init[pin]
    edges = []
    for t, p, lv, slew in sorted(e for e in inst.events if e[1] == pin):
        if lv != level:
            edges.append((t, lv - level, slew))
            level = lv

    def frac(x):
        if x <= shp[0][0]:
            return 0.0
        for (x0, f0), (x1, f1) in zip(shp, shp[1:]):
            if x <= x1:
                return f0 + (f1 - f0) * (x - x0) / (x1 - x0)
        return 1.0

    times = sorted({0.0} | {round(t + x * s, 7) for t, _, s in edges for x, _ in shp})
    times = [t for t in times if t >= 0.0]
    pts = []
    for t in times:
        v = inst.init[pin] + sum(d * frac((t - te) / s) for te, d, s in edges)
        pts.append((t, min(max(v, 0.0), 1.0) * vdd))
    return " ".join(f"{t:.6f}n {v:.6g}" for t, v in pts)


def node(k: int, pin: str) -> str:
    return f"n{k}_{pin.lower()}"


def _two_terminal_sorted(line: str) -> str:
    """A capacitor or resistor with its two nodes in sorted order: Magic writes the same
    parasitic as `C a b` in one run and `C b a` in the next."""
    if line[:1].upper() not in "CR":
        return line
    parts = line.split()
    if len(parts) < 4:
        return line
    a, b = sorted(parts[1:3])
    return " ".join([parts[0], a, b, *parts[3:]])


def canonical(netlist: Path) -> str:
    """The netlist with continuation lines joined, two-terminal parasitics' nodes sorted and
    the elements of each subcircuit sorted: Magic writes the same extraction with its elements in varying order, and the
    simulator's summation order must not depend on that (byte-identical Liberty)."""
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    out, body = [], None
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            out.append(ln)
            body = []
        elif low.startswith(".ends"):
            # order and names by what an element is, not by Magic's numbering
            ents = sorted(body or [], key=lambda x: (x[0].upper(), x.split(None, 1)[1]))
            out += [f"{x[0].upper()}{i} {x.split(None, 1)[1]}" for i, x in enumerate(ents)]
            out.append(ln)
            body = None
        elif body is not None:
            if ln.strip() and not ln.startswith("*"):
                body.append(_two_terminal_sorted(ln))
        elif ln.strip() and not ln.startswith("*"):
            out.append(ln)
    return "\n".join(out)


def internal_nets(netlist: Path, cell: str) -> list[str]:
    """The nets of subcircuit `cell` that are not its ports (sorted)."""
    ports, nets, inside = [], set(), False
    for ln in canonical(netlist).splitlines():
        tok = ln.split()
        if not tok:
            continue
        low = tok[0].lower()
        if low == ".subckt":
            inside = tok[1] == cell
            ports = tok[2:]
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        kind = tok[0][0].upper()
        if kind == "X":
            args = [t for t in tok[1:] if "=" not in t]
            nets.update(args[:-1])           # the last is the model or subcircuit
        elif kind == "M":
            nets.update(tok[1:5])
        elif kind in "CRLDV":
            nets.update(tok[1:3])
    return sorted(nets - set(ports) - {"0"})


def build_deck(netlist: Path, cell: str, ports: list[str], supplies: dict[str, str], corner: Corner,
               insts: list[Instance], tstop: float, meas: list[str], lo: float, hi: float,
               tmax: float | None = None, analysis: list[str] | None = None, extra: list[str] = ()) -> str:
    """supplies: port -> 'power' | 'ground'. Measurements are ngspice `meas tran` lines.
    `analysis` replaces the transient (e.g. ["op"]); `extra` lines go before .control."""
    v = corner.vdd
    out = [f"* {cell} characterization deck, corner {corner.name}",
           f".lib cornerMOSlv.lib {corner.models}",
           canonical(netlist),
           f".temp {corner.temp:g}",
           ".option noinit"]
    for k, inst in enumerate(insts):
        conns = []
        for p in ports:
            kind = supplies.get(p)
            if kind == "power":
                conns.append(f"{node(k, 'vdd')}")
            elif kind == "ground":
                conns.append(f"{node(k, 'vss')}")
            else:
                conns.append(node(k, p))
        out.append(f"Vdd{k} {node(k, 'vdd')} 0 {v:.6g}")
        out.append(f"Vss{k} {node(k, 'vss')} 0 0")
        out.append(f"X{k} {' '.join(conns)} {cell}")
        for p in inst.init:
            out.append(f"V{p.lower()}{k} {node(k, p)} 0 PWL({_pwl(inst, p, v, lo, hi)})")
        for p, c in inst.loads.items():
            out.append(f"Cl{p.lower()}{k} {node(k, p)} 0 {c:.6g}p")
        for p, (r, lv) in inst.pulls.items():
            out.append(f"Rp{p.lower()}{k} {node(k, p)} {'npullhi' if lv else '0'} {r:.6g}k")
    if any(i.pulls for i in insts):
        out.append(f"Vpullhi npullhi 0 {v:.6g}")   # pulls draw from their own source, not the cell's
    out += list(extra)
    out.append(".control")
    out += analysis if analysis is not None else [f"tran {tstep_ns():.6g}n {tstop:.6f}n 0 {(tmax or tmax_ns()):.6g}n"]
    out += meas
    out += [".endc", ".end", ""]
    return "\n".join(out)


def run(deck: str, name: str = "deck", allow_failed_measurements: bool = False) -> dict[str, float]:
    """Run a deck through the project's ngspice runner; {measurement name: value}. A
    measurement that found no event is absent when allow_failed_measurements (the caller
    reads its absence), an error otherwise; every other ngspice error raises SimError.
    CHAR_KEEP=DIR keeps each deck's run folder (deck, .spiceinit, log) as DIR/<name>/."""
    keep = os.environ.get("CHAR_KEEP")
    try:
        res = ngspice.run(deck, name, run_dir=Path(keep, name) if keep else None,
                          allow_failed_measurements=allow_failed_measurements)
    except ngspice.NgspiceError as exc:
        raise SimError(str(exc)) from exc
    return res.measurements
