# ERDON design notes: the calibration FSM's logic (stock flow, reset test, planted fault)
<!-- --------------------------------------------------------------------------------------- -->
<!-- notes-logic: erdon_cal through the kit's stock OpenROAD flow, its reset test on the   -->
<!-- gates and the planted logic fault; figures, run times and the failures met            -->
<!-- --------------------------------------------------------------------------------------- -->

Every figure names its run folder. `make flow` runs `flow/run.sh build/flow`; the bench `flow`
runs the same script in its own run folder (`$SIGNOFF_DIR/flow`), so no run reuses another's
database. The flow is ORFS at `/opt/orfs/flow` (OpenROAD 26Q2, Yosys 0.69), platform sky130hd.

## 1. The flow's settings

The flow's steps are all stock (synthesis to final report, no step skipped or replaced); only
the variables below are set, in `flow/config.mk`. The following table gives each and its reason.

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read as the project's synthesis does |
| ABC_AREA | 1 | ORFS reads the SDC's 50 as ABC's period in ps; at 50 ns area is the goal |
| DIE_AREA, CORE_AREA | 50.60 x 49.68 um; core 39.56 x 38.80 | about 50 cells: 35 % used |
| BUFFER_PORTS_ARGS | -buffer_cell sky130_fd_sc_hd__buf_2 | stock picks a delay cell (6.1) |
| CORNERS | slow fast | the stock flow repairs one corner unless given two |
| SLOW_LIB_FILES | ss_n40C_1v28 | the kit's slowest hd view, nearest to the 1.14 V end |
| FAST_LIB_FILES | ff_n40C_1v95 | the kit's fastest hd view: bounds hold from the fast side |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repaired to 0.1 ns; none needed (4_1_cts, 5_1_grt) |
| PRE_*_TCL (5 steps) | flow/pad_conb.tcl | a site either side of conb_1 at each legalisation |

The kit's hd Liberty stops at 1.28 V, so no view covers the macro's 1.14 V end: there the FSM is
judged on transistors (the cal bench and its cycle rows). The slow view is the kit's lowest
supply at its coldest, the slow temperature at a low supply. The 20 MHz clock gives 50 ns, so
setup is loose at any corner; hold between the synchroniser's two flops is the tight path. The
conb_1 (the synchroniser's first input, tied high) is padded because beside some cells it
breaks the kit's npc.2 rule; the routed block has fill cells either side of it.

The SDC (`flow/erdon_cal.sdc`) takes its port budgets from the FSM's timing contract (the RTL's
header): all0/all1 change no sooner than 20 ns and settle by 40 ns after the edge that raised
the request; requests and code are taken 25 ns after the edge; rst_n is an asynchronous pin
bounded at 10 ns to every flop's reset pin, with no removal check, since its release reaches
the state flops only through the synchroniser. Drivers buf_2, loads 20 fF, clock uncertainty
0.2 ns setup and 0.05 ns hold, and 5 % derates early and late on cells and nets, which the flow
repairs against and the slack check reads again.

## 2. Figures of the routed block

The bench `flow` prints the figures below from the flow's own reports: routing violations from
the detailed router's metrics (`5_2_route.json`), slack from an OpenSTA session on `6_final.odb`
and the flow's OpenRCX parasitics (`6_final.spef`, one RC set), one corner's Liberty loaded at a
time, with the SDC's derates (`flow/slack.tcl`). The following table gives them for the last
run of each kind; the three runs agree to the last digit.

| figure | value | row | runs |
|---|---|---|---|
| routing violations | 0 | flow_violations, max 0 | build/flow, /tmp/h1/sim_flow, flow2 |
| worst slack, slow (hold) | 1.923 ns | flow_slack_slow, min 0 | same |
| setup slack, slow | 5.253 ns | | same |
| worst slack, fast (hold) | 0.155 ns | flow_slack_fast, min 0 | same |
| setup slack, fast | 9.403 ns | | same |
| instances (taps and buffers included) | 94 | | same |
| standard-cell area | 638.1 um2 (42 % of 1,506 um2 of rows) | | same |
| die | 50.60 x 49.68 um (2,514 um2) | | same |

The 94 instances are 10 flops, 44 gates, 10 inverters, 16 taps, 3 clock buffers (one root and
two leaves of clkbuf_8) and 11 port buffers; one conb_1 ties the synchroniser's first input.
The flow's own final report gives 5.253 ns setup and 0.152 ns hold worst over both corners, 3 ps
from the check above. Without the derates the fast hold slack is 0.165 ns (/tmp/h1/flow2).
ORFS's synthesis gives 65 cells, 529 um2 (`1_2_yosys.v`); the project's own script gives 47
cells, 448 um2 (`build/logic/erdon_cal.v`), the netlist behind `cells/erdon_cal.spice`.

## 3. Reset test on the gates

`tb/erdon_cal_reset_tb.sv` (`make fsm-reset`, bench `fsm_reset`) runs the gate netlist in Icarus
on the kit's functional Verilog models, whose flops start at x. The clock runs before, during
and after rst_n; all0/all1 stay x until the release; the bench reads the eight output bits after
the assertion (no edge yet), at three edges in reset and at four edges after the release, and
prints `unknown_outputs` (bits x or z at any of these checks) and `unknown_before` (bits x
before the reset; a bench that finds none stops with an error, as it would prove nothing).

It runs on `build/logic/erdon_cal.v`: that netlist becomes `cells/erdon_cal.spice`, the FSM that
every transistor bench of the macro simulates, and it builds in 2 s where the flow takes a
minute. `RESET_NETLIST=` runs it on any other netlist. The following table gives the results.

| netlist | unknown_before | unknown_outputs | run |
|---|---|---|---|
| build/logic/erdon_cal.v | 8 | 0 | /tmp/h1/sim_reset |
| the flow's 1_2_yosys.v | 8 | 0 | build/flow (make fsm-reset RESET_NETLIST=...) |
| the flow's 6_final.v | 8 | 0 | build/flow (same) |
| erdon_cal.v, req_trial1's reset pin tied high | 8 | 1 | /tmp/h1/noreset.v (by hand) |

The last line is a hand check that the bench sees a flop that reset does not reach.

## 4. Planted logic fault

`tests/faults/no_guard_step.patch` drops the guard step: the FSM locks the first passing code c
instead of c + 1. Run by `signoff sim signoff/erdon.toml fsm` in a copy of the worktree with the
patch applied (/tmp/h1/sim_fault), the RTL bench gives `failures = 15` of 25 cases and the row
logic_bench misses (the 14 cases that lock a code below 7 with no flag, and 126 of 300 random
dies); on the clean worktree 0 (/tmp/h1/sim_fsm). The sign-off's own check (`signoff run
signoff/erdon.toml --only faults -j 2`, /tmp/h1/run_faults) planted the patch in its copy and
gave the same: logic_bench failed with 15 cases, 14 s (faults/no_guard_step). That check's clean
run is the whole specification (it began with the macro bench at tt), so it was stopped after
12 minutes; the clean half of the catch stands on /tmp/h1/sim_fsm until the whole run.

### 4.1 The FSM around the real-number model

`make fsm` (the sign-off's bench fsm, row logic_bench) runs a second bench after the RTL
bench's 25 cases: `tb/erdon_cal_model_tb.sv` (Icarus), where the FSM inside the real-number
model (`rtl/erdon_model.sv`, its default tt parameters) drives the model's replica.  Each case
sets the eight replica cells' flip points or forces a detector on the model's net, resets the
macro and checks the code, the flag, the cycle count and the contract cycles = 3 + steps
(steps counted from the requests).  The following table gives its cases.

| case | code, flag | cycles |
|---|---|---|
| dies needing code k = 0 to 6 (flip points midway between the levels of k-1 and k) | k + 1, 0 | 6 + 2k |
| a die needing code 7 | 7, 1 | 20 |
| a die that no code writes | 7, 1 | 19 |
| ALL0 stuck at 0, ALL1 stuck at 1 | 7, 1 | 19 |
| ALL0 stuck at 1, ALL1 stuck at 0 (every preset fails) | 7, 1 | 11 |
| the die needing code 0 again after the stuck cases | 1, 0 | 6 |

On the clean tree all 14 pass (`make fsm`: `fsm: 39 passed, 0 failed`, and `signoff sim
signoff/erdon.toml fsm --out /tmp/s9/fsm`: logic_bench met).  With no_guard_step applied to a
clone (/tmp/s9/fcopy) the model bench fails 8 of 14 and the RTL bench 15 of 25: `failures =
23`.  The two benches print `case_failures` and `model_failures`; the make target prints their
sum as `failures` and exits non-zero on a bench that printed no count.

## 5. Run times

The following table gives CPU time (/usr/bin/time, children included), two cores at most.

| run | CPU | wall | folder |
|---|---|---|---|
| make flow (the flow, both slack sessions) | 54 s user, 9 s sys | 54 s | build/flow |
| bench flow under signoff sim | 57 s user, 9 s sys | 65 s | /tmp/h1/sim_flow |
| bench fsm_reset under signoff sim (netlist built) | 0.9 s | 0.9 s | /tmp/h1/sim_reset |
| bench fsm under signoff sim (Verilator build included) | 22 s | 14 s | /tmp/h1/sim_fsm |

Of the flow's steps, detailed routing takes 12.4 s CPU (peak 613 MB), global routing 9.8 s,
clock tree 3.9 s, and every other step 1 to 2 s (build/flow/logs).

## 6. Failures met (symptom, cause, fix)

1. **Setup slack 2.08 ns at slow on a 50 ns clock; port paths 4 to 6 ns long (/tmp/h1/flow1).**
   Cause: the stock buffer_ports picked sky130_fd_sc_hd__clkdlybuf4s50_1, a delay cell, for all
   eleven port buffers (5.6 ns on rst_n at ss_n40C_1v28). Fix: BUFFER_PORTS_ARGS names buf_2;
   setup slack at slow 5.25 ns, 95 to 94 instances, 696.9 to 638.1 um2 (/tmp/h1/flow2).
2. **The slack session stopped: invalid command name sta::unclocked_endpoints (/tmp/h1/flow1).**
   Cause: that internal command is not in this OpenROAD. Fix: the public sta::worst_slack -max
   and -min; the bench exited non-zero as it should, so no figure was ever printed from it.
3. **unknown_before = 18 for an 8-bit vector (first reset run, Icarus 13).** Cause: $countones
   of a function's return value miscounts in this Icarus. Fix: the bench counts a variable.
4. **Under the planted fault the row logic_bench was "not measured", not missed (the first
   run in /tmp/h1/sim_fault, since overwritten).** Cause: the FSM bench exits non-zero on any
   failed case, so the sign-off took the run as failed and read no figure; a run that gives
   no value is no catch. Fix: the sign-off's bench passes +figures, under which the printed
   failure count is the verdict and only a bench that can't run exits non-zero; `make fsm`
   still fails on any case.
