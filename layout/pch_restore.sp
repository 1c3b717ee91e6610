* pch_restore: extracted precharge, BL back from the assisted -250 mV to VDD - 10 mV
* ==============================================================================
* 30 fF on each bitline (the column's estimate); BL starts at -250 mV, BLB at VDD, and
* PCHB falls at 1 ns.  The precharge window is at least 30 ns.
VDD vdd 0 {vdd}
VPCHB pchb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
XP bl blb pchb vdd precharge
CBL bl 0 30f
CBLB blb 0 30f
.ic v(bl)=-0.25 v(blb)={vdd}
.tran 5p 12n
.control
run
meas tran vs find v(vdd) at=0.5n
let vt = vs - 0.01
meas tran tr when v(bl)=$&vt rise=1
let restore_ns = (tr - 1.05e-9) * 1e9
echo "restore_ns = $&restore_ns"
.endc
.end
