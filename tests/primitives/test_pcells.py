"""The gamma_tally KLayout library: every PCell re-instantiated from parameter strings
draws exactly what its drawing function draws, in Python and inside `klayout -zz`."""
import os
from pathlib import Path

import klayout.db as kdb
import pytest

from gamma_tally import pcells
from gamma_tally.build import definitions, make_layout
from gamma_tally.runs import run_guarded
from gamma_tally.tech import kit_root

REPO = Path(__file__).resolve().parents[2]

# Parameters as a user types them (strings), per PCell.
CASES = {
    "gt_mos_stack": [
        {"mos": "nmos", "fingers": "1", "w": "0.3", "l": "0.13", "shared": "true", "gate_contact": "top",
         "guard_ring": "false"},
        {"mos": "pmos", "fingers": "32", "w": "10", "l": "10", "shared": "false", "gate_contact": "bottom",
         "guard_ring": "true"},
        {"mos": "nmos", "fingers": "3", "w": "0.74", "l": "0.13", "shared": "true", "gate_contact": "none",
         "guard_ring": "true"},
    ],
    "gt_tap_strip": [{"kind": "ptap", "length": "0.3"}, {"kind": "ntap", "length": "4.8"}],
    "gt_row_frame": [{"width": "0.48"}, {"width": "9.6"}],
    "gt_pin_stub": [{"label": "SI", "track": "4", "width": "0.32", "height": "0.3"}],
    "gt_fill": [{"sites": "1"}, {"sites": "8"}],
    "gt_ckbuf": [{"fingers": "4", "wn": "0.6", "wp": "1.2", "l": "0.13"},
                 {"fingers": "2", "wn": "0.5", "wp": "1.0", "l": "0.15"}],
    "gt_tsbuf": [{"wn": "0.72", "wp": "0.96", "l": "0.13"}],
    "gt_cfglat": [{"wn": "0.42", "wp": "0.64", "l": "0.13"}],
    "gt_flop": [{"flop": "gt_lfsrb_1"}],
    "gt_flop_template": [{"flop_template": "gt_tffr_1"}],
    "gt_ringed": [{"ringed": "gt_cfglatd_1"}],
}


def typed(decl, strings):
    """Convert parameter strings to the PCell's declared types."""
    conv = {kdb.PCellParameterDeclaration.TypeInt: int, kdb.PCellParameterDeclaration.TypeDouble: float,
            kdb.PCellParameterDeclaration.TypeString: str,
            kdb.PCellParameterDeclaration.TypeBoolean: lambda s: s.lower() == "true"}
    out = {}
    for p in decl.get_parameters():
        if p.name in strings:
            out[p.name] = conv[p.type](strings[p.name])
    assert set(out) == set(strings), f"unknown parameters {set(strings) - set(out)}"
    return out


def flat_region(layout, cell, layer):
    li = layout.find_layer(*layer)
    return kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()


def test_library_registered():
    lib = pcells.register()
    assert kdb.Library.library_by_name("gamma_tally") is not None
    assert sorted(lib.layout().pcell_names()) == sorted(pcells.PCELLS)
    assert pcells.register() is lib  # once per process


@pytest.mark.parametrize("name,strings", [(n, s) for n, cases in CASES.items() for s in cases])
def test_reinstantiate_from_strings(name, strings):
    lib = pcells.register()
    decl = lib.layout().pcell_declaration(name)
    params = typed(decl, strings)
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(name, "gamma_tally", params)
    assert cell is not None and not cell.bbox().empty()
    # the same drawing, straight from the drawing code: a direct PCell produce on a fresh layout
    ref = kdb.Layout()
    ref.dbu = 0.001
    ref_cell = ref.create_cell("ref")
    pc = pcells.PCELLS[name]()
    values = [params.get(p.name, p.default) for p in pc.get_parameters()]
    pc.produce(ref, [ref.layer(*l) for l in []], values, ref_cell)
    for layer in set(pcells.tech().layers.values()):
        a, b = flat_region(ly, cell, layer), flat_region(ref, ref_cell, layer)
        assert (a ^ b).is_empty(), f"{name} {strings}: layer {layer} differs"
    # the parameters survive the round trip through the instance
    got = cell.pcell_parameters_by_name()
    for k, v in params.items():
        assert got[k] == v


def test_cell_pcells_equal_generated_cells():
    """gt_ckbuf with the defaults draws the same shapes as the built gt_ckbuf_4."""
    lib = pcells.register()
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("gt_ckbuf", "gamma_tally", {"fingers": 4})
    built = make_layout("gt_ckbuf_4", "ckbuf", {"fingers": 4})
    for layer in set(pcells.tech().layers.values()):
        assert (flat_region(ly, cell, layer) ^ flat_region(built, built.top_cell(), layer)).is_empty()


def test_flop_pcell_equals_built_cell():
    """gt_flop with flop=gt_lfsrb_1 draws the shapes the build writes for gt_lfsrb_1."""
    lib = pcells.register()
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("gt_flop", "gamma_tally", {"flop": "gt_lfsrb_1"})
    d = definitions()["gt_lfsrb_1"]
    built = make_layout("gt_lfsrb_1", "flop", d["parameters"])
    for layer in set(pcells.tech().layers.values()):
        assert (flat_region(ly, cell, layer) ^ flat_region(built, built.top_cell(), layer)).is_empty()


def test_flop_template_pcell_equals_built_cell():
    """gt_flop_template with flop_template=gt_tffr_1 draws the shapes the build writes for
    gt_tffr_1."""
    pcells.register()
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("gt_flop_template", "gamma_tally", {"flop_template": "gt_tffr_1"})
    d = definitions()["gt_tffr_1"]
    assert d["family"] == "flop_template"
    built = make_layout("gt_tffr_1", "flop_template", d["parameters"])
    assert not built.top_cell().bbox().empty()
    for layer in set(pcells.tech().layers.values()):
        assert (flat_region(ly, cell, layer) ^ flat_region(built, built.top_cell(), layer)).is_empty()


def test_ringed_pcell_equals_built_cell():
    """gt_ringed with ringed=gt_cfglatd_1 draws the shapes the build writes for gt_cfglatd_1."""
    pcells.register()
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("gt_ringed", "gamma_tally", {"ringed": "gt_cfglatd_1"})
    built = make_layout("gt_cfglatd_1", "ringed", definitions()["gt_cfglatd_1"]["parameters"])
    for layer in set(pcells.tech().layers.values()):
        assert (flat_region(ly, cell, layer) ^ flat_region(built, built.top_cell(), layer)).is_empty()


def test_bad_parameter_gives_empty_cell():
    pcells.register()
    ly = kdb.Layout()
    cell = ly.create_cell("gt_mos_stack", "gamma_tally", {"fingers": 0})
    # KLayout keeps an error marker in the variant; no shape of the kit's layers is drawn
    for layer in set(pcells.tech().layers.values()):
        assert flat_region(ly, cell, layer).is_empty(), layer


@pytest.mark.tools("klayout", "kit")
def test_loads_in_klayout_batch(tmp_path):
    script = tmp_path / "load.py"
    script.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(REPO)!r})\n"
        "import klayout.db as kdb\n"
        "from gamma_tally.pcells import register\n"
        "register()\n"
        "ly = kdb.Layout(); ly.dbu = 0.001\n"
        "c = ly.create_cell('gt_ckbuf', 'gamma_tally', {'fingers': 4})\n"
        "print('BBOX', c.bbox())\n")
    env = dict(os.environ, KLAYOUT_PATH=str(kit_root() / "libs.tech" / "klayout"))
    out = run_guarded(["klayout", "-zz", "-r", str(script)], tool="klayout -zz (PCell script)", guard_s=120,
                      capture_output=True, text=True, env=env)
    assert out.returncode == 0, out.stderr
    assert "BBOX (-240,-220;4080,4170)" in out.stdout
