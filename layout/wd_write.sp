* wd_write: extracted write driver, a 0 then a 1 onto 30 fF bitlines, NBL held at VSS
* ==============================================================================
* WEN high 1-6 ns with D = 0, then 11-16 ns with D = 1.  Figures: the low bitline's fall
* from WEN to 10% of VDD, and how far the held bitline sags (review F1).
VDD vdd 0 {vdd}
VSS vss 0 0
VNBL nbl 0 0
VD d 0 pwl(0 0 8n 0 8.1n {vdd})
VWEN wen 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0)
VPB pchb 0 pwl(0 {vdd} 6.2n {vdd} 6.3n 0 10.5n 0 10.6n {vdd})
XW d wen bl blb nbl vdd vss write_driver
* precharge between the writes, so the second write starts from VDD on both lines
XP bl blb pchb vdd precharge
CBL bl 0 30f
CBLB blb 0 30f
.ic v(bl)={vdd} v(blb)={vdd}
.tran 5p 18n
.control
run
meas tran vs find v(vdd) at=0.5n
let h = vs / 2
let lo = vs / 10
meas tran f0 trig v(wen) val=$&h rise=1 targ v(bl) val=$&lo fall=1
meas tran f1 trig v(wen) val=$&h rise=2 targ v(blb) val=$&lo fall=1
meas tran hb min v(blb) from=1n to=6n
meas tran ha min v(bl) from=11n to=16n
let fall_ns = f0 * 1e9
if f1 > f0
  let fall_ns = f1 * 1e9
end
let sag_mv = (vs - hb) * 1000
if vs - ha > vs - hb
  let sag_mv = (vs - ha) * 1000
end
echo "fall_ns = $&fall_ns"
echo "sag_mv = $&sag_mv"
.endc
.end
