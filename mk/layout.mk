# ----------------------------------------------------------------------------------------------
# layout.mk: the drawn critical column (Magic Tcl scripts under layout/, GDS under build/layout)
# ----------------------------------------------------------------------------------------------
#   make layout      every leaf, then column_core; each script prints its Magic DRC count
#   make pex         layout, then signoff/column.toml (DRC, LVS, extraction, its row) and the
#                    pattern and read access through the extracted column at every corner;
#                    prints column_core's area and wiring capacitance

MAGIC      ?= magic
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
LEAVES     := bitcell precharge sense_amp write_driver nbl_bank

.PHONY: layout pex

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/rows.tcl layout/lib.tcl
	@mkdir -p $(LAYOUT_DIR)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< > $(LAYOUT_DIR)/$*.log 2>&1 \
	    || { tail -20 $(LAYOUT_DIR)/$*.log; exit 1; }
	@grep -h "magic drc\|Magic errors" $(LAYOUT_DIR)/$*.log
	@test -s $@

$(LAYOUT_DIR)/column_core.gds: $(LEAVES:%=$(LAYOUT_DIR)/%.gds)

layout: $(LAYOUT_DIR)/column_core.gds

pex: deps layout
	$(SIGNOFF) run signoff/column.toml
	$(SIGNOFF) sim $(CFG) column --corner tt,ss_cold,sf_cold,fs_hot,ff_hot -j 5
	@$(PYTHON) -c 'import json; f = json.load(open("build/signoff/column/report.json"))["figures"]; \
	    print("column_core area = %.0f um2, wiring = %.1f fF" % (f["column_core.area_um2"], f["column_core.wiring_fF"]))'
