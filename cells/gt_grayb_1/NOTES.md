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

## Layout (39 sites)

**39 sites, 18.72 x 3.78 um = 70.762 um2** (kit equivalent above: 53 sites, 96.17 um2).
The aim was 36 sites (the lfsr/cntsh must-reach): not reached. Placement:
`python3 -m gamma_tally.assembler gt_grayb_1 --max-sites 44 --first-seed 61 --seeds 3`
(seed 61: 39 sites; seed 62: 42; seed 63: none), stored in definition.json.
Checked: kit DRC 0 alone / between kit cells / abutment array, LVS match, XOR differs from
every kit cell; funcheck PASS typ and slow (192/192 samples each); the swapped mode mux
fails LVS (tests/cells/test_flops.py). Pin access (`gamma_tally.pinaccess` on the cell
LEF): **MODE has no access point** (the other eight signal pins are reachable); this is
the assembler's pin-access question, as gt_cntsh_1 CLK.

### Search history (2026-12-16, shared machine, ~5-10 min a seed)

| netlist | result |
|---|---|
| AO = NOR(aib, s2) | no route: `--max-sites 38` seeds 11-12, 40 seeds 1-4, 42 seed 41 (part), 44 seed 21; gt_cntsh_1's placement with the NOR block in place of the carry (4 flag sets, up to 5 spacers): none |
| AO = NOR(aib, Q) (landed) | 44: seeds 61 (39 sites), 62 (42), 63 none; 38: seeds 91-93, 101-102 none; 36: no placement of seeds 81-84 even fits (46 T in 24 gate columns plus breaks exceed the 32 gate slots of 36 sites); removing the placement's only spacer does not route |

To reach 36 the netlist must shrink (e.g. drop the aib inverter by taking AI active low,
or share the NOR series PMOS), not only the search.
