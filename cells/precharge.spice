* precharge: PMOS precharge of a bitline pair to VDD plus an equaliser.
* PCHB low = precharge on.  The control never lets it overlap WL or WEN.
* Sizes: after a write the low bitline sits at the assisted level (down to
* -250 mV); 1.0 um devices bring ~30 fF back to within 10 mV of VDD in ~2 ns at
* ss_cold, and the precharge window is >= 30 ns, so they are not the timing limit.
.subckt precharge BL BLB PCHB VDD
XPBL BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up of BL: 1.0/0.15, see header
XPBR BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up of BLB: same as BL for symmetry
XPEQ BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* equaliser: half width, it only removes the residual split after a read
.ends precharge
