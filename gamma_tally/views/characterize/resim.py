"""Re-simulation check: one arc per cell simulated afresh against a committed Liberty.

For every cell with timing arcs, the first delay arc of its first output is simulated at
the middle input slew for all loads; each delay must be within TOLERANCE of the table.
"""
from __future__ import annotations

from . import engine, libparse

TOLERANCE = 0.10
SLEW_INDEX = 3


def check(lib_text: str, refs: dict, simulated: dict | None = None) -> list[str]:
    """refs: {cell: CellRef at the Liberty's corner}. Returns the failures (empty = pass).

    simulated: a dict that keeps each fresh simulation ({CellRef: row}) between calls, so
    two Liberty texts (say an undamaged and a damaged copy) are compared with one run."""
    simulated = {} if simulated is None else simulated
    lib = libparse.parse(lib_text)
    problems = []
    for name, ref in sorted(refs.items()):
        cells = lib.find("cell", name)
        if not cells:
            problems.append(f"{name}: not in the Liberty")
            continue
        spec, *_ = engine.context(ref)
        if spec.filler:
            continue
        arc = engine.arcs(spec)[0]
        pin = cells[0].find("pin", arc.out)
        timing = [t for t in (pin[0].find("timing") if pin else [])
                  if t.attrs.get("related_pin") == arc.rel and t.attrs.get("timing_type") == arc.ttype]
        if not timing:
            problems.append(f"{name}: no timing {arc.rel}->{arc.out} {arc.ttype} in the Liberty")
            continue
        if ref not in simulated:
            simulated[ref] = engine.table_job(ref, arc.key, SLEW_INDEX)
        fresh = simulated[ref]
        for d in sorted(arc.dirs):
            tab = timing[0].find(f"cell_{d}")
            if not tab:
                problems.append(f"{name}: no cell_{d} for {arc.rel}->{arc.out}")
                continue
            row = libparse.values(tab[0])[SLEW_INDEX]
            for li, lib_v in enumerate(row):
                sim_v = fresh[(d, li)][0]
                if abs(sim_v - lib_v) > TOLERANCE * abs(lib_v):
                    problems.append(f"{name} {arc.rel}->{arc.out} cell_{d}[{SLEW_INDEX}][{li}]: "
                                    f"Liberty {lib_v:.5f} ns, simulated {sim_v:.5f} ns")
    return problems
