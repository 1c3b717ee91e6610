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

Every figure names its run.  The datasheet (`doc/datasheet.md`, section 6) gives every row of
the specification and of the project with its limit, worst result, corner, view and run; the
review table (`doc/design_review.rst`) gives each review finding's test and result; unmet rows
stand in `signoff/pending` with their best figures.

Runs: **CI-6** is the whole of `.ci/run` on a clean clone with an empty HOME, 14:34 to 16:00
UTC on 2026-12-25, on commit "Notes: say what was measured, not a mechanism that was not
examined"; after it came documents (these results, the datasheet's rows and BLM plot from CI-6,
the review table's runs) and `scripts/plots.py` skipping the blm bench's timing folders (CI does
not run it).  Verdict **SIGNOFF OPEN**: every failed row (power_budget,
rail_rise) is on the pending list; exit 0.  It took 85.1 of CI's 120 minutes (the sign-off's
spec stage 79.5 min, its fault stage 5 min; 462 CPU-min).  The /tmp runs are single benches,
`signoff sim signoff/erdon.toml BENCH --corner C`, named in the design notes.  Earlier: CI-5
(2026-12-25 morning, 112.5 min beside other runs, before the blm bench ran on the control's own
lines and before FOOT waited for WEN), CI-4 (2026-12-24, 54 min), CI-3 (47 min, the first cut's
corners), CI-1 and CI-2.

The following table gives the binding rows of the specification.

| row | limit | result | corner(s) | view | run |
|---|---|---|---|---|---|
| pattern_macro: 256 bits, 20 MHz, after calibration | 0 errors | **0 errors** (access 4.568 ns, code 1, 6 cycles) | tt | schematic | CI-6 |
| power, alternating write and read | at most 60 uW | **59.80 uW** | tt | schematic | CI-6 |
| pattern_column: critical column and row | 0 errors | **0 errors** at all five corners | every | extracted column 15 | CI-6 |
| read_access | at most 10 ns | **9.706 ns** | ss_cold | extracted column 15 | CI-6 |
| blm_mu_sigma, blm_mean (write 0, 200 dies, the control's own lines) | at least 6, above 0 | **15.9** (222.4 mV); **22.7** (328.2 mV) | ss_cold; sf_cold | schematic | CI-6 |
| blm_mu_sigma_fs, blm_mean_fs (200 dies) | at least 6, above 0 | **12.3** (165.2 mV) | fs, 1.14 V, 0 C | schematic | CI-6 |
| rsnm_mu_sigma, rsnm_mean (200 dies) | at least 6, above 0 | worst **41.4** (253.1 mV) | sf_cold, 1.14 V | schematic | CI-6 |
| nbl_rail, nbl_disturb | at least -250 mV; 0 cells | **-233.7 mV**; **0** | ff_hot | transistors | CI-6 |
| cal_cycles | at most 40 | 6, 6, 6, **14**, 6 (tt, ss_cold, sf_cold, fs_hot, ff_hot) | every | transistors | CI-6 |
| model_code, model_access | 0 codes; at most 15 % | **0** at every corner; **0.79 to 2.76 %** | every | model | CI-6 |
| logic_bench, logic_reset | 0 cases; 0 outputs | **0**; **0** | - | RTL, gates | CI-6 |
| flow_violations, flow_slack_slow, flow_slack_fast | 0; at least 0 ns | **0**; **1.923 ns**; **0.155 ns** | flow's slow, fast | routed FSM | CI-6 |
| pattern_1v0 (stretch) | 0 errors at 1.0 V | **0 errors**, access 11.1 ns | tt, 1.0 V | schematic | CI-6 |
| standby_leakage (stretch) | at most 0.5 uA | 1.57 uA: **missed** (a stretch row gates nothing) | ff_hot | schematic | CI-6 |

The read access at ss_cold is met through the extracted column with 0.29 ns to spare and the
power at tt with 0.20 uW (0.3 %): both margins are thin, and any later addition to the read path
or the control must pay for itself (control notes, sections 3 and 4).

In this kit the process corner `sf` has the fast nfet and the slow pfet (measured; design notes),
so `sf_cold` is the easiest die to write and `fs` the hardest: the project adds rows at fs,
1.14 V.

Bench CPU time (one run, one ngspice thread, up to six runs at once): column about 1,000 to
1,100 s a corner, macro 1,901 s at tt, reset 862 s, cal 106 to 266 s (trtol 1), blm 145 s for a
corner's timing run of the control and then about 11 s a die (20 s where three or four codes are
tried), snm and flip 0.8 s a die, model 291 to 448 s a corner, flow about 60 s, fsm 22 s; the
whole of CI-6 462 CPU-min (control notes, sections 5 and 8; model notes, section 3; logic notes,
section 5).

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind (chip: ngspice, Yosys,
Verilator, Icarus Verilog, OpenROAD with ORFS under `$FLOW_HOME` (default `/opt/orfs/flow`), the
SKY130 kit under `$PDK_ROOT` and the `signoff` tool on PATH); each installs what else it needs
(pytest) first:

    make macro     # the main job: calibration, then the pattern through all 256 bits at tt
                   # (draws the critical column first; one transient, about 30 CPU-min;
                   # prints errors, access_ns, power_uw and the calibration's figures)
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
transistors' (`rtl/erdon_model.sv`, Icarus; design notes of the model).  `make model-mc` runs the
model's calibration over 1,000 dies a corner on a model-check run's parameters, `make
write-yield RUN=DIR` extrapolates the write yield from a sign-off run's BLM samples where they
are Gaussian, and `make sense` runs the sense margin over 200 dies at ss_cold and sf_cold
(outside CI, about half an hour a corner).  `make drift` calibrates 50 dies at ss and fs at
one supply and temperature and judges their BLM at another, in the four directions of review F5
(1.32 V, 70 C; 1.32 V, 0 C; 1.14 V, 70 C to 1.14 V, 0 C, and 1.14 V, 0 C to 1.14 V, 70 C),
through one configuration a direction in `margins/drift/`, and `make blm-die` runs six dies at
tt and at fs with each die's own control driving its own array (review R2), through
`margins/blm_die.toml`; both outside CI.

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
- `rtl/erdon_cal.sv`, `tb/`: the calibration FSM, its Verilator bench, its bench around the model
  (`erdon_cal_model_tb.sv`) and its reset test on the gates (`erdon_cal_reset_tb.sv`).
- `rtl/erdon_model.sv`, `tb/erdon_model_tb.sv`, `benches/model.py`: the real-number model of the
  macro, its run and the command bench that sets its parameters from block simulations;
  `tb/erdon_model_mc_tb.sv` runs it over many dies (`make model-mc`).
- `blm/`: the BLM extractor (`python3 -m blm RUN_DIR`), its statistics
  (`python3 -m blm.stats DIR`) and the write-yield extrapolation (`python3 -m blm.extrapolate
  RUN/spec/blm`); tests in `tests/test_blm.py`.
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `layout/`: the Magic Tcl scripts of the drawn leaves (bitcell, precharge, sense_amp,
  write_driver, nbl_bank), their helpers (`lib.tcl`), the column's assembly (`column_core.tcl`),
  `leaves.toml` and the leaves' own benches; `layout/png.py` draws the layout plots.
- `crossings/`: the configuration of the crossing corners (review R3), run by `make crossings`.
- `margins/`: configurations run outside CI: the sense margin (`sense.toml`, bench
  `benches/sense.py`, `make sense`), the drift of the locked code (`drift/`, one file a
  direction, `make drift`) and the die's own control (`blm_die.toml`, `make blm-die`), both on `benches/blm.py`.
- `flow/`: the FSM through the kit's stock OpenROAD flow (`run.sh`, `config.mk`, the SDC).
- `doc/`: the design notes (`notes.md` and the notes of each area, `notes-*.md`), the review table
  (`design_review.rst`) and the plots (`img/`).
- `tests/faults/`: deliberate test bugs the sign-off plants in a copy.
