* write_driver: one column's write path onto the shared negative-bitline rail.
* D=1 writes 1 (q high): BLB is the low side, pulled to NBL; BL is held at VDD.
* D=0 writes 0: BL to NBL, BLB held at VDD.  WEN low: all four devices off.
* The NMOS whose sources see NBL are driven by inverters whose low rail is NBL, so
* an off driver has Vgs = 0 even while NBL is below ground (plan: order rules).
* The PMOS hold devices keep the far (high) bitline at VDD (review F1).
.subckt write_driver D WEN BL BLB NBL VDD VSS
* logic at VDD/VSS: dn = !D, na = !(WEN & !D) (low when writing 0), nb = !(WEN & D)
XDI1 dn D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDI2 dn D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D inverter: minimum, it drives two gates only
XNA1 na WEN xa VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 xa dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA3 na WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA4 na dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND2 (WEN, !D): series NMOS doubled to match one pull-up; drives MPB and the BL gate driver
XNB1 nb WEN xb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB2 xb D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB3 nb WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB4 nb D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND2 (WEN, D): mirror of the one above
* gate drivers referenced to NBL: ga = !na (high when writing 0), gb = !nb
XGA1 ga na NBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGA2 ga na VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up 1.0 um: turns the 3 um driver on in ~0.1 ns; pull-down to NBL keeps it off
XGB1 gb nb NBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGB2 gb nb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drivers
XMNA BL ga NBL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* BL to NBL: 3 um keeps the bump of a flipping cell's charge on the low bitline small
* (about 0.5 kohm at Vgs 1.3 V) and discharges ~30 fF from VDD in < 0.5 ns
XMNB BLB gb NBL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* BLB to NBL: same as BL
XMPA BL nb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds BL at VDD while writing 1 against the cell's 0 node (F1); 2 um: with 1 um the far
* bitline fell 107-113 mV at the hot corners, where the deeper rail opens the PG harder
XMPB BLB na VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds BLB at VDD while writing 0
.ends write_driver
