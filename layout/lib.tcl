# ==============================================================================
# lib.tcl: drawing helpers shared by the ERDON leaf scripts (Magic, sky130A)
# ==============================================================================
# Coordinates are in um; Magic's internal grid here is 5 nm.

units internal
snap internal
tech unlock *

set ::devn 0

proc um {v} { return [expr {round($v * 200.0)}] }

# paint one rectangle of a Magic layer
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# one contact cut of a Magic contact type (0.17 um square), centred at x y
proc cut {type x y {s 0.17}} {
    set h [expr {$s / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a kit device from its generator, its origin placed at x y of the current top cell;
# li only on its terminals (no mcon, no metal1): each script draws its own metal.
# Generated in a scratch cell, then placed with getcell so the origin lands exactly.
proc dev {top gen x y orient args} {
    incr ::devn
    load scratch$::devn
    box 0 0 0 0
    magic::gencell sky130::$gen d$::devn nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args
    set name [lindex [cellname list children scratch$::devn] 0]
    load $top
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y] {*}$orient
}

# a text label on a layer at x y, made a port so extraction keeps the name
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# flatten the hierarchical drawing into the named cell, label it, check it and write GDS
proc finish {top cell pins} {
    load $top
    select top cell
    flatten -nolabels $cell
    load $cell
    foreach p $pins { pin {*}$p }
    select top cell
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    puts "DRC $cell: [expr {$n eq {} ? 0 : $n}] Magic errors"
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            puts "  $why: [lmap v $b {format %.3f [expr {$v / 200.0}]}]"
        }
    }
    select clear
    file mkdir build/layout
    gds write build/layout/$cell.gds
    puts "GDS build/layout/$cell.gds"
}
