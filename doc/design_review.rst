Design review
=============

The plan was reviewed twice before the first circuit, the first circuit was reviewed from its
netlists and waveforms, and the changed plan was reviewed once more. Each review worked concrete
cases through the design by hand and reported only faults it could show. Each fault that held
is listed below with its failing case, severity, the fix or the reason for none, the test or
run that covers it, its last figure and the run that made it. R1-R12 come from the first review
of the plan, R13 and S2 from its second (its first and second cases), R14-R16 from the review of
the first circuit, R17-R19 from the review of the changed plan, R20-R26 from the review of the
landed macro, R27-R31 from the review of the plan changed after it, and R32-R33 from the
monitor's own runs. R23, R29 and R30
belong to the supply monitor and the undershoot case, which come later.

"CI" below is ``make check`` on a clean clone (``signoff run`` of each drawn cell's configuration,
``signoff/pdslice.toml``, ``signoff/pullup.toml`` and ``signoff/bias.toml``, and of
``signoff/leoquietpad.toml``) of the commit named. From the CI run of 1402138 back, the figures were
simulated with the drawn pull-down slice extracted and every other block as a schematic; in the
runs after it the bias and the pull-up are drawn and extracted too.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 24 16 14 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Last figure
     - Run
   * - R1
     - With the whole pre-driver on the quiet rails, turning a stack off returns its gate charge
       through both the quiet and the stack bonds, bouncing both grounds by 0.3-0.8 V at ff_cold
       and lifting VDDIO above a PG held at VDDIO_Q.
     - high
     - Strong turn-off and hold devices of each stack's gates sit on that stack's rail; only the
       starved turn-on paths and the logic are quiet.
     - ``switching``: ``quiet_mv``, ``bounce_fall_mv``, ``bounce_rise_mv``
     - ff_cold: falling bits 283.2 mV, rising bits 66.2 mV; quiet rails at most 72.7 mV
     - CI
   * - R2
     - A feedback pair with its source on VSSIO senses the pad through the ground bond, so more
       dI/dt releases the main gate further: positive feedback.
     - high
     - The pair senses PAD against VSSIO_Q.
     - ``slice_tb`` at ff_cold with 1 pH and 10 nH bonds (peak dI/dt ratio)
     - 8.6 mA/ns with 10 nH against 23.9 mA/ns with 1 pH (ratio 0.36); loop gain through the pad
       bond about -0.05
     - block bench, schematic slice, before drawing
   * - R3
     - The bounce budget covered only the current's rise; the landing on a fully-on main NMOS is
       underdamped and bounces the other way.
     - high
     - Bounce budgeted on both signs and on the landing.
     - ``switching``: ``bounce_pos_mv``, ``bounce_neg_mv``; the model's landing known-answer
       cases (``tests/test_model.py``) and its negative-bounce comparison in ``model``
     - ff_cold: +253.4 mV, -283.1 mV (switching, CI); model landing -264 mV against -288 mV
       (two-pad run)
     - CI; model bench, signoff sim
   * - R4
     - Crowbar charge read on shared stack rails picks up the other pad's load current when the
       pads switch in opposite directions.
     - medium
     - Per-pad stack pins with their own ammeters; charge integrated over each pad's own
       conduction window.
     - ``tests/test_measure.py`` (other pad's current reads zero); ``switching`` opposite case
     - test passes; crowbar at most 0.019 pC (ff_cold)
     - CI
   * - R5
     - Sampling the load at the source's bit centre reads false errors once the delay reaches
       12-13 ns, and silent realignment would hide skew.
     - high
     - Sample at VDDIO/2 at each load's own bit centre, from a latency measured on a preamble;
       print latency and skew.
     - ``tests/test_measure.py``, ``tests/test_post.py``; ``prbs``
     - 0 errors at every corner; latency 8.6-12.9 ns, skew -1.45 to +0.02 ns
     - CI
   * - R6
     - A strong-inversion bias loaded by both pads' starving gates settles in 175-530 ns at
       ss_cold, longer than the wake-up count.
     - high
     - Settling budgeted with the real load; HOLD taken from the measured worst plus 40 ns.
     - ``bias_start``; rows ``bias_start``, ``hold``
     - settling at most 172.1 ns (ss_hot, PD release), 140.2 ns at ss_cold; HOLD = 12 cycles;
       hold margin at least 124.2 ns (ss_hot)
     - CI
   * - R7
     - Starving drains kick the shared bias lines through Cgd by 70-250 mV, so each edge depends
       on the previous bit and the other pad.
     - medium
     - Cascoded starving mirrors; kick budgeted at 10 mV. The kick that remains comes from the
       mirrors' drains jumping when their switches close; three attempts are recorded with the
       pending row.
     - ``switching``: row ``bias_kick``; ``prbs``: ``skew_ns``
     - kick 22.8-79.7 mV (worst ff_cold, on VBP), over the 10 mV target (pending bias_kick)
     - CI
   * - R8
     - A PD pulse shorter than a clock can be missed by the synchroniser while the counter keeps
       its end value, so EN returns on a half-discharged bias.
     - high
     - PD clears every flop asynchronously; PD turns every bias node off within 5 ns; the count
       restarts on each release.
     - ``wake`` with PD pulses of 2, 5, 10 and 30 ns and a 100 ns train; ``seq_sim`` with pd and
       rdy pulses shorter than a clock cycle (0 failures)
     - wake at most 360.2 ns (ss_cold); hold margin at least 124.2 ns after every release, the 2 ns
       pulse included
     - CI
   * - R9
     - A constant-gm bias moves about 1.7 times the wrong way across the resistor corners, so the
       fast/slow edge ratio leaves no margin.
     - high
     - Weak-inversion core, whose current rises with temperature; the pad feedback sets the fast
       edge.
     - edge rows at every corner; ``bias_start``: ``i_ref_ua``
     - unit current tt 14.72 uA, ss_cold 10.26 uA, ff_cold 14.01 uA (1.5 units); fall 3.60-4.57
       ns, rise 3.54-5.81 ns over the corners
     - CI
   * - R10
     - With VCCD absent the cross-coupled enable and PD shifters settle by mismatch, so pads can
       drive while the core is down; a start-up tested only on a fast ramp can fail a slow one.
     - high
     - Safe shifters that force Y low without VCCD; start-up shown on 100 ns and 10 us ramps. The
       falling-VCCD trip stays open (pending ``safe_shifter_vccd_falling``).
     - ``bias_start``; ``ls_tb``; the power events print each pad's ENH and pin current while
       VCCD is under 1 V (``absent_enh_v``, ``absent_pad_ua``)
     - every event within 0.0021 % of the started current; the falling-VCCD trip 0-0.58 V
       (pending); in ``pe_vccd_dip0`` ENH stays at 3.0 V through 200 ns of VCCD at 0 V at ss_hot
       and ss_cold (3.8-5.1 uA at the pins), and through the 0.9 V dip at every corner (pending)
     - CI; make crossings; power events, signoff sim at four corners
   * - R11
     - A model that doubles the single-pad dI/dt ignores the two-pad loop and the shared bond's
       degeneration, and reads 10-50 % high.
     - medium
     - The model integrates the two-pad loop itself, each stack a gate-ramped current
       degenerated by its shared bond, then a resistor; the degeneration comes from single-pad
       runs with 10 nH and 0.1 nH bonds, read from the lag the bond adds to the edge (its lag in
       the model), not from the ramp's slope. Both slices load the bias lines in every single-pad
       run; a third run, both slices switching on their own bonds, gives the ramp of an edge both
       pads make.
     - row ``model_bounce``
     - worst 3.6 % (ss_hot), 1.7-2.2 % at the other corners
     - signoff sim, four corners (b6a7920)
   * - R12
     - A full check with every bench at every corner and faults rerun everywhere costs 75-165
       CPU-minutes.
     - medium
     - One run per switching case, faults on short benches.
     - CI wall time printed by ``make check``
     - 2078 s on 8 cores
     - CI
   * - R13
     - With PD low and the clock running, a VDDIO power-up or a VCCD dip enables both pads at
       once on an unsettled bias, and after a full VCCD loss EN is random.
     - high
     - ``supply_ok`` (RDYH = PDBH and VDDIO_Q above its trip) and ``ls_3v3_1v8`` make the
       output RDY, which clears wake_seq asynchronously like PD; the count of HOLD cycles
       starts once both are released. The monitor's comparator mirrors its two currents onto a
       node that reads good only when driven high, so a low or ramping supply reads bad.
     - ``pe_vddio_up``, ``pe_vccd_up``, ``pe_vddio_dip``, ``pe_vccd_dip09``, ``pe_vccd_dip0``
       with the sequencer's flops coming back in their worst state: rows ``hold_*``,
       ``bias_final_*``; ``supply_ok_tb``: row ``supply_power_up``
     - hold margin at least 108.8 ns (VDDIO ramp, ss_hot), every final current within 0.006 %
       of the started copy; RDYH first high at 2.48 V or above on ramps from 0 V
     - CI
   * - S2
     - Settling measured against the event's own final value passes a bias that never started
       after a slow ramp, because leakage settles at once.
     - high
     - Every event's final current is compared with a separately started copy (one include,
       ``benches/ref_bias.spice``), and settling is measured against that current.
     - row ``bias_final``; ``tests/test_post.py`` (never-started record)
     - every event's final current within 0.0021 % of the started copy (worst -0.0020 %, tt)
     - CI
   * - R14
     - The quiet rails ring at about 2 GHz with +-200-250 mV at ff_cold at every input edge, and
       VBN/VBP ride on it.
     - high
     - ``decap_q``: eight damped MIM sections, 14 pF behind 35 ohm. That alone left a common-mode
       ring of both rails (190 mV), driven by fast stack-domain edges beside quiet devices; the
       PG hold devices and DNB's driver are now slower (PG rises in about 1 ns, DNB falls in 0.3
       ns).
     - row ``quiet_rails`` (``switching``: ``quiet_mv``)
     - quiet rails at most 72.7 mV (ff_cold), 44.0 mV at tt
     - CI
   * - R15
     - Over 20 mismatch samples at tt the fall's sigma is 10.2 %, and at ss_cold two samples
       stall near 1.2 V for the rest of the bit because the hand-off to the fully-on main device
       has no margin.
     - high
     - Start device sized to finish the fall whatever the starving current, NG/NGM pre-charge,
       NGM source at 12 units on a strong-inversion l=2 unit, XFB matched by length. The bias's
       share of the spread (unit current sigma 10.4 % on VBN, 8.9 % on VBP) is not repaired:
       three recorded attempts halved it only by slowing the bias's settling to about 300 ns
       (design notes, Bias).
     - rows ``fall_margin``, ``rise_margin`` and ``fall_sigma`` at tt, ss_cold and ff_cold and the
       locked tt rows, 20 samples each; ``slice_tb`` with ``units=32`` for the slice's own
       mismatch; ``bias_lines_tb`` with 20 samples for the unit currents
     - with the rebuilt bias (R20), fall over 20 samples: tt 4.66-5.02 ns, ss_cold 4.82-5.44 ns,
       ff_cold 4.09-4.72 ns; rise 3.58-4.98 ns; the slice's own 3 sigma 1.2-1.7 % (block bench)
     - CI (1402138); block bench
   * - R16
     - The bias start-up overshoots to 2.0-5.5 times its final current after PD release and
       settles by a 150-250 ns decay; the hold margin at ff_cold is 14.7 ns.
     - high
     - Release the start-up before the core reaches its final current. Three attempts on the
       first bias failed (design notes, Bias); the rebuilt bias (R20, R27) lands each line on a
       replica of its level. Both lines are now judged: VBP settled 86 ns after VBN on the
       first bias, unseen while only VBN was probed. HOLD is 14 cycles.
     - rows ``bias_overshoot``, ``bias_settle_fast``, ``hold_target``; ``bias_start``, ``wake`` and
       the power events read both lines; ``bias_lines_tb`` for both lines
     - overshoot at most 9.7 % except 21.3 % at ff_cold (pending); settling at most 233.6 ns
       (ss_cold) against 150 ns (pending); hold margin at least 98.4 ns (ss_hot)
     - CI (1402138)
   * - R17
     - A down-shifter whose first stage pulls up through a g5v0d10v5 PMOS reads RDY = 1 at VCCD =
       0.9 V while RDYH = 0.
     - high
     - ``ls_3v3_1v8``: a thick NMOS pulls down from A against a 400 kohm poly pull-up and a
       low-threshold half latch, so nothing with a threshold above VCCD holds N; the output is
       NOR(Q, N), so with A low N blocks RDY's pull-up and a native NMOS pulls RDY down from a
       VCCD of about 0.2 V, whatever state the chain kept through a loss of the core.
     - rows ``rdy_stuck_*`` of the power events; ``ls_3v3_1v8_tb``: rows ``rdy_fall_low_core``,
       ``rdy_low_any_core``, ``rdy_low_core_return``
     - A falling at VCCD = 0.9 V to RDY low: 2.1-3.4 ns; RDY high while RDYH low: 0 ns in every
       event at every corner; RDY at least 0.238 V under VCCD/2 on core returns of 20 ns-10 us
     - CI
   * - R18
     - Waiting for RDY adds about 70 ns, so HOLD = 19 puts wake-up at 512-532 ns.
     - high
     - supply_ok's divider is compensated by MIM capacitors, so its tap is right as soon as
       PD releases it (0.4815 of the supply 1 ns after release, ss_hot), and its comparator
       node carries 2.5 fF: PD release to RDY about 30 ns at most. HOLD stays 17 (R18's
       limit). Its one-device load forms with XMC's current, so the release is no faster than
       the comparator's own decision: at ss_cold, 5 % over the trip, 30.02 ns (pending
       ``rdy_time``).
     - row ``rdy_time`` (``wake``: ``rdy_ns``); ``supply_ok_tb``
     - PD release to RDY 6.0-22.0 ns at tt, ss_hot and ff_cold; 28.3-30.02 ns at ss_cold
       (pending ``rdy_time``); wake-up at most 441.8 ns (ss_cold), HOLD = 17
     - CI (ed679eb)
   * - R19
     - The quiet rails' own ring moves them apart by up to 200 mV under the first edges, so RDY
       can fall mid-edge on a ramp that stops just above the trip.
     - high
     - Rising trip 2.43-2.85 V, hysteresis 235-307 mV (falling trip 2.13-2.57 V), RDYH's fall
       deglitched by an RC on gate oxide and a Schmitt trigger (33-47 ns from the comparator's
       low reading), its rise undelayed.
     - ``pe_trip_stop`` (the ramp stops 10 mV above where RDYH rose in the same run): row
       ``rdy_hold_trip_stop``; ``supply_ok_tb``: rows ``supply_trip_rise``,
       ``supply_trip_fall``, ``supply_hysteresis``, ``supply_deglitch``
     - no RDY fall after the enable at any corner, stopped at 2.52-2.91 V; quiet rails at least
       2.50-2.78 V apart with both pads switching
     - CI (ed679eb)

   * - R20
     - The shared bias's unit current has a sigma of 10.4 % (VBN) and 8.9 % (VBP), which spreads
       the fall to 4.02-5.84 ns at ss_cold; to keep every sample under 7 ns the fall was made
       fast, 3.60 ns at ff_cold, and the two-pad bounce rose to +258/-288 mV.
     - high
     - The bias rebuilt (design notes, Bias, attempts 4 and 5): a strong-inversion PMOS mirror,
       a VBP leg through its own long NMOS mirror, line units at l=3, and a start-up that lands
       NB, VBN and VBP on replicas of their own levels. The unit current's sigma is 3.7 % (VBN)
       and 4.2 % (VBP), not the 2 % target (pending ``bias_unit_sigma``). The fast corner then
       slowed and the edges centred in the slice (design notes, Damped landing and centred
       edges).
     - rows ``fall_fast``, ``fall_margin``, ``rise_margin``, ``fall_sigma``,
       ``bounce_target_pos``, ``bounce_target_neg``; ``bias_lines_tb`` over 20 samples
     - fall at ff_cold 4.28 ns; fall over 20 samples 4.66-5.02 ns (tt), 4.82-5.44 ns (ss_cold),
       4.09-4.72 ns (ff_cold); sigma over mean of the sample means 1.07, 2.01 and 2.04 % (target
       2 %, pending); bounce +193/-177 mV at ff_cold; unit-current sigma 3.7/4.2 % at tt
     - CI (1402138); block bench, signoff sim
   * - R21
     - The landing is underdamped: NGM is released as the load passes about 1 V, the stack falls
       to about 26 ohm, the current reverses to -12 mA, the negative bounce (-283 mV) sets the
       row and the load undershoots to -0.35 V.
     - high
     - A narrow main device (w=60) held about 1.6 V above threshold on its plateau (XFB l=3),
       whose triode resistance below about 1 V of pad is high, so that the current lands with
       the load; a longer start device and a later NGM release (XFP w=32). The low level's
       resistance rises to 20-41 ohm (was 9-17 ohm): the final resistance is not reached after
       the landing, since held-back fingers need a discharge path from the pre-driver
       (design notes).
     - ``switching``: ``undershoot_v`` (row ``undershoot`` at every corner), ``didt_land``,
       ``bounce_neg_mv``
     - undershoot at least -0.178 V (ff_cold); negative bounce 177 mV; settling at most 4.68 ns
     - CI (1402138)
   * - R22
     - The drawn slice carries the pad's 31 mA peak on 1.0 um of met2 and met3 and a 2.1 um met1
       rail, each source strip reaching the rail through 0.23 um of met1; the extraction is
       capacitance only, so nothing sees the path's resistance or its current density.
     - medium
     - Straps sized by the kit's electromigration figures (techlef, Tj = 90 C), the peak held to
       the RMS figure: PAD's track 5.2 um of met2 and its trunk 2.2 um of met3, the VSSIO rail
       5.2 um of met1, met2 along every pull-down strip; the pull-up's PAD and VDDIO straps 2.2 um
       of met3 with met2 along its strips (design notes, The pad's current path).
     - DRC and LVS of ``signoff/pdslice.toml`` and ``signoff/pullup.toml`` (CI);
       ``benches/blocks/slice_straps.sp``, the straps' resistance lumped in series with PAD and
       VSSIO (outside CI)
     - PAD 0.96 ohm and VSSIO 0.87 ohm end to end in the slice, 0.57 ohm each strap in the
       pull-up; with the slice's straps lumped the fall is 1.3-1.5 % longer (4.92 against 4.85 ns
       at ff_cold) and its peak current 1-2 % lower
     - ``signoff sim benches/blocks/drawn.toml slice_straps`` and ``slice``, each corner once
   * - R24
     - The data-dependent jitter is 1.82 ns at ss_cold, 1.30 ns of it a fixed difference between
       the fall's and the rise's delays.
     - medium
     - The fall's NG/NGM pre-charge fed faster (XKP w=2 l=0.5) and its interlock freed sooner
       (XSLN l=2, XPLH w=8); the rise delayed by a 0.25 pF MIM from VDDIO to PG, whose delay
       scales with |Vtp| over the unit current.
     - ``prbs``: ``skew_ns`` at every corner; ``model``: ``ddj_ns`` (row ``ddj_slow`` at ss_hot and
       ss_cold, and the stretch row)
     - prbs rise-minus-fall +0.71 to +0.77 ns (ss_cold), +0.69 to +0.71 ns (ss_hot), -0.08 to
       -0.02 ns (ff_cold); DDJ 1.19 ns (ss_cold, pending ``ddj_slow``), 0.94 ns (ss_hot)
     - CI (ed679eb)
   * - R25
     - The datasheet copies the sign-off table's "met on the schematic" beside rows whose source
       it gives as extracted.
     - low
     - The status says met, missed or not measured; the source column is read from each bench's
       netlists in the run (``cells.spice``), extracted naming the drawn cells found there.
     - ``tests/test_datasheet.py``
     - every test passes (CI); ``doc/datasheet.md`` generated from the CI run of 1402138
     - CI (1402138)
   * - R26
     - CI takes 2184 s on 8 cores against the plan's 30 min.
     - medium
     - wake's releases 600 ns apart and a 0.5 ns step limit, switching's pattern from 40 ns,
       pe_trip_stop 600 ns past the stop, the longest benches first. The rebuilt bias made every
       run longer, and the target is not met (pending ``ci_time``).
     - the wall time that ``make check`` prints
     - 3393 s on a machine that ran other simulations beside it; 2414 s for the same benches on an idle machine earlier that day
     - CI (1402138)
   * - R27
     - Decoupling alone cannot give kick <= 10 mV, settling <= 150 ns and idle <= 70 uA
       together: each edge puts about 0.13 pC into a line.
     - high
     - The release charge is now supplied by followers that land each line on a replica of its
       level and turn off (a start-up flag, a second flag for the lines); the kick charge is
       not cut at the mirrors, and the l=3 units carry more of it (pending ``bias_kick``).
     - ``bias_lines_tb`` (release and 2 ns PD pulse, both lines); rows ``bias_kick``,
       ``bias_settle_fast``, ``bias_overshoot``, ``idle_target``; the locked 300 ns row of the drawn
       bias comes with its layout
     - kick 48.6-105.8 mV; settling at most 233.6 ns (both lines, bias_start); overshoot at most
       21.3 % (ff_cold); idle 68.8 uA at tt; bias_lines_tb 182-276 ns (four corners)
     - CI (1402138); block bench, signoff sim
   * - R28
     - Damping and a 15 mA/ns budget both allow more than 220 mV: the circuit gives 19.1 mV of
       bounce per mA/ns of each pad's slope.
     - high
     - The budget in slope, measured: ``switching`` prints each pad's peak dI/dt on the ramp and
       on the landing (a derivative smoothed over 0.2 ns, with known-answer tests).
     - rows ``didt_ramp``, ``didt_land`` (<= 11 mA/ns at ff_cold); the model's known-answer case
       (27 mA into 24.5 ohm descends at 12.0 mA/ns)
     - 9.65 mA/ns on the ramp, 8.85 mA/ns on the landing (ff_cold)
     - CI (1402138)
   * - R31
     - A model that lands on one resistance fitted on the low pad reads a damped landing about
       34 % high.
     - medium
     - The model follows the single pad's V/I through the landing and takes the final resistance
       only after its current reverses; each stack ramps as the bare run's own current.
     - ``model``: ``bounce_error_pct`` on each sign at every corner; known-answer cases of a
       two-stage landing and of the 12.0 mA/ns descent (``tests/test_model.py``)
     - worst error +10.7 % (ff_cold, positive sign), at most 6.5 % elsewhere
     - CI (1402138)
   * - R32
     - Mirror mismatch put the monitor's rising trip over 3.0 V on ss_cold parts.
     - high
     - No mirror: XMC against one long PMOS.
     - ``supply_trip_tb``, ``rdy_power_up``
     - 2.92 V, mean plus 3 sigma
     - signoff sim
   * - R33
     - Two l=20 load PMOS in series formed late, so a supply rising fast then slowly read good at 1.94 V (tt).
     - high
     - One w=0.42 l=20 load, no middle node.
     - ``supply_ok_tb`` (``supply_power_up``, ``supply_release_in_band``), ``pe_trip_stop``
     - first good 2.50 V; RDYH at 2.549 V (tt)
     - signoff sim
