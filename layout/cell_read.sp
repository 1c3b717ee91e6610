* cell_read: extracted bitcell, read current into a bitline held at VDD, and no flip
* ==============================================================================
* The cell starts at q = 0; WL rises at 1 ns with both bitlines held at VDD.  The read
* current is BL's at 5 ns; q must stay below half supply (read disturb).
VDD vdd 0 {vdd}
VSS vss 0 0
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VWL wl 0 pwl(0 0 1n 0 1.1n {vdd})
XC bl blb wl vdd vss bitcell
.ic v(xc.q)=0 v(xc.qb)={vdd}
.tran 5p 6n
.control
run
meas tran ibl find i(vbl) at=5n
meas tran vq find v(xc.q) at=5n
meas tran vs find v(vdd) at=1n
let iread_ua = -ibl * 1e6
let flips = 0
if vq > vs / 2
  let flips = 1
end
let q_mv = vq * 1000
echo "iread_ua = $&iread_ua"
echo "q_mv = $&q_mv"
echo "flips = $&flips"
.endc
.end
