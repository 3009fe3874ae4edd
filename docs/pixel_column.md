# pixel_column: place and route with OpenROAD-flow-scripts (ihp-sg13g2)

Reproduce:

```sh
make column NUM_CORES=2
```

| | kit | mixed |
|---|---|---|
| furthest stage (metrics / database) | 6_report / 6_final.odb | 6_report / 6_final.odb |
| synthesis cell area um2 (Yosys stat) | 35602.3 | 36164.9 |
| synthesis cells | 2195 | 2228 |
| placed cell area um2 (no fill/decap) | 38617.7 | 39314.4 |
| instances (no fill/decap) | 2449 | 2491 |
| fill/decap instances | 5115 | 5258 |
| core area um2 | 87885.9 | 89586.0 |
| utilisation | 43.9 % | 43.9 % |
| wire length um | 53177 (detailedroute) | 54907 (detailedroute) |
| worst setup slack ns | 18.001 (finish) | 18.152 (finish) |
| worst hold slack ns | 0.270 | 0.275 |
| total power mW (typ) | 1.836 (finish) | 1.822 (finish) |


## Synthesis with gt_cntsh_1 in the library (2026-12-16, later)

The table above was routed before gt_cntsh_1 joined the library (mixed mapped nothing).
With gt_cntsh_1 (38 sites, 68.947 um2) in `library/`, `python3 -m gamma_tally.synth
flow/pixel_column/pixel_column.v pixel_column {kit,mixed} OUT` gives:

| | kit | mixed |
|---|---|---|
| synthesis cell area um2 (Yosys stat) | 35602.3 | 26475.7 (74.4 % of kit) |
| cells | 2195 | 384 (all gt_cntsh_1; 352 take T from the neighbour's CO) |
| area per counter bit um2 | 92.7 | 68.9 |
| readout testbench (32 pixels, 384 bits) | PASS | PASS (same checksum) |

The mixed column is not routed yet: `make pin-access` finds no access point on
gt_cntsh_1 CLK, so ORFS would stop at detailed routing. The three other unreachable pins
(gt_tsbuf_2 A, gt_tffr_2 RESET_B, gt_colmux4_1 S1) are fixed; gt_cntsh_1 needs a new
placement found with `port_via` within its 38 sites, which the searches of 2026-12-16 did not
find (README, "Pin access").

Kit column re-run on 2026-12-16 (`make column-kit NUM_CORES=3`, machine load about 20 on 8
cores): the same figures as the table above (placed area 38617.7 um2, 2449 instances, wire
length 53177 um, setup +18.001 ns, power 1.836 mW); 2047 s to the final GDS, of which ORFS's
logs: global route 157 s, detailed route 1744 s, report 33 s, the rest under 10 s a step. The 60 % goal needs gt_cntsh_1
at about 30 sites (or gt_cnt2sh_1).

Wall time per stage, s: driver (each `make` call, as waited for) / ORFS logs (the steps that made these results):

| stage | kit | mixed |
|---|---|---|
| yosys | 8 / n/a | 17 / n/a |
| synth | 12 / 1 | 12 / 2 |
| floorplan | 33 / 4 | 33 / 4 |
| place | 127 / 17 | 134 / 20 |
| cts | 152 / 6 | 169 / 4 |
| grt | 1090 / 238 | 1130 / 233 |
| route | 2008 / 957 | 2023 / 1014 |
| finish | 1306 / 25 | 1355 / 22 |
| total | 4737 / 1248 | 4873 / 1298 |

Cell types of kit (top 10 by area, of 30):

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

Cell types of mixed (top 10 by area, of 30):

| cell | count | area um2 |
|---|---|---|
| sg13g2_dfrbpq_1 | 384 | 18811.7 |
| sg13g2_o21ai_1 | 255 | 2313.4 |
| sg13g2_nand2_1 | 292 | 2119.2 |
| sg13g2_xnor2_1 | 136 | 1974.1 |
| sg13g2_nor2b_1 | 177 | 1605.7 |
| sg13g2_buf_1 | 216 | 1567.6 |
| sg13g2_a21oi_1 | 166 | 1506.0 |
| sg13g2_a22oi_1 | 137 | 1491.4 |
| sg13g2_buf_16 | 31 | 1406.2 |
| sg13g2_nor2_1 | 132 | 958.0 |

## Notes

- Both columns placed, routed and written to the final GDS by ORFS (kit cells only in both,
  so the merged GDS adds nothing of ours here; our LEF/Liberty/GDS through place, route and
  the final merge are shown by the every-cell block and the gt_tffr_1 counter, README).
- Mixed maps nothing yet: gt_cntsh_1 is not in library/ on this branch (its layout is being
  made elsewhere) and the counter bits have a mode mux, so they are no gt_tffr_1 either
  (mapping.txt: 384 flops, 0 mapped). The mixed netlist goes through the generic netlist and
  the mapping pass's rewrite before Yosys maps it to the kit again, which lands 33 cells /
  1.6 % more synthesis area than the kit-only path. The acceptance (mixed below kit-only,
  goal 60 %) can only be judged once gt_cntsh_1 is in library/.
- Same constraints: one SDC (25 ns clock, IO delays 20 %, 10 fF output load), CORE_UTILIZATION
  40 %, PLACE_DENSITY 0.60; the core area follows each netlist's area.
- "placed cell area" includes the buffers ORFS adds (clock tree, IO buffers, repair); fill and
  decap cells are counted apart. Slack and power: ORFS's final report (typ, global-route
  parasitics estimate as ORFS does).
- Wall times: an 8-core machine shared with three other workers (load average 25-30),
  NUM_CORES=2 per run, kit and mixed at once; yosys timed separately with the same command.
  The driver column is inflated: this run's driver called make once per stage and each call
  redid every stage from synthesis (ORFS's SYNTH_NETLIST_FILES copy keeps the netlist's old
  time stamp); the ORFS-log column is the time of the steps that made these results (about
  21 minutes each, detailed route 16-17 of them). The driver now calls make once.
