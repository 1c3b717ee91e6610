# Calibration FSM erdon_cal (included by the top Makefile; run from the repository's root).
#   make fsm          verilate rtl/erdon_cal.sv with its bench tb/erdon_cal_tb.sv and run it, then
#                     the FSM around the real-number model (tb/erdon_cal_model_tb.sv, Icarus);
#                     ends with the totals "failures = M" and "fsm: N passed, M failed",
#                     non-zero on any failure; with FSM_ARGS=+figures (the sign-off's bench)
#                     non-zero only if a bench can't run
#   make fsm-gates    the same bench on the synthesised gates (Icarus, the kit's Verilog models)
#   make fsm-reset    reset of the synthesised gates from unknown flops (Icarus, the kit's
#                     Verilog models); prints "unknown_outputs = N" (RESET_NETLIST=FILE: other)
#   make flow         erdon_cal through the kit's stock OpenROAD flow (flow/run.sh, work under
#                     build/flow/); prints violations, slack_slow_ns, slack_fast_ns, cells, area
#   make cal-netlist  Yosys to sky130_fd_sc_hd (build/logic/erdon_cal.v), then regenerate the
#                     committed cells/erdon_cal.spice from it
#   make cal-smoke    erdon_cal on the kit cells' transistors (ngspice, tt, 1.2 V): locks code 3
# Build products go under build/logic/. Tools come from PATH.

PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
export PDK_ROOT
LOGIC_DIR := build/logic
FSM_RTL   := rtl/erdon_cal.sv
FSM_TB    := tb/erdon_cal_tb.sv tb/erdon_cal_exit.cpp
FSM_BIN   := $(LOGIC_DIR)/obj_fsm/Verdon_cal_tb
HD_VLOG   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# Lint stays strict on the RTL (make fsm lints it alone); the bench's own style is let through.
FSM_VFLAGS := --binary --timing --timescale 1ns/1ps -j 2 -Wall -Wno-DECLFILENAME \
              -Wno-UNUSEDSIGNAL -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-SYNCASYNCNET -Wno-ZERODLY

.PHONY: fsm fsm-gates fsm-reset flow cal-netlist cal-smoke

$(FSM_BIN): $(FSM_RTL) $(FSM_TB)
	@mkdir -p $(LOGIC_DIR)
	verilator --lint-only -Wall $(FSM_RTL)
	verilator $(FSM_VFLAGS) --top-module erdon_cal_tb -Mdir $(LOGIC_DIR)/obj_fsm \
	    $(FSM_RTL) $(FSM_TB) > $(LOGIC_DIR)/verilator.log 2>&1 || { cat $(LOGIC_DIR)/verilator.log; exit 1; }

FSM_MODEL := $(LOGIC_DIR)/fsm_model.vvp
$(FSM_MODEL): rtl/erdon_model.sv $(FSM_RTL) tb/erdon_cal_model_tb.sv
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $@ rtl/erdon_model.sv $(FSM_RTL) tb/erdon_cal_model_tb.sv

# Both benches run whatever the first gives; a bench that prints no count fails the target.
fsm: $(FSM_BIN) $(FSM_MODEL)
	@$(FSM_BIN) $(FSM_ARGS) | tee $(LOGIC_DIR)/fsm_cases.log; rc1=$${PIPESTATUS[0]}; \
	vvp -n $(FSM_MODEL) $(FSM_ARGS) | tee $(LOGIC_DIR)/fsm_model.log; rc2=$${PIPESTATUS[0]}; \
	f1=$$(sed -n 's/^case_failures = \([0-9]*\)$$/\1/p' $(LOGIC_DIR)/fsm_cases.log); \
	f2=$$(sed -n 's/^model_failures = \([0-9]*\)$$/\1/p' $(LOGIC_DIR)/fsm_model.log); \
	p1=$$(sed -n 's/^fsm_cases: \([0-9]*\) passed.*/\1/p' $(LOGIC_DIR)/fsm_cases.log); \
	p2=$$(sed -n 's/^fsm_model: \([0-9]*\) passed.*/\1/p' $(LOGIC_DIR)/fsm_model.log); \
	if [ -z "$$f1" ] || [ -z "$$f2" ] || [ -z "$$p1" ] || [ -z "$$p2" ]; then \
	    echo "error: an FSM bench printed no count"; exit 1; fi; \
	echo "failures = $$((f1 + f2))"; \
	echo "fsm: $$((p1 + p2)) passed, $$((f1 + f2)) failed"; \
	[ $$rc1 -eq 0 ] && [ $$rc2 -eq 0 ]

$(LOGIC_DIR)/erdon_cal.v: $(FSM_RTL) scripts/synth_cal.tcl
	@mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp TERM=xterm yosys -q -l $(LOGIC_DIR)/yosys.log -c scripts/synth_cal.tcl

cal-netlist: $(LOGIC_DIR)/erdon_cal.v
	$(PYTHON) scripts/gen_cal_spice.py --netlist $(LOGIC_DIR)/erdon_cal.v --out cells/erdon_cal.spice
	@grep -A1 "Chip area" $(LOGIC_DIR)/erdon_cal.stat | head -1

fsm-gates: $(LOGIC_DIR)/erdon_cal.v tb/erdon_cal_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s erdon_cal_tb -o $(LOGIC_DIR)/gates.vvp \
	    $(HD_VLOG)/primitives.v $(HD_VLOG)/sky130_fd_sc_hd.v $(LOGIC_DIR)/erdon_cal.v tb/erdon_cal_tb.sv
	vvp -n $(LOGIC_DIR)/gates.vvp

RESET_NETLIST ?= $(LOGIC_DIR)/erdon_cal.v

fsm-reset: $(RESET_NETLIST) tb/erdon_cal_reset_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s erdon_cal_reset_tb -o $(LOGIC_DIR)/reset.vvp \
	    $(HD_VLOG)/primitives.v $(HD_VLOG)/sky130_fd_sc_hd.v $(RESET_NETLIST) \
	    tb/erdon_cal_reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset.vvp

flow:
	bash flow/run.sh build/flow

# The deck includes the committed cells/erdon_cal.spice (relative to itself) and the kit by $PDK_ROOT.
cal-smoke:
	@mkdir -p $(LOGIC_DIR)
	ngspice -b tests/cases/cal_smoke.sp > $(LOGIC_DIR)/cal_smoke.log 2>&1 || { tail -20 $(LOGIC_DIR)/cal_smoke.log; exit 1; }
	@grep -E "^(error:|(code|done|flag|cycles|t_done_ns|done_clk_to_q_ps|errors) = )" $(LOGIC_DIR)/cal_smoke.log
	@grep "^cal_smoke:" $(LOGIC_DIR)/cal_smoke.log
	@grep -q "^cal_smoke: .*passed$$" $(LOGIC_DIR)/cal_smoke.log
