"""The unmet list: every target of the project, the check that decides it, and what is not met.

    python3 -m gamma_tally.verify.targets                 # print the unmet rows (make unmet)
    python3 -m gamma_tally.verify.targets --check-marks   # also fail if targets.toml is out of step
    python3 -m gamma_tally.verify.targets --release       # fail while any row is unmet

`targets.toml` (committed, at the top of the checkout) lists every row, cell, view, check and
planted fault of the brief and every figure target an issue set. Each item names the check
that decides it:

- ``tests``: pytest node ids (``*`` matches any text, ``{cell}`` the item's cell); met when
  every pattern matched at least one test of this run and every matched test passed. The
  outcomes come from ``build/reports/tests.json``, which tests/conftest.py writes at the end
  of each pytest session (a partial run leaves the other tests "not run");
- ``files``: paths that must exist (built in the run, or committed);
- ``measure``: a figure measured from what the run built (see MEASURES), compared with
  ``max``, ``min`` or ``below``;
- ``none``: no check exists yet (the row stays unmet until one is written).

An item with ``for_each`` is evaluated once per cell of that roster set. An item declares
what is unmet: ``met = false`` (single items) or ``unmet = [cells]`` (per-cell items); with
``--check-marks`` every declaration must agree with its check in this run, both ways, so the
list cannot be edited out of step with its checks. ``[[context]]`` entries quote the parts of
the brief that set no target, with the reason.

Every status is one of: met, not met (measured), not measured in this run. Only "met" leaves
the list.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
TARGETS = REPO / "targets.toml"
RESULTS = REPO / "build" / "reports" / "tests.json"
CI_TIMES = REPO / "build" / "reports" / "ci.json"
BRIEF = REPO.parent / "shared" / "BRIEF.md"

KINDS = ("row", "cell", "view", "check", "fault", "figure")
CHECKS = ("tests", "files", "measure", "none")
ITEM_KEYS = {"id", "kind", "what", "source", "brief", "for_each", "met", "unmet", "note", "last_report",
             "max", "min", "below", "args"} | set(CHECKS)


class TargetsError(ValueError):
    """targets.toml cannot be read or is malformed; the message names the item."""


@dataclass
class Item:
    id: str
    kind: str
    what: str
    source: str
    check: dict
    brief: list[str] = field(default_factory=list)
    for_each: str | None = None
    met: bool | None = None            # single items
    unmet: list[str] = field(default_factory=list)   # per-cell items
    note: str = ""
    last_report: str = ""

    def target_text(self) -> str:
        c = self.check
        for key, sign in (("max", "<="), ("min", ">="), ("below", "<")):
            if key in c:
                return f"{sign} {c[key]}"
        return "pass"


@dataclass
class Targets:
    roster: dict[str, list[str]]
    items: list[Item]
    context: list[dict]

    def cells(self, which: str) -> list[str]:
        if which == "cells":
            return sorted(set(self.roster["release"]) | set(self.roster["hardened"]))
        if which == "logic":
            return [c for c in self.cells("cells") if c not in self.roster["fillers"]]
        if which in self.roster:
            return list(self.roster[which])
        raise TargetsError(f"unknown roster set {which!r} (cells, logic or a key of [cells])")


def load(path: Path = TARGETS) -> Targets:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TargetsError(f"{path} missing") from None
    except tomllib.TOMLDecodeError as exc:
        raise TargetsError(f"{path}: {exc}") from None
    roster = data.get("cells")
    if not isinstance(roster, dict) or not {"release", "hardened", "fillers"} <= set(roster):
        raise TargetsError(f"{path}: [cells] needs release, hardened and fillers")
    items, seen = [], set()
    for raw in data.get("item", []):
        iid = raw.get("id", "?")
        unknown = set(raw) - ITEM_KEYS
        if unknown:
            raise TargetsError(f"item {iid}: unknown keys {sorted(unknown)}")
        for key in ("id", "kind", "what", "source"):
            if not isinstance(raw.get(key), str) or not raw[key]:
                raise TargetsError(f"item {iid}: {key} missing")
        if iid in seen:
            raise TargetsError(f"item {iid}: id used twice")
        seen.add(iid)
        if raw["kind"] not in KINDS:
            raise TargetsError(f"item {iid}: kind {raw['kind']!r} is none of {', '.join(KINDS)}")
        check = {k: raw[k] for k in (*CHECKS, "max", "min", "below", "args") if k in raw}
        if not set(check) & set(CHECKS):
            raise TargetsError(f"item {iid}: no check ({', '.join(CHECKS)})")
        if "measure" in check and check["measure"] not in MEASURES:
            raise TargetsError(f"item {iid}: unknown measure {check['measure']!r}")
        if "measure" in check and MEASURES[check["measure"]].compares and not {"max", "min", "below"} & set(check):
            raise TargetsError(f"item {iid}: measure {check['measure']} needs max, min or below")
        brief = raw.get("brief", [])
        brief = [brief] if isinstance(brief, str) else list(brief)
        if raw.get("for_each"):
            if "met" in raw:
                raise TargetsError(f"item {iid}: a per-cell item declares `unmet = [cells]`, not met")
            item = Item(iid, raw["kind"], raw["what"], raw["source"], check, brief, raw["for_each"],
                        None, list(raw.get("unmet", [])), raw.get("note", ""), raw.get("last_report", ""))
        else:
            if not isinstance(raw.get("met"), bool) or "unmet" in raw:
                raise TargetsError(f"item {iid}: a single item declares met = true or false")
            item = Item(iid, raw["kind"], raw["what"], raw["source"], check, brief, None, raw["met"], [],
                        raw.get("note", ""), raw.get("last_report", ""))
        items.append(item)
    t = Targets({k: list(v) for k, v in roster.items()}, items, list(data.get("context", [])))
    for item in items:
        if item.for_each:
            cells = t.cells(item.for_each)
            stray = sorted(set(item.unmet) - set(cells))
            if stray:
                raise TargetsError(f"item {item.id}: unmet names cells outside {item.for_each}: {stray}")
    return t


# ---- results of the run --------------------------------------------------------------------
@dataclass
class Run:
    """What this run built and measured: test outcomes, figures tests recorded, CI times."""
    outcomes: dict[str, str]
    figures: dict[str, float]
    ci: dict
    repo: Path = REPO

    @classmethod
    def read(cls, results: Path = RESULTS, ci: Path = CI_TIMES, repo: Path = REPO) -> "Run":
        data = json.loads(results.read_text()) if results.is_file() else {}
        times = json.loads(ci.read_text()) if ci.is_file() else {}
        return cls(data.get("outcomes", {}), data.get("figures", {}), times, repo)


def _pattern(text: str) -> re.Pattern:
    return re.compile("^" + ".*".join(re.escape(p) for p in text.split("*")) + "$")


def _tests(run: Run, patterns: list[str]) -> tuple[bool | None, str]:
    failed, passed, missing = [], 0, []
    for text in patterns:
        rx = _pattern(text)
        hits = [n for n in run.outcomes if rx.match(n)]
        if not hits:
            missing.append(text)
        for n in hits:
            if run.outcomes[n] == "passed":
                passed += 1
            else:
                failed.append(f"{n} {run.outcomes[n]}")
    if failed:
        return False, f"{len(failed)} not passed: " + "; ".join(failed[:3])
    if missing:
        return None, "not run: " + "; ".join(missing[:2])
    return True, f"{passed} passed"


@dataclass
class Measure:
    fn: object
    compares: bool = True    # returns a number compared with max/min/below (else a verdict)


def _gds_box(run: Run, cell: str):
    import klayout.db as kdb
    from ..tech import tech
    gds = run.repo / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        return None
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        return None
    layer = ly.find_layer(*tech().layers["prBoundary"])
    if layer is None:
        return None
    return kdb.Region(top.begin_shapes_rec(layer)).bbox(), tech().template


def m_sites(run: Run, cell: str | None, args: dict):
    cell = args.get("cell", cell)
    got = _gds_box(run, cell)
    if got is None:
        return None, "no build/gds/" + f"{cell}.gds in this run"
    box, t = got
    return box.width() / t.site_width, f"{box.width() / t.site_width:g} sites"


def m_row_template(run: Run, cell: str, args: dict):
    got = _gds_box(run, cell)
    if got is None:
        return None, "no build/gds/" + f"{cell}.gds in this run"
    box, t = got
    ok = (box.left, box.bottom) == (0, 0) and box.width() % t.site_width == 0 and box.height() % t.row_height == 0
    return ok, f"{box.width() / 1000:g} x {box.height() / 1000:g} um at ({box.left}, {box.bottom})"


def m_lef_macro(run: Run, cell: str, args: dict):
    from ..views.lef import parse_macros
    macros = parse_macros((run.repo / "library" / "gamma_tally.lef").read_text())
    return cell in macros, "in library/gamma_tally.lef" if cell in macros else "no MACRO"


def m_verilog_module(run: Run, cell: str, args: dict):
    # A regex and not Yosys: `read_verilog -specify` stops at the models' $width checks.
    text = (run.repo / "library" / "gamma_tally.v").read_text()
    m = re.search(rf"^module\s+{re.escape(cell)}\b(.*?)^endmodule", text, re.S | re.M)
    if not m:
        return False, "no module in library/gamma_tally.v"
    return "specify" in m.group(1), "module with specify" if "specify" in m.group(1) else "module without specify"


@lru_cache(maxsize=None)
def _liberty(path: Path):
    from ..views.characterize.libparse import parse
    return parse(path.read_text())


def _liberty_files(run: Run) -> list[Path]:
    return sorted((run.repo / "library").glob("gamma_tally_*.lib"))


def m_liberty_cell(run: Run, cell: str, args: dict):
    files = _liberty_files(run)
    missing = [f.name for f in files if not _liberty(f).find("cell", cell)]
    corners = {"typ", "slow"} - {f.name.split("_")[2] for f in files}
    ok = not missing and not corners and files
    why = ", ".join([f"not in {m}" for m in missing] + [f"no {c} Liberty" for c in sorted(corners)])
    return bool(ok), why or "typ and slow"


def m_input_pin_power(run: Run, cell: str, args: dict):
    typ = [f for f in _liberty_files(run) if "_typ_" in f.name]
    if not typ:
        return None, "no typ Liberty"
    groups = _liberty(typ[0]).find("cell", cell)
    if not groups:
        return False, "cell not in the typ Liberty"
    bare = [p.args[0] for p in groups[0].find("pin") if p.attrs.get("direction") == "input"
            and not p.find("internal_power")]
    return not bare, ("input pins without internal_power: " + " ".join(bare)) if bare else "every input pin"


def m_schematic_readable(run: Run, cell: str, args: dict):
    from .schematic import READABLE_SHARE, readability
    sch = run.repo / "cells" / cell / f"{cell}.sch"
    if not sch.is_file():
        return False, "no schematic"
    r = readability(sch)
    return r.readable, f"{100 * r.share:.0f} % of signal terminals drawn (least {100 * READABLE_SHARE:.0f} %)"


def m_symbol(run: Run, cell: str, args: dict):
    from .schematic import symbol_problems
    if not (run.repo / "cells" / cell / f"{cell}.sch").is_file():
        return False, "no schematic"
    problems = symbol_problems(cell, run.repo / "cells" / cell)
    return not problems, "; ".join(problems) or "pins are the ports"


def m_pcell(run: Run, cell: str, args: dict):
    from ..pcells import PCELLS
    d = run.repo / "cells" / cell / "definition.json"
    if not d.is_file():
        return False, "no definition.json"
    family = json.loads(d.read_text()).get("family")
    names = [n for n, cls in PCELLS.items() if getattr(cls, "family", None) == family]
    return bool(names), f"PCell {names[0]}" if names else f"no PCell draws family {family}"


def m_pcells_reinstantiated(run: Run, cell: str | None, args: dict):
    from ..pcells import PCELLS
    test = args["test"]
    status = {n: _tests(run, [f"{test}[{n}-*"])[0] for n in PCELLS}
    if all(v is None for v in status.values()):
        return None, "not run"
    missing = [n for n, v in status.items() if v is not True]
    return not missing, ("not re-instantiated: " + " ".join(missing)) if missing else f"all {len(PCELLS)} PCells"


def m_figure(run: Run, cell: str | None, args: dict):
    name = args["name"].format(cell=cell)
    if name not in run.figures:
        return None, f"figure {name} not recorded in this run"
    return run.figures[name], f"{run.figures[name]:.4g}"


def m_ci_minutes(run: Run, cell: str | None, args: dict):
    if "wall_s" not in run.ci:
        return None, "not measured (.ci/run measures it)"
    return run.ci["wall_s"] / 60, f"{run.ci['wall_s'] / 60:.1f} min"


MEASURES = {
    "sites": Measure(m_sites),
    "row_template": Measure(m_row_template, False),
    "lef_macro": Measure(m_lef_macro, False),
    "verilog_module": Measure(m_verilog_module, False),
    "liberty_cell": Measure(m_liberty_cell, False),
    "input_pin_power": Measure(m_input_pin_power, False),
    "schematic_readable": Measure(m_schematic_readable, False),
    "symbol": Measure(m_symbol, False),
    "pcell": Measure(m_pcell, False),
    "pcells_reinstantiated": Measure(m_pcells_reinstantiated, False),
    "figure": Measure(m_figure),
    "ci_minutes": Measure(m_ci_minutes),
}


# ---- evaluation ----------------------------------------------------------------------------
@dataclass
class Outcome:
    item: Item
    cell: str | None
    status: bool | None        # True met, False not met, None not measured in this run
    measured: str

    @property
    def key(self) -> str:
        return f"{self.item.id}[{self.cell}]" if self.cell else self.item.id

    @property
    def declared_met(self) -> bool:
        return self.cell not in self.item.unmet if self.cell else bool(self.item.met)


def _fill(value, cell):
    return value.format(cell=cell) if isinstance(value, str) and cell else value


def evaluate_one(item: Item, cell: str | None, run: Run) -> Outcome:
    verdicts: list[tuple[bool | None, str]] = []
    c = item.check
    if "none" in c:
        verdicts.append((False, f"no check yet: {c['none']}"))
    if "tests" in c:
        verdicts.append(_tests(run, [_fill(p, cell) for p in c["tests"]]))
    if "files" in c:
        missing = [p for p in (_fill(f, cell) for f in c["files"]) if not (run.repo / p).exists()]
        verdicts.append((not missing, ("missing " + ", ".join(missing)) if missing else "present"))
    if "measure" in c:
        m = MEASURES[c["measure"]]
        value, shown = m.fn(run, cell, {k: _fill(v, cell) for k, v in c.get("args", {}).items()})
        if value is None or not m.compares:
            verdicts.append((value, shown))
        else:
            ok = (value <= c["max"] if "max" in c else True) and (value >= c["min"] if "min" in c else True) \
                and (value < c["below"] if "below" in c else True)
            verdicts.append((ok, shown))
    if any(v is False for v, _ in verdicts):
        status = False
    elif any(v is None for v, _ in verdicts):
        status = None
    else:
        status = True
    shown = "; ".join(s for v, s in verdicts if v is not True) or "; ".join(s for _, s in verdicts)
    return Outcome(item, cell, status, shown)


def evaluate(targets: Targets, run: Run) -> list[Outcome]:
    out = []
    for item in targets.items:
        for cell in (targets.cells(item.for_each) if item.for_each else [None]):
            out.append(evaluate_one(item, cell, run))
    return out


def out_of_step(outcomes: list[Outcome]) -> list[str]:
    """Declarations that disagree with their checks in this run (both ways)."""
    bad = []
    for o in outcomes:
        if o.declared_met and o.status is not True:
            bad.append(f"{o.key} is marked met, but its check says: "
                       f"{'not measured in this run' if o.status is None else 'not met'} ({o.measured})")
        elif not o.declared_met and o.status is True:
            bad.append(f"{o.key} is marked unmet, but its check passes ({o.measured}): mark it met")
    return bad


def declared_unmet(targets: Targets) -> set[str]:
    """Row keys the list marks unmet: `id` of single rows, `id[cell]` of per-cell rows."""
    out = set()
    for item in targets.items:
        if item.for_each:
            out |= {f"{item.id}[{c}]" for c in item.unmet}
        elif not item.met:
            out.add(item.id)
    return out


def bad_skips(skips: dict[str, str], targets: Targets) -> list[str]:
    """Skipped tests ({node id: reason}) whose reason names no row the list marks unmet."""
    declared = declared_unmet(targets)
    bad = []
    for nodeid, reason in sorted(skips.items()):
        row = reason.split(":", 1)[0].removeprefix("unmet ").strip() if reason.startswith("unmet ") else None
        if row not in declared:
            bad.append(f"{nodeid}: {reason or 'no reason'}")
    return bad


def skip_unmet(row: str, why: str):
    """Skip a test that cannot run because `row` of the unmet list is not met (the row must
    exist and be marked unmet; tests/conftest.py fails any other skip)."""
    import pytest
    if row not in declared_unmet(load()):
        raise TargetsError(f"{row} is not a row that targets.toml marks unmet: a test may skip only for one")
    pytest.skip(f"unmet {row}: {why}")


# ---- the brief's rows ------------------------------------------------------------------------
def _norm(text: str) -> str:
    return " ".join(text.split())


def _sentences(text: str) -> list[str]:
    return [_norm(x) for x in re.split(r"(?<=\.)\s+(?=[A-Z])", _norm(text)) if x.strip()]


def brief_units(text: str) -> list[str]:
    """The brief's rows: in the requirements, every numbered item, bullet and sentence; each
    sentence of the phase-2 paragraph; every acceptance bullet; each clause of the CI
    paragraph and each planted damage of its list."""
    units = []
    paras = text.split("\n\n")
    section = None
    for para in paras:
        flat = _norm(para)
        if flat.startswith("Requirements, by priority"):
            section = "requirements"
            continue
        if flat.startswith(("Next release", "Acceptance", "CI must run", "Out of scope", "Only what lands",
                            "Preferred language", "Keep test inputs")):
            section = None
        if flat.startswith("Next release (phase 2)"):
            units += _sentences(flat)
        elif flat.startswith("Acceptance"):
            units += [_norm(m) for m in re.findall(r"^\s*-\s+(.*)$", para, re.M)]
        elif flat.startswith("CI must run this check"):
            body, _, damage = flat.partition("CI also damages copies (")
            units += [_norm(u) for u in re.split(r";|(?<=\.)\s", body.split(":", 1)[1]) if len(_norm(u)) > 3]
            faults, _, rest = damage.partition("), each of which must be caught")
            units += [_norm(u) for u in faults.split(", ")]
            units += [_norm(u) for u in rest.split(", and ") if len(_norm(u)) > 3]
        elif section == "requirements":
            for line in para.splitlines():
                m = re.match(r"^\s*(?:-|\d+\.)\s+(.*)$", line)
                units += [_norm(m.group(1))] if m else _sentences(line)
    return [u for u in units if u]


def uncovered(targets: Targets, brief_text: str) -> list[str]:
    """Brief rows that no item and no context entry quotes (a quote must be part of the row)."""
    quotes = [_norm(q) for i in targets.items for q in i.brief] + [_norm(c["brief"]) for c in targets.context]
    return [u for u in brief_units(brief_text) if not any(q and q in u for q in quotes)]


def misquoted(targets: Targets, brief_text: str) -> list[str]:
    """Quotes that are not text of the brief."""
    text = _norm(brief_text)
    out = [f"{i.id}: {q!r}" for i in targets.items for q in i.brief if _norm(q) not in text]
    out += [f"context: {c.get('brief')!r}" for c in targets.context
            if not c.get("why") or _norm(c.get("brief", "")) not in text]
    return out


def missing_cells(targets: Targets, brief_text: str, cells_dir: Path) -> list[str]:
    """Cells of the brief or of cells/ that the roster leaves out."""
    roster = set(targets.cells("cells"))
    named = set(re.findall(r"\bgt_[a-z0-9]+_\d+\b", brief_text))
    built = {p.parent.name for p in cells_dir.glob("*/definition.json")}
    return sorted((named | built) - roster)


# ---- printing ------------------------------------------------------------------------------
def unmet_table(outcomes: list[Outcome]) -> list[str]:
    """The unmet rows, grouped by item: the item, then each cell (or the row) with its target
    and the figure measured in this run."""
    rows = [o for o in outcomes if o.status is not True]
    lines = [f"unmet list: {len(rows)} of {len(outcomes)} rows of targets.toml not met"]
    if not rows:
        return lines + ["(empty: every row is met)"]
    by_item: dict[str, list[Outcome]] = {}
    for o in rows:
        by_item.setdefault(o.item.id, []).append(o)
    for group in by_item.values():
        item = group[0].item
        lines += ["", f"{item.id} ({item.kind}, {item.source}): {item.what}"]
        if item.note:
            lines.append(f"    note: {item.note}")
        for o in group:
            measured = ("not measured in this run: " if o.status is None else "") + o.measured
            if item.last_report:
                measured += f" (last report: {item.last_report})"
            lines.append(f"    {o.cell or '-':14} target {item.target_text():7} measured {measured}")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--targets", type=Path, default=TARGETS)
    ap.add_argument("--results", type=Path, default=RESULTS, help="test outcomes (tests/conftest.py writes them)")
    ap.add_argument("--ci", type=Path, default=CI_TIMES, help="CI's wall time (.ci/run writes it)")
    ap.add_argument("--out", type=Path, default=REPO / "build" / "reports" / "unmet.md")
    ap.add_argument("--check-marks", action="store_true",
                    help="exit 1 if a row's met/unmet mark disagrees with its check (CI, after the full suite)")
    ap.add_argument("--release", action="store_true", help="exit 1 while any row is unmet (no release tag)")
    a = ap.parse_args(argv)
    try:
        targets = load(a.targets)
    except TargetsError as exc:
        print(f"targets: {exc}", file=sys.stderr)
        return 2
    outcomes = evaluate(targets, Run.read(a.results, a.ci))
    lines = unmet_table(outcomes)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    status = 0
    if a.check_marks:
        bad = out_of_step(outcomes)
        brief = BRIEF.read_text() if BRIEF.is_file() else None
        if brief is None:
            bad.append(f"{BRIEF} missing: cannot check that the list covers the brief")
        else:
            bad += [f"brief row not in targets.toml: {u}" for u in uncovered(targets, brief)]
            bad += [f"not a quote of the brief: {q}" for q in misquoted(targets, brief)]
            bad += [f"cell missing from [cells]: {c}" for c in missing_cells(targets, brief, REPO / "cells")]
        for b in bad:
            print(f"OUT OF STEP: {b}")
        status = 1 if bad else 0
    if a.release and any(o.status is not True for o in outcomes):
        print("release refused: the unmet list holds rows")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
