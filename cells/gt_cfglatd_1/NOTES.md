# gt_cfglatd_1 — hardened trim latch (DICE storage, guard rings)

Pins: `D GATE` in, `Q` out, `VDD VSS`. Function as gt_cfglat_1: transparent while
`GATE = 1` (Q follows D), holds while `GATE = 0`.

## Circuit (20 transistors, all l = 0.13 um)

Source: `gamma_tally/hardened.py` (`cfglatd`); `gt_cfglatd_1.sch` is the reference view.

| block | devices | W (um) N/P |
|---|---|---|
| DICE storage X1..X4: `Pi` VDD->Xi gated by X(i-1), `Ni` Xi->VSS gated by X(i+1) | 8 T | 0.44 / 0.30 |
| write access: NMOS X1, X3 <- db and X2, X4 <- dd, gated by GATE | 4 T | 0.44 |
| write drivers `db = !D`, `dd = !u`, `u = !D` (private) | 6 T | 0.44 / 0.42 |
| output `Q = !X1` (own inverter) | 2 T | 0.44 / 0.42 |

Stored 1: X1 = X3 = 0, X2 = X4 = 1. A single node upset is undone by the other three
nodes; the like pairs (X1, X3) and (X2, X4) are the pairs whose joint upset flips the
cell (Calin, Nicolaidis, Velazco 1996).

Write. Only the zeros need to win: the access NMOS pull two like nodes to 0 against
their DICE PMOS (0.30 um, the weakest device of the cell), and the two other nodes then
switch through their own PMOS. No inverted clock is needed. The DICE drives its access
lines back while it resists a write, so each line comes from an inverter whose input no
access device reaches: with `dd = !db` a latch holding the old value pulled `db` down
through X1/X3 and kept `dd` high (found in the schematic bench: the write failed at DC);
`u = !D` is a private inverter for `dd`.

The output inverter hangs on X1 only: an upset of X1 alone shows as a glitch on Q while
the other three nodes restore X1; the stored bit does not change.

## Layout: double height, every device inside a guard ring

`gamma_tally/cells/ringed.py` (family `ringed`), 24 sites x 2 rows (11.52 x 7.56 um,
87.09 um2), VSS-VDD-VSS like two kit rows (the upper mirrored). Per row, bottom up:
VSS rail over its ptap strip (= the N ring's bottom side), NMOS row with its poly pads,
the N ring's top side (p+ in pSD, contacted, Metal1 on a track), NW.f, the NWell edge,
NW.e, the P ring's bottom side (n+ in NWell), PMOS poly pads, PMOS row, VDD rail over
its ntap strip (= the P ring's top side, shared by both rows: the two P rings are one
Activ polygon with two holes). Two side columns per ring join the rail strip to the far
side, contacted all along, Metal1 into the rail. All distances come from `tech.py`:
`ring_plan()` derives the tracks, ring positions and the NWell edge and refuses widths
that do not fit (ParameterError naming the rule).

Why double height and not a wider single-height cell: with a ring on each side of the
N/P boundary a row keeps one band Metal1 track (between the rings) and one pad track per
device row; every gate is split (poly cannot cross a ring) and every N-P connection is a
Metal2 crossing. A single row of all 20 devices has to carry GATE, db, dd and the four
cross-coupled X nets past the middle on those few tracks: the router (the assembler's
negotiated-congestion router on this track plan) did not converge even at 75 slots. In
two rows the DICE sits as a 2 x 2 square (X1 X2 below, X4 X3 above, mirrored): every X
net joins its neighbours vertically or within a row, the four access devices sit in the
middle of both rows (GATE on two pad tracks and one Metal2 crossing), and the like pairs
are diagonal, i.e. as far apart as the cell allows. Width 24 sites was the narrowest the
spacer search routed.

The NWell's lower edge is raised from the kit template's 1.75 um to 1.90 um in each row
(the N ring needs NW.f below the well); the rings stay a CoreSite clear of the side edges,
so a kit neighbour's NWell overhang keeps NW.f from them. The `between` and `array`
contexts of `gamma_tally.verify.context` place cells several rows high on multiples of
their height with kit neighbours in every row.

| check | result |
|---|---|
| kit DRC (extra rules, no density): alone / between kit cells / abutment array | 0 / 0 / 0 |
| kit LVS against the schematic | match |
| XOR against the kit library | differs from all 84 kit cells |
| guard check (`python3 -m gamma_tally.verify.guard`) | both rings present, closed, contacted, tied |
| funcheck (Verilog model vs Magic-extracted netlist) typ / slow | pass / pass |
| farthest NMOS point from a ptap contact / PMOS from an ntap contact | 0.51 / 0.63 um (LU.a / LU.b: 20 um) |

## Node spacing (from the layout, `python3 -m gamma_tally.views.spacing gt_cfglatd_1`)

Minimum distance between the source/drain diffusions of the devices on each node (kit LVS
terminal shapes, named through the LVS cross-reference):

| pair | um | |
|---|---|---|
| X1 + X3 | 3.90 | like pair: flips the cell |
| X2 + X4 | 3.90 | like pair: flips the cell |
| X1 + X2, X3 + X4 | 2.68 | neighbours in a row |
| X2 + X3, X4 + X1 | 0.96 | PMOS drains across the shared VDD rail |

Critical charge (`docs/hardening.md`): no single net upsets the cell up to 100 fC; the like
pairs need 11.6-22.9 fC on each node (fast pulse), and so do, at less (6.6-8.6 fC), the
neighbouring pairs Xi, X(i+1) with Xi at 0 and X(i+1) at 1: their collecting junctions
(PMOS drain of Xi, NMOS drain of X(i+1)) are 3.34-3.84 um apart with both rings between
them. A layout that also separates those is the next step.

## Known limits

- Double height: the LEF is `SIZE 11.52 BY 7.56` on `CoreSite`; in the routed every-cell
  block OpenROAD placed it as a multi-height cell on an N row (VSS at its bottom), kit DRC 0
  and LVS match (docs/every_cell.md).
- Metal2 is used inside the cell for every N-P crossing (OBS in the LEF).
- 87.09 um2 is 4.8 x gt_cfglat_1 (18.14 um2) and 2.8 x sg13g2_dlhq_1 (30.85 um2).
