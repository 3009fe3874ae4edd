"""Characterization: the committed Liberty files regenerate byte for byte from fresh
layouts, OpenSTA and Yosys read them cleanly, one arc per cell re-simulates within 10 %,
and the model finds the arcs of sequential and tri-state cells; planted faults fail."""
import json
import os
import re
import shutil
from pathlib import Path

import pytest

from gamma_tally.build import CELLS_DIR, REPO
from gamma_tally.runs import run_guarded
from gamma_tally.views.characterize import engine, manifest, resim, spice
from gamma_tally.views.characterize.__main__ import gate, load_cells, write_libraries
from gamma_tally.views.characterize.engine import CellRef
from gamma_tally.views.characterize.kit import CORNERS, grids
from gamma_tally.views.characterize.logic import Expr, SpecError
from gamma_tally.views.characterize.spec import parse
from gamma_tally.views.extract import extract

LIBS = {c: REPO / "library" / f"gamma_tally_{CORNERS[c].tag}.lib" for c in ("typ", "slow")}
CASES = REPO / "tests" / "cases" / "anchor"


def liberty_cells():
    return sorted(json.loads(p.read_text())["name"] for p in CELLS_DIR.glob("*/definition.json")
                  if "liberty" in json.loads(p.read_text()))


@pytest.fixture(scope="module")
def fresh(lib_gds, tmp_path_factory):
    """Every cell with a liberty section extracted afresh from fresh layouts, and the
    Liberty files regenerated through the hash gate: cells whose inputs (definition,
    extracted netlist, area, characterizer, kit, simulator) hash as recorded in the
    committed manifests are copied, every other cell is characterized at typ and slow."""
    tmp = tmp_path_factory.mktemp("char")
    gds_dir = next(iter(lib_gds.values())).parent
    for n in liberty_cells():
        filler = json.loads((CELLS_DIR / n / "definition.json").read_text())["liberty"].get("filler", False)
        extract(lib_gds[n], n, tmp / "pex", expect_devices=not filler)
    cells = load_cells([], CELLS_DIR, tmp / "pex", gds_dir)
    paths = write_libraries(cells, ["typ", "slow"], tmp / "lib", reuse_from=REPO / "library")
    return cells, {p.name: p for p in paths}


# ---------------------------------------------------------------- committed files

def test_regenerated_equals_committed(fresh):
    _, paths = fresh
    for c, lib in LIBS.items():
        assert lib.is_file(), f"{lib} is not committed (run make liberty)"
        assert paths[lib.name].read_text() == lib.read_text(), f"{lib} differs from a fresh run (run make liberty)"
        hashes = manifest.path_for(lib)
        assert manifest.path_for(paths[lib.name]).read_text() == hashes.read_text(), \
            f"{hashes}: the inputs of a cell changed since the Liberty was written (run make liberty)"


# ---------------------------------------------------------------- hash gate

def _stale(cells, lib_dir=REPO / "library"):
    _, reused = gate(cells, ["typ", "slow"], lib_dir)
    return sorted({n for n, *_ in cells for c in ("typ", "slow") if (n, c) not in reused})


def test_hash_gate_reuses_unchanged_cells(fresh):
    cells, _ = fresh
    assert _stale(cells) == []


def test_hash_gate_ignores_magic_element_order(fresh, tmp_path):
    """Magic writes the same extraction in varying element and node order: not a change."""
    cells, _ = fresh
    n, text, net, area = next(c for c in cells if c[0] == "gt_ckbuf_4")
    lines = net.read_text().splitlines()
    body = [i for i, ln in enumerate(lines) if ln[:1] in "XC"]
    shuffled = list(lines)
    for i, j in zip(body, reversed(body)):
        shuffled[i] = lines[j]
    # and a parasitic's two nodes the other way round (Magic writes `C a b` or `C b a`)
    caps = [i for i in body if shuffled[i][:1] == "C"]
    assert caps, "no capacitor in the extracted netlist"
    name, a, b, *rest = shuffled[caps[0]].split()
    shuffled[caps[0]] = " ".join([name, b, a, *rest])
    moved = tmp_path / net.name
    moved.write_text("\n".join(shuffled) + "\n")
    assert moved.read_text() != net.read_text()
    assert _stale([(n, text, moved, area) if c[0] == n else c for c in cells]) == []


def test_hash_gate_catches_a_planted_netlist_change(fresh, tmp_path):
    cells, _ = fresh
    n, text, net, area = next(c for c in cells if c[0] == "gt_ckbuf_4")
    src = net.read_text()
    m = re.search(r"^(C\S* \S+ \S+ )([0-9.]+)f", src, re.M)
    assert m, "no capacitor in the extracted netlist"
    bad = tmp_path / net.name
    bad.write_text(src[:m.start(2)] + f"{float(m.group(2)) * 1.5:g}" + src[m.end(2):])
    assert _stale([(n, text, bad, area) if c[0] == n else c for c in cells]) == [n]


def test_hash_gate_catches_a_planted_spec_change(fresh):
    cells, _ = fresh
    d = json.loads(next(c for c in cells if c[0] == "gt_ckbuf_4")[1])
    d["liberty"]["pins"]["A"]["clock"] = True
    planted = [(n, json.dumps(d), net, area) if n == "gt_ckbuf_4" else (n, t, net, area)
               for n, t, net, area in cells]
    assert _stale(planted) == ["gt_ckbuf_4"]


def test_hash_gate_searches_several_library_folders(fresh, tmp_path):
    """A group is reused from the first folder that holds it intact with matching inputs
    (another checkout's library); a folder without files adds nothing."""
    cells, _ = fresh
    empty = tmp_path / "empty"
    empty.mkdir()
    assert _stale(cells, [empty]) == sorted(n for n, *_ in cells)
    assert _stale(cells, [empty, REPO / "library"]) == []


def test_hash_gate_ignores_sections_it_does_not_read(fresh):
    """An "seu" bench section is not a characterizer input; a description is."""
    cells, _ = fresh
    d = json.loads(next(c for c in cells if c[0] == "gt_ckbuf_4")[1])
    d["seu"] = {"observe": "Y", "states": []}
    seu = [(n, json.dumps(d), net, area) if n == "gt_ckbuf_4" else (n, t, net, area)
           for n, t, net, area in cells]
    assert _stale(seu) == []
    d["description"] += " (edited)"
    desc = [(n, json.dumps(d), net, area) if n == "gt_ckbuf_4" else (n, t, net, area)
            for n, t, net, area in cells]
    assert _stale(desc) == ["gt_ckbuf_4"]


def test_hash_gate_catches_an_edited_liberty_group(fresh, tmp_path):
    cells, _ = fresh
    for lib in LIBS.values():
        text = lib.read_text()
        i = text.index("value :", text.index("cell (gt_ckbuf_4)"))
        (tmp_path / lib.name).write_text(text[:i] + "value : 1" + text[i + len("value :"):])
        shutil.copy(manifest.path_for(lib), manifest.path_for(tmp_path / lib.name))
    assert _stale(cells, tmp_path) == ["gt_ckbuf_4"]


def test_hash_gate_catches_a_changed_characterizer(fresh, monkeypatch):
    cells, _ = fresh
    monkeypatch.setenv("CHAR_TSTEP_PS", "5")
    assert _stale(cells) == sorted(n for n, *_ in cells)


def _sta(path):
    script = path.parent / f"{path.stem}_read.tcl"
    script.write_text(f"read_liberty {path}\n")
    p = run_guarded(["sta", "-no_init", "-no_splash", "-exit", str(script)], tool="OpenSTA (read_liberty)",
                    guard_s=120, capture_output=True, text=True)
    return p.returncode, (p.stdout + p.stderr).strip()


def _yosys(path):
    p = run_guarded(["yosys", "-q", "-p", f"read_liberty -lib {path}"], tool="yosys (read_liberty)",
                    guard_s=120, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    return p.returncode, (p.stdout + p.stderr).strip()


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_opensta_and_yosys_read_cleanly(corner, tmp_path):
    lib = tmp_path / LIBS[corner].name
    shutil.copy(LIBS[corner], lib)
    assert _sta(lib) == (0, "")
    assert _yosys(lib) == (0, "")


def test_read_check_catches_a_broken_liberty(tmp_path):
    lib = tmp_path / "broken.lib"
    # the library group's closing brace removed: both readers must refuse it
    # (a missing ';' is not a planted fault: OpenSTA and Yosys both tolerate it)
    text = LIBS["typ"].read_text()
    end = text.rindex("}")
    lib.write_text(text[:end] + text[end + 1:])
    rc, out = _sta(lib)
    assert rc != 0 or out, "OpenSTA accepted a Liberty without its closing brace"
    rc, out = _yosys(lib)
    assert rc != 0 or out


def test_library_holds_every_cell_and_kit_grids():
    for c, lib in LIBS.items():
        text = lib.read_text()
        g = grids(c)
        for n in liberty_cells():
            assert f"cell ({n})" in text
        assert 'index_1 ("' + ", ".join(f"{x:g}" for x in g.slew) + '")' in text
        assert 'index_2 ("' + ", ".join(f"{x:g}" for x in g.load) + '")' in text
        assert "is_filler_cell : true;" in text


# ---------------------------------------------------------------- re-simulation

@pytest.fixture(scope="module")
def typ_refs(fresh):
    cells, _ = fresh
    return {n: CellRef(n, text, str(net), "typ") for n, text, net, _ in cells}


def test_one_arc_per_cell_resimulates_within_10_percent(typ_refs):
    assert resim.check(LIBS["typ"].read_text(), typ_refs) == []


def test_resimulation_catches_a_scaled_table(typ_refs):
    text = LIBS["typ"].read_text()
    start = text.index("cell_rise (", text.index("cell (gt_ckbuf_4)"))
    end = text.index(");", text.index("values", start))
    head, vals = text[start:end].split("values", 1)
    vals = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group(0)) * 1.5:.5f}", vals)
    bad = text[:start] + head + "values" + vals + text[end:]
    problems = resim.check(bad, typ_refs)
    assert problems and all("gt_ckbuf_4" in p and "cell_rise" in p for p in problems)


# ---------------------------------------------------------------- model and schema

def _flop(next_state="T^IQ"):
    return {"name": "x", "pins": {"CLK": "input", "T": "input", "RESET_B": "input", "Q": "output",
                                  "VDD": "power", "VSS": "ground"},
            "liberty": {"pins": {"CLK": {"direction": "input"}, "T": {"direction": "input"},
                                 "RESET_B": {"direction": "input"},
                                 "Q": {"direction": "output", "function": "IQ"}},
                        "ff": {"clocked_on": "CLK", "next_state": next_state, "clear": "!RESET_B"}}}


def test_toggle_flop_arcs_and_constraints_found():
    spec = parse(_flop())
    arcs = {(a.rel, a.out, a.ttype) for a in engine.arcs(spec)}
    assert arcs == {("CLK", "Q", "rising_edge"), ("RESET_B", "Q", "clear")}
    kinds = {(c.kind, c.pin, c.direction) for c in engine.checks(spec)}
    assert {("setup", "T", "rise"), ("setup", "T", "fall"), ("hold", "T", "rise"), ("hold", "T", "fall"),
            ("recovery", "RESET_B", "rise"), ("removal", "RESET_B", "rise"),
            ("mpw", "CLK", "rise"), ("mpw", "CLK", "fall"), ("mpw", "RESET_B", "fall")} == kinds
    assert spec.is_clock("CLK") and not spec.is_clock("T")


def test_count_shift_flop_with_carry_output():
    d = _flop("(MODE&SI)|(!MODE&(T^IQ))")
    d["liberty"]["pins"].update({"MODE": {"direction": "input"}, "SI": {"direction": "input"},
                                 "CO": {"direction": "output", "function": "T&IQ"}})
    spec = parse(d)
    arcs = {(a.rel, a.out, a.ttype, a.sense) for a in engine.arcs(spec)}
    assert ("T", "CO", "combinational", "positive_unate") in arcs
    assert ("CLK", "CO", "rising_edge", "non_unate") in arcs
    assert {c.pin for c in engine.checks(spec) if c.kind == "setup"} == {"T", "MODE", "SI"}


def test_tristate_and_latch_arcs():
    spec = parse(json.loads((CASES / "sg13g2_ebufn_2.json").read_text()))
    tt = {(a.rel, a.ttype, a.sense) for a in engine.arcs(spec)}
    assert tt == {("A", "combinational", "positive_unate"), ("TE_B", "three_state_enable", "negative_unate"),
                  ("TE_B", "three_state_disable", "positive_unate")}
    spec = parse(json.loads((CASES / "sg13g2_dlhq_1.json").read_text()))
    assert {(c.kind, c.timing_type) for c in engine.checks(spec)} >= {("setup", "setup_falling"),
                                                                       ("hold", "hold_falling")}


@pytest.mark.parametrize("edit, message", [
    (lambda d: d["liberty"].pop("pins"), "liberty.pins is empty"),
    (lambda d: d["liberty"]["pins"]["Q"].pop("function"), "output without function"),
    (lambda d: d["liberty"]["ff"].update(next_state="T^X"), "X not an input"),
    (lambda d: d["liberty"]["ff"].pop("clocked_on"), "missing clocked_on"),
    (lambda d: d["liberty"]["pins"]["T"].update(direction="inout"), "liberty.pins.T: direction"),
    (lambda d: d["liberty"].update(statetable="x"), "unknown key(s) statetable"),
    (lambda d: d["liberty"]["ff"].update(next_state="T^^IQ"), "unexpected '^'"),
])
def test_bad_description_is_named(edit, message):
    d = _flop()
    edit(d)
    with pytest.raises(SpecError, match=None) as exc:
        parse(d)
    assert message in str(exc.value)


def test_expression_evaluation():
    e = Expr("!(A&B)|C'^D")
    assert e.names == ["A", "B", "C", "D"]
    assert e({"A": 1, "B": 1, "C": 1, "D": 1}) == 1
    assert e({"A": 1, "B": 1, "C": 0, "D": 0}) == 1
    assert e({"A": 1, "B": 1, "C": 1, "D": 0}) == 0


# ---------------------------------------------------------------- leakage (DC operating point)

def _kit_leakage(name, corner):
    from gamma_tally.views.characterize import libparse
    lib = libparse.parse(CORNERS[corner].kit_liberty().read_text())
    cell = lib.find("cell", name)[0]
    return {lk.attrs["when"].replace(" ", ""): float(lk.attrs["value"]) for lk in cell.find("leakage_power")}


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_leakage_per_state_matches_kit_inverter(kit_cell, corner):
    """The kit's inverter through our .op leakage: every state within 15 % of the kit's
    Liberty (measured: 2-7 %), and the same numbers on a second run."""
    _, net = kit_cell("sg13g2_inv_1")
    ref = CellRef("sg13g2_inv_1", (CASES / "sg13g2_inv_1.json").read_text(), str(net), corner)
    ours = dict(engine.leakage_job(ref))
    kit = _kit_leakage("sg13g2_inv_1", corner)
    assert set(ours) == set(kit)
    for when, v in ours.items():
        assert abs(v - kit[when]) <= 0.15 * kit[when], f"{when}: ours {v:.3f} pW, kit {kit[when]:.3f} pW"
    assert dict(engine.leakage_job(ref)) == ours


def test_leakage_refuses_an_operating_point_in_the_wrong_state(kit_cell):
    """Planted fault: the description says Y = A for the kit's inverter; the operating
    point's output then disagrees with the state asked for and the job stops."""
    _, net = kit_cell("sg13g2_inv_1")
    d = json.loads((CASES / "sg13g2_inv_1.json").read_text())
    d["liberty"]["pins"]["Y"]["function"] = "A"
    with pytest.raises(spice.SimError, match="operating point for"):
        engine.leakage_job(CellRef("sg13g2_inv_1", json.dumps(d), str(net), "typ"))


def test_library_leakage_is_per_state_with_cell_average():
    lib = LIBS["typ"].read_text()
    group = manifest.cell_groups(lib)["gt_ckbuf_4"]
    vals = [float(v) for v in re.findall(r"value : ([0-9.]+);", group)]
    whens = re.findall(r'when : "([^"]+)";', group)
    assert sorted(whens) == ["!A&!X", "A&X"] and all(v > 0 for v in vals)
    avg = float(re.search(r"cell_leakage_power : ([0-9.]+);", group).group(1))
    assert abs(avg - sum(vals) / len(vals)) < 0.002
