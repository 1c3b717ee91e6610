# ERDON review table

The project's own record of the design review (Design review of the ERDON plan, 2026-12-24,
findings F1-F12) and of the second review's cases: for each, the test or run that answers it and
its result.  A figure names its run; "pending" rows stand in `signoff/pending` with their reason.
Runs: `signoff sim signoff/erdon.toml BENCH --corner C` on the schematic, 2026-12-24, unless named
otherwise; CI's `signoff run` repeats every one of them.

| id | finding | test or run | result |
|---|---|---|---|
| F1 | far bitline floats in a write | write_driver holds the high side with a PMOS (1 um); row `far_bitline` (column.far_bl_drop_mv at most 100 mV, every corner) | see the README's results table (column bench); PMOS hold in place |
| F2 | the floating rail rises as cells flip | boost before wordline (control windows BOOST P(5,12), WL P(7,11)); C_F 1.6 pF on the rail; row `rail_rise` (column.rail_rise_pct at most 25 % at ss_cold, sf_cold); V_low in the blm bench is the highest level of the low bitline while WL is high, in a 16-bit write | **pending**: the rise is tens of mV, as large as the locked code's assist (development decks: 45 mV on the replica rail at code 0, tt); see the design notes |
| F3 | the +100 mV tap used as a current sink | the replica bitline is pulled to TAP with RWL low, then FOOTR opens and BOOSTR couples it down; TAP decoupling 6.8 pF, Thevenin 1.9 kohm; row `tap_error` (cal.tap_err_mv at most 5 mV) | **pending**: 8.4 mV at tt, 9.6 mV at sf_cold, 8.6 mV at ff_hot, 9.4 mV at fs_hot (cal bench) |
| F4 | no row checks calibration's outcome | rows `cal_flag` (every corner) and `cal_code_sf` (at most 6 at sf_cold); FSM bench cases with each detector stuck at 0 and at 1 (all must flag); the FSM now passes a step only when the two detectors disagree | FSM bench 25 passed, 0 failed (`make fsm`); cal bench: flag 0 at tt, sf_cold, ff_hot, fs_hot (code 7 at fs_hot: no guard code left there); planted stuck-detector fault: **pending** (not yet planted) |
| F5 | a code locked at 1.32 V/70 C used at 1.14 V/0 C | drift bench | **not built yet** (pending `drift_bench`) |
| F6 | the replica's trial was not the array's write | the control runs the replica's requests through the array's own write windows (cells/control.spice); row `wl_window` (cal.wl_window_err_pct at most 10 %) | met: 1.1 % tt, 5.9 % sf_cold, 0.8 % ff_hot, 6.8 % fs_hot (cal bench; ss_cold in CI) |
| F7 | a reset during a write tears the row | reset bench: RST_N during BOOST, before WL, after WL and during calibration, a write attempted while calibrating; rows `reset_rows` and `reset_recal` (tt) | see the README's results table (reset bench) |
| F8 | no path for a cell that never flips | the flip sweep runs to -VDD/2 and a complete sweep with no flip gives its bound; the extractor fails a truncated log | extractor tests "complete log, no flip" and "truncated log" pass (`make blm-test`) |
| F9 | BLM mu/sigma bounded by sigma(V_flip) | 200-seed flip-point Monte Carlo of one cell at every corner (bench flip); rows `flip_sigma0`, `flip_sigma1` (at most 22 mV at ss_cold, sf_cold) | met: 14.6/16.2 mV at sf_cold, 14.2/15.7 mV at ss_cold (design notes). The kit's pfet mismatch is 22 mV at 0.42/0.15, not 107 mV (measured, design notes) |
| F10 | dV window across corners | nbl bench at ff_hot (row `nbl_rail`) and at sf_cold (row `nbl_depth_sf`, at most -160 mV) | ff_hot -194.9 mV (met, at least -250); sf_cold in CI |
| F11 | model_code against the replica's tolerance | model bench at every corner; decision margin | **not built yet** (pending `model`, `cal:decision_margin`) |
| F12 | CI budget | CPU time of each bench's run; CI's whole time | see the README (bench CPU times) and the closing note |

## Second review (cases found by reading, 2026-12-24)

| case | finding | what was done | result |
|---|---|---|---|
| 1 | the macro pattern passes a decoder that aliases rows | the pattern writes the whole checkerboard, then reads and inverts every row ascending, then descending, then reads every row (scripts/gen_bench.py); every mismatch counts in `errors` | held; fixed in the bench |
| 2 | the lower of two write directions inflates BLM mu/sigma | blm_mv is direction 0 in every sample; blm1_mv (direction 1) is held to the same limits in rows `blm1_mu_sigma` and `blm1_mean`; blm_min_mv (the lower) keeps a mean row `blm_min_mean` | held; fixed in the extractor and the rows |
