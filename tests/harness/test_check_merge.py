"""`make check` merges one result file per cell (gamma_tally.check --cell) into the report:
a failing check in any cell fails the merge, a missing or malformed result is an error
naming the file, and nothing is reported as passed that was not recorded."""
import json

from gamma_tally import check


def _result(path, cell, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    check.write_result(path, cell, rows)
    return path


def test_all_passed_merges_to_a_passing_report(tmp_path):
    a = _result(tmp_path / "a" / "result.json", "gt_a", [("DRC alone", True, "0 violations", 1.0)])
    b = _result(tmp_path / "b" / "result.json", "gt_b", [("LVS", True, "match", 2.5)])
    report = tmp_path / "verification.md"
    assert check.main(["--merge", str(a), str(b), "--report", str(report)]) == 0
    lines = report.read_text().splitlines()
    assert lines[2:] == ["| gt_a | DRC alone | pass | 0 violations | 1.0 |", "| gt_b | LVS | pass | match | 2.5 |"]


def test_one_failed_check_fails_the_merge(tmp_path, capsys):
    """Planted: one FAIL among passes."""
    a = _result(tmp_path / "a" / "result.json", "gt_a", [("DRC alone", True, "0 violations", 1.0)])
    b = _result(tmp_path / "b" / "result.json", "gt_b", [("DRC array", False, "M1.b: 2", 3.0),
                                                         ("LVS", True, "match", 2.5)])
    report = tmp_path / "verification.md"
    assert check.main(["--merge", str(a), str(b), "--report", str(report)]) == 1
    assert "| gt_b | DRC array | FAIL | M1.b: 2 | 3.0 |" in report.read_text()
    assert "gt_b | DRC array | FAIL" in capsys.readouterr().out


def test_a_missing_or_malformed_result_is_named(tmp_path, capsys):
    a = _result(tmp_path / "a" / "result.json", "gt_a", [("LVS", True, "match", 1.0)])
    missing = tmp_path / "b" / "result.json"
    assert check.main(["--merge", str(a), str(missing), "--report", str(tmp_path / "r.md")]) == 2
    assert f"{missing}: not a check result" in capsys.readouterr().err
    empty = tmp_path / "c" / "result.json"
    empty.parent.mkdir()
    empty.write_text(json.dumps({"cell": "gt_c", "rows": []}))
    assert check.main(["--merge", str(empty), "--report", str(tmp_path / "r.md")]) == 2
    assert "no checks recorded for gt_c" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()
