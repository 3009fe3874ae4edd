"""Function check: a cell's Verilog model against its extracted netlist in ngspice.

    python3 -m gamma_tally.views.funcheck CELL [--corner typ|slow ...] [--gds build/gds/CELL.gds]
                                             [--stimulus FILE.json]

One stimulus (a list of input vectors) runs twice: in Icarus on the Verilog model, and
as one ngspice transient on the Magic-extracted netlist with the kit's models. Each
vector is held for PERIOD_NS; the outputs are sampled at SAMPLE_AT of the period in
both and compared: ngspice above HIGH_FRACTION of VDD reads 1, below LOW_FRACTION
reads 0, anything between reads "?". Every output carries LOAD_F and BLEED_OHM to
VDD/2, so an output that nothing drives (a floating node, a tri-state output off)
reads "?": the model's z must meet "?", its 0/1 must meet 0/1. Where the model says x
(state not yet set) the sample is not compared; every output must be compared with a
0 or 1 at least once.

Stimulus:
* combinational cells: every input combination, in binary order;
* sequential cells: definition.json "funcheck": {"stimulus": [...]} if given, else
  `sequential_stimulus` from its "funcheck" keys "clock" (rising edge), "async"
  ({pin: active level}) and the remaining inputs as data: a Gray-order walk over
  every data vector (capture at the rising edge, data moving while the clock is high
  and a lone falling edge: no change expected); then, for every ordered pair (u, v)
  of data vectors, reset, capture u, capture v, so that every vector meets a rising
  edge in every state one clock away from reset (Q <= Q ^ T sees Q=0 and Q=1); then
  every asynchronous input asserted with the clock low, with it high and over a
  rising edge, and released. 2 + 4 * 2^n + 7 * 4^n + ~30 vectors for n data inputs.
* a vector is a dict {input: 0|1}; the first names every input, later ones only the
  inputs that change. An edge of the clock is a vector that changes only the clock.

Cells without signal pins (fillers) get a DC test instead: the extracted netlist must
have exactly the supply ports and draw less than FILLER_LEAK_LIMIT_A from VDD to VSS.

Corners: typ (mos_tt) and slow (mos_ss); supply voltage and temperature are read from
the kit's Liberty file of the same corner (nom_voltage, nom_temperature).
"""
from __future__ import annotations

import argparse
import bisect
import itertools
import json
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import ngspice
from ..runs import run_guarded
from ..tech import kit_root
from .extract import ExtractionError, extract
from .spice import subckt_body
from .verilog import INPUTS, OUTPUTS, SUPPLY, kit_verilog_dir

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"

PERIOD_NS = 2.0           # each vector is held this long (slow-corner clk->Q is ~0.4 ns)
SLEW_NS = 0.05            # input ramp, 0-100 %
SAMPLE_AT = 0.9           # sample time as a fraction of the period
LOAD_F = 5e-15            # load on every output
BLEED_OHM = 100e3         # every output also sees this to VDD/2: an undriven output drifts
                          # to mid-rail within the sample time and reads as neither 0 nor 1
HIGH_FRACTION = 0.8       # logic 1 above this fraction of VDD
LOW_FRACTION = 0.2        # logic 0 below this fraction of VDD
TSTEP_NS = 0.01           # transient output step
FILLER_LEAK_LIMIT_A = 1e-9  # a filler has no device: only ngspice's gmin (pA) flows

# corner -> (section of cornerMOSlv.lib, kit Liberty file giving voltage and temperature)
CORNERS = {
    "typ": ("mos_tt", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": ("mos_ss", "sg13g2_stdcell_slow_1p08V_125C.lib"),
}


class FuncheckError(RuntimeError):
    """The check could not be set up or run (not a mismatch); the message says why."""


def _kit(*parts) -> Path:
    return kit_root().joinpath(*parts)


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


@lru_cache(maxsize=None)
def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise FuncheckError(f"corner {name!r} is not one of {', '.join(CORNERS)}")
    section, lib = CORNERS[name]
    path = _kit("libs.ref", "sg13g2_stdcell", "lib", lib)
    if not path.is_file():
        raise FuncheckError(f"kit Liberty missing: {path}")
    head = path.read_text()[:20000]
    vals = {}
    for key in ("nom_voltage", "nom_temperature"):
        m = re.search(rf"\b{key}\s*:\s*([-0-9.eE+]+)\s*;", head)
        if not m:
            raise FuncheckError(f"{path}: no {key}")
        vals[key] = float(m.group(1))
    return Corner(name, section, vals["nom_voltage"], vals["nom_temperature"])


# ---------------------------------------------------------------- stimulus
def combinational_stimulus(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def _gray(n: int) -> list[tuple[int, ...]]:
    return [tuple((g >> (n - 1 - b)) & 1 for b in range(n)) for g in (i ^ (i >> 1) for i in range(2 ** n))]


def sequential_stimulus(inputs: list[str], clock: str, asyncs: dict[str, int]) -> list[dict[str, int]]:
    """Every mode and edge of a rising-edge flop with asynchronous inputs (see module doc)."""
    for p in [clock, *asyncs]:
        if p not in inputs:
            raise FuncheckError(f"funcheck names {p!r}, which is not an input ({', '.join(inputs)})")
    data = [p for p in inputs if p != clock and p not in asyncs]
    off = {a: 1 - lvl for a, lvl in asyncs.items()}
    vecs = _gray(len(data)) if data else [()]
    steps: list[dict[str, int]] = []
    first = {clock: 0, **{p: 0 for p in data}, **asyncs}  # start under every async input
    steps.append(first)
    steps.append(dict(off))  # release
    for i, v in enumerate(vecs):
        nxt = vecs[(i + 1) % len(vecs)]
        steps.append(dict(zip(data, v)))                     # data set up, clock low
        steps.append({clock: 1})                             # rising edge: capture
        if data and nxt != v:
            steps.append(dict(zip(data, nxt)))               # data moves while clock high: no change
        steps.append({clock: 0})                             # lone falling edge: no change
    for u in vecs:
        for v in vecs:
            steps.append({**asyncs, **dict(zip(data, u))})   # reset (clock low), set up u
            steps.append(dict(off))
            steps.append({clock: 1})                         # capture u: a state one clock from reset
            steps.append({clock: 0, **dict(zip(data, v))})   # falling edge, set up v
            steps.append({clock: 1})                         # capture v in that state
            steps.append(dict(zip(data, vecs[(vecs.index(v) + 1) % len(vecs)])))  # moves, clock high
            steps.append({clock: 0})
    for a, lvl in asyncs.items():
        for v in dict.fromkeys((vecs[-1], vecs[len(vecs) // 2], vecs[0])):
            steps.append(dict(zip(data, v)))
            steps.append({clock: 1})                         # capture something first
            steps.append({clock: 0})
            steps.append({a: lvl})                           # assert, clock low
            steps.append({clock: 1})                         # rising edge under assertion: ignored
            steps.append({a: 1 - lvl})                       # release, clock high
            steps.append({clock: 0})
            steps.append({clock: 1})                         # capture again
            steps.append({a: lvl})                           # assert, clock high
            steps.append({clock: 0})
            steps.append({a: 1 - lvl})                       # release, clock low
    return steps


def full_vectors(steps: list[dict[str, int]], inputs: list[str]) -> list[dict[str, int]]:
    """Expand partial vectors to full ones; checks names and values."""
    if not steps:
        raise FuncheckError("empty stimulus")
    missing = [p for p in inputs if p not in steps[0]]
    if missing:
        raise FuncheckError(f"first stimulus vector does not set {', '.join(missing)}")
    cur: dict[str, int] = {}
    out = []
    for i, s in enumerate(steps):
        for p, v in s.items():
            if p not in inputs:
                raise FuncheckError(f"stimulus vector {i} sets {p!r}, which is not an input ({', '.join(inputs)})")
            if v not in (0, 1):
                raise FuncheckError(f"stimulus vector {i}: {p}={v!r} is not 0 or 1")
        cur = {**cur, **s}
        out.append(dict(cur))
    return out


# ---------------------------------------------------------------- Icarus
def run_model(cell: str, model_files: list[Path], inputs: list[str], outputs: list[str],
              vectors: list[dict[str, int]], workdir: Path) -> list[dict[str, str]]:
    """Outputs of the Verilog model (0/1/x/z) sampled at the end of each vector."""
    if shutil.which("iverilog") is None:
        raise FuncheckError("iverilog is not on PATH")
    udp = kit_verilog_dir() / "sg13g2_udp.v"
    files = [Path(f).resolve() for f in model_files]
    if udp.resolve() not in files:
        files.append(udp)
    for f in files:
        if not f.is_file():
            raise FuncheckError(f"model file missing: {f}")
    p = PERIOD_NS
    conns = ", ".join(f".{x}({x})" for x in outputs + inputs)
    lines = ["`timescale 1ns/1ps", "module funcheck_tb;",
             f"  reg {', '.join(inputs)};", f"  wire {', '.join(outputs)};",
             f"  {cell} dut ({conns});", "  initial begin"]
    for i, v in enumerate(vectors):
        lines.append("    " + " ".join(f"{k} = 1'b{v[k]};" for k in inputs))
        lines.append(f"    #{p * SAMPLE_AT:.4f} $display(\"S {i} {' '.join('%b' for _ in outputs)}\", "
                     f"{', '.join(outputs)});")
        lines.append(f"    #{p * (1 - SAMPLE_AT):.4f};")
    lines += ["    $finish;", "  end", "endmodule", ""]
    tb = workdir / "funcheck_tb.v"
    tb.write_text("\n".join(lines))
    exe = workdir / "funcheck_tb.vvp"
    proc = run_guarded(["iverilog", "-g2005", "-s", "funcheck_tb", "-o", str(exe), str(tb)]
                       + [str(f) for f in files], tool=f"iverilog (model of {cell})", guard_s=300,
                       error=FuncheckError, capture_output=True, text=True)
    if proc.returncode != 0:
        raise FuncheckError(f"iverilog failed on the model of {cell}:\n{(proc.stdout + proc.stderr)[-2000:]}")
    proc = run_guarded(["vvp", "-n", str(exe)], tool=f"vvp (model of {cell})", guard_s=300,
                       error=FuncheckError, capture_output=True, text=True, cwd=workdir)
    rows = [l.split() for l in proc.stdout.splitlines() if l.startswith("S ")]
    if proc.returncode != 0 or len(rows) != len(vectors):
        raise FuncheckError(f"vvp run of the model of {cell} failed:\n{(proc.stdout + proc.stderr)[-2000:]}")
    return [dict(zip(outputs, r[2:])) for r in rows]


# ---------------------------------------------------------------- ngspice
def _node(pin: str) -> str:
    return f"n_{pin.lower()}"


def _deck_head(cell: str, netlist: Path, cn: Corner) -> list[str]:
    return [f"* funcheck {cell} at {cn.name}: {cn.section}, {cn.vdd:g} V, {cn.temp:g} C",
            f".lib cornerMOSlv.lib {cn.section}", f".include {netlist}", f".temp {cn.temp:g}",
            ".option noinit"]


def _instance(cell: str, ports: list[str], pins: dict[str, str]) -> list[str]:
    nodes = []
    for p in ports:
        kind = pins.get(p)
        nodes.append("0" if kind == "ground" else _node(p))
    return [f"Xdut {' '.join(nodes)} {cell}"]


def _run_ngspice(deck: str, workdir: Path, name: str = "deck") -> str:
    """Run a deck in workdir through the project's runner; its log. No measurement may fail."""
    try:
        return ngspice.run(deck, name, run_dir=workdir).log
    except ngspice.NgspiceError as exc:
        raise FuncheckError(str(exc)) from exc


def _check_ports(cell: str, ports: list[str], pins: dict[str, str]) -> None:
    extra = [p for p in ports if p not in pins]
    missing = [p for p in pins if p not in ports]
    if extra or missing:
        raise FuncheckError(f"{cell}: netlist ports {' '.join(ports)} differ from the pins "
                            f"{' '.join(pins)}" + (f"; extra {' '.join(extra)}" if extra else "")
                            + (f"; missing {' '.join(missing)}" if missing else ""))


def run_netlist(cell: str, netlist: Path, pins: dict[str, str], inputs: list[str], outputs: list[str],
                vectors: list[dict[str, int]], cn: Corner, workdir: Path) -> list[dict[str, float]]:
    """Output voltages of the netlist sampled at the end of each vector."""
    ports, _ = subckt_body(netlist, cell)
    _check_ports(cell, ports, pins)
    p, s = PERIOD_NS, SLEW_NS
    lines = _deck_head(cell, Path(netlist).resolve(), cn)
    for pin, kind in pins.items():
        if kind == "power":
            lines.append(f"V_{pin} {_node(pin)} 0 {cn.vdd:g}")
    for pin in inputs:
        pts = [(0.0, vectors[0][pin])]
        for i in range(1, len(vectors)):
            if vectors[i][pin] != vectors[i - 1][pin]:
                pts += [(i * p, vectors[i - 1][pin]), (i * p + s, vectors[i][pin])]
        pwl = " ".join(f"{t:.4f}n {v * cn.vdd:g}" for t, v in pts)
        lines.append(f"V_{pin} {_node(pin)} 0 PWL({pwl})")
    lines += _instance(cell, ports, pins)
    lines += [f"C_{o} {_node(o)} 0 {LOAD_F:g}" for o in outputs]
    lines.append(f"V_mid n_mid 0 {cn.vdd / 2:g}")
    lines += [f"R_{o} {_node(o)} n_mid {BLEED_OHM:g}" for o in outputs]
    tend = len(vectors) * p
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran {TSTEP_NS}n {tend:.4f}n",
              f"wrdata out.txt {' '.join(f'v({_node(o)})' for o in outputs)}",
              ".endc", ".end", ""]
    _run_ngspice("\n".join(lines), workdir)
    data = (workdir / "out.txt").read_text().split("\n")
    rows = [list(map(float, l.split())) for l in data[1:] if l.strip()]
    if not rows:
        raise FuncheckError(f"{cell}: ngspice wrote no waveform")
    times = [r[0] for r in rows]
    samples = []
    for i in range(len(vectors)):
        t = (i + SAMPLE_AT) * p * 1e-9
        k = min(max(bisect.bisect_left(times, t), 1), len(times) - 1)
        t0, t1 = times[k - 1], times[k]
        f = 0.0 if t1 == t0 else (t - t0) / (t1 - t0)
        samples.append({o: rows[k - 1][1 + j] + f * (rows[k][1 + j] - rows[k - 1][1 + j])
                        for j, o in enumerate(outputs)})
    return samples


# ---------------------------------------------------------------- the check
@dataclass
class Result:
    cell: str
    corner: Corner
    kind: str  # "logic" or "dc"
    rows: list = field(default_factory=list)  # (step, vector, output, model, volts, spice, ok)
    leakage_a: float | None = None
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        head = f"{self.cell} {self.corner.name} ({self.corner.section}, {self.corner.vdd:g} V, {self.corner.temp:g} C): "
        if self.kind == "dc":
            body = f"DC VDD-VSS current {self.leakage_a:.3e} A (limit {FILLER_LEAK_LIMIT_A:g} A)"
        else:
            cmp_ = sum(1 for r in self.rows if r[3] in "01z")
            body = f"{len(self.rows)} samples, {cmp_} compared, {len(self.rows) - cmp_} don't-care (model x)"
        return head + ("PASS " if self.ok else "FAIL ") + body + "".join(f"\n  {p}" for p in self.problems[:20])


def _levels(volts: float, vdd: float) -> str:
    if volts > HIGH_FRACTION * vdd:
        return "1"
    if volts < LOW_FRACTION * vdd:
        return "0"
    return "?"


def check(cell: str, netlist: Path, pins: dict[str, str], model_files: list[Path] | None,
          stimulus: list[dict[str, int]] | None, corner_name: str = "typ") -> Result:
    """Compare model and netlist on one stimulus at one corner (stimulus None: combinational)."""
    cn = corner(corner_name)
    bad = [p for p, k in pins.items() if k not in INPUTS + OUTPUTS + SUPPLY]
    if bad:
        raise FuncheckError(f"{cell}: pins {', '.join(bad)} have a type funcheck cannot drive")
    inputs = [p for p, k in pins.items() if k in INPUTS]
    outputs = [p for p, k in pins.items() if k in OUTPUTS]
    with tempfile.TemporaryDirectory(prefix=f"funcheck_{cell}_") as tmp:
        tmp = Path(tmp)
        if not outputs and not inputs:
            return _filler_dc(cell, netlist, pins, cn, tmp)
        if not outputs:
            raise FuncheckError(f"{cell}: no output pin to compare")
        if not model_files:
            raise FuncheckError(f"{cell}: no Verilog model given")
        steps = stimulus if stimulus is not None else combinational_stimulus(inputs)
        vectors = full_vectors(steps, inputs)
        model = run_model(cell, model_files, inputs, outputs, vectors, tmp)
        volts = run_netlist(cell, netlist, pins, inputs, outputs, vectors, cn, tmp)
    res = Result(cell, cn, "logic")
    for i, (v, m, s) in enumerate(zip(vectors, model, volts)):
        for o in outputs:
            mv = m[o].lower()
            level = _levels(s[o], cn.vdd)
            ok = mv == level if mv in "01" else (level == "?" if mv == "z" else True)
            res.rows.append((i, v, o, mv, s[o], level, ok))
            if not ok:
                vec = " ".join(f"{k}={v[k]}" for k in inputs)
                res.problems.append(f"vector {i} ({vec}): {o} model {mv}, netlist {s[o]:.3f} V ({level})")
    for o in outputs:
        if not any(r[2] == o and r[3] in "01" for r in res.rows):
            res.problems.append(f"{o}: the model never gives 0 or 1, nothing was compared")
    return res


def _filler_dc(cell: str, netlist: Path, pins: dict[str, str], cn: Corner, tmp: Path) -> Result:
    ports, _ = subckt_body(netlist, cell)
    _check_ports(cell, ports, pins)
    power = [p for p, k in pins.items() if k == "power"]
    if len(power) != 1 or len([p for p, k in pins.items() if k == "ground"]) != 1:
        raise FuncheckError(f"{cell}: a filler needs exactly one power and one ground pin")
    vsrc = f"V_{power[0]}"
    lines = _deck_head(cell, Path(netlist).resolve(), cn)
    lines += [f"{vsrc} {_node(power[0])} 0 {cn.vdd:g}"] + _instance(cell, ports, pins)
    lines += [".control", "op", f"print i({vsrc.lower()})", ".endc", ".end", ""]
    out = _run_ngspice("\n".join(lines), tmp)
    m = re.search(rf"i\({vsrc.lower()}\)\s*=\s*([-+0-9.eE]+)", out, re.I)
    if not m:
        raise FuncheckError(f"{cell}: no supply current in the ngspice output:\n{out[-1500:]}")
    res = Result(cell, cn, "dc", leakage_a=abs(float(m.group(1))))
    if res.leakage_a >= FILLER_LEAK_LIMIT_A:
        res.problems.append(f"VDD-VSS current {res.leakage_a:.3e} A at DC exceeds {FILLER_LEAK_LIMIT_A:g} A")
    return res


# ---------------------------------------------------------------- cells of this library
def cell_stimulus(d: dict) -> list[dict[str, int]] | None:
    """Stimulus of a library cell from its definition (None: every combination)."""
    fc = d.get("funcheck") or {}
    if "stimulus" in fc:
        return fc["stimulus"]
    pins = d["pins"]
    inputs = [p for p, k in pins.items() if k in INPUTS]
    lib = d.get("liberty") or {}
    # a flop may carry a "function" sentence too: its ff/latch group or clock decides
    sequential = (d.get("sequential") or "ff" in lib or "latch" in lib or "clock" in fc
                  or not isinstance(d.get("function"), str))
    if not sequential:
        return None
    if not any(k in OUTPUTS for k in pins.values()):
        return None
    if "clock" not in fc:
        raise FuncheckError(f"{d['name']}: sequential cell without funcheck 'clock' or 'stimulus' in definition.json")
    return sequential_stimulus(inputs, fc["clock"], fc.get("async", {}))


def check_cell(name: str, corners=("typ", "slow"), gds: Path | None = None,
               stimulus: list | None = None, model: Path | None = None, netlist: Path | None = None) -> list[Result]:
    """Extract the library cell (unless a netlist is given) and check it at each corner."""
    dpath = CELLS_DIR / name / "definition.json"
    if not dpath.is_file():
        raise FuncheckError(f"no cell {name}: {dpath} missing")
    d = json.loads(dpath.read_text())
    pins = d["pins"]
    has_logic = any(k not in SUPPLY for k in pins.values())
    model = Path(model) if model else CELLS_DIR / name / f"{name}.v"
    if has_logic and not model.is_file():
        raise FuncheckError(f"{name}: no Verilog model {model} (run make verilog)")
    steps = stimulus if stimulus is not None else cell_stimulus(d)
    with tempfile.TemporaryDirectory(prefix=f"funcheck_pex_{name}_") as tmp:
        if netlist is None:
            gds = Path(gds) if gds else REPO / "build" / "gds" / f"{name}.gds"
            if not gds.is_file():
                raise FuncheckError(f"{name}: layout {gds} missing (run make gds)")
            try:
                netlist = extract(gds, name, Path(tmp), expect_devices=has_logic)
            except ExtractionError as exc:
                raise FuncheckError(f"{name}: extraction failed: {exc}") from exc
        return [check(name, netlist, pins, [model] if has_logic else None, steps, c) for c in corners]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--corner", action="append", choices=list(CORNERS))
    ap.add_argument("--gds-dir", default=str(REPO / "build" / "gds"))
    ap.add_argument("--stimulus", help="JSON file: a list of input vectors (overrides the definition)")
    a = ap.parse_args(argv)
    stim = json.loads(Path(a.stimulus).read_text()) if a.stimulus else None
    failed = 0
    for name in a.cells:
        try:
            for r in check_cell(name, tuple(a.corner or CORNERS), Path(a.gds_dir) / f"{name}.gds", stim):
                print(r.summary())
                failed += not r.ok
        except FuncheckError as exc:
            print(f"{name}: error: {exc}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
