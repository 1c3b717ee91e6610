# ----------------------------------------------------------------------------------------------
# precharge.tcl: the column's bitline precharge and equaliser, drawn from the kit's generators
# ----------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/precharge.tcl            writes build/layout/precharge.gds
# Three PMOS only: the two pull-ups mirrored about the equaliser between them.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
source [file join [file dirname [info script]] rows.tcl]
drc off
snap internal
load pc_draw

draw_rows {} {
    XPBL 1.0 BL PCHB VDD
    XPEQ 0.5 BL PCHB BLB
    XPBR 1.0 BLB PCHB VDD
} {} {PCHB} {BL BLB VDD}

port PCHB metal2 [tcl::mathfunc::min {*}$span(mid,PCHB)] $ty(mid,PCHB)
port BL metal2 [tcl::mathfunc::min {*}$span(top,BL)] $ty(top,BL)
port BLB metal2 [tcl::mathfunc::min {*}$span(top,BLB)] $ty(top,BLB)
port VDD metal1 0 $ty(tap,VDD)

finish_cell pc_draw precharge $out
quit -noprompt
