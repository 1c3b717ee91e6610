* replica_column: eight cells on one bitline pair, all on RWL, written together by
* the calibration.  Per replica cell it copies one main column's write path: eight
* main write drivers in parallel, half of the main bank (C_F/2, Cu/2 units) and a
* balance capacitor for the 16 - 1 bitlines' worth of rail parasitics it lacks, so
* the assist dV per code and the rise per flipping cell track the array's (plan).
* Its rail NBLR rests on TAP (TAPSEL high, trials) or VSS (preset) while FOOTR is
* high; the bitline is pulled to that level with RWL low, then FOOTR opens, BOOSTR
* couples the rail down and RWL rises, so TAP absorbs only the bitline's charge (F3).
* ALL1 = all eight q high, ALL0 = all eight qb high: static detectors on the
* storage nodes.  Ports beyond the plan's list: PCHB (replica precharge, timed as
* the array's) and DIVEN (divider enable, off once calibration has locked).
.subckt rep_cell BL BLB WL Q QB VDD VSS
* the bitcell with its storage nodes brought out to the detectors; devices equal to
* cells/bitcell.spice (make test checks that they stay equal)
XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPGL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.45 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.45 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends rep_cell
.subckt rc_nand4 A B C D Y VDD VSS
* detector NAND4: minimum gates, one gate input per storage node (0.42/0.15, ~0.7 fF)
XN1 Y A x1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 x1 B x2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 x2 C x3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 x3 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 Y D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rc_nand4
.subckt rc_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 Y A x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 x B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rc_nor2
.subckt rc_inv A Y VDD VSS wn=0.42 wp=0.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rc_inv
.subckt rc_nand2 A B Y VDD VSS
XN1 Y A x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 x B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rc_nand2
.subckt replica_column RWL RWEN RD TAPSEL FOOTR BOOSTR C0 C1 C2 ALL0 ALL1 PCHB DIVEN VDD VSS
XRC0 RBL RBLB RWL q0 qb0 VDD VSS rep_cell
XRC1 RBL RBLB RWL q1 qb1 VDD VSS rep_cell
XRC2 RBL RBLB RWL q2 qb2 VDD VSS rep_cell
XRC3 RBL RBLB RWL q3 qb3 VDD VSS rep_cell
XRC4 RBL RBLB RWL q4 qb4 VDD VSS rep_cell
XRC5 RBL RBLB RWL q5 qb5 VDD VSS rep_cell
XRC6 RBL RBLB RWL q6 qb6 VDD VSS rep_cell
XRC7 RBL RBLB RWL q7 qb7 VDD VSS rep_cell
XPC RBL RBLB PCHB VDD precharge
* write path: eight main write drivers in parallel, one per replica cell
XWD0 RD RWEN RBL RBLB NBLR VDD VSS write_driver
XWD1 RD RWEN RBL RBLB NBLR VDD VSS write_driver
XWD2 RD RWEN RBL RBLB NBLR VDD VSS write_driver
XWD3 RD RWEN RBL RBLB NBLR VDD VSS write_driver
XWD4 RD RWEN RBL RBLB NBLR VDD VSS write_driver
XWD5 RD RWEN RBL RBLB NBLR VDD VSS write_driver
XWD6 RD RWEN RBL RBLB NBLR VDD VSS write_driver
XWD7 RD RWEN RBL RBLB NBLR VDD VSS write_driver
* detectors
XDA0 q0 q1 q2 q3 h0 VDD VSS rc_nand4
XDA1 q4 q5 q6 q7 h1 VDD VSS rc_nand4
XDA2 h0 h1 ALL1 VDD VSS rc_nor2
XDB0 qb0 qb1 qb2 qb3 l0 VDD VSS rc_nand4
XDB1 qb4 qb5 qb6 qb7 l1 VDD VSS rc_nand4
XDB2 l0 l1 ALL0 VDD VSS rc_nor2
* tap
XDIV DIVEN TAP VDD VSS rep_divider
* rail switches: FOOTR & TAPSEL -> NBLR to TAP; FOOTR & !TAPSEL -> NBLR to VSS.
* Gate drivers referenced to NBLR so both are off (Vgs = 0) while the rail is boosted.
XTI TAPSEL tsb VDD VSS rc_inv
XNT FOOTR TAPSEL gtn VDD VSS rc_nand2
XNV FOOTR tsb gvn VDD VSS rc_nand2
XGT1 gt gtn NBLR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGT2 gt gtn VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGV1 gv gvn NBLR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGV2 gv gvn VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST NBLR gt TAP VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* to TAP: half the main footer, ~140 ohm beside the divider's ~3 kohm
XSV NBLR gv VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* to VSS: half the main footer (the replica carries half the main rail's charge)
* bank: half of nbl_bank's; plate drivers NAND-INV-INV at half strength
XPA0 BOOSTR C0 pn0 VDD VSS rc_nand2
XPA1 pn0 pm0 VDD VSS rc_inv wn=0.42 wp=0.84
XPA2 pm0 pp0 VDD VSS rc_inv wn=1.0 wp=2.0
XPB0 BOOSTR C1 pn1 VDD VSS rc_nand2
XPB1 pn1 pm1 VDD VSS rc_inv wn=0.42 wp=0.84
XPB2 pm1 pp1 VDD VSS rc_inv wn=2.0 wp=4.0
XPC0 BOOSTR C2 pn2 VDD VSS rc_nand2
XPC1 pn2 pm2 VDD VSS rc_inv wn=0.84 wp=1.68
XPC2 pm2 pp2 VDD VSS rc_inv wn=4.0 wp=8.0
* half units: 5.3 um square = 7.5^2 / 2 um2 of MIM
XCU0 NBLR pp0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XCU1 NBLR pp1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XCU2 NBLR pp1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XCU3 NBLR pp2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XCU4 NBLR pp2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XCU5 NBLR pp2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XCU6 NBLR pp2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XCF NBLR VSS sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
* C_F / 2
XCB NBLR VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* balance, ~200 fF: eight main columns' bitline and wire load on the rail (8 x ~27 fF)
* less the replica's own single bitline; set so dV(7) of both rails agree
.ends replica_column
