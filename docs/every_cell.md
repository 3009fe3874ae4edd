# every_cell (routable): sign-off of the routed block

- cells of gamma-tally in the routed netlist: gt_cfglat_1 gt_cfglatd_1 gt_ckbuf_4 gt_colmux4_1 gt_hitlat_1 gt_lfsrb_1 gt_satb_1 gt_tffr_1 gt_tffr_2 gt_tsbuf_2
- missing row cells: gt_cntsh_1, gt_cntsh_2, gt_grayb_1
- gamma-tally instances placed (final DEF, fillers included): gt_cfglat_1 1, gt_cfglatd_1 1, gt_ckbuf_4 1, gt_colmux4_1 1, gt_fill_1 20, gt_hitlat_1 1, gt_lfsrb_1 1, gt_satb_1 1, gt_tffr_1 1, gt_tffr_2 1, gt_tsbuf_2 1
- gamma-tally instances in the final GDS: gt_cfglat_1 1, gt_cfglatd_1 1, gt_ckbuf_4 1, gt_colmux4_1 1, gt_fill_1 20, gt_hitlat_1 1, gt_lfsrb_1 1, gt_satb_1 1, gt_tffr_1 1, gt_tffr_2 1, gt_tsbuf_2 1
- supply rails of every gamma-tally instance on its row's rails: yes
- OpenSTA (typ, kit + gamma-tally Liberty, routed SPEF, propagated clock): worst setup slack 6.767 ns, worst hold slack 0.391 ns
- kit DRC (run_drc.py --no_density, extra rules on): 0 violation(s)
- kit LVS (run_lvs.py, judged by gamma_tally.verify.lvs): MATCH

| stage | wall s |
|---|---|
| orfs to finish | 100 |
| rcx+cdl | 0 |
| sta | 0 |
| drc | 63 |
| lvs | 9 |
| total | 173 |

ORFS stages (from its logs), s: synth 1, floorplan 2, place 3, cts 3, grt 28, route 28, finish 5

Run of `tests/flow/test_pnr.py` on 2026-12-16 (NUM_CORES=3, machine load 7-9 from other
jobs); the whole test file took 217 s. The half-cycle path from gt_satb_1 (flag stored on the
falling clock edge) sets the worst setup slack (6.767 ns at the 25 ns clock, 5 ns input and
output delays).

The double-height gt_cfglatd_1 (u_latd, D = q2, GATE = gate, Q to the output hdq) went
through ORFS with its LEF as it was (`SIZE 11.52 BY 7.56`, `SITE CoreSite`, `SYMMETRY X Y`):
OpenROAD's detailed placement collects it as a multi-height cell spanning 2 rows (DPL-0319)
and put it at (42.72, 68.04) N on ROW_12, an N row (VSS at its bottom), so its VDD rail lies
on the shared VDD of ROW_12/ROW_13 and its top VSS on ROW_13's. The sign-off checks this for
every gamma-tally instance (`signoff.rail_misplaced`: the cell's bottom rail after its
orientation against the row's, N rows taking the kit's VSS-bottom rails).

gt_fill_1 fills the 20 one-site gaps: `FILL_CELLS = sg13g2_fill_2 gt_fill_1` (with
sg13g2_fill_1 offered too, OpenROAD's filler step took the kit's cell of the same width,
so gt_fill_1 was never placed).
The first routed block with gt_fill_1 had 18 pSD.d markers, each where a gt_fill_1 abutted
an sg13g2_fill_2: gt_fill_1's substrate-tie implant had been made taller (to y = 0.225 um, full
width and overhang) to meet the pSD area rule pSD.k on its own, and that came 0.13 um from
the n+ Activ the kit's fillers carry just above their rail band. The implant now grows
sideways inside the rail band (0.70 um long, 0.11 um past each edge), where every
neighbour's own band covers it; the between-kit context of the cell checks now puts every
cell beside sg13g2_fill_2 / sg13g2_fill_1 as well, and a planted copy of the old implant
fails it with pSD.d (tests/cells/test_cells.py).
