* wireload: pre-layout wire capacitance of one column slot, placed beside each
* column in the array except the drawn column 15, whose extracted wiring replaces it
* (never inside column_core, so the drawn block matches its schematic).  Estimates for a ~3 um x 2.5 um cell pitch:
*   bitlines: 16 cells x ~2.7 um of metal2 at ~0.13 fF/um   ~ 6 fF each
*   NBL rail: one column's share of the metal3 strap          ~ 2 fF
*   wordlines: one cell width of metal1/poly strap           ~ 0.4 fF each
.subckt wireload BL BLB NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS
CBL BL VSS 6f
CBLB BLB VSS 6f
CNBL NBL VSS 2f
CWL0 WL0 VSS 0.4f
CWL1 WL1 VSS 0.4f
CWL2 WL2 VSS 0.4f
CWL3 WL3 VSS 0.4f
CWL4 WL4 VSS 0.4f
CWL5 WL5 VSS 0.4f
CWL6 WL6 VSS 0.4f
CWL7 WL7 VSS 0.4f
CWL8 WL8 VSS 0.4f
CWL9 WL9 VSS 0.4f
CWL10 WL10 VSS 0.4f
CWL11 WL11 VSS 0.4f
CWL12 WL12 VSS 0.4f
CWL13 WL13 VSS 0.4f
CWL14 WL14 VSS 0.4f
CWL15 WL15 VSS 0.4f
.ends wireload
