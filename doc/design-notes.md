# Design notes

Each design failure met so far, with its cause and the fix. Figures are schematic simulations
of the named bench and corner.

## Bias

- **Slow settling at ss_cold (316 ns in the block bench).** VBP slewed on one unit sink
  (about 7 uA into 1.6 pF). We added a start-up pull-down on VBP (MS4, MS5), made the injector
  weaker (MS1, l=4) and the sense device stronger with a smaller Y capacitor.
- **A residual tail set by the diode's time constant** (1.6 pF over the unit sink's gm, about
  30 ns at ss_cold). The output legs now carry 1.5 IU, which buys 1.5 times the gm for 7 uA.
- **VBP took 5-10 ns to turn off.** The PD switches on the lines are now w=8 (NMOS) and w=20
  (PMOS).
- **PD kicked the core's resistor node 0.2 V below ground** through MN2's gate capacitance,
  and it recovered over about 10 ns through R. XMD6 now clamps that node in power-down.
- **A strong-inversion core PMOS (l=2) was tried and dropped.** It halved the mismatch, but the
  ff_cold current rose to 1.18 times tt and ss_hot settling grew to 235 ns.
- **The start-up released too early with the real load.** In the whole macro, VBN rose within a
  few ns of PD release because the pre-drivers load it with only about 0.6 pF, so MS3 dropped Y
  before the core could sustain itself. The core fell back to about 0.5 uA and regrew over
  700 ns (bias_start, ss_cold: 961 ns). We added 1 pF of MIM decoupling to each line inside the
  bias, which restores the 1.6 pF the start-up was timed for (155 ns at ss_cold) and halves the
  kick on the lines.
- **A start-up released before the core's final current is not in yet.** A revision of the bias
  (103 devices) was simulated against the slice before its repairs: a matched core (MN2 as four
  copies of MN1, PMOS mirror cells w=1.5 l=4, a self-cascode that removes MN2's Miller
  capacitance from NB), a separate helper mirror for VBP so that it no longer inherits VBN's
  mismatch, and a start-up that clamps each line to a replica from a small beta-multiplier
  reference and stops by itself. It met the overshoot target (at most 7.1 % in bias_start, 9 %
  in its block bench) and a 40 ns hold margin with HOLD = 15 (53.8 ns at ss_cold, wake at most
  379 ns), and cut the unit current's sigma over 20 samples at tt from about 10 % to 2.6 % (VBP)
  and 3.1 % (VBN). It missed the 150 ns settling target (213-250 ns at ss_hot and ss_cold) and
  raised the macro's idle current to 93.7 uA at tt against a 60 uA budget (the limit is 100 uA).
  Its matching is floored by the VBN unit's own diode at l=1 (about 3.6 % for one unit), which
  only a longer VBN unit in the pre-drivers would lower. It was not adopted in this round, since
  it was not yet verified with the repaired, drawn slice; the overshoot, settling and matching
  targets stay in `signoff/pending`.
- **VBP's start-up pull-down overshot VBP's own level five times over.** MS4 (w=2 l=1) pulled
  VBP to about 0.9 V before Y fell, and VBP came back on its diode's falling current (VBP unit
  current 482 % above final at tt, settled in 213 ns; `bias_lines_tb`, which probes both lines
  with 12-unit devices). MS4 is now w=1 l=4: VBP lands within 0.1 % of final at tt. VBN's
  figures do not move.
- **Attempt 2 at the start-up overshoot: both legs boosted 5x until a timer ran out (trial, not
  adopted).** Mirror and diode of each leg were switched in together, so a line slews five
  times faster towards its own voltage. The timer (a core copy into a MIM) jumped at once on
  NB's dip and released the boost within tens of ns, and the release kicked NB through the wide
  boost PMOS's drain swing; the core then settled from below. VBN overshoot 162-796 %, settling
  202-389 ns (`bias_lines_tb`, four corners).
- **Attempt 3: the injector's strength swept (trial, not adopted).** MS1 from w=1 l=4 to w=0.42
  l=40. A weak injector (w=0.42 l=20) removes the overshoot (0-20 %), but VBN then slews on its
  leg's 15 uA into 1.6 pF and NA (about 0.4 pF of MN1/MN2 gate) charges on MP1's few uA:
  settling 226-334 ns. Every stronger setting (l=4 to l=16) overshoots by 37-465 %. With this topology no
  setting meets both targets; a line driver that lands on its own level (a replica-terminated
  pre-charge, or an active diode of higher gm) is left for a later revision.
- **Matching traded against settling (two trials, not adopted).** With 12-unit probes the unit
  current's sigma over 20 samples at tt is 10.4 % (VBN) and 8.9 % (VBP). Core PMOS cells of
  w=2 l=4 (MP1, MP2 and six for MP3) bring it to 4.2 % and 5.0 %, and VBP's leg off its own
  l=8 diode to 4.9 % and 4.7 %, but the larger gate load on NB slows VBN's settling from 136
  to 293-308 ns (mean of the samples), twice the 150 ns target. The remaining spread is the
  NMOS pair and the l=1 VBN diode, whose length is the pre-drivers' interface.
- **The ramp benches alone do not expose a missing start-up.** With the start-up removed, the
  VDDIO_Q ramps still started the core, because its PMOS gate node begins at 0 V. The PD-release
  event is the one that catches it, and every event's final current is compared with a started
  copy (row `bias_final`).
- **Attempt 4 at matching, settling and overshoot together: strong-inversion copies and a
  replica pre-charge (trial, not adopted).** The beta multiplier kept its weak-inversion pair
  (K=4, MN1 w=40 l=1) at 5 uA a branch, with PMOS mirror cells of w=2 l=6 (Vov about 1 V), a
  VBP leg through a long internal NMOS mirror (l=12, 1:3) so that VBP no longer inherits VBN's
  diode, and the pre-drivers' line units at l=3 (sigma in strong inversion falls with L, not
  W). A flag kicked high by PDB drove each large node (NA, NB, VBN, the VBP mirror's gate, VBP)
  by a follower towards a replica of its own level and fell when a copy of MN1 saw the core's
  current. Unit-current sigma over 20 samples at tt fell to 2.35 % (VBN) and 2.62 % (VBP), and
  over 20 samples of `switching` the fall spread only 4.06-4.50 ns at ss_cold, but VBN settled
  in 237-410 ns and VBP in 250-628 ns (`bias_start`, `bias_lines_tb`), overshoot reached 48 % at
  ff_cold, the kick rose to 103 mV (more channel charge in the l=3 units) and the idle current
  to 69.1 uA. With HOLD at 16 the wake bench's hold margin was still -6.5 ns at ss_cold, since
  the matched core converges over its last 100 ns. Failures met on the way: 1 um2 PMOS mirror
  cells gave the core alone 14 % sigma; injecting into NA only drove NB to 4.0 V through MN2's
  gate capacitance; a PMOS follower cannot pull NB below about 1.1-1.4 V, where NB settles at
  0.9-1.1 V at ss; replicas on fixed currents overshot 75-130 % at ff_cold; a flag on a long
  PMOS pull-up never fully fell near the final current.
- **Attempt 5, adopted: a lighter core with a second flag for the lines.** MN1/MN2
  at w=20/80 and core cells of w=1 l=3, NB pulled to a replica fed from a copy of MN1 at 0.7 of
  its current, VBP's replica fed from NA so that it starts with VBN, and a second flag that
  holds the line followers and a triple VBP diode for 80-90 ns after the core runs. Settling
  came to 182-276 ns on the two lines (`bias_lines_tb`, four corners, release and 2 ns pulse)
  and the idle current to 68.8 uA, but sigma rose to 3.7 % (VBN) and 4.2 % (VBP), VBP's worst
  sample settled in 308 ns, the 100 ns VDDIO ramp overshot 31 % at ff_cold, the kick stayed at
  60-107 mV, and several stacked start-up nodes (GN1, GP1, GB2, BS1, BP1) float in power-down.
  It is the bias of this revision, since it halves the old bias's spread with the same settling:
  in the whole macro the fall spreads 4.82-5.44 ns over 20 samples at ss_cold (sigma 2.7 %,
  against 4.78-7.10 ns with the old bias on the same slice), both lines settle within 234 ns
  (`bias_start`, ss_cold, CI run of 1402138), and the power-down leakage is 0.036 uA at ff,
  85 C. The trials of the core
  size show the trade directly: MN1/MN2 at w=10/40 gave 4.7/5.2 % (fastest), w=20/80 3.7/4.2 %,
  w=40/160 3.0/3.8 % at about 100 ns more, and w=20/80 with w=2 l=6 cells 3.3/3.5 % at about
  120 ns more. Matching needs gate area on NA and NB, and with a start-up that lands the lines on
  replicas the core's own convergence still sets the settling. Failures met: scratch decks run
  outside ngspice's hsa compatibility mode, which `signoff sim` uses, read this bias 9 % high;
  nfet_g5v0d10v5 at l=3 split into fingers of 2-3 um stopped on "Pclm is not positive" (model
  bin 24); a fast pull-up of the NB follower's gate kicked NB by 115 mV; switched extra VBN
  diode units landed a few per cent off and VBN re-settled slowly after they opened.

## Output slice

- **Edges far too slow at first** (15 ns delay, the bit did not complete). Starving currents
  of 5-15 IU drove about 1 pF of gate, and the pull-up chain had 10 kohm per segment. We raised
  the mirror currents, cut the chain to 2 kohm and sized the stacks for about 20 mA.
- **Bias lines kicked by 40-115 mV.** The starving mirrors' drains and sources swing with each
  edge. Isolation alone (20-60 kohm with 1-2 pF local) left 15-22 mV on the line and cut the
  mirror currents by 30-40 %. We cascoded the mirrors with the switch between mirror and cascode.
- **The local RC isolation stalled the bias start-up.** Each line reached its mirrors through
  60 kohm with 1 pF, and the bias's start-up released before those capacitors charged: at tt the
  bias took 1.3 us to settle after PD release. We removed the isolation; the cascodes and the
  bias's own decoupling hold the kick to 20-44 mV (switching, all corners), which is still above
  the 10 mV budget.
- **The cascode divider drew 2 uA per slice in power-down**, twice the whole macro's leakage
  limit. The divider now returns through an NMOS gated by VBN, so it conducts only while the bias
  runs, and it is 300 kohm (settling in about 70 ns) so that it does not delay the wake-up.
- **Cascode gates from diode stacks starved the edges.** Deriving VCN and VCP from 5 uA diodes,
  one threshold from each rail, put VCN about 0.9 V below and VCP about 0.8 V above the divider's
  2/3 and 1/3 of VDDIO_Q. The cascodes then pushed the starving mirrors out of saturation, and
  the fall at tt went from 5.0 to 7.5 ns. We went back to the divider (above).
- **Gate jump at turn-on.** With the switch at the gate end, the cascode's stored charge dumped
  onto NGM and gave a 25-30 mA/ns spike. The switch now sits between mirror and cascode.
- **Large bounce on the rising edge (300-540 mV in the two-slice bench).** An unfinished landing
  left 5-10 mA in the bonds, and cutting the main NMOS fast then rang the VSSIO die node. The
  fall now finishes sooner and NGM's turn-off is weak (w=2, l=1); the falling edge sets the peak
  at every corner.
- **Fall at ss_cold reached 7.08 ns** in the whole macro with the real bias (0.67 times its tt
  current at ss_cold). The main NMOS went from 120 to 140 um, which gives 6.37 ns at ss_cold and
  4.87 ns at ff_cold.

## Quiet rails

- **Decoupling alone left the quiet rails moving by 190 mV at ff_cold.** With decap_q (eight
  damped 1.8 pF MIM sections, 14 pF behind 35 ohm) the difference between VDDIO_Q and VSSIO_Q
  fell to about 50 mV, but both rails still rang together at about 3 GHz against the board
  (switching, ff_cold, 360-364 ns). That common mode is the quiet domain's small capacitance
  to the stack rails against its two bonds in parallel, and nothing resistive damps it. It is
  driven by stack-domain nodes that swing fast next to quiet devices: PG rising in 0.3 ns past
  the drain junction of the PG sink's cascode, the gates of the PG hold devices (UPON), and
  DNB falling in 0.1 ns onto the NG and NGM hold devices. A trial with the PG hold devices at
  w=4 and DNB's driver at w=1 brought the peak to 99.5 mV at ff_cold (trial outside the
  project, not yet in the netlists).
- **The kick on the bias lines is slow and comes from the mirrors, not the rails.** VBN rises
  by about 30 mV at every PG turn-on and VBP by 35-58 mV at every NG and NGM turn-on
  (switching, ff_cold), and each recovers over 10-15 ns, the line's 1.6 pF over its diode's
  gm. When a starving switch closes, the mirror's drain, which sat at its rail while the
  switch was open, jumps to its operating point and couples into the line through Cgd. The
  longer VBP unit (l=2, for matching) raised the VBP kick from 44 to 58 mV. Three attempts are
  recorded, each a trial on a copy of the ff_cold switching run (schematic slice): decap_q
  left the kick unchanged (58 mV); a neutralising capacitor of 10-30 fF from DNON onto VBP gave
  37 mV at best, but over-compensated the turn-off and did nothing for the kick at the end of
  each fall, when NGM reaches its rail and the mirror's drain rises again; 4 pF more on each
  line gave 9.4 mV on VBN and 19.6 mV on VBP, and slowed the fall by about 0.3 ns, but by the
  line's C/gm it would stretch the bias settling to several hundred ns (an estimate, not
  simulated). None was adopted; the drawn slice reads 23-80 mV (CI run of f58c2c0).

## Slice repairs for mismatch and the slow corner

- **The fall stalled at ss_cold in two mismatch samples.** The start device carried only about
  1 mA, so the whole fall, the hand-off to the fully-on main device included, hung on the
  mirror current, which scales with the starving current. NG and NGM also spent 3.5-5 ns
  charging up to threshold on that same current. With the block bench's stand-in bias at half
  its current at ss_cold the load was still at 1.5 V at the end of the bit. The start device is
  now w=40 (8-15 mA once NG is up, whatever the starving current), the NGM source drops from 20
  to 12 units, and a gate pre-charge lifts NG and NGM to just under threshold at turn-on.
- **The block bench ran faster than the macro** (5.1 against 5.9 ns at ss_cold). Its stand-in
  lines had 0.1 pF and one unit diode and were kicked by about 100 mV. The stand-in now has 1 pF
  on each line and two units, and a `units` parameter whose large values isolate the slice's
  own mismatch from the stand-in's.
- **More current into a wider XFB doubled the fall's dI/dt** (w=2 l=0.5 at 40 units: 23 mA/ns at
  ff_cold), and a capacitor on NGM to slow it brought crowbar and a missing rise at ss_hot.
  XFB is matched by length instead (w=2 l=1, half the Vth sigma of w=1 l=0.5).
- **A start device of w=60 with an 8-unit mirror** ran the fall to the end of the bit, and the
  next rise rang VSSIO by 0.25 V. Rejected.
- **A pre-charge that stopped on sensing the gate overshot** (NG to 1.3 V at ff_cold, positive
  bounce 265 mV). It is now a follower from a two-diode clamp; with w=1 diodes the clamp sat
  above threshold (10.5 mA/ns at tt), so the diodes are w=4.
- **High-impedance pre-charge nodes stopped ngspice** with "timestep too small" in two mismatch
  samples. XKN now ends the pre-charge as NG turns on and holds the clamp node low while the
  pad is low.
- **The estimated wire loads were 4-30 times too high.** Extracted, NG carries 41 fF, NGM 53 fF,
  PG 30 fF and PAD 33 fF, against the 200/200/200/1000 fF that the schematic assumed; edges are
  faster and bounce higher on the drawn slice (switching, tt: fall 3.79-4.12 ns extracted against
  4.48-4.86 ns schematic, bounce 234 against 206 mV).

## Damped landing and centred edges

Figures are from `switching` and `prbs` with the pull-down slice extracted (`signoff sim`,
nominal runs) unless another bench is named.

- **The landing stayed steep with NGM frozen at its plateau.** A trial that held NGM at its
  plateau through the landing still descended at 12.1 mA/ns with -0.31 V of load undershoot
  (`slice_pair_tb`, ff_cold). The stiff part was the stack itself: the wide main device at low
  overdrive is a current source down to a small Vdsat and then a low resistance, and the fully-on
  start device lies beside it. The main device is now narrow (w=60) and runs its plateau current
  about 1.6 V above threshold (XFB l=3, a mirror ratio of about 180), so that its triode
  resistance below about 1 V of pad is high and the current lands with the load: at ff_cold the
  landing descends at 8.0-8.6 mA/ns per pad and the load undershoots to -0.17 V (was 14.4 mA/ns
  and -0.38 V). The cost is the low level's resistance, 20-41 ohm over the corners against
  9-17 ohm (DC, schematic pull-down with its gates at the rail), which the final resistance
  reached after the landing would have kept.
- **Held-back main fingers gated by FBX stayed on into the rise.** Extra fingers that turned on
  only once the feedback node released landed well, but FBX has no discharge path at turn-off,
  so they conducted into the next rise and bounced VSSIO by 1.35 V. Not kept; a discharge
  needs a node from the pre-driver.
- **A narrower start device steepened the ramp's start.** At w=20 NG slewed faster on the same
  starving current. The start device is now w=40 at l=1, whose gate load slows that start.
- **The NG/NGM pre-charge was slow at ss_cold.** Its clamp node reached the clamp about 1.3 ns
  after DNB fell through a w=1 l=2 PMOS, so NG climbed on the starved current. XKP is now w=2
  l=0.5 (`slice_tb`, ss_cold: fall delay 9.39 to 8.68 ns).
- **Delaying the rise by a weaker NGM hold scaled with mobility.** XNMH at l=1.4-2 added 1.1 ns
  to the rise's delay at ss_cold but 1.9 ns at ss_hot, so the two slow corners' skews diverged;
  a strong hold (w=4 l=0.5) dumped NGM's charge in a few hundred ps and rang VSSIO by 100 mV.
  The rise is now delayed by a 0.25 pF MIM from VDDIO to PG in the pull-up, whose delay scales
  with |Vtp| over the unit current, and XNMH is w=2 l=0.5: the rise-minus-fall delay is
  +0.06 to +0.13 ns at ss_cold (was -1.45 to -1.38 ns) and +0.13 to +0.15 ns at ss_hot.
- **Block benches hide the corner spread of the edges.** The stand-in bias of `slice_tb` gives
  the same current at every corner, so its ss_cold fall equals its ff_cold fall. The edges are
  centred on the whole macro.
- **With the bias's 9-10 % sigma the slow corner's fall leaves the margin.** Over 20 samples at
  ss_cold the fall spreads 4.78-7.10 ns (nominal 5.19-5.44 ns), and at ff_cold 4.25-6.12 ns,
  against the 3.3-6.3 ns target.

## Layout

- **The generator's cell names collided.** Magic's device generator names its cells by a weak
  hash, so devices of different sizes got the same cell and were drawn on top of one another.
  Each device now gets a cell of its own, named after it.
- **The resistors extracted as res_generic_po** when Magic's DRC ran before the GDS was written,
  because the DRC changed Magic's output style and dropped the RPM layer. The script writes the
  GDS first.
- **Minimum-area and via-spacing errors on the rail-to-bus via stacks, an m1 notch at the
  divider taps and undersized via2 on the trunks** (the last left the trunks open in LVS). Each
  was mended in the script's drawing rules.
- **The pad current ran through one 0.3 um bar.** The pad net is drawn as 1 um metal 2 and 3
  with a stub on every drain strip of the start and main devices.

### The pad's current path (R22)

- **Sized by no rule.** PAD ran on 1.0 um of met2 and met3 and VSSIO on a 2.1 um met1 rail, and
  each source strip reached that rail through 0.23 um of met1; the extraction is capacitance only,
  so nothing saw their resistance or their current density.
- **The current.** `slice` at ff_cold (`signoff sim benches/blocks/drawn.toml slice`, 0101 at
  50 Mb/s, the pattern with the most edges): 184-189 pC and 3.6e-12 A^2 s an edge, so on VSSIO (falls
  only) 4.7 mA average and 9.5 mA RMS, on a pad that carries both edges 9.3 mA and 13.4 mA; peak
  23.5-25.9 mA in that bench and 31 mA in the macro's `switching`, the figure used.
- **The rule.** The kit's techlef (`sky130_fd_sc_hd__nom.tlef`, Tj = 90 C): met1 and met2 2.8 mA/um
  average, 6.1 mA/um RMS; met3 and met4 6.8 and 14.9 mA/um; per cut 0.36 mA (mcon), 0.29 mA (via),
  0.48 mA (via2, via3). It gives no peak figure, so a strap that carries a pad's whole current is
  sized for its peak against the RMS figure: width >= max(Iavg/Javg, Irms/Jrms, Ipeak/Jrms), which
  is 5.1 um of met1 or met2 and 2.1 um of met3.
- **Drawn (layout/pdslice.tcl).** PAD's channel track 5.2 um of met2 (22.4 um long), its trunk 2.2 um
  of met3 with a 2.15 um via2 array where the track meets it; seven 1.0 um met3 stubs, one a drain
  strip, each with 2 x 2 via2 cuts at both ends (28 cuts a level against the 20 that 9.3 mA needs);
  the VSSIO rail 5.2 um of met1 (20.4 um long). Every strip of the start and main devices carries
  0.45 um of met2 over the generator's 0.23 um met1, joined by a via1 column along the strip (about
  26 cuts a strip), and VSSIO's straps drop onto the rail through a 4.4 um via1 column each. A
  two-finger strip carries a third of the current at most: 3.2 mA RMS and 1.6 mA average against
  the 4.7 mA and 2.2 mA that its 0.77 um of metal holds; its share of the peak (10 mA) is over the
  RMS figure, which the project holds only for the whole-current straps.
- **Resistance** (techlef sheet and cut figures: met1 and met2 0.125 ohm/sq, met3 0.047 ohm/sq, via
  4.5 ohm, via2 3.41 ohm, mcon 9.3 ohm a cut), end to end:

  | Piece | Geometry | Resistance |
  |---|---|---|
  | PAD track, met2 | 5.2 x 22.4 um, 4.3 sq | 0.54 ohm |
  | via2 at the track and at the bars | 28 cuts each | 0.12 ohm each |
  | PAD stubs, met3 | seven of 1.0 x 5.4 um | 0.036 ohm |
  | strips (met1 + met2, mcon, via1) | seven PAD, five VSSIO strips | 0.15 ohm on PAD, 0.20 ohm on VSSIO |
  | VSSIO straps to the rail, met2 and via1 | five of 0.45 x 2 um, 13 cuts each | 0.18 ohm |
  | VSSIO rail, met1 | 5.2 x 20.4 um, 3.9 sq | 0.49 ohm |
  | **PAD, end to end** | | **0.96 ohm** (about 0.7 ohm where the current leaves the track along its length) |
  | **VSSIO, end to end** | | **0.87 ohm** |

- **The run with that resistance** (`signoff sim benches/blocks/drawn.toml slice_straps` and `slice`,
  each corner once, outside CI): `benches/blocks/slice_straps.sp`, a copy of `benches/slice.sp` with
  1.0 ohm in series with the slice's PAD and 0.9 ohm with its VSSIO:

  | Corner | Fall, plain | Fall, straps | Peak fall current, plain | Peak, straps |
  |---|---|---|---|---|
  | tt | 5.30 ns | 5.37 ns | 19.7 mA | 19.5 mA |
  | ss_hot | 6.20 ns | 6.28 ns | 15.4 mA | 15.2 mA |
  | ss_cold | 5.04 ns | 5.11 ns | 18.5 mA | 18.3 mA |
  | ff_cold | 4.85 ns | 4.92 ns | 23.5 mA | 23.1 mA |

  The straps add 1.3-1.5 % to the fall and take 1-2 % off its peak current, against a final
  on-resistance of 20-41 ohm; the macro's rows are judged without it.

### The drawn bias (layout/bias.tcl)

- **Matching as drawn.** The core pair in unit fingers of w=10 l=1, D B B A B B B B A B B D (A is
  MN1, B is MN2), both centroids at the row's middle, drains on the same side, a dummy at each end
  with every terminal on VSSIO_Q; the PMOS core cells on NB in one row, D RB P3 P2 P3 P1 P3 P5 D
  (XMP3 at both ends and the middle of the active cells); the VBP leg's 1:3 mirror D B A B B D
  (units w=4 l=12, interdigitated, not symmetric: four units cannot be); the resistor as three
  bars of 11 um in series between two dummy bars; the two line decouplers over the island, which
  is wired on met1 and met2 only. XMRF, XMSS, XMRA and XMRQ are folded into fingers of 5 um or
  less so that their rows stay low; LVS merges the fingers.
- **Each core unit in its own ring.** Neighbouring units that shared a ring side broke an implant
  spacing rule (hvntm.2, 0.68 against 0.7 um across the shared tap) and contact spacing at the
  corners; each unit now has its own ring, 1 um apart.
- **The resistor reads 7 % high when segmented.** The kit's model gives each bar its own end
  resistance: three bars of 11 um read 11.86 kohm against 11.10 kohm for one bar of 33 um (tt), so
  the drawn unit current is about 6 % under the schematic's (9.12 against 9.74 uA at tt). It is
  kept: the corner spread, not the value, sets the edges, and every row is judged on the drawn
  current. w=1 is not one of the kit's listed res_high_po widths; it is drawn with the 1.41 um
  generator's rules, extracts as w=1 and passes both DRC decks.
- **Failure: the drawn bias started in 355-498 ns.** The locked row on the bias alone (`start`,
  settled within 2 % of its final current, at most 300 ns) read 428 ns (tt), 456 ns (ss_hot),
  498 ns (ss_cold) and 355 ns (ff_cold) extracted, against 70-239 ns on the schematic. Cause: the
  core start's replica chain is pulled down by XMRA, a copy of MN1 in weak inversion, at whatever
  NA the start device XMS1 has reached; at ss that is tens of nA, so GB, and with it NB, fell over
  100-150 ns, and the start waited on a few fF of wiring. Removing the start-up nodes' wiring
  (Z, ZB, ZZ, GB, GB2, RB, L, Y2) from the extracted netlist gave 163-317 ns; +22 fF on GB alone
  added 170 ns to the schematic. Attempts on copies of the extracted netlist, each at the four
  corners (`start`):
  1. XCZ 12 x 12 (a higher kick on Z): 202-472 ns.
  2. The replica branch four times stronger (XMRA w=56, XMRB four cells), alone and with (1):
     273-375 ns, and 326-389 ns at ss_hot and ss_cold.
  3. XMS1 four times wider, XMSS twice: no better (385-485 ns), since Z's kick fell with its load.
  4. A VBN boost (three more line units and their source, switched by Y2), followers only in
     the core's window, a second line flag, a timer on a copy of MN1: none under 300 ns at every
     corner. They showed the remaining error instead: the follower pre-charge lands VBN 5-7 %
     and VBP 9-14 % off while Y2 holds, and VBP's offset came from ND held on VBN (XMNP) through
     the whole window.
  Fix (kept): XMFL, a floor of about a microampere in the replica chain (w=0.42 l=3, gated by Z,
  so it fades as Z falls), and XMNP on ZZ, tying ND to VBN only while the core starts. The
  drawn bias settles in 220 ns (tt), 264 ns (ss_hot), 270 ns (ss_cold) and 259 ns (ff_cold)
  (`signoff run signoff/bias.toml`), and 10 fF more on Z and GB2 and 5 fF on GB moved it by at
  most 8 ns. The faster start overshoots more at ff_cold, where the lines stand 35-45 % over
  their final current when Y2 falls; the pads are not enabled then.
- **The benches read the lines through probes.** Once the bias is extracted its devices are
  renumbered, so `bias_start`, `wake` and the power events read each line through one unit of its
  mirror (`benches/line_probe.spice`: the current that VBN sets in a unit sink, and VBP in a unit
  source, as a slice's starving mirrors see them), not through the diodes XMN3 and XMP4.
- **Failure: the first probes read spikes that were not on the lines.** Their drains were held at
  half of VDDIO_Q - VSSIO_Q by an ideal source, so the quiet rails' 20 mV ring at each data edge
  moved the drain against the source and put displacement current into the reading: 2.1-2.96 %
  spikes every 20 ns in `wake` while the pads were off, with VBN against VSSIO_Q steady to 0.4 mV
  (a 480 ns copy of the wake deck at ss_cold). The wake-up's hold margin read 14.7-15.1 ns at tt,
  ss_cold and ff_cold (signoff run of 09216ee in the project tree). Each drain is now held at half
  the nominal supply from its own device's rail; the VBN spikes fell to 0.3 % and VBP's to 1-1.9 %.
- **HOLD 16, then 17.** From the drawn bias's slowest settling with its real load (269.8 ns,
  `bias_start`, ss_cold) + 40 ns, HOLD is 16. With 16 the wake bench's hold margin read 35.3-55.3 ns
  at ff_cold (94.9-173.9 ns elsewhere; `signoff sim` of c5edee1): the data edges' kicks keep the
  lines outside 2 % of the started copy until about then (bias_kick). HOLD is 17, the most that
  keeps wake-up under 500 ns with RDY's 30 ns.
- **The final-current row after the stopped ramp reads the kick.** `pe_trip_stop` compares each
  line's current over its last 50 ns, with data running, against the started copy. Through the
  probes, VBP's unit current swings from 6.09 to 8.27 uA around the copy's 6.56 uA at every data
  edge (ss_cold) and does not recover between edges, so the row reads +2.52 % (pending
  `bias_final_trip_stop`); through the VBP diode's own current it read +1.56 %.

### The drawn pull-up (layout/pullup.tcl)

- **A ground for the P+ ring.** The latch-up rule for a device on a pad wants an N+ ring in the
  PMOS well and a P+ ring outside it; the P+ ring needs a ground, so `pullup` gained the port
  VSSIO, the pad's own stack ground, and every instance passes it.
- **The generator's rings overlapped.** Neighbouring segments' own guard rings overlapped their
  contact arrays (Magic: "can't abut or partially overlap between subcells"); the segments are
  generated without rings and the rings drawn in the top cell on the same lines.
- **capm.11 and met3.3d.** The PG capacitor sat within 1.34 um of the PAD strap on met3; it was
  moved up.
- **The layout slows the rise by 0.22-0.34 ns.** Mostly PG's wiring: 24 fF to VDDIO (about 10 % on
  XCPG's 250 fF) and 6.9 fF to PAD, where the capacitor's plate lies over the segments' strips.
  The rise stays inside 3-7 ns at every corner (`rise`: 4.87 ns at ff_cold to 6.36 ns at ss_hot);
  no size was changed for it.

## Shifters

- **The safe shifter's falling-VCCD trip cannot reach 1 V without static current.** A detector
  built from VDDIO_Q with one PMOS threshold switches only when VCCD < VDDIO - 2|Vtp|, about 0.8 V
  at ss_cold and 3.0 V, while staying off at 3.6 V and 85 C needs VDDIO - VCCD < 2|Vtp|. We kept
  low leakage; the falling trip stays open.
- **The detector leaked 0.89 uA at ff, 85 C** with w=2 and w=1 at l=0.5. Both devices are now
  w=0.42, l=2 (0.016 uA).
- **The rising trip sat at 1.61 V**, too close to the 1.71 V minimum of VCCD, with the sense
  NMOS at l=6. It is back at l=2 with a weaker keeper (two l=20 devices in series): 1.25-1.32 V.
- **No model bin at l=50** for a w=0.42 g5v0d10v5 PMOS at ss: two l=20 devices in series.
- **The safe shifter's falling-VCCD trip is slow, not misplaced.** On the block bench's 200 ns
  VCCD fall the detector node ABS rises only on XMPDT's small current, so it crosses mid-rail
  well after VCCD passes 1 V: 0.43 V (tt), 0 V (ss_cold, after VCCD reached 0). A wider XMPDT
  (w=1.5) gave 0.35-0.64 V; a weaker NMOS (l=6) left the falling trip and moved the rising one to
  1.6 V; XMPS and XMPDT both at w=1.5 l=1 gave 0.21-0.87 V with the rising trip at 1.27-1.33 V
  (ls_tb at the four corners, trial copies of the cell). None reaches R10's 1 V; the last is the
  base for the next attempt (signoff/pending).

## Supply ready

- **A resistor load made the comparator slow.** The first supply_ok loaded its comparator with
  2 Mohm of res_high_po. The kit's model puts half of the poly's area and sidewall capacitance
  at each end, about 100 fF on the comparator node, and PD release to RDYH took 67 ns at tt
  with a 170 ns delay from a dip to RDYH falling (supply_ok_tb). The load is now a long PMOS
  (w=0.42 l=20) and the node carries only minimum inverters (PD release to RDY 5.9-20.5 ns
  over the four corners).
- **The deglitch node was charged by a PMOS that was barely on.** Its gate was the slowly
  falling comparator node itself. Two minimum inverters now sharpen that node first.
- **Hysteresis by switching a divider segment needed picofarads.** The divider is compensated
  by MIM capacitors so that its tap follows VDDIO_Q at once. A small switched segment needs a
  large capacitor for the same RC, 1-3 pF. The hysteresis is now a second comparator device of
  half the width, switched in while the supply reads good.
- **RDYH chattered at the rising trip.** On a slow ramp RDYH rose, fell after 8 ns and rose
  again (tt), because the hysteresis switch kicked the comparator node while the deglitch node
  was still rising through its inverter's threshold. That inverter is now a Schmitt trigger.
- **The rising trip reached 2.92 V at ss_cold** against the 2.9 V limit (divider 0.47). A longer
  comparator device (l=8 for a density nearer the zero-temperature-coefficient point) moved
  every trip above 3.6 V, because the load passes more current at the trip than estimated, and
  was dropped. A divider of 0.48 gives 2.38-2.81 V rising, 2.07-2.52 V falling.
- **An RC deglitch from MIM and poly would spread with the corners.** The ss corners take both
  the high resistor and the high capacitor, and ff both low, about +-25 %. The deglitch
  capacitor is gate oxide.
- **The down-shifter's output followed VCCD up with A low** on a 10 us VCCD ramp, to 0.85 V at
  tt (ls_3v3_1v8_tb). A standard 1.8 V PMOS of w=0.42 passes only pA at 0.5 V, no more than
  the thick NMOS leaks, so the pulled-up node hung at mid-rail. The pull-ups are now
  low-threshold 1.8 V PMOS and the first inverter is NMOS-strong.
- **A fast VCCD ramp still let RDY rise with RDYH low.** In the VCCD loss event (pe_vccd_dip0,
  tt, 1.8 V in 50 ns) RDY reached 0.7 V at a VCCD of 0.9 V, because the weak pull-up cannot
  charge its node in time. Gate capacitors now tie each node of the down-shifter to the rail
  that it must hold while A is low.
- **RDY, left charged while the core was lost, read high as VCCD came back.** With VCCD at 0 V
  and RDYH low, RDY floated at about 0.4 V, and standard 1.8 V devices at ss_cold did not pull
  it low before VCCD passed 0.9 V (pe_vccd_dip0, ss_cold: 16 ns above VCCD/2). The same deck at
  ff_cold stopped with "timestep too small" as VCCD returned. Low-threshold inverters pull it
  low from about 0.5 V at ss_cold (ls_3v3_1v8_tb), but at ff_cold Y still rose 0.20 V over
  VCCD/2 on a 50 ns return, and 3.7-4.2 ns above it in the macro (pe_vccd_dip0).
- **The down-shifter was slow at a low VCCD.** With A falling at VCCD = 0.9 V (the core dip
  that drops PDBH), Y fell after 35-113 ns (ls_3v3_1v8_tb, all four corners): two l=8 LVT PMOS
  in series barely conduct at 0.9 V and drive 12 fF on N. One LVT PMOS of l=4-5 still took
  16-18 ns at ss_cold, where the first inverter trips at N = 0.6 V. The always-on pull-up is
  now a 400 kohm res_xhigh_po, whose current only scales with VCCD, and N lost its ramp
  capacitor: 2.6-4.9 ns at 0.9 V, and Y at least 97 mV under VCCD/2 on the 50 ns return. The
  pull-up draws 3.7-5.6 uA of VCCD while A is high. A return of VCCD in 500 ns (a trial deck,
  not in the bench) still left Y 24 mV (tt) and 82 mV (ff_cold) over VCCD/2 (mended below).
- **RDY still rises with VCCD's return in the macro.** In pe_vccd_dip0 RDYH falls as VCCD
  reaches 0 V, so the down-shifter keeps its A-high state through the absence (Q driven to
  -0.17 V by its rail capacitor, P at 0.11 V); as VCCD returns, the output PMOS lifts RDY to
  about 0.7 of VCCD until N, lifted by the resistor, turns the chain over at 0.6-0.65 V: RDY
  stays above VCCD/2 for 1.3-4.4 ns over the corners. The block bench's own return case, with
  A falling after VCCD is gone, keeps Y under VCCD/2. A pull-down on Y gated by N shortened it
  to 2.95 ns (tt) and was not kept (mended below).
- **pe_vccd_dip0 stopped on "timestep too small" at ff_cold** at the pad node (10 nH to a
  high-impedance driver carrying microamps) as VCCD returned; nothing moved at the pads. The
  deck integrates with Gear's method, under which it runs through.
  With the NOR down-shifter it stopped again at ff_cold (890.5 ns, the PD safe shifter switching
  as VCCD returned), under Gear's method with a step limit, order 2, tighter tolerances, 100
  iterations or a 2 kohm loss across each bond, and under the trapezoidal rule at dq0. The power
  events now give each pad its bond pad's own capacitance, 0.2 pF (the edge and bounce benches
  still leave it out). With it, Gear's method still stopped at tt and ff_cold (at a core input's
  source and at vss_die); the trapezoidal rule runs through, and the deck uses it again.
- **The ramp that stops above the trip could not be a second run of the same deck.** A first
  pass found the trip and `alterparam` with `reset` started the second, but d_cosim's Icarus
  process does not restart after `reset` (mismatched input counts), so the sequencer was
  gone. Per-corner trip levels typed into the deck were tried next; the deck now stops its
  ramp with a bench-side latch 10 mV of ramp after RDYH rises.
- **The supply monitor read good from 1.0-1.6 V on a ramp from 0 V.** The first deck of the
  ramp that stops above the trip started at 2.3 V from its operating point, inside the
  hysteresis band, where RDYH was already high. From 0 V, RDYH rose at 1.5 V (pe_trip_stop, tt)
  and the pads were enabled at 2.2 V; the block bench gave 1.02 V on a 4 us ramp and 1.57 V on
  a 100 ns ramp (supply_ok_tb, new power-up cases). The comparator pulled its node low for good,
  and below about 1.1 V its long PMOS load cannot pull it up while the inverters after it
  already work, so an undriven node read good. Fix: X high now reads good. XMC's current is
  mirrored up onto X and the load's current mirrored down, so every undriven state reads bad;
  power-up from 0 V now gives RDYH no earlier than 2.2 V on any of four ramps (10 ns-4 us).
- **The mirrored monitor still read good at 1.98 V on a fast ramp that turned slow.** VDDIO
  rising to 1.9 V in 100 ns and then at 1 V/us (pe_trip_stop, tt) set RDYH at 1.975 V, below the
  falling trip (2.17 V), so once the ramp stopped there RDY fell under the first edges: the R19
  case. The divider's top capacitor (0.44 pF) put TAP at 0.55 of VT for about a microsecond
  after every step of VT, and XMC ran ahead of the slow reference mirror. Tried and dropped: a
  capacitor from VT to the reference node (the 200 ns dip then cleared only after 176-214 ns),
  one from VT to XMC's mirror (PD release to RDYH 57-241 ns), a switched extra reference current
  (rising trip 3.4 V), a series PMOS on the mirror gated by TAP (release 33 ns at ss_hot). Fix:
  XCT 0.33 pF, so TAP is 0.4815 of VT 1 ns after a step (ss_hot), with XMC at l=7.75 for the
  trips and X's capacitor at 5 fF for the release. The same ramp then first reads good at
  2.50-2.93 V, at or above the slow-ramp rising trip at every corner (scratch runs of the cell).
- **RDY took 46 ns after a 2 ns PD pulse at ss_cold** (wake, against the 30 ns row). The pulse
  clears the comparator's node, and at 3.0 V the supply is only 5 % above the ss_cold trip, so
  the comparator re-decides slowly. After a long PD the release is faster (22-27 ns), because the
  reference mirror is still forming and pulls X down weakly. A weak clear (l=20) keeps the node
  through the pulse (RDYH back in 0.4 ns) but slowed the release after a long PD to 36.5 ns at
  ss_hot; a 10 fF node gave 34 ns; a wider deglitch charger or shorter mirror devices gained
  under 1 ns (scratch runs of the cell). Not met (signoff/pending); wake-up stays under 360 ns.
- **A 20 ns dip to 2.0 V cleared RDYH for about 4 ns at ff_cold, after the supply returned.**
  The deglitch node had drooped to 1.2 V during the dip, and the Schmitt trigger's threshold
  rose with the returning supply. RDY then clears the sequencer and the wake-up repeats, which
  is the safe response to so deep a dip; the block bench measures the deglitch on the 200 ns dip
  only and prints the short dip's minimum.
- **A PMOS-input comparator spread its trip too far.** The first try of the fix compared a
  PMOS (gate at a tap of VT) against an NMOS load. Its rising trip over the corners spanned a
  ratio of at least 1.34 (2.12-2.80 V at best, DC scans and supply_ok_tb), so no divider put
  the rising trip under 2.9 V with the falling trip over the 2.0 V dip at ss_hot. The NMOS input
  against a PMOS load, whose thresholds cancel with temperature, spans 2.35-2.80 V.
- **The mirrored comparator draws more current at ff_cold.** Above the trip XMC's current grows
  without limit, and it is mirrored. Halving both branches (XMC l=8, XML two l=20) gave
  3.0-4.8 uA enabled at tt, ss_hot and ss_cold but 8.2 uA at ff_cold against the 5 uA target
  (supply_ok_tb).
  A series limiter on the mirror moved the trips (1.75-2.18 V) or drew 13-23 uA, and was
  dropped (signoff/pending).
- **The trips fall with temperature more than with process.** Over the four corners and ff at
  85 C (crossing x_ff_hot_low) the rising trip spans 2.11-2.84 V: 0.44-0.46 V of it from -40 to
  85 C at ss and at ff, 0.27-0.29 V from ss to ff. XMC's threshold falls with temperature while
  the long PMOS load, far above its threshold, passes less current when hot; both lower the
  trip. At 85 C and ff the falling trip is 1.85 V, under the 2.0 V dip (signoff/pending).
  A res_xhigh_po reference, whose current rises with temperature and at the low-resistance
  corner that comes with ff, held the rising trip to 2.39-2.80 V over the four corners, ff at
  85 C and the two passive crossings (DC scans of the comparator), and a hysteresis made by
  switching the divider's ratio held it to 236-292 mV; the comparator then drew 1.2-2.9 uA. But
  9 Mohm of poly carries about 40 fF along its length: after PD release its current took about
  100 ns to form, XMC ran ahead, and the monitor read good, and latched through its hysteresis,
  0.3 V under its rising trip as the DC scans place it (PD-release decks of the cell at each
  corner). Fed from VDDIO_Q
  through a switch, so that the chain starts charged and its current settles from above, it read
  good only above its rising trip, but PD release to RDYH took 20-118 ns (1250 um) and 13-122 ns
  (500 um, input l=9) against rdy_time's 30 ns. Neither was kept.
- **The present reference also lags after PD release.** The middle node of the two l=20 PMOS
  charges only after VT rises, so the reference forms more slowly than XMC's current. Released
  at a supply between its trips, the monitor reads good and its hysteresis keeps it there: RDYH
  latches from about 0.05 V over the falling trip, and 0.03-0.07 V under the falling trip it
  pulses high for 37-58 ns before the deglitch lets it fall (PD-release decks of the cell at
  supplies 45 mV apart, tt, ss_hot, ss_cold, ff_cold and ff at 85 C). The sequencer is cleared
  long before HOLD, so the pads stay off, but RDY shows the pulse. Fed from VDDIO_Q through a
  switch, the pair starts charged and the monitor reads good only from its rising trip, but its
  middle node then settles from above and PD release to RDYH took 17-100 ns; one l=20 device so
  fed, with XMC at l=3.9 for the same trips, released in 7-35 ns but drew 5.0-14.8 uA enabled
  (supply_ok_tb at tt, ss_hot, ff_cold). A MIM capacitor from VT to the middle node (3x3 um)
  lifts it with the release: no early reading, but release in 8.6-94 ns (ss_cold); 5x5 um
  overshot and took up to 163 ns. With a reference that has formed, the comparator is slow at
  ss because 3.0 V is only 5.6 % over the ss_cold rising trip, so the fast release of the wake
  bench owes part of its speed to the lag. Mending it needs the trips' spread with temperature
  narrowed first. Not mended (signoff/pending).
- **RDY followed a slow core return, and a return just after RDYH fell.** With A low and VCCD
  back in 500 ns Y rose 24-82 mV over VCCD/2 (trial deck), and with A falling as VCCD reached 0 V
  (pe_vccd_dip0) RDY stayed over VCCD/2 for 1.3-4.45 ns: Q, driven below ground by its rail
  capacitor, and P, left charged, let the output PMOS lift Y before N turned the chain over.
  The block bench now returns VCCD in 20 ns-10 us with A low throughout, fallen while VCCD was
  lost, and fallen as VCCD reached 0 V, into the kit buffer that RDY drives in the macro; with the
  old cell it gave -0.06 to -0.19 V of headroom. Fix: the output is NOR(Q, N). With A low the
  resistor holds N at VCCD at every VCCD, so a PMOS gated by N in series with the output PMOS
  blocks Y's pull-up whatever Q kept, and a native NMOS (nfet_03v3_nvt, conducting from N of
  about 0.2 V) pulls Y down before VCCD reaches 0.5 V. An LVT pull-down there left Y 0.19 V over
  VCCD/2 at ss_cold (Y keeps about 0.2 V from the A-high state and no LVT device conducts yet);
  two native devices in series, for less leakage, left 0.044 V. The ramp capacitors went: Y no
  longer rests on Q following VCCD, and without them Y rises sooner. Y now stays 0.238-0.251 V
  under VCCD/2 on every return (ls_3v3_1v8_tb, four corners); the fall at full VCCD is
  1.45-2.57 ns (was 1.0-2.0 ns) and the native device adds up to 1.4 uA of VCCD current with A
  high (x_ff_hot_low).

- **The rising trip over mismatch reached past the 3.0 V minimum supply.** `supply_trip_tb`
  (one monitor on a 40 us ramp, 30 fixed-seed samples) put the rising trip at 2.48-3.20 V at
  ss_cold, sigma 0.19 V, mean plus three sigma 3.39 V; 3.21 V at tt, -40 C and 3.0 V. In
  `rdy_power_up` (the macro powered to 3.0 V in 10 us with PD low, ss_cold) RDY never rose in
  2 of 30 samples (signoff sim on the tree of 36e2593 with these benches). Cause: XMC's current
  reached X through two minimum mirrors (0.42/2, near weak inversion), and their ratio error
  enters the trip divided by how little both sides' currents move with the supply there.
  Attempts (30 samples at ss_cold and supply_ok_tb at the four corners, scratch copies of the
  cell): (1) longer mirrors, l=8 and l=16: sigma 0.054 and 0.034 V, but PD release to RDYH
  slowed to 21-59 ns and the 200 ns dip to 2.0 V no longer cleared RDYH at ss_hot, the mirror
  gates being charged by XMC's own current; (2) the mirrors degenerated by 0.22-1.3 Mohm of
  res_high_po: sigma 0.091-0.030 V with release up to 141 ns; (3) no mirror: XMC pulls X down
  against the long PMOS directly, X low reads good and X is held high in power-down. Sigma
  0.018 V, release faster, enabled current halved, but a 1 us ramp read good at 1.2-1.6 V
  (X lags a rising VT while XMC already conducts) until XCX went from X to VDDIO_Q and the
  first inverter was skewed low; and with XMC at 0.84/10 the dip was not cleared at ss_hot: in
  triode its channel hangs on X and X rose at 1.5 mV/ns. XMC is now 0.42/4.4 and the
  hysteresis device 0.42/14 (0.42/20 gave 167 mV at ff_cold). Figures (supply_ok_tb, four
  corners; supply_trip_tb, 30 samples; signoff sim in the project tree): rising trip
  2.45-2.88 V, falling 2.13-2.59 V, hysteresis 219-315 mV, release to RDY 7.1-21.3 ns (was
  8.6-26.9 ns), enabled 1.96-4.11 uA (was 3.0-8.18 uA), deglitch 33-46.7 ns, first high on a
  ramp from 0 V at 2.53 V or above; over mismatch 2.826-2.929 V at ss_cold (mean plus three
  sigma 2.95 V) and 2.644-2.743 V at tt, -40 C, 3.0 V. The trips' spread with temperature is
  unchanged (supply_ok_crossing_ff_hot), and so is the early reading after a release inside
  the hysteresis band (supply_ok_release_in_band). In the wake bench PD release to RDY is now
  14.2-15.8 ns at tt and 23.1-27.5 ns at ss_hot (signoff sim of wake in the project tree; its
  ss_cold run timed out at 60 minutes there), against 17.0 and 29.8 ns before, so `rdy_time`
  is no longer listed as pending.
- **The mirrorless monitor read good at 1.94 V on a supply that rose fast and then slowly.** In
  `pe_trip_stop` (0 to 1.9 V in 100 ns, then 1 V/us, PD low; signoff sim at tt in the project
  tree) RDYH rose at 1.943 V, 0.3 V under the falling trip, and fell again 40 ns later, so the
  bench stopped its ramp there and the pads were never enabled (hold_trip_stop and
  rdy_hold_trip_stop gave no value). The macro's safe shifter lets PDB rise near 1.4 V, which
  releases the monitor while the supply is still climbing: XMC conducted at once from TAP, while
  the middle node of the two l=20 PMOS in series charged only after VT rose, so X fell under the
  first inverter's threshold before the load formed. The block bench's power-up ramps from 0 V
  are linear and missed it; a scratch deck of the cell (a fast ramp to 2.1 V that goes on
  slowly) read good at 2.12-2.14 V at tt, ss_hot and ff_cold. Fix: one PMOS, w=0.42 l=20 (the
  same W/L, a quarter of the gate area, no middle node; the kit's model takes no longer device
  at that width), with XMC widened to 0.45 um for the trips (0.42 put the rising trip at 2.94 V
  at ss_cold) and XMH at l=12 for the hysteresis. The formed load no longer lets XMC run ahead,
  so PD release to RDYH took 40.7 ns at ss_cold; XCX at 1 x 1 um (was 1.4 x 1.4 um) brought it to
  26.9 ns, and the wake bench read 30.02 ns from release to RDY at ss_cold (signoff sim in the
  project tree), against the 30 ns of rdy_time (pending). The first inverter's PMOS at l=1 took
  the block's release to 20.9 ns (l=1.5: 23.8 ns), but a 100 ns ramp from 0 V then read good at
  1.68 V (1.82 V) at ff and 85 C (crossing x_ff_hot_low, falling trip 1.91 V), and the
  fast-then-slow ramp at 1.63-1.78 V: the early reading back at a crossing. It stays at l=2
  (2.14 V and 2.21 V there). The same deck then first reads good at 2.50-2.90 V. Releases at a fixed supply inside the hysteresis
  band no longer latch: the monitor reads good only within 30 mV (60 mV at ff_cold) of its
  slow-ramp rising trip, where the old cell latched from the falling trip (scratch PD-release
  decks at four corners), so supply_ok_release_in_band is mended. supply_ok_tb now carries both
  cases: the fast-then-slow ramp, with PDB at half the supply until the release as the safe
  shifter gives it (printed with the power-up ramps), and a release at 2.35 V; the old cell fails
  both there (1.94 V at tt, 1.95 V at ss_hot; RDYH latched high after the release). Figures
  (signoff sim in the project tree): supply_ok_tb at four corners, rising trip 2.43-2.85 V,
  falling 2.13-2.57 V, hysteresis 235-307 mV, deglitch 32.6-46.8 ns, PD release to RDY
  4.3-26.9 ns, enabled 2.03-4.44 uA, first high 2.51-2.90 V on the fast-then-slow ramp and at
  least 2.50 V on every ramp; supply_trip_tb, 30 samples, 2.796-2.903 V at ss_cold (sigma
  0.0243 V, mean plus three sigma 2.92 V) and mean plus three sigma 2.78 V at tt, -40 C, 3.0 V;
  rdy_power_up, RDY at VCCD in all 20 samples (ss_cold); pe_trip_stop at tt, RDYH at 2.549 V,
  hold margin 215.4 ns, final bias current -1.0 to +1.9 %; wake at ss_cold, wake-up
  399.8-441.8 ns, hold margin at least 74.9 ns, overshoot 9.7-14.0 %, release to RDY up to
  30.02 ns.

## Benches and logic

- **A glitch on ENH read as an enable.** Right after a 2 ns PD pulse, ENH rises by 0.12-0.39 V
  for about a nanosecond (wake, every corner) while wake_seq holds EN low. The wake post script
  took the first rise through 10 % of VDDIO as the enable, so with the drawn slice (whose bias
  lines carry less wiring than the estimates, so that a 2 ns PD pulse now discharges them) the
  hold margin after that release read -15.3 ns at ss_cold. An enable is now the start of an ENH
  edge that goes on to mid-rail; the glitch enables nothing, since the pre-driver's enable
  inverter switches near mid-rail. The same record then gives at least 84.5 ns of margin.

- **d_cosim stopped on "time reversal in Icarus Shim VPI".** ngspice can reject an analog step
  after the co-simulator has advanced, and d_cosim cannot go back. With a 1 ps time precision
  the shim reported reversals of a few ps as errors. wake_seq now has a 100 ps precision, under
  which such reversals are absorbed.
- **The bias current moves a few per cent while the pads switch**, so "within 2 % and staying
  there" never held once the pads ran. The wake bench judges settling against a started copy
  on a quiet load, up to the enable.
- **The switching bench's first both-fall case was not the worst pattern.** Both pads rising
  and falling together in consecutive bits gave 128 mV at ff_cold, while PRBS7 reached 243 mV
  where DQ1 had been high for two bits and DQ0 for one before both fell. The bench now ends with
  that pattern (242 mV at ff_cold, 193 mV at tt), and the PRBS bench prints its own peak bounce.
- **Loads floated in the power-down benches.** With PD high at the operating point the pads are
  in high impedance, and the solver left the 50 pF loads near 2.6 V at ff_cold. The wake and
  supply benches now start the loads at 0 V.

- **The start-up was judged on VBN alone.** bias_start, wake and the power events probed only
  VBN's diode. Probed as well, VBP settles 258 ns after PD release at ss_hot (VBN 172 ns) and
  261 ns after the fast VDDIO ramp (`bias_start`, landed bias). Each bench now reads both diodes
  against the started copy, and the later line sets the settling and the hold margin.
- **A release longer than the wake-up limit could pass without an enable.** The wake post script
  passed over any release that ended before the pads were enabled, as it must for the 15 ns
  gaps of the PD train. A release of 500 ns or more (the specification's wake-up) now fails
  when it enables nothing, so that the shorter release spacing below cannot hide a slow wake.
- **CI time.** The wake bench took about 880 s a corner. A 0.5 ns step limit brought it to
  690 s at tt with every figure within 0.1 ns of the CI run (same 4.4 us record), and its releases
  are now 600 ns apart instead of 700 ns. A step limit alone does little there, since the clock and data edges keep the
  step near 35 ps; on `switching` a 0.1 ns limit ran three times faster but read the quiet
  rails' ring at 51 mV against 73 mV (20 ps) and 67 mV (10 ps), so `switching` keeps its 20 ps
  step and only starts its pattern at 40 ns instead of 120 ns (its operating point is static
  until the first edge). `pe_trip_stop` runs 600 ns past the stop instead of 900 ns.

- **CI did not finish within its two hours.** In the CI run of 5811e31 the wake bench took 77-85
  minutes a corner and each switching run about 5 minutes, with eight runs sharing the machine.
  Two causes. Decks without a step limit idled at their print step (ngspice takes the smaller of
  the print step and a fiftieth of the run): switching at 20 ps, prbs and the power events at
  50 ps, supply at 100 ps. And with PD high the floating pads' bonds and loads, and the die rails,
  ring at microvolts after every core edge; under the default charge tolerance (1e-14 C) the
  solver followed them: in 90 ns of the wake bench's power-down the data edges alone took 3,500
  of 3,800 timepoints (a run without them took 191). Fix: `benches/tolerances.spice` (chgtol
  1 pC, abstol 1 nA, vntol 100 uV) in every whole-macro deck but bias_start; a 0.1 ns step
  limit on switching, prbs and the model's decks and 0.5 ns on the power events and supply. At
  0.1 ns the quiet rails' 7 GHz ring needs reltol 1e-4 (switching, model) or 3e-4 (prbs):
  switching then reads it at 54.0/51.0 mV (tt) and 81.4-84.3 mV (ff_cold) against 53.7/50.8 and
  80.9-84.3 mV at 5 ps fixed steps, where the 20 ps steps used until now read 50.3/46.9 and
  71.4-74.9 mV, and under the default reltol it read 60.4/58.2 mV. Edges move by at most 0.002
  ns, the bounce by 1 % (176.3 against 178.1 mV at ff_cold), the slopes by 0.5 %. Timepoints
  and Newton iterations (the cost, counted, not timed): switching 43,418 iterations at tt down to
  20,604; wake 143,125 timepoints down to 67,774 (chgtol 1e-13 left 109,800); pe_vddio_dip
  34,720 timepoints down to 5,695; prbs about 59,000 down to 35,000. Every figure of wake,
  pe_vddio_dip, pe_vccd_up, pe_vccd_dip0, pe_vccd_dip09, pe_vddio_up and supply at tt stays
  within 0.5 % of the old settings (hold margins within 0.6 ns; the power events' absent-core pad
  current, which no row judges, within 5 %); prbs reads its bounce within 0.4 % and its skew
  within 10 ps; the model's bounce_error_pct moves by under 0.4 points and its DDJ from 0.600 to
  0.627 ns (old settings: the CI run of 5811e31 for wake, switching, prbs and supply, and
  signoff sim of the unchanged decks for the power events and the model; the circuits the same,
  all at tt). bias_start keeps its 1 ns steps and default tolerances: the charge tolerance moved
  its settling times by up to 5 ns and it gained little.
- **The stack-current slope read coarse records high.** `stack_slopes` took the area under the
  current as a straight line between its samples: with solver steps as long as the 0.2 ns window,
  each corner of that line read as a step of slope, 10 % high at 0.1 ns steps and up to four
  times at 0.5 ns (switching, tt). The area is now the exact integral of the samples joined by
  straight lines, and the slope is averaged over a fifth of the window, against the alternating
  noise that a cut solver step leaves: records of 0.1 ns steps read within 0.5 % of 20 ps ones.

- **A statistic over mismatch samples needs one value a sample.** The row on the fall's sigma
  over its mean, written on `fall_ns` (eight falls a run), gave no value in a CI run. `switching` now also prints `fall_mean_ns`, the mean of every fall of both pads,
  once a run, and the row judges that.

## Sequencer bench and flow

- **Magic's full DRC deck failed the routed sequencer on licon.8a.** The stock flow's hold
  repair placed the kit's delay buffers `clkdlybuf4s15_1` and `clkdlybuf4s18_1`, whose own GDS
  breaks that rule under Magic's full deck. They are in `DONT_USE_CELLS` (`flow/config.mk`);
  the repair uses plain buffers.
- **The clear arcs were not timed.** pd and rdy reach en through each flop's asynchronous
  clear, which OpenSTA leaves out unless `sta_preset_clear_arcs_enabled` is set; it is set in
  `flow/seq_sta.tcl`, and recovery counts as setup.
- **Several Liberty views in one timing session mixed their cells.** Each of the kit's 1.60 V
  and 1.95 V views, cold and hot, is now timed in its own OpenSTA session, and the worst of the
  four is reported.
- **The random part of the bench was not repeatable.** It now draws with `$dist_uniform` from a
  fixed seed (`+seed=`, default 1), so a failing sequence comes back on the next run.

## Bounce and jitter model

Figures are from the model bench (`signoff sim ... model`, pull-down slice extracted) unless
another run is named.

- **A 1 pH stack bond stopped the bare single-pad run** ("timestep too small" on the die ground
  at the end of the run, tt). The bare run now uses 0.1 nH, which leaves about 1 % of the 10 nH
  bond's effect.
- **A linear current ramp overstated the degeneration.** Fitted to the small slope loss of the
  single pad (2 % at tt), a ramp of constant dI/dt behind a first-order lag needed 61 mS, and
  doubled on the shared bond it took 12 % off each pad: the model read 11 % low at tt. The
  transistor current rises as an S-curve, so the ramp is now a raised cosine with the same peak
  dI/dt. The degeneration then comes out at 28-36 mS and the positive error at 4-9 %.
- **The on-resistance read from the waveform overstated the landing by 40 %.** The resistance
  of the released pull-down falls from about 54 to 14 ohm over the landing (single pad, tt),
  because NGM is still rising. Taken where the current falls fastest (16.8 ohm), it gave a
  landing of -156 mV against the single pad's -111 mV. r_on is now fitted so that the model's
  single pad lands as the transistor one does (26-39 ohm). The cost is a weaker ring after the
  landing, about 40 mV against the transistors' 150 mV at ff_cold.
- **The bare run's slope was read 1-3 % low.** The pin current's dI/dt was taken over 0.2 ns,
  while the bonded run's comes from the die ground's excursion, which is instantaneous. The
  span is now 0.05 ns.
- **The first planted fault was not caught.** Wiring the second slice's quiet ground to its stack
  ground moved the two-pad bounce at tt by only 6 % (error 9.9 %), because the feedback pair
  and pre-driver tolerate the bounce. The planted fault now wires the second slice's stack
  ground to the quiet ground. Its pad current then returns through the quiet bond, and the
  error at tt is 65-80 % (trial on a patched copy, signoff sim).
- **Two pads drive harder than one, through the bias lines rather than the bond.** The model
  reads 4-9 % low on both signs at every corner. Both pads kick the shared VBP line (86 mV
  with two pads, 56 mV with one, at tt), which raises each pad's peak current by 2 %. This is
  the same kick as the open `bias_kick` row.
- **The landing's slope was cut short at the settling time.** The load enters the 10 % band
  about 1 ns before the stack current descends fastest (tt), so the landing's interval now runs
  to the pad's next source edge.
- **One on-resistance cannot stand for a landing whose resistance changes.** The model now reads
  the stack's V/I from the single-pad run from the current's peak until it falls under 10 % of
  it, follows that profile in time once its pad reaches V = R(0) I, and takes the final
  resistance (the median V/I over the reversed half-cycle) only after its own current reverses.
  The fit of r_on is gone; the model's single pad lands within 2 % of the transistors'.
- **The single-pad runs loaded the bias lines with one slice.** The specification has each
  block run loaded with its next stage, and the macro's lines carry both slices; the runs had
  one slice and 50 fF. With the second slice on the lines (data low, its own 10 nH bonds and load;
  `signoff sim ... model` at each corner on 36e2593 with that deck) the model read +16.0 % at
  ff_cold (206.8 against 178.2 mV) and -9.0 to -9.6 % at the other corners. Two causes pulled
  against each other:
  - The degeneration was fitted to the die ground's peak on the 10 nH bond, which carries the
    die's ring against its bond (about 3 GHz); the model has no die capacitance. At ff_cold that
    peak gave 10.36 mA/ns against 10.41 mA/ns bare, and 0.7 mS. The bonded current read as the
    model's ramp is read (`ramp_slope`, smoothed over 0.2 ns) ramps at 9.19 mA/ns: 9.1 mS, 7-19 mS
    at the four corners. With that alone (same runs) the model read 11.6-13.3 % low at
    the four corners (ff_cold 159.0 against 181.0 mV).
  - Each slice's edge kicks the shared bias lines: VDDIO_Q - VBP rises by 110 mV at ff_cold when
    both pads fall and by 52 mV when one does, and each slice's gate ramp is faster with both
    kicks. A trial with the second slice making the same edges on its own bonds gave the
    pull-down 25.96 mA at 10.19 mA/ns against 24.59 mA at 10.41 mA/ns, with its body 1-2 mA/ns
    steeper.
  Fix: a third single-pad run (`together`: the second slice makes the measured pad's edges, bare
  bonds), whose ramp, peak and delay the model takes for an edge made with another pad's within
  1 ns; the degeneration from the ramp reading. Worst error +4.4 % (ss_cold), +3.7 % at ff_cold
  (`signoff sim ... model` at each corner, 7739b1a). That left the pull-up's degeneration open
  (next note).
- **The degeneration read from the ramp's slope lagged the model's edges.** In the model a
  ramping stack carries I = ramp(t) - G L dI/dt, a lag of G L: the degeneration moves the edge
  by G L and barely changes the ramp's steepest slope, so a small slope loss on the bond reads as
  a large G. Three readings of G from the slope:
  1. a linear ramp behind the lag, fitted to the single pad's 2 % slope loss: 61 mS, the model
     11 % low at tt (earlier deck, one slice on the lines);
  2. a raised cosine fitted to the die ground's peak on 10 nH: 28-36 mS on that deck; with both
     slices on the lines the die's ring against its bond rode on that peak and G fell to 0-0.7 mS;
  3. the bonded current read as the model's ramp (`ramp_slope`; 7739b1a): pull-down 7-19 mS,
     pull-up 31-38 mS for a 2-4 % slope loss. That is 0.31-0.38 ns of lag on 10 nH, where the
     transistors' single pad reaches mid-swing only 0.06-0.08 ns later on 10 nH than on 0.1 nH
     (pull-down 0.09-0.13 ns). On one pad the delay fit took the lag up; two pads rising together
     on the shared supply bond doubled it, and those rises came 0.44-0.52 ns (ss_hot) and
     0.61-0.72 ns (ss_cold) later than in the transistor `prbs` bench, edge by edge (model on the
     runs of 7739b1a against `signoff sim ... prbs` at ss_hot and ss_cold on the tree of
     ac1e6e8). Model DDJ 1.13 ns at ss_hot against the transistors' 0.99 ns. A trial with the
     pull-up's G set to zero read 0.81 and 1.22 ns.
  Fix: G read from that lag, G = (t_bonded - t_bare) / 9.9 nH, the single pad's mid-swing delays
  on the 10 nH and 0.1 nH bonds, for both stacks; the slope readings are gone. G is then 8.8-13.1
  mS down and 5.7-7.7 mS up; model bounce error +2.0 / -0.4 % (tt), +3.6 / -0.3 % (ss_hot),
  +2.2 / +0.9 % (ss_cold), +1.7 / +0.7 % (ff_cold); model DDJ 0.60, 0.94, 1.17 and 0.48 ns
  (`signoff sim signoff/leoquietpad.toml model --corner tt,ss_hot,ss_cold,ff_cold` on the tree of
  commit b6a7920). The transistor `prbs` bench gives 0.99 ns at ss_hot and 1.30 ns at ss_cold
  (ac1e6e8 as above). Edge by edge (this fit tried on 7739b1a's runs) the model's edges lie
  within -0.25..+0.09 ns of the transistors' at both slow corners, the rises made together within
  -0.03..+0.07 ns. **The model's DDJ now reads over the 1 ns design target at ss_cold (1.17 ns),
  as the transistors' does (1.30 ns, the rise about 0.7 ns after the fall: review R24); the model
  no longer understates that the target is missed.** It still reads 0.13 ns under the
  transistors there; its early edges are falls.
