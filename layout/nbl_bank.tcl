# ==============================================================================
# nbl_bank.tcl: NBL footer, plate drivers, the MIM row and C_F
# ==============================================================================
# Drivers on one row-and-channel strip (as the write driver: NBL rail above VSS);
# the MIM row over them, its code lines fed by metal2 from each plate driver;
# C_F to the row's right, its top plate on the NBL line, its bottom plate on VSS.

source [file join [file dirname [info script]] lib.tcl]

set top nbl_bank_h
load $top

set XL -0.50
set XR 22.00
set nt 2.00
set pb 3.98
set H  6.45
set ny [expr {$nt - 0.21}]
set py [expr {$pb + 0.21}]
set yb 0.50
foreach k {0 1 2 3} { set t($k) [expr {$nt + 0.275 + 0.46 * $k}] }

# n fingers from contact x0: NMOS of width wn and PMOS of width wp (0: none)
proc fingers {x0 n wn wp} {
    for {set j 0} {$j < $n} {incr j} {
        set x [expr {$x0 + 0.22 + 0.44 * $j}]
        if {$wn > 0} { ndev $x $wn }
        if {$wp > 0} { pdev $x $wp }
    }
}

# ---- devices
# footb = !FOOT; gf = !footb with its low rail on NBL (2 um pull-up); footer 16 x 1.0 um
fingers 0.00 1 0.42 0.84
fingers 1.00 1 0.84 2.0
fingers 2.00 16 1.0 0
# plate drivers K = 0, 1, 2: NAND (BOOST, CK), then two inverters, the last 1 / 2 / 4 fingers
# of 1.0 / 2.0 um so every unit sees the same edge
foreach x0 {9.60 13.04 16.92} { fingers $x0 2 0.84 0.42 }
fingers 11.04 1 0.42 0.84
fingers 12.04 1 1.0  2.0
fingers 14.48 1 0.42 0.84
fingers 15.48 2 1.0  2.0
fingers 18.36 2 0.42 0.84
fingers 19.80 4 1.0  2.0

# ---- gates: t0 footb n0 n1 n2, t1 FOOT gf m0 m1 m2, t2 BOOST, t3 C0 C1 C2 p2
foreach {x k} {0.22 1 1.22 0 9.82 2 10.26 3 11.26 0 12.26 1 13.26 2 13.70 3 14.70 0
               15.70 1 16.14 1 17.14 2 17.58 3 18.58 0 19.02 0 20.02 1 20.46 1 20.90 1 21.34 1} {
    gate $x $nt $k
    rect poly [expr {$x - 0.075}] $t($k) [expr {$x + 0.075}] $pb
}
for {set j 0} {$j < 16} {incr j} { gate [expr {2.22 + 0.44 * $j}] $nt 1 }
bridge 2.22 8.82 1
bridge 15.70 16.14 1
bridge 18.58 19.02 0
bridge 20.02 21.34 1

# ---- drains: NAND outputs to t0; inverter outputs on one metal2 from NMOS to PMOS
foreach x {9.60 13.04 16.92} { m2 $x $ny 0 }
foreach x {10.04 13.48 17.36} { m2 $x $py 0 }
foreach {x k} {0 0 1.00 1 11.04 1 14.48 1 18.80 1 12.04 - 15.92 - 20.24 3 21.12 3} {
    dvia $x $ny
    dvia $x $py
    rect metal2 [expr {$x - 0.13}] [expr {$ny - 0.16}] [expr {$x + 0.13}] [expr {$py + 0.16}]
    if {$k ne "-"} { dvia_track $x $k }
}

# ---- tracks
track 0 0 1.22;  track 0 9.60 11.26;  track 0 13.04 14.70;  track 0 16.92 19.02
track 1 0.22 0.22;  track 1 1.00 8.82;  track 1 11.04 12.26;  track 1 14.48 16.14;  track 1 18.80 21.34
track 2 9.82 17.14
track 3 10.26 10.26;  track 3 13.70 13.70;  track 3 17.58 17.58;  track 3 20.24 21.12

# ---- sources: VSS and VDD to the edge rails, NBL (gf's pull-down, footer drains) to its rail
set vss {0.44 10.48 11.48 12.48 13.92 14.92 15.48 16.36 17.80 18.36 19.24 19.80 20.68 21.56}
for {set i 0} {$i <= 16} {incr i 2} { lappend vss [expr {2.0 + 0.44 * $i}] }
foreach x $vss { rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$nt - 0.3}] }
set nbl {1.44}
for {set i 1} {$i < 16} {incr i 2} { lappend nbl [expr {2.0 + 0.44 * $i}] }
foreach x $nbl {
    rect li [expr {$x - 0.085}] [expr {$yb - 0.085}] [expr {$x + 0.085}] [expr {$nt - 0.3}]
    cut  mcon $x $yb
}
rect metal1 -1.50 [expr {$yb - 0.17}] $XR [expr {$yb + 0.17}]
foreach x {0.44 1.44 9.60 10.48 11.48 12.48 13.04 13.92 14.92 15.48 16.36 16.92 17.80 18.36 19.24 19.80 20.68 21.56} {
    rect li [expr {$x - 0.085}] [expr {$pb + 0.3}] [expr {$x + 0.085}] $H
}
rails $XL $XR $H
rect nwell $XL [expr {$pb - 0.39}] $XR [expr {$H + 0.33}]

# ---- MIM row over the drivers; plate drivers' outputs up on metal2 to the code lines
set y0 10.50
set W [caprow $top 0 $y0]
foreach {x y} [list 12.04 [expr {$y0 - 1.5}] 15.92 [expr {$y0 - 2.5}] 20.24 [expr {$y0 - 3.5}] 21.12 [expr {$y0 - 3.5}]] {
    rect metal2 [expr {$x - 0.13}] $py [expr {$x + 0.13}] $y
    rect metal2 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    cut  via2 $x $y 0.28
}
# NBL rail up to the NBL line: via stack at the left edge, metal4 up
set xs -1.20
rect metal2 [expr {$xs - 0.225}] [expr {$yb - 0.225}] [expr {$xs + 0.225}] [expr {$yb + 0.225}]
cut  via1 $xs $yb 0.26
rect metal3 [expr {$xs - 0.25}] [expr {$yb - 0.25}] [expr {$xs + 0.25}] [expr {$yb + 0.25}]
cut  via2 $xs $yb 0.28
cut  via3 $xs $yb 0.32
rect metal4 [expr {$xs - 0.25}] [expr {$yb - 0.25}] [expr {$xs + 0.25}] [expr {$y0 + 6.5}]
rect metal4 [expr {$xs - 0.25}] [expr {$y0 + 5.9}] 0 [expr {$y0 + 6.5}]

# ---- C_F 28 x 28 um beside the row, 1.34 um clear of its last unit's plate (capm.11)
set xc [expr {$W + 1.9}]
box [um $xc] 0 [um $xc] 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cf w 28 l 28
load $top
# top plate: the NBL line runs on into it
rect metal4 $W [expr {$y0 + 5.9}] [expr {$xc + 5.0}] [expr {$y0 + 6.5}]
# bottom plate: down from its contact strip to the VSS rail
set xb [expr {$xc + 29.6}]
rect metal1 $XR -0.17 [expr {$xb + 0.3}] 0.17
rect metal1 [expr {$xb - 0.3}] -0.17 [expr {$xb + 0.3}] 0.9
cut  via1 $xb 0.6 0.26
rect metal2 [expr {$xb - 0.3}] 0.3 [expr {$xb + 0.3}] 0.9
cut  via2 $xb 0.6 0.28

finish $top nbl_bank [list \
    [list NBL metal1 -1.0 $yb] [list FOOT metal1 0.22 $t(1)] [list BOOST metal1 12.0 $t(2)] \
    [list C0 metal1 10.26 $t(3)] [list C1 metal1 13.70 $t(3)] [list C2 metal1 17.58 $t(3)] \
    [list VDD metal1 5.0 $H] {VSS metal1 5.0 0.0}]
quit -noprompt
