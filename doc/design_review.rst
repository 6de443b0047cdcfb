Design review of the plan
=========================

The plan was reviewed twice before and during the first circuits, by working concrete cases
through it by hand. Each fault that held is listed below with its severity, the fix, and the
test or run that covers it. Cases 1-12 come from the first review, cases 13-14 from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the whole pre-driver on the quiet rails, turning a stack off returns its gate charge
       through both the quiet and the stack bonds, bouncing both grounds by 0.3-0.8 V at ff_cold
       and lifting VDDIO above a PG held at VDDIO_Q.
     - high
     - Strong turn-off and hold devices of each stack's gates sit on that stack's rail; only the
       starved turn-on paths and the logic are quiet.
     - ``switching``: ``quiet_mv``, ``bounce_fall_mv``, ``bounce_rise_mv``
   * - 2
     - A feedback pair with its source on VSSIO senses the pad through the ground bond, so more
       dI/dt releases the main gate further: positive feedback.
     - high
     - The pair senses PAD against VSSIO_Q.
     - slice block bench at ff_cold with 1 pH and 10 nH bonds (peak dI/dt ratio)
   * - 3
     - The bounce budget covered only the current's rise; the landing on a fully-on main NMOS is
       underdamped and bounces the other way.
     - high
     - Bounce budgeted on both signs and on the landing.
     - ``switching``: ``bounce_pos_mv``, ``bounce_neg_mv``
   * - 4
     - Crowbar charge read on shared stack rails picks up the other pad's load current when the
       pads switch in opposite directions.
     - medium
     - Per-pad stack pins with their own ammeters; charge integrated over each pad's own
       conduction window.
     - ``tests/test_measure.py`` (other pad's current reads zero); ``switching`` opposite case
   * - 5
     - Sampling the load at the source's bit centre reads false errors once the delay reaches
       12-13 ns, and silent realignment would hide skew.
     - high
     - Sample at VDDIO/2 at each load's own bit centre, from a latency measured on a preamble;
       print latency and skew.
     - ``tests/test_measure.py``, ``tests/test_post.py``; ``prbs``
   * - 6
     - A strong-inversion bias loaded by both pads' starving gates settles in 175-530 ns at
       ss_cold, longer than the wake-up count.
     - high
     - Settling budgeted with the real load; HOLD taken from the measured worst plus 40 ns.
     - ``bias_start``; rows ``bias_start``, ``hold``
   * - 7
     - Starving drains kick the shared bias lines through Cgd by 70-250 mV, so each edge depends
       on the previous bit and the other pad.
     - medium
     - Cascoded starving mirrors; kick budgeted at 10 mV.
     - ``switching``: ``kick_mv``; ``prbs``: ``skew_ns``
   * - 8
     - A PD pulse shorter than a clock can be missed by the synchroniser while the counter keeps
       its end value, so EN returns on a half-discharged bias.
     - high
     - PD clears every flop asynchronously; PD turns every bias node off within 5 ns; the count
       restarts on each release.
     - ``wake`` with PD pulses of 2, 5, 10 and 30 ns and a 100 ns train
   * - 9
     - A constant-gm bias moves about 1.7 times the wrong way across the resistor corners, so the
       fast/slow edge ratio leaves no margin.
     - high
     - Weak-inversion core, whose current rises with temperature; the pad feedback sets the fast
       edge.
     - edge rows at every corner; ``bias_start``: ``i_ref_ua``
   * - 10
     - With VCCD absent the cross-coupled enable and PD shifters settle by mismatch, so pads can
       drive while the core is down; a start-up tested only on a fast ramp can fail a slow one.
     - high
     - Safe shifters that force Y low without VCCD; start-up shown on 100 ns and 10 us ramps.
     - ``bias_start``; block bench ``ls_tb``
   * - 11
     - A model that doubles the single-pad dI/dt ignores the two-pad loop and the shared bond's
       degeneration, and reads 10-50 % high.
     - medium
     - The model integrates the two-pad loop itself.
     - row ``model_bounce`` (model not built yet)
   * - 12
     - A full check with every bench at every corner and faults rerun everywhere costs 75-165
       CPU-minutes.
     - medium
     - One run per switching case, faults on short benches.
     - CI wall time printed by ``make check``
   * - 13
     - With PD low and the clock running, a VDDIO power-up or a VCCD dip enables both pads at
       once on an unsettled bias, and after a full VCCD loss EN is random; no bench covers it.
     - high
     - A supply-ready signal, low until VCCD and VDDIO are both valid, must clear wake_seq as
       PD does; the wake bench must add both power-up orders and a VCCD dip. Not built yet.
     - pending row ``supply_ready``
   * - 14
     - Settling measured against the event's own final value passes a bias that never started
       after a slow ramp, because leakage settles at once.
     - high
     - Every event's final current is compared with a separately started copy, and settling is
       measured against that current.
     - row ``bias_final``; ``tests/test_post.py`` (never-started record)
