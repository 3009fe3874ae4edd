"""Function check: gt_ckbuf_4 and gt_fill_1 pass at typ and slow, the sequential path
passes on the kit's sg13g2_dfrbpq_1 against the kit's own model, and planted faults
(buffer model made an inverter, two netlist pins swapped, a flop model with the wrong
reset polarity, a leaking or extra-port filler) fail."""
import itertools
import re
from pathlib import Path

import pytest

from gamma_tally.build import definitions
from gamma_tally.views import funcheck
from gamma_tally.views.extract import extract
from gamma_tally.views.funcheck import FuncheckError, run_model
from gamma_tally.views.verilog import kit_verilog_dir

pytestmark = pytest.mark.slow
CELLS_DIR = funcheck.CELLS_DIR
CASES = Path(__file__).resolve().parents[1] / "cases"


@pytest.fixture(scope="module")
def pex(lib_gds, tmp_path_factory):
    out = tmp_path_factory.mktemp("pex")
    return {n: extract(g, n, out, expect_devices=n != "gt_fill_1") for n, g in lib_gds.items()}


def test_corners_read_from_kit():
    typ, slow = funcheck.corner("typ"), funcheck.corner("slow")
    assert (typ.section, typ.vdd, typ.temp) == ("mos_tt", 1.2, 25)
    assert (slow.section, slow.vdd, slow.temp) == ("mos_ss", 1.08, 125)
    with pytest.raises(FuncheckError, match="corner 'fast' is not one of typ, slow"):
        funcheck.corner("fast")


def test_buffer_passes_both_corners(lib_gds):
    results = funcheck.check_cell("gt_ckbuf_4", gds=lib_gds["gt_ckbuf_4"])
    assert [r.corner.name for r in results] == ["typ", "slow"]
    for r in results:
        assert r.ok, r.summary()
        # every input combination (A=0, A=1) compared, with full-swing outputs
        assert [(row[1]["A"], row[3], row[5]) for row in r.rows] == [(0, "0", "0"), (1, "1", "1")]
        assert r.rows[1][4] > 0.95 * r.corner.vdd and r.rows[0][4] < 0.05 * r.corner.vdd


def test_buffer_model_as_inverter_fails(lib_gds, pex, tmp_path):
    model = tmp_path / "gt_ckbuf_4.v"
    text = (CELLS_DIR / "gt_ckbuf_4" / "gt_ckbuf_4.v").read_text()
    assert "buf (X, A);" in text
    model.write_text(text.replace("buf (X, A);", "not (X, A);"))
    for r in funcheck.check_cell("gt_ckbuf_4", model=model, netlist=pex["gt_ckbuf_4"]):
        assert not r.ok and len(r.problems) == 2, r.summary()


def test_netlist_pins_swapped_fails(pex, tmp_path):
    """A and X exchanged inside the netlist (as if their layout labels were swapped)."""
    src = pex["gt_ckbuf_4"].read_text()
    head, body = src.split("\n.subckt", 1)[0], "\n.subckt" + src.split("\n.subckt", 1)[1]
    first, rest = body.split("\n", 2)[1], body.split("\n", 2)[2]
    swap = {"A": "X", "X": "A"}
    rest = "\n".join(" ".join(swap.get(t, t) for t in l.split(" ")) for l in rest.split("\n"))
    bad = tmp_path / "swapped.spice"
    bad.write_text(head + "\n" + first + "\n" + rest)
    assert bad.read_text() != src and re.search(r"^X\S+ \S+ X VDD VDD sg13_lv_pmos", bad.read_text(), re.M)
    res = funcheck.check_cell("gt_ckbuf_4", corners=("typ",), netlist=bad)
    assert not res[0].ok, res[0].summary()


def test_filler_dc(pex):
    for r in funcheck.check_cell("gt_fill_1", netlist=pex["gt_fill_1"]):
        assert r.ok and r.kind == "dc" and r.leakage_a < funcheck.FILLER_LEAK_LIMIT_A, r.summary()


def test_leaking_filler_fails(pex, tmp_path):
    bad = tmp_path / "leaky.spice"
    bad.write_text(pex["gt_fill_1"].read_text().replace(".ends", "R_leak VDD VSS 1meg\n.ends"))
    r = funcheck.check_cell("gt_fill_1", corners=("typ",), netlist=bad)[0]
    assert not r.ok and r.leakage_a == pytest.approx(1.2e-6, rel=1e-3), r.summary()


def test_filler_with_extra_port_raises(pex, tmp_path):
    bad = tmp_path / "extra.spice"
    bad.write_text(pex["gt_fill_1"].read_text().replace(".subckt gt_fill_1 VSS VDD", ".subckt gt_fill_1 VSS VDD A"))
    with pytest.raises(FuncheckError, match=r"extra A"):
        funcheck.check_cell("gt_fill_1", corners=("typ",), netlist=bad)


# ---- the sequential path, proven on a kit flip-flop against the kit's own model
DFF_PINS = {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output", "VDD": "power", "VSS": "ground"}


def dff_stimulus():
    return funcheck.sequential_stimulus(["CLK", "D", "RESET_B"], "CLK", {"RESET_B": 0})


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_kit_flop_passes(kit_cell, corner):
    _, netlist = kit_cell("sg13g2_dfrbpq_1")
    r = funcheck.check("sg13g2_dfrbpq_1", netlist, DFF_PINS, [kit_verilog_dir() / "sg13g2_stdcell.v"],
                       dff_stimulus(), corner)
    assert r.ok, r.summary()
    compared = [row for row in r.rows if row[3] in "01"]
    assert len(compared) == len(r.rows)  # reset first: the model is never x
    assert {row[3] for row in compared} == {"0", "1"}


def _kit_module(name):
    text = (kit_verilog_dir() / "sg13g2_stdcell.v").read_text()
    start = text.index(f"module {name} ")
    return "`timescale 1ns/10ps\n" + text[start:text.index("endmodule", start) + len("endmodule")] + "\n"


def test_kit_flop_with_wrong_reset_polarity_fails(kit_cell, tmp_path):
    _, netlist = kit_cell("sg13g2_dfrbpq_1")
    text = _kit_module("sg13g2_dfrbpq_1")
    assert "not (int_fwire_r, delayed_RESET_B);" in text
    model = tmp_path / "dff_bad.v"
    model.write_text(text.replace("not (int_fwire_r, delayed_RESET_B);", "buf (int_fwire_r, delayed_RESET_B);"))
    r = funcheck.check("sg13g2_dfrbpq_1", netlist, DFF_PINS, [model], dff_stimulus(), "typ")
    assert not r.ok, r.summary()


def test_kit_flop_module_alone_passes(kit_cell, tmp_path):
    """Control for the fault above: the unmodified module alone (with the UDPs) passes."""
    _, netlist = kit_cell("sg13g2_dfrbpq_1")
    model = tmp_path / "dff.v"
    model.write_text(_kit_module("sg13g2_dfrbpq_1"))
    assert funcheck.check("sg13g2_dfrbpq_1", netlist, DFF_PINS, [model], dff_stimulus(), "typ").ok


def test_sequential_stimulus_covers_every_mode_and_edge(tmp_path):
    """On a count/shift flop model (tests/cases/gt_tff_model.v): every data vector meets a
    rising edge with Q=0 and with Q=1; reset is asserted with CLK low and high and holds
    over a rising edge; falling edges and data moving under a high clock change nothing."""
    inputs = ["CLK", "T", "MODE", "SI", "RESET_B"]
    steps = funcheck.sequential_stimulus(inputs, "CLK", {"RESET_B": 0})
    vecs = funcheck.full_vectors(steps, inputs)
    q = [r["Q"] for r in run_model("gt_tff_case", [CASES / "gt_tff_model.v"], inputs, ["Q"], vecs, tmp_path)]
    assert "x" not in q
    seen, reset_clk = set(), set()
    for i in range(1, len(vecs)):
        a, b = vecs[i - 1], vecs[i]
        changed = {p for p in inputs if a[p] != b[p]}
        if changed == {"CLK"} and b["CLK"] == 1 and b["RESET_B"] == 1:
            seen.add((b["T"], b["MODE"], b["SI"], q[i - 1]))
        if changed == {"CLK"} and b["CLK"] == 1 and b["RESET_B"] == 0:
            assert q[i] == "0"  # clock ignored under reset
        if changed == {"RESET_B"} and b["RESET_B"] == 0:
            reset_clk.add(b["CLK"])
            assert q[i] == "0"
        quiet = (changed == {"CLK"} and b["CLK"] == 0) or (b["CLK"] == 1 and changed and "CLK" not in changed)
        if quiet and "RESET_B" not in changed:
            assert q[i] == q[i - 1]
    assert seen == set(itertools.product((0, 1), (0, 1), (0, 1), ("0", "1")))
    assert reset_clk == {0, 1}


@pytest.mark.parametrize("steps,message", [
    ([], "empty stimulus"),
    ([{"A": 0}, {"B": 1}], r"vector 1 sets 'B', which is not an input"),
    ([{"A": 2}], r"A=2 is not 0 or 1"),
])
def test_bad_stimulus_raises(steps, message):
    with pytest.raises(FuncheckError, match=message):
        funcheck.full_vectors(steps, ["A"])


def test_sequential_cell_without_stimulus_raises():
    d = {"name": "gt_seq", "function": None, "pins": {"CLK": "input", "D": "input", "Q": "output"}}
    with pytest.raises(FuncheckError, match="sequential cell without funcheck 'clock' or 'stimulus'"):
        funcheck.cell_stimulus(d)
    d["funcheck"] = {"clock": "CK"}
    with pytest.raises(FuncheckError, match=r"funcheck names 'CK', which is not an input"):
        funcheck.cell_stimulus(d)


def test_every_library_cell_has_a_stimulus():
    for name, d in definitions().items():
        funcheck.cell_stimulus(d)  # raises for a sequential cell without one


@pytest.mark.parametrize("cell", ["gt_tffr_1", "gt_tffr_2", "gt_lfsrb_1", "gt_cntsh_1"])
def test_flops_with_a_function_text_get_the_clocked_stimulus(cell):
    """A flop's definition has a "function" sentence and an ff group but no "sequential"
    key: it still gets the clock/reset walk, not the combinational table (which never
    clocks the flop: it checked nothing of the state)."""
    import json
    d = json.loads((CELLS_DIR / cell / "definition.json").read_text())
    steps = funcheck.cell_stimulus(d)
    assert steps is not None
    clock = d["funcheck"]["clock"]
    edges = sum(1 for a, b in zip(steps, steps[1:]) if b.get(clock) == 1 and set(b) == {clock})
    assert edges >= 2 ** (len([p for p, k in d["pins"].items() if k == "input"]) - 2)
