* rep_divider: the replica column's +100 mV tap.  A res_high_po string from VDD,
* switched by a PMOS, sets TAP = VDD * Rb / (Rt + Rb) = VDD / 10 less the switch's drop:
* >= 111 mV at 1.14 V, ~130 mV at 1.32 V, so a replica that writes from TAP proves
* >= 100 mV of margin at every supply and corner.
* Thevenin ~1.9 kohm (2.1 k || 19 k): with the decoupling it settles the replica rail (~1.4 pF) from
* VSS to TAP in the half cycle the FSM gives it (plan; review F3).  EN low: string
* off, TAP falls to VSS through Rb; ~55 uA only while calibrating.
.subckt rep_divider EN TAP VDD VSS
XEI1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEI2 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* EN inverter: minimum
XSW top enb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* switch: 40 um, ~0.2 kohm at tt and ~0.4 kohm on the slow-pfet sf die (1 % and 2 % of the
* string).  A 4 um switch was ~1.8 kohm and dropped 0.3 V at sf_cold (TAP 84 mV, design notes)
* Rt and Rb: ten equal 1 x 5.6 um res_high_po segments, nine above TAP and one below, so the
* ratio is set by segment count alone (head, body and their temperature coefficients cancel);
* a 1 um width keeps the poly mismatch of each segment well under 1 %.  ~2.1 kohm each
XRT1 top m1 VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
XRT2 m1 m2 VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
XRT3 m2 m3 VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
XRT4 m3 m4 VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
XRT5 m4 m5 VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
XRT6 m5 m6 VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
XRT7 m6 m7 VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
XRT8 m7 m8 VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
XRT9 m8 TAP VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
XRB TAP VSS VSS sky130_fd_pr__res_high_po w=1.0 l=5.6
XCD1 VDD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD2 VDD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD3 VDD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD4 VDD TAP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
* decoupling: four 20 x 10 um PMOS in inversion (gate at TAP, channel at VDD), ~6.8 pF:
* the replica bitline's ~45 fC (pulled from VDD to TAP) then moves TAP by ~5 mV
.ends rep_divider
