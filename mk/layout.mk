# ----------------------------------------------------------------------------------------------
# layout.mk: the drawn critical column (Magic Tcl under layout/, products under build/layout/)
# ----------------------------------------------------------------------------------------------
#   make layout    every leaf from its Magic script, the two check cells, then column_core;
#                  each prints its Magic DRC count
#   make leaves    layout, then layout/leaves.toml: DRC, LVS, extraction and a bench on each
#                  extracted leaf at tt, ss_cold and ff_hot
#   make pex       layout, then signoff/column.toml (DRC, LVS, extraction, the core row, the
#                  planted layout fault), then the column bench through the extracted column at
#                  every corner; prints column_core's area and wiring capacitance
# The GDS is never committed.

PDK_ROOT ?= /opt/pdk
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES   := bitcell bitcell_col16 precharge sense_amp write_driver nbl_caps nbl_bank
LAYOUT_GDS := $(patsubst %,build/layout/%.gds,$(LEAVES)) build/layout/column_core.gds

.PHONY: layout leaves pex

# Magic exits 0 after a Tcl error, so the GDS and the pins it writes last are checked
build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.pins
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@grep "^DRC " build/layout/$*.log
	@test -s $@ && test -s build/layout/$*.pins || { tail -20 build/layout/$*.log; exit 1; }

# the tiling check stacks the drawn bitcell; the column stacks every leaf
build/layout/bitcell_col16.gds: build/layout/bitcell.gds
build/layout/column_core.gds: $(patsubst %,build/layout/%.gds,bitcell precharge sense_amp write_driver nbl_bank)

layout: $(LAYOUT_GDS)

leaves: layout
	$(SIGNOFF) run layout/leaves.toml -j 2 --out build/signoff/leaves

pex: deps layout
	$(SIGNOFF) run signoff/column.toml -j 4
	$(SIGNOFF) sim $(CFG) column --corner tt,ss_cold,sf_cold,fs_hot,ff_hot -j 5
	@$(PYTHON) -c 'import json; f = json.load(open("build/signoff/column/report.json"))["figures"]; \
	    print("column_core area = %.0f um2, wiring = %.1f fF" % (f["column_core.area_um2"], f["column_core.wiring_fF"]))'
