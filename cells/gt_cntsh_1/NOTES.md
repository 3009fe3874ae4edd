# gt_cntsh_1 — counter/shift bit, async active-low reset, carry out

Pins: `CLK RESET_B MODE T SI` in, `Q CO` out, `VDD VSS` (schematic port order).
Function: `RESET_B=0` -> `Q=0` (asynchronous). On CLK rising: `MODE=0` count `Q <= Q ^ T`;
`MODE=1` shift `Q <= SI`. `CO = T & Q` (combinational). Chain: `T(k+1) = CO(k)`,
`SI(k+1) = Q(k)`; bit 0 gets the count enable on T and the scan input on SI.

## Circuit (41 transistors, 21 N + 20 P, all l = 0.13 um, single finger)

Same flip-flop core as gt_tffr_1 (see its NOTES: 22T master/slave with reset + output
buffer, 4T clock inverters). The count XOR is gt_tffr_1's (no T inverter in it); the
mode level is a TG mux in front of the master:

| block | devices | W (um) N/P |
|---|---|---|
| clock inverters `cn`, `cp` | 4T | 0.42 / 0.62 |
| `tb = !T` (carry only), `mb = !MODE` | 4T | 0.30 / 0.42 |
| count XOR `x = T ? s1 (=!Q) : s2 (=Q)`: NMOS gate T (x-s1), PMOS gate T (x-s2), TG gated s1/s2 passing T while Q=0 | 4T | 0.30 / 0.42 |
| mode level: `y = MODE ? SI : x` | 2 TGs, 4T | 0.30 / 0.42 |
| master TG, NAND(m1,RESET_B), clocked keeper; slave TG, inverter, keeper with reset | 20T | 0.30 / 0.42 |
| output buffer `Q = !s1` | 2T (2 fingers each) | 0.74 / 1.12 |
| carry `CO = T ? Q : 0`: TG (gates T/tb) passing the buffered Q, NMOS (gate tb) pulling CO low | 3T | 0.30 / 0.42 |

The carry passes the strong buffered Q, never the incoming carry, so a chain of bits has
no series pass-gate path: each CO drives the next bit's tb inverter, carry TG gates and
XOR (two gates and, while that bit's Q=0, one TG as pass data into its x node; CO is a
TG from the Q buffer or the pull-down NMOS, so it is a driven level). XOR levels: see
gt_tffr_1's NOTES (every (T, Q) case full swing, no ratioed fight).

Slave keeper stack order: the landed cell uses gt_tffr_1's (`keeper="rst_low"`, P
VDD-s2-cp-s1, N s1-cn-s2-RESET_B-VSS), i.e. the netlist of commit 5ab1978. The
`keeper="aligned"` order (P VDD-cp-sfp-s2-s1, N s1-s2-sf1-cn-sf2-RESET_B-VSS, same logic)
lets the keeper's three columns share diffusion (best placements 29 gate slots instead of
30-31) but never routed: not within 36, and not within 38 either (seeds 1-2, 2026-12-16).
It stays available in `counters.core` and is no longer used by cntsh.

History: the first netlist (count level as two TGs gated T/tb, tb also in the XOR) is in
git history; it never routed within 36 sites (best 22-30 conflicting nodes, ~14 seeds).

Kit equivalent: `sg13g2_sdfrbpq_1` + `sg13g2_xor2_1` + `sg13g2_and2_1` = 58 transistors.

Checked in the bench at typ/slow/fast (`python3 cells/gt_cntsh_1/bench/bench.py`, PASS
for the current netlist): one bit over 20 cycles (count runs, T=0 hold, shift 1/0, mode
switches in both Q states, reset asserted in CLK high and released in CLK high, asserted
and released in CLK low) and three bits chained (CO -> T, Q -> SI): 9 counts wrapping
past 7, hold, shifting a pattern in, counting on from it, a reset pulse.

## Measured (first netlist, before the XOR and keeper changes; schematic, no parasitics; slew 0.0966 ns; 10 fF on Q and CO)

`python3 cells/gt_cntsh_1/bench/bench.py --char`; definitions as in gt_tffr_1's NOTES.
Kit column: sdfrbpq_1 (SCE = MODE, SCD = SI, D = xor2(Q, T)) + and2 for CO.

Partial (typ, cell only; the full run was stopped at the time box):

| quantity | typ cell |
|---|---|
| tcq_rise / tcq_fall (T=1, so Q also drives CO's 10 fF through the carry TG) | 378 / 353 ps |
| setup / hold T rising, Q 0->1 | 295 / -283 ps |
| setup / hold T falling, Q stays 1 | 130 / -125 ps |
| setup / hold SI rising / falling | 64 / -59 ps, 57 / -55 ps |
| setup / hold MODE rising (hold -> shift 1) | 88 / -83 ps |
| setup MODE falling (shift 0 -> count with T=1) | not found in the -0.3..0.9 ns window: to investigate |
| hold MODE falling | -181 ps |
| reset to Q | 240 ps |
| energy per cycle, T=1 / T=0 | 45.3 / 11.6 fJ |
| leakage | 246 pA |

Open: the T-rising setup (295 ps) is large because the new T must flip tb and then the
count TGs and the mode TG in series; the MODE-falling setup search failed (either a bench
scenario issue or a real pushout > 10 %); both need a look before Liberty is made.

## Layout (landed at 38 sites)

**38 sites, 18.24 x 3.78 um = 68.947 um2** (kit equivalent sdfrbpq_1 + xor2_1 + and2_1:
47 sites, ~85 um2). The issue's must-reach is 36 sites: 38 is a documented shortfall.
Placement: `python3 -m gamma_tally.assembler gt_cntsh_1 --max-sites 38 --first-seed 4
--seeds 1` on the 5ab1978 netlist (31 gate slots + 3 spacers), stored in definition.json.
Checked: kit DRC 0 alone / between / array, LVS match, XOR differs from all kit cells;
funcheck PASS typ and slow (64/64 samples each); the swapped mode mux fails LVS
(tests/cells/test_flops.py). The Liberty run was not made for it yet (the measured table
above is of the first netlist).

### Search history

Budget 36 sites = at most 32 gate slots (`assembler.max_gate_slots`); the 22 columns
(21 N + 20 P single fingers, the carry NMOS alone in its column) leave 10 slots for
breaks and routing spacers. Measured on this machine (load ~25 on 8 cores):

| netlist | best gate slots (annealer, breaks only) | routing result |
|---|---|---|
| first (count TGs gated T/tb) | 31 | no route at 36 or 40 sites (previous session, ~14 seeds) |
| XOR as gt_tffr_1 (landed) | 30-31 | routes at **38 sites** (seed 4: 31 slots + 3 spacers); at `--max-sites 37` seeds 4-6: none routes (2026-12-16, ~9 min a seed); at 36: seeds 1-69 tried in part, none; the 38-site placement with any two of its three spacers removed fails (300 router iterations); 30-slot placements with 2 spacers fail (20+ conflicting nodes left) |
| + keeper stacks aligned (dropped) | 29 (consistently) | 29-slot placements with up to 3 spacers: 6 placements, none routes (router stuck on x, y, cp, cn, m1, m2); budget search (`max_sites=36`, slot-weighted cost) seeds 100-101, 110-111, 120-121: none routes (10-13 min a seed); at `--max-sites 38` seeds 1-2: none routes (~10 min a seed) |

Tried and dropped: CO as NAND(T, s2) + inverter or NOR(tb, s1) (44 T, 22 columns, also
30-31 slots: no gain); a hand order by function (clock, XOR/mux, master, slave, output,
carry) gives 32 slots with breaks alone and does not route.

The router, not the slot count, is now the limit: the congested nets are the clock pair
and the data path x -> y -> m1 -> m2, which span the cell in every placement the cost
function prefers. Next: a placement cost that weighs the clock nets' span (cn/cp drive
six columns) and keeps x/y/m1 columns adjacent, used in `order_columns`; then the
search run longer than this session's time box allowed (about 10 min a seed here).

## CLK access: what exact re-routing shows (2026-12-16, session 5)

`python3 -m gamma_tally.satroute gt_cntsh_1 --access CLK --near N` holds the build's routing
of the stored placement, adds a Metal2 access terminal for CLK (a Via1 whose Metal2 landing
keeps Mn.b from the cell's other Metal2: the block router's way in) and re-routes CLK with
its N nearest nets exactly (CP-SAT); INFEASIBLE is a proof for those nets.

| start | nets re-routed | result |
|---|---|---|
| stored 38-site placement | CLK; + cn; + SI; + MODE; + mb | INFEASIBLE each |
| the same, landing also allowed in the edge slots | the same five sets | INFEASIBLE each |
| the same | + x, + y (6-7 nets) | no answer in 10 s |
| first two columns swapped (mb inverter first, CLK pad beside the shared supply diffusion) | maze with the access from the start: 8 shared nodes (m1, m2, s1, y); those 4, + RESET_B, + cn | INFEASIBLE; 7-14 nets: no answer in 20-40 s |
| one spacer (39 sites) at each of its 35 positions, router seeds 7 and 2, access from the start | maze: none routes; best spacer 4 / seed 7 (cn, m1, m2) and spacer 8 / seed 2 (m1, m2, y), 8 shared nodes | those 3 and + 1 nearest: INFEASIBLE; 5-10 nets: no answer in 30-40 s |

Why (the routed map): the clock inverter is the first column; the gate pad's Metal1 keeps
other nets off the nodes beside it, so its output cn (diffusion at slot 0, both rows) can
only cross the pad's track on Metal2 in slot 0, and SI's Metal2 hop takes slot 2. A landing
on CLK needs three tracks of slots 0-2 free of other Metal2. With the columns swapped the
landing fits beside the pad, but the moved mb/MODE nets then jam the data path (m1, m2, y)
further right. The limit is the single row's track supply on the left (CLK, MODE, SI, cn,
mb, x, y), as the earlier notes said; a neighbourhood re-route cannot buy it back. Next:
a placement whose first column is not the clock inverter (a clock input on a column whose
both diffusions are supply), or two rows.

### The maze router's price balance: CLK reachable, then the next pin boxed in

The same stored placement, the maze router (assembler.Router) with an access terminal from
the first pass and other prices (PRES_MAX, the cap of the present-sharing price, default 4;
HIST_STEP, the history price a shared node earns per round, default 1; 300 rounds), in
parallel sweeps on this machine (about 35 s a routing):

| access terminals | configurations | routed |
|---|---|---|
| CLK | PRES_MAX 4/20/1e9 x HIST_STEP 0.3/1/3 x seeds 7, 11; PRES_MAX 20/40 x HIST_STEP 0.3/3 x seeds 1-12 | PRES_MAX 20, HIST_STEP 0.3, seed 2 (10 s): kit DRC 0 alone/between/array, LVS match; OpenROAD reaches CLK, but **MODE** is then unreachable |
| CLK, MODE | PRES_MAX 10/20/40 x HIST_STEP 0.1/0.3/1 x seeds 1-8 (none); PRES_MAX 10/20 x HIST_STEP 0.3/0.5 x seeds 9-34 | PRES_MAX 20 or 10, HIST_STEP 0.5, seed 34: DRC/LVS clean, CLK and MODE reached, but **RESET_B** is then unreachable |

| CLK, MODE, RESET_B, T, SI | PRES_MAX 10/20 x HIST_STEP 0.3/0.5 x seeds 1-7 | PRES_MAX 20, HIST_STEP 0.3, seed 7 (38 s): LVS match, **every pin reached by OpenROAD** (`make pin-access` lists only gt_cntsh_2/CLK and gt_grayb_1/MODE), but kit DRC **M2.b** x1 alone (x2 between, x4 array): two Metal2 pieces in one column, x 0.86-1.06 um, ends 0.11 um apart at y 1.835/1.945 |

A cap of 20 with a lighter history (0.3-0.5) settles where the defaults circle: most runs end
with 2-8 shared nodes instead of 10-30. Each fix moved the boxed-in pad to the next input
until every input had an access terminal from the first pass. The M2.b of that last routing
is the assembler's geometry, not the grid (checked): the access landings of MODE and CLK
sit in slot 2 on tracks 2 and 4, legal on the grid (two tracks apart), but `m2_region`
stretches each one-via Metal2 piece along its column to the area rule Mn.d (MODE to y
1.105-1.835 um, CLK to 1.945-2.675 um) without looking at the other net's piece beyond the
free track between them.

### Landed with every pin reached (session 6)

`assembler.m2_regions` now stretches a piece below Mn.d evenly only where that keeps Mn.b
from every other net's Metal2 (and half Mn.b inside the cell), else one-sided, one way, or
widened; AssemblyError names the net if nothing fits (every other cell's GDS is unchanged,
LayoutDiff). Here MODE's landing grows 0.32 um down and 0.12 up (y 1.005-1.735), 0.21 um
from CLK's (1.945-2.675). Stored: the same 38-site placement with `access_ports [CLK,
MODE, RESET_B, T, SI], router_seed 7, router_pres_max 20, router_hist_step 0.3,
router_iterations 300`. Kit DRC 0 alone/between/array, LVS match, XOR differs from every
kit cell, `pinaccess` lists nothing for it. The GDS changed: Liberty must be characterized
again.
