"""Fixtures of the damage suite (the machinery is in damage_suite.py): every damage runs
once per session; the table is printed in the terminal summary."""
import pytest

from damage_suite import RESULTS, run_all, table


@pytest.fixture(scope="session")
def damage_results(tmp_path_factory):
    if not RESULTS:
        run_all(tmp_path_factory.mktemp("damage"))
    return RESULTS


def pytest_terminal_summary(terminalreporter):
    if RESULTS:
        terminalreporter.write_sep("=", "damage table")
        for line in table():
            terminalreporter.write_line(line)
