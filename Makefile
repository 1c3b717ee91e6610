# ERDON: a 256-bit (16 x 16) 6T SRAM macro in SKY130 with a self-calibrating
# negative-bitline write assist.  Run every target from this folder.
#
#   make macro        the main job: calibration, then the checkerboard and its inverse through
#                     all 256 bits at tt on the schematic; prints errors and the access time
#   make test         set-up, the unit tests, the FSM bench, the netlist checks and the whole
#                     sign-off (signoff run); prints the pending list
#   make blm          BLM Monte Carlo (200 dies at sf_cold) and its statistics
#   make cal          start-up calibration on transistors at tt: code and cycle count
#   make pex          (not built yet)        make model-check   (not built yet)

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CFG := signoff/erdon.toml
CORNER ?= tt
export TMPDIR ?= /tmp

include mk/blm.mk
include mk/logic.mk
include mk/layout.mk

.PHONY: deps macro cal blm test unit netlists signoff pex model-check pending

# Everything the targets need beyond the machine's EDA tools (ngspice, yosys, verilator,
# signoff); idempotent.
deps:
	@bash scripts/deps.sh

macro: deps
	$(SIGNOFF) sim $(CFG) macro --corner tt
	@$(PYTHON) scripts/figures.py build/signoff/erdon.sim.macro/spec/macro/tt/run.log \
	    errors access_ns power_uw cal_cycles cal_code cal_flag

cal: deps
	$(SIGNOFF) sim $(CFG) cal --corner $(CORNER)
	@$(PYTHON) scripts/figures.py build/signoff/erdon.sim.cal/spec/cal/$(CORNER)/run.log \
	    cycles code flag tap_err_mv

blm: deps
	$(SIGNOFF) sim $(CFG) blm --corner sf_cold
	$(BLM_STATS)

# Unit tests: the BLM extractor, the FSM's RTL bench, the generated files against their
# generators, the replica cell against the bitcell.
unit: deps blm-test fsm netlists

GENERATED_DECKS := macro column nbl leak reset

netlists: $(LOGIC_DIR)/erdon_cal.v
	@mkdir -p build/gen
	$(PYTHON) scripts/gen_bench.py --out build/gen
	@for d in $(GENERATED_DECKS); do diff -q build/gen/$$d.sp benches/$$d.sp || exit 1; done
	$(PYTHON) scripts/gen_cal_spice.py --netlist $(LOGIC_DIR)/erdon_cal.v --out build/gen/erdon_cal.spice
	diff -q build/gen/erdon_cal.spice cells/erdon_cal.spice
	$(PYTHON) scripts/check_rep_cell.py
	$(PYTHON) scripts/check_nets.py

signoff:
	$(SIGNOFF) run $(CFG) -j 8

pending:
	@echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending

# The sign-off's verdict decides; the pending list is printed whatever it is.
test: unit
	@status=0; $(MAKE) -s signoff || status=$$?; \
	echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; \
	exit $$status

pex model-check:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
