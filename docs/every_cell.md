# every_cell (routable): sign-off of the routed block

- cells of gamma-tally in the routed netlist: gt_cfglat_1 gt_ckbuf_4 gt_lfsrb_1 gt_tffr_1
- missing row cells: gt_tffr_2, gt_tsbuf_2
- OpenSTA (typ, kit + gamma-tally Liberty, routed SPEF, propagated clock): worst setup slack 14.823 ns, worst hold slack 0.287 ns
- kit DRC (run_drc.py --no_density, extra rules on): 0 violation(s)
- kit LVS (run_lvs.py, judged by gamma_tally.verify.lvs): MATCH

| stage | wall s |
|---|---|
| orfs to finish | 194 |
| rcx+cdl | 0 |
| sta | 0 |
| drc | 133 |
| lvs | 19 |
| total | 348 |

ORFS stages (from its logs), s: synth 2, floorplan 4, place 6, cts 8, grt 41, route 45, finish 10
