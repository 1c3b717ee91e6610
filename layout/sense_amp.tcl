# ----------------------------------------------------------------------------------------------
# sense_amp.tcl: the column's latch sense amplifier and its output latch, from the kit's generators
# ----------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/sense_amp.tcl            writes build/layout/sense_amp.gds
# Two blocks side by side, so the latch nodes stay short: the sense latch with its isolation and
# the two inverters, and right of it the SR output latch and the Q driver.  The latch decides on
# a split of tens of mV, so each pair stands mirrored about its own axis (NMOS pair on the shared
# tail, PMOS pair flanked by the isolation pair), and in every channel sa and sab lie apart with
# like neighbours.  Both blocks use the same channel slots and row heights, so x, y, SAE and the
# supplies join them straight across.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
source [file join [file dirname [info script]] rows.tcl]
drc off
snap internal

# channel slots shared by the two blocks
set mid_slots {sa SAE sab x y rb sb qi qbi}

# ---- the sense latch
load erdon_sa_latch
set xl_end [draw_rows {
    XX1 0.84 x sa VSS
    XLN1 1.0/0.3 sa sab tail
    XLN2 1.0/0.3 sab sa tail
    XY1 0.84 y sab VSS
    XTL 2.0 tail SAE VSS
} {
    XX2 1.68 x sa VDD
    XIS1 0.84 BL SAE sa
    XLP1 0.5/0.3 sa sab VDD
    XLP2 0.5/0.3 sab sa VDD
    XIS2 0.84 BLB SAE sab
    XY2 1.68 y sab VDD
} {x sa tail sab y - - - - VSS} \
  [lmap n $mid_slots {expr {$n in {sa SAE sab x y} ? $n : "-"}}] \
  {BL sa x y sab BLB VDD} {sa sab x y} 2.0 2.0]
array set L_ty [array get ty]
array set L_xcol [array get xcol]
array set L_span [array get span]
set L_end [expr {5 * 1.2 + 1.2}]

# ---- the output latch and the Q driver
load erdon_sa_out
draw_rows {
    XR1 1.68 rb SAE xr
    XR2 1.68 xr x VSS
    XS1 1.68 sb SAE xs
    XS2 1.68 xs y VSS
    XQ1 1.68 qi sb xq
    XQ2 1.68 xq qbi VSS
    XP1 1.68 qbi rb xp
    XP2 1.68 xp qi VSS
    XO1 1.0 Q qbi VSS
} {
    XR3 0.84 rb SAE VDD
    XR4 0.84 rb x VDD
    XS3 0.84 sb SAE VDD
    XS4 0.84 sb y VDD
    XQ3 0.84 qi sb VDD
    XQ4 0.84 qi qbi VDD
    XP3 0.84 qbi rb VDD
    XP4 0.84 qbi qi VDD
    XO2 2.0 Q qbi VDD
} {xr rb xs sb xq qi xp qbi Q VSS} \
  [lmap n $mid_slots {expr {$n in {SAE x y rb sb qi qbi} ? $n : "-"}}] \
  {rb sb qi qbi Q - VDD} {} 2.0 2.0

# ---- the two blocks side by side, joined on their shared slots
load sa_draw
box 0 0 0 0
getcell erdon_sa_latch child 0 0 parent 0 0
set xo [expr {round(($xl_end + 1.3) * 200) / 200.0}]
box 0 0 0 0
getcell erdon_sa_out child 0 0 parent [expr {round($xo * 200)}] 0
proc m2h {x1 x2 y} {
    r metal2 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
}
m2h [tcl::mathfunc::max {*}$L_span(mid,SAE)] [expr {$xo + [tcl::mathfunc::min {*}$span(mid,SAE)]}] $ty(mid,SAE)
foreach n {x y} {
    m2h $L_xcol($n) [expr {$xo + [tcl::mathfunc::min {*}$span(mid,$n)]}] $ty(mid,$n)
}
foreach n {VSS VDD} {
    set y $ty(tap,$n)
    r metal1 [expr {$L_end - 0.1}] [expr {$y - 0.23}] [expr {$xo - 1.1}] [expr {$y + 0.23}]
}

# ports
port SAE metal2 [tcl::mathfunc::min {*}$L_span(mid,SAE)] $L_ty(mid,SAE)
port BL metal2 [tcl::mathfunc::min {*}$L_span(top,BL)] $L_ty(top,BL)
port BLB metal2 [tcl::mathfunc::min {*}$L_span(top,BLB)] $L_ty(top,BLB)
port Q metal3 [expr {$xo + $xcol(Q)}] $ty(top,Q)
port VSS metal1 0 $L_ty(tap,VSS)
port VDD metal1 0 $L_ty(tap,VDD)

finish_cell sa_draw sense_amp $out
quit -noprompt
