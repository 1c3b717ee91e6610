* sa_split: extracted sense amplifier, three reads of a 260 mV bitline split (1, 0, 1)
* ==============================================================================
* 260 mV: the smallest split at SAE that the plan allows (6 sigma of the latch offset, ~35 mV,
* plus 50 mV).
* Each read: SAE low for 8 ns while BL/BLB settle to their split, then SAE high for 5 ns.
* Q must follow the split every time; delay is SAE rising to Q at half supply.
.param vq = {vdd}
.param dv = 0.26
VDD vdd 0 {vdd}
VSS vss 0 0
* reads at 8, 21, 34 ns: BLB low, then BL low, then BLB low
VBL  bl  0 pwl(0 {vq} 2n {vq} 2.2n {vq} 15n {vq} 15.2n {vq-dv} 28n {vq-dv} 28.2n {vq})
VBLB blb 0 pwl(0 {vq} 2n {vq} 2.2n {vq-dv} 15n {vq-dv} 15.2n {vq} 28n {vq} 28.2n {vq-dv})
VSAE sae 0 pwl(0 0 8n 0 8.1n {vq} 13n {vq} 13.1n 0 21n 0 21.1n {vq} 26n {vq} 26.1n 0 34n 0 34.1n {vq} 39n {vq} 39.1n 0)
XSA bl blb sae q vdd vss sense_amp
CQ q 0 20f
.tran 5p 42n
.control
run
meas tran vq find v(vdd) at=1n
let half = vq / 2
meas tran q1 find v(q) at=12.9n
meas tran q2 find v(q) at=25.9n
meas tran q3 find v(q) at=38.9n
meas tran d2 trig v(sae) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran d3 trig v(sae) val=$&half rise=3 targ v(q) val=$&half rise=1 td=26n
let errors = 0
if q1 < half
  let errors = errors + 1
end
if q2 > half
  let errors = errors + 1
end
if q3 < half
  let errors = errors + 1
end
let dmax = d2
if d3 > d2
  let dmax = d3
end
echo "errors = $&errors"
let delay_ns = dmax * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
