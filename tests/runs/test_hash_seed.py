"""Python randomizes the hash of every string per process (PYTHONHASHSEED), so iterating a
set of names gives another order in every run: no layout, damage place or context may
depend on it. Two processes with different hash seeds must agree."""
import json
import os
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
# hand-placed latch, assembled and routed flop, flop drawn from its floorplan (flop template)
CELLS = ["gt_hitlat_1", "gt_lfsrb_1", "gt_tffr_1"]

_PROBE = """
import hashlib, json, sys
from pathlib import Path
sys.path.insert(0, {repo!r})
import klayout.db as kdb
from gamma_tally import damage as D
from gamma_tally.build import definitions, write_cell
from gamma_tally.verify import context

out = Path({out!r})

def geometry(gds, top):
    ly = kdb.Layout()
    ly.read(str(gds))
    h = hashlib.sha256()
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        region = kdb.Region(ly.cell(top).begin_shapes_rec(li))
        region.merge()
        h.update(f"{{ly.get_info(li)}}:{{sorted(str(p) for p in region.each())}}".encode())
    return h.hexdigest()

res = {{}}
for name in {cells!r}:
    gds = write_cell(name, out)
    res[name] = geometry(gds, name)
    top = context.CONTEXTS["between"](str(gds), name, str(out / f"{{name}}_between.gds"))
    res[name + " between"] = geometry(out / f"{{name}}_between.gds", top)
    for key, damage in (("contact", D.contact_removed), ("cut", D.inner_node_cut)):
        res[f"{{name}} {{key}}"] = damage(gds, name, out / f"{{name}}_{{key}}.gds",
                                        D.rng_for(D.DEFAULT_SEED, key, name)).what
print(json.dumps(res, sort_keys=True))
"""

_PLANTED = "print(list({'VDD', 'VSS', 'CLK', 'RESET_B', 'T', 'Q', 'cn', 'cp', 'm1', 'm2', 's1', 's2'}))"


def _run(code: str, hash_seed: int) -> str:
    env = dict(os.environ, PYTHONHASHSEED=str(hash_seed))
    return subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env,
                          check=True).stdout


def test_set_order_differs_between_hash_seeds():
    """Planted: a set of net names iterated as it is comes out in another order under
    another hash seed, so the comparison below can see such a dependence."""
    assert len({_run(_PLANTED, seed) for seed in (1, 2, 3)}) > 1


def test_layout_context_and_damage_do_not_depend_on_the_hash_seed(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    def probe(seed):
        out = tmp_path / f"seed{seed}"
        out.mkdir()
        return json.loads(_run(_PROBE.format(repo=str(REPO), out=str(out), cells=CELLS), seed))
    with ThreadPoolExecutor(2) as pool:      # the two processes side by side
        runs = list(pool.map(probe, (1, 2)))
    assert runs[0] == runs[1]
    assert set(runs[0]) == {f"{c}{k}" for c in CELLS for k in ("", " between", " contact", " cut")}
