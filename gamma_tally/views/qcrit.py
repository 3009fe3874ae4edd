"""Critical charge of every node of a cell, by simulation of its extracted netlist.

    python3 -m gamma_tally.views.qcrit CELL [--corner typ|slow ...] [--shape NAME ...]
                                       [--jobs N] [--out FILE.json]

For every state in the definition's "seu" section the cell is driven into that state
(the state's stimulus, as funcheck vectors), and a single-event current pulse is
injected into one net of the Magic-extracted netlist at a time, with the kit's models
and parasitics. The pulse is the usual double exponential

    I(t) = Q / (tau_f - tau_r) * (exp(-t/tau_f) - exp(-t/tau_r)),  t >= 0,

whose integral is exactly Q. Its sign follows the struck node's level: a node at 1 is
pulled down (charge collected by an NMOS drain: current from the node to VSS), a node
at 0 pulled up (a PMOS drain: current from VDD into the node). The state is judged
after the pulse has died out (SETTLE_NS later): the observed output at the opposite
level is an upset. The smallest charge that upsets the cell is found by bisection
between 0 and QMAX_FC to QTOL_FC; a node that does not upset at QMAX_FC in a state
does not store it there (">QMAX").

Nets are named after the schematic (gamma_tally.views.netmatch). Inputs are driven by
ideal sources and are not struck; every other net (internal and outputs) is.

"seu" section of definition.json:

    "seu": {"observe": "Q",
            "states": [{"name": "Q=1, CLK low (slave holds)",
                        "stimulus": [{"CLK": 0, "RESET_B": 0, ...}, {"RESET_B": 1}, ...],
                        "expect": 1}, ...]}

Pulse shapes (SHAPES): "fast" tau_r 5 ps / tau_f 50 ps is the reference; "slow"
10 ps / 200 ps. The collection time of a 130 nm bulk drain junction is tens to a few
hundred ps; the storage loops here regenerate in ~50-100 ps, so the critical charge
depends on the shape. Both are reported; neither is a claim about an ion's LET.
"""
from __future__ import annotations

import argparse
import json
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..runs import pool_size
from .extract import ExtractionError, extract
from .funcheck import (CORNERS, FuncheckError, Corner, _deck_head, _run_ngspice, corner,
                       full_vectors)
from .netmatch import MatchError, internal_nets, match
from .spice import subckt_body
from .verilog import INPUTS

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"

PERIOD_NS = 2.0       # each stimulus vector is held this long
SLEW_NS = 0.05
STRIKE_AFTER_NS = 1.0  # the pulse starts this long after the last vector
SETTLE_NS = 3.0       # the state is judged this long after the pulse starts
QMAX_FC = 100.0       # upper end of the bisection
QTOL_FC = 0.1         # bisection resolution
SHAPES = {"fast": (5e-12, 50e-12), "slow": (10e-12, 200e-12)}  # (tau_r, tau_f) s
TMAX_PS = 20          # maximum time step (the strike is a breakpoint; LTE control does the rest)
INJ = "seu_inj"       # extra subcircuit port carrying the struck net


class QcritError(RuntimeError):
    """The bench could not be set up or run; the message says why."""


@dataclass(frozen=True)
class State:
    name: str
    vectors: tuple   # full vectors
    expect: int


def _states(d: dict) -> tuple[str, list[State]]:
    seu = d.get("seu")
    if not seu or not seu.get("states"):
        raise QcritError(f"{d['name']}: definition.json has no 'seu' section with states")
    observe = seu.get("observe", "Q")
    pins = d["pins"]
    if pins.get(observe) != "output":
        raise QcritError(f"{d['name']}: seu observe {observe!r} is not an output")
    inputs = [p for p, k in pins.items() if k in INPUTS]
    out = []
    for s in seu["states"]:
        if s.get("expect") not in (0, 1):
            raise QcritError(f"{d['name']}: seu state {s.get('name')!r}: expect must be 0 or 1")
        try:
            vecs = full_vectors(s["stimulus"], inputs)
        except FuncheckError as exc:
            raise QcritError(f"{d['name']}: seu state {s.get('name')!r}: {exc}") from exc
        out.append(State(s["name"], tuple(tuple(sorted(v.items())) for v in vecs), s["expect"]))
    return observe, out


def _deck(cell: str, netlist: Path, ports: list[str], pins: dict, st: State, cn: Corner,
          struck: str | None, level: int, q_fc: float, shape: tuple[float, float],
          observe: str, probe: list[str]) -> tuple[str, float]:
    """ngspice deck of one run; returns (deck, time at which the state is judged in s)."""
    vecs = [dict(v) for v in st.vectors]
    lines = _deck_head(cell, netlist, cn)
    node = {p: ("0" if pins.get(p) == "ground" else f"n_{p.lower()}") for p in ports}
    for p, k in pins.items():
        if k == "power":
            lines.append(f"V_{p} {node[p]} 0 {cn.vdd:g}")
    for p, k in pins.items():
        if k not in INPUTS:
            continue
        pts = [(0.0, vecs[0][p])]
        for i in range(1, len(vecs)):
            if vecs[i][p] != vecs[i - 1][p]:
                pts += [(i * PERIOD_NS, vecs[i - 1][p]), (i * PERIOD_NS + SLEW_NS, vecs[i][p])]
        lines.append(f"V_{p} {node[p]} 0 PWL({' '.join(f'{t:.4f}n {v * cn.vdd:g}' for t, v in pts)})")
    t0 = len(vecs) * PERIOD_NS + STRIKE_AFTER_NS
    nets, levels = _strikes(struck, level)
    lines.append(f"Xdut {' '.join(node[p] for p in ports)} {' '.join(f'n_inj{k}' for k in range(len(nets)))} {cell}_seu")
    for p, k in pins.items():
        if k == "output":
            lines.append(f"C_{p} {node[p]} 0 2f")
    for k, lvl in enumerate(levels):
        tr, tf = shape
        amp = q_fc * 1e-15 / (tf - tr)
        # node at 1: current out of the node to ground; at 0: from VDD into the node
        a, b = (f"n_inj{k}", "0") if lvl else (node["VDD"], f"n_inj{k}")
        lines.append(f"B_seu{k} {a} {b} I = (time < {t0 * 1e-9:.6e}) ? 0 : "
                     f"{amp:.6e} * (exp(-(time - {t0 * 1e-9:.6e}) / {tf:.3e}) - "
                     f"exp(-(time - {t0 * 1e-9:.6e}) / {tr:.3e}))")
    if levels:
        # a breakpoint at the strike, so that a long maximum step cannot jump over its rise
        lines.append(f"V_bp n_bp 0 PWL(0 0 {t0:.4f}n 0 {t0 + 0.001:.4f}n 1)")
    tjudge = (t0 + SETTLE_NS) * 1e-9
    meas = [f"meas tran v_obs find v({node[observe]}) at={tjudge:.6e}"]
    for i, x in enumerate(probe):
        where = node[x] if x in node else f"xdut.{x}"   # a port is probed at the top node
        meas.append(f"meas tran v_p{i} find v({where}) at={t0 * 1e-9:.6e}")
    lines += [".control", "option numdgt=7",
              f"tran 1p {tjudge * 1e9 + 0.05:.4f}n 0 {TMAX_PS}p", *meas,
              "echo RESULT v_obs=$&v_obs " + " ".join(f"v_p{i}=$&v_p{i}" for i in range(len(probe))),
              ".endc", ".end", ""]
    return "\n".join(lines), tjudge


def _strikes(struck, level) -> tuple[tuple, tuple]:
    """(nets, levels) of a strike: one net (str) or several at once (tuple); None: none."""
    if not struck:
        return (), ()
    if isinstance(struck, str):
        return (struck,), (level,)
    if len(struck) != len(level):
        raise QcritError(f"{len(struck)} struck nets but {len(level)} levels")
    return tuple(struck), tuple(level)


def _seu_subckt(netlist: Path, cell: str, struck) -> str:
    """The extracted subcircuit renamed CELL_seu, with each struck net as an extra port."""
    ports, body = subckt_body(netlist, cell)
    nets, _ = _strikes(struck, (0,) * (1 if isinstance(struck, str) else len(struck or ())))
    head = f".subckt {cell}_seu {' '.join(ports)}" + "".join(f" {x}" for x in nets)
    return "\n".join([head, *body, ".ends", ""])


def _run(cell, netlist, ports, pins, st, cn, struck, level, q_fc, shape, observe, probe=()):
    with tempfile.TemporaryDirectory(prefix=f"qcrit_{cell}_") as tmp:
        wd = Path(tmp)
        sub = wd / "dut.spice"
        sub.write_text(_seu_subckt(netlist, cell, struck))
        deck, _ = _deck(cell, sub, ports, pins, st, cn, struck, level, q_fc, shape, observe, list(probe))
        try:
            out = _run_ngspice(deck, wd)
        except FuncheckError as exc:
            raise QcritError(f"{cell}: {exc}") from exc
    for line in out.splitlines():
        if line.startswith("RESULT"):
            vals = dict(t.split("=", 1) for t in line.split()[1:])
            return {k: float(v) for k, v in vals.items()}
    raise QcritError(f"{cell}: ngspice printed no RESULT line:\n{out[-2000:]}")


def _upset(v_obs: float, expect: int, vdd: float) -> bool:
    return (v_obs < vdd / 2) if expect else (v_obs > vdd / 2)


def node_qcrit(cell, netlist, ports, pins, st, cn, struck, level, shape, observe) -> float | None:
    """Smallest upsetting charge (fC) of one net in one state, None if above QMAX_FC."""
    run = lambda q: _upset(_run(cell, netlist, ports, pins, st, cn, struck, level, q, shape, observe)["v_obs"],
                           st.expect, cn.vdd)
    if not run(QMAX_FC):
        return None
    lo, hi = 0.0, QMAX_FC
    while hi - lo > QTOL_FC:
        mid = (lo + hi) / 2
        if run(mid):
            hi = mid
        else:
            lo = mid
    return round(hi, 2)


def pair_qcrit(cell, netlist, ports, pins, st, cn, nets, levels, shape, observe) -> float | None:
    """Smallest charge (fC) that upsets the cell when it is collected on each of `nets` at
    once (the same pulse, each with its node's polarity); None if above QMAX_FC."""
    return node_qcrit(cell, netlist, ports, pins, st, cn, tuple(nets), tuple(levels), shape, observe)


def _pairs(d: dict, names: dict, pairs) -> list[tuple[str, str]]:
    """Schematic-net pairs to strike together: `pairs` as given, or the seu section's
    "pairs" when pairs is True."""
    if pairs is True:
        pairs = d.get("seu", {}).get("pairs")
        if not pairs:
            raise QcritError(f"{d['name']}: --pairs given but the seu section lists no \"pairs\"")
    known = set(names.values())
    out = []
    for pr in pairs or ():
        if len(pr) != 2 or pr[0] == pr[1]:
            raise QcritError(f"{d['name']}: a pair is two different nets, not {pr!r}")
        for x in pr:
            if x not in known:
                raise QcritError(f"{d['name']}: pair net {x!r} is not a net of the extracted cell")
        out.append((pr[0], pr[1]))
    return out


def cell_qcrit(name: str, corners=("typ",), shapes=("fast",), jobs: int | None = None,
               gds: Path | None = None, netlist: Path | None = None, schematic: Path | None = None,
               pairs=None) -> dict:
    """{"cell", "states": [...], "nets": {net: {state: {corner/shape: fC|None}}}} of one cell.

    pairs: None (single nets only, as before), True (the seu section's "pairs") or a list
    of (net, net): each pair is also struck together with the same charge on both nets;
    the result then has "pairs": {"A+B": {state: {"levels": [a, b], corner/shape: fC|None}}}."""
    dpath = CELLS_DIR / name / "definition.json"
    if not dpath.is_file():
        raise QcritError(f"no cell {name}: {dpath} missing")
    d = json.loads(dpath.read_text())
    observe, states = _states(d)
    pins = d["pins"]
    schematic = Path(schematic) if schematic else REPO / "build" / "netlist" / f"{name}.spice"
    if not schematic.is_file():
        raise QcritError(f"{name}: schematic netlist {schematic} missing (run make netlists)")
    with tempfile.TemporaryDirectory(prefix=f"qcrit_pex_{name}_") as tmp:
        if netlist is None:
            gds = Path(gds) if gds else REPO / "build" / "gds" / f"{name}.gds"
            if not gds.is_file():
                raise QcritError(f"{name}: layout {gds} missing (run make gds)")
            try:
                netlist = extract(gds, name, Path(tmp))
            except ExtractionError as exc:
                raise QcritError(f"{name}: extraction failed: {exc}") from exc
        netlist = Path(netlist).resolve()
        try:
            names = internal_nets(match(netlist, name, schematic))
        except MatchError as exc:
            raise QcritError(str(exc)) from exc
        ports, _ = subckt_body(netlist, name)
        inputs = {p for p, k in pins.items() if k in INPUTS}
        struck = [x for x, s in names.items() if s not in inputs]
        magic = {s: x for x, s in names.items()}
        pair_list = _pairs(d, names, pairs)
        result = {"cell": name, "observe": observe, "states": [s.name for s in states],
                  "shapes": {k: SHAPES[k] for k in shapes}, "nets": {}}
        if pair_list:
            result["pairs"] = {}
        jobs_list = []
        pair_jobs = []
        for c in corners:
            cn = corner(c)
            for st in states:
                # the unstruck run: the level of every net when the pulse would start
                ref = _run(name, netlist, ports, pins, st, cn, None, 0, 0.0, shapes[0], observe, struck)
                if _upset(ref["v_obs"], st.expect, cn.vdd):
                    raise QcritError(f"{name} {c}: state {st.name!r} does not hold {observe}={st.expect} "
                                     f"without a strike ({ref['v_obs']:.3f} V)")
                for i, x in enumerate(struck):
                    v = ref[f"v_p{i}"]
                    if 0.2 * cn.vdd < v < 0.8 * cn.vdd:
                        continue  # a net between levels (a floating stack node) stores nothing
                    for sh in shapes:
                        jobs_list.append((c, cn, st, x, int(v > cn.vdd / 2), sh))
                for a_, b_ in pair_list:
                    va, vb = (ref[f"v_p{struck.index(magic[n])}"] for n in (a_, b_))
                    if any(0.2 * cn.vdd < v < 0.8 * cn.vdd for v in (va, vb)):
                        continue
                    for sh in shapes:
                        pair_jobs.append((c, cn, st, (a_, b_), (int(va > cn.vdd / 2), int(vb > cn.vdd / 2)), sh))
        # one ngspice per worker; default: the CPUs this process may use
        with ThreadPoolExecutor(max_workers=max(1, jobs) if jobs else pool_size()) as pool:
            pfuts = {pool.submit(pair_qcrit, name, netlist, ports, pins, st, cn, tuple(magic[n] for n in pr),
                                 lv, SHAPES[sh], observe): (c, st, pr, lv, sh)
                     for c, cn, st, pr, lv, sh in pair_jobs}
            futs = {pool.submit(node_qcrit, name, netlist, ports, pins, st, cn, x, lvl, SHAPES[sh], observe):
                    (c, st, x, lvl, sh) for c, cn, st, x, lvl, sh in jobs_list}
            for f, (c, st, x, lvl, sh) in futs.items():
                q = f.result()
                entry = result["nets"].setdefault(names[x], {}).setdefault(st.name, {"level": lvl})
                entry[f"{c}/{sh}"] = q
            for f, (c, st, pr, lv, sh) in pfuts.items():
                q = f.result()
                entry = result["pairs"].setdefault("+".join(pr), {}).setdefault(st.name, {"levels": list(lv)})
                entry[f"{c}/{sh}"] = q
    return result


def pair_table(result: dict, key: str) -> str:
    """Markdown table of the pairs struck together: fC on each net at key corner/shape."""
    states = result["states"]
    rows = ["| pair (same charge on both) | " + " | ".join(states) + " |", "|---|" + "---|" * len(states)]
    for pr, per in sorted(result.get("pairs", {}).items()):
        cells = []
        for s in states:
            e = per.get(s)
            if e is None or key not in e:
                cells.append("-")
                continue
            v = e[key]
            cells.append((f">{QMAX_FC:g}" if v is None else f"{v:.1f}") + f" ({','.join(map(str, e['levels']))})")
        rows.append(f"| {pr} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def table(result: dict, key: str) -> str:
    """Markdown table: storage nets (finite in some state) by state, fC at key corner/shape."""
    states = result["states"]
    rows = ["| net | " + " | ".join(states) + " |", "|---|" + "---|" * len(states)]
    for net, per in sorted(result["nets"].items()):
        vals = [per.get(s, {}).get(key) for s in states]
        if all(v is None for v in vals):
            continue
        cells = []
        for s, v in zip(states, vals):
            lvl = per.get(s, {}).get("level")
            cells.append("-" if lvl is None else (f">{QMAX_FC:g}" if v is None else f"{v:.1f}") + f" ({lvl})")
        rows.append(f"| {net} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corner", action="append", choices=list(CORNERS))
    ap.add_argument("--shape", action="append", choices=list(SHAPES))
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: usable CPUs)")
    ap.add_argument("--netlist", help="extracted netlist (default: extract build/gds/CELL.gds)")
    ap.add_argument("--out", help="write the result as JSON")
    ap.add_argument("--pairs", action="store_true",
                    help="also strike the seu section's \"pairs\" of nets together (same charge on both)")
    ap.add_argument("--pair", action="append", metavar="A,B",
                    help="strike these two schematic nets together (repeatable; implies pair mode)")
    a = ap.parse_args(argv)
    pairs = [tuple(p.split(",")) for p in a.pair] if a.pair else (True if a.pairs else None)
    try:
        r = cell_qcrit(a.cell, tuple(a.corner or ["typ"]), tuple(a.shape or ["fast"]), a.jobs,
                       netlist=a.netlist, pairs=pairs)
    except QcritError as exc:
        print(f"{a.cell}: error: {exc}", file=sys.stderr)
        return 2
    for c in a.corner or ["typ"]:
        for sh in a.shape or ["fast"]:
            print(f"## {a.cell} {c} {sh} (tau_r, tau_f = {SHAPES[sh][0] * 1e12:g}, {SHAPES[sh][1] * 1e12:g} ps), "
                  "critical charge fC (node level)\n")
            print(table(r, f"{c}/{sh}"))
            if r.get("pairs"):
                print(pair_table(r, f"{c}/{sh}"))
    if a.out:
        Path(a.out).write_text(json.dumps(r, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
