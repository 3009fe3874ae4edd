"""The pixel column through Yosys, kit-only and mixed, and its readout testbench (issue 6)."""
import subprocess
from pathlib import Path

import re

import pytest

from gamma_tally import synth
from gamma_tally.runs import run_guarded
from gamma_tally.tech import kit_root

REPO = Path(__file__).resolve().parents[2]
RTL = REPO / "flow" / "pixel_column" / "pixel_column.v"
ALT = REPO / "tests" / "cases" / "flow" / "pixel_column_alt.v"
TB = REPO / "tests" / "cases" / "flow" / "pixel_column_tb.v"
SMALL = {"NPIX": "3", "WIDTH": "4"}
KIT_V = kit_root() / "libs.ref/sg13g2_stdcell/verilog"
CNTSH_MODEL = REPO / "cells" / "gt_cntsh_1" / "gt_cntsh_1.v"
COMPOUND = {"gt_cntsh_1", "gt_tffr_1"}


def readout(tmp: Path, *sources, params=SMALL, defines=()) -> str:
    """Run the readout testbench on a netlist; the PASS/FAIL line."""
    vvp = tmp / "tb.vvp"
    cmd = ["iverilog", "-g2005", "-o", str(vvp)]
    cmd += [f"-Ppixel_column_tb.{k}={v}" for k, v in params.items()]
    cmd += [f"-D{d}" for d in defines] + [str(TB)] + [str(s) for s in sources]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = run_guarded(["vvp", "-n", str(vvp)], tool="vvp (readout testbench)", guard_s=600,
                      capture_output=True, text=True).stdout
    verdict = [ln for ln in out.splitlines() if ln.startswith(("PASS", "FAIL"))]
    assert verdict, out[-2000:]
    return verdict[-1]


def generic(tmp: Path, rtl: Path, params=SMALL) -> synth.Netlist:
    return synth.generic_netlist(rtl, "pixel_column", params, tmp)


# ---- truth tables ----------------------------------------------------------------------

def test_leaf_tables_and_cofactors():
    n = 4
    for k in range(n):
        v = synth._var(k, n)
        assert all(((v >> i) & 1) == ((i >> k) & 1) for i in range(1 << n))
    f = synth._var(0, n) ^ (synth._var(1, n) & synth._var(3, n))     # a ^ (b & d)
    f0, f1 = synth.cofactors(f, 1, n)
    assert f0 == synth._var(0, n)
    assert f1 == synth._var(0, n) ^ synth._var(3, n)


# ---- the compound mapping --------------------------------------------------------------

@pytest.mark.parametrize("rtl", [RTL, ALT], ids=["reference", "other-style"])
def test_every_counter_bit_maps_to_cntsh_with_carry_chain(rtl, tmp_path):
    nl = generic(tmp_path, rtl)
    mapped = synth.find_compound(nl, COMPOUND)
    npix, width = int(SMALL["NPIX"]), int(SMALL["WIDTH"])
    assert len(mapped) == npix * width
    assert {m.cell for m in mapped} == {"gt_cntsh_1"}
    # bit 0 of each pixel takes T from its hit input, every other bit from a CO
    assert sum(1 for m in mapped if m.carry_from) == npix * (width - 1)
    (tmp_path / "mapped.v").write_text(synth.write_mapped(nl, "pixel_column", mapped))
    assert readout(tmp_path, tmp_path / "mapped.v", CNTSH_MODEL).startswith("PASS")


def test_toggle_without_shift_maps_to_tffr(tmp_path):
    rtl = tmp_path / "ripple.v"
    rtl.write_text("module pixel_column(input clk, input rst_n, input en, output reg [3:0] q);\n"
                   "always @(posedge clk or negedge rst_n) if (!rst_n) q <= 0; else if (en) q <= q + 1;\n"
                   "endmodule\n")
    mapped = synth.find_compound(generic(tmp_path, rtl, {}), {"gt_tffr_1"})
    assert [m.cell for m in mapped] == ["gt_tffr_1"] * 4


def test_a_flop_that_is_no_counter_is_left_alone(tmp_path):
    """A plain shift register and an AND-feedback flop have no Q ^ T form."""
    rtl = tmp_path / "plain.v"
    rtl.write_text("module pixel_column(input clk, input rst_n, input d, input e, output reg [2:0] q,"
                   " output reg z);\n"
                   "always @(posedge clk or negedge rst_n) if (!rst_n) begin q <= 0; z <= 0; end\n"
                   "else begin q <= {q[1:0], d}; z <= z & e; end\nendmodule\n")
    assert synth.find_compound(generic(tmp_path, rtl, {}), COMPOUND) == []


# ---- whole flows and the readout testbench ---------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = {}
    for lib in ("kit", "mixed"):
        d = tmp_path_factory.mktemp(lib)
        stat = synth.synthesize(RTL, "pixel_column", lib, d, SMALL)
        out[lib] = (d, stat)
    return out


def test_readout_passes_on_rtl(tmp_path):
    assert readout(tmp_path, RTL, defines=["RTL_DUT"]).startswith("PASS")


def test_readout_agrees_on_kit_and_mixed_netlists(netlists, tmp_path):
    kit_models = [KIT_V / "sg13g2_stdcell.v", KIT_V / "sg13g2_udp.v"]
    kit = readout(tmp_path, netlists["kit"][0] / "netlist.v", *kit_models)
    mixed = readout(tmp_path, netlists["mixed"][0] / "netlist.v", *kit_models,
                    REPO / "library" / "gamma_tally.v")
    rtl = readout(tmp_path, RTL, defines=["RTL_DUT"])
    assert kit.startswith("PASS") and kit == mixed == rtl


def test_readout_catches_swapped_mode_mux(tmp_path):
    """gt_cntsh_1's model with count and shift trading places fails the readout."""
    nl = generic(tmp_path, RTL)
    (tmp_path / "mapped.v").write_text(synth.write_mapped(nl, "pixel_column", synth.find_compound(nl, COMPOUND)))
    good = CNTSH_MODEL.read_text()
    bad = good.replace("MODE ? SI : (IQ ^ T)", "MODE ? (IQ ^ T) : SI")
    assert bad != good, "the model's mode mux was not found to swap"
    (tmp_path / "swapped.v").write_text(bad)
    assert readout(tmp_path, tmp_path / "mapped.v", tmp_path / "swapped.v").startswith("FAIL")


def test_ports_keep_their_widths(netlists):
    """1-bit ports stay scalars in both netlists (the routed block names them clk, not clk[0])."""
    for lib, (d, _) in netlists.items():
        text = (d / "netlist.v").read_text()
        for port in ("clk", "rst_n", "mode", "si", "so"):
            assert re.search(rf"^\s*(input|output)\s+(wire\s+)?{port}\b", text, re.M), (lib, port)
        assert re.search(r"^\s*input\s+(wire\s+)?\[\d+:0\]\s*hit\b", text, re.M), lib


def test_stat_json_has_area(netlists):
    for lib, (d, stat) in netlists.items():
        top = stat["modules"]["\\pixel_column"]
        assert top["area"] > 0 and top["num_cells"] > 0, lib
        assert "module pixel_column" in (d / "netlist.v").read_text(), lib


def test_bad_input_is_named(tmp_path):
    with pytest.raises(synth.SynthError, match="RTL file not found"):
        synth.synthesize(tmp_path / "missing.v", "top", "kit", tmp_path / "o")
    with pytest.raises(synth.SynthError, match="'kit' or 'mixed'"):
        synth.synthesize(RTL, "pixel_column", "fast", tmp_path / "o")
    broken = tmp_path / "broken.v"
    broken.write_text("module pixel_column(input a; endmodule\n")
    with pytest.raises(synth.SynthError, match="yosys failed"):
        synth.synthesize(broken, "pixel_column", "kit", tmp_path / "o")
    assert not (tmp_path / "o" / "netlist.v").exists()


def test_full_column_mixed_is_smaller_and_reads_out(tmp_path, record_property):
    """The reference block at full size (32 x 12 bits): every flop a gt_cntsh_1, less cell
    area than kit-only, and the readout still counts right. Records the area ratio for the
    unmet list (targets.toml figure.column_*)."""
    area = {}
    for lib in ("kit", "mixed"):
        stat = synth.synthesize(RTL, "pixel_column", lib, tmp_path / lib)
        area[lib] = stat["modules"]["\\pixel_column"]["area"]
    record_property("figure:column_cell_area_ratio", area["mixed"] / area["kit"])
    assert "gt_cntsh_1: 384" in (tmp_path / "mixed" / "mapping.txt").read_text()
    assert area["mixed"] < area["kit"], area
    kit_models = [KIT_V / "sg13g2_stdcell.v", KIT_V / "sg13g2_udp.v"]
    full = {"NPIX": "32", "WIDTH": "12"}
    verdict = readout(tmp_path, tmp_path / "mixed" / "netlist.v", *kit_models,
                      REPO / "library" / "gamma_tally.v", params=full)
    assert verdict.startswith("PASS"), verdict
