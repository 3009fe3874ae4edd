# gt_cntsh_2 — counter/shift bit, 2x Q output drive, async active-low reset, carry out

The circuit of gt_cntsh_1 (see its NOTES.md; `counters.cntsh(2)`) with the Q output stage
doubled, as gt_tffr_2 is to gt_tffr_1: four fingers of 0.37/0.56 um (1.48/2.24 um in
total), ng=4 in the schematic; 41 transistors (21 N + 20 P devices, the fingers one device
each). Pins, function and chain as gt_cntsh_1: `CLK RESET_B MODE T SI` in, `Q CO` out;
`RESET_B=0` -> `Q=0`; on CLK rising `MODE=0` `Q <= Q ^ T`, `MODE=1` `Q <= SI`;
`CO = T & Q`. The carry stage is unchanged (TG from the buffered Q, 0.30/0.42 um), so CO
keeps gt_cntsh_1's drive; only Q is doubled.

Kit equivalent: `sg13g2_sdfrbpq_2` + `sg13g2_xor2_1` + `sg13g2_and2_1` = 36 + 8 + 5 = 49
sites, 23.52 x 3.78 um = 88.91 um2.

Function checked at typ in the schematic bench (`python3 cells/gt_cntsh_2/bench/bench.py`,
the gt_cntsh_1 bench with the kit's sdfrbpq_2 as reference): one bit and three bits
chained.

## Layout (43 sites)

**43 sites, 20.64 x 3.78 um = 78.019 um2** (kit equivalent above: 49 sites, 88.91 um2;
gt_cntsh_1 is 38 sites). Placement: gt_cntsh_1's stored placement with the two extra
Q fingers appended after MMN19.1 (same orientation), replayed with up to 6 router-chosen
spacers (44 sites), then one spacer removed (43); no other spacer can go. A fresh search
(`--max-sites 40`, seeds 1-2) found nothing; other finger positions (flipped, at the
left end) did not route with 3 spacers.
Checked: kit DRC 0 alone / between / array, LVS match, XOR differs from every kit cell;
funcheck PASS typ and slow (64/64 samples each). Pin access: **CLK has no access point**
(as gt_cntsh_1, whose left end the placement shares: the CLK pad sits between the cn/cp
Metal2 straps); the other six signal pins are reachable.
