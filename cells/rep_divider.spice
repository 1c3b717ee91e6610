* rep_divider: the replica column's +100 mV tap.  A res_high_po string from VDD,
* switched by a PMOS, sets TAP = VDD * Rb / (Rt + Rb) ~ 0.092 VDD: ~105 mV at 1.14 V,
* ~120 mV at 1.32 V, so a replica that writes from TAP proves >= 100 mV of margin.
* Ratio of like resistors: the poly corner cancels; the head resistance is in both.
* Thevenin ~1.9 kohm: with the decoupling it settles the replica rail (~1.4 pF) from
* VSS to TAP in the half cycle the FSM gives it (plan; review F3).  EN low: string
* off, TAP falls to VSS through Rb; ~50 uA only while calibrating.
.subckt rep_divider EN TAP VDD VSS
XEI1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEI2 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* EN inverter: minimum
XSW top enb VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch: 4 um, ~150 ohm, 0.5% of Rt
XRT1 top m1 VSS sky130_fd_pr__res_high_po w=1.0 l=19
XRT2 m1 m2 VSS sky130_fd_pr__res_high_po w=1.0 l=19
XRT3 m2 TAP VSS sky130_fd_pr__res_high_po w=1.0 l=19
* Rt: three 1 x 19 um segments, ~6.5 kohm each; w = 1 um keeps poly mismatch < 1%
XRB TAP VSS VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
* Rb: one 1 x 5.6 um segment, ~2.1 kohm
XCD1 VDD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD2 VDD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD3 VDD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD4 VDD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
* decoupling: four 20 x 10 um PMOS in inversion (gate at TAP, channel at VDD), ~6.8 pF:
* the replica bitline's ~45 fC (pulled from VDD to TAP) then moves TAP by ~5 mV
.ends rep_divider
