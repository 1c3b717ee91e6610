# ----------------------------------------------------------------------------------------------
# sense_amp.tcl: the column's latch sense amplifier and its output latch, from the kit's generators
# ----------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/sense_amp.tcl            writes build/layout/sense_amp.gds
# The latch decides on a split of tens of mV, so each of its pairs stands mirrored about its
# own axis: the NMOS pair side by side on their shared tail with the two inverters' NMOS
# outside them; above, the PMOS pair flanked by the isolation pair and the inverters' PMOS.
# (The PMOS row sits half a pitch over, so the two axes are 0.6 um apart.)  The SR output
# latch, which only ever sees full swings, fills the rest of the rows.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
source [file join [file dirname [info script]] rows.tcl]
drc off
snap internal
load sa_draw

# name size drain gate source, left to right: the output latch, then the sense latch next to
# the metal3 columns, so that sa and sab (about 5 fF in the schematic's sizing) stay short
draw_rows {
    XQ1 1.68 qi sb xq
    XQ2 1.68 xq qbi VSS
    XP1 1.68 qbi rb xp
    XP2 1.68 xp qi VSS
    XO1 1.0 Q qbi VSS
    XR1 1.68 rb SAE xr
    XR2 1.68 xr x VSS
    XS1 1.68 sb SAE xs
    XS2 1.68 xs y VSS
    XTL 2.0 tail SAE VSS
    XX1 0.84 x sa VSS
    XLN1 1.0/0.3 sa sab tail
    XLN2 1.0/0.3 sab sa tail
    XY1 0.84 y sab VSS
} {
    XQ3 0.84 qi sb VDD
    XQ4 0.84 qi qbi VDD
    XP3 0.84 qbi rb VDD
    XP4 0.84 qbi qi VDD
    XO2 2.0 Q qbi VDD
    XR3 0.84 rb SAE VDD
    XR4 0.84 rb x VDD
    XS3 0.84 sb SAE VDD
    XS4 0.84 sb y VDD
    XX2 1.68 x sa VDD
    XIS1 0.84 BL SAE sa
    XLP1 0.5/0.3 sa sab VDD
    XLP2 0.5/0.3 sab sa VDD
    XIS2 0.84 BLB SAE sab
    XY2 1.68 y sab VDD
} {VSS xq xp Q xr rb xs sb tail x sa sab y qi qbi} \
  {SAE qi qbi rb sb x sa sab y} \
  {qi qbi Q rb sb x BL sa sab BLB y VDD} {sa sab x y}

# ports
port SAE metal2 [tcl::mathfunc::min {*}$span(mid,SAE)] $ty(mid,SAE)
port Q metal3 $xcol(Q) $ty(top,Q)
port BL metal2 [tcl::mathfunc::min {*}$span(top,BL)] $ty(top,BL)
port BLB metal2 [tcl::mathfunc::min {*}$span(top,BLB)] $ty(top,BLB)
port VSS metal1 0 $ty(tap,VSS)
port VDD metal1 0 $ty(tap,VDD)

finish_cell sa_draw sense_amp $out
quit -noprompt
