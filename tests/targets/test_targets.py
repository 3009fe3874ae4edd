"""The unmet list (targets.toml, gamma_tally.verify.targets): it covers the brief, it cannot
be marked out of step with its checks, a skip must name one of its unmet rows, and a missing
tool fails a test by name. The readability and symbol checks behind two of its rows."""
import json
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from gamma_tally.runs import run_guarded
from gamma_tally.verify import schematic, targets

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "targets"


@pytest.fixture(scope="module")
def brief():
    if not targets.BRIEF.is_file():
        pytest.fail(f"{targets.BRIEF} missing: the list is checked against the brief in ../shared")
    return targets.BRIEF.read_text()


@pytest.fixture(scope="module")
def listed():
    return targets.load()


def _without_item(text: str, item_id: str) -> str:
    blocks = text.split("[[item]]")
    kept = [b for b in blocks if not re.search(rf'^id = "{re.escape(item_id)}"$', b, re.M)]
    assert len(kept) == len(blocks) - 1, item_id
    return "[[item]]".join(kept)


def test_the_list_covers_every_row_of_the_brief(listed, brief):
    assert targets.brief_units(brief), "no rows read from the brief"
    assert targets.uncovered(listed, brief) == []
    assert targets.misquoted(listed, brief) == []
    assert targets.missing_cells(listed, brief, REPO / "cells") == []


@pytest.mark.parametrize("item_id,row", [
    ("fault.lef_pin", "a LEF pin moved off its shape"),
    ("view.verilog", "A Verilog model with specify blocks."),
    ("check.cntsh_timing", "ngspice shift-mode and count-mode timing on the extracted gt_cntsh_1"),
])
def test_a_row_left_out_is_named(tmp_path, brief, item_id, row):
    path = tmp_path / "targets.toml"
    path.write_text(_without_item(targets.TARGETS.read_text(), item_id))
    missing = targets.uncovered(targets.load(path), brief)
    assert any(u.startswith(row) for u in missing), missing


def test_a_cell_left_out_and_a_misquote_are_named(tmp_path, brief):
    text = targets.TARGETS.read_text().replace('"gt_cnt2sh_1", ', '')
    text = text.replace('brief = "A LEF generated from the layout."', 'brief = "A LEF drawn by hand."')
    path = tmp_path / "targets.toml"
    path.write_text(text)
    listed = targets.load(path)
    assert targets.missing_cells(listed, brief, REPO / "cells") == ["gt_cnt2sh_1"]
    assert any("A LEF drawn by hand." in q for q in targets.misquoted(listed, brief))


def _write(tmp_path, body: str) -> Path:
    path = tmp_path / "targets.toml"
    path.write_text('[cells]\nrelease = ["gt_a_1", "gt_b_1"]\nhardened = []\nfillers = []\n' + body)
    return path


def _item(iid: str, check: str, mark: str, extra: str = "") -> str:
    """One [[item]] of a planted list: its check and its mark as TOML lines."""
    return f'[[item]]\nid = "{iid}"\nkind = "check"\nwhat = "w"\nsource = "test"\n{extra}{check}\n{mark}\n\n'


def test_marked_met_while_its_check_fails_is_out_of_step(tmp_path):
    (tmp_path / "here.txt").write_text("x")
    path = _write(tmp_path, "".join([
        _item("a.file", 'files = ["gone.txt"]', "met = true"),                # a file that is missing
        _item("a.test", 'tests = ["tests/x.py::test_y[*]"]', "met = true"),   # one of them failed
        _item("a.unrun", 'tests = ["tests/x.py::test_z"]', "met = true"),     # did not run
        _item("a.present", 'files = ["here.txt"]', "met = true"),             # in step
        _item("a.none", 'none = "not written"', "met = true"),                # no check yet
    ]))
    run = targets.Run({"tests/x.py::test_y[1]": "passed", "tests/x.py::test_y[2]": "failed"}, {}, {}, tmp_path)
    bad = targets.out_of_step(targets.evaluate(targets.load(path), run))
    named = sorted(b.split()[0] for b in bad)
    assert named == ["a.file", "a.none", "a.test", "a.unrun"], bad
    assert any("tests/x.py::test_y[2] failed" in b for b in bad)


def test_marked_unmet_while_its_check_passes_is_out_of_step(tmp_path):
    for name in ("gt_a_1", "gt_b_1"):
        (tmp_path / f"{name}.txt").write_text("x")
    path = _write(tmp_path, "".join([
        _item("b.per_cell", 'files = ["{cell}.txt"]', 'unmet = ["gt_b_1"]', 'for_each = "cells"\n'),
        _item("b.figure", 'measure = "figure"\nargs = { name = "ratio" }\nmax = 0.6', "met = false"),
    ]))
    run = targets.Run({}, {"ratio": 0.59}, {}, tmp_path)
    bad = targets.out_of_step(targets.evaluate(targets.load(path), run))
    assert sorted(b.split()[0] for b in bad) == ["b.figure", "b.per_cell[gt_b_1]"], bad
    # just past the limit the figure is unmet, and so in step
    run = targets.Run({}, {"ratio": 0.61}, {}, tmp_path)
    bad = targets.out_of_step(targets.evaluate(targets.load(path), run))
    assert [b.split()[0] for b in bad] == ["b.per_cell[gt_b_1]"], bad


@pytest.mark.parametrize("body,message", [
    ('[[item]]\nid = "c"\nkind = "view"\nwhat = "w"\nsource = "s"\nmet = true\n', "no check"),
    ('[[item]]\nid = "c"\nkind = "wish"\nwhat = "w"\nsource = "s"\nnone = "x"\nmet = false\n', "kind 'wish'"),
    ('[[item]]\nid = "c"\nkind = "view"\nwhat = "w"\nsource = "s"\nnone = "x"\n', "met = true or false"),
    ('[[item]]\nid = "c"\nkind = "figure"\nwhat = "w"\nsource = "s"\nmeasure = "sites"\nmet = false\n',
     "needs max, min or below"),
    ('[[item]]\nid = "c"\nkind = "view"\nwhat = "w"\nsource = "s"\nfor_each = "cells"\nfiles = ["x"]\n'
     'unmet = ["gt_z_1"]\n', "outside cells"),
    ('[[item]]\nid = "c"\nkind = "view"\nwhat = "w"\nsource = "s"\nnone = "x"\nmet = false\ncolour = 1\n',
     "unknown keys"),
])
def test_a_malformed_list_is_refused_naming_the_item(tmp_path, body, message):
    with pytest.raises(targets.TargetsError, match=message):
        targets.load(_write(tmp_path, body))


def test_rows_decided_by_what_make_builds_are_in_step(listed):
    """Every row whose check needs no test outcome (files, cell widths from build/gds, the
    Liberty, LEF and Verilog in library/, schematics and symbols) agrees with its mark now:
    marking gt_cntsh_1's 36 sites met while it is 38 fails here."""
    gds = REPO / "build" / "gds"
    if not any(gds.glob("*.gds")):
        pytest.fail("build/gds is empty: run make gds first (make test does)")
    static = [o for o in targets.evaluate(listed, targets.Run({}, {}, {}))
              if "tests" not in o.item.check and o.item.check.get("measure") not in ("figure", "ci_minutes",
                                                                                      "pcells_reinstantiated")]
    assert len(static) > 100
    assert targets.out_of_step(static) == []


def test_the_list_holds_what_issue_15_names(listed):
    unmet = targets.declared_unmet(listed)
    for row in ("cell.built[gt_cnt2sh_1]", "cell.built[gt_cntshrh_1]", "figure.sites.gt_cntsh_1.must",
                "view.schematic_readable[gt_cntsh_1]"):
        assert row in unmet, row
    per_cell = {i.id for i in listed.items if i.for_each == "cells"}
    assert {"view.symbol", "view.schematic_readable"} <= per_cell | {i.id for i in listed.items if i.for_each}
    assert any(i.id == "column.routed_mixed" for i in listed.items)


def test_a_skip_must_name_an_unmet_row_and_a_missing_tool_is_named(tmp_path):
    results = tmp_path / "results.json"
    env = dict(os.environ, GT_TEST_RESULTS=str(results))
    proc = run_guarded([sys.executable, "-m", "pytest", "-q", "-rs", "-p", "no:cacheprovider",
                        "--basetemp", str(tmp_path / "base"), str(CASES / "planted_session.py")],
                       tool="pytest (planted session)", guard_s=600, cwd=REPO, env=env, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 1, out
    assert "needs gt-no-such-tool: gt-no-such-tool is not on PATH" in out
    assert "skips that name no unmet row" in out
    data = json.loads(results.read_text())
    outcomes = data["outcomes"]
    assert outcomes["tests/cases/targets/planted_session.py::test_missing_tool"] == "error"
    assert data["figures"] == {"planted_ratio": 0.5}
    bad = targets.bad_skips(data["skips"], targets.load())
    assert [b.split("::")[1].split(":")[0] for b in bad] == ["test_plain_skip", "test_skip_naming_a_met_row"]
    assert "test_skip_for_an_unmet_row" in data["skips"].__repr__()


def test_skip_unmet_refuses_a_met_or_unknown_row():
    with pytest.raises(targets.TargetsError, match="primitives.stack"):
        targets.skip_unmet("primitives.stack", "pretends")
    with pytest.raises(targets.TargetsError, match="no.such.row"):
        targets.skip_unmet("no.such.row", "pretends")


def test_make_unmet_prints_the_list_with_the_figure_beside_the_target(tmp_path):
    results = tmp_path / "tests.json"
    results.write_text(json.dumps({"outcomes": {}, "figures": {"column_cell_area_ratio": 0.744}}))
    out = tmp_path / "unmet.md"
    proc = run_guarded([sys.executable, "-m", "gamma_tally.verify.targets", "--results", str(results),
                        "--ci", str(tmp_path / "no_ci.json"), "--out", str(out)],
                       tool="gamma_tally.verify.targets", guard_s=300, cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert re.search(r"^figure.column_60_percent .*\n +- +target <= 0.6 +measured 0.744$", proc.stdout, re.M)
    assert re.search(r"^figure.sites.gt_cntsh_1.must .*\n +- +target <= 36 +measured 38 sites$", proc.stdout,
                     re.M)
    assert out.read_text() in proc.stdout + "\n"
    release = run_guarded([sys.executable, "-m", "gamma_tally.verify.targets", "--results", str(results),
                           "--out", str(out), "--release"],
                          tool="gamma_tally.verify.targets --release", guard_s=300, cwd=REPO, capture_output=True,
                          text=True)
    assert release.returncode == 1 and "release refused" in release.stdout


# ---- the checks behind view.schematic_readable and view.symbol ---------------------------------
@pytest.mark.tools("xschem", "kit")
def test_a_drawn_inverter_is_readable_and_a_labelled_one_is_not():
    drawn = schematic.readability(CASES / "inverter_drawn.sch")
    assert (drawn.terminals, drawn.drawn, drawn.readable) == (4, 4, True)
    labelled = schematic.readability(CASES / "inverter_labelled.sch")
    assert (labelled.terminals, labelled.drawn, labelled.readable) == (4, 0, False)


@pytest.mark.tools("xschem", "kit")
def test_drawn_inverter_netlists_as_an_inverter(tmp_path):
    from gamma_tally.netlist import lvs_netlist
    cell = tmp_path / "inv"
    cell.mkdir()
    shutil.copy(CASES / "inverter_drawn.sch", cell / "inv.sch")
    text = lvs_netlist(cell / "inv.sch", tmp_path / "net").read_text()
    devices = [ln.split() for ln in text.splitlines() if ln.startswith(("M", "X")) and "sg13_lv" in ln]
    assert sorted(d[1:5] for d in devices) == [["Y", "A", "VDD", "VDD"], ["Y", "A", "VSS", "VSS"]], text


SYMBOL = """v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
"""


@pytest.mark.tools("xschem", "kit")
@pytest.mark.parametrize("edit,problem", [
    (lambda s: s, None),
    (lambda s: s.replace("{name=Y dir=out}", "{name=Z dir=out}"), "port Y has no pin"),
    (lambda s: s.replace("{name=A dir=in}", "{name=A dir=out}"), "pin A is out, the port is in"),
])
def test_symbol_pins_must_be_the_ports(tmp_path, edit, problem):
    shutil.copy(CASES / "inverter_drawn.sch", tmp_path / "inv.sch")
    (tmp_path / "inv.sym").write_text(edit(SYMBOL))
    problems = schematic.symbol_problems("inv", tmp_path)
    assert (problems == []) if problem is None else (problem in problems), problems
    assert schematic.symbol_problems("inv", tmp_path / "nowhere")[0].endswith("inv.sym missing")
