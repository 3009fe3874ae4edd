"""Each damage class, on every cell with a definition.json, must be caught by its check
(or be n/a with a reason); the table is printed at the end of the run (conftest.py)."""
import pytest

from conftest import CLASSES, cells  # tests/damage/conftest.py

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


def test_seed_is_settable(monkeypatch):
    monkeypatch.setenv(D.SEED_ENV, "1234")
    assert D.seed() == 1234
    a = D.rng_for(1234, "spacing", "gt_ckbuf_4").random()
    assert a == D.rng_for(1234, "spacing", "gt_ckbuf_4").random()
    assert a != D.rng_for(1234, "spacing", "gt_fill_1").random()
    monkeypatch.delenv(D.SEED_ENV)
    assert 20260101 <= D.seed() <= 29991231


def test_asymmetric_pairs():
    pins = lambda f, ins: {"liberty": {"pins": {**{p: {"direction": "input"} for p in ins},
                                                 "Y": {"direction": "output", "function": f}}}}
    assert D.asymmetric_pairs(pins("!(A&B)", "AB")) == []
    assert D.asymmetric_pairs(pins("(A&!S)|(B&S)", "ABS")) == [("A", "B"), ("A", "S"), ("B", "S")]
    ff = {"liberty": {"pins": {"CLK": {"direction": "input"}, "D": {"direction": "input"},
                               "Q": {"direction": "output", "function": "IQ"}},
                      "ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"}}}
    assert D.asymmetric_pairs(ff) == [("CLK", "D")]
