"""Liberty text from characterization results: one library per corner, fixed formatting.

Header, units, thresholds and table templates are the kit's own (kit.Grids); numbers are
written with fixed decimals so that a re-run on the same tools gives the same bytes.
"""
from __future__ import annotations

from .engine import ORDER
from .kit import Corner, Grids

# decimals per quantity (ns, pF, pJ, pW, um2)
FMT = {"time": 5, "cap": 6, "energy": 6, "leak": 3, "area": 4}

# library-level attributes copied from the kit's header, in this order
HEADER_KEYS = ("delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
               "pulling_resistance_unit", "time_unit", "voltage_unit", "default_cell_leakage_power",
               "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
               "default_leakage_power_density", "default_max_capacitance", "default_max_fanout",
               "default_max_transition", "default_output_pin_cap", "in_place_swap_mode",
               "input_threshold_pct_fall", "input_threshold_pct_rise", "nom_process",
               "nom_temperature", "nom_voltage", "output_threshold_pct_fall", "output_threshold_pct_rise",
               "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
               "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")
TEMPLATES = ("CONSTRAINT_4x4", "POWER_7x7ds1", "TIMING_DELAY_7x7ds1", "mpw_CONSTRAINT_4x4")


def num(x: float, kind: str) -> str:
    s = f"{x:.{FMT[kind]}f}"
    return "0." + "0" * FMT[kind] if s.startswith("-") and float(s) == 0 else s


def _idx(vals, kind="time"):
    return '"' + ", ".join(num(v, kind) if kind != "raw" else f"{v:g}" for v in vals) + '"'


class Writer:
    def __init__(self, corner: Corner, g: Grids, lib: str = "gamma_tally"):
        self.c, self.g, self.lib = corner, g, lib
        self.lines: list[str] = []

    def w(self, depth: int, text: str):
        self.lines.append("  " * depth + text)

    def header(self, comment: str):
        name = self.c.library_name(self.lib)
        self.w(0, f"/* {comment} */")
        self.w(0, f"library ({name}) {{")
        self.w(1, f'comment : "gamma-tally, characterized with ngspice on extracted layouts";')
        for k in HEADER_KEYS:
            if k not in self.g.header:
                raise KeyError(f"kit Liberty header has no {k}")
            v = self.g.header[k]
            self.w(1, f"{k} {v};" if v.startswith("(") else f"{k} {v};")
        self.w(1, f"operating_conditions ({name}) {{")
        self.w(2, "process : 1;")
        self.w(2, f"temperature : {self.c.temp:g};")
        self.w(2, f"voltage : {self.c.vdd:g};")
        self.w(1, "}")
        self.w(1, f"default_operating_conditions : {name};")
        for t in TEMPLATES:
            for line in self.g.templates[t].splitlines():
                self.lines.append(line.rstrip())

    def table(self, depth, group, template, rows, kind, idx1=None, idx2=None):
        self.w(depth, f"{group} ({template}) {{")
        if idx1 is not None:
            self.w(depth + 1, f"index_1 ({_idx(idx1, 'raw')});")
        if idx2 is not None:
            self.w(depth + 1, f"index_2 ({_idx(idx2, 'raw')});")
        self.w(depth + 1, "values ( \\")
        for i, row in enumerate(rows):
            end = ", \\" if i < len(rows) - 1 else " \\"
            self.w(depth + 2, _idx(row, kind) + end)
        self.w(depth + 1, ");")
        self.w(depth, "}")

    def cell(self, r, area: float):
        spec, g = r.spec, self.g
        self.w(1, f"cell ({spec.name}) {{")
        self.w(2, f"area : {num(area, 'area')};")
        if spec.footprint:
            self.w(2, f'cell_footprint : "{spec.footprint}";')
        if spec.filler:
            self.w(2, "cell_leakage_power : 0;")
            self.w(2, "dont_touch : true;")
            self.w(2, "dont_use : true;")
            self.w(2, "is_filler_cell : true;")
            self.w(1, "}")
            return
        if spec.dont_use:
            self.w(2, "dont_use : true;")
        leak = r.leakage
        self.w(2, f"cell_leakage_power : {num(sum(v for _, v in leak) / len(leak), 'leak')};")
        for when, v in leak:
            self.w(2, "leakage_power () {")
            self.w(3, f"value : {num(v, 'leak')};")
            self.w(3, f'when : "{when}";')
            self.w(2, "}")
        ns, nl = len(g.slew), len(g.load)
        for o in sorted(spec.outputs):
            pd = spec.pins[o]
            self.w(2, f"pin ({o}) {{")
            self.w(3, 'direction : "output";')
            self.w(3, f'function : "{pd["function"]}";')
            if "three_state" in pd:
                self.w(3, f'three_state : "{pd["three_state"]}";')
            self.w(3, f"min_capacitance : {g.load[0]:g};")
            self.w(3, f"max_capacitance : {g.load[-1]:g};")
            power = {}
            for a in [a for a in r.arcs if a.out == o]:
                t = r.tables[a.key]
                self.w(3, "timing () {")
                self.w(4, f'related_pin : "{a.rel}";')
                self.w(4, f"timing_sense : {a.sense};")
                self.w(4, f"timing_type : {a.ttype};")
                for d in ("rise", "fall"):
                    if d not in a.dirs:
                        continue
                    for grp, q in ((f"cell_{d}", 0), (f"{d}_transition", 1)):
                        rows = [[t[(d, si, li)][q] for li in range(nl)] for si in range(ns)]
                        self.table(4, grp, "TIMING_DELAY_7x7ds1", rows, "time", g.slew, g.load)
                    power.setdefault(a.rel, {}).setdefault(d, [[t[(d, si, li)][2] for li in range(nl)]
                                                               for si in range(ns)])
                self.w(3, "}")
            for rel in sorted(power):
                self.w(3, "internal_power () {")
                self.w(4, f'related_pin : "{rel}";')
                for d in ("rise", "fall"):
                    if d in power[rel]:
                        self.table(4, f"{d}_power", "POWER_7x7ds1", power[rel][d], "energy", g.slew, g.load)
                self.w(3, "}")
            self.w(2, "}")
        for p in sorted(spec.inputs):
            rc, fc = r.caps[p]
            self.w(2, f"pin ({p}) {{")
            if spec.is_clock(p):
                self.w(3, "clock : true;")
            self.w(3, 'direction : "input";')
            self.w(3, f"max_transition : {g.slew[-1]:g};")
            self.w(3, f"capacitance : {num((rc + fc) / 2, 'cap')};")
            self.w(3, f"rise_capacitance : {num(rc, 'cap')};")
            self.w(3, f"fall_capacitance : {num(fc, 'cap')};")
            groups = {}
            for chk, vals in r.constraints.items():
                if chk.pin == p:
                    groups.setdefault((chk.timing_type, chk.clock), {})[chk.direction] = vals
            for (tt, rel), by_dir in sorted(groups.items(), key=lambda x: (x[0][0] != "min_pulse_width", x[0])):
                self.w(3, "timing () {")
                self.w(4, f'related_pin : "{rel}";')
                self.w(4, f"timing_type : {tt};")
                for d in ("rise", "fall"):
                    if d not in by_dir:
                        continue
                    v = by_dir[d]
                    if tt == "min_pulse_width":
                        rows = [[v[(ci, 0)] for ci in range(len(g.mpw))]]
                        self.table(4, f"{d}_constraint", "mpw_CONSTRAINT_4x4", rows, "time", g.mpw)
                    else:
                        nc = len(g.constraint)
                        rows = [[v[(ci, ri)] for ri in range(nc)] for ci in range(nc)]
                        self.table(4, f"{d}_constraint", "CONSTRAINT_4x4", rows, "time",
                                   g.constraint, g.constraint)
                self.w(3, "}")
            self.w(2, "}")
        m = spec.model
        if m.kind in ("ff", "latch"):
            self.w(2, f"{m.kind} ({m.state[0]},{m.state[1]}) {{")
            for k, v in spec.seq.items():
                self.w(3, f'{k} : "{v}";')
            self.w(2, "}")
        self.w(1, "}")

    def raw(self, group: str):
        """A cell group as written before (reused by the hash gate, manifest.py)."""
        self.lines += group.rstrip("\n").split("\n")

    def cell_text(self, r, area: float) -> str:
        """The cell's group alone (as cell() appends it)."""
        n = len(self.lines)
        self.cell(r, area)
        out = "\n".join(self.lines[n:]) + "\n"
        del self.lines[n:]
        return out

    def text(self) -> str:
        return "\n".join(self.lines + ["}", ""])
