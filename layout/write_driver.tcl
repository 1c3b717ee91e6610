# ==============================================================================
# write_driver.tcl: one column's write path onto the NBL rail, 11.10 x 7.21 um
# ==============================================================================
# Rows and channel as in the sense amplifier.  NBL is a metal1 rail above VSS;
# the VSS sources pass under it on li.  The 3.0 um drivers are two 1.5 um fingers
# each, NBL on both outer contacts and the bitline in the middle.

source [file join [file dirname [info script]] lib.tcl]

set top write_driver_h
load $top

set XL -0.50
set XR 10.60
set nt 2.30
set pb 4.74
set H  7.21
set ny [expr {$nt - 0.21}]
set py [expr {$pb + 0.21}]
set yb 0.50
foreach k {0 1 2 3 4} { set t($k) [expr {$nt + 0.275 + 0.46 * $k}] }

# ---- devices: dn = !D, na = !(WEN dn), nb = !(WEN D), ga = !na and gb = !nb to NBL, drivers
ndev 0.22 0.42;  pdev 0.22 0.42
foreach x {1.22 1.66 2.66 3.10} { ndev $x 0.84; pdev $x 0.42 }
ndev 4.10 0.42;  pdev 4.10 1.0
ndev 7.54 0.42;  pdev 7.54 1.0
foreach x {5.10 5.54 8.54 8.98} { ndev $x 1.5 }
# hold PMOS 2.0 um, the schematic's; the PMOS row is as tall as they are
pdev 6.54 2.0
pdev 9.98 2.0

# ---- gates to their tracks: t0 dn ga gb, t1 D, t2 WEN, t3 na, t4 nb
foreach {x k} {0.22 1 1.22 2 1.66 0 2.66 2 3.10 1 4.10 3 7.54 4} {
    gate $x $nt $k
    rect poly [expr {$x - 0.075}] $t($k) [expr {$x + 0.075}] $pb
}
foreach {x k} {5.10 0 5.54 0 8.54 0 8.98 0} { gate $x $nt $k }
foreach {x k} {6.54 4 9.98 3} { gate $x $pb $k }
bridge 5.10 5.54 0
bridge 8.54 8.98 0

# ---- drains to their tracks: na, nb, BL, BLB
foreach {x k} {1.00 3 2.44 4 5.32 1 8.76 1} { m2 $x $ny $k }
foreach {x k} {1.44 3 2.88 4 6.32 1 9.76 1} { m2 $x $py $k }
# dn, ga, gb: one metal2 from the NMOS drain to the PMOS drain
foreach {x k} {0 0 3.88 0 7.32 0} {
    dvia $x $ny
    dvia $x $py
    rect metal2 [expr {$x - 0.13}] [expr {$ny - 0.16}] [expr {$x + 0.13}] [expr {$py + 0.16}]
    dvia_track $x $k
}

# ---- tracks
track 0 0 1.66;  track 0 3.88 5.54;  track 0 7.32 8.98
track 1 0.22 3.10;  track 1 5.32 6.32;  track 1 8.76 9.76
track 2 1.22 2.66
track 3 1.00 9.98
track 4 2.44 7.54

# ---- sources: VSS and VDD on li to the edge rails, NBL on li to its own rail
foreach x {0.44 1.88 3.32} { rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$nt - 0.3}] }
foreach x {4.32 4.88 5.76 7.76 8.32 9.20} {
    rect li [expr {$x - 0.085}] [expr {$yb - 0.085}] [expr {$x + 0.085}] [expr {$nt - 0.3}]
    cut  mcon $x $yb
}
rect metal1 $XL [expr {$yb - 0.17}] $XR [expr {$yb + 0.17}]
foreach x {0.44 1.00 1.88 2.44 3.32 4.32 6.76 7.76 10.20} {
    rect li [expr {$x - 0.085}] [expr {$pb + 0.3}] [expr {$x + 0.085}] $H
}
rails $XL $XR $H
# NBL's pin on metal2 0.7 um above the rail, clear of the assembly's VSS jumper
cut  via1 2.0 $yb 0.26
rect metal2 1.87 [expr {$yb - 0.16}] 2.13 1.36
rect nwell $XL [expr {$pb - 0.39}] $XR [expr {$H + 0.33}]

finish $top write_driver [list \
    [list D metal1 1.5 $t(1)] [list WEN metal1 2.0 $t(2)] {BL metal2 5.32 2.6} {BLB metal2 8.76 2.9} \
    {NBL metal2 2.0 1.2} [list VDD metal1 2.0 $H] {VSS metal1 2.0 0.0}]
quit -noprompt
