"""What the characterizer takes from the kit: corners, Liberty grids and header, paths.

Nothing here is typed in from the kit's documents: the table indices, thresholds and
header units are read from the kit's own Liberty file for the corner, at run time.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set (the kit lives at $PDK_ROOT/ihp-sg13g2)")
    kit = Path(root, "ihp-sg13g2")
    if not kit.is_dir():
        raise KitError(f"kit not found: {kit}")
    return kit


def kit_path(*parts) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise KitError(f"kit file missing: {p}")
    return p


@dataclass(frozen=True)
class Corner:
    name: str          # typ, slow, fast
    models: str        # section of cornerMOSlv.lib
    vdd: float         # V
    temp: float        # C

    @property
    def tag(self) -> str:
        """The kit's file-name tag, e.g. typ_1p20V_25C."""
        v = f"{self.vdd:.2f}".replace(".", "p")
        t = f"{self.temp:g}".replace("-", "m")
        return f"{self.name}_{v}V_{t}C"

    def kit_liberty(self) -> Path:
        return kit_path("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{self.tag}.lib")

    def library_name(self, lib: str = "gamma_tally") -> str:
        return f"{lib}_{self.tag}"


# The corners of issue 3; the file names they give (sg13g2_stdcell_<tag>.lib) must exist in
# the kit, and the kit file's operating_conditions must agree (checked in grids()).
CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25),
    "slow": Corner("slow", "mos_ss", 1.08, 125),
    "fast": Corner("fast", "mos_ff", 1.32, -40),
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


@dataclass
class Grids:
    """Indices and thresholds of a kit Liberty file (ns, pF, %)."""
    slew: list[float]            # delay/power index_1 (input transition)
    load: list[float]            # delay/power index_2 (output load)
    constraint: list[float]      # 4x4 constraint indices
    mpw: list[float]             # min_pulse_width index_1
    thresholds: dict[str, float]  # slew_lower_threshold_pct_rise ... output_threshold_pct_fall
    header: dict[str, str] = field(default_factory=dict)  # library-level simple attributes, in order
    templates: dict[str, str] = field(default_factory=dict)  # name -> group text, in order
    max_capacitance: float = 0.0

    @property
    def slew_lo(self) -> float:
        return self.thresholds["slew_lower_threshold_pct_rise"] / 100

    @property
    def slew_hi(self) -> float:
        return self.thresholds["slew_upper_threshold_pct_rise"] / 100

    @property
    def delay_th(self) -> float:
        return self.thresholds["input_threshold_pct_rise"] / 100


def _index(text: str, template: str, which: str) -> list[float]:
    m = re.search(rf"(?:lu_table_template|power_lut_template)\s*\(\s*{template}\s*\)\s*{{(.*?)}}", text, re.S)
    if not m:
        raise KitError(f"kit Liberty has no template {template}")
    mi = re.search(rf"{which}\s*\(\s*\"([^\"]+)\"", m.group(1))
    if not mi:
        raise KitError(f"kit template {template} has no {which}")
    return [float(x) for x in mi.group(1).split(",")]


@lru_cache(maxsize=None)
def grids(corner_name: str) -> Grids:
    c = corner(corner_name)
    text = c.kit_liberty().read_text()
    head = text[: text.index("  cell (")]
    thresholds = {}
    for key in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall"):
        m = re.search(rf"^\s*{key}\s*:\s*([\d.]+)\s*;", head, re.M)
        if not m:
            raise KitError(f"{c.kit_liberty()}: no {key}")
        thresholds[key] = float(m.group(1))
    for a in ("rise", "fall"):
        if thresholds[f"input_threshold_pct_{a}"] != thresholds[f"output_threshold_pct_{a}"]:
            raise KitError("kit uses different input and output delay thresholds; not supported")
    if thresholds["slew_lower_threshold_pct_rise"] != thresholds["slew_lower_threshold_pct_fall"] or \
            thresholds["slew_upper_threshold_pct_rise"] != thresholds["slew_upper_threshold_pct_fall"]:
        raise KitError("kit uses different rise and fall slew thresholds; not supported")
    ops = re.search(r"operating_conditions\s*\([^)]*\)\s*{([^}]*)}", head)
    if not ops:
        raise KitError(f"{c.kit_liberty()}: no operating_conditions")
    v = float(re.search(r"voltage\s*:\s*([\d.]+)", ops.group(1)).group(1))
    t = float(re.search(r"temperature\s*:\s*(-?[\d.]+)", ops.group(1)).group(1))
    if abs(v - c.vdd) > 1e-9 or abs(t - c.temp) > 1e-9:
        raise KitError(f"corner {c.name}: kit file says {v} V {t} C, corner table says {c.vdd} V {c.temp} C")
    header = {}
    lib_body = head[head.index("library ("):]
    for m in re.finditer(r"^  (\w+)\s*(:\s*[^;]*|\([^)]*\))\s*;", lib_body, re.M):
        header[m.group(1)] = m.group(2)
    templates = {}
    for m in re.finditer(r"^  ((?:lu_table_template|power_lut_template)\s*\(\s*(\w+)\s*\)\s*{.*?^  })", head, re.M | re.S):
        templates[m.group(2)] = m.group(1)
    mc = re.search(r"default_max_capacitance\s*:\s*([\d.]+)", head)
    return Grids(
        slew=_index(text, "TIMING_DELAY_7x7ds1", "index_1"),
        load=_index(text, "TIMING_DELAY_7x7ds1", "index_2"),
        constraint=_index(text, "CONSTRAINT_4x4", "index_1"),
        mpw=_index(text, "mpw_CONSTRAINT_4x4", "index_1"),
        thresholds=thresholds, header=header, templates=templates,
        max_capacitance=float(mc.group(1)) if mc else 0.0,
    )
