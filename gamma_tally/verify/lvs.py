"""Run the kit's KLayout LVS and judge the result from the lvsdb cross-reference.

run_lvs.py exits 0 even when the netlists differ. Worse, with KLayout 0.30 a
swap of topologically symmetric inputs (nand2 A/B) or an unlabelled input
leaves *every* xref pair at status Match: the only trace is a per-circuit
"Port mismatch 'A' vs. 'B'" log entry in the lvsdb, which the Python API does
not expose. So a result is a mismatch when any of these holds:

* a circuit/net/pin/device/subcircuit pair in the xref is not Match;
* a pin pair has a missing side, or its layout and schematic names differ;
* the lvsdb's cross-reference section carries an error/warning message;
* the run log says "Netlists don't match".

One missing pin side is not a mismatch: a pin of a cell that nothing connects to, in either
netlist (`unconnected_pin`). OpenROAD's clock-tree synthesis places dummy loads, buffers and
inverters on a clock net whose output drives nothing; when a kit cell is used only that way,
the deep extraction gives its layout circuit no output pin (nothing outside joins it), while
the CDL declares one. Such a pin is accepted, and listed in LvsResult.accepted, only when
the circuit is instantiated (not the top), the pin's net inside the cell is paired Match
and, at every instance of the cell in the netlist that has the pin, the net on that pin
makes no other connection: no device, no other subcircuit pin, no port of the parent. A
pin connected anywhere on one side and missing on the other still fails.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field

import klayout.db as db

from ..tech import KitError
from .drc import ToolError, kit_env, kit_tool, python_exe

OK = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


@dataclass
class LvsResult:
    problems: list = field(default_factory=list)   # human-readable non-matches
    seconds: float = 0.0
    lvsdb: str = ""
    log: str = ""
    accepted: list = field(default_factory=list)   # pins missing on one side, unconnected on both

    @property
    def ok(self):
        return not self.problems


def _name(obj, kind):
    if obj is None:
        return "-"
    if kind == "pin":
        return obj.name() or obj.expanded_name()
    if kind in ("net", "device", "subcircuit"):
        return obj.expanded_name()
    return obj.name


def unconnected_pin(lvs, xref, cp, side, pin):
    """Why `pin` (of the circuit on `side` of circuit pair `cp`: 0 layout, 1 schematic, the
    side that has the pin) connects to nothing, or None.

    A reason only when the circuit has instances and, at every one of them, the net on the
    pin is absent or makes no other connection (no device terminal, no other subcircuit pin,
    not a port of the parent), and the pin's net inside the circuit is paired Match with a
    net of the other netlist. A top circuit (no instance) never qualifies: its pins are the
    block's ports."""
    paired_circuit = (cp.first(), cp.second())[side]
    if paired_circuit is None:
        return None
    # the circuit from its netlist: iterating the references of the cross-reference's own
    # circuit object exhausts memory (KLayout 0.30.8)
    circuit = (lvs.netlist(), lvs.reference)[side].circuit_by_name(paired_circuit.name)
    pin = circuit.pin_by_id(pin.id()) if circuit is not None else None
    if pin is None:
        return None
    inner = circuit.net_for_pin(pin.id())
    if inner is None:
        return None
    paired = [np for np in xref.each_net_pair(cp) if (np.first(), np.second())[side] is not None
              and (np.first(), np.second())[side].expanded_name() == inner.expanded_name()]
    if len(paired) != 1 or paired[0].status() not in OK or None in (paired[0].first(), paired[0].second()):
        return None
    refs = list(circuit.each_ref())
    if not refs:
        return None
    for sc in refs:
        net = sc.net_for_pin(pin.id())
        if net is None:
            continue
        if net.pin_count() or net.terminal_count() or net.subcircuit_pin_count() != 1:
            return None
    return f"unconnected at all {len(refs)} instance(s)"


def xref_problems(lvsdb_path, accepted=None):
    """Every non-Match pair in the lvsdb cross-reference, as strings.

    accepted: a list that receives the pins missing on one side that connect to nothing on
    either (`unconnected_pin`), which are not problems."""
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb_path)
    xref = lvs.xref()
    if xref is None:
        return ["lvsdb has no cross-reference (comparison did not run)"]
    out = []
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        out.append("cross-reference has no circuit pairs")
    for cp in pairs:
        cname = f"{_name(cp.first(), 'circuit')}/{_name(cp.second(), 'circuit')}"
        if cp.status() not in OK:
            out.append(f"circuit {cname}: {cp.status()}")
        for kind, it in (("net", xref.each_net_pair), ("pin", xref.each_pin_pair),
                         ("device", xref.each_device_pair),
                         ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                a, b = _name(p.first(), kind), _name(p.second(), kind)
                if p.status() not in OK:
                    out.append(f"{cname} {kind} layout={a} schematic={b}: {p.status()}")
                elif kind == "pin" and a.upper() != b.upper():
                    # status Match but the port is unlabelled or carries another name
                    if "-" in (a, b):
                        side = 0 if p.first() is not None else 1
                        why = unconnected_pin(lvs, xref, cp, side, (p.first(), p.second())[side])
                        if why:
                            if accepted is not None:
                                accepted.append(f"{cname} pin layout={a} schematic={b}: connects to nothing "
                                                f"({why} in the {('layout', 'schematic')[side]})")
                            continue
                    why = "missing" if "-" in (a, b) else "name differs"
                    out.append(f"{cname} pin layout={a} schematic={b}: {why}")
    return out + xref_messages(lvsdb_path)


# Short lvsdb format: M(E B('text')); long format: message(error description('text'))
_MSG = re.compile(r"\b(?:M|message)\((E|W|error|warning)\s+(?:B|description)\('((?:[^'\\]|\\.)*)'\)")
_CIRCUIT = re.compile(r"^\s*(?:X|circuit)\((\S+)\s+(\S+)", re.M)


def xref_messages(lvsdb_path):
    """Error/warning messages of the lvsdb cross-reference section (not in the API)."""
    with open(lvsdb_path, errors="replace") as fh:
        text = fh.read()
    m = re.search(r"^(?:Z|xref)\(", text, re.M)   # top-level xref section
    if not m:
        return []
    out, circuit = [], "?"
    for line in text[m.end():].splitlines():
        c = _CIRCUIT.match(line)
        if c:
            circuit = f"{c.group(1)}/{c.group(2)}"
        for sev, msg in _MSG.findall(line):
            msg = msg.replace("\\'", "'")
            out.append(f"{circuit} {'error' if sev[0] == 'E' else 'warning'}: {msg}")
    return out


def run_lvs(gds, cell, netlist, run_dir, run_mode=None):
    """LVS `cell` of `gds` against `netlist` in `run_dir`; returns an LvsResult.

    run_mode: the kit runner's --run_mode (flat by default; `deep` keeps the hierarchy of
    a placed block, so each cell compares as its own circuit and the cells' pin labels
    stay inside them)."""
    for f in (gds, netlist):
        if not os.path.isfile(f):
            raise FileNotFoundError(f"input file not found: {f}")
    os.makedirs(run_dir, exist_ok=True)
    # the runner names its outputs after the layout file, not the top cell
    base = os.path.splitext(os.path.basename(gds))[0]
    lvsdb = os.path.join(run_dir, f"{base}.lvsdb")
    # never judge a stale database; and the runner's summary quotes errors from every log
    # it finds in run_dir, so an earlier run's "Netlists don't match" must not remain
    for name in os.listdir(run_dir):
        if name == f"{base}.lvsdb" or name.endswith(".log"):
            os.remove(os.path.join(run_dir, name))
    cmd = [python_exe(), kit_tool("lvs", "run_lvs.py"), f"--layout={os.path.abspath(gds)}",
           f"--netlist={os.path.abspath(netlist)}", f"--topcell={cell}",
           f"--run_dir={os.path.abspath(run_dir)}"]
    if run_mode:
        cmd.append(f"--run_mode={run_mode}")
    log = os.path.join(run_dir, "lvs.log")
    t0 = time.monotonic()
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=kit_env())
    seconds = time.monotonic() - t0
    if proc.returncode != 0 or not os.path.isfile(lvsdb):
        raise ToolError(f"run_lvs.py exit {proc.returncode}, lvsdb "
                        f"{'present' if os.path.isfile(lvsdb) else 'missing'}; see {log}")
    accepted = []
    problems = xref_problems(lvsdb, accepted)
    with open(log, errors="replace") as fh:
        text = fh.read()
    if "Netlists don't match" in text:
        problems.append("log: Netlists don't match")
    return LvsResult(problems, seconds, lvsdb, log, accepted)


def has_devices(netlist):
    """True when the netlist's first subckt holds any device (M, X, R, C ... line)."""
    with open(netlist, errors="replace") as fh:
        body = False
        for line in fh:
            word = line.strip().lower()
            if word.startswith(".subckt"):
                body = True
            elif word.startswith(".ends"):
                return False
            elif body and word and word[0] not in "*+.":
                return True
    return False


def run_lvs_beside(gds, cell, partner_gds, partner, partner_netlist, run_dir):
    """LVS a device-less cell (a filler) abutted to the left of a cell with devices.

    The kit deck cannot compare a circuit without devices (the kit's own sg13g2_fill_2
    fails the same way: no circuit pair), so the filler is judged in a row: the flat
    pair [cell | partner] must match the partner's netlist alone, i.e. the filler adds
    no device, no net and no short, and its rails join the partner's.
    """
    from .context import pr_box, read_layout

    for f in (gds, partner_gds, partner_netlist):
        if not os.path.isfile(f):
            raise FileNotFoundError(f"input file not found: {f}")
    os.makedirs(run_dir, exist_ok=True)
    top_name = f"{cell}_beside"
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    x = 0
    for path, name in ((gds, cell), (partner_gds, partner)):
        src = read_layout(path)
        sc = src.cell(name)
        if sc is None:
            raise ToolError(f"cell {name} not in {path}")
        box = pr_box(src, sc.cell_index())
        tmp = ly.create_cell(name)
        tmp.copy_tree(sc)
        top.insert(db.CellInstArray(tmp.cell_index(), db.Trans(x - box.left, 0)))
        x += box.width()
    top.flatten(True)
    gds_out = os.path.join(run_dir, f"{top_name}.gds")
    ly.write(gds_out)
    with open(partner_netlist, errors="replace") as fh:
        text = fh.read()
    text = re.sub(rf"(?im)^(\.subckt\s+){re.escape(partner)}\b", rf"\g<1>{top_name}", text, count=1)
    net_out = os.path.join(run_dir, f"{top_name}.spice")
    with open(net_out, "w") as fh:
        fh.write(text)
    return run_lvs(gds_out, top_name, net_out, run_dir)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("netlist")
    ap.add_argument("--run-dir", default=None, help="default build/lvs/<cell>")
    ap.add_argument("--beside", nargs=3, metavar=("GDS", "CELL", "NETLIST"),
                    help="for a device-less cell: compare it abutted to this cell, against its netlist")
    a = ap.parse_args(argv)
    run_dir = a.run_dir or os.path.join("build", "lvs", a.cell)
    try:
        if a.beside:
            res = run_lvs_beside(a.gds, a.cell, *a.beside, run_dir)
        else:
            if not has_devices(a.netlist):
                print(f"error: {a.netlist} has no devices; the kit deck cannot compare it alone: "
                      "use --beside", file=sys.stderr)
                return 2
            res = run_lvs(a.gds, a.cell, a.netlist, run_dir)
    except (ToolError, FileNotFoundError, KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{a.cell}: {'MATCH' if res.ok else 'MISMATCH'} in {res.seconds:.1f} s ({res.lvsdb})")
    for p in res.problems:
        print(f"    {p}")
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
