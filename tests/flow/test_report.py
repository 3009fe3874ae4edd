"""The readers behind the column checks and report, on synthetic inputs (no ORFS run):
orfs.grt_summary (overflow, DRT-0073), flowreport.liberty_power_gaps, signoff.row_cells."""
from pathlib import Path

from gamma_tally import flowreport, orfs, signoff

GRT_LOG = """[INFO GRT-0096] Final congestion report:
Layer         Resource        Demand        Usage (%)    Max H / Max V / Total Overflow
---------------------------------------------------------------------------------------
Metal2           34733          4160           11.98%             0 /  0 /  0
---------------------------------------------------------------------------------------
Total           133455          8289            6.21%             {h} /  0 /  {total}
"""


def _logs(tmp_path, total, extra=""):
    logs, results = tmp_path / "logs", tmp_path / "results"
    logs.mkdir()
    results.mkdir()
    (logs / "5_1_grt.log").write_text(GRT_LOG.format(h=total, total=total) + extra)
    (results / "5_1_grt.odb").write_text("")
    return logs, results


def test_grt_summary_clean(tmp_path):
    g = orfs.grt_summary(*_logs(tmp_path, 0))
    assert g["overflow"] == [0] and g["unreachable"] == [] and g["odb"]


def test_grt_summary_names_overflow_and_unreachable_pins(tmp_path):
    line = "[ERROR DRT-0073] No access point for u_cnt/CLK (gt_cntsh_1)."
    logs, results = _logs(tmp_path, 12, extra=line + "\n")
    (logs / "5_2_route.log").write_text(line + "\n")
    g = orfs.grt_summary(logs, results)
    assert g["overflow"] == [12]
    assert g["unreachable"] == [line, line]


def test_liberty_power_gaps(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text("""library (x) {
  cell ("a_flop") {
    pin (CLK) { direction : input; }
    pin (D) { direction : input; internal_power () { related_pin : "CLK"; } }
    pin (Q) { direction : output; }
  }
  cell (b_flop) {
    pin (CLK) { direction : "input"; internal_power () { } }
  }
  cell (c_other) {
    pin (A) { direction : input; }
  }
}
""")
    assert flowreport.liberty_power_gaps(["a_flop", "b_flop"], lib) == {"a_flop": ["CLK"]}


def test_row_cells_leave_out_the_spacer(tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO gt_a\n  CLASS CORE ;\nEND gt_a\nMACRO gt_fill_1\n  CLASS CORE SPACER ;\nEND gt_fill_1\n"
                   "MACRO gt_b\n  CLASS CORE ;\n  SIZE 1 BY 2 ;\nEND gt_b\n")
    assert signoff.row_cells(lef) == ["gt_a", "gt_b"]
