* precharge: PMOS precharge of a bitline pair to VDD plus an equaliser.
* PCHB low = precharge on.  The control never lets it overlap WL or WEN.
* Sizes: after a write the low bitline sits at the assisted level (down to -250 mV) and the high
* one at VDD; at the precharge's start the equaliser shares the two, and the high bitline dipped
* 107-113 mV at the hot corners with 1.0 um pull-ups and a 0.5 um equaliser (design notes).  The
* pull-ups carry the restore and the equaliser only trims the residual split of a read.
.subckt precharge BL BLB PCHB VDD
XPBL BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up of BL: 2.0/0.15, holds the high bitline against the equaliser's charge sharing
XPBR BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up of BLB: same as BL for symmetry
XPEQ BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* equaliser: minimum width, a fifth of a pull-up
.ends precharge
