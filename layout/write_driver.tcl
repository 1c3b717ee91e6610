# ----------------------------------------------------------------------------------------------
# write_driver.tcl: one column's write driver onto the NBL rail, drawn from the kit's generators
# ----------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/write_driver.tcl         writes build/layout/write_driver.gds
# Nine NMOS in one row and their nine PMOS twins in the row above, offset by half a pitch so
# the two rows' gate stubs never meet.  Each net is one horizontal metal2 track in the channel
# beside the terminals it joins: NMOS drains and sources below the NMOS row, all gates between
# the rows, PMOS drains and sources above.  A net in more than one channel climbs a metal3
# column right of the rows.  Units are um.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
load wd_draw

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# ---- device placement: place a generated device with its origin at (x, y)
proc dev {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type tmp_$name {*}$args
    select cell tmp_$name
    set c [instance list celldef]
    delete
    getcell $c child 0 0 parent ${x}um ${y}um
}

# pitch and rows; the generator puts an NMOS's diffusion 0.155 below its origin when it has no
# bottom gate contact, and a PMOS's 0.18 above when it has no top one (read from its output)
set pitch 1.2
set yn 0.0
set yp 7.2
# name type width drain gate source, left to right
set nrow {
    XDI1 0.42 dn D VSS
    XNA2 0.84 xa dn VSS
    XNA1 0.84 na WEN xa
    XGA1 0.42 ga na NBL
    XMNA 3.0 BL ga NBL
    XMNB 3.0 BLB gb NBL
    XGB1 0.42 gb nb NBL
    XNB1 0.84 nb WEN xb
    XNB2 0.84 xb D VSS
}
set prow {
    XDI2 0.42 dn D VDD
    XNA4 0.42 na dn VDD
    XNA3 0.42 na WEN VDD
    XGA2 1.0 ga na VDD
    XMPB 1.0 BLB na VDD
    XMPA 1.0 BL nb VDD
    XGB2 1.0 gb nb VDD
    XNB3 0.42 nb WEN VDD
    XNB4 0.42 nb D VDD
}

# ---- channels: one track a net, 0.55 pitch
set bot_nets {VSS dn xa na ga NBL BL BLB gb nb xb}
set mid_nets {D dn WEN na ga gb nb}
set top_nets {dn na ga BLB BL gb nb VDD}
foreach n $bot_nets k [lsearch -all $bot_nets *] { set ty(bot,$n) [expr {-2.1 - 0.55 * $k}] }
foreach n $mid_nets k [lsearch -all $mid_nets *] { set ty(mid,$n) [expr {2.4 + 0.55 * $k}] }
foreach n $top_nets k [lsearch -all $top_nets *] { set ty(top,$n) [expr {8.3 + 0.55 * $k}] }

# a via1 on a stub at (x, y), with the track's stretch recorded
proc via1 {ch net x y} {
    global span
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend span($ch,$net) $x
}

# ---- NMOS row: drains and sources down, gates up
set i 0
foreach {name w d g s} $nrow {
    set x [expr {$i * $pitch}]
    dev sky130_fd_pr__nfet_01v8 $name $x [expr {$yn + 0.155}] w $w l 0.15 nf 1 guard 0 botc 0
    foreach {net xo} [list $d -0.22 $s 0.22] {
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

# ---- PMOS row: gates down, drains and sources up
set i 0
foreach {name w d g s} $prow {
    set x [expr {$i * $pitch + $pitch / 2}]
    dev sky130_fd_pr__pfet_01v8 $name $x [expr {$yp - 0.18}] w $w l 0.15 nf 1 guard 0 topc 0
    foreach {net xo} [list $d -0.22 $s 0.22] {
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

# ---- metal3 columns for the nets that span channels, right of both rows
set xcol0 [expr {9 * $pitch + 1.4}]
set j 0
foreach net {dn na ga gb nb BL BLB} {
    set xc [expr {$xcol0 + 0.9 * $j}]
    set ys {}
    foreach ch {bot mid top} {
        if {[info exists ty($ch,$net)]} {
            set yt $ty($ch,$net)
            lappend ys $yt
            r metal2 [expr {$xc - 0.19}] [expr {$yt - 0.19}] [expr {$xc + 0.19}] [expr {$yt + 0.19}]
            r via2 [expr {$xc - 0.14}] [expr {$yt - 0.14}] [expr {$xc + 0.14}] [expr {$yt + 0.14}]
            lappend span($ch,$net) $xc
        }
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    r metal3 [expr {$xc - 0.22}] [expr {$y1 - 0.22}] [expr {$xc + 0.22}] [expr {$y2 + 0.22}]
    set xcol($net) $xc
    incr j
}

# ---- substrate and well taps, joined to VSS and VDD at the rows' left end
set xl -1.2
set xr [expr {9 * $pitch + 0.6}]
foreach {tap tapc yc net ch} {ptap ptapc -8.6 VSS bot ntap ntapc 13.1 VDD top} {
    r $tap $xl [expr {$yc - 0.3}] $xr [expr {$yc + 0.3}]
    r $tapc [expr {$xl + 0.2}] [expr {$yc - 0.085}] [expr {$xr - 0.2}] [expr {$yc + 0.085}]
    r locali $xl [expr {$yc - 0.25}] $xr [expr {$yc + 0.25}]
    r viali [expr {$xl + 0.3}] [expr {$yc - 0.085}] [expr {$xr - 0.3}] [expr {$yc + 0.085}]
    r metal1 $xl [expr {$yc - 0.23}] $xr [expr {$yc + 0.23}]
    set xs [expr {$xl + 0.3}]
    set yt $ty($ch,$net)
    r metal1 [expr {$xs - 0.13}] [expr {min($yc, $yt) - 0.16}] [expr {$xs + 0.13}] [expr {max($yc, $yt) + 0.16}]
    via1 $ch $net $xs $yt
}
r nwell [expr {$xl - 0.2}] 6.0 [expr {$xr + 0.2}] 13.7

# ---- tracks
foreach key [array names span] {
    lassign [split $key ,] ch net
    set yt $ty($ch,$net)
    set x1 [tcl::mathfunc::min {*}$span($key)]
    set x2 [tcl::mathfunc::max {*}$span($key)]
    r metal2 [expr {$x1 - 0.2}] [expr {$yt - 0.13}] [expr {$x2 + 0.2}] [expr {$yt + 0.13}]
}

# ---- ports, labelled on metal
proc port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port D metal2 [expr {$span(mid,D) == "" ? 0 : [tcl::mathfunc::min {*}$span(mid,D)]}] $ty(mid,D)
port WEN metal2 [tcl::mathfunc::min {*}$span(mid,WEN)] $ty(mid,WEN)
port NBL metal2 [tcl::mathfunc::min {*}$span(bot,NBL)] $ty(bot,NBL)
port BL metal3 $xcol(BL) $ty(top,BL)
port BLB metal3 $xcol(BLB) $ty(top,BLB)
port VSS metal1 0 -8.6
port VDD metal1 0 13.1

select top cell
drc on
drc catchup
puts "write_driver: magic drc [drc list count total] errors"
foreach {why boxes} [drc listall why] { puts "  drc: $why ([llength $boxes])" }
cellname rename wd_draw write_driver
gds write $out/write_driver.gds
quit -noprompt
