# gt_satb_1 — overflow/saturate gate for a counter chain (issue 5)

Pins: `EN TC CLK RESET_B` in, `ENO OVF` out, `VDD VSS` (schematic port order).
Function (the Verilog model `gt_satb_1.v` is the definition):
`RESET_B = 0` -> `OVF = 0` (asynchronous); on CLK **falling**: `OVF <= OVF | TC` (sticky);
`ENO = EN & !OVF` (combinational).

## Use in the pixel

    EN (hit) -> gt_satb_1.EN      gt_satb_1.ENO -> T of bit 0
    CO of bit 11 -> gt_satb_1.TC  CLK, RESET_B shared with the counter bits

`TC = ENO & Q0 & ... & Q11` is the chain's own top carry: no extra wide gate in the pixel.

## Why the flag is stored on the falling edge

Two simpler designs fail:

* a flag flop on the rising edge sees `TC = 1` in the same edge that wraps the counter to 0
  (planted fault `flag_on_rising_edge` in `tests/cells/test_satb.py`: count 0);
* a level-sensitive set latch (gt_hitlat_1's loop with `HIT = TC`, tried first, 16 T) sets
  on carry glitches: after a rising edge such as 2047 -> 2048 the top bit's Q rises before
  the ripple carry into it has fallen, so `TC` pulses without any overflow (the Icarus
  bench of a 2-bit chain with that model raised OVF at count 2). The same hazard is real
  in silicon (clk->Q of bit 11 vs clk->Q of bit 10 plus one carry stage).

At the falling edge the chain has settled since the rising edge, so `TC = EN & full`
exactly. The flag then blocks `ENO` half a period before the next rising edge; the
counter stays at 4095 and `OVF = 1` means exactly "a hit was refused" (4095 hits: 4095,
OVF 0; 4096 or more: 4095, OVF 1).

Timing conditions (the flow's STA checks them from the Liberty): EN launched at the
rising edge plus the 12-stage carry must meet TC's setup to the falling edge, and
CLK fall -> OVF -> ENO must settle within the low half of the clock (setup of bit 0's T).
At 25 ns these are a few hundred ps against 12.5 ns. In shift mode (MODE = 1) T is
ignored by the bits and a set flag stays set until RESET_B.

## Circuit (35 transistors, all l = 0.13 um)

Source: `gamma_tally/pixel.py` (`satb`); `gt_satb_1.sch` is the reference view.

| block | devices | W (um) N/P |
|---|---|---|
| clock inverters, phases swapped (`cp = !CLK`, `cn = CLK`): master transparent while CLK = 1, stores on the fall | 4T | 0.42 / 0.62 |
| sticky data `y = Q ? 1 : TC`: TG (gates s1/s2) passing TC while Q = 0, PMOS (gate s1) pulling y high while Q = 1 | 3T | 0.30 / 0.42 |
| counter family's master/slave core with async reset (`counters.core`) | 20T | 0.30 / 0.42 |
| `OVF = !s1` output inverter | 2T | 0.50 / 0.76 |
| `ENO = !NAND(s1, EN)` (s1 = !Q) | 4T + 2T | 0.30 / 0.42, inverter 0.50 / 0.76 |

## Layout and checks

Assembled from the schematic (`python3 -m gamma_tally.assembler gt_satb_1 --max-sites 32
--seeds 1` found 31 sites; 30 sites: no routable placement with seeds 1-3 and 5). 31 sites,
14.88 x 3.78 um = 56.246 um2. Kit DRC (extra rules) 0 alone, between kit cells and in the
abutment array; kit LVS match; XOR: differs from all 84 kit cells. `make pin-access`:
every pin reachable. funcheck (extracted netlist, 137-vector walk taking every
single-input change from each of the 24 reachable (vector, OVF) pairs,
`bench/stimulus.py`): PASS typ and slow, 274 samples each; the rising-edge model fails it.

## Area beside the kit

Kit cells replaced: `sg13g2_dfrbpq_1` (27 sites) + `sg13g2_inv_1` on its clock (3) +
`sg13g2_or2_1` for the sticky D (5) + `sg13g2_nor2b_1` for `ENO = EN & !Q` (5) = 40 sites,
72.576 um2 (46 T). gt_satb_1: 31 sites, 56.246 um2 (77.5 %). The datasheet's
`kit_equivalent` is the flop alone (dfrbpq_1, 48.989 um2): the datasheet takes one kit cell.

## Characterization (extracted layout, `make liberty`, local run; Liberty not committed)

At 0.0966 ns input slew and 20 fF (datasheet point), ps, typ / slow:

| arc | typ | slow |
|---|---|---|
| EN -> ENO rise / fall | 225 / 197 | 347 / 295 |
| CLK fall -> OVF rise | 467 | 745 |
| CLK fall -> ENO fall | 519 | 837 |
| RESET_B -> OVF fall / -> ENO rise | 256 / 347 | 384 / 529 |
| TC setup to CLK fall (rise / fall) | 176 / 17 | 287 / 42 |
| TC hold (rise / fall) | -172 / -13 | -286 / -39 |
| RESET_B recovery / removal to CLK fall | -7 / 11 | -3 / 7 |

Input capacitance typ (fF): EN 1.97, TC 6.54, CLK 2.41 (dfrbpq_1 2.77), RESET_B 3.22
(dfrbpq_1 5.09). Leakage typ/slow 330 / 1672 pW (dfrbpq_1 alone: 511 / 2384 pW).
Loop budget in the chain: CLK fall -> ENO fall 0.84 ns slow against a half period of
12.5 ns at 25 ns; EN (from the rising edge) through 12 carry stages to TC within the
high half. Characterization of the cell took 59 min wall at JOBS=3 on the shared machine.
