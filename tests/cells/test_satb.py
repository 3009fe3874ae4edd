"""gt_satb_1 in its chain: a 12-bit counter of gt_cntsh_1 Verilog models with the
gt_satb_1 model at the bottom (tests/cases/satb/satb_chain_tb.v) stops at 4095 and raises
OVF exactly when a hit is refused; models with a planted fault must fail the same bench."""
import re
import subprocess

import pytest

from gamma_tally.build import CELLS_DIR
from gamma_tally.runs import run_guarded

BENCH = CELLS_DIR.parent / "tests" / "cases" / "satb" / "satb_chain_tb.v"
MODEL = CELLS_DIR / "gt_satb_1" / "gt_satb_1.v"
CNTSH = CELLS_DIR / "gt_cntsh_1" / "gt_cntsh_1.v"
FULL = 4095

pytestmark = pytest.mark.tools("iverilog", "vvp")


def run_chain(tmp_path, hits, model_text=None):
    model = MODEL
    if model_text is not None:
        model = tmp_path / "gt_satb_1_fault.v"
        model.write_text(model_text)
    exe = tmp_path / f"tb{hits}"
    subprocess.run(["iverilog", "-g2005", f"-Psatb_chain_tb.NHITS={hits}", "-o", str(exe),
                    str(BENCH), str(model), str(CNTSH)], check=True, capture_output=True)
    out = run_guarded(["vvp", "-n", str(exe)], tool="vvp (saturate chain)", guard_s=120,
                      capture_output=True, text=True, check=True).stdout
    m = re.search(r"RESULT COUNT=(\S+) OVF=(\S) WRAPPED=(\d) EARLY=(\d) HITS=(\d+)", out)
    assert m, out
    return {"count": int(m[1]) if m[1].isdigit() else m[1], "ovf": m[2], "wrapped": m[3] == "1", "early": m[4] == "1",
            "hits": int(m[5])}


def verdict(r):
    """The chain's required behaviour for r['hits'] hits presented (empty: correct)."""
    bad = []
    if r["count"] != min(r["hits"], FULL):
        bad.append(f"count {r['count']}, want {min(r['hits'], FULL)}")
    if r["ovf"] != ("1" if r["hits"] > FULL else "0"):
        bad.append(f"OVF {r['ovf']}")
    if r["wrapped"]:
        bad.append("wrapped")
    if r["early"]:
        bad.append("OVF before a hit was refused")
    return bad


@pytest.mark.parametrize("hits", [FULL, FULL + 1, 5000])
def test_chain_saturates(tmp_path, hits):
    r = run_chain(tmp_path, hits)
    assert r["hits"] == hits
    assert verdict(r) == [], r


FAULTS = {
    # the flag never set: the counter wraps
    "flag_never_set": [("IQ <= IQ | TC;", "IQ <= IQ;")],
    # the flag does not block the enable
    "enable_not_blocked": [("and (ENO, EN, IQN);", "buf (ENO, EN);")],
    # the flag looks at TC on the rising edge: set in the same edge that wraps the counter
    "flag_on_rising_edge": [("always @(negedge CLK or", "always @(posedge CLK or"),
                            ("CLK === 1'b0", "CLK === 1'b1")],
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_chain_bench_catches_a_planted_fault(tmp_path, fault):
    text = MODEL.read_text()
    for old, new in FAULTS[fault]:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    r = run_chain(tmp_path, 5000, text)
    assert verdict(r) != [], (fault, r)


# ---- funcheck stimulus: every single-input change from every reachable (vector, OVF) ----

def _load_stimulus_module():
    import importlib.util
    path = CELLS_DIR / "gt_satb_1" / "bench" / "stimulus.py"
    spec = importlib.util.spec_from_file_location("satb_stimulus", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _transitions_taken(mod, steps):
    """{((vector, OVF), pin)} taken by a stimulus (first vector names every input)."""
    vec = tuple(steps[0][p] for p in mod.INPUTS)
    q, taken = 0, set()
    assert not steps[0]["RESET_B"]           # starts under reset: OVF known
    for s in steps[1:]:
        (pin, val), = s.items()
        assert vec[mod.INPUTS.index(pin)] != val
        taken.add(((vec, q), pin))
        vec, q = mod.step(vec, pin, q)
    return taken


def test_funcheck_stimulus_takes_every_transition():
    import json
    mod = _load_stimulus_module()
    stored = json.loads((CELLS_DIR / "gt_satb_1" / "definition.json").read_text())["funcheck"]["stimulus"]
    assert stored == mod.stimulus()
    _, _, nodes = mod.walk()
    assert nodes == 24                       # 8 vectors x OVF 0, 4 vectors (RESET_B = 1) x OVF 1
    assert len(_transitions_taken(mod, stored)) == nodes * len(mod.INPUTS)
    # a walk cut short misses transitions: the count must see it
    assert len(_transitions_taken(mod, stored[:-10])) < nodes * len(mod.INPUTS)

