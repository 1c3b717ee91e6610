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

# ---- footb = !FOOT; gf = !footb with its low rail on NBL (2 um pull-up); footer 16 x 1.0 um
fingers 0.00 1 0.42 0.84
fingers 1.00 1 0.84 2.0
fingers 2.00 16 1.0 0
foreach {x k} {0.22 1 1.22 0} {
    gate $x $nt $k
    rect poly [expr {$x - 0.075}] $t($k) [expr {$x + 0.075}] $pb
}
for {set j 0} {$j < 16} {incr j} { gate [expr {2.22 + 0.44 * $j}] $nt 1 }
bridge 2.22 8.82 1
foreach {x k} {0 0 1.00 1} {
    dvia $x $ny
    dvia $x $py
    rect metal2 [expr {$x - 0.13}] [expr {$ny - 0.16}] [expr {$x + 0.13}] [expr {$py + 0.16}]
    dvia_track $x $k
}
track 0 0 1.22;  track 1 0.22 0.22;  track 1 1.00 8.82
set vss {0.44}
for {set i 0} {$i <= 16} {incr i 2} { lappend vss [expr {2.0 + 0.44 * $i}] }
set vdd {0.44 1.44}
set nbl {1.44}
for {set i 1} {$i < 16} {incr i 2} { lappend nbl [expr {2.0 + 0.44 * $i}] }

# ---- plate driver K: NAND (BOOST, CK) at x0, an inverter of k1 fingers of 0.84 / 1.68 um,
# then the last stage of m fingers of 1.0 / 2.0 um, two for each unit it drives, so every
# unit sees the same edge.  Outputs rise on metal2 to the code line; returns the next x0.
set risers {}
proc platedrv {x0 k1 m} {
    global nt pb ny py t vss vdd risers
    # NAND: series NMOS share their middle diffusion, parallel PMOS their output
    fingers $x0 2 0.84 0.42
    foreach {x k} [list [expr {$x0 + 0.22}] 2 [expr {$x0 + 0.66}] 3] {
        gate $x $nt $k
        rect poly [expr {$x - 0.075}] $t($k) [expr {$x + 0.075}] $pb
    }
    m2 $x0 $ny 0
    m2 [expr {$x0 + 0.44}] $py 0
    track 3 [expr {$x0 + 0.66}] [expr {$x0 + 0.66}]
    lappend vss [expr {$x0 + 0.88}]
    lappend vdd $x0 [expr {$x0 + 0.88}]
    # an inverter of n fingers at a, its gates on track kin; supplies on the outer contacts
    set a [expr {$x0 + 1.44}]
    set outs {}
    foreach {n wn wp kin} [list $k1 0.84 1.68 0 $m 1.0 2.0 1] {
        fingers $a $n $wn $wp
        set o {}
        for {set j 0} {$j <= $n} {incr j} {
            set x [expr {$a + 0.44 * $j}]
            if {($j + $n) % 2} { lappend o $x } else { lappend vss $x; lappend vdd $x }
        }
        for {set j 0} {$j < $n} {incr j} {
            set x [expr {$a + 0.22 + 0.44 * $j}]
            gate $x $nt $kin
            rect poly [expr {$x - 0.075}] $t($kin) [expr {$x + 0.075}] $pb
        }
        if {$n > 1} { bridge [expr {$a + 0.22}] [expr {$a + 0.44 * $n - 0.22}] $kin }
        foreach x $o {
            dvia $x $ny
            dvia $x $py
            rect metal2 [expr {$x - 0.13}] [expr {$ny - 0.16}] [expr {$x + 0.13}] [expr {$py + 0.16}]
        }
        lappend outs $o
        set gl [expr {$a + 0.44 * $n - 0.22}]
        set a [expr {$a + 0.44 * $n + 0.56}]
    }
    # NAND output to the first inverter's gates on t0, its output to the last stage's on t1
    track 0 $x0 [expr {$x0 + 1.44 + 0.44 * $k1 - 0.22}]
    set o1 [lindex $outs 0]
    foreach x $o1 { dvia_track $x 1 }
    track 1 [lindex $o1 0] $gl
    lappend risers [lindex $outs 1]
    return $a
}
set x0 9.60
set pins {}
foreach {k1 m} {1 2 1 4 2 8} {
    lappend pins [expr {$x0 + 0.66}]
    set x0 [platedrv $x0 $k1 $m]
}
set XR [expr {$x0 - 0.12}]
# BOOST on t2 across the NANDs' first gates
track 2 9.82 [expr {[lindex $pins 2] - 0.44}]

# ---- sources: VSS and VDD to the edge rails, NBL (gf's pull-down, footer drains) to its rail
foreach x $vss { rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$nt - 0.3}] }
foreach x $nbl {
    rect li [expr {$x - 0.085}] [expr {$yb - 0.085}] [expr {$x + 0.085}] [expr {$nt - 0.3}]
    cut  mcon $x $yb
}
rect metal1 -1.50 [expr {$yb - 0.17}] $XR [expr {$yb + 0.17}]
foreach x $vdd {
    rect li [expr {$x - 0.085}] [expr {$pb + 0.3}] [expr {$x + 0.085}] $H
}
rails $XL $XR $H
rect nwell $XL [expr {$pb - 0.39}] $XR [expr {$H + 0.33}]

# ---- MIM row over the drivers; plate drivers' outputs up on metal2 to the code lines
set y0 10.50
set u  7.5
set W [caprow $top 0 $y0 $u]
set xy {}
foreach o $risers dy {1.5 2.5 3.5} { foreach x $o { lappend xy $x [expr {$y0 - $dy}] } }
foreach {x y} $xy {
    rect metal2 [expr {$x - 0.13}] $py [expr {$x + 0.13}] $y
    rect metal2 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    cut  via2 $x $y 0.28
}
# NBL rail up to the NBL line: via stack at the left edge, metal4 up
# (the stack stands 1.5 um above the rail on a metal2 riser, which carries NBL's pin, so the
# assembly's VSS and NBL jumpers on metal3 pass clear of it)
set xs -1.20
set ys 2.00
cut  via1 $xs $yb 0.26
rect metal2 [expr {$xs - 0.13}] [expr {$yb - 0.16}] [expr {$xs + 0.13}] $ys
rect metal2 [expr {$xs - 0.225}] [expr {$ys - 0.225}] [expr {$xs + 0.225}] [expr {$ys + 0.225}]
rect metal3 [expr {$xs - 0.25}] [expr {$ys - 0.25}] [expr {$xs + 0.25}] [expr {$ys + 0.25}]
cut  via2 $xs $ys 0.28
cut  via3 $xs $ys 0.32
rect metal4 [expr {$xs - 0.25}] [expr {$ys - 0.25}] [expr {$xs + 0.25}] [expr {$y0 + $u + 1.5}]
rect metal4 [expr {$xs - 0.25}] [expr {$y0 + $u + 0.9}] 0 [expr {$y0 + $u + 1.5}]

# ---- C_F as two 28.28 um squares (the kit's MIM is at most 30 um a side) beside the row,
# 1.34 um clear of its last unit's plate (capm.11), the second stacked on the first so that
# NBL and VSS each join on their own metal4 strip without crossing
set xc [expr {$W + 1.9}]
set yc2 30.28
foreach {n y} [list cfa 0 cfb $yc2] {
    box [um $xc] [um $y] [um $xc] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $n w 28.28 l 28.28
    load $top
}
# top plates: the NBL line runs on into the first; a metal4 strip joins the second
rect metal4 $W [expr {$y0 + $u + 0.9}] [expr {$xc + 5.0}] [expr {$y0 + $u + 1.5}]
rect metal4 [expr {$xc + 2.0}] 27.5 [expr {$xc + 3.4}] [expr {$yc2 + 1.0}]
# bottom plates: their strips joined, then down from the first's to the VSS rail
set xb [expr {$xc + 29.88}]
rect metal4 [expr {$xb - 0.24}] 28.0 [expr {$xb + 0.24}] [expr {$yc2 + 1.0}]
rect metal1 $XR -0.17 [expr {$xb + 0.3}] 0.17
rect metal1 [expr {$xb - 0.3}] -0.17 [expr {$xb + 0.3}] 0.9
cut  via1 $xb 0.6 0.26
rect metal2 [expr {$xb - 0.3}] 0.3 [expr {$xb + 0.3}] 0.9
cut  via2 $xb 0.6 0.28

lassign $pins c0 c1 c2
finish $top nbl_bank [list \
    [list NBL metal2 $xs 1.2] [list FOOT metal1 0.22 $t(1)] [list BOOST metal1 12.0 $t(2)] \
    [list C0 metal1 $c0 $t(3)] [list C1 metal1 $c1 $t(3)] [list C2 metal1 $c2 $t(3)] \
    [list VDD metal1 5.0 $H] {VSS metal1 5.0 0.0}]
quit -noprompt
