"""ngspice benches for the clocked cells (function at three corners, timing, energy).

The device under test is always the LVS netlist of the cell's xschem schematic (netlisted
at run time with ``gamma_tally.netlist``) with its ``M`` devices turned into ``X`` instances
of the kit's ``sg13_lv_nmos``/``sg13_lv_pmos`` subckts.  The comparison circuit is built
from the kit's own CDL (``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl``), read at run
time and converted the same way.  With an extracted netlist (``pex_subckt``: a cell's
``build/pex/<cell>_pex.spice``) the cell is simulated with its layout's parasitics, and the
kit cells can be taken from their own layout (``kit_pex_subckt``: copied from the kit GDS and
extracted by ``views.extract``, as the accuracy anchor does); ``call`` instantiates either
kind by port name, since the extracted port order is Magic's.

A cell bench (``cells/<cell>/bench/bench.py``) describes: the wrapper subckt ``dut`` and
``ref`` (same ports), a Python reference model, function vectors, timing scenarios.
"""
from __future__ import annotations

import re
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gamma_tally import ngspice
from gamma_tally.netlist import lvs_netlist
from gamma_tally.tech import kit_root

REPO = Path(__file__).resolve().parents[1]
CORNERS = {  # name: (model section, VDD, temperature)
    "typ": ("mos_tt", 1.20, 25.0),
    "slow": ("mos_ss", 1.08, 125.0),
    "fast": ("mos_ff", 1.32, -40.0),
}
SLEW = 0.0966e-9            # 20-80 % input slew (kit Liberty grid point)
RAMP = SLEW / 0.6           # 0-100 % ramp
CLOAD = 10e-15              # load on every output


def m_to_x(text: str) -> str:
    """M devices of the kit models -> X instances (the models are subckts)."""
    out = []
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "Mm" and len(tok) > 5 and tok[5].startswith("sg13_"):
            params = " ".join(t for t in tok[6:])
            out.append(f"X{tok[0]} {' '.join(tok[1:6])} {params}")
        elif tok and tok[0].startswith("*"):
            continue
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


_NETLIST_CACHE: dict = {}
_LOCK = threading.Lock()


def cell_subckt(cell: str, out_dir=None) -> str:
    """Simulatable subckt text of cells/<cell>/<cell>.sch."""
    with _LOCK:
        if cell not in _NETLIST_CACHE:
            with tempfile.TemporaryDirectory(prefix="gtnl") as d:
                path = lvs_netlist(REPO / "cells" / cell / f"{cell}.sch", out_dir or d)
                _NETLIST_CACHE[cell] = m_to_x(path.read_text())
        return _NETLIST_CACHE[cell]


def kit_subckt(names) -> str:
    cdl = (kit_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text()
    out = []
    for n in names:
        m = re.search(rf"^\.SUBCKT {n} .*?^\.ENDS", cdl, re.M | re.S | re.I)
        if not m:
            raise RuntimeError(f"{n} not in the kit CDL")
        out.append(m_to_x(m.group(0)))
    return "".join(out)


def pex_subckt(netlist, cell: str) -> str:
    """Simulatable subckt text of an extracted netlist of `cell` (its devices are X already),
    in the characterizer's canonical order: Magic writes the same extraction in a different
    order from run to run, and the figures must not depend on it."""
    from gamma_tally.views.characterize.spice import canonical
    text = canonical(netlist) + "\n"
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M):
        raise RuntimeError(f"{netlist}: no .subckt {cell}")
    return text


def kit_pex_subckt(names) -> str:
    """Subckt text of kit cells extracted from the kit's own layout (Magic, views.extract)."""
    from gamma_tally.views.characterize.anchor import kit_cells
    from gamma_tally.views.extract import extract
    key = ("kit-pex",) + tuple(names)
    with _LOCK:
        if key not in _NETLIST_CACHE:
            with tempfile.TemporaryDirectory(prefix="gtkitpex") as d:
                gds = kit_cells(names, Path(d))
                _NETLIST_CACHE[key] = "".join(pex_subckt(extract(gds[n], n, Path(d)), n) for n in names)
        return _NETLIST_CACHE[key]


def ports(subckt_text: str, name: str):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)$", subckt_text, re.I | re.M)
    return m.group(1).replace("\n+", " ").split()


def call(inst: str, subckt_text: str, name: str, nets=None) -> str:
    """X line of subckt `name` connected by port name: nets[port], default the port's name."""
    nets = nets or {}
    return f"X{inst} " + " ".join(nets.get(p, p) for p in ports(subckt_text, name)) + f" {name}\n"


def sites(gds, cell: str) -> int:
    """Width of the cell's prBoundary (189/4, or 189/0) in kit sites (CoreSite)."""
    import klayout.db as kdb
    from gamma_tally.tech import tech, um
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    layers = [i for i in (ly.find_layer(189, 4), ly.find_layer(189, 0)) if i is not None]
    box = next((b for b in (top.dbbox_per_layer(i) for i in layers) if not b.empty()), None) if top else None
    if box is None:
        raise RuntimeError(f"{gds}: no cell {cell} with a prBoundary")
    n, rest = divmod(um(box.width()), tech().template.site_width)
    if rest:
        raise RuntimeError(f"{gds}: {cell} is {box.width():g} um wide, not a whole number of sites")
    return n


# ---- stimulus ------------------------------------------------------------------------
def pwl(events, vdd, v0=0):
    """events: [(t_mid, level 0/1)], transitions of RAMP centred on t_mid."""
    pts = [(0.0, v0 * vdd)]
    lvl = v0
    for t, v in sorted(events):
        if v == lvl:
            continue
        a = t - RAMP / 2
        if a <= pts[-1][0]:
            a = pts[-1][0] + 1e-13
        pts.append((a, lvl * vdd))
        pts.append((a + RAMP, v * vdd))
        lvl = v
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in pts) + ")"


def clock_events(n_edges, period, t0):
    ev = []
    for k in range(n_edges):
        ev += [(t0 + k * period, 1), (t0 + k * period + period / 2, 0)]
    return ev


# ---- running -------------------------------------------------------------------------
def run_deck(text: str, allow_failed_measurements=()) -> dict:
    """{measurement: value} of a deck run by the project's ngspice runner. Measurements
    named in allow_failed_measurements may find no event (absent: the caller reads that
    as a failing case); any other failed measurement or ngspice error raises."""
    try:
        return ngspice.run(text, "bench", allow_failed_measurements=allow_failed_measurements).measurements
    except ngspice.NgspiceError as exc:
        raise RuntimeError(f"bench: {exc}") from exc


def deck(corner, subckts, body, tstop, step=2e-12):
    lib, vdd, temp = CORNERS[corner]
    return (f"* gamma-tally bench ({corner})\n.lib cornerMOSlv.lib {lib}\n.temp {temp}\n"
            f".option method=gear\n{subckts}\nVDD vdd 0 {vdd}\n{body}\n"
            f".tran {step:.3g} {tstop:.5e}\n.end\n")


def parallel(fn, jobs, workers=None):
    from gamma_tally.runs import pool_size
    workers = workers or pool_size(len(jobs))   # the CPUs this process may use (affinity)
    with ThreadPoolExecutor(workers) as ex:
        return list(ex.map(lambda j: fn(*j), jobs))


# ---- function check ------------------------------------------------------------------
class Bench:
    """inputs: data input pins (besides CLK, RESET_B); outputs: checked outputs.
    step(state, ins) -> state at a rising edge; out(state, ins) -> {output: 0/1};
    reset_state: the state while RESET_B = 0; dut/ref: subckt names with ports
    CLK RESET_B <inputs> <outputs> VDD VSS; subckts(): text defining them."""

    def __init__(self, name, inputs, outputs, step, out, reset_state, dut_text, ref_text):
        self.name, self.inputs, self.outputs = name, inputs, outputs
        self.step, self.out, self.reset_state = step, out, reset_state
        self.dut_text, self.ref_text = dut_text, ref_text

    def subckts(self):
        return self.dut_text() + self.ref_text()

    def inst(self, which, suffix, pins):
        """X line for dut/ref with nets pins[p] (default p+suffix)."""
        order = ["CLK", "RESET_B"] + self.inputs + self.outputs
        return f"X{which}{suffix} " + " ".join(pins.get(p, p.lower() + suffix) for p in order) \
            + f" vdd 0 {which}\n" + "".join(f"C{o}{which}{suffix} {pins.get(o, o.lower() + suffix)} 0 {CLOAD}\n"
                                           for o in self.outputs)

    # -- function: vectors = list of per-cycle input dicts; resets: [(t, level)] --
    def function_deck(self, corner, vectors, resets, period, which="dut"):
        vdd = CORNERS[corner][1]
        t0 = period
        n = len(vectors)
        body = f"VCLK clk 0 {pwl(clock_events(n, period, t0), vdd)}\n"
        body += f"VRB rb 0 {pwl(resets, vdd, v0=0)}\n"
        for p in self.inputs:
            ev = [(t0 + (k - 1) * period + period / 4, vectors[k][p]) for k in range(n)]
            body += f"V{p} in_{p.lower()} 0 {pwl(ev, vdd, v0=vectors[0][p])}\n"
        pins = {"CLK": "clk", "RESET_B": "rb", **{p: f"in_{p.lower()}" for p in self.inputs}}
        body += self.inst(which, "", pins)
        # expected values, sampled 0.2 period before each edge (and one period after the last)
        rs = sorted(resets)
        for t, _ in rs:
            for k in range(n):
                assert abs(t - (t0 + k * period)) > 0.3e-9, "reset change too close to an edge"
        tail = t0 + n * period - 0.2 * period
        sample_t = [t0 + k * period - 0.2 * period for k in range(n)] + [tail]
        events = sorted([(t0 + k * period, 1, k) for k in range(n)] + [(t, 0, v) for t, v in rs]
                        + [(ts, 2, i) for i, ts in enumerate(sample_t)])
        state, rb, samples = self.reset_state, 0, []
        for t, kind, arg in events:
            if kind == 0:
                rb = arg
                if not rb:
                    state = self.reset_state
            elif kind == 1:
                if rb:
                    state = self.step(state, vectors[arg])
            else:
                samples.append((t, self.out(state, vectors[min(arg, n - 1)])))
        meas = ""
        for i, (ts, exp) in enumerate(samples):
            for o in self.outputs:
                meas += f".meas tran s{i}_{o.lower()} find v({o.lower()}) at={ts:.5e}\n"
        return deck(corner, self.subckts(), body + meas, tail + 0.1e-9, step=20e-12), samples

    def check_function(self, corner, vectors, resets, period, which="dut"):
        text, samples = self.function_deck(corner, vectors, resets, period, which)
        res = run_deck(text)
        vdd = CORNERS[corner][1]
        errors = []
        for i, (ts, exp) in enumerate(samples):
            for o in self.outputs:
                v = res.get(f"s{i}_{o.lower()}")
                want = exp[o]
                ok = v is not None and ((v > 0.8 * vdd) if want else (v < 0.2 * vdd))
                if not ok:
                    errors.append(f"{corner} t={ts*1e9:.2f}ns {o}: want {want} got {v}")
        return errors


# ---- timing by parallel sweeps ------------------------------------------------------
def sweep_deck(bench, corner, which, sc, kind, offsets, period):
    """Copies of the circuit, each with the swept data pin moving at edge+offset.
    sc: dict prep=[input dicts before the measured edge], pin, old, new, watch (output).
    kind 'setup': pin goes old->new at edge - off (new value should be captured);
    'hold': pin goes old->new at edge + off (old value should be captured)."""
    vdd = CORNERS[corner][1]
    prep = sc["prep"]
    t0 = 1.0e-9
    te = t0 + len(prep) * period              # measured edge
    body = f"VCLK clk 0 {pwl(clock_events(len(prep) + 1, period, t0), vdd)}\n"
    body += f"VRB rb 0 {pwl([(0.3e-9, 1)], vdd, v0=0)}\n"
    base = dict(prep[-1]) if prep else {}
    base.update(sc.get("fixed", {}))
    for p in bench.inputs:
        if p == sc["pin"]:
            continue
        ev = [(t0 + (k - 1) * period + period / 4, prep[k][p]) for k in range(len(prep))]
        ev.append((te - period + period / 4, sc["fixed"][p] if p in sc.get("fixed", {}) else prep[-1][p]))
        body += f"V{p} in_{p.lower()} 0 {pwl(ev, vdd, v0=prep[0][p])}\n"
    meas = ""
    for i, off in enumerate(offsets):
        tt = te - off if kind == "setup" else te + off
        ev = [(t0 + (k - 1) * period + period / 4, prep[k][sc["pin"]]) for k in range(len(prep))]
        ev = [e for e in ev if e[0] < tt - RAMP]
        ev += [(min(tt - RAMP * 1.01, te - period + period / 4), sc["old"]), (tt, sc["new"])]
        body += f"VD{i} d{i} 0 {pwl(ev, vdd, v0=prep[0][sc['pin']])}\n"
        pins = {"CLK": "clk", "RESET_B": "rb", sc["pin"]: f"d{i}"}
        for p in bench.inputs:
            if p != sc["pin"]:
                pins[p] = f"in_{p.lower()}"
        body += bench.inst(which, f"_{i}", pins)
        w = sc["watch"].lower()
        meas += f".meas tran f{i} find v({w}_{i}) at={te + period * 0.45:.5e}\n"
        meas += f".meas tran hi{i} max v({w}_{i}) from={te - 0.05e-9:.5e} to={te + period * 0.45:.5e}\n"
        meas += f".meas tran lo{i} min v({w}_{i}) from={te - 0.05e-9:.5e} to={te + period * 0.45:.5e}\n"
        meas += (f".meas tran c{i} trig v(clk) val={vdd/2} rise={len(prep)+1} "
                 f"targ v({w}_{i}) val={vdd/2} cross=last\n")
    return deck(corner, bench.subckts(), body + meas, te + period * 0.5, step=5e-12), te


def sweep(bench, corner, which, sc, kind, offsets, period, tcq_nom):
    """Per offset: pass (True/False) and clock-to-output."""
    text, te = sweep_deck(bench, corner, which, sc, kind, offsets, period)
    # c{i}: no output crossing when the output does not switch (a failing offset)
    res = run_deck(text, [f"c{i}" for i in range(len(offsets))])
    vdd = CORNERS[corner][1]
    q_before = sc["q_before"]
    want = sc["q_after_new"] if kind == "setup" else sc["q_after_old"]
    out = []
    for i, off in enumerate(offsets):
        f = res.get(f"f{i}")
        ok = f is not None and ((f > 0.8 * vdd) if want else (f < 0.2 * vdd))
        if want == q_before:
            # no transition allowed: no excursion past mid-rail
            ok = ok and ((res.get(f"lo{i}", 0) > 0.5 * vdd) if want else (res.get(f"hi{i}", vdd) < 0.5 * vdd))
            tcq = None
        else:
            tcq = res.get(f"c{i}")
            ok = ok and tcq is not None and tcq <= 1.1 * tcq_nom
        out.append((off, ok, tcq))
    return out


def find_edge(bench, corner, which, sc, kind, period, tcq_nom, lo=-0.3e-9, hi=0.9e-9, n=8, rounds=3):
    """Smallest offset that passes (pass is monotonic in the offset); None if none."""
    for _ in range(rounds):
        offs = [lo + (hi - lo) * i / (n - 1) for i in range(n)]
        r = sweep(bench, corner, which, sc, kind, offs, period, tcq_nom)
        first = None
        for i, (off, ok, _) in enumerate(r):
            if ok and all(x[1] for x in r[i:]):
                first = i
                break
        if first is None:
            return None
        if first == 0:
            return offs[0]
        lo, hi = offs[first - 1], offs[first]
    return hi


def clk_to_q(bench, corner, which, sc, period):
    """Clock-to-output with the data settled long before (sc must change the output)."""
    r = sweep(bench, corner, which, sc, "setup", [period * 0.6], period, 1.0)
    return r[0][2]


def energy(bench, corner, which, vectors, period, n_skip=2):
    """Average energy per clock cycle drawn from VDD (J), over the vectors after n_skip."""
    vdd = CORNERS[corner][1]
    t0 = period
    n = len(vectors)
    body = f"VCLK clk 0 {pwl(clock_events(n, period, t0), vdd)}\n"
    body += f"VRB rb 0 {pwl([(0.3e-9, 1)], vdd, v0=0)}\n"
    for p in bench.inputs:
        ev = [(t0 + (k - 1) * period + period / 4, vectors[k][p]) for k in range(n)]
        body += f"V{p} in_{p.lower()} 0 {pwl(ev, vdd, v0=vectors[0][p])}\n"
    pins = {"CLK": "clk", "RESET_B": "rb", **{p: f"in_{p.lower()}" for p in bench.inputs}}
    body += bench.inst(which, "", pins)
    a = t0 + n_skip * period - period * 0.1
    b = t0 + n * period - period * 0.1
    body += f".meas tran ie integ i(VDD) from={a:.5e} to={b:.5e}\n"
    body += f".meas tran il avg i(VDD) from={b - 0.3e-9 + period * 0.05:.5e} to={b + period * 0.05:.5e}\n"
    text = deck(corner, bench.subckts(), body, b + period * 0.1, step=5e-12)
    res = run_deck(text)
    return -res["ie"] * vdd / (n - n_skip)


def leakage(bench, corner, which, vectors):
    """Static supply current (A) with the clock stopped low after the vectors."""
    vdd = CORNERS[corner][1]
    period = 2e-9
    t0 = period
    n = len(vectors)
    body = f"VCLK clk 0 {pwl(clock_events(n, period, t0), vdd)}\n"
    body += f"VRB rb 0 {pwl([(0.3e-9, 1)], vdd, v0=0)}\n"
    for p in bench.inputs:
        ev = [(t0 + (k - 1) * period + period / 4, vectors[k][p]) for k in range(n)]
        body += f"V{p} in_{p.lower()} 0 {pwl(ev, vdd, v0=vectors[0][p])}\n"
    pins = {"CLK": "clk", "RESET_B": "rb", **{p: f"in_{p.lower()}" for p in bench.inputs}}
    body += bench.inst(which, "", pins)
    tend = t0 + n * period + 5e-9
    body += f".meas tran il avg i(VDD) from={tend - 1e-9:.5e} to={tend:.5e}\n"
    res = run_deck(deck(corner, bench.subckts(), body, tend, step=10e-12))
    return -res["il"]


# ---- scenario helpers and the full characterisation ---------------------------------
def scenario(bench, prep, pin, old, new, watch="Q", fixed=None):
    """Timing scenario: the prep edges, then the measured edge where pin goes old->new."""
    state = bench.reset_state
    for v in prep:
        state = bench.step(state, v)
    last = dict(prep[-1], **(fixed or {}))
    sc = {"prep": prep, "pin": pin, "old": old, "new": new, "watch": watch,
          "fixed": {k: v for k, v in last.items() if k != pin}}
    sc["q_before"] = bench.out(state, dict(last, **{pin: old}))[watch]
    sc["q_after_new"] = bench.out(bench.step(state, dict(last, **{pin: new})), dict(last, **{pin: new}))[watch]
    sc["q_after_old"] = bench.out(bench.step(state, dict(last, **{pin: old})), dict(last, **{pin: old}))[watch]
    sc["name"] = f"{pin}{'r' if new else 'f'}_{watch}{sc['q_before']}"
    return sc


def reset_to_q(bench, corner, which, prep, watch="Q", period=2e-9):
    """RESET_B falling (Q high before) to the output falling, 50 %-50 %."""
    vdd = CORNERS[corner][1]
    t0 = 1e-9
    n = len(prep)
    tr = t0 + (n - 1) * period + period * 0.75      # during CLK low after the last edge
    body = f"VCLK clk 0 {pwl(clock_events(n + 1, period, t0), vdd)}\n"
    body += f"VRB rb 0 {pwl([(0.3e-9, 1), (tr, 0)], vdd, v0=0)}\n"
    for p in bench.inputs:
        ev = [(t0 + (k - 1) * period + period / 4, prep[k][p]) for k in range(n)]
        body += f"V{p} in_{p.lower()} 0 {pwl(ev, vdd, v0=prep[0][p])}\n"
    pins = {"CLK": "clk", "RESET_B": "rb", **{p: f"in_{p.lower()}" for p in bench.inputs}}
    body += bench.inst(which, "", pins)
    body += f".meas tran tr trig v(rb) val={vdd/2} fall=1 targ v({watch.lower()}) val={vdd/2} fall=1\n"
    res = run_deck(deck(corner, bench.subckts(), body, tr + 1.5e-9, step=2e-12), ["tr"])
    return res.get("tr")            # None: the output did not fall (reported as "fail")


def characterize(bench, scenarios, rise_sc, fall_sc, reset_prep, e_toggle, e_idle,
                 corners=("typ", "slow", "fast"), period=2e-9, log=print):
    """Everything for the NOTES table; returns {corner: {which: {quantity: value}}}."""
    table = {}
    for corner in corners:
        table[corner] = {}
        for which in ("dut", "ref"):
            r = {}
            jobs = [(bench, corner, which, rise_sc, period), (bench, corner, which, fall_sc, period)]
            r["tcq_rise"], r["tcq_fall"] = parallel(clk_to_q, jobs)
            tnom = max(r["tcq_rise"], r["tcq_fall"])
            jobs = []
            for sc in scenarios:
                for kind in ("setup", "hold"):
                    jobs.append((bench, corner, which, sc, kind, period,
                                 r["tcq_rise"] if sc["q_after_new" if kind == "setup" else "q_after_old"] else r["tcq_fall"]))
            vals = parallel(find_edge, jobs)
            for (b, c, w, sc, kind, p, t), v in zip(jobs, vals):
                r[f"{kind}_{sc['name']}"] = v
            r["reset_to_q"] = reset_to_q(bench, corner, which, reset_prep)
            r["e_toggle"], r["e_idle"] = parallel(energy, [(bench, corner, which, e_toggle, 4e-9),
                                                           (bench, corner, which, e_idle, 4e-9)])
            r["leak"] = leakage(bench, corner, which, e_idle[:3])
            table[corner][which] = r
            log(corner, which, {k: (round(v * 1e12, 1) if isinstance(v, float) and k[0] in "tsrh" else v)
                                for k, v in r.items()})
    return table


def fmt_table(table) -> str:
    keys = list(next(iter(next(iter(table.values())).values())).keys())
    lines = ["| quantity | " + " | ".join(f"{c} {w}" for c in table for w in ("cell", "kit")) + " |",
             "|---|" + "---|" * (2 * len(table))]
    for k in keys:
        row = []
        for c in table:
            for w in ("dut", "ref"):
                v = table[c][w][k]
                if v is None:
                    row.append("fail")
                elif k.startswith("e_"):
                    row.append(f"{v*1e15:.2f} fJ")
                elif k == "leak":
                    row.append(f"{v*1e12:.1f} pA")
                elif isinstance(v, int):
                    row.append(str(v))
                else:
                    row.append(f"{v*1e12:.0f} ps")
        lines.append(f"| {k} | " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"
