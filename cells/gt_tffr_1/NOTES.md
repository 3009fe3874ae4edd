# gt_tffr_1 — toggle flip-flop, async active-low reset

Pins: `CLK RESET_B T` in, `Q` out, `VDD VSS` (schematic port order).
Function: `RESET_B=0` -> `Q=0` (asynchronous, either clock phase, and Q stays 0 after
release until the next rising edge); otherwise on CLK rising `Q <= Q ^ T`.

## Circuit (30 transistors, 15 N + 15 P, all l = 0.13 um, single finger)

Source of the device list: `gamma_tally/counters.py` (`tffr`); the schematic
`gt_tffr_1.sch` is the reference view. Node names below are the schematic's.

| block | devices | sizes W (um) N/P |
|---|---|---|
| clock: `cn = !CLK`, `cp = !cn` | 2 inverters, 4T | 0.42 / 0.62 |
| XOR on the flop's own nodes: `x = T ? s1 : s2` (`s1 = !Q`, `s2 = Q`) | NMOS gate T (x-s1), PMOS gate T (x-s2), TG passing T while Q=0 (gates s1/s2): 4T, no T inverter | 0.30 / 0.42 |
| master input TG (on while CLK low) | 2T | 0.30 / 0.42 |
| master forward `m2 = NAND(m1, RESET_B)` | 4T | 0.30 / 0.42 |
| master keeper, clocked inverter `m2 -> m1` (on while CLK high) | 4T | 0.30 / 0.42 |
| slave TG `m2 -> s1` (on while CLK high) | 2T | 0.30 / 0.42 |
| slave forward `s2 = !s1` | 2T | 0.30 / 0.42 |
| slave keeper `s2 -> s1` (on while CLK low) with reset: PMOS gate RESET_B pulls s1 high in parallel, NMOS gate RESET_B in series | 6T | 0.30 / 0.42 |
| output buffer `Q = !s1` | 2T | 0.74 / 1.12 (kit _1 output stage) |

Why the XOR needs no T inverter: when T=1 the NMOS connects x to s1 (= !Q), when T=0 the
PMOS connects x to s2 (= Q). Each alone passes one level weakly; the TG controlled by the
slave (on while Q=0) passes T itself, which equals the wanted value exactly when Q=0, so
every combination is full swing: Q=1,T=1: NMOS passes 0; Q=1,T=0: PMOS passes 1; Q=0: TG
passes T. No path ever connects two opposite levels (checked case by case), so there is no
ratioed fight; T only sees two gates and one TG (it is pass data while Q=0).

Reset: no ratioed fight either: the master NAND forces m2=1 and the slave pull-up forces
s1=1, which is also what the slave TG passes from m2 while CLK is high.

Risks checked in the bench (all corners): reset asserted during CLK high and released
during CLK high two cycles later (Q stays 0 until the next edge), reset asserted and
released during CLK low, T=0 holds, runs of toggles. Charge sharing at CLK fall (the
master TG opens onto x, which hangs on s1/s2 while the slave keeper turns on): s1 is also
held through the closing slave TG by m2 at the same level; the bench's 20-edge sequence
passes at all corners including fast/-40 C with 0.0966 ns clock slew.

Kit reference: `sg13g2_dfrbpq_1` + `sg13g2_xor2_1` = 42 transistors (D = Q ^ T).

## Measured (schematic, no parasitics; clock/data slew 0.0966 ns, 10 fF on Q)

Bench: `python3 cells/gt_tffr_1/bench/bench.py --char` (ngspice 45, kit models; the kit
pair is simulated from the kit CDL at run time). Setup/hold: smallest data-to-clock offset
at which the new (setup) / old (hold) value is captured with clock-to-Q pushed out by at
most 10 % and, when Q must not change, no excursion past mid-rail. Scenario names: pin,
r/f = rising/falling data, Q0/Q1 = Q before the edge. Energy from VDD per 4 ns cycle,
T=1 (toggle every cycle) and T=0 (clock only).

| quantity | typ cell | typ kit | slow cell | slow kit | fast cell | fast kit |
|---|---|---|---|---|---|---|
| tcq_rise | 304 ps | 222 ps | 478 ps | 328 ps | 209 ps | 155 ps |
| tcq_fall | 285 ps | 210 ps | 436 ps | 314 ps | 191 ps | 150 ps |
| setup_Tr_Q0 | 71 ps | 211 ps | 123 ps | 344 ps | 46 ps | 141 ps |
| hold_Tr_Q0 | -55 ps | -188 ps | -97 ps | -300 ps | -38 ps | -125 ps |
| setup_Tr_Q1 | 148 ps | 162 ps | 260 ps | 267 ps | 99 ps | 102 ps |
| hold_Tr_Q1 | -136 ps | -139 ps | -237 ps | -223 ps | -94 ps | -90 ps |
| setup_Tf_Q0 | 39 ps | 141 ps | 57 ps | 221 ps | 29 ps | 92 ps |
| hold_Tf_Q0 | -31 ps | -108 ps | -48 ps | -164 ps | -24 ps | -73 ps |
| setup_Tf_Q1 | 67 ps | 144 ps | 106 ps | 228 ps | 46 ps | 95 ps |
| hold_Tf_Q1 | -52 ps | -118 ps | -80 ps | -184 ps | -34 ps | -83 ps |
| reset_to_q | 206 ps | 268 ps | 291 ps | 412 ps | 146 ps | 186 ps |
| e_toggle | 31.8 fJ | 60.7 fJ | 25.4 fJ | 48.5 fJ | 40.0 fJ | 76.2 fJ |
| e_idle | 11.6 fJ | 19.0 fJ | 9.2 fJ | 15.2 fJ | 14.8 fJ | 24.5 fJ |
| leak | 193 pA | 493 pA | 1271 pA | 2667 pA | 361 pA | 951 pA |


Reading: clock-to-Q is 35-45 % slower than the kit pair (the slave is a minimum TG from
a NAND with a 0.30 um two-NMOS stack driving s1, which carries the output buffer's gate;
the kit uses 0.74/1.0 um slave devices and a two-stage output). Upsizing the slave TG to
0.42/0.62 and the clock inverters to 0.6/0.9 buys only ~18 ps at typ, so the minimum
sizes are kept: a 40 MHz pixel counter has > 20 ns of slack. Setup is smaller than the
kit's in every case (no separate XOR stage before the master), hold is negative in every
case (no hold risk), energy per cycle is about half and leakage 40-50 % of the kit pair.

## Layout (flop template, issue 16)

28 sites, 13.44 x 3.78 um = 50.80 um2 (kit sg13g2_dfrbpq_1 + sg13g2_xor2_1: 35 sites,
63.50 um2; the assembler's layout before: 29 sites with 9.4 um2 of Metal2 and 31 Via1).
Drawn by the flop template (family `flop_template`, `gamma_tally/cells/flop_template.py`)
from the hand floorplan `floorplan.txt`: a stick diagram per function block in the fixed
order clock inverters | input logic (XOR) | master | slave | output, NMOS and PMOS chains
ordered independently, sources tied to the rails through Activ into the ties (no strap)
except under the poly runs, `cn` as horizontal poly under the NMOS row (clock to the
master and slave) and over the PMOS row (clock to the master), gates jogging in the gap.
Metal1 and poly only: no Metal2 and no Via1 anywhere in the cell; every pin is a Metal1
shape a Via1 and its Metal2 landing reach (geometric check and OpenROAD on both track
plans). Kit DRC clean alone, between kit cells and in the array; kit LVS match; XOR
differs from every kit cell; the Verilog model agrees with the extracted netlist at typ
and slow.

The placement (the `df` rows, gates, the CLK pin and the `cn` runs) is by hand; the Metal1
and poly rows were filled by the exact model of `gamma_tally.stickroute` (CP-SAT on the
same grid rules the template checks), then shortened with `--shorten
x,xp,xsu,su,ab,pab,xt,...` (each group re-solved with wire cost as the objective, every
other net held: 1348 to 1276 grid units, clock-to-Q 446/465 to 432/451 ps typ), and are
stored as written.

Why 28 sites and not 27: the same exact model proves (status INFEASIBLE, in 10-150 s)
that no routing exists on this grid for any of the 30-odd 49-column placements tried
(XOR orders with shared and separate `x`, straight and crossed clock gates, tied or
strapped supplies, with the `RESET_B` pin required), while 50 and more columns route.
The grid puts every column half a contacted gate pitch apart; series diffusion at the
poly pitch (0.31 um gate to gate) would give the width back, but on this placement the
two such columns remove the routes it needs (also proved). The crowded cut is the
master: `s1` and `s2` run from the slave back to the XOR over it, beside `cp`, `m1`,
`m2` and `RESET_B`.

Extracted (`bench.py --char --pex`, 10 fF on Q), before (assembler, 29 sites) and after:

| quantity | typ before | typ after | typ kit pair | slow before | slow after | slow kit pair |
|---|---|---|---|---|---|---|
| clock-to-Q rise | 420 ps | 432 ps | 247 ps | 676 ps | 698 ps | 369 ps |
| clock-to-Q fall | 431 ps | 451 ps | 250 ps | 672 ps | 708 ps | 379 ps |
| setup, worst of 4 | 302 ps | 267 ps | 298 ps | 550 ps | 473 ps | 491 ps |
| energy per toggle cycle (T=1) | 52.7 fJ | 52.0 fJ | 80.5 fJ | 42.3 fJ | 41.6 fJ | 64.5 fJ |
| energy per idle cycle (T=0) | 22.2 fJ | 21.6 fJ | 26.2 fJ | 17.9 fJ | 17.4 fJ | 21.1 fJ |
