## Reading the figures (written by hand; the numbers above are generated)

Delay without the tri-state disable arcs (805 points a corner): median 4.9 % (typ) and
5.0 % (slow); 87 % of the points lie within 15 %, the worst is 37 % (typ) / 44 % (slow),
all in `sg13g2_ebufn_2` and the latch. The aim (median within 5 %, every point within
15 %) is met by the inverter and the NAND (median 1-3 %) and by the flip-flop's median
(4-8 % per table), not by the latch and the tri-state buffer. Where the error comes from:

- **Extraction, not the simulator.** Our delays of sequential cells are systematically
  slow (clk->Q fall +8 %, latch +9 to +15 %, never negative in median). TOOLCHAIN.md
  measured the same on dfrbp_1 before this work: Magic's extracted layout gives +7 % over
  the kit's Liberty, a netlist without parasitics -3 %. The kit's tables were made with
  another extraction; Magic's `cthresh 0` coupling capacitances are on the heavy side.
  The inverter and NAND, whose delay is dominated by the load, agree within 1-3 %.
- **Input waveform.** A linear 20-80 % ramp made the inverter 5-11 % fast at mid slews
  and small loads; a tanh-shaped edge (long tails, as a driven input has) brings those
  points within 2-4 % (`spice.shape`, CHAR_WAVE=linear to compare). The kit's exact
  waveform is unknown; the remaining -5 % at the slowest slew and largest loads is the
  tail shape.
- **Time step.** 10 ps maximum step: 5 ps and 3 ps change no delay by more than 0.5 ps;
  50 ps moved a 76 ps transition by 8 %.
- **Tri-state disable arcs (the 100-1700 % entries).** Different definitions: the kit's
  disable tables are flat over load and sit on other load indices (twice the loads plus
  the pin's own capacitance). We pull the released output with 50 kohm towards the other
  rail and time the enable pin's 50 % to a 10 % move of the output; the transition is then
  the pull's RC edge, which has nothing to do with the kit's number, and with slow enable
  edges the output starts to move before the enable pin's 50 % (negative delays). The
  enable arcs (precharged output, real load) are within 5-24 % median. The kit's other
  load indices for ebufn are compared by interpolating the kit's table onto ours; points
  outside the kit's table are not compared.
- **Internal power (58-68 % median).** Convention, not physics: inverter and NAND agree
  within 10-22 % once the cycle's energy is split evenly between rise and fall (as the
  kit's tables are). For the flip-flop and the latch ours is 65-200 % higher because we
  charge the arc with everything drawn from the supply during the clock edge (the clock
  buffers included), while the kit books the clock's own energy in the CLK pin's
  `when`-conditioned passive tables, which we do not generate yet.
- **Constraints (18-21 % median).** Setup agrees in median (+2 to +24 %); hold and
  removal are 20-75 % lower (ours less pessimistic) and min_pulse_width 35-42 % lower.
  We bisect (4 ps) on "the stored value is right at the end"; the kit evidently adds a
  clock-to-output push-out criterion, which makes hold and pulse widths larger. Values
  near zero give large percentages even with the 20 ps floor.
- **Capacitance (30 % median).** Inverter and NAND within 8-12 %; the flip-flop's and
  latch's pins 45-50 % high: we integrate the input's charge over its whole edge (fastest
  slew, largest load), which includes the internal nodes the pin switches (a clock pin
  toggles the whole master-slave); the kit's figure is closer to the gate capacitance.
- **Leakage.** Reliable for the inverter and NAND at slow (2-4 %), not otherwise: we
  average the supply current over 1 ns of a transient after 3 ns of rest, and the
  transient's current noise (charge-conservation error of the device models at the
  integrator's long steps) is of the order of nA, i.e. 1-20 nW, against kit values of
  0.04-0.6 nW. A DC operating point per state (with the state set by nodesets from the
  transient) is the fix; until then the leakage figures are placeholders.
- **Tables we do not write:** input pins' passive `internal_power` (7x1) and
  `when`-conditioned power groups, `rise/fall_capacitance_range`, `sdf_edges`.
