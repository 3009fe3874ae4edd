# gt_lfsrb_1 — LFSR bit (XOR feedback input) with shift mode, async active-low reset

Pins: `CLK RESET_B MODE A B` in, `Q` out, `VDD VSS`.
Function: `RESET_B=0` -> `Q=0` (asynchronous). On CLK rising: `MODE=0` `Q <= A ^ B`;
`MODE=1` shift `Q <= A`. Galois LFSR: A = Q of the previous bit, B = the feedback tap;
in shift mode the same wiring is a plain shift register.

## Circuit (38 transistors, 19 N + 19 P, all l = 0.13 um, single finger)

| block | devices | W (um) N/P |
|---|---|---|
| clock inverters | 4T | 0.42 / 0.62 |
| `bb = !B`, `mb = !MODE` | 4T | 0.30 / 0.42 |
| XOR `x = B ? !A : A`: an inverter of A whose PMOS source is B and NMOS source is bb, plus a TG (gates bb/B) passing A while B=0 | 4T | 0.30 / 0.42 |
| mode level `y = MODE ? A : x` | 2 TGs, 4T | 0.30 / 0.42 |
| flop core (as gt_tffr_1) + output buffer | 22T | 0.30 / 0.42; buffer 0.74 / 1.12 |

XOR check: B=1: the A-inverter runs between rails B=1 and bb=0 and gives !A at full
swing, the TG is off. B=0: the TG passes A; the inverter's PMOS (source B=0) conducts
only when A=0 and the NMOS (source bb=1) only when A=1, i.e. always toward the level the
TG already drives: no fight. A and B are pass data (they source current into x): they
must come from driven outputs (a flop Q buffer or a gate), which in an LFSR they are; the
bench drives them with ideal 0.0966 ns ramps.
Kit equivalent: `sg13g2_sdfrbpq_1` + `sg13g2_xor2_1` = 52 transistors.

Function verified at typ/slow/fast (`python3 cells/gt_lfsrb_1/bench/bench.py`): every
(MODE, A, B) from both Q states over 20 cycles, reset asserted/released in both clock
phases. Timing table: `--char` (not yet run to completion for this cell).

## Layout

32 sites, 15.36 x 3.78 um = 58.06 um2 (kit sg13g2_sdfrbpq_1 + sg13g2_xor2_1: 43 sites, ~78 um2).
Assembled from the schematic by `gamma_tally.assembler` (family `flop`,
`gamma_tally/cells/flops.py`): the gate-column order found once by
`python3 -m gamma_tally.assembler <cell> --max-sites N` is stored in `definition.json`
(`placement`) and replayed by every build, which then routes it on the rule grid (Metal1
both ways, Metal2 for crossings, tracks at the Via1-clear pitch). The output stage is two
fingers (0.37/0.56 um) so that every finger fits the grid's rows. Sign-off: kit DRC clean
alone, between kit cells and in the abutment array, kit LVS match, XOR differs from
every kit cell; the Verilog model agrees with the extracted netlist in ngspice at typ and
slow (`make funcheck`).
