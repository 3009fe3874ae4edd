"""Datasheet: the committed text version is what the generator writes, numbers are the
Liberty tables at the stated point, missing characterisation and bad input are stated
clearly, the function tables are right, and the one-page PDF/PNG is made."""
import json
import struct

import pytest

from gamma_tally.views import datasheet as ds
from gamma_tally.views.datasheet import NOT_CHARACTERISED, DatasheetError

CELLS = ds.cell_names()


def _row(md: str, first: str, second: str | None = None) -> list[str]:
    for line in md.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[0] == first and (second is None or cells[1] == second):
            return cells
    raise AssertionError(f"no row {first!r} {second!r} in:\n{md}")


@pytest.mark.parametrize("cell", CELLS)
def test_md_regenerated_equals_committed(cell):
    path = ds.md_path(cell)
    assert path.is_file(), f"{path} is not committed (run make datasheet)"
    assert path.read_text() == ds.markdown(ds.sheet(cell)), f"{path} differs (run make datasheet)"


def test_md_is_deterministic():
    assert ds.markdown(ds.sheet("gt_ckbuf_4")) == ds.markdown(ds.sheet("gt_ckbuf_4"))


def test_ckbuf_numbers_are_the_tables_at_the_stated_point():
    md = ds.markdown(ds.sheet("gt_ckbuf_4"))
    assert _row(md, "0") == ["0", "0"] and _row(md, "1") == ["1", "1"]          # X = A
    # kit sg13g2_buf_4 cell_rise typ, slew row 0.0966: 0.112562 @ 1 fF, 0.189354 @ 93.6 fF
    kit = 0.112562 + (0.189354 - 0.112562) * (0.020 - 0.001) / (0.0936 - 0.001)
    # ours (library typ): 0.12075 @ 1 fF, 0.14603 @ 23.4 fF
    ours = 0.12075 + (0.14603 - 0.12075) * (0.020 - 0.001) / (0.0234 - 0.001)
    row = _row(md, "A→X", "delay rise")
    assert row[2] == f"{ours * 1000:.1f}" and row[3] == f"{kit * 1000:.1f}"
    pin = _row(md, "A", "input")
    assert pin[2] == "3.79"                      # capacitance 0.003788 pF in our typ Liberty
    assert _row(md, "gt_ckbuf_4")[1:3] == ["14.515", "8"]
    assert _row(md, "sg13g2_buf_4")[1:3] == ["14.515", "8"]
    leak = _row(md, "cell_leakage_power (pW)")
    assert leak[1:] == ["286.4", "337.4", "1522.6", "1653.2"]


def test_filler_says_no_logic_and_has_no_arcs():
    md = ds.markdown(ds.sheet("gt_fill_1"))
    assert "No logic" in md and "No timing arcs." in md
    assert _row(md, "gt_fill_1")[1:3] == ["1.814", "1"]


def _strip_cell(lib_text: str, cell: str) -> str:
    start = lib_text.index(f"  cell ({cell}) {{")
    end = lib_text.find("\n  cell (", start + 1)
    end = len(lib_text.rstrip().rstrip("}")) if end < 0 else end + 1
    return lib_text[:start] + lib_text[end:] + ("" if lib_text[end:].strip() else "}\n")


def test_cell_missing_from_liberty_gives_placeholder(tmp_path):
    libs = {}
    for corner, (ours, kit) in ds.default_libraries().items():
        p = tmp_path / ours.name
        p.write_text(_strip_cell(ours.read_text(), "gt_ckbuf_4"))
        assert "gt_ckbuf_4" not in p.read_text()
        libs[corner] = (p, kit)
    md = ds.markdown(ds.sheet("gt_ckbuf_4", libraries=libs))
    assert f"Liberty typ: {NOT_CHARACTERISED}" in md and f"Liberty slow: {NOT_CHARACTERISED}" in md
    assert _row(md, "A", "input")[2] == NOT_CHARACTERISED
    row = _row(md, "A→X", "delay rise")
    assert row[2] == NOT_CHARACTERISED and row[4] == NOT_CHARACTERISED
    assert row[3] == _row(ds.markdown(ds.sheet("gt_ckbuf_4")), "A→X", "delay rise")[3]   # kit still there
    assert _row(md, "cell_leakage_power (pW)")[1] == NOT_CHARACTERISED
    # the other cell in the same file is unaffected
    assert NOT_CHARACTERISED not in ds.markdown(ds.sheet("gt_fill_1", libraries=libs))


def test_liberty_file_missing_gives_placeholder(tmp_path):
    libs = {c: (tmp_path / "absent.lib", kit) for c, (_, kit) in ds.default_libraries().items()}
    md = ds.markdown(ds.sheet("gt_ckbuf_4", libraries=libs))
    assert f"{NOT_CHARACTERISED} (absent.lib: file missing)" in md


def test_bad_cell_name_errors_clearly(capsys, tmp_path):
    with pytest.raises(DatasheetError, match=r"unknown cell 'gt_nope'.*gt_ckbuf_4"):
        ds.sheet("gt_nope")
    assert ds.main(["gt_ckbuf_4", "gt_nope", "--md-only", "--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "unknown cell 'gt_nope'" in err
    assert not list(tmp_path.iterdir())


def _write_def(cells_dir, d):
    (cells_dir / d["name"]).mkdir(parents=True)
    (cells_dir / d["name"] / "definition.json").write_text(json.dumps(d))


TFFR = {"name": "gt_tq_1", "family": "counter", "description": "Toggle flop, reset.",
        "function": "Q+ = T ^ Q",
        "pins": {"CLK": "input", "T": "input", "RESET_B": "input", "Q": "output", "Q_N": "output",
                 "VDD": "power", "VSS": "ground"},
        "kit_equivalent": "sg13g2_dfrbpq_1",
        "liberty": {"pins": {"CLK": {"direction": "input"}, "T": {"direction": "input"},
                             "RESET_B": {"direction": "input"},
                             "Q": {"direction": "output", "function": "IQ"},
                             "Q_N": {"direction": "output", "function": "IQN"}},
                    "ff": {"clocked_on": "CLK", "next_state": "T^IQ", "clear": "!RESET_B"}}}


def test_next_state_table_of_a_new_sequential_cell(tmp_path):
    """A cell that appears later with only a definition.json is picked up unchanged."""
    _write_def(tmp_path, TFFR)
    assert ds.cell_names(tmp_path) == ["gt_tq_1"]
    s = ds.sheet("gt_tq_1", cells_dir=tmp_path)
    t = s.func
    assert t.columns == ["RESET_B", "CLK", "T", "IQ+", "Q", "Q_N"]
    assert t.rows == [["0", "x", "x", "0", "0", "1"],
                      ["1", "↑", "0", "IQ", "IQ", "!IQ"],
                      ["1", "↑", "1", "!IQ", "!IQ", "IQ"],
                      ["1", "no ↑", "x", "IQ", "IQ", "!IQ"]]
    md = ds.markdown(s)
    # not in our Liberty: the kit's CLK->Q is shown beside the placeholder
    row = _row(md, "CLK→Q (rising_edge)", "delay rise")
    assert row[2] == NOT_CHARACTERISED and float(row[3]) > 0
    assert "arcs of the kit equivalent" in md


def test_latch_next_state_table(tmp_path):
    d = {"name": "gt_lq_1", "family": "x", "description": "Latch.", "function": None,
         "pins": {"GATE": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"},
         "kit_equivalent": None,
         "liberty": {"pins": {"GATE": {"direction": "input"}, "D": {"direction": "input"},
                              "Q": {"direction": "output", "function": "IQ"}},
                     "latch": {"enable": "GATE", "data_in": "D"}}}
    _write_def(tmp_path, d)
    t = ds.sheet("gt_lq_1", cells_dir=tmp_path).func
    assert t.rows == [["1", "0", "0", "0"], ["1", "1", "1", "1"], ["0", "x", "IQ", "IQ"]]


def test_function_table_key_for_verilog_only_cells(tmp_path):
    d = {"name": "gt_v_1", "family": "x", "description": "Hit latch.", "function": None,
         "pins": {"HIT": "input", "Q": "output", "VDD": "power", "VSS": "ground"},
         "kit_equivalent": None,
         "function_table": {"columns": ["HIT", "Q+"], "rows": [[0, "Q"], [1, "1"]], "note": "sticky"}}
    _write_def(tmp_path, d)
    md = ds.markdown(ds.sheet("gt_v_1", cells_dir=tmp_path))
    assert "| HIT | Q+ |" in md and "| 1 | 1 |" in md and "sticky" in md


@pytest.mark.parametrize("table, message", [
    ({"columns": ["A", "Y"], "rows": [["0", "1"], ["1"]]}, r"rows\[1\] must have 2 entries"),
    ({"columns": [], "rows": [["0"]]}, "columns must be a non-empty list"),
    ({"columns": ["A"], "rows": [["0"]], "legend": "x"}, "unknown key.*legend"),
    ("0 1", "must be an object"),
])
def test_bad_function_table_errors(tmp_path, table, message):
    d = {"name": "gt_b_1", "family": "x", "description": "x", "function": None,
         "pins": {"A": "input", "VDD": "power", "VSS": "ground"}, "kit_equivalent": None,
         "function_table": table}
    _write_def(tmp_path, d)
    with pytest.raises(DatasheetError, match=message):
        ds.sheet("gt_b_1", cells_dir=tmp_path)


def test_no_function_at_all_errors(tmp_path):
    d = {"name": "gt_n_1", "family": "x", "description": "x", "function": None,
         "pins": {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}, "kit_equivalent": None}
    _write_def(tmp_path, d)
    with pytest.raises(DatasheetError, match="no \"liberty\" section and no \"function_table\""):
        ds.sheet("gt_n_1", cells_dir=tmp_path)


def test_unknown_kit_equivalent_errors(tmp_path):
    _write_def(tmp_path, dict(TFFR, kit_equivalent="sg13g2_nonesuch_1"))
    with pytest.raises(DatasheetError, match="kit_equivalent 'sg13g2_nonesuch_1'"):
        ds.sheet("gt_tq_1", cells_dir=tmp_path)


def test_page_is_written(lib_gds, tmp_path):
    gds_dir = lib_gds["gt_ckbuf_4"].parent
    pdf, png = ds.write_page("gt_ckbuf_4", gds_dir, tmp_path)
    data = pdf.read_bytes()
    assert data.startswith(b"%PDF") and data.rstrip().endswith(b"%%EOF") and len(data) > 20000
    head = png.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    w, h = struct.unpack(">II", head[16:24])
    assert (w, h) == (909, 1285)                  # A4 (8.27 x 11.69 in) at 110 dpi
    for pic in ("gt_ckbuf_4_layout.png", "gt_ckbuf_4_schematic.png"):
        assert (tmp_path / "img" / pic).stat().st_size > 10000
    leftovers = [p.name for p in tmp_path.rglob(".*")]
    assert leftovers == []


def test_every_cell_fits_one_page_and_an_overlong_table_is_refused(lib_gds, tmp_path, monkeypatch):
    """The longest timing table (gt_cntsh_1) fits by shrinking the pictures; a table too long
    for any layout is an error, and no page is left behind."""
    gds_dir = lib_gds["gt_cntsh_1"].parent
    ds.write_page("gt_cntsh_1", gds_dir, tmp_path)
    real = ds.sheet

    def padded(name, *a, **k):
        s = real(name, *a, **k)
        s.timing.rows.extend(s.timing.rows * 4)
        return s
    monkeypatch.setattr(ds, "sheet", padded)
    out = tmp_path / "overlong"
    out.mkdir()
    with pytest.raises(ds.DatasheetError, match="do not fit on one page"):
        ds.write_page("gt_cntsh_1", gds_dir, out)
    assert not list(out.glob("*.pdf")) and not list(out.glob("*.png"))
