* nbl_bank: the negative-bitline rail's footer and boost capacitors, shared by all
* 16 columns.  FOOT high: footer on, NBL at VSS.  BOOST high (with FOOT low): the
* bottom plates of the units whose code bit is set fall from VDD to VSS and couple
* NBL down by  dV(c) = VDD * c*Cu / (C_F + 7*Cu + C_par)   (plan, write assist).
* Unused units' plates rest at VDD, so every code sees the same total capacitance.
* C_F, a fixed MIM on the rail, makes the ratio mostly MIM over MIM (the MIM corner
* cancels) and keeps the rise from flipping cells small (review F2, F10).
.subckt nbl_bank NBL FOOT BOOST C0 C1 C2 VDD VSS
* footer: NMOS NBL-VSS; its gate low level is NBL so it is off (Vgs = 0) while the
* rail is below ground.  footb = !FOOT at VDD/VSS, gf = !footb referenced to NBL.
XFI1 footb FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFI2 footb FOOT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFG1 gf footb NBL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFG2 gf footb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* footer gate driver: 2 um pull-up turns the 16 um footer on within ~0.2 ns
XFOOT NBL gf VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* footer 16 um (~70 ohm): sinks 16 bitlines (~0.5 pC) in the WEN phase and returns the
* rail from its post-boost level to VSS in < 1 ns
* plate drivers: pK = !(BOOST & CK), rest at VDD, fall at BOOST where bit K is set
XA01 n0 BOOST ka0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA02 ka0 C0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA03 n0 BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA04 n0 C0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA05 m0 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA06 m0 n0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA07 p0 m0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA08 p0 m0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 0 plate driver, NAND-INV-INV; last stage 2/4 um for one unit (~115 fF): ~0.2 ns edge
XB01 n1 BOOST kb1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB02 kb1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB03 n1 BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB04 n1 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB05 m1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB06 m1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB07 p1 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB08 p1 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 1: two units, last stage doubled so every unit sees the same edge
XC01 n2 BOOST kc2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC02 kc2 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC03 n2 BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC04 n2 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC05 m2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC06 m2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC07 p2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC08 p2 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bit 2: four units, last stage four times bit 0's
* capacitors: top plate (c0) on NBL, bottom plate (c1) driven; unit 7.5 x 7.5 um = ~115 fF
XCU0 NBL p0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU1 NBL p1 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU2 NBL p1 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU3 NBL p2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU4 NBL p2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU5 NBL p2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU6 NBL p2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* seven separate unit instances (1/2/4), so the bank is common-centroid drawable
XCFA NBL VSS sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
XCFB NBL VSS sky130_fd_pr__cap_mim_m3_1 w=28.28 l=28.28
* C_F as two 28.28 um squares (1600 um2 together): the kit's MIM is at most 30 um a side
* C_F ~3.2 pF, 7 Cu ~0.8 pF, C_par ~0.5 pF: dV(7) ~ -0.18 VDD, -235 mV at ff_hot (limit -250).
* Bank and C_F are twice the first cut's (1.6 pF, 5 um units): the deeper top code leaves a
* guard code on the fs die, and the same charge of flipping cells lifts the larger rail half as
* far (review R1, F2)
.ends nbl_bank
