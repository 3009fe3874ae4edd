# gt_grayb_1 — Gray-code counter bit with shift mode, async active-low reset

Pins: `CLK RESET_B MODE T SI AI` in, `Q TO AO` out, `VDD VSS` (schematic port order).

## Function (one bit)

- `RESET_B = 0`: `Q = 0` (asynchronous, either clock phase).
- On CLK rising: `MODE = 0` (count) `Q <= Q ^ T`; `MODE = 1` (shift) `Q <= SI`.
- Chain outputs, combinational: `TO = AI & Q`, `AO = AI & !Q`.

The bit is the gt_cntsh_1 flop with a different chain: `AI` ("all below are 0") is split
by the bit's own state into `TO` (the next bit toggles) and `AO` (all up to here are 0).

## Chain (n-bit Gray counter with count enable EN)

The lowest set bit of a Gray code alone does not tell which bit toggles: that takes the
parity of the code, and the parity of a Gray counter flips on every count. So the chain
starts with one more gt_grayb_1, the parity bit `P`, which simply toggles:

| cell | T | AI | SI |
|---|---|---|---|
| P (parity) | EN | EN | scan in |
| G0 | P.AO (= EN & !P) | P.TO (= EN & P) | P.Q |
| Gk, 1 <= k <= n-2 | G(k-1).TO | G(k-1).AO | G(k-1).Q |
| G(n-1) (top) | G(n-2).AI (= G(n-3).AO, or P.TO for n = 2) | 0 (TO/AO unused) | G(n-2).Q |

Why: parity even -> G0 toggles (`T0 = EN & !P`). Parity odd -> the bit left of the
lowest 1 toggles: `AI(k) = EN & P & !G0 & ... & !G(k-1)`, so `T(k+1) = AI(k) & Gk = TO(k)`.
The top bit toggles when parity is odd and every bit below G(n-2) is 0, whatever G(n-2)
(G(n-2) = 1: the ordinary rule; G(n-2) = 0: the code is 100..0 and wraps to 0), hence
`T(n-1) = AI(n-2)`. After reset all cells are 0, parity 0 = parity of code 0.

Shift mode: the same cells form one shift register `SI -> P -> G0 -> ... -> G(n-1)`.
Reading out shifts the parity bit out last. To load a state, shift in G(n-1) first, ...,
G0, then its parity (XOR of the G bits); a wrong parity makes the next count step a
non-Gray step.

Checked with the Verilog model (`tests/cases/gray/gray_chain_tb.v`, Icarus, in
`tests/cells/test_counters.py` for n = 4 and 8): from reset 2^n + 1 steps, each the
Gray code of the step count (`i ^ (i >> 1)`) and one bit away from the previous,
parity bit = XOR of the code, hold with EN = 0, shift a state in and count on from it.
The same test with three planted model faults (AO polarity, TO ignoring AI, Q <= T) fails.
The transistor netlist is checked in the chain in ngspice (`bench/bench.py`: a parity
bit and three Gray bits: 9 counts wrapping, hold, shift in, count on, reset).

The proposal in the issue's device list (TO/AO as transmission gates passing AI, pull-down
NMOS) implements the same logic, but a chain of it is n transmission gates in series from
EN to the top bit's T (no restoring stage, AI a source/drain input): replaced by gates.

## Circuit (46 transistors, 23 N + 23 P, all l = 0.13 um)

| block | devices | W (um) N/P |
|---|---|---|
| clock inverters `cn`, `cp` | 4T | 0.42 / 0.62 |
| `mb = !MODE` | 2T | 0.30 / 0.42 |
| count XOR `x = T ? s1 (=!Q) : s2 (=Q)` as gt_tffr_1 (no T inverter) | 4T | 0.30 / 0.42 |
| mode level `y = MODE ? SI : x` | 2 TGs, 4T | 0.30 / 0.42 |
| flop core (as gt_cntsh_1) | 20T | 0.30 / 0.42 |
| output buffer `Q = !s1` | 2T (2 fingers each) | 0.74 / 1.12 |
| `aib = !AI` | 2T | 0.30 / 0.42 |
| `TO = NOR(s1, aib)`, `AO = NOR(Q, aib)` (Q rather than s2: the block sits by the Q buffer, whose gate is s1) | 8T | 0.30 / 0.62 |

AI drives gates only (the aib inverter); TO and AO are static NOR outputs, so T and AI of
the next bit are driven levels (T is pass data into the XOR while that bit's Q = 0, as in
gt_cntsh_1). Kit equivalent: `sg13g2_sdfrbpq_1` + `sg13g2_xor2_1` + `sg13g2_and2_1` +
`sg13g2_nor2b_1` = 35 + 8 + 5 + 5 = 53 sites, 25.44 x 3.78 um = 96.17 um2.

## Layout (40 sites, every pin reached)

**40 sites, 19.20 x 3.78 um = 72.576 um2** (kit equivalent above: 53 sites, 96.17 um2).
The aim was 36 sites (the lfsr/cntsh must-reach): not reached. Placement: the 39-site
one below (`python3 -m gamma_tally.assembler gt_grayb_1 --max-sites 44 --first-seed 61
--seeds 3`, seed 61) with one router-chosen spacer (after MMN8.0), routed with
`access_ports [CLK, MODE, SI, T, AI], router_seed 6, router_pres_max 20,
router_hist_step 0.3, router_iterations 300`. Checked: kit DRC 0
alone / between kit cells / abutment array, LVS match, XOR differs from every kit cell;
`gamma_tally.pinaccess --plan all`: every pin reached on both track plans in all four
orientations and seven offsets. (Before, 39 sites: MODE unreachable on both plans, CLK
too on the ORFS plan.) funcheck PASS typ and slow (5673/5673 samples each); the swapped
mode mux fails LVS (tests/cells/test_flops.py).

### Pin access search (session 6, 4 parallel workers, 25-160 s a try)

Screened with OpenROAD pin_access on the ORFS and LibreLane plans (N and FS); 300 rounds.

| placement | access terminals; settings | result |
|---|---|---|
| 39-site, as stored | all six inputs; seeds 1-4 x PRES_MAX 20/10 x HIST_STEP 0.3/0.5 | none routes |
| 39-site | MODE; CLK+MODE; CLK MODE RESET_B T SI; MODE SI T (16 each, same grid) | only MODE SI T seed 3 10/0.3 routes: CLK then unreachable |
| 39-site | CLK MODE SI T: seeds 1-8 x 10/20 x 0.3/0.5 | only seed 4 10/0.3 routes: AI then unreachable |
| 39-site | CLK MODE SI T AI: seeds 1-8 x 10/20 x 0.3/0.5 | none routes (best 6 shared nodes) |
| 39-site | CLK MODE SI T + port_via: seeds 1-8 x 10/20 at 0.3 | none routes |
| the spacer moved to each of the other 32 places (39 sites) | MODE, seed 2 20/0.3 | none routes |
| + up to 1 router spacer (40) | CLK MODE SI T AI, or all six; seeds 1-6 x 20 x 0.5/0.3 | CLK MODE SI T AI seed 6 20/0.3 at **40**, every pin reached (landed); the other 23 do not route |
| + up to 2 (41) | the same, seeds 1-4 | CLK MODE SI T AI seed 1 20/0.5 at 41, every pin reached |
| + up to 3 (42) | all six or CLK MODE RESET_B T SI; seeds 1-3 x 20/0.5, 20/0.3, 10/0.5 | all six seed 1 20/0.3 at 42, every pin reached; CLK..SI seed 2 20/0.5 at 40 with AI unreachable |

### Placement search history (2026-12-16, shared machine, ~5-10 min a seed)

| netlist | result |
|---|---|
| AO = NOR(aib, s2) | no route: `--max-sites 38` seeds 11-12, 40 seeds 1-4, 42 seed 41 (part), 44 seed 21; gt_cntsh_1's placement with the NOR block in place of the carry (4 flag sets, up to 5 spacers): none |
| AO = NOR(aib, Q) (landed) | 44: seeds 61 (39 sites), 62 (42), 63 none; 38: seeds 91-93, 101-102 none; 36: no placement of seeds 81-84 even fits (46 T in 24 gate columns plus breaks exceed the 32 gate slots of 36 sites); removing the placement's only spacer does not route |

To reach 36 the netlist must shrink (e.g. drop the aib inverter by taking AI active low,
or share the NOR series PMOS), not only the search.
