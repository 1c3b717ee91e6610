# ERDON

ERDON is a 256-bit (16 rows x 16 bits) 6T SRAM macro in SKY130 for the always-on domain of a
power-management chip: it holds the sequencer configuration and fault logs at 1.14-1.32 V and
0-70 C, one access of a full 16-bit row per 20 MHz cycle.  Its writes are helped by a negative
bitline (NBL): the write drivers' shared low rail is coupled below ground by a 3-bit bank of MIM
capacitors, and the bank's code is found at start-up by a calibration FSM that writes a replica
column of eight cells from a +100 mV tap.  The result is judged by bit-line margin (BLM), the
flip bitline voltage minus the assisted bitline low level.

Everything is hand-written SPICE on the kit's devices (`cells/`), plain ngspice benches
(`benches/`), SystemVerilog for the FSM (`rtl/`, `tb/`) and Python for the BLM extractor (`blm/`).
The design notes (`docs/notes.md`) keep every sizing measurement and design failure; the review
table (`docs/review.md`) answers each review finding.

## Block diagram

```
  A[3:0] EN WE D[15:0] CLK RST_N
     |    |  |    |     |    |
  +--v----v--v----v-----v-+  |         +-------------------------------+
  | control               |  |         | replica_column                |
  | input registers,      |<-+-------->| 8 cells on RWL, 8 write       |
  | RC self-timed chain:  | erdon_cal  | drivers, half bank, detectors |
  | PCHB WEN FOOT BOOST   | (FSM on    | ALL0/ALL1, rep_divider (TAP)  |
  | WLEN SAE, CODE_MAIN   |  CLK fall) +-------------------------------+
  +--+--------------+-----+            outputs CAL_DONE CAL_FLAG CODE[2:0]
     | WLEN, A      | PCHB WEN SAE FOOT BOOST CODE_MAIN
  +--v-----------+  |
  | row_decoder  |  |   16 x column: 16 bitcells, precharge, write_driver, sense_amp -> Q
  | NAND2/NAND3, +--+-->  column 15 = column_core = column + nbl_bank (footer, C_F, 1/2/4 units)
  | WL drivers   |        NBL rail shared by all 16 columns; wireload beside each column
  +--------------+
```

## Results

Every figure names its run.  "sim" means `signoff sim signoff/erdon.toml BENCH --corner C` on the
schematic on 2026-12-24; "CI" means the sign-off run of `.ci/run`, whose report
(build/signoff/erdon/report.json) holds every figure.  Unmet rows are listed in `signoff/pending`.

Runs: **CI-1** is the whole of `.ci/run` on a clean clone with `../shared` beside it, 05:36-07:00
UTC on 2026-12-24, 83 min on 8 cores (commit "Read windows two half-units apart ...").  Its
verdict was SIGNOFF FAIL: its macro and column decks also timed the read access of bits whose
previous read was unchecked (the first read, and row 15 after an unchecked row in the cut-down
columns), found those not toggling, and so voided their runs (pattern_macro, pattern_column,
read_access, power, far_bitline and rail_rise unmeasured; their other figures were printed and
are given below), and nbl_depth_sf was not yet listed.  **sim-2** is `signoff sim` of the macro
(tt, 1.2 and 1.0 V) and the column (every corner) with the access timed only where Q must
toggle (the next commit), which is what CI now runs.

| row (specification or project) | limit | result | corner(s) | run |
|---|---|---|---|---|
| pattern_macro: 256 bits, 20 MHz, after calibration | 0 errors | **0 errors**; calibration 6 cycles, code 1 | tt | sim-2 (CI-1: 0 errors) |
| power, alternating write and read | at most 60 uW | **52.6 uW** | tt | sim-2, CI-1 |
| read access (whole macro, schematic) | - | 5.56 ns | tt | sim-2 |
| pattern_column: critical column and row | 0 errors | **0 errors** at all five corners | every | sim-2, CI-1 |
| read_access | at most 10 ns | 13.5 ns: **missed** (0 errors) | ss_cold | sim-2 |
| blm_mu_sigma, blm_mean (write 0, 200 dies) | mu/sigma at least 6 | **15.1** (mean 215.4 mV, sigma 14.3 mV); **21.3** (311.8, 14.6) | ss_cold; sf_cold | CI-1 |
| blm1 (write 1, project rows) | mu/sigma at least 6 | 13.7 (215.4, 15.7); 19.2 (312.0, 16.3) | ss_cold; sf_cold | CI-1 |
| blm_min mean (the lower, project row) | above 0 | 209.3 mV; 305.3 mV | ss_cold; sf_cold | CI-1 |
| rsnm_mu_sigma, rsnm_mean (200 dies) | mu/sigma at least 6 | worst **41.4** (mean 253.1 mV) at sf_cold 1.14 V; all between 41 and 66 | every, 1.14 and 1.32 V | CI-1 |
| nbl_rail | at least -250 mV | **-194.9 mV** | ff_hot | CI-1 |
| nbl_disturb | 0 cells | **0** | ff_hot | CI-1 |
| cal_cycles | at most 40 | 6 tt, 6 ss_cold, 5 sf_cold, 18 fs_hot, 11 ff_hot | every | CI-1 |
| cal code, flag (project rows) | flag 0; code at most 6 at sf_cold | code 1, 1, 1, 7, 3 (tt, ss_cold, sf_cold, fs_hot, ff_hot); flag 0 everywhere | every | CI-1 |
| tap_error (F3, project row) | at most 5 mV | 8.4, 8.1, 9.5, 9.4, 8.6 mV: **missed** | every | CI-1 |
| wl_window (F6, project row) | at most 10 % | 3.5, 0.7, 6.4, 1.9, 0.7 % | every | CI-1 |
| far_bitline (F1, project row) | at most 100 mV | 85, 63, 51, 113, 111 mV: **missed** at fs_hot and ff_hot | every | CI-1 |
| rail_rise (F2, project row) | at most 25 % | 289 % ss_cold, 392 % sf_cold (56, 64 mV): **missed** | ss_cold, sf_cold | CI-1 |
| nbl_depth_sf (F10, project row) | at most -160 mV | -154.1 mV: **missed** | sf_cold | CI-1 |
| reset (F7, project rows) | 0 torn rows; recalibrates | 0 torn rows, recalibrated | tt | CI-1 |
| flip-point sigma (F9, project rows, 200 dies) | at most 22 mV | 14.2/15.7 mV ss_cold, 14.6/16.2 mV sf_cold, 13.9 mV fs at 1.14 V | as listed | CI-1 |
| FSM RTL bench | 0 failures | 25 passed, 0 failed | - | CI-1 |
| pattern_1v0 (stretch) | 0 errors at 1.0 V | **0 errors**, access 14.1 ns, 45.2 uW | tt, 1.0 V | sim-2 |
| standby_leakage (stretch) | at most 0.5 uA | 1.57 uA: **missed** | ff_hot | CI-1 |
| model_code, model_access | - | not built yet | - | - |

In this kit the process corner `sf` has the fast nfet and the slow pfet (measured; design notes), so
`sf_cold` is the easiest die to write and `fs` the hardest: the project adds rows at fs, 1.14 V.
Every die of the 400 BLM samples locked code 1; the assisted low bitline sits above ground
(+30 mV ss_cold, +39 mV sf_cold) because the flipping cells lift the floating rail (F2).

Bench CPU time (one run, one core, this machine): macro 31 min (tt; 1.0 V likewise), column
about 22 min a corner, reset about 25 min, cal 3-4 min a corner, nbl 2.5 min, leak 10 s, blm
about 16 s a die, snm and flip about 1.5 s a die, fsm 25 s (first build).

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind (chip: ngspice, Yosys,
Verilator, the SKY130 kit under `$PDK_ROOT` and the `signoff` tool on PATH); each installs what
else it needs (pytest) first:

    make macro     # the main job: calibration, then the pattern through all 256 bits at tt
    make test      # unit tests, FSM bench, netlist checks, the whole sign-off, the pending list

Other targets: `make blm` (BLM Monte Carlo, 200 dies at sf_cold, and its statistics), `make cal`
(calibration on transistors: code, cycles, TAP error), `make fsm` (the FSM's RTL bench),
`make cal-netlist` (resynthesise the FSM and regenerate `cells/erdon_cal.spice`).  `make pex` and
`make model-check` are not built yet and say so.

## Sign-off

The project needs the `signoff` tool: `signoff run signoff/erdon.toml` judges every row of the
specification (the locked `signoff/erdon.limits.toml`) and the project's own rows over the corners
and mismatch; only a last line of **SIGNOFF PASS** is signed off.  SIGNOFF OPEN means that all
that failed is on the pending list, `signoff/pending`, which CI prints.

## Layout of the repository

- `cells/`: one block a file (bitcell, precharge, write_driver, sense_amp, column, nbl_bank,
  column_core, wireload, row_decoder, rep_divider, replica_column, control, erdon_cal (generated
  by `scripts/gen_cal_spice.py`), erdon).
- `benches/`: macro, column, reset, nbl and leak decks (generated by `scripts/gen_bench.py`,
  which unrolls their stimulus and checks), cal, snm, flip, and the blm command bench (`blm.py`).
- `rtl/erdon_cal.sv`, `tb/`: the calibration FSM and its Verilator bench.
- `blm/`: the BLM extractor (`python3 -m blm RUN_DIR`) and its statistics
  (`python3 -m blm.stats DIR`); tests in `tests/test_blm.py`.
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `tests/faults/`: deliberate test bugs the sign-off plants in a copy.
