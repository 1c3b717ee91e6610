* bitcell: ERDON 6T SRAM cell, SKY130 nfet_01v8 / pfet_01v8, logic rules.
* Ports BL BLB WL VDD VSS; storage nodes q (BL side) and qb (BLB side).
* Symmetric: each left device has an identical right twin.
*
* What sets the sizes (sizing study in the design notes):
* - V_flip (write trip) is set by PG against PU.  In this kit a long, weak
*   PU leaves V_flip at the trip point of the other inverter, 400-550 mV; a
*   strong PU is what brings it down to about +100 mV on the write-worst
*   die (fs: slow nfet, fast pfet; at 1.14 V, 70 C).
* - sigma(V_flip) is mostly PG's threshold mismatch, then PU's.  Measured
*   sigma(Vth) in this kit: nfet 0.42/0.15 53 mV, 0.60/0.45 11.5 mV,
*   1.00/0.30 10 mV; pfet 0.42/0.15 22 mV, 0.84/0.15 16 mV.
* - Read SNM is set by PD against PG (strength ratio about 2.5).
* - Read current is PG and PD in series: about 21 uA at ss, 1.14 V, 0 C.
* Junctions: ad = as = W * 0.29 um, pd = ps = 2 * (W + 0.29) um, one
* contacted diffusion end each side; the drawn cell shares diffusions and its
* extraction replaces these.
.subckt bitcell BL BLB WL VDD VSS
* pull-down: L 2x min for matching (53 -> 10 mV sigma Vth); W 1.0 for the
* PD/PG ratio (read SNM) and a small series drop in the read current
XPDL q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDR qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up: min L and 2x min W, strong enough against PG to put V_flip near
* +100 mV on the write-worst die; 0.84 um also halves its mismatch area term
XPUL q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPUR qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pass gate: L 0.45 weakens it against PU (the V_flip knob: about -24 mV per
* +0.05 um) and gives sigma Vth 11.5 mV, so sigma(V_flip) about 14 mV;
* W 0.6 keeps the read current above 19 uA at ss, 1.14 V, 0 C
XPGL BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.45 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPGR BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.45 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends bitcell
