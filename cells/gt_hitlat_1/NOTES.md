# gt_hitlat_1 — hit latch with clear (clear dominant)

Pins: `HIT CLR_B` in, `Q` out, `VDD VSS`. `CLR_B` is active low, as the kit's `RESET_B`.
Function: `CLR_B = 0` -> `Q = 0` whatever `HIT` does (clear wins while both are active);
`CLR_B = 1, HIT = 1` -> `Q = 1`; `CLR_B = 1, HIT = 0` -> `Q` holds. `Q+ = CLR_B & (HIT | Q)`.

## Circuit (10 transistors, all l = 0.13 um)

Source: `gamma_tally/pixel.py` (`hitlat`); `gt_hitlat_1.sch` is the reference view.

| block | devices | W (um) N/P |
|---|---|---|
| `qb = OAI21(HIT, qs; CLR_B) = !((HIT \| qs) & CLR_B)` | 6T: NMOS HIT \|\| qs in series with CLR_B; PMOS HIT in series with qs, in parallel with CLR_B | 0.30 / 0.42 |
| loop inverter `qs = !qb` | 2T | 0.30 / 0.42 |
| output `Q = !qb` (own inverter: the load on Q is outside the loop) | 2T | 0.50 / 0.76 |

Why clear dominance is robust: with `CLR_B = 0` the OAI's pull-down is cut and its
CLR_B PMOS pulls `qb` high, so the loop sits in a consistent state (`qb = 1, qs = 0`)
whatever `HIT` does; there is no forbidden state (a plain NOR or NAND SR latch has one:
both outputs at the same level while both inputs are active, and a race when they are
released together). Releasing `CLR_B` while `HIT` is still high sets Q (HIT is still
active then); releasing `HIT` first leaves Q = 0. Every stage is static complementary
CMOS: no ratioed fight on a set or a clear.

Liberty: described as a `latch` with `enable` HIT, `data_in` 1 and `clear` !CLR_B: the
characterizer's latch model applies the clear after the enable, which is exactly clear
dominance. Verilog: the kit's `ihp_latch_r` UDP (reset dominant) with data 1, written as
the kit writes sg13g2_dllrq_1.

## Bench (schematic, no parasitics, 10 fF on Q)

`python3 cells/gt_hitlat_1/bench/bench.py`: a 22-event sequence (set, hold, clear, HIT
during clear, clear released under HIT, HIT released under clear, short pulses) passes
at typ and slow. Shortest HIT pulse that sets Q (50 %-50 %, 20 ps edges): 85 ps typ,
139 ps slow. Delays, ps (input slew 0.0966 ns):

| corner | HIT->Q rise: cell | dllrq_1 (GATE_N = !HIT, D = 1) | NAND SR (2 x nand2_1) | CLR_B->Q fall: cell | dllrq_1 | NAND SR |
|---|---|---|---|---|---|---|
| typ | 194 | 261 | 89 | 165 | 123 | 150 |
| slow | 298 | 391 | 117 | 241 | 173 | 223 |

The NAND SR is driven with an ideal inverted HIT (it needs an active-low set; a real
pixel would add an inverter) and has no clear dominance and no output buffer.

## Area

8 sites (14.515 um2): half of sg13g2_dllrq_1 (16 sites, 29.030 um2) and equal to the
cheaper NAND-based SR of two sg13g2_nand2_1 (8 sites, 14.515 um2), which needs an
inverted hit input and lacks clear dominance and a buffered output. Narrower is not
reachable with this netlist at the assembler's pitch: the NMOS row's source/drain graph
has four odd nets (xn, VSS, qs, Q), so it needs one diffusion break, and 5 columns + 1
break = 6 gate slots = 3.57 um. Dropping the output inverter (Q = qs, 8 T, 6 sites)
would put the output load inside the loop and make the shortest setting pulse depend on
it; not done.
