* ERDON flip: write-trip bitline voltage of one 6T bitcell, both directions
*
* One cell, WL = VDD.  Direction 0: the cell holds q = 1, BLB = VDD, and BL is
* swept from VDD down to -VDD/2 in 1 mV steps; vflip0_mv is the BL voltage at
* which q falls below qb (linear interpolation between the two points around
* the crossing).  Direction 1: the same cell holds q = 0, BL = VDD, and BLB is
* swept the same way; vflip1_mv is the BLB voltage at which qb falls below q.
* A complete sweep with no flip down to -VDD/2 prints the bound as the value
* and noflipN = 1 (review finding F8: the low tail is never dropped).
*
* Start state: each sweep's first point is the read condition (WL = BL = BLB
* = VDD), which is bistable, so the state comes from .nodeset, set by the
* parameter st.  Direction 1 changes st and resets; the run keeps its
* mismatch draw across alterparam and reset (checked: direction 0 repeated
* after a reset gives the same flip point), so both directions are the same
* cell.  The deck checks that each sweep starts from the intended state and
* runs to its end; otherwise it prints no figure and exits 1.
*
* Each sweep is written to flipN.dat in the run folder, one scale column and
* no header: sweep value, bitline voltage, node that starts high, node that
* starts low.

.param st=1
.csparam vddc={vdd}
Xc bl blb wl vdd 0 bitcell
VDD vdd 0 {vdd}
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
.nodeset v(xc.q)={st*vdd} v(xc.qb)={(1-st)*vdd}

.control
set num_threads=1
set wr_singlescale
let vd = vddc
let lo = -vd/2
let npts = floor(1.5*vd/0.001 + 0.5) + 1
* ---- direction 0: q = 1, sweep BL
dc VBL $&vd $&lo -0.001
let blsw = v(bl)
let nh = v(xc.q)
let nl = v(xc.qb)
if length(nh) lt npts - 1
  echo "flip: sweep 0 stopped early"
  quit 1
end
if nh[0] - nl[0] lt 0.5*vd
  echo "flip: sweep 0 did not start from q = 1"
  quit 1
end
wrdata flip0.dat blsw nh nl
let dd = nh - nl
if vecmin(dd) lt 0
  meas dc vf0 when dd=0 fall=1
  let vfm = vf0*1000
  set noflip0 = 0
else
  let vfm = lo*1000
  set noflip0 = 1
end
set vflip0 = "$&vfm"
* ---- direction 1: q = 0, sweep BLB
alterparam st=0
reset
dc VBLB $&vd $&lo -0.001
let blsw = v(blb)
let nh = v(xc.qb)
let nl = v(xc.q)
if length(nh) lt npts - 1
  echo "flip: sweep 1 stopped early"
  quit 1
end
if nh[0] - nl[0] lt 0.5*vd
  echo "flip: sweep 1 did not start from q = 0"
  quit 1
end
wrdata flip1.dat blsw nh nl
let dd = nh - nl
if vecmin(dd) lt 0
  meas dc vf1 when dd=0 fall=1
  let vfm = vf1*1000
  set noflip1 = 0
else
  let vfm = lo*1000
  set noflip1 = 1
end
set vflip1 = "$&vfm"
echo "vflip0_mv = $vflip0"
echo "noflip0 = $noflip0"
echo "vflip1_mv = $vflip1"
echo "noflip1 = $noflip1"
echo "bound = $&lo"
.endc
.end
