* row_decoder: static NAND-inverter decoder with inverter-chain wordline drivers.
* A[1:0] and A[3:2] each predecode 2-to-4 (NAND2 + INV); a NAND3 of one line of each
* and WLEN selects the row; three inverters (1x, 2.5x, 6x) drive the wordline.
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
* rows: NAND3 then three inverters; last stage 1.5/3 um pulls 40 fF in ~0.1 ns
XR0N pa0 pb0 wlbuf r0n VDD VSS rd_nand3
XR0I1 r0n r0a VDD VSS rd_inv wn=0.42 wp=0.84
XR0I2 r0a r0b VDD VSS rd_inv wn=0.6 wp=1.2
XR0I3 r0b WL0 VDD VSS rd_inv wn=1.5 wp=3.0
XR1N pa1 pb0 wlbuf r1n VDD VSS rd_nand3
XR1I1 r1n r1a VDD VSS rd_inv wn=0.42 wp=0.84
XR1I2 r1a r1b VDD VSS rd_inv wn=0.6 wp=1.2
XR1I3 r1b WL1 VDD VSS rd_inv wn=1.5 wp=3.0
XR2N pa2 pb0 wlbuf r2n VDD VSS rd_nand3
XR2I1 r2n r2a VDD VSS rd_inv wn=0.42 wp=0.84
XR2I2 r2a r2b VDD VSS rd_inv wn=0.6 wp=1.2
XR2I3 r2b WL2 VDD VSS rd_inv wn=1.5 wp=3.0
XR3N pa3 pb0 wlbuf r3n VDD VSS rd_nand3
XR3I1 r3n r3a VDD VSS rd_inv wn=0.42 wp=0.84
XR3I2 r3a r3b VDD VSS rd_inv wn=0.6 wp=1.2
XR3I3 r3b WL3 VDD VSS rd_inv wn=1.5 wp=3.0
XR4N pa0 pb1 wlbuf r4n VDD VSS rd_nand3
XR4I1 r4n r4a VDD VSS rd_inv wn=0.42 wp=0.84
XR4I2 r4a r4b VDD VSS rd_inv wn=0.6 wp=1.2
XR4I3 r4b WL4 VDD VSS rd_inv wn=1.5 wp=3.0
XR5N pa1 pb1 wlbuf r5n VDD VSS rd_nand3
XR5I1 r5n r5a VDD VSS rd_inv wn=0.42 wp=0.84
XR5I2 r5a r5b VDD VSS rd_inv wn=0.6 wp=1.2
XR5I3 r5b WL5 VDD VSS rd_inv wn=1.5 wp=3.0
XR6N pa2 pb1 wlbuf r6n VDD VSS rd_nand3
XR6I1 r6n r6a VDD VSS rd_inv wn=0.42 wp=0.84
XR6I2 r6a r6b VDD VSS rd_inv wn=0.6 wp=1.2
XR6I3 r6b WL6 VDD VSS rd_inv wn=1.5 wp=3.0
XR7N pa3 pb1 wlbuf r7n VDD VSS rd_nand3
XR7I1 r7n r7a VDD VSS rd_inv wn=0.42 wp=0.84
XR7I2 r7a r7b VDD VSS rd_inv wn=0.6 wp=1.2
XR7I3 r7b WL7 VDD VSS rd_inv wn=1.5 wp=3.0
XR8N pa0 pb2 wlbuf r8n VDD VSS rd_nand3
XR8I1 r8n r8a VDD VSS rd_inv wn=0.42 wp=0.84
XR8I2 r8a r8b VDD VSS rd_inv wn=0.6 wp=1.2
XR8I3 r8b WL8 VDD VSS rd_inv wn=1.5 wp=3.0
XR9N pa1 pb2 wlbuf r9n VDD VSS rd_nand3
XR9I1 r9n r9a VDD VSS rd_inv wn=0.42 wp=0.84
XR9I2 r9a r9b VDD VSS rd_inv wn=0.6 wp=1.2
XR9I3 r9b WL9 VDD VSS rd_inv wn=1.5 wp=3.0
XR10N pa2 pb2 wlbuf r10n VDD VSS rd_nand3
XR10I1 r10n r10a VDD VSS rd_inv wn=0.42 wp=0.84
XR10I2 r10a r10b VDD VSS rd_inv wn=0.6 wp=1.2
XR10I3 r10b WL10 VDD VSS rd_inv wn=1.5 wp=3.0
XR11N pa3 pb2 wlbuf r11n VDD VSS rd_nand3
XR11I1 r11n r11a VDD VSS rd_inv wn=0.42 wp=0.84
XR11I2 r11a r11b VDD VSS rd_inv wn=0.6 wp=1.2
XR11I3 r11b WL11 VDD VSS rd_inv wn=1.5 wp=3.0
XR12N pa0 pb3 wlbuf r12n VDD VSS rd_nand3
XR12I1 r12n r12a VDD VSS rd_inv wn=0.42 wp=0.84
XR12I2 r12a r12b VDD VSS rd_inv wn=0.6 wp=1.2
XR12I3 r12b WL12 VDD VSS rd_inv wn=1.5 wp=3.0
XR13N pa1 pb3 wlbuf r13n VDD VSS rd_nand3
XR13I1 r13n r13a VDD VSS rd_inv wn=0.42 wp=0.84
XR13I2 r13a r13b VDD VSS rd_inv wn=0.6 wp=1.2
XR13I3 r13b WL13 VDD VSS rd_inv wn=1.5 wp=3.0
XR14N pa2 pb3 wlbuf r14n VDD VSS rd_nand3
XR14I1 r14n r14a VDD VSS rd_inv wn=0.42 wp=0.84
XR14I2 r14a r14b VDD VSS rd_inv wn=0.6 wp=1.2
XR14I3 r14b WL14 VDD VSS rd_inv wn=1.5 wp=3.0
XR15N pa3 pb3 wlbuf r15n VDD VSS rd_nand3
XR15I1 r15n r15a VDD VSS rd_inv wn=0.42 wp=0.84
XR15I2 r15a r15b VDD VSS rd_inv wn=0.6 wp=1.2
XR15I3 r15b WL15 VDD VSS rd_inv wn=1.5 wp=3.0
.ends row_decoder
