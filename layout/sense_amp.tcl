# ==============================================================================
# sense_amp.tcl: latch sense amplifier with its output latch, 13.75 x 6.77 um
# ==============================================================================
# One NMOS row (tops aligned at 2.18) and one PMOS row (bottoms at 4.62) with a
# channel of five metal1 tracks between them: a gate reaches its net's track on
# poly, a drain on metal2.  The latch (x from -1.95 to 1.95) sits at the bitcell's
# pitch and mirrors about x = 0; the output stage flanks it.

source [file join [file dirname [info script]] lib.tcl]

set top sense_amp_h
load $top

set XL -4.70
set XR 9.05
set H  6.77
set nt 2.18
set pb 4.62
set ny [expr {$nt - 0.21}]
set py [expr {$pb + 0.21}]
# channel tracks, 0.46 um pitch: gate contacts of neighbouring gates on neighbouring
# tracks keep 0.21 um of poly between their corners
set t(0) 2.455
set t(1) 2.915
set t(2) 3.375
set t(3) 3.835
set t(4) 4.295

# ---- latch: NMOS strip sa | LN1 | tail | TL | VSS | TL | tail | LN2 | sab
# tail 2.0 um as two 1.0 um fingers about the centre line, so the strip is one width
ndev -0.735 1.0 0.3
ndev -0.22  1.0
ndev  0.22  1.0
ndev  0.735 1.0 0.3
# PMOS: isolation 0.84/0.15 at the outer edges on BL/BLB, latch PMOS 0.5/0.3 sharing VDD
pdev -1.45  0.84
pdev -0.295 0.5 0.3
pdev  0.295 0.5 0.3
pdev  1.45  0.84

# ---- output stage, mirrored about the latch where it touches it: x and y inverters
# beside the latch and the SAE NANDs R, S beyond them, so sa and sab see equal wiring;
# then Q = !(sb qbi), the buffer and P = !(rb qi) to the right
# NAND series NMOS share their middle diffusion, parallel PMOS their output; the widths
# are the schematic's (inverters 0.84 / 1.68, NANDs 1.68 / 0.84), so the rows are as tall
# as a 1.68 um device
ndev -2.62 0.84; pdev -2.62 1.68
ndev  2.62 0.84; pdev  2.62 1.68
foreach x {-4.06 -3.62 3.62 4.06 5.06 5.50 7.94 8.38} { ndev $x 1.68; pdev $x 0.84 }
# buffer: 1.0 / 2.0 um as two fingers each, both sides of the Q contact
foreach x {6.50 6.94} { ndev $x 0.5; pdev $x 1.0 }

# ---- gates to their tracks: t0 tail x y qi, t1 SAE, t2 rb, t3 sa sb, t4 sab qbi
foreach {x k l} {-0.735 4 0.3 -0.22 1 0.15 0.22 1 0.15 0.735 3 0.3} { gate $x $nt $k $l }
foreach {x k l} {-1.45 1 0.15 -0.295 4 0.3 0.295 3 0.3 1.45 1 0.15} { gate $x $pb $k $l }
foreach {x k} {-4.06 0 -3.62 1 -2.62 3 2.62 4 3.62 1 4.06 0 5.06 3 5.50 4 6.50 4 6.94 4 7.94 2 8.38 0} {
    gate $x $nt $k
    rect poly [expr {$x - 0.075}] $t($k) [expr {$x + 0.075}] $pb
}
bridge -0.22 0.22 1
bridge -0.735 -0.295 4
bridge 0.295 0.735 3
bridge 6.50 6.94 4

# ---- drains to their tracks
foreach {x k} {-1.03 3 -0.44 0 0.44 0 1.03 4 -3.40 2 3.40 3 4.84 0 7.72 4} { m2 $x $ny $k }
foreach {x k} {-0.59 3 0.59 4 -3.84 2 3.84 3 5.28 0 8.16 4} { m2 $x $py $k }
# x, y and Q: one metal2 from the NMOS drain to the PMOS drain
foreach x {-2.40 2.40 6.72} {
    dvia $x $ny
    dvia $x $py
    rect metal2 [expr {$x - 0.13}] [expr {$ny - 0.16}] [expr {$x + 0.13}] [expr {$py + 0.16}]
}
dvia_track -2.40 0
dvia_track 2.40 0
# isolation drains join the latch PMOS drains on metal1 in the PMOS row
foreach s {-1 1} {
    cut  mcon [expr {$s * 1.23}] $py
    rect metal1 [expr {min($s * 1.23, $s * 0.59) - 0.145}] [expr {$py - 0.115}] [expr {max($s * 1.23, $s * 0.59) + 0.145}] [expr {$py + 0.115}]
}

# ---- tracks
track 0 -4.06 -2.40;  track 0 -0.44 0.44;  track 0 2.40 4.06;  track 0 4.84 8.38
track 1 -3.62 3.62
track 2 -3.84 7.94
track 3 -2.62 0.735;  track 3 3.40 5.06
track 4 -0.735 2.62;  track 4 5.50 8.16

# ---- BL, BLB: metal2 up from the isolation devices to the top edge
foreach x {-1.67 1.67} {
    dvia $x $py
    rect metal2 [expr {$x - 0.13}] [expr {$py - 0.16}] [expr {$x + 0.13}] $H
}

# ---- sources to the rails on li; taps along both edges
foreach x {-4.28 -2.84 0 2.84 4.28 5.72 6.28 7.16 8.60} { rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$nt - 0.4}] }
foreach x {-4.28 -3.40 -2.84 0 2.84 3.40 4.28 4.84 5.72 6.28 7.16 7.72 8.60} {
    rect li [expr {$x - 0.085}] [expr {$pb + 0.3}] [expr {$x + 0.085}] $H
}
rails $XL $XR $H
rect nwell $XL 4.23 $XR [expr {$H + 0.33}]

finish $top sense_amp [list \
    {BL metal2 -1.67 5.0} {BLB metal2 1.67 5.3} [list SAE metal1 2.0 $t(1)] \
    {Q metal2 6.72 3.28} [list VDD metal1 -2.4 $H] {VSS metal1 -2.4 0.0}]
quit -noprompt
