# ==============================================================================
# bitcell.tcl: ERDON 6T cell, 3.90 x 3.70 um, tiles by mirroring in Y
# ==============================================================================
# Left and right halves mirror each other about x = 0; VSS (bottom edge) and VDD
# (top edge) rails with their taps are shared with the mirrored neighbours.
# Metal: BL, BLB vertical metal2; WL, VDD, VSS horizontal metal1; q and qb on li
# and metal1 inside the cell.

source [file join [file dirname [info script]] lib.tcl]

set top bitcell_h
load $top

# rows: NMOS diffusion centre 1.00, PMOS 2.86; cell 3.70 high, x from -1.95 to 1.95
set yn 1.00
set yp 2.86
set H  3.70
set X  1.95

# pull-downs: 1.0/0.3, sharing their VSS diffusion and contact at x = 0
dev $top sky130_fd_pr__nfet_01v8 -0.295 $yn {} w 1.0 l 0.3 topc 0 botc 0
dev $top sky130_fd_pr__nfet_01v8  0.295 $yn {} w 1.0 l 0.3 topc 0 botc 0
# pass gates: 0.6/0.45, gate contact below for WL (origin 0.155 below the diffusion centre)
dev $top sky130_fd_pr__nfet_01v8 -1.30 [expr {$yn - 0.155}] {} w 0.6 l 0.45 topc 0 botc 1
dev $top sky130_fd_pr__nfet_01v8  1.30 [expr {$yn - 0.155}] {} w 0.6 l 0.45 topc 0 botc 1
# pull-ups: 0.84/0.15, sharing their VDD diffusion and contact at x = 0
dev $top sky130_fd_pr__pfet_01v8 -0.22 $yp {} w 0.84 l 0.15 topc 0 botc 0
dev $top sky130_fd_pr__pfet_01v8  0.22 $yp {} w 0.84 l 0.15 topc 0 botc 0

# q and qb diffusions: PG and PD differ in width, so the step sits 0.34 um from the
# PG gate and each keeps its own contact column
rect ndiff -0.80 0.70 -0.72 1.30
rect ndiff  0.72 0.70  0.80 1.30

# inverter gates: PD and PU polys joined between the rows, aligned on their inner edge
rect poly -0.295 1.50 -0.145 2.44
rect poly  0.145 1.50  0.295 2.44
# gate contacts, offset outwards so the two pads keep 0.29 um apart; the PMOS row sits
# 0.235 um above the qb contact (licon.9 + psdm.5a)
rect poly  0.145 1.61  0.415 1.94
cut  pc    0.28  1.775
rect poly -0.415 1.95 -0.145 2.28
cut  pc   -0.28  2.115

# q: PG and PD contacts strapped on li, li up to the q track, over to PDR/PUR's gate
rect li -1.015 0.83 -0.505 1.17
rect li -0.675 0.50 -0.505 1.86
rect li -0.675 1.69  0.445 1.86
# qb: the same turned by 180 degrees, the track under the PMOS row
rect li  0.505 0.83  1.015 1.17
rect li  0.355 2.03  0.525 2.95
rect li -0.445 2.03  0.525 2.20
# q and qb on metal1 from the NMOS drain to the PMOS drain
cut  mcon -0.59 $yn
cut  mcon -0.44 $yp
rect metal1 -0.705 0.855 -0.325 3.005
cut  mcon  0.59 $yn
cut  mcon  0.44 $yp
rect metal1  0.325 0.855  0.705 3.005

# WL on metal1 over the PG gate contacts
cut  mcon -1.30 0.425
cut  mcon  1.30 0.425
rect metal1 -$X 0.31 $X 0.54

# BL and BLB: metal2 columns, via stack on the PG outer contacts
foreach x {-1.67 1.67} {
    cut  mcon $x $yn
    rect metal1 [expr {$x - 0.13}] 0.84 [expr {$x + 0.13}] 1.16
    cut  via1 $x $yn 0.26
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $H
}

# VSS: substrate tap on the bottom edge, li down from the shared PD source
rect psd -0.60 -0.145 0.60 0.145
rect li  -0.53 -0.085 0.53 0.085
rect li  -0.085 0 0.085 0.60
foreach x {-0.36 0 0.36} { cut psc $x 0; cut mcon $x 0 }
rect metal1 -$X -0.17 $X 0.17

# VDD: n-well tap on the top edge, li up from the shared PU source
rect nwell -$X 2.00 $X [expr {$H + 0.33}]
rect nsd -0.60 [expr {$H - 0.145}] 0.60 [expr {$H + 0.145}]
rect li  -0.53 [expr {$H - 0.085}] 0.53 [expr {$H + 0.085}]
rect li  -0.085 3.20 0.085 $H
foreach x {-0.36 0 0.36} { cut nsc $x $H; cut mcon $x $H }
rect metal1 -$X [expr {$H - 0.17}] $X [expr {$H + 0.17}]

finish $top bitcell {
    {BL metal2 -1.67 2.0} {BLB metal2 1.67 2.0} {WL metal1 -1.0 0.425}
    {VDD metal1 -1.0 3.70} {VSS metal1 -1.0 0.0}
}
quit -noprompt
