# gt_tffr_2 — toggle flip-flop, 2x output drive, async active-low reset

The circuit of gt_tffr_1 (see its NOTES.md) with the Q output stage doubled: four fingers
of 0.37/0.56 um (1.48/2.24 um in total); 30 transistors (the fingers are one device
each in the schematic: ng=4). Pins and function as gt_tffr_1.

## Layout

31 sites, 14.88 x 3.78 um = 56.25 um2 (kit sg13g2_dfrbpq_2 28 sites + sg13g2_xor2_1).
Assembled from the schematic by `gamma_tally.assembler` (family `flop`,
`gamma_tally/cells/flops.py`): the gate-column order found once by
`python3 -m gamma_tally.assembler <cell> --max-sites N` is stored in `definition.json`
(`placement`) and replayed by every build, which then routes it on the rule grid (Metal1
both ways, Metal2 for crossings, tracks at the Via1-clear pitch). The output stage is four
fingers (0.37/0.56 um) so that every finger fits the grid's rows. Sign-off: kit DRC clean
alone, between kit cells and in the abutment array, kit LVS match, XOR differs from
every kit cell; the Verilog model agrees with the extracted netlist in ngspice at typ and
slow (`make funcheck`).

## Pin access (2026-12-16)

The first placement ran RESET_B's Metal1 under Metal2 jumpers for nearly all its length:
OpenROAD found no access point (DRT-0073). Placed again with `port_via`
(seed 1, `--max-sites 34`; found with the first, looser version of the Via1-room check), still
31 sites; no port needed a drawn via on it. Kit DRC 0 alone / between / array, LVS match, XOR
differs from all kit cells, funcheck PASS typ and slow, `make pin-access` reaches every pin.
