"""Damage suite (issue 7): copies of every cell's built artefacts are broken on purpose and
the project's own checks must catch each fault and name it.

Runs every damage of every cell (cells/*/definition.json) once per session, in parallel
(kit DRC and LVS are single-threaded subprocesses: one worker per usable CPU), prints the table
damage | cell | check | caught in the terminal summary and writes it to
build/reports/damage.md. The damage places come from GT_DAMAGE_SEED (default:
gamma_tally.damage.DEFAULT_SEED), printed with the table.

It damages only artefacts it knows to be current: before anything is copied, `make -q`
must find each cell's build/gds, build/netlist and build/pex file up to date with its
sources, else the suite refuses and names the stale or missing files (run `make gds
netlists pex`, as `make test` does). The LEF and the typ Liberty it copies are the
committed library files the same `make test` checks (tests/views); each damaged copy is
judged only where its undamaged copy passes the same check (LVS, LEF against the layout,
re-simulation), so a fault is never "caught" by a check that fails anyway. Each damage
job works in its own folder (<run>/<class>/<cell>).
"""
from __future__ import annotations

import os
import shutil
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gamma_tally import damage as D
from gamma_tally.build import CELLS_DIR, REPO, definitions
from gamma_tally.runs import pool_size, run_guarded

CLASSES = [  # (key, damage, check)
    ("spacing", "1 spacing below M1.b/Gat.b", "kit DRC"),
    ("contact", "2 only contact of a node removed", "kit LVS"),
    ("swap", "3 two inputs swapped", "kit LVS"),
    ("cut", "3 inner node cut", "kit LVS"),
    ("lef_pin", "4 LEF pin moved off its shape", "LEF vs layout"),
    ("lib_delay", "5 Liberty delay halved", "re-simulation"),
    ("kit_copy", "6 kit cell renamed into library", "XOR vs kit"),
    ("guard", "7 guard ring removed / opened / uncontacted / cut from its rail; declared on the wrong rail",
     "guard check"),
]
LIB_TYP = REPO / "library" / "gamma_tally_typ_1p20V_25C.lib"
LVS_PARTNER = "gt_ckbuf_4"   # as gamma_tally.check: a device-less cell is compared beside it


@dataclass
class Row:
    key: str
    damage: str
    cell: str
    check: str
    caught: str = "no"       # yes / no / n/a
    what: str = ""           # where the damage went, or why n/a
    evidence: str = ""       # what the check said
    seconds: float = 0.0     # wall time of the damage and its check (shared jobs: the whole job)


RESULTS: dict[tuple[str, str], Row] = {}
STATE: dict = {}


def cells() -> dict[str, dict]:
    return definitions()


# ---------------------------------------------------------------- artefact copies

class StaleArtefacts(RuntimeError):
    """A built artefact the suite would damage is missing or out of date with its sources."""


def built_artefacts(cell: str) -> dict[str, Path]:
    """{kind: path in build/} of the artefacts the suite copies for `cell` (the extracted
    netlist only for a cell with timing arcs)."""
    out = {"gds": REPO / "build" / "gds" / f"{cell}.gds",
           "netlist": REPO / "build" / "netlist" / f"{cell}.spice"}
    lib = cells()[cell].get("liberty") or {}
    if lib and not lib.get("filler"):
        out["pex"] = REPO / "build" / "pex" / f"{cell}_pex.spice"
    return out


def stale(paths: list[Path], root: Path = REPO, assume_new: tuple = ()) -> list[str]:
    """The paths (relative to `root`) that `make -q` in `root` would remake: missing, or
    older than a source they are made from. assume_new: sources make is told to take as
    just changed (`make -W`, nothing is touched)."""
    out = []
    for path in paths:
        rel = Path(path).relative_to(root).as_posix()
        cmd = ["make", "-q", *[f"-W{s}" for s in assume_new], rel]
        # a make of its own, not a child of the `make test` that may have started pytest
        env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        r = run_guarded(cmd, tool=f"make -q {rel}", guard_s=120, cwd=root, capture_output=True, text=True,
                        env=env)
        if r.returncode == 1:
            out.append(f"{rel} ({'missing' if not (root / rel).exists() else 'out of date with its sources'})")
        elif r.returncode != 0:
            raise StaleArtefacts(f"make -q {rel} could not tell (exit {r.returncode}): "
                                 f"{(r.stdout + r.stderr).strip()[-500:]}")
    return out


def require_current(names: list[str], assume_new: tuple = ()) -> None:
    """Refuse (StaleArtefacts naming the files) unless every artefact of `names` is current."""
    bad = stale([p for c in names for p in built_artefacts(c).values()], assume_new=assume_new)
    if bad:
        raise StaleArtefacts("the damage suite damages only current artefacts; stale or missing: "
                             + ", ".join(bad) + " (run `make gds netlists pex`)")


def _copy(cell: str, root: Path) -> dict:
    """Copies of the cell's built artefacts (current: require_current) in `root`."""
    out = {}
    for kind, built in built_artefacts(cell).items():
        out[kind] = root / kind / built.name
        out[kind].parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, out[kind])
    return out


# ---------------------------------------------------------------- one damage each

def _lvs(gds, cell, art, run_dir):
    from gamma_tally.verify import lvs
    if lvs.has_devices(str(art[cell]["netlist"])):
        return lvs.run_lvs(str(gds), cell, str(art[cell]["netlist"]), str(run_dir))
    p = art[LVS_PARTNER]
    return lvs.run_lvs_beside(str(gds), cell, str(p["gds"]), LVS_PARTNER, str(p["netlist"]), str(run_dir))


def _timed(fn, *args):
    t0 = time.monotonic()
    res = fn(*args)
    return (res, time.monotonic() - t0)


def _run(key: str, cell: str, art: dict, work: Path, base: int) -> tuple[str, str, str]:
    """(caught yes/no/n/a, what was damaged or why n/a, what the check said)."""
    from gamma_tally.verify import drc, xor
    from gamma_tally.verify.context import kit_gds
    rng = D.rng_for(base, key, cell)
    a = art[cell]
    d = cells()[cell]
    w = work / key / cell
    w.mkdir(parents=True, exist_ok=True)
    bad = w / f"{cell}.gds"
    try:
        if key in ("contact", "swap", "cut"):
            fn = {"contact": lambda: D.contact_removed(a["gds"], cell, bad, rng),
                  "swap": lambda: D.inputs_swapped(a["gds"], cell, bad, rng, d),
                  "cut": lambda: D.inner_node_cut(a["gds"], cell, bad, rng)}[key]
            p = fn()
            base_ok = STATE["lvs_baseline"][cell]
            res = _lvs(bad, cell, art, w / "lvs")
            if base_ok is not True:
                return "no", p.what, f"the undamaged copy fails LVS too, nothing is proven: {base_ok}"
            said = "; ".join(res.problems[:3]) + (f" (+{len(res.problems) - 3})" if len(res.problems) > 3 else "")
            if key == "swap" and not res.ok:
                named = [x for x in res.problems if any(pin in x for pin in p.detail["pins"])]
                said = "; ".join(named[:2] or res.problems[:3])
            return ("no" if res.ok else "yes"), p.what, said or "match"
        if key == "lef_pin":
            from gamma_tally.views.lef import check_against_layout
            lef = w / "gamma_tally.lef"
            shutil.copyfile(REPO / "library" / "gamma_tally.lef", lef)
            if f"MACRO {cell}\n" not in lef.read_text():
                return "no", "", f"{cell} has no MACRO in library/gamma_tally.lef (run make lef)"
            base_problems = check_against_layout(lef.read_text(), a["gds"].parent, names=[cell])
            if base_problems:
                return "no", "", ("the undamaged LEF fails against the layout too, nothing is proven: "
                                  + base_problems[0])
            text, p = D.lef_pin_moved(lef.read_text(), cell, rng)
            lef.write_text(text)
            problems = check_against_layout(lef.read_text(), a["gds"].parent, names=[cell])
            named = [x for x in problems if f"pin {p.detail['pin']} " in x and ("off its Metal" in x or "is not in the LEF" in x)]
            return ("yes" if named else "no"), p.what, "; ".join(named or problems) or "agree"
        if key == "lib_delay":
            from gamma_tally.views.characterize import engine, resim
            from gamma_tally.views.characterize.engine import CellRef
            lib = d.get("liberty")
            if not lib:
                raise D.NotApplicable("no \"liberty\" section: not characterised")
            if lib.get("filler"):
                raise D.NotApplicable("filler: no timing arc in the Liberty")
            ref = CellRef(cell, (CELLS_DIR / cell / "definition.json").read_text(), str(a["pex"].resolve()), "typ")
            spec, *_ = engine.context(ref)
            arc = engine.arcs(spec)[0]          # the arc resim checks (first arc, middle slew)
            copy = w / LIB_TYP.name
            shutil.copyfile(LIB_TYP, copy)
            if f"cell ({cell})" not in copy.read_text():
                return "no", "", f"{cell} is not in {LIB_TYP.name} (run make liberty)"
            simulated = {}      # one simulation judges the undamaged and the damaged copy
            base_problems = resim.check(copy.read_text(), {cell: ref}, simulated)
            if base_problems:
                return "no", "", ("the undamaged Liberty fails the re-simulation too, nothing is proven: "
                                  + base_problems[0])
            text, p = D.lib_delay_halved(copy.read_text(), cell, arc.rel, arc.out, arc.ttype,
                                         list(arc.dirs), resim.SLEW_INDEX, rng)
            copy.write_text(text)
            problems = resim.check(copy.read_text(), {cell: ref}, simulated)
            named = [x for x in problems if x.startswith(cell) and p.detail["key"] in x]
            return ("yes" if named else "no"), p.what, "; ".join(named or problems) or "within 10 %"
        if key == "kit_copy":
            p = D.kit_cell_renamed(kit_gds(), a["gds"], cell, bad, rng)
            hits, _, compared = xor.compare(str(bad), cell)
            named = [f"{n} ({v})" for n, v in hits if n == p.detail["kit"]]
            return ("yes" if named else "no"), p.what, (f"equals kit cell {', '.join(named)}" if named
                                                       else f"no kit cell equal ({compared} compared)")
        if key == "guard":
            from gamma_tally.verify import guard
            rings = d.get("guard_rings")
            if not rings:
                raise D.NotApplicable("no guard rings declared (\"guard_rings\" in definition.json)")
            base_problems = guard.problems(str(a["gds"]), cell, rings)
            if base_problems:
                return "no", "", f"the undamaged copy fails the guard check, nothing is proven: {base_problems[0]}"
            whats, said, missed = [], [], []
            for k, ring in enumerate(rings):
                for how in D.GUARD_DAMAGES:
                    out = w / f"{cell}_{k}_{how}.gds"
                    p = D.guard_ring_damaged(a["gds"], cell, out, rng, ring, how)
                    found = [x for x in guard.problems(str(out), cell, rings) if x.startswith(ring["kind"])]
                    whats.append(p.what)
                    (said if found else missed).append(found[0] if found else f"{how}: not caught")
                wrong = [dict(r) for r in rings]
                wrong[k]["rail"] = next(r["rail"] for r in rings if r["rail"] != ring["rail"])
                found = [x for x in guard.problems(str(a["gds"]), cell, wrong) if x.startswith(ring["kind"])]
                whats.append(f"{ring['kind']} ring declared on {wrong[k]['rail']}")
                (said if found else missed).append(found[0] if found else "wrong rail: not caught")
            return ("no" if missed else "yes"), "; ".join(whats), "; ".join(missed or said[:2]) + \
                (f" (+{len(said) - 2})" if not missed and len(said) > 2 else "")
    except D.NotApplicable as e:
        return "n/a", str(e), ""
    raise KeyError(key)


def _spacing_all(names, art, work, base) -> dict:
    """Class 1 for every cell with one kit DRC run: the damaged copies side by side in one
    layout (D.side_by_side), each judged by the markers of its rule at its own gap."""
    from gamma_tally.verify import drc
    w = work / "spacing"
    w.mkdir(parents=True, exist_ok=True)
    out, planted = {}, {}
    for cell in names:
        try:
            bad = w / f"{cell}.gds"
            planted[cell] = (bad, D.spacing_cut(art[cell]["gds"], cell, bad, D.rng_for(base, "spacing", cell)))
        except D.NotApplicable as e:
            out[cell] = ("n/a", str(e), "")
    if planted:
        where = D.side_by_side([(bad, cell) for cell, (bad, _) in planted.items()], w / "damage_all.gds")
        res = drc.run_drc(str(w / "damage_all.gds"), "damage_all", str(w / "drc"))
        for cell, (bad, p) in planted.items():
            rule = p.detail["rule"]
            near = D.lyrdb_counts(res.lyrdb, p.marker.transformed(where[cell])).get(rule, 0)
            ly, c = D.load(bad, cell)
            mine = D.lyrdb_counts(res.lyrdb, c.bbox().transformed(where[cell]))
            said = ", ".join(f"{k}: {v}" for k, v in sorted(mine.items())) or "clean"
            out[cell] = (("yes" if near else "no"), p.what, f"{said}; {near} {rule} marker(s) at the gap")
    return out


def _baseline(cell, art, work):
    from gamma_tally.verify import lvs
    """True when the undamaged copy passes LVS, else the first problem (a string)."""
    if not lvs.has_devices(str(art[cell]["netlist"])) and LVS_PARTNER not in art:
        return f"no devices and no {LVS_PARTNER} to compare beside"
    res = _lvs(art[cell]["gds"], cell, art, work / "baseline" / cell)
    return True if res.ok else "; ".join(res.problems[:2])


def run_all(work: Path) -> dict:
    base = D.seed()
    names = sorted(cells())
    t0 = time.monotonic()
    require_current(sorted(set(names) | ({LVS_PARTNER} & set(cells()))))
    art = {c: _copy(c, work / "artefacts" / c) for c in names}
    if LVS_PARTNER not in art and LVS_PARTNER in cells():
        art[LVS_PARTNER] = _copy(LVS_PARTNER, work / "artefacts" / LVS_PARTNER)
    # kit DRC first (longest), then LVS, then the in-process checks
    order = {"spacing": 0, "contact": 1, "swap": 1, "cut": 1, "lib_delay": 2, "lef_pin": 3, "kit_copy": 3, "guard": 3}
    jobs = sorted(((k, c) for c in names for k, _, _ in CLASSES), key=lambda j: order[j[0]])
    # FIFO: the baselines are taken before any job that waits for them, so one worker is enough
    with ThreadPoolExecutor(max_workers=pool_size()) as ex:
        base_f = {c: ex.submit(_baseline, c, art, work) for c in names}
        STATE["lvs_baseline"] = _Lazy(base_f)
        spacing = ex.submit(_timed, _spacing_all, names, art, work, base)
        futs = {(k, c): (ex.submit(_timed, _run, k, c, art, work, base) if k != "spacing"
                         else _Item(spacing, c)) for k, c in jobs}
        for (k, c), f in futs.items():
            label, check = next((lab, chk) for kk, lab, chk in CLASSES if kk == k)
            row = Row(k, label, c, check)
            try:
                (row.caught, row.what, row.evidence), row.seconds = f.result()
            except Exception as e:  # a crash is a "no" with the reason, never a silent pass
                row.caught, row.evidence = "no", f"error: {e!r}"
                traceback.print_exc()
            RESULTS[(k, c)] = row
    STATE.update(seed=base, seconds=time.monotonic() - t0, cells=names)
    _write_report()
    return RESULTS


class _Item:
    """One cell's result of a job that judges all cells at once."""
    def __init__(self, future, cell):
        self.f, self.cell = future, cell

    def result(self):
        res, seconds = self.f.result()
        return res[self.cell], seconds


class _Lazy:
    """cell -> baseline LVS result, waiting for its future on first use."""
    def __init__(self, futures):
        self.f = futures

    def __getitem__(self, cell):
        return self.f[cell].result()


def table() -> list[str]:
    fam = {c: cells()[c].get("family", "?") for c in STATE.get("cells", [])}
    lines = [f"damage suite: seed {STATE.get('seed')} ({D.SEED_ENV} sets another), "
             f"{len(RESULTS)} damages on {len(fam)} cells in {STATE.get('seconds', 0):.1f} s wall",
             "| damage | cell | check | caught | where / why n/a | check said | s |",
             "|---|---|---|---|---|---|---|"]
    for k, _, _ in CLASSES:
        for c in STATE.get("cells", []):
            r = RESULTS.get((k, c))
            if r:
                ev = r.evidence if len(r.evidence) < 160 else r.evidence[:157] + "..."
                lines.append(f"| {r.damage} | {c} ({fam[c]}) | {r.check} | {r.caught} | {r.what} | {ev} | {r.seconds:.1f} |")
    return lines


def _write_report():
    out = REPO / "build" / "reports" / "damage.md"
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(table()) + "\n")
    except OSError:
        pass


