"""Run by tests/targets/test_targets.py in a pytest of its own (not collected by the suite):
one skip that names an unmet row (allowed), one plain skip and one skip naming a met row
(each fails the session), a missing tool (fails naming it), and a figure recorded."""
import pytest

from gamma_tally.verify.targets import skip_unmet


def test_skip_for_an_unmet_row():
    skip_unmet("cell.built[gt_cnt2sh_1]", "not built")


def test_plain_skip():
    pytest.skip("needs a tool that is missing")


def test_skip_naming_a_met_row():
    pytest.skip("unmet primitives.stack: pretends")


@pytest.mark.tools("gt-no-such-tool")
def test_missing_tool():
    pass


def test_records_a_figure(record_property):
    record_property("figure:planted_ratio", 0.5)
