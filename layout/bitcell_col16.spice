* ==============================================================================
* bitcell_col16.spice: 16 bitcells on one bitline pair, the tiling check's schematic
* ==============================================================================
.subckt bitcell_col16 BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
X0 BL BLB WL0 VDD VSS bitcell
X1 BL BLB WL1 VDD VSS bitcell
X2 BL BLB WL2 VDD VSS bitcell
X3 BL BLB WL3 VDD VSS bitcell
X4 BL BLB WL4 VDD VSS bitcell
X5 BL BLB WL5 VDD VSS bitcell
X6 BL BLB WL6 VDD VSS bitcell
X7 BL BLB WL7 VDD VSS bitcell
X8 BL BLB WL8 VDD VSS bitcell
X9 BL BLB WL9 VDD VSS bitcell
X10 BL BLB WL10 VDD VSS bitcell
X11 BL BLB WL11 VDD VSS bitcell
X12 BL BLB WL12 VDD VSS bitcell
X13 BL BLB WL13 VDD VSS bitcell
X14 BL BLB WL14 VDD VSS bitcell
X15 BL BLB WL15 VDD VSS bitcell
.ends bitcell_col16
