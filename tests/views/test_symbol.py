"""xschem symbols (gamma_tally.views.symbol): committed equal to regenerated, pins equal to the
schematic's ports, and a user's schematic that places every symbol netlists as calls of the
cells' subcircuits with the cells' own transistors below."""
import os
import re
from pathlib import Path

import pytest

from gamma_tally.runs import run_guarded
from gamma_tally.tech import kit_root
from gamma_tally.verify.schematic import read_symbol, schematic_ports, symbol_problems
from gamma_tally.views import symbol

REPO = Path(__file__).resolve().parents[2]
CELLS = symbol.cell_names()
PORT = {"in": "ipin", "out": "opin", "inout": "iopin"}


def test_committed_symbols_equal_regenerated():
    for path, text in symbol.generate(CELLS).items():
        assert path.is_file(), f"{path} missing: run make symbols"
        assert path.read_text() == text, f"{path} differs from its schematic's ports: run make symbols"


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_pins_are_the_ports(cell):
    assert symbol_problems(cell, REPO / "cells" / cell) == []
    pins = [p.name for p in read_symbol(REPO / "cells" / cell / f"{cell}.sym")]
    assert pins == list(schematic_ports(REPO / "cells" / cell / f"{cell}.sch"))


def test_symbol_of_a_cell_without_schematic_is_refused(tmp_path):
    (tmp_path / "gt_x_1").mkdir()
    with pytest.raises(symbol.SymbolError, match="gt_x_1: no schematic"):
        symbol.symbol_text("gt_x_1", tmp_path)


@pytest.mark.tools("xschem", "kit")
def test_a_schematic_placing_every_symbol_netlists_the_cells(tmp_path):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for k, cell in enumerate(CELLS):
        y = 400 * k
        lines.append(f"C {{{cell}/{cell}.sym}} 0 {y} 0 0 {{name=x{k}}}")
        for p in read_symbol(REPO / "cells" / cell / f"{cell}.sym"):
            lines.append(f"C {{devices/{PORT[p.direction]}.sym}} {p.x:g} {y + p.y:g} 0 0 "
                         f"{{name=p{k}_{p.name} lab=c{k}_{p.name}}}")
    tb = tmp_path / "every_symbol.sch"
    tb.write_text("\n".join(lines) + "\n")
    home = tmp_path / "home"
    home.mkdir()
    rc = kit_root() / "libs.tech" / "xschem" / "xschemrc"
    env = {"HOME": str(home), "PATH": os.environ["PATH"], "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit_root().parent)}
    proc = run_guarded(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl",
                        f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{REPO / 'cells'}",
                        "-o", str(tmp_path), "-N", "every_symbol.spice", str(tb)],
                       tool="xschem (netlist of every symbol)", guard_s=300, cwd=tmp_path, env=env,
                       capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    text = (tmp_path / "every_symbol.spice").read_text()
    for k, cell in enumerate(CELLS):
        ports = list(schematic_ports(REPO / "cells" / cell / f"{cell}.sch"))
        call = f"x{k} " + " ".join(f"c{k}_{p}" for p in ports) + f" {cell}"
        assert call in text.splitlines(), (cell, call)
        sub = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
        assert sub and sub.group(1).split() == ports, cell
    devices = sum(1 for ln in text.splitlines() if "sg13_lv_" in ln)
    assert devices > 300
