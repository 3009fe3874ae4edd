# Hardened cells: DICE trim latch gt_cfglatd_1 (issue 8)

Measured 2026-12-16 on this shared machine (ngspice 45, KLayout 0.30.8, Magic 8.3.629, kit
ihp-sg13g2 0.3.0). Reproduce:

```sh
python3 -m gamma_tally.build gt_cfglat_1 gt_cfglatd_1 && make netlists pex
python3 -m gamma_tally.views.qcrit gt_cfglat_1  --corner typ --corner slow --shape fast --shape slow --jobs 3
python3 -m gamma_tally.views.qcrit gt_cfglatd_1 --corner typ --corner slow --shape fast --shape slow --jobs 3 \
        --pair X1,X3 --pair X2,X4 --pair X1,X2
python3 -m gamma_tally.views.spacing gt_cfglatd_1
python3 -m gamma_tally.verify.guard build/gds/gt_cfglatd_1.gds gt_cfglatd_1
```

## What was built

| cell | function | storage | layout | sites | um2 |
|---|---|---|---|---|---|
| gt_cfglat_1 (plain) | D latch, transparent while GATE = 1 | 2 nodes (mb, s), static loop | single row, no rings | 10 | 18.144 |
| gt_cfglatd_1 (hardened) | the same | DICE, 4 nodes X1..X4 | double height, ptap ring round each NMOS row, ntap ring round the PMOS rows | 24 x 2 rows | 87.091 |

gt_cfglatd_1: kit DRC 0 alone, between kit cells and in the abutment array; kit LVS match;
differs from every kit cell (XOR); the guard check finds both ring kinds closed,
contacted and tied; the function check (Verilog model against the Magic-extracted
netlist) passes at typ and slow. The farthest NMOS point from a ptap contact is 0.51 um,
the farthest PMOS point from an ntap contact 0.63 um (LU.a / LU.b allow 20 um). Circuit,
write mechanism and the reasons for double height: `cells/gt_cfglatd_1/NOTES.md`.

## Critical charge: method

`gamma_tally.views.qcrit` on the Magic-extracted netlist (kit models, parasitic
capacitances): the cell is driven into each stored state by the "seu" stimulus (GATE = 0,
D moved to the other value afterwards so that a flip is observable), then a
double-exponential current I(t) = Q / (tau_f - tau_r) (exp(-t/tau_f) - exp(-t/tau_r)) is
injected into one net (or, in pair mode, the same pulse into two nets at once), drawing
a node at 1 towards VSS (NMOS drain collection) and pushing a node at 0 towards VDD (PMOS
drain). Q is judged 3 ns after the strike; the smallest charge that leaves Q at the
opposite level is bisected between 0 and 100 fC to 0.1 fC; ">100" means no upset up to
100 fC. Inputs are ideal sources and not struck; 2 fF on Q.

Pulse shapes: "fast" tau_r 5 ps / tau_f 50 ps and "slow" tau_r 10 ps / tau_f 200 ps. The
collection time of a drain junction of a 130 nm bulk process lies between tens and a few
hundred ps (prompt drift, then diffusion); the storage loops here regenerate in about
50-100 ps, so the result depends on whether the pulse is shorter or longer than the
loop: the two shapes bracket that range. Pair mode puts the same charge on both nets;
a real ion shares its charge unevenly between two junctions, so the pair numbers are the
charge per node under an even split, not a per-ion figure.

Nothing here is a claim about LET thresholds: converting charge to LET needs collection
depths and efficiencies this work has not measured or simulated. The 0.35 um results in
the reference documents (`make refs` copies them to docs/refs: standard library SEU
threshold about 5.5 MeV cm2/mg, DICE with ringed-source layout near the 67.7 MeV cm2/mg
maximum of the cocktail; latch-up only without guard rings) are the motivation for the
structure, not a prediction for this cell.

## Critical charge: results

States: "Q=0 held" and "Q=1 held", GATE = 0 in both. Columns: corner / pulse shape.

### gt_cfglat_1 (plain): single net, fC (node level in brackets)

| net | state | typ fast | typ slow | slow fast | slow slow |
|---|---|---|---|---|---|
| gb | Q=1 held (GATE=0) (1) | 20.0 | 42.7 | 15.7 | 28.6 |
| mb | Q=0 held (GATE=0) (1) | 12.0 | 22.6 | 9.5 | 15.7 |
| mb | Q=1 held (GATE=0) (0) | 14.3 | 28.6 | 10.7 | 18.8 |
| s | Q=0 held (GATE=0) (0) | 19.6 | 46.3 | 14.0 | 29.5 |
| s | Q=1 held (GATE=0) (1) | 17.6 | 38.1 | 13.6 | 26.5 |
| xfn | Q=1 held (GATE=0) (0) | >100 | 64.5 | >100 | 58.3 |
| xfp | Q=0 held (GATE=0) (1) | 32.3 | 52.0 | 28.5 | 41.3 |

Not shown: no upset up to 100 fC (Q, xin, xip in both states, gb with Q = 0 held); xfn and xfp are left out in the state where they float between the rails (an open stack node stores nothing).

### gt_cfglatd_1 (DICE): single net

Every struck net (Q, X1, X2, X3, X4, db, dd, u) in both states, typ and slow, fast and slow pulse: no upset up to 100 fC.

### gt_cfglatd_1 (DICE): two nets struck together, fC on each net (node levels in brackets)

| pair | state | typ fast | typ slow | slow fast | slow slow | collecting junctions apart (um) |
|---|---|---|---|---|---|---|
| X1+X2 | Q=0 held (GATE=0) (1, 0) | >100 | >100 | >100 | >100 | 3.84 |
| X1+X2 | Q=1 held (GATE=0) (0, 1) | 8.5 | 13.1 | 6.6 | 8.9 | 3.84 |
| X1+X3 | Q=0 held (GATE=0) (1, 1) | 14.7 | 24.6 | 12.1 | 18.4 | 6.32 |
| X1+X3 | Q=1 held (GATE=0) (0, 0) | 22.9 | 51.0 | 16.6 | 33.5 | 3.90 |
| X2+X4 | Q=0 held (GATE=0) (0, 0) | 22.4 | 50.5 | 16.2 | 33.0 | 3.90 |
| X2+X4 | Q=1 held (GATE=0) (1, 1) | 14.2 | 24.1 | 11.6 | 17.9 | 6.32 |
| X2+X3 | Q=0 held (GATE=0) (0, 1) | 7.5 | 12.7 | - | - | 3.34 |
| X2+X3 | Q=1 held (GATE=0) (1, 0) | >100 | >100 | - | - | 3.34 |
| X3+X4 | Q=0 held (GATE=0) (1, 0) | >100 | >100 | - | - | 3.84 |
| X3+X4 | Q=1 held (GATE=0) (0, 1) | 8.0 | 13.4 | - | - | 3.84 |
| X4+X1 | Q=0 held (GATE=0) (0, 1) | 8.6 | 13.8 | - | - | 3.34 |
| X4+X1 | Q=1 held (GATE=0) (1, 0) | >100 | >100 | - | - | 3.34 |

Adjacent pairs at the slow corner were not run (time); at typ they behave like X1+X2.

Reading:

- No single net of the DICE latch upsets it up to 100 fC, at either corner or pulse
  shape; the plain latch upsets from 9.5 fC (mb, slow corner, fast pulse) to 20 fC (typ,
  fast) on its storage nodes.
- Two nets struck together do upset the DICE latch. The like pairs (X1, X3) and (X2, X4)
  need 11.6-22.9 fC on each node with the fast pulse (the same state-dependent charge the
  plain latch needs on one node). But every *neighbouring* pair upsets it as well, in one
  of the two states, and at less: 7.5-8.6 fC on each node (typ, fast pulse), 6.6 fC at the
  slow corner (X1+X2): a neighbouring pair Xi, X(i+1) with Xi at 0 and X(i+1) at 1 (a PMOS
  drain of Xi and an NMOS drain of X(i+1) collecting) writes the complementary state into
  half the loop, which the other half then follows. The layout was drawn to keep the like
  pairs apart (3.90 um between their diffusions, the farthest pairs in the cell); the
  simulation shows that the pairs to keep apart are the like pairs *and* the neighbouring
  pairs in their sensitive polarity. In this layout the junctions that collect in those
  cases are 3.34-3.84 um apart, and every such pair has an NMOS drain and a PMOS drain
  with both guard rings (a ptap and an ntap ring side) between them.
- The slow pulse (tau_f 200 ps, longer than the loop's regeneration) needs about 1.5-2.2
  times the charge of the fast pulse, in both cells.

## Node spacing (layout)

`python3 -m gamma_tally.views.spacing gt_cfglatd_1` (kit LVS of the cell; each node's
diffusion is the union of the source/drain terminal shapes of the devices on it, from the
lvsdb, named through the LVS cross-reference). Any diffusion of the node:

| pair | um | upsets the latch (this table's simulations) |
|---|---|---|
| X1 + X3 | 3.90 | yes, in both states |
| X2 + X4 | 3.90 | yes, in both states |
| X1 + X2 | 2.68 | yes, with X1 = 0, X2 = 1 |
| X3 + X4 | 2.68 | yes, with X3 = 0, X4 = 1 |
| X2 + X3 | 0.96 (PMOS drains across the VDD rail) | yes, with X2 = 0, X3 = 1 (collecting junctions 3.34 um apart) |
| X4 + X1 | 0.96 (PMOS drains across the VDD rail) | yes, with X4 = 0, X1 = 1 (collecting junctions 3.34 um apart) |

The column "collecting junctions apart" in the pair table measures only the drains that
collect in that state (`--qcrit`: NMOS drains of a node at 1, PMOS drains of a node at 0).
A distance is geometry only; how much of an ion's charge two junctions 3-6 um apart
share depends on the well and substrate profile, which is not modelled here.

## Guard rings and ties

| cell | ptap ring round NMOS | ntap ring round PMOS | farthest device point from a tie contact |
|---|---|---|---|
| gt_cfglat_1 | no (tie strips under the rails only) | no | within the row: the kit template's taps |
| gt_cfglatd_1 | one per row, closed, 37 contacts each away from the rail strip, Metal1 into VSS | one Activ polygon round both PMOS rows (the shared VDD strip between them), 74 contacts away from the rail, Metal1 into VDD | NMOS 0.51 um, PMOS 0.63 um (LU.a = LU.b = 20 um) |

`python3 -m gamma_tally.verify.guard` checks the declared rings (`"guard_rings"` in
`definition.json`) on the GDS: closed Activ ring of the right implant and well around every
declared device, contacts no more than 1 um apart along it, every ring contact on the
rail's Metal1. Damage class 7 of the suite (`tests/damage`) removes a ring, cuts it open,
removes its contacts, cuts its Metal1 from the rail, and declares it on the other rail;
the check names each (all caught on gt_cfglatd_1; n/a for cells without rings).

## Cost of hardening

| | gt_cfglat_1 | gt_cfglatd_1 | ratio | sg13g2_dlhq_1 |
|---|---|---|---|---|
| transistors | 14 | 20 | 1.4 | |
| area (um2) | 18.144 (10 sites) | 87.091 (24 sites x 2 rows) | 4.8 | 30.845 |
| D -> Q, transparent, rise / fall (ps), typ | 261 / 288 | 526 / 597 | 2.0 / 2.1 | 267 / 238 (Liberty) |
| GATE -> Q rise / fall (ps), typ | 243 / 313 | 435 / 435 | 1.8 / 1.4 | 241 / 243 (Liberty) |
| D -> Q rise / fall (ps), slow | 403 / 445 | 837 / 960 | 2.1 / 2.2 | |
| GATE -> Q rise / fall (ps), slow | 372 / 483 | 683 / 696 | 1.8 / 1.4 | |

Delays: Magic-extracted netlists in ngspice, 0.0966 ns input slew (20-80 %), 20 fF on Q,
50 %-50 %; the plain latch's numbers agree with its committed Liberty (263 / 287, 248 /
310 ps typ), the hardened cell's Liberty is not in library/ yet (the lead regenerates the
merged views). The write is slower because the access NMOS must pull two nodes to 0 against
their DICE PMOS before the loop switches; the area is the rings (two Metal1 tracks and
the NW.f / NW.e spacing per row), the split gates (every gate has its own pad in its ring)
and the routing room of a 2 x 2 DICE placement.

## Not done

- gt_cntshrh_1 (hardened counter bit): the device list (gt_cntsh_1 with the wide fingers
  split for the ringed rows) was written, but a first two-row placement left about 1000
  routing conflicts in the ringed rows; not pursued in the time left. Not committed.
- Adjacent DICE pairs at the slow corner; a layout that also keeps the neighbouring
  pairs' collecting junctions apart (they are 3.34-3.84 um now, below the like pairs'
  3.90 / 6.32 um).
- The double-height cell has not been placed by ORFS (LEF `SIZE 11.52 BY 7.56`).

## Plain counter bit gt_cntsh_1 (reference for the hardened counter, not built yet)

`python3 -m gamma_tally.views.qcrit gt_cntsh_1 --corner typ --corner slow --shape fast --shape slow --jobs 4`
(3 min 51 s wall on an idle 8-core machine). States: Q = 0 / 1 held by the slave (CLK low,
master transparent) and by the master (CLK high, slave transparent); a row is left out when
the net never upsets the bit up to 100 fC; "-" where the net floats between the rails.
The storage nodes are m1/m2 (master, CLK high) and s1/s2 and the keeper stack node sf1
(slave, CLK low); the clock nets cn/cp upset the bit at 23-60 fC by opening a latch.
Smallest: m1 8.6 fC (slow corner, fast pulse), s1 12.0 fC. A gt_cntshrh_1 would need
both latches in DICE or duplicated form to move these.

#### typ fast (tau_r, tau_f = 5, 50 ps)

| net | Q=0, CLK low (slave holds) | Q=1, CLK low (slave holds) | Q=0, CLK high (master holds) | Q=1, CLK high (master holds) |
|---|---|---|---|---|
| cn | 34.2 (1) | 35.5 (1) | 34.2 (0) | 30.0 (0) |
| cp | 58.3 (0) | >100 (0) | 35.6 (1) | >100 (1) |
| m1 | >100 (1) | >100 (0) | 13.3 (0) | 10.6 (1) |
| m2 | >100 (0) | >100 (1) | 22.4 (1) | 18.2 (0) |
| mfp | >100 (1) | >100 (1) | - | 43.9 (1) |
| s1 | 15.2 (1) | 14.8 (0) | 30.0 (1) | 27.7 (0) |
| s2 | 38.6 (0) | 19.7 (1) | >100 (0) | >100 (1) |
| sf1 | 15.0 (1) | >100 (0) | - | >100 (0) |
| sfp | 49.7 (1) | - | >100 (1) | >100 (1) |
| x | 64.1 (0) | >100 (1) | >100 (0) | >100 (1) |

#### typ slow (tau_r, tau_f = 10, 200 ps)

| net | Q=0, CLK low (slave holds) | Q=1, CLK low (slave holds) | Q=0, CLK high (master holds) | Q=1, CLK high (master holds) |
|---|---|---|---|---|
| cn | 52.7 (1) | 58.2 (1) | 59.2 (0) | 59.2 (0) |
| cp | 63.3 (0) | >100 (0) | 50.1 (1) | 85.9 (1) |
| m1 | >100 (1) | >100 (0) | 23.8 (0) | 18.3 (1) |
| m2 | >100 (0) | >100 (1) | 37.8 (1) | 31.2 (0) |
| mfp | >100 (1) | >100 (1) | - | 55.9 (1) |
| s1 | 23.1 (1) | 22.8 (0) | 45.8 (1) | 41.4 (0) |
| s2 | 44.5 (0) | 36.1 (1) | >100 (0) | >100 (1) |
| sf1 | 22.9 (1) | 59.3 (0) | - | >100 (0) |
| sfp | 60.6 (1) | - | >100 (1) | >100 (1) |

#### slow fast (tau_r, tau_f = 5, 50 ps)

| net | Q=0, CLK low (slave holds) | Q=1, CLK low (slave holds) | Q=0, CLK high (master holds) | Q=1, CLK high (master holds) |
|---|---|---|---|---|
| cn | 44.4 (1) | 36.0 (1) | 27.1 (0) | 23.1 (0) |
| cp | >100 (0) | >100 (0) | 54.7 (1) | >100 (1) |
| m1 | >100 (1) | >100 (0) | 10.4 (0) | 8.6 (1) |
| m2 | >100 (0) | >100 (1) | 18.6 (1) | 14.6 (0) |
| mfp | >100 (1) | >100 (1) | - | 45.1 (1) |
| s1 | 12.7 (1) | 12.0 (0) | 25.5 (1) | 22.7 (0) |
| s2 | 43.0 (0) | 15.6 (1) | >100 (0) | >100 (1) |
| sf1 | 12.7 (1) | >100 (0) | - | >100 (0) |
| sfp | 53.5 (1) | - | >100 (1) | >100 (1) |
| x | 72.5 (0) | >100 (1) | >100 (0) | >100 (1) |

#### slow slow (tau_r, tau_f = 10, 200 ps)

| net | Q=0, CLK low (slave holds) | Q=1, CLK low (slave holds) | Q=0, CLK high (master holds) | Q=1, CLK high (master holds) |
|---|---|---|---|---|
| cn | 39.8 (1) | 42.4 (1) | 40.3 (0) | 39.5 (0) |
| cp | 43.5 (0) | >100 (0) | 36.1 (1) | 96.5 (1) |
| m1 | >100 (1) | >100 (0) | 16.2 (0) | 13.2 (1) |
| m2 | >100 (0) | >100 (1) | 27.8 (1) | 22.1 (0) |
| mfp | >100 (1) | >100 (1) | - | 50.0 (1) |
| s1 | 17.3 (1) | 16.6 (0) | 35.2 (1) | 30.6 (0) |
| s2 | 32.9 (0) | 25.7 (1) | >100 (0) | >100 (1) |
| sf1 | 17.3 (1) | >100 (0) | - | >100 (0) |
| sfp | 53.1 (1) | - | >100 (1) | >100 (1) |
| x | 69.6 (0) | >100 (1) | >100 (0) | >100 (1) |
