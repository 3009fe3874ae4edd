"""Pixel and column cells (issue 5): schematics drawn from gamma_tally.pixel, hand-placed
layouts (drivers, latches families) checked against their rules and as PCells."""
import json

import klayout.db as kdb
import pytest

from gamma_tally import pcells, pixel
from gamma_tally.build import CELLS_DIR, make_layout
from gamma_tally.cells import drivers, latches
from gamma_tally.primitives import Canvas, ParameterError

CELLS = {"gt_tsbuf_2": ("gt_tsbuf", "tsbuf"), "gt_cfglat_1": ("gt_cfglat", "cfglat")}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_schematic_is_drawn_from_the_device_list(name):
    assert (CELLS_DIR / name / f"{name}.sch").read_text() == pixel.CELLS[name]().sch()


@pytest.mark.parametrize("name", sorted(CELLS))
def test_pcell_defaults_equal_the_built_cell(name):
    pcell, family = CELLS[name]
    pcells.register()
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(pcell, "gamma_tally", {})
    params = json.loads((CELLS_DIR / name / "definition.json").read_text())["parameters"]
    built = make_layout(name, family, params)
    for layer in set(pcells.tech().layers.values()):
        a = kdb.Region(cell.begin_shapes_rec(ly.layer(*layer)))
        b = kdb.Region(built.top_cell().begin_shapes_rec(built.layer(*layer)))
        assert (a ^ b).is_empty(), f"{name}: layer {layer} differs"


@pytest.mark.parametrize("fn,kw,message", [
    (drivers.tsbuf, {"wn": 0.9, "wp": 0.96}, "no room for 3 Metal1 tracks"),
    (drivers.tsbuf, {"wn": 0.72, "wp": 1.3}, "NW.c"),
    (latches.cfglat, {"wn": 0.74, "wp": 1.12}, "too little room"),
    (latches.cfglat, {"wn": 0.42, "wp": 0.64, "l": 0.05}, "Gat.a"),
])
def test_bad_widths_are_refused(fn, kw, message):
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("x")
    with pytest.raises(ParameterError, match=message):
        fn(Canvas(cell), **kw)
