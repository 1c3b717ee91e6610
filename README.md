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

Runs: **CI-12** is the whole of `.ci/run` (`bash .ci/run`) on a clean clone with an empty HOME
and the shared folder beside it, started at 08:00 UTC on 2026-12-27 on commit "Makefile: the
sign-off on at most seven jobs" (the duty rows on their own short bench, the flip-point rows at
ss_cold and sf_cold from the BLM dies), alone on the machine: exit 0, SIGNOFF OPEN, only the
pending list's rows failing, 8,354 s and 806.5 CPU-min (user and system time of `.ci/run`).
The /tmp runs are single benches, `signoff sim signoff/erdon.toml BENCH --corner C`, named with
their commands in the design notes and the review table.  Earlier:
CI-11 (2026-12-27, not seen to end), CI-10 and CI-9 (2026-12-26, 76.5 and 74.7 min, 400.5 and
388 CPU-min, the chained head of the write), CI-8 (63.4 min, 320.6 CPU-min), CI-6 (2026-12-25,
85.1 min, 462 CPU-min), CI-5, CI-4, CI-3, CI-1 and CI-2.

The following table gives the binding rows of the specification.

| row | limit | result | corner(s) | view | run |
|---|---|---|---|---|---|
| pattern_macro: 256 bits, 20 MHz, after calibration | 0 errors | **0 errors** (access 4.036 ns, code 1, 6 cycles) | tt | column 15 extracted, the rest schematic | CI-12 |
| power, alternating write and read | at most 60 uW | **59.66 uW** | tt | column 15 extracted, the rest schematic | CI-12 |
| pattern_column: critical column and row | 0 errors | **0 errors** at all five corners | every | column 15 extracted | CI-12 |
| read_access | at most 10 ns | **7.614 ns** | ss_cold | column 15 extracted | CI-12 |
| read_access_macro (project): the whole macro, converged | at most 10 ns | **7.445 ns** | ss_cold | column 15 extracted, the rest schematic | CI-12 |
| blm_mu_sigma, blm_mean (write 0, 200 dies, the control's own lines) | at least 6, above 0 | **18.3** (236.4 mV); **25.3** (337.2 mV) | ss_cold; sf_cold | schematic | CI-12 |
| blm_mu_sigma_fs, blm_mean_fs (200 dies) | at least 6, above 0 | **11.8** (170.8 mV) | fs, 1.14 V, 0 C | schematic | CI-12 |
| rsnm_mu_sigma, rsnm_mean (200 dies) | at least 6, above 0 | worst **41.4** (253.1 mV) | sf_cold, 1.14 V | schematic | CI-12 |
| nbl_rail, nbl_disturb | at least -250 mV; 0 cells | **-233.7 mV**; **0** | ff_hot | transistors | CI-12 |
| cal_cycles | at most 40 | 6, 6, 6, **14**, 6 (tt, ss_cold, sf_cold, fs_hot, ff_hot; the cal bench), **14** (fs, 1.14 V, 70 C) | every | transistors | CI-12 |
| model_code, model_access | 0 codes; at most 15 % | **0** at every corner; **0.86 to 3.45 %** | every | model | CI-12 |
| logic_bench, logic_reset | 0 cases; 0 outputs | **0**; **0** | - | RTL, gates | CI-12 |
| flow_violations, flow_slack_slow, flow_slack_fast | 0; at least 0 ns | **0**; **1.923 ns**; **0.155 ns** | flow's slow, fast | routed FSM | CI-12 |
| pattern_1v0 (stretch) | 0 errors at 1.0 V | **0 errors**, access 9.327 ns | tt, 1.0 V | column 15 extracted, the rest schematic | CI-12 |
| standby_leakage (stretch) | at most 0.5 uA | 1.57 uA: **missed** (a stretch row gates nothing) | ff_hot | schematic | CI-12 |

The control's trunks to the sixteen columns (SAE, WEN, PCHB) now carry their wire
(`cells/trunkload.spice`), and the read path no longer waits on the kit's high-threshold flops:
RUN_RD and the address are hand flops, and the precharge turns off from RUN_RD (review D4;
design notes of the control, failure 24).  The whole macro reads at ss_cold in 7.445 ns after
its own calibration, converged (row read_access_macro; run /tmp/s16/r_F), and the column bench in 7.614 ns; the
power at tt keeps 0.34 uW (0.6 %).  The head of the write is chained (review D2); on the final control with the trunks' wire
(blm bench, nominal dies, `signoff sim signoff/erdon.toml blm --corner ff_hot,fs_hot --samples
0`, run /tmp/s16/blm_F, 2026-12-27) the rail is within 1.3 mV of VSS when FOOT falls, the array
gets 10.98 mV more assist than the replica certifies at ff_hot (row vlow_match, pending; -10.6
mV in CI-9) and the plates lead the wordline by 0.37 ns at fs_hot (row plate_lead, pending;
0.40 ns in CI-9, the trunks' wire took 0.03 ns of it: 0.372 ns on the landed control with the
wire, run /tmp/s16/blm_O).  Drift's two thinnest directions hold
BLM mean over sigma 6.86 and 7.04 on 200 fs dies at the replica bench's codes; the macro's own
calibration locks a code lower at 1.32 V, 0 C, and the datasheet (sections 5 and 8) requires a
recalibration where the supply has fallen more than 40 mV and the die warmed since.

In this kit the process corner `sf` has the fast nfet and the slow pfet (measured; design notes),
so `sf_cold` is the easiest die to write and `fs` the hardest: the project adds rows at fs,
1.14 V.

Bench CPU time on 2026-12-27, a day when the same decks ran at about half CI-10's speed (design
notes of the control, failure 26): a column run 1,764 CPU-s beside five other runs (runs
/tmp/s17/r_*), a duty run 443 CPU-s (run /tmp/s17/duty), the whole macro at tt and at 1.0 V
about 55 CPU-min a run (CI-12, from `ps`), macro_read 13 to 15 CPU-min at ss_cold (runs
/tmp/s16/base, C, r_F, earlier the same day), a blm die 19.9 CPU-s (median of CI-12's 655;
13,781 CPU-s in all, and 1,485 s for the seven timing runs).  CI-12's spec stage took 7,558 s on
seven jobs and the whole run 8,354 s: CI's time is not met (pending row ci_time).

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
(calibration on transistors: code, cycles, TAP error), `make inputs` (the sampled inputs' setup
and hold against the CLK pin at five corners, `benches/inputs.sp`, outside CI), `make fsm` (the FSM's RTL bench),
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
(outside CI, about half an hour a corner).  `make drift` calibrates dies at ss and fs at
one supply and temperature and judges their BLM at another, in the five directions of reviews F5
and G1 (the range's ends, 1.32 V, 0 C to 1.14 V, 70 C, and 1.14 V, 0 C to 1.14 V, 70 C at 200
dies a corner; 1.32 V, 70 C and 1.32 V, 0 C to 1.14 V, 0 C, and 1.14 V, 70 C to 1.14 V, 0 C at
50; and 1.23 V and 1.18 V, 0 C to 1.14 V, 70 C at 100 fs dies, the RTN guardband's points),
through one configuration a direction in `margins/drift/`, and `make blm-die` runs six dies
at tt and at fs with each die's own control driving its own array (review R2), through
`margins/blm_die.toml`; both outside CI.  `make rtn` runs the RTN guardband's Monte Carlo over
10^7 dies on the committed sensitivities and dies (`rtn/`, design notes of the RTN guardband;
about 9 CPU-min for six cases; `make rtn-sens`, `make rtn-data` and `make rtn-spot` remake its inputs and its
SPICE spot checks), outside CI; its sampler's tests run in `make unit`.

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
- `rtn/`: the RTN guardband's trap sampler, Monte Carlo and report (`python3 -m rtn`), its
  parameters (`rtn/params.toml`) and generated inputs (`rtn/data/`); tests in
  `tests/test_rtn.py`; its decks are `benches/rtn_sens.sp`, `rtn_pass.sp` and `rtn_spot.sp`.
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
