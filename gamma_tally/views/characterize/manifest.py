"""Hash gate for the Liberty files: which cells need characterizing again.

Beside each library/<lib>_<corner>.lib sits library/<lib>_<corner>.hashes.json (committed):

    {"cells": {"<cell>": {"inputs": "<sha256>", "liberty": "<sha256>"}}}

`inputs` hashes everything a cell's Liberty group is computed from: the cell's
definition.json, its extracted netlist (canonical form: Magic's element order varies),
its area, the corner, the characterizer's sources (RESULT_MODULES and the ngspice runner
gamma_tally/ngspice.py), the kit files it reads (the corner's Liberty for grids and
header, the ngspice model library), the simulator's version (no ngspice, no hash: an
error) and the CHAR_* settings. `liberty` hashes the cell's group in the committed file.

A cell is reused (its group copied, no simulation) only when both agree: same inputs as
when the committed group was written, and the committed group unchanged since. Anything
else - a changed layout or netlist, a changed definition, an edited Liberty group, a new
characterizer - makes the cell stale and it is characterized again; the regenerated file
and hashes are then compared byte for byte with the committed ones (tests), so a change
that alters the Liberty fails the check until the new files are committed.
"""
from __future__ import annotations

import hashlib
import json
import os
from functools import lru_cache
from pathlib import Path

from .kit import corner as get_corner, kit_path
from ... import ngspice
from .spice import SimError, canonical

VERSION = "1"
KNOBS = ("CHAR_TSTEP_PS", "CHAR_TMAX_PS", "CHAR_BISECT_TMAX_PS", "CHAR_WAVE")
PACKAGE = Path(__file__).resolve().parent
# the modules that decide a Liberty group's content (run.py only schedules, anchor/bench/
# resim/manifest do not write library groups)
RESULT_MODULES = ("engine.py", "kit.py", "liberty.py", "logic.py", "spec.py", "spice.py")
# the project's ngspice runner: it starts the simulator and parses the measurements
RUNNER = PACKAGE.parents[1] / "ngspice.py"
# definition.json sections the characterizer never reads (other benches' inputs): editing
# them must not re-characterize the cell
NOT_CHARACTERIZED = ("seu",)


def _sha(*parts) -> str:
    h = hashlib.sha256()
    for p in parts:
        b = p if isinstance(p, bytes) else str(p).encode()
        h.update(len(b).to_bytes(8, "little"))
        h.update(b)
    return h.hexdigest()


@lru_cache(maxsize=None)
def _tool_hash() -> str:
    """Characterizer sources (this package) and the simulator's version."""
    srcs = [(n, (PACKAGE / n).read_bytes()) for n in RESULT_MODULES] + [(RUNNER.name, RUNNER.read_bytes())]
    try:
        ver = ngspice.version()
    except ngspice.NgspiceError as exc:       # no version, no hash: never a placeholder
        raise SimError(str(exc)) from exc
    return _sha(VERSION, ver, *[x for n, b in srcs for x in (n, b)])


@lru_cache(maxsize=None)
def _kit_hash(corner_name: str) -> str:
    c = get_corner(corner_name)
    models = kit_path("libs.tech", "ngspice", "models")
    files = [c.kit_liberty()] + sorted(p for p in models.iterdir() if p.is_file())
    return _sha(corner_name, *[x for p in files for x in (p.name, p.read_bytes())])


def input_hash(name: str, definition: str, netlist: Path | None, area: float, corner_name: str) -> str:
    d = json.dumps({k: v for k, v in json.loads(definition).items() if k not in NOT_CHARACTERIZED},
                   sort_keys=True)
    net = canonical(netlist) if netlist is not None and Path(netlist).is_file() else ""
    knobs = repr(sorted((k, os.environ[k]) for k in KNOBS if k in os.environ))
    return _sha(name, d, net, f"{area:.6f}", corner_name, knobs, _tool_hash(), _kit_hash(corner_name))


def cell_groups(lib_text: str) -> dict[str, str]:
    """{cell: text of its `cell (name) { ... }` group} of a Liberty file written by liberty.Writer
    (cell groups start with '  cell (' and end at the matching brace)."""
    out = {}
    lines = lib_text.splitlines(keepends=True)
    i = 0
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("  cell (") and ln.rstrip().endswith("{"):
            name = ln[len("  cell ("):ln.index(")")]
            depth, j = 0, i
            while j < len(lines):
                depth += lines[j].count("{") - lines[j].count("}")
                j += 1
                if depth == 0:
                    break
            out[name] = "".join(lines[i:j])
            i = j
        else:
            i += 1
    return out


def path_for(lib_path: Path) -> Path:
    return lib_path.with_name(lib_path.name[:-len(".lib")] + ".hashes.json")


def load(lib_path: Path) -> dict:
    """{cell: (inputs hash, liberty group text)} of the cells whose committed group is intact."""
    mp = path_for(lib_path)
    if not lib_path.is_file() or not mp.is_file():
        return {}
    try:
        recorded = json.loads(mp.read_text()).get("cells", {})
    except ValueError:
        return {}
    groups = cell_groups(lib_path.read_text())
    out = {}
    for n, rec in recorded.items():
        g = groups.get(n)
        if g is not None and isinstance(rec, dict) and rec.get("liberty") == _sha(g):
            out[n] = (rec.get("inputs"), g)
    return out


def text(entries: dict[str, tuple[str, str]]) -> str:
    """Manifest text for {cell: (inputs hash, group text)} (sorted, fixed formatting)."""
    cells = {n: {"inputs": h, "liberty": _sha(g)} for n, (h, g) in sorted(entries.items())}
    return json.dumps({"cells": cells}, indent=1, sort_keys=True) + "\n"
