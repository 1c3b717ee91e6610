* ==============================================================================
* nbl_caps.spice: the NBL bank's MIM units as drawn (dummies shorted, not listed)
* ==============================================================================
.subckt nbl_caps NBL P0 P1 P2
XCU0 NBL P0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU1 NBL P1 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU2 NBL P1 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU3 NBL P2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU4 NBL P2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU5 NBL P2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCU6 NBL P2 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
.ends nbl_caps
