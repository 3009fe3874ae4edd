# every_cell (routable): sign-off of the routed block

- cells of gamma-tally in the routed netlist: gt_cfglat_1 gt_ckbuf_4 gt_colmux4_1 gt_hitlat_1 gt_lfsrb_1 gt_satb_1 gt_tffr_1 gt_tffr_2 gt_tsbuf_2
- missing row cells: gt_cfglatd_1, gt_cntsh_1, gt_cntsh_2, gt_grayb_1
- OpenSTA (typ, kit + gamma-tally Liberty, routed SPEF, propagated clock): worst setup slack 6.763 ns, worst hold slack 0.395 ns
- kit DRC (run_drc.py --no_density, extra rules on): 0 violation(s)
- kit LVS (run_lvs.py, judged by gamma_tally.verify.lvs): MATCH

| stage | wall s |
|---|---|
| orfs to finish | 148 |
| rcx+cdl | 0 |
| sta | 0 |
| drc | 119 |
| lvs | 22 |
| total | 290 |

ORFS stages (from its logs), s: synth 1, floorplan 3, place 3, cts 7, grt 29, route 40, finish 11

Run inside the clean-clone CI of 2026-12-16 (machine load ~2). The half-cycle path from gt_satb_1 (flag stored on the falling clock edge) sets the worst setup slack (6.763 ns at the 25 ns clock, 5 ns input and output delays) where it was 14.7 ns without it.
