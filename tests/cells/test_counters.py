"""Counter family (issue 4): each schematic netlists to the expected devices, and its
ngspice bench (cells/<cell>/bench/bench.py) finds the function correct at typ."""
import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from gamma_tally.build import write_cell
from gamma_tally.netlist import lvs_netlist
from gamma_tally.views.extract import extract

REPO = Path(__file__).resolve().parents[2]
pytestmark = pytest.mark.tools("xschem", "ngspice", "kit")

# cell: (ports in order, NMOS count, PMOS count, output-stage fingers)
CELLS = {
    "gt_tffr_1": ("CLK RESET_B T Q VDD VSS", 15, 15, 2),
    "gt_cntsh_1": ("CLK RESET_B MODE T SI Q CO VDD VSS", 21, 20, 2),
    "gt_cntsh_2": ("CLK RESET_B MODE T SI Q CO VDD VSS", 21, 20, 4),
    "gt_grayb_1": ("CLK RESET_B MODE T SI AI Q TO AO VDD VSS", 23, 23, 2),
    "gt_lfsrb_1": ("CLK RESET_B MODE A B Q VDD VSS", 19, 19, 2),
}


def bench_module(cell):
    spec = importlib.util.spec_from_file_location(f"bench_{cell}", REPO / "cells" / cell / "bench" / "bench.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def devices(path):
    text = path.read_text()
    head = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    devs = []
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0].startswith("M"):
            p = dict(t.split("=", 1) for t in tok[6:])
            devs.append({"name": tok[0], "pins": tok[1:5], "model": tok[5],
                         "w": float(p["w"].rstrip("u")), "l": float(p["l"].rstrip("u")),
                         "ng": int(p["ng"]), "m": int(p["m"])})
    return head.group(1), head.group(2).split(), devs


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_netlist_devices(cell, tmp_path):
    ports, n_n, n_p, ngo = CELLS[cell]
    name, got_ports, devs = devices(lvs_netlist(REPO / "cells" / cell / f"{cell}.sch", tmp_path))
    assert name == cell
    assert got_ports == ports.split()
    assert sum(d["model"] == "sg13_lv_nmos" for d in devs) == n_n
    assert sum(d["model"] == "sg13_lv_pmos" for d in devs) == n_p
    for d in devs:
        d_, g, s, b = d["pins"]
        assert b == ("VSS" if d["model"] == "sg13_lv_nmos" else "VDD"), d
        assert d["l"] == 0.13 and d["m"] == 1, d
        per_finger = d["w"] / d["ng"]
        limit = 0.86 if d["model"] == "sg13_lv_nmos" else 1.24     # layout band per finger
        assert 0.15 <= per_finger <= limit, d
        if d["ng"] > 1:                                             # only the Q/CO drive stage
            assert d["ng"] == ngo and g.endswith("s1"), d
    # every internal net is driven (a drain/source on it) and reaches two devices
    nets = {}
    for d in devs:
        for role, n in zip("dgs", d["pins"][:3]):
            nets.setdefault(n, []).append(role)
    for n, roles in nets.items():
        if n not in got_ports:
            assert len(roles) >= 2 and set(roles) & {"d", "s"}, (n, roles)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_function_typ(cell):
    mod = bench_module(cell)
    errors = mod.function(corners=("typ",))["typ"]   # one bit (and, for gt_cntsh, a chain)
    assert errors == []


def test_bench_catches_a_wrong_model():
    """The function check must fail when the expected behaviour is wrong (Q held)."""
    mod = bench_module("gt_tffr_1")
    b = mod.make()
    b.step = lambda q, i: q
    errors = b.check_function("typ", mod.VECTORS, mod.resets(), mod.PERIOD)
    assert len(errors) >= 5


@pytest.mark.tools("magic")
def test_bench_on_the_extraction(tmp_path):
    """--pex: the cell's extraction and the kit pair extracted from the kit's layout (both in
    Magic's port order, instantiated by name) pass at typ; the extraction with its T and
    RESET_B labels exchanged fails, so the bench simulates the netlist it is given."""
    mod = bench_module("gt_tffr_1")
    pex = extract(write_cell("gt_tffr_1", tmp_path), "gt_tffr_1", tmp_path)
    assert mod.function(("typ",), "dut", pex=pex)["typ"] == []
    assert mod.function(("typ",), "ref", pex=pex)["typ"] == []
    bad = tmp_path / "swapped" / pex.name
    bad.parent.mkdir()
    bad.write_text(re.sub(r"(?<=\s)(T|RESET_B)(?=\s)", lambda m: {"T": "RESET_B"}.get(m[1], "T"), pex.read_text()))
    assert bad.read_text() != pex.read_text()
    assert len(mod.function(("typ",), "dut", pex=bad)["typ"]) >= 5


@pytest.mark.tools("iverilog", "vvp")
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_verilog_model(cell, tmp_path):
    """The Verilog model follows the same vectors as the bench's Python model."""
    mod = bench_module(cell)
    b = mod.make()
    ins = b.inputs
    lines = [f"module tb; reg CLK=0, RESET_B=0; reg {', '.join(ins)};",
             f"wire {', '.join(b.outputs)};",
             f"{cell} u(" + ", ".join(f".{p}({p})" for p in ["CLK", "RESET_B"] + ins + b.outputs) + ");",
             "initial begin"]
    state, t = b.reset_state, 0
    lines.append("  " + " ".join(f"{p}={mod.VECTORS[0][p]};" for p in ins) + " #5 RESET_B=1; #5;")
    expect = []
    for k, v in enumerate(mod.VECTORS):
        lines.append("  " + " ".join(f"{p}={v[p]};" for p in ins) + " #5 CLK=1; #5 CLK=0;")
        state = b.step(state, v)
        out = b.out(state, v)
        lines.append('  $display("' + " ".join(f"{o}=%b" for o in b.outputs) + '", '
                     + ", ".join(b.outputs) + ");")
        expect.append(" ".join(f"{o}={out[o]}" for o in b.outputs))
    lines.append("  RESET_B=0; #1 $display(\"" + " ".join(f"{o}=%b" for o in b.outputs) + "\", "
                 + ", ".join(b.outputs) + ");")
    expect.append(" ".join(f"{o}={b.out(b.reset_state, mod.VECTORS[-1])[o]}" for o in b.outputs))
    lines += ["  $finish;", "end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-o", str(tmp_path / "tb"), str(REPO / "cells" / cell / f"{cell}.v"),
                    str(tmp_path / "tb.v")], check=True)
    out = subprocess.run(["vvp", str(tmp_path / "tb")], capture_output=True, text=True, check=True).stdout
    got = [ln for ln in out.splitlines() if "=" in ln and not ln.startswith("VCD")]
    assert got == expect


GRAY_TB = REPO / "tests" / "cases" / "gray" / "gray_chain_tb.v"
GRAY_MODEL = REPO / "cells" / "gt_grayb_1" / "gt_grayb_1.v"


def run_gray_chain(model, n, tmp_path):
    exe = tmp_path / f"gray{n}"
    subprocess.run(["iverilog", "-g2012", f"-Pgray_chain_tb.N={n}", "-o", str(exe), str(model),
                    str(GRAY_TB)], check=True)
    return subprocess.run(["vvp", str(exe)], capture_output=True, text=True, check=True).stdout


@pytest.mark.tools("iverilog", "vvp")
@pytest.mark.parametrize("n", [4, 8])
def test_gray_chain_counts_in_gray_code(n, tmp_path):
    """A parity bit and n gt_grayb_1 models chained as NOTES.md says step through the Gray
    sequence (one bit per step, wrap, hold, shift a state in and count on from it)."""
    out = run_gray_chain(GRAY_MODEL, n, tmp_path)
    assert "PASS" in out and "FAIL" not in out, out


@pytest.mark.tools("iverilog", "vvp")
@pytest.mark.parametrize("fault", [("and (AO, AI, !IQ);", "and (AO, AI, IQ);"),      # AO polarity
                                   ("and (TO, AI, IQ);", "buf (TO, IQ);"),          # TO ignores AI
                                   ("IQ <= MODE ? SI : (IQ ^ T);", "IQ <= MODE ? SI : T;")])
def test_gray_chain_catches_a_wrong_model(fault, tmp_path):
    text = GRAY_MODEL.read_text()
    assert fault[0] in text
    bad = tmp_path / "gt_grayb_1.v"
    bad.write_text(text.replace(fault[0], fault[1]))
    out = run_gray_chain(bad, 4, tmp_path)
    assert "FAIL" in out and "PASS" not in out
