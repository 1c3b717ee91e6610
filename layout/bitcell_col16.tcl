# ==============================================================================
# bitcell_col16.tcl: 16 bitcells stacked by mirroring in Y, the tiling check
# ==============================================================================
# Reads the drawn bitcell and stacks it at its 3.70 um pitch, every odd cell flipped,
# so the shared rails, taps and wells are checked where they overlap.

source [file join [file dirname [info script]] lib.tcl]

gds read build/layout/bitcell.gds
load bitcell_col16_h
set P 3.70
for {set k 0} {$k < 16} {incr k} {
    box 0 0 0 0
    if {$k % 2 == 0} {
        getcell bitcell child 0 0 parent 0 [um [expr {$k * $P}]]
    } else {
        getcell bitcell child 0 0 parent 0 [um [expr {($k + 1) * $P}]] v
    }
}

# the cell's own labels are dropped; the column is labelled here, one WL a row
# every rail labelled: the array joins the VDD rails (separate wells) at its edge
set pins {{BL metal2 -1.67 2.0} {BLB metal2 1.67 2.0}}
for {set k 0} {$k <= 16} {incr k 2} { lappend pins [list VSS metal1 -1.0 [expr {$k * $P}]] }
for {set k 1} {$k < 16} {incr k 2} { lappend pins [list VDD metal1 -1.0 [expr {$k * $P}]] }
for {set k 0} {$k < 16} {incr k} {
    set y [expr {$k % 2 == 0 ? $k * $P + 0.425 : ($k + 1) * $P - 0.425}]
    lappend pins [list WL$k metal1 -1.0 $y]
}
finish bitcell_col16_h bitcell_col16 $pins
quit -noprompt
