# ----------------------------------------------------------------------------------------------
# column_core.tcl: the critical column (16 cells and its periphery) with the NBL bank, assembled
# ----------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/column_core.tcl          after the leaves; writes build/layout/column_core.gds
# The 16 cells stand in a column mirrored in Y, row 15 at the far end.  Their bitlines carry
# on down in metal2 past the periphery (precharge, sense amplifier, write driver), which
# stands to the right, each leaf's bitline pins reaching them on metal3.  VSS, VDD and NBL
# run in metal4 on the left; every rail reaches its trunk on metal3.  The bank comes last.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
source [file join [file dirname [info script]] rows.tcl]
drc off
snap internal
foreach c {bitcell precharge sense_amp write_driver nbl_bank} { gds read $out/$c.gds }
load cc_draw

# ---- vias and jumpers
proc v12 {x y} {
    r metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v23 {x y} {
    via2 $x $y
    r metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc v34 {x y} {
    r metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc m3h {x1 x2 y} {
    r metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}
proc label_at {name layer x y} {
    r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    port $name $layer $x $y
}

# ---- the cells: bitlines metal2 at x -+1.67, wordline metal1 0.425 in from the VSS edge
set P 3.70
for {set k 0} {$k < 16} {incr k} {
    box 0 0 0 0
    if {$k % 2 == 0} {
        getcell bitcell child 0 0 parent 0 [expr {round($k * $P * 200)}]
        set ywl($k) [expr {$k * $P + 0.425}]
    } else {
        getcell bitcell child 0 0 parent 0 [expr {round(($k + 1) * $P * 200)}] v
        set ywl($k) [expr {($k + 1) * $P - 0.425}]
    }
    label_at WL$k metal1 -1.0 $ywl($k)
}

# trunks on the left
set xt(VSS) -3.0
set xt(VDD) -4.0
set xt(NBL) -5.0
set xt(BL) -1.67
set xt(BLB) 1.67

# cell rails: VSS on even boundaries, VDD on odd, each out to its trunk
for {set j 0} {$j <= 16} {incr j} {
    set net [expr {$j % 2 ? "VDD" : "VSS"}]
    set y [expr {$j * $P}]
    r metal1 [expr {$xt($net) - 0.3}] [expr {$y - 0.17}] -1.9 [expr {$y + 0.17}]
    v12 $xt($net) $y
    v23 $xt($net) $y
    v34 $xt($net) $y
    lappend ys($net) $y
}

# ---- the periphery leaves, stacked down from the cells, their left edges at x = 2.6
proc pins_of {cell} {
    global out
    set f [open $out/$cell.pins]
    set d [dict create]
    while {[gets $f line] >= 0} { dict set d [lindex $line 0] [lrange $line 1 end] }
    close $f
    return $d
}
set ytop -1.5
foreach cell {precharge sense_amp write_driver nbl_bank} {
    set p [pins_of $cell]
    lassign [dict get $p bbox] bx1 by1 bx2 by2
    set X [expr {2.6 - $bx1}]
    set Y [expr {$ytop - $by2}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [expr {round($X * 200)}] [expr {round($Y * 200)}]
    dict for {name v} $p {
        if {$name eq "bbox"} { continue }
        lassign $v layer px py
        set pin($cell,$name) [list $layer [expr {$X + $px}] [expr {$Y + $py}]]
    }
    set ytop [expr {$Y + $by1 - 2.0}]
}

# bitline pins: on metal2 a via up and a metal3 jumper, BLB's risen 0.6 um first since its
# track is BL's neighbour; on metal3 (the write driver's columns) the jumper leaves above the
# columns, BLB's above BL's.  In every leaf BLB's pin lies right of BL's, so none cross.
foreach cell {precharge sense_amp write_driver} {
    foreach net {BL BLB} {
        lassign $pin($cell,$net) layer x y
        if {$layer eq "metal2"} {
            v23 $x $y
            if {$net eq "BLB"} {
                r metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.6}]
                set y [expr {$y + 0.6}]
            }
        } elseif {$net eq "BLB"} {
            set y2 [expr {[lindex $pin($cell,BL) 2] + 0.9}]
            r metal3 [expr {$x - 0.22}] $y [expr {$x + 0.22}] $y2
            set y $y2
        }
        m3h $x $xt($net) $y
        v23 $xt($net) $y
        lappend ys($net) $y
    }
}

# supply pins: the leaves' tap strips, from their left end to the trunks
foreach cell {precharge sense_amp write_driver nbl_bank} {
    foreach net {VSS VDD} {
        if {![info exists pin($cell,$net)]} { continue }
        lassign $pin($cell,$net) layer x y
        set x [expr {$x - 0.6}]
        v12 $x $y
        v23 $x $y
        m3h $x $xt($net) $y
        v34 $xt($net) $y
        lappend ys($net) $y
    }
}

# NBL: the bank's pin and the write driver's
foreach cell {write_driver nbl_bank} {
    lassign $pin($cell,NBL) layer x y
    v23 $x $y
    m3h $x $xt(NBL) $y
    v34 $xt(NBL) $y
    lappend ys(NBL) $y
}

# trunks
foreach net {VSS VDD NBL} {
    set y1 [tcl::mathfunc::min {*}$ys($net)]
    set y2 [tcl::mathfunc::max {*}$ys($net)]
    r metal4 [expr {$xt($net) - 0.3}] [expr {$y1 - 0.3}] [expr {$xt($net) + 0.3}] [expr {$y2 + 0.3}]
    label_at $net metal4 $xt($net) $y1
}
foreach net {BL BLB} {
    set y1 [tcl::mathfunc::min {*}$ys($net)]
    r metal2 [expr {$xt($net) - 0.13}] [expr {$y1 - 0.2}] [expr {$xt($net) + 0.13}] 1.0
    label_at $net metal2 $xt($net) [expr {$y1 + 0.6}]
}

# ---- the other ports, on the leaves' own pins
foreach {cell net} {write_driver D write_driver WEN precharge PCHB sense_amp SAE sense_amp Q
                    nbl_bank FOOT nbl_bank BOOST nbl_bank C0 nbl_bank C1 nbl_bank C2} {
    lassign $pin($cell,$net) layer x y
    label_at $net $layer $x $y
}

finish_cell cc_draw column_core $out
quit -noprompt
