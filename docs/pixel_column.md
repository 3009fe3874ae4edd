# pixel_column: place and route with OpenROAD-flow-scripts (ihp-sg13g2)

Reproduce:

```sh
make column NUM_CORES=3 COLUMN_STOP=finish
```

| | kit | mixed |
|---|---|---|
| furthest stage (metrics / database) | 6_report / 6_final.odb | 6_report / 6_final.odb |
| synthesis cell area um2 (Yosys stat) | 35602.3 | 26475.7 |
| synthesis cells | 2195 | 384 |
| placed cell area um2 (no fill/decap) | 38617.7 | 27952.6 |
| instances (no fill/decap) | 2449 | 426 |
| fill/decap instances | 13958 | 10319 |
| core area um2 | 87885.9 | 65037.2 |
| utilisation | 43.9 % | 43.0 % |
| wire length um | 53177 (detailedroute) | 23537 (detailedroute) |
| worst setup slack ns | 18.001 (finish) | 17.827 (finish) |
| worst hold slack ns | 0.270 | 0.469 |
| total power mW (typ) | 1.833 (finish) | 0.370 (finish) |
| sign-off OpenSTA setup / hold slack ns (routed SPEF) | 18.001 / 0.270 | 17.827 / 0.469 |
| kit DRC on 6_final.gds (--no_density, extra rules) | 0 violations | 0 violations |
| kit LVS (deep) of 6_final.gds | match; 3 pin(s) unconnected in both netlists accepted | match; 3 pin(s) unconnected in both netlists accepted |

Wall time per stage, s (the ORFS stages from ORFS's own logs; their sum is below the make call's, which also loads and writes databases between steps):

| stage | kit | mixed |
|---|---|---|
| yosys (driver) | 1 | 1 |
| ORFS synth (its logs) | 0 | 1 |
| ORFS floorplan (its logs) | 1 | 2 |
| ORFS place (its logs) | 6 | 4 |
| ORFS cts (its logs) | 2 | 4 |
| ORFS grt (its logs) | 76 | 169 |
| ORFS route (its logs) | 253 | 233 |
| ORFS finish (its logs) | 14 | 9 |
| orfs to finish (driver: the whole make call) | 377 | 450 |
| sign-off rcx+cdl | 1 | 0 |
| sign-off sta | 1 | 0 |
| sign-off drc | 250 | 169 |
| sign-off lvs | 36 | 30 |
| total (driver + sign-off) | 665 | 650 |

Power caveat: gt_cntsh_1 (mixed) has no internal power on its input pin(s) CLK, MODE, RESET_B, SI, T in library/gamma_tally_typ_1p20V_25C.lib. The energy drawn when only an input toggles (for a flop: every clock edge) is not in its total power; the kit's flops carry it.

Cell types of kit (all 30 by area, fill/decap apart):

| cell | count | area um2 |
|---|---|---|
| sg13g2_dfrbpq_1 | 384 | 18811.7 |
| sg13g2_o21ai_1 | 308 | 2794.2 |
| sg13g2_xnor2_1 | 172 | 2496.6 |
| sg13g2_nand2_1 | 323 | 2344.2 |
| sg13g2_nor2b_1 | 168 | 1524.1 |
| sg13g2_buf_1 | 207 | 1502.3 |
| sg13g2_buf_16 | 29 | 1315.4 |
| sg13g2_nor2_1 | 152 | 1103.2 |
| sg13g2_a21oi_1 | 97 | 880.0 |
| sg13g2_nand4_1 | 78 | 849.1 |
| sg13g2_nand3_1 | 78 | 707.6 |
| sg13g2_and2_1 | 76 | 689.5 |
| sg13g2_inv_1 | 115 | 626.0 |
| sg13g2_and4_1 | 34 | 493.5 |
| sg13g2_a22oi_1 | 45 | 489.9 |
| sg13g2_a21o_1 | 36 | 457.2 |
| sg13g2_nor3_1 | 45 | 408.2 |
| sg13g2_or2_1 | 37 | 335.7 |
| sg13g2_nor4_1 | 17 | 185.1 |
| sg13g2_nand2b_1 | 13 | 117.9 |
| sg13g2_buf_8 | 4 | 94.3 |
| sg13g2_a221oi_1 | 6 | 87.1 |
| sg13g2_or3_1 | 6 | 76.2 |
| sg13g2_and3_1 | 5 | 63.5 |
| sg13g2_mux2_1 | 3 | 54.4 |
| sg13g2_inv_2 | 7 | 50.8 |
| sg13g2_inv_8 | 1 | 18.1 |
| sg13g2_or4_1 | 1 | 14.5 |
| sg13g2_xor2_1 | 1 | 14.5 |
| sg13g2_nand3b_1 | 1 | 12.7 |

Cell types of mixed (all 6 by area, fill/decap apart):

| cell | count | area um2 |
|---|---|---|
| gt_cntsh_1 | 384 | 26475.7 |
| sg13g2_buf_16 | 27 | 1224.7 |
| sg13g2_buf_8 | 7 | 165.1 |
| sg13g2_buf_2 | 4 | 36.3 |
| sg13g2_inv_8 | 2 | 36.3 |
| sg13g2_inv_2 | 2 | 14.5 |

## Notes

- Run on 2026-12-16 on the shared 8-core machine, one column at a time, `NUM_CORES=3`,
  `nice`: kit first (`make column-kit column-signoff-kit`, load average 4-8 from the other
  engineers' jobs), then mixed once gt_cntsh_1's re-placement (every pin reached by
  OpenROAD) and its re-characterized Liberty were merged (`make column-mixed
  column-signoff-mixed`, load 5-9). `make column NUM_CORES=3` runs the same four steps and
  this report in one command. Fixed seeds: the CI runs of both columns (tests/flow,
  `GT_COLUMN_STOP=finish`, 2 cores each) gave the same slacks, DRC and LVS results.
- Same constraints for both: one SDC (25 ns clock, IO delays 20 %, 10 fF output load),
  CORE_UTILIZATION 40 %, PLACE_DENSITY 0.60, the same fillers; the core area follows each
  netlist's area.
- Mixed: every one of the 384 counter bits is a gt_cntsh_1 (352 take T from the
  neighbour's CO); the other 42 instances are the clock tree (16 of them CTS dummy loads)
  and the buffers ORFS adds. Against the kit column: placed cell area 27953 vs 38618 um2
  (72.4 %), core 65037 vs 87886 um2 (74.0 %), wire 23537 vs 53177 um (44.3 %), instances
  426 vs 2449. Global route: 0 overflow and no DRT-0073 in either. Detailed route:
  mixed 1005 -> 65 -> 60 -> 2 -> 2 -> 0 violations (6 iterations), kit 1122 -> 359 -> 313
  -> 6 -> 1 ... -> 0 (21 iterations).
- Slack: ORFS's final report and the sign-off's OpenSTA (typ, kit + gamma-tally Liberty,
  routed SPEF, propagated clock) agree: setup +18.001 (kit) / +17.827 ns (mixed), hold
  +0.270 / +0.469 ns.
- Power (ORFS's final report, typ, default activities) is **not comparable**: kit 1.833 mW, of
  which the flops (Sequential) 1.23 mW, nearly all of it the internal power of their clock
  pins; mixed 0.370 mW, of which gt_cntsh_1 0.056 mW, because gt_cntsh_1's Liberty has no
  internal power on any input pin (the caveat above), so its clock energy is missing. The
  clock trees are comparable (kit 0.337 mW, mixed 0.314 mW). The same gap is in every
  sequential cell of library/gamma_tally_typ_1p20V_25C.lib (gt_cntsh_2, gt_grayb_1,
  gt_tffr_1, ...): characterization's side.
- DRC: the kit's deck (`run_drc.py --no_density`, extra rules on) on the merged
  `6_final.gds`: 0 for both. The first kit run used the platform's fillers, which include
  sg13g2_decap_4/_8: ORFS places fillers after detailed routing without looking at the
  routing, and one decap_4's VSS strap (0.13 um inside its edge) came 0.145 um from a Via1's
  Metal1 (M1.b). flow/pixel_column/config.mk now offers only sg13g2_fill_1/_2, for both
  columns (hence more fill instances than in the earlier report, and no decaps).
- LVS: the kit's deck in deep mode, judged by `gamma_tally.verify.lvs`: match for both. The
  accepted pins are clock-tree dummy loads (OpenROAD CTS's `clkload*`, a buffer or inverter
  whose output drives nothing, `_unconnected_N` in the CDL): a kit cell used only that way has
  no output pin in the layout's deep extraction. The judge accepts such a pin only where it
  connects to nothing at every instance, in both netlists (README, "Checking one cell").
- Wall times: under the load above. An earlier kit run on this machine at load 20 took
  2047 s to the final GDS (detailed route 1744 s); at load 4-8 it took 377 s. In CI's
  background (2 cores each, the flow tests beside them, all on 3 CPUs) the same runs took
  783 s (kit) and 990 s (mixed) to the final GDS, then DRC 286 / 159 s and LVS 46 / 19 s.
