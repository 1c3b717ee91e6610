# ==============================================================================
# nbl_caps.tcl: the NBL bank's seven 7.5 x 7.5 um MIM units, common-centroid, 94.16 x 12.8 um
# ==============================================================================
# One row D C2 C1 C2 C0 C2 C1 C2 D: every code weight's centroid is the centre unit's,
# so a linear gradient of the MIM's capacitance cancels in each ratio; the end dummies
# (both plates on NBL) give every unit the same neighbours.  Top plates (NBL) go up on
# metal4 to the NBL line; bottom plates go down on metal4 to their code line on metal3.

source [file join [file dirname [info script]] lib.tcl]

set top nbl_caps_h
load $top

caprow $top 0 0

finish $top nbl_caps [list {NBL metal4 30.0 8.7} \
    {P0 metal3 30.0 -1.5} {P1 metal3 30.0 -2.5} {P2 metal3 30.0 -3.5}]
quit -noprompt
