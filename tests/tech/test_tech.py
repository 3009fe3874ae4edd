"""The tech module reads the kit's rules and template and names what is missing."""
import pytest

from gamma_tally import tech as techmod


def test_template_from_kit():
    t = techmod.tech()
    tp = t.template
    assert (tp.site_width, tp.row_height) == (480, 3780)
    assert tp.m1_pitch == 420 and tp.m2_pitch == 480
    assert tp.rail_half_width == 220
    assert tp.nwell_bottom < tp.row_height // 2 < tp.row_height < tp.nwell_top


def test_rules_in_dbu():
    t = techmod.tech()
    assert t.rule("Cnt.a") == 160 and t.rule("Gat.a") == 130 and t.rule("M1.b") == 180
    assert t.rule_um("M1.d") == pytest.approx(0.09)
    with pytest.raises(KeyError, match="Xyz.q"):
        t.rule("Xyz.q")


def test_layers_from_lyp():
    t = techmod.tech()
    assert t.layers["Activ"] == (1, 0) and t.layers["Metal1.pin"] == (8, 2)
    assert t.layers["prBoundary"] == (189, 4)


def test_missing_kit_file(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(techmod.KitError, match="sg13g2_tech_mod.json"):
        techmod.Tech()
