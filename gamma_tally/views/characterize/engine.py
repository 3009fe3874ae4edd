"""Characterization: arcs found from the functional model, simulated in parallel jobs.

Every stimulus is a path of input vectors in the cell's model (one pin changes per step,
found by breadth-first search from power-up), so flops, latches, tri-state outputs and
combinational cells are handled by the same code. Jobs:

- table:   one arc, one input slew, all seven loads (7 instances, one ngspice run);
           the output's rise and fall are measured in the same transient
- cap:     every input pin toggled (one run per cell)
- leakage: every reachable state held (one run per cell)
- bisect:  setup/hold/recovery/removal for one pin, edge direction and related slew
           (4 instances, about a dozen runs), min_pulse_width for one pin and pulse
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import spice
from .kit import Corner, corner as get_corner, grids as get_grids
from .logic import Z, Model
from .spec import CellSpec, parse

PREFIX_NS = 1.0        # gap between stimulus steps that only set a state
RESOLUTION_NS = 0.004  # constraint bisection stops below this bracket
PULL_KOHM = 50.0       # resistive pull used to see an output go to Z (three_state_disable)
DISABLE_MOVE = 0.1     # a disable's delay ends when the output has moved 10 % of VDD off its rail
ORDER = ("combinational", "rising_edge", "falling_edge", "clear", "preset",
         "three_state_enable", "three_state_disable")


@dataclass(frozen=True)
class CellRef:
    """Everything a worker process needs to rebuild a cell's context (picklable)."""
    name: str
    definition: str        # JSON text of the definition (with its liberty section)
    netlist: str           # extracted netlist path
    corner: str


@lru_cache(maxsize=None)
def context(ref: CellRef):
    import json
    from ..extract import subckt_ports
    spec = parse(json.loads(ref.definition), ref.name)
    ports = subckt_ports(Path(ref.netlist), ref.name)
    missing = [p for p in list(spec.pins) + list(spec.supplies) if p not in ports]
    if missing:
        raise spice.SimError(f"{ref.name}: pin(s) {', '.join(missing)} not ports of the extracted netlist "
                             f"({' '.join(ports)})")
    return spec, ports, get_corner(ref.corner), get_grids(ref.corner)


def settle_ns(load_pf: float, c: Corner) -> float:
    """Time for an output to settle fully after its input ramp (generous; the simulator's
    adaptive step makes idle time cheap)."""
    return 0.8 + 30.0 * load_pf * (1.2 / c.vdd) ** 2 * (1.5 if c.temp > 80 else 1.0)


# ---------------------------------------------------------------- arc discovery

@dataclass
class Sample:
    node: tuple          # (vector, state) before
    rel: str
    out: str
    o0: object
    o1: object
    ttype: str
    direction: str       # rise | fall (Liberty's meaning for the output)


def _vec(m: Model, node):
    return dict(zip(m.inputs, node[0]))


def _ttype(spec: CellSpec, m: Model, node, rel, nxt, o0, o1) -> str:
    if Z in (o0, o1):
        return "three_state_enable" if o0 == Z else "three_state_disable"
    if m.kind == "comb" or nxt[1] == node[1]:
        return "combinational"
    v0, v1 = _vec(m, node), _vec(m, nxt)
    q = m.seq
    for key, tt in (("clear", "clear"), ("preset", "preset")):
        if key in q and rel in q[key].names and q[key](v1) and not q[key](v0):
            return tt
    if m.kind == "ff" and rel in q["clocked_on"].names:
        return "rising_edge" if v1[rel] else "falling_edge"
    if m.kind == "latch":
        if rel in q["enable"].names:
            return "rising_edge" if v1[rel] else "falling_edge"
        return "combinational"
    return "combinational"


def samples(spec: CellSpec) -> list[Sample]:
    m = spec.model
    reach = m.reachable()
    out = []
    for node in sorted(reach, key=lambda n: (len(reach[n]), n[0], -1 if n[1] is None else n[1])):
        for rel in m.inputs:
            nxt = m.next_node(node, rel)
            for o in spec.outputs:
                if (rel, o) in spec.exclude:
                    continue
                o0, o1 = m.out(o, _vec(m, node), node[1]), m.out(o, _vec(m, nxt), nxt[1])
                if o0 == o1 or o0 is None or o1 is None:
                    continue
                tt = _ttype(spec, m, node, rel, nxt, o0, o1)
                if tt == "three_state_disable":
                    d = "rise" if o0 == 0 else "fall"
                else:
                    d = "rise" if o1 == 1 else "fall"
                out.append(Sample(node, rel, o, o0, o1, tt, d))
    return out


@dataclass
class Arc:
    rel: str
    out: str
    ttype: str
    sense: str
    dirs: dict = field(default_factory=dict)   # rise|fall -> Sample (representative)

    @property
    def key(self):
        return (self.out, self.rel, self.ttype)


def arcs(spec: CellSpec) -> list[Arc]:
    groups: dict[tuple, list[Sample]] = {}
    for s in samples(spec):
        groups.setdefault((s.out, s.rel, s.ttype), []).append(s)
    res = []
    for (o, rel, tt), ss in groups.items():
        if tt.startswith("three_state"):
            rising = {_vec(spec.model, s.node)[rel] == 0 for s in ss}
            sense = "positive_unate" if rising == {True} else "negative_unate" if rising == {False} else "non_unate"
        elif tt in ("rising_edge", "falling_edge"):
            sense = "non_unate"
        else:
            pos = {(_vec(spec.model, s.node)[rel] == 0) == (s.direction == "rise") for s in ss}
            sense = "positive_unate" if pos == {True} else "negative_unate" if pos == {False} else "non_unate"
        a = Arc(rel, o, tt, sense)
        for s in ss:
            a.dirs.setdefault(s.direction, s)
        res.append(a)
    res.sort(key=lambda a: (a.out, a.rel, ORDER.index(a.ttype)))
    return res


# ---------------------------------------------------------------- stimulus helpers

class Timeline:
    """Builds one instance's events along model paths, tracking the model's node."""

    def __init__(self, spec: CellSpec, g, node=None):
        self.m = spec.model
        self.g = g
        self.node = node or self.m.power_up()
        self.inst = spice.Instance(init=dict(zip(self.m.inputs, self.node[0])))
        self.t = 0.2
        self.fast = g.slew[0]

    def goto(self, target):
        """Walk the shortest path to target node (fast edges, PREFIX_NS apart)."""
        if target == self.node:
            return
        paths = self.m.reachable(self.node)
        if target not in paths:
            raise spice.SimError(f"state {target} not reachable from {self.node}")
        path = paths[target]
        for a, b in zip(path, path[1:]):
            pin = self.m.inputs[[i for i in range(len(a)) if a[i] != b[i]][0]]
            self.toggle(pin, self.fast, PREFIX_NS)

    def toggle(self, pin, slew, gap):
        """Move `pin` at self.t + gap (50 % point); returns the event time."""
        lv = 1 - self.node[0][self.m.inputs.index(pin)]
        self.t += gap
        self.inst.add(self.t, pin, lv, slew)
        self.node = self.m.next_node(self.node, pin)
        return self.t

    def set_pin_at(self, t, pin, slew):
        lv = 1 - self.node[0][self.m.inputs.index(pin)]
        self.inst.add(t, pin, lv, slew)
        self.node = self.m.next_node(self.node, pin)


def _v(c: Corner, frac: float) -> str:
    return f"{c.vdd * frac:.6g}"


def _edge(level_after) -> str:
    return "rise" if level_after else "fall"


def run_each(ref: CellRef, parts, name: str, tmax=None, allow_failed_measurements: bool = False) -> dict:
    """Run every (instance, measurements, tstop) in a deck of its own (the instance is
    number 0 there; measurement names must differ between parts); merged measurements
    (with allow_failed_measurements, one that found no event is absent; else an error).

    One instance per deck, not many: the device models (OSDI PSP, no bypass) are
    evaluated for every instance at every time point of the deck, and the time points
    are the union of all instances' edges, so N instances in one deck cost more than N
    decks (measured on sg13g2_dfrbpq_1: 4 instances 2.6 s, four single decks 2.1 s; a
    7-load table 27 s against about 12 s) while an ngspice start costs 0.2 s."""
    spec, ports, c, g = context(ref)
    vals = {}
    for k, (inst, meas, tstop) in enumerate(parts):
        vals.update(spice.run(spice.build_deck(Path(ref.netlist), ref.name, ports, spec.supplies, c, [inst],
                                               tstop, meas, g.slew_lo, g.slew_hi, tmax), f"{name}_{k}",
                              allow_failed_measurements))
    return vals


# ---------------------------------------------------------------- jobs

def table_job(ref: CellRef, arc_key: tuple, si: int) -> dict:
    """One arc at slew index si, all loads: {(dir, j): (delay ns, transition ns, energy pJ)}."""
    spec, ports, c, g = context(ref)
    arc = next(a for a in arcs(spec) if a.key == arc_key)
    if arc.ttype == "three_state_disable":
        res = {}
        for d in sorted(arc.dirs):     # pulls go to opposite rails: one deck per direction
            res.update(_table_single_dir(ref, arc, si, d))
        return res
    slew = g.slew[si]
    r = spice.ramp(slew, g.slew_lo, g.slew_hi)
    parts, windows = [], []
    for j, load in enumerate(g.load):
        tl = Timeline(spec, g)
        meas = []
        S = settle_ns(load, c) + r
        prev_we = None
        for d in ("rise", "fall"):
            if d not in arc.dirs:
                continue
            smp = arc.dirs[d]
            if prev_we is not None and (arc.ttype == "three_state_enable" or tl.node != smp.node):
                # the path to the next sample starts after the measured edge's window: its
                # fast edges would otherwise cut a slow input ramp short (a 2.5 ns clock
                # edge reversed 1 ns after its 50 % point) and add their energy to the arc's
                tl.t = max(tl.t, prev_we)
            if arc.ttype == "three_state_enable":
                n, pins = _precharge(spec, smp, tl.node)   # leave Z at the other level
                tl.goto(n)
                for k, p in enumerate(pins):     # the load settles before the release
                    tl.toggle(p, tl.fast, S if k == 0 else PREFIX_NS)
            tl.goto(smp.node)
            t = tl.toggle(arc.rel, slew, S)
            lv = tl.node[0][spec.model.inputs.index(arc.rel)]
            ws, we = t - r / 2 - 0.005, t + S
            prev_we = we
            windows.append((j, d, ws, we))
            nm = f"{d[0]}{j}"
            n_rel, n_out = spice.node(0, arc.rel), spice.node(0, arc.out)
            meas.append(f"meas tran dl{nm} trig v({n_rel}) val={_v(c, g.delay_th)} td={ws:.6f}n {_edge(lv)}=1 "
                        f"targ v({n_out}) val={_v(c, g.delay_th)} td={ws:.6f}n {d}=1")
            a, b = (g.slew_lo, g.slew_hi) if d == "rise" else (g.slew_hi, g.slew_lo)
            meas.append(f"meas tran tr{nm} trig v({n_out}) val={_v(c, a)} td={ws:.6f}n {d}=1 "
                        f"targ v({n_out}) val={_v(c, b)} td={ws:.6f}n {d}=1")
            meas.append(f"meas tran en{nm} integ i(vdd0) from={ws:.6f}n to={we:.6f}n")
        tl.t += S
        for o in spec.outputs:
            tl.inst.loads[o] = load if o == arc.out else g.load[0]
        parts.append((tl.inst, meas, tl.t + 0.1))
    # an output that did not switch is reported by _collect, with the arc it belongs to
    vals = run_each(ref, parts, f"{ref.name}_{arc.out}_{arc.rel}_{arc.ttype}_{si}", allow_failed_measurements=True)
    return _collect(spec, c, g, arc, vals, windows)


def _precharge(spec: CellSpec, smp: Sample, start):
    """A node where the output drives the level opposite to the one the enable edge will
    bring, from which a way to the sample's node exists that releases the output first
    and keeps it released (so the load holds the level)."""
    m = spec.model
    want = 1 - smp.o1
    reach = m.reachable(start)

    def released(n):
        return m.out(smp.out, _vec(m, n), n[1]) == Z

    for n in sorted(reach, key=lambda n: (len(reach[n]), n[0])):
        if m.out(smp.out, _vec(m, n), n[1]) != want:
            continue
        for p in m.inputs:
            n1 = m.next_node(n, p)
            if not released(n1):
                continue
            seen, queue = {n1}, [n1]          # breadth-first among released nodes only
            while queue:
                cur = queue.pop(0)
                if cur == smp.node:
                    return n, [p] + _path_within(m, n1, smp.node, released)
                for q in m.inputs:
                    nx = m.next_node(cur, q)
                    if nx not in seen and released(nx):
                        seen.add(nx)
                        queue.append(nx)
    raise spice.SimError(f"{spec.name}: no way to precharge {smp.out} before enabling it")


def _path_within(m, a, b, ok):
    """Pins to toggle to go from node a to node b through nodes where ok() holds."""
    prev, queue = {a: None}, [a]
    while queue:
        cur = queue.pop(0)
        if cur == b:
            break
        for q in m.inputs:
            nx = m.next_node(cur, q)
            if nx not in prev and ok(nx):
                prev[nx] = (cur, q)
                queue.append(nx)
    pins = []
    cur = b
    while prev[cur] is not None:
        cur, q = prev[cur]
        pins.append(q)
    return list(reversed(pins))


def _table_single_dir(ref, arc, si, d):
    """three_state_disable, one output direction: the output, on the smallest load, is
    pulled (PULL_KOHM) towards the other rail; delay from the enable pin's 50 % to the
    output's 10 % move, transition 20-80 % of the pulled edge (load independent, as the
    kit's tables are)."""
    spec, ports, c, g = context(ref)
    smp = arc.dirs[d]
    slew = g.slew[si]
    r = spice.ramp(slew, g.slew_lo, g.slew_hi)
    parts, windows = [], []
    for j, load in enumerate(g.load):
        tl = Timeline(spec, g)
        meas = []
        S = settle_ns(g.load[0], c) + r + 2.0
        tl.goto(smp.node)
        t = tl.toggle(arc.rel, slew, S)
        lv = tl.node[0][spec.model.inputs.index(arc.rel)]
        ws, we = t - r / 2 - 0.005, t + S
        windows.append((j, d, ws, we))
        nm = f"{d[0]}{j}"
        n_rel, n_out = spice.node(0, arc.rel), spice.node(0, arc.out)
        moved = DISABLE_MOVE if d == "rise" else 1 - DISABLE_MOVE
        meas.append(f"meas tran dl{nm} trig v({n_rel}) val={_v(c, g.delay_th)} td={ws:.6f}n {_edge(lv)}=1 "
                    f"targ v({n_out}) val={_v(c, moved)} td={ws:.6f}n {d}=1")
        a, b = (g.slew_lo, g.slew_hi) if d == "rise" else (g.slew_hi, g.slew_lo)
        meas.append(f"meas tran tr{nm} trig v({n_out}) val={_v(c, a)} td={ws:.6f}n {d}=1 "
                    f"targ v({n_out}) val={_v(c, b)} td={ws:.6f}n {d}=1")
        meas.append(f"meas tran en{nm} integ i(vdd0) from={ws:.6f}n to={we:.6f}n")
        inst = tl.inst
        for o in spec.outputs:
            inst.loads[o] = g.load[0]
        # disable: the output is pulled towards the level it goes to when released
        inst.pulls[arc.out] = (PULL_KOHM, 1 if d == "rise" else 0)
        parts.append((inst, meas, t + S + 0.1))
    vals = run_each(ref, parts, f"{ref.name}_{arc.out}_{arc.rel}_dis_{d}_{si}", allow_failed_measurements=True)
    return _collect(spec, c, g, arc, vals, windows, subtract_load=False)


def _collect(spec, c, g, arc, vals, windows, subtract_load=True):
    """Delay, transition and internal energy per (direction, load index).

    Energy: drawn from the cell's supply over the edge's window (pJ); the load's C V^2 of a
    rising output is switching power and is taken off. When both output edges exist, the
    cycle's internal energy is split evenly between rise_power and fall_power (as the
    kit's tables are: a falling output draws little from the supply, the charge moved by
    the input's gate capacitance even makes it negative); see docs/accuracy.md.
    """
    res, energy = {}, {}
    for j, d, ws, we in windows:
        nm = f"{d[0]}{j}"
        try:
            dl, tr, en = vals[f"dl{nm}"], vals[f"tr{nm}"], vals[f"en{nm}"]
        except KeyError as exc:
            raise spice.SimError(f"{spec.name} {arc.rel}->{arc.out} {arc.ttype} {d}: measurement "
                                 f"{exc} failed (output did not switch?)") from None
        e = -en * c.vdd * 1e12
        if subtract_load and d == "rise":
            e -= g.load[j] * c.vdd ** 2
        energy[(d, j)] = e
        res[(d, j)] = [dl * 1e9, tr * 1e9, e]
    for j in range(len(g.load)):
        if ("rise", j) in energy and ("fall", j) in energy:
            half = (energy[("rise", j)] + energy[("fall", j)]) / 2
            res[("rise", j)][2] = res[("fall", j)][2] = half
    return {k: tuple(v) for k, v in res.items()}


def cap_job(ref: CellRef) -> dict:
    """{pin: (rise pF, fall pF)}: charge drawn from each input's source over its edge,
    at the grid's fastest slew and with the largest load on every output, so that the
    output hardly moves while the input does (no Miller multiplication); docs/accuracy.md."""
    spec, ports, c, g = context(ref)
    m = spec.model
    slew = g.slew[0]
    r = spice.ramp(slew, g.slew_lo, g.slew_hi)
    smp = samples(spec)
    insts, meas, tstop = [], [], 0.0
    for k, pin in enumerate(m.inputs):
        tl = Timeline(spec, g)
        s = next((x for x in smp if x.rel == pin), None)
        if s is not None:
            tl.goto(s.node)
        for n in range(2):
            t = tl.toggle(pin, slew, settle_ns(g.load[-1], c) + r)
            lv = tl.node[0][m.inputs.index(pin)]
            meas.append(f"meas tran q{_edge(lv)[0]}{k} integ i(v{pin.lower()}{k}) from={t - r / 2 - 0.005:.6f}n "
                        f"to={t + r / 2 + 0.05:.6f}n")
        tl.t += settle_ns(g.load[-1], c)
        tstop = max(tstop, tl.t)
        for o in spec.outputs:
            tl.inst.loads[o] = g.load[-1]
        insts.append(tl.inst)
    vals = spice.run(spice.build_deck(Path(ref.netlist), ref.name, ports, spec.supplies, c, insts,
                                      tstop, meas, g.slew_lo, g.slew_hi), f"{ref.name}_cap")
    return {pin: (abs(vals[f"qr{k}"]) / c.vdd * 1e12, abs(vals[f"qf{k}"]) / c.vdd * 1e12)
            for k, pin in enumerate(m.inputs)}


def leakage_job(ref: CellRef) -> list:
    """[(when, pW)] for every reachable state: the DC operating point (.op) of the cell
    with its inputs held, in the state the stimulus left it.

    1. a transient walks each instance from power-up to its state (model path) and
       reports every internal net's voltage at the end;
    2. an operating point of the same instances, inputs as DC levels, with those voltages
       (rounded to 10 mV) as .nodeset: the solver starts in the stored state's basin and
       converges to the exact DC solution there. Leakage = the power all sources deliver
       (supply, and inputs held high: their gate leakage), no transient noise.
    """
    spec, ports, c, g = context(ref)
    m = spec.model
    reach = m.reachable()
    nodes = sorted(reach, key=lambda n: (n[0], -1 if n[1] is None else n[1]))
    nets = spice.internal_nets(Path(ref.netlist), ref.name)
    insts, whens = [], []
    for nd in nodes:
        tl = Timeline(spec, g)
        tl.goto(nd)
        for o in spec.outputs:
            tl.inst.loads[o] = g.load[0]
        insts.append(tl.inst)
        v = _vec(m, nd)
        terms = [("" if v[p] else "!") + p for p in sorted(m.inputs)]
        for o in sorted(spec.outputs):
            ov = m.out(o, v, nd[1])
            if ov in (0, 1):
                terms.append(("" if ov else "!") + o)
        whens.append("&".join(terms))
    tstop = max(max((e[0] for e in i.events), default=0.0) for i in insts) + 3.0
    probes = [(k, f"x{k}.{n}") for k in range(len(insts)) for n in nets] + \
             [(k, spice.node(k, o)) for k in range(len(insts)) for o in sorted(spec.outputs)]
    # read the levels a little before the end: `find ... at=tstop` fails ("out of interval")
    # when the last time point lands a rounding error short of tstop; the inputs are still
    # for the last 3 ns, so the state is settled either way
    t_read = tstop - 0.1
    meas = [f"meas tran nv{i} find v({nm}) at={t_read:.6f}n" for i, (k, nm) in enumerate(probes)]
    vals = spice.run(spice.build_deck(Path(ref.netlist), ref.name, ports, spec.supplies, c, insts,
                                      tstop, meas, g.slew_lo, g.slew_hi), f"{ref.name}_leak_state")
    nodeset = []
    for i, (k, nm) in enumerate(probes):
        if f"nv{i}" not in vals:
            raise spice.SimError(f"{ref.name}: no final voltage of {nm} in the leakage transient")
        x = min(max(round(vals[f'nv{i}'], 2), 0.0), c.vdd)
        nodeset.append(f".nodeset v({nm})={x:.2f}")
    held = []
    for k, nd in enumerate(nodes):
        final = dict(zip(m.inputs, nd[0]))
        held.append(spice.Instance(init=final, loads=dict(insts[k].loads)))
    ctl = ["op"]
    for k, nd in enumerate(nodes):
        src = " + ".join([f"{c.vdd:.6g} * i(vdd{k})"] +
                         [f"{c.vdd:.6g} * i(v{p.lower()}{k})" for p, lv in zip(m.inputs, nd[0]) if lv])
        ctl.append(f"let lk{k} = -({src})")
        ctl.append(f"print lk{k}")
        for j, o in enumerate(sorted(spec.outputs)):
            ctl.append(f"let ov{k}_{j} = v({spice.node(k, o)})")
            ctl.append(f"print ov{k}_{j}")
    vals = spice.run(spice.build_deck(Path(ref.netlist), ref.name, ports, spec.supplies, c, held,
                                      0.0, [], g.slew_lo, g.slew_hi, analysis=ctl, extra=nodeset),
                     f"{ref.name}_leak_op")
    out = []
    for k, w in enumerate(whens):
        if f"lk{k}" not in vals:
            raise spice.SimError(f"{ref.name}: operating point gave no leakage for state {w}")
        v = _vec(m, nodes[k])
        for j, o in enumerate(sorted(spec.outputs)):     # the operating point is the state asked for
            want = m.out(o, v, nodes[k][1])
            got = vals.get(f"ov{k}_{j}")
            if want in (0, 1) and (got is None or abs(got - want * c.vdd) > 0.1 * c.vdd):
                raise spice.SimError(f"{ref.name}: operating point for {w} has {o} at {got} V, "
                                     f"expected {want * c.vdd:g} V")
        out.append((w, vals[f"lk{k}"] * 1e12))
    return out


# ---------------------------------------------------------------- constraints

@dataclass(frozen=True)
class Check:
    """One constraint: pin `pin` moves to `level` near the `edge` of clock pin `clock`."""
    kind: str          # setup | hold | recovery | removal | mpw
    pin: str
    level: int         # setup/hold: the constrained pin's new level; mpw: 1 = high pulse
    clock: str
    clock_level: int   # level of the clock pin after its active edge
    node: tuple        # model node before the test
    out: str
    timing_type: str

    @property
    def direction(self):
        return "rise" if self.level else "fall"


def checks(spec: CellSpec) -> list[Check]:
    m = spec.model
    if m is None or m.kind == "comb":
        return []
    q = m.seq
    reach = m.reachable()
    order = sorted(reach, key=lambda n: (len(reach[n]), n[0], n[1]))
    clk_expr = q["clocked_on"] if m.kind == "ff" else q["enable"]
    clocks = clk_expr.names
    if len(clocks) != 1:
        raise spice.SimError(f"{spec.name}: clock expression {clk_expr.text!r} must name one pin")
    ck = clocks[0]
    asyncs = set()
    for k in ("clear", "preset"):
        if k in q:
            asyncs |= set(q[k].names)
    res, seen = [], set()

    def vis(v, s):
        return {o: m.out(o, v, s) for o in spec.outputs}

    # the edge that stores: ff -> clocked_on rises; latch -> enable falls (closes)
    for nd in order:
        v = _vec(m, nd)
        e_after = m.next_node(nd, ck)
        va = _vec(m, e_after)
        if m.kind == "ff" and not (clk_expr(v) == 0 and clk_expr(va) == 1):
            continue
        if m.kind == "latch" and not (clk_expr(v) == 1 and clk_expr(va) == 0):
            continue
        ck_level = va[ck]
        edge_name = "rising" if ck_level else "falling"
        for p in m.inputs:
            if p == ck:
                continue
            flipped = m.next_node(nd, p)
            if p in asyncs:
                # only the release of an asynchronous pin is timed against the clock
                if not any(k in q and q[k](v) and not q[k](_vec(m, flipped)) for k in ("clear", "preset")):
                    continue
            elif m.kind == "ff" and flipped[1] != nd[1]:
                continue
            old_end = m.next_node(nd, ck)
            new_end = m.next_node(flipped, ck)
            if old_end[1] == new_end[1]:
                continue
            # visible difference on an output after the edge
            vo, vn = vis(_vec(m, old_end), old_end[1]), vis(_vec(m, new_end), new_end[1])
            outs = [o for o in spec.outputs if vo[o] != vn[o] and Z not in (vo[o], vn[o])]
            if not outs:
                continue
            lv = 1 - v[p]
            kinds = ("recovery", "removal") if p in asyncs else ("setup", "hold")
            for kind in kinds:
                key = (kind, p, lv)
                if key in seen:
                    continue
                seen.add(key)
                res.append(Check(kind, p, lv, ck, ck_level, nd, outs[0], f"{kind}_{edge_name}"))
    # minimum pulse width: clock pins and asynchronous pins, each pulse that stores
    for p in [ck] + sorted(asyncs):
        for nd in order:
            v = _vec(m, nd)
            mid = m.next_node(nd, p)
            end = m.next_node(mid, p)
            if end[1] == nd[1] or end[1] is None:
                continue
            outs = [o for o in spec.outputs
                    if m.out(o, v, nd[1]) != m.out(o, v, end[1]) and Z not in (m.out(o, v, nd[1]), m.out(o, v, end[1]))]
            if not outs:
                continue
            lv = 1 - v[p]   # pulse level: 1 = high pulse (rise_constraint)
            key = ("mpw", p, lv)
            if key in seen:
                continue
            seen.add(key)
            res.append(Check("mpw", p, lv, p, lv, nd, outs[0], "min_pulse_width"))
    return res


def _check_instances(spec, g, c, chk: Check, offsets, slews, cslew):
    """[(instance, measurements, tstop)] and the expected output levels for a list of
    (offset, constrained slew) at related-pin slew cslew; one deck per instance."""
    m = spec.model
    parts, expect = [], []
    for k, (off, slew) in enumerate(zip(offsets, slews)):
        tl = Timeline(spec, g)
        tl.goto(chk.node)
        rp = spice.ramp(slew, g.slew_lo, g.slew_hi)
        rc = spice.ramp(cslew, g.slew_lo, g.slew_hi)
        # the tested edges' ramps start PREFIX_NS after the last edge that set the state:
        # idle time before them costs time points (the maximum step) and tells nothing
        if chk.kind == "mpw":
            t0 = tl.toggle(chk.pin, slew, PREFIX_NS + rp / 2)
            tl.t = t0
            t1 = tl.toggle(chk.pin, slew, off)
            expect_node = tl.node
            t_end = t1 + rp / 2 + 1.5
        else:
            lead = off if chk.kind in ("setup", "recovery") else -off   # data edge this much before the clock's
            t_edge = tl.t + PREFIX_NS + max(rc / 2, rp / 2 + lead) + 0.1
            before = tl.node
            if chk.kind in ("setup", "recovery"):
                tl.set_pin_at(t_edge - off, chk.pin, slew)
                tl.set_pin_at(t_edge, chk.clock, cslew)
                expect_node = tl.node                       # new data stored
            else:
                tl.set_pin_at(t_edge, chk.clock, cslew)
                expect_node = tl.node                       # old data stored
                tl.set_pin_at(t_edge + off, chk.pin, slew)
                if tl.node[1] != expect_node[1] and chk.kind != "removal":
                    pass
                expect_node = (tl.node[0], expect_node[1])
            t_end = max(t_edge + rc / 2, t_edge - lead + rp / 2) + 1.5
        ov = m.out(chk.out, _vec(m, expect_node), expect_node[1])
        expect.append(ov)
        meas = [f"meas tran fv{k} find v({spice.node(0, chk.out)}) at={t_end:.6f}n"]
        for o in spec.outputs:
            tl.inst.loads[o] = g.load[0]
        parts.append((tl.inst, meas, t_end + 0.05))
    return parts, expect


def bisect_job(ref: CellRef, chk: Check, ri: int) -> list:
    """Constraint values for constrained slews (g.constraint) at related slew index ri
    (mpw: ri is ignored, one value per constrained slew)."""
    spec, ports, c, g = context(ref)
    slews = list(g.constraint if chk.kind != "mpw" else g.mpw)
    cslew = g.constraint[ri] if chk.kind != "mpw" else 0.0
    n = len(slews)
    if chk.kind == "mpw":
        lo = [0.005 for s in slews]
        hi = [spice.ramp(s, g.slew_lo, g.slew_hi) + 2.0 for s in slews]
    else:
        # first guess from the slews; widened below until it brackets the boundary
        span = [s + cslew for s in slews]
        lo = [-(0.3 * x + 0.3) for x in span]
        hi = [0.3 * x + 0.6 for x in span]
    tag = f"{ref.name}_{chk.kind}_{chk.pin}_{chk.level}_{ri}"
    run_n = [0]

    def passes(offs, which=None):
        """Pass/fail per offset; only the indices in `which` (default all) are simulated."""
        which = range(len(offs)) if which is None else which
        sl = (slews * (len(offs) // n))
        parts, expect = _check_instances(spec, g, c, chk, [offs[k] for k in which], [sl[k] for k in which], cslew)
        run_n[0] += 1
        vals = run_each(ref, parts, f"{tag}_{run_n[0]}", spice.tmax_bisect_ns())
        got = {k: abs(vals[f"fv{i}"] - expect[i] * c.vdd) < c.vdd / 2 for i, k in enumerate(which)}
        return [got.get(k) for k in range(len(offs))]

    # the pass region is where the offset is large; make sure the brackets hold
    both = passes(hi + lo)
    ph, pl = both[:n], both[n:]
    for _ in range(4):
        bad_hi = [k for k in range(n) if not ph[k]]
        if not bad_hi:
            break
        hi = [h * 2 + 0.5 if k in bad_hi else h for k, h in enumerate(hi)]
        ph = [p if k not in bad_hi else q for k, (p, q) in enumerate(zip(ph, passes(hi, bad_hi)))]
    else:
        raise spice.SimError(f"{tag}: no passing offset found up to {max(hi):.2f} ns")
    if chk.kind != "mpw":
        for _ in range(4):
            bad_lo = [k for k in range(n) if pl[k]]
            if not bad_lo:
                break
            lo = [x * 2 - 0.5 if k in bad_lo else x for k, x in enumerate(lo)]
            pl = [p if k not in bad_lo else q for k, (p, q) in enumerate(zip(pl, passes(lo, bad_lo)))]
        else:
            raise spice.SimError(f"{tag}: still passing at {min(lo):.2f} ns; no failing offset found")
    done = [pl[k] for k in range(n)]       # mpw passing at the shortest pulse: value = that pulse
    val = [lo[k] if pl[k] else None for k in range(n)]
    while True:
        open_k = [k for k in range(n) if not done[k] and hi[k] - lo[k] > RESOLUTION_NS]
        if not open_k:
            break
        mids = [(lo[k] + hi[k]) / 2 for k in range(n)]
        pm = passes(mids, open_k)       # brackets already closed are not simulated again
        for k in open_k:
            if pm[k]:
                hi[k] = mids[k]
            else:
                lo[k] = mids[k]
    return [val[k] if done[k] else hi[k] for k in range(n)]
