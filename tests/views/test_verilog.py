"""Verilog view: regenerated equals committed, the library compiles in Icarus with the
kit's models, generated models compute their definition's function, hand-written models
are left alone, and bad definitions or models raise a clear VerilogError."""
import itertools
import json

import pytest

from gamma_tally.views import verilog
from gamma_tally.views.funcheck import run_model
from gamma_tally.views.verilog import GENERATED_MARK, LIBRARY_V, VerilogError

CELLS_DIR = verilog.CELLS_DIR


def test_regenerated_equals_committed():
    files = verilog.generate()
    assert LIBRARY_V in files
    for path, text in files.items():
        assert path.is_file(), f"{path} is not committed (run make verilog)"
        assert path.read_text() == text, f"{path} differs from the generator's output (run make verilog)"


def test_library_compiles_with_kit_models():
    assert verilog.compile_check([LIBRARY_V]) == []


def test_compile_check_catches_a_broken_model(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text(LIBRARY_V.read_text().replace("buf (X, A);", "buf (X, A)", 1))
    assert verilog.compile_check([bad]) != []


def test_buffer_model_kit_style():
    text = (CELLS_DIR / "gt_ckbuf_4" / "gt_ckbuf_4.v").read_text()
    assert text.startswith(GENERATED_MARK)
    for piece in ("`celldefine", "module gt_ckbuf_4 (X, A);", "buf (X, A);", "specify",
                  "(posedge A => (X : A)) = (0.0,0.0);", "(negedge A => (X : A)) = (0.0,0.0);",
                  "endspecify", "`endcelldefine"):
        assert piece in text


DEF = {"name": "gt_case", "description": "generator test",
       "pins": {"A": "input", "B": "input", "C": "input", "TE_B": "input",
                "Y": "output", "W": "output", "Z": "tristate", "VDD": "power", "VSS": "ground"},
       "function": "Y = !(A & B) | C ^ 1; W = !(A + B * C); Z = !A",
       "three_state": {"Z": "TE_B"}}


def test_generated_model_computes_its_function(tmp_path):
    """Every input combination of a richer function, in Icarus, against the parser's own value."""
    model = tmp_path / "gt_case.v"
    model.write_text(verilog.model_text(DEF))
    inputs, outs = ["A", "B", "C", "TE_B"], ["Y", "W", "Z"]
    vectors = [dict(zip(inputs, b)) for b in itertools.product((0, 1), repeat=4)]
    got = run_model("gt_case", [model], inputs, outs, vectors, tmp_path)
    fns = verilog.parse_function(DEF)
    for v, g in zip(vectors, got):
        for o in outs:
            e, en = fns[o]
            want = "z" if en is not None and verilog.evaluate(en, v) else str(verilog.evaluate(e, v))
            assert g[o] == want, (v, o)
    assert "bufif0 (Z," in model.read_text()


@pytest.mark.parametrize("change,message", [
    ({"function": "Y = A &"}, r"ends early"),
    ({"function": "Y = (A & B"}, r"missing '\)'"),
    ({"function": "Y = A & Q; W = A; Z = A"}, r"uses 'Q', which is not an input pin"),
    ({"function": "VDD = A; Y = A; W = A; Z = A"}, r"assigns 'VDD', which is not an output pin"),
    ({"function": "Y = A; Z = A"}, r"output pin W has no function"),
    ({"three_state": {}}, r"output Z is tristate but three_state is missing"),
])
def test_bad_function_raises(change, message):
    with pytest.raises(VerilogError, match=message):
        verilog.model_text({**DEF, **change})


def _library(tmp_path, cells):
    cells_dir = tmp_path / "cells"
    for name, (d, model) in cells.items():
        (cells_dir / name).mkdir(parents=True)
        (cells_dir / name / "definition.json").write_text(json.dumps({"name": name, **d}))
        if model is not None:
            (cells_dir / name / f"{name}.v").write_text(model)
    return cells_dir


SEQ = {"pins": {"CLK": "input", "D": "input", "Q": "output", "VDD": "power", "VSS": "ground"},
       "function": None}
HAND = "// hand-written\nmodule gt_seq (Q, CLK, D);\n output Q; input CLK, D; reg Q;\n" \
       " always @(posedge CLK) Q <= D;\nendmodule\n"


def test_hand_written_model_left_alone_and_merged(tmp_path):
    comb = {"pins": {"A": "input", "X": "output"}, "function": "X = A"}
    cells_dir = _library(tmp_path, {"gt_seq": (SEQ, HAND), "gt_comb": (comb, None)})
    lib = tmp_path / "lib.v"
    files = verilog.generate(cells_dir, lib)
    assert cells_dir / "gt_seq" / "gt_seq.v" not in files  # never rewritten
    assert files[cells_dir / "gt_comb" / "gt_comb.v"].startswith(GENERATED_MARK)
    assert HAND in files[lib] and "module gt_comb (X, A);" in files[lib]
    assert files[lib].index("module gt_comb") < files[lib].index("module gt_seq")  # cell-name order
    verilog.write_files(files)
    assert (cells_dir / "gt_seq" / "gt_seq.v").read_text() == HAND
    assert verilog.compile_check([lib]) == []


def test_sequential_cell_without_model_raises(tmp_path):
    cells_dir = _library(tmp_path, {"gt_seq": (SEQ, None)})
    with pytest.raises(VerilogError, match=r"gt_seq: sequential cell has no hand-written model"):
        verilog.generate(cells_dir, tmp_path / "lib.v")


def test_hand_written_model_with_wrong_module_raises(tmp_path):
    cells_dir = _library(tmp_path, {"gt_seq": (SEQ, HAND.replace("gt_seq", "gt_other"))})
    with pytest.raises(VerilogError, match=r"does not define module gt_seq"):
        verilog.generate(cells_dir, tmp_path / "lib.v")
