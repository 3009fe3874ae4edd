"""Each damage class, on every cell with a definition.json, must be caught by its check
(or be n/a with a reason); the table is printed at the end of the run (conftest.py)."""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from damage_suite import CLASSES, StaleArtefacts, cells, require_current, stale  # tests/damage/damage_suite.py

from gamma_tally import damage as D

PLAN = [(k, c) for k, _, _ in CLASSES for c in sorted(cells())]


@pytest.mark.slow
@pytest.mark.parametrize("key,cell", PLAN, ids=[f"{k}-{c}" for k, c in PLAN])
def test_damage_is_caught(damage_results, key, cell):
    row = damage_results[(key, cell)]
    if row.caught == "n/a":
        assert row.what, f"{key} on {cell}: n/a without a reason"
        return
    assert row.caught == "yes", (f"{row.damage} on {cell} NOT caught by {row.check}: "
                                 f"{row.what}; check said: {row.evidence} (seed {D.seed()})")
    assert row.what and row.evidence, "a caught damage must say where it went and what the check said"


@pytest.mark.slow
def test_every_class_runs_on_every_family(damage_results):
    """Each class is applied (caught) on at least one cell of each family where it applies,
    and each class is applied somewhere in the library."""
    fams = {}
    for c, d in cells().items():
        fams.setdefault(d["family"], []).append(c)
    for key, label, _ in CLASSES:
        for fam, members in fams.items():
            rows = [damage_results[(key, c)] for c in members]
            assert rows and all(r.caught in ("yes", "n/a") for r in rows), (label, fam)
    applied = {k for (k, _), r in damage_results.items() if r.caught == "yes"}
    # swap needs a cell with two asymmetric inputs; every other class applies to a buffer
    assert applied >= {k for k, _, _ in CLASSES} - {"swap"}, applied


def test_seed_is_a_constant_unless_set(monkeypatch):
    """The same commit is damaged the same way on every day: the default seed is the named
    constant; GT_DAMAGE_SEED overrides it, and a seed that is not a number is refused."""
    monkeypatch.delenv(D.SEED_ENV, raising=False)
    assert D.seed() == D.DEFAULT_SEED
    monkeypatch.setenv(D.SEED_ENV, "1234")
    assert D.seed() == 1234
    a = D.rng_for(1234, "spacing", "gt_ckbuf_4").random()
    assert a == D.rng_for(1234, "spacing", "gt_ckbuf_4").random()
    assert a != D.rng_for(1234, "spacing", "gt_fill_1").random()
    monkeypatch.setenv(D.SEED_ENV, "today")
    with pytest.raises(ValueError, match="GT_DAMAGE_SEED='today' is not a whole number"):
        D.seed()


def test_default_seed_does_not_follow_the_date(monkeypatch):
    """Planted: a seed() that reads the clock gives another value on another day."""
    import datetime
    monkeypatch.delenv(D.SEED_ENV, raising=False)

    class Later(datetime.datetime):
        @classmethod
        def now(cls, tz=None):
            return datetime.datetime(2031, 5, 17, tzinfo=tz)
    monkeypatch.setattr(datetime, "datetime", Later)
    assert D.seed() == D.DEFAULT_SEED


def test_current_artefacts_are_accepted_and_a_stale_one_is_refused_by_name():
    """The suite's precondition on the artefacts `make test` built: accepted as they are;
    with gt_ckbuf_4's definition taken as just changed (make -W, nothing is touched) its
    GDS and its extracted netlist are named, its schematic netlist is not."""
    require_current(["gt_ckbuf_4"])
    with pytest.raises(StaleArtefacts) as info:
        require_current(["gt_ckbuf_4"], assume_new=("cells/gt_ckbuf_4/definition.json",))
    said = str(info.value)
    assert "build/gds/gt_ckbuf_4.gds (out of date with its sources)" in said
    assert "build/pex/gt_ckbuf_4_pex.spice (out of date with its sources)" in said
    assert "build/netlist/gt_ckbuf_4.spice" not in said


def test_a_missing_or_older_artefact_is_named(tmp_path):
    (tmp_path / "Makefile").write_text("out/%.txt: src/%.in\n\tmkdir -p out && cp $< $@\n")
    (tmp_path / "src").mkdir()
    (tmp_path / "src" / "a.in").write_text("a")
    (tmp_path / "src" / "b.in").write_text("b")
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "a.txt").write_text("a")
    os.utime(tmp_path / "src" / "a.in", (1, 1))       # the source older than its output
    paths = [tmp_path / "out" / "a.txt", tmp_path / "out" / "b.txt"]
    assert stale(paths, root=tmp_path) == ["out/b.txt (missing)"]
    os.utime(tmp_path / "out" / "a.txt", (0, 0))       # now the output is the older one
    assert stale(paths, root=tmp_path) == ["out/a.txt (out of date with its sources)", "out/b.txt (missing)"]


def test_asymmetric_pairs():
    pins = lambda f, ins: {"liberty": {"pins": {**{p: {"direction": "input"} for p in ins},
                                                 "Y": {"direction": "output", "function": f}}}}
    assert D.asymmetric_pairs(pins("!(A&B)", "AB")) == []
    assert D.asymmetric_pairs(pins("(A&!S)|(B&S)", "ABS")) == [("A", "B"), ("A", "S"), ("B", "S")]
    ff = {"liberty": {"pins": {"CLK": {"direction": "input"}, "D": {"direction": "input"},
                               "Q": {"direction": "output", "function": "IQ"}},
                      "ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"}}}
    assert D.asymmetric_pairs(ff) == [("CLK", "D")]


@pytest.mark.slow
def test_swap_damage_on_a_kit_mux_fails_lvs(tmp_path):
    """The swap damage on a real layout (no library cell has two inputs yet): kit
    sg13g2_mux2_1 with two of its input labels exchanged must fail the kit LVS, which the
    undamaged copy passes."""
    import random

    import klayout.db as kdb

    from gamma_tally.verify.context import kit_gds
    from gamma_tally.verify.lvs import run_lvs

    name = "sg13g2_mux2_1"
    src = kdb.Layout()
    src.read(kit_gds())
    ly = kdb.Layout()
    ly.dbu = src.dbu
    ly.create_cell(name).copy_tree(src.cell(name))
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    cdl = (Path(kit_gds()).parents[1] / "cdl" / "sg13g2_stdcell.cdl").read_text()
    m = re.search(rf"^\.SUBCKT {name} .*?^\.ENDS", cdl, re.S | re.M | re.I)
    net = tmp_path / f"{name}.cdl"
    net.write_text(m.group(0) + "\n")
    definition = {"pins": {"A0": "input", "A1": "input", "S": "input"},
                  "liberty": {"pins": {"A0": {"direction": "input"}, "A1": {"direction": "input"},
                                       "S": {"direction": "input"},
                                       "X": {"direction": "output", "function": "(A0&!S)|(A1&S)"}}}}
    bad = tmp_path / "bad" / f"{name}.gds"
    bad.parent.mkdir()
    planted = D.inputs_swapped(gds, name, bad, random.Random(D.seed()), definition)
    a, b = planted.detail["pins"]
    with ThreadPoolExecutor(2) as ex:   # the undamaged copy and the damaged one at once
        ok = ex.submit(run_lvs, str(gds), name, str(net), str(tmp_path / "ok"))
        res = ex.submit(run_lvs, str(bad), name, str(net), str(tmp_path / "lvs")).result()
        assert ok.result().ok, ok.result().problems
    assert not res.ok, planted.what
    assert any(a in p or b in p for p in res.problems), res.problems
