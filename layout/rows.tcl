# ----------------------------------------------------------------------------------------------
# rows.tcl: two rows of generated MOS with one metal2 track a net, shared by the leaf scripts
# ----------------------------------------------------------------------------------------------
# An NMOS row, and above it a PMOS row offset by half a pitch so that the two rows' gate stubs
# never meet.  Each net is one horizontal metal2 track in the channel beside the terminals it
# joins: NMOS drains and sources below the NMOS row, every gate between the rows, PMOS drains
# and sources above.  A net in more than one channel climbs a metal3 column right of the rows.
# Substrate taps below, well taps above, tied to VSS and VDD.  Units are um.

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    lappend ::pins [list $name $layer $x $y]
}

# check the drawn cell, and write its GDS and its pins (name layer x y, and its bounding box)
# for the column's assembly
proc finish_cell {draw cell out} {
    select top cell
    set bb [lmap v [box values] {expr {$v / 200.0}}]
    drc on
    drc catchup
    puts "$cell: magic drc [drc list count total] errors"
    foreach {why boxes} [drc listall why] {
        puts "  drc: $why ([llength $boxes])"
        foreach b [lrange $boxes 0 2] { puts "    at [lmap v $b {format %.2f [expr {$v / 200.0}]}]" }
    }
    cellname rename $draw $cell
    gds write $out/$cell.gds
    set f [open $out/$cell.pins w]
    puts $f "bbox $bb"
    foreach p $::pins { puts $f $p }
    close $f
}

# a generated device with its origin at (x, y)
proc dev {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type tmp_$name {*}$args
    select cell tmp_$name
    set c [instance list celldef]
    delete
    getcell $c child 0 0 parent ${x}um ${y}um
}

proc via1 {ch net x y} {
    upvar #0 span span
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend span($ch,$net) $x
}

proc via2 {x y} {
    r metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a row's size field is W, or W/L where L is not the minimum 0.15
proc wl {size} {
    lassign [split $size /] w l
    return [list $w [expr {$l eq "" ? 0.15 : $l}]]
}

proc maxw {row} {
    set m 0
    foreach {name size d g s} $row { set m [expr {max($m, [lindex [wl $size] 0])}] }
    return $m
}

# nrow, prow: {name width drain gate source ...}, left to right.  Fills the global arrays
# ty(channel,net) (track y) and xcol(net) (metal3 column x), and returns the right end.  The
# nets in `first` get the columns nearest the rows, in that order.  A channel slot named "-"
# holds no track, so that two blocks drawn with the same slots and row heights (nmin, pmin)
# put a shared net's track at the same height and can be joined straight across.
proc draw_rows {nrow prow bot_nets mid_nets top_nets {first {}} {nmin 0} {pmin 0} {pitch 1.2}} {
    upvar #0 ty ty xcol xcol span span
    array unset span
    array unset ty
    array unset xcol
    set nmax [expr {max($nmin, [maxw $nrow])}]
    set pmax [expr {max($pmin, [maxw $prow])}]
    # channels and rows, bottom to top; the generator puts an NMOS's diffusion 0.155 below its
    # origin when it has no bottom gate contact, a PMOS's 0.18 above when it has no top one
    set yn 0.0
    foreach n $bot_nets k [lsearch -all $bot_nets *] { set ty(bot,$n) [expr {-$nmax / 2.0 - 0.6 - 0.55 * $k}] }
    foreach n $mid_nets k [lsearch -all $mid_nets *] { set ty(mid,$n) [expr {$nmax / 2.0 + 0.9 + 0.55 * $k}] }
    set ymid [expr {$nmax / 2.0 + 0.9 + 0.55 * ([llength $mid_nets] - 1)}]
    set yp [expr {$ymid + 0.43 + 0.435 + $pmax / 2.0}]
    foreach n $top_nets k [lsearch -all $top_nets *] { set ty(top,$n) [expr {$yp + $pmax / 2.0 + 0.6 + 0.55 * $k}] }

    # NMOS row: drains and sources down, gates up
    set i 0
    foreach {name size d g s} $nrow {
        lassign [wl $size] w l
        set x [expr {$i * $pitch}]
        dev sky130_fd_pr__nfet_01v8 $name $x [expr {$yn + 0.155}] w $w l $l nf 1 guard 0 botc 0
        foreach {net xo} [list $d [expr {-$l / 2.0 - 0.145}] $s [expr {$l / 2.0 + 0.145}]] {
            set xc [expr {$x + $xo}]
            set yt $ty(bot,$net)
            r metal1 [expr {$xc - 0.13}] [expr {$yt - 0.16}] [expr {$xc + 0.13}] $yn
            via1 bot $net $xc $yt
        }
        set yt $ty(mid,$g)
        r metal1 [expr {$x - 0.145}] [expr {$yn + $w / 2.0 + 0.16}] [expr {$x + 0.145}] [expr {$yt + 0.16}]
        via1 mid $g $x $yt
        incr i
    }
    set xend [expr {max(0, ($i - 1) * $pitch)}]

    # PMOS row: gates down, drains and sources up
    set i 0
    foreach {name size d g s} $prow {
        lassign [wl $size] w l
        set x [expr {$i * $pitch + $pitch / 2}]
        dev sky130_fd_pr__pfet_01v8 $name $x [expr {$yp - 0.18}] w $w l $l nf 1 guard 0 topc 0
        foreach {net xo} [list $d [expr {-$l / 2.0 - 0.145}] $s [expr {$l / 2.0 + 0.145}]] {
            set xc [expr {$x + $xo}]
            set yt $ty(top,$net)
            r metal1 [expr {$xc - 0.13}] $yp [expr {$xc + 0.13}] [expr {$yt + 0.16}]
            via1 top $net $xc $yt
        }
        set yt $ty(mid,$g)
        r metal1 [expr {$x - 0.145}] [expr {$yt - 0.16}] [expr {$x + 0.145}] [expr {$yp - $w / 2.0 - 0.16}]
        via1 mid $g $x $yt
        incr i
    }
    set xend [expr {max($xend, ($i - 1) * $pitch + $pitch / 2)}]

    # metal3 columns for the nets found in more than one channel
    set xc [expr {$xend + 1.4}]
    set all [lsearch -all -inline -not -exact [lsort -unique [concat $bot_nets $mid_nets $top_nets]] -]
    foreach net [concat $first [lmap n $all {expr {$n in $first ? [continue] : $n}}]] {
        set ys {}
        foreach ch {bot mid top} {
            if {[info exists ty($ch,$net)]} { lappend ys $ty($ch,$net) }
        }
        if {[llength $ys] < 2} { continue }
        foreach ch {bot mid top} {
            if {[info exists ty($ch,$net)]} {
                via2 $xc $ty($ch,$net)
                lappend span($ch,$net) $xc
            }
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        r metal3 [expr {$xc - 0.22}] [expr {$y1 - 0.22}] [expr {$xc + 0.22}] [expr {$y2 + 0.22}]
        set xcol($net) $xc
        set xc [expr {$xc + 0.9}]
    }

    # substrate and well taps, joined to VSS and VDD at the rows' left end
    set xl -1.2
    set xr [expr {$xend + 0.6}]
    set yt [expr {[tcl::mathfunc::max {*}[lmap n $top_nets {set ty(top,$n)}]] + 1.0}]
    set taps [list ntap ntapc $yt VDD top]
    if {[llength $nrow]} {
        set yb [expr {[tcl::mathfunc::min {*}[lmap n $bot_nets {set ty(bot,$n)}]] - 1.0}]
        lappend taps ptap ptapc $yb VSS bot
    }
    foreach {tap tapc yc net ch} $taps {
        r $tap $xl [expr {$yc - 0.3}] $xr [expr {$yc + 0.3}]
        r $tapc [expr {$xl + 0.2}] [expr {$yc - 0.085}] [expr {$xr - 0.2}] [expr {$yc + 0.085}]
        r locali $xl [expr {$yc - 0.25}] $xr [expr {$yc + 0.25}]
        r viali [expr {$xl + 0.3}] [expr {$yc - 0.085}] [expr {$xr - 0.3}] [expr {$yc + 0.085}]
        r metal1 $xl [expr {$yc - 0.23}] $xr [expr {$yc + 0.23}]
        set xs [expr {$xl + 0.3}]
        set ytr $ty($ch,$net)
        r metal1 [expr {$xs - 0.13}] [expr {min($yc, $ytr) - 0.16}] [expr {$xs + 0.13}] [expr {max($yc, $ytr) + 0.16}]
        via1 $ch $net $xs $ytr
        set ty(tap,$net) $yc
    }
    r nwell [expr {$xl - 0.2}] [expr {$yp - $pmax / 2.0 - 0.8}] [expr {$xr + 0.2}] [expr {$yt + 0.6}]

    # tracks
    foreach key [array names span] {
        lassign [split $key ,] ch net
        set y $ty($ch,$net)
        set x1 [tcl::mathfunc::min {*}$span($key)]
        set x2 [tcl::mathfunc::max {*}$span($key)]
        r metal2 [expr {$x1 - 0.2}] [expr {$y - 0.13}] [expr {$x2 + 0.2}] [expr {$y + 0.13}]
    }
    return $xc
}
