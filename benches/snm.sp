* ERDON snm: read static noise margin of one 6T bitcell (rotated axes)
*
* Read condition: WL = BL = BLB = VDD.  One bitcell instance, so both
* half-cells carry this run's own mismatch draw.  Its loop is opened from
* outside: a near-ideal source forces one storage node while the other
* node is read, one sweep per half-cell, both in the same run.
*
* Rotated axes (Seevinck, List and Lohstroh, "Static-noise margin analysis
* of MOS SRAM cells", IEEE JSSC 1987): u = (q - qb)/sqrt2, v = (q + qb)/sqrt2.
* For each u the forced node is set so that the point lies on the line of
* slope +1 through u, and the half-cell's output closes the loop:
*   sweep R (q forced, qb = right inverter's output):  q = qb + sqrt2*u,
*           vr = u + sqrt2*qb
*   sweep L (qb forced, q = left inverter's output):   qb = q - sqrt2*u,
*           vl = sqrt2*q - u
* d(u) = vr - vl is the butterfly's gap along slope +1.  The q = 0 lobe lies
* at u < 0 (d > 0 inside it), the q = 1 lobe at u > 0 (d < 0 inside it).
* Each lobe's square side is its largest gap of the right sign, over sqrt2:
*   snm_q0 = max(d, u <= 0)/sqrt2,  snm_q1 = max(-d, u >= 0)/sqrt2.
* A positive side needs a stable state on that side of q = qb with a lobe of
* that size; a state that has been lost leaves only gaps of the wrong sign
* there, so its side is negative.  rsnm_mv is the smaller side.  (The split
* is at u = 0, not at the middle crossing: with mismatch a third, middle
* equilibrium can sit on the q = 1 side while the q = 1 state itself is gone,
* and a middle-crossing split would then report that middle state's lobe as
* a positive margin.)  The number of crossings is printed for information:
* 3 for a plain bistable cell, 5 when the read-loaded inverters' gain near
* the middle is below one (seen at tt).  An incomplete sweep prints nothing
* and exits 1.  Each sweep's q and qb go to butterfly_r.dat and butterfly_l.dat.
*
* The same read condition also gives the cell's read current: with the loop
* closed and the cell holding q = 0 (from .nodeset, checked), iread_ua is the
* current drawn from BL through PG and PD in series.

.csparam vddc={vdd}
Xc bl blb wl vdd 0 bitcell
VDD vdd 0 {vdd}
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
Vu u 0 0
* forcing sources; a 1 mohm resistor forces, a 1 Tohm one leaves the node free
Bfq fq 0 v = v(xc.qb) + sqrt(2)*v(u)
Rfq fq xc.q 1e12
Bfqb fqb 0 v = v(xc.q) - sqrt(2)*v(u)
Rfqb fqb xc.qb 1e12
* read current: loop closed, the cell holding q = 0
.nodeset v(xc.q)=0 v(xc.qb)={vdd}

.control
set num_threads=1
let vd = vddc
let umax = vd/sqrt(2)
let umin = -umax
let npts = floor(2*umax/0.001) + 1
* ---- read current: both forcing resistors open, q = 0, current from BL
op
if v(xc.q) gt 0.3*vd
  echo "snm: the read-current point did not hold q = 0"
  quit 1
end
if v(xc.qb) lt 0.7*vd
  echo "snm: the read-current point did not hold q = 0"
  quit 1
end
let ird = -i(vbl)*1e6
set iread = "$&ird"
* ---- sweep R: q forced
alter rfq = 1e-3
dc Vu $&umin $&umax 0.001
let uu = v(u)
let vr = uu + sqrt(2)*v(xc.qb)
set rplot = $curplot
if length(vr) lt npts - 1
  echo "snm: sweep R stopped early"
  quit 1
end
* the butterfly's two curves, q and qb over u, into the run folder (make plots)
set wr_singlescale
set wr_vecnames
wrdata butterfly_r.dat v(xc.q) v(xc.qb)
* ---- sweep L: qb forced
alter rfq = 1e12
alter rfqb = 1e-3
dc Vu $&umin $&umax 0.001
let uu = v(u)
let vl = sqrt(2)*v(xc.q) - uu
if length(vl) lt npts - 1
  echo "snm: sweep L stopped early"
  quit 1
end
wrdata butterfly_l.dat v(xc.q) v(xc.qb)
let d = {$rplot}.vr - vl
let n = length(d)
let ia = n - 2
let ib = n - 1
let s = d ge 0
let s0 = s[0,$&ia]
let s1 = s[1,$&ib]
let nc = floor(mean(abs(s1 - s0))*(n - 1) + 0.5)
let ina = uu le 0
let inb = uu ge 0
let sa = vecmax(d*ina - 10*(1 - ina))/sqrt(2)
let sb = vecmax(-d*inb - 10*(1 - inb))/sqrt(2)
let snm0 = sa*1000
let snm1 = sb*1000
let rsnm = snm0
if snm1 lt snm0
  let rsnm = snm1
end
echo "iread_ua = $iread"
echo "crossings = $&nc"
echo "snm_q0_mv = $&snm0"
echo "snm_q1_mv = $&snm1"
echo "rsnm_mv = $&rsnm"
.endc
.end
