* cal: start-up calibration on transistors: control, erdon_cal (kit cells), replica column
* with its divider, and the row decoder; the array is replaced by the loads it puts on the
* control's outputs.  RST_N is released at 105 ns; after lock one write of row 15 is timed.
* Prints: cycles (CLK cycles from RST_N release to CAL_DONE), code, flag, tap_err_mv (the
* largest |TAP - its settled value| at FOOTR falling in a trial, review F3), rep_wl_ns and
* row_wl_ns (replica and critical-row wordline windows after BOOST) and wl_window_err_pct
* (their difference, review F6).  A measure that fails prints no figure.
.include $ROOT/cells/replica_column.spice
VDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 20n 0.1n 0.1n 24.9n 50n)
VRST RST_N 0 PWL(0 0 105n 0 105.1n {vdd})
* one write of row 15 at the CLK edge of cycle 32 (1620 ns), after the calibration's 28 cycles
VEN EN 0 PWL(0 0 1600n 0 1600.1n {vdd} 1650n {vdd} 1650.1n 0)
VWE WE 0 PWL(0 0 1600n 0 1600.1n {vdd} 1650n {vdd} 1650.1n 0)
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
* amplifier inputs, the bank's FOOT/BOOST inputs; each wordline 32 access gates and its wire
CPCHB PCHB 0 60f
CWEN WEN 0 50f
CSAE SAE 0 100f
CFOOT FOOT 0 5f
CBOOST BOOST 0 5f
CWL15 WL15 0 40f
.csparam vddc = {vdd}
.control
set num_threads=1
option method=gear
option klu
save v(clk) v(rst_n) v(done) v(flag) v(code0) v(code1) v(code2) v(footr) v(tapsel) v(xrep.tap)
+ v(rwl) v(wl15) v(boostr) v(boost)
tran 1n 1700n
let vh = vddc / 2
let tdone = -1
meas tran tdone when v(done)=$&vh rise=1 from=105n
if tdone lt 0
  echo "error: calibration never locked"
  quit 1
end
let cycles = ceil((tdone - 105e-9) / 50e-9)
meas tran cc0 find v(code0) at=1600n
meas tran cc1 find v(code1) at=1600n
meas tran cc2 find v(code2) at=1600n
meas tran cfl find v(flag) at=1600n
let code = (cc0 gt vh) + 2 * (cc1 gt vh) + 4 * (cc2 gt vh)
let flag = cfl gt vh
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
* wordline windows: the replica's in its first request, row 15's in the write after lock
let rw = -1
let aw = -1
meas tran rw trig v(rwl) val=$&vh rise=1 targ v(rwl) val=$&vh fall=1
meas tran aw trig v(wl15) val=$&vh rise=1 from=1620n targ v(wl15) val=$&vh fall=1 from=1620n
echo "cycles = $&cycles"
echo "code = $&code"
echo "flag = $&flag"
echo "tap_dc_mv = $&tapdc_mv"
echo "tap_err_mv = $&tap_err_mv"
if rw gt 0
  let rep_wl_ns = rw * 1e9
  echo "rep_wl_ns = $&rep_wl_ns"
end
if aw gt 0
  let row_wl_ns = aw * 1e9
  echo "row_wl_ns = $&row_wl_ns"
end
if rw gt 0 and aw gt 0
  let wl_window_err_pct = 100 * abs(rw - aw) / aw
  echo "wl_window_err_pct = $&wl_window_err_pct"
end
.endc
.end
