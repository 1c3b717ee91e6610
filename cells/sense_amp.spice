* sense_amp: PMOS-isolated cross-coupled latch with an NMOS tail, and an output
* latch that holds Q until the next read.
* SAE low: the latch nodes sa/sab follow BL/BLB through the isolation PMOS.
* SAE high: isolation off, tail on, the latch resolves the split; sa low means the
* BL side was discharged, i.e. the cell held q = 0, so Q goes 0.
.subckt sense_amp BL BLB SAE Q VDD VSS
XIS1 BL SAE sa VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIS2 BLB SAE sab VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* isolation: 0.84 um passes the split onto the latch node (~5 fF of devices, 14-16 fF
* with the drawn wiring) within the wordline's first nanosecond
XLN1 sa sab tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 sab sa tail VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch NMOS: 1.0/0.3 (WL 0.3 um2) gives sigma(Vth) ~ 25 mV per device, ~35 mV offset
* against a split of several hundred mV at SAE
XLP1 sa sab VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP2 sab sa VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* latch PMOS: restore the winning side to VDD; weaker than the NMOS so the NMOS decide
XTL tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 2 um resolves in ~0.3 ns at ss_cold
* output stage: x = !sa, y = !sab, then a NAND SR latch gated by SAE
XX1 x sa VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XX2 x sa VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XY1 y sab VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY2 y sab VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* x, y: equal loads on both latch nodes; 0.84/1.68 um, since the drawn x and y carry 13-14 fF
* of wiring and the minimum inverters left Q unset at ss_cold (design notes)
* rb = !(SAE & x): low resets Q to 0;  sb = !(SAE & y): low sets Q to 1
XR1 rb SAE xr VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR2 xr x VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR3 rb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR4 rb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1 sb SAE xs VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS2 xs y VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS3 sb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS4 sb y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* SR latch: qi = !(sb & qbi), qbi = !(rb & qi); 0.84 um pull-ups and doubled series NMOS
* (1.68 um) for the same drawn wiring
XQ1 qi sb xq VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQ2 xq qbi VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQ3 qi sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ4 qi qbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 qbi rb xp VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 xp qi VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP3 qbi rb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 qbi qi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output buffer Q = !qbi: 1 um / 2 um drives the macro pin and ~20 fF of wire
XO1 Q qbi VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2 Q qbi VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense_amp
