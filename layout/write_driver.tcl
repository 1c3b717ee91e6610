# ----------------------------------------------------------------------------------------------
# write_driver.tcl: one column's write driver onto the NBL rail, drawn from the kit's generators
# ----------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/write_driver.tcl         writes build/layout/write_driver.gds
# The BL and BLB halves mirror each other about the row's middle: the two 3 um drivers stand
# side by side, so the two bitlines see the same driver and the same wiring.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
source [file join [file dirname [info script]] rows.tcl]
drc off
snap internal
# a kit library in Magic's path holds a cell named write_driver: draw under another name
load wd_draw

# name width drain gate source, left to right
draw_rows {
    XDI1 0.42 dn D VSS
    XNA2 0.84 xa dn VSS
    XNA1 0.84 na WEN xa
    XGA1 0.42 ga na NBL
    XMNA 3.0 BL ga NBL
    XMNB 3.0 BLB gb NBL
    XGB1 0.42 gb nb NBL
    XNB1 0.84 nb WEN xb
    XNB2 0.84 xb D VSS
} {
    XDI2 0.42 dn D VDD
    XNA4 0.42 na dn VDD
    XNA3 0.42 na WEN VDD
    XGA2 1.0 ga na VDD
    XMPB 1.0 BLB na VDD
    XMPA 1.0 BL nb VDD
    XGB2 1.0 gb nb VDD
    XNB3 0.42 nb WEN VDD
    XNB4 0.42 nb D VDD
} {VSS dn xa na ga NBL BL BLB gb nb xb} {D dn WEN na ga gb nb} {dn na ga BLB BL gb nb VDD}

# ports
port D metal2 [tcl::mathfunc::min {*}$span(mid,D)] $ty(mid,D)
port WEN metal2 [tcl::mathfunc::min {*}$span(mid,WEN)] $ty(mid,WEN)
port NBL metal2 [tcl::mathfunc::min {*}$span(bot,NBL)] $ty(bot,NBL)
port BL metal3 $xcol(BL) $ty(top,BL)
port BLB metal3 $xcol(BLB) $ty(top,BLB)
port VSS metal1 0 $ty(tap,VSS)
port VDD metal1 0 $ty(tap,VDD)

finish_cell wd_draw write_driver $out
quit -noprompt
