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

# ---- row-and-channel cells: an NMOS row with diffusion tops at ::nt, a PMOS row with
# bottoms at ::pb, metal1 tracks ::t(k) between them
proc ndev {x w {l 0.15}} {
    dev $::top sky130_fd_pr__nfet_01v8 $x [expr {$::nt - $w / 2.0}] {} w $w l $l topc 0 botc 0
}
proc pdev {x w {l 0.15}} {
    dev $::top sky130_fd_pr__pfet_01v8 $x [expr {$::pb + $w / 2.0}] {} w $w l $l topc 0 botc 0
}
# a drain contact's metal1 pad and via at height y
proc dvia {x y} {
    cut  mcon $x $y
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut  via1 $x $y 0.26
}
# metal2 from a drain at height y0 to track k
proc m2 {x y0 k} {
    dvia $x $y0
    set y1 $::t($k)
    dvia_track $x $k
    rect metal2 [expr {$x - 0.13}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.13}] [expr {max($y0, $y1) + 0.16}]
}
proc dvia_track {x k} { cut via1 $x $::t($k) 0.26 }
# gate contact on track k, poly of the gate's length from y0 to the track
proc gate {x y0 k {l 0.15}} {
    set y1 $::t($k)
    set h [expr {$l / 2.0}]
    set p [expr {max($h, 0.135)}]
    rect poly [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
    rect poly [expr {$x - $p}] [expr {$y1 - 0.165}] [expr {$x + $p}] [expr {$y1 + 0.165}]
    cut  pc   $x $y1
    rect li   [expr {$x - 0.165}] [expr {$y1 - 0.085}] [expr {$x + 0.165}] [expr {$y1 + 0.085}]
    cut  mcon $x $y1
}
# two gate contacts of one net side by side on track k, joined on poly and li
proc bridge {x1 x2 k} {
    set y $::t($k)
    rect poly $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect li   $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}
proc track {k x1 x2} {
    rect metal1 [expr {$x1 - 0.165}] [expr {$::t($k) - 0.13}] [expr {$x2 + 0.165}] [expr {$::t($k) + 0.13}]
}

# supply taps along the bottom (VSS, p-tap) and top (VDD, n-tap) edges, rails on metal1
proc rails {xl xr h} {
    rect psd [expr {$xl + 0.2}] -0.145 [expr {$xr - 0.2}] 0.145
    rect nsd [expr {$xl + 0.2}] [expr {$h - 0.145}] [expr {$xr - 0.2}] [expr {$h + 0.145}]
    rect li  [expr {$xl + 0.24}] -0.085 [expr {$xr - 0.24}] 0.085
    rect li  [expr {$xl + 0.24}] [expr {$h - 0.085}] [expr {$xr - 0.24}] [expr {$h + 0.085}]
    for {set x [expr {$xl + 0.45}]} {$x < $xr - 0.44} {set x [expr {$x + 0.36}]} {
        cut psc $x 0;  cut mcon $x 0
        cut nsc $x $h; cut mcon $x $h
    }
    rect metal1 $xl -0.17 $xr 0.17
    rect metal1 $xl [expr {$h - 0.17}] $xr [expr {$h + 0.17}]
}

# ---- the NBL bank's MIM row at x0 y0: D C2 C1 C2 C0 C2 C1 C2 D, u x u um units 3.10 um
# apart edge to edge (capm.11); code lines P0 P1 P2 on metal3 1.5 to 3.5 um under the row,
# NBL line on metal4 1.2 um over the units.  Returns the row's length.
proc caprow {top x0 y0 {u 7.5}} {
    set P [expr {$u + 3.10}]
    set order {D C2 C1 C2 C0 C2 C1 C2 D}
    array set yl [list C0 [expr {$y0 - 1.5}] C1 [expr {$y0 - 2.5}] C2 [expr {$y0 - 3.5}]]
    set yn [expr {$y0 + $u + 1.2}]
    set W [expr {8 * $P + $u + 1.86}]
    # the generator's bottom-plate strip on metal4, right of the MIM
    set xs [expr {$u + 1.36}]
    set k 0
    foreach c $order {
        set x [expr {$x0 + $k * $P}]
        box [um $x] [um $y0] [um $x] [um $y0]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cu$k w $u l $u
        load $top
        # top plate up to the NBL line
        rect metal4 [expr {$x + 2.0}] [expr {$y0 + $u}] [expr {$x + 3.4}] [expr {$yn - 0.3}]
        if {$c eq "D"} {
            # dummy: its bottom plate joins the top plate on NBL
            rect metal4 [expr {$x + $xs}] [expr {$y0 + $u}] [expr {$x + $xs + 0.48}] [expr {$yn - 0.3}]
        } else {
            # bottom plate down to its code line
            set y $yl($c)
            rect metal4 [expr {$x + $xs}] [expr {$y - 0.25}] [expr {$x + $xs + 0.48}] [expr {$y0 + 0.5}]
            cut  via3 [expr {$x + $xs + 0.24}] $y 0.32
        }
        incr k
    }
    foreach c {C0 C1 C2} {
        rect metal3 [expr {$x0 + 5.0}] [expr {$yl($c) - 0.25}] [expr {$x0 + $W - 5.0}] [expr {$yl($c) + 0.25}]
    }
    rect metal4 $x0 [expr {$yn - 0.3}] [expr {$x0 + $W}] [expr {$yn + 0.3}]
    return $W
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
    # the cell's ports and bounding box, for the column's assembly
    set f [open build/layout/$cell.pins w]
    puts $f "bbox [gdsbox build/layout/$cell.gds]"
    foreach p $pins {
        lassign $p name layer x y
        puts $f [format "%s %s %.3f %.3f" $name $layer $x $y]
    }
    close $f
}

# extent in um of every shape of a flat GDS file.  Read from the file, not from Magic's box,
# because the implants that Magic grows only on output reach 0.1 um past its own layers.
proc gdsbox {file} {
    set f [open $file rb]
    set d [read $f]
    close $f
    set n [string length $d]
    lassign {1e9 1e9 -1e9 -1e9} x1 y1 x2 y2
    set o 0
    while {$o + 4 <= $n} {
        binary scan $d @${o}Sucu len rt
        if {$len < 4} { break }
        if {$rt == 0x03} {
            # UNITS: the second real is the database unit in metres (excess-64, base 16)
            binary scan $d @[expr {$o + 12}]Wu w
            set e [expr {(($w >> 56) & 0x7f) - 64}]
            set m [expr {double($w & 0xffffffffffffff) / 2.0 ** 56}]
            set dbu [expr {$m * 16.0 ** $e * 1e6}]
        } elseif {$rt == 0x10} {
            binary scan $d @[expr {$o + 4}]I[expr {($len - 4) / 4}] xy
            foreach {x y} $xy {
                set x1 [expr {min($x1, $x)}]; set x2 [expr {max($x2, $x)}]
                set y1 [expr {min($y1, $y)}]; set y2 [expr {max($y2, $y)}]
            }
        }
        incr o $len
    }
    return [lmap v [list $x1 $y1 $x2 $y2] {format %.3f [expr {$v * $dbu}]}]
}
