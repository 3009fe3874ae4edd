# gt_colmux4_1 — 4:1 column readout mux

Pins: `A0 A1 A2 A3 S0 S1` in, `X` out, `VDD VSS`.
Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`.

## Circuit (20 transistors, all l = 0.13 um)

Source: `gamma_tally/pixel.py` (`colmux4`); `gt_colmux4_1.sch` is the reference view.

| block | devices | W (um) N/P |
|---|---|---|
| select inverters `s0b = !S0`, `s1b = !S1` | 4T | 0.30 / 0.42 |
| first level: TGs `A0/A1 -> m0`, `A2/A3 -> m1` (S0) | 8T | 0.30 / 0.42 |
| second level: TGs `m0/m1 -> y` (S1) | 4T | 0.30 / 0.42 |
| restore `yb = !y` | 2T | 0.30 / 0.42 |
| output `X = !yb` | 2T | 0.50 / 0.76 (the widest single finger the assembler's track plan takes) |

Input loading: an input drives only the source/drain of its own first-level TG (no
gate); the selects drive gates only. Every input-to-output path is two TGs and two
inverters; the output never passes through a TG, so X drives from a full inverter.
The kit's sg13g2_mux4_1 (26 T) uses input clocked inverters, a TG level and an output
inverter.

## Bench (schematic, no parasitics, 10 fF on X, 0.0966 ns input slew)

`python3 cells/gt_colmux4_1/bench/bench.py`: all 64 input vectors (Gray order) pass at
typ and slow, for the cell and for the kit cell. Delays, 50 %-50 %, ps (rise/fall of X):

| corner | cell A0->X | kit A0->X | cell S0->X | kit S0->X | cell S1->X | kit S1->X |
|---|---|---|---|---|---|---|
| typ | 190 / 185 | 205 / 231 | 229 / 228 | 185 / 203 | 200 / 195 | 137 / 152 |
| slow | 286 / 280 | 318 / 354 | 347 / 348 | 283 / 308 | 302 / 294 | 201 / 225 |

## Area: 20 sites (36.3 um2) against the kit's 21 (38.1 um2); the 14-site aim is not met

Two limits, one of the netlist and one of the assembler:

1. *Diffusion breaks.* Per row the devices form a graph on their source/drain nets; a
   row needs one diffusion break less than the number of trails that cover it, i.e.
   (odd-degree nets)/2 - 1. Here A0..A3 (1 each), m0, m1 (3 each), s0b, s1b, yb, X
   (1 each) are odd: 10 nets, 5 trails, 4 breaks. A break costs a full gate slot
   (Act.b between two contacted strips is exactly one contacted gate pitch), so the
   narrowest layout at the assembler's pitch is 10 columns + 4 breaks = 14 slots =
   7.65 um = 16 sites, whatever the routing. Alternatives checked on paper (inverters
   on m0/m1 before a TG second level, clocked-inverter second level, two-finger output)
   all land on 14 slots or more. 14 sites (12 slots) would need a different circuit
   (fewer odd nets or uncontacted series stacks at the tighter poly pitch), not a
   better placement.
2. *Routing.* The assembler routes on seven Metal1 tracks with vertical-only Metal2; the
   first-level TG pairs (crossed N/P pairing so each column has one gate) need their
   input diagonals to cross, and none of about 50 hand-made trail orders with four or
   five breaks and 0-6 spacers routed; its own search found 20 sites at best
   (5 breaks, 2 spacers; seeds 1-10, 21-22 sites on most). A hand-placed layout with
   horizontal Metal2 could approach the 16-site floor.

## Pin access (2026-12-16)

The first placement left S1 a 0.16 um Metal1 wire between Metal2 verticals: OpenROAD found
no access point (DRT-0073). Placed again by the assembler search with `port_via` (seed 102, `--max-sites 20`; found
with the first, looser version of the Via1-room check, so a search today may return another
placement), still 20 sites; S0, boxed in on that placement, gets a drawn Via1 and Metal2 landing. Kit DRC 0
alone / between / array, LVS match, XOR differs from all kit cells, funcheck PASS typ and
slow (64/64), `make pin-access` reaches every pin.
