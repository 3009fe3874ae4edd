# gt_cntsh_1 — counter/shift bit, async active-low reset, carry out

Pins: `CLK RESET_B MODE T SI` in, `Q CO` out, `VDD VSS` (schematic port order).
Function: `RESET_B=0` -> `Q=0` (asynchronous). On CLK rising: `MODE=0` count `Q <= Q ^ T`;
`MODE=1` shift `Q <= SI`. `CO = T & Q` (combinational). Chain: `T(k+1) = CO(k)`,
`SI(k+1) = Q(k)`; bit 0 gets the count enable on T and the scan input on SI.

## Circuit (41 transistors, 21 N + 20 P, all l = 0.13 um, single finger)

Same flip-flop core as gt_tffr_1 (see its NOTES: 22T master/slave with reset + output
buffer, 4T clock inverters); the master's data node is a two-level transmission-gate tree
on the flop's own nodes (no separate XOR, mux or AND gate):

| block | devices | W (um) N/P |
|---|---|---|
| clock inverters `cn`, `cp` | 4T | 0.42 / 0.62 |
| `tb = !T`, `mb = !MODE` | 4T | 0.30 / 0.42 |
| count level: `x = T ? s1 (=!Q) : s2 (=Q)` | 2 TGs, 4T | 0.30 / 0.42 |
| mode level: `y = MODE ? SI : x` | 2 TGs, 4T | 0.30 / 0.42 |
| master TG, NAND(m1,RESET_B), clocked keeper; slave TG, inverter, keeper with reset | 20T | 0.30 / 0.42 |
| output buffer `Q = !s1` | 2T | 0.74 / 1.12 |
| carry `CO = T ? Q : 0`: TG (gates T/tb) passing the buffered Q, NMOS (gate tb) pulling CO low | 3T | 0.30 / 0.42 |

The carry passes the strong buffered Q, never the incoming carry, so a chain of bits has
no series pass-gate path: each CO only drives gates (tb inverter and TG gates) of the
next bit. In the count level the data come from s1 and s2 (s2 is a static inverter output;
s1 is the slave storage node, held by the slave keeper or the slave TG in both phases).
Kit equivalent: `sg13g2_sdfrbpq_1` + `sg13g2_xor2_1` + `sg13g2_and2_1` = 58 transistors.

Checked in the bench at typ/slow/fast: one bit over 20 cycles (count runs, T=0 hold,
shift 1/0, mode switches in both Q states, reset asserted in CLK high and released in
CLK high, asserted and released in CLK low) and three bits chained (CO -> T, Q -> SI): 9
counts wrapping past 7, hold, shifting a pattern in, counting on from it, a reset pulse.

## Measured (schematic, no parasitics; slew 0.0966 ns; 10 fF on Q and CO)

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
