# gamma-tally

KLayout Python PCells generating compound standard cells for hit-counting pixel logic on
IHP SG13G2 (toggle and counter/shift flops, LFSR and Gray bits, hit and trim latches,
column mux, tri-state driver, clock buffer, filler). The cells sit on the kit's
`CoreSite` rows (0.48 x 3.78 um, Metal1 rails) and abut `sg13g2_stdcell`.

## Set-up (fresh machine)

```sh
PDK=ihp-sg13g2 make         # every cell, kit DRC / LVS / XOR, every view (LEF, Verilog, symbols, Liberty, datasheets)
PDK=ihp-sg13g2 make test    # builds the cells' GDS, netlists and extractions, runs the test suite
```

Both run `make venv`, the one place that installs Python packages: `.venv` (with the
system site packages, for `klayout.db`) and the pins of `requirements.txt`: pytest 9.2.0,
ortools 9.15.6755 (CP-SAT re-routing), matplotlib 3.11.2 and cairosvg 2.9.1 (datasheet page),
with what pip pulls in for them. `make` and `make test` install nothing else.

The kit: `PDK` unset or `ihp-sg13g2`, the kit at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` default
`/opt/pdk`). Any other `PDK` (this machine's shells default to `sky130A`: set
`PDK=ihp-sg13g2`) or a `PDK_ROOT` without the kit stops `make`, and every module, with an
error naming the kit or the full path; every module finds the kit through
`gamma_tally.tech.kit_root()`. `make clean`, `make refs` and `make venv` need no kit.

CI runs `.ci/run` on a fresh Debian 13 machine that has the tools below: `apt-get update`,
then `apt-get install --no-upgrade` of make, python3-venv, libcairo2 (for cairosvg), fontconfig
and fonts-dejavu-core (the schematic's text in the datasheet), ca-certificates (pip);
`.ci/check-tools`, which stops naming every missing tool, kit or flow; `make venv`;
`make test`; then it writes its wall time so far (`build/reports/ci.json`) and prints the
unmet list last (`make unmet CHECK_MARKS=1`, below). It exits 0 only when the tests pass and
every mark of the list agrees with its check. `.ci/run --setup-only` stops after `make venv`.
It needs no HOME of its own: each xschem run gets a temporary one.

Tools (from the machine's image, not from Debian's archive), versions measured here:

| tool | version | used for |
|---|---|---|
| KLayout: `klayout`, `klayout.db` in `/usr/bin/python3` (3.13) | 0.30.8 | drawing, PCells, XOR, pictures |
| KLayout in `$PYTHON_EXE` (default `/opt/eda/bin/python3`, 3.11) | 0.30.12 | the kit's `run_drc.py`, `run_lvs.py` |
| xschem | 3.4.7 | LVS netlists, schematic pictures |
| ngspice | 45 | characterization, function checks, benches, critical charge |
| Magic | 8.3.629 | extraction |
| Yosys | 0.69 | synthesis |
| OpenROAD, OpenSTA (`openroad`, `sta`) | 26Q2, 3.1.0 | reading LEF and Liberty, timing, place and route |
| Icarus Verilog (`iverilog`, `vvp`) | 13.0 | Verilog models, column readout |
| OpenROAD-flow-scripts at `$FLOW_HOME` (default `/opt/orfs/flow`), platform ihp-sg13g2 | (no version file) | place and route |
| kit ihp-sg13g2 at `$PDK_ROOT/ihp-sg13g2` | 0.3.0 | everything |

Netgen is not used (LVS is the kit's KLayout deck); klayout-pex (`kpex`) is optional
(extraction cross-checks). `make refs` copies the reference documents, with their
`INDEX.md`, from `../shared/refs/` into `docs/refs/` (not committed: not our text).

Runs are reproducible and sized by the CPUs the process may use (`nproc`, its affinity;
`gamma_tally/runs.py`), not by the machine's count: `make` builds and checks independent
targets (one cell each) on all of them unless `-jN` is given (`make -j1` for one at a
time), every worker pool (characterization, damage suite, cell sign-off tests, benches)
takes that many workers, the kit DRC runs one thread unless told otherwise (the kit's
`run_drc.py` would start one per machine CPU), every random choice has a fixed seed, the
CP-SAT re-router stops at a deterministic limit, and a subprocess time limit is only a
hang guard whose expiry is an error naming the tool. `make test` keeps pytest's temporary
folders in `build/pytest` (`--basetemp`, emptied by each run).


## Layout of the repository

| path | what |
|---|---|
| `gamma_tally/tech.py` | reads the kit once: rule values (`sg13g2_tech_mod.json`, `drc_rules`), site and track pitches (LEF), well/implant template (the kit's filler), layers (`sg13g2.lyp`) |
| `gamma_tally/primitives.py` | finger stacks, tap strips, row frame (rails, ties, pins), pin stubs, guard ring; every parameter checked before anything is drawn |
| `gamma_tally/cells/*.py` | one source per cell family, assembling the primitives |
| `gamma_tally/pcells.py` | the PCells and the `gamma_tally` KLayout library |
| `gamma_tally/build.py`, `netlist.py` | GDS of each cell from its definition; LVS netlist from its schematic via xschem |
| `gamma_tally/verify/` | harness: `drc.py`, `lvs.py`, `xor.py`, `context.py` (alone / between kit cells and between the kit's fillers / abutment array) |
| `gamma_tally/check.py` | all checks of a cell in its run folder `build/check/<cell>/` (`result.json`); merged into `build/reports/verification.md` |
| `gamma_tally/runs.py` | usable CPU count (affinity), subprocesses with a hang guard (`ToolHung`), fresh run folders |
| `gamma_tally/ngspice.py` | the one ngspice runner: kit `.spiceinit` + one thread in the run folder, every error raised, hang guard |
| `targets.toml`, `gamma_tally/verify/targets.py` | the unmet list: every target and the check that decides it (`make unmet`) |
| `cells/<cell>/` | hand-made views: `<cell>.sch` (xschem, drawn first) and `definition.json` (family and PCell parameters) |
| `library/` | merged LEF, Verilog and Liberty (typ, slow) with the Liberty input hashes |
| `flow/` | reference blocks (later issues) |
| `tests/<subsystem>/` | pytest, by subsystem; `tests/cases/` inputs we wrote, `tests/fixtures/` files from elsewhere |
| `docs/` | short reports of measured results; `docs/refs/`: the reference documents, copied by `make refs` (not committed) |
| `requirements.txt`, `.ci/` | pinned Python packages (`make venv`); CI entry `.ci/run` and its tool check |

## What is committed and why

Sources: the drawing code and PCells (`gamma_tally/`), each cell's xschem schematic and
`definition.json`, the hand-written Verilog models of sequential cells, the cells' benches,
the flow configurations, the tests and their cases. Some generated views are committed as
well, because a library user takes them without building anything; the tests regenerate each
and require it to equal the committed file exactly, so a stale view fails:

| view | committed files | regenerated and compared by |
|---|---|---|
| LEF | `cells/<cell>/<cell>.lef`, `library/gamma_tally.lef` | `tests/views/test_lef.py` (from fresh layouts), `make lef-check` |
| Verilog, where generated (combinational cells, fillers) | `cells/<cell>/<cell>.v` with the "Generated" header, `library/gamma_tally.v` | `tests/views/test_verilog.py`, `make verilog-check` |
| Liberty typ and slow, and their input hashes | `library/gamma_tally_typ_1p20V_25C.lib`, `library/gamma_tally_slow_1p08V_125C.lib`, `library/*.hashes.json` | `tests/views/test_characterize.py` (fresh extractions; a cell whose inputs hash as recorded is reused, any other re-simulated) |
| datasheet tables | `cells/<cell>/<cell>_datasheet.md` | `tests/views/test_datasheet.py`, `make datasheet-check` |

Everything else that is built goes to `build/` (GDS, netlists, extractions, DRC/LVS
databases, ORFS runs, datasheet PDF/PNG, reports) or `.venv/` and is not committed;
`.gitignore` also hides the tools' own outputs (`*.gds`, `*.lyrdb`, `*.raw`, `*.vcd`, `*.spef`,
`*.def`, `*.odb`, `*.log`, ...) wherever they are written.

## Using the library in KLayout

```python
import sys; sys.path.insert(0, "path/to/gamma-tally")
import klayout.db as kdb
from gamma_tally.pcells import register
register()                                   # KLayout library "gamma_tally"
ly = kdb.Layout(); ly.dbu = 0.001
buf = ly.create_cell("gt_ckbuf", "gamma_tally", {"fingers": 4})
```

The same script runs under `klayout -zz -r script.py` (set
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`). PCells: `gt_mos_stack`,
`gt_tap_strip`, `gt_row_frame`, `gt_pin_stub`, `gt_fill`, `gt_ckbuf`, `gt_tsbuf`, `gt_cfglat`, `gt_flop` (the assembled cells, by name), `gt_ringed` (the guard-ringed cells, by name). A bad parameter
raises `ParameterError` naming the parameter and the rule (drawing functions), or
leaves an empty variant with KLayout's error marker (PCells).

## Checking one cell

```sh
python3 -m gamma_tally.build gt_ckbuf_4                       # build/gds/gt_ckbuf_4.gds
python3 -m gamma_tally.netlist cells/gt_ckbuf_4/gt_ckbuf_4.sch build/netlist
python3 -m gamma_tally.verify.drc build/gds/gt_ckbuf_4.gds gt_ckbuf_4 --context all
python3 -m gamma_tally.verify.lvs build/gds/gt_ckbuf_4.gds gt_ckbuf_4 build/netlist/gt_ckbuf_4.spice
python3 -m gamma_tally.verify.xor build/gds/gt_ckbuf_4.gds gt_ckbuf_4
python3 -m gamma_tally.check --cell gt_ckbuf_4        # all of them: build/check/gt_ckbuf_4/result.json
```

`make check` (part of `make`) is one target per cell, `gamma_tally.check --cell`, each in
its own run folder `build/check/<cell>/` (emptied first; a failing check is recorded, a tool
error leaves no result), then `--merge` writes `build/reports/verification.md` and fails if
any check did; `make -jN` checks N cells at once (default: every usable CPU), each kit DRC on
one thread. Measured on 3 pinned CPUs (`taskset -c 0-2 make check`, 14 cells, machine load
7-15): 2076 s one cell after the other (kit DRC on its default 8 threads), 629 s per cell in
parallel; the same 70 results.

DRC is the kit's `run_drc.py --no_density` with the extra rules (`sg13g2_maximal.drc`)
on. LVS is the kit's `run_lvs.py`; it exits 0 on a mismatch, so `verify.lvs` judges the
lvsdb itself: every cross-reference pair, every pin pair's names, the lvsdb's port
mismatch messages and the log. A pin pair with one side missing is a mismatch, with one
exception derived from the netlists: a pin that connects to nothing, in either netlist. A
routed block's clock tree has dummy loads (a kit buffer or inverter on a clock net whose
output drives nothing); a kit cell used only that way has no output pin in the layout's deep
extraction while the CDL declares one. `verify.lvs` accepts such a pin (and lists it in
`LvsResult.accepted`) only when its circuit is instantiated (not the top), the pin's net
inside the cell is matched, and at every instance the net on the pin makes no other
connection (no device, no other subcircuit pin, no port). `tests/cases/lvs/dummy_load.py`
builds a hand-routed case from the kit's cells; the same missing pin behind a real
connection (to an inner net, or to a port whose wire runs over the pin without its via) and
an unlabelled top port still fail (`tests/harness/test_lvs_dummy_load.py`). The kit deck cannot compare a cell without devices (the
kit's own `sg13g2_fill_2` fails the same way), so a filler is compared abutted to
`gt_ckbuf_4` against the buffer's netlist (`--beside`): it must add no device, net or short.

## Damage suite (do the checks catch faults?)

```sh
make venv && .venv/bin/python -m pytest -q tests/damage     # part of `make test`; needs `make` artefacts
GT_DAMAGE_SEED=1234 .venv/bin/python -m pytest -q tests/damage       # damage other places
```

`tests/damage/` copies each cell's built artefacts (`build/gds`, `build/netlist`,
`build/pex`, `library/gamma_tally.lef`, the typ Liberty) into a temporary folder, damages
the copies (`gamma_tally/damage.py`) and requires the project's own check to fail and name
the fault: a Metal1/GatPoly gap below M1.b/Gat.b (kit DRC, marker at the gap), the only
contacts of a node removed, two asymmetric inputs swapped, an inner node cut (kit LVS), a
LEF pin moved off its shape (`views.lef.check_against_layout`, also run by `--check`), a
delay of the re-simulated arc halved (`characterize.resim`), a kit cell renamed into the
library (XOR), a declared guard ring removed, opened, left uncontacted or cut from its rail,
or declared on the wrong rail (`verify.guard`; n/a for cells without rings). Every cell with a `definition.json` gets every class; where one cannot apply
(a filler has no inputs) the table says n/a and why. Places are drawn from a seed
(`damage.DEFAULT_SEED`, a constant, so one commit is damaged alike every day; printed with
the table; `GT_DAMAGE_SEED` sets another). The suite damages only current artefacts: `make -q`
must find every `build/gds`, `build/netlist` and `build/pex` file it copies up to date with
its sources, else it refuses and names the stale or missing files (`make gds netlists pex`).
A damage counts as caught only where the undamaged copy passes the same check (LVS, LEF
against the layout, re-simulation). The table ends the pytest output and goes to
`build/reports/damage.md`; any "no" fails. Jobs run in parallel and class 1 checks all cells in
one kit DRC run (the damaged copies side by side): with a core per job the wall time is
about one DRC plus one LVS; the table's header gives the run's wall time, each row its seconds.

## The unmet list (what is not built or not met yet)

```sh
make unmet            # the rows of targets.toml not met by this checkout's build and last test run
make release-check    # exit 1 while the list holds a row (no release tag is cut before)
```

`targets.toml` lists, in our words, every row, cell, view, check and planted fault of the
brief (`../shared/BRIEF.md`) and every figure target an issue set (cell widths, the column's
area ratio, characterization accuracy, CI time), each with the check that decides it: test
outcomes of this run (`build/reports/tests.json`, written by `tests/conftest.py` at the end of
every pytest session, with the figures tests record), files the run built, or a figure
measured from them (a cell's width from `build/gds`, a Liberty or LEF entry, a schematic's
readability, a symbol's pins). `python3 -m gamma_tally.verify.targets` evaluates it and prints
each unmet row with its target and the figure measured (or "not measured in this run"); rows
with no check yet (`none = "..."`) stay unmet. Per-cell rows run over the roster in
`[cells]`: the brief's 14 cells and the phase-2 pair (our names gt_cntshrh_1, gt_cfglatd_1).

Each row is marked `met = true|false` (per-cell rows: `unmet = [cells]`). `.ci/run` prints the
list at its end and runs it with `--check-marks`: CI fails when a mark disagrees with its check
either way (a row marked met whose check fails or did not run; a row marked unmet whose check
passes), when a row of the brief is quoted by no item, or when a cell of the brief or of
`cells/` is missing from the roster (`tests/targets/` plants each case).

Nothing else is skipped: `make test` runs pytest with `-rfEs`, and a skip fails the session unless
its reason starts with `unmet <row>` of a row marked unmet (`targets.skip_unmet(row, why)`). A
test that needs a tool carries `@pytest.mark.tools("iverilog", ...)` (a command on PATH, or
`kit`, `orfs`, `ortools`) and fails naming the tool where it is missing.

A schematic counts as drawn (row `view.schematic_readable`) when at least half of its
transistors' signal terminals (drain, gate, source; not the body, not a supply) are joined by
wires or pin contact to another transistor or a port (`gamma_tally.verify.schematic`; today's
schematics label every terminal and score 0 %). A symbol (`view.symbol`) is
`cells/<cell>/<cell>.sym` with one pin per schematic port, same direction; `make symbols`
writes them (`gamma_tally.views.symbol`: a `type=subcircuit` box, inputs left, outputs right,
VDD top, VSS bottom, pins in the schematic's port order), and a test places every symbol in
one schematic that xschem netlists as calls of the cells' subcircuits.

## Cells

| cell | sites | area um2 | kit nearest | kit area um2 | notes |
|---|---|---|---|---|---|
| gt_fill_1 | 1 | 1.814 | sg13g2_fill_1 | 1.814 | rails, ties, wells only; its tie implant runs 0.11 um past each edge inside the rail band (pSD.k alone) |
| gt_ckbuf_4 | 8 | 14.515 | sg13g2_buf_4 | 14.515 | PMOS:NMOS 2:1 in both stages, tpLH/tpHL 151/157 ps at 65 fF (schematic, typ) |
| gt_tsbuf_2 | 8 | 14.515 | sg13g2_ebufn_2 | 18.144 | tri-state column driver, active-low TE_B; stacked output, 2 fingers 0.72/0.96 um; hand-placed, Metal2 jumpers |
| gt_tffr_1 | 29 | 52.618 | sg13g2_dfrbpq_1 + xor2_1 | 63.504 | toggle flop, async reset; 30 T; assembled from the schematic |
| gt_tffr_2 | 31 | 56.246 | sg13g2_dfrbpq_2 + xor2_1 | 65.318 | as gt_tffr_1, 2x output (four Q fingers) |
| gt_lfsrb_1 | 32 | 58.061 | sg13g2_sdfrbpq_1 + xor2_1 | ~78 | LFSR bit with shift mode, async reset; 38 T; assembled |
| gt_cntsh_1 | 38 | 68.947 | sg13g2_sdfrbpq_1 + xor2_1 + and2_1 | ~85 (47 sites) | counter/shift bit, async reset, carry out CO = T & Q; 41 T; assembled; 38 sites is a shortfall of the issue's 36 |
| gt_cntsh_2 | 41 | 74.390 | sg13g2_sdfrbpq_2 + xor2_1 + and2_1 | 88.906 (49 sites) | gt_cntsh_1 with 2x Q drive (four Q fingers); 41 T; assembled (gt_cntsh_1's placement + 2 fingers + 1 spacer, every input with a Metal2 access terminal); see cells/gt_cntsh_2/NOTES.md |
| gt_grayb_1 | 40 | 72.576 | sg13g2_sdfrbpq_1 + xor2_1 + and2_1 + nor2b_1 | 96.163 (53 sites) | Gray-code counter bit with shift mode: Q <= MODE ? SI : Q ^ T, TO = AI & Q, AO = AI & !Q; a chain of n bits plus one parity bit counts in Gray code (Icarus chain test); 46 T; assembled (one more routing spacer and five inputs with Metal2 access terminals, so that every pin is reached); see cells/gt_grayb_1/NOTES.md |
| gt_cfglat_1 | 10 | 18.144 | sg13g2_dlhq_1 | 30.845 | trim latch, transparent while GATE = 1; 14T static, output inverter outside the loop; hand-placed, gb crosses in poly |
| gt_colmux4_1 | 20 | 36.288 | sg13g2_mux4_1 | 38.102 | 4:1 column mux, TG tree + select inverters + inverter-pair restore, 20 T (kit 26); inputs drive TG source/drain only; A0->X 190/185 ps vs kit 205/231 ps at 10 fF (schematic, typ); assembled. Over the 14-site aim: see cells/gt_colmux4_1/NOTES.md |
| gt_hitlat_1 | 8 | 14.515 | sg13g2_dllrq_1 (NAND SR: 2 x sg13g2_nand2_1) | 29.030 (14.515) | hit latch, clear dominant: HIT (active high) sets Q, CLR_B (active low) clears and wins; OAI21 + inverter loop, own output inverter, 10 T static; HIT->Q 194 ps vs dllrq 261 ps at 10 fF (schematic, typ); assembled; see cells/gt_hitlat_1/NOTES.md |
| gt_satb_1 | 31 | 56.246 | sg13g2_dfrbpq_1 + inv_1 + or2_1 + nor2b_1 | 72.576 (40 sites) | overflow/saturate gate for a T -> CO chain: ENO = EN & !OVF to T of bit 0, the chain's top carry TC sets the sticky OVF on the CLK falling edge (carry settled; a level latch would set on carry glitches), so a 12-bit gt_cntsh_1 chain stops at 4095 and OVF = 1 exactly when a hit was refused; 35 T; assembled; see cells/gt_satb_1/NOTES.md |
| gt_cfglatd_1 | 24 x 2 rows | 87.091 | sg13g2_dlhq_1 | 30.845 | hardened trim latch: DICE storage (20 T, NMOS-access write), double height VSS-VDD-VSS, NMOS and PMOS inside closed contacted guard rings (ringed family); like DICE pairs 3.90 um apart; see cells/gt_cfglatd_1/NOTES.md, docs/hardening.md |

## Hardened cells (issue 8)

```sh
python3 -m gamma_tally.verify.guard build/gds/gt_cfglatd_1.gds gt_cfglatd_1   # declared guard rings present?
python3 -m gamma_tally.views.qcrit gt_cfglatd_1 --corner typ --corner slow --shape fast --shape slow --pairs --jobs 3
python3 -m gamma_tally.views.spacing gt_cfglatd_1                              # node pairs' diffusion distance
```

`gamma_tally/hardened.py` holds the device lists (xschem writer as the counter family);
`gamma_tally/cells/ringed.py` places and routes them in double-height rows whose NMOS and
PMOS sit inside closed, contacted ptap/ntap rings (the assembler's router on the ringed
track plan). A cell declares its rings in `definition.json` (`"guard_rings"`); the guard
check reads the GDS and requires each ring closed around its devices, with its implant and
well, contacted along it and tied to its rail through Metal1; damage class 7 removes, opens,
leaves a ring uncontacted or cuts its Metal1 from the rail on a copy (and declares it on the wrong rail) and requires
the check to fail. `qcrit --pairs` strikes the seu section's `"pairs"` together (the same
charge on both nets). Results: `docs/hardening.md`.

## Views: LEF, Verilog, function check

```sh
make symbols    # cells/<cell>/<cell>.sym: xschem symbol from the schematic's ports (committed)
make lef        # cells/<cell>/<cell>.lef + library/gamma_tally.lef, from the layout (committed)
make verilog    # cells/<cell>/<cell>.v (generated for combinational cells and fillers) + library/gamma_tally.v
make funcheck   # each model against its Magic-extracted netlist in ngspice, typ and slow
```

`make lef-check` / `make verilog-check` regenerate and compare with the committed files.
Sequential cells carry a hand-written model `cells/<cell>/<cell>.v` (no "Generated" header:
the generator never overwrites it) and a `"funcheck": {"clock": "CLK", "async": {"RESET_B": 0}}`
entry (or an explicit `"stimulus"`) in `definition.json`.

## Characterization (Liberty)

```sh
make pex          # Magic extraction of every cell -> build/pex/<cell>_pex.spice
make liberty      # library/gamma_tally_typ_1p20V_25C.lib, library/gamma_tally_slow_1p08V_125C.lib
make anchor       # kit cells through the same flow, compared with the kit's Liberty -> docs/accuracy.md
make bench-char   # wall/CPU time: one flip-flop at one corner, the whole library at both corners
```

`gamma_tally/views/characterize/` runs ngspice 45 on the extracted netlists with the
kit's models, on the kit's own grids (read from the kit's Liberty at run time). What to
characterize comes from the `"liberty"` section of each `definition.json`
(schema: `cells/README.md`): arcs, constraints and leakage states are derived from the
cell's function. `JOBS=N` sets the number of parallel ngspice processes (default: the
CPUs the process may use). `make test` regenerates both Liberty files from fresh layouts and compares them
with the committed ones byte for byte, through a hash gate: beside each Liberty file,
`library/<lib>.hashes.json` records per cell the hash of everything its group is computed
from (definition, canonical extracted netlist, area, corner, characterizer sources, kit
models and Liberty, ngspice version and runner, `CHAR_*` settings) and the hash of the group itself.
A cell whose inputs and group still hash as recorded is copied; any other is characterized
again and must then give the committed bytes (and the committed hashes), so a changed
layout, netlist or description fails the check until `make liberty` is run and committed.
`make liberty` uses the same gate (`--force` characterizes everything;
`python3 -m gamma_tally.views.characterize --reuse DIR` also takes intact groups whose
inputs hash the same from another library folder, e.g. a worktree where a cell was
characterized). The `"seu"` bench section of a definition is not a characterizer input.
Leakage is the DC operating point (`.op`) of each reachable state. The four newest cells
(gt_satb_1, gt_grayb_1, gt_cntsh_2, gt_cfglatd_1) at typ + slow took 52 min wall,
17700 s CPU (JOBS=7, shared 8-core machine); the whole library (28 cell-corners, 1418
jobs) 10082 s wall, 42079 s CPU (JOBS=5, shared 8-core machine).

## ngspice runner

Every ngspice start (characterization, funcheck, qcrit, the cell benches,
`tests/cases/ckbuf_balance_sweep.py`, `ngspice -v` for the hash gate) goes through
`gamma_tally/ngspice.py`. The run folder (the caller's, or a temporary one) gets the kit's
`.spiceinit` with `set num_threads=1`, the deck and its log; ngspice runs with
`PDK=ihp-sg13g2 OMP_NUM_THREADS=1`. A non-zero exit, any `Error`/`fatal` line, an aborted
analysis (timestep too small) or a print of a missing vector raises, naming the deck and
quoting the lines. A measurement that found no event (ngspice 45:
`Error: measure  NAME  KIND(WHICH) : out of interval`, the line echoed with `failed!`) is
returned as failed only to a caller that allows it: the bench bisections read it as a
failing offset, the characterizer's delay tables name the arc that did not switch;
everywhere else it is an error. The timeout (1800 s) is a hang guard: it raises a hang,
never gives a result. A missing ngspice or a hung `ngspice -v` stops the hash gate.
`CHAR_KEEP=DIR` keeps each characterization deck's run folder as `DIR/<deck>/`.
Tests: `tests/ngspice/`.

## Datasheet

```sh
make datasheet        # cells/<cell>/<cell>_datasheet.md (committed) + build/datasheets/<cell>.pdf, .png
make datasheet-check  # regenerate the .md files and compare with the committed ones
```

One A4 page per cell: function or next-state table, pins with input capacitance (typ),
layout picture (KLayout, kit layer colours) and schematic (xschem SVG via cairosvg), area
and sites beside the kit equivalent, delay/transition/constraints, internal energy and
leakage at typ and slow beside the kit equivalent's Liberty values. Table values are
interpolated at 0.0966 ns input slew and 20 fF load (the kit grids differ per drive
strength, so both are read at the same point). A cell missing from `library/*.lib` shows
"not characterised yet" and the kit's arcs. The page uses matplotlib and cairosvg from
`.venv` (`make venv`); `python3 -m gamma_tally.views.datasheet --md-only` needs neither.
A new cell needs its `_datasheet.md` committed: `make test` compares it.

## Assembler (netlist-driven layout of the flip-flops)

`gamma_tally/assembler.py` places a cell's transistors from its LVS netlist as gate columns
on the row template (shared-gate CMOS pairs, split-gate transmission gates, diffusion
sharing found by annealing, empty slots for Act.b) and routes it on a rule-derived grid
with a negotiated-congestion router (Metal1 both ways, Metal2 for crossings, Via1). The
tracks run at the pitch where a Via1 pad keeps M1.b from a wire on the next track (7
tracks in the row), so a via blocks only its own track; Metal1 pieces below M1.d widen
off the grid into the room their neighbours leave. Every size comes from `tech.py`.

The flop family (`gamma_tally/cells/flops.py`) builds gt_tffr_2, gt_lfsrb_1, gt_cntsh_1 and the
other flops from their schematics. Finding a placement that routes takes minutes and is done once:

    python3 -m gamma_tally.assembler gt_lfsrb_1 --max-sites 36

prints the `placement` that `definition.json` stores; each build replays it (seconds) and
refuses it, naming the devices, when the schematic no longer matches. gt_cntsh_1 (41 T)
routes at 38 sites, not yet at 36 or 37 (cells/gt_cntsh_1/NOTES.md).

## Flop template (Metal1 and poly only, issue 16)

`gamma_tally/cells/flop_template.py` (family `flop_template`, PCell `gt_flop_template`)
draws a flip-flop from its hand floorplan `cells/<cell>/floorplan.txt`: a stick diagram,
one text row per layer (`df` diffusion, `po` poly, `m1` Metal1) and height (`rB`, the NMOS
row `N`, four gap tracks `g1`-`g4`, the PMOS row `P`, `rT`), written per function block in
the fixed order clock | input | master | slave | output. Columns are half a contacted gate
pitch apart; NMOS and PMOS chains are independent; a `=` source is tied to its rail through
Activ into the tie (no Metal1); poly runs along `rB`/`rT` carry a clock phase; gates jog in
the gap. Every size comes from `tech.py` (heights from the rails, ties, runs and contact
rules; finger widths from the schematic). Before drawing, the floorplan is checked against
the schematic (every finger, width and net; each net one piece) and the grid's rules
(neighbouring nets, poly contacts, end caps); an error names the block, level and column.
No Metal2 and no Via1 are drawn; `tests/views/test_template_cells.py` checks that and the
pins' Via1 access (geometric and OpenROAD, both track plans) for every template cell.

The routes of a floorplan are design work done once and stored in it:

    python3 -m gamma_tally.stickroute gt_tffr_1 --write   # needs .venv (ortools)

`stickroute.route_exact` states the whole cell as one CP-SAT model on the stick grid
(a Boolean per net and grid node and step, a flow per net for connectivity, the template's
rules as constraints): it returns a routing or proves there is none (INFEASIBLE, usually in
under two minutes), which is how placements are compared. `--shorten x,xp,xsu` re-solves groups of nets of a routed
floorplan with wire cost as the objective, every other net held, and keeps only shorter
routes. gt_tffr_1 is on the template at 28 sites (cells/gt_tffr_1/NOTES.md).

## Synthesis of a block, kit-only or with gamma-tally (issue 6)

```sh
python3 -m gamma_tally.synth flow/pixel_column/pixel_column.v pixel_column kit   build/flow/kit
python3 -m gamma_tally.synth flow/pixel_column/pixel_column.v pixel_column mixed build/flow/mixed
```

Any RTL file, its top module and `kit` or `mixed`; `-p NAME=VALUE` sets a parameter.
Each writes `netlist.v`, `stat.json` (Yosys `stat -json` with Liberty areas), `stat.txt`
and `mapping.txt` into the folder. `mixed` maps by function, not by RTL style: Yosys
makes a generic netlist with plain flops (enables folded into D), then for every flop the
exact truth table of its D cone is tested for `MODE ? SI : Q ^ T` (gt_cntsh_1) or
`Q ^ T` (gt_tffr_1); where one bit's T equals T & Q of another gt_cntsh_1 it takes that
bit's CO pin. The T cones (Q and MODE tied to 0) go back to Yosys, which maps them and
every unmapped flop to sg13g2_stdcell. Only cells present in `library/*_typ_*.lib` are
used. `flow/pixel_column/pixel_column.v` is the reference block (32 pixels x 12-bit
count/shift counters); `tests/cases/flow/pixel_column_alt.v` is the same block in another
style (generate loop, adder of the hit bit, concatenation shift) and maps the same way;
`tests/cases/flow/pixel_column_tb.v` counts known hits into every pixel, shifts all bits
out and checks them, on RTL, kit-only and mixed netlists (`tests/flow/`).

## Flow: place and route with OpenROAD-flow-scripts (issue 6, issue 14)

```sh
make column          # pixel column: synthesis kit + mixed, ORFS to the final GDS, each signed off
                     #   (OpenSTA on the routed SPEF, kit DRC, kit LVS deep); report
                     #   build/flow/pixel_column_report.md (copy: docs/pixel_column.md)
make column COLUMN_STOP=grt   # the same, stopping at global route (no sign-off)
make column-signoff           # sign-off only, of both columns already routed (-kit / -mixed: one)
make every-cell               # every-cell block, every row cell: ORFS, OpenSTA, kit DRC, kit LVS (signoff.md/json)
make pin-access               # can the router reach every pin of every cell, on both track plans? (exit 1 if not; about 15 min CPU)
make ripple                   # 8-bit counter, mixed synthesis -> 8 x gt_tffr_1, to the final GDS
```

ORFS (`$FLOW_HOME`, default `/opt/orfs/flow`, platform ihp-sg13g2) runs on our own Yosys
netlist: `python3 -m gamma_tally.orfs DESIGN VARIANT --netlist N` (or `--rtl R --top T --lib
kit|mixed`, which runs `gamma_tally.synth` first) hands it over through
`SYNTH_NETLIST_FILES`, so ORFS does not synthesize again. `flow/common.mk` adds gamma-tally:
`ADDITIONAL_LEFS` / `ADDITIONAL_LIBS` (a snapshot of `library/gamma_tally.lef` and the typ
Liberty, copied into the run folder so editing the library mid-run does not make ORFS start
over), `ADDITIONAL_GDS` (our cells' GDS from `build/gds/`, built by `make gds`; ORFS merges
them with the kit's into `6_final.gds`), and points `LIB_FILES` at the kit's Liberty (ORFS's
copies are older). `flow/<design>/config.mk` and `constraint.sdc` hold the rest: the column
at 40 % core utilisation, the small blocks on a fixed 140 x 140 um die (the power ring needs a
core of 100 um, 20 um inside the die). Clock: 25 ns (40 MHz class) for every block, the same
SDC for kit and mixed. `NUM_CORES` (default 2) per ORFS run. Everything goes to
`build/flow/<design>/<variant>/` (ORFS's `WORK_HOME`), emptied before each run (ORFS would
take an earlier run's results as done), with `times.json` (wall time of the synthesis and of
the ORFS run); a run started in the background (`orfs.start`) writes its output beside it,
`<variant>.driver.log`. The driver calls ORFS's make once, for the last stage wanted:
with `SYNTH_NETLIST_FILES` ORFS copies the netlist keeping its old time stamp, so a second
make call (say `make route` after `make grt`) redoes every stage from synthesis. Each stage's
own time is read from ORFS's logs. Every gamma-tally instance is do-not-touch in ORFS
(`flow/keep_gt.tcl`, released for CTS, which reconnects clock pins): otherwise
`remove_buffers` takes gt_ckbuf_4 out and the resizer may swap our cells.

`python3 -m gamma_tally.flowreport DESIGN VARIANT...` gathers, side by side, ORFS's per-stage
metrics (the furthest stage reached), the cell usage of the last database (OpenROAD; fill
and decap cells counted apart; every cell type), Yosys's stat, the wall time of each stage
(the driver's, each ORFS stage from ORFS's own logs, and the sign-off's steps) and, where
`gamma_tally.signoff` ran, its OpenSTA slacks, kit DRC and kit LVS results. It flags a
gamma-tally cell whose Liberty has no internal power on its input pins (its power is then
understated: docs/pixel_column.md).

`python3 -m gamma_tally.signoff DESIGN [--variant V --netlist N] [--skip-flow]` is the block
sign-off (`make every-cell`; `make column` runs it with `--skip-flow` on each column, and
`python3 -m gamma_tally.orfs ... --stop finish --signoff` after its own run): ORFS to the
final GDS (or the one already in build/flow/DESIGN/VARIANT); OpenROAD extracts the routed parasitics (the platform's RCX rules) and
writes the routed netlist as CDL (`write_cdl`, masters: the kit's CDL and our xschem LVS
netlists, `make netlists`); OpenSTA reads the kit's Liberty and ours, the routed Verilog, the
SDC and the SPEF (propagated clock); the kit's DRC (`run_drc.py --no_density`, extra rules on,
through `gamma_tally.verify.drc`) and the kit's LVS (`run_lvs.py --run_mode=deep`, judged by
`gamma_tally.verify.lvs`: every pair, pin names, the lvsdb messages and the log) on the merged
GDS. Deep mode keeps the block's hierarchy: in the default flat mode the cells' own pin labels
become top-level nets and ports of the layout and the comparison fails on ports although the
circuit matches. Clock-tree dummy loads (kit buffers whose output drives nothing) are the
one kind of pin missing on one side that the judge accepts, and the report lists them
("Checking one cell"). For the every-cell block the sign-off also requires every row cell
of the LEF in the routed netlist (`--every-cell` asks it of another design).

`gamma_tally.pinaccess` places every cell of a LEF in every orientation a block gives it
(N and FN on VSS rows, FS and S on VDD rows; a double-height cell in all four on VSS rows)
and at each of 7 consecutive sites (ORFS's Metal2 tracks are 0.42 um apart, the sites 0.48 um,
so the cell meets every Metal2 offset), each pin on its own net, and runs OpenROAD's
`pin_access` (the first step of detailed routing, where ORFS stops with DRT-0073) on
Metal2-Metal5, on two track plans: ORFS's platform tracks (`make_tracks.tcl`, what `make
column` uses) and the kit's LibreLane plan (`libs.tech/librelane/sg13g2_stdcell/tracks.info`,
the tech LEF's pitches, Metal2 at 0.48 um). It lists every pin without an access point with
its orientations and exits 1 if there is any; no pin is expected to fail. `--row-pairs 4`
also walks the 8 Metal1 offsets a row can have (about four times as long).

### What the flow changed in the library

Running our cells through ORFS found three faults of the abstracts, fixed in
`gamma_tally/views/lef.py` (the committed LEF files are regenerated, `make lef-check` agrees):
1. a signal pin's PORT was only its labelled 0.16 um Metal1 pad, the rest of its net OBS:
   no Via1 fits on such a pad without touching the obstruction (DRT-0073 on gt_cfglat_1 D,
   gt_tsbuf_2 A, gt_tffr_2 RESET_B). The port is now all the metal of the net, as the kit
   writes it;
2. Metal2 of a pin's net (the assembled flops' output and T columns) was OBS lying over
   the pad (DRT-0073 on gt_tffr_1 T and Q): it is now part of the PORT (LAYER Metal2);
3. Via1 cuts were not in the LEF: the router dropped its Via1 half onto a cell's cut of the
   same net (V1.a, two markers in the kit DRC of the routed counter): the cuts are now in the
   PORT (own net) or OBS.

### Pin access

`make pin-access` listed four pins the router could not reach. Found with OpenROAD's
`pin_access` on the LEF and `python3 -m gamma_tally.views.access` (a geometric check: is there
a point of the pin's Metal1 where a tech-LEF Via1 fits, its Metal1 M1.b from other nets, its
Metal2 landing Mn.b from the cell's other Metal2, its cut V1.b from other cuts, on the centre
of one of the pin's rectangles or on a pitch-long stretch of its centre line?):

| pin | cause | fix |
|---|---|---|
| gt_tsbuf_2 A | 0.30 x 0.32 um pad 0.005 um from ab's Metal2 jumper on d0: a landing beside it breaks Mn.b, one further right brings the via's Metal1 within M1.b of TE_B | ab's jumper moved out to the cell edge (half M1.b / Mn.b / V1.b from it, so mirrored neighbours keep the spacing), its Metal1 bridged to d0; `drivers.tsbuf` checks that the pad's centre takes a Via1 |
| gt_tffr_2 RESET_B | a 0.16 um wire under Metal2 jumpers for nearly all its length | new placement (`port_via`, below), same 31 sites |
| gt_colmux4_1 S1 | a 0.16 um wire between Metal2 verticals 0.2 um apart | new placement (`port_via`), 20 sites; its S0 gets a drawn Via1 + Metal2 |
| gt_cntsh_1 CLK | the gate pad of the first column, between two full-height Metal2 columns one slot (0.255 um) away on each side | same placement, every input given an access terminal from the first pass and the router's prices changed (`access_ports`, `router_*`, below) |
| gt_cntsh_2 CLK | as gt_cntsh_1 (same left end) | gt_cntsh_1's placement + the two Q fingers, its settings swept: 41 sites (was 43), one spacer |
| gt_grayb_1 MODE (both plans), CLK (ORFS plan) | pads boxed in by Metal2 jumpers | the same placement + one router spacer, access on CLK MODE SI T AI: 40 sites (was 39); nothing at 39 in ~190 tries (its NOTES) |
| gt_tffr_1 CLK (LibreLane plan) | its only Metal2 track over the pad (x 0.48) lies on the cn strap; the pad is too short for an off-track Via1 | same placement and 29 sites, `access_ports [CLK]`, router seed 3 |

`assembler.assemble(..., port_via=True)` (definition parameter `"port_via": true`, printed by
`python3 -m gamma_tally.assembler`, which now searches with it): after a placement routes,
each signal port without Metal2 whose Metal1 has no such Via1 point (`assembler.boxed_ports`,
on a scratch drawing) gets an access terminal on Metal2 and the placement is routed again: the
port takes a Via1 with a Metal2 landing that the router keeps clear of other nets as for any
via, and the block router lands on that Metal2 or stacks a Via2. Definitions without the
parameter replay as before (gt_tffr_1, gt_lfsrb_1, gt_hitlat_1, gt_cntsh_1 unchanged, checked
with KLayout's LayoutDiff). The geometric check is stricter than OpenROAD: on the committed
LEF it flags gt_grayb_1 RESET_B, gt_lfsrb_1 CLK/RESET_B, gt_satb_1 CLK/EN and gt_tffr_1 T,
which the router does reach; `make pin-access` is the judge. (Until issue 16 it sized the
other nets' metal with `Region.sized(dx, dy)`, which KLayout 0.30 reads as `(d, mode)`: each
via orientation was checked as a square pad, looser than any real Via1. With
`sized(dx, dy, 2)` the same pins are flagged, the room of 14 shrinks, every cell builds the same.)

Cells on the flop template (`"family": "flop_template"`) draw nothing on Metal2 and Via1:
`tests/views/test_template_cells.py` requires, for each, no Metal2/Via1 shape in
`build/gds/<cell>.gds` (`access.gds_router_layers`) nor in any PIN or OBS of its LEF macro
(`access.lef_router_layers`, library and own LEF), room for a Via1 on every INPUT pin
(`access.unreachable(..., cells=, directions={"INPUT"})`) and OpenROAD's pin access on both
track plans for those cells alone (`python3 -m gamma_tally.pinaccess --cell NAME`); it fails
while no cell has that family.

gt_cntsh_1 CLK: port_via alone did not route its stored 38-site placement (the router ended
with 30-90 shared nodes; placement searches at 38 sites found nothing). What routes (its
NOTES): every input given an access terminal from the first routing pass, and the router's
price cap and history step changed. The flop family takes these as definition parameters
(printed by `python3 -m gamma_tally.assembler`, which with `--replay` routes the stored
placement with other settings):

| parameter | what | default |
|---|---|---|
| `access_ports` | signal ports given a Metal2 access terminal (Via1 + clear landing) from the first pass | none |
| `router_seed` | net order of the router after its first pass | 7 |
| `router_pres_max` | cap of the present-sharing price (`Router.PRES_MAX`) | 4 |
| `router_hist_step` | history price a shared node earns per round (`Router.HIST_STEP`) | 1 |
| `router_iterations` | rounds of rip-up and re-route | 100 |

A one-via Metal2 landing is stretched to the area rule Mn.d along its column (`m2_regions`):
evenly where that keeps Mn.b from every other net's Metal2, else one-sided or one way, else
widened; AssemblyError names the net when there is no room (the first gt_cntsh_1 routing
with these settings had MODE's and CLK's landings stretched to 0.11 um apart, M2.b).
With every pin reachable, the every-cell block holds every row cell (the kit stand-in for
gt_cntsh_1, `flow/every_cell/routable.v`, is gone) and the mixed pixel column routes.

### Results (2026-12-16/17, this shared machine, NUM_CORES 3)

| block | result |
|---|---|
| every-cell (`flow/every_cell/every_cell.v`: every row cell of the LEF, gt_cntsh_1, gt_cntsh_2, gt_grayb_1 and the double-height gt_cfglatd_1 included, no kit stand-ins; gt_fill_1 in all 18 one-site gaps) | kit DRC 0, kit LVS deep match, setup slack +6.765 ns, hold +0.500 ns (typ, routed SPEF); ORFS to the final GDS 116 s (grt 28 s, route 50 s), DRC 41 s, LVS 8 s, sign-off 165 s (`make every-cell NUM_CORES=3`, load 3-7; docs/every_cell.md) |
| ripple (8 x gt_tffr_1, mixed synthesis) | routed to the final GDS (LEF before the Via1 fix: kit DRC V1.a x2, since fixed; kit LVS deep match) |
| pixel column, kit and mixed (`make column NUM_CORES=3`, one column at a time) | both to the final GDS, kit DRC 0 and kit LVS deep match for both; mixed (384 gt_cntsh_1) vs kit: placed cell area 27953 vs 38618 um2 (72.4 %), core 65037 vs 87886 um2, 426 vs 2449 instances, wire 23537 vs 53177 um, setup +17.827 / +18.001 ns, hold +0.469 / +0.270 ns; power 0.370 / 1.833 mW is not comparable (our flops' Liberty has no input-pin internal power); ORFS to the final GDS 450 / 377 s (grt 169 / 76 s, route 233 / 253 s), DRC 169 / 250 s, LVS 30 / 36 s (docs/pixel_column.md) |

Double height: gt_cfglatd_1 (VSS-VDD-VSS, `SIZE 11.52 BY 7.56` on `CoreSite`, `SYMMETRY X Y`)
is a multi-height cell to OpenROAD's detailed placement (DPL-0319), which legalizes it onto
any row in the row's orientation: in the block with every cell it landed on an FS row, its
VSS rails on VDD (ORFS's final report stopped at PSM-0069, VDD unconnected). `flow/rows_gt.tcl`
(ORFS's `PRE_DETAIL_PLACE_TCL`, set in `flow/common.mk`) puts every multi-row gamma-tally
instance, before detailed placement, on the nearest row and site whose rails match its own
(N on an N row when its bottom pin is the row's bottom rail, FS on an FS row when its top pin
is; the rails read from the LEFs, the rows' from the kit's sg13g2_fill_1) and holds it there
(FIRM) for the rest of the flow; the legalizer places the other cells around it. The sign-off
checks every gamma-tally instance again (`signoff.rail_misplaced`: the cell's bottom rail after
its orientation against the row's; the kit's rows N = VSS at the bottom).

Fillers: OpenROAD's `filler_placement` took the kit's sg13g2_fill_1 over gt_fill_1 (same
width), so the block offers only `sg13g2_fill_2 gt_fill_1`. The first routed block with
gt_fill_1 in it failed kit DRC (pSD.d x 18): its substrate-tie implant, grown upwards to meet
the area rule pSD.k on its own, came 0.13 um from the n+ Activ the kit's fillers carry just
above their rail band. It now grows sideways inside the rail band (0.70 um long), where every
neighbour's band covers it; the between-kit context puts every cell beside the kit's fillers
too (`context.NEIGHBOURS`), and a planted copy of the old implant fails it.

### Exact re-routing of a neighbourhood (`gamma_tally/satroute.py`)

```sh
python3 -m gamma_tally.satroute gt_cntsh_1 --access CLK --near 6   # needs .venv (ortools)
```

The assembler's maze router either routes or circles; its failure does not say whether a
routing exists. `satroute.reroute` states the same grid, spacing rules and terminals as one
OR-Tools CP-SAT model for the nets it is given, holding the others as routed: it finds a
routing or proves (INFEASIBLE) there is none for those nets. `satroute.check_routing` checks
any routing against the grid rules independently of the router (every assembled cell passes;
tests plant a cut wire, Metal1 beside another net, diagonal Metal2, a lost supply strap and a
via without its Metal2). CP-SAT runs on one worker with a fixed seed and stops at a
deterministic limit (`max_deterministic_time`, a count of work; `--deterministic-time`,
default 2 units, one unit 4-7 s of wall time on one core of this shared machine), so a
question gets the same answer on every run whatever the load (a test runs a re-route that
stops at its limit twice and compares the routings). Measured (8 threads, before): 1-6 freed
nets of gt_tffr_1 route again in 0.1-5 s; 9 nets or a whole cell get no answer in 20-100 s,
so it answers questions about a neighbourhood and is not a whole-cell router. Its answer for gt_cntsh_1 CLK: the stored placement cannot give
CLK a Via1 landing by re-routing CLK and its four nearest nets (proved), nor can nearby
variants (cells/gt_cntsh_1/NOTES.md).

### Tests and CI

`tests/flow/test_pnr.py` (in `make test`): the pin access of every cell on both track plans,
in every orientation and Metal2 offset (no pin unreachable); a Metal2 obstruction planted
over gt_ckbuf_4's A and gt_tsbuf_2's A with the old jumper beside its pad must be reported
(`tests/views/test_access.py`: the geometric check on synthetic pads and on gt_tsbuf_2's
abstract); the every-cell block (`flow/every_cell/every_cell.v`) in full, in its own run folder
`build/flow/every_cell/ci` emptied first (`make every-cell` uses `run`): every row cell
MACRO of `library/gamma_tally.lef` (not CLASS CORE SPACER) instantiated in the routed
netlist and no kit flop or latch standing in for one, every instance of our netlist
survives, gt_cfglatd_1 once (routed Verilog, DEF, GDS) on an N row, gt_fill_1 as often in the
DEF as in the GDS and in the CDL that LVS compares (and no sg13g2_fill_1), every instance on
its row's rails, kit DRC 0 (extra rules on), kit LVS deep match, setup and hold slack not
negative; a double-height and a single-height cell moved onto rows of the wrong rail must be
named by the rail check; the routed CDL with gt_tffr_1's T and RESET_B swapped must fail LVS
against the same GDS; a missing cell GDS and a cell without a LEF macro are named before ORFS
starts. `tests/flow/test_report.py` checks the readers behind the column checks on synthetic
logs and Liberty. `tests/harness/test_lvs_dummy_load.py` is the LVS judge's dummy-load case.

The pixel column runs in CI with no skip. A test marked `background(job, ...)` waits for
jobs that `tests/conftest.py` starts right after collection and runs at the end of the
session, so the jobs overlap every other test: the pin-access check of every cell
(`pinaccess.start`, `GT_PIN_ACCESS_CORES` threads) and two runs of `gamma_tally.orfs`, kit
and mixed pixel column, each in its own folder
(`build/flow/pixel_column/ci_kit`, `ci_mixed`) with `GT_COLUMN_CORES` cores (default 2),
`nice`d, to `GT_COLUMN_STOP` (default `finish`; `grt` stops at global route); `test_pixel_column_place_and_route[kit|mixed]`
runs last and waits for them: no DRT-0073 in any log (pin access is the first step of ORFS's
global route), 0 overflow, the 5_1_grt database, setup slack not negative, 384 gt_cntsh_1 in
the mixed netlist. With `GT_COLUMN_STOP=finish` both go on to the final GDS and are signed
off (kit DRC 0, kit LVS deep match, OpenSTA setup/hold not negative, 384 gt_cntsh_1 in the
mixed GDS); `make test`, and so CI, runs them to the final GDS. Measured here (`tests/flow` only, everything pinned to 3 CPUs of the shared
machine with `taskset`, `NUM_CORES=2`, the same code in each pair of runs, before gt_grayb_1
landed): without the column 691 s; with both columns to global route 786 s (+95 s; the runs
took 259 s and 441 s and were done long before the column test, which waited 0 s); with both
to the final GDS and signed off 1171 s (+480 s; the runs took 1117 s and 1170 s, the column
tests waited 67 + 53 s at the end). With every cell in the block, `tests/flow/test_pnr.py`
without its pin-access test took 441 s in the same setting (the every-cell sign-off 335 s,
the mixed column's wait 44 s); the pin-access check on both track plans alone took 1418 s
there (before it too ran in the background), the largest part of `tests/flow`. The whole of
`tests/flow` as merged (all three jobs in the background, pinned to 3 CPUs, machine load 9-13)
took 1877 s, 30 passed: the columns reached global route in 463 s and 659 s and their tests
waited 0 s; the pin-access job finished last (its test waited 1375 s). The full column
work costs about 2300 CPU seconds (ORFS 906 s kit + 1205 s mixed, DRC and LVS about 200 s
each). A clean-clone `.ci/run` with both columns to global route took 21.5 min on this
8-core machine (566 tests, 20.0 min of tests; the background jobs were done before the suite
ended), so CI takes both columns to the final GDS and signs them off: 33.2 min for the whole
`.ci/run` (568 tests, 31.2 min of tests; ORFS to the final GDS 725 s kit and 891 s mixed in
the background, both kit DRC 0 and LVS match, the same slacks as `make column`). `make
column` adds only the side-by-side report (`docs/pixel_column.md`).
