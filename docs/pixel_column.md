# pixel_column: place and route with OpenROAD-flow-scripts (ihp-sg13g2)

Reproduce:

```sh
make column NUM_CORES=2
```

| | kit | mixed |
|---|---|---|
| furthest stage (metrics / database) | 5_3_fillcell / 5_route.odb | 5_3_fillcell / 5_route.odb |
| synthesis cell area um2 (Yosys stat) | 35602.3 | 36164.9 |
| synthesis cells | 2195 | 2228 |
| placed cell area um2 (no fill/decap) | 38617.7 | 39314.4 |
| instances (no fill/decap) | 2449 | 2491 |
| fill/decap instances | 5115 | 5258 |
| core area um2 | 87885.9 | 89586.0 |
| utilisation | 43.9 % | 43.9 % |
| wire length um | 53177 (detailedroute) | 54907 (detailedroute) |
| worst setup slack ns | 17.929 (cts) | 18.155 (cts) |
| worst hold slack ns | 0.278 | 0.280 |
| total power mW (typ) | 1.858 (cts) | 1.888 (cts) |

Wall time per stage, s: driver (each `make` call, as waited for) / ORFS logs (the steps that made these results):

| stage | kit | mixed |
|---|---|---|
| yosys | 8 / n/a | 17 / n/a |
| synth | 12 / 1 | 12 / 2 |
| floorplan | 33 / 4 | 33 / 4 |
| place | 127 / 17 | 134 / 20 |
| cts | 152 / 6 | 169 / 4 |
| grt | 1090 / 729 | 1130 / 788 |
| route | 2008 / 1159 | 2023 / 1138 |
| total | 3431 / 1916 | 3518 / 1955 |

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

- State of this report: both columns detailed-routed (route and fill cells done); the slack
  and power columns are the last stage whose metrics carry them (CTS) because the run was
  read before ORFS's final report. `make column` regenerates it to the final stage.
- Mixed maps nothing yet: gt_cntsh_1 is not in library/ on this branch (its layout is being
  made elsewhere) and the counter bits have a mode mux, so they are no gt_tffr_1 either
  (mapping.txt: 384 flops, 0 mapped). The mixed netlist goes through the generic netlist and
  the mapping pass's rewrite before Yosys maps it to the kit again, which lands 33 cells /
  1.6 % more area than the kit-only synthesis. The acceptance (mixed below kit-only, goal
  60 %) can only be judged once gt_cntsh_1 is in library/.
- Core area follows each netlist (CORE_UTILIZATION 40 %, PLACE_DENSITY 0.60, same SDC:
  25 ns clock, IO at 20 %), so the two cores differ by the netlists' area.
- "placed cell area" includes the buffers ORFS adds (clock tree, input/output buffers,
  timing repair); fill and decap cells are counted apart.
- Wall times: measured on an 8-core machine shared with three other workers (load average
  25-30), NUM_CORES=2 per run, both variants at once. The driver column of this run is
  inflated: the driver then called make once per stage, and each call redid every stage from
  synthesis (ORFS's SYNTH_NETLIST_FILES copy keeps the netlist's old time stamp); the ORFS
  log column is the time of the steps that made the results. The driver now calls make once.
