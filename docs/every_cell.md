# every_cell (run): sign-off of the routed block

- cells of gamma-tally in the routed netlist: gt_cfglat_1 gt_cfglatd_1 gt_ckbuf_4 gt_cntsh_1 gt_cntsh_2 gt_colmux4_1 gt_grayb_1 gt_hitlat_1 gt_lfsrb_1 gt_satb_1 gt_tffr_1 gt_tffr_2 gt_tsbuf_2
- missing row cells: none
- gamma-tally instances placed (final DEF, fillers included): gt_cfglat_1 1, gt_cfglatd_1 1, gt_ckbuf_4 1, gt_cntsh_1 1, gt_cntsh_2 1, gt_colmux4_1 1, gt_fill_1 18, gt_grayb_1 1, gt_hitlat_1 1, gt_lfsrb_1 1, gt_satb_1 1, gt_tffr_1 1, gt_tffr_2 1, gt_tsbuf_2 1
- gamma-tally instances in the final GDS: gt_cfglat_1 1, gt_cfglatd_1 1, gt_ckbuf_4 1, gt_cntsh_1 1, gt_cntsh_2 1, gt_colmux4_1 1, gt_fill_1 18, gt_grayb_1 1, gt_hitlat_1 1, gt_lfsrb_1 1, gt_satb_1 1, gt_tffr_1 1, gt_tffr_2 1, gt_tsbuf_2 1
- supply rails of every gamma-tally instance on its row's rails: yes
- OpenSTA (typ, kit + gamma-tally Liberty, routed SPEF, propagated clock): worst setup slack 6.765 ns, worst hold slack 0.500 ns
- kit DRC (run_drc.py --no_density, extra rules on): 0 violation(s)
- kit LVS (run_lvs.py --run_mode=deep, judged by gamma_tally.verify.lvs): MATCH

| stage | wall s |
|---|---|
| orfs to finish | 116 |
| rcx+cdl | 0 |
| sta | 0 |
| drc | 41 |
| lvs | 8 |
| total | 165 |

ORFS stages (from its logs), s: synth 0, floorplan 1, place 3, cts 2, grt 28, route 50, finish 4

Run of `make every-cell NUM_CORES=3` on 2026-12-17 (machine load 3-7 from other jobs): ORFS to
the final GDS, OpenSTA, kit DRC and kit LVS in 165 s. Every row cell of
library/gamma_tally.lef is in the block, no kit stand-in: gt_cntsh_1 (u_cnt) counts en,
gt_cntsh_2 (u_cnt2) counts its carry and shifts its Q in, gt_grayb_1 (u_gray) toggles on en
with u_cnt2's Q and CO as its shift input and carry in (its TO and AO leave through a kit
xor2), gt_cfglatd_1 (u_latd) holds q2. The half-cycle recovery path into gt_satb_1 (its
flag is stored on the falling clock edge) sets the worst setup slack (6.765 ns at the 25 ns
clock, 5 ns input and output delays). The same block in `tests/flow/test_pnr.py` (NUM_CORES=2,
pinned to 3 CPUs beside the two column runs) gave the same slacks, DRC and LVS in 335 s.

The double-height gt_cfglatd_1 (VSS-VDD-VSS, `SIZE 11.52 BY 7.56`, `SYMMETRY X Y`) is a
multi-height cell to OpenROAD's detailed placement (DPL-0319), which legalizes it onto any row
in that row's orientation. With the block holding every cell it put u_latd on ROW_7, an FS
row, as MX: its VSS rails on VDD, and ORFS's final report stopped at PSM-0069 (VDD of u_latd
unconnected). `flow/rows_gt.tcl` (ORFS's PRE_DETAIL_PLACE hook) now puts it, before detailed
placement, on the nearest row whose rails match its own and holds it there (FIRM; DEF writes
FIXED): u_latd at (26.88, 52.92) N on ROW_8, an N row (VSS at its bottom), its VDD rail on the
shared VDD of ROW_8/ROW_9 and its top VSS on ROW_9's. The sign-off checks the rails of every
gamma-tally instance (`signoff.rail_misplaced`: the cell's bottom rail after its orientation
against the row's, N rows taking the kit's VSS-bottom rails).

gt_fill_1 fills the 18 one-site gaps: `FILL_CELLS = sg13g2_fill_2 gt_fill_1` (with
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
