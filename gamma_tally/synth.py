"""Synthesis of any RTL with the kit alone or with gamma-tally's compound flops added.

    python3 -m gamma_tally.synth RTL.v TOP {kit,mixed} OUTDIR [-p NAME=VALUE ...]

writes OUTDIR/netlist.v (gate level), OUTDIR/stat.json (Yosys `stat -json` with the
Liberty areas) and OUTDIR/mapping.txt (what the compound mapping did).

`kit`: Yosys `synth`, `dfflibmap` and `abc` onto sg13g2_stdcell (typ Liberty).

`mixed`: the same RTL through Yosys to generic gates with every flop as a plain
$_DFF_* (enables folded into the D logic), then a mapping pass of our own that works
on the function of each flop's D input, not on how the RTL was written:

- D = MODE ? SI : Q ^ T (T not depending on Q)  ->  gt_cntsh_1 (when in the library)
- D = Q ^ T                                      ->  gt_tffr_1
- and where one mapped bit's T equals T & Q of another gt_cntsh_1, that bit's T is the
  other's CO pin (the carry chain costs no gate).

D's function is computed exactly as a truth table over the leaves of its cone (inputs
and flop outputs), so a `+ 1` adder, a `?:` mux, a generate loop or a shift assignment
all land on the same test. The remaining logic (T cones with Q and MODE set to 0) is
written back as generic Verilog and Yosys maps it, and the unmapped flops, to the kit.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .tech import KitError, kit_root

REPO = Path(__file__).resolve().parents[1]
MAX_LEAVES = 18          # truth tables of 2**18 bits: a few ms per flop
FLOPS = {"$_DFF_P_": None, "$_DFF_PN0_": "0", "$_DFF_PN1_": "1"}

# generic gate -> (Verilog expression over its pins, the same function on truth tables:
# ints whose bits are the rows, so ~ sets bits above the table and the caller masks them)
def _mux(a):
    return (a["S"] & a["B"]) | (~a["S"] & a["A"])


GATES = {
    "$_BUF_": ("{A}", lambda a: a["A"]),
    "$_NOT_": ("~{A}", lambda a: ~a["A"]),
    "$_AND_": ("{A} & {B}", lambda a: a["A"] & a["B"]),
    "$_NAND_": ("~({A} & {B})", lambda a: ~(a["A"] & a["B"])),
    "$_OR_": ("{A} | {B}", lambda a: a["A"] | a["B"]),
    "$_NOR_": ("~({A} | {B})", lambda a: ~(a["A"] | a["B"])),
    "$_XOR_": ("{A} ^ {B}", lambda a: a["A"] ^ a["B"]),
    "$_XNOR_": ("~({A} ^ {B})", lambda a: ~(a["A"] ^ a["B"])),
    "$_ANDNOT_": ("{A} & ~{B}", lambda a: a["A"] & ~a["B"]),
    "$_ORNOT_": ("{A} | ~{B}", lambda a: a["A"] | ~a["B"]),
    "$_MUX_": ("{S} ? {B} : {A}", _mux),
    "$_NMUX_": ("~({S} ? {B} : {A})", lambda a: ~_mux(a)),
    "$_AOI3_": ("~(({A} & {B}) | {C})", lambda a: ~((a["A"] & a["B"]) | a["C"])),
    "$_OAI3_": ("~(({A} | {B}) & {C})", lambda a: ~((a["A"] | a["B"]) & a["C"])),
    "$_AOI4_": ("~(({A} & {B}) | ({C} & {D}))", lambda a: ~((a["A"] & a["B"]) | (a["C"] & a["D"]))),
    "$_OAI4_": ("~(({A} | {B}) & ({C} | {D}))", lambda a: ~((a["A"] | a["B"]) & (a["C"] | a["D"]))),
}


class SynthError(RuntimeError):
    """Bad input or a failed tool run, with the reason."""


def kit_liberty() -> Path:
    p = kit_root() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    if not p.is_file():
        raise SynthError(f"kit Liberty not found: {p}")
    return p


def our_liberty() -> Path:
    return REPO / "library" / "gamma_tally_typ_1p20V_25C.lib"


def library_cells(lib: Path) -> set[str]:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", lib.read_text(), re.M))


def yosys(script: str, workdir: Path) -> str:
    (workdir / "run.ys").write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")   # abc hangs under a long TMPDIR
    r = subprocess.run(["yosys", "-q", "-l", str(workdir / "yosys.log"), "-s", str(workdir / "run.ys")],
                       capture_output=True, text=True, env=env)
    if r.returncode != 0:
        tail = "\n".join((r.stdout + r.stderr).strip().splitlines()[-15:])
        raise SynthError(f"yosys failed ({workdir / 'run.ys'}):\n{tail}")
    return r.stdout


def _read(rtl: Path, top: str, params: dict[str, str]) -> str:
    if not rtl.is_file():
        raise SynthError(f"RTL file not found: {rtl}")
    chp = "".join(f" -set {k} {v}" for k, v in params.items())
    return f"read_verilog -noautowire {rtl}\n" + (f"chparam{chp} {top}\n" if chp else "")


# ---- truth tables --------------------------------------------------------------------

@lru_cache(maxsize=None)
def _var(k: int, n: int) -> int:
    """Truth table (2**n bits) of leaf k: 2**k zeros, 2**k ones, repeated."""
    pattern = ((1 << (1 << k)) - 1) << (1 << k)
    width = 1 << (k + 1)
    while width < (1 << n):
        pattern |= pattern << width
        width *= 2
    return pattern


def cofactors(f: int, k: int, n: int) -> tuple[int, int]:
    """(f with leaf k = 0, f with leaf k = 1), both still over all n leaves."""
    v = _var(k, n)
    s = 1 << k
    hi = f & v
    lo = f & ~v & ((1 << (1 << n)) - 1)
    return lo | (lo << s), hi | (hi >> s)


@dataclass
class Netlist:
    """The flat generic netlist of Yosys's JSON: drivers by net bit."""
    ports: dict
    cells: dict

    def __post_init__(self):
        self.driver = {}
        for name, c in self.cells.items():
            for pin, d in c["port_directions"].items():
                if d == "output":
                    for b in c["connections"][pin]:
                        self.driver[b] = name

    def is_flop(self, cell: str) -> bool:
        return self.cells[cell]["type"] in FLOPS

    def bit(self, cell: str, pin: str):
        return self.cells[cell]["connections"][pin][0]

    def leaves(self, net) -> list:
        """Inputs and flop outputs the combinational cone of `net` depends on (ordered)."""
        seen, out, stack = set(), [], [net]
        while stack:
            b = stack.pop()
            if b in seen or isinstance(b, str):
                continue
            seen.add(b)
            c = self.driver.get(b)
            if c is None or self.is_flop(c):
                out.append(b)
                continue
            cell = self.cells[c]
            stack += [cell["connections"][p][0] for p, d in cell["port_directions"].items() if d == "input"]
        return sorted(out)

    def table(self, net, leaves: list, fixed: dict | None = None) -> int:
        """Truth table of `net` over `leaves`; `fixed` sets leaves to constants."""
        n = len(leaves)
        full = (1 << (1 << n)) - 1
        memo = {b: _var(i, n) for i, b in enumerate(leaves)}
        for b, v in (fixed or {}).items():
            memo[b] = full if v else 0

        def ev(b):
            if isinstance(b, str):
                if b not in "01":
                    raise SynthError(f"undefined constant {b!r} in a flop's D cone")
                return full if b == "1" else 0
            if b in memo:
                return memo[b]
            c = self.cells[self.driver[b]]
            p = {k: v[0] for k, v in c["connections"].items()}
            a = {k: ev(v) for k, v in p.items() if c["port_directions"][k] == "input"}
            if c["type"] not in GATES:
                raise SynthError(f"unknown generic cell {c['type']} driving net {b}")
            r = GATES[c["type"]][1](a)
            memo[b] = r & full
            return memo[b]

        return ev(net)


@dataclass
class Mapped:
    flop: str          # generic flop cell name
    cell: str          # gt_cntsh_1 | gt_tffr_1
    q: int
    mode: int | None = None
    si: int | None = None
    carry_from: str | None = None   # flop whose CO is this bit's T


def find_compound(nl: Netlist, available: set[str]) -> list[Mapped]:
    """Every flop whose D function matches a compound cell in `available`."""
    found = []
    for name, c in sorted(nl.cells.items()):
        if not nl.is_flop(name):
            continue
        d, q = nl.bit(name, "D"), nl.bit(name, "Q")
        leaves = nl.leaves(d)
        if q not in leaves or len(leaves) > MAX_LEAVES:
            continue
        n = len(leaves)
        f = nl.table(d, leaves)
        iq = leaves.index(q)
        if "gt_cntsh_1" in available:
            hit = None
            for im, m in enumerate(leaves):
                if m == q:
                    continue
                g0, g1 = cofactors(f, im, n)
                si = [s for i, s in enumerate(leaves) if s not in (q, m) and g1 == _var(i, n)]
                q0, q1 = cofactors(g0, iq, n)
                if si and q1 == (~q0 & ((1 << (1 << n)) - 1)):
                    hit = Mapped(name, "gt_cntsh_1", q, mode=m, si=si[0])
                    break
            if hit:
                found.append(hit)
                continue
        if "gt_tffr_1" in available:
            q0, q1 = cofactors(f, iq, n)
            if q1 == (~q0 & ((1 << (1 << n)) - 1)):
                found.append(Mapped(name, "gt_tffr_1", q))
    _chain_carries(nl, found)
    return found


def _t_fixed(m: Mapped) -> dict:
    fixed = {m.q: 0}
    if m.mode is not None:
        fixed[m.mode] = 0
    return fixed


def _chain_carries(nl: Netlist, found: list[Mapped]) -> None:
    """Bit j takes its T from bit i's CO when T_j = T_i & Q_i (same MODE, both gt_cntsh_1)."""
    counters = [m for m in found if m.cell == "gt_cntsh_1"]
    by_q = {m.q: m for m in counters}
    for mj in counters:
        dj = nl.bit(mj.flop, "D")
        lj = nl.leaves(dj)
        for b in lj:
            mi = by_q.get(b)
            if mi is None or mi is mj or mi.mode != mj.mode or mi.carry_from == mj.flop:
                continue
            di = nl.bit(mi.flop, "D")
            leaves = sorted(set(lj) | set(nl.leaves(di)))
            if len(leaves) > MAX_LEAVES:
                continue
            tj = nl.table(dj, leaves, _t_fixed(mj))
            ti = nl.table(di, leaves, _t_fixed(mi))
            if tj == ti & _var(leaves.index(b), len(leaves)):
                mj.carry_from = mi.flop
                break


# ---- writing the mapped netlist ------------------------------------------------------

def _w(b) -> str:
    return f"1'b{b}" if isinstance(b, str) else f"n{b}"


def write_mapped(nl: Netlist, top: str, mapped: list[Mapped]) -> str:
    """Generic Verilog of the design with the mapped flops as compound-cell instances."""
    by_flop = {m.flop: m for m in mapped}
    lines = [f"module {top} ("]
    lines.append(",\n".join(f"  {'input' if p['direction'] == 'input' else 'output'} wire "
                            + (f"[{len(p['bits']) - 1}:0] " if len(p["bits"]) > 1 else "") + n
                            for n, p in nl.ports.items()))
    lines.append(");")
    nets = set()
    for c in nl.cells.values():
        for v in c["connections"].values():
            nets.update(b for b in v if not isinstance(b, str))
    for p in nl.ports.values():
        nets.update(b for b in p["bits"] if not isinstance(b, str))
    lines += [f"  wire n{b};" for b in sorted(nets)]
    for pn, p in nl.ports.items():
        for i, b in enumerate(p["bits"]):
            ref = f"{pn}[{i}]" if len(p["bits"]) > 1 else pn   # a 1-bit port stays a scalar
            if p["direction"] == "input":
                lines.append(f"  assign n{b} = {ref};")
            else:
                lines.append(f"  assign {ref} = {_w(b)};")
    for name, c in sorted(nl.cells.items()):
        conn = {k: _w(v[0]) for k, v in c["connections"].items()}
        if c["type"] in GATES:
            lines.append(f"  assign {conn['Y']} = {GATES[c['type']][0].format(**conn)};")
    carry = {}
    for k, m in enumerate(sorted(mapped, key=lambda m: m.flop)):
        carry[m.flop] = f"co{k}"
    for k, (name, c) in enumerate(sorted(nl.cells.items())):
        if not nl.is_flop(name):
            continue
        conn = {p: _w(v[0]) for p, v in c["connections"].items()}
        reset = FLOPS[c["type"]]
        m = by_flop.get(name)
        if m is None:
            r = f"q{k}"
            lines.append(f"  reg {r};")
            if reset is None:
                lines.append(f"  always @(posedge {conn['C']}) {r} <= {conn['D']};")
            else:
                edge = "negedge" if c["type"].endswith("N0_") or c["type"].endswith("N1_") else "posedge"
                lines.append(f"  always @(posedge {conn['C']} or {edge} {conn['R']})\n"
                             f"    if (!{conn['R']}) {r} <= 1'b{reset}; else {r} <= {conn['D']};")
            lines.append(f"  assign {conn['Q']} = {r};")
            continue
        if reset == "1":
            raise SynthError(f"{name}: a preset flop cannot map to {m.cell}")
        rst = conn["R"] if reset == "0" else "1'b1"
        if m.carry_from:
            t = carry[m.carry_from]
        else:
            t = f"t{k}"
            lines += _cone(nl, nl.bit(name, "D"), _t_fixed(m), t, f"c{k}_")
        pins = [f".CLK({conn['C']})", f".RESET_B({rst})", f".T({t})"]
        if m.cell == "gt_cntsh_1":
            pins += [f".MODE({_w(m.mode)})", f".SI({_w(m.si)})", f".CO({carry[name]})"]
            lines.append(f"  wire {carry[name]};")
        pins.append(f".Q({conn['Q']})")
        lines.append(f"  {m.cell} u_{k} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _cone(nl: Netlist, net, fixed: dict, out: str, pfx: str) -> list[str]:
    """A copy of net's cone with `fixed` leaves tied to constants, driving wire `out`."""
    lines, done = [f"  wire {out};"], {}

    def name(b):
        if isinstance(b, str):
            return f"1'b{b}"
        if b in fixed:
            return f"1'b{fixed[b]}"
        c = nl.driver.get(b)
        if c is None or nl.is_flop(c):
            return f"n{b}"
        if b not in done:
            cell = nl.cells[c]
            conn = {p: name(v[0]) for p, v in cell["connections"].items()
                    if cell["port_directions"][p] == "input"}
            w = f"{pfx}{b}"
            done[b] = w
            lines.append(f"  wire {w} = {GATES[cell['type']][0].format(**conn)};")
        return done[b]

    lines.append(f"  assign {out} = {name(net)};")
    return lines


# ---- flows ---------------------------------------------------------------------------

def generic_netlist(rtl: Path, top: str, params: dict[str, str], workdir: Path) -> Netlist:
    """The flat generic netlist of `top`, every flop a plain $_DFF_* (enables in D)."""
    yosys(_read(rtl, top, params) + f"synth -flatten -top {top}\nrename -top {top}\n"
          "dfflegalize -cell $_DFF_P_ 01 -cell $_DFF_PN0_ 01 -cell $_DFF_PN1_ 01\n"
          f"opt_clean\nwrite_json {workdir / 'generic.json'}\n", workdir)
    mod = json.loads((workdir / "generic.json").read_text())["modules"][top]
    return Netlist(mod["ports"], mod["cells"])


def _finish(libs: list[Path], out: Path) -> str:
    kit = kit_liberty()
    stat_libs = " ".join(f"-liberty {p}" for p in libs)
    return (f"dfflibmap -liberty {kit}\n"
            f"abc -liberty {kit}\n"
            "opt_clean -purge\n"
            "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO\n"
            "opt_clean -purge\n"
            f"tee -q -o {out / 'stat.json'} stat -json {stat_libs}\n"
            f"tee -q -o {out / 'stat.txt'} stat {stat_libs}\n"
            f"write_verilog -noattr -noexpr {out / 'netlist.v'}\n")


def synthesize(rtl: Path, top: str, lib: str, out: Path, params: dict[str, str] | None = None) -> dict:
    """Write out/netlist.v, out/stat.json, out/stat.txt, out/mapping.txt; return the stat JSON."""
    if lib not in ("kit", "mixed"):
        raise SynthError(f"library choice must be 'kit' or 'mixed', not {lib!r}")
    params = params or {}
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for f in ("netlist.v", "stat.json", "stat.txt", "mapping.txt"):
        (out / f).unlink(missing_ok=True)       # nothing stale left behind as if valid
    rtl = Path(rtl).resolve()
    kit = kit_liberty()
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        if lib == "kit":
            yosys(_read(rtl, top, params) + f"synth -flatten -top {top}\nrename -top {top}\n" + _finish([kit], out), tmp)
            (out / "mapping.txt").write_text("kit only: no compound mapping\n")
        else:
            ours = our_liberty()
            if not ours.is_file():
                raise SynthError(f"gamma-tally Liberty not found: {ours} (run make liberty)")
            nl = generic_netlist(rtl, top, params, tmp)
            mapped = find_compound(nl, library_cells(ours))
            (tmp / "mapped.v").write_text(write_mapped(nl, top, mapped))
            yosys(f"read_liberty -lib {ours}\nread_verilog {tmp / 'mapped.v'}\n"
                  f"synth -flatten -top {top}\nrename -top {top}\n" + _finish([kit, ours], out), tmp)
            flops = sum(1 for c in nl.cells if nl.is_flop(c))
            counts = {}
            for m in mapped:
                counts[m.cell] = counts.get(m.cell, 0) + 1
            chained = sum(1 for m in mapped if m.carry_from)
            (out / "mapping.txt").write_text(
                f"flops: {flops}\n" + "".join(f"{c}: {k}\n" for c, k in sorted(counts.items()))
                + f"T from a neighbour's CO: {chained}\nleft to the kit: {flops - len(mapped)}\n")
    return json.loads((out / "stat.json").read_text())


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("rtl", type=Path)
    ap.add_argument("top")
    ap.add_argument("lib", choices=("kit", "mixed"))
    ap.add_argument("out", type=Path)
    ap.add_argument("-p", "--param", action="append", default=[], help="NAME=VALUE (chparam)")
    a = ap.parse_args(argv)
    params = {}
    for p in a.param:
        if "=" not in p:
            ap.error(f"--param {p!r}: expected NAME=VALUE")
        k, v = p.split("=", 1)
        params[k] = v
    try:
        stat = synthesize(a.rtl, a.top, a.lib, a.out, params)
    except (SynthError, KitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    top = stat["modules"].get(f"\\{a.top}") or next(iter(stat["modules"].values()))
    print(f"{a.lib}: {top.get('num_cells')} cells, area {top.get('area')} um2 -> {a.out}")
    print((a.out / "mapping.txt").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
