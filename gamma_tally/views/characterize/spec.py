"""The "liberty" section of cells/<cell>/definition.json (schema: cells/README.md)."""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .logic import Expr, Model, SpecError

DIRECTIONS = ("input", "output")
SEQ_KEYS = {"ff": ("clocked_on", "next_state", "clear", "preset"),
            "latch": ("enable", "data_in", "clear", "preset")}
REQUIRED = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
TOP_KEYS = {"pins", "ff", "latch", "filler", "footprint", "exclude_arcs", "dont_use"}


@dataclass
class CellSpec:
    name: str
    area: float | None
    pins: dict            # pin -> dict(direction, function?, three_state?, clock?)
    supplies: dict        # pin -> power | ground
    model: Model | None   # None for fillers
    seq: dict = field(default_factory=dict)   # ff/latch description as written (strings)
    filler: bool = False
    footprint: str | None = None
    dont_use: bool = False
    exclude: set = field(default_factory=set)  # {(related, pin)}

    @property
    def inputs(self):
        return [p for p, d in self.pins.items() if d["direction"] == "input"]

    @property
    def outputs(self):
        return [p for p, d in self.pins.items() if d["direction"] == "output"]

    def is_clock(self, pin: str) -> bool:
        d = self.pins[pin]
        if "clock" in d:
            return bool(d["clock"])
        if self.model and self.model.kind != "comb":
            key = "clocked_on" if self.model.kind == "ff" else "enable"
            return pin in self.model.seq[key].names
        return False


def parse(d: dict, where: str = "definition") -> CellSpec:
    """CellSpec from a definition dict; SpecError names the problem."""
    name = d.get("name")
    lib = d.get("liberty")
    if not isinstance(lib, dict):
        raise SpecError(f"{where}: no \"liberty\" section")
    unknown = set(lib) - TOP_KEYS
    if unknown:
        raise SpecError(f"{where}: liberty: unknown key(s) {', '.join(sorted(unknown))}")
    supplies = {p: k for p, k in (d.get("pins") or {}).items() if k in ("power", "ground")}
    if not supplies:
        raise SpecError(f"{where}: pins: no power/ground pin")
    pins = {}
    for p, pd in (lib.get("pins") or {}).items():
        if not isinstance(pd, dict) or pd.get("direction") not in DIRECTIONS:
            raise SpecError(f"{where}: liberty.pins.{p}: direction must be one of {DIRECTIONS}")
        extra = set(pd) - {"direction", "function", "three_state", "clock"}
        if extra:
            raise SpecError(f"{where}: liberty.pins.{p}: unknown key(s) {', '.join(sorted(extra))}")
        if pd["direction"] == "input" and ("function" in pd or "three_state" in pd):
            raise SpecError(f"{where}: liberty.pins.{p}: an input has no function/three_state")
        if pd["direction"] == "output" and "function" not in pd:
            raise SpecError(f"{where}: liberty.pins.{p}: output without function")
        pins[p] = dict(pd)
    filler = bool(lib.get("filler", False))
    spec = CellSpec(name=name, area=d.get("area"), pins=pins, supplies=supplies, model=None,
                    filler=filler, footprint=lib.get("footprint"), dont_use=bool(lib.get("dont_use", filler)))
    for pair in lib.get("exclude_arcs", []):
        if not (isinstance(pair, list) and len(pair) == 2 and all(x in pins for x in pair)):
            raise SpecError(f"{where}: liberty.exclude_arcs: {pair!r} is not [related pin, pin]")
        spec.exclude.add(tuple(pair))
    if filler:
        if pins:
            raise SpecError(f"{where}: a filler has no signal pins in its liberty section")
        return spec
    if not pins:
        raise SpecError(f"{where}: liberty.pins is empty (set \"filler\": true for a cell without logic)")
    kinds = [k for k in ("ff", "latch") if k in lib]
    if len(kinds) > 1:
        raise SpecError(f"{where}: liberty: both ff and latch; one state bit per cell is supported")
    kind = kinds[0] if kinds else "comb"
    inputs = [p for p in pins if pins[p]["direction"] == "input"]
    state = ("IQ", "IQN")
    seq = {}
    if kind != "comb":
        sd = lib[kind]
        state = tuple(sd.get("state", ["IQ", "IQN"]))
        if len(state) != 2:
            raise SpecError(f"{where}: liberty.{kind}.state must name two variables")
        extra = set(sd) - set(SEQ_KEYS[kind]) - {"state"}
        if extra:
            raise SpecError(f"{where}: liberty.{kind}: unknown key(s) {', '.join(sorted(extra))}")
        for k in REQUIRED[kind]:
            if k not in sd:
                raise SpecError(f"{where}: liberty.{kind}: missing {k}")
        for k in SEQ_KEYS[kind]:
            if k in sd:
                seq[k] = Expr(sd[k])
                allowed = set(inputs) | (set(state) if k == "next_state" else set())
                bad = set(seq[k].names) - allowed
                if bad:
                    raise SpecError(f"{where}: liberty.{kind}.{k}: {', '.join(sorted(bad))} not an input"
                                    + (" or state" if k == "next_state" else ""))
    outputs, tri = {}, {}
    for p, pd in pins.items():
        if pd["direction"] != "output":
            continue
        f = Expr(pd["function"])
        bad = set(f.names) - set(inputs) - (set(state) if kind != "comb" else set())
        if bad:
            raise SpecError(f"{where}: liberty.pins.{p}.function: {', '.join(sorted(bad))} unknown")
        outputs[p] = f
        if "three_state" in pd:
            t = Expr(pd["three_state"])
            if set(t.names) - set(inputs):
                raise SpecError(f"{where}: liberty.pins.{p}.three_state: only inputs allowed")
            tri[p] = t
    if not outputs:
        raise SpecError(f"{where}: liberty.pins: no output")
    spec.model = Model(inputs=inputs, outputs=outputs, three_state=tri, kind=kind, state=state, seq=seq)
    spec.seq = {k: lib[kind][k] for k in SEQ_KEYS.get(kind, ()) if k in lib.get(kind, {})}
    for p in pins:
        if p in supplies:
            raise SpecError(f"{where}: pin {p} is both a supply and a signal")
    return spec


def load(path: Path) -> CellSpec:
    path = Path(path)
    try:
        d = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise SpecError(f"{path}: {exc}") from None
    return parse(d, str(path))
