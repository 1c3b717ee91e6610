* column_core: the drawn block: column 15 (the far, critical column) together with
* the shared NBL bank.  `make pex` draws this block.
.subckt column_core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB D WEN PCHB SAE NBL Q VDD VSS FOOT BOOST C0 C1 C2
XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB D WEN PCHB SAE NBL Q VDD VSS column
XBANK NBL FOOT BOOST C0 C1 C2 VDD VSS nbl_bank
.ends column_core
