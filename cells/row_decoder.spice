* row_decoder: static NAND-inverter decoder with inverter-chain wordline drivers.
* A[1:0] and A[3:2] each predecode 2-to-4 (NAND2 + INV); a NAND3 of one line of each
* and WLEN selects the row; one inverter drives the wordline.
* WLEN low forces every WL low, so the control alone times the wordline.
* Wordline load: 16 cells x 2 access gates plus ~6 fF of wire, about 30-40 fF.
.subckt rd_inv A Y VDD VSS wn=0.42 wp=0.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rd_inv
.subckt rd_nand2 A B Y VDD VSS
* series NMOS doubled (0.84) to match one 0.84 PMOS
XN1 Y A x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 x B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rd_nand2
.subckt rd_nand3 A B C Y VDD VSS
* series NMOS tripled (1.26) to match one 0.84 PMOS
XN1 Y A x1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN2 x1 B x2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN3 x2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rd_nand3
.subckt row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* address complements; WLEN buffered once, it fans out to 16 NAND3 inputs

XIA0 A0 A0b VDD VSS rd_inv wn=0.42 wp=0.84
XIA1 A1 A1b VDD VSS rd_inv wn=0.42 wp=0.84
XIA2 A2 A2b VDD VSS rd_inv wn=0.42 wp=0.84
XIA3 A3 A3b VDD VSS rd_inv wn=0.42 wp=0.84
XWB1 WLEN wlenb VDD VSS rd_inv wn=0.84 wp=1.68
XWB2 wlenb wlbuf VDD VSS rd_inv wn=2.0 wp=4.0
* WLEN buffer (wlbuf): 2/4 um drives 16 NAND3 gates (~40 fF) in ~0.1 ns
* predecode: pa<k> selects A1A0 = k, pb<k> selects A3A2 = k
XPNa0 A0b A1b pa0b VDD VSS rd_nand2
XPIa0 pa0b pa0 VDD VSS rd_inv wn=0.84 wp=1.68
XPNa1 A0 A1b pa1b VDD VSS rd_nand2
XPIa1 pa1b pa1 VDD VSS rd_inv wn=0.84 wp=1.68
XPNa2 A0b A1 pa2b VDD VSS rd_nand2
XPIa2 pa2b pa2 VDD VSS rd_inv wn=0.84 wp=1.68
XPNa3 A0 A1 pa3b VDD VSS rd_nand2
XPIa3 pa3b pa3 VDD VSS rd_inv wn=0.84 wp=1.68
XPNb0 A2b A3b pb0b VDD VSS rd_nand2
XPIb0 pb0b pb0 VDD VSS rd_inv wn=0.84 wp=1.68
XPNb1 A2 A3b pb1b VDD VSS rd_nand2
XPIb1 pb1b pb1 VDD VSS rd_inv wn=0.84 wp=1.68
XPNb2 A2b A3 pb2b VDD VSS rd_nand2
XPIb2 pb2b pb2 VDD VSS rd_inv wn=0.84 wp=1.68
XPNb3 A2 A3 pb3b VDD VSS rd_nand2
XPIb3 pb3b pb3 VDD VSS rd_inv wn=0.84 wp=1.68
* predecode inverters 0.84/1.68: each drives four NAND3 inputs
* rows: NAND3 then one inverter, 2/4 um: it drives the wordline's ~80 fF (32 access gates and
* wire) in ~0.3 ns at ss_cold, and its ~9 fF input is a light load for the NAND3 (the first cut's
* three inverters cost two gate delays, ~0.6 ns at ss_cold, of the read access)
XR0N pa0 pb0 wlbuf r0n VDD VSS rd_nand3
XR0I r0n WL0 VDD VSS rd_inv wn=2.0 wp=4.0
XR1N pa1 pb0 wlbuf r1n VDD VSS rd_nand3
XR1I r1n WL1 VDD VSS rd_inv wn=2.0 wp=4.0
XR2N pa2 pb0 wlbuf r2n VDD VSS rd_nand3
XR2I r2n WL2 VDD VSS rd_inv wn=2.0 wp=4.0
XR3N pa3 pb0 wlbuf r3n VDD VSS rd_nand3
XR3I r3n WL3 VDD VSS rd_inv wn=2.0 wp=4.0
XR4N pa0 pb1 wlbuf r4n VDD VSS rd_nand3
XR4I r4n WL4 VDD VSS rd_inv wn=2.0 wp=4.0
XR5N pa1 pb1 wlbuf r5n VDD VSS rd_nand3
XR5I r5n WL5 VDD VSS rd_inv wn=2.0 wp=4.0
XR6N pa2 pb1 wlbuf r6n VDD VSS rd_nand3
XR6I r6n WL6 VDD VSS rd_inv wn=2.0 wp=4.0
XR7N pa3 pb1 wlbuf r7n VDD VSS rd_nand3
XR7I r7n WL7 VDD VSS rd_inv wn=2.0 wp=4.0
XR8N pa0 pb2 wlbuf r8n VDD VSS rd_nand3
XR8I r8n WL8 VDD VSS rd_inv wn=2.0 wp=4.0
XR9N pa1 pb2 wlbuf r9n VDD VSS rd_nand3
XR9I r9n WL9 VDD VSS rd_inv wn=2.0 wp=4.0
XR10N pa2 pb2 wlbuf r10n VDD VSS rd_nand3
XR10I r10n WL10 VDD VSS rd_inv wn=2.0 wp=4.0
XR11N pa3 pb2 wlbuf r11n VDD VSS rd_nand3
XR11I r11n WL11 VDD VSS rd_inv wn=2.0 wp=4.0
XR12N pa0 pb3 wlbuf r12n VDD VSS rd_nand3
XR12I r12n WL12 VDD VSS rd_inv wn=2.0 wp=4.0
XR13N pa1 pb3 wlbuf r13n VDD VSS rd_nand3
XR13I r13n WL13 VDD VSS rd_inv wn=2.0 wp=4.0
XR14N pa2 pb3 wlbuf r14n VDD VSS rd_nand3
XR14I r14n WL14 VDD VSS rd_inv wn=2.0 wp=4.0
XR15N pa3 pb3 wlbuf r15n VDD VSS rd_nand3
XR15I r15n WL15 VDD VSS rd_inv wn=2.0 wp=4.0
.ends row_decoder
