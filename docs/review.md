# ERDON review table

The project's own record of the design review (Design review of the ERDON plan, 2026-12-24,
findings F1-F12) and of the second review's cases: for each, the test or run that answers it and
its result.  A figure names its run; "pending" rows stand in `signoff/pending` with their reason.
Runs: CI-1 and sim-2, as the README's results table names them (2026-12-24, schematic); CI's
`signoff run` repeats every one of them.

| id | finding | test or run | result |
|---|---|---|---|
| F1 | far bitline floats in a write | write_driver holds the high side with a PMOS (1 um); row `far_bitline` (column.far_bl_drop_mv at most 100 mV, every corner) | **pending**: 85, 63, 51 mV at tt, ss_cold, sf_cold; 113 and 111 mV at fs_hot and ff_hot (column bench, CI-1 of the README) |
| F2 | the floating rail rises as cells flip | boost before wordline (control windows BOOST P(5,12), WL P(7,11)); C_F 1.6 pF on the rail; row `rail_rise` (column.rail_rise_pct at most 25 % at ss_cold, sf_cold); V_low in the blm bench is the highest level of the low bitline while WL is high, in a 16-bit write | **pending**: 56 mV (289 %) at ss_cold, 64 mV (392 %) at sf_cold at the locked code 1 (column bench, CI-1); the low bitline stays above ground (+30 to +39 mV, blm bench); see the design notes |
| F3 | the +100 mV tap used as a current sink | the replica bitline is pulled to TAP with RWL low, then FOOTR opens and BOOSTR couples it down; TAP decoupling 6.8 pF, Thevenin 1.9 kohm; row `tap_error` (cal.tap_err_mv at most 5 mV) | **pending**: 8.4, 8.1, 9.5, 9.4, 8.6 mV at tt, ss_cold, sf_cold, fs_hot, ff_hot (cal bench, CI-1) |
| F4 | no row checks calibration's outcome | rows `cal_flag` (every corner) and `cal_code_sf` (at most 6 at sf_cold); FSM bench cases with each detector stuck at 0 and at 1 (all must flag); the FSM now passes a step only when the two detectors disagree | FSM bench 25 passed, 0 failed (`make fsm`); cal bench (CI-1): flag 0 at every corner, code 1, 1, 1, 7, 3 at tt, ss_cold, sf_cold, fs_hot, ff_hot (no guard code left at fs_hot); planted fault `tests/faults/stuck_all0.patch` (ALL0 stuck at 0) must fail `cal_flag`: see CI-1's faults check |
| F5 | a code locked at 1.32 V/70 C used at 1.14 V/0 C | drift bench | **not built yet** (pending `drift_bench`) |
| F6 | the replica's trial was not the array's write | the control runs the replica's requests through the array's own write windows (cells/control.spice); row `wl_window` (cal.wl_window_err_pct at most 10 %) | met: 3.5, 0.7, 6.4, 1.9, 0.7 % at tt, ss_cold, sf_cold, fs_hot, ff_hot (cal bench, CI-1) |
| F7 | a reset during a write tears the row | reset bench: RST_N during BOOST, before WL, after WL and during calibration, a write attempted while calibrating; rows `reset_rows` and `reset_recal` (tt) | met: 0 torn rows, row 0 intact, calibration locked again (reset bench, tt, CI-1) |
| F8 | no path for a cell that never flips | the flip sweep runs to -VDD/2 and a complete sweep with no flip gives its bound; the extractor fails a truncated log | extractor tests "complete log, no flip" and "truncated log" pass (`make blm-test`) |
| F9 | BLM mu/sigma bounded by sigma(V_flip) | 200-seed flip-point Monte Carlo of one cell at every corner (bench flip); rows `flip_sigma0`, `flip_sigma1` (at most 22 mV at ss_cold, sf_cold) | met: 14.6/16.2 mV at sf_cold, 14.2/15.7 mV at ss_cold, 13.9 mV at fs 1.14 V (flip bench, CI-1). The kit's pfet mismatch is 22 mV at 0.42/0.15, not 107 mV (measured, design notes) |
| F10 | dV window across corners | nbl bench at ff_hot (row `nbl_rail`) and at sf_cold (row `nbl_depth_sf`, at most -160 mV) | ff_hot -194.9 mV, 0 flips (met); sf_cold -154.1 mV: **pending** against the -160 mV budget (nbl bench, CI-1) |
| F11 | model_code against the replica's tolerance | model bench at every corner; decision margin | **not built yet** (pending `model`, `cal_decision_margin`); seen meanwhile: the same cal deck at ss_cold locked code 1 in one ngspice run and code 2 in the next (design notes, open questions) |
| F12 | CI budget | CPU time of each bench's run; CI's whole time | bench CPU times in the README; CI-1 took 83 min on 8 cores (353 CPU-min; the specification's rows 79 min of it) (budget 60 min, limit 120): **over the 60 min budget**; the macro-sized transients (about 30 min each, 3.3 GB each) are the long pole |

## Second review (cases found by reading, 2026-12-24)

| case | finding | what was done | result |
|---|---|---|---|
| 1 | the macro pattern passes a decoder that aliases rows | the pattern writes the whole checkerboard, then reads and inverts every row ascending, then descending, then reads every row (scripts/gen_bench.py); every mismatch counts in `errors` | held; fixed in the bench |
| 2 | the lower of two write directions inflates BLM mu/sigma | blm_mv is direction 0 in every sample; blm1_mv (direction 1) is held to the same limits in rows `blm1_mu_sigma` and `blm1_mean`; blm_min_mv (the lower) keeps a mean row `blm_min_mean` | held; fixed in the extractor and the rows |
