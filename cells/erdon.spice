* erdon: the 256-bit (16 x 16) 6T SRAM macro with its self-calibrating
* negative-bitline write assist.  One access of a full 16-bit row per CLK cycle.
* Accesses are ignored until CAL_DONE; RST_N restarts calibration and keeps data.
* CODE[2:0] shows the calibration's code (the locked code once CAL_DONE is high).
.subckt erdon CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RST_N CAL_DONE CAL_FLAG CODE0 CODE1 CODE2 VDD VSS
XCTL CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 REQP REQT0 REQT1 CODE0 CODE1 CODE2 CAL_DONE AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 PCHB WEN FOOT BOOST WLEN SAE RPCHB RWEN RD RWL FOOTR BOOSTR RC0 RC1 RC2 TAPSEL DIVEN MC0 MC1 MC2 FCLK VDD VSS control
XCAL FCLK RST_N ALL0 ALL1 CODE0 CODE1 CODE2 CAL_DONE CAL_FLAG REQP REQT0 REQT1 VDD VSS erdon_cal
XDEC AR0 AR1 AR2 AR3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder
* columns 0-14; column 15 is column_core (with the NBL bank), the far column
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BLB0 DR0 WEN PCHB SAE NBL Q0 VDD VSS column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL1 BLB1 DR1 WEN PCHB SAE NBL Q1 VDD VSS column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL2 BLB2 DR2 WEN PCHB SAE NBL Q2 VDD VSS column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL3 BLB3 DR3 WEN PCHB SAE NBL Q3 VDD VSS column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL4 BLB4 DR4 WEN PCHB SAE NBL Q4 VDD VSS column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL5 BLB5 DR5 WEN PCHB SAE NBL Q5 VDD VSS column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL6 BLB6 DR6 WEN PCHB SAE NBL Q6 VDD VSS column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL7 BLB7 DR7 WEN PCHB SAE NBL Q7 VDD VSS column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL8 BLB8 DR8 WEN PCHB SAE NBL Q8 VDD VSS column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL9 BLB9 DR9 WEN PCHB SAE NBL Q9 VDD VSS column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL10 BLB10 DR10 WEN PCHB SAE NBL Q10 VDD VSS column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL11 BLB11 DR11 WEN PCHB SAE NBL Q11 VDD VSS column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL12 BLB12 DR12 WEN PCHB SAE NBL Q12 VDD VSS column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL13 BLB13 DR13 WEN PCHB SAE NBL Q13 VDD VSS column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL14 BLB14 DR14 WEN PCHB SAE NBL Q14 VDD VSS column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL15 BLB15 DR15 WEN PCHB SAE NBL Q15 VDD VSS FOOT BOOST MC0 MC1 MC2 column_core
* pre-layout wire loads, one per column slot
XWIRE0 BL0 BLB0 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE1 BL1 BLB1 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE2 BL2 BLB2 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE3 BL3 BLB3 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE4 BL4 BLB4 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE5 BL5 BLB5 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE6 BL6 BLB6 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE7 BL7 BLB7 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE8 BL8 BLB8 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE9 BL9 BLB9 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE10 BL10 BLB10 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE11 BL11 BLB11 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE12 BL12 BLB12 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE13 BL13 BLB13 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
XWIRE14 BL14 BLB14 NBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS wireload
* column 15 is the drawn column_core: its extracted wiring replaces its wire load
* the control's trunks across each column slot (cells/trunkload.spice)
XTRUNK0 SAE WEN PCHB VSS trunkload
XTRUNK1 SAE WEN PCHB VSS trunkload
XTRUNK2 SAE WEN PCHB VSS trunkload
XTRUNK3 SAE WEN PCHB VSS trunkload
XTRUNK4 SAE WEN PCHB VSS trunkload
XTRUNK5 SAE WEN PCHB VSS trunkload
XTRUNK6 SAE WEN PCHB VSS trunkload
XTRUNK7 SAE WEN PCHB VSS trunkload
XTRUNK8 SAE WEN PCHB VSS trunkload
XTRUNK9 SAE WEN PCHB VSS trunkload
XTRUNK10 SAE WEN PCHB VSS trunkload
XTRUNK11 SAE WEN PCHB VSS trunkload
XTRUNK12 SAE WEN PCHB VSS trunkload
XTRUNK13 SAE WEN PCHB VSS trunkload
XTRUNK14 SAE WEN PCHB VSS trunkload
XTRUNK15 SAE WEN PCHB VSS trunkload
XREP RWL RWEN RD TAPSEL FOOTR BOOSTR RC0 RC1 RC2 ALL0 ALL1 RPCHB DIVEN VDD VSS replica_column
.ends erdon
