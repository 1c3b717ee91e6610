# ----------------------------------------------------------------------------------------------
# nbl_bank.tcl: the NBL rail's footer, plate drivers and MIM bank, drawn from the kit's generators
# ----------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/nbl_bank.tcl             writes build/layout/nbl_bank.gds
# The assist step is a ratio of MIM units, so the seven units stand common-centroid in a 3 x 3
# array with two dummies: bit 0 in the middle, bit 1 above and below it, bit 2 at the corners,
# the dummies left and right of bit 0 with both plates on NBL (shorted, so they add nothing but
# their edge).  C_F stands between the drivers and the array.  Every top plate is NBL.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
source [file join [file dirname [info script]] rows.tcl]
drc off
snap internal
load nbl_draw

# ---- footer and plate drivers; the 16 um footer and bit 2's 8 um pull-up as 4 um devices
set xr [draw_rows {
    XFI1 0.42 footb FOOT VSS
    XFG1 0.84 gf footb NBL
    XFOOTa 4.0 NBL gf VSS
    XFOOTb 4.0 NBL gf VSS
    XFOOTc 4.0 NBL gf VSS
    XFOOTd 4.0 NBL gf VSS
    XA01 0.84 n0 BOOST ka0
    XA02 0.84 ka0 C0 VSS
    XA05 0.42 m0 n0 VSS
    XA07 1.0 p0 m0 VSS
    XB01 0.84 n1 BOOST kb1
    XB02 0.84 kb1 C1 VSS
    XB05 0.42 m1 n1 VSS
    XB07 2.0 p1 m1 VSS
    XC01 0.84 n2 BOOST kc2
    XC02 0.84 kc2 C2 VSS
    XC05 0.84 m2 n2 VSS
    XC07 4.0 p2 m2 VSS
} {
    XFI2 0.84 footb FOOT VDD
    XFG2 2.0 gf footb VDD
    XA03 0.42 n0 BOOST VDD
    XA04 0.42 n0 C0 VDD
    XA06 0.84 m0 n0 VDD
    XA08 2.0 p0 m0 VDD
    XB03 0.42 n1 BOOST VDD
    XB04 0.42 n1 C1 VDD
    XB06 0.84 m1 n1 VDD
    XB08 4.0 p1 m1 VDD
    XC03 0.42 n2 BOOST VDD
    XC04 0.42 n2 C2 VDD
    XC06 1.68 m2 n2 VDD
    XC08a 4.0 p2 m2 VDD
    XC08b 4.0 p2 m2 VDD
} {VSS footb gf NBL ka0 n0 m0 p0 kb1 n1 m1 p1 kc2 n2 m2 p2} \
  {FOOT footb gf BOOST C0 n0 m0 C1 n1 m1 C2 n2 m2} \
  {footb gf n0 m0 p0 n1 m1 p1 n2 m2 p2 VDD}]

# ---- VSS and NBL climb in metal3 right of the rows' columns
set xv [expr {$xr + 2.0}]
set xn [expr {$xv + 0.9}]
via2 $xv $ty(bot,VSS)
via2 $xn $ty(bot,NBL)
r metal2 [tcl::mathfunc::max {*}$span(bot,VSS)] [expr {$ty(bot,VSS) - 0.13}] $xv [expr {$ty(bot,VSS) + 0.13}]
r metal2 [tcl::mathfunc::max {*}$span(bot,NBL)] [expr {$ty(bot,NBL) - 0.13}] $xn [expr {$ty(bot,NBL) + 0.13}]

# ---- capacitors: C_F, then the 3 x 3 array, above the drivers
proc mim {name x y w} {
    dev sky130_fd_pr__cap_mim_m3_1 $name $x $y w $w l $w
}
# in the generator's MIM of width w: bottom plate (metal3) x +-(w/2 + 0.93), y +-(w/2 + 0.2);
# top plate on metal4 over x [-w/2 - 0.535, w/2 - 0.925], y +-(w/2 - 0.195)
set ybar [expr {$ty(tap,VDD) + 2.0}]
set ybase [expr {$ybar + 3.0}]
set wf 28.0
set cfx [expr {$xr + 1.0 + $wf / 2.0 + 0.93}]
set cfy [expr {$ybase + $wf / 2.0 + 0.2}]
mim XCF $cfx $cfy $wf

set wu 5.0
# pitch: a capacitor stands 1.34 um from any other metal3 (capm.11), so a row's gap holds its
# two metal2 lines and their tabs with that room on both sides
set px 8.5
set py 8.2
set ax [expr {$cfx + $wf / 2.0 + 0.93 + 1.5 + $wu / 2.0 + 0.93}]
set ay [expr {$ybase + $wu / 2.0 + 0.2 + 2.8}]
set plan {
    {XCU3 p2} {XCU1 p1} {XCU4 p2}
    {XDL NBL} {XCU0 p0} {XDR NBL}
    {XCU5 p2} {XCU2 p1} {XCU6 p2}
}
set lines {p2 0.6 p1 1.15 p0 0.6}
set k 0
foreach cell $plan {
    lassign $cell name net
    set c [expr {$k % 3}]
    set rw [expr {$k / 3}]
    set x [expr {$ax + $c * $px}]
    set y [expr {$ay + $rw * $py}]
    mim $name $x $y $wu
    set bot [expr {$y - $wu / 2.0 - 0.2}]
    if {$net eq "NBL"} {
        # dummy: bottom plate joined to the top plate on metal4
        r metal4 [expr {$x + 1.0}] [expr {$y - 1.0}] [expr {$x + 3.2}] [expr {$y + 1.0}]
    } else {
        # bottom plate: a metal3 tab down into the gap below, onto this net's metal2 line
        set yl [expr {$bot - [dict get $lines $net]}]
        r metal3 [expr {$x - 0.22}] [expr {$yl - 0.22}] [expr {$x + 0.22}] $bot
        via2 $x $yl
        lappend pline($net,$yl) $x
    }
    incr k
}

# plate lines run left under C_F to the drivers' metal3 columns, which climb to meet them
foreach key [array names pline] {
    lassign [split $key ,] net yl
    r metal2 [expr {$xcol($net) - 0.2}] [expr {$yl - 0.13}] [expr {[tcl::mathfunc::max {*}$pline($key)] + 0.2}] [expr {$yl + 0.13}]
    via2 $xcol($net) $yl
    set top($net) [expr {max([info exists top($net)] ? $top($net) : -1e9, $yl)}]
}
foreach net {p0 p1 p2} {
    r metal3 [expr {$xcol($net) - 0.22}] $ty(top,$net) [expr {$xcol($net) + 0.22}] [expr {$top($net) + 0.22}]
}

# ---- NBL: a metal4 bar under the capacitors, from the NBL column up into every top plate
set xbar2 [expr {$ax + 2 * $px + 3.5}]
r metal4 [expr {$cfx - $wf / 2.0}] [expr {$ybar - 0.4}] $xbar2 [expr {$ybar + 0.4}]
r metal3 [expr {$xn - 0.22}] [expr {$ty(bot,NBL) - 0.22}] [expr {$xn + 0.22}] [expr {$ybar + 0.3}]
r metal3 [expr {$xn - 0.3}] [expr {$ybar - 0.3}] [expr {$xn + 0.3}] [expr {$ybar + 0.3}]
r via3 [expr {$xn - 0.2}] [expr {$ybar - 0.2}] [expr {$xn + 0.2}] [expr {$ybar + 0.2}]
r metal4 [expr {$cfx - 10.0}] $ybar [expr {$cfx + 8.0}] [expr {$cfy - $wf / 2.0 + 1.0}]
for {set c 0} {$c < 3} {incr c} {
    set x [expr {$ax + $c * $px}]
    r metal4 [expr {$x - 2.5}] $ybar [expr {$x + 1.0}] [expr {$ay + 2 * $py}]
}

# ---- VSS: its column climbs into C_F's bottom plate
r metal3 [expr {$xv - 0.22}] [expr {$ty(bot,VSS) - 0.22}] [expr {$xv + 0.22}] [expr {$ybase + 1.0}]

# ports
foreach p {FOOT BOOST C0 C1 C2} {
    port $p metal2 [tcl::mathfunc::min {*}$span(mid,$p)] $ty(mid,$p)
}
port NBL metal2 [tcl::mathfunc::min {*}$span(bot,NBL)] $ty(bot,NBL)
port VSS metal1 0 $ty(tap,VSS)
port VDD metal1 0 $ty(tap,VDD)

finish_cell nbl_draw nbl_bank $out
quit -noprompt
