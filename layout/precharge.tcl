# ==============================================================================
# precharge.tcl: bitline precharge and equaliser, 3.90 x 4.00 um, bitcell pitch
# ==============================================================================
# BL and BLB on the bitcell's metal2 columns; PCHB and VDD horizontal metal1.

source [file join [file dirname [info script]] lib.tcl]

set top precharge_h
load $top

set X  1.95
set H  4.00
set yc 0.30
set yb 0.87
set ya 2.50

# pull-ups 2.0/0.15, sharing their VDD diffusion and contact at x = 0; their bottoms stay
# at 1.5 um on the PCHB poly line, so the cell grows upwards
dev $top sky130_fd_pr__pfet_01v8 -0.22 $ya {} w 2.0 l 0.15 topc 0 botc 0
dev $top sky130_fd_pr__pfet_01v8  0.22 $ya {} w 2.0 l 0.15 topc 0 botc 0
# equaliser 0.42/0.15 on the cell's centre line, below them
dev $top sky130_fd_pr__pfet_01v8  0    $yb {} w 0.42 l 0.15 topc 0 botc 0

# PCHB: one poly line through all three gates, its contact under the equaliser
rect poly -0.295 1.20 0.295 1.40
rect poly -0.075 $yc 0.075 $yb
rect poly -0.135 [expr {$yc - 0.165}] 0.135 [expr {$yc + 0.165}]
cut  pc   0 $yc
rect li   -0.165 [expr {$yc - 0.085}] 0.165 [expr {$yc + 0.085}]
cut  mcon 0 $yc
rect metal1 -$X [expr {$yc - 0.115}] $X [expr {$yc + 0.115}]

# BL and BLB: metal1 from each drain out to the metal2 columns
foreach s {-1 1} {
    set xm [expr {$s * 1.67}]
    foreach {xd y} [list [expr {$s * 0.22}] $yb [expr {$s * 0.44}] $ya] {
        cut  mcon $xd $y
        rect metal1 [expr {min($xm, $xd) - 0.145}] [expr {$y - 0.115}] [expr {max($xm, $xd) + 0.145}] [expr {$y + 0.115}]
        rect metal1 [expr {$xm - 0.13}] [expr {$y - 0.16}] [expr {$xm + 0.13}] [expr {$y + 0.16}]
        cut  via1 $xm $y 0.26
    }
    rect metal2 [expr {$xm - 0.13}] 0 [expr {$xm + 0.13}] $H
}

# VDD: n-well tap on the top edge, li up from the shared source
rect nwell -$X 0 $X [expr {$H + 0.33}]
rect nsd -0.60 [expr {$H - 0.145}] 0.60 [expr {$H + 0.145}]
rect li  -0.53 [expr {$H - 0.085}] 0.53 [expr {$H + 0.085}]
rect li  -0.085 2.40 0.085 $H
foreach x {-0.36 0 0.36} { cut nsc $x $H; cut mcon $x $H }
rect metal1 -$X [expr {$H - 0.17}] $X [expr {$H + 0.17}]

finish $top precharge [list \
    {BL metal2 -1.67 1.5} {BLB metal2 1.67 1.8} {PCHB metal1 -1.0 0.30} [list VDD metal1 0.6 $H]]
quit -noprompt
