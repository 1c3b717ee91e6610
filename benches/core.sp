* core: the drawn critical column alone, its far cell written and read both ways
* ----------------------------------------------------------------------------------------------
* column_core (16 cells, periphery, NBL bank) from ideal sources with generous windows, so the
* figures are the block's own: the far cell (row 15) is written 0 at code 7 and read, then
* written 1 and read.  The other 15 rows hold a checkerboard.  Prints core_errors (reads that
* returned the wrong bit), core_split_mv (the smaller bitline split at SAE rising),
* core_nbl_mv (the rail's lowest level in the writes), core_sae_q_ns (SAE to Q, read of 1).
.include $ROOT/cells/column.spice
.include $ROOT/cells/column_core.spice
.csparam vddc = {vdd}
VDD VDD 0 {vdd}
* write 0 (15-30 ns), read (35-45 ns), write 1 (55-70 ns), read (75-85 ns); SAE 2 ns after the
* wordline, about the control's own distance at ss_cold (read timing is the column bench's)
VPCHB PCHB 0 PWL(0 0 15n 0 15.1n {vdd} 28n {vdd} 28.1n 0 35n 0 35.1n {vdd} 44n {vdd} 44.1n 0
+ 55n 0 55.1n {vdd} 68n {vdd} 68.1n 0 75n 0 75.1n {vdd} 84n {vdd} 84.1n 0)
VWEN WEN 0 PWL(0 0 16n 0 16.1n {vdd} 27n {vdd} 27.1n 0 56n 0 56.1n {vdd} 67n {vdd} 67.1n 0)
VFOOT FOOT 0 PWL(0 {vdd} 18n {vdd} 18.1n 0 25n 0 25.1n {vdd} 58n {vdd} 58.1n 0 65n 0 65.1n {vdd})
VBOOST BOOST 0 PWL(0 0 19n 0 19.1n {vdd} 24n {vdd} 24.1n 0 59n 0 59.1n {vdd} 64n {vdd} 64.1n 0)
VWL WL15 0 PWL(0 0 20n 0 20.1n {vdd} 23n {vdd} 23.1n 0 36n 0 36.1n {vdd} 40n {vdd} 40.1n 0
+ 60n 0 60.1n {vdd} 63n {vdd} 63.1n 0 76n 0 76.1n {vdd} 80n {vdd} 80.1n 0)
VSAE SAE 0 PWL(0 0 38n 0 38.1n {vdd} 43n {vdd} 43.1n 0 78n 0 78.1n {vdd} 83n {vdd} 83.1n 0)
VD D 0 PWL(0 0 50n 0 50.1n {vdd})
VC C 0 {vdd}
VOFF WLOFF 0 0
XC WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WL15
+ BL BLB D WEN PCHB SAE NBL Q VDD 0 FOOT BOOST C C C column_core
* the far cell starts at 1; the others hold a checkerboard
.ic v(xc.xcol.xc15.q)={vdd} v(xc.xcol.xc15.qb)=0
.ic v(xc.xcol.xc0.q)=0 v(xc.xcol.xc0.qb)={vdd} v(xc.xcol.xc1.q)={vdd} v(xc.xcol.xc1.qb)=0
.ic v(xc.xcol.xc2.q)=0 v(xc.xcol.xc2.qb)={vdd} v(xc.xcol.xc3.q)={vdd} v(xc.xcol.xc3.qb)=0
.ic v(xc.xcol.xc4.q)=0 v(xc.xcol.xc4.qb)={vdd} v(xc.xcol.xc5.q)={vdd} v(xc.xcol.xc5.qb)=0
.ic v(xc.xcol.xc6.q)=0 v(xc.xcol.xc6.qb)={vdd} v(xc.xcol.xc7.q)={vdd} v(xc.xcol.xc7.qb)=0
.ic v(xc.xcol.xc8.q)=0 v(xc.xcol.xc8.qb)={vdd} v(xc.xcol.xc9.q)={vdd} v(xc.xcol.xc9.qb)=0
.ic v(xc.xcol.xc10.q)=0 v(xc.xcol.xc10.qb)={vdd} v(xc.xcol.xc11.q)={vdd} v(xc.xcol.xc11.qb)=0
.ic v(xc.xcol.xc12.q)=0 v(xc.xcol.xc12.qb)={vdd} v(xc.xcol.xc13.q)={vdd} v(xc.xcol.xc13.qb)=0
.ic v(xc.xcol.xc14.q)=0 v(xc.xcol.xc14.qb)={vdd}
CQ Q 0 20f
.control
set num_threads=1
option method=gear
save v(bl) v(blb) v(q) v(nbl) v(sae)
tran 0.02n 90n
let vh = vddc / 2
* reads: Q after each read, and the split when SAE crosses half VDD
meas tran q0 find v(q) at=50n
meas tran q1 find v(q) at=88n
meas tran ts0 when v(sae)=vh rise=1
meas tran ts1 when v(sae)=vh rise=2
meas tran bl0 find v(bl) when v(sae)=vh rise=1
meas tran blb0 find v(blb) when v(sae)=vh rise=1
meas tran bl1 find v(bl) when v(sae)=vh rise=2
meas tran blb1 find v(blb) when v(sae)=vh rise=2
meas tran nmin min v(nbl) from=15n to=70n
* SAE to Q in the read of 1 (Q rises from the 0 of the read before)
meas tran tq1 when v(q)=vh rise=1
let tsq = (tq1 - ts1) * 1e9
let errors = (q0 gt vh) + (q1 lt vh)
let s0 = (blb0 - bl0) * 1000
let s1 = (bl1 - blb1) * 1000
let split = s0
if s1 lt s0
  let split = s1
end
let nblmv = nmin * 1000
echo "core_errors = $&errors"
echo "core_split_mv = $&split"
echo "core_nbl_mv = $&nblmv"
echo "core_sae_q_ns = $&tsq"
.endc
.end
