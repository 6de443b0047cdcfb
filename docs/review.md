# Review findings and the runs that answer them

Each finding of the design review of the plan (R1-R12, see the design review in
`doc/design_review.rst`) with the test or run that answers it and its last figure. "CI" is
`make check` on a clean clone of commit 47077d3 (`signoff run signoff/leoquietpad.toml`,
schematic netlists, 2026-12-21); "block bench" is `signoff sim` of a deck in `benches/blocks/` on the same day.

| # | test or run | last figure | run |
|---|---|---|---|
| R1 | `switching` prints `quiet_mv` and the bounce of bits where every switching pad falls (`bounce_fall_mv`) or rises (`bounce_rise_mv`) | ff_cold: falling 242.4 mV, rising 87.2 mV; quiet rails 244-249 mV, over the 100 mV target | CI |
| R2 | slice block bench at ff_cold with the pad and VSSIO bonds at 1 pH and at 10 nH | peak fall dI/dt 24.1 mA/ns with 1 pH, 13.8 mA/ns with 10 nH (ratio 0.57): the bond degenerates the ramp, with no sign of positive feedback | block bench `slice_tb`, `--at lbond=1p,10n` |
| R3 | `switching` prints `bounce_pos_mv` and `bounce_neg_mv`; the model's landing case is not written (model not built) | ff_cold: +186.2 mV, -242.4 mV | CI |
| R4 | `tests/test_measure.py::test_crowbar_other_pad_current_reads_zero`; `switching` opposite case | test passes; crowbar at most 0.061 pC (ff_cold) | CI |
| R5 | `tests/test_measure.py` bit-error cases (delayed clean record 0, one flipped bit 1, stuck pad all); `prbs` prints `latency_ns`, `skew_ns` | 0 errors at every corner; latency 9.9-13.4 ns, skew -0.76 to +2.71 ns (ss_hot) | CI |
| R6 | `bias_start` with both pre-drivers' load; `hold` row | settling 182.7 ns worst (ss_hot, PD release), 155.4 ns at ss_cold; HOLD = 12 cycles; hold margin at least 14.7 ns (ff_cold) | CI |
| R7 | `switching` prints `kick_mv`; `prbs` prints `skew_ns` | kick 20-44 mV, over the 10 mV budget (pending `quiet_budget`); skew up to 2.71 ns (ss_hot) | CI |
| R8 | `wake` with PD pulses of 2, 5, 10 and 30 ns and a 100 ns train; bias PD-to-off time in its block bench; `seq_sim` not built | wake at most 319.5 ns, hold margin at least 14.66 ns after every release; off in 1.9-3.0 ns | CI; block bench `bias_tb` |
| R9 | every edge row at every corner; reference current of the bias in `bias_start` (`i_ref_ua`, 1.5 unit sinks) | tt 14.72 uA, ss_cold 10.26 uA, ff_cold 14.01 uA; fall 4.71-6.37 ns, rise 3.58-5.78 ns over the corners | CI |
| R10 | `bias_start` events with VDDIO_Q ramps of 100 ns and 10 us and VCCD absent then rising; block bench `ls_tb` | every event ends within 0.003 % of the started current; Y of the safe shifter stays low with VCCD absent; falling VCCD trips only at 0-0.58 V (pending `safe_shifter_vccd_falling`) | CI; block bench `ls_tb` |
| R11 | `model_bounce` | not built (pending `model`) | - |
| R12 | wall time printed by `make check` | 329 s on 8 cores | CI |
