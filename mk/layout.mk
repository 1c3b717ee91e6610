# Drawn leaves of the critical column (included by the top Makefile; run from the repository's root).
#   make layout    draw every leaf from its Magic script into build/layout/CELL.gds
#   make leaves    draw them (with the bitcell tiled as a 16-cell column and the bank's MIM
#                  row alone as check cells), then sign off layout/leaves.toml: drc, lvs, pex
#                  and the extracted sense amplifier's split bench at tt, ss_cold and ff_hot
# Build products go under build/layout/; the GDS is never committed.

PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES   := bitcell bitcell_col16 precharge sense_amp write_driver nbl_caps nbl_bank
LAYOUT_GDS := $(patsubst %,build/layout/%.gds,$(LEAVES))

.PHONY: layout leaves

build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@grep "^DRC " build/layout/$*.log

# the tiling check stacks the drawn bitcell
build/layout/bitcell_col16.gds: build/layout/bitcell.gds

layout: $(LAYOUT_GDS)

leaves: layout
	$(SIGNOFF) run layout/leaves.toml -j 2 --out build/signoff/leaves
