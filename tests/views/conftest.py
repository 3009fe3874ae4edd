"""Fixtures for the views tests: library GDS and kit cells written into tmp folders."""
from pathlib import Path

import klayout.db as kdb
import pytest

from gamma_tally.build import definitions, write_cell
from gamma_tally.tech import kit_root
from gamma_tally.views.extract import extract

KIT_REF = kit_root() / "libs.ref" / "sg13g2_stdcell"


@pytest.fixture(scope="session")
def lib_gds(tmp_path_factory):
    """Every library cell generated afresh: {cell: gds path} (all in one folder)."""
    out = tmp_path_factory.mktemp("gds")
    return {name: write_cell(name, out) for name in sorted(definitions())}


def copy_kit_cell(name, out):
    """Kit cell `name` (with hierarchy) as the only top cell of GDS `out`."""
    src = kdb.Layout()
    src.read(str(KIT_REF / "gds" / "sg13g2_stdcell.gds"))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    ly.create_cell(name).copy_tree(src.cell(name))
    ly.write(str(out))
    return Path(out)


@pytest.fixture(scope="session")
def kit_cell(tmp_path_factory):
    """kit_cell(name) -> (gds, extracted netlist) of a kit cell, cached for the session."""
    root = tmp_path_factory.mktemp("kit")
    cache = {}

    def get(name):
        if name not in cache:
            gds = copy_kit_cell(name, root / f"{name}.gds")
            cache[name] = (gds, extract(gds, name, root))
        return cache[name]
    return get


@pytest.fixture(scope="session")
def kit_lef_macro():
    """kit_lef_macro(name) -> the MACRO block of kit cell `name` in the kit's LEF."""
    text = (KIT_REF / "lef" / "sg13g2_stdcell.lef").read_text()

    def get(name):
        start = text.index(f"MACRO {name}\n")
        return text[start:text.index(f"END {name}\n", start)]
    return get
