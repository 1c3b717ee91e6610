* rep_divider: the replica column's +100 mV tap.  A res_high_po string from VDD,
* switched by a PMOS, sets TAP = VDD * Rb / (Rt + Rb) = VDD / 10 less the switch's drop:
* >= 111 mV at 1.14 V, ~130 mV at 1.32 V, so a replica that writes from TAP proves
* >= 100 mV of margin at every supply and corner.
* TAP is decoupled to VSS only: a capacitor to VDD makes TAP follow a supply step with the
* capacitive ratio (0.85) instead of the resistive one (0.10), and a droop during a trial
* then locks a lower code (review R8).  EN low: string off, TAP falls to VSS through Rb;
* ~0.27 mA at 1.14 V, only while calibrating.
.subckt rep_divider EN TAP VDD VSS
XEI1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEI2 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* EN inverter: minimum; it switches once at start-up and once at lock
XSW top enb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=4
* switch: 4 x 40 um, ~50 ohm at tt and ~0.1 kohm on the slow-pfet sf die (1 % and 2 % of the
* string).  A 4 um switch was ~1.8 kohm and dropped 0.3 V at sf_cold (TAP 84 mV, design notes)
* Rt and Rb: ten equal 2.85 x 3 um res_high_po segments (~0.42 kohm each), nine above TAP and
* one below, so the ratio is set by segment count alone (head, body and their temperature
* coefficients cancel).  Thevenin ~0.38 kohm: TAP recovers from the replica bitline's charge
* within the trial (about 5 ns with the decoupling) and from the rail's connection at TAPSEL
* within the half cycle the FSM gives it (review F3)
XRT1 top m1 VSS sky130_fd_pr__res_high_po w=2.85 l=3.0
XRT2 m1 m2 VSS sky130_fd_pr__res_high_po w=2.85 l=3.0
XRT3 m2 m3 VSS sky130_fd_pr__res_high_po w=2.85 l=3.0
XRT4 m3 m4 VSS sky130_fd_pr__res_high_po w=2.85 l=3.0
XRT5 m4 m5 VSS sky130_fd_pr__res_high_po w=2.85 l=3.0
XRT6 m5 m6 VSS sky130_fd_pr__res_high_po w=2.85 l=3.0
XRT7 m6 m7 VSS sky130_fd_pr__res_high_po w=2.85 l=3.0
XRT8 m7 m8 VSS sky130_fd_pr__res_high_po w=2.85 l=3.0
XRT9 m8 TAP VSS sky130_fd_pr__res_high_po w=2.85 l=3.0
XRB TAP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=3.0
XCD1 VSS TAP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD2 VSS TAP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD3 VSS TAP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD4 VSS TAP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD5 VSS TAP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD6 VSS TAP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD7 VSS TAP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCD8 VSS TAP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
* decoupling to VSS: eight 20 x 10 um PMOS in accumulation (gate at TAP, n-well, source and
* drain at VSS), 0.77 pF each at 0.11 V (3.8 fF/um2, measured, tt)
XCM1 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=48 l=48
* MIM over the PMOS, ~4.2 pF more in about the same area: ~10 pF in all, so the replica
* bitline's ~50 fC (pulled from VDD to TAP) moves TAP by ~4 mV before the string restores it;
* with 2.9 pF of MIM and 0.52 kohm segments TAP moved 4.95 mV at fs_hot (design notes)
.ends rep_divider
