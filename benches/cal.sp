* cal: start-up calibration on transistors: control, erdon_cal (kit cells), replica column
* with its divider, the row decoder and the array's NBL bank; the array's columns are replaced by
* the loads they put on the control's outputs and on the rail.  RST_N is released at 105 ns; a
* 20 mV supply droop falls during the first trial from TAP (code 0, run from 320 ns); after lock
* one write of row 15 is timed, and the transient ends with it.  A measure that fails prints no
* figure.
.include $ROOT/cells/replica_column.spice
VDD VDD 0 PWL(0 {vdd} 318n {vdd} 319n {vdd-0.02} 348n {vdd-0.02} 349n {vdd})
* droop: 20 mV from 2 ns before the trial's CLK edge to after its wordline (review R8)
VCLK CLK 0 PULSE(0 {vdd} 20n 0.1n 0.1n 24.9n 50n)
VRST RST_N 0 PWL(0 0 105n 0 105.1n {vdd})
* one write of row 15 after lock, at the third CLK edge after DONE rose: the control block below
* sets EN and WE once DONE is seen.  CODE_MAIN loads on the first edge; on the second, at
* ss_cold, the write's wordline still rose 27 ps early against a write 24 cycles after lock
VEN EN 0 PWL(0 0 1700n 0)
VWE WE 0 PWL(0 0 1700n 0)
VA0 A0 0 {vdd}
VA1 A1 0 {vdd}
VA2 A2 0 {vdd}
VA3 A3 0 {vdd}
VDAT DAT 0 0
XCTL CLK EN WE A0 A1 A2 A3 DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT
+ REQP REQT0 REQT1 CODE0 CODE1 CODE2 DONE AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8
+ DR9 DR10 DR11 DR12 DR13 DR14 DR15 PCHB WEN FOOT BOOST WLEN SAE RPCHB RWEN RD RWL FOOTR BOOSTR
+ RC0 RC1 RC2 TAPSEL DIVEN MC0 MC1 MC2 FCLK VDD 0 control
XCAL FCLK RST_N ALL0 ALL1 CODE0 CODE1 CODE2 DONE FLAG REQP REQT0 REQT1 VDD 0 erdon_cal
XREP RWL RWEN RD TAPSEL FOOTR BOOSTR RC0 RC1 RC2 ALL0 ALL1 RPCHB DIVEN VDD 0 replica_column
XDEC AR0 AR1 AR2 AR3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD 0 row_decoder
* the array's load on the control (16 columns): PMOS precharge gates, write-driver and sense
* amplifier inputs; each wordline 32 access gates and its wire
CPCHB PCHB 0 60f
CWEN WEN 0 50f
CSAE SAE 0 100f
CWL15 WL15 0 40f
XBANK NBL FOOT BOOST MC0 MC1 MC2 VDD 0 nbl_bank
CNBL NBL 0 500f
* the array's bank on its rail, with the 16 columns' bitline and driver load on the rail, so the
* critical row's boosted window is judged on its own plates
.csparam vddc = {vdd}
.control
set num_threads=1
option method=gear
option klu
* truncation-error tolerance 1, not ngspice's 7: at 7 the 1 ns step ceiling passed fs_hot's
* replica trial at code 3, which finer steps fail (model notes, section 5)
option trtol=1
save v(clk) v(rst_n) v(done) v(flag) v(code0) v(code1) v(code2) v(footr) v(tapsel) v(xrep.tap)
+ v(fclk) v(all0) v(all1) v(rwl) v(rwen) v(wl15) v(boostr) v(boost) v(reqp) v(reqt0) v(reqt1) v(mc0) v(mc1) v(mc2)
+ v(xrep.pp0) v(xrep.pp1) v(xrep.pp2) v(xbank.p0) v(xbank.p1) v(xbank.p2)
+ v(xrep.q0) v(xrep.q1) v(xrep.q2) v(xrep.q3) v(xrep.q4) v(xrep.q5) v(xrep.q6) v(xrep.q7)
+ v(xrep.qb0) v(xrep.qb1) v(xrep.qb2) v(xrep.qb3) v(xrep.qb4) v(xrep.qb5) v(xrep.qb6) v(xrep.qb7)
* the transient pauses at lock; EN and WE then rise 20 ns before the write's CLK edge and fall
* 30 ns after it, and the transient ends 45 ns after that edge.  1700 ns holds the longest
* search (27 cycles).  The model bench reads the search alone (code, cycles, decision margins):
* it sets search_only to 1, and its transient ends 15 ns after lock, with no write
let search_only = 0
let vh = vddc / 2
stop when time > 105n when v(done) > $&vh
tran 1n 1700n
let tdone = -1
meas tran tdone when v(done)=$&vh rise=1 from=105n
if tdone lt 0
  echo "error: calibration never locked"
  quit 1
end
let tw = 20e-9 + 50e-9 * (ceil((tdone - 20e-9) / 50e-9) + 2)
if search_only
  let tfin = tdone + 15e-9
else
  let ten1 = tw - 20e-9
  let ten2 = ten1 + 0.1e-9
  let ten3 = tw + 30e-9
  let ten4 = ten3 + 0.1e-9
  alter @ven[pwl] = [ 0 0 $&ten1 0 $&ten2 $&vddc $&ten3 $&vddc $&ten4 0 ]
  alter @vwe[pwl] = [ 0 0 $&ten1 0 $&ten2 $&vddc $&ten3 $&vddc $&ten4 0 ]
  let tfin = tw + 45e-9
end
delete all
stop when time > $&tfin
resume
let cycles = ceil((tdone - 105e-9) / 50e-9)
* the code and the flag move on DONE's edge and hold after it
let tcode = tdone + 10e-9
meas tran cc0 find v(code0) at=$&tcode
meas tran cc1 find v(code1) at=$&tcode
meas tran cc2 find v(code2) at=$&tcode
meas tran cfl find v(flag) at=$&tcode
let code = (cc0 gt vh) + 2 * (cc1 gt vh) + 4 * (cc2 gt vh)
let flag = cfl gt vh
* steps: FSM cycles with a request raised, from the request lines themselves; the RTL's
* contract is 3 + steps cycles from RST_N's release to CAL_DONE (review R6)
let busy = v(reqp) + v(reqt0) + v(reqt1)
let bint = -1
meas tran bint integ busy from=105n to=$&tdone
if bint lt 0
  echo "error: request count failed"
  quit 1
end
let steps = floor(bint / (vddc * 50e-9) + 0.5)
let cycles_excess = cycles - 3 - steps
* TAP settled: before the first request (the divider runs from reset)
meas tran tapdc find v(xrep.tap) at=200n
let taperr = 0
let ntrial = 0
let k = 1
while k le 30
  let tf = -1
  meas tran tf when v(footr)=$&vh fall=$&k
  if tf lt 0
    break
  end
  meas tran ts find v(tapsel) at=$&tf
  meas tran tv find v(xrep.tap) at=$&tf
  if ts gt vh
    let taperr = max(taperr, abs(tv - tapdc))
    let ntrial = ntrial + 1
  end
  let k = k + 1
end
if ntrial eq 0
  echo "error: no trial from TAP was run"
  quit 1
end
let tap_err_mv = taperr * 1000
let tapdc_mv = tapdc * 1000
* supply droop: TAP against its level just before the droop, until the trial's write enable
* brings the bitline's charge (review R8)
let twen = -1
meas tran twen when v(rwen)=$&vh rise=1 from=318n
meas tran tappre find v(xrep.tap) at=317.5n
let tstep = -1
if twen gt 318e-9
  meas tran tapmax max v(xrep.tap) from=317.5n to=$&twen
  meas tran tapmin min v(xrep.tap) from=317.5n to=$&twen
  let tstep = max(tapmax - tappre, tappre - tapmin)
end
* boosted windows (review R5, F6): wordline above VDD/2 while the plates are below it.  The
* critical row: its write after lock, on the plates of the locked code's lowest set bit; the
* replica: its first request (preset, code 7), on the plates of the same bit
let rw = -1
let aw = -1
let rlag = -1
let alag = -1
if search_only eq 0
  meas tran rwr when v(rwl)=$&vh rise=1
  meas tran rwf when v(rwl)=$&vh fall=1
  meas tran awr when v(wl15)=$&vh rise=1 from=$&tw
  meas tran awf when v(wl15)=$&vh fall=1 from=$&tw
  let tm = tw - 5e-9
  meas tran mm0 find v(mc0) at=$&tm
  meas tran mm1 find v(mc1) at=$&tm
  let rpf = -1
  let rpr = -1
  let apf = -1
  let apr = -1
  if mm0 gt vh
    meas tran rpf when v(xrep.pp0)=$&vh fall=1
    meas tran rpr when v(xrep.pp0)=$&vh rise=1
    meas tran apf when v(xbank.p0)=$&vh fall=1 from=$&tw
    meas tran apr when v(xbank.p0)=$&vh rise=1 from=$&tw
  else
    if mm1 gt vh
      meas tran rpf when v(xrep.pp1)=$&vh fall=1
      meas tran rpr when v(xrep.pp1)=$&vh rise=1
      meas tran apf when v(xbank.p1)=$&vh fall=1 from=$&tw
      meas tran apr when v(xbank.p1)=$&vh rise=1 from=$&tw
    else
      meas tran rpf when v(xrep.pp2)=$&vh fall=1
      meas tran rpr when v(xrep.pp2)=$&vh rise=1
      meas tran apf when v(xbank.p2)=$&vh fall=1 from=$&tw
      meas tran apr when v(xbank.p2)=$&vh rise=1 from=$&tw
    end
  end
  if rpf gt 0 and rpr gt rpf
    let rw = min(rwf, rpr) - max(rwr, rpf)
    let rlag = rpr - rwf
  end
  if apf gt tw and apr gt apf
    let aw = min(awf, apr) - max(awr, apf)
    let alag = apr - awf
  end
end
* decision margin (review F11).  Every replica write from TAP: d = the written cell's storage
* split against its flip (q - qb writing 0, qb - q writing 1), over the wordline and 5 ns after.
* A pass: slack = wordline fall less the last cell's crossing of d = 0.  A fail: gap = the largest
* of the cells' lowest d (how far the slowest cell stayed from its flip).  The deciding codes are
* the locked one less one (its trials passed) and the code below it (it failed).  Every request
* whose detector rises: the FSM's next sampling edge (FCLK rising) less the detector's rise; the
* smallest is detector_setup_ps (a detector that rises after the edge, within 10 ns of the
* wordline's fall, gives a negative figure: the request is judged a fail).
let cdec = code - 1
let pass_ps = 1e6
let fail_mv = -1
let npass = 0
let nfail = 0
let det_ps = 1e6
let j = 1
while j le 30
  let tr = -1
  let tq = -1
  meas tran tr when v(rwl)=$&vh rise=$&j
  if tr lt 0
    break
  end
  if tr gt tdone
    break
  end
  meas tran tq when v(rwl)=$&vh fall=$&j
  meas tran t0 find v(reqt0) at=$&tr
  meas tran t1 find v(reqt1) at=$&tr
  meas tran k0 find v(code0) at=$&tr
  meas tran k1 find v(code1) at=$&tr
  meas tran k2 find v(code2) at=$&tr
  let kc = (k0 gt vh) + 2 * (k1 gt vh) + 4 * (k2 gt vh)
  let te = -1
  let td = -1
  meas tran te when v(fclk)=$&vh rise=1 from=$&tr
  if t0 gt vh
    meas tran td when v(all0)=$&vh rise=1 from=$&tr
  else
    meas tran td when v(all1)=$&vh rise=1 from=$&tr
  end
  let setup = 1
  if td gt tr and te gt tr and td lt tq + 10e-9
    let setup = te - td
    let det_ps = min(det_ps, setup * 1e12)
    echo "request $&j, code $&kc: detector $&setup s before the FSM's edge"
  end
  if t0 gt vh or t1 gt vh
    let tend = tq + 5e-9
    let w0 = t0 gt vh
    let worst = -10
    let tlast = 0
    foreach c 0 1 2 3 4 5 6 7
      if t0 gt vh
        let dd = v(xrep.q$c) - v(xrep.qb$c)
      else
        let dd = v(xrep.qb$c) - v(xrep.q$c)
      end
      meas tran dmin min dd from=$&tr to=$&tend
      let worst = max(worst, dmin)
      let tx = 1
      meas tran tx when dd=0 cross=1 from=$&tr
      let tlast = max(tlast, tx)
    end
    if worst lt 0
      let slack = tq - tlast
      echo "trial $&j, code $&kc, writes 0 if 1: $&w0, passed, slack $&slack s"
      if kc eq cdec
        let pass_ps = min(pass_ps, slack * 1e12)
        let npass = npass + 1
      end
    else
      let gap = worst * 1000
      echo "trial $&j, code $&kc, writes 0 if 1: $&w0, failed, gap $&gap mV"
      if kc eq cdec - 1
        let fail_mv = gap
        let nfail = nfail + 1
      end
    end
  end
  let j = j + 1
end
echo "cycles = $&cycles"
echo "steps = $&steps"
echo "cycles_excess = $&cycles_excess"
echo "code = $&code"
echo "flag = $&flag"
echo "tap_dc_mv = $&tapdc_mv"
echo "tap_err_mv = $&tap_err_mv"
if tstep ge 0
  let tap_step_mv = tstep * 1000
  echo "tap_step_mv = $&tap_step_mv"
end
if rw gt 0
  let rep_boost_ns = rw * 1e9
  let rep_plate_lag_ns = rlag * 1e9
  echo "rep_boost_ns = $&rep_boost_ns"
  echo "rep_plate_lag_ns = $&rep_plate_lag_ns"
end
if aw gt 0
  let row_boost_ns = aw * 1e9
  let row_plate_lag_ns = alag * 1e9
  echo "row_boost_ns = $&row_boost_ns"
  echo "row_plate_lag_ns = $&row_plate_lag_ns"
end
if rw gt 0 and aw gt 0
  let boost_window_err_pct = 100 * abs(rw - aw) / aw
  echo "boost_window_err_pct = $&boost_window_err_pct"
end
if npass gt 0
  echo "decision_pass_ps = $&pass_ps"
end
if det_ps lt 1e6
  echo "detector_setup_ps = $&det_ps"
end
if nfail gt 0
  echo "decision_fail_mv = $&fail_mv"
end
.endc
.end
