"""Write library/gamma_tally_<corner>.lib from the extracted netlists (build/pex).

    python3 -m gamma_tally.views.characterize [CELL ...] [--corner typ] [--corner slow]
        [--pex build/pex] [--gds build/gds] [--out library] [--force]

All cells with a "liberty" section in cells/<cell>/definition.json by default. Every
corner's file is written to a temporary name and renamed only when complete, with its
hash manifest (<file>.hashes.json, manifest.py): cells whose inputs are unchanged since
the committed file was written are copied from it, the others characterized (--force:
all). A stale manifest is ignored for the cells it does not match.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

from ...build import CELLS_DIR, REPO
from . import manifest
from .engine import CellRef
from .kit import KitError, corner as get_corner, grids
from .liberty import Writer
from .logic import SpecError
from .run import characterize
from .spec import parse
from .spice import SimError

DEFAULT_CORNERS = ("typ", "slow")


def cell_area(gds: Path, cell: str) -> float:
    """Area (um2) of the cell's prBoundary (189/4, or 189/0)."""
    import klayout.db as kdb
    if not gds.is_file():
        raise SpecError(f"layout not found: {gds} (run make gds)")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise SpecError(f"{gds}: no cell {cell}")
    for dt in (4, 0):
        li = ly.find_layer(189, dt)
        if li is not None:
            box = top.dbbox_per_layer(li)
            if not box.empty():
                return round(box.width() * box.height(), 6)
    raise SpecError(f"{gds}: {cell} has no prBoundary (189/4 or 189/0)")


def load_cells(names, cells_dir: Path, pex_dir: Path, gds_dir: Path):
    """[(name, definition text, netlist, area)] for the named cells (all with a liberty section)."""
    found = {}
    for p in sorted(cells_dir.glob("*/definition.json")):
        d = json.loads(p.read_text())
        found[d["name"]] = (p, d)
    names = names or [n for n, (_, d) in found.items() if "liberty" in d]
    out = []
    for n in names:
        if n not in found:
            raise SpecError(f"no cell {n} in {cells_dir}")
        p, d = found[n]
        spec = parse(d, str(p))          # errors name the file and key
        net = pex_dir / f"{n}_pex.spice"
        if not spec.filler and not net.is_file():
            raise SpecError(f"{net} missing: extract the cell first (make pex)")
        out.append((n, p.read_text(), net, cell_area(gds_dir / f"{n}.gds", n)))
    return out


def gate(cells, corners, lib_dir: Path | list[Path] | None, lib: str = "gamma_tally"):
    """({(cell, corner): inputs hash}, {(cell, corner): reusable group text}) against the
    Liberty files and manifests in lib_dir (a folder, or several searched in order: e.g. the
    library of another checkout whose cells were characterized there; None: nothing reusable)."""
    dirs = [] if lib_dir is None else [lib_dir] if isinstance(lib_dir, Path) else list(lib_dir)
    hashes, reused = {}, {}
    for c in corners:
        olds = [manifest.load(d / f"{get_corner(c).library_name(lib)}.lib") for d in dirs]
        for n, text, net, area in cells:
            h = hashes[(n, c)] = manifest.input_hash(n, text, net, area, c)
            for old in olds:
                if n in old and old[n][0] == h:
                    reused[(n, c)] = old[n][1]
                    break
    return hashes, reused


def write_libraries(cells, corners, out_dir: Path, lib: str = "gamma_tally", comment: str = "",
                    reuse_from: Path | None = None, hashes_out: bool = False, log=sys.stderr) -> list[Path]:
    """Write <lib>_<corner>.lib for each corner (and, with reuse_from, its hash manifest).

    reuse_from: folder (or folders, searched in order) of earlier Liberty files with their manifests (manifest.py): a cell
    whose inputs hash as recorded there, and whose recorded group is intact, is copied
    instead of characterized. None: characterize every cell (benchmark, anchor).
    hashes_out (implied by reuse_from): write the manifest beside each Liberty file."""
    hashes_out = hashes_out or reuse_from is not None
    libname = {c: get_corner(c).library_name(lib) for c in corners}
    hashes, reused = gate(cells, corners, reuse_from, lib) if hashes_out else ({}, {})
    refs = {(n, c): CellRef(n, text, str(net.resolve()), c)
            for n, text, net, _ in cells for c in corners if (n, c) not in reused}
    if reuse_from and log:
        print(f"hash gate: {len(reused)} cell-corner(s) unchanged, {len(refs)} to characterize"
              + (f" ({', '.join(f'{n} {c}' for n, c in sorted(refs))})" if refs else ""), file=log)
    results = characterize(list(refs.values()), log=log) if refs else {}
    paths = []
    out_dir.mkdir(parents=True, exist_ok=True)
    for c in corners:
        corner = get_corner(c)
        w = Writer(corner, grids(c), lib)
        w.header(comment or f"{corner.library_name(lib)}: generated by gamma_tally.views.characterize; do not edit")
        entries = {}
        for n, _, _, area in sorted(cells):
            group = reused.get((n, c)) or w.cell_text(results[refs[(n, c)]], area)
            w.raw(group)
            entries[n] = (hashes.get((n, c)), group)
        path = out_dir / f"{libname[c]}.lib"
        tmp = out_dir / f".{path.name}.tmp"
        tmp.write_text(w.text())
        if hashes_out:
            mp = manifest.path_for(path)
            mtmp = out_dir / f".{mp.name}.tmp"
            mtmp.write_text(manifest.text(entries))
            os.replace(mtmp, mp)
        os.replace(tmp, path)
        paths.append(path)
    return paths


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", action="append", help="typ, slow, fast (default: typ and slow)")
    ap.add_argument("--pex", default=str(REPO / "build" / "pex"))
    ap.add_argument("--gds", default=str(REPO / "build" / "gds"))
    ap.add_argument("--out", default=str(REPO / "library"))
    ap.add_argument("--reuse", action="append", default=[],
                    help="another library folder whose intact groups with matching input hashes are "
                         "copied too (after --out's)")
    ap.add_argument("--force", action="store_true",
                    help="characterize every cell (default: reuse cells whose inputs hash as in the --out manifests)")
    a = ap.parse_args(argv)
    t0, c0 = time.time(), os.times()
    try:
        corners = a.corner or list(DEFAULT_CORNERS)
        for c in corners:
            get_corner(c)
        cells = load_cells(a.cells, CELLS_DIR, Path(a.pex), Path(a.gds))
        for p in write_libraries(cells, corners, Path(a.out), reuse_from=None if a.force else [Path(a.out), *map(Path, a.reuse)],
                                 hashes_out=True):
            print(p)
    except (SpecError, KitError, SimError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    c1 = os.times()
    cpu = (c1.children_user + c1.children_system + c1.user + c1.system) - (c0.children_user + c0.children_system + c0.user + c0.system)
    print(f"wall {time.time() - t0:.1f} s, cpu {cpu:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
