"""Extract every cell that has a liberty section: build/gds/<cell>.gds -> build/pex/.

    python3 -m gamma_tally.views.characterize.pex [CELL ...] [--gds build/gds] [--out build/pex]
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ...build import CELLS_DIR, REPO
from ..extract import ExtractionError, extract


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds", default=str(REPO / "build" / "gds"))
    ap.add_argument("--out", default=str(REPO / "build" / "pex"))
    a = ap.parse_args(argv)
    defs = {json.loads(p.read_text())["name"]: json.loads(p.read_text()) for p in sorted(CELLS_DIR.glob("*/definition.json"))}
    names = a.cells or [n for n, d in defs.items() if "liberty" in d]
    for n in names:
        if n not in defs:
            print(f"error: no cell {n}", file=sys.stderr)
            return 1
        filler = bool(defs[n].get("liberty", {}).get("filler"))
        try:
            print(extract(Path(a.gds) / f"{n}.gds", n, Path(a.out), expect_devices=not filler))
        except ExtractionError as exc:
            print(f"error: {exc}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
