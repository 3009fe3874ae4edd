"""Flop template (family flop_template, gamma_tally/cells/flop_template.py): flops drawn
from a hand floorplan (cells/<cell>/floorplan.txt) on the stick grid, Metal1 and poly only.

- builds: every template cell builds from its definition within its max_sites (and the
  issue's must-reach width), with no shape on Metal2 or Via1;
- canonical form: each committed floorplan is exactly what gamma_tally.stickroute.render
  writes for it after complete() (the implied Metal1 already written, rows in order);
- refusals: the real gt_tffr_1 floorplan, edited in the test, is refused with a
  ParameterError naming the problem by the one check that owns the rule (the template's
  functions called in draw()'s order) and by the family function on a fresh cell, which
  then holds nothing;
- limits: each rule just at its limit (drawn) and just past it (refused).

The family function reads cells/<cell>/floorplan.txt and the schematic beside it; the
refusal tests give it a copy of gt_tffr_1's folder (schematic and edited floorplan) in a
temporary folder (flop_template.CELLS_DIR patched for the test).
"""
import re
import shutil

import klayout.db as kdb
import pytest

from gamma_tally import stickroute
from gamma_tally.assembler import read_netlist
from gamma_tally.build import CELLS_DIR, definitions, make_layout
from gamma_tally.cells import flop_template as ft
from gamma_tally.netlist import lvs_netlist
from gamma_tally.primitives import Canvas, ParameterError
from gamma_tally.tech import tech
from gamma_tally.views import access

pytestmark = pytest.mark.tools("xschem", "kit")

TEMPLATE = sorted(n for n, d in definitions().items() if d["family"] == "flop_template")
CELL = "gt_tffr_1"
MUST = {"gt_tffr_1": 30}  # the must-reach width in sites (was in test_flops.py)
TEXT = ft.floorplan_path(CELL).read_text()
MAX_SITES = definitions()[CELL]["parameters"]["max_sites"]


# ---- helpers ---------------------------------------------------------------------------

def _sites(ly: kdb.Layout) -> int:
    """The cell's width in sites: its prBoundary (wells and implants reach past it)."""
    boundary = ly.layer(*tech().layers["prBoundary"])
    return ly.top_cell().bbox_per_layer(boundary).width() // tech().template.site_width


def _drawn(ly: kdb.Layout) -> list[str]:
    """What a layout made by _fresh() holds: one line per layer with shapes in its cell,
    and every other cell (none before drawing)."""
    cell = ly.cell(CELL)
    out = [f"{ly.get_info(li)}: {cell.shapes(li).size()} shape(s)" for li in ly.layer_indexes()
           if not cell.shapes(li).is_empty()]
    return out + [f"cell {c.name}" for c in ly.each_cell() if c.name != CELL]


def _fresh() -> kdb.Layout:
    """A new layout holding one empty cell gt_tffr_1 (its top cell)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.create_cell(CELL)
    return ly


def _empty(ly: kdb.Layout) -> bool:
    return ly.cells() == 1 and ly.top_cell().is_empty() and _drawn(ly) == []


def _offset(block: str) -> int:
    """The cell column of `block`'s first column in the committed floorplan."""
    return next(x for name, x, _ in ft.read_floorplan(TEXT).blocks if name == block)


def _width(block: str) -> int:
    return next(w for name, _, w in ft.read_floorplan(TEXT).blocks if name == block)


def _rows(text: str, block: str, level: str, layer: str, change) -> str:
    """`text` with the chars of row `level layer` of `block` replaced by change(chars)."""
    out, current, hits = [], None, 0
    for line in text.splitlines():
        m = re.match(r"^\[(\w+)\]$", line.strip())
        if m:
            current = m.group(1)
        m = re.match(rf"^({level}\s+{layer} \|)(.*)\|$", line)
        if current == block and m:
            line = m.group(1) + change(m.group(2)) + "|"
            hits += 1
        out.append(line)
    assert hits == 1, f"no single {level} {layer} row in block {block}"
    return "\n".join(out) + "\n"


def edit(text: str, block: str, level: str, layer: str, col: int, old: str, new: str) -> str:
    """`text` with the char at block column `col` of row `level layer` of `block` changed
    from `old` (checked: the committed floorplan has it) to `new`."""
    def change(chars):
        assert chars[col] == old, f"{block} {level} {layer} column {col} is {chars[col]!r}, expected {old!r}"
        return chars[:col] + new + chars[col + 1:]
    return _rows(text, block, level, layer, change)


def _swap_blocks(text: str, a: str, b: str) -> str:
    assert f"[{a}]" in text and f"[{b}]" in text
    return text.replace(f"[{a}]", "[@]").replace(f"[{b}]", f"[{a}]").replace("[@]", f"[{b}]")


def _drop_block(text: str, name: str) -> str:
    out = re.sub(rf"^\[{name}\]\n(?:.+\n)*", "", text, flags=re.M)
    assert out != text
    return out


def _pins(text: str, change) -> str:
    m = re.search(r"^pins:(.*)$", text, re.M)
    return text[:m.start()] + "pins: " + " ".join(change(m.group(1).split())) + text[m.end():]


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    """gt_tffr_1's schematic devices (one per finger), as flop_template reads them."""
    net = lvs_netlist(CELLS_DIR / CELL / f"{CELL}.sch", tmp_path_factory.mktemp("netlist"))
    return read_netlist(net, CELL)[1]


def _frame(fingers: dict) -> ft.Frame:
    """The frame draw() derives: narrowest NMOS/PMOS fingers, the one gate length."""
    (l,) = {d.l for d in fingers.values()}
    return ft.frame(min(d.w for (r, _), d in fingers.items() if r == "N"),
                    min(d.w for (r, _), d in fingers.items() if r == "P"), l)


def stages(text: str, devices) -> tuple:
    """The template's checks one at a time, in draw()'s order: (stage that raised, its
    message), or (None, None) when every check passes."""
    stage = "read"
    try:
        fp = ft.read_floorplan(text)
        stage = "match"
        fingers = ft.match_schematic(fp, devices)
        stage = "complete"
        ft.complete(fp)
        stage = "spacing"
        ft.check_spacing(fp)
        stage = "connected"
        ft.check_connected(fp)
        stage = "poly"
        ft.check_poly(fp, fingers, _frame(fingers))
    except ParameterError as exc:
        return stage, str(exc)
    return None, None


@pytest.fixture
def family(tmp_path, monkeypatch):
    """run(text, max_sites) -> (layout, error): the family function flop_template on a
    fresh cell, reading `text` as gt_tffr_1's floorplan (from a copy of its folder)."""
    cells = tmp_path / "cells"
    own = cells / CELL
    own.mkdir(parents=True)
    shutil.copy(CELLS_DIR / CELL / f"{CELL}.sch", own)
    monkeypatch.setattr(ft, "CELLS_DIR", cells)

    def run(text: str, max_sites: int = MAX_SITES):
        (own / "floorplan.txt").write_text(text)
        ly = _fresh()
        try:
            ft.flop_template(Canvas(ly.top_cell()), max_sites)
        except ParameterError as exc:
            return ly, str(exc)
        return ly, None
    return run


# ---- builds ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    """Each template cell built from its definition (gamma_tally.build.make_layout)."""
    return {n: make_layout(n, "flop_template", definitions()[n]["parameters"]) for n in TEMPLATE}


def test_template_cells():
    """gt_tffr_1 is drawn on the template: no assembler placement, only its budget, and a
    committed floorplan; so is every cell of the family."""
    assert CELL in TEMPLATE
    for name in TEMPLATE:
        assert set(definitions()[name]["parameters"]) == {"max_sites"}, name
        assert ft.floorplan_path(name).is_file(), name


@pytest.mark.parametrize("name", TEMPLATE)
def test_builds_within_max_sites(name, built):
    ly = built[name]
    assert ly.top_cell().name == name and not ly.top_cell().bbox().empty()
    max_sites = definitions()[name]["parameters"]["max_sites"]
    assert max_sites <= MUST.get(name, 10 ** 6), (name, max_sites)
    assert _sites(ly) <= max_sites, (name, _sites(ly))


@pytest.mark.parametrize("name", TEMPLATE)
def test_no_metal2_or_via1(name, built, tmp_path):
    """Metal1 and poly only: the GDS of the built cell has nothing on Metal2 or Via1; the
    same GDS with one Metal2 box planted is reported (the check sees the layer)."""
    gds = tmp_path / f"{name}.gds"
    built[name].write(str(gds))
    assert access.gds_router_layers(gds, name) == []
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(*tech().layers["Metal2"])).insert(kdb.Box(0, 0, 200, 200))
    planted = tmp_path / "planted.gds"
    ly.write(str(planted))
    found = access.gds_router_layers(planted, name)
    assert len(found) == 1 and "1 shape(s) on Metal2" in found[0], found


# ---- canonical form --------------------------------------------------------------------

@pytest.mark.parametrize("name", TEMPLATE)
def test_floorplan_is_canonical(name):
    """The committed floorplan (its comment lines aside) is what stickroute.render writes
    for it after complete(): the implied Metal1 is written out, rows are in render's order,
    empty rows left out; so what the build reads is what the designer sees."""
    text = ft.floorplan_path(name).read_text()
    body = "".join(line + "\n" for line in text.splitlines() if not line.startswith("#"))
    fp = ft.read_floorplan(text)
    before = {k: list(v) for k, v in fp.grid.items()}
    ft.complete(fp)
    assert fp.grid == before, "complete() adds Metal1 the floorplan does not show"
    assert stickroute.render(fp) == body
    again = ft.read_floorplan(stickroute.render(fp))
    assert again.grid == fp.grid and again.blocks == fp.blocks and again.nets == fp.nets


def test_canonical_check_sees_a_missing_implied_node():
    """Planted: a contact's Metal1 left out of the text is added back by complete(), so the
    comparison above fails for it."""
    bad = edit(TEXT, "output", "N", "m1", 1, "q", ".")
    fp = ft.read_floorplan(bad)
    ft.complete(fp)
    assert stickroute.render(fp) != "".join(l + "\n" for l in bad.splitlines() if not l.startswith("#"))


# ---- refusals --------------------------------------------------------------------------

OUT = _offset("output")
SLAVE = _offset("slave")

# id: (edited text, the check that refuses it, the message it gives)
CASES = {
    "blocks_out_of_order": (
        _swap_blocks(TEXT, "master", "slave"), "read",
        r"blocks \['clock', 'input', 'slave', 'master', 'output'\], the template draws "
        r"\['clock', 'input', 'master', 'slave', 'output'\] in this order"),
    "block_missing": (
        _drop_block(TEXT, "slave"), "read",
        r"blocks \['clock', 'input', 'master', 'output'\], the template draws"),
    "row_of_wrong_length": (
        _rows(TEXT, "slave", "g2", "m1", lambda chars: chars + "."), "read",
        rf":\d+: block slave row g2 m1 is {_width('slave') + 1} columns, its first row {_width('slave')}$"),
    "letter_not_in_legend": (
        edit(TEXT, "output", "g4", "m1", 3, "q", "z"), "read",
        rf"block output g4 column 3 \(cell column {OUT + 3}\) m1: 'z' is no net of the legend"),
    "gate_without_diffusion": (
        edit(TEXT, "clock", "P", "df", 3, "N", "."), "match",
        r"block clock P column 2 \(cell column 2\): a gate without its right diffusion"),
    "device_not_in_schematic": (
        edit(TEXT, "clock", "P", "po", 2, "k", "n"), "match",
        r"block clock P column 2 \(cell column 2\): pmos gate cn between VDD and cn is not in the schematic"),
    "schematic_device_missing": (
        edit(edit(TEXT, "clock", "N", "df", 6, "|", "."), "clock", "N", "po", 6, "n", "."), "match",
        r"^schematic devices not in the floorplan: MMN2\.0 \(nmos G=cn cp/VSS\)$"),
    "poly_contact_under_another_nets_metal1": (
        edit(TEXT, "clock", "g1", "po", 2, "k", "K"), "complete",
        r"block clock g1 column 2 \(cell column 2\): Metal1 'x' where a poly contact needs 'k'"),
    "poly_run_across_tied_source": (
        edit(TEXT, "clock", "rB", "po", 5, ".", "n"), "spacing",
        r"block clock rB column 5 \(cell column 5\): poly run across a tied source"),
    "poly_over_diffusion_column": (
        edit(TEXT, "clock", "N", "po", 3, ".", "k"), "spacing",
        r"block clock N column 3 \(cell column 3\): poly over a diffusion column"),
    "different_nets_on_neighbouring_metal1": (
        edit(TEXT, "output", "g4", "m1", 4, ".", "s"), "spacing",
        rf"block output g4 column 3 \(cell column {OUT + 3}\): m1 of Q beside s1 one column apart"),
    "poly_contact_beside_another_nets_poly": (
        edit(TEXT, "slave", "g1", "po", 6, ".", "N"), "spacing",
        rf"block slave g1 column 6 \(cell column {SLAVE + 6}\): po of cn beside s2 one column apart"),
    "net_in_two_pieces": (
        edit(TEXT, "output", "g4", "m1", 3, "q", "."), "connected",
        r"^net Q is drawn in 2 pieces$"),
    "pin_not_in_legend": (
        _pins(TEXT, lambda pins: pins + ["NOPE"]), "connected",
        r"pin NOPE is not a net of the legend$|: pins \['NOPE'\] are not ports of the schematic$"),
    "poly_contact_beside_another_nets_contact": (
        edit(TEXT, "input", "g3", "po", 4, "p", "P"), "poly",
        rf"block input g3 column 4 \(cell column {_offset('input') + 4}\): "
        r"poly contact too close to s2 poly contact \(Gat\.b\)"),
    "poly_contact_without_room": (
        edit(TEXT, "slave", "g1", "po", 9, "r", "R"), "poly",
        rf"block slave g1 column 9 \(cell column {SLAVE + 9}\): "
        r"no room for a poly contact \(Cnt\.e from Activ, Gat\.b from a gate\)"),
    "poly_too_close_to_activ": (
        edit(TEXT, "clock", "g1", "po", 1, ".", "k"), "poly",
        r"block clock g1 column 1 \(cell column 1\): poly too close to an Activ \(Gat\.d\)"),
    "poly_beside_gate_end_cap": (
        edit(TEXT, "master", "g1", "po", 0, ".", "c"), "poly",
        rf"block master g1 column 0 \(cell column {_offset('master')}\): "
        r"mx poly beside the end cap of a cn gate \(Gat\.b\)"),
}


@pytest.mark.parametrize("case", CASES)
def test_refused_by_its_check(case, devices):
    """The check that owns the rule refuses the edit, every check before it passes."""
    text, stage, message = CASES[case]
    got_stage, error = stages(text, devices)
    assert got_stage == stage, (got_stage, error)
    assert re.search(message, error), error


@pytest.mark.parametrize("case", CASES)
def test_refused_before_drawing(case, family):
    """The family function on a fresh cell raises the same ParameterError and draws
    nothing."""
    text, _, message = CASES[case]
    ly, error = family(text)
    assert error is not None and re.search(message, error), error
    assert _empty(ly), _drawn(ly)


def test_committed_floorplan_passes_every_check(devices, family):
    """The unedited floorplan passes the same checks, and the copy the refusal tests draw
    from draws what the build draws."""
    assert stages(TEXT, devices) == (None, None)
    ly, error = family(TEXT)
    assert error is None and not _empty(ly)
    assert kdb.LayoutDiff().compare(ly, make_layout(CELL, "flop_template", {"max_sites": MAX_SITES}),
                                    kdb.LayoutDiff.Silent)


def test_port_without_pin_is_refused(family):
    ly, error = family(_pins(TEXT, lambda pins: [p for p in pins if p != "T"]))
    assert error == f"{CELL}: ports ['T'] have no pin in the floorplan"
    assert _empty(ly), _drawn(ly)


def test_cell_without_floorplan_is_refused():
    """An assembled flop has no floorplan: the family names the file it looked for."""
    ly = kdb.Layout()
    cell = ly.create_cell("gt_lfsrb_1")
    with pytest.raises(ParameterError, match=r"gt_lfsrb_1: no floorplan .*cells/gt_lfsrb_1/floorplan\.txt"):
        ft.flop_template(Canvas(cell), 36)
    assert ly.cells() == 1 and cell.is_empty()


@pytest.mark.parametrize("value", [0, -1, True, 28.0, "28", None])
def test_bad_max_sites_is_refused(value):
    ly = _fresh()
    with pytest.raises(ParameterError, match=rf"{CELL}: max_sites={re.escape(repr(value))} must be a positive integer"):
        ft.flop_template(Canvas(ly.top_cell()), value)
    assert _empty(ly), _drawn(ly)


# ---- limits: just at (drawn) and just past (refused) ------------------------------------

def test_max_sites_at_and_past_the_cell_width(built):
    """max_sites equal to the cell's width draws it; one site less is refused naming the
    width and the budget, and nothing is drawn."""
    sites = _sites(built[CELL])
    ly = _fresh()
    ft.flop_template(Canvas(ly.top_cell()), sites)
    assert _sites(ly) == sites
    ly = _fresh()
    with pytest.raises(ParameterError, match=rf"^{CELL}: the floorplan is {sites} sites, over its budget of {sites - 1}$"):
        ft.flop_template(Canvas(ly.top_cell()), sites - 1)
    assert _empty(ly), _drawn(ly)


def test_poly_run_ends_beside_the_tied_source(devices):
    """At the limit in the committed floorplan: clock's rB poly run (cn) ends in the column
    beside the NMOS tied source; one column further (past) is refused."""
    fp = ft.read_floorplan(TEXT)
    assert fp.at("N", "df", 5) == ft.TIED and fp.at("rB", "po", 5) == ft.EMPTY and fp.at("rB", "po", 6) == "n"
    assert stages(TEXT, devices) == (None, None)
    assert stages(CASES["poly_run_across_tied_source"][0], devices)[0] == "spacing"


def test_gap_poly_one_track_from_the_activ(devices):
    """At the limit in the committed floorplan: CLK poly on g2 over the diffusion column
    next to the clock inverter's gate; on g1 (closer to the NMOS Activ, Gat.d) it is
    refused."""
    fp = ft.read_floorplan(TEXT)
    assert fp.at("N", "df", 1) not in (ft.EMPTY, ft.GATE) and fp.at("g2", "po", 1).lower() == "k"
    assert stages(TEXT, devices) == (None, None)
    assert stages(CASES["poly_too_close_to_activ"][0], devices)[0] == "poly"


def synthetic(rows: dict, nets: str = "a=A b=B") -> ft.Floorplan:
    """A floorplan of one block (clock; the others empty) holding only `rows`
    ({(level, layer): chars}): the grid rules without any device."""
    lines = [f"nets: {nets}", "pins:", "[clock]"]
    lines += [f"{level} {layer} |{chars}|" for (level, layer), chars in rows.items()]
    for block in ft.BLOCKS[1:]:  # one empty column each (a block without rows is not read)
        lines += [f"[{block}]", "g1 m1 |.|"]
    return ft.read_floorplan("\n".join(lines) + "\n")


@pytest.mark.parametrize("layer", ["m1", "po"])
def test_neighbouring_nets_limit(layer):
    """Two nets one empty column apart, or on neighbouring tracks of one column, pass;
    on neighbouring columns of one track they are refused."""
    ft.check_spacing(synthetic({("g2", layer): "a.b."}))
    ft.check_spacing(synthetic({("g3", layer): "a...", ("g2", layer): "b..."}))
    with pytest.raises(ParameterError, match=rf"block clock g2 column 0 \(cell column 0\): {layer} of A beside B one column apart"):
        ft.check_spacing(synthetic({("g2", layer): "ab.."}))


def test_connection_limit():
    """Nodes of a net join across and up and down, not diagonally; Metal1 and poly of one
    node join only through a poly contact."""
    ft.check_connected(synthetic({("g2", "m1"): "aa.."}))
    ft.check_connected(synthetic({("g3", "m1"): "a...", ("g2", "m1"): "a..."}))
    with pytest.raises(ParameterError, match=r"^net A is drawn in 2 pieces$"):
        ft.check_connected(synthetic({("g3", "m1"): ".a..", ("g2", "m1"): "a..."}))
    ft.check_connected(synthetic({("g2", "m1"): "a...", ("g2", "po"): "A..."}))
    with pytest.raises(ParameterError, match=r"^net A is drawn in 2 pieces$"):
        ft.check_connected(synthetic({("g2", "m1"): "a...", ("g2", "po"): "a..."}))


@pytest.fixture(scope="module")
def tffr_frame(devices):
    fp = ft.read_floorplan(TEXT)
    return _frame(ft.match_schematic(fp, devices))


@pytest.mark.parametrize("rows,clash", [
    # two nets' poly contacts (Gat.b between their pads); A on the lower track, checked first
    ({("g2", "po"): "A.B.."}, None),                         # two columns apart on one track
    ({("g3", "po"): "B....", ("g1", "po"): "A...."}, None),  # two tracks apart
    ({("g3", "po"): "B....", ("g2", "po"): "A...."}, "poly contact"),   # one track apart
    ({("g3", "po"): ".B...", ("g2", "po"): "A...."}, "poly contact"),   # diagonal
    ({("g3", "po"): "..B..", ("g2", "po"): "A...."}, None),  # one track and two columns apart
    # a poly contact and another net's poly line
    ({("g3", "po"): "b....", ("g2", "po"): "A...."}, None),  # one track apart
    ({("g2", "po"): "Ab..."}, "poly"),                       # next column (check_spacing's rule too)
])
def test_poly_contact_limits(rows, clash, tffr_frame):
    """check_poly on gt_tffr_1's frame (the gap's track pitch, the column pitch), no
    device in the way: the nearest placement of another net that keeps Gat.b passes, the
    next nearer one is refused naming the net."""
    fp = synthetic(rows)
    ft.complete(fp)
    if clash is None:
        ft.check_poly(fp, {}, tffr_frame)
    else:
        with pytest.raises(ParameterError, match=rf"poly contact too close to B {clash} \(Gat\.b\)"):
            ft.check_poly(fp, {}, tffr_frame)


def test_shorten_keeps_a_valid_floorplan_and_never_lengthens(devices):
    """stickroute.shorten re-routes a net exactly with wire cost as the objective: the
    result passes every check, and a group's routes are only replaced by shorter ones."""

    out, log = stickroute.shorten(TEXT, devices, ["x"], deterministic_limit=5.0)
    (group, before, after), = log
    assert group == "x" and after is not None and after <= before
    assert stages(out, devices) == (None, None)
    fp = ft.read_floorplan(out)
    assert stickroute.wire_cost(fp) <= stickroute.wire_cost(ft.read_floorplan(TEXT))
    assert stickroute.wire_cost(fp, {"x"}) == min(before, after) > 0
