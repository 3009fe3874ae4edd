# every_cell (routable): sign-off of the routed block

- cells of gamma-tally in the routed netlist: gt_cfglat_1 gt_ckbuf_4 gt_colmux4_1 gt_hitlat_1 gt_lfsrb_1 gt_tffr_1 gt_tffr_2 gt_tsbuf_2
- missing row cells: gt_cntsh_1
- OpenSTA (typ, kit + gamma-tally Liberty, routed SPEF, propagated clock): worst setup slack 14.669 ns, worst hold slack 0.405 ns
- kit DRC (run_drc.py --no_density, extra rules on): 0 violation(s)
- kit LVS (run_lvs.py, judged by gamma_tally.verify.lvs): MATCH

| stage | wall s |
|---|---|
| orfs to finish | 526 |
| rcx+cdl | 0 |
| sta | 0 |
| drc | 180 |
| lvs | 26 |
| total | 731 |

ORFS stages (from its logs), s: synth 2, floorplan 4, place 18, cts 7, grt 96, route 311, finish 9
