# ==============================================================================
# nbl_caps.tcl: the NBL bank's seven 5 x 5 um MIM units, common-centroid, 71.66 x 10.3 um
# ==============================================================================
# One row D C2 C1 C2 C0 C2 C1 C2 D: every code weight's centroid is the centre unit's,
# so a linear gradient of the MIM's capacitance cancels in each ratio; the end dummies
# (both plates on NBL) give every unit the same neighbours.  Top plates (NBL) go up on
# metal4 to the NBL line; bottom plates go down on metal4 to their code line on metal3.

source [file join [file dirname [info script]] lib.tcl]

set top nbl_caps_h
load $top

set P 8.10
set order {D C2 C1 C2 C0 C2 C1 C2 D}
# code lines under the row on metal3, 1.34 um clear of the MIMs (capm.11); NBL line
# over it on metal4; units 8.10 um apart for the same rule
array set yl {C0 -1.50 C1 -2.50 C2 -3.50}
set yn 6.20
set W [expr {8 * $P + 6.86}]

set k 0
foreach u $order {
    set x [expr {$k * $P}]
    box [um $x] 0 [um $x] 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cu$k w 5 l 5
    load $top
    # top plate up to the NBL line
    rect metal4 [expr {$x + 2.0}] 5.0 [expr {$x + 3.4}] [expr {$yn - 0.3}]
    if {$u eq "D"} {
        # dummy: its bottom plate joins the top plate on NBL
        rect metal4 [expr {$x + 6.36}] 5.0 [expr {$x + 6.84}] [expr {$yn - 0.3}]
    } else {
        # bottom plate down to its code line
        set y $yl($u)
        rect metal4 [expr {$x + 6.36}] [expr {$y - 0.25}] [expr {$x + 6.84}] 0.5
        cut  via3 [expr {$x + 6.60}] $y 0.32
    }
    incr k
}
foreach u {C0 C1 C2} {
    rect metal3 5.0 [expr {$yl($u) - 0.25}] [expr {$W - 5.0}] [expr {$yl($u) + 0.25}]
}
rect metal4 0 [expr {$yn - 0.3}] $W [expr {$yn + 0.3}]

finish $top nbl_caps [list [list NBL metal4 30.0 $yn] \
    [list P0 metal3 30.0 $yl(C0)] [list P1 metal3 30.0 $yl(C1)] [list P2 metal3 30.0 $yl(C2)]]
quit -noprompt
