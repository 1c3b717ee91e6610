# ERDON: a 256-bit (16 x 16) 6T SRAM macro in SKY130 with a self-calibrating
# negative-bitline write assist.  Run every target from this folder.
#
#   make macro        the main job: calibration, then the checkerboard and its inverse through
#                     all 256 bits at tt on the schematic; prints errors and the access time
#   make test         set-up, the unit tests, the FSM bench, the netlist checks and the whole
#                     sign-off (signoff run); prints the pending list
#   make blm          BLM Monte Carlo (200 dies at sf_cold) and its statistics
#   make cal          start-up calibration on transistors at tt: code and cycle count
#   make pex          draw the critical column, DRC, LVS, extract, and the pattern through it
#   make flow         the FSM through the kit's stock OpenROAD flow (flow/, work in build/flow):
#                     routing violations and slack at the slow and fast corners
#   make fsm-reset    the FSM's synthesised gates reset from unknown flops (Icarus): outputs
#                     still unknown after reset
#   make plots        the datasheet's plots (doc/img/*.png) from the runs that RUN names (a
#                     sign-off run by default) and from nbl_codes and snm, run into PLOT_DIR
#   make model-mc     the model's locked code over 1,000 dies a corner (after make model-check)
#   make write-yield  the write yield from a sign-off run's BLM samples, where Gaussian
#   make model-check  the real-number model (rtl/erdon_model.sv) against the transistors at the
#                     five corners: code_error and access_error_pct a corner, with both sides'
#                     codes, access times and decision margins
#   make sense        the sense margin over 200 dies at ss_cold and sf_cold (outside CI)
#   make crossings    the RC chain against the transistors at the crossing corners (outside CI)

SHELL := /bin/bash
comma := ,
PYTHON ?= python3
SIGNOFF ?= signoff
CFG := signoff/erdon.toml
CORNER ?= tt
export TMPDIR ?= /tmp

include mk/blm.mk
include mk/logic.mk
include mk/layout.mk
include mk/rtn.mk

.PHONY: deps macro cal inputs blm test unit netlists signoff pex model-check model-mc write-yield sense pending \
        crossings plots drift blm-die rtn

# Everything the targets need beyond the machine's EDA tools (ngspice, yosys, verilator,
# signoff); idempotent.
deps:
	@bash scripts/deps.sh

# The binding run alone: `signoff sim` also runs every `at` of the bench's rows (the 1.0 V
# stretch), so the tt point is named; the drawn column is built first, since the configuration
# names its layout.  The stretch run stays in `make test`.  `signoff sim` exits 1 on any missed
# row, the pending power_budget too, so the target's status is the run's own: every figure
# printed and no bit in error.
MACRO_OUT := build/macro
macro: deps layout
	-$(SIGNOFF) sim $(CFG) macro --corner tt --at vdd=1.2 --out $(MACRO_OUT)
	@$(PYTHON) scripts/figures.py $(MACRO_OUT)/spec/macro/tt_vdd_1.2/run.log \
	    errors access_ns power_uw cal_cycles cal_code cal_flag
	@grep -qE "^errors = 0(\.0*)?$$" $(MACRO_OUT)/spec/macro/tt_vdd_1.2/run.log || \
	    { echo "macro: bits in error (or no error count)"; exit 1; }

# The sampled inputs' setup and hold against the CLK pin (datasheet, section 4), outside CI
INPUT_CORNERS := tt,ss_cold,sf_cold,fs_hot,ff_hot
inputs: deps
	$(SIGNOFF) sim $(CFG) inputs --corner $(INPUT_CORNERS) -j 2
	@for c in $(subst $(comma), ,$(INPUT_CORNERS)); do echo "$$c:"; \
	    grep -E "^(setup|hold)_" build/signoff/erdon.sim.inputs/spec/inputs/$$c/run.log || exit 1; done

cal: deps
	$(SIGNOFF) sim $(CFG) cal --corner $(CORNER)
	@$(PYTHON) scripts/figures.py build/signoff/erdon.sim.cal/spec/cal/$(CORNER)/run.log \
	    cycles code flag tap_err_mv

blm: deps
	$(SIGNOFF) sim $(CFG) blm --corner sf_cold
	$(BLM_STATS)

# Unit tests: the BLM extractor, the RTN sampler, the FSM's RTL bench, the generated files against their
# generators, the replica cell against the bitcell.
unit: deps blm-test rtn-test fsm netlists

GENERATED_DECKS := macro macro_read column duty nbl nbl_codes leak reset inputs

netlists: $(LOGIC_DIR)/erdon_cal.v
	@mkdir -p build/gen
	$(PYTHON) scripts/gen_bench.py --out build/gen
	@for d in $(GENERATED_DECKS); do diff -q build/gen/$$d.sp benches/$$d.sp || exit 1; done
	$(PYTHON) scripts/gen_cal_spice.py --netlist $(LOGIC_DIR)/erdon_cal.v --out build/gen/erdon_cal.spice
	diff -q build/gen/erdon_cal.spice cells/erdon_cal.spice
	$(PYTHON) scripts/check_rep_cell.py
	$(PYTHON) scripts/check_nets.py

# Every configuration in signoff/ (the locked limits are included, not run); the drawn column
# is built first.  At most seven jobs: a column run holds 2.1 GB and a macro-size run (macro,
# macro_read, reset) 3.7 to 4.3 GB; the two macro runs start first beside five column runs,
# 18.3 GB in CI-12, and the other two macro-size runs start after every locked row's runs
# (control notes, failures 13 and 26); no more jobs than cores, so a run's time limit
# counts a core's time on a two-core machine too.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 7 ] && n=7; echo $$n)
signoff: layout
	@status=0; for c in signoff/column.toml $(CFG); do \
	    $(SIGNOFF) run $$c -j $(JOBS) || status=1; done; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending

# The sign-off's verdict decides; the pending list is printed whatever it is.
test: unit
	@status=0; $(MAKE) -s signoff || status=$$?; \
	echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; \
	exit $$status

# The model bench's figures are printed at each corner whatever the sign-off's verdict; a
# corner whose run left no figure fails the target.
MODEL_CORNERS := tt ss_cold sf_cold fs_hot ff_hot
MODEL_FIGURES := ref_code model_code ref_cycles model_cycles ref_decision_pass_ps \
                 ref_decision_fail_mv model_margin_pass_mv model_margin_fail_mv ref_access_ns \
                 model_access_ns bank_fit_mv
model-check: deps layout
	@status=0; $(SIGNOFF) sim $(CFG) model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) \
	    -j 2 --out build/model || status=1; \
	for c in $(MODEL_CORNERS); do echo "== model, $$c"; \
	    $(PYTHON) scripts/figures.py build/model/spec/model/$$c/command.log code_error \
	        access_error_pct || status=1; \
	    grep -E "^($(subst $(eval) ,|,$(MODEL_FIGURES))) = " \
	        build/model/spec/model/$$c/command.log; \
	done; exit $$status

# Uses of the model that CI can't afford on transistors.  model-mc: the locked code over DIES
# dies a corner (each replica cell's flip points drawn from the model's sigma, fixed seed), on the
# parameters of a model bench run (MODEL_RUN, make model-check's by default).  write-yield: the
# write yield extrapolated from a sign-off run's BLM samples where their normal-probability
# correlation supports it (blm/extrapolate.py).
MODEL_RUN ?= build/model
DIES ?= 1000
model-mc:
	@for c in $(MODEL_CORNERS); do d=$(MODEL_RUN)/spec/model/$$c; \
	    test -f $$d/erdon_model_params.svh || { echo "model-mc: no $$d/erdon_model_params.svh" \
	        "(make model-check first)"; exit 1; }; \
	    (cd $$d && iverilog -g2012 -I . -o erdon_model_mc.vvp $(CURDIR)/rtl/erdon_model.sv \
	        $(CURDIR)/rtl/erdon_cal.sv $(CURDIR)/tb/erdon_model_mc_tb.sv && \
	        vvp -n erdon_model_mc.vvp +dies=$(DIES) +seed=1 > model_mc.log) || exit 1; \
	    echo "== model over $(DIES) dies, $$c"; grep -E " = " $$d/model_mc.log | grep -v "^code[0-7]_dies = 0$$"; \
	done

write-yield: deps
	$(PYTHON) -m blm.extrapolate $(RUN)/spec/blm

# The datasheet's plots.  RUN names the folders of signoff runs (their --out) that hold the blm
# and column runs; the column run at tt must come from the deck that writes its waveforms.  The
# assist depth per code (scripts/plots.toml, outside CI) and the butterfly run here.
RUN ?= build/signoff/erdon
PLOT_DIR ?= build/plots
PLOTS ?= blm_normal,butterfly,assist_depth,read_access,cycle_timing
plots: deps layout
	$(SIGNOFF) sim scripts/plots.toml nbl_codes --corner tt,ss_cold,sf_cold,fs_hot,ff_hot -j 2 \
	    --out $(PLOT_DIR)/nbl_codes
	$(SIGNOFF) sim $(CFG) snm --corner tt --samples 0 --out $(PLOT_DIR)/snm
	$(PYTHON) scripts/plots.py --out doc/img --only $(PLOTS) \
	    $(RUN) $(PLOT_DIR)/nbl_codes $(PLOT_DIR)/snm

# The RC chain against the transistors (review R3): column, cal and nbl once at each crossing
# corner of crossings/crossings.toml, outside CI (about 90 CPU-min; results in the design notes).
crossings: deps layout
	$(SIGNOFF) sim crossings/crossings.toml column cal nbl \
	    --corner ss_lrc_cold,ss_lrc_hot,ff_lrc_cold,fs_hot_lv,sf_hot_lv -j 8 --out build/crossings

# The sense margin (issue item 11, review F5): 200 dies at ss_cold and sf_cold through
# margins/sense.toml, outside CI (about 27 CPU-min a corner; results in the control notes).
sense: deps layout
	$(SIGNOFF) sim margins/sense.toml sense --corner ss_cold,sf_cold -j 2 --out build/sense

# Drift of the locked code (review F5, D5, G1): dies at ss and fs a direction, calibrated at one
# supply and temperature and written at another (margins/drift/NAME.toml, one configuration a
# direction: NAME, write vdd and temp, calibration vdd and temp, dies (200 in the two thinnest,
# the range's ends and cold to hot at 1.14 V, 50 in the others), corners); the die's own control on its own
# array (review R2), six dies at tt and at fs, 1.14 V, 0 C (margins/blm_die.toml); both outside
# CI (control notes, section 8).  Every `at` value is named: `signoff sim` crosses the rows' with
# these.
# ends_mid and ends_low, calibrated at 1.23 V and 1.18 V, 0 C, are points of the ends' supply
# fall for the RTN guardband's recalibration rule (fs alone, 100 dies).
DRIFT_SS_FS := ss_cold+fs_hot
DRIFT_DIRS := ends,1.14,70,1.32,0,200,$(DRIFT_SS_FS) cold_hot,1.14,70,1.14,0,200,$(DRIFT_SS_FS) \
              hot_high,1.14,0,1.32,70,50,$(DRIFT_SS_FS) supply,1.14,0,1.32,0,50,$(DRIFT_SS_FS) \
              hot_cold,1.14,0,1.14,70,50,$(DRIFT_SS_FS) ends_mid,1.14,70,1.23,0,100,fs_hot \
              ends_low,1.14,70,1.18,0,100,fs_hot
DRIFT_JOBS ?= 4
drift: deps
	@status=0; for d in $(DRIFT_DIRS); do set -- $$(echo $$d | tr , ' '); \
	    $(SIGNOFF) sim margins/drift/$$1.toml blm --corner $$(echo $$7 | tr + ,) --at vdd=$$2 \
	        --at temp=$$3 --at cal_vdd=$$4 --at cal_temp=$$5 --samples $$6 -j $(DRIFT_JOBS) \
	        --out build/drift/$$1 || status=1; done; exit $$status
blm-die: deps
	$(SIGNOFF) sim margins/blm_die.toml blm --corner tt --at vdd=1.2 --at temp=27 \
	    --at die_control=1 --samples 6 -j 2 --out build/blm_die/tt
	$(SIGNOFF) sim margins/blm_die.toml blm --corner fs_hot --at vdd=1.14 --at temp=0 \
	    --at die_control=1 --samples 6 -j 2 --out build/blm_die/fs
