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

## Layout (41 sites, every pin reached)

**41 sites, 19.68 x 3.78 um = 74.390 um2** (kit equivalent above: 49 sites, 88.91 um2;
gt_cntsh_1 is 38 sites). Placement: gt_cntsh_1's stored placement with the two extra Q
fingers appended after MMN19.1 (same orientation), routed with gt_cntsh_1's kind of
settings and 1-3 router-chosen spacers; seed 3 put one spacer (after MMN4.0). Stored:
`access_ports [CLK, MODE, RESET_B, T, SI], router_seed 3, router_pres_max 20,
router_hist_step 0.5, router_iterations 300`. Checked: kit DRC 0 alone / between /
array, LVS match, XOR differs from every kit cell; OpenROAD pin_access reaches every pin
on the ORFS track plan (7 x offsets) and the kit's LibreLane plan, N and FS.
(Before, 2026-12-16: 43 sites, CLK unreachable, the CLK pad between the cn/cp Metal2
straps.)

### Search history (session 6, 4 parallel workers, ~30-160 s a try)

| placement | settings (all: access on the five inputs, 300 rounds) | result |
|---|---|---|
| gt_cntsh_1's + 2 Q fingers (40 sites), up to 3 router spacers (max 43) | seeds 1-4 x PRES_MAX 20/10 x HIST_STEP 0.3/0.5, seed 7 20/0.3 | 3 of 17 route: seed 3 20/0.5 at **41**, seed 2 10/0.5 at 42, seed 2 20/0.5 at 43; every pin reached in all three |
| the same, no spacer (40 sites) | seeds 1-12 x 20/10 x 0.3/0.5 (48 tries, 25-45 s each) | none routes; best 2 shared nodes (seed 3 10/0.5, seed 8 10/0.3) |
