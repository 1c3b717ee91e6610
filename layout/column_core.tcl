# ----------------------------------------------------------------------------------------------
# column_core.tcl: the critical column (16 cells and its periphery) with the NBL bank, assembled
# ----------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/column_core.tcl          after the leaves; writes build/layout/column_core.gds
# The 16 cells stand in a column mirrored in Y, row 15 at the far end.  Below them the precharge
# and the sense amplifier's latch, drawn at the cell's pitch, continue the bitlines' metal2
# columns, which run on down as the bitline trunk; the write driver and the bank stand right of
# the trunk, the driver's bitline pins reaching it on metal3.  VSS, VDD and NBL run in metal4 on
# the left; a rail reaches its trunk on metal1, a pin on metal2 on metal3, then a via stack.
# Units are um; each leaf's pins and extent come from its build/layout/CELL.pins.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
drc off
snap internal
foreach c {bitcell precharge sense_amp write_driver nbl_bank} { gds read $out/$c.gds }
load cc_draw

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc sq {layer x y h} {
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# vias with their landing pads: metal1-2, metal2-3, metal3-4
proc v12 {x y} { sq metal1 $x $y 0.16; sq metal2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v23 {x y} { sq metal2 $x $y 0.19; sq metal3 $x $y 0.2; sq via2 $x $y 0.14 }
proc v34 {x y} { sq metal3 $x $y 0.25; sq metal4 $x $y 0.3; sq via3 $x $y 0.16 }
proc m3h {x1 x2 y} {
    r metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}
set ::ports {}
proc port {name layer x y} {
    sq $layer $x $y 0.1
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    lappend ::ports [list $name $layer $x $y]
}
proc pins_of {cell} {
    global out
    set f [open $out/$cell.pins]
    set d [dict create]
    while {[gets $f line] >= 0} {
        if {[llength $line]} { dict set d [lindex $line 0] [lrange $line 1 end] }
    }
    close $f
    return $d
}
proc place {cell X Y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [expr {round($X * 200)}] [expr {round($Y * 200)}]
}

# trunks: bitlines in metal2 on the cells' own columns, supplies and NBL in metal4 on the left
set xt(BL) -1.67
set xt(BLB) 1.67
set xt(VSS) -6.0
set xt(VDD) -7.0
set xt(NBL) -8.0

# ---- the cells; VSS on even boundaries, VDD on odd, each rail out to its trunk
set P 3.70
for {set k 0} {$k < 16} {incr k} {
    if {$k % 2 == 0} {
        place bitcell 0 [expr {$k * $P}]
        set ywl [expr {$k * $P + 0.425}]
    } else {
        box 0 0 0 0
        getcell bitcell child 0 0 parent 0 [expr {round(($k + 1) * $P * 200)}] v
        set ywl [expr {($k + 1) * $P - 0.425}]
    }
    port WL$k metal1 -1.0 $ywl
}
proc rail_out {net x0 y} {
    global xt ys
    r metal1 [expr {$xt($net) - 0.3}] [expr {$y - 0.17}] $x0 [expr {$y + 0.17}]
    v12 $xt($net) $y
    v23 $xt($net) $y
    v34 $xt($net) $y
    lappend ys($net) $y
}
for {set j 0} {$j <= 16} {incr j} {
    rail_out [expr {$j % 2 ? "VDD" : "VSS"}] -1.9 [expr {$j * $P}]
}

# ---- the periphery, stacked down from the cells: precharge and sense amplifier centred on the
# bitlines, write driver and bank right of the trunk
set ytop -0.6
foreach cell {precharge sense_amp write_driver nbl_bank} {
    set p [pins_of $cell]
    lassign [dict get $p bbox] bx1 by1 bx2 by2
    if {$cell in {precharge sense_amp}} {
        set X [expr {$xt(BL) - [lindex [dict get $p BL] 1]}]
    } else {
        set X [expr {3.0 - $bx1}]
    }
    set Y [expr {$ytop - $by2}]
    place $cell $X $Y
    dict for {name v} $p {
        if {$name eq "bbox"} { continue }
        lassign $v layer px py
        set pin($cell,$name) [list $layer [expr {$X + $px}] [expr {$Y + $py}]]
    }
    set left($cell) [expr {$X + $bx1}]
    set ytop [expr {$Y + $by1 - 1.4}]
}
set ybot [expr {$ytop + 1.4}]

# bitline trunk: the cells' and the pitch leaves' columns joined, on down to the write driver
foreach net {BL BLB} {
    lassign $pin(write_driver,$net) layer x y
    # BLB's jumper leaves 0.9 um above BL's, on a metal3 riser from its pin
    set yj [expr {$net eq "BL" ? $y : [lindex $pin(write_driver,BL) 2] + 0.9}]
    v23 $x $y
    r metal3 [expr {$x - 0.2}] [expr {min($y, $yj) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yj) + 0.2}]
    m3h $x $xt($net) $yj
    v23 $xt($net) $yj
    r metal2 [expr {$xt($net) - 0.13}] [expr {$yj - 0.2}] [expr {$xt($net) + 0.13}] 1.0
    port $net metal2 $xt($net) [expr {$yj + 0.6}]
}

# supplies and NBL: each leaf's rail out of its left edge to its trunk
foreach cell {precharge sense_amp write_driver nbl_bank} {
    foreach net {VSS VDD NBL} {
        if {![info exists pin($cell,$net)]} { continue }
        lassign $pin($cell,$net) layer x y
        if {$layer eq "metal1"} {
            rail_out $net [expr {$x + 0.2}] $y
        } else {
            v23 $x $y
            m3h $x $xt($net) $y
            v34 $xt($net) $y
            lappend ys($net) $y
        }
    }
}
foreach net {VSS VDD NBL} {
    set y1 [tcl::mathfunc::min {*}$ys($net)]
    set y2 [tcl::mathfunc::max {*}$ys($net)]
    r metal4 [expr {$xt($net) - 0.3}] [expr {$y1 - 0.3}] [expr {$xt($net) + 0.3}] [expr {$y2 + 0.3}]
    port $net metal4 $xt($net) $y1
}

# ---- the other ports, on the leaves' own pins
foreach {cell net} {write_driver D write_driver WEN precharge PCHB sense_amp SAE sense_amp Q
                    nbl_bank FOOT nbl_bank BOOST nbl_bank C0 nbl_bank C1 nbl_bank C2} {
    lassign $pin($cell,$net) layer x y
    port $net $layer $x $y
}

# ---- check and write
select top cell
set bb [lmap v [box values] {expr {$v / 200.0}}]
drc on
drc catchup
set n [drc list count total]
puts "DRC column_core: [expr {$n eq {} ? 0 : $n}] Magic errors"
foreach {why boxes} [drc listall why] {
    puts "  drc: $why ([llength $boxes])"
    foreach b [lrange $boxes 0 2] { puts "    at [lmap v $b {format %.2f [expr {$v / 200.0}]}]" }
}
cellname rename cc_draw column_core
gds write $out/column_core.gds
set f [open $out/column_core.pins w]
puts $f "bbox $bb"
foreach p $::ports { puts $f $p }
close $f
quit -noprompt
