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
- **Internal power (47-55 % median).** Convention, not physics: inverter and NAND agree
  within 10-22 % once the cycle's energy is split evenly between rise and fall (as the
  kit's tables nearly are). The flip-flop is now within 13-14 % median: its tables were
  65-160 % high while the stimulus's path to the second sample (clock down, data changed)
  started 1 ns after the measured clock edge's 50 % point, inside that edge's energy
  window, and cut slow clock ramps short; the path now starts after the window. The
  latch (93-99 %) and the tri-state buffer (67-146 %) remain high: for the latch, data
  arcs through the open latch are charged with the gate's and the enable's internal
  nodes; the kit books clock energy in `when`-conditioned passive tables, which we do
  not generate yet.
- **Rise and fall power tables identical (e.g. gt_ckbuf_4).** Not a bug: `_collect`
  splits each load's cycle energy evenly between `rise_power` and `fall_power`. The
  edges measured apart differ (gt_ckbuf_4 typ, 0.0966 ns slew: rising edge 0.0175 /
  0.0179 / 0.0193 pJ, falling edge 0.0205 / 0.0212 / 0.0231 pJ at 1 / 23.4 / 300 fF,
  after the load's C V^2 is taken off the rising edge); their sum per cycle is the
  physical quantity, and the kit's own buf_4 tables are equal to 0.1-3 % too, so the
  even split is what matches the kit. A cell whose output only has one edge in an arc
  keeps that edge's own energy.
- **Constraints (18-21 % median).** Setup agrees in median (+2 to +24 %); hold and
  removal are 20-75 % lower (ours less pessimistic) and min_pulse_width 35-42 % lower.
  We bisect (4 ps) on "the stored value is right at the end"; the kit evidently adds a
  clock-to-output push-out criterion, which makes hold and pulse widths larger. Values
  near zero give large percentages even with the 20 ps floor.
- **Capacitance (30 % median).** Inverter and NAND within 8-12 %; the flip-flop's and
  latch's pins 45-50 % high: we integrate the input's charge over its whole edge (fastest
  slew, largest load), which includes the internal nodes the pin switches (a clock pin
  toggles the whole master-slave); the kit's figure is closer to the gate capacitance.
- **Leakage (1-7 % median, all states within 12 %).** Each reachable state is the DC
  operating point (`.op`) of the cell with its inputs held: a transient walks the cell
  into the state, its internal voltages (to 10 mV) become `.nodeset`s, and the operating
  point converges to the exact DC solution in that state's basin; the output levels are
  checked against the model. Leakage = power delivered by all sources (supply and inputs
  held high). Ours is 4-7 % (per-cell median, at most 12 %) below the kit at typ and
  within 3.5 % at slow, with the same sign across cells (a systematic difference, not
  noise). Before, a transient
  average gave nA of integrator noise against kit values of 0.04-0.6 nW (errors up to
  21576 %). gt_ckbuf_4 against sg13g2_buf_4: typ 345.1 / 227.7 pW (!A / A) vs the
  kit's 382.8 / 291.9, slow 2131.0 / 914.2 vs 2048.9 / 1257.5 pW.
- **Characterization time.** The figures above are unchanged by the speed-ups of the
  constraint bisections (one instance per ngspice deck, no idle lead time before the
  tested edges, closed brackets not simulated again): delay, transition and constraint
  medians and maxima are as before; the flip-flop's constraints move by at most 3.9 ps
  (below the 4 ps bisection resolution). A 100 ps instead of 40 ps maximum step in the
  bisections moved one setup value by 18.5 ps and was not taken.
- **Tables we do not write:** input pins' passive `internal_power` (7x1) and
  `when`-conditioned power groups, `rise/fall_capacitance_range`, `sdf_edges`.
