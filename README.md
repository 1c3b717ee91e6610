# ERDON

ERDON is a 256-bit (16 rows x 16 bits) 6T SRAM macro in SKY130 for the always-on domain of a
power-management chip: it holds the sequencer configuration and fault logs at 1.14-1.32 V and
0-70 C, one access of a full 16-bit row per 20 MHz cycle.  Its writes are helped by a negative
bitline (NBL): the write drivers' shared low rail is coupled below ground by a 3-bit bank of MIM
capacitors, and the bank's code is found at start-up by a calibration FSM that writes a replica
column of eight cells from a +100 mV tap.  The result is judged by bit-line margin (BLM), the
flip bitline voltage minus the assisted bitline low level.

Everything is hand-written SPICE on the kit's devices (`cells/`), plain ngspice benches
(`benches/`), SystemVerilog for the FSM (`rtl/`, `tb/`), Python for the BLM extractor (`blm/`),
and short Magic Tcl scripts that draw the critical column from the kit's device generators
(`layout/`).  The sign-off simulates that column through its extracted layout.
The design notes (`doc/notes.md`) keep every sizing measurement and design failure; the review
table (`doc/design_review.rst`) answers each review finding with its test or run and result.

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

Runs: **CI-3** is the whole of `.ci/run` on a clean clone with `../shared` beside it and an empty
HOME, 10:55-11:43 UTC on 2026-12-24, on commit "CI time: held unselected cells as 4 instances with
m, ..." (the sources of this commit; only this README, the design notes and the pending list's
reason texts changed after it): 47 min on 8 cores (238 CPU-min), verdict **SIGNOFF OPEN** (every
failed item is on the pending list; exit 0).  Earlier: CI-1 (83 min, SIGNOFF FAIL: its decks timed
bits that need not toggle) and CI-2, the post-session CI of the first session's last commit (69
min, SIGNOFF FAIL: a pending row for the stretch row standby_leakage, under which nothing can
fail; design notes, failure 16).

| row (specification or project) | limit | result | corner(s) | run |
|---|---|---|---|---|
| pattern_macro: 256 bits, 20 MHz, after calibration | 0 errors | **0 errors**; calibration on transistors first | tt | CI-3 |
| power, alternating write and read | at most 60 uW | **52.6 uW** | tt | CI-3 |
| read access (whole macro, schematic) | - | 5.56 ns | tt | CI-3 |
| pattern_column: critical column and row | 0 errors | **0 errors** at all five corners | every | CI-3 |
| read_access | at most 10 ns | 13.44 ns: **missed** (0 errors) | ss_cold | CI-3 |
| blm_mu_sigma, blm_mean (write 0, 200 dies) | mu/sigma at least 6 | **15.1** (mean 215.3 mV); **21.4** (mean 311.7 mV) | ss_cold; sf_cold | CI-3 |
| blm1 (write 1, project rows) | mu/sigma at least 6 | 13.6 (mean 215.4 mV); 19.2 (312.0 mV) | ss_cold; sf_cold | CI-3 |
| blm_min mean (the lower, project row) | above 0 | 209.2 mV; 305.3 mV | ss_cold; sf_cold | CI-3 |
| rsnm_mu_sigma, rsnm_mean (200 dies) | mu/sigma at least 6 | worst **41.4** (mean 253.1 mV) at sf_cold 1.14 V; all between 41 and 66 | every, 1.14 and 1.32 V | CI-3 |
| nbl_rail | at least -250 mV | **-194.9 mV** | ff_hot | CI-3 |
| nbl_disturb | 0 cells | **0** | ff_hot | CI-3 |
| cal_cycles | at most 40 | 6 tt, 6 ss_cold, 5 sf_cold, 18 fs_hot, 11 ff_hot | every | CI-3 |
| cal code, flag (project rows) | flag 0; code at most 6 at sf_cold | code 1, 1, 1, 7, 3 (tt, ss_cold, sf_cold, fs_hot, ff_hot); flag 0 everywhere | every | CI-3 |
| tap_error (F3, project row) | at most 5 mV | 8.4, 8.1, 9.5, 9.4, 8.6 mV: **missed** | every | CI-3 |
| wl_window (F6, project row) | at most 10 % | 3.5, 0.7, 6.4, 1.9, 0.7 % | every | CI-3 |
| far_bitline (F1, project row) | at most 100 mV | 85.1, 63.5, 68.6, 113.3, 107.2 mV: **missed** at fs_hot and ff_hot | every | CI-3 |
| rail_rise (F2, project row) | at most 25 % | 260 % ss_cold, 409 % sf_cold (50.5, 66.7 mV): **missed** | ss_cold, sf_cold | CI-3 |
| nbl_depth_sf (F10, project row) | at most -160 mV | -154.1 mV: **missed** | sf_cold | CI-3 |
| reset (F7, project rows) | 0 torn rows; recalibrates | 0 torn rows, recalibrated | tt | CI-3 |
| flip-point sigma (F9, project rows, 200 dies) | at most 22 mV | 14.2/15.7 mV ss_cold, 14.6/16.2 mV sf_cold, 13.9 mV fs at 1.14 V | as listed | CI-3 |
| FSM RTL bench | 0 failures | 25 passed, 0 failed | - | CI-3 |
| pattern_1v0 (stretch) | 0 errors at 1.0 V | **0 errors**, access 14.1 ns, 45.2 uW | tt, 1.0 V | CI-3 |
| standby_leakage (stretch) | at most 0.5 uA | 1.57 uA: **missed** (a stretch row gates nothing) | ff_hot | CI-3 |
| model_code: the model's code against the transistors' | 0 codes | **0** (codes 1, 1, 1, 5, 1) | every | sim, /tmp/h2/m_C |
| model_access: the model's read access against the transistors' | at most 15 % | **3.04, 2.54, 1.18, 0.79, 0.40 %** | every | sim, /tmp/h2/m_C |
| model_bank_fit (project row): bank depth off the model's line | at most 5 mV | 0.46 mV | tt | sim, /tmp/h2/m_tt |

The ss_cold calibration's decision is within the simulator's noise: the same cal deck run twice
locked code 1 and then code 2 (design notes, open questions), so figures at ss_cold that depend on
the code (rail_rise) move between runs.

In this kit the process corner `sf` has the fast nfet and the slow pfet (measured; design notes), so
`sf_cold` is the easiest die to write and `fs` the hardest: the project adds rows at fs, 1.14 V.
Every die of the 400 BLM samples locked code 1; the assisted low bitline sits above ground
(+30 mV ss_cold, +39 mV sf_cold) because the flipping cells lift the floating rail (F2).

Bench CPU time (one run, one core, within CI-3's 8 jobs): macro 18 min at tt (22 min at 1.0 V),
column 8-11 min a corner, reset 8 min, cal 3-6 min a corner, nbl 3-4 min, leak 11 s, blm 11 s a
die (17 s at most), snm and flip 0.8 s a die, faults 271 s (cal at five corners); the whole
sign-off 238 CPU-min.  The generated decks run with device bypass (it halved the macro's and the
column's time; the macro's figures matched its run without bypass to the printed digits, the
column's fell within the spread of two runs without it; design notes, failure 16).

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind (chip: ngspice, Yosys,
Verilator, Icarus Verilog, OpenROAD with ORFS under `$FLOW_HOME` (default `/opt/orfs/flow`), the
SKY130 kit under `$PDK_ROOT` and the `signoff` tool on PATH); each installs what else it needs
(pytest) first:

    make macro     # the main job: calibration, then the pattern through all 256 bits at tt
    make test      # unit tests, FSM bench, netlist checks, the whole sign-off, the pending list

Other targets: `make blm` (BLM Monte Carlo, 200 dies at sf_cold, and its statistics), `make cal`
(calibration on transistors: code, cycles, TAP error), `make fsm` (the FSM's RTL bench),
`make cal-netlist` (resynthesise the FSM and regenerate `cells/erdon_cal.spice`), `make layout`
(draw every leaf and column_core into `build/layout/`), `make leaves` (the leaves alone through
`layout/leaves.toml`: DRC, LVS and a bench each on the extracted leaf), `make pex` (draw, then
`signoff/column.toml`: DRC, LVS, extraction and the core row, then the column bench through the
extracted column at every corner; prints column_core's area and wiring capacitance),
`make crossings` (review R3: the column, cal and nbl benches at the corners where the RC chain and
the transistors cross, `crossings/crossings.toml`, outside CI), `make flow` (the FSM through the
kit's stock OpenROAD flow, `flow/`, work under `build/flow/`: routing violations and worst slack
at the slow and fast corners; about a minute), `make fsm-reset` (the FSM's synthesised gates
reset from unknown flops in Icarus: outputs still unknown); and `make plots RUN=FOLDERS` draws
the datasheet's plots into `doc/img/` from the blm and column runs of the signoff runs in FOLDERS
(the sign-off's by default), after running nbl_codes at every corner and snm at tt itself.
`make model-check` runs the model bench at the five corners (two at a time, about 6 to 8 CPU-min
a corner) and prints, at each, the real-number model's code and access against the
transistors' (`rtl/erdon_model.sv`, Icarus; design notes of the model).

On a plain Debian machine whose `python3` is the distribution's, `make deps` installs numpy,
pytest and matplotlib from the distribution (python3-numpy, python3-pytest, python3-matplotlib),
since that Python refuses `pip install` (PEP 668); another `python3` gets them from pip.

## Sign-off

The project needs the `signoff` tool: `signoff run signoff/erdon.toml` judges every row of the
specification (the locked `signoff/erdon.limits.toml`) and the project's own rows over the corners
and mismatch, and `signoff run signoff/column.toml` the drawn critical column alone (DRC, LVS,
extraction, its row and its planted layout fault); `make test` runs both.  Only a last line of
**SIGNOFF PASS** is signed off.  SIGNOFF OPEN means that all
that failed is on the pending list, `signoff/pending`, which CI prints.

## Layout of the repository

- `cells/`: one block a file (bitcell, precharge, write_driver, sense_amp, column, nbl_bank,
  column_core, wireload, row_decoder, rep_divider, replica_column, control, erdon_cal (generated
  by `scripts/gen_cal_spice.py`), erdon).
- `benches/`: macro, column, reset, nbl, nbl_codes and leak decks (generated by
  `scripts/gen_bench.py`, which unrolls their stimulus and checks), cal, snm, flip, and the blm
  command bench (`blm.py`); nbl_codes serves the plots only (`scripts/plots.toml`).
- `rtl/erdon_cal.sv`, `tb/`: the calibration FSM and its Verilator bench.
- `rtl/erdon_model.sv`, `tb/erdon_model_tb.sv`, `benches/model.py`: the real-number model of the
  macro, its run and the command bench that sets its parameters from block simulations.
- `blm/`: the BLM extractor (`python3 -m blm RUN_DIR`) and its statistics
  (`python3 -m blm.stats DIR`); tests in `tests/test_blm.py`.
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `layout/`: the Magic Tcl scripts of the drawn leaves (bitcell, precharge, sense_amp,
  write_driver, nbl_bank), their helpers (`lib.tcl`), the column's assembly (`column_core.tcl`),
  `leaves.toml` and the leaves' own benches; `scripts/layout_png.py` draws the layout plots.
- `crossings/`: the configuration of the crossing corners (review R3), run by `make crossings`.
- `doc/`: the design notes (`notes.md` and the notes of each area, `notes-*.md`), the review table
  (`design_review.rst`) and the plots (`img/`).
- `tests/faults/`: deliberate test bugs the sign-off plants in a copy.
