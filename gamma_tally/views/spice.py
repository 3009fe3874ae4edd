"""Read the transistors of an extracted (Magic ext2spice) subcircuit.

Only what the views need: each `X`/`M` device's terminals, model and the geometric
parameters w, l, ad, as (micrometres and square micrometres), with `m`/`nf` taken
into account for the gate area.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
       "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.I)


class NetlistError(ValueError):
    pass


def si_value(text: str) -> float:
    m = _NUM.match(text.strip())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * _SI[m.group(2).lower()]


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float
    ad_um2: float
    as_um2: float
    mult: float  # m (parallel devices)

    @property
    def gate_area_um2(self) -> float:
        return self.w_um * self.l_um * self.mult


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            out.append(line)
    return out


def subckt_body(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    """(ports, body lines) of `.subckt cell` in a netlist."""
    lines = _logical_lines(Path(netlist).read_text())
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports = [t for t in tok[2:] if "=" not in t]
            body = []
            for nxt in lines[i + 1:]:
                if nxt.split()[0].lower() == ".ends":
                    return ports, body
                body.append(nxt)
            raise NetlistError(f"{netlist}: .subckt {cell} has no .ends")
    raise NetlistError(f"{netlist}: no .subckt {cell}")


def mos_devices(netlist: Path, cell: str) -> list[Mos]:
    """The MOS transistors (sg13_lv/hv nmos/pmos) of `.subckt cell`."""
    _, body = subckt_body(netlist, cell)
    devs = []
    for line in body:
        tok = line.split()
        if tok[0][0].upper() not in "XM":
            continue
        params = dict(t.split("=", 1) for t in tok if "=" in t)
        pos = [t for t in tok if "=" not in t]
        if len(pos) < 6 or not re.match(r"sg13_(lv|hv)_[np]mos$", pos[5], re.I):
            continue
        try:
            p = {k.lower(): si_value(v) for k, v in params.items()}
            devs.append(Mos(pos[0], pos[1], pos[2], pos[3], pos[4], pos[5],
                            p["w"] * 1e6, p["l"] * 1e6,
                            p.get("ad", 0.0) * 1e12, p.get("as", 0.0) * 1e12,
                            p.get("m", 1.0)))
        except KeyError as exc:
            raise NetlistError(f"{netlist}: device {pos[0]} has no {exc.args[0]}=") from None
    return devs
